"""Ten-bit pipeline of the stage model with an ideal back end: calibration, tone record and SNDR."""

import json
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from . import BoorzaError
from .model import CODE_MAX, CODE_MIN, StageModel, StageParameters
from .spectrum import analyse, write_png

BITS = 10
SAMPLE_RATE_MHZ = 100.0
RECORD = 8192
CYCLES = 3271
LEVEL_DBFS = -1.0
WINDOW = 256
HOLD_WINDOWS = 32
MAX_WINDOWS = 400
TONE_SEED = 1
CALIBRATION_SEED = 2

TERMS = {
    "noise": ("noise_uv",),
    "nonlinearity": ("overshoot_mv",),
    "gain": ("gain",),
    "offset": ("offset_mv",),
    "threshold": ("threshold_high_mv", "threshold_low_mv", "trim_step_mv", "trim_step_low_mv"),
    "tracking": ("tracking_mv", "tracking_tone_mv", "tracking_tone_mhz"),
    "memory": ("memory",),
}


class PipelineError(BoorzaError):
    pass


# calibration
# The engine dithers between two codes once its comparator sits near balance, because a
# window with a single event steps the code. The walk counts as settled when neither code has
# left a pair of neighbours for HOLD_WINDOWS windows, and the code held most often there is
# taken (the lower one on a tie). Where both of a comparator's events are about as frequent at
# balance, a large trim step lets it dither over three codes, so a walk that has kept within
# three neighbours for twice as long counts as settled too.
def window_votes(code, fh, fl):
    """Votes of one conversion for the upper and the lower comparator, as the engine counts them."""
    high = -1 if (code == 0 and fh) else (1 if (code == 1 and fl) else 0)
    low = -1 if (code == 0 and fl) else (1 if (code == -1 and fh) else 0)
    return high, low


def step(code, balance):
    if balance > 0:
        return min(code + 1, CODE_MAX)
    if balance < 0:
        return max(code - 1, CODE_MIN)
    return code


def held_code(codes):
    values, counts = np.unique(codes, return_counts=True)
    return int(values[np.argmax(counts)])


def settle(model, window=WINDOW, hold=HOLD_WINDOWS, limit=MAX_WINDOWS, seed=CALIBRATION_SEED):
    """Trim codes the engine reaches on a uniform full-scale input, and the windows it took."""
    rng = np.random.default_rng(seed)
    full_scale = model.parameters.vref_mv
    code_high = code_low = 0
    history = []
    for count in range(1, limit + 1):
        balance_high = balance_low = 0
        for vin in rng.uniform(-full_scale, full_scale, window):
            code, _, fh, fl = model.convert(vin, code_high, code_low, noisy=True)
            high, low = window_votes(code, fh, fl)
            balance_high += high
            balance_low += low
        code_high, code_low = step(code_high, balance_high), step(code_low, balance_low)
        history.append((code_high, code_low))
        if count >= hold:
            recent = np.array(history[-hold:])
            if np.all(np.ptp(recent, axis=0) <= 1):
                return held_code(recent[:, 0]), held_code(recent[:, 1]), count
        if count >= 2 * hold:
            recent = np.array(history[-2 * hold:])
            if np.all(np.ptp(recent, axis=0) <= 2):
                return held_code(recent[:, 0]), held_code(recent[:, 1]), count
    raise PipelineError(f"trim codes still moving after {limit} windows of {window} conversions")


# conversion
def tone(vref_mv, cycles=CYCLES, count=RECORD, level_dbfs=LEVEL_DBFS,
         sample_rate_mhz=SAMPLE_RATE_MHZ):
    """Input (mV) and its slope (mV/ns) at each sampling instant."""
    amplitude = vref_mv * 10.0 ** (level_dbfs / 20.0)
    phase = 2.0 * np.pi * cycles * np.arange(count) / count
    omega = 2.0 * np.pi * cycles / count * sample_rate_mhz * 1e-3
    return amplitude * np.sin(phase), amplitude * omega * np.cos(phase)


def back_end(residue_mv, vref_mv, bits=BITS - 1):
    """Ideal quantiser of the residue over +-Vref, mid-rise, saturating."""
    lsb = 2.0 * vref_mv / 2 ** bits
    level = np.clip(np.floor(np.asarray(residue_mv, dtype=float) / lsb), -2 ** (bits - 1),
                    2 ** (bits - 1) - 1)
    return (level + 0.5) * lsb


def convert(parameters, code_high, code_low, vin_mv, slope_mv_per_ns, quantise=True, seed=TONE_SEED):
    """Reconstructed input (mV), (D Vref + back-end residue) / 2 with the ideal gain of 2.

    Vref is the model's, the reference at the stage's pins, which the back end shares.
    """
    model = StageModel(parameters, seed=seed)
    codes = np.empty(len(vin_mv), dtype=int)
    residues = np.empty(len(vin_mv))
    for index, (vin, slope) in enumerate(zip(vin_mv, slope_mv_per_ns)):
        codes[index], residues[index], _, _ = model.convert(vin, code_high, code_low, slope,
                                                            noisy=True)
    held = back_end(residues, parameters.vref_mv) if quantise else residues
    return (codes * parameters.vref_mv + held) / 2.0


def ideal(parameters):
    return StageParameters(vref_mv=parameters.vref_mv, threshold_high_mv=parameters.vref_mv / 4,
                           threshold_low_mv=-parameters.vref_mv / 4,
                           range_high_mv=parameters.range_high_mv,
                           range_low_mv=parameters.range_low_mv)


def alone(parameters, term):
    return replace(ideal(parameters), **{name: getattr(parameters, name) for name in TERMS[term]})


@dataclass
class Result:
    code_high: int
    code_low: int
    windows: int
    sndr_db: float
    sfdr_db: float
    error_uv: float
    quantisation_uv: float
    terms_uv: dict
    spectrum: object

    def figures(self):
        rss = np.sqrt(self.quantisation_uv ** 2 + sum(value ** 2 for value in self.terms_uv.values()))
        rows = [("sndr_db", self.sndr_db), ("sfdr_db", self.sfdr_db), ("code_high", self.code_high),
                ("code_low", self.code_low), ("calibration_windows", self.windows),
                ("error_uvrms", self.error_uv), ("quantisation_error_uvrms", self.quantisation_uv)]
        rows += [(f"{term}_error_uvrms", value) for term, value in self.terms_uv.items()]
        rows.append(("error_rss_uvrms", float(rss)))
        return rows


def run(parameters, cycles=CYCLES, count=RECORD):
    """Settle the trim codes, convert the tone with them, and split its error into terms.

    Each term is the error of an unquantised pipeline with that impairment alone, less its DC
    and tone, so the terms and the quantisation of the ideal pipeline add in power to about the
    whole error when they are independent.
    """
    code_high, code_low, windows = settle(StageModel(parameters, seed=CALIBRATION_SEED))
    vin, slope = tone(parameters.vref_mv, cycles, count)

    whole = analyse(convert(parameters, code_high, code_low, vin, slope), cycles)
    quantised = analyse(convert(ideal(parameters), 0, 0, vin, slope), cycles)
    terms = {}
    for term in TERMS:
        codes = (code_high, code_low) if term == "threshold" else (0, 0)
        record = convert(alone(parameters, term), *codes, vin, slope, quantise=False)
        terms[term] = analyse(record, cycles).error_rms * 1e3
    return Result(code_high, code_low, windows, whole.sndr_db, whole.sfdr_db, whole.error_rms * 1e3,
                  quantised.error_rms * 1e3, terms, whole)


def plot(result, path, vref_mv, cycles=CYCLES, count=RECORD):
    frequency = cycles / count * SAMPLE_RATE_MHZ
    write_png(result.spectrum, path, full_scale=vref_mv,
              title=f"10-bit pipeline of the stage model: {frequency:.2f} MHz at {LEVEL_DBFS:g} dBFS, "
                    f"{SAMPLE_RATE_MHZ:g} MS/s, {count} points")


def load_parameters(path):
    values = json.loads(Path(path).read_text())
    for name in ("offset_mv", "overshoot_mv"):
        values[name] = tuple(values[name])
    return StageParameters(**values)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m boorza.pipeline MODEL_PARAMETERS.json OUT.png", file=sys.stderr)
        return 2
    try:
        parameters = load_parameters(argv[0])
        result = run(parameters)
        plot(result, argv[1], parameters.vref_mv)
    except (OSError, ValueError, TypeError, KeyError, BoorzaError) as error:
        print(f"pipeline: error: {error}", file=sys.stderr)
        return 1
    print(f"sndr_db = {result.sndr_db:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
