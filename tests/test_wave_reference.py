"""The waveform tables against an independent bench (issue 27): a deck of its
own at a converged 2 ps step; every driver's [Ramp] waveforms (rising into
50 Ohm to ground, falling into 50 Ohm to VDD) cross 50 % within 1 ps of it:
in CI a fixed sample at 1.8 V, under `make verify` every corner at 1.8 and
3.3 V."""
from __future__ import annotations

import numpy as np
import pytest

from tampad.models import ibis
from tampad.verify import wave_reference

from conftest import CORNERS, DRIVERS, MATRIX, REPORT


@pytest.mark.parametrize("table,ref,ok", [
    (1.0e-9, 1.00099e-9, True), (1.0e-9, 1.00101e-9, False),    # table early
    (1.0e-9, 0.99901e-9, True), (1.0e-9, 0.99899e-9, False),    # table late
])
def test_the_reference_gate_at_its_edges(table, ref, ok):
    assert wave_reference.Row("r", table, ref).within == ok


def test_table_t50_is_the_interpolated_crossing():
    t = np.array([0.0, 1e-9, 2e-9, 3e-9])
    assert wave_reference.table_t50(t, np.array([0.0, 0.0, 2.0, 2.0])) == \
        pytest.approx(1.5e-9, rel=1e-12, abs=0)
    assert wave_reference.table_t50(t, np.array([3.0, 3.0, 1.0, 1.0])) == \
        pytest.approx(1.5e-9, rel=1e-12, abs=0)


# CI: at 1.8 V each driver in one corner, the corners turning, so every
# driver and every corner is played (the 16 mA pad's min corner, where the
# tables before issue 27 missed by 4.44 ps, among them); the rest is the same
# check of the same code at 7 s of ngspice CPU a deck.  `make verify`: every
# driver in every corner at 1.8 and 3.3 V.
CI_CASES = {1.8: (("sg13g2_IOPadOut4mA", "max"), ("sg13g2_IOPadOut16mA", "min"),
                  ("sg13g2_IOPadOut30mA", "typ"), ("sg13g2_IOPadInOut30mA", "min"))}
CASES = CI_CASES if MATRIX == "ci" else \
    {v: tuple((p, c) for p in DRIVERS for c in CORNERS) for v in (1.8, 3.3)}


def test_the_ci_cases_hold_every_driver_and_corner():
    for cases in CI_CASES.values():
        assert {p for p, _ in cases} == set(DRIVERS)
        assert {c for _, c in cases} == set(CORNERS)


@pytest.mark.parametrize("v", sorted(CASES))
def test_waveforms_cross_50_percent_where_the_reference_does(all_models, v):
    rows = []
    for pad, c in CASES[v]:
        rows += wave_reference.rows(ibis.read(all_models[(pad, v)]), c)
    REPORT.setdefault("wave_reference", {})[v] = rows
    assert len(rows) == 2 * len(CASES[v])
    bad = [f"{r.what}: table {r.table * 1e12:.2f} ps, reference "
           f"{r.reference * 1e12:.2f} ps" for r in rows if not r.within]
    assert not bad, "\n".join(bad)


def test_a_waveform_moved_by_2_ps_fails(all_models):
    """The 1.8 V InOut model's waveforms 2 ps late, min: every row out (the
    reference's runs are the check's above)."""
    f = ibis.read(all_models[("sg13g2_IOPadInOut30mA", 1.8)])
    for w in f.model.waveforms:
        w.table.x[1:] = w.table.x[1:] + 2e-12
    rows = wave_reference.rows(f, "min")
    assert rows and not any(r.within for r in rows)


def test_the_reference_runs_at_2_ps_and_shares_no_template():
    from tampad.characterise import measure
    cond = measure.Conditions("sg13g2_IOPadInOut30mA", "typ", 3.3, 1.2, 25.0)
    text = wave_reference.deck(cond, "rising", 50.0, 0.0, 3e-9).text
    assert "\n.tran 2e-12 6.5125e-09 0 2e-12\n" in text
    assert "Xpad" not in text and "Vc2p" not in text     # none of _driver.cir.j2
    assert "Vtie xdut.xleveldown.xsecondprot.sub! 0 0" in text
