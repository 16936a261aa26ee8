import filecmp
import shutil
import subprocess

import numpy as np
import pytest

from boorza.raw import RawFileError, read_plots, read_raw, require
from boorza.stage_post import load
from conftest import CASES, SOURCES, load_generator


def test_binary_and_ascii_plots_agree():
    binary = read_plots(CASES / "plots_binary.raw")
    text = read_plots(CASES / "plots_ascii.raw")
    assert [p.plotname for p in binary] == ["AC Analysis", "Transient Analysis"]
    assert [p.plotname for p in text] == ["AC Analysis", "Transient Analysis"]
    frequency = np.array([1e6, 1e7, 1e8])
    for plots in (binary, text):
        ac, tran = plots
        assert ac.names == ["frequency", "v(out)"]
        np.testing.assert_allclose(ac.vectors["frequency"].real, frequency, rtol=1e-14)
        np.testing.assert_allclose(ac.vectors["v(out)"], 1 / (1 + 1j * frequency / 1e8), rtol=1e-14)
        np.testing.assert_allclose(tran.vectors["v(out)"], [0.0, 0.25, 0.5, -1.5e-3], rtol=1e-14)


def test_plot_chosen_by_name():
    vectors = read_raw(CASES / "plots_binary.raw", "transient")
    assert set(vectors) == {"time", "v(out)"}
    assert read_raw(CASES / "plots_binary.raw")["frequency"].dtype.kind == "c"
    with pytest.raises(RawFileError, match="no 'noise' plot"):
        read_raw(CASES / "plots_binary.raw", "noise")


def test_names_are_lower_case_in_any_order():
    vectors = read_raw(CASES / "stage_small.raw")
    assert {"vres", "vin", "e2", "dh", "ec", "i(vdd)"} <= set(vectors)
    picked = require(vectors, ["time", "VRES"], CASES / "stage_small.raw")
    assert picked["vres"] is vectors["vres"]


def test_v_prefix_accepted():
    picked = require({"v(vin)": np.zeros(2)}, ["vin"], "x.raw")
    assert list(picked) == ["vin"]


@pytest.mark.parametrize("name, fault", [
    ("no_such.raw", "file not found"),
    ("garbled_header.raw", "garbled"),
    ("random.raw", "garbled"),
    ("truncated.raw", "says 20 but the data holds 15"),
    ("extra_points.raw", "more than the 18 points"),
])
def test_bad_files_fail_clearly(name, fault):
    with pytest.raises(RawFileError) as caught:
        read_raw(CASES / name)
    assert fault in str(caught.value)
    assert name in str(caught.value)


def test_missing_vector_is_named():
    with pytest.raises(RawFileError) as caught:
        load(CASES / "missing_vector.raw")
    assert "vector missing: ec" in str(caught.value)
    assert "missing_vector.raw" in str(caught.value)


def test_empty_file(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    with pytest.raises(RawFileError, match="empty"):
        read_raw(path)


def test_ascii_point_count_mismatch(tmp_path):
    text = (CASES / "plots_ascii.raw").read_bytes().replace(b"No. Points: 4", b"No. Points: 5")
    path = tmp_path / "count.raw"
    path.write_bytes(text)
    with pytest.raises(RawFileError, match="'No. Points' says 5 but the data holds 4"):
        read_plots(path)


def test_ascii_garbled_value(tmp_path):
    text = (CASES / "plots_ascii.raw").read_bytes().replace(b"2.500000000000000e-01", b"2.5O0e-01")
    path = tmp_path / "value.raw"
    path.write_bytes(text)
    with pytest.raises(RawFileError, match="garbled value at point 1"):
        read_plots(path)


def test_non_finite_data(tmp_path):
    data = bytearray((CASES / "plots_binary.raw").read_bytes())
    start = data.rindex(b"Binary:\n") + 8
    data[start + 8:start + 16] = np.array([np.nan]).tobytes()
    path = tmp_path / "nan.raw"
    path.write_bytes(bytes(data))
    with pytest.raises(RawFileError, match="non-finite value in vector 'v\\(out\\)'"):
        read_plots(path)


def test_generator_is_repeatable(tmp_path):
    load_generator().main(tmp_path)
    produced = sorted(p.name for p in tmp_path.iterdir())
    assert produced
    _, mismatch, errors = filecmp.cmpfiles(CASES, tmp_path, produced, shallow=False)
    assert mismatch == [] and errors == []


def test_reader_against_ngspice(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH, so the reader cannot be checked against it"
    shutil.copy(SOURCES / "rc_raw.sp", tmp_path)
    run = subprocess.run([ngspice, "-b", "rc_raw.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr

    binary = read_raw(tmp_path / "rc_binary.raw")
    text = read_raw(tmp_path / "rc_ascii.raw")
    assert set(binary) == {"time", "v(in)", "v(out)", "i(v1)"}
    assert len(binary["time"]) > 100
    for name in binary:
        np.testing.assert_allclose(binary[name], text[name], rtol=1e-14, atol=1e-300)

    # RC step response as a sanity check on the values themselves
    time = binary["time"]
    settled = np.interp(5.9e-9, time, binary["v(out)"])
    assert settled == pytest.approx(1 - np.exp(-(5.9e-9 - 1.05e-9) / 1e-9), abs=0.02)
    assert np.interp(3e-9, time, binary["i(v1)"]) < 0

    ac_binary = read_raw(tmp_path / "rc_ac_binary.raw")
    ac_text = read_raw(tmp_path / "rc_ac_ascii.raw")
    np.testing.assert_allclose(ac_binary["v(out)"], ac_text["v(out)"], rtol=1e-14)
    frequency = ac_binary["frequency"].real
    expected = 1 / (1 + 2j * np.pi * frequency * 1e-9)
    np.testing.assert_allclose(ac_binary["v(out)"], expected, rtol=1e-6)
