"""tools/mim_area.py: the MIM count of a netlist hierarchy."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import mim_area  # noqa: E402

NETLIST = """* two levels
.subckt pair a b vss
XC1 a b cap_cmim w=25.5u l=25.5u m=1
XC2 a vss cap_cmim w=10e-6
+ l=5e-6 m=2
XM1 a b vss vss sg13_lv_nmos w=1u l=1u
.ends
.subckt top a b vss
x1 a b vss pair
x2 b a vss pair
xr a b vss rppd w=1u l=2u
.ends
"""


def subs(tmp_path, text=NETLIST):
    path = tmp_path / "n.spice"
    path.write_text(text)
    return mim_area.subcircuits([path])


def test_known_area(tmp_path):
    # a pair: 650.25 + 2 x 50 um2; two pairs; transistors and resistors count nothing
    area, devices = mim_area.mim(subs(tmp_path), "top")
    assert area * 1e12 == pytest.approx(2 * (650.25 + 100.0))
    assert sorted(d * 1e12 for d in devices) == pytest.approx([50.0] * 4 + [650.25] * 2)


def test_missing_cell_fails(tmp_path):
    with pytest.raises(mim_area.AreaError):
        mim_area.mim(subs(tmp_path, NETLIST.replace("x2 b a vss pair", "x2 b a vss nopair")), "top")


def test_garbled_length_fails(tmp_path):
    with pytest.raises(mim_area.AreaError):
        mim_area.mim(subs(tmp_path, NETLIST.replace("w=25.5u", "w=25.5q")), "top")
