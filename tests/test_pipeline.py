import numpy as np
import pytest

from boorza import pipeline
from boorza.model import StageModel, StageParameters
from boorza.spectrum import analyse

COUNT = 1024
CYCLES = 401


# engine rule

@pytest.mark.parametrize("code, fh, fl, votes", [
    (0, True, False, (-1, 0)),
    (1, False, True, (1, 0)),
    (0, False, True, (0, -1)),
    (-1, True, False, (0, 1)),
    (1, True, False, (0, 0)),
    (-1, False, True, (0, 0)),
    (0, False, False, (0, 0)),
])
def test_votes_follow_the_event_table(code, fh, fl, votes):
    assert pipeline.window_votes(code, fh, fl) == votes


def test_step_saturates():
    assert pipeline.step(7, 5) == 7
    assert pipeline.step(-8, -5) == -8
    assert pipeline.step(2, 0) == 2


@pytest.mark.parametrize("force_high, force_low", [(40.0, -30.0), (-30.0, 40.0)])
def test_settling_brings_forced_thresholds_back(force_high, force_low):
    stage = StageModel(force_high_mv=force_high, force_low_mv=force_low, seed=4)
    code_high, code_low, windows = pipeline.settle(stage)
    upper, lower = stage.thresholds(code_high, code_low)
    assert abs(upper - 100.0) <= 8.0 and abs(lower + 100.0) <= 8.0
    assert np.sign(code_high) == -np.sign(force_high)
    assert np.sign(code_low) == np.sign(force_low)
    assert windows >= pipeline.HOLD_WINDOWS


# Parameters the model bench measured at ff_hot on commit 9935880. Each comparator's two events are about
# as frequent at balance there, and with an 11 mV trim step the engine dithers over three codes.
BALANCED = dict(vref_mv=397.8, gain=1.99885, offset_mv=(5.01, 4.72, 4.43), overshoot_mv=(0.0, 0.0, 1.157, -7.14),
                threshold_high_mv=99.69, threshold_low_mv=-99.69, trim_step_mv=11.17, range_high_mv=180.81,
                range_low_mv=-180.81, noise_uv=307.4)


def test_a_dither_over_three_codes_settles():
    stage = StageModel(StageParameters(**BALANCED), seed=pipeline.CALIBRATION_SEED)
    code_high, code_low, windows = pipeline.settle(stage)
    assert -1 <= code_high <= 1 and -1 <= code_low <= 1
    assert windows >= 2 * pipeline.HOLD_WINDOWS


def test_a_walk_still_moving_at_the_limit_fails():
    stage = StageModel(force_high_mv=40.0, force_low_mv=-30.0, seed=4)
    with pytest.raises(pipeline.PipelineError, match="still moving"):
        pipeline.settle(stage, limit=pipeline.HOLD_WINDOWS - 1)


def test_held_code_takes_the_lower_on_a_tie():
    assert pipeline.held_code([2, 3, 3, 2]) == 2
    assert pipeline.held_code([2, 3, 3]) == 3


# back end

def test_back_end_levels_and_saturation():
    lsb = 800.0 / 512
    assert pipeline.back_end(0.0, 400.0) == pytest.approx(lsb / 2)
    assert pipeline.back_end(-0.1, 400.0) == pytest.approx(-lsb / 2)
    assert pipeline.back_end(450.0, 400.0) == pytest.approx(400.0 - lsb / 2)
    assert pipeline.back_end(-450.0, 400.0) == pytest.approx(-400.0 + lsb / 2)


def test_ideal_pipeline_is_ten_bits():
    vin, slope = pipeline.tone(400.0, CYCLES, COUNT)
    record = pipeline.convert(StageParameters(), 0, 0, vin, slope)
    assert analyse(record, CYCLES).sndr_db == pytest.approx(6.02 * 10 + 1.76 - 1.0, abs=0.3)


def test_gain_error_leaves_steps_of_known_size():
    # with the ideal gain of 2 in the reconstruction, a code D lands (G - 2) D Vref / 2 off
    vin = np.array([-250.0, 50.0, 250.0])
    record = pipeline.convert(StageParameters(gain=1.99), 0, 0, vin, np.zeros(3), quantise=False)
    expected = 1.99 * vin / 2 - 0.5 * (1.99 - 2.0) * np.array([-1, 0, 1]) * 400.0
    assert record == pytest.approx(expected)


def test_terms_and_whole_error():
    parameters = StageParameters(noise_uv=300.0, gain=1.995, tracking_mv=0.01)
    result = pipeline.run(parameters, CYCLES, COUNT)
    assert result.terms_uv["noise"] == pytest.approx(300.0, rel=0.1)
    assert result.terms_uv["threshold"] < 1e-3
    assert result.terms_uv["memory"] < 1e-3
    assert 100.0 < result.terms_uv["gain"] < 500.0
    rss = np.sqrt(result.quantisation_uv ** 2 + sum(v ** 2 for v in result.terms_uv.values()))
    assert result.error_uv == pytest.approx(rss, rel=0.15)
    names = [name for name, _ in result.figures()]
    assert names[0] == "sndr_db" and "noise_error_uvrms" in names


# saved parameters

def test_saved_parameters_round_trip(tmp_path):
    import json
    from dataclasses import asdict

    parameters = StageParameters(gain=1.995, offset_mv=(-1.0, 0.5, 2.0), overshoot_mv=(0.0, 0.0, 1.0))
    path = tmp_path / "model_parameters.json"
    path.write_text(json.dumps(asdict(parameters)))
    assert pipeline.load_parameters(path) == parameters


def test_plot_from_missing_or_garbled_parameters_fails(tmp_path):
    assert pipeline.main([str(tmp_path / "absent.json"), str(tmp_path / "out.png")]) == 1
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"gain": 1.99, "offset_mv": [0, 0, 0], "overshoot_mv": [0], "colour": 3}')
    assert pipeline.main([str(garbled), str(tmp_path / "out.png")]) == 1
    assert not (tmp_path / "out.png").exists()
