# Transient settings and the step study

set steps_limits [dict get [crimp::config::limits] limits]
set steps_accuracy [dict get [crimp::config::spec] accuracy]

puts "-- the study's choice"
# A 0.02 ns transition takes the 2 ps floor as its bound, a quarter of
# which is 0.5 ps.
proc steps_figures {error} {
    dict create "typ CLK to Q rise_transition 0.0186/0.001" \
        [dict create plain1 0.02 plain20 [expr {0.02 + $error}]]
}
proc steps_share {kind error} {
    set found [crimp::steps::errors $kind [steps_figures $error] plain20 $::steps_limits $::steps_accuracy]
    format %.4f [dict get [lindex [crimp::steps::worst $found] 1] share]
}
check steps_quarter_bound_just_inside {steps_share clock 0.000499} 0.9980
check steps_quarter_bound_just_past {steps_share clock 0.000501} 1.0020
check steps_quarter_bound_negative_error {steps_share clock -0.000501} 1.0020
check steps_capacitance_takes_no_floor {
    set found [crimp::steps::errors capacitance [dict create "typ D rise CLK=0" \
        [dict create plain1 0.002 plain20 0.002024]] plain20 $steps_limits $steps_accuracy]
    format %.2f [dict get [lindex [crimp::steps::worst $found] 1] share]
} 0.96

# Two settings, one just inside and one just past, in both orders of cost
proc steps_pick {inside_cost past_cost} {
    crimp::steps::choose [dict create \
        inside [dict create share 0.998 void 0 seconds $inside_cost] \
        past [dict create share 1.002 void 0 seconds $past_cost]]
}
check steps_choose_past_cheaper {steps_pick 20.0 10.0} inside
check steps_choose_inside_cheaper {steps_pick 10.0 20.0} inside
check steps_choose_cheaper_of_two_inside {
    crimp::steps::choose [dict create a {share 0.9 void 0 seconds 12.0} b {share 0.2 void 0 seconds 11.0}]
} b
check steps_choose_cheaper_of_two_inside_swapped {
    crimp::steps::choose [dict create a {share 0.9 void 0 seconds 11.0} b {share 0.2 void 0 seconds 12.0}]
} a
check steps_choose_passes_over_void {
    crimp::steps::choose [dict create a {share 0.1 void 1 seconds 1.0} b {share 0.2 void 0 seconds 12.0}]
} b
check steps_choose_passes_over_avoided {
    crimp::steps::choose [dict create a {share 0.1 void 0 seconds 1.0} b {share 0.2 void 0 seconds 12.0}] a
} b
check steps_choose_converged {
    crimp::steps::choose [dict create a {share 0.1 void 0 seconds 1.0 converged 0} \
        b {share 0.05 void 0 seconds 12.0 converged 1}] "" converged
} b
fails steps_choose_none_acceptable {
    crimp::steps::choose [dict create a {share 1.1 void 0 seconds 1.0}]
} "no setting is acceptable"
fails steps_choose_without_cost {
    crimp::steps::choose [dict create a {share 0.1 void 0}]
} "setting a has no seconds"

puts "-- missing or garbled study values"
fails steps_missing_reference {
    crimp::steps::errors clock [dict create item [dict create plain20 0.1]] plain20 $steps_limits $steps_accuracy
} "clock item has no value at plain1"
fails steps_missing_value {
    crimp::steps::errors clock [dict create item [dict create plain1 0.1]] plain20 $steps_limits $steps_accuracy
} "clock item has no value at plain20"
fails steps_garbled_value {
    crimp::steps::errors clock [dict create item [dict create plain1 0.1 plain20 x]] plain20 $steps_limits $steps_accuracy
} "clock item at plain20 is \"x\", not a number"
fails steps_no_values {
    crimp::steps::errors clock {} plain20 $steps_limits $steps_accuracy
} "clock has no study value"

puts "-- converged limit of verify's setting"
check steps_converged_just_inside {
    crimp::steps::is_converged setup [dict create a {error -0.0000999 reference 0.05}]
} 1
check steps_converged_just_past {
    crimp::steps::is_converged setup [dict create a {error 0.0001001 reference 0.05}]
} 0

puts "-- settings file"
proc steps_file {text} {
    set folder [scratch steps]
    set path [file join $folder steps.toml]
    set fd [open $path w]
    puts $fd $text
    close $fd
    return $path
}
set steps_good "\[characterise\]\nclock = \"a\"\nreset = \"a\"\ncapacitance = \"a\"\nsetup = \"a\"\nhold = \"a\"\n\[reference\]\nclock = \"a\"\nreset = \"a\"\ncapacitance = \"a\"\nsetup = \"a\"\nhold = \"a\"\n\[setting.a\]\nstep_ps = 5\n"
check steps_file_reads {dict get [crimp::deck::load_steps [steps_file $steps_good]] setting a step_ps} 5
fails steps_file_unknown_setting {
    crimp::deck::load_steps [steps_file [string map {"hold = \"a\"\n\[setting" "hold = \"b\"\n\[setting"} $steps_good]]
} "*: \\\[reference\\\] hold names b, which is not a setting"
fails steps_file_missing_kind {
    crimp::deck::load_steps [steps_file [string map {"reset = \"a\"\n" ""} $steps_good]]
} "*: \\\[characterise\\\] has no setting for reset decks"
fails steps_file_unknown_key {
    crimp::deck::load_steps [steps_file "$steps_good\nmax_ps = 3\n"]
} "*: setting a has an unknown key max_ps"
fails steps_file_negative_step {
    crimp::deck::load_steps [steps_file [string map {"step_ps = 5" "step_ps = -5"} $steps_good]]
} "*: setting.a.step_ps is -5, not a positive number"
fails steps_file_missing {
    crimp::deck::load_steps [file join $crimp::test::root build test no_steps.toml]
} "cannot read *no_steps.toml"

puts "-- breakpoint windows"
check steps_windows_clip_to_the_run {
    crimp::deck::clip_windows {{3.0 5.0} {-1.0 2.0} {9.0 12.0}} 10.0
} {{3.0 5.0} {0.0 2.0} {9.0 10.0}}
check steps_fine_points {
    crimp::deck::fine {{1.0 1.02} {1.02 1.03}} 0.01
} "vcrimp_fine1 crimp_fine1 0 PWL(1e-09 1.005e-09 1.01e-09 1.015e-09 1.02e-09 1.025e-09)\nrcrimp_fine1 crimp_fine1 0 1meg\nvcrimp_fine2 crimp_fine2 0 PWL(1.02e-09 1.025e-09 1.03e-09 1.035e-09)\nrcrimp_fine2 crimp_fine2 0 1meg"

puts "-- each deck kind holds its chosen setting"
# Build one deck of each kind with the committed settings, and read back
# its transient line and breakpoints.
set steps_corner [crimp::config::corner typ]
set steps_ports [crimp::kit::subckt_ports [dict get [crimp::kit::files] spice] sg13g2_dfrbp_1]
set steps_desc [crimp::desc::cell sg13g2_dfrbp_1]
proc steps_deck {kind} {
    set common [crimp::deck::common sg13g2_dfrbp_1 $::steps_corner x.sp $::steps_ports]
    set desc $::steps_desc
    switch $kind {
        clock {
            set deck [crimp::flipflop::clock_deck $desc [lindex [dict get $desc arcs] 0] $::steps_corner 0.0966 0.01 $common]
        }
        reset {
            set deck [crimp::flipflop::async_deck $desc [lindex [dict get $desc arcs] 2] $::steps_corner 0.0966 0.01 $common]
        }
        capacitance {
            set deck [crimp::flipflop::capacitance_deck $desc D {CLK 0} $::steps_corner $common]
        }
        setup - hold {
            set check [lsearch -inline -index 0 [lmap check [dict get $desc checks] {
                list [lindex [split [dict get $check timing_type] _] 0] $check
            }] $kind]
            set deck [crimp::flipflop::constraint_deck $desc [lindex $check 1] rise $::steps_corner \
                0.0966 0.267 0.01 0.01 $common]
        }
    }
    return $deck
}
proc steps_holds {kind} {
    set deck [steps_deck $kind]
    set setting [dict get [crimp::deck::settings characterise] $kind]
    set step [dict get $setting step_ps]
    # a plain setting's largest step is 0.999371 of its print step
    set largest [expr {[dict exists $setting max_step_ps] ? [dict get $setting max_step_ps] : $step * 0.999371}]
    if {![regexp -line {^tran (\S+) (\S+) 0 (\S+)$} [dict get $deck text] -> print stop most]} {
        return "no transient line"
    }
    set found [list $print $most]
    set breakpoints [regexp -all -line {^vcrimp_fine} [dict get $deck text]]
    if {[dict exists $setting fine_ps]} {
        # every breakpoint lies inside a measured window, and they are fine_ps apart
        set times {}
        foreach {-> points} [regexp -all -inline -line {^vcrimp_fine[0-9]+ \S+ 0 PWL\((.*)\)$} [dict get $deck text]] {
            lappend times {*}[lmap {time level} $points {expr {$time * 1e9}}]
        }
        set spacing [expr {[lindex $times 1] - [lindex $times 0]}]
        set inside 1
        foreach time $times {
            set within 0
            foreach window [dict get $deck windows] {
                if {$time >= [lindex $window 0] - 1e-6 && $time <= [lindex $window 1] + [dict get $setting fine_ps] * 1e-3} {
                    set within 1
                }
            }
            set inside [expr {$inside && $within}]
        }
        lappend found [format %.4g [expr {$spacing * 1e3}]] $inside
        set expected [list [format %gp $step] [format %.10gp $largest] [format %.4g [dict get $setting fine_ps]] 1]
    } else {
        lappend found $breakpoints
        set expected [list [format %gp $step] [format %.10gp $largest] 0]
    }
    expr {$found eq $expected ? "holds" : "deck has $found, setting is $expected"}
}
foreach kind {clock reset capacitance setup hold} {
    check steps_${kind}_deck_holds_its_setting [list steps_holds $kind] holds
}
# A hold deck's breakpoints start where the data moves to its old level
# before the clock edge, and a setup deck's 20 ps before the clock edge
# or where the data edge starts, whichever is first
proc steps_window_start {kind edge} {
    set common [crimp::deck::common sg13g2_dfrbp_1 $::steps_corner x.sp $::steps_ports]
    dict set common STEPS [crimp::deck::uniform fine20]
    foreach check [dict get $::steps_desc checks] {
        if {[string match $kind* [dict get $check timing_type]]} {
            break
        }
    }
    set deck [crimp::flipflop::constraint_deck $::steps_desc $check $edge $::steps_corner \
        0.0966 0.267 0.01 0.01 $common]
    regexp -line {^vcrimp_fine1 \S+ 0 PWL\((\S+) } [dict get $deck text] -> first
    regexp -line {^vD D 0 PWL\((.*)\)$} [dict get $deck text] -> data
    regexp -line {^vCLK CLK 0 PWL\((.*)\)$} [dict get $deck text] -> clock
    # the corners after time 0, in ns
    set corners [lmap {time level} [lrange $data 2 end] {expr {[string trimright $time n]}}]
    set edges [lmap {time level} [lrange $clock 2 end] {expr {[string trimright $time n]}}]
    set found [format %.5f [expr {$first * 1e9}]]
    if {$kind eq "hold"} {
        set wanted [format %.5f [lindex $corners 0]]
    } else {
        set wanted [format %.5f [expr {min([lindex $corners end-1], [lindex $edges end-1] - 0.02)}]]
    }
    expr {$found eq $wanted ? "at the data's move" : "breakpoints from $found ns, data moves at $corners"}
}
foreach kind {setup hold} {
    foreach edge {rise fall} {
        check steps_${kind}_${edge}_window_starts_at_the_data {steps_window_start $kind $edge} "at the data's move"
    }
}

check steps_reference_differs_from_characterisation {
    set differ 1
    dict for {kind setting} [crimp::deck::settings reference] {
        if {[dict get $setting name] eq [dict get [crimp::deck::settings characterise] $kind name]} {
            set differ 0
        }
    }
    set differ
} 1

puts "-- pending rows with a measured error"
proc steps_library {cells} {
    set folder [scratch pending_library]
    file mkdir [file join $folder fast]
    set fd [open [file join $folder fast lib.lib] w]
    puts $fd "library (x) {"
    foreach cell $cells {
        puts $fd "  cell ($cell) {\n    area : 1;\n  }"
    }
    puts $fd "}"
    close $fd
    return $folder
}
set steps_row "crimp-lib:liberty:sg13g2_dfrbp_2/fast/present  open: missed hold of D rising by +2.0 ps against a bound of 2.0 ps"
check pending_measured_error_of_a_shipped_cell {
    llength [crimp::pending::standing $steps_row [steps_library {sg13g2_dfrbp_1 sg13g2_dfrbp_2}]]
} 1
check pending_measured_error_of_a_left_out_cell {
    llength [crimp::pending::standing $steps_row [steps_library {sg13g2_dfrbp_1}]]
} 0
check pending_measured_error_under_another_key {
    llength [crimp::pending::standing "brief:grid:constraint_points open: worst +4.5 ps against 2.0 ps" \
        [steps_library {sg13g2_dfrbp_1}]]
} 1
check pending_measured_share_against_a_bound {
    llength [crimp::pending::standing "brief:arc:other open: 6 % over its bound" [steps_library {}]]
} 1
check pending_figure_without_a_bound {
    llength [crimp::pending::standing "brief:arc:other_output_load open: Q is 4 % to 5.7 % faster" [steps_library {}]]
} 0
set steps_corner_row "crimp-lib:liberty:slow/present  open: sg13g2_dfrbp_1 missed setup of D falling by +4.0 ps against a bound of 2.0 ps"
check pending_measured_error_of_a_corner_left_out {
    llength [crimp::pending::standing $steps_corner_row [steps_library {sg13g2_dfrbp_1}]]
} 0
check pending_measured_error_of_a_corner_that_ships_a_cell {
    set folder [steps_library {sg13g2_dfrbp_1}]
    file mkdir [file join $folder slow]
    file copy [file join $folder fast lib.lib] [file join $folder slow lib.lib]
    llength [crimp::pending::standing $steps_corner_row $folder]
} 1
fails pending_two_libraries_at_a_corner {
    set folder [steps_library {sg13g2_dfrbp_1}]
    file copy [file join $folder fast lib.lib] [file join $folder fast other.lib]
    crimp::pending::shipped $folder fast
} "expected one Liberty file in *fast, found 2"
check pending_corner_folder_missing_ships_nothing {
    crimp::pending::shipped [steps_library {sg13g2_dfrbp_1}] typ
} {}

puts "-- what the library leaves out must stand on the list"
set steps_cells {sg13g2_dfrbp_1 sg13g2_dfrbp_2}
check pending_unlisted_corner {
    crimp::pending::unlisted "" [steps_library $steps_cells] $steps_cells {fast typ}
} {{the library ships no cell at typ, and no row NAME:liberty:typ/present says so}}
check pending_listed_corner {
    crimp::pending::unlisted "crimp-lib:liberty:typ/present open: left out" \
        [steps_library $steps_cells] $steps_cells {fast typ}
} {}
check pending_unlisted_cell {
    crimp::pending::unlisted "crimp-lib:liberty:sg13g2_dfrbp_1/typ/present open: left out" \
        [steps_library {sg13g2_dfrbp_1}] $steps_cells {fast}
} {{the library leaves sg13g2_dfrbp_2 out at fast, and no row NAME:liberty:sg13g2_dfrbp_2/fast/present says so}}
check pending_listed_cell {
    crimp::pending::unlisted "crimp-lib:liberty:sg13g2_dfrbp_2/fast/present open: left out" \
        [steps_library {sg13g2_dfrbp_1}] $steps_cells {fast}
} {}
fails pending_unlisted_without_a_library_folder {
    crimp::pending::unlisted "" [file join $crimp::test::root build test no_library] $steps_cells {fast}
} "no library folder *no_library"
check pending_committed_list_and_library {
    expr {[crimp::pending::check [file join $crimp::test::root signoff pending]] > 0}
} 1

check pending_measured_error_without_a_library {
    llength [crimp::pending::standing $steps_row [file join $crimp::test::root build test no_library]]
} 1
