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


# --- the limits (issue 38; README, "Liberty: the limits") -----------------------------------

def _one_row(rise, fall, loads=(1e-12, 2e-12, 4e-12)):
    """An arc whose second input transition (row) is 1 ns slower on every table."""
    a = Arc("sg13g2_IOPadOut4mA", "c2p", "pad")
    t = np.array([0.02e-9, 1e-9])
    vals = {n: np.vstack([np.array(v), np.array(v) + 1e-9]) for n, v in
            (("rise_transition", rise), ("fall_transition", fall),
             ("cell_rise", rise), ("cell_fall", fall))}
    return ArcTable(a, t, np.array(loads), vals)


def test_the_largest_load_is_the_tables_last_load():
    t = _one_row([0.4e-9, 0.8e-9, 1.6e-9], [0.2e-9, 0.3e-9, 0.5e-9], (1e-12, 3e-12, 47e-12))
    assert timing.largest_load(t) == approx(47e-12)


@pytest.mark.parametrize("swap", [False, True])
def test_max_transition_takes_the_slower_edge_in_either_order(swap):
    """The slowest transition over both edges: rise slower or fall slower
    gives the same limit; the least of them would be 1.5 ns less."""
    slow, fast = [0.4e-9, 0.8e-9, 1.6e-9], [0.3e-9, 0.5e-9, 0.9e-9]
    t = _one_row(*((fast, slow) if swap else (slow, fast)))
    assert timing.slowest_transition(t) == approx(2.6e-9)


@pytest.mark.parametrize("rows", [(0, 1), (1, 0)])
def test_max_transition_reads_the_slowest_input_row(rows):
    """The slower input row holds the largest transitions, first or last."""
    t = _one_row([0.4e-9, 0.8e-9, 1.6e-9], [0.4e-9, 0.8e-9, 1.6e-9])
    t = ArcTable(t.arc, t.index_1, t.index_2,
                 {n: v[list(rows)] for n, v in t.values.items()})
    assert timing.slowest_transition(t) == approx(2.6e-9)


@pytest.mark.parametrize("swap", [False, True])
def test_the_load_at_a_transition_takes_the_slower_edge_in_either_order(swap):
    """The slower edge (on the slowest row, 1 ns above the first) reaches
    2.2 ns half-way from 2 to 4 pF; the faster edge alone would allow
    4 pF + (2.2 - 1.9) / 0.2 ns/pF."""
    slow, fast = [0.4e-9, 0.8e-9, 1.6e-9], [0.3e-9, 0.5e-9, 0.9e-9]
    t = _one_row(*((fast, slow) if swap else (slow, fast)))
    assert timing.load_at_transition(t, 2.2e-9) == approx(3e-12)
    assert timing.load_at_transition(_one_row(fast, fast), 2.2e-9) == approx(5.5e-12)


@pytest.mark.parametrize("rows", [(0, 1), (1, 0)])
def test_the_load_at_a_transition_reads_the_slowest_input_row(rows):
    """On the slower input row (1 ns above the other), first or last: 3 pF;
    the faster row would give 4 pF + (2.2 - 1.6) / 0.4 ns/pF."""
    t = _one_row([0.4e-9, 0.8e-9, 1.6e-9], [0.4e-9, 0.8e-9, 1.6e-9])
    t = ArcTable(t.arc, t.index_1, t.index_2, {n: v[list(rows)] for n, v in t.values.items()})
    assert timing.load_at_transition(t, 2.2e-9) == approx(3e-12)


def test_the_load_at_a_transition_beyond_the_table_and_below_it():
    t = _one_row([0.1e-9, 0.2e-9, 0.4e-9], [0.1e-9, 0.2e-9, 0.4e-9])
    assert timing.load_at_transition(t, 1.6e-9) == approx(6e-12)   # on the last segment
    # even the smallest load past the limit, its line reaching it below 0: 0
    assert timing.load_at_transition(t, 0.5e-9) == 0.0


def _cell_with(arcs_, caps=("c2p",)):
    return CellTiming(arcs_[0].arc.cell, arcs_, {p: PinCap(3e-14, 3e-14) for p in caps},
                      {p: 2.5e-9 for p in caps})


@pytest.mark.parametrize("swap", [False, True])
def test_a_pin_takes_the_least_limit_of_the_arcs_it_drives(swap):
    """Two arcs that drive one output (none does today; an inout's pad will
    hold the three-state arcs): the least max_capacitance and max_transition,
    whichever comes first."""
    a = _one_row([0.4e-9, 0.8e-9, 1.6e-9], [0.2e-9, 0.3e-9, 0.5e-9], (1e-12, 2e-12, 10e-12))
    b = _one_row([0.4e-9, 0.8e-9, 3.6e-9], [0.2e-9, 0.3e-9, 0.5e-9], (1e-12, 2e-12, 47e-12))
    cell = _cell_with([b, a] if swap else [a, b])
    assert liberty.pin_max_capacitance(cell, "pad") == approx(10e-12)
    assert liberty.pin_max_transition(cell, "pad") == approx(2.6e-9)


@pytest.mark.parametrize("output_first", [False, True])
def test_an_inout_pin_takes_the_least_of_its_input_and_output_limits(output_first):
    """The InOut pad's pad pin reads pad -> p2c (its input axis ends at
    3.5 ns) and is driven by c2p -> pad (its slowest transition): the least
    of the two, whichever is smaller and whichever arc comes first."""
    cell = "sg13g2_IOPadInOut30mA"
    out = ArcTable(Arc(cell, "c2p", "pad"), *_axes_of([0.4e-9, 0.8e-9, 1.6e-9]))
    inp = ArcTable(Arc(cell, "pad", "p2c"), *_axes_of([0.1e-9, 0.2e-9, 0.3e-9]))
    ct = CellTiming(cell, [out, inp] if output_first else [inp, out],
                    {"c2p": PinCap(3e-14, 3e-14), "pad": PinCap(3e-12, 3e-12)},
                    {"c2p": 2.5e-9, "pad": 3.5e-9})
    assert liberty.pin_max_transition(ct, "pad") == approx(2.6e-9)     # the output's
    slow = ArcTable(Arc(cell, "c2p", "pad"), *_axes_of([0.4e-9, 0.8e-9, 9.6e-9]))
    ct.arcs = [slow, inp] if output_first else [inp, slow]
    assert liberty.pin_max_transition(ct, "pad") == approx(3.5e-9)     # the input's
    # with pad -> p2c left out the pad is still an input, on the axis its arc
    # would read; p2c, driven by no written arc, has no limit
    ct.arcs = [slow]
    assert liberty.pin_max_transition(ct, "pad") == approx(3.5e-9)
    assert liberty.pin_max_transition(ct, "p2c") is None
    assert liberty.pin_max_capacitance(ct, "p2c") is None


def _axes_of(row):
    t = _one_row(row, row)
    return t.index_1, t.index_2, t.values


def test_an_input_of_no_written_arc_keeps_its_axis_limit():
    """An input no written arc reads (c2p_en: its three-state arcs are not
    written; the In pad's pad were pad -> p2c left out) still carries the
    last input transition of the axis its arcs take: every input's slew is
    checked.  An output no written arc drives has none."""
    ct = CellTiming("sg13g2_IOPadIn", [], {"pad": PinCap(3e-12, 3e-12)}, {"pad": 3.5e-9})
    assert liberty.pin_max_transition(ct, "pad") == approx(3.5e-9)
    assert liberty.pin_max_transition(ct, "p2c") is None
    assert liberty.pin_max_capacitance(ct, "p2c") is None


def test_a_written_arc_whose_input_has_no_limit_is_refused():
    a = _one_row([0.4e-9, 0.8e-9, 1.6e-9], [0.2e-9, 0.3e-9, 0.5e-9])
    ct = CellTiming(a.arc.cell, [a], {"c2p": PinCap(3e-14, 3e-14)}, {})
    with pytest.raises(ValueError, match="gives its input c2p no max_transition"):
        liberty.pin_max_transition(ct, "pad")


def test_the_pad_loads_reach_the_largest_lumped_load_proved():
    """LIB_PROVED_LOAD is the largest capacitor of the lumped test loads
    (tests/cases/loads/lumped_*.cir, each a capacitor at the pad and nothing
    else), and every pad's load axis ends there, past the kit's own."""
    from conftest import CASES
    caps = []
    for f in sorted((CASES / "loads").glob("lumped_*.cir")):
        elems = [ln.split() for ln in f.read_text().splitlines()
                 if ln.strip() and not ln.startswith(("*", ".")) ]
        assert len(elems) == 1 and elems[0][0].upper().startswith("C"), f.name
        caps.append(float(elems[0][3].lower().rstrip("f").replace("p", "e-12")))
    assert max(caps) == approx(spec.LIB_PROVED_LOAD)
    for cell in spec.LIB_PAD_LOADS:
        t, c = arcs.axes(Arc(cell, "c2p", "pad"))
        assert c == approx(spec.LIB_PAD_LOADS[cell] + (spec.LIB_PROVED_LOAD,))


# --- the written library read back ----------------------------------------------------------

def test_the_library_reads_back_as_the_record(written):
    rec, path = written
    lib = liberty_read.read(path)
    assert lib.name == rec.name
    assert (lib.time_unit, lib.cap_unit) == (1e-9, 1e-12)
    assert lib.voltage_map == approx({"vdd": 1.2, "iovdd": 2.5, "vss": 0, "iovss": 0})
    assert lib.nom_temperature == 25
    # no default: each pin whose slew OpenSTA computes has its own limit
    assert lib.default_max_transition is None
    for c in rec.cells:
        got = lib.cell(c.cell)
        for a in c.arcs:
            t = got.arc(a.arc.related_pin, a.arc.pin)
            assert (t.timing_sense, t.timing_type) == ("positive_unate", "combinational")
            for name in TABLES:
                tab = t.tables[name]
                assert tab.index_1 == approx(a.index_1, rel=1e-5)
                # the external load plus the pin's own capacitance on the
                # table's edge (none but on the InOut pad's pad)
                own = timing.own_capacitance(c, a.arc.pin, timing.EDGE[name])
                assert own == (0.0 if a.arc.pin not in c.caps else approx(
                    getattr(c.caps[a.arc.pin], timing.EDGE[name])))
                assert tab.index_2 == approx(a.index_2 + own, rel=1e-5)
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
            assert pad.max_capacitance == approx(liberty.pin_max_capacitance(c, "pad"), rel=1e-5)
            if not p.receive:
                assert pad.max_capacitance == approx(spec.LIB_PROVED_LOAD, rel=1e-5)
            assert pins["c2p"].max_transition == approx(spec.LIB_C2P_TRANSITIONS[-1])
        if p.enable:    # no written arc reads it: the axis its arcs will take
            assert pins["c2p_en"].max_transition == approx(spec.LIB_C2P_TRANSITIONS[-1])
        assert pad.three_state == ("c2p_en'" if p.enable else None)
        assert pad.max_transition == approx(liberty.pin_max_transition(c, "pad"), rel=1e-5)
        if p.receive:
            assert pins["p2c"].function == "pad" and pins["p2c"].direction == "output"
            assert pins["p2c"].max_capacitance == approx(spec.LIB_P2C_LOADS[-1], rel=1e-5)
            if not p.drive:
                assert pad.max_transition == approx(spec.LIB_PAD_TRANSITIONS[-1])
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


# --- the limits as a chip's STA applies them ---------------------------------------------------

@pytest.mark.parametrize("cell", ["sg13g2_IOPadOut4mA", "sg13g2_IOPadInOut30mA"])
@pytest.mark.parametrize("side", [-1, 1])
def test_opensta_flags_a_pad_just_past_its_limits_and_not_just_inside(written, cell, side):
    """OpenSTA's report_check_types on one pad: a set_load at the pad's
    largest load (liberty.pin_max_load, a chip's external load: OpenSTA adds
    the InOut pad's own capacitance itself) and its c2p's transition at
    max_transition, each 0.1 % inside (nothing flagged) or past (each flagged,
    on its own pin, and nothing else).  (Until issue 47 this test took the
    pin's capacitance off the set_load, and so missed that a chip's set_load
    0.1 % inside 47 pF was flagged.)"""
    rec, path = written
    c = rec.cell(cell)
    load = liberty.pin_max_load(c, "pad")
    tran = liberty.pin_max_transition(c, "c2p")
    k = 1 + side * 1e-3
    got = sta.limit_violations(path, cell, {"c2p": tran * k}, {"pad": load * k})
    inst = sta.instance(cell)
    if side < 0:
        assert got == []
    else:
        assert {(v.limit_name, v.pin) for v in got} >= {
            ("max_capacitance", f"{inst}/pad"), ("max_transition", f"{inst}/c2p")}
        assert all(v.value > v.limit for v in got)
    # each limit alone: only its own pin is flagged
    only_cap = sta.limit_violations(path, cell, {"c2p": tran * 0.5}, {"pad": load * 1.001})
    assert [(v.limit_name, v.pin) for v in only_cap if v.limit_name == "max_capacitance"] == [
        ("max_capacitance", f"{inst}/pad")]
    assert not any(v.pin == f"{inst}/c2p" for v in only_cap)
    only_tran = sta.limit_violations(path, cell, {"c2p": tran * 1.001}, {"pad": load * 0.5})
    assert [(v.limit_name, v.pin) for v in only_tran] == [("max_transition", f"{inst}/c2p")]
