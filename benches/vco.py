"""Oscillator bench: hutil_vco over every band and the control window, loaded by the divider.

Cost: 317, 311 and 311 CPU-seconds (5.3, 5.2 and 5.2 CPU-minutes) at tt, ss and ff for both
temperatures, one thread a run, the two runs side by side (development runs of this revision on a
machine loaded to about 9; 323, 344 and 316 before the 16 ps cap and noopiter). Over the target of
4 CPU-minutes a corner: every deck runs at its step cap throughout, at about 3.6 Newton
iterations a point (Design failures, hutil_vco).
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
T_START, T_STEP, T_SUPPLY = 100e-12, 20e-12, 0.3e-9  # settling: after the start, a VCTRL step, a supply step
T_JUMP = T_STEP                           # settling after a 0.15 V VCTRL step (a slower V-to-I needs more)
DV_SUPPLY = 0.035                         # supply push, each way
PUSH_BANDS = (0, 16, 31)                  # bands pushed by the supply and run at the other temperature
SPREAD_LAW = 1.4                          # trust in the band law's guess (first band, band_for)
SPREAD_NEXT = 1.08                        # trust in a guess from the band before
STEPS_PER_CYCLE = 50
TSTEP_MAX = 16e-12                        # 50 steps a cycle down to 1.25 GHz: at 8 ps the slow bands
                                          # of ss ran up to 84 (16 ps moved f_vco by 0.1 %, bands 24
                                          # and 31 at ss, 125 C)
TSTEP_STALL = 8e-12                       # a deck that stops under a longer step runs again at this
                                          # (push_b31 at ss, -40 C stopped under 12.7 ps)


KIT_CDL = os.path.join(hb.PDK_ROOT, "asap7/netlist/asap7sc7p5t_28_R.cdl")


def kit_driver(name):
    """A kit cell from the kit's CDL netlist (ports A VDD VSS Y for an inverter), renamed for the
    OSDI models. The extracted cell's milliohm resistors on 0.004 fF nodes can stop ngspice
    ('timestep too small'); these drivers only set static levels and the enable edge."""
    cell = hb.kit_cell(name, KIT_CDL)
    return re.sub(r"\sw=\S+", "", cell, flags=re.I)


def levels(vdd):
    lo, hi, mid = 0.15, vdd - 0.15, vdd / 2
    return [lo, mid - DV_KVCO, mid, mid + DV_KVCO, hi]


def deck(code, plan, tstep, header=None, name=None):
    """Deck for one band: VCTRL (and the VCO's supply, where a plan step gives one) holds each
    (level, settle, measure[, supply]) of plan in turn, 10 ps ramps between. Returns the deck and
    the measurement windows."""
    bits = [(code >> k) & 1 for k in range(5)]
    # Each breakpoint gap is a whole number of steps plus 0.37 of one: an exact multiple leaves a
    # last step of about 1e-23 s, which stops trap.
    def gap(d):
        return (math.floor(d / tstep) + 0.37) * tstep
    pts, sup, t, windows = [], [], 0.0, []
    for i, step in enumerate(plan):
        v, settle, meas = step[:3]
        vs = step[3] if len(step) > 3 else None
        vs = "{vdd}" if vs is None else f"{{vdd{vs:+.4f}}}"
        if i:
            t += gap(10e-12)
        pts.append(f"{t:.6e} {v:.4f}")
        sup.append(f"{t:.6e} {vs}")
        t0 = t + settle
        t += gap(settle + meas)
        pts.append(f"{t:.6e} {v:.4f}")
        sup.append(f"{t:.6e} {vs}")
        windows.append((t0, t))
    tstop = t + gap(20e-12)
    d = [f"* hutil_vco tuning, band {code}",
         hb.includes() if header is None else f".include {header}\n.include {hb.env('SIGNOFF_NETLIST')}\n",
         kit_driver("INVx2_ASAP7_75t_R"),
         "vvco vddv 0 pwl(" + " ".join(sup) + ")",   # VCO supply alone, for its power and pushing
         "vrest vdd 0 {vdd}",       # divider, buffers, drivers
         "ven ein 0 0",             # en high through a kit inverter from the start
         "Xen ein vdd 0 en INVx2_ASAP7_75t_R"]
    for k, b in enumerate(bits):
        d.append(f"vbi{k} bi{k} 0 {0 if b else '{vdd}'}")
        d.append(f"Xb{k} bi{k} vdd 0 b{k} INVx2_ASAP7_75t_R")
    d.append("vc vctrl 0 pwl(" + " ".join(pts) + ")")
    d += ["Xvco vddv 0 en vctrl b0 b1 b2 b3 b4 out vbp vbn hutil_vco",
          "Xdiv vdd 0 en out vbp vbn b0 b1 b2 b3 b4 out2 hutil_ilfd",
          "Xob vdd 0 out2 clk hutil_outbuf",
          "cl1 clk 0 50f", "rl clk root 50", "cl2 root 0 50f", "cl3 root 0 10f"]
    d += [f"cw{n} {n} 0 {{cwire}}" for n in ("en", "vbp", "vbn", "out", "out2",
                                              "b0", "b1", "b2", "b3", "b4")]
    # operating point with both rings held where they can't stay
    d += [".ic " + " ".join(f"v(x{c}.n1)=0 v(x{c}.n2)={{vdd}} v(x{c}.n3)=0" for c in ("vco", "div")),
          # noopiter: straight to gmin stepping, where the held rings' operating point always
          # ended (the same point, about 100 Newton iterations fewer)
          ".options method=trap rshunt=1e12 noopiter", ".control",
          f"tran {tstep:.2e} {tstop:.6e} 0 {tstep:.2e}",
          f"wrdata {name or 'vco_b%02d' % code}.dat v(out) i(vvco)",
          hb.end_marker().strip(), ".endc", ".end", ""]
    return "\n".join(d), windows


def law_guess(code, c):
    """Expected f_vco at each level of the window from the band law at this corner."""
    f_mid = CORNER_SPEED.get(c["process"], 1.0) * F0_TT / (1 + ALPHA * code)
    return [f_mid * r for r in LEVEL_RATIO]


def run_steps(code, c, steps, guess, spread, name, header=None):
    """One deck of band code through steps [(vctrl, supply offset or None)], guess the expected
    f_vco at each, trusted within a factor spread. A window that holds fewer than MIN_EDGES edges,
    or a band faster than the step was sized for, is run again with the spread doubled. Returns
    (f_vco at each step, VCO supply power over the third window or None)."""
    vdd = c["vdd"]
    for _ in range(2):
        slow = [g / spread for g in guess]
        f_fast = max(guess) * spread
        plan = []
        for i, ((v, vs), f) in enumerate(zip(steps, slow)):
            settle = (T_START + 2 * PERIODS_SETTLE / f if i == 0 else
                      (T_SUPPLY if vs is not None or steps[i - 1][1] is not None else
                       T_JUMP if abs(v - steps[i - 1][0]) > 2 * DV_KVCO else T_STEP)
                      + PERIODS_SETTLE / f)
            plan.append((v, settle, PERIODS_MEAS / f, vs))
        tstep = round(min(1 / (STEPS_PER_CYCLE * f_fast), TSTEP_MAX), 14)   # 0.01 ps grid
        text, windows = deck(code, plan, tstep, header, name)
        try:
            hb.run(text, name)
        except hb.BenchError:
            log = os.path.join(hb.run_dir(), f"{name}.log")
            if tstep <= TSTEP_STALL or "Timestep too small" not in open(log, errors="replace").read():
                raise
            os.replace(log, os.path.join(hb.run_dir(), f"{name}.stalled.log"))
            print(f"note: {name} stopped under a {tstep * 1e12:.2f} ps step, run again at "
                  f"{TSTEP_STALL * 1e12:g} ps", file=sys.stderr)
            tstep = TSTEP_STALL
            text, windows = deck(code, plan, tstep, header, name)
            hb.run(text, name)
        t, (vout, ivdd) = hb.read_wrdata(os.path.join(hb.run_dir(), f"{name}.dat"), 2)
        edges = measure.crossings(t, vout, vdd / 2, "rise")
        counts = [measure.inside(edges, a, b).size for a, b in windows]
        if min(counts) >= MIN_EDGES and max(
                measure.frequency(edges, a, b) for a, b in windows) <= f_fast * 1.1:
            break
        spread *= 2
        print(f"note: {name} run again with wider windows ({counts} edges)", file=sys.stderr)
    else:
        raise hb.BenchError(f"{name}: windows hold {counts} edges after a second run")
    freqs = [measure.frequency(edges, a, b) for a, b in windows]
    p = None
    if len(windows) > 2:
        # VCO supply power over the third window (ngspice source current is negative)
        a, b = windows[2]
        m = (t >= a) & (t <= b)
        p = vdd * -np.trapezoid(ivdd[m], t[m]) / (t[m][-1] - t[m][0])
    return freqs, p


def band_run(code, c, guess=None, spread=SPREAD_LAW):
    """Run one band over the window's levels; guess is the expected f_vco at each level (default:
    the band law). Returns (levels, f_vco at each, VCO supply power at mid-window)."""
    vls = levels(c["vdd"])
    freqs, p = run_steps(code, c, [(v, None) for v in vls], guess or law_guess(code, c), spread,
                         "vco_b%02d" % code)
    return vls, freqs, p


def push_run(code, c, f_mid):
    """f_vco of band code at VCTRL = vdd/2 with the VCO's supply at vdd - DV_SUPPLY, vdd and
    vdd + DV_SUPPLY (VCTRL held to vss). Returns the three frequencies."""
    steps = [(c["vdd"] / 2, -DV_SUPPLY), (c["vdd"] / 2, None), (c["vdd"] / 2, DV_SUPPLY)]
    return run_steps(code, c, steps, [f_mid] * 3, SPREAD_NEXT, "push_b%02d" % code)[0]


def dlnf_dvdd(f_lo, f_hi, dv=2 * DV_SUPPLY):
    """d ln f / d vdd in 1/V from f at vdd - dv/2 and vdd + dv/2."""
    if not (f_lo > 0 and f_hi > 0 and np.isfinite(f_lo) and np.isfinite(f_hi)) or not dv > 0:
        raise measure.MeasureError(f"unusable supply-pushing frequencies {f_lo}, {f_hi}")
    return (math.log(f_hi) - math.log(f_lo)) / dv


def other_temperature_header(c):
    """A copy of the corner's header at the other temperature of the row (-40 C or 125 C), in
    the run folder. Returns (path, temperature)."""
    text = open(hb.env("SIGNOFF_HEADER")).read()
    if len(re.findall(r"^\.temp\s+\S+\s*$", text, re.M)) != 1:
        raise hb.BenchError("the corner's header has no single .temp line")
    other = 125 if c["temp"] < 42.5 else -40
    path = os.path.join(hb.run_dir(), f"header_t{other}.spice")
    with open(path, "w") as f:
        f.write(re.sub(r"^\.temp\s+\S+\s*$", f".temp {other}", text, flags=re.M))
    return path, other


def cold_run(code, c, header, f_mid, temp):
    """f_vco of band code at mid-window at the temperature of header."""
    return run_steps(code, c, [(c["vdd"] / 2, None)], [f_mid], SPREAD_LAW,
                     "temp%d_b%02d" % (temp, code), header)[0][0]


def drift_pct(f_cold, f_hot):
    """Fixed-band drift over temperature in per cent: f at -40 C against f at 125 C."""
    if not (f_cold > 0 and f_hot > 0 and np.isfinite(f_cold) and np.isfinite(f_hot)):
        raise measure.MeasureError(f"unusable frequencies {f_cold}, {f_hot}")
    return 100.0 * (f_cold / f_hot - 1.0)


def greatest(values):
    """The value of greatest magnitude (its sign kept); garbled input fails."""
    v = np.asarray(list(values), dtype=float)
    if v.size == 0 or not np.all(np.isfinite(v)):
        raise measure.MeasureError("no finite values to pick the greatest of")
    return float(v[np.argmax(np.abs(v))])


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
    # supply pushing and fixed-band drift at mid-window, on a low, a middle and a high band
    header, other = other_temperature_header(c)
    pushing, drift = [], []
    for k in PUSH_BANDS:
        f_lo, f_nom, f_hi = push_run(k, c, table[k][1][2])
        pushing.append(dlnf_dvdd(f_lo, f_hi))
        f_other = cold_run(k, c, header, table[k][1][2], other)
        f_here = table[k][1][2]
        drift.append(drift_pct(f_other, f_here) if other < c["temp"] else drift_pct(f_here, f_other))
        print(f"# band {k}: f_vco {f_lo / 1e9:.4f} / {f_nom / 1e9:.4f} / {f_hi / 1e9:.4f} GHz at "
              f"vdd -{DV_SUPPLY * 1e3:.0f} mV / vdd / +{DV_SUPPLY * 1e3:.0f} mV, VCTRL {c['vdd'] / 2:.4f} V; "
              f"{f_other / 1e9:.4f} GHz at {other} C", flush=True)
    hb.emit("dlnf_dvdd_min", min(pushing))
    hb.emit("dlnf_dvdd_max", max(pushing))
    hb.emit("drift_pct", greatest(drift))


if __name__ == "__main__":
    try:
        main()
    except (hb.BenchError, measure.MeasureError, OSError, ValueError) as e:
        hb.fail(str(e))
