import importlib.util
from types import SimpleNamespace

import numpy as np
import pytest

from boorza import model_bench, tone
from boorza.model import StageModel, StageParameters
from boorza.trim import BenchError
from conftest import SOURCES

NOISE_OUTPUT = """\
input_uvrms below is an estimate from .noise, not a transient noise run
preamp_gain = 1.234000e+01
sampling_uvrms = 1.210000e+02
next_stage_uvrms = 8.500000e+01
transfer_uvrms = 1.210000e+02
detector_x_uvrms = 3.960000e+02
detector_uvrms = 1.980000e+02
ramp_uvrms = 1.350000e+02
input_uvrms = 3.063000e+02
"""


# deck

@pytest.fixture
def corner(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.lib models.lib mos_tt\n" + "".join(
        f".param {name}={value}\n" for name, value in
        (("vdd", 1.08), ("vcm", 0.6), ("vref", 0.4), ("fclk", 1e8), ("rsource", 50), ("ibias", 2e-5))))
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ladder A B\nr1 A B 1k\n.ends ladder\n")
    return header, netlist


def write_deck(folder, body):
    deck = folder / "benches" / "bench.sp"
    deck.parent.mkdir(exist_ok=True)
    (folder / "benches" / "fixture.spice").write_text("* fixture\n")
    deck.write_text("* title line\n" + body)
    return deck


def test_deck_takes_the_corner(tmp_path, corner):
    header, netlist = corner
    deck = write_deck(tmp_path, ".lib cornerMOSlv.lib mos_tt\n.include sg13g2_stdcell.spice\n"
                                ".include ../ip/ladder.spice\n.include fixture.spice\n"
                                ".param vdd=1.2 vcm=0.6\n.param cycles=25\nv1 a 0 {vdd}\n.end\n")
    lines = model_bench.deck_text(deck, header, netlist).splitlines()
    assert lines[:3] == ["* title line", f".include {header}", f".include {netlist}"]
    assert f".include {tmp_path / 'benches' / 'fixture.spice'}" in lines
    assert ".param cycles=25" in lines
    text = "\n".join(lines)
    assert "vdd=1.2" not in text and ".lib" not in text
    assert "stdcell" not in text and "ladder.spice" not in text


def test_deck_mixing_corner_and_own_parameters_fails(tmp_path, corner):
    deck = write_deck(tmp_path, ".param vdd=1.2 cycles=25\n.end\n")
    with pytest.raises(BenchError, match="corner parameters"):
        model_bench.deck_text(deck, *corner)


def test_deck_with_missing_include_fails(tmp_path, corner):
    deck = write_deck(tmp_path, ".include absent.spice\n.end\n")
    with pytest.raises(BenchError, match="does not exist"):
        model_bench.deck_text(deck, *corner)


def test_missing_or_empty_deck_fails(tmp_path, corner):
    with pytest.raises(BenchError):
        model_bench.deck_text(tmp_path / "none.sp", *corner)
    empty = tmp_path / "empty.sp"
    empty.write_text("")
    with pytest.raises(BenchError):
        model_bench.deck_text(empty, *corner)


def test_project_decks_convert(corner):
    for name in (model_bench.RESIDUE_DECK, "noise.sp", "sampler_tone.sp"):
        text = model_bench.deck_text(model_bench.BENCHES / name, *corner)
        assert "\n.lib" not in text and "vdd=1.2" not in text


def test_garbled_ngspice_output_fails(tmp_path, corner, ngspice):
    header, netlist = corner
    header.write_text(".param vdd=1.2\n")
    deck = write_deck(tmp_path, "r1 a 0 1k\nv1 a 0 1\n.control\nop\necho sampling_uvrms = 12x\n.endc\n.end\n")
    work = tmp_path / "work"
    work.mkdir()
    output = model_bench.run(work, "noise.sp", model_bench.deck_text(deck, header, netlist))
    with pytest.raises(BenchError):
        model_bench.parse_noise(output)


# noise

def test_noise_terms_are_read():
    values = model_bench.parse_noise(NOISE_OUTPUT)
    assert values["input_uvrms"] == pytest.approx(306.3)
    assert values["ramp_uvrms"] == pytest.approx(135.0)


@pytest.mark.parametrize("broken", [
    NOISE_OUTPUT.replace("ramp_uvrms = 1.350000e+02\n", ""),
    NOISE_OUTPUT.replace("3.063000e+02", "3.06e+0x"),
    NOISE_OUTPUT.replace("3.063000e+02", "nan"),
    NOISE_OUTPUT.replace("3.063000e+02", "-3.063000e+02"),
    NOISE_OUTPUT + "input_uvrms = 2.0e+02\n",
    "",
])
def test_missing_or_garbled_noise_fails(broken):
    with pytest.raises(BenchError):
        model_bench.parse_noise(broken)


# transfer

LEVELS_MV = np.array([-380, -300, -220, -140, -75, -25, 25, 75, 140, 220, 300, 380], dtype=float)


def synthetic(parameters):
    code = np.where(LEVELS_MV > 100, 1, np.where(LEVELS_MV < -100, -1, 0))
    return code, StageModel(parameters).residue(LEVELS_MV, code)


def test_transfer_fit_returns_known_parameters():
    known = StageParameters(gain=1.9935, offset_mv=(-4.0, -2.5, -1.0), overshoot_mv=(0.0, 0.0, 3.0, -5.0))
    code, residue = synthetic(known)
    gain, offsets, overshoot, worst = model_bench.fit_transfer(LEVELS_MV, residue, code, 400.0)
    assert gain == pytest.approx(1.9935, abs=1e-9)
    assert offsets == pytest.approx((-4.0, -2.5, -1.0), abs=1e-6)
    assert overshoot == pytest.approx((0.0, 0.0, 3.0, -5.0), abs=1e-5)
    assert worst < 1e-6


def test_transfer_fit_reports_what_it_cannot_follow():
    code, residue = synthetic(StageParameters(gain=1.995))
    residue[5] += 0.8
    *_, worst = model_bench.fit_transfer(LEVELS_MV, residue, code, 400.0)
    assert 0.4 < worst < 0.8


def test_transfer_fit_of_a_swapped_reference_sign_is_not_a_gain_of_two():
    code, residue = synthetic(StageParameters())
    flipped = 2 * LEVELS_MV + code * 400.0
    gain, offsets, *_ = model_bench.fit_transfer(LEVELS_MV, flipped, code, 400.0)
    assert gain == pytest.approx(2.0)
    assert offsets[0] == pytest.approx(-800.0) and offsets[2] == pytest.approx(800.0)


@pytest.mark.parametrize("case", ["missing code", "nan", "short", "unequal"])
def test_transfer_fit_of_bad_input_fails(case):
    code, residue = synthetic(StageParameters())
    vin = LEVELS_MV.copy()
    if case == "missing code":
        code = np.where(code == 1, 0, code)
    elif case == "nan":
        residue[3] = np.nan
    elif case == "short":
        vin, residue, code = vin[[0, 1, 4, 5, 10, 11]], residue[[0, 1, 4, 5, 10, 11]], code[[0, 1, 4, 5, 10, 11]]
    else:
        residue = residue[:-1]
    with pytest.raises(BenchError):
        model_bench.fit_transfer(vin, residue, code, 400.0)


# comparators

def test_trim_steps_of_the_wrong_sign_fail():
    model_bench.check_steps(7.9, 8.1)
    for high, low in ((-7.9, 8.1), (7.9, -8.1), (0.0, 8.0)):
        with pytest.raises(BenchError):
            model_bench.check_steps(high, low)


# sampler

@pytest.fixture(scope="module")
def tone_runs(tmp_path_factory):
    spec = importlib.util.spec_from_file_location("make_tone_cases", SOURCES / "make_tone_cases.py")
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    folder = tmp_path_factory.mktemp("tone")
    generator.main(folder)
    return folder


def test_tone_parameters_of_a_known_run(tone_runs):
    values = model_bench.tone_parameters(tone.load(tone_runs / "tone_memory.raw"), 1.2, 0.4)
    assert values["memory"] == pytest.approx(1.5e-4, rel=1e-3)
    assert values["tracking_tone_mv"] == pytest.approx(400.0, rel=1e-3)
    assert values["tracking_tone_mhz"] == pytest.approx(39.0625, rel=1e-3)
    assert abs(values["tracking_mv"]) == pytest.approx(values["tracking_rms_mv"])


def test_tone_parameters_of_a_broken_run_fail(tone_runs):
    with pytest.raises(Exception):
        model_bench.tone_parameters(tone.load(tone_runs / "tone_no_bap.raw"), 1.2, 0.4)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_tracking_sign_of_either_sign(sign):
    theta = 2 * np.pi * 25 * np.arange(64) / 64 + 0.3
    source = 0.2 * np.sin(theta)
    slope = 0.2 * 2.4e8 * np.cos(theta)
    samples = SimpleNamespace(source=source, slope=slope)
    error = sign * 1e-4 * (source / 0.2) ** 2 * slope / 4.8e7 + 3e-4 * source
    assert model_bench.tracking_sign(samples, error) == sign


# environment

def bench_environment(tmp_path, corner, monkeypatch):
    header, netlist = corner
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "work"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_VREF", "0.4")


def test_missing_corner_levels_fail(tmp_path, corner, monkeypatch):
    bench_environment(tmp_path, corner, monkeypatch)
    monkeypatch.delenv("SIGNOFF_VREF")
    with pytest.raises(BenchError, match="SIGNOFF_VREF"):
        model_bench.main([])


def test_unknown_option_fails():
    with pytest.raises(BenchError, match="usage"):
        model_bench.main(["--transfers"])


def test_transfer_only_runs_the_transfer_alone(tmp_path, corner, monkeypatch, capsys):
    bench_environment(tmp_path, corner, monkeypatch)
    calls = []

    def transfer(work, header, netlist, vdd, vref):
        calls.append((vdd, vref))
        return 1.9871, [-1.0, 0.5, 2.0], [0.0, 0.0, 0.25, -0.125], 0.03, 0.398

    def refused(*arguments, **keywords):
        raise AssertionError("only the transfer may run")

    monkeypatch.setattr(model_bench, "measure_transfer", transfer)
    monkeypatch.setattr(model_bench, "measure_comparators", refused)
    monkeypatch.setattr(model_bench, "measure_tone", refused)
    assert model_bench.main(["--transfer"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert calls == [(1.2, 0.4)]
    assert float(printed["gain"]) == pytest.approx(1.9871)
    assert float(printed["offset_dm1_mv"]) == pytest.approx(-1.0)
    assert float(printed["offset_dp1_mv"]) == pytest.approx(2.0)
    assert float(printed["overshoot_2_mv_per_v2"]) == pytest.approx(0.25)
    assert float(printed["vref_pins_mv"]) == pytest.approx(398.0)
