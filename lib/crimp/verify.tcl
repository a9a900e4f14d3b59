# Setup and hold at unseen points

package require json::write

namespace eval crimp::verify {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable results {}
    variable errors {}
    variable failed {}
    # Points drawn by -seed, for each table
    variable draws 6
    # Most rounds of the constraint grid study
    variable rounds 4
    # Nearest that a check point may lie to a grid line, share of its interval
    variable margin 0.1
    # Kinds of check point, in the order in which a cell takes its kind
    variable kinds {landing worst split corner middle}
}

# Scale of a Liberty time_unit to ns
proc crimp::verify::time_scale {unit} {
    if {![regexp {^\s*([0-9.]+)\s*(ns|ps)\s*$} [string tolower $unit] -> number suffix]
            || ![string is double -strict $number]} {
        error "time_unit \"$unit\" is not a number of ns or ps"
    }
    return [expr {$number * ($suffix eq "ps" ? 1e-3 : 1.0)}]
}

# Rows of a values group as numbers
proc crimp::verify::rows {table where} {
    if {![dict exists $table complex values]} {
        error "$where has no values"
    }
    set rows {}
    foreach line [dict get $table complex values] {
        lappend rows [crimp::libparse::numbers $line "$where values"]
    }
    return $rows
}

# Index values and rows of one table group, ordered first, second
proc crimp::verify::values {table templates first second where} {
    set template [lindex [dict get $table args] 0]
    if {![dict exists $templates $template]} {
        error "$where: no lu_table_template $template"
    }
    set axes [crimp::kit::table_axes $table $templates $where]
    set variables [list [dict get $templates $template variable_1] \
        [dict get $templates $template variable_2]]
    return [crimp::table::oriented $variables $first $second $axes [rows $table $where] $where]
}

# Setup and hold tables of one cell, values and indexes in ns
#   Each is a dict of pin, related_pin, timing_type, edge, index_1
#   (constrained pin), index_2 (related pin) and rows.
proc crimp::verify::tables {path cell} {
    set unit [crimp::libparse::attribute [crimp::libparse::header $path] time_unit]
    if {[catch {time_scale $unit} scale]} {
        error "$path: $scale"
    }
    set group [crimp::libparse::cell $path $cell]
    set templates [crimp::kit::templates $path]
    set result {}
    dict for {pin node} [crimp::kit::pin_groups $group] {
        foreach timing [crimp::libparse::children $node timing] {
            set type [crimp::libparse::attribute $timing timing_type]
            if {![regexp {^(setup|hold)_(rising|falling)$} $type]} {
                continue
            }
            set related [crimp::libparse::attribute $timing related_pin]
            foreach table [dict get $timing groups] {
                set edges {rise_constraint rise fall_constraint fall}
                if {![dict exists $edges [dict get $table type]]} {
                    continue
                }
                set edge [dict get $edges [dict get $table type]]
                set where "$path, cell $cell, pin $pin $type [dict get $table type]"
                lassign [values $table $templates constrained_pin_transition \
                    related_pin_transition $where] index_1 index_2 rows
                lappend result [dict create pin $pin related_pin $related timing_type $type edge $edge \
                    index_1 [lmap value $index_1 {expr {$value * $scale}}] \
                    index_2 [lmap value $index_2 {expr {$value * $scale}}] \
                    rows [lmap row $rows {lmap value $row {expr {$value * $scale}}}]]
            }
        }
    }
    if {[llength $result] == 0} {
        error "$path: cell $cell has no setup or hold table"
    }
    return $result
}

# Largest error allowed at a point, from the fresh value (ns)
proc crimp::verify::bound {fresh limits accuracy} {
    set share [expr {[dict get $limits arc_error_pct] / 100.0 * abs($fresh)}]
    return [expr {max($share, [dict get $limits arc_error_ps] * 1e-3,
        [dict get $accuracy constraint_floor_ps] * 1e-3)}]
}

# Share of its interval at which a value lies on one axis of a table
#   0 at an index value, above 1 beyond the last index, below 0 before the first
proc crimp::verify::fraction {index value} {
    set at [expr {[llength $index] - 2}]
    for {set i 0} {$i < [llength $index] - 1} {incr i} {
        if {$value < [lindex $index $i+1]} {
            set at $i
            break
        }
    }
    set low [lindex $index $at]
    set high [lindex $index $at+1]
    return [expr {($value - $low) / double($high - $low)}]
}

# Place of a point in its interval on each axis, as "data/clock" shares
proc crimp::verify::place {result} {
    lassign [dict get $result point] x y
    return [join [lmap value [list $x $y] index [list [dict get $result index_1] [dict get $result index_2]] {
        format %.2f [fraction $index $value]
    }] /]
}

# Why a check point cannot judge its table's interpolation, or empty
#   A point within the margin of a grid line, as a share of its interval,
#   reads the table close to a measured value and so shows hardly any
#   interpolation error; a point beyond the index judges extrapolation.
proc crimp::verify::off_grid {table point} {
    variable margin
    foreach axis {index_1 index_2} key {constrained related} name {data clock} {
        set share [fraction [dict get $table $axis] [dict get $point $key]]
        if {$share < $margin - 1e-9 || $share > 1.0 - $margin + 1e-9} {
            return [format "its %s slew %s ns lies at %.3f of its interval, not between %s and %s" \
                $name [dict get $point $key] $share $margin [expr {1.0 - $margin}]]
        }
    }
    return ""
}

# Is a share of a bound past a limit
#   An end that lies on the bound to the last digit can come out a few parts
#   in 1e16 over it in floating point (a bracket end 2.0 ps from the table
#   value that the search started from, against a bound of 2.0 ps), so a
#   share is past its limit only beyond 1e-9 of it, far below the search's
#   0.5 ps resolution.
proc crimp::verify::past {share limit} {
    return [expr {$share > $limit * (1.0 + 1e-9)}]
}

# Table value against a fresh one: error, bound and verdict
#   The search proves the boundary only to its last bracket, failing at low
#   and passing at fresh; where low is given, a point passes only when both
#   ends of the bracket lie within the bound.
proc crimp::verify::judge {fresh table limits accuracy {low ""}} {
    set error [expr {$table - $fresh}]
    set limit [bound $fresh $limits $accuracy]
    set share [expr {abs($error) / $limit}]
    if {$low ne ""} {
        set share [expr {max($share, abs($table - $low) / [bound $low $limits $accuracy])}]
    }
    return [dict create fresh $fresh table $table error $error bound $limit share $share \
        miss [past $share 1.0]]
}

# Verdict of a finished search against the table value
#   verify judges both ends of the bracket. The grid study judges the
#   crossing, where it has one, so that it picks intervals for curvature and
#   not for the bracket's width.
proc crimp::verify::verdict {study crossed value limits accuracy} {
    if {$study && [dict get $crossed from] eq "crossing"} {
        set result [judge [dict get $crossed value] $value $limits $accuracy]
        dict set result fresh [dict get $crossed hi]
    } else {
        set result [judge [dict get $crossed hi] $value $limits $accuracy [dict get $crossed lo]]
    }
    dict set result low [dict get $crossed lo]
    return $result
}

# Error of a point as a share of its bound, over both ends of its bracket
proc crimp::verify::share {point} {
    if {[dict exists $point share]} {
        return [dict get $point share]
    }
    return [expr {abs([dict get $point error]) / [dict get $point bound]}]
}

# Point of a table that comes closest to its bound, or misses by most
#   Ties keep the first point.
proc crimp::verify::worst {points} {
    if {[llength $points] == 0} {
        error "no point to pick the worst from"
    }
    set found ""
    foreach point $points {
        set share [share $point]
        if {$found eq "" || $share > $most} {
            set found $point
            set most $share
        }
    }
    return $found
}

# Points of a points file, or of the specification
proc crimp::verify::points {data where} {
    variable kinds
    if {![dict exists $data unseen] || [llength [dict get $data unseen]] == 0} {
        error "$where has no \[\[unseen\]\] point"
    }
    set result {}
    foreach entry [dict get $data unseen] {
        foreach key {constrained_ns related_ns} {
            if {![dict exists $entry $key]} {
                error "$where: an \[\[unseen\]\] point has no $key"
            }
            crimp::config::positive $where $key [dict get $entry $key]
        }
        set point [dict create constrained [dict get $entry constrained_ns] \
            related [dict get $entry related_ns]]
        foreach key {cells corners tables} {
            if {[dict exists $entry $key]} {
                dict set point $key [dict get $entry $key]
            }
        }
        if {[dict exists $entry tables]} {
            foreach name [dict get $entry tables] {
                if {![regexp {^(setup|hold)_(rising|falling) \S+ (rise|fall)$} $name]} {
                    error "$where: the point [dict get $entry constrained_ns]/[dict get $entry related_ns] ns\
                        names \"$name\" among its tables, not a table such as \"setup_rising D rise\""
                }
            }
        }
        if {[dict exists $entry kind]} {
            if {[dict get $entry kind] ni $kinds} {
                error "$where: the point [dict get $entry constrained_ns]/[dict get $entry related_ns] ns\
                    is of kind \"[dict get $entry kind]\", not one of [join $kinds {, }]"
            }
            dict set point kind [dict get $entry kind]
        }
        lappend result $point
    }
    return $result
}

# Index of each table that a points file was placed on
#   Returns "CELL CORNER TABLE" -> {round N index_1 VALUES index_2 VALUES}.
proc crimp::verify::placed {data where} {
    set result {}
    foreach entry [expr {[dict exists $data table] ? [dict get $data table] : {}}] {
        foreach key {cell corner table round index_1 index_2} {
            if {![dict exists $entry $key]} {
                error "$where: a \[\[table\]\] entry has no $key"
            }
        }
        set key [list [dict get $entry cell] [dict get $entry corner] [dict get $entry table]]
        if {[dict exists $result $key]} {
            error "$where names the index of [dict get $entry table] of [dict get $entry cell] at\
                [dict get $entry corner] twice"
        }
        if {![regexp {^[1-9][0-9]*$} [dict get $entry round]]} {
            error "$where: round \"[dict get $entry round]\" of [join $key /] is not a whole number of 1 or more"
        }
        foreach axis {index_1 index_2} {
            set values [dict get $entry $axis]
            foreach value $values {
                crimp::config::positive $where "$axis of [join $key /]" $value
            }
            if {[llength $values] < 2} {
                error "$where: $axis of [join $key /] has [llength $values] values"
            }
            crimp::table::interval $values [lindex $values 0]
        }
        dict set result $key [dict create round [dict get $entry round] \
            index_1 [dict get $entry index_1] index_2 [dict get $entry index_2]]
    }
    return $result
}

# Why a points file cannot judge a table, or empty
#   The file must hold the index that its points were placed on, equal to
#   the table's to six digits, and every point must lie inside a grid cell.
proc crimp::verify::misplaced {placed key table chosen} {
    if {![dict exists $placed $key]} {
        return "names no index for this table, so its points may lie on grid lines"
    }
    foreach axis {index_1 index_2} {
        set was [lmap value [dict get $placed $key $axis] {format %.6g $value}]
        set now [lmap value [dict get $table $axis] {format %.6g $value}]
        if {$was ne $now} {
            return "was placed on round [dict get $placed $key round]'s $axis ([join $was {, }]),\
                and the table's is now ([join $now {, }]); write it again with crimp points"
        }
    }
    foreach point $chosen {
        set problem [off_grid $table $point]
        if {$problem ne ""} {
            return "has the point [dict get $point constrained]/[dict get $point related] ns, and $problem"
        }
    }
    return ""
}

# Points drawn for a table, even on a log scale between its end points
proc crimp::verify::draw {table count} {
    set result {}
    foreach axis {index_1 index_2} {
        set low [lindex [dict get $table $axis] 0]
        set high [lindex [dict get $table $axis] end]
        set values($axis) {}
        for {set i 0} {$i < $count} {incr i} {
            lappend values($axis) [format %.4g [expr {$low * pow($high / $low, rand())}]]
        }
    }
    foreach x $values(index_1) y $values(index_2) {
        lappend result [dict create constrained $x related $y]
    }
    return $result
}

# Middle of every interval of both axes, at each index value of the other
#   names: the point's keys for index_1 and index_2, which also name the axes
proc crimp::verify::middles {table {names {constrained related}}} {
    lassign $names first second
    set result {}
    set rows [dict get $table index_1]
    set columns [dict get $table index_2]
    for {set i 0} {$i < [llength $rows] - 1} {incr i} {
        set middle [format %.6g [expr {([lindex $rows $i] + [lindex $rows $i+1]) / 2.0}]]
        foreach y $columns {
            lappend result [dict create $first $middle $second $y axis $first interval $i]
        }
    }
    for {set j 0} {$j < [llength $columns] - 1} {incr j} {
        set middle [format %.6g [expr {([lindex $columns $j] + [lindex $columns $j+1]) / 2.0}]]
        foreach x $rows {
            lappend result [dict create $first $x $second $middle axis $second interval $j]
        }
    }
    return $result
}

# Middles of the intervals on each side of some index values
#   split: axis -> the values that the last round added to this table; a
#   later round studies only the halves of the intervals just split
proc crimp::verify::halves {table split} {
    set result {}
    foreach point [middles $table] {
        set axis [dict get $point axis]
        set index [dict get $table [expr {$axis eq "constrained" ? "index_1" : "index_2"}]]
        set i [dict get $point interval]
        set ends [list [format %.6g [lindex $index $i]] [format %.6g [lindex $index $i+1]]]
        foreach value [expr {[dict exists $split $axis] ? [dict get $split $axis] : {}}] {
            if {[format %.6g $value] in $ends} {
                lappend result $point
                break
            }
        }
    }
    return $result
}

# Picked middles of one table's study, by axis
#   members: the table's verdicts; returns axis -> {middle share} pairs
proc crimp::verify::picked_middles {members} {
    set found [pick $members]
    set result {}
    foreach interval [dict get $found picked] {
        lassign $interval axis position
        foreach member $members {
            set info [dict get $member point_info]
            if {[dict get $info axis] eq $axis && [dict get $info interval] == $position} {
                set value [lindex [dict get $member point] [expr {$axis eq "constrained" ? 0 : 1}]]
                dict lappend result $axis [list $value [lindex [dict get $found worst $interval] 0]]
                break
            }
        }
    }
    return $result
}

# Intervals whose worst point errs by more than half its bound
#   results: verdicts with point_info {axis interval}; returns a dict of
#   axis -> interval -> {share error point}, and the picked intervals
proc crimp::verify::pick {results} {
    set worst {}
    foreach result $results {
        set info [dict get $result point_info]
        set key [list [dict get $info axis] [dict get $info interval]]
        set share [share $result]
        if {![dict exists $worst $key] || $share > [lindex [dict get $worst $key] 0]} {
            dict set worst $key [list $share [dict get $result error] [dict get $result point]]
        }
    }
    set picked {}
    foreach key [lsort -dictionary [dict keys $worst]] {
        if {[past [lindex [dict get $worst $key] 0] 0.5]} {
            lappend picked $key
        }
    }
    return [dict create worst $worst picked $picked]
}

# Does an entry of a points file apply here
#   table: "TIMING_TYPE PIN EDGE" of the table, where the entry may name tables
proc crimp::verify::applies {point cell corner {table ""}} {
    foreach {key value} [list cells $cell corners $corner tables $table] {
        if {[dict exists $point $key] && $value ni [dict get $point $key]} {
            return 0
        }
    }
    return 1
}

# Intervals of an index next to a value
#   Both intervals that meet at an index value, or the one that holds a value
#   between two; a value outside the index has none.
proc crimp::verify::next_intervals {index value} {
    set count [llength $index]
    for {set i 0} {$i < $count} {incr i} {
        if {[format %.6g [lindex $index $i]] eq [format %.6g $value]} {
            return [lmap at [list [expr {$i - 1}] $i] {
                if {$at < 0 || $at > $count - 2} continue
                set at
            }]
        }
    }
    for {set i 0} {$i < $count - 1} {incr i} {
        if {$value > [lindex $index $i] && $value < [lindex $index $i+1]} {
            return [list $i]
        }
    }
    return {}
}

# Two check points of one grid cell, at a third and two thirds of both axes
proc crimp::verify::cell_points {table row column} {
    set result {}
    foreach share {0.333333333333 0.666666666667} {
        set point {}
        foreach axis {index_1 index_2} at [list $row $column] {
            set low [lindex [dict get $table $axis] $at]
            set high [lindex [dict get $table $axis] $at+1]
            lappend point [format %.6g [expr {$low + $share * ($high - $low)}]]
        }
        lappend result $point
    }
    return $result
}

# Intervals of each table that one study round judged, from its results file
#   A JSON file of crimp study, or its report, whose table of each interval's
#   worst point is read. Returns the round and a list of dicts of cell,
#   corner, timing_type, pin, edge, axis, point {data clock}, share and
#   picked, each interval's worst point once. From a report, each interval
#   also keeps its bounds as written (interval_ns), and the study its command
#   and commit where the first paragraph names them.
proc crimp::verify::read_study {path} {
    if {![file readable $path]} {
        error "cannot read study results $path"
    }
    set fd [open $path]
    set text [read $fd]
    close $fd
    if {[string index [string trimleft $text] 0] eq "\{"} {
        if {[catch {json::json2dict $text} study]} {
            error "$path is not valid JSON: $study"
        }
        return [study_intervals $study $path]
    }
    if {![regexp -line {^# Constraint grid study, round ([1-9][0-9]*)$} $text -> round]} {
        error "$path is neither the JSON file nor the report of a constraint grid study round"
    }
    set intervals {}
    set header "| corner | cell | check | edge | axis | interval (ns) | point (ns) | error (ps) | share | picked |"
    set inside 0
    foreach line [split $text \n] {
        if {$line eq $header} {
            set inside 1
            continue
        }
        if {!$inside || [string match {|---*} $line]} {
            continue
        }
        if {![string match {|*} $line]} {
            if {[llength $intervals]} {
                break
            }
            continue
        }
        set fields [lmap field [lrange [split $line |] 1 end-1] {string trim $field}]
        if {[llength $fields] != 10
                || ![regexp {^(setup|hold)_(rising|falling) (\S+)$} [lindex $fields 2] -> kind clock pin]
                || ![regexp {^([0-9.eE+-]+)/([0-9.eE+-]+)$} [lindex $fields 6] -> x y]
                || ![string is double -strict $x] || ![string is double -strict $y]
                || ![string is double -strict [lindex $fields 8]]
                || [lindex $fields 9] ni {yes no} || [lindex $fields 4] ni {constrained related}
                || [lindex $fields 3] ni {rise fall}} {
            error "$path: garbled interval line: $line"
        }
        lappend intervals [dict create corner [lindex $fields 0] cell [lindex $fields 1] \
            timing_type ${kind}_$clock pin $pin edge [lindex $fields 3] axis [lindex $fields 4] \
            point [list $x $y] share [lindex $fields 8] picked [expr {[lindex $fields 9] eq "yes"}] \
            interval_ns [lindex $fields 5]]
    }
    if {[llength $intervals] == 0} {
        error "$path has no table of each interval's worst point"
    }
    set result [dict create round $round intervals $intervals]
    if {[regexp -line {^Written by `([^`]+)` at commit ([0-9a-f]+(?: \(with uncommitted changes\))?) from } \
            $text -> command commit]} {
        dict set result command $command
        dict set result commit $commit
    }
    return $result
}

# The picks of one study round, from its report in reports/
#   For crimp grid, where the round's JSON file is gone: the command and
#   commit from the report's first paragraph, and each picked interval's
#   middle on its axis from the table of each interval's worst point. The
#   middle must lie halfway along the interval that the line names. Returns
#   a dict as the JSON file holds it: command, commit, round and picks.
proc crimp::verify::report_picks {path} {
    set study [read_study $path]
    if {![dict exists $study commit]} {
        error "$path does not say which command and commit wrote it"
    }
    set picks {}
    foreach interval [dict get $study intervals] {
        if {![dict get $interval picked]} {
            continue
        }
        set bounds [dict get $interval interval_ns]
        if {![regexp {^(\S+) to (\S+)$} $bounds -> low high]
                || ![string is double -strict $low] || ![string is double -strict $high] || $low >= $high} {
            error "$path: garbled interval \"$bounds\" of a picked middle"
        }
        set axis [dict get $interval axis]
        lassign [dict get $interval point] constrained related
        set middle [expr {$axis eq "constrained" ? $constrained : $related}]
        if {[format %.6g [expr {($low + $high) / 2.0}]] != [format %.6g $middle]} {
            error "$path: the picked point $constrained/$related does not lie at the middle of $low to $high ns\
                on its $axis axis"
        }
        lappend picks [dict create cell [dict get $interval cell] corner [dict get $interval corner] \
            timing_type [dict get $interval timing_type] pin [dict get $interval pin] \
            edge [dict get $interval edge] axis $axis middle $middle share [dict get $interval share]]
    }
    return [dict create command [dict get $study command] commit [dict get $study commit] \
        round [dict get $study round] picks $picks]
}

# Intervals of a study's JSON results, each interval's worst point once
proc crimp::verify::study_intervals {study where} {
    foreach key {round points picks} {
        if {![dict exists $study $key]} {
            error "$where: the study results have no $key"
        }
    }
    set picked {}
    foreach pick [dict get $study picks] {
        dict set picked [list [dict get $pick cell] [dict get $pick corner] [dict get $pick timing_type] \
            [dict get $pick pin] [dict get $pick edge] [dict get $pick axis] \
            [format %.6g [dict get $pick middle]]] 1
    }
    set worst {}
    foreach point [dict get $study points] {
        foreach key {cell corner timing_type pin edge constrained_ns related_ns share axis interval} {
            if {![dict exists $point $key]} {
                error "$where: a point of the study results has no $key"
            }
        }
        set axis [dict get $point axis]
        set middle [dict get $point [expr {$axis eq "constrained" ? "constrained_ns" : "related_ns"}]]
        set table [list [dict get $point cell] [dict get $point corner] [dict get $point timing_type] \
            [dict get $point pin] [dict get $point edge]]
        set key [concat $table $axis [dict get $point interval]]
        if {[dict exists $worst $key] && [dict get $point share] <= [dict get $worst $key share]} {
            continue
        }
        dict set worst $key [dict create cell [dict get $point cell] corner [dict get $point corner] \
            timing_type [dict get $point timing_type] pin [dict get $point pin] edge [dict get $point edge] \
            axis $axis point [list [dict get $point constrained_ns] [dict get $point related_ns]] \
            share [dict get $point share] \
            picked [dict exists $picked [concat $table $axis [format %.6g $middle]]]]
    }
    return [dict create round [dict get $study round] intervals [dict values $worst]]
}

# Grid cells of one table that hold its check points, each with its kind
#   intervals: the table's study intervals of every round, each with its
#   round. The cells next to the worst middle that the table's last round
#   did not pick (the first of them is the landing cell that every CI run
#   judges), the cells next to each picked middle, which the pick split, and
#   the cells at the table's four corners and its middle.
proc crimp::verify::check_cells {table intervals where} {
    set index_1 [dict get $table index_1]
    set index_2 [dict get $table index_2]
    if {[llength $intervals] == 0} {
        error "$where has no study round, so its worst unpicked middle is unknown"
    }
    set last [tcl::mathfunc::max {*}[lmap interval $intervals {dict get $interval round}]]
    set worst ""
    foreach interval $intervals {
        if {[dict get $interval round] == $last && ![dict get $interval picked]
                && ($worst eq "" || [dict get $interval share] > [dict get $worst share])} {
            set worst $interval
        }
    }
    if {$worst eq ""} {
        error "round $last picked every interval of $where, so it has no worst unpicked middle"
    }

    # cells next to a study middle, on the table's index of today
    set cells {}
    set marked [list $worst worst]
    foreach interval $intervals {
        if {[dict get $interval picked]} {
            lappend marked $interval split
        }
    }
    foreach {interval kind} $marked {
        lassign [dict get $interval point] x y
        set rows [next_intervals $index_1 $x]
        set columns [next_intervals $index_2 $y]
        if {[llength $rows] == 0 || [llength $columns] == 0} {
            error "$where: the study middle $x/$y ns of round [dict get $interval round] lies outside the table's index"
        }
        foreach row $rows {
            foreach column $columns {
                set found [expr {$kind eq "worst" && [llength $cells] == 0 ? "landing" : $kind}]
                if {![dict exists $cells [list $row $column]]} {
                    dict set cells [list $row $column] $found
                }
            }
        }
    }
    set last_row [expr {[llength $index_1] - 2}]
    set last_column [expr {[llength $index_2] - 2}]
    foreach cell [list {0 0} [list 0 $last_column] [list $last_row 0] [list $last_row $last_column]] {
        if {![dict exists $cells $cell]} {
            dict set cells $cell corner
        }
    }
    set middle [list [expr {$last_row / 2}] [expr {$last_column / 2}]]
    if {![dict exists $cells $middle]} {
        dict set cells $middle middle
    }
    return $cells
}

# Text of a check points file for some libraries
#   corners: corner -> Liberty path; studies: the rounds of read_study.
#   Every table of the libraries must have been studied.
proc crimp::verify::points_text {corners studies command} {
    set by_table {}
    foreach study $studies {
        foreach interval [dict get $study intervals] {
            dict set interval round [dict get $study round]
            dict lappend by_table [list [dict get $interval cell] [dict get $interval corner] \
                [dict get $interval timing_type] [dict get $interval pin] [dict get $interval edge]] $interval
        }
    }
    set lines [list "# Check points of each setup and hold table, written by `$command` at commit\
        [crimp::characterise::commit]; not to be edited" \
        "#   Two points a grid cell, at a third and two thirds of both axes of the table's own index,\
        in the cells next to the worst middle that the table's last study round did not pick (landing,\
        the cell that every CI run judges, and worst), next to each middle that a round picked (split),\
        and at the table's four corners (corner) and middle (middle)."]
    set entries {}
    dict for {corner path} $corners {
        foreach cell [lsort [crimp::libparse::cell_names $path]] {
            foreach table [tables $path $cell] {
                set name [list [dict get $table timing_type] [dict get $table pin] [dict get $table edge]]
                set key [concat $cell $corner $name]
                set where "the $name table of $cell at $corner"
                set intervals [expr {[dict exists $by_table $key] ? [dict get $by_table $key] : {}}]
                set rounds [lmap interval $intervals {dict get $interval round}]
                set cells [check_cells $table $intervals $where]
                lappend lines "" {[[table]]} "cell = \"$cell\"" "corner = \"$corner\"" "table = \"$name\"" \
                    "round = [tcl::mathfunc::max {*}$rounds]" \
                    "index_1 = \[[join [lmap value [dict get $table index_1] {format %.6g $value}] {, }]\]" \
                    "index_2 = \[[join [lmap value [dict get $table index_2] {format %.6g $value}] {, }]\]"
                dict for {at kind} $cells {
                    foreach point [cell_points $table {*}$at] {
                        set problem [off_grid $table [dict create constrained [lindex $point 0] \
                            related [lindex $point 1]]]
                        if {$problem ne ""} {
                            error "the check point [join $point /] ns of $where: $problem"
                        }
                        lappend entries [list $kind $cell $corner $name $point]
                    }
                }
            }
        }
    }
    foreach entry $entries {
        lassign $entry kind cell corner name point
        lappend lines "" {[[unseen]]} "constrained_ns = [lindex $point 0]" "related_ns = [lindex $point 1]" \
            "kind = \"$kind\"" "cells = \[\"$cell\"\]" "corners = \[\"$corner\"\]" "tables = \[\"$name\"\]"
    }
    return "[join $lines \n]\n"
}

# Library file of a corner in a folder
proc crimp::verify::library {dir corner} {
    set found [glob -nocomplain -directory [file join $dir $corner] *.lib]
    if {[llength $found] != 1} {
        error "expected one Liberty file in [file join $dir $corner], found [llength $found]"
    }
    return [lindex $found 0]
}

# Context of the fresh runs: the kit's own SPICE, never the prepared netlist
#   use: the transient settings, reference for verify and characterise for
#   the grid study, which judges interpolation alone
proc crimp::verify::context {cell corner spec {use reference}} {
    set files [crimp::kit::files]
    set ports [crimp::kit::subckt_ports [dict get $files spice] $cell]
    return [dict create cell $cell desc [crimp::desc::cell $cell] corner $corner spec $spec use $use \
        common [crimp::deck::common $cell $corner [dict get $files spice] $ports $use]]
}

# Settings of setup and hold decks for a use, as report text
proc crimp::verify::settings_text {use} {
    set steps [crimp::deck::settings $use]
    return [join [lmap kind {setup hold} {
        format "%s %s" $kind [dict get $steps $kind name]
    }] ", "]
}

# The description's check behind a Liberty table
proc crimp::verify::check_of {ctx table} {
    set desc [dict get $ctx desc]
    set clock [dict get [crimp::flipflop::roles $desc] clock]
    if {[dict get $table related_pin] ne $clock} {
        error "[dict get $ctx cell]: [dict get $table timing_type] of [dict get $table pin]\
            is related to [dict get $table related_pin], not to the clock $clock"
    }
    foreach check [dict get $desc checks] {
        if {[dict get $check pin] eq [dict get $table pin]
                && [dict get $check timing_type] eq [dict get $table timing_type]} {
            return $check
        }
    }
    error "[dict get $ctx cell] has no [dict get $table timing_type] check of\
        [dict get $table pin] in its description"
}

# Fresh bisection at one point in one ngspice session
proc crimp::verify::point {ctx table point limits} {
    crimp::pool::session_begin [dict get $ctx corner name]
    try {
        search $ctx $table $point $limits
    } finally {
        crimp::pool::session_end
    }
}

# Fresh bisection at one point, against the interpolated table
proc crimp::verify::search {ctx table point limits} {
    variable results
    variable errors
    set spec [dict get $ctx spec constraint]
    set corner [dict get $ctx corner]
    set check [check_of $ctx $table]
    set edge [dict get $table edge]
    set x [dict get $point constrained]
    set y [dict get $point related]
    set label [format "%s %s %s %s at %s/%s ns" [dict get $ctx cell] [dict get $corner name] \
        [dict get $table timing_type] "[dict get $table pin] $edge" $x $y]
    try {
        set value [crimp::table::bilinear [dict get $table index_1] [dict get $table index_2] \
            [dict get $table rows] $x $y]

        # clock to output with the data far from the edge
        set reference [crimp::characterise::reference_delays $ctx $check $edge $x $y "$label reference"]

        # bisect from a bracket as wide as the bound on each side of the table
        set half [bound $value $limits [dict get $ctx spec accuracy]]
        set evaluate [list crimp::characterise::constraint_run $ctx $check $edge $x $y $reference]
        set history {}
        set found [crimp::search::find $evaluate pushout [expr {$value - $half}] \
            [expr {$value + $half}] [expr {[dict get $spec resolution_ps] * 1e-3}] \
            [dict get $spec bracket_doublings] history]
        set crossed [crimp::search::crossed $found $history]
        set study [expr {[dict exists $ctx use] && [dict get $ctx use] eq "characterise"}]
        set verdict [verdict $study $crossed $value $limits [dict get $ctx spec accuracy]]
        dict set verdict crossing [dict get $crossed value]
        dict set verdict crossing_from [dict get $crossed from]
        dict set verdict runs [expr {[dict size $history] + 1}]
        dict set verdict label $label
        dict set verdict key [list [dict get $ctx cell] [dict get $corner name] \
            [dict get $table timing_type] [dict get $table pin] $edge]
        dict set verdict point [list $x $y]
        dict set verdict index_1 [dict get $table index_1]
        dict set verdict index_2 [dict get $table index_2]
        if {[dict exists $point axis]} {
            dict set verdict point_info [dict create axis [dict get $point axis] \
                interval [dict get $point interval]]
        }
        lappend results $verdict
        puts [format "  %s: fresh %.1f ps (fails at %.1f, crossing %.2f), table %.1f ps, error %+.1f ps, bound %.1f ps, %s (%d transients)" \
            $label [expr {[dict get $verdict fresh] * 1e3}] [expr {[dict get $verdict low] * 1e3}] \
            [expr {[dict get $verdict crossing] * 1e3}] \
            [expr {$value * 1e3}] \
            [expr {[dict get $verdict error] * 1e3}] [expr {[dict get $verdict bound] * 1e3}] \
            [expr {[dict get $verdict miss] ? "MISS" : "within"}] [dict get $verdict runs]]
    } on error message {
        variable failed
        lappend failed [list [dict get $ctx cell] [dict get $corner name]]
        lappend errors "$label: $message"
        puts "  $label: ERROR $message"
    }
    flush stdout
}

# Verify some cells at some corners
#   options: lib, corners, cells, tables, points (file or ""), kinds (of the
#   file's points, every kind where empty), seed ("" for the fixed list),
#   jobs, out, study (1 for the grid study) and round
proc crimp::verify::run {options command} {
    return [execute [plan $options] $options $command]
}

# Every table and point of a verify run, checked before any run
proc crimp::verify::plan {options} {
    variable root
    set jobs [dict get $options jobs]
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "-jobs must be a whole number of 1 or more, not \"$jobs\""
    }
    set seed [dict get $options seed]
    if {$seed ne "" && ![string is integer -strict $seed]} {
        error "-seed must be a whole number, not \"$seed\""
    }
    set kinds [expr {[dict exists $options kinds] ? [dict get $options kinds] : {}}]
    set spec [crimp::config::spec]
    set placed {}
    set judged_as_placed 0
    if {[dict get $options points] eq ""} {
        set where "the specification"
        set fixed [points $spec $where]
    } else {
        set where [dict get $options points]
        set data [crimp::config::toml $where]

        # name a file of the project by its path in the repository
        set inside [string length [file normalize $root]/]
        if {[string equal -length $inside [file normalize $root]/ [file normalize $where]]} {
            set where [string range [file normalize $where] $inside end]
        }
        set fixed [points $data $where]
        set placed [placed $data $where]

        # the specification's points are judged where they lie
        set judged_as_placed [expr {[file normalize [dict get $options points]] ne [file normalize [file join $root spec crimp.toml]]}]
    }
    if {[llength $kinds]} {
        if {!$judged_as_placed} {
            error "-kinds selects the check points of a points file, and $where has none"
        }
        foreach kind $kinds {
            if {$kind ni $crimp::verify::kinds} {
                error "-kinds takes [join $crimp::verify::kinds {, }], not \"$kind\""
            }
        }
        set fixed [lmap point $fixed {
            if {![dict exists $point kind] || [dict get $point kind] ni $kinds} continue
            set point
        }]
    }

    # the study's round, or 0 for verify
    set round [expr {[dict exists $options round] ? [dict get $options round] : 1}]
    set study [expr {[dict get $options study] ? $round : 0}]
    if {$study} {
        set where "the middles of round $study of the study"
    }
    set selections [lmap item [dict get $options tables] {split $item :}]
    foreach selection $selections {
        if {[lindex $selection 0] ni {setup hold} || [llength $selection] > 2} {
            error "unknown table selection [join $selection :], expected setup, hold, setup:PIN or hold:PIN"
        }
    }

    # every table of every cell at every corner
    set work {}
    set present {}
    set reached {}
    foreach name [dict get $options corners] {
        set corner [crimp::config::corner $name]
        set path [library [dict get $options lib] $name]
        set cells [dict get $options cells]
        if {$cells eq ""} {
            set cells [lsort [crimp::libparse::cell_names $path]]
        }
        foreach cell $cells {
            if {$cell ni [crimp::libparse::cell_names $path]} {
                error "$path has no cell $cell"
            }
            set ctx [context $cell $corner $spec [expr {[dict get $options study] ? "characterise" : "reference"}]]
            foreach table [tables $path $cell] {
                set name_of [list [dict get $table timing_type] [dict get $table pin] [dict get $table edge]]
                dict set present [list $cell $name $name_of] 1
                if {[llength $selections] && ![selected $selections $table]} {
                    continue
                }
                check_of $ctx $table
                if {$study} {
                    set chosen [study_points $ctx $table $name $round]
                    if {[llength $chosen] == 0} {
                        continue
                    }
                } elseif {$seed eq ""} {
                    set chosen {}
                    for {set i 0} {$i < [llength $fixed]} {incr i} {
                        set point [lindex $fixed $i]
                        if {[applies [dict remove $point tables] $cell $name]} {
                            dict set reached $i 1
                        }
                        if {[applies $point $cell $name $name_of]} {
                            lappend chosen $point
                        }
                    }
                    if {[llength $chosen] == 0} {
                        error "$where leaves [join $name_of] of $cell at $name without a point"
                    }
                    if {$judged_as_placed} {
                        set problem [misplaced $placed [list $cell $name $name_of] $table $chosen]
                        if {$problem ne ""} {
                            error "$where $problem ([join $name_of] of $cell at $name)"
                        }
                    }
                } else {
                    expr {srand($seed)}
                    set chosen [draw $table $crimp::verify::draws]
                }
                lappend work [list $ctx $table $chosen $path]
            }
        }
    }

    # a point that names its tables must name one of the cells it reaches
    if {!$study && $seed eq ""} {
        dict for {i -} $reached {
            set point [lindex $fixed $i]
            if {![dict exists $point tables]} {
                continue
            }
            set named 0
            dict for {key -} $present {
                lassign $key cell corner name_of
                if {[applies $point $cell $corner $name_of]} {
                    set named 1
                    break
                }
            }
            if {!$named} {
                error "$where: the point [dict get $point constrained]/[dict get $point related] ns\
                    names the tables [join [dict get $point tables] {, }], none of which its cells have"
            }
        }
    }
    if {[llength $work] == 0} {
        if {$study > 1} {
            error "round [expr {$study - 1}] of the study added no point to the selected tables, so round $study has nothing to study"
        }
        error "no setup or hold table is selected"
    }
    set planned 0
    foreach item $work {
        incr planned [llength [lindex $item 2]]
    }
    return [dict create work $work planned $planned where $where seed $seed study $study \
        limits [dict get [crimp::config::limits] limits]]
}

# Middles that a round of the grid study judges in one table
#   A later round studies the halves of the intervals that the round before
#   split, so every value that it added must be on the table's index.
proc crimp::verify::study_points {ctx table corner round} {
    if {$round == 1} {
        return [middles $table]
    }
    set split [crimp::desc::table_points [dict get $ctx desc] $corner \
        [dict get $table timing_type] [dict get $table pin] [dict get $table edge] [expr {$round - 1}]]
    dict for {axis values} $split {
        set index [lmap value [dict get $table [expr {$axis eq "constrained" ? "index_1" : "index_2"}]] {
            format %.6g $value
        }]
        foreach value $values {
            if {[format %.6g $value] ni $index} {
                error "round [expr {$round - 1}] added the $axis point $value ns to\
                    [dict get $table timing_type] [dict get $table pin] [dict get $table edge] of\
                    [dict get $ctx cell] at $corner, which the library's index lacks; grow the table\
                    (crimp characterise -grow) and write the library before round $round"
            }
        }
    }
    return [halves $table $split]
}

# Run a planned verify and write its report
proc crimp::verify::execute {plan options command} {
    variable results
    variable errors
    variable failed
    set results {}
    set errors {}
    set failed {}
    set jobs [dict get $options jobs]
    set work [dict get $plan work]
    set seed [dict get $plan seed]
    set study [dict get $plan study]
    set where [dict get $plan where]
    set limits [dict get $plan limits]

    crimp::pool::init $jobs verify_runs
    foreach item $work {
        lassign $item ctx table chosen
        foreach point $chosen {
            crimp::pool::job "verify [dict get $ctx cell] [dict get $table timing_type]" \
                [list crimp::verify::point $ctx $table $point $limits]
        }
    }
    set planned [dict get $plan planned]
    puts "verify: $planned points on [llength $work] tables, from $where[expr {$seed eq "" ? "" : ", drawn with seed $seed"}]"
    set started [clock milliseconds]
    crimp::pool::run
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    foreach {name message} $crimp::pool::failures {
        lappend errors "$name: $message"
    }

    set libraries [lsort -unique [lmap item $work {lindex $item 3}]]
    set use [dict get [lindex $work 0 0] use]
    set report [report $results $errors $command $libraries $crimp::pool::transients $seed $where \
        $study $seconds $jobs $use]
    set out [dict get $options out]
    file mkdir [file dirname $out]
    set fd [open $out w]
    puts -nonewline $fd $report
    close $fd
    set fd [open [file rootname $out].json w]
    puts $fd [to_json $results $errors $command $crimp::pool::transients $study \
        [expr {$study ? [study_picks $results] : {}}]]
    close $fd
    return [dict create results $results errors $errors transients $crimp::pool::transients \
        planned $planned out $out failed $failed]
}

# Results grouped by their table's key
proc crimp::verify::by_table {results} {
    set groups {}
    foreach result $results {
        dict lappend groups [dict get $result key] $result
    }
    return $groups
}

# Middles that a study picks, a list of dicts of cell, corner, timing_type,
# pin, edge, axis, middle and share
proc crimp::verify::study_picks {results} {
    set picks {}
    dict for {key members} [by_table $results] {
        lassign $key cell corner type pin edge
        dict for {axis pairs} [picked_middles $members] {
            foreach pair $pairs {
                lappend picks [dict create cell $cell corner $corner timing_type $type pin $pin \
                    edge $edge axis $axis middle [lindex $pair 0] share [lindex $pair 1]]
            }
        }
    }
    return $picks
}

# Results as JSON, for tests and scripts
#   study: the study's round, or 0 for verify; picks: the round's picked middles
proc crimp::verify::to_json {results errors command transients {study 0} {picks {}}} {
    set points {}
    foreach result $results {
        lassign [dict get $result key] cell corner type pin edge
        lassign [dict get $result point] x y
        set fields [list corner [json::write string $corner] cell [json::write string $cell] \
            timing_type [json::write string $type] pin [json::write string $pin] \
            edge [json::write string $edge] constrained_ns $x related_ns $y]
        foreach key {fresh low crossing table error bound} {
            lappend fields ${key}_ns [format %.6g [dict get $result $key]]
        }
        lappend fields share [format %.4g [share $result]]
        if {[dict exists $result point_info]} {
            lappend fields axis [json::write string [dict get $result point_info axis]] \
                interval [dict get $result point_info interval]
        }
        lappend fields miss [expr {[dict get $result miss] ? "true" : "false"}] \
            transients [dict get $result runs]
        lappend points [json::write object {*}$fields]
    }
    set fields [list command [json::write string $command] \
        transients $transients points [json::write array {*}$points] \
        errors [json::write array {*}[lmap message $errors {json::write string $message}]]]
    if {$study} {
        lappend fields commit [json::write string [crimp::characterise::commit]] round $study picks [json::write array {*}[lmap pick $picks {
            json::write object cell [json::write string [dict get $pick cell]] \
                corner [json::write string [dict get $pick corner]] \
                timing_type [json::write string [dict get $pick timing_type]] \
                pin [json::write string [dict get $pick pin]] \
                edge [json::write string [dict get $pick edge]] \
                axis [json::write string [dict get $pick axis]] \
                middle [dict get $pick middle] share [format %.4g [dict get $pick share]]
        }]]
    }
    return [json::write object {*}$fields]
}

# Does a table match a selection of kind and pin
proc crimp::verify::selected {selections table} {
    set kind [lindex [split [dict get $table timing_type] _] 0]
    foreach selection $selections {
        lassign $selection wanted pin
        if {$wanted eq $kind && ($pin eq "" || $pin eq [dict get $table pin])} {
            return 1
        }
    }
    return 0
}

# Why each cell leaves each corner's library, from some verify outcomes
#   corner -> cell -> reason: how many of its points missed and the one that
#   missed by the largest share of its bound, and how many could not be
#   judged. A cell with neither is not named.
proc crimp::verify::leave_reasons {outcomes} {
    set judged {}
    set missed {}
    set unjudged {}
    foreach outcome $outcomes {
        foreach result [dict get $outcome results] {
            lassign [dict get $result key] cell corner
            dict incr judged [list $corner $cell]
            if {[dict get $result miss]} {
                dict lappend missed [list $corner $cell] $result
            }
        }
        foreach pair [dict get $outcome failed] {
            lassign $pair cell corner
            dict incr unjudged [list $corner $cell]
        }
    }
    set reasons {}
    foreach key [lsort -unique [concat [dict keys $missed] [dict keys $unjudged]]] {
        lassign $key corner cell
        set parts {}
        if {[dict exists $missed $key]} {
            set results [dict get $missed $key]
            set most [worst $results]
            lassign [dict get $most key] - - type pin edge
            lassign [dict get $most point] x y
            lappend parts [format "%d of %d points missed, worst %s %s %s at %s/%s ns:\
                error %+.1f ps against a bound of %.1f ps, %.2f of the bound over the bracket" \
                [llength $results] [dict get $judged $key] $type $pin $edge $x $y \
                [expr {[dict get $most error] * 1e3}] [expr {[dict get $most bound] * 1e3}] [share $most]]
        }
        if {[dict exists $unjudged $key]} {
            lappend parts "[dict get $unjudged $key] points could not be judged"
        }
        dict set reasons $corner $cell [join $parts "; "]
    }
    return $reasons
}

# Library files of a report, each with the commits that measured it
proc crimp::verify::sources {libraries} {
    return [lmap path $libraries {
        set comment [crimp::libparse::attribute [crimp::libparse::header $path] comment]
        if {[regexp {Results commit: ([^.]+)\.} $comment -> commits]} {
            format "%s (results commit %s)" [file tail $path] $commits
        } else {
            file tail $path
        }
    }]
}

# Report lines of the points that could not be judged
proc crimp::verify::unjudged {errors} {
    if {[llength $errors] == 0} {
        return {}
    }
    return [list "" "Points that could not be judged:" "" {*}[lmap message $errors {format "- %s" $message}]]
}

# The report: every point, each table's worst point and the run's count
#   use: the transient settings that the fresh runs took
proc crimp::verify::report {results errors command libraries transients seed where {study 0} {seconds ""} {jobs ""} {use reference}} {
    set lines {}
    if {$study == 1} {
        lappend lines "# Constraint grid study, round 1" ""
        set where "the middle of every interval of each axis, at every index value of the other"
    } elseif {$study} {
        lappend lines "# Constraint grid study, round $study" ""
        set where "the middle of each half of every interval that round [expr {$study - 1}] split,\
            at every index value of the other axis"
    } else {
        lappend lines "# Setup and hold at unseen points" ""
    }
    set sources [sources $libraries]
    lappend lines "Written by `$command` at commit [crimp::characterise::commit] from\
        [join $sources {, }], with points from $where.\
        Each point is a fresh pushout bisection on the kit's own SPICE netlist, against\
        the table interpolated bilinearly at that point. The bound is the larger of\
        arc_error_pct of the fresh value and arc_error_ps or constraint_floor_ps."
    lappend lines ""
    if {$study} {
        lappend lines "The fresh runs take characterisation's transient settings\
            ([settings_text $use]), because the study judges interpolation alone.\
            The error is the table's against the crossing of the margin inside the fresh bracket,\
            or against both ends of the bracket where an end has no margin." ""
    } elseif {$use ne "reference"} {
        lappend lines "The fresh runs take characterisation's transient settings\
            ([settings_text $use]), not the reference, so the step error of the tables does\
            not show here." ""
    } elseif {[settings_text reference] eq [settings_text characterise]} {
        lappend lines "The fresh runs take characterisation's own transient settings\
            ([settings_text characterise]), because no converged reference setting has been\
            found for these decks yet, so the step error of the tables does not show here." ""
    } else {
        lappend lines "The fresh runs take the reference transient settings\
            ([settings_text reference]), not characterisation's ([settings_text characterise]),\
            so that the step error of the tables shows in what is judged." ""
    }
    if {$seconds ne ""} {
        lappend lines "The fresh runs took $transients transients in [format %.0f $seconds] s with $jobs workers." ""
    }
    if {$seed ne ""} {
        lappend lines "The points were drawn with seed $seed. This is a score for review, not a gate." ""
    }
    set sorted [lsort -command crimp::verify::order $results]
    if {$study} {
        lappend lines "Each point's figures were written to a JSON file beside the report where the study ran." ""
    } else {
        lappend lines "The fresh value passes and the bracket's low end fails. A point is within\
            its bound only where both ends are, so the share is taken over both. The crossing\
            is where the margin interpolated between the two ends is zero (the passing end\
            where an end has no margin, marked *), and the error is the table's against the\
            passing end. The place is the point's share of its interval on each axis, above\
            1 beyond the last index." ""
        lappend lines "| corner | cell | check | edge | data slew (ns) | clock slew (ns) | place | fresh (ps) | low (ps) | crossing (ps) | table (ps) | error (ps) | bound (ps) | share | verdict | transients |"
        lappend lines "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"
    }
    foreach result [expr {$study ? {} : $sorted}] {
        lassign [dict get $result key] cell corner type pin edge
        lassign [dict get $result point] x y
        lappend lines [format "| %s | %s | %s %s | %s | %s | %s | %s | %.1f | %.1f | %.2f%s | %.1f | %+.1f | %.1f | %.2f | %s | %d |" \
            $corner $cell $type $pin $edge $x $y [place $result] [expr {[dict get $result fresh] * 1e3}] \
            [expr {[dict get $result low] * 1e3}] [expr {[dict get $result crossing] * 1e3}] \
            [expr {[dict get $result crossing_from] eq "crossing" ? "" : "*"}] \
            [expr {[dict get $result table] * 1e3}] [expr {[dict get $result error] * 1e3}] \
            [expr {[dict get $result bound] * 1e3}] [share $result] \
            [expr {[dict get $result miss] ? "miss" : "within"}] [dict get $result runs]]
    }

    # worst point of each table
    lappend lines "" "Worst point of each table, as a share of its bound:" ""
    lappend lines "| corner | cell | check | edge | point (ns) | error (ps) | bound (ps) | share |"
    lappend lines "|---|---|---|---|---|---|---|---|"
    set groups [by_table $sorted]
    dict for {key members} $groups {
        lassign $key cell corner type pin edge
        set found [worst $members]
        lappend lines [format "| %s | %s | %s %s | %s | %s | %+.1f | %.1f | %.2f |" $corner $cell \
            $type $pin $edge [join [dict get $found point] /] [expr {[dict get $found error] * 1e3}] \
            [expr {[dict get $found bound] * 1e3}] [share $found]]
    }

    # grid study: each interval's worst point and the intervals picked
    if {$study} {
        lappend lines "" "Worst point of each interval, as a share of its bound; an interval\
            is picked for a new point where the share exceeds 0.5:" ""
        lappend lines "| corner | cell | check | edge | axis | interval (ns) | point (ns) | error (ps) | share | picked |"
        lappend lines "|---|---|---|---|---|---|---|---|---|---|"
        dict for {key members} $groups {
            lassign $key cell corner type pin edge
            set found [pick $members]
            dict for {interval info} [dict get $found worst] {
                lassign $interval axis position
                lassign $info share error point
                set index [expr {$axis eq "constrained" ? "index_1" : "index_2"}]
                set bounds [dict get [lindex $members 0] $index]
                lappend lines [format "| %s | %s | %s %s | %s | %s | %s to %s | %s | %+.1f | %.2f | %s |" \
                    $corner $cell $type $pin $edge $axis [lindex $bounds $position] \
                    [lindex $bounds $position+1] [join $point /] [expr {$error * 1e3}] $share \
                    [expr {$interval in [dict get $found picked] ? "yes" : "no"}]]
            }
        }
    }

    set misses [llength [lmap result $results {if {![dict get $result miss]} continue; set result}]]
    lappend lines "" "[llength $results] points, $misses missed, [llength $errors] could not be\
        judged, $transients transients."
    lappend lines {*}[unjudged $errors]
    return "[join $lines \n]\n"
}

# Report order: corner, cell, the rest of the key, point
proc crimp::verify::order {first second} {
    set rank {fast 0 typ 1 slow 2}
    set a [dict get $first key]
    set b [dict get $second key]
    lset a 1 [expr {[dict exists $rank [lindex $a 1]] ? [dict get $rank [lindex $a 1]] : [lindex $a 1]}]
    lset b 1 [expr {[dict exists $rank [lindex $b 1]] ? [dict get $rank [lindex $b 1]] : [lindex $b 1]}]
    set a [concat [lrange $a 1 1] [lindex $a 0] [lrange $a 2 end] [dict get $first point]]
    set b [concat [lrange $b 1 1] [lindex $b 0] [lrange $b 2 end] [dict get $second point]]
    foreach x $a y $b {
        if {$x ne $y} {
            if {[string is double -strict $x] && [string is double -strict $y]} {
                return [expr {$x < $y ? -1 : 1}]
            }
            return [string compare $x $y]
        }
    }
    return 0
}
