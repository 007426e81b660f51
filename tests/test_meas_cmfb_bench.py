"""Tests of the cmfb command bench's readers."""

from pathlib import Path

import pytest

from meas.cmfb_bench import cm_errors
from meas.command import BenchError, at_code

ROOT = Path(__file__).resolve().parents[1]

LOG = """Note: no compatibility mode selected!
cm_off_mv = -1.031502472e-01
cm_p1on_mv = 2.5e-01
cm_run_mv = -3.0e+00
cm_replica_mv = 1.282e-02
"""


def test_cm_errors_in_case_order():
    assert cm_errors(LOG) == [("cm_off_mv", -0.1031502472), ("cm_p1on_mv", 0.25),
                              ("cm_run_mv", -3.0), ("cm_replica_mv", 0.01282)]


def test_cm_error_missing_fails():
    with pytest.raises(BenchError):
        cm_errors(LOG.replace("cm_run_mv", "cm_rum_mv"))


def test_cm_error_garbled_fails():
    with pytest.raises(BenchError):
        cm_errors(LOG.replace("-3.0e+00", "-3.0e+0x"))


def test_cmfb_deck_at_code():
    body = at_code((ROOT / "benches/cmfb.sp").read_text(), 53)
    assert "\n.param code=53\n" in body and "code=32" not in body
