"""CI's budget as a ledger (issue 37): the groups of decks, the fresh runs a
test session makes in each, and the time they plan.

A deck's group comes from its name, the names tampad gives its decks (one
rule a group, each matching names no other rule matches).  A name no rule
knows is "unknown", a group no ledger holds: a new kind of deck fails CI until
it is given a group and a count.  The groups are `make bench`'s
(studies/bench.py), and one each for use case 3 and the layout, which no deck
of today's falls in (use case 2's are ordinary characterisations).

The ledger (tampad.spec CI_LEDGER) holds for each group the fresh runs a test
session may make and the CPU seconds a run of that kind costs; the plan is
their sum over the cores plus the time each test file spends outside ngspice
(CI_PYTHON_S), at most CI_PLAN_MINUTES and the room kept for each row
landed since (CI_PLAN_ROOM).  Limits are counts: nothing here
times a run.
"""
from __future__ import annotations

import json
import math
import re
from collections import defaultdict
from pathlib import Path

import numpy as np

from ..spec import CI_LEDGER, CI_PLAN_MINUTES, CI_PLAN_ROOM

# (how a deck's name starts, its group): the names tampad's decks are given
# (measure, check, loads, arcs and the references), the synthetic decks of
# tests/test_ngspice.py and tests/test_gates.py, and the whole timed paths'
# runs (tampad.verify.path_bench).
RULES: tuple[tuple[str, str], ...] = (
    (r"(rising|falling) waveform, ", "waveforms"),
    (r"waveform reference, ", "waveform reference"),
    (r"iv (high|low|off)\b", "I-V sweeps"),
    (r"C_comp: ", "C_comp"),
    (r"receiver (thresholds|transfer|reference): ", "receiver"),
    (r"drive (operating point, |strength )", "drive .op"),
    (r"transistor into ", "load check: transistor"),
    # a variant's name holds no blank: "model <variant> into" is the check's
    # run, "model <variant>, step probe into" its probe
    (r"model \S+ into ", "load check: model"),
    (r"model \S+, step probe into ", "load check: step probe"),
    (r"load figures of ", "load figures"),
    (r"I-V check, ", "I-V check"),
    (r"Liberty (arc|probe|pin charge) |arc reference |pin capacitance reference, ",
     "liberty"),
    (r"RC step, |divider\b", "synthetic"),
    (r"whole path ", "whole paths"),
    (r"Monte Carlo (sample|typ reference|corner) ", "use case 3"),
)
# Groups whose decks have not landed: at 0 runs until they do.  (Use case 2's
# decks are ordinary characterisations: they fall in the groups above.)
FUTURE = ("layout",)
GROUPS: tuple[str, ...] = tuple(dict.fromkeys(g for _, g in RULES)) + FUTURE
UNKNOWN = "unknown"

_RULES = tuple((re.compile(p), g) for p, g in RULES)


class LedgerError(ValueError):
    """The ledger, the time a test file costs, or a cache's result cannot be
    read as the gate needs it: the gate cannot run."""


def group(name: str) -> str:
    """The group of the deck with this name; UNKNOWN where no rule knows it."""
    for pattern, g in _RULES:
        if pattern.match(name):
            return g
    return UNKNOWN


def _result_names(cache: Path) -> list[tuple[str, float]]:
    """(deck name, CPU s) of every result stored in a cache folder, and in the
    caches one level inside it (a test that must run a deck twice, use case
    3's reproducibility, runs it again in a fresh cache there, so that the
    ledger counts both runs).  A file np.savez is still writing ends in
    .tmp.npz (ngspice._store): not a result."""
    out = []
    cache = Path(cache)
    for p in sorted([*(cache / "results").glob("*.npz"),
                     *cache.glob("*/results/*.npz")]):
        if p.name.endswith(".tmp.npz"):
            continue
        try:
            with np.load(p, allow_pickle=False) as z:
                meta = json.loads(str(z["__meta__"]))
            out.append((str(meta["name"]), float(meta["cpu_s"])))
        except (OSError, ValueError, KeyError) as e:
            raise LedgerError(f"{p}: no deck name and CPU time to count ({e})") from e
    return out


def tally(cache_dir: Path) -> dict[str, tuple[int, float]]:
    """group -> (runs, ngspice CPU s) over the fresh results in a cache folder
    (its results/*.npz: each fresh run of the session left one)."""
    out: dict[str, list] = defaultdict(lambda: [0, 0.0])
    for name, cpu in _result_names(cache_dir):
        g = out[group(name)]
        g[0] += 1
        g[1] += cpu
    return {g: (n, c) for g, (n, c) in out.items()}


def _count_ok(n) -> bool:
    return isinstance(n, int) and not isinstance(n, bool) and n >= 0


def _seconds_ok(s) -> bool:
    return isinstance(s, float) and math.isfinite(s) and s >= 0.0


def validate(ledger: dict, python_s: dict | None = None,
             test_files: list[str] | None = None) -> None:
    """Raise LedgerError, naming every fault, unless the ledger holds exactly
    GROUPS, each (count, CPU a run) with a count a non-negative int and a
    CPU a positive finite float (0.0 only where the count is 0); and, where
    given, python_s a non-negative finite float for each of test_files and no
    other."""
    if not isinstance(ledger, dict):
        raise LedgerError(f"CI's ledger is a {type(ledger).__name__}, not a dict")
    bad = [f"group '{g}' is missing" for g in GROUPS if g not in ledger]
    bad += [f"group '{g}' is no group of decks" for g in ledger if g not in GROUPS]
    for g, entry in ledger.items():
        if not (isinstance(entry, tuple) and len(entry) == 2):
            bad.append(f"group '{g}': {entry!r} is not (count, CPU s a run)")
            continue
        n, cpu = entry
        if not _count_ok(n):
            bad.append(f"group '{g}': count {n!r} is not a non-negative int")
        if not (_seconds_ok(cpu) and (cpu > 0.0 or n == 0)):
            bad.append(f"group '{g}': CPU a run {cpu!r} is not a positive finite "
                       "float (0.0 only at count 0)")
    if python_s is not None:
        if not isinstance(python_s, dict):
            raise LedgerError(f"the Python time per test file is a "
                              f"{type(python_s).__name__}, not a dict")
        bad += [f"test file {f}: {s!r} s is not a non-negative finite float"
                for f, s in python_s.items() if not _seconds_ok(s)]
        if test_files is not None:
            bad += [f"test file {f} has no Python time" for f in test_files
                    if f not in python_s]
            bad += [f"Python time of {f}, which is no test file" for f in python_s
                    if f not in test_files]
    if bad:
        raise LedgerError("CI's ledger cannot be read: " + "; ".join(bad))


def overruns(runs_by_group: dict[str, int], ledger: dict) -> list[str]:
    """One line per group that made more fresh runs than its count, naming the
    group, its runs and its count; runs in a group the ledger does not hold
    (UNKNOWN among them) overrun a count of 0."""
    validate(ledger)
    out = []
    for g, runs in sorted(runs_by_group.items()):
        count = ledger[g][0] if g in ledger else 0
        if runs > count:
            where = "" if g in ledger else " (no group of the ledger)"
            out.append(f"group '{g}'{where}: {runs} fresh runs, its count {count}")
    return out


def planned_seconds(ledger: dict, python_s: dict, cores: int) -> float:
    """The plan: every group's count times its CPU a run over the cores, plus
    the time each test file spends outside ngspice."""
    validate(ledger, python_s)
    return sum(n * cpu for n, cpu in ledger.values()) / cores + sum(python_s.values())


def plan_minutes() -> float:
    """The plan's limit: issue 37's CI_PLAN_MINUTES for the rows built by then,
    and the room it kept in the same hour for each row landed since
    (CI_PLAN_ROOM)."""
    return CI_PLAN_MINUTES + sum(CI_PLAN_ROOM.values())


def within_plan(ledger: dict, python_s: dict, cores: int) -> bool:
    """Does the plan take at most plan_minutes()?"""
    return planned_seconds(ledger, python_s, cores) <= 60 * plan_minutes()


def cost(name: str) -> float:
    """The ledger's CPU a run of this deck's group, to order runs by.  A deck
    of no known cost (its group unknown or not yet measured) counts as the
    dearest group's: put early, it cannot become a long tail."""
    cpu = CI_LEDGER.get(group(name), (0, 0.0))[1]
    return cpu if cpu > 0 else max(c for _, c in CI_LEDGER.values())


def tally_table(tally_: dict[str, tuple[int, float]], ledger: dict) -> str:
    """A session's tally against the ledger, one row a group (the ledger's, then
    any other it ran): its fresh runs, its count ('-': none) and their CPU s."""
    rows = ["| group | runs | count | CPU s |", "|---|---:|---:|---:|"]
    for g in (*GROUPS, *sorted(set(tally_) - set(GROUPS))):
        n, cpu = tally_.get(g, (0, 0.0))
        count = ledger[g][0] if g in ledger else "-"
        rows.append(f"| {g} | {n} | {count} | {cpu:.0f} |")
    return "\n".join(rows)


def table_markdown(ledger: dict, python_s: dict, cores: int) -> str:
    """The ledger as README.md shows it: each group's count, CPU a run and
    planned CPU, then the plan against CI_PLAN_MINUTES and its headroom."""
    validate(ledger, python_s)
    rows = ["| group | count | CPU s a run | planned CPU s |",
            "|---|---:|---:|---:|"]
    for g in GROUPS:
        n, cpu = ledger[g]
        rows.append(f"| {g} | {n} | {cpu:g} | {n * cpu:.0f} |")
    total = sum(n * cpu for n, cpu in ledger.values())
    rows.append(f"| all | {sum(n for n, _ in ledger.values())} | | {total:.0f} |")
    py = sum(python_s.values())
    plan = planned_seconds(ledger, python_s, cores)
    room = 60 * plan_minutes() - plan
    verdict = f"headroom {room / 60:.1f} minutes." if room >= 0 else \
        f"over the plan by {-room / 60:.1f} minutes."
    rows += ["", f"Planned: {total:.0f} CPU s over {cores} cores ({total / cores:.0f} s) "
             f"plus {py:.0f} s outside ngspice = {plan / 60:.1f} minutes of "
             f"{plan_minutes():g} ({CI_PLAN_MINUTES} of issue 37 and "
             + ", ".join(f"{m:g} for {g}" for g, m in CI_PLAN_ROOM.items())
             + f"): {verdict}"]
    return "\n".join(rows)
