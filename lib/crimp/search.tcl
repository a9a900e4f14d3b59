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

    # close to the resolution: secant steps on the pushout margin where both
    # ends have one, within twice as many runs as the halvings and two more
    set margin_lo [margin_at $history $lo]
    set margin_hi [margin_at $history $hi]
    if {$criterion eq "pushout" && $margin_lo ne "" && $margin_hi ne ""
            && $margin_lo < 0 && $margin_hi >= 0 && $hi - $lo > $resolution * (1.0 + 1e-9)} {
        set limit [expr {2 + 2 * int(ceil(log(($hi - $lo) / $resolution) / log(2)))}]
        set found [steps $evaluate $hi 1 $margin_hi [list $lo $margin_lo] $lo $hi "" $hi \
            [expr {$hi - $lo}] $resolution $limit history]
        return [dict replace $found doublings $widened]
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

# Margin of the run at an offset, or empty where it has none or none ran
proc crimp::search::margin_at {history offset} {
    set key [format %.12g $offset]
    if {![dict exists $history $key margin]} {
        return ""
    }
    return [dict get $history $key margin]
}

# Crossing of the margin inside a proved bracket, lo failing and hi passing
#   The margin is interpolated on a straight line between the two ends. The
#   failing end must have a margin below zero and the passing end one of
#   zero or more, or the search is an error. Where an end has no margin (no
#   capture), the passing end stands, and from says so.
proc crimp::search::crossing {lo hi margin_lo margin_hi} {
    if {$margin_lo eq "" || $margin_hi eq ""} {
        return [dict create value $hi from "passing end"]
    }
    if {!($margin_lo < 0 && $margin_hi >= 0)} {
        error [format "the margins at the bracket's ends do not differ in sign:\
            %.4g at %.4f ns, which fails, and %.4g at %.4f ns, which passes" \
            $margin_lo $lo $margin_hi $hi]
    }
    return [dict create value [expr {$lo + ($hi - $lo) * $margin_lo / ($margin_lo - $margin_hi)}] \
        from crossing]
}

# A finished pushout search with its crossing: value is the crossing, end
# the passing end, and margin_lo, margin_hi and slope (margin per ns) those
# of the last bracket; from is crossing or passing end
proc crimp::search::crossed {found history} {
    set lo [dict get $found lo]
    set hi [dict get $found hi]
    set margin_lo [margin_at $history $lo]
    set margin_hi [margin_at $history $hi]
    set cross [crossing $lo $hi $margin_lo $margin_hi]
    set slope ""
    if {$margin_lo ne "" && $margin_hi ne ""} {
        set slope [expr {($margin_hi - $margin_lo) / ($hi - $lo)}]
    }
    return [dict merge $found [dict create value [dict get $cross value] end $hi \
        from [dict get $cross from] margin_lo $margin_lo margin_hi $margin_hi slope $slope]]
}

# Smallest passing offset from a guess, by Newton steps on the margin
#   The run at the guess gives its margin, and slope, the margin's rise per
#   ns that the finished neighbours measured, gives the next offset, guess -
#   margin / slope. Each later step takes the slope of the last two runs
#   with margins where it is positive (a secant), else slope. A step stays
#   within the reach of the guess that the walk from it would have, and
#   inside the bracket once one is proved, where it falls back to the
#   middle; a step of less than half a resolution from the last run
#   moves a whole resolution towards the boundary, so that the bracket
#   closes around the estimate. A run without a margin (no capture) is
#   followed by the middle of the bracket, or by a step up that doubles
#   with each run. The
#   search ends on a proved bracket no wider than the resolution, and the
#   runs are bounded by the doublings and twice the halvings that a walk and
#   a bisection over that reach would take, since where two steps have not
#   halved a proved bracket the next run is at its middle. Without a margin at the guess,
#   with a margin whose sign disagrees with its outcome, or with a slope
#   that is empty, zero or negative, the walk of from starts at the guess
#   with step instead.
proc crimp::search::newton {evaluate guess slope step resolution doublings historyVar} {
    upvar 1 $historyVar history
    set pass [outcome $evaluate pushout $guess history]
    set margin [margin_at $history $guess]
    if {$margin eq "" || $slope eq "" || $slope <= 0 || ($margin < 0) == $pass} {
        return [from $evaluate pushout $guess $step $resolution $doublings history]
    }
    set reach [expr {max($step, $resolution) * (2 ** ($doublings + 1) - 1)}]
    set limit [expr {$doublings + 2 + 2 * int(ceil(log($reach / $resolution) / log(2)))}]
    set lo [expr {$pass ? "" : $guess}]
    set hi [expr {$pass ? $guess : ""}]
    return [steps $evaluate $guess $pass $margin "" $lo $hi $slope $guess $reach $resolution $limit history]
}

# Newton and secant steps from a run at x, until a proved bracket is no
# wider than the resolution
#   pass and margin are x's; before is {offset margin} of the run before,
#   or empty; lo and hi the bracket proved so far, either may be empty.
#   Steps stay within reach of centre and take at most limit runs.
proc crimp::search::steps {evaluate x pass m before lo hi slope centre reach resolution limit historyVar} {
    upvar 1 $historyVar history
    set runs 0
    set halve 0
    set widths {}
    while {$lo eq "" || $hi eq "" || $hi - $lo > $resolution * (1.0 + 1e-9)} {
        # the next offset: a Newton or secant step, or the bracket's middle
        # where the last two steps did not halve the bracket
        set next ""
        if {$halve} {
            set next [expr {($lo + $hi) / 2.0}]
        } elseif {$m ne ""} {
            set used $slope
            if {$before ne "" && [lindex $before 1] ne "" && [lindex $before 0] != $x} {
                set secant [expr {($m - [lindex $before 1]) / ($x - [lindex $before 0])}]
                if {$secant > 0} {
                    set used $secant
                }
            }
            if {$used ne "" && $used > 0} {
                set wanted [expr {$x - $m / $used}]
                set next [expr {max($centre - $reach, min($centre + $reach, $wanted))}]

                # a step held at the edge of the reach from a run already there
                # cannot prove a bracket, as a walk would run out of doublings
                if {$next != $wanted && abs($next - $x) < $resolution / 2.0} {
                    error [format "no pushout bracket within %.4f ns of %.4f ns: the margin at %.4f ns\
                        is %.4g and the steps lead beyond the reach" $reach $centre $x $m]
                }
            }
        }
        if {$next ne "" && abs($next - $x) < $resolution / 2.0} {
            set next [expr {$pass ? $x - $resolution : $x + $resolution}]
        }
        if {$next eq "" || ($lo ne "" && $next <= $lo) || ($hi ne "" && $next >= $hi)} {
            if {$lo ne "" && $hi ne ""} {
                set next [expr {($lo + $hi) / 2.0}]
            } elseif {$next eq ""} {
                set next [expr {$x + $resolution * 2 ** min($runs, 20)}]
            }
        }
        incr runs
        if {$runs > $limit} {
            error [format "no pushout bracket of %.4f ns after %d Newton steps from %.4f ns" \
                $resolution $limit $centre]
        }
        set before [list $x $m]
        set x $next
        set pass [outcome $evaluate pushout $x history]
        set m [margin_at $history $x]
        if {$pass && ($hi eq "" || $x < $hi)} {
            set hi $x
        } elseif {!$pass && ($lo eq "" || $x > $lo)} {
            set lo $x
        }
        if {$lo ne "" && $hi ne "" && $lo >= $hi} {
            error [format "pushout passes at %.4f ns and fails at %.4f ns, so it is not monotonic" $hi $lo]
        }
        if {$lo ne "" && $hi ne ""} {
            lappend widths [expr {$hi - $lo}]
        }
        set halve [expr {!$halve && [llength $widths] >= 3
            && [lindex $widths end] > [lindex $widths end-2] / 2.0}]
    }
    return [dict create value $hi lo $lo hi $hi doublings 0]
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
#   slope: the margin's rise per ns from finished neighbours; with it, a
#   single guess takes a Newton step (newton)
#   pf_gap: the pushout passing end less the pass-fail value that the
#   finished neighbours predict; with it, pass-fail starts at this point's
#   passing end less that gap, instead of at pf_seed
#   pushout is the crossing of the margin in the last bracket, pushout_end
#   and pushout_lo its ends, and passfail the passing end of its own search
proc crimp::search::both {evaluate seed pf_seed resolution doublings {least 0.008} {step 0.002} {pf_step ""} {slope ""} {pf_gap ""}} {
    if {$pf_step eq ""} {
        set pf_step $step
    }
    set history {}
    set pushout [crossed [pushout $evaluate $seed $slope $resolution $doublings $step history] $history]
    set pushout_runs [dict size $history]

    # a predicted gap between the criteria puts the pass-fail guess that far
    # under this point's own passing end
    if {$pf_gap ne ""} {
        set pf_seed [expr {[dict get $pushout end] - $pf_gap}]
    }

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
    return [dict merge [fields $pushout] [dict create passfail [dict get $passfail value] \
        runs [dict size $history] pushout_runs $pushout_runs history $history]]
}

# The pushout search of one point: a Newton step from a single guess where
# a slope is given, else a walk from the guess or a search from a bracket
proc crimp::search::pushout {evaluate seed slope resolution doublings step historyVar} {
    upvar 1 $historyVar history
    if {[llength $seed] == 1 && $slope ne ""} {
        return [newton $evaluate [lindex $seed 0] $slope $step $resolution $doublings history]
    }
    return [start $evaluate pushout $seed $resolution $doublings $step history]
}

# Result fields of a crossed pushout search
proc crimp::search::fields {crossed} {
    return [dict create pushout [dict get $crossed value] pushout_end [dict get $crossed end] \
        pushout_lo [dict get $crossed lo] margin_lo [dict get $crossed margin_lo] \
        margin_hi [dict get $crossed margin_hi] from [dict get $crossed from] \
        slope [dict get $crossed slope]]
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

# Margin slope (per ns) of a point from its finished neighbours, or empty
#   The mean of the slopes of the last brackets above and to the left; a
#   point with neither takes none, and its search walks.
proc crimp::search::neighbour_slope {slopes row column} {
    set found {}
    foreach key [list [expr {$row - 1}],$column $row,[expr {$column - 1}]] {
        if {[dict exists $slopes $key]} {
            lappend found [dict get $slopes $key]
        }
    }
    if {[llength $found] == 0} {
        return ""
    }
    return [expr {[tcl::mathop::+ {*}$found] / double([llength $found])}]
}

# Value of a point from its finished neighbours: the prediction, or where
# that has too few neighbours, the value of the one neighbour above or to
# the left; empty at a table's first point
proc crimp::search::nearest {results rows columns row column} {
    set value [predict $results $rows $columns $row $column]
    if {$value ne ""} {
        return $value
    }
    foreach key [list [expr {$row - 1}],$column $row,[expr {$column - 1}]] {
        if {[dict exists $results $key]} {
            return [dict get $results $key]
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
