import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "doc"))
import margins  # noqa: E402

LOW = dict(name="out_low", bench="vco", figure="fout_low_ghz", min=None, max=2.0, unit="GHz",
           stretch=False, corners=None)
HIGH = dict(name="out_high", bench="vco", figure="fout_high_ghz", min=3.6, max=None, unit="GHz",
            stretch=False, corners=None)
BAND = dict(name="bandwidth", bench="model", figure="bandwidth_mhz", min=4.0, max=8.0, unit="MHz",
            stretch=False, corners=None)


def write_run(folder, bench, run, text):
    d = os.path.join(folder, "spec", bench, run)
    os.makedirs(d, exist_ok=True)
    with open(os.path.join(d, "command.log"), "w") as f:
        f.write(text)


def test_worst_both_orders():
    assert margins.worst(LOW, [1.1, 1.9]) == 1.9
    assert margins.worst(LOW, [1.9, 1.1]) == 1.9
    assert margins.worst(HIGH, [5.0, 3.7]) == 3.7
    assert margins.worst(HIGH, [3.7, 5.0]) == 3.7
    # two bounds: the value nearest either bound, whichever order
    assert margins.worst(BAND, [7.5, 4.2]) == 4.2
    assert margins.worst(BAND, [4.6, 7.9]) == 7.9
    assert margins.worst(BAND, [7.9, 4.6]) == 7.9


def test_margin_sign():
    assert margins.margin(LOW, 1.5) == pytest.approx(0.5)
    assert margins.margin(LOW, 2.5) == pytest.approx(-0.5)
    assert margins.margin(HIGH, 3.0) == pytest.approx(-0.6)
    assert margins.margin(BAND, 9.0) == pytest.approx(-1.0)


def test_corner_worst_reads_runs(tmp_path):
    write_run(tmp_path, "vco", "tt_temp_-40", "note: x\nfout_low_ghz = 1.2\nfout_low_ghz = 1.6\n")
    write_run(tmp_path, "vco", "tt_temp_125", "fout_low_ghz = 1.4\n")
    write_run(tmp_path, "vco", "ss_temp_125", "fout_low_ghz = 1.95\n")
    runs = margins.bench_runs(str(tmp_path), "vco")
    assert margins.corner_worst(LOW, runs, "tt") == 1.6
    assert margins.corner_worst(LOW, runs, "ss") == 1.95
    assert margins.corner_worst(LOW, runs, "ff") is None


def test_garbled_and_missing_fail(tmp_path):
    write_run(tmp_path, "vco", "tt", "fout_low_ghz = 1.x2\n")
    with pytest.raises(margins.MarginError):
        margins.bench_runs(str(tmp_path), "vco")
    os.makedirs(tmp_path / "spec" / "ilfd" / "tt")
    with pytest.raises(margins.MarginError):
        margins.bench_runs(str(tmp_path), "ilfd")
    with pytest.raises(margins.MarginError):
        margins.bench_runs(str(tmp_path), "mmd")


def test_splice_needs_markers(tmp_path):
    p = tmp_path / "d.md"
    p.write_text("a\n<!-- margins.py wire2: begin -->\nold\n<!-- margins.py wire2: end -->\nb\n")
    margins.splice(str(p), "wire2", "new\n")
    assert p.read_text() == "a\n<!-- margins.py wire2: begin -->\nnew\n<!-- margins.py wire2: end -->\nb\n"
    with pytest.raises(margins.MarginError):
        margins.splice(str(p), "crossings", "x\n")
