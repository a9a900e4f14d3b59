# Check points inside grid cells

set check_lib [case check_points.lib]
set check_round_1 [crimp::verify::read_study [case check_points_round_1.md]]
set check_round_2 [crimp::verify::read_study [case check_points_round_2.md]]
set check_table {index_1 {0.02 0.1 0.2 0.3 0.9} index_2 {0.02 0.2 1.0}}

puts "-- place against the grid-line margin"
proc check_off {x y} {
    expr {[crimp::verify::off_grid $::check_table [dict create constrained $x related $y]] eq ""}
}
# 0.1 of the interval 0.3 to 0.9 is 0.36, of 0.02 to 0.2 is 0.038
check off_grid_middle_of_a_cell {check_off 0.6 0.11} 1
check off_grid_data_on_the_margin {check_off 0.36 0.11} 1
check off_grid_data_just_inside_the_margin {check_off 0.3599 0.11} 0
check off_grid_data_on_the_far_margin {check_off 0.84 0.11} 1
check off_grid_data_just_past_the_far_margin {check_off 0.8401 0.11} 0
check off_grid_clock_on_the_margin {check_off 0.6 0.038} 1
check off_grid_clock_just_inside_the_margin {check_off 0.6 0.0379} 0
check off_grid_clock_on_a_grid_line {check_off 0.6 0.2} 0
check off_grid_beyond_the_last_index {check_off 0.95 0.11} 0
check off_grid_before_the_first_index {check_off 0.6 0.01} 0
check off_grid_names_the_axis {
    crimp::verify::off_grid $check_table {constrained 0.6 related 0.2}
} "its clock slew 0.2 ns lies at 0.000 of its interval, not between 0.1 and 0.9"

puts "-- intervals next to a study middle"
check next_intervals_inner_index_value {crimp::verify::next_intervals {0.02 0.1 0.2 0.3 0.9} 0.2} {1 2}
check next_intervals_first_index_value {crimp::verify::next_intervals {0.02 0.1 0.2 0.3 0.9} 0.02} {0}
check next_intervals_last_index_value {crimp::verify::next_intervals {0.02 0.1 0.2 0.3 0.9} 0.9} {3}
check next_intervals_inside {crimp::verify::next_intervals {0.02 0.1 0.2 0.3 0.9} 0.25} {2}
check next_intervals_to_six_digits {crimp::verify::next_intervals {0.02 0.1 0.2 0.3 0.9} 0.2000001} {1 2}
check next_intervals_outside {crimp::verify::next_intervals {0.02 0.1 0.2 0.3 0.9} 1.2} {}

puts "-- two points a cell, worked by hand"
# data 0.3 to 0.9 gives 0.5 and 0.7, clock 0.02 to 0.2 gives 0.08 and 0.14
check cell_points_last_data_interval {crimp::verify::cell_points $check_table 3 0} {{0.5 0.08} {0.7 0.14}}
check cell_points_last_interval_of_both {crimp::verify::cell_points $check_table 3 1} {{0.5 0.466667} {0.7 0.733333}}

puts "-- the study rounds read"
check read_study_round {dict get $check_round_2 round} 2
check read_study_intervals {llength [dict get $check_round_1 intervals]} 9
check read_study_fields {
    set first [lindex [dict get $check_round_1 intervals] 1]
    dict with first {list $corner $cell $timing_type $pin $edge $axis $point $share $picked}
} {typ sg13g2_dfrbp_1 setup_rising D rise constrained {0.2 1.0} 0.70 1}
fails read_study_missing {crimp::verify::read_study [case check_points_absent.md]} "cannot read study results *"
fails read_study_not_a_study {crimp::verify::read_study $check_lib} "*is neither the JSON file nor the report of a constraint grid study round"
proc check_study_text {name text} {
    set path [file join [scratch check_points_$name] study.md]
    set fd [open $path w]
    puts -nonewline $fd $text
    close $fd
    return $path
}
fails read_study_garbled_line {
    crimp::verify::read_study [check_study_text garbled "# Constraint grid study, round 1\n\n| corner | cell | check | edge | axis | interval (ns) | point (ns) | error (ps) | share | picked |\n|---|\n| typ | sg13g2_dfrbp_1 | setup_rising D | rise | constrained | 0.02 to 0.1 | 0.06/0.2 | +0.4 | 0.2x | no |\n"]
} "*garbled interval line*"
fails read_study_without_intervals {
    crimp::verify::read_study [check_study_text empty "# Constraint grid study, round 1\n\nNo table here.\n"]
} "*has no table of each interval's worst point"

# JSON results: two points of one interval, the worse second and then first
proc check_json_point {x y share} {
    dict create cell sg13g2_dfrbp_1 corner typ timing_type setup_rising pin D edge rise \
        constrained_ns $x related_ns $y share $share axis constrained interval 2
}
set check_json_picks {{cell sg13g2_dfrbp_1 corner typ timing_type setup_rising pin D edge rise axis constrained middle 0.25 share 0.6}}
foreach {name order} {worse_second {0.2 0.6} worse_first {0.6 0.2}} {
    check "study_intervals_$name" {
        set points [lmap share $order {check_json_point 0.25 [expr {$share == 0.6 ? 0.2 : 1.0}] $share}]
        set intervals [dict get [crimp::verify::study_intervals [dict create round 1 points $points \
            picks $check_json_picks] test] intervals]
        lmap interval $intervals {list [dict get $interval point] [dict get $interval share] [dict get $interval picked]}
    } {{{0.25 0.2} 0.6 1}}
}
check study_intervals_equal_shares_keep_the_first {
    set points [list [check_json_point 0.25 0.2 0.4] [check_json_point 0.25 1.0 0.4]]
    set intervals [dict get [crimp::verify::study_intervals [dict create round 1 points $points picks {}] test] intervals]
    lmap interval $intervals {list [dict get $interval point] [dict get $interval picked]}
} {{{0.25 0.2} 0}}
fails study_intervals_without_picks {
    crimp::verify::study_intervals [dict create round 1 points {}] test
} "test: the study results have no picks"
fails study_intervals_garbled_point {
    crimp::verify::study_intervals [dict create round 1 points {{cell sg13g2_dfrbp_1}} picks {}] test
} "test: a point of the study results has no corner"

puts "-- cells of a table"
proc check_cells_of {studies {table ""}} {
    if {$table eq ""} {
        set table $::check_table
    }
    set intervals {}
    foreach study $studies {
        foreach interval [dict get $study intervals] {
            if {[dict get $interval cell] eq "sg13g2_dfrbp_1" && [dict get $interval edge] eq "rise"} {
                dict set interval round [dict get $study round]
                lappend intervals $interval
            }
        }
    }
    crimp::verify::check_cells $table $intervals "the test table"
}
# round 2's worst unpicked middle 0.25/0.02 lies in data interval 2 on the
# first clock value; round 1's pick 0.2/1.0 split the cells on both sides of
# data 0.2 under the last clock value
check check_cells_after_two_rounds {check_cells_of [list $check_round_1 $check_round_2]} \
    {{2 0} landing {1 1} split {2 1} split {0 0} corner {0 1} corner {3 0} corner {3 1} corner {1 0} middle}
check check_cells_rounds_in_either_order {check_cells_of [list $check_round_2 $check_round_1]} \
    {{2 0} landing {1 1} split {2 1} split {0 0} corner {0 1} corner {3 0} corner {3 1} corner {1 0} middle}
# round 1 alone: its worst unpicked middle is 0.9/0.11 at share 0.45, over 0.40 at 0.6/0.02
check check_cells_of_round_1 {dict get [check_cells_of [list $check_round_1]] {3 0}} landing
proc check_interval {x y share {picked 0}} {
    dict create point [list $x $y] share $share picked $picked round 1
}
foreach {name intervals} [list \
    worse_second [list [check_interval 0.6 0.2 0.40] [check_interval 0.25 0.2 0.45]] \
    worse_first [list [check_interval 0.25 0.2 0.45] [check_interval 0.6 0.2 0.40]]] {
    check "check_cells_worst_$name" {
        lrange [crimp::verify::check_cells $check_table $intervals test] 0 3
    } {{2 0} landing {2 1} worst}
}
check check_cells_equal_shares_keep_the_first {
    lrange [crimp::verify::check_cells $check_table [list [check_interval 0.6 0.2 0.45] \
        [check_interval 0.25 0.2 0.45]] test] 0 3
} {{3 0} landing {3 1} worst}
check check_cells_a_picked_interval_is_not_the_worst {
    lrange [crimp::verify::check_cells $check_table [list [check_interval 0.6 0.2 0.40] \
        [check_interval 0.2 0.2 0.9 1]] test] 0 1
} {{3 0} landing}
fails check_cells_without_a_study {crimp::verify::check_cells $check_table {} "the test table"} \
    "the test table has no study round, so its worst unpicked middle is unknown"
fails check_cells_every_interval_picked {
    crimp::verify::check_cells $check_table [list [check_interval 0.2 0.2 0.9 1]] test
} "round 1 picked every interval of test, so it has no worst unpicked middle"
fails check_cells_middle_outside_the_index {
    crimp::verify::check_cells $check_table [list [check_interval 1.5 0.2 0.3]] test
} "test: the study middle 1.5/0.2 ns of round 1 lies outside the table's index"

puts "-- a points file written and read back"
proc check_points_file {name studies} {
    set path [file join [scratch check_points_file_$name] points.toml]
    set fd [open $path w]
    puts -nonewline $fd [crimp::verify::points_text [dict create typ $::check_lib] $studies "check_points.test"]
    close $fd
    return $path
}
set check_file [check_points_file rounds [list $check_round_1 $check_round_2]]
set check_data [crimp::config::toml $check_file]
# dfrbp_1 rise: 8 cells; dfrbp_1 fall: 6 cells; dfrbpq_1 rise: 7 cells
check points_file_count {llength [crimp::verify::points $check_data $check_file]} [expr {2 * (8 + 6 + 7)}]
check points_file_landing_points {
    lmap point [crimp::verify::points $check_data $check_file] {
        if {[dict get $point kind] ne "landing"} continue
        list [dict get $point cells] [dict get $point tables] [dict get $point constrained] [dict get $point related]
    }
} {{sg13g2_dfrbp_1 {{setup_rising D rise}} 0.233333 0.08} {sg13g2_dfrbp_1 {{setup_rising D rise}} 0.266667 0.14} {sg13g2_dfrbp_1 {{setup_rising D fall}} 0.166667 0.466667} {sg13g2_dfrbp_1 {{setup_rising D fall}} 0.233333 0.733333} {sg13g2_dfrbpq_1 {{setup_rising D rise}} 0.5 0.08} {sg13g2_dfrbpq_1 {{setup_rising D rise}} 0.7 0.14}}
check points_file_tables_placed {
    dict map {key record} [crimp::verify::placed $check_data $check_file] {dict get $record round}
} {{sg13g2_dfrbp_1 typ {setup_rising D rise}} 2 {sg13g2_dfrbp_1 typ {setup_rising D fall}} 1 {sg13g2_dfrbpq_1 typ {setup_rising D rise}} 1}
check points_file_every_point_inside_its_cell {
    set tables {}
    foreach table [crimp::verify::tables $check_lib sg13g2_dfrbp_1] {
        dict set tables [list sg13g2_dfrbp_1 [dict get $table timing_type] [dict get $table pin] [dict get $table edge]] $table
    }
    foreach table [crimp::verify::tables $check_lib sg13g2_dfrbpq_1] {
        dict set tables [list sg13g2_dfrbpq_1 [dict get $table timing_type] [dict get $table pin] [dict get $table edge]] $table
    }
    set bad 0
    foreach point [crimp::verify::points $check_data $check_file] {
        set table [dict get $tables [concat [dict get $point cells] {*}[dict get $point tables]]]
        if {[crimp::verify::off_grid $table $point] ne ""} {
            incr bad
        }
    }
    set bad
} 0
fails points_file_of_an_unstudied_table {
    check_points_file unstudied [list [dict create round 1 intervals [lrange [dict get $check_round_1 intervals] 0 4]]]
} "the setup_rising D fall table of sg13g2_dfrbp_1 at typ has no study round*"

puts "-- points file entries refused"
fails points_tables_as_a_string {
    crimp::verify::points {unseen {{constrained_ns 0.5 related_ns 0.08 tables {setup_rising D rise}}}} points
} "points: the point 0.5/0.08 ns names \"setup_rising\" among its tables*"
fails points_tables_of_no_kind {
    crimp::verify::points {unseen {{constrained_ns 0.5 related_ns 0.08 tables {{setup_rising D sideways}}}}} points
} "points: the point 0.5/0.08 ns names \"setup_rising D sideways\" among its tables*"
fails points_unknown_kind {
    crimp::verify::points {unseen {{constrained_ns 0.5 related_ns 0.08 kind far}}} points
} "points: the point 0.5/0.08 ns is of kind \"far\", not one of landing, worst, split, corner, middle"
proc check_placed_entry {args} {
    crimp::verify::placed [dict create table [list [dict merge {cell sg13g2_dfrbp_1 corner typ \
        table {setup_rising D rise} round 2 index_1 {0.02 0.1} index_2 {0.02 0.2}} $args]]] points
}
check placed_entry {dict keys [check_placed_entry]} {{sg13g2_dfrbp_1 typ {setup_rising D rise}}}
fails placed_without_an_index {
    crimp::verify::placed {table {{cell sg13g2_dfrbp_1 corner typ table {setup_rising D rise} round 2 index_1 {0.1 0.2}}}} points
} "points: a \\\[\\\[table\\\]\\\] entry has no index_2"
fails placed_round_zero {check_placed_entry round 0} "points: round \"0\" of *is not a whole number of 1 or more"
fails placed_round_with_a_leading_zero {check_placed_entry round 010} "points: round \"010\" of *is not a whole number of 1 or more"
fails placed_index_that_does_not_rise {check_placed_entry index_1 {0.1 0.1}} "index values must rise: 0.1, 0.1"
fails placed_index_that_falls {check_placed_entry index_2 {0.2 0.02}} "index values must rise: 0.2, 0.02"
fails placed_twice {
    crimp::verify::placed {table {
        {cell sg13g2_dfrbp_1 corner typ table {setup_rising D rise} round 2 index_1 {0.02 0.1} index_2 {0.02 0.2}}
        {cell sg13g2_dfrbp_1 corner typ table {setup_rising D rise} round 2 index_1 {0.02 0.1} index_2 {0.02 0.2}}
    }} points
} "points names the index of setup_rising D rise of sg13g2_dfrbp_1 at typ twice"

puts "-- a points file against the table it judges"
set check_key {sg13g2_dfrbp_1 typ {setup_rising D rise}}
set check_placed [dict create $check_key [dict create round 2 index_1 {0.02 0.1 0.2 0.3 0.9} index_2 {0.02 0.2 1.0}]]
check misplaced_none {crimp::verify::misplaced $check_placed $check_key $check_table {{constrained 0.5 related 0.08}}} ""
check misplaced_grown_index {
    crimp::verify::misplaced $check_placed $check_key [dict create index_1 {0.02 0.1 0.2 0.3 0.6 0.9} \
        index_2 {0.02 0.2 1.0}] {{constrained 0.5 related 0.08}}
} "was placed on round 2's index_1 (0.02, 0.1, 0.2, 0.3, 0.9), and the table's is now (0.02, 0.1, 0.2, 0.3, 0.6, 0.9); write it again with crimp points"
check misplaced_no_index {
    crimp::verify::misplaced {} $check_key $check_table {{constrained 0.5 related 0.08}}
} "names no index for this table, so its points may lie on grid lines"
check misplaced_point_on_a_grid_line {
    crimp::verify::misplaced $check_placed $check_key $check_table {{constrained 0.5 related 0.08} {constrained 0.3 related 0.08}}
} "has the point 0.3/0.08 ns, and its data slew 0.3 ns lies at 0.000 of its interval, not between 0.1 and 0.9"

puts "-- crimp verify plans a points file before any run"
# A library folder holding the test library at typ
set check_folder [scratch check_points_library]
file mkdir [file join $check_folder typ]
file copy $check_lib [file join $check_folder typ]
proc check_plan {points args} {
    crimp::verify::plan [dict merge [dict create lib $::check_folder corners typ cells {} tables {} \
        points $points kinds {} seed {} study 0 jobs 1 out [file join $::check_folder report.md]] $args]
}
check plan_counts_every_check_point {dict get [check_plan $check_file] planned} 42
check plan_landing_points {dict get [check_plan $check_file kinds landing] planned} 6
check plan_takes_the_reference_settings {
    lsort -unique [lmap item [dict get [check_plan $check_file] work] {dict get [lindex $item 0] use}]
} reference
check plan_of_the_specification {dict get [check_plan ""] planned} 18
fails plan_kinds_of_the_specification {check_plan "" kinds landing} \
    "-kinds selects the check points of a points file, and the specification has none"
fails plan_unknown_kind {check_plan $check_file kinds far} "-kinds takes landing, worst, split, corner, middle, not \"far\""
proc check_edited {name from to} {
    set fd [open $::check_file]
    set text [read $fd]
    close $fd
    set path [file join [scratch check_points_edited_$name] points.toml]
    set fd [open $path w]
    puts -nonewline $fd [string map [list $from $to] $text]
    close $fd
    return $path
}
fails plan_refuses_a_point_near_a_grid_line {
    check_plan [check_edited near "constrained_ns = 0.233333\nrelated_ns = 0.08" "constrained_ns = 0.205\nrelated_ns = 0.08"]
} "*points.toml has the point 0.205/0.08 ns, and its data slew 0.205 ns lies at 0.050 of its interval, not between 0.1 and 0.9 (setup_rising D rise of sg13g2_dfrbp_1 at typ)"
fails plan_refuses_a_changed_index {
    check_plan [check_edited index "index_1 = \[0.02, 0.1, 0.2, 0.3, 0.9\]" "index_1 = \[0.02, 0.1, 0.3, 0.9\]"]
} "*points.toml was placed on round 2's index_1 (0.02, 0.1, 0.3, 0.9), and the table's is now (0.02, 0.1, 0.2, 0.3, 0.9); write it again with crimp points (setup_rising D rise of sg13g2_dfrbp_1 at typ)"
fails plan_refuses_a_table_that_no_cell_has {
    check_plan [check_edited hold "\n\[\[unseen\]\]\nconstrained_ns = 0.5" "\n\[\[unseen\]\]\nconstrained_ns = 0.5\nrelated_ns = 0.08\ntables = \[\"hold_rising D fall\"\]\n\n\[\[unseen\]\]\nconstrained_ns = 0.5"]
} "*points.toml: the point * ns names the tables hold_rising D fall, none of which its cells have"

puts "-- a later study round on a library that lacks its added values"
proc check_round_ctx {points} {
    dict create cell sg13g2_dfrbp_1 desc [dict create table_grid [list [dict create corner typ \
        timing_type setup_rising pin D edge rise axis constrained points $points reason test round 1]]]
}
set check_rise [dict merge $check_table {timing_type setup_rising pin D edge rise}]
check study_points_round_2_on_the_grown_index {
    llength [crimp::verify::study_points [check_round_ctx 0.2] $check_rise typ 2]
} 6
fails study_points_round_2_without_the_added_value {
    crimp::verify::study_points [check_round_ctx 0.25] $check_rise typ 2
} "round 1 added the constrained point 0.25 ns to setup_rising D rise of sg13g2_dfrbp_1 at typ, which the library's index lacks*"
check plan_names_a_file_of_the_repository_by_its_path_there {
    dict get [check_plan [file join $crimp::test::root tests cases verify_deck_point.toml] lib \
        [file join $crimp::test::root tests cases written] cells sg13g2_dfrbp_1 tables setup:D] where
} tests/cases/verify_deck_point.toml
