"""Calibration engine bench: the closed-loop cocotb testbench and the reset test, both in Icarus."""

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "calibration_engine.sv"
TESTBENCHES = ROOT / "tests" / "calibration"
TOPLEVEL = "calibration_engine"

ENGINE_RESULT = re.compile(r"engine bench result:(.*)$", re.MULTILINE)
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


def engine_failures(log_text, tests, failed_tests):
    """Failed checks of the closed-loop bench, from its log and the cocotb verdict."""
    checks, failures = result_fields(ENGINE_RESULT, log_text, ("checks", "failures"), "engine bench")
    if checks == 0:
        raise BenchError("engine bench: no check was made")
    if failures > checks:
        raise BenchError(f"engine bench: {failures} failures in {checks} checks")

    # The test fails on purpose when a check fails, so any other failure means it broke down.
    if tests != 1:
        raise BenchError(f"engine bench: cocotb ran {tests} tests instead of one")
    if bool(failed_tests) != bool(failures):
        raise BenchError(f"engine bench: cocotb reports {failed_tests} failed tests "
                         f"with {failures} failed checks")
    return failures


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


def run_engine_bench(build):
    try:
        from cocotb_tools.check_results import get_results
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise BenchError(f"engine bench: cocotb is not installed ({error})") from error
    require_tools("engine bench")

    work = fresh(build / "engine")
    build_log, test_log, results = work / "build.log", work / "test.log", work / "results.xml"

    # cocotb hands this process's path to the simulator's Python
    for folder in (ROOT, TESTBENCHES):
        if str(folder) not in sys.path:
            sys.path.insert(0, str(folder))

    runner = get_runner("icarus")
    try:
        runner.build(sources=[RTL], hdl_toplevel=TOPLEVEL, build_dir=work, always=True,
                     timescale=("1ns", "1ps"), log_file=build_log)
    except (Exception, SystemExit) as error:
        raise BenchError(f"engine bench: build failed ({error}), see {build_log}") from error
    try:
        runner.test(test_module="engine_tb", hdl_toplevel=TOPLEVEL, build_dir=work, test_dir=work,
                    results_xml=str(results), log_file=test_log, seed=1)
    except (Exception, SystemExit) as error:
        raise BenchError(f"engine bench: simulation failed ({error}), see {test_log}") from error

    try:
        tests, failed_tests = get_results(results)
    except Exception as error:
        raise BenchError(f"engine bench: no cocotb results ({error})") from error
    return engine_failures(test_log.read_text(errors="replace"), tests, failed_tests)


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
    args = parser.parse_args(argv)
    build = args.build.resolve()

    figures, errors = {}, []
    for name, run in (("failures", run_engine_bench), ("unknown_outputs", run_reset_test)):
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
