"""Tests of the datasheet's every-channel table reader (doc/results.py --channels)."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "doc"))
import results  # noqa: E402


def sweep_log(tmp_path, skip=None, event=None):
    lines = ["note: bench model used 1 CPU-minutes"]
    for k in range(80, 145):
        n = k / 10
        if n == skip:
            continue
        lines.append(f"note: channel {n:.1f}: band {k % 17}, trim 1, VCTRL {300 + k} mV (loop "
                     f"{300 + k} mV), Kvco/f 0.650 /V, Icp 53.7 uA: {k / 20:.2f} MHz, 0.90 dB "
                     "(linear, nominal pump)")
    if event:
        lines.append(f"note: channel {event[0]:.1f} (pump 0): time domain {event[1]:.2f} MHz, "
                     f"{event[2]:.2f} dB")
    (tmp_path / "command.log").write_text("\n".join(lines) + "\n")
    return str(tmp_path / "command.log")


def test_channel_sweep_reads_every_channel_and_the_time_domain(tmp_path):
    sw = results.channel_sweep(sweep_log(tmp_path, event=(11.6, 5.47, 0.95)))
    assert len(sw) == 65
    assert sw[8.0] == (80 % 17, 380, 0.65, 4.0, 0.9, False)
    assert sw[11.6][3:] == (5.47, 0.95, True)                   # the time domain stands
    assert sw[11.7][3:] == (117 / 20, 0.9, False)


def test_channel_sweep_fails_on_a_missing_channel_or_a_stray_time_domain(tmp_path):
    with pytest.raises(SystemExit):
        results.channel_sweep(sweep_log(tmp_path, skip=12.3))
    with pytest.raises(SystemExit):
        results.channel_sweep(sweep_log(tmp_path, skip=12.3, event=(12.3, 5.0, 1.0)))
