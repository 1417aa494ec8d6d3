import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))
import report  # noqa: E402
from report import ReportError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


def make_work(tmp_path, sta="sta_slow_worse.rpt", drop=None):
    logs = tmp_path / "logs" / report.BASE
    reports = tmp_path / "reports" / report.BASE
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    files = {
        logs / "5_2_route.log": "route_final.log",
        logs / "6_report.log": "finish_report.log",
        logs / "6_report.json": "finish_metrics.json",
        reports / "6_final_sta.rpt": sta,
        reports / "6_finish.rpt": "finish_power.rpt",
    }
    for target, source in files.items():
        if target.name != drop:
            shutil.copy(CASES / source, target)
    if drop != "6_drc_count.rpt":
        (reports / "6_drc_count.rpt").write_text("0\n")
    return tmp_path


# ROUTER
def test_route_violations_are_the_last_count_of_a_finished_run():
    assert report.route_violations(case("route_final.log")) == 3


def test_an_unfinished_route_fails():
    with pytest.raises(ReportError):
        report.route_violations(case("route_unfinished.log"))


# TIMING
def test_worst_slack_when_the_slow_corner_binds_setup():
    figures = report.final_timing(case("sta_slow_worse.rpt"))
    assert figures["setup_slack_ns"] == pytest.approx(0.4120)
    assert figures["hold_slack_ns"] == pytest.approx(0.1108)


def test_worst_slack_when_the_fast_corner_binds_setup():
    figures = report.final_timing(case("sta_fast_worse.rpt"))
    assert figures["setup_slack_ns"] == pytest.approx(-0.1250)
    assert figures["hold_slack_ns"] == pytest.approx(0.0950)


def test_corner_order_in_the_report_does_not_matter():
    assert report.final_timing(case("sta_early_smaller.rpt"))["setup_slack_ns"] == pytest.approx(0.4120)


def test_derate_is_the_smaller_of_late_and_early():
    assert report.final_timing(case("sta_fast_worse.rpt"))["derate_pct"] == pytest.approx(4.2)
    assert report.final_timing(case("sta_early_smaller.rpt"))["derate_pct"] == pytest.approx(2.5)
    assert report.final_timing(case("sta_slow_worse.rpt"))["derate_pct"] == pytest.approx(5.0)


@pytest.mark.parametrize("name", ["sta_one_corner.rpt", "sta_garbled.rpt", "sta_no_derate.rpt"])
def test_incomplete_or_garbled_timing_fails(name):
    with pytest.raises(ReportError):
        report.final_timing(case(name))


# CELLS, AREA AND POWER
def test_cells_leave_out_the_fill():
    assert report.cell_count(case("finish_report.log")) == 17917 - 14852


def test_core_area_comes_from_the_metrics():
    assert report.core_area(case("finish_metrics.json")) == pytest.approx(90159.4)


def test_power_is_read_per_corner_after_the_path_reports():
    power = report.total_power(case("finish_power.rpt"))
    assert power["slow"] == pytest.approx(1.69e-3)
    assert power["fast"] == pytest.approx(2.60e-3)


def test_power_without_its_heading_fails():
    text = case("finish_power.rpt").replace("finish report_power", "finish report")
    with pytest.raises(ReportError):
        report.total_power(text)


def test_garbled_metrics_fail():
    with pytest.raises(ReportError):
        report.core_area('{"finish__design__core__area": ')


# WHOLE RUN
def test_bench_prints_the_figures(tmp_path):
    work = make_work(tmp_path)
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "report.py"), "--work", str(work)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert "route_violations = 3" in lines
    assert "setup_slack_ns = 0.4120" in lines
    assert "hold_slack_ns = 0.1108" in lines
    assert "derate_pct = 5.000" in lines
    assert "# cells = 3065" in lines
    assert "# power_fast_mw = 2.600" in lines


@pytest.mark.parametrize("missing", ["5_2_route.log", "6_final_sta.rpt", "6_finish.rpt", "6_report.json",
                                     "6_drc_count.rpt"])
def test_bench_fails_on_a_missing_report(tmp_path, missing):
    work = make_work(tmp_path, drop=missing)
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "report.py"), "--work", str(work)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "flow/report.py:" in result.stderr
    assert "setup_slack_ns" not in result.stdout


def test_bench_fails_on_a_garbled_report(tmp_path):
    work = make_work(tmp_path, sta="sta_garbled.rpt")
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "report.py"), "--work", str(work)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "unparsed" in result.stderr
