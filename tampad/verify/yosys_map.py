"""Yosys maps a small padded design onto the kit's standard cells and the pad
cells of libraries tampad wrote, and `stat -liberty` gives its area (issue 38).

One yosys process in a temporary folder of its own (never in the
repository), as tampad.verify.sta's checks run (templates/yosys_map.ys.j2):
the pad libraries read as blackboxes (`read_liberty -lib`), the design read
(`read_slang`) and synthesised (`synth -flatten -noabc`), each port mapped
onto its pad cell by its own `iopadmap` call (one pad type a port: the
plan), the flops onto the kit's standard cells (`dfflibmap`) and the logic
too (`abc -liberty`), then `stat -liberty` with the standard cells' library
and every pad library, and the mapped netlist written as JSON.

The pad libraries are copied into the folder (as sta's are, so that no path
of the caller's reaches a log line); the standard cells' library is the
kit's, read in place through a link.

A check that cannot run fails: a missing program or library, a non-zero
exit, any log line naming a warning or an error (read_slang's own summary
'Build succeeded: 0 errors, 0 warnings' alone excepted: it says there are
none), a cell type whose area stat does not know, no 'Chip area' line, a
cell Yosys left unmapped, or a port not on the pad the plan gives it each
raise MapError naming the design.
"""
from __future__ import annotations

import json
import re
import shutil
import subprocess
import tempfile
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from . import sta, stdcells

TEMPLATE = "yosys_map.ys.j2"
# read_slang's summary of a clean read: the one log line naming errors and
# warnings that says there are none
CLEAN_SUMMARY = re.compile(r"^Build succeeded: 0 errors, 0 warnings$")
UNKNOWN_AREA = re.compile(r"Area for cell type \\?(\S+) is unknown")
CHIP_AREA = re.compile(r"^\s*Chip area for module '\\?([^']+)': (\S+)\s*$", re.M)


class MapError(sta.StaError):
    """Yosys could not map the design cleanly; names the design and lists
    every warning or error line."""


@dataclass(frozen=True)
class PortPads:
    """One iopadmap call: ports of the top module onto one pad cell type.
    option: -inpad, -outpad or -tinoutpad; pins as iopadmap takes them
    ('p2c:pad', 'c2p:pad', 'c2p_en:p2c:c2p:pad')."""
    option: str
    cell: str
    pins: str
    ports: tuple[str, ...]

    def selection(self, top: str) -> str:
        return " ".join(f"{top}/w:{p}" for p in self.ports)


@dataclass
class Mapped:
    counts: dict[str, int]   # cell type -> instances in the mapped netlist
    area: float              # stat's chip area of the top module (um^2)
    log: str


def stdcell_liberty() -> Path:
    """The kit's typ standard-cell Liberty, read in place (the paths' own)."""
    return stdcells.liberty("typ")


def _bad_lines(log: str) -> list[str]:
    return [ln for ln in log.splitlines()
            if (sta.BAD_LINE.search(ln) and not CLEAN_SUMMARY.match(ln.strip()))
            or UNKNOWN_AREA.search(ln)]


def map_design(design, top: str, plan: list[PortPads], pad_libs: list,
               stdcell=None) -> Mapped:
    """Map design (Verilog) with top module top: the counts of its mapped
    netlist's cells by type and stat's area.  MapError as the module says."""
    exe = sta.program("yosys")
    design = Path(design)
    where = f"yosys mapping {design.name}"
    stdcell = Path(stdcell) if stdcell else stdcell_liberty()
    for f in [design, stdcell, *map(Path, pad_libs)]:
        if not f.is_file():
            raise MapError(f"{where}: {f} not found")
    if not pad_libs:
        raise MapError(f"{where}: no pad library")
    with tempfile.TemporaryDirectory(prefix="tampad-yosys-map-") as tmp:
        d = Path(tmp)
        shutil.copyfile(design, d / "design.v")
        names = []
        for k, lib in enumerate(pad_libs):
            names.append(f"pads{k}.lib")
            shutil.copyfile(lib, d / names[-1])
        (d / "stdcell.lib").symlink_to(stdcell.resolve())
        script = sta._render(TEMPLATE, pad_libs=names, design="design.v", top=top,
                             plan=plan, stdcell="stdcell.lib", json="mapped.json")
        (d / "map.ys").write_text(script)
        p = subprocess.run([exe, "-s", "map.ys"], cwd=d, stdin=subprocess.DEVNULL,
                           stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        log = p.stdout
        netlist = (d / "mapped.json").read_text() if (d / "mapped.json").is_file() else None
    bad = _bad_lines(log)
    if bad or p.returncode != 0:
        what = ([f"exit status {p.returncode}"] if p.returncode else []) + (
            [f"{len(bad)} warning/error line{'s' if len(bad) > 1 else ''}"] if bad else [])
        raise MapError(f"{where}: {', '.join(what)}" + "".join(f"\n  {ln}" for ln in bad))
    areas = {m.group(1): m.group(2) for m in CHIP_AREA.finditer(log)}
    if top not in areas:
        raise MapError(f"{where}: no 'Chip area for module' line for {top} in stat's report")
    try:
        area = float(areas[top])
    except ValueError:
        raise MapError(f"{where}: unparsed chip area '{areas[top]}'") from None
    if netlist is None:
        raise MapError(f"{where}: no mapped netlist written")
    module = json.loads(netlist)["modules"][top]
    counts = Counter(c["type"] for c in module["cells"].values())
    internal = sorted(t for t in counts if t.startswith("$"))
    if internal:
        raise MapError(f"{where}: cells Yosys left unmapped: {', '.join(internal)}")
    problems = port_problems(module, plan)
    if problems:
        raise MapError(f"{where}: " + "; ".join(problems))
    return Mapped(dict(counts), area, log)


def port_problems(module: dict, plan: list[PortPads]) -> list[str]:
    """Every port of the mapped module (Yosys's JSON) on the pad the plan
    gives it, each bit on that pad cell's external pin: iopadmap passes over a
    selection that names no port, and a port left out of the plan has no pad,
    silently both."""
    ports = module["ports"]
    out = []
    planned = {}
    for m in plan:
        ext = m.pins.split(":")[-1]
        on_pad = {b for c in module["cells"].values() if c["type"] == m.cell
                  for b in c["connections"].get(ext, [])}
        for name in m.ports:
            planned[name] = m.cell
            if name not in ports:
                out.append(f"the plan's port {name} is not the design's")
            elif not set(ports[name]["bits"]) <= on_pad:
                out.append(f"port {name} is not on a {m.cell}'s {ext}")
    out += [f"port {name} has no pad in the plan" for name in ports if name not in planned]
    return out
