# sg13g2_dfrbpq_1
cell sg13g2_dfrbpq_1 flipflop

pin CLK input -clock
pin D input
pin RESET_B input
pin Q output -function IQ

ff IQ IQN -clocked_on CLK -next_state D -clear !RESET_B

# clock to output
arc Q CLK rising_edge non_unate -deck clk_to_q

# reset to output, slowest of both clock levels
arc Q RESET_B clear positive_unate -deck reset -sides {CLK {0 1}}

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
#   sg13g2_dfrbp_1's; the cell has no Q_N stage.
grid constrained {0.0576 0.1818 0.39168 0.88968 1.8852} "the constraint grid study of commit 69aa85c on sg13g2_dfrbp_1, whose master and slave latches this cell shares transistor for transistor, found every interval of both axes of the 6 x 6 grid in error at its middle by more than half the bound, so the middle of each interval is added (Constraint grid study)."
grid related {0.0576 0.1818 0.39168 0.88968 1.8852} "as for the constrained pin's axis (Constraint grid study)."

# added load points, from the delay grid study at typ and slow
grid load {0.0066 0.0122} "the delay grid study at typ and slow found the lowest load interval in error at its middle by more than half the bound in each round, so its middle was added each time: in the first round (commit 3039cf1) 0.001 to 0.0234 pF, worst CLK to Q rise transition 3.8 % high at typ, 2.5074 ns slew and 0.0122 pF; in the second (commit f810048) 0.001 to 0.0122 pF, worst CLK to Q rise transition 3.1 % high at typ, 1.263 ns and 0.0066 pF (Delay grid study, first and second round)."

# constraint grid study round 1, commit f614ea7, written by crimp grid from the study's results
grid constrained {0.1392 0.70302} "round 1 of the constraint grid study at commit f614ea7 found the interpolated table over half its bound at these middles, worst 0.86 of the bound at 0.70302 ns (Constraint grid study, round 1)" -table {fast hold_rising D fall} -round 1
grid constrained {0.70302} "round 1 of the constraint grid study at commit f614ea7 found the interpolated table over half its bound at these middles, worst 0.91 of the bound at 0.70302 ns (Constraint grid study, round 1)" -table {fast setup_rising D fall} -round 1
grid related {0.70302 1.5741} "round 1 of the constraint grid study at commit f614ea7 found the interpolated table over half its bound at these middles, worst 0.65 of the bound at 0.70302 ns (Constraint grid study, round 1)" -table {fast setup_rising D fall} -round 1

# constraint grid study round 1, commit e37d434 (with uncommitted changes), written by crimp grid from the study's results
grid constrained {0.70302 1.07634} "round 1 of the constraint grid study at commit e37d434 (with uncommitted changes) found the interpolated table over half its bound at these middles, worst 1.21 of the bound at 0.70302 ns (Constraint grid study, round 1)" -table {typ hold_rising D fall} -round 1
grid related {0.70302 1.5741} "round 1 of the constraint grid study at commit e37d434 (with uncommitted changes) found the interpolated table over half its bound at these middles, worst 0.71 of the bound at 0.70302 ns (Constraint grid study, round 1)" -table {typ hold_rising D fall} -round 1
grid constrained {0.70302} "round 1 of the constraint grid study at commit e37d434 (with uncommitted changes) found the interpolated table over half its bound at these middles, worst 1.13 of the bound at 0.70302 ns (Constraint grid study, round 1)" -table {typ setup_rising D fall} -round 1
grid related {0.70302 1.07634 1.5741} "round 1 of the constraint grid study at commit e37d434 (with uncommitted changes) found the interpolated table over half its bound at these middles, worst 0.98 of the bound at 0.70302 ns (Constraint grid study, round 1)" -table {typ setup_rising D fall} -round 1

# constraint grid study round 1, commit e37d434 (with uncommitted changes), written by crimp grid from the study's results
grid constrained {0.70302 1.07634 1.5741} "round 1 of the constraint grid study at commit e37d434 (with uncommitted changes) found the interpolated table over half its bound at these middles, worst 1.87 of the bound at 0.70302 ns (Constraint grid study, round 1)" -table {slow hold_rising D fall} -round 1
grid related {0.70302 1.07634 1.5741 2.1963} "round 1 of the constraint grid study at commit e37d434 (with uncommitted changes) found the interpolated table over half its bound at these middles, worst 1.51 of the bound at 0.70302 ns (Constraint grid study, round 1)" -table {slow hold_rising D fall} -round 1
grid constrained {0.70302} "round 1 of the constraint grid study at commit e37d434 (with uncommitted changes) found the interpolated table over half its bound at these middles, worst 0.56 of the bound at 0.70302 ns (Constraint grid study, round 1)" -table {slow hold_rising D rise} -round 1
grid related {0.70302} "round 1 of the constraint grid study at commit e37d434 (with uncommitted changes) found the interpolated table over half its bound at these middles, worst 0.62 of the bound at 0.70302 ns (Constraint grid study, round 1)" -table {slow hold_rising D rise} -round 1
grid constrained {0.70302} "round 1 of the constraint grid study at commit e37d434 (with uncommitted changes) found the interpolated table over half its bound at these middles, worst 0.68 of the bound at 0.70302 ns (Constraint grid study, round 1)" -table {slow setup_rising D fall} -round 1
grid related {0.70302 1.07634 1.5741 2.1963} "round 1 of the constraint grid study at commit e37d434 (with uncommitted changes) found the interpolated table over half its bound at these middles, worst 2.10 of the bound at 0.70302 ns (Constraint grid study, round 1)" -table {slow setup_rising D fall} -round 1

# constraint grid study round 2, commit f85932d (with uncommitted changes), written by crimp grid from the study's results
grid constrained {0.60969 1.41855} "round 2 of the constraint grid study at commit f85932d (with uncommitted changes) found the interpolated table over half its bound at these middles, worst 0.58 of the bound at 0.60969 ns (Constraint grid study, round 2)" -table {slow hold_rising D fall} -round 2
grid related {1.41855} "round 2 of the constraint grid study at commit f85932d (with uncommitted changes) found the interpolated table over half its bound at these middles, worst 0.52 of the bound at 1.41855 ns (Constraint grid study, round 2)" -table {slow setup_rising D fall} -round 2
