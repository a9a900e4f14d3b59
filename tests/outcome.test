# Run outcomes on committed logs

set limits [dict get [crimp::config::spec] constraint]

# Read a committed log and its stop time
#   The logs are ngspice runs of sg13g2_dfrbp_1 at typ written by
#   tests/cases/outcome_logs.tcl, which is rerun after a constraint deck change.
proc outcome_log {name} {
    set fd [open [case outcome_$name.txt]]
    set text [read $fd]
    close $fd
    regexp {^stop (\S+)} $text -> stop
    return [list $text $stop]
}

# Judge a committed constraint log: Q rises, Q_N falls, each with a reference delay
set outputs {{index 1 direction rise} {index 2 direction fall}}
proc outcome {name references} {
    global limits outputs
    lassign [outcome_log $name] text stop
    set run [crimp::measure::run $text $stop {q_end_1 q_end_2}]
    if {[dict get $run status] eq "void"} {
        return void
    }
    set verdict [crimp::measure::constraint [dict get $run values] 1.2 $outputs $references $limits]
    return [list [dict get $verdict pushout] [dict get $verdict passfail]]
}

check outcome_capture {outcome capture {2.30e-10 2.10e-10}} {1 1}
check outcome_capture_q_pushed_out {outcome capture {2.0e-10 2.10e-10}} {0 1}
check outcome_capture_q_n_pushed_out {outcome capture {2.30e-10 1.9e-10}} {0 1}
check outcome_no_capture_is_a_fail {outcome no_capture {2.30e-10 2.10e-10}} {0 0}
check outcome_glitch_fails_both {outcome glitch {1.8e-10 1.8e-10}} {0 0}
check outcome_error_is_void {outcome error {2.3e-10 2.1e-10}} void
check outcome_aborted_is_void {outcome aborted {2.3e-10 2.1e-10}} void
check outcome_missing_print_is_void {outcome missing {2.3e-10 2.1e-10}} void

# Reasons name the cause
proc reasons {name} {
    lassign [outcome_log $name] text stop
    return [join [dict get [crimp::measure::run $text $stop {q_end_1 q_end_2}] reasons] {; }]
}
check outcome_error_reason {string match "*Could not find include file*" [reasons error]} 1
check outcome_aborted_reason {string match "*before its stop time*" [reasons aborted]} 1
check outcome_missing_reason {string match "*no value of q_end_1*" [reasons missing]} 1
check outcome_failed_measure_is_not_an_error {reasons no_capture} ""

# Garbled and non-numeric prints
check outcome_garbled_value {
    dict get [crimp::measure::run "stop_time = 4.1e-09\nq_end_1 = 1.2x\n" 4.1e-9 {q_end_1}] status
} void
check outcome_nan_value {
    dict get [crimp::measure::run "stop_time = 4.1e-09\nq_end_1 = nan\n" 4.1e-9 {q_end_1}] status
} void
check outcome_exit_code {
    dict get [crimp::measure::run "stop_time = 4.1e-09\nq_end_1 = 1.2\n" 4.1e-9 {q_end_1} 1] status
} void

# Limits just past and just inside, on one rising output
proc judge {values reference} {
    global limits
    set verdict [crimp::measure::constraint $values 1.2 {{index 1 direction rise}} [list $reference] $limits]
    return [list [dict get $verdict pushout] [dict get $verdict passfail]]
}
check pushout_just_inside {judge {q_end_1 1.2 delay_1 1.0999e-10 excursion_1 0.01} 1e-10} {1 1}
check pushout_just_over {judge {q_end_1 1.2 delay_1 1.1001e-10 excursion_1 0.01} 1e-10} {0 1}
check glitch_just_inside {judge {q_end_1 1.2 delay_1 1.0e-10 excursion_1 0.1199} 1e-10} {1 1}
check glitch_just_over {judge {q_end_1 1.2 delay_1 1.0e-10 excursion_1 0.1201} 1e-10} {0 0}
check settle_band_just_inside {judge {q_end_1 1.0801 delay_1 1.0e-10 excursion_1 0.01} 1e-10} {1 1}
check settle_band_just_over {judge {q_end_1 1.0799 delay_1 1.0e-10 excursion_1 0.01} 1e-10} {0 0}
check falling_output_rail {
    dict get [crimp::measure::constraint {q_end_1 0.05 delay_1 1e-10 excursion_1 0.01} 1.2 \
        {{index 1 direction fall}} {1e-10} $limits] pushout
} 1
check stop_time_just_short {
    dict get [crimp::measure::run "stop_time = 4.0999e-09\nq_end_1 = 1.2\n" 4.1e-9 {q_end_1}] status
} void

# Every output must pass: one pushed out fails the run, in both orders
set both {{index 1 direction rise} {index 2 direction fall}}
set good {q_end_1 1.2 delay_1 1.0e-10 excursion_1 0.01 q_end_2 0.0 delay_2 1.0e-10 excursion_2 0.01}
check outputs_both_pass {
    dict get [crimp::measure::constraint $good 1.2 $both {1e-10 1e-10} $limits] pushout
} 1
check outputs_second_pushed_out {
    dict get [crimp::measure::constraint [dict replace $good delay_2 1.2e-10] 1.2 $both {1e-10 1e-10} $limits] pushout
} 0
check outputs_first_pushed_out {
    dict get [crimp::measure::constraint [dict replace $good delay_1 1.2e-10] 1.2 $both {1e-10 1e-10} $limits] pushout
} 0
check outputs_second_not_settled {
    dict get [crimp::measure::constraint [dict replace $good q_end_2 0.5] 1.2 $both {1e-10 1e-10} $limits] passfail
} 0
fails outputs_missing_reference {
    crimp::measure::constraint $good 1.2 $both {1e-10} $limits
} {no reference delay for output 2}

puts "-- the margin of a run"
# Two outputs with reference delays of 100 ps, so limits of 110 ps, and a
# glitch bound of 0.12 V at 1.2 V. Q's delay of 105 ps leaves 5/110 = 0.04545,
# Q_N's of 108 ps leaves 2/110 = 0.01818; excursions of 0.03 V leave 0.75.
set margin_outputs {{index 1 direction rise} {index 2 direction fall}}
set margin_values {q_end_1 1.2 q_end_2 0.0 delay_1 1.05e-10 delay_2 1.08e-10 excursion_1 0.03 excursion_2 0.03}
proc margin_of {values {outputs ""}} {
    if {$outputs eq ""} {
        set outputs $::margin_outputs
    }
    set verdict [crimp::measure::constraint $values 1.2 $outputs {1e-10 1e-10} $::limits]
    list [format %.5f [dict get $verdict margin]] [dict get $verdict binding]
}
check margin_second_output_binds {margin_of $margin_values} {0.01818 {2 delay}}
check margin_first_output_binds {
    margin_of [dict replace $margin_values delay_1 1.09e-10 delay_2 1.05e-10]
} {0.00909 {1 delay}}
check margin_outputs_in_the_other_order {
    margin_of $margin_values {{index 2 direction fall} {index 1 direction rise}}
} {0.01818 {2 delay}}
# an excursion of 0.119 V leaves 0.001/0.12 = 0.00833, under Q_N's delay margin
check margin_excursion_binds {
    margin_of [dict replace $margin_values excursion_1 0.119]
} {0.00833 {1 excursion}}
# Q_N at 120 ps is 10 ps over its limit: -10/110
check margin_below_zero_fails {
    set verdict [crimp::measure::constraint [dict replace $margin_values delay_2 1.2e-10] 1.2 \
        $margin_outputs {1e-10 1e-10} $limits]
    list [dict get $verdict pushout] [format %.5f [dict get $verdict margin]]
} {0 -0.09091}
check margin_without_capture_is_empty {
    set verdict [crimp::measure::constraint [dict remove $margin_values delay_2] 1.2 \
        $margin_outputs {1e-10 1e-10} $limits]
    list [dict get $verdict pushout] [dict get $verdict margin]
} {0 {}}
check margin_garbled_print_voids_the_run {
    set text "stop_time = 2e-08\nq_end_1 = 1.2\nq_end_2 = 0.0\ndelay_1 = 1.05e-10\nexcursion_1 = 0.0x3\n"
    dict get [crimp::measure::run $text 2e-8 {q_end_1 q_end_2}] status
} void
check margin_missing_end_level_voids_the_run {
    set text "stop_time = 2e-08\nq_end_1 = 1.2\ndelay_1 = 1.05e-10\nexcursion_1 = 0.03\n"
    dict get [crimp::measure::run $text 2e-8 {q_end_1 q_end_2}] status
} void
