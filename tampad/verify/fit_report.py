"""The table lines of use case 2's reports (issue 49): reports/fit.md
(tests/test_fit.py) and reports/fit_matrix.md (studies/fit_report.py).

Each function turns records (the synthetic hits, model.Fit, fit_check's
TableRow, check.Row pairs) into the lines a reader sees, and picks the entry
a section shows (the worst per kind of table, the worst playback pair).  They
are pure (no I/O, no ngspice run) so that tests/test_report_fit.py can render
every table from made-up records whose values all differ and read each number
back (tests/report_numbers.py): the writers call these and format nothing
themselves, so what is tested is what the reports print.
"""
from __future__ import annotations

from typing import Iterable

import numpy as np

from ..spec import NORMALITY_ALPHA
from . import check, fit_check
from .fit_check import TableRow

# --- reports/fit.md (tests/test_fit.py) ----------------------------------------------------

HELDOUT_LIMITS = ("Limits: I-V tables max(5 %, 50 uA) of the fresh current; waveforms 5 % "
                  "of the fresh edge's swing at each phase; their anchor crossings "
                  "max(5 %, 2 ps); C_comp, Vinl, Vinh 5 %.")
FAULTS_HEAD = ("## Planted faults (patched copies)", "")


def synthetic_miss(case: str, chosen: int, planted: int, gap: float) -> str:
    """One seed where the selector missed the planted order: the case file
    (order folder/seed file), the order chosen, and how far (in AICc) the
    planted order lay above it."""
    return f"{case}: order {chosen}, AICc gap to order {planted} {gap:.3g}"


def synthetic_rows(got: dict[int, tuple[int, list[str]]], seeds: int, aim: int) -> list[str]:
    """The synthetic cases' section: planted order -> (seeds where it was
    found, a synthetic_miss line for each seed where it was not)."""
    lines = ["## Synthetic cases (tests/cases/fit)", "",
             "| planted order | seeds | found | misses |", "|---:|---:|---:|---|"]
    for order, (hits, misses) in got.items():
        lines.append(f"| {order} | {seeds} | {hits} | {'; '.join(misses) or 'none'} |")
    return lines + ["", f"The aim is {aim} of {seeds}."]


def _orders(counts: dict[int, int]) -> str:
    """order -> entries, as 'order: entries' ascending by order (orders no
    entry took are left out)."""
    return ", ".join(f"{k}: {n}" for k, n in counts.items())


def orders_rows(fits: dict) -> list[str]:
    """The orders chosen section: (pad, corner) -> model.Fit (or anything
    with its `points` and `summary()`), a row per table of each fit."""
    lines = ["## Orders chosen, close runner-ups, D'Agostino-Pearson", "",
             "| pad | corner | points | table | entries | orders chosen (order: entries) "
             "| runner-up within 2 | D-P pass |", "|---|---|---:|---|---:|---|---:|---:|"]
    for (pad, corner), f in fits.items():
        for s in f.summary():
            lines.append(f"| {pad} | {corner} | {len(f.points)} | {s['table']} | "
                         f"{s['entries']} | {_orders(s['orders'])} | {s['gap_below']} | "
                         f"{100 * s['normal_pass']:.0f} % |")
    return lines


def worst_by_kind(rows: Iterable[TableRow]) -> dict[str, TableRow]:
    """fit_check.kind -> its row furthest past (or nearest to) its limit, the
    kinds in the order first met.  On equal ratios the first met is kept, so
    the report does not change with the order of a tie."""
    out: dict[str, TableRow] = {}
    for r in rows:
        k = fit_check.kind(r.table)
        if k not in out or r.ratio > out[k].ratio:
            out[k] = r
    return out


def _conditions(point: str) -> str:
    """A held-out row's point (a Conditions tag) without its pad and corner,
    which the row's own columns give."""
    return point.split(" ", 2)[2]


def heldout_rows(rows_by_pad_corner: dict[tuple[str, str], list[TableRow]]) -> list[str]:
    """The held-out section: (pad, corner) -> every table's row at every
    held-out point; a line for the worst of each kind of table."""
    lines = ["## Held-out points: the worst entry of each kind of table", "",
             HELDOUT_LIMITS, "",
             "| pad | corner | point | table | worst / limit | fit - fresh | where |",
             "|---|---|---|---|---:|---:|---|"]
    for (pad, corner), rows in rows_by_pad_corner.items():
        for kind, r in worst_by_kind(rows).items():
            lines.append(f"| {pad} | {corner} | {_conditions(r.point)} | {kind}: "
                         f"{r.table} | {r.ratio:.3f} | {r.error:.4g} {r.unit} | "
                         f"{r.where} |")
    return lines


def playback_rows(pairs: Iterable[tuple[str, check.Row, check.Row]]) -> list[str]:
    """The playback section: (the held-out point's Conditions tag, the fit's
    file's row, the fresh file's row on the same load), every gated row; a
    line for each delay and slew (the senses pass or fail alone, a number
    says nothing about them)."""
    lines = ["## Playback of the InOut fit's file at the held-out points", "",
             "Delays and 20-80 % slews on FIT_LOADS: the fit's file and the fresh "
             "characterisation's, each against the fresh transistor pad, and the fit "
             "against the fresh file (gated, within max(5 %, 2 ps) of the "
             "transistor's figure).", "",
             "| point | row | fit vs transistor | fresh file vs transistor | fit vs "
             "fresh file / limit |", "|---|---|---:|---:|---:|"]
    for tag, r, fresh in pairs:
        if r.unit == "s":
            g = fit_check.played_against(r, fresh)
            lines.append(f"| {_conditions(tag)} | {r.what} | {100 * r.rel:+.2f} % | "
                         f"{100 * fresh.rel:+.2f} % | {g:.3f} |")
    return lines


def maximum_selector_line(hits: dict[int, int], seeds: int) -> str:
    """The planted selector that takes the maximum AICc: planted order ->
    seeds where it still found it (orders 2 and 4)."""
    return (f"- the selector taking the maximum AICc: the planted order in {hits[2]} "
            f"(order 2) and {hits[4]} (order 4) of {seeds} seeds")


def fault_line(patch: str, rows: list[TableRow]) -> str:
    """A planted fault's held-out rows: how many past their limits, the worst."""
    bad = [r for r in rows if not r.within]
    worst = fit_check.worst(rows)
    return (f"- {patch}: {len(bad)} of {len(rows)} held-out tables past their limits, the "
            f"worst {worst.table} at {worst.point} ({worst.ratio:.3g} times its limit)")


# --- reports/fit_matrix.md (studies/fit_report.py) ------------------------------------------

MATRIX_HEADER = ("| pad | corner | fit | worst held-out table / limit | where | orders "
                 "chosen (order: entries) | D-P pass | playback: fit against the fresh "
                 "file, worst / limit |",
                 "|---|---|---|---|---|---|---:|---|")


def worst_played(pairs: Iterable[tuple[check.Row, check.Row]]) -> tuple[float, check.Row,
                                                                        check.Row]:
    """(the fit's file's row, the fresh file's) of gated rows -> the pair
    whose fit lies furthest from the fresh file, in units of its limit:
    (that, the fit's row, the fresh row).  The first of equals is kept."""
    got = [(fit_check.played_against(r, fresh), r, fresh) for r, fresh in pairs]
    if not got:
        raise ValueError("no playback rows to judge")
    return max(got, key=lambda x: x[0])


def playback_cell(pairs: list[tuple[check.Row, check.Row]], refused: list[str]) -> str:
    """A written driver fit's playback cell: the worst pair (worst_played),
    or how many loads the playback refused (then no figure is fair)."""
    if refused:
        return f"{len(refused)} loads refused"
    g, r, fr = worst_played(pairs)
    return (f"{g:.3f} ({r.what}: fit {100 * r.rel:+.2f} %, fresh file "
            f"{100 * fr.rel:+.2f} % against the transistor)")


def matrix_row(pad: str, corner: str, heldout: list[TableRow] | None = None,
               fit=None, playback: str = "") -> str:
    """One pad in one corner: heldout None, its runs failed (no figures);
    fit None, the fit missed a held-out point and was not written; else the
    written fit (a model.Fit, or anything with its `order` and `normal_p`)
    and its playback cell (playback_cell; empty for a receiver)."""
    if heldout is None:
        return f"| {pad} | {corner} | not made: its runs failed | | | | | |"
    worst = fit_check.worst(heldout)
    where = f"{worst.table} {worst.where}, {_conditions(worst.point)}"
    if fit is None:
        return f"| {pad} | {corner} | not written: missed | {worst.ratio:.3f} | {where} | | | |"
    o = np.bincount(fit.order, minlength=7)[1:]
    orders = _orders({k + 1: int(n) for k, n in enumerate(o) if n})
    p = fit.normal_p[~np.isnan(fit.normal_p)]
    dp = f"{100 * np.mean(p >= NORMALITY_ALPHA):.0f} %"
    line = [pad, corner, "written", f"{worst.ratio:.3f}", where, orders, dp]
    # an empty playback cell as every empty cell of the table: "| |"
    return "| " + " | ".join(line) + (f" | {playback} |" if playback else " | |")


def by_corner_rows(rows_by_corner: dict[str, Iterable[TableRow]]) -> list[str]:
    """The section of the worst held-out entry of each kind of table in each
    corner: corner -> the held-out rows of every pad made there."""
    lines = ["## The worst held-out entry of each kind of table, by corner", "",
             "Over every pad whose fit was made (its held-out figures), in units of "
             "the limit.", "", "| corner | table | worst / limit | pad, point, where, "
             "fit - fresh |", "|---|---|---:|---|"]
    for corner, rows in rows_by_corner.items():
        for k, r in worst_by_kind(rows).items():
            # the point up to its iovdd: pad, corner and supply name the run
            lines.append(f"| {corner} | {k} | {r.ratio:.3f} | {r.point.split(' vdd')[0]}: "
                         f"{r.table} {r.where}, {r.error:.3g} {r.unit} |")
    return lines
