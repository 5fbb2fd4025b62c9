* hutil_top: the analog part of HUTIL, wiring the leaf blocks.
* Decks .include this after the leaf cells' netlists, whose subcircuits it instantiates.
.subckt hutil_top vdd vss en ref pfd_rst_n mmd_rst_n hold pre fast trim0 trim1 trim2
+ b0 b1 b2 b3 b4 m0 m1 m2 m3 m4 fb vctrl vco out2 clkout cal0 cal1 cal2 cal3 cal4 cal5 calen calclk icmp
Xbias vdd vss en vbn vbp vmid hutil_bias
Xpfd  vdd vss ref fb pfd_rst_n up upb dn dnb hutil_pfd
Xcp   vdd vss up upb dn dnb hold fast trim0 trim1 trim2 cal0 cal1 cal2 cal3 cal4 cal5 calen vbn vbp vmid cpout csense cref hutil_cp
* the pump's calibration comparator: inp cref, inn csense, so that icmp = 1 when the pump's current
* is too large (csense below vdd/2); clocked by the logic's calclk, which is low outside SEARCH
Xcmp  vdd vss calclk cref csense icmp hutil_cmp
Xlpf  vdd vss cpout vctrl pre fast hutil_lpf
Xvco  vdd vss en vctrl b0 b1 b2 b3 b4 vco vcobp vcobn hutil_vco
Xilfd vdd vss en vco vcobp vcobn b0 b1 b2 b3 b4 out2 hutil_ilfd
Xmmd  vdd vss mmd_rst_n out2 m0 m1 m2 m3 m4 fb hutil_mmd
Xob   vdd vss out2 clkout hutil_outbuf
* estimated wire load on each net between blocks
cwup   up    vss {cwire}
cwupb  upb   vss {cwire}
cwdn   dn    vss {cwire}
cwdnb  dnb   vss {cwire}
cwvbn  vbn   vss {cwire}
cwvbp  vbp   vss {cwire}
cwvmid vmid  vss {cwire}
cwcp   cpout vss {cwire}
cwvc   vctrl vss {cwire}
cwvco  vco   vss {cwire}
cwvcobp vcobp vss {cwire}
cwvcobn vcobn vss {cwire}
cwout2 out2  vss {cwire}
cwfb   fb    vss {cwire}
cwcs   csense vss {cwire}
cwcr   cref  vss {cwire}
cwcclk calclk vss {cwire}
cwicmp icmp  vss {cwire}
.ends hutil_top
