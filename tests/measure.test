# Delay and transition measures

# Judge a run whose delay and transition must be above zero
proc positive_run {text {required {delay_1 transition_1}}} {
    crimp::measure::run "stop_time = 6.0772e-09\n$text" 6.0772e-9 $required 0 {delay_1 transition_1}
}
set delay_line "delay_1 = 1.500000e-10\n"

puts "-- values that must be above zero"
check positive_zero_is_void {
    dict get [positive_run "${delay_line}transition_1 = 0.000000e+00\n"] status
} void
check positive_zero_reason {
    dict get [positive_run "${delay_line}transition_1 = 0.000000e+00\n"] reasons
} {{transition_1 = 0.000000e+00 is not above zero}}
check positive_negative_zero_is_void {
    dict get [positive_run "${delay_line}transition_1 = -0.000000e+00\n"] status
} void
check positive_small_is_complete {
    dict get [positive_run "${delay_line}transition_1 = 1.000000e-15\n"] status
} complete
check positive_negative_is_void {
    dict get [positive_run "${delay_line}transition_1 = -7.890000e-11\n"] status
} void
check positive_negative_reason {
    dict get [positive_run "${delay_line}transition_1 = -7.890000e-11\n"] reasons
} {{transition_1 = -7.890000e-11 is not above zero}}
check positive_negative_delay_reason {
    dict get [positive_run "delay_1 = -2.000000e-12\ntransition_1 = 4.000000e-11\n"] reasons
} {{delay_1 = -2.000000e-12 is not above zero}}
check positive_garbled_is_void {
    dict get [positive_run "${delay_line}transition_1 = 4.0x-11\n"] status
} void
check positive_missing_is_void {
    dict get [positive_run $delay_line] status
} void
check positive_missing_unrequired_is_void {
    dict get [positive_run $delay_line {delay_1}] reasons
} {{no value of transition_1 printed}}
check unlisted_negative_is_complete {
    dict get [crimp::measure::run "stop_time = 6.0772e-09\ndelay_1 = -2.000000e-12\n" 6.0772e-9 {delay_1}] status
} complete

# Kit cell, corner and workspace, as characterisation uses them
set standin_desc [crimp::desc::cell sg13g2_dfrbp_1]
set standin_corner [crimp::config::corner typ]
set standin_ports [crimp::kit::subckt_ports [dict get [crimp::kit::files] spice] sg13g2_dfrbp_1]
set standin_work [scratch measure]
set standin_netlist [crimp::deck::workspace $standin_work sg13g2_dfrbp_1]
set standin_common [crimp::deck::common sg13g2_dfrbp_1 $standin_corner $standin_netlist $standin_ports]
set standin_slew 0.0966
set standin_load 0.0234

# Tables are checked to 0.01 ps. Every ramp end is a PWL corner that ngspice
# steps onto, so the measures come out within print rounding of the set values.
set standin_tolerance 1e-5

# Build the deck of one arc as characterisation does
proc standin_deck {kind related output} {
    global standin_desc standin_corner standin_slew standin_load standin_common
    foreach arc [dict get $standin_desc arcs] {
        if {[dict get $arc related_pin] eq $related && [dict get $arc pin] eq $output} {
            return [crimp::flipflop::${kind}_deck $standin_desc $arc $standin_corner \
                $standin_slew $standin_load $standin_common]
        }
    }
    error "sg13g2_dfrbp_1 has no arc $related to $output"
}

# Read the 50 % times (ns) of one pin's ramps in one direction from the deck's PWL source
proc standin_edges {deck pin direction} {
    if {![regexp -line "^v$pin $pin 0 PWL\\((\[^)\]*)\\)\$" [dict get $deck text] -> points]} {
        error "deck has no PWL source on $pin"
    }
    set times {}
    lassign [string map {n ""} $points] last_time last_level
    foreach {time level} [lrange [string map {n ""} $points] 2 end] {
        if {($direction eq "rise" && $level > $last_level) || ($direction eq "fall" && $level < $last_level)} {
            lappend times [expr {($last_time + $time) / 2.0}]
        }
        set last_time $time
        set last_level $level
    }
    return $times
}

# Draw an output that starts at a level and swings at each edge
#   edges: a list of {time delay transition}, the input's 50 % time, the delay to
#   the output's 50 % time and the output's 20-80 % time (ns)
proc standin_wave {level edges} {
    set vdd [dict get $::standin_corner vdd]
    set points [list 0 [expr {$level * $vdd}]]
    foreach edge $edges {
        lassign $edge time delay transition
        set middle [expr {$time + $delay}]
        set half [expr {$transition / 0.6 / 2.0}]
        lappend points [format %.12gn [expr {$middle - $half}]] [expr {$level * $vdd}]
        set level [expr {1 - $level}]
        lappend points [format %.12gn [expr {$middle + $half}]] [expr {$level * $vdd}]
    }
    return "PWL([join $points { }])"
}

# Write the stand-in over the workspace netlist, in the kit's port order
proc standin_write {q q_n} {
    global standin_netlist standin_ports
    set fd [open $standin_netlist w]
    puts $fd "* stand-in for sg13g2_dfrbp_1 with straight output ramps at set times"
    puts $fd ".subckt sg13g2_dfrbp_1 [join $standin_ports { }]"
    puts $fd "vq Q VSS [standin_wave 0 $q]"
    puts $fd "vqn Q_N VSS [standin_wave 1 $q_n]"
    puts $fd ".ends"
    close $fd
}

# Run a deck on the stand-in and pick the slowest of each table
proc standin_run {deck q q_n} {
    global standin_work
    standin_write $q $q_n
    set log [crimp::deck::run_here $standin_work $deck]
    set run [crimp::measure::run $log [dict get $deck stop] [dict get $deck required] 0 \
        [dict get $deck positive]]
    if {[catch {crimp::characterise::slowest [dict get $deck phases] [dict get $run values]} point]} {
        set point {}
    }
    dict set run point $point
    return $run
}

# Clock to output: Q rises at the first clock edge and falls at the second
proc standin_clock {output} {
    set deck [standin_deck clock CLK $output]
    lassign [standin_edges $deck CLK rise] first second
    puts [format "  %s deck: CLK rises at %.4f and %.4f ns" $output $first $second]
    return [standin_run $deck \
        [list [list $first 0.150 0.040] [list $second 0.170 0.060]] \
        [list [list $first 0.130 0.030] [list $second 0.190 0.050]]]
}

# Clear to output: each phase clocks in a 1 and then asserts RESET_B
#   Phase 1 holds CLK at 0 and phase 2 at 1. Every table has its slowest value
#   in a different phase from its partner's, so a pick of one phase shows.
proc standin_async {output} {
    set deck [standin_deck async RESET_B $output]
    lassign [standin_edges $deck CLK rise] capture_1 capture_2
    lassign [standin_edges $deck RESET_B fall] clear_1 clear_2
    puts [format "  %s deck: CLK rises at %.4f and %.4f ns, RESET_B falls at %.4f and %.4f ns" \
        $output $capture_1 $capture_2 $clear_1 $clear_2]
    return [standin_run $deck \
        [list [list $capture_1 0.150 0.040] [list $clear_1 0.210 0.070] \
            [list $capture_2 0.150 0.040] [list $clear_2 0.230 0.055]] \
        [list [list $capture_1 0.130 0.030] [list $clear_1 0.260 0.045] \
            [list $capture_2 0.130 0.030] [list $clear_2 0.240 0.065]]]
}

# Check the table names, values (ns) and signs of a picked point
proc standin_tables {name run expected} {
    check ${name}_tables {lsort [dict keys [dict get $run point]]} [lsort [dict keys $expected]]
    dict for {table value} $expected {
        near ${name}_$table {dict get $run point $table} $value $::standin_tolerance
        check ${name}_${table}_sign {expr {[dict get $run point $table] > 0}} 1
    }
}

puts "-- deck keys"
check clock_deck_positive {dict get [standin_deck clock CLK Q] positive} {delay_1 transition_1 delay_2 transition_2}
check async_deck_positive {dict get [standin_deck async RESET_B Q] positive} {delay_1 transition_1 delay_2 transition_2}
check constraint_deck_has_no_positive {
    set setup [lindex [dict get $standin_desc checks] 0]
    dict exists [crimp::flipflop::constraint_deck $standin_desc $setup rise $standin_corner \
        0.0966 0.0966 0.1 0.01 $standin_common] positive
} 0

check reset_arcs_of_description {
    set arcs {}
    foreach arc [dict get $standin_desc arcs] {
        if {[dict get $arc related_pin] eq "RESET_B"} {
            lappend arcs [list [dict get $arc pin] [dict get $arc timing_type]]
        }
    }
    set arcs
} {{Q clear} {Q_N preset}}

puts "-- CLK to Q on the stand-in"
check standin_clock_q_complete {
    set standin_clock_q [standin_clock Q]
    list [dict get $standin_clock_q status] [dict get $standin_clock_q reasons]
} {complete {}}
standin_tables standin_clock_q $standin_clock_q \
    {cell_rise 0.150 rise_transition 0.040 cell_fall 0.170 fall_transition 0.060}

puts "-- CLK to Q_N on the stand-in"
check standin_clock_q_n_complete {
    set standin_clock_q_n [standin_clock Q_N]
    list [dict get $standin_clock_q_n status] [dict get $standin_clock_q_n reasons]
} {complete {}}
standin_tables standin_clock_q_n $standin_clock_q_n \
    {cell_rise 0.190 rise_transition 0.050 cell_fall 0.130 fall_transition 0.030}

puts "-- RESET_B to Q (clear) on the stand-in"
check standin_clear_q_complete {
    set standin_clear_q [standin_async Q]
    list [dict get $standin_clear_q status] [dict get $standin_clear_q reasons]
} {complete {}}
standin_tables standin_clear_q $standin_clear_q {cell_fall 0.230 fall_transition 0.070}

puts "-- RESET_B to Q_N (preset) on the stand-in"
check standin_preset_q_n_complete {
    set standin_preset_q_n [standin_async Q_N]
    list [dict get $standin_preset_q_n status] [dict get $standin_preset_q_n reasons]
} {complete {}}
standin_tables standin_preset_q_n $standin_preset_q_n {cell_rise 0.260 rise_transition 0.065}

# Simulate with the pool's runner and keeper swapped for the workspace's
#   The real workers' folders are left alone, because a characterisation run may be using them.
proc standin_simulate {deck name} {
    set ctx [dict create cell sg13g2_dfrbp_1 corner $::standin_corner]
    rename crimp::pool::spice ::standin_pool_spice
    rename crimp::pool::keep ::standin_pool_keep
    proc crimp::pool::spice {corner text} {
        set log [crimp::deck::run_here $::standin_work [dict create text $text]]
        return [dict create log $log code 0 folder $::standin_work]
    }
    proc crimp::pool::keep {run name} {}
    try {
        crimp::characterise::simulate $ctx $deck $name
    } finally {
        rename crimp::pool::spice {}
        rename crimp::pool::keep {}
        rename ::standin_pool_spice crimp::pool::spice
        rename ::standin_pool_keep crimp::pool::keep
    }
}

puts "-- a negative delay through simulate"
fails standin_simulate_negative_delay {
    set deck [standin_deck clock CLK Q]
    lassign [standin_edges $deck CLK rise] first second
    standin_write [list [list $first -0.010 0.040] [list $second 0.170 0.060]] \
        [list [list $first 0.130 0.030] [list $second 0.190 0.050]]
    standin_simulate $deck "standin negative delay"
} {void run standin negative delay: delay_1 = -1*e-11 is not above zero}
