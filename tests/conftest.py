"""The synthetic raw files that the tests read are written into tests/cases/ by its generator,
tests/cases/make_cases.py, once a session (they are waveforms, so they are made here and not committed)."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))
import make_cases  # noqa: E402


@pytest.fixture(scope="session", autouse=True)
def cases():
    make_cases.main()
