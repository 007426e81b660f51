"""Reading ngspice wrdata tables and parameter files."""

from pathlib import Path

import numpy as np
import pytest

from meas.wave import MeasError, clip, read_par, read_table

CASES = Path(__file__).parent / "cases"


def test_tran_table_in_ngspice_form():
    # `wrdata ... time v(done) vthru`: the repeated time column goes, v(x) reads as x
    tab = read_table(CASES / "wrdata_tran.txt")
    assert list(tab) == ["time", "done", "vthru"]
    assert tab["time"][1] == 1e-13 and tab["done"][2] == 1.2


def test_ac_complex_vector_is_two_columns():
    tab = read_table(CASES / "wrdata_ac.txt")
    assert list(tab) == ["frequency", "out"]
    # 1 kohm, 1 pF low-pass at 1 MHz: 1 / (1 + j 2 pi 1e6 1e-9)
    assert tab["out"][0] == pytest.approx(1 / (1 + 2j * np.pi * 1e-3), rel=1e-7)


@pytest.mark.parametrize("bad", [
    " 3.00000000e-13  3.00000000e-13  1.2e+00  1.0x-04 \n",     # garbled number
    " 3.00000000e-13  3.00000000e-13  1.2e+00 \n",              # short row
    " 3.00000000e-13  3.00000000e-13  nan  1.0e-04 \n",         # NaN
    " 1.00000000e-14  1.00000000e-14  1.2e+00  1.0e-04 \n",     # time runs back
])
def test_bad_rows_fail(tmp_path, bad):
    p = tmp_path / "t.txt"
    p.write_text((CASES / "wrdata_tran.txt").read_text() + bad)
    with pytest.raises(MeasError) as e:
        read_table(p)
    assert e.value.code == 2


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasError):
        read_table(tmp_path / "none.txt")


def test_par_reads_numbers_and_spice_suffixes(tmp_path):
    p = tmp_path / "w.par"
    p.write_text("f0 9E+08\nvdd 1.2\n\nt_rst 20n\nf1 0.3g\nr 2.5meg\n")
    par = read_par(p, ["f0", "vdd", "t_rst"])
    assert par == pytest.approx({"f0": 9e8, "vdd": 1.2, "t_rst": 2e-8, "f1": 3e8, "r": 2.5e6})
    with pytest.raises(MeasError):
        read_par(p, ["t_stop"])
    p.write_text("f0 9E+08\nvdd one\n")
    with pytest.raises(MeasError):
        read_par(p, ["f0"])


def test_clip_interpolates_ends_and_refuses_outside():
    t = np.array([0.0, 1.0, 3.0])
    x = np.array([0.0, 1.0, 3.0])
    tw, xw = clip(t, x, 0.5, 2.0)
    assert list(tw) == [0.5, 1.0, 2.0] and list(xw) == [0.5, 1.0, 2.0]
    with pytest.raises(MeasError):
        clip(t, x, 2.0, 4.0)
    with pytest.raises(MeasError):
        clip(t, x, 2.0, 2.0)
