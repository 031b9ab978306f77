"""The benchmark (issue 27; `make bench`): ngspice CPU per group of decks and
the ratio to the recorded baseline, and the wall time of `make -j3 ibis`
and of `make -jN liberty` on N cores against its floor (the sum of ngspice
CPU over the cores).  It reports; it gates nothing (limits are counts, never
seconds).

    python3 studies/bench.py --suite-cache DIR     # a test session's cache
    python3 studies/bench.py --ibis 2.5            # time make -j3 ibis at 2.5 V
    python3 studies/bench.py --liberty 2.1 --cores 2,3   # make -j2 liberty on 2 cores
                                                  # (TAMPAD_JOBS unset, then =2)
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

import numpy as np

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


def load() -> str:
    """The machine's load averages (1, 5, 15 min): it is shared, and the
    ratio is wall time against this run's own ngspice CPU."""
    return " ".join(Path("/proc/loadavg").read_text().split()[:3])


def ngspice_wall(cache: Path) -> float:
    """The fresh runs' ngspice wall seconds (a batch's shared by its members);
    on a loaded machine they exceed the runs' CPU by what other processes took
    of the cores."""
    total = 0.0
    for path in (cache / "results").glob("*.npz"):
        with np.load(path, allow_pickle=False) as z:
            total += json.loads(str(z["__meta__"]))["wall_s"]
    return total


def liberty_run(iovdd: str, cores: list[int], jobs: int | None,
                out: Path | None = None) -> None:
    """make -jN liberty on N cores (taskset) in a fresh cache (and folder, or
    out): wall time against the floor.  jobs: TAMPAD_JOBS, as CI's make test
    exports it (N); None: unset, the Makefile's own share, as a user's make
    runs it."""
    n = len(cores)
    with tempfile.TemporaryDirectory() as d:
        env = dict(os.environ, TAMPAD_CACHE=str(Path(d) / "cache"))
        env.pop("TAMPAD_JOBS", None)   # make bench exports its own
        if jobs:
            env["TAMPAD_JOBS"] = str(jobs)
        # each run's files in a folder of their own
        where = (out.resolve() if out else Path(d)) / f"liberty_jobs_{jobs or 'unset'}"
        cmd = ["taskset", "-c", ",".join(map(str, cores)), "make", f"-j{n}", "liberty",
               f"IOVDD={iovdd}", f"OUT={where}"]
        before = load()
        t0 = time.perf_counter()
        subprocess.run(cmd, cwd=ROOT, env=env, check=True, stdout=subprocess.DEVNULL)
        wall = time.perf_counter() - t0
        groups = per_group(Path(d) / "cache")
        busy = ngspice_wall(Path(d) / "cache")
    cpu = sum(c for _, c in groups.values())
    how = f"TAMPAD_JOBS={jobs}" if jobs else "TAMPAD_JOBS unset"
    # the second ratio leaves out what other processes took of the cores: the
    # time the schedule itself left a core without an ngspice run
    print(f"{how}, {' '.join(cmd[:-1])}: wall {wall:.0f} s; ngspice CPU "
          f"{cpu:.0f} s over {n} cores: floor {cpu / n:.0f} s; wall / floor "
          f"{wall / (cpu / n):.2f}; the runs' own wall {busy:.0f} s ({busy / cpu:.2f} "
          f"of their CPU), wall / (their wall / {n}) {wall / (busy / n):.2f} "
          f"(load before {before}, after {load()})")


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


def core_list(text: str) -> list[int]:
    """--cores: distinct core numbers this process may use, comma-separated."""
    try:
        cores = [int(c) for c in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not core numbers A,B")
    if len(set(cores)) != len(cores) or not set(cores) <= os.sched_getaffinity(0):
        raise argparse.ArgumentTypeError(f"'{text}': distinct cores of "
                                         f"{sorted(os.sched_getaffinity(0))}")
    return cores


def main(argv=None) -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("--suite-cache", type=Path)
    ap.add_argument("--ibis", metavar="IOVDD")
    ap.add_argument("--liberty", metavar="IOVDD")
    ap.add_argument("--cores", default=None, metavar="A,B", type=core_list,
                    help="the cores make liberty runs on (default: the first two "
                         "this process may use)")
    ap.add_argument("--out", type=Path, help="keep make's files here")
    ap.add_argument("--fit", type=Path, metavar="DIR",
                    help="IBIS from each fit in DIR against a fresh characterisation")
    ap.add_argument("--write-baseline", action="store_true",
                    help="record --suite-cache as the baseline")
    a = ap.parse_args(argv)
    if not a.suite_cache and not a.ibis and not a.liberty and not a.fit:
        ap.error("give --suite-cache DIR, --ibis IOVDD, --liberty IOVDD and/or --fit DIR")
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
    if a.liberty:
        cores = a.cores or sorted(os.sched_getaffinity(0))[:2]
        for jobs in (None, len(cores)):
            liberty_run(a.liberty, cores, jobs, a.out)
    if a.fit:
        fit_run(a.fit)
    return 0


if __name__ == "__main__":
    sys.exit(main())
