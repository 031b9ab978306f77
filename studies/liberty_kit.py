"""reports/liberty_kit.md: every table of every arc at the kit's own conditions
against the kit's Liberty, read in place.

tampad characterises the five pads on the kit's full grids at the conditions
each of the kit's three libraries names (spec.LIBERTIES: typ 1.2/3.3 V 25 C,
slow 1.08/3.0 V 125 C, fast 1.32/3.6 V -40 C) and compares each table point by
point (tampad.verify.kit_reference).  CI holds a fixed sample of these points
(tests/test_liberty.py); this writes them all.

    PYTHONPATH=. python3 studies/liberty_kit.py > reports/liberty_kit.md
"""
from __future__ import annotations

import sys
import time

from tampad.characterise import arcs, measure, ngspice
from tampad.kits import kit
from tampad.spec import LIBERTIES
from tampad.verify import kit_reference


def kit_conditions(corner: str):
    _, iovdd, vdd, temp = LIBERTIES[corner]
    return lambda pad: measure.Conditions(pad, corner, iovdd, vdd, temp)


def main() -> int:
    rows, cost = [], []
    for corner in LIBERTIES:
        before = (ngspice.STATS.runs, ngspice.STATS.cached)
        rec = arcs.characterise(list(kit.CHARACTERISED), kit_conditions(corner), corner,
                                arcs.KIT_POINTS, left_out_too=True)
        rows += kit_reference.compare_library(rec)
        cost.append((corner, ngspice.STATS.runs - before[0],
                     ngspice.STATS.cached - before[1]))
    print("# tampad's Liberty tables at the kit's own conditions against the kit's")
    print()
    print(f"Written by studies/liberty_kit.py on {time.strftime('%Y-%m-%d')}: the five "
          "pads on the kit's full grids, from tampad's ngspice runs of the kit's "
          "schematic netlist (sg13g2_io.spi), at each kit library's conditions.")
    print()
    for corner, runs, cached in cost:
        print(f"- {corner}: {runs} ngspice runs ({cached} of them from the cache of "
              "earlier runs of the same decks)")
    print()
    print(kit_reference.render(rows, points=True))
    bad = kit_reference.failures(rows)
    for line in bad:
        print(line, file=sys.stderr)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
