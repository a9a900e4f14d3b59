# Pin capacitance proved by the driver's delay

namespace eval drive_test {
    variable cell sg13g2_dfrbp_1
    variable library [file join $crimp::test::root libs typ sg13g2_crimp_typ_1p20V_25C.lib]
}

# Edges from four figures in ps: rise delay, rise transition, fall delay, fall transition
proc drive_test::edges {figures} {
    lassign $figures rise_delay rise_transition fall_delay fall_transition
    return [dict create \
        rise [dict create delay [expr {$rise_delay * 1e-3}] transition [expr {$rise_transition * 1e-3}]] \
        fall [dict create delay [expr {$fall_delay * 1e-3}] transition [expr {$fall_transition * 1e-3}]]]
}

# Figures of a proof: cell figures by state, lumped, and the moves of half and double (ps)
proc drive_test::figures {cells lumped {half -5} {double 10}} {
    set result [dict create cell {}]
    dict for {state figures} $cells {
        dict set result cell $state [edges $figures]
    }
    if {[llength $half] == 1} {
        set half [lrepeat 4 $half]
    }
    if {[llength $double] == 1} {
        set double [lrepeat 4 $double]
    }
    dict set result lumped [edges $lumped]
    dict set result half [edges [lmap value $lumped move $half {expr {$value + $move}}]]
    dict set result double [edges [lmap value $lumped move $double {expr {$value + $move}}]]
    return $result
}

proc drive_test::verdict {figures} {
    dict get [crimp::drive::judge $figures [dict get [crimp::config::limits] limits]] verdict
}

# Stand-in driver too strong to see its load: 0.3 ps a fF
proc drive_test::strong {ctx loads} {
    set result {}
    foreach load $loads {
        if {[dict get $load kind] eq "cell"} {
            set femto 3.0
        } else {
            set femto [expr {[dict get $load value] * 1e3}]
        }
        set move [expr {0.3 * $femto}]
        dict set result [crimp::drive::load_name $load] \
            [edges [list [expr {30 + $move}] [expr {20 + $move}] [expr {28 + $move}] [expr {15 + $move}]]]
    }
    return $result
}

# Stand-in that measures nothing
proc drive_test::silent {ctx loads} {
    return {}
}

# One line a figure of a proof
proc drive_test::show {proof} {
    puts [crimp::drive::report $proof]
}

puts "-- bound of agreement, 2 ps floor (cell rise delay 20 ps)"
set drive_cell {20 15 18 12}
foreach {name rise_delay verdict} {
    drive_bound_floor_just_over_above 22.01 miss
    drive_bound_floor_just_over_below 17.99 miss
    drive_bound_floor_just_under_above 21.99 pass
    drive_bound_floor_just_under_below 18.01 pass
} {
    check $name {
        drive_test::verdict [drive_test::figures [list {Q 0} $drive_cell] [lreplace $drive_cell 0 0 $rise_delay]]
    } $verdict
}

puts "-- bound of agreement, 5 % (cell rise delay 100 ps)"
set drive_slow {100 15 18 12}
foreach {name rise_delay verdict} {
    drive_bound_share_just_over_above 105.01 miss
    drive_bound_share_just_over_below 94.99 miss
    drive_bound_share_just_under_above 104.99 pass
    drive_bound_share_just_under_below 95.01 pass
} {
    check $name {
        drive_test::verdict [drive_test::figures [list {Q 0} $drive_slow] \
            [lreplace $drive_slow 0 0 $rise_delay] -10 20]
    } $verdict
}
check drive_bound_fall_transition_over {
    drive_test::verdict [drive_test::figures [list {Q 0} $drive_cell] {20 15 18 14.01}]
} miss

puts "-- sensitivity: halving and doubling must each move a figure past its bound"
check drive_sensitivity_half_just_past {
    drive_test::verdict [drive_test::figures [list {Q 0} $drive_cell] $drive_cell {-2.01 0 -2.01 0} 10]
} pass
check drive_sensitivity_double_just_past {
    drive_test::verdict [drive_test::figures [list {Q 0} $drive_cell] $drive_cell -5 {0 2.01 0 2.01}]
} pass
check drive_sensitivity_half_short {
    drive_test::verdict [drive_test::figures [list {Q 0} $drive_cell] $drive_cell {-1.99 -1.99 -5 -5} 10]
} undecided
check drive_sensitivity_double_short {
    drive_test::verdict [drive_test::figures [list {Q 0} $drive_cell] $drive_cell -5 {10 10 1.99 1.99}]
} undecided
check drive_sensitivity_undecided_before_miss {
    drive_test::verdict [drive_test::figures [list {Q 0} $drive_cell] {23 18 21 15} 1 1]
} undecided

puts "-- every state must agree, in either order"
check drive_states_miss_first {
    set judged [crimp::drive::judge [drive_test::figures [list {Q 0} {16 15 18 12} {Q 1} $drive_cell] $drive_cell] \
        [dict get [crimp::config::limits] limits]]
    list [dict get $judged verdict] [dict get $judged states]
} {miss {{Q 0} miss {Q 1} pass}}
check drive_states_miss_second {
    set judged [crimp::drive::judge [drive_test::figures [list {Q 0} $drive_cell {Q 1} {16 15 18 12}] $drive_cell] \
        [dict get [crimp::config::limits] limits]]
    list [dict get $judged verdict] [dict get $judged states]
} {miss {{Q 0} pass {Q 1} miss}}
fails drive_judge_no_cell {
    crimp::drive::judge [dict create cell {} lumped [drive_test::edges $drive_cell] \
        half [drive_test::edges $drive_cell] double [drive_test::edges $drive_cell]] \
        [dict get [crimp::config::limits] limits]
} "driver proof has no cell figures to judge"

puts "-- a driver that cannot see the difference leaves the proof undecided"
check drive_strong_standin_undecided {
    dict get [crimp::drive::prove $drive_test::cell CLK typ 0.00374283 -measure drive_test::strong \
        -area test/drive_standin] verdict
} undecided
fails drive_silent_standin {
    crimp::drive::prove $drive_test::cell CLK typ 0.00374283 -measure drive_test::silent -area test/drive_standin
} "driver measurement gave no edges into cell, Q=0"
fails drive_written_not_a_number {
    crimp::drive::prove $drive_test::cell CLK typ {rise 0.0037 fall 3.7f} -measure drive_test::strong \
        -area test/drive_standin
} "written fall capacitance is \"3.7f\", not a positive number of pF"

puts "-- written values from Liberty"
check drive_written_libs_typ {
    crimp::drive::written $drive_test::library $drive_test::cell CLK
} {rise 0.00259392 fall 0.00251971}
check drive_written_femtofarad {
    dict map {edge value} [crimp::drive::written [case drive_written.lib] $drive_test::cell CLK] {
        format %.6g $value
    }
} {rise 0.0035 fall 0.0036}
fails drive_written_missing {
    crimp::drive::written [case drive_written.lib] $drive_test::cell D
} "*fall_capacitance of sg13g2_dfrbp_1 D is \"\", not a positive number"
fails drive_written_garbled {
    crimp::drive::written [case drive_written.lib] $drive_test::cell RESET_B
} "*fall_capacitance of sg13g2_dfrbp_1 RESET_B is \"five\", not a positive number"
fails drive_written_no_pin {
    crimp::drive::written [case drive_written.lib] $drive_test::cell Q_N
} "*cell sg13g2_dfrbp_1 has no pin Q_N"

puts "-- ngspice logs: a void run fails the proof"
set drive_ctx [crimp::drive::context $drive_test::cell CLK typ 0.0186 sg13g2_inv_1 "" 1 test/drive_logs]
set drive_deck [crimp::drive::deck $drive_ctx [dict create kind capacitor value 0.00374283 state {Q 0}]]
proc drive_test::read_log {name {code 0}} {
    set fd [open [crimp::test::case $name]]
    set log [read $fd]
    close $fd
    crimp::drive::edges $log $code $::drive_deck $name
}
check drive_log_complete {
    set edges [drive_test::read_log drive_complete.txt]
    lmap {edge quantity} {rise delay rise transition fall delay fall transition} {
        format %.2f [expr {[dict get $edges $edge $quantity] * 1e3}]
    }
} {27.55 21.70 24.62 16.06}
fails drive_log_garbled {drive_test::read_log drive_garbled.txt} \
    "void driver run into drive_garbled.txt: ngspice: garbled value of delay_fall: delay_fall = nan*"
fails drive_log_missing {drive_test::read_log drive_missing.txt} \
    "void driver run into drive_missing.txt: no value of transition_fall printed*"
fails drive_log_early {drive_test::read_log drive_early.txt} \
    "void driver run into drive_early.txt: transient ended at 3.12e-09 s before its stop time*"
fails drive_log_exit_code {drive_test::read_log drive_complete.txt 1} \
    "void driver run into drive_complete.txt: ngspice exited with 1"
fails drive_void_pin_stuck {
    crimp::drive::prove $drive_test::cell CLK typ 0.00374283 -states {{Q 0}} \
        -netlist [case drive_stuck.sp] -area test/drive_void
} "*void driver run into cell, Q=0: no value of delay_rise printed*"
fails drive_void_ngspice_error {
    crimp::drive::prove $drive_test::cell CLK typ 0.00374283 -states {{Q 0}} \
        -netlist [case drive_misnamed.sp] -area test/drive_void
} "*void driver run into cell, Q=0: ngspice exited with 1; ngspice: Error: unknown subckt*"

puts "-- CLK of sg13g2_dfrbp_1 at typ, driven by sg13g2_inv_1 at 0.0186 ns, Q low and high"
set drive_written [crimp::drive::written $drive_test::library $drive_test::cell CLK]
set drive_proof [crimp::drive::prove $drive_test::cell CLK typ $drive_written -area test/drive_written]
drive_test::show $drive_proof
check drive_clk_written_typ {dict get $drive_proof verdict} pass
check drive_clk_every_figure_sensitive {
    lsort -unique [lmap entry [dict get $drive_proof sensitivity] {dict get $entry past}]
} 1

puts "-- a doubled capacitor fails the proof"
set drive_doubled [crimp::drive::prove $drive_test::cell CLK typ \
    [dict map {edge value} $drive_written {expr {2 * $value}}] -area test/drive_doubled]
drive_test::show $drive_doubled
check drive_clk_doubled_fails {dict get $drive_doubled verdict} miss

puts "-- the kit's own CLK values pass the proof"
set drive_kit_values [crimp::drive::written [dict get [crimp::kit::files] liberty_typ] $drive_test::cell CLK]
set drive_kit [crimp::drive::prove $drive_test::cell CLK typ $drive_kit_values -area test/drive_kit]
drive_test::show $drive_kit
check drive_clk_kit_values_pass {dict get $drive_kit verdict} pass

puts "-- the charge over the swing, which the library comment names, misses"
regexp {sg13g2_dfrbp_1 writes the rise/fall capacitance of CLK [0-9.]+/[0-9.]+ pF \(charge over the swing ([0-9.]+)/([0-9.]+) pF\)} \
    [crimp::libparse::attribute [crimp::libparse::header $drive_test::library] comment] -> drive_charge_rise drive_charge_fall
set drive_charge [dict create rise $drive_charge_rise fall $drive_charge_fall]
set drive_charge_proof [crimp::drive::prove $drive_test::cell CLK typ $drive_charge -area test/drive_charge]
drive_test::show $drive_charge_proof
check drive_clk_charge_typ_misses {dict get $drive_charge_proof verdict} miss

puts "-- the charge value against the kit's: every figure larger, by the slope"
check drive_clk_charge_above_kit {
    lmap {edge quantity} {rise delay rise transition fall delay fall transition} {
        expr {[dict get $drive_charge_proof figures lumped $edge $quantity] > [dict get $drive_kit figures lumped $edge $quantity]}
    }
} {1 1 1 1}
check drive_clk_charge_above_kit_by_slope {
    # rise delay against the line through the half and written capacitors
    set figures [dict get $drive_charge_proof figures]
    set slope [expr {([dict get $figures lumped rise delay] - [dict get $figures half rise delay])
        / (0.5 * [dict get $drive_charge rise])}]
    set expected [expr {$slope * ([dict get $drive_charge rise] - [dict get $drive_kit_values rise])}]
    set measured [expr {[dict get $figures lumped rise delay] - [dict get $drive_kit figures lumped rise delay]}]
    puts [format "  rise delay %.2f ps above the kit's value, %.2f ps by the slope" \
        [expr {$measured * 1e3}] [expr {$expected * 1e3}]]
    expr {abs($measured - $expected) <= 0.2 * $expected}
} 1

puts "-- the lumped capacitor against the kit's sg13g2_inv_1 table"
# Half or twice the charge value would read 6.4 ps below or 9.8 ps above the table
near drive_lumped_rise_delay_kit_table {
    foreach table [crimp::study::tables [dict get [crimp::kit::files] liberty_typ] sg13g2_inv_1] {
        if {[dict get $table table] eq "cell_rise"} {
            break
        }
    }
    set kit [crimp::table::bilinear [dict get $table index_1] [dict get $table index_2] \
        [dict get $table rows] 0.0186 [dict get $drive_charge rise]]
    puts [format "  rise delay into %.6g pF: %.2f ps, kit table %.2f ps" [dict get $drive_charge rise] \
        [expr {[dict get $drive_charge_proof figures lumped rise delay] * 1e3}] [expr {$kit * 1e3}]]
    expr {[dict get $drive_charge_proof figures lumped rise delay] - $kit}
} 0 0.002

puts "-- the lumped capacitor that matches the cell's delay"
set drive_match [crimp::drive::match $drive_charge_proof -area test/drive_match]
puts [format "  rise %.6g pF, fall %.6g pF" [dict get $drive_match rise value] [dict get $drive_match fall value]]
check drive_match_within_tolerance {
    lmap edge {rise fall} {
        expr {abs([dict get $drive_match $edge delay] - [dict get $drive_match $edge cell]) <= 0.0001}
    }
} {1 1}
check drive_match_passes {
    set matched [dict map {edge result} $drive_match {dict get $result value}]
    dict get [crimp::drive::prove $drive_test::cell CLK typ $matched -area test/drive_match] verdict
} pass
# a second search from the charge value lands on the committed value
check drive_match_gives_the_written_value {
    lmap edge {rise fall} {
        expr {abs([dict get $drive_match $edge value] - [dict get $drive_written $edge]) <= 0.001 * [dict get $drive_written $edge]}
    }
} {1 1}

puts "-- characterisation writes the value that the driver proves"
# Stand-in driver that sees its load linearly, 4 ps a fF on delays and 5 ps
# a fF on transitions; the cell loads it as 2.6 fF in every state
proc drive_test::linear {ctx loads} {
    set result {}
    foreach load $loads {
        set femto [expr {[dict get $load kind] eq "cell" ? 2.6 : [dict get $load value] * 1e3}]
        dict set result [crimp::drive::load_name $load] [edges [list [expr {10 + 4 * $femto}] \
            [expr {5 + 5 * $femto}] [expr {9 + 4 * $femto}] [expr {4 + 5 * $femto}]]]
    }
    return $result
}
proc drive_test::characterised {measure charge} {
    set saved $crimp::characterise::drive_measure
    set crimp::characterise::drive_measure $measure
    set key sg13g2_dfrbp_1,typ
    set crimp::characterise::state($key) [dict create void {} capacitance [dict create CLK $charge]]
    try {
        crimp::characterise::drive_capacitance [dict create cell sg13g2_dfrbp_1 corner {name typ} \
            netlist [dict get [crimp::kit::files] spice]] 1
        return [dict get $crimp::characterise::state($key)]
    } finally {
        set crimp::characterise::drive_measure $saved
        unset crimp::characterise::state($key)
    }
}
check drive_characterise_matches_a_missed_charge {
    set found [drive_test::characterised drive_test::linear {rise 0.00374 fall 0.00374}]
    set pair [dict get $found capacitance CLK]
    list [format %.5f [dict get $pair rise]] [format %.5f [dict get $pair fall]] [dict get $pair method] \
        [dict get $pair charge_rise] [dict get $found void]
} {0.00260 0.00260 driver 0.00374 {}}
check drive_characterise_keeps_a_proved_charge {
    set found [drive_test::characterised drive_test::linear {rise 0.0027 fall 0.0026}]
    dict with found {list [dict get $capacitance CLK method] [dict get $capacitance CLK rise]}
} {charge 0.0027}
check drive_characterise_writes_an_undecided_charge_as_such {
    set found [drive_test::characterised drive_test::strong {rise 0.00374 fall 0.00374}]
    list [dict get $found capacitance CLK method] [dict get $found capacitance CLK rise] [dict get $found void]
} {undecided 0.00374 {}}
# Stand-in whose cell loads the driver as 2.6 fF at its delays and as 6 fF
# at its transitions, so no lumped value passes the proof
proc drive_test::split {ctx loads} {
    set result {}
    foreach load $loads {
        set delay [expr {[dict get $load kind] eq "cell" ? 2.6 : [dict get $load value] * 1e3}]
        set slope [expr {[dict get $load kind] eq "cell" ? 6.0 : [dict get $load value] * 1e3}]
        dict set result [crimp::drive::load_name $load] [edges [list [expr {10 + 4 * $delay}] \
            [expr {5 + 5 * $slope}] [expr {9 + 4 * $delay}] [expr {4 + 5 * $slope}]]]
    }
    return $result
}
check drive_characterise_voids_a_match_that_fails_its_proof {
    set found [drive_test::characterised drive_test::split {rise 0.00374 fall 0.00374}]
    list [dict get $found capacitance] [string match "capacitance of CLK at typ: the driver proof of the matched value is miss*" \
        [lindex [dict get $found void] 0]]
} {{} 1}

puts "-- the library comment names the matched and undecided pins"
check drive_library_comment {
    set folder [scratch drive_library]
    set fd [open [case liberty_complete.json]]
    set text [read $fd]
    close $fd
    set text [string map [list \
        {"CLK": {"rise": 0.00312, "fall": 0.00297}} \
        {"CLK": {"rise": 0.0026, "fall": 0.0025, "charge_rise": 0.00374, "charge_fall": 0.00375, "method": "driver"}} \
        {"D": {"rise": 0.00141, "fall": 0.00168}} \
        {"D": {"rise": 0.00141, "fall": 0.00168, "charge_rise": 0.00141, "charge_fall": 0.00168, "method": "undecided"}}] $text]
    set fd [open [file join $folder sg13g2_dfrbp_1.json] w]
    puts -nonewline $fd $text
    close $fd
    set header [crimp::kit::header [dict get [crimp::kit::files] liberty_typ]]
    set written [crimp::liberty::write $header [crimp::config::corner slow] $folder [file join $folder lib] {} "test."]
    set fd [open [dict get $written file]]
    set library [read $fd]
    close $fd
    list [regexp {sg13g2_dfrbp_1 writes the rise/fall capacitance of CLK 0.0026/0.0025 pF \(charge over the swing 0.00374/0.00375 pF\) at the lumped values} $library] \
        [regexp {sg13g2_dfrbp_1 writes the capacitance of D as the charge over the swing, unproved} $library] \
        [regexp {rise_capacitance : 0.0026;} $library]
} {1 1 1}

puts "-- a lumped value that matches the delay but not the transition"
# Stand-in whose cell loads the driver as 2.6 fF at its delays and as 3.1 fF
# at its transitions, 5 ps a fF on both: the delay match leaves the
# transition 2.5 ps off, and 2.85 fF brings both within 1.25 ps
proc drive_test::apart {ctx loads} {
    set result {}
    foreach load $loads {
        set delay [expr {[dict get $load kind] eq "cell" ? 2.6 : [dict get $load value] * 1e3}]
        set slope [expr {[dict get $load kind] eq "cell" ? 3.1 : [dict get $load value] * 1e3}]
        dict set result [crimp::drive::load_name $load] [edges [list [expr {10 + 5 * $delay}] \
            [expr {5 + 5 * $slope}] [expr {9 + 5 * $delay}] [expr {4 + 5 * $slope}]]]
    }
    return $result
}
check drive_characterise_balances_delay_and_transition {
    set found [drive_test::characterised drive_test::apart {rise 0.00374 fall 0.00374}]
    set pair [dict get $found capacitance CLK]
    list [format %.5f [dict get $pair rise]] [dict get $pair method] [dict get $found void]
} {0.00285 driver {}}
check drive_balance_worked_by_hand {
    # errors (ps): delay 5 * (C - 2.6), transition 5 * (C - 3.1), each against 2 ps; least worst at 2.85 fF
    set first [crimp::drive::prove $drive_test::cell CLK typ 0.0026 -measure drive_test::apart -area test/drive_standin]
    set second [crimp::drive::prove $drive_test::cell CLK typ 0.00374 -measure drive_test::apart -area test/drive_standin]
    set values [crimp::drive::balance $first $second]
    list [format %.5f [dict get $values rise]] [format %.5f [dict get $values fall]]
} {0.00285 0.00285}
fails drive_balance_of_one_value {
    set first [crimp::drive::prove $drive_test::cell CLK typ 0.0026 -measure drive_test::apart -area test/drive_standin]
    crimp::drive::balance $first $first
} "balance needs two lumped values of the rise capacitance, not one"
check drive_agrees_every_figure_within {
    crimp::characterise::agrees {comparisons {{within 1} {within 1}}}
} 1
check drive_agrees_one_figure_outside_first {
    crimp::characterise::agrees {comparisons {{within 0} {within 1}}}
} 0
check drive_agrees_one_figure_outside_last {
    crimp::characterise::agrees {comparisons {{within 1} {within 0}}}
} 0
