# Checks on the characterised results of the CI sample

set results_cell sg13g2_dfrbp_1

# Read one corner's results of the sample cell
proc results_of {corner} {
    global results_cell
    set path [file join $crimp::test::root build results $corner $results_cell.json]
    if {![file exists $path]} {
        error "no results at $path: characterise the cell first"
    }
    set fd [open $path]
    set text [read $fd]
    close $fd
    return [json::json2dict $text]
}

# The CI sample is characterised afresh at slow alone (.ci/run); fast and
# typ are judged in the committed library
foreach corner {slow} {
    check "results_${corner}_complete" {dict get [results_of $corner] status} complete
}

# Second simulation of the written max_capacitance at slow: the slowest
# output transition at that load must sit at the last slew index
check results_slow_max_capacitance_by_simulation {
    set corner [crimp::config::corner slow]
    set results [results_of slow]
    set library [file join $crimp::test::root build lib slow [crimp::liberty::library_name $corner].lib]
    set limit [lindex [dict get $results index slew] end]
    set fd [open $library]
    set text [read $fd]
    close $fd
    if {![regexp {pin \(Q\) \{[^\}]*?max_capacitance : ([0-9.eE+-]+);} $text -> written]} {
        error "no max_capacitance on Q in $library"
    }

    # find the arc and input slew whose transition is largest at that load
    set loads [dict get $results index load]
    set best {}
    foreach arc [dict get $results arcs] {
        if {[dict get $arc pin] ne "Q" || ![dict exists $arc timing_sense]} {
            continue
        }
        dict for {table rows} [dict get $arc tables] {
            if {![string match *_transition $table]} {
                continue
            }
            foreach row $rows slew [dict get $results index slew] {
                for {set i 1} {$i < [llength $loads]} {incr i} {
                    if {$written <= [lindex $loads $i]} {
                        break
                    }
                }
                set i [expr {min($i, [llength $loads] - 1)}]
                set x0 [lindex $loads [expr {$i - 1}]]
                set x1 [lindex $loads $i]
                set y0 [lindex $row [expr {$i - 1}]]
                set y1 [lindex $row $i]
                set value [expr {$y0 + ($y1 - $y0) * ($written - $x0) / ($x1 - $x0)}]
                if {$best eq "" || $value > [lindex $best 0]} {
                    set best [list $value $arc $slew]
                }
            }
        }
    }
    lassign $best value arc slew

    # run that arc at that slew and load
    set desc [crimp::desc::cell sg13g2_dfrbp_1]
    foreach candidate [dict get $desc arcs] {
        if {[dict get $candidate pin] eq "Q" && [dict get $candidate related_pin] eq [dict get $arc related_pin]} {
            set described $candidate
        }
    }
    set files [crimp::kit::files]
    set work [scratch max_capacitance]
    set netlist [crimp::deck::workspace $work sg13g2_dfrbp_1]
    set common [crimp::deck::common sg13g2_dfrbp_1 $corner $netlist \
        [crimp::kit::subckt_ports [dict get $files spice] sg13g2_dfrbp_1]]
    if {[dict get $described deck] eq "clk_to_q"} {
        set deck [crimp::flipflop::clock_deck $desc $described $corner $slew $written $common]
    } else {
        set deck [crimp::flipflop::async_deck $desc $described $corner $slew $written $common]
    }
    set log [crimp::deck::run_here $work $deck]
    set run [crimp::measure::run $log [dict get $deck stop] [dict get $deck required]]
    set largest 0.0
    dict for {name number} [dict get $run values] {
        if {[string match transition_* $name]} {
            set largest [expr {max($largest, $number * 1e9)}]
        }
    }
    puts [format "  Q max_capacitance %.4f pF from %s at slew %s ns: transition %.4f ns against %.4f ns" \
        $written [dict get $arc related_pin] $slew $largest $limit]
    expr {abs($largest - $limit) <= 0.03 * $limit}
} 1
