# Side-by-side report of two characterisations of one cell and corner
#   tclsh reports/search_side_by_side.tcl OLD_JSON OLD_SECONDS NEW_JSON NEW_SECONDS LABEL ?OUT?
#   OLD_JSON and NEW_JSON are build/results files of the same cell and
#   corner; the seconds are each run's wall time, measured around it.

package require json
set root [file dirname [file dirname [file normalize [info script]]]]
foreach source [lsort [glob [file join $root lib crimp *.tcl]]] {
    source $source
}
if {[llength $argv] < 5} {
    puts stderr "usage: tclsh reports/search_side_by_side.tcl OLD_JSON OLD_SECONDS NEW_JSON NEW_SECONDS LABEL ?OUT?"
    exit 2
}
lassign $argv old_path old_seconds new_path new_seconds label out

# Results file as a dict, refusing one that cannot be read
proc results {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set fd [open $path]
    set data [json::json2dict [read $fd]]
    close $fd
    foreach key {cell corner counts arcs index commit} {
        if {![dict exists $data $key]} {
            error "$path has no $key"
        }
    }
    return $data
}

# Tables of a results file: "related to pin table" or "check pin edge" ->
# rows, with the index names of its axes
proc tables {data} {
    set found {}
    foreach arc [dict get $data arcs] {
        set type [dict get $arc timing_type]
        dict for {name rows} [dict get $arc tables] {
            if {[string match *_constraint $name]} {
                set edge [lindex [split $name _] 0]
                dict set found "$type [dict get $arc pin] $edge" [list $rows {constrained related}]
            } else {
                dict set found "[dict get $arc related_pin] to [dict get $arc pin] $name" \
                    [list $rows {slew load}]
            }
        }
    }
    return $found
}

# Count of a table's points
proc points {data axes} {
    lassign $axes first second
    return [expr {[llength [dict get $data index $first]] * [llength [dict get $data index $second]]}]
}

set old [results $old_path]
set new [results $new_path]
foreach key {cell corner} {
    if {[dict get $old $key] ne [dict get $new $key]} {
        error "the files hold [dict get $old $key] and [dict get $new $key], not one $key"
    }
}
foreach seconds [list $old_seconds $new_seconds] {
    if {![string is double -strict $seconds] || $seconds <= 0} {
        error "seconds must be a positive number, not \"$seconds\""
    }
}

set lines [list "# Search side by side, $label" ""]
lappend lines "Written by `tclsh reports/search_side_by_side.tcl [join $argv { }]` at commit\
    [crimp::characterise::commit], from the results of [dict get $new cell] at\
    [dict get $new corner] of commit [dict get $old commit] (old) and [dict get $new commit]\
    (new). Transients are the counts that each run kept in its results; a constraint table's\
    count includes the reference run of each point. The change is the largest difference\
    between the two tables at any of their points, new less old, with its point (row and\
    column from 0)." ""
lappend lines "| run | transients | seconds | seconds a transient |" "|---|---|---|---|"
foreach name {old new} seconds [list $old_seconds $new_seconds] {
    set data [set $name]
    lappend lines [format "| %s (%s) | %d | %.0f | %.3f |" $name [dict get $data commit] \
        [dict get $data runs] $seconds [expr {double($seconds) / [dict get $data runs]}]]
}
lappend lines "" "| table | old transients | new transients | old a point | new a point | largest change (ps) | point |" \
    "|---|---|---|---|---|---|---|"
set old_tables [tables $old]
set new_tables [tables $new]
set counts {}
dict for {name runs} [dict get $new counts] {
    lassign [split $name :] kind pin edge
    if {$kind in {setup hold}} {
        dict set counts "${kind}_rising $pin $edge" $name
    }
}
dict for {name info} $new_tables {
    lassign $info rows axes
    if {![dict exists $old_tables $name]} {
        lappend lines "| $name | - | - | - | - | only in the new results | - |"
        continue
    }
    set before [lindex [dict get $old_tables $name] 0]
    if {[llength $before] != [llength $rows] || [llength [lindex $before 0]] != [llength [lindex $rows 0]]} {
        lappend lines "| $name | - | - | - | - | the tables differ in size | - |"
        continue
    }
    set most 0.0
    set where -
    foreach old_row $before new_row $rows r [lsearch -all $rows *] {
        foreach a $old_row b $new_row c [lsearch -all $new_row *] {
            if {$where eq "-" || abs($b - $a) > abs($most)} {
                set most [expr {$b - $a}]
                set where "$r,$c"
            }
        }
    }
    set scale 1e3
    if {[dict exists $counts $name]} {
        set key [dict get $counts $name]
        set n [points $new $axes]
        set old_runs [dict get $old counts $key]
        set new_runs [dict get $new counts $key]
        lappend lines [format "| %s | %d | %d | %.2f | %.2f | %+.2f | %s |" $name $old_runs $new_runs \
            [expr {double($old_runs) / $n}] [expr {double($new_runs) / $n}] [expr {$most * $scale}] $where]
    } else {
        lappend lines [format "| %s | - | - | - | - | %+.3f | %s |" $name [expr {$most * $scale}] $where]
    }
}
set text "[join $lines \n]\n"
if {$out ne ""} {
    set fd [open $out w]
    puts -nonewline $fd $text
    close $fd
}
puts -nonewline $text
