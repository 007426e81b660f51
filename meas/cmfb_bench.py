"""The cmfb command bench at the calibrated code."""

import os
import sys
from pathlib import Path

from . import cmfb
from .command import ROOT, BenchError, at_code, deck, ngspice, transistor_calibration
from .wave import MeasError


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    try:
        # the code that the calibration block reaches from reset at this corner
        code = transistor_calibration(work, header, netlist)
        body = at_code((ROOT / "benches/cmfb.sp").read_text(), code)
        ngspice(work, "cmfb", deck("cmfb", body, header, netlist))
        figures, _ = cmfb.measure(work)
    except (BenchError, MeasError) as e:
        print(f"cmfb: {e}", file=sys.stderr)
        return 2
    print(f"code = {code}")
    for name, value in figures:
        print(f"{name} = {value:.7g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
