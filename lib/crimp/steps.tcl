# Transient step study

package require json::write

namespace eval crimp::steps {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    # The setting that every other is judged against
    variable reference plain1
    # Candidates, cheapest kinds of accuracy first
    variable candidates {plain20 plain5 plain2 fine20 fine10 fine5}
    # Largest step error of a setting that verify may use, time values (ns)
    variable converged 0.0001
    # The same for capacitance, as a share of the value: a twentieth of
    # arc_error_pct, as 0.1 ps is of the 2 ps floor
    variable converged_share 0.0025
    # Search resolution of the study, fine enough that rounding hides no step error (ns)
    variable resolution 0.00005
    # Half width of the first bracket around the committed table value (ns)
    variable half 0.002
    # Measured figures: key {corner kind item point} -> setting -> value (ns or pF)
    variable values
    # Void runs and failed searches: key {kind setting} -> list of reasons
    variable voids
    # Seconds and transients: key {kind setting} -> {seconds transients}
    variable costs
}

# Index positions of the study points: smallest, middle and largest
proc crimp::steps::positions {count} {
    return [lsort -integer -unique [list 0 [expr {($count - 1) / 2}] [expr {$count - 1}]]]
}

# Bound of a value, from the reference value
#   Times take arc_error_pct or arc_error_ps, and constraints also the floor;
#   capacitance takes arc_error_pct alone.
proc crimp::steps::bound {kind reference limits accuracy} {
    set share [expr {[dict get $limits arc_error_pct] / 100.0 * abs($reference)}]
    if {$kind eq "capacitance"} {
        return $share
    }
    set floor [expr {[dict get $limits arc_error_ps] * 1e-3}]
    if {$kind in {setup hold}} {
        set floor [expr {max($floor, [dict get $accuracy constraint_floor_ps] * 1e-3)}]
    }
    return [expr {max($share, $floor)}]
}

# Step errors of one setting against the reference, item by item
#   figures: dict item -> {setting -> value}; every item needs both values
proc crimp::steps::errors {kind figures setting limits accuracy} {
    variable reference
    set result {}
    dict for {item by_setting} $figures {
        foreach name [list $reference $setting] {
            if {![dict exists $by_setting $name]} {
                error "$kind $item has no value at $name"
            }
            set value [dict get $by_setting $name]
            if {![string is double -strict $value]} {
                error "$kind $item at $name is \"$value\", not a number"
            }
        }
        set ref [dict get $by_setting $reference]
        set error [expr {[dict get $by_setting $setting] - $ref}]
        set limit [bound $kind $ref $limits $accuracy]
        dict set result $item [dict create error $error bound $limit \
            share [expr {abs($error) / ($limit / 4.0)}] reference $ref]
    }
    if {[dict size $result] == 0} {
        error "$kind has no study value"
    }
    return $result
}

# Item with the largest share of its quarter bound; ties keep the first
proc crimp::steps::worst {errors} {
    set found ""
    dict for {item info} $errors {
        if {$found eq "" || [dict get $info share] > $most} {
            set found $item
            set most [dict get $info share]
        }
    }
    return [list $found [dict get $errors $found]]
}

# Is a setting's largest error within the converged limit
proc crimp::steps::is_converged {kind errors} {
    variable converged
    variable converged_share
    dict for {item info} $errors {
        if {$kind eq "capacitance"} {
            if {abs([dict get $info error]) > $converged_share * abs([dict get $info reference])} {
                return 0
            }
        } elseif {abs([dict get $info error]) > $converged} {
            return 0
        }
    }
    return 1
}

# Cheapest acceptable setting of a deck kind
#   summary: setting -> dict of share (worst, of the quarter bound), void
#   (count) and seconds; accepted where share <= 1 and no run is void.
#   A setting named in avoid is passed over.
proc crimp::steps::choose {summary {avoid ""} {test share}} {
    set found ""
    dict for {name info} $summary {
        foreach key {share void seconds} {
            if {![dict exists $info $key]} {
                error "setting $name has no $key"
            }
        }
        if {$name eq $avoid || [dict get $info void] > 0} {
            continue
        }
        if {$test eq "share" && [dict get $info share] > 1.0} {
            continue
        }
        if {$test eq "converged" && ![dict get $info converged]} {
            continue
        }
        if {$found eq "" || [dict get $info seconds] < $cheapest} {
            set found $name
            set cheapest [dict get $info seconds]
        }
    }
    if {$found eq ""} {
        error "no setting is acceptable"
    }
    return $found
}

# Print a finished job
proc crimp::steps::done {corner setting} {
    puts "  finished a $setting job at $corner, $crimp::pool::transients transients so far"
    flush stdout
}

# Record a figure
proc crimp::steps::record {corner kind item point setting value} {
    variable values
    dict set values [list $corner $kind $item $point] $setting $value
}

# Run one deck in the job's session, timed; void runs raise
proc crimp::steps::simulate {ctx deck name kind setting} {
    variable costs
    set start [clock microseconds]
    set failed [catch {crimp::characterise::simulate $ctx $deck $name} result]
    set seconds [expr {([clock microseconds] - $start) * 1e-6}]
    set key [list $kind $setting]
    if {![dict exists $costs $key]} {
        dict set costs $key {0.0 0}
    }
    lassign [dict get $costs $key] total count
    dict set costs $key [list [expr {$total + $seconds}] [expr {$count + 1}]]
    if {$failed} {
        error $result
    }
    return $result
}

# simulate with the deck and name last, as a command prefix
proc crimp::steps::simulate_as {ctx kind setting deck name} {
    return [simulate $ctx $deck $name $kind $setting]
}

proc crimp::steps::void {kind setting reason} {
    variable voids
    dict lappend voids [list $kind $setting] $reason
}

# Delay arcs of one deck kind at the study points, in one session
proc crimp::steps::delay_job {ctx kind arcs grid setting} {
    crimp::pool::session_begin [dict get $ctx corner name]
    try {
        set corner [dict get $ctx corner]
        set slews [dict get $grid slew]
        set loads [dict get $grid load]
        foreach arc $arcs {
            foreach row [positions [llength $slews]] column [positions [llength $loads]] {
                set slew [lindex $slews $row]
                set load [lindex $loads $column]
                if {$kind eq "clock"} {
                    set deck [crimp::flipflop::clock_deck [dict get $ctx desc] $arc $corner $slew $load [dict get $ctx common]]
                } else {
                    set deck [crimp::flipflop::async_deck [dict get $ctx desc] $arc $corner $slew $load [dict get $ctx common]]
                }
                set name "[dict get $arc related_pin] to [dict get $arc pin] slew $slew load $load $setting"
                if {[catch {simulate $ctx $deck $name $kind $setting} values]} {
                    void $kind $setting $values
                    continue
                }
                dict for {table value} [crimp::characterise::slowest [dict get $deck phases] $values] {
                    record [dict get $corner name] $kind "[dict get $arc related_pin] to [dict get $arc pin] $table" \
                        $slew/$load $setting $value
                }
            }
        }
    } finally {
        crimp::pool::session_end
        done [dict get $ctx corner name] $setting
    }
}

# Pin capacitance in every listed state, in one session
proc crimp::steps::capacitance_job {ctx setting} {
    crimp::pool::session_begin [dict get $ctx corner name]
    try {
        set corner [dict get $ctx corner]
        dict for {pin states} [dict get $ctx desc capacitance] {
            foreach state $states {
                set deck [crimp::flipflop::capacitance_deck [dict get $ctx desc] $pin $state $corner [dict get $ctx common]]
                if {[catch {simulate $ctx $deck "capacitance $pin $state $setting" capacitance $setting} values]} {
                    void capacitance $setting $values
                    continue
                }
                set pair [crimp::characterise::charge_capacitance $values [dict get $corner vdd]]
                foreach edge {rise fall} {
                    record [dict get $corner name] capacitance "$pin $edge" [string map {" " =} $state] \
                        $setting [dict get $pair $edge]
                }
            }
        }
    } finally {
        crimp::pool::session_end
        done [dict get $ctx corner name] $setting
    }
}

# Setup or hold searches at the study points, both criteria, in one session
#   start: dict "row,column" -> committed table value (ns) to centre the first bracket
proc crimp::steps::constraint_job {ctx check edge grid start setting} {
    variable resolution
    variable half
    crimp::pool::session_begin [dict get $ctx corner name]
    try {
        set corner [dict get $ctx corner]
        set spec [dict get $ctx spec constraint]
        set kind [lindex [split [dict get $check timing_type] _] 0]
        set data_slews [dict get $grid constrained]
        set clock_slews [dict get $grid related]
        foreach row [positions [llength $data_slews]] column [positions [llength $clock_slews]] {
            set x [lindex $data_slews $row]
            set y [lindex $clock_slews $column]
            set point $x/$y
            set label "$kind [dict get $check pin] $edge at $point $setting"
            set wrapped [list crimp::steps::simulate_constraint $ctx $check $edge $x $y $kind $setting]
            if {[catch {
                set reference [crimp::characterise::reference_delays $ctx $check $edge $x $y \
                    "$label reference" [list crimp::steps::simulate_as $ctx $kind $setting]]
                set centre [dict get $start $row,$column]
                set found [crimp::search::both [concat $wrapped [list $reference]] \
                    [list [expr {$centre - $half}] [expr {$centre + $half}]] {} $resolution \
                    [dict get $spec bracket_doublings] 0.008]
            } message]} {
                void $kind $setting "$label: $message"
                continue
            }
            record [dict get $corner name] $kind "[dict get $check pin] $edge pushout" $point $setting \
                [dict get $found pushout]
            record [dict get $corner name] $kind "[dict get $check pin] $edge pass-fail" $point $setting \
                [dict get $found passfail]
        }
    } finally {
        crimp::pool::session_end
        done [dict get $ctx corner name] $setting
    }
}

# One constraint run, timed and judged against both criteria
proc crimp::steps::simulate_constraint {ctx check edge x y kind setting reference offset} {
    set corner [dict get $ctx corner]
    set deck [crimp::characterise::constraint_deck $ctx $check $edge $x $y $offset]
    set values [simulate $ctx $deck [format "%s %s %s %s/%s offset %.5f %s" [dict get $check timing_type] \
        [dict get $check pin] $edge $x $y $offset $setting] $kind $setting]
    return [crimp::measure::constraint $values [dict get $corner vdd] [dict get $deck outputs] \
        $reference [dict get $ctx spec constraint]]
}

# Committed table values of one check and edge, by grid position
proc crimp::steps::committed {path cell check edge grid} {
    foreach table [crimp::verify::tables $path $cell] {
        if {[dict get $table timing_type] eq [dict get $check timing_type]
                && [dict get $table pin] eq [dict get $check pin] && [dict get $table edge] eq $edge} {
            set result {}
            set data_slews [dict get $grid constrained]
            set clock_slews [dict get $grid related]
            foreach row [positions [llength $data_slews]] column [positions [llength $clock_slews]] {
                dict set result $row,$column [crimp::table::bilinear [dict get $table index_1] \
                    [dict get $table index_2] [dict get $table rows] \
                    [lindex $data_slews $row] [lindex $clock_slews $column]]
            }
            return $result
        }
    }
    error "$path has no [dict get $check timing_type] table of [dict get $check pin] $edge for $cell"
}

# Run the study; returns the summary and the choices
#   options: cell, corners, kinds, lib (for the first brackets), jobs, out
proc crimp::steps::run {options command} {
    variable reference
    variable candidates
    variable values
    variable voids
    variable costs
    set values {}
    set voids {}
    set costs {}
    set cell [dict get $options cell]
    set spec [crimp::config::spec]
    set limits [dict get [crimp::config::limits] limits]
    set settings [concat [list $reference] $candidates]
    set kinds [dict get $options kinds]
    crimp::pool::init [dict get $options jobs] study_runs

    # lowest supply first, because its runs are the longest
    set ordered [lsort -command {apply {{a b} {
        expr {[dict get [crimp::config::corner $a] vdd] < [dict get [crimp::config::corner $b] vdd] ? -1 : 1}}}} \
        [dict get $options corners]]
    foreach name $ordered {
        set corner [crimp::config::corner $name]
        set prepared [crimp::characterise::prepare $cell $corner $spec]
        set grid [dict get $prepared grid]
        set path [crimp::verify::library [dict get $options lib] $name]
        foreach setting $settings {
            set ctx [crimp::verify::context $cell $corner $spec]
            dict set ctx common STEPS [crimp::deck::uniform $setting]
            set desc [dict get $ctx desc]
            foreach kind {setup hold} {
                if {$kind ni $kinds} continue
                foreach check [dict get $desc checks] {
                    if {[lindex [split [dict get $check timing_type] _] 0] ne $kind} continue
                    foreach edge {rise fall} {
                        set start [committed $path $cell $check $edge $grid]
                        crimp::pool::job "steps $name $kind $edge $setting" \
                            [list crimp::steps::constraint_job $ctx $check $edge $grid $start $setting]
                    }
                }
            }
            foreach kind {clock reset} deck {clk_to_q reset} {
                if {$kind ni $kinds} continue
                set arcs [lmap arc [dict get $desc arcs] {
                    if {[dict get $arc deck] ne $deck} continue
                    set arc
                }]
                crimp::pool::job "steps $name $kind $setting" \
                    [list crimp::steps::delay_job $ctx $kind $arcs $grid $setting]
            }
            if {"capacitance" in $kinds} {
                crimp::pool::job "steps $name capacitance $setting" \
                    [list crimp::steps::capacitance_job $ctx $setting]
            }
        }
    }
    puts "step study: [llength $settings] settings, [llength [dict get $options corners]] corners"
    flush stdout
    crimp::pool::run
    foreach {name message} $crimp::pool::failures {
        dict lappend voids [list job $name] $message
    }
    set outcome [summarise $kinds $settings $limits [dict get $spec accuracy]]
    set out [dict get $options out]
    file mkdir [file dirname $out]
    set fd [open $out w]
    puts -nonewline $fd [report $outcome $command $cell [dict get $options corners]]
    close $fd
    set fd [open [file rootname $out].json w]
    puts $fd [to_json $outcome]
    close $fd
    return $outcome
}

# Errors, summaries and choices of every deck kind
proc crimp::steps::summarise {kinds settings limits accuracy} {
    variable values
    variable voids
    variable costs
    variable reference
    set result {}
    foreach kind $kinds {
        set figures {}
        dict for {key by_setting} $values {
            lassign $key corner figure_kind item point
            if {$figure_kind eq $kind} {
                dict set figures "$corner $item $point" $by_setting
            }
        }
        set summary {}
        set details {}
        foreach setting $settings {
            set void [expr {[dict exists $voids [list $kind $setting]]
                ? [llength [dict get $voids [list $kind $setting]]] : 0}]
            lassign [expr {[dict exists $costs [list $kind $setting]]
                ? [dict get $costs [list $kind $setting]] : {0.0 0}}] seconds transients
            set info [dict create void $void seconds $seconds transients $transients]
            if {[catch {errors $kind $figures $setting $limits $accuracy} found]} {
                dict set info share Inf
                dict set info converged 0
                dict set info missing $found
                dict incr info void
            } else {
                lassign [worst $found] item worst
                dict set info share [dict get $worst share]
                dict set info worst_item $item
                dict set info worst_error [dict get $worst error]
                dict set info converged [is_converged $kind $found]
                dict set details $setting $found
            }
            dict set summary $setting $info
        }
        set chosen ""
        set verify ""
        catch {set chosen [choose [dict remove $summary $reference]]}
        if {[catch {choose [dict remove $summary $reference] $chosen converged} verify]} {
            set verify $reference
        }
        dict set result $kind [dict create summary $summary details $details \
            characterise $chosen reference $verify]
    }
    return $result
}

# Report of the study
proc crimp::steps::report {outcome command cell corners} {
    variable voids
    variable reference
    variable resolution
    set lines [list "# Step study" ""]
    lappend lines "Written by `$command` at commit [crimp::characterise::commit], on $cell with the\
        kit's own SPICE netlist at [join $corners {, }]. Every deck kind ran at the smallest, middle\
        and largest index of both of its axes, at the $reference reference and at each candidate\
        setting. Setup and hold were searched by both criteria to [format %g [expr {$resolution * 1e3}]] ps,\
        so that the search's rounding hides no step error. A setting is acceptable for a kind where\
        every value lies within a quarter of its bound of the reference value and no run is void.\
        The cost is the seconds of all of its runs, measured side by side in one run of the pool." ""
    lappend lines "| kind | setting | transients | seconds | seconds a transient | worst share of a quarter bound | worst item | step error (ps) | within 0.1 ps | void |"
    lappend lines "|---|---|---|---|---|---|---|---|---|---|"
    dict for {kind info} $outcome {
        dict for {setting summary} [dict get $info summary] {
            set transients [dict get $summary transients]
            set per [expr {$transients ? [dict get $summary seconds] / $transients : 0.0}]
            set error -
            if {[dict exists $summary worst_error]} {
                set error [format %+.3f [expr {[dict get $summary worst_error] * 1e3}]]
            }
            if {$kind eq "capacitance" && $error ne "-"} {
                append error " fF"
            }
            lappend lines [format "| %s | %s | %d | %.1f | %.3f | %s | %s | %s | %s | %d |" $kind $setting \
                $transients [dict get $summary seconds] $per \
                [share_text [dict get $summary share]] \
                [expr {[dict exists $summary worst_item] ? [dict get $summary worst_item] : "-"}] \
                $error [expr {[dict get $summary converged] ? "yes" : "no"}] [dict get $summary void]]
        }
    }
    lappend lines "" "| kind | characterisation | verify and second simulations |" "|---|---|---|"
    dict for {kind info} $outcome {
        lappend lines [format "| %s | %s | %s |" $kind \
            [expr {[dict get $info characterise] eq "" ? "none acceptable" : [dict get $info characterise]}] \
            [dict get $info reference]]
    }
    lappend lines "" "Every value of each kind, against the reference:" ""
    lappend lines "| kind | corner, item and point | reference | [join [lrange [dict keys [dict get [lindex [dict values $outcome] 0] summary]] 1 end] { | }] |"
    lappend lines "|---|---|---|[string repeat ---| [expr {[dict size [dict get [lindex [dict values $outcome] 0] summary]] - 1}]]"
    dict for {kind info} $outcome {
        set details [dict get $info details]
        set settings [lrange [dict keys [dict get $info summary]] 1 end]
        set scale 1e3
        set items [lsort -unique [concat {*}[lmap setting [dict keys $details] {dict keys [dict get $details $setting]}]]]
        foreach item $items {
            set row [list $kind $item]
            set ref ""
            foreach setting $settings {
                if {[dict exists $details $setting $item]} {
                    set ref [dict get $details $setting $item reference]
                }
            }
            lappend row [expr {$ref eq "" ? "-" : [format %.3f [expr {$ref * $scale}]]}]
            foreach setting $settings {
                lappend row [expr {[dict exists $details $setting $item]
                    ? [format %+.3f [expr {[dict get $details $setting $item error] * $scale}]] : "-"}]
            }
            lappend lines "| [join $row { | }] |"
        }
    }
    lappend lines "" "Times in ps and capacitance in fF; the settings' columns are step errors."
    if {[dict size $voids]} {
        lappend lines "" "Void runs and failed searches:" ""
        dict for {key reasons} $voids {
            foreach reason $reasons {
                lappend lines "- [join $key { }]: $reason"
            }
        }
    }
    return "[join $lines \n]\n"
}

# A share for the report, or none where a value is missing
proc crimp::steps::share_text {share} {
    if {$share eq "Inf" || ![string is double -strict $share]} {
        return none
    }
    return [format %.2f $share]
}

# Summary as JSON
proc crimp::steps::to_json {outcome} {
    set kinds {}
    dict for {kind info} $outcome {
        set settings {}
        dict for {setting summary} [dict get $info summary] {
            set fields {}
            dict for {key value} $summary {
                if {[string is double -strict $value] && $value ne "Inf"} {
                    lappend fields $key [format %.6g $value]
                } else {
                    lappend fields $key [json::write string $value]
                }
            }
            lappend settings $setting [json::write object {*}$fields]
        }
        lappend kinds $kind [json::write object characterise [json::write string [dict get $info characterise]] \
            reference [json::write string [dict get $info reference]] settings [json::write object {*}$settings]]
    }
    return [json::write object {*}$kinds]
}
