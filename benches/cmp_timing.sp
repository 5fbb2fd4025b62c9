* hutil_cmp decision time, decisions at the window's ends, kickback and power: @TITLE@
* Filled by benches/cmp.py. Nominal devices, the corner's temperature.
@INCLUDES@
@KIT@
* supplies: the comparator's, and the bench drivers'; every node starts at 0 V (uic) and the
* supplies rise before the first clk edge
vip vdd_ip 0 pwl(0 0 @RAMP@ {vdd})
vdrv vdd 0 pwl(0 0 @RAMP@ {vdd})
* clock at @PERIOD@ s: a source with @EDGE@ edges through two kit inverters; vmc reads the
* charge into the clk pin
vck cks 0 pulse(0 {vdd} @T0@ @EDGE@ @EDGE@ @HIGH@ @PERIOD@)
xck1 0 vdd cks ckb INVx2_ASAP7_75t_R
xck2 0 vdd ckb ckd INVx2_ASAP7_75t_R
cwck ckb 0 {cwire}
vmc ckd clk 0
cwc clk 0 {cwire}
* inputs: each driving node is a level through @RSRC@ ohm; vmp and vmn read the charge the
* comparator draws through it
vlp sp 0 pwl(@VP@)
vln sn 0 pwl(@VN@)
vmp sp spm 0
vmn sn snm 0
rp spm inp @RSRC@
rn snm inn @RSRC@
X1 vdd_ip 0 clk inp inn out hutil_cmp
* time steps: breakpoints alone, on a node of their own, every @BKGAP@ s around each clk edge
* and level change hold the step there to about a third of that (longer steps stopped ngspice
* at the kit inverters' extracted nodes and in the decisions); between them the quiet stretches
* run at the deck's maximum step
vbk bk 0 pwl(@BREAKS@)
rbk bk 0 1k
* out's load: a kit inverter and its wire
xo 0 vdd out ol INVx2_ASAP7_75t_R
cwo ol 0 {cwire}
.options method=trap rshunt=1e10@OPTIONS@
.control
save @SAVE@
tran 1p @TSTOP@ 0 @STEP@ uic
wrdata @DATA@ @SAVE@
echo HUTIL_END
.endc
.end
