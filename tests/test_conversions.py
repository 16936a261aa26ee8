import csv
import subprocess
import sys

import numpy as np
import pytest

import boorza.conversions as conversions_module
from boorza import stage_post
from boorza.conversions import (Conversions, MeasurementError, edges, find_conversions,
                                mean_power, supply_levels)
from conftest import CASES, ROOT


@pytest.fixture
def vectors():
    return stage_post.load(CASES / "stage_small.raw")


# Edge finding

def test_edges_interpolate_both_directions():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    signal = np.array([0.0, 0.0, 1.2, 1.2, 0.0, 0.0])
    rises, falls = edges(time, signal, 0.6, 0.12)
    np.testing.assert_allclose(rises, [1.5])
    np.testing.assert_allclose(falls, [3.5])


def test_edges_uneven_slopes():
    time = np.array([0.0, 1.0, 1.2, 5.0, 9.0])
    signal = np.array([0.0, 0.0, 1.2, 1.2, 0.0])
    rises, falls = edges(time, signal, 0.6, 0.12)
    np.testing.assert_allclose(rises, [1.1])
    np.testing.assert_allclose(falls, [7.0])


def test_glitch_inside_hysteresis_is_ignored():
    time = np.arange(7.0)
    signal = np.array([1.2, 1.2, 0.55, 1.2, 1.2, 0.0, 0.0])
    _, falls = edges(time, signal, 0.6, 0.12)
    assert falls == pytest.approx([4.5])
    _, falls = edges(time, signal, 0.6, 0.0)
    assert len(falls) == 2


# Known-answer stage run

def test_conversions_known_answer(vectors, stage_expected):
    found = find_conversions(vectors, 1.2)
    np.testing.assert_allclose(found.sample_time * 1e9, stage_expected["sample_ns"], atol=1e-9)
    np.testing.assert_allclose(found.vin, stage_expected["vin"], atol=1e-12)
    np.testing.assert_array_equal(found.code, stage_expected["code"])
    np.testing.assert_allclose(found.vres, stage_expected["vres"], atol=1e-12)
    np.testing.assert_array_equal(np.flatnonzero(~found.crossing), [2])
    assert found.fine_ns[5] == pytest.approx(1.40, abs=1e-9)
    assert found.e2_ns[9] == pytest.approx(4.00, abs=1e-9)
    assert found.e2_ns[0] == pytest.approx(6.60 + 1.90 - 5.0, abs=1e-9)


def test_code_timed_from_codeb_falling(vectors, stage_expected):
    found = find_conversions(vectors, 1.2)
    np.testing.assert_allclose(found.code_ns, stage_expected["code_ns"], atol=1e-9)


def test_code_rise_instead_of_fall_changes_the_answer(vectors):
    # CODEB rises as PHI2 falls, 4.7 ns after PHI2 rises, so a swapped edge reads no code
    inverted = dict(vectors, codeb=1.2 - vectors["codeb"])
    found = find_conversions(inverted, 1.2)
    assert np.all(np.isnan(found.code_ns) | (found.code_ns > 4.0))


def test_without_codeb_the_code_figure_is_left_out(vectors):
    bare = {name: value for name, value in vectors.items() if name != "codeb"}
    figures, notes, *_ = stage_post.measure(bare, 1.2, 0.4, min_conversions=10)
    assert figures["code_latest_ns"] is None
    assert notes == ["code_latest_ns: the run saved no codeb vector"]


def test_codeb_that_never_falls_leaves_the_figure_out(vectors):
    stuck = dict(vectors, codeb=np.full_like(vectors["codeb"], 1.2))
    figures, notes, *_ = stage_post.measure(stuck, 1.2, 0.4, min_conversions=10)
    assert figures["code_latest_ns"] is None
    assert notes == ["code_latest_ns: CODEB did not fall within PHI2 in 13 of 13 conversions"]


@pytest.mark.parametrize("order", [slice(None), slice(None, None, -1)])
def test_code_latest_in_both_orders(order):
    found = _timing([1.5, 1.5, 1.5], [4.0, 4.0, 4.0], [True, True, True])
    found.code_ns = np.array([0.65, 1.37, 0.77])[order]
    assert stage_post.code_latest(found) == (1.37, [])


def test_startup_conversions_skipped(vectors):
    assert len(find_conversions(vectors, 1.2)) == 13
    everything = find_conversions(vectors, 1.2, startup=0.0)
    assert len(everything) == 15
    np.testing.assert_allclose(everything.sample_time[:2] * 1e9, [14.625, 24.625], atol=1e-9)


def test_swapped_edge_changes_the_answer(vectors, stage_expected, monkeypatch):
    real_edges = conversions_module.edges
    monkeypatch.setattr(conversions_module, "edges",
                        lambda *args: tuple(reversed(real_edges(*args))))
    swapped = find_conversions(vectors, 1.2)
    assert len(swapped) != stage_expected["conversions"] or not np.allclose(
        swapped.sample_time * 1e9, stage_expected["sample_ns"], atol=1e-6)


def test_e2_timed_from_its_fall(vectors):
    # E2 rises with PHI2, so timing its rise would read 0 ns instead of 3.5 ns.
    rises, falls = edges(vectors["time"], vectors["e2"], 0.6, 0.12)
    phi2_rise = 35.025e-9
    assert rises[2] == pytest.approx(phi2_rise, abs=1e-15)
    found = find_conversions(vectors, 1.2)
    assert found.e2_ns[0] == pytest.approx((falls[2] - phi2_rise) * 1e9, abs=1e-9)
    assert found.e2_ns[0] == pytest.approx(3.5, abs=1e-9)


def test_figures_known_answer(vectors, stage_expected):
    figures, notes, _, report, flags, vref = stage_post.measure(vectors, 1.2, 0.4, min_conversions=10)
    assert notes == []
    assert vref * 1e3 == pytest.approx(stage_expected["vref_pins_mv"], abs=1e-9)
    assert figures["vref_pins_mv"] == pytest.approx(stage_expected["vref_pins_mv"], abs=1e-9)
    assert figures["conversions"] == stage_expected["conversions"]
    assert figures["faulty_conversions"] == stage_expected["faulty_conversions"]
    np.testing.assert_array_equal(np.flatnonzero(report.faulty), stage_expected["faulty_index"])
    assert "missed crossing" in report.reasons[2]
    assert "code out of order" in report.reasons[10]
    assert figures["gain"] == pytest.approx(stage_expected["gain"], abs=1e-9)
    assert figures["inl_mv"] == pytest.approx(stage_expected["inl_mv"], rel=1e-6)
    assert figures["power_mw"] == pytest.approx(stage_expected["power_mw"], rel=1e-9)
    assert figures["mean_error_mv"] == pytest.approx(stage_expected["mean_error_mv"], rel=1e-6)
    assert figures["residue_peak_mv"] == pytest.approx(stage_expected["residue_peak_mv"], rel=1e-9)
    assert figures["fine_min_ns"] == pytest.approx(stage_expected["fine_min_ns"], abs=1e-9)
    assert figures["code_latest_ns"] == pytest.approx(stage_expected["code_latest_ns"], abs=1e-9)
    assert figures["code_latest_ns"] == pytest.approx(0.31, abs=1e-9)
    assert figures["e2_latest_ns"] == pytest.approx(stage_expected["e2_latest_ns"], abs=1e-9)
    assert figures["e2_margin_ns"] == pytest.approx(stage_expected["e2_margin_ns"], abs=1e-9)
    assert figures["e2_margin_ns"] == pytest.approx(0.70, abs=1e-9)
    assert figures["flag_errors"] == stage_expected["flag_errors"] == 1
    for name, expected in stage_expected["flags"].items():
        np.testing.assert_array_equal(flags[name], expected)


def periods(coarse_ns, fine_end_ns):
    """Logic waveforms of a few 10 ns periods with the given EC and E2 falls."""
    points = {name: [] for name in ("phi1e", "phi2", "e2", "ec")}
    for k, (coarse, fine_end) in enumerate(zip(coarse_ns, fine_end_ns)):
        for name, edges_ns in (("phi1e", [(0.0, 0), (0.05, 1.2), (4.6, 1.2), (4.65, 0)]),
                               ("phi2", [(5.0, 0), (5.05, 1.2), (9.7, 1.2), (9.75, 0)]),
                               ("e2", [(5.0, 0), (5.05, 1.2), (fine_end, 1.2), (fine_end + 0.05, 0)]),
                               ("ec", [(5.3, 0), (5.35, 1.2), (coarse, 1.2), (coarse + 0.05, 0)])):
            points[name].extend(((10 * k + t) * 1e-9, v) for t, v in edges_ns)
    time = np.unique(np.concatenate([[t for t, _ in p] for p in points.values()]))
    vectors = {name: np.interp(time, *zip(*p)) for name, p in points.items()}
    zeros = np.zeros_like(time)
    return dict(vectors, time=time, vin=zeros, dh=zeros, dl=zeros, vres=zeros, psup=zeros)


def test_e2_before_coarse_crossing_reads_negative():
    found = find_conversions(periods([6.6, 6.6], [8.4, 6.2]), 1.2, startup=0.0)
    np.testing.assert_allclose(found.fine_ns, [1.8, -0.4], atol=1e-9)
    assert found.crossing.all()


def test_no_coarse_crossing_in_pulse():
    found = find_conversions(periods([6.6, 9.9], [8.4, 8.4]), 1.2, startup=0.0)
    assert found.fine_ns[0] == pytest.approx(1.8, abs=1e-9)
    assert np.isnan(found.fine_ns[1]) and found.crossing[1]


def test_e2_still_high_at_phi2_fall_is_missed():
    found = find_conversions(periods([6.6, 6.6], [9.66, 9.71]), 1.2, startup=0.0)
    assert found.crossing.tolist() == [True, False]
    assert found.e2_ns[0] == pytest.approx(4.66, abs=1e-9)
    assert found.e2_margin_ns[0] == pytest.approx(0.04, abs=1e-9)
    assert np.isnan(found.e2_margin_ns[1])


def test_e2_margin_runs_from_e2_falling_to_phi2_falling():
    # PHI2 crosses half supply at 5.025 and 9.725 ns, E2 falls through it 25 ps after its edge starts
    found = find_conversions(periods([6.6, 6.6], [8.4, 9.0]), 1.2, startup=0.0)
    np.testing.assert_allclose(found.e2_margin_ns, [1.3, 0.7], atol=1e-9)
    np.testing.assert_allclose(found.phi2_fall * 1e9, [9.725, 19.725], atol=1e-9)


def test_too_few_conversions(vectors):
    with pytest.raises(MeasurementError, match="only 13 conversions after start-up, at least 150"):
        stage_post.measure(vectors, 1.2, 0.4)


def test_psup_sign_checked(vectors):
    flipped = dict(vectors, psup=-vectors["psup"])
    with pytest.raises(MeasurementError, match="not positive"):
        stage_post.measure(flipped, 1.2, 0.4, min_conversions=10)


def test_mean_power_partial_samples():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    power = np.array([0.0, 2.0, 2.0, 0.0])
    assert mean_power(time, power, 0.5, 2.5) == pytest.approx((0.75 + 2.0 + 0.75) / 2)


# Worst-of timing figures

def _timing(fine, e2, crossing, margin=None):
    count = len(fine)
    margin = np.full(count, 1.0) if margin is None else np.array(margin, dtype=float)
    return Conversions(np.arange(count) * 1e-8, np.zeros(count), np.zeros(count, dtype=int),
                       np.zeros(count, dtype=bool), np.zeros(count), np.array(crossing),
                       np.array(fine, dtype=float), np.array(e2, dtype=float), margin,
                       np.arange(count) * 1e-8 + 9.7e-9)


@pytest.mark.parametrize("order", [slice(None), slice(None, None, -1)])
def test_timing_worst_in_both_orders(order):
    fine = np.array([1.9, 1.3, 1.7, np.nan])[order]
    e2 = np.array([3.5, 4.1, 3.2, np.nan])[order]
    margin = np.array([1.2, 0.6, 1.5, np.nan])[order]
    crossing = np.array([True, True, True, False])[order]
    figures = stage_post.timing_figures(_timing(fine, e2, crossing, margin))
    assert figures == (1.3, 4.1, 0.6, [])


@pytest.mark.parametrize("order", [slice(None), slice(None, None, -1)])
def test_e2_margin_takes_the_smallest_apart_from_e2_latest(order):
    # the smallest margin is not at the latest E2 fall when PHI2 is shorter there
    e2 = np.array([4.1, 3.9, 3.0])[order]
    margin = np.array([0.8, 0.45, 1.9])[order]
    _, e2_latest, e2_margin, _ = stage_post.timing_figures(
        _timing([1.5, 1.5, 1.5], e2, [True, True, True], margin))
    assert (e2_latest, e2_margin) == (4.1, 0.45)


def test_missing_coarse_crossing_withholds_fine_min():
    fine_min, e2_latest, e2_margin, notes = stage_post.timing_figures(
        _timing([1.5, np.nan], [3.0, 3.3], [True, True], [1.4, 0.9]))
    assert fine_min is None and e2_latest == 3.3 and e2_margin == 0.9
    assert "no coarse crossing" in notes[0]


def test_no_crossing_withholds_every_timing_figure():
    figures = stage_post.timing_figures(_timing([np.nan], [np.nan], [False], [np.nan]))
    assert figures[:3] == (None, None, None)
    assert "e2_margin_ns" in figures[3][0]


# Post script and plot

def _run_post(folder, env_folder=True, args=(), extra_env=None):
    env = {"PATH": "/usr/bin:/bin", "PYTHONPATH": str(ROOT), "SIGNOFF_VDD": "1.2", "SIGNOFF_VREF": "0.4"}
    if env_folder:
        env["SIGNOFF_DIR"] = str(folder)
    env.update(extra_env or {})
    code = ("import sys, boorza.stage_post as post; post.MIN_CONVERSIONS = 10; "
            "sys.exit(post.main(sys.argv[1:]))")
    return subprocess.run([sys.executable, "-c", code, *args], env=env, cwd=folder,
                          capture_output=True, text=True)


def test_post_prints_figures_and_table(tmp_path, stage_expected):
    (tmp_path / "stage.raw").write_bytes((CASES / "stage_small.raw").read_bytes())
    run = _run_post(tmp_path)
    assert run.returncode == 0, run.stderr
    lines = run.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == list(stage_post.FIGURES)
    printed = {name: float(value) for name, value in (line.split(" = ") for line in lines)}
    assert printed["faulty_conversions"] == 2
    assert printed["gain"] == pytest.approx(1.995, abs=1e-6)
    assert printed["flag_errors"] == 1
    assert printed["e2_margin_ns"] == pytest.approx(0.70, abs=1e-6)
    table = (tmp_path / "conversions.csv").read_text().splitlines()
    assert len(table) == 1 + stage_expected["conversions"]
    rows = list(csv.DictReader(table))
    for name, expected in stage_expected["flags"].items():
        assert [int(row[name]) for row in rows] == expected

    from boorza.plot import main as plot_main
    assert plot_main([str(tmp_path), str(tmp_path / "residue.png")]) == 0
    assert 0 < (tmp_path / "residue.png").stat().st_size < 100_000


def test_post_folder_from_argument(tmp_path):
    (tmp_path / "stage.raw").write_bytes((CASES / "stage_small.raw").read_bytes())
    run = _run_post(tmp_path, env_folder=False, args=[str(tmp_path)])
    assert run.returncode == 0, run.stderr
    assert run.stdout.startswith("faulty_conversions = 2\n")


def test_post_startup_skips_more_conversions(tmp_path):
    (tmp_path / "stage.raw").write_bytes((CASES / "stage_small.raw").read_bytes())
    run = _run_post(tmp_path, args=["--startup-ns", "40"])
    assert run.returncode == 0, run.stderr
    printed = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert printed["conversions"] == "12"
    table = (tmp_path / "conversions.csv").read_text().splitlines()
    assert float(table[1].split(",")[0]) == pytest.approx(44.625, abs=1e-3)


@pytest.mark.parametrize("args, message", [
    (["--startup-ns"], "--startup-ns takes a number"),
    (["--startup-ns", "soon"], "--startup-ns takes a number"),
    (["--conversions"], "--conversions takes a number"),
    (["--conversions", "many"], "--conversions takes a number"),
    (["--conversions", "2.5"], "--conversions takes a whole number"),
    (["--conversions", "0"], "--conversions takes a whole number"),
])
def test_post_options_garbled(tmp_path, args, message):
    (tmp_path / "stage.raw").write_bytes((CASES / "stage_small.raw").read_bytes())
    run = _run_post(tmp_path, args=args)
    assert run.returncode != 0
    assert message in run.stderr
    assert run.stdout == ""


def test_post_least_count_from_argument(tmp_path):
    (tmp_path / "stage.raw").write_bytes((CASES / "stage_small.raw").read_bytes())
    run = _run_post(tmp_path, args=["--conversions", "13"])
    assert run.returncode == 0, run.stderr
    run = _run_post(tmp_path, args=["--conversions", "14"])
    assert run.returncode != 0
    assert "only 13 conversions" in run.stderr and "at least 14" in run.stderr


def test_post_counts_a_stage_that_never_crosses(vectors):
    stuck = dict(vectors)
    stuck["e2"] = np.full_like(vectors["e2"], 1.2)
    figures, notes, conversions, *_ = stage_post.measure(stuck, 1.2, 0.4, min_conversions=10)
    assert figures["faulty_conversions"] == len(conversions) == 13
    assert figures["gain"] is None and figures["inl_mv"] is None and figures["mean_error_mv"] is None
    assert any("no conversion with a crossing" in note for note in notes)


@pytest.mark.parametrize("raw, message", [
    (None, "stage.raw: file not found"),
    ("missing_vector.raw", "vector missing: ec"),
    ("garbled_header.raw", "garbled"),
])
def test_post_fails_without_figures(tmp_path, raw, message):
    if raw:
        (tmp_path / "stage.raw").write_bytes((CASES / raw).read_bytes())
    run = _run_post(tmp_path)
    assert run.returncode != 0
    assert run.stdout == ""
    assert message in run.stderr
    assert " = " not in run.stderr


@pytest.mark.parametrize("name", ["v(rh)", "v(rl)", "FH", "fl"])
def test_post_fails_without_a_flag_vector(tmp_path, name):
    # the known-answer run with one flag renamed, which keeps the binary data readable
    data = (CASES / "stage_small.raw").read_bytes()
    renamed = name[:-1] + ("x)" if name.endswith(")") else "x")
    data = data.replace(f"\t{name}\tvoltage".encode(), f"\t{renamed}\tvoltage".encode())
    (tmp_path / "stage.raw").write_bytes(data)
    run = _run_post(tmp_path)
    assert run.returncode != 0 and run.stdout == ""
    assert f"vector missing: {name.lower().strip('v()')}" in run.stderr


def test_post_too_few_conversions(tmp_path):
    (tmp_path / "stage.raw").write_bytes((CASES / "stage_small.raw").read_bytes())
    run = subprocess.run([sys.executable, "-m", "boorza.stage_post"], cwd=ROOT,
                         env={"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path),
                              "SIGNOFF_VDD": "1.2", "SIGNOFF_VREF": "0.4"},
                         capture_output=True, text=True)
    assert run.returncode != 0 and run.stdout == ""
    assert "at least 150 needed" in run.stderr


def test_post_bad_supply_variable(tmp_path):
    (tmp_path / "stage.raw").write_bytes((CASES / "stage_small.raw").read_bytes())
    run = _run_post(tmp_path, extra_env={"SIGNOFF_VDD": "1.2V"})
    assert run.returncode != 0 and run.stdout == ""
    assert "SIGNOFF_VDD" in run.stderr


def test_supply_levels():
    assert supply_levels({"SIGNOFF_VDD": "1.08", "SIGNOFF_VREF": "0.44"}) == (1.08, 0.44)
    with pytest.raises(MeasurementError):
        supply_levels({"SIGNOFF_VDD": "1.2", "SIGNOFF_VREF": "-0.4"})


# A missing level must stop the measurement rather than fall back to 1.2 V and 0.4 V.
@pytest.mark.parametrize("environ, missing", [
    ({}, "SIGNOFF_VDD"),
    ({"SIGNOFF_VREF": "0.4"}, "SIGNOFF_VDD"),
    ({"SIGNOFF_VDD": "1.2"}, "SIGNOFF_VREF"),
    ({"SIGNOFF_VDD": "1.2", "SIGNOFF_VREF": "  "}, "SIGNOFF_VREF"),
])
def test_missing_supply_level_fails(environ, missing):
    with pytest.raises(MeasurementError, match=f"{missing} is not set"):
        supply_levels(environ)


def test_post_without_supply_levels_fails(tmp_path):
    (tmp_path / "stage.raw").write_bytes((CASES / "stage_small.raw").read_bytes())
    run = subprocess.run([sys.executable, "-m", "boorza.stage_post", str(tmp_path)], cwd=ROOT,
                         env={"PATH": "/usr/bin:/bin", "SIGNOFF_VDD": "1.2"},
                         capture_output=True, text=True)
    assert run.returncode != 0 and run.stdout == ""
    assert "SIGNOFF_VREF is not set" in run.stderr


def test_lower_supply_moves_the_threshold(vectors):
    # Same waveforms read at VDD = 2.6 V: every logic level is then below half
    # supply, so no edge is found and no conversion is framed.
    assert len(find_conversions(vectors, 2.6)) == 0
