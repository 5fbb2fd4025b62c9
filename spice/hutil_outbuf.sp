* hutil_outbuf: tapered inverter chain from OUT2 to the tile clock tree.
* Junction areas and perimeters (asej adej psej pdej) are written from nfin by tools/junctions.py.
.subckt hutil_outbuf vdd vss in out
* stage 1: 2 fins each, light load on the divider buffer
Nn1 x1 in vss vss nmos_rvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Np1 x1 in vdd vdd pmos_rvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
* stage 2: x3
Nn2 x2 x1 vss vss nmos_rvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=2.3e-07 pdej=2.3e-07
Np2 x2 x1 vdd vdd pmos_rvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=2.3e-07 pdej=2.3e-07
* stage 3 (non-inverting overall needs an even count, so a fourth follows): x3
Nn3 x3 x2 vss vss nmos_rvt l=20n nfin=18 asej=1.652e-14 adej=1.652e-14 psej=5.54e-07 pdej=5.54e-07
Np3 x3 x2 vdd vdd pmos_rvt l=20n nfin=18 asej=1.652e-14 adej=1.652e-14 psej=5.54e-07 pdej=5.54e-07
* stage 4: x2, drives the clock tree's root (about 110 fF)
Nn4 out x3 vss vss nmos_rvt l=20n nfin=36 asej=3.305e-14 adej=3.305e-14 psej=1.04e-06 pdej=1.04e-06
Np4 out x3 vdd vdd pmos_rvt l=20n nfin=36 asej=3.305e-14 adej=3.305e-14 psej=1.04e-06 pdej=1.04e-06
* estimated wire load on each local net
cw1 x1 vss {cwire}
cw2 x2 vss {cwire}
cw3 x3 vss {cwire}
.ends hutil_outbuf
