"""Spectrum, SNDR and SFDR of a coherently sampled tone."""

from dataclasses import dataclass
from math import gcd

import numpy as np

from . import BoorzaError

# A tone 0.01 bin off its bin puts about 1e-4 of its power into the two bins beside it.
LEAKAGE = 1e-4


class SpectrumError(BoorzaError):
    """The record is not a whole, coherent record of one tone."""


@dataclass
class Spectrum:
    power: np.ndarray
    cycles: int
    signal: float
    noise_distortion: float
    spur: float
    spur_bin: int

    @property
    def sndr_db(self):
        if not self.noise_distortion > 0:
            raise SpectrumError("the record holds nothing but the tone, so its SNDR is unbounded")
        return 10.0 * np.log10(self.signal / self.noise_distortion)

    @property
    def sfdr_db(self):
        if not self.spur > 0:
            raise SpectrumError("the record holds nothing but the tone, so its SFDR is unbounded")
        return 10.0 * np.log10(self.signal / self.spur)

    @property
    def error_rms(self):
        return float(np.sqrt(self.noise_distortion))


def check_record(record, cycles):
    values = np.asarray(record, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise SpectrumError("the record is empty or not one-dimensional")
    count = values.size
    if count < 16 or count & (count - 1):
        raise SpectrumError(f"a coherent record has a power-of-two length, not {count}")
    if not np.all(np.isfinite(values)):
        raise SpectrumError("the record holds NaN or infinite samples")
    if cycles != int(cycles) or not 0 < cycles < count // 2:
        raise SpectrumError(f"{cycles} cycles do not fit a record of {count} points")
    if gcd(int(cycles), count) != 1:
        raise SpectrumError(f"{cycles} cycles in {count} points repeat the same phases")
    return values


def analyse(record, cycles):
    """Power of each bin in the record's units squared (rms), and the tone's figures.

    The record is taken as coherent, so no window is applied. DC is left out of everything,
    and every other bin but the tone's counts as noise and distortion.
    """
    values = check_record(record, cycles)
    count = values.size
    cycles = int(cycles)
    transform = np.fft.rfft(values) / count
    power = np.abs(transform) ** 2
    power[1:-1] *= 2.0
    power[0] = 0.0

    peak = int(np.argmax(power))
    if peak != cycles:
        raise SpectrumError(f"the largest bin is {peak}, not the tone's {cycles}")
    if power[cycles - 1] + power[cycles + 1] > LEAKAGE * power[cycles]:
        raise SpectrumError("the tone leaks into its neighbouring bins, so the record is not coherent")

    others = power.copy()
    others[cycles] = 0.0
    noise_distortion = float(np.sum(others))
    spur_bin = int(np.argmax(others))
    return Spectrum(power, cycles, float(power[cycles]), noise_distortion, float(others[spur_bin]),
                    spur_bin)


def sndr_db(record, cycles):
    return analyse(record, cycles).sndr_db


def write_png(spectrum, path, full_scale=None, title=""):
    """The spectrum in dB against a full-scale sine of amplitude full_scale (else the tone)."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    count = 2 * (spectrum.power.size - 1)
    frequency = np.arange(spectrum.power.size) / count
    scale = spectrum.signal if full_scale is None else full_scale ** 2 / 2.0
    level = 10.0 * np.log10(np.maximum(spectrum.power[1:], scale * 1e-15) / scale)
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axis.plot(frequency[1:], level, lw=0.6, color="tab:blue")
    axis.set_xlim(0.0, 0.5)
    axis.set_ylim(-130.0, 5.0)
    axis.set_xlabel("frequency / sampling rate")
    axis.set_ylabel("power (dBc)" if full_scale is None else "power (dBFS)")
    axis.grid(True, alpha=0.3)
    axis.text(0.98, 0.95, f"SNDR {spectrum.sndr_db:.2f} dB\nSFDR {spectrum.sfdr_db:.2f} dB",
              transform=axis.transAxes, ha="right", va="top", fontsize=8)
    if title:
        axis.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
