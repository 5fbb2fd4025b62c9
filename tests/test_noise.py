"""Tests of the jitter estimate's measurements: known answers, picks in both orders, and missing or
garbled inputs, which must fail."""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import noise as nz  # noqa: E402

F = np.logspace(3, 10, 71)            # the .noise sweep's grid: 10 points a decade


# ---------------------------------------------------------------- integration
def test_flat_phase_noise_against_closed_form():
    # -100 dBc/Hz from 10 kHz to 100 MHz: sigma = sqrt(2 L (f2 - f1)) / (2 pi f)
    want = math.sqrt(2 * 1e-10 * (1e8 - 1e4)) / (2 * math.pi * 3.6e9)
    got = nz.jitter_from_dbc(F, np.full(F.size, -100.0), 3.6e9)
    assert got == pytest.approx(want, rel=1e-3)
    assert got == pytest.approx(6.25e-12, rel=2e-3)


def test_one_over_f_squared_against_closed_form():
    # L = L0 (f0 / f)^2: integral L0 f0^2 (1/f1 - 1/f2)
    l0, f0 = 1e-8, 1e5
    want = math.sqrt(2 * l0 * f0 ** 2 * (1 / 1e4 - 1 / 1e8)) / (2 * math.pi * 3.6e9)
    got = nz.jitter_from_dbc(F, 10 * np.log10(l0 * (f0 / F) ** 2), 3.6e9)
    assert got == pytest.approx(want, rel=1e-3)


def test_integration_band_is_the_one_asked():
    flat = np.full(F.size, 1e-20)
    assert nz.integrate(F, flat, 1e6, 2e6) == pytest.approx(1e-14, rel=1e-3)
    assert nz.integrate(F, flat) == pytest.approx(1e-20 * (1e8 - 1e4), rel=1e-3)


def test_dbc_and_time_psd_agree():
    psd = np.full(F.size, 1e-30)
    back = nz.jitter_from_dbc(F, nz.dbc(psd, 3.6e9), 3.6e9)
    assert back == pytest.approx(math.sqrt(nz.integrate(F, psd)), rel=1e-6)


@pytest.mark.parametrize("f,p", [(F[11:], np.ones(60)),            # starts above 10 kHz
                                 (F[:45], np.ones(45)),             # stops below 100 MHz
                                 (F, np.ones(70)),                  # one value short
                                 (F[::-1], np.ones(71)),            # falling
                                 (F, np.where(F > 1e6, np.nan, 1.0)),
                                 (F, -np.ones(71))])
def test_garbled_spectra_fail(f, p):
    with pytest.raises(nz.NoiseError):
        nz.integrate(f, p)


def test_folding_keeps_the_variance_of_white_noise():
    f = np.linspace(1e3, 10e9, 200001)
    psd = np.full(f.size, 1e-30)
    out = nz.folded(f, psd, 250e6)
    below = f <= 125e6
    assert np.trapezoid(out[below], f[below]) == pytest.approx(np.trapezoid(psd, f), rel=2e-3)


# ---------------------------------------------------------------- the ISF's kick reading
def edge_train(n, period, events, shifts, wobble=0.37e-12, start=1e-9):
    e = start + np.arange(n) * period + wobble * (-1.0) ** np.arange(n)
    for (a, b), s in zip(events, shifts):
        e[e > b] += s
    return e


def test_kick_shifts_read_from_a_synthetic_edge_train():
    period = 1 / 7.2e9
    kicks = [1e-9 + (5 + 4 * k + 0.1 * k) * period for k in range(8)]
    events = [(t - 1.5e-12, t + 1.5e-12) for t in kicks]
    shifts = np.array([0.5, -1.2, 0.3, 0.0, 2.0, -0.7, 0.9, -0.1]) * 1e-12
    e = edge_train(60, period, events, shifts)
    got, t, resid = nz.read_shifts(e, events, 1.3 * period)
    assert np.allclose(got, shifts, atol=1e-16)
    assert t == pytest.approx(period, rel=1e-9)
    assert resid < 1e-16
    # a swapped sign or a factor of 2 would show
    assert not np.allclose(got, -shifts, atol=1e-13) and not np.allclose(got, 2 * shifts, atol=1e-13)


def test_kick_reading_fails_without_clean_edges_or_order():
    period = 1 / 7.2e9
    e = 1e-9 + np.arange(40) * period
    with pytest.raises(nz.NoiseError):        # two kicks with no edge between them
        nz.read_shifts(e, [(2e-9, 2.001e-9), (2.05e-9, 2.051e-9)], 1.3 * period)
    with pytest.raises(nz.NoiseError):        # out of order
        nz.read_shifts(e, [(3e-9, 3.001e-9), (2e-9, 2.001e-9)], 1.3 * period)
    with pytest.raises(nz.NoiseError):        # garbled edges
        nz.read_shifts(e[::-1], [(2e-9, 2.001e-9)], 1.3 * period)


def test_relocking_shifts_and_their_decay():
    period, tau = 1 / 3.6e9, 0.4e-9
    kicks = [2e-9 + k * 3e-9 for k in range(4)]
    amp = np.array([1.0, -0.5, 0.25, 0.8]) * 1e-12
    e = 1e-9 + np.arange(60) * period
    for t, a in zip(kicks, amp):
        e = e + np.where(e > t, a * np.exp(-(e - t) / tau), 0)
    got, tau_got = nz.read_decays(e, kicks, 1.2 * period)
    assert tau_got == pytest.approx(tau, rel=0.05)
    assert np.allclose(got, amp, rtol=0.05, atol=2e-14)


def test_cycle_statistics_in_any_order():
    x = (np.arange(12) + 0.3) / 12
    g = 2.0 + 3.0 * np.cos(2 * np.pi * x)
    want = (2.0, math.sqrt(4 + 4.5))
    order = np.random.default_rng(1).permutation(12)
    for xs, gs in ((x, g), (x[order], g[order]), (x[::-1], g[::-1])):
        dc, rms = nz.cycle_stats(xs, gs)
        assert dc == pytest.approx(want[0], rel=1e-9)
        assert rms == pytest.approx(want[1], rel=1e-9)
    with pytest.raises(nz.NoiseError):
        nz.cycle_stats(x[:3], g[:3])


def test_phase_of_a_kick():
    e = np.arange(10) * 100e-12
    assert nz.phase_of(325e-12, e) == pytest.approx(0.25)
    with pytest.raises(nz.NoiseError):
        nz.phase_of(-1e-12, e)


def test_ring_rate_weights_flicker_by_the_mean_and_white_by_the_rest():
    s_i = np.array([4.0, 2.0, 1.0])            # falling to a white floor of 1
    assert np.allclose(nz.ring_rate((1.0, 3.0), s_i), [4 + 8, 2 + 8, 1 + 8])


# ---------------------------------------------------------------- loop and operating point
def test_filter_and_loop_limits():
    f = np.array([1e3, 1e9])
    z, t1, t3 = nz.filter_response(f, 3.3e3, 80e-12, 2e-12, 2e3, 0.5e-12)
    assert abs(z[0]) == pytest.approx(1 / (2 * math.pi * 1e3 * 82.5e-12), rel=1e-3)
    assert abs(t1[0]) == pytest.approx(80 / 82.5, rel=1e-3)   # R1's noise: split by the capacitors
    h, e, *_ = nz.loop_shapes(f, 80e-6, 0.4, 250e6, 3.3e3, 80e-12, 2e-12, 2e3, 0.5e-12)
    assert abs(h[0]) == pytest.approx(1, abs=1e-4) and abs(h[1]) < 1e-3
    assert abs(e[0]) < 1e-4 and abs(e[1]) == pytest.approx(1, abs=1e-3)


def test_shaping_sides():
    f = np.array([1e3, 1e9])
    loop = (np.array([1.0, 0.0]), np.array([0.0, 1.0]), 0.5)
    out = nz.shaped(f, {"a": ("ref", np.ones(2)), "b": ("vco", np.ones(2)),
                        "c": ("vctrl", np.ones(2))}, loop)
    assert np.allclose(out["a"], [1, 0]) and np.allclose(out["b"], [0, 1])
    assert out["c"][1] == pytest.approx((0.5 / (2 * math.pi * 1e9)) ** 2)
    with pytest.raises(nz.NoiseError):
        nz.shaped(f, {"d": ("out", np.ones(2))}, loop)


def test_band_nearest_mid_window_in_either_order():
    lv = [0.15, 0.3, 0.4, 0.55]
    a = [6.0e9, 6.8e9, 7.3e9, 8.0e9]          # 7.2 GHz at 0.38 V
    b = [6.9e9, 7.4e9, 7.8e9, 8.3e9]          # 7.2 GHz at 0.24 V
    for curves in ({4: a, 3: b}, {3: b, 4: a}):
        band, v, k = nz.choose_band(lv, curves, 7.2e9, 0.7)
        assert band == 4 and v == pytest.approx(0.38) and k == pytest.approx(5e9)
    for curves in ({5: a, 6: a}, {6: a, 5: a}):      # a tie: the lower code
        assert nz.choose_band(lv, curves, 7.2e9, 0.7)[0] == 5
    with pytest.raises(nz.NoiseError):
        nz.choose_band(lv, {0: a}, 9e9, 0.7)
    with pytest.raises(nz.NoiseError):
        nz.choose_band(lv, {0: a[::-1]}, 7.2e9, 0.7)


def test_trim_table(tmp_path):
    codes = nz.trim_table()
    assert len(codes) == 32 and all(0 <= c <= 7 for c in codes)
    p = tmp_path / "t.sv"
    p.write_text("localparam logic [95:0] TRIM_RESET = {{20{3'd2}}, 3'd4};\n")
    with pytest.raises(nz.NoiseError):
        nz.trim_table(str(p))
    p.write_text("localparam logic [95:0] TRIM_RESET = {{30{3'd2}}, 3'd3, 3'd4};\n")
    got = nz.trim_table(str(p))
    assert got[0] == 4 and got[1] == 3 and got[31] == 2


def test_band_rms_of_known_tones():
    fs = 3.6e9
    n = np.arange(2 ** 16)
    x = 1e-12 * np.sin(2 * np.pi * 1e6 * n / fs)
    assert nz.band_rms(x, fs) == pytest.approx(1e-12 / math.sqrt(2), rel=0.02)
    y = 1e-12 * np.sin(2 * np.pi * 500e6 * n / fs)
    assert nz.band_rms(y, fs) < 1e-14
    with pytest.raises(nz.NoiseError):
        nz.band_rms([1.0, np.nan] * 10, fs)


def test_quantisation_needs_a_locked_run():
    ref = np.arange(6000) * 4e-9
    fb = ref + 10e-12
    out2 = np.arange(int(24e-6 * 3.7e9)) / 3.7e9          # 3.7 GHz: not 14.4 x 250 MHz
    with pytest.raises(nz.NoiseError):
        nz.quantisation_figures(ref, fb, out2)
    out2 = np.arange(int(24e-6 * 3.6e9)) / (14.4 * 250e6)
    qj, t_up, t_dn, f_ref = nz.quantisation_figures(ref, fb, out2)
    assert qj < 1e-15 and t_up == pytest.approx(10e-12) and t_dn == 0


def test_slew_of_a_ramp():
    t = np.linspace(0, 100e-12, 1001)
    v = np.clip((t - 20e-12) / 40e-12, 0, 1) * 0.7
    assert nz.rising_slew(t, v, 0.7) == pytest.approx(0.7 / 40e-12, rel=1e-3)
    with pytest.raises(nz.NoiseError):
        nz.rising_slew(t, 0.7 - v, 0.7)


def test_noise_files_missing_or_garbled(tmp_path):
    with pytest.raises(nz.NoiseError):
        nz.read_noise(str(tmp_path / "none.dat"))
    p = tmp_path / "bad.dat"
    p.write_text("1e3 1e-9 1e3\n" * 30)
    with pytest.raises(nz.NoiseError):
        nz.read_noise(str(p))
    good = "".join(f"{f:.6e} 1e-9 {f:.6e} 1e-12\n" for f in F)
    p.write_text(good)
    f, o, i = nz.read_noise(str(p))
    assert f.size == 71 and o[0] == 1e-9 and i[0] == 1e-12


# ---------------------------------------------------------------- the ISF runs, one a section
P_VCO = 1 / 7.2e9


def train_wave(t, edges, vdd=0.7):
    """A wave rising through vdd/2 at each of edges (a sine between them)."""
    phase = np.interp(t, edges, np.arange(edges.size))
    return vdd / 2 + 0.3 * np.sin(2 * np.pi * phase)


def isf_run(section, shift_of, line_level=None):
    """Synthetic waveforms of one section's run: the VCO's edges stepped by shift_of(k, kick)
    after each of its kicks (or, for the divider, OUT2's edges decaying back), lines flat at
    0.25 V with the plan's triangles on them."""
    plan, stop = nz.isf_plan(P_VCO, section)
    t = np.arange(0, stop + P_VCO, P_VCO / 120)
    n = np.arange(int(stop / P_VCO) + 4)
    vco = nz.T_START + (n - 18) * P_VCO + 0.3e-12 * (-1.0) ** n
    div = nz.T_START + (n[::2] - 18) * P_VCO
    lines = {"vbp": np.full(t.size, 0.25), "vbn": np.full(t.size, 0.25)}
    for k, p in enumerate(plan):
        if section == "line":
            lines[p[3]] += np.interp(t, [p[0] - p[1] / 2, p[0], p[0] + p[1] / 2], [0, 0.01, 0])
        if section == "div":
            div = div + np.where(div > p[0], shift_of(k, p) * np.exp(-(div - p[0]) / 0.4e-9), 0)
        else:
            vco = vco + np.where(vco > p[0] + p[1] / 2, shift_of(k, p), 0)
    n1 = train_wave(t, vco)
    w = {"vco": n1, "out2": train_wave(t, div), **lines}
    for ring in ("vco", "div"):
        w.update({f"x{ring}.n1": n1, f"x{ring}.p1": np.full(t.size, 0.5),
                  f"x{ring}.q1": np.full(t.size, 0.2)})
    return t, w, plan


def test_isf_sections_carry_the_kicks_of_one_section_each():
    for sec, count in (("vco", 20), ("line", 4), ("div", 10)):
        plan, stop = nz.isf_plan(P_VCO, sec)
        assert len(plan) == count and {p[2] for p in plan} == {sec}
        assert plan[0][0] >= nz.T_START - 1e-15 and plan[-1][0] < stop - 3 * P_VCO
    vco, _ = nz.isf_plan(P_VCO, "vco")
    slot = np.round((np.array([p[0] for p in vco]) - nz.T_START) / P_VCO, 9) % nz.VCO_GAP
    assert np.allclose(slot, np.repeat(np.arange(10) / 10, 2))      # both groups at each phase
    div, _ = nz.isf_plan(P_VCO, "div")
    slot = np.round((np.array([p[0] for p in div]) - div[0][0]) / (2 * P_VCO), 9) % nz.DIV_GAP
    assert np.allclose(slot, np.repeat(np.arange(5) / 5, 2))
    with pytest.raises(nz.NoiseError):
        nz.isf_plan(P_VCO, "lines")


def test_isf_figures_read_each_section_from_its_own_run():
    vco_shift = lambda k, p: (0.05 + 0.01 * k) * 1e-12 * (1 if p[3][0] == "p1" else -1)
    sens = {"vbp": -20.0, "vbn": 35.0}                 # shift per volt-second of excursion
    line_shift = lambda k, p: sens[p[3]] * 0.01 * p[1] / 2
    div_shift = lambda k, p: (0.2 + 0.05 * k) * 1e-12
    runs = {"div": isf_run("div", div_shift), "line": isf_run("line", line_shift),
            "vco": isf_run("vco", vco_shift)}
    out = nz.isf_figures(runs, 0.7, P_VCO)
    for grp, sign in (("p1", 1), ("q1", -1)):
        ph, g = out["groups"][("vco", grp)]
        k = np.arange(10) * 2 + (grp == "q1")
        assert np.allclose(g * nz.KICK_Q, sign * (0.05 + 0.01 * k) * 1e-12, rtol=0.02, atol=2e-16)
        assert np.all(np.abs((ph - np.arange(10) / 10 + 0.5) % 1 - 0.5) < 0.02)
        _, a = out["groups"][("div", grp)]
        k = np.arange(5) * 2 + (grp == "q1")
        assert np.allclose(a * nz.KICK_Q, (0.2 + 0.05 * k) * 1e-12, rtol=0.05)
    assert out["line_sens"]["vbp"] == pytest.approx(sens["vbp"], rel=0.02)
    assert out["line_sens"]["vbn"] == pytest.approx(sens["vbn"], rel=0.02)
    assert out["div_tau"] == pytest.approx(0.4e-9, rel=0.05)
    assert out["resid"] < 1e-15 and out["line_fit"] < 0.01
    assert out["bias"][("vco", "p1")] == pytest.approx(0.5)
    assert out["bias"][("div", "q1")] == pytest.approx(0.2)
    # two triangles of 0.02 P V s on vbp, pooled over the runs' 84 + 46 + 68 settled periods
    assert out["bias"]["vbp"] == pytest.approx(0.25 + 0.04 / 198, abs=5e-6)


def test_isf_figures_fail_without_a_section_or_with_foreign_kicks():
    runs = {sec: isf_run(sec, lambda k, p: 0.1e-12) for sec in nz.ISF_SECTIONS}
    with pytest.raises(nz.NoiseError):
        nz.isf_figures({k: v for k, v in runs.items() if k != "div"}, 0.7, P_VCO)
    with pytest.raises(nz.NoiseError):
        nz.isf_figures({**runs, "line": runs["vco"]}, 0.7, P_VCO)
    with pytest.raises(nz.NoiseError):
        nz.isf_figures({**runs, "vco": runs["vco"][:2] + ([],)}, 0.7, P_VCO)
