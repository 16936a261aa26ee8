"""Tracking error and memory of the sampler from the tone bench run in $SIGNOFF_DIR (or the folder given).

The sampled charge of a conversion is read between the fall of PHI1 and the rise of PHI2 as
(XP-BSP)/2 + (XP-BAP)/2 + (BSN-XN)/2 + (BAN-XN)/2, which is minus the sampled differential input.
It is fitted to the source tone at the sampling instant (PHI1E falling) with a constant, a gain and
a term in the tone's slope, so a fixed offset, gain and delay are not counted. What is left is the
tracking error that depends on the input, printed as tracking_rms_mv and tracking_worst_mv.
The fitted delay (tracking_delay_ps) is close to the Elmore time constant of the input network, so
the shortest tracking window (PHI1 rising to PHI1E falling) over it is printed as window_constants.

memory_mv is what the previous conversion leaves. C_S and C_A are sampled through equal switches
from the same input, so the input-dependent tracking error is common to both and drops out of the
difference of the voltages across them, while their previous bottom-plate levels differ (the code
times Vref on C_S, the residue on C_A). That difference is fitted to harmonics 1, 3 and 5 of the
tone's phase and to the difference of the differential levels the two bottom plates held just
before the previous PHI2 fell. The coefficient's magnitude, times the full-scale span of 2 Vref, is
memory_mv. The coefficient itself is negative when the plates keep part of their previous level.
With a single tone only the code's steps in those levels can be told from gain and delay, and a
share that both capacitors take alike through the top plates is not seen.
"""

import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import BoorzaError
from .conversions import MeasurementError, edges, supply_levels
from .raw import read_raw, require

RAW_NAME = "sampler_tone.raw"
TONE_VECTORS = ("time", "vsource", "phi1", "phi1e", "phi2", "xp", "xn", "bsp", "bsn", "bap", "ban")
WARMUP = 8
SAMPLES = 64
LEVEL_LEAD = 50e-12
GAIN_TOLERANCE = 0.1
FIGURES = ("tracking_rms_mv", "tracking_worst_mv", "memory_mv", "tracking_delay_ps", "window_ns",
           "window_constants")


@dataclass
class Samples:
    instant: np.ndarray
    window: np.ndarray
    source: np.ndarray
    slope: np.ndarray
    charge_s: np.ndarray
    charge_a: np.ndarray
    previous_s: np.ndarray
    previous_a: np.ndarray

    @property
    def charge(self):
        return 0.5 * (self.charge_s + self.charge_a)


def load(path):
    path = Path(path)
    return require(read_raw(path, "transient"), TONE_VECTORS, path)


def _last_before(times, limit):
    index = np.searchsorted(times, limit, side="left") - 1
    return times[index] if index >= 0 else None


def _first_after(times, limit):
    index = np.searchsorted(times, limit, side="right")
    return times[index] if index < len(times) else None


def collect(vectors, vdd, warmup=WARMUP, count=SAMPLES):
    """The conversions after the first warmup ones, exactly count of them."""
    time = np.asarray(vectors["time"], dtype=float)
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise MeasurementError("time vector is not increasing")
    level, hysteresis = vdd / 2, 0.1 * vdd
    _, instants = edges(time, vectors["phi1e"], level, hysteresis)
    phi1_rises, phi1_falls = edges(time, vectors["phi1"], level, hysteresis)
    phi2_rises, phi2_falls = edges(time, vectors["phi2"], level, hysteresis)

    rows = []
    for instant in instants[warmup:]:
        start = _last_before(phi1_rises, instant)
        previous = _last_before(phi2_falls, instant)
        phi1_fall = _first_after(phi1_falls, instant)
        phi2_rise = _first_after(phi2_rises, instant)
        if None in (phi1_fall, phi2_rise):
            break
        if start is None or previous is None or previous > start:
            raise MeasurementError("no PHI2 and PHI1 before the sampling instant at "
                                   f"{instant * 1e9:.3f} ns")
        if not phi1_fall < phi2_rise:
            raise MeasurementError(f"PHI2 rises before PHI1 falls after {instant * 1e9:.3f} ns")
        # Read the held charge halfway between the bottom-plate switches opening and the
        # reference switches closing, and the previous levels just before PHI2 fell.
        held = 0.5 * (phi1_fall + phi2_rise)
        before = previous - LEVEL_LEAD

        def at(name, when):
            return np.interp(when, time, vectors[name])

        rows.append((
            instant,
            instant - start,
            at("vsource", instant),
            at("xp", held) - at("bsp", held) + at("bsn", held) - at("xn", held),
            at("xp", held) - at("bap", held) + at("ban", held) - at("xn", held),
            at("bsp", before) - at("bsn", before),
            at("bap", before) - at("ban", before),
        ))
        if len(rows) == count:
            break
    if len(rows) < count:
        raise MeasurementError(f"only {len(rows)} whole conversions after the first {warmup}, "
                               f"{count} needed")

    columns = [np.array(column) for column in zip(*rows)]
    slope = np.interp(columns[0], time, np.gradient(np.asarray(vectors["vsource"], float), time))
    return Samples(columns[0], columns[1], columns[2], slope, *columns[3:])


def _fit(basis, values):
    coefficients, _, rank, _ = np.linalg.lstsq(basis, values, rcond=None)
    if rank < basis.shape[1]:
        raise MeasurementError("the tone does not span its fit (too few samples or no tone)")
    return coefficients, values - basis @ coefficients


def tracking(samples):
    """Gain, delay in seconds and the input-dependent error of each sample, in volts."""
    source, slope = samples.source, samples.slope
    if np.ptp(source) < 0.1:
        raise MeasurementError(f"source spans only {np.ptp(source) * 1e3:.3g} mV, no tone to fit")
    basis = np.column_stack([np.ones_like(source), source, slope])
    (_, gain, term), error = _fit(basis, samples.charge)
    if abs(gain + 1) > GAIN_TOLERANCE:
        raise MeasurementError(f"sampled charge follows the source with gain {gain:.4g}, expected "
                               "near -1 (a side swapped or not sampled?)")
    return gain, -term / gain, error


def harmonics(samples, orders=(1, 3, 5)):
    """sin and cos of each harmonic of the tone's phase at every sample."""
    sine = samples.source - np.mean(samples.source)
    cosine = samples.slope - np.mean(samples.slope)
    sine = sine / np.sqrt(2 * np.mean(sine ** 2))
    cosine = cosine / np.sqrt(2 * np.mean(cosine ** 2))
    phase = np.arctan2(sine, cosine)
    columns = [np.ones_like(phase)]
    for order in orders:
        columns += [np.sin(order * phase), np.cos(order * phase)]
    return np.column_stack(columns)


def memory(samples):
    """Coefficient of the previous bottom-plate level, common to C_S and C_A."""
    level = samples.previous_s - samples.previous_a
    basis = np.column_stack([harmonics(samples), level])
    coefficients, _ = _fit(basis, samples.charge_s - samples.charge_a)
    return coefficients[-1]


def measure(vectors, vdd, vref, warmup=WARMUP, count=SAMPLES):
    samples = collect(vectors, vdd, warmup, count)
    gain, delay, error = tracking(samples)
    if not delay > 0:
        raise MeasurementError(f"sampled charge leads the source by {-delay * 1e12:.3g} ps")
    window = float(np.min(samples.window))
    return {
        "tracking_rms_mv": float(np.sqrt(np.mean(error ** 2))) * 1e3,
        "tracking_worst_mv": float(np.max(np.abs(error))) * 1e3,
        "memory_mv": abs(memory(samples)) * 2 * vref * 1e3,
        "tracking_delay_ps": delay * 1e12,
        "window_ns": window * 1e9,
        "window_constants": window / delay,
    }


def _fail(message):
    print(f"tone: error: {message}".replace(" = ", " is "), file=sys.stderr)
    return 1


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    folder = os.environ.get("SIGNOFF_DIR") or (argv[0] if argv else None)
    if not folder:
        return _fail("no run folder, set SIGNOFF_DIR or give the folder as the argument")
    raw_path = Path(folder) / RAW_NAME
    try:
        vdd, vref = supply_levels()
        vectors = load(raw_path)
        try:
            figures = measure(vectors, vdd, vref)
        except MeasurementError as error:
            raise MeasurementError(f"{raw_path}: {error}") from None
    except BoorzaError as error:
        return _fail(str(error))
    for name in FIGURES:
        print(f"{name} = {figures[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
