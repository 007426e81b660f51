"""Finger merge of the extracted filter_core

Magic extracts each finger of a multi-finger MOS as its own device. This writes the same
netlist with the fingers of one transistor (same model, gate, bulk, length and the same
pair of source/drain nets) as one device of total w, ng fingers and summed junctions, as
the schematic states them, and the ports in the schematic's order. Capacitors on a net
that reaches no device or port (the body of a shorted dummy resistor comes out so) are
left out: such a net has no DC path. Every other line is kept. Run from the project root:
    python3 layout/merge_fingers.py build/layout/filter_core.ext.spice \
        build/layout/filter_core.merged.spice "rfp rfn p1 p2 p3 p4 vtail vcm vdd vss"
"""

import re
import sys

UNIT = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def value(text):
    m = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    return float(m.group(1)) * UNIT.get(m.group(2)[:1].lower(), 1.0)


def main(src, dst, ports):
    lines = open(src).read().replace("\n+", " ").splitlines()
    out, groups, order = [], {}, []
    for line in lines:
        f = line.split()
        if f and f[0].lower() == ".subckt":
            if sorted(f[2:]) != sorted(ports.split()):
                sys.exit(f"merge_fingers: ports {f[2:]} are not {ports}")
            line = f"{f[0]} filter_core {ports}"
        if f and f[0][0] in "Xx" and len(f) > 5 and f[5] in ("sg13_lv_nmos", "sg13_lv_pmos"):
            d, g, s, b, model = f[1:6]
            p = dict(kv.split("=", 1) for kv in f[6:])
            if d > s:
                d, s = s, d
                p["ad"], p["as"] = p["as"], p["ad"]
                p["pd"], p["ps"] = p["ps"], p["pd"]
            key = (model, d, g, s, b, p["l"])
            if key not in groups:
                groups[key] = []
                order.append(key)
                out.append(key)
            groups[key].append(p)
        else:
            out.append(line)
    wired = set(ports.split())
    for item in out:
        if isinstance(item, tuple):
            wired.update(item[1:5])
        else:
            f = item.split()
            if f and f[0][0] in "Xx":
                wired.update(x for x in f[1:] if "=" not in x)
    dropped = 0.0
    kept = []
    for item in out:
        f = item.split() if isinstance(item, str) else []
        if f and f[0][0] in "Cc" and not (f[1] in wired and f[2] in wired):
            dropped += value(f[3])
            continue
        kept.append(item)
    out = kept
    n = 0
    with open(dst, "w") as fh:
        for item in out:
            if isinstance(item, tuple):
                model, d, g, s, b, l = item
                ps = groups[item]
                tot = {k: sum(value(p[k]) for p in ps) for k in ("w", "ad", "as", "pd", "ps")}
                n += 1
                fh.write(f"XM{n} {d} {g} {s} {b} {model} w={tot['w']:.6g} l={l} ng={len(ps)} "
                         f"ad={tot['ad']:.6g} as={tot['as']:.6g} pd={tot['pd']:.6g} ps={tot['ps']:.6g}"
                         f" pre_layout=0\n")
            else:
                fh.write(item + "\n")
    print(f"merge_fingers: {sum(len(v) for v in groups.values())} fingers into {n} devices in {dst}; "
          f"{dropped * 1e15:.1f} fF on unwired nets left out")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], sys.argv[3])
