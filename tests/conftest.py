"""The synthetic raw files and model logs that the tests read are written into tests/cases/ by their generators,
tests/cases/make_cases.py and tests/cases/make_model_logs.py, once a session (generated inputs: made here and not
committed)."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))
import make_cases  # noqa: E402
import make_model_logs  # noqa: E402


@pytest.fixture(scope="session", autouse=True)
def cases():
    make_cases.main()
    make_model_logs.main()
