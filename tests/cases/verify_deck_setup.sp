* sg13g2_dfrbp_1 setup at typ, one D edge before the rising CLK edge

.lib cornerMOSlv.lib mos_tt
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.temp 25

.param vdd=1.2
.param dramp=@DRAMP@ cramp=@CRAMP@ setup=@SETUP@
.param dnew=@DNEW@ dold={1 - dnew}
.param sharp=30p

* place the reset release, the first CLK edge and the measured edges
.param trelease=0.2n
.param tfirst=1.5n
.param tlow=2.5n
.param tclk={3.5n + cramp/2 + dramp/2 + max(setup, 0)}
.param tdata={tclk - setup}
.param tstop={tclk + cramp/2 + 3n}

* Open the excursion window 5 % of VDD from the new rail, inside the 10 %
* bound, so the level at the window's start cannot trip the bound itself.
.param q_level={0.05*vdd + 0.9*vdd*dnew}
.param qn_level={0.95*vdd - 0.9*vdd*dnew}
.csparam tstop={tstop}
.csparam twindow={tclk - cramp/2 - 1p}
.csparam tend={tstop - 1p}
.csparam q_level={q_level}
.csparam qn_level={qn_level}

X1 q qn clk d reset_b vdd vss sg13g2_dfrbp_1
CQ q 0 0.01p
CQN qn 0 0.01p

VDD vdd 0 {vdd}
VSS vss 0 0
VRESET reset_b 0 PWL(0 0 {trelease} 0 {trelease + sharp} {vdd})

* first edge stores D's old level, so Q starts opposite to the captured one
VCLK clk 0 PWL(0 0
+ {tfirst - sharp/2} 0 {tfirst + sharp/2} {vdd}
+ {tlow - sharp/2} {vdd} {tlow + sharp/2} 0
+ {tclk - cramp/2} 0 {tclk + cramp/2} {vdd})
VD d 0 PWL(0 {dold*vdd} {tdata - dramp/2} {dold*vdd} {tdata + dramp/2} {dnew*vdd})

.control
option num_threads=1
tran 20p $&tstop
let reached = time[length(time) - 1]
echo "stop $&tstop"
echo "reached $&reached"

* offset and slews as applied
meas tran clock_mid when v(clk)=0.6 rise=2
meas tran data_mid when v(d)=0.6 cross=1
let offset = clock_mid - data_mid
meas tran data_slew trig v(d) val=0.24 cross=1 targ v(d) val=0.96 cross=1
meas tran clock_slew trig v(clk) val=0.24 rise=2 targ v(clk) val=0.96 rise=2
print offset data_slew clock_slew

* clock to output, zero where the output never crossed
let q_delay = 0
let qn_delay = 0
meas tran q_delay trig v(clk) val=0.6 rise=2 targ v(q) val=0.6 td=$&twindow @QEDGE@=1
meas tran qn_delay trig v(clk) val=0.6 rise=2 targ v(qn) val=0.6 td=$&twindow @QNEDGE@=1
print q_delay qn_delay

* end levels
meas tran q_end find v(q) at=$&tend
meas tran qn_end find v(qn) at=$&tend
print q_end qn_end

* lowest and highest level once near the new rail
let q_near = 0
let qn_near = 0
meas tran q_near when v(q)=$&q_level td=$&twindow @QEDGE@=1
meas tran qn_near when v(qn)=$&qn_level td=$&twindow @QNEDGE@=1
if q_near > 0
  meas tran q_low min v(q) from=$&q_near to=$&tend
  meas tran q_high max v(q) from=$&q_near to=$&tend
  print q_low q_high
end
if qn_near > 0
  meas tran qn_low min v(qn) from=$&qn_near to=$&tend
  meas tran qn_high max v(qn) from=$&qn_near to=$&tend
  print qn_low qn_high
end
.endc

.end
