sg13g2_mux2_1 S to X side states at fast

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.lib cornerMOSlv.lib mos_ff
.temp -40

.param vdd=1.32 slew=0.0966n load=0.0234p
.param ramp={slew/0.6}

vdd vdd 0 {vdd}
vss vss 0 0

* S rises at 1 ns and falls at 4 ns
vs s 0 pwl(0 0 1n 0 {1n+ramp} {vdd} 4n {vdd} {4n+ramp} 0)

* side state A0=0 A1=1
xpass out_pass 0 vdd s vdd vss sg13g2_mux2_1
cpass out_pass 0 {load}

* side state A0=1 A1=0
xswap out_swap vdd 0 s vdd vss sg13g2_mux2_1
cswap out_swap 0 {load}

.control
option num_threads=1
tran 1p 7n
let stop = time[length(time)-1]

* measure 50 % delays per side state
meas tran rise_s_rise trig v(s) val=0.66 rise=1 targ v(out_pass) val=0.66 rise=1
meas tran fall_s_fall trig v(s) val=0.66 fall=1 targ v(out_pass) val=0.66 fall=1
meas tran fall_s_rise trig v(s) val=0.66 rise=1 targ v(out_swap) val=0.66 fall=1
meas tran rise_s_fall trig v(s) val=0.66 fall=1 targ v(out_swap) val=0.66 rise=1
print stop
.endc
.end
