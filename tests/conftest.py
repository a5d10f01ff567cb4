import os
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))
CASES = REPO / "tests" / "cases"
# Files a tool wrote (ngspice, Magic), kept as test inputs; tests/fixtures/README.md says how each was made.
FIXTURES = REPO / "tests" / "fixtures"


@pytest.fixture(scope="session", autouse=True)
def _kit_environment():
    # ngspice and the kit's scripts read PDK; this machine presets another kit's name.
    os.environ["PDK"] = "ihp-sg13g2"
    yield
