# Kit median by cell

namespace eval crimp::median {
    # Largest disagreement allowed with signoff's own corner median (percentage points)
    variable agree 0.01
}

# Median of a list of numbers
proc crimp::median::median {values} {
    set count [llength $values]
    if {$count == 0} {
        error "no value to take the median of"
    }
    set sorted [lsort -real $values]
    set middle [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}]
}

# Entries of a reference table: dicts of cell, kind (plain or constraints) and error (%)
proc crimp::median::entries {path} {
    if {![file readable $path]} {
        error "cannot read the reference table $path"
    }
    set fd [open $path]
    set lines [split [string trim [read $fd]] \n]
    close $fd
    set header [split [lindex $lines 0] ,]
    foreach column {cell timing_type own_ps kit_ps} {
        if {$column ni $header} {
            error "$path has no $column column"
        }
    }
    set result {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != [llength $header]} {
            error "$path line $number has [llength $fields] fields for [llength $header] columns"
        }
        foreach name $header value $fields {
            set row($name) $value
        }
        foreach column {own_ps kit_ps} {
            if {![string is double -strict $row($column)]} {
                error "$path line $number: $column \"$row($column)\" is not a number"
            }
        }
        if {$row(kit_ps) == 0} {
            error "$path line $number: the kit's value is zero, so no relative error"
        }
        set kind [expr {[regexp {^(setup|hold)_} $row(timing_type)] ? "constraints" : "plain"}]
        lappend result [dict create cell $row(cell) kind $kind \
            error [expr {abs(double($row(own_ps)) - $row(kit_ps)) / abs(double($row(kit_ps))) * 100.0}]]
    }
    if {[llength $result] == 0} {
        error "$path has no entries"
    }
    return $result
}

# Medians of each cell and of the corner, for plain and constraint entries
proc crimp::median::by_cell {entries} {
    set groups {}
    foreach entry $entries {
        dict lappend groups [list [dict get $entry cell] [dict get $entry kind]] [dict get $entry error]
        dict lappend groups [list "" [dict get $entry kind]] [dict get $entry error]
    }
    set result {}
    dict for {key values} $groups {
        dict set result $key [dict create median [median $values] count [llength $values]]
    }
    return $result
}

# Per-cell report from a signoff run folder, checked against its own figures
proc crimp::median::report {folder corners command} {
    variable agree
    set path [file join $folder report.json]
    if {![file readable $path]} {
        error "cannot read the signoff report $path"
    }
    set fd [open $path]
    set data [json::json2dict [read $fd]]
    close $fd
    if {![dict exists $data figures]} {
        error "$path has no figures"
    }
    set shown $path
    set here "[file normalize [pwd]]/"
    if {[string first $here [file normalize $path]] == 0} {
        set shown [string range [file normalize $path] [string length $here] end]
    }
    set lines [list "# Kit median by cell" "" \
        "Written by `$command` at commit [crimp::characterise::commit] from $shown and the\
        reference tables beside it (verdict [expr {[dict exists $data verdict] ? [dict get $data verdict] : "not given"}]). Each figure is the\
        median of |own - kit| / kit over the cell's delay and slew entries (plain) or setup\
        and hold entries (constraints), as signoff's reference check takes them." "" \
        "| corner | cell | plain median (%) | plain entries | constraint median (%) | constraint entries |" \
        "|---|---|---|---|---|---|"]
    foreach corner $corners {
        set medians [by_cell [entries [file join $folder models reference.$corner.csv]]]

        # the corner's own figures must come out as signoff reported them
        foreach kind {plain constraints} {
            set figure kit_median_error_${corner}_${kind}_pct
            if {![dict exists $data figures $figure]} {
                error "$path has no figure $figure"
            }
            if {![dict exists $medians [list "" $kind]]} {
                error "the reference table of $corner has no $kind entries"
            }
            set ours [dict get $medians [list "" $kind] median]
            if {abs($ours - [dict get $data figures $figure]) > $agree} {
                error [format "%s is %.4f %% in %s but %.4f %% from its reference table" $figure \
                    [dict get $data figures $figure] $path $ours]
            }
        }
        set cells [lsort -unique [lmap key [dict keys $medians] {lindex $key 0}]]
        foreach cell [concat [lrange $cells 1 end] [list ""]] {
            set row [list $corner [expr {$cell eq "" ? "all cells" : $cell}]]
            foreach kind {plain constraints} {
                if {[dict exists $medians [list $cell $kind]]} {
                    lappend row [format %.2f [dict get $medians [list $cell $kind] median]] \
                        [dict get $medians [list $cell $kind] count]
                } else {
                    lappend row - 0
                }
            }
            lappend lines "| [join $row { | }] |"
        }
    }
    return "[join $lines \n]\n"
}
