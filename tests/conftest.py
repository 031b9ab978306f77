"""Shared fixtures: models generated once per session from fresh ngspice runs.

The cache lives in a folder of this session, so no result of an earlier run is
reused.  Without the kit, kit tests stand aside as 'nokit' (and only then).
"""
from __future__ import annotations

import os
import time
from pathlib import Path

import pytest

from tampad.characterise import measure, ngspice
from tampad.kits import kit
from tampad.models import generate
from tampad.verify import check, gaps, report

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
LOADS = sorted((CASES / "loads").glob("*.cir"))
PADS = kit.CHARACTERISED
DRIVERS = tuple(p for p in PADS if kit.pad(p).drive)
PAD = "sg13g2_IOPadInOut30mA"      # the pad of the single-pad tests
SUPPLIES = (2.5, 3.3)
VDD, TEMP = 1.2, 25.0              # the kit Liberty's typical conditions
REPORT: dict = {}
_T0 = time.perf_counter()


def pytest_configure(config):
    config.addinivalue_line("markers", "kit: needs the ihp-sg13g2 kit")


@pytest.fixture(scope="session", autouse=True)
def fresh_cache(tmp_path_factory):
    os.environ["TAMPAD_CACHE"] = str(tmp_path_factory.mktemp("cache"))
    yield


@pytest.fixture(scope="session")
def needs_kit():
    if not kit.kit_available():
        pytest.skip("nokit: ihp-sg13g2 is not installed under $PDK_ROOT")


@pytest.fixture(scope="session")
def all_models(needs_kit, tmp_path_factory) -> dict[tuple[str, float], Path]:
    """IBIS files of every pad at both supplies, typ, vdd 1.2 V, 25 C."""
    out = {}
    for v in SUPPLIES:
        d = tmp_path_factory.mktemp(f"ibis_{v}")
        conds = [measure.Conditions(p, "typ", v, VDD, TEMP) for p in PADS]
        for p, path in zip(PADS, generate.generate_many(conds, d)):
            out[(p, v)] = path
    return out


@pytest.fixture(scope="session")
def models(all_models) -> dict[float, Path]:
    """The InOut pad's files, by supply."""
    return {v: all_models[(PAD, v)] for v in SUPPLIES}


@pytest.fixture(scope="session")
def plots(tmp_path_factory) -> Path:
    return tmp_path_factory.mktemp("plots")


@pytest.fixture(scope="session")
def playback_rows(all_models, plots) -> dict[tuple[str, float], list]:
    """Every driver on every test load, and every pad's I-V (and thresholds)."""
    out = {}
    for (pad, v), p in all_models.items():
        lds = LOADS if kit.pad(pad).drive else []
        out[(pad, v)] = check.run(p, lds, plots=plots / f"{pad}_{v}")
    return out


@pytest.fixture(scope="session")
def known_gaps() -> dict[str, float]:
    return gaps.load()


def pytest_sessionfinish(session, exitstatus):
    if not REPORT:
        return
    REPORT["stats"] = ngspice.STATS
    REPORT["session_wall"] = time.perf_counter() - _T0
    REPORT["jobs"] = ngspice.n_jobs()
    (ROOT / "reports").mkdir(exist_ok=True)
    (ROOT / "reports" / "playback.md").write_text(report.render(REPORT))
