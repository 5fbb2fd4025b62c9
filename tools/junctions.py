"""Writes each transistor's source and drain junction areas and perimeters from its nfin."""
import glob
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FIN_PITCH = 27e-9                 # FIN.S.1: a source or drain is nfin x 27 nm wide
SD_EXTENT = 54e-9 - 20e-9         # gate pitch (GATE.S.1) less the 20 nm gate (GATE.W.1), whatever l
PATTERNS = ("spice/*.sp", "benches/*.sp", "benches/*.py")
TRANSISTOR = re.compile(r"\bN\w*(\s+\S+){4}\s+[np]mos_\w+\b")
DEVICE = re.compile(r"(\bN\w*(?:\s+\S+){4}\s+[np]mos_\w+\s+l=\S+\s+nfin=(\d+))"
                    r"((?:\s+(?:asej|adej|psej|pdej)=[-+.0-9eE]+)*)")


# Perimeters count the edges away from the gate: BSIM-CMG takes the gate edge apart, through
# CJSWGS, which the kit's cards leave at 0.
def params(nfin):
    width = nfin * FIN_PITCH
    area = width * SD_EXTENT
    perimeter = width + 2 * SD_EXTENT
    return f" asej={area:.4g} adej={area:.4g} psej={perimeter:.4g} pdej={perimeter:.4g}"


def device_line(line):
    """The line with its four junction parameters written from nfin (existing ones replaced)."""
    return DEVICE.sub(lambda m: m.group(1) + params(int(m.group(2))), line, count=1)


def problem(line):
    """None if the line is no transistor or carries the rule's parameters, else what is wrong."""
    if not TRANSISTOR.search(line):
        return None
    m = DEVICE.search(line)
    if not m:
        return "a transistor line without a literal l= and nfin= where the rule can read them"
    if m.group(3) != params(int(m.group(2))):
        return "junction parameters missing or not as the rule gives them"
    return None


def files():
    found = sorted(f for p in PATTERNS for f in glob.glob(os.path.join(ROOT, p)))
    if not found:
        sys.exit("junctions: no project files found")
    return found


def main():
    check = "--check" in sys.argv[1:]
    bad, devices = [], 0
    for path in files():
        text = open(path).read()
        lines = text.split("\n")
        if check:
            for k, line in enumerate(lines):
                why = problem(line)
                devices += TRANSISTOR.search(line) is not None
                if why:
                    bad.append(f"{os.path.relpath(path, ROOT)}:{k + 1}: {why}")
        else:
            new = "\n".join(device_line(x) for x in lines)
            if new != text:
                open(path, "w").write(new)
    if check:
        if bad:
            print("\n".join(bad), file=sys.stderr)
            sys.exit(f"junctions: {len(bad)} transistor lines fail the rule: "
                     "run python3 tools/junctions.py")
        if devices == 0:
            sys.exit("junctions: no transistor lines found")
        print(f"junctions: {devices} transistor lines carry the rule's junction parameters")


if __name__ == "__main__":
    main()
