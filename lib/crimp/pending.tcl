# Open items guard

namespace eval crimp::pending {
    # Parts of a key that name an accuracy gate: the kit median (signoff's
    # reference check), the unseen constraint points and the timed paths
    variable accuracy {reference median verify unseen timed paths}

    # Accuracy rows that may stand while nothing of them is built, each only
    # with the reason "not built yet" and nothing more
    variable unbuilt {
        brief:check:timed_paths
    }
}

# Rows of a list as {line number, key, reason}; a garbled row is an error
proc crimp::pending::rows {text} {
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set trimmed [string trim $line]
        if {$trimmed eq "" || [string index $trimmed 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $trimmed -> key reason]} {
            error "line $number has a key and no reason: $line"
        }
        if {![regexp {^[A-Za-z0-9_.*/-]+(:[A-Za-z0-9_.*/\[\]-]+)+$} $key]} {
            error "line $number has a garbled key \"$key\""
        }
        lappend rows [list $number $key $reason]
    }
    return $rows
}

# Does a key name an accuracy gate
proc crimp::pending::accuracy {key} {
    variable accuracy
    set lower [string tolower $key]
    foreach word $accuracy {
        if {[string first $word $lower] >= 0} {
            return 1
        }
    }
    return 0
}

# Accuracy rows that may not stand, each as "line N: row"
proc crimp::pending::standing {text} {
    variable unbuilt
    set found {}
    foreach row [rows $text] {
        lassign $row number key reason
        if {![accuracy $key]} {
            continue
        }
        if {$key in $unbuilt && $reason eq "not built yet"} {
            continue
        }
        lappend found "line $number: $key $reason"
    }
    return $found
}

# Read a list file and refuse it while an accuracy row stands
proc crimp::pending::check {path} {
    if {![file readable $path]} {
        error "cannot read the pending list $path"
    }
    set fd [open $path]
    set text [read $fd]
    close $fd
    set found [standing $text]
    if {[llength $found]} {
        error "an accuracy check stands on $path:\n[join $found \n]"
    }
    return [llength [rows $text]]
}
