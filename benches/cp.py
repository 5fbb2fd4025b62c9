"""Bench cp: the charge pump's calibration on the nominal die at the corner.

The nominal hutil_bias feeding the nominal hutil_cp (spice/hutil_cp.sp), hold high, trim code 4:
the calibration's successive approximation by the logic's rule (hutil_cpcal) on csense against
cref, its comparator's switching point at 0 (the nominal hutil_cmp's halves are drawn alike);
then UP and DN at mid-window at the code found (benches/cp_seeds.py: run_die, the same decks as
bench model's dies). Prints the code, whether the search ended at an end of the code still on the
wrong side, UP/DN and Icp x R1 against nominal (80 uA x 10 k at the corner's rscale), for the
plan's design targets on the calibrated pump (Icp x R1 within -15 % / +10 %, UP/DN within 5 %).

The rule stands in for the logic and the comparator: the same calibration with hutil_cpcal (by
d_cosim) clocking hutil_cmp on cref and csense on transistors is `make cp-cal-tr`
(benches/cp_cal_tr.py), outside CI for its cost (9.3 CPU-minutes at tt against this bench's
one), and it ends near code 0 where this bench finds 12 at tt: the comparator's kickback on
csense (Design failures, hutil_cp and hutil_bias). Bench model's eight dies keep the rule too
(cp seeds).

It is the short bench that carries the pump's calibration: the planted calibration-resistor slip
(tests/faults/cp_cal_resistor_doubled.patch) is aimed at its rows, not at bench model's.

Cost: one calibration of two decks and one mid-window deck: 67, 43 and 60 CPU-seconds of ngspice
at tt, ss and ff (signoff sim, development runs, machine loaded to about 6).
"""
import os
import resource
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import cp_seeds  # noqa: E402
import hutil_bench as hb  # noqa: E402
import measure  # noqa: E402


def main():
    c = hb.corner()
    d = cp_seeds.run_die(c, None)
    hb.emit("cal_code", d["code"])
    hb.emit("cal_saturated", int(bool(d["saturated"])))
    hb.emit("up_ua", d["up"] * 1e6)
    hb.emit("dn_ua", d["dn"] * 1e6)
    hb.emit("updn_mismatch_pct", abs(d["mismatch"]))
    hb.emit("icp_r1_pct", d["icp_r1"])
    u = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cp: ngspice took {u.ru_utime + u.ru_stime:.0f} CPU-seconds", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (hb.BenchError, measure.MeasureError) as e:
        hb.fail(str(e))
