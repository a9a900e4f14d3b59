# Characterisation

package require json
package require json::write

namespace eval crimp::characterise {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable tables_total 0
    variable tables_done 0
    variable state
    # First unseeded bracket (ns), as wide as finding L2 assumes
    variable unseeded {-1.0 1.0}
    # Width of a bracket seeded from a single neighbour (ns)
    variable single 0.1
    # First step away from a predicted value (ns)
    variable step 0.001
    # Criteria searched at each constraint point: both, or pushout alone
    variable criteria both
    # Driver measurement of the capacitance proof, which tests stand in for
    variable drive_measure crimp::drive::measure
    # Commit of the tree when the command started, once taken
    variable started ""
}

# Short commit of the work tree, or uncommitted
#   A tree whose tracked files differ from that commit says so, so that a
#   report never names a commit whose sources did not make it. Once the
#   command has taken its commit at its start, that one is given, because
#   the tree can change under a run that lasts an hour.
proc crimp::characterise::commit {} {
    variable root
    variable started
    if {$started ne ""} {
        return $started
    }
    if {[catch {exec git -C $root rev-parse --short HEAD} hash]} {
        return uncommitted
    }
    if {[catch {exec git -C $root status --porcelain --untracked-files=no} changes] || $changes ne ""} {
        return "$hash (with uncommitted changes)"
    }
    return $hash
}

# Take the commit of the tree at the start of a command
proc crimp::characterise::start_commit {} {
    variable started
    set started ""
    set started [commit]
    return $started
}

# Grids, netlist and deck fields of one cell at one corner
proc crimp::characterise::prepare {cell corner spec} {
    variable root
    set desc [crimp::desc::cell $cell]
    set files [crimp::kit::files]
    set index [crimp::kit::cell_index [dict get $files liberty_typ] $cell]

    # the netlist prepared for characterisation
    set netlist [file join $root build netlist $cell.sp]
    file mkdir [file dirname $netlist]
    set fd [open $netlist w]
    puts $fd [crimp::kit::subckt_text [dict get $files spice] $cell]
    close $fd
    set ports [crimp::kit::subckt_ports [dict get $files spice] $cell]

    set grid [dict create \
        slew [dict get $index delay index_1] load [dict get $index delay index_2]]
    if {[dict exists $index constraint]} {
        foreach axis {index_1 index_2} name {constrained related} {
            set values [lsort -real -unique [concat [dict get $index constraint $axis] $crimp::config::constraint_points]]
            dict set grid $name $values
        }
    }
    dict for {axis added} [dict get $desc grid] {
        if {![dict exists $grid $axis]} {
            error "$cell adds points to a $axis index that its kit tables do not have"
        }
        dict set grid $axis [distinct_axis [concat [dict get $grid $axis] [dict get $added points]] \
            "$cell $axis index"]
    }
    set tables [table_grids $desc $grid [dict get $corner name]]
    return [dict create cell $cell desc $desc corner $corner netlist $netlist spec $spec \
        grid $grid tables $tables max_capacitance [dict get $index max_capacitance] \
        area [crimp::kit::lef_area [dict get $files lef] $cell] \
        common [crimp::deck::common $cell $corner $netlist $ports]]
}

# Sorted values of an index, each apart from the next to six digits
#   Results keep six digits, so two values that differ only beyond them
#   would become one index value twice.
proc crimp::characterise::distinct_axis {values where} {
    set sorted [lsort -real -unique $values]
    for {set i 1} {$i < [llength $sorted]} {incr i} {
        if {[format %.6g [lindex $sorted $i]] eq [format %.6g [lindex $sorted $i-1]]} {
            error "$where has the values [lindex $sorted $i-1] and [lindex $sorted $i],\
                which are equal to the six digits that results keep"
        }
    }
    return $sorted
}

# Constraint index of every setup and hold table at one corner
#   Each table takes the cell's grid and the points that the description adds
#   to it alone, which must lie inside the kit's range of that axis and differ
#   from every other value of the index within six digits.
#   Returns "TIMING_TYPE PIN EDGE" -> {constrained VALUES related VALUES}.
proc crimp::characterise::table_grids {desc grid corner} {
    set names [lmap entry [crimp::config::corners] {dict get $entry name}]
    foreach entry [dict get $desc table_grid] {
        if {[dict get $entry corner] ni $names} {
            error "[dict get $desc name] adds grid points at corner [dict get $entry corner],\
                which is not one of [join $names {, }]"
        }
    }
    set result {}
    foreach check [dict get $desc checks] {
        foreach edge {rise fall} {
            set added [crimp::desc::table_points $desc $corner [dict get $check timing_type] \
                [dict get $check pin] $edge]
            set axes {}
            foreach axis {constrained related} {
                if {![dict exists $grid $axis]} {
                    error "[dict get $desc name] has a [dict get $check timing_type] check but its kit tables have no $axis index"
                }
                set base [dict get $grid $axis]
                foreach point [dict get $added $axis] {
                    if {$point <= [lindex $base 0] || $point >= [lindex $base end]} {
                        error "[dict get $desc name]: added $axis point $point ns of\
                            [dict get $check timing_type] [dict get $check pin] $edge at $corner\
                            is not inside the axis range [lindex $base 0] to [lindex $base end] ns"
                    }
                }
                set values [lsort -real -unique [concat $base [dict get $added $axis]]]

                # refuse a point that only the digits beyond the results' six tell apart
                foreach point [dict get $added $axis] {
                    foreach value $values {
                        if {$value != $point && [format %.6g $value] eq [format %.6g $point]} {
                            error "[dict get $desc name]: added $axis point $point ns of\
                                [dict get $check timing_type] [dict get $check pin] $edge at $corner\
                                equals the index value $value ns to the six digits that results keep"
                        }
                    }
                }
                dict set axes $axis $values
            }
            dict set result [list [dict get $check timing_type] [dict get $check pin] $edge] $axes
        }
    }
    return $result
}

# Constraint index of one table of a prepared cell
proc crimp::characterise::table_grid {ctx check edge} {
    set key [list [dict get $check timing_type] [dict get $check pin] $edge]
    if {![dict exists $ctx tables $key]} {
        error "[dict get $ctx cell] has no $edge table of [dict get $check timing_type] [dict get $check pin]"
    }
    return [dict get $ctx tables $key]
}

# Print a finished table, with its transients a point where it has points
proc crimp::characterise::progress {ctx table runs {points 0}} {
    variable tables_total
    variable tables_done
    incr tables_done
    set each [expr {$points > 0 ? [format ", %.2f a point over %d points" \
        [expr {double($runs) / $points}] $points] : ""}]
    puts [format {[%d/%d] %s %s %s (%d transients%s)} $tables_done $tables_total \
        [dict get $ctx cell] [dict get $ctx corner name] $table $runs $each]
    flush stdout
}

# Print a finished point of a long table
proc crimp::characterise::point_progress {ctx table done total runs} {
    puts [format {    %s %s %s: point %d/%d (%d transients)} [dict get $ctx cell] \
        [dict get $ctx corner name] $table $done $total $runs]
    flush stdout
}

# Record why a cell is void
proc crimp::characterise::void {ctx reason} {
    variable state
    set key [dict get $ctx cell],[dict get $ctx corner name]
    dict lappend state($key) void $reason
}

# Run a deck and judge it; a void run is kept and raises an error
proc crimp::characterise::simulate {ctx deck name} {
    set run [crimp::pool::spice [dict get $ctx corner name] [dict get $deck text]]
    set positive [expr {[dict exists $deck positive] ? [dict get $deck positive] : {}}]
    set verdict [crimp::measure::run [dict get $run log] [dict get $deck stop] \
        [dict get $deck required] [dict get $run code] $positive]
    if {[dict get $verdict status] eq "void"} {
        set label [string map {" " _ / _ : _} "[dict get $ctx cell]_[dict get $ctx corner name]_$name"]
        crimp::pool::keep $run $label
        error "void run $name: [join [dict get $verdict reasons] {; }]"
    }
    return [dict get $verdict values]
}

# Tables of one delay arc, a job a load
proc crimp::characterise::delay_arc {ctx arc} {
    variable state
    set key [dict get $ctx cell],[dict get $ctx corner name]
    set label "[dict get $arc related_pin] to [dict get $arc pin]"
    set slews [dict get $ctx grid slew]
    set loads [dict get $ctx grid load]
    set name "delay:[dict get $arc related_pin]:[dict get $arc pin]"
    set state($key,$name) [dict create left [expr {[llength $slews] * [llength $loads]}] runs 0 points {}]
    for {set column 0} {$column < [llength $loads]} {incr column} {
        crimp::pool::job "$key $label load $column" \
            [list crimp::characterise::delay_column $ctx $arc $name $column]
    }
}

# Every slew at one load in one ngspice session
#   The load is a circuit line, so the decks of one load differ only in
#   their PWL sources.
proc crimp::characterise::delay_column {ctx arc name column} {
    crimp::pool::session_begin [dict get $ctx corner name]
    try {
        for {set row 0} {$row < [llength [dict get $ctx grid slew]]} {incr row} {
            delay_point $ctx $arc $name $row $column
        }
    } finally {
        crimp::pool::session_end
    }
}

proc crimp::characterise::delay_point {ctx arc name row column} {
    variable state
    set key [dict get $ctx cell],[dict get $ctx corner name]
    set slew [lindex [dict get $ctx grid slew] $row]
    set load [lindex [dict get $ctx grid load] $column]
    set desc [dict get $ctx desc]
    switch [dict get $arc deck] {
        clk_to_q {
            set deck [crimp::flipflop::clock_deck $desc $arc [dict get $ctx corner] $slew $load [dict get $ctx common]]
        }
        reset {
            set deck [crimp::flipflop::async_deck $desc $arc [dict get $ctx corner] $slew $load [dict get $ctx common]]
        }
        default {
            error "unknown delay deck [dict get $arc deck]"
        }
    }
    set failed [catch {simulate $ctx $deck "$name slew $slew load $load"} values]
    dict incr state($key,$name) runs
    if {$failed} {
        void $ctx $values
    } else {
        set point [slowest [dict get $deck phases] $values]
        dict set state($key,$name) points $row,$column $point
    }
    dict incr state($key,$name) left -1
    if {[dict get $state($key,$name) left] == 0} {
        finish_delay $ctx $arc $name
    }
}

# Slowest side state of each output edge, delay and transition apart (ns)
proc crimp::characterise::slowest {phases values} {
    set index 0
    set point {}
    foreach phase $phases {
        incr index
        set edge [dict get $phase edge]
        foreach {table value} [list cell_$edge [dict get $values delay_$index] \
                ${edge}_transition [dict get $values transition_$index]] {
            set value [expr {$value * 1e9}]
            if {![dict exists $point $table] || $value > [dict get $point $table]} {
                dict set point $table $value
            }
        }
    }
    return $point
}

# Pin capacitance from the charge over each ramp (pF)
proc crimp::characterise::charge_capacitance {values vdd} {
    return [dict create rise [expr {abs([dict get $values charge_rise]) / $vdd * 1e12}] \
        fall [expr {abs([dict get $values charge_fall]) / $vdd * 1e12}]]
}

# Assemble a finished delay arc
proc crimp::characterise::finish_delay {ctx arc name} {
    variable state
    set key [dict get $ctx cell],[dict get $ctx corner name]
    set points [dict get $state($key,$name) points]
    set rows [llength [dict get $ctx grid slew]]
    set columns [llength [dict get $ctx grid load]]
    set tables {}
    if {[dict size $points] == $rows * $columns} {
        foreach table [dict keys [dict get $points 0,0]] {
            set matrix {}
            for {set row 0} {$row < $rows} {incr row} {
                set line {}
                for {set column 0} {$column < $columns} {incr column} {
                    lappend line [dict get $points $row,$column $table]
                }
                lappend matrix $line
            }
            dict set tables $table $matrix
        }
        set entry [dict create pin [dict get $arc pin] related_pin [dict get $arc related_pin] \
            timing_type [dict get $arc timing_type] timing_sense [dict get $arc timing_sense] \
            when [dict get $arc when] sdf_cond [dict get $arc sdf_cond] tables $tables commit [commit]]
        dict set state($key) tables $name $entry
    }
    dict set state($key) runs $name [dict get $state($key,$name) runs]
    progress $ctx "[dict get $arc related_pin] to [dict get $arc pin]" [dict get $state($key,$name) runs]
}

# Input capacitance, the largest over the listed states
proc crimp::characterise::capacitance {ctx} {
    variable state
    set key [dict get $ctx cell],[dict get $ctx corner name]
    set desc [dict get $ctx desc]
    set vdd [dict get $ctx corner vdd]
    set runs 0
    set result {}
    dict for {pin states} [dict get $desc capacitance] {
        set rise {}
        set fall {}
        foreach pin_state $states {
            set deck [crimp::flipflop::capacitance_deck $desc $pin $pin_state [dict get $ctx corner] [dict get $ctx common]]
            incr runs
            if {[catch {simulate $ctx $deck "capacitance $pin $pin_state"} values]} {
                void $ctx $values
                continue
            }
            set pair [charge_capacitance $values $vdd]
            lappend rise [dict get $pair rise]
            lappend fall [dict get $pair fall]
        }
        if {[llength $rise] == [llength $states]} {
            dict set result $pin [dict create rise [largest $rise] fall [largest $fall]]
        }
    }
    dict set state($key) capacitance $result
    dict set state($key) runs capacitance $runs
    progress $ctx capacitance $runs
}

# Pin capacitance that the driver's delay proves
#   Charge over the swing loads sg13g2_inv_1 more than the pin does (CLK of
#   sg13g2_dfrbp_1 at typ: 3.74 fF against 2.59 fF by the driver's delay), so
#   a value that the proof misses is replaced by the lumped value that matches
#   the driver's delay, which must then pass the proof. Where halving and
#   doubling the charge value do not move the driver past the bound (D of
#   sg13g2_dfrbpq_1 at fast moves 1.9 ps against 2 ps), the proof cannot
#   decide, and the charge value is written as undecided. A failed match, or
#   a matched value that fails its proof, voids the capacitance.
proc crimp::characterise::drive_capacitance {ctx jobs} {
    variable state
    variable drive_measure
    set cell [dict get $ctx cell]
    set corner [dict get $ctx corner name]
    set key $cell,$corner
    set options [list -netlist [dict get $ctx netlist] -jobs $jobs -area drive_runs -measure $drive_measure]
    set result {}
    dict for {pin pair} [dict get $state($key) capacitance] {
        set charge [dict create rise [dict get $pair rise] fall [dict get $pair fall]]
        if {[catch {
            set proof [crimp::drive::prove $cell $pin $corner $charge {*}$options]
            set method charge
            set values $charge
            if {[dict get $proof verdict] eq "undecided"} {
                set method undecided
            } elseif {[dict get $proof verdict] eq "miss"} {
                set matched [crimp::drive::match $proof {*}$options]
                set values [dict create rise [dict get $matched rise value] fall [dict get $matched fall value]]
                set second [crimp::drive::prove $cell $pin $corner $values {*}$options]
                if {[dict get $second verdict] eq "miss"} {
                    set values [crimp::drive::balance $proof $second]
                    set second [crimp::drive::prove $cell $pin $corner $values {*}$options]
                }
                set proof $second
                set method driver

                # a smaller value can leave the driver too weak to decide, and
                # is written where every figure agrees
                if {[dict get $proof verdict] eq "undecided" && ![agrees $proof]} {
                    error "the driver proof of the matched value is undecided and disagrees:\
                        [string map {\n " "} [string trim [crimp::drive::report $proof]]]"
                } elseif {[dict get $proof verdict] eq "undecided"} {
                    set method driver_undecided
                }
            }
            if {$method ni {undecided driver_undecided} && [dict get $proof verdict] ne "pass"} {
                error "the driver proof [expr {$method eq "driver" ? "of the matched value " : ""}]is\
                    [dict get $proof verdict]: [string map {\n " "} [string trim [crimp::drive::report $proof]]]"
            }
        } message]} {
            void $ctx "capacitance of $pin at $corner: $message"
            continue
        }
        puts [format "%s %s capacitance of %s: charge %.5f/%.5f pF, written %.5f/%.5f pF (%s)" \
            $cell $corner $pin [dict get $charge rise] [dict get $charge fall] \
            [dict get $values rise] [dict get $values fall] $method]
        dict set result $pin [dict merge $values [dict create charge_rise [dict get $charge rise] \
            charge_fall [dict get $charge fall] method $method]]
    }
    dict set state($key) capacitance $result
}

# Does every state of a driver proof agree, whatever its sensitivity
proc crimp::characterise::agrees {proof} {
    foreach comparison [dict get $proof comparisons] {
        if {![dict get $comparison within]} {
            return 0
        }
    }
    return 1
}

# Largest of a list of numbers
proc crimp::characterise::largest {values} {
    if {[llength $values] == 0} {
        error "no value to pick the largest from"
    }
    return [tcl::mathfunc::max {*}$values]
}

# One constraint table in one ngspice session
proc crimp::characterise::constraint_table {ctx check edge} {
    crimp::pool::session_begin [dict get $ctx corner name]
    try {
        constraint_points $ctx $check $edge
    } finally {
        crimp::pool::session_end
    }
}

# What -near needs of a cell and corner: the earlier results and the
# points of the file that apply here, refused before any run where the
# earlier results are missing or were measured on another grid
#   A point whose entry names tables is kept with them, and near_points then
#   takes it only for those tables.
proc crimp::characterise::near_context {ctx points tables where} {
    set here {}
    foreach point $points {
        if {![crimp::verify::applies [dict remove $point tables] [dict get $ctx cell] [dict get $ctx corner name]]} {
            continue
        }
        set pair [list [dict get $point constrained] [dict get $point related]]
        if {[dict exists $point tables]} {
            lappend pair [dict get $point tables]
        }
        lappend here $pair
    }

    # each table that this run remakes, to find a point for
    set remade {}
    foreach check [dict get $ctx desc checks] {
        if {[selected $tables [lindex [split [dict get $check timing_type] _] 0] [dict get $check pin]]} {
            foreach edge {rise fall} {
                lappend remade [list [dict get $check timing_type] [dict get $check pin] $edge]
            }
        }
    }
    set found 0
    foreach table $remade {
        foreach pair $here {
            if {[llength $pair] < 3 || $table in [lindex $pair 2]} {
                set found 1
            }
        }
    }
    if {!$found} {
        error "$where has no point for [dict get $ctx cell] at [dict get $ctx corner name]\
            in the tables that -near remakes ([join $remade {, }])"
    }
    return [dict create old [earlier_context $ctx $tables -near 1] points $here]
}

# Earlier results that -near or -grow keeps points of, checked before any run
#   same: 1 where each table's earlier index must equal this run's, 0 where
#   this run's index need only hold every earlier value (-grow).
proc crimp::characterise::earlier_context {ctx tables option same} {
    variable root
    set cell [dict get $ctx cell]
    set corner [dict get $ctx corner name]
    set path [file join $root build results $corner $cell.json]
    set old [crimp::liberty::read_results $path]
    foreach check [dict get $ctx desc checks] {
        set kind [lindex [split [dict get $check timing_type] _] 0]
        if {![selected $tables $kind [dict get $check pin]]} {
            continue
        }
        set entry [find_arc [dict get $old arcs] $check]
        foreach edge {rise fall} {
            set table ${edge}_constraint
            if {$entry eq "" || ![dict exists $entry tables $table]} {
                error "$path has no earlier $table of [dict get $check timing_type] [dict get $check pin] for $option to keep"
            }
            set grid [table_grid $ctx $check $edge]
            foreach axis {constrained related} {
                set then [old_index $old $entry $table $axis]
                set now [dict get $grid $axis]
                if {$same ? ![same_index $then $now] : [dict size [positions $then $now]] != [llength $then]} {
                    error "$path has the $table of [dict get $check timing_type] [dict get $check pin]\
                        on a $axis index ([join $then {, }]) that this run's ([join $now {, }])\
                        [expr {$same ? "does not equal" : "does not hold"}], so $option has no earlier table to keep"
                }
            }
        }
    }
    return $old
}

# Index of an earlier table: its own where the results keep one, else the cell's
proc crimp::characterise::old_index {old entry table axis} {
    if {[dict exists $entry index $table $axis]} {
        return [dict get $entry index $table $axis]
    }
    if {[dict exists $old index $axis]} {
        return [dict get $old index $axis]
    }
    return {}
}

# Position in a new index of each value of an old one that it holds
#   Returns old position -> new position, compared to six digits.
proc crimp::characterise::positions {old new} {
    set found {}
    set keys [lmap value $new {format %.6g $value}]
    set i 0
    foreach value $old {
        set at [lsearch -exact $keys [format %.6g $value]]
        if {$at >= 0} {
            dict set found $i $at
        }
        incr i
    }
    return $found
}

# Grid points (row,column) next to some points: the corners of the interval
# of each axis that holds each point, the last interval beyond the last index
#   points: pairs {constrained related}, or triples whose third element lists
#   the tables ("TIMING_TYPE PIN EDGE") that the point is taken for alone;
#   table: the table remade, which takes the pairs and its own triples
proc crimp::characterise::near_points {rows columns points {table ""}} {
    set found {}
    foreach point $points {
        if {[llength $point] > 2 && $table ni [lindex $point 2]} {
            continue
        }
        lassign $point x y
        set pairs {}
        foreach value [list $x $y] index [list $rows $columns] {
            set at [expr {[llength $index] - 2}]
            for {set i 0} {$i < [llength $index] - 1} {incr i} {
                if {$value < [lindex $index $i+1]} {
                    set at $i
                    break
                }
            }
            lappend pairs $at
        }
        lassign $pairs r c
        foreach dr {0 1} {
            foreach dc {0 1} {
                dict set found [expr {$r + $dr}],[expr {$c + $dc}] 1
            }
        }
    }
    return [lsort -dictionary [dict keys $found]]
}

# Earlier values of a constraint table as "row,column" dicts: pushout,
# passfail, the bracket fields and each point's margin slope, and the
# commit that measured the table
#   old: the earlier results; their points are placed on this run's grid by
#   their index values
proc crimp::characterise::near_earlier {ctx old check edge} {
    set entry [find_arc [dict get $old arcs] $check]
    set table ${edge}_constraint
    set grid [table_grid $ctx $check $edge]
    set row_at [positions [old_index $old $entry $table constrained] [dict get $grid constrained]]
    set column_at [positions [old_index $old $entry $table related] [dict get $grid related]]
    set found [dict create pushout {} passfail {} kept {} slopes {} gaps {} \
        commit [table_commit $old $entry $table]]
    set rows [dict get $entry tables $table]
    set brackets [expr {[dict exists $entry brackets $table] ? [dict get $entry brackets $table] : {}}]
    for {set i 0} {$i < [llength $rows]} {incr i} {
        for {set j 0} {$j < [llength [lindex $rows $i]]} {incr j} {
            if {![dict exists $row_at $i] || ![dict exists $column_at $j]} {
                continue
            }
            set r [dict get $row_at $i]
            set c [dict get $column_at $j]
            set value [lindex $rows $i $j]
            dict set found pushout $r,$c $value
            foreach field {pushout_end pushout_lo margin_lo margin_hi} {
                if {[dict exists $brackets $field]} {
                    set v [lindex [dict get $brackets $field] $i $j]
                    dict set found kept $field $r,$c [expr {$v eq "null" ? "" : $v}]
                }
            }
            dict set found kept from $r,$c [expr {[dict exists $brackets crossing] && [lindex [dict get $brackets crossing] $i $j] == 1 ? "crossing" : "passing end"}]
            dict set found kept runs $r,$c 0
            if {[dict exists $found kept margin_lo $r,$c] && [dict exists $found kept margin_hi $r,$c]} {
                set lo [dict get $found kept margin_lo $r,$c]
                set hi [dict get $found kept margin_hi $r,$c]
                set a [dict get $found kept pushout_lo $r,$c]
                set b [dict get $found kept pushout_end $r,$c]
                if {$lo ne "" && $hi ne "" && $b > $a} {
                    dict set found slopes $r,$c [expr {($hi - $lo) / ($b - $a)}]
                }
            }
            if {[dict exists $entry passfail $table]} {
                set pf [lindex [dict get $entry passfail $table] $i $j]
                dict set found passfail $r,$c $pf
                set end [expr {[dict exists $found kept pushout_end $r,$c] ? [dict get $found kept pushout_end $r,$c] : $value}]
                dict set found gaps $r,$c [expr {$end - $pf}]
            }
        }
    }
    return $found
}

# Points of a constraint table: a check on one data edge, in wavefront order
proc crimp::characterise::constraint_points {ctx check edge} {
    variable state
    variable criteria
    variable unseeded
    variable single
    variable step
    set key [dict get $ctx cell],[dict get $ctx corner name]
    set spec [dict get $ctx spec constraint]
    set grid [table_grid $ctx $check $edge]
    set data_slews [dict get $grid constrained]
    set clock_slews [dict get $grid related]
    set resolution [expr {[dict get $spec resolution_ps] * 1e-3}]
    set doublings [dict get $spec bracket_doublings]
    set kind [lindex [split [dict get $check timing_type] _] 0]
    set label "$kind [dict get $check pin] $edge"
    set runs 0
    set pushout {}
    set passfail {}
    set references {}
    set counts {}
    set kept {}
    set slopes {}
    set gaps {}
    set points [crimp::search::order [llength $data_slews] [llength $clock_slews]]
    set finished 0

    set measured [commit]

    # -near: start from the earlier table and remake only the points next
    # to the given ones, in the same order
    if {[dict exists $ctx near]} {
        set earlier [near_earlier $ctx [dict get $ctx near old] $check $edge]
        foreach name {pushout passfail kept slopes gaps} {
            set $name [dict get $earlier $name]
        }
        set remade [near_points $data_slews $clock_slews [dict get $ctx near points] \
            [list [dict get $check timing_type] [dict get $check pin] $edge]]
        set points [lmap point $points {
            if {"[lindex $point 0],[lindex $point 1]" ni $remade} continue
            set point
        }]
        if {$criteria eq "pushout"} {
            set passfail {}
        }
    }

    # -grow: keep every earlier point that the grown grid still holds
    if {[dict exists $ctx grow]} {
        set earlier [near_earlier $ctx [dict get $ctx grow] $check $edge]
        foreach name {pushout passfail kept slopes gaps} {
            set $name [dict get $earlier $name]
        }
        set points [lmap point $points {
            if {[dict exists $pushout [lindex $point 0],[lindex $point 1]]} continue
            set point
        }]
        if {$criteria eq "pushout"} {
            set passfail {}
        }
    }

    # a table with no point to run keeps the commit that measured it
    if {[info exists earlier] && [llength $points] == 0} {
        set measured [dict get $earlier commit]
    }

    foreach point $points {
        lassign $point row column
        set data_slew [lindex $data_slews $row]
        set clock_slew [lindex $clock_slews $column]

        # clock to output with the data far from the edge, at this point's own slews
        set new_reference [expr {![dict exists $references $row,$column]}]
        if {![dict exists $references $row,$column]} {
            incr runs
            if {[catch {reference_delays $ctx $check $edge $data_slew $clock_slew \
                    "$label reference data slew $data_slew clock slew $clock_slew"} delays]} {
                void $ctx "$label at data slew $data_slew ns, clock slew $clock_slew ns: $delays"
                break
            }
            dict set references $row,$column $delays
        }
        set reference [dict get $references $row,$column]

        # start from the neighbours' prediction, else from a bracket; with a
        # margin slope from the neighbours, a single neighbour's value is the
        # guess of a Newton step
        set slope [crimp::search::neighbour_slope $slopes $row $column]
        set seed [crimp::search::predict $pushout $data_slews $clock_slews $row $column]
        if {$seed eq "" && $slope ne ""} {
            set seed [crimp::search::nearest $pushout $data_slews $clock_slews $row $column]
        }
        if {$seed eq ""} {
            set seed [crimp::search::seed $pushout $row $column 0.008 $single]
        }
        if {$seed eq ""} {
            set seed $unseeded
        }
        set pf_seed [crimp::search::predict $passfail $data_slews $clock_slews $row $column]
        # pass-fail starts under this point's passing end by the gap between
        # the criteria that the neighbours predict, one resolution step away
        # inside the table
        set pf_gap [crimp::search::nearest $gaps $data_slews $clock_slews $row $column]
        set evaluate [list crimp::characterise::constraint_run $ctx $check $edge \
            $data_slew $clock_slew $reference]
        set push_step [crimp::search::first_step $pushout $row $column $step]
        set pf_step [crimp::search::first_step $gaps $row $column $resolution]
        if {[catch {search_point $evaluate $seed $pf_seed $resolution $doublings \
                $push_step $pf_step $slope $pf_gap} found]} {
            void $ctx "$label at data slew $data_slew ns, clock slew $clock_slew ns: $found"
            break
        }
        incr runs [dict get $found runs]
        dict set pushout $row,$column [dict get $found pushout]
        foreach field {pushout_end pushout_lo margin_lo margin_hi from} {
            dict set kept $field $row,$column [dict get $found $field]
        }
        dict set kept runs $row,$column [expr {[dict get $found runs] + $new_reference}]
        if {[dict get $found slope] ne ""} {
            dict set slopes $row,$column [dict get $found slope]
        }
        if {[dict exists $found passfail]} {
            dict set passfail $row,$column [dict get $found passfail]
            dict set gaps $row,$column [expr {[dict get $found pushout_end] - [dict get $found passfail]}]
        }
        dict set counts $row,$column [dict get $found runs]
        incr finished
        point_progress $ctx $label $finished [llength $points] $runs
    }

    set complete [expr {[dict size $pushout] == [llength $data_slews] * [llength $clock_slews]
        && $finished == [llength $points]}]
    if {$complete} {
        set table ${edge}_constraint
        set found [dict create pushout [matrix $pushout [llength $data_slews] [llength $clock_slews]]]
        # both ends of each last bracket, their margins, whether the crossing
        # or the passing end was written (1 or 0), and each point's
        # transients, its reference run included
        foreach field {pushout_end pushout_lo margin_lo margin_hi runs} {
            dict set found $field [matrix [dict get $kept $field] [llength $data_slews] [llength $clock_slews]]
        }
        dict set found crossing [matrix [dict map {point from} [dict get $kept from] {
            expr {$from eq "crossing"}
        }] [llength $data_slews] [llength $clock_slews]]
        if {[dict size $passfail]} {
            dict set found passfail [matrix $passfail [llength $data_slews] [llength $clock_slews]]
        }
        dict set found index $grid
        dict set found commit $measured
        dict set state($key) constraints $kind [dict get $check pin] $table $found
    }
    dict set state($key) runs "$kind:[dict get $check pin]:$edge" $runs
    progress $ctx $label $runs $finished
}

# Search one point under the criteria of this run
#   Pushout alone takes the same runs as the first half of both, so its
#   values are the same; it serves a rebuild that reads only Liberty.
proc crimp::characterise::search_point {evaluate seed pf_seed resolution doublings push_step pf_step {slope ""} {pf_gap ""}} {
    variable criteria
    switch -- $criteria {
        both {
            return [crimp::search::both $evaluate $seed $pf_seed $resolution $doublings 0.008 \
                $push_step $pf_step $slope $pf_gap]
        }
        pushout {
            set history {}
            set found [crimp::search::crossed [crimp::search::pushout $evaluate $seed $slope \
                $resolution $doublings $push_step history] $history]
            return [dict merge [crimp::search::fields $found] [dict create runs [dict size $history]]]
        }
    }
    error "criteria must be both or pushout, not \"$criteria\""
}

# Constraint deck at an offset (ns), loaded as the specification asks
proc crimp::characterise::constraint_deck {ctx check edge data_slew clock_slew offset} {
    return [crimp::flipflop::constraint_deck [dict get $ctx desc] $check $edge [dict get $ctx corner] \
        $data_slew $clock_slew $offset [dict get $ctx spec constraint load_pf] [dict get $ctx common]]
}

# Clock to each output with the data far from the edge, the reference of a
# constraint search (ns); raises where a run is void or does not capture
#   The clock edge of a deck comes later with a slower data ramp, and the
#   longer settling makes clock-to-Q up to 1 ps faster (fast, hold of D
#   falling at 1.8852 ns), so a reference taken at another data slew moves
#   a flat pushout boundary by several ps, and each point takes its own.
#   run: command prefix that simulates a deck and name, by default simulate
proc crimp::characterise::reference_delays {ctx check edge data_slew clock_slew name {run ""}} {
    set corner [dict get $ctx corner]
    set spec [dict get $ctx spec constraint]
    set far [expr {[crimp::deck::ramp $data_slew] + [crimp::deck::ramp $clock_slew]
        + 2.0 * [crimp::deck::settle $corner [dict get $spec load_pf]]}]
    set deck [constraint_deck $ctx $check $edge $data_slew $clock_slew $far]
    if {$run eq ""} {
        set run [list crimp::characterise::simulate $ctx]
    }
    set values [{*}$run $deck $name]
    set delays {}
    foreach output [dict get $deck outputs] {
        set index [dict get $output index]
        if {![dict exists $values delay_$index]} {
            error "the reference run does not capture at output [dict get $output name]"
        }
        lappend delays [dict get $values delay_$index]
    }
    if {![dict get [crimp::measure::constraint $values [dict get $corner vdd] \
            [dict get $deck outputs] $delays $spec] passfail]} {
        error "the reference run does not settle"
    }
    return $delays
}

# One constraint run at an offset (ns), judged against both criteria
proc crimp::characterise::constraint_run {ctx check edge data_slew clock_slew reference offset} {
    set corner [dict get $ctx corner]
    set spec [dict get $ctx spec constraint]
    set deck [constraint_deck $ctx $check $edge $data_slew $clock_slew $offset]
    set name [format "%s %s %s data %s clock %s offset %.4f" [dict get $check timing_type] \
        [dict get $check pin] $edge $data_slew $clock_slew $offset]
    set values [simulate $ctx $deck $name]
    return [crimp::measure::constraint $values [dict get $corner vdd] [dict get $deck outputs] \
        $reference $spec]
}

# Points "row,column" to a list of rows
proc crimp::characterise::matrix {points rows columns} {
    set result {}
    for {set row 0} {$row < $rows} {incr row} {
        set line {}
        for {set column 0} {$column < $columns} {incr column} {
            lappend line [dict get $points $row,$column]
        }
        lappend result $line
    }
    return $result
}

# Refuse a table selection that names no table of these cells
proc crimp::characterise::check_tables {tables descs} {
    foreach item $tables {
        lassign [split $item :] kind pin
        set pins {}
        foreach desc $descs {
            switch -- $kind {
                delay {
                    lappend pins {*}[lmap arc [dict get $desc arcs] {dict get $arc related_pin}]
                }
                capacitance {
                    lappend pins ""
                }
                default {
                    foreach check [dict get $desc checks] {
                        if {[lindex [split [dict get $check timing_type] _] 0] eq $kind} {
                            lappend pins [dict get $check pin]
                        }
                    }
                }
            }
        }
        if {$kind ni {delay capacitance setup hold} || [llength [split $item :]] > 2
                || ($kind eq "capacitance" && $pin ne "") || [llength $pins] == 0
                || ($pin ne "" && $pin ni $pins)} {
            error "no table $item in [join [lmap desc $descs {dict get $desc name}] {, }]\
                (tables: delay, delay:PIN, capacitance, setup, setup:PIN, hold, hold:PIN)"
        }
    }
}

# Does a table selection name this table
proc crimp::characterise::selected {tables kind pin} {
    if {$tables eq ""} {
        return 1
    }
    foreach item $tables {
        lassign [split $item :] item_kind item_pin
        if {$item_kind eq $kind && ($item_pin eq "" || $item_pin eq $pin)} {
            return 1
        }
    }
    return 0
}

# Characterise cells at corners
#   near: a points file for -near, or ""; grow: 1 for -grow. Returns 1 where
#   every results file that it writes is complete, else 0.
proc crimp::characterise::run {corners cells tables jobs command {near ""} {grow 0}} {
    variable state
    variable tables_total
    variable tables_done
    array unset state
    set tables_total 0
    set tables_done 0

    # Refuse bad settings before any job starts
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "-jobs must be a whole number of 1 or more, not \"$jobs\""
    }
    if {[llength $cells] == 0} {
        error "no cell named"
    }
    set spec [crimp::config::spec]
    set corner_list [lmap name $corners {crimp::config::corner $name}]
    set descs [lmap cell $cells {crimp::desc::cell $cell}]
    check_tables $tables $descs
    crimp::pool::init $jobs
    set contexts {}

    if {$near ne ""} {
        set near_points [crimp::verify::points [crimp::config::toml $near] $near]
        foreach table $tables {
            if {[lindex [split $table :] 0] ni {setup hold}} {
                error "-near remakes setup and hold tables only, not $table"
            }
        }
        if {[llength $tables] == 0} {
            error "-near needs -tables to name the setup or hold tables that it remakes"
        }
    }
    if {$grow} {
        if {$near ne ""} {
            error "-grow and -near cannot be given together"
        }
        if {[llength $tables] == 0} {
            error "-grow needs -tables to name the setup or hold tables that it grows"
        }
        foreach table $tables {
            if {[lindex [split $table :] 0] ni {setup hold}} {
                error "-grow grows setup and hold tables only, not $table"
            }
        }
    }
    set option [expr {$grow ? "-grow" : $near ne "" ? "-near" : "-tables"}]
    foreach corner $corner_list {
        foreach cell $cells {
            set ctx [prepare $cell $corner $spec]
            if {$tables ne ""} {
                left_out $ctx $tables $option
            }
            if {$near ne ""} {
                dict set ctx near [near_context $ctx $near_points $tables $near]
            }
            if {$grow} {
                dict set ctx grow [earlier_context $ctx $tables -grow 0]
            }
            lappend contexts $ctx
            set state($cell,[dict get $corner name]) \
                [dict create void {} tables {} constraints {} capacitance {} runs {}]
        }
    }

    # Start the constraint tables first, lowest supply first, because each is
    # one long job; the short delay and capacitance runs then fill the end.
    foreach ctx [lsort -command {apply {{a b} {
            expr {[dict get $a corner vdd] < [dict get $b corner vdd] ? -1 :
                [dict get $a corner vdd] > [dict get $b corner vdd]}}}} $contexts] {
        set key [dict get $ctx cell],[dict get $ctx corner name]
        foreach check [dict get $ctx desc checks] {
            set kind [lindex [split [dict get $check timing_type] _] 0]
            if {[selected $tables $kind [dict get $check pin]]} {
                foreach edge {rise fall} {
                    incr tables_total
                    crimp::pool::job "$key $kind $edge" \
                        [list crimp::characterise::constraint_table $ctx $check $edge]
                }
            }
        }
    }
    foreach ctx $contexts {
        set key [dict get $ctx cell],[dict get $ctx corner name]
        foreach arc [dict get $ctx desc arcs] {
            if {[selected $tables delay [dict get $arc related_pin]]} {
                incr tables_total
                delay_arc $ctx $arc
            }
        }
        if {[selected $tables capacitance ""]} {
            incr tables_total
            crimp::pool::job "$key capacitance" [list crimp::characterise::capacitance $ctx]
        }
    }
    crimp::pool::run
    foreach {name message} $crimp::pool::failures {
        puts "job $name: $message"
    }

    # prove each pin capacitance by the driver's delay
    if {[selected $tables capacitance ""]} {
        foreach ctx $contexts {
            drive_capacitance $ctx $jobs
        }
    }

    set complete 1
    foreach ctx $contexts {
        if {[save $ctx $tables $command] ne "complete"} {
            set complete 0
        }
    }
    return $complete
}

# Merge with earlier results and write the cell's JSON, giving its status
proc crimp::characterise::save {ctx tables command} {
    variable root
    variable state
    set cell [dict get $ctx cell]
    set corner [dict get $ctx corner name]
    set key $cell,$corner
    set path [file join $root build results $corner $cell.json]
    file mkdir [file dirname $path]
    set fresh $state($key)

    # keep earlier tables that this run did not remake
    set old {}
    if {$tables ne "" && [file exists $path]} {
        set fd [open $path]
        set old [json::json2dict [read $fd]]
        close $fd
    }
    set result [merge $ctx $fresh $old $tables]
    dict set result command $command
    dict set result commit [commit]
    set fd [open $path w]
    puts $fd [to_json $result]
    close $fd
    puts "wrote $path ([dict get $result status])"
    foreach reason [dict get $result void] {
        puts "    $reason"
    }
    return [dict get $result status]
}

# Results of this run over earlier ones, in description order
#   An earlier table is kept only where its index equals this run's, and
#   keeps the commit that measured it. A setup or hold entry whose tables
#   were measured at two commits names each table's commit in commits.
proc crimp::characterise::merge {ctx fresh old tables} {
    set desc [dict get $ctx desc]
    set grid [dict get $ctx grid]
    set reasons [dict get $fresh void]
    set arcs {}
    set measured [commit]

    foreach arc [dict get $desc arcs] {
        set name "delay:[dict get $arc related_pin]:[dict get $arc pin]"
        set label "[dict get $arc related_pin] to [dict get $arc pin]"
        if {[selected $tables delay [dict get $arc related_pin]]} {
            if {[dict exists $fresh tables $name]} {
                lappend arcs [dict get $fresh tables $name]
            } else {
                lappend reasons "no complete table for $label"
            }
            continue
        }
        lassign [earlier $old $arc {slew load} $grid $label] entry reason
        if {$reason eq ""} {
            lappend arcs $entry
        } else {
            lappend reasons $reason
        }
    }

    foreach check [dict get $desc checks] {
        set kind [lindex [split [dict get $check timing_type] _] 0]
        set pin [dict get $check pin]
        set label "[dict get $check timing_type] of $pin"
        if {![selected $tables $kind $pin]} {
            lassign [earlier_check $ctx $old $check $label] entry reason
            if {$reason eq ""} {
                lappend arcs $entry
            } else {
                lappend reasons $reason
            }
            continue
        }
        set entry [dict create pin $pin related_pin [dict get $check related_pin] \
            timing_type [dict get $check timing_type] when [dict get $check when] \
            sdf_cond [dict get $check sdf_cond] tables {} passfail {}]
        set commits {}
        foreach table {rise_constraint fall_constraint} {
            if {[dict exists $fresh constraints $kind $pin $table]} {
                set made [dict get $fresh constraints $kind $pin $table]
                dict set entry tables $table [dict get $made pushout]
                if {[dict exists $made passfail]} {
                    dict set entry passfail $table [dict get $made passfail]
                }
                dict set entry index $table [dict get $made index]
                set bracket [dict remove $made pushout passfail index commit]
                if {[dict size $bracket]} {
                    dict set entry brackets $table $bracket
                }
                dict set commits $table [expr {[dict exists $made commit] ? [dict get $made commit] : $measured}]
                continue
            }

            # an unfinished table leaves the earlier one in place, so that the
            # next -grow or -near still has its points to keep
            lappend reasons "no complete $table for $label"
            set kept [earlier_table $old $check $table]
            if {$kept eq ""} {
                continue
            }
            foreach group {tables passfail index brackets} {
                if {[dict exists $kept $group]} {
                    dict set entry $group $table [dict get $kept $group]
                }
            }
            dict set commits $table [dict get $kept commit]
            lappend reasons "the earlier $table for $label is kept unchanged"
        }
        if {[dict size $commits] == 0} {
            continue
        }
        set distinct [lsort -unique [dict values $commits]]
        dict set entry commit [expr {$measured in $distinct ? $measured : [lindex $distinct 0]}]
        if {[llength $distinct] > 1} {
            dict set entry commits $commits
        }
        lappend arcs $entry
    }

    if {[selected $tables capacitance ""]} {
        set capacitance {}
        dict for {pin pair} [dict get $fresh capacitance] {
            dict set capacitance $pin [dict merge $pair [dict create commit $measured]]
        }
    } elseif {[dict exists $old capacitance]} {
        set capacitance {}
        dict for {pin pair} [dict get $old capacitance] {
            if {![dict exists $pair commit]} {
                dict set pair commit [old_commit $old]
            }
            dict set capacitance $pin $pair
        }
    } else {
        set capacitance {}
    }
    dict for {pin info} [dict get $desc pins] {
        if {[dict get $info direction] eq "input" && ![dict exists $capacitance $pin]} {
            lappend reasons "no capacitance for $pin"
        }
    }

    set counts [expr {[dict exists $old counts] ? [dict get $old counts] : {}}]
    dict for {name runs} [dict get $fresh runs] {
        dict set counts $name $runs
    }
    set total 0
    dict for {name runs} $counts {
        incr total $runs
    }
    return [dict create cell [dict get $ctx cell] corner [dict get $ctx corner name] \
        status [expr {[llength $reasons] ? "void" : "complete"}] void [lsort -unique $reasons] \
        area [dict get $ctx area] index $grid added [dict get $desc grid] \
        table_added [lmap entry [dict get $desc table_grid] {
            if {[dict get $entry corner] ne [dict get $ctx corner name]} continue
            dict remove $entry corner
        }] \
        capacitance $capacitance \
        max_capacitance [dict get $ctx max_capacitance] arcs $arcs counts $counts runs $total]
}

# An earlier table of an arc, with the reason where it cannot be kept
proc crimp::characterise::earlier {old arc axes grid label} {
    set entry [find_arc [expr {[dict exists $old arcs] ? [dict get $old arcs] : {}}] $arc]
    if {$entry eq ""} {
        return [list "" "no earlier table for $label"]
    }
    foreach axis $axes {
        set then [expr {[dict exists $old index $axis] ? [dict get $old index $axis] : {}}]
        if {![same_index $then [dict get $grid $axis]]} {
            return [list "" "the earlier table for $label was measured on $axis index\
                ([join $then {, }]), not on this run's ([join [dict get $grid $axis] {, }])"]
        }
    }
    if {![dict exists $entry commit]} {
        dict set entry commit [old_commit $old]
    }
    return [list $entry ""]
}

# An earlier setup or hold entry, kept only where each table's index equals
# this run's index of that table
proc crimp::characterise::earlier_check {ctx old check label} {
    set entry [find_arc [expr {[dict exists $old arcs] ? [dict get $old arcs] : {}}] $check]
    if {$entry eq ""} {
        return [list "" "no earlier table for $label"]
    }
    foreach edge {rise fall} {
        if {![dict exists $entry tables ${edge}_constraint]} {
            return [list "" "no earlier ${edge}_constraint for $label"]
        }
        set grid [table_grid $ctx $check $edge]
        foreach axis {constrained related} {
            set then [old_index $old $entry ${edge}_constraint $axis]
            if {![same_index $then [dict get $grid $axis]]} {
                return [list "" "the earlier ${edge}_constraint for $label was measured on $axis index\
                    ([join $then {, }]), not on this run's ([join [dict get $grid $axis] {, }])"]
            }
            dict set entry index ${edge}_constraint $axis $then
        }
    }
    if {![dict exists $entry commit]} {
        dict set entry commit [old_commit $old]
    }
    return [list $entry ""]
}

# Compare two index lists to the six digits that results files keep
proc crimp::characterise::same_index {first second} {
    if {[llength $first] != [llength $second]} {
        return 0
    }
    foreach a $first b $second {
        if {![string is double -strict $a] || [format %.6g $a] ne [format %.6g $b]} {
            return 0
        }
    }
    return 1
}

# Commit of an earlier results file
proc crimp::characterise::old_commit {old} {
    return [expr {[dict exists $old commit] ? [dict get $old commit] : "unknown"}]
}

# Commit that measured one table of an earlier setup or hold entry
proc crimp::characterise::table_commit {old entry table} {
    if {[dict exists $entry commits $table]} {
        return [dict get $entry commits $table]
    }
    if {[dict exists $entry commit]} {
        return [dict get $entry commit]
    }
    return [old_commit $old]
}

# One earlier setup or hold table as it stands, with its own index and
# commit, or "" where the earlier results lack it
proc crimp::characterise::earlier_table {old check table} {
    set entry [find_arc [expr {[dict exists $old arcs] ? [dict get $old arcs] : {}}] $check]
    if {$entry eq "" || ![dict exists $entry tables $table]} {
        return ""
    }
    set kept [dict create tables [dict get $entry tables $table] commit [table_commit $old $entry $table]]
    foreach axis {constrained related} {
        set values [old_index $old $entry $table $axis]
        if {[llength $values] == 0} {
            return ""
        }
        dict set kept index $axis $values
    }
    foreach group {passfail brackets} {
        if {[dict exists $entry $group $table]} {
            dict set kept $group [dict get $entry $group $table]
        }
    }
    return $kept
}

# Refuse a run of some tables where the earlier results cannot give the
# others, before any transient
#   option: -tables, -near or -grow, as the command was given
proc crimp::characterise::left_out {ctx tables option} {
    variable root
    set cell [dict get $ctx cell]
    set corner [dict get $ctx corner name]
    set path [file join $root build results $corner $cell.json]
    set make "`crimp characterise -corners $corner -cells $cell`"
    if {![file exists $path]} {
        error "cannot read results of $cell at $corner for the tables that $option leaves out;\
            make them first with $make, which writes $path"
    }
    set old [crimp::liberty::read_results $path]
    set grid [dict get $ctx grid]

    # each table that this run leaves out, as merge would keep it
    set reasons {}
    foreach arc [dict get $ctx desc arcs] {
        if {![selected $tables delay [dict get $arc related_pin]]} {
            lassign [earlier $old $arc {slew load} $grid \
                "[dict get $arc related_pin] to [dict get $arc pin]"] entry reason
            if {$reason ne ""} {
                lappend reasons $reason
            }
        }
    }
    foreach check [dict get $ctx desc checks] {
        if {![selected $tables [lindex [split [dict get $check timing_type] _] 0] [dict get $check pin]]} {
            lassign [earlier_check $ctx $old $check \
                "[dict get $check timing_type] of [dict get $check pin]"] entry reason
            if {$reason ne ""} {
                lappend reasons $reason
            }
        }
    }
    if {![selected $tables capacitance ""]} {
        dict for {pin info} [dict get $ctx desc pins] {
            if {[dict get $info direction] eq "input" && ![dict exists $old capacitance $pin]} {
                lappend reasons "no earlier capacitance for $pin"
            }
        }
    }
    if {[llength $reasons]} {
        error "$cell at $corner: $path cannot give the tables that $option leaves out\
            ([join $reasons {; }]); make them first with $make"
    }
}

# An earlier entry with the same pin, related pin and timing type
proc crimp::characterise::find_arc {arcs arc} {
    foreach entry $arcs {
        if {[dict get $entry pin] eq [dict get $arc pin]
                && [dict get $entry related_pin] eq [dict get $arc related_pin]
                && [dict get $entry timing_type] eq [dict get $arc timing_type]} {
            return $entry
        }
    }
    return ""
}

# JSON text of a results dict
proc crimp::characterise::to_json {result} {
    set number {value {format %.6g $value}}
    set numbers {values {json::write array {*}[lmap value $values {format %.6g $value}]}}
    set matrix {rows {json::write array {*}[lmap row $rows {json::write array {*}[lmap value $row {format %.6g $value}]}]}}
    set text {value {json::write string $value}}
    # a margin is empty, or null when read back, where a run did not capture
    set maybe {rows {json::write array {*}[lmap row $rows {json::write array {*}[lmap value $row {
        expr {$value in {"" null} ? "null" : [format %.6g $value]}
    }]}]}}

    # table -> field -> value, each value written by convert
    set nested {{data convert} {
        set tables {}
        dict for {name fields} $data {
            set inner {}
            dict for {field value} $fields {
                lappend inner $field [apply $convert $value]
            }
            lappend tables $name [json::write object {*}$inner]
        }
        return [json::write object {*}$tables]
    }}

    set index {}
    dict for {axis values} [dict get $result index] {
        lappend index $axis [apply $numbers $values]
    }
    set capacitance {}
    dict for {pin pair} [dict get $result capacitance] {
        set fields [list rise [apply $number [dict get $pair rise]] fall [apply $number [dict get $pair fall]]]
        foreach edge {charge_rise charge_fall} {
            if {[dict exists $pair $edge]} {
                lappend fields $edge [apply $number [dict get $pair $edge]]
            }
        }
        if {[dict exists $pair method]} {
            lappend fields method [apply $text [dict get $pair method]]
        }
        if {[dict exists $pair commit]} {
            lappend fields commit [apply $text [dict get $pair commit]]
        }
        lappend capacitance $pin [json::write object {*}$fields]
    }
    set max_capacitance {}
    dict for {pin value} [dict get $result max_capacitance] {
        lappend max_capacitance $pin [apply $number $value]
    }
    set arcs {}
    foreach arc [dict get $result arcs] {
        set fields {}
        foreach key {pin related_pin timing_type timing_sense when sdf_cond commit} {
            if {[dict exists $arc $key]} {
                lappend fields $key [apply $text [dict get $arc $key]]
            }
        }
        if {[dict exists $arc commits]} {
            lappend fields commits [json::write object {*}[dict map {table hash} [dict get $arc commits] {
                apply $text $hash
            }]]
        }
        foreach group {tables passfail} {
            if {[dict exists $arc $group]} {
                set tables {}
                dict for {name rows} [dict get $arc $group] {
                    lappend tables $name [apply $matrix $rows]
                }
                lappend fields $group [json::write object {*}$tables]
            }
        }
        foreach {group convert} [list index $numbers brackets $maybe] {
            if {[dict exists $arc $group]} {
                lappend fields $group [apply $nested [dict get $arc $group] $convert]
            }
        }
        lappend arcs [json::write object {*}$fields]
    }
    set added {}
    dict for {axis info} [dict get $result added] {
        lappend added $axis [json::write object points [apply $numbers [dict get $info points]] \
            reason [apply $text [dict get $info reason]]]
    }
    set table_added {}
    foreach entry [expr {[dict exists $result table_added] ? [dict get $result table_added] : {}}] {
        lappend table_added [json::write object \
            timing_type [apply $text [dict get $entry timing_type]] pin [apply $text [dict get $entry pin]] \
            edge [apply $text [dict get $entry edge]] axis [apply $text [dict get $entry axis]] \
            points [apply $numbers [dict get $entry points]] round [dict get $entry round] \
            reason [apply $text [dict get $entry reason]]]
    }
    set counts {}
    dict for {name runs} [dict get $result counts] {
        lappend counts $name $runs
    }
    json::write indented 1
    return [json::write object \
        cell [apply $text [dict get $result cell]] \
        corner [apply $text [dict get $result corner]] \
        status [apply $text [dict get $result status]] \
        void [json::write array {*}[lmap reason [dict get $result void] {json::write string $reason}]] \
        area [apply $number [dict get $result area]] \
        index [json::write object {*}$index] \
        added [json::write object {*}$added] \
        table_added [json::write array {*}$table_added] \
        capacitance [json::write object {*}$capacitance] \
        max_capacitance [json::write object {*}$max_capacitance] \
        arcs [json::write array {*}$arcs] \
        counts [json::write object {*}$counts] \
        runs [dict get $result runs] \
        command [apply $text [dict get $result command]] \
        commit [apply $text [dict get $result commit]]]
}
