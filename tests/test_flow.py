"""Tests of the flow bench's readings: known answers, and missing or garbled inputs, which fail."""
import json
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "flow"))
import flow  # noqa: E402

POWER = """Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             1.20e-04   2.00e-05   1.00e-07   1.40e-04  60.0%
Combinational          5.00e-05   4.00e-05   2.00e-07   9.00e-05  40.0%
----------------------------------------------------------------
Total                  1.70e-04   6.00e-05   3.00e-07   2.30e-04 100.0%
"""


def test_figure_reads_its_own_name_only():
    text = "setup_slack_s = 123.5\nhold_slack_s = -4\n"
    assert flow.figure(text, "setup_slack_s") == 123.5
    assert flow.figure(text, "hold_slack_s") == -4.0


@pytest.mark.parametrize("text", ["", "hold_slack_s = 1\n", "setup_slack_s = INF\n",
                                  "setup_slack_s = 1\nsetup_slack_s = 2\n",
                                  "setup_slack_s = 1e\n"])
def test_figure_missing_repeated_or_garbled_fails(text):
    with pytest.raises(ValueError):
        flow.figure(text, "setup_slack_s")


def test_slack_in_seconds_and_unconstrained_fails():
    assert flow.slack_s("hold_slack_s = 1.86e-11\n", "hold_slack_s") == pytest.approx(18.6e-12)
    assert flow.slack_s("hold_slack_s = -2.5e-12\n", "hold_slack_s") == pytest.approx(-2.5e-12)
    for text in ["hold_slack_s = 1e+30\n", "hold_slack_s = -1e+30\n"]:
        with pytest.raises(ValueError):
            flow.slack_s(text, "hold_slack_s")


def test_route_violations_known_count(tmp_path):
    f = tmp_path / "5_2_route.json"
    f.write_text(json.dumps({"detailedroute__route__drc_errors": 3, "other": 0}))
    assert flow.route_violations(f) == 3
    f.write_text(json.dumps({"detailedroute__route__drc_errors": 0}))
    assert flow.route_violations(f) == 0


@pytest.mark.parametrize("content", ['{"other": 0}', '{"detailedroute__route__drc_errors": -1}',
                                     '{"detailedroute__route__drc_errors": "0"}', "{", ""])
def test_route_violations_missing_or_garbled_fails(tmp_path, content):
    f = tmp_path / "5_2_route.json"
    f.write_text(content)
    with pytest.raises((ValueError, KeyError)):
        flow.route_violations(f)


def test_route_violations_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        flow.route_violations(tmp_path / "absent.json")


def test_total_power_in_mw():
    assert flow.total_power_mw(POWER) == pytest.approx(0.23, rel=1e-9)


@pytest.mark.parametrize("text", ["", POWER.replace("Total ", "Totals "), POWER + POWER.splitlines()[-1] + "\n"])
def test_total_power_missing_or_repeated_fails(text):
    with pytest.raises(ValueError):
        flow.total_power_mw(text)
