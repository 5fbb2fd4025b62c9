"""Bench cmp: hutil_cmp's offset under mismatch, decision time, kickback and power.

Offset: the eight drawn dies (seeds 1-8, 25 mV on every transistor line, cp_seeds.drawn_copy), one
deck a die and a temperature (-40 and 125 C on the corner's process, supply and passives; the
corner's header rewritten with the temperature, as bench model's bias seeds do). The die's pins
come from its own level vd through RSRC_OFFSET each side, about vdd/2. A servo in the bench,
outside the IP (a behavioural integrator reading out through a kit inverter), moves vd in each
clock-low half by 16 mV, then by halving steps to 0.25 mV, down after out = 1 and up after
out = 0: a successive approximation over +-31.75 mV in DECISIONS decisions at a 1.2 ns clock. The
pins' difference is read just before each clk edge, and the switching point lies midway between
the highest difference decided 0 and the lowest decided 1, which must lie within RES_MAX of each
other.
Timing: the nominal cell at the corner's temperature at 125 MHz (REF/2): out set low by a
-20 mV decision, then +1 mV and -1 mV (each toggles out: clk 50 % to out 50 %),
then four decisions with one input at vdd/2 and the other at a window end (0.15 V, vdd - 0.15 V),
which must come out right; kickback as the charge each input draws through its RSRC in the
evaluation half of the 1 mV decisions; power over those two periods, the cell's supply and the
charge its clk pin takes from its driver at each rising edge.

Cost: 240, 226 and 308 CPU-seconds of ngspice at tt, ss and ff (seventeen runs two at a time,
about 2 to 3 minutes of wall time a corner on a machine loaded to about 9; development runs of
this revision): the timing deck about 26 s, a die's deck about 12 s, and each die's deck that
stopped under 7 ps run again at 5 ps (2, 0 and 3 of the sixteen). The eight dies in one deck a
temperature under a 5 ps cap took 462, 459 and 605. Over the target of 3 CPU-minutes a corner.
"""
import concurrent.futures
import os
import re
import resource
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import cp_seeds  # noqa: E402
import hutil_bench as hb  # noqa: E402
import measure as ms  # noqa: E402

CELL = "hutil_cmp"
SEEDS = tuple(range(1, 9))
TEMPS = (-40, 125)
INV2 = "INVx2_ASAP7_75t_R"
HERE = os.path.dirname(os.path.abspath(__file__))
OFFSET_DECK = os.path.join(HERE, "cmp_offset.sp")
TIMING_DECK = os.path.join(HERE, "cmp_timing.sp")
RSRC = 10e3                           # ohm: each input's driving node (timing deck)
RSRC_OFFSET = 200                     # ohm: the same in the offset deck: through 2 k the pins
                                      # (about 75 fF with the pair on) still moved by up to 0.7 mV
                                      # at the decision after the precharge's kick (ss, 125 C); the
                                      # clock leaves them 0.45 ns (30 time constants)
EDGE = 20e-12                         # source edges, before the kit inverters
# offset deck
PERIOD = 1.2e-9                       # a 1 mV decision takes under 0.2 ns of its 0.6 ns high
                                      # half; at 0.8 ns the offsets at 125 C moved by up to
                                      # -1.7 mV (the last decision's memory, tt)
T0 = 1.2e-9                           # first clk source edge: a period after the supplies' rise
                                      # (from 0 V, the first decision after 0.4 ns came out wrong
                                      # on a die near balance: seed 8, ss, 125 C)
GATE_AT = 0.52                        # the servo's gate opens this share of a period after clk
GATE_W = 0.1                          # rises, for this share: after clk's fall, and the inputs
                                      # then have 0.38 of a period to settle
READ_AT = 0.45                        # out is read this share of a period after each clk edge
STEPS = (16e-3, 8e-3, 4e-3, 2e-3, 1e-3, 0.5e-3, 0.25e-3)
DECISIONS = len(STEPS) + 1            # a decision before each step and after the last
RES_MAX = 0.6e-3                      # a switching point bracketed wider than this fails
SETTLE = 20e-12                       # the inputs are read this long before clk's source edge
# (maximum step, extra options) of each attempt, the next after a stall: under a 10 ps cap six of
# the sixteen dies at tt stopped ('timestep too small') at clk edges and decisions, under 7 ps
# two, none and three at tt, ss and ff
STEPPING = ((7e-12, ""), (5e-12, ""), (5e-12, " chgtol=1e-17"), (2e-12, ""))
RAMP = 0.2e-9                         # the supplies rise from 0 V (uic) over this long
STALL = "Timestep too small"
# timing deck
T_PERIOD = 8e-9                       # 125 MHz, REF/2
# (maximum step, extra options) of each attempt: the step held near the events by breakpoints,
# the quiet stretches between at the first (under a uniform 20 ps or more it stopped)
T_STEPPING = ((50e-12, ""), (10e-12, ""), (5e-12, ""), (5e-12, " chgtol=1e-17"))
BK_GAP = 30e-12                       # breakpoints this far apart near the events (steps <= 13 ps)
BK_RISE = (-60e-12, 600e-12)          # around each clk source rise: the decision (0.5 ns at
                                      # +-1 mV near a window end, 0.2 ns at vdd/2) and out
BK_FALL = (-60e-12, 400e-12)          # around each fall: the precharge
BK_LEVEL = (-60e-12, 200e-12)         # around each level change
T_T0 = 2e-9
VD_SMALL = 1e-3                       # the smallest input the comparator must resolve
SMALL = 2                             # decisions at +-VD_SMALL: out rises, then falls
WINDOW = 0.15                         # the control window: 0.15 V .. vdd - 0.15 V
OUT_LOW, OUT_HIGH = 0.2, 0.8          # a decision read from out below / above these of vdd


class CmpError(hb.BenchError):
    """A comparator run that can't give its figures."""


# ---------------------------------------------------------------- decks
def fill(text, fields, name):
    """The template text with each @NAME@ replaced; a field left unfilled fails."""
    for k, v in fields.items():
        text = text.replace(f"@{k}@", str(v))
    left = sorted(set(re.findall(r"@[A-Z0-9]+@", text)))
    if left:
        raise CmpError(f"{name}: fields {left} not filled")
    return text


def die_block(text, seeds):
    """The template's die block repeated once a seed; the text without its markers."""
    m = re.search(r"^\*@DIE begin\n(.*?)^\*@DIE end\n", text, re.M | re.S)
    if not m:
        raise CmpError("the offset deck has no die block")
    block = "".join(m.group(1).replace("@S@", str(s)) for s in seeds)
    return text[:m.start()] + block + text[m.end():]


def header_at(temp, tag, folder):
    """The corner's header at temperature temp, written beside the runs; its include lines."""
    text = open(hb.env("SIGNOFF_HEADER")).read()
    text, n = re.subn(r"^\.temp\s+\S+[ \t]*$", f".temp {temp:g}", text, flags=re.M | re.I)
    if n != 1:
        raise CmpError(f"the corner's header has {n} .temp lines")
    path = os.path.join(folder, f"header_{tag}.spice")
    with open(path, "w") as f:
        f.write(text)
    return f".include {path}\n.include {hb.env('SIGNOFF_NETLIST')}\n"


def tag(temp):
    return f"{'m' if temp < 0 else 'p'}{abs(temp):g}"


def clk_times(t0, period, n):
    """The clk source's rising edges (their 50 % points)."""
    return t0 + EDGE / 2 + period * np.arange(n)


def step_pwl():
    """The servo's step for each gate: STEPS[k] from before gate k to after it."""
    pts = []
    for k, s in enumerate(STEPS):
        a = T0 + k * PERIOD + 0.3 * PERIOD        # clk high: between gates
        pts += [(a, s), (a + PERIOD * 0.9, s)]
    pts = [(0.0, STEPS[0])] + pts
    return " ".join(f"{t:.6e} {v:.6e}" for t, v in pts)


def die_name(temp, seed):
    return f"cmp_{tag(temp)}_s{seed}"


def offset_deck(c, text, inc, temp, step, options, seeds=SEEDS, name=None):
    """The offset deck of the dies of seeds at temp (one die a deck in the bench: a die's events
    then set only its own time steps, and a stall costs one die's rerun); it writes NAME.dat."""
    drawn = []
    for s in seeds:
        body, sub = cp_seeds.drawn_copy(text, CELL, s)
        if sub != f"{CELL}_s{s}":
            raise CmpError(f"drawn copy named {sub}")
        drawn.append(body)
    save = " ".join(f"v(inp{s}) v(inn{s}) v(out{s})" for s in seeds)
    tg = GATE_W * PERIOD + EDGE
    fields = dict(TITLE=f"seeds {','.join(map(str, seeds))}, {temp:g} C, corner {c['name']}",
                  INCLUDES=inc.strip(), KIT=hb.kit_cells([INV2]).strip(),
                  EDGE=f"{EDGE:g}", T0=f"{T0:.6e}", HIGH=f"{PERIOD / 2 - EDGE:.6e}",
                  PERIOD=f"{PERIOD:.6e}", TG=f"{tg:.6e}",
                  TG0=f"{T0 + GATE_AT * PERIOD:.6e}", GW=f"{GATE_W * PERIOD:.6e}",
                  STEPS=step_pwl(), RAMP=f"{RAMP:g}", DRAWN="\n".join(drawn),
                  RSRC=f"{RSRC_OFFSET:g}",
                  SAVE=save, TSTOP=f"{offset_stop():.6e}", STEP=f"{step:g}", OPTIONS=options,
                  DATA=f"{name or 'cmp_' + tag(temp)}.dat")
    return fill(die_block(open(OFFSET_DECK).read(), seeds), fields, OFFSET_DECK)


def offset_stop():
    """The offset deck's stop: just after out's read at the last decision."""
    return T0 + (DECISIONS - 1 + READ_AT + 0.05) * PERIOD


# ---------------------------------------------------------------- measures
def sample(t, v, at):
    """v at the times at, by interpolation; times outside the waveform fail."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    at = np.asarray(at, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2 or not np.all(np.isfinite(v)):
        raise CmpError("a waveform is missing, short or not finite")
    if at.size == 0 or at.min() < t[0] or at.max() > t[-1]:
        raise CmpError("a sampling time lies outside the waveform")
    return np.interp(at, t, v)


def decisions(levels, vdd):
    """0 or 1 from out's levels; a level between OUT_LOW and OUT_HIGH of vdd fails."""
    x = np.asarray(levels, dtype=float) / vdd
    if x.size == 0 or not np.all(np.isfinite(x)):
        raise CmpError("no decisions to read")
    if np.any((x > OUT_LOW) & (x < OUT_HIGH)):
        raise CmpError("out is between the rails where a decision is read")
    return (x >= OUT_HIGH).astype(int)


def switching_point(vd, dec, res_max=RES_MAX):
    """The input at which the decisions change, from a record of inputs vd and decisions (1:
    out high, inp above the switching point): midway between the highest input decided 0 and
    the lowest decided 1. The record must hold both decisions and bracket the point within
    res_max, each decision on its own side (no 0 above a 1 by more than res_max)."""
    vd, dec = np.asarray(vd, dtype=float), np.asarray(dec)
    if vd.ndim != 1 or vd.shape != dec.shape or vd.size < 2 or not np.all(np.isfinite(vd)):
        raise CmpError("a decision record is missing or garbled")
    if not np.all((dec == 0) | (dec == 1)):
        raise CmpError("a decision is neither 0 nor 1")
    if not (np.any(dec == 0) and np.any(dec == 1)):
        raise CmpError("every decision is the same: the switching point is outside the range")
    lo, hi = vd[dec == 0].max(), vd[dec == 1].min()
    if abs(hi - lo) > res_max:
        raise CmpError(f"the switching point is bracketed within {abs(hi - lo) * 1e3:.2f} mV, "
                       f"not {res_max * 1e3:.2f}")
    return (lo + hi) / 2


def offsets(t, waves, vdd, seeds=SEEDS):
    """Each die's switching point from the offset deck's waveforms (inp, inn and out a die):
    the pins' difference just before each clk edge against the decision that follows."""
    if len(waves) != 3 * len(seeds):
        raise CmpError(f"{len(waves)} waveforms for {len(seeds)} dies")
    edges = clk_times(T0, PERIOD, DECISIONS)
    out = []
    for k in range(len(seeds)):
        vd = sample(t, waves[3 * k], edges - SETTLE) - sample(t, waves[3 * k + 1], edges - SETTLE)
        dec = decisions(sample(t, waves[3 * k + 2], edges + READ_AT * PERIOD), vdd)
        out.append(switching_point(vd, dec))
    return np.array(out)


def worst(values):
    """(index, value) of the value of greatest magnitude; the first on a tie."""
    return cp_seeds.worst(values)


def worst_die(off, seeds=SEEDS):
    """(|offset|, seed, temperature) of the die of greatest offset magnitude, from
    {temperature: offsets in the order of seeds}; the first on a tie."""
    rows = []
    for temp, x in off.items():
        x = np.asarray(x, dtype=float)
        if x.shape != (len(seeds),):
            raise CmpError(f"{x.size} offsets at {temp} C for {len(seeds)} seeds")
        rows += [(temp, s, v) for s, v in zip(seeds, x)]
    if not rows:
        raise CmpError("no offsets")
    k, v = worst([r[2] for r in rows])
    return abs(v), rows[k][1], rows[k][0]


def charge(t, i, a, b):
    """The integral of i over [a, b] (trapezoids, the ends interpolated)."""
    t, i = np.asarray(t, dtype=float), np.asarray(i, dtype=float)
    if not (t[0] <= a < b <= t[-1]):
        raise CmpError("a charge window lies outside the waveform")
    inside = (t > a) & (t < b)
    tt = np.concatenate(([a], t[inside], [b]))
    ii = np.concatenate(([np.interp(a, t, i)], i[inside], [np.interp(b, t, i)]))
    return float(np.sum((ii[1:] + ii[:-1]) * np.diff(tt)) / 2)


def clk_charge(t, iclk, rises, period):
    """The mean charge the clk pin takes from its driver at a rising edge: the pin current's
    integral from a quarter period before each edge to a quarter period after it (trapezoids on
    the simulator's points, which under the trapezoidal rule give the charge exactly, while the
    current itself rings from point to point where nothing moves). Each must be positive."""
    q = np.array([charge(t, iclk, r - period / 4, r + period / 4) for r in rises])
    if q.size == 0 or not np.all(q > 0):
        raise CmpError(f"the clk pin's charge at its rising edges {q} is not positive")
    return float(np.mean(q))


def decision_delays(t, clk, out, rises, expect, vdd, period):
    """clk 50 % to out 50 % for each decision at the clk source edges rises: out must cross
    once, in the direction expect[k] (1 rising, 0 falling), within half a period."""
    half = vdd / 2
    cr = ms.crossings(t, clk, half, "rise")
    up, dn = ms.crossings(t, out, half, "rise"), ms.crossings(t, out, half, "fall")
    d = []
    for r, e in zip(rises, expect):
        c = ms.inside(cr, r - period / 4, r + period / 4)
        if c.size != 1:
            raise CmpError(f"clk has {c.size} rising edges at the source edge {r:.3e}")
        mine, other = (up, dn) if e else (dn, up)
        o = ms.inside(mine, c[0], c[0] + period / 2)
        if o.size != 1 or ms.inside(other, c[0], c[0] + period).size:
            raise CmpError(f"out does not {'rise' if e else 'fall'} once after clk at {c[0]:.3e}")
        d.append(o[0] - c[0])
    return np.array(d)


# ---------------------------------------------------------------- timing deck
def timing_plan(vdd):
    """(levels of inp and inn for each decision, expected out): a -20 mV decision, +1 mV and
    -1 mV, then one input at each window end against vdd/2, both ways."""
    m, lo, hi = vdd / 2, WINDOW, vdd - WINDOW
    pairs = [(m - 10e-3, m + 10e-3)]
    for k in range(SMALL):
        s = VD_SMALL / 2 * (1 if k % 2 == 0 else -1)
        pairs.append((m + s, m - s))
    pairs += [(lo, m), (hi, m), (m, lo), (m, hi)]
    expect = [1 if p > n else 0 for p, n in pairs]
    return pairs, expect


def level_pwl(values, t0, period):
    """Levels that change in the middle of each clock-low half (the clk source rises at
    t0 + k period)."""
    pts = [(0.0, values[0])]
    for k in range(1, len(values)):
        a = t0 + (k - 0.25) * period
        pts += [(a, values[k - 1]), (a + EDGE, values[k])]
    return " ".join(f"{t:.6e} {v:.6e}" for t, v in pts)


def breaks(spans, t_stop, gap=None):
    """A PWL source's points (all 0 V) every gap (BK_GAP) over each span (a, b), merged, within
    (0, t_stop): breakpoints alone."""
    gap = gap or BK_GAP
    ts = set()
    for a, b in spans:
        n = int(np.floor((b - a) / gap + 1e-9))
        ts.update(round(a + k * gap, 15) for k in range(n + 1))
    ts = sorted(x for x in ts if 0 < x < t_stop)
    if not ts:
        raise CmpError("no breakpoints inside the run")
    return " ".join(f"{t:.6e} 0" for t in [0.0] + ts)


def timing_breaks(n):
    """The timing deck's breakpoints: around each clk source edge and each level change."""
    rises = T_T0 + T_PERIOD * np.arange(n)
    spans = [(0.0, 2 * RAMP)]                                   # the supplies' rise
    spans += [(r + BK_RISE[0], r + BK_RISE[1]) for r in rises]
    spans += [(r + T_PERIOD / 2 + BK_FALL[0], r + T_PERIOD / 2 + BK_FALL[1]) for r in rises]
    spans += [(r - 0.25 * T_PERIOD + BK_LEVEL[0], r - 0.25 * T_PERIOD + BK_LEVEL[1])
              for r in rises[1:]]
    return breaks(spans, timing_stop())


def timing_deck(c, inc, step, options):
    pairs, _ = timing_plan(c["vdd"])
    save = "v(clk) v(out) i(vip) i(vmc) i(vmp) i(vmn)"
    fields = dict(TITLE=f"corner {c['name']}, {c['temp']:g} C", INCLUDES=inc.strip(),
                  KIT=hb.kit_cells([INV2]).strip(), PERIOD=f"{T_PERIOD:.6e}", EDGE=f"{EDGE:g}",
                  T0=f"{T_T0:.6e}", HIGH=f"{T_PERIOD / 2 - EDGE:.6e}", RAMP=f"{RAMP:g}",
                  VP=level_pwl([p for p, _ in pairs], T_T0, T_PERIOD),
                  VN=level_pwl([n for _, n in pairs], T_T0, T_PERIOD),
                  RSRC=f"{RSRC:g}", SAVE=save, TSTOP=f"{timing_stop():.6e}",
                  BKGAP=f"{BK_GAP:g}", BREAKS=timing_breaks(len(pairs)),
                  STEP=f"{step:g}", OPTIONS=options, DATA="cmp_timing.dat")
    return fill(open(TIMING_DECK).read(), fields, TIMING_DECK)


def timing_stop():
    return T_T0 + len(timing_plan(0.7)[0]) * T_PERIOD


def timing_figures(t, w, vdd):
    """Figures of the timing deck: w = clk, out, i(vip), i(vmc), i(vmp), i(vmn)."""
    clk, out, iip, iclk, ip, inn = w
    pairs, expect = timing_plan(vdd)
    rises = clk_times(T_T0, T_PERIOD, len(pairs))
    got = decisions(sample(t, out, rises + 0.9 * T_PERIOD), vdd)
    small = slice(1, 1 + SMALL)
    wrong = int(np.sum(got != np.array(expect)))
    d = decision_delays(t, clk, out, rises[small], expect[small], vdd, T_PERIOD)
    r = {"decision_errors": wrong,
         "decision_rise_ps": float(np.max(d[np.array(expect[small]) == 1])) * 1e12,
         "decision_fall_ps": float(np.max(d[np.array(expect[small]) == 0])) * 1e12}
    r["decision_ps"] = max(r["decision_rise_ps"], r["decision_fall_ps"])
    # kickback: charge into each input through its RSRC in each evaluation half (the 1 mV
    # decisions), and over each whole period
    q, qd, qn = [], [], []
    for a in rises[small]:
        qp, qm = charge(t, ip, a, a + T_PERIOD / 2), charge(t, inn, a, a + T_PERIOD / 2)
        q += [qp, qm]
        qd.append(qp - qm)
        b = a + 0.7 * T_PERIOD                  # evaluation and precharge, no level change
        qn += [charge(t, ip, a - 0.2 * T_PERIOD, b), charge(t, inn, a - 0.2 * T_PERIOD, b)]
    r["kick_fc"] = abs(worst(q)[1]) * 1e15
    r["kick_diff_fc"] = abs(worst(qd)[1]) * 1e15
    r["kick_net_fc"] = abs(worst(qn)[1]) * 1e15
    # power over the periods of the 1 mV decisions
    a, b = rises[1], rises[1 + SMALL]
    r["power_uw"] = -ms.mean_power(t, iip, vdd, a, b) * 1e6
    r["clk_power_uw"] = clk_charge(t, iclk, rises[small], T_PERIOD) * vdd / T_PERIOD * 1e6
    r["power_total_uw"] = r["power_uw"] + r["clk_power_uw"]
    return r


# ---------------------------------------------------------------- runs
def run_stepping(make, name, folder, stepping=STEPPING):
    """Run the deck make(step, options) gives with each of stepping in turn until ngspice does
    not stall; any other failure is raised at once. Returns the attempt's number (1 = first)."""
    for k, (step, options) in enumerate(stepping):
        try:
            hb.run(make(step, options), name, folder)
            return k + 1
        except hb.BenchError:
            log = os.path.join(folder, f"{name}.log")
            if k == len(stepping) - 1 or not os.path.isfile(log) or \
                    STALL not in open(log, errors="replace").read():
                raise
            os.replace(log, os.path.join(folder, f"{name}.stalled{k + 1}.log"))
    raise AssertionError("unreachable")


def run_die(c, text, inc, temp, seed, folder):
    """One die's switching point at temp (V) and the attempt that ran (1 = first), the corner's
    header at temp already written (inc: its include lines)."""
    name = die_name(temp, seed)
    n = run_stepping(lambda st, op: offset_deck(c, text, inc, temp, st, op, (seed,), name),
                     name, folder)
    t, w = hb.read_wrdata(os.path.join(folder, f"{name}.dat"), 3)
    return float(offsets(t, w, c["vdd"], (seed,))[0]), n


def run_offset(c, temp, folder, seeds=SEEDS):
    """The switching points of the dies of seeds at temp, one deck a die in turn (bench model's
    cp seeds call this): (array in the order of seeds, the greatest attempt that ran)."""
    text = open(hb.env("SIGNOFF_NETLIST")).read()
    inc = header_at(temp, tag(temp), folder)
    res = [run_die(c, text, inc, temp, s, folder) for s in seeds]
    return np.array([x for x, _ in res]), max(n for _, n in res)


def run_timing(c, folder):
    inc = hb.includes()
    n = run_stepping(lambda st, op: timing_deck(c, inc, st, op), "cmp_timing", folder,
                     T_STEPPING)
    t, w = hb.read_wrdata(os.path.join(folder, "cmp_timing.dat"), 6)
    r = timing_figures(t, w, c["vdd"])
    r["timing_stepping"] = n
    return r


def main():
    try:
        c = hb.corner()
        folder = hb.run_dir()
        text = open(hb.env("SIGNOFF_NETLIST")).read()
        inc = {temp: header_at(temp, tag(temp), folder) for temp in TEMPS}
        # two runs at a time: the timing deck first, then one deck a die and a temperature
        with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
            timing = pool.submit(run_timing, c, folder)
            jobs = {(temp, s): pool.submit(run_die, c, text, inc[temp], temp, s, folder)
                    for temp in TEMPS for s in SEEDS}
            dies = {k: j.result() for k, j in jobs.items()}
            r = timing.result()
        res = {temp: (np.array([dies[temp, s][0] for s in SEEDS]),
                      max(dies[temp, s][1] for s in SEEDS)) for temp in TEMPS}
        off = {temp: x[0] for temp, x in res.items()}
        for temp in TEMPS:
            for x in off[temp]:
                hb.emit(f"offset_mv_{tag(temp)}", x * 1e3)
        x, seed, temp = worst_die(off)
        hb.emit("offset_mv_worst", x * 1e3)
        hb.emit("offset_seed_worst", seed)
        hb.emit("offset_temp_worst", temp)
        for key in ("decision_ps", "decision_rise_ps", "decision_fall_ps", "decision_errors",
                    "kick_fc", "kick_diff_fc", "kick_net_fc", "power_uw", "clk_power_uw",
                    "power_total_uw", "timing_stepping"):
            hb.emit(key, r[key])
        for temp in TEMPS:
            hb.emit(f"offset_stepping_{tag(temp)}", res[temp][1])
        u = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"cmp: ngspice took {u.ru_utime + u.ru_stime:.0f} CPU-seconds", file=sys.stderr)
    except (hb.BenchError, ms.MeasureError) as e:
        hb.fail(str(e))


if __name__ == "__main__":
    main()
