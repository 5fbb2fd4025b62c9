* hutil_mmd: multi-modulus feedback divider, four 2/3 cells in TSPC logic, extended range 4..31.
* Junction areas and perimeters (asej adej psej pdej) are written from nfin by tools/junctions.py.

* ---------------------------------------------------------------------------------------------
* TSPC flop, Q forced low while k is low (k active-high enable of the flop's state): a static
* force holds the dynamic output node while the cell is idle or in reset, so no state floats while
* a clock is stopped.
.subckt hutil_mmd_dffr vdd vss d ck k q
Np1 a d vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08     $ stage 1 pull-up, 1 fin: n1 only charges during clk low
Np2 n1 ck a vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08     $ stage 1 clock device, 1 fin
Nn1 n1 d vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08    $ stage 1 pull-down, 1 fin
Np3 n2 ck vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08   $ precharge of n2 during clk low, 1 fin
Nn2 n2 n1 b vss nmos_rvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07     $ evaluate stack, 2 fins: sets clk-to-Q at 5 GHz
Nn3 b ck vss vss nmos_rvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07    $ evaluate clock foot, 2 fins
Np4 qb n2 vdd vdd pmos_rvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07   $ output stage pull-up, 2 fins
Nn4 qb ck c vss nmos_rvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07     $ output stage clocked pull-down, 2 fins (3-stack)
Nn5 c n2 e vss nmos_rvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07      $ output stage data pull-down, 2 fins
Nn6 e k vss vss nmos_rvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07     $ force: breaks the pull-down while k is low, 2 fins
Np5 qb k vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08    $ force: holds qb high (Q low) statically while k is low
Np6 q qb vdd vdd pmos_rvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07    $ output inverter, 2 fins: drives next cell's clock
Nn7 q qb vss vss nmos_rvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07    $ output inverter, 2 fins
cw1 a vss {cwire}
cw2 n1 vss {cwire}
cw3 b vss {cwire}
cw4 n2 vss {cwire}
cw5 qb vss {cwire}
cw6 c vss {cwire}
cw7 e vss {cwire}
.ends hutil_mmd_dffr

* TSPC flop, Q forced high while kb is high.
.subckt hutil_mmd_dffs vdd vss d ck kb q
Np1 a d vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08     $ stage 1 pull-up, 1 fin
Np2 n1 ck a vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08     $ stage 1 clock device, 1 fin
Nn1 n1 d vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08    $ stage 1 pull-down, 1 fin
Np3 n2 ck vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08   $ precharge of n2, 1 fin
Nn2 n2 n1 b vss nmos_rvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07     $ evaluate stack, 2 fins
Nn3 b ck vss vss nmos_rvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07    $ evaluate clock foot, 2 fins
Np7 g kb vdd vdd pmos_rvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07    $ force: breaks the pull-up while kb is high, 2 fins
Np4 qb n2 g vdd pmos_rvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07     $ output stage pull-up, 2 fins
Nn4 qb ck c vss nmos_rvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07     $ output stage clocked pull-down, 2 fins
Nn5 c n2 vss vss nmos_rvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07    $ output stage data pull-down, 2 fins
Nn6 qb kb vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08   $ force: holds qb low (Q high) statically while kb is high
Np6 q qb vdd vdd pmos_rvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07    $ output inverter, 2 fins
Nn7 q qb vss vss nmos_rvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07    $ output inverter, 2 fins
cw1 a vss {cwire}
cw2 n1 vss {cwire}
cw3 b vss {cwire}
cw4 n2 vss {cwire}
cw5 qb vss {cwire}
cw6 c vss {cwire}
cw7 g vss {cwire}
.ends hutil_mmd_dffs

* Static latch, open while e is high, reset to 0 while rstb is low.
.subckt hutil_mmd_latr vdd vss d e eb rstb q
Nt1 d e m vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08       $ input gate, 1 fin: opens once a cycle, slow
Nt2 d eb m vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08      $ input gate, 1 fin
Nn1 x m s vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08       $ NAND(m, rstb), 1 fin
Nn2 s rstb vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  $ NAND reset input, 1 fin
Np1 x m vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08     $ NAND, 1 fin
Np2 x rstb vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  $ NAND reset input: x high, q low
Nn3 f x vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08     $ feedback inverter, 1 fin (keeps m while closed)
Np3 f x vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08     $ feedback inverter, 1 fin
Nt3 f eb m vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08      $ feedback gate, closed while e is high
Nt4 f e m vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08       $ feedback gate
Nn4 q x vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08     $ output inverter, 1 fin: drives 2-3 gate inputs
Np4 q x vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08     $ output inverter
cw1 m vss {cwire}
cw2 x vss {cwire}
cw3 s vss {cwire}
cw4 f vss {cwire}
.ends hutil_mmd_latr

* Static latch, open while e is high, set to 1 while rst is high.
.subckt hutil_mmd_lats vdd vss d e eb rst q
Nt1 d e m vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08       $ input gate, 1 fin
Nt2 d eb m vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08      $ input gate, 1 fin
Np1 s m vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08     $ NOR(m, rst), 1 fin
Np2 x rst s vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08     $ NOR reset input, 1 fin
Nn1 x m vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08     $ NOR, 1 fin
Nn2 x rst vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08   $ NOR set input: x low, q high
Nn3 f x vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08     $ feedback inverter, 1 fin
Np3 f x vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08     $ feedback inverter, 1 fin
Nt3 f eb m vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08      $ feedback gate
Nt4 f e m vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08       $ feedback gate
Nn4 q x vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08     $ output inverter, 1 fin
Np4 q x vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08     $ output inverter
cw1 m vss {cwire}
cw2 x vss {cwire}
cw3 s vss {cwire}
cw4 f vss {cwire}
.ends hutil_mmd_lats

* Inverters, 1 and 2 fins each side.
.subckt hutil_mmd_inv1 vdd vss a y
Nn1 y a vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08     $ 1 fin: one or two gate loads
Np1 y a vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
.ends hutil_mmd_inv1

.subckt hutil_mmd_inv2 vdd vss a y
Nn1 y a vss vss nmos_rvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07     $ 2 fins: clk-rate nodes and fan-out of 4-8
Np1 y a vdd vdd pmos_rvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
.ends hutil_mmd_inv2

* y = ~(a & b)
.subckt hutil_mmd_nand2 vdd vss a b y
Nn1 y a s vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08       $ 1 fin: logic of the slow cells
Nn2 s b vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Np1 y a vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Np2 y b vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
cw1 s vss {cwire}
.ends hutil_mmd_nand2

* y = ~(a & b & c)
.subckt hutil_mmd_nand3 vdd vss a b c y
Nn1 y a s1 vss nmos_rvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07      $ 2 fins: cell 0 path at clk rate, 3-stack
Nn2 s1 b s2 vss nmos_rvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nn3 s2 c vss vss nmos_rvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Np1 y a vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08     $ 1 fin each, three in parallel
Np2 y b vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Np3 y c vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
cw1 s1 vss {cwire}
cw2 s2 vss {cwire}
.ends hutil_mmd_nand3

* y = ~(a | b)
.subckt hutil_mmd_nor2 vdd vss a b y
Np1 s a vdd vdd pmos_rvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07     $ 2 fins: rclk drives ten latch gates
Np2 y b s vdd pmos_rvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nn1 y a vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nn2 y b vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
cw1 s vss {cwire}
.ends hutil_mmd_nor2

* y = ~((a1 & a2) | b | c)
.subckt hutil_mmd_aoi211 vdd vss a1 a2 b c y
Nn1 y a1 s vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08      $ 1 fin pull-downs
Nn2 s a2 vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nn3 y b vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nn4 y c vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Np1 t1 a1 vdd vdd pmos_rvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07   $ 2 fins: 3-stack pull-up sets the cell-0 toggle time
Np2 t1 a2 vdd vdd pmos_rvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Np3 t2 b t1 vdd pmos_rvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Np4 y c t2 vdd pmos_rvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
cw1 s vss {cwire}
cw2 t1 vss {cwire}
cw3 t2 vss {cwire}
.ends hutil_mmd_aoi211

* y = ~((a | b) & c)
.subckt hutil_mmd_oai21 vdd vss a b c y
Nn1 y a s vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08       $ 1 fin: static enable logic
Nn2 y b s vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nn3 s c vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Np1 t a vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Np2 y b t vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Np3 y c vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
cw1 s vss {cwire}
cw2 t vss {cwire}
.ends hutil_mmd_oai21

* ---------------------------------------------------------------------------------------------
.subckt hutil_mmd vdd vss rst_n clk m0 m1 m2 m3 m4 out
* clock input buffer: one small gate load on the tracking divider's buffer, then the clk tree
Xck1 vdd vss clk ckb hutil_mmd_inv2                $ 2 fins: light load on OUT2
Nnck ck ckb vss vss nmos_rvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07          $ 4 fins: drives 7 flops (about 40 fins of gate)
Npck ck ckb vdd vdd pmos_rvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07          $ 4 fins
* reset: input inverter pair, then a two-flop synchroniser that releases en on a clk edge
Xrs1 vdd vss rst_n rst hutil_mmd_inv1              $ rst, active high: sets R1, R2 bit 3
Xrs2 vdd vss rst rsb hutil_mmd_inv1                $ rsb, active low: clears the other bits, flops
Xsy1 vdd vss vdd ck rsb sy1 hutil_mmd_dffr
Xsy2 vdd vss sy1 ck rsb en hutil_mmd_dffr
Xenb vdd vss en enb hutil_mmd_inv2                 $ 2 fins: enb goes to three gate inputs (9 fins)
* enables of cells 2 and 3 from R2's extension bits
Xe2 vdd vss r4 r3 en en2b hutil_mmd_oai21          $ en2b = ~((m4 | m3) & en)
Xe2i vdd vss en2b en2 hutil_mmd_inv1
Xe3 vdd vss en r4 en3b hutil_mmd_nand2             $ en3b = ~(m4 & en)
Xe3i vdd vss en3b en3 hutil_mmd_inv1
* cell 0, clocked by clk
Xd0q vdd vss mo0 r0 q0 enb d0q hutil_mmd_aoi211
Xf0q vdd vss d0q ck en q0 hutil_mmd_dffr
Xd0m vdd vss en q0 mo1 n0m hutil_mmd_nand3         $ n0m low in the clk period before the reload
Xd0i vdd vss n0m d0m hutil_mmd_inv2
Xf0m vdd vss d0m ck en mo0 hutil_mmd_dffr
* cell 1, clocked by q0
Xd1q vdd vss mo1 r1 q1 enb d1q hutil_mmd_aoi211
Xf1q vdd vss d1q q0 en q1 hutil_mmd_dffr
Xd1a vdd vss q1 mo2 n1m hutil_mmd_nand2
Xd1b vdd vss en n1m d1m hutil_mmd_nand2            $ d1m = ~en | (q1 & mo2)
Xf1m vdd vss d1m q0 enb mo1 hutil_mmd_dffs
* cell 2, clocked by q1; idle (q2=0, mo2=1) unless m4|m3
Xd2q vdd vss mo2 r2 q2 en2b d2q hutil_mmd_aoi211
Xf2q vdd vss d2q q1 en2 q2 hutil_mmd_dffr
Xd2a vdd vss q2 mo3 n2m hutil_mmd_nand2
Xd2b vdd vss en2 n2m d2m hutil_mmd_nand2
Xf2m vdd vss d2m q1 en2b mo2 hutil_mmd_dffs
* cell 3, clocked by q2; idle unless m4; its mi is tied high (last cell)
Xd3q vdd vss mo3 r3 q3 en3b d3q hutil_mmd_aoi211
Xf3q vdd vss d3q q2 en3 q3 hutil_mmd_dffr
Xd3a vdd vss q3 vdd n3m hutil_mmd_nand2
Xd3b vdd vss en3 n3m d3m hutil_mmd_nand2
Xf3m vdd vss d3m q2 en3b mo3 hutil_mmd_dffs
* sampling instant of the pins: mo0 delayed by three clk periods
Xs1 vdd vss mo0 ck en s1 hutil_mmd_dffr
Xs2 vdd vss s1 ck en s2 hutil_mmd_dffr
Xs3 vdd vss s2 ck en s3 hutil_mmd_dffr
Xs3i vdd vss s3 s3b hutil_mmd_inv2                 $ 2 fins: five latch gates
* R1: the m pins, open t = 3..4 after the reload; reset to M = 8 (01000).
* R1 and R2 are open together at M = 4 (t = 3.5 to 4): moduli from 5 keep them apart.
Xa0 vdd vss m0 s3 s3b rsb a0 hutil_mmd_latr
Xa1 vdd vss m1 s3 s3b rsb a1 hutil_mmd_latr
Xa2 vdd vss m2 s3 s3b rsb a2 hutil_mmd_latr
Xa3 vdd vss m3 s3 s3b rst a3 hutil_mmd_lats
Xa4 vdd vss m4 s3 s3b rsb a4 hutil_mmd_latr
* R2: R1, open in the last clk low phase before the reload
Xrc vdd vss n0m ck rclk hutil_mmd_nor2             $ rclk = ~n0m & ~clk
Xrci vdd vss rclk rclkb hutil_mmd_inv2             $ 2 fins: five latch gates
Xb0 vdd vss a0 rclk rclkb rsb r0 hutil_mmd_latr
Xb1 vdd vss a1 rclk rclkb rsb r1 hutil_mmd_latr
Xb2 vdd vss a2 rclk rclkb rsb r2 hutil_mmd_latr
Xb3 vdd vss a3 rclk rclkb rst r3 hutil_mmd_lats
Xb4 vdd vss a4 rclk rclkb rsb r4 hutil_mmd_latr
* output buffer: mo0 to out; load is the PFD fb input and the modulator's clock inverter
Xo1 vdd vss mo0 ob hutil_mmd_inv2                  $ 2 fins: light load on mo0
Nno out ob vss vss nmos_rvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07           $ 4 fins: about 3 fF load, edge near 10 ps
Npo out ob vdd vdd pmos_rvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07           $ 4 fins
* estimated wire load on each local net
cw1 ckb vss {cwire}
cw2 ck vss {cwire}
cw3 rst vss {cwire}
cw4 rsb vss {cwire}
cw5 sy1 vss {cwire}
cw6 en vss {cwire}
cw7 enb vss {cwire}
cw8 en2 vss {cwire}
cw9 en2b vss {cwire}
cw10 en3 vss {cwire}
cw11 en3b vss {cwire}
cw12 d0q vss {cwire}
cw13 q0 vss {cwire}
cw14 n0m vss {cwire}
cw15 d0m vss {cwire}
cw16 mo0 vss {cwire}
cw17 d1q vss {cwire}
cw18 q1 vss {cwire}
cw19 n1m vss {cwire}
cw20 d1m vss {cwire}
cw21 mo1 vss {cwire}
cw22 d2q vss {cwire}
cw23 q2 vss {cwire}
cw24 n2m vss {cwire}
cw25 d2m vss {cwire}
cw26 mo2 vss {cwire}
cw27 d3q vss {cwire}
cw28 q3 vss {cwire}
cw29 n3m vss {cwire}
cw30 d3m vss {cwire}
cw31 mo3 vss {cwire}
cw32 s1 vss {cwire}
cw33 s2 vss {cwire}
cw34 s3 vss {cwire}
cw35 s3b vss {cwire}
cw36 a0 vss {cwire}
cw37 a1 vss {cwire}
cw38 a2 vss {cwire}
cw39 a3 vss {cwire}
cw40 a4 vss {cwire}
cw41 rclk vss {cwire}
cw42 rclkb vss {cwire}
cw43 r0 vss {cwire}
cw44 r1 vss {cwire}
cw45 r2 vss {cwire}
cw46 r3 vss {cwire}
cw47 r4 vss {cwire}
cw48 ob vss {cwire}
.ends hutil_mmd
