* hutil_cp: current-steering charge pump with a dummy branch held at V(out).
* Junction areas and perimeters (asej adej psej pdej) are written from nfin by tools/junctions.py.
.subckt hutil_cp vdd vss up upb dn dnb hold fast trim0 trim1 trim2 vbn vbp vmid out
*
* ================= control logic =================
Nih_p holdb hold vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07      $ holdb: two NANDs, Nbp_hs, Nho_p and the mux; moves only with hold
Nih_n holdb hold vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nif_p fastb fast vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08      $ fastb: static
Nif_n fastb fast vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
* gpo = nand(up, holdb): gate of the UP->out PMOS switch (low = on)
Ngpo_p1 gpo up vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Ngpo_p2 gpo holdb vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Ngpo_n1 gpo up gpo_x vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07      $ series pair at 2x: falling edge as fast as the rising one
Ngpo_n2 gpo_x holdb vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
* gpd = nor(upb, hold): gate of the UP->dum PMOS switch (low = on)
Ngpd_p1 gpd_x upb vdd vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07     $ series pair at 2x
Ngpd_p2 gpd hold gpd_x vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Ngpd_n1 gpd upb vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Ngpd_n2 gpd hold vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
* gno = nor(dnb, hold): gate of the out->DN NMOS switch (high = on)
Ngno_p1 gno_x dnb vdd vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Ngno_p2 gno hold gno_x vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Ngno_n1 gno dnb vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Ngno_n2 gno hold vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
* gdd = nand(dn, holdb): gate of the dum->DN NMOS switch (high = on)
Ngnd_p1 gdd dn vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Ngnd_p2 gdd holdb vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Ngnd_n1 gdd dn gdd_x vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Ngnd_n2 gdd_x holdb vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
* fast legs' switch gates: still while not fast (out off, dummy on), kicking out only in fast gear
* gpof = or(gpo, fastb): the fast UP->out switch (low = on)
Ngpof1_p1 gpof_x gpo gpof_y vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07   $ nor(gpo, fastb): series pair at 2x
Ngpof1_p2 gpof_y fastb vdd vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Ngpof1_n1 gpof_x gpo vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Ngpof1_n2 gpof_x fastb vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Ngpof_p gpof gpof_x vdd vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=2.3e-07 pdej=2.3e-07      $ 96-fin switch: fanout 16, as gpo's driver has
Ngpof_n gpof gpof_x vss vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=2.3e-07 pdej=2.3e-07
* gpdf = and(gpd, fast): the fast UP->dum switch (low = on)
Ngpdf1_p1 gpdf_x gpd vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07      $ nand(gpd, fast)
Ngpdf1_p2 gpdf_x fast vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Ngpdf1_n1 gpdf_x gpd gpdf_y vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07   $ series pair at 2x
Ngpdf1_n2 gpdf_y fast vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Ngpdf_p gpdf gpdf_x vdd vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=2.3e-07 pdej=2.3e-07
Ngpdf_n gpdf gpdf_x vss vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=2.3e-07 pdej=2.3e-07
* gnof = and(gno, fast): the fast out->DN switch (high = on)
Ngnof1_p1 gnof_x gno vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07      $ nand(gno, fast)
Ngnof1_p2 gnof_x fast vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Ngnof1_n1 gnof_x gno gnof_y vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Ngnof1_n2 gnof_y fast vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Ngnof_p gnof gnof_x vdd vdd pmos_lvt l=20n nfin=5 asej=4.59e-15 adej=4.59e-15 psej=2.03e-07 pdej=2.03e-07      $ 72-fin switch: fanout about 14
Ngnof_n gnof gnof_x vss vss nmos_lvt l=20n nfin=5 asej=4.59e-15 adej=4.59e-15 psej=2.03e-07 pdej=2.03e-07
* gddf = or(gdd, fastb): the fast dum->DN switch (high = on)
Ngddf1_p1 gddf_x gdd gddf_y vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07   $ nor(gdd, fastb)
Ngddf1_p2 gddf_y fastb vdd vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Ngddf1_n1 gddf_x gdd vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Ngddf1_n2 gddf_x fastb vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Ngddf_p gddf gddf_x vdd vdd pmos_lvt l=20n nfin=5 asej=4.59e-15 adej=4.59e-15 psej=2.03e-07 pdej=2.03e-07
Ngddf_n gddf gddf_x vss vss nmos_lvt l=20n nfin=5 asej=4.59e-15 adej=4.59e-15 psej=2.03e-07 pdej=2.03e-07
*
* ================= references =================
* trim legs: 5 + code PMOS fins on vbp (about 1.1 uA a fin) into the NMOS reference
Ntl_b tlb vbp vdd vdd pmos_lvt l=20n nfin=5 asej=4.59e-15 adej=4.59e-15 psej=2.03e-07 pdej=2.03e-07         $ base 5 units (0.556)
Nts_b vgn vss tlb vdd pmos_slvt l=20n nfin=5 asej=4.59e-15 adej=4.59e-15 psej=2.03e-07 pdej=2.03e-07        $ always on: same drop as the trimmed legs
Ntl_0 tl0 vbp vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08         $ trim0: 1 unit
Nts_0 vgn trim0b tl0 vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ntl_1 tl1 vbp vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07         $ trim1: 2 units
Nts_1 vgn trim1b tl1 vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Ntl_2 tl2 vbp vdd vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07         $ trim2: 4 units
Nts_2 vgn trim2b tl2 vdd pmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Nit0_p trim0b trim0 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08   $ static inverters for the PMOS leg switches
Nit0_n trim0b trim0 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nit1_p trim1b trim1 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nit1_n trim1b trim1 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nit2_p trim2b trim2 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nit2_n trim2b trim2 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
* NMOS reference: diode through its cascode, It = 10 uA at code 4
Nnr_c vgn vcn nrs vss nmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07         $ cascode, drain is the gate line vgn
Nnr_m nrs vgn vss vss nmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07         $ 1.25 uA a fin at code 4: weak inversion, low saturation voltage
* PMOS reference: an NMOS copy of It through a PMOS diode; A3 trims vgp through rpd
Nnk_m nks vgn vss vss nmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07         $ 1:1 copy of Nnr_m
Nnk_c pd vcn nks vss nmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
Npr_c pd vcp prs vdd pmos_lvt l=20n nfin=12 asej=1.102e-14 adej=1.102e-14 psej=3.92e-07 pdej=3.92e-07         $ cascode, drain is the diode node pd
Npr_m prs pd vdd vdd pmos_lvt l=20n nfin=12 asej=1.102e-14 adej=1.102e-14 psej=3.92e-07 pdej=3.92e-07          $ 0.83 uA a fin at code 4: PMOS wider than NMOS for the same headroom
rpd vgp pd {rscale*10k}                             $ A3's current through it moves vgp away from pd: +-40 mV at most
* replica: 1/8 of an UP and a DN source, switches included, meeting at rx; A3 holds rx at V(out),
* so UP matches DN across the window
Nrp_m rps vgp vdd vdd pmos_lvt l=20n nfin=12 asej=1.102e-14 adej=1.102e-14 psej=3.92e-07 pdej=3.92e-07         $ 1/8 of Nup_m
Nrp_c rpk vcp rps vdd pmos_lvt l=20n nfin=12 asej=1.102e-14 adej=1.102e-14 psej=3.92e-07 pdej=3.92e-07         $ 1/8 of Nup_c
Nrp_s rx vss rpk vdd pmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07         $ 1/8 of the UP switch, always on
Nrn_s rx vdd rnk vss nmos_slvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07         $ 1/8 of the DN switch, always on
Nrn_c rnk vcn rns vss nmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07         $ 1/8 of Ndn_c
Nrn_m rns vgn vss vss nmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07         $ 1/8 of Ndn_m
Nrpf_m rpfs vgp vdd vdd pmos_lvt l=20n nfin=36 asej=3.305e-14 adej=3.305e-14 psej=1.04e-06 pdej=1.04e-06      $ fast: the replica takes 3x more through its own
Nrpf_c rpfk fcp rpfs vdd pmos_lvt l=20n nfin=36 asej=3.305e-14 adej=3.305e-14 psej=1.04e-06 pdej=1.04e-06      $ fast switches, as the outputs do
Nrnf_c rnfk fcn rnfs vss nmos_lvt l=20n nfin=24 asej=2.203e-14 adej=2.203e-14 psej=7.16e-07 pdej=7.16e-07
Nrnf_m rnfs vgn vss vss nmos_lvt l=20n nfin=24 asej=2.203e-14 adej=2.203e-14 psej=7.16e-07 pdej=7.16e-07
Nrpf_s rx fastb rpfk vdd pmos_slvt l=20n nfin=12 asej=1.102e-14 adej=1.102e-14 psej=3.92e-07 pdej=3.92e-07         $ 1/8 of the fast UP switch, on while fast
Nrpf_d dum fast rpfk vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07           $ the leg's leakage to the dummy while not fast, as the outputs'
Nrnf_s rx fast rnfk vss nmos_slvt l=20n nfin=9 asej=8.262e-15 adej=8.262e-15 psej=3.11e-07 pdej=3.11e-07          $ 1/8 of the fast DN switch, on while fast
Nrnf_d dum fastb rnfk vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
* A3: the buffer's topology at 4 uA tails and B = 1; + input rx, output vgp, - input bin: out, or
* vmid while hold, since out may then start at a rail and vgp must not follow it
Nan_t ant vbn vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07         $ tail 3.8 uA
Nan_1 ana rx ant vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nan_2 anb bin ant vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nan_3 ana ana vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nan_4 anb anb vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nan_5 vgp ana vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07         $ push: vgp rises when rx is above out (less UP)
Nan_6 anc anb vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nan_7 anc anc vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nan_8 vgp anc vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nap_t apt vbp vdd vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07         $ tail 4.2 uA
Nap_1 apa rx apt vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nap_2 apb bin apt vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nap_3 apa apa vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nap_4 apb apb vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nap_5 vgp apa vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nap_6 apc apb vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nap_7 apc apc vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nap_8 vgp apc vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
* cascode gate vcp = vdd - Vsg(2 uA in 3 fins) - 2 uA x 31 k
Ncp_d cpd cpd vdd vdd pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07         $ 0.66 uA a fin: about the density of the cascodes
rcp cpd vcp {rscale*31k}                            $ 2 uA x 31 k = 62 mV: the main device's Vds
Ncp_i vcp vbn vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07         $ about 2 uA from vbn (0.95 uA a fin)
* cascode gate vcn = Vgs(2.2 uA in 2 fins) + 2.2 uA x 33 k
Ncn_i vcn vbp vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07         $ about 2.2 uA from vbp (1.1 uA a fin)
rcn vcn cnd {rscale*33k}                            $ 2.2 uA x 33 k = 74 mV
Ncn_d cnd cnd vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07         $ 1.1 uA a fin: about the density of the cascodes
* bias line decoupling against the switching kicks
cgp vgp vdd {cscale*0.5p}
crx rx vss {cscale*2p}                              $ dominant pole of the replica loop
ccp vcp vdd {cscale*0.5p}
cgn vgn vss {cscale*0.5p}
ccn vcn vss {cscale*0.5p}
*
* ================= UP source =================
Nup_m ups vgp vdd vdd pmos_lvt l=20n nfin=96 asej=8.813e-14 adej=8.813e-14 psej=2.66e-06 pdej=2.66e-06        $ 8x the replica: 80 uA at code 4, 0.83 uA a fin
Nup_c kp vcp ups vdd pmos_lvt l=20n nfin=96 asej=8.813e-14 adej=8.813e-14 psej=2.66e-06 pdej=2.66e-06         $ cascode
Nupf_m upfs vgp vdd vdd pmos_lvt l=20n nfin=288 asej=2.644e-13 adej=2.644e-13 psej=7.844e-06 pdej=7.844e-06     $ fast leg, 3x: 240 uA more while fast
Nupf_c kpf fcp upfs vdd pmos_lvt l=20n nfin=288 asej=2.644e-13 adej=2.644e-13 psej=7.844e-06 pdej=7.844e-06      $ its cascode gate is vcp while fast, vdd otherwise
Nfcp_n vcp fast fcp vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08      $ transmission gate vcp -> fcp while fast
Nfcp_p vcp fastb fcp vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nfcp_u fcp fast vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08       $ pulls fcp to vdd (leg off) while not fast
Nsu_o out gpo kp vdd pmos_slvt l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=9.32e-07 pdej=9.32e-07        $ steer to out; 32 fins: about 16 mV at 80 uA
Nsu_d dum gpd kp vdd pmos_slvt l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=9.32e-07 pdej=9.32e-07        $ steer to the dummy; same size as Nsu_o
Nsuf_o out gpof kpf vdd pmos_slvt l=20n nfin=96 asej=8.813e-14 adej=8.813e-14 psej=2.66e-06 pdej=2.66e-06        $ fast leg's own switches: 3x, the same 16 mV at 240 uA
Nsuf_d dum gpdf kpf vdd pmos_slvt l=20n nfin=96 asej=8.813e-14 adej=8.813e-14 psej=2.66e-06 pdej=2.66e-06
*
* ================= DN source =================
Ndn_m dns vgn vss vss nmos_lvt l=20n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=1.796e-06 pdej=1.796e-06        $ 8x the reference
Ndn_c kn vcn dns vss nmos_lvt l=20n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=1.796e-06 pdej=1.796e-06         $ cascode
Ndnf_m dnfs vgn vss vss nmos_lvt l=20n nfin=192 asej=1.763e-13 adej=1.763e-13 psej=5.252e-06 pdej=5.252e-06     $ fast leg, 3x
Ndnf_c knf fcn dnfs vss nmos_lvt l=20n nfin=192 asej=1.763e-13 adej=1.763e-13 psej=5.252e-06 pdej=5.252e-06
Nfcn_n vcn fast fcn vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08      $ transmission gate vcn -> fcn while fast
Nfcn_p vcn fastb fcn vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nfcn_d fcn fastb vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08      $ pulls fcn to vss (leg off) while not fast
Nsd_o out gno kn vss nmos_slvt l=20n nfin=24 asej=2.203e-14 adej=2.203e-14 psej=7.16e-07 pdej=7.16e-07        $ steer from out; 24 fins: about 18 mV at 80 uA
Nsd_d dum gdd kn vss nmos_slvt l=20n nfin=24 asej=2.203e-14 adej=2.203e-14 psej=7.16e-07 pdej=7.16e-07        $ steer from the dummy
Nsdf_o out gnof knf vss nmos_slvt l=20n nfin=72 asej=6.61e-14 adej=6.61e-14 psej=2.012e-06 pdej=2.012e-06        $ fast leg's own switches: 3x
Nsdf_d dum gddf knf vss nmos_slvt l=20n nfin=72 asej=6.61e-14 adej=6.61e-14 psej=2.012e-06 pdej=2.012e-06
*
* ================= dummy / hold buffer =================
* Unity-gain buffer: NMOS- and PMOS-input halves summed at dum, output mirrors at B = 8. Widths keep
* the hold current (40 uA tails, 300 uA an output device) at most near 2.5 uA a fin, so a diode's Vgs
* plus the other type's Vsg stays under vdd.
* + input: out while hold is low, vmid while hold is high
Nmx_on out holdb bin vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nmx_op out hold bin vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nmx_mn vmid hold bin vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nmx_mp vmid holdb bin vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
* - input: dum while hold is low, out while hold is high (the hold switch then sits inside the loop)
Nfx_on dum holdb bfb vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nfx_op dum hold bfb vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nfx_mn out hold bfb vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nfx_mp out holdb bfb vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
* NMOS-input half
Nbn_t bnt vbn vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07         $ tail 3.8 uA
Nbn_h bnt vbn bnh vss nmos_lvt l=20n nfin=40 asej=3.672e-14 adej=3.672e-14 psej=1.148e-06 pdej=1.148e-06        $ hold boost: +38 uA
Nbn_hs bnh hold vss vss nmos_slvt l=20n nfin=10 asej=9.18e-15 adej=9.18e-15 psej=3.38e-07 pdej=3.38e-07
Nbn_f bnt vbn bnf vss nmos_lvt l=20n nfin=20 asej=1.836e-14 adej=1.836e-14 psej=6.08e-07 pdej=6.08e-07        $ fast boost: +19 uA (buffer sources up to 4 x 80 uA)
Nbn_fs bnf fast vss vss nmos_slvt l=20n nfin=5 asej=4.59e-15 adej=4.59e-15 psej=2.03e-07 pdej=2.03e-07
Nbn_1 bna bin bnt vss nmos_slvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=5e-07 pdej=5e-07       $ + input
Nbn_2 bnb bfb bnt vss nmos_slvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=5e-07 pdej=5e-07       $ - input
Nbn_3 bna bna vdd vdd pmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=5e-07 pdej=5e-07        $ diode loads
Nbn_4 bnb bnb vdd vdd pmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=5e-07 pdej=5e-07
Nbn_5 dum bna vdd vdd pmos_lvt l=20n nfin=128 asej=1.175e-13 adej=1.175e-13 psej=3.524e-06 pdej=3.524e-06       $ push, B = 8
Nbn_6 bnc bnb vdd vdd pmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=5e-07 pdej=5e-07        $ 1:1 to the NMOS diode
Nbn_7 bnc bnc vss vss nmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=5e-07 pdej=5e-07
Nbn_8 dum bnc vss vss nmos_lvt l=20n nfin=128 asej=1.175e-13 adej=1.175e-13 psej=3.524e-06 pdej=3.524e-06       $ pull, B = 8
* PMOS-input half
Nbp_t bpt vbp vdd vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07         $ tail 4.2 uA
Nbp_h bpt vbp bph vdd pmos_lvt l=20n nfin=36 asej=3.305e-14 adej=3.305e-14 psej=1.04e-06 pdej=1.04e-06        $ hold boost: +38 uA
Nbp_hs bph holdb vdd vdd pmos_slvt l=20n nfin=10 asej=9.18e-15 adej=9.18e-15 psej=3.38e-07 pdej=3.38e-07
Nbp_f bpt vbp bpf vdd pmos_lvt l=20n nfin=18 asej=1.652e-14 adej=1.652e-14 psej=5.54e-07 pdej=5.54e-07        $ fast boost: +19 uA
Nbp_fs bpf fastb vdd vdd pmos_slvt l=20n nfin=5 asej=4.59e-15 adej=4.59e-15 psej=2.03e-07 pdej=2.03e-07
Nbp_1 bpa bin bpt vdd pmos_slvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=5e-07 pdej=5e-07       $ + input
Nbp_2 bpb bfb bpt vdd pmos_slvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=5e-07 pdej=5e-07       $ - input
Nbp_3 bpa bpa vss vss nmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=5e-07 pdej=5e-07        $ diode loads
Nbp_4 bpb bpb vss vss nmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=5e-07 pdej=5e-07
Nbp_5 dum bpa vss vss nmos_lvt l=20n nfin=128 asej=1.175e-13 adej=1.175e-13 psej=3.524e-06 pdej=3.524e-06       $ pull, B = 8 (less pull as the + input rises)
Nbp_6 bpc bpb vss vss nmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=5e-07 pdej=5e-07        $ 1:1 to the PMOS diode
Nbp_7 bpc bpc vdd vdd pmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=5e-07 pdej=5e-07
Nbp_8 dum bpc vdd vdd pmos_lvt l=20n nfin=128 asej=1.175e-13 adej=1.175e-13 psej=3.524e-06 pdej=3.524e-06       $ push, B = 8
cdum dum vss {cscale*1p}                            $ output pole of the buffer (about 100 MHz) and reservoir for the steered pulses
* hold: dum drives out
Nho_n dum hold out vss nmos_slvt l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=9.32e-07 pdej=9.32e-07      $ about 100 ohm with the PMOS at mid-supply
Nho_p dum holdb out vdd pmos_slvt l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=9.32e-07 pdej=9.32e-07
*
* ================= wire loads =================
cw1 holdb vss {cwire}
cw2 fastb vss {cwire}
cw3 gpo vss {cwire}
cw4 gpo_x vss {cwire}
cw5 gpd vss {cwire}
cw6 gpd_x vss {cwire}
cw7 gno vss {cwire}
cw8 gno_x vss {cwire}
cw9 gdd vss {cwire}
cw10 gdd_x vss {cwire}
cw11 tlb vss {cwire}
cw12 tl0 vss {cwire}
cw13 tl1 vss {cwire}
cw14 tl2 vss {cwire}
cw18 vgn vss {cwire}
cw19 nrs vss {cwire}
cw20 cpd vss {cwire}
cw21 vcp vss {cwire}
cw22 vcn vss {cwire}
cw23 cnd vss {cwire}
cw24 ups vss {cwire}
cw25 upfs vss {cwire}
cw26 kp vss {cwire}
cw27 fcp vss {cwire}
cw28 dns vss {cwire}
cw29 dnfs vss {cwire}
cw30 kn vss {cwire}
cw31 fcn vss {cwire}
cw32 bin vss {cwire}
cw33 bnt vss {cwire}
cw34 bnh vss {cwire}
cw35 bnf vss {cwire}
cw36 bna vss {cwire}
cw37 bnb vss {cwire}
cw38 bnc vss {cwire}
cw39 bpt vss {cwire}
cw40 bph vss {cwire}
cw41 bpf vss {cwire}
cw42 bpa vss {cwire}
cw43 bpb vss {cwire}
cw44 bpc vss {cwire}
cw45 dum vss {cwire}
cw46 trim0b vss {cwire}
cw47 trim1b vss {cwire}
cw48 trim2b vss {cwire}
cw49 rps vss {cwire}
cw50 rpk vss {cwire}
cw51 rx vss {cwire}
cw52 rnk vss {cwire}
cw53 rns vss {cwire}
cw54 ant vss {cwire}
cw55 ana vss {cwire}
cw56 anb vss {cwire}
cw57 anc vss {cwire}
cw58 apt vss {cwire}
cw59 apa vss {cwire}
cw60 apb vss {cwire}
cw61 apc vss {cwire}
cw62 vgp vss {cwire}
cw63 rpfs vss {cwire}
cw64 rnfs vss {cwire}
cw66 nks vss {cwire}
cw68 pd vss {cwire}
cw67 prs vss {cwire}
cw65 bfb vss {cwire}
cw69 kpf vss {cwire}
cw70 knf vss {cwire}
cw71 rpfk vss {cwire}
cw72 rnfk vss {cwire}
cw73 gpof vss {cwire}
cw74 gpof_x vss {cwire}
cw75 gpof_y vss {cwire}
cw76 gpdf vss {cwire}
cw77 gpdf_x vss {cwire}
cw78 gpdf_y vss {cwire}
cw79 gnof vss {cwire}
cw80 gnof_x vss {cwire}
cw81 gnof_y vss {cwire}
cw82 gddf vss {cwire}
cw83 gddf_x vss {cwire}
cw84 gddf_y vss {cwire}
.ends hutil_cp
