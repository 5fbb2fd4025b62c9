"""The datasheet's margin tables: the specification's rows at the wire loads of the corners against
doubled wire loads, and at the crossings of the specification's ranges.

    python3 doc/margins.py wire2 BASE WIRE2 [--into doc/datasheet.md]
    python3 doc/margins.py crossings RUNS [--into doc/datasheet.md]

BASE and WIRE2 hold a bench's runs as `signoff sim --out FOLDER` leaves them (FOLDER/spec/BENCH/
RUN/command.log); FOLDER is BASE/BENCH, or BASE with {bench} in it replaced by the bench's name
(build/signoff/hutil.sim.{bench}), or BASE itself after `signoff run` (build/signoff/hutil).
RUNS holds RUNS/CROSSING/spec/BENCH/RUN/command.log. A crossing that sets no temperature
runs each row at the temperatures of the row's own at = {...}. A row's
figure is its worst over every value printed at a corner (the least for a row with a lower
bound, the greatest for one with an upper bound). A run folder without command.log, or a figure
line whose value is no number, fails; a row with no figure in a run is written as missing.
"""
import argparse
import math
import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIMITS = os.path.join(ROOT, "signoff", "hutil.limits.toml")
FIGURE = re.compile(r"^([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$")
CORNERS = ("tt", "ss", "ff")
# crossing name: (corner, signoff sim --at settings, words for the table)
CROSSINGS = {
    "ss_cold": ("ss", ["temp=-40"], "ss devices, -40 C, 0.665 V, R and C x1.2"),
    "ff_hot_low": ("ff", ["temp=125", "vdd=0.665"], "ff devices, 125 C, 0.665 V, R and C x0.8"),
    "ss_rc_low": ("ss", ["rscale=0.8", "cscale=0.8"], "ss devices and supply, R and C x0.8"),
    "ff_rc_high": ("ff", ["rscale=1.2", "cscale=1.2"], "ff devices and supply, R and C x1.2"),
}
MARK_BEGIN = "<!-- margins.py {name}: begin -->"
MARK_END = "<!-- margins.py {name}: end -->"


class MarginError(Exception):
    pass


def rows(path=LIMITS):
    """The specification's rows: name, bench, figure, min, max, unit, stretch."""
    with open(path, "rb") as f:
        spec = tomllib.load(f).get("spec", [])
    out = []
    for r in spec:
        bench, _, fig = r["figure"].partition(".")
        if not fig:
            raise MarginError(f"row {r['name']}: figure {r['figure']!r} is not BENCH.NAME")
        out.append(dict(name=r["name"], bench=bench, figure=fig, min=r.get("min"),
                        max=r.get("max"), unit=r.get("unit", ""), stretch=r.get("stretch", False),
                        corners=r.get("corners")))
    return out


def log_figures(path):
    """Every 'name = number' line of a bench's log; a figure line that is no number fails."""
    if not os.path.isfile(path):
        raise MarginError(f"no {path}")
    out = {}
    for line in open(path, errors="replace"):
        m = FIGURE.match(line.strip())
        if not m:
            continue
        try:
            v = float(m.group(2))
        except ValueError:
            raise MarginError(f"{path}: unparsed figure line {line.strip()!r}")
        if math.isnan(v):
            raise MarginError(f"{path}: {m.group(1)} is nan")
        out.setdefault(m.group(1), []).append(v)
    return out


def bench_runs(folder, bench):
    """{run name: figures} of one bench's signoff sim folder."""
    spec = os.path.join(folder, "spec", bench)
    if not os.path.isdir(spec):
        raise MarginError(f"no runs of bench {bench} in {folder}")
    runs = {}
    for d in sorted(os.listdir(spec)):
        if os.path.isdir(os.path.join(spec, d)):
            runs[d] = log_figures(os.path.join(spec, d, "command.log"))
    if not runs:
        raise MarginError(f"no runs of bench {bench} in {folder}")
    return runs


def bench_folder(base, bench):
    """The folder whose spec/BENCH holds the bench's runs, or None."""
    for f in (base.replace("{bench}", bench), os.path.join(base, bench)):
        if os.path.isdir(os.path.join(f, "spec", bench)):
            return f
    return None


def worst(row, values):
    """The row's worst value: the least for a lower bound, the greatest for an upper bound; for a
    row with both bounds, the value nearest to (or furthest past) either bound."""
    if not values:
        return None
    if row["min"] is not None and row["max"] is not None:
        return min(values, key=lambda v: margin(row, v))
    return min(values) if row["min"] is not None else max(values)


def margin(row, value):
    """Distance from value to the row's nearer bound, positive when met, in the row's unit."""
    m = []
    if row["min"] is not None:
        m.append(value - row["min"])
    if row["max"] is not None:
        m.append(row["max"] - value)
    return min(m)


def corner_worst(row, runs, corner):
    vals = []
    for name, figs in runs.items():
        if name.split("_")[0] == corner:
            vals += figs.get(row["figure"], [])
    return worst(row, vals)


def limit_text(row):
    if row["min"] is not None and row["max"] is not None:
        return f"{row['min']:g} to {row['max']:g}"
    return f">= {row['min']:g}" if row["min"] is not None else f"<= {row['max']:g}"


def fmt(v):
    return "missing" if v is None else f"{v:.4g}"


def wire2_table(base, wire2, benches=None):
    lines = ["| row | limit | unit | corner | 0.15 fF | 0.3 fF | margin at 0.3 fF | moved |",
             "|---|---|---|---|---|---|---|---|"]
    cache = {}
    for row in rows():
        if benches and row["bench"] not in benches:
            continue
        for key, folder in (("base", base), ("wire2", wire2)):
            if (key, row["bench"]) not in cache:
                path = bench_folder(folder, row["bench"])
                cache[(key, row["bench"])] = bench_runs(path, row["bench"]) if path else None
        a, b = cache[("base", row["bench"])], cache[("wire2", row["bench"])]
        for corner in row["corners"] or CORNERS:
            va = corner_worst(row, a, corner) if a else None
            vb = corner_worst(row, b, corner) if b else None
            if va is None and vb is None:
                continue
            mg = "" if vb is None else f"{margin(row, vb):+.4g}" + ("" if margin(row, vb) >= 0 else " (fails)")
            moved = "" if va is None or vb is None else f"{vb - va:+.3g}"
            name = row["name"] + (" (stretch)" if row["stretch"] else "")
            lines.append(f"| {name} | {limit_text(row)} | {row['unit']} | {corner} | {fmt(va)} | "
                         f"{fmt(vb)} | {mg} | {moved} |")
    return "\n".join(lines) + "\n"


def crossings_table(folder, benches=None):
    lines = ["| row | limit | unit | crossing | figure | margin |", "|---|---|---|---|---|---|"]
    for cross, (corner, _, words) in CROSSINGS.items():
        for row in rows():
            if benches and row["bench"] not in benches:
                continue
            path = bench_folder(os.path.join(folder, cross), row["bench"])
            if not path:
                continue
            v = corner_worst(row, bench_runs(path, row["bench"]), corner)
            mg = "" if v is None else f"{margin(row, v):+.4g}" + ("" if margin(row, v) >= 0 else " (fails)")
            name = row["name"] + (" (stretch)" if row["stretch"] else "")
            lines.append(f"| {name} | {limit_text(row)} | {row['unit']} | {cross}: {words} | "
                         f"{fmt(v)} | {mg} |")
    if len(lines) == 2:
        raise MarginError(f"no crossing runs in {folder}")
    return "\n".join(lines) + "\n"


def splice(path, name, text):
    """Put text between the datasheet's markers for name; the markers must be there."""
    doc = open(path).read()
    b, e = MARK_BEGIN.format(name=name), MARK_END.format(name=name)
    i, j = doc.find(b), doc.find(e)
    if i < 0 or j < i:
        raise MarginError(f"{path} has no markers for {name}")
    with open(path, "w") as f:
        f.write(doc[:i + len(b)] + "\n" + text + doc[j:])


def main(argv=None):
    ap = argparse.ArgumentParser()
    sub = ap.add_subparsers(dest="what", required=True)
    w = sub.add_parser("wire2")
    w.add_argument("base")
    w.add_argument("wire2")
    c = sub.add_parser("crossings")
    c.add_argument("runs")
    for p in (w, c):
        p.add_argument("--into")
        p.add_argument("--bench", action="append")
    a = ap.parse_args(argv)
    try:
        text = (wire2_table(a.base, a.wire2, a.bench) if a.what == "wire2"
                else crossings_table(a.runs, a.bench))
        if a.into:
            splice(a.into, a.what, text)
        else:
            sys.stdout.write(text)
    except (MarginError, OSError, KeyError) as e:
        print(f"margins: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
