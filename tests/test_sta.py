"""OpenSTA and Yosys read a Liberty file of the pad cells (tampad.verify.sta).

The inputs are hand-made libraries in tests/cases/liberty: pads_clean.lib holds
three pad cells with the kit's pins and power pins (sg13g2_IOPadOut4mA c2p ->
pad, sg13g2_IOPadIn pad -> p2c, sg13g2_IOPadInOut30mA both) and 3x3 tables of
our own numbers; every other pads_*.lib is the clean one with one planted
fault (test_variants_differ_by_their_planted_line holds each to it).  The
tables are read here from the clean file's text by a small parser of its own
layout, so the expected values never come from OpenSTA.

A missing program is shown by TAMPAD_STA (TAMPAD_YOSYS) naming a program that
does not exist; the PATH is left alone.
"""
from __future__ import annotations

import difflib
import re
import stat
from pathlib import Path

import numpy as np
import pytest

from tampad.models import timing
from tampad.verify import sta

from conftest import CASES


def approx(expected, rel=1e-6, abs=0.0):
    """pytest.approx with no absolute floor: its default of 1e-12 would pass any
    two values in F, and any two in s within a ps."""
    return pytest.approx(expected, rel=rel, abs=abs)


LIB = CASES / "liberty"
CLEAN = LIB / "pads_clean.lib"
OUT, IN, INOUT = "sg13g2_IOPadOut4mA", "sg13g2_IOPadIn", "sg13g2_IOPadInOut30mA"
NS, PF = 1e-9, 1e-12
# OpenSTA prints DIGITS decimals of the library's units (ns here): a table value
# written with as many reads back exactly.  Between the grid points it computes
# in single precision (float: 2^-24 relative, 0.2e-6 ns on our 3.5 ns) and
# rounds to the last digit (0.5e-6 ns): one unit of the last digit holds both
# (200 random points of the Out cell: at most 0.64e-6 ns).
UNIT = 10.0 ** -sta.DIGITS          # ns
OFF_GRID_TOL = 1.0 * UNIT           # ns


# --- the clean library's tables, read from its own layout ---------------------------------

def tables(path: Path = CLEAN) -> dict:
    """(cell, related_pin, pin) -> {'sense', 'index_1', 'index_2', table name -> rows},
    in the file's units (ns, pF)."""
    text = path.read_text()
    out = {}
    for cell_m in re.finditer(r"^  cell \((\w+)\) \{\n(.*?)^  \}\n", text, re.M | re.S):
        cell, body = cell_m.groups()
        for pin_m in re.finditer(r"^    pin \((\w+)\) \{\n(.*?)^    \}\n", body, re.M | re.S):
            pin, pbody = pin_m.groups()
            for t_m in re.finditer(r"^      timing \(\) \{\n(.*?)^      \}\n", pbody,
                                   re.M | re.S):
                tbody = t_m.group(1)
                rel = re.search(r'related_pin : "(\w+)";', tbody).group(1)
                arc = {"sense": re.search(r"timing_sense : (\w+);", tbody).group(1)}
                for name, i1, i2, vals in re.findall(
                        r"(\w+) \(delay_3x3\) \{\n\s*index_1 \(\"([^\"]*)\"\);\n"
                        r"\s*index_2 \(\"([^\"]*)\"\);\n\s*values \((.*?)\);", tbody, re.S):
                    arc["index_1"] = np.array([float(x) for x in i1.split(",")])
                    arc["index_2"] = np.array([float(x) for x in i2.split(",")])
                    arc[name] = np.array([[float(x) for x in row.split(",")]
                                          for row in re.findall(r'"([^"]*)"', vals)])
                out[(cell, rel, pin)] = arc
    return out


TABLES = tables()


def bilinear(x: np.ndarray, y: np.ndarray, v: np.ndarray, tx: float, cy: float) -> float:
    """The table v on axes x (transition), y (load) at (tx, cy), bilinear in the
    interval that holds the point (within the grid)."""
    assert x[0] <= tx <= x[-1] and y[0] <= cy <= y[-1]
    i = min(int(np.searchsorted(x, tx, side="right")) - 1, len(x) - 2)
    j = min(int(np.searchsorted(y, cy, side="right")) - 1, len(y) - 2)
    u = (tx - x[i]) / (x[i + 1] - x[i])
    w = (cy - y[j]) / (y[j + 1] - y[j])
    return float((1 - u) * (1 - w) * v[i, j] + u * (1 - w) * v[i + 1, j]
                 + (1 - u) * w * v[i, j + 1] + u * w * v[i + 1, j + 1])


# the table an output edge's delay and slew come from
DELAY = {"rise": "cell_rise", "fall": "cell_fall"}
SLEW = {"rise": "rise_transition", "fall": "fall_transition"}


def test_the_parser_reads_the_tables():
    """The test's own parser of pads_clean.lib: four arcs, 3x3 tables."""
    assert set(TABLES) == {(OUT, "c2p", "pad"), (IN, "pad", "p2c"),
                           (INOUT, "c2p", "pad"), (INOUT, "pad", "p2c")}
    for arc in TABLES.values():
        for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
            assert arc[name].shape == (3, 3)
    assert TABLES[(OUT, "c2p", "pad")]["cell_rise"][1, 2] == 3.215519


def test_variants_differ_by_their_planted_line():
    """Each faulty library is the clean one with its fault alone."""
    clean = CLEAN.read_text().splitlines()
    planted = {
        "pads_broken_row.lib": ('"1.262581, 1.934406, 3.215519", \\',
                                '"1.262581, 3.215519", \\'),
        "pads_negative_unate.lib": ("timing_sense : positive_unate;",
                                    "timing_sense : negative_unate;"),
        "pads_unclosed_row.lib": ('"1.262581, 1.934406, 3.215519", \\',
                                  '"1.262581, 1.934406, 3.215519, \\'),
        "pads_ps_ff.lib": None,
        "pads_no_direction.lib": None,
        "pads_no_arc.lib": None,
    }
    for name, change in planted.items():
        other = (LIB / name).read_text().splitlines()
        diff = [d for d in difflib.unified_diff(clean, other, lineterm="", n=0)
                if d[:1] in "+-" and not d.startswith(("+++", "---"))]
        removed = [d[1:].strip() for d in diff if d[0] == "-"]
        added = [d[1:].strip() for d in diff if d[0] == "+"]
        if change is not None:
            assert (removed, added) == ([change[0]], [change[1]]), name
        elif name == "pads_ps_ff.lib":
            assert removed == ['time_unit : "1ns";', "capacitive_load_unit (1,pf);"]
            assert added == ['time_unit : "1ps";', "capacitive_load_unit (1,ff);"]
        elif name == "pads_no_direction.lib":
            assert (removed, added) == (["direction : input;"], []), name
            first = clean.index("    pin (c2p) {")
            assert clean[first + 1] == "      direction : input;"
            assert other[first + 1] != "      direction : input;"
        else:   # the In cell's one timing group removed, nothing else
            text = CLEAN.read_text()
            cell = text.index(f"  cell ({IN}) {{")
            start = text.index("      timing () {", cell)
            group = text[start:text.index("\n      }\n", start) + len("\n      }")]
            assert added == [] and removed == [g.strip() for g in group.splitlines()]
            assert set(tables(LIB / name)) == set(TABLES) - {(IN, "pad", "p2c")}


# --- the netlist ----------------------------------------------------------------------------

def ports_of(text: str) -> dict[str, str]:
    return dict((name, d) for d, name in
                re.findall(r"^\s*(input|output|inout) (\w+);", text, re.M))


def test_verilog_wires_each_pad_once():
    """Each of the five pads once, every signal pin on a port of its direction,
    no power pin."""
    text = sta.verilog(list(sta.PADS))
    assert text.count("module tampad_pads") == 1 and text.count("endmodule") == 1
    want = {
        "sg13g2_IOPadOut4mA": {"c2p": "input", "pad": "output"},
        "sg13g2_IOPadOut16mA": {"c2p": "input", "pad": "output"},
        "sg13g2_IOPadOut30mA": {"c2p": "input", "pad": "output"},
        "sg13g2_IOPadInOut30mA": {"c2p": "input", "c2p_en": "input", "pad": "inout",
                                  "p2c": "output"},
        "sg13g2_IOPadIn": {"pad": "input", "p2c": "output"},
    }
    ports = ports_of(text)
    assert ports == {f"{c}_{p}": d for c, pins in want.items() for p, d in pins.items()}
    for cell, pins in want.items():
        inst = re.findall(rf"^\s*{cell} (\w+) \((.*)\);$", text, re.M)
        assert len(inst) == 1, cell
        conns = dict(re.findall(r"\.(\w+)\((\w+)\)", inst[0][1]))
        assert conns == {p: f"{cell}_{p}" for p in pins}
    assert not re.search(r"\.(io)?v(dd|ss)\(", text)


def test_verilog_from_the_timing_record():
    """A CellTiming record gives its cell's pins: a known pad's from the kit's
    pin list (c2p_en is in no arc), another's from its arcs and capacitances."""
    def record(cell, arcs, caps):
        tab = {n: np.ones((2, 2)) for n in timing.TABLES}
        return timing.CellTiming(cell, [timing.ArcTable(timing.Arc(cell, r, p), [1e-10, 1e-9],
                                                        [1e-12, 1e-11], dict(tab))
                                        for r, p in arcs],
                                 {c: timing.PinCap(rise=1e-15, fall=1e-15) for c in caps})
    known = record(INOUT, [("c2p", "pad"), ("pad", "p2c")], ["c2p", "pad"])
    assert sta.verilog([known]) == sta.verilog([INOUT])
    other = record("my_pad", [("a", "y"), ("y", "z")], ["a", "en", "y"])
    assert ports_of(sta.verilog([other])) == {"my_pad_a": "input", "my_pad_en": "input",
                                              "my_pad_y": "inout", "my_pad_z": "output"}
    with pytest.raises(ValueError, match="not the cell's"):
        sta.cell_spec(record(OUT, [("c2p_en", "pad")], []))
    with pytest.raises(KeyError):
        sta.cell_spec("sg13g2_IOPadTriOut4mA")


# --- reading the library ---------------------------------------------------------------------

def test_read_clean_reports_a_path_through_every_arc():
    log = sta.read_clean(CLEAN)
    assert not re.search("warning|error", log, re.I)
    assert log.count("tampad-path ") == 4 and log.count("Startpoint:") == 4
    for cell, rel, pin in TABLES:
        assert f"u_{cell}/{pin} ({cell})" in log
        assert f"Startpoint: {cell}_{rel} " in log and f"Endpoint: {cell}_{pin} " in log


def test_a_row_short_of_a_number_fails_naming_its_line():
    with pytest.raises(sta.StaError) as e:
        sta.read_clean(LIB / "pads_broken_row.lib")
    msg = str(e.value)
    assert "pads_broken_row.lib" in msg.splitlines()[0]
    assert re.search(r"^  Warning 1259: \S*pads_broken_row\.lib line 75, cell_rise row has 2 "
                     r"columns but axis has 3\.$", msg, re.M), msg


def test_a_syntax_error_fails_on_the_exit_status_and_its_line():
    with pytest.raises(sta.StaError) as e:
        sta.read_clean(LIB / "pads_unclosed_row.lib")
    msg = str(e.value)
    assert "exit status 1" in msg
    assert re.search(r"^  Error: .*line 78, syntax error$", msg, re.M), msg
    with pytest.raises(sta.StaError, match=r"exit status 1(.|\n)*Syntax error"):
        sta.yosys_read_clean(LIB / "pads_unclosed_row.lib")


def test_a_cell_without_its_arc_fails_when_the_arc_is_asked_for():
    """The In cell's timing group gone: asked for by name (all its arcs), its
    path is not there (OpenSTA's check_setup says so first, as an
    unconstrained endpoint).  Read as the library stands, the cell is linked
    with its output unconnected (an arc left out, tampad.models.left_out):
    which arcs a library must hold is the Liberty tests' to say."""
    with pytest.raises(sta.StaError, match="unconstrained endpoint"):
        sta.read_clean(LIB / "pads_no_arc.lib",
                       cells=sta.library_cells(LIB / "pads_no_arc.lib"))
    sta.read_clean(LIB / "pads_no_arc.lib")


def test_yosys_reads_the_clean_library_without_a_warning():
    log = sta.yosys_read_clean(CLEAN)
    assert "Imported 3 cell types from liberty file." in log
    assert not re.search("warning|error", log, re.I)


def test_yosys_fails_a_pin_without_direction():
    """Yosys refuses a pin without a direction (OpenSTA reads it silently)."""
    with pytest.raises(sta.StaError, match="Missing or invalid direction for pin c2p"):
        sta.yosys_read_clean(LIB / "pads_no_direction.lib")


def test_yosys_does_not_read_the_tables():
    """A limit, held so nobody counts on it: Yosys' read_liberty -lib reads no
    timing table, so a row one number short passes it; OpenSTA fails it
    (test_a_row_short_of_a_number_fails_naming_its_line)."""
    assert "Imported 3 cell types" in sta.yosys_read_clean(LIB / "pads_broken_row.lib")


def test_a_missing_program_fails_in_one_line(monkeypatch, tmp_path):
    for tool, var, run in (("sta", "TAMPAD_STA", sta.read_clean),
                           ("yosys", "TAMPAD_YOSYS", sta.yosys_read_clean)):
        monkeypatch.setenv(var, str(tmp_path / f"no-{tool}"))
        with pytest.raises(sta.StaError) as e:
            run(CLEAN)
        msg = str(e.value)
        assert "\n" not in msg and f"no-{tool}" in msg and var in msg and "not found" in msg


def test_a_missing_library_fails_in_one_line(tmp_path):
    gone = tmp_path / "gone.lib"
    for run in (sta.read_clean, sta.yosys_read_clean,
                lambda lib: sta.interpolated(lib, OUT, "c2p", "pad", [(1e-10, 1e-12)])):
        with pytest.raises(sta.StaError,
                           match=r"^(sta|yosys): library \S*gone.lib not found$"):
            run(gone)


def fake(tmp_path: Path, name: str, body: str) -> str:
    p = tmp_path / name
    p.write_text("#!/bin/sh\n" + body)
    p.chmod(p.stat().st_mode | stat.S_IEXEC)
    return str(p)


def test_a_program_that_exits_badly_or_reports_nothing_fails(monkeypatch, tmp_path):
    """Stand-ins for sta: one that exits 3 with a clean log, one that exits 0
    with no report, one whose report_dcalc line is not a number."""
    monkeypatch.setenv("TAMPAD_STA", fake(tmp_path, "exit3", "echo fine\nexit 3\n"))
    with pytest.raises(sta.StaError, match="exit status 3"):
        sta.read_clean(CLEAN)
    monkeypatch.setenv("TAMPAD_STA", fake(tmp_path, "silent", "exit 0\n"))
    with pytest.raises(sta.StaError, match="did not reach its end"):
        sta.read_clean(CLEAN)
    monkeypatch.setenv("TAMPAD_STA", fake(tmp_path, "paths", "echo tampad-end\n"))
    with pytest.raises(sta.StaError, match="0 reports for 4 arcs"):
        sta.read_clean(CLEAN)
    report = ("time 1ns\ncapacitance 1pF\ntampad-point 0\nc2p ^ -> pad ^\nDelay = 1.2.3\n"
              "Slew = 0.4\nc2p v -> pad v\nDelay = 1\nSlew = 1\ntampad-end 1\n")
    monkeypatch.setenv("TAMPAD_STA", fake(tmp_path, "garbled", f"printf '{report}'\n"))
    with pytest.raises(sta.StaError, match="unparsed Delay '1.2.3'"):
        sta.interpolated(CLEAN, OUT, "c2p", "pad", [(0.4 * NS, 4 * PF)])
    monkeypatch.setenv("TAMPAD_STA", fake(tmp_path, "short", f"printf '{report[:40]}'\n"))
    with pytest.raises(sta.StaError, match="did not reach its end"):
        sta.interpolated(CLEAN, OUT, "c2p", "pad", [(0.4 * NS, 4 * PF)])


# --- limit_violations: its requests and its report ------------------------------------------

def test_limit_violations_refuses_a_pin_off_a_port_or_in_the_wrong_role():
    with pytest.raises(KeyError, match="has no pin p2c on a port"):
        sta.limit_violations(CLEAN, OUT, {}, {"p2c": 1 * PF})
    with pytest.raises(ValueError, match="p2c is an output, driven by no port"):
        sta.limit_violations(CLEAN, IN, {"p2c": 1 * NS}, {})
    with pytest.raises(ValueError, match="c2p is an input, loaded by no port"):
        sta.limit_violations(CLEAN, OUT, {}, {"c2p": 1 * PF})


VIOLATORS = ("tampad-violators\nmax capacitance\n\nPin  Limit  Cap  Slack\n"
             "----------\nu_x/pad  10.000000  10.010000  -0.010000 (VIOLATED)\n")
WORST = ("tampad-worst\nmax slew\n\nPin  Limit  Slew  Slack\n----------\n"
         "u_x/c2p  2.500000  2.400000  0.100000 (MET)\n\nmax capacitance\n\n"
         "Pin  Limit  Cap  Slack\n----------\n"
         "u_x/pad  10.000000  10.010000  -0.010000 (VIOLATED)\n")


@pytest.mark.parametrize("log, want", [
    (VIOLATORS + WORST + "tampad-end\n", [("max_capacitance", "u_x/pad")]),
    # a violation too small for -violators' fuzzy zero: the worst pin's sign
    ("tampad-violators\n" + WORST + "tampad-end\n", [("max_capacitance", "u_x/pad")]),
    ("tampad-violators\n" + WORST.replace("-0.010000 (VIOLATED)", "0.000000 (MET)")
     + "tampad-end\n", []),
])
def test_limit_violations_reads_both_reports(monkeypatch, tmp_path, log, want):
    monkeypatch.setenv("TAMPAD_STA", fake(tmp_path, "limits", f"printf '{log}'\n"))
    got = sta.limit_violations(CLEAN, OUT, {"c2p": 0.1 * NS}, {"pad": 1 * PF})
    assert [(v.limit_name, v.pin) for v in got] == want
    if want:
        assert (got[0].limit, got[0].value) == (approx(10 * PF), approx(10.01 * PF))


@pytest.mark.parametrize("log, says", [
    (WORST + "tampad-end\n", "no 'tampad-violators' report"),
    (VIOLATORS + "tampad-end\n", "no 'tampad-worst' report"),
    (VIOLATORS.replace("(VIOLATED)", "(MET)") + WORST + "tampad-end\n",
     "unparsed line of report_check_types"),
    (VIOLATORS.replace("10.010000", "10.0.1") + WORST + "tampad-end\n",
     "unparsed line of report_check_types"),
    ("tampad-violators\nu_x/pad  10  10.01  -0.01 (VIOLATED)\n" + WORST + "tampad-end\n",
     "unparsed line of report_check_types"),
])
def test_a_limit_report_that_does_not_parse_fails(monkeypatch, tmp_path, log, says):
    """A section missing, a MET row among the violators, a garbled number, a
    row under no check's heading: each a StaError, never fewer violations."""
    monkeypatch.setenv("TAMPAD_STA", fake(tmp_path, "limits", f"printf '{log}'\n"))
    with pytest.raises(sta.StaError, match=says):
        sta.limit_violations(CLEAN, OUT, {"c2p": 0.1 * NS}, {"pad": 1 * PF})


# --- OpenSTA's interpolation -----------------------------------------------------------------

def grid(arc: dict) -> list[tuple[float, float]]:
    return [(x * NS, y * PF) for x in arc["index_1"] for y in arc["index_2"]]


@pytest.mark.parametrize("key", [(OUT, "c2p", "pad"), (IN, "pad", "p2c")])
def test_on_grid_points_read_the_table_exactly(key):
    """At every grid point (one sta process per arc), each input edge: the same
    output edge (positive unate), the delay and the raw 10-90 % slew equal to
    the table's values as printed."""
    arc = TABLES[key]
    points = grid(arc)
    got = sta.interpolated(CLEAN, *key, points)
    assert len(got) == 2 * len(points)
    for n, p in enumerate(got):
        i, j = divmod(n // 2, 3)
        assert p.in_edge == ("rise", "fall")[n % 2] and p.out_edge == p.in_edge
        assert (p.transition, p.load) == points[n // 2]
        assert round(p.in_slew / NS, 6) == arc["index_1"][i]
        assert round(p.net_load / PF, 6) == arc["index_2"][j]
        assert round(p.delay / NS, 6) == arc[DELAY[p.out_edge]][i, j], p
        assert round(p.slew / NS, 6) == arc[SLEW[p.out_edge]][i, j], p


# (transition ns, load pF): first intervals, last intervals of both axes, mixed
OFF_GRID = {(OUT, "c2p", "pad"): [(0.23, 2.5), (1.1, 7.3), (0.23, 7.3), (1.1, 2.5),
                                  (1.59, 9.9)],
            (IN, "pad", "p2c"): [(0.37, 0.05), (2.2, 0.2), (0.37, 0.2), (2.2, 0.05),
                                 (2.99, 0.249)]}


@pytest.mark.parametrize("key", list(OFF_GRID))
def test_off_grid_points_are_bilinear(key):
    arc = TABLES[key]
    pts = OFF_GRID[key]
    x, y = arc["index_1"], arc["index_2"]
    assert any(t > x[-2] and c > y[-2] for t, c in pts)      # the last interval of both
    got = sta.interpolated(CLEAN, *key, [(t * NS, c * PF) for t, c in pts])
    for p in got:
        t, c = p.transition / NS, p.load / PF
        for value, table in ((p.delay, DELAY[p.out_edge]), (p.slew, SLEW[p.out_edge])):
            want = bilinear(x, y, arc[table], t, c)
            assert abs(value / NS - want) <= OFF_GRID_TOL, (p, table, want)


def test_the_units_come_from_the_library():
    """The same numbers in ps and fF: every value 1000 times smaller in s and F."""
    key = (OUT, "c2p", "pad")
    arc = TABLES[key]
    assert sta.library_units(LIB / "pads_ps_ff.lib") == (1e-12, 1e-15)
    pts = [(0.4e-12, 4e-15), (1.1e-12, 7.3e-15)]
    got = sta.interpolated(LIB / "pads_ps_ff.lib", *key, pts)
    assert round(got[0].delay / 1e-12, 6) == arc["cell_rise"][1, 1]
    assert round(got[0].slew / 1e-12, 6) == arc["rise_transition"][1, 1]
    for p in got:
        want = bilinear(arc["index_1"], arc["index_2"], arc[DELAY[p.out_edge]],
                        p.transition / 1e-12, p.load / 1e-15)
        assert abs(p.delay / 1e-12 - want) <= OFF_GRID_TOL
        assert p.in_slew == approx(p.transition) and p.net_load == approx(p.load)


def test_an_inout_pad_adds_its_own_capacitance():
    """OpenSTA looks the InOut pad's c2p -> pad tables up at the port's load
    plus the pad pin's own capacitance (0.2893 pF in the library)."""
    key = (INOUT, "c2p", "pad")
    arc = TABLES[key]
    got = sta.interpolated(CLEAN, *key, [(0.4 * NS, 4 * PF), (0.4 * NS, 8 * PF - 0.2893 * PF)])
    for p in got:
        assert p.net_load / PF == approx(p.load / PF + 0.2893, abs=1e-6)
        want = bilinear(arc["index_1"], arc["index_2"], arc[DELAY[p.out_edge]], 0.4,
                        p.net_load / PF)
        assert abs(p.delay / NS - want) <= OFF_GRID_TOL
    assert round(got[2].delay / NS, 6) == arc["cell_rise"][1, 1]


def test_negative_unate_reports_the_opposite_edge():
    """The planted fault: c2p -> pad negative_unate.  An input rise gives a
    falling output, its delay and slew cell_fall's and fall_transition's."""
    key = (OUT, "c2p", "pad")
    arc = TABLES[key]
    lib = LIB / "pads_negative_unate.lib"
    sta.read_clean(lib)
    got = sta.interpolated(lib, *key, [(0.4 * NS, 4 * PF), (1.1 * NS, 7.3 * PF)])
    rise, fall = got[0], got[1]
    assert (rise.in_edge, rise.out_edge) == ("rise", "fall")
    assert (fall.in_edge, fall.out_edge) == ("fall", "rise")
    assert round(rise.delay / NS, 6) == arc["cell_fall"][1, 1]
    assert round(rise.slew / NS, 6) == arc["fall_transition"][1, 1]
    assert round(fall.delay / NS, 6) == arc["cell_rise"][1, 1]
    assert round(fall.slew / NS, 6) == arc["rise_transition"][1, 1]
    assert got[2].out_edge == "fall" and abs(got[2].delay / NS - bilinear(
        arc["index_1"], arc["index_2"], arc["cell_fall"], 1.1, 7.3)) <= OFF_GRID_TOL


def test_an_arc_the_cell_lacks_is_refused():
    with pytest.raises(KeyError):
        sta.interpolated(CLEAN, OUT, "pad", "c2p", [(0.4 * NS, 4 * PF)])


@pytest.mark.parametrize("tool", ["sta", "yosys"])
def test_a_machine_without_the_tool_stops_the_session_in_one_line(tool, monkeypatch):
    """The session's first check (conftest.machine_problem): without OpenSTA or
    Yosys no test runs, and one line says which is missing."""
    from conftest import machine_problem
    monkeypatch.setenv(f"TAMPAD_{tool.upper()}", "/nonexistent/program")
    why = machine_problem()
    assert why and "\n" not in why and f"{tool}: program '/nonexistent/program' not found" in why
