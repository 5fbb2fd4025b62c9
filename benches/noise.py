"""Random jitter at 3.6 GHz out: an estimate from simulated sensitivities and device noise.

Cost: 3.3 CPU-minutes and 1.3 minutes of wall time at tt, on bench model's tt parameters.
"""
import math
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import hutil_bench as hb  # noqa: E402
import measure  # noqa: E402


K_B = 1.380649e-23
F_OUT = 3.6e9
F_VCO = 2 * F_OUT
BAND = (1e4, 1e8)                     # integration band of rj
INV = "INVx2_ASAP7_75t_R"


class NoiseError(hb.BenchError):
    """A figure of the estimate that can't be made: the bench must fail."""


# ---------------------------------------------------------------- operating point of the loop
def choose_band(levels, curves, f_vco, vdd):
    """The band that reaches f_vco with VCTRL nearest mid-window (the lower code on a tie):
    curves maps band -> f_vco at each of levels (rising). Returns (band, vctrl, Kvco)."""
    levels = np.asarray(levels, dtype=float)
    best = None
    for band in sorted(curves):
        f = np.asarray(curves[band], dtype=float)
        if f.shape != levels.shape or not np.all(np.diff(f) > 0):
            raise NoiseError(f"band {band}: tuning curve not rising over the levels")
        if not f[0] <= f_vco <= f[-1]:
            continue
        v = float(np.interp(f_vco, f, levels))
        k = min(max(np.searchsorted(levels, v), 1), levels.size - 1)
        kvco = (f[k] - f[k - 1]) / (levels[k] - levels[k - 1])
        if best is None or abs(v - vdd / 2) < abs(best[1] - vdd / 2):
            best = (band, v, kvco)
    if best is None:
        raise NoiseError(f"no band reaches {f_vco / 1e9:.2f} GHz inside the window")
    return best


def trim_table(path=os.path.join(hb.ROOT, "rtl", "hutil_bandtable.sv")):
    """The band-to-trim codes the logic holds after reset (TRIM_RESET, band 31 first)."""
    m = re.search(r"TRIM_RESET\s*=\s*\{(.*)\};", open(path).read())
    if not m:
        raise NoiseError(f"{path}: no TRIM_RESET")
    codes = []
    for rep, val in re.findall(r"(?:\{(\d+)\{)?3'd(\d)", m.group(1)):
        codes += [int(val)] * (int(rep) if rep else 1)
    if len(codes) != 32:
        raise NoiseError(f"{path}: TRIM_RESET holds {len(codes)} codes, not 32")
    return codes[::-1]


# ---------------------------------------------------------------- cell text
def subckt(cell, netlist=None):
    """(ports, element lines) of a cell in the cells' netlist, continuation lines joined."""
    text = open(netlist or hb.env("SIGNOFF_NETLIST")).read().replace("\n+", " ")
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not m:
        raise NoiseError(f"{cell} is not in the cells' netlist")
    lines = [ln.split("$")[0].strip() for ln in m.group(2).splitlines()]
    return m.group(1).split(), [ln for ln in lines if ln and not ln.startswith("*")]


def devices(lines):
    """Transistors of a cell's element lines: (name, d, g, s, b, rest of the line)."""
    return [tuple(ln.split(None, 5)) for ln in lines if ln[0] in "Nn" and len(ln.split()) >= 6]


def group(lines, node, rail):
    """The transistors whose drain and source are node and rail (a starver group)."""
    out = [dv for dv in devices(lines) if {dv[1], dv[3]} == {node, rail}]
    if not out:
        raise NoiseError(f"no transistor between {node} and {rail}")
    return out


def probe_copy(cell, name, extra, netlist=None):
    """The cell's own text as subcircuit `name`, with extra element lines (kick sources on its
    internal nets) before its end: its devices are the cell's, unchanged."""
    ports, lines = subckt(cell, netlist)
    return "\n".join([f".subckt {name} " + " ".join(ports)] + lines + extra + [f".ends {name}", ""])


def instance(name, cell, nets, ports):
    return f"{name} " + " ".join(nets.get(p, p) for p in ports) + f" {cell}"


def top_links(top=os.path.join(hb.ROOT, "spice", "hutil_top.sp"), netlist=None):
    """Ports of hutil_vco that hutil_top wires to a port of hutil_bias: {vco port: bias port}."""
    text = open(top).read().replace("\n+", " ")
    inst = {}
    for ln in text.splitlines():
        f = ln.split()
        if f and f[0][0] in "Xx" and f[-1] in ("hutil_vco", "hutil_bias"):
            inst[f[-1]] = f[1:-1]
    if set(inst) != {"hutil_vco", "hutil_bias"}:
        raise NoiseError("hutil_top has no hutil_vco or no hutil_bias instance")
    vports, bports = subckt("hutil_vco", netlist)[0], subckt("hutil_bias", netlist)[0]
    if len(inst["hutil_vco"]) != len(vports) or len(inst["hutil_bias"]) != len(bports):
        raise NoiseError("hutil_top's instances do not match the cells' ports")
    bias_net = dict(zip(inst["hutil_bias"], bports))
    return {vp: bias_net[n] for vp, n in zip(vports, inst["hutil_vco"])
            if n in bias_net and vp not in ("vdd", "vss", "en")}


# ---------------------------------------------------------------- the ISF run
RING_GROUPS = (("p1", "vdd"), ("q1", "vss"))   # one stage's starvers: pull-up, pull-down
RING_STAGES = 3
LINES = ("vbp", "vbn")                # the starvers' gate lines (ports of both rings)
ISF_STEPS = 120                       # time steps a VCO period
KICK_Q = 0.2e-15                      # about 2.5% of a ring node's charge swing
KICK_W = 3e-12
VCO_PHASES = 10                       # kicks a starver group of the oscillator
DIV_PHASES = 5                        # and of the divider
VCO_GAP = 4                           # VCO periods from kick to kick
DIV_GAP = 3                           # OUT2 periods from kick to kick
LINE_PEAK = 2e-6                      # gate-line pulses: triangles 4 VCO periods wide, 2 of each
LINE_WIDTH, LINE_GAP, LINE_PULSES = 4, 10, 2
T_START = 2.5e-9                      # from uic: rings settled and the divider locked (from the
                                      # operating point the period still drifts here)
RESID_MAX = 20e-15                    # the kick reading's fit: a worse one is not judged
LINE_FIT_MAX = 0.05
ISF_SECTIONS = ("vco", "line", "div")   # one run each, side by side


def isf_plan(period, section):
    """Kick times of one section of the ISF, its run settled from T_START on: the oscillator's
    starvers ("vco"), the gate lines ("line") or the divider's starvers ("div").
    Returns ([(t, width, target, group)], stop time)."""
    plan, t, t2 = [], T_START, 2 * period
    if section == "vco":
        for i in range(VCO_PHASES * len(RING_GROUPS)):
            k = i // len(RING_GROUPS)
            plan.append((t + (k / VCO_PHASES) * period, KICK_W, "vco",
                         RING_GROUPS[i % len(RING_GROUPS)]))
            t += VCO_GAP * period
    elif section == "line":
        t += 2 * period
        for i in range(LINE_PULSES * len(LINES)):
            plan.append((t + LINE_WIDTH * period / 2 + (i / 7) * period, LINE_WIDTH * period,
                         "line", LINES[i % len(LINES)]))
            t += LINE_GAP * period
    elif section == "div":
        t += 2 * t2                   # clean OUT2 edges before the first kick
        for i in range(DIV_PHASES * len(RING_GROUPS)):
            k = i // len(RING_GROUPS)
            plan.append((t + (k / DIV_PHASES) * t2, KICK_W, "div",
                         RING_GROUPS[i % len(RING_GROUPS)]))
            t += DIV_GAP * t2
    else:
        raise NoiseError(f"no ISF section {section!r}")
    return plan, t + 2 * t2


def triangle(t, width, area):
    peak = 2 * area / width
    return [(t - width / 2, 0.0), (t, peak), (t + width / 2, 0.0)]


def pwl(points):
    return "pwl(0 0 " + " ".join(f"{t:.7e} {v:.7e}" for t, v in points) + ")"


def kick_lines(plan, who):
    """Current sources inside a ring's probe copy: one a starver group, into its drain node from
    the rail (pull-up) or out of it (pull-down), as the group's own noise current flows."""
    out = []
    for node, rail in RING_GROUPS:
        pts = []
        for t, w, target, grp in plan:
            if target == who and grp == (node, rail):
                pts += triangle(t, w, KICK_Q)
        a, b = (rail, node) if rail == "vdd" else (node, rail)
        out.append(f"ikick_{node} {a} {b} {pwl(pts) if pts else 0}")
    return out


def isf_deck(c, band, vctrl, period, links, section):
    """hutil_vco (a probe copy with kick sources) on band at vctrl, its out injecting a probe
    copy of hutil_ilfd, whose out drives hutil_outbuf and the clock-tree load; hutil_bias where
    hutil_top wires it to the oscillator. Controls through kit inverters; uic, en rising; one
    section's kicks (the deck isf_SECTION, its waveforms isf_SECTION.dat)."""
    import vco
    plan, t_stop = isf_plan(period, section)
    step = round(period / ISF_STEPS, 15)
    vports = subckt("hutil_vco")[0]
    dports = subckt("hutil_ilfd")[0]
    bits = {f"b{k}": (band >> k) & 1 for k in range(5)}
    d = [f"* ISF kicks ({section}): hutil_vco band {band} at {vctrl:.4f} V, hutil_ilfd locked, "
         f"corner {c['name']}",
         hb.includes(), vco.kit_driver(INV),
         probe_copy("hutil_vco", "hutil_vco_kick", kick_lines(plan, "vco")),
         probe_copy("hutil_ilfd", "hutil_ilfd_kick", kick_lines(plan, "div")),
         "vvco vddv 0 {vdd}", "vrest vdd 0 {vdd}",
         "ven ein 0 pwl(0 {vdd} 50p {vdd} 65p 0)", f"xen ein vdd 0 en {INV}"]
    for k, b in bits.items():
        d += [f"vbi_{k} bi_{k} 0 {0 if b else '{vdd}'}", f"xbi_{k} bi_{k} vdd 0 {k} {INV}"]
    nets = {"vdd": "vddv", "vss": "0", "out": "vco"}
    if links:
        d.append(instance("Xbias", "hutil_bias", {"vss": "0"}, subckt("hutil_bias")[0]))
        d += [f"cwl_{p} {b} 0 {{cwire}}" for p, b in links.items()]
        nets.update(links)
    d += [f"vc vctrl 0 {vctrl:.5f}",
          instance("Xvco", "hutil_vco_kick", nets, vports),
          instance("Xdiv", "hutil_ilfd_kick", {"vss": "0", "inj": "vco", "out": "out2"}, dports),
          "Xob vdd 0 out2 clk hutil_outbuf",
          "cl1 clk 0 50f", "rl clk root 50", "cl2 root 0 50f", "cl3 root 0 10f",
          "cwbp vbp 0 {cwire}", "cwbn vbn 0 {cwire}", "cwv vco 0 {cwire}", "cwo out2 0 {cwire}"]
    for line in LINES:
        pts = []
        for t, w, target, grp in plan:
            if target == "line" and grp == line:
                pts += triangle(t, w, LINE_PEAK * w / 2)
        d.append(f"iline_{line} 0 {line} {pwl(pts) if pts else 0}")
    probes = ["vco", "out2"] + list(LINES) + [f"x{r}.{n}" for r in ("vco", "div")
                                               for n in ("n1",) + tuple(g[0] for g in RING_GROUPS)]
    d += [".options method=trap rshunt=1e10", ".control",
          "save " + " ".join(probes),
          f"tran {step:.3e} {t_stop:.6e} 0 {step:.3e} uic",
          f"wrdata isf_{section}.dat " + " ".join(f"v({p})" for p in probes),
          hb.end_marker().strip(), ".endc", ".end", ""]
    return "\n".join(d), plan, probes


def read_shifts(edges, events, guard):
    """Timing shift of an edge train at each event, by least squares over the edges outside the
    events: t_n = a + n T + c n^2 + d (-1)^n + sum of the shifts of the events before edge n. events are
    (start, end) of each disturbance; the edges from start to end + guard are left out.
    Returns (shifts, T, residual rms)."""
    e = np.asarray(edges, dtype=float)
    ev = np.asarray(events, dtype=float).reshape(-1, 2)
    if e.ndim != 1 or e.size < 4 or np.any(np.diff(e) <= 0) or not np.all(np.isfinite(e)):
        raise NoiseError("edge times must be rising and finite")
    if ev.size == 0 or np.any(np.diff(ev[:, 0]) <= 0) or np.any(ev[:, 1] < ev[:, 0]):
        raise NoiseError("events must be in time order")
    n = np.arange(e.size, dtype=float)
    keep = np.ones(e.size, bool)
    for a, b in ev:
        keep &= ~((e >= a) & (e <= b + guard))
    x = (n - n.mean()) / max(np.ptp(n), 1)
    # the divider loads alternate VCO cycles differently: a period-two term
    cols = [np.ones_like(n), n, x ** 2, (-1.0) ** n] + [(e > b).astype(float) for a, b in ev]
    a = np.vstack(cols).T[keep]
    before = np.searchsorted(e[keep], ev[:, 0])
    after = np.searchsorted(e[keep], ev[:, 1] + guard)
    if before[0] < 3 or np.any(after[:-1] >= before[1:]) or after[-1] >= keep.sum():
        raise NoiseError("an event has no clean edge before or after it")
    sol, *_ = np.linalg.lstsq(a, e[keep], rcond=None)
    res = e[keep] - a @ sol
    return sol[4:], sol[1], float(np.sqrt(np.mean(res ** 2)))


def read_decays(edges, kicks, guard, taus=None):
    """Shifts of a locked edge train after each kick, each decaying as exp(-(t - kick)/tau):
    t_m = a + m T + c m^2 + sum_k A_k exp(-(t_m - t_k)/tau) over the kicks before edge m (edges
    within guard after a kick left out); tau from a grid (guard/2 .. 5 ns: a decay faster than
    that is read as guard/2, which overstates the divider's noise) by least residual.
    Returns (A, tau)."""
    taus = np.geomspace(guard / 2, 5e-9, 80) if taus is None else taus
    e = np.asarray(edges, dtype=float)
    k = np.asarray(kicks, dtype=float)
    if e.ndim != 1 or e.size < 4 or np.any(np.diff(e) <= 0) or k.size == 0:
        raise NoiseError("edge times must be rising and there must be kicks")
    m = np.arange(e.size, dtype=float)
    keep = np.ones(e.size, bool)
    for t in k:
        keep &= ~((e >= t) & (e <= t + guard))
    x = (m - m.mean()) / max(np.ptp(m), 1)
    best = None
    for tau in taus:
        cols = [np.ones_like(m), m, x ** 2]
        cols += [np.where(e > t, np.exp(-np.clip(e - t, 0, None) / tau), 0.0) for t in k]
        a = np.vstack(cols).T[keep]
        sol, *_ = np.linalg.lstsq(a, e[keep], rcond=None)
        r = float(np.sum((e[keep] - a @ sol) ** 2))
        if best is None or r < best[0]:
            best = (r, sol[3:], tau)
    return best[1], best[2]


def cycle_stats(phases, values):
    """Mean and rms over one cycle of a function sampled at phases in [0, 1), by the periodic
    trapezoid rule. Returns (dc, rms)."""
    x = np.asarray(phases, dtype=float) % 1.0
    y = np.asarray(values, dtype=float)
    if x.size < 4 or x.size != y.size or not np.all(np.isfinite(y)):
        raise NoiseError("too few or garbled samples over the cycle")
    o = np.argsort(x)
    x, y = np.append(x[o], x[o][0] + 1), np.append(y[o], y[o][0])
    dc = np.trapezoid(y, x)
    ms = np.trapezoid(y ** 2, x)
    return float(dc), float(np.sqrt(ms))


def phase_of(t, edges):
    """Phase (0..1) of time t within the edge train's cycle: from the last edge before it."""
    e = np.asarray(edges)
    i = np.searchsorted(e, t) - 1
    if i < 0 or i + 1 >= e.size:
        raise NoiseError("a kick outside the edge train")
    return (t - e[i]) / (e[i + 1] - e[i])


def isf_figures(runs, vdd, period):
    """From the ISF runs (runs: section -> (t, waveforms by probe, plan)): each starver group's
    sensitivity over the cycle (s/C against phase), the gate lines' frequency sensitivity (rate of
    timing drift per volt), the divider's kicks' shifts and their decay, and the starvers' bias in
    the cycle (over the settled part of all runs)."""
    half = vdd / 2
    for sec in ISF_SECTIONS:
        if sec not in runs:
            raise NoiseError(f"no ISF run of section {sec}")
        if not runs[sec][2] or any(p[2] != sec for p in runs[sec][2]):
            raise NoiseError(f"the ISF run of section {sec} carries other kicks or none")
    out = {"groups": {}}
    resid = []
    for sec in ("vco", "line"):
        t, w, ev = runs[sec]
        vco = measure.crossings(t, w["vco"], half, "rise")
        vco = vco[vco > T_START - 4 * period]
        span = [(p[0] - p[1] / 2, p[0] + p[1] / 2) for p in ev]
        shifts, t_vco, r = read_shifts(vco, span, 1.3 * period)
        resid.append(r)
        if sec == "vco":
            out["period"] = t_vco
            for grp in RING_GROUPS:
                sel = [k for k, p in enumerate(ev) if p[3] == grp]
                out["groups"][("vco", grp[0])] = (np.array([phase_of(ev[k][0], vco) for k in sel]),
                                                  shifts[sel] / KICK_Q)
            continue
        # gate lines: each pulse's shift against the integrals of both lines' excursions
        rows, rhs = [], []
        for k, p in enumerate(ev):
            a, b = p[0] - p[1] / 2, p[0] + p[1] / 2 + 3 * period
            i0, i1 = np.searchsorted(vco, a) - 1, np.searchsorted(vco, b)
            w0, w1, base0 = vco[i0], vco[i1], vco[i0 - 3]
            row = []
            for line in LINES:
                s = (t >= w0) & (t <= w1)
                s0 = (t >= base0) & (t <= w0)
                base = np.trapezoid(w[line][s0], t[s0]) / (t[s0][-1] - t[s0][0])
                row.append(np.trapezoid(w[line][s] - base, t[s]))
            rows.append(row)
            rhs.append(shifts[k])
        sens, *_ = np.linalg.lstsq(np.array(rows), np.array(rhs), rcond=None)
        out["line_sens"] = dict(zip(LINES, sens))
        out["line_fit"] = float(np.max(np.abs(np.array(rows) @ sens - rhs)) / np.max(np.abs(rhs)))
    out["resid"] = max(resid)
    if out["resid"] > RESID_MAX or out["line_fit"] > LINE_FIT_MAX:
        raise NoiseError(f"the kicks' reading does not fit: residual {out['resid'] * 1e15:.1f} fs, "
                         f"gate lines {100 * out['line_fit']:.1f}% (oscillator not settled at "
                         f"{T_START} s?)")
    # divider: out2 edges of its settled run
    t, w, kicks = runs["div"]
    div = measure.crossings(t, w["out2"], half, "rise")
    div = div[div > T_START]
    amp, tau = read_decays(div, [p[0] for p in kicks], 1.2 * 2 * period)
    for grp in RING_GROUPS:
        sel = [k for k, p in enumerate(kicks) if p[3] == grp]
        out["groups"][("div", grp[0])] = (np.array([phase_of(kicks[k][0], div) for k in sel]),
                                          amp[sel] / KICK_Q)
    out["div_tau"] = tau
    # bias of each kicked group in the cycle: drain at its ring node's mid-swing, gate lines' mean
    pool = {}
    for sec in ISF_SECTIONS:
        t, w, _ = runs[sec]
        settled = t > T_START
        for line in LINES:
            pool.setdefault(line, []).append(w[line][settled])
        for ring in ("vco", "div"):
            n1 = w[f"x{ring}.n1"]
            for (node, rail), edge in zip(RING_GROUPS, ("rise", "fall")):
                tc = measure.crossings(t[settled], n1[settled], half, edge)
                pool.setdefault((ring, node), []).append(np.interp(tc, t, w[f"x{ring}.{node}"]))
    out["bias"] = {k: float(np.mean(np.concatenate(v))) for k, v in pool.items()}
    return out


# ---------------------------------------------------------------- .noise decks
NOISE_SWEEP = "dec 10 1e3 1e10"
L_HOLD = 100                          # henry: holds a node's DC level, open at the sweep's frequencies


def noise_lines(outputs):
    """Control lines: one .noise each (output node, input source, file); each file gets frequency,
    output noise (V/rtHz) and input-referred noise. The k-th analysis's spectra are plot noise(2k-1)."""
    out = []
    for k, (node, src, name) in enumerate(outputs):
        out += [f"noise v({node}) {src} {NOISE_SWEEP}", f"setplot noise{2 * k + 1}",
                f"wrdata {name}.dat onoise_spectrum inoise_spectrum"]
    return out


def held(tag, node, level):
    """A node held at its DC level through an inductor, with a unit AC current input on it."""
    return [f"l_{tag} {node} {node}_dc {L_HOLD}", f"v_{tag} {node}_dc 0 {level:.5f}",
            f"i_{tag} 0 {node} dc 0 ac 1"]


def lines_deck(c, band, vctrl, links):
    """hutil_vco and hutil_ilfd (plain cells) at their operating point on band at vctrl, with
    hutil_bias where hutil_top wires it to the oscillator: .noise of each gate line and of their
    sum (so their cross-spectrum), the rings sitting at their metastable point."""
    import vco
    vports, dports = subckt("hutil_vco")[0], subckt("hutil_ilfd")[0]
    d = [f"* gate-line noise: hutil_vco band {band} at {vctrl:.4f} V, corner {c['name']}",
         hb.includes(), vco.kit_driver(INV), "vvco vddv 0 {vdd}", "vrest vdd 0 {vdd}",
         f"vei ein 0 0", f"xen ein vdd 0 en {INV}"]
    for k in range(5):
        b = (band >> k) & 1
        d += [f"vbi_{k} bi_{k} 0 {0 if b else '{vdd}'}", f"xbi_{k} bi_{k} vdd 0 b{k} {INV}"]
    nets = {"vdd": "vddv", "vss": "0", "out": "vco"}
    if links:
        d.append(instance("Xbias", "hutil_bias", {"vss": "0"}, subckt("hutil_bias")[0]))
        d += [f"cwl_{p} {b} 0 {{cwire}}" for p, b in links.items()]
        nets.update(links)
    d += [f"vc vctrl 0 dc {vctrl:.5f} ac 1", instance("Xvco", "hutil_vco", nets, vports),
          instance("Xdiv", "hutil_ilfd", {"vss": "0", "inj": "vco", "out": "out2"}, dports),
          "cwbp vbp 0 {cwire}", "cwbn vbn 0 {cwire}", "cwv vco 0 {cwire}",
          f"esum lsum 0 poly(2) {LINES[0]} 0 {LINES[1]} 0 0 1 1",
          ".options rshunt=1e10", ".control"]
    d += noise_lines([(LINES[0], "vc", "line_p"), (LINES[1], "vc", "line_n"),
                      ("lsum", "vc", "line_sum")])
    d += [hb.end_marker().strip(), ".endc", ".end", ""]
    return "\n".join(d)


def group_copy(tag, cell, node, rail, bias, vdd):
    """One starver group of a cell on its own: gates and rails at their levels, the drain held at
    its mid-swing level through an inductor with a unit AC current on it (so the input-referred
    noise is the group's drain current noise)."""
    _, lines = subckt(cell)
    out, nets = [], {}
    for name, dn, g, s, b, rest in group(lines, node, rail):
        for n in (dn, g, s, b):
            nets.setdefault(n, f"{tag}_{n}")
        out.append(f"{name}_{tag} {nets[dn]} {nets[g]} {nets[s]} {nets[b]} {rest}")
    for n, net in nets.items():
        if n == node:
            out += held(tag, net, bias[node])
        else:
            level = vdd if n == "vdd" else 0.0 if n == "vss" else bias[n]
            out.append(f"v_{tag}_{n} {net} 0 {level:.5f}")
    return out, nets[node]


def devices_deck(c, bias):
    """Each kicked starver group of both rings on its own at its bias in the cycle: .noise of
    its drain current."""
    d = [f"* starver groups' current noise at their bias in the cycle, corner {c['name']}",
         hb.includes()]
    outs = []
    for ring, cell in (("vco", "hutil_vco"), ("div", "hutil_ilfd")):
        for node, rail in RING_GROUPS:
            b = {n: bias[n] for n in LINES}
            b[node] = bias[(ring, node)]
            tag = f"{ring}_{node}"
            lines, drain = group_copy(tag, cell, node, rail, b, c["vdd"])
            d += lines
            outs.append((drain, f"i_{tag}", f"dev_{tag}"))
    d += [".options rshunt=1e10", ".control"] + noise_lines(outs)
    d += [hb.end_marker().strip(), ".endc", ".end", ""]
    return "\n".join(d)


PUMP_STATES = {"both": (1, 1), "up": (1, 0), "dn": (0, 1), "off": (0, 0)}
# The states run as decks. UP alone has no operating point of its own: its balance, starved of
# DN at the dummy node, drives UP's gate to its rail, where in lock it holds its last value
# through the short interval. Its noise is that of both sources less DN's (up_alone).
PUMP_DECKS = ("both", "dn", "off")


def up_alone(s_both, s_dn):
    """UP's current noise alone (A^2/Hz) from both sources' and DN's: their difference, not
    below zero (the two sources' noise adds: they are separate devices)."""
    s_both, s_dn = np.asarray(s_both, dtype=float), np.asarray(s_dn, dtype=float)
    if s_both.shape != s_dn.shape or not (np.all(np.isfinite(s_both)) and np.all(np.isfinite(s_dn))):
        raise NoiseError("the pump's noise spectra are missing or unequal")
    return np.maximum(s_both - s_dn, 0.0)


def static_pins(levels):
    """Static pins, each from a kit inverter (its CDL cell: the extracted one's milliohm networks
    made every operating point of this deck take 15 s) fed with the complement."""
    out = []
    for pin, lv in levels.items():
        out += [f"vs_{pin} si_{pin} 0 {'0' if lv else '{vdd}'}", f"xs_{pin} si_{pin} vdd 0 {pin} {INV}"]
    return out


def last_stage(cell, net, tag, out_net):
    """The transistors of a cell that drive one of its ports (its last stage), copied with the
    port on out_net and their gates at 0 V (the pull-up on: the output's rising edge)."""
    _, lines = subckt(cell)
    devs = [dv for dv in devices(lines) if net in (dv[1], dv[3])]
    if not devs:
        raise NoiseError(f"{cell}: nothing drives {net}")
    ren = {net: out_net, "vdd": "vdd", "vss": "0"}
    out = []
    for name, dn, g, s, b, rest in devs:
        gate = ren.get(g, f"{tag}_g")
        out.append(f"{name}_{tag} {ren.get(dn, dn)} {gate} {ren.get(s, s)} {ren.get(b, b)} {rest}")
    out.append(f"v_{tag}_g {tag}_g 0 0")
    return out


def bias_deck(c):
    """hutil_bias alone, enabled: its ports' operating point, the quiet deck's nodesets (without
    them each operating point goes through seconds of gmin and source stepping)."""
    import vco
    ports = subckt("hutil_bias")[0]
    lines = [p for p in ports if p not in ("vdd", "vss", "en")]
    d = [f"* hutil_bias operating point, corner {c['name']}", hb.includes(), vco.kit_driver(INV),
         "vdd vdd 0 {vdd}"] + static_pins({"en": 1})
    d += [instance("Xbias", "hutil_bias", {"vss": "0"}, ports), ".options rshunt=1e10", ".control",
          "op", "wrdata bias_op.dat " + " ".join(f"v({p})" for p in lines),
          hb.end_marker().strip(), ".endc", ".end", ""]
    return "\n".join(d), lines


def quiet_deck(c, vctrl, trim, cal, bias_levels, states, mmd=False):
    """hutil_cp on hutil_bias in its four states (both sources on, UP alone, DN alone, off), its
    output held at vctrl: .noise of each output current; and the last stages of hutil_pfd (up,
    dn) into a charge pump ("load") and of hutil_mmd (out) into hutil_pfd's fb and a kit
    inverter (mmd), each at mid-swing with its pull-up on: .noise of the output voltage; the
    states asked only, since one deck holding all of them is slow to its operating points.
    bias_levels: hutil_bias's port voltages (nodesets)."""
    import vco
    bports, cports, pports = (subckt(x)[0] for x in ("hutil_bias", "hutil_cp", "hutil_pfd"))
    d = [f"* charge pump and edge noise ({' '.join(states)}), corner {c['name']}", hb.includes(),
         vco.kit_driver("INVx1_ASAP7_75t_R"), vco.kit_driver(INV), "vdd vdd 0 {vdd}"]
    trims = {f"trim{k}": (trim >> k) & 1 for k in range(3)}
    outs = []
    for st, (up, dn) in [(k, v) for k, v in list(PUMP_STATES.items()) + [("load", (0, 0))]
                         if k in states]:
        pins = {"en": 1, "hold": 0, "fast": 0, **trims, "up": up, "upb": 1 - up, "dn": dn,
                "dnb": 1 - dn, "calen": 0, **{f"cal{k}": (cal >> k) & 1 for k in range(6)}}
        if st == "load":
            pins = {k: v for k, v in pins.items() if k not in ("up", "dn")}
        nets = {p: f"{p}_{st}" for p in cports + bports if p not in ("vdd", "vss")}
        nets.update(vdd="vdd", vss="0")
        d += static_pins({nets[p]: v for p, v in pins.items()})
        d.append(instance(f"Xbias_{st}", "hutil_bias", {**nets, "vss": "0"}, bports))
        d.append(".nodeset " + " ".join(f"v({nets[p]})={v:.4f}" for p, v in bias_levels.items()))
        d.append(instance(f"Xcp_{st}", "hutil_cp", nets, cports))
        if st == "load":
            d.append(f"v_out_load out_load 0 {vctrl:.5f}")
            for side in ("up", "dn"):
                d += last_stage("hutil_pfd", side, f"pfd_{side}", nets[side])
                d += held(f"pfd_{side}", nets[side], c["vdd"] / 2)
                outs.append((nets[side], f"i_pfd_{side}", f"edge_pfd_{side}"))
        else:
            d += held(f"cp_{st}", nets["out"], vctrl)
            outs.append((nets["out"], f"i_cp_{st}", f"pump_{st}"))
    # the MMD's out on the PFD's fb input and the logic's kit inverter
    if not mmd:
        return "\n".join(d + [".options rshunt=1e10", ".control"] + noise_lines(outs) +
                         [hb.end_marker().strip(), ".endc", ".end", ""])
    pn = {p: f"{p}_pl" for p in pports}
    pn.update(vdd="vdd", vss="0", fb="fb_mmd")
    d += static_pins({"ref_pl": 0, "rst_n_pl": 1})
    d += [instance("Xpfd_load", "hutil_pfd", pn, pports), "xl_mmd fb_mmd vdd 0 fbl INVx1_ASAP7_75t_R"]
    d += last_stage("hutil_mmd", "out", "mmd", "fb_mmd") + held("mmd", "fb_mmd", c["vdd"] / 2)
    outs.append(("fb_mmd", "i_mmd", "edge_mmd"))
    d += [".options rshunt=1e10", ".control"] + noise_lines(outs)
    d += [hb.end_marker().strip(), ".endc", ".end", ""]
    return "\n".join(d)


def read_noise(path):
    """(f, output noise V/rtHz, input-referred noise) from a noise_lines() file."""
    if not os.path.isfile(path):
        raise NoiseError(f"missing {path}")
    try:
        a = np.loadtxt(path, ndmin=2)
    except ValueError as e:
        raise NoiseError(f"{path}: {e}")
    if a.shape[1] != 4 or a.shape[0] < 20 or not np.all(np.isfinite(a)):
        raise NoiseError(f"{path}: garbled noise spectrum")
    if np.any(np.abs(a[:, 0] - a[:, 2]) > 1e-6 * a[:, 0]) or np.any(np.diff(a[:, 0]) <= 0):
        raise NoiseError(f"{path}: frequencies disagree or do not rise")
    return a[:, 0], a[:, 1], a[:, 3]


# ---------------------------------------------------------------- the loop
def filter_response(f, r1, c1, c2, r3, c3):
    """The filter's nodes (in, n1, vctrl) at each frequency: Z (vctrl per amp into in) and the
    transfer from a voltage in series with R1 and with R3 to vctrl."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    z, t1, t3 = [], [], []
    for sk in s:
        y = np.array([[sk * c2 + 1 / r1 + 1 / r3, -1 / r1, -1 / r3],
                      [-1 / r1, 1 / r1 + sk * c1, 0],
                      [-1 / r3, 0, 1 / r3 + sk * c3]])
        v = np.linalg.solve(y, np.array([[1, 1 / r1, 1 / r3], [0, -1 / r1, 0], [0, 0, -1 / r3]]))
        z.append(v[2, 0])
        t1.append(v[2, 1])
        t3.append(v[2, 2])
    return np.array(z), np.array(t1), np.array(t3)


def loop_shapes(f, icp, kvco_f, f_ref, r1, c1, c2, r3, c3):
    """Closed-loop transfers at f: H = G/(1+G) (reference side, in time), 1 - H (oscillator side),
    with G = Icp Z(s) (Kvco/f_vco) f_ref / s; and the filter's Z and resistor transfers."""
    z, t1, t3 = filter_response(f, r1, c1, c2, r3, c3)
    s = 2j * np.pi * np.asarray(f, dtype=float)
    g = icp * z * kvco_f * f_ref / s
    h = g / (1 + g)
    return h, 1 - h, z, t1, t3


def shaped(f, src, loop):
    """Each source's time-noise PSD at the output (s^2/Hz) after the loop. src: name -> (side,
    open-loop PSD) with side "ref" (time at the PFD), "vco" (time at the oscillator) or "vctrl"
    (V^2/Hz at VCTRL); loop: (h, 1 - h, kvco_f)."""
    h, e, kvco_f = loop
    w = 2 * np.pi * np.asarray(f, dtype=float)
    out = {}
    for name, (side, psd) in src.items():
        if side == "ref":
            out[name] = np.abs(h) ** 2 * psd
        elif side == "vco":
            out[name] = np.abs(e) ** 2 * psd
        elif side == "vctrl":
            out[name] = np.abs(e) ** 2 * (kvco_f / w) ** 2 * psd
        else:
            raise NoiseError(f"source {name}: unknown side {side!r}")
    return out


def integrate(f, psd, lo=BAND[0], hi=BAND[1]):
    """Integral of a PSD over lo..hi, trapezoid in log f on the PSD interpolated in log-log."""
    f = np.asarray(f, dtype=float)
    p = np.asarray(psd, dtype=float)
    if f.ndim != 1 or f.shape != p.shape or f.size < 2 or np.any(np.diff(f) <= 0):
        raise NoiseError("a spectrum needs rising frequencies and one value each")
    if not np.all(np.isfinite(p)) or np.any(p < 0):
        raise NoiseError("a spectrum has negative or non-finite values")
    if f[0] > lo * (1 + 1e-9) or f[-1] < hi * (1 - 1e-9):
        raise NoiseError(f"spectrum {f[0]:.3g}..{f[-1]:.3g} Hz does not cover {lo:.3g}..{hi:.3g} Hz")
    u = np.linspace(np.log(lo), np.log(hi), 4001)
    lp = np.interp(u, np.log(f), np.log(np.maximum(p, 1e-300)))
    return float(np.trapezoid(np.exp(lp + u), u))


def jitter_from_dbc(f, l_dbc, f_carrier, lo=BAND[0], hi=BAND[1]):
    """rms jitter (s) of a carrier whose single-sideband phase noise is l_dbc (dBc/Hz) at f."""
    return math.sqrt(2 * integrate(f, 10 ** (np.asarray(l_dbc) / 10), lo, hi)) / (2 * math.pi * f_carrier)


def dbc(psd_time, f_carrier):
    """Single-sideband phase noise (dBc/Hz) of a carrier from its time-noise PSD (s^2/Hz)."""
    return 10 * np.log10(np.maximum((2 * np.pi * f_carrier) ** 2 * np.asarray(psd_time) / 2, 1e-300))


def folded(f, psd, f_ref):
    """A per-edge time noise sampled once a REF cycle: the PSD below f_ref/2 as it is, and all
    above f_ref/2 folded into 0..f_ref/2 as white."""
    f = np.asarray(f, dtype=float)
    p = np.asarray(psd, dtype=float)
    above = f >= f_ref / 2
    tail = float(np.trapezoid(p[above], f[above])) if np.count_nonzero(above) > 1 else 0.0
    return p + 2 * tail / f_ref


# ---------------------------------------------------------------- the modulator's quantisation
QJ_SETTLE, QJ_STOP = 8e-6, 24e-6      # noiseless model run: judged from 8 us to 24 us
N_INT, FRAC = 14, 26214               # N = 14.4 (3.6 GHz)


def band_rms(x, fs, lo=BAND[0], hi=BAND[1]):
    """rms of a uniformly sampled sequence inside lo..hi (its straight-line trend removed)."""
    x = np.asarray(x, dtype=float)
    if x.size < 16 or not np.all(np.isfinite(x)):
        raise NoiseError("too few or garbled samples")
    n = np.arange(x.size)
    x = x - np.polyval(np.polyfit(n, x, 1), n)
    spec = np.fft.rfft(x)
    fk = np.fft.rfftfreq(x.size, 1 / fs)
    spec[(fk < lo) | (fk > hi)] = 0
    return float(np.sqrt(np.mean(np.fft.irfft(spec, x.size) ** 2)))


def quantisation(params_file, band, trim, vctrl, folder):
    """The C++ model's noiseless run at N = 14.4 from the lock's VCTRL: OUT2's time error in
    10 kHz..100 MHz (qj), and the pump's mean on-times a REF cycle (UP alone, DN alone)."""
    import model
    case = os.path.join(folder, "qj.case")
    with open(case, "w") as fc:
        for k, v in (("band", band), ("trim", trim), ("vpre", vctrl), ("phi0", 0), ("n_int", N_INT),
                     ("frac", FRAC), ("t_mmd", 1e-9), ("t_pfd", 2.5e-9), ("t_ref", 2e-9),
                     ("t_stop", QJ_STOP)):
            fc.write(f"{k} {v:.15g}\n")
    trace = os.path.join(folder, "qj.trace")
    r = subprocess.run([model.MODEL_BIN, params_file, "settle", case, trace], capture_output=True,
                       text=True)
    if r.returncode != 0:
        raise NoiseError(f"the model's noiseless run stopped: {r.stderr.strip()}")
    ref, fb, out2 = model.read_trace(trace)
    return quantisation_figures(ref, fb, out2)


def quantisation_figures(ref, fb, out2, t_from=QJ_SETTLE):
    n = N_INT + FRAC / 65536
    o = out2[out2 > t_from]
    if o.size < 1000:
        raise NoiseError("the noiseless run has too few OUT2 edges")
    f_out = (o.size - 1) / (o[-1] - o[0])
    f_ref = (ref.size - 1) / (ref[-1] - ref[0])
    if abs(f_out - n * f_ref) > 1e6:
        raise NoiseError(f"the noiseless run is not locked: {f_out / 1e9:.6f} GHz")
    qj = band_rms(o - np.arange(o.size) / f_out, f_out)
    tr, err = measure.phase_errors(ref[ref > t_from], fb[fb > t_from - 2e-9])
    return qj, float(np.mean(np.clip(err, 0, None))), float(np.mean(np.clip(-err, 0, None))), f_ref


# ---------------------------------------------------------------- the estimate
def rising_slew(t, v, vdd):
    """Median 20-80% slew (V/s) of v's rising edges."""
    a = measure.crossings(t, v, 0.2 * vdd, "rise")
    b = measure.crossings(t, v, 0.8 * vdd, "rise")
    k = np.searchsorted(b, a)
    ok = k < b.size
    if np.count_nonzero(ok) == 0:
        raise NoiseError("no rising edge to read a slew from")
    return float(0.6 * vdd / np.median(b[k[ok]] - a[ok]))


def ring_rate(stats, s_i):
    """Timing-rate PSD (1/Hz) of one starver group from its sensitivity (dc, rms in s/C) and
    drain current noise S_i (A^2/Hz over the sweep): the low-frequency noise through the
    sensitivity's mean, the white part at the top of the sweep through the rest of its power."""
    dc, rms = stats
    return dc ** 2 * s_i + max(rms ** 2 - dc ** 2, 0.0) * s_i[-1]


def estimate(c, params_file, folder=None):
    """The estimate at this corner on bench model's parameter file. Returns (figures, spectra):
    figures as (name, value) pairs, spectra a dict of the output's time-noise PSD by source."""
    import model
    from concurrent.futures import ThreadPoolExecutor
    folder = folder or hb.run_dir()
    p = model.read_params(params_file)
    vdd, f_ref = c["vdd"], float(p["f_ref"][0])
    band, vctrl, kvco = choose_band(p["vco_v"], {b: p[f"vco_band_{b}"] for b in range(32)},
                                    F_VCO, vdd)
    trim = trim_table()[band]
    links = top_links()
    period = 1 / F_VCO
    isf_decks = {sec: isf_deck(c, band, vctrl, period, links, sec) for sec in ISF_SECTIONS}
    text, bias_lines = bias_deck(c)
    hb.run(text, "bias_op", folder)
    levels = np.atleast_2d(np.loadtxt(os.path.join(folder, "bias_op.dat")))[0, 1::2]
    bl = dict(zip(bias_lines, levels))
    decks = [(f"isf_{sec}", isf_decks[sec][0]) for sec in ISF_SECTIONS]     # the long ones first
    decks.append(("lines", lines_deck(c, band, vctrl, links)))
    cal = int(round(float(p["cp_cal_code"][0])))
    decks += [(f"quiet_{k}", quiet_deck(c, vctrl, trim, cal, bl, [k]))
              for k in list(PUMP_STATES) + ["load"] if k in PUMP_DECKS + ("load",)]
    decks.append(("quiet_mmd", quiet_deck(c, vctrl, trim, cal, bl, [], mmd=True)))
    for name, make in (("pulse", lambda c: model.pulse_deck(c, cal)), ("mmd", model.mmd_deck)):
        if not os.path.isfile(os.path.join(folder, f"{name}.dat")):
            decks.append((name, make(c)))
    with ThreadPoolExecutor(max_workers=model.JOBS) as pool:
        for r in [pool.submit(hb.run, text, name, folder) for name, text in decks]:
            r.result()
    runs = {}
    for sec, (_, plan, probes) in isf_decks.items():
        t, waves = hb.read_wrdata(os.path.join(folder, f"isf_{sec}.dat"), len(probes))
        runs[sec] = (t, dict(zip(probes, waves)), plan)
    isf = isf_figures(runs, vdd, period)
    hb.run(devices_deck(c, isf["bias"]), "devices", folder)

    f, _, _ = read_noise(os.path.join(folder, "line_p.dat"))
    w = 2 * np.pi * f
    src = {}
    # oscillator: its starvers through the ISF, three stages alike; its gate lines
    rate = {ring: 0 * f for ring in ("vco", "div")}
    for (ring, node), (ph, g) in isf["groups"].items():
        fd, _, s_i = read_noise(os.path.join(folder, f"dev_{ring}_{node}.dat"))
        if not np.allclose(fd, f):
            raise NoiseError("the decks' frequency sweeps differ")
        rate[ring] = rate[ring] + RING_STAGES * ring_rate(cycle_stats(ph, g), s_i ** 2)
    src["vco_starvers"] = ("vco", rate["vco"] / w ** 2)
    sp, sn = (read_noise(os.path.join(folder, f"line_{k}.dat"))[1] ** 2 for k in ("p", "n"))
    ss = read_noise(os.path.join(folder, "line_sum.dat"))[1] ** 2
    ap, an = (isf["line_sens"][k] for k in LINES)
    line_rate = ap ** 2 * sp + an ** 2 * sn + ap * an * (ss - sp - sn)
    src["vco_lines"] = ("vco", np.maximum(line_rate, 0) / w ** 2)
    # divider: its starvers, their shifts decaying as it relocks
    src["divider"] = ("vco", rate["div"] / (w ** 2 + isf["div_tau"] ** -2))
    # pump: its states weighted by their shares of a REF cycle in lock
    qj, t_up, t_dn, _ = quantisation(params_file, band, trim, vctrl, folder)
    t_rst = float(p["t_rst"][0])
    share = {"both": t_rst * f_ref, "up": t_up * f_ref, "dn": t_dn * f_ref}
    share["off"] = 1 - sum(share.values())
    s_state = {k: read_noise(os.path.join(folder, f"pump_{k}.dat"))[2] ** 2 for k in PUMP_DECKS}
    s_state["up"] = up_alone(s_state["both"], s_state["dn"])
    s_cp = sum(share[k] * s_state[k] for k in share)
    icp = 0.5 * sum(np.interp(vctrl, p["cp_v"], p[f"cp_{s}_normal_{trim}"]) for s in ("up", "dn"))
    src["pump"] = ("ref", s_cp / (icp * f_ref) ** 2)
    # filter resistors
    r1 = float(p["r1a"][0] + p["r1b"][0])
    r3 = float(p["r3"][0])
    kt4 = 4 * K_B * (c["temp"] + 273.15)
    h, e, _, t1, t3 = loop_shapes(f, icp, kvco / F_VCO, f_ref, r1, float(p["c1"][0]),
                                  float(p["c2"][0]), r3, float(p["c3"][0]))
    src["r1"] = ("vctrl", kt4 * r1 * np.abs(t1) ** 2)
    src["r3"] = ("vctrl", kt4 * r3 * np.abs(t3) ** 2)
    # PFD and MMD edges
    tp, (_, _, up, dn, _) = hb.read_wrdata(os.path.join(folder, "pulse.dat"), 5)
    tm, (_, _, mo) = hb.read_wrdata(os.path.join(folder, "mmd.dat"), 3)
    pfd = 0 * f
    for side, wave in (("up", up), ("dn", dn)):
        pfd = pfd + read_noise(os.path.join(folder, f"edge_pfd_{side}.dat"))[1] ** 2 / \
            rising_slew(tp, wave, vdd) ** 2
    src["pfd"] = ("ref", folded(f, pfd, f_ref))
    s_mmd = read_noise(os.path.join(folder, "edge_mmd.dat"))[1] ** 2 / rising_slew(tm, mo, vdd) ** 2
    src["mmd"] = ("ref", folded(f, s_mmd, f_ref))

    spectra = shaped(f, src, (h, e, kvco / F_VCO))
    total = sum(spectra.values())
    rj = math.sqrt(integrate(f, total))
    figures = [("rj_ps", rj * 1e12)]
    for name, psd in spectra.items():
        part = integrate(f, psd)
        figures += [(f"rj_{name}_ps", math.sqrt(part) * 1e12),
                    (f"rj_share_{name}_pct", 100 * part / rj ** 2)]
    figures += [("qj_ps", qj * 1e12), ("noise_band", band), ("noise_vctrl_v", vctrl),
                ("isf_fit_residual_fs", isf["resid"] * 1e15), ("line_fit_error_pct", 100 * isf["line_fit"]),
                ("divider_relock_ps", isf["div_tau"] * 1e12)]
    spectra = {"f": f, **spectra, "total": total}
    write_spectra(os.path.join(folder, "noise_spectra.csv"), spectra)
    return figures, spectra


def write_spectra(path, spectra):
    """The output's phase noise by source (dBc/Hz at 3.6 GHz) against frequency: the plot's input."""
    names = [k for k in spectra if k != "f"]
    with open(path, "w") as fo:
        fo.write("f_hz," + ",".join(names) + "\n")
        for i, fk in enumerate(spectra["f"]):
            fo.write(f"{fk:.6e}," + ",".join(f"{dbc(spectra[k][i], F_OUT):.3f}" for k in names) + "\n")


def main():
    """Standalone: python3 benches/noise.py MODEL_PARAMS (SIGNOFF_* set as signoff sets them)."""
    import resource
    if len(sys.argv) != 2:
        raise NoiseError("usage: noise.py MODEL_PARAMS")
    figures, _ = estimate(hb.corner(), sys.argv[1])
    for name, value in figures:
        hb.emit(name, value)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"note: the noise estimate used {(cpu.ru_utime + cpu.ru_stime) / 60:.1f} CPU-minutes",
          file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (hb.BenchError, measure.MeasureError, OSError, ValueError) as e:
        hb.fail(str(e))
