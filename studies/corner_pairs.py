"""Which fixture pair serves a class in every corner?  (issues 7 and 15)

Reads the --dump files of studies/fixture_pairs.py run once per corner on the
same pad and supplies, and ranks each class's pairs, edge by edge, by their
worst |error| over all corners, the class's loads and the supplies (a pair
whose Ku/Kd leave the bound at any corner is no candidate).  One merged file
carries one set of fixtures for all three columns, so a pair must serve all
three.  A load is scored in the class the rule gives it at that corner.

    mkdir -p out/study; for c in typ min max; do PYTHONPATH=. python3 \\
        studies/fixture_pairs.py --pad sg13g2_IOPadOut16mA --corner $c \\
        --dump out/study/16mA_$c.json out/study/16mA_$c.md 1.8; done
    PYTHONPATH=. python3 studies/corner_pairs.py --pad sg13g2_IOPadOut16mA \\
        reports/fixture_study_corners_1v8_sg13g2_IOPadOut16mA.md \\
        typ=out/study/16mA_typ.json min=out/study/16mA_min.json max=out/study/16mA_max.json

(out/ is the project's ignored output folder: the dumps are bulk results.)
"""
from __future__ import annotations

import argparse
import json
from collections import defaultdict
from pathlib import Path

from tampad.models import playback, variants

SHOW = 3
# a candidate replaces the pair in use only when better by more than this
# (points of worst |error|), as in the typ study (README, the weaker pads)
MARGIN = 1.0


def rank(dumps: dict[str, dict]) -> dict:
    """(class, edge, pair) -> {corner: worst |%|}, None where Ku/Kd leave the
    bound at any of that corner's supplies."""
    lo, hi = playback.K_BOUNDS
    out: dict = defaultdict(dict)
    for corner, d in dumps.items():
        for blk in d.values():
            classes = blk["classes"]
            for k, v in blk["err"].items():
                edge, pair, load = k.split("|")
                key = (classes[load], edge, pair)
                cur = out[key].get(corner, 0.0)
                if cur is not None:
                    out[key][corner] = max(cur, v)
            for k, v in blk["stray"].items():
                edge, pair = k.split("|")
                if v > min(-lo, hi - 1.0):
                    for key in [x for x in out if x[1:] == (edge, pair)]:
                        out[key][corner] = None
    return out


def in_use(pad: str, key: str, edge: str) -> str:
    """The pair the pad's variant uses, named as the study names fixtures."""
    v = {x.key: x for x in variants.variants(1.0, pad)}[key]
    pair = getattr(v, "rising" if edge == "rise" else "falling")

    def name(fx):
        side = "g" if fx.v == 0 else ("v" if fx.v == 1.0 else "m")
        return f"{fx.r:g}{side}" + ("C1" if fx.c else "")
    return "/".join(name(fx) for fx in pair)


def _cells(v: dict, corners) -> str:
    return " | ".join("-" if v.get(c) is None else f"{v[c]:.2f} %" for c in corners)


def main(out: str, pad: str, args: list[str]) -> None:
    dumps = {a.split("=", 1)[0]: json.loads(Path(a.split("=", 1)[1]).read_text())
             for a in args}
    r = rank(dumps)
    corners = list(dumps)
    supplies = sorted({s for d in dumps.values() for s in d})
    L = [f"# Fixture pairs across corners: {pad}", "",
         "Worst |error| (delay and 20-80 % slew of one edge, model vs transistor "
         "pad) over the class's study loads at nominal iovdd "
         f"{', '.join(supplies)} V, per corner and over all corners. Written by "
         "studies/corner_pairs.py from studies/fixture_pairs.py runs at "
         + ", ".join(corners) + f". A candidate replaces the pair in use when it "
         f"is better by more than {MARGIN:g} point over all corners and its "
         "Ku/Kd stay in bounds in every corner; '-': out of bounds, or no load "
         "of the class at that corner.", ""]
    head = "| pair | " + " | ".join(corners) + " | worst |"
    sep = "|---|" + "---|" * (len(corners) + 1)
    verdicts = []
    for key in [v.key for v in variants.variants(1.0, pad)]:
        for edge in ("rise", "fall"):
            rows = {p: v for (k, e, p), v in r.items() if k == key and e == edge}
            if not rows:
                continue
            mine = in_use(pad, key, edge)
            if mine not in rows:
                mine = "/".join(mine.split("/")[::-1])
            full = [(max(v.values()), p) for p, v in rows.items()
                    if None not in v.values() and len(v) == len(corners)]
            full.sort()
            L += [f"## {key} {edge}", "", head, sep]
            cur = rows.get(mine, {})
            cur_w = max((x for x in cur.values() if x is not None), default=float("nan"))
            L.append(f"| {mine} (in use) | {_cells(cur, corners)} | "
                     + (f"{cur_w:.2f} % |" if None not in cur.values()
                        else "out of bounds |"))
            for w, p in [x for x in full if x[1] != mine][:SHOW]:
                L.append(f"| {p} | {_cells(rows[p], corners)} | {w:.2f} % |")
            L.append("")
            if full and (None in cur.values() or len(cur) < len(corners)
                         or full[0][0] < cur_w - MARGIN):
                verdicts.append(f"- {key} {edge}: {full[0][1]} ({full[0][0]:.2f} %) "
                                f"beats {mine} ({cur_w:.2f} %"
                                + (", out of bounds in some corner" if None in
                                   cur.values() else "") + ")")
    L += ["## Candidates better over the three corners", ""] + (verdicts or ["none"]) + [""]
    Path(out).write_text("\n".join(L))
    print(f"wrote {out}")


if __name__ == "__main__":
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("out")
    ap.add_argument("dumps", nargs="+", help="corner=FILE.json")
    ap.add_argument("--pad", default="sg13g2_IOPadInOut30mA")
    a = ap.parse_args()
    main(a.out, a.pad, a.dumps)
