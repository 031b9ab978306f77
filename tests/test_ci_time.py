"""CI ends within 60 minutes on 2 cores: what this session spent, shared by
2 cores, must fit (it runs last; the gate's edges are in test_gates)."""
from __future__ import annotations

import pytest

from tampad.verify import report

from conftest import session_cpu, session_wall


@pytest.mark.last
@pytest.mark.proves("ci.time")
def test_the_whole_session_fits_ci_on_two_cores():
    cpu, wall = session_cpu(), session_wall()
    need = report.ci_seconds(cpu, wall)
    print(f"session: {cpu:.0f} CPU s, {wall:.0f} s wall here: at least {need:.0f} s "
          "on 2 cores")
    assert report.fits_ci(cpu, wall), f"{need:.0f} s on 2 cores"
