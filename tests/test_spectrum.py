import numpy as np
import pytest

from boorza import spectrum
from boorza.spectrum import SpectrumError

COUNT = 8192
CYCLES = 3271


def sine(amplitude=1.0, cycles=CYCLES, count=COUNT, phase=0.4):
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(count) / count + phase)


# known answers

def test_sine_with_white_noise():
    noise = np.random.default_rng(5).normal(0.0, 0.01, COUNT)
    result = spectrum.analyse(sine() + 0.25 + noise, CYCLES)
    assert result.sndr_db == pytest.approx(10 * np.log10(0.5 / 1e-4), abs=0.2)
    assert result.signal == pytest.approx(0.5, rel=1e-3)


def test_ideal_ten_bit_quantisation():
    lsb = 2.0 / 1024
    levels = (np.clip(np.floor(sine(10 ** (-1 / 20)) / lsb), -512, 511) + 0.5) * lsb
    assert spectrum.sndr_db(levels, CYCLES) == pytest.approx(6.02 * 10 + 1.76 - 1.0, abs=0.2)


def test_third_harmonic_alone():
    theta = 2 * np.pi * CYCLES * np.arange(COUNT) / COUNT
    record = np.sin(theta) + 0.01 * np.sin(3 * theta + 1.1)
    result = spectrum.analyse(record, CYCLES)
    assert result.sndr_db == pytest.approx(40.0, abs=1e-9)
    assert result.sfdr_db == pytest.approx(40.0, abs=1e-9)
    assert result.spur_bin == 3 * CYCLES - COUNT


def test_larger_of_two_spurs_sets_the_sfdr():
    theta = 2 * np.pi * CYCLES * np.arange(COUNT) / COUNT
    for second, third in ((0.02, 0.01), (0.01, 0.02)):
        record = np.sin(theta) + second * np.sin(2 * theta) + third * np.sin(3 * theta)
        result = spectrum.analyse(record, CYCLES)
        assert result.sfdr_db == pytest.approx(-20 * np.log10(max(second, third)), abs=1e-9)
        assert result.sndr_db == pytest.approx(-10 * np.log10(second ** 2 + third ** 2), abs=1e-9)


def test_error_rms_is_in_record_units():
    theta = 2 * np.pi * CYCLES * np.arange(COUNT) / COUNT
    result = spectrum.analyse(np.sin(theta) + 0.004 * np.sin(3 * theta), CYCLES)
    assert result.error_rms == pytest.approx(0.004 / np.sqrt(2), rel=1e-9)


# bad records

@pytest.mark.parametrize("record", [[], np.zeros((64, 2)), sine(count=1000, cycles=391)])
def test_empty_or_misshapen_record_fails(record):
    with pytest.raises(SpectrumError):
        spectrum.analyse(record, 391)


def test_nan_fails():
    record = sine()
    record[17] = np.nan
    with pytest.raises(SpectrumError):
        spectrum.analyse(record, CYCLES)


def test_cycles_sharing_a_factor_with_the_length_fail():
    with pytest.raises(SpectrumError):
        spectrum.analyse(sine(cycles=3272), 3272)


def test_tone_between_bins_fails():
    with pytest.raises(SpectrumError, match="not coherent"):
        spectrum.analyse(sine(cycles=3271.4), CYCLES)


def test_wrong_cycles_fail():
    with pytest.raises(SpectrumError, match="largest bin"):
        spectrum.analyse(sine(), 3269)


def test_record_without_error_has_no_sndr():
    result = spectrum.Spectrum(np.array([0.0, 0.5, 0.0]), 1, 0.5, 0.0, 0.0, 0)
    with pytest.raises(SpectrumError):
        result.sndr_db


def test_png_is_written(tmp_path):
    noise = np.random.default_rng(1).normal(0.0, 1e-3, COUNT)
    path = tmp_path / "spectrum.png"
    spectrum.write_png(spectrum.analyse(sine() + noise, CYCLES), path, full_scale=1.0)
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
