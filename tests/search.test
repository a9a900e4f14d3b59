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
