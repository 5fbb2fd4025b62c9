"""Regenerates the copied part of spice/hutil_ilfd.sp from spice/hutil_vco.sp."""
import hashlib
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import junctions  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
VCO = os.path.join(ROOT, "spice/hutil_vco.sp")
ILFD = os.path.join(ROOT, "spice/hutil_ilfd.sp")
VCO_SUBCKT = ".subckt hutil_vco vdd vss en vctrl b0 b1 b2 b3 b4 out vbp vbn\n"
ILFD_SUBCKT = ".subckt hutil_ilfd vdd vss en inj vbp vbn b0 b1 b2 b3 b4 out\n"
OWN_PART = "\n* ---------------- own output buffer"
SECTION = "* ----------------"
SHARED = "* ---------------- V-to-I"           # not copied: the VCO's vbp and vbn are ports
INVERTER = re.compile(r"^N(ip|in)(\d)d (\S+) (\S+) \S+ (\S+) (\S+) l=(\S+) ")
# Load dummy of each inverter side: under the 8 fins it stands for, since its source, tied to its
# drain, loads the node as well.
DUMMY_NFIN = 4
# The injection switch: lines of one fin each, the rest of the VCO's dummy left off.
INJ_LINES = 3
DEVICE = re.compile(r"^(N\S+(?:\s+\S+){5}\s+l=\S+\s+)nfin=(\d+)((?:\s+(?:asej|adej|psej|pdej)=[-+.0-9eE]+)*)"
                    r"(\s*)(\$.*)?$")


def body_from_vco(src):
    if VCO_SUBCKT not in src:
        sys.exit("ilfd_from_vco: the VCO's .subckt line is not as expected")
    body = src.split(VCO_SUBCKT, 1)[1].split(".ends", 1)[0]
    if SHARED not in body:
        sys.exit("ilfd_from_vco: the VCO's V-to-I section is not where expected")
    out, shared = [], False
    for line in body.splitlines():
        if line.startswith(SECTION):
            shared = line.startswith(SHARED)
        if shared or re.match(r"^cwvsn ", line):
            continue                                  # the VCO's V-to-I and its wire
        m = DEVICE.match(line)
        if m and m.group(5) and "[DS]" in m.group(5):
            n = int(m.group(2))
            if n % 2:
                sys.exit(f"ilfd_from_vco: a delay-setting device with odd nfin: {line}")
            # the VCO's comment is "role; reason": the copy keeps the role, the reason is the VCO's
            role = m.group(5)[m.group(5).index("[DS]") + 4:].split(";")[0].strip()
            note = f": {role}" if role else ""
            line = f"{m.group(1)}nfin={n // 2}{m.group(4)}$ [DS] half of the VCO's {n}{note}"
        elif re.match(r"^N(bp2|bn2) out o1 ", line):
            continue                                  # the VCO's second buffer inverter
        elif line.startswith("Ndj1 n1 vss n2 "):
            # the VCO's 8-fin dummy becomes the switch (INJ_LINES lines of one fin on inj) and an
            # off device of the rest, so that n1 and n2 keep the VCO's gate and junction area
            dev = DEVICE.match(line)
            total = int(dev.group(2))
            for k in range(INJ_LINES):
                out.append(junctions.device_line(
                    f"Ninj{'abcdefgh'[k]} n1 inj n2 vss nmos_slvt l=20n nfin=1")
                    + ("   $ injection switch n1-n2 on the VCO's out: three 1-fin lines; 8 fins pull "
                       "the starved ring's swing down to the buffer's trip point where the stage "
                       "current is least" if k == 0 else ""))
            out.append(junctions.device_line(
                f"Ninjx n1 vss n2 vss nmos_slvt l=20n nfin={total - INJ_LINES}")
                + f"   $ off: with the switch, the {total} fins of the VCO's dummy on n1 and n2")
            continue
        elif line.startswith("Nbp1 o1 n1 "):
            line = ("Nbp1 o1 n1 vdd vdd pmos_lvt l=20n nfin=1      $ first inverter: the VCO's, "
                    "so n1 carries the VCO's n1 load")
        out.append(junctions.device_line(line))
        m = INVERTER.match(line)
        if m:
            side, stage, node, gate, bulk, model, length = m.groups()
            out.append(junctions.device_line(
                f"N{side}{stage}x {node} {gate} {node} {bulk} {model} l={length} nfin={DUMMY_NFIN}")
                + f"   $ load dummy, no current: {DUMMY_NFIN} fins for the gate and drain load of "
                "the VCO's other half")
    text = "\n".join(out).rstrip("\n") + "\n"
    return re.sub(r"\n{3,}", "\n\n", text)


def build():
    src = open(VCO).read()
    cur = open(ILFD).read()
    if ILFD_SUBCKT not in cur or OWN_PART not in cur:
        sys.exit("ilfd_from_vco: spice/hutil_ilfd.sp lacks its .subckt line or injection section")
    head = cur.split(ILFD_SUBCKT, 1)[0] + ILFD_SUBCKT
    head = re.sub(r"md5 [0-9a-f]{32}", "md5 " + hashlib.md5(src.encode()).hexdigest(), head)
    tail = cur[cur.index(OWN_PART):]
    return cur, head + body_from_vco(src) + tail


def main():
    cur, new = build()
    if "--check" in sys.argv[1:]:
        if new != cur:
            sys.exit("ilfd_from_vco: spice/hutil_ilfd.sp is not the VCO's stage with the "
                     "delay-setting devices halved: run python3 tools/ilfd_from_vco.py")
        print("ilfd_from_vco: spice/hutil_ilfd.sp matches spice/hutil_vco.sp")
        return
    open(ILFD, "w").write(new)


if __name__ == "__main__":
    main()
