"""Tests of the oscillator bench's range and overlap: known spans, worst picks, bad tables."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402
import vco  # noqa: E402

LEVELS = [0.15, 0.3, 0.35, 0.4, 0.55]


def band(lo, hi):
    """Five levels rising from lo to hi (Hz)."""
    return (LEVELS, [lo, lo + 0.3 * (hi - lo), lo + 0.5 * (hi - lo), lo + 0.7 * (hi - lo), hi])


def table(spans):
    """Bands 0..31: the given (lo, hi) GHz for the first ones, the rest far below 4 GHz."""
    t = {}
    for k in range(vco.NBANDS):
        lo, hi = spans[k] if k < len(spans) else (1.0 - 0.01 * k, 1.2 - 0.01 * k)
        t[k] = band(lo * 1e9, hi * 1e9)
    return t


def test_range_known_answer():
    sp = vco.spans(table([(9.0, 10.4), (8.0, 9.3), (7.0, 8.1)]))
    low, high = vco.out_range(sp)
    assert low == pytest.approx(0.69e9 / 2)                          # band 31's low end, halved
    assert high == pytest.approx(5.2e9)                               # band 0's high end, halved


def test_range_picks_the_extremes_in_either_order():
    fast_last = table([(1.5, 1.8), (9.0, 10.0)])
    assert vco.out_range(vco.spans(fast_last))[1] == pytest.approx(5.0e9)
    fast_first = table([(9.0, 10.0), (1.5, 1.8)])
    assert vco.out_range(vco.spans(fast_first))[1] == pytest.approx(5.0e9)
    slow = table([(6.0, 7.0)] + [(0.5, 0.6)] + [(6.0 - 0.1 * k, 7.0 - 0.1 * k) for k in range(1, 30)])
    assert vco.out_range(vco.spans(slow))[0] == pytest.approx(0.25e9)
    reordered = dict(reversed(list(slow.items())))
    assert vco.out_range(vco.spans(reordered))[0] == pytest.approx(0.25e9)


def test_overlap_known_answers():
    # bands 0 and 1 overlap by 0.4 GHz of the narrower 0.9 GHz; bands 1 and 2 leave a gap of
    # 0.2 GHz, bands 2 and 3 serve nothing (below 4 GHz) and are not judged
    ov = vco.overlaps(vco.spans(table([(5.0, 6.0), (4.5, 5.4), (3.5, 4.3), (3.0, 3.8)])))
    assert set(ov) == {(0, 1), (1, 2), (2, 3)}
    assert ov[(0, 1)] == pytest.approx(100 * 0.4 / 0.9)
    assert ov[(1, 2)] == pytest.approx(100 * -0.2 / 0.8)
    assert ov[(2, 3)] == pytest.approx(100 * 0.3 / 0.8)
    assert (3, 4) not in ov


def test_overlap_takes_the_narrower_span_in_either_order():
    wide_first = vco.overlaps(vco.spans(table([(5.0, 7.0), (4.0, 5.5)])))[(0, 1)]
    wide_second = vco.overlaps(vco.spans(table([(5.5, 7.0), (4.0, 6.0)])))[(0, 1)]
    assert wide_first == pytest.approx(100 * 0.5 / 1.5)
    assert wide_second == pytest.approx(100 * 0.5 / 1.5)


def test_overlap_judges_a_pair_with_one_band_serving():
    ov = vco.overlaps(vco.spans(table([(7.5, 8.5), (7.0, 7.9)])))    # band 1 reaches below 7.2
    assert ov[(0, 1)] == pytest.approx(100 * 0.4 / 0.9)
    assert ov[(1, 2)] < 0                                            # band 2 far below: a gap
    assert len(ov) == 2


def test_no_band_serving_fails():
    with pytest.raises(measure.MeasureError):
        vco.overlaps(vco.spans(table([(7.5, 8.5), (7.3, 8.0)])))


@pytest.mark.parametrize("bad", ["missing", "nan", "short", "flat", "falling", "negative", "levels"])
def test_bad_tables_fail(bad):
    t = table([(5.0, 6.0), (4.5, 5.4)])
    if bad == "missing":
        del t[17]
    elif bad == "nan":
        t[3] = (LEVELS, [1e9, float("nan"), 1.1e9, 1.15e9, 1.2e9])
    elif bad == "short":
        t[3] = (LEVELS[:4], [1e9, 1.05e9, 1.1e9, 1.2e9])
    elif bad == "flat":
        t[3] = (LEVELS, [1e9] * 5)
    elif bad == "falling":
        t[3] = band(1.2e9, 1.0e9)
    elif bad == "negative":
        t[3] = (LEVELS, [-1e9, 1.05e9, 1.1e9, 1.15e9, 1.2e9])
    elif bad == "levels":
        t[3] = (list(reversed(LEVELS)), [1e9, 1.05e9, 1.1e9, 1.15e9, 1.2e9])
    with pytest.raises(measure.MeasureError):
        vco.spans(t)


def test_supply_pushing_known_answer_and_sign():
    # 2 % up over 70 mV: ln(1.02)/0.07 = 0.283 /V; swapped ends give the negative
    assert vco.dlnf_dvdd(5.0e9, 5.1e9) == pytest.approx(0.28289, rel=1e-4)
    assert vco.dlnf_dvdd(5.1e9, 5.0e9) == pytest.approx(-0.28289, rel=1e-4)
    assert vco.dlnf_dvdd(5.0e9, 5.1e9, dv=0.14) == pytest.approx(0.14145, rel=1e-4)


@pytest.mark.parametrize("bad", [(0.0, 5e9), (5e9, float("nan")), (-1e9, 5e9)])
def test_supply_pushing_garbled_fails(bad):
    with pytest.raises(measure.MeasureError):
        vco.dlnf_dvdd(*bad)


def test_drift_known_answer_and_order():
    assert vco.drift_pct(5.5e9, 5.0e9) == pytest.approx(10.0)       # faster cold: positive
    assert vco.drift_pct(5.0e9, 5.5e9) == pytest.approx(-9.0909, rel=1e-4)
    with pytest.raises(measure.MeasureError):
        vco.drift_pct(float("nan"), 5e9)


def test_greatest_keeps_sign_in_either_order():
    assert vco.greatest([3.0, -8.0, 5.0]) == -8.0
    assert vco.greatest([5.0, -8.0, 3.0]) == -8.0
    assert vco.greatest([-2.0, 7.5]) == 7.5
    assert vco.greatest([7.5, -2.0]) == 7.5
    for bad in ([], [1.0, float("nan")]):
        with pytest.raises(measure.MeasureError):
            vco.greatest(bad)


def test_other_temperature_header(tmp_path, monkeypatch):
    head = tmp_path / "header.spice"
    head.write_text("* ss\n.include models.pm\n.temp 125\n.param vdd=0.665\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(head))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    path, other = vco.other_temperature_header({"temp": 125.0})
    assert other == -40
    text = open(path).read()
    assert ".temp -40\n" in text and ".temp 125" not in text and ".param vdd=0.665" in text
    path, other = vco.other_temperature_header({"temp": -40.0})
    assert other == 125 and ".temp 125\n" in open(path).read()
    head.write_text("* no temperature\n")
    with pytest.raises(vco.hb.BenchError):
        vco.other_temperature_header({"temp": 25.0})


def test_a_band_that_stops_under_a_long_step_runs_again_at_the_stall_step(tmp_path, monkeypatch):
    import re
    import numpy as np
    import hutil_bench as hb
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "h.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "n.spice"))
    (tmp_path / "h.spice").write_text(".temp 25\n")
    (tmp_path / "n.spice").write_text("\n")
    f_true, steps = 1.2e9, []

    def fake_run(deck, name, folder=None):
        (tmp_path / f"{name}.sp").write_text(deck)
        tstep, tstop = (float(x) for x in re.search(r"^tran (\S+) (\S+)", deck, re.M).groups())
        steps.append(tstep)
        if len(steps) == 1:
            (tmp_path / f"{name}.log").write_text("Timestep too small; time = 1e-9\n")
            raise hb.BenchError("stopped")
        t = np.arange(0, tstop + tstep, tstep / 4)
        v = np.where(np.mod(t * f_true, 1.0) < 0.5, 0.7, 0.0)
        np.savetxt(tmp_path / f"{name}.dat", np.column_stack([t, v, t, -1e-4 + 0 * t]))
        return ""
    monkeypatch.setattr(hb, "run", fake_run)
    c = {"vdd": 0.7, "process": "ss"}
    f, _ = vco.run_steps(31, c, [(0.35, None)], [f_true], vco.SPREAD_NEXT, "b31")
    assert steps[0] > vco.TSTEP_STALL and steps[1] == vco.TSTEP_STALL
    assert f[0] == pytest.approx(f_true, rel=2e-3)
    assert (tmp_path / "b31.stalled.log").exists()
    steps.clear()                                # a stop under the stall step itself fails
    monkeypatch.setattr(vco, "TSTEP_STALL", 20e-12)
    with pytest.raises(hb.BenchError):
        vco.run_steps(31, c, [(0.35, None)], [f_true], vco.SPREAD_NEXT, "b31")
