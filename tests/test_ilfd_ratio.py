"""Tests of the divider's free-running ratio check: known ratios, bad waveforms, the verdict."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import ilfd_ratio as r  # noqa: E402
import measure  # noqa: E402


def clock(t, f):
    return 0.35 + 0.35 * np.sin(2 * np.pi * f * t)


def test_known_ratios():
    t = np.arange(0, 5e-9, 1e-12)
    vco = clock(t, 8e9)
    assert r.ratio(t, vco, clock(t, 4e9)) == pytest.approx(1.0, rel=1e-6)
    assert r.ratio(t, vco, clock(t, 8e9)) == pytest.approx(2.0, rel=1e-6)


@pytest.mark.parametrize("div", ["flat", "short", "nan"])
def test_bad_waveforms_raise(div):
    t = np.arange(0, 5e-9, 1e-12)
    v = {"flat": np.zeros_like(t), "short": clock(t, 4e9)[:10],
         "nan": np.where(t > 2e-9, np.nan, clock(t, 4e9))}[div]
    with pytest.raises(measure.MeasureError):
        r.ratio(t, clock(t, 8e9), v)


def test_verdict_inside_outside_and_edges():
    lim = {k: (0.759, 1.347) for k in ("a", "b", "c", "lo", "hi")}
    assert r.verdict({"a": 1.0, "b": 0.759, "c": 1.347}, lim)[0]
    assert r.verdict({"a": 1.0, "b": 0.758}, lim)[0] is False
    assert r.verdict({"a": 1.0, "b": 1.348}, lim) == (False, "b")
    assert r.verdict({"lo": 0.6, "hi": 1.95}, lim) == (False, "hi")
    assert r.verdict({"hi": 1.95, "lo": 0.6}, lim) == (False, "hi")
    assert r.verdict({"lo": 0.2, "hi": 1.5}, lim) == (False, "lo")
    assert r.verdict({"hi": 1.5, "lo": 0.2}, lim) == (False, "lo")
    with pytest.raises(measure.MeasureError):
        r.verdict({}, lim)
    with pytest.raises(measure.MeasureError):
        r.verdict({"a": float("nan")}, lim)
    with pytest.raises(measure.MeasureError):
        r.verdict({"z": 1.0}, lim)                        # a point with no lock range


def test_bounds_are_the_models_conversion_with_unequal_edges():
    """The model locks while low <= 1/ratio - 1 <= high: with edges -10 % and +40 % the ratio
    must lie in [1/1.4, 1/0.9] = [0.714, 1.111]. The swapped conversion, 1 + edge = [0.9, 1.4],
    passes 1.2 (which cannot lock) and fails 0.8 (which locks)."""
    lo, hi = r.bounds(-0.10, 0.40)
    assert (lo, hi) == pytest.approx((1 / 1.4, 1 / 0.9), abs=1e-12)
    lim = {"x": (lo, hi)}
    assert r.verdict({"x": 1.2}, lim)[0] is False
    assert r.verdict({"x": 0.8}, lim)[0] is True
    swapped = {"x": (1 - 0.10, 1 + 0.40)}
    assert r.verdict({"x": 1.2}, swapped)[0] is True and r.verdict({"x": 0.8}, swapped)[0] is False
    # the model's own test on those ratios agrees with the bounds
    for ratio in (0.70, 0.72, 0.8, 1.0, 1.1, 1.12, 1.2):
        assert (lo <= ratio <= hi) == (-0.10 <= 1 / ratio - 1 <= 0.40)
    for bad in ((0.1, 0.4), (-0.1, -0.05), (-1.2, 0.4)):
        with pytest.raises(measure.MeasureError):
            r.bounds(*bad)


def test_lock_range_from_chirp_edges_known_answer():
    # bench model's ILFD_LOCK came from -24.1 % and +34.7 % of f_vco/2 at a ratio of 0.99
    assert r.lock_range(-0.241, 0.347, 0.99) == pytest.approx((-0.2333, 0.3606), abs=1e-4)
    # edges read off f0 on a divider free-running fast (ratio 1.05): both shift down
    low, high = r.lock_range(-0.10, 0.20, 1.05)
    assert (low, high) == pytest.approx((0.9 / 1.05 - 1, 1.2 / 1.05 - 1), abs=1e-12)
    # the bounds on the ratio are then r_m / (1 + up edge) .. r_m / (1 + down edge)
    assert r.bounds(low, high) == pytest.approx((1.05 / 1.2, 1.05 / 0.9), abs=1e-12)
    for bad in ((0.05, 0.1, 1.0), (-0.1, -0.01, 1.0), (-0.1, 0.1, 0.0), (-0.1, 0.1, float("nan"))):
        with pytest.raises(measure.MeasureError):
            r.lock_range(*bad)


def test_each_point_is_judged_against_its_own_window_end():
    """The upper window end's down edge is the narrowest: a ratio of 1.2 sits inside the lower
    end's range and outside the upper end's, and must fail there."""
    lo_end, hi_end = r.point_bounds(0.15), r.point_bounds(r.VDD - 0.15)
    assert hi_end[1] < 1.2 < lo_end[1]
    lim = {r.name(b, v): r.point_bounds(v) for b, v in r.POINTS}
    ratios = {k: 1.0 for k in lim}
    assert r.verdict(ratios, lim)[0]
    assert r.verdict({**ratios, "ratio_b4_150": 1.2}, lim)[0]
    assert r.verdict({**ratios, "ratio_b4_550": 1.2}, lim) == (False, "ratio_b4_550")
    # every point has a measured range; a VCTRL without one fails
    with pytest.raises(measure.MeasureError):
        r.point_bounds(0.25)
    # the planted full-width divider free-runs near f_vco: outside every range
    assert all(not (a <= 1.6 <= b) for a, b in lim.values())
