# OpenSTA and per-table indexes

set sta_header {
    input_threshold_pct_rise 50 input_threshold_pct_fall 50
    output_threshold_pct_rise 50 output_threshold_pct_fall 50
    slew_lower_threshold_pct_rise 20 slew_lower_threshold_pct_fall 20
    slew_upper_threshold_pct_rise 80 slew_upper_threshold_pct_fall 80
    slew_derate_from_library 1 time_unit 1ns voltage_unit 1V current_unit 1uA
    leakage_power_unit 1pW pulling_resistance_unit 1kohm capacitive_load_unit {1 pf}
    delay_model table_lookup
}
set sta_slow {name slow process ss vdd 0.9 temp 125 section mos_ss}
set sta_results [crimp::liberty::read_results [case liberty_complete.json]]
set sta_related [dict get $sta_results index related]

# Give setup rise_constraint an extra row at 0.8 ns
set sta_own {0.0186 0.0966 0.267 0.51636 0.8 1.263 2.5074}

# Give hold rise_constraint a 7x6 index of its own at 1.9 ns
#   Its arc goes first, so constraint_template_7x6 takes this index and
#   the setup table then differs from its template.
set sta_template {0.0186 0.0966 0.267 0.51636 1.263 1.9 2.5074}

# Rebuild the arcs with the setup arc last
set sta_arcs {}
foreach arc [dict get $sta_results arcs] {
    switch [dict get $arc timing_type] {
        setup_rising {
            set sta_rows [linsert [dict get $arc tables rise_constraint] 4 {0.36 0.35 0.33 0.30 0.22 0.08}]
            dict set arc tables rise_constraint $sta_rows
            dict set arc index rise_constraint [list constrained $sta_own related $sta_related]
            set setup_arc $arc
            continue
        }
        hold_rising {
            set rows [dict get $arc tables rise_constraint]
            set middle [lmap low [lindex $rows 4] high [lindex $rows 5] {expr {($low + $high) / 2.0}}]
            dict set arc tables rise_constraint [linsert $rows 5 $middle]
            dict set arc index rise_constraint [list constrained $sta_template related $sta_related]
        }
    }
    lappend sta_arcs $arc
}
lappend sta_arcs $setup_arc
dict set sta_results arcs $sta_arcs

# Write the library
set sta_folder [scratch sta_index]
set sta_lib [file join $sta_folder sg13g2_crimp_slow.lib]
set fd [open $sta_lib w]
puts -nonewline $fd [crimp::liberty::text $sta_header $sta_slow \
    [list [list [crimp::desc::cell sg13g2_dfrbp_1] $sta_results]] "Command: sta_index.test."]
close $fd

# Library setup time of a report, in ns
#   OpenSTA prints it as a negative step of the required time.
proc sta_setup_time {report} {
    set found [regexp -all -inline -line \
        {^\s*(-?[0-9]+\.[0-9]+)\s+-?[0-9]+\.[0-9]+\s+library setup time$} $report]
    if {[llength $found] != 2} {
        error "report has [expr {[llength $found] / 2}] library setup time lines, expected 1"
    }
    return [expr {-[lindex $found 1]}]
}

# Run sta at one data slew and clock slew
#   An ideal clock takes its slew from set_clock_transition, and OpenSTA
#   ignores the input transition of CLK, so that one is set far off.
proc sta_setup {folder lib data clock} {
    set script [file join $folder setup_${data}_$clock.tcl]
    set fd [open $script w]
    puts $fd [list read_liberty $lib]
    puts $fd [list read_verilog [case sta_index_top.v]]
    puts $fd "link_design top"
    puts $fd "create_clock -name clock -period 10 \[get_ports CLK\]"
    puts $fd "set_input_delay 0 -clock clock \[get_ports {D RESET_B}\]"
    puts $fd "set_input_transition $data \[get_ports D\]"
    puts $fd "set_clock_transition $clock \[get_clocks clock\]"
    puts $fd "set_input_transition 2.4 \[get_ports CLK\]"
    puts $fd "report_checks -path_delay max -rise_to \[get_pins flop/D\] -format full_clock -digits 6"
    close $fd
    set report [exec sta -no_init -no_splash -exit $script 2>@1]
    return [sta_setup_time $report]
}

puts "-- written table"
foreach table [crimp::verify::tables $sta_lib sg13g2_dfrbp_1] {
    if {[dict get $table timing_type] eq "setup_rising" && [dict get $table edge] eq "rise"} {
        set sta_table $table
    }
}
check "setup rise_constraint keeps its own index" {dict get $sta_table index_1} $sta_own
check "its template holds the hold index" {
    dict get [crimp::kit::templates $sta_lib] constraint_template_7x6 index_1
} $sta_template

puts "-- OpenSTA reads a table with its own index"
check "sta is on PATH" {expr {[auto_execok sta] ne ""}} 1

# Compare off the grid and in the last interval of both axes
#   Data slew 0.65 ns lies between 0.51636 and 0.8, which only the own index holds.
foreach {data clock} {0.65 0.4 2.0 2.0} {
    set expected [crimp::table::bilinear [dict get $sta_table index_1] [dict get $sta_table index_2] \
        [dict get $sta_table rows] $data $clock]
    near "setup time at data $data, clock $clock" {sta_setup $sta_folder $sta_lib $data $clock} \
        $expected 1e-6
}

# Show that the template index would give other numbers
foreach {data clock} {0.65 0.4 2.0 2.0} {
    check "template index gives another setup time at data $data, clock $clock" {
        set own [crimp::table::bilinear $sta_own $sta_related $sta_rows $data $clock]
        set template [crimp::table::bilinear $sta_template $sta_related $sta_rows $data $clock]
        expr {abs($own - $template) > 1e-6}
    } 1
}

puts "-- report parser"
set sta_report "  -0.261691    9.738309   library setup time\n               9.738309   data required time"
near "setup time from a report" {sta_setup_time $sta_report} 0.261691 1e-9
fails "report without the setup line" {
    sta_setup_time [string map {setup hold} $sta_report]
} "report has 0 library setup time lines, expected 1"
fails "report with a garbled setup time" {
    sta_setup_time [string map {0.261691 0.26x691} $sta_report]
} "report has 0 library setup time lines, expected 1"
