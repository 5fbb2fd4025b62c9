"""Makes the datasheet's plots (doc/img/*.png) from the run folders that signoff leaves.

    python3 doc/plots.py BUILD [LOOP_BUILD]

BUILD is a signoff build folder (build/signoff/hutil for `signoff run`, or the sim folders of
`signoff sim`); it reads
  spec/vco/tt_temp_-40/vco_curve.csv, spec/vco/tt_temp_125/vco_curve.csv   (bench vco, tt)
  spec/loop/tt/settle.dat, spec/loop/tt/settle.vcd, spec/loop/tt/settle.sp (bench loop, tt, run settle)
  spec/model/tt/noise_spectra.csv                                          (bench model, tt)
(the loop's files from LOOP_BUILD when given, e.g. build/signoff/hutil.sim.loop after
`make loop`) and writes doc/img/tuning_tt.png, doc/img/lock_settle_tt.png and
doc/img/phase_noise_tt.png. The PNGs are generated files,
committed with this generator. Needs matplotlib (not needed by the tests).
"""
import os
import re
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import hutil_bench as hb  # noqa: E402
import loop  # noqa: E402
import mash_link  # noqa: E402
import measure  # noqa: E402


def find(build, *parts):
    for root in (os.path.join(build, "spec"), build):
        p = os.path.join(root, *parts)
        if os.path.exists(p):
            return p
    raise SystemExit(f"plots: missing {os.path.join(build, *parts)}")


def tuning(build, plt):
    fig, ax = plt.subplots(1, 2, figsize=(9, 4), sharey=True)
    for a, temp in zip(ax, ("-40", "125")):
        d = np.loadtxt(find(build, "vco", f"tt_temp_{temp}", "vco_curve.csv"), delimiter=",",
                       skiprows=1)
        for band in np.unique(d[:, 0]).astype(int):
            m = d[:, 0] == band
            a.plot(d[m, 1], d[m, 2] / 2, lw=0.8)
        a.axhspan(2.0, 3.6, color="0.9", zorder=0)
        a.set_title(f"tt, {temp} C: OUT2 = f_vco / 2, bands 0..31")
        a.set_xlabel("VCTRL (V)")
    ax[0].set_ylabel("output frequency (GHz)")
    fig.suptitle("Tuning curves, transistors (bench vco, VCO loaded by the divider and buffer)")
    fig.tight_layout()
    fig.savefig(os.path.join(HERE, "img", "tuning_tt.png"), dpi=90)


def settle(build, plt):
    folder = os.path.dirname(find(build, "loop", "tt", "settle.dat"))
    sp = open(os.path.join(folder, "settle.sp")).read()
    t_pfd = float(re.search(r"vrp rpin 0 pwl\(0 \{vdd\} (\S+)", sp).group(1))
    t, (ref, fb, vctrl) = hb.read_wrdata(os.path.join(folder, "settle.dat"), 3)
    ev = mash_link.read_vcd(os.path.join(folder, "settle.vcd"))
    r = measure.crossings(t, ref, 0.35, "rise")
    r = r[r > t_pfd]
    f = measure.crossings(t, fb, 0.35, "rise")
    f = f[f > t_pfd - loop.T_REF / 2]
    o = mash_link.rising(ev["out2d"])
    _, tr, err, _ = measure.residual_phase(r, f, o, loop.N, loop.F_OUT)
    fig, ax = plt.subplots(2, 1, figsize=(8, 5), sharex=True)
    ax[0].plot((tr - t_pfd) * 1e9, err * 1e12, ".-", ms=3)
    ax[0].set_ylabel("FB-REF phase error\nless MASH steps (ps)")
    ax[0].set_title("Lock transient at tt (bench loop, run settle: CP path on transistors,"
                    " fitted oscillator and dividers)", fontsize=9)
    m = t > t_pfd
    ax[1].plot((t[m] - t_pfd) * 1e9, vctrl[m] * 1e3, lw=0.6)
    ax[1].set_ylabel("VCTRL (mV)")
    ax[1].set_xlabel("time from the PFD's start (ns)")
    fig.tight_layout()
    fig.savefig(os.path.join(HERE, "img", "lock_settle_tt.png"), dpi=90)


def phase_noise(build, plt):
    """Phase noise at 3.6 GHz by source and in total (bench model, tt: its noise_spectra.csv)."""
    path = find(build, "model", "tt", "noise_spectra.csv")
    with open(path) as f:
        names = f.readline().strip().split(",")[1:]
    d = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    band = (d[:, 0] >= 1e3) & (d[:, 0] <= 1e9)
    fig, ax = plt.subplots(figsize=(7, 4.2))
    for k, name in enumerate(names):
        total = name == "total"
        ax.semilogx(d[band, 0], d[band, k + 1], lw=2 if total else 0.9,
                    color="k" if total else None, label=name.replace("_", " "))
    ax.axvspan(1e4, 1e8, color="0.93", zorder=0)
    lo = np.nanmin(d[band, names.index("total") + 1])
    ax.set_ylim(max(lo - 50, -200), None)
    ax.set_xlabel("offset frequency (Hz)")
    ax.set_ylabel("L(f) at 3.6 GHz (dBc/Hz)")
    ax.set_title("Phase noise by source, tt (bench model: ISF and .noise; default BSIM-CMG flicker)",
                 fontsize=9)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7, ncol=2)
    fig.tight_layout()
    fig.savefig(os.path.join(HERE, "img", "phase_noise_tt.png"), dpi=90)


def main():
    if len(sys.argv) not in (2, 3):
        raise SystemExit(__doc__)
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    os.makedirs(os.path.join(HERE, "img"), exist_ok=True)
    tuning(sys.argv[1], plt)
    settle(sys.argv[-1], plt)
    phase_noise(sys.argv[1], plt)


if __name__ == "__main__":
    main()
