* sg13g2_dfrbp_1 setup recheck, one D edge before the rising CLK edge

.lib cornerMOSlv.lib @SECTION@
.include sg13g2_stdcell.spice
.temp @TEMP@

.param vdd=@VDD@
.param dramp=@DRAMP@ cramp=@CRAMP@
.param setup=@OFFSET@ dnew=@DNEW@
.param dold={1 - dnew}

* place the reset release, preload edge, CLK fall and measured edge
.param trelease=0.5n
.param tpre={trelease + 0.5n + cramp/2}
.param tlow={tpre + cramp + 0.5n}
.param tclk={tpre + 2*cramp + 2*dramp + 4n}
.param tdata={tclk - setup}
.param tstop={tclk + cramp/2 + 2n}
.csparam tstop={tstop}

* load both outputs with the constraint load
X1 q qn clk d resetb vdd 0 sg13g2_dfrbp_1
CQ q 0 @LOAD@p
CQN qn 0 @LOAD@p

VDD vdd 0 {vdd}
VRESET resetb 0 PWL(0 0 {trelease} 0 {trelease + 50p} {vdd})
VCLK clk 0 PWL(0 0
+ {tpre - cramp/2} 0 {tpre + cramp/2} {vdd}
+ {tlow - cramp/2} {vdd} {tlow + cramp/2} 0
+ {tclk - cramp/2} 0 {tclk + cramp/2} {vdd})

* hold the old value through the preload edge, then move to the new one
VD d 0 PWL(0 {dold*vdd} {tdata - dramp/2} {dold*vdd} {tdata + dramp/2} {dnew*vdd})

.control
option num_threads=1
tran 10p $&tstop
let reached = time[length(time) - 1]
echo "stop $&tstop"
echo "reached $&reached"
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata recheck.dat v(clk) v(d) v(q) v(qn)
.endc

.end
