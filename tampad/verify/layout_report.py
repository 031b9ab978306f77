"""reports/layout_area.md: each pad cell's outline by the three readings of
tampad.kits.layout, beside the kit's Liberty `area` (read in place, reported,
not gated: the library's area is the layout's).

    python3 -m tampad.verify.layout_report [out.md]

tests/test_layout.py holds the committed report to what this code renders.
"""
from __future__ import annotations

import sys
from dataclasses import dataclass
from pathlib import Path

from ..kits import kit, layout
from ..models.footprint import Footprint
from ..spec import LIBERTIES
from .liberty_read import parse

REPORT = Path(__file__).resolve().parents[2] / "reports" / "layout_area.md"
# the kit's library whose area is reported (its areas do not depend on the corner)
KIT_LIBERTY = LIBERTIES["typ"][0]


@dataclass
class Row:
    cell: str
    footprint: Footprint          # (a), what the libraries hold
    drawn: layout.Box             # (b)
    lef: layout.Box               # (c)
    kit_area: float | None        # um^2; None: the kit's Liberty has no area for it


def kit_areas(path: Path | None = None) -> dict[str, float]:
    """cell -> area, from the kit's Liberty read in place (syntax only)."""
    path = path or kit.io_liberty(KIT_LIBERTY)
    top = parse(path.read_text(), str(path))
    return {g.args[0]: float(g.simple("area")) for g in top.sub("cell")
            if g.simple("area") is not None}


def cells() -> list[str]:
    """Every cell tampad writes: the characterised pads, then the untimed ones."""
    return list(kit.CHARACTERISED) + list(kit.SUPPLY_PADS)


def rows() -> list[Row]:
    areas = kit_areas()
    return [Row(c, layout.boundary(c), layout.drawn_extent(c), layout.lef_box(c),
                areas.get(c)) for c in cells()]


def _wh(b: layout.Box) -> str:
    return f"{b.width_nm / 1000:g} x {b.height_nm / 1000:g}"


def render(rs: list[Row]) -> str:
    lines = [
        "# The pad cells' area from the kit's layout",
        "",
        "Written by `python3 -m tampad.verify.layout_report` (tampad.kits.layout); "
        "tests/test_layout.py holds this file to the code. Lengths in um, areas "
        "in um^2.",
        "",
        "- (a) boundary: the cell's own `prBoundary.boundary` rectangle in "
        "sg13g2_io.gds (the layer as the kit's sg13g2.lyp names it; sg13g2.map's "
        "DIEAREA). The libraries' `area` and `cell_footprint` are this.",
        "- (b) drawn metal: the bounding box of the cell's Metal1..TopMetal2 "
        "shapes over its whole hierarchy. It meets (a) on every edge, but for "
        "the supply pads' core edge: they have no signal pin there, and their "
        f"metal stops short of it (by at most {layout.OPEN_EDGE_NM / 1000:g} um, "
        "tampad.kits.layout.OPEN_EDGE_NM).",
        "- (c) LEF: the MACRO's ORIGIN and SIZE in the kit's sg13g2_io.lef; "
        "equal to (a) to the nm.",
        f"- kit: the `area` of the kit's {KIT_LIBERTY}, read in place: for "
        "comparison only.",
        "",
        "| cell | (a) boundary | area (a) | cell_footprint | (b) drawn metal | "
        "(c) LEF | kit's area | ours / kit - 1 |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for r in rs:
        fp = r.footprint
        kit_a = "-" if r.kit_area is None else f"{r.kit_area:g}"
        rel = "-" if not r.kit_area else f"{100 * (fp.area / r.kit_area - 1):+.2f} %"
        lines.append(f"| {r.cell} | {fp.width:g} x {fp.height:g} | {fp.area:g} | "
                     f"{fp.name} | {_wh(r.drawn)} | {_wh(r.lef)} | {kit_a} | {rel} |")
    return "\n".join(lines) + "\n"


def main(argv: list[str]) -> int:
    out = Path(argv[0]) if argv else REPORT
    out.write_text(render(rows()))
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
