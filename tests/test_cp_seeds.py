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


def test_worst_by_seed_looks_inside_the_window_only():
    vdd = 0.7
    v = np.arange(0.1, 0.6 + 1e-9, 0.025)
    up = np.full((2, v.size), 80e-6)
    dn = np.full((2, v.size), 80e-6)
    up[0, v < 0.14] = 40e-6                      # outside the window: not counted
    up[0, np.isclose(v, 0.15)] = 82.4e-6         # +3 % at the low end
    dn[1, np.isclose(v, 0.55)] = 84e-6           # DN 5 % high at the top end
    got = cs.cp_worst_by_seed(v, up, dn, vdd)
    assert got[0] == pytest.approx(200 * 2.4 / 162.4, rel=1e-6)
    assert got[1] == pytest.approx(-200 * 4 / 164, rel=1e-6)


def test_currents_read_the_ammeters_sign_and_fail_on_a_bad_file(tmp_path):
    seeds = (1, 2)
    v = np.array([0.15, 0.3, 0.45])
    cols = []
    for s in seeds:                              # wrdata's pairs; UP reads negative, DN positive
        for i in (-80e-6 * s, 79e-6 * s):
            cols += [v, np.full(v.size, i)]
    good = tmp_path / "cp.dat"
    np.savetxt(good, np.column_stack(cols))
    vv, up, dn = cs.cp_currents(str(good), seeds)
    assert np.allclose(vv, v)
    assert np.allclose(up[1], 160e-6) and np.allclose(dn[0], 79e-6)
    with pytest.raises(cs.SeedError):
        cs.cp_currents(str(tmp_path / "none.dat"), seeds)
    short = tmp_path / "short.dat"
    np.savetxt(short, np.loadtxt(good)[:, :7])
    with pytest.raises(cs.SeedError):
        cs.cp_currents(str(short), seeds)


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
