"""Liberty, part 1 (issue 16): the libraries tampad writes, against the kit's
own tables, OpenSTA, Yosys and an independent bench.

CI runs ngspice on fixed samples of each table's grid (spec.LIB_KIT_SAMPLE at
the kit's own conditions, spec.LIB_CHECK_SAMPLE at 1.8 V); `make liberty`
writes the full libraries, and reports/liberty_kit.md holds every table of
every arc at the kit's conditions on the full grids.  Every fresh run is made
here, in this session's cache.

- The kit's tables (read in place): median |ours / kit - 1| <= MEDIAN_REL per
  table and corner over the kit's measured entries (its fill left out,
  tampad.verify.kit_reference.is_fill), on at least KIT_MIN_MEASURED of them,
  for every arc written; an arc that misses is left out of the libraries
  (tampad.models.left_out) and stands on KNOWN_GAPS.md (none today: the
  mechanism is held on a planted entry).
- OpenSTA and Yosys read every library written with no warning, and a broken
  table row makes OpenSTA warn (and the check fail).
- At 1.8 V, LIB_OFFGRID_POINTS points of every arc written and corner off the
  grid in both axes (the last interval among them): OpenSTA's interpolated
  delay and slew against the independent bench, within max(5 %, 2 ps).
- Pin capacitances against the bench's AC measurement, within LIB_CAP_REL.
- Corners by value: slow > typ > fast at every point of every delay table.
- Planted faults, each caught by a value on the arc it touches (c2p -> pad
  and pad -> p2c).
"""
from __future__ import annotations

import itertools
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from tampad import cli, spec
from tampad.characterise import arcs, measure
from tampad.kits import kit
from tampad.models import left_out, liberty
from tampad.models.timing import DELAYS, EDGE, TABLES, Arc, LibraryRecord
from tampad.verify import (gaps, kit_reference, liberty_check, liberty_read, liberty_report,
                           sta)

import plant
from conftest import (CASES, CHECK_GRID, CORNERS, KIT_GRID, LIB_IOVDD, MATRIX, ROOT,
                      kit_conditions, reduced_conditions)


def approx(expected, rel=1e-6, abs=0.0):
    """pytest.approx with no absolute floor: its default of 1e-12 would pass any
    two values in F, and any two in s within a ps."""
    return pytest.approx(expected, rel=rel, abs=abs)


IOVDD = LIB_IOVDD
PADS = list(kit.CHARACTERISED)
SAMPLES = ROOT / "samples" / "iovdd1v8"
FAULTS = CASES / "faults"
LIB_REPORT = ROOT / "reports" / "liberty.md"
# The arc the planted writer faults touch: its rise and fall differ by far
# more than the tolerance at 1.8 V (2.9 against 1.6 ns at 2 pF, typ).
FAULT_ARC = Arc("sg13g2_IOPadOut16mA", "c2p", "pad")
REPORT: dict[str, list[str]] = {}


@pytest.fixture(scope="session")
def offgrid(reduced):
    """corner -> (arc -> (OpenSTA's points, the bench's figures)) for every
    arc written at 1.8 V."""
    out = {}
    for corner, (rec, path) in reduced.items():
        out[corner] = {}
        for c in left_out.written(rec).cells:
            cond = reduced_conditions(corner)(c.cell)
            for t in c.arcs:
                got = sta.interpolated(path, c.cell, t.arc.related_pin, t.arc.pin,
                                       liberty_check.offgrid_points(t.arc))
                out[corner][t.arc] = (got, liberty_check.reference(cond, t.arc, got))
    return out


def _report(section: str, lines: list[str]) -> None:
    REPORT[section] = lines


@pytest.fixture(scope="module", autouse=True)
def write_report():
    """reports/liberty.md, when every section was made (the whole module ran)."""
    yield
    want = ("kit", "offgrid", "caps", "faults")
    if all(k in REPORT for k in want):
        text = ["# tampad's Liberty against the kit, OpenSTA and an independent bench",
                "", "Written by tests/test_liberty.py (its session's own ngspice runs; "
                "CI's fixed samples, spec.LIB_KIT_SAMPLE and spec.LIB_CHECK_SAMPLE). "
                "The full grids at the kit's conditions: reports/liberty_kit.md.", ""]
        for k in want:
            text += REPORT[k] + [""]
        LIB_REPORT.write_text("\n".join(text))


# --- the axes ------------------------------------------------------------------------------

def test_the_axes_are_the_kits():
    """spec's axes against every table of every arc in each of the kit's three
    libraries, read in place."""
    for corner in CORNERS:
        lib = kit_reference.kit_library(corner)
        for cell in PADS:
            for a in arcs.arcs(cell):
                t, c = arcs.kit_axes(a)
                kt = lib.cell(cell).arc(a.related_pin, a.pin)
                for name in TABLES:
                    assert kt.tables[name].index_1 == approx(t, rel=1e-9), (corner, a)
                    assert kt.tables[name].index_2 == approx(c, rel=1e-9), (corner, a)


# --- the kit's tables ------------------------------------------------------------------------

def _judge_kit(rows: list[kit_reference.Row], known: dict) -> tuple[list[str], list[str]]:
    """(failures, report lines): every table of every arc written within
    MEDIAN_REL over enough of the kit's measured entries; every arc left out
    missing on the table left_out names, by exactly the figure KNOWN_GAPS.md
    records (better fails too: put the arc back), and on no other."""
    bad, lines = [], []
    for row in rows:
        cell, rest = row.arc.split(" ")
        related, pin = rest.split("->")
        arc = Arc(cell, related, pin)
        miss = left_out.left_out(arc, row.corner)
        lines.append(liberty_report.kit_row(row, miss))
        if miss is None:
            if not row.ok:
                bad += kit_reference.failures([row])
        elif row.table == miss:
            gid = left_out.gap_id(arc, row.corner, miss)
            if gid not in known:
                bad.append(f"{gid}: left out, but not on KNOWN_GAPS.md")
            elif not row.judged:
                bad += kit_reference.failures([row])
            elif (why := gaps.hold(known[gid], 100 * row.median)) is not None:
                bad.append(why)
        elif not row.ok:
            bad.append(f"{row.arc} {row.table} ({row.corner}): left out for {miss}, "
                       f"and misses on {row.table} too ({100 * row.median:.2f} %)")
    return bad, lines


@pytest.mark.proves("ci.kit-median")
def test_every_arc_written_meets_the_kits_median(kit_records):
    """Every table of every arc written, in every corner, within MEDIAN_REL of
    the kit's at its median over the sample's measured entries (the kit's
    fill left out), on at least KIT_MIN_MEASURED of them; every arc left out
    misses as KNOWN_GAPS.md records (_judge_kit).  The receivers' pad -> p2c
    is written (issue 47): every one of its tables is judged, in every
    corner."""
    rows = [r for rec in kit_records.values() for r in kit_reference.compare_library(rec)]
    bad, lines = _judge_kit(rows, gaps.load())
    _report("kit", ["## Against the kit's Liberty (read in place), at its own conditions",
                    "", "Median |ours / kit - 1| over the kit's measured entries among "
                    "spec.LIB_KIT_SAMPLE's points (its fill left out; limit "
                    f"{100 * spec.MEDIAN_REL:g} %, on at least {spec.KIT_MIN_MEASURED} "
                    "entries).", "", *liberty_report.KIT_HEAD, *lines])
    print("\n" + kit_reference.render(rows))
    p2c = [r for r in rows if r.arc.endswith("pad->p2c")]
    assert len(p2c) == 2 * 3 * 4 and all(r.judged for r in p2c)
    assert not bad, "\n".join(bad)


def test_every_arc_left_out_stands_on_known_gaps():
    assert left_out.not_on(gaps.load()) == []


# An entry planted in LEFT_OUT (monkeypatch; the product's list is empty) and
# a KNOWN_GAPS row of its own: the mechanism held on unequal inputs.
PLANTED = {("sg13g2_IOPadIn", "pad", "p2c", "typ"): "cell_rise"}
PLANTED_ID = "liberty sg13g2_IOPadIn pad->p2c typ cell_rise kit median"


def _planted_gap(measured: float) -> dict:
    return {PLANTED_ID: gaps.Gap(PLANTED_ID, "planted", measured, 2, "at most 25 %")}


def _p2c_row(corner: str, table: str, median: float, count: int = 6) -> kit_reference.Row:
    e = np.full((2, 6), median)
    m = np.zeros((2, 6), bool)
    m.flat[:count] = True
    return kit_reference.Row(corner, "sg13g2_IOPadIn pad->p2c", table,
                             np.array([1, 2]) * 1e-10, np.arange(1, 7) * 1e-13, e,
                             measured=m)


@pytest.mark.parametrize("median, recorded, fails", [
    (0.4, 40.0, None),                          # misses by exactly the recorded figure
    (0.4, 30.0, "worse than the recorded"),     # misses by more
    (0.3, 40.0, "better than the recorded"),    # by less: update the row
    (0.2, 40.0, "better than the recorded"),    # meets the gate: put the arc back
])
def test_an_arc_left_out_is_held_to_its_known_gaps_figure(monkeypatch, median, recorded,
                                                          fails):
    monkeypatch.setattr(left_out, "LEFT_OUT", PLANTED)
    rows = [_p2c_row("typ", "cell_rise", median), _p2c_row("typ", "cell_fall", 0.02),
            _p2c_row("min", "cell_rise", 0.05)]
    bad, lines = _judge_kit(rows, _planted_gap(recorded))
    assert (not bad) == (fails is None) and all(fails in b for b in bad) and len(bad) <= 1
    assert [ln.endswith("| no |") for ln in lines] == [True, True, False]


def test_an_arc_left_out_fails_off_known_gaps_on_another_table_or_unjudged(monkeypatch):
    monkeypatch.setattr(left_out, "LEFT_OUT", PLANTED)
    assert left_out.not_on({}) == [PLANTED_ID]
    assert left_out.not_on(_planted_gap(40.0)) == []
    bad, _ = _judge_kit([_p2c_row("typ", "cell_rise", 0.4)], {})
    assert bad == [f"{PLANTED_ID}: left out, but not on KNOWN_GAPS.md"]
    bad, _ = _judge_kit([_p2c_row("typ", "cell_fall", 0.3)], _planted_gap(40.0))
    assert len(bad) == 1 and "left out for cell_rise, and misses on cell_fall too" in bad[0]
    bad, _ = _judge_kit([_p2c_row("typ", "cell_rise", 0.4, count=5)], _planted_gap(40.0))
    assert len(bad) == 1 and "cannot be judged" in bad[0]
    # written (min is not planted): judged as any arc written
    bad, _ = _judge_kit([_p2c_row("min", "cell_rise", 0.3)], _planted_gap(40.0))
    assert bad == ["sg13g2_IOPadIn pad->p2c cell_rise (min): median |ours/kit - 1| "
                   "30.00 % > 25 % over 6 measured entries"]


# --- what is written, and who reads it ----------------------------------------------------------

def _holds(path: Path, records: dict, corner: str) -> None:
    """The library of a corner holds every arc but those that miss in any
    corner (left out of all three, the header naming each corner's row)."""
    rec = records[corner]
    lib = liberty_read.read(path)
    assert lib.name == rec.name and path.name == f"{rec.name}.lib"
    text = " ".join(path.read_text().split())
    for c in rec.cells:
        for a in arcs.arcs(c.cell):
            pin = lib.cell(c.cell).pins[a.pin]
            held = [x for x in pin.timings if x.related_pin == a.related_pin]
            gone = not left_out.in_set(a)
            assert len(held) == (0 if gone else 1), (corner, a)
            assert (left_out.note(a) in text) == gone, (corner, a)
            for miss, table in left_out.misses(a).items():
                assert left_out.gap_id(a, miss, table) in text


def test_the_libraries_hold_every_arc_but_those_left_out(reduced):
    """Each library of the set holds every arc (none is left out since issue
    47: the receivers' pad -> p2c in every corner), and a library's
    characterisation ran every arc it holds."""
    records = {c: rec for c, (rec, _) in reduced.items()}
    for corner, (rec, path) in reduced.items():
        _holds(path, records, corner)
        for c in rec.cells:
            assert [t.arc for t in c.arcs] == [a for a in arcs.arcs(c.cell)
                                               if left_out.in_set(a)]
    assert all(left_out.in_set(Arc(c, "pad", "p2c"))
               for c in ("sg13g2_IOPadIn", "sg13g2_IOPadInOut30mA"))


def test_an_arc_left_out_in_one_corner_is_out_of_every_library_of_the_set(
        reduced, monkeypatch, tmp_path):
    """LEFT_OUT planted with the In pad's pad -> p2c at typ alone: the typ,
    slow and fast libraries written from this session's records all leave it
    out, each header names it and the typ row; the InOut pad's pad -> p2c
    stays; the set still reads as one in OpenSTA."""
    monkeypatch.setattr(left_out, "LEFT_OUT", PLANTED)
    a = Arc("sg13g2_IOPadIn", "pad", "p2c")
    assert left_out.left_out(a, "min") is None and set(left_out.misses(a)) == {"typ"}
    assert not left_out.in_set(a)
    assert left_out.in_set(Arc("sg13g2_IOPadInOut30mA", "pad", "p2c"))
    records = {c: rec for c, (rec, _) in reduced.items()}
    kind = {"typ": "typ", "min": "slow", "max": "fast"}
    libs = {}
    for corner, rec in records.items():
        path = liberty.write(left_out.written(rec), tmp_path)
        _holds(path, records, corner)
        assert PLANTED_ID in " ".join(path.read_text().split())
        libs[kind[corner]] = path
    sta.read_set(libs, ["typ", "slow", "fast"])


def _set(reduced) -> dict[str, Path]:
    """The 1.8 V set as a chip's STA names its corners."""
    kind = {"typ": "typ", "min": "slow", "max": "fast"}
    return {kind[c]: path for c, (_, path) in reduced.items()}


def test_every_corner_of_the_set_has_the_same_cells_pins_and_arcs(reduced):
    shape = {}
    for corner, (_, path) in reduced.items():
        lib = liberty_read.read(path)
        shape[corner] = {name: {pn: sorted((t.related_pin, t.timing_type) for t in p.timings)
                                for pn, p in cell.pins.items()}
                         for name, cell in lib.cells.items()}
    assert shape["typ"] == shape["min"] == shape["max"]


@pytest.mark.parametrize("order", list(itertools.permutations(("typ", "slow", "fast"))))
def test_opensta_reads_the_set_with_define_corners_in_any_order(reduced, order):
    """define_corners typ slow fast, read_liberty -corner in this order: no
    warning, and a path through every arc written in every corner."""
    sta.read_set(_set(reduced), list(order))


def test_the_samples_and_the_kit_conditions_read_as_sets(kit_records, tmp_path):
    """The committed 1.8 V libraries and this session's libraries at the
    kit's own conditions, each read as one set, forward and backward."""
    kind = {"typ": "typ", "min": "slow", "max": "fast"}
    samples = {}
    for c in CORNERS:
        cond = reduced_conditions(c)(PADS[0])
        samples[kind[c]] = SAMPLES / (LibraryRecord(c, cond.iovdd, cond.vdd, cond.temp,
                                                    []).name + ".lib")
    at_kit = {kind[c]: liberty.write(left_out.written(r), tmp_path)
              for c, r in kit_records.items()}
    for libs in (samples, at_kit):
        sta.read_set(libs, ["typ", "slow", "fast"])
        sta.read_set(libs, ["fast", "slow", "typ"])


@pytest.mark.parametrize("drop_from", ["typ", "slow", "fast"])
def test_a_set_with_an_arc_dropped_from_one_corner_fails(reduced, drop_from, tmp_path):
    """A scratch copy of the set whose one library lacks the 16 mA pad's
    c2p -> pad: OpenSTA warns (Warning 1111, 'timing group ... not found') or
    loses the corner's path, and read_set fails naming it; read with the
    faulty library first and last."""
    libs = _set(reduced)
    text = libs[drop_from].read_text()
    cell = text.index("cell (sg13g2_IOPadOut16mA)")
    start = text.index("timing () {", cell)
    end = text.index("\n      }\n", start) + len("\n      }\n")     # the timing group's own brace
    assert "cell_fall" in text[start:end] and "cell (" not in text[start:end]
    faulty = tmp_path / libs[drop_from].name
    faulty.write_text(text[:start] + text[end:])
    libs = dict(libs, **{drop_from: faulty})
    for order in ([drop_from] + [c for c in libs if c != drop_from],
                  [c for c in libs if c != drop_from] + [drop_from]):
        with pytest.raises(sta.StaError, match=r"not found in cell|no path"):
            sta.read_set(libs, order)


@pytest.mark.proves("ci.sta")
def test_opensta_and_yosys_read_every_library_written(reduced, kit_records, tmp_path):
    """This session's libraries (1.8 V and the kit's conditions) and the
    committed samples: OpenSTA links a netlist of every pad and reports a path
    through each arc written, Yosys reads each, with no warning or error line
    (sta.read_clean and sta.yosys_read_clean fail on any)."""
    libs = [path for _, path in reduced.values()]
    libs += [liberty.write(left_out.written(r), tmp_path) for r in kit_records.values()]
    libs += sorted(SAMPLES.glob("*.lib"))
    assert len(libs) == 9
    for p in libs:
        sta.read_clean(p)
        sta.yosys_read_clean(p)


def test_a_broken_table_row_makes_the_read_fail(reduced, tmp_path):
    """One number taken out of a values row of a written library: OpenSTA
    warns, and the read fails naming the warning."""
    _, path = reduced["typ"]
    text = path.read_text()
    m = re.search(r'^(\s+"[^"]*?), [^,"]+(", \\)$', text, re.M)
    broken = tmp_path / path.name
    broken.write_text(text[:m.start()] + m.group(1) + m.group(2) + text[m.end():])
    with pytest.raises(sta.StaError, match=r"Warning .*row has \d+ columns"):
        sta.read_clean(broken)
    # and garbled beyond reading: an error, never a pass
    broken.write_text(text.replace("timing () {", "timing () {{", 1))
    with pytest.raises(sta.StaError):
        sta.read_clean(broken)
    broken.unlink()
    with pytest.raises(sta.StaError, match="not found"):
        sta.read_clean(broken)


# --- off the grid, against the independent bench ----------------------------------------------

def test_offgrid_points_are_off_the_grid_in_both_axes_and_reach_the_last_interval():
    for cell in PADS:
        for a in arcs.arcs(cell):
            t, c = (np.array(x) for x in arcs.axes(a))
            pts = liberty_check.offgrid_points(a)
            assert len(set(pts)) >= 5      # issue 16: at least 5 per arc and corner
            for tin, load in pts:
                assert np.min(np.abs(t - tin)) > 1e-3 * tin
                assert np.min(np.abs(c - load)) > 1e-3 * load
            assert any(tin > t[-2] and load > c[-2] for tin, load in pts)
            # every point lies in a cell whose corners CI's sample holds
            ts, cs = CHECK_GRID.of(a)
            for tin, load in pts:
                i, j = np.searchsorted(t, tin) - 1, np.searchsorted(c, load) - 1
                assert {t[i], t[i + 1]} <= set(ts) and {c[j], c[j + 1]} <= set(cs)


def offgrid_gap_id(corner: str, arc: str, table: str) -> str:
    """The KNOWN_GAPS.md row of a table whose off-grid points miss the bench."""
    return f"liberty {arc} {corner} offgrid {table}"


def _judge_offgrid(rows: list[liberty_check.OffgridRow], known: dict) -> list[str]:
    """Every off-grid row within max(5 %, 2 ps), but a table on KNOWN_GAPS.md
    (offgrid_gap_id): the worst of its points (nearest its limit, the
    largest |error| / tolerance) exactly as recorded, signed, in % of the
    bench; better fails too, and a row whose table no longer misses, or that
    names no table the check runs, fails (remove it)."""
    bad, seen = [], set()
    tables = sorted({(r.corner, r.arc, r.table) for r in rows})
    for corner, arc, table in tables:
        gid = offgrid_gap_id(corner, arc, table)
        seen.add(gid)
        out = [r for r in rows if (r.corner, r.arc, r.table) == (corner, arc, table)
               and not r.within]
        if gid not in known:
            bad += [r.line() for r in out]
        elif not out:
            bad.append(f"{gid}: every point within max(5 %, 2 ps) now: remove the row")
        else:
            w = max(out, key=lambda r: abs(r.error) / liberty_check.tolerance(r.bench))
            if (why := gaps.hold(known[gid], 100 * w.error / abs(w.bench))) is not None:
                bad.append(why)
    bad += [f"{gid}: on KNOWN_GAPS.md, but no table the check runs"
            for gid in known if " offgrid " in gid and gid.startswith("liberty ")
            and gid not in seen]
    return bad


def test_opensta_against_the_bench_off_the_grid(offgrid):
    """At 1.8 V, every arc written and corner: OpenSTA's interpolated delay and
    slew within max(5 %, 2 ps) of the bench, each edge, or a table's miss
    held exactly to its KNOWN_GAPS.md row (_judge_offgrid)."""
    lines = ["## OpenSTA off the grid against the independent bench, 1.8 V", "",
             "Each arc written, each corner, spec.LIB_OFFGRID's points; the worst "
             "|OpenSTA - bench| over its points, per table (limit max(5 %, 2 ps)).", "",
             *liberty_report.OFFGRID_HEAD]
    every = []
    for corner, by_arc in offgrid.items():
        for a, (got, bench) in by_arc.items():
            rows = liberty_check.compare(corner, a, got, bench)
            assert len({(r.tin, r.load) for r in rows}) >= spec.LIB_OFFGRID_POINTS
            lines += liberty_report.offgrid_rows(rows)
            every += rows
            assert all(r.sta_edge == EDGE[r.table] for r in rows), a.name
    _report("offgrid", lines)
    bad = _judge_offgrid(every, gaps.load())
    assert not bad, "\n".join(bad)


def _offrow(arc: str, table: str, k: float, bench: float = -50e-12,
            corner: str = "max") -> liberty_check.OffgridRow:
    """An off-grid row k times its tolerance off the bench."""
    return liberty_check.OffgridRow(corner, arc, 3e-9, 2e-13, table,
                                    bench - k * liberty_check.tolerance(bench), bench,
                                    "rise")


@pytest.mark.parametrize("order", [1, -1])
def test_an_offgrid_miss_is_held_to_its_known_gaps_row_at_its_worst_point(order):
    """Two points out (1.06 and 1.5 of the limit) and one within, either
    order: the figure held is the worst's, -7.5 % (1.5 x 5 % of a -50 ps
    bench, OpenSTA the more negative); at -5.3 % recorded it is worse, and
    a row recorded where nothing misses, or naming no table run, fails."""
    arc = "sg13g2_IOPadIn pad->p2c"
    rows = [_offrow(arc, "cell_rise", k) for k in (1.06, 0.5, 1.5)][::order]
    rows.append(_offrow(arc, "cell_fall", 0.9))
    gid = offgrid_gap_id("max", arc, "cell_rise")
    gap = lambda v: {gid: gaps.Gap(gid, "planted", v, 2, "max(5 %, 2 ps)")}
    assert _judge_offgrid(rows, gap(-7.50)) == []
    assert "worse than the recorded" in _judge_offgrid(rows, gap(-5.30))[0]
    assert "better than the recorded" in _judge_offgrid(rows, gap(-9.00))[0]
    assert len(_judge_offgrid(rows, {})) == 2           # both points out, unrecorded
    within = [r for r in rows if r.within]
    assert _judge_offgrid(within, gap(-7.50)) == [
        f"{gid}: every point within max(5 %, 2 ps) now: remove the row"]
    gone = offgrid_gap_id("typ", arc, "cell_rise")
    assert _judge_offgrid(rows, {**gap(-7.50), gone: gaps.Gap(gone, "x", -6.0, 1)}) == [
        f"{gone}: on KNOWN_GAPS.md, but no table the check runs"]


RECEIVERS = ("sg13g2_IOPadIn", "sg13g2_IOPadInOut30mA")


def test_pad_p2c_off_the_grid_in_every_corner_through_negative_delays(offgrid):
    """The receivers' pad -> p2c (written since issue 47) is among the arcs
    the off-grid check runs, in every corner, at LIB_OFFGRID's points (the
    last interval of each axis among them); at 1.8 V fast the slowest pad
    edges give negative rising delays (p2c switches before the pad's 50 %),
    and there OpenSTA's delay is negative too.  (Within max(5 %, 2 ps), or
    on KNOWN_GAPS.md: test_opensta_against_the_bench_off_the_grid.)"""
    negative, worst = [], {}
    for corner, by_arc in offgrid.items():
        for cell in RECEIVERS:
            a = Arc(cell, "pad", "p2c")
            got, bench = by_arc[a]
            rows = liberty_check.compare(corner, a, got, bench)
            assert len({(r.tin, r.load) for r in rows}) >= spec.LIB_OFFGRID_POINTS
            negative += [r for r in rows if r.table == "cell_rise" and r.bench < 0]
            worst[(corner, cell)] = max(
                rows, key=lambda r: abs(r.error) / liberty_check.tolerance(r.bench))
    for (corner, cell), w in worst.items():
        print(f"{corner} {w.line()} ({abs(w.error) / liberty_check.tolerance(w.bench):.2f} "
              "of the limit)")
    assert {r.corner for r in negative} == {"max"} and len(negative) >= 4
    assert all(r.sta < 0 for r in negative), "\n".join(r.line() for r in negative)


@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("bench, kind", [(1e-9, "rel"), (20e-12, "abs")])
def test_the_offgrid_gate_at_its_edge(bench, kind, side):
    """Just inside max(5 %, 2 ps) passes, just past fails, each side, each term;
    among several rows only the one past its limit fails."""
    tol = max(0.05 * bench, 2e-12)
    assert (kind == "rel") == (0.05 * bench > 2e-12)
    row = lambda k: liberty_check.OffgridRow("typ", "a", 1e-10, 1e-12, "cell_rise",
                                             bench + side * k * tol, bench, "rise")
    assert row(0.999).within and not row(1.001).within
    rows = [row(0.5), row(0.9), row(1.001), row(0.1)]
    assert [r.within for r in rows] == [True, True, False, True]


# --- pin capacitances ---------------------------------------------------------------------------

def test_pin_capacitances_against_the_ac_bench(reduced, kit_records):
    """Every input pin, every corner, at 1.8 V, and at the kit's typ
    conditions (`make verify`: its three), within LIB_CAP_REL of the AC
    bench.  (The kit's slow and fast conditions add 14 AC decks of up to 5 s
    to CI for the same bench on the same code.)"""
    bad, lines = [], ["## Pin capacitances against the AC bench", "",
                      f"Written (the charge over each edge) against the mean of the "
                      f"bench's C(V) over the swing (limit {100 * spec.LIB_CAP_REL:g} %).",
                      "", *liberty_report.CAPS_HEAD]
    sets = [(f"{IOVDD:g} V {c}", rec, reduced_conditions(c)) for c, (rec, _) in reduced.items()]
    sets += [(f"kit {c}", rec, kit_conditions(c)) for c, rec in kit_records.items()
             if c == "typ" or MATRIX == "verify"]
    for where, rec, cond_of in sets:
        for r in liberty_check.caps(rec, cond_of):
            lines.append(liberty_report.cap_row(where, r))
            if not r.within:
                bad.append(f"{where}: {r.line()}")
    _report("caps", lines)
    assert not bad, "\n".join(bad)


@pytest.mark.parametrize("side", [1, -1])
def test_the_capacitance_gate_at_its_edge(side):
    mk = lambda k: liberty_check.CapRow("typ", "c", "p", 30e-15 * (1 + side * k), 30e-15)
    assert mk(0.0499).within and not mk(0.0501).within
    assert [mk(k).within for k in (0.01, 0.06, 0.02)] == [True, False, True]


# --- corners by value ---------------------------------------------------------------------------

def test_slow_above_typ_above_fast_at_every_point(reduced, kit_records):
    for recs in ({c: r for c, (r, _) in reduced.items()}, kit_records):
        miss = liberty_check.corner_order(recs["min"], recs["typ"], recs["max"])
        assert not miss, "\n".join(m.line() for m in miss)


def test_slow_above_typ_above_fast_on_the_samples_full_grids():
    """The committed libraries at 1.8 V (make liberty, every grid point): every
    delay table of every arc the three hold."""
    libs = {}
    for c in CORNERS:
        cond = reduced_conditions(c)(PADS[0])
        name = LibraryRecord(c, cond.iovdd, cond.vdd, cond.temp, []).name
        libs[c] = liberty_read.read(SAMPLES / f"{name}.lib")
    miss, seen = [], 0
    for cell in PADS:
        for a in arcs.arcs(cell):
            got = {}
            for c, lib in libs.items():
                pin = lib.cell(cell).pins[a.pin]
                t = [x for x in pin.timings if x.related_pin == a.related_pin]
                if t:
                    got[c] = t[0]
            if len(got) < 3:
                continue
            for name in DELAYS:
                s_, t_, f_ = (got[c].tables[name].values for c in ("min", "typ", "max"))
                seen += s_.size
                bad = ~((s_ > t_) & (t_ > f_))
                miss += [f"{a.name} {name} at {i, j}" for i, j in zip(*np.nonzero(bad))]
    assert seen >= 4 * 2 * 42 and not miss, miss


def _three(values):
    """Three records of one arc whose cell_rise holds values[corner] (others
    in order)."""
    from test_liberty_writer import table
    from tampad.models.timing import CellTiming, LibraryRecord
    out = {}
    for corner, k in values.items():
        t = table(FAULT_ARC, k)
        out[corner] = LibraryRecord(corner, 1.8, 1.2, 25, [CellTiming(FAULT_ARC.cell, [t], {})])
    return out


@pytest.mark.parametrize("order", [(1.2, 1.0, 0.8), (0.8, 1.0, 1.2), (1.0, 1.2, 0.8),
                                   (1.2, 0.8, 1.0)])
def test_the_corner_order_check_sees_every_swap(order):
    """Unequal corners in every order: only slow > typ > fast passes."""
    s, t, f = order
    recs = _three({"min": s, "typ": t, "max": f})
    miss = liberty_check.corner_order(recs["min"], recs["typ"], recs["max"])
    assert (not miss) == (s > t > f)
    if miss:
        assert {m.table for m in miss} == set(DELAYS)


@pytest.mark.parametrize("order", [(1.2, 1.0, 0.8), (0.8, 1.0, 1.2), (1.0, 0.8, 1.2)])
def test_the_corner_order_check_on_negative_delays(order):
    """cell_rise 50 ns less in every corner (every entry negative, as pad ->
    p2c's at slow pad edges): slow > typ > fast still passes signed (slow the
    least negative) and every other order fails."""
    s, t, f = order
    recs = _three({"min": s, "typ": t, "max": f})
    for rec in recs.values():
        tab = rec.cells[0].arcs[0]
        tab.values["cell_rise"] = tab.values["cell_rise"] - 50e-9
        assert np.all(tab.values["cell_rise"] < 0)
    miss = liberty_check.corner_order(recs["min"], recs["typ"], recs["max"])
    assert (not miss) == (s > t > f)
    if miss:
        assert {m.table for m in miss} == set(DELAYS)
        assert all(m.slow < 0 for m in miss if m.table == "cell_rise")


def test_the_corner_order_check_sees_one_point():
    recs = _three({"min": 1.2, "typ": 1.0, "max": 0.8})
    t = recs["typ"].cells[0].arcs[0]
    t.values["cell_fall"][2, 3] = recs["min"].cells[0].arcs[0].values["cell_fall"][2, 3] * 1.001
    miss = liberty_check.corner_order(recs["min"], recs["typ"], recs["max"])
    assert [(m.table, m.tin, m.load) for m in miss] == [
        ("cell_fall", t.index_1[2], t.index_2[3])]


# --- the committed samples ----------------------------------------------------------------------

def test_the_samples_are_this_codes(reduced):
    """samples/iovdd1v8's libraries (make liberty IOVDD=1.8) hold at the
    check's sample points exactly what this session measured (to the six
    digits written), pin capacitances too."""
    for corner, (rec, _) in reduced.items():
        rec = left_out.written(rec)
        path = SAMPLES / f"{rec.name}.lib"
        lib = liberty_read.read(path)
        for c in rec.cells:
            got = lib.cell(c.cell)
            for t in c.arcs:
                kt = got.arc(t.arc.related_pin, t.arc.pin)
                for name in TABLES:
                    tab = kt.tables[name]
                    i = [int(np.argmin(np.abs(tab.index_1 - x))) for x in t.index_1]
                    j = [int(np.argmin(np.abs(tab.index_2 - x))) for x in t.index_2]
                    assert tab.values[np.ix_(i, j)] == approx(
                        t.values[name], rel=1e-5, abs=1e-15), (corner, t.arc, name)
            for pin, cap in c.caps.items():
                assert got.pins[pin].capacitance == approx(cap.capacitance, rel=1e-5)


# --- planted faults -------------------------------------------------------------------------------

def _patched_writer(patch: Path, rec, tmp: Path) -> Path:
    """The library written from rec by a copy of tampad with the patch
    applied (a deliberate test bug, never the product)."""
    return plant.libraries_written_by_patched_copy(patch, {0: rec}, tmp, ROOT)[0]


def _rows(path: Path, corner: str, offgrid_of) -> dict[Arc, list]:
    """The off-grid rows of every arc of a (faulty) library against the bench
    of the clean one."""
    out = {}
    for a, (_, bench) in offgrid_of.items():
        got = sta.interpolated(path, a.cell, a.related_pin, a.pin,
                               liberty_check.offgrid_points(a))
        out[a] = liberty_check.compare(corner, a, got, bench)
    return out


def _caught(rows: dict[Arc, list], arc: Arc, fails: set[str],
            tied: set[str] = frozenset(), clean: dict[Arc, list] | None = None) -> None:
    """Each table of fails has a row out on arc; no table of arc but fails and
    tied, and no table of any other arc, has one.  With clean (the clean
    library's rows at the same points), a row out there too (a KNOWN_GAPS
    row) is not the fault's."""
    for a, rs in rows.items():
        was = [True] * len(rs) if clean is None else [c.within for c in clean[a]]
        assert len(was) == len(rs), a.name
        out = {r.table for r, w in zip(rs, was) if w and not r.within}
        want = fails if a == arc else set()
        allowed = want | (tied if a == arc else set())
        assert out >= want and out <= allowed, (a.name, sorted(out), sorted(want))


# (patch, the arc it touches, the tables that must fail there, the tables that
# may: negative_unate gives each input edge the other output edge, its delay
# and its slew, and the 16 mA pad's rising and falling transitions lie within
# 6 % of each other at 1.8 V, some points in tolerance, some not)
FAULT_CASES = [
    ("liberty_rise_fall_exchanged.patch", FAULT_ARC, {"cell_rise", "cell_fall"}, set()),
    ("liberty_table_in_ps.patch", FAULT_ARC, {"fall_transition"}, set()),
    ("liberty_negative_unate.patch", FAULT_ARC, {"cell_rise", "cell_fall"},
     {"rise_transition", "fall_transition"}),
]


@pytest.mark.proves("ci.arc-faults", "fault.sense")
def test_planted_writer_faults(reduced, offgrid, tmp_path):
    """Each patch (tests/cases/faults, a deliberate test bug) applied to a copy
    of tampad writes the typ library at 1.8 V from the same record; against
    the clean library's bench, the check fails by value on the tables the
    fault touches on the arc it touches, and nowhere else.  (negative_unate is
    written on every c2p->pad arc: the 16 mA pad's is the one whose rise and
    fall differ beyond the tolerance at the off-grid points, so it is the one
    caught; on the others the exchanged edges may agree.)"""
    rec, _ = reduced["typ"]
    lines = REPORT.setdefault("faults", ["## Planted faults", "",
                                         *liberty_report.FAULTS_HEAD])
    for patch, arc, fails, tied in FAULT_CASES:
        p = FAULTS / patch
        assert p.read_text().startswith("# DELIBERATE TEST BUG")
        path = _patched_writer(p, left_out.written(rec), tmp_path)
        rows = _rows(path, "typ", offgrid["typ"])
        if patch == "liberty_negative_unate.patch":
            rows = {a: r for a, r in rows.items() if a.related_pin != "c2p" or a == arc}
            assert all(r.sta_edge != EDGE[r.table] for r in rows[arc])
        _caught(rows, arc, fails, tied)
        lines.append(liberty_report.fault_row(patch, arc.name, fails, rows[arc]))


# The receivers' planted faults (issue 47), each on the In pad's pad -> p2c:
# (patch, the tables that must fail there, the tables that may: negative_unate
# gives each input edge the other output edge, whose transition may lie near).
P2C = Arc("sg13g2_IOPadIn", "pad", "p2c")
P2C_FAULTS = [
    ("liberty_p2c_rise_fall_exchanged.patch", {"cell_rise", "cell_fall"}, set()),
    ("liberty_p2c_cell_rise_doubled.patch", {"cell_rise"}, set()),
    ("liberty_p2c_negative_unate.patch", {"cell_rise", "cell_fall"},
     {"rise_transition", "fall_transition"}),
]


@pytest.mark.proves("ci.arc-faults", "fault.sense")
@pytest.mark.parametrize("patch, fails, tied", P2C_FAULTS)
def test_planted_pad_p2c_faults(reduced, offgrid, tmp_path, patch, fails, tied):
    """Each patch (tests/cases/faults, a deliberate test bug) applied to a copy
    of tampad writes the typ and fast libraries at 1.8 V from the same
    records; against the clean libraries' bench the check fails by value on
    the In pad's pad -> p2c, on the tables the fault touches, and on no other
    arc (the InOut pad's pad -> p2c included), in both corners: fast through
    its negative rising delays."""
    p = FAULTS / patch
    assert p.read_text().startswith("# DELIBERATE TEST BUG")
    recs = {c: left_out.written(reduced[c][0]) for c in ("typ", "max")}
    paths = plant.libraries_written_by_patched_copy(p, recs, tmp_path, ROOT)
    lines = REPORT.setdefault("faults", ["## Planted faults", "",
                                         *liberty_report.FAULTS_HEAD])
    for corner, path in paths.items():
        rows = _rows(path, corner, offgrid[corner])
        clean = {a: liberty_check.compare(corner, a, got, bench)
                 for a, (got, bench) in offgrid[corner].items()}
        if "negative_unate" in patch:
            assert all(r.sta_edge != EDGE[r.table] for r in rows[P2C])
        _caught(rows, P2C, fails, tied, clean)
        if corner == "max" and "doubled" in patch:
            # caught where the delay is negative too
            assert any(r.bench < 0 and not r.within and c.within
                       for r, c in zip(rows[P2C], clean[P2C]) if r.table == "cell_rise")
        lines.append(liberty_report.fault_row(f"{patch} ({corner})", P2C.name, fails,
                                              rows[P2C]))


@pytest.mark.proves("ci.arc-faults")
def test_length_doubled_on_the_final_pulldown(offgrid, tmp_path):
    """The 16 mA pad characterised (typ, 1.8 V) from a copy of the kit's
    netlist with every finger of its final pulldown twice as long (via
    --netlist's path, tampad.characterise.measure.Conditions.netlist): against
    the bench of the kit's own pad, cell_fall and fall_transition fail and
    cell_rise passes."""
    text = kit.io_netlist().read_text()
    net = tmp_path / "sg13g2_io_long_pulldown.spi"
    net.write_text(plant.longer_channels(text, "sg13g2_Clamp_N8N8D", "l=0.6um", "l=1.2um"))
    rec = arcs.characterise([FAULT_ARC.cell], reduced_conditions("typ", str(net)), "typ",
                            CHECK_GRID, netlist=str(net))
    path = liberty.write(left_out.written(rec), tmp_path)
    assert str(net) in path.read_text()
    got = sta.interpolated(path, FAULT_ARC.cell, "c2p", "pad",
                           liberty_check.offgrid_points(FAULT_ARC))
    rows = liberty_check.compare("typ", FAULT_ARC, got, offgrid["typ"][FAULT_ARC][1])
    out = {r.table for r in rows if not r.within}
    assert {"cell_fall", "fall_transition"} <= out and "cell_rise" not in out, \
        "\n".join(r.line() for r in rows)
    lines = REPORT.setdefault("faults", [])
    lines.append(liberty_report.fault_row("final pulldown 2x long (--netlist)",
                                          FAULT_ARC.name, out, rows, relative=True))


# --- the command and the make target --------------------------------------------------------------

@pytest.mark.parametrize("args, says", [
    (["--iovdd", "4"], "iovdd 4 V is outside"),
    (["--iovdd", "1.8", "--corner", "slowest"], "unknown corner 'slowest'"),
    (["--iovdd", "1.8", "--kit", "nokit"], "unknown kit 'nokit'"),
    (["--iovdd", "1.8", "--pad", "sg13g2_IOPadNone"], "unknown pad"),
    (["--iovdd", "1.8", "--netlist", "/nonexistent.spi"], "No such file"),
])
def test_bad_input_is_one_line_and_exit_2(args, says, tmp_path, capsys):
    assert cli.main(["liberty", *args, "-o", str(tmp_path)]) == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and says in err[0], err
    assert not list(tmp_path.iterdir())


def test_the_names_make_liberty_builds(capsys):
    assert cli.main(["liberty", "--iovdd", "2.5", "--name-only"]) == 0
    assert capsys.readouterr().out.split() == [
        "sg13g2_io_typ_1p2V_2p5V_25C.lib", "sg13g2_io_slow_1p08V_2p25V_125C.lib",
        "sg13g2_io_fast_1p32V_2p75V_m40C.lib"]


def test_make_liberty_runs_the_three_corners_in_one_process(tmp_path):
    """One library a corner, under the names above, all three from one tampad
    process, so the corners' decks share one pool of workers (README, the
    benchmark); asked for the corners' files by name, make runs that same
    process once.  Its workers: those of three processes' shares under make
    -j3 (at most every core), or an explicit TAMPAD_JOBS."""
    import os
    names = ["sg13g2_io_typ_1p2V_2p5V_25C.lib", "sg13g2_io_slow_1p08V_2p25V_125C.lib",
             "sg13g2_io_fast_1p32V_2p75V_m40C.lib"]
    env = {k: v for k, v in os.environ.items() if k != "TAMPAD_JOBS"}
    n = len(os.sched_getaffinity(0))
    for goals, jobs in ((["liberty"], min(n, 3 * max(1, n // 3))),
                        (["liberty", *(str(tmp_path / f) for f in names),
                          "TAMPAD_JOBS=5"], 5)):
        r = subprocess.run(["make", "-n", "-j3", *goals, "IOVDD=2.5", f"OUT={tmp_path}"],
                           cwd=ROOT, env=env, capture_output=True, text=True)
        assert r.returncode == 0, r.stderr
        runs = [ln for ln in r.stdout.splitlines()
                if " liberty " in ln and "--corner" in ln]
        assert len(runs) == 1, runs
        assert re.findall(r"--corner (\w+)", runs[0]) == ["typ", "min", "max"]
        assert re.findall(r"TAMPAD_JOBS=(\d+) \S*tampad liberty", runs[0]) == [str(jobs)]


# --- the InOut pad's largest load (issue 47) -----------------------------------------------

INOUT_LOAD_GAP = "liberty sg13g2_IOPadInOut30mA pad max_capacitance"


def inout_load_shortfall(records: dict) -> float:
    """pF: spec.LIB_PROVED_LOAD less the largest set_load the InOut pad's pad
    takes unflagged (liberty.pin_max_load), the least over the corners.  Its
    pad is its receiver's input too, so its max_transition is the lesser of
    its own slowest edge and the receiver's last input transition (3.5 ns,
    the kit's): the load at which the pad's edge reaches that is its limit."""
    least = min(liberty.pin_max_load(left_out.written(rec).cell("sg13g2_IOPadInOut30mA"),
                                     "pad") for rec in records.values())
    return (spec.LIB_PROVED_LOAD - least) * 1e12


@pytest.mark.parametrize("order", [("typ", "min", "max"), ("max", "min", "typ")])
def test_the_shortfall_takes_the_least_load_of_the_corners(order):
    """Unequal loads in both orders: the least is the one taken."""
    loads = dict(zip(order, (10e-12, 5e-12, 20e-12)))

    import unittest.mock as mock
    with mock.patch.object(left_out, "written", lambda r: r), \
            mock.patch.object(liberty, "pin_max_load", lambda cell, pin: loads[cell]):
        class R:
            def __init__(self, c):
                self.corner = c

            def cell(self, name):
                return self.corner
        got = inout_load_shortfall({c: R(c) for c in order})
    assert got == pytest.approx(spec.LIB_PROVED_LOAD * 1e12 - 5.0, rel=1e-12)


def test_the_inout_pads_largest_load_stands_on_known_gaps(reduced):
    """The row holds the shortfall at 1.8 V exactly; once the pad takes
    LIB_PROVED_LOAD in every corner the row must go."""
    got = inout_load_shortfall({c: rec for c, (rec, _) in reduced.items()})
    row = gaps.load().get(INOUT_LOAD_GAP)
    if got <= 0:
        assert row is None, f"{INOUT_LOAD_GAP}: the pad takes {spec.LIB_PROVED_LOAD:g} F " \
                            "in every corner now: remove the row"
        return
    assert row is not None, f"{INOUT_LOAD_GAP}: {got:.2f} pF short, and no row says so"
    assert gaps.hold(row, got) is None, gaps.hold(row, got)
