* @TITLE@
* Filled by benches/ilfd.py (scan): the drawn die's VCO alone, its outputs carrying only their
* wire loads, on each candidate band at mid-window, then one band over its VCTRL law's levels.
.include @HEADER@
.include @NETLIST@
@KIT@
Vdd vdd 0 {vdd}
* en: low until 24 ps, then high through a kit inverter (20 ps source edge)
Ven ein 0 pwl(0 {vdd} 23.7p {vdd} 43.9p 0)
Xen ein vdd 0 en INVx2_ASAP7_75t_R
* the band bits: kit inverters driven by piecewise-linear inputs (input = not bit)
@BITS@
Xb0 bi0 vdd 0 b0 INVx2_ASAP7_75t_R
Xb1 bi1 vdd 0 b1 INVx2_ASAP7_75t_R
Xb2 bi2 vdd 0 b2 INVx2_ASAP7_75t_R
Xb3 bi3 vdd 0 b3 INVx2_ASAP7_75t_R
Xb4 bi4 vdd 0 b4 INVx2_ASAP7_75t_R
* VCTRL: mid-window, then the law's levels, through 100 ohm
Vc vcs 0 @VCTRL@
Rc vcs vc 100
Xv vdd 0 en vc b0 b1 b2 b3 b4 vout vbp vbn hutil_vco
* wire loads on every net between the blocks and drivers
Cwo vout 0 {cwire}
Cwp vbp 0 {cwire}
Cwn vbn 0 {cwire}
Cwe en 0 {cwire}
Cwb0 b0 0 {cwire}
Cwb1 b1 0 {cwire}
Cwb2 b2 0 {cwire}
Cwb3 b3 0 {cwire}
Cwb4 b4 0 {cwire}
.options method=trap
.control
tran 1p @TSTOP@ 0 @TMAX@ uic
wrdata @DATA@ v(vout)
echo HUTIL_END
.endc
.end
