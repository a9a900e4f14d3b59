# Kit reader tests

set kit_files [crimp::kit::files]
set typ [dict get $kit_files liberty_typ]
set fast [dict get $kit_files liberty_fast]
set spice [dict get $kit_files spice]
set verilog [dict get $kit_files verilog]
set lef [dict get $kit_files lef]
set tables [case kit_tables.lib]

# Run a body with PDK_ROOT pointing elsewhere
proc with_pdk_root {folder body} {
    set saved [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : ""}]
    set ::env(PDK_ROOT) $folder
    set failed [catch {uplevel 1 $body} result options]
    if {$saved eq ""} {
        unset ::env(PDK_ROOT)
    } else {
        set ::env(PDK_ROOT) $saved
    }
    return -options $options $result
}

# Copy the typical header without its cells, applying a string map
proc header_copy {folder name map} {
    set fd [open $::typ]
    set text [read $fd]
    close $fd
    set text [string range $text 0 [string first "\n  cell (" $text]]
    set changed [string map $map $text]
    if {$changed eq $text} {
        error "header_copy: $map changed nothing"
    }
    set path [file join $folder $name]
    set fd [open $path w]
    puts -nonewline $fd "$changed\}\n"
    close $fd
    return $path
}

puts "-- kit folder and files"
set pdk_root [expr {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne "" ? $env(PDK_ROOT) : "/opt/pdk"}]
check kit_root_default {crimp::kit::root} [file join $pdk_root ihp-sg13g2]
check kit_files_keys {lsort [dict keys $kit_files]} {lef liberty_fast liberty_typ models spice spiceinit verilog}
check kit_models_holds_corner_lib {file isfile [file join [dict get $kit_files models] cornerMOSlv.lib]} 1
fails kit_unknown_name {crimp::kit::root nokit} "unknown kit nokit, expected one of ihp-sg13g2"
fails kit_files_unknown_name {crimp::kit::files nokit} "unknown kit nokit*"

set empty_root [scratch kit_empty_root]
fails kit_missing_folder {with_pdk_root $empty_root {crimp::kit::root}} "kit ihp-sg13g2 has no folder *kit_empty_root/ihp-sg13g2*"

# Build a kit of links with the LEF left out
set partial_root [scratch kit_partial_root]
set partial [file join $partial_root ihp-sg13g2]
dict for {key path} $kit_files {
    if {$key eq "lef"} {
        continue
    }
    set relative [string range $path [string length [crimp::kit::root]/] end]
    file mkdir [file dirname [file join $partial $relative]]
    file link -symbolic [file join $partial $relative] $path
}
fails kit_missing_lef {with_pdk_root $partial_root {crimp::kit::files}} \
    "kit ihp-sg13g2 is missing its lef file */lef/sg13g2_stdcell.lef"

# Replace the models folder by an empty one
set hollow_root [scratch kit_hollow_root]
dict for {key path} $kit_files {
    set relative [string range $path [string length [crimp::kit::root]/] end]
    file mkdir [file dirname [file join $hollow_root ihp-sg13g2 $relative]]
    if {$key eq "models"} {
        file mkdir [file join $hollow_root ihp-sg13g2 $relative]
    } else {
        file link -symbolic [file join $hollow_root ihp-sg13g2 $relative] $path
    }
}
fails kit_missing_corner_lib {with_pdk_root $hollow_root {crimp::kit::files}} \
    "kit ihp-sg13g2 is missing its models file */cornerMOSlv.lib"

puts "-- library header"
set header [crimp::kit::header $typ]
check header_delay_thresholds {
    lmap key {input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise output_threshold_pct_fall} {
        dict get $header $key
    }
} {50 50 50 50}
check header_slew_thresholds {
    lmap key {slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall} {
        dict get $header $key
    }
} {20 20 80 80}
check header_derate {dict get $header slew_derate_from_library} 1
check header_units {
    lmap key {time_unit voltage_unit current_unit leakage_power_unit pulling_resistance_unit capacitive_load_unit delay_model} {
        dict get $header $key
    }
} {1ns 1V 1uA 1pW 1kohm {1 pf} table_lookup}
check header_delay_template {dict get $header templates TIMING_DELAY_7x7ds1} \
    {variable_1 input_net_transition index_1 {0.0186 0.0966 0.174 0.3294 0.6408 1.263 2.5074} variable_2 total_output_net_capacitance index_2 {0.001 0.0234 0.039 0.0648 0.108 0.18 0.3}}
check header_constraint_template {dict get $header templates CONSTRAINT_4x4 index_2} {0.0186 0.51636 1.263 2.5074}
check header_no_power_templates {dict exists $header templates POWER_7x7ds1} 0
check header_fast_same_conventions {
    expr {[dict remove [crimp::kit::header $fast] templates] eq [dict remove $header templates]}
} 1

set garbled [scratch kit_garbled_header]
fails header_missing_derate {
    crimp::kit::header [header_copy $garbled no_derate.lib {"  slew_derate_from_library : 1;\n" ""}]
} "*no_derate.lib: library header has no slew_derate_from_library"
fails header_missing_load_unit {
    crimp::kit::header [header_copy $garbled no_load_unit.lib {"  capacitive_load_unit (1,pf);\n" ""}]
} "*no_load_unit.lib: library header has no capacitive_load_unit"
fails header_load_unit_garbled {
    crimp::kit::header [header_copy $garbled load_unit.lib {"capacitive_load_unit (1,pf);" "capacitive_load_unit (pf);"}]
} "*load_unit.lib: capacitive_load_unit (pf) is not a number and a unit"
fails header_threshold_not_a_number {
    crimp::kit::header [header_copy $garbled word.lib {"input_threshold_pct_rise : 50;" "input_threshold_pct_rise : fifty;"}]
} "*word.lib: input_threshold_pct_rise is \"fifty\", not a number"
fails header_attribute_without_semicolon {
    crimp::kit::header [header_copy $garbled unclosed.lib {"variable_1 : constrained_pin_transition;\n    index_1" "variable_1 : constrained_pin_transition\n    index_1"}]
} "*unclosed.lib: attribute variable_1 in lu_table_template (mpw_CONSTRAINT_4x4) has no \";\""
fails header_missing_file {crimp::kit::header [file join $garbled absent.lib]} "cannot read Liberty file *absent.lib"

puts "-- cell index values"
set dfrbp_2 [crimp::kit::cell_index $typ sg13g2_dfrbp_2]
check index_dfrbp_2_load_axis {dict get $dfrbp_2 delay index_2} {0.001 0.0468 0.078 0.1296 0.216 0.36 0.6}
check index_dfrbp_2_load_ends_at_0p6 {lindex [dict get $dfrbp_2 delay index_2] end} 0.6
check index_dfrbp_2_max_capacitance {dict get $dfrbp_2 max_capacitance} {Q 0.6 Q_N 0.6}
check index_dfrbp_2_max_capacitance_is_last_load {
    set last [lindex [dict get $dfrbp_2 delay index_2] end]
    lmap pin {Q Q_N} {expr {[dict get $dfrbp_2 max_capacitance $pin] == $last}}
} {1 1}

set dfrbp_1 [crimp::kit::cell_index $typ sg13g2_dfrbp_1]
check index_dfrbp_1_constraint_axes {
    list [llength [dict get $dfrbp_1 constraint index_1]] [llength [dict get $dfrbp_1 constraint index_2]]
} {4 4}
check index_dfrbp_1_constraint_values {dict get $dfrbp_1 constraint index_1} {0.0186 0.51636 1.263 2.5074}
check index_dfrbp_1_load_ends_at_0p3 {lindex [dict get $dfrbp_1 delay index_2] end} 0.3
check index_inverter_has_no_constraint {dict exists [crimp::kit::cell_index $typ sg13g2_inv_1] constraint} 0

check index_template_fallback {dict get [crimp::kit::cell_index $tables template_only] delay} \
    {index_1 {0.1 0.2 0.4} index_2 {0.01 0.02}}
fails index_disagree_wide_first {crimp::kit::cell_index $tables wide_first} \
    "*delay tables of wide_first disagree, pin Y cell_fall from A has *0.01 0.02* but pin Y cell_rise from A has *0.01 0.04*"
fails index_disagree_wide_last {crimp::kit::cell_index $tables wide_last} \
    "*delay tables of wide_last disagree, pin Y cell_fall from A has *0.01 0.04* but pin Y cell_rise from A has *0.01 0.02*"
fails index_constraints_disagree {crimp::kit::cell_index $tables checks_disagree} \
    "*constraint tables of checks_disagree disagree, pin D rise_constraint from CLK has *0.1 0.5*"
fails index_no_max_capacitance {crimp::kit::cell_index $tables no_limit} \
    "*output Y of no_limit has no numeric max_capacitance"
fails index_garbled_number {crimp::kit::cell_index $tables bad_index} "*cell bad_index, pin Y cell_rise from A: \"0.0x2\" is not a number"
fails index_unclosed_cell {crimp::kit::cell_index $tables unclosed} "*cell unclosed: cell (unclosed) is not closed"
check index_cell_after_unclosed {dict get [crimp::kit::cell_index $tables after_unclosed] max_capacitance} {Y 0.02}
fails index_unknown_cell {crimp::kit::cell_index $typ sg13g2_nocell_1} "*sg13g2_stdcell_typ_1p20V_25C.lib has no cell sg13g2_nocell_1"

puts "-- pins, arcs and storage"
check pins_dfrbp_1 {crimp::kit::cell_pins $typ sg13g2_dfrbp_1} \
    {Q {direction output function IQ} Q_N {direction output function IQN} CLK {direction input function {}} D {direction input function {}} RESET_B {direction input function {}}}
check pins_sdfbbp_1_skip_test_cell {dict keys [crimp::kit::cell_pins $typ sg13g2_sdfbbp_1]} {Q Q_N CLK D RESET_B SCD SCE SET_B}
check clocks_dlhq_1 {crimp::kit::cell_clocks $typ sg13g2_dlhq_1} GATE

set arcs [crimp::kit::cell_arcs $typ sg13g2_dfrbp_1]
check arcs_dfrbp_1_count {llength $arcs} 10
check arcs_dfrbp_1_first {lindex $arcs 0} \
    {pin Q related_pin CLK timing_type rising_edge timing_sense non_unate when {} sdf_cond {}}
check arcs_dfrbp_1_triples {
    lsort [lmap arc $arcs {list [dict get $arc pin] [dict get $arc related_pin] [dict get $arc timing_type]}]
} {{CLK CLK min_pulse_width} {D CLK hold_rising} {D CLK setup_rising} {Q CLK rising_edge} {Q RESET_B clear} {Q_N CLK rising_edge} {Q_N RESET_B preset} {RESET_B CLK recovery_rising} {RESET_B CLK removal_rising} {RESET_B RESET_B min_pulse_width}}
check arcs_sdfbbp_1_conditional {
    set found {}
    foreach arc [crimp::kit::cell_arcs $typ sg13g2_sdfbbp_1] {
        if {[dict get $arc sdf_cond] ne ""} {
            lappend found [dict get $arc pin] [dict get $arc when] [dict get $arc sdf_cond]
        }
    }
    set found
} {Q SCE {SCE == 1'b1} Q_N SCE {SCE == 1'b1}}
check arcs_missing_timing_type {dict get [lindex [crimp::kit::cell_arcs $tables template_only] 0] timing_type} ""

check storage_dfrbp_1 {crimp::kit::cell_storage $typ sg13g2_dfrbp_1} \
    {type ff state IQ state_n IQN clear !RESET_B clocked_on CLK next_state D}
check storage_sdfbbp_1_not_test_cell {dict get [crimp::kit::cell_storage $typ sg13g2_sdfbbp_1] next_state} {(SCE*SCD)+(!SCE*D)}
check storage_dllrq_1 {crimp::kit::cell_storage $typ sg13g2_dllrq_1} \
    {type latch state IQ state_n IQN clear !RESET_B data_in D enable !GATE_N}
check storage_inverter_none {crimp::kit::cell_storage $typ sg13g2_inv_1} {}

puts "-- SPICE, Verilog and LEF"
check subckt_ports_dfrbp_1 {crimp::kit::subckt_ports $spice sg13g2_dfrbp_1} {Q Q_N CLK D RESET_B VDD VSS}
check subckt_text_dfrbp_1_ends {
    set text [crimp::kit::subckt_text $spice sg13g2_dfrbp_1]
    list [lindex [split $text \n] 0] [lindex [split $text \n] end]
} {{.subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS} .ends}
check subckt_text_is_a_slice_of_the_file {
    set fd [open $spice]
    set whole [read $fd]
    close $fd
    expr {[string first [crimp::kit::subckt_text $spice sg13g2_dfrbp_1] $whole] > 0}
} 1
check subckt_ports_continued {crimp::kit::subckt_ports [case kit_cells.spice] kit_continued} {Y A B VDD VSS}
check subckt_text_continued_lines {llength [split [crimp::kit::subckt_text [case kit_cells.spice] kit_continued] \n]} 7
fails subckt_unended {crimp::kit::subckt_text [case kit_cells.spice] kit_unended} "*kit_cells.spice: subcircuit kit_unended has no .ends"
fails subckt_unknown {crimp::kit::subckt_ports $spice sg13g2_dfrbp} "*sg13g2_stdcell.spice has no subcircuit sg13g2_dfrbp"
fails subckt_bad_name {crimp::kit::subckt_ports $spice {sg13g2_dfrbp_1 X}} "\"sg13g2_dfrbp_1 X\" is not a cell name"

check verilog_dfrbp_1 {crimp::kit::verilog_ports $verilog sg13g2_dfrbp_1} {Q output Q_N output CLK input D input RESET_B input}
check verilog_fixture {crimp::kit::verilog_ports [case kit_cells.v] kit_nand2} {Y output A input B input}
fails verilog_undeclared_port {crimp::kit::verilog_ports [case kit_cells.v] kit_undeclared} "*kit_cells.v: port B of module kit_undeclared has no direction"
fails verilog_unknown_module {crimp::kit::verilog_ports $verilog sg13g2_dfrbp} "*sg13g2_stdcell.v has no module sg13g2_dfrbp"

# Read SIZE here independently of the reader
set fd [open $lef]
set lef_text [read $fd]
close $fd
regexp {MACRO sg13g2_dfrbp_1\n.*?SIZE ([0-9.]+) BY ([0-9.]+) ;} $lef_text -> width height
check lef_dfrbp_1_size_read {list $width $height} {13.92 3.78}
near lef_area_dfrbp_1 {crimp::kit::lef_area $lef sg13g2_dfrbp_1} [expr {$width * $height}] 1e-9
near lef_area_matches_liberty_area {crimp::kit::lef_area $lef sg13g2_dfrbp_1} \
    [crimp::libparse::attribute [crimp::libparse::cell $typ sg13g2_dfrbp_1] area] 1e-9
fails lef_no_size {crimp::kit::lef_area [case kit_cells.lef] kit_nosize} "*kit_cells.lef: MACRO kit_nosize has no SIZE"
fails lef_bad_size {crimp::kit::lef_area [case kit_cells.lef] kit_badsize} "*kit_cells.lef: SIZE of kit_badsize has \"3.7x8\", not a number"
fails lef_unknown_macro {crimp::kit::lef_area $lef sg13g2_dfrbp} "*sg13g2_stdcell.lef has no MACRO sg13g2_dfrbp"
