# Deck building

namespace eval crimp::deck {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    # Edge used for every input change that is not measured (ns, 20-80 %)
    variable sharp 0.0186
    # Transient settings of decks/steps.toml, read once
    variable steps ""
    # Deck kinds that take a setting of their own
    variable kinds {clock reset capacitance setup hold}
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

# Common fields of every deck, with the transient settings of one use
#   use: characterise or reference, or a dict of deck kind -> setting
proc crimp::deck::common {cell corner netlist ports {use characterise}} {
    return [dict create CELL $cell CORNER [dict get $corner name] \
        SECTION [dict get $corner section] TEMP [dict get $corner temp] \
        VDD [dict get $corner vdd] NETLIST $netlist \
        INSTANCE [instance $ports $cell] STEPS [settings $use]]
}

# Read and check decks/steps.toml
proc crimp::deck::load_steps {{path ""}} {
    variable root
    variable kinds
    if {$path eq ""} {
        set path [file join $root decks steps.toml]
    }
    set data [crimp::config::toml $path]
    if {![dict exists $data setting]} {
        error "$path has no \[setting\] table"
    }
    dict for {name setting} [dict get $data setting] {
        dict for {key value} $setting {
            if {$key ni {step_ps max_step_ps fine_ps}} {
                error "$path: setting $name has an unknown key $key"
            }
            crimp::config::positive $path setting.$name.$key $value
        }
        if {![dict exists $setting step_ps]} {
            error "$path: setting $name has no step_ps"
        }
    }
    foreach use {characterise reference} {
        if {![dict exists $data $use]} {
            error "$path has no \[$use\] table"
        }
        foreach kind $kinds {
            if {![dict exists $data $use $kind]} {
                error "$path: \[$use\] has no setting for $kind decks"
            }
            set name [dict get $data $use $kind]
            if {![dict exists $data setting $name]} {
                error "$path: \[$use\] $kind names $name, which is not a setting"
            }
        }
    }
    return $data
}

# One named setting, with its name
proc crimp::deck::setting {name} {
    variable steps
    if {$steps eq ""} {
        set steps [load_steps]
    }
    if {![dict exists $steps setting $name]} {
        error "no transient setting $name in decks/steps.toml"
    }
    return [dict merge [dict get $steps setting $name] [dict create name $name]]
}

# Settings of every deck kind for a use
proc crimp::deck::settings {use} {
    variable steps
    variable kinds
    if {$steps eq ""} {
        set steps [load_steps]
    }
    if {$use in {characterise reference}} {
        set result {}
        foreach kind $kinds {
            dict set result $kind [setting [dict get $steps $use $kind]]
        }
        return $result
    }
    foreach kind $kinds {
        if {![dict exists $use $kind]} {
            error "no transient setting for $kind decks"
        }
    }
    return $use
}

# The same setting for every deck kind
proc crimp::deck::uniform {name} {
    variable kinds
    set result {}
    foreach kind $kinds {
        dict set result $kind [setting $name]
    }
    return $result
}

# Largest internal step (ps) of a setting
#   Where a setting gives none, it is a shade under the print step. With a
#   largest step of exactly 1, 2 or 5 ps, ngspice's time points can fall on
#   whole multiples of it, where the stop time and many of the six-figure
#   PWL corners lie too; it can then arrive within rounding (about 1e-23 s)
#   of one and abort there with "Timestep too small ... vvss#branch"
#   (report Step study, first run, void runs). 0.999371 of the print step
#   keeps the time points off that grid.
proc crimp::deck::largest_step {setting} {
    if {[dict exists $setting max_step_ps]} {
        return [dict get $setting max_step_ps]
    }
    return [expr {[dict get $setting step_ps] * 0.999371}]
}

# Transient line and breakpoint source of a deck kind
#   windows: {from to} pairs (ns) of what the deck measures; stop in ns
proc crimp::deck::transient {common kind windows stop} {
    set setting [dict get $common STEPS $kind]
    set step [dict get $setting step_ps]
    set largest [largest_step $setting]
    # stop on a whole print step: a stop between two steps can leave ngspice a
    # last step of 1e-24 s before it, and the run then aborts at its stop time
    set end [expr {ceil($stop * 1e3 / $step - 1e-6) * $step}]
    set fields [dict create TRAN [format "tran %gp %.10gp 0 %.10gp" $step $end $largest] FINE ""]
    if {[dict exists $setting fine_ps]} {
        dict set fields FINE [fine [clip_windows $windows $stop] [expr {[dict get $setting fine_ps] * 1e-3}]]
    }
    return $fields
}

# Windows within the run, in the deck's own order
#   Each window keeps its own source, so a session's decks keep their shape.
proc crimp::deck::clip_windows {windows stop} {
    set result {}
    foreach window $windows {
        lassign $window from to
        lappend result [list [expr {max(0.0, $from)}] [expr {max(0.0, min($stop, $to))}]]
    }
    return $result
}

# A source a window, whose PWL corners put breakpoints every spacing (ns)
#   Every corner of a PWL source is a breakpoint, whatever its level, and
#   ngspice shortens its step after each; the sources drive nothing. The
#   coefficients are one even ramp from the window's start in half
#   spacings, so a session can alter them from a compose of three numbers
#   instead of a line longer than ngspice reads.
proc crimp::deck::fine {windows spacing} {
    set lines {}
    set index 0
    foreach window $windows {
        incr index
        lassign $window from to
        set pairs [expr {int(ceil(($to - $from) / $spacing - 1e-9)) + 1}]
        set half [expr {$spacing / 2.0}]
        set values {}
        for {set i 0} {$i < 2 * $pairs} {incr i} {
            lappend values [format %.10g [expr {($from + $i * $half) * 1e-9}]]
        }
        lappend lines "vcrimp_fine$index crimp_fine$index 0 PWL([join $values { }])" \
            "rcrimp_fine$index crimp_fine$index 0 1meg"
    }
    return [join $lines \n]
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
