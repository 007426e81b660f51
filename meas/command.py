"""Command benches' runs."""

import re
import subprocess
from pathlib import Path

from . import cal as cal_meas

ROOT = Path(__file__).resolve().parents[1]


class BenchError(Exception):
    pass


def deck(name, body, header, netlist, extra=""):
    """A deck from a body in benches/: its title, then the corner and the cells."""
    lines = body.splitlines()
    text = "\n".join([lines[0], f".include {header}", f".include {netlist}", extra] + lines[1:])
    return text.replace("$ROOT", str(ROOT)) + "\n"


def ngspice(work, name, text):
    path = work / f"{name}.sp"
    path.write_text(text)
    r = subprocess.run(["ngspice", "-b", path.name], cwd=work, capture_output=True, text=True)
    (work / f"{name}.log").write_text(r.stdout + r.stderr)
    bad = [ln for ln in (r.stdout + r.stderr).splitlines()
           if re.search(r"^\s*error|simulation interrupted|timestep too small|aborted", ln, re.I)]
    if r.returncode != 0 or bad:
        raise BenchError(f"{name}: ngspice failed ({bad[:2] or r.returncode}); see {work / name}.log")


def at_code(body, code):
    """A deck with a held DAC (open_loop.sp, cmfb.sp, model/balance.sp) at code."""
    if not 0 <= code < 64:
        raise BenchError(f"code {code} outside 0..63")
    body, n = re.subn(r"^(\.param .*\bcode=)32\b", rf"\g<1>{code}", body, flags=re.M)
    if n != 1:
        raise BenchError("deck: no code parameter")
    return body


def transistor_calibration(work, header, netlist):
    """The calibration block deck from reset: the transistors' code."""
    d = work / "cal"
    d.mkdir(exist_ok=True)
    ngspice(d, "cal", deck("cal", (ROOT / "benches/blocks/cal.sp").read_text(), header, netlist))
    figs, failures = cal_meas.measure(d)
    figs = dict(figs)
    if failures or "code" not in figs:
        raise BenchError(f"cal: {'; '.join(failures) or 'no code'}")
    return int(round(figs["code"]))
