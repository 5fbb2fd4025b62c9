"""Oscillator bench: hutil_vco tuning over every band and the control window.

For each band code 0..31 one ngspice deck steps VCTRL through five levels of the window
[0.15 V, vdd-0.15 V]: both ends, the middle, and the middle +-50 mV for Kvco/f. The VCO's out
drives the tracking divider's injection switch (hutil_ilfd enabled on the VCO's vbp, vbn and the
same band bits) and the divider's output drives hutil_outbuf into 50 ohm with a 2 x 50 fF pi and
a 10 fF root input. en and the band bits come through kit inverters. The ring starts at each band
from en rising (its off-state clamps give a defined start). f_vco is taken from the rising edges
of out at vdd/2 in a window after each step has settled.

Prints (one line each, names as in signoff/hutil.limits.toml):
  fout_low_ghz   lowest f_vco/2 reached (any band, window low end)
  fout_high_ghz  highest f_vco/2 reached (any band, window high end)
  overlap_pct    per adjacent pair of bands of which either spans part of 4.0..7.2 GHz:
                 overlap of the two spans over the window, share of the narrower span
  kvco_per_v     per band: Kvco/f_vco at mid-window, from the +-50 mV points
  power_mw       VCO supply power at band 16, mid-window
and writes vco_curve.csv (band, vctrl, f_vco in GHz) in the run folder for the loop bench.

Cost: the bands run one after another, each band's windows and step sized from the band before
it (50 steps a cycle, at most 8 ps; 3 periods measured after half a period of settling); a window
short of edges runs the band again with wider margins. Measured on this machine (ngspice 45, one
thread a run, both temperatures of a corner side by side, other work loading the machine):
tt 4.8, ss 10.3, ff 6.8 CPU-minutes for both temperatures, 21.8 for the six runs (2.5 to 5.8
minutes of wall time a corner); the bench before this sizing took about 7 a run and agreed within
0.17% (ss, 125 C, every band and level). Against runs with a full period of settling and 12%
margins (tt, ss, ff, both temperatures) every f_vco agrees within 0.4% (band 0 worst) and Kvco/f,
a difference of two points 100 mV apart, within 7%.
"""
import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import hutil_bench as hb  # noqa: E402
import measure  # noqa: E402

NBANDS = 32
F_LO_SERVE, F_HI_SERVE = 4.0e9, 7.2e9    # f_vco range that the band plan must serve
DV_KVCO = 0.05                           # half-step around mid-window for Kvco/f
F0_TT, ALPHA = 10.6e9, 0.115             # tt: f(code) = F0/(1 + ALPHA*code) at mid-window
CORNER_SPEED = {"tt": 1.0, "ss": 0.73, "ff": 1.4}    # f over tt at band 0, both temperatures
LEVEL_RATIO = (0.89, 0.975, 1.0, 1.025, 1.09)   # f_vco at each level over mid-window
PERIODS_MEAS = 3                          # periods in each measurement window (at the slow guess)
PERIODS_SETTLE = 0.5                      # periods after each VCTRL step before measuring
MIN_EDGES = 3                             # rising edges each window must hold (2 periods)
T_EN, T_START, T_STEP = 30e-12, 100e-12, 20e-12   # en edge; settling after it and after a step
SPREAD_LAW = 1.4                          # trust in the band law's guess (first band, band_for)
SPREAD_NEXT = 1.08                        # trust in a guess from the band before
STEPS_PER_CYCLE = 50
TSTEP_MAX = 8e-12


KIT_CDL = os.path.join(hb.PDK_ROOT, "asap7/netlist/asap7sc7p5t_28_R.cdl")


def kit_driver(name):
    """A kit cell from the kit's CDL netlist (ports A VDD VSS Y for an inverter), renamed for the
    OSDI models. The extracted cell (hb.kit_cell) carries milliohm resistors on 0.004 fF nodes
    that stopped ngspice with 'timestep too small' inside the enable driver at tt, -40 C; these
    drivers only set static levels and the enable edge, so the unextracted cell serves."""
    cell = hb.kit_cell(name, KIT_CDL)
    return re.sub(r"\sw=\S+", "", cell, flags=re.I)


def levels(vdd):
    lo, hi, mid = 0.15, vdd - 0.15, vdd / 2
    return [lo, mid - DV_KVCO, mid, mid + DV_KVCO, hi]


def deck(code, plan, tstep, t_edge):
    """Deck for one band: VCTRL holds each (level, settle, measure) of plan in turn, 10 ps ramps
    between. Returns the deck and the measurement windows."""
    bits = [(code >> k) & 1 for k in range(5)]
    # Every gap between breakpoints is a whole number of maximum steps plus 0.37 of one: a gap of
    # an exact multiple left a last step of ~1e-23 s and stopped trap with 'timestep too small'.
    def gap(d):
        return (math.floor(d / tstep) + 0.37) * tstep
    pts, t, windows = [], 0.0, []
    for i, (v, settle, meas) in enumerate(plan):
        if i:
            t += gap(10e-12)
        pts.append(f"{t:.6e} {v:.4f}")
        t0 = t + settle
        t += gap(settle + meas)
        pts.append(f"{t:.6e} {v:.4f}")
        windows.append((t0, t))
    tstop = t + gap(20e-12)
    d = [f"* hutil_vco tuning, band {code}", hb.includes(),
         kit_driver("INVx2_ASAP7_75t_R"),
         "vvco vddv 0 {vdd}",       # VCO supply alone, for its power
         "vrest vdd 0 {vdd}",       # divider, buffers, drivers
         # en through a kit inverter: its input falls at t_edge, en rises
         f"ven ein 0 pwl(0 {{vdd}} {t_edge:.3e} {{vdd}} {t_edge + 15e-12:.3e} 0)",
         "Xen ein vdd 0 en INVx2_ASAP7_75t_R"]
    for k, b in enumerate(bits):
        d.append(f"vbi{k} bi{k} 0 {0 if b else '{vdd}'}")
        d.append(f"Xb{k} bi{k} vdd 0 b{k} INVx2_ASAP7_75t_R")
    d.append("vc vctrl 0 pwl(" + " ".join(pts) + ")")
    d += ["Xvco vddv 0 en vctrl b0 b1 b2 b3 b4 out vbp vbn hutil_vco",
          "cwbp vbp 0 {cwire}", "cwbn vbn 0 {cwire}",
          "Xdiv vdd 0 en out vbp vbn b0 b1 b2 b3 b4 out2 hutil_ilfd",
          "Xob vdd 0 out2 clk hutil_outbuf",
          "cl1 clk 0 50f", "rl clk root 50", "cl2 root 0 50f", "cl3 root 0 10f",
          ".options method=trap rshunt=1e12", ".control",
          f"tran {tstep:.2e} {tstop:.6e} 0 {tstep:.2e} uic",
          "wrdata vco_b%02d.dat v(out) i(vvco)" % code,
          hb.end_marker().strip(), ".endc", ".end", ""]
    return "\n".join(d), windows


def law_guess(code, c):
    """Expected f_vco at each level of the window from the band law at this corner."""
    f_mid = CORNER_SPEED.get(c["process"], 1.0) * F0_TT / (1 + ALPHA * code)
    return [f_mid * r for r in LEVEL_RATIO]


def band_run(code, c, guess=None, spread=SPREAD_LAW):
    """Run one band; guess is the expected f_vco at each level (default: the band law), trusted
    within a factor spread. A window that holds fewer than MIN_EDGES edges, or a band faster than
    the step was sized for, is run again with the spread doubled. Returns (levels, f_vco at each,
    VCO supply power at mid-window)."""
    vdd = c["vdd"]
    vls = levels(vdd)
    guess = guess or law_guess(code, c)
    for _ in range(2):
        slow = [g / spread for g in guess]
        f_fast = max(guess) * spread
        plan = [(v, (T_START + 2 * PERIODS_SETTLE / f) if i == 0 else (T_STEP + PERIODS_SETTLE / f),
                 PERIODS_MEAS / f) for i, (v, f) in enumerate(zip(vls, slow))]
        tstep = round(min(1 / (STEPS_PER_CYCLE * f_fast), TSTEP_MAX), 14)   # 0.01 ps grid
        text, windows = deck(code, plan, tstep, T_EN)
        hb.run(text, "vco_b%02d" % code)
        t, (vout, ivdd) = hb.read_wrdata(os.path.join(hb.run_dir(), "vco_b%02d.dat" % code), 2)
        edges = measure.crossings(t, vout, vdd / 2, "rise")
        counts = [measure.inside(edges, a, b).size for a, b in windows]
        if min(counts) >= MIN_EDGES and max(
                measure.frequency(edges, a, b) for a, b in windows) <= f_fast * 1.1:
            break
        spread *= 2
        print(f"note: band {code} run again with wider windows ({counts} edges)", file=sys.stderr)
    else:
        raise hb.BenchError(f"band {code}: windows hold {counts} edges after a second run")
    freqs = [measure.frequency(edges, a, b) for a, b in windows]
    # VCO supply power over the mid-window measurement (ngspice source current is negative)
    a, b = windows[2]
    m = (t >= a) & (t <= b)
    p = vdd * -np.trapezoid(ivdd[m], t[m]) / (t[m][-1] - t[m][0])
    return vls, freqs, p


def next_guess(freqs, code):
    """Expected f_vco at each level of band code from the band before it, by the band law."""
    return [f * (1 + ALPHA * (code - 1)) / (1 + ALPHA * code) for f in freqs]


def band_for(c, f_target, max_runs=6):
    """Band and VCTRL that give f_vco = f_target at this corner, from band runs of the VCO and
    divider on transistors. Starts at the band that the band law gives and walks toward the
    target, at most max_runs bands; keeps the band whose window holds the target nearest its
    middle. Returns (band, vctrl, levels, f_vco at those levels)."""
    vdd = c["vdd"]
    code = int(np.clip(round((CORNER_SPEED.get(c["process"], 1.0) * F0_TT / f_target - 1)
                             / ALPHA), 0, NBANDS - 1))
    seen = {}
    for _ in range(max_runs):
        vls, freqs, _ = band_run(code, c)
        seen[code] = (np.array(vls), np.array(freqs))
        if f_target < freqs[0] and code < NBANDS - 1 and code + 1 not in seen:
            code += 1                       # too fast even at the low end: more capacitance
        elif f_target > freqs[-1] and code > 0 and code - 1 not in seen:
            code -= 1
        elif freqs[0] <= f_target <= freqs[-1] and abs(np.interp(f_target, freqs, vls) - vdd / 2) > 0.1:
            nxt = code + 1 if np.interp(f_target, freqs, vls) < vdd / 2 else code - 1
            if 0 <= nxt < NBANDS and nxt not in seen:
                code = nxt                  # near a window end: look at the neighbour too
            else:
                break
        else:
            break
    best = None
    for k, (v, f) in seen.items():
        if np.all(np.diff(f) > 0) and f[0] <= f_target <= f[-1]:
            vc = float(np.interp(f_target, f, v))
            if best is None or abs(vc - vdd / 2) < best[0]:
                best = (abs(vc - vdd / 2), k, vc)
    if best is None:
        raise hb.BenchError(f"no band of {sorted(seen)} reaches {f_target / 1e9:.3f} GHz in the window")
    _, band, vc = best
    return band, vc, seen[band][0], seen[band][1]


def spans(table):
    """(low, high) f_vco of each band, at the window's low and high ends, from table
    {band: (levels, f_vco at each)}. Every band 0..NBANDS-1 must be there, rising with vctrl."""
    if sorted(table) != list(range(NBANDS)):
        raise measure.MeasureError(f"bands {sorted(set(range(NBANDS)) - set(table))} missing")
    out = {}
    for k, (vls, f) in table.items():
        f = np.asarray(f, dtype=float)
        if f.size != len(LEVEL_RATIO) or not np.all(np.isfinite(f)) or np.any(f <= 0):
            raise measure.MeasureError(f"band {k}: frequencies {f} unusable")
        if not np.all(np.diff(vls) > 0):
            raise measure.MeasureError(f"band {k}: levels {vls} do not rise")
        if not f[-1] > f[0]:
            raise measure.MeasureError(f"band {k}: frequency does not rise with vctrl")
        out[k] = (f[0], f[-1])
    return out


def out_range(sp):
    """(lowest, highest) output frequency f_vco/2 reached over every band."""
    return min(lo for lo, _ in sp.values()) / 2, max(hi for _, hi in sp.values()) / 2


def overlaps(sp, f_lo=F_LO_SERVE, f_hi=F_HI_SERVE):
    """{(k, k+1): overlap in %} for each adjacent pair of bands of which either spans part of
    f_lo..f_hi: the overlap of their spans as a share of the narrower span (negative: a gap)."""
    out = {}
    for a in range(NBANDS - 1):
        b = a + 1
        if not any(sp[x][1] >= f_lo and sp[x][0] <= f_hi for x in (a, b)):
            continue
        ov = min(sp[a][1], sp[b][1]) - max(sp[a][0], sp[b][0])
        span = min(sp[a][1] - sp[a][0], sp[b][1] - sp[b][0])
        out[(a, b)] = 100.0 * ov / span
    if not out:
        raise measure.MeasureError(f"no band spans part of {f_lo / 1e9:g}..{f_hi / 1e9:g} GHz")
    return out


def main():
    c = hb.corner()
    if not re.search(r"^\s*\.subckt\s+hutil_ilfd\b", open(hb.env("SIGNOFF_NETLIST")).read(),
                     re.M | re.I):
        raise hb.BenchError("hutil_ilfd is not in the netlist: the VCO's load is missing")
    table, power, guess = {}, None, None
    for code in range(NBANDS):
        vls, freqs, p = (band_run(code, c, guess, SPREAD_NEXT) if guess else band_run(code, c))
        table[code] = (vls, freqs)
        guess = next_guess(freqs, code + 1)
        if code == 16:
            power = p
    with open(os.path.join(hb.run_dir(), "vco_curve.csv"), "w") as f:
        f.write("band,vctrl,f_vco_ghz\n")
        for code in range(NBANDS):
            for v, fr in zip(*table[code]):
                f.write(f"{code},{v:.4f},{fr / 1e9:.5f}\n")
    mids = [table[k][1][2] for k in range(NBANDS)]
    nonmono = sum(1 for k in range(NBANDS - 1) if not mids[k + 1] < mids[k])
    if nonmono:
        print(f"note: mid-window frequency not monotonic in the code at {nonmono} steps",
              file=sys.stderr)
    sp = spans(table)
    low, high = out_range(sp)
    hb.emit("fout_low_ghz", low / 1e9)
    hb.emit("fout_high_ghz", high / 1e9)
    for ov in overlaps(sp).values():
        hb.emit("overlap_pct", ov)
    for k in range(NBANDS):
        f = table[k][1]
        hb.emit("kvco_per_v", (f[3] - f[1]) / (2 * DV_KVCO) / f[2])
    hb.emit("power_mw", power * 1e3)


if __name__ == "__main__":
    try:
        main()
    except (hb.BenchError, measure.MeasureError, OSError, ValueError) as e:
        hb.fail(str(e))
