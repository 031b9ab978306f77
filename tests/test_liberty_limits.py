"""Liberty part 3 (issue 47): limits that mean what they say, footprints by
function, headers that name what is not written.

- How OpenSTA takes an inout pin's own capacitance, on hand-made libraries
  (tests/cases/liberty/pads_clean.lib with the InOut pad's rise and fall
  capacitance made unequal, in both orders): a set_load plus the output
  edge's own capacitance for the tables, the larger of the two for
  max_capacitance.
- The writer on records of the tests' own numbers: each table's index_2 is
  the external load plus the edge's own capacitance, max_capacitance the
  largest external load plus the larger one, and OpenSTA at a set_load of a
  table's load reads the record's figures there (unequal capacitances, both
  orders).
- The libraries CI writes at 1.8 V, in typ, slow and fast: every limit's
  edges in OpenSTA (spec.LIB_LIMIT_EDGE inside flags nothing, past flags that
  pin alone) on the InOut pad, an Out pad and the In pad; a set_load of the
  smallest load proved gives the independent bench's figures for that
  external load (tampad.verify.arc_reference, max(5 %, 2 ps)); a writer that
  adds no own capacitance, planted in a scratch copy, fails both by value.
- cell_footprint: cells share one exactly when one may replace the other.
- Each header names every arc and group the kit's Liberty has and tampad's
  does not, with its reason.
"""
from __future__ import annotations

import itertools
import re

import numpy as np
import pytest

from tampad import spec
from tampad.kits import kit
from tampad.models import footprint, left_out, liberty, timing
from tampad.models.timing import EDGE, TABLES, ArcTable, CellTiming, PinCap
from tampad.verify import liberty_check, liberty_read, sta

import plant
import test_liberty_writer as tl
from conftest import CASES, ROOT, reduced_conditions
from test_supply_pads import spi_subckts


def approx(expected, rel=1e-6, abs=0.0):
    """pytest.approx with no absolute floor: its default of 1e-12 would pass any
    two values in F, and any two in s within a ps."""
    return pytest.approx(expected, rel=rel, abs=abs)


INOUT, OUT, IN = "sg13g2_IOPadInOut30mA", "sg13g2_IOPadOut4mA", "sg13g2_IOPadIn"
EDGE_K = spec.LIB_LIMIT_EDGE
PF, NS = 1e-12, 1e-9
# the two orders of an inout pin's unequal capacitances: (rise, fall), F
ORDERS = {"rise larger": (0.30e-12, 0.25e-12), "fall larger": (0.25e-12, 0.30e-12)}
NO_OWN_PATCH = CASES / "faults" / "liberty_own_capacitance_not_added.patch"


# --- how OpenSTA takes an inout pin's own capacitance ---------------------------------------

def _clean_with_caps(tmp_path, rise: float, fall: float):
    """pads_clean.lib with the InOut pad's pad pin given these rise and fall
    capacitances (pF) and their mean."""
    text = (CASES / "liberty" / "pads_clean.lib").read_text()
    old = "      capacitance : 0.2893;\n"
    assert text.count(old) == 1
    path = tmp_path / "pads_caps.lib"
    path.write_text(text.replace(old, f"      capacitance : {(rise + fall) / 2:g};\n"
                                      f"      rise_capacitance : {rise:g};\n"
                                      f"      fall_capacitance : {fall:g};\n"))
    return path


@pytest.mark.parametrize("order", ORDERS)
def test_opensta_adds_the_output_edges_own_capacitance(order, tmp_path):
    """report_dcalc's total_output_net_capacitance on the InOut pad: the
    set_load plus rise_capacitance on the rising output, fall_capacitance on
    the falling (tampad.models.timing.own_capacitance), whichever is larger."""
    rise, fall = (c / PF for c in ORDERS[order])
    lib = _clean_with_caps(tmp_path, rise, fall)
    for p in sta.interpolated(lib, INOUT, "c2p", "pad", [(0.4 * NS, 4 * PF)]):
        own = rise if p.out_edge == "rise" else fall
        assert p.net_load == approx(4 * PF + own * PF, rel=1e-6)


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("side", [-1, 1])
def test_opensta_checks_max_capacitance_on_the_larger_own_capacitance(order, side, tmp_path):
    """The pin's max_capacitance (20 pF in the file) against the set_load
    plus the larger of the two: a set_load 0.1 % of the limit below 20 pF
    less the larger one is not flagged, as far above is, at the larger's
    total; the smaller one would leave both unflagged."""
    rise, fall = ORDERS[order]
    lib = _clean_with_caps(tmp_path, rise / PF, fall / PF)
    load = 20 * PF - max(rise, fall) + side * EDGE_K * 20 * PF
    got = [v for v in sta.limit_violations(lib, INOUT, {"c2p": 0.1 * NS}, {"pad": load})
           if v.limit_name == "max_capacitance"]
    if side < 0:
        assert got == []
    else:
        assert [(v.pin, v.limit) for v in got] == [(f"{sta.instance(INOUT)}/pad",
                                                    approx(20 * PF))]
        assert got[0].value == approx(load + max(rise, fall), rel=1e-5)


# --- the writer, on records of the tests' own numbers ----------------------------------------

def _inout(rise: float, fall: float):
    """The synthetic record and its InOut pad, the pad pin's capacitances set."""
    rec = tl.record()
    c = rec.cell(INOUT)
    c.caps["pad"] = PinCap(rise, fall)
    return rec, c


@pytest.mark.parametrize("order", ORDERS)
def test_each_table_is_written_on_its_edges_total_load(order):
    """c2p -> pad's rise tables on the external loads plus rise_capacitance,
    its fall tables plus fall_capacitance (exchanging them fails in either
    order); p2c, an output alone, on its loads as they are."""
    rise, fall = ORDERS[order]
    rec, c = _inout(rise, fall)
    a = c.arc("c2p", "pad")
    for name in TABLES:
        got = timing.on_total_load(c, a, name)
        own = rise if EDGE[name] == "rise" else fall
        assert got.index_2 == approx(a.index_2 + own)
        assert got.index_1 == approx(a.index_1) and got.values[name] is a.values[name]
    p = c.arc("pad", "p2c")
    assert timing.on_total_load(c, p, "cell_rise").index_2 == approx(p.index_2)
    # the written file holds them so
    t = liberty_read.parse(liberty.text(rec))
    pad = next(g for g in next(g for g in t.sub("cell") if g.args == [INOUT]).sub("pin")
               if g.args == ["pad"])
    tables = {g.kind: g for g in pad.sub("timing")[0].groups}
    for name in TABLES:
        written = np.array([float(x) for x in tables[name].complex("index_2")[0].split(",")])
        own = rise if EDGE[name] == "rise" else fall
        assert written * PF == approx(a.index_2 + own, rel=1e-5)


@pytest.mark.parametrize("order", ORDERS)
def test_max_capacitance_adds_the_larger_own_capacitance(order):
    """The largest external load plus the larger of the pin's two
    capacitances, in either order (the smaller would flag nothing 0.1 %
    past); an Out pad's pad, with none, is its largest load."""
    rise, fall = ORDERS[order]
    _, c = _inout(rise, fall)
    load = liberty.pin_max_load(c, "pad")
    assert liberty.pin_max_capacitance(c, "pad") == approx(load + 0.30e-12)
    out = tl.record().cell(OUT)
    assert liberty.pin_max_capacitance(out, "pad") == approx(liberty.pin_max_load(out, "pad"))


@pytest.mark.parametrize("order", ORDERS)
def test_a_set_load_reads_the_records_figures_at_that_external_load(order, tmp_path):
    """OpenSTA on the written library at a set_load of one of the record's
    loads: the record's delay and slew at that load, both edges, whichever
    capacitance is larger (its own capacitance added by OpenSTA, not
    subtracted by the test)."""
    rise, fall = ORDERS[order]
    rec, c = _inout(rise, fall)
    path = liberty.write(rec, tmp_path)
    a = c.arc("c2p", "pad")
    for j in (0, 3, len(a.index_2) - 1):
        got = sta.interpolated(path, INOUT, "c2p", "pad", [(a.index_1[2], a.index_2[j])])
        for p in got:
            d, s = ("cell_rise", "rise_transition") if p.out_edge == "rise" else \
                ("cell_fall", "fall_transition")
            assert p.delay == approx(a.values[d][2, j], rel=1e-5)
            assert p.slew == approx(a.values[s][2, j], rel=1e-5)


# --- the edges, shared by the synthetic library and CI's ---------------------------------------

def _limits(c: CellTiming) -> tuple[dict, dict]:
    """(pin -> max_transition) of every pin a port drives, (pin -> largest
    external load) of every pin a port loads, as the library says them."""
    s = sta.cell_spec(c.cell)
    tran = {p: liberty.pin_max_transition(c, p) for p in s.inputs + s.inouts}
    load = {p: liberty.pin_max_load(c, p) for p in s.outputs + s.inouts}
    assert None not in tran.values() and None not in load.values(), (tran, load)
    return tran, load


def _edges(path, c: CellTiming) -> dict:
    """OpenSTA's violations with every input transition and external load
    EDGE_K inside its limit ('inside'), and with each one alone EDGE_K past
    (('transition', pin), ('load', pin)) -> (limit, pin) pairs flagged."""
    tran, load = _limits(c)
    t_in = {p: v * (1 - EDGE_K) for p, v in tran.items()}
    l_in = {p: v * (1 - EDGE_K) for p, v in load.items()}
    flags = lambda vs: {(v.limit_name, v.pin.split("/")[1]) for v in vs}
    out = {"inside": flags(sta.limit_violations(path, c.cell, t_in, l_in))}
    for p, v in tran.items():
        out["transition", p] = flags(sta.limit_violations(
            path, c.cell, dict(t_in, **{p: v * (1 + EDGE_K)}), l_in))
    for p, v in load.items():
        out["load", p] = flags(sta.limit_violations(
            path, c.cell, t_in, dict(l_in, **{p: v * (1 + EDGE_K)})))
    return out


def _edge_problems(got: dict) -> list[str]:
    """Why the edges do not hold: a flag inside; past a limit, no flag on its
    pin or a flag on another."""
    bad = [f"inside: {sorted(got['inside'])}"] if got["inside"] else []
    for key, flags in got.items():
        if key == "inside":
            continue
        kind, pin = key
        pins = {p for _, p in flags}
        if pins != {pin}:
            bad.append(f"{kind} past on {pin}: flagged {sorted(flags)}")
        elif kind == "load" and ("max_capacitance", pin) not in flags:
            bad.append(f"load past on {pin}: no max_capacitance ({sorted(flags)})")
        elif kind == "transition" and ("max_transition", pin) not in flags:
            bad.append(f"transition past on {pin}: no max_transition ({sorted(flags)})")
    return bad


@pytest.mark.parametrize("order", ORDERS)
def test_the_edges_on_the_writers_own_numbers(order, tmp_path):
    rise, fall = ORDERS[order]
    rec, _ = _inout(rise, fall)
    path = liberty.write(rec, tmp_path)
    for cell in (INOUT, OUT, IN):
        got = _edges(path, rec.cell(cell))
        assert not _edge_problems(got), (cell, _edge_problems(got))
        # every pin of the cell's ports was taken past its limits
        assert len(got) == 1 + sum(len(x) for x in _limits(rec.cell(cell)))


@pytest.mark.parametrize("case, bad", [
    ({"inside": set(), ("load", "pad"): {("max_capacitance", "pad")}}, []),
    ({"inside": {("max_transition", "pad")}, ("load", "pad"): {("max_capacitance", "pad")}},
     ["inside: [('max_transition', 'pad')]"]),
    ({"inside": set(), ("load", "pad"): set()}, ["load past on pad: flagged []"]),
    ({"inside": set(), ("load", "pad"): {("max_capacitance", "pad"),
                                          ("max_transition", "p2c")}},
     ["load past on pad: flagged [('max_capacitance', 'pad'), ('max_transition', 'p2c')]"]),
    ({"inside": set(), ("load", "pad"): {("max_transition", "pad")}},
     ["load past on pad: no max_capacitance ([('max_transition', 'pad')])"]),
    ({"inside": set(), ("transition", "c2p"): {("max_capacitance", "c2p")}},
     ["transition past on c2p: no max_transition ([('max_capacitance', 'c2p')])"]),
])
def test_the_edge_judge(case, bad):
    """Each way the edges can fail is named, and a clean set passes."""
    assert _edge_problems(case) == bad


# --- CI's libraries at 1.8 V, every corner -------------------------------------------------------

@pytest.fixture(scope="module")
def written_set(reduced):
    """corner -> (the written record, its library)."""
    return {corner: (left_out.written(rec), path) for corner, (rec, path) in reduced.items()}


@pytest.mark.parametrize("corner", ["typ", "min", "max"])
@pytest.mark.parametrize("cell", [INOUT, OUT, IN])
def test_the_limits_at_their_edges_in_every_corner(written_set, corner, cell):
    """Every transition and load a port sets, 0.1 % inside its limit at once:
    nothing flagged; each alone 0.1 % past: its own pin flagged (by that
    limit) and no other.  On the InOut pad the set_load is the external
    load, OpenSTA adding the pad's own capacitance as a chip's STA does."""
    rec, path = written_set[corner]
    got = _edges(path, rec.cell(cell))
    assert not _edge_problems(got), "\n".join(_edge_problems(got))


@pytest.fixture(scope="module")
def smallest_load(written_set):
    """corner -> (OpenSTA's points, the bench's figures) for the InOut pad's
    c2p -> pad at a set_load of its smallest load and the second input
    transition of the axis (three fresh bench runs)."""
    out = {}
    for corner, (rec, path) in written_set.items():
        a = rec.cell(INOUT).arc("c2p", "pad")
        point = [(float(a.index_1[1]), float(a.index_2[0]))]
        got = sta.interpolated(path, INOUT, "c2p", "pad", point)
        cond = reduced_conditions(corner)(INOUT)
        out[corner] = (got, liberty_check.reference(cond, a.arc, got))
    return out


@pytest.mark.parametrize("corner", ["typ", "min", "max"])
def test_a_set_load_of_the_smallest_load_gives_the_pads_figures_there(
        written_set, smallest_load, corner):
    """The InOut pad at a set_load of its smallest proved load (1 pF):
    OpenSTA looks each edge up at that load plus the edge's own capacitance,
    the first point of the written axis, and its delay and slew lie within
    max(5 %, 2 ps) of the bench's with a 1 pF capacitor on the pad."""
    rec, _ = written_set[corner]
    c = rec.cell(INOUT)
    got, bench = smallest_load[corner]
    for p in got:
        own = timing.own_capacitance(c, "pad", p.out_edge)
        assert p.net_load == approx(p.load + own, rel=1e-5)
    rows = liberty_check.compare(corner, c.arc("c2p", "pad").arc, got, bench)
    assert sorted(r.table for r in rows) == sorted(TABLES)
    assert all(r.within for r in rows), "\n".join(r.line() for r in rows)


def test_a_writer_that_adds_no_own_capacitance_fails_by_value(written_set, smallest_load,
                                                              tmp_path):
    """The patch (a deliberate test bug) writes index_2 as the external load:
    in every corner OpenSTA then reads the InOut pad 0.25 pF too heavy, so
    its rise_transition at 1 pF misses the bench (about +8 %), and a set_load
    0.1 % inside the largest load is flagged on the pad."""
    assert NO_OWN_PATCH.read_text().startswith("# DELIBERATE TEST BUG")
    paths = plant.libraries_written_by_patched_copy(
        NO_OWN_PATCH, {c: rec for c, (rec, _) in written_set.items()}, tmp_path, ROOT)
    for corner, (rec, _) in written_set.items():
        c = rec.cell(INOUT)
        a = c.arc("c2p", "pad")
        pts, bench = smallest_load[corner]
        got = sta.interpolated(paths[corner], INOUT, "c2p", "pad",
                               [(p.transition, p.load) for p in pts[:1]])
        rows = liberty_check.compare(corner, a.arc, got, bench)
        out = {r.table for r in rows if not r.within}
        assert "rise_transition" in out, (corner, [r.line() for r in rows])
        edges = _edges(paths[corner], c)
        assert ("max_transition", "pad") in edges["inside"] or \
            ("max_capacitance", "pad") in edges["inside"], (corner, edges["inside"])


def test_the_issues_case_is_caught_at_the_edge(tmp_path):
    """Issue 47's own case: an InOut pad whose largest load is 47 pF (its
    input axis not binding, as while pad -> p2c was left out) and whose pad
    takes 0.249 pF.  Written by tampad, a set_load spec.LIB_LIMIT_EDGE inside
    47 pF flags nothing; written without the own capacitance (the patch), it
    reads 47.20 pF past the axis and is flagged, as the issue found.  (0.249
    pF is 0.53 % of 47 pF: an edge 10 times wider would miss it.)"""
    rec, c = _inout(0.249e-12, 0.249e-12)
    c.max_transition["pad"] = 1.0          # no input limit below the output's
    assert liberty.pin_max_load(c, "pad") == approx(spec.LIB_PROVED_LOAD)
    clean = liberty.write(rec, tmp_path)
    faulty = plant.libraries_written_by_patched_copy(NO_OWN_PATCH, {0: rec}, tmp_path,
                                                     ROOT)[0]
    at = ({"c2p": spec.LIB_C2P_TRANSITIONS[-1] * (1 - EDGE_K)},
          {"pad": spec.LIB_PROVED_LOAD * (1 - EDGE_K)})
    assert sta.limit_violations(clean, INOUT, *at) == []
    got = sta.limit_violations(faulty, INOUT, *at)
    assert [(v.limit_name, v.pin) for v in got] == [
        ("max_transition", f"{sta.instance(INOUT)}/pad")], got


# --- cell_footprint by function ---------------------------------------------------------------

def _signature(lib: liberty_read.Library, cell: str, spi: dict):
    """What may not differ between cells that replace one another: a timed
    cell's pins, their directions, functions and three_state, and its arcs'
    kinds, as the library says them; an untimed cell (no function in the
    library) its circuit, the kit's .spi body without instance names."""
    pins = lib.cell(cell).pins
    arcs = sorted((t.related_pin, n, t.timing_type, t.timing_sense)
                  for n, p in pins.items() for t in p.timings)
    if cell in kit.PADS:
        return ("timed", tuple(sorted((n, p.direction, p.function, p.three_state, p.is_pad)
                                      for n, p in pins.items())), tuple(arcs))
    ports, body = spi[cell]
    return ("untimed", ports, tuple(sorted(tuple(w[1:]) for w in body)))


def test_cells_share_a_footprint_exactly_when_one_may_replace_the_other(tmp_path):
    """In a written library, two cells have one cell_footprint if and only if
    they have one outline and one signature (_signature): the three Out pads
    share one, and each other cell has its own."""
    rec = tl.record()
    path = liberty.write(rec, tmp_path)
    lib = liberty_read.read(path)
    top = liberty_read.parse(path.read_text())
    fp = {g.args[0]: g.simple("cell_footprint") for g in top.sub("cell")}
    assert set(fp) == set(kit.CHARACTERISED) | set(kit.SUPPLY_PADS)
    spi = spi_subckts()
    sig = {c: (rec.footprints[c].width_nm, rec.footprints[c].height_nm,
               _signature(lib, c, spi)) for c in fp}
    for a, b in itertools.combinations(fp, 2):
        assert (fp[a] == fp[b]) == (sig[a] == sig[b]), (a, fp[a], b, fp[b])
    groups = {}
    for c, name in fp.items():
        groups.setdefault(name, []).append(c)
    assert groups.pop("pad_out_80x180") == ["sg13g2_IOPadOut4mA", "sg13g2_IOPadOut16mA",
                                            "sg13g2_IOPadOut30mA"]
    assert all(len(g) == 1 for g in groups.values()), groups


def test_every_cell_written_has_a_function_and_no_function_is_unused():
    named = set(kit.PADS) | set(footprint.UNTIMED_FUNCTIONS)
    assert named == set(kit.CHARACTERISED) | set(kit.SUPPLY_PADS)
    used = {footprint.function(c) for c in kit.PADS}
    assert used == set(footprint.SIGNAL_FUNCTIONS.values())
    # one word a function: no two kinds of cell under one name
    assert len(set(footprint.UNTIMED_FUNCTIONS.values())) == len(footprint.UNTIMED_FUNCTIONS)
    assert not set(footprint.UNTIMED_FUNCTIONS.values()) & used


# --- the header names what is not written ------------------------------------------------------

def _kinds(g, out=None) -> set[str]:
    out = set() if out is None else out
    out.add(g.kind)
    for s in g.groups:
        _kinds(s, out)
    return out


def _header(text: str) -> str:
    m = re.match(r"/\*(.*?)\*/", text, re.S)
    assert m, "no header comment"
    return " ".join(m.group(1).split())


def unnamed(kit_text: str, ours: str) -> list[str]:
    """Every group kind the kit's library holds and ours does not, and every
    arc (related_pin -> pin, timing_type) of one of our cells the kit has and
    ours does not, that our header does not name."""
    kit_lib = liberty_read.parse(kit_text, "kit")
    our_lib = liberty_read.parse(ours, "ours")
    head = _header(ours)
    out = [f"group {k}" for k in sorted(_kinds(kit_lib) - _kinds(our_lib))
           if not re.search(rf"\b{k}\b", head)]
    kit_read = liberty_read.library(kit_lib)
    our_read = liberty_read.library(our_lib)
    for cell in our_read.cells:
        if cell not in kit_read.cells:
            continue
        arcs = lambda lib: {(t.related_pin, n, t.timing_type)
                            for n, p in lib.cell(cell).pins.items() for t in p.timings}
        for related, pin, kind in sorted(arcs(kit_read) - arcs(our_read)):
            if not (f"{cell} {related} -> {pin}" in head and re.search(rf"\b{kind}\b", head)):
                out.append(f"arc {cell} {related} -> {pin} {kind}")
    return out


@pytest.fixture(scope="module")
def kit_typ() -> str:
    return kit.io_liberty(spec.LIBERTIES["typ"][0]).read_text()


def test_the_header_names_every_arc_and_group_not_written(kit_typ):
    """Against the kit's typ Liberty (read in place): its three-state arcs,
    power, wire-load and voltage groups are each named in our header; and
    no group the header says is not written is in the library's body."""
    text = liberty.text(tl.record())
    assert unnamed(kit_typ, text) == []
    body = text.split("*/", 1)[1]
    for word in ("three_state_enable", "three_state_disable", "internal_power",
                 "leakage_power", "cell_leakage_power", "power_lut_template",
                 "rise_capacitance_range", "input_voltage", "output_voltage", "wire_load"):
        assert word in _header(text) and not re.search(rf"\b{word}\b", body), word
    for line in liberty.not_written(tl.record()):
        assert " ".join(line.split()) in _header(text)


@pytest.mark.parametrize("drop, names", [
    ("Power:", ["group fall_power", "group internal_power", "group leakage_power",
                "group power_lut_template", "group rise_power"]),
    ("c2p_en -> pad", ["arc sg13g2_IOPadInOut30mA c2p_en -> pad three_state_disable",
                       "arc sg13g2_IOPadInOut30mA c2p_en -> pad three_state_enable"]),
    ("wire_load,", ["group wire_load", "group wire_load_selection"]),
])
def test_a_header_without_a_line_is_caught(kit_typ, drop, names, monkeypatch):
    """The header's line of one item taken out: the check names exactly what
    it covered."""
    full = liberty.not_written
    monkeypatch.setattr(liberty, "not_written",
                        lambda rec: [w for w in full(rec) if drop not in w])
    assert unnamed(kit_typ, liberty.text(tl.record())) == names
