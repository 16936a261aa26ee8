import subprocess

import numpy as np
import pytest

from boorza import BoorzaError
from boorza.waveforms import pick
from conftest import ROOT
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


# make stage runs the waveforms step outside the sign-off

def make_stage(*settings, dry=True):
    # SIM and PYTHON are replaced by true, so a stage that went on would succeed quickly
    command = ["make", "-C", str(ROOT), "--no-print-directory", "stage", "DEPS=", "SIM=true", "PYTHON=true",
               *settings]
    return subprocess.run(command + (["-n"] if dry else []), capture_output=True, text=True)


@pytest.mark.parametrize("corner, vdd", [("tt", "1.2"), ("ss_cold", "1.08"), ("ff_hot", "1.32")])
def test_make_stage_gives_the_waveforms_the_corners_levels(corner, vdd):
    run = make_stage(f"CORNER={corner}")
    assert run.returncode == 0, run.stderr
    assert f"SIGNOFF_VDD={vdd} SIGNOFF_VREF=0.4" in run.stdout


def test_make_stage_stops_at_an_unknown_corner():
    run = make_stage("CORNER=ss_hot", dry=False)
    assert run.returncode != 0
    assert "unknown CORNER 'ss_hot'" in run.stderr
