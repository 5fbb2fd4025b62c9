"""Tests of the waveform measurements: signals with known answers, worst-picks in both orders,
and missing or garbled inputs, which must fail."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure as m  # noqa: E402
import hutil_bench as hb  # noqa: E402


def sine(f, t_end, n_per_cycle=64, phase=0.0):
    t = np.arange(0, t_end, 1 / (f * n_per_cycle))
    return t, np.sin(2 * np.pi * f * t + phase)


def test_crossings_rise_and_fall_at_known_times():
    t, v = sine(1e9, 5.05e-9)
    r = m.crossings(t, v, 0.0, "rise")
    f = m.crossings(t, v, 0.0, "fall")
    # sin rises through zero at k ns and falls at k + 0.5 ns
    assert np.allclose(r[:3], [1e-9, 2e-9, 3e-9], atol=2e-13)   # t = 0 starts at the level: no edge
    assert np.allclose(f[:3], [0.5e-9, 1.5e-9, 2.5e-9], atol=2e-13)
    assert m.crossings(t, v, 0.0, "both").size == r.size + f.size


def test_frequency_of_known_clock():
    edges = np.arange(100) / 3.6e9
    assert m.frequency(edges) == pytest.approx(3.6e9, rel=1e-9)
    assert m.frequency(edges[::2]) == pytest.approx(1.8e9, rel=1e-9)
    assert m.frequency(edges, t_from=50 / 3.6e9) == pytest.approx(3.6e9, rel=1e-9)


@pytest.mark.parametrize("t,v", [([], []), ([0, 1], [0]), ([0, 1, 1], [0, 1, 0]),
                                 ([0, 1, 2], [0, np.nan, 1])])
def test_garbled_waveforms_fail(t, v):
    with pytest.raises(m.MeasureError):
        m.crossings(t, v, 0.5)


def test_frequency_needs_edges():
    with pytest.raises(m.MeasureError):
        m.frequency([1e-9, 2e-9])


def test_phase_error_sign_and_size():
    ref = np.arange(20) * 4e-9
    fb_late = ref + 20e-12
    fb_early = ref - 30e-12
    _, e1 = m.phase_errors(ref, fb_late)
    _, e2 = m.phase_errors(ref, fb_early)
    assert np.allclose(e1, 20e-12)
    assert np.allclose(e2, -30e-12)


def test_settling_time_of_a_decay():
    t = np.arange(0, 1e-6, 4e-9)
    v = 1e-9 * np.exp(-t / 100e-9)
    # |v| < 1 ps after 100 ns x ln(1000) = 690.8 ns; first sample at or after that is 692 ns
    assert m.settling_time(t, v, 1e-12) == pytest.approx(692e-9, abs=1e-12)
    with pytest.raises(m.MeasureError):
        m.settling_time(t, v, 1e-15)


def test_edge_ratio_catches_slip_and_doubling():
    slow = np.arange(50) * 0.2e-9
    assert m.edge_ratio_ok(np.arange(100) * 0.1e-9, slow)
    assert not m.edge_ratio_ok(np.arange(50) * 0.2e-9, slow)          # divides by one
    assert not m.edge_ratio_ok(np.arange(150) * (0.2e-9 / 3), slow)   # divides by three
    fast = np.delete(np.arange(100) * 0.1e-9, 40)                      # one slipped edge
    assert not m.edge_ratio_ok(fast, slow)


def lock_case(f_out=3.6e9, err_early=0.0, err_late=0.0, vco_ratio=2):
    tref = 4e-9
    ref = np.arange(200) * tref
    fb = ref.copy()
    fb[:100] += err_early
    fb[100:] += err_late
    out = np.arange(0, ref[-1] + 1e-9, 1 / f_out)
    vco = np.arange(0, ref[-1] + 1e-9, 1 / (vco_ratio * f_out))
    return m.lock_verdict(ref, fb, out, vco, 3.6e9, tref)


def test_lock_verdict_known_cases():
    assert lock_case()["locked"] == 1
    assert lock_case(f_out=3.6e9 + 2e6)["locked"] == 0
    assert lock_case(f_out=3.6e9 - 2e6)["locked"] == 0
    assert lock_case(vco_ratio=1)["locked"] == 0
    ref = np.arange(200) * 4e-9
    out = np.arange(0, ref[-1] + 1e-9, 1 / 3.6e9)
    v = m.lock_verdict(ref, ref, out, None, 3.6e9, 4e-9)
    assert v["locked"] == 1 and v["divide_by_two"] is None
    assert lock_case(f_out=3.6e9 + 0.5e6)["f_err"] == pytest.approx(0.5e6, rel=1e-3)


def test_lock_verdict_phase_worst_in_both_orders():
    # a large phase error early (outside the last 32 cycles) is not judged; late, it is
    assert lock_case(err_early=1e-9, err_late=5e-12)["locked"] == 1
    assert lock_case(err_early=5e-12, err_late=1e-9)["locked"] == 0
    assert lock_case(err_early=5e-12, err_late=1e-9)["phase_err_max"] == pytest.approx(1e-9)


def test_lock_verdict_tolerances_near_their_values():
    # frequency: 1 MHz allowed; 0.9 MHz passes and 1.1 MHz fails either way (half the
    # tolerance would fail the first, twice it would pass the second)
    assert lock_case(f_out=3.6e9 + 0.9e6)["locked"] == 1
    assert lock_case(f_out=3.6e9 - 0.9e6)["locked"] == 1
    assert lock_case(f_out=3.6e9 + 1.1e6)["locked"] == 0
    assert lock_case(f_out=3.6e9 - 1.1e6)["locked"] == 0
    # phase: a tenth of a REF period (400 ps) by default, either sign
    assert lock_case(err_late=380e-12)["locked"] == 1
    assert lock_case(err_late=-380e-12)["locked"] == 1
    assert lock_case(err_late=420e-12)["locked"] == 0
    assert lock_case(err_late=-420e-12)["locked"] == 0
    tref = 4e-9
    ref = np.arange(200) * tref
    out = np.arange(0, ref[-1] + 1e-9, 1 / 3.6e9)
    v = m.lock_verdict(ref, ref + 95e-12, out, None, 3.6e9, tref, phase_band=100e-12)
    assert v["locked"] == 1
    v = m.lock_verdict(ref, ref + 105e-12, out, None, 3.6e9, tref, phase_band=100e-12)
    assert v["locked"] == 0


@pytest.mark.parametrize("ref, fb", [
    (np.arange(20) * 4e-9, np.r_[np.arange(19) * 4e-9, np.nan]),
    (np.r_[np.arange(19) * 4e-9, np.inf], np.arange(20) * 4e-9),
    (np.arange(20)[::-1] * 4e-9, np.arange(20) * 4e-9),
    (np.arange(20) * 4e-9, np.arange(20)[::-1] * 4e-9),
    (np.arange(20) * 4e-9, np.arange(40).reshape(2, 20) * 4e-9),
])
def test_phase_errors_refuse_garbled_edges(ref, fb):
    with pytest.raises(m.MeasureError):
        m.phase_errors(ref, fb)


def pm_edges(f_out, f_mod, beta, t_end, extra=None):
    """Rising edges of a clock whose phase is beta sin(2 pi f_mod t) (+ extra terms)."""
    n = int(t_end * f_out)
    t = np.arange(n) / f_out
    for _ in range(3):   # solve 2 pi f_out t + phi(t) = 2 pi k by fixed point
        phi = beta * np.sin(2 * np.pi * f_mod * t)
        if extra:
            phi = phi + extra[1] * np.sin(2 * np.pi * extra[0] * t)
        t = (np.arange(n) - phi / (2 * np.pi)) / f_out
    return t


def test_ref_spur_of_known_phase_modulation():
    beta = 2e-3                                   # -60 dBc per sideband
    e = pm_edges(3.6e9, 250e6, beta, 256e-9)
    assert m.ref_spur_dbc(e, 250e6) == pytest.approx(20 * np.log10(beta / 2), abs=0.2)
    e2 = pm_edges(3.6e9, 250e6, 2 * beta, 256e-9)
    assert m.ref_spur_dbc(e2, 250e6) == pytest.approx(20 * np.log10(beta), abs=0.2)


def test_ref_spur_ignores_a_fractional_spur_and_frequency_offset():
    beta = 2e-3
    e = pm_edges(3.6e9 + 0.7e6, 250e6, beta, 256e-9, extra=(100e6, 2e-2))
    assert m.ref_spur_dbc(e, 250e6) == pytest.approx(20 * np.log10(beta / 2), abs=1.0)


def test_ref_spur_needs_a_run():
    with pytest.raises(m.MeasureError):
        m.ref_spur_dbc(np.arange(10) / 3.6e9, 250e6)


def test_mean_power_known_current():
    t = np.linspace(0, 10e-9, 1001)
    i = np.where(t < 5e-9, 1e-3, 3e-3)            # mean 2 mA
    assert m.mean_power(t, i, 0.7) == pytest.approx(1.4e-3, rel=1e-3)
    assert m.mean_power(t, i, 0.7, t_from=5e-9) == pytest.approx(2.1e-3, rel=1e-3)
    with pytest.raises(m.MeasureError):
        m.mean_power(t, i, 0.7, t_from=11e-9)


def test_read_wrdata_missing_and_garbled(tmp_path):
    with pytest.raises(hb.BenchError):
        hb.read_wrdata(str(tmp_path / "none.txt"), 1, t_stop=1)
    p = tmp_path / "bad.txt"
    p.write_text("0 1\n1 x\n")
    with pytest.raises(hb.BenchError):
        hb.read_wrdata(str(p), 1, t_stop=1)
    p.write_text("0 1 0 2\n1 1 1 2\n")
    with pytest.raises(hb.BenchError):
        hb.read_wrdata(str(p), 1, t_stop=1)
    t, (a, b) = hb.read_wrdata(str(p), 2, t_stop=1)
    assert list(b) == [2, 2]


def test_read_wrdata_fails_on_a_waveform_cut_short_of_its_deck(tmp_path):
    (tmp_path / "run.sp").write_text("* deck\n.control\ntran 1p 20n 0 2p\nwrdata wave.dat v(a)\n.endc\n")
    p = tmp_path / "wave.dat"
    p.write_text("0 0\n1e-8 0.7\n2e-8 0.7\n")
    t, (a,) = hb.read_wrdata(str(p), 1)
    assert t[-1] == pytest.approx(20e-9)
    p.write_text("0 0\n1e-8 0.7\n1.9e-8 0.7\n")
    with pytest.raises(hb.BenchError, match="short of its stop time"):
        hb.read_wrdata(str(p), 1)
    with pytest.raises(hb.BenchError, match="short of its stop time"):
        hb.read_wrdata(str(p), 1, t_stop=19.5e-9)
    # no deck that writes it: the stop time is unknown, which fails
    q = tmp_path / "other.dat"
    q.write_text("0 0\n2e-8 0.7\n")
    with pytest.raises(hb.BenchError, match="stop time is not known"):
        hb.read_wrdata(str(q), 1)


def test_netlist_values_at_a_corner():
    c = {"rscale": 1.2, "cscale": 0.8, "cwire": 1.5e-16}
    assert hb.netlist_value("{rscale*1.65k}", c) == pytest.approx(1980.0)
    assert hb.netlist_value("{cscale*80p}", c) == pytest.approx(64e-12)
    assert hb.netlist_value("{cwire}", c) == pytest.approx(1.5e-16)
    assert hb.netlist_value("2f", c) == pytest.approx(2e-15)
    with pytest.raises(hb.BenchError):
        hb.netlist_value("{vscale*2p}", c)


def test_spice_numbers():
    assert hb.spice_number("20n") == pytest.approx(20e-9)
    assert hb.spice_number("1.5meg") == pytest.approx(1.5e6)
    assert hb.spice_number("4ps") == pytest.approx(4e-12)
    assert hb.spice_number("6.6e-08") == pytest.approx(66e-9)
    assert hb.spice_number("2M") == pytest.approx(2e-3)
    with pytest.raises(hb.BenchError):
        hb.spice_number("n20")
    with pytest.raises(hb.BenchError):
        hb.spice_number("80q")


def test_emit_refuses_non_finite(capsys):
    hb.emit("x_ps", 1.5)
    assert capsys.readouterr().out == "x_ps = 1.5\n"
    with pytest.raises(hb.BenchError):
        hb.emit("x_ps", float("nan"))


def test_run_fails_on_a_deck_that_stops_early(tmp_path):
    deck = "stops early\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nquit\necho HUTIL_END\n.endc\n.end\n"
    with pytest.raises(hb.BenchError):
        hb.run(deck, "early", folder=str(tmp_path))
    good = "ends\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho HUTIL_END\n.endc\n.end\n"
    assert "HUTIL_END" in hb.run(good, "good", folder=str(tmp_path))


def test_run_takes_a_singular_matrix_only_before_a_completed_stepping(tmp_path, monkeypatch):
    logs = {
        "solved": "Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check node a\n"
                  "Note: Dynamic gmin stepping completed\nHUTIL_END\n",
        "unsolved": "Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check node a\n"
                    "Warning: Dynamic gmin stepping failed\nNote: Starting source stepping\n"
                    "Note: source stepping completed\nWarning: singular matrix: check node a\n"
                    "HUTIL_END\n",
        "in_transient": "Warning: singular matrix:  check node a\nHUTIL_END\n",
        "next_solved": "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
                       "Note: Starting true gmin stepping\nWarning: singular matrix:  check node a\n"
                       "Warning: True gmin stepping failed\nNote: Starting source stepping\n"
                       "Note: Source stepping completed\nHUTIL_END\n",
        "none_solved": "Note: Starting true gmin stepping\nWarning: singular matrix:  check node a\n"
                       "Warning: True gmin stepping failed\nNote: Starting source stepping\n"
                       "Warning: source stepping failed\nHUTIL_END\n",
    }

    def fake_call(cmd, cwd, stdout, **kw):
        stdout.write(logs[cmd[-1][:-3]])
        return 0
    monkeypatch.setattr(hb.subprocess, "call", fake_call)
    assert "HUTIL_END" in hb.run("deck\n", "solved", folder=str(tmp_path))
    assert "HUTIL_END" in hb.run("deck\n", "next_solved", folder=str(tmp_path))
    for name in ("unsolved", "in_transient", "none_solved"):
        with pytest.raises(hb.BenchError):
            hb.run("deck\n", name, folder=str(tmp_path))


def test_counts_between_known_divider():
    out = np.arange(200) * 0.25e-9                  # 4 GHz
    fb = out[[0, 14, 29, 43, 59]]                   # counts 14, 15, 14, 16
    assert list(m.counts_between(out, fb)) == [14, 15, 14, 16]
    with pytest.raises(m.MeasureError):
        m.counts_between(out, fb[:1])


def fractional_loop_edges(offset):
    """REF at 250 MHz; an output at exactly 14.4 x REF; FB edges after counts of a 14/15
    pattern (mean 14.4), plus a constant FB-to-REF offset."""
    f_out = 3.6e9
    out = np.arange(3000) / f_out
    pattern = [14, 15, 14, 15, 14]                  # mean 14.4
    idx = np.cumsum([0] + pattern * 30)
    fb = out[idx] + offset
    ref = np.arange(len(fb)) * 4e-9
    return ref, fb, out, f_out


def test_residual_phase_removes_the_quantisation_and_keeps_an_offset():
    ref, fb, out, f_out = fractional_loop_edges(0.0)
    _, raw = m.phase_errors(ref, fb)
    assert np.max(np.abs(raw)) > 50e-12             # the pattern walks FB by tens of ps
    _, _, err, counted = m.residual_phase(ref, fb, out, 14.4, f_out)
    assert np.max(np.abs(err)) < 1e-15
    assert counted.mean() == pytest.approx(14.4)
    _, _, err2, _ = m.residual_phase(ref, fb + 30e-12, out + 30e-12, 14.4, f_out)
    assert np.allclose(err2, 30e-12, atol=1e-15)    # FB late by 30 ps reads +30 ps
    _, _, err3, _ = m.residual_phase(ref, fb - 20e-12, out - 20e-12, 14.4, f_out)
    assert np.allclose(err3, -20e-12, atol=1e-15)


def test_frequency_settle_time_of_a_step():
    ref = np.arange(200) * 4e-9
    # 3.6 GHz + 5 MHz until 300 ns, then exactly 3.6 GHz (phase continuous)
    t_step = 300e-9
    n1 = int(t_step * (3.6e9 + 5e6))
    e1 = np.arange(n1) / (3.6e9 + 5e6)
    e2 = e1[-1] + np.arange(1, 3000) / 3.6e9
    out = np.concatenate((e1, e2))
    ts = m.frequency_settle_time(ref, out, 3.6e9, 1e6, 128e-9, 0.0)
    # the 128 ns window holds less than 1 MHz of mean error once it is 4/5 past the step
    assert 300e-9 + 0.75 * 128e-9 < ts < 300e-9 + 128e-9
    assert np.isnan(m.frequency_settle_time(ref[ref < 300e-9], e1, 3.6e9, 1e6, 128e-9, 0.0))


def _pump_charge(t, ref, err, icp, scale=1.0, offset=0.0):
    """Filter charge of a pump that delivers scale x icp x (error - offset) over each pulse."""
    q = np.zeros_like(t)
    for te, e in zip(ref, err):
        t0, t1 = te + min(e, 0.0), te + max(e, 0.0)
        q += scale * icp * (e - offset) * np.clip((t - t0) / (t1 - t0), 0, 1)
    return q


def test_correction_charges_right_pump_and_skipped_cycles():
    t = np.linspace(0, 40e-9, 40001)
    ref = np.array([5e-9, 15e-9, 25e-9, 35e-9])
    err = np.array([30e-12, -40e-12, 2e-12, 50e-12])   # late, early, too small, late
    q = _pump_charge(t, ref, err, 80e-6)
    judged, sign, size, r = m.correction_charges(t, q, ref, err, 25e-12, 80e-6)
    assert (judged, sign, size) == (3, 0, 0)
    assert np.allclose(r, 1.0, atol=1e-3)


def test_correction_charges_catch_a_swapped_pump_and_a_factor_of_two_and_a_half():
    t = np.linspace(0, 40e-9, 40001)
    ref = np.array([5e-9, 15e-9, 25e-9, 35e-9])
    err = np.array([30e-12, -40e-12, 2e-12, 50e-12])
    assert m.correction_charges(t, -_pump_charge(t, ref, err, 80e-6), ref, err, 25e-12,
                                80e-6)[:3] == (3, 3, 3)
    assert m.correction_charges(t, _pump_charge(t, ref, err, 80e-6, 2.5), ref, err, 25e-12,
                                80e-6)[:3] == (3, 0, 3)
    assert m.correction_charges(t, _pump_charge(t, ref, err, 80e-6, 0.4), ref, err, 25e-12,
                                80e-6)[:3] == (3, 0, 3)
    assert m.correction_charges(t, _pump_charge(t, ref, err, 80e-6, 1.8), ref, err, 25e-12,
                                80e-6)[:3] == (3, 0, 0)


def test_correction_charges_take_off_the_static_offset_with_its_sign():
    t = np.linspace(0, 40e-9, 40001)
    ref = np.array([5e-9, 15e-9, 25e-9])
    err = np.array([60e-12, -60e-12, 90e-12])
    q = _pump_charge(t, ref, err, 80e-6, offset=30e-12)
    assert m.correction_charges(t, q, ref, err, 25e-12, 80e-6, offset=30e-12)[:3] == (3, 0, 0)
    # the offset taken the wrong way: 30 ps late becomes 90 ps asked, a third of the charge
    assert m.correction_charges(t, q, ref, err, 25e-12, 80e-6, offset=-30e-12)[2] > 0


def test_correction_charges_window_and_garbled_input():
    t = np.linspace(0, 40e-9, 40001)
    ref = np.array([5e-9, 15e-9, 39.5e-9])             # the last window runs past the end
    err = np.array([30e-12, -40e-12, 40e-12])
    q = _pump_charge(t, ref, err, 80e-6)
    assert m.correction_charges(t, q, ref, err, 25e-12, 80e-6)[0] == 2
    with pytest.raises(m.MeasureError):
        m.correction_charges(t[::-1], q, ref, err, 25e-12, 80e-6)
    with pytest.raises(m.MeasureError):
        m.correction_charges(t, q[:-1], ref, err, 25e-12, 80e-6)
    with pytest.raises(m.MeasureError):
        m.correction_charges(t, q, ref, err, 25e-12, 0.0)


def _die_charge(t, ref, err, up, dn, offset, scale=1.0):
    """Filter charge of a pump with UP and DN currents that gives none at offset: UP's current
    over errors above zero and DN's below, integrated from offset, over each pulse."""
    q = np.zeros_like(t)
    for te, e in zip(ref, err):
        t0, t1 = te + min(e, 0.0), te + max(e, 0.0) + 1e-12
        ask = (up * max(e, 0) + dn * min(e, 0)) - (up * max(offset, 0) + dn * min(offset, 0))
        q += scale * ask * np.clip((t - t0) / (t1 - t0), 0, 1)
    return q


def test_pump_charge_known_answers_for_an_offset_die():
    up, dn = 160e-6, 40e-6
    # UP outweighs DN by 2 fC at zero error: no charge at 2 fC / 40 uA = 50 ps early
    assert m.static_offset(2e-15, (up, dn)) == pytest.approx(-50e-12)
    assert m.static_offset(-2e-15, (up, dn)) == pytest.approx(12.5e-12)
    assert m.static_offset(0.0, (up, dn)) == 0.0
    # an error equal to the offset asks no net charge
    assert m.pump_charge(-50e-12, (up, dn), -50e-12) == 0.0
    # 100 ps late: UP's 100 ps above zero and DN's 50 ps below it, 16 + 2 fC
    assert m.pump_charge(100e-12, (up, dn), -50e-12) == pytest.approx(18e-15)
    # 20 ps early is still 30 ps late of the offset: DN's current, positive
    assert m.pump_charge(-20e-12, (up, dn), -50e-12) == pytest.approx(1.2e-15)
    assert m.pump_charge(-80e-12, (up, dn), -50e-12) == pytest.approx(-1.2e-15)
    # an offset on the late side: 10 ps late is 30 ps early of it, UP's current, negative
    assert m.pump_charge(10e-12, (up, dn), 40e-12) == pytest.approx(-4.8e-15)
    # one current for both is icp x (error - offset)
    assert m.pump_charge(60e-12, 80e-6, -30e-12) == pytest.approx(7.2e-15)


def test_correction_charges_take_sign_and_size_about_the_die_offset():
    up, dn, off = 160e-6, 40e-6, -50e-12
    t = np.linspace(0, 50e-9, 50001)
    ref = np.array([5e-9, 15e-9, 25e-9, 35e-9, 45e-9 - 2e-9])
    # early but late of the offset, early of it, at it, late, 10 ps from it
    err = np.array([-20e-12, -90e-12, -50e-12, 100e-12, -40e-12])
    q = _die_charge(t, ref, err, up, dn, off)
    judged, sign, size, r = m.correction_charges(t, q, ref, err, 25e-12, (up, dn), off)
    assert (judged, sign, size) == (3, 0, 0)
    assert np.allclose(r, 1.0, atol=1e-3)
    # a pump that corrects by the error alone (no offset) has the wrong sign at -20 ps
    wrong = _die_charge(t, ref, err, up, dn, 0.0)
    assert m.correction_charges(t, wrong, ref, err, 25e-12, (up, dn), off)[1] == 1
    # the offset's sign swapped: the cycles are asked other charges than they get
    judged, sign, size, _ = m.correction_charges(t, q, ref, err, 25e-12, (up, dn), -off)
    assert sign + size >= 2
    # UP and DN swapped: 100 ps late asks 4 + 8 fC of 18 fC given, -90 ps asks 6.4 of 1.6 fC
    judged, sign, size, r = m.correction_charges(t, q, ref, err, 25e-12, (dn, up), off)
    assert size >= 1 and np.max(r) > 1.4
    # a factor of 2.5 and of 0.4 on every cycle
    assert m.correction_charges(t, 2.5 * q, ref, err, 25e-12, (up, dn), off)[:3] == (3, 0, 3)
    assert m.correction_charges(t, 0.4 * q, ref, err, 25e-12, (up, dn), off)[:3] == (3, 0, 3)


def test_correction_charges_mirror_offset_on_the_late_side():
    up, dn, off = 40e-6, 160e-6, 50e-12
    t = np.linspace(0, 30e-9, 30001)
    ref = np.array([5e-9, 15e-9, 25e-9])
    err = np.array([20e-12, 90e-12, -60e-12])         # late but early of the offset, late, early
    q = _die_charge(t, ref, err, up, dn, off)
    judged, sign, size, r = m.correction_charges(t, q, ref, err, 25e-12, (up, dn), off)
    assert (judged, sign, size) == (3, 0, 0)
    assert np.allclose(r, 1.0, atol=1e-3)
    assert m.correction_charges(t, -q, ref, err, 25e-12, (up, dn), off)[1] == 3


def test_pump_charge_and_corrections_fail_on_garbled_input():
    t = np.linspace(0, 20e-9, 2001)
    q = np.zeros_like(t)
    for bad in ((0.0, 80e-6), (80e-6, -1e-6), (80e-6, float("nan")), (1e-6, 2e-6, 3e-6), ()):
        with pytest.raises(m.MeasureError):
            m.pump_charge(50e-12, bad, 0.0)
        with pytest.raises(m.MeasureError):
            m.correction_charges(t, q, [4e-9], [50e-12], 25e-12, bad, 0.0)
    with pytest.raises(m.MeasureError):
        m.static_offset(float("nan"), (80e-6, 80e-6))
    with pytest.raises(m.MeasureError):
        m.correction_charges(t, q, [4e-9, 8e-9], [50e-12], 25e-12, 80e-6)
    with pytest.raises(m.MeasureError):
        m.correction_charges(t, q, [4e-9], [50e-12], 25e-12, 80e-6, float("nan"))
    with pytest.raises(m.MeasureError):
        m.correction_charges(t, q, [4e-9], [50e-12], 0.0, 80e-6)


def divider_edges(moduli, t_out=0.25e-9, t0=1e-9):
    """OUT edges every t_out and the FB edges of a divider that counts moduli in turn."""
    fb = t0 + t_out * np.concatenate(([0], np.cumsum(moduli))) + 1e-12
    out = t0 + t_out * np.arange(int(sum(moduli)) + 4)
    return out, fb


def test_modulus_count_errors_known_divider():
    moduli = [8, 8, 14, 15, 7, 16, 14, 15, 14, 9]
    out, fb = divider_edges(moduli)
    asked = np.array(moduli + [14])           # pins at FB edge k govern cycle k
    assert m.modulus_count_errors(out, fb, asked) == (0, len(moduli) - 2)
    wrong = asked.copy()
    wrong[4] = 8                              # one cycle asked 8, counted 7
    assert m.modulus_count_errors(out, fb, wrong) == (1, len(moduli) - 2)
    # the pins read one cycle late (latency off by one) miscount every change
    late = np.concatenate(([8], asked[:-1]))
    assert m.modulus_count_errors(out, fb, late)[0] >= 5
    # the first two cycles are not judged, and a third skipped cycle is one fewer judged
    first = asked.copy()
    first[0] = 3
    assert m.modulus_count_errors(out, fb, first) == (0, len(moduli) - 2)
    assert m.modulus_count_errors(out, fb, asked, skip=3) == (0, len(moduli) - 3)


def test_modulus_count_errors_missing_and_extra_edges():
    moduli = [8, 8, 14, 15, 14, 14, 15, 14]
    out, fb = divider_edges(moduli)
    asked = np.array(moduli + [14])
    extra = np.sort(np.r_[out, out[40] + 0.1e-9])   # a glitch edge inside cycle 3
    assert m.modulus_count_errors(extra, fb, asked)[0] == 1
    missing = np.delete(out, 50)
    assert m.modulus_count_errors(missing, fb, asked)[0] == 1
    # an FB edge missing merges two cycles and leaves the moduli one short: refused
    with pytest.raises(m.MeasureError):
        m.modulus_count_errors(out, np.delete(fb, 5), asked)


@pytest.mark.parametrize("out, fb", [
    (np.arange(100) * 0.25e-9, np.r_[np.arange(9) * 2e-9, np.nan]),
    (np.arange(100)[::-1] * 0.25e-9, np.arange(10) * 2e-9),
    (np.arange(100) * 0.25e-9, np.arange(3) * 2e-9),
])
def test_modulus_count_errors_garbled(out, fb):
    with pytest.raises(m.MeasureError):
        m.modulus_count_errors(out, fb, np.full(np.asarray(fb).size, 8))
