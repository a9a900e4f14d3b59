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
