* hutil_cmp offset under mismatch: @TITLE@
* Filled by benches/cmp.py: its fields, and the die block repeated once a seed.
@INCLUDES@
@KIT@
* supplies: the comparators', and the bench drivers'; every node starts at 0 V (uic: the eight
* drawn dies' operating point fails at -40 C) and the supplies rise before the first clk edge
vip vdd_ip 0 pwl(0 0 @RAMP@ {vdd})
vdrv vdd 0 pwl(0 0 @RAMP@ {vdd})
* clock: a source with @EDGE@ edges into a kit inverter, which drives one kit inverter a die, so
* that every clk pin sees a real inverter's edge; clk rises with the source
vck cks 0 pulse(0 {vdd} @T0@ @EDGE@ @EDGE@ @HIGH@ @PERIOD@)
xck 0 vdd cks ckb INVx2_ASAP7_75t_R
cwck ckb 0 {cwire}
* the mid-supply level the inputs sit about
vcm cm 0 {vdd/2}
* servo: in each clock-low half the gate's unit pulse (area @TG@ s) moves each die's vd by
* +-step, up after a decision out = 0 (inp below its switching point), down after out = 1;
* step halves from decision to decision (a successive approximation)
vstep step 0 pwl(@STEPS@)
vgate gate 0 pulse(0 1 @TG0@ @EDGE@ @EDGE@ @GW@ @PERIOD@)
@DRAWN@
*@DIE begin
* die @S@: drawn copy, its clock inverter, a kit inverter on out, inputs from its vd through
* @RSRC@ ohm each (the driving node)
xck@S@ 0 vdd ckb clk@S@ INVx2_ASAP7_75t_R
cwc@S@ clk@S@ 0 {cwire}
X@S@ vdd_ip 0 clk@S@ inp@S@ inn@S@ out@S@ hutil_cmp_s@S@
xo@S@ 0 vdd out@S@ ol@S@ INVx2_ASAP7_75t_R
cwo@S@ ol@S@ 0 {cwire}
cvd@S@ vd@S@ 0 1p
bvd@S@ 0 vd@S@ i=1p*v(step)*v(gate)*tanh(100*(v(ol@S@)-{vdd/2}))/@TG@
bp@S@ sp@S@ 0 v=v(cm)+v(vd@S@)/2
bn@S@ sn@S@ 0 v=v(cm)-v(vd@S@)/2
rp@S@ sp@S@ inp@S@ @RSRC@
rn@S@ sn@S@ inn@S@ @RSRC@
*@DIE end
.options method=trap rshunt=1e10@OPTIONS@
.control
save @SAVE@
tran 1p @TSTOP@ 0 @STEP@ uic
wrdata @DATA@ @SAVE@
echo HUTIL_END
.endc
.end
