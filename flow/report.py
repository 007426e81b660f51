"""Routed sar_cal figures."""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

LIBS = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms/ihp-sg13g2/lib"
CORNERS = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
           "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}
ROUTE_KEYS = ["detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"]
SLACK = re.compile(r"^worst slack (max|min) (\S+)$")


class FlowError(Exception):
    pass


def route_violations(route_json):
    """DRC errors after the last router iteration plus nets that break the antenna rule."""
    try:
        d = json.loads(Path(route_json).read_text())
    except (OSError, ValueError) as e:
        raise FlowError(f"{route_json}: {e}")
    missing = [k for k in ROUTE_KEYS if k not in d]
    if missing:
        raise FlowError(f"{route_json}: no {', '.join(missing)}")
    return sum(int(d[k]) for k in ROUTE_KEYS)


def slacks(sta_out):
    """(setup, hold) worst slack in ns from OpenSTA's report_units and report_worst_slack."""
    if not re.search(r"^\s*time 1ns$", sta_out, re.M):
        raise FlowError("sta: time unit is not 1ns (or report_units missing)")
    found = {}
    for line in sta_out.splitlines():
        m = SLACK.match(line.strip())
        if m:
            try:
                v = float(m.group(2))
            except ValueError:
                v = float("nan")
            if v != v or abs(v) == float("inf"):
                raise FlowError(f"sta: unparsed slack line '{line.strip()}'")
            found[m.group(1)] = v
    if set(found) != {"max", "min"}:
        raise FlowError("sta: no worst setup and hold slack printed")
    return found["max"], found["min"]


def sta(results, lib):
    env = dict(os.environ, FLOW_RESULTS=str(results), FLOW_LIB=str(lib))
    r = subprocess.run(["sta", "-no_init", "-exit", str(Path(__file__).with_name("slack.tcl"))],
                       env=env, capture_output=True, text=True)
    if r.returncode != 0:
        raise FlowError(f"sta exited with {r.returncode}: {r.stderr.strip()[-300:]}")
    return r.stdout


def main(work):
    base = Path(work)
    results = base / "results/ihp-sg13g2/sar_cal/base"
    figs = {"route_violations": route_violations(base / "logs/ihp-sg13g2/sar_cal/base/5_2_route.json")}
    setup, hold = {}, {}
    for name, lib in CORNERS.items():
        if not (LIBS / lib).is_file():
            raise FlowError(f"{LIBS / lib}: missing")
        for f in ("6_final.v", "6_final.spef", "6_final.sdc"):
            if not (results / f).is_file():
                raise FlowError(f"{results / f}: missing")
        setup[name], hold[name] = slacks(sta(results, LIBS / lib))
    # worst of the two corners
    figs["setup_slack_ns"] = min(setup.values())
    figs["hold_slack_ns"] = min(hold.values())
    for name in CORNERS:
        figs[f"setup_{name}_ns"] = setup[name]
        figs[f"hold_{name}_ns"] = hold[name]
    for k, v in figs.items():
        print(f"{k} = {v}")


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
    except (FlowError, KeyError) as e:
        print(f"flow: {e}", file=sys.stderr)
        sys.exit(1)
