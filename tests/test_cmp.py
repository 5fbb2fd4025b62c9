"""Tests of bench cmp's decks and measurements: switching points, the worst die, decision times,
kickback and power, on synthetic records with known answers."""
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import cmp as cb  # noqa: E402
import hutil_bench as hb  # noqa: E402

VDD = 0.7


def sar(theta, steps=cb.STEPS):
    """The bench's servo around a comparator whose switching point is theta: (vd, decisions)."""
    vd, rec = 0.0, []
    for k in range(len(steps) + 1):
        d = 1 if vd > theta else 0
        rec.append((vd, d))
        if k < len(steps):
            vd += -steps[k] if d else steps[k]
    v, d = zip(*rec)
    return np.array(v), np.array(d)


# ---------------------------------------------------------------- switching point
@pytest.mark.parametrize("theta", [7.3e-3, -7.3e-3, 0.1e-3, -0.1e-3, 19.9e-3, -31.0e-3])
def test_the_search_brackets_a_known_switching_point_within_a_quarter_millivolt(theta):
    vd, d = sar(theta)
    x = cb.switching_point(vd, d)
    assert x == pytest.approx(theta, abs=0.25e-3 + 1e-12)


def test_a_factor_of_two_or_a_swapped_sign_is_caught():
    vd, d = sar(7.3e-3)
    x = cb.switching_point(vd, d)
    assert abs(x - 2 * 7.3e-3) > 5e-3 and abs(x + 7.3e-3) > 5e-3
    # out read with the wrong polarity: decisions contradict each other across the record
    with pytest.raises(cb.CmpError):
        cb.switching_point(vd, 1 - d)


def test_a_record_that_does_not_bracket_or_is_garbled_fails():
    vd, d = sar(40e-3)                        # beyond the search's reach: every decision 0
    with pytest.raises(cb.CmpError):
        cb.switching_point(vd, d)
    with pytest.raises(cb.CmpError):
        cb.switching_point(np.array([0.0, 1e-3, 2e-3]), np.array([0, 2, 1]))
    with pytest.raises(cb.CmpError):
        cb.switching_point(np.array([0.0, np.nan]), np.array([0, 1]))
    with pytest.raises(cb.CmpError):
        cb.switching_point(np.array([0.0, 1e-3]), np.array([0, 1, 1]))
    with pytest.raises(cb.CmpError):                         # bracketed 2 mV wide only
        cb.switching_point(np.array([0.0, 2e-3]), np.array([0, 1]))


def test_decisions_are_read_at_the_rails_only():
    assert list(cb.decisions([0.01, 0.69, 0.0], VDD)) == [0, 1, 0]
    with pytest.raises(cb.CmpError):
        cb.decisions([0.01, 0.35], VDD)
    with pytest.raises(cb.CmpError):
        cb.decisions([], VDD)


# ---------------------------------------------------------------- offset deck's waveforms
def offset_waves(thetas, dt=2e-12):
    """inp, inn and out of each die as the offset deck writes them, for dies whose switching
    points are thetas: inputs change at the servo's gate, out 100 ps after each clk edge."""
    t = np.arange(0, cb.offset_stop() + dt / 2, dt)
    edges = cb.clk_times(cb.T0, cb.PERIOD, cb.DECISIONS)
    gates = edges + cb.GATE_AT * cb.PERIOD
    w = []
    for th in thetas:
        vd, d = sar(th)
        k_in = np.clip(np.searchsorted(gates, t, side="right"), 0, vd.size - 1)
        k_out = np.searchsorted(edges + 100e-12, t, side="right") - 1
        out = np.where(k_out >= 0, VDD * d[np.clip(k_out, 0, None)], 0.0)
        w += [VDD / 2 + vd[k_in] / 2, VDD / 2 - vd[k_in] / 2, out]
    return t, w


def test_offsets_read_each_die_from_the_pins_with_its_sign():
    thetas = [4.1e-3, -8.6e-3, 0.0]
    t, w = offset_waves(thetas)
    x = cb.offsets(t, w, VDD, seeds=(1, 2, 3))
    assert x == pytest.approx(thetas, abs=0.25e-3 + 1e-12)


def test_offsets_fail_on_missing_waveforms_or_a_die_between_the_rails():
    t, w = offset_waves([4.1e-3, -8.6e-3])
    with pytest.raises(cb.CmpError):
        cb.offsets(t, w[:5], VDD, seeds=(1, 2))
    w[2] = np.full(t.size, VDD / 2)
    with pytest.raises(cb.CmpError):
        cb.offsets(t, w, VDD, seeds=(1, 2))
    with pytest.raises(cb.CmpError):                          # cut short
        cb.offsets(t[: t.size // 2], [x[: t.size // 2] for x in offset_waves([1e-3])[1]],
                   VDD, seeds=(1,))


def test_the_worst_die_is_the_largest_magnitude_in_either_order():
    a = {-40: [1e-3, -9e-3, 2e-3], 125: [3e-3, 0.5e-3, -1e-3]}
    assert cb.worst_die(a, seeds=(1, 2, 3)) == (pytest.approx(9e-3), 2, -40)
    b = {-40: [3e-3, 0.5e-3, -1e-3], 125: [1e-3, -9e-3, 2e-3]}
    assert cb.worst_die(b, seeds=(1, 2, 3)) == (pytest.approx(9e-3), 2, 125)
    c = {-40: [8e-3, 0.0, 0.0], 125: [0.0, 0.0, -6e-3]}
    assert cb.worst_die(c, seeds=(1, 2, 3)) == (pytest.approx(8e-3), 1, -40)
    with pytest.raises(cb.CmpError):
        cb.worst_die({-40: [1e-3, 2e-3]}, seeds=(1, 2, 3))


def test_a_missing_or_garbled_waveform_file_fails(tmp_path):
    with pytest.raises(hb.BenchError):
        hb.read_wrdata(str(tmp_path / "cmp_m40.dat"), 24, t_stop=cb.offset_stop())
    p = tmp_path / "cmp_m40.dat"
    p.write_text("0 0.35 0 0.35\n1e-9 0.35 garbled\n")
    with pytest.raises(hb.BenchError):
        hb.read_wrdata(str(p), 24, t_stop=cb.offset_stop())


# ---------------------------------------------------------------- timing deck
def timing_waves(d_rise=100e-12, d_fall=80e-12, q_kick=2e-15, q_kick_n=1.5e-15, i_ip=-2e-6,
                 q_clk=1e-15, dt=1e-12):
    """clk, out, i(vip), i(vmc), i(vmp), i(vmn) as the timing deck writes them, with known
    delays, kicks, supply current and clock charge."""
    pairs, expect = cb.timing_plan(VDD)
    t = np.arange(0, cb.timing_stop() + dt / 2, dt)
    rises = cb.clk_times(cb.T_T0, cb.T_PERIOD, len(pairs))
    c50 = rises + 15e-12
    ramp = 10e-12
    ck_t, ck_v = [0.0], [0.0]
    for c in c50:
        ck_t += [c - ramp / 2, c + ramp / 2, c + cb.T_PERIOD / 2 - ramp / 2,
                 c + cb.T_PERIOD / 2 + ramp / 2]
        ck_v += [0.0, VDD, VDD, 0.0]
    clk = np.interp(t, ck_t, ck_v)
    o_t, o_v, level = [0.0], [0.0], 0.0
    for c, e in zip(c50, expect):
        if e != (level > 0):
            d = d_rise if e else d_fall
            new = VDD if e else 0.0
            o_t += [c + d - ramp / 2, c + d + ramp / 2]
            o_v += [level, new]
            level = new
    out = np.interp(t, o_t, o_v)

    def pulses(q, at, back):
        """q in at each time of at, out again back later: trapezoids of area q."""
        w, r = 20e-12, 2e-12
        pt, pv = [0.0], [0.0]
        for a in at:
            for s, sign in ((a, 1), (a + back, -1)):
                pt += [s, s + r, s + w - r, s + w]
                pv += [0.0, sign * q / (w - r), sign * q / (w - r), 0.0]
        return np.interp(t, pt, pv)
    back = cb.T_PERIOD / 2 + 0.2e-9             # returned at the precharge
    ip = pulses(q_kick, rises, back)
    inn = pulses(q_kick_n, rises, back)
    iclk = pulses(q_clk, rises, cb.T_PERIOD / 2)
    iip = np.full_like(t, i_ip)
    return t, [clk, out, iip, iclk, ip, inn]


def test_timing_figures_give_known_delays_kicks_and_power():
    t, w = timing_waves()
    r = cb.timing_figures(t, w, VDD)
    assert r["decision_errors"] == 0
    assert r["decision_rise_ps"] == pytest.approx(100, abs=1.5)
    assert r["decision_fall_ps"] == pytest.approx(80, abs=1.5)
    assert r["decision_ps"] == pytest.approx(100, abs=1.5)
    assert r["kick_fc"] == pytest.approx(2.0, rel=0.02)
    assert r["kick_diff_fc"] == pytest.approx(0.5, rel=0.05)
    assert r["kick_net_fc"] == pytest.approx(0.0, abs=0.02)
    assert r["power_uw"] == pytest.approx(1.4, rel=1e-3)
    assert r["clk_power_uw"] == pytest.approx(1e-15 * VDD / cb.T_PERIOD * 1e6, rel=0.02)
    t, w = timing_waves(d_rise=60e-12, d_fall=150e-12)        # the slower edge is the figure
    r = cb.timing_figures(t, w, VDD)
    assert r["decision_ps"] == pytest.approx(150, abs=1.5)


def test_a_wrong_decision_is_counted_and_a_missing_toggle_fails():
    t, w = timing_waves()
    pairs, expect = cb.timing_plan(VDD)
    rises = cb.clk_times(cb.T_T0, cb.T_PERIOD, len(pairs))
    late = t > rises[-1] + 0.5e-9               # the last decision comes out 1 instead of 0
    w[1] = np.where(late, VDD, w[1])
    assert cb.timing_figures(t, w, VDD)["decision_errors"] == 1
    t, w = timing_waves()
    w[1] = VDD - w[1]                           # out inverted: the 1 mV edges go the wrong way
    with pytest.raises((cb.CmpError, cb.ms.MeasureError)):
        cb.timing_figures(t, w, VDD)


def test_the_timing_plan_resolves_1_mv_both_ways_and_the_window_ends():
    pairs, expect = cb.timing_plan(VDD)
    assert expect == [0, 1, 0, 0, 1, 1, 0]
    assert [round((p - n) * 1e3, 6) for p, n in pairs[1:3]] == [1.0, -1.0]
    assert sorted({round(x, 6) for p in pairs[3:] for x in p}) == [0.15, 0.35, 0.55]


# ---------------------------------------------------------------- decks
def test_fill_fails_on_a_field_left_and_the_die_block_repeats():
    with pytest.raises(cb.CmpError):
        cb.fill("v1 a 0 @LEVEL@\n", {}, "deck")
    assert cb.fill("v1 a 0 @LEVEL@\n", {"LEVEL": 1}, "deck") == "v1 a 0 1\n"
    text = "head\n*@DIE begin\nx@S@ a@S@\n*@DIE end\ntail\n"
    assert cb.die_block(text, (1, 2)) == "head\nx1 a1\nx2 a2\ntail\n"
    with pytest.raises(cb.CmpError):
        cb.die_block("no block\n", (1,))


def test_the_deck_templates_carry_no_ideal_source_on_the_pins():
    for path in (cb.OFFSET_DECK, cb.TIMING_DECK):
        for line in open(path):
            f = line.split()
            ammeter = len(f) == 4 and f[0][0].lower() == "v" and f[3] == "0"
            if f and f[0][0].lower() in "vb" and len(f) > 2 and not ammeter:
                assert not {"clk", "inp", "inn", "out"} & {x.rstrip("@S") for x in f[1:3]}, line


def test_the_header_is_rewritten_at_each_temperature(tmp_path, monkeypatch):
    h = tmp_path / "header.spice"
    h.write_text("* tt\n.temp 25\n.param vdd=0.7\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(h))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    cb.header_at(-40, "m40", str(tmp_path))
    assert ".temp -40\n" in (tmp_path / "header_m40.spice").read_text()
    h.write_text("* tt\n.temp 25\n.temp 27\n")
    with pytest.raises(cb.CmpError):
        cb.header_at(125, "p125", str(tmp_path))


def test_the_clk_charge_is_each_rising_edge_s_and_ignores_point_to_point_ringing():
    t, w = timing_waves(q_clk=1.6e-15)
    rises = cb.clk_times(cb.T_T0, cb.T_PERIOD, 3)[1:]
    assert cb.clk_charge(t, w[3], rises, cb.T_PERIOD) == pytest.approx(1.6e-15, rel=0.02)
    # the trapezoidal rule's ringing where nothing moves: +-4 uA from point to point, which a
    # clipped (into-the-pin only) integral would read as about 1 fC a period
    ring = np.where(np.arange(t.size) % 2 == 0, 4e-6, -4e-6)
    q = cb.clk_charge(t, w[3] + ring, rises, cb.T_PERIOD)
    assert q == pytest.approx(1.6e-15, rel=0.02)
    r = cb.timing_figures(t, [w[0], w[1], w[2], w[3] + ring, w[4], w[5]], VDD)
    assert r["clk_power_uw"] == pytest.approx(1.6e-15 * VDD / cb.T_PERIOD * 1e6, rel=0.02)
    with pytest.raises(cb.CmpError):                # the pin's current with its sign swapped
        cb.clk_charge(t, -w[3], rises, cb.T_PERIOD)
    with pytest.raises(cb.CmpError):                # a window outside the waveform
        cb.clk_charge(t[: t.size // 4], w[3][: t.size // 4], rises, cb.T_PERIOD)


def test_the_offset_deck_stops_just_after_the_last_read_and_runs_one_die():
    assert cb.offset_stop() > cb.T0 + (cb.DECISIONS - 1 + cb.READ_AT) * cb.PERIOD
    assert cb.offset_stop() < cb.T0 + cb.DECISIONS * cb.PERIOD
    text = cb.die_block(open(cb.OFFSET_DECK).read(), (3,))
    assert "hutil_cmp_s3" in text and "@S@" not in text
    assert cb.die_name(-40, 3) == "cmp_m40_s3" and cb.die_name(125, 8) == "cmp_p125_s8"
