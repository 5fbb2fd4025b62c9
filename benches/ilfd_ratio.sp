* hutil_ilfd free-running ratio, band @BAND@, vctrl @VCTRL_TEXT@
* Filled by benches/ilfd_ratio.py: the VCO and the divider on one DC VCTRL and band code, the
* divider's injection off (inj low) and its starvers on the VCO's gate lines as in hutil_top; the
* VCO's output carries a dummy of the divider's injection gates; the divider drives the output
* buffer into the clock tree's load. Nominal devices, tt, 25 C.
.include @MODELS@
.temp 25
.param vdd=@VDD@ rscale=1.0 cscale=1.0 cwire=1.5e-16
.include @SPICE@/hutil_vco.sp
.include @SPICE@/hutil_ilfd.sp
.include @SPICE@/hutil_outbuf.sp
@KIT@
vdd vdd 0 {vdd}
* en: high after 65 ps through a kit inverter
ven ein 0 pwl(0 {vdd} 50p {vdd} 65p 0)
Xen ein vdd 0 en INVx2_ASAP7_75t_R
* inj low: injection off
vinj iin 0 {vdd}
Xinj iin vdd 0 inj INVx2_ASAP7_75t_R
* the band bits through kit inverters (input = not bit)
vbi0 bi0 0 @BI0@
vbi1 bi1 0 @BI1@
vbi2 bi2 0 @BI2@
vbi3 bi3 0 @BI3@
vbi4 bi4 0 @BI4@
Xb0 bi0 vdd 0 b0 INVx2_ASAP7_75t_R
Xb1 bi1 vdd 0 b1 INVx2_ASAP7_75t_R
Xb2 bi2 vdd 0 b2 INVx2_ASAP7_75t_R
Xb3 bi3 vdd 0 b3 INVx2_ASAP7_75t_R
Xb4 bi4 vdd 0 b4 INVx2_ASAP7_75t_R
vc vctrl 0 @VCTRL@
Xvco vdd 0 en vctrl b0 b1 b2 b3 b4 out vbp vbn hutil_vco
* wire loads on every net between the blocks and drivers
cwbp vbp 0 {cwire}
cwbn vbn 0 {cwire}
cwo out 0 {cwire}
cwd div 0 {cwire}
cwe en 0 {cwire}
cwi inj 0 {cwire}
cwb0 b0 0 {cwire}
cwb1 b1 0 {cwire}
cwb2 b2 0 {cwire}
cwb3 b3 0 {cwire}
cwb4 b4 0 {cwire}
* the divider's injection gates on the VCO's output (three 1-fin lines)
Nld 0 out 0 0 nmos_slvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07
Xdiv vdd 0 en inj vbp vbn b0 b1 b2 b3 b4 div hutil_ilfd
* the output buffer into the clock tree: 2 x 50 fF pi through 50 ohm to a 10 fF root buffer input
Xob vdd 0 div clk hutil_outbuf
cl1 clk 0 50f
rl clk root 50
cl2 root 0 50f
cl3 root 0 10f
.options method=trap rshunt=1e12
.control
tran @TSTEP@ @TSTOP@ 0 @TSTEP@ uic
wrdata @DATA@ v(out) v(div)
echo HUTIL_END
.endc
.end
