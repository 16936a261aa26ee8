"""Reference model of the background trim calibration.

Each conversion the engine sees the stage code D (from DH, DL) and the range
flags FH, FL. Over a window it counts, for each sub-ADC comparator, the events
that say its threshold is too high and too low, and steps that comparator's
trim code one step toward balance. The codes saturate at -8 and +7.

Event table (thresholds in mV, residue r = 2 vin - D vref + offset):

    upper comparator   FH with D = 0    threshold too high   code - 1
                       FL with D = +1   threshold too low    code + 1
    lower comparator   FL with D = 0    threshold too low    code - 1
                       FH with D = -1   threshold too high   code + 1

A positive TRIML code moves the lower threshold down, because the lower
comparator has its signal inputs swapped, so both comparators step their code
down on the event from the middle sub-range.

Worked example for the lower comparator: with its threshold at -130 mV an
input of -120 mV gives D = 0 and a residue of -240 mV, below FL at -200 mV. The
code steps down, which raises the threshold toward -100 mV. With its threshold
at -70 mV an input of -80 mV gives D = -1 and a residue of 2(-80) + 400 = 240
mV, above FH, so the code steps up and the threshold moves down.
"""

import numpy as np

CODE_MIN = -8
CODE_MAX = 7
VREF_MV = 400.0
FULL_SCALE_MV = 400.0


def clamp(code):
    return max(CODE_MIN, min(CODE_MAX, code))


def effective(threshold_mv, offset_mv):
    """Threshold seen by the residue, with half the residue offset added."""
    return threshold_mv + offset_mv / 2.0


def event_widths(side, threshold_mv, fh_mv, fl_mv, offset_mv):
    """Input ranges (mV) that give a step down and a step up for one comparator.

    With a uniform input the event rates are proportional to these widths.
    """
    if side == "high":
        down = threshold_mv - (fh_mv - offset_mv) / 2.0
        up = (fl_mv + VREF_MV - offset_mv) / 2.0 - threshold_mv
    elif side == "low":
        down = (fl_mv - offset_mv) / 2.0 - threshold_mv
        up = threshold_mv - (fh_mv - VREF_MV - offset_mv) / 2.0
    else:
        raise ValueError(f"side must be 'high' or 'low', not {side!r}")
    return max(0.0, down), max(0.0, up)


def ideal_threshold(side):
    return VREF_MV / 4.0 if side == "high" else -VREF_MV / 4.0


def settle(side, threshold_at, fh_mv, fl_mv, offset_mv, start=0):
    """Walk the rule from start and return (codes visited, code reached).

    threshold_at maps a code to the comparator threshold in mV (a dict or a
    callable). The walk stops when no event can occur, when the wanted step is
    blocked by saturation, or when it would return to the code it came from.
    In that last case the engine dithers between two codes, and we take the one
    whose effective threshold is nearer the ideal (the lower code on a tie).
    """
    lookup = threshold_at if callable(threshold_at) else threshold_at.__getitem__
    for value in (fh_mv, fl_mv, offset_mv):
        if not np.isfinite(value):
            raise ValueError("range thresholds and residue offset must be finite")

    code = clamp(start)
    visited = [code]
    while True:
        threshold = lookup(code)
        if threshold is None or not np.isfinite(threshold):
            raise ValueError(f"no threshold for code {code}")
        down, up = event_widths(side, threshold, fh_mv, fl_mv, offset_mv)
        if down == up:
            return visited, code
        step = 1 if up > down else -1
        following = clamp(code + step)
        if following == code:
            return visited, code
        if len(visited) > 1 and following == visited[-2]:
            here = abs(effective(threshold, offset_mv) - ideal_threshold(side))
            there = abs(effective(lookup(following), offset_mv) - ideal_threshold(side))
            if there < here or (there == here and following < code):
                return visited, following
            return visited, code
        code = following
        visited.append(code)


def window_step(code_high, code_low, d, fh, fl):
    """Codes after one window, from the stage codes and range flags of its conversions."""
    d, fh, fl = np.asarray(d), np.asarray(fh, dtype=bool), np.asarray(fl, dtype=bool)
    if not d.shape == fh.shape == fl.shape:
        raise ValueError("stage codes and range flags must have one entry per conversion")

    high_down = np.count_nonzero(fh & (d == 0))
    high_up = np.count_nonzero(fl & (d == 1))
    low_down = np.count_nonzero(fl & (d == 0))
    low_up = np.count_nonzero(fh & (d == -1))

    code_high = clamp(code_high + int(np.sign(high_up - high_down)))
    code_low = clamp(code_low + int(np.sign(low_up - low_down)))
    return code_high, code_low


def simulate(threshold_high_at, threshold_low_at, fh_mv, fl_mv, offset_mv,
             windows=40, window=256, seed=1, start_high=0, start_low=0):
    """Window-based event simulation of the engine with a uniform input.

    Returns the code history of both comparators, one entry per window plus
    the start.
    """
    high_at = threshold_high_at if callable(threshold_high_at) else threshold_high_at.__getitem__
    low_at = threshold_low_at if callable(threshold_low_at) else threshold_low_at.__getitem__
    rng = np.random.default_rng(seed)
    code_high, code_low = clamp(start_high), clamp(start_low)
    history_high, history_low = [code_high], [code_low]

    for _ in range(windows):
        vin = rng.uniform(-FULL_SCALE_MV, FULL_SCALE_MV, window)
        upper, lower = high_at(code_high), low_at(code_low)
        dh = vin > upper
        dl = (vin < lower) & ~dh
        d = dh.astype(int) - dl.astype(int)
        residue = 2.0 * vin - d * VREF_MV + offset_mv
        fh = residue > fh_mv
        fl = residue < fl_mv

        code_high, code_low = window_step(code_high, code_low, d, fh, fl)
        history_high.append(code_high)
        history_low.append(code_low)

    return history_high, history_low
