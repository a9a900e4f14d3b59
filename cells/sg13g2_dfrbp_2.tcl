# sg13g2_dfrbp_2
cell sg13g2_dfrbp_2 flipflop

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

# added constraint points, as for sg13g2_dfrbp_1
#   The master and slave latches are drawn with the same transistors as
#   sg13g2_dfrbp_1's; only the output stages are wider.
grid constrained {0.0576 0.1818 0.39168 0.88968 1.8852} "the constraint grid study of commit 69aa85c on sg13g2_dfrbp_1, whose master and slave latches this cell shares transistor for transistor, found every interval of both axes of the 6 x 6 grid in error at its middle by more than half the bound, so the middle of each interval is added (Constraint grid study)."
grid related {0.0576 0.1818 0.39168 0.88968 1.8852} "as for the constrained pin's axis (Constraint grid study)."

# added load points, from the delay grid study at typ and slow
grid load {0.006725 0.01245 0.0239} "the delay grid study at typ and slow found the lowest load interval in error at its middle by more than half the bound in each round, so its middle was added each time: in the first round (commit 3039cf1) 0.001 to 0.0468 pF, worst CLK to Q_N fall transition 8.0 % low at 0.3294 ns slew and 0.0239 pF; in the second (commit f810048) 0.001 to 0.0239 pF, worst CLK to Q_N fall transition 6.2 % low at 0.6408 ns and 0.01245 pF; in the third (commit 9cbe41a) 0.001 to 0.01245 pF, worst RESET_B to Q_N rise transition 4.4 % low at 0.174 ns and 0.006725 pF (Delay grid study, first to third round)."

# constraint grid study round 1, commit f614ea7, written by crimp grid from the study's results
grid constrained {0.1392 0.70302} "round 1 of the constraint grid study at commit f614ea7 found the interpolated table over half its bound at these middles, worst 0.86 of the bound at 0.70302 ns (Constraint grid study, round 1)" -table {fast hold_rising D fall} -round 1
grid constrained {0.70302} "round 1 of the constraint grid study at commit f614ea7 found the interpolated table over half its bound at these middles, worst 1.01 of the bound at 0.70302 ns (Constraint grid study, round 1)" -table {fast setup_rising D fall} -round 1
grid related {0.70302} "round 1 of the constraint grid study at commit f614ea7 found the interpolated table over half its bound at these middles, worst 0.71 of the bound at 0.70302 ns (Constraint grid study, round 1)" -table {fast setup_rising D fall} -round 1

# constraint grid study round 1, commit e37d434 (with uncommitted changes), written by crimp grid from the study's results
grid constrained {0.70302 1.07634} "round 1 of the constraint grid study at commit e37d434 (with uncommitted changes) found the interpolated table over half its bound at these middles, worst 1.22 of the bound at 0.70302 ns (Constraint grid study, round 1)" -table {typ hold_rising D fall} -round 1
grid related {0.70302} "round 1 of the constraint grid study at commit e37d434 (with uncommitted changes) found the interpolated table over half its bound at these middles, worst 0.73 of the bound at 0.70302 ns (Constraint grid study, round 1)" -table {typ hold_rising D fall} -round 1
grid constrained {0.70302} "round 1 of the constraint grid study at commit e37d434 (with uncommitted changes) found the interpolated table over half its bound at these middles, worst 1.06 of the bound at 0.70302 ns (Constraint grid study, round 1)" -table {typ setup_rising D fall} -round 1
grid related {0.70302 1.07634 1.5741} "round 1 of the constraint grid study at commit e37d434 (with uncommitted changes) found the interpolated table over half its bound at these middles, worst 0.97 of the bound at 0.70302 ns (Constraint grid study, round 1)" -table {typ setup_rising D fall} -round 1
grid related {0.70302} "round 1 of the constraint grid study at commit e37d434 (with uncommitted changes) found the interpolated table over half its bound at these middles, worst 0.53 of the bound at 0.70302 ns (Constraint grid study, round 1)" -table {typ setup_rising D rise} -round 1

# constraint grid study round 1, commit e37d434 (with uncommitted changes), written by crimp grid from the study's results
grid constrained {0.70302 1.07634 1.5741} "round 1 of the constraint grid study at commit e37d434 (with uncommitted changes) found the interpolated table over half its bound at these middles, worst 1.88 of the bound at 0.70302 ns (Constraint grid study, round 1)" -table {slow hold_rising D fall} -round 1
grid related {0.70302 1.07634 1.5741 2.1963} "round 1 of the constraint grid study at commit e37d434 (with uncommitted changes) found the interpolated table over half its bound at these middles, worst 1.52 of the bound at 0.70302 ns (Constraint grid study, round 1)" -table {slow hold_rising D fall} -round 1
grid constrained {0.70302} "round 1 of the constraint grid study at commit e37d434 (with uncommitted changes) found the interpolated table over half its bound at these middles, worst 0.68 of the bound at 0.70302 ns (Constraint grid study, round 1)" -table {slow hold_rising D rise} -round 1
grid related {0.2244} "round 1 of the constraint grid study at commit e37d434 (with uncommitted changes) found the interpolated table over half its bound at these middles, worst 0.78 of the bound at 0.2244 ns (Constraint grid study, round 1)" -table {slow hold_rising D rise} -round 1
grid constrained {0.70302} "round 1 of the constraint grid study at commit e37d434 (with uncommitted changes) found the interpolated table over half its bound at these middles, worst 0.69 of the bound at 0.70302 ns (Constraint grid study, round 1)" -table {slow setup_rising D fall} -round 1
grid related {0.70302 1.07634 1.5741 2.1963} "round 1 of the constraint grid study at commit e37d434 (with uncommitted changes) found the interpolated table over half its bound at these middles, worst 2.18 of the bound at 0.70302 ns (Constraint grid study, round 1)" -table {slow setup_rising D fall} -round 1
grid related {2.1963} "round 1 of the constraint grid study at commit e37d434 (with uncommitted changes) found the interpolated table over half its bound at these middles, worst 0.52 of the bound at 2.1963 ns (Constraint grid study, round 1)" -table {slow setup_rising D rise} -round 1

# constraint grid study round 2, commit f85932d (with uncommitted changes), written by crimp grid from the study's results
grid constrained {0.60969 1.41855} "round 2 of the constraint grid study at commit f85932d (with uncommitted changes) found the interpolated table over half its bound at these middles, worst 0.58 of the bound at 0.60969 ns (Constraint grid study, round 2)" -table {slow hold_rising D fall} -round 2
grid related {0.60969 1.41855} "round 2 of the constraint grid study at commit f85932d (with uncommitted changes) found the interpolated table over half its bound at these middles, worst 0.56 of the bound at 0.60969 ns (Constraint grid study, round 2)" -table {slow setup_rising D fall} -round 2
