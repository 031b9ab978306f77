"""Windows by count: a transient that must settle, and how long it may take.

A run starts from a window estimated from the pad's own tables and the fixture
or load it drives (spec.SETTLE_TAUS time constants, at least its kind's own
floor).  Where it has not settled, the window is doubled and the run made
again, at most spec.WINDOW_EXTENSIONS times; one still unsettled after the
last is refused with an error naming its deck.  A failed run is refused at once:
a longer window is never a retry of a run that failed.  Every limit is a count,
never a time.  A net that rings settles along its ring's envelope
(envelope(), issue 40): the check's probe follows it into a longer window
(tampad.verify.check.load_steps).
"""
from __future__ import annotations

from dataclasses import dataclass
from typing import Callable

import numpy as np

from ..spec import RING_PEAKS, WINDOW_EXTENSIONS
from . import ngspice


def window(estimate: float, k: int) -> float:
    """The k-th window from an estimate: doubled k times, on whole ps (so a
    deck's text, and with it the cache, is the same from run to run)."""
    if k < 0:
        raise ValueError(f"extension {k} is not a count")
    first = float(np.ceil(estimate * 1e12 - 1e-6)) / 1e12
    return first * 2 ** k


def last_window(estimate: float) -> float:
    return window(estimate, WINDOW_EXTENSIONS)


# --- a ring's envelope (issue 40) ---------------------------------------------------
#
# A net that rings (a fork of unequal stubs, an open stub) settles along the
# envelope of its ring, not along a time constant of the pad: its decay time
# is the lines' and receivers', tens of ns, whatever the pad.  Doubling a
# window from the pad's time constants does not reach it; the envelope
# fitted from the ring's own peaks does.


@dataclass
class Envelope:
    """|deviation| = exp(log_a - t / tau) over the ring's last peaks."""
    tau: float          # s: the decay time
    log_a: float        # ln of the envelope at t = 0
    peaks: int          # how many peaks the fit took
    t_last: float       # s: the last peak fitted

    def at(self, t: float) -> float:
        return float(np.exp(self.log_a - t / self.tau))

    def reaches(self, gate: float) -> float:
        """When the envelope falls to gate: the last peak plus the count of
        decay times from its fitted level down to gate (never before it)."""
        if not gate > 0:
            raise ValueError(f"a settling gate of {gate!r} V is not a level")
        return self.t_last + self.tau * max(0.0, np.log(self.at(self.t_last) / gate))


def ring_peaks(t: np.ndarray, dev: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    """The ring's peaks: each local maximum of |dev| (a ring riding on an edge
    still on its way to its level peaks without crossing it; an RC tail or a
    staircase has none).  A repeated time point (ngspice lands twice on a
    breakpoint) is one point."""
    t, dev = np.asarray(t, float), np.asarray(dev, float)
    if t.ndim != 1 or t.shape != dev.shape or len(t) < 3:
        raise ValueError(f"a ring needs times and deviations of one length, "
                         f"got {t.shape} and {dev.shape}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(dev))):
        raise ValueError("a ring's samples hold a NaN or an infinity")
    step = np.diff(t)
    if np.any(step < 0):
        raise ValueError("a ring's times run backwards")
    keep = np.concatenate(([True], step > 0))
    t, a = t[keep], np.abs(dev[keep])
    k = np.flatnonzero((a[1:-1] > a[:-2]) & (a[1:-1] >= a[2:])) + 1
    return t[k], a[k]


def envelope(t: np.ndarray, dev: np.ndarray) -> Envelope | None:
    """The ring's envelope from its last RING_PEAKS peaks (the slowest mode is
    the one left late in the window): a least-squares line through ln|peak|.
    None where dev is no decaying ring: fewer peaks than that (an RC tail or a
    staircase has none) or an envelope that does not fall (tau <= 0)."""
    tp, ap = ring_peaks(t, dev)
    if len(tp) < RING_PEAKS or np.any(ap <= 0):
        return None
    tp, ap = tp[-RING_PEAKS:], ap[-RING_PEAKS:]
    slope, log_a = np.polyfit(tp, np.log(ap), 1)
    if not slope < 0:
        return None
    return Envelope(float(-1.0 / slope), float(log_a), RING_PEAKS, float(tp[-1]))


@dataclass
class Job:
    """One transient (or a few sharing one window, e.g. the transistor pad
    and its model on the same load and pattern)."""
    what: str                                       # the deck kind, for the record
    estimate: float                                 # s: the first window
    decks: Callable[[float], list[ngspice.Deck]]    # the decks for a window
    # why the results have not settled (naming the deck), or None
    unsettled: Callable[[list[ngspice.Result], float], str | None]


@dataclass
class Outcome:
    job: Job
    window: float | None = None
    extensions: int = 0
    results: list[ngspice.Result] | None = None
    error: str | None = None          # refused: why, naming the deck

    @property
    def settled(self) -> bool:
        return self.error is None


def settle(jobs: list[Job], keep_data: bool = True) -> list[Outcome]:
    """Every job's decks in its estimated window, then each unsettled one in a
    window twice as long, and so on; each round is one batch of runs.
    keep_data=False: the results carry their measures alone (for jobs whose
    settling is judged on measures)."""
    out = [Outcome(j) for j in jobs]
    pending = list(range(len(jobs)))
    for k in range(WINDOW_EXTENSIONS + 1):
        if not pending:
            break
        plan = [(i, window(jobs[i].estimate, k)) for i in pending]
        decks = [(i, w, jobs[i].decks(w)) for i, w in plan]
        res = iter(ngspice.run_many([d for _, _, ds in decks for d in ds],
                                    keep_going=True, keep_data=keep_data))
        still = []
        for i, w, ds in decks:
            got = [next(res) for _ in ds]
            o = out[i]
            o.window, o.extensions = w, k
            failed = [r for r in got if isinstance(r, ngspice.SimulationError)]
            if failed:
                o.error = str(failed[0])
                continue
            why = jobs[i].unsettled(got, w)
            if why is None:
                o.results, o.error = got, None
                continue
            o.error = (f"{why}; its window was doubled {k} times, to "
                       f"{w * 1e9:.4g} ns, and the rule allows {WINDOW_EXTENSIONS}")
            still.append(i)
        pending = still
    return out


def settled(jobs: list[Job]) -> list[Outcome]:
    """settle(), where any refusal is an error (the first one raised)."""
    out = settle(jobs)
    for o in out:
        if not o.settled:
            raise ngspice.SimulationError(o.error)
    return out
