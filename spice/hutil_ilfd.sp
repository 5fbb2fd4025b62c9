* hutil_ilfd: tracking injection-locked divide-by-two. A replica of hutil_vco's three-stage
* current-starved ring and 5-bit capacitor bank, on the same band bits, with every device of
* hutil_vco that carries the ring's current [DS] (starvers and inverters) at half its nfin (same
* instances, same L) and the starvers' gates on the VCO's own vbp and vbn, so that it free-runs at
* f_vco/2 on every band and control voltage; injection of the VCO's buffered output (inj, at
* f_vco) by an NMOS switch across ring nodes n1 and n2; own buffer to out (OUT2). No V-to-I of its
* own: the VCO's sets both rings' current, so only the starvers and the rings' inverters (split
* into parallel instances) can mismatch.
*
* Generated in part by tools/ilfd_from_vco.py from spice/hutil_vco.sp (md5 8838c3253f94150fbe2b9ed03cc616a6):
* the VCO's body but its V-to-I and second buffer inverter, [DS] devices halved, a load dummy
* beside each halved inverter side, the VCO's injection-device dummy n1-n2 made the switch.
* Comments on copied lines are the VCO's; the reason of each size is there. Junction areas and
* perimeters (asej adej psej pdej) are written from nfin by tools/junctions.py.
*
* Why the inverters are halved too: with full-width inverters at half the current the copy's
* inverters are relatively stronger and the ratio grew by 3 to 4 % over the window (and more at
* high current); at one current density it is flat. The load dummy (source on drain, no current)
* gives back the other half's gate and drain load; 4 fins, not 8, because its source junction
* loads the node as well (8 fins read 0.89 to 0.95).
* Injection: a switch across two ring nodes (n1-n2), closed twice per ring period by inj, pulls the
* two nodes together at 2*f; a three-stage ring's shared supply node moves at 3*f and gives no
* divide-by-two, so injection is across nodes. The VCO's nodes carry the same three switches, off.
* Tracking, f_ilfd / (f_vco/2), injection off, nominal devices (ratio bench deck, tt, 25 C):
*   band          0      4      6      16     20     31
*   vctrl 0.15  1.023  0.998  0.994  0.994  0.994  0.995
*   vctrl 0.35  1.026  0.998  0.993  0.992  0.993  0.994
*   vctrl 0.55  1.029  0.998  0.993  0.992  0.992  0.993
* Band 0 reads high: there the node carries least capacitance, so the dummies' share counts most.
* Over the six corner runs (same deck; bands 0, 6, 16, 31, window ends) 0.985 to 1.043, band 0
* highest (ff, 125 C); 0.985 to 1.010 without band 0.
* Mismatch: 25 mV sigma delvtrand on every transistor of both cells, seeds 1 to 5, tt, band 16,
* injection off (same deck, development run): ratio spread 3.5% (0.15 V) and 2.3% (0.55 V) sample
* sigma, draws from -1.7% to +8.1% of the nominal ratio; five seeds only.
* Switch size: 8 fins slvt. Lock must reach 5% + tracking error + the mismatch draw, with
* 10% to spare. Bisection at tt, band 16, nominal devices (the divider with its own V-to-I, before
* this form): lock held from -33% to beyond +48% of f_vco at vctrl 0.15 V.
* Load on inj (the VCO's out): one 8-fin slvt gate plus its overlap to n1 and n2.
* en = 0: the copied clamps hold n1 = 0, n2 = vdd, n3 = 0, and the VCO's clamps cut vbp and vbn;
* the buffer rests.
*
.subckt hutil_ilfd vdd vss en inj vbp vbn b0 b1 b2 b3 b4 out

* ---------------- enable inverter (not delay-setting) ----------------
Nenp enb en vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08   $ logic only, minimum
Nenn enb en vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08   $ logic only, minimum

* ---------------- ring: three starved stages, n3 -> n1 -> n2 -> n3 ----------------
* stage 1: in n3, out n1
Nsp1a p1 vbp vdd vdd pmos_slvt l=40n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07   $ [DS] half of the VCO's 4; pull-up starver, 4 x 4 fins against 15 in the diode: ~190 uA
Nsp1b p1 vbp vdd vdd pmos_slvt l=40n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07   $ [DS] half of the VCO's 4
Nsp1c p1 vbp vdd vdd pmos_slvt l=40n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07   $ [DS] half of the VCO's 4
Nsp1d p1 vbp vdd vdd pmos_slvt l=40n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07   $ [DS] half of the VCO's 4
Nip1a n1 n3 p1 vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07   $ [DS] half of the VCO's 4; inverter PMOS: 4 x 4 fins, ~3.5x the starver current, so the starver sets the edge (l=20n: speed)
Nip1b n1 n3 p1 vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07   $ [DS] half of the VCO's 4
Nip1c n1 n3 p1 vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07   $ [DS] half of the VCO's 4
Nip1d n1 n3 p1 vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07   $ [DS] half of the VCO's 4
Nip1x n1 n3 n1 vdd pmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07   $ load dummy, no current: the VCO's other half's gate and drain load
Nin1a n1 n3 q1 vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07   $ [DS] half of the VCO's 4; inverter NMOS: 4 x 4 fins, same reason
Nin1b n1 n3 q1 vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07   $ [DS] half of the VCO's 4
Nin1c n1 n3 q1 vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07   $ [DS] half of the VCO's 4
Nin1d n1 n3 q1 vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07   $ [DS] half of the VCO's 4
Nin1x n1 n3 n1 vss nmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07   $ load dummy, no current: the VCO's other half's gate and drain load
Nsn1a q1 vbn vss vss nmos_slvt l=40n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07   $ [DS] half of the VCO's 4; pull-down starver, 4 x 4 fins = 2 x its diode: ~190 uA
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
Nip2x n2 n1 n2 vdd pmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07   $ load dummy, no current: the VCO's other half's gate and drain load
Nin2a n2 n1 q2 vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07   $ [DS] half of the VCO's 4
Nin2b n2 n1 q2 vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07   $ [DS] half of the VCO's 4
Nin2c n2 n1 q2 vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07   $ [DS] half of the VCO's 4
Nin2d n2 n1 q2 vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07   $ [DS] half of the VCO's 4
Nin2x n2 n1 n2 vss nmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07   $ load dummy, no current: the VCO's other half's gate and drain load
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
Nip3x n3 n2 n3 vdd pmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07   $ load dummy, no current: the VCO's other half's gate and drain load
Nin3a n3 n2 q3 vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07   $ [DS] half of the VCO's 4
Nin3b n3 n2 q3 vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07   $ [DS] half of the VCO's 4
Nin3c n3 n2 q3 vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07   $ [DS] half of the VCO's 4
Nin3d n3 n2 q3 vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07   $ [DS] half of the VCO's 4
Nin3x n3 n2 n3 vss nmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07   $ load dummy, no current: the VCO's other half's gate and drain load
Nsn3a q3 vbn vss vss nmos_slvt l=40n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07   $ [DS] half of the VCO's 4
Nsn3b q3 vbn vss vss nmos_slvt l=40n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07   $ [DS] half of the VCO's 4
Nsn3c q3 vbn vss vss nmos_slvt l=40n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07   $ [DS] half of the VCO's 4
Nsn3d q3 vbn vss vss nmos_slvt l=40n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07   $ [DS] half of the VCO's 4

* ---------------- node loads (not delay-setting; copied unchanged) ----------------
* fixed capacitor: with the parasitics (~6.5 fF, junctions included) sets band 0; 0.55 fF puts
* band 0 at 7.51 GHz at mid-window at ss, 125 C, 4% above the top target (bench vco)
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
* Cu = 0.90 fF: band 31 at 4.01 GHz at mid-window at ff, -40 C (bench vco), so the search's count
* at a 4.0 GHz target misses by far less than CAL_TOL (0.85 fF: 4.7% high, bench model); switch
* fins 2^(k+1) keep R_on*C at ~2.4 ps (LSB 2.7 kohm x 0.90 fF): at 4.5 ps the divider, twice as
* slow, saw more of each capacitor than the VCO and read 3% low in bands 4 to 6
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
Ninj n1 inj n2 vss nmos_slvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07   $ injection switch n1-n2, gated by the VCO's out at f_vco: 8 fins for lock range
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
Nop3 out ob2 vdd vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07    $ 4 fins: MMD TSPC clock gates and hutil_outbuf's 2-fin input, edges ~15 ps
Non3 out ob2 vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
cwob2 ob2 vss {cwire}
.ends hutil_ilfd
