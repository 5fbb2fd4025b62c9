# HUTIL

HUTIL is a fractional-N clock synthesiser IP for the per-tile clock of a many-tile inference
accelerator: 2.0 to 3.6 GHz from a 250 MHz reference, for voltage and frequency scaling, on the
ASAP7 0.7 V FinFET predictive kit, pre-layout. Its technique is a tracking injection-locked ring
divide-by-two: a three-stage ring divider, a copy of the VCO's own stage and capacitor bank at
half the current on the VCO's control voltage and band code, so that its free-running frequency
(and with it its lock range) follows the oscillator across every band.

```
 REF 250M -> PFD -UP/DN-> CP -> LPF (3rd order) -VCTRL-+-> VCO 4.0-7.2 GHz -VINJ-> ILFD /2 -OUT2-+-> OUTBUF -> tile clock tree
             ^ rst          ^ hold, fast, trim  ^ pre,fast  +--------------------> (tracks)           |
             |                                       BAND[4:0] ---------------> VCO + ILFD           |
             +--FB <--------- MMD /M (7..16 in use, 4..31 possible) <---------------------------------+
                               ^ M[4:0] from the MASH 1-1 modulator (clocked by FB)
```

The analog blocks are hand-written SPICE subcircuits, one a file in `spice/`: `hutil_bias`,
`hutil_pfd`, `hutil_cp`, `hutil_lpf`, `hutil_vco`, `hutil_ilfd`, `hutil_mmd`, `hutil_outbuf`
(`spice/hutil_top.sp` wires them). The logic is SystemVerilog in `rtl/` (top `hutil_ctrl`: band
search, band and trim tables, lock detect, the charge pump's magnitude calibration, sequencer,
registers, around the modulator
`hutil_mash11`, which also acts in the transistor runs through ngspice's d_cosim). The loop model
(`model/`, C++, event-driven around the Verilated logic) takes its parameters from block
simulations at each corner (bench model). Benches are in
`benches/`, the logic's OpenROAD flow in `flow/`, the documents in `doc/`: the datasheet (the reference
manual: ports, registers, sequencer, modes, design of the blocks, results), design failures, and the
review table (R1 to R30, W1 to W11 and the cases of the second review of the plan,
doc/design_review.rst).

## Results

Typical corner (tt, 0.7 V, 25 C unless a temperature is given), schematic netlists with junction
areas and 0.15 fF estimated wire load a net; each figure names its bench and run and whether it
comes from transistors, fitted behaviour or the loop model. Every figure is from the
clean-clone CI run of 5c78b43 (SIGNOFF PASS) unless the row says otherwise. doc/datasheet.md has every corner's
figures; what is not met or not built yet is listed in signoff/pending.

| figure | value at tt | run |
|---|---|---|
| locked (row lock_typical) | 1 (also at ss and ff) | bench loop: run settle and run tr |
| lock time from the PFD's start, 32-cycle mean frequency within 1 MHz | 184 ns (ss 204, ff 164) | bench loop, run settle (CP path on transistors, fitted oscillator and dividers), clean-clone CI run of 1632d81 |
| frequency error, mean over the last 32 REF cycles | 26.2 kHz | bench loop, run settle, clean-clone CI run of 1632d81 |
| residual phase error, last 32 REF cycles (worst) | 7.4 ps | bench loop, run settle, clean-clone CI run of 1632d81 |
| modulus counts, ten REF cycles started in lock | 0 errors in 9 cycles | bench loop, run tr (transistors) |
| divider dividing by two (OUT2 against VCO edges) | 1 | bench loop, run tr |
| corrections of the wrong sign or size | 0 of 10 judged; filter charge 0.91 to 1.17 times Icp x error | bench loop, run tr, clean-clone CI run of 1632d81 |
| power, whole IP in lock at 3.6 GHz | 0.75 mW (VCO 0.30, output buffer 0.21, charge pump 0.12, divider 0.07) | bench loop, run tr, a meter on each block's supply, clean-clone CI run of 1632d81 |
| reference spur | -62.1 dBc (ss -44.4, ff -53.3) | bench loop, run tr (locked), clean-clone CI run of 1632d81 |
| model against transistors, phase-step response | 2.9 % (ss 15.1, ff 2.1) | bench loop: loop model against runs settle and tr, clean-clone CI run of 1632d81 |
| closed-loop bandwidth, every channel N = 8.0 to 14.4 in steps of 0.1, worst of the nominal pump and eight calibrated dies | 5.48 to 7.04 MHz (ss 4.89 to 7.67, ff 6.64 to 7.72) | bench model (loop model on nine-level tuning curves, the dies from cp seeds), clean-clone CI run of 1632d81 |
| peaking, every channel | 1.00 dB at most (ss 0.85, ff 1.22) | bench model, clean-clone CI run of 1632d81 |
| cold start to within 1 MHz of 3.6 GHz, search included | 2.45 us (ss 2.41, ff 2.55) | loop model around the present logic's RTL on bench model's parameters, clean-clone CI run of 1632d81 |
| 10 % hops with the stored band, to within 1 MHz | 0.35 to 0.68 us; divider never out of lock | the same (at ss and ff: 0.86 and 0.78 us at most), clean-clone CI run of 1632d81 |
| charge pump settling after en (sequencer waits 384 ns) | 185 ns (ss 303, ff 108) | bench model (transistors, nominal die), clean-clone CI run of 1632d81 |
| charge pump in fast gear at both window ends (4 x normal) | 303 to 317 uA | bench model (transistors), clean-clone CI run of 1632d81 |
| charge pump UP/DN mismatch under 25 mV per transistor, bias drawn too, seeds 1 to 8, after calibration (worst) | 0.42 % at tt, 3.23 % at ss, 0.21 % at ff; Icp x R1 -4.96 to -0.83 % of nominal at tt (ss -8.75 to -6.68, ff -1.06 to +4.93); codes 5 to 43, none at an end | bench model's cp seeds at tt, ss and ff (transistors, one drawn bias and pump a die), clean-clone CI run of 1632d81 |
| random jitter, 10 kHz to 100 MHz at 3.6 GHz (an estimate from simulated sensitivities and device noise) | 4.27 ps (ss 6.34, ff 4.18) | bench model: ISF and .noise by source through the loop model, clean-clone CI run of 1632d81 |
| modulator quantisation jitter (deterministic, apart) | 4.23 ps (ss 3.97, ff 5.66) | bench model: noiseless loop model run, the pump at the nominal die's code, clean-clone CI run of 70892bb |
| output range, all bands, window 0.15 V to vdd - 0.15 V | 1.03 to 6.69 GHz (-40 C), 0.89 to 5.49 GHz (125 C) | bench vco, transistors |
| adjacent-band overlap, bands serving 4.0 to 7.2 GHz | 65 % least (-40 C), 50 % least (125 C) | bench vco, transistors |
| Kvco/f at mid-window, per band | 0.56 to 0.66 /V (-40 C), 0.54 to 0.64 /V (125 C) | bench vco, transistors |
| supply pushing d ln f/d vdd at mid-window (bands 0, 16, 31); fixed-band drift -40 to 125 C | +0.56 to +0.93 /V (-40 C), +0.22 to +0.67 /V (125 C); 18.7 and 21.8 % (not met: R20, signoff/pending) | bench vco, transistors |
| divider lock margin, every selectable band, both window ends, 25 mV mismatch (seed 1) | 9.0 % least (-40 C), 8.7 % least (125 C) at tt on the keyed draws and ten-period holds; before, on the former draws and two-period hold, 7.8 and 7.9 % at tt, 6.8 % at ff | bench ilfd, transistors |
| divider lock margin over five dies (seeds 1 to 5), every corner and temperature | 6.14 % least (seed 1, ff, -40 C), every band relocked; design target 10 % not met (signoff/pending); on the former draws and hold, to be run again on the keyed draws | `make ilfd-sweep` on the three-line switch |
| bias start-up under 25 mV per transistor line, seeds 1 to 16 at -40 and 125 C; restart of a clamped bias | 0 of 32 dies failed; 0 of 2 restarts failed | bench model (transistors, hutil_bias alone) |
| bias restart after a slow collapse (vbp held 100 ns, vbn free), the same dies | 0 of 32 failed; Iref back within 82.3 ns at tt (ss 128.6 ns: over the 100 ns target, signoff/pending; ff 48.6) | bench model's bias seeds, development runs on the mended bias |
| comparator offset under 25 mV per transistor line, seeds 1 to 8 at -40 and 125 C (worst) | 4.87 mV (ss 5.37, ff 5.12); decision at 1 mV in 168 ps | bench cmp (transistors), development runs |
| MMD count errors, boundary-crossing modulus changes at 5.0 GHz and every modulus at 2.0 GHz | 0 of 52 cycles (both temperatures) | bench mmd, transistors |
| every row at doubled wire loads (cwire 0.3 fF), tt, ss, ff | all held but hop at ss: 1.13 us (not met: signoff/pending) | make wire2 on 331ddcf, against 331ddcf's CI run; datasheet, margins |
| every row at the four crossings of the specification's ranges | all held but bandwidth at ff devices with R and C x1.2: 8.27 MHz (not met: signoff/pending) | make crossings on 331ddcf; datasheet, margins |
| logic's self-checking bench | 11 cases, 0 failures (the pump's calibration on dies within and beyond the code's reach among them) | bench logic (RTL around the loop model), development run on the calibration logic |
| outputs unknown after reset with FB stopped | 0 | bench reset (RTL, Icarus) |
| logic routed by the stock OpenROAD flow: setup / hold slack, slow and fast Liberty, 5 % derate | 90.6 / 55.6 ps (slow), 520 / 19.1 ps (fast); 0 routing violations | bench flow (routed logic, OpenRCX parasitics), clean-clone CI run of 1632d81 |
| logic's power, typical Liberty, in lock | 1.14 mW (plan 1 mW: not met, signoff/pending) | bench flow (OpenSTA's default activity) |
| planted faults caught | 4 of 4 (the pump's calibration resistor doubled: bandwidth 2.34 to 3.65 MHz; divider starvers at full width, modulator without its delay, flow without its hold margin: hold -3.1 ps at fast) | `signoff run`, faults, clean-clone CI run of 1632d81 |

Rows lock_typical and lock are met: run settle locks at tt, ss and ff, and run tr, started from
the operating point with the charge pump and filter settled at the preset, counts every modulus
right, divides by two and corrects every judged cycle with the right sign and size at all three
corners. `python3 doc/results.py --bands BUILD` prints the VCO's range per band from a signoff run.

## Commands

    make test    what CI runs: unit tests of the measurements, the logic's self-checking
                 benches in Icarus, yosys and Verilator, the loop model's tests, then
                 `signoff run signoff/hutil.toml`
    make loop    the loop bench at the typical corner, printing its figures
    make vco     (likewise ilfd, mmd, cmp, cp) one bench at the typical corner
    make cp-cal-tr   the pump's calibration with the logic (hutil_cpcal by d_cosim) clocking
                 the comparator on transistors, nominal die at tt, ss, ff and die 1 at ss
                 (outside CI: 9 to 14 CPU-minutes a die)
    make flow    the logic through the kit's stock OpenROAD flow (bench flow), in build/flow_run;
                 make layout-png then draws doc/img/layout_logic.png from it with KLayout
    make ilfd-ratio  the divider's free-running ratio f_ilfd/(f_vco/2) at tt, four points
                 (part of make test; the planted full-width divider fails it)
    make ilfd-sweep  bench ilfd at every corner and temperature for five seeds (outside CI;
                 rewrites the datasheet's sweep table)
    make mmd-full    the MMD's whole modulus order at every corner (outside CI; rewrites the
                 datasheet's table)
    make wire2       every bench with corners at tt, ss and ff with doubled wire loads
                 (cwire = 0.3 fF), then the datasheet's margin table (outside CI)
    make crossings   the blocks' shortest benches at the crossings of the specification's
                 ranges, then the datasheet's crossings table (outside CI)

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`):
it runs the benches at every corner of `signoff/hutil.limits.toml` (the specification's locked
corners and rows) and judges every figure. Only a run whose last line is `SIGNOFF PASS` is
signed off; `SIGNOFF OPEN` means that everything that failed is on the list of what is not met
yet, `signoff/pending`, which CI prints. `signoff run signoff/hutil.toml --release` on 4f48696 ended
`SIGNOFF PASS` (spec 25 of 25 rows, faults 4 of 4); it was not run on this revision, and the
project's own items in signoff/pending (design targets and parts of the plan not built yet)
still stand, so no release is cut. It also needs ngspice 45 with the BSIM-CMG OSDI model
of ASAP7, Icarus Verilog, Verilator, yosys, OpenROAD with the stock flow (ORFS) and its asap7
platform, g++ and Python 3 with numpy and pytest (`.ci/run` installs what it can and fails on
what is missing).

CI time: the clean clone of 801f1a9 ended SIGNOFF PASS (spec 36 of 36 in 2039 s, faults 4 of 4 in
481 s) in 2590 s of wall time on 8 cores and 299 CPU-minutes, within the 45 minutes but over the
180 CPU-minutes (signoff/pending, review.R25_ci_time; the rows' tables below still cite earlier runs).
Before the cuts, the clean clone of 70892bb ended SIGNOFF PASS (spec 33 of 33 in 2850 s, faults 4 of 4 in
1100 s) in 4036 s of wall time on 8 cores; the clean clone of 1632d81, the balanced and calibrated pump, ended SIGNOFF PASS (spec 33 of
33 rows in 3133 s, faults 4 of 4 in 1173 s) in 4392 s of wall time on 8 cores and 527 CPU-minutes
as counted; the clean clone of 2f5d112, on the former pump, took 3872 s and 350 CPU-minutes with
development runs beside it. Both are over the 45 minutes allowed and over the 180 CPU-minutes that
a 2-core machine would need to finish within CI's 120 minutes (not met: review.R25_ci_time in
signoff/pending): the pump's 676 transistor lines about double every deck that holds it, and
bench model runs the pump's eight dies at every corner, again in the pump's fault. The clean
clone of 5c78b43 took 2838 s and 331 CPU-minutes; the clean clone of 71fc456, before the
cuts that 5c78b43 made (doc/failures.md, CI), took 3139 s and 373 CPU-minutes; the clean clone of 3d6aabb, the same benches, took 3378 s
(SIGNOFF PASS) with every run some 30 % slower. signoff starts the
runs in the order of the locked rows: the loop's three corners and bench ilfd's six runs first,
bench mmd, bench model, then bench flow, 19th, some 19 minutes in; the flow (about 14 minutes
beside the other runs) ends the rows' part, and its planted fault reruns it in the faults' part
(about 12 minutes).
