"""OpenSTA on a padded design: each whole timed path's arrival (issues 38 and
47), and no pin left unclocked or unconstrained.

One sta process (templates/path_sta.tcl.j2) in a temporary folder of its own:
`define_corners typ slow fast`, each corner's kit standard-cell Liberty read
in place (tampad.verify.stdcells, held to the corner's core supply and
temperature first), tampad's pad library of that corner (copied in, as
tampad.verify.sta does, so that no caller's path reaches a log line), the
design's Verilog and its SDC, then `check_setup -verbose`, the endpoints of
`report_checks -unconstrained` and the registers' clock pins.  For the
paths' design (tampad.verify.path_design) it then reports, each corner:
each output path from its flop's clock pin to its pad port, each edge of the
pad (the path's delay: the port's time less the clock pin's, the clock being
propagated through its In pad); each input path from its port to its flop's
D, each edge of D (D's time less the port's); and the clock's latency to the
flops' clock pins, each edge (`report_clock_latency`, the max column: the
late analysis the paths' reports are).

A check that cannot run fails (PathStaError naming the libraries): sta
missing, a non-zero exit, any warning or error line (check_setup's
unclocked register pins, unconstrained endpoints, missing delays among
them), units other than the SDC's, a report that is missing, out of order,
through other pins or on the other edge, or a line that does not parse.
An endpoint no constraint reaches that is not a register's clock pin
(OpenSTA lists those by its own rule) fails too, unless it is one the caller
names as waiting for an arc no library holds (tampad's InOut pad's c2p_en
while its three-state arc is not written), and such a named pin that is
timed after all fails as well: the list is stale.

A padded design of the user's (tests/cases/paths/padded.v) is first mapped
by Yosys onto the kit's standard cells and the pads (tampad.verify.yosys_map's
script, its mapped netlist written as Verilog here), then checked the same
way with no path reported.
"""
from __future__ import annotations

import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

from ..characterise.measure import Conditions
from ..kits import kit
from . import path_design, stdcells, sta, yosys_map

TEMPLATE = "path_sta.tcl.j2"
# OpenSTA's names of tampad's corners (a chip's STA calls min slow, max fast)
KIND = {"typ": "typ", "min": "slow", "max": "fast"}
EDGES = ("rise", "fall")
_MARK = {"rise": "^", "fall": "v"}
DIGITS = 6
# The SDC's units: the first library's (the kit's standard cells)
TIME_UNIT, CAP_UNIT = 1e-9, 1e-12
# report_checks -unconstrained lists at most this many endpoints a group: far
# beyond any design here (the paths' has 6 clock pins)
ENDPOINTS = 100000


class PathStaError(sta.StaError):
    """OpenSTA could not time the paths; names the libraries and says why."""


@dataclass(frozen=True)
class Arrival:
    """OpenSTA on one path, corner (tampad's name) and edge: the path's delay
    as it is compared (an output path's from its flop's clock pin to the pad
    port; an input path's from its port to its flop's D; the clock's latency
    from its port to the clock pins), the flop's clock -> Q along an output
    path (None on the others), and the pad's own arc along it, s."""
    path: str
    corner: str
    edge: str
    arrival: float
    flop: float | None
    pad: float
    kind: str = "output"


def _copy(corner: str) -> str:
    return f"pads_{KIND[corner]}.lib"


@dataclass(frozen=True)
class StaRun:
    """What a design's sta process left: its log (each pad library's copy
    given back its own path), its exit status, the corners (tampad's names)
    and the libraries, named for errors."""
    log: str
    rc: int
    corners: tuple[str, ...]
    names: str


def _sta(netlist: str, top: str, sdc_text: str, pads: dict[str, Path],
         conditions: dict[str, Conditions], **reports) -> StaRun:
    """sta on one design (Verilog text, top module, SDC text) with the set
    pads, each corner's kit standard cells held to its conditions; reports:
    the paths to report (paths, inputs, clock, clock_name)."""
    exe = sta.program("sta")
    corners = list(pads)
    if set(conditions) != set(corners):
        raise ValueError(f"conditions for {sorted(conditions)}, libraries for {corners}")
    stdcell = {c: stdcells.check(stdcells.liberty(c), c, conditions[c].vdd,
                                 conditions[c].temp).path for c in corners}
    libs = {c: sta._library(pads[c], "sta") for c in corners}
    names = ", ".join(f"{KIND[c]} {libs[c]}" for c in corners)
    ctx = dict(paths=(), inputs=(), clock=None, clock_name=path_design.CLOCK) | reports
    script = sta._render(TEMPLATE, corners=[KIND[c] for c in corners],
                         stdcells=[(KIND[c], stdcell[c]) for c in corners],
                         pads=[(KIND[c], _copy(c)) for c in corners],
                         netlist="design.v", top=top, sdc="design.sdc",
                         digits=DIGITS, endpoints=ENDPOINTS, **ctx)
    with tempfile.TemporaryDirectory(prefix="tampad-paths-") as tmp:
        t = Path(tmp)
        for c in corners:
            shutil.copyfile(libs[c], t / _copy(c))
        (t / "design.v").write_text(netlist)
        (t / "design.sdc").write_text(sdc_text)
        (t / "run.tcl").write_text(script)
        rc, log = sta._run([exe, "-no_init", "-no_splash", "-exit", "run.tcl"], t)
    for c in corners:
        log = log.replace(_copy(c), str(libs[c]))
    return StaRun(log, rc, tuple(corners), names)


def run(d: path_design.Design, pads: dict[str, Path],
        conditions: dict[str, Conditions], load_c: float) -> StaRun:
    """OpenSTA on the paths of d with the set pads (tampad's corner -> its pad
    library; conditions: each corner's run conditions, which its kit
    standard-cell library must match) and load_c (F) on each pad port."""
    return _sta(path_design.verilog(d), path_design.TOP, path_design.sdc(d, load_c),
                pads, conditions, paths=d.paths, inputs=d.inputs, clock=d.clock)


def arrivals(d: path_design.Design, pads: dict[str, Path],
             conditions: dict[str, Conditions], load_c: float) -> list[Arrival]:
    """Every path of d, in each corner of pads: the output paths, the input
    paths and the clock, each edge, in that order (run, then parse)."""
    return parse(run(d, pads, conditions, load_c), d)


def _where(r: StaRun) -> str:
    return f"sta on the paths' set ({r.names})"


def parse(r: StaRun, d: path_design.Design) -> list[Arrival]:
    """The arrivals in the log of the paths' script: in each corner, each
    output path of d, each input path, each edge, then the clock's two
    edges.  Any endpoint no constraint reaches fails (untimed)."""
    log, corners = r.log, r.corners
    where = _where(r)
    _judged(r)
    stray = untimed(r)
    if stray:
        raise PathStaError(f"{where}: endpoints no constraint reaches: {', '.join(stray)}")
    marks = list(re.finditer(r"^tampad-(path|clock) (.*)$", log, re.M))
    want = [(c, p, e) for c in corners for p in (*d.paths, *d.inputs, d.clock)
            for e in (EDGES if p is not d.clock else (None,))]
    if len(marks) != len(want):
        raise PathStaError(f"{where}: {len(marks)} reports for {len(want)} paths "
                           "x corners x edges and clocks x corners")
    out, clock_pins = [], []
    ends = [m.start() for m in marks[1:]] + [log.index("tampad-end", marks[-1].end())]
    for (c, p, e), m, end in zip(want, marks, ends):
        block = log[m.start() + len("tampad-"):end]
        if p is d.clock:
            out += _latency(block, c, d, where)
        elif isinstance(p, path_design.OutputPath):
            a, clk = _output(block, c, p, e, where)
            out.append(a)
            clock_pins.append((c, p.flop, clk))
        else:
            out.append(_input(block, c, p, e, where))
    # each output path's report starts at its flop's clock pin at the
    # clock's rising latency: the two reports agree on the clock
    rise = {a.corner: a.arrival for a in out if a.kind == "clock" and a.edge == "rise"}
    for c, flop, clk in clock_pins:
        if abs(clk * TIME_UNIT - rise[c]) > 2 * 10 ** -DIGITS * TIME_UNIT:
            raise PathStaError(f"{where}: {flop}/CLK at {clk} ns in its path's report "
                               f"({KIND[c]}), the clock's rising latency "
                               f"{rise[c] / TIME_UNIT} ns")
    return out


def _judged(r: StaRun) -> None:
    """The log judged: no warning or error, the script at its end, the SDC's units."""
    where = _where(r)
    # check_setup says nothing of a design it finds whole; what it says, with
    # the pins it lists under each warning
    said = re.search(r"^tampad-check-setup\n(.*?)^tampad-unconstrained$", r.log, re.M | re.S)
    if said and said.group(1).strip():
        raise PathStaError(f"{where}: check_setup:\n  "
                           + "\n  ".join(ln for ln in said.group(1).splitlines() if ln.strip()))
    sta._judge("sta", f"the paths' set ({r.names})", r.rc, r.log)
    if said is None:
        raise PathStaError(f"{where}: no check_setup section in the log")
    if not re.search(r"^tampad-end\b", r.log, re.M):
        raise PathStaError(f"{where}: the script did not reach its end")
    units = sta._units_reported(r.log, r.names)
    if units != (TIME_UNIT, CAP_UNIT):
        raise PathStaError(f"{where}: commands take time in {units[0]:g} s and "
                           f"capacitance in {units[1]:g} F, the SDC is in ns and pF")


# an endpoint line of report_checks -format end: the pin, its cell or port
# direction, the required and actual delay and the slack
_END = re.compile(r"^(\S+) \((\S+)\)\s+(\S+)\s+(\S+)\s+(\S+)(?: \((?:MET|VIOLATED)\))?\s*$")


def untimed(r: StaRun) -> list[str]:
    """Every endpoint that report_checks -unconstrained lists as reached by
    no constraint, less the registers' clock pins (OpenSTA's rule puts them
    there; check_setup says whether they are clocked), in the log's order.
    PathStaError for a section that is missing or a line that does not parse."""
    where = _where(r)
    m = re.search(r"^tampad-unconstrained\n(.*?)^tampad-unconstrained-end$", r.log,
                  re.M | re.S)
    if not m:
        raise PathStaError(f"{where}: no unconstrained endpoints' report")
    clocks = set(re.findall(r"^tampad-clock-pin (\S+)\s*$", r.log, re.M))
    ends = []
    lines = m.group(1).splitlines()
    table = [k for k, ln in enumerate(lines) if ln.startswith("---")]
    if len(table) > 1:
        raise PathStaError(f"{where}: the unconstrained endpoints' report has "
                           f"{len(table)} tables")
    body = lines[table[0] + 1:] if table else []
    for ln in body:
        if not ln.strip():
            continue
        e = _END.match(ln)
        if not e:
            raise PathStaError(f"{where}: unparsed line of the unconstrained endpoints' "
                               f"report: '{ln}'")
        ends.append(e.group(1))
    rest = [ln for ln in (lines[:table[0]] if table else lines)
            if ln.strip() and not re.match(
                r"^(max_delay/setup group unconstrained|\s*Required\s+Actual|"
                r"Endpoint\s+Delay\s+Delay\s+Slack|No paths found\.)\s*$", ln)]
    if rest:
        raise PathStaError(f"{where}: unparsed line of the unconstrained endpoints' "
                           f"report: '{rest[0]}'")
    return [e for e in ends if e not in clocks]


# a report line: its numbers (cap, slew, delay, time; the first ones may be
# missing), the edge, the pin and its cell or port direction
_LINE = re.compile(r"^\s*((?:-?[0-9.]+\s+)+)([\^v]) (\S+) \((\S+)\)\s*$")
_ARRIVAL = re.compile(r"^\s*(-?[0-9.]+)\s+data arrival time\s*$", re.M)


def _pins(block: str) -> dict[str, tuple[str, float, float]]:
    """pin -> (edge mark, time, the number before it) along a path report's
    data path (its lines before 'data arrival time')."""
    pins = {}
    for line in block.split("data arrival time", 1)[0].splitlines():
        m = _LINE.match(line)
        if m:
            nums = m.group(1).split()
            pins[m.group(3)] = (m.group(2), float(nums[-1]), float(nums[-2]))
    return pins


def _data_arrival(block: str, what: str, end_time: float) -> float:
    # the path's own line, then the slack's sum that takes it off
    m = [float(x) for x in _ARRIVAL.findall(block)]
    if len(m) != 2 or m[1] != -m[0]:
        raise PathStaError(f"{what}: 'data arrival time' lines {m} (the path's, then "
                           "its negative in the slack's sum, expected)")
    if abs(m[0] - end_time) > 2 * 10 ** -DIGITS:
        raise PathStaError(f"{what}: data arrival {m[0]} is not the endpoint's time "
                           f"{end_time}")
    return m[0]


def _output(block: str, corner: str, p: path_design.OutputPath, edge: str,
            where: str) -> tuple[Arrival, float]:
    """The path's arrival, and the time at its flop's clock pin (ns)."""
    head = f"path {KIND[corner]} {p.name} {edge}"
    what = f"{where}: {p.name} {edge} ({KIND[corner]})"
    if not block.startswith(head):
        raise PathStaError(f"{what}: the report is out of order")
    if not (re.search(rf"^Startpoint: {re.escape(p.flop)} \(rising edge-triggered", block, re.M)
            and re.search(rf"^Endpoint: {re.escape(p.port)} \(", block, re.M)
            and re.search(rf"^Corner: {KIND[corner]}\s*$", block, re.M)):
        raise PathStaError(f"{what}: no path from {p.flop}/CLK to {p.port} in the report")
    pins = _pins(block)
    want = [f"{p.flop}/CLK", f"{p.flop}/Q", f"{p.instance}/c2p", f"{p.instance}/pad", p.port]
    missing = [x for x in want if x not in pins]
    if missing:
        raise PathStaError(f"{what}: the path does not pass {', '.join(missing)}")
    if pins[p.port][0] != _MARK[edge] or pins[f"{p.flop}/CLK"][0] != "^":
        raise PathStaError(f"{what}: the report's path ends {pins[p.port][0]} at the "
                           "port, from the clock's rising edge, not the edge asked")
    arrival = _data_arrival(block, what, pins[p.port][1])
    clk, q = pins[f"{p.flop}/CLK"][1], pins[f"{p.flop}/Q"][1]
    pad = pins[f"{p.instance}/pad"][1] - pins[f"{p.instance}/c2p"][1]
    return Arrival(p.name, corner, edge, (arrival - clk) * TIME_UNIT, (q - clk) * TIME_UNIT,
                   pad * TIME_UNIT), clk


def _input(block: str, corner: str, p: path_design.InputPath, edge: str,
           where: str) -> Arrival:
    head = f"path {KIND[corner]} {p.name} {edge}"
    what = f"{where}: {p.name} {edge} ({KIND[corner]})"
    if not block.startswith(head):
        raise PathStaError(f"{what}: the report is out of order")
    if not (re.search(rf"^Startpoint: {re.escape(p.port)} \(input port", block, re.M)
            and re.search(rf"^Endpoint: {re.escape(p.flop)} \(rising edge-triggered",
                          block, re.M)
            and re.search(rf"^Corner: {KIND[corner]}\s*$", block, re.M)):
        raise PathStaError(f"{what}: no path from {p.port} to {p.flop}/D in the report")
    pins = _pins(block)
    want = [p.port, f"{p.instance}/pad", f"{p.instance}/p2c", f"{p.flop}/D"]
    missing = [x for x in want if x not in pins]
    if missing:
        raise PathStaError(f"{what}: the path does not pass {', '.join(missing)}")
    if pins[f"{p.flop}/D"][0] != _MARK[edge] or pins[p.port][0] != _MARK[edge]:
        raise PathStaError(f"{what}: the report's path runs {pins[p.port][0]} at the port "
                           f"and {pins[f'{p.flop}/D'][0]} at D, not the edge asked")
    arrival = _data_arrival(block, what, pins[f"{p.flop}/D"][1])
    pad = pins[f"{p.instance}/p2c"][1] - pins[f"{p.instance}/pad"][1]
    return Arrival(p.name, corner, edge, (arrival - pins[p.port][1]) * TIME_UNIT, None,
                   pad * TIME_UNIT, kind="input")


# report_clock_latency: each edge's section, its lines of min and max columns
_LATENCY_HEAD = re.compile(r"^(rise|fall) -> (rise|fall)\s*$", re.M)
_NUM = r"(-?[0-9.]+)"


def _latency(block: str, corner: str, d: path_design.Design, where: str) -> list[Arrival]:
    """The clock's max latency to the flops' clock pins, each edge."""
    c = d.clock
    head = f"clock {KIND[corner]}"
    what = f"{where}: the clock's latency ({KIND[corner]})"
    if not block.startswith(head) or not re.search(
            rf"^Clock {re.escape(path_design.CLOCK)}\s*$", block, re.M):
        raise PathStaError(f"{what}: the report is out of order")
    heads = list(_LATENCY_HEAD.finditer(block))
    if [(h.group(1), h.group(2)) for h in heads] != [("rise", "rise"), ("fall", "fall")]:
        raise PathStaError(f"{what}: sections {[h.group(0) for h in heads]}, not "
                           "'rise -> rise' and 'fall -> fall'")
    clock_pins = {f"{f}/CLK" for f in d.flops}
    out = []
    for h, nxt in zip(heads, heads[1:] + [None]):
        part = block[h.end():nxt.start() if nxt else len(block)]
        edge = h.group(1)
        src = re.search(rf"^{_NUM}\s+{_NUM}\s+source latency\s*$", part, re.M)
        net = re.search(rf"^\s+{_NUM}\s+network latency (\S+)\s*$", part, re.M)
        total = re.search(rf"^{_NUM}\s+{_NUM}\s+latency\s*$", part, re.M)
        if not (src and net and total):
            raise PathStaError(f"{what}: no source, max network or total latency line "
                               f"under '{h.group(0)}'")
        if float(src.group(1)) != 0 or float(src.group(2)) != 0:
            raise PathStaError(f"{what}: source latency {src.group(1)}/{src.group(2)}: "
                               "the clock's latency is its network's alone")
        if net.group(2) not in clock_pins:
            raise PathStaError(f"{what}: the max latency reaches {net.group(2)}, no "
                               "flop's clock pin of the design")
        latency = float(total.group(2))
        if abs(latency - float(net.group(1))) > 2 * 10 ** -DIGITS:
            raise PathStaError(f"{what}: latency {latency} is not the network's "
                               f"{net.group(1)}")
        out.append(Arrival(c.name, corner, edge, latency * TIME_UNIT, None,
                           latency * TIME_UNIT, kind="clock"))
    return out


# --- a padded design of the user's: mapped by Yosys, then checked ------------------------

def padded_netlist(design: Path, top: str, plan: list, pad_lib: Path) -> str:
    """The design mapped by Yosys onto the kit's standard cells (their typ
    library) and the pads (pad_lib), with tampad.verify.yosys_map's own
    script and plan, written as structural Verilog.  MapError as map_design
    gives it."""
    exe = sta.program("yosys")
    design, pad_lib = Path(design), Path(pad_lib)
    where = f"yosys mapping {design.name}"
    stdcell = yosys_map.stdcell_liberty()
    for f in (design, pad_lib, stdcell):
        if not f.is_file():
            raise yosys_map.MapError(f"{where}: {f} not found")
    with tempfile.TemporaryDirectory(prefix="tampad-padded-") as tmp:
        t = Path(tmp)
        shutil.copyfile(design, t / "design.v")
        shutil.copyfile(pad_lib, t / "pads0.lib")
        (t / "stdcell.lib").symlink_to(stdcell.resolve())
        script = sta._render(yosys_map.TEMPLATE, pad_libs=["pads0.lib"], design="design.v",
                             top=top, plan=plan, stdcell="stdcell.lib", json="mapped.json")
        (t / "map.ys").write_text(script + "write_verilog -noattr -noexpr mapped.v\n")
        p = subprocess.run([exe, "-s", "map.ys"], cwd=t, stdin=subprocess.DEVNULL,
                           stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        out = (t / "mapped.v").read_text() if (t / "mapped.v").is_file() else None
    bad = yosys_map._bad_lines(p.stdout)
    if bad or p.returncode != 0 or out is None:
        raise yosys_map.MapError(f"{where}: exit status {p.returncode}, "
                                 f"{len(bad)} warning/error lines, "
                                 f"{'a' if out else 'no'} netlist"
                                 + "".join(f"\n  {ln}" for ln in bad))
    return out


def check_design(netlist: str, top: str, sdc_text: str, pads: dict[str, Path],
                 conditions: dict[str, Conditions], waiting: dict[str, str]) -> StaRun:
    """OpenSTA's checks on a mapped design: no warning (check_setup's
    unclocked register pins, unconstrained endpoints and missing delays among
    them), and the endpoints no constraint reaches, registers' clock pins
    aside, exactly the pins of waiting (pin -> why no arc times it).  The
    run, for its log."""
    r = _sta(netlist, top, sdc_text, pads, conditions)
    _judged(r)
    stray = untimed(r)
    extra = [p for p in stray if p not in waiting]
    stale = [p for p in waiting if p not in stray]
    if extra or stale:
        raise PathStaError(
            f"sta on {top} ({r.names}): "
            + "; ".join(x for x in (
                extra and f"endpoints no constraint reaches: {', '.join(extra)}",
                stale and "pins named as waiting for an arc that OpenSTA times after "
                          f"all: {', '.join(stale)}") if x))
    return r


_INSTANCE = re.compile(r"^\s*(\S+)\s+(\\?\S+)\s*\($", re.M)


def waiting_enables(netlist: str, pad_lib: Path) -> dict[str, str]:
    """The enable pins of a mapped netlist's pads that no arc of the library
    times (the InOut pad's c2p_en while its three-state arc c2p_en -> pad is
    not written): pin -> why.  OpenSTA lists each as an endpoint no
    constraint reaches."""
    from .liberty_read import read
    lib = read(pad_lib)
    out = {}
    for cell, inst in _INSTANCE.findall(netlist):
        if cell not in kit.CHARACTERISED or not kit.pad(cell).enable:
            continue
        related = {t.related_pin for t in lib.cell(cell).pins["pad"].timings}
        if "c2p_en" not in related:
            out[f"{inst.lstrip(chr(92))}/c2p_en"] = (
                f"{cell}'s three-state arc c2p_en -> pad is not written "
                f"({Path(pad_lib).name}): nothing times its enable")
    return out
