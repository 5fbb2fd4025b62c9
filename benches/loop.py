"""Loop bench: the HUTIL loop at one corner in the specification's two-run form, settle and tr.

Cost: both runs sit at their maximum step at every time point (ngspice's statistics, `rusage all`
at the end of each run's log) and spend 85 % of their time loading the devices (run settle 850
transistor lines, run tr 1800, 647 of them the idle calibration comparator), so a run's cost is its
simulated time over its step. At 7 ps (run settle, 60479 points, 2.3 iterations each) and 2.75 ps
(run tr, 19040 points, 3.75 each) the runs take 10.2 and 13.8 CPU-minutes at tt (27.5 for the bench
with its preset, calibration and model decks, 18.4 minutes of wall time) and 9.5 and 12.3 at ss
(bench 24.0, 14.1 minutes); at ff run settle stopped at 7 ps at the PFD's reset release and ran
through at 5 ps, 17.7, beside run tr's 18.8 (bench 39.9, 21.2 minutes). Development runs on
9e9ac0e, machine loaded to about 5 to 9. At the former steps, 3.5 and 2 ps (119k and 26k points),
the runs took 19.1 and 18.8 at tt, the bench 41.3 and 25.7 minutes of wall time (956b121, machine
loaded to about 13). Larger steps in run settle stalled ('timestep too small' at FB's edges from 10
ps on, under Gear's method too), and KLU took twice Sparse's time.

A drawn die: HUTIL_DIE_SEED=N runs both runs with hutil_cp, hutil_pfd, hutil_bias and hutil_cmp
carrying seed N's draws (cp seeds' draws, so cp seeds' die N), at the calibration code cp seeds'
calibration finds on that die at the corner against its comparator's measured switching point, from
the nominal die's operating point; a correction's size is judged against the die's own pump current
and the loop model runs on the die's pump, scaled as bench model scales its dies. Absent, the cells
run as drawn (nominal), as CI runs them. At the former steps a die run cost 41.0 and 40.2
CPU-minutes at tt, 39.2 and 46.1 at ss and 41.1 and 45.4 at ff (make loop-dies' runs, machine
loaded to about 5 to 8; 25 to 33 minutes of wall time each, run settle 23 to 28 of them): run
settle and run tr as on the nominal cells, besides them the die's and the nominal die's
calibrations (about a minute side by side) and the nominal decks' operating points (seconds).
"""
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import cp_seeds  # noqa: E402
import hutil_bench as hb  # noqa: E402
import mash_link  # noqa: E402
import measure  # noqa: E402

F_REF = 250e6
T_REF = 1 / F_REF
N_INT, FRAC = 14, 26214            # N = 14.4 (frac 0.4 x 65536, rounded)
N = N_INT + FRAC / 65536
F_OUT = N * F_REF                   # 3.6 GHz at OUT2
F_VCO = 2 * F_OUT
BANDTABLE = "rtl/hutil_bandtable.sv"  # its TRIM_RESET: the charge pump's trim code per band
WINDOW = 32                         # REF cycles judged at the end of run "settle"
PHASE_BAND = 100e-12                # residual phase error allowed in that window
PHASE0_SETTLE = 200e-12             # REF phase error at the start of run "settle" (REF late)
PHASE0_TR = 30e-12                  # and of run "tr"
SETTLE_NS = 400                     # run "settle" after the PFD starts (lock window included)
TR_CYCLES = 10                      # REF cycles of run "tr"
SIGN_MIN = 25e-12                   # phase error below which a cycle's correction is not judged:
                                    # 2 fC at 80 uA, several times one switch edge's kick
ICP_TT, VDD_TT = 80e-6, 0.7         # hutil_cp at trim code 4 at tt; Iref = (vdd/2)/R in hutil_bias
C_VCTRL_LOAD = 2e-15                # VCTRL's load beyond the filter: the gates of the VCO's and
                                    # divider's V-to-I
# nodes whose capacitors hold the filter's charge: C3 (and VCTRL's load), C2, C1, R1's midpoint
CHARGE_NODES = ["vctrl", "xtop.cpout", "xtop.xlpf.n1", "xtop.xlpf.m1"]
MAX_STEP_TR = 2.75e-12              # 50 steps a VCO cycle at 7.2 GHz (the rings set the step:
                                    # every point of run tr is at this bound); the link's
                                    # adc_bridge samples FB at time points, up to one step late
MAX_STEP_SETTLE = 7e-12             # every point of run settle is at this bound, the cost goes as
                                    # its inverse; at 10 ps ngspice stalled at FB's edges (tt)
MAX_STEP_SETTLE_RETRIES = (5e-12, 3.5e-12)   # in turn after a stall ('timestep too small')
T_MMD_RELEASE = 5e-9                # MMD (and modulator) reset release: OUT2 runs at f_vco/2
                                    # about 1.5 ns after the start (run tr, tt)
PFD_GUARD = 1e-9                    # the PFD leaves reset this far from any FB edge (R13)
REF_GUARD = 0.1e-9                  # and this far from REF's rising edges
FB_ALIGN = 3                        # REF is aligned to this FB edge after the MMD's reset
MMD_FIRST_PERIODS = 9.5             # OUT2 periods from the MMD's reset release to its first FB
                                    # edge: 9 to 10 (a 2-edge synchroniser, then 8; mmd bench)
M_AFTER_RESET = (8, 14)             # the next two cycles: 8, then the modulator's first
                                    # modulus at N = 14.4
FB_HIGH_PERIODS = 1                 # FB's high time, in OUT2 periods
MMD_CLK2OUT_PS = 54                 # hutil_mmd clk-to-out at tt (mmd bench), for run "settle"
INV1, INV2 = "INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R"
ROOT = hb.ROOT
SETTLE_VVP = "loop_settle.vvp"
DIE_ENV = "HUTIL_DIE_SEED"          # a drawn die's seed; absent: the cells as drawn (nominal)
DIE_CELLS = ("hutil_cp", "hutil_pfd", "hutil_bias", "hutil_cmp")   # the cells a die's draws
                                    # fall on: the pump's path and its calibration comparator


# ---------------------------------------------------------------- the die
def die_seed():
    """The seed of the die to run from HUTIL_DIE_SEED (a whole number from 1), or None when the
    variable is absent: the nominal cells. Anything else set there fails."""
    v = os.environ.get(DIE_ENV)
    if v is None:
        return None
    if not re.fullmatch(r"[1-9][0-9]*", v.strip()):
        raise hb.BenchError(f"{DIE_ENV}={v!r} is not a seed (a whole number from 1)")
    return int(v)


def die_netlist(seed, folder):
    """The cells' netlist the loop's runs include: the one signoff writes for the nominal die
    (seed None), or a copy in folder with seed's draws on hutil_cp's, hutil_pfd's and
    hutil_bias's transistor lines (cp_seeds.drawn_netlist: the draws cp seeds gives the die)."""
    src = hb.env("SIGNOFF_NETLIST")
    if seed is None:
        return src
    dst = os.path.join(folder, f"cells_s{seed}.spice")
    cp_seeds.drawn_netlist(src, dst, seed, DIE_CELLS)
    return dst


def raw_nodesets(path, skip=()):
    """.nodeset lines for every node voltage at the first point (the operating point) of an
    ngspice ASCII raw file, nodes with '#' in their name and those in skip left out. Raises on a
    missing or garbled file or one with no node voltage."""
    if not os.path.isfile(path):
        raise hb.BenchError(f"missing {path}")
    lines = open(path, errors="replace").read().splitlines()
    try:
        k = lines.index("Variables:")
        n = int(next(ln for ln in lines if ln.startswith("No. Variables:")).split(":")[1])
        names = []
        for ln in lines[k + 1:k + 1 + n]:
            f = ln.split()
            names.append((f[1], f[2]))
        v = lines.index("Values:")
        first = lines[v + 1].split()
        if int(first[0]) != 0:
            raise ValueError("no point 0")
        values = [float(first[1])] + [float(ln.strip()) for ln in lines[v + 2:v + 1 + n]]
    except (ValueError, StopIteration, IndexError) as e:
        raise hb.BenchError(f"{path}: not an ASCII raw file of one analysis ({e})")
    if len(values) != n or not all(np.isfinite(values)):
        raise hb.BenchError(f"{path}: the first point is short or not finite")
    out = []
    for (name, kind), x in zip(names, values):
        node = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        if kind == "voltage" and "#" not in node and node not in skip:
            out.append(f".nodeset v({node})={x:.6g}")
    if not out:
        raise hb.BenchError(f"{path}: no node voltage at its first point")
    return out


def from_nominal_op(die_deck, nominal_deck, name, folder):
    """A drawn die's deck started from the nominal die's operating point: .nodeset lines for
    every node (those held by .ic left to it) from nominal_deck (the same deck on the cells as
    drawn) run to its first time point, and the plain Newton start tried first (noopiter off).
    From ngspice's own start the drawn die's whole deck met no operating point (gmin and source
    stepping and the transient start failed; die 4 at tt), as cp seeds' drawn bias and pump do."""
    op = re.sub(r"^\.control$.*?^\.endc$", f".control\ntran 1p 1p\nset filetype=ascii\n"
                f"write {name}.raw\n" + hb.end_marker() + ".endc", nominal_deck, count=1,
                flags=re.M | re.S)
    if op == nominal_deck:
        raise hb.BenchError(f"{name}: the deck has no control block to replace")
    hb.run(op, name, folder)
    held = set(re.findall(r"v\(([^)]+)\)=", "\n".join(ln for ln in nominal_deck.splitlines()
                                                     if ln.startswith(".ic "))))
    lines = raw_nodesets(os.path.join(folder, f"{name}.raw"), held)
    return cp_seeds.with_nodesets(die_deck.replace(" noopiter ", " "), lines)


def die_icp(die, trim_code):
    """A drawn die's pump current at trim code trim_code: the mean of its UP and DN at
    mid-window at the code its calibration found (cp_seeds.run_die, trim code 4), times the trim
    law (5 + code)/9 of icp()."""
    up, dn = die["up"], die["dn"]
    if not (up > 0 and dn > 0):
        raise hb.BenchError(f"die {die.get('seed')}: UP {up!r} or DN {dn!r} not positive")
    return (up + dn) / 2 * (5 + trim_code) / 9


# ---------------------------------------------------------------- preset
def find_preset(c):
    """Band and VCTRL for f_vco = F_VCO at this corner (vco.band_for)."""
    import vco
    return vco.band_for(c, F_VCO)


# ---------------------------------------------------------------- shared deck parts
def trim_table(path=None):
    """The logic's band-to-trim codes after reset (TRIM_RESET in hutil_bandtable), band 0
    first: the code the charge pump runs at on each band."""
    text = open(path or os.path.join(ROOT, BANDTABLE)).read()
    m = re.search(r"TRIM_RESET\s*=\s*\{(.*?)\};", text, re.S)
    if not m:
        raise hb.BenchError(f"no TRIM_RESET in {BANDTABLE}")
    body = m.group(1).replace(" ", "").replace("\n", "")
    codes = []                                       # MSB (band 31) first
    for term in re.findall(r"\{\d+\{3'd\d\}\}|3'd\d|[^,]+", body):
        rep = re.fullmatch(r"\{(\d+)\{3'd([0-7])\}\}", term)
        one = re.fullmatch(r"3'd([0-7])", term)
        if rep:
            codes += [int(rep.group(2))] * int(rep.group(1))
        elif one:
            codes.append(int(one.group(1)))
        elif term.strip(","):
            raise hb.BenchError(f"TRIM_RESET term {term!r} not understood")
    if len(codes) != 32:
        raise hb.BenchError(f"TRIM_RESET holds {len(codes)} codes, not 32")
    return codes[::-1]


CAL_PINS = [f"cal{k}" for k in range(6)] + ["calen"]


def statics(band, pins_used, trim_code, cal_code):
    """Pin -> net for the static controls: 'sthi' or 'stlo', each from one kit inverter. The
    pump's calibration code is the one the calibration finds on the nominal die at the corner,
    calen low."""
    bits = [(band >> k) & 1 for k in range(5)]
    trim = [(trim_code >> k) & 1 for k in range(3)]
    level = {"en": 1, "hold": 0, "pre": 0, "fast": 0, "calen": 0}
    level.update({f"b{k}": bits[k] for k in range(5)})
    level.update({f"trim{k}": trim[k] for k in range(3)})
    level.update({f"cal{k}": (cal_code >> k) & 1 for k in range(6)})
    return {p: ("sthi" if level[p] else "stlo") for p in pins_used}


def drivers(ref_td, t_pfd, t_mmd):
    """REF through two kit inverters, and the PFD's and MMD's resets through one each, with
    20 ps source edges."""
    tr = 20e-12
    return [
        "* static controls: one kit inverter for the pins at 1, one for those at 0",
        f"xhi 0 vdd 0 sthi {INV2}",
        f"xlo 0 vdd vdd stlo {INV2}",
        "* REF: 250 MHz with 20 ps edges through two kit inverters (a real source impedance)",
        f"vrefs refs 0 pulse(0 {{vdd}} {ref_td:.6e} {tr:g} {tr:g} {T_REF / 2 - tr:.6e} {T_REF:.6e})",
        f"xr1 0 vdd refs refn {INV2}",
        f"xr2 0 vdd refn ref {INV2}",
        "cwr refn 0 {cwire}",
        "* PFD reset released 100 ps after a REF edge (that edge is not counted); MMD and",
        "* modulator reset released earlier, so that FB runs in step when the PFD starts",
        f"vrp rpin 0 pwl(0 {{vdd}} {t_pfd:.6e} {{vdd}} {t_pfd + tr:.6e} 0)",
        f"xrp 0 vdd rpin pfd_rst_n {INV2}",
        f"vrm rmin 0 pwl(0 {{vdd}} {t_mmd:.6e} {{vdd}} {t_mmd + tr:.6e} 0)",
        f"xrm 0 vdd rmin mmd_rst_n {INV2}",
    ]


def pfd_release(t_from, t_to, fb_edges, low_at_start, guard=PFD_GUARD):
    """The earliest time in [t_from, t_to] at which FB is low and no FB edge (either way) lies
    within guard: the PFD's release, so that it neither takes an FB pulse under way as an edge
    nor starts at one. fb_edges are FB's crossings both ways in time order, low_at_start its
    level before the first. Raises if there is none."""
    e = np.asarray(fb_edges, dtype=float)
    for k in range(e.size + 1):                   # segment k: between edges k-1 and k
        low = (k % 2 == 0) == low_at_start
        a = t_from if k == 0 else max(t_from, e[k - 1] + guard)
        b = t_to if k == e.size else min(t_to, e[k] - guard)
        if low and b >= a:
            return a
    raise hb.BenchError("no moment with FB low and 1 ns from its edges in the REF period "
                        "before the first counted edge")


def fb_edges_expected(f_out2, t_release=T_MMD_RELEASE, clk2out=MMD_CLK2OUT_PS * 1e-12):
    """FB's first FB_ALIGN rising edges after the MMD's reset, and its edges both ways, from
    OUT2's frequency at the preset: the MMD's first edge 9 to 10 OUT2 periods after its release
    (taken at 9.5, so within half a period), then cycles of M_AFTER_RESET. The rings start at
    t = 0 in an unknown phase of OUT2, which leaves each time uncertain by half an OUT2 period."""
    t2 = 1 / f_out2
    rises = [t_release + MMD_FIRST_PERIODS * t2 + clk2out]
    for m in M_AFTER_RESET[:FB_ALIGN - 1]:
        rises.append(rises[-1] + m * t2)
    both = sorted(rises + [r + FB_HIGH_PERIODS * t2 for r in rises])
    return np.array(rises), np.array(both)


def start_lines(c, vpre, rings=True):
    """The start of every run: the operating point of the whole deck with the charge pump's
    output held at the preset vpre, so that C1, C2 and C3 start there and the bias and the charge
    pump's balance start settled at it (R13), and, with rings, each ring held at the state
    its enable clamps give (n1 = 0, n2 = vdd, n3 = 0), which it can't keep, so both rings start
    at once and the same way in every run. With the rings, the calibration comparator (its clk
    low) starts precharged (op, on, dp, dn at vdd) with its SR latch holding icmp = 0: the
    latch's two states are equally valid, and the operating point met no solution (a singular
    matrix through gmin and source stepping) until one was chosen. The PFD and the MMD are in
    reset through the operating point. rshunt (1e10 ohm from every node, 30-70 pA) gives the MMD's dynamic nodes a
    DC path; on the filter it is 0.4 fs of static phase. noopiter goes straight to gmin
    stepping, since the plain Newton start meets a singular matrix."""
    top = "xtop." if rings else ""
    ic = [f".ic v({top}cpout)={vpre:.4f}"]
    if rings:
        ic += [f".ic v(xtop.{ring}.n1)=0 v(xtop.{ring}.n2)={c['vdd']:g} v(xtop.{ring}.n3)=0"
               for ring in ("xvco", "xilfd")]
        ic += [f".ic v(xtop.xcmp.q)=0 v(xtop.xcmp.qb)={c['vdd']:g} "
               + " ".join(f"v(xtop.xcmp.{n})={c['vdd']:g}" for n in ("op", "on", "dp", "dn"))]
    return ic + [".options method=trap noopiter rshunt=1e10"]


def metered_top(path=None):
    """hutil_top's text with a 0 V source vm_BLOCK between vdd and each block's supply pin, and
    the blocks' names (their cells less hutil_), so that run tr reads each block's current."""
    text = open(path or os.path.join(ROOT, "spice", "hutil_top.sp")).read()
    m = re.search(r"^\.subckt\s+hutil_top\s.*?^\.ends\b.*?$", text, re.M | re.S | re.I)
    if not m:
        raise hb.BenchError("no subcircuit hutil_top")
    lines, blocks = [], []
    for ln in m.group(0).splitlines():
        f = ln.split()
        if f and f[0][0].lower() == "x":
            if len(f) < 3 or f[1] != "vdd" or not f[-1].startswith("hutil_"):
                raise hb.BenchError(f"hutil_top instance {f[0]} has no supply pin to meter")
            block = f[-1][len("hutil_"):]
            blocks.append(block)
            lines += [f"vm_{block} vdd vdd_{block} 0", " ".join([f[0], f"vdd_{block}"] + f[2:])]
        else:
            lines.append(ln)
    if not blocks or len(set(blocks)) != len(blocks):
        raise hb.BenchError(f"hutil_top's blocks {blocks} can't be metered one by one")
    return "\n".join(lines) + "\n", blocks


def filter_caps(c):
    """Capacitance to ground on each of CHARGE_NODES at this corner: hutil_lpf's capacitors (from
    the cells' netlist that is simulated), hutil_top's wire loads on cpout and vctrl, and VCTRL's
    load."""
    text = open(hb.env("SIGNOFF_NETLIST")).read()
    m = re.search(r"^\.subckt\s+hutil_lpf\s+(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not m:
        raise hb.BenchError("hutil_lpf is not in the cells' netlist")
    if "vss" not in m.group(1).split():
        raise hb.BenchError("hutil_lpf has no vss port")
    where = {"in": "xtop.cpout", "out": "vctrl"}
    caps = dict.fromkeys(CHARGE_NODES, 0.0)
    for ln in m.group(2).splitlines():
        f = ln.split()
        if len(f) >= 4 and f[0].lower().startswith("c") and f[2] == "vss":
            node = where.get(f[1], f"xtop.xlpf.{f[1]}")
            if node in caps:
                caps[node] += hb.netlist_value(f[3], c)
    top = open(os.path.join(ROOT, "spice", "hutil_top.sp")).read()
    for net, node in (("cpout", "xtop.cpout"), ("vctrl", "vctrl")):
        w = re.findall(rf"^cw\w*\s+{net}\s+vss\s+(\S+)", top, re.M)
        if len(w) != 1:
            raise hb.BenchError(f"no single wire load on {net} in hutil_top")
        caps[node] += hb.netlist_value(w[0], c)
    caps["vctrl"] += C_VCTRL_LOAD
    if min(caps.values()) <= 0:
        raise hb.BenchError(f"a filter node has no capacitor: {caps}")
    return caps


def icp(c, trim_code):
    """The charge pump's current at this corner: 80 uA x (5 + code)/9 at tt, following
    Iref = (vdd/2)/R."""
    return ICP_TT * (5 + trim_code) / 9 * (c["vdd"] / VDD_TT) / c["rscale"]


def run_stalling(deck, name, retries=None):
    """hb.run, again at each maximum step of retries (default MAX_STEP_SETTLE_RETRIES) in turn
    while ngspice stops with 'timestep too small': the stop follows the exact step sequence, so
    another step runs through. Raises on any other failure, or when the last retry stops too."""
    steps = list(MAX_STEP_SETTLE_RETRIES if retries is None else retries)
    tran = re.compile(r"^(tran \S+ \S+ \S+ )(\S+)$", re.M)
    text = deck
    while True:
        try:
            return hb.run(text, name)
        except hb.BenchError:
            log = os.path.join(hb.run_dir(), f"{name}.log")
            if not (steps and os.path.isfile(log)
                    and "timestep too small" in open(log, errors="replace").read().lower()):
                raise
            if len(tran.findall(deck)) != 1:
                raise
            step = steps.pop(0)
            print(f"note: run {name}: ngspice stopped at too small a step; run again with a "
                  f"{step * 1e12:g} ps maximum step", file=sys.stderr)
            os.replace(log, os.path.join(hb.run_dir(), f"{name}.stalled.log"))
            text = tran.sub(lambda m: f"{m.group(1)}{step:.3e}", deck)


def build_vvp(folder, top, sources, out_name):
    """Compile logic for d_cosim into the run folder with Icarus, from source."""
    out = os.path.join(folder, out_name)
    src = [os.path.join(ROOT, s) for s in sources]
    rc = subprocess.call(["iverilog", "-g2012", "-s", top, "-o", out] + src)
    if rc != 0 or not os.path.isfile(out):
        raise hb.BenchError(f"iverilog could not build {top} for d_cosim")


# ---------------------------------------------------------------- run "settle"
# Run settle reads no supply current, so its supplies are vdd behind 1 mOhm in Norton form (1 uV
# at 1 mA). With ideal sources the run stopped at some of REF's edges, where the step fell to about
# 1e-21 s and the sources' branch currents, which Newton's test holds to 1e-3 of themselves, did not
# converge ('timestep too small' on vip#branch at tt, 47.5 and 229.5 ns in; under Gear's method too);
# in Norton form the same deck takes those steps and runs through.
SETTLE_SUPPLIES = ["* supplies: vdd behind 1 mOhm, the IP's (vdd_ip) and the drivers' and logic's (vdd)",
                   "isip 0 vdd_ip {vdd/1m}", "rsip vdd_ip 0 1m",
                   "isdrv 0 vdd {vdd/1m}", "rsdrv vdd 0 1m"]


def settle_deck(c, band, trim, cal, vpre, levels, f_vco, ref_td, t_pfd, t_stop, netlist=None):
    st = statics(band, ["en", "hold", "pre", "fast", "trim0", "trim1", "trim2"] + CAL_PINS, trim, cal)
    cntl = " ".join(f"{v:.5f}" for v in levels)
    freq = " ".join(f"{f / 2:.6e}" for f in f_vco)
    bits = []
    for b in range(4, -1, -1):
        bits.append("set_one" if (N_INT >> b) & 1 else "set_zero")
    for b in range(15, -1, -1):
        bits.append("set_one" if (FRAC >> b) & 1 else "set_zero")
    vth = c["vdd"] / 2
    d = ["* HUTIL loop bench, run settle: charge-pump path on transistors, oscillator and",
         f"* dividers as behaviour fitted at corner {c['name']} (band {band}), modulator by d_cosim",
         hb.includes(netlist), hb.kit_cells([INV1, INV2]),
         *SETTLE_SUPPLIES]
    d += drivers(ref_td, t_pfd, T_MMD_RELEASE)
    d += ["Xbias vdd_ip 0 {en} vbn vbp vmid hutil_bias".format(en=st["en"]),
          "Xpfd vdd_ip 0 ref fb pfd_rst_n up upb dn dnb hutil_pfd",
          f"Xcp vdd_ip 0 up upb dn dnb {st['hold']} {st['fast']} {st['trim0']} {st['trim1']}"
          f" {st['trim2']} " + " ".join(st[p] for p in CAL_PINS) + " vbn vbp vmid cpout csense cref"
          " hutil_cp",
          "cwcs csense 0 {cwire}", "cwcr cref 0 {cwire}",
          f"Xlpf vdd_ip 0 cpout vctrl {st['pre']} {st['fast']} hutil_lpf",
          "cwup up 0 {cwire}", "cwupb upb 0 {cwire}", "cwdn dn 0 {cwire}", "cwdnb dnb 0 {cwire}",
          "cwcp cpout 0 {cwire}", "cwvc vctrl 0 {cwire}",
          "* VCTRL's load in the loop: the gates of the VCO's and divider's V-to-I",
          f"cvl vctrl 0 {C_VCTRL_LOAD:g}",
          "* OUT2 from VCTRL: the band's tuning curve on transistors at this corner, halved",
          "aosc vctrl out2d osc_fit",
          f".model osc_fit d_osc(cntl_array=[{cntl}] freq_array=[{freq}] duty_cycle=0.5"
          " init_phase=0 rise_delay=1e-12 fall_delay=1e-12)",
          "aadc [rmin] [rstd] rst_adc",
          f".model rst_adc adc_bridge in_low={vth:g} in_high={vth:g} rise_delay=1p fall_delay=1p",
          "aone set_one pu1", "azero set_zero pd1", ".model pu1 d_pullup", ".model pd1 d_pulldown",
          "* the MMD's behaviour around the modulator; rstd is the reset pin's input (inverted)",
          "acos [out2d ~rstd " + " ".join(bits) + "] [fbd md4 md3 md2 md1 md0] settle_cosim",
          f".model settle_cosim d_cosim simulation=\"ivlng\" sim_args=[\"{SETTLE_VVP}\"]"
          f" delay={MMD_CLK2OUT_PS}p",
          "* FB into the PFD from the MMD's output stage: two kit inverters",
          "adac [fbd] [fba] fb_dac",
          f".model fb_dac dac_bridge out_low=0 out_high={c['vdd']:g} out_undef={vth:g}"
          " t_rise=15p t_fall=15p",
          f"xf1 0 vdd fba fbn {INV2}", f"xf2 0 vdd fbn fb {INV2}", "cwfb fb 0 {cwire}",
          "* FB's other load, as in run tr: the logic's clock-pin gate",
          f"xfck 0 vdd fb fbck {INV1}", "cwfck fbck 0 {cwire}",
          *start_lines(c, vpre, rings=False), ".control",
          "save ref fb vctrl",
          f"tran 1p {t_stop:.6e} 0 {MAX_STEP_SETTLE:.3e}",
          "wrdata settle.dat v(ref) v(fb) v(vctrl)",
          "eprvcd out2d fbd md0 md1 md2 md3 md4 > settle.vcd",
          "rusage all", hb.end_marker().strip(), ".endc", ".end", ""]
    return "\n".join(d)


def analyse_settle(folder, vdd, t_pfd):
    t, (ref, fb, vctrl) = hb.read_wrdata(os.path.join(folder, "settle.dat"), 3)
    ev = mash_link.read_vcd(os.path.join(folder, "settle.vcd"))
    half = vdd / 2
    r = measure.crossings(t, ref, half, "rise")
    r = r[r > t_pfd]
    f = measure.crossings(t, fb, half, "rise")
    f = f[f > t_pfd - T_REF / 2]
    o = mash_link.rising(ev["out2d"])
    f_ideal, tr, err, counted = measure.residual_phase(r, f, o, N, F_OUT)
    off = np.mean(err[-WINDOW:])                  # the residual's constant: not an error
    # static phase offset: in lock the pump's mean charge is nil, so the mean raw error is it
    tr_raw, err_raw = measure.phase_errors(r, f)
    static = float(np.mean(err_raw[tr_raw >= r[-1] - WINDOW * T_REF]))
    v = measure.lock_verdict(r, f_ideal - off, o, None, F_OUT, T_REF, phase_band=PHASE_BAND)
    # lock time: the mean OUT2 frequency over the preceding 32 REF cycles stays within 1 MHz
    lock_time = measure.frequency_settle_time(r, o, F_OUT, 1e6, WINDOW * T_REF, t_pfd)
    moduli = counted[(f[:-1] >= r[-1] - WINDOW * T_REF)]
    return {"verdict": v, "lock_time": lock_time, "initial": err[0], "offset": static,
            "moduli": moduli, "vctrl_end": float(np.mean(vctrl[t >= r[-1] - WINDOW * T_REF])),
            # every FB edge, for the loop model's start (model_agreement)
            "edges": (r, measure.crossings(t, fb, half, "rise"), o)}


# ---------------------------------------------------------------- run "tr"
def tr_deck(c, band, trim, cal, vpre, ref_td, t_pfd, t_stop, name, netlist=None):
    """Every block on transistors (spice/hutil_top.sp) with the modulator by d_cosim, started at
    the operating point with the filter at vpre; the cells from netlist (default signoff's)."""
    st = statics(band, ["en", "hold", "pre", "fast", "trim0", "trim1", "trim2",
                        "b0", "b1", "b2", "b3", "b4"] + CAL_PINS, trim, cal)
    pins = " ".join(st[p] for p in ["en"]) + " ref pfd_rst_n mmd_rst_n " + \
        " ".join(st[p] for p in ["hold", "pre", "fast", "trim0", "trim1", "trim2"])
    bn = " ".join(st[f"b{k}"] for k in range(5))
    top, blocks = metered_top()
    top_file = os.path.join(hb.run_dir(), "hutil_top_metered.sp")
    with open(top_file, "w") as f:
        f.write(top)
    save = (["ref", "fb", "out2", "vco", "m0", "m1", "m2", "m3", "m4", "i(vip)"] + CHARGE_NODES
            + [f"i(v.xtop.vm_{b})" for b in blocks])
    d = [f"* HUTIL loop bench, run {name}: every block on transistors, corner {c['name']}, band {band}",
         hb.includes(netlist), f".include {top_file}",
         hb.kit_cells([INV1, INV2]),
         "* supplies: the IP alone on vip (its power), drivers and logic on vdd",
         "vip vdd_ip 0 {vdd}", "vdrv vdd 0 {vdd}"]
    d += drivers(ref_td, t_pfd, T_MMD_RELEASE)
    d += [f"Xtop vdd_ip 0 {pins}",
          f"+ {bn} m0 m1 m2 m3 m4 fb vctrl vco out2 clkout "
          + " ".join(st[p] for p in CAL_PINS) + " stlo icmp hutil_top",
          "* calclk low (no calibration in this run): the comparator rests precharged;",
          "* icmp into the logic's synchroniser, a kit gate's input",
          f"xicl 0 vdd icmp icmpn {INV1}", "cwicl icmpn 0 {cwire}",
          "* tile clock tree root: 50 ohm with a 2 x 50 fF pi into a 10 fF buffer input",
          "cl1 clkout 0 50f", "rl clkout root 50", "cl2 root 0 50f", "cl3 root 0 10f",
          mash_link.link(fb="fb", rst_n="mmd_rst_n", vdd_volts=c["vdd"], n_int=N_INT, frac=FRAC)]
    d += start_lines(c, vpre)
    d += [".control", "save " + " ".join(save),
          f"tran 1p {t_stop:.6e} 0 {MAX_STEP_TR:.3e}",
          f"wrdata {name}.dat " + " ".join(x if x.startswith("i(") else f"v({x})" for x in save),
          "rusage all", hb.end_marker().strip(), ".endc", ".end", ""]
    return "\n".join(d)


def analyse_tr(folder, vdd, t_pfd, caps, icp, offset):
    blocks = re.findall(r"^vm_(\w+)\s", open(os.path.join(folder, "hutil_top_metered.sp")).read(),
                        re.M)
    t, wv = hb.read_wrdata(os.path.join(folder, "tr.dat"), 10 + len(CHARGE_NODES) + len(blocks))
    ref, fb, out2, vco_, m0, m1, m2, m3, m4, ivdd = wv[:10]
    charge = sum(caps[n] * v for n, v in zip(CHARGE_NODES, wv[10:10 + len(CHARGE_NODES)]))
    half = vdd / 2
    r = measure.crossings(t, ref, half, "rise")
    r = r[r > t_pfd]
    if r.size < TR_CYCLES:
        raise hb.BenchError(f"run tr has {r.size} counted REF edges, {TR_CYCLES} asked")
    f = measure.crossings(t, fb, half, "rise")
    f = f[f > T_MMD_RELEASE]
    o = measure.crossings(t, out2, half, "rise")
    v = measure.crossings(t, vco_, half, "rise")
    # count: the modulus on the pins just before FB edge k governs the cycle from edge k+1
    pins = np.vstack([np.interp(f, t, x) > half for x in (m0, m1, m2, m3, m4)])
    asked = (pins * (1 << np.arange(5))[:, None]).sum(axis=0)
    # cycles 0 and 1 after reset are 8 by design; the pins govern from the third
    count_errors, cycles = measure.modulus_count_errors(o, f, asked, skip=2)
    # the divider: OUT2 has half the VCO's edges over the run after the MMD's release
    ow = o[o > T_MMD_RELEASE]
    div2 = measure.edge_ratio_ok(v, ow, 2)
    # correction: the filter's charge moves by Icp x (error - static offset), up when FB is late
    tr_, err = measure.phase_errors(r, f)
    judged, wrong, size, ratios = measure.correction_charges(t, charge, tr_, err, SIGN_MIN,
                                                             icp, offset)
    t_from, t_to = r[2], r[-1]
    power = measure.mean_power(t, -ivdd, vdd, t_from, t_to)
    block_power = {b: measure.mean_power(t, i, vdd, t_from, t_to)
                   for b, i in zip(blocks, wv[10 + len(CHARGE_NODES):])}
    spur = measure.ref_spur_dbc(o, F_REF, t_from, t_to)
    moduli = asked[(f >= t_from) & (f <= t_to)]
    return {"count_errors": count_errors, "cycles": cycles, "div2": int(div2),
            "sign_wrong": wrong, "size_wrong": size, "sign_judged": judged, "ratios": ratios,
            "power": power, "block_power": block_power, "spur": spur,
            "err": err, "moduli": moduli,
            "charge": {"t": t, "charge": charge, "cpout": wv[11], "ref": tr_, "err": err}}


# ---------------------------------------------------------------- main
def main():
    c = hb.corner()
    folder = hb.run_dir()
    vdd = c["vdd"]
    band, vpre, levels, f_vco = find_preset(c)
    hb.emit("preset_band", band)
    hb.emit("preset_vctrl_mv", vpre * 1e3)
    trim = trim_table()[band]
    hb.emit("trim_code", trim)
    # the pump's calibration code: the one its calibration finds on the die here (cp seeds'
    # calibration, by the logic's rule), the nominal die's beside a drawn one's for the model
    seed = die_seed()
    netlist = die_netlist(seed, folder)
    if seed is None:
        die = None
        cal_nominal = cal = cp_seeds.nominal_code(c)[0]
    else:
        with ThreadPoolExecutor(max_workers=2) as pool:
            nominal_run = pool.submit(cp_seeds.nominal_code, c)
            offsets = cp_seeds.cmp_offsets(c, folder)       # the die's comparator decides
            die = cp_seeds.run_die(c, seed, folder, offsets[seed])
            cal_nominal = nominal_run.result()[0]
        if die["saturated"]:
            raise hb.BenchError(f"die {seed}: its calibration ends at code {die['code']} on the "
                                "wrong side")
        cal = die["code"]
        print(f"# bench loop on die {seed} ({', '.join(DIE_CELLS)} drawn), "
              f"calibration code {cal}", flush=True)
        hb.emit("die_cmp_offset_mv", die["cmp_offset"] * 1e3)
        hb.emit("die_seed", seed)
        hb.emit("die_cp_mismatch_pct", die["mismatch"])
        hb.emit("die_cp_icp_r1_pct", die["icp_r1"])
        hb.emit("cal_code_nominal", cal_nominal)
    hb.emit("cal_code", cal)

    build_vvp(folder, "hutil_mash_cosim", ["rtl/hutil_mash11.sv", "tb/hutil_mash_cosim.sv"],
              mash_link.VVP_NAME)
    build_vvp(folder, "hutil_loop_settle", ["rtl/hutil_mash11.sv", "tb/hutil_loop_settle.sv"],
              SETTLE_VVP)

    # run "settle" on its own thread beside run "tr": it needs nothing from it.
    # Its FB comes from the fitted behaviour, whose edges are known: d_osc's OUT2 rises half a
    # period after each whole period from t = 0, FB on the 8th and 16th OUT2 edge after the
    # MMD's reset and then after M = 14 (the modulator's first output at N = 14.4), plus the
    # MMD's clk-to-out and the dac bridge and two kit inverters (about 70 ps)
    t2 = 1 / F_OUT
    first_out2 = (np.ceil(T_MMD_RELEASE / t2 - 0.5) + 0.5) * t2
    t_align_settle = first_out2 + (8 + 8 + 14 - 1) * t2 + MMD_CLK2OUT_PS * 1e-12 + 70e-12
    t_first_settle = t_align_settle + PHASE0_SETTLE   # first counted REF edge: REF late
    t_pfd_settle = t_first_settle - T_REF + 0.1e-9
    settle_args = (c, band, trim, cal, vpre, levels, f_vco, t_first_settle - 2 * T_REF, t_pfd_settle,
                   t_pfd_settle + SETTLE_NS * 1e-9)
    deck = settle_deck(*settle_args, netlist)
    def settle_job():
        # a drawn die's deck from the nominal's operating point, found beside run tr's
        d = deck if seed is None else from_nominal_op(deck, settle_deck(*settle_args),
                                                      "settle_op", folder)
        run_stalling(d, "settle")
    with ThreadPoolExecutor(max_workers=1) as pool:
        settle_run = pool.submit(settle_job)

        # run "tr": ten REF cycles on transistors, started in lock; the PFD leaves reset in the
        # REF period before the first counted edge, with FB low and 1 ns or more from its edges
        # (guarded also for the expected edges' half-period uncertainty)
        f_out2 = float(np.interp(vpre, levels, f_vco)) / 2
        fb_rise, fb_edges = fb_edges_expected(f_out2)
        t_first = fb_rise[FB_ALIGN - 1] + PHASE0_TR
        ref_td = t_first - 2 * T_REF
        t_pfd = pfd_release(t_first - T_REF + REF_GUARD, t_first - REF_GUARD, fb_edges, True,
                            guard=PFD_GUARD + 0.5 / f_out2)
        t_stop = t_first + (TR_CYCLES - 0.5) * T_REF
        deck_tr = tr_deck(c, band, trim, cal, vpre, ref_td, t_pfd, t_stop, "tr", netlist)
        if seed is not None:
            deck_tr = from_nominal_op(deck_tr, tr_deck(c, band, trim, cal, vpre, ref_td, t_pfd,
                                                       t_stop, "tr"), "tr_op", folder)
        hb.run(deck_tr, "tr")
        settle_run.result()

    s = analyse_settle(folder, vdd, t_pfd_settle)
    sv = s["verdict"]
    hb.emit("settle_initial_phase_error_ps", s["initial"] * 1e12)
    hb.emit("settle_phase_error_ps", sv["phase_err_max"] * 1e12)
    hb.emit("settle_freq_error_khz", sv["f_err"] / 1e3)
    if np.isfinite(s["lock_time"]):
        hb.emit("settle_lock_time_ns", s["lock_time"] * 1e9)
    else:
        print("note: run settle: the 32-cycle mean frequency is outside 1 MHz at the end",
              file=sys.stderr)
    hb.emit("settle_static_phase_offset_ps", s["offset"] * 1e12)
    hb.emit("settle_vctrl_mv", s["vctrl_end"] * 1e3)
    hb.emit("settle_locked", sv["locked"])
    for k in range(4, 32):
        cnt = int(np.count_nonzero(s["moduli"] == k))
        if cnt:
            hb.emit(f"settle_m_count_{k}", cnt)

    # a correction's size judged against the die's pump current (measured on a drawn die, the
    # stated one on the nominal)
    a = analyse_tr(folder, vdd, t_pfd, filter_caps(c),
                   icp(c, trim) if die is None else die_icp(die, trim), s["offset"])
    hb.emit("tr_initial_phase_error_ps", a["err"][0] * 1e12)
    hb.emit("tr_count_errors", a["count_errors"])
    hb.emit("tr_cycles_counted", a["cycles"])
    hb.emit("tr_divide_by_two", a["div2"])
    hb.emit("tr_corrections_judged", a["sign_judged"])
    hb.emit("tr_correction_sign_errors", a["sign_wrong"])
    hb.emit("tr_correction_size_errors", a["size_wrong"])
    if a["sign_judged"]:
        hb.emit("tr_correction_ratio_min", float(np.min(a["ratios"])))
        hb.emit("tr_correction_ratio_max", float(np.max(a["ratios"])))
    for k in range(4, 32):
        cnt = int(np.count_nonzero(a["moduli"] == k))
        if cnt:
            hb.emit(f"tr_m_count_{k}", cnt)
    hb.emit("power_mw", a["power"] * 1e3)
    for b, p in a["block_power"].items():
        hb.emit(f"power_{b}_mw", p * 1e3)
    locked = int(sv["locked"] == 1 and a["count_errors"] == 0 and a["div2"] == 1
                 and a["sign_wrong"] == 0 and a["size_wrong"] == 0 and a["sign_judged"] > 0)
    # the spur is read only from a run that shows lock
    if locked:
        hb.emit("ref_spur_dbc", a["spur"])
    else:
        print("note: no reference spur: run tr does not show lock", file=sys.stderr)
    hb.emit("locked", locked)

    # the loop model from the same starts, against both runs (row model_agreement)
    import model as loop_model
    settle = dict(zip(("ref", "fb", "out2"), s["edges"]), vpre=vpre, t_mmd=T_MMD_RELEASE,
                  t_pfd=t_pfd_settle, t_stop=t_pfd_settle + SETTLE_NS * 1e-9)
    gaps = loop_model.loop_agreement(c, band, levels, f_vco, trim, cal_nominal, N_INT, FRAC,
                                     settle, a["charge"], die)
    hb.emit("model_error_settle_pct", gaps[0])
    hb.emit("model_error_tr_pct", gaps[1])
    hb.emit("model_error_pct", max(gaps))
    import resource
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"note: bench loop used {(cpu.ru_utime + cpu.ru_stime) / 60:.1f} CPU-minutes",
          file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (hb.BenchError, measure.MeasureError) as e:
        hb.fail(str(e))
