"""One ngspice run of each whole timed path (issues 38 and 47).

A deck of its own (templates/path.cir.j2: it includes no characterisation
template) builds one path of the design (tampad.verify.path_design) from the
kit's transistor netlists: the standard cells' (the flops, the tie cells) and
the pads', with the SDC's load, at one corner's kit sections, supplies and
temperature.  The design's ports are ideal sources in OpenSTA and here alike,
so the paths share nothing but them: each path runs alone, with its own step
and failure, and the decks spread over the workers.

The clock comes in through an In pad (the design's clock path): in the
clock run an ideal source on the port clk drives that pad, whose p2c (ck) is
the clock pin of every flop of the design.  An output run drives its flop's
clock pin with an ideal edge of the SDC's clock transition instead: with the
clock pad and all six flops on its clock net the 4 mA pad's run (1.8 V typ)
read 20 ps less at 8 times the CPU (tampad's README, whole timed paths).

An output run: the reset holds Q low at the operating point and is
released; the clock (the SDC's period and transition) rises twice, the data
high for the first edge and low for the second, so the pad rises after the
first edge and falls after the second.  ngspice's measure gives the path's
delay on each edge (the clock pin's 50 % of vdd to the pad's 50 % of iovdd),
the flop's own (to Q's 50 %), and the pad's 10-90 % edges.

An input run: a board edge (the SDC's input transition) on the pad port
rises, and falls PATH_RX_WINDOW later; the delay on each edge is the port's
50 % of iovdd to the flop's D at 50 % of vdd (the flop's clock held low, as
while data arrives before its edge).  The clock run: the port clk rises and
falls the same way; the delay is the port's 50 % to the clock pins' 50 % of
vdd, OpenSTA's clock latency.

The measured node (the pad, D, or the clock pins) must stand within SETTLED
of its rail before each edge and at the end (each edge settles within its
period or window), and each of its edges must span at least
PATH_EDGE_STEPS steps; else the run fails naming its deck (never a longer
window or a finer step tried again).

The step: the clock's period over PATH_STEPS for an output run, the window
over PATH_RX_STEPS for an input or clock run (tampad.spec says how the
counts were chosen).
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
                    PATH_RX_STEPS, PATH_RX_WINDOW, PATH_STEPS, SETTLED)
from . import loads, path_design, stdcells

TEMPLATES = Path(__file__).parent / "templates"
TEMPLATE = "path.cir.j2"
# s: where the reset's ramp starts, and the clock's (or the board's) first
# 50 % point: the reset's recovery before the first edge is far beyond any
# flop's
T_RESET = 0.5e-9
T_FIRST = 2e-9
# s: an input or clock run's first 50 % point (the run starts at its
# operating point; the ramp, a fraction of this, begins after t = 0)
T_RX = 0.5e-9
MEASURES = ("delay_rise", "delay_fall", "q_rise", "q_fall", "tr_rise", "tr_fall",
            "v_start", "v_high", "v_low")
RX_MEASURES = ("delay_rise", "delay_fall", "tr_rise", "tr_fall", "v_start", "v_high",
               "v_low")
# a pad's nodes as the deck names them (its ports in the kit's order): an
# output path's pad, a receiving pad's (its pad and p2c: the run's own)
NODES = {"vss": "0", "vdd": "core", "iovss": "0", "iovdd": "io", "c2p": "q",
         "c2p_en": "en", "pad": "pad", "p2c": "p2c"}
RX_NODES = {"vss": "0", "vdd": "core", "iovss": "0", "iovdd": "io", "c2p": "lo",
            "c2p_en": "lo"}


def _g(x: float) -> str:
    return f"{x:.9g}"


def name(p: path_design.OutputPath, load: loads.Load, cond: Conditions) -> str:
    return (f"whole path {path_design.FLOP} -> {p.pad} into {load.name}, "
            f"{PATH_STEPS} steps a period: {cond.tag}")


def input_name(p: path_design.InputPath, cond: Conditions) -> str:
    return (f"whole path board -> {p.pad} -> {path_design.FLOP} D, {PATH_RX_STEPS} "
            f"steps a window: {cond.tag}")


def clock_name(c: path_design.ClockPath, cond: Conditions) -> str:
    return (f"whole path clock -> {c.pad} -> the flops' CLK, {PATH_RX_STEPS} steps "
            f"a window: {cond.tag}")


def _render(**ctx) -> str:
    return jinja2.Template((TEMPLATES / TEMPLATE).read_text(),
                           undefined=jinja2.StrictUndefined, trim_blocks=True,
                           lstrip_blocks=True, keep_trailing_newline=True).render(**ctx)


def _common(cond: Conditions, ramp: float) -> dict:
    """What every run's deck holds: the corner's kit sections, supplies and
    temperature, the netlists, the levels, the port's ramp."""
    sec = kit.corner(cond.corner)
    h = stdcells.header(stdcells.liberty(cond.corner))
    return dict(
        flop=path_design.FLOP, slew_pct=f"{100 * h.slew_low:g}-{100 * h.slew_high:g}",
        mos=sec["mos"], res=sec["res"], dio=sec["dio"], dio_lib=kit.RUNTIME_CORNER_DIO,
        io_netlist=kit.IO_NETLIST, stdcell_netlist=stdcells.SPICE, temp=_g(cond.temp),
        vdd=_g(cond.vdd), iovdd=_g(cond.iovdd), pct=f"{100 * DELAY_LEVEL:g}",
        core_mid=_g(DELAY_LEVEL * cond.vdd), io_mid=_g(DELAY_LEVEL * cond.iovdd),
        clk_ramp=_g(ramp))


def deck(p: path_design.OutputPath, load: loads.Load, cond: Conditions,
         steps: int = PATH_STEPS) -> ngspice.Deck:
    """The run of output path p into load at cond (its corner, supplies and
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
    title = name(p, load, cond).replace(f"{PATH_STEPS} steps", f"{steps} steps")
    text = _render(
        **_common(cond, clk_ramp), kind="output", title=title, tie=path_design.TIE_HIGH,
        cell=p.pad, load_name=load.name, load_text=load.deck_text, t_first=_g(T_FIRST),
        period=_g(period), clk_delay=_g(T_FIRST - clk_ramp / 2),
        clk_width=_g(period / 2 - clk_ramp), t_reset=_g(T_RESET),
        t_reset_end=_g(T_RESET + in_ramp), t_data=_g(T_FIRST + period / 4),
        t_data_end=_g(T_FIRST + period / 4 + in_ramp), enable=p.enable, subtie=k.receive,
        pad_nodes=" ".join(NODES[n] for n in k.ports), step=_g(step),
        tstop=_g(t_end + 4 * step), dst="pad", dst_lo=_g(LIB_SLEW_LOW * cond.iovdd),
        dst_hi=_g(LIB_SLEW_HIGH * cond.iovdd), t_before_first=_g(T_FIRST - clk_ramp),
        t_before_second=_g(t_second - clk_ramp), t_end=_g(t_end))
    return ngspice.Deck(title, text, measures=MEASURES)


def _rx(cond: Conditions, pad: str, transition: float, src: str, dst: str,
        steps: int) -> dict:
    """What an input or clock run holds beside _common: the receiving pad's
    nodes (its pad on the port src, its p2c on dst), and the timeline: the
    port rises at T_RX and falls PATH_RX_WINDOW later (50 % points), the run
    ends a window after; the measured node swings over vdd."""
    ramp = stdcells.ramp(transition, stdcells.header(stdcells.liberty(cond.corner)))
    nodes = dict(RX_NODES, pad=src, p2c=dst)
    w = PATH_RX_WINDOW
    step = w / steps
    t_end = T_RX + 2 * w - ramp
    return dict(
        **_common(cond, ramp), cell=pad, src=src, dst=dst,
        pad_nodes=" ".join(nodes[n] for n in kit.pad(pad).ports),
        window=_g(w), t_first=_g(T_RX), t_rise=_g(T_RX - ramp / 2),
        t_rise_end=_g(T_RX + ramp / 2), t_fall=_g(T_RX + w - ramp / 2),
        t_fall_end=_g(T_RX + w + ramp / 2), step=_g(step), tstop=_g(t_end + 4 * step),
        t_before_first=_g(T_RX - ramp), t_before_second=_g(T_RX + w - ramp),
        t_end=_g(t_end), dst_lo=_g(LIB_SLEW_LOW * cond.vdd),
        dst_hi=_g(LIB_SLEW_HIGH * cond.vdd))


def input_deck(p: path_design.InputPath, cond: Conditions,
               steps: int = PATH_RX_STEPS) -> ngspice.Deck:
    """The run of input path p at cond (cond.pad is p's pad), the window over
    steps a step: the board's edge on the pad, p2c on the flop's D."""
    if cond.pad != p.pad:
        raise ValueError(f"conditions of {cond.pad} for the path of {p.pad}")
    title = input_name(p, cond).replace(f"{PATH_RX_STEPS} steps", f"{steps} steps")
    text = _render(**_rx(cond, p.pad, PATH_INPUT_TRANSITION, "pad", "dn", steps),
                   kind="input", title=title, tie=path_design.TIE_LOW,
                   drive_off=p.drive_off)
    return ngspice.Deck(title, text, measures=RX_MEASURES)


def clock_deck(d: path_design.Design, cond: Conditions,
               steps: int = PATH_RX_STEPS) -> ngspice.Deck:
    """The run of d's clock path at cond (cond.pad is the clock's pad), the
    window over steps a step: the clock's edge on the pad, p2c on the clock
    pin of every flop of d."""
    c = d.clock
    if cond.pad != c.pad:
        raise ValueError(f"conditions of {cond.pad} for the clock path of {c.pad}")
    title = clock_name(c, cond).replace(f"{PATH_RX_STEPS} steps", f"{steps} steps")
    text = _render(**_rx(cond, c.pad, PATH_CLOCK_TRANSITION, "clk", "ck", steps),
                   kind="clock", title=title, others=list(d.flops), drive_off=False)
    return ngspice.Deck(title, text, measures=RX_MEASURES)


@dataclass(frozen=True)
class Delay:
    """The run's figures of one path, corner and edge, s: the path's delay
    and, on an output path, the flop's own part of it (None elsewhere)."""
    path: str
    corner: str
    edge: str
    delay: float
    flop: float | None
    cpu_s: float        # the run's ngspice CPU (both edges' run)


def judge(d: ngspice.Deck, r: ngspice.Result, cond: Conditions,
          p: path_design.OutputPath | path_design.InputPath | path_design.ClockPath,
          steps: int | None = None) -> list[Delay]:
    """The run's two edges, once its measured node (an output path's pad, an
    input path's D, the clock pins) stood at its rails before each edge and
    at the end, and each of its edges had PATH_EDGE_STEPS steps."""
    m = r.measures
    output = isinstance(p, path_design.OutputPath)
    swing, what_node = (cond.iovdd, "the pad") if output else (
        cond.vdd, "the flop's D" if isinstance(p, path_design.InputPath)
        else "the clock pins")
    span = PATH_CLOCK_PERIOD if output else PATH_RX_WINDOW
    steps = steps or (PATH_STEPS if output else PATH_RX_STEPS)
    for what, level, rail in (("before the first edge", m["v_start"], 0.0),
                              ("before the second edge", m["v_high"], swing),
                              ("at the run's end", m["v_low"], 0.0)):
        if abs(level - rail) > SETTLED * swing:
            raise ngspice.SimulationError(
                f"deck '{d.name}': {what_node} stands at {level:.6g} V {what}, "
                f"{abs(level - rail) / swing:.3%} of its swing from its rail {rail:g} V "
                f"(at most {SETTLED:.3%}): it has not settled within the "
                + ("clock's period" if output else "window"))
    step = span / steps
    fastest = min(m["tr_rise"], m["tr_fall"])
    if fastest / step < PATH_EDGE_STEPS:
        raise ngspice.SimulationError(
            f"deck '{d.name}': an edge of {what_node} of {fastest:.4g} s had "
            f"{fastest / step:.1f} steps of {step:.4g} s, fewer than {PATH_EDGE_STEPS}")
    return [Delay(p.name, cond.corner, edge, m[f"delay_{edge}"],
                  m[f"q_{edge}"] if output else None, r.cpu_s)
            for edge in ("rise", "fall")]


def run(d: path_design.Design, load: loads.Load, conditions: dict[str, Conditions],
        steps: int = PATH_STEPS) -> list[Delay]:
    """Every path of d in each corner (tampad's corner -> the run conditions
    of the chosen supply; any pad's: each path takes its own pad's), both
    edges, corner by corner: the output paths, the input paths, the clock;
    the decks in one run_many."""
    todo = []
    for corner, c in conditions.items():
        def at(pad: str) -> Conditions:
            return Conditions(pad, c.corner, c.iovdd, c.vdd, c.temp)
        for p in d.paths:
            todo.append((p, at(p.pad), deck(p, load, at(p.pad), steps), steps))
        for p in d.inputs:
            todo.append((p, at(p.pad), input_deck(p, at(p.pad)), PATH_RX_STEPS))
        todo.append((d.clock, at(d.clock.pad), clock_deck(d, at(d.clock.pad)),
                     PATH_RX_STEPS))
    results = ngspice.run_many([x for _, _, x, _ in todo])
    return [delay for (p, cond, dk, n), r in zip(todo, results)
            for delay in judge(dk, r, cond, p, n)]
