"""Checks of the Liberty libraries tampad writes (issue 16).

- Off the grid: at points no table sampled (off the grid in both axes, the
  last interval included), OpenSTA's own interpolated delay and slew of the
  written library against the independent bench (tampad.verify.arc_reference),
  within max(DELAY_REL, DELAY_ABS), every edge.
- Pin capacitances: each input pin's, as written, against the bench's AC
  measurement, within LIB_CAP_REL.
- Corners by value: slow > typ > fast at every point of every delay table,
  signed (pad -> p2c's rising delay is negative at slow pad edges: there
  slow is the least negative).
The kit's own tables: tampad.verify.kit_reference.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..characterise import arcs
from ..characterise.measure import Conditions
from ..models.timing import DELAYS, Arc, ArcTable, LibraryRecord
from ..spec import DELAY_ABS, DELAY_REL, LIB_CAP_REL, LIB_OFFGRID, LIB_OFFGRID_POINTS
from . import arc_reference, sta

# Which table each edge of OpenSTA's answer stands for: the input's edge, and
# the output edge the pads' positive-unate arcs give it.
FOR_EDGE = {"rise": ("cell_rise", "rise_transition"),
            "fall": ("cell_fall", "fall_transition")}


def offgrid_points(arc: Arc) -> list[tuple[float, float]]:
    """The arc's off-grid points on its full axes (spec.LIB_OFFGRID: a grid
    cell and the fractions of the way across it in each axis); at least
    LIB_OFFGRID_POINTS, each strictly inside its cell."""
    t, c = (np.asarray(x) for x in arcs.axes(arc))
    out = []
    for i, j, ft, fc in LIB_OFFGRID:
        i, j = i % (len(t) - 1), j % (len(c) - 1)
        if not (0 < ft < 1 and 0 < fc < 1):
            raise ValueError(f"off-grid fractions {ft}, {fc}: a point on the grid")
        out.append((float(t[i] + ft * (t[i + 1] - t[i])),
                    float(c[j] + fc * (c[j + 1] - c[j]))))
    if len(set(out)) < LIB_OFFGRID_POINTS:
        raise ValueError(f"{len(set(out))} off-grid points; the check asks for "
                         f"{LIB_OFFGRID_POINTS}")
    return out


def tolerance(reference: float) -> float:
    return max(DELAY_REL * abs(reference), DELAY_ABS)


@dataclass
class OffgridRow:
    corner: str
    arc: str
    tin: float          # s
    load: float         # F, set_load on the output's port
    table: str          # the table whose value OpenSTA reads for this edge
    sta: float          # s, OpenSTA's interpolated value
    bench: float        # s, the independent bench's
    sta_edge: str       # the output edge OpenSTA reports for this input edge

    @property
    def error(self) -> float:
        return self.sta - self.bench

    @property
    def within(self) -> bool:
        return abs(self.error) <= tolerance(self.bench)

    def line(self) -> str:
        return (f"{self.arc} ({self.corner}) {self.table} at {self.tin * 1e9:.4g} ns, "
                f"{self.load * 1e12:.4g} pF: OpenSTA {self.sta * 1e9:.5g} ns, bench "
                f"{self.bench * 1e9:.5g} ns ({100 * self.error / abs(self.bench):+.2f} %)"
                + ("" if self.within else " OUT"))


def offgrid(lib: Path, cond: Conditions, arc: Arc,
            points: list[tuple[float, float]] | None = None) -> list[OffgridRow]:
    """OpenSTA's interpolation of the written library at the arc's off-grid
    points against the bench at the same points (input transition, load);
    the bench's step and window follow OpenSTA's slews."""
    points = points or offgrid_points(arc)
    got = sta.interpolated(lib, arc.cell, arc.related_pin, arc.pin, points)
    return compare(cond.corner, arc, got, reference(cond, arc, got))


def reference(cond: Conditions, arc: Arc, got: list[sta.StaPoint]) -> list[dict]:
    """The bench at OpenSTA's points, its step and window from OpenSTA's own
    slews there (rise, fall), each at least 1 ps."""
    pts = _points(got)
    by = {(p.transition, p.load, p.in_edge): p for p in got}
    estimates = [(max(by[(t, c, "rise")].slew, 1e-12), max(by[(t, c, "fall")].slew, 1e-12))
                 for t, c in pts]
    return arc_reference.points(cond, arc.related_pin, arc.pin, pts, transitions=estimates)


def _points(got: list[sta.StaPoint]) -> list[tuple[float, float]]:
    out = []
    for p in got:
        if (p.transition, p.load) not in out:
            out.append((p.transition, p.load))
    return out


def compare(corner: str, arc: Arc, got: list[sta.StaPoint],
            bench: list[dict]) -> list[OffgridRow]:
    """OpenSTA's answers against the bench's figures at the same points: for
    each input edge, its delay and slew against the table the pads'
    positive-unate arcs read for it (FOR_EDGE), whatever edge OpenSTA says."""
    pts = _points(got)
    if len(pts) != len(bench):
        raise ValueError(f"{arc.name}: {len(pts)} points from OpenSTA, {len(bench)} "
                         "from the bench")
    by = {(p.transition, p.load, p.in_edge): p for p in got}
    rows = []
    for (tin, c), r in zip(pts, bench):
        for edge, (delay, slew) in FOR_EDGE.items():
            p = by[(tin, c, edge)]
            rows.append(OffgridRow(corner, arc.name, tin, c, delay, p.delay,
                                   r[delay], p.out_edge))
            rows.append(OffgridRow(corner, arc.name, tin, c, slew, p.slew,
                                   r[slew], p.out_edge))
    return rows


@dataclass
class CapRow:
    corner: str
    cell: str
    pin: str
    written: float      # F, the library's capacitance
    ac: float           # F, the AC bench's

    @property
    def error(self) -> float:
        return self.written / self.ac - 1

    @property
    def within(self) -> bool:
        return abs(self.error) <= LIB_CAP_REL

    def line(self) -> str:
        return (f"{self.cell} {self.pin} ({self.corner}): written "
                f"{self.written * 1e15:.4g} fF, AC {self.ac * 1e15:.4g} fF "
                f"({100 * self.error:+.2f} %)" + ("" if self.within else " OUT"))


def caps(rec: LibraryRecord, cond_of) -> list[CapRow]:
    """Every input pin's capacitance in the record against the AC bench at the
    record's conditions (cond_of(cell): the cell's run conditions)."""
    todo = [(cond_of(c.cell), c.cell, pin, cap.capacitance)
            for c in rec.cells for pin, cap in c.caps.items()]
    ac = arc_reference.pin_capacitances([(cond, pin) for cond, _, pin, _ in todo])
    return [CapRow(rec.corner, cell, pin, written, c)
            for (cond, cell, pin, written), c in zip(todo, ac)]


@dataclass
class OrderMiss:
    cell: str
    arc: str
    table: str
    tin: float
    load: float
    slow: float
    typ: float
    fast: float

    def line(self) -> str:
        return (f"{self.arc} {self.table} at {self.tin * 1e9:.4g} ns, "
                f"{self.load * 1e12:.4g} pF: slow {self.slow * 1e9:.5g}, typ "
                f"{self.typ * 1e9:.5g}, fast {self.fast * 1e9:.5g} ns")


def corner_order(slow: LibraryRecord, typ: LibraryRecord,
                 fast: LibraryRecord) -> list[OrderMiss]:
    """Every point of every delay table where slow > typ > fast does not hold
    (the three records on the same grids)."""
    if (slow.corner, typ.corner, fast.corner) != ("min", "typ", "max"):
        raise ValueError("corner_order takes the min, typ and max records, in that order")
    out = []
    for ct in typ.cells:
        for t in ct.arcs:
            s = slow.cell(ct.cell).arc(t.arc.related_pin, t.arc.pin)
            f = fast.cell(ct.cell).arc(t.arc.related_pin, t.arc.pin)
            for a in (s, f):
                if not (np.array_equal(a.index_1, t.index_1)
                        and np.array_equal(a.index_2, t.index_2)):
                    raise ValueError(f"{t.arc.name}: the corners' grids differ")
            for name in DELAYS:
                vs, vt, vf = s.values[name], t.values[name], f.values[name]
                bad = ~((vs > vt) & (vt > vf))
                for i, j in zip(*np.nonzero(bad)):
                    out.append(OrderMiss(ct.cell, t.arc.name, name, t.index_1[i],
                                         t.index_2[j], vs[i, j], vt[i, j], vf[i, j]))
    return out


def arc_table(rec: LibraryRecord, arc: Arc) -> ArcTable:
    return rec.cell(arc.cell).arc(arc.related_pin, arc.pin)
