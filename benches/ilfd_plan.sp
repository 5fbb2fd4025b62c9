* @TITLE@
* Filled by benches/ilfd.py (a window end's plan). The injecting VCO (Xv) on its own band code
* and a VCTRL stepped and ramped through each band's relock, pushes, chirps and return; a replica
* VCO (Xr) on the divider's code at the window end's VCTRL, whose starvers' gate lines bias the
* divider as in hutil_top; the divider (Xd) injected by Xv, driving the MMD's clock input and the
* output buffer into the clock tree's load.
.include @HEADER@
.include @NETLIST@
@KIT@
Vdd vdd 0 {vdd}
* en: low until 24 ps, then high through a kit inverter (20 ps source edge)
Ven ein 0 pwl(0 {vdd} 23.7p {vdd} 43.9p 0)
Xen ein vdd 0 en INVx2_ASAP7_75t_R
* band bits: kit inverters driven by piecewise-linear inputs (input = not bit), the injecting
* VCO's (bv) and the replica's and divider's (bd)
@BITS@
Xv0 bvi0 vdd 0 bv0 INVx2_ASAP7_75t_R
Xv1 bvi1 vdd 0 bv1 INVx2_ASAP7_75t_R
Xv2 bvi2 vdd 0 bv2 INVx2_ASAP7_75t_R
Xv3 bvi3 vdd 0 bv3 INVx2_ASAP7_75t_R
Xv4 bvi4 vdd 0 bv4 INVx2_ASAP7_75t_R
Xd0 bdi0 vdd 0 bd0 INVx2_ASAP7_75t_R
Xd1 bdi1 vdd 0 bd1 INVx2_ASAP7_75t_R
Xd2 bdi2 vdd 0 bd2 INVx2_ASAP7_75t_R
Xd3 bdi3 vdd 0 bd3 INVx2_ASAP7_75t_R
Xd4 bdi4 vdd 0 bd4 INVx2_ASAP7_75t_R
* VCTRL of the injecting VCO (the plan) and of the replica (the window end), through 100 ohm
Vcv vcvs 0 @VCTRL@
Rcv vcvs vcv 100
Vcr vcrs 0 @VW@
Rcr vcrs vcr 100
Xv vdd 0 en vcv bv0 bv1 bv2 bv3 bv4 vout vbpv vbnv hutil_vco
Xr vdd 0 en vcr bd0 bd1 bd2 bd3 bd4 rout vbp vbn hutil_vco
Xd vdd 0 en vout vbp vbn bd0 bd1 bd2 bd3 bd4 dout hutil_ilfd
* the MMD's load on the divider's output, as in hutil_top: its clock input, cut from the drawn
* hutil_mmd with the lines' draws (the inverter Xck1 on its clk pin, the clock driver Nnck/Npck
* that it drives, and the wire loads of ckb and ck). The rest of the MMD lies behind that driver,
* four inverting stages from the divider's ring, and is not simulated (see benches/ilfd.py)
@MMD_INPUT@
Xm vdd 0 dout hutil_mmd_clock_input
* the output buffer into the clock tree: 50 ohm, 2 x 50 fF pi to a 10 fF root buffer input
Xo vdd 0 dout ck hutil_outbuf
Rl ck pi {rscale*50}
Cp1 ck 0 {cscale*50f}
Cp2 pi 0 {cscale*50f}
Cr pi 0 10f
* wire loads on every net between the blocks and drivers
Cwvout vout 0 {cwire}
Cwdout dout 0 {cwire}
Cwvbp vbp 0 {cwire}
Cwvbn vbn 0 {cwire}
Cwvbpv vbpv 0 {cwire}
Cwvbnv vbnv 0 {cwire}
Cwrout rout 0 {cwire}
Cwck ck 0 {cwire}
Cwen en 0 {cwire}
Cwbv0 bv0 0 {cwire}
Cwbv1 bv1 0 {cwire}
Cwbv2 bv2 0 {cwire}
Cwbv3 bv3 0 {cwire}
Cwbv4 bv4 0 {cwire}
Cwbd0 bd0 0 {cwire}
Cwbd1 bd1 0 {cwire}
Cwbd2 bd2 0 {cwire}
Cwbd3 bd3 0 {cwire}
Cwbd4 bd4 0 {cwire}
.options method=trap
.control
tran 1p @TSTOP@ 0 @TMAX@ uic
wrdata @DATA@ v(vout) v(dout) v(rout)
rusage tranpoints traniter
echo HUTIL_END
.endc
.end
