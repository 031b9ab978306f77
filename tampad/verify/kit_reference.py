"""Our Liberty tables against the kit's own Liberty of the same corner (issue 16).

For each table of an arc (cell_rise, rise_transition, cell_fall,
fall_transition) the relative error ours / kit - 1 at every grid point we
have; the table passes when the median |error| over the kit's measured
entries among them is within MEDIAN_REL, and stands on at least
KIT_MIN_MEASURED of them (fewer: it cannot be judged, and fails).  An entry
of the kit's table equal to the entry above it plus KIT_FILL_STEP, to the
digits the file prints, is fill its characteriser wrote, not a measurement
(is_fill, the one rule; issue 47).  Our grid may be a subset of the kit's
(fewer transitions or loads), but every point must lie on it: a kit value
interpolated between its points would be a second model, not the kit's
number.  The kit's Liberty is read in place (tampad.kits.kit.io_liberty),
never copied.

(tampad.verify.reference is the other comparison: the IBIS model's delays
against the same kit Liberty.)
"""
from __future__ import annotations

from dataclasses import dataclass
from decimal import ROUND_CEILING, Context, Decimal, InvalidOperation
from functools import lru_cache

import numpy as np

from ..kits import kit
from ..models.timing import TABLES, ArcTable, LibraryRecord
from ..spec import KIT_FILL_STEP, KIT_MIN_MEASURED, LIBERTIES, MEDIAN_REL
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
    # [i, j]: True where the kit's entry is a measurement, False where it is
    # fill (is_fill); None: every entry measured
    measured: np.ndarray | None = None
    least: int = KIT_MIN_MEASURED

    @property
    def kept(self) -> np.ndarray:
        """The points the median and the worst are taken over."""
        if self.measured is None:
            return np.ones(self.errors.shape, bool)
        if self.measured.shape != self.errors.shape:
            raise ComparisonError(f"{self.where}: {self.measured.shape} measured flags "
                                  f"for {self.errors.shape} errors")
        return self.measured.astype(bool)

    @property
    def where(self) -> str:
        return f"{self.arc} {self.table} ({self.corner})"

    @property
    def count(self) -> int:
        """How many of the kit's measured entries the median stands on."""
        return int(np.count_nonzero(self.kept))

    def _kept_errors(self) -> np.ndarray:
        if self.count == 0:
            raise ComparisonError(f"{self.where}: none of the kit's entries at our "
                                  "points is a measurement: there is no median")
        return self.errors[self.kept]

    @property
    def median(self) -> float:
        return float(np.median(np.abs(self._kept_errors())))

    @property
    def worst(self) -> float:
        return float(np.max(np.abs(self._kept_errors())))

    @property
    def worst_at(self) -> tuple[float, float, float]:
        """(input transition s, load F, signed error) of the worst measured point."""
        self._kept_errors()
        masked = np.where(self.kept, np.abs(self.errors), -np.inf)
        i, j = np.unravel_index(np.argmax(masked), self.errors.shape)
        return float(self.index_1[i]), float(self.index_2[j]), float(self.errors[i, j])

    @property
    def judged(self) -> bool:
        """Whether the median stands on enough measured entries to judge by."""
        return self.count >= self.least

    @property
    def ok(self) -> bool:
        return self.judged and self.median <= self.limit


# --- the kit's fill ---------------------------------------------------------------------

def digits(printed: str) -> int:
    """The significant digits of a number as printed ('0.13584': 5)."""
    try:
        d = Decimal(printed)
    except InvalidOperation:
        raise ComparisonError(f"'{printed}' is not a number") from None
    if not d.is_finite():
        raise ComparisonError(f"'{printed}' is not a finite number")
    return len(d.normalize().as_tuple().digits)


def is_fill(above: str, entry: str, precision: int, step: Decimal) -> bool:
    """Whether a kit table's entry is fill: equal to the entry above it (the
    previous input transition, the same load) plus step, both as printed
    (the table's unit), the sum rounded up to the precision (significant
    digits) the table prints.  Up, as the kit's fill is: it keeps each entry
    above the one before, so where step is less than a printed digit (an
    entry of 1 ns or more) the fill is one printed digit (1.16976, 1.16977,
    1.16978 down a column of the kit's typ 30 mA pad's rise_transition).  An
    entry one printed digit away from fill is a measurement.  The one rule
    (issue 47); measured() applies it to a table."""
    want = Context(prec=precision, rounding=ROUND_CEILING).plus(Decimal(above) + step)
    return Decimal(entry) == want


def measured(table: liberty_read.Table) -> np.ndarray:
    """[i, j]: True where the kit's table holds a measurement, False where
    is_fill says fill.  The table's precision is the most significant digits
    any of its entries prints (a %g print drops trailing zeros: '0.13584' is
    0.135840); the step in its own time unit.  The first row has no entry
    above it: every entry of it is a measurement."""
    where = f"{table.template} table (line {table.line})"
    if not table.printed or table.time_unit is None:
        raise ComparisonError(f"{where}: no printed entries to tell the kit's fill by")
    if (len(table.printed), len({len(r) for r in table.printed})) != (
            table.values.shape[0], 1) or len(table.printed[0]) != table.values.shape[1]:
        raise ComparisonError(f"{where}: its printed entries do not match its "
                              f"{table.values.shape} values")
    try:
        precision = max(digits(p) for row in table.printed for p in row)
    except ComparisonError as e:
        raise ComparisonError(f"{where}: {e}") from None
    step = Decimal(repr(KIT_FILL_STEP)) / Decimal(repr(table.time_unit))
    out = np.ones(table.values.shape, bool)
    for i in range(1, table.values.shape[0]):
        for j in range(table.values.shape[1]):
            out[i, j] = not is_fill(table.printed[i - 1][j], table.printed[i][j],
                                    precision, step)
    return out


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
        try:
            kept = measured(kt)[np.ix_(i, j)]
        except ComparisonError as e:
            raise ComparisonError(f"{where}: {e}") from None
        rows.append(Row(corner, a.name, name, table.index_1, table.index_2,
                        table.values[name] / kit_values - 1, measured=kept))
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
    """One line for each table that fails: its median beyond its limit, or
    too few of the kit's measured entries to judge it by."""
    out = []
    for r in rows:
        if r.ok:
            continue
        if not r.judged:
            line = (f"{r.where}: {r.count} of the kit's measured entries at our "
                    f"points, fewer than the {r.least} a median is judged on: it "
                    "cannot be judged")
            if r.count and r.median > r.limit:
                line += (f" (and its median |ours/kit - 1| {100 * r.median:.2f} % > "
                         f"{100 * r.limit:g} %)")
        else:
            line = (f"{r.where}: median |ours/kit - 1| {100 * r.median:.2f} % > "
                    f"{100 * r.limit:g} % over {r.count} measured entries")
        out.append(line)
    return out


def render(rows: list[Row], points: bool = False) -> str:
    """A Markdown table: every table of every arc and corner, how many points
    it has and how many of them are the kit's measured entries, its median
    and worst error over those and where the worst lies; with points, each
    table's error at every grid point below it."""
    if not rows:
        raise ComparisonError("no rows to report")
    limits = sorted({r.limit for r in rows})
    least = sorted({r.least for r in rows})
    out = ["## Liberty tables against the kit's Liberty", "",
           f"ours / kit - 1 at each of our grid points (on the kit's grid); a table "
           f"passes when its median |error| <= "
           f"{', '.join(f'{100 * v:g} %' for v in limits)}, taken over the kit's "
           f"measured entries alone, and stands on at least "
           f"{', '.join(str(n) for n in least)} of them (else it cannot be judged, "
           f"and fails).  An entry of the kit's equal to the one above it plus "
           f"{KIT_FILL_STEP * 1e9:g} ns, to the digits printed, is the kit's fill, not a "
           f"measurement.", "",
           "| corner | arc | table | points | measured | median \\|err\\| | worst err | "
           "at (slew ns, load pF) | within |",
           "|---|---|---|---|---|---|---|---|---|"]
    for r in rows:
        if r.count:
            s, c, e = r.worst_at
            figures = (f"{100 * r.median:.2f} % | {100 * e:+.2f} % | "
                       f"({1e9 * s:.4g}, {1e12 * c:.4g})")
        else:
            figures = "none | none | none"
        out.append(f"| {r.corner} | {r.arc} | {r.table} | {r.errors.size} | {r.count} | "
                   f"{figures} | {'yes' if r.ok else 'NO'} |")
    if points:
        for r in rows:
            out += ["", grid(r)]
    return "\n".join(out) + "\n"


def grid(row: Row) -> str:
    """One table's error at each point, % (rows: input transition, columns:
    load); the error at an entry of the kit's fill in brackets."""
    head = " | ".join(f"{1e12 * c:.4g} pF" for c in row.index_2)
    out = [f"{row.arc} {row.table} ({row.corner}), ours / kit - 1 in % "
           f"([...]: against the kit's fill, not in the median):", "",
           f"| slew \\ load | {head} |", "|---" * (len(row.index_2) + 1) + "|"]
    for s, e, m in zip(row.index_1, row.errors, row.kept):
        out.append(f"| {1e9 * s:.4g} ns | "
                   + " | ".join(f"{100 * v:+.2f}" if k else f"[{100 * v:+.2f}]"
                                for v, k in zip(e, m)) + " |")
    return "\n".join(out)
