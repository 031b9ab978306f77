"""The step study: a load check played again at another time step.

A load's largest time step comes from its fastest feature over
spec.STEP_POINTS points (tampad.characterise.steps).  The count holds where
every figure the deck feeds -- the transistor pad's and the model's delays and
20-80 % slews, and the check row's error -- lies within max(STEP_ABS,
STEP_REL) of the same deck at a STEP_FINER times finer step.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from ..characterise import ngspice
from ..spec import STEP_ABS, STEP_FINER, STEP_REL
from . import check, loads


@dataclass
class Figure:
    what: str          # e.g. "transistor lumped_1p pad delay rise"
    at: float          # at the load's own step
    other: float       # at the other step
    bound: float

    @property
    def within(self) -> bool:
        return abs(self.other - self.at) <= self.bound


def bound(x: float) -> float:
    """How far a figure may move with the step: max(STEP_ABS, STEP_REL)."""
    return max(STEP_ABS, STEP_REL * abs(x))


@dataclass
class Case:
    """One load as the check played it: its file, conditions, the variant,
    the half period and the step it chose."""
    f: object
    cond: object
    ld: loads.Load
    variant: str
    half: float
    step: float


def play(ibs: str | Path, corner: str, load: str | Path) -> Case:
    """The check of one load, as tampad check plays it (the chosen variant)."""
    f, cond, (ld,) = check.prepare(ibs, [load], corner=corner)
    p = check.play(f, cond, [ld], with_iv=False)
    if p.refused:
        raise ngspice.SimulationError(p.refused[0])
    (_, half, _, step), = p.patterns
    variant = next(r.variant for r in p.rows if r.gated and r.variant)
    return Case(f, cond, ld, variant, half, step)


def decks(p: Case, step: float) -> list[ngspice.Deck]:
    """The transistor pad and the chosen variant on the load at step."""
    m = check.variant_models(p.f)[p.variant]
    drv = check.Drivers(p.f, p.cond)
    return [check.load_deck(p.cond, p.ld, check.transistor_driver(p.cond, p.half),
                            "transistor", p.half, step),
            check.load_deck(p.cond, p.ld, drv(m, p.half), f"model {m.name}", p.half,
                            step)]


def finer(step: float) -> float:
    """The step the study holds a deck's own step against."""
    return step / STEP_FINER


def figures(p: Case, step: float) -> list[Figure]:
    """Every figure of the load's decks at step against the same decks at a
    STEP_FINER times finer step (all runs in one batch)."""
    a = ngspice.run_many(decks(p, step) + decks(p, finer(step)))
    if (why := check.missing_edges(p.ld, a)):
        raise ngspice.SimulationError(why)
    own, other = (check.edge_rows(p.ld, a[0], a[1]), check.edge_rows(p.ld, a[2], a[3]))
    out = []
    for r, s in zip(own, other):
        if r.unit != "s":
            continue
        out.append(Figure(f"transistor {r.what}", r.transistor, s.transistor,
                          bound(r.transistor)))
        out.append(Figure(f"model {r.what}", r.model, s.model, bound(r.model)))
        # the check row's error, in % of the transistor's figure, by the same
        # bound in those units
        out.append(Figure(f"error {r.what} (%)", 100 * r.rel, 100 * s.rel,
                          100 * bound(r.transistor) / abs(r.transistor)))
    return out
