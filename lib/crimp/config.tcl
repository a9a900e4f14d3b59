# Configuration readers

package require json

namespace eval crimp::config {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    # Constraint points added to the kit's 4 x 4 grid on both axes (ns)
    variable constraint_points {0.0966 0.267}
}

# Find a Python with tomllib
proc crimp::config::python {} {
    foreach candidate [list /usr/bin/python3 [auto_execok python3]] {
        if {$candidate ne "" && [file executable $candidate]} {
            return $candidate
        }
    }
    error "no python3 with tomllib on this machine"
}

# Read a TOML file into a dict
proc crimp::config::toml {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set script {import json, sys, tomllib; print(json.dumps(tomllib.load(open(sys.argv[1], "rb")), allow_nan=False))}
    if {[catch {exec [python] -c $script $path 2>@1} text]} {
        error "cannot parse $path: $text"
    }
    return [json::json2dict $text]
}

# Corners, limits and kit from the locked limits file
proc crimp::config::limits {{path ""}} {
    variable root
    if {$path eq ""} {
        set path [file join $root signoff crimp.limits.toml]
    }
    set data [toml $path]
    foreach key {kit corner limits} {
        if {![dict exists $data $key]} {
            error "$path has no $key"
        }
    }
    return $data
}

# One corner by name
proc crimp::config::corner {name {path ""}} {
    set names {}
    foreach corner [dict get [limits $path] corner] {
        if {[dict get $corner name] eq $name} {
            return [crimp::config::corner_section $corner]
        }
        lappend names [dict get $corner name]
    }
    error "no corner named $name (corners: [join $names {, }])"
}

# Add the cornerMOSlv section name to a corner
proc crimp::config::corner_section {corner} {
    set process [dict get $corner process]
    if {$process ni {tt ss ff sf fs}} {
        error "corner [dict get $corner name] has an unknown process $process"
    }
    dict set corner section mos_$process
    return $corner
}

# All corners in file order
proc crimp::config::corners {{path ""}} {
    set result {}
    foreach corner [dict get [limits $path] corner] {
        lappend result [corner_section $corner]
    }
    return $result
}

# Method settings from spec/crimp.toml
proc crimp::config::spec {{path ""}} {
    variable root
    if {$path eq ""} {
        set path [file join $root spec crimp.toml]
    }
    set data [toml $path]
    foreach key {pushout_pct glitch_pct resolution_ps bracket_doublings load_pf} {
        if {![dict exists $data constraint $key]} {
            error "$path has no constraint.$key"
        }
        positive $path constraint.$key [dict get $data constraint $key]
    }
    if {![string is integer -strict [dict get $data constraint bracket_doublings]]} {
        error "$path: constraint.bracket_doublings is\
            \"[dict get $data constraint bracket_doublings]\", not a whole number"
    }
    return $data
}

# Refuse a setting that is not a positive number
#   A zero resolution would make the search halve for ever.
proc crimp::config::positive {path key value} {
    if {![string is double -strict $value] || [string match -nocase *n* $value]} {
        error "$path: $key is \"$value\", not a number"
    }
    if {$value <= 0} {
        error "$path: $key is $value, not a positive number"
    }
    return $value
}
