"""Tests of the divider bench's measurements: the pushes' holds, the chirps' edges and stop test,
relock on synthetic edge lists with known answers, worst-picks in both orders, band selection, the
draws, and garbled input, which must fail."""
import os
import re
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import cp_seeds  # noqa: E402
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


def test_chirp_held_reads_its_detuning():
    ev = vco_edges(T_END + 0.5e-9, ramp(0.08, T_A, T_B))
    ed = ev[1::2]
    fig, d_hold, drift = ilfd.chirp_edge(ev, ed, F0, T_A, T_END, 1)
    assert fig == pytest.approx(8.0, abs=0.1)
    assert d_hold == pytest.approx(8.0, abs=0.1)
    assert abs(drift) < 1e-6


def test_divider_settling_back_is_credited_no_more_than_the_push():
    ev = vco_edges(T_END + 0.5e-9, ramp(0.08, T_A, T_B))
    ed = ev[1::2].copy()
    late = ed > T_B
    ed[late] -= 0.5e-12 * np.arange(np.count_nonzero(late))     # its phase drawn back in the hold
    fig, d_hold, drift = ilfd.chirp_edge(ev, ed, F0, T_A, T_END, 1)
    assert drift < 0
    assert fig == pytest.approx(8.0, abs=0.02)


def test_chirp_slip_at_known_time_reads_the_detuning_there():
    ev = vco_edges(T_END + 0.5e-9, ramp(0.08, T_A, T_B))
    t_slip = T_A + 0.5 * (T_B - T_A)                  # f_vco 4 % up there
    ed = divider_locked_until(ev, t_slip, F0 / 2)      # then no pull at all
    ed = ed[ed < T_END + 0.5e-9]
    fig, _, _ = ilfd.chirp_edge(ev, ed, F0, T_A, T_END, 1)
    # the last whole divider period before the slip: its mean detuning, read at its middle
    last = ed[ed < t_slip][-2:]
    expected = 8.0 * ((last[0] + last[1]) / 2 - T_A) / (T_B - T_A)
    assert fig == pytest.approx(expected, abs=0.05)
    assert 2.0 < fig < 4.0


def test_down_chirp_and_its_sign():
    ev = vco_edges(T_END + 0.5e-9, ramp(-0.08, T_A, T_B))
    ed = ev[1::2]
    assert ilfd.chirp_edge(ev, ed, F0, T_A, T_END, -1)[0] == pytest.approx(8.0, abs=0.1)
    # read in the wrong direction the same push is a negative detuning, never a margin
    assert ilfd.chirp_edge(ev, ed, F0, T_A, T_END, 1)[0] < 0.5


def test_divider_that_stops_short_fails():
    ev = vco_edges(T_END + 0.5e-9, ramp(0.08, T_A, T_B))
    ed = ev[1::2]
    ed = ed[ed < T_END - 1.6e-9]                      # no edge for four of its 0.4 ns periods
    assert ilfd.chirp_edge(ev, ed, F0, T_A, T_END, 1)[0] == 0.0
    assert ilfd.stopped(ev, ed, T_END)


def test_cut_waveform_is_an_error_not_a_verdict():
    ev = vco_edges(T_END + 0.5e-9, ramp(0.08, T_A, T_B))
    ed = ev[1::2]
    cut = T_END - 0.5e-9
    with pytest.raises(MeasureError):
        ilfd.chirp_edge(ev[ev < cut], ed[ed < cut], F0, T_A, T_END, 1)


def test_chirp_of_a_divider_free_running_ten_percent_off_reads_low():
    ev = vco_edges(T_END + 0.5e-9, ramp(0.08, T_A, T_B))
    ed = np.arange(1, 40) / (F0 / 2 * 0.9)            # never locked
    fig, _, drift = ilfd.chirp_edge(ev, ed, F0, T_A, T_END, 1)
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
        ilfd.chirp_edge(ev, ed, f0, T_A, T_END, 1)


# ---------------------------------------------------------------- a push's hold: phase vs the VCO's

def hold_trains(theta, d=0.08, f=F0, t_end=6e-9):
    """A VCO at f (1 + d) from 0 to t_end, and a divider's rising edges whose phase against it is
    theta[k] VCO cycles at its k-th edge (0: on every second VCO edge)."""
    ev = np.arange(1, int(t_end * f * (1 + d))) / (f * (1 + d))
    idx = 1 + 2 * np.arange(len(theta)) + np.asarray(theta, dtype=float)
    return ev, np.interp(idx, np.arange(ev.size), ev)


HOLD_T0, HOLD_T1 = 0.2e-9, 4.6e-9       # eleven divider periods of 0.4 ns at 5.4 GHz


def test_hold_with_one_slip_reads_unlocked():
    k = np.arange(14)
    theta = 0.1 + np.clip((k - 5) / 2, 0, 1)          # one full slip, over two periods mid-hold
    ev, ed = hold_trains(theta)
    fig, D, span = ilfd.hold_margin(ev, ed, F0, HOLD_T0, HOLD_T1, 1)
    assert D == pytest.approx(8.0, abs=0.05)
    assert span == pytest.approx(1.0, abs=0.01) and fig == 0.0


def test_hold_settling_without_a_slip_reads_locked():
    k = np.arange(14)
    theta = 0.3 * (1 - np.exp(-k / 2.5))              # a quarter cycle and more, settling
    ev, ed = hold_trains(theta)
    fig, D, span = ilfd.hold_margin(ev, ed, F0, HOLD_T0, HOLD_T1, 1)
    assert 0.25 < span < 0.3
    assert fig == pytest.approx(8.0, abs=0.05) and fig == D
    # the two-period hold it replaces read this as 0.3 x (1 - e^-0.4) / 2 = 4.9 % of drift in the
    # first period and credited the push with D less it; the hold reads the detuning held
    # the same train read downward is a detuning the wrong way: a figure under zero, never a margin
    assert ilfd.hold_margin(ev, ed, F0, HOLD_T0, HOLD_T1, -1)[0] == pytest.approx(-8.0, abs=0.05)


def test_hold_drifting_steadily_reads_by_half_a_cycle():
    """A phase drifting at a steady rate with no full slip yet: under half a VCO cycle over the
    hold it reads held (it has not passed where lock is lost, and the hold's ten periods bound how
    near its edge such a divider lies, within about 1 % at a 10 % edge); past half a cycle it has
    passed every lock point a settling phase can reach (a quarter cycle from zero detuning's)
    and reads slipped."""
    k = np.arange(14)
    ev, ed = hold_trains(0.035 * k)                   # 0.39 cycle over the hold's eleven periods
    fig, D, span = ilfd.hold_margin(ev, ed, F0, HOLD_T0, HOLD_T1, 1)
    assert span == pytest.approx(0.035 * 11, abs=0.01) and fig == pytest.approx(8.0, abs=0.05)
    ev, ed = hold_trains(0.06 * k)                    # 0.66 cycle: no full slip, past half one
    fig, D, span = ilfd.hold_margin(ev, ed, F0, HOLD_T0, HOLD_T1, 1)
    assert span == pytest.approx(0.06 * 11, abs=0.01) and fig == 0.0


def test_hold_sees_a_divider_that_stops_late_in_it():
    ev, ed = hold_trains(np.zeros(14))
    late = ed[ed < HOLD_T1 - 0.6e-9]                  # no edge for the hold's last 1.6 periods
    fig, D, span = ilfd.hold_margin(ev, late, F0, HOLD_T0, HOLD_T1, 1)
    assert fig == 0.0 and span > 1.0 and not ilfd.stopped(ev, late, HOLD_T1)
    early = ed[ed < HOLD_T1 - 2.0e-9]                 # five periods without an edge: stopped
    fig, D, span = ilfd.hold_margin(ev, early, F0, HOLD_T0, HOLD_T1, 1)
    assert fig == 0.0 and np.isnan(span) and D == pytest.approx(8.0, abs=0.05)
    assert ilfd.hold_margin(ev, ed, F0, HOLD_T0, HOLD_T1, 1)[0] == pytest.approx(8.0, abs=0.05)


@pytest.mark.parametrize("bad", ["nan", "backwards", "f0", "window", "few_edges", "cut"])
def test_hold_garbled_input_fails(bad):
    ev, ed = hold_trains(np.zeros(14))
    f0, t0, t1 = F0, HOLD_T0, HOLD_T1
    if bad == "nan":
        ed[5] = np.nan
    elif bad == "backwards":
        ed[5], ed[6] = ed[6], ed[5]
    elif bad == "f0":
        f0 = float("nan")
    elif bad == "window":
        t0, t1 = t1, t0
    elif bad == "few_edges":
        t0, t1 = 2.05e-9, 2.5e-9                      # one divider edge in it, the divider running
    else:
        ev = ev[ev < 3e-9]
    with pytest.raises(MeasureError):
        ilfd.hold_margin(ev, ed, f0, t0, t1, 1)


def test_hold_is_long_enough_to_see_a_divider_beyond_its_edge_slip():
    """Adler's law for the divider's phase (VCO cycles a divider period): a divider 1.2 % beyond
    a 10 % edge, entering the hold at its former lock point, moves half a cycle within P_HOLD;
    one 0.2 % inside the edge settles within a quarter cycle."""
    def span(delta, dl=0.10, n=ilfd.P_HOLD, h=1e-3):
        th, out = 0.0, [0.0]
        for _ in range(int(n / h)):
            th += h * 2 * (delta - dl * np.sin(2 * np.pi * th))
            out.append(th)
        return max(out) - min(out)
    assert span(0.112) >= ilfd.SLIP
    assert span(0.098) < 0.25


# ---------------------------------------------------------------- the chirps' stop test

def test_chirp_reads_its_edge_when_the_divider_runs_on_unevenly():
    """A down chirp: locked until f_vco is 12 % down, then the divider runs on out of lock with
    uneven periods, 0.33 and 0.23 ns, and no edge for the last 0.64 ns (one die's chirp end).
    The former stop test (no edge within 1.5 of the last period) read it as stopped and the
    chirp as 0; it reads the edge."""
    t_a, t_b = 0.5e-9, 4.5e-9
    f = lambda t: F0 * (1 - 0.30 * np.clip((t - t_a) / (t_b - t_a), 0, 1))
    ev = vco_edges(t_b + 3e-9, f)
    t_edge = t_a + 0.4 * (t_b - t_a)                  # f_vco 12 % down there
    ed = ev[1::2]
    ed = ed[ed < t_edge]
    ed = np.concatenate((ed, ed[-1] + 1e-9 * np.cumsum(np.tile([0.36, 0.30, 0.42, 0.33, 0.23], 2))))
    t1 = ed[-1] + 0.64e-9
    ed = ed[ed <= t1]
    assert t1 - ed[-1] > 1.5 * (ed[-1] - ed[-2])      # what the former test read as stopped
    assert not ilfd.stopped(ev, ed, t1)
    fig, _, drift = ilfd.chirp_edge(ev, ed, F0, t_a, t1, -1)
    last = ev[1::2][ev[1::2] < t_edge][-2:]          # the last locked period, read at its middle
    assert fig == pytest.approx(30.0 * ((last[0] + last[1]) / 2 - t_a) / (t_b - t_a), abs=0.3)
    assert 10.0 < fig < 12.0 and drift > 20.0


def test_a_truly_stopped_divider_still_reads_stopped():
    ev = np.arange(1, 60) / F0
    ed = ev[1::2]
    t1 = 10e-9
    assert not ilfd.stopped(ev, ed, t1)
    halted = ed[ed < t1 - 1.3e-9]                     # no edge for over three of its 0.4 ns periods
    assert ilfd.stopped(ev, halted, t1)
    assert ilfd.chirp_edge(ev, halted, F0, 2e-9, t1, 1)[0] == 0.0
    assert ilfd.stopped(ev, ed[:1], t1)               # one edge only: no period, stopped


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


# ---------------------------------------------------------------- the draws

CELLS = """* two cells
.subckt hutil_ilfd vdd vss en inj out
Nsp1a p1 vbp vdd vdd pmos_slvt l=40n nfin=2 asej=1e-15 adej=1e-15 psej=1e-7 pdej=1e-7   $ a comment
Nin1a n1 n3 q1 vss nmos_slvt l=20n nfin=2 asej=1e-15 adej=1e-15 psej=1e-7 pdej=1e-7
Cw n1 0 {cwire}
Ninj n1 inj n2 vss nmos_slvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1e-7 pdej=1e-7
.ends hutil_ilfd
.subckt hutil_vco vdd vss out
Nsp1a p1 vbp vdd vdd pmos_slvt l=40n nfin=4 asej=1e-15 adej=1e-15 psej=1e-7 pdej=1e-7
.ends hutil_vco
"""


def drawn(text, tmp_path, seed=3):
    """{(cell, instance): delvtrand} of mismatch_netlist's copy of text."""
    src, dst = tmp_path / "cells.sp", tmp_path / "drawn.sp"
    src.write_text(text)
    n = ilfd.mismatch_netlist(str(src), str(dst), seed)
    out, cell = {}, None
    for line in dst.read_text().splitlines():
        if line.startswith(".subckt"):
            cell = line.split()[1]
        m = re.search(r"delvtrand=(\S+)", line)
        if m:
            out[(cell, line.split()[0])] = float(m.group(1))
    assert n == len(out)
    return out, dst.read_text()


def test_draws_are_keyed_by_seed_cell_and_instance(tmp_path):
    before, text = drawn(CELLS, tmp_path)
    assert len(before) == 4 and "$ a comment" in text and "Cw n1 0 {cwire}" in text
    # each line's draw is cp seeds' rule for (seed, cell, instance name)
    for (cell, inst), v in before.items():
        assert v == round(cp_seeds.line_draw(3, cell, inst), 5)
    # the same instance name in another cell is another draw, and so is another seed
    assert before[("hutil_ilfd", "Nsp1a")] != before[("hutil_vco", "Nsp1a")]
    assert drawn(CELLS, tmp_path, seed=4)[0] != before


def test_adding_a_line_leaves_every_other_lines_draw_unchanged(tmp_path):
    before, _ = drawn(CELLS, tmp_path)
    lines = CELLS.splitlines()
    edited = "\n".join(lines[:2] + ["Nnew x en vss vss nmos_slvt l=20n nfin=2"]
                       + list(reversed(lines[2:6])) + lines[6:]) + "\n"
    after, _ = drawn(edited, tmp_path)
    assert set(after) == set(before) | {("hutil_ilfd", "Nnew")}
    assert all(after[k] == before[k] for k in before)


@pytest.mark.parametrize("bad", ["drawn", "twice", "outside", "no_nfin", "none"])
def test_draws_refuse_lines_they_cannot_key(tmp_path, bad):
    text = {"drawn": CELLS.replace("nfin=1 ", "nfin=1 delvtrand=0.01 "),
            "twice": CELLS.replace("Ninj ", "Nin1a "),
            "outside": CELLS + "Nx a b c d nmos_slvt l=20n nfin=1\n",
            "no_nfin": CELLS.replace("Ninj n1 inj n2 vss nmos_slvt l=20n nfin=1",
                                     "Ninj n1 inj n2 vss nmos_slvt l=20n"),
            "none": ".subckt hutil_ilfd a\nr1 a 0 1k\n.ends hutil_ilfd\n"}[bad]
    with pytest.raises(ilfd.hb.BenchError):
        drawn(text, tmp_path)


MMD = """.subckt hutil_mmd_inv2 vdd vss a y
Nn1 y a vss vss nmos_rvt l=20n nfin=2 delvtrand=0.01108
.ends hutil_mmd_inv2
.subckt hutil_mmd vdd vss rst_n clk m0 m1 m2 m3 m4 out
Xck1 vdd vss clk ckb hutil_mmd_inv2                $ 2 fins
Nnck ck ckb vss vss nmos_rvt l=20n nfin=4 delvtrand=0.03577          $ 4 fins
Npck ck ckb vdd vdd pmos_rvt l=20n nfin=4 delvtrand=0.02329
Xsy1 vdd vss vdd ck rsb sy1 hutil_mmd_dffr
cw1 ckb vss {cwire}
cw2 ck vss {cwire}
cw3 rst vss {cwire}
.ends hutil_mmd
"""


def test_mmd_clock_input_is_cut_with_its_draws():
    sub = ilfd.mmd_clock_input(MMD).splitlines()
    assert sub[0] == ".subckt hutil_mmd_clock_input vdd vss clk"
    assert sub[-1] == ".ends hutil_mmd_clock_input"
    assert [x.split()[0] for x in sub[1:-1]] == ["Xck1", "Nnck", "Npck", "cw1", "cw2"]
    assert "delvtrand=0.03577" in sub[2] and "delvtrand=0.02329" in sub[3]
    assert not any("Xsy1" in x or "cw3" in x for x in sub)


@pytest.mark.parametrize("bad", ["no_mmd", "no_line", "no_draw", "rewired", "off_clk"])
def test_mmd_clock_input_refuses_what_it_cannot_cut(bad):
    text = {"no_mmd": MMD.replace("hutil_mmd vdd", "hutil_mmx vdd"),
            "no_line": MMD.replace("Npck ck", "Npck2 ck"),
            "no_draw": MMD.replace(" delvtrand=0.03577", ""),
            "rewired": MMD.replace("Nnck ck ckb vss", "Nnck ck rst vss"),
            "off_clk": MMD.replace("Xck1 vdd vss clk ckb", "Xck1 vdd vss ck ckb")}[bad]
    with pytest.raises(ilfd.hb.BenchError):
        ilfd.mmd_clock_input(text)


def small_plan(relock_wait=None):
    bands = [4, 10, 5, 11]
    return ilfd.Plan({"vdd": 0.7, "process": "tt", "temp": -40}, 0.15, bands, 11,
                     {b: (b, 0.15, 0.25, 0.07) for b in bands},
                     {b: 0.3e-9 + 0.01e-9 * b for b in bands}, 4, 11, relock_wait=relock_wait)


def test_phases_of_a_plan_add_up_and_read_their_periods():
    p = small_plan()
    ph = ilfd.phases(p.bands, p.t_end)
    assert set(ph) == set(ilfd.PHASES)
    assert sum(ph.values()) == pytest.approx(p.t_end, rel=1e-12)
    periods = sum(0.3e-9 + 0.01e-9 * b for b in (4, 10, 5, 11))
    assert ph["start"] == pytest.approx(1e-9)
    assert ph["holds"] == pytest.approx(2 * ilfd.P_HOLD * periods)
    assert ph["settle"] == pytest.approx(ilfd.P_SETTLE * periods)
    assert ph["relock"] == pytest.approx(ilfd.P_RELOCK * periods)
    assert ph["chirps"] == pytest.approx(ilfd.P_CHIRP * (0.34e-9 + 0.41e-9))
    assert min(ph.values()) > 0
    long = small_plan(relock_wait=ilfd.RELOCK_LONG)
    ph = ilfd.phases(long.bands, long.t_end)
    assert ph["settle"] == pytest.approx(4 * ilfd.RELOCK_LONG) and ph["holds"] == 0


def test_phases_refuse_garbled_plans():
    p = small_plan()
    swapped = [dict(r) for r in p.bands]
    swapped[1]["up_hold"], swapped[1]["up_end"] = swapped[1]["up_end"], swapped[1]["up_hold"]
    missing = [dict(r) for r in p.bands]
    del missing[2]["switch"]
    for bands, t_end in ((swapped, p.t_end), (missing, p.t_end), (p.bands, 1e-9), ([], 1.0)):
        with pytest.raises(MeasureError):
            ilfd.phases(bands, t_end)


COST_LOG = """Transient iterations = 9367
Transient timepoints = 1770
Transient analysis time = 33.6584
HUTIL_END
"""


def test_deck_cost_reads_rusage():
    c = ilfd.deck_cost("stuff\n" + COST_LOG)
    assert c == {"points": 1770, "iterations": 9367}
    note = ilfd.cost_note("lo", small_plan(), c, 7e-12)
    assert note.endswith("1770 time points at a 7.0 ps maximum step, 5.3 Newton iterations each")


@pytest.mark.parametrize("log", ["", COST_LOG.replace("timepoints = 1770", "timepoints = x"),
                                 COST_LOG + COST_LOG,
                                 COST_LOG.replace("iterations = 9367", "iterations = 17")])
def test_deck_cost_refuses_missing_or_garbled_lines(log):
    with pytest.raises(MeasureError):
        ilfd.deck_cost(log)
