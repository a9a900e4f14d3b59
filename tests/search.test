# Constraint searches on a stand-in cell

set limits [dict get [crimp::config::spec] constraint]
set resolution [expr {[dict get $limits resolution_ps] * 1e-3}]
set doublings [dict get $limits bracket_doublings]

# Stand-in cell: pass-fail boundary below the pushout boundary (ns)
proc standin {pushout passfail offset} {
    incr ::standin_runs
    return [dict create pushout [expr {$offset >= $pushout}] passfail [expr {$offset >= $passfail}]]
}

proc search_value {pushout lo hi} {
    global resolution doublings
    set history {}
    set found [crimp::search::find [list standin $pushout $pushout] pushout $lo $hi $resolution $doublings history]
    return [dict get $found value]
}

# Halving ends within the resolution, on the passing side
check search_passing_side {
    set value [search_value 0.1234 0.0 0.5]
    expr {$value >= 0.1234 && $value - 0.1234 <= $resolution}
} 1

# A start bracket just over the resolution is halved once more
check search_bracket_just_over_resolution {
    set history {}
    set found [crimp::search::find [list standin 0.10026 0.10026] pushout 0.1 [expr {0.1 + 1.02 * $resolution}] $resolution $doublings history]
    expr {[dict get $found hi] - [dict get $found lo] <= $resolution && [dict size $history] == 3}
} 1
check search_bracket_at_resolution {
    set history {}
    set found [crimp::search::find [list standin 0.1003 0.1003] pushout 0.1 [expr {0.1 + $resolution}] $resolution $doublings history]
    dict size $history
} 2

# Widening: the last allowed doubling proves the bracket, one more fails
# From [0, 0.01] the brackets are [0.01, 0.03], [0.03, 0.07] ... [0.63, 1.27]
check search_doublings_at_limit {
    set history {}
    set found [crimp::search::find [list standin 1.0 1.0] pushout 0.0 0.01 $resolution $doublings history]
    dict get $found doublings
} 6
check search_doublings_at_limit_value {
    set history {}
    set found [crimp::search::find [list standin 1.0 1.0] pushout 0.0 0.01 $resolution $doublings history]
    expr {[dict get $found value] >= 1.0 && [dict get $found value] - 1.0 <= $resolution}
} 1
fails search_one_doubling_too_many {
    set history {}
    crimp::search::find [list standin 1.50 1.50] pushout 0.0 0.01 $resolution $doublings history
} {no pushout bracket after 6 doublings*}
fails search_downward_one_too_many {
    set history {}
    crimp::search::find [list standin -1.50 -1.50] pushout 0.0 0.01 $resolution $doublings history
} {no pushout bracket after 6 doublings*passes at both ends}
fails search_not_monotonic {
    set history {}
    crimp::search::find {apply {{offset} {dict create pushout [expr {$offset < 0.05}] passfail 1}}} pushout 0.0 0.1 $resolution $doublings history
} {*not monotonic*}
fails search_void_run_ends_search {
    set history {}
    crimp::search::find {apply {{offset} {error "void run: ngspice error"}}} pushout 0.0 0.1 $resolution $doublings history
} {void run*}

# Both criteria from one set of runs; setup by pushout is never below pass-fail
check search_both_order {
    set found [crimp::search::both [list standin 0.200 0.150] {0.1 0.3} {} $resolution $doublings]
    expr {[dict get $found pushout] >= [dict get $found passfail]}
} 1
check search_both_values {
    set found [crimp::search::both [list standin 0.200 0.150] {0.1 0.3} {} $resolution $doublings]
    list [expr {abs([dict get $found pushout] - 0.200) <= $resolution}] [expr {abs([dict get $found passfail] - 0.150) <= $resolution}]
} {1 1}
check search_both_shares_runs {
    set ::standin_runs 0
    set found [crimp::search::both [list standin 0.200 0.150] {0.1 0.3} {} $resolution $doublings]
    expr {$::standin_runs == [dict get $found runs]}
} 1
check search_both_fixture_pushout_not_below_passfail {
    set ok 1
    foreach {pushout passfail} {0.05 0.01 -0.1 -0.2 0.3 0.2999 0.12 0.12} {
        set found [crimp::search::both [list standin $pushout $passfail] {-0.5 0.5} {} $resolution $doublings]
        if {[dict get $found pushout] < [dict get $found passfail]} {
            set ok 0
        }
    }
    set ok
} 1

# Search outwards from a guess
#   With a 2 ps first step, a guess 10 ps off is left by steps of 2, 4 and
#   8 ps: the third step proves an 8 ps bracket after two doublings, and four
#   halvings bring it to 0.5 ps, so 4 + 4 runs.
proc guess_value {boundary guess {doublings 6}} {
    global resolution
    set history {}
    set found [crimp::search::from [list standin $boundary $boundary] pushout $guess 0.002 $resolution $doublings history]
    list [expr {[dict get $found value] >= $boundary && [dict get $found value] - $boundary <= $resolution}] \
        [dict get $found doublings] [dict size $history]
}
check from_guess_on_passing_side {guess_value 0.1000 0.1013} {1 0 4}
check from_guess_on_failing_side {guess_value 0.1000 0.0987} {1 0 4}
check from_guess_below_by_10ps {guess_value 0.1000 0.0900} {1 2 8}
check from_guess_above_by_10ps {guess_value 0.1000 0.1100} {1 2 8}
check from_doublings_at_limit {guess_value 0.1000 0.0900 2} {1 2 8}
fails from_one_doubling_too_many {guess_value 0.1000 0.0900 1} {no pushout bracket after 1 doublings*fails*}
fails from_zero_step {
    set history {}
    crimp::search::from [list standin 0.1 0.1] pushout 0.1 0.0 $resolution $doublings history
} {*not positive*}
check both_from_guesses {
    set ::standin_runs 0
    set found [crimp::search::both [list standin 0.200 0.150] 0.2013 0.1508 $resolution $doublings]
    list [expr {abs([dict get $found pushout] - 0.200) <= $resolution}] \
        [expr {abs([dict get $found passfail] - 0.150) <= $resolution}] \
        [expr {$::standin_runs == [dict get $found runs]}]
} {1 1 1}
fails both_garbled_seed {
    crimp::search::both [list standin 0.2 0.1] {0.1 0.2 0.3} {} $resolution $doublings
} {*bracket or a guess*}

# Walk bounded by proved runs, and a guess outside them
check from_stops_at_a_proved_failing_run {
    set ::standin_runs 0
    set history [dict create 0.095 {pushout 0 passfail 0}]
    set found [crimp::search::from [list standin 0.0952 0.0952] pushout 0.0980 0.002 $resolution $doublings history {0.095 ""}]
    list [dict get $found lo] [expr {abs([dict get $found value] - 0.0952) <= $resolution}] $::standin_runs
} {0.095 1 3}
check from_guess_outside_proved_bracket_uses_it {
    set history [dict create 0.10 {pushout 0 passfail 0} 0.14 {pushout 1 passfail 1}]
    set found [crimp::search::from [list standin 0.12 0.12] pushout 0.30 0.002 $resolution $doublings history {0.10 0.14}]
    expr {abs([dict get $found value] - 0.12) <= $resolution}
} 1

# A walk of 2 ps steps reaches 127 steps, so 254 ps
fails from_reach_of_six_doublings {
    set history {}
    crimp::search::from [list standin 0.2541 0.2541] pushout 0.0 0.002 $resolution $doublings history
} {no pushout bracket after 6 doublings*}
check from_reach_just_inside {
    set history {}
    set found [crimp::search::from [list standin 0.2539 0.2539] pushout 0.0 0.002 $resolution $doublings history]
    dict get $found doublings
} 6

# First step: the least inside, an eighth of the line's last change on an edge
check first_step_inside {crimp::search::first_step {0,0 0.2 0,1 0.25 1,0 0.3} 1 1 0.002} 0.002
near first_step_edge {crimp::search::first_step {0,0 0.10 1,0 0.30} 2 0 0.002} 0.025 1e-12
check first_step_edge_small_change {crimp::search::first_step {0,0 0.100 1,0 0.101} 2 0 0.002} 0.002

# Prediction from finished neighbours
#   Inside: 0.30 + 0.25 - 0.20 = 0.35. Edge on an uneven index 0.1, 0.2, 0.5:
#   0.14 + (0.14 - 0.12) * (0.5 - 0.2) / (0.2 - 0.1) = 0.20.
near predict_inside {
    crimp::search::predict {0,0 0.20 0,1 0.25 1,0 0.30} {0.1 0.2 0.5} {0.1 0.3} 1 1
} 0.35 1e-12
near predict_edge_row {
    crimp::search::predict {0,0 0.12 1,0 0.14} {0.1 0.2 0.5} {0.1 0.3} 2 0
} 0.20 1e-12
near predict_edge_column {
    crimp::search::predict {0,0 0.12 0,1 0.14} {0.1 0.3} {0.1 0.2 0.5} 0 2
} 0.20 1e-12
check predict_one_neighbour {
    crimp::search::predict {0,0 0.12} {0.1 0.2 0.5} {0.1 0.3} 1 0
} {}

# Seeding from neighbours
check seed_two_before {
    crimp::search::seed {0,0 0.10 1,0 0.14} 2 0 0.008 0.1
} {0.1 0.18000000000000002}
check seed_least_width {
    crimp::search::seed {0,0 0.100 1,0 0.101} 2 0 0.008 0.1
} {0.097 0.10500000000000001}
check seed_other_axis {
    crimp::search::seed {0,0 0.20 0,1 0.15} 0 2 0.008 0.1
} {0.09999999999999998 0.2}
check seed_single_neighbour {
    crimp::search::seed {0,0 0.20} 1 0 0.008 0.1
} {0.15000000000000002 0.25}
check seed_none {
    crimp::search::seed {} 0 0 0.008 0.1
} {}
check order_wavefront {
    crimp::search::order 2 3
} {{0 0} {0 1} {1 0} {0 2} {1 1} {1 2}}

puts "-- criteria of a characterisation run"
# Pushout alone takes the first runs of both and finds the same value
proc search_criteria {criteria} {
    set ::standin_runs 0
    set crimp::characterise::criteria $criteria
    try {
        set found [crimp::characterise::search_point [list standin 0.1234 0.1100] 0.1230 "" \
            $::resolution $::doublings 0.001 0.001]
    } finally {
        set crimp::characterise::criteria both
    }
    list [format %.4f [dict get $found pushout]] [dict exists $found passfail] [dict get $found runs] $::standin_runs
}
check search_criteria_both {lrange [search_criteria both] 0 1} {0.1235 1}
check search_criteria_pushout_alone {lrange [search_criteria pushout] 0 1} {0.1235 0}
check search_criteria_pushout_takes_fewer_runs {
    expr {[lindex [search_criteria pushout] 2] < [lindex [search_criteria both] 2]}
} 1
check search_criteria_runs_counted {
    lassign [search_criteria pushout] value measured runs counted
    expr {$runs == $counted}
} 1
fails search_criteria_unknown {search_criteria bogus} "criteria must be both or pushout, not \"bogus\""

puts "-- the crossing of the margin"
# Stand-in whose margin is a straight line through zero at the boundary
#   slope in 1/ns; a run passes where its margin is zero or more. From a
#   proved bracket, the secant lands on the boundary and one step of the
#   resolution under it closes the bracket.
proc straight {boundary slope offset} {
    incr ::standin_runs
    set margin [expr {$slope * ($offset - $boundary)}]
    return [dict create pushout [expr {$margin >= 0}] passfail [expr {$offset >= $boundary - 0.01}] \
        margin $margin]
}
near crossing_on_a_straight_margin {
    set history {}
    set found [crimp::search::find [list straight 0.12345 40.0] pushout 0.1 0.2 $resolution $doublings history]
    dict get [crimp::search::crossed $found $history] value
} 0.12345 1e-5
check crossing_keeps_both_ends {
    set history {}
    set found [crimp::search::crossed [crimp::search::find [list straight 0.12345 40.0] pushout \
        0.1 0.2 $resolution $doublings history] $history]
    list [expr {[dict get $found lo] < 0.12345 && 0.12345 <= [dict get $found end]}] \
        [expr {[dict get $found margin_lo] < 0 && [dict get $found margin_hi] >= 0}] \
        [dict get $found from] [format %.1f [dict get $found slope]]
} {1 1 crossing 40.0}
# A margin that changes from delay to excursion inside the bracket: the
# least of two lines, 0.5 + 100 (x - 0.2) for the delay and 0.1 + 20 (x - 0.2)
# for the excursion. At 0.19 ns the delay binds (-0.5), at 0.2 ns the
# excursion (0.1), and the crossing lies on the straight line between them.
near crossing_between_two_bindings {
    dict get [crimp::search::crossing 0.19 0.2 \
        [expr {min(0.5 + 100 * (0.19 - 0.2), 0.1 + 20 * (0.19 - 0.2))}] \
        [expr {min(0.5 + 100 * (0.2 - 0.2), 0.1 + 20 * (0.2 - 0.2))}]] value
} [expr {0.19 + 0.01 * 0.5 / 0.6}] 1e-12
check crossing_at_the_passing_end {crimp::search::crossing 0.1 0.1005 -0.2 0.0} {value 0.1005 from crossing}
fails crossing_ends_of_the_same_sign {crimp::search::crossing 0.1 0.1005 0.01 0.02} \
    "the margins at the bracket's ends do not differ in sign: 0.01 at 0.1000 ns, which fails, and 0.02 at 0.1005 ns, which passes"
fails crossing_ends_both_below_zero {crimp::search::crossing 0.1 0.1005 -0.02 -0.01} \
    "the margins at the bracket's ends do not differ in sign*"
check crossing_end_without_capture {crimp::search::crossing 0.1 0.1005 "" 0.02} {value 0.1005 from {passing end}}
check crossing_passing_end_without_margin {crimp::search::crossing 0.1 0.1005 -0.02 ""} {value 0.1005 from {passing end}}

puts "-- the Newton step"
# With the true slope, the guess, the estimate and one step prove the bracket
check newton_three_runs {
    set ::standin_runs 0
    set history {}
    set found [crimp::search::crossed [crimp::search::newton [list straight 0.12345 40.0] 0.1300 40.0 \
        0.001 $resolution $doublings history] $history]
    list $::standin_runs [format %.5f [dict get $found value]]
} {3 0.12345}
# A slope of zero or of the wrong sign walks from the guess as from does
proc newton_keys {slope} {
    set history {}
    crimp::search::newton [list straight 0.12345 40.0] 0.1300 $slope 0.001 $::resolution $::doublings history
    lsort -real [dict keys $history]
}
proc walk_keys {} {
    set history {}
    crimp::search::from [list straight 0.12345 40.0] pushout 0.1300 0.001 $::resolution $::doublings history
    lsort -real [dict keys $history]
}
check newton_slope_zero_walks {expr {[newton_keys 0.0] eq [walk_keys]}} 1
check newton_slope_of_the_wrong_sign_walks {expr {[newton_keys -40.0] eq [walk_keys]}} 1
check newton_no_slope_walks {expr {[newton_keys ""] eq [walk_keys]}} 1
# A guess without capture has no margin, and walks as from does
check newton_guess_without_margin_walks {
    set evaluate {apply {{offset} {
        set pass [expr {$offset >= 0.12345}]
        dict create pushout $pass passfail $pass margin [expr {$offset < 0.125 ? "" : 40.0 * ($offset - 0.12345)}]
    }}}
    set history {}
    crimp::search::newton $evaluate 0.1200 40.0 0.001 $resolution $doublings history
    set newton [lsort -real [dict keys $history]]
    set history {}
    crimp::search::from $evaluate pushout 0.1200 0.001 $resolution $doublings history
    expr {$newton eq [lsort -real [dict keys $history]]}
} 1
# A slope 100 times too small is held within the walk's reach of the guess,
# 127 first steps of 1 ps
check newton_jump_held_within_reach {
    set history {}
    set found [crimp::search::newton [list straight 0.12345 40.0] 0.1300 0.4 0.001 $resolution $doublings history]
    set far [lindex [lsort -real [dict keys $history]] 0]
    list [expr {abs([dict get $found value] - 0.12345) <= $resolution}] [expr {$far >= 0.1300 - 0.127 - 1e-9}]
} {1 1}
# A boundary 90 ps under the guess lies beyond 127 steps of the 0.5 ps
# resolution but within the walk's reach of 127 first steps of 1 ps, as the
# setup of D rising of the master-latch fault at slow did (0.0186/1.8852 ns)
check newton_reach_of_the_walk {
    set history {}
    set found [crimp::search::newton [list straight 0.0400 4.0] 0.1300 0.04 0.001 $resolution $doublings history]
    expr {abs([dict get $found value] - 0.0400) < 1e-6}
} 1
# Beyond that reach the search stops as soon as a step is held at its edge
check newton_beyond_the_reach_stops_early {
    set ::standin_runs 0
    set history {}
    catch {crimp::search::newton [list straight -0.0100 4.0] 0.1300 0.04 0.001 $resolution $doublings history} message
    list [string match "no pushout bracket within 0.1270 ns of 0.1300 ns*" $message] [expr {$::standin_runs <= 4}]
} {1 1}
# The slope of a point's neighbours, and none at a table's first point
check neighbour_slope_first_point {crimp::search::neighbour_slope {} 0 0} {}
check neighbour_slope_one_neighbour {crimp::search::neighbour_slope {0,0 30.0} 1 0} 30.0
check neighbour_slope_mean_of_two {crimp::search::neighbour_slope {0,1 30.0 1,0 50.0 0,0 90.0} 1 1} 40.0
check both_newton_fields {
    set found [crimp::search::both [list straight 0.12345 40.0] 0.1300 {} $resolution $doublings 0.008 0.001 0.001 40.0]
    list [format %.5f [dict get $found pushout]] [expr {[dict get $found pushout_end] >= 0.12345}] \
        [dict get $found from] [expr {[dict get $found passfail] <= [dict get $found pushout_end]}]
} {0.12345 1 crossing 1}
# A margin that saturates away from the boundary, as clock-to-Q does with
# the data far from the edge (0.0909 = 1 - 1/1.1), and no capture more than
# 20 ps under the boundary: from a guess 30 ps over it with the slope at
# the boundary, the steps still close a bracket no wider than the resolution
proc saturating {boundary offset} {
    incr ::standin_runs
    set d [expr {$offset - $boundary}]
    set margin [expr {$d < -0.020 ? "" : 0.0909 * tanh($d / 0.005)}]
    return [dict create pushout [expr {$d >= 0}] passfail [expr {$d >= -0.010}] margin $margin]
}
check newton_saturating_margin {
    set ::standin_runs 0
    set history {}
    set found [crimp::search::crossed [crimp::search::newton [list saturating 0.2] 0.23 18.18 0.001 \
        $resolution $doublings history] $history]
    list [expr {[dict get $found hi] - [dict get $found lo] <= $resolution * 1.000001}] \
        [expr {[dict get $found lo] < 0.2 && 0.2 <= [dict get $found hi]}] \
        [expr {abs([dict get $found value] - 0.2) < 0.0001}] [expr {$::standin_runs <= 8}]
} {1 1 1 1} -miss "9 runs since the steps' reach is the walk's (127 first steps, not 127 resolutions): the secant from the flat part of the margin overshoots to the edge of that reach, where the run does not capture"
check newton_from_the_side_without_capture {
    set history {}
    set found [crimp::search::newton [list saturating 0.2] 0.15 18.18 0.001 $resolution $doublings history]
    list [expr {[dict get $found lo] < 0.2 && 0.2 <= [dict get $found hi]}] \
        [expr {[dict get $found hi] - [dict get $found lo] <= $resolution * 1.000001}]
} {1 1}
# A stand-in whose margin never changes sign passes everywhere above its
# guess: the steps run out and the search is an error
fails newton_runs_bounded {
    set history {}
    set evaluate {apply {{offset} {dict create pushout 1 passfail 1 margin [expr {0.05 + 0.001 * $offset}]}}}
    crimp::search::newton $evaluate 0.2 40.0 0.001 $resolution $doublings history
} "no pushout bracket within 0.1270 ns of 0.2000 ns*"
# The value a search starts from: the prediction, one neighbour, or none
check nearest_prediction_inside {
    crimp::search::nearest {0,0 0.10 0,1 0.12 1,0 0.15} {1 2} {1 2} 1 1
} 0.17
check nearest_one_neighbour_above {crimp::search::nearest {0,0 0.10} {1 2} {1 2} 1 0} 0.10
check nearest_one_neighbour_left {crimp::search::nearest {0,0 0.10} {1 2} {1 2} 0 1} 0.10
check nearest_first_point {crimp::search::nearest {} {1 2} {1 2} 0 0} {}
check find_secant_closes_in_two_runs {
    set ::standin_runs 0
    set history {}
    set found [crimp::search::find [list straight 0.12345 40.0] pushout 0.1 0.2 $resolution $doublings history]
    list $::standin_runs [expr {[dict get $found hi] - [dict get $found lo] <= $resolution * 1.000001}]
} {4 1}
# A stand-in without margins is halved as before
check find_halves_without_margins {
    set history {}
    set found [crimp::search::find [list standin 0.12345 0.12345] pushout 0.1 0.2 $resolution $doublings history]
    dict size $history
} 10

puts "-- points that -near remakes"
# On an index of 0.1 0.2 0.4 each way: a point inside one interval takes its
# four corners, one on an index value the interval above it, one beyond the
# last index the last interval, and two points in one interval the same four
check near_points_inside {crimp::characterise::near_points {0.1 0.2 0.4} {0.1 0.2 0.4} {{0.15 0.3}}} {0,1 0,2 1,1 1,2}
check near_points_on_an_index_value {crimp::characterise::near_points {0.1 0.2 0.4} {0.1 0.2 0.4} {{0.2 0.1}}} {1,0 1,1 2,0 2,1}
check near_points_beyond_the_last {crimp::characterise::near_points {0.1 0.2 0.4} {0.1 0.2 0.4} {{0.9 0.5}}} {1,1 1,2 2,1 2,2}
check near_points_two_in_one_interval {
    crimp::characterise::near_points {0.1 0.2 0.4} {0.1 0.2 0.4} {{0.15 0.3} {0.16 0.31}}
} {0,1 0,2 1,1 1,2}
fails near_without_tables {
    crimp::characterise::run typ sg13g2_dfrbp_1 {} 1 test [file join $crimp::test::root spec crimp.toml]
} "-near needs -tables to name the setup or hold tables that it remakes"
fails near_with_a_delay_table {
    crimp::characterise::run typ sg13g2_dfrbp_1 {setup:D delay:CLK} 1 test [file join $crimp::test::root spec crimp.toml]
} "-near remakes setup and hold tables only, not delay:CLK"
fails near_with_a_garbled_points_file {
    crimp::characterise::run typ sg13g2_dfrbp_1 setup:D 1 test [case median_garbled.csv]
} "cannot parse *"
# CI characterises the slow corner alone, so no fast results of sg13g2_dfrbpq_1 exist there
fails near_without_earlier_results {
    crimp::characterise::run fast sg13g2_dfrbpq_1 setup:D 1 test [file join $crimp::test::root spec crimp.toml]
} "cannot read results *build/results/fast/sg13g2_dfrbpq_1.json"
# A cubic margin, flat at its zero, on which secant steps crawl: the search
# still closes within its bound of runs
check find_cubic_margin_closes {
    set history {}
    set evaluate {apply {{offset} {
        set margin [expr {1e6 * pow($offset - 0.2, 3)}]
        dict create pushout [expr {$margin >= 0}] passfail 1 margin $margin
    }}}
    set found [crimp::search::find $evaluate pushout 0.1 0.4 $resolution $doublings history]
    list [expr {[dict get $found lo] < 0.2 && 0.2 <= [dict get $found hi]}] \
        [expr {[dict get $found hi] - [dict get $found lo] <= $resolution * 1.000001}] \
        [expr {[dict size $history] <= 2 + 2 + 2 * 10}]
} {1 1 1}

puts "-- the middle after two steps that did not halve the bracket"
# A margin of the fifth power, flatter at its zero than the cubic: secant
# steps alone take more than the 22 steps that a bracket 600 resolutions
# wide allows, and the middles close it in 17 runs from a bracket, or 19
# from a Newton guess
proc quintic {offset} {
    set margin [expr {1e6 * pow($offset - 0.2, 5)}]
    dict create pushout [expr {$margin >= 0}] passfail 1 margin $margin
}
proc closed_at {found boundary} {
    list [expr {[dict get $found lo] < $boundary && $boundary <= [dict get $found hi]}] \
        [expr {[dict get $found hi] - [dict get $found lo] <= $::resolution * 1.000001}]
}
check find_quintic_margin_closes_by_halving {
    set history {}
    set found [crimp::search::find quintic pushout 0.1 0.4 $resolution $doublings history]
    list {*}[closed_at $found 0.2] [dict size $history]
} {1 1 17}
check newton_quintic_margin_closes_by_halving {
    set history {}
    set found [crimp::search::newton quintic 0.25 0.01 0.001 $resolution $doublings history]
    list {*}[closed_at $found 0.2] [dict size $history]
} {1 1 19}
# On a margin of the seventh power the middles come one run in three, as a
# middle is followed by two steps before the next can be taken, and the
# bound of two runs a halving is missed by one run
check find_septic_margin_closes {
    set history {}
    set evaluate {apply {{offset} {
        set margin [expr {1e9 * pow($offset - 0.2, 7)}]
        dict create pushout [expr {$margin >= 0}] passfail 1 margin $margin
    }}}
    closed_at [crimp::search::find $evaluate pushout 0.1 0.4 $resolution $doublings history] 0.2
} {1 1} -miss "no pushout bracket after 22 Newton steps: after a middle the guard waits for two more steps, so a halving can take three runs"

puts "-- pass-fail start from the predicted gap"
# The pass-fail guess is the pushout passing end less the gap: under it for
# a positive gap and over it for a negative one. With no gap the guess is
# the passing end, which the pushout runs have proved, so the first new run
# is one step under it.
proc passfail_start {gap} {
    set found [crimp::search::both [list straight 0.12345 40.0] 0.1300 {} $::resolution $::doublings \
        0.008 0.001 0.001 40.0 $gap]
    set first [lindex [dict keys [dict get $found history]] [dict get $found pushout_runs]]
    list [format %.5f [expr {$first - [dict get $found pushout_end]}]] \
        [expr {abs([dict get $found passfail] - 0.11345) <= $::resolution * 1.000001}]
}
check both_passfail_starts_under_the_passing_end {passfail_start 0.01} {-0.01000 1}
check both_passfail_starts_at_the_passing_end {passfail_start 0.0} {-0.00100 1}
check both_passfail_starts_over_the_passing_end {passfail_start -0.002} {0.00200 1}
