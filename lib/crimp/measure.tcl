# Log reading and run outcomes

namespace eval crimp::measure {
    # Messages after which ngspice's numbers cannot be trusted
    variable fatal {
        {^Error}
        {doAnalyses}
        {[Tt]imestep too small}
        {simulation\(s\) aborted}
        {[Ss]ingular matrix}
        {Too few parameters}
        {[Uu]nknown subckt}
        {could not find}
        {[Cc]annot open}
    }
    # A failed .meas is an outcome, not an error
    variable benign {
        {^Error: measure }
    }
    variable settle_pct 10
    # The excursion is timed from where the output first comes this close to its rail
    variable near_pct 2
}

# Values and error lines of a log
proc crimp::measure::parse {text} {
    variable fatal
    variable benign
    set values {}
    set errors {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$} $line -> name value]} {
            if {![string is double -strict $value] || [string match -nocase *nan* $value]
                    || [string match -nocase *inf* $value]} {
                lappend errors "garbled value of $name: $line"
                continue
            }
            dict set values $name $value
            continue
        }
        set harmless 0
        foreach pattern $benign {
            if {[regexp $pattern $line]} {
                set harmless 1
            }
        }
        if {$harmless} {
            continue
        }
        foreach pattern $fatal {
            if {[regexp $pattern $line]} {
                lappend errors $line
                break
            }
        }
    }
    return [dict create values $values errors $errors]
}

# Decide whether a run is complete or void
#   positive: values that must be above zero, such as delays and transitions
proc crimp::measure::run {text stop required {exit_code 0} {positive {}}} {
    set parsed [parse $text]
    set values [dict get $parsed values]
    set reasons {}
    if {$exit_code != 0} {
        lappend reasons "ngspice exited with $exit_code"
    }
    foreach error [dict get $parsed errors] {
        lappend reasons "ngspice: $error"
    }
    if {![dict exists $values stop_time]} {
        lappend reasons "no stop time printed"
    } elseif {[dict get $values stop_time] < $stop * (1.0 - 1e-5)} {
        lappend reasons [format "transient ended at %.4g s before its stop time %.4g s" \
            [dict get $values stop_time] $stop]
    }
    foreach name $required {
        if {![dict exists $values $name]} {
            lappend reasons "no value of $name printed"
        }
    }
    foreach name $positive {
        if {![dict exists $values $name]} {
            if {$name ni $required} {
                lappend reasons "no value of $name printed"
            }
        } elseif {[dict get $values $name] <= 0} {
            lappend reasons "$name = [dict get $values $name] is not above zero"
        }
    }
    if {[llength $reasons]} {
        return [dict create status void reasons $reasons values $values]
    }
    return [dict create status complete reasons {} values $values]
}

# Judge a completed constraint run against both criteria
#   outputs: dicts of index and direction, the expected edge of each output
#   references: each output's clock-to-output delay with the data far from the edge
#   A run passes a criterion only where every output passes it. Its margin
#   is the least, over every output, of its delay margin and its excursion
#   margin, each as a share of its limit, with the output and the kind that
#   bind; an output that does not capture leaves the run without a margin
#   (margin empty).
proc crimp::measure::constraint {values vdd outputs references limits} {
    set push 1
    set passfail 1
    set margin ""
    set binding ""
    set captured 1
    foreach output $outputs reference $references {
        if {$reference eq ""} {
            error "no reference delay for output [dict get $output index]"
        }
        set verdict [output $values [dict get $output index] [dict get $output direction] \
            $vdd $reference $limits]
        set push [expr {$push && [dict get $verdict pushout]}]
        set passfail [expr {$passfail && [dict get $verdict passfail]}]
        if {[dict get $verdict margin] eq ""} {
            set captured 0
        } elseif {$margin eq "" || [dict get $verdict margin] < $margin} {
            set margin [dict get $verdict margin]
            set binding [list [dict get $output index] [dict get $verdict binding]]
        }
    }
    if {!$captured} {
        set margin ""
        set binding ""
    }
    return [dict create pushout $push passfail $passfail margin $margin binding $binding]
}

# Judge one output of a constraint run
#   margin: the lesser of (limit - delay) / limit for the delay, whose limit
#   is the pushout bound on the reference, and (limit - excursion) / limit
#   for the excursion, whose limit is the glitch bound; empty where the
#   output never crossed 50 % or never came near its rail. binding names
#   the one that is less, delay or excursion.
proc crimp::measure::output {values index direction vdd reference limits} {
    variable settle_pct
    set rail [expr {$direction eq "rise" ? $vdd : 0.0}]
    set pushout [expr {1.0 + [dict get $limits pushout_pct] / 100.0}]
    set glitch [expr {[dict get $limits glitch_pct] / 100.0 * $vdd}]
    set band [expr {$settle_pct / 100.0 * $vdd}]
    if {![dict exists $values q_end_$index]} {
        error "no end level of output $index"
    }

    # settled near the new rail by the end and stayed there
    set ended [expr {abs([dict get $values q_end_$index] - $rail) <= $band}]
    set steady [expr {![dict exists $values excursion_$index] || [dict get $values excursion_$index] <= $band}]
    set passfail [expr {$ended && $steady}]

    # clock to output within the pushout bound, with no glitch
    set push 0
    set margin ""
    set binding ""
    if {[dict exists $values excursion_$index] && [dict exists $values delay_$index] && $reference > 0} {
        set limit [expr {$pushout * $reference}]
        set delay_margin [expr {($limit - [dict get $values delay_$index]) / $limit}]
        set excursion_margin [expr {($glitch - [dict get $values excursion_$index]) / $glitch}]
        if {$delay_margin <= $excursion_margin} {
            set margin $delay_margin
            set binding delay
        } else {
            set margin $excursion_margin
            set binding excursion
        }
        if {$ended} {
            set push [expr {[dict get $values delay_$index] <= $limit
                && [dict get $values excursion_$index] <= $glitch}]
        }
    }
    return [dict create pushout $push passfail $passfail margin $margin binding $binding]
}
