# Outcome logs

set cases [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $cases]]
foreach source [lsort [glob [file join $root lib crimp *.tcl]]] {
    source $source
}

set cell sg13g2_dfrbp_1
set desc [crimp::desc::cell $cell]
set files [crimp::kit::files]
set corner [crimp::config::corner typ]
set ports [crimp::kit::subckt_ports [dict get $files spice] $cell]
set check [lindex [dict get $desc checks] 0]
set work [file join $root build test outcome_logs]
set netlist [crimp::deck::workspace $work $cell]

# Build one deck, run it, keep its log
proc make {name netlist offset {edit {}}} {
    global desc check corner cell ports work cases
    set common [crimp::deck::common $cell $corner $netlist $ports]
    set deck [crimp::flipflop::constraint_deck $desc $check rise $corner 0.0966 0.0966 $offset 0.01 $common]
    dict set deck text [string map $edit [dict get $deck text]]
    set log [crimp::deck::run_here $work $deck $name]
    set fd [open [file join $cases outcome_$name.txt] w]
    puts $fd "stop [dict get $deck stop]"
    puts -nonewline $fd $log
    close $fd
    puts "wrote outcome_$name.txt"
}

make capture $netlist 0.4
make no_capture $netlist -0.4
make glitch [file join $cases outcome_glitch_cell.sp] 0.4
make error [file join $work missing.sp] 0.4
make aborted $netlist 0.4 [list "tran 20p" "stop when time > 1n\ntran 20p"]
make missing $netlist 0.4 [list "print q_end_1\n" ""]
