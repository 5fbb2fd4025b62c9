* hutil_mmd count bench: @TITLE@
* Filled by benches/mmd.py: the corner's header and cells, the kit cells, the sources' PWL lists
* (the plan's clk edges, the release of rst_n, each m pin's bit of each modulus) and the stepping.
@INCLUDES@
@KIT@
* the divider's own supply, and the bench drivers' and loads'
vdut vdut 0 {vdd}
vdrv vdrv 0 {vdd}
* clk source: falling edges on the plan's source edges, so the divider's clk rises there
vcks cks 0 @CLK@
rcks cks cksr 100
xckd 0 vdrv cksr clk INVx2_ASAP7_75t_R
vrss rss 0 @RST@
rrss rss rssr 100
xrsd 0 vdrv rssr rst_n INVx1_ASAP7_75t_R
* m pins: each source holds the inverse of its bit, a kit inverter drives the pin
vms0 ms0 0 @M0@
rms0 ms0 ms0r 100
xmd0 0 vdrv ms0r m0 INVx1_ASAP7_75t_R
vms1 ms1 0 @M1@
rms1 ms1 ms1r 100
xmd1 0 vdrv ms1r m1 INVx1_ASAP7_75t_R
vms2 ms2 0 @M2@
rms2 ms2 ms2r 100
xmd2 0 vdrv ms2r m2 INVx1_ASAP7_75t_R
vms3 ms3 0 @M3@
rms3 ms3 ms3r 100
xmd3 0 vdrv ms3r m3 INVx1_ASAP7_75t_R
vms4 ms4 0 @M4@
rms4 ms4 ms4r 100
xmd4 0 vdrv ms4r m4 INVx1_ASAP7_75t_R
xdut vdut 0 rst_n clk m0 m1 m2 m3 m4 out hutil_mmd
* out's loads: the PFD's fb input and the modulator's clock inverter
xl1 0 vdrv out fb1 INVx1_ASAP7_75t_R
xl2 0 vdrv out fb2 INVx1_ASAP7_75t_R
* the loads' own next stages: a bare kit output switches in about a picosecond
xf1 0 vdrv fb1 fo1 INVx1_ASAP7_75t_R
xf2 0 vdrv fb2 fo2 INVx1_ASAP7_75t_R
cwf1 fb1 0 {cwire}
cwf2 fb2 0 {cwire}
cwo out 0 {cwire}
cwc clk 0 {cwire}
* rshunt: the kit drivers' extracted networks otherwise can fail the operating point
.options method=@METHOD@ rshunt=1e10@CHGTOL@
.tran @STEP@ @TSTOP@ 0 @STEP@
.save v(out) v(m0) v(m1) v(m2) v(m3) v(m4) v(xdut.s3) i(vdut)
.control
run
wrdata @DATA@ v(out) v(m0) v(m1) v(m2) v(m3) v(m4) v(xdut.s3) i(vdut)
echo HUTIL_END
.endc
.end
