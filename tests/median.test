# Kit median by cell

set median_signoff [case median_signoff]
# the sign-off of libs/ at fast: CI's fresh build is the slow corner alone,
# which the kit does not ship, and libs/ leaves out every cell at typ
set median_real [file join $crimp::test::root build signoff crimp-lib]

# Copy the fixture folder to scratch, changing report.json by a string map
proc median_copy {name {change {}}} {
    set folder [file join [scratch $name] signoff]
    file copy $::median_signoff $folder
    set path [file join $folder report.json]
    set fd [open $path]
    set text [string map $change [read $fd]]
    close $fd
    set fd [open $path w]
    puts -nonewline $fd $text
    close $fd
    return $folder
}

# List each cell and kind of by_cell as cell, kind, median and count
proc median_rows {medians} {
    lsort [lmap {key value} $medians {
        list {*}$key [format %.2f [dict get $value median]] [dict get $value count]
    }]
}

# Read a figure of a report.json
proc median_figure {folder figure} {
    set fd [open [file join $folder report.json]]
    set data [json::json2dict [read $fd]]
    close $fd
    return [dict get $data figures $figure]
}

puts "-- median of a list"
check median_odd_sorted {crimp::median::median {1 2 5}} 2
check median_odd_unsorted {crimp::median::median {5 1 2}} 2
check median_even_sorted {crimp::median::median {5 8 10 20}} 9.0
check median_even_unsorted {crimp::median::median {20 5 10 8}} 9.0
check median_single {crimp::median::median {6.5}} 6.5
fails median_empty_list {crimp::median::median {}} "no value to take the median of"

# The fixture's errors (|own - kit| / |kit|, in %) are worked by hand below.
# typ, sg13g2_dfrbp_1 plain: 102/100 2, 190/200 5, 50.5/50 1, so median 2 of 3
# typ, sg13g2_dfrbp_1 constraints: 44/40 10, -19/-20 5, 60/50 20, 27/25 8,
#   sorted 5 8 10 20, so median (8 + 10) / 2 = 9 of 4
# typ, sg13g2_inv_1 plain: 93/100 7, 104/100 4, so median 5.5 of 2, and no constraints
# typ, all cells: plain 2 5 1 7 4, sorted 1 2 4 5 7, so median 4 of 5, constraints 9 of 4
# fast, sg13g2_dfrbp_1: plain 97/100 3, 101/100 1, so median 2 of 2, constraints 53/50 6 of 1
# fast, sg13g2_inv_1 plain: 54/50 8 of 1
# fast, all cells: plain 3 8 1, so median 3 of 3, constraints 6 of 1
puts "-- medians of each cell"
check median_by_cell_typ {
    median_rows [crimp::median::by_cell [crimp::median::entries \
        [file join $median_signoff models reference.typ.csv]]]
} {{sg13g2_dfrbp_1 constraints 9.00 4} {sg13g2_dfrbp_1 plain 2.00 3} {sg13g2_inv_1 plain 5.50 2} {{} constraints 9.00 4} {{} plain 4.00 5}}
check median_by_cell_fast {
    median_rows [crimp::median::by_cell [crimp::median::entries \
        [file join $median_signoff models reference.fast.csv]]]
} {{sg13g2_dfrbp_1 constraints 6.00 1} {sg13g2_dfrbp_1 plain 2.00 2} {sg13g2_inv_1 plain 8.00 1} {{} constraints 6.00 1} {{} plain 3.00 3}}
# The typ values again as whole numbers, which the real tables also contain (own_ps 323)
check median_by_cell_whole_numbers {
    median_rows [crimp::median::by_cell [crimp::median::entries [case median_integers.csv]]]
} {{sg13g2_dfrbp_1 constraints 9.00 4} {sg13g2_dfrbp_1 plain 2.00 3} {sg13g2_inv_1 plain 5.50 2} {{} constraints 9.00 4} {{} plain 4.00 5}}
check median_hold_with_negative_kit {
    set entry [lindex [crimp::median::entries [file join $median_signoff models reference.typ.csv]] 4]
    list [dict get $entry kind] [format %.3f [dict get $entry error]]
} {constraints 5.000}

puts "-- report of the fixture folder"
check median_report_rows_typ {
    set text [crimp::median::report $median_signoff {typ fast} "crimp median"]
    lsearch -all -inline [split $text \n] "| typ |*"
} {{| typ | sg13g2_dfrbp_1 | 2.00 | 3 | 9.00 | 4 |} {| typ | sg13g2_inv_1 | 5.50 | 2 | - | 0 |} {| typ | all cells | 4.00 | 5 | 9.00 | 4 |}}
check median_report_rows_fast {
    set text [crimp::median::report $median_signoff {typ fast} "crimp median"]
    lsearch -all -inline [split $text \n] "| fast |*"
} {{| fast | sg13g2_dfrbp_1 | 2.00 | 2 | 6.00 | 1 |} {| fast | sg13g2_inv_1 | 8.00 | 1 | - | 0 |} {| fast | all cells | 3.00 | 3 | 6.00 | 1 |}}
foreach {corner kind} {typ plain typ constraints fast plain fast constraints} {
    near median_corner_${corner}_${kind}_equals_signoff {
        dict get [crimp::median::by_cell [crimp::median::entries \
            [file join $median_signoff models reference.$corner.csv]]] [list "" $kind] median
    } [median_figure $median_signoff kit_median_error_${corner}_${kind}_pct] 1e-9
}

puts "-- agreement with signoff's figures"
fails median_figure_off_by_0.02 {
    set change [list {_typ_plain_pct": 4.0} {_typ_plain_pct": 4.02}]
    crimp::median::report [median_copy median_off $change] {typ fast} "crimp median"
} "kit_median_error_typ_plain_pct is 4.0200 % in *report.json but 4.0000 % from its reference table"
check median_figure_off_by_0.005 {
    set change [list {_fast_constraints_pct": 6.0} {_fast_constraints_pct": 5.995}]
    set text [crimp::median::report [median_copy median_close $change] {typ fast} "crimp median"]
    llength [lsearch -all [split $text \n] "| fast | all cells | 3.00 | 3 | 6.00 | 1 |"]
} 1
fails median_figure_missing {
    set change [list {"kit_median_error_fast_plain_pct": 3.0,} {}]
    crimp::median::report [median_copy median_no_figure $change] {typ fast} "crimp median"
} "*report.json has no figure kit_median_error_fast_plain_pct"
fails median_report_missing {
    set folder [median_copy median_no_report]
    file delete [file join $folder report.json]
    crimp::median::report $folder {typ fast} "crimp median"
} "cannot read the signoff report *median_no_report/signoff/report.json"

puts "-- faulty reference tables"
fails median_column_missing {crimp::median::entries [case median_no_kit_column.csv]} \
    "*median_no_kit_column.csv has no kit_ps column"
fails median_garbled_number {crimp::median::entries [case median_garbled.csv]} \
    "*median_garbled.csv line 3: own_ps \"1O4\" is not a number"
fails median_short_line {crimp::median::entries [case median_short_line.csv]} \
    "*median_short_line.csv line 3 has 6 fields for 7 columns"
fails median_kit_zero {crimp::median::entries [case median_kit_zero.csv]} \
    "*median_kit_zero.csv line 2: the kit's value is zero*"
fails median_table_missing {
    set folder [median_copy median_no_table]
    file delete [file join $folder models reference.fast.csv]
    crimp::median::report $folder {typ fast} "crimp median"
} "cannot read the reference table *median_no_table/signoff/models/reference.fast.csv"

puts "-- signoff's own run folder"
# Work out the median of CLK-Q cell_fall apart from crimp, then through it
near median_real_clk_q_cell_fall {
    set fd [open [file join $median_real models reference.fast.csv]]
    set lines [lrange [split [string trim [read $fd]] \n] 1 end]
    close $fd
    set picked {}
    set errors {}
    foreach line $lines {
        lassign [split $line ,] cell arc type table index own kit
        if {$cell eq "sg13g2_dfrbp_1" && $arc eq "CLK-Q" && $table eq "cell_fall"} {
            lappend picked $line
            lappend errors [expr {abs($own - $kit) / abs($kit) * 100}]
        }
    }
    set errors [lsort -real $errors]
    set half [expr {[llength $errors] / 2}]
    set hand [lindex $errors $half]
    if {[llength $errors] % 2 == 0} {
        set hand [expr {([lindex $errors $half-1] + $hand) / 2.0}]
    }
    set path [file join [scratch median_real] clk_q_cell_fall.csv]
    set fd [open $path w]
    puts $fd "cell,arc,timing_type,table,index,own_ps,kit_ps\n[join $picked \n]"
    close $fd
    expr {[llength $picked] > 0 ? $hand - [dict get [crimp::median::by_cell \
        [crimp::median::entries $path]] {sg13g2_dfrbp_1 plain} median] : "no CLK-Q cell_fall entry"}
} 0 1e-9
# the sign-off's figure is over every cell of the library
near median_real_all_cells_plain_equals_signoff {
    set medians [crimp::median::by_cell [crimp::median::entries \
        [file join $median_real models reference.fast.csv]]]
    expr {[dict get $medians {{} plain} median] \
        - [median_figure $median_real kit_median_error_fast_plain_pct]}
} 0 0.01

puts "-- median command"
check median_command_rows {
    set out [file join [scratch median_command] median.md]
    set status [catch {exec tclsh [file join $crimp::test::root bin crimp] median \
        -signoff $median_signoff -out $out 2>@1} output]
    set fd [open $out]
    set rows [lmap line [split [read $fd] \n] {
        if {![regexp {^\| (typ|fast) \| ([^|]+?) \|} $line -> corner cell]} continue
        list $corner $cell
    }]
    close $fd
    list $status [lsort $rows]
} {0 {{fast sg13g2_dfrbp_1} {fast sg13g2_inv_1} {fast {all cells}} {typ sg13g2_dfrbp_1} {typ sg13g2_inv_1} {typ {all cells}}}}
check median_command_one_corner {
    set out [file join [scratch median_command_fast] median.md]
    set status [catch {exec tclsh [file join $crimp::test::root bin crimp] median \
        -signoff $median_signoff -corners fast -out $out 2>@1} output]
    set fd [open $out]
    set rows [lmap line [split [read $fd] \n] {
        if {![regexp {^\| (typ|fast) \| ([^|]+?) \|} $line -> corner cell]} continue
        list $corner $cell
    }]
    close $fd
    list $status [lsort $rows]
} {0 {{fast sg13g2_dfrbp_1} {fast sg13g2_inv_1} {fast {all cells}}}}
check median_command_refuses_a_corner_without_kit_tables {
    set status [catch {exec tclsh [file join $crimp::test::root bin crimp] median \
        -signoff $median_signoff -corners slow 2>@1} output]
    list $status [lindex [split $output \n] 0]
} {1 {crimp: the kit ships tables at typ and fast, not at "slow"}}
