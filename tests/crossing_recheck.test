# Written crossings against a second simulation

# The typical library of sg13g2_dfrbp_1 in tests/cases/written holds the
# crossing of the pushout margin in every setup and hold table. At one point
# of each table the project's constraint deck, at characterisation's own
# settings on the kit's netlist, must fail the pushout criterion 0.2 ps
# before the written value and pass it 0.2 ps after: a value left at the
# bracket's passing end, up to 0.5 ps after the crossing, or a swapped data
# edge would fail one of the two.

set crossing_lib [crimp::verify::library [file join $crimp::test::root tests cases written] typ]
set crossing_cell sg13g2_dfrbp_1
set crossing_spec [crimp::config::spec]
set crossing_results {}
set crossing_tables [crimp::verify::tables $crossing_lib $crossing_cell]
set crossing_ctx [crimp::verify::context $crossing_cell [crimp::config::corner typ] $crossing_spec characterise]

# The pushout outcome at the written value less and plus 0.2 ps, in one job
proc crossing_runs {name kind edge data_slew clock_slew value} {
    set ctx $::crossing_ctx
    foreach check [dict get $ctx desc checks] {
        if {[string match $kind* [dict get $check timing_type]]} {
            break
        }
    }
    crimp::pool::session_begin typ
    try {
        set reference [crimp::characterise::reference_delays $ctx $check $edge $data_slew $clock_slew \
            "$name reference"]
        set outcomes {}
        foreach offset [list [expr {$value - 0.0002}] [expr {$value + 0.0002}]] {
            set verdict [crimp::characterise::constraint_run $ctx $check $edge $data_slew $clock_slew \
                $reference $offset]
            lappend outcomes [expr {[dict get $verdict pushout] ? "pass" : "fail"}]
        }
        dict set ::crossing_results $name $outcomes
    } finally {
        crimp::pool::session_end
    }
}

# Written value of a table at a grid point (ns)
proc crossing_value {type edge x y} {
    foreach table $::crossing_tables {
        if {[dict get $table timing_type] eq $type && [dict get $table pin] eq "D"
                && [dict get $table edge] eq $edge} {
            return [crimp::table::bilinear [dict get $table index_1] [dict get $table index_2] \
                [dict get $table rows] $x $y]
        }
    }
    error "$::crossing_lib has no $type table of D $edge"
}

# One grid point inside each table
set crossing_points {
    setup_rise setup rise 0.0966 0.267
    setup_fall setup fall 0.0966 0.267
    hold_rise hold rise 0.0966 0.0966
    hold_fall hold fall 0.0966 0.0966
}
crimp::pool::init 4 crossing_runs
foreach {name kind edge x y} $crossing_points {
    set value [crossing_value ${kind}_rising $edge $x $y]
    puts [format "    %s at %s/%s ns: written %.2f ps" $name $x $y [expr {$value * 1e3}]]
    crimp::pool::job $name [list crossing_runs $name $kind $edge $x $y $value]
}
crimp::pool::run
foreach {name message} $crimp::pool::failures {
    puts "crossing job $name: $message"
}

puts "-- written crossings, 0.2 ps either side (typ)"
foreach {name kind edge x y} $crossing_points {
    check crossing_recheck_$name {dict get $crossing_results $name} {fail pass}
}
