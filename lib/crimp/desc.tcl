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
    if {![file readable $path]} {
        error "no cell description $path"
    }
    set fd [open $path]
    set text [read $fd]
    close $fd
    return [parse $text $path]
}

# Read the text of a description into a dict
#   path names the file in the dict and in errors; nothing is read from it
proc crimp::desc::parse {text path} {
    variable current
    set current [dict create name "" kind "" pins {} storage {} arcs {} checks {} \
        capacitance {} deferred {} grid {} table_grid {} file $path]
    set interp [interp create -safe]
    foreach command {cell pin ff latch arc check capacitance defer grid} {
        interp alias $interp $command {} crimp::desc::cmd_$command
    }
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
#   With -table {CORNER TIMING_TYPE PIN EDGE}, the points go into that one
#   setup or hold table only, and -round names the study round that added them.
proc crimp::desc::cmd_grid {axis points reason args} {
    variable current
    if {$axis ni {slew load constrained related}} {
        error "grid axis must be slew, load, constrained or related, not $axis"
    }
    foreach point $points {
        if {![string is double -strict $point] || $point <= 0} {
            error "grid point $point on $axis is not a positive number"
        }
    }
    set extra [options $args {table round}]
    if {![dict exists $extra table]} {
        if {[dict exists $extra round]} {
            error "grid points on $axis give -round without -table"
        }
        dict set current grid $axis [dict create points $points reason $reason]
        return
    }

    # one table's own points
    if {$axis ni {constrained related}} {
        error "a table of its own adds constrained or related points, not $axis"
    }
    if {[llength [dict get $extra table]] != 4} {
        error "-table must be {CORNER TIMING_TYPE PIN EDGE}, not \"[dict get $extra table]\""
    }
    lassign [dict get $extra table] corner type pin edge
    if {$edge ni {rise fall}} {
        error "-table edge must be rise or fall, not $edge"
    }
    set round [expr {[dict exists $extra round] ? [dict get $extra round] : 0}]
    if {![string is integer -strict $round] || $round < 0} {
        error "-round must be a whole number, not \"$round\""
    }
    dict lappend current table_grid [dict create corner $corner timing_type $type pin $pin \
        edge $edge axis $axis points $points reason $reason round $round]
}

# Points that a description adds to one setup or hold table
#   Returns axis -> points, for the constrained and related axes, of every
#   round or of one.
proc crimp::desc::table_points {desc corner type pin edge {round ""}} {
    set found [dict create constrained {} related {}]
    foreach entry [dict get $desc table_grid] {
        if {[dict get $entry corner] eq $corner && [dict get $entry timing_type] eq $type
                && [dict get $entry pin] eq $pin && [dict get $entry edge] eq $edge
                && ($round eq "" || [dict get $entry round] == $round)} {
            dict lappend found [dict get $entry axis] {*}[dict get $entry points]
        }
    }
    return $found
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
    foreach entry [dict get $desc table_grid] {
        set known 0
        foreach check [dict get $desc checks] {
            if {[dict get $check pin] eq [dict get $entry pin]
                    && [dict get $check timing_type] eq [dict get $entry timing_type]} {
                set known 1
            }
        }
        if {!$known} {
            error "[dict get $desc file]: grid points for [dict get $entry timing_type] of\
                [dict get $entry pin], which is not a check of the cell"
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

# Description lines for the middles that a constraint grid study picked
#   study: the study's JSON as a dict; returns cell -> text to append
proc crimp::desc::grid_lines {study} {
    foreach key {command commit round picks} {
        if {![dict exists $study $key]} {
            error "the study results have no $key"
        }
    }
    set round [dict get $study round]
    if {![string is integer -strict $round] || $round < 1 || $round > $crimp::verify::rounds} {
        error "the study results give round \"$round\", not a whole number from 1 to $crimp::verify::rounds"
    }

    # refuse a commit that the quoted reason of a line cannot hold
    if {[regexp {["\\\[\]$\{\}]} [dict get $study commit]]} {
        error "the study results give commit \"[dict get $study commit]\", which a description cannot quote"
    }

    # check every pick before any line is made
    set corners [lmap corner [crimp::config::corners] {dict get $corner name}]
    set seen {}
    set tables {}
    foreach pick [dict get $study picks] {
        check_pick $pick $corners
        set table [list [dict get $pick corner] [dict get $pick timing_type] [dict get $pick pin] [dict get $pick edge]]
        set key [list [dict get $pick cell] $table [dict get $pick axis] [expr {double([dict get $pick middle])}]]
        if {$key in $seen} {
            error "the study results pick [dict get $pick middle] ns on the [dict get $pick axis] axis\
                of [dict get $pick cell] $table twice"
        }
        lappend seen $key
        dict lappend tables [dict get $pick cell] [list $table [dict get $pick axis] \
            [dict get $pick middle] [dict get $pick share]]
    }

    set result {}
    dict for {cell picks} $tables {
        set lines [list "" "# constraint grid study round $round, commit [dict get $study commit],\
            written by crimp grid from the study's results"]
        set groups {}
        foreach pick $picks {
            lassign $pick table axis middle share
            dict lappend groups [list $table $axis] [list $middle $share]
        }
        foreach group [lsort -dictionary [dict keys $groups]] {
            lassign $group table axis
            set members [lsort -real -index 0 [dict get $groups $group]]
            set worst [lindex [lsort -real -decreasing -index 1 $members] 0]
            set reason [format "round %d of the constraint grid study at commit %s found the interpolated table over half its bound at these middles, worst %.2f of the bound at %s ns (Constraint grid study, round %d)" \
                $round [dict get $study commit] [lindex $worst 1] [lindex $worst 0] $round]
            lappend lines "grid $axis {[join [lmap member $members {lindex $member 0}] { }]} \"$reason\" -table {$table} -round $round"
        }
        dict set result $cell "[join $lines \n]\n"
    }
    return $result
}

# Refuse a pick of a study that a description could not take
proc crimp::desc::check_pick {pick corners} {
    foreach key {cell corner timing_type pin edge axis middle share} {
        if {![dict exists $pick $key]} {
            error "a pick of the study results has no $key"
        }
    }
    foreach key {cell timing_type pin} {
        if {![regexp {^[A-Za-z0-9_]+$} [dict get $pick $key]]} {
            error "a pick of the study results names $key \"[dict get $pick $key]\", which is not a plain name"
        }
    }
    set what "the pick of [dict get $pick cell] [dict get $pick timing_type] [dict get $pick pin]"
    if {[dict get $pick corner] ni $corners} {
        error "$what is at corner \"[dict get $pick corner]\", which is not one of [join $corners {, }]"
    }
    if {[dict get $pick edge] ni {rise fall}} {
        error "$what has edge \"[dict get $pick edge]\", not rise or fall"
    }
    if {[dict get $pick axis] ni {constrained related}} {
        error "$what is on axis \"[dict get $pick axis]\", not constrained or related"
    }
    set middle [dict get $pick middle]
    if {![string is double -strict $middle] || [string match -nocase *n* $middle] || $middle <= 0} {
        error "$what has middle \"$middle\", not a positive number of ns"
    }
    set share [dict get $pick share]
    if {![string is double -strict $share] || [string match -nocase *n* $share] || $share < 0} {
        error "$what has share \"$share\", not a number of 0 or more"
    }
}

# Append the middles that a study picked to the descriptions of their cells
#   Every pick, cell and description is checked first, and no file is written
#   unless all of them pass: each cell must have a description, which must
#   still load with the new lines and must not already hold a line of the
#   same round for any picked middle. Returns {file lines ...} in cell order.
proc crimp::desc::append_grid {study} {
    set added [grid_lines $study]
    set round [dict get $study round]
    set described [names]
    set texts {}
    dict for {cell lines} $added {
        if {$cell ni $described} {
            error "the study picked middles of $cell, which has no description [path $cell]"
        }
        set file [path $cell]
        set fd [open $file]
        set text [read $fd]
        close $fd
        set desc [parse $text $file]
        if {[dict get $desc name] ne $cell} {
            error "$file describes [dict get $desc name], not $cell"
        }

        # refuse a round that the description already holds
        foreach pick [dict get $study picks] {
            if {[dict get $pick cell] ne $cell} {
                continue
            }
            foreach entry [dict get $desc table_grid] {
                if {[dict get $entry round] != $round || [dict get $entry axis] ne [dict get $pick axis]} {
                    continue
                }
                set same 1
                foreach key {corner timing_type pin edge} {
                    if {[dict get $entry $key] ne [dict get $pick $key]} {
                        set same 0
                    }
                }
                foreach point [dict get $entry points] {
                    if {$same && $point == [dict get $pick middle]} {
                        error "$file already holds round $round's middle $point ns on the\
                            [dict get $pick axis] axis of [dict get $pick corner] [dict get $pick timing_type]\
                            [dict get $pick pin] [dict get $pick edge], so the study has been added before"
                    }
                }
            }
        }

        # load the description as it would be written
        if {[catch {parse "$text$lines" $file} message]} {
            error "the study's lines for $cell would leave a description that does not load: $message"
        }
        lappend texts $file $lines
    }

    # write only once every description has passed
    set result {}
    foreach {file lines} $texts {
        set fd [open $file a]
        puts -nonewline $fd $lines
        close $fd
        lappend result $file [regexp -all -line {^grid } $lines]
    }
    return $result
}
