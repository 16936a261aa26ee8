import json

import pytest

from boorza import calibration_bench
from boorza.calibration_bench import (TIMED_RESULT, BenchError, engine_failures, read_windows,
                                      reset_unknowns, shown_unknowns)
from conftest import SOURCES

ENGINE_LOG = """\
     0.00ns INFO     cocotb.regression                  running engine_tb.closed_loop (1/1)
 40985.00ns INFO     cocotb.calibration                 upper +50 mV: trim_high -6, trim_low 0 after 16 windows
409865.00ns INFO     cocotb.calibration                 engine bench result: checks=123557 failures={failures}
409865.00ns INFO     cocotb.regression                  engine_tb.closed_loop {verdict}
"""

RESET_LOG = """\
{shown}reset test result: samples=538 unknown_bits={unknown}
tests/calibration/reset_tb.sv:98: $finish called at 2702000 (1ps)
"""
UNKNOWN_LINE = "unknown output bits at 4000 (reset, no clock yet): trim_high xxxx, trim_low 0000\n"


def reset_log(unknown, shown=""):
    return RESET_LOG.format(unknown=unknown, shown=shown)


def engine_log(failures):
    return ENGINE_LOG.format(failures=failures, verdict="failed" if failures else "passed")


# known answers

def test_clean_engine_log_gives_zero():
    assert engine_failures(engine_log(0), tests=1, failed_tests=0) == 0


def test_failing_engine_log_gives_its_count():
    assert engine_failures(engine_log(30), tests=1, failed_tests=1) == 30


def test_reset_log_gives_its_count():
    assert reset_unknowns(reset_log(0)) == 0
    assert reset_unknowns(reset_log(4, UNKNOWN_LINE)) == 4
    later = "unknown output bits at 10000 (reset, clock rising): trim_high 0000, trim_low 000z\n"
    assert reset_unknowns(reset_log(5, UNKNOWN_LINE + later)) == 5


def test_output_bits_shown_in_the_log_are_counted():
    assert shown_unknowns(UNKNOWN_LINE) == 4
    assert shown_unknowns("trim_high 1X0Z, trim_low z001\n") == 3
    assert shown_unknowns("trim_high 0110, trim_low 1001\n") == 0


# missing or garbled results

@pytest.mark.parametrize("text", [
    "",
    ENGINE_LOG.splitlines()[0],
    engine_log(0).replace("failures=0", "failures=O"),
    engine_log(0).replace("failures=0", "failures="),
    engine_log(0).replace("failures=0", "failures=-1"),
    engine_log(0).replace("failures=0", "failures=0 extra"),
    engine_log(0).replace(" failures=0", ""),
    engine_log(0).replace("checks=123557", "checks=0"),
    engine_log(0) + engine_log(0),
])
def test_unreadable_engine_log_fails(text):
    with pytest.raises(BenchError):
        engine_failures(text, tests=1, failed_tests=0)


def test_timed_log_gives_its_count_and_not_the_other_bench():
    timed = engine_log(32).replace("engine bench result", "timed bench result")
    assert engine_failures(timed, 1, 1, TIMED_RESULT, "timed bench") == 32
    with pytest.raises(BenchError, match="timed bench: the log has no result line"):
        engine_failures(engine_log(0), 1, 0, TIMED_RESULT, "timed bench")


def test_more_failures_than_checks_fails():
    with pytest.raises(BenchError):
        engine_failures(engine_log(3).replace("checks=123557", "checks=2"), tests=1, failed_tests=1)


@pytest.mark.parametrize("failures, tests, failed_tests", [
    (0, 1, 1),
    (5, 1, 0),
    (0, 0, 0),
    (0, 2, 0),
])
def test_cocotb_verdict_must_match_the_count(failures, tests, failed_tests):
    with pytest.raises(BenchError):
        engine_failures(engine_log(failures), tests=tests, failed_tests=failed_tests)


@pytest.mark.parametrize("text", [
    "",
    UNKNOWN_LINE,
    reset_log("x"),
    reset_log(0).replace("samples=538", "samples=0"),
    reset_log(0) * 2,
])
def test_unreadable_reset_log_fails(text):
    with pytest.raises(BenchError):
        reset_unknowns(text)


def test_log_showing_unknown_outputs_with_a_zero_count_fails():
    text = (SOURCES / "reset_x_counted_zero.log").read_text()
    with pytest.raises(BenchError, match="shows 5 unknown output bits but its result line counts 0"):
        reset_unknowns(text)


@pytest.mark.parametrize("unknown, shown", [(3, UNKNOWN_LINE), (4, "")])
def test_count_that_disagrees_with_the_log_fails(unknown, shown):
    with pytest.raises(BenchError, match="shows"):
        reset_unknowns(reset_log(unknown, shown))


# runs that cannot be judged

def test_missing_simulator_prints_no_figure(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(calibration_bench.shutil, "which", lambda tool: None)
    assert calibration_bench.main(["--build", str(tmp_path)]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "iverilog" in captured.err


def test_rtl_that_does_not_compile_prints_no_figure(monkeypatch, tmp_path, capsys):
    broken = tmp_path / "calibration_engine.sv"
    broken.write_text(calibration_bench.RTL.read_text().replace("endmodule", ""))
    monkeypatch.setattr(calibration_bench, "RTL", broken)
    assert calibration_bench.main(["--build", str(tmp_path / "build")]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "engine bench" in captured.err and "reset test" in captured.err


# stage windows for the timed bench

WINDOWS = {"period_ns": 10.0, "code_ns": [0.942, 6.066], "flags_ns": [6.554, 10.571]}


def windows_file(tmp_path, **changes):
    path = tmp_path / "windows.json"
    path.write_text(json.dumps({**WINDOWS, **changes}))
    return path


def test_windows_are_read_as_given():
    period, windows = read_windows(calibration_bench.STAGE_WINDOWS)
    assert period == 10.0
    assert set(windows) == {"code_ns", "flags_ns"}
    for start, stop in windows.values():
        assert 0 < start < stop < start + period


def test_windows_keep_code_and_flags_apart(tmp_path):
    period, windows = read_windows(windows_file(tmp_path, code_ns=[1, 6], flags_ns=[6.5, 16]))
    assert period == 10.0
    assert windows == {"code_ns": (1.0, 6.0), "flags_ns": (6.5, 16.0)}


@pytest.mark.parametrize("changes", [
    {"period_ns": 0},
    {"period_ns": "10"},
    {"code_ns": [1.0]},
    {"code_ns": [1.0, None]},
    {"flags_ns": [6.5, float("nan")]},
    {"flags_ns": [True, 9.0]},
    {"code_ns": [0.0, 6.0]},
    {"code_ns": [6.0, 1.0]},
    {"flags_ns": [6.5, 16.5]},
])
def test_garbled_windows_fail(tmp_path, changes):
    with pytest.raises(BenchError, match="stage windows"):
        read_windows(windows_file(tmp_path, **changes))


def test_missing_or_unreadable_windows_fail(tmp_path):
    with pytest.raises(BenchError, match="cannot read"):
        read_windows(tmp_path / "absent.json")
    broken = tmp_path / "broken.json"
    broken.write_text('{"period_ns": 10, "code_ns": [1, 6]')
    with pytest.raises(BenchError, match="cannot read"):
        read_windows(broken)
    without = tmp_path / "without.json"
    without.write_text(json.dumps({"period_ns": 10, "code_ns": [1, 6]}))
    with pytest.raises(BenchError, match="flags_ns"):
        read_windows(without)
