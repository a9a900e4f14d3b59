# Constraint grids of their own

set grid_header {
    input_threshold_pct_rise 50 input_threshold_pct_fall 50
    output_threshold_pct_rise 50 output_threshold_pct_fall 50
    slew_lower_threshold_pct_rise 20 slew_lower_threshold_pct_fall 20
    slew_upper_threshold_pct_rise 80 slew_upper_threshold_pct_fall 80
    slew_derate_from_library 1 time_unit 1ns voltage_unit 1V current_unit 1uA
    leakage_power_unit 1pW pulling_resistance_unit 1kohm capacitive_load_unit {1 pf}
    delay_model table_lookup
}
set grid_slow {name slow process ss vdd 0.9 temp 125 section mos_ss}
set grid_results [crimp::liberty::read_results [case liberty_complete.json]]
set grid_desc [crimp::desc::cell sg13g2_dfrbp_1]
set grid_base {constrained {0.0186 0.0966 0.267 0.51636 1.263 2.5074}
    related {0.0186 0.0966 0.267 0.51636 1.263 2.5074}}

# Load a description of sg13g2_dfrbp_1 with some lines added, in place of
# the points that it adds to tables of its own
proc grid_description {lines} {
    set fd [open [crimp::desc::path sg13g2_dfrbp_1]]
    set text [join [lmap line [split [read $fd] \n] {
        if {[string match "*-table \{*" $line]} continue
        set line
    }] \n]
    close $fd
    set path [file join [scratch table_grid] sg13g2_dfrbp_1.tcl]
    set fd [open $path w]
    puts $fd $text
    puts $fd [join $lines \n]
    close $fd
    return [crimp::desc::load $path]
}

# Give an arc of the results its own index and rows on one table
proc grid_own {results type table index rows} {
    set arcs {}
    foreach arc [dict get $results arcs] {
        if {[dict get $arc timing_type] eq $type} {
            dict set arc index $table $index
            dict set arc tables $table $rows
        }
        lappend arcs $arc
    }
    dict set results arcs $arcs
    return $results
}

puts "-- points that a description adds to one table"
set grid_added [grid_description {
    {grid constrained {0.04 0.7} "study round 1" -table {slow setup_rising D fall} -round 1}
    {grid related {0.05} "study round 1" -table {slow setup_rising D fall} -round 1}
    {grid constrained {0.03} "study round 2" -table {slow setup_rising D fall} -round 2}
    {grid constrained {0.9} "study round 1" -table {fast hold_rising D rise} -round 1}
}]
check table_points_of_every_round {
    crimp::desc::table_points $grid_added slow setup_rising D fall
} {constrained {0.04 0.7 0.03} related 0.05}
check table_points_of_one_round {
    crimp::desc::table_points $grid_added slow setup_rising D fall 2
} {constrained 0.03 related {}}
check table_points_of_another_table {
    crimp::desc::table_points $grid_added slow setup_rising D rise
} {constrained {} related {}}
check table_grids_take_their_own_points {
    set grids [crimp::characterise::table_grids $grid_added $grid_base slow]
    list [dict get $grids {setup_rising D fall} constrained] [dict get $grids {setup_rising D fall} related] \
        [dict get $grids {setup_rising D rise} constrained]
} {{0.0186 0.03 0.04 0.0966 0.267 0.51636 0.7 1.263 2.5074} {0.0186 0.05 0.0966 0.267 0.51636 1.263 2.5074} {0.0186 0.0966 0.267 0.51636 1.263 2.5074}}
check table_grids_keep_corners_apart {
    set grids [crimp::characterise::table_grids $grid_added $grid_base fast]
    list [dict get $grids {hold_rising D rise} constrained] [dict get $grids {setup_rising D fall} constrained]
} {{0.0186 0.0966 0.267 0.51636 0.9 1.263 2.5074} {0.0186 0.0966 0.267 0.51636 1.263 2.5074}}

# The kit's range of both axes is 0.0186 to 2.5074 ns
fails added_point_past_the_last_index {
    crimp::characterise::table_grids [grid_description {
        {grid related {2.6} "beyond" -table {slow hold_rising D rise} -round 1}
    }] $grid_base slow
} "*added related point 2.6 ns of hold_rising D rise at slow is not inside the axis range 0.0186 to 2.5074 ns"
fails added_point_on_the_first_index {
    crimp::characterise::table_grids [grid_description {
        {grid constrained {0.0186} "on the end" -table {slow hold_rising D rise} -round 1}
    }] $grid_base slow
} "*added constrained point 0.0186 ns*is not inside the axis range*"
check added_point_just_inside_the_range {
    set grids [crimp::characterise::table_grids [grid_description {
        {grid constrained {2.5073} "just inside" -table {slow hold_rising D rise} -round 1}
    }] $grid_base slow]
    lindex [dict get $grids {hold_rising D rise} constrained] end-1
} 2.5073

# Results keep six digits, so 0.267 and 0.267000001 would be one index value twice
fails added_point_a_shade_over_an_index_value {
    crimp::characterise::table_grids [grid_description {
        {grid constrained {0.267000001} "a shade over" -table {slow hold_rising D rise} -round 1}
    }] $grid_base slow
} "*added constrained point 0.267000001 ns of hold_rising D rise at slow equals the index value 0.267 ns to the six digits that results keep"
fails added_point_a_shade_under_an_index_value {
    crimp::characterise::table_grids [grid_description {
        {grid related {0.266999999} "a shade under" -table {slow hold_rising D rise} -round 1}
    }] $grid_base slow
} "*added related point 0.266999999 ns of hold_rising D rise at slow equals the index value 0.267 ns*"
check added_point_over_an_index_value_in_the_sixth_digit {
    set grids [crimp::characterise::table_grids [grid_description {
        {grid constrained {0.267001} "sixth digit" -table {slow hold_rising D rise} -round 1}
    }] $grid_base slow]
    lrange [dict get $grids {hold_rising D rise} constrained] 2 3
} {0.267 0.267001}
check added_point_under_an_index_value_in_the_sixth_digit {
    set grids [crimp::characterise::table_grids [grid_description {
        {grid related {0.266999} "sixth digit" -table {slow hold_rising D rise} -round 1}
    }] $grid_base slow]
    lrange [dict get $grids {hold_rising D rise} related] 2 3
} {0.266999 0.267}
fails added_points_equal_to_six_digits {
    crimp::characterise::table_grids [grid_description {
        {grid constrained {0.3 0.3000001} "twice" -table {slow hold_rising D rise} -round 1}
    }] $grid_base slow
} "*added constrained point 0.3* ns of hold_rising D rise at slow equals the index value 0.3* ns*"
fails added_points_equal_to_six_digits_other_order {
    crimp::characterise::table_grids [grid_description {
        {grid constrained {0.3000001 0.3} "twice" -table {slow hold_rising D rise} -round 1}
    }] $grid_base slow
} "*added constrained point 0.3* ns of hold_rising D rise at slow equals the index value 0.3* ns*"
check added_point_equal_to_an_index_value_taken_once {
    set grids [crimp::characterise::table_grids [grid_description {
        {grid constrained {0.267} "again" -table {slow hold_rising D rise} -round 1}
    }] $grid_base slow]
    dict get $grids {hold_rising D rise} constrained
} [dict get $grid_base constrained]
fails added_point_at_an_unknown_corner {
    crimp::characterise::table_grids [grid_description {
        {grid constrained {0.3} "warm" -table {warm hold_rising D rise} -round 1}
    }] $grid_base slow
} "*adds grid points at corner warm, which is not one of fast, typ, slow"
fails added_point_of_an_unknown_check {
    grid_description {{grid constrained {0.3} "no such check" -table {slow setup_falling D rise} -round 1}}
} "*grid points for setup_falling of D, which is not a check of the cell"
fails added_point_of_an_unknown_edge {
    grid_description {{grid constrained {0.3} "no edge" -table {slow setup_rising D up} -round 1}}
} "*-table edge must be rise or fall, not up"
fails added_round_without_table {
    grid_description {{grid constrained {0.3} "no table" -round 1}}
} "*-round without -table"
fails added_table_of_three_words {
    grid_description {{grid constrained {0.3} "short" -table {slow setup_rising D}}}
} "*-table must be {CORNER TIMING_TYPE PIN EDGE}*"
fails added_load_point_to_one_table {
    grid_description {{grid load {0.3} "load" -table {slow setup_rising D rise}}}
} "*a table of its own adds constrained or related points, not load"

puts "-- writer and reader of a table's own index"
# Own index 0.1 0.3 0.5 by 0.2 0.6 ns, every entry different
set grid_own_rows {{1 2} {3 5} {4 9}}
set grid_own [grid_own $grid_results setup_rising rise_constraint \
    {constrained {0.1 0.3 0.5} related {0.2 0.6}} $grid_own_rows]
set grid_text [crimp::liberty::text $grid_header $grid_slow [list [list $grid_desc $grid_own]] "table_grid.test"]
set grid_path [file join [scratch table_grid_lib] own.lib]
set fd [open $grid_path w]
puts -nonewline $fd $grid_text
close $fd
set grid_tables [crimp::verify::tables $grid_path sg13g2_dfrbp_1]
proc grid_table {type edge} {
    foreach table $::grid_tables {
        if {[dict get $table timing_type] eq $type && [dict get $table edge] eq $edge} {
            return $table
        }
    }
    error "no $type $edge table"
}
check own_index_read_back {
    set table [grid_table setup_rising rise]
    list [dict get $table index_1] [dict get $table index_2] [dict get $table rows]
} {{0.1 0.3 0.5} {0.2 0.6} {{1.0 2.0} {3.0 5.0} {4.0 9.0}}}
check template_index_kept_by_the_other_tables {
    set table [grid_table setup_rising fall]
    list [dict get $table index_1] [dict get $table index_2]
} [list [dict get $grid_results index constrained] [dict get $grid_results index related]]
check own_index_named_by_its_size {
    regexp -all {rise_constraint \(constraint_template_3x2\)} $grid_text
} 1
fails own_index_shorter_than_the_rows {
    crimp::liberty::text $grid_header $grid_slow [list [list $grid_desc [grid_own $grid_results \
        setup_rising rise_constraint {constrained {0.1 0.3} related {0.2 0.6}} $grid_own_rows]]] "short"
} "*rise_constraint has 3 rows for 2 index_1 values"
fails own_index_without_related_values {
    crimp::liberty::text $grid_header $grid_slow [list [list $grid_desc [grid_own $grid_results \
        setup_rising rise_constraint {constrained {0.1 0.3 0.5}} $grid_own_rows]]] "no related"
} "*keep an index of CLK to D rise_constraint without related values"
fails own_index_that_does_not_rise {
    crimp::liberty::text $grid_header $grid_slow [list [list $grid_desc [grid_own $grid_results \
        setup_rising rise_constraint {constrained {0.1 0.5 0.3} related {0.2 0.6}} $grid_own_rows]]] "falls"
} "*the constrained index of setup_rising D rise_constraint that does not rise*"
fails own_index_read_with_fewer_values_than_lines {
    set path [file join [scratch table_grid_short] short.lib]
    set fd [open $path w]
    puts -nonewline $fd [string map {{index_1 ("0.1, 0.3, 0.5");} {index_1 ("0.1, 0.3");}} $grid_text]
    close $fd
    crimp::verify::tables $path sg13g2_dfrbp_1
} "*pin D setup_rising rise_constraint: values are not 2 by 2"

puts "-- interpolation on a table's own index"
# Worked by hand: at 0.2/0.3 ns, t = 0.5 and u = 0.25, so
# 0.375*1 + 0.125*2 + 0.375*3 + 0.125*5 = 2.375; at 0.4/0.5 ns, in the
# last interval of both axes, t = 0.5 and u = 0.75, so
# 0.125*3 + 0.375*5 + 0.125*4 + 0.375*9 = 6.125; beyond both last indexes
# at 0.6/0.8 ns, t = u = 1.5, so 0.25*3 - 0.75*5 - 0.75*4 + 2.25*9 = 14.25
proc grid_at {x y} {
    set table [grid_table setup_rising rise]
    crimp::table::bilinear [dict get $table index_1] [dict get $table index_2] [dict get $table rows] $x $y
}
near own_index_off_the_grid_in_both_axes {grid_at 0.2 0.3} 2.375 1e-9
near own_index_in_the_last_interval {grid_at 0.4 0.5} 6.125 1e-9
near own_index_beyond_both_last_indexes {grid_at 0.6 0.8} 14.25 1e-9

puts "-- earlier points on a grown grid"
check positions_of_a_grown_index {
    crimp::characterise::positions {0.1 0.3 0.5} {0.1 0.2 0.3 0.4 0.5}
} {0 0 1 2 2 4}
check positions_of_a_moved_index {
    crimp::characterise::positions {0.1 0.3 0.5} {0.1 0.25 0.5}
} {0 0 2 2}
# Old 2 x 2 table placed on a 3 x 3 grid that adds 0.2 and 0.6
check earlier_points_placed_by_value {
    set old [dict create index {constrained {0.1 0.3} related {0.5 0.7}} arcs [list \
        [dict create pin D related_pin CLK timing_type setup_rising \
            tables {rise_constraint {{1 2} {3 4}}} passfail {rise_constraint {{0.5 1.5} {2.5 3.5}}}]]]
    set ctx [dict create cell sg13g2_dfrbp_1 tables [dict create {setup_rising D rise} \
        {constrained {0.1 0.2 0.3} related {0.5 0.6 0.7}}]]
    set found [crimp::characterise::near_earlier $ctx $old \
        [dict create pin D related_pin CLK timing_type setup_rising] rise]
    list [dict get $found pushout] [dict get $found passfail]
} {{0,0 1 0,2 2 2,0 3 2,2 4} {0,0 0.5 0,2 1.5 2,0 2.5 2,2 3.5}}
check earlier_points_on_their_own_index {
    set old [dict create index {constrained {0.1 0.3} related {0.5 0.7}} arcs [list \
        [dict create pin D related_pin CLK timing_type setup_rising \
            index {rise_constraint {constrained {0.1 0.2} related {0.5 0.7}}} \
            tables {rise_constraint {{1 2} {3 4}}}]]]
    set ctx [dict create cell sg13g2_dfrbp_1 tables [dict create {setup_rising D rise} \
        {constrained {0.1 0.2 0.3} related {0.5 0.6 0.7}}]]
    dict get [crimp::characterise::near_earlier $ctx $old \
        [dict create pin D related_pin CLK timing_type setup_rising] rise] pushout
} {0,0 1 0,2 2 1,0 3 1,2 4}

puts "-- entries of a points file that name their table"
check check_points_entry_names_its_table {
    set point {constrained 0.3 related 3 tables {{setup_rising D rise}}}
    list [crimp::verify::applies $point sg13g2_dfrbp_1 slow {setup_rising D rise}] \
        [crimp::verify::applies $point sg13g2_dfrbp_1 slow {setup_rising D fall}] \
        [crimp::verify::applies {constrained 0.3 related 3} sg13g2_dfrbp_1 slow {setup_rising D fall}]
} {1 0 1}

puts "-- earlier results that -grow keeps"
# Earlier results on the 6 x 6 grid, under a scratch project root
proc grid_earlier {desc base option same} {
    set saved $crimp::characterise::root
    set project [scratch table_grid_project]
    file mkdir [file join $project build results slow]
    file copy [case liberty_complete.json] [file join $project build results slow sg13g2_dfrbp_1.json]
    set crimp::characterise::root $project
    try {
        set ctx [dict create cell sg13g2_dfrbp_1 corner {name slow} desc $desc \
            tables [crimp::characterise::table_grids $desc $base slow]]
        set old [crimp::characterise::earlier_context $ctx {setup:D} $option $same]
        return [dict get $old cell]
    } finally {
        set crimp::characterise::root $saved
    }
}
check grow_keeps_an_index_that_the_grown_one_holds {
    grid_earlier $grid_added $grid_base -grow 0
} sg13g2_dfrbp_1
fails near_refuses_a_grown_index {
    grid_earlier $grid_added $grid_base -near 1
} "*has the fall_constraint of setup_rising D on a constrained index (0.0186, 0.0966, 0.267, 0.51636, 1.263, 2.5074) that this run's (0.0186, 0.03, 0.04, 0.0966, 0.267, 0.51636, 0.7, 1.263, 2.5074) does not equal, so -near has no earlier table to keep"
fails grow_refuses_an_index_without_an_earlier_value {
    grid_earlier $grid_desc {constrained {0.0186 0.0966 0.51636 1.263 2.5074} related {0.0186 0.0966 0.267 0.51636 1.263 2.5074}} -grow 0
} "*on a constrained index (0.0186, 0.0966, 0.267, 0.51636, 1.263, 2.5074) that this run's (0.0186, 0.0966, 0.51636, 1.263, 2.5074) does not hold, so -grow has no earlier table to keep"

puts "-- the library comment names each table's added points"
check comment_names_a_table_of_its_own {
    set project [scratch table_grid_comment]
    set added $grid_results
    dict set added table_added [list [dict create timing_type hold_rising pin D edge fall axis constrained \
        points {0.1392 0.70302} round 1 reason "round 1 found these middles over half the bound"]]
    set fd [open [file join $project sg13g2_dfrbp_1.json] w]
    puts $fd [crimp::characterise::to_json [dict merge $added {command test commit 1234abc counts {} runs 0 added {}}]]
    close $fd
    set written [crimp::liberty::write $grid_header $grid_slow $project [file join $project lib] {} "table_grid.test"]
    set fd [open [dict get $written file]]
    set text [read $fd]
    close $fd
    regexp -all {sg13g2_dfrbp_1 adds to its hold_rising D fall_constraint table constrained index points 0.1392, 0.70302 ns: round 1 found these middles over half the bound\.} $text
} 1

puts "-- a cell-wide added point next to an index value"
check distinct_axis_sorted {crimp::characterise::distinct_axis {0.3 0.1 0.2 0.1} test} {0.1 0.2 0.3}
check distinct_axis_apart_in_the_sixth_digit {crimp::characterise::distinct_axis {0.267 0.267001} test} {0.267 0.267001}
fails distinct_axis_equal_to_six_digits {crimp::characterise::distinct_axis {0.267000001 0.267 0.1} test} \
    "test has the values 0.267 and 0.267000001, which are equal to the six digits that results keep"
fails distinct_axis_equal_to_six_digits_other_order {crimp::characterise::distinct_axis {0.267 0.1 0.266999999} test} \
    "test has the values 0.266999999 and 0.267, which are equal to the six digits that results keep"
