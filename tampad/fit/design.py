"""The (iovdd, T) points a fit is made from, by count: a grid over the whole
range plus interior points, and the held-out points it never sees.

Every point is an ordinary characterisation in one corner's kit sections: its
core supply vdd is the corner's own (nominal x (1 -/+ SUPPLY_TOL)), its pad
supply and temperature are the point's.  The DC sweeps span the point's own
iovdd (-iovdd .. 2 iovdd), so every table lies on the same grid of fractions
of iovdd at every point.
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from ..characterise import measure
from ..kits import kit
from ..spec import (FIT_CI_GRID, FIT_GRID, FIT_HELDOUT, FIT_INTERIOR, FIT_IOVDD,
                    FIT_TEMP, HELDOUT_PER_CORNER, SUPPLY_TOL, VDD_TYP)

# The core supply of each corner, as corner_conditions sets it.
VDD_FACTOR = {"typ": 1.0, "min": 1.0 - SUPPLY_TOL, "max": 1.0 + SUPPLY_TOL}


@dataclass(frozen=True)
class Point:
    iovdd: float
    temp: float


def _halton(k: int, base: int) -> float:
    f, r = 1.0, 0.0
    while k:
        f /= base
        r += f * (k % base)
        k //= base
    return r


def grid(n_v: int, n_t: int) -> list[Point]:
    (v0, v1), (t0, t1) = FIT_IOVDD, FIT_TEMP
    return [Point(round(v, 3), round(t, 2)) for v in np.linspace(v0, v1, n_v)
            for t in np.linspace(t0, t1, n_t)]


def interior(n: int) -> list[Point]:
    """n points strictly inside the range, from the Halton sequence (bases 2
    and 3): deterministic, spread, and off the grid's lines, so a total order
    above the grid's count of levels stays determined."""
    (v0, v1), (t0, t1) = FIT_IOVDD, FIT_TEMP
    return [Point(round(v0 + (v1 - v0) * _halton(k, 2), 3),
                  round(t0 + (t1 - t0) * _halton(k, 3), 2)) for k in range(1, n + 1)]


def points(shape: tuple[int, int] | None = None, n_in: int | None = None) -> list[Point]:
    """The design: the grid (shape: iovdd levels, temperatures; default
    FIT_GRID), then n_in interior points (default FIT_INTERIOR)."""
    n_v, n_t = FIT_GRID if shape is None else shape
    n_in = FIT_INTERIOR if n_in is None else n_in
    if n_v < 2 or n_t < 2 or n_in < 0:
        raise kit.InputError(f"a design of a {n_v} x {n_t} grid and {n_in} interior "
                             "points: the grid needs at least 2 levels each way")
    out = grid(n_v, n_t)
    for p in interior(n_in):
        if p not in out:
            out.append(p)
    return out


def heldout() -> list[Point]:
    """The held-out points: HELDOUT_PER_CORNER at least, inside the range,
    none of them a point of the design."""
    pts = [Point(*p) for p in FIT_HELDOUT]
    (v0, v1), (t0, t1) = FIT_IOVDD, FIT_TEMP
    if len(set(pts)) < HELDOUT_PER_CORNER:
        raise kit.InputError(f"{len(set(pts))} held-out points, fewer than "
                             f"{HELDOUT_PER_CORNER}")
    for p in pts:
        if not (v0 <= p.iovdd <= v1 and t0 <= p.temp <= t1):
            raise kit.InputError(f"held-out point {p} is outside the fit's range")
        if p in points() or p in points(FIT_CI_GRID, 0):
            raise kit.InputError(f"held-out point {p} is a point of a design")
    return pts


def vdd(corner: str) -> float:
    kit.corner(corner)
    return round(VDD_TYP * VDD_FACTOR[corner], 6)


def conditions(pad: str, corner: str, pts: list[Point]) -> list[measure.Conditions]:
    """One ordinary characterisation's conditions a point."""
    name = kit.pad(pad).name
    return [measure.Conditions(name, corner, p.iovdd, vdd(corner), p.temp) for p in pts]
