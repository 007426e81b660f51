"""Tests of the flow's report."""

import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))
import report  # noqa: E402

UNITS = " time 1ns\n capacitance 1pF\n"


def sta_text(setup, hold):
    return f"{UNITS}worst slack max {setup}\nworst slack min {hold}\n"


def test_known_slacks():
    assert report.slacks(sta_text(17.1938, 0.0966)) == (17.1938, 0.0966)


def test_negative_slack_keeps_its_sign():
    assert report.slacks(sta_text(-0.25, -0.031)) == (-0.25, -0.031)


@pytest.mark.parametrize("text", [
    "worst slack max 1.0\nworst slack min 0.1\n",                    # no units
    UNITS.replace("1ns", "1ps") + "worst slack max 1\nworst slack min 1\n",
    UNITS + "worst slack max 1.0\n",                                    # no hold
    UNITS + "worst slack max 1.0\nworst slack min nan-ish\n",           # garbled
    UNITS + "worst slack max 1.0\nworst slack min nan\n",
    "",
])
def test_bad_sta_output_fails(text):
    with pytest.raises(report.FlowError):
        report.slacks(text)


def test_route_violations_add_drc_and_antenna(tmp_path):
    p = tmp_path / "r.json"
    p.write_text(json.dumps({"detailedroute__route__drc_errors": 3,
                             "detailedroute__antenna__violating__nets": 2}))
    assert report.route_violations(p) == 5


@pytest.mark.parametrize("content", [None, "{", json.dumps({"detailedroute__route__drc_errors": 0})])
def test_route_report_missing_or_garbled_fails(tmp_path, content):
    p = tmp_path / "r.json"
    if content is not None:
        p.write_text(content)
    with pytest.raises(report.FlowError):
        report.route_violations(p)


def flow_folder(tmp_path):
    logs = tmp_path / "logs/ihp-sg13g2/sar_cal/base"
    res = tmp_path / "results/ihp-sg13g2/sar_cal/base"
    logs.mkdir(parents=True)
    res.mkdir(parents=True)
    (logs / "5_2_route.json").write_text(json.dumps(
        {"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": 0}))
    for f in ("6_final.v", "6_final.spef", "6_final.sdc"):
        (res / f).write_text("")
    return tmp_path


@pytest.mark.parametrize("slow, fast", [((5.0, 0.9), (7.0, 0.2)), ((7.0, 0.2), (5.0, 0.9))])
def test_worst_of_both_corners_in_either_order(tmp_path, monkeypatch, capsys, slow, fast):
    monkeypatch.setattr(report, "LIBS", tmp_path)
    for lib in report.CORNERS.values():
        (tmp_path / lib).write_text("")
    by_lib = {report.CORNERS["slow"]: slow, report.CORNERS["fast"]: fast}
    monkeypatch.setattr(report, "sta", lambda results, lib: sta_text(*by_lib[Path(lib).name]))
    report.main(flow_folder(tmp_path))
    out = dict(ln.split(" = ") for ln in capsys.readouterr().out.splitlines())
    assert float(out["setup_slack_ns"]) == 5.0
    assert float(out["hold_slack_ns"]) == 0.2
    assert float(out["route_violations"]) == 0


def test_missing_routed_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(report, "LIBS", tmp_path)
    for lib in report.CORNERS.values():
        (tmp_path / lib).write_text("")
    d = flow_folder(tmp_path)
    (d / "results/ihp-sg13g2/sar_cal/base/6_final.spef").unlink()
    with pytest.raises(report.FlowError):
        report.main(d)
