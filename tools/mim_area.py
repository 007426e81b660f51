"""MIM area of the IP, counted from its netlists.

Reads the hand-written levels (spice/) and the leaves netlisted by `make` (build/netlist/),
expands the hierarchy from a top cell (npath_filter unless given) and prints the cap_cmim
area under each of the top's instances, the total and the largest single device.
Usage: python3 tools/mim_area.py [TOP]
"""

import re
import sys
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}
# the kit's devices and standard cells, which hold no MIM
KIT = re.compile(r"(sg13_|sg13g2_|rppd$|rhigh$|rsil$|dantenna$|dpantenna$)")


class AreaError(Exception):
    pass


def number(text):
    """A SPICE number in metres: 25.5u, 25.5e-6."""
    m = re.fullmatch(r"([-+0-9.e]+?)(meg|[munp]?)", text.strip().lower())
    if not m or m.group(2) == "meg":
        raise AreaError(f"not a length: {text!r}")
    return float(m.group(1)) * SCALE[m.group(2)]


def cards(text):
    """The netlist's lines with '+' continuations joined and comments dropped."""
    out = []
    for line in text.splitlines():
        if line.startswith("+") and out:
            out[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            out.append(line)
    return out


def subcircuits(paths):
    """{name: [instance cards]} of every .subckt in the files."""
    subs, cur = {}, None
    for path in paths:
        for line in cards(Path(path).read_text()):
            words = line.split()
            key = words[0].lower()
            if key == ".subckt":
                cur = words[1].lower()
                subs[cur] = []
            elif key == ".ends":
                cur = None
            elif cur is not None and key[0] == "x":
                subs[cur].append(words)
    return subs


def instance(words):
    """(cell, {param: value}) of an X card."""
    params = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
    cell = [w for w in words[1:] if "=" not in w][-1].lower()
    return cell, params


def mim(subs, cell, seen=()):
    """(area in m^2, [each device's area]) of cap_cmim under cell."""
    if cell in seen:
        raise AreaError(f"{cell} contains itself")
    if cell not in subs:
        raise AreaError(f"no netlist holds {cell}")
    area, devices = 0.0, []
    for words in subs[cell]:
        sub, params = instance(words)
        m = int(params.get("m", "1"))
        if sub == "cap_cmim":
            one = number(params["w"]) * number(params["l"])
            area += m * one
            devices += [one] * m
        elif sub in subs:
            a, d = mim(subs, sub, seen + (cell,))
            area += m * a
            devices += d * m
        elif not KIT.match(sub):
            raise AreaError(f"{cell}: no netlist holds {sub}")
    return area, devices


def main(argv):
    top = (argv[1] if len(argv) > 1 else "npath_filter").lower()
    paths = sorted((ROOT / "spice").glob("*.spice")) + sorted((ROOT / "build/netlist").glob("*.spice"))
    subs = subcircuits(paths)
    if top not in subs:
        raise AreaError(f"no netlist holds {top}; run make first")
    parts, devices = Counter(), []
    for words in subs[top]:
        sub, _ = instance(words)
        if sub in subs or not KIT.match(sub):
            a, d = mim(subs, sub)
            parts[f"{words[0].lower()} ({sub})"] += a
            devices += d
    total = sum(parts.values())
    for name, a in parts.most_common():
        if a:
            print(f"{name}: {a * 1e12:,.0f} um2")
    print(f"mim_area_um2 = {total * 1e12:.0f}")
    print(f"largest_device_um2 = {max(devices) * 1e12:.1f}" if devices else "largest_device_um2 = 0")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (AreaError, KeyError, ValueError, OSError) as e:
        print(f"mim_area: {e}", file=sys.stderr)
        sys.exit(2)
