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

# The CI sample is characterised afresh at one corner alone (.ci/run); the
# other corners are judged in the committed library
set results_corner $crimp::test::sample_corner
check "results_${results_corner}_complete" {dict get [results_of $results_corner] status} complete

# Second simulation of the written max_capacitance of Q: the kit's value,
# unless the slowest output transition reaches max_transition (the last slew
# index) at a smaller load, where it is written instead. The slowest arc and
# input slew at the written load are found in the library's own tables and
# run afresh: at the kit's value its transition must stay under the limit,
# and elsewhere it must sit on the limit within 3 %.
proc results_max_capacitance {library corner_name} {
    set corner [crimp::config::corner $corner_name]
    set fd [open $library]
    set text [read $fd]
    close $fd
    if {![regexp {cell \(sg13g2_dfrbp_1\).*?pin \(Q\) \{[^\}]*?max_capacitance : ([0-9.eE+-]+);} $text -> written]} {
        error "no max_capacitance on Q of sg13g2_dfrbp_1 in $library"
    }
    set kit [dict get [crimp::kit::cell_index [dict get [crimp::kit::files] liberty_typ] sg13g2_dfrbp_1] \
        max_capacitance Q]

    # the arc and input slew whose transition is largest at that load
    set best {}
    foreach table [crimp::study::tables $library sg13g2_dfrbp_1] {
        if {[dict get $table pin] ne "Q" || ![string match *_transition [dict get $table table]]} {
            continue
        }
        set slews [dict get $table index_1]
        set loads [dict get $table index_2]
        set limit [lindex $slews end]
        foreach row [dict get $table rows] slew $slews {
            for {set i 1} {$i < [llength $loads] - 1} {incr i} {
                if {$written <= [lindex $loads $i]} {
                    break
                }
            }
            set x0 [lindex $loads [expr {$i - 1}]]
            set x1 [lindex $loads $i]
            set y0 [lindex $row [expr {$i - 1}]]
            set y1 [lindex $row $i]
            set value [expr {$y0 + ($y1 - $y0) * ($written - $x0) / ($x1 - $x0)}]
            if {$best eq "" || $value > [lindex $best 0]} {
                set best [list $value [dict get $table related_pin] $slew $limit]
            }
        }
    }
    if {$best eq ""} {
        error "no transition table of Q in $library"
    }
    lassign $best value related slew limit

    # run that arc at that slew and load
    set desc [crimp::desc::cell sg13g2_dfrbp_1]
    foreach candidate [dict get $desc arcs] {
        if {[dict get $candidate pin] eq "Q" && [dict get $candidate related_pin] eq $related} {
            set described $candidate
        }
    }
    set files [crimp::kit::files]
    set work [scratch max_capacitance_$corner_name]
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
    puts [format "  %s: Q max_capacitance %.4f pF (kit %.4f pF) from %s at slew %s ns: transition %.4f ns against %.4f ns" \
        $corner_name $written $kit $related $slew $largest $limit]
    if {$written == $kit} {
        return [expr {$largest < $limit ? "under the limit at the kit's value" : "over the limit at the kit's value"}]
    }
    if {$written > $kit} {
        return "written above the kit's value"
    }
    return [expr {abs($largest - $limit) <= 0.03 * $limit ? "on the limit" : "off the limit"}]
}
check results_${results_corner}_max_capacitance_by_simulation {
    results_max_capacitance [file join $crimp::test::root build lib $results_corner \
        [crimp::liberty::library_name [crimp::config::corner $results_corner]].lib] $results_corner
} [expr {$results_corner eq "slow" ? "on the limit" : "under the limit at the kit's value"}]
check results_libs_slow_max_capacitance_by_simulation {
    results_max_capacitance [file join $crimp::test::root libs slow \
        [crimp::liberty::library_name [crimp::config::corner slow]].lib] slow
} "on the limit"
