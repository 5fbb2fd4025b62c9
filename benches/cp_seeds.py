"""The charge pump and the PFD under threshold mismatch, over fixed seeds, for bench model.

Cost: 129 s (cp_seeds) and 97 s (pfd_seeds) of CPU at tt for eight seeds, all cores busy.
"""
import hashlib
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import hutil_bench as hb  # noqa: E402
import measure  # noqa: E402
sys.path.insert(0, os.path.join(hb.ROOT, "tools"))
import junctions  # noqa: E402

SIGMA = 0.025                         # V, threshold offset sigma on every transistor line
SEEDS = tuple(range(1, 9))
BLOCKS = ("hutil_cp", "hutil_pfd", "hutil_bias", "hutil_cmp")   # cells drawn by these benches
INV2 = "INVx2_ASAP7_75t_R"
WINDOW_MARGIN = 0.15                  # the control window: 0.15 V .. vdd - 0.15 V
CP_STEP = 0.025                       # out step of the DC sweep
CP_CODE = 4                           # trim code (1.0 x 80 uA)
PFD_PERIOD = 2e-9                     # REF and FB period: the master latches need half of it
PFD_CYCLES = 2                        # cycles measured
PFD_T0 = 1.0e-9                       # first edge at the sources; rst_n rises 0.5 ns before
EDGE = 20e-12                         # source edges
PFD_STEP = 2e-12                      # maximum time step


class SeedError(hb.BenchError):
    """A seeds run that can't give its figure."""


# ---------------------------------------------------------------- draws
TRANSISTOR = re.compile(r"^\s*N\S*\s.*\bnfin\s*=", re.I)


def subckt(text, cell):
    """The lines of one subcircuit, .subckt to .ends, continuation lines included."""
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s.*?^\.ends\b[^\n]*", text, re.M | re.S | re.I)
    if not m:
        raise SeedError(f"{cell} is not in the cells' netlist")
    return m.group(0)


def line_draw(seed, cell, instance, sigma=SIGMA):
    """The threshold offset of one transistor line, from (seed, cell, instance name) alone, so
    that an edit elsewhere in the cell leaves this line's draw, and the die, unchanged."""
    key = hashlib.sha256(f"{seed}/{cell}/{instance.lower()}".encode()).digest()
    return float(np.random.RandomState(np.frombuffer(key[:16], dtype=np.uint32)).normal(0.0, sigma))


def draw(body, cell, seed, sigma=SIGMA):
    """body (a subcircuit of cell) with delvtrand on each transistor line, each from line_draw."""
    if cell not in BLOCKS:
        raise SeedError(f"no draws are defined for {cell}")
    out, seen = [], set()
    for line in body.splitlines():
        if TRANSISTOR.match(line):
            if "delvtrand" in line.lower():
                raise SeedError(f"{cell} already carries delvtrand")
            instance = line.split()[0]
            if instance.lower() in seen:
                raise SeedError(f"{cell} has two lines named {instance}")
            seen.add(instance.lower())
            code, sep, comment = line.partition("$")
            line = f"{code.rstrip()} delvtrand={line_draw(seed, cell, instance, sigma):.5f}" + \
                   (f" ${comment}" if sep else "")
        out.append(line)
    if not seen:
        raise SeedError(f"no transistor lines in {cell}")
    return "\n".join(out)


def drawn_copy(text, cell, seed):
    """A copy of cell named CELL_sSEED with the seed's draws."""
    body = draw(subckt(text, cell), cell, seed)
    name = f"{cell}_s{seed}"
    body = re.sub(rf"^(\.subckt\s+){cell}\b", rf"\g<1>{name}", body, flags=re.M | re.I)
    return re.sub(rf"^(\.ends\s+){cell}\b", rf"\g<1>{name}", body, flags=re.M | re.I), name


def drawn_netlist(src, dst, seed, cells):
    """The cells' netlist src copied to dst with the seed's draws on the given cells' lines."""
    text = open(src).read()
    for cell in cells:
        old = subckt(text, cell)
        text = text.replace(old, draw(old, cell, seed))
    with open(dst, "w") as f:
        f.write(text)


def ports(text, cell):
    first = subckt(text, cell).split("\n", 1)[0]
    return first.split()[2:]


# ---------------------------------------------------------------- charge pump: DC
def cp_deck(c, text, seeds=SEEDS, code=CP_CODE):
    vdd = c["vdd"]
    lo, hi = WINDOW_MARGIN, vdd - WINDOW_MARGIN
    pins = ports(text, "hutil_cp")
    d = [f"* hutil_cp under mismatch, seeds {seeds[0]}..{seeds[-1]}, trim code {code}, "
         f"corner {c['name']}",
         hb.includes(), hb.kit_cells([INV2]), "vip vdd_ip 0 {vdd}", "vdrv vdd 0 {vdd}",
         "* static levels: one kit inverter for the pins at 1, one for those at 0",
         f"xhi 0 vdd 0 sthi {INV2}", f"xlo 0 vdd vdd stlo {INV2}",
         "Xbias vdd_ip 0 sthi vbn vbp vmid hutil_bias",
         "vsw sw 0 {vdd/2}"]
    trims = {f"trim{k}": (code >> k) & 1 for k in range(3)}
    for s in seeds:
        cell, name = drawn_copy(text, "hutil_cp", s)
        d.append(cell)
        for side in ("up", "dn"):
            lv = {"up": side == "up", "dn": side == "dn", "hold": 0, "fast": 0, **trims}
            lv["upb"], lv["dnb"] = not lv["up"], not lv["dn"]
            nets = {"vdd": "vdd_ip", "vss": "0", "vbn": "vbn", "vbp": "vbp", "vmid": "vmid",
                    "out": f"o_{side}{s}"}
            nets.update({p: ("sthi" if v else "stlo") for p, v in lv.items()})
            missing = [p for p in pins if p not in nets]
            if missing:
                raise SeedError(f"hutil_cp ports {missing} have no connection in the seeds deck")
            d += [f"X{side}{s} " + " ".join(nets[p] for p in pins) + f" {name}",
                  f"vm_{side}{s} sw o_{side}{s} 0"]
    save = " ".join(f"i(vm_{side}{s})" for s in seeds for side in ("up", "dn"))
    d += [".options rshunt=1e10", ".control",
          f"dc vsw {lo:.4f} {hi + 1e-6:.6f} {CP_STEP}",
          f"wrdata cp_seeds.dat {save}",
          hb.end_marker().strip(), ".endc", ".end", ""]
    return "\n".join(d)


def cp_currents(path, seeds=SEEDS):
    """(v, up[seed, v], dn[seed, v]) from the DC run: each ammeter's current runs from sw into
    the copy's out, so UP (pushed into out) reads negative and DN positive."""
    a = np.loadtxt(path, ndmin=2) if os.path.isfile(path) else None
    if a is None:
        raise SeedError(f"missing {path}")
    if a.shape[1] != 4 * len(seeds) or a.shape[0] < 3 or not np.all(np.isfinite(a)):
        raise SeedError(f"{path}: shape {a.shape}, {4 * len(seeds)} columns expected")
    v = a[:, 0]
    cur = a[:, 1::2]
    return v, -cur[:, 0::2].T, cur[:, 1::2].T


def mismatch_pct(up, dn):
    """UP/DN mismatch, (UP - DN) over their mean, in %, point by point."""
    up, dn = np.asarray(up, dtype=float), np.asarray(dn, dtype=float)
    if up.shape != dn.shape or up.size == 0:
        raise SeedError("UP and DN currents missing or unequal in number")
    if not (np.all(np.isfinite(up)) and np.all(np.isfinite(dn))):
        raise SeedError("UP or DN current not finite")
    if np.any(up <= 0) or np.any(dn <= 0):
        raise SeedError("UP or DN current not positive: the pump is not on")
    return 200 * (up - dn) / (up + dn)


def worst(values):
    """(index, value) of the value of greatest magnitude; the first on a tie."""
    x = np.asarray(values, dtype=float)
    if x.ndim != 1 or x.size == 0 or not np.all(np.isfinite(x)):
        raise SeedError("no finite values to pick a worst from")
    k = int(np.argmax(np.abs(x)))
    return k, float(x[k])


def cp_worst_by_seed(v, up, dn, vdd):
    """Each seed's mismatch of greatest magnitude over the window (signed, %)."""
    inside = (v >= WINDOW_MARGIN - 1e-9) & (v <= vdd - WINDOW_MARGIN + 1e-9)
    if np.count_nonzero(inside) < 3:
        raise SeedError("fewer than three sweep points inside the window")
    return np.array([worst(mismatch_pct(u[inside], d[inside]))[1] for u, d in zip(up, dn)])


# ---------------------------------------------------------------- PFD: reset pulse
def cp_input_load(text, pin):
    """The gates a PFD output drives in hutil_cp: (type, nfin) of each device gated by pin."""
    out = []
    for line in subckt(text, "hutil_cp").splitlines():
        f = line.split()
        if TRANSISTOR.match(line) and len(f) > 5 and f[2] == pin:
            out.append((f[5], int(re.search(r"nfin=(\d+)", line).group(1))))
    if not out:
        raise SeedError(f"nothing in hutil_cp is gated by {pin}")
    return out


def pfd_deck(c, text, seeds=SEEDS):
    t_stop = PFD_T0 + (PFD_CYCLES - 0.25) * PFD_PERIOD
    t_rel = PFD_T0 - 0.5e-9
    src = (f"pulse(0 {{vdd}} {PFD_T0 - EDGE / 2:.6e} {EDGE:g} {EDGE:g} "
           f"{PFD_PERIOD / 2 - EDGE:.6e} {PFD_PERIOD:.6e})")
    d = [f"* hutil_pfd reset pulse under mismatch, seeds {seeds[0]}..{seeds[-1]}, corner {c['name']}",
         hb.includes(), hb.kit_cells([INV2]), "vip vdd_ip 0 {vdd}", "vdrv vdd 0 {vdd}",
         f"vck cks 0 {src}", f"xck 0 vdd cks ckn {INV2}",
         f"vrs rss 0 pwl(0 0 {t_rel:.6e} 0 {t_rel + EDGE:.6e} {{vdd}})",
         f"xrs 0 vdd rss rsn {INV2}", "cwck ckn 0 {cwire}", "cwrs rsn 0 {cwire}"]
    loads = {p: cp_input_load(text, p) for p in ("up", "upb", "dn", "dnb")}
    # each output drives hutil_cp's gates on its pin, set up as inverters into a wire load
    ld = [".subckt cp_pin_load vdd vss up upb dn dnb"]
    k = 0
    for pin, devs in loads.items():
        for kind, nfin in devs:
            rail = "vdd" if kind.startswith("pmos") else "vss"
            ld.append(f"N{k} y_{pin} {pin} {rail} {rail} {kind} l=20n nfin={nfin}"
                      + junctions.params(nfin))
            k += 1
        ld.append(f"cy_{pin} y_{pin} vss {{cwire}}")
    ld.append(".ends cp_pin_load")
    d += ld
    names = []
    for s in seeds:
        cell, name = drawn_copy(text, "hutil_pfd", s)
        d += [cell, f"xr{s} 0 vdd ckn ref{s} {INV2}", f"xf{s} 0 vdd ckn fb{s} {INV2}",
              f"xn{s} 0 vdd rsn rst{s} {INV2}",
              f"Xp{s} vdd_ip 0 ref{s} fb{s} rst{s} up{s} upb{s} dn{s} dnb{s} {name}",
              f"Xl{s} vdd_ip 0 up{s} upb{s} dn{s} dnb{s} cp_pin_load"]
        names += [f"up{s}", f"dn{s}"]
    # uic: the eight drawn PFDs' operating point fails at ff (gmin and source stepping); rst_n is
    # low from t = 0 to PFD_T0 - 0.5 ns, so every flip-flop starts reset
    d += [".options method=trap rshunt=1e10", ".control", "save " + " ".join(names),
          f"tran 1p {t_stop:.6e} 0 {PFD_STEP:g} uic",
          "wrdata pfd_seeds.dat " + " ".join(f"v({n})" for n in names),
          hb.end_marker().strip(), ".endc", ".end", ""]
    return "\n".join(d)


def pulse_widths(t, up, dn, vdd, t0=PFD_T0, period=PFD_PERIOD, cycles=PFD_CYCLES):
    """UP's and DN's widths at vdd/2 in each cycle: arrays (up, dn), one a cycle. Each must be
    one pulse that starts in the first half of its cycle."""
    half = vdd / 2
    ws = []
    for w in (up, dn):
        r, f = measure.crossings(t, w, half, "rise"), measure.crossings(t, w, half, "fall")
        one = []
        for k in range(cycles):
            a = t0 + k * period - 0.25 * period
            rr, ff = measure.inside(r, a, a + period), measure.inside(f, a, a + period)
            if rr.size != 1 or ff.size != 1 or ff[0] <= rr[0] or rr[0] > a + 0.75 * period:
                raise SeedError(f"UP or DN is not one pulse in cycle {k}")
            one.append(ff[0] - rr[0])
        ws.append(np.array(one))
    return ws[0], ws[1]


# ---------------------------------------------------------------- runs
def run_cp(c, folder=None, code=CP_CODE, currents=False):
    """Each seed's worst mismatch over the window (%); with currents, also (v, up, dn)."""
    folder = folder or hb.run_dir()
    text = open(hb.env("SIGNOFF_NETLIST")).read()
    hb.run(cp_deck(c, text, code=code), "cp_seeds", folder)
    v, up, dn = cp_currents(os.path.join(folder, "cp_seeds.dat"))
    mm = cp_worst_by_seed(v, up, dn, c["vdd"])
    return (mm, (v, up, dn)) if currents else mm


def run_pfd(c, folder=None):
    folder = folder or hb.run_dir()
    text = open(hb.env("SIGNOFF_NETLIST")).read()
    hb.run(pfd_deck(c, text), "pfd_seeds", folder)
    t, w = hb.read_wrdata(os.path.join(folder, "pfd_seeds.dat"), 2 * len(SEEDS))
    out = []
    for k in range(len(SEEDS)):
        u, d = pulse_widths(t, w[2 * k], w[2 * k + 1], c["vdd"])
        out.append((float(np.mean((u + d) / 2)), float(np.max(np.abs(u - d)))))
    return np.array(out)


def start(c, pool):
    """Both runs on the pool; finish() collects them."""
    return pool.submit(run_cp, c), pool.submit(run_pfd, c)


def finish(jobs):
    cp, pfd = (j.result() for j in jobs)
    return {"cp": cp, "pfd": pfd}


def emit(r):
    for s, x in zip(SEEDS, r["cp"]):
        hb.emit("cp_mismatch_pct", x)
    k, x = worst(r["cp"])
    hb.emit("cp_mismatch_pct_worst", abs(x))
    hb.emit("cp_mismatch_seed_worst", SEEDS[k])
    hb.emit("pfd_reset_ps_min", np.min(r["pfd"][:, 0]) * 1e12)
    hb.emit("pfd_reset_ps_max", np.max(r["pfd"][:, 0]) * 1e12)
    hb.emit("pfd_updn_width_ps_worst", np.max(r["pfd"][:, 1]) * 1e12)


def worst_cp_seed(c, folder, code, v_at):
    """The seed whose charge pump mismatches most over the window at trim code code: (seed, its
    mismatch in %, its UP and DN currents at out = v_at)."""
    mm, (v, up, dn) = run_cp(c, folder, code, currents=True)
    k, x = worst(mm)
    return SEEDS[k], x, float(np.interp(v_at, v, up[k])), float(np.interp(v_at, v, dn[k]))
