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
Npr1 ra vbp vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08   $ 8 one-fin lines, 8.5 uA: about 1 uA a fin (weak-moderate inversion);
Npr2 ra vbp vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08   $ split with Npc and Nnd, since vbn's current per fin
Npr3 ra vbp vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08   $ follows their three draws (the start-up's detector
Npr4 ra vbp vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08   $ and the pump's mirrors read it)
Npr5 ra vbp vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npr6 ra vbp vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npr7 ra vbp vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npr8 ra vbp vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
rref ra vss {rscale*41k}                            $ the one resistor: 0.35 V / 41 k = 8.5 uA at tt (sets Icp = 80 uA at code 4)
* --- vbn: a copy of Iref into an NMOS diode ---
Npc1 vbn vbp vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08   $ copy of Npr, 8 one-fin lines, drain near 0.3 V
Npc2 vbn vbp vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npc3 vbn vbp vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npc4 vbn vbp vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npc5 vbn vbp vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npc6 vbn vbp vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npc7 vbn vbp vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npc8 vbn vbp vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nnd1 vbn vbn vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08   $ 9 one-fin lines: 0.95 uA a fin for the charge pump's NMOS mirrors
Nnd2 vbn vbn vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nnd3 vbn vbn vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nnd4 vbn vbn vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nnd5 vbn vbn vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nnd6 vbn vbn vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nnd7 vbn vbn vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nnd8 vbn vbn vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nnd9 vbn vbn vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
cvbn vbn vss {cscale*1p}                            $ holds vbn against gate kicks in the charge pump
* --- start-up: Nsw shares vbp's charge with vbn from en's rise until a timer ends, some 20 ns
*     after the detector lets go: the timer stays reset while vbn's copies carry less than 1/40
*     of their share of Iref or vbp's copies less than about 1/10 of theirs, so that a bias that
*     collapses, slowly or at once, starts again; each detection, however short, gives the
*     timer's whole period ---
Nsw vbp su vbn vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08           $ start-up switch: vbp's charge into vbn, both near
*                                                   their levels in 10 ns; off, its gate at 0 V sits a vbn
*                                                   below its source; 1 fin: wider, it leaves the charge
*                                                   pump's DC sweep without a solution
* su = nor(tq, enb)
Nsg_p1 sgx tq vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nsg_p2 su enb sgx vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nsg_n1 su tq vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nsg_n2 su enb vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
csu su vss {cscale*20f}                             $ su rises over about 1 ns: unloaded, 3 V/ns
* timer: tq = nor(enb, lq) with rt in its pull-up, into ct
Ntm_p1 tmx enb vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07         $ switch in series with rt: 2 fins, the two together
Ntm_p2 tmy lq tmx vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07          $ 4 % of rt (7 k at tt, 11 k at ss, 125 C)
rt tmy tq {rscale*185k}                             $ rt ct = 18.5 ns: with lq's 5 ns, su falls about 20 ns after dk at tt
ct tq vss {cscale*100f}                             $ far above tq's gate and wire load: rt ct sets the time
Ntm_n1 tq enb vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08          $ en low: ct emptied (1 fin: 5 k, 0.5 ns), ready for the next rise of en
Ntm_n2 tq lq vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08           $ lq high: ct emptied (1 fin: 5 k, 0.5 ns, well inside lq's 5 ns), the start-up runs again
* trigger: lq = not lqb rises as soon as dk does and stays high about 5 ns after dk falls (lqb
* refills through rtr), so that a detection, however short, empties ct before the timer runs: Nsw's
* own charge into vbn lets dk fall within a few ns of su's rise, before ct would be empty; no
* feedback, so no fast edge
Ntr_n lqb dk vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08            $ dk past 0.3 V: empties ctr in a few ns (microamps against rtr's 2.8 at most)
rtr vdd lqb {rscale*250k}                           $ rtr ctr = 7.5 ns: lq falls about 5 ns after dk
ctr lqb vss {cscale*30f}                            $ far above lq's gates and wire load: rtr ctr sets the hold
Ntr_p lq lqb vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08            $ inverter: drives two gates only
Ntr_m lq lqb vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
clq lq vss {cscale*10f}                             $ lq rises over 0.2 to 0.4 ns: unloaded, 3 V/ns
* dead-bias detector: dk is high while vbn's copies carry less than rdk's current, vdd/rdk =
* Iref/22 (both scale with 1/rscale), 1/40 of the copies' 16/9 Iref; while tq is low rdh joins
* rdk, so that they must carry twice as much to end a start-up as to begin one (hysteresis).
* dk is high also while vbp's copies carry under about Iref/10 (pk under Nds's threshold): vbn
* decays for hundreds of ns after vbp is lost, and Nsw's charge into vbn would let dk fall while
* vbp is still dead; vbp's copies see its loss at once
rdk vdd dk {rscale*1.8meg}                          $ 1.8 M against Rref's 41 k: Iref/22
Ndh dkh tq vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08             $ switch for rdh: 1 fin, nothing beside 1.8 M
rdh dkh dk {rscale*1.8meg}                          $ equal to rdk: twice the current while tq is low
Npk1 pk vbp vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08   $ 8 one-fin copies of Npr, Iref: their sum
Npk2 pk vbp vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08   $ spreads a third as much as one line's
Npk3 pk vbp vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npk4 pk vbp vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npk5 pk vbp vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npk6 pk vbp vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npk7 pk vbp vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npk8 pk vbp vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
rpk pk vss {rscale*300k}                            $ 300 k: pk at Nds's 0.25 V at about Iref/10; vbp dead,
*                                                   the copies' leakage holds pk near 40 mV at 125 C
Nds dks pk vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07           $ under vbn's copies: 2 fins, tens of mV at their 15 uA;
*                                                   vbp dead, pk near 40 mV leaves it off (4 fins leaked at ff, 125 C)
Ndk1 dk vbn dks vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08            $ 16 one-fin copies of vbn's diode, 16/9 Iref: one draw
Ndk2 dk vbn dks vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08            $ a line, so their sum spreads a quarter as much as one
Ndk3 dk vbn dks vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ndk4 dk vbn dks vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ndk5 dk vbn dks vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ndk6 dk vbn dks vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ndk7 dk vbn dks vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ndk8 dk vbn dks vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ndk9 dk vbn dks vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ndk10 dk vbn dks vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ndk11 dk vbn dks vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ndk12 dk vbn dks vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ndk13 dk vbn dks vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ndk14 dk vbn dks vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ndk15 dk vbn dks vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ndk16 dk vbn dks vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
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
cw8 tq vss {cwire}
cw14 su vss {cwire}
cw17 sgx vss {cwire}
cw16 dk vss {cwire}
cw18 tmx vss {cwire}
cw19 tmy vss {cwire}
cw20 dkh vss {cwire}
cw21 lqb vss {cwire}
cw22 lq vss {cwire}
cw23 pk vss {cwire}
cw24 dks vss {cwire}
cw11 a2t vss {cwire}
cw12 a2d vss {cwire}
.ends hutil_bias
