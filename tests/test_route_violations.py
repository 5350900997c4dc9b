import json
import os
import shutil
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "flow"))
import route_violations as rv  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
METRICS = os.path.join(CASES, "route_metrics.json")
REPORT = os.path.join(CASES, "route_drc.rpt")


def write_metrics(folder, value):
    path = folder / "metrics.json"
    path.write_text(json.dumps({rv.METRIC: value}))
    return str(path)


def test_known_report():
    assert rv.count_violations(METRICS, REPORT) == 4


def test_clean_route(tmp_path):
    report = tmp_path / "drc.rpt"
    report.write_text("")
    assert rv.count_violations(write_metrics(tmp_path, 0), str(report)) == 0


def test_main_prints_the_figure(capsys):
    assert rv.main([METRICS, REPORT]) == 0
    assert capsys.readouterr().out == "route_violations = 4\n"


def test_missing_report_fails(tmp_path, capsys):
    assert rv.main([METRICS, str(tmp_path / "none.rpt")]) == 1
    assert capsys.readouterr().out == ""


def test_missing_metric_fails(tmp_path):
    path = tmp_path / "metrics.json"
    path.write_text('{"detailedroute__route__drc_errors__iter:0": 33}')
    with pytest.raises(ValueError):
        rv.count_violations(str(path), REPORT)


@pytest.mark.parametrize("value", ["4", 4.5, -1, None, True])
def test_metric_that_is_no_count_fails(tmp_path, value):
    with pytest.raises(ValueError):
        rv.count_violations(write_metrics(tmp_path, value), REPORT)


def test_truncated_metrics_fail(tmp_path):
    path = tmp_path / "metrics.json"
    path.write_text('{"detailedroute__route__drc_errors": ')
    with pytest.raises(ValueError):
        rv.count_violations(str(path), REPORT)


def test_garbled_report_fails(tmp_path):
    report = tmp_path / "drc.rpt"
    shutil.copy(REPORT, report)
    with open(report, "a") as handle:
        handle.write("Segmentation fault\n")
    with pytest.raises(ValueError):
        rv.count_violations(METRICS, str(report))


def test_report_without_entries_fails(tmp_path):
    report = tmp_path / "drc.rpt"
    report.write_text("\tsrcs: net:clk\n")
    with pytest.raises(ValueError):
        rv.count_violations(write_metrics(tmp_path, 0), str(report))


def test_count_that_disagrees_fails(tmp_path):
    with pytest.raises(ValueError):
        rv.count_violations(write_metrics(tmp_path, 0), REPORT)
