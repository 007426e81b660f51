"""startup bench: settling of every bias and CM node after the supply ramp.

Reads startup_<case>.txt (time and node voltages) and startup.par (t_ramp_end).
A node's settling time is the last time after t_ramp_end it lies outside 1 % of its
final value (the mean of the last 5 % of the record), counted from t_ramp_end.
Prints settle_us (worst over cases and nodes) and settle_<case>_us (worst over nodes).

The cases are copies of one circuit on one supply, so each node must end at the same
value in every case. A node whose final values differ between cases by more than the
1 % band has not settled in at least one of them by the end of the record (a slow creep
that stays inside its own band over the last 5 % looks settled on its own); the run then
prints no figure and fails.
"""

import sys

from .timing import settle_time
from .wave import MeasError, read_par, read_table, run

MIN_FINAL = 0.01   # V: below this, 1 % of the final value is no band at all
BAND = 0.01        # the settling band, as a fraction of the final value


def measure(d):
    par = read_par(d / "startup.par", ["t_ramp_end"])
    files = sorted(d.glob("startup_*.txt"))
    if not files:
        raise MeasError(f"{d}: no startup_<case>.txt file")
    cases = []
    finals = {}   # node -> [(case, final)]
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
            ts, final = settle_time(t, tab[n], par["t_ramp_end"], BAND)
            if abs(final) < MIN_FINAL:
                raise MeasError(f"{p}: node {n} ends at {final:.3g} V; 1 % of that is no band")
            finals.setdefault(n, []).append((case, final))
            if worst_node is None or ts > worst:
                worst, worst_node = ts, n
        print(f"meas: startup {case}: slowest node {worst_node}", file=sys.stderr)
        cases.append((f"settle_{case}_us", worst * 1e6))
    for n, ends in finals.items():
        lo = min(ends, key=lambda e: e[1])
        hi = max(ends, key=lambda e: e[1])
        band = BAND * max(abs(lo[1]), abs(hi[1]))
        if hi[1] - lo[1] > band:
            raise MeasError(f"node {n} ends at {lo[1]:.4g} V in case {lo[0]} and {hi[1]:.4g} V "
                            f"in case {hi[0]}: not settled by the end of the record")
    return [("settle_us", max(v for _, v in cases))] + cases, []


if __name__ == "__main__":
    sys.exit(run(measure))
