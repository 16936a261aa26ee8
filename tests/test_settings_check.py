import pytest

from boorza import settings_check
from boorza.settings_check import SettingsCheckError, compare, read_table

HEADER = "sample_ns,vin,code,vres,error_mv,crossing,fine_ns,e2_ns,faulty,reason\n"


def write(path, rows, header=HEADER):
    path.write_text(header + "".join(f"{t},{v},{d},{r},0,1,1.5,2.5,0,\n" for t, v, d, r in rows))
    return path


ROWS = [(105.18, -0.3, -1, -0.2), (115.18, 0.0, 0, 0.0), (125.18, 0.3, 1, 0.2)]


def shifted(changes):
    return [(t, v, d, r + changes.get(i, 0.0)) for i, (t, v, d, r) in enumerate(ROWS)]


def test_equal_runs_give_zero(tmp_path):
    change, _ = compare(read_table(write(tmp_path / "a.csv", ROWS)),
                        read_table(write(tmp_path / "b.csv", ROWS)))
    assert change == 0.0


@pytest.mark.parametrize("changes, worst, at", [
    ({0: 70e-6, 2: -30e-6}, 70e-6, 105.18),
    ({0: 30e-6, 2: -70e-6}, 70e-6, 125.18),
])
def test_largest_change_in_either_order(tmp_path, changes, worst, at):
    change, at_ns = compare(read_table(write(tmp_path / "a.csv", ROWS)),
                            read_table(write(tmp_path / "b.csv", shifted(changes))))
    assert change == pytest.approx(worst, rel=1e-6)
    assert at_ns == pytest.approx(at)


def test_main_prints_millivolts(tmp_path, capsys):
    a = write(tmp_path / "a.csv", ROWS)
    b = write(tmp_path / "b.csv", shifted({1: 40e-6}))
    assert settings_check.main([str(a), str(b)]) == 0
    assert "residue_change_mv = 0.04\n" in capsys.readouterr().out


def test_different_counts_fail(tmp_path):
    with pytest.raises(SettingsCheckError, match="conversions against"):
        compare(read_table(write(tmp_path / "a.csv", ROWS)),
                read_table(write(tmp_path / "b.csv", ROWS[:2])))


def test_different_codes_fail(tmp_path):
    other = [(t, v, 0, r) for t, v, _, r in ROWS]
    with pytest.raises(SettingsCheckError, match="codes"):
        compare(read_table(write(tmp_path / "a.csv", ROWS)),
                read_table(write(tmp_path / "b.csv", other)))


def test_missing_column_fails(tmp_path):
    path = write(tmp_path / "a.csv", ROWS, header=HEADER.replace("vres", "held"))
    with pytest.raises(SettingsCheckError, match="missing column vres"):
        read_table(path)


def test_garbled_value_fails(tmp_path):
    path = tmp_path / "a.csv"
    path.write_text(HEADER + "105.18,-0.3,-1,abc,0,1,1.5,2.5,0,\n")
    with pytest.raises(SettingsCheckError, match="not a number"):
        read_table(path)


def test_missing_file_fails(tmp_path, capsys):
    assert settings_check.main([str(tmp_path / "a.csv"), str(tmp_path / "b.csv")]) == 1
    assert "error" in capsys.readouterr().err
