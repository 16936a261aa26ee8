import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from boorza import flow

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def report(name):
    return (CASES / name).read_text()


# violations and area

def test_violations_add_route_antenna_and_electrical_counts():
    route = flow.read_metrics(CASES / "5_2_route.json")
    final = flow.read_metrics(CASES / "6_report.json")
    # 3 DRC + 2 antenna nets + 1 slew + 0 cap + 4 fanout; iterations and antenna pins are not counted
    assert flow.violations(route, final) == 10


def test_core_area_is_read():
    final = flow.read_metrics(CASES / "6_report.json")
    assert flow.core_area(final) == pytest.approx(14005.4)


def test_missing_count_fails():
    route = flow.read_metrics(CASES / "5_2_route.json")
    final = flow.read_metrics(CASES / "6_report.json")
    del route["detailedroute__antenna__violating__nets"]
    with pytest.raises(flow.FlowError, match="antenna"):
        flow.violations(route, final)


def test_count_that_is_no_integer_fails():
    route = flow.read_metrics(CASES / "5_2_route.json")
    final = flow.read_metrics(CASES / "6_report.json")
    for value in ("0", 1.5, -1, None, True):
        final["finish__timing__drv__max_cap"] = value
        with pytest.raises(flow.FlowError):
            flow.violations(route, final)


def test_missing_core_area_fails():
    final = flow.read_metrics(CASES / "6_report.json")
    final["finish__design__core__area"] = 0
    with pytest.raises(flow.FlowError):
        flow.core_area(final)
    del final["finish__design__core__area"]
    with pytest.raises(flow.FlowError):
        flow.core_area(final)


def test_truncated_or_missing_metrics_fail():
    with pytest.raises(flow.FlowError, match="cannot parse"):
        flow.read_metrics(CASES / "truncated.json")
    with pytest.raises(flow.FlowError, match="missing"):
        flow.read_metrics(CASES / "absent.json")


# slack

def test_slacks_are_read():
    assert flow.slacks(report("slow.rpt")) == (pytest.approx(2.7774), pytest.approx(0.3613))
    assert flow.slacks(report("negative.rpt")) == (pytest.approx(-0.05), pytest.approx(-0.0123))


@pytest.mark.parametrize("name", ["garbled.rpt", "no_hold.rpt", "twice.rpt", "untimed.rpt", "no_output_delay.rpt"])
def test_bad_timing_report_fails(name):
    with pytest.raises(flow.FlowError):
        flow.slacks(report(name))


def test_worst_corner_is_picked_in_either_order():
    slow = flow.slacks(report("slow.rpt"))
    fast = flow.slacks(report("fast.rpt"))
    assert flow.worst({"slow": slow, "fast": fast}) == (pytest.approx(2.7774), pytest.approx(0.1206))
    assert flow.worst({"fast": fast, "slow": slow}) == (pytest.approx(2.7774), pytest.approx(0.1206))

    # the slow corner now holds the worse hold and the fast one the worse setup
    negative = flow.slacks(report("negative.rpt"))
    swapped = (negative[0], slow[1])
    assert flow.worst({"slow": slow, "fast": swapped}) == (pytest.approx(-0.05), pytest.approx(0.3613))
    assert flow.worst({"slow": (slow[0], negative[1]), "fast": fast}) == (pytest.approx(2.7774), pytest.approx(-0.0123))


def test_missing_corner_fails():
    with pytest.raises(flow.FlowError, match="corners"):
        flow.worst({"slow": flow.slacks(report("slow.rpt"))})


# figures from a run's folders

def run_folder(tmp_path):
    logs = tmp_path / "logs"
    logs.mkdir()
    for name in ("5_2_route.json", "6_report.json"):
        shutil.copy(CASES / name, logs / name)
    return {"logs": logs}


def test_figures_from_reports(tmp_path):
    dirs = run_folder(tmp_path)
    timing = {"slow": CASES / "slow.rpt", "fast": CASES / "fast.rpt"}
    assert flow.figures(dirs, timing) == [
        ("violations", "10"),
        ("setup_slack_ns", "2.7774"),
        ("hold_slack_ns", "0.1206"),
        ("area_um2", "14005.4"),
    ]


def test_figures_fail_without_a_report(tmp_path):
    dirs = run_folder(tmp_path)
    with pytest.raises(flow.FlowError, match="timing report"):
        flow.figures(dirs, {"slow": CASES / "slow.rpt", "fast": tmp_path / "fast.rpt"})
    (dirs["logs"] / "6_report.json").unlink()
    with pytest.raises(flow.FlowError, match="6_report.json"):
        flow.figures(dirs, {"slow": CASES / "slow.rpt", "fast": CASES / "fast.rpt"})


def test_missing_flow_exits_nonzero_without_figures(tmp_path):
    environment = dict(os.environ, FLOW_HOME=str(tmp_path / "absent"))
    result = subprocess.run([sys.executable, "-m", "boorza.flow"], cwd=flow.ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "flow failed" in result.stderr


def test_failing_command_raises(tmp_path):
    with pytest.raises(flow.FlowError, match="failed"):
        flow.run(["false"], tmp_path / "false.log")
