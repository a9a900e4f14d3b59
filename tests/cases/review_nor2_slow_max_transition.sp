sg13g2_nor2_1 output rise transition at slow

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.lib cornerMOSlv.lib mos_ss
.temp 125

.param vdd=0.9 slew=2.5074n
.param ramp={slew/0.6}

vdd vdd 0 {vdd}
vss vss 0 0

* falling input at the last slew index
vin in 0 pwl(0 {vdd} 1n {vdd} {1n+ramp} 0)

* A falls with B low
xa300 ya300 in 0 vdd vss sg13g2_nor2_1
ca300 ya300 0 0.3p
xa129 ya129 in 0 vdd vss sg13g2_nor2_1
ca129 ya129 0 0.129p
xa131 ya131 in 0 vdd vss sg13g2_nor2_1
ca131 ya131 0 0.131p

* B falls with A low
xb300 yb300 0 in vdd vss sg13g2_nor2_1
cb300 yb300 0 0.3p
xb129 yb129 0 in vdd vss sg13g2_nor2_1
cb129 yb129 0 0.129p
xb131 yb131 0 in vdd vss sg13g2_nor2_1
cb131 yb131 0 0.131p

* A and B fall together
xab300 yab300 in in vdd vss sg13g2_nor2_1
cab300 yab300 0 0.3p
xab129 yab129 in in vdd vss sg13g2_nor2_1
cab129 yab129 0 0.129p
xab131 yab131 in in vdd vss sg13g2_nor2_1
cab131 yab131 0 0.131p

.control
option num_threads=1
tran 10p 40n
let stop = time[length(time)-1]

* measure 20-80 % rise times
foreach out ya300 ya129 ya131 yb300 yb129 yb131 yab300 yab129 yab131
  meas tran rise_$out trig v($out) val=0.18 rise=1 targ v($out) val=0.72 rise=1
end
print stop
.endc
.end
