"""Shared plumbing of the benches: decks, ngspice runs, waveform files and figures."""
import os
import re
import subprocess
import sys

import numpy as np

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
OSDI = os.path.join(PDK_ROOT, "asap7/models/osdi/bsimcmg.osdi")
KIT_CELLS = os.path.join(PDK_ROOT, "asap7/netlist/asap7sc7p5t_28_R.sp")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


class BenchError(Exception):
    """A run that can't be judged: the bench must fail."""


def fail(msg):
    print(f"bench error: {msg}", file=sys.stderr)
    sys.exit(1)


def env(name):
    v = os.environ.get(name)
    if not v:
        raise BenchError(f"{name} is not set (run the bench through signoff)")
    return v


def run_dir():
    d = env("SIGNOFF_DIR")
    os.makedirs(d, exist_ok=True)
    return d


def corner():
    """The corner's name, supply, temperature and passive scales as signoff sets them."""
    return {
        "name": env("SIGNOFF_CORNER"),
        "process": env("SIGNOFF_PROCESS"),
        "vdd": float(env("SIGNOFF_VDD")),
        "temp": float(env("SIGNOFF_TEMP")),
        "rscale": float(os.environ.get("SIGNOFF_RSCALE", "1")),
        "cscale": float(os.environ.get("SIGNOFF_CSCALE", "1")),
        "cwire": float(os.environ.get("SIGNOFF_CWIRE", "1.5e-16")),
    }


def includes(netlist=None):
    """The lines that bring in the corner's models and parameters and the cells' netlist (or
    netlist, a copy of it such as a drawn die's)."""
    h, n = env("SIGNOFF_HEADER"), netlist or env("SIGNOFF_NETLIST")
    for p in (h, n):
        if not os.path.isfile(p):
            raise BenchError(f"missing {p}")
    return f".include {h}\n.include {n}\n"


def kit_cell(name, kit_file=KIT_CELLS):
    """A kit standard cell's extracted subcircuit, with its devices renamed for the OSDI models
    (ngspice takes BSIM-CMG devices only under names that start with N). Used for bench drivers
    and loads, never inside the IP."""
    text = open(kit_file).read()
    m = re.search(rf"^\.subckt {re.escape(name)} .*?^\.ends", text, re.M | re.S | re.I)
    if not m:
        raise BenchError(f"kit cell {name} not found in {kit_file}")
    out = []
    for line in m.group(0).splitlines():
        if re.match(r"^M\w+\s", line):
            line = "N" + line
            line = re.sub(r"\s\$[XY]=\S+", "", line)
            line = re.sub(r"\sW=\S+", "", line)
        out.append(line)
    return "\n".join(out) + "\n"


def run(deck, name, folder=None):
    """Write deck as NAME.sp in the run folder and run ngspice on it, one thread. The deck's
    control block must end with `echo HUTIL_END` (end_marker() gives the lines): ngspice can stop
    on ASAP7 with exit code 0. Returns the log's text. Raises BenchError on any failure."""
    folder = folder or run_dir()
    os.makedirs(folder, exist_ok=True)
    # written only when it differs, so that runs started side by side in one folder never
    # read it half written
    init = os.path.join(folder, ".spiceinit")
    text = f"set num_threads=1\nset ng_nomodcheck\nset numdgt=12\nosdi {OSDI}\n"
    if not os.path.isfile(init) or open(init).read() != text:
        with open(init, "w") as f:
            f.write(text)
    sp = os.path.join(folder, f"{name}.sp")
    log = os.path.join(folder, f"{name}.log")
    with open(sp, "w") as f:
        f.write(deck)
    with open(log, "w") as lf:
        rc = subprocess.call(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=lf,
                             stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = open(log, errors="replace").read()
    if rc != 0:
        raise BenchError(f"ngspice exit {rc} on {sp}; see {log}")
    if not re.search(r"^HUTIL_END\s*$", text, re.M):
        raise BenchError(f"ngspice stopped before the end of {sp}; see {log}")
    for bad in ("Error", "ERROR"):                  # at a line's start
        if re.search(rf"^\s*{bad}", text, re.M):
            raise BenchError(f"ngspice reported '{bad}' on {sp}; see {log}")
    for bad in ("Timestep too small", "simulation(s) aborted"):   # anywhere
        if bad in text:
            raise BenchError(f"ngspice reported '{bad}' on {sp}; see {log}")
    # a singular matrix met on the way to an operating point is harmless when a stepping after it
    # (the one that met it, or the next after that one failed) completes; anywhere else it is a
    # failure
    for m in re.finditer(r"singular matrix", text):
        if not re.search(r"stepping completed", text[m.end():]):
            raise BenchError(f"ngspice reported 'singular matrix' on {sp}; see {log}")
    return text


def end_marker():
    return "echo HUTIL_END\n"


SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
               "p": 1e-12, "f": 1e-15}


def spice_number(text):
    """A SPICE number such as 2e-12, 20n, 1.5meg or 4ps (a unit after the scale ignored)."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?"
                     r"(s|hz|v|a|ohm|f|h)?", text.strip().lower())
    if not m:
        raise BenchError(f"not a SPICE number: {text!r}")
    return float(m.group(1)) * SPICE_SCALE.get(m.group(2) or "", 1.0)


def netlist_value(expr, c):
    """A resistor or capacitor value of the IP's netlists at corner c: {rscale*X}, {cscale*X},
    {cwire} or a SPICE number."""
    e = expr.strip("{}").replace(" ", "").lower()
    if e == "cwire":
        return c["cwire"]
    scale = 1.0
    for name in ("rscale", "cscale"):
        if e.startswith(name + "*"):
            scale, e = c[name], e[len(name) + 1:]
    return spice_number(e) * scale


def deck_stop_time(path):
    """The stop time of the transient whose control block writes the waveform file path: the
    `tran` line of the deck in the same folder that holds `wrdata <its name>`."""
    folder, name = os.path.split(os.path.abspath(path))
    for sp in sorted(f for f in os.listdir(folder) if f.endswith(".sp")):
        text = open(os.path.join(folder, sp), errors="replace").read()
        if not re.search(rf"^\s*wrdata\s+{re.escape(name)}\s", text, re.M):
            continue
        tran = re.findall(r"^\s*\.?tran\s+(\S+)\s+(\S+)", text, re.M | re.I)
        if len(tran) != 1:
            raise BenchError(f"deck {sp} has {len(tran)} tran lines: its stop time is not known")
        return spice_number(tran[0][1])
    raise BenchError(f"no deck beside {path} writes it: its stop time is not known")


def read_wrdata(path, nvec, t_stop=None):
    """Read an ngspice `wrdata` file written with nvec vectors (each written as time,value
    pairs). Returns (t, [v1..vn]). The waveform must reach t_stop (default: the stop time of the
    deck beside it that writes it); one cut short fails."""
    if not os.path.isfile(path):
        raise BenchError(f"missing waveform {path}")
    if t_stop is None:
        t_stop = deck_stop_time(path)
    try:
        a = np.loadtxt(path, ndmin=2)
    except ValueError as e:
        raise BenchError(f"unreadable waveform {path}: {e}")
    if a.shape[1] != 2 * nvec or a.shape[0] < 2:
        raise BenchError(f"waveform {path} has {a.shape[1]} columns and {a.shape[0]} rows, "
                         f"expected {2 * nvec} columns")
    if not np.all(np.isfinite(a)):
        raise BenchError(f"waveform {path} has non-finite values")
    # ngspice writes a point again at some breakpoints: keep the first of equal times
    keep = np.concatenate(([True], np.diff(a[:, 0]) > 0))
    if np.any(np.diff(a[keep, 0]) <= 0):
        raise BenchError(f"waveform {path}: time runs backwards")
    a = a[keep]
    if a[-1, 0] < t_stop * (1 - 1e-9):
        raise BenchError(f"waveform {path} stops at {a[-1, 0]:.6g} s, short of its stop time "
                         f"{t_stop:.6g} s")
    return a[:, 0], [a[:, 2 * k + 1] for k in range(nvec)]


def emit(name, value):
    """Print one figure as signoff reads it."""
    if value is None or not np.isfinite(value):
        raise BenchError(f"figure {name} has no finite value")
    print(f"{name} = {value:.6g}", flush=True)


def kit_cells(names, kit_file=KIT_CELLS):
    """Several kit cells as kit_cell() gives them, each followed once by the PM_* parasitic
    subcircuits that its extracted netlist calls."""
    text = open(kit_file).read()
    out, seen = [], set()
    for name in names:
        cell = kit_cell(name, kit_file)
        out.append(cell)
        for sub in sorted(set(re.findall(r"\b(PM_\S+)\s*$", cell, re.M)) - seen):
            m = re.search(rf"^\.subckt {re.escape(sub)} .*?^\.ends", text, re.M | re.S | re.I)
            if not m:
                raise BenchError(f"parasitic subcircuit {sub} of {name} not in {kit_file}")
            out.append(m.group(0) + "\n")
            seen.add(sub)
    return "".join(out)
