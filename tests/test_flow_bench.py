import importlib.util
import json
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("flow_bench", ROOT / "flow/bench.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

VIOLATION = """violation type: Metal Spacing
\tsrcs: net:ready net:VDD
\tbbox = (417.2000, 22.7800) - (417.5000, 23.0000) on Layer Metal3
"""


def write_route(folder, entries, count):
    (folder / "drc.rpt").write_text(VIOLATION * entries)
    (folder / "route.json").write_text(json.dumps({"detailedroute__route__drc_errors__iter:0": 1479,
                                                   "detailedroute__route__drc_errors": count}))
    return folder / "drc.rpt", folder / "route.json"


def test_route_violations_counted(tmp_path):
    assert bench.route_violations(*write_route(tmp_path, 2, 2)) == 2
    assert bench.route_violations(*write_route(tmp_path, 0, 0)) == 0


def test_route_report_and_metric_must_agree(tmp_path):
    with pytest.raises(bench.ReportError):
        bench.route_violations(*write_route(tmp_path, 0, 3))
    with pytest.raises(bench.ReportError):
        bench.route_violations(*write_route(tmp_path, 2, 0))


def test_missing_or_garbled_route_reports_fail(tmp_path):
    report, metrics = write_route(tmp_path, 0, 0)
    metrics.write_text(json.dumps({"detailedroute__route__drc_errors__iter:0": 5}))
    with pytest.raises(bench.ReportError):
        bench.route_violations(report, metrics)
    metrics.write_text('{"detailedroute__route__drc_errors": ')
    with pytest.raises(bench.ReportError):
        bench.route_violations(report, metrics)
    report.write_text("violation type:\n")
    metrics.write_text(json.dumps({"detailedroute__route__drc_errors": 1}))
    with pytest.raises(bench.ReportError):
        bench.route_violations(report, metrics)
    with pytest.raises(bench.ReportError):
        bench.route_violations(tmp_path / "missing.rpt", metrics)


def write_slack(folder, corner, setup, hold):
    path = folder / f"slack_{corner}.rpt"
    path.write_text(f"corner {corner}\nsetup_slack_ns {setup}\nhold_slack_ns {hold}\nStartpoint: dec\n")
    return path


def test_corner_slack_is_the_worse_of_setup_and_hold(tmp_path):
    assert bench.corner_slack(write_slack(tmp_path, "slow", "-1.3029", "0.4232"), "slow") == pytest.approx(-1.3029)
    assert bench.corner_slack(write_slack(tmp_path, "fast", "0.2119", "0.1757"), "fast") == pytest.approx(0.1757)
    assert bench.corner_slack(write_slack(tmp_path, "fast", "0.1757", "0.2119"), "fast") == pytest.approx(0.1757)


def test_wrong_garbled_or_missing_slack_reports_fail(tmp_path):
    with pytest.raises(bench.ReportError):
        bench.corner_slack(write_slack(tmp_path, "fast", "0.2", "0.1"), "slow")
    with pytest.raises(bench.ReportError):
        bench.corner_slack(write_slack(tmp_path, "slow", "-1.3x", "0.4"), "slow")
    with pytest.raises(bench.ReportError):
        bench.corner_slack(write_slack(tmp_path, "slow", "nan", "0.4"), "slow")
    path = tmp_path / "short.rpt"
    path.write_text("corner slow\nsetup_slack_ns 1.0\n")
    with pytest.raises(bench.ReportError):
        bench.corner_slack(path, "slow")
    with pytest.raises(bench.ReportError):
        bench.corner_slack(tmp_path / "missing.rpt", "slow")
