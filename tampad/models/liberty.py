"""Write a Liberty library from a timing record (tampad.models.timing).

The library says what the kit's pad Liberty says about its definitions: delays
from 50 % to 50 %, slews raw 10-90 % (slew_derate_from_library 1), time in ns
and capacitance in pF; the corner's supplies in voltage_map and its
operating_conditions.  Names as the Liberty reference spells them.  Every
table comes from the record: nothing is read from another library or format.
Each cell's area and cell_footprint are its boundary measured in the kit's
layout (the record's footprints, tampad.kits.layout); after the characterised
cells come the pads every library holds without timing (kit.SUPPLY_PADS).
"""
from __future__ import annotations

import textwrap
from pathlib import Path

import numpy as np

from ..kits import kit
from ..spec import DELAY_LEVEL, LIB_SLEW_HIGH, LIB_SLEW_LOW
from .timing import (TABLES, ArcTable, CellTiming, LibraryRecord, largest_load,
                     load_at_transition, on_total_load, own_capacitance,
                     slowest_transition)

# The library's units, and the factors from the record's SI values to them.
TIME_UNIT, TIME_SCALE = "1ns", 1e9
CAP_UNIT, CAP_SCALE = "(1,pf)", 1e12


def fmt(x: float) -> str:
    """Six significant digits, as the kit's libraries print them."""
    # + 0.0 turns -0.0 into 0.0: a zero prints without a sign (issue 36)
    return f"{x + 0.0:.6g}"


def pct(x: float) -> str:
    return fmt(100 * x)


def _axis(values: np.ndarray, scale: float) -> str:
    return '"' + ", ".join(fmt(v * scale) for v in values) + '"'


def table_lines(name: str, template: str, t: ArcTable) -> list[str]:
    """One table group: its own axes, then a values row per input transition."""
    rows = t.values[name] * TIME_SCALE
    out = [f"{name} ({template}) {{",
           f"  index_1 ({_axis(t.index_1, TIME_SCALE)});",
           f"  index_2 ({_axis(t.index_2, CAP_SCALE)});",
           "  values ( \\"]
    for k, row in enumerate(rows):
        end = ", \\" if k < len(rows) - 1 else " \\"
        out.append('    "' + ", ".join(fmt(v) for v in row) + '"' + end)
    out += ["  );", "}"]
    return out


def template_name(t: ArcTable) -> str:
    return f"delay_template_{len(t.index_1)}x{len(t.index_2)}"


def _templates(rec: LibraryRecord) -> list[str]:
    """One lu_table_template per table shape; every table gives its own axes
    (as the kit's pad -> p2c tables do), the template its variables."""
    seen: dict[str, ArcTable] = {}
    for c in rec.cells:
        for a in c.arcs:
            seen.setdefault(template_name(a), a)
    out = []
    for name, a in sorted(seen.items()):
        out += [f"lu_table_template ({name}) {{",
                "  variable_1 : input_net_transition;",
                "  variable_2 : total_output_net_capacitance;",
                f"  index_1 ({_axis(a.index_1, TIME_SCALE)});",
                f"  index_2 ({_axis(a.index_2, CAP_SCALE)});",
                "}"]
    return out


def _indent(lines: list[str], n: int = 2) -> list[str]:
    return [" " * n + ln if ln else ln for ln in lines]


def _timing(cell: CellTiming, t: ArcTable) -> list[str]:
    out = ["timing () {",
           f'  related_pin : "{t.arc.related_pin}";',
           f"  timing_sense : {t.arc.timing_sense};",
           f"  timing_type : {t.arc.timing_type};"]
    for name in TABLES:
        # index_2 as OpenSTA looks it up: the external load plus an inout
        # pin's own capacitance on the table's edge
        out += _indent(table_lines(name, template_name(t), on_total_load(cell, t, name)))
    return out + ["}"]


def _caps(cell: CellTiming, pin: str) -> list[str]:
    c = cell.caps[pin]
    return [f"capacitance : {fmt(c.capacitance * CAP_SCALE)};",
            f"rise_capacitance : {fmt(c.rise * CAP_SCALE)};",
            f"fall_capacitance : {fmt(c.fall * CAP_SCALE)};"]


# The supplies each signal pin belongs to: the pad side to iovdd/iovss, the
# core side to vdd/vss.
_SUPPLY = {"pad": ("iovdd", "iovss"), "c2p": ("vdd", "vss"), "c2p_en": ("vdd", "vss"),
           "p2c": ("vdd", "vss")}


def _related(pin: str) -> list[str]:
    power, ground = _SUPPLY[pin]
    return [f"related_power_pin : {power};", f"related_ground_pin : {ground};"]


def pin_max_transition(cell: CellTiming, pin: str) -> float | None:
    """A pin's max_transition (README, "Liberty: the limits"), s: as an input
    (every input pin of the record: c2p, c2p_en and the receivers' pad), the
    last input transition of its axis (beyond it OpenSTA would extrapolate
    the arcs that read it; c2p_en's three-state arcs, not written yet, take
    c2p's axis); as the output of written arcs, the slowest transition their
    tables hold; a pin that is both (the InOut pad's pad) the least of the
    two.  None for a pin that is neither (an output no written arc drives):
    no table of it is in the library.  A written arc whose input has no
    max_transition in the record is refused."""
    for a in cell.arcs:
        if a.arc.related_pin not in cell.max_transition:
            raise ValueError(f"{a.arc.name}: the record gives its input "
                             f"{a.arc.related_pin} no max_transition")
    limits = [cell.max_transition[pin]] if pin in cell.max_transition else []
    limits += [slowest_transition(a) for a in cell.arcs if a.arc.pin == pin]
    return min(limits) if limits else None


def pin_max_load(cell: CellTiming, pin: str) -> float | None:
    """The largest external load (a chip's set_load) an output may take, F:
    the least over the written arcs that drive it (one today) of the table's
    largest load and, where the pin's max_transition is less than the
    table's slowest transition (the InOut pad's pad, where its pad -> p2c
    axis ends before its own slowest edge), the load at which the slower edge reaches it (tampad.models.
    timing.load_at_transition), both in the record's external loads.  None
    for a pin no written arc drives."""
    limit = pin_max_transition(cell, pin)
    loads = [min(largest_load(a), load_at_transition(a, limit))
             if limit < slowest_transition(a) else largest_load(a)
             for a in cell.arcs if a.arc.pin == pin]
    return min(loads) if loads else None


def pin_max_capacitance(cell: CellTiming, pin: str) -> float | None:
    """An output's max_capacitance, F, in OpenSTA's terms: it checks the
    total it computes on each edge, the set_load plus the pin's own
    capacitance of that edge (own_capacitance), against one limit, and flags
    the larger.  So the limit is pin_max_load plus the larger of the pin's
    two: a set_load up to pin_max_load is never flagged (nor, by the tables'
    axes, extrapolated or past max_transition), one past it always.  None for
    a pin no written arc drives."""
    load = pin_max_load(cell, pin)
    if load is None:
        return None
    return load + max(own_capacitance(cell, pin, edge) for edge in ("rise", "fall"))


def _limits(cell: CellTiming, pin: str) -> list[str]:
    out = []
    c = pin_max_capacitance(cell, pin)
    if c is not None:
        out.append(f"max_capacitance : {fmt(c * CAP_SCALE)};")
    t = pin_max_transition(cell, pin)
    if t is not None:
        out.append(f"max_transition : {fmt(t * TIME_SCALE)};")
    return out


def _pin(cell: CellTiming, pin: str) -> list[str]:
    p = kit.pad(cell.cell)
    body: list[str] = []
    drives = [a for a in cell.arcs if a.arc.pin == pin]
    is_input = pin in cell.caps
    if pin == "pad":
        body.append(f'direction : {"inout" if p.drive and p.receive else "output" if p.drive else "input"};')
        body.append("is_pad : true;")
    else:
        body.append(f'direction : {"output" if pin == "p2c" else "input"};')
    if pin == "pad" and p.drive:
        body.append('function : "c2p";')
        if p.enable:
            body.append('three_state : "c2p_en\'";')
    if pin == "p2c":
        body.append('function : "pad";')
    body += _related(pin)
    if is_input:
        body += _caps(cell, pin)
    body += _limits(cell, pin)
    for a in drives:
        body += _timing(cell, a)
    return [f"pin ({pin}) {{"] + _indent(body) + ["}"]


def _footprint(rec: LibraryRecord, cell: str) -> list[str]:
    """area (um^2) and cell_footprint from the cell's boundary measured in the
    kit's layout (the record's footprints); a cell without one is refused, so
    that no cell is written without its area."""
    fp = rec.footprints.get(cell)
    if fp is None:
        raise ValueError(f"library {rec.name}: the record has no footprint for {cell} "
                         "(its area from the kit's layout, tampad.kits.layout)")
    if fp.cell != cell:
        raise ValueError(f"library {rec.name}: the footprint given for {cell} is "
                         f"{fp.cell}'s")
    return [f"area : {fmt(fp.area)};", f'cell_footprint : "{fp.name}";']


# What every pad cell is: a pad, not to be touched or used by synthesis.
_PAD_CELL = ["pad_cell : true;", "dont_touch : true;", "dont_use : true;"]


def _pg_pins() -> list[str]:
    """Every pad cell's four supplies, each on its voltage_map name."""
    out = []
    for name, kind in kit.PG_TYPES.items():
        out += [f"pg_pin ({name}) {{", f"  pg_type : {kind};",
                f'  voltage_name : "{name}";', "}"]
    return out


def _cell(cell: CellTiming, rec: LibraryRecord) -> list[str]:
    p = kit.pad(cell.cell)
    body = _footprint(rec, cell.cell) + _PAD_CELL + _pg_pins()
    pins = [n for n in p.ports if n in _SUPPLY]
    for pin in pins:
        body += _pin(cell, pin)
    return [f"cell ({cell.cell}) {{"] + _indent(body) + ["}"]


def _supply_cell(pad: kit.SupplyPad, rec: LibraryRecord) -> list[str]:
    """A pad cell without timing (the supply pads, the analog pad): its area,
    its supplies and its signal pins as the kit's netlist and layout have
    them; no arc, no capacitance (tampad measures none)."""
    body = _footprint(rec, pad.name) + _PAD_CELL + _pg_pins()
    for pin in pad.pins:
        lines = [f"direction : {pin.direction};"]
        if pin.is_pad:
            lines.append("is_pad : true;")
        lines += [f"related_power_pin : {pin.power};",
                  f"related_ground_pin : {pin.ground};"]
        body += [f"pin ({pin.name}) {{"] + _indent(lines) + ["}"]
    return [f"cell ({pad.name}) {{"] + _indent(body) + ["}"]


def not_written(rec: LibraryRecord) -> list[str]:
    """The header's list of the arcs and groups a library of tampad's does not
    hold, each with its reason: a chip's timing engineer reads there what the
    library leaves untimed.  (An arc left out for missing the kit's median
    comes in the record's notes, tampad.models.left_out.)"""
    out = []
    for c in rec.cells:
        if kit.pad(c.cell).enable:
            out.append(
                f"{c.cell} c2p_en -> pad (timing_type three_state_enable and "
                "three_state_disable): not characterised yet (KNOWN_GAPS.md, row "
                "lib.pads). The pad pin's three_state \"c2p_en'\" says when the pad "
                "floats; OpenSTA times no path from c2p_en, whose max_transition is "
                f"c2p's, {fmt(c.max_transition['c2p_en'] * TIME_SCALE)} ns, the axis "
                "those arcs will take.")
    out += ["Power: no leakage_power, internal_power (rise_power, fall_power) or "
            "power_lut_template group and no cell_leakage_power in any cell: tampad "
            "measures no power yet (KNOWN_GAPS.md, row lib.pads).",
            "rise_capacitance_range, fall_capacitance_range: not written; each input "
            "pin's capacitance is one figure an edge, the charge its source delivers "
            "until settled (README, Pin capacitance).",
            "input_voltage, output_voltage (vil, vih, vol, voh): not written; OpenSTA "
            "and Yosys read none, and tampad's IBIS models carry the pads' DC "
            "behaviour.",
            "wire_load, wire_load_selection: not written; a pad's nets are the "
            "chip's, timed from its extraction or set_load.",
            f"{', '.join(kit.SUPPLY_PADS)}: no timing group and no pin capacitance; "
            "tampad characterises none of them (README, Supply and analog pads). "
            "So no sg13g2_IOPadAnalog pad -> pad arc (combinational, from the pin "
            "to itself, which times no path) and no pad -> padres either."]
    return out


def text(rec: LibraryRecord) -> str:
    name = rec.name
    head = [f"{name}: IHP SG13G2 I/O pad cells, written by tampad from its own "
            "ngspice runs of the kit's transistor netlist"
            + (f" (netlist {rec.netlist})" if rec.netlist else " (sg13g2_io.spi)") + ".",
            f"Corner {rec.corner}: vdd {fmt(rec.vdd)} V, iovdd {fmt(rec.iovdd)} V, "
            f"{fmt(rec.temp)} C.", *rec.notes, "Not written, and why:",
            *(f"- {w}" for w in not_written(rec))]
    # a list item's lines indented under its dash
    lines = ["/*"] + [" " + w for h in head
                      for w in textwrap.wrap(h, 76, break_long_words=False,
                                             break_on_hyphens=False,
                                             subsequent_indent="  " * h.startswith("- "))
                      ] + ["*/", ""]
    body = ["delay_model : table_lookup;",
            f'time_unit : "{TIME_UNIT}";',
            'voltage_unit : "1V";',
            'current_unit : "1uA";',
            'pulling_resistance_unit : "1kohm";',
            'leakage_power_unit : "1pW";',
            f"capacitive_load_unit {CAP_UNIT};",
            "nom_process : 1;",
            f"nom_temperature : {fmt(rec.temp)};",
            f"nom_voltage : {fmt(rec.vdd)};",
            f"operating_conditions ({name}) {{",
            "  process : 1;",
            f"  temperature : {fmt(rec.temp)};",
            f"  voltage : {fmt(rec.vdd)};",
            "}",
            f"default_operating_conditions : {name};",
            f"voltage_map (vdd, {fmt(rec.vdd)});",
            f"voltage_map (iovdd, {fmt(rec.iovdd)});",
            "voltage_map (vss, 0);",
            "voltage_map (iovss, 0);"]
    for edge in ("rise", "fall"):
        body += [f"input_threshold_pct_{edge} : {pct(DELAY_LEVEL)};",
                 f"output_threshold_pct_{edge} : {pct(DELAY_LEVEL)};",
                 f"slew_lower_threshold_pct_{edge} : {pct(LIB_SLEW_LOW)};",
                 f"slew_upper_threshold_pct_{edge} : {pct(LIB_SLEW_HIGH)};"]
    # no default_max_transition: every pin whose slew OpenSTA computes carries
    # its own limit (README, "Liberty: the limits"); the kit's 1.2 ns, set at
    # 3.3 V, would flag every pad at a reduced supply
    body += ["slew_derate_from_library : 1;"]
    body += _templates(rec)
    for c in rec.cells:
        body += _cell(c, rec)
    # after the characterised cells, the pads every library holds untimed
    for p in kit.SUPPLY_PADS.values():
        body += _supply_cell(p, rec)
    lines += [f"library ({name}) {{"] + _indent(body) + ["}"]
    return "\n".join(lines) + "\n"


def write(rec: LibraryRecord, folder: Path) -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{rec.name}.lib"
    tmp = path.with_suffix(".lib.tmp")
    tmp.write_text(text(rec))
    tmp.replace(path)
    return path
