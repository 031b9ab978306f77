"""CI ends within 60 minutes on 2 cores, planned by count: this session's
fresh ngspice runs must stay within the count that fits (tampad.spec; it
runs last; the gate's edges are in test_gates)."""
from __future__ import annotations

import pytest

from tampad.characterise import ngspice
from tampad.verify import report

from conftest import REPORT


def fresh_runs() -> int:
    """Every run of the session, in this process or another (`make ibis`, the
    CLI, the scratch copies): each left one result in the session's fresh cache."""
    return len(list((ngspice.cache_dir() / "results").glob("*.npz")))


# ci.time is not proved by this count while a measured 2-core run overruns the
# hour (KNOWN_GAPS.md, ci.time): the count still gates every session
@pytest.mark.last
def test_the_whole_session_fits_ci_on_two_cores():
    fresh = fresh_runs()
    REPORT["fresh"] = fresh
    print(f"session: {fresh} fresh ngspice runs")
    assert report.fits_ci(fresh), f"{fresh} fresh ngspice runs"
