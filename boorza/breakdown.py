"""Residue error of each conversion split by its sources, and their parts of gain and code offset.

For each conversion that found its crossing, with k = dX/dBA measured over its fine phase:
  trip    X at the instant TRIPF rises, over k (the fine detector's dynamic trip)
  latch   X at E2's fall less X at the trip, over k (the overshoot from the trip to the sample)
  lag     the held residue less the C_A bottom-plate difference at E2's fall (load network)
  charge  what is left: BA - X/k - (2 Vin - D Vref) at E2's fall, the residue the capacitors define
The four add up to the residue error. Each is fitted with one slope against the ideal residue and one
offset for each code, so the gain parts add up to the stage's gain less 2.
"""

import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import BoorzaError
from .conversions import MeasurementError, edges, sampling_instants, supply_levels
from .raw import read_raw, require

VECTORS = ("time", "vin", "phi1e", "phi2", "ec", "e2", "tripf", "dh", "dl", "vres", "xp", "xn", "bap", "ban")
STARTUP = 60e-9
TERMS = ("trip", "latch", "lag", "charge")
FINE_START = 0.3e-9
TRIP_GUARD = 0.1e-9


@dataclass
class Breakdown:
    ideal: np.ndarray
    code: np.ndarray
    terms: dict

    def parts(self):
        """Gain part (2 x slope) and the offset of each code, in volts, for every term and the sum."""
        codes = sorted(set(self.code.tolist()))
        design = np.column_stack([self.ideal] + [(self.code == c).astype(float) for c in codes])
        if np.linalg.matrix_rank(design) < design.shape[1]:
            raise MeasurementError("breakdown: the conversions do not span a slope within the codes")
        result = {}
        for name, values in list(self.terms.items()) + [("error", sum(self.terms.values()))]:
            coefficients = np.linalg.lstsq(design, values, rcond=None)[0]
            result[name] = (2 * coefficients[0], dict(zip(codes, coefficients[1:])))
        return result


def _first(times, start, stop):
    inside = times[(times > start) & (times < stop)]
    return inside[0] if len(inside) else None


def split(vectors, vdd, vref, startup):
    time = np.asarray(vectors["time"], dtype=float)
    level, hysteresis = vdd / 2, 0.1 * vdd
    rises, falls = edges(time, vectors["phi2"], level, hysteresis)
    _, coarse_ends = edges(time, vectors["ec"], level, hysteresis)
    _, samples_e2 = edges(time, vectors["e2"], level, hysteresis)
    trips, _ = edges(time, vectors["tripf"], level, hysteresis)
    x = np.asarray(vectors["xp"]) - np.asarray(vectors["xn"])
    ba = np.asarray(vectors["bap"]) - np.asarray(vectors["ban"])

    rows = []
    for sample in sampling_instants(vectors, vdd):
        if sample < startup:
            continue
        rise = _first(rises, sample, sample + 5e-9)
        fall = _first(falls, rise, rise + 9e-9) if rise is not None else None
        if fall is None:
            continue
        coarse_end = _first(coarse_ends, rise, fall)
        e2 = _first(samples_e2, rise, fall + 1e-12)
        trip = _first(trips, coarse_end, fall + 1e-12) if coarse_end is not None else None
        if e2 is None or trip is None or trip - TRIP_GUARD <= coarse_end + FINE_START:
            continue
        t1, t2 = coarse_end + FINE_START, trip - TRIP_GUARD
        k = (np.interp(t2, time, x) - np.interp(t1, time, x)) / (np.interp(t2, time, ba) - np.interp(t1, time, ba))
        if not 0.1 < k < 1:
            raise MeasurementError(f"breakdown: dX/dBA of {k:.3g} at {sample * 1e9:.2f} ns is not a capacitive divider")
        middle = 0.5 * (rise + fall)
        high = np.interp(middle, time, vectors["dh"]) > level
        low = np.interp(middle, time, vectors["dl"]) > level
        code = 0 if high == low else (1 if high else -1)
        ideal = 2 * np.interp(sample, time, vectors["vin"]) - code * vref
        x_trip, x_e2, ba_e2 = (np.interp(trip, time, x), np.interp(e2, time, x), np.interp(e2, time, ba))
        held = np.interp(fall - 50e-12, time, vectors["vres"])
        rows.append((ideal, code, x_trip / k, (x_e2 - x_trip) / k, held - ba_e2, ba_e2 - x_e2 / k - ideal))
    if len(rows) < 3:
        raise MeasurementError(f"breakdown: only {len(rows)} conversions with a crossing")
    table = np.array(rows)
    return Breakdown(ideal=table[:, 0], code=table[:, 1].astype(int),
                     terms={name: table[:, 2 + i] for i, name in enumerate(TERMS)})


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    if len(argv) != 1:
        print("usage: python3 -m boorza.breakdown RUN_FOLDER (with SIGNOFF_VDD and SIGNOFF_VREF set)", file=sys.stderr)
        return 2
    path = Path(argv[0]) / "stage.raw"
    try:
        vdd, nominal = supply_levels()
        vectors = require(read_raw(path, "transient"), VECTORS + ("vref",), path)
        # the residue is judged against the reference at the stage's pins, as in the stage's own figures
        vref = float(np.mean(vectors["vref"][vectors["time"] >= STARTUP]))
        if abs(vref - nominal) > 0.03 * nominal:
            raise MeasurementError(f"the reference at the pins is {vref * 1e3:.1f} mV, not near {nominal * 1e3:.0f} mV")
        parts = split(vectors, vdd, vref, STARTUP).parts()
    except BoorzaError as error:
        print(f"breakdown: error: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"breakdown: error: {error.filename}: {error.strerror}", file=sys.stderr)
        return 1
    print(f"reference at the pins {vref * 1e3:.2f} mV")
    print("term     gain part   offset by code (mV at the output)")
    for name, (gain, offsets) in parts.items():
        by_code = "  ".join(f"D={code:+d} {value * 1e3:7.2f}" for code, value in offsets.items())
        print(f"{name:8s} {gain:+9.5f}   {by_code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
