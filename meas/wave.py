"""Reading the decks' tables."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np


class MeasError(Exception):
    """No figure can be given. code 2: bad or missing data; code 1: the circuit failed."""

    def __init__(self, message, code=2):
        super().__init__(message)
        self.code = code


def folder(argv):
    """Run folder: argv[1] if given, else $SIGNOFF_DIR."""
    if len(argv) > 1:
        return Path(argv[1])
    d = os.environ.get("SIGNOFF_DIR")
    if not d:
        raise MeasError("no run folder: give one as the argument or set SIGNOFF_DIR")
    return Path(d)


def _name(raw):
    """Lower-case vector name; v(x) is read as x."""
    n = raw.strip().lower()
    m = re.fullmatch(r"v\((.+)\)", n)
    return m.group(1) if m else n


def read_table(path):
    """Read one wrdata file into {name: column}; the first key is the scale (time, frequency).

    wr_singlescale and wr_vecnames: one header line of names, one row a point. A complex
    vector takes two columns under one name (real, imaginary); a listed `time` repeats it.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasError(f"{path}: file missing")
    text = path.read_text()
    lines = text.splitlines()
    first = next((i for i, line in enumerate(lines) if line.strip()), None)
    if first is None:
        raise MeasError(f"{path}: empty file")
    header = [_name(f) for f in lines[first].split()]
    if sum(1 for line in lines[first + 1:] if line.strip()) < 2:
        raise MeasError(f"{path}: fewer than two data rows")
    try:   # numpy's fast reader; on any complaint, the slow one below names the line
        data = np.loadtxt(lines[first + 1:], ndmin=2, comments=None)
        if data.shape[1] != len(header):
            raise ValueError("column count")
    except ValueError:
        data = _slow_rows(path, lines, first, len(header))
    bad = np.nonzero(~np.all(np.isfinite(data), axis=1))[0]
    if bad.size:
        raise MeasError(f"{path}: NaN or infinite value in data row {bad[0] + 1}")
    if data.shape[0] < 2:
        raise MeasError(f"{path}: fewer than two data rows")
    data = data.T
    cols = {}
    for i, n in enumerate(header):
        if n not in cols:
            cols[n] = data[i]
        elif np.iscomplexobj(cols[n]):
            raise MeasError(f"{path}: vector {n} written more than twice")
        elif np.array_equal(cols[n], data[i]):
            continue  # the scale listed again
        else:
            cols[n] = cols[n] + 1j * data[i]  # complex vector: real, imaginary
    scale = header[0]
    s = cols[scale]
    if np.iscomplexobj(s) or np.any(np.diff(s) < 0):
        raise MeasError(f"{path}: scale {scale} is not non-decreasing (two runs in one file?)")
    return cols


def _slow_rows(path, lines, first, ncols):
    """Parse row by row, failing on the first line that is not ncols numbers."""
    rows = []
    for no, line in enumerate(lines[first + 1:], first + 2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != ncols:
            raise MeasError(f"{path}:{no}: {len(fields)} fields, header has {ncols}")
        try:
            rows.append([float(f) for f in fields])
        except ValueError:
            raise MeasError(f"{path}:{no}: unparsed line: {line.strip()[:80]}") from None
    return np.array(rows, float).reshape(-1, ncols)


def need(table, names, path):
    """Fail naming every missing column."""
    miss = [n for n in names if n not in table]
    if miss:
        raise MeasError(f"{path}: missing column(s) {' '.join(miss)}; has {' '.join(table)}")


_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
           "n": 1e-9, "p": 1e-12, "f": 1e-15}


def _number(text):
    try:
        return float(text)
    except ValueError:
        pass
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])[a-z]*", text.lower())
    if not m:
        raise ValueError(text)
    return float(m.group(1)) * _SUFFIX[m.group(2)]


def read_par(path, names):
    """Read `name value` lines (SPICE suffixes allowed); every name in `names` must be there."""
    path = Path(path)
    if not path.is_file():
        raise MeasError(f"{path}: file missing")
    par = {}
    for no, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            if len(fields) != 2:
                raise ValueError(line)
            v = _number(fields[1])
        except ValueError:
            raise MeasError(f"{path}:{no}: unparsed line: {line.strip()[:80]}") from None
        if not math.isfinite(v):
            raise MeasError(f"{path}:{no}: NaN or infinite value")
        key = fields[0].lower()
        if key in par and par[key] != v:
            raise MeasError(f"{path}: {key} given twice with different values")
        par[key] = v
    miss = [n for n in names if n not in par]
    if miss:
        raise MeasError(f"{path}: missing parameter(s) {' '.join(miss)}")
    return par


def clip(t, x, t0, t1, what="signal"):
    """The piecewise-linear signal on [t0, t1], end points interpolated.

    ngspice stops at t_stop itself, but printing rounds times, so an end within 1 ps of
    the record counts as inside it."""
    tol = 1e-12
    if not t1 > t0:
        raise MeasError(f"{what}: empty window [{t0:.6g}, {t1:.6g}] s")
    if t0 < t[0] - tol or t1 > t[-1] + tol:
        raise MeasError(f"{what}: window [{t0:.6g}, {t1:.6g}] s is outside the record "
                        f"[{t[0]:.6g}, {t[-1]:.6g}] s")
    t0, t1 = max(t0, t[0]), min(t1, t[-1])
    inner = (t > t0) & (t < t1)
    tw = np.concatenate(([t0], t[inner], [t1]))
    xw = np.concatenate(([np.interp(t0, t, x)], x[inner], [np.interp(t1, t, x)]))
    return tw, xw


def run(measure, argv=None):
    """Call measure(folder) -> (figures, failures); print figures, then failures; exit.

    figures: [(name, value)]; failures: messages of checks the circuit failed, given after
    the figures (exit 1). A MeasError prints no figure."""
    argv = sys.argv if argv is None else argv
    try:
        figures, failures = measure(folder(argv))
        bad = [n for n, v in figures if not math.isfinite(v)]
        if bad:
            raise MeasError(f"figure(s) not finite: {' '.join(bad)}")
    except MeasError as e:
        print(f"meas: {e}", file=sys.stderr)
        return e.code
    for name, value in figures:
        print(f"{name} = {value:.7g}")
    sys.stdout.flush()
    for msg in failures:
        print(f"meas: {msg}", file=sys.stderr)
    return 1 if failures else 0


def crossings(t, x, level, rising):
    """Times at which x crosses level upward (rising) or downward, linear between points."""
    if rising:
        idx = np.nonzero((x[:-1] < level) & (x[1:] >= level))[0]
    else:
        idx = np.nonzero((x[:-1] > level) & (x[1:] <= level))[0]
    return t[idx] + (level - x[idx]) / (x[idx + 1] - x[idx]) * (t[idx + 1] - t[idx])
