"""Tests of the divider bench's measurements: margins and relock on synthetic edge lists with known
answers, worst-picks in both orders, band selection, and garbled input, which must fail."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import ilfd  # noqa: E402
from measure import MeasureError  # noqa: E402

F0 = 5e9


def vco_edges(t_end, f_of_t, t0=0.0, dt=1e-14):
    """Rising edges of a clock whose frequency follows f_of_t (phase integrated on a fine grid)."""
    t = np.arange(t0, t_end, dt)
    ph = np.concatenate(([0.0], np.cumsum(f_of_t(t[:-1]) * dt)))
    k = np.arange(1, int(ph[-1]))
    return np.interp(k, ph, t)


def ramp(d_max, t_a, t_b):
    """f_vco rising linearly by d_max (a fraction) from t_a to t_b, then held."""
    return lambda t: F0 * (1 + d_max * np.clip((t - t_a) / (t_b - t_a), 0, 1))


def divider_locked_until(ev, t_slip, f_free):
    """A divide-by-two on every second VCO edge until t_slip, then free-running at f_free."""
    held = ev[::2]
    held = held[held < t_slip]
    free = held[-1] + np.arange(1, 200) / f_free
    return np.concatenate((held, free))


T_A, T_B, T_END = 1e-9, 3e-9, 4e-9


def test_held_push_reads_the_push():
    ev = vco_edges(T_END + 0.5e-9, ramp(0.08, T_A, T_B))
    ed = ev[1::2]
    fig, d_hold, drift = ilfd.side_margin(ev, ed, F0, T_A, T_END, 1)
    assert fig == pytest.approx(8.0, abs=0.1)
    assert d_hold == pytest.approx(8.0, abs=0.1)
    assert abs(drift) < 1e-6


def test_divider_settling_back_is_credited_no_more_than_the_push():
    ev = vco_edges(T_END + 0.5e-9, ramp(0.08, T_A, T_B))
    ed = ev[1::2].copy()
    late = ed > T_B
    ed[late] -= 0.5e-12 * np.arange(np.count_nonzero(late))     # its phase drawn back in the hold
    fig, d_hold, drift = ilfd.side_margin(ev, ed, F0, T_A, T_END, 1)
    assert drift < 0
    assert fig == pytest.approx(8.0, abs=0.02)


def test_slip_at_known_time_reads_the_detuning_there():
    ev = vco_edges(T_END + 0.5e-9, ramp(0.08, T_A, T_B))
    t_slip = T_A + 0.5 * (T_B - T_A)                  # f_vco 4 % up there
    ed = divider_locked_until(ev, t_slip, F0 / 2)      # then no pull at all
    ed = ed[ed < T_END + 0.5e-9]
    fig, _, _ = ilfd.side_margin(ev, ed, F0, T_A, T_END, 1)
    # the last whole divider period before the slip: its mean detuning, read at its middle
    last = ed[ed < t_slip][-2:]
    expected = 8.0 * ((last[0] + last[1]) / 2 - T_A) / (T_B - T_A)
    assert fig == pytest.approx(expected, abs=0.05)
    assert 2.0 < fig < 4.0


def test_down_push_and_its_sign():
    ev = vco_edges(T_END + 0.5e-9, ramp(-0.08, T_A, T_B))
    ed = ev[1::2]
    assert ilfd.side_margin(ev, ed, F0, T_A, T_END, -1)[0] == pytest.approx(8.0, abs=0.1)
    # read in the wrong direction the same push is a negative detuning, never a margin
    assert ilfd.side_margin(ev, ed, F0, T_A, T_END, 1)[0] < 0.5


def test_divider_that_stops_short_fails():
    ev = vco_edges(T_END + 0.5e-9, ramp(0.08, T_A, T_B))
    ed = ev[1::2]
    ed = ed[ed < T_END - 1.0e-9]                      # the divider's edges end 1 ns early
    assert ilfd.side_margin(ev, ed, F0, T_A, T_END, 1)[0] == 0.0
    assert ilfd.stopped(ev, ed, T_END)


def test_cut_waveform_is_an_error_not_a_verdict():
    ev = vco_edges(T_END + 0.5e-9, ramp(0.08, T_A, T_B))
    ed = ev[1::2]
    cut = T_END - 0.5e-9
    with pytest.raises(MeasureError):
        ilfd.side_margin(ev[ev < cut], ed[ed < cut], F0, T_A, T_END, 1)


def test_divider_free_running_off_by_ten_percent_gives_a_low_figure():
    ev = vco_edges(T_END + 0.5e-9, ramp(0.08, T_A, T_B))
    ed = np.arange(1, 40) / (F0 / 2 * 0.9)            # never locked
    fig, _, drift = ilfd.side_margin(ev, ed, F0, T_A, T_END, 1)
    assert fig < 0.0
    assert drift > 10.0


@pytest.mark.parametrize("bad", ["nan", "backwards", "empty", "f0"])
def test_garbled_input_fails(bad):
    ev = vco_edges(T_END + 0.5e-9, ramp(0.08, T_A, T_B))
    ed = ev[1::2].copy()
    f0 = F0
    if bad == "nan":
        ed[5] = np.nan
    elif bad == "backwards":
        ed[5], ed[6] = ed[6], ed[5]
    elif bad == "empty":
        ev = ev[:0]
    else:
        f0 = 0.0
    with pytest.raises(MeasureError):
        ilfd.side_margin(ev, ed, f0, T_A, T_END, 1)


def test_relock_known_answers():
    ev = np.arange(1, 200) / F0
    ed = ev[1::2]
    assert ilfd.locked(ev, ed, 5e-9, 10e-9)
    # one period holding three VCO edges near the window's end: not locked
    ed_slip = np.concatenate((ed[ed < 9e-9], ed[ed >= 9e-9] + 1 / F0))
    assert not ilfd.locked(ev, ed_slip, 5e-9, 10e-9)
    # two VCO edges a period, but its phase still moving 3 % a period: not settled
    ed_drift = 2 / F0 * np.cumsum(np.full(60, 1.03))
    assert not ilfd.locked(ev, ed_drift, 5e-9, 10e-9)
    # no divider period in the window
    assert not ilfd.locked(ev, ed[ed < 5e-9], 5e-9, 10e-9)


def test_relock_failures_counts_and_refuses_garbage():
    assert ilfd.relock_failures([True, False, True, False]) == 2
    assert ilfd.relock_failures([True] * 5) == 0
    for bad in ([], [1, 0], [True, None]):
        with pytest.raises(MeasureError):
            ilfd.relock_failures(bad)


def test_worst_in_both_orders():
    assert ilfd.worst([12.5, 4.9]) == 4.9
    assert ilfd.worst([4.9, 12.5]) == 4.9
    for bad in ([], [3.0, np.nan]):
        with pytest.raises(MeasureError):
            ilfd.worst(bad)


def test_selectable_bands_known_answer():
    g = 1e9
    f = {3: 8.6 * g, 4: 7.9 * g, 5: 7.3 * g, 6: 6.8 * g, 7: 5.5 * g, 8: 4.1 * g, 9: 3.95 * g,
         10: 3.7 * g}
    # inside 4.0..7.2 GHz: 6, 7, 8; code 5 is 0.1 GHz above 7.2 against code 6's 0.4 below: nearer;
    # code 9 is 0.05 below 4.0 against code 8's 0.1 above: nearer; 4 and 10 are farther
    assert ilfd.selectable(f) == [5, 6, 7, 8, 9]
    # code 5 at 7.75 GHz (0.55 above, code 6 0.4 below): the search never keeps it, unless within
    # one count (62.5 MHz) of code 6's distance
    assert ilfd.selectable({**f, 4: 8.2 * g, 5: 7.75 * g}) == [6, 7, 8, 9]
    assert ilfd.selectable({**f, 4: 8.2 * g, 5: 7.65 * g}) == [5, 6, 7, 8, 9]


def test_selectable_at_the_ends_of_the_bank():
    g = 1e9
    # the slowest code still above 4.0 GHz: the search lands on it for the low targets
    f = {27: 5.0 * g, 28: 4.6 * g, 29: 4.3 * g, 30: 4.15 * g, 31: 4.05 * g, 26: 7.5 * g}
    assert ilfd.selectable(f) == [26, 27, 28, 29, 30, 31]
    # the fastest code below 7.2 GHz at the other end
    f = {0: 7.0 * g, 1: 6.5 * g, 2: 3.9 * g, 3: 3.7 * g}
    assert ilfd.selectable(f) == [0, 1, 2]


@pytest.mark.parametrize("bad", ["order", "short_high", "short_low", "nan"])
def test_selectable_garbled_fails(bad):
    g = 1e9
    f = {4: 7.9 * g, 5: 7.3 * g, 6: 6.8 * g, 7: 5.5 * g, 8: 4.1 * g, 9: 3.95 * g}
    if bad == "order":
        f[6], f[7] = f[7], f[6]
    elif bad == "short_high":
        f = {b: v for b, v in f.items() if v < 7.2 * g}
    elif bad == "short_low":
        f = {b: v for b, v in f.items() if v > 4.0 * g}
    else:
        f[7] = float("nan")
    with pytest.raises(MeasureError):
        ilfd.selectable(f)


def test_order_enters_each_band_from_far():
    seq, start = ilfd.order([5, 6, 7, 8, 9, 10])
    assert seq == [5, 8, 6, 9, 7, 10]
    assert start == 10
    assert min(abs(a - b) for a, b in zip([start] + seq, seq)) >= 2


def test_vco_cycles_interpolates_and_refuses_outside():
    ev = np.array([0.0, 1.0, 2.0, 4.0])
    assert ilfd.vco_cycles(ev, [0.5, 3.0]) == pytest.approx([0.5, 2.5])
    with pytest.raises(MeasureError):
        ilfd.vco_cycles(ev, [5.0])


def write_log(folder, run, text):
    d = folder / "spec" / "ilfd" / run
    d.mkdir(parents=True)
    (d / "command.log").write_text(text)


def test_tables_read_logs_and_record_failed_runs(tmp_path):
    good = ("# seed 3: delvtrand sigma 25 mV on 285 transistor lines\n"
            "# band 4 vctrl 0.150: f0 6.280 GHz; up 9.09 % (hold D 9.09 %, drift -0.026 %), "
            "down 4.71 % (hold D 9.10 %, drift 0.394 %)\nmargin_pct = 4.71\n"
            "# band 5 vctrl 0.150: f0 6.0 GHz; up 9.5 % (x), down 9.2 % (y)\nmargin_pct = 9.2\n"
            "relock_failures = 0\n# cost: 275 s of ngspice CPU, 157 s of wall time\n")
    write_log(tmp_path, "tt_temp_125", good)
    write_log(tmp_path, "ss_temp_-40", "# seed 3: x\nbench error: ngspice reported 'Error'\n")
    text, failed = ilfd.sweep_table(str(tmp_path))
    assert failed
    assert "4.71 (4), relock 0" in text
    assert "tt_temp_125, VCTRL 0.15 V, seed 3, band 4: 4.71 %" in text
    assert "run failed: ngspice reported" in text
    text, failed = ilfd.ci_table(str(tmp_path))
    assert failed and "| 4.71 (4) | 9.20 |" in text
    with pytest.raises(MeasureError):
        ilfd.read_logs(str(tmp_path / "nothing"))


def test_law_inverse_clips_to_the_levels_the_law_holds():
    # the ring stopped below -0.15 V: the law starts there, so a push asking for more stops there
    law = {-0.15: 3.0e9, 0.0: 3.3e9, 0.15: 3.6e9, 0.35: 4.0e9, 0.55: 4.4e9}
    assert ilfd.law_inverse(law, 0.5, 0.15) == -0.15
    assert ilfd.law_inverse(law, 1.5, 0.15) == 0.55
    assert abs(ilfd.law_inverse(law, 4.0 / 3.6, 0.15) - 0.35) < 1e-9
    assert abs(ilfd.law_inverse(law, 3.3 / 3.6, 0.15) - 0.0) < 1e-9


def test_run_vco_alone_drops_only_stalled_law_segments(tmp_path, monkeypatch):
    t = np.linspace(0, 4e-9, 40001)
    period = np.where(t < 2e-9, 0.2e-9, 0.9e-9)         # fast, then nearly stopped
    phase = np.cumsum(np.r_[0, np.diff(t)] / period)
    v = 0.35 + 0.35 * np.sin(2 * np.pi * phase)
    monkeypatch.setattr(ilfd.hb, "run", lambda *a, **k: None)
    monkeypatch.setattr(ilfd.hb, "read_wrdata", lambda *a, **k: (t, (v,)))
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    law = [("law", 16, 0.35, 0.2e-9, 1.9e-9), ("law", 16, -0.6, 2.2e-9, 3.8e-9)]
    out = ilfd.run_vco_alone("x", "", law, str(tmp_path), 3)
    assert abs(out[0][3] - 5e9) / 5e9 < 0.01 and out[1][3] is None
    band = [("band", 16, 0.35, 2.2e-9, 3.8e-9)]
    with pytest.raises(ilfd.MeasureError):
        ilfd.run_vco_alone("x", "", band, str(tmp_path), 3)
