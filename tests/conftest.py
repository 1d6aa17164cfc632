# ----------------------------------------------------------------------------
# conftest.py : shared fixtures, the case file built once
# ----------------------------------------------------------------------------
from pathlib import Path

import pytest

from gamutcells import build as builder
from gamutcells import cases

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "primitives.toml"


@pytest.fixture(scope="session")
def case_list():
    return cases.load(CASES)


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """Every cell of the case file, drawn into a fresh folder."""
    out = tmp_path_factory.mktemp("build")
    return builder.build(CASES, out)
