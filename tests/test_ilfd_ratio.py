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
    assert r.verdict({"a": 1.0, "b": 0.759, "c": 1.347})[0]
    assert r.verdict({"a": 1.0, "b": 0.758})[0] is False
    assert r.verdict({"a": 1.0, "b": 1.348}) == (False, "b")
    assert r.verdict({"lo": 0.6, "hi": 1.95}) == (False, "hi")
    assert r.verdict({"hi": 1.95, "lo": 0.6}) == (False, "hi")
    assert r.verdict({"lo": 0.2, "hi": 1.5}) == (False, "lo")
    assert r.verdict({"hi": 1.5, "lo": 0.2}) == (False, "lo")
    with pytest.raises(measure.MeasureError):
        r.verdict({})
    with pytest.raises(measure.MeasureError):
        r.verdict({"a": float("nan")})
