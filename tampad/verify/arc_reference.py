"""An independent bench for the Liberty arcs and pin capacitances (issue 16).

A deck of its own (templates/arc_reference.cir.j2: it includes no
characterisation template) builds the pad from the kit's files.

Arcs.  c2p -> pad (the Out pads; the InOut pad with c2p_en at vdd), a load C on
the pad; pad -> p2c (the In pad; the InOut pad with c2p_en and c2p at 0 V), a
load C on p2c.  The input is a PULSE: a rising then a falling edge, each a
linear ramp of tin / 0.8 rail to rail, so that its 10-90 % time is the input
transition tin (c2p 0..vdd, the pad 0..iovdd).  ngspice's own measure gives
cell_rise and cell_fall (the input's 50 % to the output's 50 %, each found on
its own: the receiver's rising delay is negative at slow pad edges, where it
switches before the pad reaches 50 %) and rise_transition and fall_transition
(the output's 10-90 % of its rail-to-rail swing, 0..iovdd on the pad, 0..vdd
on p2c).  An output that never crosses, or does not stand within SETTLED of
its swing at its rail as each half period ends, fails its deck
(SimulationError naming it); nothing is retried.

The step and the half period come from the caller's estimate of the output's
10-90 % transitions (in practice the Liberty's own values at that point): one
for both edges, or a (rise, fall) pair.  With t_fast the faster, t_slow the
slower of them:

  step = t_fast / STEPS_PER_EDGE     (the same count of steps on every edge)
  half = ramp + LAG[arc] + SETTLE_TRANSITIONS * t_slow

LAG is the arc's intrinsic delay, from the input ramp's end to where the
output starts its edge, with a margin over the largest measured, and
SETTLE_TRANSITIONS the 10-90 % times an edge takes to come within SETTLED of
its rail (see the constants).  Or the caller gives the half period; the
transition estimate is then taken back from it by the same rule.  A measured
edge with fewer than MIN_STEPS steps fails its deck: the estimate was more
than STEPS_PER_EDGE / MIN_STEPS too slow, so the step too coarse.  (The half
period is what the caller gives or the rule makes, never lengthened and run
again: an output that has not settled fails.)

Pin capacitance, by small signal alone (independent of the characterisation,
which integrates the input source's charge over each edge of a transient).
The pin is held by a DC source; at each bias the admittance at CAP_FREQ gives
C(V) = Im(Y) / (2 pi f), and the charge-equivalent capacitance is the charge
the pin takes over its swing, over the swing: Q / V, the integral by
trapezoids.  The pad pin of a receiver (the In pad; the InOut pad with c2p_en
and c2p at 0 V) is swept 0..iovdd at CAP_BIASES biases.  A core pin (c2p of the Out pads and of
the InOut pad, enabled; c2p_en of the InOut pad, with c2p at 0 V and the pad
loaded by C_PAD_ENABLE) swings 0..vdd, but on the Out pads it drives a level
shifter's latch directly, which flips with a jump of charge that no sweep at
full iovdd sees (it read 35 fF, drifting with the count of biases, where the
charge is 40 fF).  Its charge, a function of the node voltages alone, is
integrated around a path on which no latch flips: iovdd lowered to
CAP_IO_FLOOR with the pin at 0 V, the pin swept 0..vdd (CAP_BIASES), iovdd
raised with the pin at vdd; on the iovdd legs (CAP_IO_BIASES each) the pin's
small-signal current per volt of iovdd is the transcapacitance dQ / d(iovdd).
Every core pin takes this path.
"""
from __future__ import annotations

import re
from typing import Sequence

import numpy as np

from ..characterise import measure, ngspice
from ..kits import kit
from ..spec import DELAY_LEVEL, LIB_SLEW_HIGH, LIB_SLEW_LOW, SETTLED
from . import bench

TEMPLATE = "arc_reference.cir.j2"
# the arcs this bench knows: (related pin, pin)
C2P_PAD = ("c2p", "pad")
PAD_P2C = ("pad", "p2c")
ARCS = (C2P_PAD, PAD_P2C)
# A linear ramp's 0-100 % time over its 10-90 % time.
RAMP_PER_TIN = 1.0 / (LIB_SLEW_HIGH - LIB_SLEW_LOW)
# The input's rising edge starts here: the operating point at t = 0 holds
# every node at rest, so a few steps before it are enough.
T_START = 0.1e-9
# Steps on the estimated faster output edge (10-90 %), and the fewest a measured
# edge may have.  The step study (ten points at the arcs' extremes: every pad,
# corner, fastest and slowest input and lightest and heaviest load, the In and
# InOut receivers at 3.5 ns and 0.12 ns): at 16 and at 20 steps every figure
# lies within max(0.5 %, 1 ps) of the same deck at 4x finer a step; at 10 not
# everywhere (0.74 % / 1.8 ps on the InOut receiver's fall transition at max,
# 3.5 ns, 0.24 pF).  tests/test_arc_reference.py holds one point to it.
STEPS_PER_EDGE = 20
MIN_STEPS = 16
# An RC edge comes within SETTLED (5e-4) of its rail ln(1 / 5e-4) = 7.6 time
# constants after it starts, 3.5 of its 10-90 % times (2.2 time constants); the
# pads' edges, steeper than an RC edge at first, come from their 10 % point
# within 2.0-4.9 of them (the lightest loads the slowest).
SETTLE_TRANSITIONS = 4.0
# s: the rest of the half period, the arc's intrinsic delay, from the input
# ramp's end to where the output's edge starts.  Measured at every pad and
# corner (iovdd 1.62, 3.3, 3.63 V), the Liberty's lightest and heaviest loads,
# fastest and slowest inputs, a half period needs at most 1.79 ns (c2p -> pad:
# the InOut pad at min, 1 pF, 0.02 ns) and 0.15 ns (pad -> p2c: the In pad at
# min, 0.024 pF, 0.12 ns) beside the ramp and SETTLE_TRANSITIONS slower edges.
# Below 1.62 V the pads are slower still: an output that has not settled fails.
LAG = {C2P_PAD: 3e-9, PAD_P2C: 0.5e-9}
MEASURES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

# --- pin capacitance -------------------------------------------------------------
CAP_FREQ = 10e6
# Biases over the pin's swing, ends included, and over iovdd on a core pin's
# loop.  At 65 and 17, every pin of every pad (c2p, c2p_en, a receiver's pad)
# in the typ, min and max corners at 3.3 V lies within 0.3 % of the same deck
# at 129 and 33 (the In pad at max moved most, 0.27 %; the InOut pad's c2p at
# typ and max, whose 129-bias decks met an operating point that does not
# converge, within 0.03 % swept at full iovdd, where no latch is in its way);
# at 33 the InOut pad's c2p_en moved 0.7 %.  The core gates' Miller peaks,
# some 50 mV wide, need the fine grid.
CAP_BIASES = 65
CAP_IO_BIASES = 17
# V: the low end of the iovdd legs.  At 0 V and 0.23 V the operating point of
# the 4 and 16 mA pads at -40 C does not converge from zero (gmin and source
# stepping fail); from 0.3 V it does, and there the thick-oxide devices are
# still off, so the level-up latches have no gain and nothing flips as the pin
# is swept.
CAP_IO_FLOOR = 0.3
# F: the pad's load while the enable's capacitance is measured (c2p at 0 V), and
# Ohm: the bleed that holds it at 0 V at DC while the driver is off
C_PAD_ENABLE = 1e-12
R_BLEED = 1e6


def _arc(cond: measure.Conditions, related_pin: str, pin: str) -> tuple[str, str]:
    arc = (related_pin, pin)
    p = kit.pad(cond.pad)
    if arc not in ARCS:
        raise ValueError(f"arc {related_pin} -> {pin}: the bench knows "
                         + ", ".join(f"{a} -> {b}" for a, b in ARCS))
    if arc == C2P_PAD and not p.drive or arc == PAD_P2C and not p.receive:
        raise ValueError(f"{cond.pad} has no arc {related_pin} -> {pin}")
    return arc


def _each(value, n: int, what: str, one=(int, float, tuple)) -> list:
    """value for each of n points: one value (of the types one) for all, or a
    sequence of one a point."""
    if value is None or isinstance(value, one) or np.isscalar(value):
        return [value] * n
    value = list(value)
    if len(value) != n:
        raise ValueError(f"{len(value)} {what} for {n} points")
    return value


def _pair(transition) -> tuple[float, float]:
    """(faster, slower) of a transition estimate: one value, or (rise, fall)."""
    t = (float(transition),) * 2 if np.isscalar(transition) else \
        tuple(map(float, transition))
    if len(t) != 2 or min(t) <= 0:
        raise ValueError(f"transition estimate {transition!r}: one positive time, "
                         "or a (rise, fall) pair")
    return min(t), max(t)


def half_period(arc: tuple[str, str], tin: float, transition) -> float:
    """s: the rising edge's start to the falling edge's start."""
    return tin * RAMP_PER_TIN + LAG[arc] + SETTLE_TRANSITIONS * _pair(transition)[1]


def transition_of(arc: tuple[str, str], tin: float, half: float) -> float:
    """s: the output transition half_period() would have been given for half."""
    t = (half - tin * RAMP_PER_TIN - LAG[arc]) / SETTLE_TRANSITIONS
    if t <= 0:
        raise ValueError(f"half period {half:g} s: shorter than the input ramp "
                         f"and the arc's intrinsic delay, {tin * RAMP_PER_TIN:g} + "
                         f"{LAG[arc]:g} s")
    return t


def step_of(transition, steps: int = STEPS_PER_EDGE) -> float:
    """s: the faster estimated edge over steps."""
    return _pair(transition)[0] / steps


def deck(cond: measure.Conditions, related_pin: str, pin: str, tin: float,
         c_load: float, transition, half: float | None = None,
         steps: int = STEPS_PER_EDGE) -> ngspice.Deck:
    """One arc point: tin (s, 10-90 %) on related_pin, c_load (F) on pin, the
    step step_of(transition, steps); the half period half, or half_period()."""
    arc = _arc(cond, related_pin, pin)
    p = kit.pad(cond.pad)
    ramp = tin * RAMP_PER_TIN
    half = half_period(arc, tin, transition) if half is None else half
    if half <= ramp:
        raise ValueError(f"half period {half:g} s within the input ramp {ramp:g} s")
    step = step_of(transition, steps)
    v_in = cond.vdd if arc == C2P_PAD else cond.iovdd
    v_out = cond.iovdd if arc == C2P_PAD else cond.vdd
    # c2p_en: the driver on for c2p -> pad, off for pad -> p2c (with c2p at 0 V)
    en = None if not p.enable else cond.vdd if arc == C2P_PAD else 0.0
    t_low = T_START + 2 * half
    name = (f"arc reference {related_pin} -> {pin}, tin {tin:g} s, {c_load:g} F, "
            f"step {step:.4g} s: {cond.tag}")
    g = ".6g"
    text = bench.render(
        TEMPLATE, cond, name, analysis="tran", related=related_pin, pin=pin,
        in_node="in" if arc == C2P_PAD else "pad", v_in=v_in, v_out=v_out,
        t_start=T_START, ramp=f"{ramp:{g}}", half=f"{half:{g}}",
        width=f"{half - ramp:{g}}", period=f"{4 * half:{g}}", en=en,
        subtie=p.receive, c_load=f"{c_load:{g}}", step=f"{step:{g}}",
        # a few steps past the last reading, which the run's end may land a
        # hair short of
        tstop=f"{t_low + 4 * step:{g}}", t_high=f"{T_START + half:{g}}",
        t_low=f"{t_low:{g}}", in_mid=f"{DELAY_LEVEL * v_in:{g}}",
        out_mid=f"{DELAY_LEVEL * v_out:{g}}", out_lo=f"{LIB_SLEW_LOW * v_out:{g}}",
        out_hi=f"{LIB_SLEW_HIGH * v_out:{g}}")
    return ngspice.Deck(name, text, measures=(*MEASURES, "v_high", "v_low"))


def _judge(d: ngspice.Deck, r: ngspice.Result, v_out: float,
           step: float) -> dict[str, float]:
    """The point's figures, once the output has settled at both rails and
    each edge had MIN_STEPS steps."""
    m = r.measures
    for what, level, rail in (("first", m["v_high"], v_out), ("second", m["v_low"], 0.0)):
        if abs(level - rail) > SETTLED * v_out:
            raise ngspice.SimulationError(
                f"deck '{d.name}': the output stands at {level:.6g} V as the {what} "
                f"half period ends, {abs(level - rail) / v_out:.2%} of its swing "
                f"from its rail {rail:g} V (at most {SETTLED:.2%}): not settled; "
                "give a longer half period or a larger transition estimate")
    fastest = min(m["rise_transition"], m["fall_transition"])
    if fastest / step < MIN_STEPS:
        raise ngspice.SimulationError(
            f"deck '{d.name}': an output edge of {fastest:.4g} s had "
            f"{fastest / step:.1f} steps of {step:.4g} s, fewer than {MIN_STEPS}: "
            "the transition estimate was too slow, so the step too coarse")
    return {k: m[k] for k in MEASURES}


def points(cond: measure.Conditions, related_pin: str, pin: str,
           tins: Sequence, loads: Sequence[float] | None = None,
           half_periods: float | Sequence[float] | None = None,
           transitions: float | tuple[float, float] | Sequence | None = None,
           steps: int = STEPS_PER_EDGE) -> list[dict[str, float]]:
    """The arc related_pin -> pin at each point: with loads, the grid of tins
    (s) by loads (F), tin-major as a Liberty table's rows; without, tins is a
    list of (tin, load) points.  transitions: the estimated output 10-90 %
    transitions (s): a time or a (rise, fall) tuple for all points, or a list
    of them, one a point; they set the step and, unless half_periods (s, one
    for all or a sequence of one a point) gives them, the half period.  Every
    deck runs in one run_many.  Each point: cell_rise, cell_fall,
    rise_transition, fall_transition (s)."""
    arc = _arc(cond, related_pin, pin)
    pts = [(float(t), float(c)) for t in tins for c in loads] if loads is not None \
        else [(float(t), float(c)) for t, c in tins]
    n = len(pts)
    halves = _each(half_periods, n, "half periods", one=(int, float))
    trs = _each(transitions, n, "transitions")
    if any(h is None and t is None for h, t in zip(halves, trs)):
        raise ValueError("each point needs a half period or a transition estimate")
    trs = [t if t is not None else transition_of(arc, tin, h)
           for (tin, _), h, t in zip(pts, halves, trs)]
    ds = [deck(cond, related_pin, pin, tin, c, t, h, steps)
          for (tin, c), h, t in zip(pts, halves, trs)]
    v_out = cond.iovdd if arc == C2P_PAD else cond.vdd
    return [_judge(d, r, v_out, step_of(t, steps))
            for d, r, t in zip(ds, ngspice.run_many(ds), trs)]


# --- pin capacitance ------------------------------------------------------------------

def _legs(cond: measure.Conditions, cell_pin: str, biases: int,
          io_biases: int) -> list[dict]:
    """The sweeps of a pin's deck: the pad pin swept at the nominal supplies; a
    core pin around the loop through iovdd = CAP_IO_FLOOR (the template says
    why)."""
    def grid(top: float, n: int, bottom: float = 0.0) -> list[str]:
        return [f"{v:.6g}" for v in np.linspace(bottom, top, n)]
    if cell_pin == "pad":
        return [dict(name="c", why=f"the pad swept 0..{cond.iovdd:g} V", setup=[],
                     sweep="Vpin", biases=grid(cond.iovdd, biases))]
    io = grid(cond.iovdd, io_biases, CAP_IO_FLOOR)
    return [
        dict(name="ta", why="the pin at 0 V: its current per volt of iovdd's small "
             "signal, iovdd swept", sweep="Vio", biases=io,
             setup=["alter Vpin dc = 0", "alter Vpin acmag = 0", "alter Vio acmag = 1"]),
        dict(name="tb", why=f"the same with the pin at {cond.vdd:g} V", sweep="Vio",
             biases=io, setup=[f"alter Vpin dc = {cond.vdd:g}"]),
        dict(name="c", why=f"iovdd at {CAP_IO_FLOOR:g} V, the latches without gain: "
             f"the pin swept 0..{cond.vdd:g} V", sweep="Vpin",
             biases=grid(cond.vdd, biases),
             setup=[f"alter Vio dc = {CAP_IO_FLOOR:g}", "alter Vio acmag = 0",
                    "alter Vpin acmag = 1"])]


def cap_deck(cond: measure.Conditions, cell_pin: str, biases: int = CAP_BIASES,
             io_biases: int = CAP_IO_BIASES) -> ngspice.Deck:
    """The deck of a pin's capacitance at cond."""
    p = kit.pad(cond.pad)
    if cell_pin not in p.ports or cell_pin not in ("c2p", "c2p_en", "pad") or \
            cell_pin == "pad" and not p.receive:
        raise ValueError(f"{cond.pad}: the bench measures c2p, c2p_en and a "
                         f"receiver's pad, not {cell_pin}")
    legs = _legs(cond, cell_pin, biases, io_biases)
    # c2p with the driver enabled; c2p_en with c2p at 0 V and the pad loaded;
    # the pad with the driver off (c2p_en and c2p at 0 V)
    en = None if not p.enable else {"c2p": cond.vdd, "c2p_en": None, "pad": 0.0}[cell_pin]
    c2p_dc = None if cell_pin == "c2p" or "c2p" not in p.ports else 0.0
    loop = "" if len(legs) == 1 else f" + 2 x {io_biases} of iovdd"
    name = f"pin capacitance reference, {cell_pin}, {biases}{loop} biases: {cond.tag}"
    text = bench.render(
        TEMPLATE, cond, name, analysis="ac", pin=cell_pin,
        v_in=f"{cond.iovdd if cell_pin == 'pad' else cond.vdd:g}",
        pin_node=bench.NODES[cell_pin], legs=legs, freq=f"{CAP_FREQ:g}", en=en,
        c2p_dc=c2p_dc, c_pad=f"{C_PAD_ENABLE:g}" if cell_pin == "c2p_en" else None,
        r_bleed=f"{R_BLEED:g}", io_floor=f"{CAP_IO_FLOOR:g}", subtie=p.receive)
    return ngspice.Deck(name, text, measures=tuple(
        f"{leg['name']}{k}" for leg in legs for k in range(len(leg["biases"]))))


def _trapezoid(y: np.ndarray, top: float) -> float:
    """The integral of y sampled evenly from 0 to top, ends included."""
    return float((y[1:] + y[:-1]).sum() * top / (2 * (len(y) - 1)))


def charge_capacitance(d: ngspice.Deck, r: ngspice.Result, cond: measure.Conditions,
                       cell_pin: str) -> float:
    """F: Q / V over the pin's swing from a run of cap_deck (d)."""
    def leg(name: str) -> np.ndarray:
        n = sum(1 for m in d.measures if re.fullmatch(rf"{name}\d+", m))
        return np.array([r.measures[f"{name}{k}"] for k in range(n)])
    c = leg("c")
    if not np.all(c > 0):
        raise ngspice.SimulationError(
            f"deck '{d.name}': C(V) not positive at {int(np.sum(c <= 0))} of its "
            "biases: not a capacitance")
    if cell_pin == "pad":
        return _trapezoid(c, cond.iovdd) / cond.iovdd
    q = _trapezoid(c, cond.vdd) + _trapezoid(leg("tb") - leg("ta"),
                                              cond.iovdd - CAP_IO_FLOOR)
    if q <= 0:
        raise ngspice.SimulationError(f"deck '{d.name}': the charge around the "
                                      f"loop, {q:.4g} C, is not positive")
    return q / cond.vdd


def pin_capacitances(conds_pins: Sequence[tuple[measure.Conditions, str]],
                     biases: int = CAP_BIASES, io_biases: int = CAP_IO_BIASES
                     ) -> list[float]:
    """F: each (conditions, pin)'s charge-equivalent capacitance, the decks in
    one run_many."""
    ds = [cap_deck(cond, pin, biases, io_biases) for cond, pin in conds_pins]
    return [charge_capacitance(d, r, cond, pin)
            for d, r, (cond, pin) in zip(ds, ngspice.run_many(ds), conds_pins)]


def pin_capacitance(cond: measure.Conditions, cell: str, pin: str,
                    biases: int = CAP_BIASES, io_biases: int = CAP_IO_BIASES) -> float:
    """F: the charge-equivalent capacitance of cell's pin at cond's corner,
    supplies and temperature (cell in cond.pad's place)."""
    cond = measure.Conditions(cell, cond.corner, cond.iovdd, cond.vdd, cond.temp)
    return pin_capacitances([(cond, pin)], biases, io_biases)[0]
