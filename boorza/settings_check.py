"""Held residues of one stage run against a run of the same deck with tighter solver settings."""

import csv
import sys
from pathlib import Path

import numpy as np

from . import BoorzaError

COLUMNS = ("sample_ns", "code", "vres")


class SettingsCheckError(BoorzaError):
    """The two conversion tables cannot be compared."""


def read_table(path):
    """Sample time (ns), code and held residue (V) of each conversion in a stage_post table."""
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
    if not np.all(np.isfinite(table["vres"])):
        raise SettingsCheckError(f"{path}: a held residue is not finite")
    return table


def compare(project, tight):
    """Largest change of the held residue in volts, and the sample time (ns) where it is."""
    if len(project["vres"]) != len(tight["vres"]):
        raise SettingsCheckError(f"{len(project['vres'])} conversions against {len(tight['vres'])}")
    if np.any(np.abs(project["sample_ns"] - tight["sample_ns"]) > 0.05):
        raise SettingsCheckError("the sampling instants of the two runs differ by more than 50 ps")
    if np.any(project["code"] != tight["code"]):
        raise SettingsCheckError("the two runs decide different codes")
    change = np.abs(project["vres"] - tight["vres"])
    worst = int(np.argmax(change))
    return float(change[worst]), float(project["sample_ns"][worst])


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    if len(argv) != 2:
        print("settings_check: error: give the project run's and the tight run's conversions.csv",
              file=sys.stderr)
        return 1
    try:
        change, at_ns = compare(read_table(argv[0]), read_table(argv[1]))
    except SettingsCheckError as error:
        print(f"settings_check: error: {error}".replace(" = ", " is "), file=sys.stderr)
        return 1
    print(f"residue_change_mv = {change * 1e3:.5g}")
    print(f"largest_change_at_ns = {at_ns:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
