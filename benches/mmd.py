"""MMD bench: hutil_mmd on transistors counts every modulus 7..16 and the changes between them.

Cost: 25 CPU-minutes for the six runs of tt, ss and ff at both temperatures, 209 to 428 s each
(ngspice's CPU; development runs on 956b121 with this file's stepping, the machine loaded to about
10 on 8 cores); ff at -40 C, under truncation control, is the 428. The former stepping took 30
there (its stopped attempts at ss and ff, -40 C rerun alone), and 70 in the CI run that its header
quoted, where a run under the cap took 483 s.
"""
import argparse
import concurrent.futures
import csv
import os
import re
import resource
import sys
import tomllib

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import hutil_bench as hb  # noqa: E402
import measure as ms  # noqa: E402

MODS = list(range(7, 17))
K0 = 2             # clk source edges while rst_n is low
FIRST = 10         # source edge of the first out rising edge, counted from K0
RAMP = 25e-12      # source ramps
LAGS = (100e-12, 330e-12)  # pin change after (clk source edge + 100 ps), alternating
LAG_MIN, LAG_MAX = 30e-12, 400e-12   # the modulator's contract, at the m pins, after out rises
# (step cap, charge tolerance, method) of each attempt, the next after a stall; None keeps
# ngspice's 1e-14 C, which no node of this process reaches, so that the cap sets every step.
# A stall is a Newton solve that fails again at each eighth of the step down to ngspice's least
# step. 3e-17 C lets truncation-error control set the steps on edges at about 70 % of the cost
# of 1e-17, which stays as the last resort.
STEPPING = ((8e-12, None, "trap"), (8e-12, None, "gear"), (8e-12, 3e-17, "trap"),
            (8e-12, 1e-17, "trap"))
# The stepping each (corner, temperature) starts at; the others start at the first. ss at -40 C
# stops under the trapezoidal cap at 104 ns and finishes under Gear's; ff at -40 C stops under
# every fixed cap tried (4, 5, 6 and 8 ps trapezoidal, 6 and 8 ps Gear's) within 52 ns.
START = {("ss", -40): 1, ("ff", -40): 2}
STALL = "Timestep too small"
DECK = os.path.join(os.path.dirname(os.path.abspath(__file__)), "mmd.sp")


def de_bruijn(k, n):
    """De Bruijn sequence B(k, n) over symbols 0..k-1 (cyclic; every n-tuple once)."""
    a = [0] * k * n
    seq = []

    def db(t, p):
        if t > n:
            if n % p == 0:
                seq.extend(a[1:p + 1])
        else:
            a[t] = a[t - p]
            db(t + 1, p)
            for j in range(a[t - p] + 1, k):
                a[t] = j
                db(t + 1, t)
    db(1, 1)
    return seq


def order():
    """Moduli 7..16 so that every ordered pair appears once as consecutive cycles."""
    s = [MODS[i] for i in de_bruijn(len(MODS), 2)]
    return s + s[:1]


def boundary_cover():
    """Every change that crosses a range boundary of the divider (7 | 8..15 | 16), both ways,
    and 7->7, 16->16: for each x in 8..15 the cycles 7, x, 16, x, then 7, 7, 16, 16, 7."""
    s = []
    for x in range(8, 16):
        s += [7, x, 16, x]
    return s + [7, 7, 16, 16, 7]


# Every modulus, and each of the six changes between range classes (7->16, 16->7, 7->8..15,
# 8..15->16, 16->8..15, 8..15->7), for 2.0 GHz: 13 cycles, 145 input periods.
SHORT = [7, 16, 7, 8, 9, 10, 11, 16, 12, 13, 14, 15, 7]
# Moduli of a MASH 1-1 near N = 14.4 for the 3.6 GHz power segment.
MASH = [15, 13, 16, 14]


def pwl(points):
    """A PWL source's value list, a few pairs a line."""
    pairs = [f"{t:.6e} {v:.6g}" for t, v in points]
    rows = [" ".join(pairs[i:i + 6]) for i in range(0, len(pairs), 6)]
    return "PWL(" + "\n+ ".join(rows) + ")"


def level_pwl(t_changes, levels, v0):
    """PWL that holds v0, then ramps to each level at each time (ramp centred on the time)."""
    pts = [(0.0, v0)]
    cur = v0
    for t, v in zip(t_changes, levels):
        if v == cur:
            continue
        pts.append((t - RAMP / 2, cur))
        pts.append((t + RAMP / 2, v))
        cur = v
    return pwl(pts)


def schedule(segments):
    """The run's plan from its segments [(name, input frequency, moduli)], in order. The first
    segment also holds the reset and the two cycles of 8. Returns a dict:
      lengths  modulus of each cycle after the first out edge (cycle j: out edge j to j+1)
      seg      segment name of each cycle; first_seg that of the first cycle after reset
      n        source-edge index of each expected out edge (n[0] the first after reset)
      src      clk source edge times (the divider's clk rises just after each)
      t_pin    times at which the m pins take each modulus; pins the moduli
      t_rel, tstop, names (segment names in order), freq (by name)"""
    if not segments or any(len(s[2]) == 0 for s in segments[1:]):
        raise hb.BenchError("every segment after the first needs moduli")
    lengths, seg = [8], [segments[0][0]]
    for name, _, mods in segments:
        lengths += list(mods)
        seg += [name] * len(mods)
    n = [K0 + FIRST]
    for L in lengths:
        n.append(n[-1] + L)
    freq = {name: f for name, f, _ in segments}
    period = []                                   # period after each source edge
    for i in range(n[-1] + 3):
        j = int(np.searchsorted(n, i, side="right")) - 1   # cycle that source edge i is in
        name = seg[0] if j < 0 else seg[min(j, len(seg) - 1)]
        period.append(1.0 / freq[name])
    t0 = period[0]
    src = t0 + np.concatenate(([0.0], np.cumsum(period[:-1])))
    pins = [m for _, _, mods in segments for m in mods]
    t_pin = [src[n[k]] + 100e-12 + LAGS[k % 2] for k in range(len(pins))]
    return dict(lengths=lengths, seg=seg, first_seg=segments[0][0], n=n, src=src,
                period=np.array(period), t_pin=t_pin, pins=pins,
                t_rel=src[K0] + period[K0] / 2,
                tstop=float(f"{src[n[-1]] + 2 * period[n[-1]]:.6e}"),   # as the deck says it
                names=[s[0] for s in segments], freq=freq)


def fill(text, fields, what):
    """The template text with each @NAME@ replaced; a field left unfilled fails."""
    for k, v in fields.items():
        text = text.replace(f"@{k}@", str(v))
    left = sorted(set(re.findall(r"@[A-Z0-9]+@", text)))
    if left:
        raise hb.BenchError(f"{what}: fields {left} not filled")
    return text


def build(plan, name, vdd, max_step, chgtol=None, method="trap", template=DECK):
    """The run's deck (benches/mmd.sp filled): divider in reset for K0 edges, then the moduli
    of the plan."""
    src, per = plan["src"], plan["period"]
    clk = [(0.0, vdd)]
    for t, p in zip(src, per):
        if t - RAMP / 2 > plan["tstop"]:
            break
        clk += [(t - RAMP / 2, vdd), (t + RAMP / 2, 0.0),
                (t + p / 2 - RAMP / 2, 0.0), (t + p / 2 + RAMP / 2, vdd)]
    t_rel = plan["t_rel"]
    fields = {"TITLE": ", ".join(plan["names"]),
              "INCLUDES": hb.includes().rstrip("\n"),
              "KIT": hb.kit_cells(["INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R"]).rstrip("\n"),
              "CLK": pwl(clk),
              "RST": pwl([(0, vdd), (t_rel - RAMP / 2, vdd), (t_rel + RAMP / 2, 0)]),
              "METHOD": method,
              "CHGTOL": f" chgtol={chgtol:.0e}" if chgtol else "",
              "STEP": f"{max_step:.3e}",
              "TSTOP": f"{plan['tstop']:.6e}",
              "DATA": f"{name}.dat"}
    for b in range(5):
        lv = [vdd * (1 - ((m >> b) & 1)) for m in plan["pins"]]
        v0 = vdd * (1 - ((8 >> b) & 1))
        fields[f"M{b}"] = level_pwl(plan["t_pin"], lv, v0)
    with open(template) as f:
        return fill(f.read(), fields, template)


def start_stepping(corner, temp):
    """Index of the STEPPING entry that a run at this corner and temperature starts at."""
    return START.get((corner, round(float(temp))), 0)


def run_deck(plan, name, vdd, folder=None, start=0):
    """Run the deck with each STEPPING from index start in turn until ngspice does not stall.
    Returns the STEPPING entry of the run that finished; any other failure is raised at once."""
    folder = folder or hb.run_dir()
    if not 0 <= start < len(STEPPING):
        raise hb.BenchError(f"no stepping {start + 1}: {len(STEPPING)} are defined")
    for k, (step, chgtol, method) in enumerate(STEPPING):
        if k < start:
            continue
        try:
            hb.run(build(plan, name, vdd, step, chgtol, method), name, folder)
            return step, chgtol, method
        except hb.BenchError:
            log = os.path.join(folder, f"{name}.log")
            last = k == len(STEPPING) - 1
            if last or not os.path.isfile(log) or STALL not in open(log, errors="replace").read():
                raise
            os.replace(log, os.path.join(folder, f"{name}.stalled{k + 1}.log"))
    raise AssertionError("unreachable")


def edges_increasing(e, what):
    e = np.asarray(e, dtype=float)
    if e.ndim != 1 or not np.all(np.isfinite(e)) or np.any(np.diff(e) <= 0):
        raise ms.MeasureError(f"{what} must be finite, increasing times")
    return e


def cycle_verdicts(plan, out_edges):
    """Each cycle's verdict, the first after reset first: a list of (segment, modulus asked,
    previous modulus, input periods counted or None, right). Each out edge gets the index of the
    clk source edge it follows and an expected out edge (the k-th when there are as many as
    expected, else the nearest); a cycle is right when each of its two expected edges has exactly
    one out edge and their indices differ by the modulus that governs it. For the first cycle the
    modulus asked is FIRST, the source edges from K0 to the first out edge."""
    out = edges_increasing(out_edges, "out edges")
    src = plan["src"]
    n = np.asarray(plan["n"])
    lengths, seg = plan["lengths"], plan["seg"]
    if len(lengths) != len(seg) or n.size != len(lengths) + 1:
        raise ms.MeasureError("plan: moduli, segments and expected edges disagree")
    idx = np.searchsorted(src, out, side="right") - 1      # source edge each out edge follows
    if idx.size == n.size:                                  # the k-th edge is the k-th
        near = np.arange(n.size)
    else:                                                   # each to the nearest expected
        near = np.abs(idx[:, None] - n[None, :]).argmin(axis=1) if idx.size else idx
    hits = np.bincount(near, minlength=n.size)
    at = np.full(n.size, -1)
    at[near] = idx
    first = at[0] - K0 if hits[0] == 1 else None
    verdicts = [(plan["first_seg"], FIRST, None, first, hits[0] == 1 and at[0] == n[0])]
    for j, (L, s) in enumerate(zip(lengths, seg)):
        ok = hits[j] == 1 and hits[j + 1] == 1
        counted = int(at[j + 1] - at[j]) if ok else None
        verdicts.append((s, L, lengths[j - 1] if j else 8, counted, ok and counted == L))
    return verdicts


def count_check(plan, out_edges):
    """Wrong cycles and cycles judged, by segment: ({name: wrong}, {name: judged})."""
    errors = {s: 0 for s in plan["names"]}
    cycles = {s: 0 for s in plan["names"]}
    for s, _, _, _, ok in cycle_verdicts(plan, out_edges):
        cycles[s] += 1
        errors[s] += 0 if ok else 1
    return errors, cycles


def pin_lags_bad(out_edges, pin_edges):
    """Pin changes outside LAG_MIN..LAG_MAX after the out rising edge before them."""
    out = np.asarray(out_edges, dtype=float)
    bad = 0
    for tc in pin_edges:
        k = np.searchsorted(out, tc) - 1
        lag = tc - out[k] if k >= 0 else -1.0
        if not (LAG_MIN <= lag <= LAG_MAX):
            bad += 1
    return bad


def latch_timing(out_r, out_f, s3_r, s3_f):
    """(least out-to-latch-open, least latch-close-to-next-out, least out high time)."""
    s_after = s_before = high = np.inf
    for ts in s3_r:
        k = np.searchsorted(out_r, ts) - 1
        if k >= 0:
            s_after = min(s_after, ts - out_r[k])
    for ts in s3_f:
        k = np.searchsorted(out_r, ts)
        if k < out_r.size:
            s_before = min(s_before, out_r[k] - ts)
    for tr in out_r:
        k = np.searchsorted(out_f, tr)
        if k < out_f.size:
            high = min(high, out_f[k] - tr)
    return s_after, s_before, high


def power_window(plan, name):
    """The power segment's last three cycles, as source-edge times (whole input periods)."""
    js = [j for j, s in enumerate(plan["seg"]) if s == name]
    if len(js) < 4:
        raise hb.BenchError(f"segment {name} has {len(js)} cycles: four are needed for power")
    return plan["src"][plan["n"][js[1]]], plan["src"][plan["n"][js[-1] + 1]]


def power_mw(plan, t, i_supply, vdd, name):
    """The divider's mean supply power over the power window of segment name, in mW."""
    a, b = power_window(plan, name)
    return -ms.mean_power(t, i_supply, vdd, a, b) * 1e3


def judge(plan, name, vdd, folder=None):
    """Figures of one run from its waveform file."""
    folder = folder or hb.run_dir()
    t, v = hb.read_wrdata(os.path.join(folder, f"{name}.dat"), 8, t_stop=plan["tstop"])
    half = vdd / 2
    out_r = ms.crossings(t, v[0], half, "rise")
    out_f = ms.crossings(t, v[0], half, "fall")
    errors, cycles = count_check(plan, out_r)
    pins = np.sort(np.concatenate([ms.crossings(t, v[1 + b], half, "both") for b in range(5)]))
    s3_r = ms.crossings(t, v[6], half, "rise")
    s3_f = ms.crossings(t, v[6], half, "fall")
    s_after, s_before, high = latch_timing(out_r, out_f, s3_r, s3_f)
    return dict(errors=errors, cycles=cycles, lag_bad=pin_lags_bad(out_r, pins),
                s_after=s_after, s_before=s_before, high=high, t=t, i=v[7])


def ci_segments():
    return [("5g0", 5.0e9, boundary_cover()), ("2g0", 2.0e9, SHORT), ("3g6", 3.6e9, MASH)]


def main_bench():
    try:
        c = hb.corner()
        plan = schedule(ci_segments())
        step, chgtol, method = run_deck(plan, "mmd", c["vdd"],
                                        start=start_stepping(c["name"], c["temp"]))
        r = judge(plan, "mmd", c["vdd"])
        bad = sum(r["errors"].values())
        if bad == 0 and r["lag_bad"]:
            raise hb.BenchError(f"{r['lag_bad']} pin changes outside "
                                f"{LAG_MIN * 1e12:.0f}..{LAG_MAX * 1e12:.0f} ps after out")
        hb.emit("count_errors", r["errors"]["5g0"] + r["errors"]["2g0"])
        hb.emit("cycles_checked", r["cycles"]["5g0"] + r["cycles"]["2g0"])
        hb.emit("count_errors_3g6", r["errors"]["3g6"])
        hb.emit("cycles_checked_3g6", r["cycles"]["3g6"])
        hb.emit("sample_after_out_ps", r["s_after"] * 1e12)
        hb.emit("sample_before_out_ps", r["s_before"] * 1e12)
        hb.emit("out_high_ps", r["high"] * 1e12)
        hb.emit("power_mw", power_mw(plan, r["t"], r["i"], c["vdd"], "3g6"))
        hb.emit("max_step_ps", step * 1e12)
        hb.emit("stepping", STEPPING.index((step, chgtol, method)) + 1)
        r = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"mmd: ngspice took {r.ru_utime + r.ru_stime:.0f} CPU-seconds", file=sys.stderr)
    except (hb.BenchError, ms.MeasureError) as e:
        hb.fail(str(e))


# ---- make mmd-full: the whole order at every corner and both temperatures, outside signoff ----

LIMITS = os.path.join(hb.ROOT, "signoff", "hutil.limits.toml")
NETLIST = os.path.join(hb.ROOT, "spice", "hutil_mmd.sp")
FULL_TEMPS = (-40, 125)
FULL_FREQS = (("5g0", 5.0e9), ("2g0", 2.0e9))
TABLE_BEGIN = "<!-- mmd-full table: generated by `python3 benches/mmd.py table`; do not edit -->"
TABLE_END = "<!-- mmd-full table end -->"


def locked_corners(path=LIMITS):
    """The locked corners, in their file's order: [(name, process, vdd, params)]."""
    with open(path, "rb") as f:
        data = tomllib.load(f)
    out = []
    for c in data.get("corner", []):
        try:
            out.append((c["name"], c["process"], float(c["vdd"]), dict(c.get("params", {}))))
        except (KeyError, TypeError, ValueError) as e:
            raise hb.BenchError(f"corner in {path} unreadable: {e}")
    if not out:
        raise hb.BenchError(f"no corners in {path}")
    return out


def corner_header(process, vdd, params, temp):
    """The lines signoff's header gives a corner, at temperature temp."""
    lines = [f"* {process} {temp} C",
             f".include {hb.PDK_ROOT}/asap7/models/ngspice/7nm_{process.upper()}.pm",
             ".option seed=1", f".temp {temp}", f".param vdd={vdd}"]
    lines += [f".param {k}={v}" for k, v in params.items()]
    return "\n".join(lines) + "\n"


def full_job(job):
    """One run of the whole order: (folder, corner, temp, segment name, frequency, header)."""
    folder, corner, temp, name, freq, header = job
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "header.spice"), "w") as f:
        f.write(header)
    os.environ.update(SIGNOFF_HEADER=os.path.join(folder, "header.spice"),
                      SIGNOFF_NETLIST=NETLIST, SIGNOFF_DIR=folder)
    vdd = float(re.search(r"^\.param vdd=(\S+)", header, re.M).group(1))
    res = dict(corner=corner, temp=temp, freq=name, status="ok")
    r0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        plan = schedule([(name, freq, order())])
        step, chgtol, method = run_deck(plan, "mmd", vdd, folder, start_stepping(corner, temp))
        res["step_ps"] = step * 1e12
        res["stepping"] = (f"chgtol {chgtol:.0e}" if chgtol else
                           "cap" if method == "trap" else f"cap, {method}")
        t, v = hb.read_wrdata(os.path.join(folder, "mmd.dat"), 8, t_stop=plan["tstop"])
        verdicts = cycle_verdicts(plan, ms.crossings(t, v[0], vdd / 2, "rise"))
        res["cycles"] = len(verdicts)
        res["errors"] = sum(0 if ok else 1 for *_, ok in verdicts)
        res["wrong"] = [f"{'reset' if p is None else p}->{a} counted "
                        f"{'?' if c is None else c}" for _, a, p, c, ok in verdicts if not ok]
    except (hb.BenchError, ms.MeasureError) as e:
        res["status"] = f"error: {e}"
    r1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    res["cpu_s"] = (r1.ru_utime + r1.ru_stime) - (r0.ru_utime + r0.ru_stime)
    with open(os.path.join(folder, "result.csv"), "w", newline="") as f:
        w = csv.writer(f)
        for k in ("corner", "temp", "freq", "status", "step_ps", "stepping", "cycles", "errors",
                  "cpu_s"):
            w.writerow([k, res.get(k, "")])
        w.writerow(["wrong"] + res.get("wrong", []))
    return res


def full_jobs(folder, corners=None, temps=FULL_TEMPS, freqs=FULL_FREQS):
    jobs = []
    for name, process, vdd, params in locked_corners():
        if corners and name not in corners:
            continue
        for temp in temps:
            for fname, freq in freqs:
                jobs.append((os.path.join(folder, f"{name}_{temp}_{fname}"), name, temp, fname,
                             freq, corner_header(process, vdd, params, temp)))
    return jobs


def main_full(folder, workers, corners):
    jobs = full_jobs(os.path.abspath(folder), corners)
    # the 5.0 GHz runs first: the highest input, and the shorter runs
    jobs.sort(key=lambda j: -j[4])
    bad = 0
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
        for res in pool.map(full_job, jobs):
            print(f"{res['corner']} {res['temp']} C {res['freq']}: {res['status']}, "
                  f"{res.get('errors', '?')} wrong of {res.get('cycles', '?')} cycles, "
                  f"{res['cpu_s'] / 60:.1f} CPU-minutes", flush=True)
            bad += res["status"] != "ok" or res["errors"] != 0
    return bad


def read_result(path):
    """One run's result.csv as a dict; a missing key or a garbled line is an error."""
    res = {}
    with open(path, newline="") as f:
        for row in csv.reader(f):
            if not row:
                continue
            res[row[0]] = row[1:] if row[0] == "wrong" else (row[1] if len(row) == 2 else None)
    need = ("corner", "temp", "freq", "status", "cpu_s", "wrong")
    if any(res.get(k) is None for k in need):
        raise hb.BenchError(f"{path}: garbled result (needs {', '.join(need)})")
    if res["status"] == "ok" and (not res.get("cycles") or not res.get("errors")):
        raise hb.BenchError(f"{path}: a finished run without its counts")
    return res


def full_table(folder):
    """The datasheet's table of the whole-order runs found under folder, every corner and
    temperature of the locked corners, each run missing or failed said so."""
    head = ["corner", "temp (C)", "5.0 GHz wrong / cycles", "2.0 GHz wrong / cycles",
            "wrong cycles (previous->asked counted)", "stepping", "CPU-minutes"]
    rows = [head, ["---"] * len(head)]
    total = 0.0
    for name, _, _, _ in locked_corners():
        for temp in FULL_TEMPS:
            cells, wrong, steps, cpu = [], [], set(), 0.0
            for fname, _ in FULL_FREQS:
                path = os.path.join(folder, f"{name}_{temp}_{fname}", "result.csv")
                if not os.path.isfile(path):
                    cells.append("not run")
                    continue
                r = read_result(path)
                cpu += float(r["cpu_s"]) / 60
                if r["status"] != "ok":
                    cells.append(f"no count ({r['status']})")
                    continue
                cells.append(f"{r['errors']} / {r['cycles']}")
                steps.add(f"{float(r['step_ps']):g} ps {r.get('stepping') or 'cap'}")
                wrong += [f"{fname}: {w}" for w in r["wrong"]]
            total += cpu
            rows.append([name, f"{temp}", *cells, "; ".join(wrong) or "none",
                         "; ".join(sorted(steps)) or "-", f"{cpu:.1f}"])
    lines = [TABLE_BEGIN, ""] + ["| " + " | ".join(r) + " |" for r in rows]
    lines += ["", "Whole order B(10, 2) over 7..16 after the reset cycles, one run a corner,",
              f"temperature and frequency; {total:.0f} CPU-minutes in all.", "", TABLE_END]
    return "\n".join(lines) + "\n"


def into_datasheet(table, path):
    text = open(path).read()
    a, b = text.find(TABLE_BEGIN), text.find(TABLE_END)
    if a < 0 or b < a:
        raise hb.BenchError(f"{path} has no mmd-full table markers")
    with open(path, "w") as f:
        f.write(text[:a] + table + text[b + len(TABLE_END) + 1:])


def main():
    ap = argparse.ArgumentParser(description="hutil_mmd count bench")
    sub = ap.add_subparsers(dest="cmd")
    f = sub.add_parser("full", help="the whole order at every corner and both temperatures")
    f.add_argument("--folder", default=os.path.join(hb.ROOT, "build", "mmd_full"))
    f.add_argument("--jobs", type=int, default=2)
    f.add_argument("--corners", default="", help="comma-separated corner names (default all)")
    t = sub.add_parser("table", help="the datasheet table of a full run's folder")
    t.add_argument("folder")
    t.add_argument("--into", help="replace the table between its markers in this file")
    a = ap.parse_args()
    try:
        if a.cmd == "full":
            bad = main_full(a.folder, a.jobs, [c for c in a.corners.split(",") if c])
            if bad:
                print(f"FAIL: {bad} runs miscounted or did not finish", file=sys.stderr)
                sys.exit(1)
        elif a.cmd == "table":
            table = full_table(a.folder)
            if a.into:
                into_datasheet(table, a.into)
            else:
                print(table, end="")
        else:
            main_bench()
    except (hb.BenchError, ms.MeasureError) as e:
        hb.fail(str(e))


if __name__ == "__main__":
    main()
