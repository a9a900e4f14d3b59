# Constraint grid study rounds

set rounds_limits [dict get [crimp::config::limits] limits]
set rounds_accuracy [dict get [crimp::config::spec] accuracy]

puts "-- the study judges the crossing, verify both ends"
# Table 10.0 ps, bracket 8.6 to 9.1 ps, crossing 8.9 ps: the floor of 2 ps
# gives 0.55 at the crossing and 0.70 at the failing end
set rounds_crossed {value 0.0089 lo 0.0086 hi 0.0091 from crossing}
check study_share_at_the_crossing {
    set verdict [crimp::verify::verdict 1 $rounds_crossed 0.010 $rounds_limits $rounds_accuracy]
    list [format %.2f [dict get $verdict share]] [format %.1f [expr {[dict get $verdict error] * 1e3}]] \
        [dict get $verdict fresh] [dict get $verdict low]
} {0.55 1.1 0.0091 0.0086}
check verify_share_over_both_ends {
    format %.2f [dict get [crimp::verify::verdict 0 $rounds_crossed 0.010 $rounds_limits $rounds_accuracy] share]
} 0.70
check study_share_without_a_crossing {
    format %.2f [dict get [crimp::verify::verdict 1 [dict replace $rounds_crossed from "passing end"] \
        0.010 $rounds_limits $rounds_accuracy] share]
} 0.70

puts "-- later rounds study the halves of the intervals just split"
set rounds_table {index_1 {0.1 0.2 0.3 0.5} index_2 {1 2 4}}
proc rounds_points {points} {
    lmap point $points {dict with point {list $axis $interval $constrained $related}}
}
check halves_of_a_constrained_point {
    rounds_points [crimp::verify::halves $rounds_table {constrained 0.2}]
} {{constrained 0 0.15 1} {constrained 0 0.15 2} {constrained 0 0.15 4} {constrained 1 0.25 1} {constrained 1 0.25 2} {constrained 1 0.25 4}}
check halves_of_a_related_point {
    rounds_points [crimp::verify::halves $rounds_table {related 2}]
} {{related 0 0.1 1.5} {related 0 0.2 1.5} {related 0 0.3 1.5} {related 0 0.5 1.5} {related 1 0.1 3} {related 1 0.2 3} {related 1 0.3 3} {related 1 0.5 3}}
check halves_of_the_last_interval {
    lsort -unique [lmap point [crimp::verify::halves $rounds_table {constrained 0.3}] {dict get $point constrained}]
} {0.25 0.4}
check halves_of_a_round_that_added_nothing {
    crimp::verify::halves $rounds_table {constrained {} related {}}
} {}

puts "-- middles picked from a round"
proc rounds_result {axis interval error point} {
    dict create key {sg13g2_dfrbp_1 slow setup_rising D fall} point_info [dict create axis $axis interval $interval] \
        error $error bound 0.002 point $point
}
set rounds_picked [list [rounds_result constrained 1 0.0004 {0.25 1}] [rounds_result constrained 1 -0.0012 {0.25 4}] \
    [rounds_result related 0 0.0011 {0.1 1.5}] [rounds_result related 1 0.001 {0.2 3}]]
check picked_middles_of_a_table {
    crimp::verify::picked_middles $rounds_picked
} {constrained {{0.25 0.6}} related {{1.5 0.55}}}
check picked_middles_in_the_other_order {
    crimp::verify::picked_middles [lreverse $rounds_picked]
} {constrained {{0.25 0.6}} related {{1.5 0.55}}}
check round_that_picks_nothing {
    crimp::verify::study_picks [list [rounds_result constrained 1 0.001 {0.25 1}] [rounds_result related 0 -0.0009 {0.1 1.5}]]
} {}
check study_picks_name_their_table {
    lmap pick [crimp::verify::study_picks $rounds_picked] {
        dict with pick {list $cell $corner $timing_type $pin $edge $axis $middle $share}
    }
} {{sg13g2_dfrbp_1 slow setup_rising D fall constrained 0.25 0.6} {sg13g2_dfrbp_1 slow setup_rising D fall related 1.5 0.55}}

puts "-- description lines written from a study"
set rounds_study [dict create command "crimp study -round 2" commit abc1234 round 2 picks [list \
    {cell sg13g2_dfrbp_1 corner slow timing_type setup_rising pin D edge fall axis constrained middle 0.4 share 0.9} \
    {cell sg13g2_dfrbp_1 corner slow timing_type setup_rising pin D edge fall axis constrained middle 0.25 share 0.6} \
    {cell sg13g2_dfrbp_1 corner fast timing_type hold_rising pin D edge rise axis related middle 0.3 share 1.2}]]
check grid_lines_of_a_round {
    set text [dict get [crimp::desc::grid_lines $rounds_study] sg13g2_dfrbp_1]
    lmap line [split $text \n] {if {![string match grid* $line]} continue; set line}
} [list {grid related {0.3} "round 2 of the constraint grid study at commit abc1234 found the interpolated table over half its bound at these middles, worst 1.20 of the bound at 0.3 ns (Constraint grid study, round 2)" -table {fast hold_rising D rise} -round 2} \
    {grid constrained {0.25 0.4} "round 2 of the constraint grid study at commit abc1234 found the interpolated table over half its bound at these middles, worst 0.90 of the bound at 0.4 ns (Constraint grid study, round 2)" -table {slow setup_rising D fall} -round 2}]
check grid_lines_load_back {
    # the description as it stood before the slow rounds
    set fd [open [case grid_cells/sg13g2_dfrbp_1.tcl]]
    set text [read $fd]
    close $fd
    set path [file join [scratch study_rounds] sg13g2_dfrbp_1.tcl]
    set fd [open $path w]
    puts -nonewline $fd "$text[dict get [crimp::desc::grid_lines $rounds_study] sg13g2_dfrbp_1]"
    close $fd
    crimp::desc::table_points [crimp::desc::load $path] slow setup_rising D fall 2
} {constrained {0.25 0.4} related {}}
# The reason names the worst share of the axis, wherever it lies in the
# sorted middles, and the first middle of equal shares
proc worst_named {shares {middles {0.25 0.4 0.6}}} {
    set picks [lmap middle $middles share $shares {
        dict create cell sg13g2_dfrbp_1 corner slow timing_type setup_rising pin D edge fall \
            axis constrained middle $middle share $share
    }]
    set text [dict get [crimp::desc::grid_lines [dict replace $::rounds_study picks $picks]] sg13g2_dfrbp_1]
    regexp {worst ([0-9.]+) of the bound at ([0-9.]+) ns} $text -> share middle
    list $share $middle
}
check grid_lines_worst_first {worst_named {0.9 0.7 0.6}} {0.90 0.25}
check grid_lines_worst_in_the_middle {worst_named {0.6 0.9 0.7}} {0.90 0.4}
check grid_lines_worst_last {worst_named {0.6 0.7 0.9}} {0.90 0.6}
check grid_lines_equal_shares_name_the_first {worst_named {0.8 0.8 0.8}} {0.80 0.25}
check grid_lines_equal_shares_in_falling_order {worst_named {0.8 0.8 0.8} {0.6 0.4 0.25}} {0.80 0.25}
check grid_lines_equal_worst_after_a_lesser {worst_named {0.6 0.8 0.8}} {0.80 0.4}
check grid_lines_of_no_pick {
    crimp::desc::grid_lines [dict replace $rounds_study picks {}]
} {}
fails grid_lines_without_a_round {
    crimp::desc::grid_lines [dict remove $rounds_study round]
} "the study results have no round"
fails grid_lines_of_a_garbled_pick {
    crimp::desc::grid_lines [dict replace $rounds_study picks {{cell sg13g2_dfrbp_1 corner slow}}]
} "a pick of the study results has no timing_type"

puts "-- place of a point next to a grid line"
proc rounds_place {x y} {
    crimp::verify::place [dict create point [list $x $y] index_1 {0.1 0.2 0.4} index_2 {1 2 4}]
}
check place_just_inside_a_grid_line {rounds_place 0.201 1.02} 0.01/0.02
check place_at_the_middle_of_an_interval {rounds_place 0.3 3} 0.50/0.50

puts "-- the study's results file"
check study_json_of_a_round_that_picks_nothing {
    set data [json::json2dict [crimp::verify::to_json {} {} "crimp study -round 2" 0 2 {}]]
    list [dict get $data round] [dict get $data picks] [dict exists $data commit]
} {2 {} 1}
check verify_json_has_no_picks {
    dict exists [json::json2dict [crimp::verify::to_json {} {} "crimp verify" 0]] picks
} 0
