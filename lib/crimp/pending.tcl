# Open items guard

namespace eval crimp::pending {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    # Parts of a key that name an accuracy gate: the kit median (signoff's
    # reference check), the unseen constraint points and the timed paths
    variable accuracy {reference median verify unseen timed paths}

    # Accuracy rows that may stand while nothing of them is built, each only
    # with the reason "not built yet" and nothing more
    variable unbuilt {
        brief:check:timed_paths
    }

    # A reason states a measured error when it gives a figure in ps, ns or %
    # and names a bound anywhere, or gives a share of the bound
    variable figure {[0-9]\s*(ps\M|ns\M|%)}
    variable bound {\m(against|bounds?|limits?)\M}
    variable share {[0-9]\s*(%|times\M|x\M)?\s*(of|over)?\s*\m(its|the|a|their)\s+(whole\s+)?(bound|limit)s?\M}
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

# Cells of a corner's written library
#   A corner whose folder is missing or holds no Liberty file ships no cell;
#   a library folder that is missing cannot be read.
proc crimp::pending::shipped {library corner} {
    if {![file isdirectory $library]} {
        error "no library folder $library"
    }
    set found [glob -nocomplain -directory [file join $library $corner] *.lib]
    if {[llength $found] > 1} {
        error "expected one Liberty file in [file join $library $corner], found [llength $found]"
    }
    if {[llength $found] == 0} {
        return {}
    }
    return [crimp::libparse::cell_names [lindex $found 0]]
}

# Does a reason state a measured error against a bound
proc crimp::pending::measured {reason} {
    variable figure
    variable bound
    variable share
    if {[regexp -nocase -- $figure $reason] && [regexp -nocase -- $bound $reason]} {
        return 1
    }
    return [regexp -nocase -- $share $reason]
}

# Why a key of the written library is wrong, or empty where it is right
#   cells: the described cells
#   corners: the corners of the limits
proc crimp::pending::key_refusal {key cells corners} {
    if {[regexp {^[^:]+:liberty:([^/:]+)/([^/:]+)/present$} $key -> cell corner]} {
        if {$cell ni $cells} {
            return "names the cell $cell, which is not described"
        }
    } elseif {![regexp {^[^:]+:liberty:([^/:]+)/present$} $key -> corner]} {
        return ""
    }
    if {$corner ni $corners} {
        return "names the corner $corner, which is not one of [join $corners {, }]"
    }
    return ""
}

# Why a row with a measured error may not stand, or empty where it may
#   Only a cell that the written library leaves out may stand with its error,
#   under a key NAME:liberty:CELL/CORNER/present, or a corner that it leaves
#   out whole, under NAME:liberty:CORNER/present.
proc crimp::pending::measured_refusal {key reason library} {
    if {![measured $reason]} {
        return ""
    }
    if {[regexp {^[^:]+:liberty:([^/:]+)/([^/:]+)/present$} $key -> cell corner]} {
        if {[catch {shipped $library $corner} cells]} {
            return "states a measured error, and the library cannot be read: $cells"
        }
        if {$cell in $cells} {
            return "states a measured error for $cell at $corner, which the library ships"
        }
        return ""
    }
    if {[regexp {^[^:]+:liberty:([^/:]+)/present$} $key -> corner]} {
        if {[catch {shipped $library $corner} cells]} {
            return "states a measured error, and the library cannot be read: $cells"
        }
        if {[llength $cells]} {
            return "states a measured error for the corner $corner, whose library ships [join $cells {, }]"
        }
        return ""
    }
    return "states a measured error, and its key names no cell and corner left out of the library"
}

# What the written library leaves out with no row to say so, each as a line
#   A corner with no cell needs a row NAME:liberty:CORNER/present; a cell
#   missing from a corner that ships others needs NAME:liberty:CELL/CORNER/present.
proc crimp::pending::unlisted {text library cells corners} {
    set keys [lmap row [rows $text] {lindex $row 1}]
    set found {}
    foreach corner $corners {
        set shipped [shipped $library $corner]
        if {[llength $shipped] == 0} {
            if {[lsearch -regexp $keys "^\[^:\]+:liberty:$corner/present\$"] < 0} {
                lappend found "the library ships no cell at $corner, and no row NAME:liberty:$corner/present says so"
            }
            continue
        }
        foreach cell $cells {
            if {$cell ni $shipped && [lsearch -regexp $keys "^\[^:\]+:liberty:$cell/$corner/present\$"] < 0} {
                lappend found "the library leaves $cell out at $corner, and no row NAME:liberty:$cell/$corner/present says so"
            }
        }
    }
    return $found
}

# Accuracy rows that may not stand, each as "line N: row"
#   library: the written library's folder, with a folder a corner
proc crimp::pending::standing {text {library ""}} {
    variable unbuilt
    variable root
    if {$library eq ""} {
        set library [file join $root libs]
    }
    set cells [crimp::desc::names]
    set corners [lmap corner [crimp::config::corners] {dict get $corner name}]
    set found {}
    foreach row [rows $text] {
        lassign $row number key reason
        set refusal [key_refusal $key $cells $corners]
        if {$refusal eq ""} {
            set refusal [measured_refusal $key $reason $library]
        }
        if {$refusal ne ""} {
            lappend found "line $number: $key $reason ($refusal)"
            continue
        }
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

# Read a list file and refuse it while an accuracy row stands, or while the
# written library leaves out a described cell or a corner with no row
proc crimp::pending::check {path {library ""}} {
    variable root
    if {$library eq ""} {
        set library [file join $root libs]
    }
    if {![file readable $path]} {
        error "cannot read the pending list $path"
    }
    set fd [open $path]
    set text [read $fd]
    close $fd
    set found [standing $text $library]
    if {[llength $found]} {
        error "an accuracy check stands on $path:\n[join $found \n]"
    }
    set corners [lmap corner [crimp::config::corners] {dict get $corner name}]
    set missing [unlisted $text $library [crimp::desc::names] $corners]
    if {[llength $missing]} {
        error "$path does not list what $library leaves out:\n[join $missing \n]"
    }
    return [llength [rows $text]]
}
