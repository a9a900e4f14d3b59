# Deck building

namespace eval crimp::deck {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    # Edge used for every input change that is not measured (ns, 20-80 %)
    variable sharp 0.0186
    variable step 20p
}

# Full rail-to-rail time of a straight ramp with this 20-80 % slew
proc crimp::deck::ramp {slew} {
    return [expr {$slew / 0.6}]
}

# Settling time after an edge, scaled from typical by supply and process (ns)
proc crimp::deck::settle {corner load} {
    set factor [dict get {ff 0.8 tt 1.0 ss 1.6 sf 1.2 fs 1.2} [dict get $corner process]]
    set scale [expr {$factor * 1.2 / [dict get $corner vdd]}]
    return [expr {$scale * (1.2 + 14.0 * $load)}]
}

# Read a template from decks/
proc crimp::deck::template {name} {
    variable root
    set path [file join $root decks $name.sp]
    if {![file readable $path]} {
        error "no deck template $path"
    }
    set fd [open $path]
    set text [read $fd]
    close $fd
    return $text
}

# Fill a template's {{NAME}} fields, refusing any left over
proc crimp::deck::fill {text fields} {
    set map {}
    dict for {key value} $fields {
        lappend map "{{$key}}" $value
    }
    set text [string map $map $text]
    if {[regexp {\{\{([A-Z_]+)\}\}} $text -> missing]} {
        error "deck field $missing has no value"
    }
    return $text
}

# Input waveforms: a dict of pin -> list of {time level ramp} moves
proc crimp::deck::waves {initial} {
    set waves {}
    dict for {pin level} $initial {
        dict set waves $pin [list [list 0 $level 0]]
    }
    return $waves
}

proc crimp::deck::move {wavesVar pin time level {ramp ""}} {
    upvar 1 $wavesVar waves
    variable sharp
    if {$ramp eq ""} {
        set ramp [ramp $sharp]
    }
    dict lappend waves $pin [list $time $level $ramp]
}

# PWL sources for every input
proc crimp::deck::sources {waves vdd} {
    set lines {}
    dict for {pin moves} $waves {
        set level [lindex $moves 0 1]
        set points [list 0 [expr {$level * $vdd}]]
        set last 0.0
        foreach move [lrange $moves 1 end] {
            lassign $move time new ramp
            if {$time < $last} {
                error "input $pin moves at $time ns, before its previous move ends at $last ns"
            }
            if {$new == $level} {
                continue
            }
            lappend points [format %.6gn $time] [expr {$level * $vdd}]
            lappend points [format %.6gn [expr {$time + $ramp}]] [expr {$new * $vdd}]
            set level $new
            set last [expr {$time + $ramp}]
        }
        lappend lines "v$pin $pin 0 PWL([join $points { }])"
    }
    return [join $lines \n]
}

# Instance line in the kit's port order, supplies last
proc crimp::deck::instance {ports cell} {
    return "xdut [join $ports { }] $cell"
}

# Common fields of every deck
proc crimp::deck::common {cell corner netlist ports} {
    variable step
    return [dict create CELL $cell CORNER [dict get $corner name] \
        SECTION [dict get $corner section] TEMP [dict get $corner temp] \
        VDD [dict get $corner vdd] NETLIST $netlist STEP $step \
        INSTANCE [instance $ports $cell]]
}

# Delay and transition measures of one output edge
proc crimp::deck::edge_measures {suffix related related_edge output edge start vdd} {
    set mid [expr {0.5 * $vdd}]
    set low [expr {0.2 * $vdd}]
    set high [expr {0.8 * $vdd}]
    set td [format %.6gn $start]
    if {$edge eq "rise"} {
        set from $low
        set to $high
    } else {
        set from $high
        set to $low
    }
    return [join [list \
        "meas tran delay_$suffix trig v($related) val=$mid td=$td $related_edge=1 targ v($output) val=$mid td=$td $edge=1" \
        "meas tran transition_$suffix trig v($output) val=$from td=$td $edge=1 targ v($output) val=$to td=$td $edge=1" \
        "print delay_$suffix" \
        "print transition_$suffix"] \n]
}

# Folder for runs outside the pool: the kit's .spiceinit and a cell's netlist
proc crimp::deck::workspace {dir cell} {
    set files [crimp::kit::files]
    file delete -force $dir
    file mkdir $dir
    file copy [dict get $files spiceinit] [file join $dir .spiceinit]
    set netlist [file join $dir $cell.sp]
    set fd [open $netlist w]
    puts $fd [crimp::kit::subckt_text [dict get $files spice] $cell]
    close $fd
    return $netlist
}

# Run one deck in a workspace; returns the log
proc crimp::deck::run_here {dir deck {name deck}} {
    set fd [open [file join $dir $name.sp] w]
    puts -nonewline $fd [dict get $deck text]
    close $fd
    catch {exec env -C $dir {*}[crimp::pool::environment] ngspice -b $name.sp 2>@1} log
    return $log
}
