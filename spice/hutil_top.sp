* hutil_top: the analog part of HUTIL, wiring the leaf blocks (architecture section 1).
* Not a leaf cell: decks .include it after the cells' netlist. The logic (MASH, band search,
* sequencer) sits outside and reaches these ports through real inverters.
*
* Ports: vdd vss en ref pfd_rst_n mmd_rst_n hold pre fast trim0 trim1 trim2 b0 b1 b2 b3 b4
*        m0 m1 m2 m3 m4 fb vctrl vco out2 clkout
*   ref        250 MHz reference (through the bench's or the tile's own inverter)
*   fb         feedback clock from the MMD (to the PFD here, and out to the MASH)
*   vctrl      control voltage (observed by benches)
*   vco, out2  VCO output and tracking-divider output (observed by benches)
*   clkout     output buffer's drive into the tile clock tree
.subckt hutil_top vdd vss en ref pfd_rst_n mmd_rst_n hold pre fast trim0 trim1 trim2
+ b0 b1 b2 b3 b4 m0 m1 m2 m3 m4 fb vctrl vco out2 clkout
Xbias vdd vss en vbn vbp vmid hutil_bias
Xpfd  vdd vss ref fb pfd_rst_n up upb dn dnb hutil_pfd
Xcp   vdd vss up upb dn dnb hold fast trim0 trim1 trim2 vbn vbp vmid cpout hutil_cp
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
.ends hutil_top
