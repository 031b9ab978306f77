"""The rows of reports/liberty.md (issue 49): each table's Markdown lines made
from the records the Liberty checks produce, so that what a reader sees can
be rendered and read back by a cheap test (tests/test_report_liberty.py)
without an ngspice or OpenSTA run.

tests/test_liberty.py runs the checks and writes the report; here only the
formatting and the choice of which row stands for a table (the worst), no
I/O.  Four tables:

- kit: each table of each arc and corner against the kit's Liberty
  (tampad.verify.kit_reference.Row), and whether the arc is written;
- offgrid: per arc and table, the worst of OpenSTA's off-grid points against
  the bench (tampad.verify.liberty_check.OffgridRow);
- caps: each input pin's capacitance against the AC bench
  (tampad.verify.liberty_check.CapRow);
- faults: each planted fault, the tables it is caught on and the worst
  relative error per table on the arc it touches.
"""
from __future__ import annotations

from collections.abc import Iterable, Sequence

from ..models.timing import TABLES
from .kit_reference import Row
from .liberty_check import CapRow, OffgridRow, tolerance

KIT_HEAD = ("| corner | arc | table | median | worst | written |",
            "|---|---|---|---|---|---|")
OFFGRID_HEAD = ("| corner | arc | table | worst | at (slew ns, load pF) |",
                "|---|---|---|---|---|")
CAPS_HEAD = ("| conditions | pin | written | AC | error |", "|---|---|---|---|---|")
FAULTS_HEAD = ("| fault | arc | caught on | worst per table |", "|---|---|---|---|")


def kit_row(row: Row, left_out: str | None) -> str:
    """One table of one arc against the kit.  left_out: the table the arc is
    left out of the libraries for (tampad.models.left_out.left_out), None
    when it is written: the reader sees which rows the libraries hold."""
    return (f"| {row.corner} | {row.arc} | {row.table} | {100 * row.median:.2f} % "
            f"| {100 * row.worst:.2f} % | {'no' if left_out else 'yes'} |")


def offgrid_worst(rows: Iterable[OffgridRow], table: str) -> OffgridRow:
    """The row of the table that comes nearest its limit: the largest
    |error| / tolerance(bench).  Not the largest |error| in s: the limit is
    max(5 %, 2 ps), so a small error on a short delay can stand nearer its
    limit than a larger one on a long delay."""
    mine = [r for r in rows if r.table == table]
    if not mine:
        raise ValueError(f"no off-grid row of {table}")
    return max(mine, key=lambda r: abs(r.error) / tolerance(r.bench))


def offgrid_row(w: OffgridRow) -> str:
    """The worst row of one arc's table: its error relative and in ps, and the
    point (input transition ns, load pF) it lies at."""
    return (f"| {w.corner} | {w.arc} | {w.table} | "
            f"{100 * w.error / abs(w.bench):+.2f} % ({1e12 * w.error:+.2f} ps) | "
            f"({1e9 * w.tin:.4g}, {1e12 * w.load:.4g}) |")


def offgrid_rows(rows: Sequence[OffgridRow]) -> list[str]:
    """One arc's rows (one corner): a line per table, in TABLES order."""
    return [offgrid_row(offgrid_worst(rows, name)) for name in TABLES]


def cap_row(where: str, r: CapRow) -> str:
    """One pin's capacitance; where: the conditions the reader is told (a
    supply and corner, or the kit's)."""
    return (f"| {where} | {r.cell} {r.pin} | {r.written * 1e15:.4g} fF | "
            f"{r.ac * 1e15:.4g} fF | {100 * r.error:+.2f} % |")


def fault_worst(rows: Iterable[OffgridRow], table: str, relative: bool = False) -> OffgridRow:
    """The row of the table a fault moved most: by |OpenSTA - bench| in s, or
    with relative by |OpenSTA / bench - 1|.  (The writer faults are reported
    by the first, the netlist fault by the second, as tests/test_liberty.py
    has always chosen them; both print the relative error.)"""
    mine = [r for r in rows if r.table == table]
    if not mine:
        raise ValueError(f"no off-grid row of {table}")
    if relative:
        return max(mine, key=lambda r: abs(r.error / abs(r.bench)))
    return max(mine, key=lambda r: abs(r.error))


def fault_row(fault: str, arc: str, caught: Iterable[str], rows: Sequence[OffgridRow],
              relative: bool = False) -> str:
    """One planted fault: the tables it is caught on (sorted) and, per table
    in TABLES order, the worst relative error of the arc's rows (fault_worst)."""
    worst = []
    for n in TABLES:
        w = fault_worst(rows, n, relative)
        worst.append(f"{n} {100 * w.error / abs(w.bench):+.1f} %")
    return f"| {fault} | {arc} | {', '.join(sorted(caught))} | {'; '.join(worst)} |"
