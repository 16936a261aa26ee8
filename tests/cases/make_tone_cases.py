"""Generates the tone bench test inputs into a folder (run: python3 tests/cases/make_tone_cases.py OUTDIR)."""

import json
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from make_cases import binary_plot  # noqa: E402

VDD = 1.2
VREF = 0.4
VCM = 0.6
VCMX = 0.7
NS = 1e-9
STEP = 25e-12
PERIOD = 10 * NS
CYCLES = 25
SAMPLES = 64
WARMUP = 8
AMPLITUDE = 0.4
FREQUENCY = CYCLES / SAMPLES / PERIOD
PHASE = 0.3

# Edges of one period, in ns: PHI1 rises at 0.6, PHI1E falls at 5.2, PHI1 at 5.3, PHI2
# is high from 5.6 to 10.3. Each edge takes 50 ps, so it crosses VDD/2 on a grid point.
# The plates hold their sampled voltages over HOLD.
PHI1_RISE = 0.6
SAMPLE = 5.2
PHI1_FALL = 5.3
PHI2_RISE = 5.6
PHI2_FALL = 10.3
HOLD = (5.375, 5.525)

GAIN = -0.998
DELAY = 0.35 * NS
OFFSET = 0.4e-3
THIRD = 0.12e-3
THIRD_PHASE = 0.7
SPIKE = 0.6e-3
SPIKE_INDEX = 21


def tone(t):
    return AMPLITUDE * np.sin(2 * np.pi * FREQUENCY * t + PHASE)


def code(v):
    return np.where(v > VREF / 4, 1, 0) - np.where(v < -VREF / 4, 1, 0)


def tone_run(memory_s=0.0, memory_a=0.0, spike=0.0, swapped=False, periods=WARMUP + SAMPLES + 1,
             dropped=None, delay=DELAY):
    """Raw bytes and the expected figures of a run with known tracking error and memory."""
    end = (periods + 0.5) * PERIOD
    time = np.arange(0, end + STEP / 2, STEP)
    instant = (np.arange(periods) * 10 + SAMPLE) * NS
    source = tone(instant)
    slope = 2 * np.pi * FREQUENCY * AMPLITUDE * np.cos(2 * np.pi * FREQUENCY * instant + PHASE)
    theta = 2 * np.pi * FREQUENCY * instant + PHASE

    # A third harmonic is orthogonal to the fit on a coherent record, so it is the whole error.
    error = THIRD * np.sin(3 * theta + THIRD_PHASE)
    error[WARMUP + SPIKE_INDEX] += spike
    held_code = code(source)
    level_s = held_code * VREF
    level_a = 2 * source - held_code * VREF
    previous_s = np.concatenate(([0.0], level_s[:-1]))
    previous_a = np.concatenate(([0.0], level_a[:-1]))
    ideal = OFFSET + GAIN * (source - delay * slope)
    charge_s = ideal + error + memory_s * previous_s
    charge_a = ideal + error + memory_a * previous_a
    if swapped:
        charge_s, charge_a = -charge_s, -charge_a

    def periodic(points, levels=None):
        t, v = [], []
        for k in range(periods):
            for offset, value in points:
                t.append((10 * k + offset) * NS)
                v.append(value if levels is None else levels[k] if value is None else value)
        return np.interp(time, t, v)

    phi1 = periodic([(PHI1_RISE - 0.025, 0), (PHI1_RISE + 0.025, VDD),
                     (PHI1_FALL - 0.025, VDD), (PHI1_FALL + 0.025, 0)])
    phi1e = periodic([(PHI1_RISE - 0.025, 0), (PHI1_RISE + 0.025, VDD),
                      (SAMPLE - 0.025, VDD), (SAMPLE + 0.025, 0)])
    phi2 = periodic([(PHI2_RISE - 0.025, 0), (PHI2_RISE + 0.025, VDD),
                     (PHI2_FALL - 0.025, VDD), (PHI2_FALL + 0.025, 0)])

    # Differential voltage across each capacitor is held from PHI1 falling to PHI2 rising,
    # and its bottom plates sit at the code or residue level through PHI2.
    def plates(charge, level):
        held = [(HOLD[0], None), (HOLD[1], None)]
        across = periodic(held, charge)
        bottom = periodic([(PHI2_RISE + 0.2, None), (PHI2_FALL + 0.1, None)], level)
        window = periodic([(HOLD[0] - 0.05, 0), (HOLD[0], 1), (HOLD[1], 1), (HOLD[1] + 0.05, 0)])
        differential = window * -across + (1 - window) * bottom
        return VCM + differential / 2, VCM - differential / 2

    bsp, bsn = plates(charge_s, level_s)
    bap, ban = plates(charge_a, level_a)
    columns = {
        "time": time,
        "vsource": tone(time),
        "v(phi1)": phi1,
        "v(phi1e)": phi1e,
        "v(phi2)": phi2,
        "v(xp)": np.full_like(time, VCMX),
        "v(xn)": np.full_like(time, VCMX),
        "v(bsp)": bsp,
        "v(bsn)": bsn,
        "v(bap)": bap,
        "v(ban)": ban,
    }
    if dropped:
        del columns[dropped]
    names = [(name, "time" if name == "time" else "voltage") for name in columns]
    raw = binary_plot("* boorza known-answer tone run", "Transient Analysis", names,
                      np.column_stack(list(columns.values())))

    # The fit removes from a lone spike its projection onto 1, sin and cos of the phase.
    used = slice(WARMUP, WARMUP + SAMPLES)
    angle = theta[used]
    residual = error[used].copy()
    if spike:
        j = SPIKE_INDEX
        residual -= spike / SAMPLES * (1 + 2 * np.cos(angle - angle[j]))
    expected = {
        "tracking_rms_mv": float(np.sqrt(np.mean(residual ** 2))) * 1e3,
        "tracking_worst_mv": float(np.max(np.abs(residual))) * 1e3,
        "memory_mv": abs(memory_s + memory_a) / 2 * 2 * VREF * 1e3,
        "tracking_delay_ps": delay * 1e12,
        "window_ns": SAMPLE - PHI1_RISE,
        "window_constants": (SAMPLE - PHI1_RISE) * NS / delay,
    }
    return raw, expected


def main(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    runs = {
        "tone_clean": tone_run(),
        "tone_memory": tone_run(memory_s=-1.5e-4, memory_a=-1.5e-4),
        "tone_memory_s": tone_run(memory_s=-2.5e-4, memory_a=-1.0e-4),
        "tone_memory_a": tone_run(memory_s=-1.0e-4, memory_a=-2.5e-4),
        "tone_spike_up": tone_run(spike=SPIKE),
        "tone_spike_down": tone_run(spike=-SPIKE),
        "tone_swapped": tone_run(swapped=True),
        "tone_short": tone_run(periods=WARMUP + SAMPLES - 3),
        "tone_no_bap": tone_run(dropped="v(bap)"),
        "tone_leading": tone_run(delay=-20e-12),
    }
    expected = {}
    for name, (raw, figures) in runs.items():
        (folder / f"{name}.raw").write_bytes(raw)
        expected[name] = figures
    (folder / "tone_expected.json").write_text(json.dumps(expected, indent=1) + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 tests/cases/make_tone_cases.py OUTDIR")
    main(sys.argv[1])
