"""The benchmark (issue 27; `make bench`): ngspice CPU per group of decks and
the ratio to the recorded baseline, and the wall time of `make -j3 ibis`
against its floor (the sum of ngspice CPU over the cores).  It reports; it
gates nothing (limits are counts, never seconds).

    python3 studies/bench.py --suite-cache DIR     # a test session's cache
    python3 studies/bench.py --ibis 2.5            # time make -j3 ibis at 2.5 V
    python3 studies/bench.py --fit out/fit         # IBIS from a fit vs a fresh run

A test session keeps its cache under pytest's --basetemp (cache0/); the
baseline (reports/bench_baseline.json) was read from such a session.
"""
from __future__ import annotations

import argparse
import json
import os
import subprocess
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
# the groups of decks are CI's ledger's (group: a deck name's group)
from tampad.characterise.ledger import group, tally  # noqa: E402,F401
from tampad.spec import CI_LEDGER  # noqa: E402

BASELINE = ROOT / "reports" / "bench_baseline.json"

def per_group(cache: Path) -> dict[str, tuple[int, float]]:
    """group -> (runs, ngspice CPU s) over every result in a cache folder."""
    if not list((cache / "results").glob("*.npz")):
        raise SystemExit(f"bench: no results in {cache / 'results'}")
    return dict(sorted(tally(cache).items()))


def show(groups: dict, base: dict | None) -> None:
    total = sum(c for _, c in groups.values())
    btotal = sum(c for _, c in base.values()) if base else None
    print(f"{'group':<26} {'runs':>6} {'count':>6} {'CPU s':>9} {'baseline':>9} "
          f"{'ratio':>6}")
    for g in sorted(set(groups) | set(base or {})):
        n, c = groups.get(g, (0, 0.0))
        b = (base or {}).get(g, (0, 0.0))[1]
        r = f"{c / b:6.2f}" if b else "     -"
        # the ledger's count (CI's test session); '-': a group it does not hold
        count = CI_LEDGER[g][0] if g in CI_LEDGER else "-"
        print(f"{g:<26} {n:>6} {count:>6} {c:>9.0f} {b:>9.0f} {r}")
    r = f"{total / btotal:6.2f}" if btotal else "     -"
    print(f"{'all':<26} {sum(n for n, _ in groups.values()):>6} "
          f"{sum(n for n, _ in CI_LEDGER.values()):>6} {total:>9.0f} "
          f"{btotal or 0:>9.0f} {r}")


def ibis_run(iovdd: str, out: Path | None = None) -> None:
    """make -j3 ibis in a fresh cache (and folder, or out): wall time against
    the floor."""
    with tempfile.TemporaryDirectory() as d:
        env = dict(os.environ, TAMPAD_CACHE=str(Path(d) / "cache"))
        t0 = time.perf_counter()
        subprocess.run(["make", "-j3", "ibis", f"IOVDD={iovdd}",
                        f"OUT={out.resolve() if out else Path(d) / 'out'}"],
                       cwd=ROOT, env=env, check=True, stdout=subprocess.DEVNULL)
        wall = time.perf_counter() - t0
        groups = per_group(Path(d) / "cache")
    cores = len(os.sched_getaffinity(0))
    cpu = sum(c for _, c in groups.values())
    print(f"make -j3 ibis IOVDD={iovdd}: wall {wall:.0f} s; ngspice CPU {cpu:.0f} s "
          f"over {cores} cores: floor {cpu / cores:.0f} s; wall / floor "
          f"{wall / (cpu / cores):.2f}")
    show(groups, None)


def fit_run(fit_dir: Path) -> None:
    """Use case 2 (issue 29): at the first held-out point, each fit's IBIS
    file against a fresh characterisation there (tampad.fit.speed)."""
    from tampad.fit import design, model, speed
    fits = sorted(fit_dir.glob("*_fit.json"))
    if not fits:
        raise SystemExit(f"bench: no fit in {fit_dir} (make fit)")
    p = design.heldout()[0]
    for path in fits:
        print(speed.measure(model.read(path), p.iovdd, p.temp, path.name).text())


def main(argv=None) -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("--suite-cache", type=Path)
    ap.add_argument("--ibis", metavar="IOVDD")
    ap.add_argument("--out", type=Path, help="keep make ibis's files here")
    ap.add_argument("--fit", type=Path, metavar="DIR",
                    help="IBIS from each fit in DIR against a fresh characterisation")
    ap.add_argument("--write-baseline", action="store_true",
                    help="record --suite-cache as the baseline")
    a = ap.parse_args(argv)
    if not a.suite_cache and not a.ibis and not a.fit:
        ap.error("give --suite-cache DIR, --ibis IOVDD and/or --fit DIR")
    if a.suite_cache:
        groups = per_group(a.suite_cache)
        if a.write_baseline:
            BASELINE.write_text(json.dumps({g: list(v) for g, v in groups.items()},
                                           indent=1) + "\n")
        base = {g: tuple(v) for g, v in json.loads(BASELINE.read_text()).items()} \
            if BASELINE.exists() else None
        print(f"ngspice CPU per group, {a.suite_cache}, against "
              f"{BASELINE.relative_to(ROOT)}:")
        show(groups, base)
    if a.ibis:
        ibis_run(a.ibis, a.out)
    if a.fit:
        fit_run(a.fit)
    return 0


if __name__ == "__main__":
    sys.exit(main())
