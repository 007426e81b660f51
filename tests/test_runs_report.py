"""tools/runs_report.py on printed files written here."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def report(tmp_path, kind, text):
    src = tmp_path / "printed.txt"
    src.write_text(text)
    out = tmp_path / "out.md"
    r = subprocess.run([sys.executable, "tools/runs_report.py", kind, str(src), str(out)],
                       cwd=ROOT, capture_output=True, text=True)
    return r.returncode, out.read_text() if out.exists() else ""


@pytest.mark.parametrize("order", [(4.8, 5.9, 4.3), (4.3, 5.9, 4.8)])
def test_mismatch_stats_and_worst_in_either_order(tmp_path, order):
    lines = [f"whole tt f0=900000000.0 sample {i}: offset_mhz={x}, code=30"
             for i, x in enumerate(order)]
    text = "\n".join(["whole tt f0=900000000.0: offset_mhz=5.0, code=30"] + lines
                     + ["row function_tt, met on the schematic: 5.0 MHz"]) + "\n"
    rc, md = report(tmp_path, "mismatch", text)
    assert rc == 0
    # the nominal run is not a sample; worst is 5.9 (0.9 from 5.0), not 4.3 (0.7)
    # sigma with n - 1: sqrt((0.04 + 0.81 + 0.49) / 2) = 0.819
    assert "Samples with a figure: 3; offset mean 5.000 MHz, sigma 0.819 MHz, worst 5.900" in md


def test_crossings_keeps_a_run_without_figures(tmp_path):
    text = ("open_loop ff_hot_lv f0=900000000.0: offset_mhz=5.1, code=32\n"
            "cmfb ss_cold_pbcs: the post of bench cmfb exited with 1: no crossing\n")
    rc, md = report(tmp_path, "crossings", text)
    assert rc == 0 and "offset_mhz = 5.1" in md and "no crossing" in md


def test_no_run_line_fails(tmp_path):
    rc, _ = report(tmp_path, "crossings", "Not a sign-off.\n")
    assert rc != 0


def test_mismatch_with_one_sample_fails(tmp_path):
    rc, _ = report(tmp_path, "mismatch", "whole tt sample 1: offset_mhz=5.0\n")
    assert rc != 0


def test_mismatch_from_run_folders_keeps_failed_samples_apart(tmp_path):
    runs = tmp_path / "whole"
    for name, text in [("tt_f0_900000000.0", "offset_mhz = 5.0\n"),
                       ("tt_f0_900000000.0_sample_1", "offset_mhz = 4.8\n"),
                       ("tt_f0_900000000.0_sample_2", "offset_mhz = 5.4\n"),
                       ("tt_f0_900000000.0_sample_3",
                        "offset_mhz = 5.6\nmeas: RF line DC off vcm: 16.7 mV, limit 10 mV\n")]:
        (runs / name).mkdir(parents=True)
        (runs / name / "post.log").write_text(text)
    (runs / "tt_f0_900000000.0_sample_4").mkdir()
    out = tmp_path / "out.md"
    r = subprocess.run([sys.executable, "tools/runs_report.py", "mismatch", str(runs), str(out)],
                       cwd=ROOT, capture_output=True, text=True)
    md = out.read_text()
    assert r.returncode == 0
    # 4.8 and 5.4 count; 5.6 failed its check; sample 4 has no post.log
    assert "Samples with a figure: 2; offset mean 5.100 MHz" in md and "worst 5.400" in md
    assert "16.7 mV" in md and "simulation failed" in md


@pytest.mark.parametrize("dc", [(2.0, 33.8, 7.0), (33.8, 7.0, 2.0)])
def test_mismatch_line_dc_worst_and_count_in_either_order(tmp_path, dc):
    lines = [f"whole tt f0=900000000.0 sample {i}: offset_mhz=5.0{i}, rf_dc_mv={x}"
             for i, x in enumerate(dc)]
    rc, md = report(tmp_path, "mismatch", "\n".join(lines) + "\n")
    assert rc == 0
    assert "worst 33.8 mV; 1 of 3 samples over the 10 mV limit" in md
