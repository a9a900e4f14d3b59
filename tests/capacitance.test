# Pin capacitance against a known capacitor

# Run the product deck on a stand-in whose CLK pin is 5 fF
check capacitance_known_capacitor {
    set desc [crimp::desc::cell sg13g2_dfrbp_1]
    set files [crimp::kit::files]
    set corner [crimp::config::corner typ]
    set ports [crimp::kit::subckt_ports [dict get $files spice] sg13g2_dfrbp_1]
    set work [scratch capacitance]
    crimp::deck::workspace $work sg13g2_dfrbp_1
    set common [crimp::deck::common sg13g2_dfrbp_1 $corner [case capacitance_standin.sp] $ports]
    set deck [crimp::flipflop::capacitance_deck $desc CLK {Q 1} $corner $common]
    set log [crimp::deck::run_here $work $deck]
    set run [crimp::measure::run $log [dict get $deck stop] [dict get $deck required]]
    set pair [crimp::characterise::charge_capacitance [dict get $run values] 1.2]
    puts "  rise [dict get $pair rise] pF, fall [dict get $pair fall] pF against 0.005 pF"
    expr {abs([dict get $pair rise] - 0.005) < 0.00005 && abs([dict get $pair fall] - 0.005) < 0.00005}
} 1
