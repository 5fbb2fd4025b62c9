import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import hutil_bench as hb  # noqa: E402
import measure as ms  # noqa: E402
import mmd  # noqa: E402

DELAY = 45e-12     # clk source edge to out rising edge


@pytest.fixture
def plan():
    return mmd.schedule(mmd.ci_segments())


def edges(plan, counts, first=None):
    """Out rising edges of a divider that counts `counts` input periods, cycle by cycle, after
    a first edge on source edge `first` (default: where the plan expects it)."""
    k = [plan["n"][0] if first is None else first]
    for c in counts:
        k.append(k[-1] + c)
    return plan["src"][np.array(k)] + DELAY


def test_schedule_keeps_the_one_cycle_latency_and_the_segment_periods(plan):
    n, lengths = plan["n"], plan["lengths"]
    assert lengths[:2] == [8, 7] and lengths[-4:] == mmd.MASH
    assert n[0] == mmd.K0 + mmd.FIRST
    assert all(b - a == L for a, b, L in zip(n, n[1:], lengths))
    # the modulus put on the pins after out edge k governs the cycle after the next one
    assert [plan["pins"][k] for k in range(len(plan["pins"]))] == lengths[1:]
    for k, t in enumerate(plan["t_pin"]):
        assert plan["src"][n[k]] + 150e-12 < t < plan["src"][n[k] + 3]
    # each segment's periods start on its first out edge
    j2 = plan["seg"].index("2g0")
    j3 = plan["seg"].index("3g6")
    assert plan["period"][n[j2] - 1] == pytest.approx(200e-12)
    assert plan["period"][n[j2]] == pytest.approx(500e-12)
    assert plan["period"][n[j3] - 1] == pytest.approx(500e-12)
    assert plan["period"][n[j3]] == pytest.approx(1 / 3.6e9)
    assert np.all(np.diff(plan["src"]) > 0)
    assert plan["src"][mmd.K0] < plan["t_rel"] < plan["src"][mmd.K0 + 1]


def test_ci_check_covers_every_modulus_and_every_boundary_change(plan):
    cls = lambda m: 0 if m == 7 else 2 if m == 16 else 1  # noqa: E731
    fast = [m for m, s in zip(plan["lengths"], plan["seg"]) if s == "5g0"]
    pairs = set(zip(fast, fast[1:]))
    crossing = {(a, b) for a in mmd.MODS for b in mmd.MODS if cls(a) != cls(b)}
    assert crossing | {(7, 7), (16, 16)} <= pairs
    assert set(fast) == set(mmd.MODS)
    slow = [m for m, s in zip(plan["lengths"], plan["seg"]) if s == "2g0"]
    assert set(slow) == set(mmd.MODS)
    assert {(cls(a), cls(b)) for a, b in zip(slow, slow[1:])} >= {
        (0, 1), (1, 0), (0, 2), (2, 0), (1, 2), (2, 1)}


def test_full_order_holds_every_ordered_pair_once():
    s = mmd.order()
    assert len(s) == 101
    assert sorted(zip(s, s[1:])) == sorted((a, b) for a in mmd.MODS for b in mmd.MODS)


def test_right_counts_give_no_error(plan):
    errors, cycles = mmd.count_check(plan, edges(plan, plan["lengths"]))
    assert errors == {"5g0": 0, "2g0": 0, "3g6": 0}
    assert cycles == {"5g0": 39, "2g0": 13, "3g6": 4}


@pytest.mark.parametrize("segment", ["5g0", "2g0", "3g6"])
def test_one_cycle_counted_one_long_or_short_is_one_error(plan, segment):
    j = plan["seg"].index(segment) + 2
    for d in (1, -1):
        counts = list(plan["lengths"])
        counts[j] += d
        errors, _ = mmd.count_check(plan, edges(plan, counts))
        assert errors[segment] == 1 and sum(errors.values()) == 1
        bad = [v for v in mmd.cycle_verdicts(plan, edges(plan, counts)) if not v[4]]
        assert bad == [(segment, plan["lengths"][j], plan["lengths"][j - 1], counts[j], False)]


def test_last_cycle_counted_long_is_an_error(plan):
    counts = list(plan["lengths"])
    counts[-1] += 1
    assert mmd.count_check(plan, edges(plan, counts))[0]["3g6"] == 1


def test_first_edge_after_reset_one_period_late_is_an_error(plan):
    e = edges(plan, plan["lengths"], first=plan["n"][0] + 1)
    errors, _ = mmd.count_check(plan, e)
    assert errors["5g0"] == 1
    assert mmd.cycle_verdicts(plan, e)[0] == ("5g0", mmd.FIRST, None, mmd.FIRST + 1, False)


def test_missing_out_edge_makes_both_its_cycles_wrong(plan):
    e = edges(plan, plan["lengths"])
    k = plan["seg"].index("2g0") + 5
    errors, _ = mmd.count_check(plan, np.delete(e, k))
    assert errors == {"5g0": 0, "2g0": 2, "3g6": 0}


def test_extra_out_edge_makes_both_cycles_beside_it_wrong(plan):
    e = edges(plan, plan["lengths"])
    k = 20
    extra = e[k] + 3 * plan["period"][plan["n"][k]]      # three input periods after edge k
    errors, _ = mmd.count_check(plan, np.sort(np.append(e, extra)))
    assert errors == {"5g0": 2, "2g0": 0, "3g6": 0}
    # an edge while the divider is held in reset
    errors, _ = mmd.count_check(plan, np.append(plan["src"][0] + DELAY, e))
    assert errors == {"5g0": 2, "2g0": 0, "3g6": 0}


def test_no_out_edges_makes_every_cycle_wrong(plan):
    errors, cycles = mmd.count_check(plan, [])
    assert errors == cycles


def test_modulus_taken_one_cycle_early_is_caught():
    p = mmd.schedule([("a", 5e9, [12, 12, 9, 9])])
    assert p["lengths"] == [8, 12, 12, 9, 9]
    # latency 0: each cycle counts the modulus meant for the next one
    counts = [12, 12, 9, 9, 9]
    errors, _ = mmd.count_check(p, edges(p, counts))
    assert errors["a"] == 2
    assert mmd.count_check(p, edges(p, p["lengths"]))[0]["a"] == 0


def test_two_moduli_counted_in_swapped_order_are_two_errors(plan):
    counts = list(plan["lengths"])
    j = plan["seg"].index("5g0") + 3
    assert counts[j] != counts[j + 1]
    counts[j], counts[j + 1] = counts[j + 1], counts[j]
    errors, _ = mmd.count_check(plan, edges(plan, counts))
    assert errors == {"5g0": 2, "2g0": 0, "3g6": 0}


def test_garbled_edges_or_plan_fail(plan):
    e = edges(plan, plan["lengths"])
    with pytest.raises(ms.MeasureError):
        mmd.count_check(plan, e[::-1])
    with pytest.raises(ms.MeasureError):
        mmd.count_check(plan, np.append(e, np.nan))
    bad = dict(plan, n=plan["n"][:-1])
    with pytest.raises(ms.MeasureError):
        mmd.count_check(bad, e)


def test_pin_lags_against_the_contract():
    out = np.array([1e-9, 3e-9])
    assert mmd.pin_lags_bad(out, [1.031e-9, 1.399e-9, 3.2e-9]) == 0
    assert mmd.pin_lags_bad(out, [1.02e-9, 1.41e-9, 0.9e-9]) == 3


def test_latch_timing_takes_the_least_of_each_in_either_order():
    out_r = np.array([1e-9, 2e-9])
    out_f = np.array([1.2e-9, 2.25e-9])
    s3_r = np.array([1.6e-9, 2.5e-9])       # 600 and 500 ps after out
    s3_f = np.array([1.8e-9, 1.7e-9])[::-1]  # 300 and 200 ps before the next out
    a, b, h = mmd.latch_timing(out_r, out_f, s3_r, s3_f)
    assert (a, b, h) == pytest.approx((500e-12, 200e-12, 200e-12))
    a2, _, h2 = mmd.latch_timing(out_r, out_f[::-1][::-1], s3_r[::-1][::-1], s3_f)
    assert (a2, h2) == pytest.approx((500e-12, 200e-12))
    out_f2 = np.array([1.25e-9, 2.2e-9])
    s3_r2 = np.array([1.5e-9, 2.6e-9])
    assert mmd.latch_timing(out_r, out_f2, s3_r2, s3_f)[0::2] == pytest.approx(
        (500e-12, 200e-12))


def test_power_reads_the_window_of_the_power_segment(plan):
    a, b = mmd.power_window(plan, "3g6")
    t = np.linspace(0, plan["tstop"], 200001)
    i = np.where((t >= a) & (t <= b), -20e-6, -200e-6)   # supply current, into the divider
    assert mmd.power_mw(plan, t, i, 0.7, "3g6") == pytest.approx(0.014, rel=1e-3)
    with pytest.raises(hb.BenchError):
        mmd.power_window(mmd.schedule([("a", 5e9, [9]), ("b", 3.6e9, [9, 9, 9])]), "b")


def test_stall_moves_to_the_next_stepping(tmp_path, monkeypatch, plan):
    decks = []

    def fake_run(deck, name, folder=None):
        decks.append(deck)
        (tmp_path / f"{name}.log").write_text(log_text.pop(0))
        if "ok" not in open(tmp_path / f"{name}.log").read():
            raise hb.BenchError("ngspice exit 1")
        return ""
    monkeypatch.setattr(hb, "run", fake_run)
    monkeypatch.setattr(hb, "includes", lambda: "")
    monkeypatch.setattr(hb, "kit_cells", lambda names: "")
    stall = "doAnalyses: TRAN:  Timestep too small; time = 1e-9"
    monkeypatch.setattr(mmd, "STEPPING", ((8e-12, None, "trap"), (4e-12, None, "gear"),
                                          (8e-12, 1e-17, "trap")))
    log_text = [stall, "ok"]
    assert mmd.run_deck(plan, "x", 0.7, str(tmp_path)) == (4e-12, None, "gear")
    assert ".tran 8.000e-12" in decks[0] and ".tran 4.000e-12" in decks[1]
    assert "method=trap" in decks[0] and "method=gear" in decks[1]
    assert (tmp_path / "x.stalled1.log").is_file()
    decks.clear()
    log_text = [stall, stall, "ok"]
    assert mmd.run_deck(plan, "x", 0.7, str(tmp_path)) == (8e-12, 1e-17, "trap")
    assert "chgtol" not in decks[1] and "chgtol=1e-17" in decks[2]
    assert "method=trap" in decks[2]
    # another failure is not retried; a stall on the last stepping fails
    decks.clear()
    log_text = ["Error: unknown subckt"]
    with pytest.raises(hb.BenchError):
        mmd.run_deck(plan, "x", 0.7, str(tmp_path))
    assert len(decks) == 1
    log_text = [stall] * 3
    with pytest.raises(hb.BenchError):
        mmd.run_deck(plan, "x", 0.7, str(tmp_path))


def test_run_starts_at_its_corner_and_temperature_stepping(tmp_path, monkeypatch, plan):
    assert mmd.start_stepping("ff", -40.0) == mmd.START[("ff", -40)] == 2
    assert mmd.start_stepping("ss", "-40") == 1
    assert mmd.start_stepping("ff", 125.0) == mmd.start_stepping("tt", -40) == 0
    decks = []

    def fake_run(deck, name, folder=None):
        decks.append(deck)
        (tmp_path / f"{name}.log").write_text(log_text.pop(0))
        if "ok" not in open(tmp_path / f"{name}.log").read():
            raise hb.BenchError("ngspice exit 1")
        return ""
    monkeypatch.setattr(hb, "run", fake_run)
    monkeypatch.setattr(hb, "includes", lambda: "")
    monkeypatch.setattr(hb, "kit_cells", lambda names: "")
    stall = "doAnalyses: TRAN:  Timestep too small; time = 1e-9"
    log_text = ["ok"]
    assert mmd.run_deck(plan, "x", 0.7, str(tmp_path), start=2) == mmd.STEPPING[2]
    assert len(decks) == 1 and "chgtol=3e-17" in decks[0] and "method=trap" in decks[0]
    # a stall there goes on to the last resort, and a stall on that fails
    decks.clear()
    log_text = [stall, "ok"]
    assert mmd.run_deck(plan, "x", 0.7, str(tmp_path), start=2) == mmd.STEPPING[3]
    assert "chgtol=1e-17" in decks[1]
    log_text = [stall, stall]
    with pytest.raises(hb.BenchError):
        mmd.run_deck(plan, "x", 0.7, str(tmp_path), start=2)
    for bad in (-1, len(mmd.STEPPING)):
        with pytest.raises(hb.BenchError):
            mmd.run_deck(plan, "x", 0.7, str(tmp_path), start=bad)


def test_deck_fills_every_field_of_its_template(tmp_path, monkeypatch, plan):
    monkeypatch.setattr(hb, "includes", lambda: ".include h\n.include n\n")
    monkeypatch.setattr(hb, "kit_cells", lambda names: "* kit\n")
    deck = mmd.build(plan, "mmd", 0.7, 8e-12, None, "gear")
    assert "@" not in deck
    assert ".tran 8.000e-12 " in deck and "method=gear rshunt=1e10\n" in deck
    assert f" {plan['tstop']:.6e} 0 8.000e-12" in deck and "wrdata mmd.dat " in deck
    # every pin source moves: each bit of 7..16 changes somewhere in the order
    for b in range(5):
        pwl = deck.split(f"vms{b} ms{b} 0 ")[1].split(")")[0]
        assert pwl.count(" 0.7") >= 2 and pwl.count(" 0 ") >= 1
    assert "chgtol=3e-17" in mmd.build(plan, "mmd", 0.7, 8e-12, 3e-17)
    # a field the template holds and the bench does not fill fails
    t = tmp_path / "t.sp"
    t.write_text(open(mmd.DECK).read() + "* @EXTRA@\n")
    with pytest.raises(hb.BenchError):
        mmd.build(plan, "mmd", 0.7, 8e-12, template=str(t))


def test_waveform_missing_cut_short_or_garbled_fails(tmp_path, plan):
    with pytest.raises(hb.BenchError):
        mmd.judge(plan, "none", 0.7, str(tmp_path))
    t = np.linspace(0, plan["tstop"] / 2, 50)
    rows = np.column_stack([c for _ in range(8) for c in (t, np.zeros_like(t))])
    np.savetxt(tmp_path / "short.dat", rows)
    with pytest.raises(hb.BenchError, match="short of its stop time"):
        mmd.judge(plan, "short", 0.7, str(tmp_path))
    np.savetxt(tmp_path / "cols.dat", rows[:, :10])
    with pytest.raises(hb.BenchError):
        mmd.judge(plan, "cols", 0.7, str(tmp_path))
    (tmp_path / "text.dat").write_text("0 0.1 x y\n")
    with pytest.raises(hb.BenchError):
        mmd.judge(plan, "text", 0.7, str(tmp_path))


def write_result(folder, **kw):
    os.makedirs(folder)
    with open(os.path.join(folder, "result.csv"), "w") as f:
        for k, v in kw.items():
            f.write(f"{k},{','.join(v) if isinstance(v, list) else v}\n")


def test_full_table_lists_failures_and_runs_missing(tmp_path):
    base = dict(status="ok", step_ps="8", cycles="103", cpu_s="600", wrong=[])
    write_result(tmp_path / "tt_-40_5g0", corner="tt", temp="-40", freq="5g0", errors="0",
                 **base)
    write_result(tmp_path / "tt_-40_2g0", corner="tt", temp="-40", freq="2g0", errors="2",
                 **dict(base, wrong=["12->16 counted 15", "16->9 counted 10"]))
    write_result(tmp_path / "ss_125_5g0", corner="ss", temp="125", freq="5g0",
                 **dict(base, status="error: ngspice stopped", cycles="", wrong=[]))
    text = mmd.full_table(str(tmp_path))
    rows = [r for r in text.splitlines() if r.startswith("| ") and "---" not in r]
    assert len(rows) == 1 + 6
    tt = next(r for r in rows if r.startswith("| tt | -40 |"))
    assert "0 / 103" in tt and "2 / 103" in tt and "2g0: 12->16 counted 15" in tt
    ss = next(r for r in rows if r.startswith("| ss | 125 |"))
    assert "no count (error: ngspice stopped)" in ss and "not run" in ss
    assert sum(r.count("not run") for r in rows) == 1 + 2 * 4
    assert text.startswith(mmd.TABLE_BEGIN) and text.rstrip().endswith(mmd.TABLE_END)


def test_full_table_refuses_a_garbled_result(tmp_path):
    write_result(tmp_path / "tt_-40_5g0", corner="tt", temp="-40", freq="5g0", status="ok",
                 cpu_s="1", wrong=[])
    with pytest.raises(hb.BenchError):
        mmd.full_table(str(tmp_path))
    (tmp_path / "tt_-40_5g0" / "result.csv").write_text("corner\n")
    with pytest.raises(hb.BenchError):
        mmd.full_table(str(tmp_path))


def test_table_replaces_only_its_own_lines(tmp_path):
    sheet = tmp_path / "sheet.md"
    sheet.write_text(f"before\n{mmd.TABLE_BEGIN}\nold\n{mmd.TABLE_END}\nafter\n")
    mmd.into_datasheet(f"{mmd.TABLE_BEGIN}\nnew\n{mmd.TABLE_END}\n", str(sheet))
    assert sheet.read_text() == f"before\n{mmd.TABLE_BEGIN}\nnew\n{mmd.TABLE_END}\nafter\n"
    sheet.write_text("no markers\n")
    with pytest.raises(hb.BenchError):
        mmd.into_datasheet("x", str(sheet))
