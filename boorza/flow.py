"""OpenROAD flow of the calibration engine, and its figures from the routed result."""

import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
PLATFORM = "ihp-sg13g2"
DESIGN = "calibration_engine"

CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
TIMING_SCRIPT = ROOT / "flow" / "timing.tcl"
WORK = ROOT / "build" / "flow"

# the platform's SLOW_LIB_FILES and FAST_LIB_FILES
CORNER_LIBS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

# detailed routing DRC and antenna nets, then the final report's electrical checks
ROUTE_COUNTS = (
    "detailedroute__route__drc_errors",
    "detailedroute__antenna__violating__nets",
)
FINAL_COUNTS = (
    "finish__timing__drv__max_slew",
    "finish__timing__drv__max_cap",
    "finish__timing__drv__max_fanout",
)
CORE_AREA = "finish__design__core__area"


class FlowError(Exception):
    pass


def stage_dirs(work):
    tail = Path(PLATFORM) / DESIGN / "base"
    return {name: work / name / tail for name in ("logs", "reports", "results")}


# flow reports

def read_metrics(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as problem:
        raise FlowError(f"cannot parse {path}: {problem}") from None
    if not isinstance(metrics, dict):
        raise FlowError(f"{path} holds no metrics")
    return metrics


def count(metrics, key):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"no count {key} in the flow's metrics")
    if value < 0 or value != int(value):
        raise FlowError(f"{key} = {value} is no count")
    return int(value)


def violations(route, final):
    return sum(count(route, key) for key in ROUTE_COUNTS) + sum(count(final, key) for key in FINAL_COUNTS)


def core_area(final):
    value = final.get(CORE_AREA)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise FlowError(f"no core area {CORE_AREA} in the flow's metrics")
    return float(value)


# timing reports

SLACK_LINE = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.MULTILINE)


def slacks(text, source="timing report"):
    # check_setup heads the report and must be clean
    warning = re.search(r"^Warning: (.*)$", text, re.MULTILINE)
    if warning:
        raise FlowError(f"{source}: {warning.group(1)}")
    found = {}
    for side, value in SLACK_LINE.findall(text):
        if side in found:
            raise FlowError(f"{source} gives the worst {side} slack twice")
        try:
            number = float(value)
        except ValueError:
            raise FlowError(f"{source}: cannot read worst {side} slack '{value}'") from None
        # OpenSTA prints a huge slack where no path is timed
        if not math.isfinite(number) or abs(number) > 1e6:
            raise FlowError(f"{source}: worst {side} slack {value} is no timed path")
        found[side] = number
    missing = {"max", "min"} - found.keys()
    if missing:
        raise FlowError(f"{source} has no worst {' or '.join(sorted(missing))} slack")
    return found["max"], found["min"]


def worst(per_corner):
    if set(per_corner) != set(CORNER_LIBS):
        raise FlowError(f"timed corners {sorted(per_corner)}, expected {sorted(CORNER_LIBS)}")
    setup = min(values[0] for values in per_corner.values())
    hold = min(values[1] for values in per_corner.values())
    return setup, hold


def figures(dirs, timing_reports):
    route = read_metrics(dirs["logs"] / "5_2_route.json")
    final = read_metrics(dirs["logs"] / "6_report.json")
    per_corner = {}
    for corner, path in timing_reports.items():
        path = Path(path)
        if not path.is_file():
            raise FlowError(f"missing timing report {path}")
        per_corner[corner] = slacks(path.read_text(), path.name)
    setup, hold = worst(per_corner)
    return [
        ("violations", str(violations(route, final))),
        ("setup_slack_ns", f"{setup:.4f}"),
        ("hold_slack_ns", f"{hold:.4f}"),
        ("area_um2", f"{core_area(final):.1f}"),
    ]


# runs

def run(command, log, environment=None):
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=environment, cwd=ROOT)
    if result.returncode != 0:
        tail = Path(log).read_text().splitlines()[-15:]
        raise FlowError(f"{command[0]} failed ({result.returncode}), see {log}:\n" + "\n".join(tail))


def run_flow(work):
    for tool in ("make", "openroad", "yosys", "klayout"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on the path")
    if not (FLOW_HOME / "Makefile").is_file():
        raise FlowError(f"no OpenROAD-flow-scripts at {FLOW_HOME}")

    # A run always starts afresh, so no figure can come from an older one.
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    environment = dict(os.environ, FLOW_HOME=str(FLOW_HOME), PDK_ROOT=PDK_ROOT)
    run(["make", "-C", str(FLOW_HOME), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}"],
        work / "make.log", environment)

    results = stage_dirs(work)["results"]
    for name in ("6_final.odb", "6_final.spef", "6_final.gds"):
        if not (results / name).is_file():
            raise FlowError(f"the flow left no {name}")


def time_corners(work):
    results = stage_dirs(work)["results"]
    reports = {}
    for corner, library in CORNER_LIBS.items():
        library = FLOW_HOME / "platforms" / PLATFORM / "lib" / library
        if not library.is_file():
            raise FlowError(f"missing Liberty {library}")
        report = work / f"timing_{corner}.rpt"
        environment = dict(
            os.environ,
            ENGINE_ODB=str(results / "6_final.odb"),
            ENGINE_SPEF=str(results / "6_final.spef"),
            ENGINE_LIB=str(library),
            ENGINE_SDC=str(SDC),
            ENGINE_REPORT=str(report),
        )
        run(["openroad", "-exit", "-no_init", "-threads", "2", str(TIMING_SCRIPT)],
            work / f"timing_{corner}.log", environment)
        reports[corner] = report
    return reports


def main():
    run_flow(WORK)
    reports = time_corners(WORK)
    for name, value in figures(stage_dirs(WORK), reports):
        print(f"{name} = {value}")
    print("area_um2 is the core area, and each slack the worst of the slow and fast corners with a 5% derate", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FlowError as problem:
        print(f"flow failed: {problem}", file=sys.stderr)
        sys.exit(1)
