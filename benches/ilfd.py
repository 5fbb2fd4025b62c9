"""Divider bench: the tracking divider's lock margin on every selectable band, under mismatch.

The stimulus and loads are benches/ilfd_scan.sp (the VCO alone: band frequencies and its VCTRL
law) and benches/ilfd_plan.sp (a window end's run), filled here. Each push is held P_HOLD = 10
divider periods and judged by the divider's phase against the VCO's: a divider 1 % beyond a
10 % lock edge slips half a VCO cycle within it (see P_HOLD).

CI draws seed 1 (CI_SEED). The draws are new: each transistor line's from (seed, cell, instance
name) by cp_seeds.line_draw, where they ran one stream over the lines in file order before, so
seed 1 is another die than the recorded sweep's, and its ranking (seed 1 the worst: least
margin 6.14 % at ff, -40 C, VCTRL 0.585 V, band 28, against 6.60 to 6.97 % on seeds 2 to 5) is
the former draws' and the former two-period hold's. `make ilfd-sweep` (seeds 1 to 5) must be
run again on these draws to rank the dies and choose CI's.

Cost: 1834 s of ngspice CPU for the six runs, 31 CPU-minutes: tt 290 s (-40 C) and 195 s
(125 C), ss 199 and 129 s, ff 580 and 441 s, one ngspice run at a time (HUTIL_JOBS=1) on a machine
loaded to 9 to 12 on 8 cores (`signoff sim ... ilfd --corner tt|ss|ff`, seed 1, development runs
on 3abdc38 and d294ce5, which differ in the log's cost line only). With the whole MMD as the
divider's load the same runs took 653 and 501 s at tt (0aa8530) and 1305 s at ff, -40 C (c60bf5c);
ss and ff, 125 C were not run so. The two-period hold's six runs took 49 CPU-minutes (clean-clone
CI run of 5c78b43).

Where it goes (each plan deck's log line): a deck's cost is its time points, its simulated time
over the step cap, times 4.0 to 5.7 Newton iterations each, and every iteration evaluates every
device; the MMD's 389 transistor lines were 60 % of that (MMD_INPUT). The holds are two thirds of
the simulated time (ff, -40 C, lower window end: holds 176 of 261 ns, settle and relock 44, ramps
and transits 36, chirps 4, the start 1; no operating point, uic). The caps sit near the fewest
iterations a simulated ns: at tt, -40 C 5 and 8 ps cost 13 and 9 % more than 7 ps and 10 ps
stopped; at tt, 125 C 8 and 9 ps cost 8 and 15 % less, at ss, -40 C 4 and 3 % less; at ff,
-40 C 4, 6 and 7 ps cost 16, 4 and over 100 % more than 5 ps (7 ps: 12.5 iterations a point, a
stop 90 ns in); at ff, 125 C 7 ps cost 21 % less than 5 ps over a whole lower-end deck and ran
through, once (development runs over these runs' decks' first 30 ns, or a whole deck where
said; tt, -40 C at 5 ps over the first 12 ns of 0aa8530's deck, with the MMD).

The stops ('timestep too small') name the nets that the kit inverters hold at a rail (en, bd0,
bd1). With the kit's card copied with igcmod = 0 (no gate-to-channel current) a tt, -40 C deck at
10 ps that stopped 1.3 ns in ran through (at ff, -40 C and 7 ps, in as many iterations as with
it): the model's gate-current code sets the stops, and a smaller step only moves them; junction
areas on the kit inverters did not.

f0, read over the two-period relock window, limits margin_pct's repeatability to about 0.3 %:
across the change of the MMD's load it moved by up to 0.32 % (tt, -40 C, band 7 at 0.15 V) and
0.21 % (ff, -40 C), the pushes' figures with it (up to 0.28 and 0.18 %), while the replica's
frequency over the whole band moved by 0.014 % at most.
"""
import json
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import hutil_bench as hb  # noqa: E402
import cp_seeds  # noqa: E402
from measure import crossings, frequency, MeasureError  # noqa: E402

SIGMA = 0.025               # V, threshold offset sigma on every transistor
CI_SEED = 1                 # the worst die of the recorded sweep (see above)
F_LO, F_HI = 4.0e9, 7.2e9   # f_vco the band plan serves
COUNT_RES = 62.5e6          # f_vco of one count of the band search (64 REF cycles, M = 8)
GUARD = 3.0                 # %, beyond the 5 % row
AIM = 10.5                  # %, where a push is aimed (5 % + guard + 2.5 % for the aim's error)
DRIFT_TOL = 0.02            # drift of a settling divider in the relock window
TMAX = 7e-12                # maximum step
EDGE = 20e-12               # source edges into the kit inverters
P_SETTLE = 3.0              # divider periods after a band switch, before the relock window: the
                            # three-line switch meets the relock test 1.4 to 5.2 periods after the
                            # switch (CI's seed: 3.2 at most); a band later than the window's end
                            # gets the 20 ns run
P_RELOCK, P_RAMP, P_THROUGH, P_RET = 2.0, 1.25, 2.5, 0.3   # divider periods
# A push's hold, in divider periods: lock is judged by the divider's phase against the VCO's over
# it, and a phase that moves half a VCO cycle (SLIP) is a slip. Near its lock edge a divider's
# phase moves as Adler's law has it, d(theta)/d(period) = 2 (delta - delta_L sin(2 pi theta)) in VCO
# cycles, delta the detuning and delta_L the edge: from its lock point a divider 1 % of f beyond a
# 10 % edge moves half a cycle in 9.4 periods (1.5 % beyond: 7.4; 0.5 %: 14), so over 10 periods
# a held push proves the edge lies within about 1 % of the held detuning, inside the row's 3 %
# guard; inside the edge the phase settles to a point within a quarter cycle of zero detuning's
# and never moves half a cycle. The two-period hold it replaces read a phase still settling as
# drift. It adds 16 divider periods a band to the 13 of settle, relock, pushes and return.
P_HOLD = 10.0
SLIP = 0.5                  # VCO cycles of the divider's phase that read as a slip
STOP_GAP = 3.0              # a divider with no edge for this many of its median periods stopped
                            # (see stopped())
P_CHIRP = 4.0               # divider periods of an end band's chirp to its lock edge
RETRY_STEPS = (TMAX, 5e-12, 6e-12)   # maximum steps tried in turn on "timestep too small"
# at ff the decks stopped under 7 ps on every seed of the recorded sweep, some near their end: 5 ps
# first there
RETRY_STEPS_BY_PROCESS = {"ff": (5e-12, 6e-12, TMAX)}
T_MIN_RAMP, T_MIN_HOLD = 0.35e-9, 0.45e-9  # floors: the VCO's own bias lags a faster VCTRL
RELOCK_LONG = 20e-9         # the row's relock time, for a band not locked in the short window
JOBS = int(os.environ.get("HUTIL_JOBS", "2"))   # ngspice runs side by side (the window ends)
VC_MIN, VC_MAX = -0.6, 1.3  # VCTRL reach of the pushes
F0_TT, ALPHA = 12.4e9, 0.143
SPEED = {("tt", 25): 1.0, ("tt", -40): 1.05, ("tt", 125): 0.88, ("ss", -40): 0.62,
         ("ss", 125): 0.6, ("ss", 25): 0.62, ("ff", -40): 1.5, ("ff", 125): 1.25, ("ff", 25): 1.4}
INV = "INVx2_ASAP7_75t_R"
KIT_CDL = os.path.join(hb.PDK_ROOT, "asap7/netlist/asap7sc7p5t_28_R.cdl")


# ---------------------------------------------------------------- measurements (tests/test_ilfd.py)

def _edges(e, what):
    e = np.asarray(e, dtype=float)
    if e.ndim != 1 or not np.all(np.isfinite(e)) or np.any(np.diff(e) <= 0):
        raise MeasureError(f"{what} edges must be finite and strictly increasing")
    return e


def vco_cycles(ev, t):
    """VCO cycles counted at times t: the rising edge index, interpolated linearly between edges."""
    ev = _edges(ev, "VCO")
    t = np.asarray(t, dtype=float)
    if ev.size < 2 or np.any(t < ev[0]) or np.any(t > ev[-1]):
        raise MeasureError("time outside the VCO's edges")
    return np.interp(t, ev, np.arange(ev.size, dtype=float))


def windows(ev, ed, t0, t1):
    """Each divider period ending in [t0, t1]: (start, end, VCO cycles in it)."""
    ev, ed = _edges(ev, "VCO"), _edges(ed, "divider")
    k = np.nonzero((ed[1:] >= t0) & (ed[1:] <= t1))[0]
    a, b = ed[k], ed[k + 1]
    ok = (a >= ev[0]) & (b <= ev[-1]) if ev.size else np.zeros(a.size, bool)
    if not np.all(ok):
        raise MeasureError("divider periods outside the VCO's edges")
    n = vco_cycles(ev, b) - vco_cycles(ev, a) if a.size else np.zeros(0)
    return a, b, n


def stopped(ev, ed, t1):
    """True when the divider has had no rising edge for STOP_GAP of its median period (over its
    last eight periods before t1) while the VCO runs to t1; the VCO's edges not reaching t1 is a
    cut waveform, not a verdict. A divider out of lock at a chirp's end runs on with uneven
    periods (0.33 and 0.23 ns, then no edge for 0.64 ns on one die, whose next edge came later),
    which its last period alone read as stopped; a gap of three median periods is beyond that
    run-on (2.3 times the median of the two periods before it)."""
    ev, ed = _edges(ev, "VCO"), _edges(ed, "divider")
    if ev.size < 2 or ev[-1] < t1 - 2 * np.median(np.diff(ev[-8:])):
        raise MeasureError("the VCO's edges stop before the window's end: waveform cut short")
    e = ed[ed <= t1]
    if e.size < 2:
        return True
    return t1 - e[-1] > STOP_GAP * float(np.median(np.diff(e[-9:])))


def divider_phase(ev, ed, t0, t1):
    """The divider's phase against the VCO's at each divider edge in [t0, t1], in VCO cycles:
    the VCO's cycle count at the edge less two a divider period (constant while locked, a step of
    one per slip). Where the divider's next edge is late at t1 (stopped or slipping), the phase it
    has lost by t1 is added as a last point."""
    ev, ed = _edges(ev, "VCO"), _edges(ed, "divider")
    e = ed[(ed >= t0) & (ed <= t1)]
    if e.size < 3:
        raise MeasureError(f"fewer than three divider edges in {t0 * 1e9:.3f}-{t1 * 1e9:.3f} ns")
    x = vco_cycles(ev, np.append(e, t1))
    theta = x[:-1] - 2.0 * np.arange(e.size)
    late = x[-1] - x[-2] - 2.0
    return np.append(theta, theta[-1] + late) if late > 0 else theta


def hold_margin(ev, ed, f0, th, t1, sign, slip=SLIP):
    """A push's figure, in percent: D, f_vco's detuning from f0 over the hold [th, t1] in the
    push's direction (sign +1 up, -1 down), when the divider holds its phase against the VCO's
    over the hold (it moves less than slip VCO cycles); 0 when it slips or stops there. Also
    returns D and the phase's span over the hold (VCO cycles). A phase moving less than half a
    cycle reads held whether it settles or drifts on steadily: it has not passed the point where
    lock is lost, and the hold's length bounds how near its edge a slowly drifting divider lies."""
    if not (f0 > 0 and np.isfinite(f0)) or sign not in (1, -1) or not t1 > th:
        raise MeasureError("bad reference frequency, direction or window")
    n = vco_cycles(ev, [th, t1])
    D = 100.0 * sign * ((n[1] - n[0]) / (t1 - th) / f0 - 1.0)
    if stopped(ev, ed, t1):
        return 0.0, float(D), float("nan")
    theta = divider_phase(ev, ed, th, t1)
    span = float(np.max(theta) - np.min(theta))
    return (float(D) if span < slip else 0.0), float(D), span


def hold_note(fig):
    """The log's words for a push's figure (hold_margin's three values)."""
    f, D, span = fig
    if not np.isfinite(span):
        return f"the divider stopped in the hold at {D:.2f} %"
    return (f"held {D:.2f} %, phase span {span:.2f} VCO cycle" if span < SLIP else
            f"slipped in the hold at {D:.2f} %, phase span {span:.2f} VCO cycle")


def chirp_edge(ev, ed, f0, t0, t1, sign):
    """A chirp's lock edge, in percent: the greatest D - max(d, 0) over the divider periods ending
    in [t0, t1] (D: f_vco's detuning from f0 in the chirp's direction, sign +1 up, -1 down; d: the
    divider's drift against f_vco/2 in that direction); past the edge a pulled divider's least
    drift is its detuning beyond the edge, so its periods read near the edge too. 0 when the
    divider stopped. Also returns D and d of the last period."""
    if not (f0 > 0 and np.isfinite(f0)) or sign not in (1, -1) or not t1 > t0:
        raise MeasureError("bad reference frequency, direction or window")
    a, b, n = windows(ev, ed, t0, t1)
    if a.size < 1:
        if stopped(ev, ed, t1):
            return 0.0, float("nan"), float("nan")
        raise MeasureError(f"no divider period ends in {t0 * 1e9:.3f}-{t1 * 1e9:.3f} ns")
    if stopped(ev, ed, t1):
        return 0.0, float("nan"), float("nan")
    D = sign * (n / (b - a) / f0 - 1.0)
    d = sign * (n - 2.0) / n
    # a divider settling back (d < 0) is credited with no more than the detuning applied
    return 100.0 * float(np.max(D - np.maximum(d, 0.0))), 100.0 * float(D[-1]), 100.0 * float(d[-1])


def locked(ev, ed, t0, t1, periods=2, tol=DRIFT_TOL):
    """Locked at the end of [t0, t1]: each of the last `periods` divider periods ending in it holds
    exactly two VCO rising edges, and the last drifts less than tol (divide-by-two, phase
    settling)."""
    a, b, n = windows(ev, ed, t0, t1)
    if a.size < periods:
        return False
    ev = _edges(ev, "VCO")
    for x, y in zip(a[-periods:], b[-periods:]):
        if np.count_nonzero((ev >= x) & (ev < y)) != 2:
            return False
    return abs(n[-1] - 2.0) / n[-1] < tol


def worst(figures):
    """The least of a band's figures (its margin); garbled input fails."""
    v = np.asarray(list(figures), dtype=float)
    if v.size == 0 or not np.all(np.isfinite(v)):
        raise MeasureError("no finite figures to pick the worst of")
    return float(np.min(v))


def relock_failures(flags):
    """Band selections after which the divider did not lock: flags are True (locked) or False."""
    flags = list(flags)
    if not flags or any(not isinstance(f, (bool, np.bool_)) for f in flags):
        raise MeasureError("relock flags must be a non-empty list of True and False")
    return sum(1 for f in flags if not f)


def selectable(f_mid, f_lo=F_LO, f_hi=F_HI, res=COUNT_RES):
    """Bands the search can select: f_mid maps band code -> mid-window f_vco (falling with the
    code). Every band inside f_lo..f_hi, and each outer neighbour whose distance to the range's
    end is within res of its inner neighbour's."""
    codes = sorted(f_mid)
    if len(codes) < 2 or any(not np.isfinite(f_mid[c]) for c in codes):
        raise MeasureError("too few or garbled band frequencies")
    if any(f_mid[x] <= f_mid[y] for x, y in zip(codes, codes[1:])):
        raise MeasureError("mid-window f_vco does not fall with the band code")
    inside = [c for c in codes if f_lo <= f_mid[c] <= f_hi]
    above = [c for c in codes if f_mid[c] > f_hi]
    below = [c for c in codes if f_mid[c] < f_lo]
    # past an end of the range there must be a scanned band, or the end of the bank itself
    if (not above and codes[0] != 0) or (not below and codes[-1] != 31):
        raise MeasureError("the scanned bands do not reach past both ends of the range")
    out = set(inside)
    if above and below and not inside:
        out.update((above[-1], below[0]))
    if above and inside:
        a = above[-1]
        if f_mid[a] - f_hi <= (f_hi - f_mid[inside[0]]) + res:
            out.add(a)
    if below and inside:
        b = below[0]
        if f_lo - f_mid[b] <= (f_mid[inside[-1]] - f_lo) + res:
            out.add(b)
    if not out:                                  # the whole bank on one side of the range
        out.add(codes[-1] if not below else codes[0])
    return sorted(out)


def order(bands):
    """Test order: the lower and upper halves of the set alternate, so each band is entered from
    one about half the set away. Returns (order, the code the run starts on)."""
    b = sorted(bands)
    m = (len(b) + 1) // 2
    lo, hi = b[:m], b[m:]
    seq = [x for pair in zip(lo, hi + [None]) for x in pair if x is not None]
    return seq, b[-1] if seq[0] == b[0] else b[0]


# ---------------------------------------------------------------- decks

def corner():
    """The corner, and the seed of the draws: ILFD_SEED (make ilfd-sweep), else CI's worst die."""
    c = hb.corner()
    c["seed"] = int(os.environ.get("ILFD_SEED") or CI_SEED)
    return c


def mismatch_netlist(src, dst, seed, sigma=SIGMA):
    """Copy the cells' netlist with delvtrand = N(0, sigma) on every transistor line, each line's
    draw from (seed, the subcircuit it lies in, its instance name) by cp_seeds.line_draw, so that
    adding, removing or moving a line leaves every other line's draw, and the die, unchanged. A
    line in a subcircuit instanced several times (the MMD's gates) carries one draw for all its
    instances. Returns the number of lines drawn; a line that can't be keyed fails."""
    cell, seen, out, n = None, set(), [], 0
    for line in open(src).read().splitlines():
        head = line.split()[0].lower() if line.split() else ""
        if head == ".subckt":
            if cell is not None or len(line.split()) < 2:
                raise hb.BenchError(f"{src}: a .subckt inside {cell} or without a name")
            cell, seen = line.split()[1], set()
        elif head == ".ends":
            cell = None
        elif cp_seeds.TRANSISTOR.match(line):
            instance = line.split()[0]
            if cell is None:
                raise hb.BenchError(f"{src}: transistor {instance} outside any subcircuit")
            if "delvtrand" in line.lower():
                raise hb.BenchError(f"{src}: {cell}'s {instance} already carries delvtrand")
            if instance.lower() in seen:
                raise hb.BenchError(f"{src}: {cell} has two lines named {instance}")
            seen.add(instance.lower())
            body, sep, comment = line.partition("$")
            dv = cp_seeds.line_draw(seed, cell, instance, sigma)
            line = f"{body.rstrip()} delvtrand={dv:.5f}" + (f" ${comment}" if sep else "")
            n += 1
        elif head.startswith("n"):
            raise hb.BenchError(f"{src}: device line {line.split()[0]} without nfin: no draw")
        out.append(line)
    if n == 0:
        raise hb.BenchError(f"no transistor found in {src}")
    open(dst, "w").write("\n".join(out) + "\n")
    return n


# hutil_mmd's clock input as the divider's output sees it: the inverter on its clk pin, the clock
# driver that inverter drives, and the wire loads of the two nets between them. The whole MMD's
# 389 transistor lines cost 1.5 times the rest of a plan's deck (1782 circuit equations against
# 801; the deck ran 2.0 times faster without them); its flops, latches and gates lie behind the
# driver, four inverting stages from the divider's ring. Against the whole MMD, the divider's
# phase against the VCO's moved by 0.013 VCO cycle at most with the clock input alone and 0.009
# with no MMD, as much as a 6.9 ps in place of the 7 ps step moved it (0.008; tt, -40 C, seed 1,
# the lower window end's first 12 ns).
MMD_INPUT = ("Xck1", "Nnck", "Npck", "cw1", "cw2")
MMD_INPUT_NETS = {"ckb", "ck"}


def mmd_clock_input(text):
    """hutil_mmd's clock input (MMD_INPUT), cut with its draws from the drawn netlist text, as
    `.subckt hutil_mmd_clock_input vdd vss clk`. Fails when hutil_mmd, one of the lines, or a draw
    is missing, or when a line reaches a net beyond its supply pins, clk and ckb/ck."""
    m = re.search(r"^\.subckt\s+hutil_mmd\s+(.*?)$(.*?)^\.ends\b", text, re.M | re.S | re.I)
    if not m:
        raise hb.BenchError("hutil_mmd not found in the drawn netlist")
    ports = m.group(1).split()
    if len(ports) < 4:
        raise hb.BenchError(f"hutil_mmd's ports {ports}: no clk pin")
    vdd, vss, clk = ports[0], ports[1], ports[3]
    lines = {ln.split()[0]: ln for ln in m.group(2).splitlines() if ln.split()}
    allowed = {vdd.lower(), vss.lower(), clk.lower()} | MMD_INPUT_NETS
    out = []
    for name in MMD_INPUT:
        ln = lines.get(name)
        if ln is None:
            raise hb.BenchError(f"hutil_mmd has no line {name} (its clock input)")
        tok = ln.split("$")[0].split()
        if name[0].lower() == "n":
            nets = tok[1:5]
            if not any(t.lower().startswith("delvtrand=") for t in tok):
                raise hb.BenchError(f"hutil_mmd's {name} carries no draw")
        elif name[0].lower() == "x":
            nets = [t for t in tok[1:-1] if "=" not in t]
        else:
            nets = tok[1:3]
        if not {n.lower() for n in nets} <= allowed:
            raise hb.BenchError(f"hutil_mmd's {name} reaches {nets}, beyond its clock input")
        out.append(ln)
    if not any(clk.lower() in [t.lower() for t in ln.split("$")[0].split()[1:]] for ln in out):
        raise hb.BenchError("no line of hutil_mmd's clock input is on its clk pin")
    return "\n".join([f".subckt hutil_mmd_clock_input {vdd} {vss} {clk}"] + out
                     + [".ends hutil_mmd_clock_input"])


def kit_inverter():
    """The kit's inverter from its unextracted netlist (ports A VDD VSS Y), renamed for the OSDI
    models: it drives en, the band bits and the ramped bank gate."""
    cell = hb.kit_cell(INV, KIT_CDL)
    return re.sub(r"\sw=\S+", "", cell, flags=re.I)


class Pwl:
    """A piecewise-linear source built in time order. A point that repeats the last one's value at
    or before its time is dropped; any other point at or before it moves 1 ps after it."""

    def __init__(self, v0):
        self.pts = [(0.0, v0)]

    def at(self, t, v):
        t0, v0 = self.pts[-1]
        if t <= t0 + 1e-12:
            if v == v0:
                return
            t = t0 + 1e-12
        self.pts.append((t, v))

    def step(self, t, v, edge=EDGE):
        if v != self.pts[-1][1]:
            self.at(t, self.pts[-1][1])
            self.at(t + edge, v)

    def text(self):
        return "pwl(" + " ".join(f"{t:.7g} {v:.5g}" for t, v in self.pts) + ")"


SCAN_DECK = os.path.join(os.path.dirname(os.path.abspath(__file__)), "ilfd_scan.sp")
PLAN_DECK = os.path.join(os.path.dirname(os.path.abspath(__file__)), "ilfd_plan.sp")


def fill(path, **fields):
    """The deck template at path with each @NAME@ replaced; a field left unfilled fails."""
    text = open(path).read()
    for k, v in fields.items():
        text = text.replace(f"@{k}@", str(v))
    left = sorted(set(re.findall(r"@[A-Z0-9_]+@", text)))
    if left:
        raise hb.BenchError(f"{path}: fields {left} not filled")
    return text


def deck_fields(net, title, tstop, data, tmax):
    return dict(TITLE=title, HEADER=hb.env("SIGNOFF_HEADER"), NETLIST=net,
                KIT=kit_inverter().rstrip("\n"), TSTOP=f"{tstop:.7g}", TMAX=f"{tmax:.3g}",
                DATA=data)


def bit_inputs(codes_at, name, vdd):
    """Kit-inverter inputs for the band bits: codes_at is [(time, code)]; input = not bit."""
    lines = []
    for k in range(5):
        p = Pwl(vdd * (1 - ((codes_at[0][1] >> k) & 1)))
        for t, code in codes_at[1:]:
            p.step(t, vdd * (1 - ((code >> k) & 1)))
        lines.append(f"V{name}i{k} {name}i{k} 0 {p.text()}")
    return lines


def period_guess(c, band):
    return 1.0 / (SPEED.get((c["process"], int(c["temp"])), 1.0) * F0_TT / (1 + ALPHA * band))


def scan_deck(c, net, bands, law_band, name):
    """VCO alone: each band at mid-window, then law_band over the VCTRL levels."""
    vdd, mid = c["vdd"], c["vdd"] / 2
    t, segs, codes = 0.3e-9, [], [(0.0, bands[0])]
    vc = Pwl(mid)
    for b in bands:
        T = 0.1e-9 + 3.5 * period_guess(c, b) * 1.25
        codes.append((t, b))
        segs.append(("band", b, mid, t + 0.1e-9, t + T))
        t += T
    if law_band is not None:
        codes.append((t, law_band))
    for v in (law_levels(vdd) if law_band is not None else []):
        T = 0.12e-9 + 4.0 * period_guess(c, law_band) * 1.4
        vc.at(t, vc.pts[-1][1])
        vc.at(t + 0.01e-9, v)
        segs.append(("law", law_band, v, t + 0.12e-9, t + T))
        t += T
    return fill(SCAN_DECK, **deck_fields(net, f"ilfd scan, bands {bands[0]}..{bands[-1]}", t,
                                         f"{name}.dat", TMAX),
                BITS="\n".join(bit_inputs(codes, "b", vdd)), VCTRL=vc.text()), segs


def law_levels(vdd):
    return [round(v, 6) for v in (VC_MIN, -0.3, -0.15, 0.0, 0.15, vdd / 2, vdd - 0.15, vdd, VC_MAX)]


def run_vco_alone(name, text, segs, folder, fcol):
    """Each segment's frequency; a VCTRL-law segment too slow for three edges in its window (the
    ring nearly stopped, far below the window) gives None and is left out of the law."""
    hb.run(text, name, folder)
    t, (v,) = hb.read_wrdata(os.path.join(folder, f"{name}.dat"), 1)
    ev = crossings(t, v, float(os.environ["SIGNOFF_VDD"]) / 2, "rise")
    out = []
    for s in segs:
        try:
            f = frequency(ev, s[fcol], s[fcol + 1])
        except MeasureError:
            if s[0] != "law":
                raise
            f = None
        out.append(s[:fcol] + (f,))
    return out


def interp_level(levels, freqs, target):
    """The level whose interpolated frequency is target, levels in the order given; None if the
    frequencies never reach it."""
    for (l0, f0), (l1, f1) in zip(zip(levels, freqs), zip(levels[1:], freqs[1:])):
        if (f0 - target) * (f1 - target) <= 0 and f1 != f0:
            return l0 + (target - f0) * (l1 - l0) / (f1 - f0)
    return None


class Plan:
    """Sources and timing of one window end's run. pushes[b] = (VCO code, VCTRL at lock, of the up
    push, of the down push); period[b]: the divider's period estimate."""

    def __init__(self, c, vw, seq, start, pushes, period, chirp_up, chirp_dn, relock_wait=None):
        self.vdd = c["vdd"]
        self.steps = RETRY_STEPS_BY_PROCESS.get(c["process"], RETRY_STEPS)
        self.vw = vw
        self.vc = Pwl(vw)
        self.vco_codes = [(0.0, start)]
        self.div_codes = [(0.0, start)]
        self.bands = []
        t = 1.0e-9                                # on the start band, locked, before the first switch
        for b in seq:
            P = period[b]
            code, v0, v_up, v_dn = pushes[b]
            rec = {"band": b, "vco_code": code, "switch": t}
            self.vc.at(t, self.vc.pts[-1][1])
            self.vc.at(t + EDGE, v0)
            self.vco_codes.append((t, code))
            self.div_codes.append((t, b))
            t += (P_SETTLE * P if relock_wait is None else relock_wait) + P_RELOCK * P
            rec["relock"] = (t - P_RELOCK * P, t)
            if relock_wait is not None:           # the row's relock time alone, no pushes
                t += P
                rec["end"] = t
                self.bands.append(rec)
                continue
            ramp, hold = max(P_RAMP * P, T_MIN_RAMP), max(P_HOLD * P, T_MIN_HOLD)
            through = max(P_THROUGH * P, 2 * T_MIN_RAMP)
            rec["up"] = t
            self.vc.at(t, v0)
            self.vc.at(t + ramp, v_up)
            rec["up_hold"] = t + ramp
            t += ramp + hold
            rec["up_end"] = t
            if b == chirp_up:
                self.vc.at(t, v_up)
                self.vc.at(t + P_CHIRP * P, VC_MAX)
                t += P_CHIRP * P
                rec["chirp"] = (1, rec["up"], t)
            self.vc.at(t, self.vc.pts[-1][1])
            if b == chirp_up:                     # back to the up hold's VCTRL first
                self.vc.at(t + ramp, v_up)
                t += ramp
            self.vc.at(t + through, v_dn)
            rec["down"] = t + 0.5 * through
            rec["down_hold"] = t + through
            t += through + hold
            rec["down_end"] = t
            if b == chirp_dn:
                self.vc.at(t, v_dn)
                self.vc.at(t + P_CHIRP * P, VC_MIN)
                t += P_CHIRP * P
                rec["chirp"] = (-1, rec["down"], t)
            self.vc.at(t, self.vc.pts[-1][1])
            self.vc.at(t + P_RET * P, v0)
            t += P_RET * P
            rec["end"] = t
            self.bands.append(rec)
        self.t_end = t + max(0.1e-9, 0.5 * max(period[b] for b in seq))

    def deck(self, net, tmax=TMAX):
        vdd = self.vdd
        return fill(PLAN_DECK, **deck_fields(net, f"ilfd window end {self.vw:.3f} V", self.t_end,
                                             "wave.dat", tmax),
                    BITS="\n".join(bit_inputs(self.vco_codes, "bv", vdd)
                                   + bit_inputs(self.div_codes, "bd", vdd)),
                    VCTRL=self.vc.text(), VW=f"{self.vw:.4f}",
                    MMD_INPUT=mmd_clock_input(open(net).read()))


PHASES = ("start", "settle", "relock", "ramps", "holds", "chirps", "transits", "end")


def phases(bands, t_end):
    """Simulated time of a plan by phase, in seconds: the start band before the first switch, the
    settle after each switch, the relock windows, the pushes' ramps to their holds (the up ramp,
    and the through ramp's half past f0), the holds, the chirps, the transits (the through ramp's
    first half, the ramp back from a chirp and the return to f0), and the end after the last
    band. Fails when the bands' times are missing or out of order."""
    out = dict.fromkeys(PHASES, 0.0)
    t = 0.0
    for r in bands:
        try:
            s, (a, b), e = r["switch"], r["relock"], r["end"]
        except (KeyError, TypeError, ValueError):
            raise MeasureError("a band without its switch, relock window or end")
        marks = [t, s, a, b] + ([r["up"], r["up_hold"], r["up_end"], r["down"], r["down_hold"],
                                 r["down_end"]] if "up" in r else []) + [e]
        if any(not np.isfinite(x) for x in marks) or np.any(np.diff(marks) < 0):
            raise MeasureError(f"band {r.get('band')}: times out of order")
        out["start" if t == 0.0 else "transits"] += s - t
        out["settle"] += a - s
        out["relock"] += b - a
        if "up" in r:
            chirp = (r["chirp"][2] - (r["up_end"] if r["chirp"][0] > 0 else r["down_end"])
                     if r.get("chirp") else 0.0)
            out["ramps"] += (r["up_hold"] - r["up"]) + (r["down_hold"] - r["down"])
            out["holds"] += (r["up_end"] - r["up_hold"]) + (r["down_end"] - r["down_hold"])
            out["chirps"] += chirp
        t = e
    if not bands or t_end < t:
        raise MeasureError("no bands, or the plan ends before its last band")
    out["end"] = t_end - t
    spans = sum(r["end"] - r["switch"] for r in bands)
    out["transits"] += spans - sum(out[k] for k in ("settle", "relock", "ramps", "holds",
                                                    "chirps"))
    return out


# ngspice's "Transient analysis time" is wall time, which a loaded machine stretches: a deck's cost
# is read as its time points and Newton iterations, each iteration one evaluation of every device
COST_LINES = {"points": r"Transient timepoints = (\d+)", "iterations": r"Transient iterations = (\d+)"}


def deck_cost(log):
    """A plan deck's transient cost from the lines `rusage tranpoints traniter` prints: time
    points and Newton iterations. A missing or garbled line fails."""
    out = {}
    for k, pat in COST_LINES.items():
        m = re.findall(pat, log)
        if len(m) != 1:
            raise MeasureError(f"the deck's log has {len(m)} lines for {k}, not one")
        out[k] = float(m[0])
    if out["points"] < 1 or out["iterations"] < out["points"]:
        raise MeasureError("garbled transient cost: fewer iterations than time points")
    return out


def cost_note(name, plan, cost, tmax):
    """The log's line on where a deck's time went."""
    ph = phases(plan.bands, plan.t_end)
    return (f"# {name}: {plan.t_end * 1e9:.1f} ns simulated (" + ", ".join(
        f"{k} {v * 1e9:.1f}" for k, v in ph.items()) + f" ns); {cost['points']:.0f} time points "
        f"at a {tmax * 1e12:.1f} ps maximum step, {cost['iterations'] / cost['points']:.1f} Newton "
        f"iterations each")


def run_plan(plan, net, name, folder):
    """Run a plan's deck; where ngspice stops with "timestep too small" (a Newton failure that
    follows the exact step sequence) run it again at a smaller maximum step.
    Returns the edges of the injecting VCO, the divider and the replica."""
    for tmax in plan.steps:
        try:
            log = hb.run(plan.deck(net, tmax), name, folder)
            print(cost_note(name, plan, deck_cost(log), tmax), flush=True)
            break
        except hb.BenchError:
            path = os.path.join(folder, f"{name}.log")
            log = open(path, errors="replace").read() if os.path.isfile(path) else ""
            at = re.search(r"Timestep too small; time = (\S+),", log)
            if at is None or tmax == plan.steps[-1]:
                raise
            print(f"# {name}: ngspice stopped, timestep too small at "
                  f"{float(at.group(1)) * 1e9:.3f} ns with a "
                  f"{tmax * 1e12:.1f} ps maximum step; run again", flush=True)
    t, vs = hb.read_wrdata(os.path.join(folder, "wave.dat"), 3)
    return [crossings(t, v, plan.vdd / 2, "rise") for v in vs]


def judge(plan, ev, ed, er):
    """Per band: relocked, f0 (the replica's f_vco in the relock window), each push's figure (and
    its hold's D and the phase's span), the chirp's edge and whether the divider stopped in it."""
    out = []
    for r in plan.bands:
        ok = locked(ev, ed, *r["relock"])
        f0 = frequency(er, *r["relock"])
        if "up" not in r:
            out.append(dict(band=r["band"], relocked=ok, f0=f0))
            continue
        up = hold_margin(ev, ed, f0, r["up_hold"], r["up_end"], 1)
        dn = hold_margin(ev, ed, f0, r["down_hold"], r["down_end"], -1)
        ch = None
        if "chirp" in r:
            s, a, b = r["chirp"]
            ch = (s, chirp_edge(ev, ed, f0, a, b, s), stopped(ev, ed, b))
        out.append(dict(band=r["band"], relocked=ok, f0=f0, up=up, down=dn, chirp=ch))
    return out


# ---------------------------------------------------------------- main

def scan(c, net, folder):
    """Mid-window f_vco of the candidate bands (widened until they pass both ends of 4.0..7.2 GHz)
    and the VCTRL law of one band (VCTRL -> f_vco)."""
    sp = SPEED.get((c["process"], int(c["temp"])), 1.0)
    lo = int(np.clip(np.floor((sp * F0_TT / (F_HI * 1.2) - 1) / ALPHA), 0, 31))
    hi = int(np.clip(np.ceil((sp * F0_TT / (F_LO * 0.85) - 1) / ALPHA), 0, 31))
    f_mid, law = {}, {}
    for attempt in range(3):
        bands = [b for b in range(lo, hi + 1) if b not in f_mid]
        text, segs = scan_deck(c, net, bands, (lo + hi) // 2 if attempt == 0 else None, f"scan{attempt}")
        for kind, b, v, f in run_vco_alone(f"scan{attempt}", text, segs, folder, 3):
            if kind == "band":
                f_mid[b] = f
            elif attempt == 0 and f is not None:
                law[v] = f
        codes = sorted(f_mid)
        lo2 = max(0, codes[0] - 3) if f_mid[codes[0]] <= F_HI * 1.05 else lo
        hi2 = min(31, codes[-1] + 3) if f_mid[codes[-1]] >= F_LO * 0.95 else hi
        if (lo2, hi2) == (lo, hi) or (lo2 == codes[0] and hi2 == codes[-1]):
            break
        lo, hi = lo2, hi2
    return f_mid, law


def law_inverse(law, ratio_to, v_from):
    """VCTRL where f / f(v_from) = ratio_to on the VCTRL law, clipped to the levels the law holds
    (within VC_MIN..VC_MAX)."""
    lv = sorted(law)
    lo, hi = max(lv[0], VC_MIN), min(lv[-1], VC_MAX)
    v = interp_level(lv, [law[x] / law[v_from] for x in lv], ratio_to)
    if v is None:
        return hi if ratio_to > 1 else lo
    return float(np.clip(v, lo, hi))


def pushes_for(vw, vdd, bands, law, f_mid):
    """Per band: (injecting VCO's code, its VCTRL at lock, at the up hold, at the down hold).
    Where VCTRL cannot reach both aims from the window end (upward near vdd, where the V-to-I
    saturates), the injecting VCO runs m codes faster at the lower VCTRL that gives the same f0,
    m the least that reaches (the codes' mid-window ratio from the scan; f / f(vw) is taken as
    the same on every band, the V-to-I setting the current and the band only the capacitance)."""
    lv = sorted(law)
    top, bottom = max(law[v] for v in lv), min(law[v] for v in lv)
    up, dn = 1 + AIM / 100, 1 - AIM / 100
    out = {}
    for b in bands:
        for m in range(0, min(b, 4) + 1):
            code = b - m
            f_code = f_mid.get(code)
            if f_code is None:                  # beyond the scan: the last step ratio repeated
                lo_code = min(f_mid)
                f_code = f_mid[lo_code] * (f_mid[lo_code] / f_mid[lo_code + 1]) ** (lo_code - code)
            k = f_mid[b] / f_code               # f of the faster code taken down to f0
            if law[vw] * k * up <= top and law[vw] * k * dn >= bottom:
                break
        v0 = law_inverse(law, k, vw)
        out[b] = (code, v0, law_inverse(law, k * up, vw), law_inverse(law, k * dn, vw))
    return out


def main():
    t_start = time.time()
    c = corner()
    folder = hb.run_dir()
    src = hb.env("SIGNOFF_NETLIST")
    if not os.path.isfile(src):
        raise hb.BenchError(f"missing {src}")
    net = os.path.join(folder, "cells_mismatch.spice")
    n = mismatch_netlist(src, net, c["seed"])
    print(f"# seed {c['seed']}: delvtrand sigma {SIGMA * 1e3:.0f} mV on {n} transistor lines",
          flush=True)
    vdd = c["vdd"]
    f_mid, law = scan(c, net, folder)
    print("# mid-window f_vco (GHz): " + ", ".join(f"{b}: {f_mid[b] / 1e9:.3f}" for b in sorted(f_mid)))
    print("# VCTRL law (band scanned): " + ", ".join(f"{v:+.2f} V: {f / 1e9:.3f}" for v, f in sorted(law.items())),
          flush=True)
    bands = selectable(f_mid)
    print(f"# bands the search can select: {bands}", flush=True)
    seq, start = order(bands)
    ends = {"lo": 0.15, "hi": round(vdd - 0.15, 6)}
    plans = {}
    for tag, vw in ends.items():
        pushes = pushes_for(vw, vdd, bands, law, f_mid)
        period = {b: 2.0 / (f_mid[b] * law[vw] / law[round(vdd / 2, 6)]) for b in bands}
        plans[tag] = Plan(c, vw, seq, start, pushes, period, min(bands), max(bands))
        print(f"# VCTRL {vw:.3f} V, per band: VCO code, VCTRL at lock, up, down: " + "; ".join(
            f"{b}: {k}, {v0:.3f}, {u:.3f}, {d:.3f}" for b, (k, v0, u, d) in pushes.items()),
            flush=True)

    def run_end(tag):
        sub = os.path.join(folder, tag)
        os.makedirs(sub, exist_ok=True)
        with open(os.path.join(sub, "plan.json"), "w") as f:
            json.dump(plans[tag].bands, f, indent=0)
        return judge(plans[tag], *run_plan(plans[tag], net, tag, sub))

    with ThreadPoolExecutor(JOBS) as pool:
        results = dict(zip(ends, pool.map(run_end, ends)))
    # a band not locked in the short window: alone, entered from the same band, for 20 ns
    redo = [(tag, r["band"]) for tag in ends for r in results[tag] if not r["relocked"]]

    def run_long(item):
        tag, b = item
        vw = ends[tag]
        before = ([start] + seq)[seq.index(b)]
        p = pushes_for(vw, vdd, bands, law, f_mid)
        plan = Plan(c, vw, [b], before, p, {b: 2.0 / (f_mid[b] * law[vw] / law[round(vdd / 2, 6)])},
                    None, None, relock_wait=RELOCK_LONG)
        name = f"{tag}_relock_b{b}"
        sub = os.path.join(folder, name)
        return item, judge(plan, *run_plan(plan, net, name, sub))[0]["relocked"]

    with ThreadPoolExecutor(JOBS) as pool:
        long_ok = dict(pool.map(run_long, redo))
    flags = []
    for tag, vw in ends.items():
        for r in results[tag]:
            up, dn = r["up"], r["down"]
            m = worst([up[0], dn[0]])
            ok = bool(r["relocked"]) or long_ok[(tag, r["band"])]
            flags.append(ok)
            note = "" if r["relocked"] else (", relocked only in the 20 ns run" if ok else
                                             ", NOT relocked within 20 ns")
            print(f"# band {r['band']} vctrl {vw:.3f}: f0 {r['f0'] / 1e9:.3f} GHz{note}; "
                  f"up {up[0]:.2f} % ({hold_note(up)}), down {dn[0]:.2f} % ({hold_note(dn)})",
                  flush=True)
            for side, fig in (("up", up), ("down", dn)):
                if fig[1] < 5.0 + GUARD:
                    print(f"# band {r['band']} vctrl {vw:.3f}: the {side} push held at "
                          f"{fig[1]:.2f} %, short of 5 % + guard")
            if r["chirp"]:
                s, (e, d_end, drift), halted = r["chirp"]
                held = not halted and abs(drift) < 1.0 and e >= d_end - 1.0
                print(f"# band {r['band']} vctrl {vw:.3f}: chirped {'up' if s > 0 else 'down'}: "
                      + ("the divider stopped by the chirp's end (no edge read)" if halted else
                         f"held to the chirp's end, {'+' if s > 0 else '-'}{d_end:.2f} % (the "
                         f"VCO's reach; the lock edge lies beyond)" if held else
                         f"lock edge {'+' if s > 0 else '-'}{e:.2f} %"))
            hb.emit("margin_pct", m)
    hb.emit("relock_failures", relock_failures(flags))
    cpu = os.times()
    print(f"# cost: {cpu.children_user + cpu.children_system:.0f} s of ngspice CPU, "
          f"{time.time() - t_start:.0f} s of wall time", flush=True)


# ---------------------------------------------------------------- tables for doc/datasheet.md

BAND_LINE = re.compile(r"^# band (\d+) vctrl ([\d.]+): f0 ([\d.]+) GHz([^;]*); up (-?[\d.]+) %.*"
                       r"down (-?[\d.]+) %", re.M)
CHIRP_LINE = re.compile(r"^# band (\d+) vctrl ([\d.]+): chirped (up|down): (.*)$", re.M)
RUN_ORDER = {"tt": 0, "ss": 1, "ff": 2}


def read_logs(folder):
    """Every bench ilfd command log under folder (a `signoff sim` or `signoff run` output, or
    FOLDER/seedN/ of make ilfd-sweep): {(run, seed): parsed log or an error text}."""
    out = {}
    for root, _, files in os.walk(folder):
        if "command.log" not in files or os.path.basename(os.path.dirname(root)) != "ilfd":
            continue
        run = os.path.basename(root)
        text = open(os.path.join(root, "command.log"), errors="replace").read()
        seed = re.search(r"^# seed (\d+):", text, re.M)
        seed = int(seed.group(1)) if seed else -1
        bands = {(int(m[0]), float(m[1])): dict(f0=float(m[2]), note=m[3].strip(", "),
                                                 up=float(m[4]), down=float(m[5]))
                 for m in BAND_LINE.findall(text)}
        rel = re.findall(r"^relock_failures = (\S+)", text, re.M)
        err = re.findall(r"^bench error: (.*)$", text, re.M)
        cost = re.search(r"^# cost: (\d+) s of ngspice CPU, (\d+) s of wall", text, re.M)
        if err or not bands or not rel:
            out[(run, seed)] = "run failed: " + (err[0] if err else "no figures")
            continue
        out[(run, seed)] = dict(bands=bands, relock=int(float(rel[0])),
                                chirps=CHIRP_LINE.findall(text),
                                cpu=int(cost.group(1)) if cost else None,
                                wall=int(cost.group(2)) if cost else None)
    if not out:
        raise MeasureError(f"no ilfd command logs under {folder}")
    return out


def _runs(res):
    return sorted({r for r, _ in res}, key=lambda r: (RUN_ORDER.get(r[:2], 9), r))


def ci_table(folder):
    """One seed: per run and window end, the bands, the least and greatest margin, the relock
    failures, the chirps' edges and the cost."""
    res = read_logs(folder)
    seeds = sorted({s for _, s in res})
    lines = [f"Generated by `python3 benches/ilfd.py table {folder} --ci` (bench ilfd, "
             f"transistors, seed {', '.join(map(str, seeds))}). margin_pct per band: the smaller "
             "side; chirps: the lock edge, or the VCO's reach where the divider still held.", "",
             "| run | VCTRL | bands | margin_pct least (band) | greatest | relock failures | "
             "chirps | ngspice CPU |", "|---|---|---|---|---|---|---|---|"]
    for run in _runs(res):
        for seed in seeds:
            r = res.get((run, seed))
            if not isinstance(r, dict):
                lines.append(f"| {run} | | | {r or 'not run'} | | | | |")
                continue
            for v in sorted({v for _, v in r["bands"]}):
                m = {b: min(x["up"], x["down"]) for (b, vv), x in r["bands"].items() if vv == v}
                lo = min(m, key=m.get)
                ch = "; ".join(f"{b} {d}: " + re.sub(r" \(.*", "", t).replace("held to the "
                               "chirp's end, ", "held to ") for b, vv, d, t in r["chirps"]
                               if float(vv) == v)
                lines.append(f"| {run} | {v} | {min(m)}..{max(m)} ({len(m)}) | {m[lo]:.2f} ({lo}) "
                             f"| {max(m.values()):.2f} | {r['relock']} | {ch} | "
                             f"{r['cpu'] if r['cpu'] is not None else ''} s |")
    return "\n".join(lines) + "\n", any(not isinstance(x, dict) for x in res.values())


def sweep_table(folder):
    """Several seeds: per run and window end, each seed's least margin (band) and relock
    failures; every band under 5 % listed."""
    res = read_logs(folder)
    seeds = sorted({s for _, s in res})
    lines = [f"Generated by `python3 benches/ilfd.py table {folder}` from `make ilfd-sweep` "
             f"(bench ilfd, transistors, seeds {', '.join(map(str, seeds))}). Each cell: the least "
             "margin_pct over the selectable bands at that window end (its band), and the run's "
             "relock failures.", "",
             "| run | VCTRL | " + " | ".join(f"seed {s}" for s in seeds) + " |",
             "|---|---|" + "---|" * len(seeds)]
    under = []
    for run in _runs(res):
        ends = sorted({v for s in seeds if isinstance(res.get((run, s)), dict)
                       for (_, v) in res[(run, s)]["bands"]}) or [None]
        for v in ends:
            cells = []
            for s in seeds:
                r = res.get((run, s))
                if r is None:
                    cells.append("not run")
                elif not isinstance(r, dict):
                    cells.append(r.replace("|", "/")[:90])
                else:
                    m = {b: min(x["up"], x["down"]) for (b, vv), x in r["bands"].items() if vv == v}
                    b = min(m, key=m.get)
                    cells.append(f"{m[b]:.2f} ({b}), relock {r['relock']}")
                    under += [f"{run}, VCTRL {v} V, seed {s}, band {bb}: {x:.2f} %"
                              for bb, x in sorted(m.items()) if x < 5.0]
            lines.append(f"| {run} | {'' if v is None else v} | " + " | ".join(cells) + " |")
    lines += ["", "Bands under 5 %: " + ("; ".join(under) if under else "none") + "."]
    return "\n".join(lines) + "\n", any(not isinstance(x, dict) for x in res.values())


def table_main(args):
    if not args or args[0].startswith("-"):
        raise SystemExit("usage: python3 benches/ilfd.py table FOLDER [--ci] [--datasheet FILE]")
    kind = "ci" if "--ci" in args else "sweep"
    text, failed = (ci_table if kind == "ci" else sweep_table)(args[0])
    begin, end = f"<!-- ilfd-{kind} table begin -->", f"<!-- ilfd-{kind} table end -->"
    if "--datasheet" in args:
        path = args[args.index("--datasheet") + 1]
        doc = open(path).read()
        if begin not in doc or end not in doc:
            raise SystemExit(f"{path} has no {begin} ... {end}")
        a, b = doc.index(begin) + len(begin), doc.index(end)
        open(path, "w").write(doc[:a] + "\n" + text + doc[b:])
    else:
        sys.stdout.write(text)
    if failed:
        raise SystemExit("ilfd table: some runs failed (recorded in the table)")


if __name__ == "__main__":
    if sys.argv[1:2] == ["table"]:
        try:
            table_main(sys.argv[2:])
        except MeasureError as e:
            raise SystemExit(f"ilfd table: {e}")
        sys.exit(0)
    try:
        main()
    except (hb.BenchError, MeasureError, OSError, ValueError) as e:
        hb.fail(str(e))
