import json

import numpy as np
import pytest

from boorza import model_bench, stage_post
from boorza.conversions import MeasurementError, find_conversions, pin_reference
from boorza.raw import RawFileError
from boorza.residue import analyse, code_offsets
from boorza.trim import BenchError
from conftest import CASES
from test_conversions import _run_post

VDD = 1.2
NOMINAL = 0.4


@pytest.fixture
def small():
    return stage_post.load(CASES / "stage_small.raw")


@pytest.fixture
def pins():
    return stage_post.load(CASES / "stage_pins.raw"), json.loads((CASES / "stage_pins.json").read_text())


def without_vref(data):
    # renamed in the header, which keeps the binary data readable
    return data.replace(b"\tvref\tvoltage", b"\tvrex\tvoltage")


# Mean over the conversions

def test_pin_reference_is_the_mean_from_the_first_sample_to_the_last_phi2_fall(small, stage_expected):
    conversions = find_conversions(small, VDD)
    vref = pin_reference(small, conversions, NOMINAL)
    assert vref * 1e3 == pytest.approx(stage_expected["vref_pins_mv"], abs=1e-9)
    # neither the DC level between the dips nor the level at a sampling instant
    assert vref < 0.398 - 1e-4
    at_samples = np.interp(conversions.sample_time, small["time"], small["vref"])
    assert np.all(np.abs(at_samples - vref) > 1e-4)


def test_pin_reference_window_follows_the_startup(small):
    # Starting later drops one period's dip from a shorter window.
    early = pin_reference(small, find_conversions(small, VDD), NOMINAL)
    late = pin_reference(small, find_conversions(small, VDD, startup=40e-9), NOMINAL)
    assert late != pytest.approx(early, abs=1e-7)


# Code offsets against the pin reference

def test_code_offsets_equal_only_against_the_pin_reference(pins):
    vectors, expected = pins
    figures, notes, conversions, report, _, vref = stage_post.measure(
        vectors, VDD, NOMINAL, startup=expected["startup_ns"] * 1e-9, min_conversions=10)
    # this case saves no CODEB, so only the code's time is left out
    assert notes == ["code_latest_ns: the run saved no codeb vector"]
    assert figures["conversions"] == 12 and figures["faulty_conversions"] == 0
    assert figures["vref_pins_mv"] == pytest.approx(expected["vref_pins_mv"], abs=1e-9)
    for name in stage_post.OFFSET_FIGURES.values():
        assert figures[name] == pytest.approx(expected["offset_mv"], abs=1e-9)
    assert figures["mean_error_mv"] == pytest.approx(expected["offset_mv"] / 2, abs=1e-9)
    assert figures["gain"] == pytest.approx(2.0, abs=1e-9)

    # Against the nominal the offsets step by the 6.2 mV drop from code to code.
    drop = NOMINAL - vref
    assert drop == pytest.approx(6.2e-3, abs=0.1e-3)
    nominal = code_offsets(conversions, analyse(conversions, NOMINAL), NOMINAL)
    for d in (-1, 0, 1):
        assert nominal[d] == pytest.approx(expected["offset_mv"] / 1e3 + d * drop, abs=1e-12)


def test_post_prints_the_pin_reference(tmp_path, pins):
    _, expected = pins
    (tmp_path / "stage.raw").write_bytes((CASES / "stage_pins.raw").read_bytes())
    run = _run_post(tmp_path, args=["--startup-ns", "60", "--conversions", "12"])
    assert run.returncode == 0, run.stderr
    printed = {name: float(value) for name, value in (line.split(" = ") for line in run.stdout.splitlines())}
    assert printed["vref_pins_mv"] == pytest.approx(expected["vref_pins_mv"], abs=1e-3)
    for name in stage_post.OFFSET_FIGURES.values():
        assert printed[name] == pytest.approx(-3.0, abs=1e-5)


def test_nominal_only_bounds_the_pin_reference(tmp_path):
    (tmp_path / "stage.raw").write_bytes((CASES / "stage_small.raw").read_bytes())
    outputs = set()
    for nominal in ("0.39", "0.4", "0.405"):
        run = _run_post(tmp_path, extra_env={"SIGNOFF_VREF": nominal})
        assert run.returncode == 0, run.stderr
        outputs.add(run.stdout)
    assert len(outputs) == 1


# Failures

def test_raw_without_vref_fails(tmp_path):
    (tmp_path / "stage.raw").write_bytes(without_vref((CASES / "stage_small.raw").read_bytes()))
    run = _run_post(tmp_path)
    assert run.returncode != 0 and run.stdout == ""
    assert "vector missing: vref" in run.stderr


def test_vectors_without_vref_fail(small):
    vectors = {name: values for name, values in small.items() if name != "vref"}
    with pytest.raises(MeasurementError, match="vector missing: vref"):
        stage_post.measure(vectors, VDD, NOMINAL, min_conversions=10)


@pytest.mark.parametrize("scale", [0.9, 1.05, -1.0, 0.0])
def test_pin_reference_far_from_the_nominal_fails(small, scale):
    vectors = dict(small, vref=small["vref"] * scale)
    with pytest.raises(MeasurementError, match="from the nominal 400 mV"):
        stage_post.measure(vectors, VDD, NOMINAL, min_conversions=10)


def test_post_with_a_far_nominal_fails(tmp_path):
    (tmp_path / "stage.raw").write_bytes((CASES / "stage_small.raw").read_bytes())
    run = _run_post(tmp_path, extra_env={"SIGNOFF_VREF": "0.36"})
    assert run.returncode != 0 and run.stdout == ""
    assert "397.8 mV" in run.stderr and "nominal 360 mV" in run.stderr


# The model's transfer

@pytest.fixture
def transfer(tmp_path, monkeypatch):
    """measure_transfer on a raw file put in place of the residue deck's run."""
    monkeypatch.setattr(model_bench, "deck_text", lambda *args: "")
    monkeypatch.setattr(model_bench, "run", lambda *args: "")

    def measure(data, nominal=NOMINAL):
        (tmp_path / model_bench.RESIDUE_RAW).write_bytes(data)
        return model_bench.measure_transfer(tmp_path, None, None, VDD, nominal)
    return measure


def test_model_transfer_against_the_pin_reference(transfer, pins):
    _, expected = pins
    gain, offsets, overshoot, worst, vref = transfer((CASES / "stage_pins.raw").read_bytes())
    assert vref * 1e3 == pytest.approx(expected["vref_pins_mv"], abs=1e-9)
    assert gain == pytest.approx(2.0, abs=1e-9)
    assert offsets == pytest.approx((-3.0, -3.0, -3.0), abs=1e-6)
    assert overshoot == pytest.approx((0.0, 0.0, 0.0, 0.0), abs=1e-6)
    assert worst < 1e-6

    # the same residues against the nominal give offsets that step by the drop
    conversions = find_conversions(pins[0], VDD, model_bench.STARTUP)
    _, nominal, *_ = model_bench.fit_transfer(conversions.vin * 1e3, conversions.vres * 1e3,
                                              conversions.code, NOMINAL * 1e3)
    step = (NOMINAL - vref) * 1e3
    assert nominal == pytest.approx((-3.0 - step, -3.0, -3.0 + step), abs=1e-6)


def test_model_transfer_without_vref_fails(transfer):
    with pytest.raises(RawFileError, match="vector missing: vref"):
        transfer(without_vref((CASES / "stage_pins.raw").read_bytes()))


def test_model_transfer_far_from_the_nominal_fails(transfer):
    with pytest.raises(BenchError, match="from the nominal 440 mV"):
        transfer((CASES / "stage_pins.raw").read_bytes(), nominal=0.44)
