"""Run decks in ngspice: one run folder and one thread per run, results cached.

The cache key is the deck text plus the fingerprint of the kit files it includes.
A result is written atomically once the run has passed the log scan, so an
interrupted run_many loses only the runs not yet stored (a batch's results
are stored when its process ends).

A deck may be batchable: its text is a circuit (the skeleton) and its own
control lines, which set every value it does not share with its batch through
`alter`.  Batchable decks of one skeleton run in one ngspice process, each in
its own subfolder; the kit's libraries are parsed and the pad instantiated
once.  A lone batchable deck is a batch of one: every member runs the same
commands whatever its batch, and its result is stored under its own key.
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
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from ..kits import kit
from ..spec import BATCH_RUNS
from . import ledger

NGSPICE = os.environ.get("TAMPAD_NGSPICE", "ngspice")


class SimulationError(RuntimeError):
    """A run failed, did not converge or lost a measure; names the deck."""


# What closes a deck's control block, and what a batchable deck's text must end with.
DECK_END = "quit\n.endc\n.end\n"
CONTROL = ".control\n"


@dataclass(frozen=True)
class Batchable:
    """A batchable deck's two parts.  skeleton: the circuit up to .control
    (title, supplies, models, pad, fixture elements, options), the same text
    for every member of a batch.  control: the deck's own control lines, which
    alter every value its batch does not share, then run its analyses."""
    skeleton: str
    control: str

    @property
    def text(self) -> str:
        """The deck alone: the batch of one."""
        return self.skeleton + CONTROL + self.control + DECK_END


@dataclass
class Deck:
    name: str                  # human name, used in every error message
    text: str
    outputs: tuple[str, ...] = ()   # wrdata files the deck writes
    measures: tuple[str, ...] = ()  # names the deck prints as 'name = value'
    # measures that may fail without failing the run: an edge a window too
    # short never finished (the caller judges the run unsettled, or refuses it)
    optional: tuple[str, ...] = ()
    # its parts where it may share an ngspice process with decks of the same
    # skeleton (None: it runs alone, as its text)
    batch: Batchable | None = None

    def __post_init__(self) -> None:
        # the text is the cache key: it must be exactly what the deck runs
        if self.batch is not None and self.batch.text != self.text:
            raise ValueError(f"deck '{self.name}': its text is not its skeleton "
                             "and control part")


def batchable(deck: Deck) -> Deck:
    """The deck, split where its control block opens.  Its text must end with
    DECK_END, and its control part hold no second control block."""
    cut = deck.text.find("\n" + CONTROL)
    control = deck.text[cut + 1 + len(CONTROL):]
    if cut < 0 or not control.endswith(DECK_END) or ".endc" in control[:-len(DECK_END)]:
        raise ValueError(f"deck '{deck.name}' is not a skeleton and one control block "
                         f"ending with {DECK_END!r}")
    return replace(deck, batch=Batchable(deck.text[:cut + 1],
                                         control[:-len(DECK_END)]))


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


def _load_cached(path: Path, name: str, with_data: bool = True) -> Result:
    with np.load(path, allow_pickle=False) as z:
        meta = json.loads(str(z["__meta__"]))
        data: dict[str, dict[str, np.ndarray]] = {}
        for k in z.files if with_data else ():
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


def _result_path(cache: Path, key: str) -> Path:
    d = cache / "results"
    d.mkdir(parents=True, exist_ok=True)
    return d / f"{key}.npz"


def _runs(cache: Path) -> Path:
    d = cache / "runs"
    d.mkdir(parents=True, exist_ok=True)
    return d


def _ngspice(args: list[str], run_dir: Path) -> tuple[subprocess.CompletedProcess,
                                                      float, float]:
    """ngspice in run_dir: the process, its CPU and wall time (s)."""
    env = dict(os.environ, PDK="ihp-sg13g2")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    t0 = time.perf_counter()
    proc = subprocess.run([NGSPICE, *args], cwd=run_dir, env=env,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          text=True, errors="replace")
    wall = time.perf_counter() - t0
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return proc, cpu, wall


def _collect(deck: Deck, key: str, log: str, folder: Path, cpu: float,
             wall: float) -> Result:
    """A finished run's result: its log scanned, its measures and wrdata files
    read from folder."""
    scan_log(deck.name, log, folder, deck.optional)
    measures = parse_measures(deck.name, log, deck.measures, deck.optional)
    data = {}
    for out in deck.outputs:
        p = folder / out
        if not p.exists():
            raise SimulationError(f"deck '{deck.name}': ngspice wrote no {out} "
                                  f"(run folder {folder})")
        data[out] = read_wrdata(p)
        for col, v in data[out].items():
            if not np.all(np.isfinite(v)):
                raise SimulationError(f"deck '{deck.name}': {out}:{col} holds "
                                      "non-finite values")
    return Result(deck.name, measures, data, cpu, wall, key=key)


def run(deck: Deck, cache: Path | None = None) -> Result:
    """One deck, from the cache if it has run before; a batchable deck runs as
    a batch of one."""
    cache = cache or cache_dir()
    key = key_of(deck)
    store = _result_path(cache, key)
    if store.exists():
        return _load_cached(store, deck.name)
    if deck.batch is not None:
        r = run_batch([deck], cache)[0]
        if isinstance(r, SimulationError):
            raise r
        return r
    run_dir = Path(tempfile.mkdtemp(prefix=f"{key[:12]}-", dir=_runs(cache)))
    (run_dir / "deck.cir").write_text(deck.text)
    kit.write_runtime_files(run_dir)
    # ngspice -o, as a batch runs: through a pipe ngspice's buffered stdout
    # is flushed in blocks that can end inside a line, and its unbuffered
    # stderr (the gmin stepping notes) lands between the two parts: seen, a
    # pin capacitance's 'c36 = 1.111080e-13' read as 1.111080e-1
    proc, cpu, wall = _ngspice(["-b", "-o", BATCH_LOG, "deck.cir"], run_dir)
    log_file = run_dir / BATCH_LOG
    log = proc.stdout + (log_file.read_text(errors="replace")
                         if log_file.exists() else "")
    if proc.returncode != 0:
        raise SimulationError(f"deck '{deck.name}': ngspice exited with "
                              f"{proc.returncode} (run folder {run_dir})")
    r = _collect(deck, key, log, run_dir, cpu, wall)
    _store(store, r)
    shutil.rmtree(run_dir, ignore_errors=True)
    return r


# --- batches: decks of one skeleton in one ngspice process -----------------------------

# The line ngspice echoes as each member of a batch begins and ends: its part
# of the log lies between the two.
MARK = "tampad-batch-member"
_MARKS = re.compile(rf"^{MARK} (\d+) (begins|ends)$", re.M)
# A batch runs with ngspice -o: its stdout, unbuffered, and its stderr go to
# this file in the order they were written, so each member's errors stand
# between its own marks (through a pipe the buffered stdout falls behind the
# unbuffered stderr, and an error would land in an earlier member's part).
BATCH_LOG = "ngspice.log"
# What a member's alter (or altermod) line sets: a device, a device's
# parameter, a model's.
_ALTER = re.compile(r"^\s*(alter(?:mod)?\s+[^=]*?)\s*=", re.I | re.M)


def member_dir(k: int) -> str:
    return f"m{k}"


def altered(deck: Deck) -> frozenset[str]:
    """What a batchable deck's control part sets through alter or altermod.
    A member changes the circuit through these alone."""
    return frozenset(" ".join(a.lower().split())
                     for a in _ALTER.findall(deck.batch.control))


def batch_group(deck: Deck) -> tuple[str, frozenset[str]]:
    """Decks that may share a process: one skeleton, and the same elements
    altered, so each member sets every value an earlier one may have left."""
    return deck.batch.skeleton, altered(deck)


def batch_text(members: list[Deck]) -> str:
    """One deck that runs every member in turn, each in its own folder (cd),
    its part of the log between its marks.  The plots of a member are dropped
    after it (memory only: no member reads another's vectors)."""
    out = [members[0].batch.skeleton, CONTROL]
    for k, d in enumerate(members):
        out += [f"echo {MARK} {k} begins\n", f"cd {member_dir(k)}\n", d.batch.control,
                "cd ..\n", "destroy all\n", f"echo {MARK} {k} ends\n"]
    out.append(DECK_END)
    return "".join(out)


def split_log(log: str, n: int) -> tuple[str, list[str | None], list[bool]]:
    """A batch log of n members: the part before the first (the circuit's
    parse, which every member shares), each member's own part (None: it never
    began) and whether it reached its end."""
    begins, ends = {}, {}
    for m in _MARKS.finditer(log):
        (begins if m[2] == "begins" else ends)[int(m[1])] = m
    first = min((m.start() for m in begins.values()), default=len(log))
    parts: list[str | None] = []
    for k in range(n):
        if k not in begins:
            parts.append(None)
            continue
        stop = ends[k].start() if k in ends else \
            begins[k + 1].start() if k + 1 in begins else len(log)
        parts.append(log[begins[k].end():stop])
    return log[:first], parts, [k in ends for k in range(n)]


def run_batch(members: list[Deck], cache: Path) -> list[Result | SimulationError]:
    """Batchable decks of one group (batch_group) in one ngspice process; where
    ngspice stopped inside a member (an exit or a crash), that member fails
    and the members after it, which never ran, run in a following process.
    Each member's result, stored under its own key, or its error naming it,
    in member order."""
    out: list[Result | SimulationError | None] = [None] * len(members)
    pending = list(range(len(members)))
    while pending:
        got = _one_process(members, pending, cache)
        for i, r in zip(pending, got):
            out[i] = r
        pending = [i for i, r in zip(pending, got) if r is None]
    return out


@dataclass
class _Process:
    """What one batch process left: its folder and exit code, its log before
    the first member, the member it stopped in (None: none), and each
    member's share of its CPU and wall time."""
    run_dir: Path
    returncode: int
    preamble: str
    stopped: int | None
    cpu_s: float
    wall_s: float


def _one_process(members: list[Deck], which: list[int], cache: Path
                 ) -> list[Result | SimulationError | None]:
    """members[which] in one ngspice process: each one's result or error, or
    None where ngspice stopped in an earlier member before this one began
    (that earlier one has its error, so a following process makes progress)."""
    batch = [members[i] for i in which]
    keys = [key_of(d) for d in batch]
    run_dir = _batch_folder(batch, keys[0], cache)
    proc, cpu, wall = _ngspice(["-b", "-o", BATCH_LOG, "deck.cir"], run_dir)
    log_file = run_dir / BATCH_LOG
    log = proc.stdout + (log_file.read_text(errors="replace")
                         if log_file.exists() else "")
    preamble, parts, ended = split_log(log, len(batch))
    began = [k for k, part in enumerate(parts) if part is not None]
    # The process's CPU and wall time are shared evenly by the members that
    # began in it: each carries an equal share of the start-up, and the
    # shares add up to what the process cost.
    n = max(1, len(began))
    ran = _Process(run_dir, proc.returncode, preamble,
                   next((k for k in began if not ended[k]), None), cpu / n, wall / n)
    out = [_member(d, keys[k], k, parts[k], ended[k], ran, cache)
           for k, d in enumerate(batch)]
    for k, r in enumerate(out):
        if not isinstance(r, SimulationError):
            shutil.rmtree(run_dir / member_dir(k), ignore_errors=True)
    if not any(isinstance(r, SimulationError) for r in out):
        shutil.rmtree(run_dir, ignore_errors=True)
    return out


def _batch_folder(batch: list[Deck], key: str, cache: Path) -> Path:
    """A run folder for a batch: its deck, the kit's run-time files, and a
    subfolder per member holding that member's own deck (to read)."""
    run_dir = Path(tempfile.mkdtemp(prefix=f"{key[:12]}-batch-", dir=_runs(cache)))
    for k, d in enumerate(batch):
        (run_dir / member_dir(k)).mkdir()
        (run_dir / member_dir(k) / "deck.cir").write_text(d.text)
    (run_dir / "deck.cir").write_text(batch_text(batch))
    kit.write_runtime_files(run_dir)
    return run_dir


def _member(deck: Deck, key: str, k: int, part: str | None, ended: bool,
            ran: _Process, cache: Path) -> Result | SimulationError | None:
    """Member k's result, stored under its key, or its error; None if ngspice
    stopped in an earlier member before this one began."""
    folder = ran.run_dir / member_dir(k)
    if part is not None:
        (folder / "ngspice.log").write_text(ran.preamble + part)
    if part is None and ran.stopped is not None and k > ran.stopped:
        return None
    if part is None or not ended:
        return _stopped(deck, ran.preamble, part, folder, ran.run_dir, ran.returncode)
    if ran.returncode != 0 and ran.stopped is None:
        # the process failed after its last member: no member is to blame and
        # none can be trusted
        return SimulationError(f"deck '{deck.name}': ngspice exited with "
                               f"{ran.returncode} after the last member of its "
                               f"batch (run folder {ran.run_dir})")
    try:
        r = _collect(deck, key, ran.preamble + part, folder, ran.cpu_s, ran.wall_s)
    except SimulationError as e:
        return e
    _store(_result_path(cache, key), r)
    return r


def _stopped(deck: Deck, preamble: str, part: str | None, folder: Path,
             run_dir: Path, returncode: int) -> SimulationError:
    """The error of a member that ngspice never finished (part: its log, None
    if it never began): what the log says went wrong, or else where ngspice
    stopped."""
    try:
        scan_log(deck.name, preamble + (part or ""), folder, deck.optional)
    except SimulationError as e:
        return e
    where = "before its batch's first member" if part is None else "in its run"
    return SimulationError(f"deck '{deck.name}': ngspice exited with {returncode} "
                           f"{where} (run folder {run_dir})")


def plan(decks: list[Deck], jobs: int) -> list[list[Deck]]:
    """The processes to run: each batchable deck in a batch of its group
    (batch_group), the others alone.  A batch holds at most BATCH_RUNS decks
    and no more than the batchable decks over the workers, so that every
    worker has a process while there are decks for it; a group is cut into
    batches of near-equal size, in its order.  The processes come dearest
    first (process_cost), ties in that order: the workers take them in turn,
    so the last to start are the cheapest and no worker is left alone with a
    long run while the other idles (longest-processing-time-first)."""
    groups: dict[tuple, list[Deck]] = {}
    for d in decks:
        if d.batch is not None:
            groups.setdefault(batch_group(d), []).append(d)
    n = sum(len(g) for g in groups.values())
    size = max(1, min(BATCH_RUNS, -(-n // max(1, jobs))))
    out = [cut for g in groups.values() for cut in _cuts(g, -(-len(g) // size))]
    out += [[d] for d in decks if d.batch is None]
    return sorted(out, key=process_cost, reverse=True)


def process_cost(decks: list[Deck]) -> float:
    """What a process of plan() is expected to cost: the ledger's CPU a run of
    each deck's group (tampad.spec CI_LEDGER), summed."""
    return sum(ledger.cost(d.name) for d in decks)


def _cuts(seq: list, count: int) -> list[list]:
    """seq in count consecutive pieces whose sizes differ by at most one."""
    q, r = divmod(len(seq), count)
    out, i = [], 0
    for k in range(count):
        j = i + q + (k < r)
        out.append(seq[i:j])
        i = j
    return out


def _run_process(decks: list[Deck], cache: Path, keep_data: bool
                 ) -> list[Result | SimulationError]:
    """One entry of plan(): a batch, or a deck alone."""
    if decks[0].batch is not None:
        out = run_batch(decks, cache)
    else:
        try:
            out = [run(decks[0], cache)]
        except SimulationError as e:
            out = [e]
    for r in out:
        if isinstance(r, Result) and not keep_data:
            r.data = {}
    return out


def run_many(decks: list[Deck], jobs: int | None = None,
             keep_going: bool = False, keep_data: bool = True) -> list[Result]:
    """Run decks over worker processes; every finished run is kept in the cache.
    A deck that stands twice in the batch (same text) runs once.  A failed run
    raises its error once the whole batch has run (the others stay cached);
    keep_going=True puts the error in that deck's place instead.
    keep_data=False brings back the measures alone (a study's thousands of
    waveforms would not fit in memory; they stay in the cache).
    Results come from the cache first; the decks left run as plan() groups
    them, batchable decks of one skeleton in one ngspice process."""
    from joblib import Parallel, delayed
    cache = cache_dir()
    keys = [key_of(d) for d in decks]
    first: dict[str, int] = {}
    for k, key in enumerate(keys):
        first.setdefault(key, k)
    by_key: dict[str, Result | SimulationError] = {}
    fresh = []
    for key, k in first.items():
        store = _result_path(cache, key)
        if store.exists():
            by_key[key] = _load_cached(store, decks[k].name, keep_data)
        else:
            fresh.append(decks[k])
    jobs = jobs or n_jobs()
    processes = plan(fresh, jobs)
    jobs = min(jobs, max(1, len(processes)))
    if jobs == 1:
        outs = [_run_process(p, cache, keep_data) for p in processes]
    else:
        # batch_size=1: each process is dispatched alone, in plan()'s order
        # (joblib's 'auto' batching bundles short tasks into one dispatch, and
        # a bundle at the end can leave one worker with the tail)
        outs = Parallel(n_jobs=jobs, backend="loky", batch_size=1)(
            delayed(_run_process)(p, cache, keep_data) for p in processes)
    for p, out in zip(processes, outs):
        for d, r in zip(p, out):
            by_key[key_of(d)] = r
    results = [by_key[key] for key in first]
    for r in results:
        if isinstance(r, Result):
            STATS.add(r)
    if not keep_going:
        for r in results:
            if isinstance(r, SimulationError):
                raise r
    return [by_key[key] for key in keys]
