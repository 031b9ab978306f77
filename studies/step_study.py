"""The step study (issue 27): is STEP_POINTS points per fastest feature enough,
and is half of it not?  For each case, the check's own load deck (transistor
pad and the chosen variant) at its chosen step against the same decks 4x
finer, and at twice the step against its own 4x finer step; every figure's
move in units of its bound max(0.2 ps, 0.1 %).  Writes reports/step_study.md.

    python3 studies/step_study.py [--samples samples] [-o reports/step_study.md]
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tampad.characterise import ngspice  # noqa: E402
from tampad.spec import STEP_POINTS  # noqa: E402
from tampad.verify import convergence  # noqa: E402

LOADS = ROOT / "tests" / "cases" / "loads"
# every driver pad at the fastest corner (3.3 V, max) and the slowest (1.8 V,
# min), on the fastest load, a line with a staircase and the slowest load
CASES = [(pad, v, c, ld)
         for pad in ("sg13g2_IOPadInOut30mA", "sg13g2_IOPadOut16mA", "sg13g2_IOPadOut4mA")
         for v, c in (("3v3", "max"), ("1v8", "min"))
         for ld in ("lumped_1p", "line65_1n_2p", "lumped_47p")]


def worst(figs):
    f = max(figs, key=lambda f: abs(f.other - f.at) / f.bound)
    return abs(f.other - f.at) / f.bound, f.what


def main(argv=None) -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("--samples", default=str(ROOT / "samples"))
    ap.add_argument("-o", default=str(ROOT / "reports" / "step_study.md"))
    a = ap.parse_args(argv)
    rows = []
    for pad, v, c, ld in CASES:
        p = convergence.play(Path(a.samples) / f"iovdd{v}" / f"{pad.lower()}.ibs", c,
                             LOADS / f"{ld}.cir")
        at, what_at = worst(convergence.figures(p, p.step))
        past, what_past = worst(convergence.figures(p, 2 * p.step))
        rows.append((pad, v, c, ld, p.step, at, what_at, past, what_past))
        print(rows[-1], flush=True)
    L = ["# The step study (issue 27)", "",
         f"Each load deck's largest time step is its fastest feature over "
         f"{STEP_POINTS} points (tampad.characterise.steps).  Each case plays the "
         "check's own decks (transistor pad and the chosen variant, from the "
         "merged files in samples/) at the chosen step and at twice it, each "
         "against the same decks at a 4x finer step.  Columns: the worst move of "
         "any figure (delays, 20-80 % slews of both, and the row's error) in "
         "units of its bound max(0.2 ps, 0.1 %); at most 1 holds.", "",
         f"Made by `python3 studies/step_study.py` ({ngspice.STATS.runs} runs, "
         f"{ngspice.STATS.cpu_s:.0f} s of ngspice CPU).", "",
         "| pad | iovdd | corner | load | step (ps) | chosen: worst / bound | "
         "twice the step: worst / bound |", "|---|---|---|---|---|---|---|"]
    for pad, v, c, ld, h, at, wa, past, wp in rows:
        L.append(f"| {pad} | {v} | {c} | {ld} | {h * 1e12:.3g} | {at:.2f} ({wa}) | "
                 f"{past:.2f} ({wp}) |")
    n_ok = sum(r[5] <= 1 for r in rows)
    n_past = sum(r[7] > 1 for r in rows)
    L += ["", f"Chosen step within the bound: {n_ok} of {len(rows)}; twice the step "
          f"out of it: {n_past} of {len(rows)}.", ""]
    Path(a.o).write_text("\n".join(L))
    print("\n".join(L[-2:]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
