"""Run decks in ngspice: one run folder and one thread per run, results cached.

The cache key is the deck text plus the fingerprint of the kit files it includes.
A result is written atomically once the run has passed the log scan, so an
interrupted batch loses only the runs that had not finished.
"""
from __future__ import annotations

import hashlib
import json
import os
import re
import resource
import shutil
import subprocess
import tempfile
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..kits import kit

NGSPICE = os.environ.get("TAMPAD_NGSPICE", "ngspice")


class SimulationError(RuntimeError):
    """A run failed, did not converge or lost a measure; names the deck."""


@dataclass
class Deck:
    name: str                  # human name, used in every error message
    text: str
    outputs: tuple[str, ...] = ()   # wrdata files the deck writes
    measures: tuple[str, ...] = ()  # names the deck prints as 'name = value'
    # measures that may fail without failing the run: an edge a window too
    # short never finished (the caller judges the run unsettled, or refuses it)
    optional: tuple[str, ...] = ()


@dataclass
class Result:
    name: str
    measures: dict[str, float]
    data: dict[str, dict[str, np.ndarray]]   # file -> column name -> values
    cpu_s: float
    wall_s: float
    cached: bool = False
    key: str = ""


@dataclass
class Stats:
    runs: int = 0
    cached: int = 0
    cpu_s: float = 0.0
    wall_s: float = 0.0

    def add(self, r: Result) -> None:
        self.runs += 1
        if r.cached:
            self.cached += 1
            return
        self.cpu_s += r.cpu_s
        self.wall_s += r.wall_s


STATS = Stats()


def cache_dir() -> Path:
    d = Path(os.environ.get("TAMPAD_CACHE", ".cache/tampad")).resolve()
    d.mkdir(parents=True, exist_ok=True)
    return d


def n_jobs() -> int:
    env = os.environ.get("TAMPAD_JOBS")
    if env:
        return max(1, int(env))
    cores = len(os.sched_getaffinity(0)) if hasattr(os, "sched_getaffinity") \
        else (os.cpu_count() or 2)
    # leave a core to the person at the machine; CI has it to itself
    return cores if os.environ.get("CI") else max(1, cores - 1)


def key_of(deck: Deck) -> str:
    h = hashlib.sha256(deck.text.encode())
    h.update(kit.fingerprint(deck.text).encode())
    h.update(repr((deck.outputs, deck.measures)).encode())
    if deck.optional:
        h.update(repr(deck.optional).encode())
    return h.hexdigest()[:32]


# Lines that mean the run cannot be trusted, whatever ngspice's exit code says.
_BAD = re.compile(
    r"(^\s*error\b|\berror:|\berror on line|could not find|can't find|cannot find|"
    r"unknown subckt|unknown model|no such vector|timestep too small|"
    r"simulation\(s\) aborted|doanalyses|singular matrix|not converge|"
    r"gmin stepping failed|source stepping failed|failed!|fatal|"
    r"unable to find definition|osdi.*(fail|not found))", re.I)


def scan_log(name: str, log: str, run_dir: Path, optional: tuple[str, ...] = ()) -> None:
    mine = re.compile(r"\bmeas(?:ure)?\s+(?:tran\s+)?(" + "|".join(
        map(re.escape, optional)) + r")\b", re.I) if optional else None
    bad = [ln.strip() for ln in log.splitlines() if _BAD.search(ln)
           and not (mine and mine.search(ln))]
    if bad:
        raise SimulationError(
            f"deck '{name}' failed in ngspice (run folder {run_dir}):\n  "
            + "\n  ".join(bad[:8]))


_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def parse_measures(name: str, log: str, wanted: tuple[str, ...],
                   optional: tuple[str, ...] = ()) -> dict[str, float]:
    found: dict[str, float] = {}
    for m in re.finditer(rf"^\s*(\w+)\s*=\s*({_NUM})", log, re.M):
        found.setdefault(m.group(1).lower(), float(m.group(2)))
    missing = [w for w in wanted if w.lower() not in found]
    if missing:
        raise SimulationError(f"deck '{name}': measure(s) {', '.join(missing)} "
                              "not reported by ngspice")
    out = {w: found[w.lower()] for w in (*wanted, *(o for o in optional
                                                   if o.lower() in found))}
    for w, v in out.items():
        if not np.isfinite(v):
            raise SimulationError(f"deck '{name}': measure {w} is {v}")
    return out


def read_wrdata(path: Path) -> dict[str, np.ndarray]:
    """wrdata written with wr_singlescale and wr_vecnames: a header, then columns."""
    with open(path) as f:
        header = f.readline().split()
    arr = np.loadtxt(path, skiprows=1, ndmin=2)
    if arr.shape[1] != len(header):
        raise SimulationError(f"{path.name}: {arr.shape[1]} columns, "
                              f"{len(header)} names")
    return {h.lower(): arr[:, i] for i, h in enumerate(header)}


def _load_cached(path: Path, name: str) -> Result:
    with np.load(path, allow_pickle=False) as z:
        meta = json.loads(str(z["__meta__"]))
        data: dict[str, dict[str, np.ndarray]] = {}
        for k in z.files:
            if k == "__meta__":
                continue
            f, col = k.split("::", 1)
            data.setdefault(f, {})[col] = z[k]
    return Result(name, meta["measures"], data, meta["cpu_s"], meta["wall_s"],
                  cached=True, key=path.stem)


def _store(path: Path, r: Result) -> None:
    arrays = {f"{f}::{c}": v for f, cols in r.data.items() for c, v in cols.items()}
    arrays["__meta__"] = np.array(json.dumps(
        {"measures": r.measures, "cpu_s": r.cpu_s, "wall_s": r.wall_s,
         "name": r.name}))
    fd, tmp = tempfile.mkstemp(dir=path.parent, suffix=".tmp.npz")
    os.close(fd)
    np.savez(tmp, **arrays)
    os.replace(tmp, path)


def run(deck: Deck, cache: Path | None = None) -> Result:
    cache = cache or cache_dir()
    key = key_of(deck)
    store = cache / "results" / f"{key}.npz"
    if store.exists():
        return _load_cached(store, deck.name)
    store.parent.mkdir(parents=True, exist_ok=True)
    run_dir = Path(tempfile.mkdtemp(prefix=f"{key[:12]}-", dir=_runs(cache)))
    (run_dir / "deck.cir").write_text(deck.text)
    kit.write_runtime_files(run_dir)
    env = dict(os.environ, PDK="ihp-sg13g2")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    t0 = time.perf_counter()
    proc = subprocess.run([NGSPICE, "-b", "deck.cir"], cwd=run_dir, env=env,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          text=True, errors="replace")
    wall = time.perf_counter() - t0
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    log = proc.stdout
    (run_dir / "ngspice.log").write_text(log)
    if proc.returncode != 0:
        raise SimulationError(f"deck '{deck.name}': ngspice exited with "
                              f"{proc.returncode} (run folder {run_dir})")
    scan_log(deck.name, log, run_dir, deck.optional)
    measures = parse_measures(deck.name, log, deck.measures, deck.optional)
    data = {}
    for out in deck.outputs:
        p = run_dir / out
        if not p.exists():
            raise SimulationError(f"deck '{deck.name}': ngspice wrote no {out} "
                                  f"(run folder {run_dir})")
        data[out] = read_wrdata(p)
        for col, v in data[out].items():
            if not np.all(np.isfinite(v)):
                raise SimulationError(f"deck '{deck.name}': {out}:{col} holds "
                                      "non-finite values")
    r = Result(deck.name, measures, data, cpu, wall, key=key)
    _store(store, r)
    shutil.rmtree(run_dir, ignore_errors=True)
    return r


def _runs(cache: Path) -> Path:
    d = cache / "runs"
    d.mkdir(parents=True, exist_ok=True)
    return d


def _run_or_error(deck: Deck, cache: Path, keep_data: bool = True
                  ) -> Result | SimulationError:
    try:
        r = run(deck, cache)
    except SimulationError as e:
        return e
    if not keep_data:
        r.data = {}
    return r


def run_many(decks: list[Deck], jobs: int | None = None,
             keep_going: bool = False, keep_data: bool = True) -> list[Result]:
    """Run decks over worker processes; every finished run is kept in the cache.
    A deck that stands twice in the batch (same text) runs once.  A failed run
    raises its error once the whole batch has run (the others stay cached);
    keep_going=True puts the error in that deck's place instead.
    keep_data=False brings back the measures alone (a study's thousands of
    waveforms would not fit in memory; they stay in the cache)."""
    from joblib import Parallel, delayed
    cache = cache_dir()
    first: dict[str, int] = {}
    for k, d in enumerate(decks):
        first.setdefault(key_of(d), k)
    unique = [decks[k] for k in first.values()]
    jobs = min(jobs or n_jobs(), max(1, len(unique)))
    if jobs == 1:
        results = [_run_or_error(d, cache, keep_data) for d in unique]
    else:
        results = Parallel(n_jobs=jobs, backend="loky")(
            delayed(_run_or_error)(d, cache, keep_data) for d in unique)
    for r in results:
        if isinstance(r, Result):
            STATS.add(r)
    if not keep_going:
        for r in results:
            if isinstance(r, SimulationError):
                raise r
    by_key = dict(zip(first, results))
    return [by_key[key_of(d)] for d in decks]
