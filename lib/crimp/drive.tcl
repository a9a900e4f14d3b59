# Pin capacitance by the driver's delay

namespace eval crimp::drive {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable driver sg13g2_inv_1
    # Input slew of the driver (ns, 20-80 %)
    #   The kit's smallest index slew, at which the driver's output edge is set
    #   by its load rather than by its input ramp, so its delay and its
    #   transition both answer the capacitor, and every figure is small enough
    #   that the 2 ps floor is the bound. From 0.0966 ns on, the transition
    #   follows the ramp (CLK of sg13g2_dfrbp_1 at typ, 0.3294 ns: transitions
    #   into the cell and into 0.00374 pF 0.3 ps apart, delays 10 ps).
    variable slew 0.0186
    # Driver node between its source and its input pin
    variable input driver_input
    # Transient settings: those of second simulations
    variable use reference
    # Measured figures of the jobs of one proof, by load name
    variable measured
    array set measured {}
}

# Input and output pins of a single-input driver, and whether it inverts
proc crimp::drive::driver_pins {driver} {
    set pins [crimp::kit::cell_pins [dict get [crimp::kit::files] liberty_typ] $driver]
    set inputs {}
    set outputs {}
    dict for {pin info} $pins {
        switch [dict get $info direction] {
            input {lappend inputs $pin}
            output {lappend outputs $pin}
        }
    }
    if {[llength $inputs] != 1 || [llength $outputs] != 1} {
        error "driver $driver has inputs {$inputs} and outputs {$outputs}, not one of each"
    }
    set input [lindex $inputs 0]
    set output [lindex $outputs 0]
    set function [crimp::kit::squeeze [dict get $pins $output function]]
    if {$function in [list "!$input" "!($input)" "(!$input)" "(!($input))"]} {
        set inverting 1
    } elseif {$function in [list $input "($input)"]} {
        set inverting 0
    } else {
        error "driver $driver has $output = \"$function\", neither $input nor its complement"
    }
    return [dict create input $input output $output inverting $inverting]
}

# Driver instance on a pin, in the kit's port order
proc crimp::drive::driver_instance {driver pins pin} {
    variable input
    set nodes {}
    foreach port [crimp::kit::subckt_ports [dict get [crimp::kit::files] spice] $driver] {
        if {$port eq [dict get $pins input]} {
            lappend nodes $input
        } elseif {$port eq [dict get $pins output]} {
            lappend nodes $pin
        } elseif {$port in {VDD VSS}} {
            lappend nodes $port
        } else {
            error "driver $driver has a port $port that is neither a pin nor a supply"
        }
    }
    return "xdriver [join $nodes { }] $driver"
}

# Netlist files of the cell and the driver in a folder
#   netlist: a file holding the cell's subcircuit, or empty for the kit's own
proc crimp::drive::netlists {dir cell driver {netlist ""}} {
    set spice [dict get [crimp::kit::files] spice]
    file mkdir $dir
    set result {}
    foreach {key name} [list cell $cell driver $driver] {
        set path [file join $dir $name.sp]
        if {$key eq "cell" && $netlist ne ""} {
            file copy -force $netlist $path
        } else {
            set fd [open $path w]
            puts $fd [crimp::kit::subckt_text $spice $name]
            close $fd
        }
        dict set result $key $path
    }
    return $result
}

# Name of a load: the cell in a state, or a lumped capacitor (pF)
proc crimp::drive::load_name {load} {
    if {[dict get $load kind] eq "cell"} {
        return "cell, [string map {" " =} [dict get $load state]]"
    }
    return "[format %.6g [dict get $load value]] pF"
}

# One driver transient: the pin rises and falls once, into the cell or a capacitor
#   load: kind cell with its state, or kind capacitor with its value (pF).
#   The driver's source repeats the cell's capacitance stimulus, so the pin
#   sees the moves that bring the cell to its state before it is measured.
proc crimp::drive::deck {ctx load} {
    variable input
    set desc [dict get $ctx desc]
    set pin [dict get $ctx pin]
    set corner [dict get $ctx corner]
    set common [dict get $ctx common]
    set pins [dict get $ctx driver_pins]
    set vdd [dict get $corner vdd]
    set settle [crimp::deck::settle $corner 0]
    set ramp [crimp::deck::ramp [dict get $ctx slew]]
    set state [dict get $load state]

    # bring the cell to the state and swing the pin
    set swing [crimp::flipflop::pin_swing $desc $pin $state $corner $ramp]
    dict with swing {}

    # drive the pin through the driver, from the inverse where it inverts
    set moves [dict get $waves $pin]
    if {[dict get $pins inverting]} {
        set moves [lmap move $moves {
            lassign $move time value move_ramp
            list $time [expr {1 - $value}] $move_ramp
        }]
    }
    set sides [dict remove $waves $pin]
    set sources [crimp::deck::sources [dict create $input $moves] $vdd]
    if {[dict get $load kind] eq "cell"} {
        set lines [dict get $common INSTANCE]
        if {[dict size $sides]} {
            set sources "$sources\n[crimp::deck::sources $sides $vdd]"
        }
    } else {
        set value [dict get $load value]
        if {![string is double -strict $value] || $value <= 0} {
            error "lumped capacitor of $pin is \"$value\" pF, not a positive number"
        }
        set lines "cload $pin 0 [format %.6g $value]p"
    }

    # measure both edges of the pin
    set measures {}
    set windows {}
    foreach time [list $first $second] edge [expr {$from == 0 ? {rise fall} : {fall rise}}] {
        set input_edge $edge
        if {[dict get $pins inverting]} {
            set input_edge [expr {$edge eq "rise" ? "fall" : "rise"}]
        }
        lappend measures [crimp::deck::edge_measures $edge $input $input_edge $pin $edge $time $vdd]
        lappend windows [list $time [expr {$time + $ramp + 0.25 * $settle}]]
    }
    set required {delay_rise transition_rise delay_fall transition_fall}
    set fields [dict merge $common [dict create \
        PIN $pin DRIVER [dict get $ctx driver] SLEW [dict get $ctx slew] LOAD_NAME [load_name $load] \
        DRIVER_NETLIST [dict get $ctx netlists driver] DRIVER_INSTANCE [dict get $ctx instance] \
        LOAD $lines SOURCES $sources MEASURES [join $measures \n]] \
        [crimp::deck::transient $common clock $windows $stop]]
    return [dict create text [crimp::deck::fill [crimp::deck::template drive] $fields] \
        stop [expr {$stop * 1e-9}] required $required positive $required windows $windows]
}

# Delay and transition of both pin edges from a run's log (ns)
#   A void run (an ngspice error, an early end, a missing or garbled
#   value) raises an error, so the proof fails.
proc crimp::drive::edges {log code deck {name run}} {
    set verdict [crimp::measure::run $log [dict get $deck stop] [dict get $deck required] \
        $code [dict get $deck positive]]
    if {[dict get $verdict status] ne "complete"} {
        error "void driver run into $name: [join [dict get $verdict reasons] {; }]"
    }
    set values [dict get $verdict values]
    set result {}
    foreach edge {rise fall} {
        foreach quantity {delay transition} {
            dict set result $edge $quantity [expr {[dict get $values ${quantity}_$edge] * 1e9}]
        }
    }
    return $result
}

# Run one deck on the pool and keep its edges
proc crimp::drive::run_load {ctx load} {
    variable measured
    set name [load_name $load]
    set deck [deck $ctx $load]
    set run [crimp::pool::spice [dict get $ctx corner name] [dict get $deck text]]
    if {[catch {edges [dict get $run log] [dict get $run code] $deck $name} result]} {
        crimp::pool::keep $run [string map {" " _ , "" = _} "drive_[dict get $ctx cell]_[dict get $ctx pin]_$name"]
        error $result
    }
    set measured($name) $result
}

# Driver's edges into each load, run side by side on the pool
#   Returns load name -> edges.
proc crimp::drive::measure {ctx loads} {
    variable measured
    array unset measured
    crimp::pool::init [dict get $ctx jobs] [dict get $ctx area]
    foreach load $loads {
        crimp::pool::job [load_name $load] [list crimp::drive::run_load $ctx $load]
    }
    crimp::pool::run
    set failures $crimp::pool::failures
    if {[llength $failures]} {
        error "driver proof of [dict get $ctx cell] [dict get $ctx pin] at [dict get $ctx corner name]\
            has void runs: [join [dict values $failures] {; }]"
    }
    set result {}
    foreach load $loads {
        dict set result [load_name $load] $measured([load_name $load])
    }
    return $result
}

# Largest difference that still agrees with a figure (ns)
proc crimp::drive::bound {figure limits} {
    return [expr {max([dict get $limits arc_error_pct] / 100.0 * abs($figure),
        [dict get $limits arc_error_ps] * 1e-3)}]
}

# Verdict on measured figures
#   figures: cell (state -> edges), lumped, half and double (edges), where
#   edges are rise and fall, each with delay and transition (ns).
#   Each state is judged with the bounds of its own cell figures. It is
#   undecided unless, at each edge, halving and doubling the capacitor each
#   move the delay or the transition past its bound; it agrees where the
#   lumped capacitor's delay and transition lie within their bounds of the
#   cell's at both edges. Returns the comparisons, the sensitivity, one
#   verdict a state and the proof's verdict: undecided where any state is,
#   else miss where any state misses, else pass.
proc crimp::drive::judge {figures limits} {
    set comparisons {}
    set sensitivity {}
    set verdicts {}
    dict for {state cell} [dict get $figures cell] {
        set decided 1
        set agrees 1
        foreach edge {rise fall} {
            set bounds {}
            foreach quantity {delay transition} {
                set reference [dict get $cell $edge $quantity]
                set lumped [dict get $figures lumped $edge $quantity]
                set limit [bound $reference $limits]
                dict set bounds $quantity $limit
                set difference [expr {$lumped - $reference}]
                set within [expr {abs($difference) <= $limit}]
                set agrees [expr {$agrees && $within}]
                lappend comparisons [dict create state $state edge $edge quantity $quantity \
                    cell $reference lumped $lumped difference $difference bound $limit within $within]
            }
            foreach side {half double} {
                set past 0
                foreach quantity {delay transition} {
                    set moved [expr {[dict get $figures $side $edge $quantity]
                        - [dict get $figures lumped $edge $quantity]}]
                    set beyond [expr {abs($moved) > [dict get $bounds $quantity]}]
                    set past [expr {$past || $beyond}]
                    lappend sensitivity [dict create state $state edge $edge side $side quantity $quantity \
                        moved $moved bound [dict get $bounds $quantity] past $beyond]
                }
                set decided [expr {$decided && $past}]
            }
        }
        dict set verdicts $state [expr {!$decided ? "undecided" : ($agrees ? "pass" : "miss")}]
    }
    if {[dict size $verdicts] == 0} {
        error "driver proof has no cell figures to judge"
    }
    set all [dict values $verdicts]
    set verdict [expr {"undecided" in $all ? "undecided" : ("miss" in $all ? "miss" : "pass")}]
    return [dict create verdict $verdict states $verdicts comparisons $comparisons sensitivity $sensitivity]
}

# Context of the decks of one pin: cell, corner, driver, netlists and fields
#   netlist: a file with the cell's subcircuit in place of the kit's, or empty
proc crimp::drive::context {cell pin corner_name slew driver {netlist ""} {jobs 2} {area drive_runs}} {
    variable root
    variable use
    set desc [crimp::desc::cell $cell]
    if {![dict exists $desc capacitance $pin]} {
        error "$cell has no capacitance states for $pin"
    }
    set corner [crimp::config::corner $corner_name]
    set files [crimp::kit::files]
    set netlists [netlists [file join $root build $area netlist] $cell $driver $netlist]
    set ports [crimp::kit::subckt_ports [dict get $files spice] $cell]
    set pins [driver_pins $driver]
    return [dict create cell $cell pin $pin desc $desc corner $corner slew $slew \
        driver $driver driver_pins $pins instance [driver_instance $driver $pins $pin] \
        netlists $netlists common [crimp::deck::common $cell $corner [dict get $netlists cell] $ports $use] \
        jobs $jobs area $area]
}

# Written rise and fall capacitance of a pin in a Liberty file (pF)
proc crimp::drive::written {path cell pin} {
    set header [crimp::libparse::header $path]
    if {![dict exists $header complex capacitive_load_unit]} {
        error "$path has no capacitive_load_unit"
    }
    if {[catch {crimp::study::load_scale [dict get $header complex capacitive_load_unit]} scale]} {
        error "$path: $scale"
    }
    set pins [crimp::kit::pin_groups [crimp::libparse::cell $path $cell]]
    if {![dict exists $pins $pin]} {
        error "$path: cell $cell has no pin $pin"
    }
    set result {}
    foreach edge {rise fall} {
        set value [crimp::libparse::attribute [dict get $pins $pin] ${edge}_capacitance]
        if {![string is double -strict $value] || $value <= 0} {
            error "$path: ${edge}_capacitance of $cell $pin is \"$value\", not a positive number"
        }
        dict set result $edge [expr {$value * $scale}]
    }
    return $result
}

# Rise and fall values of a written capacitance: one number for both, or a dict
proc crimp::drive::pair {written} {
    if {[llength $written] == 1} {
        set written [dict create rise $written fall $written]
    }
    if {[llength $written] != 4 || ![dict exists $written rise] || ![dict exists $written fall]} {
        error "written capacitance \"$written\" is neither a number nor rise and fall values"
    }
    dict for {edge value} $written {
        if {![string is double -strict $value] || $value <= 0} {
            error "written $edge capacitance is \"$value\", not a positive number of pF"
        }
    }
    return [dict create rise [dict get $written rise] fall [dict get $written fall]]
}

# Prove a written pin capacitance by the driver's delay
#   written: one value for both edges or a dict of rise and fall (pF); the
#   pin's rising edge is judged against the rise value and its falling edge
#   against the fall value.
#   Options: -states (the description's capacitance states of the pin),
#   -slew (ns), -driver, -netlist (a file with the cell's subcircuit in place
#   of the kit's), -jobs, -area (run folders under build/), -measure (a
#   command that takes the context and the loads and returns load name ->
#   edges, in place of ngspice).
#   Returns the figures, the comparisons and sensitivity of judge, and the verdict.
proc crimp::drive::prove {cell pin corner_name written args} {
    variable slew
    variable driver
    set options [dict create -states "" -slew $slew -driver $driver -netlist "" -jobs 2 \
        -area drive_runs -measure crimp::drive::measure]
    foreach {key value} $args {
        if {![dict exists $options $key]} {
            error "unknown option $key, expected one of [join [dict keys $options] {, }]"
        }
        dict set options $key $value
    }
    set written [pair $written]
    set ctx [context $cell $pin $corner_name [dict get $options -slew] [dict get $options -driver] \
        [dict get $options -netlist] [dict get $options -jobs] [dict get $options -area]]
    set states [dict get $options -states]
    if {$states eq ""} {
        set states [dict get $ctx desc capacitance $pin]
    }

    # the cell in each state, then each written value, its half and its double
    set loads {}
    foreach state $states {
        lappend loads [dict create kind cell state $state]
    }
    set sides {lumped 1.0 half 0.5 double 2.0}
    set names {}
    set sources {}
    foreach edge {rise fall} {
        dict for {side factor} $sides {
            set load [dict create kind capacitor \
                value [expr {[dict get $written $edge] * $factor}] state [lindex $states 0]]
            set name [load_name $load]
            if {$name ni $names} {
                lappend loads $load
                lappend names $name
            }
            dict set sources $side $edge $name
        }
    }
    set edges [{*}[dict get $options -measure] $ctx $loads]
    foreach load $loads {
        if {![dict exists $edges [load_name $load]]} {
            error "driver measurement gave no edges into [load_name $load]"
        }
    }

    # each edge from the capacitor of its own written value
    set figures [dict create cell {}]
    foreach state $states {
        dict set figures cell $state [dict get $edges [load_name [dict create kind cell state $state]]]
    }
    dict for {side by_edge} $sources {
        dict for {edge name} $by_edge {
            dict set figures $side $edge [dict get $edges $name $edge]
        }
    }
    set verdict [judge $figures [dict get [crimp::config::limits] limits]]
    return [dict merge [dict create cell $cell pin $pin corner $corner_name written $written \
        driver [dict get $options -driver] slew [dict get $options -slew] figures $figures] $verdict]
}

# Lumped capacitor (pF) whose driver delay matches the cell's, a value an edge
#   A secant search from the proof's own capacitors, a run an edge a step,
#   that ends within -tolerance (ns) of the cell's largest delay over its
#   states, or fails after -rounds steps. Takes -netlist, -jobs, -area and
#   -measure as prove does.
#   Returns edge -> value (pF), delay and transition into it, and the cell's delay.
proc crimp::drive::match {proof args} {
    set options [dict create -tolerance 0.0001 -rounds 4 -netlist "" -jobs 2 -area drive_runs \
        -measure crimp::drive::measure]
    foreach {key value} $args {
        if {![dict exists $options $key]} {
            error "unknown option $key, expected one of [join [dict keys $options] {, }]"
        }
        dict set options $key $value
    }
    set tolerance [dict get $options -tolerance]
    set rounds [dict get $options -rounds]
    set ctx [context [dict get $proof cell] [dict get $proof pin] [dict get $proof corner] \
        [dict get $proof slew] [dict get $proof driver] [dict get $options -netlist] \
        [dict get $options -jobs] [dict get $options -area]]
    set figures [dict get $proof figures]
    set state [lindex [dict keys [dict get $figures cell]] 0]

    # known points: the written value, its half and its double
    set points {}
    set target {}
    foreach edge {rise fall} {
        set value [dict get $proof written $edge]
        foreach side {lumped half double} factor {1.0 0.5 2.0} {
            dict lappend points $edge [list [expr {$value * $factor}] \
                [dict get $figures $side $edge delay] [dict get $figures $side $edge transition]]
        }
        dict set target $edge [tcl::mathfunc::max {*}[lmap {name cell} [dict get $figures cell] {
            dict get $cell $edge delay
        }]]
    }
    set result {}
    for {set round 0} {$round <= $rounds} {incr round} {
        set loads {}
        set next {}
        foreach edge {rise fall} {
            if {[dict exists $result $edge]} {
                continue
            }

            # the two points nearest the cell's delay
            set goal [dict get $target $edge]
            set near [lsort -real -index 0 [lrange [lsort -command [list apply {{goal a b} {
                set da [expr {abs([lindex $a 1] - $goal)}]
                set db [expr {abs([lindex $b 1] - $goal)}]
                expr {$da < $db ? -1 : ($da > $db ? 1 : 0)}
            }} $goal] [dict get $points $edge]] 0 1]]
            lassign $near low high
            if {abs([lindex $low 1] - $goal) <= $tolerance} {
                dict set result $edge [dict create value [lindex $low 0] delay [lindex $low 1] \
                    transition [lindex $low 2] cell $goal]
                continue
            }
            if {abs([lindex $high 1] - $goal) <= $tolerance} {
                dict set result $edge [dict create value [lindex $high 0] delay [lindex $high 1] \
                    transition [lindex $high 2] cell $goal]
                continue
            }
            if {$round == $rounds} {
                error "no lumped capacitor matches the cell's $edge delay of\
                    [format %.4g [expr {$goal * 1e3}]] ps within [format %.3g [expr {$tolerance * 1e3}]] ps\
                    after $rounds steps"
            }
            set slope [expr {([lindex $high 1] - [lindex $low 1]) / ([lindex $high 0] - [lindex $low 0])}]
            if {$slope <= 0} {
                error "the driver's $edge delay does not grow with its lumped capacitor"
            }
            set value [format %.6g [expr {[lindex $low 0] + ($goal - [lindex $low 1]) / $slope}]]
            if {$value <= 0} {
                error "the cell's $edge delay lies below that of any positive lumped capacitor"
            }
            set load [dict create kind capacitor value $value state $state]
            lappend loads $load
            dict set next $edge $load
        }
        if {[llength $loads] == 0} {
            break
        }
        set edges [{*}[dict get $options -measure] $ctx $loads]
        dict for {edge load} $next {
            set measured [dict get $edges [load_name $load]]
            dict lappend points $edge [list [dict get $load value] \
                [dict get $measured $edge delay] [dict get $measured $edge transition]]
        }
    }
    return $result
}

# Lumped capacitor of each edge that brings the driver closest to the cell
#   first, second: proofs at two lumped values. Each of the driver's delay
#   and transition, in each state, is taken as straight in the capacitor
#   between the two, and the value where the largest of their errors as
#   shares of their bounds is least is returned, edge -> value (pF). A
#   value matched on the delay alone can leave the transition outside its
#   bound (RESET_B of sg13g2_dfrbp_1 at typ, -2.3 ps with Q high).
proc crimp::drive::balance {first second} {
    set limits [dict get [crimp::config::limits] limits]
    set result {}
    foreach edge {rise fall} {
        set low [dict get $first written $edge]
        set high [dict get $second written $edge]
        if {$low == $high} {
            error "balance needs two lumped values of the $edge capacitance, not one"
        }
        set lines {}
        dict for {state cell} [dict get $first figures cell] {
            foreach quantity {delay transition} {
                set target [dict get $cell $edge $quantity]
                set at_low [dict get $first figures lumped $edge $quantity]
                set at_high [dict get $second figures lumped $edge $quantity]
                lappend lines [list $target [expr {($at_high - $at_low) / ($high - $low)}] $at_low \
                    [bound $target $limits]]
            }
        }
        set from [expr {0.8 * min($low, $high)}]
        set to [expr {1.2 * max($low, $high)}]
        set best ""
        for {set i 0} {$i <= 400} {incr i} {
            set value [expr {$from + ($to - $from) * $i / 400.0}]
            set worst 0.0
            foreach line $lines {
                lassign $line target slope at_low limit
                set worst [expr {max($worst, abs($at_low + $slope * ($value - $low) - $target) / $limit)}]
            }
            if {$best eq "" || $worst < $least} {
                set best $value
                set least $worst
            }
        }
        dict set result $edge [format %.6g $best]
    }
    return $result
}

# Lines of a proof's figures for a report (ps)
proc crimp::drive::report {proof} {
    set ps {value {format %.2f [expr {$value * 1e3}]}}
    set lines {}
    foreach {delay transition} [dict get $proof comparisons] {
        lappend lines [format "  %s, pin %s: delay %s ps into the cell, %s ps lumped (%+.2f, bound %s);\
            transition %s ps, %s ps (%+.2f, bound %s)%s" \
            [string map {" " =} [dict get $delay state]] [dict get $delay edge] \
            [apply $ps [dict get $delay cell]] [apply $ps [dict get $delay lumped]] \
            [expr {[dict get $delay difference] * 1e3}] [apply $ps [dict get $delay bound]] \
            [apply $ps [dict get $transition cell]] [apply $ps [dict get $transition lumped]] \
            [expr {[dict get $transition difference] * 1e3}] [apply $ps [dict get $transition bound]] \
            [expr {[dict get $delay within] && [dict get $transition within] ? "" : ", outside"}]]
    }
    foreach {delay transition} [dict get $proof sensitivity] {
        lappend lines [format "  %s, pin %s, %s capacitor: delay moves %+.2f ps, transition %+.2f ps%s" \
            [string map {" " =} [dict get $delay state]] [dict get $delay edge] [dict get $delay side] \
            [expr {[dict get $delay moved] * 1e3}] [expr {[dict get $transition moved] * 1e3}] \
            [expr {[dict get $delay past] || [dict get $transition past] ? ", past the bound" : ", within the bound"}]]
    }
    lappend lines "  verdict [dict get $proof verdict] ([join [lmap {state verdict} [dict get $proof states] {
        format "%s %s" [string map {" " =} $state] $verdict
    }] {, }])"
    return [join $lines \n]
}
