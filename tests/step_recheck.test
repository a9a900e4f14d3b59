# Written values against a second simulation at the reference setting

# The typical library of sg13g2_dfrbp_1 that characterisation wrote at the
# settings of the step study is re-simulated one value a deck kind with the
# project's own decks at the reference setting, on the kit's netlist. It is
# read from tests/cases/written, because libs/ leaves the cell out at typ
# and slow where it misses at the grid middles: the typical library was
# written by crimp liberty from the new side of the side-by-side run (report
# Search side by side, commit 671d0dc), whose setup and hold values are
# crossings, and the slow one from the results of the crimp run of libs/ at
# commit 51d8c80, the values that run wrote to libs/.
# A value must lie within a quarter of its bound of the fresh one; a setup
# or hold value is the passing end of a bracket of resolution_ps, so that
# much is allowed on top.

set recheck_written [file join $crimp::test::root tests cases written]
set recheck_lib [crimp::verify::library $recheck_written typ]
set recheck_limits [dict get [crimp::config::limits] limits]
set recheck_spec [crimp::config::spec]
set recheck_cell sg13g2_dfrbp_1
set recheck_results {}

# Context of one corner at a named setting, or at the reference
proc recheck_context {corner {setting ""}} {
    set ctx [crimp::verify::context $::recheck_cell [crimp::config::corner $corner] $::recheck_spec reference]
    if {$setting ne ""} {
        dict set ctx common STEPS [crimp::deck::uniform $setting]
    }
    return $ctx
}

# One delay run in a job; records the slowest of each table
proc recheck_delay {name ctx kind pin related slew load} {
    set desc [dict get $ctx desc]
    foreach arc [dict get $desc arcs] {
        if {[dict get $arc pin] eq $pin && [dict get $arc related_pin] eq $related} {
            break
        }
    }
    if {$kind eq "clock"} {
        set deck [crimp::flipflop::clock_deck $desc $arc [dict get $ctx corner] $slew $load [dict get $ctx common]]
    } else {
        set deck [crimp::flipflop::async_deck $desc $arc [dict get $ctx corner] $slew $load [dict get $ctx common]]
    }
    set values [crimp::characterise::simulate $ctx $deck $name]
    dict set ::recheck_results $name [crimp::characterise::slowest [dict get $deck phases] $values]
}

# Largest capacitance of a pin over its listed states, in a job
proc recheck_capacitance {name ctx pin} {
    set desc [dict get $ctx desc]
    set found {}
    foreach state [dict get $desc capacitance $pin] {
        set deck [crimp::flipflop::capacitance_deck $desc $pin $state [dict get $ctx corner] [dict get $ctx common]]
        set values [crimp::characterise::simulate $ctx $deck "$name $state"]
        lappend found [dict get [crimp::characterise::charge_capacitance $values [dict get $ctx corner vdd]] rise]
    }
    dict set ::recheck_results $name [tcl::mathfunc::max {*}$found]
}

# Pushout search to 0.05 ps around a value, in one session
#   A reference that is characterisation's own setting proves nothing, so
#   such a case is refused before it runs.
proc recheck_constraint {name ctx kind edge data_slew clock_slew centre} {
    set used [dict get $ctx common STEPS $kind name]
    if {$name ne "slow20" && $used eq [dict get [crimp::deck::settings characterise] $kind name]} {
        error "the reference setting of $kind decks is characterisation's own, $used"
    }
    crimp::pool::session_begin [dict get $ctx corner name]
    try {
        foreach check [dict get $ctx desc checks] {
            if {[string match $kind* [dict get $check timing_type]]} {
                break
            }
        }
        set spec [dict get $ctx spec constraint]
        set reference [crimp::characterise::reference_delays $ctx $check $edge $data_slew $clock_slew \
            "$name reference"]
        set history {}
        set found [crimp::search::find [list crimp::characterise::constraint_run $ctx $check $edge \
            $data_slew $clock_slew $reference] pushout [expr {$centre - 0.002}] [expr {$centre + 0.002}] \
            0.00005 [dict get $spec bracket_doublings] history]
        dict set ::recheck_results $name [dict get $found value]
    } finally {
        crimp::pool::session_end
    }
}

# The reference run of a constraint search alone, in a job; records its stop
proc recheck_far {name ctx kind edge data_slew clock_slew} {
    foreach check [dict get $ctx desc checks] {
        if {[string match $kind* [dict get $check timing_type]]} {
            break
        }
    }
    crimp::characterise::reference_delays $ctx $check $edge $data_slew $clock_slew "$name reference" \
        [list recheck_far_run $name $ctx]
}
proc recheck_far_run {name ctx deck label} {
    regexp -line {^tran \S+ (\S+)p } [dict get $deck text] -> stop
    set values [crimp::characterise::simulate $ctx $deck $label]
    dict set ::recheck_results $name [format "%.6g %.6g" [expr {$stop * 1e-12}] [dict get $values stop_time]]
    return $values
}

# Table value at a grid point of a delay or constraint table (ns)
proc recheck_table {tables match x y} {
    foreach table $tables {
        set hit 1
        dict for {key value} $match {
            if {[dict get $table $key] ne $value} {
                set hit 0
            }
        }
        if {$hit} {
            return [crimp::table::bilinear [dict get $table index_1] [dict get $table index_2] \
                [dict get $table rows] $x $y]
        }
    }
    error "no table $match"
}

puts "-- second simulations at the reference setting (typ), and setup at 20 ps (slow)"
set recheck_delays [crimp::study::tables $recheck_lib $recheck_cell]
set recheck_constraints [crimp::verify::tables $recheck_lib $recheck_cell]
set recheck_setup [recheck_table $recheck_constraints {timing_type setup_rising pin D edge rise} 0.0186 0.51636]
set recheck_hold [recheck_table $recheck_constraints {timing_type hold_rising pin D edge rise} 0.0186 0.0186]
set recheck_slow_setup [recheck_table [crimp::verify::tables \
    [crimp::verify::library $recheck_written slow] $recheck_cell] \
    {timing_type setup_rising pin D edge rise} 0.0186 0.51636]
crimp::pool::init 4 test_step_recheck
crimp::pool::job clock [list recheck_delay clock [recheck_context typ] clock Q CLK 0.0186 0.001]
crimp::pool::job reset [list recheck_delay reset [recheck_context typ] reset Q RESET_B 0.0186 0.001]
crimp::pool::job capacitance [list recheck_capacitance capacitance [recheck_context typ] D]
crimp::pool::job setup [list recheck_constraint setup [recheck_context typ] setup rise 0.0186 0.51636 $recheck_setup]
crimp::pool::job hold [list recheck_constraint hold [recheck_context typ] hold rise 0.0186 0.0186 $recheck_hold]
crimp::pool::job slow20 [list recheck_constraint slow20 [recheck_context slow plain20] setup rise 0.0186 0.51636 $recheck_slow_setup]
crimp::pool::job slowref [list recheck_constraint slowref [recheck_context slow] setup rise 0.0186 0.51636 $recheck_slow_setup]
# The hold reference run at typ, 0.0186/0.0186 ns, at a 1 ps step: with a
# largest step of exactly 1 ps it aborted at its stop time, 8.94 ns
crimp::pool::job plain1_stop [list recheck_far plain1_stop [recheck_context typ plain1] hold rise 0.0186 0.0186]
crimp::pool::run
foreach {name message} $crimp::pool::failures {
    puts "recheck job $name: $message"
}

# Error of a written value as a share of a quarter of its bound, plus slack (ns)
proc recheck_share {kind written fresh {slack 0.0}} {
    set bound [crimp::steps::bound $kind $fresh $::recheck_limits [dict get $::recheck_spec accuracy]]
    set error [expr {max(0.0, abs($written - $fresh) - $slack)}]
    puts [format "    %s: written %.6g, fresh %.6g, quarter bound %.3g" $kind $written $fresh [expr {$bound / 4.0}]]
    expr {$error <= $bound / 4.0 ? "within" : "outside"}
}
set recheck_resolution [expr {[dict get $recheck_spec constraint resolution_ps] * 1e-3}]
foreach {name table} {clock cell_rise reset cell_fall} related {CLK RESET_B} {
    check step_recheck_${name}_at_reference {
        recheck_share $name [recheck_table $recheck_delays [list pin Q related_pin $related table $table] 0.0186 0.001] \
            [dict get $recheck_results $name $table]
    } within
}
check step_recheck_capacitance_at_reference {
    set group [crimp::libparse::cell $recheck_lib $recheck_cell]
    set written [crimp::libparse::attribute [dict get [crimp::kit::pin_groups $group] D] rise_capacitance]
    recheck_share capacitance $written [dict get $recheck_results capacitance]
} within
check step_recheck_setup_at_reference {
    recheck_share setup $recheck_setup [dict get $recheck_results setup] $recheck_resolution
} within
check step_recheck_hold_at_reference {
    recheck_share hold $recheck_hold [dict get $recheck_results hold] $recheck_resolution
} within

check step_recheck_plain1_runs_to_its_stop {
    if {![dict exists $recheck_results plain1_stop]} {
        error "the run did not finish"
    }
    lassign [dict get $recheck_results plain1_stop] stop reached
    expr {$stop == $reached ? "reached $stop" : "stopped at $reached of $stop"}
} "reached 8.94e-09"

# The old 20 ps step, against the reference, at slow
check step_recheck_slow_setup_at_20_ps_differs {
    set difference [expr {[dict get $recheck_results slow20] - [dict get $recheck_results slowref]}]
    puts [format "    slow setup of D rising at 0.0186/0.51636 ns: 20 ps step %+.2f ps from the reference" \
        [expr {$difference * 1e3}]]
    expr {abs($difference) > 0.0005 ? "differs" : "agrees"}
} differs
