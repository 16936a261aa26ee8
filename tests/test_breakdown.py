import numpy as np
import pytest

from boorza import breakdown
from boorza.conversions import MeasurementError

VDD, VREF, K = 1.2, 0.4, 0.35
STEP = 5e-12


def edge(time, start, stop, rise=20e-12):
    """VDD from start to stop, the linear edges crossing VDD/2 at those instants."""
    up = np.clip((time - start) / rise + 0.5, 0, 1)
    down = np.clip((time - stop) / rise + 0.5, 0, 1)
    return VDD * (up - down)


def synthetic(conversions, flip_ba=False):
    """Conversions of known terms: each is (vin, code, trip, latch, lag, charge) in volts."""
    period = 10e-9
    time = np.arange(0, period * (len(conversions) + 2), STEP)
    vectors = {name: np.zeros_like(time) for name in breakdown.VECTORS}
    vectors["time"] = time
    vectors["phi1e"] = VDD - np.zeros_like(time)
    for j, (vin, code, trip, latch, lag, charge) in enumerate(conversions):
        base = period * (j + 1)
        sample, rise, fall = base + 5e-9, base + 5.3e-9, base + 10.9e-9
        coarse_end, tripped, e2 = base + 6.5e-9, base + 8.5e-9, base + 8.7e-9
        inside = (time >= base) & (time < base + period)
        vectors["phi1e"][inside & (time >= sample)] = 0
        vectors["phi2"] += edge(time, rise, fall)
        vectors["ec"] += edge(time, rise + 0.2e-9, coarse_end)
        vectors["e2"] += edge(time, rise, e2)
        vectors["tripf"] += edge(time, tripped, fall)
        vectors["dh"] += edge(time, rise, fall) * (code == 1)
        vectors["dl"] += edge(time, rise, fall) * (code == -1)
        vectors["vin"][inside] = vin
        ideal = 2 * vin - code * VREF
        held_caps = ideal + charge
        ba_e2 = held_caps + trip + latch
        slope = -latch / (e2 - tripped)
        window = (time >= rise) & (time <= fall)
        ba = ba_e2 + slope * (e2 - time[window])
        vectors["bap"][window] = ba / 2
        vectors["ban"][window] = -ba / 2
        x = K * (ba - held_caps)
        vectors["xp"][window] = 0.7 + x / 2
        vectors["xn"][window] = 0.7 - x / 2
        vectors["vres"][window] = ba_e2 + lag
    if flip_ba:
        vectors["bap"], vectors["ban"] = vectors["ban"], vectors["bap"]
    return vectors


def known_conversions():
    rows = []
    for vin, code in ((-0.35, -1), (-0.15, -1), (-0.05, 0), (0.05, 0), (0.15, 1), (0.35, 1)):
        ideal = 2 * vin - code * VREF
        rows.append((vin, code, 0.020 + 0.004 * ideal, -0.012, 0.0003 - 0.002 * ideal, -0.001 * code))
    return rows


def test_terms_known_answer():
    rows = known_conversions()
    result = breakdown.split(synthetic(rows), VDD, VREF, 0)
    assert len(result.ideal) == len(rows)
    for name, column in zip(breakdown.TERMS, range(2, 6)):
        assert result.terms[name] == pytest.approx([row[column] for row in rows], abs=2e-5)


def test_gain_parts_and_code_offsets():
    parts = breakdown.split(synthetic(known_conversions()), VDD, VREF, 0).parts()
    assert parts["trip"][0] == pytest.approx(0.008, abs=1e-4)
    assert parts["lag"][0] == pytest.approx(-0.004, abs=1e-4)
    assert parts["latch"][0] == pytest.approx(0, abs=1e-4)
    assert parts["charge"][1][1] - parts["charge"][1][-1] == pytest.approx(-0.002, abs=2e-5)
    assert parts["error"][0] == pytest.approx(0.004, abs=2e-4)


def test_swapped_bottom_plates_fail():
    with pytest.raises(MeasurementError, match="capacitive divider"):
        breakdown.split(synthetic(known_conversions(), flip_ba=True), VDD, VREF, 0)


def test_too_few_crossings_fail():
    with pytest.raises(MeasurementError, match="only"):
        breakdown.split(synthetic(known_conversions()[:2]), VDD, VREF, 0)


def test_missing_run_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_VREF", "0.4")
    assert breakdown.main([str(tmp_path)]) == 1
