"""reports/rx_interp.md: the receivers' pad -> p2c tables between their
points, every interval of the input-transition axis (issue 47).

CI checks OpenSTA's interpolation off the grid in the first and the last cell
of every table (spec.LIB_OFFGRID, tests/test_liberty.py).  The receiver's
rising delay bends with its input's slope, so this checks the middle of every
input-transition interval, at the middle of the first and of the last load
interval, in every corner: `tampad liberty` writes the In pad's library (the
InOut pad's receiver is the same netlist), OpenSTA reads it at those points
and the independent bench (tampad.verify.arc_reference) runs them.

    PYTHONPATH=. python3 studies/rx_interp.py --iovdd 1.8 3.3 > reports/rx_interp.md
"""
from __future__ import annotations

import argparse
import subprocess
import sys
import tempfile
import time
from pathlib import Path

from tampad.characterise import arcs, measure
from tampad.models.timing import Arc
from tampad.spec import IOVDD_TYP, TEMP_TYP, VDD_TYP
from tampad.verify import liberty_check

PAD = "sg13g2_IOPadIn"
ARC = Arc(PAD, "pad", "p2c")
CORNERS = ("typ", "min", "max")
ROOT = Path(__file__).resolve().parents[1]


def points() -> list[tuple[float, float]]:
    """The middle of every transition interval at the middle of the first and
    the last load interval."""
    t, c = arcs.axes(ARC)
    loads = (0.5 * (c[0] + c[1]), 0.5 * (c[-2] + c[-1]))
    return [(0.5 * (t[i] + t[i + 1]), load) for i in range(len(t) - 1) for load in loads]


def libraries(iovdd: float, out: Path) -> dict[str, Path]:
    """corner -> the In pad's library at iovdd (tampad liberty, all three)."""
    r = subprocess.run([sys.executable, "-m", "tampad", "liberty", "--pad", PAD,
                        "--iovdd", f"{iovdd:g}", "-o", str(out)], cwd=ROOT,
                       capture_output=True, text=True)
    if r.returncode:
        raise SystemExit(f"tampad liberty --iovdd {iovdd:g}: {r.stderr.strip()}")
    names = {"typ": "_typ_", "min": "_slow_", "max": "_fast_"}
    found = {c: sorted(out.glob(f"*{k}*.lib")) for c, k in names.items()}
    if any(len(v) != 1 for v in found.values()):
        raise SystemExit(f"{out}: not one library a corner: {found}")
    return {c: v[0] for c, v in found.items()}


def tree() -> str:
    """The commit the run stands on, and whether the working tree differs."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                          capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                           cwd=ROOT, capture_output=True, text=True).stdout.strip()
    return f"{head} with uncommitted changes" if dirty else head


def main() -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("--iovdd", type=float, nargs="+", default=[1.8, IOVDD_TYP])
    a = ap.parse_args()
    t = arcs.axes(ARC)[0]
    print("# The receivers' pad -> p2c between its points (`studies/rx_interp.py`)")
    print()
    print(f"Written by studies/rx_interp.py on {tree()}, {time.strftime('%Y-%m-%d')}: "
          "the In pad's "
          "library from `tampad liberty` at each supply, OpenSTA's interpolation at "
          "the middle of every input-transition interval (at the middle of the first "
          "and the last load interval) against the independent bench, in units of "
          "the limit max(5 %, 2 ps); over 1 misses. The axis, ns: "
          + ", ".join(f"{x * 1e9:g}" for x in t) + ".")
    worst = 0.0
    for v in a.iovdd:
        with tempfile.TemporaryDirectory() as d:
            libs = libraries(v, Path(d))
            for corner in CORNERS:
                cond = measure.corner_conditions(PAD, corner, v, VDD_TYP, TEMP_TYP)
                rows = liberty_check.offgrid(libs[corner], cond, ARC, points())
                print()
                print(f"## {v:g} V, {corner} ({cond.iovdd:g} V, {cond.temp:g} C)")
                print()
                print("| transition ns | load pF | table | OpenSTA ps | bench ps | of limit |")
                print("|---|---|---|---|---|---|")
                for r in rows:
                    k = abs(r.error) / liberty_check.tolerance(r.bench)
                    worst = max(worst, k)
                    print(f"| {r.tin * 1e9:.4g} | {r.load * 1e12:.4g} | {r.table} | "
                          f"{r.sta * 1e12:.2f} | {r.bench * 1e12:.2f} | {k:.2f} |")
    print()
    print(f"Worst: {worst:.2f} of the limit.")
    return 0


if __name__ == "__main__":
    sys.exit(main())
