sg13g2_sdfbbp_1 release of RESET_B and SET_B at typ

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.lib cornerMOSlv.lib mos_tt
.temp 25

.param vdd=1.2 slew=0.0966n load=0.0234p
.param ramp={slew/0.6}

vdd vdd 0 {vdd}
vss vss 0 0

* both pins asserted until 5 ns, then released 5 ns apart
vfirst first 0 pwl(0 0 5n 0 {5n+ramp} {vdd})
vsecond second 0 pwl(0 0 10n 0 {10n+ramp} {vdd})

* SET_B released first
xset qs qns 0 0 second 0 0 first vdd vss sg13g2_sdfbbp_1
cset qs 0 {load}

* RESET_B released first
xreset qr qnr 0 0 first 0 0 second vdd vss sg13g2_sdfbbp_1
creset qr 0 {load}

.control
option num_threads=1
tran 1p 15n
let stop = time[length(time)-1]

* measure Q in each phase and the release delay
meas tran set_first_q_held find v(qs) at=4.9n
meas tran set_first_q_mid find v(qs) at=9.9n
meas tran set_first_q_end find v(qs) at=14.9n
meas tran set_first_delay trig v(first) val=0.6 rise=1 targ v(qs) val=0.6 fall=1
meas tran reset_first_q_held find v(qr) at=4.9n
meas tran reset_first_q_mid find v(qr) at=9.9n
meas tran reset_first_q_end find v(qr) at=14.9n
print stop
.endc
.end
