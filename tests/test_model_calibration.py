"""Tests of the calibration model."""

import pytest

from model.calibration import calibrate, search


def linear(per_code, k=4):
    return lambda c: per_code * (c + k)


def test_search_finds_the_last_code_below():
    assert search(lambda c: c <= 26) == 26
    assert search(lambda c: c <= 63) == 63
    assert search(lambda c: False) == 0


def test_known_balance():
    # G = 0.1 (code + 4): balance at code 26 exactly
    assert calibrate(linear(0.1), 3.0) == (26, 25, 26)


@pytest.mark.parametrize("off", [0.05, -0.05])
def test_offset_splits_the_searches_and_the_mean_cancels_it(off):
    a, b, code = calibrate(linear(0.1), 3.0, off)
    assert abs(a - b) >= 2
    assert (a > b) == (off < 0)
    assert abs(code - 26) <= 1


def test_a_stronger_replica_takes_a_lower_code():
    _, _, hi = calibrate(linear(0.1), 3.0)
    _, _, lo = calibrate(linear(0.2), 3.0)
    assert lo < hi
