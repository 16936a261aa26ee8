import numpy as np
import pytest

from boorza import stage_post
from boorza.conversions import MeasurementError
from boorza.model import StageModel, StageParameters
from boorza.residue import analyse
from test_residue import as_conversions

VREF = 0.4
BOWED = StageParameters(gain=1.996, offset_mv=(-4.0, -2.0, -1.0), overshoot_mv=(0.0, 0.0, 0.0, -60.0))


def stage_run(parameters=BOWED):
    vin_mv = np.linspace(-390.0, 390.0, 79)
    model = StageModel(parameters)
    code = model.decide(vin_mv)
    vres = model.residue(vin_mv, code) / 1e3
    conversions = as_conversions(vin_mv / 1e3, code, vres)
    return conversions, analyse(conversions, VREF)


def test_same_model_agrees():
    conversions, report = stage_run()
    assert report.inl_mv > 0.1
    model_inl, error = stage_post.model_error(conversions, report, VREF, BOWED)
    assert model_inl == pytest.approx(report.inl_mv, rel=1e-9)
    assert error == pytest.approx(0.0, abs=1e-9)


def test_straight_model_misses_the_whole_bow():
    conversions, report = stage_run()
    straight = StageParameters(gain=1.996, offset_mv=(-4.0, -2.0, -1.0))
    model_inl, error = stage_post.model_error(conversions, report, VREF, straight)
    assert model_inl == pytest.approx(0.0, abs=1e-9)
    assert error == pytest.approx(report.inl_mv, rel=1e-9)


def test_doubled_bow_caught():
    conversions, report = stage_run()
    doubled = StageParameters(gain=1.996, offset_mv=(-4.0, -2.0, -1.0),
                              overshoot_mv=(0.0, 0.0, 0.0, -120.0))
    model_inl, error = stage_post.model_error(conversions, report, VREF, doubled)
    assert model_inl == pytest.approx(2 * report.inl_mv, rel=0.02)
    assert error == pytest.approx(report.inl_mv, rel=0.05)


def test_unmeasured_transistor_figure_fails():
    conversions, report = stage_run()
    report.inl_mv = None
    with pytest.raises(MeasurementError):
        stage_post.model_error(conversions, report, VREF, BOWED)


def test_missing_environment_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(MeasurementError, match="SIGNOFF_HEADER"):
        stage_post.model_parameters(tmp_path, 1.2, VREF)
