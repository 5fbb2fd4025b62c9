# HUTIL datasheet (pre-layout, ASAP7 0.7 V)

Fractional-N clock synthesiser IP for a tile clock: 2.0 to 3.6 GHz from a 250 MHz reference.
Every figure below names the run that made it: a signoff bench (`signoff sim
signoff/hutil.toml BENCH --corner C`), its corner and temperature, and whether it comes from
transistors (schematic netlists with estimated wire loads of 0.15 fF a net; nothing is
extracted: ASAP7 draws no analog layout), from behaviour fitted to transistor benches, or from
the loop model (model/, fed by its bench's block simulations at the corner).

## Architecture

| block | file | function |
|---|---|---|
| bias | spice/hutil_bias.sp | reference current (vdd/2)/R with R = 41 k {rscale}, so Icp x R1 holds over the resistor spread; a start-up switch that is on only while Iref is short (R22); vmid = vdd/2 from a follower |
| PFD | spice/hutil_pfd.sp | tri-state, static flip-flops of its own; the reset clears both directly (33 ps pulse at tt); held in reset by rst_n |
| charge pump | spice/hutil_cp.sp | current steering, 80 uA x (5 + code)/9 (code 4 = 1.0), x4 in fast gear through fast-only switch legs (R21); dummy branch held at V(out) by a buffer; a replica loop trims UP to DN at the present V(out); hold steers both currents to the dummy and drives out to vmid |
| filter | spice/hutil_lpf.sp | R1 3.3 k (two halves, fast shorts one) in series with C1 80 pF, C2 2 pF, R3 2 k, C3 0.5 pF; pre shorts R1 and R3; transmission-gate switches driven from the rails, wells at the rails (R23) |
| VCO | spice/hutil_vco.sp | three-stage ring starved on both sides, inverters as four parallel instances, V-to-I with a fixed part and a complementary vctrl pair (Kvco/f 0.51 to 0.69 /V over tt, ss, ff and both temperatures, bench vco), 5-bit binary capacitor bank per node (32 bands, code 0 fastest); exports its starvers' gate lines vbp and vbn |
| tracking divider | spice/hutil_ilfd.sp | the VCO's stage and bank (generated from it by tools/ilfd_from_vco.py) with its starvers and inverters at half width on the VCO's own vbp and vbn, and its band bits; injection by an NMOS switch across two ring nodes gated by the VCO's output |
| MMD | spice/hutil_mmd.sp | four 2/3 cells in TSPC logic, extended range 4 to 31, M retimed at the reload (one cycle of latency) |
| output buffer | spice/hutil_outbuf.sp | tapered inverter chain (2, 6, 18, 36 fins) into 50 ohm with a 2 x 50 fF pi and a 10 fF root input |
| modulator | rtl/hutil_mash11.sv | MASH 1-1, 16-bit fraction, clocked by FB, M = N_int + y, y in -1..2 |
| logic | rtl/hutil_ctrl.sv and its modules | band search (binary, nearer of two codes), band and band-to-trim tables, lock detect, sequencer, registers; REF domain, with the modulator on FB |

Every transistor carries source and drain junction areas and perimeters from its nfin
(tools/junctions.py: nfin x 27 nm by 34 nm, the kit's fin pitch and gate pitch less gate
length). The kit's cards set no junction capacitance parameters, so BSIM-CMG's defaults act
(5e-4 F/m^2 and 5e-10 F/m).

Frequency plan: f_out = N f_ref with N = 8.0 to 14.4; f_vco = 2 f_out = 4.0 to 7.2 GHz; the
MMD divides OUT2 by M = 7 to 16.

## What changed from the LC form, and why

The tracking injection-locked divider comes from an LC WLAN synthesiser (Rategh, Samavati and
Lee, IEEE JSSC, May 2000, sections III and IV-B). ASAP7 has no inductors, so:

- **Tank to ring.** The LC divider's lock range grows with the tank's inductance and falls with
  its Q; a ring has a Q near 1, so its lock range is wide and set by the injection strength
  against the stage current, and the ring's own noise is suppressed only inside that range.
- **Varactor tracking to a replica.** In the LC form one control voltage tunes both tanks'
  varactors. Here the divider is a copy of the VCO's own stage and capacitor bank on the same
  VCTRL and band bits with its delay-setting devices at half width, so that it free-runs at half
  the VCO's frequency on every band, and its lock range moves with the oscillator.
- **Tail injection to a switch across two ring nodes.** The LC divider injects at the tail node of
  a differential pair, which moves at twice the output frequency. A three-stage ring's shared node
  moves at three times its frequency, so injection there gives no divide-by-two; HUTIL injects by
  an NMOS switch across two ring nodes, with dummy switches on the other pairs.

## Results

Each bench's table names its runs: `signoff sim signoff/hutil.toml BENCH --corner C` on this
revision's cells, schematic netlists with junction areas and estimated wire loads; the
clean-clone CI run of this revision (`signoff run`) printed the same figures for vco, ilfd, mmd,
model, loop, logic and reset. A figure printed several times per run is shown as
least..greatest with the count. Corners: tt 0.7 V; ss 0.665 V with R and C x1.2; ff 0.735 V
with R and C x0.8; benches whose rows ask for both temperatures run at -40 and 125 C at each
corner.

### Oscillator (bench vco)

Every band 0..31, VCTRL stepped over the window 0.15 V to vdd - 0.15 V (both ends, the middle and
the middle +-50 mV), the VCO loaded by the tracking divider (enabled on the same VCTRL and band)
and its buffer, the divider's output by the output buffer and its load. fout is f_vco / 2.
overlap_pct is printed per adjacent pair of bands serving f_vco 4.0 to 7.2 GHz, as a share of
the narrower band's span. power_mw is the VCO's supply at band 16, mid-window. Each band deck
starts from its operating point with the rings held by .ic (an en edge read the window's low end
before the V-to-I had settled, W1), and every net between blocks carries the wire load. Bands 0,
16 and 31 run again with the VCO's supply at vdd +-35 mV (VCTRL held at vdd/2): dlnf_dvdd_* is
d ln f_vco/d vdd (1/V); and at the row's other temperature: drift_pct is f_vco at -40 C against
125 C at mid-window, the greatest of the three bands. Both are far from the plan's +-0.5 /V and a
drift that the window could hold (R20, not mended; signoff/pending).

Bench `vco` at tt, ss and ff, both temperatures (transistors; schematic netlists with junction
areas; the clean-clone CI run of 331ddcf, whose cells and bench are this revision's, generated
by `python3 doc/results.py`):

| figure | tt -40 C | tt 125 C | ss -40 C | ss 125 C | ff -40 C | ff 125 C |
|---|---|---|---|---|---|---|
| fout_low_ghz | 1.032 | 0.89 | 0.6388 | 0.558 | 1.671 | 1.428 |
| fout_high_ghz | 6.675 | 5.473 | 4.902 | 4.096 | 8.885 | 7.148 |
| overlap_pct | 56.98..88.48 (16) | 49.87..83.7 (13) | 38.45..75.73 (9) | 30.39..67 (8) | 78.77..93.72 (22) | 66.38..91.66 (22) |
| kvco_per_v | 0.5614..0.6572 (32) | 0.5453..0.6362 (32) | 0.5139..0.6099 (32) | 0.5378..0.6457 (32) | 0.6024..0.6941 (32) | 0.5577..0.639 (32) |
| power_mw | 0.3328 | 0.2988 | 0.2136 | 0.1943 | 0.5113 | 0.4519 |
| dlnf_dvdd_min | 0.5547 | 0.2361 | 0.66 | 0.2406 | 0.5407 | 0.2488 |
| dlnf_dvdd_max | 0.9297 | 0.6717 | 1.075 | 0.743 | 0.7927 | 0.5957 |
| drift_pct | 18.75 | 22.11 | 16.14 | 20.07 | 21.29 | 23.25 |

![Tuning curves](img/tuning_tt.png)

### Tracking divider (bench ilfd)

Every band the band search can select at each corner and temperature, at both window ends
(VCTRL 0.15 V and vdd - 0.15 V), with 25 mV sigma threshold offsets (delvtrand, the run's seed:
seed 1 in CI) on every transistor. The divider is injected by the real VCO through its buffer and
loaded by the running MMD and the output buffer with its 50 ohm, 2 x 50 fF pi and 10 fF load; its
starvers take vbp and vbn from a second, identical VCO held at the operating point, so that only
the injecting VCO moves (benches/ilfd.py says why and how). Selectable bands: those whose
mid-window f_vco lies in 4.0..7.2 GHz, and an outer neighbour when the search's nearer-of-two
rule can keep it (within one count). In one run per window end, each band is switched in from a
band about half the set away (relock: locked within 20 ns, judged two divider periods after a
one-period settle, a 20 ns run deciding any band not locked there), then f_vco is ramped to
+(5 % + 3 %) and held (aimed at 10.5 %), then through f0 to -(5 % + 3 %) and held. A side's
figure is the greatest detuning less the divider's drift against f_vco/2 over its divider
periods, which bounds the lock edge from below whether the divider holds or not (the held push
when it holds); margin_pct is the smaller side, one line per band and window end. The bands of
lowest and highest code are then chirped outward to their lock edges, or to the VCO's reach.
Near vdd the VCO's V-to-I saturates, so at the upper window end the injecting VCO runs one or
more codes faster at a lower VCTRL; band 0 has no faster code, so where it is selectable (ss,
125 C) its upward push there reaches only about +6 %: that figure is a held push short of the
guard. Ramps and holds are floored at 0.35 and 0.45 ns, since the VCO's own bias lags a faster
VCTRL.

Bench `ilfd` (transistors, schematic netlists with junction areas, seed 1: the CI
configuration), as CI runs it; at ff, -40 C the hi deck stopped ("timestep too small") under
7 ps and ran again at 5 ps (doc/failures.md). The ngspice CPU of each run is the bench's own
`# cost` line, on a machine running every other bench beside it.

<!-- ilfd-ci table begin -->
Generated by `python3 benches/ilfd.py table build/signoff/hutil --ci` on the clean-clone CI run of 331ddcf (bench ilfd, transistors, seed 1). margin_pct per band: the smaller side; chirps: the lock edge, or the VCO's reach where the divider still held.

| run | VCTRL | bands | margin_pct least (band) | greatest | relock failures | chirps | ngspice CPU |
|---|---|---|---|---|---|---|---|
| tt_temp_-40 | 0.15 | 5..15 (11) | 10.11 (7) | 10.62 | 0 | 5 up: held to +40.81 %; 15 down: lock edge -43.30 % | 649 s |
| tt_temp_-40 | 0.55 | 5..15 (11) | 9.21 (8) | 10.31 | 0 | 5 up: held to +13.50 %; 15 down: lock edge -34.50 % | 649 s |
| tt_temp_125 | 0.15 | 3..12 (10) | 9.39 (3) | 10.28 | 0 | 3 up: held to +32.85 %; 12 down: lock edge -28.33 % | 527 s |
| tt_temp_125 | 0.55 | 3..12 (10) | 9.34 (3) | 10.91 | 0 | 3 up: held to +12.79 %; 12 down: lock edge -33.32 % | 527 s |
| ss_temp_-40 | 0.15 | 1..7 (7) | 9.44 (3) | 10.32 | 0 | 1 up: held to +38.99 %; 7 down: lock edge -35.64 % | 373 s |
| ss_temp_-40 | 0.515 | 1..7 (7) | 8.33 (1) | 10.16 | 0 | 1 up: held to +20.07 %; 7 down: lock edge -45.43 % | 373 s |
| ss_temp_125 | 0.15 | 0..6 (7) | 8.94 (0) | 10.47 | 0 | 0 up: held to +31.50 %; 6 down: lock edge -35.93 % | 456 s |
| ss_temp_125 | 0.515 | 0..6 (7) | 6.75 (0) | 10.66 | 0 | 0 up: held to +6.92 %; 6 down: lock edge -27.06 % | 456 s |
| ff_temp_-40 | 0.15 | 12..30 (19) | 10.32 (18) | 10.77 | 0 | 12 up: lock edge +42.08 %; 30 down: lock edge -40.95 % | 1534 s |
| ff_temp_-40 | 0.585 | 12..30 (19) | 8.64 (16) | 10.56 | 0 | 12 up: held to +11.11 %; 30 down: lock edge -44.76 % | 1534 s |
| ff_temp_125 | 0.15 | 8..23 (16) | 9.54 (8) | 10.31 | 0 | 8 up: held to +33.83 %; 23 down: lock edge -32.81 % | 771 s |
| ff_temp_125 | 0.585 | 8..23 (16) | 8.99 (19) | 10.58 | 0 | 8 up: held to +12.08 %; 23 down: lock edge -26.72 % | 771 s |
<!-- ilfd-ci table end -->

`make ilfd-sweep` (seeds 1 to 5, every corner and temperature, outside CI; the table below is
rewritten by it):

<!-- ilfd-sweep table begin -->
Not run on this revision (about 5 x 60 CPU-minutes, one bench run at a time).
<!-- ilfd-sweep table end -->

Free-running ratio f_ilfd / (f_vco / 2), injection off, nominal devices (benches/ilfd_ratio.py's
four points: band 4 at VCTRL 0.15 V and vdd - 0.15 V, bands 0 and 31 at mid-window): 0.994 to
1.027 at tt (`make ilfd-ratio`, part of `make test`), 0.983 to 1.042 over the six corner and
temperature runs (development runs of the same decks); band 0 reads highest, where the divider's
injection dummies are the largest share of the node load (plan: +-2 %). The check fails when a
ratio leaves the divider's lock range (0.67 to 1.48), which catches the planted full-width
divider (1.59 to 1.71). Under 25 mV sigma threshold offsets on every transistor of both cells
(five seeds, tt, band 16, development runs) the ratio's sigma is 3.5 % at VCTRL 0.15 V and
2.3 % at 0.55 V.

### Multi-modulus divider (bench mmd)

One transistor run a corner and temperature (benches/mmd.py): clock, reset and m pins through kit
inverters; out loaded by two kit inverters (the PFD's fb input and the modulator's clock
inverter), each with a kit inverter as its own next stage. The input runs at 5.0 GHz through the
reset and every modulus change that crosses a range boundary (7 | 8..15 | 16) both ways, with
7->7 and 16->16 (39 cycles with the two of the reset, every modulus); then at 2.0 GHz through
every modulus and each of the six changes between range classes (13 cycles); then at 3.6 GHz
through four moduli of a MASH sequence, power_mw over the last three. The other changes are in
the whole order below. sample_after_out_ps is when the MMD takes M after its output edge (the
modulator's M settles within about 110 ps of it). stepping 1: an 8 ps step cap; 2: ngspice
stopped under the cap ("timestep too small", doc/failures.md) and the run was made again with
Gear's method under the same cap; 3: that stopped too, and the run was made again with
truncation-error control (chgtol 1e-17 C).

Bench `mmd` at tt, ss and ff, both temperatures (transistors, junction areas in the netlist; the
clean-clone CI run of 331ddcf, generated by `python3 doc/results.py`).

| figure | tt -40 C | tt 125 C | ss -40 C | ss 125 C | ff -40 C | ff 125 C |
|---|---|---|---|---|---|---|
| count_errors | 0 | 0 | 0 | 0 | 0 | 0 |
| cycles_checked | 52 | 52 | 52 | 52 | 52 | 52 |
| count_errors_3g6 | 0 | 0 | 0 | 0 | 0 | 0 |
| cycles_checked_3g6 | 4 | 4 | 4 | 4 | 4 | 4 |
| sample_after_out_ps | 585 | 581.2 | 579.6 | 577.1 | 588.2 | 584.8 |
| sample_before_out_ps | 608.5 | 611 | 613.5 | 613.5 | 607.4 | 609.1 |
| out_high_ps | 205.5 | 204.9 | 205.1 | 206.3 | 202.2 | 203.6 |
| power_mw | 0.02333 | 0.02592 | 0.01957 | 0.02155 | 0.02856 | 0.03092 |
| max_step_ps | 8 | 8 | 8 | 8 | 8 | 8 |
| stepping | 1 | 1 | 2 | 1 | 3 | 1 |

ngspice CPU in that run (every other bench running beside it, load 7 to 15): 483 to 491 s for
the runs under the cap, 844 s at ss, -40 C (the stopped run and Gear's), 1407 s at ff, -40 C (all
three attempts); 70 CPU-minutes for the six, against the 25 CI's budget allots this bench.

#### Whole order (`make mmd-full`)

Every ordered pair of moduli 7..16, repeats included (de Bruijn order B(10, 2), 101 cycles after
the two of the reset), one run a corner, temperature and input frequency, outside CI, with the
bench's drivers, loads and stepping: all twelve runs made, 0 wrong cycles of 103 in each
(`make mmd-full` on the present hutil_mmd).

<!-- mmd-full table: generated by `python3 benches/mmd.py table`; do not edit -->

| corner | temp (C) | 5.0 GHz wrong / cycles | 2.0 GHz wrong / cycles | wrong cycles (previous->asked counted) | stepping | CPU-minutes |
| --- | --- | --- | --- | --- | --- | --- |
| tt | -40 | 0 / 103 | 0 / 103 | none | 8 ps cap | 26.9 |
| tt | 125 | 0 / 103 | 0 / 103 | none | 8 ps cap | 25.8 |
| ss | -40 | 0 / 103 | 0 / 103 | none | 8 ps cap; 8 ps chgtol 1e-17 | 49.9 |
| ss | 125 | 0 / 103 | 0 / 103 | none | 8 ps cap | 25.8 |
| ff | -40 | 0 / 103 | 0 / 103 | none | 8 ps chgtol 1e-17 | 68.7 |
| ff | 125 | 0 / 103 | 0 / 103 | none | 8 ps cap | 27.9 |

Whole order B(10, 2) over 7..16 after the reset cycles, one run a corner,
temperature and frequency; 225 CPU-minutes in all.

<!-- mmd-full table end -->

### Closed loop (bench loop)

The whole loop on transistors costs about 14 s of wall time per simulated ns at tt (28 ns of the
full deck in 393 s on one thread), so settling and 32 judged REF cycles (about 400 ns) would take
about 95 minutes a corner. The bench therefore uses the specification's two-run form
(benches/loop.py), each figure naming its run:

- **run settle** (figures settle_*): bias, PFD, charge pump and filter on transistors; the
  oscillator and dividers as behaviour fitted at that corner (XSPICE d_osc on the band's tuning
  curve from the VCO and divider on transistors, halved; the MMD's counting, latency and reset
  behaviour around the real modulator rtl/hutil_mash11.sv in d_cosim; FB through two kit
  inverters into the PFD and the logic's clock-pin gate, as in run tr). N = 14.4 (3.6 GHz), preset
  band and VCTRL from this corner's VCO curve, REF about 160 ps off FB at the start; 400 ns after
  the PFD starts, the last 32 REF cycles judged: mean output frequency within 1 MHz and the
  FB-to-REF phase error, less the modulator's own quantisation, within +-100 ps.
- **run tr** (figures tr_*, power_mw, ref_spur_dbc): every block on transistors with the
  modulator acting through d_cosim into the MMD's pins by kit inverters, started in lock (VCTRL
  at the preset, REF aligned with the third FB edge after the MMD's reset as the preset's
  frequency places it, within half an OUT2 period) plus a small phase error, ten REF cycles: every FB
  cycle counts the modulus asked (one cycle after it was put on the pins), OUT2 has exactly half
  the VCO's edges, and in every REF cycle whose phase error is 25 ps or more the filter's total
  charge (C1, C2, C3, their wire loads and VCTRL's load) moves the way that cancels it, by 1/2
  to 2 times Icp x (error - static phase offset of run settle), read from 0.5 ns before the
  earlier edge to 1 ns after the later. Power is the IP's supply over the last seven cycles;
  the reference spur is read from OUT2's edge times there (phase-modulation line at 250 MHz,
  Hann window), and only when run tr shows lock.

Every run starts from the operating point of its whole deck with the charge pump's output held
at the preset VCTRL, so the bias, the charge pump's replica loop and the filter start settled;
the MMD leaves reset 5 ns after the start, and the PFD in the REF period before the first
counted edge, with FB low and 1 ns or more from its edges.

locked = 1 when run settle locks and run tr shows no count error, the divide-by-two and no
correction of the wrong sign or size. The charge pump runs at the logic's trim code for the
preset band. model_error_pct is the larger of the loop model's gaps from the two runs: its
phase-error trajectory from run settle's start against run settle's, and its charge per cycle
against run tr's, each as a share of the run's initial step.

Bench `loop` at tt, ss and ff (settle_*: run settle; tr_*, power_mw, ref_spur_dbc: run tr on
transistors; preset_*: band runs of the VCO and divider on transistors; trim_code: the logic's
band-to-trim code for the preset band; model_error_*: the loop model from each run's start;
generated by `python3 doc/results.py`; the clean-clone CI run of 331ddcf):

| figure | tt | ss | ff |
|---|---|---|---|
| preset_band | 4 | 0 | 12 |
| preset_vctrl_mv | 270.2 | 238.6 | 298.2 |
| trim_code | 1 | 2 | 1 |
| settle_initial_phase_error_ps | -160.9 | -160.7 | -160.7 |
| settle_phase_error_ps | 7.644 | 4.634 | 12.66 |
| settle_freq_error_khz | 35.55 | 100.4 | -195.2 |
| settle_lock_time_ns | 183.9 | 203.9 | 163.9 |
| settle_static_phase_offset_ps | 4.978 | 7.585 | -1.132 |
| settle_vctrl_mv | 270.3 | 238.7 | 298.2 |
| settle_locked | 1 | 1 | 1 |
| settle_m_count_14 | 18 | 18 | 18 |
| settle_m_count_15 | 13 | 13 | 13 |
| tr_initial_phase_error_ps | -86.63 | -3.455 | -294.1 |
| tr_count_errors | 0 | 0 | 0 |
| tr_cycles_counted | 9 | 9 | 9 |
| tr_divide_by_two | 1 | 1 | 1 |
| tr_corrections_judged | 8 | 9 | 9 |
| tr_correction_sign_errors | 0 | 0 | 0 |
| tr_correction_size_errors | 0 | 0 | 0 |
| tr_correction_ratio_min | 0.9109 | 1.036 | 0.9729 |
| tr_correction_ratio_max | 1.107 | 1.224 | 1.132 |
| tr_m_count_14 | 3 | 4 | 3 |
| tr_m_count_15 | 3 | 3 | 4 |
| power_mw | 0.736 | 0.5396 | 1.044 |
| ref_spur_dbc | -52.15 | -45.68 | -54.59 |
| locked | 1 | 1 | 1 |
| model_error_settle_pct | 1.81 | 1.458 | 2.23 |
| model_error_tr_pct | 3.399 | 17.51 | 2.995 |
| model_error_pct | 3.399 | 17.51 | 2.995 |

Rows lock_typical, lock, ref_spur, power and model_agreement are met at tt, ss and ff. Run tr's
REF is placed by arithmetic, so its initial phase error ranges from -118 ps (tt) to -296 ps
(ff); the spur is read over the last seven cycles of run tr, where at ff the loop is still
correcting that start.

![Lock transient](img/lock_settle_tt.png)

### Loop model (bench model)

The model (model/, C++, event-driven) reads like the loop's equations: the PFD and charge pump
as charge per REF cycle, UP from the REF edge and DN from the FB edge, both cleared a measured
reset pulse after the later, with the measured UP and DN currents against V(out) in each gear
and trim code, leakage and the switches' charge; the filter as its three state equations (R1
halved in fast gear, pre's switches across R1 and R3, the charge pump's buffer driving vmid while
held); the VCO as f(band, VCTRL) from tuning curves measured at the corner (nine or ten bands at
four control voltages, the rest from a fit in the bank's bit-weighted capacitance, checked on
bands left out); the divider's lock range around its free-running frequency; the MMD as a counter
with its measured delay and its reset behaviour; the logic as hutil_ctrl Verilated. Bench model
measures the blocks on transistors at its corner, writes the parameters into its run folder and
runs the model: bandwidth and peaking on the channels 8.0, 11.2 and 14.4 from the model's
response to a small reference phase modulation (checked against the linear loop formula:
bandwidth_linear_mhz), cold start to 3.6 GHz with the search from C1 at 0 V, 10 % hops up and
down at both ends of the range from both window ends with the stored band, and the divider's
lock through each hop.

Besides, on transistors at the corner: hutil_bias alone at both temperatures and at the crossing
ff, 125 C, 0.735 V, rscale 0.8 (bias_*: settling from every node at 0 V, Iref's error against
(vdd/2)/R, the start-up switch's current once started); hutil_lpf alone under ten 3 ns DN pulses
in fast gear (lpf_*: the zero's resistance, the fast switch, the share of C1's charge that an
off switch carries, the input's drop below C1); the charge pump's and PFD's seeds (cp_mismatch_*,
pfd_*: 25 mV on every transistor line, seeds 1 to 8, eight drawn copies of each in one deck); and
the VCO on the bands that serve 3.6 and 3.24 GHz at 0.735 V, -40 C and 0.665 V, 125 C (drift_*:
the loop model calibrates at one, the oscillator's curve moves to the other while locked, then
a 10 % hop; drift_lock_held 0 says lock was lost). The jitter estimate follows below.

Bench `model` at tt, ss and ff (block figures on transistors, the rest from the model,
generated by `python3 doc/results.py`; the clean-clone CI run of 331ddcf):

| figure | tt | ss | ff |
|---|---|---|---|
| icp_ua | 75.75..80.55 (4) | 58.23..63.97 (4) | 102.4..107.3 (4) |
| icp_fast_ua | 303..322.2 (4) | 233..256.3 (4) | 409.4..429.3 (4) |
| pfd_reset_ps | 42.42 | 58.77 | 31.51 |
| cp_offset_fc | -0.08776 | -0.07953 | -0.2553 |
| cp_mismatch_pct | -47.29..91.01 (8) | -26.56..74.15 (8) | -77.79..119.9 (8) |
| cp_mismatch_pct_worst | 91.01 | 74.15 | 119.9 |
| cp_mismatch_seed_worst | 7 | 5 | 7 |
| pfd_reset_ps_min | 39.58 | 55.11 | 29.73 |
| pfd_reset_ps_max | 44.67 | 62.22 | 33.36 |
| pfd_updn_width_ps_worst | 6.141 | 9.196 | 4.298 |
| cp_charge_ratio | 1.007..1.008 (2) | 1.009..1.01 (2) | 0.9959..1.015 (2) |
| hold_error_mv | 1.283..1.373 (2) | 4.533..5.127 (2) | 1.86..1.86 (2) |
| cp_settle_en_ns | 219.9 | 339.2 | 118.8 |
| cp_settle_hold_ns | 0 | 43.44 | 0 |
| cp_settle_ns | 219.9 | 339.2 | 118.8 |
| kvco_per_v | 0.5857..0.6655 (32) | 0.5952..0.715 (32) | 0.6187..0.693 (32) |
| vco_fit_error_pct | 0.1343 | 0.1504 | 0.3016 |
| vco_check_error_pct | 0.1595 | 0.2633 | 1.392 |
| divider_ratio | 0.9902..1.032 (4) | 0.9875..1.025 (4) | 0.9967..1.044 (4) |
| bias_settle_ns | 121.3..124.5 (2) | 170.6..175.4 (2) | 78.16 |
| iref_error_pct | -0.3085..-0.2293 (2) | -0.4947..-0.3216 (2) | -0.1773 |
| bias_startup_na | 7.749e-07..0.005209 (2) | 7.704e-07..0.002604 (2) | 7.458e-07 |
| bias_settle_ns_crossing | 80.07 | 80.07 | 80.07 |
| iref_error_pct_crossing | -0.1771 | -0.1771 | -0.1771 |
| bias_startup_na_crossing | 0.008076 | 0.008076 | 0.008076 |
| lpf_zero_ohm | 1699 | 2052 | 1354 |
| lpf_fast_switch_ohm | 50.47 | 74.95 | 35.32 |
| lpf_pre_switch_pct | 3.052e-05 | 0.00151 | 1.099e-06 |
| lpf_drop_max_v | 0.4061 | 0.3667 | 0.4494 |
| vco_drift_pct | 35.89 | 36.74 | 35.52 |
| mmd_delay_ps | 54.38 | 74.41 | 41.01 |
| mmd_first_edge | 10 | 10 | 10 |
| mmd_reset_loads_pins | 0 | 0 | 0 |
| bandwidth_mhz | 6.33..6.604 (3) | 4.952..6.6 (3) | 7.012..7.203 (3) |
| peaking_db | 0.8728..0.9355 (3) | 0.7035..0.8377 (3) | 1.127..1.171 (3) |
| bandwidth_linear_mhz | 6.256..6.579 (3) | 4.992..6.577 (3) | 7.08..7.146 (3) |
| peaking_linear_db | 0.8913..0.9208 (3) | 0.7098..0.8421 (3) | 1.137..1.144 (3) |
| channel_band | 5..14 (3) | 0..6 (3) | 13..31 (3) |
| channel_trim | 1..1 (3) | 1..2 (3) | 1..1 (3) |
| channel_vctrl_mv | 342..379.9 (3) | 266.1..397.6 (3) | 348.2..369.4 (3) |
| cold_start_us | 2.454 | 2.406 | 2.546 |
| sequence_errors | 0 | 0 | 0 |
| hop_settle_us | 0.308..0.684 (8) | 0.312..0.764 (8) | 0.392..0.776 (8) |
| hop_divider_unlocks | 0 | 0 | 0 |
| hop_sequence_errors | 0 | 0 | 0 |
| drift_lock_held | 0..0 (2) | 0..0 (2) | 0..0 (2) |
| drift_vctrl_min_v | 0.1197..0.1532 (2) | 0.08381..0.1628 (2) | 0.09257..0.1021 (2) |
| drift_vctrl_max_v | 0.3593..0.7528 (2) | 0.3773..0.7382 (2) | 0.3693..0.7614 (2) |
| drift_hop_us | 0.676..0.888 (2) | 1.068..1.096 (2) | 0.684..0.744 (2) |
| rj_ps | 4.377 | 6.486 | 3.043 |
| rj_vco_starvers_ps | 2.915 | 4.445 | 1.892 |
| rj_share_vco_starvers_pct | 44.34 | 46.97 | 38.64 |
| rj_vco_lines_ps | 3.035 | 4.51 | 2.168 |
| rj_share_vco_lines_pct | 48.06 | 48.36 | 50.77 |
| rj_divider_ps | 0.01932 | 0.008926 | 0.01233 |
| rj_share_divider_pct | 0.001947 | 0.0001894 | 0.001642 |
| rj_pump_ps | 1.053 | 1.227 | 0.8738 |
| rj_share_pump_pct | 5.791 | 3.578 | 8.246 |
| rj_r1_ps | 0.4439 | 0.5068 | 0.3552 |
| rj_share_r1_pct | 1.029 | 0.6106 | 1.363 |
| rj_r3_ps | 0.3748 | 0.4387 | 0.295 |
| rj_share_r3_pct | 0.7333 | 0.4575 | 0.9398 |
| rj_pfd_ps | 0.01162 | 0.01789 | 0.00744 |
| rj_share_pfd_pct | 0.000705 | 0.0007607 | 0.0005979 |
| rj_mmd_ps | 0.01013 | 0.02085 | 0.006715 |
| rj_share_mmd_pct | 0.0005354 | 0.001034 | 0.0004869 |
| qj_ps | 4.21 | 3.812 | 5.55 |
| noise_band | 5 | 0 | 13 |
| noise_vctrl_v | 0.3803 | 0.2667 | 0.3503 |
| isf_fit_residual_fs | 2.294 | 2.323 | 3.273 |
| line_fit_error_pct | 0.105 | 0.09842 | 0.4965 |
| divider_relock_ps | 5000 | 819.7 | 166.7 |

Rows bandwidth, peaking, cold_start, hop and hop_divider are met at tt, ss and ff. The divider's lock
range in the model is stated (-33 % / +48 %, from the former divider at tt), not measured by the
bench; run again with it narrowed to -20 % / +10 % on the same parameter files, the model still
counts no divider unlock in any hop at tt, ss or ff (signoff/pending, model.divider_lock_range). The hop from
14.4 to 12.96 at ss takes 0.988 us against 1 us: at ss the binary bank's mid-window steps reach
13.5 %, so the stored band can leave VCTRL far from its settled value (signoff/pending,
design.band_steps).

### Random jitter (bench model's estimate)

An estimate from simulated sensitivities and device noise, not a measurement: ngspice's devices
are silent in a transient, so no transient noise run stands in. The ASAP7 cards set no noise
parameters, so BSIM-CMG's default flicker coefficients act. At each corner bench model
(benches/noise.py) finds the band and VCTRL that give 7.2 GHz and takes:

- the VCO's impulse sensitivity from 20 small charge kicks across one stage's starvers (10
  across the divider's, locked with injection on), each kick's phase shift read from the edges
  after it, and the sensitivity to its gate lines vbp and vbn from slow current pulses; the
  three sets are three transients, each warmed up alike (splitting the one transient of
  earlier runs moved rj_ps by 0.02 % at tt and the divider's share by 7.5 %, a share that does
  not repeat within about 16 % either way, doc/failures.md);
- device noise from .noise: the starver groups at their bias in the cycle, the gate lines at the
  oscillator's operating point (the V-to-I chain, and hutil_bias where it reaches the VCO), the
  charge pump on hutil_bias in its four states (both on, UP, DN, off) weighted by their shares
  of a REF cycle in lock, R1 and R3 as 4kTR, and the last stages of the PFD and MMD as voltage
  noise over their edges' slew;
- the loop's transfer functions at the corner (Icp at the band's trim code, Kvco, R1, C1, C2, R3,
  C3, N = 14.4), integrated from 10 kHz to 100 MHz at 3.6 GHz.

Not counted: the rings' inverter devices (in series with the starvers), the buffers, the inner
gates of the PFD and MMD, and the reference (outside the IP). The modulator's quantisation
jitter (qj_ps) comes from a noiseless run of the loop model and is deterministic; it is printed
apart and is not random jitter.

Clean-clone CI run of 331ddcf, bench model (ps rms, 10 kHz to 100 MHz at 3.6 GHz; each source
alone):

| source | tt | ss | ff |
|---|---|---|---|
| band, VCTRL | 5, 0.380 V | 0, 0.267 V | 13, 0.350 V |
| VCO starvers | 2.91 | 4.45 | 1.89 |
| VCO gate lines (V-to-I, bias) | 3.03 | 4.51 | 2.17 |
| charge pump | 1.05 | 1.23 | 0.87 |
| R1 / R3 | 0.44 / 0.37 | 0.51 / 0.44 | 0.36 / 0.30 |
| divider | 0.019 | 0.009 | 0.012 |
| PFD / MMD edges | 0.012 / 0.010 | 0.018 / 0.021 | 0.007 / 0.007 |
| **rj_ps, all sources** (row jitter <= 12, stretch <= 10) | **4.38** | **6.49** | **3.04** |
| qj_ps, modulator (deterministic, apart) | 4.21 | 3.81 | 5.55 |

The VCO alone is above the plan's 2.5 ps share at every corner (its gate lines as much as its
starvers); the rows are met with margin.

![Phase noise by source, tt](img/phase_noise_tt.png)

### Logic (benches logic and reset)

hutil_ctrl's registers (16 bits, REF domain, reads one cycle late):

| addr | register | fields, reset value |
|---|---|---|
| 0x0 | CTRL | START, HOP, STOP (write 1); TABLE_CAL, RERUN; IRQ_EN[11:8]; 0 |
| 0x1, 0x2 | N_INT, FRAC | shadow N, taken as one value by START or HOP; 8, 0 |
| 0x3 | BAND_OVR | BAND[4:0], ENABLE[15]; 0 |
| 0x4, 0x5 | TABLE_IDX, TABLE_DATA | band table entry (VALID, BAND, N_INT; FRAC); empty |
| 0x6 | CAL_TOL | largest miss of the chosen band's count, in 1/1024; 72 (7.0 %) |
| 0x7 | TRIM | band-to-trim table; band 0 at 4, bands 1 to 10 at 3, bands 11 to 31 at 2 |
| 0x8 | PRECHARGE | COLD[7:0] 96, HOP[15:8] 16 REF cycles |
| 0x9 | CLOSE | WAIT[5:0] 16, FAST[15:8] 125 REF cycles |
| 0xA | STATUS | LOCKED, CAL_DONE, CAL_FAIL, RANGE_ERR, BAND, STATE, ATTEMPTS |
| 0xB | IRQ | LOCK, LOSS, FAIL, RANGE (write 1 to clear) |
| 0xC | DRIFT | band in use less the stored band of the channel in use; band of the last search |
| 0xD | COUNT | FB edges in 64 REF cycles on the chosen band and on the other of the two nearest |
| 0xE, 0xF | N_TAKEN_INT, N_TAKEN_FRAC | N in use |

An N outside 8.0 to 14.4 is refused: RANGE_ERR is set and the old N kept. The sequencer runs
IDLE, PRECHARGE (pre and hold, 96 REF cycles, above the charge pump's 309 ns settling at ss),
SEARCH (binary from the MSB with M fixed at 8 and FB running, 32 REF cycles for the upper two
bits and 64 for the others, then one more window on the next code keeping the nearer), CLOSE
(the MMD pulsed in reset; ``mmd_rst_n`` and ``pfd_rst_n`` rise on one REF edge), FAST (fast gear
for 500 ns), ACQUIRE and LOCKED; HOP takes the target's stored band plus the drift seen; FAIL
when the chosen band misses by more than CAL_TOL or ACQUIRE times out after 4 us and two
retries. Lock: the FB count over 32 REF cycles within 1 of 32 and no UP or DN high at REF's
falling edge, 8 windows in a row; loss: 2 failing windows.

Bench `logic` (the logic's RTL, Verilated, around the loop model at tt):

| figure | tt |
|---|---|
| cases | 9 |
| failures | 0 |

Bench `reset` (the logic's RTL in Icarus):

| figure | tt |
|---|---|
| unknown_outputs | 0 |

## Margins

### Doubled wire loads (`make wire2`)

Each row's worst figure at a corner with every local and block-to-block net at its estimated
load (cwire = 0.15 fF, the corners' setting) and at twice that (0.3 fF, `signoff sim ... --at
cwire=3e-16`); the margin is the distance to the row's nearer bound at 0.3 fF, in the row's unit.
Generated by doc/margins.py: 0.15 fF from the clean-clone CI run of 331ddcf, 0.3 fF from `make
wire2` on 331ddcf (bench model at ff made again on the revision after it, whose model bench
reruns a deck that ngspice stops: its MMD deck stopped at 5 ns under the first run). The logic's
benches simulate no circuit, so they have no 0.3 fF run ("missing").

One row fails at 0.3 fF: hop at ss, 1.05 to 1.13 us on four of the hops (row 1 us). The doubled
loads slow the VCO so that 3.6 GHz falls in band 0, the slowest band, near its window's top
(out_high at ss keeps 0.084 GHz, 2 %), where the V-to-I saturates and Kvco falls; the channel's
neighbours are reached from there slowly. Not mended (signoff/pending): the VCO needs a faster
top band at ss, 125 C, or a window that reaches further. Bandwidth moves by up to 2.5 MHz because
the channel's band and trim code change with the VCO's curves; it stays within 4 to 8 MHz.

<!-- margins.py wire2: begin -->
| row | limit | unit | corner | 0.15 fF | 0.3 fF | margin at 0.3 fF | moved |
|---|---|---|---|---|---|---|---|
| out_low | <= 2 | GHz | tt | 1.032 | 1.028 | +0.9719 | -0.00359 |
| out_low | <= 2 | GHz | ss | 0.6388 | 0.6373 | +1.363 | -0.00148 |
| out_low | <= 2 | GHz | ff | 1.671 | 1.665 | +0.3348 | -0.0057 |
| out_high | >= 3.6 | GHz | tt | 5.473 | 4.965 | +1.365 | -0.508 |
| out_high | >= 3.6 | GHz | ss | 4.096 | 3.684 | +0.08445 | -0.412 |
| out_high | >= 3.6 | GHz | ff | 7.148 | 6.524 | +2.924 | -0.623 |
| band_overlap | >= 20 | % | tt | 49.87 | 48.86 | +28.86 | -1.01 |
| band_overlap | >= 20 | % | ss | 30.39 | 38.12 | +18.12 | +7.73 |
| band_overlap | >= 20 | % | ff | 66.38 | 61.89 | +41.89 | -4.49 |
| divider_margin | >= 5 | % | tt | 9.21 | 8.763 | +3.763 | -0.447 |
| divider_margin | >= 5 | % | ss | 6.746 | 6.961 | +1.961 | +0.215 |
| divider_margin | >= 5 | % | ff | 8.642 | 7.928 | +2.928 | -0.713 |
| divider_relock | <= 0 |  | tt | 0 | 0 | +0 | +0 |
| divider_relock | <= 0 |  | ss | 0 | 0 | +0 | +0 |
| divider_relock | <= 0 |  | ff | 0 | 0 | +0 | +0 |
| mmd_count | <= 0 |  | tt | 0 | 0 | +0 | +0 |
| mmd_count | <= 0 |  | ss | 0 | 0 | +0 | +0 |
| mmd_count | <= 0 |  | ff | 0 | 0 | +0 | +0 |
| bandwidth | 4 to 8 | MHz | tt | 6.604 | 4.751 | +0.7506 | -1.85 |
| bandwidth | 4 to 8 | MHz | ss | 4.952 | 7.483 | +0.5174 | +2.53 |
| bandwidth | 4 to 8 | MHz | ff | 7.203 | 7.115 | +0.8851 | -0.0878 |
| peaking | <= 2 | dB | tt | 0.9355 | 1.094 | +0.9063 | +0.158 |
| peaking | <= 2 | dB | ss | 0.8377 | 0.8388 | +1.161 | +0.00116 |
| peaking | <= 2 | dB | ff | 1.171 | 1.179 | +0.821 | +0.00789 |
| cold_start | <= 3 | us | tt | 2.454 | 2.454 | +0.546 | +0 |
| cold_start | <= 3 | us | ss | 2.406 | 2.858 | +0.142 | +0.452 |
| cold_start | <= 3 | us | ff | 2.546 | 2.546 | +0.454 | +0 |
| hop | <= 1 | us | tt | 0.684 | 0.684 | +0.316 | +0 |
| hop | <= 1 | us | ss | 0.764 | 1.128 | -0.128 (fails) | +0.364 |
| hop | <= 1 | us | ff | 0.776 | 0.776 | +0.224 | +0 |
| hop_divider | <= 0 |  | tt | 0 | 0 | +0 | +0 |
| hop_divider | <= 0 |  | ss | 0 | 0 | +0 | +0 |
| hop_divider | <= 0 |  | ff | 0 | 0 | +0 | +0 |
| jitter | <= 12 | ps | tt | 4.377 | 4.436 | +7.564 | +0.0588 |
| jitter | <= 12 | ps | ss | 6.486 | 5.696 | +6.304 | -0.79 |
| jitter | <= 12 | ps | ff | 3.043 | 2.957 | +9.043 | -0.0858 |
| jitter_stretch (stretch) | <= 10 | ps | tt | 4.377 | 4.436 | +5.564 | +0.0588 |
| jitter_stretch (stretch) | <= 10 | ps | ss | 6.486 | 5.696 | +4.304 | -0.79 |
| jitter_stretch (stretch) | <= 10 | ps | ff | 3.043 | 2.957 | +7.043 | -0.0858 |
| lock_typical | >= 1 |  | tt | 1 | 1 | +0 | +0 |
| lock | >= 1 |  | tt | 1 | 1 | +0 | +0 |
| lock | >= 1 |  | ss | 1 | 1 | +0 | +0 |
| lock | >= 1 |  | ff | 1 | 1 | +0 | +0 |
| ref_spur | <= -35 | dBc | tt | -52.15 | -55.65 | +20.65 | -3.51 |
| ref_spur | <= -35 | dBc | ss | -45.68 | -66.42 | +31.42 | -20.7 |
| ref_spur | <= -35 | dBc | ff | -54.59 | -62.03 | +27.03 | -7.44 |
| power | <= 45 | mW | tt | 0.736 | 0.7635 | +44.24 | +0.0276 |
| model_agreement | <= 20 | % | tt | 3.399 | 3.255 | +16.74 | -0.144 |
| model_agreement | <= 20 | % | ss | 17.51 | 3.846 | +16.15 | -13.7 |
| model_agreement | <= 20 | % | ff | 2.995 | 3.719 | +16.28 | +0.724 |
| logic_bench | <= 0 |  | tt | 0 | missing |  |  |
| logic_cases | >= 6 |  | tt | 9 | missing |  |  |
| reset_test | <= 0 |  | tt | 0 | missing |  |  |
<!-- margins.py wire2: end -->

### Crossings of the specification's ranges (`make crossings`)

The shortest bench of each block (vco, ilfd, mmd, model) once at each crossing that the
specification's ranges allow beyond its three corners: `make crossings` on 331ddcf, with the
bench mmd run at ff_hot_low made again on the next revision (the first stopped on the runs'
singular-matrix check, doc/failures.md). Each row's worst figure at the crossing and its margin
to the row's bound. Generated by doc/margins.py. One row is missed: bandwidth at ff devices with
R and C x1.2, 7.84 to 8.27 MHz against 8 (the filter's time constants are 2.25 times those of
the ff corner, whose R and C are x0.8; signoff/pending). The hop at ss_cold keeps 32 ns.

<!-- margins.py crossings: begin -->
| row | limit | unit | crossing | figure | margin |
|---|---|---|---|---|---|
| out_low | <= 2 | GHz | ss_cold: ss devices, -40 C, 0.665 V, R and C x1.2 | 0.6388 | +1.361 |
| out_high | >= 3.6 | GHz | ss_cold: ss devices, -40 C, 0.665 V, R and C x1.2 | 4.902 | +1.302 |
| band_overlap | >= 20 | % | ss_cold: ss devices, -40 C, 0.665 V, R and C x1.2 | 38.45 | +18.45 |
| divider_margin | >= 5 | % | ss_cold: ss devices, -40 C, 0.665 V, R and C x1.2 | 8.333 | +3.333 |
| divider_relock | <= 0 |  | ss_cold: ss devices, -40 C, 0.665 V, R and C x1.2 | 0 | +0 |
| mmd_count | <= 0 |  | ss_cold: ss devices, -40 C, 0.665 V, R and C x1.2 | 0 | +0 |
| bandwidth | 4 to 8 | MHz | ss_cold: ss devices, -40 C, 0.665 V, R and C x1.2 | 6.525 | +1.475 |
| peaking | <= 2 | dB | ss_cold: ss devices, -40 C, 0.665 V, R and C x1.2 | 0.7868 | +1.213 |
| cold_start | <= 3 | us | ss_cold: ss devices, -40 C, 0.665 V, R and C x1.2 | 2.55 | +0.45 |
| hop | <= 1 | us | ss_cold: ss devices, -40 C, 0.665 V, R and C x1.2 | 0.968 | +0.032 |
| hop_divider | <= 0 |  | ss_cold: ss devices, -40 C, 0.665 V, R and C x1.2 | 0 | +0 |
| jitter | <= 12 | ps | ss_cold: ss devices, -40 C, 0.665 V, R and C x1.2 | 5.108 | +6.892 |
| jitter_stretch (stretch) | <= 10 | ps | ss_cold: ss devices, -40 C, 0.665 V, R and C x1.2 | 5.108 | +4.892 |
| out_low | <= 2 | GHz | ff_hot_low: ff devices, 125 C, 0.665 V, R and C x0.8 | 1.276 | +0.7243 |
| out_high | >= 3.6 | GHz | ff_hot_low: ff devices, 125 C, 0.665 V, R and C x0.8 | 6.338 | +2.738 |
| band_overlap | >= 20 | % | ff_hot_low: ff devices, 125 C, 0.665 V, R and C x0.8 | 62.38 | +42.38 |
| divider_margin | >= 5 | % | ff_hot_low: ff devices, 125 C, 0.665 V, R and C x0.8 | 9.457 | +4.457 |
| divider_relock | <= 0 |  | ff_hot_low: ff devices, 125 C, 0.665 V, R and C x0.8 | 0 | +0 |
| mmd_count | <= 0 |  | ff_hot_low: ff devices, 125 C, 0.665 V, R and C x0.8 | 0 | +0 |
| bandwidth | 4 to 8 | MHz | ff_hot_low: ff devices, 125 C, 0.665 V, R and C x0.8 | 6.403 | +1.597 |
| peaking | <= 2 | dB | ff_hot_low: ff devices, 125 C, 0.665 V, R and C x0.8 | 1.26 | +0.7402 |
| cold_start | <= 3 | us | ff_hot_low: ff devices, 125 C, 0.665 V, R and C x0.8 | 2.474 | +0.526 |
| hop | <= 1 | us | ff_hot_low: ff devices, 125 C, 0.665 V, R and C x0.8 | 0.776 | +0.224 |
| hop_divider | <= 0 |  | ff_hot_low: ff devices, 125 C, 0.665 V, R and C x0.8 | 0 | +0 |
| jitter | <= 12 | ps | ff_hot_low: ff devices, 125 C, 0.665 V, R and C x0.8 | 4.647 | +7.353 |
| jitter_stretch (stretch) | <= 10 | ps | ff_hot_low: ff devices, 125 C, 0.665 V, R and C x0.8 | 4.647 | +5.353 |
| out_low | <= 2 | GHz | ss_rc_low: ss devices and supply, R and C x0.8 | 0.9176 | +1.082 |
| out_high | >= 3.6 | GHz | ss_rc_low: ss devices and supply, R and C x0.8 | 4.302 | +0.7023 |
| band_overlap | >= 20 | % | ss_rc_low: ss devices and supply, R and C x0.8 | 50.75 | +30.75 |
| bandwidth | 4 to 8 | MHz | ss_rc_low: ss devices and supply, R and C x0.8 | 6.52 | +1.48 |
| peaking | <= 2 | dB | ss_rc_low: ss devices and supply, R and C x0.8 | 1.38 | +0.62 |
| cold_start | <= 3 | us | ss_rc_low: ss devices and supply, R and C x0.8 | 2.474 | +0.526 |
| hop | <= 1 | us | ss_rc_low: ss devices and supply, R and C x0.8 | 0.708 | +0.292 |
| hop_divider | <= 0 |  | ss_rc_low: ss devices and supply, R and C x0.8 | 0 | +0 |
| jitter | <= 12 | ps | ss_rc_low: ss devices and supply, R and C x0.8 | 5.594 | +6.406 |
| jitter_stretch (stretch) | <= 10 | ps | ss_rc_low: ss devices and supply, R and C x0.8 | 5.594 | +4.406 |
| out_low | <= 2 | GHz | ff_rc_high: ff devices and supply, R and C x1.2 | 1.173 | +0.8268 |
| out_high | >= 3.6 | GHz | ff_rc_high: ff devices and supply, R and C x1.2 | 6.839 | +3.239 |
| band_overlap | >= 20 | % | ff_rc_high: ff devices and supply, R and C x1.2 | 62.46 | +42.46 |
| bandwidth | 4 to 8 | MHz | ff_rc_high: ff devices and supply, R and C x1.2 | 8.273 | -0.273 (fails) |
| peaking | <= 2 | dB | ff_rc_high: ff devices and supply, R and C x1.2 | 0.6879 | +1.312 |
| cold_start | <= 3 | us | ff_rc_high: ff devices and supply, R and C x1.2 | 2.406 | +0.594 |
| hop | <= 1 | us | ff_rc_high: ff devices and supply, R and C x1.2 | 0.684 | +0.316 |
| hop_divider | <= 0 |  | ff_rc_high: ff devices and supply, R and C x1.2 | 0 | +0 |
| jitter | <= 12 | ps | ff_rc_high: ff devices and supply, R and C x1.2 | 3.594 | +8.406 |
| jitter_stretch (stretch) | <= 10 | ps | ff_rc_high: ff devices and supply, R and C x1.2 | 3.594 | +6.406 |
<!-- margins.py crossings: end -->

## What was not run

- The VCO's supply and temperature repair (R20) is not built: bench vco prints d ln f/d vdd and
  the fixed-band drift over temperature, and bench model's drift cases lose lock (signoff/pending).
- The charge pump under the specification's mismatch misses its design aim (bench model's
  cp_seeds, signoff/pending); the MMD under mismatch was not run.
- The logic's OpenROAD flow: not built yet (signoff/pending).
- `make ilfd-sweep` (every band at five seeds): built, not run.
- Bench loop at the crossings (each block's shortest bench ran there; the loop's rows were run at
  the three corners and at 0.3 fF only).
