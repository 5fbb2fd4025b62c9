"""Tests of the model bench's measurements and its parameter file."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import model  # noqa: E402

VDD = 0.7
C_TT = {"rscale": 1.0, "cscale": 1.0, "cwire": 1.5e-16}
C_SS = {"rscale": 1.2, "cscale": 1.2, "cwire": 1.5e-16}


# ---------------------------------------------------------------- charge pump sweeps
def sweep(cases, leak=1e-9, fast_up=0.0):
    """Rows as the nested DC sweep writes them: every case over the same out points, each row
    wrdata's pairs (v, i(vout)), (v, Nsu_d), (v, Nsuf_d), (v, Nsd_d), (v, Nsdf_d); a PMOS
    switch's drain current reads negative, an NMOS's positive."""
    v = np.arange(0.1, VDD - 0.1 + 1e-9, 0.05)
    rows = []
    for gear, code in cases:
        i = 80e-6 * (5 + code) / 9
        legs = [leak, -i, -(3 * i if gear else 1e-12) - fast_up, i, 3 * i if gear else 1e-12]
        rows.append(np.column_stack([x for y in legs for x in (v, np.full_like(v, y))]))
    return v, np.vstack(rows)


def test_cp_curves_give_magnitudes_of_up_and_dn():
    cases = model.cp_cases()
    v, data = sweep(cases)
    vv, got = model.cp_curves(data, cases, VDD)
    assert np.allclose(vv, v)
    assert np.allclose(got[("up", 0, 4)], 80e-6)
    assert np.allclose(got[("dn", 0, 4)], 80e-6)                  # DN as a positive current
    assert np.allclose(got[("up", 1, 4)], 320e-6)                 # fast: both legs, four times
    assert np.allclose(got[("dn", 1, 4)], 320e-6)
    assert np.allclose(got[("dn", 0, 0)], 80e-6 * 5 / 9)
    assert np.allclose(got[("off", 0, 4)], 1e-9)
    # UP's fast leg counted in UP, not DN
    _, data = sweep(cases, fast_up=10e-6)
    _, got = model.cp_curves(data, cases, VDD)
    assert np.allclose(got[("up", 1, 4)], 330e-6) and np.allclose(got[("dn", 1, 4)], 320e-6)


def test_cp_curves_fail_on_a_dead_source_or_garbled_sweep():
    cases = model.cp_cases()
    v, data = sweep(cases)
    n = v.size
    k = cases.index((0, 3))
    dead = data.copy()
    dead[k * n:(k + 1) * n, 7] = 0.0                              # DN off
    with pytest.raises(model.ModelError):
        model.cp_curves(dead, cases, VDD)
    with pytest.raises(model.ModelError):
        model.cp_curves(data[:-1], cases, VDD)                    # a point short
    with pytest.raises(model.ModelError):
        model.cp_curves(data[:, :8], cases, VDD)                  # a leg missing
    data[5, 3] = np.nan
    with pytest.raises(model.ModelError):
        model.cp_curves(data, cases, VDD)


def raw_sweep(vdd, leak=1e-9):
    """The one-sweep deck's rows as wrdata writes them (index, then v(out), i(vout) and the four
    switches as pairs), the currents of sweep()'s cases at the recorded points and 1 A between."""
    out, _, rec = model.cp_sweep(vdd)
    n_out = len(rec) // len(model.cp_cases())
    rows = []
    for s, v in out:
        if s in rec:
            gear, code = model.cp_cases()[rec.index(s) // n_out]
            i = 80e-6 * (5 + code) / 9
            cur = [leak, -i, -(3 * i if gear else 1e-12), i, 3 * i if gear else 1e-12]
        else:
            cur = [1.0] * 5
        rows.append([s, v] + [x for y in cur for x in (s, y)])
    return np.array(rows, dtype=float)


def test_cp_sweep_records_every_case_rising_at_its_own_controls():
    for vdd, top in ((0.7, 0.6), (0.735, 0.6), (0.665, 0.55)):
        out, ctl, rec = model.cp_sweep(vdd)
        cases = model.cp_cases()
        s = np.array([x for x, _ in out])
        v = np.array([y for _, y in out])
        assert np.array_equal(s, np.arange(s.size))
        assert np.max(np.abs(np.diff(v))) <= model.CP_SWEEP_STEP + 1e-9     # no jump in out
        levels = np.arange(0.1, top + 1e-9, 0.05)
        assert len(rec) == len(cases) * levels.size
        for k, (gear, code) in enumerate(cases):
            at = rec[k * levels.size:(k + 1) * levels.size]
            assert np.allclose(v[at], levels)
            bits = {"fast": gear, **model.trim_bits(code)}
            for p, pts in ctl.items():
                x, y = zip(*pts)
                # the inverter's input is the pin's complement
                assert np.allclose(np.interp(at, x, y), 0.0 if bits[p] else vdd)


def test_cp_dc_rows_take_the_recorded_points_in_the_nested_order():
    cases = model.cp_cases()
    _, want = sweep(cases)
    got = model.cp_dc_rows(raw_sweep(VDD), VDD)
    assert got.shape == want.shape
    assert np.allclose(got, want, rtol=1e-12, atol=1e-18)
    _, cur = model.cp_curves(got, cases, VDD)
    assert np.allclose(cur[("dn", 0, 0)], 80e-6 * 5 / 9) and np.allclose(cur[("up", 1, 4)], 320e-6)


def test_cp_dc_rows_fail_on_a_short_or_garbled_sweep():
    raw = raw_sweep(VDD)
    with pytest.raises(model.ModelError):
        model.cp_dc_rows(raw[:-1], VDD)                             # a point short
    with pytest.raises(model.ModelError):
        model.cp_dc_rows(raw[:, :10], VDD)                          # a switch missing
    with pytest.raises(model.ModelError):
        model.cp_dc_rows(raw, 0.665)                                # another supply's plan
    bad = raw.copy()
    bad[[3, 4]] = bad[[4, 3]]                                       # rows out of order
    with pytest.raises(model.ModelError):
        model.cp_dc_rows(bad, VDD)
    bad = raw.copy()
    bad[7, 5] = np.nan
    with pytest.raises(model.ModelError):
        model.cp_dc_rows(bad, VDD)


# ---------------------------------------------------------------- reset pulse and charge
def pulse_waves(width=35e-12, icp=80e-6, q_extra=0.0, lags=model.PULSE_CYCLES):
    """UP and DN as a PFD makes them (each on at its edge, both off width after the later),
    and the pump's output current: icp while UP alone, -icp while DN alone, q_extra at each
    reset as a 10 ps pulse."""
    dt = 0.5e-12
    t = np.arange(0, model.PULSE_T0 + len(lags) * model.T_REF, dt)
    up = np.zeros_like(t)
    dn = np.zeros_like(t)
    i = np.zeros_like(t)
    for k, lag in enumerate(lags):
        r = model.PULSE_T0 + k * model.T_REF
        f = r + lag
        off = max(r, f) + width
        up[(t >= r) & (t < off)] = VDD
        dn[(t >= f) & (t < off)] = VDD
        i[(t >= r) & (t < f)] = icp
        i[(t >= f) & (t < r)] = -icp
        i[(t >= off) & (t < off + 10e-12)] += q_extra / 10e-12
    return t, up, dn, i


def test_pulse_figures_read_width_and_charge():
    t, up, dn, i = pulse_waves()
    width, q = model.pulse_figures(t, up, up, up, dn, i, VDD)
    assert width == pytest.approx(35e-12, abs=1e-12)
    assert q[0] == pytest.approx(0, abs=1e-18)
    assert q[1] == pytest.approx(80e-6 * 100e-12, rel=0.01)      # FB late: UP, positive
    assert q[2] == pytest.approx(-80e-6 * 100e-12, rel=0.01)     # FB early: DN, negative
    t, up, dn, i = pulse_waves(width=70e-12, icp=160e-6, q_extra=0.5e-15)
    width, q = model.pulse_figures(t, up, up, up, dn, i, VDD)
    assert width == pytest.approx(70e-12, abs=1e-12)
    assert q[0] == pytest.approx(0.5e-15, rel=0.02)
    assert q[1] == pytest.approx(16e-15 + 0.5e-15, rel=0.01)


def test_pulse_figures_fail_without_a_pulse():
    t, up, dn, i = pulse_waves()
    with pytest.raises(model.ModelError):
        model.pulse_figures(t, up, up, np.zeros_like(up), dn, i, VDD)
    with pytest.raises(model.ModelError):
        model.pulse_figures(t, up, up, up, dn, i, VDD, lags=(100e-12, -100e-12))


# ---------------------------------------------------------------- settling
def test_settle_after_reads_the_last_excursion():
    t = np.linspace(0, 100e-9, 10001)
    v = 0.3 + 0.1 * np.exp(-t / 10e-9)                 # within 1 mV after 10 ns x ln(100)
    ts = model.settle_after(t, v, 0, 90e-9, 100e-9, 1e-3)
    assert ts == pytest.approx(10e-9 * np.log(100), rel=0.01)
    ts2 = model.settle_after(t, 0.3 + 0.2 * np.exp(-t / 10e-9), 0, 90e-9, 100e-9, 1e-3)
    assert ts2 == pytest.approx(10e-9 * np.log(200), rel=0.01)
    # measured from t_from
    assert model.settle_after(t, v, 20e-9, 90e-9, 100e-9, 1e-3) == pytest.approx(
        10e-9 * np.log(100) - 20e-9, rel=0.02)


def test_settle_after_fails_when_still_moving():
    t = np.linspace(0, 100e-9, 1001)
    with pytest.raises(model.ModelError):
        model.settle_after(t, t * 1e6, 0, 90e-9, 100e-9, 1e-3)


def hold_waves(slow_node=None, tau_slow=30e-9, step=0.0, r_hold=200.0, r_pre1=250.0,
               c1=80e-12, c_in=2.5e-12):
    """A hold deck's waveforms: vmid rises with 10 ns from T_EN, the pump's output follows it
    through r_hold (C1 behind r_pre1, c_in on the output itself), and the bias and gate lines
    settle with 10 ns, one (slow_node) with tau_slow; after hold falls each line moves by step
    and settles with 5 ns."""
    t_pre, t_hold, t_stop = model.hold_times()
    t = np.linspace(0, t_stop, 40001)
    dt = t[1] - t[0]
    after = np.clip(t - model.T_EN, 0, None)
    vmid = 0.35 * (1 - np.exp(-after / 10e-9))
    out, n1 = np.zeros_like(t), np.zeros_like(t)
    for k in range(1, t.size):
        i_buf = (vmid[k - 1] - out[k - 1]) / r_hold
        i_c1 = (out[k - 1] - n1[k - 1]) / r_pre1
        out[k] = out[k - 1] + dt * (i_buf - i_c1) / c_in
        n1[k] = n1[k - 1] + dt * i_c1 / c1
    w = {"cpout": out, "vctrl": out.copy(), "vmid": vmid, "xlpf.n1": n1}
    for n in ["xcp.vz", "xcp.dum"] + model.SETTLE_NODES:
        tau = tau_slow if n == slow_node else 10e-9
        v = 0.35 * (1 - np.exp(-after / tau))
        w[n] = v + step * (t > t_hold) * np.exp(-np.clip(t - t_hold, 0, None) / 5e-9)
    return t, w


def test_hold_figures_read_the_buffer_and_the_precharge_switch():
    t, w = hold_waves()
    h = model.hold_figures(t, w, 80e-12, 2.5e-12)
    assert h["hold_r"] == pytest.approx(200, rel=0.05)
    assert h["r_pre1"] == pytest.approx(250, rel=0.05)
    t, w = hold_waves(r_hold=400, r_pre1=125)
    h = model.hold_figures(t, w, 80e-12, 2.5e-12)
    assert h["hold_r"] == pytest.approx(400, rel=0.05)
    assert h["r_pre1"] == pytest.approx(125, rel=0.05)


def test_hold_figures_settling_in_both_orders_of_the_nodes():
    t, w = hold_waves(slow_node="xcp.vgp")
    a = model.hold_figures(t, w, 80e-12, 2.5e-12)
    t, w = hold_waves(slow_node="vbn")
    b = model.hold_figures(t, w, 80e-12, 2.5e-12)
    want = 30e-9 * np.log(0.35 / model.SETTLE_TOL)
    assert a["settle_en"] == pytest.approx(want, rel=0.02)
    assert b["settle_en"] == pytest.approx(want, rel=0.02)
    t, w = hold_waves(slow_node="xcp.vz", step=0.02)
    c = model.hold_figures(t, w, 80e-12, 2.5e-12)
    assert c["settle_en"] == pytest.approx(30e-9 * np.log(0.35 / model.BALANCE_TOL), rel=0.02)
    assert c["settle_hold"] == pytest.approx(5e-9 * np.log(0.02 / model.SETTLE_TOL), rel=0.05)
    assert c["hold_error"] == pytest.approx(0, abs=0.3e-3)
    assert c["vmid_v"][-1] == pytest.approx(0.35, abs=1e-4)


def test_hold_figures_read_the_held_error_with_its_sign():
    t, w = hold_waves()
    t_pre, t_hold, _ = model.hold_times()
    search = (t > t_pre - 20e-9) & (t < t_hold)
    w["vctrl"] = w["vctrl"] + np.where(search, -4e-3, 0)
    w["cpout"] = w["cpout"] + np.where(search, -4e-3, 0)
    h = model.hold_figures(t, w, 80e-12, 2.5e-12)
    assert h["hold_error"] == pytest.approx(4e-3, abs=0.3e-3)
    assert h["hold_offset"] == pytest.approx(-4e-3, abs=0.3e-3)


def test_hold_figures_fail_on_a_short_run():
    t, w = hold_waves()
    keep = t < model.hold_times()[1]
    with pytest.raises(model.ModelError):
        model.hold_figures(t[keep], {k: v[keep] for k, v in w.items()}, 80e-12, 2.5e-12)


# ---------------------------------------------------------------- oscillator
def test_window_frequencies_of_a_known_clock():
    t = np.arange(0, 10e-9, 1e-12)
    f = np.where(t < 5e-9, 4e9, 5e9)
    phase = np.cumsum(f) * 1e-12
    v = VDD / 2 * (1 + np.sin(2 * np.pi * phase))
    got = model.window_frequencies(t, v, [(1e-9, 4e-9), (6e-9, 9e-9)], VDD)
    assert got == pytest.approx([4e9, 5e9], rel=1e-3)
    with pytest.raises(Exception):
        model.window_frequencies(t, v, [(1e-9, 1.2e-9)], VDD)     # one edge: no frequency


def synthetic_bank(codes, weights=(1, 2.1, 4.3, 8.9, 18.5), t0=40e-12, per=5e-12, curve=2e-16):
    """Periods of a bank with weights off binary and a quadratic term, at four levels whose
    current rises 10 % a level."""
    cap = model._bits(codes) @ np.asarray(weights)
    rows = []
    for c in cap:
        rows.append([1 / ((t0 + per * c + curve * c * c) / (1 + 0.1 * j)) for j in range(4)])
    return np.array(rows)


def test_vco_fit_recovers_bit_weights_and_predicts_other_bands():
    fit = model.vco_fit(model.VCO_BANDS, synthetic_bank(model.VCO_BANDS))
    assert fit[0] == pytest.approx([2.1, 4.3, 8.9, 18.5], rel=1e-4)
    others = [5, 11, 22, 27]
    assert model.vco_predict(fit, others) == pytest.approx(synthetic_bank(others), rel=1e-6)


def test_vco_fit_holds_the_weights_asked_and_fits_the_rest():
    rest = [0, 1, 2, 3, 4, 7, 8, 16]                   # bits 3 and 4 in one band each
    start = [2.0, 4.0, 8.9, 18.5]
    fit = model.vco_fit(rest, synthetic_bank(rest), start, hold=(3, 4))
    assert fit[0][2:] == pytest.approx([8.9, 18.5], rel=1e-12)
    assert fit[0][:2] == pytest.approx([2.1, 4.3], rel=1e-4)
    assert model.vco_predict(fit, [15]) == pytest.approx(synthetic_bank([15]), rel=1e-6)
    held = model.vco_fit(rest, synthetic_bank(rest), [2.0, 4.0, 8.0, 16.0], hold=(3, 4))
    assert held[0][2:] == pytest.approx([8.0, 16.0], rel=1e-12)    # held, though wrong


def test_vco_fit_fails_on_too_few_bands_or_a_bad_frequency():
    with pytest.raises(model.ModelError):
        model.vco_fit([0, 1, 2, 4], synthetic_bank([0, 1, 2, 4]))
    f = synthetic_bank(model.VCO_BANDS)
    f[3, 2] = -1
    with pytest.raises(model.ModelError):
        model.vco_fit(model.VCO_BANDS, f)


# ---------------------------------------------------------------- trim codes
def test_trim_codes_centre_the_loop_gain():
    # Kvco/f 0.4 wants code 4; 0.5 wants Icp 0.8 (code 2.2 -> 2); 0.6 wants 0.667 (code 1)
    k = np.array([[0.4, 0.5, 0.6]])
    assert model.trim_codes(k) == [4, 2, 1]
    # twice the Kvco/f: half the current, the lowest code
    assert model.trim_codes(np.array([[0.8]])) == [0]


def test_trim_codes_take_the_worst_run_in_either_order():
    # one band seen at 0.36 /V alone wants code 5, at 0.56 /V alone code 1; seen at both, the
    # code that keeps both nearest 0.4 is 3 (0.32 and 0.50), whichever run comes first
    assert model.trim_codes(np.array([[0.36]])) == [5]
    assert model.trim_codes(np.array([[0.56]])) == [1]
    a = model.trim_codes(np.array([[0.36], [0.56]]))
    b = model.trim_codes(np.array([[0.56], [0.36]]))
    assert a == b == [3]


def test_trim_codes_fail_on_garbled_input():
    with pytest.raises(model.ModelError):
        model.trim_codes(np.array([[0.4, -0.1]]))
    with pytest.raises(model.ModelError):
        model.trim_codes(np.array([0.4, 0.5]))


# ---------------------------------------------------------------- multi-modulus divider
def mmd_waves(first_clk, cycles, delay=50e-12, period=200e-12):
    t = np.arange(0, (first_clk + sum(cycles) + 6) * period, 1e-12)
    clk = VDD * ((t % period) < period / 2)
    t_rel = 2.5 * period
    rst = VDD * (t >= t_rel)
    out = np.zeros_like(t)
    edge = 3 * period + (first_clk - 1) * period     # clock edges rise at k x period
    for c in [0] + list(cycles):
        edge += c * period
        out[(t >= edge + delay) & (t < edge + delay + period / 2)] = VDD
    return t, clk, rst, out


def test_mmd_figures_reset_to_eight():
    t, clk, rst, out = mmd_waves(10, [8, 5, 5])
    f = model.mmd_figures(t, clk, rst, out, VDD, pins=5)
    assert f["delay"] == pytest.approx(50e-12, abs=1e-12)
    assert f["first"] == 10 and f["sync"] == 2 and f["loads_pins"] == 0


def test_mmd_figures_reset_loading_the_pins():
    t, clk, rst, out = mmd_waves(6, [5, 5, 5], delay=70e-12)
    f = model.mmd_figures(t, clk, rst, out, VDD, pins=5)
    assert f["delay"] == pytest.approx(70e-12, abs=1e-12)
    assert f["first"] == 6 and f["sync"] == 1 and f["loads_pins"] == 1


def test_mmd_figures_fail_on_a_miscount():
    t, clk, rst, out = mmd_waves(10, [8, 6, 5])
    with pytest.raises(model.ModelError):
        model.mmd_figures(t, clk, rst, out, VDD, pins=5)
    t, clk, rst, out = mmd_waves(10, [8])
    with pytest.raises(model.ModelError):
        model.mmd_figures(t, clk, rst, out, VDD, pins=5)


# ---------------------------------------------------------------- netlist values and file
LPF = """.subckt hutil_lpf vdd vss in out pre fast
R1a in m1 {rscale*1.65k}
R1b m1 n1 {rscale*1.65k}
C1 n1 vss {cscale*80p}
C2 in vss {cscale*2p}
R3 in out {rscale*2k}
C3 out vss {cscale*0.5p}
cw1 m1 vss {cwire}
cw2 n1 vss {cwire}
.ends hutil_lpf
"""


def test_filter_values_at_the_corner(tmp_path):
    net = tmp_path / "cells.spice"
    net.write_text(LPF)
    f = model.filter_values(C_SS, str(net))
    assert f["r1a"] == pytest.approx(1.98e3) and f["r1b"] == pytest.approx(1.98e3)
    assert f["r3"] == pytest.approx(2.4e3)
    assert f["c1"] == pytest.approx(96e-12 + 1.5e-16)
    assert f["c2"] == pytest.approx(2.4e-12 + 1.5e-16)
    assert f["c3"] == pytest.approx(0.6e-12 + 1.5e-16 + model.C_VCTRL_LOAD)


def test_filter_values_fail_on_a_garbled_or_missing_element(tmp_path):
    net = tmp_path / "cells.spice"
    net.write_text(LPF.replace("{cscale*80p}", "{cscale*80q}"))
    with pytest.raises(model.ModelError):
        model.filter_values(C_TT, str(net))
    net.write_text(LPF.replace("R3 in out", "R3 in x"))
    with pytest.raises(model.ModelError):
        model.filter_values(C_TT, str(net))


def test_instance_wires_ports_by_name(tmp_path):
    net = tmp_path / "cells.spice"
    net.write_text(".subckt hutil_x vdd vss a\n+ b out\n.ends\n")
    line = model.instance("X1", "hutil_x", {"vdd": "vip", "vss": "0"}, str(net))
    assert line == "X1 vip 0 a b out hutil_x"
    with pytest.raises(Exception):
        model.instance("X1", "hutil_y", {}, str(net))


def test_write_params_refuses_a_missing_value(tmp_path):
    p = tmp_path / "m.params"
    model.write_params(str(p), {"f_ref": 250e6, "cp_v": [0.1, 0.2]})
    assert p.read_text().splitlines()[1:] == ["f_ref 250000000", "cp_v 0.1 0.2"]
    with pytest.raises(model.ModelError):
        model.write_params(str(p), {"f_ref": float("nan")})
    with pytest.raises(model.ModelError):
        model.write_params(str(p), {"cp_v": []})


# ---------------------------------------------------------------- model against the loop runs
def test_trajectory_gap_against_the_step():
    t = np.arange(100) * 4e-9
    run = 1e-9 + 200e-12 * np.exp(-t / 30e-9)           # a 200 ps step on a 1 ns constant
    assert model.trajectory_gap(t, run, t, run) == pytest.approx(0, abs=1e-9)
    off = run + 20e-12 * np.exp(-t / 20e-9)              # 20 ps off at the start: 10 %
    assert model.trajectory_gap(t, run, t, off) == pytest.approx(10, rel=0.01)
    assert model.trajectory_gap(t, run, t, run - 40e-12) == pytest.approx(20, rel=0.01)
    # the step's sign does not matter
    assert model.trajectory_gap(t, -run, t, -off) == pytest.approx(10, rel=0.01)
    # edges a little apart still pair; a run with no step or too few shared edges fails
    assert model.trajectory_gap(t, run, t + 0.1e-9, off) == pytest.approx(10, rel=0.01)
    with pytest.raises(model.ModelError):
        model.trajectory_gap(t, np.ones_like(t), t, off)
    with pytest.raises(model.ModelError):
        model.trajectory_gap(t, run, t[:40] + 2e-9, off[:40])


def test_charge_gap_against_the_initial_charge():
    err = np.array([100e-12, 50e-12, 20e-12])
    run = 80e-6 * err
    assert model.charge_gap(run, run, err, 80e-6) == pytest.approx(0)
    assert model.charge_gap(run, 2 * run, err, 80e-6) == pytest.approx(100)       # twice
    assert model.charge_gap(run, -run, err, 80e-6) == pytest.approx(200)          # sign
    assert model.charge_gap(run, run + [0, 1.6e-15, 0], err, 80e-6) == pytest.approx(20)
    with pytest.raises(model.ModelError):
        model.charge_gap(run, run[:2], err, 80e-6)


def test_charge_gap_takes_the_largest_error_whatever_comes_first():
    # the largest error is the scale, in either order, and a first error near zero can't blow it up
    err = np.array([-3.5e-12, 240e-12, 590e-12])
    run = 80e-6 * err
    off = run + [0, 0, 4.72e-15]                          # 10 % of 80 uA x 590 ps
    assert model.charge_gap(run, off, err, 80e-6) == pytest.approx(10)
    assert model.charge_gap(run[::-1], off[::-1], err[::-1], 80e-6) == pytest.approx(10)
    with pytest.raises(model.ModelError):
        model.charge_gap(run, off, np.zeros(3), 80e-6)
    with pytest.raises(model.ModelError):
        model.charge_gap(run, [0, np.nan, 0], err, 80e-6)


def test_read_trace_fails_on_a_foreign_line(tmp_path):
    p = tmp_path / "t"
    p.write_text("ref 1e-9 0.3\nfb 1.1e-9\nout2 1.05e-9\n")
    r, f, o = model.read_trace(str(p))
    assert list(r) == [1e-9] and list(f) == [1.1e-9] and list(o) == [1.05e-9]
    p.write_text("ref 1e-9 0.3\nxx 2\n")
    with pytest.raises(model.ModelError):
        model.read_trace(str(p))


def test_kvco_per_band_from_a_parameter_file(tmp_path):
    p = tmp_path / "m.params"
    levels = [0.15, 0.30, 0.40, 0.55]
    table = {f"vco_band_{b}": [4e9 * (1 + 0.5 * (v - 0.35)) / (1 + 0.05 * b) for v in levels]
             for b in range(32)}
    model.write_params(str(p), {"vco_v": levels, **table})
    k = model.kvco_per_band(model.read_params(str(p)))
    assert k == pytest.approx(0.5 / (1 + 0.5 * (0.35 - 0.35)), rel=1e-6)
    table["vco_band_7"] = [f * (1 + 0.5 * (v - 0.35)) for f, v in zip(table["vco_band_7"], levels)]
    model.write_params(str(p), {"vco_v": levels, **table})
    k = model.kvco_per_band(model.read_params(str(p)))
    assert k[7] == pytest.approx(1.0, rel=0.01) and k[6] == pytest.approx(0.5, rel=1e-6)
    p.write_text("vco_v 0.1 x\n")
    with pytest.raises(model.ModelError):
        model.read_params(str(p))


def test_linear_bandwidth_on_the_review_values():
    # R1: the plan's first filter and its fix
    assert model.linear_bandwidth(100e-6, 56e6, 6.8e3, 16e-12, 1.1e-12, 5e3, 0.5e-12) == \
        pytest.approx(9.2e6, abs=0.1e6)
    assert model.linear_bandwidth(80e-6, 100e6, 3.3e3, 80e-12, 2e-12, 2e3, 0.5e-12) == \
        pytest.approx(5.85e6, abs=0.05e6)
    # half the pump: lower
    assert model.linear_bandwidth(40e-6, 100e6, 3.3e3, 80e-12, 2e-12, 2e3, 0.5e-12) < 4.5e6


# ---------------------------------------------------------------- other conditions
HEADER = """* ff
.include /opt/pdk/asap7/models/ngspice/7nm_FF.pm
.option seed=1
.temp -40
.param vdd=0.735
.param rscale=0.8
.param cscale=0.8
.param cwire=1.5e-16
"""


def test_header_text_at_replaces_each_condition():
    text = model.header_text_at(HEADER, process="ss", temp=125, vdd=0.665)
    assert "7nm_SS.pm" in text and "7nm_FF.pm" not in text
    assert ".temp 125\n" in text and ".temp -40" not in text
    assert ".param vdd=0.665\n" in text and ".param rscale=0.8\n" in text
    assert model.header_text_at(HEADER) == HEADER


def test_header_text_at_fails_on_a_missing_or_doubled_line():
    with pytest.raises(model.ModelError):
        model.header_text_at(HEADER.replace(".temp -40\n", ""), temp=125)
    with pytest.raises(model.ModelError):
        model.header_text_at(HEADER + ".param vdd=0.7\n", vdd=0.665)


# ---------------------------------------------------------------- bias start-up
def bias_waves(vdd=0.7, ra_final=None, tau=10e-9, i_start=2e-10):
    t = np.linspace(0, model.BIAS_STOP, 2501)
    after = np.clip(t - model.T_EN, 0, None)
    ra_final = vdd / 2 if ra_final is None else ra_final
    vbn = 0.27 * (1 - np.exp(-after / tau))
    ra = ra_final * (1 - np.exp(-after / (2 * tau)))
    i = np.where(t < model.T_EN + 5e-9, 40e-6, i_start)
    return t, vbn, ra, i


def test_bias_figures_read_settling_error_and_start_up_current():
    t, vbn, ra, i = bias_waves()
    f = model.bias_figures(t, vbn, ra, i, 0.7)
    assert f["settle"] == pytest.approx(20e-9 * np.log(0.35 / model.SETTLE_TOL), rel=0.02)
    assert f["iref_error_pct"] == pytest.approx(0, abs=1e-3)
    assert f["startup_a"] == pytest.approx(2e-10, rel=1e-6)
    t, vbn, ra, i = bias_waves(ra_final=0.35 * 1.02, i_start=-3e-9)
    f = model.bias_figures(t, vbn, ra, i, 0.7)
    assert f["iref_error_pct"] == pytest.approx(2.0, abs=2e-3)     # high: positive
    assert f["startup_a"] == pytest.approx(3e-9, rel=1e-6)          # either sign
    t, vbn, ra, i = bias_waves(ra_final=0.35 * 0.97)
    assert model.bias_figures(t, vbn, ra, i, 0.7)["iref_error_pct"] == pytest.approx(-3.0, abs=2e-3)


def test_bias_figures_take_the_slower_of_vbn_and_ra():
    t, vbn, ra, i = bias_waves()
    a = model.bias_figures(t, vbn, ra, i, 0.7)["settle"]
    b = model.bias_figures(t, ra * 0.27 / 0.35, vbn * 0.35 / 0.27, i, 0.7)["settle"]
    assert a == pytest.approx(b, rel=0.05)


def test_bias_figures_fail_when_the_bias_stays_off_or_still_moves():
    t, vbn, ra, i = bias_waves()
    with pytest.raises(model.ModelError):
        model.bias_figures(t, vbn * 0.01, ra * 0.01, i, 0.7)          # never started
    t, vbn, ra, i = bias_waves(tau=100e-9)
    with pytest.raises(model.ModelError):
        model.bias_figures(t, vbn, ra, i, 0.7)                        # still rising at the end
    with pytest.raises(model.ModelError):
        model.bias_figures(t[:5], vbn[:5], ra[:5], i[:5], 0.7)


# ---------------------------------------------------------------- filter in a hop down
def hop_waves(r_zero, c1=80e-12, i_dn=240e-6, i_pre=0.0, v0=0.55):
    """C1 drained through r_zero by a current i_dn flowing DN_ON of each REF cycle (the
    filter's input drops by i_dn x r_zero while DN is on); i_pre through the precharge
    switch while DN is on."""
    t0, t1 = model.hop_times()
    t = np.linspace(0, t1, 40001)
    on = ((t - t0) % model.T_REF < model.HOP_DN) & (t >= t0)
    i = np.where(on, i_dn, 0.0)
    q = np.concatenate(([0], np.cumsum(0.5 * (i[1:] + i[:-1]) * np.diff(t))))
    v_n1 = v0 - q / c1
    v_in = v_n1 - i * r_zero
    return t, v_in, v_n1, (np.where(on, i_pre, 0.0), np.zeros_like(t))


def test_lpf_hop_figures_read_the_zero_and_the_fast_switch():
    t, v_in, v_n1, i_pre = hop_waves(1650 + 1650 * 100 / 1750)        # R_fast 100 ohm
    f = model.lpf_hop_figures(t, v_in, v_n1, i_pre, 80e-12, 1650, 1650, *model.hop_times())
    assert f["r_zero"] == pytest.approx(1650 + 1650 * 100 / 1750, rel=1e-3)
    assert f["r_fast"] == pytest.approx(100, rel=0.02)
    assert f["pre_pct"] == pytest.approx(0, abs=1e-9)
    assert f["drop_max"] == pytest.approx(240e-6 * f["r_zero"], rel=1e-3)
    t, v_in, v_n1, i_pre = hop_waves(1650 + 1650 * 200 / 1850, i_pre=24e-6)
    f = model.lpf_hop_figures(t, v_in, v_n1, i_pre, 80e-12, 1650, 1650, *model.hop_times())
    assert f["r_fast"] == pytest.approx(200, rel=0.02)                # twice: twice
    assert f["pre_pct"] == pytest.approx(10, rel=1e-3)


def test_lpf_hop_figures_fail_on_a_collapsed_zero_or_no_discharge():
    # the old filter: the precharge switch across R1 on, the zero below R1b
    t, v_in, v_n1, i_pre = hop_waves(1382)
    with pytest.raises(model.ModelError):
        model.lpf_hop_figures(t, v_in, v_n1, i_pre, 80e-12, 1650, 1650, *model.hop_times())
    t, v_in, v_n1, i_pre = hop_waves(3300)                            # fast switch open
    with pytest.raises(model.ModelError):
        model.lpf_hop_figures(t, v_in, v_n1, i_pre, 80e-12, 1650, 1650, *model.hop_times())
    t, v_in, v_n1, i_pre = hop_waves(1700, i_dn=-240e-6)              # C1 charged, not drained
    with pytest.raises(model.ModelError):
        model.lpf_hop_figures(t, v_in, v_n1, i_pre, 80e-12, 1650, 1650, *model.hop_times())


# ---------------------------------------------------------------- drift tables
LEVELS = [0.15, 0.30, 0.40, 0.55]


def bank(scale=1.0):
    return np.array([[scale * 9e9 / (1 + 0.05 * b) * (1 + 0.4 * (v - 0.35)) for v in LEVELS]
                     for b in range(32)])


def test_band_serving_picks_the_band_nearest_mid_window():
    table = bank()
    f = table[10][1:3].mean()
    assert model.band_serving(table, LEVELS, f) == 10
    assert model.band_serving(table, LEVELS, table[20][0] * 1.001) in (20, 21, 22, 23, 24)
    assert model.band_serving(table, LEVELS, 50e9) == 0               # beyond every band: nearest
    assert model.band_serving(table, LEVELS, 1e9) == 31


def test_band_serving_fails_on_a_falling_curve():
    table = bank()
    table[5] = table[5][::-1]
    with pytest.raises(model.ModelError):
        model.band_serving(table, LEVELS, 7e9)


def test_scaled_table_uses_the_measured_ratio_in_either_order():
    table = bank()
    hot = bank(0.8)
    a = model.scaled_table(table, {4: hot[4], 12: hot[12] * 1.02})
    b = model.scaled_table(table, {12: hot[12] * 1.02, 4: hot[4]})
    assert np.allclose(a, b)
    assert np.allclose(a[20], hot[20] * 1.01)                          # mean of 1.00 and 1.02
    assert np.allclose(a[12], hot[12] * 1.02) and np.allclose(a[4], hot[4])
    with pytest.raises(model.ModelError):
        model.scaled_table(table, {})
    with pytest.raises(model.ModelError):
        model.scaled_table(table, {3: [1e9, np.nan, 2e9, 3e9]})


def test_run_stalling_reruns_a_stalled_deck_with_gear_then_truncation_control(tmp_path, monkeypatch):
    decks = []
    deck = "* x\n.options method=trap rshunt=1e10\n.end\n"

    def fake_run(text, name, *a):
        decks.append(text)
        (tmp_path / f"{name}.log").write_text(logs.pop(0))
        if "ok" not in (tmp_path / f"{name}.log").read_text():
            raise model.hb.BenchError("ngspice exit 1")
        return "ok"
    monkeypatch.setattr(model.hb, "run", fake_run)
    monkeypatch.setattr(model.hb, "run_dir", lambda: str(tmp_path))
    stall = "doAnalyses: TRAN:  Timestep too small; time = 5e-09"
    logs = [stall, "ok"]
    assert model.run_stalling(deck, "mmd") == "ok"
    assert "method=trap rshunt" in decks[0] and "method=gear rshunt" in decks[1]
    assert (tmp_path / "mmd.stalled1.log").is_file()
    decks.clear()
    logs = [stall, stall, "ok"]
    model.run_stalling(deck, "mmd")
    assert "method=trap chgtol=1e-17 rshunt" in decks[2]
    decks.clear()
    logs = [stall, stall, stall]
    with pytest.raises(model.hb.BenchError):
        model.run_stalling(deck, "mmd")
    logs = ["Error: unknown subckt"]
    decks.clear()
    with pytest.raises(model.hb.BenchError):
        model.run_stalling(deck, "mmd")
    assert len(decks) == 1


# ---------------------------------------------------------------- tuning curves of nine levels
def test_vco_levels_span_the_window_with_its_middle():
    v = model.vco_levels(0.7)
    assert len(v) == model.VCO_POINTS >= 8
    assert v[0] == pytest.approx(0.15) and v[-1] == pytest.approx(0.55)
    assert v[model.MID] == pytest.approx(0.35) and np.allclose(np.diff(v), 0.05)
    assert model.vco_levels(0.665)[model.MID] == pytest.approx(0.3325)


def test_kvco_f_mid_from_nine_or_four_levels():
    v9 = model.vco_levels(0.7)
    f9 = [5e9 * (1 + 0.5 * (x - 0.35)) for x in v9]
    assert model.kvco_f_mid(v9, f9) == pytest.approx(0.5, rel=1e-9)
    # a bend above the middle's upper neighbour does not move it; one inside does
    bent = list(f9)
    bent[-1] *= 0.98
    assert model.kvco_f_mid(v9, bent) == pytest.approx(0.5, rel=1e-9)
    bent[model.MID + 1] *= 0.99
    assert model.kvco_f_mid(v9, bent) < 0.45
    v4 = [0.15, 0.30, 0.40, 0.55]
    assert model.kvco_f_mid(v4, [5e9 * (1 + 0.5 * (x - 0.35)) for x in v4]) == \
        pytest.approx(0.5, rel=1e-9)
    with pytest.raises(model.ModelError):
        model.kvco_f_mid([0.35], [1e9])                               # nothing either side
    with pytest.raises(model.ModelError):
        model.kvco_f_mid(v9, f9[:-1])


def test_window_frequencies_take_an_even_count_of_alternating_periods():
    # periods alternate 100 and 102 ps (mean 101 ps); windows holding 3 and 4 edges
    edges = np.cumsum([0.0] + [100e-12, 102e-12] * 20)
    t = np.linspace(0, edges[-1] + 50e-12, 40001)
    phase = np.interp(t, edges, np.arange(edges.size))
    v = 0.35 + 0.35 * np.sin(2 * np.pi * phase)
    w3 = (edges[2] - 10e-12, edges[4] + 10e-12)                     # 3 edges: 2 periods
    w4 = (edges[5] - 10e-12, edges[8] + 10e-12)                     # 4 edges: 2 periods of 3
    f = model.window_frequencies(t, v, [w3, w4], 0.7)
    assert f == pytest.approx([1 / 101e-12] * 2, rel=2e-5)     # three periods: 0.7 % off
    with pytest.raises(Exception):
        model.window_frequencies(t, v, [(edges[2] - 10e-12, edges[3] + 10e-12)], 0.7)


def test_scaled_table_from_measured_points_keeps_them_and_the_shape_between():
    lv = np.array(model.vco_levels(0.7))
    table = np.array([[6e9 / (1 + 0.05 * b) * (1 + 0.6 * (x - 0.35) - 2 * (x - 0.35) ** 2)
                       for x in lv] for b in range(32)])
    at = model.DRIFT_POINTS
    hot = {5: table[5][list(at)] * np.array([0.80, 0.82, 0.84])}
    out = model.scaled_table(table, hot, lv, at)
    assert np.allclose(out[5][list(at)], hot[5][:])                    # measured as measured
    # between: the corner's shape times a ratio straight in VCTRL (0.81 halfway to the middle)
    k = (at[0] + at[1]) // 2
    assert out[5][k] == pytest.approx(table[5][k] * np.interp(lv[k], lv[list(at)], [0.80, 0.82, 0.84]))
    assert np.allclose(out[9] / table[9], out[5] / table[5])
    with pytest.raises(model.ModelError):
        model.scaled_table(table, {5: table[5][:2]}, lv, at)          # short of a point
    with pytest.raises(model.ModelError):
        model.scaled_table(table, hot, lv, (0, 8, 4))                 # not rising


def test_pump_law_params_give_the_pumps_law():
    # nominal die at code 12: (16 + c)/28 of the current at 12, as 1 + s (c - 12)
    p = model.pump_law_params(12)
    assert p["cp_cal_nominal"] == 12 and p["cp_cal_step"] == pytest.approx(1 / 28)
    law = [1 + p["cp_cal_step"] * (c - 12) for c in (0, 12, 63)]
    assert law == pytest.approx([16 / 28, 1.0, 79 / 28])
    assert model.pump_law_params(20)["cp_cal_step"] == pytest.approx(1 / 36)     # not 1/28
    for bad in (-1, 64, 12.5, None):
        with pytest.raises(model.ModelError):
            model.pump_law_params(bad)


def test_pump_die_params_from_calibrated_seeds():
    v = np.array([0.15, 0.35, 0.55])
    up = np.array([[80e-6 * (5 + c) / 9] * 3 for c in range(8)])
    assert model.pump_die_params({"cp": [1.0]}) == {}                 # none calibrated yet
    p = model.pump_die_params({"calibrated": {3: (v, up * 1.1, up * 0.9), 1: (v, up, up)}})
    assert list(p["pump_dies"]) == [1, 3]
    assert p["pump_die_3_up_4"] == pytest.approx(up[4] * 1.1)
    assert p["pump_die_3_dn_0"] == pytest.approx(up[0] * 0.9)
    # code 4 alone: the other codes by the nominal pump's ratio, here (5 + c)/9 at each v
    nominal = (v, {(side, 0, c): up[c] for side in ("up", "dn") for c in range(8)})
    q = model.pump_die_params({"calibrated": {2: (v, up[4] * 1.2, up[4] * 0.8)}}, nominal)
    assert q["pump_die_2_up_0"] == pytest.approx(up[0] * 1.2)
    assert q["pump_die_2_dn_7"] == pytest.approx(up[7] * 0.8)
    with pytest.raises(model.ModelError):
        model.pump_die_params({"calibrated": {2: (v, up[4], up[4])}})   # nothing to scale by
    for bad in ({3: (v, up[:7], up)}, {3: (v[::-1], up, up)}, {3: (v, -up, up)},
                {3: (v, up * np.nan, up)}, {2.5: (v, up, up)}):
        with pytest.raises(model.ModelError):
            model.pump_die_params({"calibrated": bad})


def test_calibrated_dies_scale_the_nominal_curves_by_each_side():
    v = np.array([0.15, 0.35, 0.55])
    nominal = (v, {("up", 0, 4): np.array([90e-6, 80e-6, 70e-6]),
                   ("dn", 0, 4): np.array([70e-6, 80e-6, 90e-6])})
    dies = [{"seed": 5, "up": 88e-6, "dn": 72e-6}, {"seed": 2, "up": 80e-6, "dn": 80e-6}]
    out = model.calibrated_dies(dies, nominal, 0.7)
    vv, up, dn = out[5]
    assert up == pytest.approx([99e-6, 88e-6, 77e-6])                  # UP x 1.1, not DN's 0.9
    assert dn == pytest.approx([63e-6, 72e-6, 81e-6])
    assert out[2][1] == pytest.approx(nominal[1][("up", 0, 4)])
    p = model.pump_die_params({"calibrated": out}, (v, {(side, 0, c): nominal[1][(side, 0, 4)]
                                                        for side in ("up", "dn") for c in range(8)}))
    assert list(p["pump_dies"]) == [2, 5]
    for bad in ([{"seed": 5, "up": 88e-6}], [{"seed": 5, "up": -1e-6, "dn": 72e-6}],
                [{"seed": 5, "up": float("nan"), "dn": 72e-6}], dies + [dies[0]],
                [{"up": 80e-6, "dn": 80e-6}]):
        with pytest.raises(model.ModelError):
            model.calibrated_dies(bad, nominal, 0.7)


# ---------------------------------------------------------------- trim codes from the sweep
def sweep_params(icp4=80e-6):
    v = np.array([0.1, 0.35, 0.6])
    p = {"cp_v": v, "f_ref": np.array([250e6]), "r1a": np.array([1650.0]),
         "r1b": np.array([1650.0]), "c1": np.array([80e-12]), "c2": np.array([2e-12]),
         "r3": np.array([2e3]), "c3": np.array([0.5e-12])}
    for c in range(8):
        for s in ("up", "dn"):
            p[f"cp_{s}_normal_{c}"] = np.full(3, icp4 * (5 + c) / 9)
    return p


def test_sweep_trim_codes_centre_each_band_over_its_channels_in_either_order():
    # band 3 locks at Kvco/f 0.4 (code 4, 5.85 MHz nearest 5.66); band 5 at 0.6 and 0.72, whose
    # loop gains at code 0 (Icp 0.56 x) are 0.83 and 1.0 of band 3's (about 4.9 and 5.85 MHz),
    # at code 1 1.0 and 1.2 (5.85 and 7.0 MHz): code 0; band 9 has no channel and keeps its
    # fallback
    a = (sweep_params(), [(8.0, 3, 0.35, 0.4), (8.1, 5, 0.30, 0.72)])
    b = (sweep_params(), [(8.2, 5, 0.40, 0.60)])
    fallback = [7] * 32
    for runs in ([a, b], [b, a]):
        codes, spans = model.sweep_trim_codes(runs, fallback)
        assert codes[3] == 4 and codes[9] == 7
        assert codes[5] == 0
        lo, hi = spans[5]
        assert lo < hi and 4e6 < lo and hi < 8e6
    assert model.sweep_trim_codes([a, b], fallback)[0] == model.sweep_trim_codes([b, a], fallback)[0]


def test_sweep_points_need_every_channel_once(tmp_path):
    lines = [f"note: channel {k / 10:.1f}: band 5, trim 1, VCTRL 350 mV (loop 350 mV), Kvco/f "
             "0.650 /V, Icp 53.7 uA: 6.40 MHz, 0.90 dB (linear, nominal pump)" for k in range(80, 145)]
    p = tmp_path / "command.log"
    p.write_text("\n".join(lines) + "\n")
    pts = model.sweep_points(str(p))
    assert len(pts) == 65 and pts[0] == pytest.approx((8.0, 5, 0.35, 0.65))
    p.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(model.ModelError):
        model.sweep_points(str(p))
    p.write_text("\n".join(lines + lines[:1]) + "\n")
    with pytest.raises(model.ModelError):
        model.sweep_points(str(p))


def test_die_curves_replace_normal_gear_by_the_dies_scaled_sides():
    v = np.array([0.15, 0.35, 0.55])
    cur = {("off", 0, 4): np.array([1e-9, 2e-9, 3e-9])}
    for gear in (0, 1):
        for c in range(8):
            k = (5 + c) / 9 * (4 if gear else 1)
            cur[("up", gear, c)] = np.array([90e-6, 80e-6, 70e-6]) * k
            cur[("dn", gear, c)] = np.array([70e-6, 80e-6, 90e-6]) * k
    out = model.die_curves({"seed": 5, "up": 88e-6, "dn": 72e-6}, v, cur, 0.7)
    assert out[("up", 0, 4)] == pytest.approx([99e-6, 88e-6, 77e-6])   # UP x 1.1
    assert out[("dn", 0, 4)] == pytest.approx([63e-6, 72e-6, 81e-6])   # DN x 0.9
    assert out[("up", 0, 7)] == pytest.approx(cur[("up", 0, 7)] * 1.1)
    assert out[("dn", 0, 0)] == pytest.approx(cur[("dn", 0, 0)] * 0.9)
    for key in (("up", 1, 4), ("dn", 1, 2), ("off", 0, 4)):       # fast gear, leakage kept
        assert out[key] is cur[key]
    assert cur[("up", 0, 4)] == pytest.approx([90e-6, 80e-6, 70e-6])  # the nominal untouched
    with pytest.raises(model.ModelError):
        model.die_curves({"seed": 5, "up": 88e-6, "dn": 0.0}, v, cur, 0.7)


def test_the_hop_deck_runs_again_at_the_finer_step_only_when_ngspice_stops_on_it(tmp_path,
                                                                              monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    steps = []
    monkeypatch.setattr(model, "lpf_hop_deck", lambda c, cal, step: steps.append(step) or "deck")
    monkeypatch.setattr(model.hb, "read_wrdata", lambda path, n: (np.zeros(3), [np.zeros(3)] * 4))
    monkeypatch.setattr(model, "lpf_hop_figures", lambda *a: {"r_zero": 1.0})

    def stalls(text):
        def run(deck, name):
            (tmp_path / f"{name}.log").write_text(text)
            if len(steps) == 1:
                raise model.hb.BenchError("ngspice stopped")
        return run
    monkeypatch.setattr(model.hb, "run", stalls("Timestep too small; time = 2.4e-08"))
    assert model.run_lpf_hop({}, {"c1": 1, "r1a": 1, "r1b": 1}, 12) == {"r_zero": 1.0}
    assert steps == list(model.HOP_STEPS) and steps[1] < steps[0]
    assert (tmp_path / "lpf_hop.stalled.log").exists()
    steps.clear()
    monkeypatch.setattr(model.hb, "run", stalls("some other failure"))
    with pytest.raises(model.hb.BenchError):
        model.run_lpf_hop({}, {"c1": 1, "r1a": 1, "r1b": 1}, 12)
    assert steps == [model.HOP_STEPS[0]]
