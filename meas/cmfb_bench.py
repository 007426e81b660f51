"""The cmfb command bench at the calibrated code."""

import os
import re
import sys
from pathlib import Path

from . import cmfb
from .command import ROOT, BenchError, at_code, deck, ngspice, transistor_calibration
from .wave import MeasError


CASES = ("off", "p1on", "run", "replica")


def cm_errors(log):
    """Each loop's common-mode error at its operating point, as the deck printed it (mV)."""
    found = dict(re.findall(r"^(cm_\w+_mv) = (\S+)\s*$", log, re.M))
    out = []
    for case in CASES:
        name = f"cm_{case}_mv"
        if name not in found:
            raise BenchError(f"cmfb: the deck printed no {name}")
        try:
            out.append((name, float(found[name])))
        except ValueError:
            raise BenchError(f"cmfb: unparsed {name} = {found[name]}")
    return out


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    try:
        # the code that the calibration block reaches from reset at this corner
        code = transistor_calibration(work, header, netlist)
        body = at_code((ROOT / "benches/cmfb.sp").read_text(), code)
        ngspice(work, "cmfb", deck("cmfb", body, header, netlist))
        figures, _ = cmfb.measure(work)
        errors = cm_errors((work / "cmfb.log").read_text())
    except (BenchError, MeasError) as e:
        print(f"cmfb: {e}", file=sys.stderr)
        return 2
    print(f"code = {code}")
    for name, value in errors:
        print(f"{name} = {value:.7g}")
    for name, value in figures:
        print(f"{name} = {value:.7g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
