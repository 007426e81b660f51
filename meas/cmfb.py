"""cmfb bench: phase margin of every CMFB loop case from its AC loop gain.

Reads cmfb_<case>.txt (frequency lr li: L = lr + j li, closed loop = 1/(1 + L)). Prints
phase_margin_deg (the worst case), pm_<case>_deg and fc_<case>_mhz (the unity-gain
frequency) for each case.
"""

import sys

from .loop import phase_margin
from .wave import MeasError, need, read_table, run


def measure(d):
    rows = []
    for p in sorted(d.glob("cmfb_*.txt")):
        tab = read_table(p)
        need(tab, ["frequency", "lr", "li"], p)
        case = p.stem[len("cmfb_"):]
        pm, fc = phase_margin(tab["frequency"], tab["lr"] + 1j * tab["li"], f"cmfb {case}")
        rows.append((case, pm, fc))
    if not rows:
        raise MeasError(f"{d}: no cmfb_<case>.txt file")
    figures = [("phase_margin_deg", min(pm for _, pm, _ in rows))]
    for case, pm, fc in rows:
        figures += [(f"pm_{case}_deg", pm), (f"fc_{case}_mhz", fc / 1e6)]
    return figures, []


if __name__ == "__main__":
    sys.exit(run(measure))
