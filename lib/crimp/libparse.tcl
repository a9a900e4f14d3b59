# Liberty group reader

namespace eval crimp::libparse {
    variable texts
    variable offsets
    variable headers
    variable cells
    array set texts {}
    array set offsets {}
    array set headers {}
    array set cells {}
}

# Split Liberty text into tokens
proc crimp::libparse::tokens {text} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\\\r?\n} $text " " text

    # Keep line ends as tokens, so a simple attribute cannot run past its line
    return [regexp -all -inline {"[^"]*"|\n|[{}();:,]|[^\s{}();:,"]+} $text]
}

# Step over line ends
proc crimp::libparse::skip {tokensName indexName} {
    upvar 1 $tokensName tokens $indexName index
    while {[lindex $tokens $index] eq "\n"} {
        incr index
    }
    return [lindex $tokens $index]
}

proc crimp::libparse::unquote {token} {
    if {[string index $token 0] eq "\"" && [string index $token end] eq "\""} {
        return [string range $token 1 end-1]
    }
    return $token
}

# Parse the first group of a text into a node
proc crimp::libparse::group {text {where "Liberty text"}} {
    set tokens [tokens $text]
    set index 0
    set type [skip tokens index]
    incr index
    if {$type eq "" || [skip tokens index] ne "("} {
        error "$where does not begin with a group"
    }
    incr index
    set arguments [arguments tokens index $type $where]
    if {[skip tokens index] ne "\{"} {
        error "$where: $type ([join $arguments {, }]) has no body"
    }
    incr index
    return [body tokens index $type $arguments $where]
}

# Read a parenthesised argument list
proc crimp::libparse::arguments {tokensName indexName name where} {
    upvar 1 $tokensName tokens $indexName index
    set result {}
    set words {}
    set count [llength $tokens]
    while {$index < $count} {
        set token [lindex $tokens $index]
        incr index
        switch -- $token {
            ")" {
                if {[llength $words] || [llength $result]} {
                    lappend result [join $words " "]
                }
                return $result
            }
            "," {
                lappend result [join $words " "]
                set words {}
            }
            "\n" {
            }
            "\{" - "\}" - ";" {
                error "$where: arguments of $name are not closed"
            }
            default {
                lappend words [unquote $token]
            }
        }
    }
    error "$where: arguments of $name run to the end of the text"
}

# Read statements up to the closing brace
proc crimp::libparse::body {tokensName indexName type arguments where} {
    upvar 1 $tokensName tokens $indexName index
    set node [dict create type $type args $arguments attributes {} complex {} groups {}]
    set count [llength $tokens]
    while {$index < $count} {
        set name [lindex $tokens $index]
        incr index
        if {$name eq "\}"} {
            return $node
        }
        if {$name eq ";" || $name eq "\n"} {
            continue
        }
        if {[string length $name] == 1 && [string first $name "{}():,"] >= 0} {
            error "$where: unexpected \"$name\" in $type ([join $arguments {, }])"
        }
        set next [skip tokens index]
        incr index
        if {$next eq ":"} {
            set words {}
            while {$index < $count} {
                set token [lindex $tokens $index]
                if {$token in {; \{ \}} || ($token eq "\n" && [llength $words])} {
                    break
                }
                if {$token eq "\n"} {
                    incr index
                    continue
                }
                lappend words [unquote $token]
                incr index
            }
            if {[lindex $tokens $index] ne ";"} {
                error "$where: attribute $name in $type ([join $arguments {, }]) has no \";\""
            }
            incr index
            dict set node attributes $name [join $words " "]
        } elseif {$next eq "("} {
            set values [arguments tokens index $name $where]
            set mark $index
            set after [skip tokens index]
            if {$after eq "\{"} {
                incr index
                dict lappend node groups [body tokens index $name $values $where]
            } else {
                if {$after eq ";"} {
                    incr index
                } else {
                    set index $mark
                }
                dict set node complex $name $values
            }
        } else {
            error "$where: expected \":\" or \"(\" after $name in $type ([join $arguments {, }])"
        }
    }
    error "$where: $type ([join $arguments {, }]) is not closed"
}

# Child groups of one type
proc crimp::libparse::children {node type} {
    set result {}
    foreach child [dict get $node groups] {
        if {[dict get $child type] eq $type} {
            lappend result $child
        }
    }
    return $result
}

proc crimp::libparse::attribute {node name {default ""}} {
    if {[dict exists $node attributes $name]} {
        return [dict get $node attributes $name]
    }
    return $default
}

# Split an index argument into numbers
proc crimp::libparse::numbers {text where} {
    set result {}
    foreach item [split $text ,] {
        set item [string trim $item]
        if {![string is double -strict $item]} {
            error "$where: \"$item\" is not a number"
        }
        lappend result $item
    }
    return $result
}

# Load a Liberty file and index its cells, again only when its text changed
proc crimp::libparse::load {path} {
    variable texts
    variable offsets
    variable headers
    variable cells
    set path [file normalize $path]
    if {![file readable $path]} {
        error "cannot read Liberty file $path"
    }

    # Compare the whole text, because a rewrite of the same size within one
    # second keeps both the mtime and the size
    set fd [open $path]
    set text [read $fd]
    close $fd
    if {[info exists texts($path)] && $texts($path) eq $text} {
        return $path
    }

    # Drop anything parsed from an older copy
    array unset headers $path
    array unset cells [string map {* \\* ? \\? [ \\[ ] \\]} $path],*

    # Find each cell line, and skip test_cell groups
    set found {}
    foreach {match name} [regexp -all -indices -line -inline \
            {^[ \t]*cell[ \t]*\([ \t]*"?([^")\s]+)"?[ \t]*\)} $text] {
        dict set found [string range $text {*}$name] [lindex $match 0]
    }
    set texts($path) $text
    set offsets($path) $found
    return $path
}

# Library group without its cells
proc crimp::libparse::header {path} {
    variable texts
    variable offsets
    variable headers
    set path [load $path]
    if {![info exists headers($path)]} {
        set text $texts($path)
        set first [string length $text]
        dict for {name start} $offsets($path) {
            set first [expr {min($first, $start)}]
        }
        set headers($path) [group "[string range $text 0 $first-1]\n\}" $path]
        if {[dict get $headers($path) type] ne "library"} {
            error "$path: first group is [dict get $headers($path) type], not library"
        }
    }
    return $headers($path)
}

# One cell group, parsed on first use
proc crimp::libparse::cell {path name} {
    variable texts
    variable offsets
    variable cells
    set path [load $path]
    if {![info exists cells($path,$name)]} {
        if {![dict exists $offsets($path) $name]} {
            error "$path has no cell $name"
        }
        set start [dict get $offsets($path) $name]

        # End the text at the next cell line, so a missing brace is caught here
        set end [string length $texts($path)]
        dict for {other offset} $offsets($path) {
            if {$offset > $start && $offset < $end} {
                set end $offset
            }
        }
        set cells($path,$name) [group [string range $texts($path) $start $end-1] "$path, cell $name"]
    }
    return $cells($path,$name)
}

# Cell names in file order
proc crimp::libparse::cell_names {path} {
    variable offsets
    set path [load $path]
    return [dict keys $offsets($path)]
}
