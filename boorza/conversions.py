"""Per-conversion records from the whole-stage transient."""

import os
from dataclasses import dataclass

import numpy as np

from . import BoorzaError

STAGE_VECTORS = ("time", "vin", "phi1e", "phi2", "e2", "ec", "dh", "dl", "vres", "psup", "vref")
FLAGS = ("rh", "rl", "fh", "fl")
STARTUP = 25e-9
RESIDUE_LEAD = 50e-12
VREF_TOLERANCE = 0.03


class MeasurementError(BoorzaError):
    """The waveforms do not allow a figure to be measured."""


@dataclass
class Conversions:
    sample_time: np.ndarray
    vin: np.ndarray
    code: np.ndarray
    both_high: np.ndarray
    vres: np.ndarray
    crossing: np.ndarray
    fine_ns: np.ndarray
    e2_ns: np.ndarray
    e2_margin_ns: np.ndarray
    phi2_fall: np.ndarray
    # CODEB falling after PHI2 rises, where the run saved CODEB (None otherwise), NaN where it did
    # not fall within the pulse
    code_ns: np.ndarray = None

    def __len__(self):
        return len(self.sample_time)


def supply_levels(environ=None):
    """VDD and VREF for this run, from SIGNOFF_VDD and SIGNOFF_VREF."""
    environ = os.environ if environ is None else environ
    levels = []
    for name in ("SIGNOFF_VDD", "SIGNOFF_VREF"):
        text = environ.get(name, "").strip()
        if not text:
            raise MeasurementError(f"{name} is not set (the sign-off sets it for every run)")
        try:
            value = float(text)
        except ValueError:
            raise MeasurementError(f"{name} is not a number: {text!r}") from None
        if not value > 0:
            raise MeasurementError(f"{name} must be positive, got {text!r}")
        levels.append(value)
    return tuple(levels)


def _crossing(time, signal, start, stop, level, rising):
    # Last crossing of level in direction between two settled samples, so a
    # slow or ringing edge gives one time.
    segment = signal[start:stop + 1]
    if rising:
        hits = np.flatnonzero((segment[:-1] < level) & (segment[1:] >= level))
    else:
        hits = np.flatnonzero((segment[:-1] > level) & (segment[1:] <= level))
    k = start + hits[-1]
    fraction = (level - signal[k]) / (signal[k + 1] - signal[k])
    return time[k] + fraction * (time[k + 1] - time[k])


def edges(time, signal, level, hysteresis=0.0):
    """Rising and falling crossings of level, linearly interpolated.

    A transition counts once the signal has moved from beyond level - hysteresis
    to beyond level + hysteresis (or back), which keeps small glitches out.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    state = np.full(signal.shape, -1, dtype=int)
    state[signal > level + hysteresis] = 1
    state[signal < level - hysteresis] = 0
    settled = np.flatnonzero(state >= 0)
    changes = np.flatnonzero(state[settled[1:]] != state[settled[:-1]])
    rises, falls = [], []
    for c in changes:
        a, b = settled[c], settled[c + 1]
        rising = state[b] == 1
        (rises if rising else falls).append(_crossing(time, signal, a, b, level, rising))
    return np.array(rises), np.array(falls)


def _first_after(times, start, stop=np.inf):
    index = np.searchsorted(times, start, side="right")
    if index < len(times) and times[index] < stop:
        return times[index]
    return None


def sampling_instants(vectors, vdd):
    _, falls = edges(vectors["time"], vectors["phi1e"], vdd / 2, 0.1 * vdd)
    return falls


def find_conversions(vectors, vdd, startup=STARTUP):
    """One record per conversion whose sampling instant is at or after startup.

    A conversion is framed by its sampling instant (PHI1E falling) and the next
    PHI2 pulse. Conversions cut off by the end of the run are left out.
    """
    time = np.asarray(vectors["time"], dtype=float)
    if len(time) < 2 or np.any(np.diff(time) < 0):
        raise MeasurementError("time vector is not increasing")
    level = vdd / 2
    hysteresis = 0.1 * vdd
    samples = sampling_instants(vectors, vdd)
    phi2_rises, phi2_falls = edges(time, vectors["phi2"], level, hysteresis)
    _, e2_falls = edges(time, vectors["e2"], level, hysteresis)
    _, ec_falls = edges(time, vectors["ec"], level, hysteresis)
    codeb_falls = edges(time, vectors["codeb"], level, hysteresis)[1] if "codeb" in vectors else None

    records = []
    for index, sample in enumerate(samples):
        if sample < startup:
            continue
        following = samples[index + 1] if index + 1 < len(samples) else np.inf
        rise = _first_after(phi2_rises, sample)
        if rise is None:
            break
        if rise >= following:
            raise MeasurementError(f"PHI2 does not rise between the sampling instants at "
                                   f"{sample * 1e9:.3f} ns and {following * 1e9:.3f} ns")
        fall = _first_after(phi2_falls, rise)
        if fall is None or fall - RESIDUE_LEAD < time[0] or fall > time[-1]:
            break

        e2_fall = _first_after(e2_falls, rise, fall)
        crossing = e2_fall is not None
        fine_ns = e2_ns = margin_ns = np.nan
        if crossing:
            e2_ns = (e2_fall - rise) * 1e9
            margin_ns = (fall - e2_fall) * 1e9
            # EC is searched over the whole pulse so that an E2 falling before
            # the coarse crossing shows as a negative fine phase.
            ec_fall = _first_after(ec_falls, rise, fall)
            if ec_fall is not None:
                fine_ns = (e2_fall - ec_fall) * 1e9

        code_ns = np.nan
        if codeb_falls is not None:
            code_fall = _first_after(codeb_falls, rise, fall)
            if code_fall is not None:
                code_ns = (code_fall - rise) * 1e9

        middle = 0.5 * (rise + fall)
        high = np.interp(middle, time, vectors["dh"]) > level
        low = np.interp(middle, time, vectors["dl"]) > level
        code = 0 if high == low else (1 if high else -1)
        records.append((
            sample,
            np.interp(sample, time, vectors["vin"]),
            code,
            high and low,
            np.interp(fall - RESIDUE_LEAD, time, vectors["vres"]),
            crossing,
            fine_ns,
            e2_ns,
            margin_ns,
            fall,
            code_ns,
        ))

    columns = list(zip(*records)) if records else [()] * 11
    return Conversions(
        sample_time=np.array(columns[0], dtype=float),
        vin=np.array(columns[1], dtype=float),
        code=np.array(columns[2], dtype=int),
        both_high=np.array(columns[3], dtype=bool),
        vres=np.array(columns[4], dtype=float),
        crossing=np.array(columns[5], dtype=bool),
        fine_ns=np.array(columns[6], dtype=float),
        e2_ns=np.array(columns[7], dtype=float),
        e2_margin_ns=np.array(columns[8], dtype=float),
        phi2_fall=np.array(columns[9], dtype=float),
        code_ns=np.array(columns[10], dtype=float) if codeb_falls is not None else None,
    )


def read_flags(vectors, conversions, vdd):
    """Range flags of each conversion, 1 when set and 0 when clear.

    The detector strobes the flags as PHI1 rises after the conversion's PHI2 and holds them until
    PHI1 rises again, so they are read halfway from the conversion's PHI2 fall to the next PHI2
    rise, after the decision and clear of both edges. A conversion whose next PHI2 rise lies
    beyond the run reads NaN.
    """
    time = np.asarray(vectors["time"], dtype=float)
    rises, _ = edges(time, vectors["phi2"], vdd / 2, 0.1 * vdd)
    moments = np.full(len(conversions), np.nan)
    for index, fall in enumerate(conversions.phi2_fall):
        rise = _first_after(rises, fall)
        if rise is not None:
            moments[index] = 0.5 * (fall + rise)
    readings = {}
    for name in FLAGS:
        level = np.interp(moments, time, vectors[name])
        readings[name] = np.where(np.isnan(level), np.nan, level > vdd / 2)
    return readings


def time_average(time, values, start, stop):
    """Average of values over [start, stop], trapezoidal with interpolated ends."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (stop - start))


def mean_power(time, power, start, stop):
    """Average of power over [start, stop], trapezoidal with interpolated ends."""
    if not stop > start:
        raise MeasurementError("no whole conversion period to average power over")
    return time_average(time, power, start, stop)


def pin_reference(vectors, conversions, nominal):
    """Mean of vref (REFP - REFN at the stage's pins) from the first sampling instant to the last PHI2 fall.

    The residue is 2 Vin - D Vref with the reference at the pins, which the back end shares, so
    the bench's DC drop in the reference's source impedance is no error of the stage. We take the
    mean over the conversions rather than each conversion's own value, because the dip while C_S
    charges is the stage's own error and must stay in the figures. A mean more than
    VREF_TOLERANCE from the nominal fails.
    """
    if "vref" not in vectors:
        raise MeasurementError("vector missing: vref (REFP - REFN at the stage's pins)")
    if len(conversions) == 0:
        raise MeasurementError("no conversion to average the reference over")
    pins = time_average(vectors["time"], vectors["vref"], conversions.sample_time[0],
                        conversions.phi2_fall[-1])
    if not abs(pins / nominal - 1) <= VREF_TOLERANCE:
        raise MeasurementError(f"the reference at the stage's pins is {pins * 1e3:.1f} mV, more than "
                               f"{VREF_TOLERANCE:.0%} from the nominal {nominal * 1e3:.0f} mV")
    return pins
