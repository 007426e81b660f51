"""Tests of the 4-path model."""

import numpy as np
import pytest

from model.npath import B, CP, Filter, Fixture, figures, on_sets

GM = 8 * 40e6 * 9.8e-12            # 8 f_ref C_ref
SHIFT = GM / (2 * np.pi * 100e-12) / 1e6
# a source into an open gate: no load, no line capacitance
OPEN = Fixture(r_l=1e9, c_l=1e-15, c_g=1e-15)


def ideal(**kw):
    args = dict(f0=9e8, g_m=GM, r_on=0.01, r_on_c=0.01, fixture=OPEN)
    args.update(kw)
    return Filter(**args)


def test_ideal_switches_lose_8_over_pi_squared():
    assert figures(ideal())["insertion_loss_db"] == pytest.approx(-20 * np.log10(8 / np.pi**2), abs=0.02)


def test_ideal_peak_at_gm_over_2_pi_cbb_below_f0():
    assert figures(ideal())["offset_mhz"] == pytest.approx(SHIFT, rel=0.02)


def test_half_the_gm_halves_the_shift():
    assert figures(ideal(g_m=GM / 2))["offset_mhz"] == pytest.approx(SHIFT / 2, rel=0.05)


def test_reversed_cells_put_the_peak_above_f0():
    assert figures(ideal(g_m=-GM))["offset_mhz"] == pytest.approx(-SHIFT, rel=0.03)


@pytest.mark.parametrize("f0", [3e8, 9e8])
def test_line_capacitance_moves_the_peak_and_compensation_takes_it_back(f0):
    c_p = 0.5e-12
    base = figures(ideal(f0=f0))["offset_mhz"]
    moved = figures(ideal(f0=f0, c_line=c_p))["offset_mhz"] - base
    back = figures(ideal(f0=f0, c_line=c_p, c_c=c_p))["offset_mhz"] - base
    expect = f0 * c_p / (np.pi * 100e-12) / 1e6
    assert 0.8 * expect < moved < 1.05 * expect
    assert abs(back) < 0.1           # MHz


def test_switch_resistance_costs_attenuation():
    a = figures(Filter(f0=9e8, g_m=GM, r_on=3.0))["atten_60mhz_db"]
    b = figures(Filter(f0=9e8, g_m=GM, r_on=12.0))["atten_60mhz_db"]
    assert a > b + 0.5


def test_gates_wrap_and_overlap():
    spans = on_sets(((0.9, 1.15), (0.1, 0.4)))
    assert sum(t for t, _ in spans) == pytest.approx(1.0)
    on = {round(t, 6): g for t, g in spans}
    assert (0, 1) in on.values()          # 0.10..0.15: both on
    assert () in on.values()              # 0.40..0.90: none


def test_coupling_across_a_pair_counts_twice():
    # b1-b3 and b2-b4 carry opposite signals: a coupling c adds 2c to each node
    c = 5e-12
    pairs = ((B[0], B[2], c), (B[1], B[3], c))
    got = figures(ideal(c_x=pairs))["offset_mhz"]
    assert got == pytest.approx(SHIFT * 100e-12 / (100e-12 + 2 * c), rel=0.02)


def test_coupling_to_an_absent_compensation_node_fails():
    with pytest.raises(ValueError):
        figures(ideal(c_x=((B[0], CP, 1e-15),)))
