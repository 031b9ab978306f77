"""The pad cells' boundaries measured from the kit's layout, with klayout.db.

The library's `area` and `cell_footprint` come from here (through the timing
record, tampad.models.timing.LibraryRecord.footprints), never from the kit's
Liberty.  Three readings of a cell's outline, each from its own source:

* boundary(): the cell's own placement boundary shape in sg13g2_io.gds, on
  the layer the kit's KLayout layer table (sg13g2.lyp) names
  `prBoundary.boundary` (the kit's LEF/DEF map, sg13g2.map, puts DIEAREA on
  the same layer).  One rectangle, in the cell itself (its sub-cells have
  boundaries of their own).  This is the one written.
* drawn_extent(): the bounding box, over the cell's whole hierarchy, of its
  shapes on the metal layers (Metal1..TopMetal2 drawing).  The metals carry
  the ring's rails and the pins, which end on the cell's edges so that
  neighbours and the core connect; the wells and implants are drawn past the
  edge on purpose (to merge with the neighbour's) and so mark no edge.
* lef_box(): the kit's abstract, sg13g2_io.lef: the MACRO's ORIGIN and SIZE.

The layout is found through the kit (tampad.kits.kit), never by a machine
path.  A file that is not there or cannot be read, a cell that is not in it,
or a cell without exactly one rectangular boundary raises LayoutError naming
the file and the cell.
"""
from __future__ import annotations

import re
import xml.etree.ElementTree as ET
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from ..models.footprint import Footprint
from . import kit

# The kit's layer names (sg13g2.lyp) this module reads.
BOUNDARY = "prBoundary.boundary"
METALS = re.compile(r"^(Metal\d+|TopMetal\d+)\.drawing$")
TEXTS = re.compile(r"^(Metal\d+|TopMetal\d+)\.text$")


class LayoutError(RuntimeError):
    """The kit's layout cannot give a cell's outline; names file and cell."""


@dataclass(frozen=True)
class Box:
    """A rectangle in nm (the layout's database unit)."""
    left: int
    bottom: int
    right: int
    top: int

    @property
    def width_nm(self) -> int:
        return self.right - self.left

    @property
    def height_nm(self) -> int:
        return self.top - self.bottom

    def um(self) -> str:
        return "({:g}, {:g}; {:g}, {:g}) um".format(
            *(v / 1000 for v in (self.left, self.bottom, self.right, self.top)))


def gds_path() -> Path:
    return kit.io_gds()


def lef_path() -> Path:
    return kit.kit_dir() / "libs.ref" / "sg13g2_io" / "lef" / "sg13g2_io.lef"


def lyp_path() -> Path:
    return kit.kit_dir() / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"


# --- the kit's layer table --------------------------------------------------------------

@lru_cache(maxsize=None)
def _layer_table(path: str) -> dict[str, tuple[int, int]]:
    try:
        root = ET.parse(path).getroot()
    except (OSError, ET.ParseError) as e:
        raise LayoutError(f"{path}: the kit's layer table cannot be read ({e})") from None
    out = {}
    for props in root.iter("properties"):
        name, source = props.findtext("name"), props.findtext("source")
        m = re.match(r"^\s*(\d+)/(\d+)", source or "")
        if name and m:
            out[name.strip()] = (int(m.group(1)), int(m.group(2)))
    return out


def layers() -> dict[str, tuple[int, int]]:
    """name -> (layer, datatype), as the kit's sg13g2.lyp names them."""
    return _layer_table(str(lyp_path()))


def layer(name: str) -> tuple[int, int]:
    table = layers()
    if name not in table:
        raise LayoutError(f"{lyp_path()}: no layer named {name}")
    return table[name]


# --- the layout -------------------------------------------------------------------------

@lru_cache(maxsize=4)
def _read(path: str, mtime_ns: int, size: int):
    # 70 MB: read once per file and version, not once per cell
    import klayout.db as db
    ly = db.Layout()
    ly.read(path)
    return ly


def _layout(gds: Path, cell: str):
    p = Path(gds)
    if not p.is_file():
        raise LayoutError(f"{p}: no such file, so no outline of {cell} (the kit's "
                          "layout of the pad cells)")
    st = p.stat()
    try:
        return _read(str(p), st.st_mtime_ns, st.st_size)
    except RuntimeError as e:
        # klayout's message ends with its own ' in Layout.read'
        why = str(e).split(", in file:")[0].split(": /")[0]
        raise LayoutError(f"{p}: not a layout klayout can read ({why}), so no "
                          f"outline of {cell}") from None


def _cell(gds: Path, name: str):
    ly = _layout(gds, name)
    if not ly.has_cell(name):
        raise LayoutError(f"{gds}: no cell {name} in the layout")
    return ly, ly.cell(name)


def _nm(ly, value: int, gds: Path, cell: str) -> int:
    """A length in database units as integer nm (the kit's dbu is 1 nm)."""
    nm = value * ly.dbu * 1000
    if abs(nm - round(nm)) > 1e-6:
        raise LayoutError(f"{gds}: {cell}: a length of {nm} nm is off the nm grid")
    return round(nm)


def _box(ly, b, gds: Path, cell: str) -> Box:
    return Box(*(_nm(ly, v, gds, cell) for v in (b.left, b.bottom, b.right, b.top)))


def boundary_box(cell: str, gds: Path | None = None) -> Box:
    """The cell's own placement boundary (BOUNDARY): exactly one rectangle."""
    gds = Path(gds) if gds else gds_path()
    ly, c = _cell(gds, cell)
    ld = layer(BOUNDARY)
    li = ly.find_layer(*ld)
    shapes = [] if li is None else [s for s in c.shapes(li).each()
                                    if s.is_box() or s.is_polygon() or s.is_path()]
    where = f"{gds}: {cell}: {BOUNDARY} ({ld[0]}/{ld[1]})"
    if len(shapes) != 1:
        raise LayoutError(f"{where}: {len(shapes)} shapes, one expected")
    poly = shapes[0].polygon
    if not poly.is_box():
        raise LayoutError(f"{where}: not a rectangle ({poly})")
    return _box(ly, poly.bbox(), gds, cell)


def boundary(cell: str, gds: Path | None = None) -> Footprint:
    """The cell's footprint from its placement boundary (written to Liberty)."""
    gds = Path(gds) if gds else gds_path()
    b = boundary_box(cell, gds)
    ld = layer(BOUNDARY)
    return Footprint(cell, b.width_nm, b.height_nm,
                     f"{gds.name} {cell} {BOUNDARY} {ld[0]}/{ld[1]}")


def drawn_extent(cell: str, gds: Path | None = None) -> Box:
    """The bounding box of the cell's metal shapes (METALS), over its whole
    hierarchy: nothing of BOUNDARY enters."""
    gds = Path(gds) if gds else gds_path()
    ly, c = _cell(gds, cell)
    import klayout.db as db
    box = db.Box()
    for name, ld in layers().items():
        if METALS.match(name):
            li = ly.find_layer(*ld)
            if li is not None:
                box += c.bbox(li)       # the cell and every sub-cell
    if box.empty():
        raise LayoutError(f"{gds}: {cell}: no shape on the metal layers")
    return _box(ly, box, gds, cell)


def labels(cell: str, gds: Path | None = None) -> dict[str, set[str]]:
    """The cell's own pin labels: text -> the kit's names of the metal text
    layers it stands on (TEXTS; e.g. 'TopMetal2.text', the bond pad's metal)."""
    gds = Path(gds) if gds else gds_path()
    ly, c = _cell(gds, cell)
    out: dict[str, set[str]] = {}
    for name, ld in layers().items():
        if not TEXTS.match(name):
            continue
        li = ly.find_layer(*ld)
        if li is None:
            continue
        for s in c.shapes(li).each():
            if s.is_text():
                out.setdefault(s.text_string, set()).add(name)
    return out


# --- the boundary against the drawing --------------------------------------------------

# The pads stand in a ring with the chip's edge at y = 0 (the bond pad's side)
# and the core at the top.  A pad's drawn metal reaches its boundary exactly
# on the left and right (the ring's rails abut the neighbours'), at the bottom
# and, where the cell has a signal pin for the core (its pins end on that
# edge), at the top.  The supply pads have none: their metal stops short of
# the core edge, by at most this much (measured: 2 um, 178 of 180 um, on all
# four; any more and the boundary is not the drawing's).
OPEN_EDGE_NM = 2000


def outline_problems(cell: str, boundary: Box, drawn: Box, core_pins: bool) -> list[str]:
    """How the drawn extent disagrees with the boundary (empty: it agrees)."""
    out = []
    for edge in ("left", "bottom", "right") + (("top",) if core_pins else ()):
        b, d = getattr(boundary, edge), getattr(drawn, edge)
        if b != d:
            out.append(f"{cell}: the boundary's {edge} edge at {b / 1000:g} um, the "
                       f"drawing's at {d / 1000:g} um")
    if not core_pins and not boundary.top - OPEN_EDGE_NM <= drawn.top <= boundary.top:
        out.append(f"{cell}: the drawing's core edge at {drawn.top / 1000:g} um, not "
                   f"within {OPEN_EDGE_NM / 1000:g} um below the boundary's "
                   f"({boundary.top / 1000:g} um)")
    return out


def has_core_pins(cell: str) -> bool:
    """Whether the cell has a signal pin for the core (every characterised
    pad; of the untimed ones, those with signal pins)."""
    if cell in kit.SUPPLY_PADS:
        return bool(kit.SUPPLY_PADS[cell].pins)
    return cell in kit.PADS


# --- the kit's abstract ------------------------------------------------------------------

_MACRO = re.compile(r"^\s*MACRO\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", re.M | re.S)
_ORIGIN = re.compile(r"^\s*ORIGIN\s+(\S+)\s+(\S+)\s*;", re.M)
_SIZE = re.compile(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", re.M)


def lef_box(cell: str, lef: Path | None = None) -> Box:
    """The MACRO's outline in the kit's LEF: from -ORIGIN, SIZE wide and high."""
    lef = Path(lef) if lef else lef_path()
    try:
        text = lef.read_text()
    except OSError as e:
        raise LayoutError(f"{lef}: {e.strerror}, so no outline of {cell}") from None
    body = next((m.group(2) for m in _MACRO.finditer(text) if m.group(1) == cell), None)
    if body is None:
        raise LayoutError(f"{lef}: no MACRO {cell}")
    o, s = _ORIGIN.search(body), _SIZE.search(body)
    if not s:
        raise LayoutError(f"{lef}: MACRO {cell} has no SIZE")
    try:
        ox, oy = (float(v) for v in (o.groups() if o else ("0", "0")))
        w, h = (float(v) for v in s.groups())
    except ValueError:
        raise LayoutError(f"{lef}: MACRO {cell}: ORIGIN or SIZE is not a number") from None
    left, bottom = round(-ox * 1000), round(-oy * 1000)
    return Box(left, bottom, left + round(w * 1000), bottom + round(h * 1000))


# --- what the libraries need ---------------------------------------------------------------

def footprints(cells) -> dict[str, Footprint]:
    """Each cell's footprint from its boundary."""
    return {c: boundary(c) for c in cells}


def library_footprints(cells) -> dict[str, Footprint]:
    """The footprints a library of these characterised cells needs: theirs and
    those of the supply and analog pads every library holds."""
    return footprints(list(dict.fromkeys([*cells, *kit.SUPPLY_PADS])))


def add_footprints(records) -> None:
    """Give each library record (tampad.models.timing.LibraryRecord) the
    footprints of every cell it will write."""
    for rec in records:
        rec.footprints = library_footprints(c.cell for c in rec.cells)
