"""cmfb bench: phase margin of every CMFB loop case from its AC loop gain.

Reads cmfb_<case>.txt (frequency lr li: L = lr + j li, closed loop = 1/(1 + L)).
Prints phase_margin_deg (the worst case) and pm_<case>_deg for each case.
"""

import sys

from .loop import phase_margin
from .wave import MeasError, need, read_table, run


def measure(d):
    files = sorted(d.glob("cmfb_*.txt"))
    if not files:
        raise MeasError(f"{d}: no cmfb_<case>.txt file")
    cases = []
    for p in files:
        tab = read_table(p)
        need(tab, ["frequency", "lr", "li"], p)
        case = p.stem[len("cmfb_"):]
        pm, fc = phase_margin(tab["frequency"], tab["lr"] + 1j * tab["li"], f"cmfb {case}")
        print(f"meas: cmfb {case}: unity gain at {fc:.4g} Hz", file=sys.stderr)
        cases.append((f"pm_{case}_deg", pm))
    return [("phase_margin_deg", min(pm for _, pm in cases))] + cases, []


if __name__ == "__main__":
    sys.exit(run(measure))
