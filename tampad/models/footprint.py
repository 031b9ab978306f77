"""A pad cell's footprint: its placement boundary as measured from the kit's
layout (tampad.kits.layout), and the Liberty `area` and `cell_footprint` it
gives.

Kept in nanometres, the layout's database unit, as integers: the boundary is
drawn on that grid, so the area and the footprint's name come out exact
(no 79.99999 um from a float in metres).
"""
from __future__ import annotations

from dataclasses import dataclass

# The footprint's name: this prefix, then width x height in um (Liberty's
# cell_footprint; cells with one name have one boundary and are
# interchangeable on a placement site).
PREFIX = "pad"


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
        """Liberty's cell_footprint: 'pad_80x180'."""
        return f"{PREFIX}_{um(self.width_nm)}x{um(self.height_nm)}"
