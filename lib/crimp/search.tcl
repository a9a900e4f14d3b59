# Constraint searches

namespace eval crimp::search {}

# Outcome of one offset under one criterion, reusing earlier runs
proc crimp::search::outcome {evaluate criterion offset historyVar} {
    upvar 1 $historyVar history
    set key [format %.12g $offset]
    if {![dict exists $history $key]} {
        dict set history $key [{*}$evaluate $offset]
    }
    return [dict get $history $key $criterion]
}

# Halve a proved bracket until it is no wider than the resolution
proc crimp::search::halve {evaluate criterion lo hi resolution historyVar} {
    upvar 1 $historyVar history
    while {$hi - $lo > $resolution * (1.0 + 1e-9)} {
        set middle [expr {($lo + $hi) / 2.0}]
        if {[outcome $evaluate $criterion $middle history]} {
            set hi $middle
        } else {
            set lo $middle
        }
    }
    return [list $lo $hi]
}

# Smallest passing offset: prove the bracket, then halve it
#   lo must fail and hi pass; a bracket that does not is widened by
#   doubling, at most doublings times. Offsets and resolution in ns.
proc crimp::search::find {evaluate criterion lo hi resolution doublings historyVar} {
    upvar 1 $historyVar history
    if {$hi <= $lo} {
        error "start bracket \[$lo, $hi\] is empty"
    }
    set pass_hi [outcome $evaluate $criterion $hi history]
    set pass_lo [outcome $evaluate $criterion $lo history]
    set widened 0
    while {!$pass_hi || $pass_lo} {
        if {!$pass_hi && $pass_lo} {
            error [format "%s passes at %.4f ns and fails at %.4f ns, so it is not monotonic" \
                $criterion $lo $hi]
        }
        if {$widened >= $doublings} {
            error [format "no %s bracket after %d doublings: \[%.4f, %.4f\] ns %s" $criterion \
                $doublings $lo $hi [expr {$pass_lo ? "passes at both ends" : "fails at both ends"}]]
        }
        incr widened
        set width [expr {$hi - $lo}]
        if {$pass_lo} {
            set hi $lo
            set lo [expr {$lo - 2.0 * $width}]
            set pass_lo [outcome $evaluate $criterion $lo history]
        } else {
            set lo $hi
            set hi [expr {$hi + 2.0 * $width}]
            set pass_hi [outcome $evaluate $criterion $hi history]
        }
    }

    # halve to the resolution
    lassign [halve $evaluate $criterion $lo $hi $resolution history] lo hi
    return [dict create value $hi lo $lo hi $hi doublings $widened]
}

# Smallest passing offset, searched outwards from a guess
#   The first run is at the guess and the second one step away on the side
#   that the first points to; the step doubles until the outcome changes,
#   at most doublings times, and the proved bracket is halved.
#   A run already proved on the walking side ends the walk where the next
#   step would pass it: proved is {fail pass}, either end may be empty.
proc crimp::search::from {evaluate criterion guess step resolution doublings historyVar {proved {"" ""}}} {
    upvar 1 $historyVar history
    if {$step <= 0} {
        error "search step $step is not positive"
    }
    lassign $proved failing passing
    if {$failing ne "" && $passing ne "" && ($guess <= $failing || $guess >= $passing)} {
        return [find $evaluate $criterion $failing $passing $resolution $doublings history]
    }
    set pass [outcome $evaluate $criterion $guess history]
    set edge $guess
    set widened 0
    while {1} {
        set next [expr {$pass ? $edge - $step : $edge + $step}]
        if {$pass && $failing ne "" && $next <= $failing} {
            set next $failing
        } elseif {!$pass && $passing ne "" && $next >= $passing} {
            set next $passing
        }
        if {[outcome $evaluate $criterion $next history] != $pass} {
            break
        }
        if {$widened >= $doublings} {
            error [format "no %s bracket after %d doublings from %.4f ns: %s at %.4f and %.4f ns" \
                $criterion $doublings $guess [expr {$pass ? "passes" : "fails"}] $guess $next]
        }
        incr widened
        set edge $next
        set step [expr {2.0 * $step}]
    }
    if {$pass} {
        set lo $next
        set hi $edge
    } else {
        set lo $edge
        set hi $next
    }

    # halve to the resolution
    lassign [halve $evaluate $criterion $lo $hi $resolution history] lo hi
    return [dict create value $hi lo $lo hi $hi doublings $widened]
}

# Tightest bracket that earlier runs prove for a criterion
proc crimp::search::proven {history criterion} {
    set hi ""
    foreach key [lsort -real [dict keys $history]] {
        if {[dict get $history $key $criterion]} {
            set hi $key
            break
        }
    }
    set lo ""
    foreach key [lsort -real -decreasing [dict keys $history]] {
        if {($hi eq "" || $key < $hi) && ![dict get $history $key $criterion]} {
            set lo $key
            break
        }
    }
    return [list $lo $hi]
}

# Both criteria from one set of runs: pushout first, then pass-fail
#   seed and pf_seed are a start bracket {lo hi}, a single guess, or
#   empty for pass-fail, which then starts from what the pushout runs prove
#   step and pf_step are the first steps away from a guess
proc crimp::search::both {evaluate seed pf_seed resolution doublings {least 0.008} {step 0.002} {pf_step ""}} {
    if {$pf_step eq ""} {
        set pf_step $step
    }
    set history {}
    set pushout [start $evaluate pushout $seed $resolution $doublings $step history]
    set pushout_runs [dict size $history]

    # what the pushout runs prove bounds the pass-fail search
    lassign [proven $history passfail] pf_lo pf_hi
    if {$pf_lo ne "" && $pf_hi ne "" && $pf_hi - $pf_lo <= 2.0 * $step} {
        set pf_seed [list $pf_lo $pf_hi]
    }
    if {[llength $pf_seed] == 1} {
        set passfail [from $evaluate passfail [lindex $pf_seed 0] $pf_step $resolution \
            $doublings history [list $pf_lo $pf_hi]]
    } else {
        if {[llength $pf_seed] == 0} {
            if {$pf_hi eq ""} {
                set pf_hi [expr {[dict get $pushout hi] + $least}]
            }
            if {$pf_lo eq ""} {
                set pf_lo [expr {$pf_hi - $least}]
            }
            set pf_seed [list $pf_lo $pf_hi]
        }
        set passfail [start $evaluate passfail $pf_seed $resolution $doublings $step history]
    }
    return [dict create pushout [dict get $pushout value] passfail [dict get $passfail value] \
        runs [dict size $history] pushout_runs $pushout_runs history $history]
}

# Search from a bracket or from a guess
proc crimp::search::start {evaluate criterion seed resolution doublings step historyVar} {
    upvar 1 $historyVar history
    switch -- [llength $seed] {
        1 {
            return [from $evaluate $criterion [lindex $seed 0] $step $resolution $doublings history]
        }
        2 {
            return [find $evaluate $criterion {*}$seed $resolution $doublings history]
        }
    }
    error "a search starts from a bracket or a guess, not from \"$seed\""
}

# Value of a point from its finished neighbours, or empty
#   Inside the table the neighbours above, to the left and above-left give
#   v(r-1,c) + v(r,c-1) - v(r-1,c-1); on an edge the two previous points of
#   the row or column are extended linearly in the index values.
proc crimp::search::predict {results rows columns row column} {
    set up [expr {$row - 1}]
    set left [expr {$column - 1}]
    if {[dict exists $results $up,$column] && [dict exists $results $row,$left]
            && [dict exists $results $up,$left]} {
        return [expr {[dict get $results $up,$column] + [dict get $results $row,$left]
            - [dict get $results $up,$left]}]
    }
    foreach {first second index position} [list \
            $up,$column [expr {$row - 2}],$column $rows $row \
            $row,$left $row,[expr {$column - 2}] $columns $column] {
        if {[dict exists $results $first] && [dict exists $results $second]} {
            set near [dict get $results $first]
            set far [dict get $results $second]
            set x [lindex $index $position]
            set x1 [lindex $index $position-1]
            set x2 [lindex $index $position-2]
            return [expr {$near + ($near - $far) * ($x - $x1) / double($x1 - $x2)}]
        }
    }
    return ""
}

# First step away from a prediction
#   Inside the table the plane through three neighbours is close, so the
#   least step serves. On an edge the straight line can be far off where
#   the table bends, so the step grows with the line's own last change,
#   which keeps the reach of six doublings (127 steps) well past it.
proc crimp::search::first_step {results row column least} {
    set up [expr {$row - 1}]
    set left [expr {$column - 1}]
    if {[dict exists $results $up,$column] && [dict exists $results $row,$left]
            && [dict exists $results $up,$left]} {
        return $least
    }
    foreach {first second} [list $up,$column [expr {$row - 2}],$column \
            $row,$left $row,[expr {$column - 2}]] {
        if {[dict exists $results $first] && [dict exists $results $second]} {
            set change [expr {abs([dict get $results $first] - [dict get $results $second])}]
            return [expr {max($least, $change / 8.0)}]
        }
    }
    return $least
}

# Start bracket of a point from its finished neighbours
#   results: dict "row,column" -> value; width at least least (ns)
proc crimp::search::seed {results row column least first} {
    foreach {row1 column1 row2 column2} [list \
            [expr {$row - 1}] $column [expr {$row - 2}] $column \
            $row [expr {$column - 1}] $row [expr {$column - 2}]] {
        if {[dict exists $results $row1,$column1] && [dict exists $results $row2,$column2]} {
            set centre [dict get $results $row1,$column1]
            set step [expr {abs($centre - [dict get $results $row2,$column2])}]
            set width [expr {max(2.0 * $step, $least)}]
            return [list [expr {$centre - $width / 2.0}] [expr {$centre + $width / 2.0}]]
        }
    }
    foreach {row1 column1} [list [expr {$row - 1}] $column $row [expr {$column - 1}]] {
        if {[dict exists $results $row1,$column1]} {
            set centre [dict get $results $row1,$column1]
            return [list [expr {$centre - $first / 2.0}] [expr {$centre + $first / 2.0}]]
        }
    }
    return {}
}

# Visit order: smallest slews outwards
proc crimp::search::order {rows columns} {
    set points {}
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            lappend points [list [expr {$row + $column}] $row $column]
        }
    }
    set result {}
    foreach point [lsort -integer -index 0 [lsort -integer -index 1 $points]] {
        lappend result [lrange $point 1 2]
    }
    return $result
}
