"""The charge pump and the PFD under threshold mismatch, over fixed seeds, for bench model.

A pump die is a drawn hutil_bias feeding a drawn hutil_cp, one die a deck: its calibration run by
the logic's rule from transient ladders of codes, then UP and DN at mid-window at the code found.
Standalone (python3 benches/cp_seeds.py [SEEDS], signoff's corner variables set) it prints a table.

Cost, in bench model's development runs on branch cost-model (two ngspice runs at a time, machine
shared; 676 transistor lines a pump): the pump's eight dies and the nominal die 225 CPU-seconds at
tt, 204 at ss and 240 at ff (-40 C), no calibration deck stalled; the comparators' offsets (bench
cmp's offset deck) 165, 181 and 314 more. In the run before, at a 50 ps step, under the default
chgtol and with the nominal die's operating point run once a die and round, the dies took 446 s at
tt and 555 at ff, where five of nine second calibration decks stalled where two code bits flip at
once and ran again tightened (one from 0 V). pfd_seeds: 21 s of CPU at tt.
"""
import concurrent.futures
import hashlib
import os
import re
import sys
import threading

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import hutil_bench as hb  # noqa: E402
import measure  # noqa: E402
sys.path.insert(0, os.path.join(hb.ROOT, "tools"))
import junctions  # noqa: E402

SIGMA = 0.025                         # V, threshold offset sigma on every transistor line
SEEDS = tuple(range(1, 9))
DIE_CORNERS = ("tt", "ss", "ff")     # bench model runs the pump's dies at every corner: about
                                      # 4 CPU-minutes each, and 3 to 5 more for their comparators'
                                      # offsets
BLOCKS = ("hutil_cp", "hutil_pfd", "hutil_bias", "hutil_cmp")   # cells drawn by these benches
INV2 = "INVx2_ASAP7_75t_R"
WINDOW_MARGIN = 0.15                  # the control window: 0.15 V .. vdd - 0.15 V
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


# ---------------------------------------------------------------- charge pump: calibration
CAL_BITS = 6
CAL_CODES = 1 << CAL_BITS
CAL_BASE = 16                         # the pump's law: DN at code c is (CAL_BASE + c) units of B's
                                      # current, always-on base included (hutil_cp's calibration bank)
NOMINAL_CMP_OFFSET = 0.0              # V, the nominal comparator's offset: its halves are drawn
                                      # alike, so its switching point is at 0 (each drawn die's
                                      # is measured: cmp_offsets)
MM_T_ON = 1.0e-9                      # UP and DN (copy a) or DN alone (copy b) turn on
MM_T_READ = (2.5e-9, 3.5e-9)          # currents read as the mean over this interval
MM_STEP = 20e-12                      # the currents read are steady: the step matters only for edges
R1_NOMINAL = 3.3e3                    # the filter's R1 at rscale 1
ICP_NOMINAL = 80e-6                   # Icp at trim code 4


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


def cal_bits(code):
    if not 0 <= code < CAL_CODES:
        raise SeedError(f"calibration code {code} outside 0..{CAL_CODES - 1}")
    return {f"cal{k}": (code >> k) & 1 for k in range(CAL_BITS)}


def sar(too_large, bits=CAL_BITS):
    """The calibration's rule, as the logic runs it: MSB first, each bit tried set and kept when
    the comparator does not find the current too large. too_large(code) -> bool. Returns (code,
    saturated): saturated when the search ends at 0 still too large or at the top still not."""
    code = 0
    for k in reversed(range(bits)):
        trial = code | (1 << k)
        d = too_large(trial)
        if not isinstance(d, (bool, np.bool_)):
            raise SeedError(f"a decision at code {trial} is not a bool")
        if not d:
            code = trial
    top = (1 << bits) - 1
    saturated = (code == 0 and bool(too_large(0))) or (code == top and not bool(too_large(top)))
    return code, saturated


def die_cells(text, seed):
    """The netlist text of one die: hutil_bias and hutil_cp drawn for seed (None: nominal).
    Returns (text, bias cell name, pump cell name)."""
    if seed is None:
        return "", "hutil_bias", "hutil_cp"
    bias, bname = drawn_copy(text, "hutil_bias", seed)
    cp, cname = drawn_copy(text, "hutil_cp", seed)
    return bias + "\n" + cp, bname, cname


def _pin_net(level):
    return "sthi" if level else "stlo"


CAL_DWELL = 12e-9                     # each code held this long in the calibration deck: csense
                                      # settles within 0.5 mV (under 1/8 of a step at any code)
                                      # in under 10 ns at tt, within 2 mV in under 11 ns at ss
CAL_READ = 1e-9                       # csense and cref read as the mean over a dwell's last ns
CAL_STEP = 100e-12                    # maximum time step of the calibration deck: against 50 ps
                                      # the nominal die's margins at tt within 0.01 mV, at 0.7 of
                                      # the cost
CALEN_AT = 0.5e-9                     # calen rises this long after the deck's start, from the pump
                                      # at rest (its balance closed), as the logic raises it
CALEN_LEAD = 2e-9                     # and the codes' dwells begin this long after the start
COLD_START = 400e-9                   # a die with no operating point starts from 0 V (uic): the
                                      # bias's start-up and the balance settle in this long first


def cal_deck(c, text, seed, codes, trim=CP_CODE, start=0.0):
    """One die's calibration: hutil_bias and hutil_cp drawn, hold high, trim code trim; from the
    pump at rest (calen low, both sources on dum, the balance closed) calen rises CALEN_AT after
    the start, and from CALEN_LEAD the calibration code steps through codes (each held
    CAL_DWELL, each bit and calen through its own kit inverter, as the logic's outputs); from the
    operating point at the first code, or with start > 0 from every node at 0 V with the first
    code held start longer; csense and cref written. The dwells begin at start + CALEN_LEAD.
    At calen's operating point the balance's amplifier runs open (dum has no current), which at
    ff, -40 C met no operating point on most drawn dies."""
    pins = ports(text, "hutil_cp")
    cells, bname, cname = die_cells(text, seed)
    if not codes:
        raise SeedError("no codes for the calibration deck")
    for code in codes:
        cal_bits(code)
    t0 = start + CALEN_LEAD
    t_stop = t0 + len(codes) * CAL_DWELL
    d = [f"* hutil_cp calibration, die {seed if seed is not None else 'nominal'}, trim code {trim}, "
         f"codes {' '.join(map(str, codes))}, corner {c['name']}", hb.includes(),
         hb.kit_cells([INV2]), cells, "vip vdd_ip 0 {vdd}", "vdrv vdd 0 {vdd}",
         "* static levels: one kit inverter for the pins at 1, one for those at 0",
         f"xhi 0 vdd 0 sthi {INV2}", f"xlo 0 vdd vdd stlo {INV2}"]
    for k in range(CAL_BITS):
        lv = [(code >> k) & 1 for code in codes]
        pts = [f"0 {{{1 - lv[0]}*vdd}}"]                  # the inverter's input: the complement
        for j in range(1, len(codes)):
            if lv[j] != lv[j - 1]:
                t = t0 + j * CAL_DWELL
                pts += [f"{t:.4e} {{{1 - lv[j - 1]}*vdd}}", f"{t + EDGE:.4e} {{{1 - lv[j]}*vdd}}"]
        d += [f"vs_cal{k} si_cal{k} 0 pwl({' '.join(pts)})",
              f"xs_cal{k} 0 vdd si_cal{k} cal{k} {INV2}", f"cwc{k} cal{k} 0 {{cwire}}"]
    t_en = start + CALEN_AT
    d += [f"vs_calen si_calen 0 pwl(0 {{vdd}} {t_en:.4e} {{vdd}} {t_en + EDGE:.4e} 0)",
          f"xs_calen 0 vdd si_calen calen {INV2}", "cwcen calen 0 {cwire}"]
    lv = {"up": 0, "upb": 1, "dn": 0, "dnb": 1, "hold": 1, "fast": 0,
          **{f"trim{k}": (trim >> k) & 1 for k in range(3)}}
    nets = {"vdd": "vdd_ip", "vss": "0", "vbn": "vbn", "vbp": "vbp", "vmid": "vmid", "out": "out",
            "csense": "csense", "cref": "cref", "calen": "calen",
            **{f"cal{k}": f"cal{k}" for k in range(CAL_BITS)}}
    nets.update({p: _pin_net(v) for p, v in lv.items()})
    missing = [p for p in pins if p not in nets]
    if missing:
        raise SeedError(f"hutil_cp ports {missing} have no connection in the calibration deck")
    d += [f"Xbias vdd_ip 0 sthi vbn vbp vmid {bname}",
          "Xcp " + " ".join(nets[p] for p in pins) + f" {cname}",
          "cout out 0 {cscale*2p}", "cwo out 0 {cwire}", "cws csense 0 {cwire}",
          "cwr cref 0 {cwire}",
          # Gear's method: under the trapezoidal rule the static-level kit inverter's extracted
          # node (xhi.n_m0_d) stopped the run at calen's and the codes' edges on most drawn dies
          # at ff, -40 C; the dwells' reads are quasi-static. chgtol 1e-16: at the default the
          # same node still stopped it where two code bits flip at once (the nominal die and
          # three of eight at tt), and the rerun tightened cost twice the deck
          ".options method=gear chgtol=1e-16 rshunt=1e10", ".control", "save csense cref",
          f"tran 1p {t_stop:.4e} 0 {CAL_STEP:g}" + (" uic" if start > 0 else ""),
          "wrdata cal.dat v(csense) v(cref)",
          hb.end_marker().strip(), ".endc", ".end", ""]
    return "\n".join(d)


def cal_reads(path, n, start=0.0):
    """(csense, cref) at the end of each of the n dwells of a calibration deck's run."""
    try:
        t, (cs, cr) = hb.read_wrdata(path, 2)
    except hb.BenchError as e:
        raise SeedError(str(e))
    out = []
    for j in range(n):
        s = (t >= start + (j + 1) * CAL_DWELL - CAL_READ) & (t <= start + (j + 1) * CAL_DWELL)
        if np.count_nonzero(s) < 2:
            raise SeedError(f"{path}: no samples at the end of dwell {j}")
        out.append((float(np.mean(cs[s])), float(np.mean(cr[s]))))
    a = np.array(out)
    if not np.all(np.isfinite(a)):
        raise SeedError(f"{path}: csense or cref not finite")
    return a[:, 0], a[:, 1]


def sar_path(too_large, bits=CAL_BITS):
    """The codes the successive approximation tries, in order, under the decisions too_large."""
    path, code = [], 0
    for k in reversed(range(bits)):
        trial = code | (1 << k)
        path.append(trial)
        if not too_large(trial):
            code = trial
    return path


def calibrate_die(measure_codes, bits=CAL_BITS, rounds=None):
    """The successive approximation on a die whose comparator margin (cref - csense less the
    comparator's offset, V; > 0: the current is too large) measure_codes(codes) -> margins reads,
    a run a call. Codes 0, the middle and the top are read first; the path is predicted by a
    straight line through the first two (near the top, csense can run out of the sources'
    headroom) and read in one run, and read again where a decision differs from the prediction.
    Returns (code, saturated, {code: margin} as read)."""
    top = (1 << bits) - 1
    mid = top // 2
    rounds = rounds or bits + 1
    known = {}

    def read(codes):
        got = list(measure_codes(list(codes)))
        if len(got) != len(codes) or not all(np.isfinite(got)):
            raise SeedError(f"margins {got} for codes {list(codes)}")
        known.update(zip(codes, (float(x) for x in got)))
    read([0, mid, top])
    for _ in range(rounds):
        m0, m1 = known[0], known[mid]

        def guess(k):
            return known[k] if k in known else m0 + (m1 - m0) * k / mid
        todo = [k for k in sar_path(lambda k: guess(k) > 0, bits) if k not in known]
        if not todo:
            code, saturated = sar(lambda k: bool(known[k] > 0), bits)
            return code, saturated, known
        read(todo)
    raise SeedError("the calibration's decisions did not settle in its rounds")


def mm_deck(c, text, seed, code, trim=CP_CODE, start=0.0):
    """One die at calibration code code, hold and calen low, out held at vdd/2 by an ammeter
    source; from the operating point at rest (both currents in dum, balanced), copy a turns UP and
    DN on together (the ammeter reads UP - DN, dum left alone) and copy b DN alone, through kit
    inverters at MM_T_ON; with start > 0 from every node at 0 V, all times start later."""
    pins = ports(text, "hutil_cp")
    cells, bname, cname = die_cells(text, seed)
    t_stop = start + MM_T_READ[1]
    t_on = start + MM_T_ON
    on = f"pwl(0 {{vdd}} {t_on:.4e} {{vdd}} {t_on + EDGE:.4e} 0)"       # complement
    off = f"pwl(0 0 {t_on:.4e} 0 {t_on + EDGE:.4e} {{vdd}})"
    d = [f"* hutil_cp UP and DN at mid-window, die {seed if seed is not None else 'nominal'}, "
         f"code {code}, trim code {trim}, corner {c['name']}", hb.includes(), hb.kit_cells([INV2]),
         cells, "vip vdd_ip 0 {vdd}", "vdrv vdd 0 {vdd}",
         f"xhi 0 vdd 0 sthi {INV2}", f"xlo 0 vdd vdd stlo {INV2}",
         f"vson son 0 {on}", f"xon 0 vdd son pon {INV2}",
         f"vsof sof 0 {off}", f"xof 0 vdd sof pof {INV2}", "cwpon pon 0 {cwire}", "cwpof pof 0 {cwire}",
         "vsw sw 0 {vdd/2}",
         f"Xbias vdd_ip 0 sthi vbn vbp vmid {bname}"]
    st = {"hold": 0, "fast": 0, "calen": 0, **{f"trim{k}": (trim >> k) & 1 for k in range(3)},
          **cal_bits(code)}
    for cp, (up, upb) in (("a", ("pon", "pof")), ("b", ("stlo", "sthi"))):
        nets = {"vdd": "vdd_ip", "vss": "0", "vbn": "vbn", "vbp": "vbp", "vmid": "vmid",
                "out": f"o_{cp}", "csense": f"cs_{cp}", "cref": f"cr_{cp}",
                "up": up, "upb": upb, "dn": "pon", "dnb": "pof"}
        nets.update({p: _pin_net(v) for p, v in st.items()})
        missing = [p for p in pins if p not in nets]
        if missing:
            raise SeedError(f"hutil_cp ports {missing} have no connection in the mismatch deck")
        d += [f"X{cp} " + " ".join(nets[p] for p in pins) + f" {cname}", f"vm_{cp} sw o_{cp} 0",
              f"cws{cp} cs_{cp} 0 {{cwire}}", f"cwr{cp} cr_{cp} 0 {{cwire}}"]
    d += [".options method=trap rshunt=1e10", ".control", "save i(vm_a) i(vm_b)",
          f"tran 1p {t_stop:.4e} 0 {MM_STEP:g}" + (" uic" if start > 0 else ""),
          "wrdata mm.dat i(vm_a) i(vm_b)",
          hb.end_marker().strip(), ".endc", ".end", ""]
    return "\n".join(d)


def mm_currents(path, read=MM_T_READ, start=0.0):
    """(UP, DN) at mid-window from a mismatch deck: copy a's ammeter reads DN - UP (UP pushed
    into out reads negative), copy b's DN; each the mean over the read interval."""
    t, (ia, ib) = hb.read_wrdata(path, 2)
    s = (t >= start + read[0]) & (t <= start + read[1])
    if np.count_nonzero(s) < 3:
        raise SeedError(f"{path}: too few samples in the read interval")
    dn = float(np.mean(ib[s]))
    up = dn - float(np.mean(ia[s]))
    if not (np.isfinite(up) and np.isfinite(dn)):
        raise SeedError(f"{path}: currents not finite")
    return up, dn


def icp_r1_pct(up, dn, rscale):
    """Icp x R1 against nominal (80 uA x 3.3 k at trim code 4), in %: Icp the mean of UP and DN,
    R1 = rscale x 3.3 k."""
    if not (up > 0 and dn > 0 and rscale > 0):
        raise SeedError("UP, DN or rscale not positive")
    return ((up + dn) / 2 * rscale / ICP_NOMINAL - 1) * 100


NODE_LINE = re.compile(r"^(\S+) = (\S+)$")


_OPS = {}                             # op deck text -> Future of its .nodeset lines
_OPS_LOCK = threading.Lock()


def op_nodesets(deck, name, folder):
    """.nodeset lines for every node from the operating point of deck (the nominal die's deck of
    the same form): its control block replaced by an operating point and a print of every node.
    Within one bench run an op deck of the same text is run once, and the dies that ask for it
    again (the first calibration deck of every die, the second's first code, a code two dies
    found) take its lines: at tt 28 operating points of the nominal die took 128 CPU-seconds."""
    op = re.sub(r"^\.control$.*?^\.endc$", f".control\nop\nprint all > {name}.op\n"
                + hb.end_marker() + ".endc", deck, count=1, flags=re.M | re.S)
    if op == deck:
        raise SeedError(f"{name}: the deck has no control block to replace")
    with _OPS_LOCK:
        job = _OPS.get(op)
        first = job is None
        if first:
            job = _OPS[op] = concurrent.futures.Future()
    if first:
        try:
            hb.run(op, name, folder)
            job.set_result(nodeset_lines(os.path.join(folder, f"{name}.op")))
        except BaseException as e:
            job.set_exception(e)
    return job.result()


def nodeset_lines(path):
    """.nodeset lines from an operating point's `print all` (NAME = VALUE a line): node voltages
    only, branch currents left out. Raises on a file with none."""
    lines = []
    for ln in open(path, errors="replace"):
        if not ln.strip():
            continue
        m = NODE_LINE.match(ln.strip())
        if not m:
            raise SeedError(f"{path}: line {ln.strip()!r} not understood")
        if "#" in m.group(1) or m.group(1).startswith("i("):
            continue
        try:
            v = float(m.group(2))
        except ValueError:
            raise SeedError(f"{path}: value in {ln.strip()!r} not a number")
        lines.append(f".nodeset v({m.group(1)})={v:.6g}")
    if not lines:
        raise SeedError(f"{path}: no node voltages in the nominal die's operating point")
    return lines


def with_nodesets(deck, lines):
    """deck with the .nodeset lines placed before its control block."""
    if not re.search(r"^\.control$", deck, re.M):
        raise SeedError("the deck has no control block")
    return re.sub(r"^\.control$", lambda m: "\n".join(lines) + "\n.control", deck, count=1,
                  flags=re.M)


TIGHT = "method=gear reltol=1e-4 chgtol=1e-16"   # a stalled deck's method and tolerances


def tightened(deck):
    """deck under Gear's method at reltol 1e-4 and chgtol 1e-16 in place of its own method."""
    opts = re.search(r"^\.options method=(trap|gear)\b", deck, re.M)
    if not opts:
        raise SeedError("the deck states no integration method to tighten")
    return deck[:opts.start()] + ".options " + TIGHT + deck[opts.end():]


def stalled_in_run(log_text):
    """True when ngspice stopped with 'timestep too small' after the first time point (the
    operating point was found), False when it stopped at or before it."""
    if "Timestep too small" not in log_text:
        return False
    return not ("initial timepoint" in log_text or "op failed" in log_text.lower()
                or "Transient op" in log_text)


def run_started(make, name, folder, nominal=None):
    """Runs make(start) from the operating point (start 0). With nominal (the same deck on the
    nominal die), the drawn die's operating point starts from the nominal one's nodes (.nodeset):
    a drawn bias with a drawn pump meets no operating point from ngspice's own start on some dies
    (known-traps; 5 CPU-minutes of gmin and source stepping lost at tt), and from the nominal
    die's nodes converges in under a second. A deck that stops after its first time point runs
    again from the same start under Gear's method at reltol 1e-4 and chgtol 1e-16 (the static-
    level kit inverter's extracted node stopped it at a code's edge on most dies at ff, -40 C;
    so tightened, seed 3's deck ran through in 27 s). If ngspice finds no operating point, again
    from 0 V with COLD_START first, tightened if that stops too. Returns the start."""
    deck = make(0.0)
    if nominal is not None:
        deck = with_nodesets(deck, op_nodesets(nominal(0.0), f"{name}_nominal_op", folder))
    log = os.path.join(folder, f"{name}.log")

    def log_text():
        return open(log, errors="replace").read() if os.path.isfile(log) else ""
    try:
        hb.run(deck, name, folder)
        return 0.0
    except hb.BenchError:
        text = log_text()
        if "Timestep too small" not in text:
            raise
        if stalled_in_run(text):
            os.replace(log, os.path.join(folder, f"{name}.stalled.log"))
            print(f"note: {folder}/{name}: stalled; run again under Gear's method at reltol 1e-4",
                  file=sys.stderr)
            try:
                hb.run(tightened(deck), name, folder)
                return 0.0
            except hb.BenchError:
                if "Timestep too small" not in log_text():
                    raise
        os.replace(log, os.path.join(folder, f"{name}.no_op.log"))
        print(f"note: {folder}/{name}: no operating point or stalled; run again from 0 V",
              file=sys.stderr)
    deck = make(COLD_START)
    try:
        hb.run(deck, name, folder)
    except hb.BenchError:
        if "Timestep too small" not in log_text():
            raise
        os.replace(log, os.path.join(folder, f"{name}.cold_stalled.log"))
        print(f"note: {folder}/{name}: stalled from 0 V; run again under Gear's method at "
              "reltol 1e-4", file=sys.stderr)
        hb.run(tightened(deck), name, folder)
    return COLD_START


def die_margins(c, text, seed, folder, cmp_offset=NOMINAL_CMP_OFFSET):
    """measure_codes for calibrate_die: each call one calibration deck run in its own folder.
    A margin is cref - csense less the die's comparator offset (V): its comparator (inp cref, inn
    csense) finds the current too large where the margin is above 0."""
    count = [0]
    if not np.isfinite(cmp_offset):
        raise SeedError(f"the comparator's offset {cmp_offset} is not finite")

    def measure_codes(codes):
        count[0] += 1
        sub = os.path.join(folder, f"cal{count[0]}")
        # the nominal die's operating point at the first code: the deck's sources hold their
        # first levels there, so that a one-code deck has the same one
        start = run_started(lambda st: cal_deck(c, text, seed, list(codes), start=st), "cal", sub,
                            None if seed is None else
                            lambda st: cal_deck(c, text, None, [codes[0]], start=st))
        cs, cr = cal_reads(os.path.join(sub, "cal.dat"), len(codes), start + CALEN_LEAD)
        return list(cmp_margins(cs, cr, cmp_offset))
    return measure_codes


def cmp_margins(csense, cref, cmp_offset):
    """The calibration comparator's margins (V) at each read: inp = cref, inn = csense, so that
    its decision is 1 (the current too large: csense pulled below cref) where cref - csense is
    above its switching point cmp_offset."""
    cs, cr = np.asarray(csense, dtype=float), np.asarray(cref, dtype=float)
    if cs.shape != cr.shape or cs.size == 0 or not np.all(np.isfinite(cs)) or \
            not np.all(np.isfinite(cr)) or not np.isfinite(cmp_offset):
        raise SeedError("csense, cref or the comparator's offset missing or not finite")
    return cr - cs - cmp_offset


def cmp_offsets(c, folder=None):
    """{seed: V}: each die's comparator switching point (inp - inn at which its decision changes)
    at the corner's temperature, from bench cmp's offset deck on the same draws (hutil_cmp drawn
    for each of SEEDS, cmp.run_offset)."""
    import cmp as cmp_bench
    if tuple(cmp_bench.SEEDS) != tuple(SEEDS):
        raise SeedError(f"bench cmp's seeds {cmp_bench.SEEDS} are not the pump's {SEEDS}")
    folder = os.path.join(folder or hb.run_dir(), "cmp_offset")
    os.makedirs(folder, exist_ok=True)
    off, _ = cmp_bench.run_offset(c, c["temp"], folder)
    off = np.asarray(off, dtype=float)
    if off.shape != (len(SEEDS),) or not np.all(np.isfinite(off)):
        raise SeedError(f"comparator offsets {off} for seeds {SEEDS}")
    return dict(zip(SEEDS, (float(x) for x in off)))


def run_die(c, seed, folder=None, cmp_offset=NOMINAL_CMP_OFFSET):
    """One die: calibration through a comparator of offset cmp_offset (V), then UP and DN at
    mid-window at the code found. Returns a dict."""
    folder = folder or hb.run_dir()
    text = open(hb.env("SIGNOFF_NETLIST")).read()
    sub = os.path.join(folder, f"cp_s{seed}" if seed is not None else "cp_nom")
    if callable(cmp_offset):
        cmp_offset = cmp_offset(seed)
    code, saturated, known = calibrate_die(die_margins(c, text, seed, sub, cmp_offset))
    start = run_started(lambda st: mm_deck(c, text, seed, code, start=st), "mm", sub,
                        None if seed is None else lambda st: mm_deck(c, text, None, code, start=st))
    up, dn = mm_currents(os.path.join(sub, "mm.dat"), start=start)
    return {"seed": seed, "code": code, "saturated": saturated, "up": up, "dn": dn,
            "margins": known, "cmp_offset": cmp_offset, "mismatch": float(mismatch_pct([up], [dn])[0]),
            "icp_r1": icp_r1_pct(up, dn, c["rscale"])}


def nominal_code(c, folder=None):
    """(code, saturated): the code the calibration finds on the nominal die at this corner
    (trim code 4), and whether its search ended at an end of the code still on the wrong side."""
    folder = folder or hb.run_dir()
    text = open(hb.env("SIGNOFF_NETLIST")).read()
    code, saturated, _ = calibrate_die(die_margins(c, text, None, os.path.join(folder, "cp_nomcal")))
    if saturated:
        print(f"note: the nominal die's calibration saturates at code {code}", file=sys.stderr)
    return code, saturated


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
    """Each die's run (at a corner of DIE_CORNERS) and the PFD's on the pool; finish() collects
    them."""
    if c["name"] not in DIE_CORNERS:
        return None, pool.submit(run_pfd, c)
    # the comparators' offsets first: each die's job waits for them, and the job submitted first
    # runs first, so that no die holds a worker the offsets need
    offsets = pool.submit(cmp_offsets, c)
    dies = [pool.submit(run_die, c, s, None, lambda s_: offsets.result()[s_]) for s in SEEDS]
    return dies, pool.submit(run_pfd, c)


def finish(jobs):
    dies, pfd = jobs
    return {"cp": None if dies is None else [j.result() for j in dies], "pfd": pfd.result()}


def emit(r):
    if r["cp"] is None:
        print(f"# cp seeds: the pump's dies run at {', '.join(DIE_CORNERS)} only", flush=True)
    for d in r["cp"] or ():
        hb.emit("cp_mismatch_pct", d["mismatch"])
        hb.emit("cp_icp_r1_pct", d["icp_r1"])
        hb.emit("cp_cal_code", d["code"])
        hb.emit("cp_cmp_offset_mv", d["cmp_offset"] * 1e3)
    if r["cp"] is not None:
        k, x = worst([d["mismatch"] for d in r["cp"]])
        hb.emit("cp_mismatch_pct_worst", abs(x))
        hb.emit("cp_mismatch_seed_worst", SEEDS[k])
        k, x = worst([d["icp_r1"] for d in r["cp"]])
        hb.emit("cp_icp_r1_pct_worst", x)
        hb.emit("cp_icp_r1_seed_worst", SEEDS[k])
        hb.emit("cp_cal_saturated", sum(bool(d["saturated"]) for d in r["cp"]))
    hb.emit("pfd_reset_ps_min", np.min(r["pfd"][:, 0]) * 1e12)
    hb.emit("pfd_reset_ps_max", np.max(r["pfd"][:, 0]) * 1e12)
    hb.emit("pfd_updn_width_ps_worst", np.max(r["pfd"][:, 1]) * 1e12)


def worst_cp_seed(dies):
    """The die whose UP/DN mismatch after calibration is the largest: (seed, mismatch %, UP, DN)."""
    k, x = worst([d["mismatch"] for d in dies])
    return dies[k]["seed"], x, dies[k]["up"], dies[k]["dn"]


def main(argv):
    """Standalone: the dies of the given seeds (all of SEEDS by default) at the corner signoff's
    variables give, one deck a die, three at a time; a table per die and the worst."""
    from concurrent.futures import ThreadPoolExecutor
    c = hb.corner()
    seeds = [int(a) for a in argv] or list(SEEDS)
    with ThreadPoolExecutor(3) as pool:
        offsets = pool.submit(cmp_offsets, c)
        jobs = {s: pool.submit(run_die, c, s, None, lambda s_: offsets.result()[s_])
                for s in seeds}
        nom = pool.submit(run_die, c, None)
        rows = [(s, j.result()) for s, j in jobs.items()]
        rows.append(("nominal", nom.result()))
    print(f"corner {c['name']}: die code saturated UP_uA DN_uA mismatch_pct icp_r1_pct "
          "cmp_offset_mV")
    for s, d in rows:
        print(f"{s} {d['code']} {int(d['saturated'])} {d['up'] * 1e6:.2f} {d['dn'] * 1e6:.2f} "
              f"{d['mismatch']:+.2f} {d['icp_r1']:+.2f} {d['cmp_offset'] * 1e3:+.2f}")
    dies = [d for s, d in rows if s != "nominal"]
    print(f"worst mismatch {max(abs(d['mismatch']) for d in dies):.2f} %, Icp x R1 "
          f"{min(d['icp_r1'] for d in dies):+.2f} .. {max(d['icp_r1'] for d in dies):+.2f} %, codes "
          f"{min(d['code'] for d in dies)} .. {max(d['code'] for d in dies)}, saturated "
          f"{sum(bool(d['saturated']) for d in dies)}")


if __name__ == "__main__":
    main(sys.argv[1:])
