# Flip-flop stimuli

namespace eval crimp::flipflop {}

# Pins by role, from the storage group
proc crimp::flipflop::roles {desc} {
    set storage [dict get $desc storage]
    if {[dict get $storage type] ne "ff"} {
        error "[dict get $desc name] is not a flip-flop"
    }
    set roles [dict create clock_edge rise]
    set clock [dict get $storage clocked_on]
    if {[string index $clock 0] eq "!"} {
        dict set roles clock_edge fall
        set clock [string range $clock 1 end]
    }
    dict set roles clock $clock
    dict set roles data [dict get $storage next_state]
    foreach {key role} {clear clear preset preset} {
        if {[dict exists $storage $key]} {
            set expression [dict get $storage $key]
            if {![regexp {^(!?)([A-Za-z_][A-Za-z0-9_]*)$} $expression -> invert pin]} {
                error "cannot drive $key \"$expression\""
            }
            dict set roles $role $pin
            dict set roles ${role}_active [expr {$invert eq "!" ? 0 : 1}]
        }
    }
    foreach pin [list [dict get $roles clock] [dict get $roles data]] {
        if {![dict exists $desc pins $pin]} {
            error "[dict get $desc name] has no pin $pin for its storage group"
        }
    }
    return $roles
}

# Output polarity: 1 for the state, 0 for its complement
proc crimp::flipflop::polarity {desc output} {
    set function [dict get $desc pins $output function]
    set storage [dict get $desc storage]
    if {$function eq [dict get $storage state]} {
        return 1
    }
    if {$function eq [dict get $storage state_n]} {
        return 0
    }
    error "output $output has function \"$function\", which is not a storage state"
}

# Inputs at rest, with the clear asserted
proc crimp::flipflop::initial {desc roles data} {
    set levels {}
    dict for {pin info} [dict get $desc pins] {
        if {[dict get $info direction] eq "input"} {
            dict set levels $pin 0
        }
    }
    dict set levels [dict get $roles clock] [expr {[dict get $roles clock_edge] eq "rise" ? 0 : 1}]
    dict set levels [dict get $roles data] $data
    if {[dict exists $roles preset]} {
        dict set levels [dict get $roles preset] [expr {1 - [dict get $roles preset_active]}]
    }
    if {[dict exists $roles clear]} {
        dict set levels [dict get $roles clear] [dict get $roles clear_active]
    }
    return $levels
}

# Release the clear, then clock in a level; returns the time the state is ready
#   recovery: time from the release to the first clock edge (ns)
proc crimp::flipflop::prepare {wavesVar roles level settle recovery} {
    upvar 1 $wavesVar waves
    set clock [dict get $roles clock]
    set active [expr {[dict get $roles clock_edge] eq "rise" ? 1 : 0}]
    if {[dict exists $roles clear]} {
        crimp::deck::move waves [dict get $roles clear] 0.2 [expr {1 - [dict get $roles clear_active]}]
    }
    set edge [expr {0.2 + $recovery}]
    if {$level == 0} {
        return $edge
    }
    crimp::deck::move waves $clock $edge $active
    crimp::deck::move waves $clock [expr {$edge + $settle}] [expr {1 - $active}]
    return [expr {$edge + $settle + 0.2}]
}

# Time from releasing the clear to a clock edge that must see it released (ns)
#   The slow corner's recovery time is several times the typical one, so it scales.
proc crimp::flipflop::recovery {corner} {
    return [crimp::deck::settle $corner 0]
}

# Clock to output: both output edges in one transient
proc crimp::flipflop::clock_deck {desc arc corner slew load common} {
    set roles [roles $desc]
    set clock [dict get $roles clock]
    set data [dict get $roles data]
    set output [dict get $arc pin]
    set active [expr {[dict get $roles clock_edge] eq "rise" ? 1 : 0}]
    set ramp [crimp::deck::ramp $slew]
    set settle [crimp::deck::settle $corner $load]
    set vdd [dict get $corner vdd]

    # capture 1, then 0
    set waves [crimp::deck::waves [initial $desc $roles 1]]
    if {[dict exists $roles clear]} {
        crimp::deck::move waves [dict get $roles clear] 0.2 [expr {1 - [dict get $roles clear_active]}]
    }
    set first [expr {0.2 + [recovery $corner]}]
    crimp::deck::move waves $clock $first $active $ramp
    set end [expr {$first + $ramp + $settle}]
    crimp::deck::move waves $clock $end [expr {1 - $active}]
    crimp::deck::move waves $data [expr {$end + 0.1}] 0
    set second [expr {$end + 0.1 + [recovery $corner]}]
    crimp::deck::move waves $clock $second $active $ramp
    set stop [format %.6g [expr {$second + $ramp + $settle}]]

    # output edges follow the captured level
    set type [expr {[dict get $roles clock_edge] eq "rise" ? "rising_edge" : "falling_edge"}]
    if {[dict get $arc timing_type] ne $type} {
        error "[dict get $desc name] arc $clock to $output is [dict get $arc timing_type],\
            but the clock captures on its [dict get $roles clock_edge] edge"
    }
    if {[polarity $desc $output]} {
        set edges {rise fall}
    } else {
        set edges {fall rise}
    }
    set measures [list \
        [crimp::deck::edge_measures 1 $clock [dict get $roles clock_edge] $output [lindex $edges 0] $first $vdd] \
        [crimp::deck::edge_measures 2 $clock [dict get $roles clock_edge] $output [lindex $edges 1] $second $vdd]]
    set windows [lmap edge [list $first $second] {
        list $edge [expr {$edge + $ramp + 0.5 * $settle}]
    }]
    set fields [dict merge $common [dict create \
        ARC "[dict get $arc related_pin] to $output" SLEW $slew LOAD $load OUTPUT $output \
        SOURCES [crimp::deck::sources $waves $vdd] STOP [format %.6gn $stop] \
        MEASURES [join $measures \n]] [crimp::deck::transient $common clock $windows $stop]]
    return [dict create text [crimp::deck::fill [crimp::deck::template delay] $fields] \
        stop [expr {$stop * 1e-9}] windows $windows \
        required {delay_1 transition_1 delay_2 transition_2} \
        positive {delay_1 transition_1 delay_2 transition_2} \
        phases [list [list edge [lindex $edges 0] state {}] [list edge [lindex $edges 1] state {}]]]
}

# Clear or preset to output: one phase a side state
proc crimp::flipflop::async_deck {desc arc corner slew load common} {
    set roles [roles $desc]
    set clock [dict get $roles clock]
    set data [dict get $roles data]
    set output [dict get $arc pin]
    set pin [dict get $arc related_pin]
    set active [expr {[dict get $roles clock_edge] eq "rise" ? 1 : 0}]
    set ramp [crimp::deck::ramp $slew]
    set settle [crimp::deck::settle $corner $load]
    set vdd [dict get $corner vdd]
    if {[dict exists $roles clear] && [dict get $roles clear] eq $pin} {
        set role clear
    } elseif {[dict exists $roles preset] && [dict get $roles preset] eq $pin} {
        set role preset
    } else {
        error "$pin is neither the clear nor the preset of [dict get $desc name]"
    }
    set asserted [dict get $roles ${role}_active]
    set pin_edge [expr {$asserted ? "rise" : "fall"}]

    # the state before the edge is the one the pin changes
    set before [expr {$role eq "clear" ? 1 : 0}]
    if {[dict get $arc timing_type] eq "clear"} {
        set edge fall
    } else {
        set edge rise
    }
    async_agrees $desc $arc $role $pin_edge $edge

    set waves [crimp::deck::waves [initial $desc $roles $before]]
    if {$role eq "preset"} {
        dict set waves $pin [list [list 0 $asserted 0]]
        if {[dict exists $roles clear]} {
            dict set waves [dict get $roles clear] [list [list 0 [expr {1 - [dict get $roles clear_active]}] 0]]
        }
    }
    set levels [dict create $clock [expr {1 - $active}] $data $before]
    set measures {}
    set windows {}
    set phases {}
    set start 0.2
    set index 0
    foreach state [crimp::desc::side_states $arc] {
        incr index

        # release, then clock in the level the edge will change
        if {[dict get $levels $clock] != 1 - $active} {
            crimp::deck::move waves $clock $start [expr {1 - $active}]
            dict set levels $clock [expr {1 - $active}]
        }
        if {[dict get $levels $data] != $before} {
            crimp::deck::move waves $data $start $before
            dict set levels $data $before
        }
        set edge_capture [expr {$start + 0.1 + [recovery $corner]}]
        crimp::deck::move waves $pin [expr {$start + 0.1}] [expr {1 - $asserted}]
        crimp::deck::move waves $clock $edge_capture $active
        dict set levels $clock $active

        # set the side state
        set ready [expr {$edge_capture + $settle}]
        set shift 0.0
        dict for {side level} $state {
            if {[dict get $levels $side] != $level} {
                crimp::deck::move waves $side [expr {$ready + $shift}] $level
                dict set levels $side $level
                set shift [expr {$shift + 0.1}]
            }
        }

        # assert the pin with the index slew
        set edge_time [expr {$ready + $shift + 0.3}]
        crimp::deck::move waves $pin $edge_time $asserted $ramp
        lappend measures [crimp::deck::edge_measures $index $pin $pin_edge $output $edge $edge_time $vdd]
        lappend windows [list $edge_time [expr {$edge_time + $ramp + 0.5 * $settle}]]
        lappend phases [dict create edge $edge state $state]
        set start [expr {$edge_time + $ramp + $settle}]
    }
    set stop [format %.6g $start]
    set required {}
    for {set i 1} {$i <= $index} {incr i} {
        lappend required delay_$i transition_$i
    }
    set fields [dict merge $common [dict create \
        ARC "$pin to $output" SLEW $slew LOAD $load OUTPUT $output \
        SOURCES [crimp::deck::sources $waves $vdd] STOP [format %.6gn $stop] \
        MEASURES [join $measures \n]] [crimp::deck::transient $common reset $windows $stop]]
    return [dict create text [crimp::deck::fill [crimp::deck::template delay] $fields] \
        stop [expr {$stop * 1e-9}] required $required positive $required phases $phases \
        windows $windows]
}

# Refuse an arc whose timing_type or timing_sense the output cannot follow
#   A clear drives the state low, so the state output falls and its
#   complement rises. The sense then follows from the pin's own edge.
proc crimp::flipflop::async_agrees {desc arc role pin_edge edge} {
    set output [dict get $arc pin]
    set state_edge [expr {$role eq "clear" ? "fall" : "rise"}]
    set follows [expr {[polarity $desc $output] ? $state_edge : ($state_edge eq "rise" ? "fall" : "rise")}]
    set where "[dict get $desc name] arc [dict get $arc related_pin] to $output"
    if {$edge ne $follows} {
        error "$where is [dict get $arc timing_type], so $output would be measured on its $edge edge,\
            but a $role makes $output $follows"
    }
    set sense [expr {$pin_edge eq $edge ? "positive_unate" : "negative_unate"}]
    if {[dict get $arc timing_sense] ne $sense} {
        error "$where is [dict get $arc timing_sense], but $output [expr {$edge eq "rise" ? "rises" : "falls"}]\
            when [dict get $arc related_pin] [expr {$pin_edge eq "rise" ? "rises" : "falls"}], so it is $sense"
    }
}

# Waves that bring a cell to a state, then move one pin away from its rest
# level and back
#   Returns waves, the pin's rest level from, the two move times first and
#   second, and the stop time (ns).
proc crimp::flipflop::pin_swing {desc pin state corner ramp} {
    set roles [roles $desc]
    set clock [dict get $roles clock]
    set settle [crimp::deck::settle $corner 0]
    set level [expr {[dict exists $state Q] ? [dict get $state Q] : 0}]

    # bring the cell to the state
    set waves [crimp::deck::waves [initial $desc $roles $level]]
    set ready [prepare waves $roles $level $settle [recovery $corner]]
    set rest [dict create]
    dict for {name info} [dict get $desc pins] {
        if {[dict get $info direction] eq "input"} {
            dict set rest $name [lindex [dict get $waves $name] end 1]
        }
    }
    dict set rest $clock [expr {[dict get $roles clock_edge] eq "rise" ? 0 : 1}]
    dict for {side side_level} $state {
        if {$side eq "Q"} {
            continue
        }
        if {![dict exists $rest $side]} {
            error "[dict get $desc name] has no input $side to hold"
        }
        if {[dict get $rest $side] != $side_level} {
            crimp::deck::move waves $side $ready $side_level
            dict set rest $side $side_level
        }
    }
    set ready [expr {$ready + $settle}]

    # move the pin away from its rest level and back
    set from [dict get $rest $pin]
    set first $ready
    crimp::deck::move waves $pin $first [expr {1 - $from}] $ramp
    set second [expr {$first + $ramp + $settle}]
    crimp::deck::move waves $pin $second $from $ramp
    set stop [format %.6g [expr {$second + $ramp + $settle}]]
    return [dict create waves $waves from $from first $first second $second stop $stop]
}

# Pin capacitance in one state
proc crimp::flipflop::capacitance_deck {desc pin state corner common} {
    set vdd [dict get $corner vdd]
    set settle [crimp::deck::settle $corner 0]
    set ramp [crimp::deck::ramp 0.0966]
    set swing [pin_swing $desc $pin $state $corner $ramp]
    dict with swing {}
    set windows [list $first [expr {$first + $ramp + $settle}] $second $stop]
    if {$from == 1} {
        set windows [concat [lrange $windows 2 3] [lrange $windows 0 1]]
    }
    lassign $windows rise_from rise_to fall_from fall_to
    set fields [dict merge $common [dict create \
        PIN $pin STATE [string map {" " =} $state] SOURCE v$pin \
        SOURCES [crimp::deck::sources $waves $vdd] STOP [format %.6gn $stop] \
        RISE_FROM [format %.6gn $rise_from] RISE_TO [format %.6gn $rise_to] \
        FALL_FROM [format %.6gn $fall_from] FALL_TO [format %.6gn $fall_to]] \
        [crimp::deck::transient $common capacitance [set windows [list \
            [list $first [expr {$first + $ramp + 0.5 * $settle}]] \
            [list $second [expr {$second + $ramp + 0.5 * $settle}]]]] $stop]]
    return [dict create text [crimp::deck::fill [crimp::deck::template capacitance] $fields] \
        stop [expr {$stop * 1e-9}] required {charge_rise charge_fall} windows $windows]
}

# Setup or hold run at one offset (ns); edge is the data pin's
#   Every output is loaded and judged, because Q_N, one stage from the
#   slave latch, is pushed out more than Q at Q's boundary.
proc crimp::flipflop::constraint_deck {desc check edge corner data_slew clock_slew offset load common} {
    set roles [roles $desc]
    set clock [dict get $roles clock]
    set data [dict get $check pin]
    set vdd [dict get $corner vdd]
    set kind [lindex [split [dict get $check timing_type] _] 0]
    if {$kind ni {setup hold}} {
        error "[dict get $check timing_type] is not a setup or hold check"
    }
    set active [expr {[dict get $roles clock_edge] eq "rise" ? 1 : 0}]

    # captured level and each output's expected edge
    set new [expr {$edge eq "rise" ? 1 : 0}]
    set captured [expr {$kind eq "setup" ? $new : 1 - $new}]
    set outputs {}
    dict for {name info} [dict get $desc pins] {
        if {[dict get $info direction] eq "output"} {
            set level [expr {[polarity $desc $name] ? $captured : 1 - $captured}]
            lappend outputs [dict create index [expr {[llength $outputs] + 1}] name $name \
                direction [expr {$level ? "rise" : "fall"}]]
        }
    }

    set sharp [crimp::deck::ramp $crimp::deck::sharp]
    set near [expr {$crimp::measure::near_pct / 100.0}]
    set data_ramp [crimp::deck::ramp $data_slew]
    set clock_ramp [crimp::deck::ramp $clock_slew]
    set settle [crimp::deck::settle $corner $load]

    # bring the state to the level the captured data will change
    set q_before [expr {1 - $captured}]
    set waves [crimp::deck::waves [initial $desc $roles $q_before]]
    set ready [prepare waves $roles $q_before $settle [recovery $corner]]

    if {$kind eq "setup"} {
        set clock_mid [expr {$ready + $data_ramp + max(0.0, $offset) + $clock_ramp / 2.0 + 0.2}]
        set data_mid [expr {$clock_mid - $offset}]
    } else {
        # settle the data at the old level long before the edge
        if {$q_before != 1 - $new} {
            crimp::deck::move waves $data $ready [expr {1 - $new}]
            set settled_from $ready
        }
        set clock_mid [expr {$ready + $sharp + $settle + $clock_ramp / 2.0
            + $data_ramp / 2.0 + max(0.0, -$offset)}]
        set data_mid [expr {$clock_mid + $offset}]
    }
    crimp::deck::move waves $clock [expr {$clock_mid - $clock_ramp / 2.0}] $active $clock_ramp
    crimp::deck::move waves $data [expr {$data_mid - $data_ramp / 2.0}] $new $data_ramp
    set window [expr {$clock_mid - $clock_ramp / 2.0 - 0.001}]
    set stop [format %.6g [expr {max($clock_mid + $clock_ramp / 2.0, $data_mid + $data_ramp / 2.0) + $settle + 0.5}]]

    # measures and loads of every output
    set block [crimp::deck::template constraint_output]
    set measures {}
    set loads {}
    set required {}
    foreach output $outputs {
        set name [dict get $output name]
        set direction [dict get $output direction]
        lappend loads "cload_$name $name 0 ${load}p"
        lappend required q_end_[dict get $output index]
        lappend measures [crimp::deck::fill $block [dict create \
            INDEX [dict get $output index] OUTPUT $name EDGE $direction RELATED $clock \
            RELATED_EDGE [dict get $roles clock_edge] VMID [expr {0.5 * $vdd}] \
            END [format %.6gn [expr {$stop - 0.001}]] WINDOW [format %.6gn $window] \
            NEAR [expr {$direction eq "rise" ? (1.0 - $near) * $vdd : $near * $vdd}] \
            FAR [expr {$direction eq "rise" ? "min" : "max"}] \
            RAIL [expr {$direction eq "rise" ? $vdd : 0}]]]
    }

    # short steps over both edges and the outputs' answer, one window so
    # that every offset of a search gives the deck the same shape
    #   A hold deck's window starts at the data's move to its old level.
    #   With 200 ps steps over that move and its settling, every hold value
    #   of the fine settings came 1 to 10.4 ps off the 1 ps step, whatever
    #   their spacing (report Step study, second run).
    set from [expr {min($clock_mid - $clock_ramp / 2.0 - 0.02, $data_mid - $data_ramp / 2.0)}]
    if {[info exists settled_from]} {
        set from [expr {min($from, $settled_from)}]
    }
    set windows [list [list $from \
        [expr {max($clock_mid + $clock_ramp / 2.0, $data_mid + $data_ramp / 2.0) + 0.5 * $settle}]]]
    set fields [dict merge $common [crimp::deck::transient $common $kind $windows $stop] [dict create \
        ARC "[dict get $check timing_type] $data $edge" SLEW $data_slew RELATED_SLEW $clock_slew \
        OFFSET [format %.6g $offset] SOURCES [crimp::deck::sources $waves $vdd] \
        STOP [format %.6gn $stop] LOADS [join $loads \n] MEASURES [join $measures \n] \
        SAVES [join [lmap pin [list $clock $data {*}[lmap output $outputs {dict get $output name}]] {
            format v(%s) $pin
        }] { }]]]
    return [dict create text [crimp::deck::fill [crimp::deck::template constraint] $fields] \
        stop [expr {$stop * 1e-9}] required $required outputs $outputs windows $windows]
}
