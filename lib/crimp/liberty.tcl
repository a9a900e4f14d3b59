# Liberty writer

package require json

namespace eval crimp::liberty {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable header_keys {
        input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
        slew_derate_from_library time_unit voltage_unit current_unit
        leakage_power_unit pulling_resistance_unit capacitive_load_unit delay_model
    }
    variable kinds {
        delay {cell_rise rise_transition cell_fall fall_transition}
        constraint {rise_constraint fall_constraint}
    }
    variable variables {
        delay {input_net_transition total_output_net_capacitance}
        constraint {constrained_pin_transition related_pin_transition}
    }
    variable axes {delay {slew load} constraint {constrained related}}
    variable storage_keys {
        ff {clocked_on next_state clear preset clear_preset_var1 clear_preset_var2}
        latch {enable data_in clear preset clear_preset_var1 clear_preset_var2}
    }
}

# Name a library after its corner
proc crimp::liberty::library_name {corner} {
    foreach key {name vdd temp} {
        if {![dict exists $corner $key]} {
            error "corner has no $key: $corner"
        }
    }
    set vdd [dict get $corner vdd]
    set temp [dict get $corner temp]
    if {![string is double -strict $vdd] || ![string is double -strict $temp]} {
        error "corner [dict get $corner name] has a non-numeric vdd or temp"
    }
    set volts [string map {. p} [format %.2f $vdd]]V
    set degrees [string map {- m . p} [format %g $temp]]C
    return sg13g2_crimp_[dict get $corner name]_${volts}_$degrees
}

# Format a number to 6 significant digits
proc crimp::liberty::number {value} {
    if {![string is double -strict $value]} {
        error "not a number: \"$value\""
    }
    set text [format %.6g $value]
    if {$text eq "-0"} {
        return 0
    }
    return $text
}

proc crimp::liberty::numbers {values} {
    return [join [lmap value $values {number $value}] ", "]
}

# Quote a Liberty string
proc crimp::liberty::quote {text} {
    if {[string first \" $text] >= 0 || [string first \n $text] >= 0} {
        error "cannot write \"$text\" as a Liberty string"
    }
    return "\"$text\""
}

# Wrap lines in a group
proc crimp::liberty::group {head body} {
    set lines [list "$head {"]
    foreach line $body {
        lappend lines "  $line"
    }
    lappend lines "}"
    return $lines
}

# Find the load at which a row of values reaches a limit
proc crimp::liberty::crossing {loads values limit} {
    set count [llength $loads]
    if {$count < 2 || [llength $values] != $count} {
        error "crossing needs two or more loads and one value per load, got [llength $loads] loads and [llength $values] values"
    }
    foreach value [concat $loads $values [list $limit]] {
        number $value
    }

    # A pin already past the limit at its first load has no usable max_capacitance
    if {[lindex $values 0] > $limit} {
        return -code error -errorcode {CRIMP OVER_LIMIT} [format \
            "transition %s ns at the first load %s pF already exceeds max_transition %s ns" \
            [number [lindex $values 0]] [number [lindex $loads 0]] [number $limit]]
    }
    if {[lindex $values 0] == $limit} {
        return [lindex $loads 0]
    }
    for {set i 1} {$i < $count} {incr i} {
        set high [lindex $values $i]
        if {$high >= $limit} {
            set low [lindex $values $i-1]
            set start [lindex $loads $i-1]
            return [expr {$start + ($limit - $low) / ($high - $low) * ([lindex $loads $i] - $start)}]
        }
    }

    # Extrapolate the last interval, and give up where it does not rise
    set slope [expr {([lindex $values end] - [lindex $values end-1]) /
        double([lindex $loads end] - [lindex $loads end-1])}]
    if {$slope <= 0} {
        return ""
    }
    return [expr {[lindex $loads end] + ($limit - [lindex $values end]) / $slope}]
}

# Take the largest value of each column
proc crimp::liberty::envelope {rows} {
    set result [lindex $rows 0]
    foreach row [lrange $rows 1 end] {
        if {[llength $row] != [llength $result]} {
            error "rows of unequal length in an envelope"
        }
        set result [lmap a $result b $row {expr {max($a, $b)}}]
    }
    return $result
}

# Limit an output's load to where its slew reaches max_transition
proc crimp::liberty::max_capacitance {results pin} {
    if {![dict exists $results max_capacitance $pin]} {
        error "results of [dict get $results cell] give no max_capacitance for $pin"
    }
    set kit [dict get $results max_capacitance $pin]
    number $kit

    set rows {}
    foreach arc [dict get $results arcs] {
        if {[dict get $arc pin] ne $pin} {
            continue
        }
        foreach name {rise_transition fall_transition} {
            if {[dict exists $arc tables $name]} {
                lappend rows {*}[dict get $arc tables $name]
            }
        }
    }
    if {[llength $rows] == 0} {
        return $kit
    }

    set limit [lindex [axis $results slew] end]
    set load [crossing [axis $results load] [envelope $rows] $limit]
    if {$load eq "" || $load > $kit} {
        return $kit
    }
    return $load
}

# Outputs whose transition exceeds max_transition at the first load, as reasons
proc crimp::liberty::over_limit {desc results} {
    set reasons {}
    dict for {pin info} [dict get $desc pins] {
        if {[dict get $info direction] ne "output"} {
            continue
        }
        if {[catch {max_capacitance $results $pin} message options]} {
            if {[dict get $options -errorcode] ne {CRIMP OVER_LIMIT}} {
                return -options $options $message
            }
            lappend reasons "$pin: $message"
        }
    }
    return $reasons
}

# Read one results file
proc crimp::liberty::read_results {path} {
    if {![file readable $path]} {
        error "cannot read results $path"
    }
    set fd [open $path]
    set text [read $fd]
    close $fd
    if {[catch {json::json2dict $text} results]} {
        error "$path is not valid JSON: $results"
    }
    foreach key {cell corner status} {
        if {[catch {dict exists $results $key} found] || !$found} {
            error "$path has no $key"
        }
    }
    if {[dict get $results status] ni {complete void}} {
        error "$path has status \"[dict get $results status]\", expected complete or void"
    }
    return $results
}

# Check one index axis of a results file
#   arc, table: where given, the table's own index is taken where the arc
#   keeps one, and the cell's index otherwise
proc crimp::liberty::axis {results axis {arc ""} {table ""}} {
    set cell [dict get $results cell]
    if {$arc ne "" && [dict exists $arc index $table]} {
        if {![dict exists $arc index $table $axis]} {
            error "results of $cell keep an index of [dict get $arc related_pin] to [dict get $arc pin]\
                $table without $axis values"
        }
        set values [dict get $arc index $table $axis]
        set what "the $axis index of [dict get $arc timing_type] [dict get $arc pin] $table"
    } elseif {![dict exists $results index $axis]} {
        error "results of $cell have no $axis index"
    } else {
        set values [dict get $results index $axis]
        set what "a $axis index"
    }
    if {[llength $values] < 2} {
        error "results of $cell have $what of [llength $values] values"
    }
    set previous ""
    foreach value $values {
        number $value
        if {$previous ne "" && $value <= $previous} {
            error "results of $cell have $what that does not rise: $values"
        }
        set previous $value
    }
    return $values
}

# Write one table with its own index
proc crimp::liberty::table {name template index1 index2 rows where} {
    if {[llength $rows] != [llength $index1]} {
        error "$where $name has [llength $rows] rows for [llength $index1] index_1 values"
    }
    set body [list "index_1 (\"[numbers $index1]\");" "index_2 (\"[numbers $index2]\");" "values ( \\"]
    set last [expr {[llength $rows] - 1}]
    set i 0
    foreach row $rows {
        if {[llength $row] != [llength $index2]} {
            error "$where $name row [expr {$i + 1}] has [llength $row] values for [llength $index2] index_2 values"
        }
        set end [expr {$i < $last ? ", \\" : " \\"}]
        lappend body "  \"[numbers $row]\"$end"
        incr i
    }
    lappend body ");"
    return [group "$name ($template)" $body]
}

# Tell a delay arc from a constraint arc by its tables
proc crimp::liberty::kind {tables where} {
    variable kinds
    set names [dict keys $tables]
    if {[llength $names] == 0} {
        error "$where has no tables"
    }
    dict for {kind allowed} $kinds {
        set unknown [lmap name $names {
            if {$name in $allowed} continue
            set name
        }]
        if {[llength $unknown] == 0} {
            return $kind
        }
    }
    error "$where mixes or misnames tables: $names"
}

# Write the timing group of one arc
proc crimp::liberty::timing {cell arc results templatesVar} {
    upvar 1 $templatesVar templates
    variable kinds
    variable variables
    variable axes

    set pin [dict get $arc pin]
    set related [dict get $arc related_pin]
    set where "$cell arc $related to $pin ([dict get $arc timing_type])"
    set tables [dict get $arc tables]
    set kind [kind $tables $where]

    lassign [dict get $axes $kind] first second

    set body [list "related_pin : [quote $related];"]
    if {$kind eq "delay"} {
        if {![dict exists $arc timing_sense] || [dict get $arc timing_sense] eq ""} {
            error "$where has no timing_sense"
        }
        lappend body "timing_sense : [dict get $arc timing_sense];"
    }
    lappend body "timing_type : [dict get $arc timing_type];"
    foreach key {when sdf_cond} {
        if {[dict exists $arc $key] && [dict get $arc $key] ne ""} {
            lappend body "$key : [quote [dict get $arc $key]];"
        }
    }
    # Name templates by size only, because every table carries its own index
    foreach name [dict get $kinds $kind] {
        if {![dict exists $tables $name]} {
            continue
        }
        set index1 [axis $results $first $arc $name]
        set index2 [axis $results $second $arc $name]
        set template ${kind}_template_[llength $index1]x[llength $index2]
        if {![dict exists $templates $template]} {
            dict set templates $template [list [dict get $variables $kind] $index1 $index2]
        }
        lappend body {*}[table $name $template $index1 $index2 [dict get $tables $name] $where]
    }
    return [list $kind [group "timing ()" $body]]
}

# Write the ff or latch group
proc crimp::liberty::storage {desc} {
    variable storage_keys
    set storage [dict get $desc storage]
    if {[dict size $storage] == 0} {
        return {}
    }
    set type [dict get $storage type]
    set body {}
    foreach key [dict get $storage_keys $type] {
        if {[dict exists $storage $key]} {
            lappend body "$key : [quote [dict get $storage $key]];"
        }
    }
    return [group "$type ([dict get $storage state],[dict get $storage state_n])" $body]
}

# Write one cell from its description and results
proc crimp::liberty::cell {desc results corner templatesVar} {
    upvar 1 $templatesVar templates
    set name [dict get $desc name]
    set pins [dict get $desc pins]

    # Refuse results that do not belong here
    if {[dict get $results cell] ne $name} {
        error "results of [dict get $results cell] given for $name"
    }
    if {[dict get $results status] ne "complete"} {
        set reasons [expr {[dict exists $results void] ? [join [dict get $results void] {; }] : "no reason given"}]
        error "$name is [dict get $results status] at [dict get $results corner]: $reasons"
    }
    if {[dict get $results corner] ne [dict get $corner name]} {
        error "results of $name are for corner [dict get $results corner], not [dict get $corner name]"
    }
    foreach key {area index capacitance max_capacitance arcs} {
        if {![dict exists $results $key]} {
            error "results of $name have no $key"
        }
    }
    set transition [number [lindex [axis $results slew] end]]

    # Sort timing groups under their pins
    set described [lmap arc [concat [dict get $desc arcs] [dict get $desc checks]] {
        list [dict get $arc pin] [dict get $arc related_pin] [dict get $arc timing_type]
    }]
    set timing [dict create]
    foreach arc [dict get $results arcs] {
        foreach key {pin related_pin timing_type tables} {
            if {![dict exists $arc $key]} {
                error "results of $name have an arc without $key"
            }
        }
        foreach key {pin related_pin} {
            if {![dict exists $pins [dict get $arc $key]]} {
                error "results of $name name pin [dict get $arc $key], which the description lacks"
            }
        }
        if {[list [dict get $arc pin] [dict get $arc related_pin] [dict get $arc timing_type]] ni $described} {
            error "results of $name hold arc [dict get $arc related_pin] to [dict get $arc pin]\
                ([dict get $arc timing_type]), which the description lacks"
        }
        lassign [timing $name $arc $results templates] kind lines
        set pin [dict get $arc pin]
        set direction [dict get $pins $pin direction]
        if {($kind eq "delay") != ($direction eq "output")} {
            error "results of $name put a $kind arc on $direction pin $pin"
        }
        dict lappend timing $pin {*}$lines
    }
    foreach pin [dict keys [dict get $results capacitance]] {
        if {![dict exists $pins $pin]} {
            error "results of $name give capacitance of pin $pin, which the description lacks"
        }
    }

    # Write the pins in description order
    set body [list "area : [number [dict get $results area]];"]
    lappend body {*}[group "pg_pin (VDD)" {"pg_type : primary_power;" "voltage_name : VDD;"}]
    lappend body {*}[group "pg_pin (VSS)" {"pg_type : primary_ground;" "voltage_name : VSS;"}]
    lappend body {*}[storage $desc]
    dict for {pin info} $pins {
        set direction [dict get $info direction]
        set lines [list "direction : $direction;"]
        if {[dict get $info clock]} {
            lappend lines "clock : true;"
        }
        lappend lines "related_power_pin : VDD;" "related_ground_pin : VSS;"
        if {$direction eq "input"} {
            foreach edge {rise fall} {
                if {![dict exists $results capacitance $pin $edge]} {
                    error "results of $name give no $edge capacitance for input $pin"
                }
                set $edge [number [dict get $results capacitance $pin $edge]]
            }
            lappend lines "capacitance : [number [expr {max($rise, $fall)}]];" \
                "rise_capacitance : $rise;" "fall_capacitance : $fall;"
        } else {
            if {[dict get $info function] ne ""} {
                lappend lines "function : [quote [dict get $info function]];"
            }
            lappend lines "max_capacitance : [number [max_capacitance $results $pin]];"
        }
        lappend lines "max_transition : $transition;"
        if {[dict exists $timing $pin]} {
            lappend lines {*}[dict get $timing $pin]
        }
        lappend body {*}[group "pin ($pin)" $lines]
    }
    return [group "cell ($name)" $body]
}

# Write a library of complete cells
proc crimp::liberty::text {header corner cells comment} {
    variable header_keys
    foreach key $header_keys {
        if {![dict exists $header $key]} {
            error "kit header has no $key"
        }
    }
    if {[dict get $header delay_model] ne "table_lookup"} {
        error "kit header has delay_model [dict get $header delay_model], expected table_lookup"
    }
    set load_unit [dict get $header capacitive_load_unit]
    if {[llength $load_unit] != 2} {
        error "kit header has capacitive_load_unit \"$load_unit\", expected a value and a unit"
    }
    set name [library_name $corner]
    set vdd [number [dict get $corner vdd]]
    set temp [number [dict get $corner temp]]

    # Write the cells first to learn the templates in use
    set templates [dict create]
    set cell_lines {}
    foreach pair $cells {
        if {[llength $pair] != 2} {
            error "cells must be pairs of description and results"
        }
        lassign $pair desc results
        lappend cell_lines {*}[cell $desc $results $corner templates]
    }

    set body [list "comment : \"[string map [list \" ' \n " " \\ /] $comment]\";"]
    lappend body "delay_model : table_lookup;" "capacitive_load_unit ([join $load_unit ,]);"
    foreach key {current_unit leakage_power_unit pulling_resistance_unit time_unit voltage_unit} {
        lappend body "$key : [quote [dict get $header $key]];"
    }
    foreach key [lsort $header_keys] {
        if {[string match *_pct_* $key] || $key eq "slew_derate_from_library"} {
            lappend body "$key : [number [dict get $header $key]];"
        }
    }
    lappend body "nom_process : 1;" "nom_temperature : $temp;" "nom_voltage : $vdd;" \
        "voltage_map (VDD, $vdd);" "voltage_map (VSS, 0);"
    lappend body {*}[group "operating_conditions ($name)" \
        [list "process : 1;" "temperature : $temp;" "voltage : $vdd;"]]
    lappend body "default_operating_conditions : $name;"
    foreach template [lsort [dict keys $templates]] {
        lassign [dict get $templates $template] names index1 index2
        lappend body {*}[group "lu_table_template ($template)" [list \
            "variable_1 : [lindex $names 0];" "variable_2 : [lindex $names 1];" \
            "index_1 (\"[numbers $index1]\");" "index_2 (\"[numbers $index2]\");"]]
    }
    lappend body {*}$cell_lines
    return [join [group "library ($name)" $body] \n]\n
}

# Write the library of one results folder
proc crimp::liberty::write {header corner folder outdir {cells {}} {comment ""}} {
    set corner_name [dict get $corner name]
    if {![file isdirectory $folder]} {
        error "no results folder $folder"
    }
    if {[llength $cells]} {
        set paths [lmap cell $cells {file join $folder $cell.json}]
    } else {
        set paths [lsort [glob -nocomplain -directory $folder *.json]]
    }

    # Read every file, setting void cells aside
    set pairs {}
    set written {}
    set skipped [dict create]
    set commits {}
    foreach path $paths {
        set results [read_results $path]
        set cell [dict get $results cell]
        if {$cell ne [file rootname [file tail $path]]} {
            error "$path holds results of $cell"
        }
        if {[dict get $results corner] ne $corner_name} {
            error "$path holds corner [dict get $results corner], not $corner_name"
        }
        if {[dict get $results status] eq "void"} {
            set reasons [expr {[dict exists $results void] ? [dict get $results void] : {}}]
            dict set skipped $cell [expr {[llength $reasons] ? $reasons : [list "no reason given"]}]
            continue
        }
        set desc [crimp::desc::cell $cell]
        set over [over_limit $desc $results]
        if {[llength $over]} {
            dict set skipped $cell $over
            continue
        }
        lappend pairs [list $desc $results]
        lappend written $cell
        lappend commits {*}[results_commits $results]
    }
    if {[llength $pairs] == 0} {
        error "no complete cell in $folder (void: [dict keys $skipped])"
    }

    # Name the characterisation commits and added index points beside the caller's comment
    set note "Results commit: [join [lsort -unique $commits] {, }]."
    foreach pair $pairs {
        set results [lindex $pair 1]
        set matched {}
        set undecided {}
        dict for {pin info} [expr {[dict exists $results capacitance] ? [dict get $results capacitance] : {}}] {
            if {[dict exists $info method] && [dict get $info method] eq "undecided"} {
                lappend undecided $pin
            }
            if {[dict exists $info method] && [dict get $info method] in {driver driver_undecided}} {
                lappend matched [format "%s %s/%s pF (charge over the swing %s/%s pF)" $pin \
                    [number [dict get $info rise]] [number [dict get $info fall]] \
                    [number [dict get $info charge_rise]] [number [dict get $info charge_fall]]]
            }
        }
        if {[llength $matched]} {
            append note " [dict get $results cell] writes the rise/fall capacitance of [join $matched {, }]\
                at the lumped values that give $crimp::drive::driver, driving the pin at $crimp::drive::slew ns, the cell's own\
                delay, because its driver's delay and transition into the charge over the swing missed the\
                bound (Crimp architecture, Capacitance)."
            set weak [lmap {pin info} [dict get $results capacitance] {
                if {![dict exists $info method] || [dict get $info method] ne "driver_undecided"} continue
                set pin
            }]
            if {[llength $weak]} {
                append note " The matched value of [join $weak {, }] agrees with the cell at every figure,\
                    but halving and doubling it do not both move the driver past the bound, so its\
                    proof is undecided."
            }
        }
        if {[llength $undecided]} {
            append note " [dict get $results cell] writes the capacitance of [join $undecided {, }] as the\
                charge over the swing, unproved, because halving and doubling it do not both move\
                $crimp::drive::driver's delay or transition past the bound, so the driver proof cannot decide."
        }
        if {![dict exists $results added]} {
            continue
        }
        dict for {axis info} [dict get $results added] {
            set unit [expr {$axis eq "load" ? "pF" : "ns"}]
            append note " [dict get $results cell] adds $axis index points\
                [join [dict get $info points] {, }] $unit: [dict get $info reason]"
        }
        foreach entry [expr {[dict exists $results table_added] ? [dict get $results table_added] : {}}] {
            append note " [dict get $results cell] adds to its [dict get $entry timing_type]\
                [dict get $entry pin] [dict get $entry edge]_constraint table [dict get $entry axis]\
                index points [join [dict get $entry points] {, }] ns: [string trimright [dict get $entry reason] .]."
        }
    }
    set comment [string trim "$comment $note"]
    set file [file join $outdir [library_name $corner].lib]
    set text [text $header $corner $pairs $comment]
    file mkdir $outdir
    set fd [open $file w]
    puts -nonewline $fd $text
    close $fd
    return [dict create file $file written $written skipped $skipped]
}

# Commits that measured a results file's tables, or the file's own
proc crimp::liberty::results_commits {results} {
    set commits {}
    foreach arc [expr {[dict exists $results arcs] ? [dict get $results arcs] : {}}] {
        if {[dict exists $arc commits]} {
            lappend commits {*}[dict values [dict get $arc commits]]
        } elseif {[dict exists $arc commit]} {
            lappend commits [dict get $arc commit]
        }
    }
    dict for {pin pair} [expr {[dict exists $results capacitance] ? [dict get $results capacitance] : {}}] {
        if {[dict exists $pair commit]} {
            lappend commits [dict get $pair commit]
        }
    }
    if {[llength $commits] == 0 && [dict exists $results commit]} {
        lappend commits [dict get $results commit]
    }
    return [lsort -unique $commits]
}

# Give the commit that the command started at, as every report names it
#   The writer can be loaded without characterisation, and then names the
#   tree as it stands.
proc crimp::liberty::commit {} {
    variable root
    if {[namespace which crimp::characterise::commit] ne ""} {
        return [crimp::characterise::commit]
    }
    if {[catch {exec git -C $root rev-parse --short HEAD} hash]} {
        return uncommitted
    }
    if {[catch {exec git -C $root status --porcelain --untracked-files=no} changes] || $changes ne ""} {
        return "$hash (with uncommitted changes)"
    }
    return $hash
}

# Give the command line that runs this writer
proc crimp::liberty::command {} {
    if {[info exists ::argv0]} {
        return [string trim "[file tail $::argv0] [join $::argv]"]
    }
    return "crimp liberty"
}

# Write the library of one corner from build/results
proc crimp::liberty::write_corner {corner outdir {cells {}}} {
    variable root
    if {[llength $corner] == 1} {
        set corner [crimp::config::corner $corner]
    }
    set header [crimp::kit::header [dict get [crimp::kit::files] liberty_typ]]
    set folder [file join $root build results [dict get $corner name]]
    set points [join $crimp::config::constraint_points " and "]
    set comment "Generated by Crimp, not to be edited. Command: [command]. Commit: [commit].\
        Constraint index points $points ns\
        are added on both axes to the kit's 4 x 4 grid, because bilinear interpolation\
        between the kit's points misses the 2 ps floor near zero (Crimp design review, finding B3)."
    return [write $header $corner $folder $outdir $cells $comment]
}

# Text span of one cell group, from its line's start to its closing brace
#   Quoted strings and comments are skipped while the braces are counted.
proc crimp::liberty::cell_span {text cell path} {
    set pattern "^\[ \t\]*cell\[ \t\]*\\(\[ \t\]*\"?[string map {. \\.} $cell]\"?\[ \t\]*\\)\[ \t\]*\\\{"
    if {![regexp -indices -line $pattern $text match]} {
        error "$path has no cell $cell"
    }
    lassign $match start open
    set depth 0
    set length [string length $text]
    for {set i $open} {$i < $length} {incr i} {
        set char [string index $text $i]
        if {$char eq "\""} {
            set end [string first "\"" $text [expr {$i + 1}]]
            if {$end < 0} {
                break
            }
            set i $end
        } elseif {$char eq "/" && [string index $text $i+1] eq "*"} {
            set end [string first "*/" $text [expr {$i + 2}]]
            if {$end < 0} {
                break
            }
            set i [expr {$end + 1}]
        } elseif {$char eq "\{"} {
            incr depth
        } elseif {$char eq "\}"} {
            incr depth -1
            if {$depth == 0} {
                if {[string index $text $i+1] eq "\n"} {
                    incr i
                }
                return [list $start $i]
            }
        }
    }
    error "$path: the group of cell $cell does not close"
}

# Cut cells out of a judged library file, in place
#   reasons: cell -> why it leaves, which the library comment gains as one
#   sentence. Returns the cells that the file keeps.
proc crimp::liberty::cut {path reasons commit} {
    set fd [open $path]
    set text [read $fd]
    close $fd
    foreach cell [dict keys $reasons] {
        lassign [cell_span $text $cell $path] start end
        set text [string replace $text $start $end]
    }

    # name the cut cells in the header comment
    set first [string first "\n  cell" $text]
    set header [string range $text 0 [expr {$first < 0 ? "end" : $first}]]
    if {![regexp -indices {\n\s*comment\s*:\s*"[^"]*(")} $header -> quote]} {
        error "$path has no library comment to name the cells left out in"
    }
    set parts [lmap {cell reason} $reasons {format "%s (%s)" $cell [string map {\" '} $reason]}]
    set sentence " The judgement at commit $commit left out [join $parts {, and }]."
    set text [string replace $text [lindex $quote 0] [lindex $quote 0] "$sentence\""]

    set fd [open $path.new w]
    puts -nonewline $fd $text
    close $fd
    file rename -force $path.new $path
    set kept {}
    foreach {- name} [regexp -all -inline -line {^[ \t]*cell[ \t]*\([ \t]*"?([^")\s]+)"?[ \t]*\)} $text] {
        lappend kept $name
    }
    return $kept
}
