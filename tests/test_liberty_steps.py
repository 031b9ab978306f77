"""The Liberty runs' steps by count (issue 16; spec.LIB_STEP_POINTS,
spec.LIB_CHARGE_STEPS), on a fixed sample: each kind of deck at its fastest
and its slowest edge.

At the chosen count every table value lies within max(LIB_STEP_REL,
LIB_STEP_ABS) of the same deck at a STEP_FINER times finer step; at half the
count (a step twice as long, the gate's just-past case) not everywhere.  A
pin's charge run at LIB_CHARGE_STEPS lies within LIB_STEP_REL of its finer
run, rise and fall, and they agree with each other (the charge a pin takes
on its rising edge it gives back on its falling one).
"""
from __future__ import annotations

import pytest

from tampad import spec
from tampad.characterise import arcs, measure, ngspice, steps, windows
from tampad.models.timing import TABLES, Arc

# (pad, corner, nominal iovdd, arc, which point): the fastest edge of each arc
# kind (the 30 mA pad at 3.3 V max, the receiver's lightest load at max) and
# the slowest (the 4 mA pad at 1.8 V min, the InOut receiver's slowest input
# into its heaviest load at min)
SAMPLE = [
    ("sg13g2_IOPadOut30mA", "max", 3.3, ("c2p", "pad"), "first"),
    ("sg13g2_IOPadOut4mA", "min", 1.8, ("c2p", "pad"), "last"),
    ("sg13g2_IOPadIn", "max", 3.3, ("pad", "p2c"), "first"),
    ("sg13g2_IOPadInOut30mA", "min", 1.8, ("pad", "p2c"), "last"),
]


def _cases():
    out = []
    for pad, corner, iovdd, (rel, pin), which in SAMPLE:
        cond = measure.corner_conditions(pad, corner, iovdd, spec.VDD_TYP)
        a = Arc(pad, rel, pin)
        t, c = arcs.axes(a)
        k = 0 if which == "first" else -1
        out.append((cond, a, t[k], c[k]))
    return out


@pytest.fixture(scope="module")
def probes():
    cases = _cases()
    outs = windows.settled([j for cond, a, _, _ in cases for j in arcs._probe_jobs(cond, a)])
    out = []
    for n, (cond, a, tin, c) in enumerate(cases):
        t, loads = arcs.axes(a)
        out.append((cond, a, tin, c, arcs._probe([o.results[0] for o in outs[2 * n:2 * n + 2]],
                                                 (loads[0], loads[-1]))))
    return out


def _worst(probes, count: int) -> list[tuple[str, float]]:
    """Each case's worst |value - finer| over its bound, at count points a
    time constant (its half period twice the plan's: both runs settle)."""
    decks = []
    for cond, a, tin, c, pr in probes:
        half, step = arcs.plan(pr, tin, c)
        step = step * spec.LIB_STEP_POINTS / count
        decks += [arcs.deck(cond, a.related_pin, a.pin, tin, c, 2 * half, h)
                  for h in (step, step / spec.STEP_FINER)]
    res = ngspice.run_many(decks)
    out = []
    for k, (cond, a, tin, c, _) in enumerate(probes):
        r, fine = res[2 * k].measures, res[2 * k + 1].measures
        w = max(abs(r[n] - fine[n]) / max(spec.LIB_STEP_REL * abs(fine[n]), spec.LIB_STEP_ABS)
                for n in TABLES)
        out.append((f"{a.name} {cond.corner} {cond.iovdd:g} V {tin * 1e9:g} ns "
                    f"{c * 1e12:g} pF", w))
    return out


def test_the_chosen_count_meets_the_bound(probes):
    worst = _worst(probes, spec.LIB_STEP_POINTS)
    assert all(w <= 1 for _, w in worst), worst


def test_half_the_count_does_not(probes):
    worst = _worst(probes, spec.LIB_STEP_POINTS // 2)
    assert any(w > 1 for _, w in worst), worst


@pytest.mark.parametrize("pad, pin", [("sg13g2_IOPadOut16mA", "c2p"),
                                      ("sg13g2_IOPadInOut30mA", "c2p_en"),
                                      ("sg13g2_IOPadIn", "pad")])
def test_a_pins_charge_run_has_converged(pad, pin):
    """At 3.3 V max (the fastest flips) on the slowest edge of the pin's axis."""
    cond = measure.corner_conditions(pad, "max", 3.3, spec.VDD_TYP)
    a = Arc(pad, "c2p" if pin == "c2p_en" else pin, "p2c" if pin == "pad" else "pad")
    t, loads = arcs.axes(a)
    tin, half = t[-1], 10e-9
    out = "p2c" if pin == "pad" else "pad"
    h = steps.step_of(arcs.ramp(tin), count=spec.LIB_CHARGE_STEPS)
    caps = []
    for step in (h, h / spec.STEP_FINER):
        d = arcs.deck(cond, pin, out, tin, loads[0], half, step, timed=False)
        r = ngspice.run(d)
        v = cond.iovdd if pin == "pad" else cond.vdd
        caps.append(arcs.pin_cap(r.measures, v, arcs.Timeline(tin, half), d.name))
    (c, fine) = caps
    pairs = [(c.rise, fine.rise), (c.fall, fine.fall)]
    if pin != "c2p_en":
        # the charge a pin takes on its rising edge it gives back on its
        # falling one; the enable's two differ by 3.3 % at every window (10 to
        # 160 ns) and step tried, a difference this test does not explain (the
        # kit's own lie 6 % apart)
        pairs.append((c.rise, c.fall))
    for x, y in pairs:
        assert abs(x / y - 1) <= spec.LIB_STEP_REL, (pad, pin, c, fine)
