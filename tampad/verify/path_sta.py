"""OpenSTA's arrival on each whole timed path (issue 38).

One sta process (templates/path_sta.tcl.j2) in a temporary folder of its own:
`define_corners typ slow fast`, each corner's kit standard-cell Liberty read
in place (tampad.verify.stdcells, held to the corner's core supply and
temperature first), tampad's pad library of that corner (copied in, as
tampad.verify.sta does, so that no caller's path reaches a log line), the
design's Verilog and its SDC (tampad.verify.path_design), then report_checks
from each path's flop clock pin to its pad port, each edge of the pad, each
corner.  The data arrival time is the path's delay from the clock's edge.

A check that cannot run fails (PathStaError naming the libraries): sta
missing, a non-zero exit, any warning or error line, units other than the
SDC's, a report that is missing, out of order, through other pins or on the
other edge, or a line that does not parse.
"""
from __future__ import annotations

import re
import shutil
import tempfile
from dataclasses import dataclass
from pathlib import Path

from ..characterise.measure import Conditions
from . import path_design, stdcells, sta

TEMPLATE = "path_sta.tcl.j2"
# OpenSTA's names of tampad's corners (a chip's STA calls min slow, max fast)
KIND = {"typ": "typ", "min": "slow", "max": "fast"}
EDGES = ("rise", "fall")
_MARK = {"rise": "^", "fall": "v"}
DIGITS = 6
# The SDC's units: the first library's (the kit's standard cells)
TIME_UNIT, CAP_UNIT = 1e-9, 1e-12


class PathStaError(sta.StaError):
    """OpenSTA could not time the paths; names the libraries and says why."""


@dataclass(frozen=True)
class Arrival:
    """OpenSTA on one path, corner (tampad's name) and edge of the pad: the
    data arrival time at the pad port, the flop's clock -> Q and the pad's
    c2p -> pad delays along it, s."""
    path: str
    corner: str
    edge: str
    arrival: float
    flop: float
    pad: float


def _copy(corner: str) -> str:
    return f"pads_{KIND[corner]}.lib"


@dataclass(frozen=True)
class StaRun:
    """What the paths' sta process left: its log (each pad library's copy
    given back its own path), its exit status, the corners (tampad's names)
    and the libraries, named for errors."""
    log: str
    rc: int
    corners: tuple[str, ...]
    names: str


def run(d: path_design.Design, pads: dict[str, Path],
        conditions: dict[str, Conditions], load_c: float) -> StaRun:
    """OpenSTA on the paths of d with the set pads (tampad's corner -> its pad
    library; conditions: each corner's run conditions, which its kit
    standard-cell library must match) and load_c (F) on each pad port."""
    exe = sta.program("sta")
    corners = list(pads)
    if set(conditions) != set(corners):
        raise ValueError(f"conditions for {sorted(conditions)}, libraries for {corners}")
    stdcell = {c: stdcells.check(stdcells.liberty(c), c, conditions[c].vdd,
                                 conditions[c].temp).path for c in corners}
    libs = {c: sta._library(pads[c], "sta") for c in corners}
    names = ", ".join(f"{KIND[c]} {libs[c]}" for c in corners)
    script = sta._render(TEMPLATE, corners=[KIND[c] for c in corners],
                         stdcells=[(KIND[c], stdcell[c]) for c in corners],
                         pads=[(KIND[c], _copy(c)) for c in corners],
                         netlist="design.v", top=path_design.TOP, sdc="paths.sdc",
                         digits=DIGITS, paths=d.paths)
    with tempfile.TemporaryDirectory(prefix="tampad-paths-") as tmp:
        t = Path(tmp)
        for c in corners:
            shutil.copyfile(libs[c], t / _copy(c))
        (t / "design.v").write_text(path_design.verilog(d))
        (t / "paths.sdc").write_text(path_design.sdc(d, load_c))
        (t / "run.tcl").write_text(script)
        rc, log = sta._run([exe, "-no_init", "-no_splash", "-exit", "run.tcl"], t)
    for c in corners:
        log = log.replace(_copy(c), str(libs[c]))
    return StaRun(log, rc, tuple(corners), names)


def arrivals(d: path_design.Design, pads: dict[str, Path],
             conditions: dict[str, Conditions], load_c: float) -> list[Arrival]:
    """Every path of d, in each corner of pads, each edge, in that order (run,
    then parse)."""
    return parse(run(d, pads, conditions, load_c), d)


def parse(r: StaRun, d: path_design.Design) -> list[Arrival]:
    """The arrivals in the log of the paths' script: each path of d in each
    corner, each edge, in that order."""
    log, corners, names = r.log, r.corners, r.names
    where = f"sta on the paths' set ({names})"
    sta._judge("sta", f"the paths' set ({names})", r.rc, log)
    if not re.search(r"^tampad-end\b", log, re.M):
        raise PathStaError(f"{where}: the script did not reach its end")
    units = sta._units_reported(log, names)
    if units != (TIME_UNIT, CAP_UNIT):
        raise PathStaError(f"{where}: commands take time in {units[0]:g} s and "
                           f"capacitance in {units[1]:g} F, the SDC is in ns and pF")
    blocks = re.split(r"^tampad-path ", log, flags=re.M)[1:]
    want = [(c, p, e) for c in corners for p in d.paths for e in EDGES]
    if len(blocks) != len(want):
        raise PathStaError(f"{where}: {len(blocks)} reports for {len(want)} paths "
                           "x corners x edges")
    return [_arrival(block.split("tampad-end", 1)[0], c, p, e, where)
            for (c, p, e), block in zip(want, blocks)]


# a report line: its numbers (cap, slew, delay, time; the first ones may be
# missing), the edge, the pin and its cell or port direction
_LINE = re.compile(r"^\s*((?:-?[0-9.]+\s+)+)([\^v]) (\S+) \((\S+)\)\s*$")
_ARRIVAL = re.compile(r"^\s*(-?[0-9.]+)\s+data arrival time\s*$", re.M)


def _arrival(block: str, corner: str, p: path_design.OutputPath, edge: str,
             where: str) -> Arrival:
    head = f"{KIND[corner]} {p.name} {edge}"
    what = f"{where}: {p.name} {edge} ({KIND[corner]})"
    if not block.startswith(head):
        raise PathStaError(f"{what}: the report is out of order")
    if not (re.search(rf"^Startpoint: {re.escape(p.flop)} \(rising edge-triggered", block, re.M)
            and re.search(rf"^Endpoint: {re.escape(p.port)} \(", block, re.M)
            and re.search(rf"^Corner: {KIND[corner]}\s*$", block, re.M)):
        raise PathStaError(f"{what}: no path from {p.flop}/CLK to {p.port} in the report")
    pins = {}
    for line in block.splitlines():
        m = _LINE.match(line)
        if m:
            nums = m.group(1).split()
            pins[m.group(3)] = (m.group(2), float(nums[-1]), float(nums[-2]))
    want = [f"{p.flop}/CLK", f"{p.flop}/Q", f"{p.instance}/c2p", f"{p.instance}/pad", p.port]
    missing = [x for x in want if x not in pins]
    if missing:
        raise PathStaError(f"{what}: the path does not pass {', '.join(missing)}")
    if pins[p.port][0] != _MARK[edge] or pins[f"{p.flop}/CLK"][0] != "^":
        raise PathStaError(f"{what}: the report's path ends {pins[p.port][0]} at the "
                           "port, from the clock's rising edge, not the edge asked")
    # the path's own line, then the slack's sum that takes it off
    m = [float(x) for x in _ARRIVAL.findall(block)]
    if len(m) != 2 or m[1] != -m[0]:
        raise PathStaError(f"{what}: 'data arrival time' lines {m} (the path's, then "
                           "its negative in the slack's sum, expected)")
    arrival = m[0]
    if abs(arrival - pins[p.port][1]) > 2 * 10 ** -DIGITS:
        raise PathStaError(f"{what}: data arrival {arrival} is not the port's time "
                           f"{pins[p.port][1]}")
    clk, q = pins[f"{p.flop}/CLK"][1], pins[f"{p.flop}/Q"][1]
    pad = pins[f"{p.instance}/pad"][1] - pins[f"{p.instance}/c2p"][1]
    return Arrival(p.name, corner, edge, arrival * TIME_UNIT, (q - clk) * TIME_UNIT,
                   pad * TIME_UNIT)
