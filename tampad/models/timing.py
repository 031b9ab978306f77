"""The timing record: what the Liberty writer writes and the checks read.

Measured once by tampad.characterise.arcs from ngspice runs; every format is
written from this record, never from another format's text.  Times in s,
capacitances in F (the writer converts to the library's units).
"""
from __future__ import annotations

from dataclasses import dataclass, field

import numpy as np

from .footprint import Footprint

# A timing group's tables, as Liberty spells them, in the kit's order.
TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
# Which edge of the output each table describes.
EDGE = {"cell_rise": "rise", "rise_transition": "rise",
        "cell_fall": "fall", "fall_transition": "fall"}
DELAYS = ("cell_rise", "cell_fall")
TRANSITIONS = ("rise_transition", "fall_transition")


@dataclass(frozen=True)
class Arc:
    """A combinational arc of a pad cell: related_pin -> pin."""
    cell: str
    related_pin: str      # the input: 'c2p' or 'pad'
    pin: str              # the output: 'pad' or 'p2c'
    timing_sense: str = "positive_unate"
    timing_type: str = "combinational"

    @property
    def name(self) -> str:
        return f"{self.cell} {self.related_pin}->{self.pin}"


@dataclass
class ArcTable:
    """An arc's four tables on their axes: index_1 the input transition
    (10-90 %), index_2 the output's external load, the capacitor its runs put
    on the output (a chip's set_load); values[table][i, j].  Liberty's
    index_2, total_output_net_capacitance, adds an inout pin's own
    capacitance to it: the writer does (on_total_load)."""
    arc: Arc
    index_1: np.ndarray            # s
    index_2: np.ndarray            # F, external
    values: dict[str, np.ndarray]  # Liberty table name -> s, (len(index_1), len(index_2))

    def __post_init__(self) -> None:
        self.index_1 = np.asarray(self.index_1, float)
        self.index_2 = np.asarray(self.index_2, float)
        shape = (len(self.index_1), len(self.index_2))
        for name in TABLES:
            v = np.asarray(self.values[name], float)
            if v.shape != shape:
                raise ValueError(f"{self.arc.name} {name}: shape {v.shape}, axes {shape}")
            if not np.all(np.isfinite(v)):
                raise ValueError(f"{self.arc.name} {name}: holds a non-finite value")
            self.values[name] = v


@dataclass
class PinCap:
    """An input pin's capacitance from the charge its source delivers over an
    edge until everything has settled (F): rise over the rising edge, fall
    over the falling one.  Liberty's 'capacitance' is their mean."""
    rise: float
    fall: float

    @property
    def capacitance(self) -> float:
        return 0.5 * (self.rise + self.fall)


@dataclass
class CellTiming:
    """A pad cell's timing at one corner: its arcs, its input pins'
    capacitances (the InOut pad's pad pin too, measured as an input) and
    their max_transition."""
    cell: str
    arcs: list[ArcTable]
    caps: dict[str, PinCap]
    # s: each input's max_transition, the last input transition of its axis
    # (2.5 ns on c2p and on c2p_en, whose three-state arcs take c2p's axis;
    # 3.5 ns on the pad, as the kit writes them): beyond it OpenSTA would
    # extrapolate the arc
    max_transition: dict[str, float] = field(default_factory=dict)

    def arc(self, related_pin: str, pin: str) -> ArcTable:
        for a in self.arcs:
            if (a.arc.related_pin, a.arc.pin) == (related_pin, pin):
                return a
        raise KeyError(f"{self.cell} has no arc {related_pin}->{pin}")


@dataclass
class LibraryRecord:
    """One corner's library: its conditions and its cells."""
    corner: str            # typ, min or max (the IBIS corner it shares)
    iovdd: float           # V
    vdd: float             # V
    temp: float            # C
    cells: list[CellTiming]
    netlist: str | None = None          # a netlist given instead of the kit's
    notes: list[str] = field(default_factory=list)   # written as comments
    # cell -> its boundary measured from the kit's layout (tampad.kits.layout):
    # the library's area and cell_footprint; every cell written needs one
    footprints: dict[str, Footprint] = field(default_factory=dict)

    @property
    def name(self) -> str:
        """As the kit names its libraries: sg13g2_io_typ_1p2V_3p3V_25C."""
        kind = {"typ": "typ", "min": "slow", "max": "fast"}[self.corner]
        return f"sg13g2_io_{kind}_{volts(self.vdd)}_{volts(self.iovdd)}_{celsius(self.temp)}"

    def cell(self, name: str) -> CellTiming:
        for c in self.cells:
            if c.cell == name:
                return c
        raise KeyError(f"library {self.name} has no cell {name}")


def volts(v: float) -> str:
    """1.2 -> '1p2V', 3.0 -> '3p0V', 2.25 -> '2p25V' (the kit's spelling)."""
    s = f"{v:.3f}".rstrip("0")
    if s.endswith("."):
        s += "0"
    return s.replace(".", "p") + "V"


def celsius(t: float) -> str:
    """25 -> '25C', -40 -> 'm40C'."""
    s = f"{abs(t):g}".replace(".", "p")
    return ("m" if t < 0 else "") + s + "C"


def largest_load(table: ArcTable) -> float:
    """The largest external load of an arc's table (issue 38), F: up to it
    tampad has measured the arc and checked OpenSTA's reading of it off the
    grid (the last interval among the points); beyond it OpenSTA
    extrapolates.  The pads' load axes reach spec.LIB_PROVED_LOAD, the largest
    lumped load the IBIS models are proved on, at every supply (tampad.
    characterise.arcs.axes), so a chip may load a pad as the IBIS check did.
    (Liberty's max_capacitance adds the pin's own capacitance:
    tampad.models.liberty.pin_max_capacitance.)"""
    return float(np.max(table.index_2))


def own_capacitance(cell: CellTiming, pin: str, edge: str) -> float:
    """F: what OpenSTA adds to a set_load on an output pin's net for the pin
    itself on that output edge ('rise' or 'fall'): an inout pin's
    rise_capacitance on a rising edge, its fall_capacitance on a falling one
    (sta 3.1.0's report_dcalc, on a library with the two unequal, gives
    total_output_net_capacitance = set_load + that edge's capacitance;
    tests/test_liberty_limits.py holds it).  The InOut pad's pad has one,
    measured as an input; 0 for a pin with none (an output alone)."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge '{edge}': 'rise' or 'fall'")
    cap = cell.caps.get(pin)
    return 0.0 if cap is None else float(getattr(cap, edge))


def on_total_load(cell: CellTiming, table: ArcTable, name: str) -> ArcTable:
    """The table as Liberty's table `name` is written: index_2 the total
    output net capacitance OpenSTA looks it up at, the record's external load
    plus the output pin's own capacitance on the table's edge (EDGE), so that
    a set_load of C reads the transistor pad's figures into C, whose
    capacitor the run had."""
    own = own_capacitance(cell, table.arc.pin, EDGE[name])
    return ArcTable(table.arc, table.index_1, table.index_2 + own, dict(table.values))


def slowest_transition(table: ArcTable) -> float:
    """An output pin's max_transition (issue 38): the slowest output transition
    its table holds, over both edges and every input transition, so that a
    pin whose input transition and load stay within their limits never
    violates it, and one driven past them can."""
    return float(max(np.max(table.values[name]) for name in TRANSITIONS))


def load_at_transition(table: ArcTable, limit: float) -> float:
    """The load at which the output's slower edge, at its slowest input
    transition (at each load the largest over the rows: a pin driven within
    its input's max_transition is never slower), reaches limit; linear in the
    load between the table's points and on its end segments beyond them,
    never below 0."""
    x = table.index_2
    least = None
    for name in TRANSITIONS:
        c = _crossing(x, np.max(table.values[name], axis=0), limit)
        least = c if least is None else min(least, c)
    return max(least, 0.0)


def _crossing(x: np.ndarray, y: np.ndarray, level: float) -> float:
    """Where y, linear between its points and extended on its end segments,
    first reaches level (y rises with x)."""
    if len(x) < 2:
        raise ValueError("a load axis of one point has no slope")
    for k in range(len(x) - 1):
        if y[k + 1] >= level or k == len(x) - 2:
            x0, x1, y0, y1 = x[k], x[k + 1], y[k], y[k + 1]
            if y1 == y0:
                raise ValueError("a transition that does not grow with the load")
            return float(x0 + (level - y0) * (x1 - x0) / (y1 - y0))
    raise AssertionError("unreachable")
