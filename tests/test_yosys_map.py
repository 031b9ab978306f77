"""Yosys maps a small padded design onto the pads (issue 38, part 3;
tampad.verify.yosys_map).

tests/cases/paths/padded.v: a core of five flops behind the pads.  Its core
is synthesised onto the kit's standard cells (their typ Liberty, read in
place), each port mapped by iopadmap onto the pad PLAN gives it, the supply
pads instantiated by hand; `stat -liberty` with the standard cells and each
library tampad writes (typ, slow and fast, written from synthetic records
with the layout's footprints: no ngspice) gives the chip area.  The area is
held to an expectation computed without Yosys's areas: the mapped netlist's
cell counts times the standard cells' areas from the kit's library text and
the pads' from the record's footprints.
"""
from __future__ import annotations

import re

import pytest

from tampad import spec
from tampad.kits import kit
from tampad.models import liberty
from tampad.verify import liberty_read, sta, yosys_map
from tampad.verify.yosys_map import MapError, PortPads

import test_liberty_writer as tl
from conftest import CASES

DESIGN = CASES / "paths" / "padded.v"
TOP = "padded"
PLAN = [
    PortPads("-inpad", "sg13g2_IOPadIn", "p2c:pad", ("clk", "rst_n", "d")),
    PortPads("-outpad", "sg13g2_IOPadOut4mA", "c2p:pad", ("q4",)),
    PortPads("-outpad", "sg13g2_IOPadOut16mA", "c2p:pad", ("q16",)),
    PortPads("-outpad", "sg13g2_IOPadOut30mA", "c2p:pad", ("q30",)),
    # both ways: c2p and c2p_en from the core, p2c back into it
    PortPads("-tinoutpad", "sg13g2_IOPadInOut30mA", "c2p_en:p2c:c2p:pad", ("io",)),
]
# The pads the mapped netlist must hold: a pad a port bit (d is two bits),
# and the four supply pads placed by hand.
PADS = {"sg13g2_IOPadIn": 4, "sg13g2_IOPadOut4mA": 1, "sg13g2_IOPadOut16mA": 1,
        "sg13g2_IOPadOut30mA": 1, "sg13g2_IOPadInOut30mA": 1, "sg13g2_IOPadVdd": 1,
        "sg13g2_IOPadVss": 1, "sg13g2_IOPadIOVdd": 1, "sg13g2_IOPadIOVss": 1}
FLOPS = 5      # r[3:0] and oe
# stat prints the area with six decimals; the cells' areas have at most four
AREA_ABS = 1e-6


def areas(path) -> dict[str, float]:
    """cell -> area from a library's text (tampad's reader, syntax only)."""
    top = liberty_read.parse(path.read_text(), str(path))
    return {g.args[0]: float(g.simple("area")) for g in top.sub("cell")
            if g.simple("area") is not None}


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    """(record, library) of each corner at the kit's conditions."""
    d = tmp_path_factory.mktemp("libs")
    out = []
    for c, (_, iovdd, vdd, temp) in spec.LIBERTIES.items():
        rec = tl.record(c, iovdd, vdd, temp)
        out.append((rec, liberty.write(rec, d)))
    return out


@pytest.fixture(scope="module")
def std_areas():
    return areas(yosys_map.stdcell_liberty())


def expected_area(counts: dict[str, int], std: dict[str, float], pads: dict) -> float:
    """The standard cells' areas from the kit's text, the pads' from pads."""
    return sum(n * (pads[t] if t in PADS else std[t]) for t, n in counts.items())


@pytest.mark.proves("ci.yosys")
def test_yosys_maps_the_padded_design_with_every_library_written(written, std_areas):
    for rec, lib in written:
        m = yosys_map.map_design(DESIGN, TOP, PLAN, [lib])
        assert {t: n for t, n in m.counts.items() if t.startswith("sg13g2_IOPad")} == PADS
        core = {t: n for t, n in m.counts.items() if t not in PADS}
        assert set(core) <= set(std_areas), core        # the kit's standard cells only
        assert sum(n for t, n in core.items() if t.startswith("sg13g2_df")) == FLOPS
        from_record = {t: rec.footprints[t].area for t in PADS}
        assert m.area == pytest.approx(expected_area(m.counts, std_areas, from_record),
                                       rel=0, abs=AREA_ABS)
        assert re.search(rf"Chip area for module '\\{TOP}': ", m.log)
        assert not sta.BAD_LINE.search(m.log.replace(
            "Build succeeded: 0 errors, 0 warnings", ""))


def test_yosys_maps_it_with_the_sessions_libraries(reduced, std_areas):
    """The same with the libraries this session characterised and wrote at
    1.8 V (tests/conftest.py's `reduced`: no run of its own) and the
    committed samples: the same pads, the area from each record's
    footprints."""
    from test_liberty import SAMPLES
    for corner, (rec, lib) in reduced.items():
        for path in (lib, SAMPLES / lib.name):
            m = yosys_map.map_design(DESIGN, TOP, PLAN, [path])
            assert {t: n for t, n in m.counts.items() if t.startswith("sg13g2_IOPad")} == PADS
            from_record = {t: rec.footprints[t].area for t in PADS}
            assert m.area == pytest.approx(expected_area(m.counts, std_areas, from_record),
                                           rel=0, abs=AREA_ABS), (corner, path)


def test_the_area_is_the_pad_librarys(written, std_areas, tmp_path):
    """One pad's area 1 um^2 larger in the library: stat's area follows the
    library, and no longer meets the record's."""
    rec, lib = written[0]
    text = lib.read_text()
    at = text.index("cell (sg13g2_IOPadOut16mA)")
    changed = tmp_path / lib.name
    changed.write_text(text[:at] + text[at:].replace("area : 14400;", "area : 14401;", 1))
    m = yosys_map.map_design(DESIGN, TOP, PLAN, [changed])
    from_record = {t: rec.footprints[t].area for t in PADS}
    assert m.area == pytest.approx(expected_area(m.counts, std_areas, areas(changed)),
                                   rel=0, abs=AREA_ABS)
    assert m.area - expected_area(m.counts, std_areas, from_record) == pytest.approx(1.0)


@pytest.mark.parametrize("cut", ["all", "one"])
def test_a_pad_library_without_area_lines_fails(written, tmp_path, cut):
    _, lib = written[0]
    text = lib.read_text()
    if cut == "all":
        text = re.sub(r"^\s*area : [^;]*;\n", "", text, flags=re.M)
    else:
        at = text.index("cell (sg13g2_IOPadIOVss)")
        text = text[:at] + re.sub(r"\s*area : [^;]*;", "", text[at:], count=1)
    bad = tmp_path / lib.name
    bad.write_text(text)
    want = "sg13g2_IOPadIOVss is unknown" if cut == "one" else r"\d+ warning/error lines"
    with pytest.raises(MapError, match=want):
        yosys_map.map_design(DESIGN, TOP, PLAN, [bad])


def test_a_library_that_is_not_there_fails(tmp_path):
    gone = tmp_path / "gone.lib"
    with pytest.raises(MapError, match=rf"^yosys mapping padded\.v: {re.escape(str(gone))} "
                       "not found$"):
        yosys_map.map_design(DESIGN, TOP, PLAN, [gone])


def test_a_missing_yosys_fails(written, monkeypatch):
    monkeypatch.setenv("TAMPAD_YOSYS", "nokit-yosys")
    with pytest.raises(sta.StaError, match="program 'nokit-yosys' not found"):
        yosys_map.map_design(DESIGN, TOP, PLAN, [written[0][1]])


def test_a_warning_fails(written, tmp_path):
    """A design copy whose q16 has two drivers: Yosys warns, the map fails."""
    text = DESIGN.read_text().replace("  assign q16 = r[1];",
                                      "  assign q16 = r[1];\n  assign q16 = r[2];")
    two = tmp_path / "padded.v"
    two.write_text(text)
    with pytest.raises(MapError, match=r"Warning: multiple conflicting drivers for "
                       r"padded\.\\q16"):
        yosys_map.map_design(two, TOP, PLAN, [written[0][1]])


@pytest.mark.parametrize("plan, says", [
    (PLAN[:1] + PLAN[2:], "port q4 has no pad in the plan"),
    ([PortPads("-inpad", "sg13g2_IOPadIn", "p2c:pad", ("clk", "rst_n", "d", "nokit"))]
     + PLAN[1:], "the plan's port nokit is not the design's"),
])
def test_a_port_off_its_pad_fails(written, plan, says):
    with pytest.raises(MapError, match=says):
        yosys_map.map_design(DESIGN, TOP, plan, [written[0][1]])


def test_a_library_without_a_supply_pad_fails(written, tmp_path):
    """The design places sg13g2_IOPadVdd by hand: a library without it fails."""
    _, lib = written[0]
    text = lib.read_text()
    start = text.index("  cell (sg13g2_IOPadVdd) {")
    end = text.index("  cell (sg13g2_IOPadVss) {")
    bad = tmp_path / lib.name
    bad.write_text(text[:start] + text[end:])
    with pytest.raises(MapError, match="sg13g2_IOPadVdd"):
        yosys_map.map_design(DESIGN, TOP, PLAN, [bad])


def test_the_design_uses_every_pad_type_the_libraries_hold_but_the_analog():
    assert set(PADS) == set(kit.CHARACTERISED) | (set(kit.SUPPLY_PADS)
                                                  - {"sg13g2_IOPadAnalog"})
