* hutil_ilfd: tracking injection-locked divide-by-two, hutil_vco's ring and bank at half its current.
* Generated in part by tools/ilfd_from_vco.py from spice/hutil_vco.sp
* (md5 0e6a829fc2c9ad039ace08c6d3115054): edit the VCO and rerun the tool;
* only these lines and the own output buffer are written by hand.
* Junction areas and perimeters (asej adej psej pdej) are written from nfin by tools/junctions.py.
*
.subckt hutil_ilfd vdd vss en inj vbp vbn b0 b1 b2 b3 b4 out

* ---------------- enable inverter (not delay-setting) ----------------
Nenp enb en vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08   $ logic only, minimum
Nenn enb en vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08   $ logic only, minimum

* ---------------- ring: three starved stages, n3 -> n1 -> n2 -> n3 ----------------
* stage 1: in n3, out n1
Nsp1a p1 vbp vdd vdd pmos_slvt l=40n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07   $ [DS] half of the VCO's 4: pull-up starver
Nsp1b p1 vbp vdd vdd pmos_slvt l=40n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07   $ [DS] half of the VCO's 4
Nsp1c p1 vbp vdd vdd pmos_slvt l=40n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07   $ [DS] half of the VCO's 4
Nsp1d p1 vbp vdd vdd pmos_slvt l=40n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07   $ [DS] half of the VCO's 4
Nip1a n1 n3 p1 vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07   $ [DS] half of the VCO's 4: inverter PMOS
Nip1b n1 n3 p1 vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07   $ [DS] half of the VCO's 4
Nip1c n1 n3 p1 vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07   $ [DS] half of the VCO's 4
Nip1d n1 n3 p1 vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07   $ [DS] half of the VCO's 4
Nip1x n1 n3 n1 vdd pmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07   $ load dummy, no current: 4 fins for the gate and drain load of the VCO's other half
Nin1a n1 n3 q1 vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07   $ [DS] half of the VCO's 4: inverter NMOS
Nin1b n1 n3 q1 vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07   $ [DS] half of the VCO's 4
Nin1c n1 n3 q1 vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07   $ [DS] half of the VCO's 4
Nin1d n1 n3 q1 vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07   $ [DS] half of the VCO's 4
Nin1x n1 n3 n1 vss nmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07   $ load dummy, no current: 4 fins for the gate and drain load of the VCO's other half
Nsn1a q1 vbn vss vss nmos_slvt l=40n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07   $ [DS] half of the VCO's 4: pull-down starver
Nsn1b q1 vbn vss vss nmos_slvt l=40n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07   $ [DS] half of the VCO's 4
Nsn1c q1 vbn vss vss nmos_slvt l=40n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07   $ [DS] half of the VCO's 4
Nsn1d q1 vbn vss vss nmos_slvt l=40n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07   $ [DS] half of the VCO's 4
* stage 2: in n1, out n2
Nsp2a p2 vbp vdd vdd pmos_slvt l=40n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07   $ [DS] half of the VCO's 4
Nsp2b p2 vbp vdd vdd pmos_slvt l=40n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07   $ [DS] half of the VCO's 4
Nsp2c p2 vbp vdd vdd pmos_slvt l=40n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07   $ [DS] half of the VCO's 4
Nsp2d p2 vbp vdd vdd pmos_slvt l=40n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07   $ [DS] half of the VCO's 4
Nip2a n2 n1 p2 vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07   $ [DS] half of the VCO's 4
Nip2b n2 n1 p2 vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07   $ [DS] half of the VCO's 4
Nip2c n2 n1 p2 vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07   $ [DS] half of the VCO's 4
Nip2d n2 n1 p2 vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07   $ [DS] half of the VCO's 4
Nip2x n2 n1 n2 vdd pmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07   $ load dummy, no current: 4 fins for the gate and drain load of the VCO's other half
Nin2a n2 n1 q2 vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07   $ [DS] half of the VCO's 4
Nin2b n2 n1 q2 vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07   $ [DS] half of the VCO's 4
Nin2c n2 n1 q2 vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07   $ [DS] half of the VCO's 4
Nin2d n2 n1 q2 vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07   $ [DS] half of the VCO's 4
Nin2x n2 n1 n2 vss nmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07   $ load dummy, no current: 4 fins for the gate and drain load of the VCO's other half
Nsn2a q2 vbn vss vss nmos_slvt l=40n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07   $ [DS] half of the VCO's 4
Nsn2b q2 vbn vss vss nmos_slvt l=40n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07   $ [DS] half of the VCO's 4
Nsn2c q2 vbn vss vss nmos_slvt l=40n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07   $ [DS] half of the VCO's 4
Nsn2d q2 vbn vss vss nmos_slvt l=40n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07   $ [DS] half of the VCO's 4
* stage 3: in n2, out n3
Nsp3a p3 vbp vdd vdd pmos_slvt l=40n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07   $ [DS] half of the VCO's 4
Nsp3b p3 vbp vdd vdd pmos_slvt l=40n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07   $ [DS] half of the VCO's 4
Nsp3c p3 vbp vdd vdd pmos_slvt l=40n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07   $ [DS] half of the VCO's 4
Nsp3d p3 vbp vdd vdd pmos_slvt l=40n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07   $ [DS] half of the VCO's 4
Nip3a n3 n2 p3 vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07   $ [DS] half of the VCO's 4
Nip3b n3 n2 p3 vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07   $ [DS] half of the VCO's 4
Nip3c n3 n2 p3 vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07   $ [DS] half of the VCO's 4
Nip3d n3 n2 p3 vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07   $ [DS] half of the VCO's 4
Nip3x n3 n2 n3 vdd pmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07   $ load dummy, no current: 4 fins for the gate and drain load of the VCO's other half
Nin3a n3 n2 q3 vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07   $ [DS] half of the VCO's 4
Nin3b n3 n2 q3 vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07   $ [DS] half of the VCO's 4
Nin3c n3 n2 q3 vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07   $ [DS] half of the VCO's 4
Nin3d n3 n2 q3 vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07   $ [DS] half of the VCO's 4
Nin3x n3 n2 n3 vss nmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07   $ load dummy, no current: 4 fins for the gate and drain load of the VCO's other half
Nsn3a q3 vbn vss vss nmos_slvt l=40n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07   $ [DS] half of the VCO's 4
Nsn3b q3 vbn vss vss nmos_slvt l=40n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07   $ [DS] half of the VCO's 4
Nsn3c q3 vbn vss vss nmos_slvt l=40n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07   $ [DS] half of the VCO's 4
Nsn3d q3 vbn vss vss nmos_slvt l=40n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07   $ [DS] half of the VCO's 4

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
Ninja n1 inj n2 vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08   $ injection switch n1-n2 on the VCO's out: three 1-fin lines; 8 fins pull the starved ring's swing down to the buffer's trip point where the stage current is least
Ninjb n1 inj n2 vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ninjc n1 inj n2 vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ninjx n1 vss n2 vss nmos_slvt l=20n nfin=5 asej=4.59e-15 adej=4.59e-15 psej=2.03e-07 pdej=2.03e-07   $ off: with the switch, the 8 fins of the VCO's dummy on n1 and n2
Ndj2 n2 vss n3 vss nmos_slvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07   $ off
Ndj3 n3 vss n1 vss nmos_slvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07   $ off

* ---------------- output buffer from n1 (dummies of its first inverter on n2 and n3) ----------------
Nbp1 o1 n1 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08      $ first inverter: the VCO's, so n1 carries the VCO's n1 load
Nbn1 o1 n1 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ndp2 o2 n2 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08      $ dummy first inverter: equal load on every ring node
Ndn2 o2 n2 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ndp3 o3 n3 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08      $ dummy first inverter
Ndn3 o3 n3 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08

* ---------------- estimated wire load on each internal net ----------------
cwenb enb vss {cwire}
cwvbp vbp vss {cwire}
cwvbn vbn vss {cwire}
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

* ---------------- own output buffer: o1 (VCO's first inverter) -> ob2 -> out ----------------
Nop2 ob2 o1 vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07     $ 2 fins, as the VCO's second inverter: o1 sees the VCO's o1 load
Non2 ob2 o1 vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nop3 out ob2 vdd vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07    $ 4 fins: the MMD's 2-fin clock buffer and hutil_outbuf's 2-fin input, edges ~15 ps
Non3 out ob2 vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
cwob2 ob2 vss {cwire}
.ends hutil_ilfd
