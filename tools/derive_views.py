"""Bench views of two levels, written from spice/ so that they stay in step with it.

Usage: python3 tools/derive_views.py OUT_FOLDER

  core_brk  filter_core with the cmfb's output (vco) split from the cells' vctl line
  core_nz   filter_core with b1..b4 as ports
  cal_brk   cal_loop with the replica cmfb's output (vco) split from vctlr, the comparator's
            output kept inside, and each sc_resistor as its mean conductance f_ref C_ref
            (rppd, 2.43 kohm): an AC analysis has no clock
Each view replaces whole lines; a line that is not found once fails the run.
"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

VIEWS = {
    "core_brk": ("spice/filter_core.spice", [
        (".subckt filter_core rfp rfn p1 p2 p3 p4 vtail vcm vdd vss",
         ".subckt core_brk rfp rfn p1 p2 p3 p4 vtail vcm vco vctl vdd vss"),
        ("xcm b1 b2 b3 b4 vcm vctl vdd vss cmfb_core", "xcm b1 b2 b3 b4 vcm vco vdd vss cmfb_core"),
        (".ends filter_core", ".ends core_brk"),
    ]),
    "core_nz": ("spice/filter_core.spice", [
        (".subckt filter_core rfp rfn p1 p2 p3 p4 vtail vcm vdd vss",
         ".subckt core_nz rfp rfn p1 p2 p3 p4 b1 b2 b3 b4 vtail vcm vdd vss"),
        (".ends filter_core", ".ends core_nz"),
    ]),
    "cal_brk": ("spice/cal_loop.spice", [
        (".subckt cal_loop vtail vcm clkref strobe chop cmp vdd vss",
         ".subckt cal_brk vtail vcm clkref strobe chop vco vctlr vdd vss"),
        ("xcmr rop ron rop ron vcm vctlr vdd vss cmfb", "xcmr rop ron rop ron vcm vco vdd vss cmfb"),
        ("xscp fn rop ck1 ck2 vss sc_resistor", "xscp fn rop vss rppd w=1u l=9.11u m=1 b=0"),
        ("xscn fp ron ck1 ck2 vss sc_resistor", "xscn fp ron vss rppd w=1u l=9.11u m=1 b=0"),
        (".ends cal_loop", ".ends cal_brk"),
    ]),
}


def derive(src_text, swaps, name):
    lines = src_text.splitlines()
    for old, new in swaps:
        hits = [i for i, line in enumerate(lines) if line.strip() == old]
        if len(hits) != 1:
            raise SystemExit(f"derive_views: {name}: '{old}' found {len(hits)} times, once wanted")
        lines[hits[0]] = new
    head = f"* {name}: written by tools/derive_views.py from the level's source; do not edit"
    return "\n".join([head] + lines) + "\n"


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    out = Path(argv[1])
    out.mkdir(parents=True, exist_ok=True)
    for name, (src, swaps) in VIEWS.items():
        (out / f"{name}.spice").write_text(derive((ROOT / src).read_text(), swaps, name))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
