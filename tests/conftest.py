# ----------------------------------------------------------------------------
# conftest.py : shared fixtures, the case file built once
# ----------------------------------------------------------------------------
import tomllib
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


@pytest.fixture(scope="session")
def integrator_built(tmp_path_factory):
    """The integrator's parts and blocks, drawn and netlisted once: (out, {cell: gds}, netlists)."""
    from gamutcells.blocks import build, catalog

    out = tmp_path_factory.mktemp("integrator")
    _, written, netlists, _ = build.build(catalog.INTEGRATOR, out)
    return out, written, netlists


# ------------------------------------------------------------------ listed misses
MISSES = {entry["test"]: entry["reason"]
          for entry in tomllib.loads((ROOT / "tests" / "misses.toml").read_text()).get("miss", [])}
SEEN = {}


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_makereport(item, call):
    outcome = yield
    report = outcome.get_result()
    if report.when != "call" or item.nodeid not in MISSES:
        return
    if report.failed:
        SEEN[item.nodeid] = "fails, as listed"
        report.outcome = "passed"
    else:
        SEEN[item.nodeid] = "passes, so it must come off tests/misses.toml"
        report.outcome = "failed"
        report.longrepr = f"{item.nodeid} is a listed miss but passes: take it off tests/misses.toml"


def pytest_terminal_summary(terminalreporter):
    if not MISSES:
        return
    terminalreporter.section("listed misses (tests/misses.toml)")
    for name, reason in MISSES.items():
        terminalreporter.write_line(f"{name}: {SEEN.get(name, 'not run')}; {reason}")
