"""One ngspice run of each whole timed path (issue 38).

A deck of its own (templates/path.cir.j2: it includes no characterisation
template) builds one output path of the design (tampad.verify.path_design)
from the kit's transistor netlists: the standard cells' (the flop, the tie
cell) and the pads', with the SDC's load, at one corner's kit sections,
supplies and temperature.  The design's ports are ideal sources in OpenSTA
and here alike, so the paths share nothing but them: each path runs alone,
with its own step and failure, and the four paths' decks spread over the
workers (one deck of the four would run at the 4 mA pad's edges and the
30 mA pads' steps at once).

The run: the reset holds Q low at the operating point and is released; the
clock (the SDC's period and transition) rises twice, the data high for the
first edge and low for the second, so the pad rises after the first edge and
falls after the second.  ngspice's measure gives the path's delay on each
edge (the clock's 50 % of vdd to the pad's 50 % of iovdd), the flop's own
(to Q's 50 %), and the pad's 10-90 % edges.  The pad must stand within
SETTLED of its rail before each clock edge and at the end (each edge settles
within the clock's period, or the SDC's period is too short for the pad),
and each pad edge must span at least PATH_EDGE_STEPS steps; else the run
fails naming its deck (never a longer window or a finer step tried again).

The step: the clock's period over PATH_STEPS (tampad.spec says how the count
was chosen).
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import jinja2

from ..characterise import ngspice
from ..characterise.measure import Conditions
from ..kits import kit
from ..spec import (DELAY_LEVEL, LIB_SLEW_HIGH, LIB_SLEW_LOW, PATH_CLOCK_PERIOD,
                    PATH_CLOCK_TRANSITION, PATH_EDGE_STEPS, PATH_INPUT_TRANSITION,
                    PATH_STEPS, SETTLED)
from . import loads, path_design, stdcells

TEMPLATES = Path(__file__).parent / "templates"
TEMPLATE = "path.cir.j2"
# s: where the reset's ramp starts, and the clock's first 50 % point: the
# reset's recovery before the first edge is far beyond any flop's
T_RESET = 0.5e-9
T_FIRST = 2e-9
MEASURES = ("delay_rise", "delay_fall", "q_rise", "q_fall", "tr_rise", "tr_fall",
            "v_start", "v_high", "v_low")
# the pad's nodes as the deck names them (its ports in the kit's order)
NODES = {"vss": "0", "vdd": "core", "iovss": "0", "iovdd": "io", "c2p": "q",
         "c2p_en": "en", "pad": "pad", "p2c": "p2c"}


def _g(x: float) -> str:
    return f"{x:.9g}"


def name(p: path_design.OutputPath, load: loads.Load, cond: Conditions) -> str:
    return (f"whole path {path_design.FLOP} -> {p.pad} into {load.name}, "
            f"{PATH_STEPS} steps a period: {cond.tag}")


def deck(p: path_design.OutputPath, load: loads.Load, cond: Conditions,
         steps: int = PATH_STEPS) -> ngspice.Deck:
    """The run of path p into load at cond (its corner, supplies and
    temperature; cond.pad is p's pad), the period over steps a step."""
    if cond.pad != p.pad:
        raise ValueError(f"conditions of {cond.pad} for the path of {p.pad}")
    h = stdcells.header(stdcells.liberty(cond.corner))
    clk_ramp = stdcells.ramp(PATH_CLOCK_TRANSITION, h)
    in_ramp = stdcells.ramp(PATH_INPUT_TRANSITION, h)
    period = PATH_CLOCK_PERIOD
    step = period / steps
    t_second = T_FIRST + period
    t_end = t_second + period - clk_ramp
    k = kit.pad(p.pad)
    sec = kit.corner(cond.corner)
    title = name(p, load, cond).replace(f"{PATH_STEPS} steps", f"{steps} steps")
    text = jinja2.Template((TEMPLATES / TEMPLATE).read_text(),
                           undefined=jinja2.StrictUndefined, trim_blocks=True,
                           lstrip_blocks=True, keep_trailing_newline=True).render(
        title=title, flop=path_design.FLOP, tie=path_design.TIE_HIGH, cell=p.pad,
        load_name=load.name, load_text=load.deck_text,
        slew_pct=f"{100 * h.slew_low:g}-{100 * h.slew_high:g}",
        mos=sec["mos"], res=sec["res"], dio=sec["dio"], dio_lib=kit.RUNTIME_CORNER_DIO,
        io_netlist=kit.IO_NETLIST, stdcell_netlist=stdcells.SPICE, temp=_g(cond.temp),
        vdd=_g(cond.vdd), iovdd=_g(cond.iovdd), t_first=_g(T_FIRST), period=_g(period),
        clk_delay=_g(T_FIRST - clk_ramp / 2), clk_ramp=_g(clk_ramp),
        clk_width=_g(period / 2 - clk_ramp),
        t_reset=_g(T_RESET), t_reset_end=_g(T_RESET + in_ramp),
        t_data=_g(T_FIRST + period / 4), t_data_end=_g(T_FIRST + period / 4 + in_ramp),
        enable=p.enable, subtie=k.receive,
        pad_nodes=" ".join(NODES[n] for n in k.ports),
        step=_g(step), tstop=_g(t_end + 4 * step),
        pct=f"{100 * DELAY_LEVEL:g}", clk_mid=_g(DELAY_LEVEL * cond.vdd),
        pad_mid=_g(DELAY_LEVEL * cond.iovdd), pad_lo=_g(LIB_SLEW_LOW * cond.iovdd),
        pad_hi=_g(LIB_SLEW_HIGH * cond.iovdd),
        t_before_first=_g(T_FIRST - clk_ramp), t_before_second=_g(t_second - clk_ramp),
        t_end=_g(t_end))
    return ngspice.Deck(title, text, measures=MEASURES)


@dataclass(frozen=True)
class Delay:
    """The run's figures of one path, corner and pad edge, s: the path's delay
    from the clock's edge and the flop's own part of it."""
    path: str
    corner: str
    edge: str
    delay: float
    flop: float
    cpu_s: float        # the run's ngspice CPU (both edges' run)


def judge(d: ngspice.Deck, r: ngspice.Result, cond: Conditions, p: path_design.OutputPath,
          steps: int = PATH_STEPS) -> list[Delay]:
    """The run's two edges, once the pad stood at its rails before each clock
    edge and at the end, and each of its edges had PATH_EDGE_STEPS steps."""
    m = r.measures
    swing = cond.iovdd
    for what, level, rail in (("before the first clock edge", m["v_start"], 0.0),
                              ("before the second clock edge", m["v_high"], swing),
                              ("at the run's end", m["v_low"], 0.0)):
        if abs(level - rail) > SETTLED * swing:
            raise ngspice.SimulationError(
                f"deck '{d.name}': the pad stands at {level:.6g} V {what}, "
                f"{abs(level - rail) / swing:.3%} of its swing from its rail {rail:g} V "
                f"(at most {SETTLED:.3%}): it has not settled within the clock's "
                "period")
    step = PATH_CLOCK_PERIOD / steps
    fastest = min(m["tr_rise"], m["tr_fall"])
    if fastest / step < PATH_EDGE_STEPS:
        raise ngspice.SimulationError(
            f"deck '{d.name}': a pad edge of {fastest:.4g} s had {fastest / step:.1f} "
            f"steps of {step:.4g} s, fewer than {PATH_EDGE_STEPS}")
    return [Delay(p.name, cond.corner, edge, m[f"delay_{edge}"], m[f"q_{edge}"], r.cpu_s)
            for edge in ("rise", "fall")]


def run(d: path_design.Design, load: loads.Load, conditions: dict[str, Conditions],
        steps: int = PATH_STEPS) -> list[Delay]:
    """Every path of d in each corner (tampad's corner -> the run conditions
    of the chosen supply; any pad's: each path takes its own pad's), both
    edges, corner by corner and path by path; the decks in one run_many."""
    todo = []
    for corner, c in conditions.items():
        for p in d.paths:
            cond = Conditions(p.pad, c.corner, c.iovdd, c.vdd, c.temp)
            todo.append((p, cond, deck(p, load, cond, steps)))
    results = ngspice.run_many([x for _, _, x in todo])
    return [delay for (p, cond, dk), r in zip(todo, results)
            for delay in judge(dk, r, cond, p, steps)]
