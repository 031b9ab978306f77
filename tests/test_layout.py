"""Area and cell_footprint from the kit's layout (issue 38, part 1;
tampad.kits.layout), and how they reach the library: through the record.

The boundary the libraries hold, (a) the cell's prBoundary rectangle in
sg13g2_io.gds, is held against two readings that share nothing with it:
(b) the bounding box of the cell's drawn metal over its whole hierarchy, and
(c) the kit's LEF abstract.  (a) and (c) agree exactly, to the nm on every
edge: both are the cell's one outline on the layout's 1 nm grid, and a cell
a nm off would abut wrongly in the ring.  (b) meets (a) exactly on every edge
the drawing marks, and on the supply pads' core edge, which no pin marks,
lies at most layout.OPEN_EDGE_NM (2 um) inside it.  The kit's Liberty area
is reported beside ours (reports/layout_area.md), never gated.
"""
from __future__ import annotations

import re
import shutil

import pytest

from tampad.kits import kit, layout
from tampad.kits.layout import Box, LayoutError
from tampad.models import liberty
from tampad.models.footprint import Footprint
from tampad.verify import layout_report, liberty_read

import test_liberty_writer as tl
from conftest import ROOT

CELLS = layout_report.cells()
FULL = Box(0, 0, 80000, 180000)


# --- the layer, and the three readings held against each other ----------------------------

def test_the_boundary_layer_is_the_one_the_kits_lef_def_map_names():
    """The .lyp's prBoundary.boundary is where the kit's own LEF/DEF map puts
    DIEAREA: two of the kit's tech files name one layer."""
    text = (layout.lyp_path().parent / "sg13g2.map").read_text()
    m = re.search(r"^DIEAREA\s+ALL\s+(\d+)\s+(\d+)\s*$", text, re.M)
    assert m, "sg13g2.map has no DIEAREA line"
    assert (int(m.group(1)), int(m.group(2))) == layout.layer(layout.BOUNDARY)


def test_every_cell_written_is_measured():
    assert CELLS == list(kit.CHARACTERISED) + list(kit.SUPPLY_PADS)
    assert len(CELLS) == 10


@pytest.mark.parametrize("cell", CELLS)
def test_the_boundary_is_the_lef_outline_to_the_nm(cell):
    assert layout.boundary_box(cell) == layout.lef_box(cell)


@pytest.mark.parametrize("cell", CELLS)
def test_the_boundary_is_the_drawn_metals_outline(cell):
    b, d = layout.boundary_box(cell), layout.drawn_extent(cell)
    assert layout.outline_problems(cell, b, d, layout.has_core_pins(cell)) == []
    # the reading's own size, so that a change in the kit shows here
    assert (d.width_nm, d.height_nm) == (80000, 180000 if layout.has_core_pins(cell)
                                         else 178000)


def test_the_lef_reading_bites(tmp_path):
    """A LEF whose macro is 1 nm wider is another outline."""
    cell = "sg13g2_IOPadOut4mA"
    text = layout.lef_path().read_text()
    m = re.search(rf"^\s*MACRO {cell}\s*$.*?^(\s*SIZE )80\.000( BY)", text, re.M | re.S)
    lef = tmp_path / "sg13g2_io.lef"
    lef.write_text(text[:m.start(1)] + m.group(1) + "80.001" + m.group(2) + text[m.end():])
    assert layout.lef_box(cell, lef) == Box(0, 0, 80001, 180000) != layout.boundary_box(cell)
    with pytest.raises(LayoutError, match=rf"^{re.escape(str(lef))}: no MACRO nokit_IOPadOut4mA$"):
        layout.lef_box("nokit_IOPadOut4mA", lef)


@pytest.mark.parametrize("drawn, core_pins, ok", [
    (Box(0, 0, 80000, 178000), False, True),      # 2 um short of the core edge: inside
    (Box(0, 0, 80000, 177999), False, False),     # 1 nm further: past the limit
    (Box(0, 0, 80000, 180001), False, False),     # beyond the boundary
    (Box(0, 0, 80000, 180000), True, True),
    (Box(0, 0, 80000, 179999), True, False),      # a pinned edge: exact
    (Box(1, 0, 80000, 180000), True, False),
    (Box(0, 0, 79999, 178000), False, False),     # the rails' edges: exact always
    (Box(0, -1, 80000, 178000), False, False),
])
def test_the_outline_gate_at_its_edges(drawn, core_pins, ok):
    assert (layout.outline_problems("c", FULL, drawn, core_pins) == []) == ok


# --- what the libraries get ------------------------------------------------------------------

def test_footprint_names_say_the_function_and_the_boundary():
    fp = Footprint("sg13g2_IOPadOut4mA", 80000, 180000)
    assert (fp.name, fp.area, fp.width, fp.height) == ("pad_out_80x180", 14400.0, 80.0, 180.0)
    assert Footprint("sg13g2_IOPadIn", 80500, 180250).name == "pad_in_80p5x180p25"
    with pytest.raises(ValueError, match="has no area"):
        Footprint("sg13g2_IOPadIn", 0, 180000)
    # a cell tampad does not write has no function to name
    with pytest.raises(ValueError, match="nokit_IOPadIn: not a pad cell tampad writes"):
        Footprint("nokit_IOPadIn", 80000, 180000).name


def test_cells_with_one_boundary_share_a_footprint_by_function():
    """All ten are 80 x 180 um; the footprint groups them by function
    (tests/test_liberty_limits.py holds who may replace whom)."""
    fps = layout.library_footprints(kit.CHARACTERISED)
    assert list(fps) == CELLS
    assert {f.name.rsplit("_", 1)[1] for f in fps.values()} == {"80x180"}
    assert all(f.cell == c and f.source.startswith(f"sg13g2_io.gds {c} prBoundary.boundary")
               for c, f in fps.items())


def test_the_library_holds_each_cells_measured_area():
    rec = tl.record()
    top = liberty_read.parse(liberty.text(rec))
    got = {g.args[0]: (g.simple("area"), g.simple("cell_footprint")) for g in top.sub("cell")}
    assert list(got) == CELLS
    for cell, (area, name) in got.items():
        fp = layout.boundary(cell)
        assert (float(area), name) == (fp.area, fp.name)


@pytest.mark.parametrize("cell", ["sg13g2_IOPadOut16mA", "sg13g2_IOPadVss",
                                  "sg13g2_IOPadAnalog"])
def test_a_record_without_a_cells_footprint_is_refused(cell):
    rec = tl.record()
    del rec.footprints[cell]
    with pytest.raises(ValueError, match=f"the record has no footprint for {cell} "):
        liberty.text(rec)
    rec.footprints[cell] = layout.boundary("sg13g2_IOPadIn")
    with pytest.raises(ValueError, match=f"the footprint given for {cell} is "
                       "sg13g2_IOPadIn's"):
        liberty.text(rec)


def test_records_get_the_footprints_of_every_cell_they_write():
    """What characterise_many does last (layout.add_footprints)."""
    rec = tl.record()
    rec.footprints = {}
    rec.cells = rec.cells[:2]
    layout.add_footprints([rec])
    assert list(rec.footprints) == [c.cell for c in rec.cells] + list(kit.SUPPLY_PADS)
    liberty.text(rec)


# --- a layout that cannot give an outline -------------------------------------------------

def test_a_missing_layout_names_file_and_cell(tmp_path):
    gone = tmp_path / "sg13g2_io.gds"
    with pytest.raises(LayoutError, match=rf"^{re.escape(str(gone))}: no such file, so "
                       "no outline of sg13g2_IOPadVdd "):
        layout.boundary("sg13g2_IOPadVdd", gone)


@pytest.mark.parametrize("how", ["junk", "cut"])
def test_a_garbled_layout_names_file_and_cell(tmp_path, how):
    """A copy whose head is text, and one cut short: each is refused naming
    the file and the cell asked for."""
    bad = tmp_path / "sg13g2_io.gds"
    with open(layout.gds_path(), "rb") as f:
        head = f.read(1 << 20)
    bad.write_bytes((b"not a layout\n" + head[64:]) if how == "junk" else head)
    why = "Stream has unknown format" if how == "junk" else "Unexpected end-of-file"
    with pytest.raises(LayoutError, match=rf"^{re.escape(str(bad))}: not a layout klayout "
                       rf"can read \({why}.*\), so no outline of sg13g2_IOPadOut4mA$"):
        layout.boundary("sg13g2_IOPadOut4mA", bad)


def test_a_cell_not_in_the_layout_is_named(tmp_path):
    with pytest.raises(LayoutError, match=r"sg13g2_io\.gds: no cell nokit_IOPadVdd in "
                       "the layout$"):
        layout.boundary("nokit_IOPadVdd")
    # a copy of the kit's file under another name: the file named is the copy
    copy = tmp_path / "copy.gds"
    shutil.copyfile(layout.gds_path(), copy)
    with pytest.raises(LayoutError, match=rf"^{re.escape(str(copy))}: no cell nokit_IOPadIn "):
        layout.boundary("nokit_IOPadIn", copy)


def test_a_cell_without_one_boundary_is_refused():
    """The level shifter is a sub-cell: no placement boundary of its own."""
    with pytest.raises(LayoutError, match=r"sg13g2_LevelUp: prBoundary\.boundary \(189/4\): "
                       "0 shapes, one expected$"):
        layout.boundary("sg13g2_LevelUp")


# --- the report --------------------------------------------------------------------------------

def test_the_report_is_this_codes():
    """reports/layout_area.md: the three readings and the kit's Liberty area,
    as the code renders them now."""
    rows = layout_report.rows()
    assert (ROOT / "reports" / "layout_area.md").read_text() == layout_report.render(rows)
    # the kit's area is read, and reported only
    assert all(r.kit_area is not None for r in rows)
