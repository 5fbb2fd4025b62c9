"""Tests of the charge pump's and PFD's mismatch measures and of the seeds' draws."""
import os
import re
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import cp_seeds as cs  # noqa: E402

# line_draw(1, "hutil_cp", "Nup_m"): sha256 of "1/hutil_cp/nup_m", its first four words seeding
# numpy's MT19937, one normal draw at 25 mV
KNOWN_NUP_M_SEED1 = 0.004105464977926616

CELLS = """* two cells
.subckt hutil_cp vdd vss up upb dn dnb hold out
Na x up vss vss nmos_lvt l=20n nfin=4 asej=1e-15 adej=1e-15 psej=1e-7 pdej=1e-7   $ a comment
Nb x up vdd vdd pmos_lvt l=20n nfin=2 asej=1e-15 adej=1e-15 psej=1e-7 pdej=1e-7
Nc out dn vss vss nmos_slvt l=20n nfin=3 asej=1e-15 adej=1e-15 psej=1e-7 pdej=1e-7
rx x out {rscale*1k}
.ends hutil_cp
.subckt hutil_pfd vdd vss a y
Nd y a vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1e-7 pdej=1e-7
.ends hutil_pfd
"""


# ---------------------------------------------------------------- mismatch
def test_mismatch_is_the_difference_over_the_mean():
    assert cs.mismatch_pct([100e-6], [97e-6])[0] == pytest.approx(3.0457, abs=1e-3)
    assert cs.mismatch_pct([97e-6], [100e-6])[0] == pytest.approx(-3.0457, abs=1e-3)
    assert cs.mismatch_pct([80e-6, 60e-6], [80e-6, 40e-6]) == pytest.approx([0.0, 40.0])


def test_mismatch_fails_on_missing_or_garbled_currents():
    for up, dn in (([], []), ([1e-6, 2e-6], [1e-6]), ([np.nan], [1e-6]), ([1e-6], [0.0]),
                   ([-1e-6], [1e-6])):
        with pytest.raises(cs.SeedError):
            cs.mismatch_pct(up, dn)


def test_worst_picks_the_largest_magnitude_in_either_order():
    assert cs.worst([1.0, -5.0, 3.0]) == (1, -5.0)
    assert cs.worst([-5.0, 1.0, 3.0]) == (0, -5.0)
    assert cs.worst([3.0, 4.0]) == (1, 4.0)
    assert cs.worst([4.0, 3.0]) == (0, 4.0)
    for bad in ([], [np.nan, 1.0], [[1.0, 2.0]]):
        with pytest.raises(cs.SeedError):
            cs.worst(bad)


# ---------------------------------------------------------------- calibration
def line_margins(cross, slope=6.3e-3, bits=6):
    """A die's comparator margin by code, cref - csense: csense falls slope a code (DN rises)
    and meets cref = 0.35 V at code cross (fractional)."""
    codes = np.arange(1 << bits)
    csense = 0.35 + slope * (cross - codes)
    return 0.35 - csense


def reader(margins, log=None):
    def measure_codes(codes):
        if log is not None:
            log.append(list(codes))
        return [margins[k] for k in codes]
    return measure_codes


def test_sar_keeps_a_bit_when_the_current_is_not_too_large():
    # too large from code 24 up: the search tries 32 (no), 16 (keep), 24 (no), 20, 22, 23
    tried = []

    def too_large(k):
        tried.append(k)
        return k >= 24
    assert cs.sar(too_large) == (23, False)
    assert tried[:6] == [32, 16, 24, 20, 22, 23]
    assert cs.sar_path(lambda k: k >= 24) == [32, 16, 24, 20, 22, 23]
    assert cs.sar(lambda k: k >= 1) == (0, False)              # 0 is not too large: no saturation
    assert cs.sar(lambda k: k >= 63) == (62, False)
    with pytest.raises(cs.SeedError):
        cs.sar(lambda k: 1)                                    # a decision that is not a bool


def test_a_die_beyond_reach_saturates_and_is_flagged():
    assert cs.sar(lambda k: True) == (0, True)                 # too large even at code 0
    assert cs.sar(lambda k: False) == (63, True)               # still too small at the top
    code, sat, _ = cs.calibrate_die(reader(line_margins(-5.0)))
    assert (code, sat) == (0, True)
    code, sat, _ = cs.calibrate_die(reader(line_margins(70.0)))
    assert (code, sat) == (63, True)


def test_calibration_finds_the_crossing_of_a_monotone_curve():
    for cross, want in ((23.4, 23), (40.9, 40), (0.5, 0), (62.2, 62), (31.99, 31), (32.01, 32)):
        log = []
        code, sat, known = cs.calibrate_die(reader(line_margins(cross), log))
        assert (code, sat) == (want, False), cross
        assert log[0] == [0, 31, 63] and len(log) <= 2         # a straight line: one more run
    # the top out of headroom: csense stops falling there, the line through 0 and 31 still holds
    m = line_margins(23.4)
    m[48:] = m[48]
    assert cs.calibrate_die(reader(m))[:2] == (23, False)
    # a bent curve: the prediction misses, the decisions read again where it did
    m = line_margins(23.4)
    m[:20] -= 0.05                                             # low codes read much lower current
    code, sat, known = cs.calibrate_die(reader(m))
    assert (code, sat) == (23, False)
    assert cs.sar(lambda k: bool(m[k] > 0)) == (23, False)


def test_calibration_sign_and_scale_are_not_swapped_or_doubled():
    m = line_margins(23.4)
    # the margin's sign swapped (csense - cref) lands elsewhere
    assert cs.calibrate_die(reader(-m))[0] != 23
    # csense's slope doubled moves nothing but the crossing, which is what the code follows
    assert cs.calibrate_die(reader(line_margins(23.4, slope=12.6e-3)))[0] == 23
    assert cs.calibrate_die(reader(line_margins(46.8)))[0] == 46


def test_calibration_fails_on_garbled_reads():
    m = line_margins(23.4)
    with pytest.raises(cs.SeedError):
        cs.calibrate_die(lambda codes: [m[k] for k in codes][:-1])       # one short
    with pytest.raises(cs.SeedError):
        cs.calibrate_die(lambda codes: [np.nan for k in codes])
    with pytest.raises(cs.SeedError):
        cs.cal_bits(64)
    with pytest.raises(cs.SeedError):
        cs.cal_bits(-1)
    assert cs.cal_bits(37) == {"cal0": 1, "cal1": 0, "cal2": 1, "cal3": 0, "cal4": 0, "cal5": 1}


def test_cal_reads_take_the_end_of_each_dwell(tmp_path):
    dwell = cs.CAL_DWELL
    t = np.arange(0, 3 * dwell + 1e-15, 10e-12)
    k = np.clip(((t - 20e-12) / dwell).astype(int), 0, 2)      # each change just after its dwell
    csense = np.array([0.50, 0.30, 0.40])[k] + 0.05 * np.exp(-(t - k * dwell) / 1e-9)
    cref = np.full_like(t, 0.35)
    path = tmp_path / "cal.dat"
    np.savetxt(path, np.column_stack([t, csense, t, cref]))
    (tmp_path / "cal.sp").write_text(f"tran 1p {3 * dwell:.4e} 0 50p\nwrdata cal.dat v(csense) v(cref)\n")
    got_cs, got_cr = cs.cal_reads(str(path), 3)
    assert got_cs == pytest.approx([0.50, 0.30, 0.40], abs=1e-4)
    assert got_cr == pytest.approx([0.35] * 3)
    with pytest.raises(cs.SeedError):
        cs.cal_reads(str(tmp_path / "none.dat"), 3)
    np.savetxt(path, np.column_stack([t, csense]))
    with pytest.raises(cs.SeedError):
        cs.cal_reads(str(path), 3)


def test_mismatch_deck_currents_read_the_ammeters_sign(tmp_path):
    t = np.arange(0, cs.MM_T_READ[1] + 1e-15, 5e-12)
    on = t > cs.MM_T_ON
    ia = np.where(on, 79e-6 - 81e-6, 0.0)          # copy a: DN - UP with UP pushed in (negative)
    ib = np.where(on, 79e-6, 0.0)                  # copy b: DN drawn out of out (positive)
    path = tmp_path / "mm.dat"
    np.savetxt(path, np.column_stack([t, ia, t, ib]))
    (tmp_path / "mm.sp").write_text(f"tran 1p {cs.MM_T_READ[1]:.4e} 0 5p\nwrdata mm.dat i(vm_a) i(vm_b)\n")
    up, dn = cs.mm_currents(str(path))
    assert up == pytest.approx(81e-6) and dn == pytest.approx(79e-6)
    assert cs.mismatch_pct([up], [dn])[0] == pytest.approx(200 * 2 / 160)


def test_icp_r1_against_nominal():
    assert cs.icp_r1_pct(80e-6, 80e-6, 1.0) == pytest.approx(0.0)
    assert cs.icp_r1_pct(72e-6, 68e-6, 1.0) == pytest.approx(-12.5)
    assert cs.icp_r1_pct(80e-6, 80e-6, 1.2) == pytest.approx(20.0)   # R1 scales with rscale
    assert cs.icp_r1_pct(40e-6, 40e-6, 1.0) == pytest.approx(-50.0)
    with pytest.raises(cs.SeedError):
        cs.icp_r1_pct(-80e-6, 80e-6, 1.0)


def test_emit_prints_each_die_and_the_worst_in_either_order(capsys):
    def die(seed, mm, icp, code, sat=False):
        return {"seed": seed, "mismatch": mm, "icp_r1": icp, "code": code, "saturated": sat,
                "up": 80e-6, "dn": 80e-6, "cmp_offset": -1e-3 * seed}
    pfd = np.array([[40e-12, 1e-12]] * 8)
    for order in (1, -1):
        dies = [die(s, 0.1 * s * order, -1.0 - 0.5 * s, 20 + s, s == 5) for s in cs.SEEDS]
        cs.emit({"cp": dies[::order], "pfd": pfd})
        out = capsys.readouterr().out
        assert "cp_mismatch_pct_worst = 0.8" in out
        assert "cp_icp_r1_pct_worst = -5" in out
        assert "cp_cal_saturated = 1" in out
        assert "cp_cmp_offset_mv = -3" in out


def test_comparator_margin_takes_its_offset_with_the_right_sign():
    # csense 10 mV below cref: too large for a comparator switching at +5 mV, not at +15 mV,
    # and too large at -5 mV by 15 mV
    m = cs.cmp_margins([0.340, 0.340, 0.340], [0.350, 0.350, 0.350], 0.0)
    assert m == pytest.approx([0.010] * 3)
    assert cs.cmp_margins([0.340], [0.350], 5e-3)[0] == pytest.approx(5e-3)
    assert cs.cmp_margins([0.340], [0.350], 15e-3)[0] == pytest.approx(-5e-3)
    assert cs.cmp_margins([0.340], [0.350], -5e-3)[0] == pytest.approx(15e-3)
    # csense above cref: not too large
    assert cs.cmp_margins([0.360], [0.350], 0.0)[0] < 0


def test_comparator_margin_fails_on_missing_or_garbled_reads():
    for a, b, off in (([], [], 0.0), ([0.3], [0.3, 0.3], 0.0), ([np.nan], [0.3], 0.0),
                      ([0.3], [0.3], np.nan)):
        with pytest.raises(cs.SeedError):
            cs.cmp_margins(a, b, off)


# ---------------------------------------------------------------- reset pulse
def pulses(t, starts, width, vdd, edge=5e-12):
    v = np.zeros_like(t)
    for a in starts:
        v = np.maximum(v, np.clip(np.minimum(t - a, a + width - t + edge) / edge, 0, 1) * vdd)
    return v


def test_pulse_widths_of_known_pulses():
    vdd, t0, period = 0.7, 1e-9, 2e-9
    t = np.arange(0, 4.5e-9, 1e-12)
    up = pulses(t, [t0, t0 + period], 40e-12, vdd)
    dn = pulses(t, [t0 + 2e-12, t0 + period + 2e-12], 35e-12, vdd)
    u, d = cs.pulse_widths(t, up, dn, vdd, t0, period, 2)
    assert u == pytest.approx([40e-12, 40e-12], abs=0.2e-12)
    assert d == pytest.approx([35e-12, 35e-12], abs=0.2e-12)


def test_pulse_widths_fail_on_a_missing_or_doubled_pulse():
    vdd, t0, period = 0.7, 1e-9, 2e-9
    t = np.arange(0, 4.5e-9, 1e-12)
    up = pulses(t, [t0, t0 + period], 40e-12, vdd)
    with pytest.raises(cs.SeedError):
        cs.pulse_widths(t, up, pulses(t, [t0], 40e-12, vdd), vdd, t0, period, 2)
    with pytest.raises(cs.SeedError):
        cs.pulse_widths(t, up, pulses(t, [t0, t0 + 0.2e-9, t0 + period], 40e-12, vdd), vdd,
                        t0, period, 2)


# ---------------------------------------------------------------- draws
def draws(text):
    return [float(x) for x in __import__("re").findall(r"delvtrand=(\S+)", text)]


def test_draws_are_fixed_by_seed_and_block_and_land_on_every_transistor(tmp_path):
    a, name = cs.drawn_copy(CELLS, "hutil_cp", 3)
    b, _ = cs.drawn_copy(CELLS, "hutil_cp", 3)
    c, _ = cs.drawn_copy(CELLS, "hutil_cp", 4)
    assert name == "hutil_cp_s3"
    assert a.startswith(".subckt hutil_cp_s3 ") and a.rstrip().endswith(".ends hutil_cp_s3")
    assert len(draws(a)) == 3 and draws(a) == draws(b) and draws(a) != draws(c)
    assert "$ a comment" in a and "rx x out" in a
    # the netlist copy carries the same draws on the cell, and none elsewhere unless asked
    src, dst = tmp_path / "cells.spice", tmp_path / "drawn.spice"
    src.write_text(CELLS)
    cs.drawn_netlist(str(src), str(dst), 3, ["hutil_cp"])
    out = dst.read_text()
    assert draws(cs.subckt(out, "hutil_cp")) == draws(a)
    assert draws(cs.subckt(out, "hutil_pfd")) == []
    cs.drawn_netlist(str(src), str(dst), 3, ["hutil_cp", "hutil_pfd"])
    assert draws(cs.subckt(dst.read_text(), "hutil_cp")) == draws(a)
    assert len(draws(cs.subckt(dst.read_text(), "hutil_pfd"))) == 1


def test_draws_have_the_stated_sigma():
    body = ".subckt hutil_cp a\n" + "".join(
        f"N{k} a a a a nmos_lvt l=20n nfin=1\n" for k in range(4000)) + ".ends hutil_cp\n"
    x = np.array(draws(cs.draw(body, "hutil_cp", 1)))
    assert np.std(x) == pytest.approx(cs.SIGMA, rel=0.05)
    assert abs(np.mean(x)) < 3 * cs.SIGMA / np.sqrt(x.size)


def test_a_line_keeps_its_draw_when_the_cell_is_edited_around_it():
    body = cs.subckt(CELLS, "hutil_cp")
    before = dict(zip(re.findall(r"^(N\S+)", body, re.M), draws(cs.draw(body, "hutil_cp", 5))))
    first, rest = body.split("\n", 1)
    edited = first + "\nNnew q a vss vss nmos_lvt l=20n nfin=2\n" + "\n".join(reversed(rest.split("\n")[:-1])) \
        + "\n" + rest.split("\n")[-1]
    after = dict(zip(re.findall(r"^(N\S+)", edited, re.M), draws(cs.draw(edited, "hutil_cp", 5))))
    assert set(after) == set(before) | {"Nnew"}
    assert all(after[k] == before[k] for k in before)
    # the same instance name in another cell, or another seed, is another draw
    assert cs.line_draw(5, "hutil_cp", "Nnew") != cs.line_draw(5, "hutil_pfd", "Nnew")
    assert cs.line_draw(5, "hutil_cp", "Nnew") != cs.line_draw(6, "hutil_cp", "Nnew")
    # a known answer: the rule's draw for one line, typed in once
    assert cs.line_draw(1, "hutil_cp", "Nup_m") == pytest.approx(KNOWN_NUP_M_SEED1, abs=1e-12)


def test_draws_refuse_an_unknown_cell_a_drawn_line_or_no_transistor():
    with pytest.raises(cs.SeedError):
        cs.drawn_copy(CELLS, "hutil_vco", 1)
    with pytest.raises(cs.SeedError):
        cs.draw(cs.subckt(CELLS, "hutil_cp").replace("nfin=4", "nfin=4 delvtrand=0.01"),
                "hutil_cp", 1)
    with pytest.raises(cs.SeedError):
        cs.draw(".subckt hutil_cp a\nr1 a 0 1k\n.ends hutil_cp", "hutil_cp", 1)
    with pytest.raises(cs.SeedError):
        cs.draw(".subckt hutil_cp a\nN1 a a a a nmos_lvt nfin=1\nn1 a a a a nmos_lvt nfin=1\n"
                ".ends hutil_cp", "hutil_cp", 1)


def test_pin_load_copies_the_gates_on_that_pin():
    assert sorted(cs.cp_input_load(CELLS, "up")) == [("nmos_lvt", 4), ("pmos_lvt", 2)]
    assert cs.cp_input_load(CELLS, "dn") == [("nmos_slvt", 3)]
    with pytest.raises(cs.SeedError):
        cs.cp_input_load(CELLS, "hold")


def test_nodesets_take_node_voltages_and_leave_currents(tmp_path):
    op = tmp_path / "x.op"
    op.write_text("vbn = 2.500000000000e-01\nxcp.dum = 3.879375149178e-01\n"
                  "vip#branch = -2.058e-04\ni(vm_a) = 1.0e-06\n")
    assert cs.nodeset_lines(str(op)) == [".nodeset v(vbn)=0.25", ".nodeset v(xcp.dum)=0.387938"]


def test_nodesets_fail_on_an_empty_or_garbled_operating_point(tmp_path):
    for text in ("", "vip#branch = 1e-3\n", "vbn is 0.25\n", "vbn = 0.25\nvbp = 0.4 V\n",
                 "vbn = 0.25\nvbp = x\n"):
        op = tmp_path / "x.op"
        op.write_text(text)
        with pytest.raises(cs.SeedError):
            cs.nodeset_lines(str(op))


def test_nodesets_go_before_the_control_block_and_need_one():
    deck = "* t\nr1 a 0 1k\n.control\ntran 1p 1n\n.endc\n.end\n"
    out = cs.with_nodesets(deck, [".nodeset v(a)=0.1"])
    assert out.index(".nodeset v(a)=0.1") < out.index(".control")
    assert out.count(".control") == 1
    with pytest.raises(cs.SeedError):
        cs.with_nodesets("* t\nr1 a 0 1k\n.end\n", [".nodeset v(a)=0.1"])


def test_a_stall_after_the_first_point_is_told_from_no_operating_point():
    mid = 'doAnalyses: TRAN:  Timestep too small; time = 5.0014e-08, timestep = 6.25e-23: trouble'
    first = 'doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node "vdd_ip"'
    assert cs.stalled_in_run(mid)
    assert not cs.stalled_in_run(first)
    assert not cs.stalled_in_run("Note: Transient op failed\n" + mid)
    assert not cs.stalled_in_run("HUTIL_END\n")


def test_tightened_replaces_the_method_and_needs_one():
    deck = "* t\n.options method=trap rshunt=1e10\n.control\n.endc\n"
    out = cs.tightened(deck)
    assert ".options method=gear reltol=1e-4 chgtol=1e-16 rshunt=1e10" in out
    assert "method=trap" not in out
    assert cs.tightened(deck.replace("trap", "gear")) == out
    with pytest.raises(cs.SeedError):
        cs.tightened("* t\n.options rshunt=1e10\n")


def test_an_operating_point_of_the_same_deck_runs_once_and_a_failed_one_fails(tmp_path,
                                                                              monkeypatch):
    runs = []

    def fake_run(deck, name, folder):
        runs.append(deck)
        if "broken" in deck:
            raise cs.hb.BenchError("ngspice exit 1")
        (tmp_path / f"{name}.op").write_text(f"vbn = {0.25 + 0.01 * len(runs)}\n")
    monkeypatch.setattr(cs.hb, "run", fake_run)
    monkeypatch.setattr(cs, "_OPS", {})
    deck = "* a\nr1 a 0 1k\n.control\ntran 1p 1n\n.endc\n.end\n"
    first = cs.op_nodesets(deck, "x_nominal_op", str(tmp_path))
    again = cs.op_nodesets(deck, "x_nominal_op", str(tmp_path / "other"))
    other = cs.op_nodesets(deck.replace("1k", "2k"), "x_nominal_op", str(tmp_path))
    assert len(runs) == 2 and "\nop\n" in runs[0] and "tran" not in runs[0]
    assert first == again == [".nodeset v(vbn)=0.26"]
    assert other == [".nodeset v(vbn)=0.27"]
    for _ in range(2):                  # the failure is told to every die that asks again
        with pytest.raises(cs.hb.BenchError):
            cs.op_nodesets(deck.replace("r1", "* broken\nr1"), "x_nominal_op", str(tmp_path))
    assert len(runs) == 3


def test_a_one_code_calibration_deck_starts_where_the_whole_deck_does(monkeypatch, tmp_path):
    # the nominal die's operating point for a die's deck comes from the deck of its first code
    # alone: every source holds the same level at time 0, only later points differ
    header, netlist = tmp_path / "h.spice", tmp_path / "n.spice"
    header.write_text("* h\n")
    netlist.write_text(".subckt hutil_cp " + " ".join(
        ["vdd", "vss", "vbn", "vbp", "vmid", "out", "csense", "cref", "calen", "up", "upb", "dn",
         "dnb", "hold", "fast", "trim0", "trim1", "trim2"] + [f"cal{k}" for k in range(6)])
        + "\n.ends hutil_cp\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setattr(cs.hb, "kit_cells", lambda names: "* kit\n")
    c = {"name": "tt"}
    text = netlist.read_text()
    whole = cs.cal_deck(c, text, None, [32, 16, 8, 12, 14, 13])
    one = cs.cal_deck(c, text, None, [32])

    def at_zero(deck):
        out = []
        for ln in deck.splitlines():
            m = re.match(r"^(vs_\w+ \S+ 0) pwl\((0 \{[^}]*\})", ln)
            if m:
                out.append(m.group(1) + " " + m.group(2))
            elif not ln.startswith(("*", "tran", "vs_")):
                out.append(ln)
        return out
    assert at_zero(whole) == at_zero(one)
    assert whole != one
