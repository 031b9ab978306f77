"""The independent bench for the Liberty arcs and pin capacitances
(tampad/verify/arc_reference.py, issue 16): its figures are plausible, its step
converged, and a deck that fails or an output that has not settled stops the
run with the deck's name.  A few runs: about 20 s of ngspice CPU."""
from __future__ import annotations

import pytest

from tampad.characterise import measure, ngspice
from tampad.kits import kit
from tampad.verify import arc_reference as ar

TYP = ("typ", 3.3, 1.2, 25.0)          # the kit Liberty's typical conditions
OUT16 = measure.Conditions("sg13g2_IOPadOut16mA", *TYP)
IN = measure.Conditions("sg13g2_IOPadIn", *TYP)
# The point of the delay checks, and the output transition it is run for: an
# estimate, as a Liberty table gives the bench one (the bench measures 1.73 and
# 1.63 ns here and holds the estimate to them).
TIN, LOAD, T_EST = 0.33e-9, 7e-12, (1.7e-9, 1.6e-9)


def out16_point(steps: int = ar.STEPS_PER_EDGE) -> dict[str, float]:
    return ar.points(OUT16, "c2p", "pad", [TIN], [LOAD], transitions=T_EST,
                     steps=steps)[0]


def test_out16_delays_at_3v3_typ_are_plausible():
    p = out16_point()
    assert set(p) == {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}
    assert 1e-9 < p["cell_rise"] < 4e-9 and 1e-9 < p["cell_fall"] < 4e-9
    # the pull-up and pull-down differ: not one edge measured twice
    assert abs(p["cell_rise"] - p["cell_fall"]) > 100e-12
    assert 0.5e-9 < p["rise_transition"] < 5e-9 and 0.5e-9 < p["fall_transition"] < 5e-9


def test_the_step_has_converged():
    """The same point at a 4x finer step: every figure within max(0.5 %, 1 ps)."""
    p, fine = out16_point(), out16_point(4 * ar.STEPS_PER_EDGE)
    moved = {k: abs(p[k] - fine[k]) for k in p}
    assert all(d <= max(5e-3 * abs(fine[k]), 1e-12) for k, d in moved.items()), moved


def test_a_receiver_may_switch_before_its_input_reaches_50_percent():
    """The In pad at a 3.5 ns pad edge into 24 fF: p2c rises some 0.8 ns before
    the pad's 50 % point; a negative delay is a figure, not a failure."""
    p = ar.points(IN, "pad", "p2c", [(3.5e-9, 0.024e-12)],
                  transitions=(0.12e-9, 0.13e-9))[0]
    assert -1.5e-9 < p["cell_rise"] < -0.2e-9
    assert 1e-9 < p["cell_fall"] < 4e-9


def test_an_output_that_has_not_settled_fails_its_deck():
    """A 5 ns half period for the 16 mA pad into 7 pF: its output is still
    some % short of iovdd as the falling edge starts."""
    with pytest.raises(ngspice.SimulationError,
                       match=r"deck 'arc reference c2p -> pad.*not settled"):
        ar.points(OUT16, "c2p", "pad", [TIN], [LOAD], half_periods=5e-9)


def test_a_deck_that_fails_names_itself(monkeypatch):
    """A pad cell the kit's netlist does not define: ngspice fails, and the
    error names the deck (and with it the cell)."""
    ghost = kit.Pad("sg13g2_IOPadOutGhost", kit.PADS["sg13g2_IOPadOut16mA"].ports,
                    True, False, False)
    monkeypatch.setitem(kit.PADS, ghost.name, ghost)
    cond = measure.Conditions(ghost.name, *TYP)
    with pytest.raises(ngspice.SimulationError,
                       match=r"deck 'arc reference c2p -> pad.*sg13g2_IOPadOutGhost"):
        ar.points(cond, "c2p", "pad", [TIN], [LOAD], transitions=T_EST)


def test_an_arc_the_cell_lacks_is_refused():
    with pytest.raises(ValueError, match="no arc"):
        ar.points(IN, "c2p", "pad", [TIN], [LOAD], transitions=T_EST)
    with pytest.raises(ValueError, match="no arc"):
        ar.points(OUT16, "pad", "p2c", [TIN], [LOAD], transitions=T_EST)


def test_pin_capacitances_at_3v3_typ():
    """c2p of the 16 mA pad, tens of fF (the charge of its level shifters,
    measured around the loop through a low iovdd); the In pad's pad pin, its
    ESD diodes and receiver, a hundred fF or more."""
    c2p, pad = ar.pin_capacitances([(OUT16, "c2p"), (IN, "pad")])
    assert 10e-15 < c2p < 100e-15
    assert 50e-15 < pad < 500e-15
