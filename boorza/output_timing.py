"""Where the stage holds its code and its range flags, against the CLK rises at which the engine takes them."""

import numpy as np

from .conversions import MeasurementError, edges

FIGURES = ("code_from_ns", "code_to_ns", "flags_from_ns", "flags_to_ns", "engine_setup_ns", "engine_hold_ns")


def _after(times, moment):
    index = np.searchsorted(times, moment, side="right")
    return times[index] if index < len(times) else None


def _before(times, moment):
    index = np.searchsorted(times, moment, side="left")
    return times[index - 1] if index > 0 else None


def code_windows(time, clk_rises, clk_falls, codes, level, hysteresis, startup):
    """(from, to, setup, hold) in s for each high pulse of DH or DL after start-up.

    A pulse is counted from the CLK fall before it rises, and the engine takes it at the first
    CLK rise after that fall.
    """
    windows = []
    for signal in codes:
        rises, falls = edges(time, signal, level, hysteresis)
        for rise in rises[rises >= startup]:
            fall = _after(falls, rise)
            sample = _before(clk_falls, rise)
            if fall is None or sample is None:
                continue
            take = _after(clk_rises, sample)
            if take is None:
                continue
            windows.append((rise - sample, fall - sample, take - rise, fall - take))
    return windows


def flag_windows(clk_rises, clk_falls, phi1_rises, phi1_falls, startup):
    """(from, to, setup, hold) in s for the flags of each conversion sampled after start-up.

    The flag latches are open while PHI1 is high. A conversion's flags are strobed in the first
    PHI1 pulse after the CLK rise that ends its PHI2, so they are final once that pulse falls and
    held until PHI1 rises again, and the engine takes them at the CLK rise in between.
    """
    windows = []
    for sample in clk_falls[clk_falls >= startup]:
        ending = _after(clk_rises, sample)
        strobe = _after(phi1_rises, ending) if ending is not None else None
        closing = _after(phi1_falls, strobe) if strobe is not None else None
        opening = _after(phi1_rises, closing) if closing is not None else None
        take = _after(clk_rises, closing) if closing is not None else None
        if opening is None or take is None:
            continue
        windows.append((closing - sample, opening - sample, take - closing, opening - take))
    return windows


def measure(vectors, vdd, startup):
    """The figures by name, in ns, from the stage's CLK, PHI1, DH and DL."""
    missing = [name for name in ("time", "clk", "phi1", "dh", "dl") if name not in vectors]
    if missing:
        raise MeasurementError("output timing: the run has no " + ", ".join(missing))
    time = np.asarray(vectors["time"], dtype=float)
    level, hysteresis = vdd / 2, 0.1 * vdd
    clk_rises, clk_falls = edges(time, vectors["clk"], level, hysteresis)
    phi1_rises, phi1_falls = edges(time, vectors["phi1"], level, hysteresis)

    codes = code_windows(time, clk_rises, clk_falls, (vectors["dh"], vectors["dl"]), level, hysteresis,
                         startup)
    if not codes:
        raise MeasurementError("output timing: no whole pulse of DH or DL after start-up")
    flags = flag_windows(clk_rises, clk_falls, phi1_rises, phi1_falls, startup)
    if not flags:
        raise MeasurementError("output timing: no whole PHI1 pulse after a conversion's PHI2")

    codes, flags = np.array(codes) * 1e9, np.array(flags) * 1e9
    return {
        "code_from_ns": float(codes[:, 0].max()),
        "code_to_ns": float(codes[:, 1].min()),
        "flags_from_ns": float(flags[:, 0].max()),
        "flags_to_ns": float(flags[:, 1].min()),
        "engine_setup_ns": float(min(codes[:, 2].min(), flags[:, 2].min())),
        "engine_hold_ns": float(min(codes[:, 3].min(), flags[:, 3].min())),
    }
