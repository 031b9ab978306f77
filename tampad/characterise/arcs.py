"""Characterise the pads' Liberty arcs: the ngspice runs behind one library.

One deck per grid point (input transition, load) gives both edges of an arc:
a rising then a falling input ramp, each measured by ngspice's .measure
(cell_rise, cell_fall, rise_transition, fall_transition) and each lasting
until the output has reached its rail.  The input source's charge over each
edge gives the input pin's capacitance (the kit's "charge over the edge").

Windows and steps by count: each arc and corner is first probed at its
fastest input and its smallest and largest load (a coarse step, the window
doubled until every edge has been measured); each point then runs for its
delay plus SETTLE_TAUS time constants of its output edge, at a largest step
of LIB_STEP_POINTS per time constant, and is run again in a doubled window
where its output has not reached its rail (tampad.characterise.windows).
"""
from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

from ..kits import kit
from ..models import left_out
from ..models.timing import TABLES, Arc, ArcTable, CellTiming, LibraryRecord, PinCap
from ..spec import (DELAY_LEVEL, LIB_C2P_TRANSITIONS, LIB_P2C_LOADS, LIB_PAD_LOADS,
                    LIB_PAD_TRANSITIONS, LIB_CHARGE_STEPS, LIB_PROBE_STEP, LIB_PROVED_LOAD,
                    LIB_RX_TRANSITIONS, LIB_SLEW_HIGH, LIB_SLEW_LOW,
                    LIB_STEP_POINTS, SETTLE_TAUS, SETTLED, WAVE_WINDOW_MIN)
from . import decks, ngspice, steps, windows
from .measure import Conditions

TEMPLATE = "arc.cir.j2"
# The first ramp starts here: the run's DC operating point holds until then.
T_START = 0.1e-9
# An RC edge's 10-90 % time over its time constant (ln 9).
TAU_PER_TRANSITION = 1 / math.log((1 - LIB_SLEW_LOW) / LIB_SLEW_LOW)
TIMED = TABLES
CHARGE = ("i_low0", "i_high", "i_low", "q_rise", "q_fall")
LEVELS = ("v_high", "v_low")


def arcs(cell: str) -> list[Arc]:
    """The combinational arcs of part 1: c2p -> pad of every driver, pad ->
    p2c of every receiver."""
    p = kit.pad(cell)
    out = []
    if p.drive:
        out.append(Arc(p.name, "c2p", "pad"))
    if p.receive:
        out.append(Arc(p.name, "pad", "p2c"))
    return out


def axes(arc: Arc) -> tuple[tuple[float, ...], tuple[float, ...]]:
    """An arc's axes: input transitions (10-90 %), loads.  The kit's, and a
    pad's loads go on to LIB_PROVED_LOAD (issue 38: max_capacitance is the
    axis' last load, and a chip may load a pad as the IBIS check did); a
    receiver's pad transitions take LIB_RX_TRANSITIONS among the kit's (issue
    47: its delay bends with the input's slope, and no interval may be too
    long for OpenSTA's straight line)."""
    tins, loads = kit_axes(arc)
    if arc.related_pin == "c2p":
        loads = loads + tuple(c for c in (LIB_PROVED_LOAD,) if c > loads[-1])
    if arc.related_pin == "pad":
        tins = tuple(sorted(set(tins) | set(LIB_RX_TRANSITIONS)))
    return tins, loads


def kit_axes(arc: Arc) -> tuple[tuple[float, ...], tuple[float, ...]]:
    """The kit's own axes of an arc (its libraries' index_1 and index_2)."""
    if arc.related_pin == "c2p":
        return LIB_C2P_TRANSITIONS, LIB_PAD_LOADS[arc.cell]
    return LIB_PAD_TRANSITIONS, LIB_P2C_LOADS


def input_pins(cell: str) -> tuple[str, ...]:
    """The pins whose capacitance the library gives: every input, and the
    InOut pad's pad pin (an input when disabled)."""
    p = kit.pad(cell)
    return tuple(n for n in ("c2p", "c2p_en", "pad") if n in p.ports
                 and (n != "pad" or p.receive))


def ramp(tin: float) -> float:
    """The linear ramp (0-100 %) whose 10-90 % time is tin."""
    return tin / (LIB_SLEW_HIGH - LIB_SLEW_LOW)


@dataclass(frozen=True)
class Timeline:
    """Where a run's two edges lie: each ramp, then half seconds of settling."""
    tin: float
    half: float

    @property
    def t_rise(self) -> float:
        return T_START

    @property
    def t_fall(self) -> float:
        return T_START + ramp(self.tin) + self.half

    @property
    def t_end(self) -> float:
        return self.t_fall + ramp(self.tin) + self.half


def _swings(cond: Conditions, related: str, out: str) -> tuple[float, float]:
    rail = {"c2p": cond.vdd, "c2p_en": cond.vdd, "pad": cond.iovdd, "p2c": cond.vdd}
    return rail[related], rail[out]


def deck(cond: Conditions, related: str, out: str, tin: float, c_load: float,
         half: float, maxstep: float, *, timed: bool = True,
         label: str = "arc") -> ngspice.Deck:
    """One run: related's rising then falling ramp (tin, 10-90 %) into c_load on
    out.  timed: it measures the arc's four tables; else the input pin's
    charge over each edge (related 'c2p_en': the InOut pad's enable, c2p held
    low, the load on the pad)."""
    v_in, v_out = _swings(cond, related, out)
    tl = Timeline(tin, half)
    r = ramp(tin)
    points = [(0.0, 0.0), (tl.t_rise, 0.0), (tl.t_rise + r, v_in),
              (tl.t_fall, v_in), (tl.t_fall + r, 0.0)]
    held = decks.pwl(decks.held_points(0.0))
    src = {"c2p": "vc2p", "pad": "vpad", "c2p_en": "ven"}[related]
    if related == "c2p":
        driver = decks.transistor(held)
    elif related == "pad":
        driver = decks.transistor("0", enabled=False)
    else:
        driver = decks.transistor("0", en=held)
    name = (f"Liberty {label} {related}->{out}, tin {tin * 1e9:g} ns, "
            f"{c_load * 1e12:g} pF: {cond.tag}")
    t_end = tl.t_end
    return decks.deck(
        TEMPLATE, name, driver=driver, related=related, out=out, src=src,
        held=held, c_load=decks.num(c_load), ramp=decks.num(r),
        t_rise=decks.num(tl.t_rise), t_fall=decks.num(tl.t_fall),
        t_end=decks.num(t_end), half=decks.num(half),
        tstop=decks.num(t_end + maxstep), maxstep=decks.num(maxstep),
        edge=decks.alter_pwl(src, points), timed=timed,
        in_mid=decks.num(v_in * DELAY_LEVEL), out_mid=decks.num(v_out * DELAY_LEVEL),
        out_lo=decks.num(v_out * LIB_SLEW_LOW), out_hi=decks.num(v_out * LIB_SLEW_HIGH),
        measures=LEVELS if timed else CHARGE,
        optional=TIMED if timed else (), batch=True, **cond.common)


def unsettled(d: ngspice.Deck, r: ngspice.Result, cond: Conditions, out: str) -> str | None:
    """Why a timed run is not to be trusted yet: an edge never measured, or an
    output short of its rail where its half ends (beyond SETTLED of its swing)."""
    missing = [t for t in TIMED if t not in r.measures]
    if missing:
        return f"deck '{d.name}': {', '.join(missing)} not measured"
    v = _swings(cond, "c2p", out)[1]
    off = max(abs(r.measures["v_high"] - v), abs(r.measures["v_low"]))
    if off > SETTLED * v:
        return (f"deck '{d.name}': the output ends its half {off * 1e3:.3g} mV from "
                f"its rail (more than {SETTLED:g} of {v:g} V)")
    return None


@dataclass
class Probe:
    """An arc's coarse run at the fastest input and its two extreme loads: its
    delays and output transitions, linear in the load between them."""
    loads: tuple[float, float]
    delay: tuple[float, float]        # the later of the two edges, s
    slow: tuple[float, float]         # the slower output transition, s
    fast: tuple[float, float]         # the faster output transition, s

    def at(self, which: str, c: float) -> float:
        y = getattr(self, which)
        (c0, c1), (y0, y1) = self.loads, y
        return max(min(y0, y1), y0 + (c - c0) * (y1 - y0) / (c1 - c0))


def _probe_jobs(cond: Conditions, arc: Arc) -> list[windows.Job]:
    # the kit's extreme loads: a point beyond them (LIB_PROVED_LOAD) is
    # planned on the probe's line, which the transition follows (linear in the
    # load), and its own run is doubled where it has not settled
    tins, loads = kit_axes(arc)
    jobs = []
    for c in (loads[0], loads[-1]):
        def make(w, c=c):
            return [deck(cond, arc.related_pin, arc.pin, tins[0], c, w,
                         LIB_PROBE_STEP, label="probe")]

        def why(res, w, c=c):
            r = res[0]
            missing = [t for t in TIMED if t not in r.measures]
            return f"probe at {c * 1e12:g} pF: {', '.join(missing)} not measured" \
                if missing else None
        jobs.append(windows.Job("liberty probe", WAVE_WINDOW_MIN, make, why))
    return jobs


def _probe(results: list[ngspice.Result], loads: tuple[float, float]) -> Probe:
    m = [r.measures for r in results]
    return Probe(loads,
                 tuple(max(x["cell_rise"], x["cell_fall"]) for x in m),
                 tuple(max(x["rise_transition"], x["fall_transition"]) for x in m),
                 tuple(min(x["rise_transition"], x["fall_transition"]) for x in m))


def plan(probe: Probe, tin: float, c: float) -> tuple[float, float]:
    """A point's first half period (after its ramp) and its largest step."""
    tau_slow = probe.at("slow", c) * TAU_PER_TRANSITION
    tau_fast = probe.at("fast", c) * TAU_PER_TRANSITION
    half = probe.at("delay", c) + ramp(tin) / 2 + SETTLE_TAUS * tau_slow
    return half, steps.step_of(tau_fast, count=LIB_STEP_POINTS)


@dataclass(frozen=True)
class Grid:
    """Which grid points of each arc's axes to run: positions into index_1 and
    index_2 (None: all of them); kit: positions into the kit's own axes
    (kit_axes) instead of tampad's, for the comparisons against the kit."""
    index_1: tuple[int, ...] | None = None
    index_2: tuple[int, ...] | None = None
    kit: bool = False

    def of(self, arc: Arc) -> tuple[np.ndarray, np.ndarray]:
        t, c = kit_axes(arc) if self.kit else axes(arc)
        pick = (lambda ax, k: np.array(ax) if k is None else np.array([ax[i] for i in k]))
        return pick(t, self.index_1), pick(c, self.index_2)


FULL = Grid()
# The kit's own grid points of every arc (its 7 input transitions, its 6
# loads), for the comparisons against the kit.
KIT_POINTS = Grid(kit=True)


@dataclass
class Request:
    """One library to characterise: its cells, each cell's run conditions
    (cond_of(cell): one corner's supplies and temperature for all), the corner,
    the grid, and the netlist when it is not the kit's.  An arc left out of
    every library (tampad.models.left_out) is run only where left_out_too
    says so: the comparison against the kit's tables measures what it misses
    by; a library to be written has no use for its grid (its probes still
    plan the pad pin's capacitance run)."""
    cells: list[str]
    cond_of: object
    corner: str
    grid: Grid = FULL
    netlist: str | None = None
    left_out_too: bool = False

    def timed(self, cell: str) -> list[Arc]:
        """The arcs of cell whose grid this request runs."""
        return [a for a in arcs(cell) if self.left_out_too or left_out.in_set(a)]

    def conditions(self) -> dict[str, Conditions]:
        conds = {c: self.cond_of(c) for c in self.cells}
        for c in conds.values():
            c.validate()
        first = next(iter(conds.values()))
        for c in conds.values():
            if (c.corner, c.iovdd, c.vdd, c.temp, c.netlist) != (
                    first.corner, first.iovdd, first.vdd, first.temp, first.netlist):
                raise ValueError("a library holds one corner's conditions")
        if first.corner != self.corner:
            raise ValueError(f"a {self.corner} library of {first.corner} runs")
        return conds


def characterise(cells: list[str], cond_of, corner: str, grid: Grid = FULL,
                 netlist: str | None = None, left_out_too: bool = False) -> LibraryRecord:
    """One corner's library record (characterise_many of one)."""
    return characterise_many([Request(cells, cond_of, corner, grid, netlist,
                                      left_out_too)])[0]


def characterise_many(requests: list[Request]) -> list[LibraryRecord]:
    """Each request's library record.  Every round of runs (the probes, the
    pins' charges, the grid) goes out for all requests at once."""
    conds = [r.conditions() for r in requests]
    arc_list = [(k, conds[k][cell], a) for k, r in enumerate(requests)
                for cell in r.cells for a in arcs(cell)]
    # probes: every arc's two
    outs = windows.settled([j for _, cond, a in arc_list for j in _probe_jobs(cond, a)])
    probes = {}
    for n, (k, cond, a) in enumerate(arc_list):
        _, loads = kit_axes(a)
        probes[k, a] = _probe([o.results[0] for o in outs[2 * n:2 * n + 2]],
                              (loads[0], loads[-1]))
    caps = pin_caps([(k, cell, conds[k][cell]) for k, r in enumerate(requests)
                     for cell in r.cells], probes)
    # the grid: one job a point
    jobs, where = [], []
    for k, cond, a in arc_list:
        if a not in requests[k].timed(a.cell):
            continue
        # c, the run's capacitor, is the external load (a chip's set_load);
        # the writer adds an inout pin's own capacitance to index_2
        # (tampad.models.timing.own_capacitance), not the run
        tins, loads = requests[k].grid.of(a)
        for i, tin in enumerate(tins):
            for j, c in enumerate(loads):
                half, step = plan(probes[k, a], tin, c)
                jobs.append(_point_job(cond, a, tin, c, half, step))
                where.append((k, a, i, j))
    outs = windows.settled(jobs)
    tables: dict[tuple[int, Arc], dict[str, np.ndarray]] = {}
    for (k, a, i, j), o in zip(where, outs):
        tins, loads = requests[k].grid.of(a)
        vals = tables.setdefault((k, a), {t: np.zeros((len(tins), len(loads)))
                                          for t in TABLES})
        m = o.results[0].measures
        for t in TABLES:
            vals[t][i, j] = m[t]
    out = []
    for k, r in enumerate(requests):
        cells_out = []
        for cell in r.cells:
            ats = [ArcTable(a, *r.grid.of(a), tables[k, a]) for a in r.timed(cell)]
            cells_out.append(CellTiming(cell, ats, caps[k, cell], {
                pin: axes(Arc(cell, "c2p" if pin == "c2p_en" else pin, "p2c"))[0][-1]
                for pin in input_pins(cell)}))
        first = conds[k][r.cells[0]]
        out.append(LibraryRecord(r.corner, first.iovdd, first.vdd, first.temp,
                                 cells_out, netlist=r.netlist))
    from ..kits import layout   # each cell's area and footprint: the kit's layout
    layout.add_footprints(out)
    return out


def pin_caps(cells: list[tuple[int, str, Conditions]],
             probes: dict[tuple[int, Arc], Probe]) -> dict[tuple[int, str], dict[str, PinCap]]:
    """Each input pin's capacitance from its own run, at the slowest input
    transition of its axis (the charge until settled does not depend on the
    edge; the slow ramp is the cheapest to integrate) into the smallest load.
    cells: (request, cell, its conditions)."""
    todo = []
    for k, cell, cond in cells:
        for pin in input_pins(cell):
            a = Arc(cell, "c2p" if pin == "c2p_en" else pin,
                    "pad" if pin != "pad" else "p2c")
            tins, loads = axes(a)
            half, _ = plan(probes[k, a], tins[-1], loads[0])
            todo.append((k, cell, cond, pin, tins[-1],
                         _cap_job(cond, pin, a.pin, tins[-1], loads[0], half)))
    outs = windows.settled([j for *_, j in todo])
    caps: dict[tuple[int, str], dict[str, PinCap]] = {(k, cell): {} for k, cell, _ in cells}
    for (k, cell, cond, pin, tin, _), o in zip(todo, outs):
        v = _swings(cond, pin, "pad")[0]
        caps[k, cell][pin] = pin_cap(o.results[0].measures, v, Timeline(tin, o.window),
                                     o.results[0].name)
    return caps


def _point_job(cond: Conditions, a: Arc, tin: float, c: float, half: float,
               step: float) -> windows.Job:
    def make(w):
        return [deck(cond, a.related_pin, a.pin, tin, c, w, step, label="arc")]

    def why(res, w):
        return unsettled(make(w)[0], res[0], cond, a.pin)
    return windows.Job("liberty arc", half, make, why)


def _cap_job(cond: Conditions, pin: str, out: str, tin: float, c: float,
             half: float) -> windows.Job:
    """An input pin's charge run: its step resolves what the charge's integral
    must follow (LIB_CHARGE_STEPS over the input ramp); its half is the arc's,
    from the probe."""
    step = steps.step_of(ramp(tin), count=LIB_CHARGE_STEPS)

    def make(w):
        return [deck(cond, pin, out, tin, c, w, step, timed=False, label="pin charge")]
    return windows.Job("liberty pin charge", half, make, lambda res, w: None)


def pin_cap(m: dict[str, float], v: float, tl: Timeline, name: str) -> PinCap:
    """An input pin's capacitance from its source's charge over each edge.
    ngspice's i(V) flows into the source's + node from the circuit, so the
    charge into the pin is its negative.  The DC current where each half
    ends (leakage) is taken off: the level before the edge until the ramp's
    middle, the level after it from there."""
    mid = ramp(tl.tin) / 2
    leak_rise = m["i_low0"] * mid + m["i_high"] * (tl.t_fall - tl.t_rise - mid)
    leak_fall = m["i_high"] * mid + m["i_low"] * (tl.t_end - tl.t_fall - mid)
    rise = -(m["q_rise"] - leak_rise) / v
    fall = (m["q_fall"] - leak_fall) / v
    for what, c in (("rising", rise), ("falling", fall)):
        if not c > 0:
            raise ngspice.SimulationError(
                f"deck '{name}': the pin's capacitance over its {what} edge is {c:g} F: "
                "the charge its source delivered does not follow the edge")
    return PinCap(rise, fall)
