"""The rows of reports/liberty.md and reports/paths.md, read back (issue 49).

Each table is rendered by the functions the writers call
(tampad.verify.liberty_report for tests/test_liberty.py, paths.report and
paths.fault_row for tests/test_paths.py) from records made up here, whose
values all differ from one another, then read back with tests/report_numbers.py
as a reader takes it: every number of every row against the value it came
from, in its unit (the paths' ns columns print bare numbers in ns), and every
text cell against its source.  Each choice a section makes (the worst row of
a table, the worst path, the dearest run) is tried on unequal inputs in both
orders: the one it should pick comes first, then last.  No ngspice, no
OpenSTA: cheap."""
from __future__ import annotations

import re

import numpy as np
import pytest

from tampad.models.timing import TABLES, Arc
from tampad.spec import PATH_REL
from tampad.verify import liberty_report, path_bench, path_design, paths
from tampad.verify.kit_reference import Row
from tampad.verify.liberty_check import CapRow, OffgridRow

from report_numbers import quantities, quantity, table

ARC_A = "sg13g2_IOPadOut4mA c2p->pad"
ARC_B = "sg13g2_IOPadInOut30mA pad->p2c"
KIND = {"typ": "typ", "min": "slow", "max": "fast"}     # as reports/paths.md names them


def _render(head, lines) -> str:
    return "\n".join([*head, *lines])


def _off(corner, arc, table_, tin, load, bench, error) -> OffgridRow:
    return OffgridRow(corner, arc, tin, load, table_, bench + error, bench, "rise")


# --- reports/liberty.md: against the kit ---------------------------------------------------

# (corner, arc, table, errors (ours / kit - 1), the median and worst |error| of
# those errors worked out by hand, the table the arc is left out for or None)
KIT = [
    ("typ", ARC_A, "cell_rise", [[0.0123, -0.0871, 0.0456]], 0.0456, 0.0871, None),
    ("min", ARC_A, "fall_transition", [[-0.0312], [0.0219], [0.1548]], 0.0312, 0.1548,
     None),
    ("max", ARC_B, "cell_rise", [[1.3447, -0.0734], [0.6167, 20.2066], [-0.9013, 0.0052]],
     (0.6167 + 0.9013) / 2, 20.2066, "cell_rise"),
    ("typ", ARC_B, "rise_transition", [[-0.0494, 0.0988, -0.0277]], 0.0494, 0.0988,
     "cell_rise"),
]


def _kit_row(case) -> Row:
    corner, arc, name, errors, *_ = case
    e = np.array(errors)
    return Row(corner, arc, name, np.linspace(1e-11, 2e-9, e.shape[0]),
               np.linspace(1e-13, 3e-11, e.shape[1]), e)


def test_the_kit_rows_read_back():
    text = _render(liberty_report.KIT_HEAD,
                   [liberty_report.kit_row(_kit_row(c), c[-1]) for c in KIT])
    got = table(text, "corner", "arc", "table", "median", "worst", "written")
    assert len(got) == len(KIT)
    for row, (corner, arc, name, _, median, worst, miss) in zip(got, KIT):
        assert (row["corner"], row["arc"], row["table"]) == (corner, arc, name)
        assert quantity(row["median"]).holds(median, "%"), (row, median)
        assert quantity(row["worst"]).holds(worst, "%"), (row, worst)
        assert row["written"] == ("no" if miss else "yes")


@pytest.mark.parametrize("order", [1, -1])
def test_the_kit_worst_is_the_largest_error_either_sign_in_either_order(order):
    """The worst column: the largest |ours / kit - 1|, here a negative one,
    first and then last."""
    errors = [-0.2187, 0.0421, 0.1309, -0.0066][::order]
    row = Row("typ", ARC_A, "cell_fall", np.array([1e-10, 2e-10, 3e-10, 4e-10])[::order],
              np.array([5e-13]), np.array(errors).reshape(-1, 1))
    got = table(_render(liberty_report.KIT_HEAD, [liberty_report.kit_row(row, None)]),
                "corner")[0]
    assert quantity(got["worst"]).holds(0.2187, "%"), got


# --- reports/liberty.md: OpenSTA off the grid --------------------------------------------

# Per (corner, arc): per table, three points (tin s, load F, bench s, error s);
# the first listed is the worst by |error| / max(5 %, 2 ps), though not the
# largest |error| in s (a short bench's 2 ps floor), and sits in the middle of
# the list so that neither the first nor the last row wins by place.
def _offgrid_case(corner, arc, k):
    """Rows of one arc, k making every value its own; -> (rows, {table: worst})."""
    rows, worst = [], {}
    for n, name in enumerate(TABLES):
        s = 1 + 0.013 * n + 0.0017 * k
        near = _off(corner, arc, name, 0.0731e-9 * s, 1.93e-12 * s, 31.7e-12 * s,
                    (-1) ** n * 1.83e-12 * s)                     # 0.92 of its 2 ps
        far = [_off(corner, arc, name, 1.756e-9 * s, 28.4e-12 * s, 1.41e-9 * s,
                    -(-1) ** n * 0.0301e-9 * s),                  # 0.43 of 70.5 ps
               _off(corner, arc, name, 0.412e-9 * s, 4.47e-12 * s, 0.873e-9 * s,
                    (-1) ** n * 0.0267e-9 * s)]                   # 0.61 of 43.7 ps
        rows += [far[0], near, far[1]]
        worst[name] = near
    return rows, worst


def test_the_offgrid_rows_read_back():
    cases = [_offgrid_case("typ", ARC_A, 1), _offgrid_case("max", ARC_A, 2),
             _offgrid_case("min", ARC_B, 3)]
    lines = [ln for rows, _ in cases for ln in liberty_report.offgrid_rows(rows)]
    got = table(_render(liberty_report.OFFGRID_HEAD, lines), "corner", "arc", "table",
                "worst", "at (slew ns, load pF)")
    want = [w[name] for _, w in cases for name in TABLES]
    assert len(got) == len(want)
    for row, w in zip(got, want):
        assert (row["corner"], row["arc"], row["table"]) == (w.corner, w.arc, w.table)
        rel, ps = quantities(row["worst"])
        assert rel.holds(w.error / w.bench, "%"), (row, w)
        assert ps.holds(w.error, "s") and ps.text.endswith("ps"), (row, w)
        tin, load = quantities(row["at (slew ns, load pF)"])
        assert tin.holds(w.tin * 1e9) and load.holds(w.load * 1e12), (row, w)


@pytest.mark.parametrize("first", [True, False])
def test_the_offgrid_worst_is_the_nearest_its_limit_in_either_order(first):
    """A long delay 40 ps off (0.8 of its 50 ps limit) and a short one 3 ps
    under (1.5 of its 2 ps): the short one is the worst, first or last; a
    choice by |error| in s, by the signed error or the least takes the long."""
    near = _off("typ", ARC_A, "cell_rise", 0.0617e-9, 1.37e-12, 19.8e-12, -3.02e-12)
    far = _off("typ", ARC_A, "cell_rise", 1.88e-9, 26.9e-12, 1.004e-9, 40.3e-12)
    rows = [near, far] if first else [far, near]
    assert liberty_report.offgrid_worst(rows, "cell_rise") is near
    others = [_off("typ", ARC_A, n, 0.11e-9 * k, 1.1e-12 * k, 0.97e-9 * k, 1.3e-12 * k)
              for k, n in enumerate(TABLES[1:], 2)]
    got = table(_render(liberty_report.OFFGRID_HEAD,
                        liberty_report.offgrid_rows(rows + others)), "corner")[0]
    rel, ps = quantities(got["worst"])
    assert rel.holds(-3.02 / 19.8, "%") and ps.holds(-3.02e-12, "s"), got
    assert quantities(got["at (slew ns, load pF)"])[0].holds(0.0617), got


# --- reports/liberty.md: pin capacitances ----------------------------------------------------

CAPS = [("1.8 V typ", CapRow("typ", "sg13g2_IOPadOut4mA", "c2p", 38.89e-15, 38.17e-15)),
        ("1.8 V min", CapRow("min", "sg13g2_IOPadInOut30mA", "c2p_en", 25.83e-15,
                             26.26e-15)),
        ("1.8 V max", CapRow("max", "sg13g2_IOPadInOut30mA", "pad", 242.1e-15, 241.4e-15)),
        ("kit typ", CapRow("typ", "sg13g2_IOPadIn", "pad", 111.6e-15, 109.7e-15)),
        ("kit max", CapRow("max", "sg13g2_IOPadOut16mA", "c2p", 41.57e-15, 44.12e-15))]


def test_the_cap_rows_read_back():
    text = _render(liberty_report.CAPS_HEAD,
                   [liberty_report.cap_row(where, r) for where, r in CAPS])
    got = table(text, "conditions", "pin", "written", "AC", "error")
    assert len(got) == len(CAPS)
    for row, (where, r) in zip(got, CAPS):
        assert (row["conditions"], row["pin"]) == (where, f"{r.cell} {r.pin}")
        written, ac = quantity(row["written"]), quantity(row["AC"])
        assert written.holds(r.written, "F") and written.text.endswith("fF"), (row, r)
        assert ac.holds(r.ac, "F") and ac.text.endswith("fF"), (row, r)
        assert quantity(row["error"]).holds(r.written / r.ac - 1, "%"), (row, r)


# --- reports/liberty.md: planted faults ---------------------------------------------------

def _fault_rows(arc, k):
    """One arc's rows: per table a point moved far in s on a long delay and
    one moved far relative on a short one (each its own values, k apart);
    -> (rows, {table: worst relative error by |s|}, {table: by relative})."""
    rows, by_s, by_rel = [], {}, {}
    for n, name in enumerate(TABLES):
        s = 1 + 0.021 * n + 0.0031 * k
        big_s = _off("typ", arc, name, 0.52e-9 * s, 3.3e-12 * s, 2.13e-9 * s,
                     (-1) ** n * 0.187e-9 * s)          # 8.78 %, 187 ps
        big_rel = _off("typ", arc, name, 0.067e-9 * s, 1.6e-12 * s, 0.211e-9 * s,
                       -(-1) ** n * 0.0643e-9 * s)      # 30.5 %, 64 ps
        small = _off("typ", arc, name, 1.2e-9 * s, 12.4e-12 * s, 0.903e-9 * s,
                     0.0121e-9 * s)
        rows += [small, big_s, big_rel] if k % 2 else [big_rel, small, big_s]
        by_s[name] = big_s.error / big_s.bench
        by_rel[name] = big_rel.error / big_rel.bench
    return rows, by_s, by_rel


def _worst_cells(cell: str) -> dict[str, object]:
    out = {}
    for part in cell.split("; "):
        name, _, rest = part.partition(" ")
        out[name] = quantity(rest)
    return out


def test_the_liberty_fault_rows_read_back():
    cases = [("liberty_rise_fall_exchanged.patch", ARC_A, {"cell_rise", "cell_fall"},
              False, *_fault_rows(ARC_A, 1)),
             ("liberty_table_in_ps.patch", ARC_B, {"fall_transition"}, False,
              *_fault_rows(ARC_B, 2)),
             ("final pulldown 2x long (--netlist)", ARC_A,
              {"fall_transition", "cell_fall"}, True, *_fault_rows(ARC_A, 3))]
    lines = [liberty_report.fault_row(f, arc, caught, rows, relative=rel)
             for f, arc, caught, rel, rows, _, _ in cases]
    got = table(_render(liberty_report.FAULTS_HEAD, lines), "fault", "arc", "caught on",
                "worst per table")
    assert len(got) == len(cases)
    for row, (fault, arc, caught, rel, _, by_s, by_rel) in zip(got, cases):
        assert (row["fault"], row["arc"]) == (fault, arc)
        assert row["caught on"] == ", ".join(sorted(caught))
        worst = _worst_cells(row["worst per table"])
        assert list(worst) == list(TABLES), row
        for name, q in worst.items():
            assert q.holds((by_rel if rel else by_s)[name], "%"), (row, name)


@pytest.mark.parametrize("first", [True, False])
def test_the_liberty_fault_worst_in_either_order(first):
    """187 ps on a 2.13 ns delay (+8.8 %) and 64 ps under a 211 ps one
    (-30.5 %): by |error| in s the first, by the relative error the second,
    each first or last; the least, or the signed greatest, picks otherwise."""
    big_s = _off("typ", ARC_A, "cell_rise", 0.52e-9, 3.3e-12, 2.13e-9, 0.187e-9)
    big_rel = _off("typ", ARC_A, "cell_rise", 0.067e-9, 1.6e-12, 0.211e-9, -0.0643e-9)
    mine = [big_s, big_rel] if first else [big_rel, big_s]
    assert liberty_report.fault_worst(mine, "cell_rise") is big_s
    assert liberty_report.fault_worst(mine, "cell_rise", relative=True) is big_rel
    others = [_off("typ", ARC_A, n, 0.13e-9 * k, 1.7e-12 * k, 0.89e-9 * k, 2.3e-12 * k)
              for k, n in enumerate(TABLES[1:], 2)]
    for rel, want in ((False, 0.187 / 2.13), (True, -0.0643 / 0.211)):
        row = table(_render(liberty_report.FAULTS_HEAD, [liberty_report.fault_row(
            "f", ARC_A, ["cell_rise"], mine + others, relative=rel)]), "fault")[0]
        assert _worst_cells(row["worst per table"])["cell_rise"].holds(want, "%"), row


# --- reports/paths.md: each path, corner and edge ---------------------------------------------

# (path, corner, edge, OpenSTA s, its error against the run, flop OpenSTA s,
# flop run s); the run is OpenSTA / (1 + error)
PATHS = [("Out4mA", "typ", "rise", 6.0613e-9, -0.0231, 0.3041e-9, 0.2583e-9),
         ("Out4mA", "typ", "fall", 4.1936e-9, 0.0617, 0.2817e-9, 0.2441e-9),
         ("Out16mA", "min", "rise", 6.3917e-9, -0.1243, 0.4482e-9, 0.3807e-9),
         ("Out16mA", "min", "fall", 4.0348e-9, 0.0118, 0.4263e-9, 0.3629e-9),
         ("InOut30mA", "max", "rise", 2.5609e-9, 0.1077, 0.1994e-9, 0.1752e-9),
         ("InOut30mA", "max", "fall", 1.7415e-9, -0.0055, 0.1906e-9, 0.1671e-9)]
# (path, corner) -> the run's CPU s (both edges' run)
CPU = {("Out4mA", "typ"): 2.61, ("Out16mA", "min"): 3.47, ("InOut30mA", "max"): 1.93}


def _path_row(p, c, e, sta, err, sf, rf) -> paths.PathRow:
    return paths.PathRow(p, c, e, sta, sta / (1 + err), sf, rf)


def _delays(rows, cpu) -> list[path_bench.Delay]:
    return [path_bench.Delay(r.path, r.corner, r.edge, r.spice, r.spice_flop,
                             cpu[(r.path, r.corner)]) for r in rows]


def _design() -> path_design.Design:
    return path_design.Design((), (
        path_design.WaitingPath("sg13g2_IOPadIn", Arc("sg13g2_IOPadIn", "pad", "p2c"),
                                "sg13g2_IOPadIn pad->p2c: left out, its reason."),
        path_design.WaitingPath("sg13g2_IOPadInOut30mA",
                                Arc("sg13g2_IOPadInOut30mA", "pad", "p2c"),
                                "sg13g2_IOPadInOut30mA pad->p2c: another reason.")))


WORST = re.compile(r"^Worst \|error\| (\S+ %) \((\S+) (rise|fall), (\w+); limit (\S+ %)\)\.$")
RUNS = re.compile(r"^The path runs: (\d+) \(a path and corner each, both edges\), "
                  r"(\S+ s) of ngspice CPU, (\S+ s) the dearest\.$")


def _summary(lines: list[str]):
    (w,) = [m for ln in lines if (m := WORST.match(ln))]
    (r,) = [m for ln in lines if (m := RUNS.match(ln))]
    return w, r


def test_the_paths_report_reads_back():
    rows = [_path_row(*p) for p in PATHS]
    lines = paths.report(rows, _delays(rows, CPU), _design())
    got = table("\n".join(lines), "path", "corner", "edge", "OpenSTA ns", "ngspice ns",
                "error", "flop: OpenSTA / ngspice ns")
    assert len(got) == len(PATHS)
    for row, (p, c, e, sta, err, sf, rf) in zip(got, PATHS):
        assert (row["path"], row["corner"], row["edge"]) == (p, KIND[c], e)
        assert quantity(row["OpenSTA ns"]).holds(sta * 1e9), row
        assert quantity(row["ngspice ns"]).holds(sta / (1 + err) * 1e9), row
        assert quantity(row["error"]).holds(err, "%"), row
        assert row["error"].endswith(" OUT") == (abs(err) > PATH_REL), row
        flop_sta, flop_run = quantities(row["flop: OpenSTA / ngspice ns"])
        assert flop_sta.holds(sf * 1e9) and flop_run.holds(rf * 1e9), row
    w, r = _summary(lines)
    # the worst: Out16mA rise in slow, 12.43 % under the run
    assert quantity(w.group(1)).holds(0.1243, "%"), w.group(0)
    assert w.group(2, 3, 4) == ("Out16mA", "rise", "slow")
    assert quantity(w.group(5)).holds(PATH_REL, "%")
    assert quantity(r.group(1)).holds(len(CPU))
    assert quantity(r.group(2)).holds(2.61 + 3.47 + 1.93, "s"), r.group(0)
    assert quantity(r.group(3)).holds(3.47, "s"), r.group(0)
    waiting = [ln for ln in lines if ln.startswith("Not timed: ")]
    assert waiting == [f"Not timed: the input path of {w.pad} (pad -> p2c -> a core "
                       f"flop) waits for its pad -> p2c arc. {w.why}"
                       for w in _design().waiting]


@pytest.mark.parametrize("first", [True, False])
def test_the_paths_worst_is_the_largest_error_either_sign_in_either_order(first):
    """-7.31 % beside +4.87 % and +0.62 %: the worst is the -7.31 % row, first
    or last; the least |error|, or the greatest signed, picks another."""
    worst = _path_row("Out30mA", "max", "fall", 2.6302e-9, -0.0731, 0.199e-9, 0.176e-9)
    rest = [_path_row("Out4mA", "typ", "rise", 6.0611e-9, 0.0487, 0.304e-9, 0.258e-9),
            _path_row("Out16mA", "min", "rise", 3.8029e-9, 0.0062, 0.448e-9, 0.381e-9)]
    rows = [worst, *rest] if first else [*rest, worst]
    cpu = {(r.path, r.corner): 1.0 + n for n, r in enumerate(rows)}
    w, _ = _summary(paths.report(rows, _delays(rows, cpu), _design()))
    assert quantity(w.group(1)).holds(0.0731, "%"), w.group(0)
    assert w.group(2, 3, 4) == ("Out30mA", "fall", "fast"), w.group(0)


@pytest.mark.parametrize("first", [True, False])
def test_the_paths_dearest_run_in_either_order(first):
    """Runs of 7.25 s, 2.5 s and 0.75 s of CPU: the dearest is 7.25 s, first
    or last; the least would print 0.75 s."""
    rows = [_path_row(*p) for p in PATHS]
    cpus = [7.25, 2.5, 0.75] if first else [0.75, 2.5, 7.25]
    cpu = dict(zip(CPU, cpus))
    _, r = _summary(paths.report(rows, _delays(rows, cpu), _design()))
    assert quantity(r.group(3)).holds(7.25, "s"), r.group(0)
    assert quantity(r.group(2)).holds(10.5, "s"), r.group(0)


# --- reports/paths.md: planted faults ---------------------------------------------------------

FAILED = re.compile(r"(\w+) (rise|fall) \((\w+)\)")


def _fault_cells(line: str) -> dict[str, str]:
    return table(_render(paths.FAULT_HEAD, [line]), "fault", "rows that fail", "worst")[0]


def test_the_paths_fault_rows_read_back():
    rows = [_path_row(*p) for p in PATHS]
    row = _fault_cells(paths.fault_row("slow and fast pad libraries exchanged", rows))
    assert row["fault"] == "slow and fast pad libraries exchanged"
    # the rows past 10 %: Out16mA rise (slow, -12.43 %), InOut30mA rise (fast,
    # +10.77 %), in the order of (path, corner, edge)
    assert FAILED.findall(row["rows that fail"]) == [("InOut30mA", "rise", "fast"),
                                                      ("Out16mA", "rise", "slow")]
    assert row["rows that fail"] == "InOut30mA rise (fast), Out16mA rise (slow)"
    worst = re.fullmatch(r"(\S+ %) \((\w+) (rise|fall), (\w+)\)", row["worst"])
    assert worst, row
    assert quantity(worst.group(1)).holds(-0.1243, "%"), row
    assert worst.group(2, 3, 4) == ("Out16mA", "rise", "slow")


@pytest.mark.parametrize("first", [True, False])
def test_the_paths_fault_worst_in_either_order(first):
    """+91.6 % beside -23.7 % and +0.41 %: the worst is +91.6 %, first or last;
    the least |error| or the greatest negative picks another."""
    worst = _path_row("Out16mA", "max", "rise", 2.4408e-9, 0.916, 0.211e-9, 0.182e-9)
    rest = [_path_row("Out30mA", "typ", "fall", 4.0088e-9, -0.237, 0.302e-9, 0.263e-9),
            _path_row("Out4mA", "min", "fall", 9.8427e-9, 0.0041, 0.451e-9, 0.384e-9)]
    rows = [worst, *rest] if first else [*rest, worst]
    row = _fault_cells(paths.fault_row("f", rows))
    m = re.fullmatch(r"(\S+ %) \((\w+) (rise|fall), (\w+)\)", row["worst"])
    assert m and quantity(m.group(1)).holds(0.916, "%"), row
    assert m.group(2, 3, 4) == ("Out16mA", "rise", "fast"), row
    assert row["rows that fail"] == "Out16mA rise (fast), Out30mA fall (typ)"
