"""The padded design whose whole paths are timed (issue 38), and its SDC.

One structural Verilog module, TOP.  Each pad whose c2p -> pad arc the
libraries hold has an output path: a kit flop (FLOP, its reset on the port
RESET, its data on the port DATA, clocked from the port CLOCK) drives the
pad's c2p, and the pad's pad is a top-level port loaded by the SDC's load.
The InOut pad drives with c2p_en high, from a kit tie cell (TIE_HIGH); its
p2c stays unconnected.  The ngspice decks (tampad.verify.path_bench) build
each path from the same description, so every pin OpenSTA loads is loaded in
the run as well.

Input paths (a pad's pad -> p2c -> a core flop) need the pad -> p2c arc,
which every library leaves out today (tampad.models.left_out): each receiver
stands in the design as a path waiting for that arc, with the reason.  When
the arc is written (left_out.in_set), design() refuses to go on until the
input paths' bench and OpenSTA report are built: an input path is then the
next thing to add, and no check passes without it.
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
TIE_HIGH = "sg13g2_tiehi"
TIE_PIN = "L_HI"
CLOCK, DATA, RESET = "clk", "d", "rst_n"
PREFIX = "sg13g2_IOPad"


class PathError(RuntimeError):
    """The paths cannot be built or checked as asked; says why."""


@dataclass(frozen=True)
class OutputPath:
    """A kit flop -> the pad's c2p -> pad -> the load on a top-level port."""
    pad: str

    @property
    def name(self) -> str:
        """The pad's short name: Out4mA, InOut30mA."""
        return self.pad[len(PREFIX):]

    @property
    def flop(self) -> str:
        return f"u_ff_{self.name}"

    @property
    def instance(self) -> str:
        return f"u_pad_{self.name}"

    @property
    def q(self) -> str:
        return f"q_{self.name}"

    @property
    def port(self) -> str:
        return f"pad_{self.name}"

    @property
    def enable(self) -> bool:
        """The pad has c2p_en, held high by the tie cell."""
        return kit.pad(self.pad).enable

    @property
    def direction(self) -> str:
        """The port's direction: the pad pin's own (the InOut pad's is inout)."""
        return "inout" if kit.pad(self.pad).receive else "output"


@dataclass(frozen=True)
class WaitingPath:
    """An input path not built: the arc it needs, and why no library holds it."""
    pad: str
    arc: Arc
    why: str


@dataclass(frozen=True)
class Design:
    paths: tuple[OutputPath, ...]
    waiting: tuple[WaitingPath, ...]

    def path(self, name: str) -> OutputPath:
        for p in self.paths:
            if name in (p.name, p.pad):
                return p
        raise KeyError(f"no output path of {name} in the design")


def design(written: Callable[[Arc], bool] = left_out.in_set) -> Design:
    """The paths of the pads tampad characterises: an output path for each
    driver whose c2p -> pad arc is written, a waiting input path for each
    receiver whose pad -> p2c arc is not.  written(arc): whether the set's
    libraries hold the arc (tampad.models.left_out.in_set, the writer's rule)."""
    outs, waiting = [], []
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
                raise PathError(
                    f"{arc.name} is now written, and the input paths (pad -> p2c -> "
                    "a core flop) are not built yet: build their bench and OpenSTA "
                    "report in tampad.verify.paths before the check runs again")
            waiting.append(WaitingPath(pad, arc, left_out.note(arc)))
    return Design(tuple(outs), tuple(waiting))


def verilog(d: Design) -> str:
    """The design as one structural Verilog module (no power pins)."""
    ports = [CLOCK, DATA, RESET] + [p.port for p in d.paths]
    lines = ["// tampad: the whole timed paths of issue 38, each a kit flop -> the",
             "// pad's c2p -> pad -> a top-level port (tampad.verify.path_design)",
             f"module {TOP} (", ",\n".join(f"  {p}" for p in ports), ");",
             f"  input {CLOCK};", f"  input {DATA};", f"  input {RESET};"]
    lines += [f"  {p.direction} {p.port};" for p in d.paths]
    lines += [f"  wire {p.q};" for p in d.paths]
    if any(p.enable for p in d.paths):
        lines.append("  wire en_high;")
        lines.append(f"  {TIE_HIGH} u_tie_high (.{TIE_PIN}(en_high));")
    for p in d.paths:
        lines.append(f"  {FLOP} {p.flop} (.CLK({CLOCK}), .D({DATA}), .RESET_B({RESET}), "
                     f".Q({p.q}));")
        en = ", .c2p_en(en_high)" if p.enable else ""
        lines.append(f"  {p.pad} {p.instance} (.c2p({p.q}){en}, .pad({p.port}));")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


# --- the SDC --------------------------------------------------------------------------

def _ns(s: float) -> str:
    """s in the libraries' time unit (1 ns), as the SDC writes it."""
    return f"{s * 1e9:.6g}"


def sdc(d: Design, load_c: float) -> str:
    """The SDC of the paths (tampad.spec's PATH_* values), in the units of the
    first library OpenSTA reads (the kit's standard cells: ns and pF)."""
    pads = " ".join(p.port for p in d.paths)
    inouts = " ".join(p.port for p in d.paths if p.direction == "inout")
    ins = " ".join(x for x in (DATA, RESET, inouts) if x)
    return "\n".join([
        "# tampad: the SDC of the whole timed paths (tampad.spec, PATH_*)",
        f"create_clock -name {CLOCK} -period {_ns(PATH_CLOCK_PERIOD)} [get_ports {CLOCK}]",
        f"set_clock_transition {_ns(PATH_CLOCK_TRANSITION)} [get_clocks {CLOCK}]",
        f"set_input_transition {_ns(PATH_INPUT_TRANSITION)} [get_ports {{{DATA} {RESET}}}]",
        # an inout pad port is an input too: constrained, it starts no path
        # (its pad -> p2c arc is not written)
        f"set_input_delay {_ns(PATH_IO_DELAY)} -clock {CLOCK} [get_ports {{{ins}}}]",
        f"set_output_delay {_ns(PATH_IO_DELAY)} -clock {CLOCK} [get_ports {{{pads}}}]",
        f"set_load {load_c * 1e12:.6g} [get_ports {{{pads}}}]",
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
