"""Bench flow: hutil_ctrl through the kit's stock ORFS flow, timed at the slow and fast Liberty.

Cost: about 10 minutes of wall time and 40 CPU-minutes on 8 cores, 25 of them detailed routing.
"""
import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PLATFORM = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "asap7"
LIB = PLATFORM / "lib" / "NLDM"
LIB_SETS = {
    "slow": ["AO_RVT_SS_nldm_211120.lib.gz", "INVBUF_RVT_SS_nldm_220122.lib.gz",
             "OA_RVT_SS_nldm_211120.lib.gz", "SEQ_RVT_SS_nldm_220123.lib",
             "SIMPLE_RVT_SS_nldm_211120.lib.gz"],
    "fast": ["AO_RVT_FF_nldm_211120.lib.gz", "INVBUF_RVT_FF_nldm_220122.lib.gz",
             "OA_RVT_FF_nldm_211120.lib.gz", "SEQ_RVT_FF_nldm_220123.lib",
             "SIMPLE_RVT_FF_nldm_211120.lib.gz"],
    "typical": ["AO_RVT_TT_nldm_211120.lib.gz", "INVBUF_RVT_TT_nldm_220122.lib.gz",
                "OA_RVT_TT_nldm_211120.lib.gz", "SEQ_RVT_TT_nldm_220123.lib",
                "SIMPLE_RVT_TT_nldm_211120.lib.gz"],
}
THREADS = 8
NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"


def figure(text, name):
    """The one value printed as 'name = number' in text; a missing or repeated one fails."""
    found = re.findall(rf"^{re.escape(name)} = {NUMBER}\s*$", text, re.M)
    if len(found) != 1:
        raise ValueError(f"{name}: {len(found)} values in the timing log")
    return float(found[0])


def slack_s(text, name):
    """A worst slack in seconds; the timer's 1e30 for a check with no path fails."""
    value = figure(text, name)
    if abs(value) >= 1e-6:
        raise ValueError(f"{name} = {value}: no constrained path")
    return value


def route_violations(metrics_file):
    """Violations left by the detailed router, from its stage metrics."""
    data = json.loads(Path(metrics_file).read_text())
    count = data["detailedroute__route__drc_errors"]
    if not isinstance(count, int) or count < 0:
        raise ValueError(f"route violations not a count: {count!r}")
    return count


def total_power_mw(text):
    """Total of OpenSTA's report_power, in mW."""
    rows = re.findall(rf"^Total\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s", text, re.M)
    if len(rows) != 1:
        raise ValueError(f"power report: {len(rows)} total rows")
    return float(rows[0][3]) * 1e3


def main():
    out = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    work = out / "orfs"
    work.mkdir(parents=True, exist_ok=True)
    # The router's result depends on its thread count: fixed, so that every run routes alike.
    make = ["make", "-C", os.environ.get("FLOW_HOME", "/opt/orfs/flow"),
            f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}", f"WORK_HOME={work}",
            f"HUTIL_ROOT={ROOT}", f"NUM_CORES={THREADS}"]
    with open(out / "orfs.log", "w") as log:
        if subprocess.run(make + ["finish"], stdout=log, stderr=subprocess.STDOUT).returncode:
            sys.exit(f"the flow failed: {out / 'orfs.log'}")
    results = work / "results" / "asap7" / "hutil_ctrl" / "base"
    logs = work / "logs" / "asap7" / "hutil_ctrl" / "base"

    for corner, libs in LIB_SETS.items():
        env = dict(os.environ, HUTIL_ODB=str(results / "6_final.odb"),
                   HUTIL_SPEF=str(results / "6_final.spef"), HUTIL_SDC=str(ROOT / "flow" / "hutil_ctrl.sdc"),
                   HUTIL_LIBS=" ".join(str(LIB / f"asap7sc7p5t_{name}") for name in libs))
        if corner == "typical":
            env["HUTIL_POWER"] = "1"
        run = subprocess.run(["openroad", "-no_init", "-exit", str(ROOT / "flow" / "sta.tcl")],
                             env=env, capture_output=True, text=True)
        (out / f"sta_{corner}.log").write_text(run.stdout + run.stderr)
        if run.returncode:
            sys.exit(f"timing at {corner} failed: {out / f'sta_{corner}.log'}")
        if corner == "typical":
            print(f"logic_power_mw = {total_power_mw(run.stdout):.4f}")
        else:
            print(f"setup_slack_{corner}_ns = {slack_s(run.stdout, 'setup_slack_s') * 1e9:.4f}")
            print(f"hold_slack_{corner}_ns = {slack_s(run.stdout, 'hold_slack_s') * 1e9:.4f}")
    print(f"route_violations = {route_violations(logs / '5_2_route.json')}")


if __name__ == "__main__":
    main()
