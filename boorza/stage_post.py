"""Figures of the whole-stage run in $SIGNOFF_DIR (or the folder given), printed as `name = value`."""

import csv
import os
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

from . import BoorzaError, output_timing
from .conversions import (FLAGS, STAGE_VECTORS, STARTUP, MeasurementError, find_conversions,
                          mean_power, pin_reference, read_flags, sampling_instants, supply_levels)
from .raw import read_raw, require
from .model import StageModel, StageParameters
from .model_bench import measure_transfer
from .residue import analyse, code_offsets, largest, largest_magnitude, smallest
from .trim import BenchError

MIN_CONVERSIONS = 150
FLAG_MARGIN = 10e-3
OFFSET_FIGURES = {-1: "offset_dm1_mv", 0: "offset_d0_mv", 1: "offset_dp1_mv"}
FIGURES = ("faulty_conversions", "flag_errors", "inl_mv", "gain", "power_mw", "mean_error_mv",
           "residue_peak_mv", "fine_min_ns", "code_latest_ns", "e2_latest_ns", "e2_margin_ns", *OFFSET_FIGURES.values(),
           "vref_pins_mv", "conversions")
MODEL_FIGURES = ("model_inl_mv", "model_error_mv")
CSV_COLUMNS = ("sample_ns", "vin", "code", "both_high", "vres", "error_mv", "crossing", "fine_ns",
               "code_ns", "e2_ns", *FLAGS, "faulty", "reason")


def load(path, timing=False):
    """The stage vectors and flags, CLK and PHI1 for the output timing, and CODEB where the run saved it."""
    path = Path(path)
    vectors = read_raw(path, "transient")
    picked = require(vectors, STAGE_VECTORS + FLAGS + (("clk", "phi1") if timing else ()), path)
    if "codeb" in vectors or "v(codeb)" in vectors:
        picked.update(require(vectors, ("codeb",), path))
    return picked


def timing_figures(conversions):
    """Shortest fine phase, latest E2 fall and least time from E2 falling to PHI2 falling.

    All three are taken over the conversions that found their crossing.
    """
    notes = []
    found = conversions.crossing
    if not np.any(found):
        return None, None, None, ["fine_min_ns, e2_latest_ns, e2_margin_ns: "
                                  "no conversion found its crossing"]
    e2_latest = largest(conversions.e2_ns[found])
    e2_margin = smallest(conversions.e2_margin_ns[found])
    no_coarse = found & np.isnan(conversions.fine_ns)
    if np.any(no_coarse):
        notes.append(f"fine_min_ns: {np.count_nonzero(no_coarse)} conversions with a crossing "
                     "have no coarse crossing (EC fall)")
        return None, e2_latest, e2_margin, notes
    return smallest(conversions.fine_ns[found]), e2_latest, e2_margin, notes


def code_latest(conversions):
    """Latest arrival of the code (CODEB falling) after PHI2 rises, and notes.

    A run that did not save CODEB, or a conversion whose CODEB did not fall within PHI2, leaves
    the figure out.
    """
    if conversions.code_ns is None:
        return None, ["code_latest_ns: the run saved no codeb vector"]
    missing = np.isnan(conversions.code_ns)
    if np.any(missing):
        return None, [f"code_latest_ns: CODEB did not fall within PHI2 in "
                      f"{np.count_nonzero(missing)} of {len(missing)} conversions"]
    return largest(conversions.code_ns), []


def flag_thresholds(vref):
    """Threshold of each range flag on the held residue, and whether the flag is set above it.

    vref is the reference at the stage's pins, which the next stage's detector shares.
    """
    return {"rh": (vref / 4, True), "rl": (-vref / 4, False),
            "fh": (vref / 2, True), "fl": (-vref / 2, False)}


def wrong_flags(vres, flags, vref):
    """Conversions with a flag that the held residue contradicts by more than FLAG_MARGIN.

    Within FLAG_MARGIN of a threshold either reading is right.
    """
    wrong = np.zeros(len(vres), dtype=bool)
    for name, (threshold, above) in flag_thresholds(vref).items():
        beyond = vres - threshold if above else threshold - vres
        flag = flags[name] == 1
        wrong |= (flag & (beyond < -FLAG_MARGIN)) | (~flag & (beyond > FLAG_MARGIN))
    return wrong


def flag_errors(conversions, flags, vref):
    """Number of conversions with a wrong range flag, or None and a note where a flag was not read."""
    unread = np.any([np.isnan(flags[name]) for name in FLAGS], axis=0)
    if np.any(unread):
        return None, [f"flag_errors: no range flag reading for {np.count_nonzero(unread)} of "
                      f"{len(unread)} conversions, because PHI2 does not rise again before the run ends"]
    return int(np.count_nonzero(wrong_flags(conversions.vres, flags, vref))), []


def measure(vectors, vdd, nominal_vref, startup=STARTUP, min_conversions=None):
    """Figures by name (None where one cannot be measured), notes on those, and the table.

    Every residue figure is taken against the reference at the stage's pins, which is returned
    too. The nominal only bounds it.
    """
    min_conversions = MIN_CONVERSIONS if min_conversions is None else min_conversions
    conversions = find_conversions(vectors, vdd, startup)
    if len(conversions) < min_conversions:
        raise MeasurementError(f"only {len(conversions)} conversions after start-up, "
                               f"at least {min_conversions} needed")
    vref = pin_reference(vectors, conversions, nominal_vref)
    report = analyse(conversions, vref)

    samples = sampling_instants(vectors, vdd)
    samples = samples[samples >= startup]
    if len(samples) < 2:
        raise MeasurementError("no whole conversion period after start-up")
    power_mw = mean_power(vectors["time"], vectors["psup"], samples[0], samples[-1]) * 1e3
    if not power_mw > 0:
        raise MeasurementError(f"mean psup is {power_mw:.4g} mW, not positive (sign of psup?)")

    fine_min, e2_latest, e2_margin, notes = timing_figures(conversions)
    code_last, code_notes = code_latest(conversions)
    notes = [f"gain, inl_mv, mean_error_mv: {problem}" for problem in report.problems] + notes
    flags = read_flags(vectors, conversions, vdd)
    wrong, flag_notes = flag_errors(conversions, flags, vref)
    notes += flag_notes + code_notes
    fitted = np.any(report.fitted) and not report.problems
    figures = {
        "faulty_conversions": int(np.count_nonzero(report.faulty)),
        "flag_errors": wrong,
        "inl_mv": report.inl_mv,
        "gain": report.gain,
        "power_mw": power_mw,
        "mean_error_mv": float(np.mean(report.error[report.fitted])) * 1e3 if fitted else None,
        "residue_peak_mv": largest_magnitude(conversions.vres) * 1e3,
        "fine_min_ns": fine_min,
        "code_latest_ns": code_last,
        "e2_latest_ns": e2_latest,
        "e2_margin_ns": e2_margin,
        "vref_pins_mv": vref * 1e3,
        "conversions": len(conversions),
    }
    offsets = code_offsets(conversions, report, vref)
    for d, name in OFFSET_FIGURES.items():
        figures[name] = offsets[d] * 1e3 if d in offsets else None
        if d not in offsets:
            notes.append(f"{name}: no fitted conversion with code {d:+d}")
    return figures, notes, conversions, report, flags, vref


def model_error(conversions, report, vref, parameters):
    """Residue nonlinearity of the stage model on the same inputs and codes, and its difference.

    The model's held residues replace the transistors' in the same conversions, so both fits see
    the same inputs, codes and sub-ranges. The model runs at this run's pin reference vref,
    because its offsets and gain were measured against the pin reference of its own bench.
    """
    if report.inl_mv is None:
        raise MeasurementError("model_error_mv: the transistors' residue nonlinearity was not measured")
    model = StageModel(replace(parameters, vref_mv=vref * 1e3))
    held = model.residue(conversions.vin * 1e3, conversions.code) / 1e3
    modelled = analyse(replace(conversions, vres=held), vref)
    if modelled.inl_mv is None or modelled.problems:
        raise MeasurementError("model_error_mv: the model's residues could not be fitted: "
                               + "; ".join(modelled.problems))
    return modelled.inl_mv, abs(modelled.inl_mv - report.inl_mv)


def model_parameters(folder, vdd, nominal_vref):
    """The model's transfer from its own block bench, run now at this corner in a subfolder.

    The parameters hold the reference at that bench's pins, which its offsets are relative to.
    """
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasurementError("model_error_mv: missing environment " + ", ".join(missing))
    work = Path(folder) / "model"
    work.mkdir(exist_ok=True)
    gain, offsets, overshoot, _, vref = measure_transfer(work, Path(os.environ["SIGNOFF_HEADER"]),
                                                         Path(os.environ["SIGNOFF_NETLIST"]), vdd,
                                                         nominal_vref)
    return StageParameters(vref_mv=vref * 1e3, gain=gain, offset_mv=offsets, overshoot_mv=overshoot)


def write_table(path, conversions, report, flags):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(CSV_COLUMNS)
        for i in range(len(conversions)):
            writer.writerow([
                f"{conversions.sample_time[i] * 1e9:.4f}",
                f"{conversions.vin[i]:.7g}",
                int(conversions.code[i]),
                int(conversions.both_high[i]),
                f"{conversions.vres[i]:.7g}",
                f"{report.error[i] * 1e3:.5g}",
                int(conversions.crossing[i]),
                f"{conversions.fine_ns[i]:.5g}",
                f"{conversions.code_ns[i]:.5g}" if conversions.code_ns is not None else "",
                f"{conversions.e2_ns[i]:.5g}",
                *(f"{flags[name][i]:g}" for name in FLAGS),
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
    """--startup-ns, --conversions (the least count), --model and --output-timing, then the run folder."""
    options = {"--startup-ns": STARTUP * 1e9, "--conversions": MIN_CONVERSIONS}
    rest = []
    while argv:
        word = argv.pop(0)
        if word in ("--model", "--output-timing"):
            options[word] = True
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
    return (options["--startup-ns"] * 1e-9, int(count), options.get("--model", False),
            options.get("--output-timing", False), rest)


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    try:
        startup, min_conversions, with_model, with_timing, argv = _arguments(argv)
    except MeasurementError as error:
        return _fail(str(error))
    folder = os.environ.get("SIGNOFF_DIR") or (argv[0] if argv else None)
    if not folder:
        return _fail("no run folder, set SIGNOFF_DIR or give the folder as the argument")
    raw_path = Path(folder) / "stage.raw"
    try:
        vdd, nominal_vref = supply_levels()
        vectors = load(raw_path, with_timing)
        try:
            figures, notes, conversions, report, flags, vref = measure(vectors, vdd, nominal_vref,
                                                                      startup, min_conversions)
        except MeasurementError as error:
            raise MeasurementError(f"{raw_path}: {error}") from None
        write_table(raw_path.with_name("conversions.csv"), conversions, report, flags)
        if with_timing:
            try:
                figures.update(output_timing.measure(vectors, vdd, startup))
            except MeasurementError as error:
                notes.append(f"{', '.join(output_timing.FIGURES)}: {error}")
        if with_model:
            # a model that cannot be built leaves its figure out, and the other figures stand
            try:
                parameters = model_parameters(folder, vdd, nominal_vref)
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
    for name in FIGURES + MODEL_FIGURES + output_timing.FIGURES:
        if figures.get(name) is not None:
            print(f"{name} = {format_figure(figures[name])}")
    for note in notes:
        print(f"stage_post: not measured, {note}".replace(" = ", " is "), file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
