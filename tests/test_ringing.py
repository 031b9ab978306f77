"""Nets that ring longer than the window are judged, not refused (issue 40, part B).

A fork of unequal stubs and an open stub on a line ring at about 700 MHz for
tens of ns after each edge: the lines' decay, not the pad's time constants.
The probe run that has not settled follows the ring's envelope
(tampad.characterise.windows.envelope: a line through ln|peak| of its last
RING_PEAKS peaks, and the time it takes to fall to the settling gate) into a
longer probe run, at most WINDOW_EXTENSIONS times; the check's doublings stay
the hard stop after it.  Here: each decision on synthetic rings at its edges
and on garbled input; the ringing loads of tests/cases/loads played in CI's
sample (tests/ci_sample.py) and judged like every load (the matrix, `make
verify`, plays them on every driver in every corner); a load that never
settles is still refused with its own line (tests/test_supplies.py).
"""
from __future__ import annotations

from pathlib import Path

import numpy as np
import pytest

from tampad import spec
from tampad.characterise import ngspice, windows
from tampad.verify import check, loads

CASES = Path(__file__).resolve().parent / "cases"
RINGING = ("fork_stubs_2p_1p", "line50_openstub_3p")
F_RING = 710e6             # Hz: the stubs' quarter wave
TAU = 70e-9                # s: the decay the issue measured on such nets


def _ring(t: np.ndarray, tau: float = TAU, a: float = 0.05, f: float = F_RING,
          phase: float = 0.3) -> np.ndarray:
    return a * np.exp(-t / tau) * np.cos(2 * np.pi * f * t + phase)


T = np.linspace(0.0, 60e-9, 60001)


# --- the envelope: its fit ------------------------------------------------------------

@pytest.mark.parametrize("tau", [20e-9, 70e-9, 300e-9])
def test_the_envelope_finds_the_rings_decay(tau):
    env = windows.envelope(T, _ring(T, tau))
    assert env is not None and env.peaks == spec.RING_PEAKS
    assert env.tau == pytest.approx(tau, rel=1e-2)
    # its level where it was fitted is the ring's own
    assert env.at(env.t_last) == pytest.approx(0.05 * np.exp(-env.t_last / tau), rel=1e-2)


def test_a_ring_riding_on_its_edge_is_still_a_ring():
    """The probe's early window: the ring has not crossed the level yet (its
    edge still approaches it); its peaks are the maxima of |deviation|."""
    dev = 0.2 * np.exp(-T / 5e-9) + _ring(T)
    env = windows.envelope(T, dev)
    assert env is not None and env.tau > 0


@pytest.mark.parametrize("n,fits", [(spec.RING_PEAKS - 1, False),
                                    (spec.RING_PEAKS, True)],
                         ids=["one peak short", "just enough"])
def test_the_envelope_needs_ring_peaks(n, fits):
    """Fewer peaks than RING_PEAKS are no ring to follow (None); exactly
    RING_PEAKS are.  |cos| peaks twice a cycle: the window holds n of them
    between its ends."""
    period = 1 / F_RING
    t = np.linspace(0.0, n * period / 2, 20001)
    dev = _ring(t, phase=np.pi / 2 + 1e-3)      # starts at a zero, not a peak
    assert len(windows.ring_peaks(t, dev)[0]) == n
    assert (windows.envelope(t, dev) is not None) == fits


@pytest.mark.parametrize("rate,fits", [(-0.02, True), (0.02, False)],
                         ids=["falls 2 %", "grows 2 %"])
def test_the_envelope_must_fall(rate, fits):
    """A ring whose envelope grows gives no window (None): the doublings
    judge it, and refuse it as before.  (Peaks sampled on the run's own
    points scatter by about 1e-4 of their height: 2 % over the window is
    well clear of that.)"""
    dev = 0.05 * np.exp(rate * T / 60e-9) * np.cos(2 * np.pi * F_RING * T + 0.3)
    env = windows.envelope(T, dev)
    assert (env is not None) == fits
    if fits:
        assert env.tau == pytest.approx(60e-9 / 0.02, rel=0.05)


def test_a_ring_that_does_not_decay_is_stopped_by_the_reach():
    """A flat ring may fit a decay time of microseconds from its peaks'
    scatter; the window it asks for lies far past RING_REACH probe half
    periods, so it is no answer (None) and the doublings refuse the load."""
    dev = 0.05 * np.cos(2 * np.pi * F_RING * T + 0.3)
    env = windows.envelope(T, dev)
    need = None if env is None else env.reaches(spec.SETTLED * 3.3)
    assert check.ring_half(need, 60e-9, 60e-9) is None


def test_an_rc_tail_and_a_staircase_are_no_ring():
    """never_settles' kind of load: a monotone tail has no peak; a staircase
    on a line (flat steps, falling) none either."""
    assert windows.envelope(T, 0.3 * np.exp(-T / 1e-6)) is None
    stairs = 0.5 ** np.floor(T / 2e-9)
    assert windows.envelope(T, stairs) is None


@pytest.mark.parametrize("garble", ["nan", "inf", "short", "backwards", "two-d", "few"])
def test_a_garbled_ring_is_refused(garble):
    t, dev = T.copy(), _ring(T)
    if garble == "nan":
        dev[100] = np.nan
    elif garble == "inf":
        t[-1] = np.inf
    elif garble == "short":
        dev = dev[:-1]
    elif garble == "backwards":
        t[500], t[501] = t[501], t[500]
    elif garble == "two-d":
        t, dev = t[:-1].reshape(2, -1), dev[:-1].reshape(2, -1)
    else:
        t, dev = t[:2], dev[:2]
    with pytest.raises(ValueError):
        windows.envelope(t, dev)


def test_a_repeated_time_point_is_one_point():
    """ngspice lands twice on a breakpoint: the same ring, the same fit."""
    t = np.insert(T, 3000, T[3000])
    dev = np.insert(_ring(T), 3000, _ring(T)[3000])
    a, b = windows.envelope(T, _ring(T)), windows.envelope(t, dev)
    assert (a.tau, a.log_a, a.t_last) == pytest.approx((b.tau, b.log_a, b.t_last))


@pytest.mark.parametrize("gate", [0.0, -1e-3, np.nan])
def test_a_gate_that_is_no_level_is_refused(gate):
    env = windows.envelope(T, _ring(T))
    with pytest.raises(ValueError):
        env.reaches(gate)


# --- the window from it: where the ring reaches the gate ------------------------------

def test_the_window_from_the_envelope_is_where_the_ring_settles():
    """Fitted on the ring's first 60 ns, the envelope says when the ring
    falls to the gate (SETTLED of a 3.3 V swing, from 50 mV: ln(30.3) decay
    times).  The ring itself: a window 1 % short of that still holds a peak
    past the gate, 1 % longer holds none."""
    gate = spec.SETTLED * 3.3
    need = windows.envelope(T, _ring(T)).reaches(gate)
    assert need == pytest.approx(TAU * np.log(0.05 / gate), rel=1e-2)
    t = np.linspace(0.0, 1.2 * need, 400001)
    dev = np.abs(_ring(t))
    for k, settled in ((0.99, False), (1.01, True)):
        end = t <= k * need
        last = np.flatnonzero(dev[end] > gate)[-1]
        # settled: nothing past the gate in the window's last 1 %
        assert (t[last] < 0.99 * k * need) == settled, k


def test_an_envelope_already_below_the_gate_asks_for_no_more():
    env = windows.Envelope(tau=10e-9, log_a=np.log(1e-4), peaks=6, t_last=5e-9)
    assert env.reaches(1e-3) == pytest.approx(5e-9)


@pytest.mark.parametrize("need,half,want", [
    (20e-9, 10e-9, spec.LOAD_MARGIN * 20e-9),      # LOAD_MARGIN times the ring's time
    (10e-9, 10e-9, 20e-9),                         # at least twice the unsettled half
    (None, 10e-9, None),                           # no ring: the doublings judge it
])
def test_ring_half(need, half, want):
    got = check.ring_half(need, half, 10e-9)
    assert got == (pytest.approx(want, rel=1e-12) if want else None)


@pytest.mark.parametrize("k,within", [(0.99, True), (1.01, False)],
                         ids=["just inside", "just past"])
def test_ring_reach_is_a_hard_stop(k, within):
    """The envelope may ask for at most RING_REACH times the first probe's
    half period; past it the ring is no answer (the round doubles instead,
    and a ring that never reaches the gate is refused by the count)."""
    first = 10e-9
    need = k * spec.RING_REACH * first / spec.LOAD_MARGIN
    got = check.ring_half(need, 2 * first, first)
    assert (got is not None) == within
    if within:
        assert got == pytest.approx(spec.LOAD_MARGIN * need)


@pytest.mark.parametrize("k,rings", [(0.99, False), (1.01, True)],
                         ids=["the doublings reach it", "just past their reach"])
def test_ring_estimate_only_past_the_doublings_reach(k, rings):
    """The rounds' answer replaces the first probe's only where the
    doublings (2**WINDOW_EXTENSIONS times it) could not reach it: every load
    the doublings settle runs as before; a load that never rang (None) too."""
    before = 10e-9
    ringing = k * 2 ** spec.WINDOW_EXTENSIONS * before
    got = check.ring_estimate(before, ringing)
    assert got == pytest.approx(ringing if rings else before, rel=1e-12)
    assert check.ring_estimate(before, None) == before


# --- the probe run's halves: the longest ring sets the window ------------------------

HALF = 40e-9
TWO = loads.parse("two", "* tampad probe: pad\n* tampad probe: far\n"
                         ".subckt load pad iovdd\nR1 pad far 10\nC1 far 0 1p\n"
                         ".ends load\n")


def _probe_run(rings: dict) -> ngspice.Result:
    """A probe run of TWO in HALF: each probe swings 0 -> 1 V -> 0, and
    rings {(probe tag, 'rise' or 'fall'): tau} ring after that edge with that
    decay time (from 30 % of the swing); the others settle at once."""
    t_r, t_f, t_stop = check.times(HALF)
    t = np.linspace(0.0, t_stop, 80001)
    data, measures = {"time": t}, {}
    for p in TWO.probes:
        v = np.where((t >= t_r) & (t < t_f), 1.0, 0.0)
        for edge, start in (("rise", t_r), ("fall", t_f)):
            if (p.tag, edge) in rings:
                w = (t >= start) & (t < start + HALF)
                v[w] += _ring(t[w] - start, rings[(p.tag, edge)], a=0.3)
        data[f"v({p.node})".lower()] = v
        measures[f"{p.tag}_dh"], measures[f"{p.tag}_dl"] = 1.0, 0.0
    return ngspice.Result("probe", measures, {"load.txt": data}, 0.0, 0.0)


def _reach(tau: float) -> float:
    return tau * np.log(0.3 / spec.SETTLED)


@pytest.mark.parametrize("first,second", [(20e-9, 40e-9), (40e-9, 20e-9)])
def test_the_slowest_ring_sets_the_window(first, second):
    """Two rings (two probes, or two halves of one): the slower one's reach,
    in either order; a max() turned min() would take the faster."""
    for a, b in ((("p0", "rise"), ("p1", "rise")), (("p0", "rise"), ("p0", "fall"))):
        r = _probe_run({a: first, b: second})
        assert check.probe_settled(TWO, r, HALF) is None
        need = check.ring_settles(TWO, r, HALF)
        assert need == pytest.approx(_reach(max(first, second)), rel=2e-2)


def test_a_half_that_settled_asks_nothing():
    """A ring fast enough to settle inside its half does not set the window."""
    r = _probe_run({("p0", "rise"): 3e-9, ("p1", "fall"): 20e-9})
    assert check.ring_settles(TWO, r, HALF) == pytest.approx(_reach(20e-9), rel=2e-2)


def test_one_unsettled_half_without_a_ring_leaves_it_to_the_doublings():
    """A ring on one probe and an RC tail on the other: the tail has no
    envelope, so the load has none (None), as never_settles has none."""
    r = _probe_run({("p0", "rise"): 20e-9})
    d = r.data["load.txt"]
    t = d["time"]
    t_r, t_f, _ = check.times(HALF)
    far = d["v(xload.far)"]
    w = (t >= t_r) & (t < t_f)
    far[w] -= 0.3 * np.exp(-(t[w] - t_r) / 1e-6)
    assert check.probe_settled(TWO, r, HALF) is None
    assert check.ring_settles(TWO, r, HALF) is None


def test_only_a_probe_that_peaks_runs_again():
    """A ring, however young, peaks: its probe runs again.  An RC tail off
    its level has no peak (never_settles' kind): one probe run, as before.
    A half that ended on its level asks nothing, ring or not."""
    ringing = _probe_run({("p0", "rise"): 20e-9})
    assert check.ring_shows(TWO, ringing, HALF)
    settled = _probe_run({("p0", "rise"): 2e-9})
    assert check.probe_settled(TWO, settled, HALF) is not None
    assert not check.ring_shows(TWO, settled, HALF)
    d = settled.data["load.txt"]
    t = d["time"]
    t_r, t_f, _ = check.times(HALF)
    w = (t >= t_r) & (t < t_f)
    d["v(xload.far)"][w] -= 0.3 * np.exp(-(t[w] - t_r) / 1e-6)
    assert check.probe_settled(TWO, settled, HALF) is None
    assert not check.ring_shows(TWO, settled, HALF)


def test_never_settles_has_no_ring():
    """tests/cases/slow/never_settles.cir is an RC: no peak, no envelope; the
    check refuses it with its own line (tests/test_supplies.py)."""
    ld = loads.read(CASES / "slow" / "never_settles.cir")
    t_r, t_f, t_stop = check.times(HALF)
    t = np.linspace(0.0, t_stop, 8001)
    tau = 1e-6
    v = np.where(t < t_r, 0.0, 1.0 - np.exp(-np.clip(t - t_r, 0, None) / tau))
    data = {"time": t, f"v({ld.probes[0].node})".lower(): v}
    r = ngspice.Result("probe", {"p0_dh": 1.0, "p0_dl": 0.0}, {"load.txt": data},
                       0.0, 0.0)
    assert check.probe_settled(ld, r, HALF) is None
    assert check.ring_settles(ld, r, HALF) is None
    assert not check.ring_shows(ld, r, HALF)    # one probe run, as before


# --- the ringing loads, played -------------------------------------------------------

def test_the_ringing_loads_are_test_loads():
    """Both stand in tests/cases/loads with lossless lines: CI's sample and
    the matrix play them like every other load."""
    for name in RINGING:
        ld = loads.read(CASES / "loads" / f"{name}.cir")
        assert ld.text.count("\nT") >= 3 and "Z0=50" in ld.text
    assert len(loads.read(CASES / "loads" / "fork_stubs_2p_1p.cir").probes) == 2


def test_the_ringing_loads_are_judged_not_refused(playback_rows):
    """Every case CI plays them in (tests/ci_sample.py) has settled (the
    session refuses no load) and gives rows at each of the load's probes;
    tests/test_corners.py and tests/test_supplies.py judge the rows like
    every other load's, against the gate or KNOWN_GAPS.md."""
    seen = 0
    for k, rows in playback_rows.items():
        for name in RINGING:
            mine = [r for r in rows if r.gated and r.what.startswith(name + " ")]
            if not mine:
                continue
            seen += 1
            probes = loads.read(CASES / "loads" / f"{name}.cir").probes
            assert len(mine) == 5 * len(probes), (k, name)
            assert all(np.isfinite(r.transistor) and np.isfinite(r.model) for r in mine)
    assert seen >= 2 * len(RINGING)
