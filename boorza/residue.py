"""Residue fit, reconstruction error and the faulty-conversion test."""

from bisect import bisect_right
from dataclasses import dataclass

import numpy as np

from .conversions import MeasurementError

CODES = (-1, 0, 1)
ERROR_LIMIT = 25e-3
RESIDUE_MARGIN = 25e-3
MIN_LINE_POINTS = 3


def largest(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or np.any(np.isnan(values)):
        raise MeasurementError("worst value asked of an empty or incomplete set")
    return float(np.max(values))


def smallest(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or np.any(np.isnan(values)):
        raise MeasurementError("worst value asked of an empty or incomplete set")
    return float(np.min(values))


def largest_magnitude(values):
    return largest(np.abs(np.asarray(values, dtype=float)))


def fit_gain(vin, vres, code):
    """Common slope with one intercept per code: vres = gain * vin + offset[D]."""
    vin = np.asarray(vin, dtype=float)
    code = np.asarray(code)
    present = [d for d in CODES if np.any(code == d)]
    design = np.column_stack([vin] + [(code == d).astype(float) for d in present])
    solution, _, rank, _ = np.linalg.lstsq(design, np.asarray(vres, dtype=float), rcond=None)
    if rank < design.shape[1]:
        raise MeasurementError("residue fit is singular (input does not vary within a sub-range)")
    return float(solution[0]), dict(zip(present, solution[1:].tolist()))


@dataclass
class SubrangeLine:
    slope: float
    intercept: float
    deviation: float


def subrange_lines(vin, vres, code):
    """Best-fit line of each code with enough points, and its largest deviation."""
    vin = np.asarray(vin, dtype=float)
    vres = np.asarray(vres, dtype=float)
    code = np.asarray(code)
    lines = {}
    for d in CODES:
        chosen = code == d
        if np.count_nonzero(chosen) < MIN_LINE_POINTS:
            continue
        slope, intercept = np.polyfit(vin[chosen], vres[chosen], 1)
        deviation = largest_magnitude(vres[chosen] - (slope * vin[chosen] + intercept))
        lines[d] = SubrangeLine(float(slope), float(intercept), deviation)
    return lines


def reconstruction_error(vin, vres, code, vref):
    """(D vref + vres) / 2 - vin, with vref the reference at the stage's pins."""
    return (np.asarray(code) * vref + np.asarray(vres, dtype=float)) / 2 - np.asarray(vin, dtype=float)


def out_of_order(vin, code):
    """Conversions whose code breaks a non-decreasing order in the input.

    The kept set is the longest non-decreasing run of codes sorted by input, so
    one swapped code counts once wherever it sits.
    """
    vin = np.asarray(vin, dtype=float)
    code = np.asarray(code)
    order = np.lexsort((code, vin))
    sequence = code[order]
    tails, tail_index = [], []
    previous = np.full(len(sequence), -1)
    for position, value in enumerate(sequence):
        slot = bisect_right(tails, value)
        if slot > 0:
            previous[position] = tail_index[slot - 1]
        if slot == len(tails):
            tails.append(value)
            tail_index.append(position)
        else:
            tails[slot] = value
            tail_index[slot] = position
    keep = np.zeros(len(sequence), dtype=bool)
    position = tail_index[-1] if tail_index else -1
    while position >= 0:
        keep[position] = True
        position = previous[position]
    broken = np.zeros(len(code), dtype=bool)
    broken[order[~keep]] = True
    return broken


@dataclass
class ResidueReport:
    """gain and inl_mv are None, with the reason in problems, where no line could be fitted."""

    gain: float
    offsets: dict
    lines: dict
    inl_mv: float
    error: np.ndarray
    fitted: np.ndarray
    faulty: np.ndarray
    reasons: list
    flipped: bool
    problems: list


def analyse(conversions, vref):
    """Fit the residue and mark the faulty conversions, against the pin reference vref.

    The fit takes every conversion that found its crossing with a valid code in
    order, so a swapped code is counted faulty without bending the lines. The
    faulty conversions are marked even when nothing can be fitted, because a
    stage that never crosses must still read as faulty, not as unmeasured.
    """
    count = len(conversions)
    usable = ~conversions.both_high
    problems = [f"no conversion in the sub-range of code {d:+d}" for d in CODES
                if not np.any(conversions.code[usable] == d)]
    broken = np.zeros(count, dtype=bool)
    broken[usable] = out_of_order(conversions.vin[usable], conversions.code[usable])
    fitted = conversions.crossing & usable & ~broken

    gain, offsets, lines, inl_mv = None, {}, {}, None
    if not np.any(fitted):
        problems.append("no conversion with a crossing and a valid code to fit")
    elif not problems:
        vin = conversions.vin[fitted]
        vres = conversions.vres[fitted]
        code = conversions.code[fitted]
        gain, offsets = fit_gain(vin, vres, code)
        lines = subrange_lines(vin, vres, code)
        if lines:
            inl_mv = largest([line.deviation for line in lines.values()]) / 2 * 1e3
        else:
            problems.append(f"no sub-range holds {MIN_LINE_POINTS} conversions to fit")

    # A flipped sub-range keeps small reconstruction errors near its middle,
    # so the slope sign is checked on its own.
    flipped_codes = [d for d, line in lines.items() if line.slope < 0]
    if gain is not None and gain < 0:
        flipped_codes = list(CODES)
    flipped = bool(flipped_codes)
    if flipped and gain is not None:
        gain = -abs(gain)

    error = reconstruction_error(conversions.vin, conversions.vres, conversions.code, vref)
    checks = (
        ("missed crossing", ~conversions.crossing),
        ("DH and DL both high", conversions.both_high),
        ("code out of order", broken),
        ("reconstruction error", np.abs(error) > ERROR_LIMIT),
        ("residue beyond range", np.abs(conversions.vres) > vref + RESIDUE_MARGIN),
        ("flipped residue", np.isin(conversions.code, flipped_codes) & usable),
    )
    faulty = np.zeros(count, dtype=bool)
    reasons = [[] for _ in range(count)]
    for label, mask in checks:
        faulty |= mask
        for i in np.flatnonzero(mask):
            reasons[i].append(label)
    return ResidueReport(gain, offsets, lines, inl_mv, error, fitted, faulty,
                         ["; ".join(r) for r in reasons], flipped, problems)


def code_offsets(conversions, report, vref):
    """Mean residue error of each code's fitted conversions, vres - (2 vin - D vref), in volts.

    vref is the reference at the stage's pins, so the bench's drop in the reference's source
    impedance does not read as a step of the offsets from code to code. A code with no fitted
    conversion has no entry.
    """
    offsets = {}
    for d in CODES:
        chosen = report.fitted & (conversions.code == d)
        if np.any(chosen):
            ideal = 2 * conversions.vin[chosen] - d * vref
            offsets[d] = float(np.mean(conversions.vres[chosen] - ideal))
    return offsets

