Design review
=============

This table holds every finding against HUTIL's design: R1 to R12 from the design review of the plan
of record, the four cases of the second review of the plan, R13 to R30 from the review of the first
loop and of its changes, W1 to W9 from the runs of the margins work, and W10 and W11 from the
logic's flow, R36, R51 and R52 from the runs of the review of the landed design, and R32, R35,
R48, R50 and R54 from its readings. Each row
gives the failing case, its severity, the fix or the reason for none, and the test or run that
covers it with its state.

Severity is high where a binding row or lock fails (or is read as met without ground), medium
where a design target or budget fails, and low otherwise. The failing cases of R1 to R12, plan
cases 1, 2 and 4, R16 and R20 to R23 were worked by hand from the plan and the netlists, and
those of R26 to R30 by hand with a DC sweep of the starvers and small loop and modulator models;
plan case 3 comes from bench vco, R13 and R14 from bench loop, run tr at tt, R15 from run tr at
tt and ff, and R17 to R19, R24 and R25 from reading the netlists, the benches and CI's log. A run is a signoff bench (``signoff sim
signoff/hutil.toml BENCH``) or a make target; "pending" means listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 13 31 7 25 24

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and state
   * - R1: loop filter misses bandwidth and peaking
     - Icp 100 uA, R1 6.8 k, C1 16 p, C2 1.1 p, R3 5 k, C3 0.5 p and Kvco/(2N) 56 MHz/V give a
       closed-loop bandwidth of 9.2 MHz and 2.1 dB of peaking at tt (9.5 MHz, 2.6 dB at ff),
       against 4 to 8 MHz and 2 dB.
     - high
     - Kvco/f 0.4 /V, Icp 80 uA, R1 3.3 k, C1 80 p, C2 2 p, R3 2 k, C3 0.5 p (5.8 MHz, 1.0 dB,
       68 degrees); loop gain held within 20 % by a per-band Icp trim.
     - Met. model/test_model.cpp (``make model-test``): the model's loop transfer gives 9.24 MHz
       and 2.09 dB on the old values (linear formula 9.22 MHz, 2.09 dB) and 5.88 MHz and 0.93 dB
       on the new (5.85 MHz, 0.96 dB). Bench model at N = 8.0, 11.2 and 14.4 with the logic's trim
       codes: tt 6.09 to 6.82 MHz, 0.91 to 0.94 dB; ss 5.56 to 6.92 MHz, 0.68 to 0.79 dB; ff
       6.61 to 6.69 MHz, 1.20 to 1.24 dB.
   * - R2: tracking divider does not free-run at f_vco/2
     - With only the switched capacitance doubled, f_ilfd/(f_vco/2) runs from 2.0 at code 0 to
       1.19 at code 31; in the top band at ss the divider divides by one while lock is reported.
     - high
     - The VCO's own stage and bank with equal node loads, delay-setting devices at half width;
       ratio within 2 % before mismatch.
     - hutil_ilfd copies the VCO's stage and bank at half width. The ilfd bench's free-running
       ratio table is not in signoff yet; bench loop, run tr counts OUT2 against the VCO's edges
       (``tr_divide_by_two``).
   * - R3: injection at the ring's shared node cannot divide by two
     - In any band the shared node of a three-stage ring moves at three times its frequency and
       the second-harmonic coupling sums to zero over the stages: lock range near zero.
     - high
     - An NMOS switch across two ring nodes, dummies on the others.
     - hutil_ilfd injects so. Lock edges: bench ilfd, pending.
   * - R4: hold does not hold VCTRL during the search
     - At N = 14.4 and M = 8, FB near 450 MHz against 250 MHz pumps DN about 72 % of the time
       into the hold switch, C1 from 0 V; each kilo-ohm in the hold path costs about 1.8 counts,
       so the search picks a wrong band.
     - high
     - Hold keeps the PFD in reset and steers both currents to the dummy; the CP's buffer drives
       out to vmid; PRECHARGE shorts R1 and R3; PFD and MMD leave reset on one REF edge.
     - Met. Bench model holds VCTRL on transistors (bias, PFD, CP, LPF; FB at the search
       frequency, C1 from 0 V and from vdd): held error 1.5 mV (tt), 3.9 to 6.6 mV (ss), 2.1 mV
       (ff), under 10 mV; the model's cold start uses the measured hold.
   * - R5: the search lands on the band above the target
     - N = 14.4 at tt: band 4 (7.56 GHz at vmid) is kept over band 5 (7.18 GHz) and needs VCTRL
       near 0.14 V, below the window; 12 % of the top channels are unreachable at tt, 36 to 40 %
       at ss, where the overlap is 17 % against a 20 % row.
     - high
     - Kvco/f about 0.4 /V (overlap about 55 % at ss) with the filter of R1; one more count
       window on the next code, keeping the nearer.
     - Met with a changed tolerance. hutil_bandcal keeps the nearer of two codes
       (tb/hutil_bandcal_tb.sv: R5's case picks band 5; a sweep of 8.0 to 14.4 picks the nearest
       band). Bench vco: overlap 27.7 % least (ss, 125 C). The bench shows mid-window steps of up
       to 13.5 % at ss (11 % at tt, 8.9 % at ff), not the plan's 6 to 7 %: see R6.
   * - R6: calibration-failure rule wrong at both ends
     - A: N = 8.0 at ff, band 31 reads 4.10 GHz at vmid and is reachable, but misses by 1.6
       counts against a 1.44-count step: false ``cal_fail``. B: N = 14.4 at ss, -40 C, band 0 is
       5.1 % low, out of reach but inside one step (6.3 %): retried forever.
     - high
     - FAIL when the chosen band misses by more than CAL_TOL, or ACQUIRE times out after 4 us and
       two retries. CAL_TOL is 7 % by default, not 4 %: the bank's mid-window steps reach 13.5 %
       at ss, so 18 to 26 % of the targets at ss lie more than 4 % from every band though inside a
       band's reach (7.7 to 8.1 % either way at ss, 125 C, bench vco); with 4 % bench model failed
       at ss (N = 11.2 and the hops between 14.4 and 12.96).
     - Met. tb/hutil_bandcal_tb.sv (cases A and B and the rule against CAL_TOL), tb/hutil_ctrl_tb.sv
       (three time-outs give FAIL), bench logic: case A locks on band 31; case B as the review put
       it (band 0 5.1 % low) is inside this oscillator's reach and locks; band 0 9 % low, beyond
       its reach and inside one step, fails. Bench model passes at tt, ss and ff.
   * - R7: simulation budgets do not fit CI
     - Chirps over 32 bands and two window ends are about 12 us simulated a seed, 1 to 3 hours
       at 0.3 to 1 ms a step; the loop needed about 1.3 us; a fault reruns its row at every
       corner.
     - medium
     - Time a short run first and size each bench from it; divider edges from runs started in
       lock; the loop from a preset near lock; the two-run form if the loop passes 30 minutes a
       corner.
     - Costs measured and written in each bench's header; the whole loop on transistors was
       measured at 14 s per simulated ns at tt, so bench loop uses the specification's two-run form. CI
       prints its wall time.
   * - R8: cold start and hop budgets
     - A hop at ss (R, C x1.2, Kvco x0.8) from 150 to 250 MHz off settles to 1 MHz in 0.80 to
       0.91 us; the bias phase takes 0.128 us and a search step 0.29 us; an 80 pF C1 needs over
       100 uA to reach vmid in time.
     - medium
     - PRECHARGE with a low-impedance drive; fast gear (Icp x4, R1/2) for 300 ns after loop
       close and hops (0.52 to 0.64 us); "within 1 MHz" as the mean over 32 REF cycles.
     - Met. Bench model: cold start 2.61 us (tt), 2.53 us (ss), 2.29 us (ff); hops 0.35 to
       0.86 us (tt), 0.32 to 0.99 us (ss), 0.39 to 0.58 us (ff), up and down at both ends of the
       range from both window ends. The ss hop from 14.4 to 12.96 at 0.988 us has little margin
       (pending, ``design.band_steps``).
   * - R9: jitter budget on the wrong contributors
     - At 3.6 GHz the MASH 1-1 quantisation gives about 4.5 to 4.8 ps rms against 0.3 ps
       budgeted; a 1.0 ps VCO share at 2.5 mW needs a ring beyond the thermal limit.
     - medium
     - Random-jitter budget 3 ps with the VCO at 2.5 ps; quantisation jitter printed apart and
       never counted as random; the total also reported.
     - The model's jitter estimate (ISF and .noise) and the noiseless quantisation figure are not
       built yet: pending.
   * - R10: divider mismatch not budgeted
     - 25 mV on each of about six delay-setting devices spreads f_ilfd/(f_vco/2) by roughly 10 to
       17 % sigma at gm/Id of 7 to 12 /V.
     - high
     - Lock half-width at least 5 % plus tracking error plus the worst draw; delay-setting
       devices in strong inversion, split into parallel instances.
     - The delay-setting devices of hutil_vco and hutil_ilfd are split into parallel instances.
       Bench ilfd over fixed seeds is not in signoff yet: pending.
   * - R11: blocks must work where the search takes them
     - At ff the upper search steps put OUT2 near 4.5 to 5 GHz while M crosses 7 | 8..15 | 16
       from cycle to cycle; a miscount misleads the search or breaks lock near N = 8.0 and 14.4.
     - high
     - The MMD retimes M with its extension bits at reload and counts right up to 5.0 GHz; row
       ``mmd_count``.
     - Bench mmd: boundary-crossing modulus changes at 5.0 GHz and every modulus at 2.0 GHz, both
       temperatures (``count_errors``); hutil_mmd takes M at its reload. The full de Bruijn order
       (``MMD_ORDER=full``) is a long run, not yet run.
   * - R12: planted fault 1 might not move its row
     - Doubling the UP mirror alone raises the loop gain only 1.33 to 1.5 times, which can stay
       inside 4 to 8 MHz.
     - medium
     - The fault doubles the pump's calibration resistor (the calibration absorbs doubled output
       mirrors), so every die's code ends at 0, about 0.57 of nominal. It is aimed at bench cp
       (the nominal die's calibration, about a CPU-minute a corner), whose rows on the calibrated
       pump it moves, in place of bench model's bandwidth row (bench model at three corners, some
       33 minutes of the faults' part in CI).
     - Met: tests/faults/cp_cal_resistor_doubled.patch with ``fails = "spec:cp_calibrated_icp_r1"``:
       the patched copy's bench cp at tt read code 0, saturated, Icp x R1 -43.3 % (development
       run). Before, with ``fails = "spec:bandwidth"``, it read 2.34 to 3.65 MHz in the
       clean-clone CI runs of 1632d81 and 70892bb.
   * - Plan case 1: feedback divider held in reset during the search
     - ``mmd_rst_n`` low while ``hold`` is high keeps FB low, so every search window counts zero
       and the search runs to one end of the bank.
     - high
     - ``mmd_rst_n`` high through PRECHARGE and SEARCH; pulsed and released with ``pfd_rst_n`` on
       one REF edge once N is loaded.
     - Met. hutil_seq keeps ``mmd_rst_n`` high through PRECHARGE and SEARCH; tb/hutil_ctrl_tb.sv
       checks the rule every cycle and counts over 1000 FB edges at M = 8 in the search; the model
       obeys both resets.
   * - Plan case 2: no block sets the charge-pump trim for the band in use
     - A hop from a band needing trim 1.25 to one needing 0.85 keeps the old trim: loop gain 1.47
       times nominal, about 8.5 MHz.
     - high
     - A band-to-trim table applied on every band change; the model takes ``icp_trim`` from the
       logic.
     - Met. hutil_bandtable's band-to-trim table (reset codes: band 0 at 4, bands 1 to 10 at 3,
       bands 11 to 31 at 2, from bench model's Kvco/f at tt, ss and ff) sets ``icp_trim`` on the
       band's edge; tb/hutil_ctrl_tb.sv checks it with distinct codes; bench model and bench loop
       run the charge pump at the table's code.
   * - Plan case 3: a stored band is not tested after temperature or supply move
     - Bench vco, band run, tt, band 6, mid-window: f_vco 8.744 GHz at 0.735 V, -40 C and 6.255 GHz
       at 0.665 V, 125 C, about 28 % against a band's reach of about 7 % either side.
     - high
     - A hop takes the stored band shifted by the drift seen; a search again on loss of lock;
       model cases across the extremes.
     - Partly met. A hop takes the stored band plus the drift (band in use less the stored band
       of the channel in use) and falls back to a search when ACQUIRE times out
       (tb/hutil_ctrl_tb.sv, bench logic's ``hop_after_drift``). The model's drift cases across
       the extremes are pending (``model.drift_cases``).
   * - Plan case 4: no order of writing N_INT and FRAC works
     - From 13.9 to 14.2, writing N_INT first meets 14.9 (refused) and leaves 13.2; writing FRAC
       first fails from 14.2 to 13.9.
     - high
     - Shadow registers checked as a pair and taken on start or hop; a refused pair sets
       ``range_err`` and keeps the old N.
     - Met. hutil_regs takes N_INT and FRAC as one value on START or HOP; tb/hutil_regs_tb.sv and
       bench logic (hops 13.9 to 14.2 both ways, both write orders, a refused N with the old value
       kept).
   * - R13: run tr judged a charge pump that had not started
     - Bench loop, run tr, tt: at the first judged REF edge (28.7 ns) the replica node sat at 4 mV
       instead of 0.30 V and the bias reference at 0.26 V of 0.35 V; the first three cycles gave
       3.2, -0.06 and -3.4 times the charge asked.
     - high
     - Runs fb, tr and settle start from the whole deck's operating point with the charge pump's
       output held at the preset VCTRL (bias, replica loop and filter settled), the rings held at
       their enable-clamp state through the operating point; the MMD is released 5 ns after the start, the PFD in the REF
       period before the first counted edge with FB low and at least 1 ns from any FB edge.
     - Fixed. Bench loop, run tr at tt, ss and ff: 0 wrong corrections; tests/test_loop.py (the
       PFD's release). Bench model measures the charge pump's settling: 196 ns after en and 0
       after hold (tt), 309 and 47.5 ns (ss), 106 ns and 0 (ff); the sequencer waits 96 REF
       cycles (384 ns) after en and 16 (64 ns) after hold by default, and the model counts a PFD
       released before the pump settles as a sequence error (0 at every corner).
   * - R14: the correction's sign was read below the measurement's resolution
     - A 5 ps threshold is 0.4 fC, 0.2 mV on C2, below one switch edge's kick; the window closed
       100 ps after the later edge, so turn-on kicks fell inside it and turn-off kicks outside.
     - high
     - Each REF cycle with an error of 25 ps or more is judged by the change of the filter's total
       charge (C1, C2, C3, wire loads and VCTRL's 2 fF load, read from the simulated netlist at
       the corner) from 0.5 ns before the earlier edge to 1 ns after the later, against Icp x
       (error - static offset of run settle); wrong when of the other sign or outside 1/2 to 2
       times.
     - Fixed. tests/test_measure.py (``correction_charges``: right pump, swapped pump, 2.5 and
       0.4 times pumps, offset sign, window, garbled input) and tests/test_loop.py (the filter's
       capacitors). Bench loop prints ``tr_corrections_judged``,
       ``tr_correction_sign_errors``, ``tr_correction_size_errors`` and the ratio range.
   * - R15: the reference spur was read from a run that shows no lock
     - Bench loop, run tr: ``ref_spur_dbc`` (tt -53.5 dBc, ff -40.7 dBc) was printed while
       ``locked`` was 0, and the row read as met.
     - high
     - ``ref_spur_dbc`` is printed only when run tr shows lock; otherwise the row has no figure
       and fails.
     - Fixed. Bench loop, run tr.
   * - R16: the divider's bias chain spoils its tracking under mismatch
     - With 25 mV sigma a device, the divider's V-to-I and mirrors move its free-running
       frequency 10 to 12 % sigma against the VCO's: ratio sigma 12 to 17 %, so a 1.5 to 2 sigma
       draw fails the 5 % margin.
     - high
     - The divider's half-width starvers take the VCO's ``vbp`` and ``vbn``; its own V-to-I and
       mirrors are gone.
     - Built. Ratio f_ilfd/(f_vco/2) with injection off, 25 mV sigma on every transistor of both
       cells, five seeds, tt, band 16: sigma 3.5 % at VCTRL 0.15 V and 2.3 % at 0.55 V. The fault
       ``ilfd_full_width`` (``make ilfd-ratio``) covers the wiring.
   * - R17: the divider row covered two bands and one seed
     - Bench ilfd chirps only the bands serving 7.2 and 4.0 GHz; the bands between (9 to 20 a
       corner) and other draws are not measured, and the pending list did not say so.
     - high
     - Every band the search can select (bands whose mid-window f_vco lies in 4.0 to 7.2 GHz at
       that corner and temperature, plus an outer neighbour the nearer-of-two rule could keep) at
       both window ends in CI with seed 1; every band at five seeds in ``make ilfd-sweep``.
     - Met in CI form. Bench ilfd, six runs: 71 bands, 142 figures, margin 6.05 % least (ss,
       125 C, band 0, VCTRL 0.515 V), 0 relock failures. ``make ilfd-sweep`` is built but not run
       (pending).
   * - R18: no junction capacitance anywhere
     - Every device in the netlists leaves ASEJ, ADEJ, PSEJ and PDEJ at zero, so BSIM-CMG adds no
       junction capacitance (the ring's nodes carry two 16-fin drains each).
     - high
     - tools/junctions.py writes ASEJ = ADEJ = nfin x 27 nm x 34 nm and PSEJ = PDEJ = nfin x 27 nm
       + 68 nm on every transistor (the kit's fin pitch, and gate pitch less gate length), and
       ``--check`` in ``make unit`` fails on any transistor without them. The band plan was
       re-centred (fixed capacitor 0.55 fF, bank unit 0.90 fF).
     - Fixed. Every bench re-run with junction areas; bench vco at tt, ss and ff, both
       temperatures: f_vco covers 4.0 to 7.2 GHz with out_high 11.5 % above its row at ss, 125 C
       and out_low 13.7 % below at ff, -40 C.
   * - R19: figures made by untested code
     - The divider margin and relock counts, bench mmd's count judge, bench vco's range and
       overlap and run tr's modulus bookkeeping have no tests; halving the lock verdict's
       frequency tolerance passes the tests; a cut-short waveform reads as a held divider.
     - high
     - Tests of the three kinds (right answer, planted error, garbled input) for each.
     - Done. tests/test_ilfd.py (margin and relock counting: held, slipped, stopped short, cut
       short), tests/test_mmd.py (the count judge: miscounts, missing and extra edges, latency,
       garbled input), tests/test_vco.py (range and overlap, both orders, garbled input),
       tests/test_measure.py (run tr's modulus bookkeeping, ``phase_errors`` on garbled edges, the
       lock verdict's phase band and frequency tolerance near their values, a waveform cut short
       of its deck's stop time).
   * - R20: the VCO is pushed by its supply
     - The VCO's fixed current comes from an NMOS gated by vdd: d ln f/d vdd about +1.5 /V, four
       times Kvco/f, so a 35 mV supply move after calibration uses most of the window (hand
       estimate).
     - high
     - Not mended. Five structures tried (doc/failures.md, hutil_vco): vdd/R (the ring is not
       f ~ I/(C vdd): with its starvers' gates held it moves -0.15 /V, so vdd/R gave +0.5 to +1.1 /V),
       an amplifier driving vbp (no headroom), a self-biased reference (tt -0.18 to +0.31 /V, but
       +0.54 at ss, the VCO stopping at VCTRL <= 0 V and the band overlap lost), an ideal fixed gate
       line on one sink (+0.72 /V at ss, 125 C: the sink's own output conductance), and
       threshold-difference and beta-multiplier references (+1.6 to +1.9 /V). A current set by a
       resistor also carries rscale (-17 % / +25 %) into a band plan with 3.5 % of margin. The fix they
       point to: an all-MOS reference whose mirror drains an amplifier equalises, a stacked sink, and a
       filtered line (R27) with a start path.
     - Open (pending, ``review.R20_supply_pushing``, ``model.drift_cases``). Bench vco prints
       ``dlnf_dvdd_min``/``_max`` (bands 0, 16, 31, supply +-35 mV at mid-window) and ``drift_pct``
       (-40 against 125 C): +0.24 to +1.08 /V and 16 to 23 % over tt, ss and ff; bench model's
       drift cases lose lock both ways at tt, ss and ff (the VCO moves 35.5 to 36.7 % between
       0.735 V, -40 C and 0.665 V, 125 C; the hop after the re-search 0.58 to 1.29 us); both from
       the clean-clone CI run.
   * - R21: fast gear loses a quarter to a third of its current at the window ends
     - Output switches sized for 80 uA carry 320 uA in fast (64 to 72 mV), leaving the DN
       cascodes in triode at 0.15 V and under 90 mV for the UP pair at 0.665 V, 0.515 V.
     - medium
     - A 3x fast leg on each side with its own switches (96 and 72 fins), driven through gates
       that hold them still while not fast; the replica's fast legs switched alike.
     - Done. Bench model's cp_dc deck (development runs): fast 3.999 to 4.007 x normal at both
       window ends at tt, ss and ff (was 8 to 19 % short); CI's bench model prints ``icp_fast_ua``.
   * - R22: the bias's start-up leg is not weak
     - Its PMOS stack (about 0.44 V of gate drive) carries microamps; at ff, 125 C, 0.735 V with
       R x0.8 it can sink more from ``vbp`` than A1 replaces, moving Iref off (vdd/2)/R.
     - medium
     - The start-up is a 1-fin switch from vbp to vbn, on only until a timer has run from the
       bias's first current (R36); while Iref flows its gate sits at 0 V, below its source, so it
       takes nothing from vbp.
     - Done. Bench model's bias runs (both temperatures, and the crossing ff, 125 C, 0.735 V,
       rscale 0.8): start-up current 0.008 nA at the crossing, Iref within 0.5 % of (vdd/2)/R at every
       run, starts from every node at 0 V in 78 to 175 ns; tests/test_model.py (the bias figures).
   * - R23: the filter's PMOS switches turn on in one direction
     - Their gates and wells follow ``in``; a DN-heavy pulse in fast gear that takes n1 0.26 to
       0.53 V above ``in`` turns the R1 switches on, collapsing the zero during downward hops.
     - high
     - A vdd port; every switch a transmission gate whose drivers run from the rails (off: NMOS
       gate at vss, PMOS gate at vdd), PMOS wells at vdd, NMOS bulks at vss.
     - Done. Bench model's ``lpf_hop`` (ten 3 ns DN pulses in fast gear, the input 0.37 to
       0.45 V below C1): the off precharge switch carries a negligible share of C1's charge, against
       70 to 84 uA and 19 % of the charge on the former filter (tt); the model's hops use the measured
       fast switch (35 to 75 ohm) and stay within 1 us with 0 divider unlocks.
   * - R24: the MMD's row covered few ordered modulus changes
     - Bench mmd runs 36 of the 100 ordered changes at 5 GHz and 13 at 2 GHz.
     - high
     - ``make mmd-full`` runs the whole order B(10, 2) at 2.0 and 5.0 GHz at every corner and
       temperature and writes its table, failures included, into the datasheet.
     - Done. All twelve runs of ``make mmd-full`` (tt, ss, ff; -40 and 125 C; 2.0 and 5.0
       GHz) made on the present hutil_mmd: 0 wrong of 103 cycles in each, 225 CPU-minutes in all; the
       table is in the datasheet.
   * - R25: CI time
     - CI took 67 minutes on 8 cores (3712 s on a clean clone: spec 2595 s, faults 1101 s)
       against an aim of 30 and a limit of 120; the loop, listed last, started 16 to 20 minutes
       after the others, and the divider fault's rerun at every corner took 18 minutes.
     - medium
     - The longest bench first, run tr started settled, run fb replaced by arithmetic alignment,
       the divider fault aimed at the shortest bench that shows it, each bench's header stating its
       measured cost; the vco, mmd and ilfd benches cut down.
     - Partly fixed (pending). signoff starts runs in the limits file's row order, so the order in
       signoff/hutil.toml does not help. Run fb is gone: run tr places REF from FB's expected
       edges at the preset (tests/test_loop.py). The divider fault is caught by ``make
       ilfd-ratio`` (about 10 s). Bench vco went from 42 to 22 CPU-minutes, bench mmd from 78 to
       62 to 65; bench ilfd, now every selectable band, costs 61. A clean clone of this revision
       took 2381 s of wall time (within 45 minutes) and 262 CPU-minutes (above 180): mmd 65, ilfd
       61, loop about 80, vco 32, model 13, the bandwidth fault's rerun of bench model 13.
       Since then bench model grew (seeds, bias, filter, drift, jitter) and the loop's stop at ff
       cost a rerun: the clean clone of 13e3a4b took 4134 s. With run settle's stop removed,
       cheaper reruns in benches mmd and ilfd, and bench model's decks four at a time, the
       clean clone of 331ddcf took 3420 s (rows 2768 s, faults 542 s), 362 CPU-minutes as
       counted on a machine running about a third slower than before; the clean clone of
       994b4eb took 2625 s (within 45 minutes; rows 2019 s, faults 507 s) and 270 CPU-minutes:
       the wall time is met with little margin, the CPU budget is not. With the three-line
       divider and the timer-ended bias the clean clone of 71fc456 took 3139 s and 373
       CPU-minutes; after run settle at 3.5 ps first, bench ilfd's three-period settle and 5 ps
       first at ff, and the bias's seeds at tt alone, the clean clone of 5c78b43 took 2838 s
       (rows 2005 s, faults 766 s) and 331 CPU-minutes: 2.3 minutes over the 45 (not met).
   * - R26: the divider's ratio sigma counted one ring
     - Starvers at 10 uA a fin (gm/Id 5.7 and 8.0 /V) in both rings and twelve single-instance
       inverters give a ratio sigma near 6.5 %; 3 sigma needs a lock half-width near 35 %,
       beyond the -33 % edge at tt, band 16, 0.15 V.
     - high
     - Both rings' inverters split into four parallel instances (VCO 4 x 4 fins, divider 4 x 2
       fins with a 4-fin load dummy); the ratio budgeted over both rings.
     - Built. Five-seed ratio sigma 2.3 to 3.5 % at tt, band 16 (budget: 5 % + 2.9 % tracking +
       3 sigma, about 18 to 21 % of lock half-width); the divider bench's margins cover the rest.
   * - R27: a vdd/R current from the bias carries the bias's noise into the VCO
     - The bias reference's relative current noise of about 2.4e-7 /sqrt(Hz) gives about
       1.6 kHz/sqrt(Hz) of white FM at 7.2 GHz, 20 to 24 ps rms over 10 kHz to 100 MHz, against
       the 12 ps row.
     - high
     - No vdd/R line was built (R20 not mended), so the line does not exist. The jitter
       estimate (benches/noise.py in bench model) carries the VCO's gate lines and hutil_bias's lines
       into the charge pump as sources; a future reference line must be filtered and carried the same
       way.
     - Bench model's jitter estimate: VCO gate lines 2.95 ps of 4.22 ps at tt (development
       run); the row jitter is met (CI's bench model prints ``rj_ps`` at tt, ss and ff).
   * - R28: the free-running ratio does not rank lock margins
     - At tt, -40 C the margins span 11 to 31 % while the ratio spans only 0.97 to 1.06; with
       the lock range at -33/+48 %, ranking by the ratio picks the wrong bands.
     - high
     - Each band switched in from a far band (relock judged), then the injecting VCO alone pushed
       to 5 % plus a 3 % guard above and below lock and held, while the divider is biased by a
       second VCO with the same threshold draws held at the operating point; the figure is a
       lower bound on the lock edge; the end bands are chirped on outward.
     - Met. ``make ilfd-sweep`` on the three-line switch (seeds 1 to 5): margins 6.14 to 10.9 %;
       the up chirps held to the VCO's reach or lost lock beyond +32.9 %, the down chirps at -10.3
       to -34.6 %. tests/test_ilfd.py (held, slipped,
       stopped short, cut-short waveform, both directions, worst in both orders, garbled input).
       At ss, 125 C, band 0's upper push reaches only +6.0 %: no faster band exists.
   * - R29: the divider bench alone would overrun CI
     - At 8 s per simulated ns, 9 to 20 bands, two ends, five seeds and two temperatures are 35
       to 110 minutes on 8 cores over three corners, against 45 for all of CI.
     - medium
     - Bands in sequence in one run a window end, both ends side by side, a 7 ps step, timing in
       divider periods, the 20 ns relock run only where needed; seeds in ``make ilfd-sweep``.
     - Not met (pending). ``make ilfd-sweep`` is run and recorded (seeds 1 to 5, every corner
       and temperature, five seeds side by side: 270 CPU-minutes, 51 minutes on 8 cores). Bench
       ilfd costs 48 to 59 CPU-minutes a seed over its six runs (ngspice stops at 7 ps at ff,
       -40 C and the bench reruns at 5 ps), against the 35 it was sized for.
   * - R30: the loop closes 3 ns out of phase after the MMD's reset
     - At N = 14.4, FB comes at 2.8, 5.0 and about 9.0 ns against REF at 4, 8 and 12 ns;
       acquisition from 100 MHz low grows from 348 to 670 ns in an averaged loop model, and the
       port list held ``mmd_rst_n`` low during hold.
     - high
     - FB's first edges after release within 0.5 ns of REF's; one rule for ``mmd_rst_n`` (plan
       case 1); the precharge in the cold-start budget.
     - Partly met (pending, ``design.mmd_first_moduli``). One rule for ``mmd_rst_n`` (plan case
       1), the first moduli chosen by hutil_modulus, and a precharge of 96 REF cycles. But
       hutil_mmd loads M = 8 at reset, so the first moduli do nothing: in the model at N = 14.4
       FB's first three edges land -1.28, -3.01 and -2.78 ns from REF's; cold start still meets
       its row (2.29 to 2.61 us).

   * - R36: the bias start-up does not end on some dies
     - Node ok rose only if Nok_p (about Iref/2) beat Nok_n (Iref/9): single lines compared at
       4.5:1. Bench bias_seeds on that bias (tt, seeds 1 to 16 at -40 and 125 C): su at vdd
       300 ns after en on 6 of 32 dies (Nsw carrying 0.37 to 1.04 of Iref, vbp within 26 to
       205 mV of vbn); and once clamped, the bias stayed dead at both temperatures (ok stayed
       high).
     - high
     - Start-up decided by time: su = NOR(tq, enb), tq from a timer (260 k into 100 fF) run from
       the bias's first current; the timer held reset while 16 one-fin copies of vbn's diode
       carry under 1/40 of their share of Iref, with 2:1 hysteresis through the timer's slow
       node (no fast edge in the bias); the reference PMOS, its copy and vbn's diode split into
       one-fin lines (least detector margin 34 over 32 dies, from 4.1).
     - Met. Bench model's bias_seeds (hutil_bias alone, 25 mV on every line, seeds 1 to 16 at
       -40 and 125 C): ``bias_startup_failures`` 0 and ``bias_restart_failures`` 0 at tt, ss and
       ff (the clean-clone CI run of 71fc456, which ran it at every corner); CI runs it at tt
       since (project rows bias_startup and bias_restart in signoff/hutil.toml);
       tests/test_bias_seeds.py (readings, thresholds from both sides, restart verdicts, garbled
       and missing input).
   * - R51: the divider row fails on two of five mismatch dies, at the window's low end
     - Bench ilfd with seeds 2 to 5 (8-fin injection switch): seed 3 at ss, -40 C, VCTRL 0.15 V
       lost the up push on bands 4 and 5 (3.75 %); seed 5 at 0.15 V did not relock at tt and ss,
       -40 C (11 and 8 failures), about 33 % off f_vco / 2, and held -1.3 to 1.3 % upward at
       125 C.
     - high
     - Cause found: not the ratio (free-running 0.955 to 1.018 over seeds 1 to 8 at 0.15 V), but
       the injection switch's strength against the least stage current: closed, it pulled the
       starved ring's swing down to the buffer's trip point, and the divider slipped or locked at
       divide-by-three. Fix: the switch as three one-fin lines (3/8) with a 5-fin off device for
       the VCO's node load; bench ilfd waits three divider periods before its relock window. A
       switch whose current follows the stage's (R49) was tried and lost the down range.
     - Met for the row: ``make ilfd-sweep`` (seeds 1 to 5, every corner and temperature) least
       6.14 % (seed 1, ff, -40 C, VCTRL 0.585 V), every band relocked; CI draws seed 1, the worst
       die (6.80 % least in the clean-clone CI run of 5c78b43, every band relocked). Design target 10 % not met (pending, ``design.divider_margin_target``): the pushes
       read 6.1 to 10.9 % against their 10.5 % aim. ``make ilfd-ratio`` judges the new lock range
       (-24.1 % to beyond +34.7 %) and still catches the full-width divider.
   * - R54: a mismatch seed is not the same die after an edit
     - benches/ilfd.py's and cp seeds' draws ran one random stream over the transistor lines in
       file order: adding, removing or reordering a line in a drawn cell gave every later line a
       new draw, so seed 1 silently became another die (the tracking code will add lines to
       hutil_vco).
     - medium
     - Each line's draw comes from (seed, cell, instance name) alone: the SHA-256 of the three
       seeds numpy's generator for that line's one normal draw (cp_seeds.line_draw), used by cp
       seeds, bias seeds and bench cmp; two lines of one name in a cell are refused. Bench ilfd
       moves to the same rule with the divider's re-run sweep, which re-ranks its dies.
     - Met for cp seeds, bias seeds and bench cmp: tests/test_cp_seeds.py (a line added and the
       others reordered leave every other line's draw unchanged; another cell or seed draws
       another value; a typed-in known draw; a repeated name fails). Bench ilfd: pending
       (``review.R54_ilfd_draws``).
   * - W1: the oscillator bench read the window's low end before the V-to-I had settled
     - Bench vco measured VCTRL = 0.15 V about 100 ps after en rose; started from its operating
       point it reads band 0 at ss, 125 C at 7.07 GHz, not 6.85, and band_overlap there falls
       from 27.7 to 9.3 % (bands 1-2; 0-1 18.3 %, 3-4 19.7 %): the row was met on an unsettled
       reading.
     - high
     - Bench vco starts each band from its operating point (rings held by .ic) with {cwire} on
       every net between blocks; the vctrl pair re-sized from 5 + 5 to 7 NMOS + 6 PMOS fins,
       the larger half on the NMOS side (5 + 7 gave 0.82 /V at the low end at tt and a bandwidth
       no trim could hold); Kvco/f rose 25 to 30 %, so the band-to-trim table came down (bands
       0-2 code 2, 3-31 code 1).
     - Met: bench vco in the clean-clone CI run of a442817 (cells and bench as now): overlap
       30.4 % least (ss, 125 C), 49.9 % tt, 66.4 % ff; Kvco/f 0.51 to 0.69 /V. Bench model's own VCO
       decks still start from an en edge: started from the operating point they read the low end
       about 1 % higher, but the jitter estimate's gate-line deck then found no operating point at ff
       and run settle stalled at ff (CI run of a442817); reverted, open (doc/failures.md).
   * - W2: run tr judged a drawn die's corrections about the nominal lock point
     - With the worst seed's pump and PFD (tt, seed 7: UP 0.50x, DN 0.20x) run tr counted 2
       corrections of wrong sign and 2 of wrong size: locked 0, no spur.
     - high
     - Run tr starts at the die's own zero-charge point (a zero-lag charge deck on the die) and
       judges each cycle against the die's pump charge about it (``measure.pump_charge``),
       tolerances unchanged.
     - Partly. ``measure.correction_charges`` judges about a die's offset (tests/test_measure.py:
       an offset die, sign about the offset both ways, a mirror die, swapped currents, garbled
       input); on the worst die at tt, ss and ff 0 wrong, locked 1 (clean-clone CI run of ff7c926).
       Bench loop now runs the cells as drawn from the nominal lock point (offset 0), as before:
       started from a computed offset on them, run tr's first error fell near 0 and the model gap,
       taken over the initial error's charge, read 5909 % at ss (CI run of a442817).
   * - W3: the charge pump under the specification's mismatch
     - 25 mV on every transistor line, seeds 1-8, code 4 (benches/cp_seeds.py at tt): UP/DN
       mismatch up to 91 %, the pump's current 0.16x to 3.4x of nominal; a die like that moves
       the loop's bandwidth by up to 3x.
     - high
     - Not mended. Splitting every current-setting device into lines (158 to 576) reached 64 /
       44 / 79 % at tt / ss / ff and was not kept (doc/failures.md). The fixes that scale: UP
       balanced against DN on the real outputs, or the pump's reference from a resistor inside
       it.
     - Open (pending, ``design.mismatch_seeds``). Bench model prints ``cp_mismatch_pct`` a seed
       and the worst; bench loop's spur run uses the worst seed's pump and PFD.
   * - W4: the PFD's seeds deck found no operating point at ff
     - Eight drawn PFDs in one deck: the transient's operating point failed at ff (gmin and
       source stepping), so bench model stopped at ff.
     - medium
     - The deck starts with uic; rst_n is low from t = 0 to 0.5 ns before the first edge, so
       every flip-flop starts reset.
     - Done; CI's bench model at ff runs it.
   * - W5: a hop at ss took 1.02 us once the model's oscillator curves were read settled
     - With bench model's VCO decks started from the operating point (W1's cause in the model's
       own decks: the window's low end read about 1 % low), the hop 12.96 to 14.40 from band 2
       at the window's top took 1.016 us at ss (row hop, 1 us; the same hop read 0.996 us
       before).
     - high
     - Fast gear held 125 REF cycles (500 ns) after CLOSE instead of 75 (hutil_regs' reset value
       of CLOSE.FAST).
     - Met: on bench model's parameter files of both CI runs at tt, ss and ff the hops take 0.31
       to 0.78 us and cold start 2.41 to 2.55 us; the clean-clone CI run's bench model judges
       it.
   * - W6: run settle stopped at ff, and its retry too
     - Bench loop at ff in the clean-clone CI run of 13e3a4b: run settle stopped at 321 ns
       ('timestep too small' at an FB edge), its rerun with chgtol = 1e-17 at 394 ns, so the
       rows lock, ref_spur and model_agreement had no value at ff and CI took 69 minutes.
     - high
     - Run settle's FB carries the load run tr's carries (the logic's clock-pin gate, a kit
       INVx1 and {cwire}); a stalled run is made again under a 3.5 ps cap, which ran the same
       deck through (2.5 ps did too; Gear's method stopped at ff and at tt).
     - Development run of 331ddcf at ff: run settle ran through under 3 ps, locked 1, ref spur
       -54.6 dBc, model gap 3.0 %; tests/test_loop.py (the retry's step); the clean-clone CI
       run's bench loop judges it at tt, ss and ff.
   * - W7: a hop at ss over 1 us with doubled wire loads
     - ``make wire2`` on 331ddcf (cwire = 0.3 fF): four hops at ss take 1.05 to 1.13 us (row hop,
       1 us); 3.6 GHz falls in band 0 near its window's top (out_high 3.684 GHz at ss), where
       the V-to-I saturates.
     - medium
     - None yet: the VCO needs a faster top band at ss, 125 C, or a wider window.
     - Open (signoff/pending: design.wire2_hop_ss); the datasheet's doubled-load table.
   * - W8: bandwidth over 8 MHz at ff devices with R and C x1.2
     - ``make crossings`` on 331ddcf: 7.84 to 8.27 MHz (row bandwidth, 4 to 8 MHz); the filter's
       time constants are 2.25 times the ff corner's.
     - medium
     - None yet: a lower nominal bandwidth would hold it (ss reads 4.95 MHz, so about 5 % is
       free), at the cost of a rerun of every loop row.
     - Open (signoff/pending: design.crossing_bandwidth); the datasheet's crossings table.
   * - W9: stopped decks at the margins' conditions
     - Bench model's MMD deck at ff with 0.3 fF stopped at 5 ns ('timestep too small'); bench mmd
       at ff, 125 C, 0.665 V failed the runs' singular-matrix check although source stepping
       then completed the operating point; run settle stopped at tt and ss with 0.3 fF.
     - medium
     - Bench model reruns a stopped deck with Gear's method, then under truncation control
       (model.run_stalling); a singular matrix is harmless when any stepping after it completes
       (hutil_bench.run); run settle's 3.5 ps rerun.
     - Met on the runs made again (bench model at ff with 0.3 fF: the MMD deck ran under
       truncation control; bench mmd at the crossing: 0 wrong of 52); tests/test_model.py,
       tests/test_measure.py; run settle's reruns ran through in ``make wire2``.
   * - W10: the modulus output missed setup at the slow corner
     - Bench flow's first run: m[4] reached the MMD 580.6 ps after FB's edge at the slow Liberty
       with the 5 % derate, against the 600 ps asked (the MMD's sampling at 5.0 GHz, where the
       search holds m at 8): -10.6 ps.
     - high
     - The SDC asks what the MMD needs while the modulator moves m: three input periods after
       the reload at 3.6 GHz, 833 ps.
     - Met: bench flow, rows setup_slow and setup_fast (CI).
   * - W11: the flow's hold margin guarded nothing
     - Timing repaired after the clock tree on placement's estimates over-fixed hold by about
       18 ps once routed: without HOLD_SLACK_MARGIN the fast corner still read +4.7 ps with the
       derate, so fault 4 (the flow without its hold margin) was not caught.
     - medium
     - Timing repaired once after global routing on its parasitics (SKIP_CTS_REPAIR_TIMING).
     - Met: bench flow, row hold_fast; fault flow_no_hold_margin (CI: ``signoff run``).
   * - R52: the bias restarts a slow collapse late, with short pulses
     - hutil_bias alone on nominal devices, tt, -40 C, 0.5 pF on vbp and vbn, en high, vbp held at
       vdd by an 8-fin PMOS from 200 to 900 ns with vbn free (a development deck): the detector
       fired 269 ns after the collapse, ct emptied only to 0.18 V, so each start-up pulse lasted
       11.2 ns against 25.0 at en, repeated every 277 to 307 ns; Iref was back within 1 % 478 ns
       after the release. Nsw's charge into vbn let the detector fall mid-pulse; bench
       bias_seeds' restart case (vbn clamped) could not see it.
     - medium
     - The timer is held empty until about 5 ns after the detector lets go (node lq, an RC and an
       inverter, no feedback), so each detection gives its whole period; 8 one-fin copies of the
       reference PMOS into 300 k, over a 2-fin switch under vbn's copies, hold the detector high
       while vbp is dead (they see its loss at once); rt 185 k; 20 fF on su and 10 fF on lq.
       Steady-state vbn, vbp, vmid and Iref within 0.0001 mV of before (tt, ss, ff, -40 and
       125 C).
     - Met at tt and ff; the return time not at ss (pending, ``design.bias_slow_restart_ss``). The
       development deck: one pulse, Iref back 46 ns (-40 C) and 41 ns (125 C) after the release.
       Bench model's bias_seeds gives each die (seeds 1 to 16, -40 and 125 C) a 100 ns slow
       collapse in its own run: ``bias_slow_restart_failures`` 0 and ``bias_slow_restart_ns``
       82.3 at tt (rows bias_slow_restart and bias_slow_restart_time); development runs: 0 and
       48.6 at ff, 0 and 128.6 at ss, over the 100 ns target on 6 of 32 dies there;
       tests/test_bias_seeds.py (pulse pairing, the timer's run against its period at en, Iref's
       return, both orders for the worst, garbled and missing input). Bench model's hold and bias
       decks and its cp_dc sweep at tt read as before (settling after en 214.9 ns, was 218.3).
   * - R32: the bandwidth row is sampled where it passes
     - The model ran N = 8.0, 11.2 and 14.4 only, locked at 0.34 to 0.38 V, on four-point tuning
       curves: the closed form gave 4.80 MHz at tt (N 11.6, band 8, 0.416 V) and 4.86 MHz at ss
       (N 10.1) against 6.2 to 6.4 MHz at the channels sampled.
     - medium
     - Every channel N = 8.0 to 14.4 by 0.1: the band and trim the logic holds after a cold
       start, the VCTRL where the loop locks on that band, Kvco/f and the pump's current there;
       the linear loop at each, the time domain at the lowest, highest and most peaked; tuning
       curves of nine levels a band, each read over an even count of periods (the injected
       divider makes the VCO's periods alternate). The model takes calibrated pump dies
       (pump_dies) and then judges the worst over channels and dies. VCTRL at vmid in lock (R31)
       is not built.
     - Met over the pump's dies: bench model passes cp seeds' eight calibrated dies to the model
       at every corner (each die's UP and DN at mid-window scaling the nominal pump's curves), and
       the rows print each channel's worst over the nominal pump and the dies: 5.48 to 7.04 MHz
       and 1.00 dB at most at tt, 4.89 to 7.67 MHz and 0.85 dB at ss, 6.64 to 7.72 MHz and
       1.22 dB at ff (clean-clone CI run of 1632d81); on the nominal pump alone 5.51 to 6.89 / 5.03 to 7.71 / 6.61 to
       7.60 MHz (441abbd). Tests: the model's (a flat Kvco/f gives one bandwidth at all 65
       channels, a bent curve its least at the bend, the worst in both orders) and
       tests/test_model.py's (a die's curves scale by its own UP and DN, not swapped; a missing,
       repeated or non-positive die fails).
   * - R35: the loop gain scatters tenfold over dies
     - Every current-setting device of the pump and bias one line at l = 20 nm near 1 uA a fin:
       the pump's mean current 0.26x to 2.48x of nominal over seeds 1 to 8 at tt, UP/DN up to
       83 %, so 1.8 to 16 MHz and up to 2.4 dB at N = 14.4 (closed form).
     - high
     - UP balanced against DN at rest on the real sources: both flow into dum, which integrates
       UP - DN, and A3 in PI form sets the UP gate; DN's magnitude from a chain of one-fin lines
       with 0.1 V source resistors, on a 6-bit code that multiplies the trim, calibrated against a
       resistor during SEARCH (R48); hutil_bias drawn in the seeds.
     - Met at tt, ss and ff: UP/DN 0.42 / 3.23 / 0.21 % worst, Icp x R1 -4.96 to -0.83 /
       -8.75 to -6.68 / -1.06 to +4.93 % after calibration, none at an end of the code
       (benches/cp_seeds.py standalone on 6ee6e92; bench model's cp seeds at tt, ss and ff in the
       clean-clone CI run of 1632d81 read the same dies); bandwidth and peaking over the dies at every channel (R32).
       Bench loop on each corner's worst dies by UP/DN and by Icp x R1 (``make loop-dies``,
       HUTIL_DIE_SEED; seeds 4, 7 at tt, 1, 2 at ss, 4, 2 at ff; development runs on 47b70bd and
       e46ad0a): locked at tt, ss and ff, ref spur -62.6 to -64.4 / -44.7 to -45.1 / -52.7 to
       -53.7 dBc, model agreement 4.7 to 6.9 / 9.9 to 15.3 / 3.5 to 3.6 % (rows -35 dBc, 20 %).
       CI runs bench loop on the nominal cells. The MMD under mismatch is not run (pending,
       ``design.mismatch_seeds``).
   * - R48: the pump's matching cannot be reached by splitting lines, and its calibration had no
       code or time
     - The 3-bit trim (11 % steps) cannot absorb 0.16x to 3.4x, and calibrating at the pump's
       settling time would cost 0.4 us of a cold start.
     - high
     - A 6-bit code icp_cal, (16 + code)/28 of the current at code 12 (0.57x to 2.82x), found by
       hutil_cpcal's successive approximation beside the band search at trim code 4 (216 to 252
       REF cycles inside SEARCH's 360: no start-up time); with calen the DN current flows from
       vdd through rcal into csense, decided against cref = vdd/2 of two equal resistors, so
       Icp x R1 = (vdd/2) R1/rcal on every die with no amplifier offset in the reference; a code
       that ends out of reach sets PUMP_FAIL and CAL_FAIL and the loop closes on the end code;
       an interrupted search stops the calibration (R37). csense settles within 0.5 mV in
       10.1 ns after the largest step (tt). After reset icp_cal and BAND_OVR.PUMP hold code 12,
       the nominal die's code at tt (mid-scale 32 ran the pump at 1.71 times its nominal
       current); the search's first trial is still 32. The comparator is hutil_top's Xcmp (inp
       cref, inn csense).
     - Logic met: make logic-tb (hutil_cpcal_tb, hutil_ctrl_tb), bench logic's cases
       pump_code_dies and pump_code_out_of_reach, bench reset, bench flow. Circuit: the code
       reaches every die of seeds 1 to 8 at tt, ss and ff (codes 5 to 43; ss at -40 C 6 to 47, ff
       at 125 C 4 to 26; cp seeds standalone on 6ee6e92), each die's decisions taken against its
       own comparator's measured switching point (bench model's cp seeds; bench cp on the nominal
       die at every corner, rows cp_calibrated_icp_r1, cp_calibrated_updn, cp_cal_saturated).
       The logic clocking the comparator on transistors (``make cp-cal-tr`` on 1d32baa, hutil_cpcal
       by d_cosim): codes 12 / 10 / 12 on the nominal die at tt / ss / ff, the rule's, and 16 on
       die 1 at ss against the ladder's 17 (Icp x R1 -10.48 %); outside CI for its cost.
   * - R50: a clocked comparator on VCTRL kicks charge into the filter at its clock rate
     - Not worked to a number in the review: a kick of a fraction of a femtocoulomb on C2 every
       REF cycle is a spur source at REF or at the comparator's own rate.
     - medium
     - hutil_cmp built (a StrongARM latch, a NOR SR output latch, its input pair 256 one-fin
       lines a side). Bench cmp measures the charge each input draws through a 10 k driving
       node: 4.0 to 5.3 fC at each decision (tt, ss, ff), the two inputs within 0.012 fC of each
       other, given back at the precharge within 0.03 fC. On C2 alone that is a 2.2 mV step of
       VCTRL at each decision, returned half a period later, so the tracking comparator must
       read VCTRL through an isolating RC and at a sub-rate of REF; neither is built.
     - Kickback measured (bench cmp's kick_fc, kick_diff_fc, kick_net_fc at tt, ss, ff); the spur
       of run tr with the comparator acting is not run (pending, ``review.R50_cmp_kickback``).

   * - Calibration comparator's kickback on csense (found by ``make cp-cal-tr``)
     - With the logic clocking hutil_cmp on cref and csense, the nominal die's calibration ended
       at code 1 / 0 / 2 at tt / ss / ff against the rule's 12 / 10 / 12 (Icp x R1 -39.8 / -42.1 /
       -34.2 %; make cp-cal-tr on 1100ae6): the comparator's kick (4 to 5 fC an input) pulled
       csense, about 30 fF behind rcal, 54 to 178 mV down at each decision, cref (0.2 pF) 21 mV.
     - high
     - csense carries cref's 0.2 pF (hutil_cp's ccs), so that the kick, alike on both inputs,
       moves both alike; 0.9 ns with rcal, inside PUMP_SETTLE's 128 ns.
     - Met: make cp-cal-tr on 1d32baa ends on the rule's code on the nominal die at tt, ss and ff
       and one step below cp seeds' code on die 1 at ss (datasheet, The pump's calibration with
       the logic in the loop); tests/test_cp_cal_tr.py checks the deck's wiring (a swapped cref
       and csense fails). Outside CI: 11 to 33 CPU-minutes a die.

The four cases of the second review of the plan follow, each with the rule it puts on the design.
The logic (rtl/) and the loop model (model/) carry them; the table above gives the test of each.

Plan case 1: the feedback divider is held in reset during the band search
-------------------------------------------------------------------------

The plan held ``mmd_rst_n`` low while ``hold`` is high, and the band search counts FB edges with
``hold`` high. ``hutil_mmd`` holds its output low while ``rst_n`` is low (the reset check of
bench mmd), so every search window would count zero and the search would run to one end of the
bank.

Rule for ``hutil_seq`` and ``hutil_ctrl``: ``mmd_rst_n`` stays high through PRECHARGE and SEARCH,
so FB runs at M = 8 while the PFD is held. After the search, N is loaded into the modulator while
FB still runs; then ``mmd_rst_n`` is pulsed low and released together with ``pfd_rst_n`` on one
REF edge. The loop model obeys both resets: its divider gives no FB edge while ``mmd_rst_n`` is
low.

Plan case 2: no block sets the charge-pump trim for the band in use
-------------------------------------------------------------------

The plan's loop design needs a trim code per band to hold the loop gain within 20 %, but the
logic has one ICP_TRIM register and the band table stores only N and band; a hop from a band
needing trim 1.25 to one needing 0.85 keeps the old trim (loop gain 1.47 times nominal, about
8.5 MHz).

Rule: the logic carries a band-to-trim table (32 entries of 3 bits, one set of codes for every
corner, set from bench model's Kvco/f per band at tt, ss and ff) and applies it on every band change:
search, hop and override. The model takes ``icp_trim`` from the logic when it computes bandwidth
and peaking, so the bandwidth row judges the codes a real part would use.

Plan case 3: a stored band is not tested after temperature or supply have moved
-------------------------------------------------------------------------------

At a fixed band the VCO moves far more than a band's reach between the supply and temperature
extremes that the specification allows. Bench vco, band run (the VCO with the tracking divider
and output buffer), typical models, band 6, VCTRL at mid-window:

============================  ===========
condition                     f_vco (GHz)
============================  ===========
0.735 V, -40 C                8.744
0.700 V, 25 C                 7.382
0.665 V, 125 C                6.255
============================  ===========

A band calibrated at 0.735 V and -40 C is about 28 % fast at 0.665 V and 125 C, while a band
reaches about 7 % either side of its middle. A stored band therefore cannot serve a hop after
such a move, and a locked loop loses lock when VCTRL reaches a window end.

Rules: (a) a hop takes the stored band of the target channel shifted by the drift seen on the
channel in use (target band + (band in use - stored band of the channel in use)), and falls back
to a search when ACQUIRE times out; (b) a locked loop watches for loss of lock and, with CTRL's
rerun-on-loss set, runs the search again; (c) the model carries cases that calibrate at one
extreme and then hold lock and hop at the other. A seamless band step while locked (a VCTRL
window monitor) would remove the glitch of (b); it is not in the plan.

Plan case 4: no order of writing N_INT and FRAC works for every legal change of N
---------------------------------------------------------------------------------

With N checked per register write, a change from 13.9 to 14.2 writing N_INT first meets 14.9
(refused) and leaves 13.2; writing FRAC first fails the other way from 14.2 to 13.9.

Rule for ``hutil_regs``: N_INT and FRAC are written to shadow registers; the pair is checked
against 8.0 to 14.4 and taken as one value only when CTRL's start or hop bit is written; a
refused pair sets ``range_err`` and keeps the old N. The logic bench changes N across 14.0 in
both directions.
