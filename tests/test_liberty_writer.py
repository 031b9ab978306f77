"""The Liberty writer and the record it writes from, without a simulator.

A record made here (its numbers the tests' own, every table's corners unequal)
is written, read back by tampad's strict reader and by OpenSTA and Yosys, and
held to what the record says: units, names as the Liberty reference spells
them, pins, and the rules the kit's libraries follow (max_capacitance,
max_transition).
"""
from __future__ import annotations

import numpy as np
import pytest

from tampad import spec
from tampad.characterise import arcs
from tampad.kits import kit, layout
from tampad.models import liberty, timing
from tampad.models.timing import TABLES, Arc, ArcTable, CellTiming, LibraryRecord, PinCap
from tampad.verify import liberty_read, sta


def approx(expected, rel=1e-6, abs=0.0):
    """pytest.approx with no absolute floor: its default of 1e-12 would pass any
    two values in F, and any two in s within a ps."""
    return pytest.approx(expected, rel=rel, abs=abs)



def table(arc: Arc, scale: float = 1.0) -> ArcTable:
    """An arc on its kit axes with values of our own: every entry differs, each
    grows with the input transition and the load, and the fall tables differ
    from the rise ones."""
    t, c = (np.array(x) for x in arcs.axes(arc))
    base = 0.3e-9 + 0.8 * t[:, None] + 0.15e-9 * (c[None, :] / c[0])
    values = {"cell_rise": scale * base,
              "cell_fall": scale * 0.8 * base,
              "rise_transition": scale * (0.2e-9 + 0.2e-9 * c[None, :] / c[0]
                                          + 0.01 * t[:, None]),
              "fall_transition": scale * (0.25e-9 + 0.15e-9 * c[None, :] / c[0]
                                          + 0.02 * t[:, None])}
    return ArcTable(arc, t, c, values)


def record(corner: str = "typ", iovdd: float = 2.5, vdd: float = 1.2,
           temp: float = 25.0) -> LibraryRecord:
    cells = []
    for k, cell in enumerate(kit.CHARACTERISED):
        ats = [table(a, 1 + 0.1 * k) for a in arcs.arcs(cell)]
        caps = {p: PinCap((30 + k) * 1e-15, (32 + k) * 1e-15) for p in arcs.input_pins(cell)}
        cells.append(CellTiming(cell, ats, caps, {
            p: (spec.LIB_PAD_TRANSITIONS if p == "pad" else spec.LIB_C2P_TRANSITIONS)[-1]
            for p in caps}))
    # the cells' boundaries from the kit's layout, as characterise_many gives them
    return LibraryRecord(corner, iovdd, vdd, temp, cells,
                         footprints=layout.library_footprints(kit.CHARACTERISED))


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    rec = record()
    path = liberty.write(rec, tmp_path_factory.mktemp("lib"))
    return rec, path


# --- names ------------------------------------------------------------------------------

@pytest.mark.parametrize("corner, iovdd, vdd, temp, name", [
    ("typ", 3.3, 1.2, 25, "sg13g2_io_typ_1p2V_3p3V_25C"),
    ("min", 3.0, 1.08, 125, "sg13g2_io_slow_1p08V_3p0V_125C"),
    ("max", 3.6, 1.32, -40, "sg13g2_io_fast_1p32V_3p6V_m40C"),
    ("min", 2.25, 1.08, 125, "sg13g2_io_slow_1p08V_2p25V_125C"),
    ("max", 1.98, 1.32, -40, "sg13g2_io_fast_1p32V_1p98V_m40C"),
])
def test_libraries_are_named_as_the_kit_names_its_own(corner, iovdd, vdd, temp, name):
    """The kit's three names come out of its own conditions (spec.LIBERTIES)."""
    assert LibraryRecord(corner, iovdd, vdd, temp, []).name == name


def test_the_kits_own_conditions_give_its_own_names():
    for corner, (file, iovdd, vdd, temp) in spec.LIBERTIES.items():
        assert LibraryRecord(corner, iovdd, vdd, temp, []).name + ".lib" == file


# --- max_capacitance: the kit's rule --------------------------------------------------------

def _one_row(rise, fall, loads=(1e-12, 2e-12, 4e-12)):
    a = Arc("sg13g2_IOPadOut4mA", "c2p", "pad")
    t = np.array([0.02e-9, 1e-9])
    vals = {n: np.vstack([np.array(v), np.array(v) + 1e-9]) for n, v in
            (("rise_transition", rise), ("fall_transition", fall),
             ("cell_rise", rise), ("cell_fall", fall))}
    return ArcTable(a, t, np.array(loads), vals)


def test_max_capacitance_inside_the_table():
    # the rise transition reaches 1.2 ns half-way from 2 to 4 pF; the fall never
    t = _one_row([0.4e-9, 0.8e-9, 1.6e-9], [0.2e-9, 0.3e-9, 0.5e-9])
    assert timing.max_capacitance(t) == approx(3e-12)


def test_max_capacitance_takes_the_slower_edge_in_either_order():
    slow, fast = [0.4e-9, 0.8e-9, 1.6e-9], [0.3e-9, 0.5e-9, 0.9e-9]
    a = timing.max_capacitance(_one_row(slow, fast))
    b = timing.max_capacitance(_one_row(fast, slow))
    assert a == b == approx(3e-12)
    # the faster edge alone would allow more: 4 pF + (1.2 - 0.9) / 0.2 ns/pF
    assert timing.max_capacitance(_one_row(fast, fast)) == approx(5.5e-12)


def test_max_capacitance_beyond_the_table_on_its_last_segment():
    """The kit's p2c max_capacitance lies beyond its own 0.24 pF."""
    t = _one_row([0.1e-9, 0.2e-9, 0.4e-9], [0.1e-9, 0.2e-9, 0.4e-9])
    assert timing.max_capacitance(t) == approx(12e-12)


def test_max_capacitance_reads_the_fastest_input_row():
    t = _one_row([0.4e-9, 0.8e-9, 1.6e-9], [0.4e-9, 0.8e-9, 1.6e-9])
    # row 2 is 1 ns slower: it would reach 1.2 ns at 0.5 pF
    assert timing.max_capacitance(t) == approx(3e-12)


def test_max_capacitance_when_no_load_meets_the_limit():
    """Even the smallest load's transition lies past the limit and its line
    reaches it only below 0 pF: no load meets it, and 0 says so."""
    t = _one_row([2.0e-9, 2.5e-9, 3.5e-9], [2.0e-9, 2.5e-9, 3.5e-9])
    assert timing.max_capacitance(t) == 0.0
    # past the limit at 1 pF, but its line reaches it at 0.5 pF
    t = _one_row([1.4e-9, 1.8e-9, 2.6e-9], [1.4e-9, 1.8e-9, 2.6e-9])
    assert timing.max_capacitance(t) == approx(0.5e-12)


# --- the written library read back ----------------------------------------------------------

def test_the_library_reads_back_as_the_record(written):
    rec, path = written
    lib = liberty_read.read(path)
    assert lib.name == rec.name
    assert (lib.time_unit, lib.cap_unit) == (1e-9, 1e-12)
    assert lib.voltage_map == approx({"vdd": 1.2, "iovdd": 2.5, "vss": 0, "iovss": 0})
    assert lib.nom_temperature == 25
    assert lib.default_max_transition == approx(spec.LIB_MAX_TRANSITION)
    for c in rec.cells:
        got = lib.cell(c.cell)
        for a in c.arcs:
            t = got.arc(a.arc.related_pin, a.arc.pin)
            assert (t.timing_sense, t.timing_type) == ("positive_unate", "combinational")
            for name in TABLES:
                tab = t.tables[name]
                assert tab.index_1 == approx(a.index_1, rel=1e-5)
                assert tab.index_2 == approx(a.index_2, rel=1e-5)
                assert tab.values == approx(a.values[name], rel=1e-5)
        for pin, cap in c.caps.items():
            p = got.pins[pin]
            assert (p.rise_capacitance, p.fall_capacitance) == approx(
                (cap.rise, cap.fall), rel=1e-5)
            assert p.capacitance == approx(cap.capacitance, rel=1e-5)


def test_pins_as_liberty_spells_them(written):
    rec, path = written
    lib = liberty_read.read(path)
    text = path.read_text()
    for c in rec.cells:
        p = kit.pad(c.cell)
        pins = lib.cell(c.cell).pins
        assert set(pins) == {n for n in p.ports if n in ("c2p", "c2p_en", "pad", "p2c")}
        pad = pins["pad"]
        assert pad.is_pad
        assert pad.direction == {(True, False): "output", (True, True): "inout",
                                 (False, True): "input"}[(p.drive, p.receive)]
        if p.drive:
            assert pad.function == "c2p"
            assert pad.max_capacitance == approx(
                timing.max_capacitance(c.arc("c2p", "pad")), rel=1e-5)
            assert pins["c2p"].max_transition == approx(spec.LIB_C2P_TRANSITIONS[-1])
        assert pad.three_state == ("c2p_en'" if p.enable else None)
        if p.receive:
            assert pins["p2c"].function == "pad" and pins["p2c"].direction == "output"
            assert pad.max_transition == approx(spec.LIB_PAD_TRANSITIONS[-1])
            assert pins["p2c"].max_capacitance == approx(
                timing.max_capacitance(c.arc("pad", "p2c")), rel=1e-5)
    for word in ("pg_pin (iovdd)", "pg_type : primary_power", "pg_type : primary_ground",
                 "related_power_pin : iovdd", "related_ground_pin : vss",
                 "voltage_map (iovdd, 2.5)", "operating_conditions (", "slew_derate_from_library : 1",
                 "slew_lower_threshold_pct_rise : 10", "slew_upper_threshold_pct_fall : 90",
                 "input_threshold_pct_rise : 50", "output_threshold_pct_fall : 50"):
        assert word in text, word


def test_opensta_and_yosys_read_it_without_a_warning(written):
    _, path = written
    sta.read_clean(path)
    sta.yosys_read_clean(path)


def test_opensta_reads_the_tables_as_written(written):
    """On a grid point OpenSTA's delay and slew are the record's, both edges."""
    rec, path = written
    c = rec.cell("sg13g2_IOPadOut16mA")
    a = c.arc("c2p", "pad")
    got = sta.interpolated(path, c.cell, "c2p", "pad", [(a.index_1[2], a.index_2[3])])
    by_edge = {p.in_edge: p for p in got}
    for edge, (d, s) in (("rise", ("cell_rise", "rise_transition")),
                         ("fall", ("cell_fall", "fall_transition"))):
        assert by_edge[edge].out_edge == edge
        assert by_edge[edge].delay == approx(a.values[d][2, 3], rel=1e-5)
        assert by_edge[edge].slew == approx(a.values[s][2, 3], rel=1e-5)
