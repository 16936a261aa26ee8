import csv

import numpy as np
import pytest

from boorza import settings_check
from boorza.settings_check import SettingsCheckError, compare, read_table
from boorza.stage_post import CSV_COLUMNS

VREF = 0.4


def rows_of(gain=1.995, bow_mv=0.4, changes=None):
    """A stage_post table of 21 conversions a sub-range, with the given gain and residue bow.

    The bow is a parabola over each sub-range scaled so that inl_mv equals bow_mv.
    """
    u = np.linspace(-1, 1, 21)
    bow_peak = 1 - np.mean(u ** 2)
    rows = []
    for code, centre, half in ((-1, -0.25, 0.14), (0, 0.0, 0.09), (1, 0.25, 0.14)):
        for k in u:
            vin = centre + half * k
            vres = gain * vin - code * VREF + 2 * bow_mv * 1e-3 / bow_peak * k ** 2
            rows.append({"sample_ns": f"{65 + 10 * len(rows):.4f}", "vin": vin, "code": code,
                         "both_high": 0, "vres": vres, "error_mv": 0, "crossing": 1, "fine_ns": 1.5,
                         "e2_ns": 3.5, "rh": 0, "rl": 0, "fh": 0, "fl": 0, "faulty": 0, "reason": ""})
    for index, delta in (changes or {}).items():
        rows[index]["vres"] += delta
    return rows


def write(path, rows, columns=CSV_COLUMNS):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, columns, extrasaction="ignore")
        writer.writeheader()
        writer.writerows(rows)
    return path


def moves(tmp_path, project, tight):
    return compare(read_table(write(tmp_path / "project.csv", project)),
                   read_table(write(tmp_path / "tight.csv", tight)))


# figures of one table

def test_residue_figures_known_answer(tmp_path):
    table = read_table(write(tmp_path / "a.csv", rows_of(1.9953, 0.3)))
    inl_mv, gain = settings_check.residue_figures(table)
    assert inl_mv == pytest.approx(0.3, rel=1e-4)
    assert gain == pytest.approx(1.9953, abs=1e-6)


def test_both_high_conversion_is_left_out_of_the_fit(tmp_path):
    rows = rows_of(1.995, 0.3)
    rows[30]["vres"] += 5e-3
    bent, _ = settings_check.residue_figures(read_table(write(tmp_path / "a.csv", rows)))
    rows[30]["both_high"] = 1
    rows[30]["code"] = 0
    kept, _ = settings_check.residue_figures(read_table(write(tmp_path / "b.csv", rows)))
    assert bent > 2.0
    assert kept == pytest.approx(0.3, rel=1e-3)


# the two runs

def test_equal_runs_give_zero(tmp_path):
    found = moves(tmp_path, rows_of(), rows_of())
    assert found["inl_change_mv"] == 0.0 and found["gain_change"] == 0.0
    assert found["residue_change_mv"] == 0.0
    assert settings_check.beyond_limits(found) == []


@pytest.mark.parametrize("changes, worst, at", [
    ({0: 70e-6, 40: -30e-6}, 0.070, 65.0),
    ({0: 30e-6, 40: -70e-6}, 0.070, 465.0),
])
def test_largest_residue_move_in_either_order(tmp_path, changes, worst, at):
    found = moves(tmp_path, rows_of(), rows_of(changes=changes))
    assert found["residue_change_mv"] == pytest.approx(worst, rel=1e-6)
    assert found["largest_change_at_ns"] == pytest.approx(at)


# INL within 0.05 mV and gain within 0.0003, either way round
@pytest.mark.parametrize("project, tight, inl_change, gain_change, beyond", [
    ((1.995, 0.40), (1.9952, 0.44), 0.04, 0.0002, []),
    ((1.9952, 0.44), (1.995, 0.40), 0.04, 0.0002, []),
    ((1.995, 0.40), (1.995, 0.46), 0.06, 0.0, ["INL"]),
    ((1.995, 0.46), (1.995, 0.40), 0.06, 0.0, ["INL"]),
    ((1.995, 0.40), (1.9954, 0.40), 0.0, 0.0004, ["gain"]),
    ((1.9954, 0.40), (1.995, 0.40), 0.0, 0.0004, ["gain"]),
    ((1.995, 0.40), (1.9946, 0.33), 0.07, 0.0004, ["INL", "gain"]),
])
def test_figures_judged_against_their_limits(tmp_path, project, tight, inl_change, gain_change, beyond):
    found = moves(tmp_path, rows_of(*project), rows_of(*tight))
    assert found["inl_change_mv"] == pytest.approx(inl_change, abs=2e-5)
    assert found["gain_change"] == pytest.approx(gain_change, abs=1e-7)
    problems = settings_check.beyond_limits(found)
    assert [word for word in ("INL", "gain") if any(word in problem for problem in problems)] == beyond


def test_main_prints_figures_and_passes_within_limits(tmp_path, capsys):
    a = write(tmp_path / "a.csv", rows_of(1.995, 0.40))
    b = write(tmp_path / "b.csv", rows_of(1.9952, 0.44))
    assert settings_check.main([str(a), str(b)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["inl_change_mv"]) == pytest.approx(0.04, abs=2e-5)
    assert float(printed["gain_change"]) == pytest.approx(0.0002, abs=1e-7)
    assert "residue_change_mv" in printed and "largest_change_at_ns" in printed


def test_main_fails_beyond_a_limit(tmp_path, capsys):
    a = write(tmp_path / "a.csv", rows_of(1.995, 0.40))
    b = write(tmp_path / "b.csv", rows_of(1.995, 0.46))
    assert settings_check.main([str(a), str(b)]) == 1
    captured = capsys.readouterr()
    assert "inl_change_mv = 0.06" in captured.out
    assert "INL moves by 0.06 mV" in captured.err


# tables that cannot be compared

def test_different_counts_fail(tmp_path):
    with pytest.raises(SettingsCheckError, match="conversions against"):
        moves(tmp_path, rows_of(), rows_of()[:-1])


def test_different_codes_fail(tmp_path):
    other = rows_of()
    other[20]["code"] = 0
    with pytest.raises(SettingsCheckError, match="codes"):
        moves(tmp_path, rows_of(), other)


@pytest.mark.parametrize("column", settings_check.COLUMNS)
def test_missing_column_fails(tmp_path, column):
    columns = [name for name in CSV_COLUMNS if name != column]
    with pytest.raises(SettingsCheckError, match=f"missing column {column}"):
        read_table(write(tmp_path / "a.csv", rows_of(), columns))


def test_missing_column_fails_in_main(tmp_path, capsys):
    a = write(tmp_path / "a.csv", rows_of())
    b = write(tmp_path / "b.csv", rows_of(), [name for name in CSV_COLUMNS if name != "both_high"])
    assert settings_check.main([str(a), str(b)]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "missing column both_high" in captured.err


def test_garbled_value_fails(tmp_path):
    rows = rows_of()
    rows[3]["vres"] = "abc"
    with pytest.raises(SettingsCheckError, match="not a number"):
        read_table(write(tmp_path / "a.csv", rows))


def test_table_without_a_sub_range_fails(tmp_path):
    rows = [row for row in rows_of() if row["code"] != 1]
    with pytest.raises(SettingsCheckError, match="code \\+1"):
        moves(tmp_path, rows, rows)


def test_missing_file_fails(tmp_path, capsys):
    assert settings_check.main([str(tmp_path / "a.csv"), str(tmp_path / "b.csv")]) == 1
    assert "error" in capsys.readouterr().err
