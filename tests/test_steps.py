"""Time steps by count (issue 27): each load deck's largest step is its fastest
feature over STEP_POINTS points.  The bound at its edges on synthetic numbers;
then the study on a fixed sample of the session's own files: every figure at
the chosen step lies within max(0.2 ps, 0.1 %) of the same decks at a 4x finer
step, and at twice the step (half the count) some figure does not."""
from __future__ import annotations

import pytest

from tampad.verify import convergence, gaps

from conftest import CASES, MATRIX, REPORT

# (pad, nominal iovdd, corner, load): the I/O pad's fastest edges (30 mA, max
# corner, 1 pF), the Output pads' staircase on a line (4 mA, max corner), their
# slowest edges (4 mA at 1.8 V, min corner, 47 pF) and the 16 mA pad into 1 pF,
# whose 200 ps rising slew leaves the 0.2 ps bound at half the count (the step
# study).  The Input pad has no transient deck.
SAMPLE = (("sg13g2_IOPadInOut30mA", 3.3, "max", "lumped_1p"),
          ("sg13g2_IOPadOut4mA", 3.3, "max", "line65_1n_2p"),
          ("sg13g2_IOPadOut4mA", 1.8, "min", "lumped_47p"),
          ("sg13g2_IOPadOut16mA", 3.3, "max", "lumped_1p"))
# `make verify` plays the whole step study (studies/step_study.py's 18 cases,
# the sample among them) and holds its KNOWN_GAPS row exactly
STUDY = tuple((pad, v, c, ld)
              for pad in ("sg13g2_IOPadInOut30mA", "sg13g2_IOPadOut16mA", "sg13g2_IOPadOut4mA")
              for v, c in ((3.3, "max"), (1.8, "min"))
              for ld in ("lumped_1p", "line65_1n_2p", "lumped_47p"))
if MATRIX == "verify":
    SAMPLE = STUDY


def gap_id(pad: str, v: float, corner: str, ld: str) -> str:
    return f"step study {pad} iovdd={v:g} {corner} {ld}"


@pytest.mark.parametrize("x,moved,ok", [
    (1e-9, 0.99e-12, True), (1e-9, 1.01e-12, False),          # 0.1 % of 1 ns
    (1e-9, -0.99e-12, True), (1e-9, -1.01e-12, False),
    (100e-12, 0.19e-12, True), (100e-12, 0.21e-12, False),    # the 0.2 ps floor
    (100e-12, -0.19e-12, True), (100e-12, -0.21e-12, False),
])
def test_step_bound_at_its_edges(x, moved, ok):
    assert convergence.Figure("f", x, x + moved, convergence.bound(x)).within == ok
    assert convergence.finer(4e-12) == pytest.approx(1e-12, rel=1e-12, abs=0)   # 4x finer


@pytest.fixture(scope="module")
def played(all_models):
    return [convergence.play(all_models[(pad, v)], corner, CASES / "loads" / f"{ld}.cir")
            for pad, v, corner, ld in SAMPLE]


def _report(name, p, figs):
    REPORT.setdefault("steps", []).append(
        (name, p.ld.name, p.step, max(abs(f.other - f.at) / f.bound for f in figs)))


def test_the_chosen_step_is_converged(played):
    """Every figure (transistor, model, row error) at the chosen step within
    the bound of the same decks at a 4x finer step."""
    bad = []
    known = gaps.load()
    for (pad, v, corner, ld), p in zip(SAMPLE, played):
        figs = convergence.figures(p, p.step)
        _report(f"{pad} {v:g} V {corner}, the chosen step", p, figs)
        gid = gap_id(pad, v, corner, ld)
        if gid in known:
            # a KNOWN_GAPS row: its worst move, in units of the bound, exactly
            moved = max(abs(f.other - f.at) / f.bound for f in figs)
            if (why := gaps.hold(known[gid], moved)) is not None:
                bad.append(why)
            continue
        bad += [f"{pad} {v:g} V {corner} {ld} (step {p.step * 1e12:.3g} ps): {f.what} "
                f"{f.at:.6g} vs {f.other:.6g}" for f in figs if not f.within]
    assert not bad, "\n".join(bad)


def test_half_the_count_is_not(played):
    """Twice the chosen step against its own 4x finer step: some figure of the
    sample leaves the bound (the count is not larger than it must be)."""
    out = []
    for (pad, v, corner, ld), p in zip(SAMPLE, played):
        figs = convergence.figures(p, 2 * p.step)
        _report(f"{pad} {v:g} V {corner}, twice the step", p, figs)
        out += [f for f in figs if not f.within]
    assert out, "every figure holds at twice the step"
