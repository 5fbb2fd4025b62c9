"""hutil_bias's start-up and restart under threshold mismatch, over fixed seeds, for bench model.

Each die is hutil_bias with a draw of 25 mV sigma on every transistor line (cp_seeds.draw, each line
from the seed, the cell and its instance name), loaded by hutil_cp held on nominal devices as bench model's bias deck has it,
started from every node at 0 V with en rising through a kit inverter: one ngspice run a die, seeds
1 to 16 at -40 C and at 125 C. It runs at the typical corner alone (rows bias_startup,
bias_slow_restart, bias_slow_restart_time and bias_restart), where bench model's runs at ss and ff
would add some 5 CPU-minutes each to CI; at ss and ff it read 0 failures in the clean-clone CI run
of 71fc456 (on the bias before the slow collapse's fix) and in development runs on the present
one, where Iref's return after the slow collapse read 129 ns at ss and 49 at ff. Each die is judged
300 ns after en:
Iref present (ra, the top of the reference resistor, within IREF_BAND of vdd/2, where the amplifier
holds it) and the start-up switch off (su under SU_LOW of vdd, Nsw's current under ISW_FRACTION of
Iref = ra/Rref). The same run then gives the die a slow collapse: a bench PMOS (8 fins), driven
through a kit inverter, holds vbp at vdd for HOLD_NS with en high and vbn left free, and the run
goes on T_AFTER past the release. Judged (figure bias_slow_restart_failures): exactly one start-up
pulse (su above vdd/2) from the hold's start to the end, and it full: su stays high, after the
detector's (dk's) last fall inside it, FULL_SHARE or more of the timer's own period at en in the
same run (su's fall less dk's last fall before it); and Iref back (ra within BACK_TOL of its value
before the hold, from then to the end, T_STAY or more before the end). Iref's return after the
release, worst over the dies, is the figure bias_slow_restart_ns (a die not back counts as
T_AFTER); BACK_TARGET_NS is its design target. The restart case, on nominal devices at both
temperatures: the bias started, then a bench PMOS and NMOS, each driven through a kit inverter,
clamp vbp to vdd and vbn to vss for CLAMP_NS with en high; the bias must have collapsed, must start
again (su high) and, 300 ns after the clamps let go, must pass as a die does.

Cost: 440 CPU-seconds at tt in bench model's development run on branch cost-model (34 runs at a
500 ps step, none stopped; 792 s at 200 ps in the run before it, on the same decks), on bench
model's pool, two ngspice runs at a time on a shared machine. At ss and ff (development runs at
200 ps, before the slow collapse was added: 261 and 258 CPU-seconds) no run stopped at ss, and 1 of
34 at ff stopped at 200 ps and went again at 100 ps.
"""
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import cp_seeds  # noqa: E402
import hutil_bench as hb  # noqa: E402

CELL = "hutil_bias"
SEEDS = tuple(range(1, 17))
TEMPS = (-40, 125)
INV2 = "INVx2_ASAP7_75t_R"
T_EN = 1e-9                           # en's inverter input falls: en rises
EDGE = 20e-12                         # source edges, before the kit inverters
T_JUDGE = 300e-9                      # after en: the start-up must have ended
T_MEAN = 5e-9                         # readings: means over this long, ending at the judging time
STEP = 500e-12                        # maximum time step: against 200 ps, the 32 dies at tt read
                                      # ra, vbp and vbn within 0.1 mV, the timer within 0.1 ns and
                                      # Iref's return within 0.33 ns (its reading's own grain is a
                                      # step), at 0.56 of the cost; at 1 ns some dies stop on the
                                      # step and the return moves 0.8 ns. A run stopped on it goes
                                      # again at half
IREF_BAND = (0.5, 1.5)                # ra over vdd/2 on a started die: the amplifier's offset
                                      # under the draws moves it 0.72 to 1.21; a dead bias reads 0
SU_LOW = 0.1                          # su below this share of vdd: the switch's gate is off
ISW_FRACTION = 1e-3                   # Nsw's current below this share of Iref: off, it carries
                                      # 3e-6 at most; held on, a third of Iref or more
T_CLAMP = 200e-9                      # restart case: the clamp closes this long after en
CLAMP_NS = 20e-9                      # and holds vbp at vdd and vbn at vss this long
DEAD = 0.1                            # collapsed: ra under this share of vdd/2 at release
T_HOLD = 5e-9                         # slow collapse: vbp held at vdd this long after the judging
HOLD_NS = 100e-9                      # time, this long, vbn left free (the bias is dead within
                                      # 10 ns; vbn's copies alone would see it only 170 to 270 ns
                                      # after the collapse)
T_AFTER = 150e-9                      # and the run goes on this long after the release
FULL_SHARE = 0.8                      # a full pulse: su stays high, after the detector's last
                                      # fall in it, this share of the timer's period at en or more
BACK_TOL = 0.01                       # Iref back: ra within this share of its value before the
                                      # hold, from then to the end of the run
T_STAY = 20e-9                        # and the run goes on this long after that or more
BACK_TARGET_NS = 100                  # design target: Iref back within this long of the release
CP_LOAD_CODE = 20                     # the pump's calibration code: the nominal die's at tt (its
                                      # loads on vbn and vbp do not depend on it)
CP_HELD = {"hold": 1, "fast": 0, "up": 0, "upb": 1, "dn": 0, "dnb": 1,
           "trim0": 0, "trim1": 0, "trim2": 1, "calen": 0,
           **{f"cal{k}": (CP_LOAD_CODE >> k) & 1 for k in range(6)}}
NETS = ("vbn", "vbp", "xbias.ra", "xbias.su", "xbias.dk")
ISW = "@n.xbias.nsw[ids]"


class BiasSeedError(hb.BenchError):
    """A bias seeds run that can't be judged."""


# ---------------------------------------------------------------- decks
def header_at(temp, tag, folder):
    """The corner's header at temperature temp, written beside the runs; its include lines."""
    text = open(hb.env("SIGNOFF_HEADER")).read()
    text, n = re.subn(r"^\.temp\s+\S+[ \t]*$", f".temp {temp:g}", text, flags=re.M | re.I)
    if n != 1:
        raise BiasSeedError(f"the corner's header has {n} .temp lines")
    path = os.path.join(folder, f"header_{tag}.spice")
    with open(path, "w") as f:
        f.write(text)
    return f".include {path}\n.include {hb.env('SIGNOFF_NETLIST')}\n"


def rref(text, c):
    """The reference resistor's value at corner c, from the cell's netlist (ohms)."""
    m = re.search(r"^rref\s+\S+\s+\S+\s+(\S+)", cp_seeds.subckt(text, CELL), re.M | re.I)
    if not m:
        raise BiasSeedError(f"{CELL} has no rref line")
    return hb.netlist_value(m.group(1), c)


def common(title, inc, text, cell):
    """The deck's head: models, kit inverter, supplies, en through a kit inverter, the bias (cell)
    and its load, hutil_cp held, its controls from two static kit inverters."""
    nets = {"vdd": "vdd_ip", "vss": "0", "en": "en", "vbn": "vbn", "vbp": "vbp", "vmid": "vmid",
            "out": "cpout", "csense": "csense", "cref": "cref"}
    nets.update({p: ("sthi" if v else "stlo") for p, v in CP_HELD.items()})
    pins = {x: cp_seeds.ports(text, x) for x in (CELL, "hutil_cp")}
    for x, ports in pins.items():
        missing = [p for p in ports if p not in nets]
        if missing:
            raise BiasSeedError(f"{x} ports {missing} have no connection in the bias deck")
    return [title, inc, hb.kit_cells([INV2]), "vip vdd_ip 0 {vdd}", "vdrv vdd 0 {vdd}",
            f"vs_en si_en 0 pwl(0 {{vdd}} {T_EN:.6e} {{vdd}} {T_EN + EDGE:.6e} 0)",
            f"xs_en 0 vdd si_en en {INV2}", "cwen en 0 {cwire}",
            f"xhi 0 vdd 0 sthi {INV2}", f"xlo 0 vdd vdd stlo {INV2}",
            "Xbias " + " ".join(nets[p] for p in pins[CELL]) + f" {cell}",
            "Xcp " + " ".join(nets[p] for p in pins["hutil_cp"]) + " hutil_cp",
            "ccp cpout 0 {cscale*2p}", "cwcp cpout 0 {cwire}", "cwcs csense 0 {cwire}",
            "cwcr cref 0 {cwire}"]


def tail(name, t_stop, step):
    return [".options method=trap rshunt=1e10", ".control",
            "save " + " ".join(NETS) + f" {ISW}",
            f"tran 1p {t_stop:.6e} 0 {step:g} uic",
            f"wrdata {name}.dat " + " ".join(f"v({n})" for n in NETS) + f" {ISW}",
            hb.end_marker().strip(), ".endc", ".end", ""]


def hold_times():
    """The slow collapse: vbp held from t_on to t_off; the run stops at t_stop."""
    t_on = T_EN + T_JUDGE + T_HOLD
    t_off = t_on + HOLD_NS
    return t_on, t_off, t_off + T_AFTER


def seed_deck(c, text, inc, seed, temp, step=STEP):
    """One drawn die from cold, judged T_JUDGE after en; then its slow collapse: a bench PMOS,
    driven through a kit inverter, holds vbp at vdd for HOLD_NS with vbn free."""
    body, cell = cp_seeds.drawn_copy(text, CELL, seed)
    d = common(f"* {CELL} start-up and slow collapse, seed {seed}, {temp:g} C, corner {c['name']}",
               inc, text, cell)
    t_on, t_off, t_stop = hold_times()
    d += [f"vs_ho si_ho 0 pwl(0 0 {t_on:.6e} 0 {t_on + EDGE:.6e} {{vdd}} {t_off:.6e} {{vdd}} "
          f"{t_off + EDGE:.6e} 0)",
          f"xho 0 vdd si_ho hop {INV2}", "cwhop hop 0 {cwire}",
          # the inverter loaded by 20 fF, as by a gate, and the holder's gate behind 100 k and
          # 50 fF (5 ns): vbp rises over some ns, as in a slow disturbance; with the inverter's
          # own edge on the gate, or the inverter unloaded, ngspice stopped at ff, -40 C
          "cld hop 0 20f", "rho hop hog 100k", "cho hog 0 50f",
          # 8 fins: outpulls the amplifier's output (2 fins) and the start-up switch (1 fin)
          "Nho_p vbp hog vdd vdd pmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07"]
    return "\n".join(d + [body] + tail(f"bias_s{seed}_{tag(temp)}", t_stop, step))


def restart_times():
    t_on = T_EN + T_CLAMP
    t_off = t_on + CLAMP_NS
    return t_on, t_off, t_off + T_JUDGE


def restart_deck(c, text, inc, temp, step=STEP):
    """Nominal devices: started, clamped dead with en high, let go, judged T_JUDGE later."""
    t_on, t_off, t_stop = restart_times()
    d = common(f"* {CELL} restart after a collapse, {temp:g} C, corner {c['name']}", inc, text,
               CELL)
    d += [f"vs_cl si_cl 0 pwl(0 0 {t_on:.6e} 0 {t_on + EDGE:.6e} {{vdd}} {t_off:.6e} {{vdd}} "
          f"{t_off + EDGE:.6e} 0)",
          f"xcl1 0 vdd si_cl clp {INV2}", f"xcl2 0 vdd clp cln {INV2}",
          "cwclp clp 0 {cwire}", "cwcln cln 0 {cwire}",
          # 8 fins each: they outpull the amplifier's output (2 fins) and Npc (8 one-fin lines)
          "Ncl_p vbp clp vdd vdd pmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07",
          "Ncl_n vbn cln 0 0 nmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07"]
    return "\n".join(d + tail(f"bias_restart_{tag(temp)}", t_stop, step))


def tag(temp):
    return f"{'m' if temp < 0 else 'p'}{abs(temp):g}"


# ---------------------------------------------------------------- measures
def readings(t, waves, t_at, vdd, r_ref, span=T_MEAN):
    """Means over [t_at - span, t_at] of ra, su, vbn and vbp, the largest |I(Nsw)| there, and
    Iref = ra / Rref. waves: vbn, vbp, ra, su, dk, I(Nsw), as the decks write them."""
    t = np.asarray(t, dtype=float)
    w = [np.asarray(x, dtype=float) for x in waves]
    if len(w) != len(NETS) + 1 or any(x.shape != t.shape for x in w):
        raise BiasSeedError("a bias run's waveforms are missing or of unequal length")
    if not (np.all(np.isfinite(t)) and all(np.all(np.isfinite(x)) for x in w)):
        raise BiasSeedError("a bias run's waveforms are not finite")
    if not (vdd > 0 and r_ref > 0):
        raise BiasSeedError("vdd and Rref must be positive")
    inside = (t >= t_at - span) & (t <= t_at + 1e-15)
    if np.count_nonzero(inside) < 3 or t[-1] < t_at * (1 - 1e-9):
        raise BiasSeedError(f"the run does not cover {t_at * 1e9:.1f} ns")
    vbn, vbp, ra, su = (float(np.mean(x[inside])) for x in w[:4])
    return {"ra": ra, "iref": ra / r_ref, "su": su, "vbn": vbn, "vbp": vbp,
            "isw": float(np.max(np.abs(w[5][inside])))}


def faults(r, vdd):
    """What is wrong with a die's readings 300 ns after en: a list of reasons, empty if none."""
    out = []
    x = r["ra"] / (vdd / 2)
    if not IREF_BAND[0] <= x <= IREF_BAND[1]:
        out.append(f"Iref absent (ra at {x:.3f} of vdd/2)")
    if r["su"] > SU_LOW * vdd:
        out.append(f"su high ({r['su']:.3f} V)")
    if r["isw"] > ISW_FRACTION * abs(r["iref"]):
        out.append(f"Nsw carries {r['isw'] / max(abs(r['iref']), 1e-30):.2e} of Iref")
    return out


def describe(r):
    return (f"ra {r['ra']:.4f} V, Iref {r['iref'] * 1e6:.3f} uA, su {r['su']:.3f} V, "
            f"Nsw {r['isw'] * 1e9:.3g} nA, vbp {r['vbp']:.4f} V, vbn {r['vbn']:.4f} V")


def restart_faults(t, waves, vdd, r_ref):
    """The restart case's reasons, empty if none: started before the clamp, dead when it opens,
    su up again after it, and started again T_JUDGE after it opens. Returns (reasons, readings
    at the end)."""
    t_on, t_off, t_stop = restart_times()
    before = readings(t, waves, t_on, vdd, r_ref)
    at_off = readings(t, waves, t_off, vdd, r_ref, span=2e-9)
    end = readings(t, waves, t_stop, vdd, r_ref)
    out = ["before the clamp: " + f for f in faults(before, vdd)]
    if at_off["ra"] > DEAD * vdd / 2:
        out.append(f"not collapsed by the clamp (ra {at_off['ra']:.3f} V)")
    after = (np.asarray(t) >= t_on) & (np.asarray(t) <= t_stop)
    if np.max(np.asarray(waves[3])[after]) < vdd / 2:
        out.append("su did not rise after the collapse")
    out += ["at the end: " + f for f in faults(end, vdd)]
    return out, end


def crossings(t, x, level):
    """Times at which x crosses level upwards and downwards (linear between samples)."""
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    a, b = x[:-1] - level, x[1:] - level
    at = lambda i: float(t[i] + (t[i + 1] - t[i]) * a[i] / (a[i] - b[i]))
    return ([at(i) for i in np.where((a < 0) & (b >= 0))[0]],
            [at(i) for i in np.where((a >= 0) & (b < 0))[0]])


def pulses(t, su, level, t_from, t_to):
    """su's pulses above level that rise in [t_from, t_to]: (rise, fall) pairs, fall None for a
    pulse still high at the end of the run. A pulse high at t_from counts from t_from."""
    t = np.asarray(t, dtype=float)
    su = np.asarray(su, dtype=float)
    ups, downs = crossings(t, su, level)
    ups = [u for u in ups if t_from <= u <= t_to]
    if np.interp(t_from, t, su) > level:
        ups = [t_from] + ups
    out = []
    for u in ups:
        d = [x for x in downs if x > u]
        out.append((u, d[0] if d else None))
    return out


def timer_run(t, su, dk, vdd, rise, fall):
    """How long su stayed high after the detector (dk) last fell, or after the pulse rose if dk
    did not fall inside it: the timer's own run in a pulse from rise to fall."""
    _, dk_falls = crossings(t, dk, vdd / 2)
    inside = [x for x in dk_falls if rise <= x <= fall]
    return fall - (inside[-1] if inside else rise)


def slow_restart(t, waves, vdd):
    """The slow collapse of a die's run: the timer's period at en (su's first fall after en less
    dk's last fall before it), su's pulses from the hold's start to the run's end, each pulse's
    timer run, and when Iref came back (ra within BACK_TOL of its mean over T_MEAN before the hold
    and so to the end, T_STAY or more before it). Raises on a run that cannot be read."""
    t = np.asarray(t, dtype=float)
    w = [np.asarray(x, dtype=float) for x in waves]
    if len(w) != len(NETS) + 1 or any(x.shape != t.shape for x in w):
        raise BiasSeedError("a bias run's waveforms are missing or of unequal length")
    if not (np.all(np.isfinite(t)) and all(np.all(np.isfinite(x)) for x in w)):
        raise BiasSeedError("a bias run's waveforms are not finite")
    if not vdd > 0:
        raise BiasSeedError("vdd must be positive")
    t_on, t_off, t_stop = hold_times()
    if t[-1] < t_stop * (1 - 1e-9):
        raise BiasSeedError(f"the run does not reach {t_stop * 1e9:.1f} ns")
    ra, su, dk = w[2], w[3], w[4]
    first = pulses(t, su, vdd / 2, T_EN, T_EN + T_JUDGE)
    if not first or first[0][1] is None or first[0][1] > T_EN + T_JUDGE:
        raise BiasSeedError("no start-up pulse after en that ends before the judging time")
    period = timer_run(t, su, dk, vdd, *first[0])
    if not period > 0:
        raise BiasSeedError("the timer's period at en is not positive")
    before = (t >= t_on - T_MEAN) & (t <= t_on)
    if np.count_nonzero(before) < 3:
        raise BiasSeedError("too few points before the hold")
    ra0 = float(np.mean(ra[before]))
    runs = []
    for rise, fall in pulses(t, su, vdd / 2, t_on, t_stop):
        runs.append(None if fall is None else timer_run(t, su, dk, vdd, rise, fall))
    off = np.abs(ra / ra0 - 1) > BACK_TOL if ra0 > 0 else np.ones(t.size, bool)
    late = np.where(off & (t >= t_off))[0]
    t_back = t_off if not late.size else float(t[min(late[-1] + 1, t.size - 1)])
    back = ra0 > 0 and not off[-1] and t_stop - t_back >= T_STAY
    return {"period": period, "pulses": runs, "ra0": ra0,
            "back_ns": (t_back - t_off) * 1e9 if back else None}


def slow_faults(r):
    """The slow collapse's reasons, empty if none: exactly one pulse, full, and Iref back."""
    out = []
    n = len(r["pulses"])
    if n != 1:
        out.append(f"{n} start-up pulses after the collapse")
    for x in r["pulses"]:
        if x is None:
            out.append("su still high at the end")
        elif x < FULL_SHARE * r["period"]:
            out.append(f"a pulse of {x * 1e9:.1f} ns against the timer's {r['period'] * 1e9:.1f} "
                       f"at en")
    if r["back_ns"] is None:
        out.append("Iref not back by the end of the run")
    return out


def describe_slow(r):
    back = "not back" if r["back_ns"] is None else f"back {r['back_ns']:.1f} ns after release"
    runs = ", ".join("unended" if x is None else f"{x * 1e9:.1f}" for x in r["pulses"])
    return (f"timer {r['period'] * 1e9:.1f} ns at en, pulses' timer runs [{runs}] ns, "
            f"Iref {back}")


# ---------------------------------------------------------------- runs
STEPS = (1, 1 / 2, 1 / 4)              # a run stopped on its step goes again at these shares
                                      # of STEP (at ff, -40 C, a few dies stop at 200 ps on the
                                      # en driver's extracted node)


def run_deck(make, name, folder):
    """A deck at STEP, again at half and a quarter of it if ngspice stops on its step (the kit
    inverters' extracted nodes, as in bench model's bias runs). Returns (t, waves)."""
    for k, share in enumerate(STEPS):
        try:
            hb.run(make(STEP * share), name, folder)
            break
        except hb.BenchError:
            log = os.path.join(folder, f"{name}.log")
            text = open(log, errors="replace").read() if os.path.isfile(log) else ""
            if k == len(STEPS) - 1 or "Timestep too small" not in text:
                raise
            os.replace(log, os.path.join(folder, f"{name}.stalled{k + 1}.log"))
    return hb.read_wrdata(os.path.join(folder, f"{name}.dat"), len(NETS) + 1)


def run_seed(c, inc, seed, temp, folder=None):
    """A die's run: its start-up readings and its slow collapse."""
    folder = folder or hb.run_dir()
    text = open(hb.env("SIGNOFF_NETLIST")).read()
    t, w = run_deck(lambda s: seed_deck(c, text, inc, seed, temp, s),
                    f"bias_s{seed}_{tag(temp)}", folder)
    return (readings(t, w, T_EN + T_JUDGE, c["vdd"], rref(text, c)),
            slow_restart(t, w, c["vdd"]))


def run_restart(c, inc, temp, folder=None):
    folder = folder or hb.run_dir()
    text = open(hb.env("SIGNOFF_NETLIST")).read()
    t, w = run_deck(lambda s: restart_deck(c, text, inc, temp, s),
                    f"bias_restart_{tag(temp)}", folder)
    return restart_faults(t, w, c["vdd"], rref(text, c))


CORNERS = ("tt",)                     # the corners at which bench model runs the dies


def start(c, pool):
    """Every run on the pool; finish() collects them (None at a corner not in CORNERS). The
    headers are written first, so that no run reads one half written."""
    if c["name"] not in CORNERS:
        return None
    inc = {T: header_at(T, f"bseed_{tag(T)}", hb.run_dir()) for T in TEMPS}
    seeds = {(s, T): pool.submit(run_seed, c, inc[T], s, T) for T in TEMPS for s in SEEDS}
    restarts = {T: pool.submit(run_restart, c, inc[T], T) for T in TEMPS}
    return c["vdd"], seeds, restarts


def finish(jobs):
    if jobs is None:
        return None
    vdd, seeds, restarts = jobs
    return {"vdd": vdd, "seeds": {k: j.result() for k, j in seeds.items()},
            "restart": {k: j.result() for k, j in restarts.items()}}


def emit(r):
    if r is None:
        print(f"# bias seeds: run at {', '.join(CORNERS)} only", flush=True)
        return
    bad = [(k, faults(x[0], r["vdd"])) for k, x in sorted(r["seeds"].items())]
    bad = [(k, f) for k, f in bad if f]
    for (seed, temp), f in bad:
        print(f"# bias start-up failed: seed {seed}, {temp:g} C: {'; '.join(f)}; "
              f"{describe(r['seeds'][(seed, temp)][0])}", flush=True)
    hb.emit("bias_startup_failures", len(bad))
    slow = [(k, slow_faults(x[1])) for k, x in sorted(r["seeds"].items())]
    for (seed, temp), f in slow:
        if f:
            print(f"# bias slow restart failed: seed {seed}, {temp:g} C: {'; '.join(f)}; "
                  f"{describe_slow(r['seeds'][(seed, temp)][1])}", flush=True)
    hb.emit("bias_slow_restart_failures", sum(1 for _, f in slow if f))
    # a die not back by the end counts as the whole window after the release
    backs = [x[1]["back_ns"] for x in r["seeds"].values()]
    worst = max(T_AFTER * 1e9 if b is None else b for b in backs)
    if worst > BACK_TARGET_NS:
        print(f"# bias slow restart: Iref back {worst:.1f} ns after the release, over the "
              f"{BACK_TARGET_NS} ns target", flush=True)
    hb.emit("bias_slow_restart_ns", worst)
    n = 0
    for temp, (f, end) in sorted(r["restart"].items()):
        if f:
            n += 1
            print(f"# bias restart failed at {temp:g} C: {'; '.join(f)}; {describe(end)}",
                  flush=True)
    hb.emit("bias_restart_failures", n)
