"""Measurements on simulated waveforms."""
import numpy as np


class MeasureError(Exception):
    """The input can't give the figure asked for."""


def _check(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasureError("time and value must be equal-length 1-D arrays of two or more points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("waveform has non-finite points")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time is not strictly increasing")
    return t, v


def _edges(edges):
    e = np.asarray(edges, dtype=float)
    if e.ndim != 1:
        raise MeasureError("edge times must be a 1-D list")
    if not np.all(np.isfinite(e)):
        raise MeasureError("edge times have non-finite values")
    if np.any(np.diff(e) <= 0):
        raise MeasureError("edge times are not strictly increasing")
    return e


def crossings(t, v, level, edge="rise"):
    """Times where v crosses level, by linear interpolation between points.
    edge: 'rise' (from below to at-or-above), 'fall', or 'both'."""
    t, v = _check(t, v)
    if edge not in ("rise", "fall", "both"):
        raise MeasureError(f"unknown edge {edge!r}")
    above = v >= level
    idx = np.nonzero(above[1:] != above[:-1])[0]
    if edge == "rise":
        idx = idx[above[idx + 1]]
    elif edge == "fall":
        idx = idx[~above[idx + 1]]
    v0, v1 = v[idx], v[idx + 1]
    t0, t1 = t[idx], t[idx + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def inside(edges, t_from=None, t_to=None):
    """The edge times inside [t_from, t_to] (an open end where None)."""
    e = np.asarray(edges, dtype=float)
    if t_from is not None:
        e = e[e >= t_from]
    if t_to is not None:
        e = e[e <= t_to]
    return e


def frequency(edges, t_from=None, t_to=None):
    """Mean frequency from rising-edge times: (edges - 1) periods over the span between the first
    and last edge inside [t_from, t_to]."""
    e = inside(edges, t_from, t_to)
    if e.size < 3:
        raise MeasureError(f"{e.size} edges: too few for a frequency")
    return (e.size - 1) / (e[-1] - e[0])


def phase_errors(ref_edges, fb_edges):
    """FB-to-REF phase error at each REF rising edge: the time of the nearest FB rising edge less
    the REF edge's (positive: FB lags). Returns (ref times, errors) for REF edges that have an FB
    edge within half a REF period on either side."""
    r = _edges(ref_edges)
    f = _edges(fb_edges)
    if r.size < 3 or f.size < 3:
        raise MeasureError("too few REF or FB edges for a phase error")
    tref = np.median(np.diff(r))
    idx = np.clip(np.searchsorted(f, r), 1, f.size - 1)
    near = np.where(np.abs(f[idx] - r) < np.abs(f[idx - 1] - r), f[idx], f[idx - 1])
    err = near - r
    ok = np.abs(err) < tref / 2
    if np.count_nonzero(ok) < 3:
        raise MeasureError("FB edges are not near REF edges: no phase error to read")
    return r[ok], err[ok]


def settling_time(times, values, band, t0=0.0):
    """Time from t0 after which |values| stays within band to the end: the first sample after
    the last one outside. Raises if the last sample is outside (never settled)."""
    t = np.asarray(times, dtype=float)
    v = np.asarray(values, dtype=float)
    if t.size == 0 or t.size != v.size:
        raise MeasureError("no samples to settle")
    out = np.nonzero(np.abs(v) > band)[0]
    if out.size == 0:
        return t[0] - t0
    if out[-1] == t.size - 1:
        raise MeasureError("still outside the band at the end of the run")
    return t[out[-1] + 1] - t0


def edge_ratio_ok(fast_edges, slow_edges, ratio=2):
    """True when, between the first and last slow edge, the fast signal has exactly ratio rising
    edges per slow period (a divide-by-ratio that neither slips nor doubles)."""
    s = np.asarray(slow_edges, dtype=float)
    q = np.asarray(fast_edges, dtype=float)
    if s.size < 2:
        raise MeasureError("too few slow edges")
    n_fast = np.count_nonzero((q >= s[0]) & (q < s[-1]))
    return n_fast == ratio * (s.size - 1)


def lock_verdict(ref_edges, fb_edges, out_edges, vco_edges, f_target, tref,
                 f_tol=1e6, window_cycles=32, phase_band=None):
    """The loop's lock figures: the mean output frequency over the last
    window_cycles REF periods is within f_tol of f_target, the FB-to-REF phase error over that
    window stays within phase_band (default a tenth of a REF period) and the output has exactly
    half the VCO's edges there (vco_edges None: not judged here, divide_by_two None). Returns a
    dict of figures with locked = 1 or 0."""
    r = np.asarray(ref_edges, dtype=float)
    if r.size < window_cycles + 1:
        raise MeasureError("run shorter than the lock window")
    t_to = r[-1]
    t_from = t_to - window_cycles * tref
    o = np.asarray(out_edges, dtype=float)
    ow = o[(o >= t_from) & (o <= t_to)]
    f_out = frequency(ow)
    tr, err = phase_errors(r, fb_edges)
    w = (tr >= t_from) & (tr <= t_to)
    if np.count_nonzero(w) < window_cycles // 2:
        raise MeasureError("too few phase-error samples in the lock window")
    band = tref / 10 if phase_band is None else phase_band
    perr = np.max(np.abs(err[w]))
    div2 = None if vco_edges is None else bool(edge_ratio_ok(vco_edges, ow, 2))
    f_err = f_out - f_target
    locked = abs(f_err) <= f_tol and perr <= band and div2 is not False
    return {"locked": 1 if locked else 0, "f_out": f_out, "f_err": f_err,
            "phase_err_max": perr, "divide_by_two": None if div2 is None else int(div2)}


def ref_spur_dbc(edges, f_ref, t_from=None, t_to=None):
    """Reference spur of a clock from its rising-edge times: the edges' time error against the
    best straight line (mean period) is the phase modulation; its Hann-windowed component at
    f_ref gives the peak phase deviation beta, and one sideband is 20 log10(beta / 2) dBc."""
    e = inside(edges, t_from, t_to)
    if e.size < 16:
        raise MeasureError("too few edges for a spur")
    span = e[-1] - e[0]
    if span * f_ref < 4:
        raise MeasureError("fewer than 4 reference cycles for a spur")
    k = np.arange(e.size)
    slope, icpt = np.polyfit(k, e, 1)
    x = e - (icpt + slope * k)                      # time error, s
    phi = 2 * np.pi * x / slope                      # phase error, rad
    w = 0.5 - 0.5 * np.cos(2 * np.pi * k / (e.size - 1))
    z = np.sum(w * phi * np.exp(-2j * np.pi * f_ref * e)) / np.sum(w)
    beta = 2 * np.abs(z)
    if beta <= 0:
        return -400.0
    return 20 * np.log10(beta / 2)


def mean_power(t, i_supply, vdd, t_from=None, t_to=None):
    """Mean power drawn from a supply over [t_from, t_to]: vdd times the time-average of the
    current it delivers (trapezoid rule), in W."""
    t, i = _check(t, i_supply)
    lo = t[0] if t_from is None else t_from
    hi = t[-1] if t_to is None else t_to
    m = (t >= lo) & (t <= hi)
    if np.count_nonzero(m) < 2 or hi <= lo:
        raise MeasureError("no samples in the power window")
    tt, ii = t[m], i[m]
    return vdd * np.trapezoid(ii, tt) / (tt[-1] - tt[0])


def counts_between(edges, marks):
    """Rising edges of a clock in each interval [marks[k], marks[k+1]): a divider's count."""
    e = np.asarray(edges, dtype=float)
    m = np.asarray(marks, dtype=float)
    if m.size < 2:
        raise MeasureError("too few marks to count between")
    return np.searchsorted(e, m[1:], "left") - np.searchsorted(e, m[:-1], "left")


def modulus_count_errors(out_edges, fb_edges, asked, skip=2):
    """A multi-modulus divider's count check: asked[k] is the modulus on its pins at FB rising
    edge k (put there after edge k-1), which governs the cycle from edge k to k+1. The first
    skip cycles after its reset are fixed by design and not judged. Returns (cycles whose count
    of output edges differs from the modulus asked, cycles judged)."""
    o = _edges(out_edges)
    f = _edges(fb_edges)
    a = np.asarray(asked)
    if a.ndim != 1 or a.size != f.size:
        raise MeasureError(f"{a.size} moduli asked for {f.size} FB edges")
    if f.size < skip + 2:
        raise MeasureError("too few FB edges to judge a count")
    counted = counts_between(o, f)
    ks = np.arange(skip, counted.size)
    return int(np.count_nonzero(counted[ks] != a[ks])), int(ks.size)


def residual_phase(ref_edges, fb_edges, out_edges, n, f_out):
    """FB-to-REF phase error less a fractional divider's own quantisation: each FB interval's
    count of output edges against the mean ratio n, accumulated in output periods (1 / f_out),
    is taken off the FB edges. Returns (FB edges of an ideal divide-by-n, REF times, errors,
    counts)."""
    f = np.asarray(fb_edges, dtype=float)
    counted = counts_between(out_edges, f)
    q = np.concatenate(([0.0], np.cumsum(counted - n))) / f_out
    f_ideal = f - q
    tr, err = phase_errors(ref_edges, f_ideal)
    return f_ideal, tr, err, counted


def frequency_settle_time(ref_edges, out_edges, f_target, tol, window, t0):
    """Time from t0 after which the mean output frequency over the preceding `window` seconds,
    read at every REF edge, stays within tol of f_target. NaN if it is outside at the end."""
    r = np.asarray(ref_edges, dtype=float)
    o = np.asarray(out_edges, dtype=float)
    at = r[r >= t0 + window]
    if at.size == 0:
        raise MeasureError("run shorter than one frequency window")
    ok = np.array([abs(frequency(o[(o >= te - window) & (o <= te)]) - f_target) <= tol for te in at])
    if not ok[-1]:
        return float("nan")
    bad = np.nonzero(~ok)[0]
    return (at[bad[-1]] if bad.size else at[0] - window) - t0


def _pump_currents(icp):
    """(UP, DN) from one current for both or a pair; each positive and finite."""
    pair = np.atleast_1d(np.asarray(icp, dtype=float))
    if pair.ndim != 1 or pair.size not in (1, 2):
        raise MeasureError("the pump current must be one value or a pair (UP, DN)")
    if not np.all(np.isfinite(pair)) or np.any(pair <= 0):
        raise MeasureError("the pump current must be positive")
    return float(pair[0]), float(pair[-1])


def pump_charge(error, icp, offset=0.0):
    """The charge a pump gives in a cycle of phase error `error` (FB less REF), if it gives none
    at `offset`: the integral of its current from offset to error, UP's over positive errors (FB
    late: UP's pulse grows with the error) and DN's over negative ones. icp: one current for
    both, or the pair (UP, DN)."""
    up, dn = _pump_currents(icp)

    def grown(x):
        return up * max(x, 0.0) + dn * min(x, 0.0)
    return grown(error) - grown(offset)


def static_offset(q0, icp):
    """The phase error at which a pump that gives q0 at zero error gives no charge: -q0 / DN
    where q0 is positive (UP outweighs DN, so FB settles early), -q0 / UP where negative."""
    up, dn = _pump_currents(icp)
    if not np.isfinite(q0):
        raise MeasureError("the charge at zero error is not finite")
    return -q0 / dn if q0 > 0 else -q0 / up


def correction_charges(t, q, ref_edges, errors, min_error, icp, offset=0.0, before=0.5e-9,
                       after=1e-9, factor=2.0):
    """For each REF edge whose phase error (FB less REF) lies min_error or more from the pump's
    zero-charge error `offset`: the change of the filter's total charge q from `before` ahead of
    the earlier of the two edges to `after` past the later, against the charge the pump gives at
    that error, pump_charge(error, icp, offset). A cycle is wrong when the charge has the other
    sign than that ask, or lies outside [1/factor, factor] times it. Charge stored on C1, C2 and
    C3 together does not relax between them, so no drift is taken off. Returns (cycles judged,
    cycles of the wrong sign, cycles of the wrong size, ratios of charge to ask)."""
    t, q = _check(t, q)
    ref_edges = np.asarray(ref_edges, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if ref_edges.ndim != 1 or ref_edges.shape != errors.shape:
        raise MeasureError("REF edges and phase errors must be equal-length 1-D lists")
    if not (np.all(np.isfinite(ref_edges)) and np.all(np.isfinite(errors))):
        raise MeasureError("REF edges or phase errors are not finite")
    if not np.isfinite(offset):
        raise MeasureError("the static offset is not finite")
    _pump_currents(icp)
    if not min_error > 0 or factor <= 1:
        raise MeasureError("min_error must be positive and factor above 1")
    judged = wrong_sign = wrong_size = 0
    ratios = []
    for te, e in zip(ref_edges, errors):
        if abs(e - offset) < min_error:
            continue
        t0 = te + min(e, 0.0) - before
        t1 = te + max(e, 0.0) + after
        if t0 < t[0] or t1 > t[-1]:
            continue
        dq = np.interp(t1, t, q) - np.interp(t0, t, q)
        ask = pump_charge(e, icp, offset)
        judged += 1
        if np.sign(dq) != np.sign(ask):
            wrong_sign += 1
        r = dq / ask
        if not (1 / factor <= r <= factor):
            wrong_size += 1
        ratios.append(r)
    return judged, wrong_sign, wrong_size, np.array(ratios)
