"""Free-running ratio of the tracking divider, f_ilfd / (f_vco/2) with injection off, at tt.

The deck is benches/ilfd_ratio.sp, filled here. Each point is judged against the lock range at its
own VCTRL, converted as the loop model converts it (lock_range, bounds).

Cost: 17 CPU-seconds, 9 s of wall time with its two ngspice runs side by side; 25 CPU-seconds one
run at a time on a loaded machine (development run on 0aa8530).
"""
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import hutil_bench as hb  # noqa: E402
import measure  # noqa: E402
import vco  # noqa: E402

VDD = 0.7
POINTS = [(4, 0.15), (4, VDD - 0.15), (0, VDD / 2), (31, VDD / 2)]
# The divider's lock edges at tt, 25 C, nominal devices, band 16, at each VCTRL the points use:
# (down edge, up edge, free-running ratio there), the edges as f_vco's detuning from the VCO on
# the divider's own code, read by bench ilfd's chirps with that band's plan alone, the ratio by
# this bench's deck (one development run on the cells of 956b121). Every up chirp held to the
# VCO's reach, so the up edges lie beyond the figures, and judging against them is the stricter.
# At 0.15 V the same as the run behind bench model's ILFD_LOCK (-24.1 %, beyond +34.7 %, 0.99);
# the down edge narrows toward the window's upper end, where the stage current is largest.
LOCK_EDGES = {0.15: (-0.2418, 0.3499, 0.9893),
              0.35: (-0.1554, 0.1757, 0.9877),
              0.55: (-0.1140, 0.1371, 0.9867)}
T_SKIP = 1e-9                 # rings settle
DIV_PERIODS = 6               # divider periods measured, at the slow guess
STEPS_PER_CYCLE = 50
JOBS = int(os.environ.get("HUTIL_JOBS", "2"))   # ngspice runs side by side
FOLDER = os.path.join(hb.ROOT, "build", "ilfd_ratio")

DECK = os.path.join(os.path.dirname(os.path.abspath(__file__)), "ilfd_ratio.sp")


def name(band, vctrl):
    return f"ratio_b{band}_{round(vctrl * 1000)}"


def deck(band, vctrl, tstep, tstop, dat):
    """benches/ilfd_ratio.sp filled for one point; a field left unfilled fails."""
    fields = dict(BAND=band, VCTRL_TEXT=f"{vctrl:.3f}", VCTRL=f"{vctrl:.4f}", VDD=VDD,
                  MODELS=f"{hb.PDK_ROOT}/asap7/models/ngspice/7nm_TT.pm",
                  SPICE=os.path.join(hb.ROOT, "spice"),
                  KIT=vco.kit_driver("INVx2_ASAP7_75t_R").rstrip("\n"),
                  TSTEP=f"{tstep:.2e}", TSTOP=f"{tstop:.4e}", DATA=dat,
                  **{f"BI{k}": 0 if (band >> k) & 1 else "{vdd}" for k in range(5)})
    text = open(DECK).read()
    for k, v in fields.items():
        text = text.replace(f"@{k}@", str(v))
    left = sorted(set(re.findall(r"@[A-Z0-9_]+@", text)))
    if left:
        raise hb.BenchError(f"{DECK}: fields {left} not filled")
    return text


def ratio(t, v_vco, v_div, vdd=VDD, t_from=T_SKIP):
    """f_div / (f_vco/2) from the rising edges at vdd/2 after t_from."""
    f_vco = measure.frequency(measure.crossings(t, v_vco, vdd / 2, "rise"), t_from)
    f_div = measure.frequency(measure.crossings(t, v_div, vdd / 2, "rise"), t_from)
    return f_div / (f_vco / 2)


def lock_range(d_down, d_up, r):
    """The loop model's lock range (ilfd_lock_low, ilfd_lock_high: off = half/free - 1, half =
    f_vco/2, free = half x ratio) from edges read as f_vco's detuning from f0, the VCO on the
    divider's own code, where the divider free-runs at r x f0/2: off = (1 + d)/r - 1."""
    if not (r > 0 and -1 < d_down < 0 < d_up) or not np.isfinite(r + d_down + d_up):
        raise measure.MeasureError("lock edges must straddle 0 and the ratio be positive")
    return (1 + d_down) / r - 1, (1 + d_up) / r - 1


def bounds(low, high):
    """The free-running ratios the model locks at: it locks while low <= 1/ratio - 1 <= high
    (model/loop.cpp, Loop::out2_frequency), so ratio in [1/(1 + high), 1/(1 + low)]."""
    if not -1 < low < 0 < high:
        raise measure.MeasureError("a lock range must straddle 0 above -100 %")
    return 1 / (1 + high), 1 / (1 + low)


def point_bounds(vctrl, edges=None):
    """A point's bounds, from the lock range measured at its own VCTRL; none measured fails."""
    edges = LOCK_EDGES if edges is None else edges
    key = round(vctrl, 3)
    if key not in edges:
        raise measure.MeasureError(f"no lock range measured at VCTRL {key} V")
    return bounds(*lock_range(*edges[key]))


def verdict(ratios, limits):
    """(passed, worst name): ratios {name: ratio}, limits {name: (lo, hi)} each point's own
    bounds; passed when every ratio lies in its bounds; the worst is the one farthest outside,
    or nearest an edge when all are inside."""
    if not ratios:
        raise measure.MeasureError("no ratios to judge")
    for k, r in ratios.items():
        if not np.isfinite(r):
            raise measure.MeasureError(f"{k} is not finite")
        if k not in limits:
            raise measure.MeasureError(f"{k} has no lock range")

    def out(k):
        lo, hi = limits[k]
        return max(lo - ratios[k], ratios[k] - hi)
    worst = max(ratios, key=out)
    return all(out(k) <= 0 for k in ratios), worst


def point(band, vctrl):
    f_guess = vco.F0_TT / (1 + vco.ALPHA * band)          # mid-window, tt
    f_fast, f_slow = 1.3 * f_guess, 0.75 * f_guess
    tstep = round(min(1 / (STEPS_PER_CYCLE * f_fast), vco.TSTEP_MAX), 14)
    tstop = T_SKIP + DIV_PERIODS * 2 / f_slow
    n = name(band, vctrl)
    folder = os.path.join(FOLDER, n)
    hb.run(deck(band, vctrl, tstep, tstop, n + ".dat"), n, folder)
    t, (v_vco, v_div) = hb.read_wrdata(os.path.join(folder, n + ".dat"), 2)
    return ratio(t, v_vco, v_div)


def main():
    os.makedirs(FOLDER, exist_ok=True)
    limits = {name(*p): point_bounds(p[1]) for p in POINTS}
    with ThreadPoolExecutor(JOBS) as pool:
        found = list(pool.map(lambda p: point(*p), POINTS))
    ratios = {name(*p): r for p, r in zip(POINTS, found)}
    for k, r in ratios.items():
        hb.emit(k, r)
    ok, worst = verdict(ratios, limits)
    lo, hi = limits[worst]
    where = f"{worst} = {ratios[worst]:.4g}, lock range {lo:.3f} .. {hi:.3f} at its VCTRL"
    if not ok:
        print(f"FAIL: divider free-runs outside its lock range: {where}")
        sys.exit(1)
    print(f"PASS: every ratio inside the lock range at its VCTRL; worst {where}")


if __name__ == "__main__":
    try:
        main()
    except (hb.BenchError, measure.MeasureError, OSError, ValueError) as e:
        hb.fail(str(e))
