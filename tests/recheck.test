# Setup and hold recheck of the written Liberty

namespace eval recheck {
    variable root $crimp::test::root
    variable cell sg13g2_dfrbp_1
    # CI characterises the sample afresh at one corner alone (.ci/run)
    variable corner $crimp::test::sample_corner
    variable liberty [file join $root build lib $corner \
        [crimp::liberty::library_name [crimp::config::corner $corner]].lib]

    # Point CRIMP_RECHECK_LIBERTY at another file to recheck that one instead
    if {[info exists ::env(CRIMP_RECHECK_LIBERTY)]} {
        set liberty $::env(CRIMP_RECHECK_LIBERTY)
    }

    # Point CRIMP_RECHECK_RESULTS at another file to take the pass-fail values from it
    variable results [file join $root build results $corner $cell.json]
    if {[info exists ::env(CRIMP_RECHECK_RESULTS)]} {
        set results $::env(CRIMP_RECHECK_RESULTS)
    }

    # Offsets are in ns. The other edge's value is run only where it lies at
    # least 10 ps from the written one, well clear of the 2 ps runs.
    variable margin 0.002
    variable apart 0.010

    # settle band of the pass-fail criterion, share of VDD
    variable settle 0.1

    # Each output is judged on its own, because Q_N is one inverter from the
    # slave node and Q two, so their pushouts differ at the same offset
    variable outputs {q Q qn Q_N}
}

# Drop comments and line continuations
proc recheck::strip {text} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\\\r?\n} $text " " text
    return $text
}

# Find the index just past the brace that closes the one at start
proc recheck::close_brace {text start} {
    set depth 0
    set quoted 0
    set length [string length $text]
    for {set i $start} {$i < $length} {incr i} {
        set char [string index $text $i]
        if {$char eq "\""} {
            set quoted [expr {!$quoted}]
        } elseif {$quoted} {
            continue
        } elseif {$char eq "\{"} {
            incr depth
        } elseif {$char eq "\}"} {
            incr depth -1
            if {$depth == 0} {
                return [expr {$i + 1}]
            }
        }
    }
    error "unbalanced braces after character $start"
}

# List the top-level groups of a body as {type argument body}
proc recheck::groups {text} {
    set result {}
    set start 0
    set pattern {([A-Za-z_][A-Za-z0-9_]*)\s*\(([^()]*)\)\s*\{}
    while {[regexp -indices -start $start $pattern $text all type argument]} {
        set open [lindex $all 1]
        set end [close_brace $text $open]
        lappend result [list \
            [string range $text {*}$type] \
            [string trim [string range $text {*}$argument] " \t\n\""] \
            [string range $text [expr {$open + 1}] [expr {$end - 2}]]]
        set start $end
    }
    return $result
}

# Remove the nested groups from a body
proc recheck::flat {text} {
    set result ""
    set start 0
    set pattern {[A-Za-z_][A-Za-z0-9_]*\s*\([^()]*\)\s*\{}
    while {[regexp -indices -start $start $pattern $text all]} {
        append result [string range $text $start [expr {[lindex $all 0] - 1}]]
        set start [close_brace $text [lindex $all 1]]
    }
    append result [string range $text $start end]
    return $result
}

# Find exactly one group of a type as {argument body}
proc recheck::group_item {text type {argument *}} {
    set found {}
    foreach item [groups $text] {
        lassign $item kind name body
        if {$kind eq $type && [string match $argument $name]} {
            lappend found [list $name $body]
        }
    }
    if {[llength $found] != 1} {
        error "expected one $type group ($argument), found [llength $found]"
    }
    return [lindex $found 0]
}

# Find the body of exactly one group of a type
proc recheck::group {text type {argument *}} {
    return [lindex [group_item $text $type $argument] 1]
}

# Read a simple attribute of a body, without quotes
proc recheck::attribute {text name} {
    if {![regexp "(?:^|\[\\s;\])$name\\s*:\\s*(\[^;\]+);" [flat $text] -> value]} {
        error "no $name attribute"
    }
    return [string trim $value " \t\n\""]
}

# Read the numbers of a complex attribute, one list per quoted string
proc recheck::numbers {text name} {
    if {![regexp "(?:^|\[\\s;\])$name\\s*\\((\[^()\]*)\\)" [flat $text] -> inside]} {
        error "no $name"
    }
    set rows {}
    foreach {-> quoted} [regexp -all -inline {"([^"]*)"} $inside] {
        set row {}
        foreach word [split $quoted ,] {
            set word [string trim $word]
            if {![string is double -strict $word]} {
                error "$name holds \"$word\", which is not a number"
            }
            lappend row $word
        }
        lappend rows $row
    }
    if {![llength $rows]} {
        error "$name is empty"
    }
    return $rows
}

# Convert the library's time_unit to a scale to ns
proc recheck::time_scale {library} {
    set unit [attribute $library time_unit]
    switch -- $unit {
        1ns {return 1.0}
        100ps {return 0.1}
        10ps {return 0.01}
        1ps {return 0.001}
    }
    error "time_unit $unit is not one of 1ns, 100ps, 10ps, 1ps"
}

# Read one constraint table in ns, with D's slew on index_1
proc recheck::table {library timing kind} {
    if {[catch {group_item $timing $kind} item]} {
        error "no $kind: $item"
    }
    lassign $item name body
    set template ""
    foreach item [groups $library] {
        lassign $item type argument text
        if {$type eq "lu_table_template" && $argument eq $name} {
            set template $text
        }
    }
    if {$template eq ""} {
        error "$kind uses template \"$name\", which the library lacks"
    }
    foreach {variable expected} {variable_1 constrained_pin_transition variable_2 related_pin_transition} {
        set actual [attribute $template $variable]
        if {$actual ne $expected} {
            error "template $name has $variable $actual, expected $expected"
        }
    }

    set scale [time_scale $library]
    set result {}
    foreach index {index_1 index_2} {
        set source [expr {[regexp "\\m$index\\s*\\(" [flat $body]] ? $body : $template}]
        dict set result $index [lmap value [lindex [numbers $source $index] 0] {
            expr {$value * $scale}
        }]
    }
    set rows [numbers $body values]
    set width [llength [dict get $result index_2]]
    if {[llength $rows] != [llength [dict get $result index_1]]} {
        error "$kind has [llength $rows] rows for [llength [dict get $result index_1]] index_1 values"
    }
    foreach row $rows {
        if {[llength $row] != $width} {
            error "$kind has a row of [llength $row] values for $width index_2 values"
        }
    }
    dict set result values [lmap row $rows {lmap value $row {expr {$value * $scale}}}]
    return $result
}

# Read the setup and hold tables of D against CLK
proc recheck::read_tables {path cell} {
    if {![file readable $path]} {
        error "no Liberty at $path"
    }
    set fd [open $path]
    set text [strip [read $fd]]
    close $fd

    if {[catch {
        set library [group $text library]
        set body [group $library cell $cell]
        set pin [group $body pin D]
    } message]} {
        error "$path: $message"
    }
    set result {}
    foreach type {setup_rising hold_rising} {
        set found {}
        foreach item [groups $pin] {
            lassign $item kind argument timing
            if {$kind ne "timing"} {
                continue
            }
            if {[catch {attribute $timing timing_type} actual] || $actual ne $type} {
                continue
            }
            if {![catch {attribute $timing related_pin} related] && $related eq "CLK"} {
                lappend found $timing
            }
        }
        if {[llength $found] != 1} {
            error "$path: $cell pin D has [llength $found] $type groups against CLK, expected one"
        }
        foreach {edge kind} {rise rise_constraint fall fall_constraint} {
            if {[catch {table $library [lindex $found 0] $kind} table]} {
                error "$path: $cell D $type: $table"
            }
            dict set result $type $edge $table
        }
        # each table may have its own index; the pick needs points of both
        set rise [dict get $result $type rise]
        set fall [dict get $result $type fall]
        foreach index {index_1 index_2} {
            if {[llength [shared [dict get $rise $index] [dict get $fall $index]]] == 0} {
                error "$path: $cell D $type: rise and fall share no $index value"
            }
        }
    }
    return $result
}

# Positions of the values of one index that the other also holds, as pairs
proc recheck::shared {one other} {
    set pairs {}
    set i 0
    foreach value $one {
        set j [lsearch -real -exact $other $value]
        if {$j >= 0} {
            lappend pairs $i $j
        }
        incr i
    }
    return $pairs
}

# Pick the grid point where rise and fall differ most, the first on a tie
#   Each table may have its own index, so only points that both hold count.
proc recheck::pick {rise fall} {
    set best {}
    set widest -1.0
    set rows [dict get $rise values]
    set columns [shared [dict get $rise index_2] [dict get $fall index_2]]
    foreach {i j} [shared [dict get $rise index_1] [dict get $fall index_1]] {
        set dslew [lindex [dict get $rise index_1] $i]
        foreach {k l} $columns {
            set cslew [lindex [dict get $rise index_2] $k]
            set a [lindex $rows $i $k]
            set b [lindex [dict get $fall values] $j $l]
            if {abs($a - $b) > $widest} {
                set widest [expr {abs($a - $b)}]
                set best [dict create dslew $dslew cslew $cslew rise $a fall $b]
            }
        }
    }
    return $best
}

# Convert an index slew to its full ramp
proc recheck::ramp {slew} {
    return [expr {$slew / 0.6}]
}

# Place D far from the clock edge, as the hold deck's early edge is
proc recheck::far {dslew cslew} {
    return [expr {[ramp $dslew] + [ramp $cslew] / 2 + 3.0}]
}

# Fill a deck template into a run folder
proc recheck::write_deck {folder kind edge dslew cslew offset} {
    set corner [crimp::config::corner $recheck::corner]
    set spec [crimp::config::spec]
    set fd [open [crimp::test::case recheck_$kind.sp]]
    set text [read $fd]
    close $fd
    set text [string map [list \
        @SECTION@ [dict get $corner section] \
        @TEMP@ [dict get $corner temp] \
        @VDD@ [dict get $corner vdd] \
        @LOAD@ [dict get $spec constraint load_pf] \
        @DRAMP@ [format %.6fn [ramp $dslew]] \
        @CRAMP@ [format %.6fn [ramp $cslew]] \
        @OFFSET@ [format %.6fn $offset] \
        @DNEW@ [expr {$edge eq "rise"}]] $text]
    set fd [open [file join $folder recheck.sp] w]
    puts -nonewline $fd $text
    close $fd
}

# Run ngspice in a folder and return its waveforms
proc recheck::simulate {folder {kit ""}} {
    set home [dict get [crimp::config::limits] kit]
    if {$kit eq ""} {
        set kit $home
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    file copy -force [file join $::env(PDK_ROOT) $home libs.tech ngspice .spiceinit] $folder

    # Run in the folder, because ngspice reads .spiceinit from there
    set here [pwd]
    cd $folder
    try {
        set failed [catch {
            exec env PDK_ROOT=$::env(PDK_ROOT) PDK=$kit ngspice -b recheck.sp >& ngspice.log
        }]
    } finally {
        cd $here
    }

    set log [file join $folder ngspice.log]
    set fd [open $log]
    set text [read $fd]
    close $fd
    if {[regexp -line -nocase {^.*error.*$} $text line]} {
        error "void run in $folder: [string trim $line]"
    }
    if {$failed} {
        error "void run in $folder: ngspice failed, see $log"
    }
    if {![regexp -line {^stop (\S+)$} $text -> stop]
        || ![regexp -line {^reached (\S+)$} $text -> reached]} {
        error "void run in $folder: no stop time in $log"
    }
    if {$reached < $stop * (1 - 1e-6)} {
        error "void run in $folder: reached $reached s of $stop s"
    }
    return [load_data [file join $folder recheck.dat]]
}

# Load the columns of a wrdata file, times in ns
proc recheck::load_data {path} {
    if {![file readable $path]} {
        error "no waveform file $path"
    }
    set fd [open $path]
    set lines [split [string trim [read $fd]] \n]
    close $fd
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$header ne {time v(clk) v(d) v(q) v(qn)}} {
        error "$path: unexpected header \"$header\""
    }
    set data [dict create time {} clk {} d {} q {} qn {}]
    foreach line [lrange $lines 1 end] {
        if {![string is list $line] || [llength $line] != 5} {
            error "$path: garbled line \"$line\""
        }
        foreach key {time clk d q qn} value $line {
            if {![string is double -strict $value]} {
                error "$path: garbled line \"$line\""
            }
            dict lappend data $key $value
        }
    }
    if {[llength [dict get $data time]] < 2} {
        error "$path: no waveform"
    }
    dict set data time [lmap t [dict get $data time] {expr {$t * 1e9}}]
    return $data
}

# Find where a waveform crosses a level, each time with its direction
proc recheck::crossings {times values level} {
    set result {}
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        if {($v0 < $level) != ($v1 < $level)} {
            set t [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
            lappend result $t [expr {$v1 > $v0 ? "rise" : "fall"}]
        }
        set t0 $t1
        set v0 $v1
    }
    return $result
}

# Measure the 20-80 % time of the last edge of a waveform
proc recheck::last_slew {times values vdd} {
    set low [lindex [crossings $times $values [expr {0.2 * $vdd}]] end-1]
    set high [lindex [crossings $times $values [expr {0.8 * $vdd}]] end-1]
    return [expr {abs($high - $low)}]
}

# Measure the offset and, for each output, clock-to-output and end in one run
proc recheck::measure {kind edge data vdd} {
    set times [dict get $data time]
    set half [expr {$vdd / 2}]

    # measured clock edge and D edge
    set clock {}
    foreach {t direction} [crossings $times [dict get $data clk] $half] {
        if {$direction eq "rise"} {
            set clock $t
        }
    }
    set data_edges [crossings $times [dict get $data d] $half]
    if {$clock eq "" || ![llength $data_edges]} {
        error "no clock or data edge in the waveforms"
    }
    lassign [lrange $data_edges end-1 end] moved direction
    if {$direction ne $edge} {
        error "last D edge is a $direction, expected a $edge"
    }
    set offset [expr {$kind eq "setup" ? $clock - $moved : $moved - $clock}]

    # record offset and slews
    set result [dict create \
        offset $offset \
        dslew [last_slew $times [dict get $data d] $vdd] \
        cslew [last_slew $times [dict get $data clk] $vdd]]

    # Q takes the captured value and Q_N its opposite
    set capture [expr {($kind eq "setup") == ($edge eq "rise") ? "rise" : "fall"}]
    set opposite [expr {$capture eq "rise" ? "fall" : "rise"}]
    dict set result q [measure_output Q $times [dict get $data q] $clock $capture $vdd]
    dict set result qn [measure_output Q_N $times [dict get $data qn] $clock $opposite $vdd]
    return $result
}

# Measure one output's clock-to-output, end and move back
proc recheck::measure_output {pin times values clock capture vdd} {
    set half [expr {$vdd / 2}]
    set sign [expr {$capture eq "rise" ? 1.0 : -1.0}]
    set target [expr {$capture eq "rise" ? $vdd : 0.0}]

    # level at the clock edge
    set start_level [interpolate $times $values $clock]
    if {abs($start_level - ($vdd - $target)) > 0.1 * $vdd} {
        error "$pin is at $start_level V at the clock edge, not at its starting rail"
    }

    # first crossing in the captured direction
    set delay ""
    set captured ""
    foreach {t direction} [crossings $times $values $half] {
        if {$t > $clock && $direction eq $capture} {
            set captured $t
            set delay [expr {$t - $clock}]
            break
        }
    }

    # largest move back toward the old rail once the output has crossed
    set retreat 0.0
    if {$captured ne ""} {
        set best ""
        foreach t $times v $values {
            if {$t < $captured} {
                continue
            }
            set progress [expr {$sign * $v}]
            if {$best eq "" || $progress > $best} {
                set best $progress
            }
            set retreat [expr {max($retreat, $best - $progress)}]
        }
    }

    return [dict create \
        delay $delay \
        final [expr {abs([lindex $values end] - $target)}] \
        retreat $retreat]
}

# Interpolate a waveform at a time
proc recheck::interpolate {times values at} {
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        if {$t1 >= $at} {
            if {$t1 == $t0} {
                return $v1
            }
            return [expr {$v0 + ($v1 - $v0) * ($at - $t0) / ($t1 - $t0)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return $v0
}

# Judge a run against its reference, giving pass or the reason it fails
proc recheck::judge {kind run reference vdd} {
    variable outputs
    set spec [dict get [crimp::config::spec] constraint]
    set pushout [expr {1 + [dict get $spec pushout_pct] / 100.0}]
    set glitch [expr {[dict get $spec glitch_pct] / 100.0 * $vdd}]
    foreach {key pin} $outputs {
        if {[dict get $reference $key delay] eq ""} {
            error "the reference run did not capture $pin"
        }
    }

    # A run passes a criterion only if every output passes it
    foreach {key pin} $outputs {
        if {[dict get $run $key delay] eq ""} {
            return "fail: $pin never captured"
        }
    }
    foreach {key pin} $outputs {
        set delay [dict get $run $key delay]
        set bound [expr {$pushout * [dict get $reference $key delay]}]
        if {$delay > $bound} {
            return [format "fail: %s clock-to-output %.2f ps over %.2f ps" $pin \
                [expr {$delay * 1e3}] [expr {$bound * 1e3}]]
        }
    }
    foreach {key pin} $outputs {
        if {[dict get $run $key final] > 0.1 * $vdd} {
            return [format "fail: %s ends %.3f V from its rail" $pin [dict get $run $key final]]
        }
    }
    if {$kind eq "hold"} {
        foreach {key pin} $outputs {
            if {[dict get $run $key retreat] > $glitch} {
                return [format "fail: %s moves back %.3f V" $pin [dict get $run $key retreat]]
            }
        }
    }
    return pass
}

# Judge a run by the pass-fail criterion alone, giving pass or the reason it fails.
# A move back is counted from the output's 50 % crossing, as in judge, not from
# the 2 % point that Crimp's own measure uses.
proc recheck::judge_passfail {run vdd} {
    variable outputs
    variable settle
    set band [expr {$settle * $vdd}]
    foreach {key pin} $outputs {
        if {[dict get $run $key final] > $band} {
            return [format "fail: %s ends %.3f V from its rail" $pin [dict get $run $key final]]
        }
    }
    foreach {key pin} $outputs {
        if {[dict get $run $key retreat] > $band} {
            return [format "fail: %s moves back %.3f V" $pin [dict get $run $key retreat]]
        }
    }
    return pass
}

# Find a slew on a results axis
proc recheck::position {axis values slew} {
    set i 0
    foreach value $values {
        if {abs($value - $slew) <= 1e-6 + 1e-5 * abs($slew)} {
            return $i
        }
        incr i
    }
    error "$axis slew $slew ns is not on the results grid"
}

# Read one pass-fail value in ns from a results file
proc recheck::read_passfail {path cell type edge dslew cslew} {
    if {![file readable $path]} {
        error "no results at $path"
    }
    set fd [open $path]
    set text [read $fd]
    close $fd
    if {[catch {json::json2dict $text} results]} {
        error "$path: garbled results: $results"
    }

    # find the arc of D against CLK
    if {![dict exists $results cell] || [dict get $results cell] ne $cell} {
        error "$path: results are not of $cell"
    }
    set found {}
    foreach arc [dict get $results arcs] {
        if {[dict exists $arc timing_type] && [dict get $arc timing_type] eq $type
                && [dict get $arc pin] eq "D" && [dict get $arc related_pin] eq "CLK"} {
            lappend found $arc
        }
    }
    if {[llength $found] != 1} {
        error "$path: $cell has [llength $found] $type arcs of D against CLK, expected one"
    }
    set arc [lindex $found 0]
    set table ${edge}_constraint
    if {![dict exists $arc passfail]} {
        error "$path: $cell D $type has no passfail group"
    }
    if {![dict exists $arc passfail $table]} {
        error "$path: $cell D $type has no passfail $table"
    }

    # pick the value at the point, D slew on the rows, on the table's own
    # index where it has one
    set index [dict get $results index]
    if {[dict exists $arc index $table]} {
        set index [dict get $arc index $table]
    }
    set row [position constrained [dict get $index constrained] $dslew]
    set column [position related [dict get $index related] $cslew]
    set value [lindex [dict get $arc passfail $table] $row $column]
    if {![string is double -strict $value]} {
        error "$path: $cell D $type passfail $table holds \"$value\" at row $row, column $column"
    }
    return $value
}

# Check a run's offset and slews against the request, to 0.1 ps plus 0.1 %
proc recheck::verify {result request} {
    dict for {key wanted} $request {
        set actual [dict get $result $key]
        if {abs($actual - $wanted) > 1e-4 + 1e-3 * abs($wanted)} {
            error "$key is $actual ns, requested $wanted ns"
        }
    }
    return $result
}

# Run one point of a table
proc recheck::run {name kind edge dslew cslew offset} {
    set vdd [dict get [crimp::config::corner $recheck::corner] vdd]
    set folder [crimp::test::scratch recheck/$name]
    write_deck $folder $kind $edge $dslew $cslew $offset
    set result [measure $kind $edge [simulate $folder] $vdd]
    if {[catch {verify $result [dict create offset $offset dslew $dslew cslew $cslew]} message]} {
        error "$name: $message"
    }
    return $result
}

# Print a finished run
proc recheck::report {name result outcome} {
    variable outputs
    set line [format "  %-28s offset %8.2f ps" $name [expr {[dict get $result offset] * 1e3}]]
    foreach {key pin} $outputs {
        set delay [dict get $result $key delay]
        append line "  clock-to-$pin " \
            [expr {$delay eq "" ? "none" : [format "%.2f ps" [expr {$delay * 1e3}]]}]
    }
    puts "$line  $outcome"
}

# Reader cases

set folder [scratch recheck/reader]
set template {
library (demo) {
  time_unit : "1ns";
  lu_table_template (constraint_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
  /* a { brace } in a comment */
  cell ("sg13g2_dfrbp_1") {
    pin (D) {
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.1, 0.2");
          index_2 ("0.3, 0.4");
          values ("0.010, 0.020", @CONTINUE@
                  "0.030, 0.040");
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.1, 0.2");
          index_2 ("0.3, 0.4");
          values ("0.015, 0.020", "0.030, 0.025");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          values ("-0.010, -0.020", "-0.030, -0.040");
        }
        fall_constraint (constraint_2x2) {
          values ("-0.010, -0.020", "-0.030, -0.060");
        }
      }
    }
  }
}
}

# Write a Liberty fixture, with a line continuation where marked
proc recheck::fixture {folder name text} {
    set path [file join $folder $name.lib]
    set fd [open $path w]
    puts $fd [string map [list @CONTINUE@ "\\\n"] $text]
    close $fd
    return $path
}

set path [recheck::fixture $folder complete $template]
check "reader: setup rise values" {
    dict get [recheck::read_tables $path sg13g2_dfrbp_1] setup_rising rise values
} {{0.01 0.02} {0.03 0.04}}
check "reader: setup indexes from the table" {
    set table [dict get [recheck::read_tables $path sg13g2_dfrbp_1] setup_rising fall]
    list [dict get $table index_1] [dict get $table index_2]
} {{0.1 0.2} {0.3 0.4}}
check "reader: hold indexes from the template" {
    dict get [recheck::read_tables $path sg13g2_dfrbp_1] hold_rising rise index_1
} {1.0 2.0}
check "reader: hold fall values" {
    dict get [recheck::read_tables $path sg13g2_dfrbp_1] hold_rising fall values
} {{-0.01 -0.02} {-0.03 -0.06}}
near "reader: 1ps time_unit scales to ns" {
    set text [string map {{time_unit : "1ns"} {time_unit : "1ps"}} $template]
    set scaled [recheck::fixture $folder picoseconds $text]
    lindex [dict get [recheck::read_tables $scaled sg13g2_dfrbp_1] setup_rising rise values] 1 1
} 4e-05 1e-12

check "reader: a table with its own index" {
    set text [string map {{index_1 ("0.1, 0.2");
          index_2 ("0.3, 0.4");
          values ("0.015, 0.020", "0.030, 0.025");} {index_1 ("0.1, 0.15, 0.2");
          index_2 ("0.3, 0.4");
          values ("0.015, 0.020", "0.017, 0.021", "0.030, 0.025");}} $template]
    set own [recheck::fixture $folder own_index $text]
    set table [dict get [recheck::read_tables $own sg13g2_dfrbp_1] setup_rising fall]
    list [dict get $table index_1] [dict get $table values]
} {{0.1 0.15 0.2} {{0.015 0.02} {0.017 0.021} {0.03 0.025}}}
fails "reader: rise and fall with no shared index value" {
    set text [string map {{index_1 ("0.1, 0.2");
          index_2 ("0.3, 0.4");
          values ("0.015, 0.020", "0.030, 0.025");} {index_1 ("0.12, 0.25");
          index_2 ("0.3, 0.4");
          values ("0.015, 0.020", "0.030, 0.025");}} $template]
    recheck::read_tables [recheck::fixture $folder no_shared $text] sg13g2_dfrbp_1
} "*sg13g2_dfrbp_1 D setup_rising: rise and fall share no index_1 value"
fails "reader: missing file" {
    recheck::read_tables [file join $folder absent.lib] sg13g2_dfrbp_1
} "no Liberty at *absent.lib"
fails "reader: missing cell" {
    recheck::read_tables $path sg13g2_dfrbp_2
} "*expected one cell group (sg13g2_dfrbp_2), found 0"
fails "reader: no hold group" {
    set text [string map {hold_rising removal_rising} $template]
    recheck::read_tables [recheck::fixture $folder nohold $text] sg13g2_dfrbp_1
} "*pin D has 0 hold_rising groups against CLK, expected one"
fails "reader: hold group against another pin" {
    set text [string map {{"CLK";
        timing_type : hold_rising} {"RESET_B";
        timing_type : hold_rising}} $template]
    recheck::read_tables [recheck::fixture $folder related $text] sg13g2_dfrbp_1
} "*pin D has 0 hold_rising groups against CLK, expected one"
fails "reader: no fall_constraint" {
    set at [string first fall_constraint $template]
    set text [string replace $template $at [expr {$at + 14}] cell_fall]
    recheck::read_tables [recheck::fixture $folder nofall $text] sg13g2_dfrbp_1
} "*setup_rising: no fall_constraint*"
fails "reader: garbled value" {
    set text [string map {0.040 0.04O} $template]
    recheck::read_tables [recheck::fixture $folder garbled $text] sg13g2_dfrbp_1
} "*values holds \"0.04O\", which is not a number"
fails "reader: short row" {
    set text [string map {{"0.030, 0.040"} {"0.030"}} $template]
    recheck::read_tables [recheck::fixture $folder short $text] sg13g2_dfrbp_1
} "*rise_constraint has a row of 1 values for 2 index_2 values"
fails "reader: truncated file" {
    set text [string range $template 0 [string first "fall_constraint" $template]]
    recheck::read_tables [recheck::fixture $folder truncated $text] sg13g2_dfrbp_1
} "*unbalanced braces*"
fails "reader: axes swapped in the template" {
    set text [string map {
        {variable_1 : constrained_pin_transition} {variable_1 : related_pin_transition}
        {variable_2 : related_pin_transition} {variable_2 : constrained_pin_transition}
    } $template]
    recheck::read_tables [recheck::fixture $folder swapped $text] sg13g2_dfrbp_1
} "*template constraint_2x2 has variable_1 related_pin_transition, expected constrained_pin_transition"

# Picking cases

set rise {index_1 {0.1 0.2} index_2 {0.3 0.4} values {{0.01 0.02} {0.03 0.04}}}
set fall {index_1 {0.1 0.2} index_2 {0.3 0.4} values {{0.01 0.035} {0.03 0.0}}}
check "pick: rise above fall wins over a smaller gap" {
    dict get [recheck::pick $rise $fall] dslew
} 0.2
check "pick: the same gap with the tables exchanged" {
    dict get [recheck::pick $fall $rise] dslew
} 0.2
check "pick: fall above rise at a wider gap" {
    set fall {index_1 {0.1 0.2} index_2 {0.3 0.4} values {{0.01 0.09} {0.03 0.0}}}
    list [dict get [recheck::pick $rise $fall] dslew] [dict get [recheck::pick $rise $fall] cslew]
} {0.1 0.4}
check "pick: tie keeps the first point" {
    dict get [recheck::pick $rise $rise] cslew
} 0.3
# Tables with their own index: the widest gap at a point that only one
# table holds does not count, in both orders
set grown {index_1 {0.1 0.15 0.2} index_2 {0.3 0.35 0.4} values {{0.01 0.5 0.02} {0.6 0.7 0.8} {0.03 0.9 0.04}}}
set other {index_1 {0.1 0.2} index_2 {0.3 0.4} values {{0.01 0.025} {0.05 0.04}}}
check "pick: own indexes, grown table first" {
    set best [recheck::pick $grown $other]
    list [dict get $best dslew] [dict get $best cslew] [dict get $best rise] [dict get $best fall]
} {0.2 0.3 0.03 0.05}
check "pick: own indexes, grown table second" {
    set best [recheck::pick $other $grown]
    list [dict get $best dslew] [dict get $best cslew] [dict get $best rise] [dict get $best fall]
} {0.2 0.3 0.05 0.03}
check "pick: no shared point" {
    recheck::pick {index_1 {0.1} index_2 {0.3} values {{0.01}}} {index_1 {0.2} index_2 {0.3} values {{0.01}}}
} {}

# Criterion cases

# Build a waveform with a clock edge at 1 ns and the given D, Q and Q_N,
# with Q_N the mirror of Q unless given
proc recheck::waveform {dtimes dvalues qtimes qvalues {qntimes {}} {qnvalues {}}} {
    if {![llength $qntimes]} {
        set qntimes $qtimes
        set qnvalues [lmap v $qvalues {expr {1.2 - $v}}]
    }
    set times [lsort -real -unique [concat 0 0.9 0.95 1.0 1.05 4.0 $dtimes $qtimes $qntimes]]
    set clk [lmap t $times {expr {$t < 0.95 ? 0.0 : $t > 1.05 ? 1.2 : ($t - 0.95) / 0.1 * 1.2}}]
    return [dict create time $times clk $clk \
        d [lmap t $times {recheck::interpolate $dtimes $dvalues $t}] \
        q [lmap t $times {recheck::interpolate $qtimes $qvalues $t}] \
        qn [lmap t $times {recheck::interpolate $qntimes $qnvalues $t}]]
}

set reference [dict create q {delay 0.100} qn {delay 0.100}]
set data_rise [list 0 0.5 0.6 4.0]
check "criterion: setup at 1.099 times the reference passes" {
    set wave [recheck::waveform $data_rise {0 0 1.2 1.2} {0 1.1049 1.1149 4.0} {0 0 1.2 1.2}]
    recheck::judge setup [recheck::measure setup rise $wave 1.2] $reference 1.2
} pass
check "criterion: setup at 1.101 times the reference fails" {
    set wave [recheck::waveform $data_rise {0 0 1.2 1.2} {0 1.1051 1.1151 4.0} {0 0 1.2 1.2}]
    string match "fail: Q clock-to-output*" [recheck::judge setup [recheck::measure setup rise $wave 1.2] $reference 1.2]
} 1
check "criterion: Q ending 0.119 V from its rail passes" {
    set wave [recheck::waveform $data_rise {0 0 1.2 1.2} {0 1.0 1.2 4.0} {0 0 1.2 1.081}]
    recheck::judge setup [recheck::measure setup rise $wave 1.2] $reference 1.2
} pass
check "criterion: Q ending 0.121 V from its rail fails" {
    set wave [recheck::waveform $data_rise {0 0 1.2 1.2} {0 1.0 1.2 4.0} {0 0 1.2 1.079}]
    string match "fail: Q ends*" [recheck::judge setup [recheck::measure setup rise $wave 1.2] $reference 1.2]
} 1
check "criterion: Q that never captures fails" {
    set wave [recheck::waveform $data_rise {0 0 1.2 1.2} {0 4.0} {0 0.3}]
    recheck::judge setup [recheck::measure setup rise $wave 1.2] $reference 1.2
} "fail: Q never captured"
check "criterion: hold moving back 0.119 V passes" {
    set wave [recheck::waveform {0 1.3 1.4 4.0} {0 0 1.2 1.2} \
        {0 1.0 1.2 2.0 2.5 4.0} {1.2 1.2 0 0.119 0 0}]
    recheck::judge hold [recheck::measure hold rise $wave 1.2] $reference 1.2
} pass
check "criterion: hold moving back 0.121 V fails" {
    set wave [recheck::waveform {0 1.3 1.4 4.0} {0 0 1.2 1.2} \
        {0 1.0 1.2 2.0 2.5 4.0} {1.2 1.2 0 0.121 0 0}]
    string match "fail: Q moves back*" [recheck::judge hold [recheck::measure hold rise $wave 1.2] $reference 1.2]
} 1
check "criterion: the same move back in a setup run passes" {
    set wave [recheck::waveform $data_rise {0 0 1.2 1.2} \
        {0 1.0 1.2 2.0 2.5 4.0} {0 0 1.2 1.079 1.2 1.2}]
    recheck::judge setup [recheck::measure setup rise $wave 1.2] $reference 1.2
} pass
fails "criterion: Q away from its starting rail at the clock edge" {
    set wave [recheck::waveform $data_rise {0 0 1.2 1.2} {0 4.0} {0.3 0.3}]
    recheck::measure setup rise $wave 1.2
} "Q is at * V at the clock edge, not at its starting rail"
fails "criterion: D edge of the wrong direction" {
    set wave [recheck::waveform $data_rise {1.2 1.2 0 0} {0 1.0 1.2 4.0} {0 0 1.2 1.2}]
    recheck::measure setup rise $wave 1.2
} "last D edge is a fall, expected a rise"
fails "criterion: Q_N away from its starting rail at the clock edge" {
    set wave [recheck::waveform $data_rise {0 0 1.2 1.2} {0 1.0 1.2 4.0} {0 0 1.2 1.2} \
        {0 4.0} {0.6 0.6}]
    recheck::measure setup rise $wave 1.2
} "Q_N is at * V at the clock edge, not at its starting rail"
fails "criterion: reference without capture of Q_N" {
    set output [dict create delay 0.1 final 0 retreat 0]
    recheck::judge setup [dict create q $output qn $output] \
        [dict create q {delay 0.1} qn {delay ""}] 1.2
} "the reference run did not capture Q_N"

# Two-output cases, each output against its own reference

set reference [dict create q {delay 0.100} qn {delay 0.080}]
check "outputs: Q and Q_N at 1.099 times their own references pass" {
    set wave [recheck::waveform $data_rise {0 0 1.2 1.2} {0 1.1049 1.1149 4.0} {0 0 1.2 1.2} \
        {0 1.08292 1.09292 4.0} {1.2 1.2 0 0}]
    recheck::judge setup [recheck::measure setup rise $wave 1.2] $reference 1.2
} pass
check "outputs: Q passing with Q_N at 1.101 times its reference fails" {
    set wave [recheck::waveform $data_rise {0 0 1.2 1.2} {0 1.1049 1.1149 4.0} {0 0 1.2 1.2} \
        {0 1.08308 1.09308 4.0} {1.2 1.2 0 0}]
    recheck::judge setup [recheck::measure setup rise $wave 1.2] $reference 1.2
} "fail: Q_N clock-to-output 88.08 ps over 88.00 ps"
check "outputs: Q_N passing with Q at 1.101 times its reference fails" {
    set wave [recheck::waveform $data_rise {0 0 1.2 1.2} {0 1.1051 1.1151 4.0} {0 0 1.2 1.2} \
        {0 1.08292 1.09292 4.0} {1.2 1.2 0 0}]
    recheck::judge setup [recheck::measure setup rise $wave 1.2] $reference 1.2
} "fail: Q clock-to-output 110.10 ps over 110.00 ps"
check "outputs: Q_N moving back in a hold run fails while Q is clean" {
    set wave [recheck::waveform {0 1.3 1.4 4.0} {0 0 1.2 1.2} \
        {0 1.0 1.2 4.0} {1.2 1.2 0 0} \
        {0 1.0 1.1 2.0 2.5 4.0} {0 0 1.2 1.079 1.2 1.2}]
    recheck::judge hold [recheck::measure hold rise $wave 1.2] $reference 1.2
} "fail: Q_N moves back 0.121 V"

# Pass-fail criterion cases

check "pass-fail criterion: Q ending 0.119 V from its rail passes" {
    set wave [recheck::waveform $data_rise {0 0 1.2 1.2} {0 1.0 1.2 4.0} {0 0 1.2 1.081}]
    recheck::judge_passfail [recheck::measure setup rise $wave 1.2] 1.2
} pass
check "pass-fail criterion: Q ending 0.121 V from its rail fails" {
    set wave [recheck::waveform $data_rise {0 0 1.2 1.2} {0 1.0 1.2 4.0} {0 0 1.2 1.079}]
    recheck::judge_passfail [recheck::measure setup rise $wave 1.2] 1.2
} "fail: Q ends 0.121 V from its rail"
check "pass-fail criterion: Q that never captures fails" {
    set wave [recheck::waveform $data_rise {0 0 1.2 1.2} {0 4.0} {0 0.3}]
    recheck::judge_passfail [recheck::measure setup rise $wave 1.2] 1.2
} "fail: Q ends 0.900 V from its rail"
check "pass-fail criterion: Q_N ending 0.121 V from its rail fails while Q is clean" {
    set wave [recheck::waveform $data_rise {0 0 1.2 1.2} {0 1.0 1.2 4.0} {0 0 1.2 1.2} \
        {0 1.0 1.1 4.0} {1.2 1.2 0 0.121}]
    recheck::judge_passfail [recheck::measure setup rise $wave 1.2] 1.2
} "fail: Q_N ends 0.121 V from its rail"
check "pass-fail criterion: setup moving back 0.119 V passes" {
    set wave [recheck::waveform $data_rise {0 0 1.2 1.2} \
        {0 1.0 1.2 2.0 2.5 4.0} {0 0 1.2 1.081 1.2 1.2}]
    recheck::judge_passfail [recheck::measure setup rise $wave 1.2] 1.2
} pass
check "pass-fail criterion: setup moving back 0.121 V fails" {
    set wave [recheck::waveform $data_rise {0 0 1.2 1.2} \
        {0 1.0 1.2 2.0 2.5 4.0} {0 0 1.2 1.079 1.2 1.2}]
    recheck::judge_passfail [recheck::measure setup rise $wave 1.2] 1.2
} "fail: Q moves back 0.121 V"
check "pass-fail criterion: hold moving back 0.119 V passes" {
    set wave [recheck::waveform {0 1.3 1.4 4.0} {0 0 1.2 1.2} \
        {0 1.0 1.2 2.0 2.5 4.0} {1.2 1.2 0 0.119 0 0}]
    recheck::judge_passfail [recheck::measure hold rise $wave 1.2] 1.2
} pass
check "pass-fail criterion: hold moving back 0.121 V on Q_N fails while Q is clean" {
    set wave [recheck::waveform {0 1.3 1.4 4.0} {0 0 1.2 1.2} \
        {0 1.0 1.2 4.0} {1.2 1.2 0 0} \
        {0 1.0 1.1 2.0 2.5 4.0} {0 0 1.2 1.079 1.2 1.2}]
    recheck::judge_passfail [recheck::measure hold rise $wave 1.2] 1.2
} "fail: Q_N moves back 0.121 V"
check "pass-fail criterion: Q at twice its reference passes, past the pushout bound" {
    set wave [recheck::waveform $data_rise {0 0 1.2 1.2} {0 1.19 1.21 4.0} {0 0 1.2 1.2}]
    set run [recheck::measure setup rise $wave 1.2]
    list [recheck::judge_passfail $run 1.2] \
        [string match "fail: Q clock-to-output*" [recheck::judge setup $run $reference 1.2]]
} {pass 1}

# Request cases

check "request: offset 0.19 ps off is kept" {
    dict get [recheck::verify {offset 0.10019 dslew 1.0 cslew 0.0186} {offset 0.1 dslew 1.0}] offset
} 0.10019
fails "request: offset 0.21 ps off is refused" {
    recheck::verify {offset 0.10021 dslew 1.0 cslew 0.0186} {offset 0.1 dslew 1.0}
} "offset is 0.10021 ns, requested 0.1 ns"
check "request: slew 1.09 ps off at 1 ns is kept" {
    dict get [recheck::verify {offset 0.1 dslew 1.00109} {dslew 1.0}] dslew
} 1.00109
fails "request: slew 1.11 ps off at 1 ns is refused" {
    recheck::verify {offset 0.1 dslew 0.99889} {dslew 1.0}
} "dslew is 0.99889 ns, requested 1.0 ns"

# Waveform file cases

fails "waveforms: missing file" {
    recheck::load_data [file join $folder absent.dat]
} "no waveform file *absent.dat"
fails "waveforms: garbled line" {
    set path [file join $folder garbled.dat]
    set fd [open $path w]
    puts $fd " time v(clk) v(d) v(q) v(qn)\n 0 0 0 0 1.2\n 1e-9 1.2 x 0 1.2"
    close $fd
    recheck::load_data $path
} "*garbled line*"
fails "waveforms: file without Q_N" {
    set path [file join $folder columns.dat]
    set fd [open $path w]
    puts $fd " time v(clk) v(d) v(q)\n 0 0 0 0"
    close $fd
    recheck::load_data $path
} "*unexpected header*"
# Results file cases

set results_template {{
  "cell": "sg13g2_dfrbp_1", "corner": "typ", "status": "complete",
  "index": {"constrained": [0.1, 0.2], "related": [0.3, 0.4, 0.5]},
  "arcs": [
    {"pin": "Q", "related_pin": "CLK", "timing_type": "rising_edge",
     "tables": {"cell_rise": [[0.1, 0.1, 0.1], [0.1, 0.1, 0.1]]}},
    {"pin": "D", "related_pin": "CLK", "timing_type": "setup_rising",
     "tables": {"rise_constraint": [[0.01, 0.02, 0.03], [0.04, 0.05, 0.06]],
                "fall_constraint": [[0.01, 0.02, 0.03], [0.04, 0.05, 0.06]]},
     "passfail": {"rise_constraint": [[0.005, 0.015, 0.025], [0.035, 0.045, 0.055]],
                  "fall_constraint": [[0.001, 0.002, 0.003], [0.004, 0.005, 0.006]]}},
    {"pin": "D", "related_pin": "CLK", "timing_type": "hold_rising",
     "tables": {"rise_constraint": [[0.01, 0.02, 0.03], [0.04, 0.05, 0.06]],
                "fall_constraint": [[0.01, 0.02, 0.03], [0.04, 0.05, 0.06]]},
     @PASSFAIL@}
  ]
}}
set hold_passfail {"passfail": {"rise_constraint": [[-0.01, -0.02, -0.03], [-0.04, -0.05, -0.06]],
                  "fall_constraint": [[-0.07, -0.08, -0.09], [-0.10, -0.11, -0.12]]}}

# Write a results fixture with the hold arc's passfail group given
proc recheck::results_fixture {folder name template passfail} {
    set path [file join $folder $name.json]
    set fd [open $path w]
    puts $fd [string map [list @PASSFAIL@ $passfail] $template]
    close $fd
    return $path
}

set path [recheck::results_fixture $folder results $results_template $hold_passfail]
check "results: setup rise value with D slew on the rows" {
    recheck::read_passfail $path sg13g2_dfrbp_1 setup_rising rise 0.2 0.3
} 0.035
check "results: hold fall value" {
    recheck::read_passfail $path sg13g2_dfrbp_1 hold_rising fall 0.1 0.5
} -0.09
# A hold table with its own index, one related value more than the
# results' index: the value at 0.5 ns is the table's last column, not the
# third, which the results' index would give
check "results: hold fall value on the table's own index" {
    set own {"index": {"fall_constraint": {"constrained": [0.1, 0.2], "related": [0.3, 0.4, 0.45, 0.5]}},
        "passfail": {"rise_constraint": [[-0.01, -0.02, -0.03], [-0.04, -0.05, -0.06]],
                     "fall_constraint": [[-0.07, -0.08, -0.085, -0.09], [-0.10, -0.11, -0.115, -0.12]]}}
    set grown [recheck::results_fixture $folder own_index $results_template $own]
    list [recheck::read_passfail $grown sg13g2_dfrbp_1 hold_rising fall 0.1 0.5] \
        [recheck::read_passfail $grown sg13g2_dfrbp_1 hold_rising fall 0.2 0.45] \
        [recheck::read_passfail $grown sg13g2_dfrbp_1 hold_rising rise 0.1 0.5]
} {-0.09 -0.115 -0.03}
fails "results: missing file" {
    recheck::read_passfail [file join $folder absent.json] sg13g2_dfrbp_1 setup_rising rise 0.1 0.3
} "no results at *absent.json"
fails "results: hold arc without a passfail group" {
    set bare [recheck::results_fixture $folder bare $results_template {"when": ""}]
    recheck::read_passfail $bare sg13g2_dfrbp_1 hold_rising rise 0.1 0.3
} "*sg13g2_dfrbp_1 D hold_rising has no passfail group"
fails "results: passfail group without fall_constraint" {
    set text [string map {{"fall_constraint": [[-0.07} {"cell_fall": [[-0.07}} $hold_passfail]
    set part [recheck::results_fixture $folder part $results_template $text]
    recheck::read_passfail $part sg13g2_dfrbp_1 hold_rising fall 0.1 0.3
} "*sg13g2_dfrbp_1 D hold_rising has no passfail fall_constraint"
fails "results: no hold arc" {
    set text [string map {hold_rising removal_rising} $results_template]
    set none [recheck::results_fixture $folder nohold $text $hold_passfail]
    recheck::read_passfail $none sg13g2_dfrbp_1 hold_rising rise 0.1 0.3
} "*sg13g2_dfrbp_1 has 0 hold_rising arcs of D against CLK, expected one"
fails "results: CLK slew off the grid" {
    recheck::read_passfail $path sg13g2_dfrbp_1 setup_rising rise 0.1 0.35
} "related slew 0.35 ns is not on the results grid"
fails "results: another cell" {
    recheck::read_passfail $path sg13g2_dfrbp_2 setup_rising rise 0.1 0.3
} "*results are not of sg13g2_dfrbp_2"

fails "a run with kit nokit is void" {
    set folder [scratch recheck/nokit]
    recheck::write_deck $folder setup rise 0.0186 0.0186 0.1
    recheck::simulate $folder nokit
} "void run in *osdi*"

# Recheck of the written tables

puts "reading $recheck::liberty"
set tables {}
check "written setup and hold tables of D read" {
    set tables [recheck::read_tables $recheck::liberty $recheck::cell]
    dict keys $tables
} {setup_rising hold_rising}

foreach {type kind} {setup_rising setup hold_rising hold} {
    if {![dict exists $tables $type]} {
        continue
    }
    set point [recheck::pick [dict get $tables $type rise] [dict get $tables $type fall]]
    set dslew [dict get $point dslew]
    set cslew [dict get $point cslew]
    puts [format "%s: D slew %s ns, CLK slew %s ns, rise %.2f ps, fall %.2f ps" $kind \
        $dslew $cslew [expr {[dict get $point rise] * 1e3}] [expr {[dict get $point fall] * 1e3}]]

    foreach {edge other} {rise fall fall rise} {
        set written [dict get $point $edge]
        set tag "$kind $edge at $dslew/$cslew"
        set reference [dict create q {delay ""} qn {delay ""}]
        check "$tag, reference run captures on Q and Q_N" {
            set reference [recheck::run ${kind}_${edge}_reference $kind $edge $dslew $cslew \
                [recheck::far $dslew $cslew]]
            recheck::report ${kind}_${edge}_reference $reference reference
            list [expr {[dict get $reference q delay] ne ""}] [expr {[dict get $reference qn delay] ne ""}]
        } {1 1}

        set runs [list inside [expr {$written + $recheck::margin}] pass \
            outside [expr {$written - $recheck::margin}] fail]
        set gap [expr {[dict get $point $other] - $written}]
        if {abs($gap) >= $recheck::apart} {
            lappend runs $other [dict get $point $other] [expr {$gap > 0 ? "pass" : "fail"}]
        } else {
            puts "  $tag: the $other value lies within [expr {$recheck::apart * 1e3}] ps, not run"
        }

        foreach {label offset expected} $runs {
            set name ${kind}_${edge}_$label
            check "$tag, $label value [format %.2f [expr {$offset * 1e3}]] ps: $expected" {
                set result [recheck::run $name $kind $edge $dslew $cslew $offset]
                set outcome [recheck::judge $kind $result $reference \
                    [dict get [crimp::config::corner $recheck::corner] vdd]]
                recheck::report $name $result $outcome
                lindex [split $outcome :] 0
            } $expected
        }
    }
}

# Recheck of the pass-fail values in the results

puts "reading $recheck::results"
set vdd [dict get [crimp::config::corner $recheck::corner] vdd]
foreach {type kind} {setup_rising setup hold_rising hold} {
    if {![dict exists $tables $type]} {
        continue
    }
    set point [recheck::pick [dict get $tables $type rise] [dict get $tables $type fall]]
    set dslew [dict get $point dslew]
    set cslew [dict get $point cslew]

    foreach edge {rise fall} {
        set tag "$kind $edge at $dslew/$cslew"
        set passfail ""
        check "$tag, pass-fail value read from the results" {
            set passfail [recheck::read_passfail $recheck::results $recheck::cell $type $edge \
                $dslew $cslew]
            puts [format "  %s: pass-fail %.2f ps, written %.2f ps" $tag \
                [expr {$passfail * 1e3}] [expr {[dict get $point $edge] * 1e3}]]
            string is double -strict $passfail
        } 1

        foreach {label sign expected} {minus -1 fail plus 1 pass} {
            set name ${kind}_${edge}_passfail_$label
            check "$tag, pass-fail value $label 2 ps: $expected" {
                if {$passfail eq ""} {
                    error "no pass-fail value to run"
                }
                set offset [expr {$passfail + $sign * $recheck::margin}]
                set result [recheck::run $name $kind $edge $dslew $cslew $offset]
                set outcome [recheck::judge_passfail $result $vdd]
                recheck::report $name $result $outcome
                puts [format "    Q ends %.3f V from its rail, moves back %.3f V; Q_N %.3f V, %.3f V" \
                    [dict get $result q final] [dict get $result q retreat] \
                    [dict get $result qn final] [dict get $result qn retreat]]
                lindex [split $outcome :] 0
            } $expected
        }
    }
}
