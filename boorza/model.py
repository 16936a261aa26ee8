"""Behavioural model of the BOORZA stage.

A conversion samples the input with its tracking error and the memory of the previous conversion,
decides the code D with the two trimmed comparators, and holds the residue

    r = G vs - D (G - 1) Vref + offset(D) + overshoot(r) + noise

where G is the stage gain, (G - 1) the ratio C_S / C_A that multiplies the reference, offset(D)
the residue offset of each code and overshoot(r) the part of the fine overshoot that moves with the
residue (its constant part is in the offsets, its linear part in the gain). Vref is the
reference at the stage's pins (REFP - REFN), which the back end shares, so the offsets hold no
drop of the reference's source. Voltages are differential, in mV. The default parameters are those
of the ideal stage.
"""

from dataclasses import dataclass, field, replace

import numpy as np

CODE_MIN = -8
CODE_MAX = 7


@dataclass(frozen=True)
class StageParameters:
    vref_mv: float = 400.0
    gain: float = 2.0
    offset_mv: tuple = (0.0, 0.0, 0.0)
    # mV per V**k of the residue, k = 0, 1, 2, ...
    overshoot_mv: tuple = (0.0,)
    threshold_high_mv: float = 100.0
    threshold_low_mv: float = -100.0
    trim_step_mv: float = 8.0
    # None takes trim_step_mv for the lower comparator too
    trim_step_low_mv: float = None
    range_high_mv: float = 200.0
    range_low_mv: float = -200.0
    noise_uv: float = 0.0
    # signed rms of the third-order tracking error for the tone below
    tracking_mv: float = 0.0
    tracking_tone_mv: float = 200.0
    tracking_tone_mhz: float = 39.0625
    memory: float = 0.0
    source: dict = field(default_factory=dict)


def clamp(code):
    return max(CODE_MIN, min(CODE_MAX, int(code)))


class StageModel:
    """The stage's equations with one set of parameters; force_mv adds comparator offsets."""

    def __init__(self, parameters=None, force_high_mv=0.0, force_low_mv=0.0, seed=1):
        self.parameters = parameters or StageParameters()
        self.force_high_mv = force_high_mv
        self.force_low_mv = force_low_mv
        self.seed = seed
        self.rng = np.random.default_rng(seed)
        self.previous_plates_mv = 0.0

    def with_parameters(self, **changes):
        return StageModel(replace(self.parameters, **changes), self.force_high_mv, self.force_low_mv,
                          self.seed)

    # comparators
    # A positive TRIMH code raises the upper threshold and a positive TRIML code lowers the lower one.
    def thresholds(self, code_high=0, code_low=0):
        p = self.parameters
        step_low = p.trim_step_mv if p.trim_step_low_mv is None else p.trim_step_low_mv
        upper = p.threshold_high_mv + p.trim_step_mv * clamp(code_high) + self.force_high_mv
        lower = p.threshold_low_mv - step_low * clamp(code_low) + self.force_low_mv
        return upper, lower

    def decide(self, vin_mv, code_high=0, code_low=0):
        upper, lower = self.thresholds(code_high, code_low)
        vin = np.asarray(vin_mv, dtype=float)
        return np.where(vin > upper, 1, np.where(vin < lower, -1, 0))

    # transfer
    def overshoot(self, residue_mv):
        residue_v = np.asarray(residue_mv, dtype=float) / 1e3
        return np.polyval(np.asarray(self.parameters.overshoot_mv, dtype=float)[::-1], residue_v)

    def residue(self, vin_mv, code):
        p = self.parameters
        code = np.asarray(code)
        line = p.gain * np.asarray(vin_mv, dtype=float) - code * (p.gain - 1.0) * p.vref_mv
        offsets = np.choose(code + 1, np.asarray(p.offset_mv, dtype=float))
        return line + offsets + self.overshoot(line)

    # sampling
    # A differential sampler whose delay moves with the common level of each side leaves an
    # error in v**2 dv/dt. The sampler tone bench fits out a fixed delay and reports what is
    # left, which is the third harmonic of that term, so the coefficient is scaled to give
    # tracking_mv rms on the bench's tone. Memory scales the difference of the levels that the
    # C_S and C_A bottom plates held in the previous conversion, the part the same bench sees.
    def tracking_coefficient(self):
        """Coefficient of vin**2 times the slope, in ns/mV**2."""
        p = self.parameters
        omega = 2.0 * np.pi * p.tracking_tone_mhz * 1e-3
        return p.tracking_mv * 4.0 * np.sqrt(2.0) / (p.tracking_tone_mv ** 3 * omega)

    def sample(self, vin_mv, slope_mv_per_ns=0.0):
        p = self.parameters
        vin = np.asarray(vin_mv, dtype=float)
        tracking = self.tracking_coefficient() * vin ** 2 * np.asarray(slope_mv_per_ns, dtype=float)
        return vin + tracking + p.memory * self.previous_plates_mv

    def convert(self, vin_mv, code_high=0, code_low=0, slope_mv_per_ns=0.0, noisy=False):
        """One conversion: returns (D, residue in mV, FH, FL)."""
        p = self.parameters
        sampled = self.sample(vin_mv, slope_mv_per_ns)
        if noisy and p.noise_uv > 0:
            sampled = sampled + self.rng.normal(0.0, p.noise_uv / 1e3)
        code = int(self.decide(sampled, code_high, code_low))
        residue = float(self.residue(sampled, code))
        self.previous_plates_mv = code * p.vref_mv - residue
        return code, residue, residue > p.range_high_mv, residue < p.range_low_mv
