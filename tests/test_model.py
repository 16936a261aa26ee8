import numpy as np
import pytest

from boorza.model import StageModel, StageParameters


def model(**changes):
    return StageModel(StageParameters(**changes))


# transfer

def test_known_gain_and_offsets_give_known_residues():
    stage = model(gain=1.99, offset_mv=(-3.0, -2.0, 1.0))
    assert stage.residue(150.0, 1) == pytest.approx(1.99 * 150 - 0.99 * 400 + 1.0)
    assert stage.residue(-150.0, -1) == pytest.approx(-1.99 * 150 + 0.99 * 400 - 3.0)
    assert stage.residue(50.0, 0) == pytest.approx(1.99 * 50 - 2.0)


def test_overshoot_is_a_polynomial_in_volts_of_the_residue():
    stage = model(overshoot_mv=(0.0, 0.0, 10.0, -20.0))
    assert stage.residue(100.0, 0) == pytest.approx(200.0 + 10.0 * 0.2 ** 2 - 20.0 * 0.2 ** 3)
    assert stage.residue(-100.0, 0) == pytest.approx(-200.0 + 10.0 * 0.2 ** 2 + 20.0 * 0.2 ** 3)


def test_ideal_stage_converts_exactly():
    assert model().convert(0.0) == (0, 0.0, False, False)
    assert model().convert(250.0) == (1, 100.0, False, False)
    assert model().convert(-250.0) == (-1, -100.0, False, False)


# comparators

def test_positive_codes_move_both_thresholds_outward():
    stage = model(threshold_high_mv=103.0, threshold_low_mv=-97.0)
    assert stage.thresholds(2, 3) == pytest.approx((103.0 + 16.0, -97.0 - 24.0))
    assert stage.thresholds(-2, -3) == pytest.approx((103.0 - 16.0, -97.0 + 24.0))


def test_lower_comparator_has_its_own_step():
    stage = model(trim_step_mv=8.0, trim_step_low_mv=6.0)
    assert stage.thresholds(1, 1) == pytest.approx((108.0, -106.0))


def test_codes_saturate():
    assert model().thresholds(20, -20) == pytest.approx((100.0 + 56.0, -100.0 + 64.0))


def test_trim_codes_move_the_decisions():
    assert model().convert(-110.0, 0, 0)[0] == -1
    assert model().convert(-110.0, 0, 2)[0] == 0
    assert model().convert(110.0, 0, 0)[0] == 1
    assert model().convert(110.0, 2, 0)[0] == 0


def test_forced_offsets_add_to_the_thresholds():
    stage = StageModel(force_high_mv=50.0, force_low_mv=-30.0)
    assert stage.thresholds(0, 0) == pytest.approx((150.0, -130.0))


def test_range_flags_follow_the_residue():
    stage = model()
    assert stage.convert(101.0, 1, 0)[2:] == (True, False)
    assert stage.convert(-101.0, 0, 1)[2:] == (False, True)
    assert stage.convert(99.0)[2:] == (False, False)


# sampling

def test_tracking_error_on_its_own_tone():
    parameters = StageParameters(tracking_mv=0.05, tracking_tone_mv=200.0, tracking_tone_mhz=39.0625)
    count, cycles = 64, 25
    theta = 2 * np.pi * cycles * np.arange(count) / count
    vin = 200.0 * np.sin(theta)
    slope = 200.0 * 2 * np.pi * 39.0625e-3 * np.cos(theta)
    error = StageModel(parameters).sample(vin, slope) - vin
    basis = np.column_stack([np.ones(count), vin, slope])
    left = error - basis @ np.linalg.lstsq(basis, error, rcond=None)[0]
    assert np.sqrt(np.mean(left ** 2)) == pytest.approx(0.05, rel=1e-6)


def test_tracking_sign_flips_the_error():
    plus = StageModel(StageParameters(tracking_mv=0.05)).sample(150.0, 30.0) - 150.0
    minus = StageModel(StageParameters(tracking_mv=-0.05)).sample(150.0, 30.0) - 150.0
    assert plus > 0 and minus == pytest.approx(-plus)


def test_memory_follows_the_previous_plates():
    stage = model(memory=1e-3)
    code, residue, _, _ = stage.convert(250.0)
    assert (code, residue) == (1, 100.0)
    sampled = stage.sample(0.0)
    assert sampled == pytest.approx(1e-3 * (400.0 - 100.0))


def test_noise_only_when_asked():
    quiet = model(noise_uv=300.0)
    assert quiet.convert(10.0)[1] == 20.0
    draws = [model(noise_uv=300.0).convert(10.0, noisy=True)[1] for _ in range(2)]
    assert draws[0] == draws[1] != 20.0
    spread = StageModel(StageParameters(noise_uv=300.0), seed=3)
    residues = np.array([spread.convert(10.0, noisy=True)[1] for _ in range(4000)])
    assert np.std(residues) == pytest.approx(2 * 0.3, rel=0.05)
