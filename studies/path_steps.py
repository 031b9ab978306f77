"""reports/path_steps.md: the whole timed paths' step count (issue 27's rule on
issue 38's runs).

Every output path of the design (tampad.verify.path_design) into the SDC's
load at 1.8 V in the typ, min and max corners, run at a count of steps a
clock period and at STEP_FINER times that count: the path's delay on each
edge must lie within max(STEP_ABS, STEP_REL) of the finer run's.  The chosen
count, spec.PATH_STEPS, and the floor of steps on a pad edge below which a
run is refused, spec.PATH_EDGE_STEPS, are chosen from the table (tampad.spec
says how): each count's worst change against the finer run, and the fewest
steps any pad edge spans at it.

    PYTHONPATH=. TAMPAD_JOBS=3 python3 studies/path_steps.py > reports/path_steps.md
"""
from __future__ import annotations

import time
from pathlib import Path

from tampad.characterise import measure, ngspice
from tampad.spec import (PATH_CLOCK_PERIOD, PATH_LOAD, PATH_STEPS, STEP_ABS,
                         STEP_FINER, STEP_REL, VDD_TYP)
from tampad.verify import loads, path_bench, path_design

ROOT = Path(__file__).resolve().parent.parent
IOVDD = 1.8
CORNERS = ("typ", "min", "max")
COUNTS = (250, 500, 1000, 2000)


def main() -> int:
    d = path_design.design()
    load = loads.read(ROOT / "tests" / "cases" / "loads" / f"{PATH_LOAD}.cir")
    conds = {c: measure.corner_conditions(d.paths[0].pad, c, IOVDD, VDD_TYP)
             for c in CORNERS}
    runs = []
    for n in COUNTS:
        for k in (n, STEP_FINER * n):
            for c, cond in conds.items():
                for p in d.paths:
                    pc = measure.Conditions(p.pad, c, cond.iovdd, cond.vdd, cond.temp)
                    runs.append((n, k, p, pc, path_bench.deck(p, load, pc, k)))
    # the edge floor is the judge's: the study reads the raw measures
    results = ngspice.run_many([r[-1] for r in runs])
    got = {(n, k, p.name, pc.corner): r for (n, k, p, pc, _), r in zip(runs, results)}
    print("# The whole timed paths' step count")
    print()
    print(f"Written by studies/path_steps.py on {time.strftime('%Y-%m-%d')}: every output "
          f"path into {PATH_LOAD} at {IOVDD:g} V, typ, min and max; each count of steps a "
          f"clock period ({PATH_CLOCK_PERIOD * 1e9:g} ns) against {STEP_FINER}x that "
          f"count.  Bound: max({STEP_ABS * 1e12:g} ps, {100 * STEP_REL:g} %) (issue 27). "
          f"Chosen: spec.PATH_STEPS = {PATH_STEPS}.")
    print()
    print("| count | step | worst delay change | at | fewest steps on a pad edge "
          "| within | CPU s a run |")
    print("|---:|---:|---:|---|---:|---|---:|")
    for n in COUNTS:
        worst, at, fewest, cpu = 0.0, "", 1e9, []
        ok = True
        for c in CORNERS:
            for p in d.paths:
                a, b = got[(n, n, p.name, c)], got[(n, STEP_FINER * n, p.name, c)]
                cpu.append(a.cpu_s)
                step = PATH_CLOCK_PERIOD / n
                fewest = min(fewest, a.measures["tr_rise"] / step,
                             a.measures["tr_fall"] / step)
                for e in ("rise", "fall"):
                    x, y = a.measures[f"delay_{e}"], b.measures[f"delay_{e}"]
                    bound = max(STEP_ABS, STEP_REL * abs(y))
                    ok &= abs(x - y) <= bound
                    if abs(x - y) / bound > worst:
                        worst, at = abs(x - y) / bound, f"{p.name} {c} {e} " \
                            f"({1e12 * (x - y):+.2f} ps of {1e9 * y:.4g} ns)"
        print(f"| {n} | {1e12 * PATH_CLOCK_PERIOD / n:.4g} ps | {worst:.2f} of the "
              f"bound | {at} | {fewest:.1f} | {'yes' if ok else 'no'} | "
              f"{sum(cpu) / len(cpu):.2f} |")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
