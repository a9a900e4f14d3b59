# Descriptions against the kit

set variants [scratch desc_variants]

# Write a changed copy of a description (sg13g2_dfrbp_1 unless named) and load it
#   drop: a pattern of whole lines to leave out as well
proc description_variant {name map {cell sg13g2_dfrbp_1} {drop ""}} {
    set fd [open [crimp::desc::path $cell]]
    set text [read $fd]
    close $fd
    set changed [string map $map $text]
    if {$drop ne ""} {
        set changed [join [lmap line [split $changed \n] {
            if {[regexp $drop $line]} continue
            set line
        }] \n]
    }
    if {$changed eq $text} {
        error "description_variant $name: $map changed nothing"
    }
    set path [file join $::variants $name.tcl]
    set fd [open $path w]
    puts -nonewline $fd $changed
    close $fd
    return [crimp::desc::load $path]
}

puts "-- sg13g2_dfrbp_1 as committed"
check desc_dfrbp_1_agrees {crimp::kit::compare_description [crimp::desc::cell sg13g2_dfrbp_1]} {}
check desc_dfrbp_1_agrees_with_fast_library {
    crimp::kit::compare_description [crimp::desc::cell sg13g2_dfrbp_1] [dict get [crimp::kit::files] liberty_fast]
} {}

foreach cell {sg13g2_dfrbp_2 sg13g2_dfrbpq_1} {
    puts "-- $cell as committed"
    check desc_${cell}_agrees {crimp::kit::compare_description [crimp::desc::cell $cell]} {}
    check desc_${cell}_agrees_with_fast_library {
        crimp::kit::compare_description [crimp::desc::cell $cell] [dict get [crimp::kit::files] liberty_fast]
    } {}
}

puts "-- changed copies"
check desc_dfrbp_2_arc_dropped {
    crimp::kit::compare_description [description_variant dfrbp_2_arc_dropped \
        [list "arc Q_N RESET_B preset negative_unate -deck reset -sides {CLK {0 1}}\n" ""] sg13g2_dfrbp_2]
} {{kit arc RESET_B to Q_N (preset) is not in the description}}
check desc_dfrbpq_1_arc_dropped {
    crimp::kit::compare_description [description_variant dfrbpq_1_arc_dropped \
        [list "arc Q CLK rising_edge non_unate -deck clk_to_q\n" ""] sg13g2_dfrbpq_1]
} {{kit arc CLK to Q (rising_edge) is not in the description}}
check desc_dfrbpq_1_with_q_n {
    crimp::kit::compare_description [description_variant dfrbpq_1_with_q_n \
        [list "pin Q output -function IQ\n" "pin Q output -function IQ\npin Q_N output -function IQN\n"] \
        sg13g2_dfrbpq_1]
} {{pin Q_N is not in the kit Liberty} {pin Q_N is not a port of the kit Verilog module} {pin Q_N is not a port of the kit subcircuit}}
check desc_arc_dropped {
    crimp::kit::compare_description [description_variant arc_dropped \
        [list "arc Q_N CLK rising_edge non_unate -deck clk_to_q\n" ""]]
} {{kit arc CLK to Q_N (rising_edge) is not in the description}}
check desc_check_dropped {
    crimp::kit::compare_description [description_variant check_dropped \
        [list "check D CLK hold_rising\n" ""] sg13g2_dfrbp_1 {-table \{[a-z]+ hold_rising }]
} {{kit arc CLK to D (hold_rising) is not in the description}}
check desc_recovery_not_deferred {
    crimp::kit::compare_description [description_variant recovery_not_deferred \
        [list "defer recovery_rising " "defer "]]
} {{kit arc CLK to RESET_B (recovery_rising) is not in the description}}
check desc_extra_arc {
    crimp::kit::compare_description [description_variant extra_arc \
        [list "# data against the clock\n" "arc Q D combinational positive_unate -deck comb\n"]]
} {{arc D to Q (combinational) is not in the kit Liberty}}
check desc_wrong_sense {
    crimp::kit::compare_description [description_variant wrong_sense \
        [list "arc Q RESET_B clear positive_unate" "arc Q RESET_B clear negative_unate"]]
} {{arc RESET_B to Q (clear) is negative_unate in the description but positive_unate in the kit Liberty}}
check desc_when_added {
    crimp::kit::compare_description [description_variant when_added \
        [list "arc Q_N CLK rising_edge non_unate -deck clk_to_q" \
            "arc Q_N CLK rising_edge non_unate -deck clk_to_q -when D"]]
} {{arc CLK to Q_N (rising_edge) is non_unate when "D" in the description but non_unate in the kit Liberty}}
check desc_check_with_a_sense {
    set variant [crimp::desc::cell sg13g2_dfrbp_1]
    set checks [dict get $variant checks]
    lset checks 1 [dict replace [lindex $checks 1] timing_sense positive_unate]
    crimp::kit::compare_description [dict replace $variant checks $checks]
} {{arc CLK to D (hold_rising) is positive_unate in the description but no timing_sense in the kit Liberty}}

puts "-- measured edge against the output"
# Build a reset deck of an arc from a changed copy, giving the error
proc description_deck {name map} {
    if {$name eq "committed"} {
        set desc [crimp::desc::cell sg13g2_dfrbp_1]
    } else {
        set desc [description_variant $name $map]
    }
    set corner [crimp::config::corner typ]
    foreach arc [dict get $desc arcs] {
        if {[dict get $arc related_pin] eq "RESET_B" && [dict get $arc pin] eq "Q"} {
            return [crimp::flipflop::async_deck $desc $arc $corner 0.0966 0.0234 \
                [dict create CELL x CORNER typ SECTION mos_tt TEMP 25 VDD 1.2 NETLIST x.sp STEPS [crimp::deck::settings characterise] INSTANCE x]]
        }
    }
}
check desc_committed_reset_deck_builds {
    dict get [description_deck committed {}] phases
} {{edge fall state {CLK 0}} {edge fall state {CLK 1}}}
fails desc_reset_with_wrong_sense {
    description_deck reset_sense {"arc Q RESET_B clear positive_unate" "arc Q RESET_B clear negative_unate"}
} "sg13g2_dfrbp_1 arc RESET_B to Q is negative_unate, but Q falls when RESET_B falls, so it is positive_unate"
fails desc_reset_measured_on_the_wrong_edge {
    description_deck reset_edge {"arc Q RESET_B clear positive_unate" "arc Q RESET_B preset positive_unate"}
} "sg13g2_dfrbp_1 arc RESET_B to Q is preset, so Q would be measured on its rise edge, but a clear makes Q fall"
fails desc_clock_arc_on_the_falling_edge {
    set desc [description_variant clock_falling \
        [list "arc Q CLK rising_edge non_unate" "arc Q CLK falling_edge non_unate"]]
    crimp::flipflop::clock_deck $desc [lindex [dict get $desc arcs] 0] [crimp::config::corner typ] 0.0966 0.0234 \
        [dict create CELL x CORNER typ SECTION mos_tt TEMP 25 VDD 1.2 NETLIST x.sp STEPS [crimp::deck::settings characterise] INSTANCE x]
} "sg13g2_dfrbp_1 arc CLK to Q is falling_edge, but the clock captures on its rise edge"

check desc_wrong_direction {
    crimp::kit::compare_description [description_variant wrong_direction \
        [list "pin Q_N output -function IQN" "pin Q_N input" \
            "capacitance RESET_B" "capacitance Q_N {Q 0}\ncapacitance RESET_B"]]
} {{pin Q_N is input in the description but output in the kit Liberty} {pin Q_N has function "" in the description but "IQN" in the kit Liberty} {pin Q_N is input in the description but output in the kit Verilog}}
check desc_wrong_function {
    crimp::kit::compare_description [description_variant wrong_function \
        [list "pin Q output -function IQ\n" "pin Q output -function IQN\n"]]
} {{pin Q has function "IQN" in the description but "IQ" in the kit Liberty}}
check desc_clock_flag_missing {
    crimp::kit::compare_description [description_variant clock_flag_missing \
        [list "pin CLK input -clock" "pin CLK input"]]
} {{pin CLK is a clock in the kit Liberty}}
check desc_wrong_storage {
    crimp::kit::compare_description [description_variant wrong_storage \
        [list "-clear !RESET_B" "-preset !RESET_B"]]
} {{storage clear is "" in the description but "!RESET_B" in the kit Liberty} {storage preset is "!RESET_B" in the description but "" in the kit Liberty}}
check desc_extra_pin {
    crimp::kit::compare_description [description_variant extra_pin \
        [list "pin D input\n" "pin D input\npin SCE input\n" \
            "capacitance RESET_B" "capacitance SCE {CLK 0}\ncapacitance RESET_B"]]
} {{pin SCE is not in the kit Liberty} {pin SCE is not a port of the kit Verilog module} {pin SCE is not a port of the kit subcircuit}}
check desc_pin_dropped {
    crimp::kit::compare_description [description_variant pin_dropped \
        [list "pin Q_N output -function IQN\n" "" \
            "arc Q_N CLK rising_edge non_unate -deck clk_to_q\n" "" \
            "arc Q_N RESET_B preset negative_unate -deck reset -sides {CLK {0 1}}\n" ""]]
} {{kit Liberty pin Q_N is not in the description} {Verilog port Q_N is not in the description} {SPICE port Q_N is not in the description} {kit arc CLK to Q_N (rising_edge) is not in the description} {kit arc RESET_B to Q_N (preset) is not in the description}}

puts "-- missing or garbled input"
fails desc_without_pins {crimp::kit::compare_description {name sg13g2_dfrbp_1}} "description has no pins"
fails desc_unknown_cell {
    crimp::kit::compare_description [description_variant unknown_cell \
        [list "cell sg13g2_dfrbp_1 flipflop" "cell sg13g2_nocell_1 flipflop"]]
} "*has no cell sg13g2_nocell_1"
fails desc_missing_library {
    crimp::kit::compare_description [crimp::desc::cell sg13g2_dfrbp_1] [file join $variants absent.lib]
} "cannot read Liberty file *absent.lib"

fails desc_text_that_does_not_load {
    crimp::desc::parse "cell sg13g2_dfrbp_1 flipflop\ngrid constrained {-0.5} \"round 1\" -table {slow setup_rising D fall} -round 1\n" \
        [file join $variants negative.tcl]
} "*negative.tcl: grid point -0.5 on constrained is not a positive number"
check desc_text_as_its_file {
    set path [crimp::desc::path sg13g2_dfrbp_1]
    set fd [open $path]
    set text [read $fd]
    close $fd
    expr {[crimp::desc::parse $text $path] eq [crimp::desc::load $path]}
} 1

puts "-- cells with a description"
check desc_names {crimp::desc::names} {sg13g2_dfrbp_1 sg13g2_dfrbp_2 sg13g2_dfrbpq_1}
