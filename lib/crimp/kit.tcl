# Kit readers

namespace eval crimp::kit {
    variable layouts {
        ihp-sg13g2 {
            spice libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
            liberty_typ libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
            liberty_fast libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
            verilog libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v
            lef libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef
            spiceinit libs.tech/ngspice/.spiceinit
            models libs.tech/ngspice/models
        }
    }
    variable header_keys {
        input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
        slew_derate_from_library
    }
    variable unit_keys {time_unit voltage_unit current_unit leakage_power_unit
        pulling_resistance_unit}
    variable delay_tables {cell_rise cell_fall rise_transition fall_transition}
    variable constraint_tables {rise_constraint fall_constraint}
    variable texts
    array set texts {}
}

# Kit name from the limits file unless given
proc crimp::kit::kit_name {kit} {
    if {$kit eq ""} {
        set kit [dict get [crimp::config::limits] kit]
    }
    return $kit
}

# Kit folder under PDK_ROOT
proc crimp::kit::root {{kit ""}} {
    variable layouts
    set kit [kit_name $kit]
    if {![dict exists $layouts $kit]} {
        error "unknown kit $kit, expected one of [join [dict keys $layouts] {, }]"
    }
    set base /opt/pdk
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
        set base $::env(PDK_ROOT)
    }
    set folder [file join $base $kit]
    if {![file isdirectory $folder]} {
        error "kit $kit has no folder $folder (PDK_ROOT is $base)"
    }
    return $folder
}

# Paths of the kit files that Crimp reads
proc crimp::kit::files {{kit ""}} {
    variable layouts
    set kit [kit_name $kit]
    set folder [root $kit]
    set result {}
    dict for {key relative} [dict get $layouts $kit] {
        set path [file join $folder $relative]
        if {![file exists $path]} {
            error "kit $kit is missing its $key file $path"
        }
        dict set result $key $path
    }

    # Check the corner library inside the models folder
    set corners [file join [dict get $result models] cornerMOSlv.lib]
    if {![file isfile $corners]} {
        error "kit $kit is missing its models file $corners"
    }
    return $result
}

# Library conventions of a kit Liberty
proc crimp::kit::header {path} {
    variable header_keys
    variable unit_keys
    set library [crimp::libparse::header $path]
    set result {}

    # Read thresholds and derate as numbers
    foreach key $header_keys {
        set value [required $library $key $path]
        if {![string is double -strict $value]} {
            error "$path: $key is \"$value\", not a number"
        }
        dict set result $key $value
    }

    foreach key [concat $unit_keys delay_model] {
        dict set result $key [required $library $key $path]
    }

    # Read the load unit, which is a complex attribute
    if {![dict exists $library complex capacitive_load_unit]} {
        error "$path: library header has no capacitive_load_unit"
    }
    set load [dict get $library complex capacitive_load_unit]
    if {[llength $load] != 2 || ![string is double -strict [lindex $load 0]]} {
        error "$path: capacitive_load_unit ([join $load {, }]) is not a number and a unit"
    }
    dict set result capacitive_load_unit [list [lindex $load 0] [string tolower [lindex $load 1]]]

    dict set result templates [templates $path]
    return $result
}

# Axes of every lu_table_template
proc crimp::kit::templates {path} {
    set result {}
    foreach template [crimp::libparse::children [crimp::libparse::header $path] lu_table_template] {
        set name [lindex [dict get $template args] 0]
        dict set result $name [template_axes $template "$path, template $name"]
    }
    return $result
}

proc crimp::kit::required {node key path} {
    if {![dict exists $node attributes $key]} {
        error "$path: library header has no $key"
    }
    return [dict get $node attributes $key]
}

# Variables and index values of a template
proc crimp::kit::template_axes {template where} {
    set axes {}
    foreach number {1 2} {
        dict set axes variable_$number [crimp::libparse::attribute $template variable_$number]
        set values {}
        if {[dict exists $template complex index_$number]} {
            set values [crimp::libparse::numbers \
                [join [dict get $template complex index_$number] ,] $where]
        }
        dict set axes index_$number $values
    }
    return $axes
}

# Direct pin groups of a cell, leaving out the test_cell copies
proc crimp::kit::pin_groups {cell} {
    set result {}
    foreach group [crimp::libparse::children $cell pin] {
        foreach name [dict get $group args] {
            lappend result $name $group
        }
    }
    return $result
}

# Index values of one table, falling back to its template
proc crimp::kit::table_axes {table templates where} {
    set template [lindex [dict get $table args] 0]
    set axes {}
    foreach key {index_1 index_2} {
        if {[dict exists $table complex $key]} {
            dict set axes $key [crimp::libparse::numbers [join [dict get $table complex $key] ,] $where]
        } elseif {[dict exists $templates $template $key]} {
            dict set axes $key [dict get $templates $template $key]
        } else {
            dict set axes $key {}
        }
    }
    return $axes
}

# Index values shared by a cell's delay and constraint tables
proc crimp::kit::cell_index {path cell} {
    variable delay_tables
    variable constraint_tables
    set group [crimp::libparse::cell $path $cell]
    set templates [templates $path]
    set found [dict create delay {} constraint {}]
    set first [dict create delay {} constraint {}]
    set result {}

    dict for {pin node} [pin_groups $group] {
        foreach timing [crimp::libparse::children $node timing] {
            set type [crimp::libparse::attribute $timing timing_type]
            set related [crimp::libparse::attribute $timing related_pin]
            if {[regexp {^(setup|hold)_(rising|falling)$} $type]} {
                set kind constraint
                set tables $constraint_tables
            } else {
                set kind delay
                set tables $delay_tables
            }
            foreach table [dict get $timing groups] {
                set table_type [dict get $table type]
                if {$table_type ni $tables} {
                    continue
                }
                set where "pin $pin $table_type from $related"
                set axes [table_axes $table $templates "$path, cell $cell, $where"]

                # Skip scalar tables, which have no axes
                if {[dict get $axes index_1] eq ""} {
                    continue
                }
                if {[dict get $found $kind] eq ""} {
                    dict set found $kind $axes
                    dict set first $kind $where
                } elseif {[dict get $found $kind] ne $axes} {
                    error "$path: $kind tables of $cell disagree, $where has {$axes}\
                        but [dict get $first $kind] has {[dict get $found $kind]}"
                }
            }
        }
    }

    if {[dict get $found delay] eq ""} {
        error "$path: cell $cell has no delay tables"
    }
    dict set result delay [dict get $found delay]
    if {[dict get $found constraint] ne ""} {
        dict set result constraint [dict get $found constraint]
    }

    # Read max_capacitance of every output
    set limits {}
    dict for {pin node} [pin_groups $group] {
        if {[crimp::libparse::attribute $node direction] ni {output inout}} {
            continue
        }
        set value [crimp::libparse::attribute $node max_capacitance]
        if {![string is double -strict $value]} {
            error "$path: output $pin of $cell has no numeric max_capacitance"
        }
        dict set limits $pin $value
    }
    dict set result max_capacitance $limits
    return $result
}

# Pins of a cell in file order
proc crimp::kit::cell_pins {path cell} {
    set result {}
    dict for {pin node} [pin_groups [crimp::libparse::cell $path $cell]] {
        set direction [crimp::libparse::attribute $node direction]
        if {$direction eq ""} {
            error "$path: pin $pin of $cell has no direction"
        }
        dict set result $pin [dict create direction $direction \
            function [crimp::libparse::attribute $node function]]
    }
    return $result
}

# Clock pins of a cell
proc crimp::kit::cell_clocks {path cell} {
    set result {}
    dict for {pin node} [pin_groups [crimp::libparse::cell $path $cell]] {
        if {[crimp::libparse::attribute $node clock] eq "true"} {
            lappend result $pin
        }
    }
    return $result
}

# Every timing group of every pin
proc crimp::kit::cell_arcs {path cell} {
    set result {}
    dict for {pin node} [pin_groups [crimp::libparse::cell $path $cell]] {
        foreach timing [crimp::libparse::children $node timing] {
            set arc [dict create pin $pin]
            foreach key {related_pin timing_type timing_sense when sdf_cond} {
                dict set arc $key [crimp::libparse::attribute $timing $key]
            }
            lappend result $arc
        }
    }
    return $result
}

# The ff or latch group of a cell
proc crimp::kit::cell_storage {path cell} {
    set group [crimp::libparse::cell $path $cell]
    set storage [concat [crimp::libparse::children $group ff] \
        [crimp::libparse::children $group latch]]
    if {[llength $storage] == 0} {
        return {}
    }
    if {[llength $storage] > 1} {
        error "$path: cell $cell has [llength $storage] ff and latch groups"
    }
    set storage [lindex $storage 0]
    lassign [dict get $storage args] state state_n
    set result [dict create type [dict get $storage type] state $state state_n $state_n]
    return [dict merge $result [dict get $storage attributes]]
}

# Read a text file once
proc crimp::kit::read_text {path} {
    variable texts
    set path [file normalize $path]
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set stamp [list [file mtime $path] [file size $path]]
    if {![info exists texts($path)] || [lindex $texts($path) 0] ne $stamp} {
        set fd [open $path]
        set texts($path) [list $stamp [read $fd]]
        close $fd
    }
    return [lindex $texts($path) 1]
}

proc crimp::kit::check_name {cell} {
    if {![regexp {^\w+$} $cell]} {
        error "\"$cell\" is not a cell name"
    }
}

# The .subckt ... .ends block of a cell
proc crimp::kit::subckt_text {spice cell} {
    check_name $cell
    set text [read_text $spice]
    set pattern [string map [list @ $cell] {^[ \t]*\.subckt[ \t]+@([ \t]|$)}]
    if {![regexp -indices -line -nocase $pattern $text start]} {
        error "$spice has no subcircuit $cell"
    }
    set from [lindex $start 0]

    # Stop at the next .ends, and refuse to run on into another subcircuit
    set pattern {^[ \t]*\.(ends|subckt)\M[^\n]*}
    if {![regexp -indices -line -nocase -start [lindex $start 1] $pattern $text finish keyword]
            || [string tolower [string range $text {*}$keyword]] ne "ends"} {
        error "$spice: subcircuit $cell has no .ends"
    }
    return [string range $text $from [lindex $finish 1]]
}

# Ports of a subcircuit in order
proc crimp::kit::subckt_ports {spice cell} {
    set lines [split [subckt_text $spice $cell] \n]

    # Join continuation lines onto the .subckt line
    set line [lindex $lines 0]
    foreach next [lrange $lines 1 end] {
        if {![regexp {^\s*\+(.*)$} $next -> rest]} {
            break
        }
        append line " " $rest
    }

    set ports {}
    foreach word [lrange [regexp -all -inline {\S+} $line] 2 end] {
        if {[string match -nocase params:* $word] || [string first = $word] >= 0} {
            break
        }
        lappend ports $word
    }
    return $ports
}

# Port directions of a Verilog module
proc crimp::kit::verilog_ports {verilog cell} {
    check_name $cell
    set text [read_text $verilog]

    # Strip line comments first, because the kit's banner lines begin with //*
    regsub -all {//[^\n]*} $text " " text
    regsub -all {/\*.*?\*/} $text " " text
    set pattern [string map [list @ $cell] {\mmodule\s+@\s*\(([^)]*)\)\s*;}]
    if {![regexp $pattern $text match header]} {
        error "$verilog has no module $cell"
    }
    set start [expr {[string first $match $text] + [string length $match]}]
    set finish [string first endmodule $text $start]
    if {$finish < 0} {
        error "$verilog: module $cell has no endmodule"
    }
    set body [string range $text $start $finish]

    # Collect directions from the declarations
    set directions {}
    foreach {-> direction names} [regexp -all -inline \
            {\m(input|output|inout)\M\s*(?:wire|reg)?\s*(?:\[[^\]]*\])?\s*([^;]*);} $body] {
        foreach name [split $names ,] {
            dict set directions [string trim $name] $direction
        }
    }

    set result {}
    foreach port [split $header ,] {
        set port [string trim $port]
        if {![dict exists $directions $port]} {
            error "$verilog: port $port of module $cell has no direction"
        }
        dict set result $port [dict get $directions $port]
    }
    return $result
}

# Cell area from the LEF SIZE line
proc crimp::kit::lef_area {lef cell} {
    check_name $cell
    set text [read_text $lef]
    if {![regexp -indices -line [string map [list @ $cell] {^\s*MACRO\s+@\s*$}] $text start]} {
        error "$lef has no MACRO $cell"
    }
    set pattern [string map [list @ $cell] {^\s*END\s+@\s*$}]
    if {![regexp -indices -line -start [lindex $start 1] $pattern $text finish]} {
        error "$lef: MACRO $cell has no END $cell"
    }
    set macro [string range $text [lindex $start 0] [lindex $finish 1]]
    if {![regexp {\mSIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $macro -> width height]} {
        error "$lef: MACRO $cell has no SIZE"
    }
    foreach value [list $width $height] {
        if {![string is double -strict $value]} {
            error "$lef: SIZE of $cell has \"$value\", not a number"
        }
    }

    # Round off the binary error of the product
    return [expr {round($width * $height * 1e6) / 1e6}]
}

# Strip the blanks from a Liberty expression
proc crimp::kit::squeeze {text} {
    return [regsub -all {\s+} $text ""]
}

# Differences between a description and the kit
proc crimp::kit::compare_description {desc {kitlib ""}} {
    foreach key {name pins storage arcs checks deferred} {
        if {![dict exists $desc $key]} {
            error "description has no $key"
        }
    }
    set cell [dict get $desc name]
    set files [files]
    if {$kitlib eq ""} {
        set kitlib [dict get $files liberty_typ]
    }
    set pins [dict get $desc pins]
    set kit_pins [cell_pins $kitlib $cell]
    set differences {}

    # Compare pin names, directions and functions with the Liberty
    dict for {pin info} $pins {
        if {![dict exists $kit_pins $pin]} {
            lappend differences "pin $pin is not in the kit Liberty"
            continue
        }
        set kit_direction [dict get $kit_pins $pin direction]
        if {[dict get $info direction] ne $kit_direction} {
            lappend differences "pin $pin is [dict get $info direction] in the description\
                but $kit_direction in the kit Liberty"
        }
        set function [squeeze [dict get $info function]]
        set kit_function [squeeze [dict get $kit_pins $pin function]]
        if {$function ne $kit_function} {
            lappend differences "pin $pin has function \"$function\" in the description\
                but \"$kit_function\" in the kit Liberty"
        }
    }
    dict for {pin info} $kit_pins {
        if {![dict exists $pins $pin]} {
            lappend differences "kit Liberty pin $pin is not in the description"
        }
    }

    # Compare clock flags
    set kit_clocks [cell_clocks $kitlib $cell]
    dict for {pin info} $pins {
        set clock [expr {$pin in $kit_clocks}]
        if {[dict exists $kit_pins $pin] && [dict get $info clock] != $clock} {
            set state [expr {$clock ? "is" : "is not"}]
            lappend differences "pin $pin $state a clock in the kit Liberty"
        }
    }

    # Compare with the Verilog module
    set verilog [verilog_ports [dict get $files verilog] $cell]
    dict for {pin direction} $verilog {
        if {![dict exists $pins $pin]} {
            lappend differences "Verilog port $pin is not in the description"
        } elseif {[dict get $pins $pin direction] ne $direction} {
            lappend differences "pin $pin is [dict get $pins $pin direction] in the description\
                but $direction in the kit Verilog"
        }
    }
    dict for {pin info} $pins {
        if {![dict exists $verilog $pin]} {
            lappend differences "pin $pin is not a port of the kit Verilog module"
        }
    }

    # Compare with the subcircuit ports, less the supplies
    set ports [subckt_ports [dict get $files spice] $cell]
    foreach port $ports {
        if {$port ni {VDD VSS} && ![dict exists $pins $port]} {
            lappend differences "SPICE port $port is not in the description"
        }
    }
    dict for {pin info} $pins {
        if {$pin ni $ports} {
            lappend differences "pin $pin is not a port of the kit subcircuit"
        }
    }

    # Compare the storage group
    set storage [dict get $desc storage]
    set kit_storage [cell_storage $kitlib $cell]
    foreach key [lsort -unique [concat [dict keys $storage] [dict keys $kit_storage]]] {
        set mine [expr {[dict exists $storage $key] ? [squeeze [dict get $storage $key]] : ""}]
        set theirs [expr {[dict exists $kit_storage $key] ? [squeeze [dict get $kit_storage $key]] : ""}]
        if {$mine ne $theirs} {
            lappend differences "storage $key is \"$mine\" in the description but \"$theirs\" in the kit Liberty"
        }
    }

    # Compare the arc sets, where a missing timing_type means combinational
    set kit_set {}
    foreach arc [cell_arcs $kitlib $cell] {
        set type [dict get $arc timing_type]
        if {$type eq ""} {
            set type combinational
        }
        foreach related [dict get $arc related_pin] {
            dict lappend kit_set [list [dict get $arc pin] $related $type] \
                [list [dict get $arc timing_sense] [squeeze [dict get $arc when]]]
        }
    }
    set own_set {}
    foreach arc [concat [dict get $desc arcs] [dict get $desc checks]] {
        set sense [expr {[dict exists $arc timing_sense] ? [dict get $arc timing_sense] : ""}]
        dict lappend own_set [list [dict get $arc pin] [dict get $arc related_pin] [dict get $arc timing_type]] \
            [list $sense [squeeze [dict get $arc when]]]
    }
    set deferred [dict get $desc deferred]
    foreach triple [dict keys $kit_set] {
        lassign $triple pin related type
        if {![dict exists $own_set $triple] && $type ni $deferred} {
            lappend differences "kit arc $related to $pin ($type) is not in the description"
        }
    }
    foreach triple [dict keys $own_set] {
        lassign $triple pin related type
        if {![dict exists $kit_set $triple]} {
            lappend differences "arc $related to $pin ($type) is not in the kit Liberty"
            continue
        }

        # Compare timing_sense and when of arcs in both
        set mine [lsort [dict get $own_set $triple]]
        set theirs [lsort [dict get $kit_set $triple]]
        if {$mine ne $theirs} {
            set show {items {join [lmap item $items {
                lassign $item sense when
                string trim "[expr {$sense eq "" ? "no timing_sense" : $sense}][expr {$when eq "" ? "" : " when \"$when\""}]"
            }] {, }}}
            lappend differences "arc $related to $pin ($type) is [apply $show $mine] in the description\
                but [apply $show $theirs] in the kit Liberty"
        }
    }
    return $differences
}
