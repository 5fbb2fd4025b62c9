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
  capped at 4 ps.

## hutil_ilfd

- **Provisional stage divided badly.** A lightly starved provisional stage free-ran at 1.2 to 1.6
  times f_vco/2. Cause: the stage delay was not set by the starving current. Fix: replaced by the
  VCO's own stage with the delay-setting devices at half width.
- **Tracking misses the plan's +-2% (open).** f_ilfd/(f_vco/2) with injection off runs 0.972 to
  1.059 at tt over bands 0, 4, 16, 20, 31 and both window ends (scratch decks). Causes: the
  16-fin inverters drop less voltage at half current, so the copy's starvers get more headroom
  (the ratio grows with VCTRL); and the bank capacitors sit behind switches with R*C about
  4.5 ps, which the slower copy charges more fully (band 4 reads low; this cause is inferred, not
  tested). Not fixed: it needs wider inverters and bank switches in the VCO, copied into the
  divider. The lock range covers it: margins 14 to 25% (bench ilfd, tt, both temperatures, seed 1).
- **Bench counted a false slip.** A divider period spanning the VCO's own band step was counted as
  lost lock. Fix: each stair is judged from 0.5 ns after its step, whole periods only.

## hutil_mmd

- **Operating point failed with kit drivers at -40 C** (tt and ss), at the driver's drain node.
  Fix: `.options rshunt=1e10` in the mmd bench (70 pA a node).
- **Steps above about 5 ps stalled ngspice** at the kit driver's input. Fix: a 4 ps step cap,
  which sets the bench's cost (4.6 s per simulated ns at 5 GHz); the full de Bruijn order of
  every modulus change (about 55 minutes a corner) is therefore a long run, not CI.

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
- **UP/DN mismatch above 3% at 125 C at the window edges (open).** 3.4 to 4.9% (ff/125 C, codes 4
  and 7; DC runs). Not fixed: needs more headroom at the low end.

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

## Divider bench

- **Zero margins at ss** (three of eight values, first bench form). Cause: its first stair jumped
  VCTRL from the window end to the rail, about +25 % of f_vco at once, which the product never
  does; its second stair stepped the VCO's band alone. Fix: chirps from lock (VCTRL, then the bank
  gates ramped slowly), the edge read as the first divider period without exactly two VCO edges.
- **ngspice stops at ff, -40 C (open).** "timestep too small" on the gate node of a one-fin bank
  switch (band 15, VCTRL 0.15 V). Tried: 1.7 and 1 ps steps (stop moved later), gear, a 1 fF and
  a 10 fF load on the ramped gate, kit drivers from the unextracted netlist, rshunt. Not fixed;
  the row stands in signoff/pending.
