# Verify against a hand-written setup deck

package require json

namespace eval verify_deck {
    variable root $crimp::test::root
    variable cell sg13g2_dfrbp_1
    variable kit /opt/pdk
    variable dslew 0.2102
    variable cslew 0.30856
    variable vdd 1.2

    # Hold the criterion's figures here, not from spec/crimp.toml, so that a
    # wrong reading of the specification would show
    variable pushout 1.10
    variable band 0.1

    # Offsets are in ns. The data is placed 3 ns before the clock for the
    # reference delays, far beyond any setup value at typ. Runs lie 2 ps
    # either side of the fresh value, the other edge is run only where its
    # value lies 10 ps away or more, and half and twice only beyond 4 ps.
    variable far 3.0
    variable margin 0.002
    variable apart 0.010
    variable clear 0.004

    variable folder [file join $root build test verify_deck]
    variable out [file join $folder report.md]
    variable points [crimp::test::case verify_deck_point.toml]
}

# Run crimp verify on the one point, echoing its lines, and return its status
proc verify_deck::crimp_verify {} {
    variable root
    variable cell
    variable points
    # the typical library that characterisation wrote at the settings of the
    # step study (tests/cases/written): CI characterises the sample afresh at
    # slow alone, and libs/ leaves the cell out at typ
    set command [list [info nameofexecutable] bin/crimp verify -lib tests/cases/written -corners typ -cells $cell \
        -tables setup:D -points [file join tests cases [file tail $points]] -jobs 2 \
        -out [file join build test verify_deck report.md]]

    # Start it from the project root, because the paths above are relative
    set here [pwd]
    cd $root
    try {
        set channel [open |[concat $command {2>@1}] r]
    } finally {
        cd $here
    }
    while {[gets $channel line] >= 0} {
        puts "  | $line"
    }
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            return [lindex $code 2]
        }
        error "crimp verify: $message"
    }
    return 0
}

# Find one setup point of D in the verify JSON
proc verify_deck::find_point {path edge} {
    variable cell
    variable dslew
    variable cslew
    if {![file readable $path]} {
        error "no verify JSON at $path"
    }
    set fd [open $path]
    set data [json::json2dict [read $fd]]
    close $fd

    set found {}
    foreach point [dict get $data points] {
        if {[dict get $point corner] eq "typ" && [dict get $point cell] eq $cell
                && [dict get $point timing_type] eq "setup_rising" && [dict get $point pin] eq "D"
                && [dict get $point edge] eq $edge
                && abs([dict get $point constrained_ns] - $dslew) < 1e-9
                && abs([dict get $point related_ns] - $cslew) < 1e-9} {
            lappend found $point
        }
    }
    if {[llength $found] != 1} {
        error "$path holds [llength $found] setup_rising D $edge points at $dslew/$cslew ns, expected one"
    }
    return [lindex $found 0]
}

# Fill the deck template into a run folder
proc verify_deck::write_deck {folder edge offset} {
    variable kit
    variable dslew
    variable cslew
    set fd [open [crimp::test::case verify_deck_setup.sp]]
    set text [read $fd]
    close $fd
    set rise [expr {$edge eq "rise"}]
    set text [string map [list \
        @DRAMP@ [format %.6fn [expr {$dslew / 0.6}]] \
        @CRAMP@ [format %.6fn [expr {$cslew / 0.6}]] \
        @SETUP@ [format %.6fn $offset] \
        @DNEW@ $rise \
        @QEDGE@ [expr {$rise ? "rise" : "fall"}] \
        @QNEDGE@ [expr {$rise ? "fall" : "rise"}]] $text]
    set fd [open [file join $folder deck.sp] w]
    puts -nonewline $fd $text
    close $fd
    file copy -force [file join $kit ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
}

# Start ngspice on a folder's deck
proc verify_deck::start {folder} {
    variable kit

    # Start it in the folder, because ngspice reads .spiceinit from there
    set here [pwd]
    cd $folder
    try {
        set channel [open |[list env PDK_ROOT=$kit PDK=ihp-sg13g2 ngspice -b deck.sp 2>@1] r]
    } finally {
        cd $here
    }
    return $channel
}

# Collect a finished run's log and read its values
proc verify_deck::finish {folder channel} {
    set text [read $channel]
    set failed [catch {close $channel}]
    set fd [open [file join $folder ngspice.log] w]
    puts -nonewline $fd $text
    close $fd
    return [read_log $text $failed $folder]
}

# Read the printed values of a log, refusing a void run
proc verify_deck::read_log {text failed folder} {
    set values {}
    foreach line [split $text \n] {
        set line [string trim $line]

        # A failed measure only means an output did not cross
        if {[regexp {^Error: measure} $line] || [regexp {^meas .* failed!$} $line]} {
            continue
        }
        if {[regexp -nocase {error} $line]} {
            error "void run in $folder: $line"
        }
        if {[regexp {^(stop|reached) (\S+)$} $line -> name value]
                || [regexp {^([a-z_]+) = (\S+)$} $line -> name value]} {
            dict set values $name $value
        }
    }
    if {$failed} {
        error "void run in $folder: ngspice failed"
    }
    foreach name {stop reached offset data_slew clock_slew q_delay qn_delay q_end qn_end} {
        if {![dict exists $values $name] || ![string is double -strict [dict get $values $name]]} {
            error "void run in $folder: no value of $name"
        }
    }
    if {[dict get $values reached] < [dict get $values stop] * (1 - 1e-6)} {
        error "void run in $folder: reached [dict get $values reached] s of [dict get $values stop] s"
    }

    # convert times to ns, slews without the sign that a falling edge gives
    foreach name {offset data_slew clock_slew q_delay qn_delay} {
        dict set values $name [expr {[dict get $values $name] * 1e9}]
    }
    foreach name {data_slew clock_slew} {
        dict set values $name [expr {abs([dict get $values $name])}]
    }
    return $values
}

# Run decks two at a time; plan is a list of name, edge and offset
#   Returns each name's values, or the error that voided it.
proc verify_deck::simulate {plan} {
    variable dslew
    variable cslew
    set results {}
    set queue $plan
    while {[llength $queue]} {
        set running {}
        foreach {name edge offset} [lrange $queue 0 5] {
            set where [crimp::test::scratch verify_deck/$name]
            write_deck $where $edge $offset
            lappend running $name $edge $offset $where [start $where]
        }
        set queue [lrange $queue 6 end]

        foreach {name edge offset where channel} $running {
            if {[catch {finish $where $channel} values]} {
                dict set results $name [dict create error $values]
                puts "  $name: $values"
                continue
            }

            # check the offset and slews that the deck applied
            foreach {key wanted} [list offset $offset data_slew $dslew clock_slew $cslew] {
                set actual [dict get $values $key]
                if {abs($actual - $wanted) > 1e-4 + 1e-3 * abs($wanted)} {
                    set values [dict create error "$name: $key is $actual ns, requested $wanted ns"]
                    break
                }
            }
            dict set results $name $values
            if {[dict exists $values error]} {
                puts "  [dict get $values error]"
                continue
            }
            puts [format "  %-14s %s edge, offset %8.2f ps, clock-to-Q %s, clock-to-Q_N %s" $name \
                $edge [expr {[dict get $values offset] * 1e3}] \
                [picoseconds [dict get $values q_delay]] [picoseconds [dict get $values qn_delay]]]
        }
    }
    return $results
}

# Format a delay in ps, or none where the output did not cross
proc verify_deck::picoseconds {delay} {
    if {$delay <= 0} {
        return none
    }
    return [format "%.2f ps" [expr {$delay * 1e3}]]
}

# Values of a run, or the reason it has none
proc verify_deck::values {results name} {
    if {![dict exists $results $name]} {
        error "no $name run, because verify gave no fresh value"
    }
    set values [dict get $results $name]
    if {[dict exists $values error]} {
        error [dict get $values error]
    }
    return $values
}

# Judge a run against its reference by the pushout criterion
#   Q follows D's new level and Q_N the opposite one.
proc verify_deck::judge {run reference edge} {
    variable vdd
    variable pushout
    variable band
    set limit [expr {$band * $vdd}]
    set rise [expr {$edge eq "rise"}]
    foreach {key pin high} [list q Q $rise qn Q_N [expr {!$rise}]] {
        if {[dict get $reference ${key}_delay] <= 0} {
            error "the reference run did not capture on $pin"
        }
        set delay [dict get $run ${key}_delay]
        set bound [expr {$pushout * [dict get $reference ${key}_delay]}]
        if {$delay <= 0} {
            return "fail: $pin does not cross 50 %"
        }
        if {$delay > $bound} {
            return [format "fail: %s clock-to-output %.2f ps over %.2f ps" $pin \
                [expr {$delay * 1e3}] [expr {$bound * 1e3}]]
        }
        set rail [expr {$high ? $vdd : 0.0}]
        set final [expr {abs([dict get $run ${key}_end] - $rail)}]
        if {$final > $limit} {
            return [format "fail: %s ends %.3f V from its rail" $pin $final]
        }
        if {![dict exists $run ${key}_low]} {
            return "fail: $pin never comes within 5 % of its rail"
        }
        set excursion [expr {$high ? $vdd - [dict get $run ${key}_low] : [dict get $run ${key}_high]}]
        if {$excursion > $limit} {
            return [format "fail: %s moves %.3f V from its rail" $pin $excursion]
        }
    }
    return pass
}

# Judge a named run, printing the outcome, and return pass or fail
proc verify_deck::verdict {results name reference edge} {
    set outcome [judge [values $results $name] [values $results $reference] $edge]
    puts "  $name: $outcome"
    return [lindex [split $outcome :] 0]
}

# Fresh values from crimp verify

crimp::test::scratch verify_deck
puts "running crimp verify on $verify_deck::cell setup:D at $verify_deck::dslew/$verify_deck::cslew ns"
check "crimp verify ends with status 0" {
    verify_deck::crimp_verify
} 0

set json [file rootname $verify_deck::out].json
set fresh [dict create rise "" fall ""]
foreach edge {rise fall} {
    check "verify JSON holds the setup $edge point" {
        set point [verify_deck::find_point $json $edge]
        dict set fresh $edge [dict get $point fresh_ns]
        puts [format "  setup %s: fresh %.2f ps, table %.2f ps, error %+.2f ps, bound %.2f ps" $edge \
            [expr {[dict get $point fresh_ns] * 1e3}] [expr {[dict get $point table_ns] * 1e3}] \
            [expr {[dict get $point error_ns] * 1e3}] [expr {[dict get $point bound_ns] * 1e3}]]
        string is double -strict [dict get $fresh $edge]
    } 1
}
set rise [dict get $fresh rise]
set fall [dict get $fresh fall]

# Plan the deck runs

set plan {}
set other ""
set scaled {}
if {$rise ne ""} {
    lappend plan rise_reference rise $verify_deck::far \
        rise_early rise [expr {$rise - $verify_deck::margin}] \
        rise_late rise [expr {$rise + $verify_deck::margin}]

    # Run the fall deck 2 ps from the rise value on the side that faces the
    # fall value, because only there must the two edges' verdicts differ.
    if {$fall ne "" && abs($fall - $rise) >= $verify_deck::apart} {
        set other [expr {$rise + ($fall > $rise ? 1 : -1) * $verify_deck::margin}]
        lappend plan fall_reference fall $verify_deck::far fall_swapped fall $other
    } elseif {$fall ne ""} {
        puts [format "  the fall value lies within %.0f ps of the rise value, so no fall run" \
            [expr {$verify_deck::apart * 1e3}]]
    }

    foreach {label factor} {half 0.5 twice 2.0} {
        set offset [expr {$rise * $factor}]
        if {abs($offset - $rise) > $verify_deck::clear} {
            lappend plan rise_$label rise $offset
            lappend scaled $label $offset
        } else {
            puts [format "  %s the fresh value lies within %.0f ps of it, so no run" $label \
                [expr {$verify_deck::clear * 1e3}]]
        }
    }
}
puts "running [expr {[llength $plan] / 3}] decks, two at a time"
set results [verify_deck::simulate $plan]

# Reference runs

foreach edge [expr {$other eq "" ? "rise" : "rise fall"}] {
    check "setup $edge reference run captures on Q and Q_N" {
        set values [verify_deck::values $results ${edge}_reference]
        puts [format "  %s reference: clock-to-Q %s, clock-to-Q_N %s, bounds %s and %s" $edge \
            [verify_deck::picoseconds [dict get $values q_delay]] \
            [verify_deck::picoseconds [dict get $values qn_delay]] \
            [verify_deck::picoseconds [expr {$verify_deck::pushout * [dict get $values q_delay]}]] \
            [verify_deck::picoseconds [expr {$verify_deck::pushout * [dict get $values qn_delay]}]]]
        verify_deck::judge $values $values $edge
    } pass
}

# Rise runs 2 ps either side of the fresh value

check "setup rise at fresh - 2 ps fails" {
    verify_deck::verdict $results rise_early rise_reference rise
} fail
check "setup rise at fresh + 2 ps passes" {
    verify_deck::verdict $results rise_late rise_reference rise
} pass

# Fall run between the two fresh values

if {$other ne ""} {
    set expected [expr {$fall > $rise ? "fail" : "pass"}]
    set side [expr {$fall > $rise ? "+ 2 ps, where rise passes" : "- 2 ps, where rise fails"}]
    check "setup fall at rise fresh $side ([format %.2f [expr {$other * 1e3}]] ps): $expected" {
        verify_deck::verdict $results fall_swapped fall_reference fall
    } $expected
}

# Half and twice the fresh value

foreach {label offset} $scaled {
    set expected [expr {$offset > $rise ? "pass" : "fail"}]
    check "setup rise at $label the fresh value ([format %.2f [expr {$offset * 1e3}]] ps): $expected" {
        verify_deck::verdict $results rise_$label rise_reference rise
    } $expected
}
if {$rise eq ""} {
    check "setup rise at half and twice the fresh value" {
        verify_deck::values $results rise_half
    } run
}
