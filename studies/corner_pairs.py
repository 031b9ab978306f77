"""Which fixture pair serves a class in every corner?  (issue 7)

Reads the --dump files of studies/fixture_pairs.py run once per corner on the
same pad, classes and supplies, and ranks each edge's pairs by their worst
|error| over all corners, loads and supplies (a pair whose Ku/Kd leave the
bound at any corner is no candidate).  One merged file carries one set of
fixtures for all three columns, so a pair must serve all three.

    mkdir -p out/study; for c in typ min max; do PYTHONPATH=. python3 \\
        studies/fixture_pairs.py --pad sg13g2_IOPadInOut30mA --classes pulldown_weak \\
        --corner $c --dump out/study/pdw_$c.json out/study/pdw_$c.md 2.5 3.3; done
    PYTHONPATH=. python3 studies/corner_pairs.py reports/fixture_study_corners.md \\
        typ=out/study/pdw_typ.json min=out/study/pdw_min.json max=out/study/pdw_max.json

(out/ is the project's ignored output folder: the dumps are bulk results.)
"""
from __future__ import annotations

import json
import sys
from collections import defaultdict
from pathlib import Path

from tampad.models import playback

SHOW = 6


def rank(dumps: dict[str, dict]) -> dict:
    """(edge, pair) -> {corner: worst |%|}, None where Ku/Kd leave the bound."""
    out: dict = defaultdict(dict)
    for corner, d in dumps.items():
        for blk in d.values():
            for k, v in blk["err"].items():
                edge, pair, _ = k.split("|")
                cur = out[(edge, pair)].get(corner, 0.0)
                if cur is not None:
                    out[(edge, pair)][corner] = max(cur, v)
            for k, v in blk["stray"].items():
                edge, pair = k.split("|")
                lo, hi = playback.K_BOUNDS
                if v > min(-lo, hi - 1.0):
                    out[(edge, pair)][corner] = None
    return out


def main(out: str, args: list[str]) -> None:
    dumps = {a.split("=", 1)[0]: json.loads(Path(a.split("=", 1)[1]).read_text())
             for a in args}
    r = rank(dumps)
    corners = list(dumps)
    L = ["# Fixture pairs across corners", "",
         "Worst |error| (delay and 20-80 % slew of one edge, model vs transistor "
         "pad) over the class's study loads and the supplies, per corner, and "
         "over all corners. Written by studies/corner_pairs.py from "
         "studies/fixture_pairs.py runs at " + ", ".join(corners) + ".", ""]
    for edge in ("rise", "fall"):
        rows = [(max(v.values()), p, v) for (e, p), v in r.items()
                if e == edge and None not in v.values() and len(v) == len(corners)]
        rows.sort()
        L += [f"## {edge}", "", "| pair | " + " | ".join(corners) + " | worst |",
              "|---|" + "---|" * (len(corners) + 1)]
        for w, p, v in rows[:SHOW]:
            L.append(f"| {p} | " + " | ".join(f"{v[c]:.2f} %" for c in corners)
                     + f" | {w:.2f} % |")
        L.append("")
    Path(out).write_text("\n".join(L))
    print(f"wrote {out}")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2:])
