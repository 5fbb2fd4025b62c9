* hutil_bias: current-mirror bias for the charge pump, and the mid-supply reference.
* Junction areas and perimeters (asej adej psej pdej) are written from nfin by tools/junctions.py.
.subckt hutil_bias vdd vss en vbn vbp vmid
* --- enable ---
Nen_p enb en vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08          $ enb = not en; drives gates only
Nen_n enb en vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
* --- vref = vdd/2: equal resistors, a switch at each end so both drops match ---
Ndv_p dvt enb vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07         $ cuts the divider when en low; 2 fins: under 1 mV drop at 1.75 uA
rdv_t dvt vref {rscale*200k}                        $ 200 k: 1.75 uA through the divider, ratio is what matters
rdv_b vref dvb {rscale*200k}                        $ equal to rdv_t: vref = vdd/2
Ndv_n dvb en vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07          $ bottom switch, matched drop to the top one
cvr vref vss {cscale*0.2p}                          $ quiets vref (pole near 8 MHz with 100 k)
* --- A1: 5-transistor amplifier, NMOS slvt pair at 0.35 V common mode ---
Na1_t a1t vbn vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07         $ tail 4/9 of Iref = 3.8 uA
Na1_p a1d ra a1t vss nmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07         $ + input: top of Rref; slvt for headroom at 0.35 V
Na1_m vbp vref a1t vss nmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07       $ - input: vref; its drain is the output vbp
Na1_l a1d a1d vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07         $ mirror diode
Na1_o vbp a1d vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07         $ mirror output; vbp follows ra: negative loop through Npr
cvbp vbp vdd {cscale*1p}                            $ dominant pole of the Iref loop (about 40 MHz crossover)
* --- reference branch: Iref = vref / Rref ---
Npr ra vbp vdd vdd pmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07            $ 8.5 uA, about 1 uA a fin (weak-moderate inversion)
rref ra vss {rscale*41k}                            $ the one resistor: 0.35 V / 41 k = 8.5 uA at tt (sets Icp = 80 uA at code 4)
* --- vbn: a copy of Iref into an NMOS diode ---
Npc vbn vbp vdd vdd pmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07           $ copy of Npr, drain near 0.3 V
Nnd vbn vbn vss vss nmos_lvt l=20n nfin=9 asej=8.262e-15 adej=8.262e-15 psej=3.11e-07 pdej=3.11e-07           $ 9 fins: 0.95 uA a fin for the charge pump's NMOS mirrors
cvbn vbn vss {cscale*1p}                            $ holds vbn against gate kicks in the charge pump
* --- start-up: vbp shorted to vbn after en rises, until the bias carries its own current ---
Nsw vbp su vbn vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08           $ start-up switch: vbp's charge into vbn, both near
*                                                   their levels in 10 ns; off, its gate at 0 V sits a vbn
*                                                   below its source; 1 fin: wider, it leaves the charge
*                                                   pump's DC sweep without a solution
* su = nor(ok, enb)
Nsg_p1 sgx ok vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nsg_p2 su enb sgx vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nsg_n1 su ok vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nsg_n2 su enb vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nok_p1 okp vbp vdd vdd pmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07        $ stacked copy of Npc: about Iref/2, and a tenth of one
Nok_p2 ok vbp okp vdd pmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07         $ device's leakage while vbp sits at vdd (125 C)
Nok_n ok vbn vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08           $ 1/9 of vbn's diode: ok rises once Iref's copy carries vbn
cok ok vss {cscale*100f}                           $ holds ok low against leakage (125 C), and Nsw on some 20 ns: vbp undershoots, A2 slews vmid faster
Nok_r ok enb vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08           $ en low: ok low, ready for the next rise of en
* --- shutdown clamps ---
Nsd_p vbp en vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07          $ en low: vbp to vdd
Nsd_n vbn enb vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07         $ en low: vbn to vss
Nsd_m vmid enb vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07        $ en low: vmid to vss
* --- A2: vmid follower, same amplifier at 8.5 uA ---
Na2_t a2t vbn vss vss nmos_lvt l=20n nfin=9 asej=8.262e-15 adej=8.262e-15 psej=3.11e-07 pdej=3.11e-07         $ tail 8.5 uA: closed-loop output resistance of some kilo-ohms
Na2_p a2d vref a2t vss nmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07       $ + input vref
Na2_m vmid vmid a2t vss nmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07      $ - input tied to the output: unity gain
Na2_l a2d a2d vdd vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07         $ mirror diode
Na2_o vmid a2d vdd vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07        $ mirror output = vmid
cvm vmid vss {cscale*2p}                            $ holds vmid against the hold switch's charge
* --- wire loads ---
cw1 enb vss {cwire}
cw2 dvt vss {cwire}
cw3 vref vss {cwire}
cw4 dvb vss {cwire}
cw5 a1t vss {cwire}
cw6 a1d vss {cwire}
cw7 ra vss {cwire}
cw8 ok vss {cwire}
cw14 su vss {cwire}
cw17 sgx vss {cwire}
cw16 okp vss {cwire}
cw11 a2t vss {cwire}
cw12 a2d vss {cwire}
.ends hutil_bias
