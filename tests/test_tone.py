import importlib.util
import json
import shutil

import numpy as np
import pytest

from boorza import tone
from boorza.conversions import MeasurementError
from boorza.raw import RawFileError
from conftest import CASES, SOURCES


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    spec = importlib.util.spec_from_file_location("make_tone_cases", SOURCES / "make_tone_cases.py")
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    folder = tmp_path_factory.mktemp("tone")
    generator.main(folder)
    return folder, json.loads((folder / "tone_expected.json").read_text())


def measured(folder, name):
    return tone.measure(tone.load(folder / f"{name}.raw"), 1.2, 0.4)


def test_known_tone(runs):
    folder, expected = runs
    figures = measured(folder, "tone_clean")
    for name in ("tracking_rms_mv", "tracking_worst_mv", "tracking_delay_ps", "window_ns",
                 "window_constants"):
        assert figures[name] == pytest.approx(expected["tone_clean"][name], rel=1e-3), name
    assert figures["memory_mv"] < 1e-5


def test_memory_leaves_the_tracking_error_alone(runs):
    folder, expected = runs
    figures = measured(folder, "tone_memory")
    for name in ("memory_mv", "tracking_rms_mv", "tracking_worst_mv"):
        assert figures[name] == pytest.approx(expected["tone_memory"][name], rel=1e-3), name


def test_lagging_plates_give_a_negative_coefficient(runs):
    folder, _ = runs
    samples = tone.collect(tone.load(folder / "tone_memory.raw"), 1.2)
    assert tone.memory(samples) == pytest.approx(-1.5e-4, rel=1e-3)


@pytest.mark.parametrize("name", ["tone_memory_s", "tone_memory_a"])
def test_memory_of_unequal_capacitors(runs, name):
    folder, expected = runs
    assert measured(folder, name)["memory_mv"] == pytest.approx(expected[name]["memory_mv"], rel=1e-3)


@pytest.mark.parametrize("name", ["tone_spike_up", "tone_spike_down"])
def test_worst_error_of_either_sign(runs, name):
    folder, expected = runs
    figures = measured(folder, name)
    assert figures["tracking_worst_mv"] == pytest.approx(expected[name]["tracking_worst_mv"], rel=1e-3)
    assert figures["tracking_rms_mv"] == pytest.approx(expected[name]["tracking_rms_mv"], rel=1e-3)


@pytest.mark.parametrize("name, message", [
    ("tone_swapped", "gain 0.998"),
    ("tone_leading", "leads the source by 20 ps"),
    ("tone_short", "only 61 whole conversions"),
])
def test_bad_run_fails(runs, name, message):
    folder, _ = runs
    with pytest.raises(MeasurementError, match=message):
        measured(folder, name)


def test_missing_vector_fails(runs):
    folder, _ = runs
    with pytest.raises(RawFileError, match="vector missing: bap"):
        tone.load(folder / "tone_no_bap.raw")


def test_flat_source_fails(runs):
    folder, _ = runs
    vectors = tone.load(folder / "tone_clean.raw")
    vectors["vsource"] = np.full_like(vectors["vsource"], 1e-3)
    with pytest.raises(MeasurementError, match="no tone"):
        tone.measure(vectors, 1.2, 0.4)


def test_main_prints_figures(runs, tmp_path, monkeypatch, capsys):
    folder, expected = runs
    shutil.copy(folder / "tone_clean.raw", tmp_path / tone.RAW_NAME)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_VREF", "0.4")
    assert tone.main([]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(lines) == set(tone.FIGURES)
    assert float(lines["tracking_rms_mv"]) == pytest.approx(expected["tone_clean"]["tracking_rms_mv"],
                                                            rel=1e-3)


@pytest.mark.parametrize("source", [None, "random.raw", "garbled_header.raw"])
def test_main_fails_without_a_readable_run(source, tmp_path, monkeypatch, capsys):
    if source:
        shutil.copy(CASES / source, tmp_path / tone.RAW_NAME)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert tone.main([]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "tone: error" in captured.err
