# Liberty writer tests

# Kit header conventions as crimp::kit::header gives them
set header {
    input_threshold_pct_rise 50 input_threshold_pct_fall 50
    output_threshold_pct_rise 50 output_threshold_pct_fall 50
    slew_lower_threshold_pct_rise 20 slew_lower_threshold_pct_fall 20
    slew_upper_threshold_pct_rise 80 slew_upper_threshold_pct_fall 80
    slew_derate_from_library 1 time_unit 1ns voltage_unit 1V current_unit 1uA
    leakage_power_unit 1pW pulling_resistance_unit 1kohm capacitive_load_unit {1 pf}
    delay_model table_lookup
}
set slow {name slow process ss vdd 0.9 temp 125 section mos_ss}

# The fixture holds synthetic slow-corner tables in which every entry differs
set results [crimp::liberty::read_results [case liberty_complete.json]]
set desc [crimp::desc::cell sg13g2_dfrbp_1]
set comment "Command: liberty.test. Commit: 1234abc."

# Pick groups, attributes and tables with the project's Liberty reader
proc liberty_child {node type {arguments ""}} {
    set found {}
    foreach child [crimp::libparse::children $node $type] {
        if {$arguments eq "" || [dict get $child args] eq $arguments} {
            lappend found $child
        }
    }
    if {[llength $found] != 1} {
        error "[llength $found] $type groups named ($arguments)"
    }
    return [lindex $found 0]
}

proc liberty_attribute {node name} {
    if {![dict exists $node attributes $name]} {
        error "no attribute $name"
    }
    return [dict get $node attributes $name]
}

proc liberty_cell {text cell} {
    return [liberty_child [crimp::libparse::group $text] cell $cell]
}

proc liberty_pin {text cell pin} {
    return [liberty_child [liberty_cell $text $cell] pin $pin]
}

proc liberty_timing {text cell pin related type} {
    set found {}
    foreach timing [crimp::libparse::children [liberty_pin $text $cell $pin] timing] {
        if {[liberty_attribute $timing related_pin] eq $related
                && [liberty_attribute $timing timing_type] eq $type} {
            lappend found $timing
        }
    }
    if {[llength $found] != 1} {
        error "[llength $found] timing groups $related to $pin $type"
    }
    return [lindex $found 0]
}

proc liberty_table {timing name} {
    set table [liberty_child $timing $name]
    set complex [dict get $table complex]
    return [dict create \
        index_1 [crimp::libparse::numbers [lindex [dict get $complex index_1] 0] $name] \
        index_2 [crimp::libparse::numbers [lindex [dict get $complex index_2] 0] $name] \
        values [lmap row [dict get $complex values] {crimp::libparse::numbers $row $name}]]
}

# Write the fixture library into a scratch file
proc liberty_file {folder text} {
    set path [file join $folder sg13g2_crimp.lib]
    set fd [open $path w]
    puts -nonewline $fd $text
    close $fd
    return $path
}

set text [crimp::liberty::text $header $slow [list [list $desc $results]] $comment]
set folder [scratch liberty]
set path [liberty_file $folder $text]

puts "-- library names"
check "library name at slow" {crimp::liberty::library_name [crimp::config::corner slow]} sg13g2_crimp_slow_0p90V_125C
check "library name at typ" {crimp::liberty::library_name [crimp::config::corner typ]} sg13g2_crimp_typ_1p20V_25C
check "library name at fast" {crimp::liberty::library_name [crimp::config::corner fast]} sg13g2_crimp_fast_1p32V_m40C
fails "library name without vdd" {crimp::liberty::library_name {name typ temp 25}} "corner has no vdd*"
fails "library name with a garbled temp" {crimp::liberty::library_name {name typ vdd 1.2 temp hot}} "*non-numeric*"

puts "-- numbers"
check "six significant digits" {crimp::liberty::number 0.12345678} 0.123457
check "negative zero written as zero" {crimp::liberty::number -0.0000000} 0
fails "garbled number" {crimp::liberty::number 0.1x} "not a number*"

puts "-- readers"
check "whole library read back, every pin and timing group" {
    set library [crimp::libparse::group $text]
    set cell [liberty_child $library cell sg13g2_dfrbp_1]
    set found {}
    foreach pin [crimp::libparse::children $cell pin] {
        set arcs [lmap timing [crimp::libparse::children $pin timing] {
            list [liberty_attribute $timing related_pin] [liberty_attribute $timing timing_type]
        }]
        lappend found [dict get $pin args] [lsort $arcs]
    }
    set found
} {CLK {} D {{CLK hold_rising} {CLK setup_rising}} RESET_B {} Q {{CLK rising_edge} {RESET_B clear}} Q_N {{CLK rising_edge} {RESET_B preset}}}
check "library is named after its corner" {
    dict get [crimp::libparse::group $text] args
} sg13g2_crimp_slow_0p90V_125C

puts "-- table placement"
# Row 5 is slew 1.263 ns and column 2 is load 0.0234 pF, so a transposed table shows
check "cell_rise of CLK to Q at slew 1.263, load 0.0234" {
    set table [liberty_table [liberty_timing $text sg13g2_dfrbp_1 Q CLK rising_edge] cell_rise]
    list [lindex [dict get $table index_1] 5] [lindex [dict get $table index_2] 2] \
        [lindex [dict get $table values] 5 2]
} {1.263 0.0234 0.776409}
# Row 4 is constrained 1.263 ns and column 1 is related 0.0966 ns, whose mirror holds -6.7e-05
check "fall_constraint of D setup at constrained 1.263, related 0.0966" {
    set table [liberty_table [liberty_timing $text sg13g2_dfrbp_1 D CLK setup_rising] fall_constraint]
    list [lindex [dict get $table index_1] 4] [lindex [dict get $table index_2] 1] \
        [lindex [dict get $table values] 4 1] [lindex [dict get $table values] 1 4]
} {1.263 0.0966 0.571664 -6.7e-05}
check "constraint index_1 follows the constrained pin" {
    set moved $results
    dict set moved index related {0.02 0.1 0.3 0.6 1.3 2.6}
    set moved_text [crimp::liberty::text $header $slow [list [list $desc $moved]] $comment]
    set table [liberty_table [liberty_timing $moved_text sg13g2_dfrbp_1 D CLK hold_rising] rise_constraint]
    list [dict get $table index_1] [dict get $table index_2]
} {{0.0186 0.0966 0.267 0.51636 1.263 2.5074} {0.02 0.1 0.3 0.6 1.3 2.6}}
check "clear arc carries only its fall tables" {
    set timing [liberty_timing $text sg13g2_dfrbp_1 Q RESET_B clear]
    lmap table [dict get $timing groups] {dict get $table type}
} {cell_fall fall_transition}
check "delay arc has timing_sense, constraint arc has none" {
    list [liberty_attribute [liberty_timing $text sg13g2_dfrbp_1 Q_N RESET_B preset] timing_sense] \
        [dict exists [liberty_timing $text sg13g2_dfrbp_1 D CLK hold_rising] attributes timing_sense]
} {negative_unate 0}
check "results without constraint arcs write the delay arcs" {
    set delays $results
    dict set delays arcs [lrange [dict get $results arcs] 0 3]
    set delay_text [crimp::liberty::text $header $slow [list [list $desc $delays]] $comment]
    list [llength [crimp::libparse::children [liberty_pin $delay_text sg13g2_dfrbp_1 D] timing]] \
        [llength [crimp::libparse::children [liberty_pin $delay_text sg13g2_dfrbp_1 Q] timing]] \
        [string match *constraint_template* $delay_text]
} {0 2 0}

puts "-- pins"
check "pins in description order" {
    lmap pin [crimp::libparse::children [liberty_cell $text sg13g2_dfrbp_1] pin] {dict get $pin args}
} {CLK D RESET_B Q Q_N}
check "clock pin marked, data pin not" {
    list [liberty_attribute [liberty_pin $text sg13g2_dfrbp_1 CLK] clock] \
        [dict exists [liberty_pin $text sg13g2_dfrbp_1 D] attributes clock]
} {true 0}
check "capacitance is rise when rise is larger (CLK)" {
    liberty_attribute [liberty_pin $text sg13g2_dfrbp_1 CLK] capacitance
} 0.00312
check "capacitance is fall when fall is larger (D)" {
    liberty_attribute [liberty_pin $text sg13g2_dfrbp_1 D] capacitance
} 0.00168
check "max_transition is the last slew index on every pin" {
    lsort -unique [lmap pin {CLK D RESET_B Q Q_N} {
        liberty_attribute [liberty_pin $text sg13g2_dfrbp_1 $pin] max_transition
    }]
} 2.5074
check "function and power pins of Q_N" {
    set pin [liberty_pin $text sg13g2_dfrbp_1 Q_N]
    lmap name {function related_power_pin related_ground_pin} {liberty_attribute $pin $name}
} {IQN VDD VSS}
check "ff group from the description" {
    set ff [liberty_child [liberty_cell $text sg13g2_dfrbp_1] ff {IQ IQN}]
    lmap name {clocked_on next_state clear} {liberty_attribute $ff $name}
} {CLK D !RESET_B}
check "latch group from the description" {
    set latch $desc
    dict set latch storage {type latch state IQ state_n IQN enable !GATE_N data_in D clear !RESET_B}
    crimp::liberty::storage $latch
} [list "latch (IQ,IQN) \{" {  enable : "!GATE_N";} {  data_in : "D";} {  clear : "!RESET_B";} "\}"]

puts "-- max_capacitance"
near "crossing off the grid" {crimp::liberty::crossing {0.1 0.2 0.4} {1.0 2.0 3.0} 1.5} 0.15 1e-12
near "crossing in the last interval" {
    crimp::liberty::crossing {0.001 0.0234 0.039 0.0648} {0.1 0.6 1.0 1.6} 1.3
} 0.0519 1e-12
check "crossing on a grid point" {crimp::liberty::crossing {0.1 0.2 0.4} {1.0 2.0 3.0} 2.0} 0.2
near "last value just past the limit" {
    crimp::liberty::crossing {0.1 0.2 0.4} {1.0 2.0 3.0001} 3.0
} 0.399980002 1e-9
near "last value just short of the limit extrapolates" {
    crimp::liberty::crossing {0.1 0.2 0.4} {1.0 2.0 2.9999} 3.0
} 0.400020002 1e-9
check "flat last interval never reaches the limit" {crimp::liberty::crossing {0.1 0.2 0.4} {1.0 2.0 2.0} 3.0} ""
check "falling row never reaches the limit" {crimp::liberty::crossing {0.1 0.2 0.4} {3.0 2.0 1.0} 4.0} ""
fails "first value just past the limit leaves no load" {
    crimp::liberty::crossing {0.1 0.2 0.4} {3.000001 4.0 5.0} 3.0
} "transition 3 ns at the first load 0.1 pF already exceeds max_transition 3 ns"
check "first value at the limit gives the first load" {crimp::liberty::crossing {0.1 0.2 0.4} {3.0 4.0 5.0} 3.0} 0.1
fails "crossing with a missing value" {crimp::liberty::crossing {0.1 0.2 0.4} {1.0 2.0} 1.5} "crossing needs*2 values"
fails "crossing with a garbled value" {crimp::liberty::crossing {0.1 0.2 0.4} {1.0 two 3.0} 1.5} "not a number*two*"
check "envelope takes the larger row in both orders" {
    list [crimp::liberty::envelope {{1 5 2} {3 4 6}}] [crimp::liberty::envelope {{3 4 6} {1 5 2}}]
} {{3 5 6} {3 5 6}}
fails "envelope of rows of unequal length" {crimp::liberty::envelope {{1 5 2} {3 4}}} "rows of unequal length*"
# Last row of Q rise_transition: 1.71144 at 0.18 pF and 2.79146 at 0.3 pF
# 0.18 + (2.5074 - 1.71144) / (2.79146 - 1.71144) * 0.12 = 0.2684384
near "Q limited by max_transition" {crimp::liberty::max_capacitance $results Q} 0.2684384 1e-6
check "Q max_capacitance as written" {
    liberty_attribute [liberty_pin $text sg13g2_dfrbp_1 Q] max_capacitance
} 0.268438
check "Q_N never reaches max_transition and keeps the kit value" {
    liberty_attribute [liberty_pin $text sg13g2_dfrbp_1 Q_N] max_capacitance
} 0.3
check "kit value below the crossing wins" {
    set lower $results
    dict set lower max_capacitance Q 0.25
    crimp::liberty::max_capacitance $lower Q
} 0.25
check "limiting row found first or last among the rows" {
    set reversed $results
    set arc [lindex [dict get $results arcs] 0]
    dict set arc tables rise_transition [lreverse [dict get $arc tables rise_transition]]
    dict set reversed arcs [lreplace [dict get $results arcs] 0 0 $arc]
    expr {[crimp::liberty::max_capacitance $reversed Q] == [crimp::liberty::max_capacitance $results Q]}
} 1
# Q_N rise_transition at the last slew and first load set just past max_transition 2.5074 ns
set over_results $results
set over_arcs {}
foreach arc [dict get $results arcs] {
    if {[dict get $arc pin] eq "Q_N" && [dict exists $arc tables rise_transition]} {
        set rows [dict get $arc tables rise_transition]
        lset rows end 0 2.5075
        dict set arc tables rise_transition $rows
    }
    lappend over_arcs $arc
}
dict set over_results arcs $over_arcs
check "output past max_transition at its first load is named" {
    crimp::liberty::over_limit $desc $over_results
} {{Q_N: transition 2.5075 ns at the first load 0.001 pF already exceeds max_transition 2.5074 ns}}
check "output at max_transition at its first load keeps that load" {
    set at_results $over_results
    set at_arcs [lmap arc [dict get $over_results arcs] {
        if {[dict exists $arc tables rise_transition] && [dict get $arc pin] eq "Q_N"} {
            set rows [dict get $arc tables rise_transition]
            lset rows end 0 2.5074
            dict set arc tables rise_transition $rows
        }
        set arc
    }]
    dict set at_results arcs $at_arcs
    list [crimp::liberty::over_limit $desc $at_results] [crimp::liberty::max_capacitance $at_results Q_N]
} {{} 0.001}
check "writer leaves out a cell past max_transition at its first load" {
    set over_folder [scratch liberty_over]
    set fd [open [file join $over_folder sg13g2_dfrbp_1.json] w]
    puts $fd [crimp::characterise::to_json [dict merge {command test commit 1234abc counts {} runs 0 added {}} $over_results]]
    close $fd
    catch {crimp::liberty::write $header $slow $over_folder [file join $over_folder lib] {} $comment} message
    set message
} "no complete cell in [file join [file normalize $crimp::test::root] build test liberty_over] (void: sg13g2_dfrbp_1)"

fails "output without a kit max_capacitance" {
    set missing $results
    dict set missing max_capacitance {Q 0.3}
    crimp::liberty::max_capacitance $missing Q_N
} "*no max_capacitance for Q_N"

puts "-- refused inputs"
fails "header without time_unit" {
    crimp::liberty::text [dict remove $header time_unit] $slow [list [list $desc $results]] $comment
} "kit header has no time_unit"
fails "results of another corner" {
    crimp::liberty::text $header {name typ process tt vdd 1.2 temp 25} [list [list $desc $results]] $comment
} "results of sg13g2_dfrbp_1 are for corner slow, not typ"
fails "void results given to the writer" {
    crimp::liberty::text $header $slow [list [list $desc [dict replace $results status void void {{no Q edge}}]]] $comment
} "sg13g2_dfrbp_1 is void at slow: no Q edge"
fails "input without capacitance" {
    set missing $results
    dict unset missing capacitance D
    crimp::liberty::text $header $slow [list [list $desc $missing]] $comment
} "*no rise capacitance for input D"
fails "table with a row short" {
    set short $results
    set arc [lindex [dict get $results arcs] 0]
    dict set arc tables cell_fall [lrange [dict get $arc tables cell_fall] 0 end-1]
    dict set short arcs [lreplace [dict get $results arcs] 0 0 $arc]
    crimp::liberty::text $header $slow [list [list $desc $short]] $comment
} "*cell_fall has 6 rows for 7 index_1 values"
fails "table with a garbled entry" {
    set garbled $results
    set arc [lindex [dict get $results arcs] 4]
    dict set arc tables rise_constraint [lreplace [dict get $arc tables rise_constraint] 2 2 {0.1 0.2 NaN? 0.4 0.5 0.6}]
    dict set garbled arcs [lreplace [dict get $results arcs] 4 4 $arc]
    crimp::liberty::text $header $slow [list [list $desc $garbled]] $comment
} "not a number*NaN?*"
fails "misnamed table" {
    set misnamed $results
    set arc [lindex [dict get $results arcs] 1]
    dict set arc tables {cell_fal {{1}}}
    dict set misnamed arcs [lreplace [dict get $results arcs] 1 1 $arc]
    crimp::liberty::text $header $slow [list [list $desc $misnamed]] $comment
} "*RESET_B to Q (clear) mixes or misnames tables: cell_fal"
fails "arc on a pin the description lacks" {
    set stranger $results
    set arc [lindex [dict get $results arcs] 0]
    dict set arc pin Z
    dict set stranger arcs [lreplace [dict get $results arcs] 0 0 $arc]
    crimp::liberty::text $header $slow [list [list $desc $stranger]] $comment
} "*name pin Z, which the description lacks"
fails "arc that the description lacks" {
    set stranger $results
    set arc [lindex [dict get $results arcs] 4]
    dict set arc timing_type setup_falling
    dict set stranger arcs [lreplace [dict get $results arcs] 4 4 $arc]
    crimp::liberty::text $header $slow [list [list $desc $stranger]] $comment
} "*hold arc CLK to D (setup_falling), which the description lacks"
fails "slew index that does not rise" {
    set unsorted $results
    dict set unsorted index slew {0.0186 0.174 0.0966 0.3294 0.6408 1.263 2.5074}
    crimp::liberty::text $header $slow [list [list $desc $unsorted]] $comment
} "*slew index that does not rise*"

puts "-- results folders"
set folder [scratch liberty_folder]
file copy [case liberty_complete.json] [file join $folder sg13g2_dfrbp_1.json]
file copy [case liberty_void.json] [file join $folder sg13g2_dfrbpq_1.json]
set outdir [file join $folder lib]
check "void cell skipped and reported" {
    set written [crimp::liberty::write $header $slow $folder $outdir {} $comment]
    list [file tail [dict get $written file]] [dict get $written written] \
        [dict keys [dict get $written skipped]] [llength [dict get $written skipped sg13g2_dfrbpq_1]]
} {sg13g2_crimp_slow_0p90V_125C.lib sg13g2_dfrbp_1 sg13g2_dfrbpq_1 2}
check "void cell absent from the written file" {
    set fd [open [file join $outdir sg13g2_crimp_slow_0p90V_125C.lib]]
    set written_text [read $fd]
    close $fd
    list [string match *sg13g2_dfrbpq_1* $written_text] [string match *sg13g2_dfrbp_1* $written_text]
} {0 1}
check "comment names the command and both commits" {
    liberty_attribute [crimp::libparse::group $written_text] comment
} "Command: liberty.test. Commit: 1234abc. Results commit: 0f3c2a1."
fails "only void cells" {
    crimp::liberty::write $header $slow $folder $outdir sg13g2_dfrbpq_1 $comment
} "no complete cell in * (void: sg13g2_dfrbpq_1)"
fails "requested cell without results" {
    crimp::liberty::write $header $slow $folder $outdir sg13g2_dlhq_1 $comment
} "cannot read results *sg13g2_dlhq_1.json"
fails "garbled results JSON" {
    set garbled_folder [scratch liberty_garbled]
    file copy [case liberty_garbled.json] [file join $garbled_folder sg13g2_dfrbp_1.json]
    crimp::liberty::write $header $slow $garbled_folder $outdir {} $comment
} "*sg13g2_dfrbp_1.json is not valid JSON: *"
fails "results file named for another cell" {
    set renamed [scratch liberty_renamed]
    file copy [case liberty_complete.json] [file join $renamed sg13g2_dfrbp_2.json]
    crimp::liberty::write $header $slow $renamed $outdir {} $comment
} "*sg13g2_dfrbp_2.json holds results of sg13g2_dfrbp_1"
fails "results without status" {
    set bare [scratch liberty_bare]
    set fd [open [file join $bare sg13g2_dfrbp_1.json] w]
    puts $fd {{"cell": "sg13g2_dfrbp_1", "corner": "slow"}}
    close $fd
    crimp::liberty::read_results [file join $bare sg13g2_dfrbp_1.json]
} "*sg13g2_dfrbp_1.json has no status"
fails "results that are not an object" {
    set fd [open [file join $bare list.json] w]
    puts $fd {[1, 2, 3]}
    close $fd
    crimp::liberty::read_results [file join $bare list.json]
} "*list.json has no cell"
check "commit is a short hash or uncommitted" {
    regexp {^([0-9a-f]{7,}( \(with uncommitted changes\))?|uncommitted)$} [crimp::liberty::commit]
} 1

proc commit_of_scratch_tree {change} {
    set tree [scratch commit_tree]
    exec git -C $tree init -q
    set fd [open [file join $tree file.txt] w]
    puts $fd one
    close $fd
    exec git -C $tree add file.txt
    exec git -C $tree -c user.name=crimp -c user.email=crimp@localhost commit -q -m one
    if {$change} {
        set fd [open [file join $tree file.txt] w]
        puts $fd two
        close $fd
    }
    set saved $crimp::characterise::root
    set crimp::characterise::root $tree
    try {
        return [regsub {^[0-9a-f]{7,}} [crimp::characterise::commit] HASH]
    } finally {
        set crimp::characterise::root $saved
    }
}
check "report commit of a clean tree" {commit_of_scratch_tree 0} HASH
check "report commit of a changed tree says so" {commit_of_scratch_tree 1} "HASH (with uncommitted changes)"
check "report commit taken at the start of a run" {
    set tree [scratch commit_start]
    exec git -C $tree init -q
    set fd [open [file join $tree file.txt] w]
    puts $fd one
    close $fd
    exec git -C $tree add file.txt
    exec git -C $tree -c user.name=crimp -c user.email=crimp@localhost commit -q -m one
    set saved $crimp::characterise::root
    set crimp::characterise::root $tree
    try {
        set first [crimp::characterise::start_commit]
        set fd [open [file join $tree file.txt] w]
        puts $fd two
        close $fd
        set later [crimp::characterise::commit]
        set crimp::characterise::started ""
        list [expr {$first eq $later}] [string match "*(with uncommitted changes)" [crimp::characterise::commit]]
    } finally {
        set crimp::characterise::started ""
        set crimp::characterise::root $saved
    }
} {1 1}

# Run write_corner in a child interpreter whose kit reader is a stand-in
check "write_corner reads build/results under the project root" {
    set project [scratch liberty_project]
    file mkdir [file join $project build results slow]
    file copy [case liberty_complete.json] [file join $project build results slow sg13g2_dfrbp_1.json]
    file copy [case liberty_void.json] [file join $project build results slow sg13g2_dfrbpq_1.json]
    set child [interp create]
    $child eval [list set auto_path $auto_path]
    foreach name {config desc liberty} {
        $child eval [list source [file join $crimp::test::root lib crimp $name.tcl]]
    }
    $child eval [list namespace eval crimp::kit [list proc files {} {return {liberty_typ kit.lib}}]]
    $child eval [list namespace eval crimp::kit [list proc header {path} [list return $header]]]
    $child eval [list set crimp::liberty::root $project]
    set written [$child eval [list crimp::liberty::write_corner slow [file join $project lib]]]
    interp delete $child
    list [file tail [dict get $written file]] [dict get $written written] [dict keys [dict get $written skipped]]
} {sg13g2_crimp_slow_0p90V_125C.lib sg13g2_dfrbp_1 sg13g2_dfrbpq_1}

puts "-- planted fault"
set fault_dir [scratch liberty_fault]
set patch_file [file join $crimp::test::root tests faults clk_q_rise_fall.patch]
file mkdir [file join $fault_dir lib crimp]
file copy [file join $crimp::test::root lib crimp liberty.tcl] [file join $fault_dir lib crimp liberty.tcl]
check "fault patch applies cleanly" {
    set dry_run [exec patch -p1 --dry-run -d $fault_dir -i $patch_file]
    exec patch -p1 --quiet -d $fault_dir -i $patch_file
    list $dry_run [file exists [file join $fault_dir lib crimp liberty.tcl.rej]]
} {{checking file lib/crimp/liberty.tcl} 0}

# Write the fixture with the patched writer in a child interpreter
proc liberty_fault_text {fault_dir args} {
    set child [interp create]
    $child eval [list set auto_path $::auto_path]
    $child eval [list source [file join $fault_dir lib crimp liberty.tcl]]
    set result [$child eval [list crimp::liberty::text {*}$args]]
    interp delete $child
    return $result
}

# Give the line range of the timing group of a related pin under a pin
proc liberty_timing_lines {lines pin related} {
    set start [lsearch -exact $lines "    pin ($pin) \{"]
    while {[set start [lsearch -exact -start $start $lines "      timing () \{"]] >= 0} {
        if {[lindex $lines $start+1] eq "        related_pin : \"$related\";"} {
            return [list $start [lsearch -exact -start $start $lines "      \}"]]
        }
        incr start
    }
    error "no timing group $related to $pin"
}

set faulty [liberty_fault_text $fault_dir $header $slow [list [list $desc $results]] $comment]
check "patched writer exchanges rise and fall of CLK to Q" {
    set clean_timing [liberty_timing $text sg13g2_dfrbp_1 Q CLK rising_edge]
    set faulty_timing [liberty_timing $faulty sg13g2_dfrbp_1 Q CLK rising_edge]
    lmap {written measured} {cell_rise cell_fall cell_fall cell_rise rise_transition fall_transition
            fall_transition rise_transition} {
        expr {[dict get [liberty_table $faulty_timing $written] values]
            eq [dict get [liberty_table $clean_timing $measured] values]}
    }
} {1 1 1 1}
check "patched output differs only inside the CLK to Q arc of Q" {
    set clean_lines [split $text \n]
    set faulty_lines [split $faulty \n]
    lassign [liberty_timing_lines $clean_lines Q CLK] first last
    set outside {}
    set inside 0
    foreach clean_line $clean_lines faulty_line $faulty_lines number [lsearch -all $clean_lines *] {
        if {$clean_line ne $faulty_line} {
            if {$number >= $first && $number <= $last} {
                incr inside
            } else {
                lappend outside $number
            }
        }
    }
    list [expr {$inside > 0}] $outside
} {1 {}}
check "patched writer leaves another cell alone" {
    set other_desc [dict replace $desc name sg13g2_dfrbp_2]
    set other_results [dict replace $results cell sg13g2_dfrbp_2]
    set cells [list [list $other_desc $other_results]]
    expr {[liberty_fault_text $fault_dir $header $slow $cells $comment]
        eq [crimp::liberty::text $header $slow $cells $comment]}
} 1
