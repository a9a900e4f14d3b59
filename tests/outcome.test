# Run outcomes on committed logs

set limits [dict get [crimp::config::spec] constraint]

# Read a committed log and its stop time
proc outcome_log {name} {
    set fd [open [case outcome_$name.txt]]
    set text [read $fd]
    close $fd
    regexp {^stop (\S+)} $text -> stop
    return [list $text $stop]
}

# Judge a committed constraint log with a reference delay
proc outcome {name reference} {
    global limits
    lassign [outcome_log $name] text stop
    set run [crimp::measure::run $text $stop {q_end}]
    if {[dict get $run status] eq "void"} {
        return void
    }
    set verdict [crimp::measure::constraint [dict get $run values] 1.2 rise $reference $limits]
    return [list [dict get $verdict pushout] [dict get $verdict passfail]]
}

check outcome_capture {outcome capture 2.40e-10} {1 1}
check outcome_capture_pushed_out {outcome capture 2.0e-10} {0 1}
check outcome_no_capture_is_a_fail {outcome no_capture 2.40e-10} {0 0}
check outcome_glitch_fails_both {outcome glitch 6.9e-10} {0 0}
check outcome_error_is_void {outcome error 2.4e-10} void
check outcome_aborted_is_void {outcome aborted 2.4e-10} void
check outcome_missing_print_is_void {outcome missing 2.4e-10} void

# Reasons name the cause
proc reasons {name} {
    lassign [outcome_log $name] text stop
    return [join [dict get [crimp::measure::run $text $stop {q_end}] reasons] {; }]
}
check outcome_error_reason {string match "*Could not find include file*" [reasons error]} 1
check outcome_aborted_reason {string match "*before its stop time*" [reasons aborted]} 1
check outcome_missing_reason {string match "*no value of q_end*" [reasons missing]} 1
check outcome_failed_measure_is_not_an_error {reasons no_capture} ""

# Garbled and non-numeric prints
check outcome_garbled_value {
    dict get [crimp::measure::run "stop_time = 4.1e-09\nq_end = 1.2x\n" 4.1e-9 {q_end}] status
} void
check outcome_nan_value {
    dict get [crimp::measure::run "stop_time = 4.1e-09\nq_end = nan\n" 4.1e-9 {q_end}] status
} void
check outcome_exit_code {
    dict get [crimp::measure::run "stop_time = 4.1e-09\nq_end = 1.2\n" 4.1e-9 {q_end} 1] status
} void

# Limits just past and just inside
proc judge {values reference} {
    global limits
    set verdict [crimp::measure::constraint $values 1.2 rise $reference $limits]
    return [list [dict get $verdict pushout] [dict get $verdict passfail]]
}
check pushout_just_inside {judge {q_end 1.2 delay 1.0999e-10 excursion 0.01} 1e-10} {1 1}
check pushout_just_over {judge {q_end 1.2 delay 1.1001e-10 excursion 0.01} 1e-10} {0 1}
check glitch_just_inside {judge {q_end 1.2 delay 1.0e-10 excursion 0.1199} 1e-10} {1 1}
check glitch_just_over {judge {q_end 1.2 delay 1.0e-10 excursion 0.1201} 1e-10} {0 0}
check settle_band_just_inside {judge {q_end 1.0801 delay 1.0e-10 excursion 0.01} 1e-10} {1 1}
check settle_band_just_over {judge {q_end 1.0799 delay 1.0e-10 excursion 0.01} 1e-10} {0 0}
check falling_output_rail {
    dict get [crimp::measure::constraint {q_end 0.05 delay 1e-10 excursion 0.01} 1.2 fall 1e-10 $limits] pushout
} 1
check stop_time_just_short {
    dict get [crimp::measure::run "stop_time = 4.0999e-09\nq_end = 1.2\n" 4.1e-9 {q_end}] status
} void
