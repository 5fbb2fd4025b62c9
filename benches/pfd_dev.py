#!/usr/bin/env python3
"""Development decks of hutil_pfd and hutil_lpf (not a signoff bench).

Cost at tt: about 1.8 s of wall time per simulated ns of the PFD decks; the filter's under 5 s.
"""
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import hutil_bench as hb  # noqa: E402
from measure import crossings  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "asap7")
CORNERS = {"tt": (0.7, 1.0, "TT"), "ss": (0.665, 1.2, "SS"), "ff": (0.735, 0.8, "FF")}
USAGE = """usage: python3 benches/pfd_dev.py OUTDIR CORNER TEMP [dz] [pw] [freq] [rst] [lpf]
  CORNER tt, ss or ff; TEMP in C; dz dead zone, pw reset pulse, freq frequency detection,
  rst reset release, lpf filter switches and impedance (default: dz freq rst lpf)"""
TR = 4e-9          # REF period
EDGE = 15e-12      # source edge before the kit inverter


def die(msg):
    sys.exit(f"pfd_dev: {msg}")


def pwl(edges, t_end, hi):
    """Levels 0/1 at the given times, 15 ps transitions; supplies ramp in the first 0.2 ns."""
    lv = edges[0][1] if edges and edges[0][0] <= 0 else 0
    pts = [(0.0, 0), (0.2e-9, lv)]
    for t, l in edges:
        if t <= 0.2e-9 or l == lv:
            continue
        pts += [(t, lv), (t + EDGE, l)]
        lv = l
    pts.append((t_end, lv))
    return " ".join(f"{t:.6e} {l * hi:.4g}" for t, l in pts)


class Dev:
    def __init__(self, outdir, corner, temp):
        if corner not in CORNERS:
            die(f"unknown corner {corner}")
        self.vdd, self.rs, card = CORNERS[corner]
        self.temp = temp
        self.dir = os.path.abspath(outdir)
        os.makedirs(self.dir, exist_ok=True)
        with open(os.path.join(self.dir, ".spiceinit"), "w") as f:
            f.write(f"set num_threads=1\nset ng_nomodcheck\n"
                    f"osdi {os.path.join(PDK, 'models/osdi/bsimcmg.osdi')}\n")
        self.hdr = (f".include {os.path.join(PDK, 'models/ngspice/7nm_' + card + '.pm')}\n"
                    f".option seed=1\n.temp {temp}\n.param vdd={self.vdd}\n"
                    f".param rscale={self.rs}\n.param cscale={self.rs}\n.param cwire=1.5e-16\n")

    def run(self, name, deck):
        with open(os.path.join(self.dir, f"{name}.sp"), "w") as f:
            f.write(deck)
        r = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=self.dir, capture_output=True,
                           text=True, stdin=subprocess.DEVNULL)
        with open(os.path.join(self.dir, f"{name}.log"), "w") as f:
            f.write(r.stdout + r.stderr)
        if r.returncode or not re.search(r"^HUTIL_END\s*$", r.stdout, re.M):
            die(f"ngspice failed or stopped early on {name}.sp (see {name}.log)")
        a = np.loadtxt(os.path.join(self.dir, f"{name}.dat"), ndmin=2)
        return a[np.concatenate(([True], np.diff(a[:, 0]) > 0))]

    # ------------------------------------------------------------------ PFD
    def pfd(self, name, ref_e, fb_e, rstn_e, t_end):
        inv = lambda e: [(t, 1 - l) for t, l in e]  # each source goes through one kit inverter
        v = self.vdd
        deck = f"""* hutil_pfd development run {name}
{self.hdr}.include {ROOT}/spice/hutil_pfd.sp
{hb.kit_cells(['INVx2_ASAP7_75t_R'])}
vdd vdd 0 pwl(0 0 0.2n {{vdd}})
vdrv vdrv 0 pwl(0 0 0.2n {{vdd}})
vsref sref 0 pwl({pwl(inv(ref_e), t_end, v)})
vsfb sfb 0 pwl({pwl(inv(fb_e), t_end, v)})
vsrst srst 0 pwl({pwl(inv(rstn_e), t_end, v)})
xiref 0 vdrv sref ref INVx2_ASAP7_75t_R
xifb 0 vdrv sfb fb INVx2_ASAP7_75t_R
xirst 0 vdrv srst rst_n INVx2_ASAP7_75t_R
xpfd vdd 0 ref fb rst_n up upb dn dnb hutil_pfd
* loads: one 4-fin steering pair per output pair, tail 80 uA, drains at vdd/2; junctions by tools/junctions.py
vdrn dr 0 pwl(0 0 0.2n {{vdd/2}})
Nlu dr up tu 0 nmos_rvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Nlub dr upb tu 0 nmos_rvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
itu tu 0 80u
Nld dr dn td 0 nmos_rvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Nldb dr dnb td 0 nmos_rvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
itd td 0 80u
.options method=trap
.control
tran 1p {t_end:.6e} 0 1p uic
wrdata {name}.dat v(ref) v(fb) v(up) v(upb) v(dn) v(dnb) v(rst_n) i(vdd)
echo HUTIL_END
.endc
.end
"""
        a = self.run(name, deck)
        if a[-1, 0] < 0.999 * t_end:
            die(f"{name} stopped at {a[-1, 0]:.3e} s")
        return a[:, 0], {k: a[:, 2 * i + 1] for i, k in
                         enumerate("ref fb up upb dn dnb rstn ivdd".split())}

    def dead_zone(self, quick):
        offs = [0, 0, 0, 0] if quick else [0, 0] + [o * 1e-12 for o in (
            -100, -80, -60, -40, -30, -20, -10, -5, -2, 0, 2, 5, 10, 20, 30, 40, 60, 80, 100)]
        t0 = 1.3e-9
        ref_e, fb_e = [], []
        for k, o in enumerate(offs):
            tr = t0 + k * TR
            ref_e += [(tr, 1), (tr + TR / 2, 0)]
            fb_e += [(tr + o, 1), (tr + o + 0.3e-9, 0)]
        t_end = t0 + len(offs) * TR - 0.8e-9
        name = "pw" if quick else "dz"
        t, w = self.pfd(name, ref_e, fb_e, [(0, 1)], t_end)
        h = self.vdd / 2
        c = {k: (crossings(t, w[k], h, "rise"), crossings(t, w[k], h, "fall"))
             for k in ("ref", "fb", "up", "upb", "dn", "dnb")}
        rows = []
        for k in range(2, len(offs)):
            a, b = t0 + k * TR - TR / 4, t0 + k * TR + 3 * TR / 4
            one = lambda x: x[(x > a) & (x < b)]
            got = [one(c["ref"][0]), one(c["fb"][0]), one(c["up"][0]), one(c["up"][1]),
                   one(c["dn"][0]), one(c["dn"][1]), one(c["upb"][1]), one(c["upb"][0]),
                   one(c["dnb"][1]), one(c["dnb"][0])]
            if any(len(g) != 1 for g in got):
                die(f"{name}: cycle {k} does not have one edge of each signal")
            rr, fr, ur, uf, dr, df, ubf, ubr, dbf, dbr = [g[0] for g in got]
            rows.append((fr - rr, uf - ur, df - dr, ubf - ur, ubr - uf, dbf - dr, dbr - df))
        rows = np.array(rows)
        print("  offset(fb-ref)  up_w   dn_w   up-dn  | skew upb-up rise,fall  dnb-dn rise,fall [ps]")
        for r in rows:
            print("  " + " ".join(f"{x * 1e12:7.1f}" for x in (*r[:3], r[1] - r[2], *r[3:])))
        z = rows[np.argmin(np.abs(rows[:, 0]))]
        print(f"reset_pulse_ps = {min(z[1], z[2]) * 1e12:.2f}   (min of up, dn width at offset "
              f"{z[0] * 1e12:.2f} ps)")
        print(f"max_skew_ps = {np.max(np.abs(rows[:, 3:])) * 1e12:.2f}")
        if not quick:
            g = np.polyfit(rows[:, 0], rows[:, 1] - rows[:, 2], 1)
            res = np.max(np.abs(np.polyval(g, rows[:, 0]) - (rows[:, 1] - rows[:, 2])))
            print(f"updn_slope = {g[0]:.4f}   updn_offset_ps = {g[1] * 1e12:.2f}   "
                  f"updn_residual_ps = {res * 1e12:.2f}")
            print(f"min_width_ps = {np.min(rows[:, 1:3]) * 1e12:.2f}   (over all offsets)")
        sel = t > t[-1] - 4 * TR
        p = -np.trapezoid(w["ivdd"][sel], t[sel]) / (t[sel][-1] - t[sel][0]) * self.vdd
        print(f"pfd_power_uw = {p * 1e6:.3f}   (mean over the last 4 cycles)")

    def freq(self):
        h = self.vdd / 2
        for ffb in (450e6, 190e6):
            t_end = 24e-9
            ref_e = sorted([(0.5e-9 + k * TR, 1) for k in range(6)] +
                           [(0.5e-9 + k * TR + TR / 2, 0) for k in range(6)])
            n = int(t_end * ffb) + 1
            fb_e = sorted([(0.7e-9 + k / ffb, 1) for k in range(n)] +
                          [(0.7e-9 + k / ffb + 0.3e-9, 0) for k in range(n)])
            name = f"f{int(ffb / 1e6)}"
            t, w = self.pfd(name, ref_e, fb_e, [(0, 1)], t_end)
            sel = t > 4.5e-9
            span = t[sel][-1] - t[sel][0]
            du = np.trapezoid((w["up"][sel] > h).astype(float), t[sel]) / span
            dd = np.trapezoid((w["dn"][sel] > h).astype(float), t[sel]) / span
            print(f"fb {ffb / 1e6:.0f} MHz vs ref 250 MHz: up_duty_pct = {du * 100:.2f}   "
                  f"dn_duty_pct = {dd * 100:.2f}")

    def rst(self):
        h = self.vdd / 2
        t_end = 24e-9
        ref_e = sorted([(0.5e-9 + k * TR, 1) for k in range(6)] +
                       [(0.5e-9 + k * TR + TR / 2, 0) for k in range(6)])
        fb_e = sorted([(0.7e-9 + k / 450e6, 1) for k in range(11)] +
                      [(0.7e-9 + k / 450e6 + 0.3e-9, 0) for k in range(11)])
        rel = 0.5e-9 + 3 * TR + 0.1e-9
        t, w = self.pfd("rst", ref_e, fb_e, [(0, 0), (rel, 1)], t_end)
        hold = (t > 0.5e-9) & (t < rel)
        print(f"held: max_up_mv = {w['up'][hold].max() * 1e3:.2f}  max_dn_mv = "
              f"{w['dn'][hold].max() * 1e3:.2f}  min_upb_mv = {w['upb'][hold].min() * 1e3:.1f}  "
              f"min_dnb_mv = {w['dnb'][hold].min() * 1e3:.1f}")
        ur, dr = crossings(t, w["up"], h, "rise"), crossings(t, w["dn"], h, "rise")
        rr = crossings(t, w["ref"], h, "rise")
        nxt = rr[rr > rel][0]
        print(f"released {rel * 1e9:.3f} ns: first up rise {ur[ur > rel][0] * 1e9:.3f} ns "
              f"(next ref rise {nxt * 1e9:.3f} ns), first dn rise {dr[dr > rel][0] * 1e9:.3f} ns")

    # ------------------------------------------------------------------ LPF
    def lpf(self):
        src = open(os.path.join(ROOT, "spice/hutil_lpf.sp")).read()
        probe = src.replace(".subckt hutil_lpf vdd vss in out pre fast",
                            ".subckt hutil_lpf_probe vdd vss in out pre fast m1 n1") \
                   .replace(".ends hutil_lpf", ".ends hutil_lpf_probe")
        lo, hi, rs, v = 0.15, self.vdd - 0.15, self.rs, self.vdd

        def dc(name, pre, fast, d):
            deck = f"""* hutil_lpf development run {name}
{self.hdr}{probe}
vdd vdd 0 {v}
vpre pre 0 {pre * v}
vfast fast 0 {fast * v}
vin in 0 0.3
vm1 m1 in {d[0]}
vn1 n1 in {d[1]}
vout out in {d[2]}
x1 vdd 0 in out pre fast m1 n1 hutil_lpf_probe
.options rshunt=1e10
.control
dc vin {lo} {hi + 1e-6} {(hi - lo) / 8}
wrdata {name}.dat i(vin) i(vm1) i(vn1) i(vout)
echo HUTIL_END
.endc
.end
"""
            a = self.run(name, deck)
            if len(a) != 9:
                die(f"{name}: {len(a)} points, expected 9")
            return a[:, 0], -a[:, 1], -a[:, 3], -a[:, 5], -a[:, 7]

        d = 5e-3
        vv, _, im1, _, _ = dc("ron_fast", 0, 1, (d, d, 0))
        ron_f = 1 / (im1 / d - 1 / (rs * 1650))
        vv, _, _, in1, iout = dc("ron_pre", 1, 0, (d, d, d))
        ron_1 = d / in1
        ron_3 = 1 / (iout / d - 1 / (rs * 2000))
        print("  V(in)   Ron_fast (%R1/2)   Ron_pre_R1 (%R1)   Ron_pre_R3 (%R3)")
        for k in range(len(vv)):
            print(f"  {vv[k]:.3f} {ron_f[k]:8.1f} ({100 * ron_f[k] / (rs * 1650):4.1f}%)"
                  f" {ron_1[k]:8.1f} ({100 * ron_1[k] / (rs * 3300):4.1f}%)"
                  f" {ron_3[k]:8.1f} ({100 * ron_3[k] / (rs * 2000):4.1f}%)")
        print(f"ron_fast_max_pct = {100 * np.max(ron_f) / (rs * 1650):.2f}   ron_pre1_max_pct = "
              f"{100 * np.max(ron_1) / (rs * 3300):.2f}   ron_pre3_max_pct = "
              f"{100 * np.max(ron_3) / (rs * 2000):.2f}")
        for name, pre, fast in (("leak_off", 0, 0), ("leak_fast", 0, 1), ("leak_pre", 1, 0)):
            _, a, b, c, e = dc(name, pre, fast, (0, 0, 0))
            print(f"{name}_na = {np.max(np.abs(a + b + c + e)) * 1e9:.3f}   (DC current out of "
                  f"in, m1, n1, out, all at V, worst over the window)")
        ideal = re.search(r"^R1a in m1.*?^C3 out vss \S+", src, re.S | re.M).group(0)
        ideal = "\n".join(l.split("$")[0] for l in ideal.splitlines() if not l.startswith("*"))
        for a_, b_ in (("in", "ii"), ("out", "io"), ("m1", "im1"), ("n1", "in1"), ("vss", "0")):
            ideal = re.sub(rf"\b{a_}\b", b_, ideal)
        ideal = re.sub(r"^(\w+)", r"\1i", ideal, flags=re.M)
        for vb in (lo, v / 2, hi):
            deck = f"""* hutil_lpf development run ac
{self.hdr}{src}
vdd vdd 0 {v}
vpre pre 0 0
vfast fast 0 0
vb b 0 {vb}
lb b in 1e6
iac 0 in dc 0 ac 1
x1 vdd 0 in out pre fast hutil_lpf
* the ideal network, same values
lbi b ii 1e6
iaci 0 ii dc 0 ac 1
{ideal}
.control
ac dec 20 1e5 1e9
let zr = mag(v(in))/mag(v(ii))
let dp = 180/pi*(cph(v(in))-cph(v(ii)))
let hr = mag(v(out)/v(in))/mag(v(io)/v(ii))
wrdata ac.dat zr dp hr mag(v(in))
echo HUTIL_END
.endc
.end
"""
            a = self.run("ac", deck)
            f, zr, dp, hr, zm = a[:, 0], a[:, 1], a[:, 3], a[:, 5], a[:, 7]
            print(f"V(in) {vb:.3f} V, 100 kHz-1 GHz: zin_ratio {zr.min():.4f}..{zr.max():.4f} "
                  f"(worst at {f[np.argmax(np.abs(zr - 1))] / 1e6:.3g} MHz), phase {dp.min():+.3f}"
                  f"..{dp.max():+.3f} deg, out/in ratio {hr.min():.4f}..{hr.max():.4f}; "
                  f"|Z(4 MHz)| {np.interp(4e6, f, zm):.0f} ohm, |Z(250 MHz)| "
                  f"{np.interp(2.5e8, f, zm):.1f} ohm")


def main():
    if len(sys.argv) < 4:
        die(USAGE)
    dev = Dev(sys.argv[1], sys.argv[2], float(sys.argv[3]))
    tests = sys.argv[4:] or ["dz", "freq", "rst", "lpf"]
    print(f"corner {sys.argv[2]} {dev.temp:+.0f} C, vdd {dev.vdd} V, rscale=cscale {dev.rs}")
    for t in tests:
        if t == "dz":
            dev.dead_zone(False)
        elif t == "pw":
            dev.dead_zone(True)
        elif t == "freq":
            dev.freq()
        elif t == "rst":
            dev.rst()
        elif t == "lpf":
            dev.lpf()
        else:
            die(f"unknown test {t}")


if __name__ == "__main__":
    main()
