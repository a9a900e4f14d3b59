# Cell descriptions

namespace eval crimp::desc {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable current
    variable deferrable {recovery_rising recovery_falling removal_rising removal_falling
        min_pulse_width non_seq_setup_rising non_seq_setup_falling
        non_seq_hold_rising non_seq_hold_falling power}
}

# Path of a cell's description
proc crimp::desc::path {cell} {
    variable root
    return [file join $root cells $cell.tcl]
}

# Cells with a description, by name
proc crimp::desc::names {} {
    variable root
    return [lsort [lmap path [glob -nocomplain -directory [file join $root cells] *.tcl] {
        file rootname [file tail $path]
    }]]
}

# Load a description file into a dict
proc crimp::desc::load {path} {
    variable current
    if {![file readable $path]} {
        error "no cell description $path"
    }
    set current [dict create name "" kind "" pins {} storage {} arcs {} checks {} \
        capacitance {} deferred {} grid {} file $path]
    set interp [interp create -safe]
    foreach command {cell pin ff latch arc check capacitance defer grid} {
        interp alias $interp $command {} crimp::desc::cmd_$command
    }
    set fd [open $path]
    set text [read $fd]
    close $fd
    set failed [catch {$interp eval $text} message]
    interp delete $interp
    if {$failed} {
        error "$path: $message"
    }
    if {[dict get $current name] eq ""} {
        error "$path names no cell"
    }
    validate $current
    return $current
}

# Load the description of a cell by name
proc crimp::desc::cell {name} {
    set desc [load [path $name]]
    if {[dict get $desc name] ne $name} {
        error "[path $name] describes [dict get $desc name], not $name"
    }
    return $desc
}

# Split trailing -option value pairs
proc crimp::desc::options {words allowed} {
    set result {}
    foreach {key value} $words {
        set key [string trimleft $key -]
        if {$key ni $allowed} {
            error "unknown option -$key, expected one of $allowed"
        }
        dict set result $key $value
    }
    return $result
}

proc crimp::desc::cmd_cell {name kind} {
    variable current
    if {$kind ni {flipflop latch combinational}} {
        error "unknown cell kind $kind"
    }
    dict set current name $name
    dict set current kind $kind
}

proc crimp::desc::cmd_pin {name direction args} {
    variable current
    if {$direction ni {input output}} {
        error "pin $name: unknown direction $direction"
    }
    set pin [dict create direction $direction clock 0 function ""]
    if {[lindex $args 0] eq "-clock"} {
        dict set pin clock 1
        set args [lrange $args 1 end]
    }
    set pin [dict merge $pin [options $args {function}]]
    dict set current pins $name $pin
}

# Storage group with its required attributes
proc crimp::desc::storage {type state state_n words allowed required} {
    variable current
    set storage [dict create type $type state $state state_n $state_n]
    set storage [dict merge $storage [options $words $allowed]]
    foreach key $required {
        if {![dict exists $storage $key]} {
            error "$type without -$key"
        }
    }
    dict set current storage $storage
}

proc crimp::desc::cmd_ff {state state_n args} {
    storage ff $state $state_n $args {clocked_on next_state clear preset
        clear_preset_var1 clear_preset_var2} {clocked_on next_state}
}

proc crimp::desc::cmd_latch {state state_n args} {
    storage latch $state $state_n $args {enable data_in clear preset
        clear_preset_var1 clear_preset_var2} {enable data_in}
}

proc crimp::desc::cmd_arc {pin related type sense args} {
    variable current
    set arc [dict create pin $pin related_pin $related timing_type $type \
        timing_sense $sense when "" sdf_cond "" deck "" sides {}]
    set arc [dict merge $arc [options $args {when sdf_cond deck sides}]]
    if {[dict get $arc deck] eq ""} {
        error "arc $related to $pin has no -deck"
    }
    dict lappend current arcs $arc
}

proc crimp::desc::cmd_check {pin related type args} {
    variable current
    set check [dict create pin $pin related_pin $related timing_type $type \
        when "" sdf_cond "" deck constraint sides {}]
    set check [dict merge $check [options $args {when sdf_cond deck sides}]]
    dict lappend current checks $check
}

proc crimp::desc::cmd_capacitance {pin args} {
    variable current
    if {[llength $args] == 0} {
        error "capacitance of $pin lists no state"
    }
    dict set current capacitance $pin $args
}

proc crimp::desc::cmd_defer {args} {
    variable current
    variable deferrable
    foreach kind $args {
        if {$kind ni $deferrable} {
            error "$kind cannot be deferred"
        }
        dict lappend current deferred $kind
    }
}

# Points added to the kit's index, with the study that needs them
proc crimp::desc::cmd_grid {axis points reason} {
    variable current
    if {$axis ni {slew load constrained related}} {
        error "grid axis must be slew, load, constrained or related, not $axis"
    }
    foreach point $points {
        if {![string is double -strict $point] || $point <= 0} {
            error "grid point $point on $axis is not a positive number"
        }
    }
    dict set current grid $axis [dict create points $points reason $reason]
}

# Cross-check pins named by arcs, checks and capacitance
proc crimp::desc::validate {desc} {
    set pins [dict get $desc pins]
    foreach arc [concat [dict get $desc arcs] [dict get $desc checks]] {
        foreach key {pin related_pin} {
            set name [dict get $arc $key]
            if {![dict exists $pins $name]} {
                error "[dict get $desc file]: arc names unknown pin $name"
            }
        }
        foreach {side levels} [dict get $arc sides] {
            if {![dict exists $pins $side]} {
                error "[dict get $desc file]: side state names unknown pin $side"
            }
        }
    }
    dict for {pin states} [dict get $desc capacitance] {
        if {![dict exists $pins $pin] || [dict get $pins $pin direction] ne "input"} {
            error "[dict get $desc file]: capacitance of $pin, which is not an input"
        }
    }
    dict for {pin info} $pins {
        if {[dict get $info direction] eq "input" && ![dict exists $desc capacitance $pin]} {
            error "[dict get $desc file]: input $pin has no capacitance states"
        }
    }
}

# Side states of an arc as a list of pin-level dicts
proc crimp::desc::side_states {arc} {
    set states [list {}]
    foreach {pin levels} [dict get $arc sides] {
        set next {}
        foreach state $states {
            foreach level $levels {
                lappend next [dict merge $state [dict create $pin $level]]
            }
        }
        set states $next
    }
    return $states
}
