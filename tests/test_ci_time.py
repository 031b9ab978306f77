"""CI's budget as a ledger (issue 37; tampad.characterise.ledger, tampad.spec
CI_LEDGER): the session's fresh ngspice runs, group by group, within each
group's count (the last test, which counts them in the session's cache), and
the plan within 30 minutes and the room issue 37 kept for use case 2.  Before it, each gate at its edges on planted
tallies and ledgers, the ledger garbled or missing a group, and README.md's
table of it; none of these runs ngspice."""
from __future__ import annotations

import json
import math
import re

import numpy as np
import pytest

from tampad import spec
from tampad.characterise import ledger, ngspice

from conftest import REPORT, ROOT

# issue 37: "The planned total (... / 2 cores, plus the Python and subprocess
# time measured per test file) is at most 30 minutes", and "the rows still to
# build need room in the same hour: use case 2 ...": use case 2 (issue 29)
# takes 16 minutes of that room, issue 49 (the reports read back) half a
# minute, use case 3 (issue 39) 1 minute, Liberty part 3 (issue 47) 1.5 and
# the load's temperature (issue 40) 1 (the edges below are written from these
# numbers, not from tampad.spec)
PLAN_S, CORES = (30 + 16 + 0.5 + 1 + 1.5 + 1 + 1.5) * 60, 2
TEST_FILES = sorted(f"tests/{p.name}" for p in (ROOT / "tests").glob("test_*.py"))


def at_counts() -> dict[str, int]:
    """A planted tally: every group of the ledger at exactly its count."""
    return {g: n for g, (n, _) in spec.CI_LEDGER.items()}


# --- the groups -------------------------------------------------------------------------

TAG = "sg13g2_IOPadOut30mA typ iovdd=3.3 vdd=1.2 T=25"
# one name of each kind tampad gives its decks (as in a full session's cache)
# and its group
NAMES = [
    (f"rising waveform, 50 Ohm to 0 V: {TAG}", "waveforms"),
    (f"falling waveform, 50 Ohm to 3.3 V with 5 pF: {TAG}", "waveforms"),
    (f"waveform reference, rising, 50 Ohm to 0 V: {TAG}", "waveform reference"),
    (f"iv high: {TAG}", "I-V sweeps"),
    (f"iv off (sibling bench): {TAG}", "I-V sweeps"),
    (f"C_comp: {TAG}", "C_comp"),
    (f"receiver thresholds: {TAG}", "receiver"),
    (f"receiver transfer: {TAG}", "receiver"),
    (f"receiver reference: {TAG}", "receiver"),
    (f"drive operating point, driver high: {TAG}", "drive .op"),
    (f"drive strength low: {TAG}", "drive .op"),
    (f"transistor into lumped_4p: {TAG}", "load check: transistor"),
    (f"model sg13g2_IOPadOut30mA_line into line50_5p: {TAG}", "load check: model"),
    (f"model sg13g2_IOPadOut30mA_line, step probe into line50_5p: {TAG}",
     "load check: step probe"),
    (f"load figures of pulldown220_3p: {TAG}", "load figures"),
    (f"I-V check, model off: {TAG}", "I-V check"),
    (f"I-V check, transistor low: {TAG}", "I-V check"),
    (f"Liberty arc c2p->pad, tin 0.02 ns, 1 pF: {TAG}", "liberty"),
    (f"Liberty probe pad->p2c, tin 0.12 ns, 0.024 pF: {TAG}", "liberty"),
    (f"Liberty pin charge c2p_en->pad, tin 2.5 ns, 1 pF: {TAG}", "liberty"),
    (f"arc reference c2p -> pad, tin 2e-11 s, 1e-12 F, step 1e-12 s: {TAG}", "liberty"),
    (f"pin capacitance reference, pad, 3 biases: {TAG}", "liberty"),
    ("whole path sg13g2_dfrbpq_1 -> sg13g2_IOPadOut30mA into lumped_4p, 1000 steps "
     f"a period: {TAG}", "whole paths"),
    ("RC step, tau 1 ns", "synthetic"),
    ("divider", "synthetic"),
    (f"Monte Carlo sample 3 of 20, seed 3900: {TAG}", "use case 3"),
    (f"Monte Carlo typ reference at 0.5 iovdd, driver low: {TAG}", "use case 3"),
    (f"Monte Carlo corner low: {TAG}", "use case 3"),
    ("divider 3k", "synthetic"),
]


@pytest.mark.parametrize("name,want", NAMES)
def test_each_kind_of_deck_has_its_group(name, want):
    assert ledger.group(name) == want
    # one rule a name: the rules' order decides nothing
    assert sum(bool(re.match(p, name)) for p, _ in ledger.RULES) == 1, name


def test_every_group_of_the_ledger_is_one_of_bench_or_the_issues_to_come():
    assert {g for _, g in NAMES} | set(ledger.FUTURE) == set(ledger.GROUPS)
    assert ledger.UNKNOWN not in ledger.GROUPS


@pytest.mark.parametrize("name", ["a deck no rule knows", f"waveform: {TAG}",
                                  f"use case 2 fit: {TAG}", f"models into x: {TAG}"])
def test_a_deck_no_rule_knows_is_unknown_and_overruns(name):
    assert ledger.group(name) == ledger.UNKNOWN
    got = ledger.overruns({**at_counts(), ledger.group(name): 1}, spec.CI_LEDGER)
    assert got == ["group 'unknown' (no group of the ledger): 1 fresh runs, its count 0"]


# --- the count per group: the last test's gate ------------------------------------------

def test_every_group_at_its_count_passes():
    assert ledger.overruns(at_counts(), spec.CI_LEDGER) == []


@pytest.mark.parametrize("g", ledger.GROUPS)
def test_one_group_one_run_past_its_count_fails_naming_only_it(g):
    runs = at_counts()
    runs[g] += 1
    got = ledger.overruns(runs, spec.CI_LEDGER)
    assert got == [f"group '{g}': {runs[g]} fresh runs, its count {runs[g] - 1}"], got


def _result(folder, key: str, name: str, cpu: float) -> None:
    np.savez(folder / f"{key}.npz", __meta__=np.array(json.dumps(
        {"measures": {}, "cpu_s": cpu, "wall_s": cpu, "name": name})))


def test_the_tally_counts_a_caches_results_by_group(tmp_path):
    res = tmp_path / "results"
    res.mkdir()
    _result(res, "a", NAMES[0][0], 0.5)
    _result(res, "b", NAMES[1][0], 0.25)
    _result(res, "c", "divider", 0.01)
    _result(res, "d", "a deck no rule knows", 1.0)
    # a file np.savez is still writing is no result
    _result(res, "e.tmp", "divider", 0.01)
    assert ledger.tally(tmp_path) == {"waveforms": (2, 0.75), "synthetic": (1, 0.01),
                                      "unknown": (1, 1.0)}
    # a cache inside the session's (a deck run again there) counts too; deeper not
    inner = tmp_path / "again" / "results"
    inner.mkdir(parents=True)
    _result(inner, "f", "divider", 0.02)
    deeper = tmp_path / "again" / "deeper" / "results"
    deeper.mkdir(parents=True)
    _result(deeper, "g", "divider", 0.04)
    assert ledger.tally(tmp_path)["synthetic"] == (2, 0.03)


def test_a_garbled_result_cannot_be_counted(tmp_path):
    (tmp_path / "results").mkdir()
    (tmp_path / "results" / "x.npz").write_text("not an npz")
    with pytest.raises(ledger.LedgerError, match="x.npz"):
        ledger.tally(tmp_path)
    (tmp_path / "results" / "x.npz").unlink()
    np.savez(tmp_path / "results" / "y.npz", data=np.zeros(2))
    with pytest.raises(ledger.LedgerError, match="y.npz"):
        ledger.tally(tmp_path)


# --- the ledger itself: a missing or garbled input fails --------------------------------

def test_the_ledger_and_the_python_times_are_whole():
    ledger.validate(spec.CI_LEDGER, spec.CI_PYTHON_S, TEST_FILES)


@pytest.mark.parametrize("g", ledger.GROUPS)
def test_a_ledger_without_a_group_fails_naming_it(g):
    fewer = {k: v for k, v in spec.CI_LEDGER.items() if k != g}
    with pytest.raises(ledger.LedgerError, match=f"group '{g}' is missing"):
        ledger.validate(fewer)
    # the gates cannot run on it: neither passes
    with pytest.raises(ledger.LedgerError):
        ledger.overruns(at_counts(), fewer)
    with pytest.raises(ledger.LedgerError):
        ledger.planned_seconds(fewer, spec.CI_PYTHON_S, CORES)


def test_a_group_no_rule_gives_fails():
    with pytest.raises(ledger.LedgerError, match="group 'other' is no group"):
        ledger.validate({**spec.CI_LEDGER, "other": (1, 1.0)})
    with pytest.raises(ledger.LedgerError, match="group 'unknown' is no group"):
        ledger.validate({**spec.CI_LEDGER, "unknown": (1, 1.0)})


@pytest.mark.parametrize("count", ["1116", -1, 1.5, None, True])
def test_a_garbled_count_fails(count):
    g = "load check: transistor"
    with pytest.raises(ledger.LedgerError, match=f"group '{g}': count"):
        ledger.validate({**spec.CI_LEDGER, g: (count, 1.8)})
    with pytest.raises(ledger.LedgerError):
        ledger.overruns(at_counts(), {**spec.CI_LEDGER, g: (count, 1.8)})


@pytest.mark.parametrize("cpu", ["1.8", -1.8, 0.0, math.nan, math.inf, None, 2])
def test_a_garbled_cpu_a_run_fails(cpu):
    g = "load check: transistor"
    with pytest.raises(ledger.LedgerError, match=f"group '{g}': CPU a run"):
        ledger.validate({**spec.CI_LEDGER, g: (1116, cpu)})


@pytest.mark.parametrize("entry", [(1116,), [1116, 1.8], 1116, (1116, 1.8, 0)])
def test_an_entry_not_a_count_and_a_cpu_fails(entry):
    with pytest.raises(ledger.LedgerError, match="not \\(count, CPU s a run\\)"):
        ledger.validate({**spec.CI_LEDGER, "load check: transistor": entry})


def test_a_cpu_of_0_only_at_count_0():
    ledger.validate({**spec.CI_LEDGER, "layout": (0, 0.0)})
    with pytest.raises(ledger.LedgerError, match="group 'layout': CPU a run 0.0"):
        ledger.validate({**spec.CI_LEDGER, "layout": (1, 0.0)})


def test_python_times_missing_stale_or_garbled_fail():
    py = dict(spec.CI_PYTHON_S)
    gone = TEST_FILES[0]
    del py[gone]
    with pytest.raises(ledger.LedgerError, match=f"test file {gone} has no Python time"):
        ledger.validate(spec.CI_LEDGER, py, TEST_FILES)
    stale = {**spec.CI_PYTHON_S, "tests/test_gone.py": 5.0}
    with pytest.raises(ledger.LedgerError, match="tests/test_gone.py, which is no test"):
        ledger.validate(spec.CI_LEDGER, stale, TEST_FILES)
    for bad in ("5", -5.0, math.nan, None):
        with pytest.raises(ledger.LedgerError, match=f"test file {gone}: "):
            ledger.validate(spec.CI_LEDGER, {**spec.CI_PYTHON_S, gone: bad}, TEST_FILES)


# --- the plan: at most 30 + 12 minutes on 2 cores --------------------------------------------

def test_the_plan_is_the_ledgers_cpu_over_the_cores_plus_the_python_time():
    planted = {g: (0, 0.0) for g in ledger.GROUPS}
    planted |= {"waveforms": (100, 0.5), "liberty": (10, 2.0)}
    py = {"tests/test_a.py": 10.0, "tests/test_b.py": 5.0}
    assert ledger.planned_seconds(planted, py, CORES) == pytest.approx(
        (100 * 0.5 + 10 * 2.0) / 2 + 15.0, rel=1e-12)


def _planted_plan(extra: int) -> dict:
    """A copy of CI's ledger whose plan lies just inside its limit (extra 0) or
    one run past it (extra 1): every group at 0 runs but the dearest a run,
    raised to as many runs as fit beside CI_PYTHON_S.  (The other groups at 0:
    the placeholders alone may already lie past the plan.)"""
    rest = PLAN_S - sum(spec.CI_PYTHON_S.values())
    assert rest > 0, "the Python time alone fills the plan: no ledger fits"
    g = max(spec.CI_LEDGER, key=lambda k: spec.CI_LEDGER[k][1])
    cpu = spec.CI_LEDGER[g][1]
    planted = {k: (0, c) for k, (_, c) in spec.CI_LEDGER.items()}
    planted[g] = (math.floor(rest * CORES / cpu) + extra, cpu)
    return planted


@pytest.mark.parametrize("extra,ok", [(0, True), (1, False)])
def test_the_plan_gate_at_its_edge(extra, ok):
    planted = _planted_plan(extra)
    plan = ledger.planned_seconds(planted, spec.CI_PYTHON_S, CORES)
    # the planted plan lies within one run of the limit, on its side
    assert (plan <= PLAN_S) == ok and abs(plan - PLAN_S) <= max(
        c for _, c in planted.values()) / CORES
    assert ledger.within_plan(planted, spec.CI_PYTHON_S, CORES) == ok


@pytest.mark.proves("ci.time")
def test_cis_own_ledger_plans_within_its_limit():
    assert ledger.within_plan(spec.CI_LEDGER, spec.CI_PYTHON_S, spec.CI_CORES), \
        ledger.table_markdown(spec.CI_LEDGER, spec.CI_PYTHON_S, spec.CI_CORES)


# --- README.md shows the ledger as tampad.spec holds it ---------------------------------

def test_the_readme_shows_the_ledger():
    table = ledger.table_markdown(spec.CI_LEDGER, spec.CI_PYTHON_S, spec.CI_CORES)
    readme = (ROOT / "README.md").read_text()
    assert table in readme, f"README.md's table of CI's ledger is not the spec's:\n{table}"
    # a count changed on one side only is not the table
    g = "load check: transistor"
    n, cpu = spec.CI_LEDGER[g]
    other = ledger.table_markdown({**spec.CI_LEDGER, g: (n + 1, cpu)}, spec.CI_PYTHON_S,
                                  spec.CI_CORES)
    assert other not in readme


# --- the session, last ------------------------------------------------------------------

# ci.time: the ledger plans CI's hour by count, and a measured 2-core run of
# its sample (README, "CI's ledger") ended inside it
@pytest.mark.proves("ci.time")
@pytest.mark.last
def test_the_whole_session_keeps_to_cis_ledger():
    """Every run of the session, in this process or another (`make ibis`, the
    CLI, the scratch copies), left one result in the session's fresh cache:
    counted by group, each within its count."""
    ledger.validate(spec.CI_LEDGER, spec.CI_PYTHON_S, TEST_FILES)
    got = ledger.tally(ngspice.cache_dir())
    REPORT["fresh"] = sum(n for n, _ in got.values())
    REPORT["ledger"] = got
    print(f"session: {REPORT['fresh']} fresh ngspice runs")
    print(ledger.tally_table(got, spec.CI_LEDGER))
    over = ledger.overruns({g: n for g, (n, _) in got.items()}, spec.CI_LEDGER)
    assert not over, "groups past their count in CI's ledger:\n" + "\n".join(over)
