"""The MASH 1-1 modulator in transistor decks: ngspice d_cosim (Icarus) between kit inverters.

Cost: 0.18 s per simulated ns at a 5 ps step, 0.41 s/ns at 2 ps (tt, one thread, the test deck).
"""
import argparse
import os
import re
import shutil
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import hutil_bench as hb  # noqa: E402

INV1 = "INVx1_ASAP7_75t_R"
INV2 = "INVx2_ASAP7_75t_R"
LINK_CELLS = (INV1, INV2)
VVP_NAME = "mash_cosim.vvp"
CASE_DECK = os.path.join(hb.ROOT, "tests", "cases", "mash_link.sp")
SPICE_LINK = os.path.join(hb.ROOT, "spice", "hutil_mash_link.sp")
VVP_BUILD = os.path.join(hb.ROOT, "build", VVP_NAME)

# The loop's channel: N = 14.4 = 14 + 26214 / 65536.
N_INT, FRAC = 14, 26214
T_LOGIC_PS = 80      # logic clock-to-output: kit DFF clock-to-q plus a 5-bit add
T_BRIDGE_PS = 1      # adc_bridge delay: the smallest the model takes, never the 1 ns default
T_DAC_PS = 15        # dac_bridge edge into the first kit inverter, about a kit gate's edge
T_FB = 4e-9          # 250 MHz FB, the loop's rate at N = 14.4
MAX_STEP_PS = 2      # loop decks: adc_bridge jitter is up to one step
CASE_STEP_PS = 5     # the 1024-cycle test deck; its FB comes from a source with breakpoints at
                     # each edge, and a 2 ps run of 64 cycles gives the same M and timing


def cells(names=LINK_CELLS, kit_file=hb.KIT_CELLS):
    """Kit cells renamed for OSDI, each with the PM_* parasitic subcircuits its extracted
    netlist instantiates (hutil_bench.kit_cells)."""
    return hb.kit_cells(names, kit_file)


def link(fb="fb", rst_n="rst_n", m=("m0", "m1", "m2", "m3", "m4"), vdd="vdd", vss="0",
         vdd_volts=0.7, n_int=N_INT, frac=FRAC, vvp=VVP_NAME, prefix="mash",
         t_logic_ps=T_LOGIC_PS):
    """Deck lines wiring hutil_mash11 (through tb/hutil_mash_cosim.sv) into a deck. fb and
    rst_n are analog nets of the deck (rst_n active low, a full-swing logic level); m lists
    the MMD's m0..m4 pins, which the link drives through kit inverters. n_int and frac are
    constant digital nets. vdd_volts sets the bridges' threshold (half supply) and swing. The
    deck needs cells(), .param cwire, and build/mash_cosim.vvp copied into its run folder as
    vvp."""
    if not (8 <= n_int <= 14 and 0 <= frac <= 65535):
        raise ValueError(f"channel n_int {n_int} frac {frac} outside 8.0 .. 14.x")
    if len(m) != 5:
        raise ValueError("m needs five pins, m0 first")
    p = prefix
    vth = vdd_volts / 2
    bits = [f"{p}_one" if (n_int >> b) & 1 else f"{p}_zero" for b in range(4, -1, -1)]
    bits += [f"{p}_one" if (frac >> b) & 1 else f"{p}_zero" for b in range(15, -1, -1)]
    L = []
    a = L.append
    a(f"* MASH 1-1 modulator (rtl/hutil_mash11.sv) by d_cosim, N = {n_int} + {frac}/65536")
    a(f"* FB into the logic: the logic's clock pin, a kit inverter (FB's load), then the bridge;")
    a(f"* the inversion is undone in the digital domain (~).")
    a(f"x{p}_ck {vss} {vdd} {fb} {p}_fbn {INV1}   $ the logic's clock-pin gate: FB's load")
    a(f"c{p}_w1 {p}_fbn {vss} {{cwire}}")
    a(f"a{p}_adc [{p}_fbn {rst_n}] [{p}_fbdn {p}_rstd] {p}_adc")
    a(f".model {p}_adc adc_bridge in_low={vth:g} in_high={vth:g} "
      f"rise_delay={T_BRIDGE_PS}p fall_delay={T_BRIDGE_PS}p   $ half supply, 1 ps")
    a(f"a{p}_one {p}_one {p}_pu")
    a(f"a{p}_zero {p}_zero {p}_pd")
    a(f".model {p}_pu d_pullup")
    a(f".model {p}_pd d_pulldown")
    a(f"* d_in [fb rst_n n_int4..0 frac15..0], d_out [m4..m0]: tb/hutil_mash_cosim.sv;")
    a(f"* the outputs are inverted here, and back by the kit inverters that drive the pins.")
    a(f"a{p}_cosim [~{p}_fbdn {p}_rstd")
    for k in range(0, len(bits), 8):
        a("+ " + " ".join(bits[k:k + 8]))
    a(f"+ ] [~{p}_d4 ~{p}_d3 ~{p}_d2 ~{p}_d1 ~{p}_d0] {p}_cosim")
    a(f".model {p}_cosim d_cosim simulation=\"ivlng\" sim_args=[\"{vvp}\"] "
      f"delay={t_logic_ps}p   $ the logic's clock-to-output")
    a(f"a{p}_dac [{p}_d0 {p}_d1 {p}_d2 {p}_d3 {p}_d4] "
      f"[{p}_a0 {p}_a1 {p}_a2 {p}_a3 {p}_a4] {p}_dac")
    a(f".model {p}_dac dac_bridge out_low=0 out_high={vdd_volts:g} out_undef={vth:g} "
      f"t_rise={T_DAC_PS}p t_fall={T_DAC_PS}p   $ a kit gate's edge")
    a(f"* m pins: the logic's output stage, one kit INVx2 a pin")
    for i, pin in enumerate(m):
        a(f"x{p}_mb{i} {vss} {vdd} {p}_a{i} {pin} {INV2}   $ drives the MMD's m{i} pin")
    return "\n".join(L) + "\n"


def tt_header():
    """The typical corner's lines as signoff writes them, for runs outside signoff."""
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    return (f"* tt\n.include {pdk}/asap7/models/ngspice/7nm_TT.pm\n.option seed=1\n.temp 25\n"
            ".param vdd=0.7\n.param rscale=1.0\n.param cscale=1.0\n.param cwire=1.5e-16\n")


def case_deck(cycles=1024, vdd_volts=0.7, max_step_ps=CASE_STEP_PS):
    """The link's test deck: 250 MHz FB through kit inverters into the link, rst_n released
    before the first edge, kit INVx1 loads on the m pins, and bridges that log FB at half
    supply and each m pin at 10 % and 90 % of the supply (a pin is settled when its bridge
    leaves the unknown state). Includes header.spice and loads mash_cosim.vvp from its
    own folder."""
    t0 = 20e-9
    tstop = t0 + (cycles + 0.5) * T_FB
    v = vdd_volts
    return f"""* mash_link: the MASH 1-1 modulator by d_cosim between kit inverters, driven by an FB clock.
* Generated by benches/mash_link.py (python3 benches/mash_link.py write); do not edit.
* Run by `make mash-link` (python3 benches/mash_link.py run), which copies header.spice (the
* corner) and build/mash_cosim.vvp into the run folder. {cycles} FB cycles at 250 MHz, N = 14.4,
* maximum step {max_step_ps:g} ps. Cost at tt, one thread: 0.18 s per simulated ns at 5 ps (1024
* cycles: 743 s), 0.41 s/ns at 2 ps.
.include header.spice
{cells()}
vsup vdd 0 {{vdd}}
* FB stand-in for the MMD's output: 250 MHz with real edges through a kit inverter.
vfbs fbs 0 pulse({{vdd}} 0 {t0 * 1e9:g}n 20p 20p {T_FB * 0.5e9 - 0.02:g}n {T_FB * 1e9:g}n)
xfb 0 vdd fbs fb {INV2}
cwfb fb 0 {{cwire}}
* rst_n released at 10 ns, before the first FB edge, through a kit inverter.
vrsts rsts 0 pwl(0 {{vdd}} 10n {{vdd}} 10.02n 0)
xrs 0 vdd rsts rst_n {INV1}
cwrst rst_n 0 {{cwire}}
{link(vdd_volts=v)}
* The MMD's m-pin inputs: one kit INVx1 each.
xl0 0 vdd m0 ml0 {INV1}
xl1 0 vdd m1 ml1 {INV1}
xl2 0 vdd m2 ml2 {INV1}
xl3 0 vdd m3 ml3 {INV1}
xl4 0 vdd m4 ml4 {INV1}
cwm0 m0 0 {{cwire}}
cwm1 m1 0 {{cwire}}
cwm2 m2 0 {{cwire}}
cwm3 m3 0 {{cwire}}
cwm4 m4 0 {{cwire}}
* Logging bridges (read only): FB at half supply; m pins at 10 % and 90 % (unknown between).
alog_fb [fb] [log_fb] log_mid
alog_m [m0 m1 m2 m3 m4] [log_m0 log_m1 log_m2 log_m3 log_m4] log_1090
.model log_mid adc_bridge in_low={v / 2:g} in_high={v / 2:g} rise_delay=1p fall_delay=1p
.model log_1090 adc_bridge in_low={0.1 * v:g} in_high={0.9 * v:g} rise_delay=1p fall_delay=1p
.control
save fb m0 m1 m2 m3 m4
tran 1p {tstop * 1e9:.3f}n 0 {max_step_ps:g}p
eprvcd log_fb log_m0 log_m1 log_m2 log_m3 log_m4 > mash_link.vcd
echo HUTIL_END
.endc
.end
"""


def spice_link_file():
    """spice/hutil_mash_link.sp: the link for the loop's channel as an .include-able block."""
    return ("* hutil_mash_link: the MASH 1-1 modulator wired into a transistor deck by d_cosim,\n"
            "* for the loop's channel N = 14.4 on nets fb, rst_n, m0..m4, vdd and 0 at 0.7 V.\n"
            "* Generated by benches/mash_link.py (python3 benches/mash_link.py write); do not\n"
            "* edit. Decks must define the kit cells INVx1_ASAP7_75t_R and INVx2_ASAP7_75t_R\n"
            "* (benches/mash_link.py cells()), .param cwire, have mash_cosim.vvp (make\n"
            "* build/mash_cosim.vvp) in their folder, and keep the maximum step at 2 ps.\n"
            "* Other channels, nets and supplies: benches/mash_link.py link().\n" + link())


# ---- reading the logged events ----

def read_vcd(path):
    """Value changes of an ngspice eprvcd file: {name: [(time_s, '0'|'1'|'x'), ...]}."""
    if not os.path.isfile(path):
        raise hb.BenchError(f"missing {path}")
    text = open(path, errors="replace").read()
    m = re.search(r"\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s+\$end", text)
    if not m:
        raise hb.BenchError(f"{path}: no timescale")
    unit = int(m.group(1)) * {"s": 1, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12,
                              "fs": 1e-15}[m.group(2)]
    ids = dict((i, n) for i, n in re.findall(r"\$var\s+\w+\s+\d+\s+(\S+)\s+(\S+)", text))
    if not ids:
        raise hb.BenchError(f"{path}: no variables")
    body = text.split("$enddefinitions", 1)
    if len(body) != 2:
        raise hb.BenchError(f"{path}: no definitions end")
    ev = {n: [] for n in ids.values()}
    t = 0.0
    for tok in body[1].split():
        if tok.startswith("#"):
            t = int(tok[1:]) * unit
        elif tok[0] in "01xXzZ" and tok[1:] in ids:
            ev[ids[tok[1:]]].append((t, tok[0].lower()))
        elif tok.startswith("$"):
            continue
        else:
            raise hb.BenchError(f"{path}: unreadable token {tok!r}")
    return ev


def rising(events):
    """Times where a logged signal becomes 1 from anything else."""
    out, prev = [], None
    for t, v in events:
        if v == "1" and prev != "1":
            out.append(t)
        prev = v
    return np.array(out)


def value_at(events, t):
    """A logged signal's value just before time t ('x' before its first event)."""
    v = "x"
    for te, ve in events:
        if te >= t:
            break
        v = ve
    return v


def m_per_cycle(fb_edges, pins):
    """For each FB period [edge k, edge k+1): M read from the five pins just before edge k+1,
    the delay from edge k to the first pin leaving its level (first event after the edge) and
    to the last pin settling (last event to a known level before edge k+1). Delays are NaN in a
    cycle where M did not change."""
    ms, start, settle = [], [], []
    for k in range(len(fb_edges) - 1):
        e0, e1 = fb_edges[k], fb_edges[k + 1]
        word, first, last = 0, np.inf, -np.inf
        for b, evs in enumerate(pins):
            v = value_at(evs, e1)
            if v not in "01":
                raise hb.BenchError(f"m{b} unknown at {e1 * 1e9:.3f} ns")
            word |= int(v) << b
            inside = [(t, x) for t, x in evs if e0 < t < e1]
            if inside:
                first = min(first, inside[0][0])
                settled = [t for t, x in inside if x in "01"]
                if not settled or inside[-1][1] not in "01":
                    raise hb.BenchError(f"m{b} not settled before {e1 * 1e9:.3f} ns")
                last = max(last, settled[-1])
        ms.append(word)
        start.append(first - e0 if np.isfinite(first) else np.nan)
        settle.append(last - e0 if np.isfinite(last) else np.nan)
    return np.array(ms), np.array(start), np.array(settle)


def mash_ref(n_int, frac, n):
    """y[0..n-1] of a MASH 1-1 started from reset, straight from the equations."""
    e1 = e2 = c2p = 0
    y = []
    for _ in range(n):
        e1 += frac
        c1, e1 = e1 >> 16, e1 & 0xFFFF
        e2 += e1
        c2, e2 = e2 >> 16, e2 & 0xFFFF
        y.append(c1 + c2 - c2p)
        c2p = c2
    return np.array(y)


def selftest():
    """Known answers for the readers above; any miss stops the run."""
    vcd = ("$timescale 1 ps $end\n$var wire 1 ! a $end\n$var wire 1 \" b $end\n"
           "$enddefinitions $end\n#0\n0!\n0\"\n#1000\n1!\n#1100\nx\"\n#1150\n1\"\n"
           "#2000\n0!\n#3000\n1!\n#3050\nx\"\n#3090\n0\"\n#4000\n0!\n#5000\n1!\n")
    import tempfile
    with tempfile.NamedTemporaryFile("w", suffix=".vcd", delete=False) as f:
        f.write(vcd)
    ev = read_vcd(f.name)
    os.unlink(f.name)
    e = rising(ev["a"])
    assert np.allclose(e, [1e-9, 3e-9, 5e-9]), e
    # b is m0; m1..m4 held at 1, 0, 0, 1 (word 18 with m0 low).
    ms, st, se = m_per_cycle(e, [ev["b"], [(0.0, "1")], [(0.0, "0")], [(0.0, "0")],
                                 [(0.0, "1")]])
    # cycle 0: m0 rises (starts 100 ps, settled 150 ps after the edge): word 19;
    # cycle 1: m0 falls (starts 50 ps, settled 90 ps): word 18.
    assert list(ms) == [19, 18], ms
    assert np.allclose(st, [100e-12, 50e-12]) and np.allclose(se, [150e-12, 90e-12]), (st, se)
    y = mash_ref(14, 26214, 1 << 17)
    assert y.min() == -1 and y.max() == 2 and y.sum() == 2 * 26214
    assert mash_ref(8, 0, 100).sum() == 0
    try:
        m_per_cycle(e, [[(0.0, "x")]] * 5)
    except hb.BenchError:
        pass
    else:
        raise AssertionError("an unknown pin must fail")
    try:
        read_vcd("/nonexistent.vcd")
    except hb.BenchError:
        pass
    else:
        raise AssertionError("a missing file must fail")


def run(folder, cycles, max_step_ps=CASE_STEP_PS):
    """Run the test deck in folder and print the figures."""
    import time
    selftest()
    if not os.path.isfile(VVP_BUILD):
        raise hb.BenchError(f"missing {VVP_BUILD}: make build/mash_cosim.vvp")
    os.makedirs(folder, exist_ok=True)
    if os.environ.get("SIGNOFF_HEADER"):
        header = open(hb.env("SIGNOFF_HEADER")).read()
    else:
        header = tt_header()
    mv = re.search(r"^\.param\s+vdd\s*=\s*([0-9.eE+-]+)", header, re.M)
    if not mv:
        raise hb.BenchError("no vdd in the corner header")
    vdd = float(mv.group(1))
    with open(os.path.join(folder, "header.spice"), "w") as f:
        f.write(header)
    shutil.copy(VVP_BUILD, os.path.join(folder, VVP_NAME))
    deck = case_deck(cycles, vdd, max_step_ps)
    t_start = time.time()
    hb.run(deck, "mash_link", folder)
    wall = time.time() - t_start
    ev = read_vcd(os.path.join(folder, "mash_link.vcd"))
    fb = rising(ev["log_fb"])
    pins = [ev[f"log_m{b}"] for b in range(5)]
    if len(fb) < cycles:
        raise hb.BenchError(f"{len(fb)} FB edges logged, {cycles} expected")
    ms, start, settle = m_per_cycle(fb[:cycles + 1], pins)
    y_ref = mash_ref(N_INT, FRAC, cycles)
    miss = int(np.count_nonzero(ms - N_INT != y_ref))
    t_sim = (cycles + 5.5) * T_FB
    hb.emit("mash_link_cycles", len(ms))
    hb.emit("mash_link_m_mean", ms.mean())
    hb.emit("mash_link_m_mean_expected", N_INT + y_ref.sum() / cycles)
    hb.emit("mash_link_m_mean_error", ms.mean() - (N_INT + FRAC / 65536))
    hb.emit("mash_link_m_min", ms.min())
    hb.emit("mash_link_m_max", ms.max())
    hb.emit("mash_link_m_mismatches", miss)
    hb.emit("mash_link_changes", np.count_nonzero(np.isfinite(start)))
    hb.emit("mash_link_m_start_min_ps", np.nanmin(start) * 1e12)
    hb.emit("mash_link_m_start_max_ps", np.nanmax(start) * 1e12)
    hb.emit("mash_link_m_settle_min_ps", np.nanmin(settle) * 1e12)
    hb.emit("mash_link_m_settle_max_ps", np.nanmax(settle) * 1e12)
    hb.emit("mash_link_cost_s_per_ns", wall / (t_sim * 1e9))
    bad = []
    if miss:
        bad.append(f"{miss} cycles where M differs from the modulator's equations")
    if ms.min() < 7 or ms.max() > 16:
        bad.append("M outside 7..16")
    # The running sum of y stays within +-1 of n * frac / 65536, so the mean of M over n
    # cycles is within 1 / n of N.
    if abs(ms.mean() - (N_INT + FRAC / 65536)) > 1.0 / cycles:
        bad.append("mean M further from 14.4 than 1 / cycles")
    if np.nanmin(start) < 30e-12 or np.nanmax(settle) > 400e-12:
        bad.append("m pins change outside 30..400 ps after FB")
    if bad:
        raise hb.BenchError("; ".join(bad))


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    w = sub.add_parser("write")
    w.add_argument("--check", action="store_true")
    r = sub.add_parser("run")
    r.add_argument("--folder", default=None)
    r.add_argument("--cycles", type=int, default=1024)
    r.add_argument("--max-step-ps", type=float, default=CASE_STEP_PS)
    a = ap.parse_args()
    try:
        if a.cmd == "write":
            changed = []
            for path, text in ((CASE_DECK, case_deck()), (SPICE_LINK, spice_link_file())):
                old = open(path).read() if os.path.isfile(path) else None
                if old != text:
                    changed.append(path)
                    if not a.check:
                        with open(path, "w") as f:
                            f.write(text)
            if a.check and changed:
                hb.fail(f"out of date, run `python3 benches/mash_link.py write`: {changed}")
        else:
            folder = a.folder or os.environ.get("SIGNOFF_DIR") or os.path.join(
                hb.ROOT, "build", "mash_link")
            run(os.path.abspath(folder), a.cycles, a.max_step_ps)
    except (hb.BenchError, AssertionError) as e:
        hb.fail(str(e))


if __name__ == "__main__":
    main()
