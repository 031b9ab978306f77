"""The kit's standard cells, as the whole timed paths use them (issue 38).

Their Liberty is read in place, one file a corner (spec.PATH_STDCELL_LIBERTIES,
under $PDK_ROOT), and their transistor netlist is included by the paths'
decks by name (the kit's .spiceinit puts its folder on ngspice's source
path).  Nothing of either is copied into the repository.

A library's header says at what it was characterised (nom_voltage,
nom_temperature) and where it measures (its delay and slew thresholds).  A
corner's library must have been characterised at that corner's core supply
and temperature, the ones its ngspice run uses, and measure its delays at
spec.DELAY_LEVEL, as the runs do; else the paths' check cannot run
(StdcellError naming the library).
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from ..kits import kit
from ..spec import DELAY_LEVEL, PATH_STDCELL_LIBERTIES

SPICE = "sg13g2_stdcell.spice"
# Supplies and temperatures agree to this (the corners' supplies are rounded
# to the µV, the libraries print three decimals).
SAME = 1e-6


class StdcellError(RuntimeError):
    """A standard-cell library that cannot serve a corner; names it."""


def folder() -> Path:
    return kit.kit_dir() / "libs.ref" / "sg13g2_stdcell"


def liberty(corner: str) -> Path:
    """The kit's standard-cell Liberty of a corner (typ, min, max), in place."""
    kit.corner(corner)
    p = folder() / "lib" / PATH_STDCELL_LIBERTIES[corner]
    if not p.is_file():
        raise StdcellError(f"{corner}: the kit's standard-cell Liberty {p} is not there")
    return p


def spice() -> Path:
    return folder() / "spice" / SPICE


@dataclass(frozen=True)
class Header:
    """What a library's header says: nom_voltage (V), nom_temperature (C), and
    its thresholds as fractions: delays (input and output, each edge) and slews
    (lower, upper)."""
    path: Path
    voltage: float
    temperature: float
    delay_levels: tuple[float, ...]
    slew_low: float
    slew_high: float


_ATTR = re.compile(r"^\s*(\w+)\s*:\s*\"?([-+0-9.eE]+)\"?\s*;", re.M)
DELAY_ATTRS = ("input_threshold_pct_rise", "input_threshold_pct_fall",
               "output_threshold_pct_rise", "output_threshold_pct_fall")


def header(path: Path) -> Header:
    """The library's header (the text before its first cell group)."""
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as e:
        raise StdcellError(f"{path}: {e.strerror}") from None
    cut = re.search(r"^\s*cell\s*\(", text, re.M)
    attrs = dict(_ATTR.findall(text[:cut.start() if cut else len(text)]))
    want = ("nom_voltage", "nom_temperature", *DELAY_ATTRS,
            "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
            "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall")
    missing = [a for a in want if a not in attrs]
    if missing:
        raise StdcellError(f"{path}: no {', '.join(missing)} in its header")
    pct = {a: float(attrs[a]) / 100 for a in want[2:]}
    for kind in ("lower", "upper"):
        r, f = (pct[f"slew_{kind}_threshold_pct_{e}"] for e in ("rise", "fall"))
        if r != f:
            raise StdcellError(f"{path}: its {kind} slew thresholds differ by edge "
                               f"({100 * r:g} and {100 * f:g} %)")
    return Header(path, float(attrs["nom_voltage"]), float(attrs["nom_temperature"]),
                  tuple(pct[a] for a in DELAY_ATTRS),
                  pct["slew_lower_threshold_pct_rise"],
                  pct["slew_upper_threshold_pct_rise"])


def check(path: Path, corner: str, vdd: float, temp: float) -> Header:
    """The header of a corner's library, which must have been characterised at
    the corner's core supply vdd (V) and temperature temp (C), the conditions
    of its ngspice runs, and measure delays at DELAY_LEVEL.  StdcellError
    naming the library where it does not."""
    h = header(path)
    bad = []
    if abs(h.voltage - vdd) > SAME:
        bad.append(f"nom_voltage {h.voltage:g} V, the corner's vdd {vdd:g} V")
    if abs(h.temperature - temp) > SAME:
        bad.append(f"nom_temperature {h.temperature:g} C, the corner's {temp:g} C")
    if any(abs(lv - DELAY_LEVEL) > SAME for lv in h.delay_levels):
        bad.append(f"delay thresholds {[100 * x for x in h.delay_levels]} %, the runs' "
                   f"{100 * DELAY_LEVEL:g} %")
    if bad:
        raise StdcellError(f"{path}: cannot serve the {corner} corner: " + "; ".join(bad))
    return h


def ramp(transition: float, h: Header) -> float:
    """The linear ramp (0-100 %, s) whose slew, as the library measures it
    (slew_low to slew_high of the swing), is transition."""
    return transition / (h.slew_high - h.slew_low)
