import pytest

from boorza import calibration


def linear(start_mv, step_mv):
    return {code: start_mv + step_mv * code for code in range(-8, 8)}


# known answer

def test_upper_offset_of_50_mv_ends_near_code_minus_6():
    visited, code = calibration.settle("high", linear(150.0, 8.0), 200.0, -200.0, 0.0)
    assert code == -6
    assert visited == [0, -1, -2, -3, -4, -5, -6, -7]


def test_residue_offset_moves_the_settled_code():
    # +16 mV of residue offset moves the effective threshold by +8 mV, one step
    _, plain = calibration.settle("high", linear(100.0, 8.0), 200.0, -200.0, 0.0)
    _, shifted = calibration.settle("high", linear(100.0, 8.0), 200.0, -200.0, 16.0)
    assert shifted == plain - 1


# saturation

def test_saturates_low_without_wrap():
    visited, code = calibration.settle("high", linear(200.0, 8.0), 200.0, -200.0, 0.0)
    assert code == -8
    assert min(visited) == -8 and max(visited) == 0


def test_saturates_high_without_wrap():
    visited, code = calibration.settle("high", linear(0.0, 8.0), 200.0, -200.0, 0.0)
    assert code == 7
    assert min(visited) == 0 and max(visited) == 7


def test_simulation_saturates_without_wrap():
    high, low = calibration.simulate(linear(200.0, 8.0), linear(-100.0, -8.0), 200.0, -200.0, 0.0)
    assert high[-1] == -8 and min(high) == -8
    assert all(abs(a - b) <= 1 for a, b in zip(high, high[1:]))


# mirror case, the lower threshold falls as its code rises

def test_lower_too_low_steps_down():
    # -150 mV is 50 mV too low, so the code goes down to raise it
    _, code = calibration.settle("low", linear(-150.0, -8.0), 200.0, -200.0, 0.0)
    assert code == -6


def test_lower_too_high_steps_up():
    _, code = calibration.settle("low", linear(-50.0, -8.0), 200.0, -200.0, 0.0)
    assert code == 6


def test_mirror_is_symmetric():
    _, upper = calibration.settle("high", linear(140.0, 8.0), 200.0, -200.0, 0.0)
    _, lower = calibration.settle("low", linear(-140.0, -8.0), 200.0, -200.0, 0.0)
    assert upper == lower == -5


# unequal inputs in both orders

@pytest.mark.parametrize("high_start,low_start", [(130.0, -80.0), (80.0, -130.0)])
def test_unequal_offsets_in_both_orders(high_start, low_start):
    _, high = calibration.settle("high", linear(high_start, 8.0), 200.0, -200.0, 0.0)
    _, low = calibration.settle("low", linear(low_start, -8.0), 200.0, -200.0, 0.0)
    assert abs(high_start + 8.0 * high - 100.0) <= 4.0
    assert abs(low_start - 8.0 * low + 100.0) <= 4.0
    assert high != low


@pytest.mark.parametrize("fh,fl", [(210.0, -190.0), (190.0, -210.0)])
def test_unequal_range_thresholds_in_both_orders(fh, fl):
    # the dead band lies between 200 + fl/2 and fh/2
    _, code = calibration.settle("high", linear(100.0, 1.0), fh, fl, 0.0)
    threshold = 100.0 + code
    assert min(200.0 + fl / 2, fh / 2) - 1.0 <= threshold <= max(200.0 + fl / 2, fh / 2) + 1.0


# agreement with the window simulation

@pytest.mark.parametrize("high_start,low_start,offset", [
    (150.0, -100.0, 0.0), (60.0, -140.0, 10.0), (100.0, -60.0, -12.0), (170.0, -170.0, 4.0)])
def test_rule_agrees_with_window_simulation(high_start, low_start, offset):
    high_table, low_table = linear(high_start, 8.0), linear(low_start, -8.0)
    _, high = calibration.settle("high", high_table, 200.0, -200.0, offset)
    _, low = calibration.settle("low", low_table, 200.0, -200.0, offset)
    history_high, history_low = calibration.simulate(high_table, low_table, 200.0, -200.0, offset,
                                                     windows=40, window=512, seed=7)
    assert high in history_high[-6:]
    assert low in history_low[-6:]
    assert set(history_high[-6:]) <= {high - 1, high, high + 1}
    assert set(history_low[-6:]) <= {low - 1, low, low + 1}


# bad input

def test_missing_code_fails():
    with pytest.raises(KeyError):
        calibration.settle("high", {0: 150.0, -1: 142.0}, 200.0, -200.0, 0.0)


def test_garbled_values_fail():
    with pytest.raises(ValueError):
        calibration.settle("high", linear(150.0, 8.0), float("nan"), -200.0, 0.0)
    with pytest.raises(ValueError):
        calibration.settle("middle", linear(150.0, 8.0), 200.0, -200.0, 0.0)


# one window of the engine's rule

def test_window_step_follows_the_event_table():
    # upper comparator: FH with D = 0 twice against FL with D = +1 once
    d = [0, 0, 1, 1, -1]
    fh = [True, True, False, False, False]
    fl = [False, False, True, False, False]
    assert calibration.window_step(0, 0, d, fh, fl) == (-1, 0)

    # lower comparator: FH with D = -1 outnumbers FL with D = 0
    d = [-1, -1, 0, 1]
    fh = [True, True, False, True]
    fl = [False, False, True, False]
    assert calibration.window_step(0, 0, d, fh, fl) == (0, 1)


def test_window_step_holds_on_a_tie_and_at_the_rails():
    assert calibration.window_step(3, -2, [0, 1], [True, False], [False, True]) == (3, -2)
    assert calibration.window_step(7, 7, [1, -1], [False, True], [True, False]) == (7, 7)
    assert calibration.window_step(-8, -8, [0], [True], [True]) == (-8, -8)


def test_window_step_rejects_unequal_lengths():
    with pytest.raises(ValueError):
        calibration.window_step(0, 0, [0, 1], [True], [False, False])
