# Worker pool

namespace eval crimp::pool {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable free {}
    variable waiting {}
    variable running 0
    variable done 0
    variable transients 0
    variable failures {}
}

# Cores on this machine
proc crimp::pool::cores {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count]} {
        return 1
    }
    return $count
}

# Set up N worker slots
proc crimp::pool::init {count} {
    variable free
    variable waiting
    variable running
    variable transients
    variable failures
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
    set dir [file join $root build runs $corner [format w%02d $slot]]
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

# Run one deck in a free worker's folder; call from inside a job
proc crimp::pool::spice {corner text} {
    variable free
    variable waiting
    variable transients
    if {[info coroutine] eq ""} {
        error "crimp::pool::spice runs only inside a job"
    }

    # wait for a free worker
    while {[llength $free] == 0} {
        lappend waiting [info coroutine]
        yield
    }
    set slot [lindex $free 0]
    set free [lrange $free 1 end]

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

        # hand the worker on
        lappend free $slot
        if {[llength $waiting]} {
            set next [lindex $waiting 0]
            set waiting [lrange $waiting 1 end]
            after 0 $next
        }
    }
    return [dict create log $output code $code folder $dir]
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
