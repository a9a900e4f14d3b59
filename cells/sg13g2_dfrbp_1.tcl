# sg13g2_dfrbp_1
cell sg13g2_dfrbp_1 flipflop

pin CLK input -clock
pin D input
pin RESET_B input
pin Q output -function IQ
pin Q_N output -function IQN

ff IQ IQN -clocked_on CLK -next_state D -clear !RESET_B

# clock to outputs
arc Q CLK rising_edge non_unate -deck clk_to_q
arc Q_N CLK rising_edge non_unate -deck clk_to_q

# reset to outputs, slowest of every clock and data level
arc Q RESET_B clear positive_unate -deck reset -sides {CLK {0 1} D {0 1}}
arc Q_N RESET_B preset negative_unate -deck reset -sides {CLK {0 1} D {0 1}}

# data against the clock
check D CLK setup_rising
check D CLK hold_rising

# input capacitance in the states that change the load
capacitance CLK {Q 0} {Q 1}
capacitance D {CLK 0} {CLK 1}
capacitance RESET_B {Q 0} {Q 1}

defer recovery_rising removal_rising min_pulse_width power
