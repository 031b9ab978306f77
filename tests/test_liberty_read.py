"""The strict Liberty reader and the comparison of our tables with the kit's.

The kit's Liberty is read in place (tampad.kits.kit.io_liberty); the tables the
comparison tests feed in are made at run time from the kit's own values,
scaled, and never written into the repository.  No simulator runs here.
"""
from __future__ import annotations

import re
from decimal import Decimal

import numpy as np
import pytest

from tampad import spec
from tampad.kits import kit
from tampad.models.timing import TABLES, Arc, ArcTable, CellTiming, LibraryRecord
from tampad.verify import kit_reference, liberty_read
from tampad.verify.kit_reference import ComparisonError
from tampad.verify.liberty_read import LibertyError

from conftest import CASES


def approx(expected, rel=1e-6, abs=0.0):
    """pytest.approx with no absolute floor: its default of 1e-12 would pass any
    two values in F, and any two in s within a ps."""
    return pytest.approx(expected, rel=rel, abs=abs)


SMALL = CASES / "liberty" / "small.lib"
TYP = spec.LIBERTIES["typ"][0]


def line_of(text: str, snippet: str) -> int:
    """The line a snippet of the text starts on (so a test names no line by hand)."""
    assert text.count(snippet) == 1, snippet
    return text[:text.index(snippet)].count("\n") + 1


# --- the reader on a library written for the tests ---------------------------------------

def test_small_library_in_si_units():
    lib = liberty_read.read(SMALL)
    assert (lib.name, lib.time_unit, lib.cap_unit) == ("small", 1e-12, 1e-15)
    assert lib.voltage_map == {"vdd": 1.5}
    assert lib.nom_temperature == 40.0
    assert lib.default_max_transition == approx(900e-12)
    a, y = lib.cell("buf").pins["a"], lib.cell("buf").pins["y"]
    assert a.direction == "input" and not a.is_pad and a.timings == []
    assert a.capacitance == approx(2.5e-15)
    assert (a.rise_capacitance, a.fall_capacitance) == approx((2.4e-15, 2.6e-15))
    assert a.rise_capacitance_range == approx((2.0e-15, 2.8e-15))
    assert a.fall_capacitance_range is None
    assert a.max_transition == approx(800e-12)
    assert (y.direction, y.is_pad, y.function, y.three_state) == ("output", True, "a", None)
    assert y.max_capacitance == approx(60e-15)
    t = lib.cell("buf").arc("a", "y")
    assert (t.timing_sense, t.timing_type) == ("positive_unate", "combinational")
    assert set(t.tables) == set(TABLES)


def test_a_table_without_its_own_axes_takes_the_templates():
    t = liberty_read.read(SMALL).cell("buf").arc("a", "y")
    rise = t.tables["cell_rise"]
    assert not rise.own_index and rise.template == "t3x2"
    assert rise.index_1 == approx([10e-12, 20e-12, 40e-12])
    assert rise.index_2 == approx([5e-15, 50e-15])
    assert rise.values == approx(np.array([[100, 200], [110, 210], [130, 230]])
                                        * 1e-12)
    fall = t.tables["cell_fall"]
    assert fall.own_index
    assert fall.index_1 == approx([1e-12, 2e-12])
    assert fall.index_2 == approx([7e-15, 70e-15, 700e-15])
    assert fall.values.shape == (2, 3) and fall.values[1, 2] == approx(291e-12)


def test_the_syntax_tree_keeps_what_is_not_interpreted():
    g = liberty_read.parse(SMALL.read_text(), "small.lib")
    assert (g.kind, g.args) == ("library", ["small"])
    assert g.simple("delay_model") == "table_lookup"
    assert g.complex("capacitive_load_unit") == ("1", "ff")
    cell = g.sub("cell")[0]
    assert cell.simple("area") == "1" and cell.where == f"small.lib:{cell.line}"


# --- the reader refuses what it cannot read, naming the file and line ---------------------

def _mutated(tmp_path, old: str, new: str) -> tuple:
    text = SMALL.read_text()
    line = line_of(text, old)
    p = tmp_path / "bad.lib"
    p.write_text(text.replace(old, new))
    return p, line


# (what, the text replaced, its replacement, the message expected after 'bad.lib:LINE: ')
BAD = [
    ("missing semicolon", "    area : 1;\n", "    area : 1\n",
     r"attribute 'area : 1' has no ';' after its value \(found 'pin' on line \d+\)"),
    ("missing semicolon of a complex attribute", "  capacitive_load_unit (1, ff);",
     "  capacitive_load_unit (1, ff)", r"followed by neither ';' nor '\{'"),
    ("unknown time unit", 'time_unit : "1ps";', 'time_unit : "1fortnight";',
     r"time_unit '1fortnight' is not a unit tampad knows"),
    ("unknown capacitance unit", "capacitive_load_unit (1, ff);",
     "capacitive_load_unit (1, kf);", r"capacitive_load_unit 'kf' is not a unit"),
    ("unclosed comment", "        /* from the template: both axes */",
     "        /* from the template: both axes",
     r"comment '/\*' is not closed before another opens on line \d+"),
    ("unclosed last comment", "/* its own axes, as the kit's p2c tables have */",
     "/* its own axes, as the kit's p2c tables have", r"comment '/\*' is never closed"),
    ("unclosed string", 'related_pin : "a";', 'related_pin : "a;',
     r"a quoted string is not closed on its line"),
    ("stray backslash", "    area : 1;", "    area : \\ 1;",
     r"a backslash that does not end its line"),
    ("a values row too short", '"33, 303");', '"33");',
     r"values row 3 has 1 entries; index_2 has 2 points"),
    ("a values row missing", 'values ("30, 300", "31, 301", "33, 303");',
     'values ("30, 300", "31, 301");', r"values has 2 rows; index_1 has 3 points"),
    ("a value not a number", '"20, 200, 2000"', '"20, 200, 2e3x"',
     r"values row 1, entry 3: '2e3x' is not a number"),
    ("an axis that does not increase", 'index_2 ("7, 70, 700");\n          values ("90',
     'index_2 ("7, 700, 70");\n          values ("90', r"index_2 does not increase"),
    ("a condition the reader does not read", 'related_pin : "a";',
     'related_pin : "a"; when : "b";', r"attribute 'when' in a timing group is not read"),
    ("a table the reader does not read", "        /* from the template: both axes */",
     "        rise_constraint (t3x2) { values (\"1, 2\", \"1, 2\", \"1, 2\"); }",
     r"group 'rise_constraint' in a timing group is not read"),
    ("an undefined template", "cell_rise (t3x2)", "cell_rise (t9x9)",
     r"lu_table_template 't9x9' is not defined"),
]


@pytest.mark.parametrize("what,old,new,message", BAD, ids=[b[0] for b in BAD])
def test_bad_text_fails_naming_its_line(tmp_path, what, old, new, message):
    p, line = _mutated(tmp_path, old, new)
    with pytest.raises(LibertyError) as e:
        liberty_read.read(p)
    text = str(e.value)
    assert "\n" not in text
    assert re.match(rf"{re.escape(str(p))}:{line}: .*{message}", text), text


def test_an_unbalanced_brace_fails_naming_the_group_it_leaves_open(tmp_path):
    text = SMALL.read_text()
    p = tmp_path / "open.lib"
    p.write_text(text.rstrip().removesuffix("}"))
    with pytest.raises(LibertyError, match=rf"open.lib:{line_of(text, 'library (small)')}:"
                       r" group 'library \(small\)' is never closed by '\}'"):
        liberty_read.read(p)
    p.write_text(text + "}\n")
    last = text.count("\n") + 1
    with pytest.raises(LibertyError, match=rf"open.lib:{last}: '}}' on line {last} "
                       "closes no group"):
        liberty_read.read(p)


def test_templates_in_another_order_are_refused(tmp_path):
    p, _ = _mutated(tmp_path, "variable_1 : input_net_transition;\n"
                    "    variable_2 : total_output_net_capacitance;",
                    "variable_1 : total_output_net_capacitance;\n"
                    "    variable_2 : input_net_transition;")
    line = line_of(p.read_text(), "lu_table_template (t3x2)")
    with pytest.raises(LibertyError, match=rf"bad.lib:{line}: lu_table_template \(t3x2\): "
                       "variables total_output_net_capacitance x input_net_transition"):
        liberty_read.read(p)


def test_a_library_without_units_is_refused(tmp_path):
    p, _ = _mutated(tmp_path, '  time_unit : "1ps";\n', "")
    with pytest.raises(LibertyError, match="no 'time_unit : ...'"):
        liberty_read.read(p)
    p, _ = _mutated(tmp_path, "  capacitive_load_unit (1, ff);\n", "")
    with pytest.raises(LibertyError, match="no 'capacitive_load_unit"):
        liberty_read.read(p)


def test_a_missing_file_fails_in_one_line(tmp_path):
    with pytest.raises(LibertyError, match=r"nothing.lib: No such file"):
        liberty_read.read(tmp_path / "nothing.lib")


def test_an_arc_that_is_not_there_fails_clearly():
    cell = liberty_read.read(SMALL).cell("buf")
    with pytest.raises(LibertyError, match="pin y has no combinational timing group"):
        cell.arc("b", "y")
    with pytest.raises(LibertyError, match="cell buf has no pin 'z'"):
        cell.arc("a", "z")
    with pytest.raises(LibertyError, match="has no cell 'nand'"):
        liberty_read.read(SMALL).cell("nand")


# --- the kit's own Liberty, read in place -------------------------------------------------

@pytest.fixture(scope="module")
def typ():
    return liberty_read.read(kit.io_liberty(TYP))


def test_kit_typ_out16ma_arc(typ):
    assert (typ.time_unit, typ.cap_unit) == (1e-9, 1e-12)
    t = typ.cell("sg13g2_IOPadOut16mA").arc("c2p", "pad")
    assert t.timing_sense == "positive_unate"
    raw = liberty_read.parse(kit.io_liberty(TYP).read_text(), TYP)
    cell = next(c for c in raw.sub("cell") if c.args == ["sg13g2_IOPadOut16mA"])
    raw_timing = next(p for p in cell.sub("pin") if p.args == ["pad"]).sub("timing")[0]
    for name in TABLES:
        tab = t.tables[name]
        assert tab.values.shape == (7, 6) and tab.own_index
        assert tab.index_1 == approx(spec.LIB_C2P_TRANSITIONS, rel=1e-12)
        assert tab.index_2 == approx(spec.LIB_PAD_LOADS["sg13g2_IOPadOut16mA"],
                                            rel=1e-12)
        # the file's numbers are ns: the reader's are those times 1e-9 s
        first = raw_timing.sub(name)[0].complex("values")[0].split(",")[0]
        assert tab.values[0, 0] == approx(float(first) * 1e-9, rel=1e-12)
        assert 1e-11 < tab.values.min() and tab.values.max() < 1e-8


def test_kit_input_pad_arc_has_its_own_axes(typ):
    """pad -> p2c names the 7x6 template of the c2p arcs, but gives its own
    transitions and loads."""
    t = typ.cell("sg13g2_IOPadIn").arc("pad", "p2c")
    for name in TABLES:
        tab = t.tables[name]
        assert tab.own_index and tab.template == "delay_template_7x6_16"
        assert tab.index_1 == approx(spec.LIB_PAD_TRANSITIONS, rel=1e-12)
        assert tab.index_2 == approx(spec.LIB_P2C_LOADS, rel=1e-12)
    pad = typ.cell("sg13g2_IOPadIn").pins["pad"]
    assert pad.is_pad and pad.direction == "input" and pad.capacitance > 0


def test_kit_analog_pad_takes_its_templates_axes(typ):
    tab = typ.cell("sg13g2_IOPadAnalog").arc("pad", "pad").tables["cell_rise"]
    assert not tab.own_index and tab.values.shape == (2, 2)


@pytest.mark.parametrize("corner", list(spec.LIBERTIES))
def test_every_corner_holds_the_five_pads_arcs(corner):
    lib = kit_reference.kit_library(corner)
    for pad in kit.CHARACTERISED:
        p = kit.pad(pad)
        arcs = (([("c2p", "pad")] if p.drive else [])
                + ([("pad", "p2c")] if p.receive else []))
        for rel, pin in arcs:
            for name in TABLES:
                assert lib.cell(pad).arc(rel, pin).tables[name].values.shape == (7, 6)
    pad = lib.cell("sg13g2_IOPadInOut30mA").pins["pad"]
    assert (pad.direction, pad.three_state) == ("inout", "c2p_en'")


# --- our tables against the kit's -------------------------------------------------------

def kit_arc(corner: str, cell: str, rel: str, pin: str, scale=1.0,
            rows=slice(None), cols=slice(None)) -> ArcTable:
    """An arc with the kit's own values times scale (a number, or per table a
    number or an array over the points), on a subset of the kit's grid."""
    t = kit_reference.kit_library(corner).cell(cell).arc(rel, pin)
    first = t.tables["cell_rise"]
    values = {}
    for name in TABLES:
        s = scale.get(name, 1.0) if isinstance(scale, dict) else scale
        values[name] = (t.tables[name].values * s)[rows][:, cols]
    return ArcTable(Arc(cell, rel, pin), first.index_1[rows], first.index_2[cols], values)


OUT16 = ("sg13g2_IOPadOut16mA", "c2p", "pad")


@pytest.mark.parametrize("scale,ok", [(1.2499, True), (1.2501, False),
                                      (0.7501, True), (0.7499, False)])
def test_median_limit_at_its_edges_on_either_side(scale, ok):
    """Issue 16: the median |ours vs kit| within 25 %, slower or faster."""
    rows = kit_reference.compare(kit_arc("typ", *OUT16, scale), "typ")
    assert [r.table for r in rows] == list(TABLES)
    for r in rows:
        assert r.errors.shape == (7, 6)
        assert r.median == approx(abs(scale - 1), rel=1e-6)
        assert r.ok == ok
    assert len(kit_reference.failures(rows)) == (0 if ok else 4)


@pytest.mark.parametrize("at_13,ok", [(20, True), (22, False)])
def test_the_median_not_the_worst_point_decides(at_13, ok):
    """20 of 42 points 30 % off and the rest 20 %: the median is 20 %, within;
    22 of them 30 % off: the median is 30 %, beyond.  (On the tables whose 42
    entries the kit measured every one: the 16 mA pad's delays at typ.)"""
    s = np.full(42, 1.2)
    s[:at_13] = 1.3
    s = s.reshape(7, 6)
    rows = [r for r in kit_reference.compare(kit_arc("typ", *OUT16, s), "typ")
            if r.count == 42]
    assert {r.table for r in rows} >= {"cell_rise", "cell_fall"}
    for r in rows:
        assert r.worst == approx(0.3, rel=1e-6)
        assert r.median == approx(0.2 if ok else 0.3, rel=1e-6)
        assert r.ok == ok


def test_one_table_failing_is_reported_alone():
    rows = kit_reference.compare(kit_arc("typ", *OUT16, {"cell_fall": 1.3,
                                                         "cell_rise": 1.2,
                                                         "rise_transition": 0.8,
                                                         "fall_transition": 1.0}), "typ")
    assert [r.table for r in rows if not r.ok] == ["cell_fall"]
    bad = kit_reference.failures(rows)
    assert bad == ["sg13g2_IOPadOut16mA c2p->pad cell_fall (typ): median |ours/kit - 1| "
                   "30.00 % > 25 % over 42 measured entries"]


def test_a_subset_of_the_kits_grid_is_compared_point_by_point():
    t = kit_arc("min", "sg13g2_IOPadIn", "pad", "p2c", 1.1, rows=slice(None, None, 3),
                cols=[0, 2, 5])
    rows = kit_reference.compare(t, "min")
    for r in rows:
        assert r.errors.shape == (3, 3)
        assert r.errors == approx(np.full((3, 3), 0.1), rel=1e-9)
        assert r.index_2 == approx(np.array(spec.LIB_P2C_LOADS)[[0, 2, 5]])


def test_a_point_off_the_kits_grid_fails_clearly():
    t = kit_arc("max", *OUT16)
    t.index_2 = t.index_2 * (1 + 1e-10)        # within 1e-9: the same point
    assert all(r.ok for r in kit_reference.compare(t, "max"))
    t.index_2[1] = 1.5e-12
    with pytest.raises(ComparisonError, match=r"sg13g2_IOPadOut16mA c2p->pad cell_rise "
                       r"\(max\): load \[F\] 1.5e-12 is not on the kit's grid \(1e-12, "
                       r"3e-12, 7e-12"):
        kit_reference.compare(t, "max")
    t = kit_arc("max", *OUT16)
    t.index_1 = t.index_1 * (1 + 1e-8)
    with pytest.raises(ComparisonError, match="input transition"):
        kit_reference.compare(t, "max")


def test_what_cannot_be_compared_fails():
    with pytest.raises(ComparisonError, match="unknown corner 'nominal'; the kit's "
                       "Liberty has typ, min, max"):
        kit_reference.compare(kit_arc("typ", *OUT16), "nominal")
    t = kit_arc("typ", *OUT16)
    t.arc = Arc("sg13g2_IOPadOut16mA", "c2p", "pad", timing_sense="negative_unate")
    with pytest.raises(ComparisonError, match="the kit's arc is positive_unate, ours "
                       "negative_unate"):
        kit_reference.compare(t, "typ")
    t.arc = Arc("sg13g2_IOPadOut16mA", "c2p_en", "pad")
    with pytest.raises(LibertyError, match="no combinational timing group"):
        kit_reference.compare(t, "typ")


def _record(corner: str, iovdd: float, vdd: float, temp: float) -> LibraryRecord:
    cells = [CellTiming(OUT16[0], [kit_arc(corner, *OUT16, 1.1)], {}),
             CellTiming("sg13g2_IOPadIn", [kit_arc(corner, "sg13g2_IOPadIn", "pad",
                                                   "p2c", 0.95)], {})]
    return LibraryRecord(corner, iovdd, vdd, temp, cells)


def test_a_record_is_compared_only_at_its_kit_liberty_conditions():
    rows = kit_reference.compare_library(_record("min", *spec.LIBERTIES["min"][1:]))
    assert len(rows) == 8 and all(r.ok for r in rows)
    with pytest.raises(ComparisonError, match=r"is at iovdd=1.8 vdd=1.08 T=125; the "
                       r"kit's min Liberty at iovdd=3 vdd=1.08 T=125"):
        kit_reference.compare_library(_record("min", 1.8, 1.08, 125.0))


def test_the_report_gives_every_table_and_corner():
    rows = (kit_reference.compare(kit_arc("typ", *OUT16, {"cell_fall": 1.3}), "typ")
            + kit_reference.compare(kit_arc("max", *OUT16, 0.9), "max"))
    text = kit_reference.render(rows)
    lines = [ln for ln in text.splitlines() if ln.startswith("| typ") or
             ln.startswith("| max")]
    assert len(lines) == 8
    assert sum("| NO |" in ln for ln in lines) == 1
    fall = next(ln for ln in lines if "| typ |" in ln and "| cell_fall |" in ln)
    assert "| 42 | 42 | 30.00 % | +30.00 % |" in fall and fall.endswith("| NO |")
    assert all("| 10.00 % | -10.00 % |" in ln for ln in lines if ln.startswith("| max"))
    assert "<= 25 %" in text and "at least 6 of them" in text
    detailed = kit_reference.render(rows, points=True)
    assert detailed.count("ours / kit - 1 in %") == 8
    assert "| 0.02 ns | +30.00 | +30.00 |" in detailed
    with pytest.raises(ComparisonError, match="no rows"):
        kit_reference.render([])


# --- the kit's fill (issue 47) ------------------------------------------------------------

STEP = Decimal("1E-6")     # the fill step in the kit's 1 ns unit
IN = ("sg13g2_IOPadIn", "pad", "p2c")


def test_the_reader_keeps_each_entry_as_printed():
    rise = liberty_read.read(SMALL).cell("buf").arc("a", "y").tables["cell_rise"]
    assert rise.printed == (("100", "200"), ("110", "210"), ("130", "230"))
    assert rise.time_unit == 1e-12
    t = kit_reference.kit_library("typ").cell(IN[0]).arc(*IN[1:]).tables["cell_rise"]
    assert t.printed[0][:3] == ("0.0829273", "0.101695", "0.13584")
    assert t.time_unit == 1e-9


@pytest.mark.parametrize("above, entry, fill", [
    # below 0.1 ns the step is ten printed digits; one printed digit either side
    ("0.0829273", "0.0829283", True), ("0.0829273", "0.0829284", False),
    ("0.0829273", "0.0829282", False), ("0.0829273", "0.0829273", False),
    # 0.1 to 1 ns: the step is one printed digit ('0.16877' prints 0.168770)
    ("0.168769", "0.16877", True), ("0.168769", "0.168771", False),
    ("0.168769", "0.168769", False),
    # 1 ns and more: less than a printed digit, rounded up to one
    ("1.16976", "1.16977", True), ("1.16976", "1.16976", False),
    ("1.16976", "1.16978", False), ("2.53039", "2.5304", True),
])
def test_fill_is_the_entry_above_plus_the_step_to_the_printed_digits(above, entry, fill):
    assert kit_reference.is_fill(above, entry, 6, STEP) == fill
    # and it runs one way, down the table: the same two the other way round
    # are never fill
    if above != entry:
        assert not kit_reference.is_fill(entry, above, 6, STEP)


def test_the_kits_receivers_hold_fill_where_issue_47_says():
    """The receivers' cell_rise: of 42 entries, 36 fill at typ and fast, 30 at
    slow (the first row measured, the first two at slow); their cell_fall
    holds none."""
    for corner, rows in (("typ", 1), ("min", 2), ("max", 1)):
        lib = kit_reference.kit_library(corner)
        for cell in ("sg13g2_IOPadIn", "sg13g2_IOPadInOut30mA"):
            t = lib.cell(cell).arc("pad", "p2c").tables
            m = kit_reference.measured(t["cell_rise"])
            assert m[:rows].all() and not m[rows:].any(), (corner, cell)
            assert kit_reference.measured(t["cell_fall"]).all(), (corner, cell)


def test_the_kit_sample_stands_on_a_measured_row_of_every_table():
    """spec.LIB_KIT_SAMPLE holds at least 6 of the kit's measured entries
    (issue 47's minimum, spec.KIT_MIN_MEASURED) of every table of every arc
    tampad writes, in each corner, and not 7 of every one: the receivers'
    cell_rise at typ and fast stands on its first row alone."""
    from tampad.characterise import arcs
    grid = arcs.Grid(*spec.LIB_KIT_SAMPLE, kit=True)
    counts = []
    for corner in spec.LIBERTIES:
        lib = kit_reference.kit_library(corner)
        for pad in kit.CHARACTERISED:
            for a in arcs.arcs(pad):
                t, c = (np.array(x) for x in arcs.kit_axes(a))
                ts, cs = grid.of(a)
                i = [int(np.argmin(np.abs(t - x))) for x in ts]
                j = [int(np.argmin(np.abs(c - x))) for x in cs]
                for name, tab in lib.cell(pad).arc(a.related_pin, a.pin).tables.items():
                    counts.append(int(kit_reference.measured(tab)[np.ix_(i, j)].sum()))
    assert len(counts) == 3 * 6 * 4
    assert min(counts) == 6


# planting fill in a scratch copy of the kit's typ library

def _kit_text() -> str:
    return kit.io_liberty(TYP).read_text()


def _rows(text: str, cell: str, table: str) -> tuple[int, int]:
    """Where the values rows of a cell's (first) table of that name lie in the
    text: from the first row's line to the end of the last's."""
    start = text.index(f"{table} (", text.index(f"cell ({cell})"))
    at = text.index("values ( \\\n", start) + len("values ( \\\n")
    end = text.index("\n", text.rindex('"', at, text.index(");", at)))
    return at, end


def _planted(tmp_path, cell: str, table: str, change) -> liberty_read.Library:
    """The kit's typ library with one table's printed rows rewritten by
    change(list of rows of printed entries) -> rows, read back."""
    text = _kit_text()
    at, end = _rows(text, cell, table)
    lines = text[at:end].split("\n")
    indent = lines[0][:lines[0].index('"')]
    rows = [ln[ln.index('"') + 1:ln.rindex('"')].split(", ") for ln in lines]
    new = change([list(r) for r in rows])
    out = [indent + '"' + ", ".join(r) + '"' + (", \\" if k < len(new) - 1 else " \\")
           for k, r in enumerate(new)]
    p = tmp_path / TYP
    p.write_text(text[:at] + "\n".join(out) + text[end:])
    return liberty_read.read(p)


def _fill_down(step: float):
    """Every row after the first: the one above plus step, printed as the
    kit prints (six significant digits)."""
    def change(rows):
        for i in range(1, len(rows)):
            rows[i] = [f"{float(a) + step:.6g}" for a in rows[i - 1]]
        return rows
    return change


def _judged(monkeypatch, lib, cell, rel, pin, table, scale, rows=slice(None),
            cols=slice(None)) -> kit_reference.Row:
    """Our table: the planted library's values times scale (per row), compared
    against the planted library."""
    monkeypatch.setattr(kit_reference, "kit_library", lambda corner: lib)
    t = lib.cell(cell).arc(rel, pin)
    values = {n: (t.tables[n].values * np.asarray(scale)[:, None])[rows][:, cols]
              for n in TABLES}
    first = t.tables["cell_rise"]
    ours = ArcTable(Arc(cell, rel, pin), first.index_1[rows], first.index_2[cols], values)
    return next(r for r in kit_reference.compare(ours, "typ") if r.table == table)


# (cell, arc, table, fill step as printed): below 1 ns the step itself, at 1 ns
# and more one printed digit (the kit's own fill there)
PLANTS = [(*IN, "cell_fall", 1e-6), (*OUT16, "cell_fall", 1e-5)]


@pytest.mark.parametrize("cell, rel, pin, table, step", PLANTS)
@pytest.mark.parametrize("first, rest, ok", [(1.1, 1.4, True), (1.4, 1.1, False)])
def test_a_table_filled_below_its_first_row_is_judged_on_that_row(
        monkeypatch, tmp_path, cell, rel, pin, table, step, first, rest, ok):
    """Fill planted in a scratch copy of the kit's typ library, every row
    after the first: the table is judged on its first row's 6 entries alone,
    whichever of the two errors lies there; the untouched kit's table (no
    fill) is judged on all 42, and the median is the other one."""
    scale = [first] + [rest] * 6
    lib = _planted(tmp_path, cell, table, _fill_down(step))
    r = _judged(monkeypatch, lib, cell, rel, pin, table, scale)
    assert r.count == 6 and r.measured[0].all() and not r.measured[1:].any()
    assert r.median == approx(first - 1, rel=1e-6) and r.ok == ok
    assert r.worst == approx(first - 1, rel=1e-6)
    monkeypatch.undo()
    kit_arc_ = kit_arc("typ", cell, rel, pin, {table: np.array(scale)[:, None]})
    full = next(x for x in kit_reference.compare(kit_arc_, "typ") if x.table == table)
    assert full.count == 42 and full.median == approx(rest - 1, rel=1e-6)


@pytest.mark.parametrize("cell, rel, pin, table, step", PLANTS)
@pytest.mark.parametrize("off", [1, -1])
def test_an_entry_one_printed_digit_from_fill_is_a_measurement(
        monkeypatch, tmp_path, cell, rel, pin, table, step, off):
    """The planted fill with one entry (row 5, the third load) one printed
    digit above or below it: that entry counts, and its error enters the
    median (here 7 entries: the first row 10 % off, it 40 %)."""
    def change(rows):
        rows = _fill_down(step)(rows)
        x = rows[4][2]
        digit = 10.0 ** (np.floor(np.log10(float(x))) - 5)
        rows[4][2] = f"{float(x) + off * digit:.6g}"
        # the next row down stays fill of its own row above
        rows[5][2] = f"{float(rows[4][2]) + step:.6g}"
        rows[6][2] = f"{float(rows[5][2]) + step:.6g}"
        return rows
    lib = _planted(tmp_path, cell, table, change)
    scale = [1.1, 1.1, 1.1, 1.1, 1.4, 1.1, 1.1]
    r = _judged(monkeypatch, lib, cell, rel, pin, table, scale)
    assert r.count == 7 and r.measured[4, 2] and r.measured.sum(axis=0)[2] == 2
    assert r.worst == approx(0.4, rel=1e-6) and r.worst_at[:2] == approx(
        (r.index_1[4], r.index_2[2]), rel=1e-12)
    assert r.median == approx(0.1, rel=1e-6)


@pytest.mark.parametrize("loads, ok", [(6, True), (5, False)])
def test_fewer_measured_entries_than_the_minimum_cannot_be_judged(
        monkeypatch, tmp_path, loads, ok):
    """The planted table on its first row's 6 loads is judged (10 % off:
    passes); on 5 of them it cannot be, and fails, though its median is the
    same 10 %.  The failure says so."""
    lib = _planted(tmp_path, *IN[:1], "cell_fall", _fill_down(1e-6))
    r = _judged(monkeypatch, lib, *IN, "cell_fall", [1.1] * 7, cols=slice(0, loads))
    assert r.count == loads and r.median == approx(0.1, rel=1e-6)
    assert r.ok == ok and r.judged == ok
    bad = kit_reference.failures([r])
    assert bad == ([] if ok else [
        "sg13g2_IOPadIn pad->p2c cell_fall (typ): 5 of the kit's measured entries at "
        "our points, fewer than the 6 a median is judged on: it cannot be judged"])


def test_the_receivers_cell_rise_on_the_old_3_by_3_sample_cannot_be_judged():
    """The kit's own fill, unplanted: three of the 3 x 3 sample's nine
    entries of the receivers' cell_rise are measurements (typ): too few,
    whatever our values."""
    t = kit_arc("typ", *IN, 1.0, rows=[0, 3, 6], cols=[0, 2, 5])
    r = next(x for x in kit_reference.compare(t, "typ") if x.table == "cell_rise")
    assert r.count == 3 and r.median == 0.0 and not r.ok
    assert "cannot be judged" in kit_reference.failures([r])[0]


@pytest.mark.parametrize("garble, says", [
    (lambda rows: [r[:5] + ["0.45x"] if k == 3 else r for k, r in enumerate(rows)],
     r"values row 4, entry 6: '0.45x' is not a number"),
    (lambda rows: [r[:5] if k == 3 else r for k, r in enumerate(rows)],
     r"values row 4 has 5 entries; index_2 has 6 points"),
    (lambda rows: rows[:6], r"values has 6 rows; index_1 has 7 points"),
])
def test_a_garbled_kit_table_fails(monkeypatch, tmp_path, garble, says):
    """A kit table that cannot be read: the comparison fails, naming it."""
    with pytest.raises(LibertyError, match=says):
        _planted(tmp_path, *IN[:1], "cell_fall", garble)


def test_a_kit_table_without_its_printed_entries_cannot_be_told_apart():
    t = kit_reference.kit_library("typ").cell(IN[0]).arc(*IN[1:]).tables["cell_fall"]
    import dataclasses
    with pytest.raises(ComparisonError, match="no printed entries"):
        kit_reference.measured(dataclasses.replace(t, printed=()))
    with pytest.raises(ComparisonError, match="do not match"):
        kit_reference.measured(dataclasses.replace(t, printed=t.printed[:6]))
    with pytest.raises(ComparisonError, match="'0.4x' is not a number"):
        kit_reference.measured(dataclasses.replace(
            t, printed=(("0.4x",) + t.printed[0][1:],) + t.printed[1:]))


# the median, the worst and the count over measured entries, on unequal inputs

def _row(errors, measured, least=6) -> kit_reference.Row:
    e = np.asarray(errors, float)
    return kit_reference.Row("typ", "c a->b", "cell_rise", np.arange(1, e.shape[0] + 1)
                             * 1e-10, np.arange(1, e.shape[1] + 1) * 1e-12, e,
                             measured=None if measured is None else np.asarray(measured),
                             least=least)


@pytest.mark.parametrize("measured_err, fill_err", [(0.1, 0.5), (0.5, 0.1)])
def test_median_and_worst_are_over_measured_entries_in_either_order(measured_err,
                                                                    fill_err):
    """Two rows of six: the first measured, the second fill.  Median and
    worst are the measured row's, larger or smaller than the fill's."""
    errors = [[measured_err, -measured_err] * 3, [fill_err, -fill_err] * 3]
    m = [[True] * 6, [False] * 6]
    r = _row(errors, m)
    assert r.count == 6 and r.median == approx(measured_err) and \
        r.worst == approx(measured_err)
    assert r.worst_at[0] == approx(1e-10) and abs(r.worst_at[2]) == approx(measured_err)
    assert r.ok == (measured_err <= 0.25)
    # every entry measured: the median of both
    assert _row(errors, None).count == 12
    assert _row(errors, None).worst == approx(max(measured_err, fill_err))


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_measured_point_is_found_in_either_order(order):
    """Measured errors 0.05 .. 0.3 either way round, fill 0.9 between them:
    the worst is the measured 0.3 at its own point."""
    e = np.array([[0.05, 0.1, 0.15, -0.2, 0.25, -0.3][::order], [0.9] * 6])
    r = _row(e, [[True] * 6, [False] * 6])
    assert r.worst_at[2] == approx(-0.3)
    assert r.worst_at[1] == approx((6 if order == 1 else 1) * 1e-12)
    assert r.median == approx(0.175)


def test_a_table_with_no_measured_entry_fails_and_reports_none():
    r = _row([[0.1] * 6], [[False] * 6])
    assert r.count == 0 and not r.ok
    with pytest.raises(ComparisonError, match="there is no median"):
        r.median
    assert kit_reference.failures([r]) == [
        "c a->b cell_rise (typ): 0 of the kit's measured entries at our points, fewer "
        "than the 6 a median is judged on: it cannot be judged"]
    assert "| 6 | 0 | none | none | none | NO |" in kit_reference.render([r])


def test_the_report_gives_how_many_entries_each_median_stands_on():
    rows = [_row([[0.1] * 6, [0.2] * 6], [[True] * 6, [True, False] * 3]),
            _row([[0.1] * 6, [0.2] * 6], [[True] * 6, [False] * 6])]
    text = kit_reference.render(rows, points=True)
    assert "| 12 | 9 | 10.00 % | +20.00 % |" in text
    assert "| 12 | 6 | 10.00 % | +10.00 % |" in text
    assert "| 0.2 ns | +20.00 | [+20.00] | +20.00 |" in text
