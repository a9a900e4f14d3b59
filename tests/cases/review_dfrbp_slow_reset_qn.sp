sg13g2_dfrbp_1 Q_N rise from RESET_B at slow

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.lib cornerMOSlv.lib mos_ss
.temp 125

.param vdd=0.9 slew=2.5074n clkslew=0.0966n
.param ramp={slew/0.6} clkramp={clkslew/0.6}

vdd vdd 0 {vdd}
vss vss 0 0

* capture a 1 at 2 ns, then assert RESET_B at the last slew index
vclk clk 0 pwl(0 0 2n 0 {2n+clkramp} {vdd})
vrb rb 0 pwl(0 {vdd} 20n {vdd} {20n+ramp} 0)

* load on Q_N only
x300 q300 qn300 clk vdd rb vdd vss sg13g2_dfrbp_1
c300 qn300 0 0.3p
x268 q268 qn268 clk vdd rb vdd vss sg13g2_dfrbp_1
c268 qn268 0 0.268p
x271 q271 qn271 clk vdd rb vdd vss sg13g2_dfrbp_1
c271 qn271 0 0.271p

.control
option num_threads=1
tran 10p 40n
let stop = time[length(time)-1]

* check the captured state and measure 20-80 % rise times
foreach load 300 268 271
  meas tran q_before_$load find v(q$load) at=19n
  meas tran rise_qn$load trig v(qn$load) val=0.18 rise=1 targ v(qn$load) val=0.72 rise=1
end
print stop
.endc
.end
