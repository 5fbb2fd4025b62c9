"""hutil_bias's start-up under threshold mismatch, over fixed seeds, for bench model.

Each die is hutil_bias with a draw of 25 mV sigma on every transistor line (cp_seeds.draw, each line
from the seed, the cell and its instance name), loaded by hutil_cp held on nominal devices as bench model's bias deck has it,
started from every node at 0 V with en rising through a kit inverter: one ngspice run a die, seeds
1 to 16 at -40 C and at 125 C. It runs at the typical corner alone (rows bias_startup and
bias_restart), where bench model's runs at ss and ff would add some 5 CPU-minutes each to CI; at ss
and ff it read 0 failures in the clean-clone CI run of 71fc456. Each die is judged 300 ns after en:
Iref present (ra, the top of the reference resistor, within IREF_BAND of vdd/2, where the amplifier
holds it) and the start-up switch off (su under SU_LOW of vdd, Nsw's current under ISW_FRACTION of
Iref = ra/Rref). The restart case, on nominal devices at both temperatures: the bias started, then
a bench PMOS and NMOS, each driven through a kit inverter, clamp vbp to vdd and vbn to vss for
CLAMP_NS with en high; the bias must have collapsed, must start again (su high) and, 300 ns after
the clamps let go, must pass as a die does.

Cost: 250 to 315 CPU-seconds a corner (34 runs of 6 to 16 s), 90 to 115 s of wall time on three
threads alone; on bench model's pool, beside its other runs.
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
STEP = 100e-12                        # maximum time step (bench model's bias deck's)
IREF_BAND = (0.5, 1.5)                # ra over vdd/2 on a started die: the amplifier's offset
                                      # under the draws moves it 0.72 to 1.21; a dead bias reads 0
SU_LOW = 0.1                          # su below this share of vdd: the switch's gate is off
ISW_FRACTION = 1e-3                   # Nsw's current below this share of Iref: off, it carries
                                      # 3e-6 at most; held on, a third of Iref or more
T_CLAMP = 200e-9                      # restart case: the clamp closes this long after en
CLAMP_NS = 20e-9                      # and holds vbp at vdd and vbn at vss this long
DEAD = 0.1                            # collapsed: ra under this share of vdd/2 at release
CP_LOAD_CODE = 20                     # the pump's calibration code: the nominal die's at tt (its
                                      # loads on vbn and vbp do not depend on it)
CP_HELD = {"hold": 1, "fast": 0, "up": 0, "upb": 1, "dn": 0, "dnb": 1,
           "trim0": 0, "trim1": 0, "trim2": 1, "calen": 0,
           **{f"cal{k}": (CP_LOAD_CODE >> k) & 1 for k in range(6)}}
NETS = ("vbn", "vbp", "xbias.ra", "xbias.su")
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


def seed_deck(c, text, inc, seed, temp, step=STEP):
    """One drawn die from cold, judged T_JUDGE after en."""
    body, cell = cp_seeds.drawn_copy(text, CELL, seed)
    d = common(f"* {CELL} start-up, seed {seed}, {temp:g} C, corner {c['name']}", inc, text, cell)
    return "\n".join(d + [body] + tail(f"bias_s{seed}_{tag(temp)}", T_EN + T_JUDGE, step))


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
    Iref = ra / Rref."""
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
    vbn, vbp, ra, su, isw = (float(np.mean(x[inside])) for x in w)
    return {"ra": ra, "iref": ra / r_ref, "su": su, "vbn": vbn, "vbp": vbp,
            "isw": float(np.max(np.abs(w[4][inside])))}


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


# ---------------------------------------------------------------- runs
def run_deck(make, name, folder):
    """A deck at STEP, again at half of it if ngspice stops on its step (the kit inverters'
    extracted nodes, as in bench model's bias runs). Returns (t, waves)."""
    for step in (STEP, STEP / 2):
        try:
            hb.run(make(step), name, folder)
            break
        except hb.BenchError:
            log = os.path.join(folder, f"{name}.log")
            if step != STEP or "Timestep too small" not in open(log, errors="replace").read():
                raise
            os.replace(log, os.path.join(folder, f"{name}.stalled.log"))
    return hb.read_wrdata(os.path.join(folder, f"{name}.dat"), len(NETS) + 1)


def run_seed(c, inc, seed, temp, folder=None):
    folder = folder or hb.run_dir()
    text = open(hb.env("SIGNOFF_NETLIST")).read()
    t, w = run_deck(lambda s: seed_deck(c, text, inc, seed, temp, s),
                    f"bias_s{seed}_{tag(temp)}", folder)
    return readings(t, w, T_EN + T_JUDGE, c["vdd"], rref(text, c))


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
    bad = [(k, faults(x, r["vdd"])) for k, x in sorted(r["seeds"].items())]
    bad = [(k, f) for k, f in bad if f]
    for (seed, temp), f in bad:
        print(f"# bias start-up failed: seed {seed}, {temp:g} C: {'; '.join(f)}; "
              f"{describe(r['seeds'][(seed, temp)])}", flush=True)
    hb.emit("bias_startup_failures", len(bad))
    n = 0
    for temp, (f, end) in sorted(r["restart"].items()):
        if f:
            n += 1
            print(f"# bias restart failed at {temp:g} C: {'; '.join(f)}; {describe(end)}",
                  flush=True)
    hb.emit("bias_restart_failures", n)
