import numpy as np
import pytest

from boorza import BoorzaError
from boorza.waveforms import pick
from test_residue import as_conversions


def test_pick_takes_the_middle_of_each_code():
    code = [-1, -1, -1, 0, 0, 0, 0, 1, 1]
    chosen = pick(as_conversions(np.linspace(-0.3, 0.3, 9), code, np.zeros(9)))
    assert chosen == [1, 5, 8]


def test_pick_skips_missed_crossings():
    code = [-1, -1, -1, 0, 0, 1, 1]
    crossing = [True, False, True, True, True, True, True]
    chosen = pick(as_conversions(np.linspace(-0.3, 0.3, 7), code, np.zeros(7), crossing=crossing))
    assert chosen[0] == 2


def test_pick_fails_without_a_code():
    with pytest.raises(BoorzaError, match="code \\+1"):
        pick(as_conversions([-0.3, -0.2, 0.0], [-1, -1, 0], np.zeros(3)))
