"""The rows of reports/fit.md and reports/fit_matrix.md, read back (issue 49).

Each table is rendered through tampad.verify.fit_report (what tests/test_fit.py
and studies/fit_report.py write with) from records made up here, whose values
all differ, and every number of every row is read back with
tests/report_numbers.py and compared with the value it came from, in its
unit: a figure from the wrong row or column, printed in the wrong unit or
scaled, fails.  Each section's pick (the worst entry of each kind of table,
the worst held-out table of a fit, the worst playback pair) is given unequal
inputs in both orders, so min in place of max changes what is printed.

Then each fit waveform's fixture name (tampad.fit.entries.WaveKey.name) is
read back as its fixture: R in Ohm, V as a fraction of VDD, C in pF.

No ngspice run: cheap."""
from __future__ import annotations

import math
import re
from dataclasses import dataclass

import numpy as np
import pytest

from tampad.characterise import measure
from tampad.fit import entries, model
from tampad.verify import fit_check, fit_report
from tampad.verify.check import Row

from conftest import DRIVERS
from report_numbers import quantities, quantity, table

IN, INOUT = "sg13g2_IOPadIn", "sg13g2_IOPadInOut30mA"
OUT4, OUT16 = "sg13g2_IOPadOut4mA", "sg13g2_IOPadOut16mA"
# the playback limit (not tampad.spec's: a changed spec fails here)
DELAY_REL, DELAY_ABS = 0.05, 2e-12
AICC_GAP = 2.0
ALPHA = 0.05


def reads(cell: str, *want) -> None:
    """The cell holds exactly these numbers, in order: each a value (no
    unit) or (value, SI base unit)."""
    qs = quantities(cell)
    assert len(qs) == len(want), f"'{cell}': {[q.text for q in qs]}, want {want}"
    for q, w in zip(qs, want):
        value, unit = w if isinstance(w, tuple) else (w, "")
        assert q.holds(value, unit), f"'{cell}': {q.text} is not {value:g} {unit}"


def tag(pad: str, corner: str, iovdd: float, vdd: float, temp: float) -> str:
    return measure.Conditions(pad, corner, iovdd, vdd, temp).tag


@dataclass(frozen=True)
class Held:
    """A held-out row as fit_check.compare makes one, with the number its
    'where' holds kept apart: an I-V table's pad voltage (V), an anchor's
    level (a fraction), a waveform's phase; None for a scalar."""
    pad: str
    corner: str
    iovdd: float
    vdd: float
    temp: float
    table: str
    ratio: float
    error: float
    at: float | None = None

    @property
    def kind(self) -> str:
        return fit_check.kind(self.table)

    @property
    def unit(self) -> str:
        if self.table in entries.IV_TABLES:
            return "A"
        if self.kind == "waveform anchors":
            return "s"
        return "F" if self.table == "c_comp" else "V"

    @property
    def where(self) -> str:
        if self.table in entries.IV_TABLES:
            return f"at {self.at:.4g} V"
        if self.kind == "waveform anchors":
            return f"the {100 * self.at:g} % crossing"
        return f"phase {self.at:g}" if self.kind == "waveforms" else ""

    @property
    def where_q(self) -> tuple:
        """The numbers of `where`, as reads() takes them."""
        if self.at is None:
            return ()
        unit = {"A": "V", "s": "%"}.get(self.unit, "")
        return ((self.at, unit),)

    @property
    def row(self) -> fit_check.TableRow:
        # the fresh value is never printed: one no other figure has
        return fit_check.TableRow(tag(self.pad, self.corner, self.iovdd, self.vdd,
                                      self.temp), self.table, self.ratio, self.error,
                                  7.77e-3, self.where, self.unit)


def text(lines: list[str]) -> str:
    return "\n".join(lines)


# --- reports/fit.md: the synthetic cases ----------------------------------------------

# planted order -> (found, misses as (case, chosen order, AICc gap))
SYNTHETIC = {2: (46, [("order2/seed07.csv", 3, 1.283), ("order2/seed13.csv", 1, 0.0417)]),
             4: (47, [("order4/seed31.csv", 5, 6.74)]),
             6: (49, [])}
SEEDS, AIM = 49, 44


def test_the_synthetic_cases_table_reads_back():
    got = {o: (h, [fit_report.synthetic_miss(c, k, o, g) for c, k, g in m])
           for o, (h, m) in SYNTHETIC.items()}
    out = text(fit_report.synthetic_rows(got, SEEDS, AIM))
    rows = table(out, "planted order", "seeds", "found", "misses")
    assert len(rows) == len(SYNTHETIC)
    for row, (order, (hits, misses)) in zip(rows, SYNTHETIC.items()):
        reads(row["planted order"], order)
        reads(row["seeds"], SEEDS)
        reads(row["found"], hits)
        if not misses:
            assert row["misses"] == "none"
            continue
        cells = row["misses"].split("; ")
        assert len(cells) == len(misses)
        for cell, (case, chosen, gap) in zip(cells, misses):
            assert cell.startswith(f"{case}: "), cell
            reads(cell[len(case):], chosen, order, gap)
    aim = [ln for ln in out.splitlines() if ln.startswith("The aim is")]
    assert len(aim) == 1
    reads(aim[0], AIM, SEEDS)


# --- reports/fit.md: the orders chosen --------------------------------------------------

def made_fit(pad: str, corner: str, n_points: int,
             tables: list[tuple[str, list[int], list[float], list[float]]]) -> model.Fit:
    """A model.Fit of these tables: (name, each entry's order, its runner-up's
    AICc gap (inf: no other candidate), its D-P p-value (nan: none))."""
    order = np.array([o for _, os, _, _ in tables for o in os])
    gaps = [g for _, _, gs, _ in tables for g in gs]
    normal_p = np.array([p for _, _, _, ps in tables for p in ps])
    scores = np.full((len(order), 6), np.nan)
    for j, (o, g) in enumerate(zip(order, gaps)):
        scores[j, o - 1] = -20.0 + 0.37 * j
        if not math.isinf(g):
            # the runner-up the next order up (or down, from 6)
            scores[j, o if o < 6 else o - 2] = scores[j, o - 1] + g
    points = [(1.62 + 0.2 * k, -40.0 + 15.0 * k) for k in range(n_points)]
    return model.Fit(pad, corner, 1.2, points, [(t, len(os)) for t, os, _, _ in tables],
                     order, [np.zeros((o + 1) * (o + 2) // 2) for o in order], scores,
                     (1, 2, 3, 4, 5, 6), normal_p, [])


def counts(orders: list[int]) -> list[int]:
    """'order: entries' as printed, ascending, flattened."""
    return [x for o in sorted(set(orders)) for x in (o, orders.count(o))]


def dp_pass(ps: list[float]) -> float:
    ps = [p for p in ps if not math.isnan(p)]
    return sum(p >= ALPHA for p in ps) / len(ps)


NAN, INF = math.nan, math.inf
FIT_TABLES = {
    (IN, "max"): (9, [
        ("power_clamp", [5, 2, 5, 3, 5, 6, 5], [0.5, 3.1, 1.7, 7.4, 0.2, 2.6, 9.9],
         [0.2, 0.01, NAN, 0.5, 0.03, 0.9, 0.06]),
        ("c_comp", [4], [INF], [0.011]),
        ("vinh", [1], [1.93], [0.64])]),
    (INOUT, "typ"): (11, [
        ("pulldown", [3, 3, 4, 2, 4, 4, 4, 4], [4.4, 0.9, 1.1, 0.3, 5.5, 8.1, 1.6, 2.01],
         [0.07, 0.8, 0.04, 0.3, 0.6, 0.02, 0.7, 0.5]),
        ("falling 1000 Ohm to 1 VDD C 1p anchors", [6, 1, 6], [3.3, 0.7, 1.4],
         [0.2, 0.049, 0.012])]),
}


def test_the_orders_table_reads_back():
    fits = {k: made_fit(*k, n, t) for k, (n, t) in FIT_TABLES.items()}
    rows = table(text(fit_report.orders_rows(fits)), "pad", "corner", "points")
    want = [(pad, corner, n, t) for (pad, corner), (n, ts) in FIT_TABLES.items()
            for t in ts]
    assert len(rows) == len(want)
    for row, (pad, corner, n, (name, orders, gaps, ps)) in zip(rows, want):
        assert (row["pad"], row["corner"], row["table"]) == (pad, corner, name)
        reads(row["points"], n)
        reads(row["entries"], len(orders))
        reads(row["orders chosen (order: entries)"], *counts(orders))
        reads(row["runner-up within 2"], sum(g < AICC_GAP for g in gaps))
        reads(row["D-P pass"], (dp_pass(ps), "%"))


# --- reports/fit.md: the held-out points ----------------------------------------------

HELD = [
    Held(INOUT, "typ", 1.7, 1.2, -25.0, "pullup", 0.066, 1.853e-05, 1.088),
    Held(INOUT, "typ", 3.55, 1.2, 110.0, "pulldown", 0.477, -0.001016, 6.485),
    Held(INOUT, "typ", 1.7, 1.2, -25.0, "falling 200 Ohm to 0 VDD anchors", 0.455,
         -1.936e-11, 0.2),
    Held(INOUT, "typ", 2.4, 1.2, 85.0, "falling 1000 Ohm to 1 VDD C 1p", 0.215, -0.01194,
         51),
    Held(INOUT, "typ", 3.55, 1.2, 110.0, "c_comp", 0.004, -4.653e-17),
    Held(IN, "max", 1.7, 1.32, -25.0, "power_clamp", 0.038, 2.458e-07, 4.22),
    Held(IN, "max", 3.55, 1.32, 110.0, "vinl", 0.012, 4.715e-07),
    Held(IN, "max", 2.4, 1.32, 85.0, "vth", 0.029, 0.0005092),
]


def by_pad_corner(held: list[Held]) -> dict[tuple[str, str], list[fit_check.TableRow]]:
    out: dict = {}
    for h in held:
        out.setdefault((h.pad, h.corner), []).append(h.row)
    return out


def check_heldout_row(row: dict[str, str], h: Held) -> None:
    assert (row["pad"], row["corner"]) == (h.pad, h.corner)
    reads(row["point"], h.iovdd, h.vdd, h.temp)
    assert row["table"] == f"{h.kind}: {h.table}"
    reads(row["worst / limit"], h.ratio)
    reads(row["fit - fresh"], (h.error, h.unit))
    reads(row["where"], *h.where_q)


def test_the_held_out_table_reads_back():
    rows = table(text(fit_report.heldout_rows(by_pad_corner(HELD))), "pad", "corner",
                 "point")
    assert len(rows) == len(HELD)
    for row, h in zip(rows, HELD):
        check_heldout_row(row, h)


# Two rows of one kind of table and where each is worst: (table, at) twice.
SAME_KIND = {
    "I-V table": (("pulldown", 6.348), ("pulldown", -0.72)),
    "waveforms": (("rising 50 Ohm to 1 VDD", 124), ("falling 100 Ohm to 0 VDD", 29)),
    "anchors": (("falling 200 Ohm to 0 VDD anchors", 0.05),
                ("rising 500 Ohm to 0 VDD anchors", 0.8)),
    "scalar": (("vinh", None), ("vinh", None)),
}


def same_kind(tables, ratios) -> tuple[Held, Held, Held]:
    """Two rows of one kind at two held-out points, with these ratios, and
    a row of another kind worse than both (a pick over every row, not per
    kind, would print it in their place)."""
    (t1, at1), (t2, at2) = tables
    a = Held(OUT4, "min", 1.7, 1.08, -25.0, t1, ratios[0], -2.714e-05, at1)
    b = Held(OUT4, "min", 3.55, 1.08, 110.0, t2, ratios[1], 6.183e-04, at2)
    other = Held(OUT4, "min", 2.4, 1.08, 85.0, "c_comp" if a.kind != "c_comp" else "vinl",
                 0.913, 3.917e-16)
    return a, b, other


def printed_for_kind(rows: list[dict[str, str]], column: str, kind: str,
                     sep: str = "") -> dict[str, str]:
    """The one printed row of a kind: its cell the kind (sep ""), or the kind
    and sep before the table's name."""
    got = [r for r in rows if (r[column].startswith(kind + sep) if sep else
                               r[column] == kind)]
    assert len(got) == 1, (kind, rows)
    return got[0]


def check_by_corner_row(row: dict[str, str], h: Held) -> None:
    assert (row["corner"], row["table"]) == (h.corner, h.kind)
    reads(row["worst / limit"], h.ratio)
    cell = row["pad, point, where, fit - fresh"]
    head = f"{h.pad} {h.corner} iovdd={h.iovdd:g}: {h.table} {h.where}, "
    assert cell.startswith(head), cell
    table_q = [(q.value, q.unit) for q in quantities(h.table)]
    reads(cell[len(f"{h.pad} {h.corner} "):len(head)], h.iovdd, *table_q, *h.where_q)
    reads(cell[len(head):], (h.error, h.unit))


@pytest.mark.parametrize("larger_first", [True, False], ids=["larger-first",
                                                             "larger-last"])
@pytest.mark.parametrize("tables", SAME_KIND.values(), ids=SAME_KIND)
def test_the_worst_of_each_kind_is_the_larger_whichever_comes_first(tables, larger_first):
    """fit.md's held-out section and fit_matrix.md's by-corner section print
    the larger ratio of a kind, given first or last."""
    small, large, other = same_kind(tables, (0.318, 0.742))
    held = [large, other, small] if larger_first else [small, other, large]
    rows = table(text(fit_report.heldout_rows(by_pad_corner(held))), "pad", "corner",
                 "point")
    assert len(rows) == 2
    check_heldout_row(printed_for_kind(rows, "table", large.kind, ": "), large)
    check_heldout_row(printed_for_kind(rows, "table", other.kind, ": "), other)
    rows = table(text(fit_report.by_corner_rows({"min": [r.row for r in held]})),
                 "corner", "table")
    assert len(rows) == 2
    check_by_corner_row(printed_for_kind(rows, "table", large.kind), large)
    check_by_corner_row(printed_for_kind(rows, "table", other.kind), other)
    assert fit_report.worst_by_kind(r.row for r in held)[large.kind] == large.row


@pytest.mark.parametrize("first", [0, 1])
def test_a_tie_of_one_kind_keeps_the_first_met(first):
    """Equal ratios: the report does not change with the order of the rows."""
    a, b, _ = same_kind(SAME_KIND["I-V table"], (0.527, 0.527))
    rows = [a, b] if first == 0 else [b, a]
    got = fit_report.worst_by_kind(r.row for r in rows)
    assert list(got) == ["pulldown"] and got["pulldown"] == rows[0].row
    printed = table(text(fit_report.heldout_rows(by_pad_corner(rows))), "pad", "corner")
    assert len(printed) == 1
    check_heldout_row(printed[0], rows[0])


def test_the_by_corner_table_reads_back():
    """Every corner's worst of each kind, over every pad made there."""
    worse = Held(OUT16, "typ", 3.55, 1.2, 110.0, "pulldown", 0.502, -0.000546, 6.348)
    held = HELD + [worse]
    by_corner: dict = {}
    for h in held:
        by_corner.setdefault(h.corner, []).append(h.row)
    rows = table(text(fit_report.by_corner_rows(by_corner)), "corner", "table")
    # the OUT16 pad's pulldown is worse than the InOut pad's: it is printed in
    # its place (a kind keeps the place where it was first met)
    want = [worse if h.table == "pulldown" else h for h in HELD]
    want = [h for c in by_corner for h in want if h.corner == c]
    assert len(rows) == len(want)
    for row, h in zip(rows, want):
        check_by_corner_row(row, h)


# --- reports/fit.md: the playback ------------------------------------------------------

def edge(what: str, transistor: float, rel: float) -> Row:
    """A gated delay or slew of the model rel off the transistor's."""
    return Row(what, transistor, transistor * (1 + rel), 1.0, "s")


def played(fit: Row, fresh: Row) -> float:
    """The fit's error less the fresh file's, in units of max(5 %, 2 ps) of
    the fresh transistor's figure."""
    return abs(fit.error - fresh.error) / max(DELAY_REL * abs(fresh.transistor), DELAY_ABS)


PLAYS = [
    (tag(INOUT, "typ", 1.7, 1.2, -25.0), edge("lumped_4p pad delay rise", 412.3e-12, 0.0413),
     edge("lumped_4p pad delay rise", 409.6e-12, -0.0118)),
    (tag(INOUT, "typ", 1.7, 1.2, -25.0),
     edge("line50_split100 rx slew fall 20-80", 38.7e-12, -0.0542),
     edge("line50_split100 rx slew fall 20-80", 37.1e-12, 0.0166)),
    (tag(INOUT, "typ", 3.55, 1.2, 110.0), Row("lumped_4p pad sense rise", 1.0, 1.0, 0.0,
                                              "sense"),
     Row("lumped_4p pad sense rise", 1.0, 1.0, 0.0, "sense")),
    (tag(INOUT, "typ", 3.55, 1.2, 110.0), edge("pulldown220_3p pad delay fall",
                                               1.274e-9, -0.0231),
     edge("pulldown220_3p pad delay fall", 1.268e-9, -0.0207)),
]


def test_the_playback_table_reads_back():
    rows = table(text(fit_report.playback_rows(PLAYS)), "point", "row")
    timed = [p for p in PLAYS if p[1].unit == "s"]
    # the sense row has no figure: it is left out
    assert len(rows) == len(timed) == len(PLAYS) - 1
    for row, (t, fit, fresh) in zip(rows, timed):
        iovdd, vdd, temp = (float(x.split("=")[1]) for x in t.split()[2:])
        reads(row["point"], iovdd, vdd, temp)
        assert row["row"] == fit.what
        reads(row["fit vs transistor"], (fit.rel, "%"))
        reads(row["fresh file vs transistor"], (fresh.rel, "%"))
        reads(row["fit vs fresh file / limit"], played(fit, fresh))


# --- reports/fit.md: the planted faults -------------------------------------------------

def test_the_maximum_selector_line_reads_back():
    line = fit_report.maximum_selector_line({2: 3, 4: 1}, 47)
    assert line.startswith("- the selector taking the maximum AICc: ")
    reads(line, 3, 2, 1, 4, 47)


@pytest.mark.parametrize("worst_first", [True, False])
def test_a_fault_line_counts_the_misses_and_names_the_worst(worst_first):
    held = [Held(INOUT, "typ", 1.7, 1.2, -25.0, "power_clamp", 22.53, 1.3e-3, 4.26),
            Held(INOUT, "typ", 3.55, 1.2, 110.0, "pulldown", 1.84, -2.1e-3, 6.1),
            Held(INOUT, "typ", 2.4, 1.2, 85.0, "vinh", 0.61, 3.3e-3),
            Held(INOUT, "typ", 2.4, 1.2, 85.0, "c_comp", 0.27, 4.4e-17)]
    rows = [h.row for h in (held if worst_first else held[::-1])]
    line = fit_report.fault_line("fit_temperature_negated.patch", rows)
    head = "- fit_temperature_negated.patch: "
    assert line.startswith(head)
    assert f" the worst power_clamp at {INOUT} typ " in line
    # 2 of 4 past, the worst at its point and ratio (3 significant digits)
    reads(line[len(head):].replace(INOUT, "pad"), 2, 4, 1.7, 1.2, -25.0, 22.53)


# --- reports/fit_matrix.md ---------------------------------------------------------------

MATRIX_HELD = {
    (OUT4, "typ"): [Held(OUT4, "typ", 3.55, 1.2, 110.0, "pulldown", 0.4803, -1.23e-4, 6.348),
                    Held(OUT4, "typ", 1.7, 1.2, -25.0, "rising 50 Ohm to 1 VDD", 0.1891,
                         5.4e-4, 124)],
    (OUT16, "min"): [Held(OUT16, "min", 2.4, 1.08, 85.0, "gnd_clamp", 0.2267, 1.65e-5,
                          -0.73),
                     Held(OUT16, "min", 3.55, 1.08, 110.0, "power_clamp", 1.0914, -1.19e-4,
                          4.28)],
    (IN, "typ"): [Held(IN, "typ", 2.4, 1.2, 85.0, "vth", 0.0172, 5.09e-4),
                  Held(IN, "typ", 1.7, 1.2, -25.0, "c_comp", 0.0051, -2.85e-17)],
}
MATRIX_FITS = {(OUT4, "typ"): (13, [("pulldown", [5, 4, 5, 6, 5], [1.0] * 5,
                                     [0.3, 0.02, NAN, 0.7, 0.8]),
                                    ("rising 50 Ohm to 1 VDD", [3, 2, 3], [1.0] * 3,
                                     [0.04, 0.9, 0.6])]),
               (IN, "typ"): (14, [("vth", [1], [1.0], [0.33]),
                                  ("c_comp", [2], [1.0], [0.01])])}
MATRIX_PLAY = [(edge("line50_split100 rx slew rise 20-80", 61.2e-12, -0.0007),
                edge("line50_split100 rx slew rise 20-80", 60.4e-12, 0.0021)),
               (edge("lumped_4p pad delay fall", 702.9e-12, -0.0311),
                edge("lumped_4p pad delay fall", 698.1e-12, 0.0114)),
               (edge("pulldown220_3p pad slew fall 20-80", 1.105e-9, -0.0117),
                edge("pulldown220_3p pad slew fall 20-80", 1.113e-9, -0.0071))]


def worst_held(pad: str, corner: str) -> Held:
    return max(MATRIX_HELD[(pad, corner)], key=lambda h: h.ratio)


def check_where(cell: str, h: Held) -> None:
    """'<table> <where>, <the point's conditions>'."""
    assert cell == f"{h.table} {h.where}, iovdd={h.iovdd:g} vdd={h.vdd:g} T={h.temp:g}"
    table_q = [(q.value, q.unit) for q in quantities(h.table)]
    reads(cell, *table_q, *h.where_q, h.iovdd, h.vdd, h.temp)


def check_playback(cell: str, pairs) -> None:
    g, fit, fresh = max(((played(a, b), a, b) for a, b in pairs), key=lambda x: x[0])
    assert quantities(cell)[0].holds(g), cell
    assert f" ({fit.what}: fit " in cell and cell.endswith(" against the transistor)")
    reads(" ".join(q.text for q in quantities(cell) if q.unit == "%"),
          (fit.rel, "%"), (fresh.rel, "%"))


def test_the_matrix_rows_read_back():
    fits = {k: made_fit(*k, n, t) for k, (n, t) in MATRIX_FITS.items()}
    cell = fit_report.playback_cell(MATRIX_PLAY, [])
    lines = [*fit_report.MATRIX_HEADER,
             fit_report.matrix_row(OUT4, "typ", [h.row for h in MATRIX_HELD[(OUT4, "typ")]],
                                   fits[(OUT4, "typ")], cell),
             fit_report.matrix_row(OUT16, "min", [h.row for h in
                                                  MATRIX_HELD[(OUT16, "min")]]),
             fit_report.matrix_row(OUT16, "max"),
             fit_report.matrix_row(IN, "typ", [h.row for h in MATRIX_HELD[(IN, "typ")]],
                                   fits[(IN, "typ")])]
    rows = table(text(lines), "pad", "corner", "fit")
    assert [(r["pad"], r["corner"], r["fit"]) for r in rows] == [
        (OUT4, "typ", "written"), (OUT16, "min", "not written: missed"),
        (OUT16, "max", "not made: its runs failed"), (IN, "typ", "written")]
    figures = ["worst held-out table / limit", "where", "orders chosen (order: entries)",
               "D-P pass", "playback: fit against the fresh file, worst / limit"]
    written = {0: (OUT4, "typ"), 3: (IN, "typ")}
    for k, (pad, corner) in written.items():
        row = rows[k]
        h = worst_held(pad, corner)
        reads(row["worst held-out table / limit"], h.ratio)
        check_where(row["where"], h)
        _, tabs = MATRIX_FITS[(pad, corner)]
        orders = [o for _, os, _, _ in tabs for o in os]
        reads(row["orders chosen (order: entries)"], *counts(orders))
        reads(row["D-P pass"], (dp_pass([p for _, _, _, ps in tabs for p in ps]), "%"))
    check_playback(rows[0][figures[-1]], MATRIX_PLAY)
    # a receiver has no playback
    assert rows[3][figures[-1]] == ""
    # missed: its worst held-out table, nothing of the fit it did not write
    h = worst_held(OUT16, "min")
    reads(rows[1]["worst held-out table / limit"], h.ratio)
    check_where(rows[1]["where"], h)
    assert [rows[1][c] for c in figures[2:]] == ["", "", ""]
    assert [rows[2][c] for c in figures] == [""] * 5


@pytest.mark.parametrize("worst_first", [True, False])
def test_the_matrix_row_names_the_worst_held_out_table_whichever_comes_first(worst_first):
    held = MATRIX_HELD[(OUT16, "min")]
    held = held if worst_first == (held[0].ratio > held[1].ratio) else held[::-1]
    row = table(text([*fit_report.MATRIX_HEADER,
                      fit_report.matrix_row(OUT16, "min", [h.row for h in held])]),
                "pad")[0]
    h = worst_held(OUT16, "min")
    assert held.index(h) == (0 if worst_first else 1)
    reads(row["worst held-out table / limit"], h.ratio)
    check_where(row["where"], h)


@pytest.mark.parametrize("order", [1, -1], ids=["as-listed", "reversed"])
def test_the_playback_cell_names_the_worst_pair_whichever_comes_first(order):
    pairs = MATRIX_PLAY[::order]
    g = [played(a, b) for a, b in pairs]
    # unequal, the worst neither first nor last
    assert len(set(g)) == 3 and g.index(max(g)) == 1
    check_playback(fit_report.playback_cell(pairs, []), pairs)
    assert fit_report.worst_played(pairs)[1] is pairs[1][0]


def test_a_refused_playback_is_counted_and_no_figure_given():
    # fewer refused loads than pairs played: the count is the refusals'
    cell = fit_report.playback_cell(MATRIX_PLAY, ["line50_5p: refused", "lumped_47p: x"])
    assert cell == "2 loads refused"
    reads(cell, len(MATRIX_PLAY) - 1)
    with pytest.raises(ValueError):
        fit_report.playback_cell([], [])


# --- the fixture name of a fit waveform ----------------------------------------------------

NAME = re.compile(r"(rising|falling) (\S+) Ohm to (\S+) VDD(?: C (\S+)p)?")


@pytest.mark.parametrize("iovdd", [1.8, 3.3])
def test_each_fixture_name_reads_back_as_its_fixture(iovdd):
    """Every driver's waveform keys: R in Ohm, V_fixture as a fraction of
    VDD, C in pF, each the key's own and its fixture's."""
    seen_c = set()
    for pad in DRIVERS:
        keys = entries.wave_keys(pad, iovdd)
        assert keys, pad
        for key, (e, f) in keys:
            m = NAME.fullmatch(key.name)
            assert m, key.name
            assert m.group(1) == key.edge == e
            r = quantity(f"{m.group(2)} Ohm", "Ohm")
            assert r.holds(key.r, "Ohm") and r.holds(f.r, "Ohm"), (key.name, f)
            v = quantity(m.group(3))
            assert v.holds(key.v_frac) and v.holds(f.v / iovdd), (key.name, f)
            if m.group(4) is None:
                assert key.c == 0 and f.c == 0, (key.name, f)
            else:
                c = quantity(f"{m.group(4)} pF", "F")
                assert c.holds(key.c, "F") and c.holds(f.c, "F"), (key.name, f)
            seen_c.add(key.c != 0)
    # keys with and without a capacitor were read
    assert seen_c == {True, False}
