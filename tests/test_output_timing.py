import numpy as np
import pytest

from boorza import output_timing
from boorza.conversions import MeasurementError

VDD = 1.2
STEP = 5e-12
END = 60e-9
RAMP = 10e-12


def square(time, intervals):
    """High inside each (start, stop) in ns, with 20 ps ramps centred on the edges."""
    level = np.zeros_like(time)
    for start, stop in intervals:
        rising = np.clip((time - start * 1e-9 + RAMP) / (2 * RAMP), 0, 1)
        falling = np.clip((stop * 1e-9 + RAMP - time) / (2 * RAMP), 0, 1)
        level = np.maximum(level, np.minimum(rising, falling))
    return VDD * level


def vectors(dh, dl, phi1=None, clk=None):
    time = np.arange(0, END + STEP / 2, STEP)
    # CLK high first, 10 ns period: falls at 5, 15, ... and rises at 10, 20, ...
    clk = clk or [(-1, 5), (10, 15), (20, 25), (30, 35), (40, 45), (50, 55)]
    phi1 = phi1 or [(1.2, 5.15), (11.2, 15.15), (21.3, 25.25), (31.1, 35.1), (41.2, 45.2), (51.2, 55.15)]
    return {"time": time, "clk": square(time, clk), "phi1": square(time, phi1),
            "dh": square(time, dh), "dl": square(time, dl)}


DH = [(15.9, 21.05), (35.92, 41.02)]
DL = [(25.95, 31.1)]


def test_known_windows_and_margin():
    figures = output_timing.measure(vectors(DH, DL), VDD, 4e-9)
    assert figures["code_from_ns"] == pytest.approx(0.95, abs=1e-3)
    assert figures["code_to_ns"] == pytest.approx(6.02, abs=1e-3)
    # flags closed by PHI1 falling after the next CLK fall, released as PHI1 rises again
    assert figures["flags_from_ns"] == pytest.approx(10.25, abs=1e-3)
    assert figures["flags_to_ns"] == pytest.approx(16.1, abs=1e-3)
    assert figures["engine_hold_ns"] == pytest.approx(1.02, abs=1e-3)
    # code rising 4.05 ns before the engine's edge, flags closed 4.75 ns before it
    assert figures["engine_setup_ns"] == pytest.approx(4.05, abs=1e-3)


def test_worst_is_picked_whichever_signal_holds_it():
    swapped = output_timing.measure(vectors(DL, DH), VDD, 4e-9)
    assert swapped["code_from_ns"] == pytest.approx(0.95, abs=1e-3)
    assert swapped["code_to_ns"] == pytest.approx(6.02, abs=1e-3)
    later = output_timing.measure(vectors([(15.9, 21.01), (35.92, 41.08)], DL), VDD, 4e-9)
    assert later["code_to_ns"] == pytest.approx(6.01, abs=1e-3)
    assert later["engine_hold_ns"] == pytest.approx(1.01, abs=1e-3)


def test_short_flag_hold_sets_the_margin():
    phi1 = [(1.2, 5.15), (11.2, 15.15), (21.3, 25.25), (30.4, 35.1), (41.2, 45.2), (51.2, 55.15)]
    figures = output_timing.measure(vectors(DH, DL, phi1=phi1), VDD, 4e-9)
    assert figures["flags_to_ns"] == pytest.approx(15.4, abs=1e-3)
    assert figures["engine_hold_ns"] == pytest.approx(0.4, abs=1e-3)


def test_late_flags_set_the_setup():
    phi1 = [(1.2, 5.15), (11.2, 15.15), (21.3, 29.2), (31.1, 35.1), (41.2, 45.2), (51.2, 55.15)]
    figures = output_timing.measure(vectors(DH, DL, phi1=phi1), VDD, 4e-9)
    assert figures["flags_from_ns"] == pytest.approx(14.2, abs=1e-3)
    assert figures["engine_setup_ns"] == pytest.approx(0.8, abs=1e-3)


def test_code_gone_before_the_engine_edge_gives_a_negative_margin():
    figures = output_timing.measure(vectors([(15.9, 19.5)], DL), VDD, 4e-9)
    assert figures["engine_hold_ns"] == pytest.approx(-0.5, abs=1e-3)


def test_flags_released_before_the_engine_edge_give_a_negative_margin():
    # the former stage: flags dropped as PHI1 falls and strobed again only after the next CLK rise
    phi1 = [(1.2, 5.15), (9.4, 15.15), (19.4, 25.25), (29.4, 35.1), (39.4, 45.2), (49.4, 55.15)]
    figures = output_timing.measure(vectors(DH, DL, phi1=phi1), VDD, 4e-9)
    assert figures["engine_hold_ns"] == pytest.approx(-0.6, abs=1e-3)


def test_no_code_pulse_fails():
    with pytest.raises(MeasurementError, match="DH or DL"):
        output_timing.measure(vectors([], []), VDD, 4e-9)


def test_no_phi1_pulse_fails():
    with pytest.raises(MeasurementError, match="PHI1"):
        output_timing.measure(vectors(DH, DL, phi1=[(1.2, 5.15)]), VDD, 4e-9)


def test_missing_vector_fails():
    run = vectors(DH, DL)
    del run["phi1"]
    with pytest.raises(MeasurementError, match="phi1"):
        output_timing.measure(run, VDD, 4e-9)


def test_stage_post_without_clk_prints_no_figure(tmp_path, monkeypatch, capsys):
    from boorza import stage_post
    from conftest import CASES

    (tmp_path / "stage.raw").write_bytes((CASES / "stage_small.raw").read_bytes())
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_VREF", "0.4")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert stage_post.main(["--output-timing", "--conversions", "1", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "clk" in captured.err
