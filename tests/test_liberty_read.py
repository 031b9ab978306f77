"""The strict Liberty reader and the comparison of our tables with the kit's.

The kit's Liberty is read in place (tampad.kits.kit.io_liberty); the tables the
comparison tests feed in are made at run time from the kit's own values,
scaled, and never written into the repository.  No simulator runs here.
"""
from __future__ import annotations

import re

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
    22 of them 30 % off: the median is 30 %, beyond."""
    s = np.full(42, 1.2)
    s[:at_13] = 1.3
    s = s.reshape(7, 6)
    rows = kit_reference.compare(kit_arc("typ", *OUT16, s), "typ")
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
                   "30.00 % > 25 %"]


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
    assert "| 42 | 30.00 % | +30.00 % |" in fall and fall.endswith("| NO |")
    assert all("| 10.00 % | -10.00 % |" in ln for ln in lines if ln.startswith("| max"))
    assert "<= 25 %" in text
    detailed = kit_reference.render(rows, points=True)
    assert detailed.count("ours / kit - 1 in %:") == 8
    assert "| 0.02 ns | +30.00 | +30.00 |" in detailed
    with pytest.raises(ComparisonError, match="no rows"):
        kit_reference.render([])
