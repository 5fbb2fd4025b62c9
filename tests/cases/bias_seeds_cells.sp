* Cells for tests/test_bias_seeds.py: a bias with the port list, reference resistor and start-up
* switch of hutil_bias, and a pump with the port list of hutil_cp. Not a circuit to simulate.
.subckt hutil_bias vdd vss en vbn vbp vmid
Nen_p enb en vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08   $ a comment
Npr1 ra vbp vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npr2 ra vbp vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
rref ra vss {rscale*41k}                            $ the one resistor
Nsw vbp su vbn vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nnd vbn vbn vss vss nmos_lvt l=20n nfin=9 asej=8.262e-15 adej=8.262e-15 psej=3.11e-07 pdej=3.11e-07
cvbn vbn vss {cscale*1p}
.ends hutil_bias
.subckt hutil_cp vdd vss up upb dn dnb hold fast trim0 trim1 trim2 cal0 cal1 cal2 cal3 cal4 cal5 calen vbn vbp vmid out csense cref
Na out up vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
.ends hutil_cp
