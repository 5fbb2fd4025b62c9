* hutil_cp's calibration with the logic and the comparator in the loop: @TITLE@
* Filled by benches/cp_cal_tr.py. hutil_bias, hutil_cp and hutil_cmp on transistors, wired as
* hutil_top wires them; hutil_cpcal (rtl/hutil_cpcal.sv in tb/hutil_cpcal_cosim.sv) by d_cosim
* under Icarus, clocked by REF, driving the pump's cal0..cal5 and calen and the comparator's clk
* through kit inverters and reading icmp through a kit inverter's input.
@INCLUDES@
@KIT@
@CELLS@
* supplies: the IP's blocks on vip, the drivers and the logic's output stage on vdrv
vip vdd_ip 0 {vdd}
vdrv vdd 0 {vdd}
* static levels: one kit inverter for the pins at 1, one for those at 0
xhi 0 vdd 0 sthi INVx2_ASAP7_75t_R
xlo 0 vdd vdd stlo INVx2_ASAP7_75t_R
* REF: 250 MHz with 20 ps source edges through two kit inverters (a real source impedance)
vrefs refs 0 pulse(0 {vdd} @REF_TD@ 20p 20p @REF_HIGH@ @REF_PERIOD@)
xr1 0 vdd refs refn INVx2_ASAP7_75t_R
xr2 0 vdd refn ref INVx2_ASAP7_75t_R
cwr refn 0 {cwire}
cwref ref 0 {cwire}
*
* ---------------- the blocks, as in hutil_top ----------------
* bias enabled; the pump in hold (SEARCH), fast gear off, trim code 4 (trim2), the PFD's outputs
* at rest (up and dn low, as the PFD holds them in reset); cal0..cal5 and calen from the logic
Xbias vdd_ip 0 sthi vbn vbp vmid @BIAS@
* pump ports: vdd vss up upb dn dnb hold fast trim0 trim1 trim2 cal0..cal5 calen vbn vbp vmid out csense cref
Xcp vdd_ip 0 stlo sthi stlo sthi sthi stlo stlo stlo sthi cal0 cal1 cal2 cal3 cal4 cal5 calen
+ vbn vbp vmid cpout csense cref @CP@
* the comparator: inp cref, inn csense, so that icmp = 1 when the current is too large
* comparator ports: vdd vss clk inp inn out
Xcmp vdd_ip 0 calclk cref csense icmp @CMP@
* out: held at vmid by the pump's hold buffer; 2 pF for the filter's input, as the pump's
* calibration and mismatch decks take it
cout cpout 0 {cscale*2p}
* hutil_top's wire loads on the nets between these blocks
cwvbn vbn 0 {cwire}
cwvbp vbp 0 {cwire}
cwvmid vmid 0 {cwire}
cwcp cpout 0 {cwire}
cwcs csense 0 {cwire}
cwcr cref 0 {cwire}
cwcclk calclk 0 {cwire}
cwicmp icmp 0 {cwire}
*
* ---------------- the logic: hutil_cpcal by d_cosim ----------------
* REF into the logic: its clock-pin gate (a kit inverter, REF's load), then the bridge; icmp into
* the synchroniser's first flop: its input gate (a kit inverter, icmp's load), then the bridge;
* both inversions undone in the digital domain (~)
xlck 0 vdd ref lckn INVx1_ASAP7_75t_R
cwlck lckn 0 {cwire}
xlcm 0 vdd icmp icmpn INVx1_ASAP7_75t_R
cwlcm icmpn 0 {cwire}
* the bench's stimulus of the logic's reset and of the sequencer's two signals to hutil_cpcal
* (inside the logic, no pins), as a cold start gives them, each changing at a REF falling edge:
* rst_n released at @T_RST@, start_take (START taken) high for the REF cycle from @T_START@, and
* search (SEARCH) high from @T_SEARCH@ to the end. In the product PRECHARGE's 96 REF cycles lie
* between the two, with hold high and calen low: the deck starts at that state's operating point
* (every node settled) and gives PRECHARGE one REF cycle.
vrst rsts 0 pwl(0 0 @T_RST@ 0 @T_RST_E@ {vdd})
vstart starts 0 pwl(0 0 @T_START@ 0 @T_START_E@ {vdd} @T_START_F@ {vdd} @T_START_FE@ 0)
vsearch searchs 0 pwl(0 0 @T_SEARCH@ 0 @T_SEARCH_E@ {vdd})
alink_adc [lckn icmpn rsts starts searchs] [lclkn licmpn lrst_n lstart lsearch] link_adc
.model link_adc adc_bridge in_low=@VTH@ in_high=@VTH@ rise_delay=1p fall_delay=1p   $ half supply, 1 ps
* d_in [clk rst_n start_take search icmp], d_out [busy fail cal_clk cal_en icp_cal5..0], each
* output XOR its reset value (tb/hutil_cpcal_cosim.sv, most significant bit first): licp3x and
* licp2x are icp_cal[3] and [2]'s complements, so that the operating point, before the logic's
* first evaluation, sees the reset state (code 12, calen and clk low)
acpcal [~lclkn lrst_n lstart lsearch ~licmpn]
+ [lbusy lfail lcal_clk lcal_en licp5 licp4 licp3x licp2x licp1 licp0] cpcal_cosim
.model cpcal_cosim d_cosim simulation="ivlng" sim_args=["@VVP@"] delay=@T_LOGIC@   $ the logic's clock-to-output
* the logic's output stage: a dac bridge (a kit gate's edge) into one kit INVx2 a pin; the
* inversion is taken before the bridge (~; licp3x and licp2x are already complements), and the
* kit inverter gives it back
alink_dac [~licp0 ~licp1 licp2x licp3x ~licp4 ~licp5 ~lcal_en ~lcal_clk]
+ [la0 la1 la2 la3 la4 la5 laen laclk] link_dac
.model link_dac dac_bridge out_low=0 out_high=@VDD@ out_undef=@VTH@ t_rise=15p t_fall=15p   $ a kit gate's edge
xo0 0 vdd la0 cal0 INVx2_ASAP7_75t_R
xo1 0 vdd la1 cal1 INVx2_ASAP7_75t_R
xo2 0 vdd la2 cal2 INVx2_ASAP7_75t_R
xo3 0 vdd la3 cal3 INVx2_ASAP7_75t_R
xo4 0 vdd la4 cal4 INVx2_ASAP7_75t_R
xo5 0 vdd la5 cal5 INVx2_ASAP7_75t_R
xoen 0 vdd laen calen INVx2_ASAP7_75t_R
xoclk 0 vdd laclk calclk INVx2_ASAP7_75t_R
cwc0 cal0 0 {cwire}
cwc1 cal1 0 {cwire}
cwc2 cal2 0 {cwire}
cwc3 cal3 0 {cwire}
cwc4 cal4 0 {cwire}
cwc5 cal5 0 {cwire}
cwcen calen 0 {cwire}
cwa0 la0 0 {cwire}
cwa1 la1 0 {cwire}
cwa2 la2 0 {cwire}
cwa3 la3 0 {cwire}
cwa4 la4 0 {cwire}
cwa5 la5 0 {cwire}
cwaen laen 0 {cwire}
cwaclk laclk 0 {cwire}
*
* start: the comparator (clk low) precharged, op, on, dp and dn at vdd, its SR latch holding
* icmp = 0 (its two states are equally valid: the operating point needs one chosen)
.ic v(xcmp.q)=0 v(xcmp.qb)=@VDD@ v(xcmp.op)=@VDD@ v(xcmp.on)=@VDD@ v(xcmp.dp)=@VDD@ v(xcmp.dn)=@VDD@
* Gear's method as in the pump's calibration deck (the static-level kit inverter's extracted node
* stopped trapezoidal runs at calen's and the codes' edges on drawn dies at ff, -40 C), and a
* charge tolerance of 1e-16 C: at ngspice's 1e-14 C, above any node's charge here, this deck
* stopped at calen's first edge (xhi.n_m0_d) under Gear's method too; KLU, about 10 % faster here than
* ngspice's default solver
.options method=gear klu chgtol=1e-16 rshunt=1e10
.control
* ngspice holds trtol at 1 in a deck with XSPICE devices: back to its default of 7, as the
* project's other transistor decks run
set xtrtol=7
save csense cref calclk icmp
tran 1p @TSTOP@ 0 @STEP@@UIC@
wrdata @DATA@ v(csense) v(cref) v(calclk) v(icmp)
eprvcd lclkn lrst_n lsearch lbusy lfail lcal_clk lcal_en licp0 licp1 licp2x licp3x licp4 licp5 licmpn > @VCD@
echo HUTIL_END
.endc
.end
