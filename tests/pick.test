# Largest and slowest picks

# Capacitance over states, unequal values in both orders
check largest_first {crimp::characterise::largest {0.0042 0.0031}} 0.0042
check largest_last {crimp::characterise::largest {0.0031 0.0042}} 0.0042
fails largest_empty {crimp::characterise::largest {}} {no value*}

# Slowest side state, delay and transition picked apart, in both orders
set phases {{edge fall state {CLK 0}} {edge fall state {CLK 1}}}
check slowest_second {
    crimp::characterise::slowest $phases {delay_1 2e-10 transition_1 1.5e-10 delay_2 3e-10 transition_2 1e-10}
} {cell_fall 0.3 fall_transition 0.15}
check slowest_first {
    crimp::characterise::slowest $phases {delay_1 3e-10 transition_1 1e-10 delay_2 2e-10 transition_2 1.5e-10}
} {cell_fall 0.3 fall_transition 0.15}

# Two edges in one transient stay apart
check slowest_edges_apart {
    crimp::characterise::slowest {{edge rise state {}} {edge fall state {}}} {delay_1 2e-10 transition_1 1e-10 delay_2 3e-10 transition_2 2e-10}
} {cell_rise 0.2 rise_transition 0.1 cell_fall 0.3 fall_transition 0.2}
fails slowest_missing_value {
    crimp::characterise::slowest $phases {delay_1 2e-10 transition_1 1e-10}
} {*delay_2*}
