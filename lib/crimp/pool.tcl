# Worker pool

namespace eval crimp::pool {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable free {}
    variable waiting {}
    variable running 0
    variable done 0
    variable transients 0
    variable failures {}
    variable runs_area runs
    # Open ngspice sessions, by the coroutine of the job that owns each
    variable sessions
    array set sessions {}
}

# Cores on this machine
#   nproc also follows OMP_NUM_THREADS, which a caller may set to 1 for its
#   own threads; the pool's workers are processes, so only the CPUs this
#   process may run on count.
proc crimp::pool::cores {} {
    if {[catch {exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc} count]
            || ![string is integer -strict $count]} {
        return 1
    }
    return $count
}

# Set up N worker slots, with their folders under build/AREA
#   verify keeps its own area, so it can run beside a characterisation.
proc crimp::pool::init {count {area runs}} {
    variable free
    variable waiting
    variable running
    variable transients
    variable failures
    variable runs_area $area
    if {![string is integer -strict $count] || $count < 1} {
        error "the number of jobs must be a whole number of at least 1, not $count"
    }
    set free {}
    for {set i 1} {$i <= $count} {incr i} {
        lappend free $i
    }
    set waiting {}
    set running 0
    set transients 0
    set failures {}
}

# Folder of a worker at a corner, with the kit's .spiceinit beside the deck
proc crimp::pool::folder {corner slot} {
    variable root
    variable runs_area
    set dir [file join $root build $runs_area $corner [format w%02d $slot]]
    if {![file exists [file join $dir .spiceinit]]} {
        file mkdir $dir
        file copy -force [dict get [crimp::kit::files] spiceinit] [file join $dir .spiceinit]
    }
    return $dir
}

# Environment in which ngspice loads the kit's models
proc crimp::pool::environment {} {
    set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    return [list PDK_ROOT=$pdk_root PDK=[crimp::kit::kit_name ""]]
}

# Take a free worker, waiting for one; call from inside a job
#   A released worker is handed straight to the job that waited longest;
#   were it put back in the free list, a job that had not waited could
#   take it first and push a waiting table to the end of the run.
proc crimp::pool::acquire {} {
    variable free
    variable waiting
    if {[llength $free] == 0 || [llength $waiting]} {
        lappend waiting [info coroutine]
        return [yield]
    }
    set slot [lindex $free 0]
    set free [lrange $free 1 end]
    return $slot
}

# Hand a worker on to the next waiting job
proc crimp::pool::release {slot} {
    variable free
    variable waiting
    if {[llength $waiting]} {
        set next [lindex $waiting 0]
        set waiting [lrange $waiting 1 end]
        after 0 [list $next $slot]
    } else {
        lappend free $slot
    }
}

# Run one deck in a free worker's folder; call from inside a job
#   A job that holds a session runs its decks there instead.
proc crimp::pool::spice {corner text} {
    variable free
    variable waiting
    variable transients
    variable sessions
    if {[info coroutine] eq ""} {
        error "crimp::pool::spice runs only inside a job"
    }
    if {[info exists sessions([info coroutine])]} {
        return [session_spice $corner $text]
    }

    set slot [acquire]

    try {
        set dir [folder $corner $slot]
        set fd [open [file join $dir deck.sp] w]
        puts -nonewline $fd $text
        close $fd

        # run ngspice and yield until it exits
        set command [list env -C $dir {*}[environment] ngspice -b deck.sp 2>@1]
        set pipe [open |$command r]
        fconfigure $pipe -blocking 0
        fileevent $pipe readable [list [info coroutine] output]
        set output ""
        while {1} {
            append output [read $pipe]
            if {[eof $pipe]} {
                break
            }
            yield
        }
        fconfigure $pipe -blocking 1
        set code 0
        if {[catch {close $pipe} message options]} {
            set status [dict get $options -errorcode]
            if {[lindex $status 0] eq "CHILDSTATUS"} {
                set code [lindex $status 2]
            } else {
                set code -1
            }
        }
        incr transients
        set fd [open [file join $dir deck.log] w]
        puts -nonewline $fd $output
        close $fd
    } finally {
        release $slot
    }
    return [dict create log $output code $code folder $dir]
}

# Hold one ngspice process for the rest of a job
#   The process starts with the first deck and keeps its circuit; a later
#   deck that differs only in its PWL sources is run after an alter of each
#   changed source, so the kit's models are read once.
proc crimp::pool::session_begin {corner} {
    variable sessions
    if {[info coroutine] eq ""} {
        error "a session is held only inside a job"
    }
    set sessions([info coroutine]) [dict create corner $corner slot [acquire] pipe "" \
        circuit "" sources {} runs 0]
}

# Close a job's session and hand its worker on
proc crimp::pool::session_end {} {
    variable sessions
    set owner [info coroutine]
    if {![info exists sessions($owner)]} {
        return
    }
    session_stop $owner
    release [dict get $sessions($owner) slot]
    unset sessions($owner)
}

# Stop the ngspice process of a session
proc crimp::pool::session_stop {owner} {
    variable sessions
    set pipe [dict get $sessions($owner) pipe]
    if {$pipe ne ""} {
        fileevent $pipe readable {}
        catch {puts $pipe quit; flush $pipe}
        catch {fconfigure $pipe -blocking 1}
        catch {close $pipe}
    }
    dict set sessions($owner) pipe ""
    dict set sessions($owner) circuit ""
    dict set sessions($owner) sources {}
}

# Circuit of a deck without its title, and its PWL sources
proc crimp::pool::deck_parts {text} {
    set at [string first "\n.control\n" $text]
    if {$at < 0} {
        error "a session deck needs a .control block"
    }
    set circuit [string range $text 0 $at]
    set control [string range $text [expr {$at + 10}] end]
    set end [string first "\n.endc" "\n$control"]
    if {$end < 0} {
        error "a session deck needs .endc"
    }
    set control [string range $control 0 [expr {$end - 1}]]
    set shape {}
    set sources {}
    set lines [split $circuit \n]
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^(v\S+)\s+\S+\s+\S+\s+PWL\((.*)\)\s*$} $line -> name points]} {
            set values [lmap value $points {
                if {[regexp {^([-+0-9.eE]+)n$} $value -> number]} {
                    set value ${number}e-9
                }
                set value
            }]
            dict set sources [string tolower $name] $values
            # the breakpoint source may change its length, which alter takes
            if {[string match -nocase vcrimp_fine* $name]} {
                lappend shape $name
            } else {
                lappend shape "$name [llength $values]"
            }
        } else {
            lappend shape $line
        }
    }
    return [dict create circuit $circuit control $control shape $shape sources $sources]
}

# Run one deck in the job's session
proc crimp::pool::session_spice {corner text} {
    variable sessions
    variable transients
    set owner [info coroutine]
    set session $sessions($owner)
    if {$corner ne [dict get $session corner]} {
        error "a session at [dict get $session corner] cannot run a deck at $corner"
    }
    set dir [folder $corner [dict get $session slot]]
    set parts [deck_parts $text]
    set fd [open [file join $dir deck.sp] w]
    puts -nonewline $fd $text
    close $fd

    # load the circuit, or alter the sources that moved
    set commands {}
    if {[dict get $session pipe] ne "" && [dict get $session shape] ne [dict get $parts shape]} {
        session_stop $owner
        set session $sessions($owner)
    }
    if {[dict get $session pipe] eq ""} {
        set fd [open [file join $dir circuit.sp] w]
        puts $fd "[dict get $parts circuit]\n.end"
        close $fd
        set pipe [open |[list env -C $dir {*}[environment] ngspice -p 2>@1] r+]
        fconfigure $pipe -blocking 0 -buffering line
        dict set session pipe $pipe
        lappend commands "source circuit.sp"
    } else {
        dict for {name values} [dict get $parts sources] {
            if {[dict get $session sources $name] eq $values} {
                continue
            }
            if {[string match vcrimp_fine* $name]} {
                lappend commands "compose crimp_fine start=[lindex $values 0] stop=[lindex $values end]\
                    lin=[llength $values]" "alter @$name\[pwl\] = crimp_fine"
            } else {
                lappend commands "alter @$name\[pwl\] = \[ [join $values { }] \]"
            }
        }
    }
    dict set session shape [dict get $parts shape]
    dict set session sources [dict get $parts sources]
    dict incr session runs
    set marker "crimp_end_[dict get $session runs]"
    set sessions($owner) $session
    lappend commands {*}[split [string trim [dict get $parts control]] \n] "destroy all" "echo $marker"

    # send the run and read up to its marker
    set pipe [dict get $session pipe]
    set output ""
    set code 0
    if {[catch {
        foreach command $commands {
            puts $pipe $command
        }
        flush $pipe
    } message]} {
        set code -1
        append output "session: $message\n"
    }
    fileevent $pipe readable [list $owner output]
    while {$code == 0} {
        append output [read $pipe]
        if {[regexp "(^|\n)$marker\r?\n" $output]} {
            break
        }
        if {[eof $pipe]} {
            set code -1
            append output "\nsession: ngspice ended before the run's end marker\n"
            break
        }
        yield
    }
    fileevent $pipe readable {}
    incr transients

    # keep the run's own log, without the prompts
    set lines [lmap line [split $output \n] {
        regsub {^ngspice [0-9]+ -> } $line {}
    }]
    set log [join $lines \n]
    set fd [open [file join $dir deck.log] w]
    puts -nonewline $fd $log
    close $fd
    if {$code != 0} {
        session_stop $owner
    }
    return [dict create log $log code $code folder $dir]
}

# Keep a void run's deck and log for inspection
proc crimp::pool::keep {run name} {
    variable root
    set dir [file join $root build runs void]
    file mkdir $dir
    foreach {from suffix} {deck.sp .sp deck.log .log} {
        set source [file join [dict get $run folder] $from]
        if {[file exists $source]} {
            file copy -force $source [file join $dir $name$suffix]
        }
    }
}

# Start a job as a coroutine; it runs once the event loop turns
proc crimp::pool::job {name script} {
    variable running
    variable done
    incr running
    set command ::crimp::pool::job_[incr done]
    coroutine $command crimp::pool::wrap $name $script
    after 0 $command
}

proc crimp::pool::wrap {name script} {
    variable running
    variable failures
    yield
    if {[catch {uplevel #0 $script} message]} {
        lappend failures $name $message
        puts "job $name failed: $message"
    }
    incr running -1
    if {$running == 0} {
        set ::crimp::pool::finished 1
    }
}

# Run every started job to its end
proc crimp::pool::run {} {
    variable running
    if {$running > 0} {
        vwait ::crimp::pool::finished
    }
}
