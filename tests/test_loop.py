import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import hutil_bench as hb  # noqa: E402
import loop  # noqa: E402
import measure  # noqa: E402

CORNER = {"cscale": 1.2, "cwire": 1.5e-16, "vdd": 0.665, "rscale": 1.2}
LPF = """.subckt hutil_lpf vss in out pre fast
R1a in m1 {rscale*1.65k}
R1b m1 n1 {rscale*1.65k}
C1 n1 vss {cscale*80p}
C2 in vss {cscale*2p}
R3 in out {rscale*2k}
C3 out vss {cscale*0.5p}
cw1 m1 vss {cwire}
cw2 n1 vss {cwire}
cw3 gpf vss {cwire}
.ends hutil_lpf
"""


def test_pfd_release_waits_for_fb_low_and_clear_of_its_edges():
    # FB high from 1.0 to 1.5 ns and from 5.0 to 5.5 ns
    e = [1.0e-9, 1.5e-9, 5.0e-9, 5.5e-9]
    assert loop.pfd_release(0.5e-9, 6e-9, e, True, 1e-9) == pytest.approx(2.5e-9)
    assert loop.pfd_release(3.0e-9, 6e-9, e, True, 1e-9) == pytest.approx(3.0e-9)
    with pytest.raises(hb.BenchError):
        loop.pfd_release(4.5e-9, 6e-9, e, True, 1e-9)
    # the same edges with FB high at the start: low only from 1.0 to 1.5 and 5.0 to 5.5 ns
    assert loop.pfd_release(0.5e-9, 6e-9, e, False, 0.2e-9) == pytest.approx(1.2e-9)
    with pytest.raises(hb.BenchError):
        loop.pfd_release(0.5e-9, 6e-9, e, False, 0.3e-9)


def test_filter_caps_read_the_netlist_at_the_corner(tmp_path, monkeypatch):
    net = tmp_path / "cells.spice"
    net.write_text(LPF)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(net))
    caps = loop.filter_caps(CORNER)
    assert caps["xtop.xlpf.n1"] == pytest.approx(96e-12 + 1.5e-16)
    assert caps["xtop.xlpf.m1"] == pytest.approx(1.5e-16)
    # C2 and hutil_top's wire load on cpout; C3, its wire load and VCTRL's load on vctrl
    assert caps["xtop.cpout"] == pytest.approx(2.4e-12 + 1.5e-16)
    assert caps["vctrl"] == pytest.approx(0.6e-12 + 1.5e-16 + loop.C_VCTRL_LOAD)


def test_filter_caps_fail_on_a_garbled_or_missing_filter(tmp_path, monkeypatch):
    net = tmp_path / "cells.spice"
    monkeypatch.setenv("SIGNOFF_NETLIST", str(net))
    net.write_text(LPF.replace("{cscale*80p}", "{cscale*80q}"))
    with pytest.raises(hb.BenchError):
        loop.filter_caps(CORNER)
    net.write_text(LPF.replace("hutil_lpf", "hutil_other"))
    with pytest.raises(hb.BenchError):
        loop.filter_caps(CORNER)


def test_icp_follows_vdd_over_r_and_the_trim_code():
    assert loop.icp({"vdd": 0.7, "rscale": 1.0}, 4) == pytest.approx(80e-6)
    assert loop.icp({"vdd": 0.665, "rscale": 1.2}, 4) == pytest.approx(80e-6 * 0.95 / 1.2)
    assert np.isclose(loop.icp({"vdd": 0.735, "rscale": 0.8}, 4), 105e-6)
    assert loop.icp({"vdd": 0.7, "rscale": 1.0}, 2) == pytest.approx(80e-6 * 7 / 9)
    assert loop.icp({"vdd": 0.7, "rscale": 1.0}, 7) == pytest.approx(80e-6 * 12 / 9)


def test_trim_table_reads_the_logic_reset_codes(tmp_path):
    codes = loop.trim_table()
    assert len(codes) == 32 and all(0 <= k <= 7 for k in codes)
    sv = tmp_path / "t.sv"
    # MSB first: band 31 .. band 0
    sv.write_text("localparam logic [95:0] TRIM_RESET = {{20{3'd2}}, 3'd5, {10{3'd3}}, 3'd4};\n")
    got = loop.trim_table(str(sv))
    assert got[0] == 4 and got[1:11] == [3] * 10 and got[11] == 5 and got[12:] == [2] * 20
    for bad in ("TRIM_RESET = {{21{3'd2}}, {10{3'd3}}};",        # 31 codes
                "TRIM_RESET = {{21{3'd2}}, {10{3'd9}}, 3'd4};",  # not a 3-bit code
                "localparam X = 0;"):
        sv.write_text(bad + "\n")
        with pytest.raises(hb.BenchError):
            loop.trim_table(str(sv))


def test_fb_edges_expected_from_the_mmd_schedule():
    # OUT2 at 3.6 GHz: first FB edge 9.5 periods after the release plus clk-to-out, then 8, then 14
    t2 = 1 / 3.6e9
    rises, both = loop.fb_edges_expected(3.6e9, t_release=5e-9, clk2out=50e-12)
    assert rises == pytest.approx([5e-9 + 9.5 * t2 + 50e-12, 5e-9 + 17.5 * t2 + 50e-12,
                                   5e-9 + 31.5 * t2 + 50e-12], rel=1e-9)
    assert both.size == 6 and np.all(np.diff(both) > 0)
    assert both[1] - both[0] == pytest.approx(t2)
    # half the frequency, twice the time from the release
    slow, _ = loop.fb_edges_expected(1.8e9, t_release=5e-9, clk2out=50e-12)
    assert slow - 5e-9 - 50e-12 == pytest.approx(2 * (rises - 5e-9 - 50e-12), rel=1e-9)


def test_pfd_release_in_run_tr_finds_room_between_expected_edges():
    # the release window of run tr at 3.6 GHz: FB low, 1 ns plus half an OUT2 period from its
    # expected edges, in the REF period before the first counted edge
    f2 = 3.6e9
    rises, both = loop.fb_edges_expected(f2)
    t_first = rises[-1] + loop.PHASE0_TR
    t = loop.pfd_release(t_first - loop.T_REF + loop.REF_GUARD, t_first - loop.REF_GUARD, both,
                         True, guard=loop.PFD_GUARD + 0.5 / f2)
    assert np.min(np.abs(both - t)) >= loop.PFD_GUARD + 0.5 / f2 - 1e-15
    assert t_first - loop.T_REF < t < t_first


def _charge_run(charges, t_end=None):
    """The charge deck's output current: each cycle's charge as one 50 ps pulse 0.1 ns after its
    REF edge."""
    t_end = t_end or loop.CHARGE_T0 + len(loop.CHARGE_LAGS) * loop.T_REF
    t = np.linspace(0, t_end, int(t_end / 1e-12) + 1)
    i = np.zeros_like(t)
    for k, q in enumerate(charges):
        a = loop.CHARGE_T0 + k * loop.T_REF + 0.1e-9
        i[(t >= a) & (t < a + 50e-12)] = q / 50e-12
    return t, i


def test_filter_caps_find_ground_by_its_port_name(tmp_path, monkeypatch):
    net = tmp_path / "cells.spice"
    net.write_text(LPF.replace(".subckt hutil_lpf vss in", ".subckt hutil_lpf vdd vss in"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(net))
    assert loop.filter_caps(CORNER)["xtop.xlpf.n1"] == pytest.approx(96e-12 + 1.5e-16)


def test_run_stalling_retries_only_a_stalled_run(tmp_path, monkeypatch):
    decks = []
    deck = "* x\n.options method=trap noopiter rshunt=1e10\ntran 1p 4.1e-07 0 7.000e-12\n.end\n"
    stalls = [1]

    def fake_run(text, name, *a):
        decks.append(text)
        if len(decks) <= stalls[0]:
            (tmp_path / f"{name}.log").write_text(log_text)
            raise loop.hb.BenchError("ngspice exit 1")
        return "ran"
    monkeypatch.setattr(loop.hb, "run", fake_run)
    monkeypatch.setattr(loop.hb, "run_dir", lambda: str(tmp_path))
    log_text = "doAnalyses: TRAN:  Timestep too small; time = 3.2e-07"
    assert loop.run_stalling(deck, "settle", retries=(5e-12, 3.5e-12)) == "ran"
    assert len(decks) == 2 and "tran 1p 4.1e-07 0 7.000e-12\n" in decks[0]
    assert "tran 1p 4.1e-07 0 5.000e-12\n" in decks[1]
    assert (tmp_path / "settle.stalled.log").is_file()
    # a second stall goes to the next step; a stall at the last one fails
    decks.clear()
    stalls[0] = 2
    loop.run_stalling(deck, "settle", retries=(5e-12, 3.5e-12))
    assert len(decks) == 3 and "tran 1p 4.1e-07 0 3.500e-12\n" in decks[2]
    decks.clear()
    stalls[0] = 3
    with pytest.raises(loop.hb.BenchError):
        loop.run_stalling(deck, "settle", retries=(5e-12, 3.5e-12))
    assert len(decks) == 3
    # the bench's own retries are smaller steps than its first, in falling order
    steps = [loop.MAX_STEP_SETTLE, *loop.MAX_STEP_SETTLE_RETRIES]
    assert steps == sorted(steps, reverse=True) and len(set(steps)) == len(steps)
    decks.clear()
    stalls[0] = 1
    log_text = "Error: singular matrix"
    with pytest.raises(loop.hb.BenchError):
        loop.run_stalling(deck, "settle")
    assert len(decks) == 1


def test_metered_top_puts_a_meter_on_every_block_supply(tmp_path):
    text, blocks = loop.metered_top()
    assert blocks == ["bias", "pfd", "cp", "cmp", "lpf", "vco", "ilfd", "mmd", "outbuf"]
    lines = text.splitlines()
    for b in blocks:
        k = lines.index(f"vm_{b} vdd vdd_{b} 0")
        assert lines[k + 1].split()[1] == f"vdd_{b}" and lines[k + 1].endswith(f"hutil_{b}")
    assert not any(ln.split()[1:2] == ["vdd"] for ln in lines if ln[:1].lower() == "x")
    assert lines[-1].startswith(".ends")
    # a block whose first pin is not its supply, and a file without hutil_top, fail
    top = tmp_path / "top.sp"
    top.write_text(".subckt hutil_top vdd vss a\nXvco vss vdd a hutil_vco\n.ends hutil_top\n")
    with pytest.raises(hb.BenchError):
        loop.metered_top(str(top))
    top.write_text(".subckt hutil_other vdd vss a\nXvco vdd vss a hutil_vco\n.ends\n")
    with pytest.raises(hb.BenchError):
        loop.metered_top(str(top))


def test_the_top_starts_with_its_comparator_latch_chosen():
    c = {"vdd": 0.7}
    lines = loop.start_lines(c, 0.27)
    cmp_ic = [ln for ln in lines if "xtop.xcmp" in ln]
    assert len(cmp_ic) == 1
    assert "v(xtop.xcmp.q)=0 " in cmp_ic[0] and "v(xtop.xcmp.qb)=0.7" in cmp_ic[0]
    for n in ("op", "on", "dp", "dn"):
        assert f"v(xtop.xcmp.{n})=0.7" in cmp_ic[0]
    # run settle's deck has no top and no comparator
    assert not any("xcmp" in ln for ln in loop.start_lines(c, 0.27, rings=False))


# ---------------------------------------------------------------- a drawn die (HUTIL_DIE_SEED)
# cp_seeds.line_draw(3, cell, instance): the draws cp seeds gives die 3
KNOWN_S3_CP_NUP_M1 = 0.00022747101346287988
KNOWN_S3_PFD_NPUC = 0.029799957449940375
CELL_FILES = ["hutil_bias", "hutil_pfd", "hutil_cp", "hutil_lpf", "hutil_cmp"]


def cells_netlist(tmp_path):
    net = tmp_path / "cells.spice"
    net.write_text("\n".join(open(os.path.join(hb.ROOT, "spice", f"{c}.sp")).read()
                             for c in CELL_FILES))
    return net


def line_of(text, cell, instance):
    body = loop.cp_seeds.subckt(text, cell)
    return next(ln for ln in body.splitlines() if ln.split()[:1] == [instance])


def test_die_seed_reads_the_variable_and_fails_on_a_garbled_one(monkeypatch):
    monkeypatch.delenv(loop.DIE_ENV, raising=False)
    assert loop.die_seed() is None
    monkeypatch.setenv(loop.DIE_ENV, "3")
    assert loop.die_seed() == 3
    monkeypatch.setenv(loop.DIE_ENV, "12")
    assert loop.die_seed() == 12
    for bad in ("", "0", "-1", "1.5", "3x", "three", "3 4", "03"):
        monkeypatch.setenv(loop.DIE_ENV, bad)
        with pytest.raises(hb.BenchError):
            loop.die_seed()


def test_die_netlist_carries_cp_seeds_draws_of_that_seed(tmp_path, monkeypatch):
    net = cells_netlist(tmp_path)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(net))
    path = loop.die_netlist(3, str(tmp_path))
    assert path != str(net)
    text = open(path).read()
    cp = line_of(text, "hutil_cp", "Nup_m1")
    assert f"delvtrand={KNOWN_S3_CP_NUP_M1:.5f}" in cp
    assert cp.split("$")[0].rstrip().endswith("delvtrand=0.00023")
    assert f"delvtrand={KNOWN_S3_PFD_NPUC:.5f}" in line_of(text, "hutil_pfd", "Npuc")
    # every transistor line of the three cells drawn, each as cp seeds draws it; the filter not
    for cell in loop.DIE_CELLS:
        lines = [ln for ln in loop.cp_seeds.subckt(text, cell).splitlines()
                 if loop.cp_seeds.TRANSISTOR.match(ln)]
        assert lines and all(
            f"delvtrand={loop.cp_seeds.line_draw(3, cell, ln.split()[0]):.5f}" in ln for ln in lines)
    assert "delvtrand" not in loop.cp_seeds.subckt(text, "hutil_lpf")
    # another seed is another die
    other = open(loop.die_netlist(4, str(tmp_path))).read()
    assert line_of(other, "hutil_cp", "Nup_m1") != cp


def test_nominal_run_includes_the_cells_undrawn(tmp_path, monkeypatch):
    net = cells_netlist(tmp_path)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(net))
    monkeypatch.setenv("SIGNOFF_HEADER", str(net))
    monkeypatch.delenv(loop.DIE_ENV, raising=False)
    path = loop.die_netlist(loop.die_seed(), str(tmp_path))
    assert path == str(net) and "delvtrand" not in open(path).read()
    assert hb.includes() == f".include {net}\n.include {net}\n"
    drawn = loop.die_netlist(3, str(tmp_path))
    assert hb.includes(drawn).endswith(f".include {drawn}\n")


def test_die_icp_is_the_dies_mean_current_under_the_trim_law():
    die = {"seed": 2, "up": 84e-6, "dn": 76e-6}
    assert loop.die_icp(die, 4) == pytest.approx(80e-6)
    assert loop.die_icp(die, 7) == pytest.approx(80e-6 * 12 / 9)
    assert loop.die_icp(die, 0) == pytest.approx(80e-6 * 5 / 9)
    with pytest.raises(hb.BenchError):
        loop.die_icp({"seed": 2, "up": 84e-6, "dn": -1e-6}, 4)


RAW = """Title: test
Plotname: Transient Analysis
Flags: real
No. Variables: 5
No. Points: 2
Variables:
	0	time	time
	1	v(xtop.cpout)	voltage
	2	xtop.xvco.n1	voltage
	3	v(n.xtop.xcp.nm1#t)	voltage
	4	i(vip)	current
Values:
 0	0.000000000000000e+00
	3.500000000000000e-01
	1.250000000000000e-01
	2.000000000000000e-01
	-5.000000000000000e-04

 1	1.000000000000000e-16
	3.600000000000000e-01
	1.300000000000000e-01
	2.000000000000000e-01
	-5.000000000000000e-04
"""


def test_raw_nodesets_take_the_first_point_node_voltages_only(tmp_path):
    raw = tmp_path / "op.raw"
    raw.write_text(RAW)
    assert loop.raw_nodesets(str(raw)) == [".nodeset v(xtop.cpout)=0.35",
                                           ".nodeset v(xtop.xvco.n1)=0.125"]
    assert loop.raw_nodesets(str(raw), {"xtop.cpout"}) == [".nodeset v(xtop.xvco.n1)=0.125"]
    for bad in (RAW.replace("Values:", "Valuez:"), RAW.replace(" 0\t0.000", " 1\t0.000"),
                RAW.replace("\t1.250000000000000e-01\n", "\tnan\n", 1),
                RAW.split("Values:")[0] + "Values:\n 0\t0.0\n\t0.35\n"):
        raw.write_text(bad)
        with pytest.raises(hb.BenchError):
            loop.raw_nodesets(str(raw))
    with pytest.raises(hb.BenchError):
        loop.raw_nodesets(str(tmp_path / "missing.raw"))


def test_from_nominal_op_starts_the_die_deck_at_the_nominal_nodes(tmp_path, monkeypatch):
    ran = []

    def fake_run(deck, name, folder=None):
        ran.append(deck)
        (tmp_path / f"{name}.raw").write_text(RAW)
        return "HUTIL_END\n"
    monkeypatch.setattr(loop.hb, "run", fake_run)
    body = [".ic v(xtop.cpout)=0.3000", ".options method=trap noopiter rshunt=1e10", ".control",
            "tran 1p 10n 0 2e-12", "wrdata tr.dat v(ref)", "echo HUTIL_END", ".endc", ".end"]
    nominal = "\n".join(["* nominal", ".include cells.spice"] + body) + "\n"
    die = "\n".join(["* die", ".include cells_s4.spice"] + body) + "\n"
    out = loop.from_nominal_op(die, nominal, "tr_op", str(tmp_path))
    # the nominal deck ran to its first time point and wrote its raw file, nothing else
    assert len(ran) == 1 and "cells.spice" in ran[0] and "wrdata" not in ran[0]
    assert "tran 1p 1p" in ran[0] and "write tr_op.raw" in ran[0]
    # the die's deck: its own cells, the nodes as nodesets before .control, cpout left to .ic
    assert "cells_s4.spice" in out and "noopiter" not in out
    assert ".nodeset v(xtop.xvco.n1)=0.125\n.control" in out
    assert ".nodeset v(xtop.cpout)" not in out and ".ic v(xtop.cpout)=0.3000" in out
    assert "tran 1p 10n 0 2e-12" in out
    with pytest.raises(hb.BenchError):
        loop.from_nominal_op(die, nominal.replace(".control", ".kontrol"), "tr_op", str(tmp_path))
