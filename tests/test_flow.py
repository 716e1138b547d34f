import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))
from measure import flow  # noqa: E402


def case(name):
    return (CASES / name).read_text()


def build_folder(tmp_path, slow="flow_sta_slow.log", fast="flow_sta_fast.log", route="flow_route_clean.log", drc=None):
    """A build folder as flow/run.sh leaves it, from the cases."""
    logs = tmp_path / "logs" / flow.PLATFORM_PATH
    reports = tmp_path / "reports" / flow.PLATFORM_PATH
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    shutil.copy(CASES / route, logs / "5_2_route.log")
    shutil.copy(CASES / "flow_report.json", logs / "6_report.json")
    if drc:
        shutil.copy(CASES / drc, reports / "5_route_drc.rpt")
    else:
        (reports / "5_route_drc.rpt").write_text("")
    shutil.copy(CASES / slow, tmp_path / "sta_slow.log")
    shutil.copy(CASES / fast, tmp_path / "sta_fast.log")
    shutil.copy(CASES / "flow_steps.log", tmp_path / "flow.log")
    return tmp_path


def run(folder):
    return subprocess.run([sys.executable, str(ROOT / "measure" / "flow.py"), str(folder)], capture_output=True, text=True)


# Router log

def test_route_clean_takes_the_last_iteration():
    assert flow.route_violations(case("flow_route_clean.log")) == 0


def test_route_left_takes_the_last_iteration():
    assert flow.route_violations(case("flow_route_left.log")) == 3


def test_route_cut_short_fails():
    with pytest.raises(flow.FlowError):
        flow.route_violations(case("flow_route_cut.log"))


def test_route_garbled_fails():
    with pytest.raises(flow.FlowError):
        flow.route_violations(case("flow_route_clean.log").replace("Number of violations", "violations"))


def test_drc_report():
    assert flow.drc_report_entries("") == 0
    assert flow.drc_report_entries(case("flow_drc_listed.rpt")) == 2
    with pytest.raises(flow.FlowError):
        flow.drc_report_entries(case("flow_drc_garbled.rpt"))


# Timing logs

def test_corner_slacks_known():
    assert flow.corner_slacks(case("flow_sta_slow.log")) == (58.627, 0.502)
    assert flow.corner_slacks(case("flow_sta_negative.log")) == (-1.25, -0.04)


def test_corner_slacks_untimed_fails():
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(case("flow_sta_untimed.log"))
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(case("flow_sta_untimed.log").replace("timed endpoints 0", "timed endpoints 5"))


def test_corner_slacks_garbled_fails():
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(case("flow_sta_garbled.log"))
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(case("flow_sta_slow.log") + "worst setup slack 3.0\n")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_slacks_in_both_orders(order):
    by_corner = dict(list({"slow": (2.0, 0.5), "fast": (3.0, -0.1)}.items())[::order])
    assert flow.worst_slacks(by_corner) == (2.0, -0.1)
    by_corner = dict(list({"slow": (3.0, -0.1), "fast": (2.0, 0.5)}.items())[::order])
    assert flow.worst_slacks(by_corner) == (2.0, -0.1)


def test_worst_slacks_of_nothing_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_slacks({})


# Final report

def test_areas_known():
    assert flow.areas({"finish__design__die__area": 20517.7, "finish__design__instance__area__stdcell": 5423.19}) == (20517.7, 5423.19)


@pytest.mark.parametrize("metrics", [{}, {"finish__design__die__area": 100.0}, {"finish__design__die__area": "x", "finish__design__instance__area__stdcell": 1.0},
                                     {"finish__design__die__area": 100.0, "finish__design__instance__area__stdcell": 200.0}])
def test_areas_missing_or_wrong_fails(metrics):
    with pytest.raises(flow.FlowError):
        flow.areas(metrics)


def test_cpu_seconds():
    assert flow.flow_cpu_seconds(case("flow_steps.log")) == pytest.approx(39.98)
    with pytest.raises(flow.FlowError):
        flow.flow_cpu_seconds("no times here\n")


# Whole script

def test_script_prints_the_figures(tmp_path):
    done = run(build_folder(tmp_path, slow="flow_sta_fast.log", fast="flow_sta_negative.log", route="flow_route_left.log"))
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert "route_violations = 3" in lines
    assert "setup_slack_ns = -1.250" in lines
    assert "hold_slack_ns = -0.040" in lines
    assert "area_um2 = 20517.7" in lines


def test_script_takes_the_drc_report_when_it_lists_more(tmp_path):
    done = run(build_folder(tmp_path, drc="flow_drc_listed.rpt"))
    assert done.returncode == 0, done.stderr
    assert "route_violations = 2" in done.stdout.splitlines()


def test_script_clean_run(tmp_path):
    done = run(build_folder(tmp_path))
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert "route_violations = 0" in lines
    assert "setup_slack_ns = 58.627" in lines
    assert "hold_slack_ns = 0.093" in lines


@pytest.mark.parametrize("missing", ["sta_fast.log", "flow.log", "logs/ihp-sg13g2/trip_ctrl/base/5_2_route.log",
                                     "logs/ihp-sg13g2/trip_ctrl/base/6_report.json", "reports/ihp-sg13g2/trip_ctrl/base/5_route_drc.rpt"])
def test_script_missing_report_fails(tmp_path, missing):
    folder = build_folder(tmp_path)
    (folder / missing).unlink()
    done = run(folder)
    assert done.returncode != 0
    assert "=" not in done.stdout


def test_script_garbled_timing_fails(tmp_path):
    done = run(build_folder(tmp_path, fast="flow_sta_garbled.log"))
    assert done.returncode != 0
    assert "=" not in done.stdout


def test_script_garbled_report_fails(tmp_path):
    folder = build_folder(tmp_path)
    (folder / "logs" / flow.PLATFORM_PATH / "6_report.json").write_text('{"finish__design__die__area": 20517.7,')
    assert run(folder).returncode != 0
