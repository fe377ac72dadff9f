# ----------------------------------------------------------------------
# conftest.py  Shared fixtures of the library tests
# ----------------------------------------------------------------------

from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def cases() -> Path:
    return CASES
