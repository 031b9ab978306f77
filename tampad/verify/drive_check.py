"""The drive table against an independent run: one .op per operating point.

The README's drive table (and each file's [Notes]) take the drive from the
10 mV DC sweeps of iv.cir.j2; here ngspice solves the two operating points of
the kit's doc/DriveStrengthSim on their own (drive_op.cir.j2): the pad held at
0 V with the driver high (source current) and at iovdd with the driver low
(sink current).
"""
from __future__ import annotations

import re

from ..characterise import decks, drive, measure, ngspice
from ..kits import kit
from ..spec import DRIVE_REL


def op_decks(cond: measure.Conditions) -> list[ngspice.Deck]:
    out = []
    for state, c2p, vhold in (("high", cond.vdd, 0.0), ("low", 0.0, cond.iovdd)):
        out.append(decks.deck(
            "drive_op.cir.j2", f"drive operating point, driver {state}: {cond.tag}",
            driver=decks.transistor(decks.num(c2p)), vhold=decks.num(vhold),
            state=state, measures=("i_out",), **cond.common))
    return out


def measure_op(conds: list[measure.Conditions]) -> list[drive.Drive]:
    res = ngspice.run_many([d for c in conds for d in op_decks(c)])
    return [drive.Drive(c.pad, kit.pad(c.pad).rating, res[2 * k].measures["i_out"],
                        -res[2 * k + 1].measures["i_out"])
            for k, c in enumerate(conds)]


def half_unit(printed: str) -> float:
    """Half a unit of a printed number's last digit ('29.97', '3.960e-03')."""
    mant, _, exp = printed.lower().partition("e")
    decimals = len(mant.split(".")[1]) if "." in mant else 0
    return 0.5 * 10.0 ** (int(exp or 0) - decimals)


def limit(printed: str, run: float, unit: float = 1e-3) -> float:
    """How far a printed value (in units of unit, A) may lie from the run:
    DRIVE_REL of the run, plus half a unit of the printed value's last digit."""
    return DRIVE_REL * abs(run) + half_unit(printed) * unit


def within(printed: str, run: float, unit: float = 1e-3) -> bool:
    return abs(float(printed) * unit - run) <= limit(printed, run, unit)


_CELL = re.compile(r"^\s*([\d.]+)\s*/\s*([\d.]+)\s*$")


def read_table(markdown: str) -> dict[tuple[str, float], tuple[str, str]]:
    """(pad, iovdd) -> (source, sink) as printed, in mA, from the README's
    table under the heading 'Drive at each supply'."""
    part = markdown.split("Drive at each supply", 1)[1]
    lines = [ln for ln in part.splitlines() if ln.startswith("|")]
    head = [c.strip() for c in lines[0].strip("|").split("|")]
    supplies = [float(h.split()[0]) for h in head[1:]]
    out = {}
    for ln in lines[2:]:
        cells = [c.strip() for c in ln.strip("|").split("|")]
        name = re.match(r"^`([^`]+)`", cells[0])
        if not name:
            break
        pad = name.group(1)
        for v, cell in zip(supplies, cells[1:]):
            m = _CELL.match(cell)
            if not m:
                raise ValueError(f"drive table: '{cell}' for {pad} at {v:g} V is not "
                                 "'source / sink'")
            out[(pad, v)] = (m.group(1), m.group(2))
    return out
