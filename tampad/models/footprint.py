"""A pad cell's footprint: its placement boundary as measured from the kit's
layout (tampad.kits.layout), and the Liberty `area` and `cell_footprint` it
gives.  cell_footprint names the cell's function and its size: a resizer
may swap cells that share it, so cells share it exactly when one may
replace the other in a padframe (the same pins doing the same thing on the
same outline: the three Out pads, drive strengths of one function), and no
others (an In pad, an Out pad and a supply pad do not).

Kept in nanometres, the layout's database unit, as integers: the boundary is
drawn on that grid, so the area and the footprint's name come out exact
(no 79.99999 um from a float in metres).
"""
from __future__ import annotations

from dataclasses import dataclass

from ..kits import kit

# The footprint's name: this prefix, the cell's function, then width x height
# in um (Liberty's cell_footprint: cells with one name have one function and
# one boundary, and are interchangeable).
PREFIX = "pad"

# A signal pad's function by what it does (tampad.kits.kit.Pad: drives the
# pad from c2p, receives it onto p2c, has an enable): the drive strength is
# not in it, so the three Out pads share one.
SIGNAL_FUNCTIONS = {(True, False, False): "out", (True, True, True): "inout",
                    (False, True, False): "in"}
# The untimed pads' functions: the supply each supply pad brings in (the net
# its clamp or diodes serve in sg13g2_io.spi: no two are alike, so none may
# replace another), and the analog pad's pass-through.
# tests/test_liberty_limits.py holds them to the kit's netlist.
UNTIMED_FUNCTIONS = {"sg13g2_IOPadVdd": "vdd", "sg13g2_IOPadVss": "vss",
                     "sg13g2_IOPadIOVdd": "iovdd", "sg13g2_IOPadIOVss": "iovss",
                     "sg13g2_IOPadAnalog": "analog"}


def function(cell: str) -> str:
    """The cell's function as its cell_footprint names it; ValueError for a
    cell tampad does not know."""
    if cell in kit.PADS:
        p = kit.PADS[cell]
        key = (p.drive, p.receive, p.enable)
        if key not in SIGNAL_FUNCTIONS:
            raise ValueError(f"{cell}: no footprint function for drive, receive, "
                             f"enable = {key}")
        return SIGNAL_FUNCTIONS[key]
    if cell in UNTIMED_FUNCTIONS:
        return UNTIMED_FUNCTIONS[cell]
    raise ValueError(f"{cell}: not a pad cell tampad writes, so no footprint function")


def um(nm: int) -> str:
    """80000 -> '80', 80500 -> '80p5' (a name holds no dot)."""
    return f"{nm / 1000:g}".replace(".", "p")


@dataclass(frozen=True)
class Footprint:
    cell: str
    width_nm: int
    height_nm: int
    source: str = ""        # what was measured: file, cell and layer

    def __post_init__(self) -> None:
        if self.width_nm <= 0 or self.height_nm <= 0:
            raise ValueError(f"{self.cell}: a boundary of {self.width_nm} x "
                             f"{self.height_nm} nm has no area")

    @property
    def width(self) -> float:
        """um"""
        return self.width_nm / 1000

    @property
    def height(self) -> float:
        """um"""
        return self.height_nm / 1000

    @property
    def area(self) -> float:
        """um^2, Liberty's area unit (the kit's libraries and its standard
        cells use it)."""
        return self.width_nm * self.height_nm / 1e6

    @property
    def name(self) -> str:
        """Liberty's cell_footprint: function and boundary, 'pad_out_80x180'."""
        return f"{PREFIX}_{function(self.cell)}_{um(self.width_nm)}x{um(self.height_nm)}"
