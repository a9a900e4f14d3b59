# Library change report
#   tclsh reports/library_change.tcl OLD_DIR NEW_DIR LABEL ?OUT?
#   OLD_DIR and NEW_DIR hold a folder a corner with one Liberty file each.

set root [file dirname [file dirname [file normalize [info script]]]]
foreach source [lsort [glob [file join $root lib crimp *.tcl]]] {
    source $source
}
if {[llength $argv] < 3} {
    puts stderr "usage: tclsh reports/library_change.tcl OLD_DIR NEW_DIR LABEL ?OUT?"
    exit 2
}
lassign $argv old_dir new_dir label out

# Tables of a cell keyed by arc and table name, in ns or pF
proc tables {path cell} {
    set result {}
    foreach table [crimp::study::tables $path $cell] {
        dict set result "[dict get $table related_pin] to [dict get $table pin] [dict get $table table]" $table
    }
    foreach table [crimp::verify::tables $path $cell] {
        dict set result "[dict get $table timing_type] [dict get $table pin] [dict get $table edge]" $table
    }
    return $result
}

set lines [list "# Library change, $label" ""]
lappend lines "Written by `tclsh reports/library_change.tcl [join $argv { }]` at commit\
    [crimp::characterise::commit]. Each table of the new library is compared, at each of its own\
    index points, with the old table interpolated bilinearly there, and the largest change is\
    given with its point (ns, or ns and pF). A table that only one library has is named." ""
lappend lines "| corner | cell | table | largest change (ps) | point |" "|---|---|---|---|---|"
foreach corner {fast typ slow} {
    set old_path [lindex [glob -nocomplain -directory [file join $old_dir $corner] *.lib] 0]
    set new_path [lindex [glob -nocomplain -directory [file join $new_dir $corner] *.lib] 0]
    if {$old_path eq "" || $new_path eq ""} {
        lappend lines "| $corner | - | no library in [expr {$old_path eq "" ? $old_dir : $new_dir}] | - | - |"
        continue
    }
    set old_cells [crimp::libparse::cell_names $old_path]
    foreach cell [lsort -unique [concat $old_cells [crimp::libparse::cell_names $new_path]]] {
        if {$cell ni $old_cells} {
            lappend lines "| $corner | $cell | only in the new library | - | - |"
            continue
        }
        if {$cell ni [crimp::libparse::cell_names $new_path]} {
            lappend lines "| $corner | $cell | only in the old library | - | - |"
            continue
        }
        set old_tables [tables $old_path $cell]
        dict for {name table} [tables $new_path $cell] {
            if {![dict exists $old_tables $name]} {
                lappend lines "| $corner | $cell | $name, only in the new library | - | - |"
                continue
            }
            lassign [crimp::table::largest_change [dict get $old_tables $name] $table] most where
            lappend lines [format "| %s | %s | %s | %+.2f | %s |" $corner $cell $name [expr {$most * 1e3}] $where]
        }
        puts "compared $cell at $corner"
    }
}
set text "[join $lines \n]\n"
if {$out eq ""} {
    puts -nonewline $text
} else {
    set fd [open $out w]
    puts -nonewline $fd $text
    close $fd
    puts "wrote $out"
}
