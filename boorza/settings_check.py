"""Figures of one stage run against a run of the same deck with tighter solver settings."""

import csv
import sys
from pathlib import Path

import numpy as np

from . import BoorzaError
from .conversions import Conversions
from .residue import analyse

COLUMNS = ("sample_ns", "vin", "code", "both_high", "vres", "crossing")
INL_LIMIT_MV = 0.05
GAIN_LIMIT = 0.0003
# VREF enters only the reconstruction error and the range check, never the fit
FIT_VREF = 0.4


class SettingsCheckError(BoorzaError):
    """The two conversion tables cannot be compared."""


def read_table(path):
    """The columns of COLUMNS of a stage_post table, as numbers."""
    path = Path(path)
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise SettingsCheckError(f"{path}: {error.strerror}") from None
    if not rows:
        raise SettingsCheckError(f"{path}: no conversions")
    missing = [name for name in COLUMNS if name not in rows[0]]
    if missing:
        raise SettingsCheckError(f"{path}: missing column {', '.join(missing)}")
    try:
        table = {name: np.array([float(row[name]) for row in rows]) for name in COLUMNS}
    except (TypeError, ValueError):
        raise SettingsCheckError(f"{path}: a value is not a number") from None
    if not all(np.all(np.isfinite(table[name])) for name in COLUMNS):
        raise SettingsCheckError(f"{path}: a value is not finite")
    return table


def residue_figures(table):
    """inl_mv and gain of one table, fitted exactly as the stage run's own figures are."""
    count = len(table["vres"])
    unused = np.full(count, np.nan)
    conversions = Conversions(
        sample_time=table["sample_ns"] * 1e-9,
        vin=table["vin"],
        code=table["code"].astype(int),
        both_high=table["both_high"] != 0,
        vres=table["vres"],
        crossing=table["crossing"] != 0,
        fine_ns=unused,
        e2_ns=unused,
        e2_margin_ns=unused,
        phi2_fall=unused,
    )
    report = analyse(conversions, FIT_VREF)
    if report.inl_mv is None or report.problems:
        raise SettingsCheckError("the residue cannot be fitted: " + "; ".join(report.problems))
    return report.inl_mv, report.gain


def compare(project, tight):
    """Moves of the tight run's figures from the project run's, by name.

    residue_change_mv is the largest move of one held residue and largest_change_at_ns the
    project run's sample time where it is.
    """
    if len(project["vres"]) != len(tight["vres"]):
        raise SettingsCheckError(f"{len(project['vres'])} conversions against {len(tight['vres'])}")
    if np.any(np.abs(project["sample_ns"] - tight["sample_ns"]) > 0.05):
        raise SettingsCheckError("the sampling instants of the two runs differ by more than 50 ps")
    if np.any(project["code"] != tight["code"]):
        raise SettingsCheckError("the two runs decide different codes")
    change = np.abs(project["vres"] - tight["vres"])
    worst = int(np.argmax(change))
    project_inl, project_gain = residue_figures(project)
    tight_inl, tight_gain = residue_figures(tight)
    return {
        "inl_change_mv": abs(tight_inl - project_inl),
        "gain_change": abs(tight_gain - project_gain),
        "residue_change_mv": float(change[worst]) * 1e3,
        "largest_change_at_ns": float(project["sample_ns"][worst]),
    }


def beyond_limits(moves):
    """A sentence for each figure that the solver settings move by more than its limit."""
    found = []
    if not moves["inl_change_mv"] <= INL_LIMIT_MV:
        found.append(f"INL moves by {moves['inl_change_mv']:.4g} mV, more than {INL_LIMIT_MV} mV")
    if not moves["gain_change"] <= GAIN_LIMIT:
        found.append(f"the gain moves by {moves['gain_change']:.4g}, more than {GAIN_LIMIT}")
    return found


def _fail(message):
    print(f"settings_check: error: {message}".replace(" = ", " is "), file=sys.stderr)
    return 1


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    if len(argv) != 2:
        return _fail("give the project run's and the tight run's conversions.csv")
    try:
        moves = compare(read_table(argv[0]), read_table(argv[1]))
    except BoorzaError as error:
        return _fail(str(error))
    print(f"inl_change_mv = {moves['inl_change_mv']:.4g}")
    print(f"gain_change = {moves['gain_change']:.4g}")
    print(f"residue_change_mv = {moves['residue_change_mv']:.5g}")
    print(f"largest_change_at_ns = {moves['largest_change_at_ns']:.4f}")
    problems = beyond_limits(moves)
    for problem in problems:
        _fail(f"the project's solver settings are too loose: {problem}")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
