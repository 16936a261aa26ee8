import pytest

from boorza.plot_calibration import CASES, read_trace


def write(path, rows, header="case,window,trim_high,trim_low"):
    path.write_text("\n".join([header] + rows) + "\n")
    return path


def test_trace_read_per_case(tmp_path):
    rows = [f"{case},{window},{-window},{window}" for case in CASES for window in (1, 2)]
    traces = read_trace(write(tmp_path / "codes.csv", rows))
    assert traces["upper +50 mV"] == [(1, -1, 1), (2, -2, 2)]


def test_missing_case_fails(tmp_path):
    rows = [f"{case},1,0,0" for case in CASES[1:]]
    with pytest.raises(ValueError, match="upper \\+50 mV"):
        read_trace(write(tmp_path / "codes.csv", rows))


def test_garbled_columns_fail(tmp_path):
    with pytest.raises(ValueError, match="columns"):
        read_trace(write(tmp_path / "codes.csv", [], header="case,window,code"))


def test_garbled_code_fails(tmp_path):
    rows = [f"{case},1,x,0" for case in CASES]
    with pytest.raises(ValueError):
        read_trace(write(tmp_path / "codes.csv", rows))
