* hutil_vco: three-stage current-starved single-ended ring VCO with a 5-bit binary capacitor bank
* on each ring node and a two-inverter buffer to out.
* Junction areas and perimeters (asej adej psej pdej) are written from nfin by tools/junctions.py.
* hutil_ilfd is generated from this cell by tools/ilfd_from_vco.py, which copies each device tagged
* [DS] at half its nfin: keep those nfin even, write their comments as "role; reason", and run the
* tool after every edit here.
*
.subckt hutil_vco vdd vss en vctrl b0 b1 b2 b3 b4 out vbp vbn

* ---------------- enable inverter (not delay-setting) ----------------
Nenp enb en vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08   $ logic only, minimum
Nenn enb en vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08   $ logic only, minimum

* ---------------- V-to-I and mirrors (shared with the divider through vbp, vbn) ----------------
* PMOS diode: Iref ~180 uA at tt mid-window, Vsg ~0.45 V (Vov ~0.2 V), leaves ~0.25 V at vbp for the sinks
Npd1 vbp vbp vdd vdd pmos_slvt l=40n nfin=5 asej=4.59e-15 adej=4.59e-15 psej=2.03e-07 pdej=2.03e-07   $ 3 x 5 fins, l=2Lmin against flicker and for matching; 15 fins against 16 in each starver set: starvers at 16/15 Iref
Npd2 vbp vbp vdd vdd pmos_slvt l=40n nfin=5 asej=4.59e-15 adej=4.59e-15 psej=2.03e-07 pdej=2.03e-07
Npd3 vbp vbp vdd vdd pmos_slvt l=40n nfin=5 asej=4.59e-15 adej=4.59e-15 psej=2.03e-07 pdej=2.03e-07
* fixed part: gate on en (= vdd when on), ~175 uA, strong inversion; cut by en = 0
Nfx1 vbp en vss vss nmos_rvt l=40n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07     $ 2 x 4 fins set Ifix (nearly all of Iref at mid-window)
Nfx2 vbp en vss vss nmos_rvt l=40n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
* vctrl-driven part, NMOS adds current as vctrl rises; source through the en switch
Nvn1 vbp vctrl vsn vss nmos_lvt l=100n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07   $ l=100n: gm ~35 uA/V a fin pair; 2 + 2 + 2 + 1 fins carry the window's upper half
Nvn2 vbp vctrl vsn vss nmos_lvt l=100n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nvn3 vbp vctrl vsn vss nmos_lvt l=100n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nvn4 vbp vctrl vsn vss nmos_lvt l=100n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nven1 vsn en vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07      $ en switch in series, ~1 kohm: < 20 mV drop
Nven2 vsn en vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
* vctrl-driven part, PMOS removes current from the diode as vctrl falls (its gm adds to the NMOS's)
Nvp1 vbp vctrl vdd vdd pmos_lvt l=100n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07   $ 3 x 2 fins, one fewer than the NMOS half: at tt and ff the PMOS side near 0.15 V gives the steepest Kvco, at ss, 125 C the flattest
Nvp2 vbp vctrl vdd vdd pmos_lvt l=100n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nvp3 vbp vctrl vdd vdd pmos_lvt l=100n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
* PMOS mirror to the NMOS diode: x8/15 of Iref
Npm1 vbn vbp vdd vdd pmos_slvt l=40n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07   $ 2 x 4 fins against 15 in the diode
Npm2 vbn vbp vdd vdd pmos_slvt l=40n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
* NMOS diode, ~95 uA
Nnd1 vbn vbn vss vss nmos_slvt l=40n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07   $ 2 x 4 fins, Vgs ~0.38 V
Nnd2 vbn vbn vss vss nmos_slvt l=40n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
* off-state clamps (not delay-setting): vbp to vdd and vbn to vss while en = 0
Nbpo vbp en vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08     $ off while en = 1 (leaks < 1 nA)
Nbno vbn enb vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08    $ off while en = 1

* ---------------- ring: three starved stages, n3 -> n1 -> n2 -> n3 ----------------
* stage 1: in n3, out n1
Nsp1a p1 vbp vdd vdd pmos_slvt l=40n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07   $ [DS] pull-up starver; 4 x 4 fins against 15 in the diode: ~190 uA
Nsp1b p1 vbp vdd vdd pmos_slvt l=40n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07   $ [DS]
Nsp1c p1 vbp vdd vdd pmos_slvt l=40n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07   $ [DS]
Nsp1d p1 vbp vdd vdd pmos_slvt l=40n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07   $ [DS]
Nip1a n1 n3 p1 vdd pmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07   $ [DS] inverter PMOS; 4 x 4 fins, ~3.5x the starver current, so the starver sets the edge (l=20n: speed)
Nip1b n1 n3 p1 vdd pmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07   $ [DS]
Nip1c n1 n3 p1 vdd pmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07   $ [DS]
Nip1d n1 n3 p1 vdd pmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07   $ [DS]
Nin1a n1 n3 q1 vss nmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07   $ [DS] inverter NMOS; 4 x 4 fins, same reason
Nin1b n1 n3 q1 vss nmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07   $ [DS]
Nin1c n1 n3 q1 vss nmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07   $ [DS]
Nin1d n1 n3 q1 vss nmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07   $ [DS]
Nsn1a q1 vbn vss vss nmos_slvt l=40n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07   $ [DS] pull-down starver; 4 x 4 fins = 2 x its diode: ~190 uA
Nsn1b q1 vbn vss vss nmos_slvt l=40n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07   $ [DS]
Nsn1c q1 vbn vss vss nmos_slvt l=40n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07   $ [DS]
Nsn1d q1 vbn vss vss nmos_slvt l=40n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07   $ [DS]
* stage 2: in n1, out n2
Nsp2a p2 vbp vdd vdd pmos_slvt l=40n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07   $ [DS]
Nsp2b p2 vbp vdd vdd pmos_slvt l=40n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07   $ [DS]
Nsp2c p2 vbp vdd vdd pmos_slvt l=40n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07   $ [DS]
Nsp2d p2 vbp vdd vdd pmos_slvt l=40n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07   $ [DS]
Nip2a n2 n1 p2 vdd pmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07   $ [DS]
Nip2b n2 n1 p2 vdd pmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07   $ [DS]
Nip2c n2 n1 p2 vdd pmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07   $ [DS]
Nip2d n2 n1 p2 vdd pmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07   $ [DS]
Nin2a n2 n1 q2 vss nmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07   $ [DS]
Nin2b n2 n1 q2 vss nmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07   $ [DS]
Nin2c n2 n1 q2 vss nmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07   $ [DS]
Nin2d n2 n1 q2 vss nmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07   $ [DS]
Nsn2a q2 vbn vss vss nmos_slvt l=40n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07   $ [DS]
Nsn2b q2 vbn vss vss nmos_slvt l=40n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07   $ [DS]
Nsn2c q2 vbn vss vss nmos_slvt l=40n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07   $ [DS]
Nsn2d q2 vbn vss vss nmos_slvt l=40n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07   $ [DS]
* stage 3: in n2, out n3
Nsp3a p3 vbp vdd vdd pmos_slvt l=40n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07   $ [DS]
Nsp3b p3 vbp vdd vdd pmos_slvt l=40n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07   $ [DS]
Nsp3c p3 vbp vdd vdd pmos_slvt l=40n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07   $ [DS]
Nsp3d p3 vbp vdd vdd pmos_slvt l=40n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07   $ [DS]
Nip3a n3 n2 p3 vdd pmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07   $ [DS]
Nip3b n3 n2 p3 vdd pmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07   $ [DS]
Nip3c n3 n2 p3 vdd pmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07   $ [DS]
Nip3d n3 n2 p3 vdd pmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07   $ [DS]
Nin3a n3 n2 q3 vss nmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07   $ [DS]
Nin3b n3 n2 q3 vss nmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07   $ [DS]
Nin3c n3 n2 q3 vss nmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07   $ [DS]
Nin3d n3 n2 q3 vss nmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07   $ [DS]
Nsn3a q3 vbn vss vss nmos_slvt l=40n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07   $ [DS]
Nsn3b q3 vbn vss vss nmos_slvt l=40n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07   $ [DS]
Nsn3c q3 vbn vss vss nmos_slvt l=40n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07   $ [DS]
Nsn3d q3 vbn vss vss nmos_slvt l=40n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07   $ [DS]

* ---------------- node loads (not delay-setting; copied unchanged) ----------------
* fixed capacitor: 0.55 fF keeps the VCO's band 0 above 7.2 GHz at mid-window at ss, 125 C
cf1 n1 vss {cscale*0.55f}
cf2 n2 vss {cscale*0.55f}
cf3 n3 vss {cscale*0.55f}
* off-state clamps: while en = 0, n1 = 0, n2 = vdd, n3 = 0, a state the ring can't hold, so it starts at
* once and the same way when en rises (no metastable wait). Each node carries one NMOS and one PMOS
* clamp (the unused one held off) so that all three node loads are equal.
Nof1 n1 enb vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08   $ active: n1 to vss
Nog1 n1 vdd vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08   $ load dummy, off
Nof2 n2 vss vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08   $ load dummy, off
Nog2 n2 en vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08    $ active: n2 to vdd
Nof3 n3 enb vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08   $ active: n3 to vss
Nog3 n3 vdd vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08   $ load dummy, off

* ---------------- capacitor bank: bit k = {cscale*Cu*2^k} in series with an NMOS to vss ----------------
* Cu = 0.90 fF: the VCO's band 31 reaches 4.0 GHz at mid-window at ff, -40 C. Switch fins 2^(k+1)
* keep R_on*C near 2.4 ps (LSB 2.7 kohm x 0.90 fF), so the divider, at half the rate, sees each
* capacitor as the VCO does.
cb10 n1 s10 {cscale*0.9f}
Nb10 s10 b0 vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
cb11 n1 s11 {cscale*1.8f}
Nb11 s11 b1 vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
cb12 n1 s12 {cscale*3.6f}
Nb12 s12 b2 vss vss nmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
cb13 n1 s13 {cscale*7.2f}
Nb13 s13 b3 vss vss nmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=5e-07 pdej=5e-07
cb14 n1 s14 {cscale*14.4f}
Nb14 s14 b4 vss vss nmos_lvt l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=9.32e-07 pdej=9.32e-07
cb20 n2 s20 {cscale*0.9f}
Nb20 s20 b0 vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
cb21 n2 s21 {cscale*1.8f}
Nb21 s21 b1 vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
cb22 n2 s22 {cscale*3.6f}
Nb22 s22 b2 vss vss nmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
cb23 n2 s23 {cscale*7.2f}
Nb23 s23 b3 vss vss nmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=5e-07 pdej=5e-07
cb24 n2 s24 {cscale*14.4f}
Nb24 s24 b4 vss vss nmos_lvt l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=9.32e-07 pdej=9.32e-07
cb30 n3 s30 {cscale*0.9f}
Nb30 s30 b0 vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
cb31 n3 s31 {cscale*1.8f}
Nb31 s31 b1 vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
cb32 n3 s32 {cscale*3.6f}
Nb32 s32 b2 vss vss nmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
cb33 n3 s33 {cscale*7.2f}
Nb33 s33 b3 vss vss nmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=5e-07 pdej=5e-07
cb34 n3 s34 {cscale*14.4f}
Nb34 s34 b4 vss vss nmos_lvt l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=9.32e-07 pdej=9.32e-07

* ---------------- injection-device dummies: the divider's switch n1-n2 and its two dummies ----------------
Ndj1 n1 vss n2 vss nmos_slvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07   $ off: each node carries two 8-fin switch terminals, as in the divider
Ndj2 n2 vss n3 vss nmos_slvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07   $ off
Ndj3 n3 vss n1 vss nmos_slvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07   $ off

* ---------------- output buffer from n1 (dummies of its first inverter on n2 and n3) ----------------
Nbp1 o1 n1 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08      $ first inverter: 1 fin, light load on the ring node
Nbn1 o1 n1 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nbp2 out o1 vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07     $ second inverter: 2 fins drive the divider's injection gate, full swing
Nbn2 out o1 vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Ndp2 o2 n2 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08      $ dummy first inverter: equal load on every ring node
Ndn2 o2 n2 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ndp3 o3 n3 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08      $ dummy first inverter
Ndn3 o3 n3 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08

* ---------------- estimated wire load on each internal net ----------------
cwenb enb vss {cwire}
cwvbp vbp vss {cwire}
cwvbn vbn vss {cwire}
cwvsn vsn vss {cwire}
cwn1 n1 vss {cwire}
cwn2 n2 vss {cwire}
cwn3 n3 vss {cwire}
cwp1 p1 vss {cwire}
cwp2 p2 vss {cwire}
cwp3 p3 vss {cwire}
cwq1 q1 vss {cwire}
cwq2 q2 vss {cwire}
cwq3 q3 vss {cwire}
cwo1 o1 vss {cwire}
cwo2 o2 vss {cwire}
cwo3 o3 vss {cwire}
cws10 s10 vss {cwire}
cws11 s11 vss {cwire}
cws12 s12 vss {cwire}
cws13 s13 vss {cwire}
cws14 s14 vss {cwire}
cws20 s20 vss {cwire}
cws21 s21 vss {cwire}
cws22 s22 vss {cwire}
cws23 s23 vss {cwire}
cws24 s24 vss {cwire}
cws30 s30 vss {cwire}
cws31 s31 vss {cwire}
cws32 s32 vss {cwire}
cws33 s33 vss {cwire}
cws34 s34 vss {cwire}
.ends hutil_vco
