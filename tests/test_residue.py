import numpy as np
import pytest

from boorza.conversions import Conversions, MeasurementError
from boorza.residue import (analyse, code_offsets, fit_gain, largest, largest_magnitude, out_of_order,
                            reconstruction_error, smallest, subrange_lines)
from conftest import CASES

VREF = 0.4


def sweep(name):
    table = np.genfromtxt(CASES / name, delimiter=",", names=True)
    return table["vin"], table["code"].astype(int), table["vres"]


def as_conversions(vin, code, vres, crossing=None, both_high=None):
    count = len(vin)
    return Conversions(
        sample_time=np.arange(count) * 1e-8,
        vin=np.asarray(vin, dtype=float),
        code=np.asarray(code, dtype=int),
        both_high=np.zeros(count, dtype=bool) if both_high is None else np.asarray(both_high),
        vres=np.asarray(vres, dtype=float),
        crossing=np.ones(count, dtype=bool) if crossing is None else np.asarray(crossing),
        fine_ns=np.full(count, 1.5),
        e2_ns=np.full(count, 3.5),
        e2_margin_ns=np.full(count, 1.2),
        phi2_fall=np.arange(count) * 1e-8 + 9.7e-9,
    )


# Known gain and bow

def test_gain_and_bow_known_answer():
    report = analyse(as_conversions(*sweep("residue_bow.csv")), VREF)
    assert report.gain == pytest.approx(1.995, abs=1e-4)
    assert report.inl_mv == pytest.approx(0.4, rel=0.05)
    assert not report.flipped
    assert not np.any(report.faulty)


def test_gain_and_inl_catch_a_factor_of_two():
    vin, code, vres = sweep("residue_bow.csv")
    base = analyse(as_conversions(vin, code, vres), VREF)
    ideal = 1.995 * vin - code * VREF
    doubled = analyse(as_conversions(vin, code, ideal + 2 * (vres - ideal)), VREF)
    assert doubled.inl_mv == pytest.approx(2 * base.inl_mv, rel=1e-6)
    shallow = analyse(as_conversions(vin, code, vres - vin), VREF)
    assert shallow.gain == pytest.approx(0.995, abs=1e-4)


def test_gain_ignores_offsets_per_code():
    vin, code, _ = sweep("residue_bow.csv")
    vres = 2.003 * vin - code * VREF + np.select([code == -1, code == 0], [0.012, -0.007], 0.003)
    gain, offsets = fit_gain(vin, vres, code)
    assert gain == pytest.approx(2.003, abs=1e-12)
    assert offsets[-1] == pytest.approx(VREF + 0.012, abs=1e-12)
    assert offsets[0] == pytest.approx(-0.007, abs=1e-12)


def test_offsets_per_code_known_answer():
    vin, code, _ = sweep("residue_bow.csv")
    vres = 2 * vin - code * VREF + np.select([code == -1, code == 0], [0.012, -0.007], 0.003)
    conversions = as_conversions(vin, code, vres)
    offsets = code_offsets(conversions, analyse(conversions, VREF), VREF)
    assert offsets[-1] == pytest.approx(0.012, abs=1e-12)
    assert offsets[0] == pytest.approx(-0.007, abs=1e-12)
    assert offsets[1] == pytest.approx(0.003, abs=1e-12)


def test_offsets_per_code_skip_unfitted_conversions():
    vin, code, _ = sweep("residue_bow.csv")
    vres = 2 * vin - code * VREF
    missed = code == 1
    vres = np.where(missed & (vin > 0.3), vres + 0.2, vres)
    crossing = ~(missed & (vin > 0.3))
    conversions = as_conversions(vin, code, vres, crossing=crossing)
    offsets = code_offsets(conversions, analyse(conversions, VREF), VREF)
    assert offsets[1] == pytest.approx(0.0, abs=1e-12)


# Flipped residue

def test_flipped_residue_caught():
    report = analyse(as_conversions(*sweep("residue_flipped.csv")), VREF)
    assert report.flipped
    assert report.gain < 0
    assert np.all(report.faulty)


def test_one_flipped_subrange_caught():
    vin, code, vres = sweep("residue_bow.csv")
    vres = np.where(code == 0, -vres, vres)
    report = analyse(as_conversions(vin, code, vres), VREF)
    assert report.gain < 0
    assert np.array_equal(report.faulty, code == 0)
    assert all("flipped residue" in r for r, c in zip(report.reasons, code) if c == 0)


# Faulty-conversion rules

def clean_ramp():
    vin = np.linspace(-0.39, 0.39, 40)
    code = np.where(vin > 0.1, 1, np.where(vin < -0.1, -1, 0))
    return vin, code, 2 * vin - code * VREF


def test_clean_ramp_has_no_fault():
    report = analyse(as_conversions(*clean_ramp()), VREF)
    assert not np.any(report.faulty)
    assert report.inl_mv == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("error_mv, faulty", [(24.0, False), (26.0, True), (-26.0, True)])
def test_reconstruction_limit(error_mv, faulty):
    vin, code, vres = clean_ramp()
    vres[20] += 2 * error_mv * 1e-3
    report = analyse(as_conversions(vin, code, vres), VREF)
    assert report.error[20] == pytest.approx(error_mv * 1e-3)
    assert report.faulty[20] == faulty
    assert np.count_nonzero(report.faulty) == int(faulty)


def test_residue_beyond_range():
    # Code 0 held up to 0.213 V is a threshold error the redundancy covers, so
    # only the residue range can flag it.
    vin = np.array([-0.3, -0.25, -0.2, 0.0, 0.05, 0.213, 0.22, 0.25, 0.3])
    code = np.array([-1, -1, -1, 0, 0, 0, 1, 1, 1])
    vres = 2 * vin - code * VREF
    assert analyse(as_conversions(vin, code, vres), VREF).reasons[5] == "residue beyond range"
    vin[5] = 0.212
    vres = 2 * vin - code * VREF
    assert not np.any(analyse(as_conversions(vin, code, vres), VREF).faulty)


def test_missed_crossing_and_both_high():
    vin, code, vres = clean_ramp()
    crossing = np.ones(len(vin), dtype=bool)
    crossing[3] = False
    both_high = np.zeros(len(vin), dtype=bool)
    both_high[30] = True
    report = analyse(as_conversions(vin, code, vres, crossing, both_high), VREF)
    assert np.flatnonzero(report.faulty).tolist() == [3, 30]
    assert report.reasons[3] == "missed crossing"
    assert report.reasons[30].startswith("DH and DL both high")
    assert not report.fitted[3] and not report.fitted[30]


@pytest.mark.parametrize("codes, broken", [
    ([-1, -1, 1, -1, -1, 0, 0], [2]),
    ([0, 0, 1, 1, -1, 1, 1], [4]),
    ([-1, 0, -1, 0, 1, 1], [1]),
    ([-1, -1, 0, 0, 1, 1], []),
])
def test_out_of_order_counts_each_swap_once(codes, broken):
    vin = np.linspace(-0.3, 0.3, len(codes))
    assert np.flatnonzero(out_of_order(vin, np.array(codes))).tolist() == broken
    shuffled = np.random.default_rng(3).permutation(len(codes))
    flagged = out_of_order(vin[shuffled], np.array(codes)[shuffled])
    assert len(np.flatnonzero(flagged)) == len(broken)


def test_equal_inputs_in_either_code_order():
    vin = np.array([0.1, 0.1, 0.2])
    assert not np.any(out_of_order(vin, np.array([1, 0, 1])))


def test_empty_subrange_leaves_gain_unmeasured():
    vin, code, vres = clean_ramp()
    keep = code != 0
    report = analyse(as_conversions(vin[keep], code[keep], vres[keep]), VREF)
    assert report.gain is None and report.inl_mv is None
    assert any("no conversion in the sub-range of code +0" in problem for problem in report.problems)


def test_no_crossing_is_all_faulty_and_unfitted():
    vin, code, vres = clean_ramp()
    report = analyse(as_conversions(vin, code, vres, crossing=np.zeros(len(vin), dtype=bool)), VREF)
    assert report.gain is None and report.inl_mv is None
    assert np.all(report.faulty)
    assert all("missed crossing" in reason for reason in report.reasons)


def test_reconstruction_sign():
    assert reconstruction_error(0.25, 0.11, 1, VREF) == pytest.approx(0.005)


# Worst-of helpers

@pytest.mark.parametrize("values", [[0.2, -0.9, 0.5], [0.5, -0.9, 0.2], [-0.9, 0.5, 0.2]])
def test_worst_helpers_in_any_order(values):
    assert largest(values) == 0.5
    assert smallest(values) == -0.9
    assert largest_magnitude(values) == 0.9


@pytest.mark.parametrize("values", [[], [1.0, np.nan]])
def test_worst_of_nothing_fails(values):
    with pytest.raises(MeasurementError):
        largest(values)
    with pytest.raises(MeasurementError):
        smallest(values)


@pytest.mark.parametrize("worst", [-1, 1])
def test_inl_takes_the_worst_subrange(worst):
    vin, code, vres = clean_ramp()
    for d, bow in ((-1, 0.3e-3), (0, 0.5e-3), (1, 0.3e-3)):
        chosen = code == d
        u = np.linspace(-1, 1, np.count_nonzero(chosen))
        vres[chosen] += (2.0e-3 if d == worst else bow) * u ** 2
    lines = subrange_lines(vin, vres, code)
    report = analyse(as_conversions(vin, code, vres), VREF)
    assert report.inl_mv == pytest.approx(lines[worst].deviation / 2 * 1e3)
    assert lines[worst].deviation > 2 * max(lines[d].deviation for d in lines if d != worst)
