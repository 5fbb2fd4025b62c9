* hutil_lpf: passive third-order loop filter (ASAP7, 0.7 V), with precharge and fast-gear switches.
* Junction areas and perimeters (asej adej psej pdej) are written from nfin by tools/junctions.py.
.subckt hutil_lpf vdd vss in out pre fast

* passive network, every R {rscale*R}, every C {cscale*C}
R1a in m1 {rscale*1.65k}      $ half of R1: shorted in fast gear, R1/2 at Icp x4 keeps the margin
R1b m1 n1 {rscale*1.65k}      $ other half of R1
C1 n1 vss {cscale*80p}         $ integrating capacitor
C2 in vss {cscale*2p}          $ first pole with R1
R3 in out {rscale*2k}         $ third-order section
C3 out vss {cscale*0.5p}

* Every switch has its gates and wells on the rails: in fast gear a DN-heavy pulse train pulls in
* 0.3-0.5 V below n1 and m1, and no switch may then turn on or forward-bias a well.
* fast switch across R1a: 128 fins each side, Ron well under R1/2 over the window at every corner
Nnsf in fast m1 vss nmos_lvt l=20n nfin=128 asej=1.175e-13 adej=1.175e-13 psej=3.524e-06 pdej=3.524e-06   $ lvt: carries the low half of the window
Npsf in gpf m1 vdd pmos_rvt l=20n nfin=128 asej=1.175e-13 adej=1.175e-13 psej=3.524e-06 pdej=3.524e-06    $ rvt: carries the top half; low leakage when off
* its gate driver: gpf = not fast, from the rails
Npdf gpf fast vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07      $ gate only: 2 fins turn it in tens of ps
Nndf gpf fast vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07

* precharge switches: across R1 (64 fins) and across R3 (48 fins)
Nnsp1 in pre n1 vss nmos_lvt l=20n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=1.796e-06 pdej=1.796e-06    $ C1 follows in with a time constant of 10-25 ns
Npsp1 in gpp n1 vdd pmos_rvt l=20n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=1.796e-06 pdej=1.796e-06
Nnsp2 in pre out vss nmos_lvt l=20n nfin=48 asej=4.406e-14 adej=4.406e-14 psej=1.364e-06 pdej=1.364e-06   $ R3 C3 is only 1 ns: C3 needs no speed,
Npsp2 in gpp out vdd pmos_rvt l=20n nfin=48 asej=4.406e-14 adej=4.406e-14 psej=1.364e-06 pdej=1.364e-06    $ and fewer fins keep capacitance off out
* their gate driver: gpp = not pre, from the rails
Npdp gpp pre vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nndp gpp pre vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07

* estimated wire load on each internal net
cw1 m1 vss {cwire}
cw2 n1 vss {cwire}
cw3 gpf vss {cwire}
cw4 gpp vss {cwire}
.ends hutil_lpf
