"""Our Liberty tables against the kit's own Liberty of the same corner (issue 16).

For each table of an arc (cell_rise, rise_transition, cell_fall,
fall_transition) the relative error ours / kit - 1 at every grid point we
have; the table passes when the median |error| is within MEDIAN_REL.  Our
grid may be a subset of the kit's (fewer transitions or loads), but every
point must lie on it: a kit value interpolated between its points would be a
second model, not the kit's number.  The kit's Liberty is read in place
(tampad.kits.kit.io_liberty), never copied.

(tampad.verify.reference is the other comparison: the IBIS model's delays
against the same kit Liberty.)
"""
from __future__ import annotations

from dataclasses import dataclass
from functools import lru_cache

import numpy as np

from ..kits import kit
from ..models.timing import TABLES, ArcTable, LibraryRecord
from ..spec import LIBERTIES, MEDIAN_REL
from . import liberty_read

# How close (relative) one of our axis points must lie to the kit's to be
# the same point: the kit prints 6 digits, we convert both to SI.
GRID_REL = 1e-9


class ComparisonError(ValueError):
    """The comparison cannot be made (no such corner, arc or grid point)."""


@dataclass
class Row:
    """One table of one arc at one corner against the kit."""
    corner: str
    arc: str                 # 'cell related_pin->pin'
    table: str               # cell_rise ...
    index_1: np.ndarray      # s, our points
    index_2: np.ndarray      # F
    errors: np.ndarray       # ours / kit - 1, [i, j]
    limit: float = MEDIAN_REL

    @property
    def median(self) -> float:
        return float(np.median(np.abs(self.errors)))

    @property
    def worst(self) -> float:
        return float(np.max(np.abs(self.errors)))

    @property
    def worst_at(self) -> tuple[float, float, float]:
        """(input transition s, load F, signed error) of the worst point."""
        i, j = np.unravel_index(np.argmax(np.abs(self.errors)), self.errors.shape)
        return float(self.index_1[i]), float(self.index_2[j]), float(self.errors[i, j])

    @property
    def ok(self) -> bool:
        return self.median <= self.limit


def liberty_of(corner: str) -> tuple[str, float, float, float]:
    """The kit's Liberty of a corner: (file, iovdd V, vdd V, temperature C)."""
    if corner not in LIBERTIES:
        raise ComparisonError(f"unknown corner '{corner}'; the kit's Liberty has "
                              f"{', '.join(LIBERTIES)}")
    return LIBERTIES[corner]


@lru_cache(maxsize=None)
def kit_library(corner: str) -> liberty_read.Library:
    """The kit's Liberty of the corner, read in place (once a process: the
    kit's files stay put while tampad runs), at the conditions spec.LIBERTIES
    says it was characterised at."""
    name, iovdd, vdd, temp = liberty_of(corner)
    lib = liberty_read.read(kit.io_liberty(name))
    got = (lib.voltage_map.get("iovdd"), lib.voltage_map.get("vdd"), lib.nom_temperature)
    if None in got or not np.allclose(got, (iovdd, vdd, temp), rtol=0, atol=1e-9):
        raise ComparisonError(f"{name}: iovdd, vdd, temperature {got}; tampad.spec "
                              f"takes it for {(iovdd, vdd, temp)}")
    return lib


def _points(ours: np.ndarray, kits: np.ndarray, what: str) -> np.ndarray:
    """Where each of our axis points lies on the kit's axis."""
    out = []
    for x in ours:
        k = int(np.argmin(np.abs(kits - x)))
        if abs(kits[k] - x) > GRID_REL * abs(kits[k]):
            raise ComparisonError(f"{what} {x:.6g} is not on the kit's grid "
                                  f"({', '.join(f'{v:.6g}' for v in kits)})")
        out.append(k)
    return np.array(out, int)


def compare(table: ArcTable, corner: str) -> list[Row]:
    """Each of the arc's four tables against the kit's at the same points."""
    lib = kit_library(corner)
    a = table.arc
    timing = lib.cell(a.cell).arc(a.related_pin, a.pin, a.timing_type)
    if timing.timing_sense != a.timing_sense:
        raise ComparisonError(f"{a.name}: the kit's arc is {timing.timing_sense}, "
                              f"ours {a.timing_sense}")
    rows = []
    for name in TABLES:
        if name not in timing.tables:
            raise ComparisonError(f"{a.name}: the kit's arc has no {name} table")
        kt = timing.tables[name]
        where = f"{a.name} {name} ({corner})"
        i = _points(table.index_1, kt.index_1, f"{where}: input transition [s]")
        j = _points(table.index_2, kt.index_2, f"{where}: load [F]")
        kit_values = kt.values[np.ix_(i, j)]
        if np.any(kit_values <= 0):
            raise ComparisonError(f"{where}: the kit holds a value <= 0, no relative "
                                  "error to take")
        rows.append(Row(corner, a.name, name, table.index_1, table.index_2,
                        table.values[name] / kit_values - 1))
    return rows


def compare_library(record: LibraryRecord) -> list[Row]:
    """Every arc of a corner's record; the record must be at the conditions of
    the kit's Liberty of that corner (else the kit is no reference for it)."""
    _, iovdd, vdd, temp = liberty_of(record.corner)
    if not np.allclose((record.iovdd, record.vdd, record.temp), (iovdd, vdd, temp),
                       rtol=0, atol=1e-9):
        raise ComparisonError(
            f"library {record.name} is at iovdd={record.iovdd:g} vdd={record.vdd:g} "
            f"T={record.temp:g}; the kit's {record.corner} Liberty at "
            f"iovdd={iovdd:g} vdd={vdd:g} T={temp:g}")
    return [r for c in record.cells for t in c.arcs for r in compare(t, record.corner)]


def failures(rows: list[Row]) -> list[str]:
    """One line for each table whose median is beyond its limit."""
    return [f"{r.arc} {r.table} ({r.corner}): median |ours/kit - 1| "
            f"{100 * r.median:.2f} % > {100 * r.limit:g} %" for r in rows if not r.ok]


def render(rows: list[Row], points: bool = False) -> str:
    """A Markdown table: every table of every arc and corner, its median and
    worst error and where the worst lies; with points, each table's error at
    every grid point below it."""
    if not rows:
        raise ComparisonError("no rows to report")
    limits = sorted({r.limit for r in rows})
    out = ["## Liberty tables against the kit's Liberty", "",
           f"ours / kit - 1 at each of our grid points (on the kit's grid); a table "
           f"passes when its median |error| <= "
           f"{', '.join(f'{100 * v:g} %' for v in limits)}.", "",
           "| corner | arc | table | points | median \\|err\\| | worst err | "
           "at (slew ns, load pF) | within |",
           "|---|---|---|---|---|---|---|---|"]
    for r in rows:
        s, c, e = r.worst_at
        out.append(f"| {r.corner} | {r.arc} | {r.table} | {r.errors.size} | "
                   f"{100 * r.median:.2f} % | {100 * e:+.2f} % | "
                   f"({1e9 * s:.4g}, {1e12 * c:.4g}) | {'yes' if r.ok else 'NO'} |")
    if points:
        for r in rows:
            out += ["", grid(r)]
    return "\n".join(out) + "\n"


def grid(row: Row) -> str:
    """One table's error at each point, % (rows: input transition, columns: load)."""
    head = " | ".join(f"{1e12 * c:.4g} pF" for c in row.index_2)
    out = [f"{row.arc} {row.table} ({row.corner}), ours / kit - 1 in %:", "",
           f"| slew \\ load | {head} |", "|---" * (len(row.index_2) + 1) + "|"]
    for s, e in zip(row.index_1, row.errors):
        out.append(f"| {1e9 * s:.4g} ns | " + " | ".join(f"{100 * v:+.2f}" for v in e)
                   + " |")
    return "\n".join(out)
