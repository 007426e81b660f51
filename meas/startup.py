"""startup bench: settling of every bias and CM node after the supply ramp.

Reads startup_<case>.txt (time and node voltages) and startup.par (t_ramp_end).
A node's settling time is the last time after t_ramp_end it lies outside 1 % of its
final value (the mean of the last 5 % of the record), counted from t_ramp_end.
Prints settle_us (worst over cases and nodes) and settle_<case>_us (worst over nodes).
"""

import sys

from .timing import settle_time
from .wave import MeasError, read_par, read_table, run

MIN_FINAL = 0.01   # V: below this, 1 % of the final value is no band at all


def measure(d):
    par = read_par(d / "startup.par", ["t_ramp_end"])
    files = sorted(d.glob("startup_*.txt"))
    if not files:
        raise MeasError(f"{d}: no startup_<case>.txt file")
    cases = []
    for p in files:
        tab = read_table(p)
        names = list(tab)
        if names[0] != "time" or len(names) < 2:
            raise MeasError(f"{p}: wants time and at least one node, has {' '.join(names)}")
        t = tab["time"]
        if par["t_ramp_end"] >= t[-1]:
            raise MeasError(f"{p}: record ends before t_ramp_end")
        case = p.stem[len("startup_"):]
        worst, worst_node = 0.0, None
        for n in names[1:]:
            ts, final = settle_time(t, tab[n], par["t_ramp_end"])
            if abs(final) < MIN_FINAL:
                raise MeasError(f"{p}: node {n} ends at {final:.3g} V; 1 % of that is no band")
            if worst_node is None or ts > worst:
                worst, worst_node = ts, n
        print(f"meas: startup {case}: slowest node {worst_node}", file=sys.stderr)
        cases.append((f"settle_{case}_us", worst * 1e6))
    return [("settle_us", max(v for _, v in cases))] + cases, []


if __name__ == "__main__":
    sys.exit(run(measure))
