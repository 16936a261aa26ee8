"""Calibration engine bench: the closed-loop cocotb testbenches and the reset test, all in Icarus."""

import argparse
import json
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "calibration_engine.sv"
TESTBENCHES = ROOT / "tests" / "calibration"
TOPLEVEL = "calibration_engine"
STAGE_WINDOWS = ROOT / "tests" / "cases" / "stage_windows_tt.json"
WINDOWS_VARIABLE = "BOORZA_STAGE_WINDOWS"

ENGINE_RESULT = re.compile(r"engine bench result:(.*)$", re.MULTILINE)
TIMED_RESULT = re.compile(r"timed bench result:(.*)$", re.MULTILINE)
RESET_RESULT = re.compile(r"reset test result:(.*)$", re.MULTILINE)
OUTPUT_BITS = re.compile(r"\btrim_(?:high|low)\s+([01xz]+)\b", re.IGNORECASE)


class BenchError(Exception):
    pass


def result_fields(pattern, text, names, what):
    """The integer fields of the one result line that pattern finds in a simulation log."""
    lines = pattern.findall(text)
    if not lines:
        raise BenchError(f"{what}: the log has no result line")
    if len(lines) > 1:
        raise BenchError(f"{what}: the log has {len(lines)} result lines")

    fields = dict(re.findall(r"(\w+)=(\S*)", lines[0]))
    if sorted(fields) != sorted(names) or len(lines[0].split()) != len(names):
        raise BenchError(f"{what}: unreadable result line {lines[0].strip()!r}")
    values = []
    for name in names:
        if not re.fullmatch(r"\d+", fields[name]):
            raise BenchError(f"{what}: {name} is {fields[name]!r}, not a count")
        values.append(int(fields[name]))
    return values


def engine_failures(log_text, tests, failed_tests, pattern=ENGINE_RESULT, what="engine bench"):
    """Failed checks of a closed-loop bench, from its log and the cocotb verdict."""
    checks, failures = result_fields(pattern, log_text, ("checks", "failures"), what)
    if checks == 0:
        raise BenchError(f"{what}: no check was made")
    if failures > checks:
        raise BenchError(f"{what}: {failures} failures in {checks} checks")

    # The test fails on purpose when a check fails, so any other failure means it broke down.
    if tests != 1:
        raise BenchError(f"{what}: cocotb ran {tests} tests instead of one")
    if bool(failed_tests) != bool(failures):
        raise BenchError(f"{what}: cocotb reports {failed_tests} failed tests "
                         f"with {failures} failed checks")
    return failures


def finite_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def read_windows(path):
    """Clock period and the (from, to) windows of the stage code and the range flags, in ns.

    Each window is where a conversion's outputs hold its value, counted from the CLK fall that
    samples it. Outside its window an output is low, as the stage's comparators leave it in reset.
    """
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise BenchError(f"stage windows: cannot read {path} ({error})") from error
    if not isinstance(data, dict):
        raise BenchError(f"stage windows: {path} does not hold a table")

    period = data.get("period_ns")
    if not finite_number(period) or period <= 0:
        raise BenchError(f"stage windows: period_ns is {period!r}, not a positive number")
    windows = {}
    for key in ("code_ns", "flags_ns"):
        value = data.get(key)
        if not (isinstance(value, list) and len(value) == 2 and all(finite_number(v) for v in value)):
            raise BenchError(f"stage windows: {key} is {value!r}, not a pair of numbers")
        start, stop = (float(v) for v in value)
        if not 0 < start < stop:
            raise BenchError(f"stage windows: {key} must start after the sampling edge and end after "
                             f"it starts, not {start:g} to {stop:g}")
        # a longer window would run into the next conversion's
        if stop - start >= period:
            raise BenchError(f"stage windows: {key} lasts {stop - start:g} ns, "
                             f"not less than the {period:g} ns period")
        windows[key] = (start, stop)
    return float(period), windows


def shown_unknowns(log_text):
    """X and Z bits in the output values that the log prints."""
    return sum(len(re.findall(r"[xz]", bits, re.IGNORECASE)) for bits in OUTPUT_BITS.findall(log_text))


def reset_unknowns(log_text):
    """Unknown output bits found by the reset test."""
    samples, unknown = result_fields(RESET_RESULT, log_text, ("samples", "unknown_bits"), "reset test")
    if samples == 0:
        raise BenchError("reset test: no output was sampled")

    # The count must agree with the outputs printed above it, so a log that shows an X
    # cannot pass on a result line that says 0.
    shown = shown_unknowns(log_text)
    if shown != unknown:
        raise BenchError(f"reset test: the log shows {shown} unknown output bits "
                         f"but its result line counts {unknown}")
    return unknown


def require_tools(what):
    missing = [tool for tool in ("iverilog", "vvp") if shutil.which(tool) is None]
    if missing:
        raise BenchError(f"{what}: not installed: " + ", ".join(missing))


def fresh(folder):
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    return folder


def run_cocotb(build, folder, testcase, pattern, what, extra_env=None):
    try:
        from cocotb_tools.check_results import get_results
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise BenchError(f"{what}: cocotb is not installed ({error})") from error
    require_tools(what)
    extra_env = dict(extra_env or {})

    work = fresh(build / folder)
    build_log, test_log, results = work / "build.log", work / "test.log", work / "results.xml"

    # cocotb hands this process's path to the simulator's Python
    for path in (ROOT, TESTBENCHES):
        if str(path) not in sys.path:
            sys.path.insert(0, str(path))

    runner = get_runner("icarus")
    try:
        runner.build(sources=[RTL], hdl_toplevel=TOPLEVEL, build_dir=work, always=True,
                     timescale=("1ns", "1ps"), log_file=build_log)
    except (Exception, SystemExit) as error:
        raise BenchError(f"{what}: build failed ({error}), see {build_log}") from error
    try:
        runner.test(test_module="engine_tb", testcase=testcase, hdl_toplevel=TOPLEVEL, build_dir=work,
                    test_dir=work, results_xml=str(results), log_file=test_log, seed=1, extra_env=extra_env)
    except (Exception, SystemExit) as error:
        raise BenchError(f"{what}: simulation failed ({error}), see {test_log}") from error

    try:
        tests, failed_tests = get_results(results)
    except Exception as error:
        raise BenchError(f"{what}: no cocotb results ({error})") from error
    return engine_failures(test_log.read_text(errors="replace"), tests, failed_tests, pattern, what)


def run_engine_bench(build):
    return run_cocotb(build, "engine", "closed_loop", ENGINE_RESULT, "engine bench")


def run_timed_bench(build, windows=STAGE_WINDOWS):
    read_windows(windows)
    return run_cocotb(build, "timed", "stage_timing", TIMED_RESULT, "timed bench",
                      {WINDOWS_VARIABLE: str(Path(windows).resolve())})


def run_reset_test(build):
    require_tools("reset test")
    work = fresh(build / "reset")
    program = work / "reset.vvp"

    compiled = subprocess.run(["iverilog", "-g2012", "-s", "reset_tb", "-o", str(program),
                               str(RTL), str(TESTBENCHES / "reset_tb.sv")],
                              capture_output=True, text=True)
    (work / "build.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"reset test: iverilog failed, see {work / 'build.log'}")

    ran = subprocess.run(["vvp", "-n", str(program)], cwd=work, capture_output=True, text=True)
    (work / "test.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise BenchError(f"reset test: vvp exited with {ran.returncode}, see {work / 'test.log'}")
    return reset_unknowns(ran.stdout)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "calibration",
                        help="folder for the simulators' files and logs")
    parser.add_argument("--windows", type=Path, default=STAGE_WINDOWS,
                        help="the stage's output windows for the timed bench (JSON)")
    args = parser.parse_args(argv)
    build = args.build.resolve()

    figures, errors = {}, []
    runs = (("failures", run_engine_bench),
            ("timed_failures", lambda folder: run_timed_bench(folder, args.windows)),
            ("unknown_outputs", run_reset_test))
    for name, run in runs:
        try:
            figures[name] = run(build)
        except BenchError as error:
            errors.append(str(error))

    for name, value in figures.items():
        print(f"{name} = {value}")
    for error in errors:
        print(f"calibration bench: {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
