"""Model bench: the stage model's parameters from block runs at this corner, and its pipeline's SNDR."""

import json
import os
import re
import sys
import time
from dataclasses import asdict
from pathlib import Path

import numpy as np

from . import BoorzaError, tone
from .conversions import MeasurementError, find_conversions, pin_reference, supply_levels
from .model import StageModel, StageParameters
from .pipeline import plot, run as run_pipeline
from .raw import read_raw, require
from .residue import CODES, analyse
from .trim import (BenchError, deck_text, environment, header_parameters, measure_range, measure_sub_adc,
                   nominal_step, run)

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"

RESIDUE_DECK = "model_residue.sp"
RESIDUE_RAW = "model_residue.raw"
RESIDUE_VECTORS = ("time", "vin", "phi1e", "phi2", "e2", "ec", "dh", "dl", "vres", "vref")
RESIDUE_CONVERSIONS = 12
STARTUP = 60e-9
OVERSHOOT_ORDER = 3
FIT_PASSES = 3

NOISE_TERMS = ("sampling_uvrms", "next_stage_uvrms", "transfer_uvrms", "detector_uvrms", "ramp_uvrms",
               "input_uvrms")
TRIM_ENDS = (-8, 7)

# The range comparators' thresholds follow the residue common mode, and at ss_cold FH sits
# near 290 mV, so the search spans 8 to 392 mV in 3 mV steps.
RANGE_SPAN = 0.192
RANGE_STEPS = 7


# transfer
def fit_transfer(vin_mv, vres_mv, code, vref_mv, order=OVERSHOOT_ORDER):
    """Gain, offset of each code and overshoot polynomial (mV per V**k) of held residues.

    The offsets are relative to vref_mv, which must be the reference at the stage's pins. The
    overshoot's constant and linear terms cannot be told from the offsets and the gain,
    so the fit takes orders 2 to order, in the residue line that the model evaluates it on.
    """
    vin = np.asarray(vin_mv, dtype=float)
    vres = np.asarray(vres_mv, dtype=float)
    code = np.asarray(code, dtype=int)
    if not (vin.size == vres.size == code.size) or vin.size == 0:
        raise BenchError("transfer fit needs equal, non-empty input, residue and code lists")
    if not (np.all(np.isfinite(vin)) and np.all(np.isfinite(vres))):
        raise BenchError("transfer fit given NaN inputs or residues")
    for d in CODES:
        if np.count_nonzero(code == d) < 2:
            raise BenchError(f"transfer fit needs two conversions with code {d:+d}")
    unknowns = 1 + len(CODES) + order - 1
    if vin.size <= unknowns:
        raise BenchError(f"transfer fit needs more than {unknowns} conversions, got {vin.size}")

    gain = 2.0
    for _ in range(FIT_PASSES):
        line_v = (gain * vin - code * (gain - 1.0) * vref_mv) / 1e3
        columns = [vin] + [(code == d).astype(float) for d in CODES]
        columns += [line_v ** k for k in range(2, order + 1)]
        solution, _, rank, _ = np.linalg.lstsq(np.column_stack(columns), vres, rcond=None)
        if rank < len(columns):
            raise BenchError("transfer fit is singular")
        gain = float(solution[0])
    intercepts = solution[1:1 + len(CODES)]
    offsets = tuple(float(k + d * (gain - 1.0) * vref_mv) for k, d in zip(intercepts, CODES))
    overshoot = (0.0, 0.0) + tuple(float(a) for a in solution[1 + len(CODES):])

    parameters = StageParameters(vref_mv=vref_mv, gain=gain, offset_mv=offsets, overshoot_mv=overshoot)
    predicted = StageModel(parameters).residue(vin, code)
    worst = float(np.max(np.abs(vres - predicted)))
    return gain, offsets, overshoot, worst


def measure_transfer(work, header, netlist, vdd, nominal_vref):
    """Transfer fit of the residue deck, and the reference at the stage's pins that it is relative to."""
    run(work, RESIDUE_DECK, deck_text(BENCHES / RESIDUE_DECK, header, netlist))
    path = work / RESIDUE_RAW
    vectors = require(read_raw(path, "transient"), RESIDUE_VECTORS, path)
    conversions = find_conversions(vectors, vdd, STARTUP)
    if len(conversions) != RESIDUE_CONVERSIONS:
        raise BenchError(f"{path}: {len(conversions)} conversions after start-up, "
                         f"{RESIDUE_CONVERSIONS} expected")
    try:
        vref = pin_reference(vectors, conversions, nominal_vref)
    except MeasurementError as error:
        raise BenchError(f"{path}: {error}") from None
    report = analyse(conversions, vref)
    if report.problems:
        raise BenchError(f"{path}: " + "; ".join(report.problems))
    if np.any(report.faulty):
        reasons = [f"{conversions.vin[i] * 1e3:.0f} mV: {report.reasons[i]}"
                   for i in np.flatnonzero(report.faulty)]
        raise BenchError(f"{path}: faulty conversions, which the model does not cover: "
                         + "; ".join(reasons))
    fit = fit_transfer(conversions.vin * 1e3, conversions.vres * 1e3, conversions.code, vref * 1e3)
    return (*fit, vref)


# comparators
def measure_comparators(work, header, netlist):
    """Both thresholds at code 0 and each comparator's trim step, from codes -8 and +7 (mV)."""
    centre = measure_sub_adc(work, header, netlist, [("high", 0, 100.0), ("low", 0, -100.0)],
                             "model_sub_adc_code0.sp", 80.0, 9)
    wanted = [(side, code, centre[(side, 0)] + nominal_step(side) * code)
              for side in ("high", "low") for code in TRIM_ENDS]
    ends = measure_sub_adc(work, header, netlist, wanted, "model_sub_adc_ends.sp", 40.0, 8)
    span = TRIM_ENDS[1] - TRIM_ENDS[0]
    step_high = (ends[("high", TRIM_ENDS[1])] - ends[("high", TRIM_ENDS[0])]) / span
    step_low = (ends[("low", TRIM_ENDS[0])] - ends[("low", TRIM_ENDS[1])]) / span
    check_steps(step_high, step_low)
    return centre[("high", 0)], centre[("low", 0)], step_high, step_low


def check_steps(step_high, step_low):
    # a positive code must raise the upper threshold and lower the lower one
    for side, value in (("upper", step_high), ("lower", step_low)):
        if not value > 0:
            raise BenchError(f"the {side} comparator's trim step is {value:.3g} mV, "
                             "a positive code must move its threshold outward")


# noise
def parse_noise(output, name="noise.sp"):
    found = {}
    for match in re.finditer(r"^\s*(\w+)\s*=\s*(\S+)\s*$", output, re.M):
        found.setdefault(match.group(1), []).append(match.group(2))
    values = {}
    for key in NOISE_TERMS:
        if len(found.get(key, [])) != 1:
            raise BenchError(f"{name} printed {len(found.get(key, []))} values of {key}, one expected")
        try:
            value = float(found[key][0])
        except ValueError:
            raise BenchError(f"garbled {key} = {found[key][0]} from {name}") from None
        if not (np.isfinite(value) and value > 0):
            raise BenchError(f"{key} from {name} is {found[key][0]}, not a positive noise")
        values[key] = value
    return values


def measure_noise(work, header, netlist):
    output = run(work, "noise.sp", deck_text(BENCHES / "noise.sp", header, netlist))
    return parse_noise(output)


# sampler
def tracking_sign(samples, error):
    """Sign of the input-referred tracking error's part in vin**2 dv/dt, beyond delay and gain."""
    source, slope = samples.source, samples.slope
    basis = np.column_stack([np.ones_like(source), source, slope])
    shape = source ** 2 * slope
    shape = shape - basis @ np.linalg.lstsq(basis, shape, rcond=None)[0]
    return 1.0 if float(np.dot(error, shape)) >= 0 else -1.0


def tone_parameters(vectors, vdd, vref):
    figures = tone.measure(vectors, vdd, vref)
    samples = tone.collect(vectors, vdd)
    gain, _, error = tone.tracking(samples)
    source = samples.source - np.mean(samples.source)
    amplitude_mv = float(np.sqrt(2.0 * np.mean(source ** 2))) * 1e3
    slope = samples.slope - np.mean(samples.slope)
    frequency_mhz = float(np.sqrt(np.mean(slope ** 2) / np.mean(source ** 2))) / (2 * np.pi) / 1e6
    coefficient = float(tone.memory(samples))
    return {
        "tracking_rms_mv": figures["tracking_rms_mv"],
        "tracking_mv": tracking_sign(samples, error / gain) * figures["tracking_rms_mv"],
        "tracking_tone_mv": amplitude_mv,
        "tracking_tone_mhz": frequency_mhz,
        "memory_mv": figures["memory_mv"],
        # the bench's coefficient is on the sampled charge, which is minus the sampled input
        "memory": -coefficient,
    }


def measure_tone(work, header, netlist, vdd, vref):
    run(work, "sampler_tone.sp", deck_text(BENCHES / "sampler_tone.sp", header, netlist))
    return tone_parameters(tone.load(work / tone.RAW_NAME), vdd, vref)


def transfer_only(work, header, netlist, vdd, vref):
    """The model's transfer parameters alone, from the transfer deck: a short run with model figures."""
    gain, offsets, overshoot, fit_error, vref_pins = measure_transfer(work, header, netlist, vdd, vref)
    return [("gain", gain), ("offset_dm1_mv", offsets[0]), ("offset_d0_mv", offsets[1]),
            ("offset_dp1_mv", offsets[2]), ("overshoot_2_mv_per_v2", overshoot[2]),
            ("overshoot_3_mv_per_v3", overshoot[3]), ("transfer_fit_error_mv", fit_error),
            ("vref_pins_mv", vref_pins * 1e3)]


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    if argv not in ([], ["--transfer"]):
        raise BenchError("usage: python3 -m boorza.model_bench [--transfer]")
    started = time.monotonic()
    os.environ["OMP_NUM_THREADS"] = "1"
    work, header, netlist, _ = environment(with_offset=False)
    missing = [name for name in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_VREF") if not os.environ.get(name)]
    if missing:
        raise BenchError("missing environment: " + ", ".join(missing))
    corner = os.environ["SIGNOFF_CORNER"]
    vdd, vref = supply_levels()
    if argv:
        for name, value in transfer_only(work, header, netlist, vdd, vref):
            print(f"{name} = {value:.6g}")
        return 0

    def lap(label):
        print(f"model bench: {label} done after {time.monotonic() - started:.0f} s", file=sys.stderr)

    threshold_high, threshold_low, step_high, step_low = measure_comparators(work, header, netlist)
    lap("sub-ADC thresholds")
    ranges = measure_range(work, header, netlist, keys=("fh", "fl"), span=RANGE_SPAN, steps=RANGE_STEPS)
    lap("range thresholds")
    noise = measure_noise(work, header, netlist)
    lap("noise")
    gain, offsets, overshoot, fit_error, vref_pins = measure_transfer(work, header, netlist, vdd, vref)
    lap("transfer")
    sampler = measure_tone(work, header, netlist, vdd, vref)
    lap("sampler tone")

    # The model and its pipeline take the reference at the stage's pins, which the back end shares.
    parameters = StageParameters(
        vref_mv=vref_pins * 1e3, gain=gain, offset_mv=offsets, overshoot_mv=overshoot,
        threshold_high_mv=threshold_high, threshold_low_mv=threshold_low,
        trim_step_mv=step_high, trim_step_low_mv=step_low,
        range_high_mv=ranges["fh"], range_low_mv=ranges["fl"], noise_uv=noise["input_uvrms"],
        tracking_mv=sampler["tracking_mv"], tracking_tone_mv=sampler["tracking_tone_mv"],
        tracking_tone_mhz=sampler["tracking_tone_mhz"], memory=sampler["memory"],
        source={"corner": corner, "vdd": vdd, "vref": vref})
    result = run_pipeline(parameters)
    lap("pipeline")
    (work / "model_parameters.json").write_text(json.dumps(asdict(parameters), indent=1) + "\n")
    plot(result, work / "model_spectrum.png", parameters.vref_mv)

    figures = [
        ("gain", gain),
        ("offset_dm1_mv", offsets[0]),
        ("offset_d0_mv", offsets[1]),
        ("offset_dp1_mv", offsets[2]),
        ("overshoot_2_mv_per_v2", overshoot[2]),
        ("overshoot_3_mv_per_v3", overshoot[3]),
        ("transfer_fit_error_mv", fit_error),
        ("vref_pins_mv", parameters.vref_mv),
        ("threshold_high_mv", threshold_high),
        ("threshold_low_mv", threshold_low),
        ("trim_step_high_mv", step_high),
        ("trim_step_low_mv", step_low),
        ("fh_mv", ranges["fh"]),
        ("fl_mv", ranges["fl"]),
    ]
    figures += [(key if key != "input_uvrms" else "input_noise_uvrms", noise[key]) for key in NOISE_TERMS]
    figures += [("tracking_rms_mv", sampler["tracking_rms_mv"]),
                ("tracking_signed_mv", sampler["tracking_mv"]),
                ("memory_mv", sampler["memory_mv"]),
                ("memory_coefficient", sampler["memory"])]
    figures += result.figures()
    for name, value in figures:
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, BoorzaError) as problem:
        print(f"model bench failed: {problem}".replace(" = ", " is "), file=sys.stderr)
        sys.exit(1)
