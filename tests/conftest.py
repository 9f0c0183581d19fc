"""Shared test fixtures"""

import os
from pathlib import Path

import pytest

REPOSITORY = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="session")
def project_liberty() -> Path:
    """The committed Liberty file, or the one OBOL_LIBERTY names."""
    liberty = Path(os.environ.get("OBOL_LIBERTY", "liberty/obol_sc_hd__tt_025C_1v80.lib"))
    if not liberty.is_absolute():
        liberty = REPOSITORY / liberty
    if not liberty.is_file():
        pytest.fail(f"no Liberty file at {liberty}; build it or set OBOL_LIBERTY to one")
    return liberty

