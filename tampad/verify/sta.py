"""OpenSTA and Yosys read a Liberty file of the pad cells (issue 16).

Three checks, each a subprocess in a temporary folder of its own (never in the
repository), the library copied in as `library.lib` so no path of the caller's
(a file named `..._error.lib`, say) reaches a log line:

* read_clean: OpenSTA (`sta`, 3.1.0) reads the library, links a netlist that
  instantiates each of its pad cells once (verilog()), constrains every port
  to a virtual clock and reports a path through each arc of each cell
  (templates/sta_read.tcl.j2).
* yosys_read_clean: `yosys -p "read_liberty -lib library.lib"`.  Yosys reads
  the cells' pins and directions and the file's syntax; it does not read the
  timing tables (a values row one number short passes it: OpenSTA is the
  check of the tables).
* interpolated: OpenSTA's own delay and output slew of one arc at given input
  transitions and loads, all points in ONE sta process, a Tcl loop over
  set_input_transition, set_load and report_dcalc
  (templates/sta_interp.tcl.j2).

A check that cannot run fails: a missing program, a non-zero exit, any log
line naming a warning or an error (case-insensitive), a report line or a
report that is not there, each raises StaError naming the library.  No
subprocess is bounded in seconds: sta runs its script with -exit and yosys
its -p commands, both with stdin closed, so neither can wait for input.

The programs: TAMPAD_STA and TAMPAD_YOSYS (a name on the PATH or a path),
read when a check runs; "sta" and "yosys" unless set.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

import jinja2

from ..kits import kit

TEMPLATES = Path(__file__).parent / "templates"
READ_TEMPLATE = "sta_read.tcl.j2"
INTERP_TEMPLATE = "sta_interp.tcl.j2"
TOP = "tampad_pads"
# The decimals OpenSTA prints (report_checks, report_dcalc -digits), in the
# library's own units: a table written with at most this many decimals reads
# back exactly.
DIGITS = 6
# The virtual clock's period, library time units: the paths only need to exist.
PERIOD = 1000
# the library's copy in the run's folder
COPY = "library.lib"
# a log line that fails a check
BAD_LINE = re.compile(r"warning|error", re.IGNORECASE)

EDGES = {"^": "rise", "v": "fall"}


class StaError(RuntimeError):
    """OpenSTA or Yosys could not read a library cleanly; names the library
    and lists every warning or error line."""


# --- the pad cells' signal pins ----------------------------------------------------------

@dataclass(frozen=True)
class CellSpec:
    """A pad cell's signal pins (no power pins) and its arcs (related_pin, pin)."""
    name: str
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]
    inouts: tuple[str, ...]
    arcs: tuple[tuple[str, str], ...]

    def direction(self, pin: str) -> str:
        for d, pins in (("input", self.inputs), ("output", self.outputs),
                        ("inout", self.inouts)):
            if pin in pins:
                return d
        raise KeyError(f"{self.name} has no pin {pin}")

    @property
    def pins(self) -> tuple[str, ...]:
        return self.inputs + self.inouts + self.outputs

    @property
    def wired(self) -> tuple[str, ...]:
        """The pins the netlist puts on ports: every input, and each output
        or inout an arc names.  An untimed one (the analog pad's) on a port
        would be an endpoint that no path reaches, which OpenSTA's
        check_setup warns of; it stays unconnected, as a padframe's own
        untimed pins are to timing."""
        named = {x for a in self.arcs for x in a}
        return tuple(p for p in self.pins if p in self.inputs or p in named)


def _out(name: str) -> CellSpec:
    return CellSpec(name, ("c2p",), ("pad",), (), (("c2p", "pad"),))


# The five pads tampad characterises, as the kit's cells have their pins.
PADS = {c.name: c for c in (
    _out("sg13g2_IOPadOut4mA"), _out("sg13g2_IOPadOut16mA"), _out("sg13g2_IOPadOut30mA"),
    CellSpec("sg13g2_IOPadInOut30mA", ("c2p", "c2p_en"), ("p2c",), ("pad",),
             (("c2p", "pad"), ("pad", "p2c"))),
    CellSpec("sg13g2_IOPadIn", ("pad",), ("p2c",), (), (("pad", "p2c"),)),
)}


def _untimed(pad) -> CellSpec:
    """A pad cell the libraries hold without timing (kit.SUPPLY_PADS): its
    signal pins by direction, no arc.  The supply pads have no signal pin:
    the netlist instantiates them with no connection, as a padframe does
    (their pins are pg_pins)."""
    by = {"input": [], "output": [], "inout": []}
    for pin in pad.pins:
        by[pin.direction].append(pin.name)
    return CellSpec(pad.name, tuple(by["input"]), tuple(by["output"]),
                    tuple(by["inout"]), ())


UNTIMED = {n: _untimed(p) for n, p in kit.SUPPLY_PADS.items()}
# every pad cell a library tampad writes holds
KNOWN = {**PADS, **UNTIMED}


def cell_spec(cell) -> CellSpec:
    """A CellSpec from a CellSpec, a cell's name (one of PADS) or a timing
    record (tampad.models.timing.CellTiming).  A record of one of PADS takes
    PADS' pins (its arcs do not name c2p_en); of another cell, its arcs and
    measured pin capacitances say: a pin that is an arc's input and another's
    output is an inout, an arc's input or a pin with a capacitance an input,
    an arc's output an output."""
    if isinstance(cell, CellSpec):
        return cell
    if isinstance(cell, str):
        if cell not in KNOWN:
            raise KeyError(f"{cell}: not a pad cell tampad knows ({', '.join(KNOWN)}); "
                           "give a CellSpec")
        return KNOWN[cell]
    name = cell.cell
    arcs = tuple((a.arc.related_pin, a.arc.pin) for a in cell.arcs)
    if name in PADS:
        return _written(PADS[name], arcs)
    related = {r for r, _ in arcs}
    driven = {p for _, p in arcs}
    inouts = related & driven
    inputs = (related | set(cell.caps)) - driven
    outputs = driven - related
    return CellSpec(name, tuple(sorted(inputs)), tuple(sorted(outputs)),
                    tuple(sorted(inouts)), arcs)


def _written(known: CellSpec, arcs) -> CellSpec:
    """A pad cell with the arcs its library holds: an output that no arc drives
    (its arc left out, tampad.models.left_out) stays unconnected, so that it is
    no endpoint of the netlist and has no path to report."""
    missing = [a for a in arcs if a not in known.arcs]
    if missing:
        raise ValueError(f"{known.name}: arcs {missing} are not the cell's "
                         f"({known.arcs})")
    driven = {p for _, p in arcs}
    return CellSpec(known.name, known.inputs,
                    tuple(o for o in known.outputs if o in driven), known.inouts,
                    tuple(a for a in known.arcs if a in arcs))


def instance(cell: str) -> str:
    return f"u_{cell}"


def port(cell: str, pin: str) -> str:
    """The top-level port a cell's pin is wired to."""
    return f"{cell}_{pin}"


def verilog(cells: list) -> str:
    """One structural Verilog module, TOP, instantiating each cell once with
    each signal pin on a top-level port of its direction (port()); no power
    pins.  cells: CellSpec, names of PADS or CellTiming records."""
    specs = [cell_spec(c) for c in cells]
    names = [s.name for s in specs]
    if len(set(names)) != len(names):
        raise ValueError(f"a cell given twice: {names}")
    if not specs:
        raise ValueError("no cells")
    ports = [port(s.name, p) for s in specs for p in s.wired]
    lines = [f"// tampad: each pad cell once, its signal pins on ports ({len(specs)} cells)",
             f"module {TOP} (", ",\n".join(f"  {p}" for p in ports), ");"]
    for s in specs:
        for p in s.wired:
            lines.append(f"  {s.direction(p)} {port(s.name, p)};")
    for s in specs:
        conns = ", ".join(f".{p}({port(s.name, p)})" for p in s.wired)
        lines.append(f"  {s.name} {instance(s.name)} ({conns});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


# --- the library's own text: cell names and units ----------------------------------------

_CELL = re.compile(r"^\s*cell\s*\(\s*\"?([A-Za-z_][\w$]*)\"?\s*\)", re.MULTILINE)
_TIME_UNIT = re.compile(r"^\s*time_unit\s*:\s*\"?\s*([0-9.]+)\s*([a-z]+)\s*\"?\s*;",
                        re.MULTILINE | re.IGNORECASE)
_CAP_UNIT = re.compile(r"^\s*capacitive_load_unit\s*\(\s*([0-9.]+)\s*,\s*\"?([a-z]+)\"?\s*\)",
                       re.MULTILINE | re.IGNORECASE)
_PREFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def _si(number: str, unit: str, base: str) -> float:
    unit = unit.lower()
    if not unit.endswith(base) or unit[:-1] not in _PREFIX:
        raise ValueError(f"unit '{number}{unit}' is not a {base} unit")
    return float(number) * _PREFIX[unit[:-1]]


def library_cells(lib_path) -> list[str]:
    """The cell names a library's text defines, in its order."""
    return _CELL.findall(Path(lib_path).read_text())


def library_units(lib_path) -> tuple[float, float]:
    """(time unit in s, capacitance unit in F) from the library's time_unit and
    capacitive_load_unit.  Both must be there: OpenSTA prints report_dcalc's
    tables in them."""
    text = Path(lib_path).read_text()
    t, c = _TIME_UNIT.search(text), _CAP_UNIT.search(text)
    if not t or not c:
        raise StaError(f"{lib_path}: no {'time_unit' if not t else 'capacitive_load_unit'}"
                       " in the library")
    return _si(*t.groups(), "s"), _si(*c.groups(), "f")


def _units_reported(log: str, lib: str) -> tuple[float, float]:
    """The command units OpenSTA's report_units gives (s, F)."""
    found = {}
    for m in re.finditer(r"^\s*(time|capacitance)\s+([0-9.]+)([A-Za-z]+)\s*$", log,
                         re.MULTILINE):
        found[m.group(1)] = _si(m.group(2), m.group(3), "s" if m.group(1) == "time" else "f")
    if set(found) != {"time", "capacitance"}:
        raise StaError(f"sta on {lib}: report_units gave no time or capacitance unit")
    return found["time"], found["capacitance"]


# --- running the programs ---------------------------------------------------------------

def program(tool: str) -> str:
    """The path of sta or yosys (TAMPAD_STA, TAMPAD_YOSYS); StaError in one line
    when it is not there."""
    var = f"TAMPAD_{tool.upper()}"
    name = os.environ.get(var, tool)
    path = shutil.which(name)
    if path is None:
        raise StaError(f"{tool}: program '{name}' not found (set {var} or put it on the PATH)")
    return path


def _render(template: str, **ctx) -> str:
    return jinja2.Template((TEMPLATES / template).read_text(),
                           undefined=jinja2.StrictUndefined, trim_blocks=True,
                           lstrip_blocks=True, keep_trailing_newline=True).render(**ctx)


def _run(cmd: list[str], folder: Path) -> tuple[int, str]:
    """Run in folder, stdin closed, stdout and stderr as one log (in order)."""
    p = subprocess.run(cmd, cwd=folder, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                       stderr=subprocess.STDOUT, text=True)
    return p.returncode, p.stdout


def _judge(tool: str, lib, rc: int, log: str) -> None:
    """StaError listing every warning or error line (the copy's name
    COPY given back as the library's path), or for a non-zero exit."""
    bad = [line.replace(COPY, str(lib)) for line in log.splitlines()
           if BAD_LINE.search(line)]
    if bad or rc != 0:
        what = []
        if rc != 0:
            what.append(f"exit status {rc}")
        if bad:
            what.append(f"{len(bad)} warning/error line{'s' if len(bad) > 1 else ''}")
        raise StaError(f"{tool} on {lib}: {', '.join(what)}" +
                       "".join(f"\n  {line}" for line in bad))


def _sta(lib_path, script: str, netlist: str) -> str:
    """Run one sta script on a copy of the library; the log, judged."""
    exe = program("sta")
    lib = _library(lib_path, "sta")
    with tempfile.TemporaryDirectory(prefix="tampad-sta-") as tmp:
        d = Path(tmp)
        shutil.copyfile(lib, d / COPY)
        (d / "netlist.v").write_text(netlist)
        (d / "run.tcl").write_text(script)
        rc, log = _run([exe, "-no_init", "-no_splash", "-exit", "run.tcl"], d)
    _judge("sta", lib, rc, log)
    if not re.search(r"^tampad-end\b", log, re.MULTILINE):
        raise StaError(f"sta on {lib}: the script did not reach its end")
    return log


def _library(lib_path, tool: str) -> Path:
    """The library's path; StaError in one line when there is no such file."""
    lib = Path(lib_path)
    if not lib.is_file():
        raise StaError(f"{tool}: library {lib} not found")
    return lib


def _cells_of(lib_path, cells) -> list[CellSpec]:
    """The cells to link and time: those given, or every cell the library
    defines, each with the combinational arcs the library holds for it (read
    by tampad's own reader; where that reader refuses the library, every arc
    of each cell, so that OpenSTA's own warnings and errors are listed)."""
    if cells is None:
        from .liberty_read import LibertyError, read
        try:
            lib = read(lib_path)
        except LibertyError:
            lib = None
        names = list(lib.cells) if lib is not None else library_cells(lib_path)
        if not names:
            raise StaError(f"{lib_path}: the library defines no cell")
        unknown = [n for n in names if n not in KNOWN]
        if unknown:
            raise StaError(f"{lib_path}: {', '.join(unknown)}: not a pad cell tampad "
                           f"knows ({', '.join(KNOWN)})")
        if lib is None:
            return [KNOWN[n] for n in names]
        return [_written(KNOWN[n], [(t.related_pin, p.name)
                                   for p in lib.cells[n].pins.values()
                                   for t in p.timings if t.timing_type == "combinational"])
                for n in names]
    try:
        return [cell_spec(c) for c in cells]
    except KeyError as e:
        raise StaError(f"{lib_path}: {e.args[0]}") from None


# --- read_clean ---------------------------------------------------------------------------

def read_clean(lib_path, cells=None) -> str:
    """OpenSTA reads the library, links verilog(cells) (every cell the library
    defines unless cells is given: each must be one of PADS), constrains each
    port to a virtual clock and reports a path through each arc of each cell,
    from the arc's input port to its output port.  The log; StaError listing
    every warning or error line, for a non-zero exit, and for an arc whose
    path is not in the report."""
    program("sta")
    specs = _cells_of(_library(lib_path, "sta"), cells)
    paths = _arc_paths(specs)
    script = _render(READ_TEMPLATE, lib=COPY, netlist="netlist.v", top=TOP,
                     period=PERIOD, digits=DIGITS, paths=paths)
    log = _sta(lib_path, script, verilog(specs))
    missing = _paths_missing(log, [("", p) for p in paths])
    if missing:
        raise StaError(f"sta on {lib_path}: " + "; ".join(missing))
    return log


def _arc_paths(specs: list[CellSpec]) -> list[dict]:
    """The path through each arc of each cell: its instance, pins and ports."""
    return [{"inst": instance(s.name), "pin": p, "related": r,
             "from_port": port(s.name, r), "to_port": port(s.name, p), "cell": s.name}
            for s in specs for r, p in s.arcs]


def _paths_missing(log: str, want: list[tuple[str, dict]]) -> list[str]:
    """What the log's reports lack: for each (corner, path) of want, in order,
    a 'tampad-path [corner] inst related pin' block reporting a path from the
    arc's input port through its pin to its output port, with its slack.
    corner '' for a single-corner run."""
    missing = []
    blocks = re.split(r"^tampad-path ", log, flags=re.MULTILINE)[1:]
    for (corner, path), block in zip(want, blocks):
        head = " ".join(x for x in (corner, path["inst"], path["related"], path["pin"]) if x)
        block = block.split("tampad-end", 1)[0]
        if not block.startswith(head):
            missing.append(f"{head}: the report is out of order")
            continue
        if not (re.search(rf"^Startpoint: {re.escape(path['from_port'])}\b", block, re.M)
                and re.search(rf"^Endpoint: {re.escape(path['to_port'])}\b", block, re.M)
                and re.search(rf"^\s.*\s[\^v] {re.escape(path['inst'])}/{path['pin']} "
                              rf"\({re.escape(path['cell'])}\)\s*$", block, re.M)
                and re.search(r"slack \((MET|VIOLATED)\)", block)):
            missing.append(f"{head}: no path {path['from_port']} -> {path['to_port']} "
                           "through it in the report")
    if len(blocks) != len(want):
        missing.append(f"{len(blocks)} reports for {len(want)} arcs"
                       + (" x corners" if any(c for c, _ in want) else ""))
    return missing


# --- yosys ---------------------------------------------------------------------------------

def yosys_read_clean(lib_path) -> str:
    """`yosys -p "read_liberty -lib library.lib"` on a copy of the library: the
    log; StaError for a non-zero exit, any warning or error line, or an import
    line whose cell count is not the library's."""
    exe = program("yosys")
    lib = _library(lib_path, "yosys")
    with tempfile.TemporaryDirectory(prefix="tampad-yosys-") as tmp:
        d = Path(tmp)
        shutil.copyfile(lib, d / COPY)
        rc, log = _run([exe, "-p", f"read_liberty -lib {COPY}"], d)
    _judge("yosys", lib, rc, log)
    m = re.search(r"^Imported (\d+) cell types from liberty file\.", log, re.MULTILINE)
    want = len(library_cells(lib))
    if not m or int(m.group(1)) != want:
        raise StaError(f"yosys on {lib}: " + (f"imported {m.group(1)} cells of {want}" if m
                       else "no 'Imported N cell types' line"))
    return log


# --- interpolated --------------------------------------------------------------------------

@dataclass(frozen=True)
class StaPoint:
    """OpenSTA's delay and output slew of one arc at one point and input edge.
    transition and load are the point as asked (the input port's
    set_input_transition, the output port's set_load); in_slew and net_load
    what OpenSTA looked the tables up at (its input_net_transition and
    total_output_net_capacitance: an inout output pin adds its own
    capacitance to the port's load).  s and F."""
    transition: float
    load: float
    in_edge: str       # 'rise' or 'fall'
    out_edge: str      # as OpenSTA reports it
    delay: float
    slew: float
    in_slew: float | None     # None for a scalar table (no axes printed)
    net_load: float | None


_ARC_HEAD = re.compile(r"^(\S+) ([\^v]) -> (\S+) ([\^v])\s*$")
_VALUE = re.compile(r"^(Delay|Slew) = (\S+)\s*$")
_AXIS = re.compile(r"^[-|]+\s+(input_net_transition|total_output_net_capacitance) = (\S+)\s*$")


def _number(text: str, what: str, lib) -> float:
    try:
        return float(text)
    except ValueError:
        raise StaError(f"sta on {lib}: unparsed {what} '{text}'") from None


def _arcs_of(block: str, lib) -> list[dict]:
    """report_dcalc's arc sections: input and output pin and edge, its first
    table's axis values, the Delay and the Slew."""
    arcs, cur, section = [], None, None
    for line in block.splitlines():
        m = _ARC_HEAD.match(line)
        if m:
            cur = {"from": m.group(1), "in": EDGES[m.group(2)], "to": m.group(3),
                   "out": EDGES[m.group(4)]}
            arcs.append(cur)
            continue
        if cur is None:
            continue
        m = _AXIS.match(line)
        if m and m.group(1) not in cur:
            cur[m.group(1)] = _number(m.group(2), m.group(1), lib)
            continue
        m = _VALUE.match(line)
        if m:
            if m.group(1) in cur:
                raise StaError(f"sta on {lib}: two '{m.group(1)} =' lines in one arc")
            cur[m.group(1)] = _number(m.group(2), m.group(1), lib)
    return arcs


def interpolated(lib_path, cell, related_pin: str, pin: str,
                 points: list[tuple[float, float]]) -> list[StaPoint]:
    """OpenSTA's delay and output slew of the arc related_pin -> pin of cell
    at each point (input transition s, load F), for the input rising and the
    input falling, in that order per point: one sta process, a netlist of the
    one cell, a Tcl loop of set_input_transition on the input port, set_load
    on the output port and report_dcalc -digits DIGITS.  The output edge is
    the one OpenSTA reports (a negative_unate arc's input rise gives 'fall').
    Values are converted from the library's units (its time_unit and
    capacitive_load_unit, which OpenSTA's commands take as the first library's).
    Beyond a table's grid OpenSTA extrapolates from its last interval, silently."""
    spec = cell_spec(cell)
    if (related_pin, pin) not in spec.arcs:
        raise KeyError(f"{spec.name} has no arc {related_pin}->{pin} ({spec.arcs})")
    if not points:
        raise ValueError("no points")
    program("sta")
    t_unit, c_unit = library_units(_library(lib_path, "sta"))
    flat = " ".join(f"{t / t_unit:.12g} {c / c_unit:.12g}" for t, c in points)
    inst = instance(spec.name)
    script = _render(INTERP_TEMPLATE, lib=COPY, netlist="netlist.v", top=TOP,
                     points=flat, in_port=port(spec.name, related_pin),
                     out_port=port(spec.name, pin), inst=inst, related=related_pin,
                     pin=pin, digits=DIGITS)
    log = _sta(lib_path, script, verilog([spec]))
    units = _units_reported(log, lib_path)
    for got, want, what in zip(units, (t_unit, c_unit), ("time", "capacitance")):
        if abs(got - want) > 1e-9 * want:
            raise StaError(f"sta on {lib_path}: commands take {what} in {got:g}, "
                           f"the library is in {want:g}")
    blocks = re.split(r"^tampad-point (\d+)\s*$", log, flags=re.MULTILINE)
    # blocks: [before, '0', text0, '1', text1, ...]
    numbers = [int(n) for n in blocks[1::2]]
    if numbers != list(range(len(points))):
        raise StaError(f"sta on {lib_path}: reports for points {numbers}, "
                       f"asked {len(points)}")
    out = []
    for (t, c), block in zip(points, blocks[2::2]):
        block = block.split("tampad-end", 1)[0]
        arcs = [a for a in _arcs_of(block, lib_path)
                if (a["from"], a["to"]) == (related_pin, pin)]
        for edge in ("rise", "fall"):
            # an inout pad pin has two drivers, the port and the cell's own
            # output: report_dcalc gives the arc at each one's slew; ours is
            # the one at the port's transition
            mine = [a for a in arcs if a["in"] == edge and (
                "input_net_transition" not in a
                or abs(a["input_net_transition"] - t / t_unit) <= 10 ** -DIGITS
                + 1e-6 * t / t_unit)]
            where = f"{spec.name} {related_pin}->{pin} at ({t:g} s, {c:g} F), input {edge}"
            if len(mine) != 1:
                raise StaError(f"sta on {lib_path}: {len(mine)} arcs for {where} "
                               "in report_dcalc (one expected)")
            a = mine[0]
            for key in ("Delay", "Slew"):
                if key not in a:
                    raise StaError(f"sta on {lib_path}: no '{key} =' line for {where}")
            tr = a.get("input_net_transition")
            cl = a.get("total_output_net_capacitance")
            out.append(StaPoint(t, c, edge, a["out"], a["Delay"] * t_unit,
                                a["Slew"] * t_unit,
                                None if tr is None else tr * t_unit,
                                None if cl is None else cl * c_unit))
    return out


# --- read_set: one supply's libraries as one multi-corner set (issue 38) -------------------

SET_TEMPLATE = "sta_set.tcl.j2"


def _set_copy(corner: str) -> str:
    return f"library_{corner}.lib"


def read_set(libs: dict[str, Path], order: list[str] | None = None, cells=None) -> str:
    """OpenSTA reads one supply's libraries as a chip's multi-corner STA does:
    `define_corners` with the set's corners (libs: corner name -> library,
    e.g. typ, slow, fast), `read_liberty -corner` for each in `order` (libs'
    own order unless given), links the pad cells of the first library read
    (every cell it defines unless cells is given) and reports a path through
    each arc of each cell in every corner.  The log; StaError listing every
    warning or error line (a cell whose arcs differ between the corners makes
    OpenSTA warn: 'timing group ... not found in cell'), for a non-zero exit,
    and for an arc whose path is missing from any corner's report."""
    exe = program("sta")
    order = list(libs) if order is None else list(order)
    if sorted(order) != sorted(libs) or len(set(order)) != len(order):
        raise ValueError(f"order {order} is not an order of the set's corners {list(libs)}")
    paths_in = {c: _library(libs[c], "sta") for c in order}
    specs = _cells_of(paths_in[order[0]], cells)
    paths = _arc_paths(specs)
    script = _render(SET_TEMPLATE, corners=list(libs),
                     reads=[(c, _set_copy(c)) for c in order], netlist="netlist.v",
                     top=TOP, period=PERIOD, digits=DIGITS, paths=paths)
    names = ", ".join(f"{c} {paths_in[c]}" for c in order)
    with tempfile.TemporaryDirectory(prefix="tampad-sta-set-") as tmp:
        d = Path(tmp)
        for c in order:
            shutil.copyfile(paths_in[c], d / _set_copy(c))
        (d / "netlist.v").write_text(verilog(specs))
        (d / "run.tcl").write_text(script)
        rc, log = _run([exe, "-no_init", "-no_splash", "-exit", "run.tcl"], d)
    for c in order:
        log = log.replace(_set_copy(c), str(paths_in[c]))
    _judge("sta", f"the set ({names})", rc, log)
    if not re.search(r"^tampad-end\b", log, re.MULTILINE):
        raise StaError(f"sta on the set ({names}): the script did not reach its end")
    missing = _paths_missing(log, [(c, p) for c in libs for p in paths])
    if missing:
        raise StaError(f"sta on the set ({names}): " + "; ".join(missing))
    return log


# --- limits: what a chip's STA flags on a pad (issue 38) -----------------------------------

LIMITS_TEMPLATE = "sta_limits.tcl.j2"
_NUM = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
_LIMIT_ROW = re.compile(rf"^(\S+)\s+({_NUM})\s+({_NUM})\s+({_NUM}) "
                        r"\((VIOLATED|MET)\)\s*$")
_LIMIT_KINDS = {"max slew": "max_transition", "max capacitance": "max_capacitance"}


@dataclass(frozen=True)
class Violation:
    """A pin OpenSTA's report_check_types flags: which limit (Liberty's
    name), the pin (instance/pin), the limit and the value, s or F."""
    limit_name: str
    pin: str
    limit: float
    value: float


def limit_violations(lib_path, cell, transitions: dict[str, float],
                     loads: dict[str, float]) -> list[Violation]:
    """The cell alone in a netlist (verilog()), each pin of transitions
    driven through its port with that input transition (s; an input or an
    inout), each pin of loads loaded on its port (F, a set_load; an output or
    an inout): every max_transition and max_capacitance violation OpenSTA
    reports (report_check_types -violators).  A pin not on a port of the
    cell, or given in the wrong role, is refused (KeyError, ValueError);
    StaError for a line of a violation section that does not parse."""
    spec = cell_spec(cell)
    for pin in [*transitions, *loads]:
        if pin not in spec.wired:
            raise KeyError(f"{spec.name} has no pin {pin} on a port ({spec.wired})")
    for pins, role in ((transitions, "output"), (loads, "input")):
        wrong = [p for p in pins if spec.direction(p) == role]
        if wrong:
            raise ValueError(f"{spec.name}: {', '.join(wrong)} is an {role}, "
                             f"{'driven' if role == 'output' else 'loaded'} by no port")
    program("sta")
    t_unit, c_unit = library_units(_library(lib_path, "sta"))
    script = _render(LIMITS_TEMPLATE, lib=COPY, netlist="netlist.v", top=TOP,
                     period=PERIOD, digits=DIGITS,
                     transitions=[(port(spec.name, p), f"{t / t_unit:.12g}")
                                  for p, t in transitions.items()],
                     loads=[(port(spec.name, p), f"{c / c_unit:.12g}")
                            for p, c in loads.items()])
    log = _sta(lib_path, script, verilog([spec]))
    # -violators lists every pin whose slack is below zero by more than
    # OpenSTA's fuzzy zero, 1e-15 (F or s): on p2c, limited at 0.24 pF, a load
    # 0.1 % past is 0.24 fF over and is not listed; the report without it
    # gives each check's worst pin with its slack's sign, VIOLATED there
    out: list[Violation] = []
    for section in ("tampad-violators", "tampad-worst"):
        if section not in log:
            raise StaError(f"sta on {lib_path}: no '{section}' report")
        body = log.split(section, 1)[1].split("tampad-", 1)[0]
        for v in _limit_rows(body, lib_path, t_unit, c_unit,
                             violators=section == "tampad-violators"):
            if (v.limit_name, v.pin) not in {(w.limit_name, w.pin) for w in out}:
                out.append(v)
    return out


def _limit_rows(body: str, lib_path, t_unit: float, c_unit: float,
                violators: bool) -> list[Violation]:
    """The VIOLATED rows of one report_check_types report; a MET row in a
    -violators report, or a line that does not parse, is a StaError."""
    out, kind = [], None
    for line in body.splitlines():
        s = line.strip()
        if s in _LIMIT_KINDS:
            kind = _LIMIT_KINDS[s]
            continue
        if not s or s.startswith("Pin ") or set(s) == {"-"}:
            continue
        m = _LIMIT_ROW.match(s)
        if kind is None or not m or (violators and m.group(5) == "MET"):
            raise StaError(f"sta on {lib_path}: unparsed line of report_check_types: '{s}'")
        if m.group(5) == "VIOLATED":
            scale = t_unit if kind == "max_transition" else c_unit
            out.append(Violation(kind, m.group(1), float(m.group(2)) * scale,
                                 float(m.group(3)) * scale))
    return out
