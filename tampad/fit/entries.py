"""A characterisation as entries on grids that do not move with iovdd, and
back.

Every table is brought onto a grid that is the same at every (iovdd, T), so
each of its entries is one function of (iovdd, T):

- I-V tables ([Pullup], [Pulldown], [POWER Clamp], [GND Clamp]): the current
  at pad voltages iv_grid(iovdd), read off the 10 mV sweep linearly.  Beyond
  each rail the grid is fixed in volts from the rail (IV_NEAR, 10 mV steps),
  then runs on to -iovdd and 2 iovdd in IV_FAR fixed fractions of what is
  left; between the rails it is IV_MID fixed fractions of iovdd.  A clamp
  turns on at so many volts beyond its rail at any supply: on a grid of
  fractions of iovdd alone its knee moved through the entries (the InOut
  pad's [POWER Clamp] missed a held-out point by 7 times its limit).  Each
  current is held as asinh(I / IV_KNEE), IV_KNEE the current where the
  held-out limit's two terms meet (HELDOUT_ABS = HELDOUT_REL x IV_KNEE,
  1 mA): linear in I where 50 uA rules, logarithmic where 5 % does, so a
  fit's even error in it is an even part of the limit (in raw amperes the
  16 mA pad's [Pulldown] at 2 iovdd missed a min-corner held-out point by
  1.05 times its limit; in this variable 0.56);
- waveforms: the pad voltage as a fraction of iovdd at fixed phases of the
  edge.  The phases are anchored at the edge's own crossings of WAVE_LEVELS
  of its swing, from its level at the c2p 50 % point to its settled level
  (anchors()), evenly spaced between them and, after the last, over a tail
  WAVE_TAIL times as long as the edge's 50 % to last level; the anchors'
  times are entries too, as the logarithms of the intervals between them (so
  a fitted edge keeps its crossings in order);
- C_comp, and a receiver's Vinl, Vinh and its unity-gain midpoint.
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from ..characterise import measure
from ..kits import kit
from ..models import variants
from ..spec import HELDOUT_ABS, HELDOUT_REL

IV_KNEE = HELDOUT_ABS / HELDOUT_REL   # A
IV_NEAR = 1.5          # V beyond each rail on a fixed grid (below FIT_IOVDD's least)
IV_NEAR_STEP = 0.01    # V
IV_FAR = 30            # points from IV_NEAR on to -iovdd and to 2 iovdd
IV_MID = 199           # points strictly between the rails
IV_TABLES = ("pullup", "pulldown", "power_clamp", "gnd_clamp")
# the crossings of these fractions of the swing anchor a waveform's phases
WAVE_LEVELS = (0.05, 0.2, 0.5, 0.8, 0.95, 0.99)
# evenly spaced phases from the c2p 50 % point to the first anchor, between
# each two anchors, and over the tail
WAVE_PHASES = (30, 30, 40, 40, 40, 30, 40)
WAVE_TAIL = 2.0
SCALARS = ("c_comp", "vinl", "vinh", "vth")


class EntryError(ValueError):
    """A characterisation that cannot be put on the fixed grids."""


@dataclass(frozen=True)
class WaveKey:
    """A waveform's fixture, independent of iovdd: V_fixture as a fraction."""
    edge: str
    r: float
    v_frac: float
    c: float

    @property
    def name(self) -> str:
        c = f" C {self.c * 1e12:g}p" if self.c else ""
        return f"{self.edge} {self.r:g} Ohm to {self.v_frac:g} VDD{c}"


def wave_keys(pad: str, iovdd: float) -> list[tuple[WaveKey, measure.Fixture]]:
    """The waveforms a characterisation holds at iovdd, in its order."""
    if not kit.pad(pad).drive:
        return []
    return [(WaveKey(e, f.r, round(f.v / iovdd, 6), f.c), (e, f))
            for e, f in variants.fixtures(iovdd, kit.pad(pad).name)]


def iv_grid(iovdd: float) -> np.ndarray:
    """The pad voltages of every I-V entry at iovdd, ascending.  Below
    IV_NEAR the far points would run back towards the rails: no supply
    there has entries."""
    if not iovdd > IV_NEAR:
        raise EntryError(f"iovdd {iovdd:g} V is below {IV_NEAR:g} V, where the fit's "
                         "I-V grid has no far points")
    near = np.linspace(0.0, IV_NEAR, int(round(IV_NEAR / IV_NEAR_STEP)) + 1)
    far = IV_NEAR + np.linspace(0.0, 1.0, IV_FAR + 1)[1:] * (iovdd - IV_NEAR)
    mid = np.linspace(0.0, 1.0, IV_MID + 2)[1:-1] * iovdd
    return np.round(np.concatenate([-far[::-1], -near[::-1], mid, iovdd + near,
                                    iovdd + far]), 9) + 0.0   # no -0.0 at 0 V


IV_SIZE = len(iv_grid(2.0))


def _phase_u() -> np.ndarray:
    """Each phase as (segment, fraction of it): segment k runs from anchor
    k-1 (anchor -1 is t = 0) to anchor k; the last is the tail."""
    out = []
    for k, n in enumerate(WAVE_PHASES):
        last = k == len(WAVE_PHASES) - 1
        u = np.linspace(0.0, 1.0, n + 1)[: None if last else -1]
        out += [(k, float(x)) for x in u]
    return np.array(out)


PHASES = _phase_u()


def _crossings(t: np.ndarray, v: np.ndarray, level: float, up: bool) -> np.ndarray:
    """Every time the waveform crosses level the way the edge goes."""
    s = v - level if up else level - v
    j = np.flatnonzero((s[:-1] < 0) & (s[1:] >= 0)) + 1
    return t[j - 1] + (t[j] - t[j - 1]) * (-s[j - 1]) / (s[j] - s[j - 1])


def anchors(t: np.ndarray, v: np.ndarray) -> np.ndarray:
    """The edge's crossings of WAVE_LEVELS, from the level at t = 0 to the
    last (settled) level: its first crossing of 50 %; below 50 %, the last
    crossing before it, above, the first after it.  (A weak pad's small edge
    into a strong fixture is kicked across 5 % by its own c2p edge tens of ps
    after t = 0 at some points and not at others; the edge proper crosses it
    later at all of them.)"""
    v0, v1 = v[0], v[-1]
    up = v1 > v0
    if v1 == v0:
        raise EntryError("the waveform does not move")
    at = {}
    half = _crossings(t, v, v0 + 0.5 * (v1 - v0), up)
    if not len(half):
        raise EntryError("the waveform never crosses 50 % of its swing")
    for f in WAVE_LEVELS:
        c = _crossings(t, v, v0 + f * (v1 - v0), up)
        c = c[c <= half[0]] if f < 0.5 else c[c >= half[0]]
        if not len(c):
            raise EntryError(f"the waveform never crosses {100 * f:g} % of its swing")
        at[f] = c[-1] if f < 0.5 else c[0]
    a = np.array([at[f] for f in WAVE_LEVELS])
    if not np.all(np.diff(np.concatenate([[0.0], a])) > 0):
        raise EntryError("the waveform's anchor crossings are not in order")
    return a


def phase_times(a: np.ndarray) -> np.ndarray:
    """The time of every phase, from the anchors."""
    ends = np.concatenate([[0.0], a, [a[-1] + WAVE_TAIL * (a[-1] - a[2])]])
    k, u = PHASES[:, 0].astype(int), PHASES[:, 1]
    return ends[k] + u * (ends[k + 1] - ends[k])


def _log_steps(a: np.ndarray) -> np.ndarray:
    return np.log(np.diff(np.concatenate([[0.0], a])))


def _anchors_from(logs: np.ndarray) -> np.ndarray:
    return np.cumsum(np.exp(logs))


def _interp_extrap(x: np.ndarray, xp: np.ndarray, fp: np.ndarray) -> np.ndarray:
    """Linear, and linear beyond the ends from the two last points (the
    sweep's last step may stop short of 2 iovdd by up to 10 mV)."""
    y = np.interp(x, xp, fp)
    lo, hi = x < xp[0], x > xp[-1]
    y[lo] = fp[0] + (x[lo] - xp[0]) * (fp[1] - fp[0]) / (xp[1] - xp[0])
    y[hi] = fp[-1] + (x[hi] - xp[-1]) * (fp[-1] - fp[-2]) / (xp[-1] - xp[-2])
    return y


@dataclass
class Layout:
    """Which entries a pad has, in order: (name, length) per block."""
    blocks: list[tuple[str, int]]

    @property
    def size(self) -> int:
        return sum(n for _, n in self.blocks)

    def split(self, y: np.ndarray) -> dict[str, np.ndarray]:
        out, k = {}, 0
        for name, n in self.blocks:
            out[name] = y[..., k:k + n]
            k += n
        return out


def layout(pad: str) -> Layout:
    p = kit.pad(pad)
    blocks = [(t, IV_SIZE) for t in IV_TABLES
              if p.drive or t.endswith("clamp")]
    for key, _ in wave_keys(pad, 1.0):
        blocks += [(f"{key.name} anchors", len(WAVE_LEVELS)),
                   (f"{key.name}", len(PHASES))]
    blocks.append(("c_comp", 1))
    if p.receive:
        blocks += [(s, 1) for s in SCALARS[1:]]
    return Layout(blocks)


def entries(ch: measure.Characterisation, anchored: np.ndarray | None = None) -> np.ndarray:
    """Every entry of one characterisation, in layout(pad) order.  anchored:
    entries whose waveform anchors to read each waveform at, instead of its
    own crossings (a characterisation rebuilt from them reads back exactly,
    where its own 99 % crossing on a slow tail would move with a fraction of
    a millivolt)."""
    c = ch.cond
    iovdd = c.iovdd
    x = iv_grid(iovdd)
    on_grid = lambda i: current_entries(_interp_extrap(x, ch.v, i))  # noqa: E731
    parts = {"power_clamp": on_grid(ch.i_off - ch.i_off_gnd),
             "gnd_clamp": on_grid(ch.i_off_gnd)}
    if ch.i_high is not None:
        parts["pullup"] = on_grid(ch.i_high - ch.i_off)
        parts["pulldown"] = on_grid(ch.i_low - ch.i_off)
    waves = {(w.edge, w.fixture): w for w in ch.waveforms}
    given = layout(c.pad).split(anchored) if anchored is not None else None
    for key, (e, f) in wave_keys(c.pad, iovdd):
        if (e, f) not in waves:
            raise EntryError(f"{c.tag}: no {key.name} waveform")
        w = waves[(e, f)]
        if given is not None:
            a = _anchors_from(given[f"{key.name} anchors"])
        else:
            a = anchors(w.t, w.v)
        parts[f"{key.name} anchors"] = _log_steps(a)
        parts[key.name] = np.interp(phase_times(a), w.t, w.v) / iovdd
    parts["c_comp"] = np.array([ch.c_comp])
    for s in SCALARS[1:]:
        if getattr(ch, s) is not None:
            parts[s] = np.array([getattr(ch, s)])
    lay = layout(c.pad)
    return np.concatenate([parts[name] for name, _ in lay.blocks])


def current_entries(i: np.ndarray) -> np.ndarray:
    return np.arcsinh(np.asarray(i, float) / IV_KNEE)


def currents(e: np.ndarray) -> np.ndarray:
    return IV_KNEE * np.sinh(np.asarray(e, float))


def characterisation(cond: measure.Conditions, y: np.ndarray) -> measure.Characterisation:
    """A characterisation rebuilt from entries (as entries() orders them) at
    cond's iovdd: the writers take it as they take a measured one."""
    p = kit.pad(cond.pad)
    got = layout(cond.pad).split(np.asarray(y, float))
    for t in IV_TABLES:
        if t in got:
            got[t] = currents(got[t])
    iovdd = cond.iovdd
    v = iv_grid(iovdd)
    gnd = got["gnd_clamp"]
    off = gnd + got["power_clamp"]
    ch = measure.Characterisation(cond, v, None, None, off, gnd)
    if p.drive:
        ch.i_high = got["pullup"] + off
        ch.i_low = got["pulldown"] + off
        for key, (e, f) in wave_keys(cond.pad, iovdd):
            a = _anchors_from(got[f"{key.name} anchors"])
            ch.waveforms.append(measure.Waveform(e, f.v, f.r, phase_times(a),
                                                 got[key.name] * iovdd, f.c))
    ch.c_comp = float(got["c_comp"][0])
    if p.receive:
        ch.vinl, ch.vinh, ch.vth = (float(got[s][0]) for s in SCALARS[1:])
    return ch
