# Delay grid study

set study_lib [case study_tables.lib]

puts "-- delay and transition tables from Liberty"
# Give related pin, pin, timing type and table of every table of a cell
proc study_kinds {path cell} {
    lmap table [crimp::study::tables $path $cell] {
        list [dict get $table related_pin] [dict get $table pin] [dict get $table timing_type] \
            [dict get $table table]
    }
}
check study_tables_found {study_kinds $study_lib good_ff} \
    {{CLK Q rising_edge cell_rise} {CLK Q rising_edge rise_transition} {RESET_B Q clear cell_fall}}
check study_tables_axes {
    set table [lindex [crimp::study::tables $study_lib good_ff] 0]
    list [dict get $table index_1] [dict get $table index_2] [dict get $table rows]
} {{0.1 0.3 0.9} {0.01 0.05} {{0.11 0.12} {0.21 0.22} {0.31 0.32}}}
check study_tables_load_first_turned {
    set table [lindex [crimp::study::tables $study_lib good_ff] 2]
    list [dict get $table index_1] [dict get $table index_2] [dict get $table rows]
} {{0.1 0.3 0.9} {0.01 0.05} {{0.41 0.51} {0.42 0.52} {0.43 0.53}}}
check study_tables_femtofarad_loads {
    dict get [lindex [crimp::study::tables [case study_femto.lib] good_ff] 0] index_2
} {1e-5 5e-5}
fails study_tables_ragged {crimp::study::tables $study_lib ragged_ff} \
    "*cell ragged_ff, pin Q cell_fall from CLK: values rows differ in length (3, 2)"
fails study_tables_garbled {crimp::study::tables $study_lib garbled_ff} \
    "*cell garbled_ff, pin Q cell_rise from CLK values: \"0.2x2\" is not a number"
fails study_tables_checks_only {crimp::study::tables $study_lib checks_only} \
    "*study_tables.lib: cell checks_only has no delay or transition table"
fails study_tables_no_load_unit {crimp::study::tables [case study_nounit.lib] good_ff} \
    "*study_nounit.lib has no capacitive_load_unit"
fails study_tables_missing_file {crimp::study::tables [case study_absent.lib] good_ff} \
    "cannot read Liberty file *study_absent.lib"

puts "-- load units"
check load_scale_pf {crimp::study::load_scale {1 pf}} 1.0
check load_scale_ff {crimp::study::load_scale {1 ff}} 0.001
fails load_scale_furlong {crimp::study::load_scale {1 furlong}} \
    "capacitive_load_unit \"1,furlong\" is not a number of pf or ff"

puts "-- delay bound, with no constraint floor"
set study_limits {arc_error_pct 5 arc_error_ps 2}
# Give verdict and share of a table value against a fresh one (ns)
proc study_judge {fresh table} {
    set verdict [crimp::study::judge $fresh $table $::study_limits]
    list [dict get $verdict miss] [format %.3f [dict get $verdict share]]
}
# 5 % of 0.2 ns is 10 ps; below 40 ps the 2 ps figure holds
check study_judge_share_inside {study_judge 0.200 0.20999} {0 0.999}
check study_judge_share_past {study_judge 0.200 0.21001} {1 1.001}
check study_judge_share_past_below {study_judge 0.200 0.18999} {1 1.001}
check study_judge_ps_inside {study_judge 0.010 0.01199} {0 0.995}
check study_judge_ps_past {study_judge 0.010 0.01201} {1 1.005}
check study_judge_half_past {study_judge 0.010 0.01101} {0 0.505}

puts "-- points added by the study"
# Give a study result of one table on one interval
proc study_result {table axis interval error point {cell good_ff}} {
    dict create key [list $cell typ CLK Q $table] point_info [dict create axis $axis interval $interval] \
        error $error bound 0.002 fresh 0.1 point $point index_1 {0.1 0.3 0.9} index_2 {0.01 0.05}
}
set lesser [study_result cell_rise slew 1 0.0004 {0.6 0.01}]
set greater [study_result cell_rise slew 1 -0.00101 {0.6 0.05}]
check study_added_worst_second {crimp::study::added [list $lesser $greater]} {good_ff {slew 0.6}}
check study_added_worst_first {crimp::study::added [list $greater $lesser]} {good_ff {slew 0.6}}
check study_added_half_not_picked {
    crimp::study::added [list [study_result cell_rise load 0 0.001 {0.1 0.03}]]
} {}
check study_added_past_half {
    crimp::study::added [list [study_result cell_rise load 0 0.00101 {0.1 0.03}]]
} {good_ff {load 0.03}}
check study_added_tables_merged {
    crimp::study::added [list $greater [study_result rise_transition slew 1 0.0015 {0.6 0.01}] \
        [study_result rise_transition slew 0 0.0015 {0.2 0.01}]]
} {good_ff {slew {0.2 0.6}}}
check study_added_cells_apart {
    crimp::study::added [list $greater [study_result cell_rise load 0 0.0015 {0.1 0.03} other_ff]]
} {good_ff {slew 0.6} other_ff {load 0.03}}

puts "-- the description's arc behind a table"
set study_desc [crimp::desc::cell sg13g2_dfrbp_1]
check study_arc_of_clear {
    dict get [crimp::study::arc_of $study_desc Q RESET_B clear ""] deck
} reset
fails study_arc_of_wrong_type {crimp::study::arc_of $study_desc Q RESET_B preset ""} \
    "sg13g2_dfrbp_1 has no preset arc RESET_B to Q in its description"
fails study_arc_of_when {crimp::study::arc_of $study_desc Q CLK rising_edge "D"} \
    "sg13g2_dfrbp_1 has no rising_edge arc CLK to Q when \"D\" in its description"

puts "-- one study point on a grid point of the CI sample's library"
# The study runs the kit's own netlist through a fresh deck; on a grid
# point its value must match the characterised table, edge for edge.
set study_sample [file join $crimp::test::root build lib $crimp::test::sample_corner \
    [crimp::liberty::library_name [crimp::config::corner $crimp::test::sample_corner]].lib]
proc study_on_grid {} {
    set corner [crimp::config::corner $crimp::test::sample_corner]
    set ctx [crimp::verify::context sg13g2_dfrbp_1 $corner [crimp::config::spec] characterise]
    set group [lmap table [crimp::study::tables $::study_sample sg13g2_dfrbp_1] {
        if {[dict get $table related_pin] ne "CLK" || [dict get $table pin] ne "Q"} continue
        set table
    }]
    set arc [crimp::study::arc_of [dict get $ctx desc] Q CLK rising_edge ""]
    set crimp::study::results {}
    set crimp::study::errors {}
    crimp::pool::init 1 test_study_runs
    crimp::pool::job "study test" [list crimp::study::point $ctx $arc $group \
        {slew 0.0966 load 0.0234 axis slew interval 1} \
        [dict get [crimp::config::limits] limits]]
    crimp::pool::run
    if {[llength $crimp::study::errors]} {
        error [join $crimp::study::errors "; "]
    }
    set shares {}
    foreach result $crimp::study::results {
        dict set shares [lindex [dict get $result key] end] [format %.2f [dict get $result share]]
    }
    return $shares
}
check study_grid_point_matches_table {study_on_grid} \
    {cell_rise 0.00 rise_transition 0.00 cell_fall 0.00 fall_transition 0.00}

puts "-- middles named as slew and load"
check study_middles_named {
    lmap point [crimp::verify::middles {index_1 {0.1 0.3} index_2 {0.01 0.05}} {slew load}] {
        list [dict get $point slew] [dict get $point load] [dict get $point axis] [dict get $point interval]
    }
} {{0.2 0.01 slew 0} {0.2 0.05 slew 0} {0.1 0.03 load 0} {0.3 0.03 load 0}}

puts "-- table orientation"
set oriented_axes {index_1 {0.01 0.05} index_2 {0.1 0.3 0.9}}
check oriented_turned {
    crimp::table::oriented {total_output_net_capacitance input_net_transition} input_net_transition \
        total_output_net_capacitance $oriented_axes {{1 2 3} {4 5 6}} here
} {{0.1 0.3 0.9} {0.01 0.05} {{1 4} {2 5} {3 6}}}
check oriented_kept {
    crimp::table::oriented {input_net_transition total_output_net_capacitance} input_net_transition \
        total_output_net_capacitance {index_1 {0.1 0.3} index_2 {0.01 0.05}} {{1 2} {3 4}} here
} {{0.1 0.3} {0.01 0.05} {{1 2} {3 4}}}
fails oriented_other_variables {
    crimp::table::oriented {related_pin_transition total_output_net_capacitance} input_net_transition \
        total_output_net_capacitance $oriented_axes {{1 2 3} {4 5 6}} here
} "here: the template has variables related_pin_transition, total_output_net_capacitance, not input_net_transition and total_output_net_capacitance"
fails oriented_too_few_rows {
    crimp::table::oriented {input_net_transition total_output_net_capacitance} input_net_transition \
        total_output_net_capacitance {index_1 {0.1 0.3} index_2 {0.01 0.05}} {{1 2}} here
} "here: values are not 2 by 2"

puts "-- the study report"
# Give a judged study result at one corner and slew
proc study_judged {corner slew} {
    dict create key [list good_ff $corner CLK Q cell_rise] point [list $slew 0.01] \
        point_info {axis slew interval 0} fresh 0.1 table 0.1002 error 0.0002 bound 0.005 share 0.04 \
        miss 0 index_1 {0.1 0.3 0.9} index_2 {0.01 0.05}
}
check study_report_order_and_unjudged {
    set text [crimp::study::report [list [study_judged typ 0.2] [study_judged fast 0.2]] \
        {{good_ff typ: no capture}} "crimp study -kind delay" [list $study_lib] 3]
    set rows [lmap line [split $text \n] {
        if {![string match "| typ *" $line] && ![string match "| fast *" $line]} continue
        lindex [split $line |] 1
    }]
    list $rows [string match "*from study_tables.lib.*" $text] [lrange [split $text \n] end-3 end-1]
} {{{ fast } { typ }} 1 {{Points that could not be judged:} {} {- good_ff typ: no capture}}}
