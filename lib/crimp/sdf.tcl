# SDF writer and checks

namespace eval crimp::sdf {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    # The corner behind each field of a triplet (Crimp architecture, Corners)
    variable fields {min fast typ typ max slow}
    # Decimals that write_sdf prints: 0.1 ps at a 1 ns TIMESCALE
    variable digits 4
    # SDC commands that a design's constraints may use
    variable sdc_commands {create_clock set_propagated_clock set_input_transition
        set_input_delay set_output_delay set_load}
}

# Field of a corner
proc crimp::sdf::field_of {corner} {
    variable fields
    dict for {field name} $fields {
        if {$name eq $corner} {
            return $field
        }
    }
    error "corner $corner has no SDF field"
}

# Design and constraints

# Read one module of structural Verilog whose instances connect by name
#   Returns a dict: module, ports (port -> input|output) and instances
#   (instance -> dict cell, pins (pin -> net)). Anything else is refused,
#   because the checks take each pin's slew and load from its port.
proc crimp::sdf::netlist {path} {
    if {![file readable $path]} {
        error "cannot read design $path"
    }
    set fd [open $path]
    set text [read $fd]
    close $fd
    # Whichever comment opens first wins, as a compiler reads them
    regsub -all {//[^\n]*|/\*([^*]|\*+[^*/])*\*+/} $text " " text
    if {[string first "/*" $text] >= 0} {
        error "$path: a comment is not closed"
    }
    if {![regexp {^\s*module\s+([A-Za-z_][A-Za-z0-9_$]*)\s*\(([^)]*)\)\s*;(.*)\mendmodule\s*$} $text \
            -> module header body]} {
        error "$path: not one module of the form \"module NAME (PORTS); ... endmodule\""
    }
    set listed [lmap port [split $header ,] {string trim $port}]
    set ports {}
    set instances {}
    foreach statement [split $body ";"] {
        set statement [string trim [regsub -all {\s+} $statement " "]]
        if {$statement eq ""} {
            continue
        }
        if {[regexp {^(input|output) (.+)$} $statement -> direction names]} {
            foreach name [split $names ,] {
                set name [string trim $name]
                if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
                    error "$path: port \"$name\" is not a plain scalar name"
                }
                dict set ports $name $direction
            }
        } elseif {[regexp {^([A-Za-z_][A-Za-z0-9_]*) ([A-Za-z_][A-Za-z0-9_]*) ?\((.*)\)$} $statement \
                -> cell instance connections]} {
            if {[dict exists $instances $instance]} {
                error "$path: instance $instance is named twice"
            }
            set pins {}
            foreach connection [split $connections ,] {
                set connection [string trim $connection]
                if {![regexp {^\.([A-Za-z_][A-Za-z0-9_]*) ?\( ?([A-Za-z_][A-Za-z0-9_]*) ?\)$} $connection \
                        -> pin net]} {
                    error "$path: instance $instance connects \"$connection\", not .PIN(PORT)"
                }
                dict set pins $pin $net
            }
            dict set instances $instance [dict create cell $cell pins $pins]
        } else {
            error "$path: cannot read the statement \"$statement\""
        }
    }
    foreach port $listed {
        if {![dict exists $ports $port]} {
            error "$path: port $port of module $module has no direction"
        }
    }
    if {[lsort [dict keys $ports]] ne [lsort $listed]} {
        error "$path: the directions name ports that module $module does not list"
    }
    dict for {instance data} $instances {
        dict for {pin net} [dict get $data pins] {
            if {![dict exists $ports $net]} {
                error "$path: $instance/$pin connects to $net, which is not a port"
            }
        }
    }
    if {[dict size $instances] == 0} {
        error "$path: module $module has no instance"
    }
    return [dict create module $module ports $ports instances $instances]
}

# Read the SDC of a design: clocks, input slews and output loads
#   Only the commands of sdc_commands are read, each in a form with one
#   value for both edges; any other line fails. Returns a dict: clocks
#   (name -> port), propagated (clock names), slew (port -> ns) and load
#   (port -> pF).
proc crimp::sdf::constraints {path} {
    variable sdc_commands
    if {![file readable $path]} {
        error "cannot read constraints $path"
    }
    set fd [open $path]
    set text [read $fd]
    close $fd
    set result [dict create clocks {} propagated {} slew {} load {}]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        set where "$path line $number"

        # Tcl joins a line that ends in a backslash to the next, comments too
        if {[string index $line end] eq "\\"} {
            error "$where ends in a backslash, which joins it to the next line"
        }
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s*(.*)$} $line -> command rest]} {
            error "$where: cannot read \"$line\""
        }
        if {$command ni $sdc_commands} {
            error "$where: $command is not a command that Crimp reads in constraints"
        }
        # Turn [get_ports {a b}] and [get_clocks x] into plain lists
        set objects {}
        while {[regexp {^(.*?)\[(get_ports|get_clocks) +(\{[^\}]*\}|[A-Za-z_][A-Za-z0-9_]*)\](.*)$} \
                $rest -> before kind names after]} {
            lappend objects $kind [string trim $names "{}"]
            set rest "$before $after"
        }
        if {[catch {llength $rest}] || [regexp {[\[\]$]} $rest]} {
            error "$where: cannot read \"$line\""
        }
        set words [string trim $rest]
        switch $command {
            create_clock {
                if {![regexp {^-name (\S+) -period (\S+)$} $words -> name period]
                        || ![string is double -strict $period] || $period <= 0
                        || [llength $objects] != 2 || [lindex $objects 0] ne "get_ports"
                        || [llength [lindex $objects 1]] != 1} {
                    error "$where: create_clock must read -name N -period P \[get_ports PORT\]"
                }
                dict set result clocks $name [lindex $objects 1]
            }
            set_propagated_clock {
                if {$words ne "" || [llength $objects] != 2 || [lindex $objects 0] ne "get_clocks"} {
                    error "$where: set_propagated_clock must read \[get_clocks NAMES\]"
                }
                dict set result propagated [concat [dict get $result propagated] [lindex $objects 1]]
            }
            set_input_transition - set_load {
                if {![string is double -strict $words] || $words < 0
                        || [llength $objects] != 2 || [lindex $objects 0] ne "get_ports"} {
                    error "$where: $command must read VALUE \[get_ports NAMES\], one value for both edges"
                }
                set key [expr {$command eq "set_load" ? "load" : "slew"}]
                foreach port [lindex $objects 1] {
                    if {[dict exists $result $key $port]} {
                        error "$where: $port is given a second $command"
                    }
                    dict set result $key $port $words
                }
            }
            set_input_delay - set_output_delay {
                if {![regexp {^(\S+) -clock (\S+)$} $words -> value clock]
                        || ![string is double -strict $value]
                        || [llength $objects] != 2 || [lindex $objects 0] ne "get_ports"} {
                    error "$where: $command must read VALUE -clock CLOCK \[get_ports NAMES\]"
                }
            }
        }
    }
    dict for {clock port} [dict get $result clocks] {
        if {$clock ni [dict get $result propagated]} {
            error "$path: clock $clock is ideal; the SDF checks take each clock pin's slew from\
                set_input_transition, so every clock is propagated"
        }
    }
    return $result
}

# A design with its constraints: each instance pin's port, slew and load
#   verilog: the netlist; its SDC lies beside it with the suffix .sdc.
#   Returns a dict: top, verilog, sdc, cells (sorted) and instances
#   (instance -> dict cell, pins (pin -> dict port, direction, slew or load)).
proc crimp::sdf::design {verilog} {
    set sdc "[file rootname $verilog].sdc"
    set netlist [netlist $verilog]
    set sdc_data [constraints $sdc]
    set ports [dict get $netlist ports]
    dict for {kind values} [dict create slew [dict get $sdc_data slew] load [dict get $sdc_data load]] {
        dict for {port value} $values {
            if {![dict exists $ports $port]} {
                error "$sdc: the design has no port $port"
            }
            set wanted [expr {$kind eq "slew" ? "input" : "output"}]
            if {[dict get $ports $port] ne $wanted} {
                error "$sdc: $port is an [dict get $ports $port], so it takes no [expr {$kind eq "slew" ? "set_input_transition" : "set_load"}]"
            }
        }
    }
    set instances {}
    set cells {}
    dict for {instance data} [dict get $netlist instances] {
        set pins {}
        dict for {pin port} [dict get $data pins] {
            set direction [dict get $ports $port]
            set key [expr {$direction eq "input" ? "slew" : "load"}]
            if {![dict exists $sdc_data $key $port]} {
                error "$sdc: port $port of $instance/$pin has no\
                    [expr {$key eq "slew" ? "set_input_transition" : "set_load"}]"
            }
            dict set pins $pin [dict create port $port direction $direction \
                $key [dict get $sdc_data $key $port]]
        }
        dict set instances $instance [dict create cell [dict get $data cell] pins $pins]
        lappend cells [dict get $data cell]
    }
    return [dict create top [dict get $netlist module] verilog $verilog sdc $sdc \
        cells [lsort -unique $cells] instances $instances]
}

# Corner libraries

# Liberty file of each corner: from fresh where it holds the corner, else lib
#   Every cell of the design must be in every corner's file, because a cell
#   missing at one corner would leave a hole in its triplets.
proc crimp::sdf::libraries {lib fresh cells} {
    variable fields
    set result {}
    foreach corner [dict values $fields] {
        set dir $lib
        if {$fresh ne "" && [llength [glob -nocomplain -directory [file join $fresh $corner] *.lib]]} {
            set dir $fresh
        }
        set path [crimp::verify::library $dir $corner]
        set held [crimp::libparse::cell_names $path]
        foreach cell $cells {
            if {$cell ni $held} {
                error "cell $cell of the design is missing at $corner in $path"
            }
        }
        dict set result $corner $path
    }
    return $result
}

# Time unit of a Liberty file in ns, and its capacitance unit checked as 1 pF
proc crimp::sdf::liberty_units {path} {
    set header [crimp::libparse::header $path]
    set unit [crimp::libparse::attribute $header time_unit]
    if {[catch {crimp::verify::time_scale $unit} scale]} {
        error "$path: $scale"
    }
    set load ""
    if {[dict exists $header complex capacitive_load_unit]} {
        set load [string tolower [regsub -all {[\s,"]} [join [dict get $header complex capacitive_load_unit]] ""]]
    }
    if {$load ne "1pf"} {
        error "$path: capacitive_load_unit is \"$load\", not 1 pF"
    }
    return $scale
}

# Timing tables of one cell in one Liberty file, in ns and pF
#   Returns a list of dicts: pin, related_pin, timing_type, table
#   (cell_rise, rise_constraint and so on), index_1 and index_2 (delay:
#   related pin's slew, load; constraint: constrained pin's slew, related
#   pin's slew) and rows.
proc crimp::sdf::cell_tables {path cell} {
    set scale [liberty_units $path]
    set group [crimp::libparse::cell $path $cell]
    set templates [crimp::kit::templates $path]
    set result {}
    dict for {pin node} [crimp::kit::pin_groups $group] {
        foreach timing [crimp::libparse::children $node timing] {
            set type [crimp::libparse::attribute $timing timing_type combinational]
            set related [crimp::libparse::attribute $timing related_pin]
            if {[crimp::libparse::attribute $timing when] ne ""} {
                error "$path: $cell $pin from $related has a when, which the SDF checks do not read yet"
            }
            foreach table [dict get $timing groups] {
                set name [dict get $table type]
                set where "$path, cell $cell, pin $pin $type $name"
                if {$name in {cell_rise cell_fall}} {
                    lassign [crimp::verify::values $table $templates input_net_transition \
                        total_output_net_capacitance $where] index_1 index_2 rows
                    set index_1 [lmap value $index_1 {expr {$value * $scale}}]
                } elseif {$name in {rise_constraint fall_constraint}} {
                    lassign [crimp::verify::values $table $templates constrained_pin_transition \
                        related_pin_transition $where] index_1 index_2 rows
                    set index_1 [lmap value $index_1 {expr {$value * $scale}}]
                    set index_2 [lmap value $index_2 {expr {$value * $scale}}]
                } else {
                    continue
                }
                lappend result [dict create pin $pin related_pin $related timing_type $type table $name \
                    sense [crimp::libparse::attribute $timing timing_sense] \
                    index_1 $index_1 index_2 $index_2 \
                    rows [lmap row $rows {lmap value $row {expr {$value * $scale}}}]]
            }
        }
    }
    return $result
}

# Value of one table at a point, in ns
proc crimp::sdf::lookup {table x y} {
    return [crimp::table::bilinear [dict get $table index_1] [dict get $table index_2] \
        [dict get $table rows] $x $y]
}

# OpenSTA runs

# Run an OpenSTA script; its whole output, which must hold no warning or error
proc crimp::sdf::sta {script} {
    set sta [auto_execok sta]
    if {$sta eq ""} {
        error "OpenSTA (sta) is not on this machine"
    }
    if {[catch {exec {*}$sta -no_init -no_splash -exit $script 2>@1} output]} {
        error "OpenSTA failed on $script: $output"
    }
    set bad [regexp -all -inline -line {^.*(?:Warning|Error|error|warning)\M.*$} $output]
    if {[llength $bad]} {
        error "OpenSTA printed on $script: [join $bad { | }]"
    }
    return $output
}

# The lines that read the libraries and the design
proc crimp::sdf::read_lines {libraries design} {
    set lines {}
    if {[dict size $libraries] > 1} {
        lappend lines "define_corners [join [dict keys $libraries]]"
        dict for {corner path} $libraries {
            lappend lines [list read_liberty -corner $corner [file normalize $path]]
        }
    } else {
        lappend lines [list read_liberty [file normalize [lindex [dict values $libraries] 0]]]
    }
    lappend lines [list read_verilog [file normalize [dict get $design verilog]]] \
        [list link_design [dict get $design top]] [list read_sdc [file normalize [dict get $design sdc]]]
    return $lines
}

# Script that writes one SDF a corner
#   Preset and clear arcs are enabled first: without it write_sdf writes
#   every RESET_B and SET_B IOPATH as 0 (Crimp architecture, Writers).
#   report_check_types runs between markers, because report_checks and
#   write_sdf extrapolate past a table's last index without a word.
proc crimp::sdf::corner_script {libraries design folder} {
    variable digits
    set lines [list "set sta_preset_clear_arcs_enabled 1"]
    lappend lines {*}[read_lines $libraries $design]
    lappend lines {puts "crimp: violators begin"} \
        "report_check_types -max_slew -max_capacitance -violators" \
        {puts "crimp: violators end"}
    dict for {corner path} $libraries {
        lappend lines [list write_sdf -corner $corner -include_typ -digits $digits -no_timestamp \
            [file normalize [file join $folder $corner.sdf]]]
    }
    return "[join $lines \n]\n"
}

# Write each corner's SDF with OpenSTA; corner -> path of its file
proc crimp::sdf::corner_files {libraries design folder} {
    file mkdir $folder
    set script [file join $folder write.tcl]
    set fd [open $script w]
    puts -nonewline $fd [corner_script $libraries $design $folder]
    close $fd
    set output [sta $script]
    if {![regexp {crimp: violators begin\n(.*?)crimp: violators end} $output -> violators]} {
        error "OpenSTA did not run report_check_types on $script: $output"
    }
    if {[string trim $violators] ne ""} {
        error "OpenSTA finds max_slew or max_capacitance violations, so no SDF is written:\
            [string trim $violators]"
    }
    set result {}
    dict for {corner path} $libraries {
        dict set result $corner [file join $folder $corner.sdf]
    }
    return $result
}

# SDF reader

# Numbers of an SDF value, as written: {} for (), {x} for (x), {a b c} for (a:b:c)
#   A part of a triplet may be empty.
proc crimp::sdf::value_fields {text} {
    set number {-?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    set inner [string trim [string range $text 1 end-1]]
    if {[string index $text 0] ne "(" || [string index $text end] ne ")"} {
        error "SDF value \"$text\" is not in parentheses"
    }
    if {$inner eq ""} {
        return {}
    }
    if {[regexp "^($number)\$" $inner -> only]} {
        return [list $only]
    }
    if {[regexp "^\\s*($number)?\\s*:\\s*($number)?\\s*:\\s*($number)?\\s*\$" $inner -> a b c]
            && "$a$b$c" ne ""} {
        return [list $a $b $c]
    }
    error "SDF value \"$text\" is not a number or a triplet"
}

# Tokens of an SDF text: {kind text start end} with kind open, close,
# word, string or value (a parenthesised number, triplet or nothing)
proc crimp::sdf::tokens {text where} {
    set result {}
    set length [string length $text]
    set i 0
    while {$i < $length} {
        set char [string index $text $i]
        if {[string is space $char]} {
            incr i
            continue
        }
        if {$char eq "/" && [string index $text $i+1] eq "/"} {
            set end [string first \n $text $i]
            set i [expr {$end < 0 ? $length : $end}]
            continue
        }
        if {$char eq "("} {
            # A value is a parenthesis that is empty or begins with no letter
            regexp {^\(\s*(.?)} [string range $text $i [expr {$i + 64}]] -> next
            if {$next ne "" && ![regexp {[A-Za-z_"(]} $next]} {
                set end [string first ")" $text $i]
                if {$end < 0} {
                    error "$where: a value at character $i has no closing parenthesis"
                }
                set body [string range $text $i $end]
                if {[catch {value_fields $body} message]} {
                    error "$where: $message"
                }
                lappend result [list value $body $i $end]
                set i [expr {$end + 1}]
                continue
            }
            lappend result [list open ( $i $i]
            incr i
            continue
        }
        if {$char eq ")"} {
            lappend result [list close ) $i $i]
            incr i
            continue
        }
        if {$char eq "\""} {
            set end [string first "\"" $text $i+1]
            if {$end < 0} {
                error "$where: a string at character $i has no end"
            }
            lappend result [list string [string range $text $i $end] $i $end]
            set i [expr {$end + 1}]
            continue
        }
        if {![regexp -start $i -indices {[^\s()"]+} $text span] || [lindex $span 0] != $i} {
            error "$where: cannot read character $i"
        }
        lappend result [list word [string range $text {*}$span] $i [lindex $span 1]]
        set i [expr {[lindex $span 1] + 1}]
    }
    return $result
}

# Parse tokens into a tree: a group is {group KEYWORD CHILDREN}, a leaf
# {word TEXT}, {string TEXT} or {value FIELDS TOKEN}
proc crimp::sdf::tree {tokens where} {
    set index 0
    if {[lindex $tokens 0 0] ne "open"} {
        error "$where does not begin with a parenthesis"
    }
    set node [group tokens index $where]
    if {$index != [llength $tokens]} {
        error "$where: text after the closing parenthesis of [lindex $node 1]"
    }
    return $node
}

proc crimp::sdf::group {tokensName indexName where} {
    upvar 1 $tokensName tokens $indexName index
    incr index
    lassign [lindex $tokens $index] kind keyword
    if {$kind ne "word"} {
        error "$where: a group begins with \"$keyword\", not a keyword"
    }
    incr index
    set children {}
    while {1} {
        if {$index >= [llength $tokens]} {
            error "$where: group $keyword has no closing parenthesis"
        }
        lassign [lindex $tokens $index] kind text
        switch $kind {
            close {
                incr index
                return [list group $keyword $children]
            }
            open {
                lappend children [group tokens index $where]
            }
            value {
                lappend children [list value [value_fields $text] $index]
                incr index
            }
            default {
                lappend children [list $kind $text]
                incr index
            }
        }
    }
}

# Port of an entry: {edge pin}, with edge "" where none is given
proc crimp::sdf::port {node where} {
    switch [lindex $node 0] {
        word {
            return [list "" [lindex $node 1]]
        }
        group {
            set edge [lindex $node 1]
            set children [lindex $node 2]
            if {$edge ni {posedge negedge} || [llength $children] != 1
                    || [lindex $children 0 0] ne "word"} {
                error "$where: port [list $node] is not PIN, (posedge PIN) or (negedge PIN)"
            }
            return [list $edge [lindex $children 0 1]]
        }
    }
    error "$where: port [list $node] is not PIN, (posedge PIN) or (negedge PIN)"
}

# Read an SDF file: its header and its entries
#   Returns a dict: header (keyword -> text), text, and entries, a list of
#   dicts: instance, celltype, kind (IOPATH, SETUP, HOLD, INTERCONNECT),
#   from and to ({edge pin}), values (a list of value fields) and tokens
#   (the token index of each value). Any construct that the checks cannot
#   judge fails.
proc crimp::sdf::read_sdf {path} {
    if {![file readable $path]} {
        error "cannot read SDF $path"
    }
    set fd [open $path]
    set text [read $fd]
    close $fd
    return [parse $text $path]
}

proc crimp::sdf::parse {text where} {
    set tree [tree [tokens $text $where] $where]
    if {[lindex $tree 1] ne "DELAYFILE"} {
        error "$where: the first group is [lindex $tree 1], not DELAYFILE"
    }
    set header {}
    set entries {}
    foreach child [lindex $tree 2] {
        if {[lindex $child 0] ne "group"} {
            error "$where: DELAYFILE holds [list $child] outside a group"
        }
        set keyword [lindex $child 1]
        if {$keyword ne "CELL"} {
            dict set header $keyword [join [lmap leaf [lindex $child 2] {lindex $leaf 1}]]
            continue
        }
        lappend entries {*}[cell_entries $child $where]
    }
    foreach key {DESIGN TIMESCALE} {
        if {![dict exists $header $key]} {
            error "$where has no $key"
        }
    }
    return [dict create header $header entries $entries text $text]
}

# Entries of one CELL group
proc crimp::sdf::cell_entries {node where} {
    set celltype ""
    set instance ""
    set found_type 0
    set found_instance 0
    set entries {}
    foreach child [lindex $node 2] {
        set keyword [lindex $child 1]
        switch $keyword {
            CELLTYPE {
                set celltype [string trim [lindex $child 2 0 1] "\""]
                set found_type 1
            }
            INSTANCE {
                set instance [lindex $child 2 0 1]
                set found_instance 1
            }
            DELAY {
                foreach kind [lindex $child 2] {
                    if {[lindex $kind 1] ne "ABSOLUTE"} {
                        error "$where: $instance has DELAY [lindex $kind 1], which the checks do not read"
                    }
                    foreach entry [lindex $kind 2] {
                        lappend entries [entry $entry $celltype $instance $where]
                    }
                }
            }
            TIMINGCHECK {
                foreach entry [lindex $child 2] {
                    lappend entries [entry $entry $celltype $instance $where]
                }
            }
            default {
                error "$where: CELL holds $keyword, which the checks do not read"
            }
        }
    }
    if {!$found_type || !$found_instance} {
        error "$where: a CELL lacks its CELLTYPE or INSTANCE"
    }
    return $entries
}

# One IOPATH, INTERCONNECT, SETUP or HOLD entry
proc crimp::sdf::entry {node celltype instance where} {
    set keyword [lindex $node 1]
    set children [lindex $node 2]
    if {$keyword ni {IOPATH INTERCONNECT SETUP HOLD}} {
        error "$where: $instance holds $keyword, which the checks do not read"
    }
    set values {}
    set positions {}
    set ports {}
    foreach child $children {
        if {[lindex $child 0] eq "value"} {
            lappend values [lindex $child 1]
            lappend positions [lindex $child 2]
        } elseif {[llength $values]} {
            error "$where: $instance $keyword has [list $child] after its values"
        } else {
            lappend ports [port $child "$where, $instance $keyword"]
        }
    }
    if {[llength $ports] != 2} {
        error "$where: $instance $keyword names [llength $ports] ports, not 2"
    }
    set most [expr {$keyword in {SETUP HOLD} ? 1 : 2}]
    if {[llength $values] < 1 || [llength $values] > $most} {
        error "$where: $instance $keyword [lindex $ports 0 1] [lindex $ports 1 1] has\
            [llength $values] values, not 1 to $most"
    }
    return [dict create instance $instance celltype $celltype kind $keyword \
        from [lindex $ports 0] to [lindex $ports 1] values $values tokens $positions]
}

# One field of a value as a number, or "" where it is empty
#   A single number stands for all three fields.
proc crimp::sdf::field {fields which} {
    switch [llength $fields] {
        0 { return "" }
        1 { return [lindex $fields 0] }
        3 { return [lindex $fields [lsearch {min typ max} $which]] }
    }
    error "value [list $fields] has [llength $fields] parts"
}

# Merge of the corner files

# Merge the corner files field by field: min from fast, typ from typ and
# max from slow, each its own corner's number, never sorted
#   texts: corner -> SDF text. The files must agree in everything but
#   their values and their VOLTAGE, PROCESS, TEMPERATURE and DATE.
proc crimp::sdf::merge {texts} {
    variable fields
    set streams {}
    set headers {}
    dict for {field corner} $fields {
        if {![dict exists $texts $corner]} {
            error "no SDF of the $corner corner to merge"
        }
        set text [dict get $texts $corner]
        dict set streams $corner [tokens $text "the $corner SDF"]
        dict set headers $corner [dict get [parse $text "the $corner SDF"] header]
    }
    foreach key {DESIGN TIMESCALE} {
        set seen [lsort -unique [lmap corner [dict values $fields] {dict get $headers $corner $key}]]
        if {[llength $seen] > 1} {
            error "the corner files differ in $key: [join [lmap corner [dict values $fields] {
                format "%s %s" $corner [dict get $headers $corner $key]}] {, }]"
        }
    }
    set count [llength [dict get $streams typ]]
    foreach corner {fast slow} {
        if {[llength [dict get $streams $corner]] != $count} {
            error "the $corner SDF has [llength [dict get $streams $corner]] tokens, the typ SDF $count"
        }
    }

    # Replace each value, and each operating point of the header, in the typ text
    set text [dict get $texts typ]
    set out ""
    set last 0
    set keyword ""
    for {set i 0} {$i < $count} {incr i} {
        set token [lindex [dict get $streams typ] $i]
        lassign $token kind word start end
        set is_keyword [expr {$kind eq "word" && [lindex [dict get $streams typ] $i-1 0] eq "open"}]
        if {$is_keyword} {
            set keyword $word
        }
        foreach corner {fast slow} {
            set other [lindex [dict get $streams $corner] $i]
            if {[lindex $other 0] ne $kind} {
                error "the $corner SDF has [lindex $other 1] where the typ SDF has $word (token $i)"
            }
            if {$kind ni {value} && [lindex $other 1] ne $word
                    && !(!$is_keyword && $keyword in {VOLTAGE PROCESS TEMPERATURE DATE}
                        && $kind in {word string})} {
                error "the $corner SDF has [lindex $other 1] where the typ SDF has $word (token $i)"
            }
        }
        set replace ""
        if {$kind eq "value"} {
            set parts {}
            set empty 0
            dict for {field corner} $fields {
                set fields_of [value_fields [lindex [dict get $streams $corner] $i 1]]
                if {[llength $fields_of] == 0} {
                    incr empty
                    continue
                }
                set number [field $fields_of $field]
                if {$number eq ""} {
                    error "the $corner SDF has no $field field at token $i ($word)"
                }
                lappend parts $number
            }
            if {$empty == 3} {
                set replace "()"
            } elseif {$empty > 0} {
                error "the value at token $i ($word) is empty at some corners only"
            } else {
                set replace "([join $parts :])"
            }
        } elseif {!$is_keyword && $keyword in {VOLTAGE PROCESS TEMPERATURE} && $kind in {word string}} {
            set parts {}
            foreach corner [dict values $fields] {
                set own [string trim [lindex [dict get $streams $corner] $i 1] "\""]
                set numbers [lsort -unique [lsearch -all -inline -not [split $own :] ""]]
                if {[llength $numbers] != 1} {
                    error "the $corner SDF's $keyword \"$own\" is not one operating point"
                }
                lappend parts [lindex $numbers 0]
            }
            set replace [join $parts :]
            if {$kind eq "string"} {
                set replace "\"$replace\""
            }
        }
        if {$replace ne ""} {
            append out [string range $text $last $start-1] $replace
            set last [expr {$end + 1}]
        }
    }
    append out [string range $text $last end]
    return $out
}

# Mark a merged SDF as generated
proc crimp::sdf::stamp {text libraries design} {
    set sources [join [lmap {corner path} $libraries {
        format "%s %s" $corner [relative $path]}] ", "]
    set lines [list "// Generated by crimp sdf, not to be edited: OpenSTA's write_sdf of each corner," \
        "// merged field by field (min fast, typ typ, max slow; never sorted)." \
        "// Design: [relative [dict get $design verilog]] with [relative [dict get $design sdc]]." \
        "// Liberty: $sources."]
    return "[join $lines \n]\n$text"
}

# A path relative to the project, where it lies inside it
proc crimp::sdf::relative {path} {
    variable root
    set path [file normalize $path]
    set prefix "$root/"
    if {[string first $prefix $path] == 0} {
        return [string range $path [string length $prefix] end]
    }
    return $path
}

# Triplet report

# IOPATH values by output edge: rise -> fields, fall -> fields
#   One value stands for both edges.
proc crimp::sdf::by_edge {entry} {
    set values [dict get $entry values]
    if {[llength $values] == 1} {
        return [dict create rise [lindex $values 0] fall [lindex $values 0]]
    }
    return [dict create rise [lindex $values 0] fall [lindex $values 1]]
}

# Edge name of an entry's value, for reports
proc crimp::sdf::entry_name {entry} {
    set from [dict get $entry from]
    set to [dict get $entry to]
    return [string trim "[dict get $entry kind] [string trim [join $from]] [string trim [join $to]]"]
}

# Rows of a merged SDF whose triplet is not ordered min <= typ <= max
#   Returns a list of {instance celltype entry edge min typ max}.
proc crimp::sdf::unordered {entries} {
    set rows {}
    foreach entry $entries {
        if {[dict get $entry kind] eq "INTERCONNECT"} {
            continue
        }
        if {[dict get $entry kind] eq "IOPATH"} {
            set edges {rise fall}
        } else {
            set edges [list [dict get {posedge rise negedge fall "" "rise and fall"} [lindex [dict get $entry from] 0]]]
        }
        foreach edge $edges value [dict get $entry values] {
            if {[llength $value] == 0} {
                continue
            }
            if {[llength $value] != 3 || "" in $value} {
                error "[dict get $entry instance] [entry_name $entry] $edge: value [list $value] is not a full triplet"
            }
            lassign $value low mid high
            if {!($low <= $mid && $mid <= $high)} {
                lappend rows [list [dict get $entry instance] [dict get $entry celltype] \
                    [entry_name $entry] $edge $low $mid $high]
            }
        }
    }
    return $rows
}

# Slow setup and hold against the typical value scaled by clock-to-Q
#   For each SETUP and HOLD entry of the merged SDF, the slow-to-typical
#   ratio of the same instance's clock-to-Q, at the output edge that the
#   data edge makes (posedge D: Q rising), times the typical value.
#   Returns a list of {instance celltype check data_edge typ max ratio
#   scaled difference_ps}; the data edge is that of the entry.
proc crimp::sdf::scaled {entries} {
    set clock_q {}
    foreach entry $entries {
        if {[dict get $entry kind] eq "IOPATH" && [lindex [dict get $entry to] 1] eq "Q"} {
            dict set clock_q [dict get $entry instance] [lindex [dict get $entry from] 1] [by_edge $entry]
        }
    }
    set rows {}
    foreach entry $entries {
        if {[dict get $entry kind] ni {SETUP HOLD}} {
            continue
        }
        set instance [dict get $entry instance]
        lassign [dict get $entry from] edge pin
        set clock [lindex [dict get $entry to] 1]
        if {![dict exists $clock_q $instance $clock]} {
            error "$instance has no IOPATH $clock Q to scale its [dict get $entry kind] by"
        }
        if {$edge eq ""} {
            error "$instance [dict get $entry kind] $pin names no data edge"
        }
        set output [expr {$edge eq "posedge" ? "rise" : "fall"}]
        set path [dict get $clock_q $instance $clock $output]
        set ratio [expr {double([field $path max]) / [field $path typ]}]
        set value [lindex [dict get $entry values] 0]
        set typ [field $value typ]
        set slow [field $value max]
        set scaled [expr {$typ * $ratio}]
        lappend rows [list $instance [dict get $entry celltype] [dict get $entry kind] "$edge $pin" \
            $typ $slow $ratio $scaled [expr {($slow - $scaled) * 1000.0}]]
    }
    return $rows
}

# The triplet report of a merged SDF, as markdown
#   timescale: the SDF's TIMESCALE in ns, for the differences in ps
proc crimp::sdf::report_text {sdf path libraries design command} {
    set scale [crimp::verify::time_scale [dict get $sdf header TIMESCALE]]
    set entries [dict get $sdf entries]
    set unordered [unordered $entries]
    set scaled [scaled $entries]
    set counts [dict create IOPATH 0 SETUP 0 HOLD 0]
    foreach entry $entries {
        if {[dict exists $counts [dict get $entry kind]]} {
            dict incr counts [dict get $entry kind]
        }
    }
    set lines [list "# SDF triplets of [dict get $design top]" "" \
        "Written by `$command` at commit [crimp::characterise::commit] into `[relative $path]`, from\
        the design `[relative [dict get $design verilog]]` with `[relative [dict get $design sdc]]` and\
        the Liberty files [join [lmap {corner file} $libraries {format "`%s` (%s)" [relative $file] $corner}] {, }].\
        The min field holds the fast corner, typ the typical corner and max the slow corner, each\
        its own corner's number; no triplet is sorted. Values are in the SDF's TIMESCALE,\
        [dict get $sdf header TIMESCALE]." "" \
        "The SDF holds [dict get $counts IOPATH] IOPATH, [dict get $counts SETUP] SETUP and\
        [dict get $counts HOLD] HOLD entries." "" \
        "## Triplets not ordered min <= typ <= max" ""]
    if {[llength $unordered] == 0} {
        lappend lines "None: every IOPATH, SETUP and HOLD triplet is ordered."
    } else {
        lappend lines "[llength $unordered] values are not ordered. For an IOPATH the edge is the\
            output's; for a check it is the data edge." "" \
            "| instance | cell | entry | edge | min (fast) | typ | max (slow) |" "|---|---|---|---|---|---|---|"
        foreach row $unordered {
            lappend lines "| [join $row { | }] |"
        }
    }
    lappend lines "" "## Slow setup and hold against the typical value scaled by clock-to-Q" "" \
        "For each SETUP and HOLD entry: the typical value times the slow-to-typical ratio of the\
        same instance's clock-to-Q (its IOPATH from the clock to Q, at Q's edge that the data\
        edge makes: a rising D gives a rising Q), against the slow value that the slow corner's\
        own tables give. The difference is slow less scaled, in ps: what scaling the typical\
        values by hand would get wrong." "" \
        "| instance | cell | check | data edge | typ | max (slow) | clock-to-Q ratio | typ scaled | slow less scaled (ps) |" \
        "|---|---|---|---|---|---|---|---|---|"
    set worst 0.0
    foreach row $scaled {
        lassign $row instance cell check edge typ slow ratio value difference
        set difference [expr {$difference * $scale}]
        if {abs($difference) > abs($worst)} {
            set worst $difference
        }
        lappend lines [format "| %s | %s | %s | %s | %s | %s | %.4f | %.4f | %+.1f |" \
            $instance $cell $check $edge $typ $slow $ratio [expr {$value}] $difference]
    }
    lappend lines "" [format "The largest difference is %+.1f ps." $worst]
    return "[join $lines \n]\n"
}

# Writer

# Write the merged SDF of a design and its triplet report
#   Returns a dict: sdf, report, corners (corner -> file), libraries.
proc crimp::sdf::write {lib fresh verilog out report command} {
    set design [design $verilog]
    set libraries [libraries $lib $fresh [dict get $design cells]]

    # OpenSTA reads the SDC and writes every corner's SDF in one time unit
    set units [dict map {corner path} $libraries {liberty_units $path}]
    if {[llength [lsort -unique -real [dict values $units]]] > 1} {
        error "the corners' Liberty files differ in time_unit ([join [lmap {corner unit} $units {
            format "%s %g ns" $corner $unit}] {, }]), so no SDF can hold them in one TIMESCALE"
    }
    variable root
    set folder [file join $root build sdf corners [file rootname [file tail $out]]]
    set files [corner_files $libraries $design $folder]
    set texts {}
    dict for {corner path} $files {
        if {![file readable $path]} {
            error "OpenSTA wrote no SDF of the $corner corner at $path"
        }
        set fd [open $path]
        dict set texts $corner [read $fd]
        close $fd
    }
    set merged [stamp [merge $texts] $libraries $design]
    set sdf [parse $merged $out]
    file mkdir [file dirname $out]
    set fd [open $out w]
    puts -nonewline $fd $merged
    close $fd
    set text [report_text $sdf $out $libraries $design $command]
    file mkdir [file dirname $report]
    set fd [open $report w]
    puts -nonewline $fd $text
    close $fd
    return [dict create sdf $out report $report corners $files libraries $libraries]
}

# Checks

# Decimals of a number as written
proc crimp::sdf::decimals {text} {
    if {[regexp {\.([0-9]*)} $text -> fraction]} {
        return [string length $fraction]
    }
    return 0
}

# Decimals of an SDF: the most that any IOPATH, SETUP or HOLD field has
#   A field written with fewer, such as 0 or 1e-1, is judged at these.
proc crimp::sdf::digits {sdf} {
    set most 0
    foreach entry [dict get $sdf entries] {
        foreach value [dict get $entry values] {
            foreach part $value {
                set most [expr {max($most, [decimals $part])}]
            }
        }
    }
    return $most
}

# Whether a written value agrees with an exact one to an SDF's digits
#   Both in the same unit; half a unit of the last decimal either way, and
#   a part in 1e9 of it for the binary form of the numbers.
proc crimp::sdf::agrees {written exact digits} {
    set half [expr {0.5 * 10.0 ** -$digits}]
    return [expr {abs($written - $exact) <= $half * (1.0 + 1e-9)}]
}

# The table key of a Liberty arc table, as an SDF entry names it
#   Delay: {IOPATH related pin edge}; constraint: {SETUP|HOLD pin clock_edge
#   related edge}, where edge is the table's rise or fall.
proc crimp::sdf::table_key {table} {
    set type [dict get $table timing_type]
    set name [dict get $table table]
    set edge [expr {[string match *rise* $name] ? "rise" : "fall"}]
    if {[regexp {^(setup|hold)_(rising|falling)$} $type -> check clock]} {
        return [list [string toupper $check] [dict get $table pin] \
            [expr {$clock eq "rising" ? "posedge" : "negedge"}] [dict get $table related_pin] $edge]
    }
    return [list IOPATH [dict get $table related_pin] [dict get $table pin] $edge]
}

# Keys that one SDF value of an entry stands for
#   IOPATH: position 0 is the rising output, 1 the falling; one value
#   stands for both. A check names its data edge, or stands for both.
proc crimp::sdf::entry_keys {entry position} {
    lassign [dict get $entry from] from_edge from_pin
    lassign [dict get $entry to] to_edge to_pin
    set kind [dict get $entry kind]
    if {$kind eq "IOPATH"} {
        if {[llength [dict get $entry values]] == 1} {
            return [list [list IOPATH $from_pin $to_pin rise] [list IOPATH $from_pin $to_pin fall]]
        }
        return [list [list IOPATH $from_pin $to_pin [lindex {rise fall} $position]]]
    }
    set edges [dict get {posedge rise negedge fall "" {rise fall}} $from_edge]
    return [lmap edge $edges {list $kind $from_pin $to_edge $to_pin $edge}]
}

# The input edge that an arc's output edge follows, or "" for either
proc crimp::sdf::input_edge {table output} {
    switch [dict get $table timing_type] {
        rising_edge { return posedge }
        falling_edge { return negedge }
    }
    switch [dict get $table sense] {
        positive_unate { return [expr {$output eq "rise" ? "posedge" : "negedge"}] }
        negative_unate { return [expr {$output eq "rise" ? "negedge" : "posedge"}] }
    }
    return ""
}

# The point of a table at an instance: (related slew, load) for a delay,
# (constrained slew, related slew) for a constraint
proc crimp::sdf::table_point {key pins where} {
    if {[lindex $key 0] eq "IOPATH"} {
        set wanted [list [lindex $key 1] slew [lindex $key 2] load]
    } else {
        set wanted [list [lindex $key 1] slew [lindex $key 3] slew]
    }
    set point {}
    foreach {pin kind} $wanted {
        if {![dict exists $pins $pin $kind]} {
            error "$where: the design gives $pin no [expr {$kind eq "slew" ? "input slew" : "load"}]"
        }
        lappend point [dict get $pins $pin $kind]
    }
    return $point
}

# Compare every IOPATH, SETUP and HOLD field with its corner's Liberty
#   Each field is the table of its corner interpolated at the instance's
#   slew and load, exact to the digits written. Every delay and constraint
#   table of each instance's cell must have its entry. Returns a dict:
#   fields (how many were compared) and misses (lines).
proc crimp::sdf::check_values {sdf libraries design} {
    variable fields
    set misses {}
    set count 0
    set digits [digits $sdf]
    set timescale [dict get $sdf header TIMESCALE]
    if {[catch {crimp::verify::time_scale $timescale} sdf_scale]} {
        error "the SDF's TIMESCALE: $sdf_scale"
    }

    # The SDC's times are in the library's unit, as OpenSTA reads them
    set sdc_scale {}
    foreach {field corner} $fields {
        set path [dict get $libraries $corner]
        set scale [liberty_units $path]
        dict set sdc_scale $corner $scale
        if {abs($scale - $sdf_scale) > 1e-12 * $sdf_scale} {
            set unit [crimp::libparse::attribute [crimp::libparse::header $path] time_unit]
            lappend misses "missed TIMESCALE: the SDF's $timescale is not the time_unit $unit of [relative $path]"
        }
    }

    # Tables of each cell at each corner, by key
    set tables {}
    foreach cell [dict get $design cells] {
        foreach {field corner} $fields {
            foreach table [cell_tables [dict get $libraries $corner] $cell] {
                set key [table_key $table]
                if {[dict exists $tables $cell $corner $key]} {
                    error "[relative [dict get $libraries $corner]]: $cell has two tables for [join $key]"
                }
                dict set tables $cell $corner $key $table
            }
        }
    }

    # Wires carry no delay in a design without parasitics
    set wires 0
    set by_instance {}
    foreach entry [dict get $sdf entries] {
        if {[dict get $entry kind] eq "INTERCONNECT"} {
            foreach value [dict get $entry values] {
                foreach field {min typ max} {
                    set written [field $value $field]
                    incr wires
                    if {$written eq "" || ![agrees $written 0.0 $digits]} {
                        if {$written eq ""} {
                            set written empty
                        }
                        lappend misses "missed [entry_name $entry] $field: $written, where the design has no parasitics"
                    }
                }
            }
            continue
        }
        set instance [dict get $entry instance]
        if {![dict exists $design instances $instance]} {
            lappend misses "missed [expr {$instance eq "" ? "the design's own CELL" : $instance}]:\
                the SDF has [entry_name $entry], and the design no such instance"
            continue
        }
        dict lappend by_instance $instance $entry
    }
    dict for {instance data} [dict get $design instances] {
        set cell [dict get $data cell]
        set seen {}
        set entries [expr {[dict exists $by_instance $instance] ? [dict get $by_instance $instance] : {}}]
        foreach entry $entries {
            if {[dict get $entry celltype] ne $cell} {
                lappend misses "missed $instance: the SDF's CELLTYPE is [dict get $entry celltype], the design's $cell"
                continue
            }
            set position 0
            foreach value [dict get $entry values] {
                set keys [entry_keys $entry $position]
                # One value stands for both edges: OpenSTA writes one for an
                # arc with one output edge, such as a preset
                if {[llength $keys] > 1 && [llength $value]} {
                    set held [lmap key $keys {
                        if {![dict exists $tables $cell typ $key]} continue
                        set key
                    }]
                    if {[llength $held]} {
                        set keys $held
                    }
                }
                foreach key $keys {
                    set edge [lindex $key end]
                    set name "$instance $cell [entry_name $entry] $edge"
                    set has [dict exists $tables $cell typ $key]
                    if {[llength $value] == 0} {
                        if {$has} {
                            lappend misses "missed $name: the SDF has no value where the Liberty has a table"
                        }
                        continue
                    }
                    if {!$has} {
                        lappend misses "missed $name: the SDF has a value where the Liberty has no table"
                        continue
                    }
                    lappend seen $key
                    set named [lindex [dict get $entry from] 0]
                    if {[dict get $entry kind] eq "IOPATH" && $named ne ""} {
                        set table [dict get $tables $cell typ $key]
                        set wanted [input_edge $table $edge]
                        if {$wanted ne "" && $named ne $wanted} {
                            lappend misses "missed $name: the SDF names $named, the Liberty's\
                                [dict get $table timing_type] [dict get $table sense] arc $wanted"
                        }
                    }
                    lassign [table_point $key [dict get $data pins] "$instance $cell"] x y
                    foreach {field corner} $fields {
                        set scale [dict get $sdc_scale $corner]
                        set at_x [expr {$x * $scale}]
                        set at_y [expr {[lindex $key 0] eq "IOPATH" ? $y : $y * $scale}]
                        set written [field $value $field]
                        if {$written eq ""} {
                            lappend misses "missed $name $field: the field is empty"
                            continue
                        }
                        set exact [lookup [dict get $tables $cell $corner $key] $at_x $at_y]
                        incr count
                        if {![agrees $written [expr {$exact / $sdf_scale}] $digits]} {
                            lappend misses [format "missed %s %s: SDF %s, %s Liberty %.6f at %s/%s" \
                                $name $field $written $corner [expr {$exact / $sdf_scale}] $at_x $at_y]
                        }
                    }
                }
                incr position
            }
        }
        dict for {key table} [dict get $tables $cell typ] {
            if {$key ni $seen} {
                lappend misses "missed $instance $cell [join $key]: the Liberty has a table and the SDF no value"
            }
        }
    }
    return [dict create fields $count wires $wires misses $misses]
}

# An SDF text with one field copied into all three places of every value
proc crimp::sdf::one_field {text field} {
    set out ""
    set last 0
    foreach token [tokens $text "SDF text"] {
        lassign $token kind body start end
        if {$kind ne "value"} {
            continue
        }
        set parts [value_fields $body]
        if {[llength $parts] == 0} {
            continue
        }
        set number [field $parts $field]
        append out [string range $text $last $start-1] "($number:$number:$number)"
        set last [expr {$end + 1}]
    }
    append out [string range $text $last end]
    return $out
}

# The library setup or hold time that report_checks prints, in its unit
#   OpenSTA prints a hold time as it is and a setup time as a negative step
#   of the required time.
proc crimp::sdf::reported {text check} {
    set found [regexp -all -inline -line \
        "^\\s*(-?\[0-9\]+\\.\[0-9\]+)\\s+-?\[0-9\]+\\.\[0-9\]+\\s+library $check time\$" $text]
    if {[llength $found] != 2} {
        error "report_checks printed [expr {[llength $found] / 2}] library $check time lines, not 1\
            (a data pin without a constrained path has none: does the SDC give its port an input delay?)"
    }
    set value [lindex $found 1]
    if {$check eq "setup"} {
        set value [expr {-$value}]
        set value [format "%.*f" [decimals [lindex $found 1]] $value]
    }
    return $value
}

# Which field each check reads in each copy of the SDF, under bc_wc:
# hold against min and setup against max
proc crimp::sdf::round_trip_fields {} {
    return {
        written {HOLD min SETUP max}
        typ {HOLD typ SETUP typ}
        min {HOLD min SETUP min}
        max {HOLD max SETUP max}
    }
}

# Script of one round trip: report_checks of every data edge of every
# instance with setup and hold entries
proc crimp::sdf::round_trip_script {library design sdf_path points digits} {
    set lines [read_lines [dict create typ $library] $design]
    lappend lines "set_operating_conditions -analysis_type bc_wc" [list read_sdf [file normalize $sdf_path]]
    foreach point $points {
        lassign $point instance pin edge check
        set to [expr {$edge eq "rise" ? "-rise_to" : "-fall_to"}]
        set delay [expr {$check eq "HOLD" ? "min" : "max"}]
        lappend lines [list puts "crimp: begin $instance $pin $edge $check"] \
            "report_checks -path_delay $delay $to \[get_pins [list $instance/$pin]\] -format full -digits $digits" \
            [list puts "crimp: end"]
    }
    return "[join $lines \n]\n"
}

# report_checks after read_sdf prints the written setup and hold
#   The SDF as written, and its one-field copies for typ, min and max, are
#   each read under bc_wc. Returns a dict: values (how many were compared)
#   and misses.
proc crimp::sdf::check_round_trip {path sdf libraries design folder} {
    file mkdir $folder
    set checks {}
    set digits [digits $sdf]
    foreach entry [dict get $sdf entries] {
        if {[dict get $entry kind] ni {SETUP HOLD}} {
            continue
        }
        lassign [dict get $entry from] edge pin
        set value [lindex [dict get $entry values] 0]
        set edges [dict get {posedge rise negedge fall "" {rise fall}} $edge]
        foreach one $edges {
            dict set checks [list [dict get $entry instance] $pin $one [dict get $entry kind]] $value
        }
    }
    if {[dict size $checks] == 0} {
        error "[relative $path] has no SETUP or HOLD entry to read back"
    }
    set count 0
    set misses {}
    dict for {copy wanted} [round_trip_fields] {
        set file [file join $folder "[file rootname [file tail $path]]-$copy.sdf"]
        if {$copy eq "written"} {
            set file $path
        } else {
            set fd [open $file w]
            puts -nonewline $fd [one_field [dict get $sdf text] $copy]
            close $fd
        }
        set script [file join $folder "round-trip-$copy.tcl"]
        set fd [open $script w]
        puts -nonewline $fd [round_trip_script [dict get $libraries typ] $design $file [dict keys $checks] $digits]
        close $fd
        set output [sta $script]
        dict for {point value} $checks {
            lassign $point instance pin edge check
            set marker "crimp: begin $instance $pin $edge $check"
            set start [string first $marker $output]
            set stop [string first "crimp: end" $output $start]
            if {$start < 0 || $stop < 0} {
                error "OpenSTA printed no report for $instance/$pin $edge $check in $script"
            }
            set text [string range $output $start $stop]
            set field [dict get $wanted $check]
            set number [reported $text [string tolower $check]]
            set written [field $value $field]
            incr count
            if {![agrees $written $number $digits] || [decimals $number] < $digits} {
                lappend misses "missed $instance $pin $edge $check in the $copy copy: report_checks\
                    prints $number, the SDF's $field field is $written"
            }
        }
    }
    return [dict create values $count misses $misses]
}

# OpenSTA reads an SDF with no error or warning
proc crimp::sdf::check_read {path libraries design folder} {
    file mkdir $folder
    set script [file join $folder "read-[file rootname [file tail $path]].tcl"]
    set lines [read_lines [dict create typ [dict get $libraries typ]] $design]
    lappend lines [list read_sdf [file normalize $path]]
    set fd [open $script w]
    puts $fd [join $lines \n]
    close $fd
    sta $script
    return 1
}

# The three checks of one SDF; true when all pass
#   Prints a line a check, and each miss.
proc crimp::sdf::check {path lib fresh verilog folder} {
    set design [design $verilog]
    set libraries [libraries $lib $fresh [dict get $design cells]]
    set sdf [read_sdf $path]
    if {[dict get $sdf header DESIGN] ne "\"[dict get $design top]\"" && [dict get $sdf header DESIGN] ne [dict get $design top]} {
        error "[relative $path] is the SDF of [dict get $sdf header DESIGN], not of [dict get $design top]"
    }
    set pass 1
    dict for {corner library} $libraries {
        puts "sdf $corner field: [relative $library]"
    }
    if {[catch {check_read $path $libraries $design $folder} message]} {
        puts "sdf read: fail: $message"
        set pass 0
    } else {
        puts "sdf read: [relative $path] loads in OpenSTA with no error or warning"
    }
    set values [check_values $sdf $libraries $design]
    foreach line [dict get $values misses] {
        puts $line
    }
    if {[llength [dict get $values misses]]} {
        puts "sdf values: fail: [llength [dict get $values misses]] misses in [dict get $values fields] fields"
        set pass 0
    } else {
        puts "sdf values: [dict get $values fields] fields agree with their corner's Liberty to the SDF's\
            [digits $sdf] decimals, and [dict get $values wires] INTERCONNECT fields are 0"
    }
    set trip [check_round_trip $path $sdf $libraries $design $folder]
    foreach line [dict get $trip misses] {
        puts $line
    }
    if {[llength [dict get $trip misses]]} {
        puts "sdf round trip: fail: [llength [dict get $trip misses]] misses in [dict get $trip values] values"
        set pass 0
    } else {
        puts "sdf round trip: report_checks prints all [dict get $trip values] setup and hold values of the SDF and its one-field copies"
    }
    return $pass
}
