* hutil_lpf: passive third-order loop filter (ASAP7, 0.7 V), with precharge and fast-gear switches.
* Junction areas and perimeters (asej adej psej pdej) are written from nfin by tools/junctions.py.
* Ports: vss in out pre fast
*
* in --R1a--m1--R1b--n1--C1--vss      R1 = R1a + R1b = 3.3 k in series with C1 = 80 pF
* in --C2--vss                        C2 = 2 pF
* in --R3--out--C3--vss               R3 = 2 k, C3 = 0.5 pF
* fast high shorts R1a (fast gear: R1/2 with Icp x4 keeps the phase margin).
* pre high shorts R1 (in to n1) and R3 (in to out): C1 and C3 follow in, which the charge pump's
* buffer drives to vmid.
*
* Switches: there is no vdd port, and in/out sit anywhere in 0.15 V .. vdd-0.15 V, where an NMOS
* with its gate at vdd is nearly off (Vgs 0.15 V at the top). Each switch is therefore a
* transmission gate: an lvt NMOS gated by pre/fast and an rvt PMOS whose gate gp is the
* complement of pre/fast made by a small inverter powered from in itself (pull-up from in, so gp
* sits at V(in) and the PMOS is off with Vgs = 0 when the control is low; pull-down to vss when it is
* high, so the PMOS sees Vgs = -V(in), strong exactly where the NMOS is weak). The PMOS wells are
* tied to in. With the control low no DC path leaves the filter except device leakage.
* Measured (lpf development deck, ss/tt/ff at -40 and 125 C, 0.15 V .. vdd-0.15 V): Ron of the fast
* switch <= 169 ohm = 8.5% of R1/2 (worst ss -40 C near 0.42 V; 86 ohm = 5.2% at the top at tt), of the
* R1 precharge switch <= 338 ohm = 8.5% of R1, of the R3 one <= 451 ohm = 19% of R3 (R3 C3 is 1 ns:
* C3 needs no speed). Off: DC leakage out of all filter nodes <= 6.5 nA (ff 125 C), 0.33 ps of static
* phase at Icp = 80 uA; |Z(in)| within 0.8% and 0.22 deg of the ideal network from 100 kHz to 1 GHz.
.subckt hutil_lpf vss in out pre fast

* passive network, every R {rscale*R}, every C {cscale*C}
R1a in m1 {rscale*1.65k}      $ half of R1: shorted in fast gear
R1b m1 n1 {rscale*1.65k}      $ other half of R1
C1 n1 vss {cscale*80p}         $ integrating capacitor
C2 in vss {cscale*2p}          $ first pole with R1
R3 in out {rscale*2k}         $ third-order section
C3 out vss {cscale*0.5p}

* fast switch across R1a: 128 fins each side; Ron <= 8.5% of R1/2 over the window at every corner
Nnsf in fast m1 vss nmos_lvt l=20n nfin=128 asej=1.175e-13 adej=1.175e-13 psej=3.524e-06 pdej=3.524e-06   $ lvt: carries the low half of the window; off there with Vgs <= -0.15 V
Npsf in gpf m1 in pmos_rvt l=20n nfin=128 asej=1.175e-13 adej=1.175e-13 psej=3.524e-06 pdej=3.524e-06     $ rvt: carries the top half; off at Vgs = 0, where slvt would
*                                              leak 0.9 uS a fin at 125 C and shunt R1a (30x less in rvt)
* its gate driver: gpf = not fast, powered from in
Npdf gpf fast in in pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07    $ lifts gpf to V(in) when fast is low; off when high
Nndf gpf fast vss vss nmos_rvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07   $ rvt: low leakage out of in while fast is low

* precharge switches: across R1 (64 fins) and across R3 (48 fins)
Nnsp1 in pre n1 vss nmos_lvt l=20n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=1.796e-06 pdej=1.796e-06    $ Ron <= 8.5% of R1 over the window; 100-260 ohm at vmid,
Npsp1 in gpp n1 in pmos_rvt l=20n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=1.796e-06 pdej=1.796e-06     $ so C1 follows in with a time constant of 10-25 ns
Nnsp2 in pre out vss nmos_lvt l=20n nfin=48 asej=4.406e-14 adej=4.406e-14 psej=1.364e-06 pdej=1.364e-06   $ Ron <= 19% of R3 at the worst corner (R3 C3 is only 1 ns, so
Npsp2 in gpp out in pmos_rvt l=20n nfin=48 asej=4.406e-14 adej=4.406e-14 psej=1.364e-06 pdej=1.364e-06    $ C3 needs no speed); fewer fins keep capacitance off out
* their gate driver: gpp = not pre, powered from in
Npdp gpp pre in in pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07     $ lifts gpp to V(in) when pre is low
Nndp gpp pre vss vss nmos_rvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07    $ rvt: low leakage out of in while pre is low

* estimated wire load on each internal net
cw1 m1 vss {cwire}
cw2 n1 vss {cwire}
cw3 gpf vss {cwire}
cw4 gpp vss {cwire}
.ends hutil_lpf
