"""tools/datasheet_plots.py: its tone read-out and its inputs."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import datasheet_plots as dp  # noqa: E402
from meas.tones import FAR, GRID  # noqa: E402
from test_meas_benches import F0, bandpass, whole_cols, whole_dir  # noqa: E402


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    return whole_dir(tmp_path_factory.mktemp("whole"), whole_cols(fp=F0 - 5e6))


def test_tones_known_answer(run):
    df, h = dp.tone_points(run)
    want = [20 * np.log10(abs(bandpass(F0 + d, F0 - 5e6))) for d in GRID + [FAR]]
    assert list(df) == GRID + [FAR]
    assert np.allclose(h, want, atol=0.05)
    # below the thru arm, and the peak at -6 MHz, next to the -5 MHz passband
    assert max(h) < -2.9 and df[int(np.argmax(h))] == -6e6


def test_tones_peak_follows_the_passband(tmp_path):
    df, h = dp.tone_points(whole_dir(tmp_path, whole_cols(fp=F0 - 14e6)))
    assert df[int(np.argmax(h))] == -15e6


def test_missing_record_fails(tmp_path, run):
    (tmp_path / "whole.par").write_text((run / "whole.par").read_text())
    with pytest.raises(Exception):
        dp.tone_points(tmp_path)


def test_printed_figures(tmp_path):
    (tmp_path / "post.log").write_text("offset_mhz = 5.04\nrow offset, met\npower_mw = x\n")
    assert dp.figures(tmp_path) == {"offset_mhz": 5.04}


def test_no_printed_figures_fails(tmp_path):
    with pytest.raises(SystemExit):
        dp.figures(tmp_path)


def test_missing_run_fails(tmp_path):
    with pytest.raises(SystemExit):
        dp.main(tmp_path / "nothing", tmp_path)


def test_blocker_level_in_dbm():
    # 0.25 V EMF a side from 50 ohm a side is the specification's -5 dBm
    assert abs(dp.dbm(0.25) - (-5.05)) < 0.01
    assert abs(dp.dbm(0.5) - dp.dbm(0.25) - 6.02) < 0.01


def blocker_run(d, v_b, comp):
    d.mkdir(parents=True)
    (d / "blocker.par").write_text(f"f0 9e8\nv_b {v_b}\n")
    (d / "post.log").write_text(f"compression_db = {comp}\ncode = 26\nrf_dc_mv = 1.5\n")


def test_compression_points_sorted_by_level(tmp_path):
    blocker_run(tmp_path / "spec/blocker/tt_b", 1.0, -1.4)
    blocker_run(tmp_path / "spec/blocker/tt_a", 0.25, -0.01)
    pts = dp.compression_points(tmp_path)
    assert [round(p[0], 1) for p in pts] == [-5.1, 7.0]
    assert [p[1] for p in pts] == [-0.01, -1.4]
    assert [p[2] for p in pts] == [1.5, 1.5]


def test_compression_run_without_figure_fails(tmp_path):
    blocker_run(tmp_path / "spec/blocker/a", 0.25, -0.01)
    d = tmp_path / "spec/blocker/b"
    d.mkdir()
    (d / "blocker.par").write_text("v_b 0.5\n")
    (d / "post.log").write_text("meas: no tone\n")
    with pytest.raises(SystemExit):
        dp.compression_points(tmp_path)


def test_compression_needs_a_sweep(tmp_path):
    blocker_run(tmp_path / "spec/blocker/a", 0.25, -0.01)
    with pytest.raises(SystemExit):
        dp.compression_points(tmp_path)
