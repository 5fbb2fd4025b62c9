* hutil_pfd: tri-state phase-frequency detector (ASAP7, 0.7 V), hand-written static CMOS.
* Junction areas and perimeters (asej adej psej pdej) are written from nfin by tools/junctions.py.
.subckt hutil_pfd vdd vss ref fb rst_n up upb dn dnb

* ---------------- ref side (up) ----------------
* ucb = not ref: master's set condition (clock low)
Npuc  ucb ref vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08   $ minimum: 2 of ref's 5 fins of load
Nnuc  ucb ref vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
* usa = NAND(ucb, rn): active-low set of the master, blocked while reset
Npusa1 usa ucb vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  $ minimum: off the critical edge
Npusa2 usa rn  vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nnusa1 usa ucb xusa vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nnusa2 xusa rn vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
* master latch: ua = NAND(usa, uab), uab = NAND(rn, ua)
Npua1 ua usa vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08    $ minimum: the master has a half period to settle
Npua2 ua uab vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nnua1 ua usa xua vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nnua2 xua uab vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npuab1 uab rn vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npuab2 uab ua vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nnuab1 uab rn xuab vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nnuab2 xuab ua vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
* usq = NAND3(ref, ua, rn): active-low set of the slave on the rising clock edge
Npusq1 usq ref vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  $ pull-up only resets usq: minimum
Npusq2 usq ua  vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npusq3 usq rn  vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  $ on the reset loop: rn low lifts usq
Nnusq1 usq ref xusq1 vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 $ 3-stack on the clock-to-up edge: 2 fins
Nnusq2 xusq1 ua xusq2 vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nnusq3 xusq2 rn vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
* slave latch: uq = AOI21(usq & uqb, r), i.e. NAND(usq, uqb) cleared directly by r; uqb = NAND(rn, uq);
* uq is the logical up
Npuq1 uq r yuq vdd pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07      $ series reset device: 3 fins keep the clock-to-up edge fast
Npuq2 yuq usq vdd vdd pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07
Npuq3 yuq uqb vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nnuq1 uq usq xuq vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nnuq2 xuq uqb vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nnuq3 uq r vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07      $ direct reset: r clears uq in one stage
Npuqb1 uqb rn vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08   $ reset path: rn low lifts uqb
Npuqb2 uqb uq vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nnuqb1 uqb rn xuqb vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nnuqb2 xuqb uq vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
* output path, true: uq -> uo1 -> up
Npuo1 uo1 uq vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07    $ 2 fins: matches the transmission gate's delay into the 6-fin output stage
Nnuo1 uo1 uq vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
* output path, complement: uq -> always-on transmission gate -> uo2 -> upb
Nnutg uq vdd uo2 vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08    $ always on: a one-stage delay with no inversion
Nputg uq vss uo2 vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
* output inverters: 3 fins drive a hutil_cp gate input (2 + 4 fins) and wire, edges near 10 ps
Npuo up uo1 vdd vdd pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07
Nnuo up uo1 vss vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07
Npub upb uo2 vdd vdd pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07    $ equal to up's driver: matched edges
Nnub upb uo2 vss vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07

* ---------------- fb side (dn): same as the ref side ----------------
Npdc  dcb fb vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nndc  dcb fb vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npdsa1 dsa dcb vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npdsa2 dsa rn  vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nndsa1 dsa dcb xdsa vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nndsa2 xdsa rn vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npda1 da dsa vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npda2 da dab vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nnda1 da dsa xda vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nnda2 xda dab vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npdab1 dab rn vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npdab2 dab da vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nndab1 dab rn xdab vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nndab2 xdab da vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npdsq1 dsq fb vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npdsq2 dsq da vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npdsq3 dsq rn vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nndsq1 dsq fb xdsq1 vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nndsq2 xdsq1 da xdsq2 vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nndsq3 xdsq2 rn vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Npdq1 dq r ydq vdd pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07      $ series reset device: 3 fins keep the clock-to-dn edge fast
Npdq2 ydq dsq vdd vdd pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07
Npdq3 ydq dqb vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nndq1 dq dsq xdq vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nndq2 xdq dqb vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nndq3 dq r vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07      $ direct reset: r clears dq in one stage
Npdqb1 dqb rn vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npdqb2 dqb dq vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nndqb1 dqb rn xdqb vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nndqb2 xdqb dq vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npdo1 do1 dq vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nndo1 do1 dq vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nndtg dq vdd do2 vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npdtg dq vss do2 vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npdo dn do1 vdd vdd pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07
Nndo dn do1 vss vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07
Npdb dnb do2 vdd vdd pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07
Nndb dnb do2 vss vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07

* ---------------- reset path ----------------
* The overlap pulse on up and dn is this loop's delay: keep it long enough for the pump's switches
* to turn fully on, or the loop gets a dead zone.
* rb = NAND(uq, dq): falls when both are high
Nprb1 rb uq vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nprb2 rb dq vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nnrb1 rb uq xrb vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08     $ one fin, rvt: its fall sets the overlap pulse's floor
Nnrb2 xrb dq vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
* r = NAND(rb, rst_n): high to clear; rst_n low holds it high
Npr3a r rb vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07      $ rising r is the reset edge; r drives 10 fins of AOI and the rn inverter
Npr3b r rst_n vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nnr3a r rb xr vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nnr3b xr rst_n vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
* rn = not r: fans out to 8 gate inputs (18 fins), so 3 fins
Nprn rn r vdd vdd pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07
Nnrn rn r vss vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07

* estimated wire load on each internal net
cw1 ucb vss {cwire}
cw2 usa vss {cwire}
cw3 ua vss {cwire}
cw4 uab vss {cwire}
cw5 usq vss {cwire}
cw6 uq vss {cwire}
cw7 uqb vss {cwire}
cw8 uo1 vss {cwire}
cw9 uo2 vss {cwire}
cw10 dcb vss {cwire}
cw11 dsa vss {cwire}
cw12 da vss {cwire}
cw13 dab vss {cwire}
cw14 dsq vss {cwire}
cw15 dq vss {cwire}
cw16 dqb vss {cwire}
cw17 do1 vss {cwire}
cw18 do2 vss {cwire}
cw19 rb vss {cwire}
cw22 r vss {cwire}
cw23 rn vss {cwire}
cw24 xusa vss {cwire}
cw25 xua vss {cwire}
cw26 xuab vss {cwire}
cw27 xusq1 vss {cwire}
cw28 xusq2 vss {cwire}
cw29 xuq vss {cwire}
cw30 xuqb vss {cwire}
cw31 xdsa vss {cwire}
cw32 xda vss {cwire}
cw33 xdab vss {cwire}
cw34 xdsq1 vss {cwire}
cw35 xdsq2 vss {cwire}
cw36 xdq vss {cwire}
cw37 xdqb vss {cwire}
cw38 xrb vss {cwire}
cw39 xr vss {cwire}
cw40 yuq vss {cwire}
cw41 ydq vss {cwire}
.ends hutil_pfd
