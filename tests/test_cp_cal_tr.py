"""Tests of the pump's calibration deck with the logic in the loop: its wiring and its reading of
the logic's outputs."""
import os
import re
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import cp_cal_tr as ct  # noqa: E402

T = ct.T_REF


def cells_text():
    return "\n".join(open(os.path.join(ROOT, "spice", f"{c}.sp")).read() for c in ct.CELLS)


def filled(tmp_path, monkeypatch, seed=None):
    h = tmp_path / "header.spice"
    h.write_text("* tt\n.temp 25\n.param vdd=0.7\n")
    n = tmp_path / "cells.spice"
    n.write_text(cells_text())
    monkeypatch.setenv("SIGNOFF_HEADER", str(h))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(n))
    c = {"name": "tt", "vdd": 0.7}
    return ct.deck(c, n.read_text(), seed)


# ---------------------------------------------------------------- wiring
def test_the_deck_wires_cref_to_inp_and_csense_to_inn(tmp_path, monkeypatch):
    d = filled(tmp_path, monkeypatch)
    pin = ct.wiring(d, cells_text())
    assert (pin["inp"], pin["inn"], pin["clk"], pin["out"]) == ("cref", "csense", "calclk", "icmp")
    assert not re.search(r"@[A-Z0-9_]+@", d)
    assert "sim_args=[\"cpcal_cosim.vvp\"]" in d and "set xtrtol=7" in d


def swap(text, line_start, a, b):
    out = []
    for ln in text.split("\n"):
        if ln.startswith(line_start):
            ln = re.sub(rf"\b{a}\b", "@@", ln)
            ln = re.sub(rf"\b{b}\b", a, ln)
            ln = ln.replace("@@", b)
        out.append(ln)
    return "\n".join(out)


def test_a_swapped_comparator_or_pump_fails(tmp_path, monkeypatch):
    d = filled(tmp_path, monkeypatch)
    for bad in (swap(d, "Xcmp ", "cref", "csense"),          # the opposite search
                swap(d, "+ vbn vbp vmid", "csense", "cref"),    # the pump's two sense pins
                swap(d, "Xcmp ", "calclk", "icmp")):
        assert bad != d
        with pytest.raises(ct.CalTrError):
            ct.wiring(bad, cells_text())
    with pytest.raises(ct.CalTrError):
        ct.wiring(d.replace("Xcmp ", "Xcmq "), cells_text())   # no comparator


def test_the_template_itself_wires_cref_to_inp():
    t = open(ct.DECK).read()
    m = re.search(r"^Xcmp (.*)$", t, re.M)
    assert m.group(1).split()[:5] == ["vdd_ip", "0", "calclk", "cref", "csense"]
    ports = ct.cp_seeds.ports(cells_text(), "hutil_cmp")
    assert ports[:5] == ["vdd", "vss", "clk", "inp", "inn"]


def test_a_drawn_die_draws_all_three_blocks_with_one_seed(tmp_path, monkeypatch):
    d = filled(tmp_path, monkeypatch, seed=1)
    for cell in ct.CELLS:
        assert re.search(rf"^\.subckt {cell}_s1 ", d, re.M)
    for inst, cell in (("Xbias", "hutil_bias_s1"), ("Xcmp", "hutil_cmp_s1")):
        assert ct.instance(d, inst)[1] == cell
    assert ct.instance(d, "Xcp")[1] == "hutil_cp_s1"
    assert "delvtrand" in d


def test_steps_and_times():
    assert ct.stop_time(6) == pytest.approx(ct.REF_TD + (3 + 216 + 2.5) * T)
    assert ct.stop_time(7) - ct.stop_time(6) == pytest.approx(36 * T)
    assert ct.falling(0) == pytest.approx(ct.REF_TD + 0.01e-9 + T / 2)
    with pytest.raises(ct.CalTrError):
        ct.deck({"name": "tt", "vdd": 0.7}, "", None, steps=5)


# ---------------------------------------------------------------- the logic's outputs
def vcd(code_path, final, fail=0, busy_falls=True, garble=False, unknown_end=False):
    """A log as the deck writes it: REF's clock (lclkn falling at each rising edge), busy and
    cal_en from edge 3, one step of 36 REF cycles a trial code (cal_clk high at 32..34 in each),
    busy falling after the last; icp_cal's bits set at reset logged complemented (ct.ICP)."""
    names = ["lclkn", "lbusy", "lfail", "lcal_clk", "lcal_en"] + ct.ICP
    ids = {n: chr(33 + k) for k, n in enumerate(names)}
    ev = []                                   # (ps, name, value)
    edge = lambda k: int(round((ct.REF_TD + k * T) * 1e12)) + 28       # noqa: E731
    last = 3 + 36 * len(code_path) + 3
    for k in range(last):
        ev += [(edge(k), "lclkn", "0"), (edge(k) + 2000, "lclkn", "1")]
    d = 80
    ev += [(0, n, "0") for n in names if n != "lclkn"] + [(0, "lclkn", "1")]

    def put(t, c):
        for b in range(6):
            v = ((c >> b) & 1) ^ ((ct.RESET_CODE >> b) & 1)
            ev.append((t, ct.ICP[b], str(v)))
    put(d, ct.RESET_CODE)
    ev += [(edge(3) + d, "lbusy", "1"), (edge(3) + d, "lcal_en", "1")]
    for j, c in enumerate(code_path):
        e0 = 3 + 36 * j
        put(edge(e0) + d, c)
        ev += [(edge(e0 + 32) + d, "lcal_clk", "1"), (edge(e0 + 34) + d, "lcal_clk", "0")]
    e_end = 3 + 36 * len(code_path)
    if busy_falls:
        ev += [(edge(e_end) + d, "lbusy", "0"), (edge(e_end) + d, "lcal_en", "0")]
        put(edge(e_end) + d + 1, final)
        ev.append((edge(e_end) + d, "lfail", str(fail)))
    if unknown_end:
        ev.append((edge(e_end) + d + 5, ct.ICP[1], "x"))
    text = "$timescale 1 ps $end\n" + "".join(f"$var wire 1 {ids[n]} {n} $end\n" for n in names)
    text += "$enddefinitions $end\n"
    for t in sorted(set(x[0] for x in ev)):
        text += f"#{t}\n" + "".join(f"{v}{ids[n]}\n" for tt, n, v in ev if tt == t)
    if garble:
        text += "#99999999\n?!\n"
    return text, ct.REF_TD + (last + 0.5) * T


def test_the_logic_result_is_read_from_its_outputs(tmp_path):
    path = [32, 16, 24, 20, 22, 23]
    text, t_end = vcd(path, 23)
    f = tmp_path / "cal_tr.vcd"
    f.write_text(text)
    r = ct.logic_result(str(f), t_end)
    assert r["ended"] and r["code"] == 23 and r["fail"] == 0
    assert r["trials"] == path and r["steps"] == 6
    assert r["cycles"] == 216
    # bit 5 read back through its complement: a code of 48 (110000), then 63 and fail
    text, t_end = vcd([32, 48, 56, 60, 62, 63], 63, fail=1)
    f.write_text(text)
    r = ct.logic_result(str(f), t_end)
    assert (r["code"], r["fail"], r["trials"][1]) == (63, 1, 48)


def test_a_search_that_did_not_end_is_not_a_result(tmp_path):
    text, t_end = vcd([32, 16, 24], 0, busy_falls=False)
    f = tmp_path / "cal_tr.vcd"
    f.write_text(text)
    assert ct.logic_result(str(f), t_end) == {"ended": False}


def test_a_missing_garbled_or_unknown_log_fails(tmp_path):
    with pytest.raises(ct.CalTrError):
        ct.logic_result(str(tmp_path / "none.vcd"), 1e-6)
    f = tmp_path / "cal_tr.vcd"
    text, t_end = vcd([32, 16, 24, 20, 22, 23], 23, garble=True)
    f.write_text(text)
    with pytest.raises(ct.CalTrError):
        ct.logic_result(str(f), t_end)
    text, t_end = vcd([32, 16, 24, 20, 22, 23], 23, unknown_end=True)
    f.write_text(text)
    with pytest.raises(ct.CalTrError):
        ct.logic_result(str(f), t_end)
    text, t_end = vcd([32, 16, 24, 20, 22, 23], 23)
    f.write_text(text.replace("$var wire 1 \" lbusy $end\n", ""))
    with pytest.raises(ct.CalTrError):
        ct.logic_result(str(f), t_end)


def test_the_rule_on_the_logic_path():
    # margins > 0 (too large) from code 24 up along the path 32, 16, 24, 20, 22, 23
    path = [32, 16, 24, 20, 22, 23]
    m = [0.05, -0.04, 0.001, -0.02, -0.01, -0.002]
    assert ct.rule_code(m, path) == 23
    assert ct.rule_code([-x for x in m], path) is None         # the other path: not on record
    assert ct.rule_code([-0.05, -0.04, 0.001, -0.02, -0.01, -0.002], path) is None


def test_each_decision_reads_the_margin_before_the_clock_and_icmp_held(tmp_path):
    # two comparator clocks at 10 and 30 ns; cref 0.35 V, csense 0.352 V (margin -2 mV) before
    # the first, 0.345 V (+5 mV) before the second; icmp 0 after the first, 1 after the second;
    # csense kicked by 3 mV for 0.5 ns after the first clock
    t = np.arange(0, 40e-9 + 1e-12, 10e-12)
    cs = np.where(t < 20e-9, 0.352, 0.345) + np.where((t > 10e-9) & (t < 10.5e-9), 0.003, 0.0)
    cr = np.full_like(t, 0.35)
    ck = np.where(((t > 10e-9) & (t < 18e-9)) | ((t > 30e-9) & (t < 38e-9)), 0.7, 0.0)
    ic = np.where(t > 30.2e-9, 0.7, 0.0)
    a = np.column_stack([t, cs, t, cr, t, ck, t, ic])
    np.savetxt(tmp_path / "cal_tr.dat", a)
    (tmp_path / "cal_tr.sp").write_text("* d\n.control\ntran 1p 40e-9 0 1e-10\n"
                                        "wrdata cal_tr.dat v(csense) v(cref) v(calclk) v(icmp)\n")
    d = ct.decisions(str(tmp_path / "cal_tr.dat"), [10e-9, 30e-9], 0.7)
    assert [x["icmp"] for x in d] == [0, 1]
    assert d[0]["margin"] == pytest.approx(-2e-3, abs=1e-6)
    assert d[1]["margin"] == pytest.approx(5e-3, abs=1e-6)
    assert d[0]["kick_cs"] == pytest.approx(3e-3, abs=1e-6) and d[0]["kick_cr"] == 0
    with pytest.raises(ct.CalTrError):                        # three clocks asked, two seen
        ct.decisions(str(tmp_path / "cal_tr.dat"), [10e-9, 30e-9, 35e-9], 0.7)
    a[:, 7] = np.where(t > 30.2e-9, 0.35, 0.0)                 # icmp between the rails
    np.savetxt(tmp_path / "cal_tr.dat", a)
    with pytest.raises(ct.CalTrError):
        ct.decisions(str(tmp_path / "cal_tr.dat"), [10e-9, 30e-9], 0.7)
    np.savetxt(tmp_path / "cal_tr.dat", a[: a.shape[0] // 2])   # cut short
    with pytest.raises(ct.hb.BenchError):
        ct.decisions(str(tmp_path / "cal_tr.dat"), [10e-9, 30e-9], 0.7)


def test_the_make_table_reads_figures_and_fails_on_garbled_lines():
    assert ct.figures("cal_code = 12\n# step 1: code 32\n\nicp_r1_pct = -1.5\n") == \
        {"cal_code": 12.0, "icp_r1_pct": -1.5}
    with pytest.raises(ct.CalTrError):
        ct.figures("cal_code = 12\nbench error: stopped\n")


def test_the_reset_code_is_the_logic_s_and_the_deck_logs_it_complemented():
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    ctrl = open(os.path.join(root, "rtl", "hutil_ctrl.sv")).read()
    wrap = open(os.path.join(root, "tb", "hutil_cpcal_cosim.sv")).read()
    m = re.search(r"PUMP_NOMINAL\s*=\s*6'd(\d+)", ctrl)
    w = re.search(r"NOMINAL\s*=\s*6'd(\d+)", wrap)
    assert m and w and int(m.group(1)) == int(w.group(1)) == ct.RESET_CODE
    deck = open(os.path.join(root, "benches", "cp_cal_tr.sp")).read()
    outs = re.search(r"^\+ \[lbusy lfail lcal_clk lcal_en (.*?)\] cpcal_cosim", deck, re.M)
    assert outs and outs.group(1).split() == ct.ICP[::-1]
    dac = re.search(r"^alink_dac \[(.*?)\]", deck, re.M).group(1).split()[:6]
    for b, name in enumerate(dac):
        complemented = (ct.RESET_CODE >> b) & 1
        assert name == (ct.ICP[b] if complemented else "~" + ct.ICP[b])
