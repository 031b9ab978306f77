"""Batches: waveform decks of one pad and corner in one ngspice process give
the same bits as each deck in its own; a member that fails names itself and
leaves the others' results stored; only decks of one skeleton share a process.

The runs are the waveform probe's (40 ps, 12 ns window) of the 30 mA pad at
3.3 V: the cheapest waveform decks there are.  Each test runs in a cache of
its own.
"""
from __future__ import annotations

import numpy as np
import pytest

from tampad.characterise import ledger, measure, ngspice

PAD = "sg13g2_IOPadOut30mA"
WINDOW = 12e-9
F = measure.Fixture
# every fixture value and both edges differ from member to member
WITH_C = [("rising", F(50.0, 0.0, 5e-12)), ("falling", F(50.0, 3.3, 5e-12)),
          ("rising", F(100.0, 1.65, 2e-12)), ("falling", F(75.0, 0.0, 1e-12))]


def typ() -> measure.Conditions:
    return measure.corner_conditions(PAD, "typ", 3.3, 1.2, 25.0)


def probes(cond: measure.Conditions, fixtures) -> list[ngspice.Deck]:
    return [measure.wave_probe_deck(cond, e, f, WINDOW) for e, f in fixtures]


@pytest.fixture
def own_cache(tmp_path, monkeypatch):
    """A fresh cache for this test; call it again for another."""
    n = iter(range(10))

    def fresh():
        monkeypatch.setenv("TAMPAD_CACHE", str(tmp_path / f"cache{next(n)}"))
        return ngspice.cache_dir()
    fresh()
    return fresh


@pytest.fixture
def processes(monkeypatch):
    """The ngspice processes started in this test process (jobs=1 runs there):
    each one's member count, 1 for a deck run alone."""
    started = []
    real = ngspice._ngspice

    def counted(args, run_dir):
        text = (run_dir / "deck.cir").read_text()
        started.append(max(1, text.count(f"echo {ngspice.MARK} ") // 2))
        return real(args, run_dir)
    monkeypatch.setattr(ngspice, "_ngspice", counted)
    return started


def same_bits(a: ngspice.Result, b: ngspice.Result) -> None:
    assert a.measures == b.measures, a.name
    assert a.data.keys() == b.data.keys() == {"wave.txt"}, a.name
    wa, wb = a.data["wave.txt"], b.data["wave.txt"]
    assert wa.keys() == wb.keys() == {"time", "v(pad)"}, a.name
    for col in wa:
        assert np.array_equal(wa[col], wb[col]), f"{a.name}: {col}"


# --- the split: a deck's text is its batch of one ----------------------------------------

def test_a_waveform_deck_is_its_skeleton_and_its_own_control_part():
    ds = probes(typ(), WITH_C)
    for d in ds:
        assert d.text == d.batch.skeleton + ".control\n" + d.batch.control + \
            "quit\n.endc\n.end\n"
        assert {ngspice.batch_group(x) for x in ds} == {ngspice.batch_group(d)}
        assert ngspice.altered(d) == {"alter rfix", "alter vfix", "alter cfix",
                                      "alter @vc2p[pwl]"}
    # each member's own values stand in its control part, none in the skeleton
    assert "alter rfix = 100\n" in ds[2].batch.control
    assert "alter @vc2p[pwl] = [ 0 1.2 4.875e-10 1.2 5.125e-10 0 ]" in ds[1].batch.control
    assert "tran 4e-11 1.25e-08 0 4e-11\n" in ds[0].batch.control
    with pytest.raises(ValueError, match="not its skeleton"):
        ngspice.Deck(ds[0].name, ds[0].text + "* more\n", batch=ds[0].batch)


def test_c_fixture_0_is_no_capacitor_and_batches_apart():
    cond = typ()
    with_c, without = probes(cond, [WITH_C[0], ("rising", F(50.0, 0.0))])
    assert "Cfix" not in without.text and "alter cfix" not in without.text
    assert ngspice.batch_group(with_c) != ngspice.batch_group(without)


def test_the_log_splits_at_each_members_marks():
    log = ("circuit parsed\n"
           f"{ngspice.MARK} 0 begins\na = 1\n{ngspice.MARK} 0 ends\n"
           f"{ngspice.MARK} 1 begins\nError: no such vector\n")
    pre, parts, ended = ngspice.split_log(log, 3)
    assert pre == "circuit parsed\n"
    assert parts == ["\na = 1\n", "\nError: no such vector\n", None]
    assert ended == [True, False, False]


# --- the plan: one skeleton a batch, at most BATCH_RUNS, the workers all busy -------------

def _many(n: int) -> list[ngspice.Deck]:
    cond = typ()
    return probes(cond, [("rising", F(50.0 + k, 0.0, 1e-12)) for k in range(n)])


def test_a_batch_holds_at_most_8_decks():
    """spec.BATCH_RUNS: 20 decks of one skeleton on one worker: 7, 7, 6."""
    plan = ngspice.plan(_many(20), jobs=1)
    assert [len(b) for b in plan] == [7, 7, 6]


def test_every_worker_gets_a_batch():
    """6 decks of one skeleton over 4 workers: batches of 2."""
    assert [len(b) for b in ngspice.plan(_many(6), jobs=4)] == [2, 2, 2]


def test_decks_batch_only_with_their_own_skeleton():
    hot = measure.corner_conditions(PAD, "min", 3.3, 1.2, 25.0)
    ds = probes(typ(), WITH_C[:2]) + probes(hot, WITH_C[:2])
    lone = ngspice.Deck("divider", "* a divider\nV1 a 0 1\nR1 a 0 1k\n.end\n")
    plan = ngspice.plan([ds[0], ds[2], lone, ds[1], ds[3]], jobs=1)
    assert plan == [[ds[0], ds[1]], [ds[2], ds[3]], [lone]]
    # a member that alters one element more does not join the others
    more = ngspice.batchable(ngspice.Deck(
        "more", ds[0].text.replace("alter vfix", "alter rfix = 60\nalter vfix"),
        outputs=ds[0].outputs, measures=ds[0].measures))
    assert ngspice.batch_group(more) == ngspice.batch_group(ds[0])
    other = ngspice.batchable(ngspice.Deck(
        "other", ds[0].text.replace("alter vfix = 0", "alter vfix = 0\nalter vvdd = 1.3"),
        outputs=ds[0].outputs, measures=ds[0].measures))
    assert ngspice.batch_group(other) != ngspice.batch_group(ds[0])


# --- the order: dearest processes first, results in the caller's order -------------------

def _dear_and_cheap() -> tuple[ngspice.Deck, ngspice.Deck]:
    """A deck alone of a dear group (a transistor load check) and one of a
    cheap group (a synthetic divider), by the ledger's CPU a run."""
    dear = ngspice.Deck(f"transistor into lumped_4p: {typ().tag}", "* dear\n.end\n")
    cheap = ngspice.Deck("divider", "* a divider\nV1 a 0 1\nR1 a 0 1k\n.end\n")
    assert ledger.cost(dear.name) > 10 * ledger.cost(cheap.name)
    return dear, cheap


def test_the_dearest_processes_go_first():
    """A batch of three waveform decks, a transistor run alone, a divider
    alone: in order of the ledger's CPU, whatever order they came in (ties
    keep theirs: test_decks_batch_only_with_their_own_skeleton)."""
    dear, cheap = _dear_and_cheap()
    waves = _many(3)
    plan = ngspice.plan([cheap, *waves, dear], jobs=1)
    costs = [ngspice.process_cost(p) for p in plan]
    assert costs == sorted(costs, reverse=True) and len(set(costs)) == 3
    assert plan.index([dear]) < plan.index([cheap]) == 2
    assert waves in plan


class _Parallel:
    """joblib.Parallel as run_many calls it, run here in order: what it was
    given and the order it ran the processes in."""
    seen: list = []

    def __init__(self, **kw):
        _Parallel.seen.append(kw)

    def __call__(self, calls):
        return [f(*a, **k) for f, a, k in calls]


def test_results_come_back_in_the_callers_order(own_cache, monkeypatch):
    """The cheap deck asked for first, the dear one second: the dear one's
    process is dispatched first, each alone (batch_size 1), and each result
    comes back in the place of its own deck.  (With ngspice, the same order
    from two corners' batches: test_two_corners_run_in_two_processes.)"""
    import joblib
    dear, cheap = _dear_and_cheap()
    ran = []

    def fake(decks, cache, keep_data):
        ran.append([d.name for d in decks])
        return [ngspice.Result(d.name, {}, {}, 0.0, 0.0) for d in decks]
    monkeypatch.setattr(ngspice, "_run_process", fake)
    monkeypatch.setattr(joblib, "Parallel", _Parallel)
    _Parallel.seen = []
    got = ngspice.run_many([cheap, dear, cheap], jobs=2)
    assert ran == [[dear.name], [cheap.name]]
    assert [r.name for r in got] == [cheap.name, dear.name, cheap.name]
    assert _Parallel.seen and all(kw.get("batch_size") == 1 for kw in _Parallel.seen)


# --- runs ---------------------------------------------------------------------------

def test_a_batch_gives_the_bits_of_each_deck_alone(own_cache, processes):
    """Four probe decks of one pad and corner (different R, V and C fixtures,
    both edges), each in its own process and then all in one: every wrdata
    column and the DC measure, bit for bit."""
    assert ngspice.BATCH_RUNS >= len(WITH_C)
    ds = probes(typ(), WITH_C)
    alone = [ngspice.run(d) for d in ds]
    assert processes == [1, 1, 1, 1]
    own_cache()
    together = ngspice.run_many(ds, jobs=1)
    assert processes[4:] == [4]
    for d, a, b in zip(ds, alone, together):
        assert not a.cached and not b.cached and a.key == b.key == ngspice.key_of(d)
        same_bits(a, b)
    # the process's CPU, shared evenly
    assert len({b.cpu_s for b in together}) == 1 and together[0].cpu_s > 0


def test_a_failed_member_names_itself_and_the_others_are_stored(own_cache, processes):
    """The middle member asks for a measure its deck never prints."""
    a, b, c = probes(typ(), WITH_C[:3])
    broken = ngspice.Deck("broken member", b.text, outputs=b.outputs,
                          measures=(*b.measures, "no_such_measure"), batch=b.batch)
    with pytest.raises(ngspice.SimulationError) as e:
        ngspice.run_many([a, broken, c], jobs=1)
    assert "deck 'broken member'" in str(e.value) and "no_such_measure" in str(e.value)
    assert a.name not in str(e.value) and c.name not in str(e.value)
    assert processes == [3]
    assert ngspice.run(a).cached and ngspice.run(c).cached
    assert not list((ngspice.cache_dir() / "runs").glob("*/m0"))


def test_where_ngspice_stops_in_a_member_the_rest_run_in_a_following_process(
        own_cache, processes):
    """The middle member (a copy with a planted quit) ends ngspice with exit
    code 3 before its wrdata: it fails naming itself; the first keeps its
    result; the last, which never ran, runs in a second process."""
    a, b, c = probes(typ(), WITH_C[:3])
    stops = ngspice.batchable(ngspice.Deck(
        "stops ngspice", b.text.replace("wrdata wave.txt", "quit 3\nwrdata wave.txt"),
        outputs=b.outputs, measures=b.measures))
    got = ngspice.run_many([a, stops, c], jobs=1, keep_going=True)
    assert processes == [3, 1]
    assert isinstance(got[1], ngspice.SimulationError)
    assert "deck 'stops ngspice': ngspice exited with 3 in its run" in str(got[1])
    assert isinstance(got[0], ngspice.Result) and isinstance(got[2], ngspice.Result)
    assert ngspice.run(a).cached and ngspice.run(c).cached
    own_cache()
    for r, d in ((got[0], a), (got[2], c)):
        same_bits(r, ngspice.run(d))


def test_two_corners_run_in_two_processes(own_cache, processes):
    hot = measure.corner_conditions(PAD, "min", 3.3, 1.2, 25.0)
    ds = probes(typ(), WITH_C[:2]) + probes(hot, WITH_C[:2])
    got = ngspice.run_many([ds[0], ds[2], ds[1], ds[3]], jobs=1)
    assert processes == [2, 2]
    assert [r.name for r in got] == [ds[0].name, ds[2].name, ds[1].name, ds[3].name]
    # the slow corner settles elsewhere
    assert got[0].measures != got[1].measures
