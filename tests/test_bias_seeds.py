"""Tests of the bias start-up bench's decks, readings and verdicts."""
import os
import re
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import bias_seeds as bs  # noqa: E402
import cp_seeds  # noqa: E402
import hutil_bench as hb  # noqa: E402

VDD = 0.7
RREF = 41e3
CELLS = open(os.path.join(HERE, "cases", "bias_seeds_cells.sp")).read()
C_TT = {"name": "tt", "vdd": VDD, "rscale": 1.0, "cscale": 1.0, "cwire": 1.5e-16}


def waves(t, ra=0.35, su=0.0, isw=1e-12, vbn=0.26, vbp=0.43, dk=0.0):
    """Constant waveforms in the order the decks write them: vbn, vbp, ra, su, dk, I(Nsw)."""
    return [np.full(t.size, x, dtype=float) for x in (vbn, vbp, ra, su, dk, isw)]


def started(**kw):
    r = {"ra": 0.35, "iref": 0.35 / RREF, "su": 0.0, "vbn": 0.26, "vbp": 0.43, "isw": 1e-12}
    r.update(kw)
    return r


# ---------------------------------------------------------------- readings
def test_readings_are_means_over_the_last_span_and_iref_is_ra_over_rref():
    t = np.linspace(0, 301e-9, 3011)
    w = waves(t)
    w[2] = np.where(t < 293e-9, 0.10, 0.36)          # ra: only the last 5 ns count
    w[5] = np.where(t < 293e-9, 5e-6, -2e-9)         # Nsw: the largest magnitude in the span
    r = bs.readings(t, w, 301e-9, VDD, RREF, span=5e-9)
    assert r["ra"] == pytest.approx(0.36, abs=1e-9)
    assert r["iref"] == pytest.approx(0.36 / RREF, rel=1e-9)
    assert r["isw"] == pytest.approx(2e-9, rel=1e-9)
    assert r["vbn"] == pytest.approx(0.26) and r["vbp"] == pytest.approx(0.43)


def test_readings_fail_on_a_short_missing_or_garbled_run():
    t = np.linspace(0, 301e-9, 3011)
    with pytest.raises(bs.BiasSeedError):
        bs.readings(t, waves(t), 400e-9, VDD, RREF)             # stops before the judging time
    with pytest.raises(bs.BiasSeedError):
        bs.readings(t, waves(t)[:5], 301e-9, VDD, RREF)         # a waveform missing
    bad = waves(t)
    bad[2][100] = np.nan
    with pytest.raises(bs.BiasSeedError):
        bs.readings(t, bad, 301e-9, VDD, RREF)
    with pytest.raises(bs.BiasSeedError):
        bs.readings(t, [x[:-1] for x in waves(t)], 301e-9, VDD, RREF)
    with pytest.raises(bs.BiasSeedError):
        bs.readings(t, waves(t), 301e-9, VDD, 0.0)


# ---------------------------------------------------------------- a die's verdict
def test_a_started_die_has_no_fault():
    assert bs.faults(started(), VDD) == []
    assert bs.faults(started(ra=0.7 * 0.35, iref=0.7 * 0.35 / RREF), VDD) == []
    assert bs.faults(started(ra=1.25 * 0.35, iref=1.25 * 0.35 / RREF), VDD) == []


def test_iref_is_judged_against_half_the_supply_in_both_directions():
    assert "Iref absent" in bs.faults(started(ra=0.0, iref=0.0), VDD)[0]
    assert "Iref absent" in bs.faults(started(ra=0.45 * 0.35), VDD)[0]
    assert "Iref absent" in bs.faults(started(ra=1.6 * 0.35), VDD)[0]
    # the band follows vdd/2: 0.35 V is low at a 1.4 V supply
    assert bs.faults(started(ra=0.35), 2 * VDD * 1.05) != []


def test_su_and_the_switch_current_are_judged():
    assert bs.faults(started(su=0.9 * bs.SU_LOW * VDD), VDD) == []
    assert "su high" in bs.faults(started(su=2 * bs.SU_LOW * VDD), VDD)[0]
    iref = 0.35 / RREF
    assert bs.faults(started(isw=0.7 * bs.ISW_FRACTION * iref), VDD) == []
    assert "Nsw carries" in bs.faults(started(isw=1.5 * bs.ISW_FRACTION * iref), VDD)[0]
    # a stuck switch: su high and a switch current of a tenth of Iref, two faults
    assert len(bs.faults(started(su=0.7, isw=0.1 * iref), VDD)) == 2


def test_the_thresholds_are_the_stated_ones():
    assert bs.IREF_BAND == (0.5, 1.5)
    assert bs.SU_LOW == pytest.approx(0.1)
    assert bs.ISW_FRACTION == pytest.approx(1e-3)
    assert bs.T_JUDGE == pytest.approx(300e-9)


# ---------------------------------------------------------------- restart
def restart_waves(collapse=True, restart=True, end_ok=True):
    t_on, t_off, t_stop = bs.restart_times()
    t = np.linspace(0, t_stop, 20001)
    ra = np.full(t.size, 0.35)
    su = np.zeros(t.size)
    if collapse:
        ra[(t > t_on + 2e-9) & (t < t_off + 10e-9)] = 0.0
    if restart:
        su[(t > t_on + 2e-9) & (t < t_off + 30e-9)] = VDD
    if not end_ok:
        ra[t > t_off] = 0.0
    return t, [np.full(t.size, 0.26), np.full(t.size, 0.43), ra, su, np.zeros(t.size),
               np.full(t.size, 1e-12)]


def test_a_restart_that_collapses_starts_and_ends_passes():
    f, end = bs.restart_faults(*restart_waves(), VDD, RREF)
    assert f == [] and end["ra"] == pytest.approx(0.35)


def test_a_restart_fails_if_it_never_collapsed_never_restarted_or_ends_dead():
    f, _ = bs.restart_faults(*restart_waves(collapse=False), VDD, RREF)
    assert len(f) == 1 and "not collapsed" in f[0]
    f, _ = bs.restart_faults(*restart_waves(restart=False), VDD, RREF)
    assert len(f) == 1 and "did not rise" in f[0]
    f, _ = bs.restart_faults(*restart_waves(end_ok=False), VDD, RREF)
    assert any("at the end: Iref absent" in x for x in f)


# ---------------------------------------------------------------- decks
def test_rref_is_read_from_the_cell_at_the_corner():
    assert bs.rref(CELLS, C_TT) == pytest.approx(41e3)
    assert bs.rref(CELLS, dict(C_TT, rscale=1.2)) == pytest.approx(49.2e3)
    with pytest.raises(bs.BiasSeedError):
        bs.rref(CELLS.replace("rref ra vss", "rx ra vss"), C_TT)


def test_the_header_is_written_at_the_temperature_and_a_bad_one_refused(tmp_path, monkeypatch):
    h = tmp_path / "header.spice"
    h.write_text("* tt\n.include x.pm\n.temp 25\n.param vdd=0.7\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(h))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    inc = bs.header_at(-40, "m40", str(tmp_path))
    text = (tmp_path / "header_m40.spice").read_text()
    assert ".temp -40\n" in text and ".temp 25" not in text and ".param vdd=0.7" in text
    assert inc.splitlines()[0] == f".include {tmp_path / 'header_m40.spice'}"
    for bad in ("* tt\n.param vdd=0.7\n", "* tt\n.temp 25\n.temp 27\n"):
        h.write_text(bad)
        with pytest.raises(bs.BiasSeedError):
            bs.header_at(125, "p125", str(tmp_path))


def test_seed_deck_draws_every_bias_line_and_loads_it_with_a_nominal_pump(monkeypatch):
    monkeypatch.setattr(hb, "kit_cells", lambda names: "")
    d = bs.seed_deck(C_TT, CELLS, ".include h\n", 3, -40)
    cell = re.search(r"^\.subckt hutil_bias_s3 .*?^\.ends hutil_bias_s3", d, re.M | re.S).group(0)
    n_bias = len([x for x in cp_seeds.subckt(CELLS, "hutil_bias").splitlines()
                  if cp_seeds.TRANSISTOR.match(x)])
    assert len(re.findall(r"delvtrand=", cell)) == n_bias == 5
    assert len(re.findall(r"delvtrand=", d)) == n_bias            # the pump is nominal
    assert re.search(r"^Xbias vdd_ip 0 en vbn vbp vmid hutil_bias_s3$", d, re.M)
    assert re.search(r"^xs_en 0 vdd si_en en INVx2_ASAP7_75t_R$", d, re.M)
    # held, trim code 4, calibration code 20 (0b010100), calen low
    assert re.search(r"^Xcp vdd_ip 0 stlo sthi stlo sthi sthi stlo stlo stlo sthi "
                     r"stlo stlo sthi stlo sthi stlo stlo vbn vbp vmid cpout csense cref hutil_cp$",
                     d, re.M)
    assert f"tran 1p {bs.hold_times()[2]:.6e} 0 {bs.STEP:g} uic" in d
    assert "@n.xbias.nsw[ids]" in d and d.rstrip().endswith(".end")
    # the same seed draws the same die; another seed another
    assert d == bs.seed_deck(C_TT, CELLS, ".include h\n", 3, -40)
    assert re.findall(r"delvtrand=\S+", d) != re.findall(
        r"delvtrand=\S+", bs.seed_deck(C_TT, CELLS, ".include h\n", 4, -40))


def test_restart_deck_is_nominal_and_clamps_both_lines_through_kit_inverters(monkeypatch):
    monkeypatch.setattr(hb, "kit_cells", lambda names: "")
    d = bs.restart_deck(C_TT, CELLS, ".include h\n", 125)
    assert "delvtrand" not in d
    assert re.search(r"^Xbias vdd_ip 0 en vbn vbp vmid hutil_bias$", d, re.M)
    assert re.search(r"^Ncl_p vbp clp vdd vdd pmos_lvt ", d, re.M)
    assert re.search(r"^Ncl_n vbn cln 0 0 nmos_lvt ", d, re.M)
    assert re.search(r"^xcl1 0 vdd si_cl clp INVx2_ASAP7_75t_R$", d, re.M)
    assert re.search(r"^xcl2 0 vdd clp cln INVx2_ASAP7_75t_R$", d, re.M)
    t_on, t_off, t_stop = bs.restart_times()
    assert t_off - t_on == pytest.approx(bs.CLAMP_NS)
    assert t_stop - t_off == pytest.approx(bs.T_JUDGE)
    assert f"tran 1p {t_stop:.6e}" in d


def test_a_pump_or_bias_port_left_unwired_is_refused(monkeypatch):
    monkeypatch.setattr(hb, "kit_cells", lambda names: "")
    with pytest.raises(bs.BiasSeedError):
        bs.seed_deck(C_TT, CELLS.replace("calen vbn vbp", "calen trim3 vbn vbp"), "", 1, 25)
    with pytest.raises(bs.BiasSeedError):
        bs.restart_deck(C_TT, CELLS.replace("en vbn vbp vmid", "en vbn vbp vmid vtrk"), "", 25)



# ---------------------------------------------------------------- slow collapse
def ramp(t, x, edges, high, low=0.0, edge=0.2e-9):
    """x with pulses to high between each (rise, fall) of edges (fall None: to the end), edges
    of 0.2 ns."""
    for rise, fall in edges:
        up = np.clip((t - rise) / edge, 0, 1)
        down = 1 - np.clip((t - fall) / edge, 0, 1) if fall is not None else 1
        x = np.maximum(x, low + (high - low) * up * down)
    return x


def slow_run(su_pulses=None, dk_pulses=None, back_at=40e-9, t_en_fall=26e-9, t_en_dk=8.6e-9):
    """A die's run: en's pulse (su from 1 ns to t_en_fall, dk from 0 to t_en_dk), the hold
    (ra at 0 from the hold's start to back_at after the release; None: never back), and the
    pulses given as offsets from the release (default: one pulse from the hold's start to 25 ns
    after the release, dk falling 8 ns after the release)."""
    t_on, t_off, t_stop = bs.hold_times()
    t = np.arange(0, t_stop + 0.05e-9, 0.1e-9)
    if su_pulses is None:
        su_pulses = [(t_on + 4e-9 - t_off, 25e-9)]
    if dk_pulses is None:
        dk_pulses = [(t_on + 2e-9 - t_off, 8e-9)]
    su = ramp(t, np.zeros(t.size), [(1e-9, t_en_fall)] +
              [(t_off + a, None if b is None else t_off + b) for a, b in su_pulses], VDD)
    dk = ramp(t, np.zeros(t.size), [(-1e-9, t_en_dk)] +
              [(t_off + a, t_off + b) for a, b in dk_pulses], VDD)
    ra = np.full(t.size, 0.35)
    ra[(t > t_on + 2e-9) & ((t < t_off + back_at) if back_at is not None else True)] = 0.0
    return t, [np.full(t.size, 0.26), np.full(t.size, 0.43), ra, su, dk, np.full(t.size, 1e-12)]


SLOW_OK = {"period": 17.4e-9, "pulses": [17e-9], "ra0": 0.35, "back_ns": 30.0}


def test_crossings_interpolate_both_edges():
    t = np.array([0, 1, 2, 3, 4.0])
    x = np.array([0, 0.2, 0.6, 0.6, 0.1])
    up, down = bs.crossings(t, x, 0.35)
    assert up == [pytest.approx(1.375)] and down == [pytest.approx(3.5)]


def test_pulses_pair_rises_with_the_next_fall_and_keep_an_unended_one():
    t = np.arange(0, 100.05, 0.1)
    su = ramp(t, np.zeros(t.size), [(10, 20), (50, 53), (90, None)], VDD, edge=0.2)
    p = bs.pulses(t, su, VDD / 2, 0, 100)
    assert len(p) == 3 and p[2][1] is None
    assert p[0] == (pytest.approx(10.1), pytest.approx(20.1))
    assert p[1][1] - p[1][0] == pytest.approx(3.0)
    # a pulse high at the window's start counts from there; one rising before it does not
    assert bs.pulses(t, su, VDD / 2, 15, 60) == [(15, pytest.approx(20.1)),
                                                 (pytest.approx(50.1), pytest.approx(53.1))]


def test_timer_run_counts_from_the_detectors_last_fall_in_the_pulse():
    t = np.arange(0, 100.05, 0.1)
    su = ramp(t, np.zeros(t.size), [(10, 40)], VDD, edge=0.2)
    dk = ramp(t, np.zeros(t.size), [(5, 12), (14, 22)], VDD, edge=0.2)
    assert bs.timer_run(t, su, dk, VDD, 10.1, 40.1) == pytest.approx(18.0)
    # the detector's rise is no start of the timer: a dk that rises in the pulse and stays
    # high to its end gives the pulse's whole length from its last fall before
    dk2 = ramp(t, np.zeros(t.size), [(5, 12), (30, None)], VDD, edge=0.2)
    assert bs.timer_run(t, su, dk2, VDD, 10.1, 40.1) == pytest.approx(28.0)
    # no fall inside: from the pulse's rise
    assert bs.timer_run(t, su, np.zeros(t.size), VDD, 10.1, 40.1) == pytest.approx(30.0)


def test_a_slow_collapse_with_one_full_pulse_and_a_quick_return_passes():
    r = bs.slow_restart(*slow_run(), VDD)
    assert r["period"] == pytest.approx(17.4e-9, abs=0.05e-9)
    assert len(r["pulses"]) == 1 and r["pulses"][0] == pytest.approx(17e-9, abs=0.05e-9)
    assert r["back_ns"] == pytest.approx(40.0, abs=0.2)
    assert r["ra0"] == pytest.approx(0.35)
    assert bs.slow_faults(r) == []
    r = bs.slow_restart(*slow_run(back_at=90e-9), VDD)
    assert r["back_ns"] == pytest.approx(90.0, abs=0.2)


def test_short_repeated_missing_or_unended_pulses_fail():
    # R52's failing case: pulses whose timer runs 11 ns against 17.4 at en
    r = bs.slow_restart(*slow_run(su_pulses=[(-30e-9, -19e-9)], dk_pulses=[(-32e-9, -30e-9)]), VDD)
    assert r["pulses"][0] == pytest.approx(11e-9, abs=0.05e-9)
    f = bs.slow_faults(r)
    assert len(f) == 1 and "a pulse of 11.0 ns against the timer's 17.4" in f[0]
    # just above and below the full share, from the period at en in the same run
    assert bs.slow_faults(bs.slow_restart(*slow_run(
        su_pulses=[(-30e-9, -30e-9 + 14.3e-9)], dk_pulses=[(-32e-9, -30e-9)]), VDD)) == []
    assert bs.slow_faults(bs.slow_restart(*slow_run(
        su_pulses=[(-30e-9, -30e-9 + 13.5e-9)], dk_pulses=[(-32e-9, -30e-9)]), VDD)) != []
    # a timer twice as long at en makes the same pulse short
    assert bs.slow_faults(bs.slow_restart(*slow_run(t_en_fall=43.4e-9), VDD)) != []
    two = bs.slow_restart(*slow_run(su_pulses=[(-90e-9, -60e-9), (0, 25e-9)],
                                    dk_pulses=[(-92e-9, -80e-9), (-2e-9, 8e-9)]), VDD)
    assert "2 start-up pulses after the collapse" in bs.slow_faults(two)
    none = bs.slow_restart(*slow_run(su_pulses=[], dk_pulses=[]), VDD)
    assert "0 start-up pulses after the collapse" in bs.slow_faults(none)
    stuck = bs.slow_restart(*slow_run(su_pulses=[(-95e-9, None)]), VDD)
    assert "su still high at the end" in bs.slow_faults(stuck)


def test_iref_not_back_or_back_too_late_to_stay_fails():
    r = bs.slow_restart(*slow_run(back_at=None), VDD)
    assert r["back_ns"] is None and "Iref not back by the end of the run" in bs.slow_faults(r)
    # back less than T_STAY before the end: not shown to stay
    late = bs.T_AFTER - bs.T_STAY / 2
    assert bs.slow_restart(*slow_run(back_at=late), VDD)["back_ns"] is None
    # ra back to only 0.98 of its value before the hold is not back
    t, w = slow_run()
    w[2] = np.where(t > bs.hold_times()[1] + 40e-9, 0.98 * 0.35, w[2])
    assert bs.slow_restart(t, w, VDD)["back_ns"] is None


def test_a_slow_collapse_run_missing_short_or_garbled_is_refused():
    t, w = slow_run()
    with pytest.raises(bs.BiasSeedError):
        bs.slow_restart(t, w[:5], VDD)
    with pytest.raises(bs.BiasSeedError):
        bs.slow_restart(t, [x[:-1] for x in w], VDD)
    bad = [x.copy() for x in w]
    bad[4][500] = np.inf
    with pytest.raises(bs.BiasSeedError):
        bs.slow_restart(t, bad, VDD)
    short = t < bs.hold_times()[2] - 10e-9
    with pytest.raises(bs.BiasSeedError):
        bs.slow_restart(t[short], [x[short] for x in w], VDD)
    with pytest.raises(bs.BiasSeedError):                       # no start-up pulse at en
        bs.slow_restart(t, w[:3] + [np.zeros(t.size)] + w[4:], VDD)
    with pytest.raises(bs.BiasSeedError):
        bs.slow_restart(t, w, 0.0)


def test_seed_deck_holds_vbp_through_a_kit_inverter_after_the_judging_time(monkeypatch):
    monkeypatch.setattr(hb, "kit_cells", lambda names: "")
    d = bs.seed_deck(C_TT, CELLS, ".include h\n", 3, 125)
    t_on, t_off, t_stop = bs.hold_times()
    assert t_on > bs.T_EN + bs.T_JUDGE and t_off - t_on == pytest.approx(bs.HOLD_NS)
    assert re.search(r"^xho 0 vdd si_ho hop INVx2_ASAP7_75t_R$", d, re.M)
    assert re.search(r"^Nho_p vbp hog vdd vdd pmos_lvt l=20n nfin=8 ", d, re.M)
    assert re.search(r"^rho hop hog 100k$", d, re.M) and re.search(r"^cho hog 0 50f$", d, re.M)
    assert re.search(r"^cld hop 0 20f$", d, re.M)
    assert f"pwl(0 0 {t_on:.6e} 0 " in d and f" {t_off:.6e} {{vdd}} " in d
    assert f"tran 1p {t_stop:.6e} 0 {bs.STEP:g} uic" in d
    assert "v(xbias.dk)" in d and not re.search(r"^N\w* vbn \S+ 0 0 ", d, re.M)   # vbn free


def test_emit_gives_the_slow_collapse_failures_and_the_worst_return(capsys):
    bad = dict(SLOW_OK, pulses=[11e-9])
    for a, b in ((12.0, 64.5), (64.5, 12.0)):           # the worst, in both orders
        r = {"vdd": VDD, "restart": {T: ([], started()) for T in bs.TEMPS},
             "seeds": {(1, -40): (started(), dict(SLOW_OK, back_ns=a)),
                       (1, 125): (started(), dict(SLOW_OK, back_ns=b)),
                       (2, -40): (started(), bad)}}
        bs.emit(r)
        out = capsys.readouterr().out
        assert re.search(r"^bias_slow_restart_failures = 1$", out, re.M)
        assert re.search(r"^bias_slow_restart_ns = 64.5$", out, re.M)
        assert re.search(r"^# bias slow restart failed: seed 2, -40 C: a pulse of 11.0 ns", out,
                         re.M)
    # a die not back counts as a failure and as the whole window after the release
    r = {"vdd": VDD, "restart": {T: ([], started()) for T in bs.TEMPS},
         "seeds": {(1, -40): (started(), dict(SLOW_OK, back_ns=None))}}
    bs.emit(r)
    out = capsys.readouterr().out
    assert re.search(r"^bias_slow_restart_failures = 1$", out, re.M)
    assert re.search(rf"^bias_slow_restart_ns = {bs.T_AFTER * 1e9:g}$", out, re.M)
    assert re.search(r"^# bias slow restart: Iref back 150.0 ns after the release, over the 100 ns "
                     r"target$", out, re.M)
    assert all("=" not in x for x in out.splitlines() if x.startswith("#"))


def test_the_slow_collapse_thresholds_are_the_stated_ones():
    assert bs.FULL_SHARE == pytest.approx(0.8)
    assert bs.BACK_TOL == pytest.approx(0.01)
    assert bs.HOLD_NS == pytest.approx(100e-9) and bs.T_AFTER == pytest.approx(150e-9)
    assert bs.BACK_TARGET_NS == 100


# ---------------------------------------------------------------- figures
def test_emit_counts_failed_dies_over_both_temperatures_and_lists_each(capsys):
    iref = 0.35 / RREF
    r = {"vdd": VDD,
         "seeds": {(1, -40): (started(), SLOW_OK), (1, 125): (started(), SLOW_OK),
                   (2, -40): (started(su=0.7, isw=0.4 * iref), SLOW_OK),
                   (2, 125): (started(ra=0.0, iref=0.0), SLOW_OK)},
         "restart": {-40: ([], started()), 125: (["su did not rise after the collapse"], started())}}
    bs.emit(r)
    out = capsys.readouterr().out
    assert re.search(r"^bias_startup_failures = 2$", out, re.M)
    assert re.search(r"^bias_restart_failures = 1$", out, re.M)
    lines = [x for x in out.splitlines() if x.startswith("#")]
    assert len(lines) == 3
    assert "seed 2, -40 C" in lines[0] and "su high" in lines[0]
    assert "seed 2, 125 C" in lines[1] and "Iref absent" in lines[1]
    assert "125 C" in lines[2] and "did not rise" in lines[2]
    assert all("=" not in x for x in lines)       # no line that signoff could read as a figure


def test_emit_prints_zero_when_every_die_passes(capsys):
    r = {"vdd": VDD, "seeds": {(s, T): (started(), SLOW_OK) for s in bs.SEEDS for T in bs.TEMPS},
         "restart": {T: ([], started()) for T in bs.TEMPS}}
    bs.emit(r)
    out = capsys.readouterr().out
    assert "bias_startup_failures = 0\n" in out and "bias_restart_failures = 0\n" in out
    assert "bias_slow_restart_failures = 0\n" in out and "bias_slow_restart_ns = 30\n" in out
    assert "#" not in out


def test_other_corners_run_nothing_and_print_no_figure(capsys):
    # bench model runs the dies at tt alone: at ss no run is started and no figure is printed
    class NoPool:
        def submit(self, *a, **k):
            raise AssertionError("a run was started at ss")
    assert bs.start({"name": "ss", "vdd": 0.665}, NoPool()) is None
    assert bs.finish(None) is None
    bs.emit(None)
    out = capsys.readouterr().out
    assert "bias_startup_failures" not in out and "bias_restart_failures" not in out
    assert "bias_slow" not in out
    assert "tt only" in out


# ---------------------------------------------------------------- runs
def test_a_run_stopped_on_its_step_goes_again_at_half_and_a_quarter_then_fails(tmp_path,
                                                                                monkeypatch):
    steps = []

    def stalls(deck, name, folder):
        steps.append(float(deck))
        (tmp_path / f"{name}.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 3e-7")
        raise hb.BenchError("stopped")
    monkeypatch.setattr(hb, "run", stalls)
    with pytest.raises(hb.BenchError):
        bs.run_deck(lambda s: repr(s), "d", str(tmp_path))
    assert steps == pytest.approx([bs.STEP, bs.STEP / 2, bs.STEP / 4])
    assert (tmp_path / "d.stalled1.log").is_file() and (tmp_path / "d.stalled2.log").is_file()
    # any other failure is not run again
    steps.clear()

    def breaks(deck, name, folder):
        steps.append(float(deck))
        (tmp_path / f"{name}.log").write_text("Error: unknown subckt")
        raise hb.BenchError("error")
    monkeypatch.setattr(hb, "run", breaks)
    with pytest.raises(hb.BenchError):
        bs.run_deck(lambda s: repr(s), "e", str(tmp_path))
    assert steps == [bs.STEP]
