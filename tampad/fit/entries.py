"""A characterisation as entries on grids that do not move with iovdd, and
back.

Every table is brought onto a grid that is the same at every (iovdd, T), so
each of its entries is one function of (iovdd, T):

- I-V tables ([Pullup], [Pulldown], [POWER Clamp], [GND Clamp]): the current
  at pad voltages iv_grid(iovdd), read off the 10 mV sweep linearly.  Beyond
  each rail the grid is fixed in volts from the rail (IV_NEAR, 10 mV steps),
  then runs to -iovdd and 2 iovdd in IV_FAR fixed fractions of what is left;
  between the rails in IV_MID fixed fractions of iovdd.  A clamp turns on at
  so many volts beyond its rail at every supply: on a grid of fractions of
  iovdd its knee would move through the entries (at 1.7 V, -25 C that fit
  missed a [POWER Clamp] point by 7 times its limit; on this grid 0.42);
- waveforms: the pad voltage as a fraction of iovdd at fixed phases of the
  edge.  The phases are anchored at the edge's own first crossings of
  WAVE_LEVELS of its swing (from its level at the c2p 50 % point to where it
  settles), evenly spaced between them, and after the last over a tail
  WAVE_TAIL times as long as the edge's 50 % to last level; the anchors' times
  are entries too, as the logarithms of the intervals between them (so a
  fitted edge keeps its crossings in order);
- C_comp, and a receiver's Vinl, Vinh and its unity-gain midpoint.
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from ..characterise import measure
from ..kits import kit
from ..models import variants

IV_NEAR = 1.5          # V beyond each rail on a fixed grid (below FIT_IOVDD's least)
IV_NEAR_STEP = 0.01    # V
IV_FAR = 30            # points from IV_NEAR on to -iovdd and to 2 iovdd
IV_MID = 199           # points strictly between the rails
IV_TABLES = ("pullup", "pulldown", "power_clamp", "gnd_clamp")
# first crossings of these fractions of the swing anchor a waveform's phases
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
    """The pad voltages of every I-V entry at iovdd, ascending (below
    IV_NEAR a supply has no far points beyond it: they are dropped, and the
    entries with them)."""
    return iv_grid_all(iovdd)[iv_kept(iovdd)]


def iv_grid_all(iovdd: float) -> np.ndarray:
    near = np.linspace(0.0, IV_NEAR, int(round(IV_NEAR / IV_NEAR_STEP)) + 1)
    far = IV_NEAR + np.linspace(0.0, 1.0, IV_FAR + 1)[1:] * (iovdd - IV_NEAR)
    mid = np.linspace(0.0, 1.0, IV_MID + 2)[1:-1] * iovdd
    return np.round(np.concatenate([-far[::-1], -near[::-1], mid, iovdd + near,
                                    iovdd + far]), 9) + 0.0   # no -0.0 at 0 V


def iv_kept(iovdd: float) -> np.ndarray:
    """Which of iv_grid_all's points ascend (all, from IV_NEAR up)."""
    x = iv_grid_all(iovdd)
    keep = np.ones(len(x), bool)
    if iovdd <= IV_NEAR:
        keep[:IV_FAR] = False
        keep[-IV_FAR:] = False
    return keep


IV_SIZE = len(iv_grid_all(2.0))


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


def _first_cross(t: np.ndarray, v: np.ndarray, level: float, up: bool) -> float:
    s = v - level if up else level - v
    j = int(np.argmax(s >= 0))
    if s[j] < 0:
        raise EntryError(f"the waveform never reaches {level:.4g} V")
    if j == 0:
        return float(t[0])
    return float(t[j - 1] + (t[j] - t[j - 1]) * (-s[j - 1]) / (s[j] - s[j - 1]))


def anchors(t: np.ndarray, v: np.ndarray) -> np.ndarray:
    """The first crossings of WAVE_LEVELS, from the level at t = 0 to the
    last (settled) level."""
    v0, v1 = v[0], v[-1]
    up = v1 > v0
    a = np.array([_first_cross(t, v, v0 + f * (v1 - v0), up) for f in WAVE_LEVELS])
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


def entries(ch: measure.Characterisation) -> np.ndarray:
    """Every entry of one characterisation, in layout(pad) order."""
    c = ch.cond
    iovdd = c.iovdd
    x = iv_grid_all(iovdd)
    if not iv_kept(iovdd).all():
        raise EntryError(f"{c.tag}: iovdd below {IV_NEAR:g} V lies outside any fit")
    on_grid = lambda i: _interp_extrap(x, ch.v, i)  # noqa: E731
    parts = {"power_clamp": on_grid(ch.i_off - ch.i_off_gnd),
             "gnd_clamp": on_grid(ch.i_off_gnd)}
    if ch.i_high is not None:
        parts["pullup"] = on_grid(ch.i_high - ch.i_off)
        parts["pulldown"] = on_grid(ch.i_low - ch.i_off)
    waves = {(w.edge, w.fixture): w for w in ch.waveforms}
    for key, (e, f) in wave_keys(c.pad, iovdd):
        if (e, f) not in waves:
            raise EntryError(f"{c.tag}: no {key.name} waveform")
        w = waves[(e, f)]
        a = anchors(w.t, w.v)
        parts[f"{key.name} anchors"] = _log_steps(a)
        parts[key.name] = np.interp(phase_times(a), w.t, w.v) / iovdd
    parts["c_comp"] = np.array([ch.c_comp])
    for s in SCALARS[1:]:
        if getattr(ch, s) is not None:
            parts[s] = np.array([getattr(ch, s)])
    lay = layout(c.pad)
    return np.concatenate([parts[name] for name, _ in lay.blocks])


def characterisation(cond: measure.Conditions, y: np.ndarray) -> measure.Characterisation:
    """A characterisation rebuilt from entries (as entries() orders them) at
    cond's iovdd: the writers take it as they take a measured one."""
    p = kit.pad(cond.pad)
    got = layout(cond.pad).split(np.asarray(y, float))
    iovdd = cond.iovdd
    keep = iv_kept(iovdd)
    v = iv_grid(iovdd)
    gnd = got["gnd_clamp"][keep]
    off = gnd + got["power_clamp"][keep]
    ch = measure.Characterisation(cond, v, None, None, off, gnd)
    if p.drive:
        ch.i_high = got["pullup"][keep] + off
        ch.i_low = got["pulldown"][keep] + off
        for key, (e, f) in wave_keys(cond.pad, iovdd):
            a = _anchors_from(got[f"{key.name} anchors"])
            ch.waveforms.append(measure.Waveform(e, f.v, f.r, phase_times(a),
                                                 got[key.name] * iovdd, f.c))
    ch.c_comp = float(got["c_comp"][0])
    if p.receive:
        ch.vinl, ch.vinh, ch.vth = (float(got[s][0]) for s in SCALARS[1:])
    return ch
