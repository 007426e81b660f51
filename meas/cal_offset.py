"""case_cmp_offset deck: the calibration with a forced comparator offset.

Reads off_cal.txt (time clkref and the block's done strobe chop cmp d0..d5, named xoff.*),
cal.vcd (its lclk and lrst) and cal.par (vdd t_rst t_stop f_ref). Prints code_a_off,
code_b_off, code_off and split_lsb (code_b_off - code_a_off, the offset's share beside
the block's own). Fails when a search leaves 1..62. The kept code is judged against the
cal bench's code at the same corner (within 1 LSB).
"""

import sys

from .cal import search, read_vcd
from .wave import read_par, read_table, run

def copy(d, name, par, vcd):
    path = d / f"{name}_cal.txt"
    raw = read_table(path)
    pre = f"x{name}."
    tab = {k[len(pre):] if k.startswith(pre) else k: v for k, v in raw.items()}
    t_end = min(tab["time"][-1], par["t_stop"])
    changes = {"lclk": vcd[f"{pre}xsar.lclk"], "lrst": vcd[f"{pre}xsar.lrst"]}
    figs, fails, _, _ = search(tab, changes, par, t_end, path)
    return figs, [f"{name}: {m}" for m in fails]


def measure(d):
    par = read_par(d / "cal.par", ["vdd", "t_rst", "t_stop", "f_ref"])
    vcd = read_vcd(d / "cal.vcd", ["xoff.xsar.lclk", "xoff.xsar.lrst"])
    off, fails = copy(d, "off", par, vcd)
    for k in ("code_a", "code_b"):
        if not 1 <= off[k] <= 62:
            fails.append(f"{k} of the offset copy is {off[k]}, outside 1..62")
    figures = [("code_a_off", off["code_a"]), ("code_b_off", off["code_b"]),
               ("code_off", off["code"]), ("split_lsb", off["code_b"] - off["code_a"])]
    return figures, fails


if __name__ == "__main__":
    sys.exit(run(measure))
