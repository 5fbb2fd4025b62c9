"""The charge pump's calibration as the product runs it: the logic and the comparator in the loop.

One die a deck (benches/cp_cal_tr.sp): hutil_bias, hutil_cp and hutil_cmp on transistors, wired
as hutil_top wires them (cref on the comparator's inp, csense on its inn), hold high, trim code 4,
and hutil_cpcal by d_cosim (Icarus) on a 250 MHz REF through two kit inverters, its icp_cal,
cal_en and cal_clk through dac bridges and kit inverters onto cal0..cal5, calen and the
comparator's clk, icmp back through a kit inverter's input and an adc bridge. From reset and a
cold start's START and SEARCH the logic searches as in the product (PUMP_SETTLE 32: 36 REF cycles
a step); the run ends 2.5 REF cycles after a seventh step's room (the search's own decision on
code 0, which a die whose code 1 is too large takes). The code the logic holds
when busy falls and its fail are read from the logic's own outputs; then UP and DN at
mid-window at that code (cp_seeds.mm_deck) give Icp x R1.

Standalone: python3 benches/cp_cal_tr.py [SEED] (nominal die without a seed), signoff's corner
variables set, prints one die's figures and each step's decision; python3 benches/cp_cal_tr.py
--make [CORNER:DIE ...] (make cp-cal-tr) writes each corner's header and the cells' netlist as
signoff does from signoff/hutil.toml and its limits, runs each die in build/cp_cal_tr/, three at
a time, and prints a table.

Cost (ngspice CPU, one thread, make cp-cal-tr): 559 CPU-seconds at tt for the nominal die (546
the calibration deck, 13 the mid-window deck), 813 at ss (a run stopped under 100 ps and run
again under 50 ps) and 616 at ff, 576 for die 1 at ss (datasheet, Results, The pump's
calibration with the logic in the loop).
"""
import os
import re
import resource
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import cp_seeds  # noqa: E402
import hutil_bench as hb  # noqa: E402
import mash_link  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
DECK = os.path.join(HERE, "cp_cal_tr.sp")
CELLS = ("hutil_bias", "hutil_cp", "hutil_cmp")     # the blocks on transistors, each drawn for a die
INV1, INV2 = "INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R"
VVP = "cpcal_cosim.vvp"
VVP_TOP = "hutil_cpcal_cosim"
VVP_SOURCES = ("rtl/hutil_cpcal.sv", "tb/hutil_cpcal_cosim.sv")
T_REF = 4e-9                          # 250 MHz
REF_TD = 1e-9                         # REF's first rising source edge
EDGE = 20e-12                         # source edges
T_LOGIC_PS = 80                       # the logic's clock-to-output, as the modulator's link takes
STEPS = (100e-12, 50e-12, 20e-12)    # maximum time step of each attempt, the next after a stall:
                                      # csense and cref settle over ns, and the comparator's
                                      # decision and the edges take their own steps by truncation
                                      # error; under 200 ps and 1 ns caps the deck stopped at a REF
                                      # edge 73 ns in at tt ('timestep too small', cause
                                      # unrecorded), under Gear's method and the trapezoidal rule
MAX_STEP = STEPS[0]
SETTLE_CYCLES = 32                    # PUMP_SETTLE's reset value, fixed in tb/hutil_cpcal_cosim.sv
STEP_CYCLES = SETTLE_CYCLES + 4       # a step: the settle, cal_clk two cycles high, icmp's two flops
RST_EDGE = 0                          # rst_n rises at the REF falling edge after rising edge 0,
START_EDGE = 1                        # start_take is high over the REF cycle of rising edge 2,
SEARCH_EDGE = 2                       # search from rising edge 3 to the end
FIRST_STEP_EDGE = SEARCH_EDGE + 1     # cal_en and the first trial code on that edge
BITS = 6
DATA, VCD = "cal_tr.dat", "cal_tr.vcd"


class CalTrError(hb.BenchError):
    """A run of the calibration deck that can't give its figures."""


# ---------------------------------------------------------------- deck
def fill(text, fields, name):
    """The template text with each @NAME@ replaced; a field left unfilled fails."""
    for k, v in fields.items():
        text = text.replace(f"@{k}@", str(v))
    left = sorted(set(re.findall(r"@[A-Z0-9_]+@", text)))
    if left:
        raise CalTrError(f"{name}: fields {left} not filled")
    return text


def die_cells(text, seed):
    """(netlist text, {cell: name}) of one die: each of CELLS drawn for seed (None: nominal,
    the cells' netlist as included)."""
    if seed is None:
        return "", {c: c for c in CELLS}
    out, names = [], {}
    for cell in CELLS:
        body, name = cp_seeds.drawn_copy(text, cell, seed)
        out.append(body)
        names[cell] = name
    return "\n".join(out), names


def falling(k, start=0.0):
    """The k-th falling edge of REF's source (50 %), where the bench's stimulus changes."""
    return start + REF_TD + EDGE / 2 + T_REF / 2 + k * T_REF


def stop_time(steps, start=0.0):
    """2.5 REF cycles after the end of a search of steps steps."""
    return start + REF_TD + (FIRST_STEP_EDGE + steps * STEP_CYCLES + 2.5) * T_REF


def deck(c, text, seed, steps=BITS + 1, start=0.0, max_step=MAX_STEP):
    """The calibration deck of one die (seed None: nominal) at corner c, run over steps steps;
    with start > 0 from every node at 0 V (uic), the bias's start-up given start first and every
    time of the bench's stimulus later by it. The logic's image VVP must be in the run folder."""
    if steps not in (BITS, BITS + 1):
        raise CalTrError(f"a search has {BITS} or {BITS + 1} steps, not {steps}")
    cells, names = die_cells(text, seed)
    vdd = c["vdd"]
    t_rst, t_start, t_search = (falling(k, start) for k in (RST_EDGE, START_EDGE, SEARCH_EDGE))
    f = dict(
        TITLE=f"die {seed if seed is not None else 'nominal'}, trim code 4, corner {c['name']}",
        INCLUDES=hb.includes().strip(), KIT=hb.kit_cells([INV1, INV2]).strip(), CELLS=cells,
        BIAS=names["hutil_bias"], CP=names["hutil_cp"], CMP=names["hutil_cmp"],
        REF_TD=f"{start + REF_TD:.6e}", REF_HIGH=f"{T_REF / 2 - EDGE:.6e}", REF_PERIOD=f"{T_REF:.6e}",
        T_RST=f"{t_rst:.6e}", T_RST_E=f"{t_rst + EDGE:.6e}",
        T_START=f"{t_start:.6e}", T_START_E=f"{t_start + EDGE:.6e}",
        T_START_F=f"{t_start + T_REF:.6e}", T_START_FE=f"{t_start + T_REF + EDGE:.6e}",
        T_SEARCH=f"{t_search:.6e}", T_SEARCH_E=f"{t_search + EDGE:.6e}",
        VTH=f"{vdd / 2:g}", VDD=f"{vdd:g}", VVP=VVP, T_LOGIC=f"{T_LOGIC_PS}p",
        TSTOP=f"{stop_time(steps, start):.6e}", STEP=f"{max_step:g}",
        UIC=" uic" if start > 0 else "", DATA=DATA, VCD=VCD)
    d = fill(open(DECK).read(), f, DECK)
    wiring(d, text if seed is None else cells)
    return d


def instance(deck_text, name):
    """The nets of the instance line name (continuation lines joined) and its subcircuit."""
    joined = re.sub(r"\n\+", " ", deck_text)
    m = re.findall(rf"^{re.escape(name)}\s+(.*)$", joined, re.M | re.I)
    if len(m) != 1:
        raise CalTrError(f"the deck has {len(m)} instances {name}")
    f = m[0].split("$")[0].split()
    return f[:-1], f[-1]


def wiring(deck_text, cells_text):
    """Checks the deck's nets between the pump and the comparator against the cells' ports: the
    pump's csense and cref each on the net of that name, the comparator's inp on cref and its inn
    on csense, its clk on calclk and out on icmp (a swap gives the opposite search). Returns
    {pin: net} of the comparator."""
    out = {}
    for inst, want in (("Xcp", {"csense": "csense", "cref": "cref", "calen": "calen",
                                **{f"cal{k}": f"cal{k}" for k in range(BITS)}}),
                       ("Xcmp", {"clk": "calclk", "inp": "cref", "inn": "csense", "out": "icmp"})):
        nets, cell = instance(deck_text, inst)
        ports = cp_seeds.ports(cells_text, cell)
        if len(ports) != len(nets):
            raise CalTrError(f"{inst} has {len(nets)} nets for {cell}'s {len(ports)} ports")
        pin = dict(zip(ports, nets))
        for p, n in want.items():
            if pin.get(p) != n:
                raise CalTrError(f"{inst}'s {p} is on {pin.get(p)}, not {n}")
        out[inst] = pin
    return out["Xcmp"]


# ---------------------------------------------------------------- reading the logic
def falls(events):
    """Times where a logged signal becomes 0 from anything else."""
    out, prev = [], None
    for t, v in events:
        if v == "0" and prev != "0":
            out.append(t)
        prev = v
    return np.array(out)


RESET_CODE = 12                       # icp_cal after reset: hutil_ctrl's PUMP_NOMINAL, the RESET of
                                      # tb/hutil_cpcal_cosim.sv, whose outputs each XOR it
# icp_cal, least significant first: a bit whose reset value is 1 is logged as its complement
# (an x after its name), as the wrapper gives it
ICP = [f"licp{k}" + ("x" if (RESET_CODE >> k) & 1 else "") for k in range(BITS)]
ICP_XOR = RESET_CODE


def word(ev, names, t, xor=0):
    """The bits names (least significant first) as one number just before t, XOR xor; unknown
    fails."""
    w = 0
    for b, n in enumerate(names):
        v = mash_link.value_at(ev[n], t)
        if v not in "01":
            raise CalTrError(f"{n} is unknown at {t * 1e9:.3f} ns")
        w |= int(v) << b
    return w ^ xor


def logic_result(path, t_end):
    """The logic's calibration from the deck's event log: the code it holds on icp_cal and its
    fail when busy has fallen (read just before t_end), the trial code at each cal_clk rise, the
    REF cycles from cal_en's rise to busy's fall, and those times. A missing or garbled file, a
    search that did not end, or unknown outputs fail."""
    try:
        ev = mash_link.read_vcd(path)
    except hb.BenchError as e:
        raise CalTrError(str(e))
    need = ["lclkn", "lbusy", "lfail", "lcal_clk", "lcal_en"] + ICP
    missing = [n for n in need if n not in ev]
    if missing:
        raise CalTrError(f"{path}: no events for {missing}")
    busy_up, busy_down = mash_link.rising(ev["lbusy"]), falls(ev["lbusy"])
    if busy_up.size != 1:
        raise CalTrError(f"{path}: busy rose {busy_up.size} times, not once")
    busy_down = busy_down[busy_down > busy_up[0]]
    if busy_down.size == 0:
        return {"ended": False}
    if busy_down.size != 1 or busy_down[0] >= t_end:
        raise CalTrError(f"{path}: busy fell {busy_down.size} times after its rise")
    t_up, t_down = busy_up[0], busy_down[0]
    en_up = mash_link.rising(ev["lcal_en"])
    if en_up.size != 1 or abs(en_up[0] - t_up) > T_REF / 4:
        raise CalTrError(f"{path}: cal_en did not rise once with busy")
    if mash_link.value_at(ev["lcal_en"], t_end) != "0" or mash_link.value_at(ev["lbusy"], t_end) != "0":
        raise CalTrError(f"{path}: cal_en or busy not low at the end")
    clk = falls(ev["lclkn"])                      # the logic's clock rises where lclkn falls
    cycles = int(np.count_nonzero((clk > t_up) & (clk < t_down)))
    rises = mash_link.rising(ev["lcal_clk"])
    rises = rises[(rises > t_up) & (rises < t_down)]
    trials = [word(ev, ICP, t, ICP_XOR) for t in rises]
    code = word(ev, ICP, t_end, ICP_XOR)
    v = mash_link.value_at(ev["lfail"], t_end)
    if v not in "01":
        raise CalTrError(f"fail is unknown at {t_end * 1e9:.3f} ns")
    return {"ended": True, "code": code, "fail": int(v), "steps": len(trials), "trials": trials,
            "cycles": cycles, "t_en": float(t_up), "t_end": float(t_down),
            "t_clk": [float(t) for t in rises]}


def decisions(path, t_clk, vdd, read_before=20e-12, kick=2e-9, settle=20e-9):
    """At each cal_clk rise (the logic's, t_clk): cref - csense just before the comparator's clk
    rises (V), icmp as held at the next rise or the run's end (0 or 1, a level between 0.2 and
    0.8 of vdd fails), the largest excursion of csense and of cref within kick after the clk's
    rise (V, the comparator's kickback) and csense's change over the settle before it (V)."""
    t, (cs, cr, ck, ic) = hb.read_wrdata(path, 4)
    up = np.array([x for x in _crossings(t, ck, vdd / 2) if x > t_clk[0] - T_REF]) \
        if len(t_clk) else np.array([])
    if up.size != len(t_clk):
        raise CalTrError(f"{path}: calclk rose {up.size} times, the logic's cal_clk {len(t_clk)}")
    out = []
    for k, tc in enumerate(up):
        tb = tc - read_before
        m = float(np.interp(tb, t, cr) - np.interp(tb, t, cs))
        t_held = (up[k + 1] if k + 1 < up.size else t[-1]) - read_before
        lv = float(np.interp(t_held, t, ic)) / vdd
        if 0.2 < lv < 0.8:
            raise CalTrError(f"{path}: icmp at {lv:.2f} of vdd after decision {k}")
        w = (t >= tc) & (t <= tc + kick)
        kc = float(np.max(np.abs(cs[w] - np.interp(tb, t, cs))))
        kr = float(np.max(np.abs(cr[w] - np.interp(tb, t, cr))))
        drift = float(np.interp(tb, t, cs) - np.interp(tb - settle, t, cs))
        out.append({"margin": m, "icmp": int(lv >= 0.8), "kick_cs": kc, "kick_cr": kr,
                    "drift_cs": drift})
    return out


def _crossings(t, v, level):
    s = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    return t[s] + (level - v[s]) * (t[s + 1] - t[s]) / (v[s + 1] - v[s])


def rule_code(margins_by_trial, trials):
    """The code the rule (cp_seeds.sar, threshold 0) gives from the trials' own margins: a check
    of the logic's path against the comparator as an ideal one (None when the path leaves it)."""
    known = dict(zip(trials, margins_by_trial))
    try:
        return cp_seeds.sar(lambda k: bool(known[k] > 0))[0]
    except KeyError:
        return None


# ---------------------------------------------------------------- runs
def build_vvp(folder):
    import loop
    loop.build_vvp(folder, VVP_TOP, list(VVP_SOURCES), VVP)


def cpu():
    u = resource.getrusage(resource.RUSAGE_CHILDREN)
    return u.ru_utime + u.ru_stime


def run_stepped(make, name, folder, nominal=None):
    """Runs make(max_step) under each of STEPS in turn while ngspice stops after its first time
    point; with nominal (the nominal die's deck of the same form), a drawn die's operating point
    starts from the nominal one's nodes (.nodeset, cp_seeds.op_nodesets). Returns the step."""
    sets = None
    if nominal is not None:
        sets = cp_seeds.op_nodesets(nominal(STEPS[0]), f"{name}_nominal_op", folder)
    log = os.path.join(folder, f"{name}.log")
    for k, step in enumerate(STEPS):
        d = make(step)
        if sets is not None:
            d = cp_seeds.with_nodesets(d, sets)
        try:
            hb.run(d, name, folder)
            return step
        except hb.BenchError:
            text = open(log, errors="replace").read() if os.path.isfile(log) else ""
            if not cp_seeds.stalled_in_run(text) or k + 1 == len(STEPS):
                raise
            os.replace(log, os.path.join(folder, f"{name}.stalled_{step * 1e12:g}ps.log"))
            print(f"note: {folder}/{name}: stalled under a {step * 1e12:g} ps cap; run again "
                  f"under {STEPS[k + 1] * 1e12:g} ps", file=sys.stderr)


def run_die(c, seed=None, folder=None):
    """One die's calibration with the logic in the loop, then UP and DN at mid-window at the
    code it holds. Returns a dict of figures."""
    folder = folder or hb.run_dir()
    text = open(hb.env("SIGNOFF_NETLIST")).read()
    sub = os.path.join(folder, f"cal_tr_s{seed}" if seed is not None else "cal_tr_nom")
    os.makedirs(sub, exist_ok=True)
    build_vvp(sub)
    nominal = None
    if seed is not None:
        nominal = lambda ms: deck(c, text, None, max_step=ms)     # noqa: E731
    t0 = cpu()
    step = run_stepped(lambda ms: deck(c, text, seed, max_step=ms), "cal_tr", sub, nominal)
    r = logic_result(os.path.join(sub, VCD), stop_time(BITS + 1))
    if not r["ended"]:
        raise CalTrError(f"{sub}: the calibration did not end in {BITS + 1} steps")
    cost_cal = cpu() - t0
    dec = decisions(os.path.join(sub, DATA), r["t_clk"], c["vdd"])
    t0 = cpu()
    st = cp_seeds.run_started(lambda s: cp_seeds.mm_deck(c, text, seed, r["code"], start=s), "mm",
                              sub, None if seed is None else
                              lambda s: cp_seeds.mm_deck(c, text, None, r["code"], start=s))
    up, dn = cp_seeds.mm_currents(os.path.join(sub, "mm.dat"), start=st)
    cost_mm = cpu() - t0
    return {**r, "seed": seed, "decisions": dec, "max_step": step, "up": up, "dn": dn,
            "mismatch": float(cp_seeds.mismatch_pct([up], [dn])[0]),
            "icp_r1": cp_seeds.icp_r1_pct(up, dn, c["rscale"]),
            "rule_on_path": rule_code([d["margin"] for d in dec], r["trials"]),
            "cpu_cal": cost_cal, "cpu_mm": cost_mm}


def report(d):
    """Lines describing a die's run: each step, then the figures."""
    lines = []
    for k, (trial, x) in enumerate(zip(d["trials"], d["decisions"])):
        lines.append(f"step {k + 1}: code {trial}, cref - csense {x['margin'] * 1e3:+.2f} mV, "
                     f"icmp {x['icmp']}, kickback csense {x['kick_cs'] * 1e3:.2f} mV cref "
                     f"{x['kick_cr'] * 1e3:.2f} mV, csense over the 20 ns before "
                     f"{x['drift_cs'] * 1e3:+.3f} mV")
    return lines


MAKE_RUNS = ("tt:nominal", "ss:nominal", "ff:nominal", "ss:1")
MAKE_DIR = os.path.join(hb.ROOT, "build", "cp_cal_tr")
FIGURES = ("cal_code", "cal_fail", "cal_steps", "cal_ref_cycles", "icp_r1_pct",
           "updn_mismatch_pct", "cpu_s_cal", "cpu_s_mm")


def corner_env(name, folder):
    """signoff's variables for corner name of the lock (signoff/hutil.limits.toml), with its
    header and the cells' netlist (signoff/hutil.toml's cells) written into folder."""
    import tomllib
    lim = tomllib.load(open(os.path.join(hb.ROOT, "signoff", "hutil.limits.toml"), "rb"))
    cfg = tomllib.load(open(os.path.join(hb.ROOT, "signoff", "hutil.toml"), "rb"))
    cs = [c for c in lim.get("corner", []) if c["name"] == name]
    if len(cs) != 1:
        raise CalTrError(f"corner {name} is not in the lock")
    c = cs[0]
    p = {"rscale": 1.0, "cscale": 1.0, "cwire": 1.5e-16, **c.get("params", {})}
    os.makedirs(folder, exist_ok=True)
    header = os.path.join(folder, "header.spice")
    with open(header, "w") as f:
        f.write(f"* {name}\n.include {hb.PDK_ROOT}/asap7/models/ngspice/7nm_{c['process'].upper()}.pm\n"
                f".option seed=1\n.temp {c['temp']:g}\n.param vdd={c['vdd']:g}\n"
                f".param rscale={p['rscale']:g}\n.param cscale={p['cscale']:g}\n"
                f".param cwire={p['cwire']:g}\n")
    netlist = os.path.join(folder, "cells.spice")
    with open(netlist, "w") as f:
        for cell in cfg["library"]["cells"]:
            f.write(open(os.path.join(hb.ROOT, "spice", f"{cell}.sp")).read() + "\n")
    return {"SIGNOFF_DIR": os.path.join(folder, "run"), "SIGNOFF_CORNER": name,
            "SIGNOFF_PROCESS": c["process"], "SIGNOFF_VDD": f"{c['vdd']:g}",
            "SIGNOFF_TEMP": f"{c['temp']:g}", "SIGNOFF_RSCALE": f"{p['rscale']:g}",
            "SIGNOFF_CSCALE": f"{p['cscale']:g}", "SIGNOFF_CWIRE": f"{p['cwire']:g}",
            "SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": netlist, "TMPDIR": "/tmp"}


def figures(text):
    """{name: value} of the `name = number` lines of a run's output; a garbled line fails."""
    out = {}
    for ln in text.splitlines():
        if not ln.strip() or ln.startswith("#"):
            continue
        m = re.fullmatch(r"(\w+) = (\S+)", ln.strip())
        if not m:
            raise CalTrError(f"line {ln!r} not understood")
        out[m.group(1)] = float(m.group(2))
    return out


def make(runs):
    """Each CORNER:DIE of runs (DIE nominal or a seed) in its own process and folder under
    MAKE_DIR, three at a time; a table of their figures. Returns the number that failed."""
    import subprocess
    import time
    from concurrent.futures import ThreadPoolExecutor

    def one(run):
        corner, die = run.split(":")
        folder = os.path.join(MAKE_DIR, f"{corner}_{die}")
        env = {**os.environ, **corner_env(corner, folder)}
        args = [sys.executable, os.path.abspath(__file__)] + ([] if die == "nominal" else [die])
        t0 = time.time()
        with open(os.path.join(folder, "out.txt"), "w") as out, \
                open(os.path.join(folder, "err.txt"), "w") as err:
            p = subprocess.Popen(args, stdout=out, stderr=err, env=env, cwd=hb.ROOT)
            _, status, ru = os.wait4(p.pid, 0)
        cpu_s = ru.ru_utime + ru.ru_stime
        text = open(os.path.join(folder, "out.txt")).read()
        ok = os.waitstatus_to_exitcode(status) == 0
        return run, ok, text, cpu_s, time.time() - t0
    with ThreadPoolExecutor(3) as pool:
        results = list(pool.map(one, runs))
    bad = 0
    print("corner die code fail steps REF_cycles Icp_x_R1_pct UP/DN_pct CPU_s(cal+mm, all) wall_s")
    for run, ok, text, cpu_s, wall in results:
        try:
            if not ok:
                raise CalTrError("the run failed")
            f = figures(text)
            print(f"{run.replace(':', ' ')} {f['cal_code']:.0f} {f['cal_fail']:.0f} "
                  f"{f['cal_steps']:.0f} {f['cal_ref_cycles']:.0f} {f['icp_r1_pct']:+.2f} "
                  f"{f['updn_mismatch_pct']:+.2f} {f['cpu_s_cal']:.0f}+{f['cpu_s_mm']:.0f} "
                  f"{cpu_s:.0f} {wall:.0f}")
            for ln in text.splitlines():
                if ln.startswith("# "):
                    print("   " + ln[2:])
        except (CalTrError, KeyError) as e:
            bad += 1
            c, d = run.split(":")
            print(f"FAIL: {run}: {e}; see {os.path.join(MAKE_DIR, f'{c}_{d}')}")
    return bad


def main(argv):
    if argv and argv[0] == "--make":
        sys.exit(1 if make(argv[1:] or list(MAKE_RUNS)) else 0)
    try:
        c = hb.corner()
        seed = int(argv[0]) if argv else None
        d = run_die(c, seed)
        for ln in report(d):
            print("# " + ln)
        hb.emit("cal_code", d["code"])
        hb.emit("cal_fail", d["fail"])
        hb.emit("cal_steps", d["steps"])
        hb.emit("cal_ref_cycles", d["cycles"])
        if d["rule_on_path"] is not None:
            hb.emit("cal_code_rule_on_path", d["rule_on_path"])
        hb.emit("up_ua", d["up"] * 1e6)
        hb.emit("dn_ua", d["dn"] * 1e6)
        hb.emit("updn_mismatch_pct", d["mismatch"])
        hb.emit("icp_r1_pct", d["icp_r1"])
        hb.emit("cpu_s_cal", d["cpu_cal"])
        hb.emit("cpu_s_mm", d["cpu_mm"])
        hb.emit("max_step_ps", d["max_step"] * 1e12)
    except hb.BenchError as e:
        hb.fail(str(e))


if __name__ == "__main__":
    main(sys.argv[1:])
