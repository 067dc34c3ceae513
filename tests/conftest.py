import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
os.environ.setdefault("PDK_ROOT", "/opt/pdk")


@pytest.fixture
def cases():
    return CASES
