# Delay grid study

package require json::write

namespace eval crimp::study {
    variable results {}
    variable errors {}
    variable delay_names {cell_rise cell_fall rise_transition fall_transition}
}

# Scale of a Liberty capacitive_load_unit to pF
proc crimp::study::load_scale {unit} {
    if {[llength $unit] != 2 || ![string is double -strict [lindex $unit 0]]
            || [string tolower [lindex $unit 1]] ni {pf ff}} {
        error "capacitive_load_unit \"[join $unit ,]\" is not a number of pf or ff"
    }
    return [expr {[lindex $unit 0] * ([string tolower [lindex $unit 1]] eq "ff" ? 1e-3 : 1.0)}]
}

# Delay and transition tables of one cell, slews in ns and loads in pF
#   Each is a dict of pin, related_pin, timing_type, when, table, index_1
#   (input slew), index_2 (output load) and rows.
proc crimp::study::tables {path cell} {
    variable delay_names
    set header [crimp::libparse::header $path]
    if {[catch {crimp::verify::time_scale [crimp::libparse::attribute $header time_unit]} time]} {
        error "$path: $time"
    }
    if {![dict exists $header complex capacitive_load_unit]} {
        error "$path has no capacitive_load_unit"
    }
    if {[catch {load_scale [dict get $header complex capacitive_load_unit]} load]} {
        error "$path: $load"
    }
    set group [crimp::libparse::cell $path $cell]
    set templates [crimp::kit::templates $path]
    set result {}
    dict for {pin node} [crimp::kit::pin_groups $group] {
        foreach timing [crimp::libparse::children $node timing] {
            set type [crimp::libparse::attribute $timing timing_type combinational]
            if {[regexp {^(setup|hold|recovery|removal|non_seq_setup|non_seq_hold)_} $type]
                    || $type in {min_pulse_width minimum_period}} {
                continue
            }
            set related [crimp::libparse::attribute $timing related_pin]
            set when [crimp::libparse::attribute $timing when]
            foreach table [dict get $timing groups] {
                set name [dict get $table type]
                if {$name ni $delay_names} {
                    continue
                }
                set where "$path, cell $cell, pin $pin $name from $related"
                lassign [crimp::verify::values $table $templates input_net_transition \
                    total_output_net_capacitance $where] index_1 index_2 rows
                lappend result [dict create pin $pin related_pin $related timing_type $type \
                    when $when table $name \
                    index_1 [lmap value $index_1 {expr {$value * $time}}] \
                    index_2 [lmap value $index_2 {expr {$value * $load}}] \
                    rows [lmap row $rows {lmap value $row {expr {$value * $time}}}]]
            }
        }
    }
    if {[llength $result] == 0} {
        error "$path: cell $cell has no delay or transition table"
    }
    return $result
}

# The description's arc behind a timing group
proc crimp::study::arc_of {desc pin related type when} {
    foreach arc [dict get $desc arcs] {
        if {[dict get $arc pin] eq $pin && [dict get $arc related_pin] eq $related
                && [dict get $arc timing_type] eq $type && [dict get $arc when] eq $when} {
            return $arc
        }
    }
    error "[dict get $desc name] has no $type arc $related to $pin[expr {$when eq "" ? "" : " when \"$when\""}]\
        in its description"
}

# Delay deck of an arc at one slew (ns) and load (pF)
proc crimp::study::deck {ctx arc slew load} {
    set desc [dict get $ctx desc]
    switch -- [dict get $arc deck] {
        clk_to_q {
            return [crimp::flipflop::clock_deck $desc $arc [dict get $ctx corner] $slew $load [dict get $ctx common]]
        }
        reset {
            return [crimp::flipflop::async_deck $desc $arc [dict get $ctx corner] $slew $load [dict get $ctx common]]
        }
    }
    error "unknown delay deck [dict get $arc deck]"
}

# Table value against a fresh one, at the arc bound of the limits
#   Delays and slews carry no constraint floor, so only arc_error_pct and
#   arc_error_ps set the bound.
proc crimp::study::judge {fresh table limits} {
    return [crimp::verify::judge $fresh $table $limits {constraint_floor_ps 0}]
}

# One transient at one middle point, judged on every table of the arc
#   group: the arc's tables from the library, all on the same index
proc crimp::study::point {ctx arc group point limits} {
    variable results
    variable errors
    set slew [dict get $point slew]
    set load [dict get $point load]
    set corner [dict get $ctx corner name]
    set label [format "%s %s %s to %s at %s ns, %s pF" [dict get $ctx cell] $corner \
        [dict get $arc related_pin] [dict get $arc pin] $slew $load]
    try {
        set deck [deck $ctx $arc $slew $load]
        set values [crimp::characterise::simulate $ctx $deck $label]
        set fresh [crimp::characterise::slowest [dict get $deck phases] $values]
        set verdicts {}
        foreach table $group {
            set name [dict get $table table]
            if {![dict exists $fresh $name]} {
                error "the run measures no $name"
            }
            set value [crimp::table::bilinear [dict get $table index_1] [dict get $table index_2] \
                [dict get $table rows] $slew $load]
            set verdict [judge [dict get $fresh $name] $value $limits]
            dict set verdict key [list [dict get $ctx cell] $corner [dict get $arc related_pin] \
                [dict get $arc pin] $name]
            dict set verdict point [list $slew $load]
            dict set verdict point_info [dict create axis [dict get $point axis] \
                interval [dict get $point interval]]
            dict set verdict index_1 [dict get $table index_1]
            dict set verdict index_2 [dict get $table index_2]
            lappend verdicts $verdict
        }
        lappend results {*}$verdicts
        puts "  $label: [join [lmap verdict $verdicts {
            format "%s %+.2f%%" [lindex [dict get $verdict key] end] \
                [expr {100.0 * [dict get $verdict error] / [dict get $verdict fresh]}]
        }] {, }]"
    } on error message {
        lappend errors "$label: $message"
        puts "  $label: ERROR $message"
    }
    flush stdout
}

# Study the delay and transition tables of some cells at some corners
#   options: lib, corners, cells, jobs, out
proc crimp::study::run {options command} {
    variable results
    variable errors
    set results {}
    set errors {}
    set jobs [dict get $options jobs]
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "-jobs must be a whole number of 1 or more, not \"$jobs\""
    }
    set spec [crimp::config::spec]
    set limits [dict get [crimp::config::limits] limits]

    # every arc of every cell at every corner, checked before any run
    set work {}
    set libraries {}
    foreach name [dict get $options corners] {
        set corner [crimp::config::corner $name]
        set path [crimp::verify::library [dict get $options lib] $name]
        lappend libraries $path
        set cells [dict get $options cells]
        if {$cells eq ""} {
            set cells [lsort [crimp::libparse::cell_names $path]]
        }
        foreach cell $cells {
            if {$cell ni [crimp::libparse::cell_names $path]} {
                error "$path has no cell $cell"
            }
            set ctx [crimp::verify::context $cell $corner $spec characterise]
            set groups {}
            foreach table [tables $path $cell] {
                dict lappend groups [list [dict get $table pin] [dict get $table related_pin] \
                    [dict get $table timing_type] [dict get $table when]] $table
            }
            dict for {arc_key group} $groups {
                set arc [arc_of [dict get $ctx desc] {*}$arc_key]
                set axes [lsort -unique [lmap table $group {
                    list [dict get $table index_1] [dict get $table index_2]
                }]]
                if {[llength $axes] != 1} {
                    error "$path: the tables of $cell [lindex $arc_key 1] to [lindex $arc_key 0] differ in index"
                }
                set points [crimp::verify::middles [lindex $group 0] {slew load}]
                lappend work [list $ctx $arc $group $points]
            }
        }
    }

    crimp::pool::init $jobs study_runs
    set planned 0
    foreach item $work {
        lassign $item ctx arc group points
        foreach point $points {
            incr planned
            crimp::pool::job "study [dict get $ctx cell] [dict get $arc related_pin] [dict get $arc pin]" \
                [list crimp::study::point $ctx $arc $group $point $limits]
        }
    }
    puts "study: $planned transients on [llength $work] arcs"
    crimp::pool::run
    foreach {name message} $crimp::pool::failures {
        lappend errors "$name: $message"
    }

    set out [dict get $options out]
    file mkdir [file dirname $out]
    set fd [open $out w]
    puts -nonewline $fd [report $results $errors $command $libraries $crimp::pool::transients]
    close $fd
    set fd [open [file rootname $out].json w]
    puts $fd [to_json $results $errors $command $crimp::pool::transients]
    close $fd
    return [dict create results $results errors $errors transients $crimp::pool::transients \
        planned $planned out $out added [added $results]]
}

# Middle of each picked interval, by cell and axis
#   Returns a dict cell -> axis -> sorted list of middles.
proc crimp::study::added {results} {
    set found {}
    dict for {key members} [crimp::verify::by_table $results] {
        set cell [lindex $key 0]
        set picked [crimp::verify::pick $members]
        foreach interval [dict get $picked picked] {
            lassign $interval axis position
            set index [dict get [lindex $members 0] [expr {$axis eq "slew" ? "index_1" : "index_2"}]]
            set middle [format %.6g [expr {([lindex $index $position] + [lindex $index $position+1]) / 2.0}]]
            set known [expr {[dict exists $found $cell $axis] ? [dict get $found $cell $axis] : {}}]
            dict set found $cell $axis [lappend known $middle]
        }
    }
    set result {}
    dict for {cell axes} $found {
        dict for {axis middles} $axes {
            dict set result $cell $axis [lsort -real -unique $middles]
        }
    }
    return $result
}

# Results as JSON, for tests and scripts
proc crimp::study::to_json {results errors command transients} {
    set points {}
    foreach result $results {
        lassign [dict get $result key] cell corner related pin table
        lassign [dict get $result point] slew load
        set info [dict get $result point_info]
        set fields [list corner [json::write string $corner] cell [json::write string $cell] \
            related_pin [json::write string $related] pin [json::write string $pin] \
            table [json::write string $table] slew_ns $slew load_pf $load \
            axis [json::write string [dict get $info axis]] interval [dict get $info interval]]
        foreach key {fresh table error bound} {
            lappend fields ${key}_ns [format %.6g [dict get $result $key]]
        }
        lappend fields share [format %.4g [dict get $result share]]
        lappend points [json::write object {*}$fields]
    }
    return [json::write object command [json::write string $command] \
        transients $transients points [json::write array {*}$points] \
        errors [json::write array {*}[lmap message $errors {json::write string $message}]]]
}

# The report: each interval's worst point, the picks and the points to add
proc crimp::study::report {results errors command libraries transients} {
    set lines [list "# Delay grid study" ""]
    set sources [crimp::verify::sources $libraries]
    lappend lines "Written by `$command` at commit [crimp::characterise::commit] from\
        [join $sources {, }]. One transient runs at the middle of every interval of\
        each axis, at every index value of the other, on the kit's own SPICE netlist,\
        and each delay and transition table of the arc is interpolated bilinearly there.\
        The bound is the larger of arc_error_pct of the fresh value and arc_error_ps.\
        An interval is picked for a new point where its worst share of the bound exceeds 0.5." ""

    set groups {}
    foreach result [lsort -command crimp::verify::order $results] {
        dict lappend groups [dict get $result key] $result
    }
    lappend lines "| corner | cell | arc | table | axis | interval | worst point (ns, pF) | error (ps) | error (%) | share | picked |"
    lappend lines "|---|---|---|---|---|---|---|---|---|---|---|"
    set count 0
    set over 0
    dict for {key members} $groups {
        lassign $key cell corner related pin table
        set found [crimp::verify::pick $members]
        dict for {interval info} [dict get $found worst] {
            lassign $interval axis position
            lassign $info share error point
            set index [dict get [lindex $members 0] [expr {$axis eq "slew" ? "index_1" : "index_2"}]]
            set member [lindex [lmap member $members {
                if {[dict get $member point] ne $point} continue
                set member
            }] 0]
            incr count
            if {[crimp::verify::past $share 1.0]} {
                incr over
            }
            lappend lines [format "| %s | %s | %s to %s | %s | %s | %s to %s | %s | %+.2f | %+.2f | %.2f | %s |" \
                $corner $cell $related $pin $table $axis [lindex $index $position] \
                [lindex $index $position+1] [join $point {, }] [expr {$error * 1e3}] \
                [expr {100.0 * $error / [dict get $member fresh]}] $share \
                [expr {$interval in [dict get $found picked] ? "yes" : "no"}]]
        }
    }

    lappend lines "" "$count intervals over [dict size $groups] tables, $over of them over the\
        whole bound; [llength $results] table values from $transients transients,\
        [llength $errors] points could not be judged."
    set added [added $results]
    lappend lines "" "Points to add:" ""
    if {[dict size $added] == 0} {
        lappend lines "None."
    } else {
        lappend lines "| cell | axis | points |" "|---|---|---|"
        dict for {cell axes} $added {
            dict for {axis middles} $axes {
                lappend lines "| $cell | $axis | [join $middles {, }] |"
            }
        }
    }
    lappend lines {*}[crimp::verify::unjudged $errors]
    return "[join $lines \n]\n"
}
