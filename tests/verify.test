# Verify against fresh runs

set verify_limits [dict get [crimp::config::limits] limits]
set verify_accuracy [dict get [crimp::config::spec] accuracy]
set verify_lib [case verify_tables.lib]

# Round every number of a list of lists, to compare scaled tables
proc verify_round {rows} {
    lmap row $rows {lmap value $row {format %.6g $value}}
}

puts "-- bilinear lookup"
# Rows follow index_1 and columns index_2. Each point below gives another
# value when rows and columns are exchanged (shown in parentheses).
set index_1 {1 2 4}
set index_2 {10 20 40}
set grid {{1 2 4} {3 5 9} {7 11 20}}

# u = 0.25, v = 0.5 over 1 2 / 3 5: .375*1 + .375*2 + .125*3 + .125*5 = 2.125 (2.375)
near bilinear_first_interval {crimp::table::bilinear $index_1 $index_2 $grid 1.25 15} 2.125 1e-9

# u = 0.5, v = 0.25 over 5 9 / 11 20: 1.875 + 1.125 + 4.125 + 2.5 = 9.625 (9.125)
near bilinear_last_interval {crimp::table::bilinear $index_1 $index_2 $grid 3 25} 9.625 1e-9

# row 2 is 5 at 20 and 9 at 40, so 11 at 50 (14)
near bilinear_past_last_index {crimp::table::bilinear $index_1 $index_2 $grid 2 50} 11.0 1e-9

# row 4, column 10 (4)
near bilinear_on_grid_point {crimp::table::bilinear $index_1 $index_2 $grid 4 10} 7.0 1e-9

# Largest change of a new table against the grid above, at its own points
# (1.5 and 3 ns against 15 and 30, off the grid in both axes, the 3/30
# point in the last interval of both). The grid interpolated there, by hand:
#   1.5/15 over 1 2 / 3 5: 2.75     1.5/30 over 2 4 / 5 9: 5.0
#   3/15 over 3 5 / 7 11: 6.5       3/30 over 5 9 / 11 20: 11.25
proc table_change {rows} {
    lassign [crimp::table::largest_change \
        [dict create index_1 $::index_1 index_2 $::index_2 rows $::grid] \
        [dict create index_1 {1.5 3} index_2 {15 30} rows $rows]] most where
    format "%.3f %s" $most $where
}
check table_change_negative_last {table_change {{2.85 5.0} {6.5 10.75}}} "-0.500 3/30"
check table_change_negative_first {table_change {{2.25 5.0} {6.5 11.45}}} "-0.500 1.5/15"
check table_change_positive_last {table_change {{2.95 5.0} {6.5 11.85}}} "0.600 3/30"
check table_change_positive_first {table_change {{3.35 5.0} {6.5 11.05}}} "0.600 1.5/15"
fails table_change_short_row {table_change {{2.85 5.0} {6.5}}} "a row of the new table has 1 values for 2 index_2 values"
fails table_change_garbled_value {table_change {{2.85 x} {6.5 10.75}}} "new table value \"x\" is not a number"
fails table_change_missing_row {table_change {{2.85 5.0}}} "the new table has 1 rows for 2 index_1 values"

fails bilinear_short_row {
    crimp::table::bilinear $index_1 $index_2 {{1 2 4} {3 5} {7 11 20}} 1.5 15
} "a table row has 2 values for 3 index_2 values"
fails bilinear_word_value {
    crimp::table::bilinear $index_1 $index_2 {{1 2 4} {3 x 9} {7 11 20}} 1.5 15
} "table value \"x\" is not a number"
fails bilinear_falling_index {
    crimp::table::bilinear {1 4 2} $index_2 $grid 1.5 15
} "index values must rise: 1, 4, 2"
fails bilinear_repeated_index {
    crimp::table::bilinear $index_1 {10 20 20} $grid 1.5 15
} "index values must rise: 10, 20, 20"

puts "-- bound as a share of the fresh value"
# 5 % of 0.200 ns is 0.010 ns, above the 2 ps floor
set share [expr {[dict get $verify_limits arc_error_pct] / 100.0 * 0.200}]
set floor [expr {max([dict get $verify_limits arc_error_ps],
    [dict get $verify_accuracy constraint_floor_ps]) * 1e-3}]
near bound_share_of_fresh {crimp::verify::bound 0.200 $verify_limits $verify_accuracy} $share 1e-12
near bound_share_of_negative_fresh {crimp::verify::bound -0.200 $verify_limits $verify_accuracy} $share 1e-12

# Judge a table value against a fresh one, giving miss and error
proc verify_judge {fresh table} {
    set verdict [crimp::verify::judge $fresh $table $::verify_limits $::verify_accuracy]
    list [dict get $verdict miss] [format %.5f [dict get $verdict error]]
}
set inside [expr {$share - 1e-5}]
set past [expr {$share + 1e-5}]
check judge_just_inside_above {verify_judge 0.200 [expr {0.200 + $inside}]} {0 0.00999}
check judge_just_past_above {verify_judge 0.200 [expr {0.200 + $past}]} {1 0.01001}
check judge_just_inside_below {verify_judge 0.200 [expr {0.200 - $inside}]} {0 -0.00999}
check judge_just_past_below {verify_judge 0.200 [expr {0.200 - $past}]} {1 -0.01001}
check judge_negative_fresh_inside {verify_judge -0.200 [expr {-0.200 + $inside}]} {0 0.00999}
check judge_negative_fresh_past {verify_judge -0.200 [expr {-0.200 - $past}]} {1 -0.01001}

puts "-- bound near zero"
# 5 % of 0.010 ns is 0.5 ps, so the 2 ps floor holds
near bound_floor_near_zero {crimp::verify::bound 0.010 $verify_limits $verify_accuracy} $floor 1e-12
set inside [expr {$floor - 1e-5}]
set past [expr {$floor + 1e-5}]
check judge_floor_just_inside {verify_judge 0.010 [expr {0.010 + $inside}]} {0 0.00199}
check judge_floor_just_past {verify_judge 0.010 [expr {0.010 + $past}]} {1 0.00201}
check judge_negative_floor_inside {verify_judge -0.010 [expr {-0.010 - $inside}]} {0 -0.00199}
check judge_negative_floor_past {verify_judge -0.010 [expr {-0.010 - $past}]} {1 -0.00201}

puts "-- worst point of a table"
# Shares are 0.4 and 0.6, the larger with a negative error
set lesser {error 0.004 bound 0.01 point {0.05 0.05}}
set greater {error -0.003 bound 0.005 point {0.8 0.15}}
check worst_second {dict get [crimp::verify::worst [list $lesser $greater]] point} {0.8 0.15}
check worst_first {dict get [crimp::verify::worst [list $greater $lesser]] point} {0.8 0.15}
fails worst_empty {crimp::verify::worst {}} "no point to pick the worst from"

puts "-- why a cell leaves its corner's library"
# Verify results of one cell and corner, each with its share of the bound
proc leave_result {cell corner share x edge} {
    dict create key [list $cell $corner setup_rising D $edge] point [list $x 0.15] \
        error [expr {$share * 0.002}] bound 0.002 share $share miss [expr {$share > 1.0}]
}
set leave_small [leave_result sg13g2_dfrbp_1 slow 1.25 0.8 rise]
set leave_large [leave_result sg13g2_dfrbp_1 slow 2.25 1.9 fall]
set leave_within [leave_result sg13g2_dfrbp_1 slow 1.0 0.4 rise]
proc leave_outcome {results {failed {}}} {
    dict create results $results failed $failed
}
set leave_text "2 of 3 points missed, worst setup_rising D fall at 1.9/0.15 ns: error +4.5 ps against\
    a bound of 2.0 ps, 2.25 of the bound over the bracket"
check leave_reasons_worst_second {
    crimp::verify::leave_reasons [list [leave_outcome [list $leave_within $leave_small]] \
        [leave_outcome [list $leave_large]]]
} [dict create slow [dict create sg13g2_dfrbp_1 $leave_text]]
check leave_reasons_worst_first {
    crimp::verify::leave_reasons [list [leave_outcome [list $leave_large $leave_within $leave_small]]]
} [dict create slow [dict create sg13g2_dfrbp_1 $leave_text]]
check leave_reasons_share_of_1_stays {
    crimp::verify::leave_reasons [list [leave_outcome [list $leave_within]]]
} {}
check leave_reasons_just_past_1_leaves {
    dict keys [dict get [crimp::verify::leave_reasons [list [leave_outcome \
        [list [leave_result sg13g2_dfrbp_2 fast 1.001 0.8 rise]]]]] fast]
} sg13g2_dfrbp_2
check leave_reasons_each_corner_apart {
    set found [crimp::verify::leave_reasons [list [leave_outcome [list $leave_large \
        [leave_result sg13g2_dfrbp_1 typ 0.5 0.8 rise]]]]]
    lsort [dict keys $found]
} slow
check leave_reasons_unjudged_point {
    crimp::verify::leave_reasons [list [leave_outcome [list $leave_within] {{sg13g2_dfrbp_1 slow}}] \
        [leave_outcome {} {{sg13g2_dfrbp_1 slow}}]]
} {slow {sg13g2_dfrbp_1 {2 points could not be judged}}}
check leave_reasons_miss_and_unjudged {
    dict get [crimp::verify::leave_reasons [list [leave_outcome [list $leave_large] \
        {{sg13g2_dfrbp_1 slow}}]]] slow sg13g2_dfrbp_1
} "1 of 1 points missed, worst setup_rising D fall at 1.9/0.15 ns: error +4.5 ps against\
    a bound of 2.0 ps, 2.25 of the bound over the bracket; 1 points could not be judged"

puts "-- intervals picked by the grid study"
# Give a study result on one interval
proc verify_result {axis interval error point} {
    dict create point_info [dict create axis $axis interval $interval] \
        error $error bound 0.002 point $point
}
# Shares are 0.2 and 0.6 on the same interval
set small [verify_result constrained 0 0.0004 {0.15 0.05}]
set large [verify_result constrained 0 -0.0012 {0.15 0.4}]
check pick_worst_second {
    dict get [crimp::verify::pick [list $small $large]] worst {constrained 0}
} {0.6 -0.0012 {0.15 0.4}}
check pick_worst_first {
    dict get [crimp::verify::pick [list $large $small]] worst {constrained 0}
} {0.6 -0.0012 {0.15 0.4}}

# 0.001 of 0.002 is exactly half and stays, 0.00101 is 0.505 and is picked
check pick_half_not_picked {
    dict get [crimp::verify::pick [list [verify_result related 1 0.001 {0.05 0.6}]]] picked
} {}
check pick_past_half_picked {
    dict get [crimp::verify::pick [list [verify_result related 1 -0.00101 {0.05 0.6}]]] picked
} {{related 1}}
check pick_axes_apart {
    set found [crimp::verify::pick [list [verify_result related 0 0.0004 {0.05 0.25}] $large]]
    list [lsort [dict keys [dict get $found worst]]] [dict get $found picked]
} {{{constrained 0} {related 0}} {{constrained 0}}}

puts "-- setup and hold tables from Liberty"
# Give kind, pin and edge of every table of a cell
proc verify_kinds {path cell} {
    lmap table [crimp::verify::tables $path $cell] {
        list [dict get $table timing_type] [dict get $table pin] [dict get $table edge]
    }
}
check tables_setup_and_hold {verify_kinds $verify_lib good_ff} \
    {{setup_rising D rise} {setup_rising D fall} {hold_rising D rise} {hold_rising D fall}}
check tables_in_ns {
    set table [lindex [crimp::verify::tables $verify_lib good_ff] 0]
    list [dict get $table related_pin] [dict get $table index_1] [dict get $table index_2] [dict get $table rows]
} {CLK {0.05 0.2 0.8} {0.1 0.4} {{0.11 0.12} {0.21 0.22} {0.31 0.32}}}
check tables_in_ps_scaled {
    set table [lindex [crimp::verify::tables [case verify_ps.lib] good_ff] 0]
    lmap key {index_1 index_2 rows} {verify_round [dict get $table $key]}
} {{0.05 0.2 0.8} {0.1 0.4} {{0.11 0.12} {0.21 0.22} {0.31 0.32}}}

# Related first in the template: index_1 is 0.1 0.2 0.4 and index_2 0.05 0.5
check tables_related_first_turned {
    set table [lindex [crimp::verify::tables $verify_lib turned_ff] 0]
    list [dict get $table index_1] [dict get $table index_2] [verify_round [dict get $table rows]]
} {{0.05 0.5} {0.1 0.2 0.4} {{1 3 5} {2 4 6}}}
fails tables_related_first_long_row {crimp::verify::tables $verify_lib ragged_ff} \
    "*verify_tables.lib, cell ragged_ff*" \
   
fails tables_related_first_short_row {crimp::verify::tables $verify_lib short_ff} \
    "*verify_tables.lib, cell short_ff*" \
   

fails tables_garbled_values {crimp::verify::tables $verify_lib garbled_ff} \
    "*verify_tables.lib, cell garbled_ff, pin D hold_rising rise_constraint values: \"late\" is not a number"
fails tables_delay_only {crimp::verify::tables $verify_lib delay_only} \
    "*verify_tables.lib: cell delay_only has no setup or hold table"
fails tables_no_time_unit {crimp::verify::tables [case verify_nounit.lib] good_ff} \
    "*verify_nounit.lib*"
fails tables_missing_file {crimp::verify::tables [case verify_absent.lib] good_ff} \
    "cannot read *verify_absent.lib"

check time_scale_ns {crimp::verify::time_scale "1ns"} 1.0
check time_scale_ps {crimp::verify::time_scale "1ps"} 0.001
fails time_scale_furlong {crimp::verify::time_scale "1 furlong"} \
    "time_unit \"1 furlong\" is not a number of ns or ps"

puts "-- unseen points"
check points_of_the_spec {
    llength [crimp::verify::points [crimp::config::spec] "the specification"]
} [llength [dict get [crimp::config::spec] unseen]]
check points_filters_kept {
    crimp::verify::points [crimp::config::toml [case verify_points.toml]] points
} {{constrained 0.05 related 0.3} {constrained 0.18 related 0.38 cells sg13g2_dfrbp_1 corners slow}}
check points_filter_applies {
    set point {constrained 0.18 related 0.38 cells sg13g2_dfrbp_1 corners slow}
    list [crimp::verify::applies $point sg13g2_dfrbp_1 slow] [crimp::verify::applies $point sg13g2_dfrbp_1 typ]
} {1 0}
fails points_zero_constrained {
    crimp::verify::points {unseen {{constrained_ns 0 related_ns 0.1}}} points
} "points: constrained_ns is 0, not a positive number"
fails points_negative_constrained {
    crimp::verify::points {unseen {{constrained_ns -0.05 related_ns 0.1}}} points
} "points: constrained_ns is -0.05, not a positive number"
fails points_missing_constrained {
    crimp::verify::points {unseen {{related_ns 0.1}}} points
} "points: an \\\[\\\[unseen\\\]\\\] point has no constrained_ns"
fails points_empty {crimp::verify::points {unseen {}} points} \
    "points has no \\\[\\\[unseen\\\]\\\] point"

# Middles of 0.1 0.2 0.4 are 0.15 and 0.3, of 0.05 0.15 0.35 are 0.1 and 0.25
check middles_of_a_3x3_index {
    lmap point [crimp::verify::middles {index_1 {0.1 0.2 0.4} index_2 {0.05 0.15 0.35}}] {
        dict with point {list $axis $interval $constrained $related}
    }
} [list {constrained 0 0.15 0.05} {constrained 0 0.15 0.15} {constrained 0 0.15 0.35} \
    {constrained 1 0.3 0.05} {constrained 1 0.3 0.15} {constrained 1 0.3 0.35} \
    {related 0 0.1 0.1} {related 0 0.2 0.1} {related 0 0.4 0.1} \
    {related 1 0.1 0.25} {related 1 0.2 0.25} {related 1 0.4 0.25}]

puts "-- library folders and table selections"
set folder [scratch verify_library]
file mkdir [file join $folder typ] [file join $folder slow]
close [open [file join $folder typ one.lib] w]
close [open [file join $folder slow one.lib] w]
close [open [file join $folder slow two.lib] w]
check library_one_file {file tail [crimp::verify::library $folder typ]} one.lib
fails library_two_files {crimp::verify::library $folder slow} "expected one Liberty file in *slow, found 2"
fails library_no_folder {crimp::verify::library $folder fast} "expected one Liberty file in *fast, found 0"

set table {timing_type hold_rising pin D}
check selected_by_kind {crimp::verify::selected {setup hold} $table} 1
check selected_by_pin {crimp::verify::selected {{hold D}} $table} 1
check selected_other_pin {crimp::verify::selected {{hold SCE}} $table} 0
check selected_other_kind {crimp::verify::selected {setup} $table} 0

puts "-- unknown kit"
fails nokit_root_named {crimp::kit::root nokit} "unknown kit nokit, expected one of ihp-sg13g2"
fails nokit_files_named {crimp::kit::files nokit} "unknown kit nokit*"

puts "-- crimp verify command line"
# Run crimp verify, giving its exit status and output
proc verify_exec {args} {
    set failed [catch {exec tclsh [file join $crimp::test::root bin crimp] verify {*}$args} output options]
    set status 0
    if {$failed} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : "error"}]
    }
    regsub {\nchild process exited abnormally$} $output "" output
    return [list $status $output]
}

# Match the whole output from its first character. The point count is printed
# before the first ngspice run, so output that starts with crimp: shows that
# nothing was simulated.
foreach {name words pattern} [list \
    missing_lib [list -lib [file join $folder absent] -corners typ] "crimp: expected one Liberty file in *absent*" \
    word_seed {-seed x -corners typ} "crimp: -seed must be a whole number, not \"x\"" \
    bogus_tables {-tables bogus -corners typ} "crimp: unknown table selection bogus, *" \
] {
    check "verify_command_$name" {
        lassign [verify_exec {*}$words] status output
        list $status [string match $pattern $output]
    } {1 1}
}

# Without -corners, the corners that hold a library; a folder with none is refused
check verify_command_no_library_at_any_corner {
    lassign [verify_exec -lib [file join $folder absent]] status output
    list $status [string match "no library at fast in *absent, so nothing there is judged\n*crimp: no corner of *absent holds a library" $output]
} {1 1}

check verify_command_points_leave_a_table_empty {
    set points_folder [scratch verify_points_empty]
    file mkdir [file join $points_folder typ]
    set fd [open [case verify_ps.lib]]
    set text [read $fd]
    close $fd
    set fd [open [file join $points_folder typ verify_ps.lib] w]
    puts -nonewline $fd [string map {good_ff sg13g2_dfrbp_1} $text]
    close $fd
    lassign [verify_exec -lib $points_folder -corners typ -points [case verify_points_slow_only.toml]] \
        status output
    list $status [string match "crimp: *verify_points_slow_only.toml leaves setup_rising D * of sg13g2_dfrbp_1 at typ without a point" $output]
} {1 1}

puts "-- the bracket's low end"
# Fresh -19.05 ps passes and -19.55 ps fails; against a table of -17.05 ps the
# fresh end errs by 2.0 ps, inside 2 ps, and the low end by 2.5 ps, outside
check judge_low_end_outside_the_bound {
    set limits [dict get [crimp::config::limits] limits]
    set accuracy [dict get [crimp::config::spec] accuracy]
    set verdict [crimp::verify::judge -0.01905 -0.01705 $limits $accuracy -0.01955]
    list [dict get $verdict miss] [format %.2f [dict get $verdict share]]
} {1 1.25}
check judge_both_ends_inside_the_bound {
    set limits [dict get [crimp::config::limits] limits]
    set accuracy [dict get [crimp::config::spec] accuracy]
    set verdict [crimp::verify::judge -0.01905 -0.01765 $limits $accuracy -0.01955]
    list [dict get $verdict miss] [format %.2f [dict get $verdict share]]
} {0 0.95}

# The search started at the table value less the bound, so the low end lies
# 2.0 ps under the table to the last digit, and the share comes out a few
# parts in 1e16 over 1 in floating point (the fast corner's point of
# sg13g2_dfrbpq_1, hold of D falling at 0.70302/1.263 ns, in the judgement
# of commit b9e3eeb): an end on the bound is within it
check judge_low_end_on_the_bound {
    set limits [dict get [crimp::config::limits] limits]
    set accuracy [dict get [crimp::config::spec] accuracy]
    set table -0.0374498
    set verdict [crimp::verify::judge [expr {$table - 0.0015}] $table $limits $accuracy \
        [expr {$table - 0.002}]]
    list [dict get $verdict miss] [expr {[dict get $verdict share] > 1.0}]
} {0 1}
check judge_low_end_just_past_the_bound {
    set limits [dict get [crimp::config::limits] limits]
    set accuracy [dict get [crimp::config::spec] accuracy]
    set verdict [crimp::verify::judge 0.0240555 0.0255555 $limits $accuracy 0.0235545]
    list [dict get $verdict miss] [format %.4f [dict get $verdict share]]
} {1 1.0005}
check past_on_the_limit {crimp::verify::past [expr {0.0020000000000000018 / 0.002}] 1.0} 0
check past_just_over {crimp::verify::past 1.000001 1.0} 1
check past_half_on_the_limit {crimp::verify::past [expr {(0.0255555 - 0.0245555) / 0.002}] 0.5} 0
check past_half_just_over {crimp::verify::past 0.500001 0.5} 1

puts "-- place of a point in its interval"
proc place_at {x y} {
    crimp::verify::place [dict create point [list $x $y] index_1 {0.1 0.2 0.4} index_2 {1 2 4}]
}
check place_inside_both {place_at 0.15 3} 0.50/0.50
check place_on_index_values {place_at 0.2 1} 0.00/0.00
check place_beyond_the_last_index {place_at 0.6 5} 2.00/1.50
check place_before_the_first_index {place_at 0.05 0.5} -0.50/-0.50
check place_in_the_last_interval {place_at 0.39 3.9} 0.95/0.95

puts "-- verify with a kit named nokit"
# A copy of the project whose limits name the kit nokit
check verify_command_kit_nokit {
    set folder [scratch verify_nokit]
    foreach part {bin lib cells decks spec signoff} {
        file copy [file join $crimp::test::root $part] $folder
    }
    file mkdir [file join $folder build lib typ]
    file copy [case verify_ps.lib] [file join $folder build lib typ]
    set path [file join $folder signoff crimp.limits.toml]
    set fd [open $path]
    set text [read $fd]
    close $fd
    set fd [open $path w]
    puts -nonewline $fd [string map {{kit = "ihp-sg13g2"} {kit = "nokit"}} $text]
    close $fd
    set status [catch {exec tclsh [file join $folder bin crimp] verify -corners typ 2>@1} output]
    list $status [string match "crimp: unknown kit nokit*" $output]
} {1 1}

puts "-- the settings line of the verify report"
# The report names the settings that the fresh runs took
proc report_settings {use} {
    set text [crimp::verify::report {} {} test {} 0 "" "the specification" 0 "" "" $use]
    lindex [split $text \n] 4
}
check report_settings_reference {
    string match "The fresh runs take the reference transient settings (setup *), not characterisation's (*" \
        [report_settings reference]
} 1
check report_settings_characterise {
    string match "The fresh runs take characterisation's transient settings (*), not the reference*" \
        [report_settings characterise]
} 1
