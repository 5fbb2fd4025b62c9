"""Free-running ratio of the tracking divider, f_ilfd / (f_vco/2) with injection off, at tt.

Cost: 17 CPU-seconds, 9 s of wall time with its two ngspice runs side by side.
"""
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import hutil_bench as hb  # noqa: E402
import measure  # noqa: E402
import vco  # noqa: E402

VDD = 0.7
POINTS = [(4, 0.15), (4, VDD - 0.15), (0, VDD / 2), (31, VDD / 2)]
# the divider's lock range at tt, 25 C, band 16, VCTRL 0.15 V, nominal devices: -24.1 % to beyond
# +34.7 % of f_vco/2, where the VCO's reach ends (bench ilfd's plan with chirps on that band alone)
LOCK_LO, LOCK_HI = 0.759, 1.347
T_SKIP = 1e-9                 # rings settle
DIV_PERIODS = 6               # divider periods measured, at the slow guess
STEPS_PER_CYCLE = 50
JOBS = 2                      # ngspice runs side by side
FOLDER = os.path.join(hb.ROOT, "build", "ilfd_ratio")

HEADER = f"""* tt
.include {hb.PDK_ROOT}/asap7/models/ngspice/7nm_TT.pm
.temp 25
.param vdd={VDD} rscale=1.0 cscale=1.0 cwire=1.5e-16
"""


def name(band, vctrl):
    return f"ratio_b{band}_{round(vctrl * 1000)}"


def deck(band, vctrl, tstep, tstop, dat):
    inv = "INVx2_ASAP7_75t_R"
    d = [f"* hutil_ilfd free-running ratio, band {band}, vctrl {vctrl:.3f}", HEADER]
    d += [f".include {os.path.join(hb.ROOT, 'spice', c + '.sp')}"
          for c in ("hutil_vco", "hutil_ilfd", "hutil_outbuf")]
    d += [vco.kit_driver(inv),
          "vdd vdd 0 {vdd}",
          "ven ein 0 pwl(0 {vdd} 50p {vdd} 65p 0)",
          f"Xen ein vdd 0 en {inv}",
          "vinj iin 0 {vdd}",                 # inj low: injection off
          f"Xinj iin vdd 0 inj {inv}"]
    for k in range(5):
        d.append(f"vbi{k} bi{k} 0 {0 if (band >> k) & 1 else '{vdd}'}")
        d.append(f"Xb{k} bi{k} vdd 0 b{k} {inv}")
    d += [f"vc vctrl 0 {vctrl:.4f}",
          "Xvco vdd 0 en vctrl b0 b1 b2 b3 b4 out vbp vbn hutil_vco",
          "cwbp vbp 0 {cwire}", "cwbn vbn 0 {cwire}", "cwo out 0 {cwire}", "cwd div 0 {cwire}",
          "cwe en 0 {cwire}", "cwi inj 0 {cwire}"] + [f"cwb{k} b{k} 0 {{cwire}}" for k in range(5)] + [
          "Nld 0 out 0 0 nmos_slvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07",   # the divider's injection gates (three 1-fin lines)
          "Xdiv vdd 0 en inj vbp vbn b0 b1 b2 b3 b4 div hutil_ilfd",
          "Xob vdd 0 div clk hutil_outbuf",
          "cl1 clk 0 50f", "rl clk root 50", "cl2 root 0 50f", "cl3 root 0 10f",
          ".options method=trap rshunt=1e12", ".control",
          f"tran {tstep:.2e} {tstop:.4e} 0 {tstep:.2e} uic",
          f"wrdata {dat} v(out) v(div)",
          hb.end_marker().strip(), ".endc", ".end", ""]
    return "\n".join(d)


def ratio(t, v_vco, v_div, vdd=VDD, t_from=T_SKIP):
    """f_div / (f_vco/2) from the rising edges at vdd/2 after t_from."""
    f_vco = measure.frequency(measure.crossings(t, v_vco, vdd / 2, "rise"), t_from)
    f_div = measure.frequency(measure.crossings(t, v_div, vdd / 2, "rise"), t_from)
    return f_div / (f_vco / 2)


def verdict(ratios, lo=LOCK_LO, hi=LOCK_HI):
    """(passed, worst name): passed when every ratio lies in [lo, hi]; the worst is the one
    farthest outside, or nearest an edge when all are inside."""
    if not ratios:
        raise measure.MeasureError("no ratios to judge")
    for k, r in ratios.items():
        if not np.isfinite(r):
            raise measure.MeasureError(f"{k} is not finite")
    worst = max(ratios, key=lambda k: max(lo - ratios[k], ratios[k] - hi))
    return all(lo <= r <= hi for r in ratios.values()), worst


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
    with ThreadPoolExecutor(JOBS) as pool:
        found = list(pool.map(lambda p: point(*p), POINTS))
    ratios = {name(*p): r for p, r in zip(POINTS, found)}
    for k, r in ratios.items():
        hb.emit(k, r)
    ok, worst = verdict(ratios)
    where = f"{worst} = {ratios[worst]:.4g}, lock range {LOCK_LO} .. {LOCK_HI}"
    if not ok:
        print(f"FAIL: divider free-runs outside its lock range: {where}")
        sys.exit(1)
    print(f"PASS: every ratio inside the lock range; worst {where}")


if __name__ == "__main__":
    try:
        main()
    except (hb.BenchError, measure.MeasureError, OSError, ValueError) as e:
        hb.fail(str(e))
