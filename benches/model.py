"""Model bench: HUTIL's blocks measured at one corner, then the C++ loop model on them.

Cost (development runs on branch cost-model, two ngspice runs at a time on a machine shared with
other runs): 22.8 CPU-minutes at tt (15 minutes of wall time), 15.3 at ss and 20.3 at ff. At tt
the bias's 34 seed runs (tt alone) take 7.3 of them, the pump's nine dies 3.7 and their
comparators' offsets (bench cmp's offset deck) 2.7, the two hold decks 3.0, the jitter estimate
1.6, the VCO's bands and drift decks 1.7; at ff the comparators' offsets take 5.2 and the dies
4.0. The run before on the same decks took 34.6 at tt and 24.4 at ff, every printed figure within
0.05 % of it but the precharge switch's charge share (2.64e-5 to 2.67e-5 %): since then the
bias seeds run at a 500 ps step (from 200), the calibration decks under chgtol 1e-16 from the start
(four of nine dies stalled at tt and ran again tightened, one at ff from 0 V) at a 100 ps step
(from 50), the nominal die's operating point once for each deck text (from once a die and round),
the pump's currents in one sweep whose cases no longer start from gmin stepping (15 CPU-seconds at
tt from 75), and the filter's hop at 50 ps (from 10; at 10 again where ngspice stops on it, as at
ff). The model's every-channel sweep adds about 3 s.
"""
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import bias_seeds  # noqa: E402
import cp_seeds  # noqa: E402
import hutil_bench as hb  # noqa: E402
import measure  # noqa: E402

INV1, INV2 = "INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R"
TRIM_CODES = range(8)
WINDOW_MARGIN = 0.15                 # control window: 0.15 V .. vdd - 0.15 V
CP_SWEEP_STEP = 0.05                 # out voltage step of the charge pump's DC sweeps


class ModelError(hb.BenchError):
    """A measurement or a model run that can't give its figure: the bench must fail."""


# ---------------------------------------------------------------- deck plumbing
def cell_ports(cell, netlist=None):
    """The port list of a cell in the cells' netlist, continuation lines included."""
    text = open(netlist or hb.env("SIGNOFF_NETLIST")).read()
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*?)$((?:\n\+.*$)*)", text, re.M | re.I)
    if not m:
        raise hb.BenchError(f"{cell} is not in the cells' netlist")
    return (m.group(1) + " " + m.group(2).replace("\n+", " ")).split()


def instance(name, cell, nets, netlist=None):
    """An instance of a cell with its ports wired by name: nets maps a port to its net, and a
    port missing from nets takes the net of its own name."""
    return f"{name} " + " ".join(nets.get(p, p) for p in cell_ports(cell, netlist)) + f" {cell}"


def static_pins(levels):
    """Static control pins, each driven by a kit inverter from a source at its complement.
    levels maps a pin to 0, 1 or the name of a deck parameter that holds 0 or 1."""
    out = []
    for pin, lv in levels.items():
        v = f"{{vdd*(1-{lv})}}" if isinstance(lv, str) else ("0" if lv else "{vdd}")
        out += [f"vs_{pin} si_{pin} 0 {v}", f"xs_{pin} 0 vdd si_{pin} {pin} {INV2}"]
    return out


def trim_bits(code):
    return {f"trim{k}": (code >> k) & 1 for k in range(3)}


def cal_levels(cal):
    """The pump's calibration pins outside a calibration: calen low, the code cal (the one the
    calibration finds on the nominal die at the corner) on static levels."""
    return {"calen": 0, **cp_seeds.cal_bits(cal)}


CAL_SENSE = {"csense": "csense", "cref": "cref"}
CAL_SENSE_LOADS = ["cwcs csense 0 {cwire}", "cwcr cref 0 {cwire}"]


# ---------------------------------------------------------------- charge pump currents
def cp_runs():
    """(side, gear, code) of each charge pump curve: the output's leakage with both sources at
    rest, then UP and DN for every trim code in normal and fast gear."""
    runs = [("off", 0, 4)]
    for gear in (0, 1):
        for code in TRIM_CODES:
            runs += [("up", gear, code), ("dn", gear, code)]
    return runs


def cp_cases():
    """(gear, trim code) of each case of the DC deck, in order."""
    return [(gear, code) for gear in (0, 1) for code in TRIM_CODES]


CP_SOURCE_SWITCHES = ("n.xcp.nsu_d", "n.xcp.nsuf_d", "n.xcp.nsd_d", "n.xcp.nsdf_d")
CP_ALIVE = 1e-6                       # A: a source carrying less is off (the pump runs 44 uA and up)


CP_RAMP = (0.3, 0.4, 0.44, 0.47, 0.49, 0.5, 0.51, 0.53, 0.56, 0.6, 0.7)
# sweep points between two cases: the share of the way from a case's control levels to the next
# case's at each, close about the kit inverters' switching point, so that each point starts
# from a near solution


def cp_sweep(vdd):
    """The one DC sweep of the pump deck, by index s = 0, 1, ...: in each case of cp_cases(), in
    order, out rises from 0.1 V to vdd - 0.1 V in CP_SWEEP_STEP (the recorded points); between
    cases it falls back to 0.1 V and there the control inverters' inputs ramp through CP_RAMP to
    the next case's levels. In a sweep nested over the cases, each case began with gmin
    stepping from out at the top and new controls (64 of the deck's 75 CPU-seconds at tt).
    Returns (out [(s, V)], {pin: [(s, inverter input V)]}, recorded s in order)."""
    lo, hi = 0.1, vdd - 0.1
    n_out = int(np.floor((hi - lo) / CP_SWEEP_STEP + 1e-6)) + 1   # as ngspice's dc steps
    outs = [lo + j * CP_SWEEP_STEP for j in range(n_out)]
    cases = cp_cases()

    def inputs(case):
        lv = {"fast": case[0], **trim_bits(case[1])}
        return {p: 0.0 if lv[p] else vdd for p in ("fast", "trim0", "trim1", "trim2")}
    out, ctl, rec, s = [], {p: [] for p in ("fast", "trim0", "trim1", "trim2")}, [], 0
    for k, case in enumerate(cases):
        now = inputs(case)
        for p, v in now.items():
            ctl[p].append((s, v))
        for v in outs:
            out.append((s, v))
            rec.append(s)
            s += 1
        if k + 1 == len(cases):
            for p, v in now.items():
                ctl[p].append((s - 1, v))
            break
        for v in outs[-2::-1]:
            out.append((s, v))
            s += 1
        nxt = inputs(cases[k + 1])
        for p, v in now.items():
            ctl[p].append((s - 1, v))
        for f in CP_RAMP:
            out.append((s, lo))
            for p, v in now.items():
                ctl[p].append((s, v + f * (nxt[p] - v)))
            s += 1
    return out, ctl, rec


def _pwl_of_sweep(pts):
    return "pwl(v(sw)," + ",".join(f"{s:d},{v:.4f}" for s, v in pts) + ")"


def cp_dc_deck(c, cal):
    """UP and DN currents of hutil_cp against its output voltage: one DC sweep (cp_sweep) through
    the cases (cp_cases()) and, in each, out over the window and beyond, with hutil_bias feeding
    the pump at calibration code cal and every control through a kit inverter. At rest both
    sources flow into the dummy node, where the balance holds UP equal to DN with dum at out:
    the currents are read in the sources' dummy-side switches (normal and fast legs), and the
    leakage into out by its ammeter (vout, in series with the sweep's level)."""
    out, ctl, _ = cp_sweep(c["vdd"])
    d = [f"* hutil_cp output currents, corner {c['name']}", hb.includes(), hb.kit_cells([INV2]),
         "vip vdd_ip 0 {vdd}", "vdrv vdd 0 {vdd}", "vsw sw 0 0"]
    d += static_pins({"en": 1, "hold": 0, "up": 0, "upb": 1, "dn": 0, "dnb": 1, **cal_levels(cal)})
    for p, pts in ctl.items():
        # the inverter's input: the complement of the pin's level
        d += [f"bs_{p} si_{p} 0 v={_pwl_of_sweep(pts)}", f"xs_{p} 0 vdd si_{p} {p} {INV2}"]
    d += [instance("Xbias", "hutil_bias", {"vdd": "vdd_ip", "vss": "0"}),
          instance("Xcp", "hutil_cp", {"vdd": "vdd_ip", "vss": "0", **CAL_SENSE}), *CAL_SENSE_LOADS,
          f"bout vo 0 v={_pwl_of_sweep(out)}", "vout out vo 0", ".options rshunt=1e10", ".control",
          "save v(out) i(vout) " + " ".join(f"@{x}[ids]" for x in CP_SOURCE_SWITCHES),
          f"dc vsw 0 {out[-1][0]} 1",
          "wrdata cp_dc.dat v(out) i(vout) " + " ".join(f"@{x}[ids]" for x in CP_SOURCE_SWITCHES),
          hb.end_marker().strip(), ".endc", ".end", ""]
    return "\n".join(d)


def cp_dc_rows(data, vdd):
    """The recorded points of the pump deck's sweep (cp_sweep) from its wrdata rows (the index,
    then v(out), i(vout) and the four switches' currents, each as a pair), as cp_curves reads
    them: out, then each current with out beside it, cases in order and out rising in each."""
    a = _finite(data, "charge pump sweep")
    out, _, rec = cp_sweep(vdd)
    cols = 2 * (2 + len(CP_SOURCE_SWITCHES))
    if a.ndim != 2 or a.shape != (len(out), cols):
        raise ModelError(f"charge pump sweep has shape {a.shape}, {(len(out), cols)} expected")
    if np.any(np.abs(a[:, 0::2] - np.arange(len(out))[:, None]) > 1e-6):
        raise ModelError("charge pump sweep's index is not 0, 1, 2, ... on every row")
    if np.any(np.abs(a[:, 1] - np.array([v for _, v in out])) > 1e-6):
        raise ModelError("charge pump sweep's out does not follow its plan")
    b = a[rec]
    return np.column_stack([b[:, 1], b[:, 3]] +
                           [x for j in range(2, 2 + len(CP_SOURCE_SWITCHES))
                            for x in (b[:, 1], b[:, 2 * j + 1])])


# ---------------------------------------------------------------- PFD reset pulse and charge
T_REF = 4e-9
EDGE = 20e-12                         # source edges, before two kit inverters
PULSE_CYCLES = (0.0, 100e-12, -100e-12)   # FB lag behind REF in the charge deck's cycles
PULSE_T0 = 2.5e-9                     # first REF edge at the sources; the PFD leaves reset 2 ns before


def pulse_deck(c, cal, code=4):
    """hutil_pfd into hutil_cp at trim code code with the pump's output held at vdd/2 by an
    ammeter source: three REF cycles with FB at each lag of PULSE_CYCLES. REF and FB come from equal chains of two kit
    inverters; the PFD leaves reset half a period before the first edge. Starts from the
    operating point, so the bias and the balance are settled."""
    n = len(PULSE_CYCLES)
    t_stop = PULSE_T0 + n * T_REF
    ref = [(PULSE_T0 + k * T_REF) for k in range(n)]
    fb = [t + lag for t, lag in zip(ref, PULSE_CYCLES)]

    def pulses(times):
        pts = [(0.0, 0.0)]
        for t in times:
            pts += [(t - EDGE / 2, 0), (t + EDGE / 2, 1), (t + T_REF / 2 - EDGE / 2, 1),
                    (t + T_REF / 2 + EDGE / 2, 0)]
        return "pwl(" + " ".join(f"{t:.6e} {{{v}*vdd}}" for t, v in pts) + ")"
    t_rel = PULSE_T0 - T_REF / 2
    d = [f"* hutil_pfd reset pulse and hutil_cp charge, corner {c['name']}", hb.includes(),
         hb.kit_cells([INV2]), "vip vdd_ip 0 {vdd}", "vdrv vdd 0 {vdd}",
         f"vrs refs 0 {pulses(ref)}", f"xr1 0 vdd refs refn {INV2}", f"xr2 0 vdd refn ref {INV2}",
         f"vfs fbs 0 {pulses(fb)}", f"xf1 0 vdd fbs fbn {INV2}", f"xf2 0 vdd fbn fb {INV2}",
         "cwr refn 0 {cwire}", "cwf fbn 0 {cwire}",
         f"vrp rpin 0 pwl(0 {{vdd}} {t_rel:.6e} {{vdd}} {t_rel + EDGE:.6e} 0)",
         f"xrp 0 vdd rpin rst_n {INV2}"]
    d += static_pins({"en": 1, "hold": 0, "fast": 0, **trim_bits(code), **cal_levels(cal)})
    d += [instance("Xbias", "hutil_bias", {"vdd": "vdd_ip", "vss": "0"}),
          instance("Xpfd", "hutil_pfd", {"vdd": "vdd_ip", "vss": "0"}),
          instance("Xcp", "hutil_cp", {"vdd": "vdd_ip", "vss": "0", **CAL_SENSE}), *CAL_SENSE_LOADS,
          "cwup up 0 {cwire}", "cwupb upb 0 {cwire}", "cwdn dn 0 {cwire}", "cwdnb dnb 0 {cwire}",
          "vout out 0 {vdd/2}",
          ".options method=trap rshunt=1e10", ".control", "save ref fb up dn i(vout)",
          f"tran 1p {t_stop:.6e} 0 5p",
          "wrdata pulse.dat v(ref) v(fb) v(up) v(dn) i(vout)",
          hb.end_marker().strip(), ".endc", ".end", ""]
    return "\n".join(d)


# ---------------------------------------------------------------- hold, precharge and settling
T_EN = 0.2e-9                         # en rises (at its inverter's input)
T_PRE = 250e-9                        # precharge: pre and hold high
T_SEARCH = 100e-9                     # hold alone, pre low: the band search's state
T_AFTER = 60e-9                       # hold low, PFD still in reset
T_CLOCKS = 10e-9                      # REF and FB start this long before pre falls
HOLD_STEP = 100e-12                   # maximum time step of the hold deck (200 ps stalled at a clock edge)
HOLD_CASES = {"c1_low": (0.0, 450e6), "c1_high": (1.0, 190e6)}   # C1 from 0 V or vdd, FB
SETTLE_NODES = ["vbn", "vbp", "xcp.vgn", "xcp.vgp"]
# Every deck has rshunt=1e10 (30-70 pA from each node): without it the operating point of the
# kit drivers' extracted networks can fail.
C_VCTRL_LOAD = 2e-15                  # VCTRL's load beyond the filter: the VCO's V-to-I gates
SETTLE_TOL = 1e-3                     # bias and gate lines within 1 mV of their final values
BALANCE_TOL = 2e-3                    # the balance's state (vz) and the dummy node within 2 mV


def levels_pwl(v0, changes):
    """A source that starts at level v0 (0 or 1, times vdd) and moves to each level at each time
    of changes [(t, level)], with EDGE ramps."""
    pts, cur = [(0.0, v0)], v0
    for t, v in changes:
        pts += [(t, cur), (t + EDGE, v)]
        cur = v
    return "pwl(" + " ".join(f"{t:.6e} {{{v}*vdd}}" for t, v in pts) + ")"


def clock_source(f, td):
    return f"pulse(0 {{vdd}} {td:.6e} {EDGE:g} {EDGE:g} {1 / (2 * f) - EDGE:.6e} {1 / f:.6e})"


def hold_times():
    t_pre_end = T_EN + T_PRE
    t_hold_end = t_pre_end + T_SEARCH
    return t_pre_end, t_hold_end, t_hold_end + T_AFTER


def hold_deck(c, case, cal):
    """Cold start of the charge-pump path (hutil_bias, hutil_pfd, hutil_cp, hutil_lpf) from every
    node at 0 V, C1 at 0 V or vdd: en rises at T_EN with pre and hold high (PRECHARGE), pre falls
    at T_PRE (the search: hold alone), hold falls T_SEARCH later, and the run goes on T_AFTER
    with the PFD held in reset throughout. REF at 250 MHz and FB at the search's frequency run
    into it through kit inverters from T_CLOCKS before pre falls: over the precharge they would
    only double the run's cost (each edge takes about ten time steps), and what they can move
    (charge through the held PFD's input gates) is judged over the search."""
    c1_level, f_fb = HOLD_CASES[case]
    t_pre_end, t_hold_end, t_stop = hold_times()
    # each pin's kit inverter takes the complement at its input
    d = [f"* hutil_cp hold and settling from a cold start ({case}), corner {c['name']}",
         hb.includes(), hb.kit_cells([INV2]), "vip vdd_ip 0 {vdd}", "vdrv vdd 0 {vdd}",
         f"vrs refs 0 {clock_source(250e6, t_pre_end - T_CLOCKS + 0.1e-9)}",
         f"xr1 0 vdd refs refn {INV2}", f"xr2 0 vdd refn ref {INV2}",
         f"vfs fbs 0 {clock_source(f_fb, t_pre_end - T_CLOCKS + 0.3e-9)}",
         f"xf1 0 vdd fbs fbn {INV2}",
         f"xf2 0 vdd fbn fb {INV2}", "cwr refn 0 {cwire}", "cwf fbn 0 {cwire}",
         f"vs_en si_en 0 {levels_pwl(1, [(T_EN, 0)])}", f"xs_en 0 vdd si_en en {INV2}",
         f"vs_pre si_pre 0 {levels_pwl(0, [(t_pre_end, 1)])}", f"xs_pre 0 vdd si_pre pre {INV2}",
         f"vs_hold si_hold 0 {levels_pwl(0, [(t_hold_end, 1)])}",
         f"xs_hold 0 vdd si_hold hold {INV2}"]
    d += static_pins({"rst_n": 0, "fast": 0, **trim_bits(4), **cal_levels(cal)})
    d += [instance("Xbias", "hutil_bias", {"vdd": "vdd_ip", "vss": "0"}),
          instance("Xpfd", "hutil_pfd", {"vdd": "vdd_ip", "vss": "0"}),
          instance("Xcp", "hutil_cp", {"vdd": "vdd_ip", "vss": "0", "out": "cpout", **CAL_SENSE}),
          *CAL_SENSE_LOADS,
          instance("Xlpf", "hutil_lpf", {"vdd": "vdd_ip", "vss": "0", "in": "cpout",
                                         "out": "vctrl"}),
          "cwup up 0 {cwire}", "cwupb upb 0 {cwire}", "cwdn dn 0 {cwire}", "cwdnb dnb 0 {cwire}",
          "cwcp cpout 0 {cwire}", "cwvc vctrl 0 {cwire}", f"cvl vctrl 0 {C_VCTRL_LOAD:g}",
          f".ic v(xlpf.n1)={c1_level * c['vdd']:g}",
          ".options method=trap rshunt=1e10", ".control",
          "save " + " ".join(["cpout", "vctrl", "vmid", "xlpf.n1", "xcp.vz", "xcp.dum"] + SETTLE_NODES),
          f"tran 1p {t_stop:.6e} 0 {HOLD_STEP:g} uic",
          f"wrdata hold_{case}.dat " + " ".join(f"v({n})" for n in
                                             ["cpout", "vctrl", "vmid", "xlpf.n1", "xcp.vz",
                                              "xcp.dum"] + SETTLE_NODES),
          hb.end_marker().strip(), ".endc", ".end", ""]
    return "\n".join(d)


# ---------------------------------------------------------------- other supplies and temperatures
def header_text_at(text, process=None, temp=None, vdd=None, rscale=None, cscale=None):
    """A corner header's text with its model card, temperature, supply or passive scales
    replaced; each replaced line must be there exactly once."""
    subs = []
    if process is not None:
        subs.append((r"7nm_(TT|SS|FF)\.pm", f"7nm_{process.upper()}.pm"))
    if temp is not None:
        subs.append((r"^\.temp\s+\S+[ \t]*$", f".temp {temp:g}"))
    for key, v in (("vdd", vdd), ("rscale", rscale), ("cscale", cscale)):
        if v is not None:
            subs.append((rf"^\.param\s+{key}\s*=\s*\S+[ \t]*$", f".param {key}={v:g}"))
    for pattern, new in subs:
        text, n = re.subn(pattern, new, text, flags=re.M | re.I)
        if n != 1:
            raise ModelError(f"the corner's header has {n} lines matching {pattern!r}")
    return text


def includes_at(tag, **conditions):
    """Include lines of a deck at this corner with the conditions changed (header_text_at),
    the header written beside the runs as header_TAG.spice."""
    text = header_text_at(open(hb.env("SIGNOFF_HEADER")).read(), **conditions)
    path = os.path.join(hb.run_dir(), f"header_{tag}.spice")
    with open(path, "w") as f:
        f.write(text)
    return f".include {path}\n.include {hb.env('SIGNOFF_NETLIST')}\n"


# ---------------------------------------------------------------- bias start-up
BIAS_STOP = 250e-9                    # the precharge: the bias must be up within it
BIAS_STEP = 100e-12
BIAS_TEMPS = (-40, 125)
BIAS_CROSSING = {"process": "ff", "temp": 125, "vdd": 0.735, "rscale": 0.8, "cscale": 0.8}
BIAS_FINAL = 20e-9                    # final values: mean over the run's last 20 ns
START_DEVICE = "n.xbias.nsw"          # hutil_bias's start-up switch


def at_bias_crossing(c):
    """Whether the corner's 125 C bias run is the fast, hot, high-supply, low-R crossing (ff):
    the crossing is then read from it, and the other corners do not run the same deck again."""
    return (c["process"].lower() == BIAS_CROSSING["process"] and
            abs(c["vdd"] - BIAS_CROSSING["vdd"]) < 1e-6 and
            abs(c["rscale"] - BIAS_CROSSING["rscale"]) < 1e-6 and
            abs(c["cscale"] - BIAS_CROSSING["cscale"]) < 1e-6)


def bias_runs(c):
    """(tag, conditions) of the bias runs: the corner at both temperatures."""
    return [(f"t{t:+d}".replace("+", "p").replace("-", "m"), {"temp": t}) for t in BIAS_TEMPS]


def bias_deck(c, tag, inc, cal, step=BIAS_STEP):
    """hutil_bias from every node at 0 V, en rising at T_EN through a kit inverter, loaded by
    hutil_cp held (out on C2's worth of capacitance): start-up, Iref and the start-up device's
    current once latched."""
    d = [f"* hutil_bias start-up ({tag}), corner {c['name']}", inc, hb.kit_cells([INV2]),
         "vip vdd_ip 0 {vdd}", "vdrv vdd 0 {vdd}",
         f"vs_en si_en 0 {levels_pwl(1, [(T_EN, 0)])}", f"xs_en 0 vdd si_en en {INV2}"]
    d += static_pins({"hold": 1, "fast": 0, "up": 0, "upb": 1, "dn": 0, "dnb": 1, **trim_bits(4),
                      **cal_levels(cal)})
    d += [instance("Xbias", "hutil_bias", {"vdd": "vdd_ip", "vss": "0"}),
          instance("Xcp", "hutil_cp", {"vdd": "vdd_ip", "vss": "0", "out": "cpout", **CAL_SENSE}),
          *CAL_SENSE_LOADS,
          "ccp cpout 0 {cscale*2p}", "cwcp cpout 0 {cwire}",
          ".options method=trap rshunt=1e10", ".control",
          f"save vbn vbp vmid xbias.ra @{START_DEVICE}[ids]",
          f"tran 1p {BIAS_STOP:.6e} 0 {step:g} uic",
          f"wrdata bias_{tag}.dat v(vbn) v(xbias.ra) @{START_DEVICE}[ids] v(vmid)",
          hb.end_marker().strip(), ".endc", ".end", ""]
    return "\n".join(d)


# ---------------------------------------------------------------- filter in a hop down
HOP_CYCLES = 10
HOP_DN = 3.0e-9                       # DN's width each REF cycle: FB 3 ns early, the first cycles
                                      # of a 10 % hop down from the top of the window
HOP_T0 = 1e-9                         # first DN edge at the source
HOP_STEPS = (50e-12, 10e-12)          # maximum time step, and again at the second if ngspice
                                      # stops on the first: against 10 ps the zero's resistance
                                      # within 0.03 ohm and the fast switch's within 0.05 % (tt),
                                      # at 0.4 of the cost (at 25 ps the same as at 50); at ff a DN
                                      # driver's extracted node stopped it at 50 ps


def hop_times():
    t_end = HOP_T0 + HOP_CYCLES * T_REF
    return HOP_T0, t_end


def lpf_hop_deck(c, cal, step=HOP_STEPS[0]):
    """hutil_lpf in fast gear behind hutil_cp on hutil_bias, every filter node at the window's
    top, driven by a DN-heavy pulse train (DN high HOP_DN of each REF cycle, UP low) through kit
    inverters: the zero's resistance and the current of the R1 precharge switch, which is off."""
    vdd = c["vdd"]
    v0 = vdd - WINDOW_MARGIN
    t0, t_stop = hop_times()
    on = [(t0 + k * T_REF, t0 + k * T_REF + HOP_DN) for k in range(HOP_CYCLES)]
    dn_in = levels_pwl(1, [x for a, b in on for x in ((a, 0), (b, 1))])
    dnb_in = levels_pwl(0, [x for a, b in on for x in ((a, 1), (b, 0))])
    d = [f"* hutil_lpf in fast gear under DN pulses, corner {c['name']}", hb.includes(),
         hb.kit_cells([INV2]), "vip vdd_ip 0 {vdd}", "vdrv vdd 0 {vdd}",
         f"vs_dn si_dn 0 {dn_in}", f"xs_dn 0 vdd si_dn dn {INV2}",
         f"vs_dnb si_dnb 0 {dnb_in}", f"xs_dnb 0 vdd si_dnb dnb {INV2}"]
    d += static_pins({"en": 1, "hold": 0, "pre": 0, "fast": 1, "up": 0, "upb": 1, **trim_bits(4),
                      **cal_levels(cal)})
    d += [instance("Xbias", "hutil_bias", {"vdd": "vdd_ip", "vss": "0"}),
          instance("Xcp", "hutil_cp", {"vdd": "vdd_ip", "vss": "0", "out": "cpout", **CAL_SENSE}),
          *CAL_SENSE_LOADS,
          instance("Xlpf", "hutil_lpf", {"vdd": "vdd_ip", "vss": "0", "in": "cpout",
                                         "out": "vctrl"}),
          "cwcp cpout 0 {cwire}", "cwvc vctrl 0 {cwire}", f"cvl vctrl 0 {C_VCTRL_LOAD:g}",
          f".ic v(xlpf.n1)={v0:g} v(xlpf.m1)={v0:g} v(cpout)={v0:g} v(vctrl)={v0:g}",
          ".options method=trap rshunt=1e10", ".control",
          "save cpout xlpf.n1 @n.xlpf.nnsp1[ids] @n.xlpf.npsp1[ids]",
          f"tran 1p {t_stop:.6e} 0 {step:g}",
          "wrdata lpf_hop.dat v(cpout) v(xlpf.n1) @n.xlpf.nnsp1[ids] @n.xlpf.npsp1[ids]",
          hb.end_marker().strip(), ".endc", ".end", ""]
    return "\n".join(d)


# ---------------------------------------------------------------- oscillator and divider
VCO_BANDS = (0, 1, 2, 3, 4, 7, 8, 15, 16, 31)   # measured; the rest from the fit
VCO_CHECK = (3, 15)                   # measured, each left out of a fit to check it
F_SEARCH_ABOVE_16 = 3.9e9             # band 31 is measured only where band 16 runs faster than
                                      # this at mid-window: slower, the search never goes above
                                      # 16 (the lowest channel is 4.0 GHz, less a count of 64),
                                      # and the bands above it are extended from 15 and 16
VCO_STEPS = 30                        # time steps a VCO period at the fast guess: frequencies
                                      # 0.1 % below 40 steps' (band 4, tt), Kvco/f within 2 %
VCO_START = 2.0                       # VCO periods (and 0.3 ns) from the enable to the first level
VCO_SETTLE = 0.5                      # VCO periods after each 50 mV VCTRL step: the level's
                                      # frequency within 0.02 % of a whole period's settling
                                      # (band 4, tt), as bench vco settles
VCO_MEASURE = 3                       # VCO periods measured (three at the slowest guess: three edges)
DIV_MEASURE = 6                       # VCO periods measured in a divider run (three of the
                                      # free-running divider's)
VCO_TSTEP_MAX = 5e-12                 # above about 6 ps trap stalls on slow bands
DIV_BANDS = (0, 16)                   # bands whose run also holds a free-running divider
VCO_POINTS = 9                        # tuning-curve points a band, the window's ends included:
                                      # 50 mV apart at 0.7 V, so that a bend in Kvco shows
                                      # between the channels (R32)
MID = VCO_POINTS // 2                 # the window's middle, vdd/2
DRIFT_POINTS = (0, MID, VCO_POINTS - 1)   # the drift decks' levels: the window's ends and its
                                      # middle; between them each band takes the corner's shape


def vco_levels(vdd):
    """VCO_POINTS control levels evenly across the window, its middle (vdd/2) one of them."""
    return list(np.linspace(WINDOW_MARGIN, vdd - WINDOW_MARGIN, VCO_POINTS))


def mid_frequency(f):
    """f_vco at the window's middle from a curve on vco_levels()."""
    return float(f[MID])


def kvco_f_mid(levels, f):
    """Kvco/f at the window's middle: the slope between the levels either side of it (the
    middle's neighbours), over the middle's frequency (interpolated where no level sits there)."""
    v, f = np.asarray(levels, dtype=float), np.asarray(f, dtype=float)
    mid = 0.5 * (v[0] + v[-1])
    lo = np.nonzero(v < mid - 1e-9)[0]
    hi = np.nonzero(v > mid + 1e-9)[0]
    if v.size != f.size or lo.size == 0 or hi.size == 0:
        raise ModelError("a tuning curve needs levels either side of the window's middle")
    a, b = lo[-1], hi[0]
    return float((f[b] - f[a]) / (v[b] - v[a]) / np.interp(mid, v, f))


def vco_deck(c, band, f_guess, spread=1.3, divider=False, inc=None, tag="", levels=None):
    """hutil_vco on one band, VCTRL stepped through levels (default vco_levels()), its out injecting the tracking
    divider (its load in the loop, locked, into hutil_outbuf and the clock-tree load). With
    divider, a second hutil_ilfd on the same band runs free (inj held low, out on its next
    stage's input capacitance), for the divider's free-running ratio, read at the window's ends
    (whose windows are then longer).
    Controls through kit inverters (the kit's unextracted cell: static levels and the enable
    edge only). Windows and step are sized from f_guess, the expected mid-window f_vco, within a
    factor spread. Returns the deck and the measurement windows."""
    import vco
    vdd = c["vdd"]
    f_slow, f_fast = f_guess / spread, f_guess * spread
    tstep = round(min(1 / (VCO_STEPS * f_fast), VCO_TSTEP_MAX), 14)

    def gap(d):                       # see bench vco: no breakpoint gap a whole number of steps
        return (np.floor(d / tstep) + 0.37) * tstep
    levels = vco_levels(vdd) if levels is None else levels
    t, pts, windows = 0.0, [], []
    for i, v in enumerate(levels):
        settle = (VCO_START / f_slow + 0.3e-9) if i == 0 else (VCO_SETTLE / f_slow + 0.03e-9)
        end = i in (0, len(levels) - 1)
        meas = (DIV_MEASURE if divider and end else VCO_MEASURE) / f_slow
        if i:
            t += gap(10e-12)
        pts.append(f"{t:.6e} {v:.4f}")
        t0 = t + settle
        t += gap(settle + meas)
        pts.append(f"{t:.6e} {v:.4f}")
        windows.append((t0, t))
    t_stop = t + gap(20e-12)
    inv = "INVx2_ASAP7_75t_R"
    bits = {f"b{k}": (band >> k) & 1 for k in range(5)}
    name = f"vco_b{band:02d}" + (f"_{tag}" if tag else "")
    d = [f"* hutil_vco and hutil_ilfd on band {band}, corner {c['name']} {tag}", inc or hb.includes(),
         vco.kit_driver(inv), "vvco vddv 0 {vdd}", "vrest vdd 0 {vdd}",
         "ven ein 0 pwl(0 {vdd} 50p {vdd} 65p 0)", f"xen ein vdd 0 en {inv}"]
    for k, b in bits.items():
        d += [f"vbi_{k} bi_{k} 0 {0 if b else '{vdd}'}", f"xbi_{k} bi_{k} vdd 0 {k} {inv}"]
    d += ["vc vctrl 0 pwl(" + " ".join(pts) + ")",
          instance("Xvco", "hutil_vco", {"vdd": "vddv", "vss": "0", "out": "vco"}),
          instance("Xdiv", "hutil_ilfd", {"vss": "0", "inj": "vco", "out": "out2"}),
          "Xob vdd 0 out2 clk hutil_outbuf",
          "cl1 clk 0 50f", "rl clk root 50", "cl2 root 0 50f", "cl3 root 0 10f",
          "cwbp vbp 0 {cwire}", "cwbn vbn 0 {cwire}", "cwv vco 0 {cwire}"]
    save = "v(vco) v(out2)"
    if divider:
        d += ["vlo loi 0 {vdd}", f"xlo loi vdd 0 lo {inv}",
              instance("Xfree", "hutil_ilfd", {"vss": "0", "inj": "lo", "out": "free"}),
              "* the free divider's next stage: hutil_outbuf's first gate, about 0.3 fF",
              "cfree free 0 0.3f"]
        save += " v(free)"
    d += [".options method=trap rshunt=1e10", ".control",
          f"tran {tstep:.2e} {t_stop:.6e} 0 {tstep:.2e} uic",
          f"wrdata {name}.dat {save}",
          hb.end_marker().strip(), ".endc", ".end", ""]
    return "\n".join(d), windows, name


# ---------------------------------------------------------------- multi-modulus divider
MMD_F = 5.0e9                         # input clock: the search's fastest
MMD_PINS = 5                          # modulus on the pins through and after reset
MMD_LEAD = 2                          # clock periods before the reset's release
MMD_CYCLES = 3                        # out edges after the release
MMD_TSTEP = 4e-12                     # bench mmd: ngspice stalls above about 5 ps


def mmd_deck(c):
    """hutil_mmd alone: clock at MMD_F from a source through a kit inverter, rst_n through a
    kit inverter, released half a period after a clock edge, the pins held at MMD_PINS (so a
    reset that loads 8 shows against one that loads the pins), out into two kit inverter
    inputs (the PFD and the logic)."""
    T = 1 / MMD_F
    t_rel = (MMD_LEAD + 0.5) * T
    # up to 3 synchroniser edges, the first two cycles (8 or the pins), then the pins
    t_stop = t_rel + (3 + 8 + 8 + (MMD_CYCLES - 2) * MMD_PINS + 2) * T
    pins = {f"m{k}": (MMD_PINS >> k) & 1 for k in range(5)}
    d = [f"* hutil_mmd delay and reset, corner {c['name']}", hb.includes(),
         hb.kit_cells([INV1, INV2]), "vdut vdut 0 {vdd}", "vdrv vdd 0 {vdd}",
         # the clock source falls at k T, so clk rises there
         f"vcks cks 0 pulse({{vdd}} 0 {T - EDGE / 2:.6e} {EDGE:g} {EDGE:g} {T / 2 - EDGE:.6e} "
         f"{T:.6e})", f"xck 0 vdd cks clk {INV2}",
         f"vrs rss 0 {levels_pwl(1, [(t_rel - EDGE / 2, 0)])}", f"xrs 0 vdd rss rst_n {INV1}"]
    for p, v in pins.items():
        d += [f"vs_{p} si_{p} 0 {0 if v else '{vdd}'}", f"xs_{p} 0 vdd si_{p} {p} {INV1}"]
    d += [instance("Xmmd", "hutil_mmd", {"vdd": "vdut", "vss": "0"}),
          f"xl1 0 vdd out fbl1 {INV1}", f"xl2 0 vdd out fbl2 {INV1}",
          "cwo out 0 {cwire}", "cwc clk 0 {cwire}",
          ".options method=trap rshunt=1e10", ".control",
          f"tran {MMD_TSTEP:.2e} {t_stop:.6e} 0 {MMD_TSTEP:.2e}",
          "wrdata mmd.dat v(clk) v(rst_n) v(out)",
          hb.end_marker().strip(), ".endc", ".end", ""]
    return "\n".join(d)


# ---------------------------------------------------------------- measurements
def _finite(a, what):
    a = np.asarray(a, dtype=float)
    if a.size == 0 or not np.all(np.isfinite(a)):
        raise ModelError(f"{what}: empty or not finite")
    return a


def cp_curves(data, cases, vdd):
    """Charge pump currents from the nested DC sweep: data rows (v_out, i into out, then the
    drain currents of Nsu_d, Nsuf_d, Nsd_d and Nsdf_d as wrdata pairs) with the cases (gear,
    trim code) in order, each over the same out points. Returns (v, {(side, gear, code):
    current}) with UP and DN as the magnitudes of the sources' currents at rest (normal and fast
    legs), and ("off", 0, 4) as the leakage into out at rest at code 4."""
    a = _finite(data, "charge pump sweep")
    cols = 2 * (1 + len(CP_SOURCE_SWITCHES))
    if a.ndim != 2 or a.shape[1] != cols or a.shape[0] % len(cases):
        raise ModelError(f"charge pump sweep has shape {a.shape}, {len(cases)} cases of "
                         f"{cols} columns expected")
    a = a.reshape(len(cases), -1, cols)
    v = a[0, :, 0]
    if v.size < 3 or np.any(np.diff(v) <= 0) or np.any(np.abs(a[:, :, 0::2] - v[:, None]) > 1e-9):
        raise ModelError("charge pump sweeps do not share rising out points")
    inside = (v >= WINDOW_MARGIN - 1e-9) & (v <= vdd - WINDOW_MARGIN + 1e-9)
    cur = {}
    for k, (gear, code) in enumerate(cases):
        i = np.abs(a[k, :, 3::2])
        for side, legs in (("up", i[:, 0] + i[:, 1]), ("dn", i[:, 2] + i[:, 3])):
            if np.any(legs[inside] < CP_ALIVE):
                raise ModelError(f"{side} current of code {code} ({'fast' if gear else 'normal'}) "
                                 "is under 1 uA inside the window: the source is off")
            cur[(side, gear, code)] = legs
        if (gear, code) == (0, 4):
            cur[("off", 0, 4)] = a[k, :, 1]
    if ("off", 0, 4) not in cur:
        raise ModelError("no case of normal gear at code 4 for the leakage")
    return v, cur


def window_ends(vdd):
    return WINDOW_MARGIN, vdd - WINDOW_MARGIN


def pulse_figures(t, ref, fb, up, dn, i_out, vdd, lags=PULSE_CYCLES, t0=PULSE_T0):
    """From the PFD/pump deck: the reset pulse (UP's and DN's width at vdd/2 in the cycle of zero
    lag, averaged), and each cycle's charge into the pump's output from 0.5 ns before REF's edge
    to 2.5 ns after it. Returns (t_rst, charges)."""
    half = vdd / 2
    charges, widths = [], []
    for k, lag in enumerate(lags):
        a = t0 + k * T_REF - 0.5e-9
        b = a + 3e-9
        s = (t >= a) & (t <= b)
        if np.count_nonzero(s) < 3:
            raise ModelError(f"no samples in cycle {k} of the pulse deck")
        charges.append(np.trapezoid(i_out[s], t[s]))
        if lag == 0:
            for w in (up, dn):
                r = measure.inside(measure.crossings(t, w, half, "rise"), a, b)
                f = measure.inside(measure.crossings(t, w, half, "fall"), a, b)
                if r.size != 1 or f.size != 1 or f[0] <= r[0]:
                    raise ModelError("UP or DN is not one pulse in the cycle of zero lag")
                widths.append(f[0] - r[0])
    if len(widths) != 2:
        raise ModelError("no cycle of zero lag in the pulse deck")
    return float(np.mean(widths)), np.array(charges)


def settle_after(t, v, t_from, t_final_from, t_final_to, tol):
    """Time after t_from at which v comes within tol of its final value (mean over
    [t_final_from, t_final_to]) and stays there up to t_final_to."""
    s = (t >= t_final_from) & (t <= t_final_to)
    if np.count_nonzero(s) < 2:
        raise ModelError("no samples for a final value")
    final = np.mean(v[s])
    w = (t >= t_from) & (t <= t_final_to)
    tw, vw = t[w], v[w]
    out = np.nonzero(np.abs(vw - final) > tol)[0]
    if out.size == 0:
        return 0.0
    if out[-1] == tw.size - 1:
        raise ModelError("not settled at the end of its interval")
    return tw[out[-1] + 1] - t_from


def hold_figures(t, w, c1, c_in):
    """From the hold deck (w: node -> waveform, as saved): the pump's settling after en and after
    hold falls, the held VCTRL's error, and the precharge's parameters for the model: vmid after
    en, the held offset, the buffer's output resistance and current limit (c_in: capacitance on
    the pump's output besides C1), and the R1 precharge switch (c1: C1)."""
    t_pre_end, t_hold_end, t_stop = hold_times()
    tols = {n: SETTLE_TOL for n in SETTLE_NODES}
    tols.update({"xcp.vz": BALANCE_TOL, "xcp.dum": BALANCE_TOL})
    settle_en = max(settle_after(t, w[n], T_EN, t_hold_end - 10e-9, t_hold_end, tol)
                    for n, tol in tols.items())
    settle_hold = max(settle_after(t, w[n], t_hold_end, t_stop - 10e-9, t_stop, tol)
                      for n, tol in tols.items())
    s = (t > t_pre_end) & (t < t_hold_end)
    err = w["vctrl"][s] - w["vmid"][s]
    last = (t > t_hold_end - 20e-9) & (t < t_hold_end)
    offset = float(np.mean(w["cpout"][last] - w["vmid"][last]))

    # precharge: the buffer fills C1 through the pre switch and the rest on its own node
    p = (t > T_EN) & (t < t_pre_end)
    tp = t[p]
    dn1 = np.gradient(w["xlpf.n1"][p], tp)
    dout = np.gradient(w["cpout"][p], tp)
    i_buf = c1 * dn1 + c_in * dout
    lag = w["vmid"][p] + offset - w["cpout"][p]
    i_max = float(np.max(np.abs(i_buf)))
    lin = (np.abs(i_buf) < 0.7 * i_max) & (np.abs(lag) > 3e-3) & (np.sign(lag) == np.sign(i_buf))
    if np.count_nonzero(lin) < 5:
        raise ModelError("too few precharge samples to read the hold buffer's resistance")
    r_hold = float(np.median(lag[lin] / i_buf[lin]))
    drop = w["cpout"][p] - w["xlpf.n1"][p]
    sw = (np.abs(drop) > 3e-3) & (np.abs(dn1) > 0)
    if np.count_nonzero(sw) < 5:
        raise ModelError("too few precharge samples to read the R1 precharge switch")
    r_pre1 = float(np.median(drop[sw] / (c1 * dn1[sw])))
    # vmid from en to the end of the search, then held at its last value
    grid = np.append(np.linspace(0, t_hold_end - T_EN, 71), 1.0)
    vmid = np.interp(T_EN + grid, t, w["vmid"])
    if not (r_hold > 0 and r_pre1 > 0):
        raise ModelError("the hold buffer's resistance or the precharge switch is not positive")
    return {"settle_en": settle_en, "settle_hold": settle_hold,
            "hold_error": float(np.max(np.abs(err))), "hold_offset": offset,
            "hold_r": r_hold, "hold_i": i_max, "r_pre1": r_pre1,
            "vmid_t": grid, "vmid_v": vmid}


def bias_figures(t, vbn, ra, i_start, vdd, t_en=T_EN, t_stop=BIAS_STOP):
    """From a bias run: the time after en at which vbn and Iref's node ra come within 1 mV of their
    final values (means over the run's last BIAS_FINAL), Iref's error against (vdd/2)/R in per
    cent (ra against vdd/2), and the start-up device's current once latched (its mean magnitude
    over the same interval)."""
    t = _finite(t, "bias run time")
    last = (t >= t_stop - BIAS_FINAL) & (t <= t_stop)
    if np.count_nonzero(last) < 3:
        raise ModelError("the bias run has no final interval")
    vbn_final, ra_final = float(np.mean(vbn[last])), float(np.mean(ra[last]))
    if vbn_final < 0.1 or ra_final < 0.25 * vdd:
        raise ModelError(f"the bias did not start (vbn {vbn_final:.3f} V, ra {ra_final:.3f} V)")
    settle = max(settle_after(t, w, t_en, t_stop - BIAS_FINAL, t_stop, SETTLE_TOL)
                 for w in (vbn, ra))
    return {"settle": settle, "iref_error_pct": (ra_final / (vdd / 2) - 1) * 100,
            "startup_a": float(np.mean(np.abs(i_start[last])))}


def lpf_hop_figures(t, v_in, v_n1, i_pre, c1, r1a, r1b, t0, t1):
    """From the filter's DN pulse train: the zero's resistance (the drop from C1 to the filter's
    input integrated over the train, over the charge C1 gave up), the fast switch's resistance
    that it implies (R1b in series with R1a and the switch in parallel), the charge through the
    R1 precharge switch's devices (i_pre: their currents, one column each) as a share of C1's, and
    the largest drop."""
    t = _finite(t, "filter run time")
    s = (t >= t0) & (t <= t1)
    if np.count_nonzero(s) < 10:
        raise ModelError("the filter run has too few samples in its pulse train")
    dq = c1 * (np.interp(t1, t, v_n1) - np.interp(t0, t, v_n1))
    if not dq < 0:
        raise ModelError("C1 gave up no charge over the DN pulse train")
    drop = v_n1 - v_in
    r_zero = float(np.trapezoid(drop[s], t[s]) / -dq)
    q_pre = sum(np.trapezoid(np.abs(np.asarray(i)[s]), t[s]) for i in i_pre)
    x = r_zero - r1b
    if not 0 < x < r1a / 2:
        raise ModelError(f"the zero's resistance {r_zero:.0f} ohm is not between R1b and "
                         "R1b + R1a/2: the fast switch is open or a switch that should be off "
                         "conducts")
    return {"r_zero": r_zero, "r_fast": 1 / (1 / x - 1 / r1a), "pre_pct": q_pre / -dq * 100,
            "drop_max": float(np.max(drop[s]))}


def band_serving(table, levels, f):
    """The band whose tuning curve (table[b] over levels) reaches f nearest the middle of its
    window; where none reaches it, the band whose middle is nearest f by ratio."""
    table = _finite(table, "tuning curves")
    mid = 0.5 * (levels[0] + levels[-1])
    best, best_d = None, None
    for b, row in enumerate(table):
        if np.any(np.diff(row) <= 0):
            raise ModelError(f"band {b}'s tuning curve does not rise")
        if row[0] <= f <= row[-1]:
            d = abs(np.interp(f, row, levels) - mid)
            if best_d is None or d < best_d:
                best, best_d = b, d
    if best is None:
        middle = [np.interp(mid, levels, row) for row in table]
        best = int(np.argmin(np.abs(np.log(np.asarray(middle) / f))))
    return best


def scaled_table(table, measured, levels=None, at=None):
    """Every band's curve at other conditions: table times the mean ratio, level by level, of
    the bands measured there (measured: band -> curve), with the measured bands as measured.
    With at (indices into levels), the measured curves hold only those levels: each band's
    ratio is interpolated in the control voltage between them, so that a measured band keeps
    its measured points and takes the table's shape between them."""
    table = _finite(table, "tuning curves")
    if not measured:
        raise ModelError("no band measured at the other conditions")
    cols = list(range(table.shape[1])) if at is None else list(at)
    if levels is not None and len(levels) != table.shape[1]:
        raise ModelError("levels and tuning curves differ in length")
    if at is not None and (levels is None or cols != sorted(set(cols)) or len(cols) < 2):
        raise ModelError("measured levels must be rising indices into levels")

    def full(b, f):
        f = _finite(f, "measured curve")
        if f.shape != (len(cols),):
            raise ModelError(f"band {b}'s measured curve has {f.size} points, {len(cols)} expected")
        r = f / table[b][cols]
        return r if at is None else np.interp(levels, np.asarray(levels)[cols], r)
    ratios = {b: full(b, f) for b, f in measured.items()}
    out = table * np.mean(list(ratios.values()), axis=0)
    for b, r in ratios.items():
        out[b] = table[b] * r
    return out


def window_frequencies(t, v, windows, vdd):
    """Mean frequency from v's rising edges at vdd/2 inside each window, over an even number of
    periods: the injected divider loads alternate VCO edges, so that its periods alternate
    (about 0.4 % at tt), and an odd count would bias each level by up to half of that."""
    e = measure.crossings(t, v, vdd / 2, "rise")
    out = []
    for a, b in windows:
        w = measure.inside(e, a, b)
        out.append(measure.frequency(w[:w.size - 1 + w.size % 2]))
    return np.array(out)


def _bits(codes):
    return np.array([[(c >> k) & 1 for k in range(5)] for c in codes], dtype=float)


VCO_FIT_ORDER = 3


def _vco_design(weights, codes):
    cap = _bits(codes) @ np.concatenate(([1.0], weights))
    return np.vstack([cap ** k for k in range(VCO_FIT_ORDER + 1)]).T


def _vco_inner(weights, codes, periods):
    x = _vco_design(weights, codes)
    coef = np.array([np.linalg.lstsq(x / periods[:, j:j + 1], np.ones(len(codes)), rcond=None)[0]
                     for j in range(periods.shape[1])]).T
    return (x @ coef) / periods - 1, coef


def vco_fit(codes, freqs, start=None, hold=()):
    """The oscillator's period at each control level as a cubic in the bank's capacitance,
    sum of bit_k w_k with w_0 = 1 and w_1..w_4 fitted (the bits' switches and wiring make the
    weights differ from 2^k, and the fastest bands run short of a straight line): freqs[i, j] is
    f_vco of band codes[i] at level j. Relative error least squares, Gauss-Newton on the
    weights from start (default binary), those of the bits in hold (1..4) kept at start's.
    Returns (weights, coefficients)."""
    codes = list(codes)
    f = _finite(freqs, "oscillator frequencies")
    if f.ndim != 2 or f.shape[0] != len(codes) or np.any(f <= 0):
        raise ModelError("oscillator frequencies must be positive, one row a band")
    if len(set(codes)) < VCO_FIT_ORDER + 5:
        raise ModelError(f"{len(set(codes))} bands are too few for the fit")
    periods = 1 / f
    w = np.array(start if start is not None else [2.0, 4.0, 8.0, 16.0], dtype=float)
    free = [k for k in range(4) if k + 1 not in hold]
    for _ in range(60):
        r, _ = _vco_inner(w, codes, periods)
        jac = np.zeros((r.size, len(free)))
        for i, k in enumerate(free):
            dw = w.copy()
            dw[k] *= 1 + 1e-6
            jac[:, i] = (_vco_inner(dw, codes, periods)[0] - r).ravel() / (w[k] * 1e-6)
        step = np.zeros(4)
        step[free] = np.linalg.lstsq(jac, -r.ravel(), rcond=None)[0]
        w = w + step
        # the difference Jacobian's noise floor: a weight that one band alone sets never
        # settles below it
        if np.max(np.abs(step / w)) < 1e-7:
            break
    else:
        raise ModelError("the oscillator fit does not converge")
    return w, _vco_inner(w, codes, periods)[1]


def vco_predict(fit, codes):
    w, coef = fit
    period = _vco_design(w, codes) @ coef
    if np.any(period <= 0):
        raise ModelError("the oscillator fit gives a period that is not positive")
    return 1 / period


def trim_codes(kvco_f, target=0.40, icp_rel=None):
    """Band-to-trim codes: for each band (column of kvco_f, one row a corner run), the code c with
    Icp(c)/Icp(4) x Kvco/f nearest target in the worst run, by ratio. icp_rel: Icp(c)/Icp(4) for
    c = 0..7 (default (5 + c)/9)."""
    k = _finite(kvco_f, "Kvco/f")
    if k.ndim != 2 or np.any(k <= 0):
        raise ModelError("Kvco/f must be positive, one row a run")
    rel = np.asarray(icp_rel if icp_rel is not None else (5 + np.arange(8)) / 9, dtype=float)
    codes = []
    for col in k.T:
        worst = [np.max(np.abs(np.log(r * col / target))) for r in rel]
        codes.append(int(np.argmin(worst)))
    return codes


def mmd_figures(t, clk, rst_n, out, vdd, pins=MMD_PINS):
    """The divider's clock-to-out delay (mean from each out rising edge's clock edge), and its
    reset: clock rising edges from rst_n's release to the first out edge, the first cycles'
    lengths, whether its reset loads 8 or the pins, and the synchroniser's edges."""
    half = vdd / 2
    c = measure.crossings(t, clk, half, "rise")
    r = measure.crossings(t, rst_n, half, "rise")
    o = measure.crossings(t, out, half, "rise")
    if r.size != 1:
        raise ModelError("rst_n must rise once")
    o = o[o > r[0]]
    if o.size < 3 or c.size < 4:
        raise ModelError("too few out edges after the reset's release")
    period = float(np.median(np.diff(c)))
    k = np.searchsorted(c, o) - 1
    if np.any(k < 0):
        raise ModelError("an out edge before the first clock edge")
    delay = o - c[k]
    if np.any(delay <= 0) or np.any(delay >= period):
        raise ModelError("out does not follow a clock edge within one period")
    first = int(np.count_nonzero((c > r[0]) & (c <= c[k[0]])))
    cycles = np.rint(np.diff(o) / period).astype(int)
    if cycles[0] == 8 and np.all(cycles[1:] == pins):
        loads_pins, m_first = 0, 8
    elif np.all(cycles == pins):
        loads_pins, m_first = 1, pins
    else:
        raise ModelError(f"the divider's first cycles {list(cycles)} fit no reset rule")
    sync = first - m_first
    if sync < 0:
        raise ModelError("the first out edge comes before a whole first cycle")
    return {"delay": float(np.mean(delay)), "first": first, "cycles": cycles,
            "loads_pins": loads_pins, "sync": sync}


def write_params(path, p):
    """The model's parameter file: one 'key value ...' line each (model/params.cpp reads it)."""
    with open(path, "w") as f:
        f.write("# HUTIL loop model parameters, written by benches/model.py\n")
        for key, value in p.items():
            vals = np.atleast_1d(np.asarray(value, dtype=float))
            if vals.size == 0 or not np.all(np.isfinite(vals)):
                raise ModelError(f"parameter {key} is empty or not finite")
            f.write(key + " " + " ".join(f"{v:.9g}" for v in vals) + "\n")


# ---------------------------------------------------------------- filter values
R_FAST_STATED = 169.0    # hutil_lpf's fast switch, worst over the corners (its development runs)
R_PRE3_STATED = 451.0    # hutil_lpf's R3 precharge switch, likewise
R_PRE1_STATED = 338.0    # and its R1 precharge switch (the bench measures it where it holds)
ILFD_LOCK = (-0.23, 0.36)  # the divider's lock range off its free-running frequency (ratio 0.99):
                           # bench ilfd's plan, tt, 25 C, band 16, VCTRL 0.15 V, nominal devices,
                           # -24.1 % and beyond +34.7 % of f_vco/2 (the upper edge the VCO's reach)


def filter_values(c, netlist=None):
    """R1a, R1b, C1, C2, R3, C3 of hutil_lpf at this corner, by where each element sits (in-m1,
    m1-n1, in-out; n1, in, out to ground), each capacitor with its node's wire load."""
    text = open(netlist or hb.env("SIGNOFF_NETLIST")).read()
    m = re.search(r"^\.subckt\s+hutil_lpf\s+(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not m:
        raise ModelError("hutil_lpf is not in the cells' netlist")
    ports = m.group(1).split()
    if "vss" not in ports or "in" not in ports or "out" not in ports:
        raise ModelError(f"hutil_lpf's ports {ports} lack vss, in or out")
    where = {("in", "m1"): "r1a", ("m1", "n1"): "r1b", ("in", "out"): "r3",
             ("n1", "vss"): "c1", ("in", "vss"): "c2", ("out", "vss"): "c3", ("m1", "vss"): "cm1"}
    got = {}
    for ln in m.group(2).splitlines():
        f = ln.split()
        if len(f) < 4 or f[0][0].lower() not in "rc":
            continue
        key = where.get((f[1], f[2])) or where.get((f[2], f[1]))
        if key is None or (key[0] != f[0][0].lower() and key != "cm1"):
            continue
        try:
            got[key] = got.get(key, 0.0) + hb.netlist_value(f[3], c)
        except hb.BenchError as e:
            raise ModelError(f"hutil_lpf: {e}")
    for k in ("r1a", "r1b", "r3", "c1", "c2", "c3"):
        if k not in got:
            raise ModelError(f"hutil_lpf has no {k}")
    got.pop("cm1", None)
    # hutil_top's wire loads on the filter's input and output, and VCTRL's gate load
    got["c2"] += c["cwire"]
    got["c3"] += c["cwire"] + C_VCTRL_LOAD
    return got


# ---------------------------------------------------------------- runs
JOBS = int(os.environ.get("HUTIL_JOBS", "4"))   # ngspice runs side by side, one thread each
MODEL_BIN = os.path.join(hb.ROOT, "build", "model", "hutil_model")


def band_guess(measured, band, c):
    """Mid-window f_vco expected on a band: the tt estimate of bench vco scaled to this corner
    before any band is measured, then the period interpolated in the code between the measured
    bands nearest either side."""
    import vco
    if not measured:
        return vco.CORNER_SPEED.get(c["process"], 1.0) * vco.F0_TT / (1 + vco.ALPHA * band), 1.45
    codes = sorted(measured)
    periods = [1 / measured[b] for b in codes]
    if len(codes) == 1:
        return measured[codes[0]] * (1 + vco.ALPHA * codes[0]) / (1 + vco.ALPHA * band), 1.5
    if codes[0] <= band <= codes[-1]:
        gap = min(abs(band - b) for b in codes)
        # the period runs nearly straight in the code between measured bands
        return 1 / np.interp(band, codes, periods), 1.2 if gap <= 2 else 1.25
    # outside: the period extended along the nearest two bands measured
    a, b = (0, 1) if band < codes[0] else (-2, -1)
    slope = (periods[b] - periods[a]) / (codes[b] - codes[a])
    return 1 / max(periods[b] + slope * (band - codes[b]), 0.3 * periods[b]), 1.35


def run_vco_band(c, band, f_guess, spread, divider=False, inc=None, tag="", levels=None):
    """One band's run; once more with wider windows if a window held too few edges."""
    for attempt in (spread, 1.8):
        text, windows, name = vco_deck(c, band, f_guess, attempt, divider, inc, tag, levels)
        hb.run(text, name)
        t, waves = hb.read_wrdata(os.path.join(hb.run_dir(), name + ".dat"), 3 if divider else 2)
        try:
            f_vco = window_frequencies(t, waves[0], windows, c["vdd"])
            break
        except measure.MeasureError:
            if attempt == 1.8:
                raise
            print(f"note: band {band}: too few edges in a window, run again wider", file=sys.stderr)
    half = c["vdd"] / 2
    out2 = measure.inside(measure.crossings(t, waves[1], half, "rise"), windows[0][0])
    if not measure.edge_ratio_ok(measure.crossings(t, waves[0], half, "rise"), out2, 2):
        raise ModelError(f"band {band}: the injected divider does not divide by two")
    free = None
    if divider:
        ends = [windows[0], windows[-1]]
        free = window_frequencies(t, waves[2], ends, c["vdd"]) / (f_vco[[0, -1]] / 2)
    return f_vco, free


def run_bias(c, tag, conditions, cal):
    """One bias run and its figures; at half the time step if ngspice stops on its step (on the
    kit inverter's extracted nodes)."""
    inc = includes_at(tag, **conditions)
    vdd = conditions.get("vdd", c["vdd"])
    for step in (BIAS_STEP, BIAS_STEP / 2):
        try:
            hb.run(bias_deck(c, tag, inc, cal, step), f"bias_{tag}")
            break
        except hb.BenchError as e:
            if step != BIAS_STEP or "Timestep too small" not in open(
                    os.path.join(hb.run_dir(), f"bias_{tag}.log"), errors="replace").read():
                raise
            print(f"note: bias run {tag}: ngspice stopped on its step, run again at half ({e})",
                  file=sys.stderr)
    t, (vbn, ra, i_start, _) = hb.read_wrdata(os.path.join(hb.run_dir(), f"bias_{tag}.dat"), 4)
    return bias_figures(t, vbn, ra, i_start, vdd)


def run_lpf_hop(c, fv, cal):
    """The filter's hop deck and its figures; at HOP_STEPS' second step if ngspice stops on the
    first (on a kit inverter's extracted node)."""
    for step in HOP_STEPS:
        try:
            hb.run(lpf_hop_deck(c, cal, step), "lpf_hop")
            break
        except hb.BenchError as e:
            log = os.path.join(hb.run_dir(), "lpf_hop.log")
            text = open(log, errors="replace").read() if os.path.isfile(log) else ""
            if step == HOP_STEPS[-1] or "Timestep too small" not in text:
                raise
            os.replace(log, os.path.join(hb.run_dir(), "lpf_hop.stalled.log"))
            print(f"note: lpf_hop: ngspice stopped on its step, run again at {HOP_STEPS[-1]:g} s "
                  f"({e})", file=sys.stderr)
    t, (v_in, v_n1, i_n, i_p) = hb.read_wrdata(os.path.join(hb.run_dir(), "lpf_hop.dat"), 4)
    return lpf_hop_figures(t, v_in, v_n1, (i_n, i_p), fv["c1"], fv["r1a"], fv["r1b"],
                           *hop_times())


DRIFT_CONDITIONS = ((0.735, -40), (0.665, 125), (0.665, -40), (0.735, 125))   # (vdd, temp):
# the two extremes, then each one's supply at the other's temperature (the supply's step)
DRIFT_CHANNELS = (14.4, 12.96)        # held, then hopped to, after the drift


def drift_tables(c, pool, table, levels):
    """Tuning curves at each of DRIFT_CONDITIONS at this process corner: the band serving the
    first channel (at this corner's own conditions) measured at all four, the bands serving
    either channel at the two extremes measured there, every other band scaled (scaled_table).
    Returns (tables, measured bands per condition)."""
    f_ch = [2 * n / T_REF for n in DRIFT_CHANNELS]
    ref = band_serving(table, levels, f_ch[0])
    incs = [includes_at(f"drift{k}", vdd=v, temp=t) for k, (v, t) in enumerate(DRIFT_CONDITIONS)]

    def submit(k, b, f_guess, spread):
        return pool.submit(run_vco_band, c, b, f_guess, spread, False,
                           incs[k], f"drift{k}", [levels[j] for j in DRIFT_POINTS])
    # the reference band within the conditions' spread of the corner's curve (about +-20 %)
    runs = {k: {ref: submit(k, ref, mid_frequency(table[ref]), 1.5)}
            for k in range(len(DRIFT_CONDITIONS))}
    measured = {k: {ref: r[ref].result()[0]} for k, r in runs.items()}
    for k in (0, 1):
        guess = scaled_table(table, measured[k], levels, DRIFT_POINTS)
        more = {band_serving(guess, levels, f) for f in f_ch} - {ref}
        # the others a band or two away, guessed from the reference band's ratio
        extra = {b: submit(k, b, mid_frequency(guess[b]), 1.2) for b in sorted(more)}
        measured[k].update({b: r.result()[0] for b, r in extra.items()})
    tables = [scaled_table(table, measured[k], levels, DRIFT_POINTS)
              for k in range(len(DRIFT_CONDITIONS))]
    return tables, {k: sorted(m) for k, m in measured.items()}, ref


STALL_RERUNS = (("method=trap", "method=gear"), ("method=trap", "method=trap chgtol=1e-17"))


def run_stalling(deck, name):
    """hb.run; where ngspice stops with 'timestep too small' (a Newton failure that follows the
    exact step sequence), the deck again with Gear's method, then under
    truncation control, as bench mmd does."""
    for k in range(len(STALL_RERUNS) + 1):
        try:
            return hb.run(deck if k == 0 else deck.replace(*STALL_RERUNS[k - 1]), name)
        except hb.BenchError:
            log = os.path.join(hb.run_dir(), f"{name}.log")
            text = open(log, errors="replace").read() if os.path.isfile(log) else ""
            if (k == len(STALL_RERUNS) or "Timestep too small" not in text
                    or ".options method=trap" not in deck):
                raise
            os.replace(log, os.path.join(hb.run_dir(), f"{name}.stalled{k + 1}.log"))
            print(f"note: {name}: ngspice stopped at too small a step; run again with "
                  f"{STALL_RERUNS[k][1]}", file=sys.stderr)


def characterise(c, pool):
    """Every block at this corner; returns the measured figures and the model's parameters."""
    folder = hb.run_dir()
    vdd = c["vdd"]
    # the code the calibration finds on the nominal die at this corner: every deck runs the pump
    # at it, and the model takes the currents measured there
    cal, cal_saturated = cp_seeds.nominal_code(c)
    jobs = {name: pool.submit(run_stalling, deck, name) for name, deck in
            (("hold_c1_low", hold_deck(c, "c1_low", cal)),
             ("hold_c1_high", hold_deck(c, "c1_high", cal)),
             ("cp_dc", cp_dc_deck(c, cal)), ("pulse", pulse_deck(c, cal)), ("mmd", mmd_deck(c)))}
    fv = filter_values(c)
    bias_jobs = {tag: pool.submit(run_bias, c, tag, cond, cal) for tag, cond in bias_runs(c)}
    hop_job = pool.submit(run_lpf_hop, c, fv, cal)
    seeds, bias_dies = cp_seeds.start(c, pool), bias_seeds.start(c, pool)

    # oscillator bands, each guessed from those measured before it
    measured, f_bands = {}, {}

    ratios = {}

    def measure_bands(bands):
        runs = {b: pool.submit(run_vco_band, c, b, *band_guess(measured, b, c), b in DIV_BANDS)
                for b in bands}
        for b, r in runs.items():
            f_bands[b], free = r.result()
            measured[b] = mid_frequency(f_bands[b])
            if free is not None:
                ratios[b] = free
    # each pair guessed from the bands measured before it, the nearest first
    for pair in ([0, 16], [4, 8], [1, 2], [3, 7], [15]):
        measure_bands([b for b in pair if b in VCO_BANDS])
    if 31 in VCO_BANDS and measured[16] > F_SEARCH_ABOVE_16:
        measure_bands([31])
    codes = sorted(f_bands)
    freqs = np.array([f_bands[b] for b in codes])
    fit = vco_fit(codes, freqs)
    # each check band predicted by a fit without it; a bit that one remaining band alone carries
    # keeps the whole fit's weight, since fitted on one band it runs away
    check_err = 0.0
    for b in VCO_CHECK:
        rest = [k for k in codes if k != b]
        alone = [k for k in range(1, 5) if sum((x >> k) & 1 for x in rest) < 2]
        part = vco_fit(rest, np.array([f_bands[k] for k in rest]), fit[0], alone)
        check_err = max(check_err, np.max(np.abs(vco_predict(part, [b])[0] / f_bands[b] - 1)) * 100)
    top = max(codes)
    table = np.zeros((32, len(vco_levels(vdd))))
    table[:top + 1] = vco_predict(fit, range(top + 1))
    if top < 31:
        # above the last band measured: its period grows by the step of the two before it
        p_top, p_prev = 1 / table[top], 1 / table[top - 1]
        for b in range(top + 1, 32):
            table[b] = 1 / (p_top + (b - top) * (p_top - p_prev))
    for b in codes:
        table[b] = f_bands[b]             # measured bands as measured
    fit_err = np.max(np.abs(vco_predict(fit, codes) / freqs - 1)) * 100
    drift = drift_tables(c, pool, table, vco_levels(vdd))

    for j in jobs.values():
        j.result()
    out = {}
    v_cp, cur = cp_curves(cp_dc_rows(np.loadtxt(os.path.join(folder, "cp_dc.dat"), ndmin=2), vdd),
                         cp_cases(), vdd)
    out["cp"] = (v_cp, cur)
    out["cal"], out["cal_saturated"] = cal, cal_saturated
    t, (ref, fb, up, dn, i_out) = hb.read_wrdata(os.path.join(folder, "pulse.dat"), 5)
    t_rst, q = pulse_figures(t, ref, fb, up, dn, i_out, vdd)
    names = ["cpout", "vctrl", "vmid", "xlpf.n1", "xcp.vz", "xcp.dum"] + SETTLE_NODES
    holds = {}
    for case in HOLD_CASES:
        t, waves = hb.read_wrdata(os.path.join(folder, f"hold_{case}.dat"), len(names))
        holds[case] = hold_figures(t, dict(zip(names, waves)), fv["c1"], fv["c2"] + fv["c3"])
    t, (clk, rst, o) = hb.read_wrdata(os.path.join(folder, "mmd.dat"), 3)
    mmd = mmd_figures(t, clk, rst, o, vdd)
    out["seeds"], out["bias_seeds"] = cp_seeds.finish(seeds), bias_seeds.finish(bias_dies)
    out.update(bias={tag: j.result() for tag, j in bias_jobs.items()}, lpf_hop=hop_job.result(),
               drift=drift)
    out.update(t_rst=t_rst, q=q, holds=holds, mmd=mmd, filter=fv, vco_table=table,
               vco_codes=codes, vco_fit_err=fit_err, vco_check_err=check_err, ratios=ratios,
               levels=vco_levels(vdd), div_levels=[vco_levels(vdd)[0], vco_levels(vdd)[-1]])
    return out


def pump_law_params(cal):
    """The model's code law from the pump's, (CAL_BASE + c)/(CAL_BASE + c0) of the current at the
    nominal die's code c0 = cal, at which every deck measures the pump: written as the model's
    1 + s (c - c0) with s = 1/(CAL_BASE + c0), which is the same law."""
    if not (isinstance(cal, (int, np.integer)) and 0 <= cal < cp_seeds.CAL_CODES):
        raise ModelError(f"the nominal die's code {cal!r} is not a code")
    return {"cp_cal_nominal": int(cal), "cp_cal_step": 1.0 / (cp_seeds.CAL_BASE + int(cal))}


def model_params(c, m):
    """The model's parameter file entries from characterise()'s results."""
    v_cp, cur = m["cp"]
    mid = c["vdd"] / 2
    i_up = np.interp(mid, v_cp, cur[("up", 0, 4)])
    i_dn = np.interp(mid, v_cp, cur[("dn", 0, 4)])
    p = {"f_ref": 1 / T_REF, "vdd": c["vdd"], "t_rst": m["t_rst"], "cp_cal_code": m["cal"],
         # the charge at zero lag less what the reset pulse's overlap of UP and DN gives
         "q_sw": m["q"][0] - (i_up - i_dn) * m["t_rst"] - np.interp(mid, v_cp, cur[("off", 0, 4)]) * T_REF,
         "cp_v": v_cp, "cp_off": cur[("off", 0, 4)], **pump_law_params(m["cal"])}
    for (side, gear, code), i in cur.items():
        if side != "off":
            p[f"cp_{side}_{'fast' if gear else 'normal'}_{code}"] = i
    h = m["holds"]["c1_low"]
    p.update(vmid_t=h["vmid_t"], vmid_v=h["vmid_v"], hold_offset=h["hold_offset"],
             hold_r=h["hold_r"], hold_i=h["hold_i"],
             cp_settle_en=max(x["settle_en"] for x in m["holds"].values()),
             cp_settle_hold=max(x["settle_hold"] for x in m["holds"].values()))
    p.update({k: m["filter"][k] for k in ("r1a", "r1b", "c1", "c2", "r3", "c3")})
    p.update(r_fast=m["lpf_hop"]["r_fast"], r_pre1=h["r_pre1"], r_pre3=R_PRE3_STATED)
    p["vco_v"] = m["levels"]
    for b in range(32):
        p[f"vco_band_{b}"] = m["vco_table"][b]
    p["ilfd_v"] = m["div_levels"]
    p["ilfd_bands"] = sorted(m["ratios"])
    for b, r in m["ratios"].items():
        p[f"ilfd_ratio_{b}"] = r
    p["ilfd_lock_low"], p["ilfd_lock_high"] = ILFD_LOCK
    tables = m["drift"][0]
    p["vco_at_vdd"] = [v for v, _ in DRIFT_CONDITIONS]
    p["vco_at_temp"] = [t for _, t in DRIFT_CONDITIONS]
    for k, tab in enumerate(tables):
        for b in range(32):
            p[f"vco_at_{k}_band_{b}"] = tab[b]
    mm = m["mmd"]
    p.update(mmd_delay=mm["delay"], mmd_sync=mm["sync"], mmd_sample=3,
             mmd_reset_loads_pins=mm["loads_pins"])
    dies = m["seeds"].get("cp") if isinstance(m["seeds"], dict) else None
    if dies:
        p.update(pump_die_params({"calibrated": calibrated_dies(dies, m["cp"], c["vdd"])}, m["cp"]))
    return p


def calibrated_dies(dies, nominal, vdd):
    """seed -> (v, up, dn) at trim code 4 for the model: each die's UP and DN as the nominal pump's
    curves (nominal: (v, {(side, gear, code): current}) of cp_curves) times the die's UP and DN at
    mid-window after its calibration (cp seeds) over the nominal curves' there. The die's draws
    act on the magnitudes; over the window its curves take the nominal pump's shape."""
    v_n, cur = nominal
    ref = {side: float(np.interp(vdd / 2, v_n, cur[(side, 0, 4)])) for side in ("up", "dn")}
    if not all(np.isfinite(x) and x > 0 for x in ref.values()):
        raise ModelError("the nominal pump's mid-window currents are not positive")
    out = {}
    for d in dies:
        s, up, dn = d.get("seed"), d.get("up"), d.get("dn")
        if s is None or s in out:
            raise ModelError(f"pump die {s!r} missing or listed twice")
        if not all(isinstance(x, float) and np.isfinite(x) and x > 0 for x in (up, dn)):
            raise ModelError(f"pump die {s}: UP {up!r} or DN {dn!r} not a positive current")
        out[s] = (np.asarray(v_n, dtype=float), np.asarray(cur[("up", 0, 4)]) * up / ref["up"],
                  np.asarray(cur[("dn", 0, 4)]) * dn / ref["dn"])
    return out


def pump_die_params(seeds, nominal=None):
    """The model's pump-die entries from cp_seeds.finish()'s result: its "calibrated" entry,
    where there is one, maps each seed to (v, up, dn), the calibrated pump's UP and DN
    magnitudes (A) against its output voltage v, one row per trim code 0..7 in normal gear; or
    one row alone, at code 4, which the other codes then take times the nominal pump's ratio of
    code c to code 4 at each v (nominal: (v_cp, {(side, 0, code): current}) of cp_curves).
    {} where there is none: uncalibrated, the dies' pumps run 0.16x to 3.4x of nominal, no loop
    to judge, and the sweep runs on the nominal pump alone."""
    cal = seeds.get("calibrated") if isinstance(seeds, dict) else None
    if not cal:
        return {}
    p = {"pump_dies": sorted(cal)}
    for s in sorted(cal):
        if int(s) != s or s < 1:
            raise ModelError(f"pump die {s!r} is not a seed number")
        v, up, dn = (_finite(x, f"pump die {s}") for x in cal[s])
        if v.ndim != 1 or v.size < 2 or np.any(np.diff(v) <= 0):
            raise ModelError(f"pump die {s}: its output voltages do not rise")
        if up.shape == dn.shape == (v.size,):
            if nominal is None:
                raise ModelError(f"pump die {s}: code 4 alone and no nominal pump to scale it by")
            v_n, cur = nominal
            up, dn = (np.array([x * np.interp(v, v_n, cur[(side, 0, code)]) /
                                np.interp(v, v_n, cur[(side, 0, 4)]) for code in range(8)])
                      for x, side in ((up, "up"), (dn, "dn")))
        if up.shape != (8, v.size) or dn.shape != (8, v.size):
            raise ModelError(f"pump die {s}: UP and DN must be 8 codes by {v.size} points")
        if np.any(up <= 0) or np.any(dn <= 0):
            raise ModelError(f"pump die {s}: a current is not positive")
        p[f"pump_die_{s}_v"] = v
        for code in range(8):
            p[f"pump_die_{s}_up_{code}"] = up[code]
            p[f"pump_die_{s}_dn_{code}"] = dn[code]
    return p


def build_model():
    """The model's program, built from source by make (a no-op when it is up to date)."""
    rc = subprocess.call(["make", "-s", "-C", hb.ROOT, "build/model/hutil_model"],
                         stdout=sys.stderr)
    if rc != 0 or not os.path.isfile(MODEL_BIN):
        raise ModelError("the loop model does not build")


def run_model(params_file, *args):
    """Runs the model's program; returns its figures as (name, value) pairs in order."""
    r = subprocess.run([MODEL_BIN, params_file, *args], capture_output=True, text=True)
    sys.stderr.write(r.stderr)
    figures = []
    for line in r.stdout.splitlines():
        m = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if not m:
            raise ModelError(f"the loop model printed {line!r}")
        figures.append((m.group(1), float(m.group(2))))
    return figures, r.returncode


def emit_blocks(c, m):
    """The block figures of characterise()."""
    v_cp, cur = m["cp"]
    for gear, name in ((0, "icp_ua"), (1, "icp_fast_ua")):
        for side in ("up", "dn"):
            for v in window_ends(c["vdd"]):
                hb.emit(name, np.interp(v, v_cp, cur[(side, gear, 4)]) * 1e6)
    hb.emit("pfd_reset_ps", m["t_rst"] * 1e12)
    hb.emit("cp_offset_fc", m["q"][0] * 1e15)
    hb.emit("cp_cal_code_nominal", m["cal"])
    hb.emit("cp_cal_saturated_nominal", int(m["cal_saturated"]))
    cp_seeds.emit(m["seeds"])
    bias_seeds.emit(m["bias_seeds"])
    mid = c["vdd"] / 2
    for k, side in ((1, "up"), (2, "dn")):
        ask = np.interp(mid, v_cp, cur[(side, 0, 4)]) * abs(PULSE_CYCLES[k])
        hb.emit("cp_charge_ratio", abs(m["q"][k] - m["q"][0]) / ask)
    for case, h in m["holds"].items():
        hb.emit("hold_error_mv", h["hold_error"] * 1e3)
    settle_en = max(h["settle_en"] for h in m["holds"].values())
    settle_hold = max(h["settle_hold"] for h in m["holds"].values())
    hb.emit("cp_settle_en_ns", settle_en * 1e9)
    hb.emit("cp_settle_hold_ns", settle_hold * 1e9)
    hb.emit("cp_settle_ns", max(settle_en, settle_hold) * 1e9)
    table = m["vco_table"]
    for b in range(32):
        f = table[b]
        hb.emit("kvco_per_v", kvco_f_mid(m["levels"], f))
    hb.emit("vco_fit_error_pct", m["vco_fit_err"])
    hb.emit("vco_check_error_pct", m["vco_check_err"])
    for b, r in sorted(m["ratios"].items()):
        for x in r:
            hb.emit("divider_ratio", x)
    for tag, f in m["bias"].items():
        crossing = tag == "tp125" and at_bias_crossing(c)
        suffix = "_crossing" if crossing else ""
        hb.emit("bias_settle_ns" + suffix, f["settle"] * 1e9)
        hb.emit("iref_error_pct" + suffix, f["iref_error_pct"])
        hb.emit("bias_startup_na" + suffix, f["startup_a"] * 1e9)
    h = m["lpf_hop"]
    hb.emit("lpf_zero_ohm", h["r_zero"])
    hb.emit("lpf_fast_switch_ohm", h["r_fast"])
    hb.emit("lpf_pre_switch_pct", h["pre_pct"])
    hb.emit("lpf_drop_max_v", h["drop_max"])
    tables, measured, ref = m["drift"]
    f_cold, f_hot = (mid_frequency(tables[k][ref]) for k in (0, 1))
    hb.emit("vco_drift_pct", (f_cold / f_hot - 1) * 100)
    hb.emit("mmd_delay_ps", m["mmd"]["delay"] * 1e12)
    hb.emit("mmd_first_edge", m["mmd"]["first"])
    hb.emit("mmd_reset_loads_pins", m["mmd"]["loads_pins"])


def read_params(path):
    """A parameter file as write_params wrote it: key -> array."""
    out = {}
    for line in open(path):
        f = line.split("#")[0].split()
        if f:
            try:
                out[f[0]] = np.array([float(x) for x in f[1:]])
            except ValueError:
                raise ModelError(f"{path}: garbled line {line.strip()!r}")
    return out


def kvco_per_band(params):
    """Kvco/f at mid-window of every band, from a parameter file's tuning curves
    (kvco_f_mid)."""
    return np.array([kvco_f_mid(params["vco_v"], params[f"vco_band_{b}"]) for b in range(32)])


F_SERVED = (4.0e9, 7.2e9)     # f_vco the bands must serve


def kvco_spans(params):
    """Kvco/f of every band on each segment of its tuning curve (one row a segment, low end
    first), NaN on bands that serve no part of F_SERVED."""
    v = params["vco_v"]
    out = np.full((len(v) - 1, 32), np.nan)
    for b in range(32):
        f = params[f"vco_band_{b}"]
        if f[-1] < F_SERVED[0] or f[0] > F_SERVED[1]:
            continue
        for j in range(len(v) - 1):
            out[j, b] = (f[j + 1] - f[j]) / (v[j + 1] - v[j]) / (0.5 * (f[j] + f[j + 1]))
    return out


def linear_bandwidth(icp, kvco_per_2n, r1, c1, c2, r3, c3):
    """Closed-loop -3 dB bandwidth of the loop's continuous equations (as the model's
    LinearLoop): G = Icp Kvco/(2N) Z(s)/s, Z the filter's transimpedance to VCTRL."""
    f = np.logspace(5, 9, 4000)
    s = 2j * np.pi * f
    z = 1 / (s * c2 + 1 / (r1 + 1 / (s * c1)) + 1 / (r3 + 1 / (s * c3))) / (1 + s * r3 * c3)
    g = icp * kvco_per_2n * z / s
    h = np.abs(g / (1 + g))
    above = np.nonzero(h >= 1 / np.sqrt(2))[0]
    if above.size == 0 or above[-1] == f.size - 1:
        raise ModelError("no -3 dB point between 100 kHz and 1 GHz")
    k = above[-1]
    u = (h[k] - 1 / np.sqrt(2)) / (h[k] - h[k + 1])
    return float(np.exp(np.log(f[k]) + u * np.log(f[k + 1] / f[k])))


BANDWIDTH_TARGET = 5.657e6    # the middle of 4 to 8 MHz, by ratio


def print_trim_codes(paths):
    """The band-to-trim codes for one set of corners, from the parameter files of bench model's
    runs: for each band, the code whose linear-loop bandwidth (each run's pump and filter, the
    band's Kvco/f on each segment of its window) is nearest BANDWIDTH_TARGET by ratio in the
    worst case, over the runs where the band serves part of F_SERVED (at mid-window on every
    run where it serves none)."""
    runs = [read_params(p) for p in paths]

    def bandwidths(r, band, code, spans):
        mid = r["vdd"][0] / 2
        icp = 0.5 * sum(np.interp(mid, r["cp_v"], r[f"cp_{s}_normal_{code}"]) for s in ("up", "dn"))
        out = []
        for k in spans:
            # Kvco/(2N) = Kvco/f x f_ref in lock
            out.append(linear_bandwidth(icp, k * r["f_ref"][0], r["r1a"][0] + r["r1b"][0],
                                        r["c1"][0], r["c2"][0], r["r3"][0], r["c3"][0]))
        return np.array(out)
    codes, worst = [], []
    for b in range(32):
        samples = []
        for r in runs:
            k = kvco_spans(r)[:, b]
            samples.append(k[np.isfinite(k)])
        if not any(x.size for x in samples):
            samples = [np.array([kvco_per_band(r)[b]]) for r in runs]
        best = None
        for code in range(8):
            bw = np.concatenate([bandwidths(r, b, code, k) for r, k in zip(runs, samples) if k.size])
            err = np.max(np.abs(np.log(bw / BANDWIDTH_TARGET)))
            if best is None or err < best[0]:
                best = (err, code, bw.min(), bw.max())
        codes.append(best[1])
        worst.append(best[2:])
    print("trim codes, band 0..31: " + " ".join(map(str, codes)))
    lo, hi = min(w[0] for w in worst), max(w[1] for w in worst)
    print(f"linear-loop bandwidth with them: {lo / 1e6:.2f} .. {hi / 1e6:.2f} MHz over the "
          "bands, window segments and runs")
    return codes


SWEEP_NOTE = re.compile(r"^note: channel (\d+\.\d): band (\d+), trim \d, VCTRL (\d+) mV .*?"
                        r"Kvco/f ([\d.]+) /V")


def sweep_points(log):
    """[(N, band, VCTRL, Kvco/f)] of the every-channel sweep from a model run's notes (its
    command.log or the model's stderr): 65 channels or the input fails."""
    pts = []
    for line in open(log, errors="replace"):
        m = SWEEP_NOTE.match(line.strip())
        if m:
            pts.append((float(m.group(1)), int(m.group(2)), int(m.group(3)) * 1e-3,
                        float(m.group(4))))
    if sorted(n for n, *_ in pts) != [k / 10 for k in range(80, 145)]:
        raise ModelError(f"{log}: the sweep's channels are not N = 8.0 to 14.4 once each")
    return pts


def sweep_trim_codes(runs, fallback):
    """Band-to-trim codes from the every-channel sweep: runs is [(params, sweep_points)], one a
    corner run; each band takes the code whose linear loop, at every channel locked on that band
    in every run (its VCTRL and Kvco/f, the code's Icp there), lies nearest BANDWIDTH_TARGET by
    ratio in the worst case; a band on which no channel locks keeps fallback[band]. Returns
    (codes, {band: (least, greatest bandwidth) with its code})."""
    by_band = {}
    for r, pts in runs:
        for n, band, v, k in pts:
            by_band.setdefault(band, []).append((r, v, k))
    codes, spans = list(fallback), {}
    for band, at in sorted(by_band.items()):
        best = None
        for code in range(8):
            bw = []
            for r, v, k in at:
                icp = 0.5 * sum(np.interp(v, r["cp_v"], r[f"cp_{s}_normal_{code}"]) for s in ("up", "dn"))
                bw.append(linear_bandwidth(icp, k * r["f_ref"][0], r["r1a"][0] + r["r1b"][0],
                                           r["c1"][0], r["c2"][0], r["r3"][0], r["c3"][0]))
            err = max(abs(np.log(x / BANDWIDTH_TARGET)) for x in bw)
            if best is None or err < best[0]:
                best = (err, code, min(bw), max(bw))
        codes[band] = best[1]
        spans[band] = best[2:]
    return codes, spans


def main():
    import resource
    from concurrent.futures import ThreadPoolExecutor
    c = hb.corner()
    build_model()
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        m = characterise(c, pool)
    emit_blocks(c, m)
    params_file = os.path.join(hb.run_dir(), "model.params")
    params = model_params(c, m)
    if "pump_dies" not in params:
        print("note: bandwidth and peaking on the nominal pump alone: cp seeds give no calibrated "
              "die (uncalibrated dies are not judged)", file=sys.stderr)
    write_params(params_file, params)
    figures, rc = run_model(params_file, "figures")
    for name, value in figures:
        hb.emit(name, value)
    import noise                          # random jitter: ISF and .noise at this corner
    for name, value in noise.estimate(c, params_file)[0]:
        hb.emit(name, value)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"note: bench model used {(cpu.ru_utime + cpu.ru_stime) / 60:.1f} CPU-minutes",
          file=sys.stderr)
    if rc != 0:
        raise ModelError(f"the loop model could not run every case (exit {rc})")




# ---------------------------------------------------------------- the loop bench's comparison
def die_curves(die, v_cp, cur, vdd):
    """The pump curves cur (cp_curves' {(side, gear, code): current} against v_cp, the nominal
    pump at its calibrated code) with normal gear's UP and DN at every trim code replaced by a
    drawn die's, scaled as bench model scales its dies (calibrated_dies, pump_die_params): the
    nominal shape times the die's UP and DN at mid-window after its calibration (die: a
    cp_seeds.run_die result) over the nominal's there. Fast gear and the leakage stay nominal
    (the model's Params::on_die)."""
    cal = calibrated_dies([die], (v_cp, cur), vdd)
    p = pump_die_params({"calibrated": cal}, (v_cp, cur))
    s = die["seed"]
    out = dict(cur)
    for code in TRIM_CODES:
        out[("up", 0, code)] = p[f"pump_die_{s}_up_{code}"]
        out[("dn", 0, code)] = p[f"pump_die_{s}_dn_{code}"]
    return out


def loop_agreement(c, band, levels, f_vco, trim, cal, n_int, frac, settle, tr, die=None):
    """The model against the loop bench's two runs (row model_agreement), on this corner's
    pump and PFD (measured here on the nominal cells at calibration code cal, the nominal die's)
    and the band in use (its curve from the loop bench); with die (a cp_seeds.run_die result,
    the loop run on that drawn die), the model's pump is that die's (die_curves), the switches'
    charge and the reset pulse the nominal PFD's and pump's:
      settle: dict of the run settle's REF, FB and OUT2 rising edges ("ref", "fb", "out2"), its
        preset VCTRL, MMD and PFD releases and stop time ("vpre", "t_mmd", "t_pfd", "t_stop");
        the model runs from the same start (OUT2's phase and the FB delay read from the run's
        first edges), and the gap is the largest difference of the residual FB-to-REF phase
        error (the modulator's quantisation taken off, measure.residual_phase) over the REF
        edges of both, as a share of the run's phase step (trajectory_gap);
      tr: dict of run tr's filter charge and pump output against time ("t", "charge", "cpout")
        and its REF edges and phase errors, FB less REF ("ref", "err"); each cycle's charge is
        read as measure.correction_charges reads it (0.5 ns before the earlier edge to 1 ns
        after the later), the model's by its equations at the pump's output then, and the gap
        is a share of the charge of the largest error of those cycles (charge_gap).
    Returns (settle gap %, tr gap %)."""
    import concurrent.futures
    folder = hb.run_dir()
    with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
        # the pulse deck at the loop's trim code: on a drawn die the switches' charge left over
        # from the reset pulse (q_sw) depends on the code's UP and DN currents
        runs = [pool.submit(hb.run, cp_dc_deck(c, cal), "cp_dc"),
                pool.submit(hb.run, pulse_deck(c, cal, trim), "pulse")]
        for r in runs:
            r.result()
    build_model()
    vdd = c["vdd"]
    v_cp, cur = cp_curves(cp_dc_rows(np.loadtxt(os.path.join(folder, "cp_dc.dat"), ndmin=2), vdd),
                         cp_cases(), vdd)
    t, (ref, fb, up, dn, i_out) = hb.read_wrdata(os.path.join(folder, "pulse.dat"), 5)
    t_rst, q = pulse_figures(t, ref, fb, up, dn, i_out, vdd)
    # the switches' charge from the nominal pump's own currents, the die's currents after it
    q_sw = (q[0] - (np.interp(vdd / 2, v_cp, cur[("up", 0, trim)]) -
                    np.interp(vdd / 2, v_cp, cur[("dn", 0, trim)])) * t_rst
            - np.interp(vdd / 2, v_cp, cur[("off", 0, 4)]) * T_REF)
    if die is not None:
        cur = die_curves(die, v_cp, cur, vdd)

    r, f, o = (np.asarray(settle[k], dtype=float) for k in ("ref", "fb", "out2"))
    f_out2 = np.interp(settle["vpre"], levels, f_vco) / 2
    after = o[o > settle["t_mmd"]]
    fb_after = f[f > settle["t_mmd"]]
    if after.size < 9 or fb_after.size < 1:
        raise ModelError("run settle has too few OUT2 or FB edges after the MMD's release")
    delay = fb_after[0] - after[7]          # the behavioural MMD: FB on the 8th OUT2 edge
    if not 0 < delay < 1 / f_out2:
        raise ModelError("run settle's first FB edge does not follow its 8th OUT2 edge")
    fv = filter_values(c)
    p = {"f_ref": 1 / T_REF, "vdd": vdd, "t_rst": t_rst, "q_sw": q_sw,
         "cp_v": v_cp, "cp_off": cur[("off", 0, 4)]}
    for (side, gear, code), i in cur.items():
        if side != "off":
            p[f"cp_{side}_{'fast' if gear else 'normal'}_{code}"] = i
    p.update({k: fv[k] for k in ("r1a", "r1b", "c1", "c2", "r3", "c3")})
    p.update(r_fast=R_FAST_STATED, r_pre1=R_PRE1_STATED, r_pre3=R_PRE3_STATED,
             vco_v=levels, **{f"vco_band_{band}": f_vco},
             ilfd_v=[levels[0], levels[-1]], ilfd_bands=[band], **{f"ilfd_ratio_{band}": [1, 1]},
             ilfd_lock_low=ILFD_LOCK[0], ilfd_lock_high=ILFD_LOCK[1],
             mmd_delay=delay, mmd_sync=0, mmd_sample=3, mmd_reset_loads_pins=0)
    params = os.path.join(folder, "loop_model.params")
    write_params(params, p)
    case = os.path.join(folder, "loop_model.case")
    with open(case, "w") as fc:
        for k, v in (("band", band), ("trim", trim), ("vpre", settle["vpre"]),
                     ("phi0", 1 - after[0] * f_out2 + np.floor(after[0] * f_out2)),
                     ("n_int", n_int), ("frac", frac), ("t_mmd", settle["t_mmd"]),
                     ("t_pfd", settle["t_pfd"]), ("t_ref", r[0]), ("t_stop", settle["t_stop"])):
            fc.write(f"{k} {v:.15g}\n")
    trace = os.path.join(folder, "loop_model.trace")
    figures, rc = run_model(params, "settle", case, trace)
    if rc != 0:
        raise ModelError("the loop model's run settle stopped")
    mr, mf, mo = read_trace(trace)
    n = n_int + frac / 65536
    f_out = n / T_REF
    _, tr_s, err_s = measure.residual_phase(r, f, o, n, f_out)[:3]
    _, tr_m, err_m = measure.residual_phase(mr, mf, mo, n, f_out)[:3]
    settle_gap = trajectory_gap(tr_s, err_s, tr_m, err_m)

    # run tr: each cycle's charge, the run's and the model's
    t_tr, q_tr = np.asarray(tr["t"]), np.asarray(tr["charge"])
    cycles = [(te, e) for te, e in zip(tr["ref"], tr["err"])
              if te + min(e, 0) - 0.5e-9 >= t_tr[0] and te + max(e, 0) + 1e-9 <= t_tr[-1]]
    if len(cycles) < 3:
        raise ModelError("run tr has fewer than three whole cycles to compare")
    dq_run = [np.interp(te + max(e, 0) + 1e-9, t_tr, q_tr) - np.interp(te + min(e, 0) - 0.5e-9,
                                                                       t_tr, q_tr)
              for te, e in cycles]
    edges = os.path.join(folder, "loop_model.edges")
    with open(edges, "w") as fe:
        for te, e in cycles:
            fe.write(f"{te:.15e} {te + e:.15e} {np.interp(te, t_tr, tr['cpout']):.6f} {trim}\n")
    out = os.path.join(folder, "loop_model.charges")
    _, rc = run_model(params, "charge", edges, out)
    if rc != 0:
        raise ModelError("the loop model's charge run stopped")
    q_model = np.atleast_1d(np.loadtxt(out))
    tr_gap = charge_gap(dq_run, q_model, [e for _, e in cycles],
                        np.interp(vdd / 2, v_cp, cur[("up", 0, trim)]))
    return settle_gap, tr_gap


def read_trace(path):
    """REF, FB and OUT2 rising edges from the model's settle trace."""
    ref, fb, out2 = [], [], []
    for line in open(path):
        f = line.split()
        if f and f[0] == "ref":
            ref.append(float(f[1]))
        elif f and f[0] == "fb":
            fb.append(float(f[1]))
        elif f and f[0] == "out2":
            out2.append(float(f[1]))
        elif f:
            raise ModelError(f"the model's trace has a line {line.strip()!r}")
    return np.array(ref), np.array(fb), np.array(out2)


def trajectory_gap(t_a, err_a, t_b, err_b, tol=0.5e-9, final=32):
    """Largest difference of two phase-error trajectories over the REF edges they share (within
    tol), as a percentage of the first one's step: its initial error less its mean over its
    last `final` edges (a residual phase error has an arbitrary constant in it)."""
    t_a, err_a, t_b, err_b = (np.asarray(x, dtype=float) for x in (t_a, err_a, t_b, err_b))
    if t_a.size <= final or t_b.size == 0 or t_a.size != err_a.size or t_b.size != err_b.size:
        raise ModelError("no phase-error trajectory to compare")
    step = err_a[0] - np.mean(err_a[-final:])
    if step == 0:
        raise ModelError("the run's phase error makes no step")
    k = np.clip(np.searchsorted(t_b, t_a), 1, t_b.size - 1)
    near = np.where(np.abs(t_b[k] - t_a) < np.abs(t_b[k - 1] - t_a), k, k - 1)
    shared = np.abs(t_b[near] - t_a) < tol
    if np.count_nonzero(shared) < 0.9 * t_a.size:
        raise ModelError("the two runs share too few REF edges")
    return float(np.max(np.abs(err_a[shared] - err_b[near[shared]])) / abs(step) * 100)


def charge_gap(dq_run, dq_model, err, icp):
    """Largest difference of the charge per cycle, as a percentage of icp x the largest error of
    the compared cycles (the initial error alone can fall near zero: run tr's REF is placed
    within half an OUT2 period, and the modulator swings the error by a period each cycle)."""
    a, b, e = (np.atleast_1d(np.asarray(x, dtype=float)) for x in (dq_run, dq_model, err))
    if a.size == 0 or a.size != b.size or a.size != e.size or icp <= 0 or not np.any(e != 0):
        raise ModelError("charges to compare are missing or unequal in number")
    if not (np.all(np.isfinite(a)) and np.all(np.isfinite(b)) and np.all(np.isfinite(e))):
        raise ModelError("charges or errors to compare are not finite")
    return float(np.max(np.abs(a - b)) / (icp * np.max(np.abs(e))) * 100)


if __name__ == "__main__":
    try:
        if sys.argv[1:2] == ["trim-codes"]:
            print_trim_codes(sys.argv[2:])
        elif sys.argv[1:2] == ["trim-codes-sweep"]:
            # RUN_FOLDER ...: each bench model run's model.params and command.log
            folders = sys.argv[2:]
            if not folders:
                raise ModelError("trim-codes-sweep needs bench model's run folders")
            runs = [(read_params(os.path.join(f, "model.params")),
                     sweep_points(os.path.join(f, "command.log"))) for f in folders]
            codes, spans = sweep_trim_codes(runs, print_trim_codes([os.path.join(f, "model.params")
                                                                    for f in folders]))
            print("trim codes from the every-channel sweep, band 0..31: " + " ".join(map(str, codes)))
            for band, (lo, hi) in sorted(spans.items()):
                print(f"band {band}: code {codes[band]}, {lo / 1e6:.2f} .. {hi / 1e6:.2f} MHz")
        else:
            main()
    except (hb.BenchError, measure.MeasureError, ModelError, OSError, ValueError) as e:
        hb.fail(str(e))
