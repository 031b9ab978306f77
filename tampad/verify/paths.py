"""Whole timed paths (issues 38 and 47; the brief's ci.worst): OpenSTA against
one ngspice run of the whole path.

The design (tampad.verify.path_design): the chip's clock through an In pad
to every flop; per pad that drives, a kit flop -> the pad's c2p -> pad ->
the SDC's load on a top-level port; per pad that receives, a board edge on a
top-level port -> the pad's pad -> p2c -> a kit flop's D.  OpenSTA
(tampad.verify.path_sta) reads the kit's standard-cell Liberty in place and
tampad's pad libraries, one pair a corner (define_corners typ slow fast),
and reports each path's delay, each edge: an output path's from its flop's
clock pin to the pad port, an input path's from its port to its flop's D,
the clock's latency from its port to the flops' clock pins.  ngspice
(tampad.verify.path_bench) runs each whole path from the kit's transistor
netlists at the same corner and measures the same span.  Per path, corner
and edge: |OpenSTA / ngspice - 1| at most PATH_REL.

An input path whose pad -> p2c arc no library holds (tampad.models.left_out)
waits: the design lists it with the reason, and times none.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from ..characterise.measure import Conditions
from ..spec import PATH_REL
from . import loads, path_bench, path_design, path_sta
from .path_design import PathError


@dataclass(frozen=True)
class PathRow:
    """One path, corner and pad edge: OpenSTA's arrival and the run's delay
    from the clock's edge, s, with the flop's part of each."""
    path: str
    corner: str
    edge: str
    sta: float
    spice: float
    sta_flop: float | None = None
    spice_flop: float | None = None
    kind: str = "output"        # output, input or clock (path_sta.Arrival's)

    @property
    def key(self) -> tuple[str, str, str]:
        return self.path, self.corner, self.edge

    @property
    def error(self) -> float:
        """OpenSTA against the run, relative: sta / spice - 1."""
        return self.sta / self.spice - 1

    @property
    def within(self) -> bool:
        return abs(self.error) <= PATH_REL

    def line(self) -> str:
        return (f"{self.path} {self.edge} ({path_sta.KIND[self.corner]}): OpenSTA "
                f"{self.sta * 1e9:.4f} ns, ngspice {self.spice * 1e9:.4f} ns "
                f"({100 * self.error:+.2f} %, limit {100 * PATH_REL:g} %)"
                + ("" if self.within else " OUT"))


def compare(arrivals: list[path_sta.Arrival],
            delays: list[path_bench.Delay]) -> list[PathRow]:
    """OpenSTA's arrivals against the runs' delays, one row each, in OpenSTA's
    order.  PathError for a path, corner or edge one side has and the other
    does not (the gate cannot judge it), or a delay that is not positive."""
    runs = {(x.path, x.corner, x.edge): x for x in delays}
    keys = [(a.path, a.corner, a.edge) for a in arrivals]
    bad = [f"{k}: in OpenSTA's report, not run" for k in keys if k not in runs]
    bad += [f"{k}: run, not in OpenSTA's report" for k in runs if k not in keys]
    if len(set(keys)) != len(keys):
        bad.append("a path, corner and edge reported twice")
    bad += [f"{k}: ngspice's delay {runs[k].delay:g} s" for k in keys
            if k in runs and not runs[k].delay > 0]
    if bad:
        raise PathError("the whole paths cannot be compared: " + "; ".join(bad))
    return [PathRow(a.path, a.corner, a.edge, a.arrival, runs[k].delay, a.flop,
                    runs[k].flop, a.kind) for a, k in zip(arrivals, keys)]


def failing(rows: list[PathRow]) -> set[tuple[str, str, str]]:
    """(path, corner, edge) of every row past PATH_REL."""
    return {r.key for r in rows if not r.within}


def bench(d: path_design.Design, load: loads.Load,
          conditions: dict[str, Conditions]) -> list[path_bench.Delay]:
    """The runs of every path (tampad.verify.path_bench.run)."""
    return path_bench.run(d, load, conditions)


def timed(d: path_design.Design, pads: dict[str, Path], conditions: dict[str, Conditions],
          load: loads.Load, delays: list[path_bench.Delay]) -> list[PathRow]:
    """OpenSTA on the set pads (tampad's corner -> its pad library) against the
    runs' delays: one row per path, corner and edge."""
    c = path_design.lumped_capacitance(load)
    return compare(path_sta.arrivals(d, pads, conditions, c), delays)


def report(rows: list[PathRow], delays: list[path_bench.Delay],
           d: path_design.Design) -> list[str]:
    """The input and clock rows as a Markdown table (when there are any),
    the output rows as another, then the worst row of all, the runs' CPU and
    the paths that wait."""
    out = []
    rx = [r for r in rows if r.kind != "output"]
    if rx:
        out += ["An input path spans the board's edge at its port (50 % of iovdd) to "
                "its flop's D (50 % of vdd); the clock, its edge at the port clk to the "
                "flops' clock pins (OpenSTA's latency, the max column); an output path, "
                "its flop's clock pin (50 % of vdd) to its pad port (50 % of iovdd).", "",
                "| input or clock path | corner | edge | OpenSTA ns | ngspice ns | error |",
                "|---|---|---|---:|---:|---:|"]
        out += [f"| {r.path} | {path_sta.KIND[r.corner]} | {r.edge} | "
                f"{r.sta * 1e9:.4f} | {r.spice * 1e9:.4f} | {100 * r.error:+.2f} %"
                f"{'' if r.within else ' OUT'} |" for r in rx]
        out.append("")
    out += ["| path | corner | edge | OpenSTA ns | ngspice ns | error | flop: OpenSTA / "
            "ngspice ns |", "|---|---|---|---:|---:|---:|---:|"]
    for r in rows:
        if r.kind != "output":
            continue
        out.append(f"| {r.path} | {path_sta.KIND[r.corner]} | {r.edge} | "
                   f"{r.sta * 1e9:.4f} | {r.spice * 1e9:.4f} | {100 * r.error:+.2f} %"
                   f"{'' if r.within else ' OUT'} | {r.sta_flop * 1e9:.3f} / "
                   f"{r.spice_flop * 1e9:.3f} |")
    runs = {(x.path, x.corner): x.cpu_s for x in delays}
    worst = max(rows, key=lambda r: abs(r.error))
    out += ["", f"Worst |error| {100 * abs(worst.error):.2f} % ({worst.path} "
            f"{worst.edge}, {path_sta.KIND[worst.corner]}; limit {100 * PATH_REL:g} %).",
            f"The path runs: {len(runs)} (a path and corner each, both edges), "
            f"{sum(runs.values()):.1f} s of ngspice CPU, "
            f"{max(runs.values()):.2f} s the dearest."]
    for w in d.waiting:
        out.append(f"Not timed: the input path of {w.pad} (pad -> p2c -> a core "
                   f"flop) waits for its pad -> p2c arc. {w.why}")
    return out


# The planted faults' table of reports/paths.md: a fault a row.
FAULT_HEAD = ("| fault | rows that fail | worst |", "|---|---|---|")


def fault_row(fault: str, rows: list[PathRow]) -> str:
    """One planted fault's row: every row it makes fail (sorted by path,
    corner, edge) and the row it moved most, by |error| (the fault's reach,
    whichever sign)."""
    bad = sorted(failing(rows))
    worst = max(rows, key=lambda r: abs(r.error))
    return (f"| {fault} | {', '.join(f'{p} {e} ({path_sta.KIND[c]})' for p, c, e in bad)} "
            f"| {100 * worst.error:+.1f} % ({worst.path} {worst.edge}, "
            f"{path_sta.KIND[worst.corner]}) |")
