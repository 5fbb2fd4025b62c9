* cp_dev: development deck of hutil_cp with hutil_bias (plain ngspice, not a signoff bench).
* Cost at tt: the DC part a few seconds, each transient about 3 minutes.
* It runs in a folder that holds the corner header as dev_header.spice and a .spiceinit with
* `set num_threads=1` and the osdi line; the cells come from ../spice/ beside this file.
.include dev_header.spice
.include ../spice/hutil_bias.sp
.include ../spice/hutil_cp.sp
.param vup=0 vdn=0 vhold=0 vpulse=0
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
vddd vddd 0 {vdd}
ven en 0 {vdd}
Xb vdd 0 en vbn vbp vmid hutil_bias
Xc vddc 0 up upb dn dnb hold 0 0 0 t2 0 0 t2 0 t2 0 0 vbn vbp vmid out csense cref hutil_cp
vt2 t2 0 {vdd}
* trim code 4, calibration code 20 (the nominal die's at tt), calen low
* drivers: two inverters a line (rvt, 3 and 6 fins, like the kit's x1 and x2 cells); junctions by tools/junctions.py
.subckt drv a y vdd vss
Nn1 m a vss vss nmos_rvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07
Np1 m a vdd vdd pmos_rvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07
Nn2 y m vss vss nmos_rvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=2.3e-07 pdej=2.3e-07
Np2 y m vdd vdd pmos_rvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=2.3e-07 pdej=2.3e-07
.ends drv
* static levels (DC part) plus a 30 ps pulse on both lines every 4 ns from 25 ns (transient)
vupi upi 0 dc {vup*vdd} pulse(0 {vpulse*vdd} 25n 5p 5p 25p 4n)
vupbi upbi 0 dc {(1-vup)*vdd} pulse({vdd} {(1-vpulse)*vdd} 25n 5p 5p 25p 4n)
vdni dni 0 dc {vdn*vdd} pulse(0 {vpulse*vdd} 25n 5p 5p 25p 4n)
vdnbi dnbi 0 dc {(1-vdn)*vdd} pulse({vdd} {(1-vpulse)*vdd} 25n 5p 5p 25p 4n)
Xd1 upi up vddd 0 drv
Xd2 upbi upb vddd 0 drv
Xd3 dni dn vddd 0 drv
Xd4 dnbi dnb vddd 0 drv
vho hold 0 dc 0 pwl(0 0 30n 0 30.015n {vhold*vdd})
cpre out 0 {cscale*82.5p}
* out is held by vout through a bench switch, released at 29.9 ns in the hold run
.param vrel=0
vout vsrc 0 0.35
vctl ctl 0 dc 1 pwl(0 1 29.9n 1 29.91n {1-vrel})
Ssrc out vsrc ctl 0 swsrc
.model swsrc sw vt=0.5 vh=0.05 ron=1m roff=1e13
.control
* --- Icp: DN with dn high, then UP - DN with both high (UP alone has no operating point: its
* balance, starved of DN at the dummy node, runs UP's gate to a rail), out swept ---
alterparam vdn=1
reset
dc vout 0.15 0.55 0.01
let idn = -i(vout)
meas dc icp_dn_lo find idn at=0.15
meas dc icp_dn_mid find idn at=0.35
meas dc icp_dn_hi find idn at=0.55
alterparam vup=1
reset
dc vout 0.15 0.55 0.01
let iud = i(vout)
meas dc updn_lo find iud at=0.15
meas dc updn_mid find iud at=0.35
meas dc updn_hi find iud at=0.55
alterparam vup=0
* --- reset pulse: charge into out over one 4 ns cycle, out held at vdd/2 ---
alterparam vdn=0
alterparam vpulse=1
reset
tran 1p 37n
meas tran q_reset integ i(vout) from=28.5n to=32.5n
meas tran i_cp avg i(vddc) from=28.5n to=36.5n
* --- hold: out on 82.5 pF from 0 V, hold rising at 30 ns ---
alterparam vpulse=0
alterparam vhold=1
alterparam vrel=1
reset
alter vout dc=0
tran 5p 250n
let adv = abs(v(out)-v(vmid))
meas tran vmid_v find v(vmid) at=29n
meas tran out_end find v(out) at=250n
meas tran t_hold10 when adv=0.01 fall=last
meas tran t_hold1 when adv=0.001 fall=last
let t10 = t_hold10 - 30n
let t1 = t_hold1 - 30n
print t10 t1
echo HUTIL_END
.endc
.end
