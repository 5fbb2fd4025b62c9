"""Writes each transistor's source and drain junction areas and perimeters from its nfin.

The rule, from the kit's ASAP7 design rule manual, tables 3.3.1 and 3.4.1:
  fin pitch 27 nm (FIN.S.1), so a device's source or drain is nfin x 27 nm wide (ACTIVE.W.2: active
  width in steps of 27 nm; the kit's cell netlists give W = nfin x 27 nm);
  gate pitch 54 nm (GATE.S.1) less the 20 nm gate (GATE.W.1): 34 nm of source or drain between a
  gate and the next one (GATE.S.2), for every device, whatever its l.
  asej = adej = nfin x 27 nm x 34 nm
  psej = pdej = nfin x 27 nm + 2 x 34 nm   (the edges away from the gate; BSIM-CMG counts the gate
                                            edge apart, through CJSWGS, which the cards leave at 0)
Each device line carries one finger; parallel instances each get their own regions.

The kit's cards set bulkmod = 1 and no CJS or CJSWS, so BSIM-CMG's defaults act: 5e-4 F/m^2 and
5e-10 F/m (0.26 fF on a 16-fin drain at zero bias, nearly all of it sidewall).

    python3 tools/junctions.py           rewrite the device lines of every project file
    python3 tools/junctions.py --check   fail if a transistor line lacks the four or differs
"""
import glob
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FIN_PITCH = 27e-9
SD_EXTENT = 54e-9 - 20e-9
PATTERNS = ("spice/*.sp", "benches/*.sp", "benches/*.py")
TRANSISTOR = re.compile(r"\bN\w*(\s+\S+){4}\s+[np]mos_\w+\b")
DEVICE = re.compile(r"(\bN\w*(?:\s+\S+){4}\s+[np]mos_\w+\s+l=\S+\s+nfin=(\d+))"
                    r"((?:\s+(?:asej|adej|psej|pdej)=[-+.0-9eE]+)*)")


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
