"""Figures of the whole-stage run in $SIGNOFF_DIR (or the folder given), printed as `name = value`."""

import csv
import os
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

from . import BoorzaError
from .conversions import (STAGE_VECTORS, STARTUP, MeasurementError, find_conversions,
                          mean_power, sampling_instants, supply_levels)
from .raw import read_raw, require
from .model import StageModel, StageParameters
from .model_bench import measure_transfer
from .residue import analyse, code_offsets, largest, largest_magnitude, smallest
from .trim import BenchError

MIN_CONVERSIONS = 150
OFFSET_FIGURES = {-1: "offset_dm1_mv", 0: "offset_d0_mv", 1: "offset_dp1_mv"}
FIGURES = ("faulty_conversions", "inl_mv", "gain", "power_mw", "mean_error_mv",
           "residue_peak_mv", "fine_min_ns", "e2_latest_ns", *OFFSET_FIGURES.values(), "conversions")
MODEL_FIGURES = ("model_inl_mv", "model_error_mv")
CSV_COLUMNS = ("sample_ns", "vin", "code", "vres", "error_mv", "crossing", "fine_ns", "e2_ns",
               "faulty", "reason")


def load(path):
    path = Path(path)
    return require(read_raw(path, "transient"), STAGE_VECTORS, path)


def timing_figures(conversions):
    """Shortest fine phase and latest E2 fall over the conversions that found their crossing."""
    notes = []
    found = conversions.crossing
    if not np.any(found):
        return None, None, ["fine_min_ns, e2_latest_ns: no conversion found its crossing"]
    e2_latest = largest(conversions.e2_ns[found])
    no_coarse = found & np.isnan(conversions.fine_ns)
    if np.any(no_coarse):
        notes.append(f"fine_min_ns: {np.count_nonzero(no_coarse)} conversions with a crossing "
                     "have no coarse crossing (EC fall)")
        return None, e2_latest, notes
    return smallest(conversions.fine_ns[found]), e2_latest, notes


def measure(vectors, vdd, vref, startup=STARTUP, min_conversions=None):
    """Figures by name (None where one cannot be measured), notes on those, and the table."""
    min_conversions = MIN_CONVERSIONS if min_conversions is None else min_conversions
    conversions = find_conversions(vectors, vdd, startup)
    if len(conversions) < min_conversions:
        raise MeasurementError(f"only {len(conversions)} conversions after start-up, "
                               f"at least {min_conversions} needed")
    report = analyse(conversions, vref)

    samples = sampling_instants(vectors, vdd)
    samples = samples[samples >= startup]
    if len(samples) < 2:
        raise MeasurementError("no whole conversion period after start-up")
    power_mw = mean_power(vectors["time"], vectors["psup"], samples[0], samples[-1]) * 1e3
    if not power_mw > 0:
        raise MeasurementError(f"mean psup is {power_mw:.4g} mW, not positive (sign of psup?)")

    fine_min, e2_latest, notes = timing_figures(conversions)
    notes = [f"gain, inl_mv, mean_error_mv: {problem}" for problem in report.problems] + notes
    fitted = np.any(report.fitted) and not report.problems
    figures = {
        "faulty_conversions": int(np.count_nonzero(report.faulty)),
        "inl_mv": report.inl_mv,
        "gain": report.gain,
        "power_mw": power_mw,
        "mean_error_mv": float(np.mean(report.error[report.fitted])) * 1e3 if fitted else None,
        "residue_peak_mv": largest_magnitude(conversions.vres) * 1e3,
        "fine_min_ns": fine_min,
        "e2_latest_ns": e2_latest,
        "conversions": len(conversions),
    }
    offsets = code_offsets(conversions, report, vref)
    for d, name in OFFSET_FIGURES.items():
        figures[name] = offsets[d] * 1e3 if d in offsets else None
        if d not in offsets:
            notes.append(f"{name}: no fitted conversion with code {d:+d}")
    return figures, notes, conversions, report


def model_error(conversions, report, vref, parameters):
    """Residue nonlinearity of the stage model on the same inputs and codes, and its difference.

    The model's held residues replace the transistors' in the same conversions, so both fits see
    the same inputs, codes and sub-ranges.
    """
    if report.inl_mv is None:
        raise MeasurementError("model_error_mv: the transistors' residue nonlinearity was not measured")
    held = StageModel(parameters).residue(conversions.vin * 1e3, conversions.code) / 1e3
    modelled = analyse(replace(conversions, vres=held), vref)
    if modelled.inl_mv is None or modelled.problems:
        raise MeasurementError("model_error_mv: the model's residues could not be fitted: "
                               + "; ".join(modelled.problems))
    return modelled.inl_mv, abs(modelled.inl_mv - report.inl_mv)


def model_parameters(folder, vdd, vref):
    """The model's transfer from its own block bench, run now at this corner in a subfolder."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasurementError("model_error_mv: missing environment " + ", ".join(missing))
    work = Path(folder) / "model"
    work.mkdir(exist_ok=True)
    gain, offsets, overshoot, _ = measure_transfer(work, Path(os.environ["SIGNOFF_HEADER"]),
                                                   Path(os.environ["SIGNOFF_NETLIST"]), vdd, vref)
    return StageParameters(vref_mv=vref * 1e3, gain=gain, offset_mv=offsets, overshoot_mv=overshoot)


def write_table(path, conversions, report):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(CSV_COLUMNS)
        for i in range(len(conversions)):
            writer.writerow([
                f"{conversions.sample_time[i] * 1e9:.4f}",
                f"{conversions.vin[i]:.7g}",
                int(conversions.code[i]),
                f"{conversions.vres[i]:.7g}",
                f"{report.error[i] * 1e3:.5g}",
                int(conversions.crossing[i]),
                f"{conversions.fine_ns[i]:.5g}",
                f"{conversions.e2_ns[i]:.5g}",
                int(report.faulty[i]),
                report.reasons[i],
            ])


def format_figure(value):
    return str(value) if isinstance(value, int) else f"{value:.6g}"


def _fail(message):
    # Nothing but figures may read as 'name = number'.
    print(f"stage_post: error: {message}".replace(" = ", " is "), file=sys.stderr)
    return 1


def _arguments(argv):
    """--startup-ns, --conversions (the least count) and --model, then the run folder if given."""
    options = {"--startup-ns": STARTUP * 1e9, "--conversions": MIN_CONVERSIONS}
    rest = []
    while argv:
        word = argv.pop(0)
        if word == "--model":
            options["--model"] = True
            continue
        if word not in options:
            rest.append(word)
            continue
        try:
            options[word] = float(argv.pop(0))
        except (IndexError, ValueError):
            raise MeasurementError(f"{word} takes a number") from None
    count = options["--conversions"]
    if count != int(count) or count < 1:
        raise MeasurementError("--conversions takes a whole number of at least 1")
    return options["--startup-ns"] * 1e-9, int(count), options.get("--model", False), rest


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    try:
        startup, min_conversions, with_model, argv = _arguments(argv)
    except MeasurementError as error:
        return _fail(str(error))
    folder = os.environ.get("SIGNOFF_DIR") or (argv[0] if argv else None)
    if not folder:
        return _fail("no run folder, set SIGNOFF_DIR or give the folder as the argument")
    raw_path = Path(folder) / "stage.raw"
    try:
        vdd, vref = supply_levels()
        vectors = load(raw_path)
        try:
            figures, notes, conversions, report = measure(vectors, vdd, vref, startup,
                                                         min_conversions)
        except MeasurementError as error:
            raise MeasurementError(f"{raw_path}: {error}") from None
        write_table(raw_path.with_name("conversions.csv"), conversions, report)
        if with_model:
            # a model that cannot be built leaves its figure out, and the other figures stand
            try:
                parameters = model_parameters(folder, vdd, vref)
                figures["model_inl_mv"], figures["model_error_mv"] = model_error(
                    conversions, report, vref, parameters)
            except (BoorzaError, BenchError) as error:
                notes.append(f"model_inl_mv, model_error_mv: {error}")
    except BoorzaError as error:
        return _fail(str(error))
    except OSError as error:
        return _fail(f"{error.filename}: {error.strerror}")

    # A figure that cannot be measured is left out, so the sign-off fails its row as not
    # measured. The run itself still counts, so faulty_conversions of a stage that never
    # crosses is judged rather than lost with the others.
    for name in FIGURES + MODEL_FIGURES:
        if figures.get(name) is not None:
            print(f"{name} = {format_figure(figures[name])}")
    for note in notes:
        print(f"stage_post: not measured, {note}".replace(" = ", " is "), file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
