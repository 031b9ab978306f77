"""Time steps by count: a transient's largest step follows the edge it measures.

The step is the run's fastest feature over spec.STEP_POINTS points, within
STEP_MIN and a ceiling (STEP_MAX; a waveform's WAVE_STEP_MAX).  A probe's feature time is its swing over its steepest
slope, taken as the shortest time in which it moves a tenth of its swing (so a
glitch of a few mV at a breakpoint does not count as an edge): tau for an RC
edge, the 0-100 % time for a ramp.  The count comes from the step study
(studies/step_study.py, reports/step_study.md).
"""
from __future__ import annotations

import math

import numpy as np

from ..spec import STEP_MAX, STEP_MIN, STEP_POINTS

# The part of its swing over which a probe's steepest slope is measured.
CHORD = 0.1
# How finely the shortest span is found (relative): far below the two digits
# step_of keeps.
FEATURE_REL = 1e-6


def feature_time(t: np.ndarray, v: np.ndarray) -> float:
    """Swing over steepest slope: the shortest time in which v moves CHORD of
    its swing, divided by CHORD (inf for a probe that does not move).  v is
    read as ngspice's points joined by straight lines, exactly: the span is
    bisected to a part in FEATURE_REL of itself."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    keep = np.concatenate([[True], np.diff(t) > 0])
    t, v = t[keep], v[keep]
    swing = float(np.ptp(v))
    if swing <= 0 or len(t) < 2:
        return math.inf
    want = CHORD * swing
    t0, t1 = t[0], t[-1]

    def reaches(span: float) -> bool:
        # v(s + span) - v(s) is straight between the s where s or s + span
        # meets a point: its largest size is at one of those
        s = np.concatenate([t[t <= t1 - span], t[t >= t0 + span] - span])
        return bool(np.max(np.abs(np.interp(s + span, t, v) - np.interp(s, t, v)))
                    >= want)
    lo, hi = 0.0, t1 - t0          # the whole run moves the full swing: hi reaches
    while hi - lo > FEATURE_REL * hi:
        mid = 0.5 * (lo + hi)
        if reaches(mid):
            hi = mid
        else:
            lo = mid
    return hi / CHORD


def step_of(feature: float, ceiling: float = STEP_MAX, count: int = STEP_POINTS) -> float:
    """The largest time step for a run whose fastest feature takes feature
    seconds, over count points (the IBIS decks' STEP_POINTS unless a deck kind
    has its own), at most ceiling, rounded down to two significant digits
    (deck texts, and so the cache, stay the same from run to run)."""
    h = min(max(feature / count, STEP_MIN), ceiling)
    e = 10.0 ** (math.floor(math.log10(h)) - 1)
    return math.floor(h / e * (1 + 1e-12)) * e
