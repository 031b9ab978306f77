"""Drive strength as the kit's own drive-strength study (doc/DriveStrengthSim)
defines it: the source current out of a pad held at 0 V with the driver high,
and the sink current into a pad held at iovdd with the driver low, both at full
drain-source voltage.  Measured here with ngspice; the study is only read."""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from ..kits import kit
from ..spec import RATING_REL
from . import measure, ngspice


@dataclass
class Drive:
    pad: str
    rating: float     # A, from the cell's name
    source: float     # A out of the pad at 0 V, driver high
    sink: float       # A into the pad at iovdd, driver low

    def rel(self, which: str) -> float:
        return getattr(self, which) / self.rating - 1.0

    @property
    def within(self) -> bool:
        return all(abs(self.rel(w)) <= RATING_REL for w in ("source", "sink"))


    def text(self) -> str:
        """As [Notes] and `tampad ibis` say it."""
        return (f"sources {self.source * 1e3:.3g} mA with the pad held at 0 V "
                f"(driver high) and sinks {self.sink * 1e3:.3g} mA with the pad held "
                f"at iovdd (driver low): {100 * self.source / self.rating:.0f} % and "
                f"{100 * self.sink / self.rating:.0f} % of its "
                f"{self.rating * 1e3:g} mA rating")


def from_sweeps(ch: measure.Characterisation) -> Drive:
    """The drive from a characterisation's own DC sweeps (driver-on pad
    current, clamps included, at 0 V and at iovdd; both lie on the 10 mV grid)."""
    c = ch.cond
    if ch.i_high is None:
        raise ValueError(f"{c.pad} has no driver")
    source = -float(np.interp(0.0, ch.v, ch.i_high))
    sink = float(np.interp(c.iovdd, ch.v, ch.i_low))
    return Drive(c.pad, kit.pad(c.pad).rating, source, sink)


def decks(cond: measure.Conditions) -> list[ngspice.Deck]:
    # a sweep of one step from 0 V to iovdd gives exactly the two points
    return [measure.iv_deck(cond, st, 0.0, cond.iovdd, cond.iovdd,
                            label="drive strength") for st in ("high", "low")]


def measure_all(conds: list[measure.Conditions]) -> list[Drive]:
    for c in conds:
        if not kit.pad(c.pad).drive:
            raise ValueError(f"{c.pad} has no driver")
    res = ngspice.run_many([d for c in conds for d in decks(c)])
    out = []
    for k, c in enumerate(conds):
        hi, lo = (res[2 * k + j].data["iv.txt"] for j in (0, 1))
        source = -float(np.interp(0.0, hi["v-sweep"], hi["ipad"]))
        sink = float(np.interp(c.iovdd, lo["v-sweep"], lo["ipad"]))
        out.append(Drive(c.pad, kit.pad(c.pad).rating, source, sink))
    return out


def ranked(drives: list[Drive]) -> bool:
    """Do source and sink both rise with the rating?"""
    d = sorted(drives, key=lambda x: x.rating)
    return all(a.source < b.source and a.sink < b.sink for a, b in zip(d, d[1:]))
