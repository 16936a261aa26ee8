import atexit
import importlib.util
import json
import shutil
import sys
import tempfile
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

SOURCES = ROOT / "tests" / "cases"


def load_generator():
    spec = importlib.util.spec_from_file_location("make_cases", SOURCES / "make_cases.py")
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    return generator


# The raw files are waveforms, so they are made afresh for each test session
# instead of being kept in the repository.
CASES = Path(tempfile.mkdtemp(prefix="boorza-cases-"))
atexit.register(shutil.rmtree, CASES, True)
load_generator().main(CASES)


@pytest.fixture
def cases():
    return CASES


# A test that simulates fails, and never skips, on a machine without ngspice.
@pytest.fixture
def ngspice():
    path = shutil.which("ngspice")
    if path is None:
        pytest.fail("ngspice is not on PATH; make deps installs it")
    return path


@pytest.fixture
def stage_expected():
    return json.loads((CASES / "stage_small.json").read_text())
