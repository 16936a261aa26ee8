import numpy as np
import pytest

from boorza import stage_post
from boorza.conversions import FLAGS, find_conversions, read_flags
from boorza.stage_post import flag_errors, wrong_flags
from conftest import CASES
from test_conversions import _run_post

VDD = 1.2
VREF = 0.4


# Flag readings from the waveforms

def logic(time, points_ns):
    t, v = zip(*points_ns)
    return np.interp(time, np.array(t) * 1e-9, v)


def three_periods(flag_pulses, last_phi2_rise=True):
    """Three 10 ns conversions (PHI2 high 5.00 to 9.75 ns), each flag high over its (start, stop) in ns."""
    time = np.arange(0, 40001) * 1e-12
    phi1e, phi2, e2, ec = [], [], [], []
    for k in range(3):
        base = 10 * k
        phi1e += [(base, 0), (base + 0.05, VDD), (base + 4.60, VDD), (base + 4.65, 0)]
        phi2 += [(base + 5.00, 0), (base + 5.05, VDD), (base + 9.70, VDD), (base + 9.75, 0)]
        e2 += [(base + 5.00, 0), (base + 5.05, VDD), (base + 8.00, VDD), (base + 8.05, 0)]
        ec += [(base + 5.30, 0), (base + 5.35, VDD), (base + 6.60, VDD), (base + 6.65, 0)]
    if last_phi2_rise:
        phi2 += [(35.00, 0), (35.05, VDD)]
    vectors = {"time": time, "phi1e": logic(time, phi1e), "phi2": logic(time, phi2),
               "e2": logic(time, e2), "ec": logic(time, ec)}
    for name in ("vin", "dh", "dl", "vres", "psup"):
        vectors[name] = np.zeros_like(time)
    for name in FLAGS:
        points = [(0.0, 0)]
        for start, stop in flag_pulses.get(name, []):
            points += [(start, 0), (start + 0.05, VDD), (stop, VDD), (stop + 0.05, 0)]
        vectors[name] = logic(time, points + [(40.0, 0)])
    return vectors


def readings(vectors):
    return read_flags(vectors, find_conversions(vectors, VDD, startup=0.0), VDD)


def test_flags_read_halfway_from_phi2_fall_to_the_next_rise():
    # PHI2 falls through half supply at 9.725 ns and rises again at 15.025 ns, so the first
    # conversion's flags are read at 12.375 ns. RL is high only while PHI2 is, and FH only
    # around the next sampling instant (14.625 ns).
    flags = readings(three_periods({"rh": [(12.0, 12.8)], "rl": [(8.5, 9.5)], "fh": [(14.3, 14.9)],
                                    "fl": [(22.2, 22.6)]}))
    assert flags["rh"].tolist() == [1, 0, 0]
    assert flags["rl"].tolist() == [0, 0, 0]
    assert flags["fh"].tolist() == [0, 0, 0]
    assert flags["fl"].tolist() == [0, 1, 0]


def test_flags_held_over_the_whole_gap_read_set():
    flags = readings(three_periods({"fh": [(8.2, 15.1), (28.2, 35.1)]}))
    assert flags["fh"].tolist() == [1, 0, 1]


def test_last_conversion_without_a_next_phi2_rise_is_not_read():
    vectors = three_periods({"rh": [(8.2, 15.1)]}, last_phi2_rise=False)
    conversions = find_conversions(vectors, VDD, startup=0.0)
    flags = read_flags(vectors, conversions, VDD)
    assert flags["rh"][:2].tolist() == [1, 0] and np.isnan(flags["rh"][2])
    count, notes = flag_errors(conversions, flags, VREF)
    assert count is None
    assert "no range flag reading for 1 of 3 conversions" in notes[0]


def test_known_answer_stage_run_reads_its_flags(stage_expected):
    vectors = stage_post.load(CASES / "stage_small.raw")
    flags = read_flags(vectors, find_conversions(vectors, VDD), VDD)
    for name in FLAGS:
        assert flags[name].tolist() == stage_expected["flags"][name]


# Flags against the held residue

RESIDUES = np.array([-0.32, -0.15, 0.0, 0.15, 0.32])
RIGHT = {"rh": [0, 0, 0, 1, 1], "rl": [1, 1, 0, 0, 0], "fh": [0, 0, 0, 0, 1], "fl": [1, 0, 0, 0, 0]}


def flags_with(changes=()):
    flags = {name: np.array(values, dtype=float) for name, values in RIGHT.items()}
    for name, index in changes:
        flags[name][index] = 1 - flags[name][index]
    return flags


def test_right_flags_give_no_error():
    assert not np.any(wrong_flags(RESIDUES, flags_with(), VREF))


# one flag set while the residue is well inside its threshold, one clear while well beyond it
@pytest.mark.parametrize("name, index", [
    ("rh", 2), ("rh", 3),
    ("rl", 2), ("rl", 1),
    ("fh", 3), ("fh", 4),
    ("fl", 1), ("fl", 0),
])
def test_each_wrong_flag_is_caught(name, index):
    wrong = wrong_flags(RESIDUES, flags_with([(name, index)]), VREF)
    assert np.flatnonzero(wrong).tolist() == [index]


def test_two_wrong_flags_in_one_conversion_count_once():
    wrong = wrong_flags(RESIDUES, flags_with([("rh", 4), ("fh", 4), ("rl", 0)]), VREF)
    assert np.flatnonzero(wrong).tolist() == [0, 4]


# Either reading is right within 10 mV of a threshold, and wrong 11 mV away.
@pytest.mark.parametrize("name, threshold, sign", [
    ("rh", 0.1, 1), ("rl", -0.1, -1), ("fh", 0.2, 1), ("fl", -0.2, -1),
])
def test_margin_around_each_threshold(name, threshold, sign):
    residues = threshold + sign * np.array([-0.011, -0.009, 0.009, 0.011])
    # the other flags are right, so only the one under test can be wrong
    flags = {other: (residues > level if above else residues < level).astype(float)
             for other, (level, above) in stage_post.flag_thresholds(VREF).items()}
    flags[name] = np.ones(4)
    assert np.flatnonzero(wrong_flags(residues, flags, VREF)).tolist() == [0]
    flags[name] = np.zeros(4)
    assert np.flatnonzero(wrong_flags(residues, flags, VREF)).tolist() == [3]


def test_thresholds_follow_vref():
    # 115 mV is beyond RH at VREF = 0.4 V but inside it at VREF = 0.5 V
    residues = np.array([0.115])
    clear = {name: np.zeros(1) for name in FLAGS}
    assert wrong_flags(residues, clear, 0.4).tolist() == [True]
    assert wrong_flags(residues, clear, 0.5).tolist() == [False]


# Through the post script

def test_flag_thresholds_follow_the_pin_reference():
    # With the pin reference raised 10 % to 437.6 mV, FH of conversion 11 (201 mV) is set 18 mV
    # inside its threshold and becomes a second error beside RH of conversion 7 (121 mV).
    vectors = stage_post.load(CASES / "stage_small.raw")
    raised = dict(vectors, vref=vectors["vref"] * 1.1)
    counts = {}
    for name, run, nominal in (("pins", vectors, 0.4), ("raised", raised, 0.44)):
        figures, *_, vref = stage_post.measure(run, VDD, nominal, min_conversions=10)
        counts[name] = figures["flag_errors"]
    assert counts == {"pins": 1, "raised": 2}
    conversions = find_conversions(raised, VDD)
    flags = read_flags(raised, conversions, VDD)
    assert np.flatnonzero(wrong_flags(conversions.vres, flags, vref)).tolist() == [7, 11]


def test_post_counts_wrong_flags_against_the_pin_reference(tmp_path):
    (tmp_path / "stage.raw").write_bytes((CASES / "stage_small.raw").read_bytes())
    printed = {}
    for nominal in ("0.39", "0.41"):
        run = _run_post(tmp_path, extra_env={"SIGNOFF_VREF": nominal})
        assert run.returncode == 0, run.stderr
        printed[nominal] = dict(line.split(" = ") for line in run.stdout.splitlines())["flag_errors"]
    assert printed == {"0.39": "1", "0.41": "1"}
