# SDF: the merge of the corner files, its reader, the triplet report and
# the three checks

set sdf_libs [file join $crimp::test::root libs]
set sdf_committed [file join $sdf_libs cells.sdf]
set sdf_cells_design [file join $crimp::test::root designs cells.v]

# Text of a file
proc sdf_text {path} {
    set fd [open $path]
    set text [read $fd]
    close $fd
    return $text
}

# Write a text into a scratch folder
proc sdf_write {folder name text} {
    set path [file join $folder $name]
    set fd [open $path w]
    puts -nonewline $fd $text
    close $fd
    return $path
}

# The three hand-written corner files of tests/cases
proc sdf_merge_texts {} {
    set texts {}
    foreach corner {fast typ slow} {
        dict set texts $corner [sdf_text [case sdf_merge_$corner.sdf]]
    }
    return $texts
}

# One entry of a parsed SDF: its values
proc sdf_values_of {sdf instance kind from to} {
    foreach entry [dict get $sdf entries] {
        if {[dict get $entry instance] eq $instance && [dict get $entry kind] eq $kind
                && [dict get $entry from] eq $from && [dict get $entry to] eq $to} {
            return [dict get $entry values]
        }
    }
    error "no $kind $from $to at $instance"
}

puts "-- numbers of an SDF value"
check sdf_value_empty {crimp::sdf::value_fields ()} {}
check sdf_value_single {crimp::sdf::value_fields (0.25)} 0.25
check sdf_value_triplet {crimp::sdf::value_fields (0.1:0.2:0.3)} {0.1 0.2 0.3}
check sdf_value_negative {crimp::sdf::value_fields (-0.05:-0.004:-.3)} {-0.05 -0.004 -.3}
check sdf_value_triplet_without_typ {crimp::sdf::value_fields (1.2::1.3)} {1.2 {} 1.3}
fails sdf_value_garbled_triplet {crimp::sdf::value_fields (0.1:x:0.3)} {*not a number or a triplet*}
fails sdf_value_two_parts {crimp::sdf::value_fields (0.1:0.3)} {*not a number or a triplet*}
fails sdf_value_empty_triplet {crimp::sdf::value_fields (::)} {*not a number or a triplet*}
fails sdf_read_garbled_triplet {
    crimp::sdf::parse [string map {0.202 0.2x2} [sdf_text [case sdf_merge_typ.sdf]]] garbled
} {*not a number or a triplet*}
fails sdf_read_missing_file {crimp::sdf::read_sdf [file join [scratch sdf_missing] none.sdf]} {cannot read SDF*}
fails sdf_read_unclosed {
    crimp::sdf::parse [string range [sdf_text [case sdf_merge_typ.sdf]] 0 end-3] unclosed
} {*no closing parenthesis*}
fails sdf_read_unknown_entry {
    crimp::sdf::parse [string map {SETUP RECREM} [sdf_text [case sdf_merge_typ.sdf]]] unknown
} {*RECREM, which the checks do not read*}
check sdf_field_of_single {crimp::sdf::field {0.25} max} 0.25
check sdf_field_of_triplet {crimp::sdf::field {0.1 0.2 0.3} typ} 0.2

puts "-- merge of three hand-written corner files"
set sdf_merged [crimp::sdf::parse [crimp::sdf::merge [sdf_merge_texts]] merged]
check sdf_merge_iopath_two_edges {sdf_values_of $sdf_merged u1 IOPATH {{} CLK} {{} Q}} \
    {{0.101 0.202 0.503} {0.111 0.212 0.513}}
check sdf_merge_iopath_empty_rise {sdf_values_of $sdf_merged u1 IOPATH {{} RESET_B} {{} Q}} \
    {{} {0.121 0.222 0.523}}
check sdf_merge_setup {sdf_values_of $sdf_merged u1 SETUP {posedge D} {posedge CLK}} {{0.131 0.232 0.533}}
# the hold is largest at the fast corner, and stays in the min field
check sdf_merge_hold_largest_at_fast {sdf_values_of $sdf_merged u1 HOLD {posedge D} {posedge CLK}} \
    {{-0.041 -0.052 -0.093}}
check sdf_merge_hold_typ_over_max {sdf_values_of $sdf_merged u1 HOLD {negedge D} {posedge CLK}} \
    {{-0.071 -0.050 -0.060}}
check sdf_merge_header {
    lmap key {VOLTAGE PROCESS TEMPERATURE TIMESCALE DESIGN} {dict get $sdf_merged header $key}
} {1.320:1.200:0.900 {"1.000:1.000:1.000"} -40.000:25.000:125.000 1ns {"top"}}
fails sdf_merge_timescale_differs {
    crimp::sdf::merge [dict replace [sdf_merge_texts] slow \
        [string map {1ns 10ps} [sdf_text [case sdf_merge_slow.sdf]]]]
} {*differ in TIMESCALE*}
fails sdf_merge_design_differs {
    crimp::sdf::merge [dict replace [sdf_merge_texts] fast \
        [string map {{"top"} {"other"}} [sdf_text [case sdf_merge_fast.sdf]]]]
} {*differ in DESIGN*}
fails sdf_merge_instance_differs {
    crimp::sdf::merge [dict replace [sdf_merge_texts] slow \
        [string map {{INSTANCE u1} {INSTANCE u2}} [sdf_text [case sdf_merge_slow.sdf]]]]
} {*the slow SDF has u2 where the typ SDF has u1*}
fails sdf_merge_typ_field_missing {
    crimp::sdf::merge [dict replace [sdf_merge_texts] typ \
        [string map {0.201:0.202:0.203 0.201::0.203} [sdf_text [case sdf_merge_typ.sdf]]]]
} {*the typ SDF has no typ field*}
fails sdf_merge_corner_missing {
    crimp::sdf::merge [dict remove [sdf_merge_texts] slow]
} {no SDF of the slow corner to merge}

puts "-- triplets not ordered"
# both orders of a pair that breaks the order, and equal fields, which are ordered
check sdf_unordered_listed {
    lmap row [crimp::sdf::unordered [dict get $sdf_merged entries]] {lrange $row 2 end}
} {{{HOLD posedge D posedge CLK} rise -0.041 -0.052 -0.093} {{HOLD negedge D posedge CLK} fall -0.071 -0.050 -0.060}}
check sdf_unordered_both_orders {
    set entries {}
    foreach value {{0.2 0.1 0.3} {0.1 0.3 0.2} {0.1 0.1 0.1} {0.1 0.2 0.3}} {
        lappend entries [dict create instance u1 celltype c kind SETUP from {posedge D} to {posedge CLK} \
            values [list $value] tokens 0]
    }
    lmap row [crimp::sdf::unordered $entries] {lrange $row 4 end}
} {{0.2 0.1 0.3} {0.1 0.3 0.2}}
fails sdf_unordered_not_a_triplet {
    crimp::sdf::unordered [list [dict create instance u1 celltype c kind SETUP from {posedge D} \
        to {posedge CLK} values {{0.1 {} 0.3}} tokens 0]]
} {*is not a full triplet*}
check sdf_report_lists_fast_hold {
    set text [crimp::sdf::report_text $sdf_merged merged.sdf {fast f.lib typ t.lib slow s.lib} \
        [dict create top top verilog top.v sdc top.sdc] "crimp sdf"]
    regexp -line {^\| u1 \| cellx \| HOLD posedge D posedge CLK \| rise \| -0.041 \| -0.052 \| -0.093 \|$} $text
} 1

puts "-- slow checks against typical scaled by clock-to-Q"
# Hand calculation at u_dfrbp_1 of libs/cells.sdf, SETUP of D rising:
#   typ 0.1131 ns, slow 0.3092 ns; CLK to Q rising 0.3122 ns typ, 0.6849 ns
#   slow, a ratio of 0.6849 / 0.3122 = 2.19379; 0.1131 * 2.19379 = 0.24812 ns;
#   0.3092 - 0.24812 = 0.06108 ns = +61.1 ps. Q falling (0.6357 / 0.2844)
#   would give 0.25281 ns and +56.4 ps, and HOLD the wrong value entirely.
set sdf_lib_sdf [crimp::sdf::read_sdf $sdf_committed]
set sdf_scaled [crimp::sdf::scaled [dict get $sdf_lib_sdf entries]]
proc sdf_scaled_row {rows instance check edge} {
    foreach row $rows {
        if {[lindex $row 0] eq $instance && [lindex $row 2] eq $check && [lindex $row 3] eq $edge} {
            return $row
        }
    }
    error "no row $instance $check $edge"
}
near sdf_scaled_by_hand_ratio {lindex [sdf_scaled_row $sdf_scaled u_dfrbp_1 SETUP "posedge D"] 6} \
    [expr {0.6849 / 0.3122}] 1e-9
near sdf_scaled_by_hand_difference {lindex [sdf_scaled_row $sdf_scaled u_dfrbp_1 SETUP "posedge D"] 8} \
    [expr {(0.3092 - 0.1131 * 0.6849 / 0.3122) * 1000.0}] 0.05
near sdf_scaled_by_hand_figure {lindex [sdf_scaled_row $sdf_scaled u_dfrbp_1 SETUP "posedge D"] 8} 61.1 0.05
fails sdf_scaled_without_clock_to_q {
    crimp::sdf::scaled [list [dict create instance u1 celltype c kind HOLD from {posedge D} \
        to {posedge CLK} values {{0.1 0.2 0.3}} tokens 0]]
} {u1 has no IOPATH CLK Q to scale its HOLD by}

puts "-- interpolation at an instance's slew and load"
# sdf_tables.lib lists the load first; cell_rise has (load, slew) rows
#   0.01: 0.10 0.16 0.40 / 0.05: 0.18 0.25 0.52 / 0.2: 0.50 0.61 0.95 at
#   slews 0.1, 0.5, 2.0 ns, every corner of each cell of the grid different
set sdf_hand [crimp::sdf::cell_tables [case sdf_tables.lib] cellx]
proc sdf_hand_table {tables key} {
    foreach table $tables {
        if {[crimp::sdf::table_key $table] eq $key} {
            return $table
        }
    }
    error "no table $key"
}
set sdf_rise [sdf_hand_table $sdf_hand {IOPATH CLK Q rise}]
# both axes off the grid, in the first interval: the mean of 0.10, 0.16, 0.18, 0.25
near sdf_lookup_off_grid {crimp::sdf::lookup $sdf_rise 0.3 0.03} 0.1725 1e-12
# the last interval of both axes, two thirds along each:
#   (0.25 + 2 * 0.61 + 2 * 0.52 + 4 * 0.95) / 9
near sdf_lookup_last_interval {crimp::sdf::lookup $sdf_rise 1.5 0.15} [expr {6.31 / 9}] 1e-12
# off the grid in slew alone, and in load alone
near sdf_lookup_off_slew {crimp::sdf::lookup $sdf_rise 1.5 0.05} [expr {0.25 / 3 + 0.52 * 2 / 3}] 1e-12
near sdf_lookup_off_load {crimp::sdf::lookup $sdf_rise 0.5 0.15} [expr {0.25 / 3 + 0.61 * 2 / 3}] 1e-12
# the constraint table: data slew 1.5 ns in the last interval, clock 0.3 ns in the first
near sdf_lookup_constraint {crimp::sdf::lookup [sdf_hand_table $sdf_hand {SETUP D posedge CLK rise}] 1.5 0.3} \
    [expr {(0.07 + 0.05) / 6 + (0.12 + 0.09) / 3}] 1e-12
check sdf_point_iopath {
    dict get [crimp::sdf::design [case sdf_cellx.v]] instances u1 pins
    crimp::sdf::table_point {IOPATH CLK Q rise} \
        [dict get [crimp::sdf::design [case sdf_cellx.v]] instances u1 pins] u1
} {0.3 0.03}
check sdf_point_constraint {
    crimp::sdf::table_point {SETUP D posedge CLK rise} \
        [dict get [crimp::sdf::design [case sdf_cellx.v]] instances u1 pins] u1
} {1.5 0.3}

puts "-- values against the Liberty, and TIMESCALE"
set sdf_cellx [crimp::sdf::design [case sdf_cellx.v]]
set sdf_ns [dict create fast [case sdf_tables.lib] typ [case sdf_tables.lib] slow [case sdf_tables.lib]]
set sdf_ps [dict create fast [case sdf_tables_ps.lib] typ [case sdf_tables_ps.lib] slow [case sdf_tables_ps.lib]]
set sdf_hand_sdf [crimp::sdf::read_sdf [case sdf_cellx.sdf]]
check sdf_values_hand_case {crimp::sdf::check_values $sdf_hand_sdf $sdf_ns $sdf_cellx} {fields 9 wires 0 misses {}}
# sdf_cellx_ps.sdc gives its slews in ps, the unit of sdf_tables_ps.lib,
# so that only the TIMESCALE differs
check sdf_timescale_1ns_against_1ps {
    lmap line [dict get [crimp::sdf::check_values $sdf_hand_sdf $sdf_ps [crimp::sdf::design [case sdf_cellx_ps.v]]] misses] {
        string match "missed TIMESCALE: the SDF's 1ns is not the time_unit 1ps of *" $line
    }
} {1 1 1}
check sdf_timescale_1ns_against_1ns {
    llength [lsearch -all [dict get [crimp::sdf::check_values $sdf_hand_sdf $sdf_ns $sdf_cellx] misses] *TIMESCALE*]
} 0
check sdf_values_ps_under_1ns {
    set text [string map {0.1725 172.5 0.1925 192.5 0.0900 90.0} [sdf_text [case sdf_cellx.sdf]]]
    llength [dict get [crimp::sdf::check_values [crimp::sdf::parse $text ps] $sdf_ns $sdf_cellx] misses]
} 9
# just past the rounding of the last decimal, either way, and within it
check sdf_agrees_limits {
    list [crimp::sdf::agrees 0.1725 0.17255 4] [crimp::sdf::agrees 0.1725 0.172551 4] \
        [crimp::sdf::agrees 0.1725 0.17245 4] [crimp::sdf::agrees 0.1725 0.172449 4] \
        [crimp::sdf::agrees 0.173 0.1725 3] [crimp::sdf::agrees 0.173 0.1725 4]
} {1 0 1 0 1 0}
check sdf_digits_of_a_file {crimp::sdf::digits $sdf_hand_sdf} 4
# a field written with fewer decimals is judged at the file's own
check sdf_values_fewer_digits {
    set text [string map {(0.0900:0.0900:0.0900) (0:0.09:1e-1)} [sdf_text [case sdf_cellx.sdf]]]
    lmap line [dict get [crimp::sdf::check_values [crimp::sdf::parse $text short] $sdf_ns $sdf_cellx] misses] {
        lindex [split $line :] 0
    }
} {{missed u1 cellx SETUP posedge D posedge CLK rise min} {missed u1 cellx SETUP posedge D posedge CLK rise max}}
check sdf_values_one_field_off {
    set text [string map {(0.0900:0.0900:0.0900) (0.0900:0.0902:0.0900)} [sdf_text [case sdf_cellx.sdf]]]
    dict get [crimp::sdf::check_values [crimp::sdf::parse $text off] $sdf_ns $sdf_cellx] misses
} {{missed u1 cellx SETUP posedge D posedge CLK rise typ: SDF 0.0902, typ Liberty 0.090000 at 1.5/0.3}}
check sdf_values_edges_swapped {
    set text [string map {(0.1725:0.1725:0.1725) (0.1925:0.1925:0.1925) (0.1925:0.1925:0.1925) (0.1725:0.1725:0.1725)} \
        [sdf_text [case sdf_cellx.sdf]]]
    llength [dict get [crimp::sdf::check_values [crimp::sdf::parse $text swapped] $sdf_ns $sdf_cellx] misses]
} 6
check sdf_values_entry_missing {
    set text [regsub -line {^.*SETUP.*$} [sdf_text [case sdf_cellx.sdf]] ""]
    dict get [crimp::sdf::check_values [crimp::sdf::parse $text missing] $sdf_ns $sdf_cellx] misses
} {{missed u1 cellx SETUP D posedge CLK rise: the Liberty has a table and the SDF no value}}
check sdf_values_value_without_table {
    set text [string map {{(0.1725:0.1725:0.1725) (0.1925:0.1925:0.1925)} {(0.1725:0.1725:0.1725) (0.1925:0.1925:0.1925))
    (IOPATH D Q (0.1:0.1:0.1)}} [sdf_text [case sdf_cellx.sdf]]]
    dict get [crimp::sdf::check_values [crimp::sdf::parse $text extra] $sdf_ns $sdf_cellx] misses
} {{missed u1 cellx IOPATH D Q rise: the SDF has a value where the Liberty has no table} {missed u1 cellx IOPATH D Q fall: the SDF has a value where the Liberty has no table}}

check sdf_values_instance_not_in_design {
    set text [string map {{(INSTANCE u1)} {(INSTANCE u9)}} [sdf_text [case sdf_cellx.sdf]]]
    lrange [dict get [crimp::sdf::check_values [crimp::sdf::parse $text other] $sdf_ns $sdf_cellx] misses] 0 0
} {{missed u9: the SDF has IOPATH CLK Q, and the design no such instance}}

puts "-- one SETUP, HOLD and IOPATH of libs/cells.sdf by hand"
# u_dfrbp_1 of designs/cells.v: D slew 0.15 ns, CLK slew 0.3 ns, Q load
# 0.0137 pF. At typ the setup_rising rise_constraint of D holds 0.096853,
# 0.0851555 (D 0.0966 ns; CLK 0.267, 0.39168 ns) and 0.127784, 0.115744
# (D 0.1818 ns); the fall_constraint at the same points 0.0703647,
# 0.0463119, 0.105997, 0.0818746, which gives 0.0863 and would show a
# swapped edge by 27 ps.
set sdf_u [expr {(0.15 - 0.0966) / (0.1818 - 0.0966)}]
set sdf_v [expr {(0.3 - 0.267) / (0.39168 - 0.267)}]
proc sdf_by_hand {u v a b c d} {
    expr {(1 - $u) * (1 - $v) * $a + (1 - $u) * $v * $b + $u * (1 - $v) * $c + $u * $v * $d}
}
near sdf_hand_setup_rise_typ {
    crimp::sdf::field [lindex [sdf_values_of $sdf_lib_sdf u_dfrbp_1 SETUP {posedge D} {posedge CLK}] 0] typ
} [sdf_by_hand $sdf_u $sdf_v 0.096853 0.0851555 0.127784 0.115744] 0.00005
check sdf_hand_setup_not_fall {
    set rise [crimp::sdf::field [lindex [sdf_values_of $sdf_lib_sdf u_dfrbp_1 SETUP {posedge D} {posedge CLK}] 0] typ]
    expr {abs($rise - [sdf_by_hand $sdf_u $sdf_v 0.0703647 0.0463119 0.105997 0.0818746]) > 0.02}
} 1
# hold_rising fall_constraint of D at typ at the same points: 0.00951888,
# 0.0286418, -0.0232621, -0.00408379
near sdf_hand_hold_fall_typ {
    crimp::sdf::field [lindex [sdf_values_of $sdf_lib_sdf u_dfrbp_1 HOLD {negedge D} {posedge CLK}] 0] typ
} [sdf_by_hand $sdf_u $sdf_v 0.00951888 0.0286418 -0.0232621 -0.00408379] 0.00005
# CLK to Q rising at typ: CLK 0.174, 0.3294 ns; load 0.0122, 0.0234 pF;
# 0.275571, 0.307023 / 0.315616, 0.34698
near sdf_hand_iopath_rise_typ {
    crimp::sdf::field [lindex [sdf_values_of $sdf_lib_sdf u_dfrbp_1 IOPATH {{} CLK} {{} Q}] 0] typ
} [sdf_by_hand [expr {(0.3 - 0.174) / (0.3294 - 0.174)}] [expr {(0.0137 - 0.0122) / (0.0234 - 0.0122)}] \
    0.275571 0.307023 0.315616 0.34698] 0.00005

puts "-- design and constraints"
fails sdf_design_missing {crimp::sdf::netlist [file join [scratch sdf_design] none.v]} {cannot read design*}
set sdf_folder [scratch sdf_design]
fails sdf_design_positional {
    crimp::sdf::netlist [sdf_write $sdf_folder positional.v \
        "module top (a, q);\n input a;\n output q;\n cellx u1 (a, q);\nendmodule\n"]
} {*connects "a", not .PIN(PORT)*}
fails sdf_design_wire {
    crimp::sdf::netlist [sdf_write $sdf_folder wire.v \
        "module top (a, q);\n input a;\n output q;\n wire n;\n cellx u1 (.A(a), .Q(n));\nendmodule\n"]
} {*cannot read the statement "wire n"*}
fails sdf_design_net_not_port {
    crimp::sdf::netlist [sdf_write $sdf_folder net.v \
        "module top (a, q);\n input a;\n output q;\n cellx u1 (.A(a), .Q(n));\nendmodule\n"]
} {*u1/Q connects to n, which is not a port*}
check sdf_design_reads_cells {dict get [crimp::sdf::design $sdf_cells_design] cells} \
    {sg13g2_dfrbp_1 sg13g2_dfrbp_2 sg13g2_dfrbpq_1}
check sdf_design_slew_and_load {
    set pins [dict get [crimp::sdf::design $sdf_cells_design] instances u_dfrbp_2 pins]
    list [dict get $pins D slew] [dict get $pins CLK slew] [dict get $pins Q load]
} {0.8 0.3 0.25}
fails sdf_constraints_unknown_command {
    crimp::sdf::constraints [sdf_write $sdf_folder unknown.sdc "set_max_delay 2 -to \[get_ports q\]\n"]
} {*set_max_delay is not a command that Crimp reads*}
fails sdf_constraints_edge_option {
    crimp::sdf::constraints [sdf_write $sdf_folder rise.sdc "set_input_transition -rise 0.2 \[get_ports a\]\n"]
} {*one value for both edges*}
fails sdf_constraints_ideal_clock {
    crimp::sdf::constraints [sdf_write $sdf_folder ideal.sdc "create_clock -name clk -period 10 \[get_ports clk\]\n"]
} {*clock clk is ideal*}
fails sdf_constraints_twice {
    crimp::sdf::constraints [sdf_write $sdf_folder twice.sdc \
        "set_load 0.1 \[get_ports q\]\nset_load 0.2 \[get_ports q\]\n"]
} {*q is given a second set_load*}
fails sdf_constraints_missing {crimp::sdf::constraints [file join $sdf_folder none.sdc]} {cannot read constraints*}
fails sdf_design_port_without_slew {
    sdf_write $sdf_folder noslew.v "module top (a, q);\n input a;\n output q;\n cellx u1 (.A(a), .Q(q));\nendmodule\n"
    sdf_write $sdf_folder noslew.sdc "set_load 0.1 \[get_ports q\]\n"
    crimp::sdf::design [file join $sdf_folder noslew.v]
} {*port a of u1/A has no set_input_transition*}

check sdf_design_line_comment_opens_block {
    dict keys [dict get [crimp::sdf::netlist [sdf_write $sdf_folder comments.v [join {
        "module top (a, q, r);" " input a;" " output q, r;"
        " cellx u1 (.A(a), .Q(q)); // q /* and r"
        " cellx u2 (.A(a), .Q(r));"
        " // */" "endmodule" ""} \n]]] instances]
} {u1 u2}
fails sdf_design_comment_not_closed {
    crimp::sdf::netlist [sdf_write $sdf_folder open.v \
        "module top (a, q);\n input a;\n output q;\n /* cellx u1 (.A(a), .Q(q));\nendmodule\n"]
} {*a comment is not closed}
fails sdf_constraints_comment_continues {
    crimp::sdf::constraints [sdf_write $sdf_folder continued.sdc \
        "# the pad ring load \\\nset_load 0.05 \[get_ports q\]\n"]
} {*line 1 ends in a backslash, which joins it to the next line}

puts "-- libraries of the three corners"
check sdf_libraries_of_libs {
    dict map {corner path} [crimp::sdf::libraries $sdf_libs "" {sg13g2_dfrbp_1 sg13g2_dfrbp_2}] {
        file tail [file dirname $path]
    }
} {fast fast typ typ slow slow}
# a cell missing at slow would leave a hole in the max field
fails sdf_libraries_cell_missing_at_slow {
    set folder [scratch sdf_missing_slow]
    foreach corner {fast typ slow} {
        file mkdir [file join $folder $corner]
        set source [crimp::verify::library $sdf_libs $corner]
        set text [sdf_text $source]
        if {$corner eq "slow"} {
            set text [string map {"cell (sg13g2_dfrbp_2)" "cell (sg13g2_nokit_2)"} $text]
        }
        sdf_write [file join $folder $corner] [file tail $source] $text
    }
    crimp::sdf::libraries $folder "" {sg13g2_dfrbp_1 sg13g2_dfrbp_2}
} {cell sg13g2_dfrbp_2 of the design is missing at slow in *}
check sdf_libraries_fresh_first {
    set folder [scratch sdf_fresh]
    file mkdir [file join $folder typ]
    file copy [crimp::verify::library $sdf_libs typ] [file join $folder typ]
    dict map {corner path} [crimp::sdf::libraries $sdf_libs $folder {sg13g2_dfrbp_1}] {
        expr {[string first $folder $path] == 0 ? "fresh" : "libs"}
    }
} {fast libs typ fresh slow libs}

fails sdf_write_refuses_mixed_units {
    set folder [scratch sdf_mixed_units]
    foreach corner {fast typ slow} lib {sdf_tables_ps.lib sdf_tables.lib sdf_tables.lib} {
        file mkdir [file join $folder $corner]
        file copy [case $lib] [file join $folder $corner]
    }
    crimp::sdf::write $folder "" [case sdf_cellx.v] [file join $folder top.sdf] [file join $folder report.md] test
} {the corners' Liberty files differ in time_unit (fast 0.001 ns, typ 1 ns, slow 1 ns)*}

puts "-- OpenSTA: written files, read back"
# the slew of clk raised past the libraries' max_transition of 2.5074 ns
fails sdf_write_refuses_violators {
    set folder [scratch sdf_violators]
    file copy [file join $crimp::test::root designs sample.v] [file join $folder sample.v]
    sdf_write $folder sample.sdc [string map {"set_input_transition 0.3 \[get_ports clk\]" "set_input_transition 2.6 \[get_ports clk\]"} \
        [sdf_text [file join $crimp::test::root designs sample.sdc]]]
    crimp::sdf::write $sdf_libs "" [file join $folder sample.v] [file join $folder sample.sdf] \
        [file join $folder report.md] test
} {OpenSTA finds max_slew or max_capacitance violations, so no SDF is written*u_dfrbp_1/CLK*}
check sdf_write_matches_committed {
    set folder [scratch sdf_written]
    crimp::sdf::write $sdf_libs "" $sdf_cells_design [file join $folder cells.sdf] [file join $folder report.md] test
    expr {[sdf_text [file join $folder cells.sdf]] eq [sdf_text $sdf_committed]}
} 1
check sdf_write_keeps_corner_files_in_build {
    set folder [scratch sdf_written_again]
    crimp::sdf::write $sdf_libs "" $sdf_cells_design [file join $folder cells.sdf] [file join $folder report.md] test
    list [file exists [file join $folder corners]] \
        [file exists [file join $crimp::test::root build sdf corners cells fast.sdf]]
} {0 1}
check sdf_committed_is_marked {string match "// Generated by crimp sdf, not to be edited*" [sdf_text $sdf_committed]} 1
check sdf_preset_clear_written {
    lmap value [sdf_values_of $sdf_lib_sdf u_dfrbp_1 IOPATH {{} RESET_B} {{} Q}] {
        expr {[llength $value] ? [crimp::sdf::field $value typ] > 0.1 : "empty"}
    }
} {empty 1}
set sdf_design [crimp::sdf::design $sdf_cells_design]
set sdf_libraries [crimp::sdf::libraries $sdf_libs "" [dict get $sdf_design cells]]
check sdf_check_read_committed {
    crimp::sdf::check_read $sdf_committed $sdf_libraries $sdf_design [scratch sdf_read]
} 1
fails sdf_check_read_unknown_instance {
    set folder [scratch sdf_read_unknown]
    crimp::sdf::check_read [sdf_write $folder other.sdf [string map {u_dfrbpq_1) u_nokit)} [sdf_text $sdf_committed]]] \
        $sdf_libraries $sdf_design $folder
} {OpenSTA printed on *}
check sdf_values_committed {
    dict get [crimp::sdf::check_values $sdf_lib_sdf $sdf_libraries $sdf_design] misses
} {}
check sdf_round_trip_committed {
    crimp::sdf::check_round_trip $sdf_committed $sdf_lib_sdf $sdf_libraries $sdf_design [scratch sdf_trip]
} {values 48 misses {}}
# the file on disk holds a HOLD min field that the parsed SDF does not:
# only the copy as written reads it, and only hold reads the min field there
check sdf_round_trip_catches_a_field {
    set folder [scratch sdf_trip_changed]
    set path [sdf_write $folder cells.sdf [string map {(-0.0485:-0.0581:-0.0698) (-0.0475:-0.0581:-0.0698)} \
        [sdf_text $sdf_committed]]]
    dict get [crimp::sdf::check_round_trip $path $sdf_lib_sdf $sdf_libraries $sdf_design $folder] misses
} {{missed u_dfrbp_1 D rise HOLD in the written copy: report_checks prints -0.0475, the SDF's min field is -0.0485}}
# the input edge of a clear and a preset arc is RESET_B falling
check sdf_values_edge_on_reset {
    set text [string map {{IOPATH RESET_B Q_N} {IOPATH (negedge RESET_B) Q_N}
        {IOPATH RESET_B Q ()} {IOPATH (posedge RESET_B) Q ()}} [sdf_text $sdf_committed]]
    lmap line [dict get [crimp::sdf::check_values [crimp::sdf::parse $text edges] $sdf_libraries $sdf_design] misses] {
        lindex [split $line :] 0
    }
} {{missed u_dfrbp_1 sg13g2_dfrbp_1 IOPATH posedge RESET_B Q fall} {missed u_dfrbp_2 sg13g2_dfrbp_2 IOPATH posedge RESET_B Q fall} {missed u_dfrbpq_1 sg13g2_dfrbpq_1 IOPATH posedge RESET_B Q fall}}
check sdf_values_interconnect_not_zero {
    set text [string map {{(INTERCONNECT d1 u_dfrbp_1/D (0.0000:0.0000:0.0000))} {(INTERCONNECT d1 u_dfrbp_1/D (0.0000:0.5000:0.0000))}} \
        [sdf_text $sdf_committed]]
    dict get [crimp::sdf::check_values [crimp::sdf::parse $text wire] $sdf_libraries $sdf_design] misses
} {{missed INTERCONNECT d1 u_dfrbp_1/D typ: 0.5000, where the design has no parasitics}}
check sdf_values_committed_counts {
    dict remove [crimp::sdf::check_values $sdf_lib_sdf $sdf_libraries $sdf_design] misses
} {fields 81 wires 42}
check sdf_one_field_copy {
    set copy [crimp::sdf::parse [crimp::sdf::one_field [dict get $sdf_merged text] max] copy]
    sdf_values_of $copy u1 HOLD {posedge D} {posedge CLK}
} {{-0.093 -0.093 -0.093}}

puts "-- the library time that report_checks prints"
check sdf_reported_hold {
    crimp::sdf::reported "  -0.0485   -0.0485   library hold time\n" hold
} -0.0485
check sdf_reported_setup {
    crimp::sdf::reported "  -0.2522   19.7478   library setup time\n" setup
} 0.2522
check sdf_reported_negative_setup {
    crimp::sdf::reported "   0.0120   20.0120   library setup time\n" setup
} -0.0120
fails sdf_reported_none {crimp::sdf::reported "slack (MET)\n" hold} {*printed 0 library hold time lines, not 1*}
fails sdf_reported_two {
    crimp::sdf::reported "  -0.1 -0.1 library hold time\n  -0.2 -0.2 library hold time\n" hold
} {*printed 2 library hold time lines, not 1*}
