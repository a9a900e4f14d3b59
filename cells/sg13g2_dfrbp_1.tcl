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

# reset to outputs, slowest of both clock levels
#   D's level moved RESET_B to Q and Q_N by at most 0.5 ps in runs of all four
#   CLK and D states (typ 0.0966 ns 64.8 fF, slow 0.0186 ns 1 fF and 2.5074 ns
#   300 fF), so D is left at 1.
arc Q RESET_B clear positive_unate -deck reset -sides {CLK {0 1}}
arc Q_N RESET_B preset negative_unate -deck reset -sides {CLK {0 1}}

# data against the clock
check D CLK setup_rising
check D CLK hold_rising

# input capacitance in the states that change the load
capacitance CLK {Q 0} {Q 1}
capacitance D {CLK 0} {CLK 1}
capacitance RESET_B {Q 0} {Q 1}

defer recovery_rising removal_rising min_pulse_width power

# added load points, from the load-point study of CLK to Q_N at slow
grid load {0.003 0.0066 0.0122} "at slow, CLK to Q_N fall transition at 0.4851 ns slew reads 7.6 % low at 0.0122 pF between the kit's load points 0.001 and 0.0234 pF, and within 0.8 % at the middle of every interval once these points are added (Load points for sg13g2_dfrbp_1)."

# added constraint points, from the constraint grid study at typ and slow
grid constrained {0.0576 0.1818 0.39168 0.88968 1.8852} "the constraint grid study of commit 69aa85c at typ and slow found every interval of both axes of the 6 x 6 grid in error at its middle by more than half the bound, worst +12.5 ps against 2.0 ps (slow, setup of D falling, data slew 0.0966 ns, clock slew 0.88968 ns), so the middle of each interval is added (Constraint grid study)."
grid related {0.0576 0.1818 0.39168 0.88968 1.8852} "as for the constrained pin's axis (Constraint grid study)."

# constraint grid study round 1, commit f614ea7, written by crimp grid from the study's results
grid constrained {0.1392 0.70302} "round 1 of the constraint grid study at commit f614ea7 found the interpolated table over half its bound at these middles, worst 0.86 of the bound at 0.70302 ns (Constraint grid study, round 1)" -table {fast hold_rising D fall} -round 1
grid constrained {0.70302} "round 1 of the constraint grid study at commit f614ea7 found the interpolated table over half its bound at these middles, worst 1.01 of the bound at 0.70302 ns (Constraint grid study, round 1)" -table {fast setup_rising D fall} -round 1
grid related {0.70302} "round 1 of the constraint grid study at commit f614ea7 found the interpolated table over half its bound at these middles, worst 0.69 of the bound at 0.70302 ns (Constraint grid study, round 1)" -table {fast setup_rising D fall} -round 1

# constraint grid study round 1, commit e37d434 (with uncommitted changes), written by crimp grid from the study's results
grid constrained {0.70302 1.07634} "round 1 of the constraint grid study at commit e37d434 (with uncommitted changes) found the interpolated table over half its bound at these middles, worst 1.23 of the bound at 0.70302 ns (Constraint grid study, round 1)" -table {typ hold_rising D fall} -round 1
grid related {0.70302} "round 1 of the constraint grid study at commit e37d434 (with uncommitted changes) found the interpolated table over half its bound at these middles, worst 0.73 of the bound at 0.70302 ns (Constraint grid study, round 1)" -table {typ hold_rising D fall} -round 1
grid constrained {0.70302} "round 1 of the constraint grid study at commit e37d434 (with uncommitted changes) found the interpolated table over half its bound at these middles, worst 1.07 of the bound at 0.70302 ns (Constraint grid study, round 1)" -table {typ setup_rising D fall} -round 1
grid related {0.70302 1.07634 1.5741} "round 1 of the constraint grid study at commit e37d434 (with uncommitted changes) found the interpolated table over half its bound at these middles, worst 0.98 of the bound at 0.70302 ns (Constraint grid study, round 1)" -table {typ setup_rising D fall} -round 1
grid related {0.70302} "round 1 of the constraint grid study at commit e37d434 (with uncommitted changes) found the interpolated table over half its bound at these middles, worst 0.50 of the bound at 0.70302 ns (Constraint grid study, round 1)" -table {typ setup_rising D rise} -round 1

# constraint grid study round 1, commit e37d434 (with uncommitted changes), written by crimp grid from the study's results
grid constrained {0.70302 1.07634 1.5741} "round 1 of the constraint grid study at commit e37d434 (with uncommitted changes) found the interpolated table over half its bound at these middles, worst 1.87 of the bound at 0.70302 ns (Constraint grid study, round 1)" -table {slow hold_rising D fall} -round 1
grid related {0.70302 1.07634 1.5741 2.1963} "round 1 of the constraint grid study at commit e37d434 (with uncommitted changes) found the interpolated table over half its bound at these middles, worst 1.53 of the bound at 0.70302 ns (Constraint grid study, round 1)" -table {slow hold_rising D fall} -round 1
grid constrained {0.70302} "round 1 of the constraint grid study at commit e37d434 (with uncommitted changes) found the interpolated table over half its bound at these middles, worst 0.64 of the bound at 0.70302 ns (Constraint grid study, round 1)" -table {slow hold_rising D rise} -round 1
grid related {0.2244} "round 1 of the constraint grid study at commit e37d434 (with uncommitted changes) found the interpolated table over half its bound at these middles, worst 0.60 of the bound at 0.2244 ns (Constraint grid study, round 1)" -table {slow hold_rising D rise} -round 1
grid constrained {0.70302} "round 1 of the constraint grid study at commit e37d434 (with uncommitted changes) found the interpolated table over half its bound at these middles, worst 0.69 of the bound at 0.70302 ns (Constraint grid study, round 1)" -table {slow setup_rising D fall} -round 1
grid related {0.70302 1.07634 1.5741 2.1963} "round 1 of the constraint grid study at commit e37d434 (with uncommitted changes) found the interpolated table over half its bound at these middles, worst 2.03 of the bound at 0.70302 ns (Constraint grid study, round 1)" -table {slow setup_rising D fall} -round 1
grid related {2.1963} "round 1 of the constraint grid study at commit e37d434 (with uncommitted changes) found the interpolated table over half its bound at these middles, worst 0.54 of the bound at 2.1963 ns (Constraint grid study, round 1)" -table {slow setup_rising D rise} -round 1

# constraint grid study round 2, commit f85932d (with uncommitted changes), written by crimp grid from the study's results
grid constrained {0.60969 1.41855} "round 2 of the constraint grid study at commit f85932d (with uncommitted changes) found the interpolated table over half its bound at these middles, worst 0.58 of the bound at 0.60969 ns (Constraint grid study, round 2)" -table {slow hold_rising D fall} -round 2
grid related {0.60969 1.41855} "round 2 of the constraint grid study at commit f85932d (with uncommitted changes) found the interpolated table over half its bound at these middles, worst 0.54 of the bound at 0.60969 ns (Constraint grid study, round 2)" -table {slow setup_rising D fall} -round 2
