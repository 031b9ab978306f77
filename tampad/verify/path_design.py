"""The padded design whose whole paths are timed (issues 38 and 47), and its SDC.

One structural Verilog module, TOP.  The chip's clock comes in on the port
CLOCK through an In pad (CLOCK_PAD, u_pad_clk) whose p2c is the clock net
of every flop (clk_core): the clock path.  Each pad whose c2p -> pad arc the
libraries hold has an output path: a kit flop (FLOP, its reset on the port
RESET, its data on the port DATA) drives the pad's c2p, and the pad's pad is
a top-level port loaded by the SDC's load.  The InOut pad drives with c2p_en
high, from a kit tie cell (TIE_HIGH); its p2c, which the output path does
not use, goes out on a port of its own (an output pin that drives nothing
would be an endpoint that nothing constrains).  Each pad whose pad -> p2c arc
the libraries hold has an input path: a board edge on a top-level port into
the pad's pad -> p2c -> a kit flop's D; the InOut pad of an input path is an
instance of its own with its driver off (c2p and c2p_en low, from TIE_LOW),
and each input flop's Q goes out on a port.  The ngspice decks
(tampad.verify.path_bench) build each path from the same description, so
every pin OpenSTA loads is loaded in the run as well.

A receiver whose pad -> p2c arc no library holds (tampad.models.left_out)
stands in the design as an input path waiting for that arc, with the reason;
the clock cannot wait: without the In pad's arc no flop is clocked, and the
design refuses.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from typing import Callable

from ..kits import kit
from ..models import left_out
from ..models.timing import Arc
from ..spec import (PATH_CLOCK_PERIOD, PATH_CLOCK_TRANSITION, PATH_DERATE,
                    PATH_INPUT_TRANSITION, PATH_IO_DELAY)
from . import loads

TOP = "tampad_paths"
# A D flop of the kit with an active-low reset and Q alone: the reset holds
# every path's Q low at the run's operating point, so each run starts from a
# known state (a latch's DC state is either).
FLOP = "sg13g2_dfrbpq_1"
FLOP_PINS = ("CLK", "D", "RESET_B", "Q")
TIE_HIGH, TIE_LOW = "sg13g2_tiehi", "sg13g2_tielo"
TIE_PIN = "L_HI"
TIE_LOW_PIN = "L_LO"
CLOCK, DATA, RESET = "clk", "d", "rst_n"
PREFIX = "sg13g2_IOPad"
# The chip's clock comes in through an In pad to every flop's clock pin.
CLOCK_PAD = "sg13g2_IOPadIn"
CLOCK_NET = "clk_core"


class PathError(RuntimeError):
    """The paths cannot be built or checked as asked; says why."""


@dataclass(frozen=True)
class _PadPath:
    """What an output and an input path name alike, from the path's name: its
    flop, its pad's instance and the pad's top-level port."""
    pad: str

    @property
    def name(self) -> str:
        raise NotImplementedError

    @property
    def flop(self) -> str:
        return f"u_ff_{self.name}"

    @property
    def instance(self) -> str:
        return f"u_pad_{self.name}"

    @property
    def port(self) -> str:
        return f"pad_{self.name}"


@dataclass(frozen=True)
class OutputPath(_PadPath):
    """A kit flop -> the pad's c2p -> pad -> the load on a top-level port."""

    @property
    def name(self) -> str:
        """The pad's short name: Out4mA, InOut30mA."""
        return self.pad[len(PREFIX):]

    @property
    def q(self) -> str:
        return f"q_{self.name}"

    @property
    def enable(self) -> bool:
        """The pad has c2p_en, held high by the tie cell."""
        return kit.pad(self.pad).enable

    @property
    def direction(self) -> str:
        """The port's direction: the pad pin's own (the InOut pad's is inout)."""
        return "inout" if kit.pad(self.pad).receive else "output"

    @property
    def p2c_port(self) -> str | None:
        """The port the pad's unused p2c goes out on (a receiving pad's), or None."""
        return f"p2c_{self.name}" if kit.pad(self.pad).receive else None


@dataclass(frozen=True)
class InputPath(_PadPath):
    """A board edge on a top-level port -> the pad's pad -> p2c -> a kit
    flop's D (its Q out on a port of its own)."""

    @property
    def name(self) -> str:
        """in_ and the pad's short name: in_In, in_InOut30mA."""
        return "in_" + self.pad[len(PREFIX):]

    @property
    def p2c(self) -> str:
        return f"p2c_{self.name}"

    @property
    def q_port(self) -> str:
        return f"q_{self.name}"

    @property
    def drive_off(self) -> bool:
        """The pad can drive: its c2p and c2p_en held low by the tie cell.  Its
        port is then an input all the same (OpenSTA takes an inout port whose
        driver is held off as an output no clock reaches: an unconstrained
        endpoint)."""
        return kit.pad(self.pad).drive


@dataclass(frozen=True)
class ClockPath:
    """The chip's clock: the port CLOCK -> an In pad's pad -> p2c -> the
    clock pin of every flop of the design."""
    pad: str = CLOCK_PAD
    name: str = "clock"
    instance: str = "u_pad_clk"
    port: str = CLOCK
    net: str = CLOCK_NET


@dataclass(frozen=True)
class WaitingPath:
    """An input path not built: the arc it needs, and why no library holds it."""
    pad: str
    arc: Arc
    why: str


@dataclass(frozen=True)
class Design:
    paths: tuple[OutputPath, ...]
    waiting: tuple[WaitingPath, ...] = ()
    inputs: tuple[InputPath, ...] = ()
    clock: ClockPath = ClockPath()

    def path(self, name: str) -> OutputPath:
        for p in self.paths:
            if name in (p.name, p.pad):
                return p
        raise KeyError(f"no output path of {name} in the design")

    @property
    def flops(self) -> tuple[str, ...]:
        """Every flop of the design, each clocked from the clock net: the
        output paths' then the input paths'."""
        return tuple(p.flop for p in self.paths) + tuple(p.flop for p in self.inputs)


def design(written: Callable[[Arc], bool] = left_out.in_set) -> Design:
    """The paths of the pads tampad characterises: an output path for each
    driver whose c2p -> pad arc is written, an input path for each receiver
    whose pad -> p2c arc is written (a waiting path where it is not), and the
    clock through an In pad.  written(arc): whether the set's libraries hold
    the arc (tampad.models.left_out.in_set, the writer's rule)."""
    clock = Arc(CLOCK_PAD, "pad", "p2c")
    if not written(clock):
        raise PathError(f"{clock.name} is not written: the chip's clock comes in "
                        "through that pad, and no flop of the design is clocked")
    outs, ins, waiting = [], [], []
    for pad in kit.CHARACTERISED:
        p = kit.pad(pad)
        if p.drive:
            arc = Arc(pad, "c2p", "pad")
            if not written(arc):
                raise PathError(f"{arc.name} is not written: the paths have no "
                                "output path to time through it")
            outs.append(OutputPath(pad))
        if p.receive:
            arc = Arc(pad, "pad", "p2c")
            if written(arc):
                ins.append(InputPath(pad))
            else:
                waiting.append(WaitingPath(pad, arc, left_out.note(arc)))
    return Design(tuple(outs), tuple(waiting), tuple(ins))


def verilog(d: Design) -> str:
    """The design as one structural Verilog module (no power pins)."""
    ports = [CLOCK, DATA, RESET] + [p.port for p in d.paths] + \
        [p.p2c_port for p in d.paths if p.p2c_port] + \
        [x for p in d.inputs for x in (p.port, p.q_port)]
    lines = ["// tampad: the whole timed paths of issues 38 and 47: the clock through an",
             "// In pad to every flop; each output path a kit flop -> the pad's c2p ->",
             "// pad -> a top-level port; each input path a top-level port -> the pad's",
             "// pad -> p2c -> a kit flop's D (tampad.verify.path_design)",
             f"module {TOP} (", ",\n".join(f"  {p}" for p in ports), ");",
             f"  input {CLOCK};", f"  input {DATA};", f"  input {RESET};"]
    lines += [f"  {p.direction} {p.port};" for p in d.paths]
    lines += [f"  output {p.p2c_port};" for p in d.paths if p.p2c_port]
    for p in d.inputs:
        lines += [f"  input {p.port};", f"  output {p.q_port};"]
    lines.append(f"  wire {d.clock.net};")
    lines += [f"  wire {p.q};" for p in d.paths]
    lines += [f"  wire {p.p2c};" for p in d.inputs]
    if any(p.enable for p in d.paths):
        lines.append("  wire en_high;")
    if any(p.drive_off for p in d.inputs):
        lines.append("  wire en_low;")
    lines.append(f"  {d.clock.pad} {d.clock.instance} (.p2c({d.clock.net}), "
                 f".pad({d.clock.port}));")
    if any(p.enable for p in d.paths):
        lines.append(f"  {TIE_HIGH} u_tie_high (.{TIE_PIN}(en_high));")
    if any(p.drive_off for p in d.inputs):
        lines.append(f"  {TIE_LOW} u_tie_low (.{TIE_LOW_PIN}(en_low));")
    for p in d.paths:
        lines.append(f"  {FLOP} {p.flop} (.CLK({d.clock.net}), .D({DATA}), "
                     f".RESET_B({RESET}), .Q({p.q}));")
        en = ", .c2p_en(en_high)" if p.enable else ""
        p2c = f", .p2c({p.p2c_port})" if p.p2c_port else ""
        lines.append(f"  {p.pad} {p.instance} (.c2p({p.q}){en}{p2c}, .pad({p.port}));")
    for p in d.inputs:
        off = ".c2p(en_low), .c2p_en(en_low), " if p.drive_off else ""
        lines.append(f"  {p.pad} {p.instance} ({off}.p2c({p.p2c}), .pad({p.port}));")
        lines.append(f"  {FLOP} {p.flop} (.CLK({d.clock.net}), .D({p.p2c}), "
                     f".RESET_B({RESET}), .Q({p.q_port}));")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


# --- the SDC --------------------------------------------------------------------------

def _ns(s: float) -> str:
    """s in the libraries' time unit (1 ns), as the SDC writes it."""
    return f"{s * 1e9:.6g}"


def sdc(d: Design, load_c: float) -> str:
    """The SDC of the paths (tampad.spec's PATH_* values), in the units of the
    first library OpenSTA reads (the kit's standard cells: ns and pF)."""
    pads = [p.port for p in d.paths]
    inouts = [p.port for p in d.paths if p.direction == "inout"]
    ins = [DATA, RESET] + inouts + [p.port for p in d.inputs]
    outs = pads + [p.p2c_port for p in d.paths if p.p2c_port] + [p.q_port for p in d.inputs]
    return chip_sdc("the whole timed paths", CLOCK, ins, outs, pads, load_c)


def chip_sdc(what: str, clock: str, ins: list[str], outs: list[str],
             loaded: list[str], load_c: float) -> str:
    """A chip's SDC whose clock comes in on the port clock through an In
    pad: every other input (ins) and output (outs, an inout port in both)
    constrained against it, load_c (F) on the pad ports in loaded."""
    def ports(names: list[str]) -> str:
        return "[get_ports {" + " ".join(names) + "}]"
    return "\n".join([
        f"# tampad: the SDC of {what} (tampad.spec, PATH_*)",
        f"create_clock -name {CLOCK} -period {_ns(PATH_CLOCK_PERIOD)} [get_ports {clock}]",
        # the clock reaches the flops through its In pad: OpenSTA propagates
        # it through the pad, and a propagated clock's port takes its slew
        # from set_input_transition (set_clock_transition is an ideal clock's)
        f"set_propagated_clock [get_clocks {CLOCK}]",
        f"set_input_transition {_ns(PATH_CLOCK_TRANSITION)} [get_ports {clock}]",
        f"set_input_transition {_ns(PATH_INPUT_TRANSITION)} {ports(ins)}",
        f"set_input_delay {_ns(PATH_IO_DELAY)} -clock {CLOCK} {ports(ins)}",
        f"set_output_delay {_ns(PATH_IO_DELAY)} -clock {CLOCK} {ports(outs)}",
        f"set_load {load_c * 1e12:.6g} {ports(loaded)}",
        f"set_timing_derate -early {PATH_DERATE:g}",
        f"set_timing_derate -late {PATH_DERATE:g}",
    ]) + "\n"


# --- the load ---------------------------------------------------------------------------

_C_LINE = re.compile(r"^\s*(c\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.I)
_SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def lumped_capacitance(load: loads.Load) -> float:
    """F: the capacitor of a lumped load, one capacitor from pad to ground
    and nothing else: the set_load OpenSTA takes for it.  PathError for any
    other load."""
    body = [ln for ln in load.text.splitlines()
            if ln.strip() and not ln.lstrip().startswith("*")
            and not re.match(r"\s*\.(subckt|ends)\b", ln, re.I)]
    m = _C_LINE.match(body[0]) if len(body) == 1 else None
    nodes = {m.group(2).lower(), m.group(3).lower()} if m else set()
    if not m or nodes != {"pad", "0"}:
        raise PathError(f"load {load.name}: a path's load is one capacitor from pad "
                        "to ground (the set_load OpenSTA takes), not "
                        + "; ".join(ln.strip() for ln in body))
    v = m.group(4).lower()
    num = re.fullmatch(r"([-+0-9.e]+?)(meg|[fpnum])?f?", v)
    if not num:
        raise PathError(f"load {load.name}: capacitance '{m.group(4)}' is not a number")
    scale = 1e6 if num.group(2) == "meg" else _SUFFIX.get(num.group(2) or "", 1.0)
    c = float(num.group(1)) * scale
    if not c > 0:
        raise PathError(f"load {load.name}: capacitance {c:g} F")
    return c
