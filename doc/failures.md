# Design failures

Each failure met while designing HUTIL: what failed, its cause, and the fix. Figures name the
deck and corner that showed them.

## hutil_vco

- **Edges set by the inverter, not the starver.** The first ring ran at 2.6 GHz instead of about
  9 GHz (tt, scratch deck), the starver's virtual supply near vdd. Cause: 4-fin inverter devices
  weaker than the starvers. Fix: 16-fin slvt inverter devices, about 3.5 times the starver
  current, so the starver sets each edge.
- **Kvco/f too low.** 0.17 /V with the vctrl pair at l = 300 nm. Cause: too little
  transconductance against the fixed part. Fix: l = 100 nm, 0.40 /V (scratch test, tt).
- **Slow start from a symmetric state.** With every node clamped low the ring sat at its balance
  point for about 0.6 ns. Fix: the off-state holds n1 = 0, n2 = vdd, n3 = 0, with an NMOS and a
  PMOS clamp on every node so the loads stay equal.
- **Range too narrow across corners.** At a fixed code the frequency is 0.62 times tt at
  ss/125 C and 1.6 times at ff/-40 C (bench vco), so the plan's nominal 3.1 to 9.6 GHz did not
  cover 4.0 to 7.2 GHz at the extremes (band 0 at ss/125 C topped out at 5.9 GHz, band 31 at
  ff/-40 C bottomed out at 4.4 GHz). Fix: bank unit 0.6 to 0.85 fF and fixed capacitor 4 to
  1.8 fF: 2.1 to 13.4 GHz at tt. Cost: band overlap at ss/125 C falls to 24% (row 20%, design
  target 40%).
- **ngspice stopped in the bench ("timestep too small").** Causes: the extracted kit inverter's
  milliohm resistors on 0.004 fF nodes; breakpoints an exact multiple of the maximum step apart;
  maximum steps above about 6 ps. Fixes: the vco bench's static drivers use the kit's
  unextracted netlist (.cdl), breakpoint gaps are a whole number of steps plus 0.37, the step is
  capped at 4 ps (8 ps since the bench sizes its windows band by band: no stop in the six corner
  runs; a 16 ps cap at ss/125 C, bands 24 and 31, ran too and changed f_vco by 0.1%).

- **Junction capacitance took the top of the range (R18).** With source and drain junctions from
  nfin (tools/junctions.py; BSIM-CMG's default CJS and CJSWS, as the cards set none), band 0 at
  tt mid-window fell from 12.4 to 10.5 GHz (ratio bench deck, tt) and, with the divider's new
  form, band 0 at ss/125 C topped out at 6.24 GHz f_vco (bench vco, development run) against the
  7.2 GHz served. Cause: about 0.7 fF of sidewall junction on each ring node (inverter drains,
  bank switches, injection-device dummies). Fix: fixed capacitor 1.8 to 0.8 fF and the PMOS
  diode 16 to 15 fins (starvers at 16/15 of Iref); see the next item for the overlap.
- **Top-band overlap 19.5% at ss/125 C** (bench vco, development run with cf 1.0 fF, row 20%).
  Cause: a binary bank's steps are widest at the top, where the window spans only 13% at
  ss/125 C; the 0.15 fF wire load on each switch node also leaves the low bits weaker than binary
  (bit 1 worth 2.16 and bit 2 4.5 times bit 0), so the carries 1-2 and 3-4 are the widest steps.
  Fix: the vctrl pair at 5 fins a side (was 4), Kvco/f 0.44 to 0.52 /V at tt (was 0.41 to 0.51):
  overlap 33% at ss/125 C.
- **Bench vco cost 7 CPU-minutes a run** (42 of CI's 180). Fix: each band's windows sized from
  the band before it (by the band law) rather than from the law with wide margins, 3 periods
  measured after 1 of settling, step cap 8 ps (the 0.37-step breakpoint gaps keep trap going);
  a window short of edges reruns the band with wider margins. Figures within 0.17% of the old
  bench on the same cells (ss/125 C, all bands).
- **Bench vco's cost (open).** 323, 344 and 316 CPU-seconds at tt, ss and ff (both
  temperatures), against a target of 4 CPU-minutes a corner. Where it goes (ngspice's rusage,
  band 16, tt, -40 C): 1281 points, every one at the step cap (50 steps a cycle at the band's
  fastest level times its margin: about 59 a cycle over the five levels), 3.6 Newton iterations
  a point; the operating point 378 of 4995 iterations, about 100 of them a direct attempt that
  always fails before gmin stepping. Fix: gmin stepping at once (noopiter, the same operating
  point) and a 16 ps cap in place of 8 ps (the slow bands at ss ran up to 84 steps a cycle; a
  deck that stops under a step above 8 ps runs again at 8 ps, as push_b31 at ss, -40 C did under
  12.7 ps): 317, 311 and 311, every f_vco within 0.02 % at tt and ff and 0.11 % at ss. Tried and
  dropped: windows of 2.5 periods read from both edges of out (269 at tt, but the first window
  of each deck, nearest the start, moved f_vco by up to 1.2 % and dlnf_dvdd_min at 125 C from
  0.22 to 0.11 /V; the later windows by up to 0.24 %), and a quarter period of settling or none
  in place of half (9 and 13 % less a band, f_vco moved by up to 0.19 %, bands 16 and 31 at tt,
  -40 C). Not fixed.
- **Band 31 too fast at ff, -40 C; band 0 short of margin at ss, 125 C.** Bench model, ff: the
  table calibration at N = 8.0 (4.0 GHz) took band 31 with a mid-window count of 67 against 64,
  4.7% off, over CAL_TOL (4%): cal_fail on a band that reaches 4.0 GHz inside the window. Bench
  vco at mid-window: band 31 4.15 GHz at ff, -40 C, band 0 7.13 GHz at ss, 125 C (1% over the top
  target). Cause: the bank's span at one corner, f(band 0)/f(band 31) = 3.76 at ff, -40 C, short
  of the 4.0-7.2 GHz targets with 2.5% margin at both extremes. Fix: bank unit 0.85 to 0.90 fF
  (band 31 down) and fixed capacitor 0.8 to 0.55 fF (band 0 up): band 31 3.99 GHz at ff, -40 C,
  band 0 7.46 GHz at ss, 125 C at mid-window (bench vco, six runs). Cost: overlap at ss, 125 C
  33.4 to 27.7% (row 20%).
- **Targets between bands miss CAL_TOL at ss and tt.** The binary bank's steps at
  mid-window reach 13.5% at ss (carry 3-4) and 11% at tt, so a target halfway between two bands
  is up to 6.3% from both: 18% (ss, -40 C) and 26% (ss, 125 C) of the 4.0-7.2 GHz targets, 3-4%
  at tt, none at ff, are more than 4% from every band's mid-window frequency (bench vco, six runs;
  16 to 19% at ss with the bank of before the previous item). By R6's rule each such channel
  reports cal_fail although a band reaches it inside the window (read from bench vco's curves,
  not run through the model). Cause: at a fixed code f moves 2.15x (band 0) to 3.2x (band 31)
  from ss, 125 C to ff, -40 C, so 32 bands uniform in C must span about 6x at ss; an exactly
  binary bank would still leave 6.6 to 7.4% at ss. Bench model at ss (125 C) shows it: N = 11.2
  and the hops between 14.4 and 12.96 end in cal_fail (no bandwidth, hop 3 us printed). Not
  fixed in the VCO. With CAL_TOL at 7% (72/1024, a copy of the logic) the model's cases on the
  same parameter files all pass at tt, ss and ff (ss: N = 11.2 on band 3 at VCTRL 426 mV, hop
  14.4 to 12.96 0.99 us), inside the window, whose reach at mid-window is -8.1 to +7.7% (bench
  vco, band 0, ss, 125 C). Fix: CAL_TOL's reset value is 7 % (hutil_regs); bench model at ss then
  passes every row (hop 0.988 us at most). The review's case B (band 0 5.1 % low) is inside
  this oscillator's reach and now locks; the logic bench keeps it and adds band 0 9 % low,
  beyond reach, which fails. The thin hop margin at ss stays listed (design.band_steps).

- **Pushed by its supply (R20), not mended.** The fixed part of the V-to-I (Nfx1-2, gates on en =
  vdd) sits in triode on a drain that follows vdd: d ln f/d vdd +0.24 to +1.08 /V over bands 0,
  16 and 31 and both temperatures, and f at mid-window moves 16 to 23 % between -40 and 125 C at
  the same supply (bench vco at tt, ss and ff, clean-clone CI run). Attempts, each in development runs:
  1. vdd/2 across a resistor setting the fixed current (an amplifier on the vbp diode's sink):
     +0.5 to +1.1 /V over the corners (band 16). Cause: this ring is not f ~ I/(C vdd); with its
     starvers' gates held it moves only -0.15 /V with vdd (tt, band 16; the starvers' DIBL cancels
     the swing), so the current must be nearly independent of vdd.
  2. The amplifier driving vbp directly (NMOS pair, output near 0.2 V at ss): no headroom, +3.7 /V
     at ss, -40 C.
  3. A self-biased reference (0.645 of an NMOS diode's Vgs plus 3.5 % of vdd across 1.3 k, the
     vctrl pair summed at the amplifier's sense node): bench vco tt -0.18 to +0.31 /V, drift 9.1 /
     13.2 %; band 16 +0.54 at ss, 125 C and -0.45 at ff, -40 C. Not kept: the VCO stops for VCTRL at
     or below 0 V (tt, -40 C), the self-biased line doubled the vctrl pair's gain, and with the
     pair cut back band_overlap fell to 18.5 % (tt, 125 C) and bench ilfd's pushes fell short
     (margin -0.2 % at ss, 125 C); the line settles in about 2 ns.
  4. An ideal fixed gate line on a 32-fin sink (a bound, not a design): +0.05 / +0.50 /V at tt,
     +0.26 / +0.72 at ss: a vdd-independent line alone misses at ss, 125 C, since the sink's own
     output conductance (d ln Id/d Vds 0.61 /V at l = 40 to 100 nm, 0.35 at 500 nm, nmos_lvt, tt)
     brings about +0.5 /V on a drain that follows vdd. Two devices in series: +0.14 / +0.46 at tt.
  5. A threshold-difference reference (nmos_lvt diode against nmos_slvt with 5 k) and
     beta-multipliers (lvt/slvt and rvt/slvt pairs, l 40 to 200 nm): +1.0 to +1.2 /V in the
     reference, +1.6 to +1.9 /V at a mirrored sink: no room for cascodes at 0.665 V.
  Findings that bound the fix: a current set by a resistor carries rscale into the frequency
  (-17 % at ss, +25 % at ff), against 3.5 % of band-plan margin at ss, 125 C and under 15 % at
  ff, -40 C, so the reference must be free of resistors (or set by a ratio) and track the process
  as the gate-on-vdd sink does; a line low-passed near 100 kHz (R27) needs about 11 us to settle,
  so it needs a fast-settle path for the 0.25 us precharge. Not fixed: listed in signoff/pending
  (review.R20_supply_pushing) with the structure the runs point to (an all-MOS reference whose
  mirror drains an amplifier equalises, a stacked sink, a filtered line with a start path).

## hutil_ilfd

- **Provisional stage divided badly.** A lightly starved provisional stage free-ran at 1.2 to 1.6
  times f_vco/2. Cause: the stage delay was not set by the starving current. Fix: replaced by the
  VCO's own stage with the delay-setting devices at half width.
- **Tracking missed the plan's +-2%.** f_ilfd/(f_vco/2) with injection off ran 0.972 to 1.059 at
  tt (scratch decks), then 0.960 to 1.051 with the starvers on the VCO's vbp and vbn (ratio bench
  deck, tt, bands 0 to 31). Causes, each tested by a variant at tt: (1) the copy's full-width
  inverters at half the current are relatively stronger, so the ratio grew 3 to 4% over the
  window (starvers at l = 80 nm left it at 4 to 6%, so not their output conductance; halved
  inverters made it flat); (2) the bank capacitors behind switches with R*C about 4.5 ps, which
  the slower copy charges more fully: bands 4 to 6 read 3% low (switches at twice the fins halved
  the dip); (3) the injection switch and its dummies loaded only the copy's nodes: 1.5 to 7% low.
  Fix: the copy's inverters at half nfin with a 4-fin load dummy (source on drain) per side, the
  bank switches at twice the fins, the three switches on the VCO's nodes too: 0.992 to 1.029 at
  tt, 0.985 to 1.043 over the six corner runs (bands 0, 6, 16, 31, window ends); only band 0 is
  outside +-2% (it carries the least capacitance, where the dummies' share counts most).
- **Load dummy at the removed half's size read 0.89 to 0.95** (8 fins, tt). Cause: its source,
  tied to its drain, adds its own junction to the node. Fix: 4 fins.
- **Lock lost at the window's low end on two of five dies (seeds 3 and 5).** Bench ilfd with
  seeds 2 to 5 (every corner and temperature, 8-fin injection switch): seed 3 at ss, -40 C,
  VCTRL 0.15 V lost the upward push on bands 4 and 5 (3.75 %); seed 5 at 0.15 V did not relock on
  any band at tt and ss, -40 C (11 and 8 failures), about 33 % off f_vco / 2, and held -1.3 to
  1.3 % upward at 125 C. The suspects named first were not the cause: the free-running ratio
  (injection off) over seeds 1 to 8 at VCTRL 0.15 V read 0.955 to 1.018 (ss, -40 C and tt,
  125 C, bands 5 and 15; 0.980 to 0.991 on seed 5 at tt, -40 C; development ratio decks). Cause:
  the injection switch. Seed 5's divider at tt, -40 C, VCTRL 0.15 V ran three VCO cycles a
  divider period after every band switch and up push (a divide-by-three lock: the 33 %); at ss,
  -40 C, where the stage current is least, the nodes' waveforms (a deck saving n1 to n3) show the
  closed switch pulling n1 and n2 together and the ring's swing down to 0.0 to 0.55 V of 0.665,
  around the buffer's trip point, so the divider slips or counts three or four. Bisecting the
  draws (ss, -40 C, seed 5) needs both cells' draws: the VCO's alone or the divider's alone held
  to +29.5 and +35.6 % upward, both together +11.8 %. Attempts (development decks of bench ilfd's
  plan on chosen bands, seeds and corners; each line "least push figure, chirps"):
  (1) 4 fins (two 2-fin lines and a 4-fin off device): seed 5 at tt, -40 C held every push but
  slipped into divide-by-three at +20.9 % up; at ss, -40 C it read 0.00 on band 6 (a slip).
  (2) 6 fins: divide-by-three on most bands (seed 5, tt, -40 C). So the strength is too high,
  not too low: at tt, 125 C the up chirp held +25.8 % at 3 and 4 fins, +10.7 % at 6, +12.6 % at 8.
  (3) A switch whose current follows the stage's (R49): the switch in series with an NMOS on vbn
  (4 to 32 fins, about 0.5 to 4 times a stage's NMOS starver), with and without a PMOS path on vbp
  and an inverted inj: the rings no longer collapse, but such a path cannot slow the ring: down
  edges 2 to 16 %, and at ss, -40 C seeds 1, 3 and 4 read -0.6 to -2.4 % (4 x 4-fin switch,
  4 x 8-fin limiter); a 3-fin switch in series with the 32-fin limiter read -3.7 to 6.9 %.
  Fix: three 1-fin lines (3/8 of the switch's strength) and a 5-fin off device, so that n1 and n2
  keep the VCO's 8-fin dummy's area: seeds 1 to 8 at ss, -40 C, VCTRL 0.15 V (lowest, middle and
  highest selectable band) 8.1 to 10.3 % with up edges 12 to 39 % and down edges 13 to 30 %; at
  the upper window end at ff, 125 C 7.6 to 9.9 %, at ss, 125 C 5.1 to 8.5 % (band 0's up push
  limited by the VCO's reach). The weaker switch meets the relock test 1.4 to 5.2 divider periods
  after a band switch (1 to 2 before), so bench ilfd waited 4 periods before its relock window
  for the recorded sweep (seed 5, tt, -40 C: 5 of 11 bands short of lock in the old window, 0 of
  11 in the new, no 20 ns reruns), and 3 in CI since (seed 1: 3.2 periods at most at every corner
  and temperature of the sweep), which trims the bench's CPU time. The lock range at tt, 25 C, band 16, VCTRL 0.15 V, nominal devices is -24.1 % to
  beyond +34.7 % (was -33 % to beyond +48 %); `make ilfd-ratio` judges against it.
- **Bench counted a false slip.** A divider period spanning the VCO's own band step was counted as
  lost lock. Fix: each stair is judged from 0.5 ns after its step, whole periods only.

## hutil_mmd

- **Operating point failed with kit drivers at -40 C** (tt and ss), at the driver's drain node.
  Fix: `.options rshunt=1e10` in the mmd bench (70 pA a node).
- **ngspice stopped on the divider's edges ("timestep too small").** With junction areas in the
  netlist the mmd bench stopped at ff, -40 C: its 5.0 GHz run at 3.25 ns under its 4 ps step
  cap. The last steps before each stop swung a node by about 0.5 V: the bare outputs of the two
  kit inverters loading out, then, with those loaded by a kit inverter each, edges inside the
  divider. With the loads' next stages an 8 ps cap still stopped at ff, -40 C (4.3 ns) and ss,
  -40 C (104 ns), a 4 ps cap at ff, -40 C (51 ns). A two-inverter deck (a kit INVx2 into a
  2-fin inverter, tt, 5 GHz) stops under caps of 4.5, 5.5, 7, 10, 12 and 20 ps and runs 100 ns
  under 4, 5, 6, 8 and 9 ps. Cause: ngspice's charge tolerance (1e-14 C) exceeds any node's
  charge here (0.15 fF at 0.7 V is 1e-16 C), so truncation-error control never acts and a step
  may span the steep part of an edge; Newton fails there and every retry at an eighth of the
  step fails too (inferred, not traced: BSIM-CMG's gate current through OSDI, with no voltage
  limiting, from a retry that starts at the failed iterate). The node ngspice names (cksr) is
  only the first in its list. Gear, itl4 (ngspice takes at least 100 iterations anyway), KLU,
  the kit's unextracted drivers and dropping the 100 ohm source resistors changed nothing; a
  10 ps cap stops at tt too. Fix: the loads' next stages, and a run under an 8 ps cap that, if
  ngspice stops so, is made again with chgtol = 1e-17 C, where truncation-error control sets the
  steps (1 to 2 ps on edges); every run so made has finished. Counts and latch margins agree
  within 1 ps between 4 and 8 ps caps (tt, 25 C). Cost: a retried run takes about three times
  as long (1057 and 1201 CPU-seconds against 312 to 423).
- **The retries under truncation control cost 1151 and 1173 CPU-seconds** at ff and ss, -40 C
  (clean-clone CI run of 13e3a4b), each about 24 minutes of one CI slot. Gear's method under the
  same 8 ps cap ran the ss, -40 C deck through in 381 s, with every count right (development run
  of 331ddcf: stepping 2); at ff, -40 C it stopped at 2.6 ns, and so did chgtol = 1e-16 at 47 ns
  (Gear with chgtol = 1e-16 ran through in 996 s). Fix: Gear's method is the first retry, before
  truncation control (mmd.STEPPING, tests/test_mmd.py).
- **Bench mmd at -40 C: attempts lost and a costly last resort.** ss at -40 C stopped under
  the trapezoidal cap at 104 ns (146 CPU-seconds lost) before Gear's method ran it through; ff at
  -40 C stopped under 4, 5, 6 and 8 ps trapezoidal caps and 6 and 8 ps Gear's caps within 52 ns,
  and ran only under truncation control at chgtol = 1e-17 C (562 s). Cause: in the stopped logs
  examined, one failed Newton solve fails again at each eighth of the step down to ngspice's
  least step; at ff, -40 C no setting tried avoids it (50 ps source ramps, extra breakpoints after
  each clk edge, xmu = 0.3, gmin = 1e-10; a clk source without breakpoints stopped at tt, -40 C
  too). Fix: those two runs start at the stepping that finishes them (mmd.START), and
  chgtol = 3e-17 C comes before 1e-17 (428 s; figures within 0.31 ps of 1e-17's): 30 to 25
  CPU-minutes for the six on the same machine (development runs on 956b121). Not taken: a 12 ps
  cap (stopped at tt, -40 C), truncation control at 2.0 GHz (1.5 to 2 times the cap's cost),
  reltol = 1e-2 (6 % fewer iterations, in 12 ns at tt).
- **Bench mmd at ff, 125 C, 0.665 V (a crossing) failed as 'singular matrix'.** The operating
  point met a singular matrix (node xdut.xsy2.n2) in true gmin stepping, which failed; source
  stepping then completed, and the transient ran. The runs' check took a singular matrix as
  harmless only inside a stepping that itself completed. Fix: harmless when any stepping after it
  completes (hutil_bench.run, tests/test_measure.py); a singular matrix with no completed
  stepping after it still fails.

## hutil_cmp

- **The SR latch held its last decision.** A first cell read op and on straight into a NAND SR
  latch: against +-1 mV alternating at 125 MHz (scratch deck, tt, 8 input lines a side, inputs
  through 10 k and 100 fF) out never changed, and +-5 mV resolved. Cause: op and on both fall
  half-way before the latch regenerates, the NAND on the losing side begins to switch, and its
  output's swing couples back through its input devices into that side of the latch, toward the
  last decision. Fix: an inverter on each of op and on, into a NOR SR latch; +-1 mV then resolved
  both ways (58 and 74 ps on that cell).
- **Offset of the first split: 9.6 mV on eight dies at tt, about 6 mV sigma.** 96 one-fin lines a
  side in the input pair, 16 in the cross-coupled NMOS, 8 in the PMOS, a 16-fin tail: bench cmp
  at tt read -8.1 to 6.9 mV at -40 C and -9.6 to 5.9 mV at 125 C (seed 4 the worst), inside
  10 mV by 0.4 mV. Cause: on the nominal cell (bench cmp's offset deck with +10 mV on every line
  of one group, tt, 25 C) the latch NMOS's draws reach the input at a third (they turn on while
  the pair's gain is still low), and in the pair's weak inversion a side's strength spreads as
  about 32 mV/sqrt(lines), not 25: a sigma of about 6 mV, for which a worst of eight near 2 sigma,
  12 mV, is the expected case. Tried on the nominal cell without effect on the latch's share:
  latch NMOS in rvt (0.325, unchanged) and a 48-fin tail (0.375). Fix: 256 lines a side in the
  pair and 48 in the latch NMOS, a 32-fin tail (about 3.5 mV sigma). Cost: 647 devices a cell
  against 263, and bench cmp's decks as much slower.
- **Bench cmp stopped or misread.** The eight drawn dies' operating point failed at -40 C, and
  the transient stopped ('timestep too small' at the first clock inverter's internal node) under
  10 and 20 ps step caps, as the kit inverter's extracted nodes did in bench vco. Fix: the decks
  start from 0 V (uic) with the supplies rising over 0.2 ns, under a 5 ps cap. With the pins
  driven through 2 k, they still moved by up to 0.7 mV at the decision after the precharge's
  kick (about 75 fF with the pair on; ss, 125 C), so the search's steps came out uneven and one
  die's switching point was bracketed only within 0.97 mV. Fix: the offset deck drives the pins
  through 200 ohm; the kickback is read through 10 k in the timing deck.
- **Bench cmp's cost (open).** 452 to 605 CPU-seconds a corner (tt, ss, ff; three runs, two at
  a time), against a target of 2, later 3 CPU-minutes a corner. Where it went (ngspice's
  rusage): every deck ran at its 5 ps cap nearly throughout (2299 points in the 10.2 ns offset
  deck, 11742 in the 58 ns timing deck), at about 8 ms a point for each 647-device cell; the
  eight dies in one deck cost 184 s against 8 x 17.5 s for one die a deck. Fix: one deck a die
  (a die's events set only its own steps, a stall costs one die), the offset deck stopped just
  after its last read and run under a 7 ps cap, and the timing deck's steps held to about 10 ps
  only around its clk edges and level changes by a train of breakpoints (a source on a node of
  its own), 50 ps between: 240, 226 and 308 CPU-seconds at tt, ss and ff (2, 0 and 3 dies
  stopped under 7 ps and ran again at 5 ps). Tried and dropped: a uniform 10 ps cap (6 of
  16 dies at tt stopped, 'timestep too small' at the first clock inverter's extracted node),
  20 ps and more (every deck stopped), the kit's unextracted inverter as the clock's first stage
  (the stops moved to its output), breakpoint trains in the offset deck too (4 of 16 dies at tt
  stopped with breakpoints 24 ps apart, 3 with 16 ps: 280 CPU-seconds against 240), and a
  0.8 ns clock (the offsets at 125 C moved by up to -1.7 mV: the shorter precharge carries
  the last decision into the next). Still above 3 CPU-minutes a corner.
- **Bench cmp's first decision came out wrong on a die near balance.** Seed 8 at ss, 125 C read
  +0.11 mV in its own deck under the 7 ps cap, against -1.36 mV in the eight-die deck: its first
  decision (the pins at -0.03 mV, 0.4 ns of precharge after the supplies' rise from 0 V) came
  out 0, and every later decision lay above it, so the bracket check passed; under the eight-die
  deck's 5 ps steps the same first decision had come out 1. Cause: the precharged nodes not yet
  settled from the 0 V start at the first clk edge (0.6 ns). Fix: the first edge at 1.2 ns, a
  full period after the supplies' rise: -1.09 mV in the same deck (its record and the eight-die
  deck's bracket the switching point at -1.21 mV from either side).
- **Bench cmp's clk power read the simulator's ringing.** clk_power_uw integrated the clk pin's
  current clipped to its positive part on a resampled grid. Under the trapezoidal rule the
  current rings from point to point where nothing moves (+-4 uA under the 5 ps cap at tt, +-7.5
  under 10 ps), and the clipped integral read 0.371 uW at 5 ps and 0.613 uW at 10 ps on the same
  cell. Fix: the net charge from a quarter period before each rising edge to a quarter after,
  trapezoids on the simulator's own points (the charge exactly under that rule): 1.59 fC an edge
  and 0.139 uW on both runs (tests/test_cmp.py).

## hutil_pfd

- **Reset pulse 72 ps.** The reset went through latch gates plus two delay inverters. Fix: the
  reset clears the flip-flops directly; the inverters are gone.
- **Weak cross-coupled inverters between the up and upb paths** fought the drivers, added 46 ps and
  narrowed up. Fix: removed; an inverter stage matched against an always-on transmission gate.
- **Reset pulse outside the plan's 25 to 40 ps (open).** 32.9 ps at tt, 45.6 ps at ss/125 C,
  25.1 ps at ff/-40 C (benches/pfd_dev.py). Cause: a loop of plain gates spreads 1.8 to 1.9 times
  over process, supply and temperature; the window allows 1.6. The floor is kept at ff/-40 C,
  where a shorter pulse would open a dead zone. Not fixed.

## hutil_lpf

- **NMOS-only switches nearly off at the top of the window** (about 850 kohm a fin at 0.515 V,
  ss/-40 C). Fix: transmission gates; the PMOS gate is driven by a small inverter powered from
  the filter's own input, since the block has no supply port.
- **slvt PMOS switches leaked at 125 C** and shunted R1/2: |Z| 17% low and 5 degrees off near
  crossover. Fix: rvt PMOS and lvt NMOS switches.

- **Switches turned on by a DN-heavy pulse (R23).** The PMOS switches' gates and wells followed
  in, so a 0.3 to 0.4 V drop of in below C1 in fast gear turned the precharge switch on: the zero
  fell to 1382 ohm against about 1730 and the switch carried 19 % of C1's charge (bench model's
  lpf_hop deck at tt on the former filter). Fix: a vdd port, every switch a transmission gate
  driven from the rails, PMOS wells at vdd.
## hutil_cp and hutil_bias

- **A net named gnd.** ngspice takes gnd as ground, which tied the DN-to-dummy switch gate low.
  Fix: renamed.
- **Plain cascoded sources lost up to 20% at vdd - 0.15 V and mismatched by up to 25%.** Cause:
  FinFET output conductance is high and 0.15 V of headroom leaves little room. Fix: wide-swing
  cascodes at lower current density, wider PMOS, and a replica loop that trims the UP source to
  the DN source at the present V(out).
- **The first buffer could not deliver hold current:** at 17 uA a fin an NMOS Vgs plus a PMOS Vsg
  exceeded vdd. Fix: eight times the fins.
- **Feedback from the dummy node put the hold switch's drop outside the loop** and slowed settling.
  Fix: in hold the buffer's feedback comes from out.
- **The replica amplifier railed** with out outside the window, took 0.5 us to recover and left
  15 mV of hold error. Fix: its reference is vmid during hold, and its reach on the gate is
  limited.
- **Bias start-up did not end on some dies, and a collapsed bias stayed dead.** The start-up
  switch ended when node ok, Nok_p (a stacked copy of Iref, about Iref/2) against Nok_n (1 fin
  on vbn, Iref/9), rose: single lines compared at 4.5:1. Bench bias_seeds (hutil_bias alone,
  25 mV on every line, seeds 1 to 16 at -40 and 125 C, tt) on that bias: 6 of 32 dies kept su at
  vdd 300 ns after en (seeds 2, 12, 13, 14 at -40 C; 2 and 14 at 125 C), Iref present but Nsw
  carrying 0.37 to 1.04 of Iref and vbp within 26 to 205 mV of vbn; and its restart case failed
  at both temperatures: once vbp and vbn were clamped, ok stayed high (nothing pulled it down
  while en was high), so su never rose. Attempts (scratch decks and bench bias_seeds):
  (1) A one-shot timer (rt into ct) ending the start-up, re-armed by a dead-bias detector (16
  one-fin copies of vbn's diode against a resistor, 26:1): 0 of 32 dies failed at tt, but with
  vbp alone held at vdd for 150 ns at 125 C the detector sat at its threshold, the timer and su at
  middle levels for hundreds of ns, and Iref came back only 0.55 to 1.75 us after the release: no
  hysteresis. (2) A Schmitt trigger on the detector: bench model's bias deck stopped with
  "timestep too small" at its 100 ps step at tt, ss and ff, on a kit inverter's extracted node;
  any fast edge inside the bias did so (even an unloaded Schmitt on the node). Fix: hysteresis
  through the timer's slow node (a second resistor joins the detector's while the timer is
  reset: 2:1 in current). (3) The detector's margin was set by three single lines (Npr, Npc,
  Nnd: vbn's current a fin follows their draws, about x2.7 a sigma at -40 C in weak inversion):
  least margin 4.1 over 16 dies at -40 C, a spread of 100. Fix: Npr, Npc and Nnd split into
  one-fin lines (least margin 34 over 32 dies), and the detector's resistor at 1.8 M, 1/40 of
  the copies' current. (4) With rt 200 k the pump's settling after en (bench model's hold deck)
  grew 2 ns; rt 260 k gives 218.2 ns at tt (was 219.9). Result: bench bias_seeds 0 of 32 dies and
  restart 0 of 2 at tt, ss and ff; steady-state vbn, vbp, vmid and Iref on nominal devices within
  0.01 mV of before at each corner.
- **A slow collapse restarted late, with short pulses (R52).** hutil_bias alone on nominal
  devices, tt, -40 C, 0.5 pF on vbp and vbn, en high, an 8-fin PMOS holding vbp at vdd from 200 to
  900 ns with vbn free (a development deck): the detector fired 269 ns after the collapse (vbn's
  copies see a lost vbp only as vbn decays through its diode); dk peaked at 0.44 V and ct emptied
  only to 0.18 V, so each start-up pulse lasted 11.2 ns against 25.0 ns at en (9.9 ns after dk
  fell, against the timer's 17.4), repeated every 277 to 307 ns; the pulse 125 ns after the
  release did not restart the bias, and Iref was back within 1 % 478 ns after the release. Cause:
  Nsw's own charge into vbn made the detector's copies conduct, so dk fell a few ns after su rose,
  before ct was empty, and the timer ran again from 0.18 V; the 2:1 hysteresis never acted. Bench
  bias_seeds' restart case clamped vbn to vss, which held dk high: it could not see this.
  Attempts (development decks, then bench bias_seeds): (1) lq, which holds ct empty until about
  5 ns after dk falls (a node emptied by dk and refilled through 250 k into 30 fF, then an
  inverter; no feedback): every pulse full (17.0 ns after dk's fall), but repeated every 295 ns
  while vbp was held, the detection 170 ns after the release and Iref back 369 ns after it; a
  longer timer (300 k, 400 k) brought Iref back 50 ns after a detection, no sooner after the
  release. (2) 8 one-fin copies of the reference PMOS into 1.8 M, gating vbn's copies from below:
  at 125 C their leakage held pk near 0.2 V and the detector let go 2 ns into each pulse (pulses
  every 25 ns). (3) Into 400 k, with a 4-fin lvt switch under vbn's copies: one die of 32 at ff,
  125 C (seed 8) still gave 7 pulses during the hold; with an rvt switch, bench model's cp_dc sweep
  (the pump's DC currents on the bias) stopped without a solution at tt and ff ("timestep too
  small" at vout 0.1 V, cases 31 and 17). (4) With su and lq unloaded, their edges reached
  3 V/ns at the detection, and bench bias_seeds' runs at a 200 ps step stopped ("timestep too
  small", on the en driver's extracted node) on 3 of 32 dies at tt and 7 of 16 at ss, -40 C; the
  holder's gate driven by the kit inverter's own edge, or by the inverter unloaded, stopped runs at
  ff, -40 C even at 50 ps. Fix: (1), and copies of the reference PMOS into 300 k over a 2-fin lvt
  switch (Nds) under vbn's copies, so that dk stays high while vbp is dead (pk near 40 mV hot on
  nominal devices); rt 185 k, so su falls at en about when it did; 20 fF on su and 10 fF on lq
  (rises over 0.2 to 1 ns); in the bench, the holder's inverter loaded by 20 fF and its gate behind
  100 k and 50 fF. Result: the development deck gives one pulse, from 6 to 7 ns after the collapse
  to 20 ns after dk's fall after the release (19.8 at en), and Iref back within 1 % 46 ns after
  the release at -40 C and 41 ns at 125 C; bench bias_seeds' slow collapse (100 ns, seeds 1 to 16
  at -40 and 125 C): no failure at tt, ss or ff, Iref back within 82 ns at tt, 49 ns at ff, but
  129 ns at ss (open: over the 100 ns target on 6 of 32 dies there; the timer is 1.44 times longer
  and Iref overshoots up to 1.6 times while Nsw stays on); steady-state vbn, vbp, vmid and Iref on
  nominal devices within 0.0001 mV of before at tt, ss and ff at both temperatures; bench model's
  hold and bias decks and cp_dc sweep at tt read as before (the pump's settling after en 214.9 ns,
  was 218.2; cp_dc currents within 2.3 nA).
- **UP/DN mismatch above 3% at 125 C at the window edges (open).** 3.4 to 4.9% (ff/125 C, codes 4
  and 7; DC runs). Not fixed: needs more headroom at the low end.

- **Fast gear short at the window ends (R21).** 202 to 252 uA against about 248 at ss (bench
  model). Cause: the output switches, sized for 80 uA, carried 320 uA in fast. Fix: a 3x fast
  leg on each side with its own switches, gated by fast; fast is 3.999 to 4.007 x normal at both
  window ends at tt, ss and ff (bench model's cp_dc deck, development runs).
- **The replica counted its fast legs' leakage, the outputs did not.** UP about 2 % low at ss,
  125 C (cp_dc deck). Fix: the replica's fast legs steered to dum while not fast, as the outputs'.
- **Current and UP/DN match under the specification's mismatch (open).** 25 mV on every
  transistor line, seeds 1 to 8, code 4 (benches/cp_seeds.py at tt): UP/DN mismatch up to 91 %,
  DN 13 to 127 uA and UP 22 to 273 uA against 80. Cause: every current-setting device is one
  line, so one draw moves its current by 35 to 41 % (mains), 8 to 14 % (cascodes). Attempt: every
  current-setting device split into parallel lines of the same total fins (158 to 576 lines) and
  the trim legs made two-high stacks: worst 64 % at tt, 44 % at ss, 79 % at ff, DN -58 to +26 %
  at tt, settling after en 236 ns at tt (196 before); not kept: the spread falls only as the
  square root of the lines (about 5 % sigma would take 200 to 500 lines a side), seeds 3 and 8
  stay outliers at every corner, and the loop bench's cost would grow with the lines. Splitting
  the single-line NMOS copy and PMOS reference mattered most (118 % to 37 % at tt in an
  intermediate step). The fixes that scale are not built: balance UP against DN on the real
  outputs (the dummy's buffer carries UP - DN when neither is steered), or make the pump's
  reference current from a resistor inside the pump, leaving only an amplifier's offset.
  Listed in signoff/pending (design.mismatch_seeds).
- **UP against DN balanced at rest, magnitude calibrated: first cells.** (a) The first calibration
  deck was a DC sweep of the code (64 points, calen high): every point met ngspice's gmin and
  source stepping, 14 s a point, and one die's point fell to a transient operating point. Cause:
  with DN on csense and UP on out the dummy node floated and A3's output hung at full gain; and a
  code step flips the kit inverters and a whole bank at once, which Newton does not cross. Fix: a
  100 M resistor from dum to out (0.1 nA against 80 uA in use, 600 us with cdum while calen), and
  the calibration read from a transient ladder of codes (12 ns a code, 2.6 s of CPU a code at tt),
  the search's path predicted from codes 0 and 63 and read in one more run. (b) Seeds 1 and 2 at tt
  (bias drawn) ran 0.28x to 0.31x at code 63 and saturated: the cascode gate vcn came from one
  two-fin line on vbp into one two-fin diode, so a die moved it tens of mV and the reference's
  cascode starved (vgn at 0.60 V). Fix attempt: the cascode generators and the cascodes split into
  lines (8 to 48): seeds 1 to 5, 7, 8 then calibrated with UP/DN within 4.4 %, but seed 6 read UP
  53 uA against DN 81 uA (-41.7 %): vcp 91 mV above nominal, because the generator's current came
  from vbn and the bias's draws moved it and the diode's Vsg together; the UP cascode could not
  carry 80 uA, the balance ran vgp to 0 V with dum at 74 mV. Fix: both cascode gates from the
  calibrated reference (vcp = pd - 10 uA x 8 k with pd at the UP sources' density; vcn = a diode at
  the DN sources' density + 10 uA x 8 k, its current a copy of pd), so the main devices' Vds is a
  calibrated current times a resistor on every die.
- **UP/DN over 5 % on one die at ss.** After calibration, cp seeds at ss (125 C) read -5.23 % on
  seed 4 and -1.2 to -3.9 % on the others, -1.58 % on the nominal die (UP low at out; tt 1.52 %
  worst). Cause, shown on operating points at rest (out held at vdd/2): dum sat 91 mV below out on
  seed 4 (+7 mV on the nominal die), A3's offset; the balance holds UP = DN at dum, and the
  sources' output conductance turns dum's distance from out into current (0.04 to 0.06 % a mV at
  ss over the dies). A3's inputs, loads and mirrors were single two-fin lines, and in weak
  inversion a load's or mirror's draw counts at the input as much as an input's. (a) Attempt: each of them split into four two-fin lines:
  dum's offset over seeds 1 to 8 at ss still 37 mV rms (-61 to +51 mV); with draws on a subset
  alone, the loads and mirrors gave 28 mV rms and the inputs 15, the rest of the pump under 2.
  (b) Fix: the loads and mirrors on 40 k source resistors (76 to 84 mV, gm R about 2.3 at tt, so a
  load's draw reaches the input 3.3 times smaller) and the inputs in eight lines a side: 17 mV rms
  (-29 to +16 mV). cp seeds then read UP/DN 3.23 % worst at ss, 0.42 % at tt, 0.21 % at ff (the
  pump of 6ee6e92).
- **UP low at out by about 1.7 % at ss on every die (open, inside the 5 % target).** After the fix
  above, ss reads -1.40 to -3.23 % over seeds 1 to 8 and -1.72 % on the nominal die, whose dum sits
  2 mV from out (ff at 125 C, a development run: -1.09 to -3.42 %). Cause, shown: the fast legs,
  off while not fast, leak into dum through their dummy-side switches, which stay on (UP's 288 off
  cascode fins more than DN's 192 at 125 C), and the balance takes the leak as current: the
  nominal die at ss, code 10, with the fast legs removed reads 0.00 % (standalone mismatch deck).
  Attempt: while not fast both fast switches off and a 2-fin switch a side holding the leg on bo,
  the hold buffer's copy of out. cp seeds then read -0.67 to +0.23 % at ss (nominal 0.00 %), 0.38 %
  worst at tt, 0.20 % at ff and 0.49 % at ff, 125 C (codes as before but one die at tt and one at
  ff a step up); fast gear 303 to 317 uA at tt and the settling after en and hold unchanged. Not
  kept: bench model's DC deck (run alone at ff, code 12) found no operating point where the sweep
  enters fast gear at out = 0.1 V ('timestep too small' on a kit inverter's node, case 8), which
  the pump without the switches passes; reverted. Still open: the same parking with a deck that
  converges there, or the fast legs' main gates pulled off while not fast (two off devices in
  series); either changes fast gear, which bench loop and bench model judge.
- **The code's range short at ff.** cp seeds at ff (-40 C): seeds 2 and 6 ended the search at 63
  still too small; seed 6 read Icp x R1 -15.5 % (row -15 %) and needed about 2.5x the current at
  code 20. Cause: the uncalibrated current spreads more cold, since a line's draw moves a
  weak-inversion current by 25 mV/(n UT) and UT is 20 mV at -40 C; the chain's undegenerated links
  (the bias's Iref with A1's offset and its 8 Npr lines, the pump's 9 legs on vbp, the vgn diode
  against the DN sources) carry it. Fix: the law's base lowered from 24 to 16 units and B from 22
  to 14 lines, (16 + code)/14 of B's current, so that the nominal die sits at code 12 (80 uA at
  trim 4) and the code reaches 0.57x to 2.82x of it (steps 6.3 % at code 0, 3.6 % at 12, 1.3 % at
  63). cp seeds: codes 6 to 43 at ff (code 63 gives 34 % more than seed 6 takes), 6 to 37 at tt,
  5 to 30 at ss, none saturated; the nominal die at 12 (tt, ff) and 10 (ss). The cause is not cut:
  a degenerated input stage in place of the 9 legs on vbp would narrow the spread further.
- **Dies without an operating point cost most of the seeds' time at ff.** At ff (-40 C) most
  dies' decks found no operating point and ran from 0 V, some 4 CPU-minutes a deck. Not mended: a
  .nodeset from the nominal die's operating point, or a shorter cold start, would cut it.
- **A drawn die with no operating point (known trap).** Seeds 5 and 6 at tt stopped at the first
  time point of the calibration deck ('trouble with node xhi.n_m0_d'). Fix: such a deck runs
  again from 0 V (uic) with the bias's start-up and the balance given 400 ns first.
- **The nominal die's calibration at ff stopped in bench loop and bench model.** Its ladder deck
  found no operating point, then stalled from 0 V under the trapezoidal rule and again under
  Gear's method ('timestep too small' on the static-level kit inverter's node xhi.n_m0_d, 412 ns
  in), so bench loop at ff gave no figure. Fix: the Gear retry runs with reltol 1e-4 and chgtol
  1e-16; the same deck then ran through (code 20), and bench model at ff met its rows on it.
- **The pump's dies cost bench model about 20 CPU-minutes a corner** (37 CPU-minutes at tt in all,
  from 12): 628 transistor lines a pump, each die three or four calibration decks. Fix for CI's
  budget: bench model runs the dies at tt alone; ss and ff come from benches/cp_seeds.py run
  standalone, recorded in the datasheet (design.mismatch_seeds).
- **The balanced, calibrated pump failed its first clean-clone CI run.** With the machine loaded
  to 15, run settle at tt stopped at its 3.5 ps and its 3 ps maximum step ('timestep too small' on
  the supply's branch, 47.5 and 229.5 ns in, both at REF's edges), and bench model at tt, 37
  CPU-minutes with the pump's dies, passed its 30-minute bound; the pump was taken off main until
  both were mended. Cause of the stops: at REF's edges the step fell to 1e-21 s, where the ideal
  supply's branch current (checked to 1e-3 of itself) no longer converges, since every capacitor
  on the supply turns sub-microvolt residues into milliamperes; the same deck under Gear's method
  stopped at the same edge. Cause of the cost: most drawn dies found no operating point from
  ngspice's own start (5 CPU-minutes of gmin and source stepping lost a deck at tt) and ran again
  from 0 V (3 to 11 CPU-minutes). Fixes: see the next two entries.
- **Run settle stopped at REF's edges with the balanced pump.** The CI's tt deck, cut to 48 ns
  under Gear's method, stopped at the same REF edge (47.518 ns) every time ('trouble with node
  vdrv#branch'); the trapezoidal rule took steps down to 1.5e-21 s there and sometimes came
  through. With the former pump (158 lines) the same deck took no step under 10 fs. Fix: run
  settle, which reads no supply current, has its supplies as vdd behind 1 mOhm in Norton form;
  the Gear deck then runs through (steps still fall to 1e-21 s at that edge and recover). A
  10 ps maximum step still stops (29.7 ns in, 'cause unrecorded'), so the step stays 3.5 ps.
- **A drawn die's decks spent minutes finding no operating point.** Fix: each drawn die's deck
  starts from the nominal die's operating point of the same deck (.nodeset on every node, from an
  `op` run of the nominal deck, about 4 s): seed 4's first calibration deck at tt then converges
  in 0.35 s against 5 minutes of failed gmin and source stepping; seeds 4 and 6 and the nominal
  die took 2.7 CPU-minutes in all (benches/cp_seeds.py standalone, tt), with the same codes
  and currents as from 0 V (seed 4: code 35, UP/DN -1.50 % against -1.52 %).
- **The calibration decks at ff, -40 C found no operating point or stopped at a code's edge.**
  With calen high at the operating point the balance's amplifier runs open (dum carries no
  current), and gmin stepping failed on most drawn dies even from the nominal die's nodes; from 0 V
  the trapezoidal rule then stopped at a code's edge on the static-level kit inverter's node
  (xhi.n_m0_d). Fix: the deck starts from the pump at rest and raises calen 0.5 ns in, under
  Gear's method (seed 3's deck: the same margins as from 0 V within 0.3 mV, in 20 s against
  minutes); a deck that still stops after its first time point runs again from its operating
  point under Gear's method at reltol 1e-4 and chgtol 1e-16 (27 s for seed 3), and from 0 V only
  when that stops too. cp seeds at ff then took 15.2 CPU-minutes for the eight dies and the
  nominal one (five second decks rerun, one of them from 0 V).
- **The model's run from a preset ran the pump at 1.7 times its current.** Once bench model
  wrote the pump's law into the model's parameters (16 + c)/(16 + c0) with c0 = 12, the model's
  settle mode, which holds the pins, kept the pins' reset code 32: the noiseless quantisation run
  read qj 6.80 / 6.77 / 9.19 ps at tt / ss / ff in the clean-clone CI run of 1632d81 against
  4.26 ps at tt before. Fix: the settle mode holds the pump at cp_cal_nominal, the code its curves
  were measured at; the model's test runs a preset under the default law and under the pump's and
  needs the same trace (it fails on the former code). The clean-clone CI run of 70892bb then read
  qj 4.23 / 3.97 / 5.66 ps at tt / ss / ff.
- **A sensitivity sweep with one deck copy per transistor line (about 80,000 devices) did not
  finish.** Fix: sweep only the current chain.
- **The calibration, run by the logic through the comparator, ended near code 0.** With
  hutil_cpcal clocking hutil_cmp on cref and csense (benches/cp_cal_tr.py, make cp-cal-tr) the
  nominal die ends at code 1 / 0 / 2 at tt / ss / ff, where the rule on csense and cref gives
  12 / 10 / 12 (bench cp), and drawn die 1 at ss at 2 against 17: Icp x R1 -39.8 / -42.1 /
  -34.2 % and -45.5 % against the row's -15 %. The
  decisions read csense 53 mV above cref at code 8 (tt) as too large, and every one down to code 2
  (-126 mV); only code 1 (-138 mV) came out not too large. Cause: the comparator's kickback. At
  clk's rise the tail's turn-on and dp and dn's fall pull both inputs down through the 256-line
  pair's gate capacitance by about the same charge (bench cmp: 4.0 to 5.3 fC an input). cref
  carries 0.2 pF (ccr) and falls about 21 mV at tt; csense has only its wire, the switch's drain
  and the pair's gates (about 30 fF, from its 0.1 ns recovery through rcal) and fell 54 to 178 mV
  at tt, the more the higher it sat (code 8: from 401 to 270 mV in 50 ps, against cref 350 to
  334 mV), so the pair decides with csense below cref whatever it was before; csense recovers
  some 300 ps later. Neither csense's settling (within
  0.02 mV over the 20 ns before each clock, PUMP_SETTLE 128 ns) nor the synchroniser is the
  cause: icmp is held a whole step and read through two flops as the logic asks. Check: the
  same deck with 0.2 pF on csense too (a development run at tt, not a cell change) ends at code
  12 by the path 32, 16, 8, 12, 14, 13, each decision on the sign of cref - csense before the
  clock (-4.4 mV at code 12 not too large, +7.8 mV at 13 too large), both kicks 11 to 21 mV;
  at ss it ends at 10, the rule's (+2.6 mV at code 11 too large); at ff it stopped after five
  decisions, each on the sign of cref - csense (32, 16, 8, 12, 14).
  Fix: csense carries the capacitor cref has (hutil_cp's ccs, 0.2 pF beside rcal: 0.9 ns with
  rcal, far inside PUMP_SETTLE). make cp-cal-tr on 1d32baa then ended on the rule's code on the
  nominal die at tt, ss and ff (12, 10, 12) and on die 1 at ss at 16, a step below cp seeds'
  ladder code 17 (Icp x R1 -10.48 %; datasheet, The pump's calibration with the logic in the
  loop). The deck stays outside CI for its cost (11 to 33 CPU-minutes a die).
- **The calibration deck with the logic in the loop stopped at a 200 ps step.** 'timestep too
  small' with no node named, at REF's edge 73 ns in at tt under Gear's method and the trapezoidal
  rule (and under a 1 ns cap), and at ngspice's 1e-14 C charge tolerance at calen's first edge
  (xhi.n_m0_d). Fix: chgtol 1e-16 and a 100 ps cap, the deck run again under 50 ps and then
  20 ps when it stops after its first time point (ss stopped at 149 ns under 100 ps, as the
  comparator's clk fell after the first decision, and ran through under 50 ps; the development
  check with 0.2 pF on csense at ff stopped under 100 ps at 437 ns, under 50 ps at 149 ns and
  under 20 ps at 725 ns, each stop as the comparator's clk fell after a decision: open, a run
  can still stop under all three caps; with ccs in the cell, make cp-cal-tr on 1d32baa ran
  through at ff under 20 ps after stops under 100 and 50 ps);
  ngspice's trtol, which it holds at 1 in a deck with XSPICE devices, set
  back to 7 (set xtrtol=7), the other decks' value.

- **Start-up leg not weak (R22): attempts.** A latch whose keeper was gated by the start signal
  set itself as en rose; a charge pulled from vbp stopped early and start took about 200 ns; a
  cross-coupled latch with a 2-fin switch made ngspice stop ("timestep too small") in the hold
  and bias decks and the charge pump's DC sweep at tt; 10 fF on the comparison node let the
  pump settle too late at ss. Fix: a 1-fin switch from vbp to vbn, on only while a copy of Iref
  loses to a ninth of the vbn diode's current, its gate then below its source, 100 fF on that
  node; 0.008 nA at the crossing ff, 125 C, 0.735 V, rscale 0.8 (bench model).
- **The bias run at ss, -40 C stopped at a 100 ps step.** Fix: the bench retries at half the
  step.
## Modulator and its link

- **y could not hold +2.** A 2-bit two's-complement y cannot represent +2. Fix: y + 1 (0..3) is
  stored, reset to 1, and m = n_int - 1 + (y + 1).
- **Link deck too slow.** 0.83 s per simulated ns at first. Fix: one kit inverter per path and
  only the read nets saved.

## Loop

- **The whole loop on transistors is too slow for one run.** 28 ns of the full deck took 393 s
  (tt, one thread): about 95 minutes for a settling run and its 32-cycle lock window, against
  the 30 minutes a corner that the specification allows. Fix: the loop bench uses the
  specification's two-run form (benches/loop.py).
- **The full deck's operating point did not converge** (all nodes nan). Fix: the loop decks start
  with `uic` from the preset filter voltages; the rings start from their enable.
- **Run settle stopped at ff** ("timestep too small" at the PFD's reset release, 5 ps maximum
  step, 20 ps source edges). Fix: a 3 ps maximum step in run settle (3 ps ran through; 4.7 and
  5 ps stopped; gear and trtol did not help). Source edges of 23 ps instead let run settle
  through at 4 ps but stopped run fb (2 ps) at a REF edge, so the edges stay at 20 ps.
- **Correction-sign check read the filter's relaxation.** Read on VCTRL over 1.5 ns, a small
  correction (8 ps of error, 0.3 mV) was swamped by C2 relaxing into C1 after the previous
  cycle's larger pulse (run tr, tt: one wrong sign of nine). Fix: the step is read on the charge
  pump's output (C2's node) over the PFD pulse, less the drift of the 0.3 ns before it.
- **Run tr's first corrections were weak or of either sign.** The charge pump's bias needs about
  13 ns from en, and the PFD started at 11 ns. Fix: the MMD and PFD start at 20 and about 25 ns.
- **The filter preset missed VCTRL in run tr.** `.ic v(xtop.vctrl)` names no node (vctrl is a
  port of hutil_top, so the deck's own node), so C3 started at 0 V and pulled VCTRL for 40 ns.
  Fix: `.ic v(vctrl)`.
- **Run tr: corrections of the wrong sign.** 2 of 10 judged cycles at tt and 3 of 9 at ss
  moved the charge pump's output against the phase error, while run settle locked at every
  corner. Cause: run tr started from uic, and its ten judged cycles ran on a charge pump that
  had not started: at the first judged REF edge the replica node rx sat at 4 mV against
  V(out) = 0.30 V and the bias reference at 0.26 of 0.35 V; the replica loop slews a 2 pF node
  with a few microamps. Releasing the PFD after the MMD's second FB pulse had given the same
  figures. Fix: every run of the loop bench starts from the operating point of its whole deck
  with the charge pump's output held at the preset (bias, replica loop and filter settled at
  t = 0), and the PFD leaves reset with FB low and 1 ns or more from its edges. With that start,
  run tr at tt, ss and ff gives no wrong sign (the old step reading on C2's node: 0 of 9 at each
  corner; the filter's charge: 8 of 8 cycles within 0.87 to 1.20 times Icp x error).
- **The settled start met a singular matrix.** The whole deck's operating point failed with
  every node clamped from a pre-run of the charge-pump path (a device-internal node), and did not
  converge without a DC path on the MMD's dynamic nodes. A uic start from the pre-run's node
  voltages instead kicked the replica loop's gate line by 8 mV at t = 0 (device-internal nodes
  start at 0 V under uic and cannot be set by .ic). Fix: only the charge pump's output and the
  rings' nodes are held; rshunt = 1e10 ohm on every node; noopiter goes straight to gmin
  stepping, whose singular-matrix warnings end in "stepping completed".
- **Bench model's oscillator check fit failed on the new bank.** With the bank unit at 0.90 fF
  the fit without check band 15 did not converge at tt (steps of 2e-9 to 5e-8 of a weight for
  60 iterations against a 1e-10 stop) and at ss found w3 = 29.5, w4 = -23.9 and a negative period
  for band 15, so the bench stopped. Cause: without band 15 (and band 31 unmeasured at tt and
  ss), bits 3 and 4 each sit in one band alone, whose weight the fit can trade against its
  cubic. Fix: stop at 1e-7 (the difference Jacobian's noise floor) and keep, in a check fit, the
  whole fit's weight for a bit that one remaining band alone carries; vco_check_error_pct 0.19%
  at tt and 0.29% at ss (bench model), 1.7% at ff where band 31 is measured.

- **Run tr on a drawn die read its own good corrections as wrong.** With the worst seed's pump
  and PFD (tt, seed 7: UP 0.50x, DN 0.20x of nominal) run tr gave 2 cycles of wrong sign and 2 of
  wrong size (ratios 0.44, 0.49): locked 0, no spur. Cause: run tr started from the nominal lock
  point, not the die's, and the judge took the sign from the error alone and the size about run
  settle's mean error (-84 ps), which is not the die's zero-charge point (-71 ps) when UP and DN
  differ and the error crosses zero. Fix: a zero-lag charge deck on the die gives its offset
  (measure.static_offset); run tr starts there and each cycle is judged against
  measure.pump_charge about it, tolerances unchanged (bench loop at tt and ss: 0 wrong).

- **The loop model against run tr on the worst die.** On the worst seed's pump and PFD
  (bench loop, clean-clone CI run of ff7c926) the loop locked at tt, ss and ff with spurs of
  -53.3 / -39.1 / -53.3 dBc, but the model's charge per cycle differed from run tr's by 26.5 %
  of the initial error's charge at ss (die seed 5: UP 2.85x, DN 1.31x of nominal), against the
  row model_agreement's 20 %. Taking the model's switch charge at the loop's trim code instead of
  code 4 did not close it (32.5 % with the gap taken over that code's current). Cause not
  found; the model takes one reset pulse for UP and DN. On the balanced, calibrated pump the
  worst dies' runs meet the row: bench loop with HUTIL_DIE_SEED (make loop-dies, development runs
  on 47b70bd and e46ad0a) read model agreement 4.7 to 6.9 / 9.9 to 15.3 / 3.5 to 3.6 % at tt /
  ss / ff and spurs -62.6 to -64.4 / -44.7 to -45.1 / -52.7 to -53.7 dBc (datasheet, Bench loop
  on the pump's worst die); CI runs bench loop on the nominal cells.
- **The model's and loop bench's VCO decks read the window's low end before the V-to-I had
  settled (open)** (an en edge with uic, as bench vco did, W1): band 0 at ss, 125 C reads
  6.72 GHz at VCTRL = 0.15 V against 6.93 in bench vco. Attempt: start from the operating point
  with the rings held by .ic (6.80 GHz). Not kept: in the clean-clone CI run of a442817 the
  jitter estimate's gate-line .noise deck at ff then found its operating point only by source
  stepping ('singular matrix', which the bench treats as a failure) on the band it now chose,
  run settle at ff stopped ('timestep too small' at 321 ns), and a hop at ss took 1.02 us
  (mended by fast gear, see Loop model).
- **Run tr from a computed offset on the nominal cells.** With run tr started at the pump's
  computed zero-charge point on the cells as drawn, its first phase error fell near 0 and the
  model gap, taken as a share of the initial error's charge, read 5909 % at ss (clean-clone CI
  run of a442817). Fix: run tr starts from the nominal lock point again (offset 0), as it did
  when the row was met. That alone did not mend it: on this revision's cells run tr's REF, placed
  within half an OUT2 period of the expected FB edge, gave a first error of -3.5 ps at ss, and
  the gap read 2997 % (bench loop at ss, development run of 09cba1a). Cause: the gap was taken
  over the initial error's charge. Fix: over the charge of the largest error of the compared
  cycles (model.charge_gap, tests/test_model.py): 17.5 % at ss (development run of 182ebc6).
- **Run settle at ff stopped** ('timestep too small' near 321 ns, node vdrv#branch) on this
  revision's cells at the preset of the present trim and band table (clean-clone CI run of
  a442817 and the development run of 09cba1a); it ran on the worst die in the run of ff7c926.
  A run again with chgtol = 1e-17 stopped too, at 394 ns (clean-clone CI run of 13e3a4b, after
  25 minutes of wall time); Gear's method stopped at 290 ns at ff and at 281 ns at tt, each at an
  FB edge (the decks of that CI run, 3 ps). The same ff deck ran through under 2.5 and 3.5 ps
  caps, and under 3 ps with FB loaded by a kit INVx1 and its next stage. Fix: run settle's FB
  carries the load that run tr's does, the logic's clock-pin gate (a kit INVx1 and {cwire}), and
  a run that stops so is run again under a 3.5 ps cap (loop.run_stalling, tests/test_loop.py).
  Bench loop at ff on 331ddcf then ran through under 3 ps: locked 1, ref spur -54.6 dBc, model
  gap 3.0 % (development run).
- **Run tr found no operating point with the comparator in hutil_top.** With hutil_cmp wired
  on cref and csense (calclk low), run tr's operating point failed at tt ('Timestep too small;
  initial timepoint', every node nan; dynamic gmin, true gmin and source stepping all failed, the
  singular matrix reported at the comparator's and the rings' nodes; bench loop at tt, development
  run). Cause: the comparator's NOR SR latch, with both its inputs low while clk is low, has two
  stable states and a symmetric third, and the solver met none of them from its start. Fix: run
  tr's start holds the latch at icmp = 0 and the precharged nodes at vdd (.ic, with the rings';
  loop.start_lines, tests/test_loop.py); the same deck then found its operating point under
  dynamic gmin stepping.
- **A drawn die's loop decks met no operating point.** Bench loop on the pump's die 4 at tt
  (HUTIL_DIE_SEED=4: hutil_cp, hutil_pfd and hutil_bias drawn; development run on 47b70bd): run
  tr's operating point failed through dynamic and true gmin stepping, source stepping and the
  transient start ('timestep too small' at the initial time point, the static-level kit
  inverter's node xhi.n_m0_d), run settle's likewise, and the bench stopped; dies 1 and 2 at ss
  had started. Cause: ngspice's own start on a drawn bias feeding a drawn pump, which cp seeds'
  decks meet on some dies too. Fix: a die's two decks start from the nominal die's operating
  point: the same deck on the cells as drawn runs to its first time point (under 10 s of wall
  time each at tt) and every node's voltage there, those held by .ic excepted, becomes a
  .nodeset, the plain Newton start tried first (loop.from_nominal_op, loop.raw_nodesets,
  tests/test_loop.py). Die 4's decks at tt then started at once (development run on e46ad0a).
## Divider bench

- **Zero margins at ss** (three of eight values, first bench form). Cause: its first stair jumped
  VCTRL from the window end to the rail, about +25 % of f_vco at once, which the product never
  does; its second stair stepped the VCO's band alone. Fix: chirps from lock (VCTRL, then the bank
  gates ramped slowly), the edge read as the first divider period without exactly two VCO edges.
- **ngspice stops at ff, -40 C.** "timestep too small" on the gate node of a one-fin bank
  switch (band 15, VCTRL 0.15 V), in the bench form that ramped bank gates between the rails
  through 1 kohm. Tried there: 1.7 and 1 ps steps (stop moved later), gear, a 1 fF and a 10 fF
  load on the ramped gate, kit drivers from the unextracted netlist, rshunt. Fix: the bench was
  rewritten so that no bank gate sits between the rails (the VCO is pushed by VCTRL, beyond the
  rails where needed, and at the upper window end from the next faster code); see the next entry.
- **"timestep too small" at 4-7 ps steps.** The whole divider deck stopped with a step of about
  1e-23 s (Newton failing down to the smallest step; the node named is the first unknown of the
  matrix). Before the cells had junction areas: on kit-inverter outputs or the VCO's enable
  inverter at tt (a 6 ns deck), which ran through with igcmod = 0 in a copy of the card or ideal
  sources on those lines. With junction areas: at tt, 35 ns in, at a band switch where the
  bench's own PWL put two breakpoints 0.1 ps apart (a 10 ns deck of that switch stopped the same
  way and ran through with the points 1 ps or more apart); at ff, -40 C, 0.31 ns after the first
  band switch (first CI-form run, VCTRL 0.15 V): the deck cut at 1.6 ns stops at the same
  instant, and runs through with gear, a 6.5 ps step or igcmod = 0, not with itl4 = 100. Fix:
  breakpoints 1 ps apart or more; a deck that stops so is run again at 6 ps, then 5 ps, and the
  log says so. Whether ngspice's or the model's code is at fault is not shown.
- **Relock judged on the switch's transient.** Judging the two divider periods that end within
  0.2 ns + 2.5 periods of a band switch took in the period that starts at the switch (drift 2 to
  4 %), and 6 of 12 bands at VCTRL 0.15 V read not locked, each then costing a 20 ns run (about 100 CPU
  seconds). Fix: one divider period of settling first, drift under 2 % (0 of 24 then; development
  runs of bench ilfd at tt, 25 C, seed 1, as the next entry).
- **Down push read 1 to 2.6 % on dividers that held.** The ramp from +9.5 % through f0 to -9.5 %
  took 1.5 divider periods and the hold 1.5: the divider lagged the ramp by 2 to 3.5 % in the
  last period read, short of the aim by 4 %. Fix: 2.5 periods for that ramp, 1.75 held (the
  same bands then read 7 to 10 %).
- **Pushes fell short at ff, -40 C.** Near vdd the VCO's V-to-I saturates: VCTRL from
  vdd - 0.15 V up to 1.3 V, even one code faster, held only +7.2 to +7.9 % of the 9.5 % aimed
  (bands 15 and 22), and a down ramp of 2.25 divider periods (0.56 ns) outran the VCO's own bias
  (held -5.2 to -6.0 %). Fix: the injecting VCO runs the fewest codes faster that reach both aims,
  ramps last 0.35 ns or more and holds 0.4 ns or more, aim 10.5 % (then +10.8 to +11.3 % and
  -7.4 to -9.9 % held; development decks of bench ilfd, ff, -40 C, seed 1, bands 15, 22, 16).
  Left: band 0 has no faster code, so at ss, 125 C its up push at the upper window end holds
  +6.0 % (VCTRL 1.3 V), short of 5 % + guard; its figure is a held push all the same.
- **Down push read 4.0 to 6.5 % on dividers that held (tt, 125 C, VCTRL 0.55 V).** With holds of
  1.5 divider periods after a 2.25-period ramp through f0, the one period read in the hold began
  in the ramp: it averaged -5.9 to -7.6 % of the -10.5 % aimed, the divider 1.6 to 2.2 % behind
  it (bench ilfd, tt, 125 C, seed 1, first CI-form run). Fix: holds of 2 periods and 0.45 ns or
  more, 2.5 periods for the ramp through f0 (the same bands then 9.7 to 10.6 %).

- **The VCTRL law's scan stopped on a ring that had nearly stopped.** With the vctrl pair at
  7 + 6 fins, the injecting VCO alone at VCTRL = -0.6 V gave two edges in its window (about
  1.6 GHz at tt, -40 C) and the bench stopped ("2 edges: too few for a frequency") at five of its
  six runs (clean-clone CI run of ff7c926). Fix: a law level too slow for three edges is left out
  of the law, and the pushes are clipped to the levels the law holds (tests/test_ilfd.py).
- **A chirp read 0 on a divider that ran on (open).** Seed 3's down chirps at the upper window end
  at tt and ff, -40 C (make ilfd-sweep) read 0: at the chirp's end the divider, out of lock, ran
  free with uneven periods (0.33, 0.23, then 0.64 ns, band 15 at tt), and the stop test (no edge
  within 1.5 of the last period) read it as stopped, so the lock edge passed before was not
  reported. The pushes, which gate the row, are not affected (a divider that stops there reads 0
  as it should). Not fixed: the chirp's figure should fall back to the edge before the end.

## Jitter estimate

- **The kick reading left a 176 fs residual.** Cause: the divider loads alternate VCO cycles
  differently, so the VCO's period alternates 138.32 / 139.06 ps (tt). Fix: a period-two term in
  the fit (1 fs residual).
- **The ISF run started from the operating point drifted 0.2 ps a cycle at 2.5 ns** and both fit
  checks failed (116 to 800 fs). Cause not found (holding the bank's capacitor bottoms at 0 V in
  the operating point changed nothing). Fix: start with uic and en rising; the fit checks fail
  the run if it drifts.
- **The charge pump's .noise deck took 110 to 250 s**: each .noise operating point in a deck
  holding every state took about 15 s of gmin stepping. Fix: one deck a state, with nodesets from
  a bias-only operating point (18 s in all).
- **The divider's decay fit at ff picked 23 ps**, below the 330 ps guard, and blew up its
  amplitudes. Fix: the fit's grid starts at half the guard (a faster true decay would make the
  divider's share read high).
- **The ISF run was bench model's longest deck** (146 s of one core at tt, after every other
  deck). Fix: three decks, one a section (oscillator kicks, gate-line pulses, divider kicks),
  each warmed up as before, run beside the others: the noise part took 80 s instead of 148 s at
  tt, about 0.8 CPU-minutes more; rj_ps 4.3771 against 4.3762 ps, every source within 0.11 %
  but the divider's.
- **The divider's share does not repeat (open).** The same kicks read 0.0180, 0.0193 and
  0.0208 ps (one deck; three decks; three decks with the divider kicks moved 18.3 ps to the one
  deck's phases), tt. Cause: its kicks' shifts (about 10 fs) are at the fit's residual, and the
  decay fit sits at the top of its range (5 ns). Not fixed: it is 0.002 % of rj squared; reading
  the shift from the first edges after each kick, or larger kicks, would change the measurement.

## Logic

- **A START after FAIL searched with the loop's moduli.** FAIL reached by three ACQUIRE time-outs
  kept loop_mode, so the next search counted at M 11 to 13 instead of 8 (R6 case B counted 73
  and picked band 14). Fix: loop_mode cleared on entry to FAIL; tb/hutil_ctrl_tb.sv covers it.
- **The locked pin stayed high one REF cycle after leaving LOCKED.** Fix: driven from the next
  state.
- **PRECHARGE shorter than the charge pump's settling at ss.** 63 REF cycles (252 ns) after en
  and 8 (32 ns) after hold, against 309 and 48 ns measured by bench model at ss; the model
  counted a PFD released before the pump settled (one on the cold start, 18 over the hops).
  Fix: reset values 96 and 16 REF cycles (hutil_regs); 0 sequence errors at every corner.
- **Icarus's $isunknown reported unknown on some fully known concatenations.** The reset test
  reads the output bits one at a time.
- **Whole-register reads of N_TAKEN_INT broke when the pump's code took its spare bits.** Bench
  logic's hop and refusal cases compared the register with N's integer part and failed once bits
  13:8 carried icp_cal (32 on the nominal die). Cause: all sixteen addresses are in use, and bits
  that read 0 are part of what software sees. Fix: the benches take bits 7:0, and the datasheet's
  register section says that a whole-register compare must.
- **The pump's unit bench read 32 to 59 REF cycles from a code change to cal_clk with 32 set.** It
  counted from the last change of icp_cal, and on a nominal die the first trial (32) equals the
  code before it, so no change marked the step's start. Fix: counted from cal_en's rise as well;
  32 on every step since.
- **The pump's code reset to mid-scale 32, 1.71 times the nominal die's current.** BAND_OVR.PUMP
  and icp_cal (STATUS PUMP_CODE) reset to 32, chosen as the middle of the code before the pump had
  its law; under that law (current as 16 + code, the nominal die at code 12 at tt, bench model)
  32 runs the pump at 48/28 of its nominal current, so a PUMP_ENABLE override written without a
  code, and the pump before its first calibration, ran it hot. Fix: both reset to the nominal
  die's code at tt, 12 (hutil_ctrl's PUMP_NOMINAL); the search's first trial stays 32. The unit
  benches' dies follow the pump's law, and bench logic's out-of-reach dies are taken from the
  parameters' law (0.55 was beyond code 63 only under the model's default law, 2 % a code about
  32; under the pump's it calibrates to 34).

## Loop model

- **The first response measurement read 1 - H.** It read the output phase at the modulated REF
  edge. Fix: the phase against each edge's own time.
- **Held VCTRL drifted in the model.** The vmid table ended at 250 ns and its last slope was
  extended. Fix: the table runs to the end of the search and then holds its last value.
- **Register writes in the first two REF cycles after reset were lost** to the logic's reset
  synchroniser. Fix: the model's start waits two REF edges.
- **The pulse deck's operating point failed at ff, -40 C** with rshunt 1e12. Fix: rshunt 1e10 in
  every deck of bench model.
- **VCO windows of two periods held only two edges** when the frequency guess was off. Fix: three
  periods at the slowest guess, with one wider retry.
- **The bandwidth row was sampled where it passed (R32).** The model judged N = 8.0, 11.2 and
  14.4 only, all locked at VCTRL 0.34 to 0.38 V, on tuning curves of four points (the window's
  ends and the middle +-50 mV); every channel in steps of 0.1 on the same curves reads 4.79 MHz
  at N = 11.7 (band 8, 436 mV; tests/cases/model_tt.params of the clean-clone CI run of 71fc456)
  against 6.33 to 6.58 at the three. Cause: three channels, and a chord from 0.40 to 0.55 V that
  averages the curve's bend above 0.5 V into the channels locked just above 0.40 V. Fix: the
  model sweeps every channel (the logic's band and trim, the VCTRL of lock, the pump there) and
  runs its time domain at the extremes; bench model's curves have nine levels, 50 mV apart at
  0.7 V: every channel then reads 5.51 to 6.89 MHz at tt (least at N = 11.7, band 8, 433 mV,
  time domain), 5.03 to 7.71 at ss and 6.61 to 7.60 at ff, peaking 1.20 dB at most (bench model
  at tt, ss and ff on 441abbd, nominal pump).
- **Nine-level curves read Kvco/f with +-7 % of noise.** Adjacent 50 mV levels of one band differ
  by about 3 % in frequency, and each level's frequency moved by up to +-0.2 % with the window:
  the injected divider loads alternate VCO edges, so the VCO's periods alternate by about 0.4 %
  (band 4, tt: 151.3 and 151.9 ps), and a window of an odd count of periods is biased by up to
  half of that. Fix: each level read over an even count of periods (segment Kvco/f then within
  0.5 % between decks settled half a period and a whole period after each step).

- **A hop at ss over 1 us.** With the model's VCO curves read settled at the window's low end,
  the hop 12.96 to 14.40 from band 2 at the window's top took 1.016 us at ss (bench model's
  parameters of the clean-clone CI run of f42f16b). Cause: fast gear ended after 300 ns while
  the loop still slewed. Fix: CLOSE.FAST resets to 125 REF cycles (500 ns): hops 0.31 to 0.78 us
  and cold start 2.41 to 2.55 us at tt, ss and ff on the same parameter files (90 and 100
  cycles: 0.96 and 0.92 us at ss).
## Logic's flow

- **m missed setup at the slow corner.** The first SDC asked m to settle 600 ps after FB's edge,
  the MMD's sampling instant at 5.0 GHz, where the search holds m at 8. The routed logic read
  -10.6 ps at the slow Liberty with the 5 % derate (m[4], through the modulator's adders; bench
  flow's first run). Cause: the constraint, not the logic: while the modulator moves m, the MMD's
  input runs at 3.6 GHz at most, and it samples m three input periods (833 ps) after its reload.
  Fix: the SDC states that requirement (m's output delay 1600 - 833 ps); 88 ps of setup slack at
  the slow corner since.
- **Hold over-fixed, and the hold margin then idle.** With the flow's timing repaired after the
  clock tree on placement's parasitic estimates, the register bus's inputs (their hold paths sit
  behind a clock tree of about 135 ps at the fast Liberty) came out about 18 ps over-fixed once
  routed: without HOLD_SLACK_MARGIN the routed logic still read +4.7 ps of hold slack at the fast
  Liberty with the derate, so the margin guarded nothing and the fault that drops it was not
  caught. Fix: timing repaired once, after global routing, on its parasitics
  (SKIP_CTS_REPAIR_TIMING): with the 25 ps margin hold reads 18.6 ps at fast, without it -2.5 ps
  (development runs of the flow on this revision).
- **Detailed routing is most of the flow's cost.** At 45 % utilisation and a placement density of
  0.60 the router started from 2617 violations and took 31 CPU-minutes; at 35 % and 0.50, 2432 and
  25 CPU-minutes (about 9100 cells). Not reduced further.
- **The flow over its share of CI's CPU.** Bench flow took 38 CPU-minutes (8 threads held to 2
  cores on a shared machine; 40 in the earlier runs on 8 cores) against an aim of 10. Cause: the
  detailed router's first two passes, about 9 CPU-minutes each on one or two threads, a third of
  about 5 and a short fourth before no violation is left, and pin access, about 2 CPU-minutes
  before global routing and again before detailed routing. Tried on this logic, one development run
  each, one thread unless said: one free site beside each cell (CELL_PAD_IN_SITES_* = 1) cut pin
  access to 13 and 12 s and left the passes as they were (8.6 and 8.9 CPU-minutes, 2392 and 327
  violations after the first two); routing up to M5 in place of M7, 8.2 and 9.3; 55 % utilisation
  at a density of 0.62, pin access 2.7 minutes and the first pass slower (70 % of it in 7.4 minutes
  of wall time against about 5); two threads, 8.8 for the first pass. Not adopted: with the free
  site and two threads the flow took 32 CPU-minutes and 20 minutes of wall time (signoff sim on
  ae09d14, machine loaded about 9 on 8 cores), every row met, but the planted fault
  flow_no_hold_margin then left +0.6 ps of hold slack at the fast Liberty (u_bandtable.frac_q[198]
  from the register bus) and was not caught, on one thread as on two, whose routes came out alike
  (without the margin the flow's own hold repair stopped at +2.1 ps). The flow stays at 8 threads
  without the free site; the fault was not rerun at those settings on this logic. The aim of 10
  CPU-minutes is out of reach of these settings: the router's passes alone take about 25.

## Margins

- **A hop at ss over 1 us with doubled wire loads (open).** `make wire2` on 331ddcf: four hops
  at ss took 1.05 to 1.13 us. Cause: the slower VCO puts 3.6 GHz in band 0 near its window's top
  (out_high at ss 3.684 GHz), where the V-to-I saturates and Kvco falls. Not fixed: a faster
  top band or a wider window.
- **Bandwidth 8.27 MHz at ff devices with R and C x1.2 (open).** `make crossings` on 331ddcf.
  Cause not traced: Icp x R1 holds (Icp 70.6 to 73.3 uA against 102 to 107 at ff), the
  filter's time constants are 2.25 times those of the ff corner (R and C x0.8), and the model
  reads less peaking (0.64 to 0.69 dB against 1.13 to 1.17) with the wider bandwidth. Not
  fixed: a lower nominal bandwidth (about 5 % is free at ss) would hold it.

## CI

- **CI above 180 CPU-minutes (open).** A 2-core machine must finish CI within 120 minutes, so CI
  may use 180 CPU-minutes. Attempts: run settle on its own thread beside run tr (wall time
  from 62 to 40 minutes, CPU unchanged); bench vco's windows and steps sized per band (42 to 22
  CPU-minutes); bench mmd as one run a corner and temperature with an 8 ps cap (78 to 65, its
  stalls at ss and ff, -40 C retried under truncation control at three times the cost); run fb
  dropped (about 9). But the divider bench, now every selectable band at both window ends, costs
  61, and the junction areas slowed every deck: a clean clone took 262 CPU-minutes (2381 s of
  wall time). Not fixed; the largest remaining costs are the loop's three corners (about 80)
  and the MMD's and divider's stalls at -40 C.
- **CI above 45 minutes.** The clean clone of 13e3a4b took 4134 s: run settle at ff
  stopped and its rerun took 25 minutes more (and stopped too). Attempts: run settle's stop
  removed (FB's clock-pin load; a 3.5 ps rerun behind it); Gear's method as bench mmd's first
  rerun (ss, -40 C: 381 instead of 1173 CPU-seconds when run alone); bench ilfd's rerun at 5 ps
  first (the 6 ps rerun had stopped at 63 of 77 ns); bench model's decks four at a time and its
  ISF in three decks (the noise part 148 to 80 s at tt). The clean clone of 331ddcf took 3420 s
  (rows 2768 s, faults 542 s) on a machine running slower (bench mmd at tt 491 CPU-seconds
  against 358 to 371 before). Cause: signoff starts the loop's three corners (20 to 23 minutes
  each) after the rows' other benches, 19 to 26 minutes in; bench mmd at ff, -40 C still stops
  under the cap and under Gear's method (29 minutes in all), and the bandwidth fault reruns bench
  model at three corners two at a time. The clean clone of 994b4eb, the same benches on a machine
  running at its earlier speed, took 2625 s (rows 2019 s, faults 507 s) and 270 CPU-minutes:
  within 45 minutes with little margin; above 180 CPU-minutes, not fixed.
- **Bench flow at the end of the rows.** The clean clone of 0b3f5b2 took 2373 s (rows 1667 s,
  faults 633 s) and 270 CPU-minutes. With the limits file's rows now starting the loop first,
  the loop's corners end 15 to 17 minutes in; bench flow starts 17 minutes in and ends the rows'
  part at 28, and its planted fault reruns it in the faults' part. signoff gives each run one
  core, and the router's single-thread result differed from its 8-thread one (2518 against 2432
  violations after its first pass), so the flow routes on 8 threads in every run: 12 minutes of
  wall time in CI, where one thread would take about 30 (the router's first pass took 8.9
  minutes on one thread against 1.5 on eight).
- **CI over 45 minutes with the three-line divider and the timer-ended bias.** The clean clone
  of 71fc456 ended SIGNOFF PASS but took 3139 s (rows 2313 s, faults 746 s) and 373 CPU-minutes.
  Causes: run settle at tt stalled at 3 ps, 265 ns in, and its rerun at 3.5 ps held the loop's tt
  slot 16 minutes longer; bench ilfd's four-period settle before each relock window and its 7 ps
  decks that stopped near their end at ff (125 C, lo: 106 ns in) took it from 38 to 66
  CPU-minutes; bench model's bias seeds at three corners, in the rows and in the pump fault's
  reruns, added about 27; and bench flow, the 19th run by the limits file's order, started 25
  minutes in. Fix: run settle at 3.5 ps first (ss and ff ran through at 3.5 ps on the CI run's own
  decks), bench ilfd settling three periods (seed 1 relocks within 3.2 everywhere) and at 5 ps
  first at ff, the bias seeds at tt alone.
- **Bench loop over its CPU budget, and run settle's stalls at larger steps.** At 3.5 and 2 ps
  its two runs took 19.1 and 18.8 CPU-minutes at tt (956b121): every time point of both sat at
  the maximum step, and loading the devices took 85 % of the time. Run settle at 10 ps stopped
  with 'timestep too small' at FB's edges at tt (the step cut to about 1e-23 s, cause unrecorded;
  under Gear's method, with FB's bridge behind 100 ohm, and with the drivers in Norton form too);
  at 7 ps tt and ss ran through, and ff stopped at the PFD's reset release (9.66 ns) where the
  same deck cut to 15 ns ran through, so the stop follows the exact step sequence. Fix: run
  settle at 7 ps, again at 5 and then 3.5 ps after a stall (ff ran through at 5 ps), and run tr
  at 2.75 ps, 50 steps a VCO cycle: 10.2 and 13.8 CPU-minutes at tt (9e9ac0e); ff's stall and
  rerun cost 36.8.
