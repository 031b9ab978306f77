"""Use case 3: Monte Carlo samples of a driver's DC currents (kit -> deck -> run).

One deck a sample, each holding all its sweeps (the pad current with the
driver low and high over the I-V tables' range) and the process proxies the
split regresses on, so that they share one draw.  The draw is the kit's
process statistics (mos_tt_stat) with its device mismatch, in a run-time
section (tampad.kits.kit.MC_SECTION), at the typ supplies and temperature.
Sample k of a run with seed S runs with `.options seed=S+k`, written into its
deck: the deck's text (the cache key) fixes its draw, and the same seed gives
the same samples to the bit.  Every sample must run: a failed one raises an
error naming its deck, never dropped or defaulted.
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from ..kits import kit
from ..spec import (CORNER_SECTIONS, IV_STEP, MC_PROXY_NMOS, MC_PROXY_PMOS,
                    MC_PROXY_VDS_LIN, MC_PROXY_VTH_DENSITY)
from . import decks, ngspice
from .measure import Conditions, iv_range

# The proxies each deck prints, by device: threshold (V), linear and
# saturation currents (A), each as a positive number.
PROXIES = {"nmos": ("n_vth", "n_idlin", "n_idsat"),
           "pmos": ("p_vth", "p_idlin", "p_idsat")}
# The table each state's current feeds and the device type that drives it.
STATES = {"low": ("Pulldown", "nmos"), "high": ("Pullup", "pmos")}


def sections() -> dict:
    """The kit's sections of a sample: MOS from the Monte Carlo run-time
    copies; resistors and diodes at typ (the Out pads' driver path holds no
    resistor, and the pads' diodes have no statistics)."""
    typ = CORNER_SECTIONS["typ"]
    return {"mos": kit.MC_SECTION, "res": typ["res"], "dio": typ["dio"],
            "mos_hv": kit.RUNTIME_MOS_MC["hv"], "mos_lv": kit.RUNTIME_MOS_MC["lv"]}


def deck_name(cond: Conditions, k: int, n: int, seed: int) -> str:
    return f"Monte Carlo sample {k + 1} of {n}, seed {seed}: {cond.tag}"


def sample_deck(cond: Conditions, k: int, n: int, seed: int) -> ngspice.Deck:
    """Sample k (from 0) of n of a run whose seed is seed."""
    if cond.corner != "typ":
        raise kit.InputError(f"Monte Carlo: the kit's statistics are of the typical "
                             f"corner alone, not '{cond.corner}'")
    if not kit.pad(cond.pad).drive:
        raise kit.InputError(f"Monte Carlo: {cond.pad} has no driver")
    v0, v1 = iv_range(cond)
    (wn, ln), (wp, lp) = MC_PROXY_NMOS, MC_PROXY_PMOS
    return decks.deck(
        "mc.cir.j2", deck_name(cond, k, n, seed), driver=decks.transistor(
            decks.num(0.0)), sections=sections(), seed=seed + k,
        vstart=decks.num(v0), vstop=decks.num(v1), vstep=decks.num(IV_STEP),
        vth_density=decks.num(MC_PROXY_VTH_DENSITY), vds_lin=MC_PROXY_VDS_LIN,
        vth_current_n=decks.num(MC_PROXY_VTH_DENSITY * wn / ln),
        vth_current_p=decks.num(MC_PROXY_VTH_DENSITY * wp / lp),
        wn=decks.num(wn), ln=decks.num(ln), wp=decks.num(wp), lp=decks.num(lp),
        outputs=("low.txt", "high.txt"),
        measures=PROXIES["nmos"] + PROXIES["pmos"], **cond.common)


@dataclass
class Samples:
    """A run's samples: the pad voltage of the sweeps, the pad current of
    each state per sample (n x points), the proxies per sample, the seed."""
    cond: Conditions
    seed: int
    v: np.ndarray
    current: dict[str, np.ndarray]      # "low" / "high" -> (n, points)
    proxies: dict[str, np.ndarray]      # proxy name -> (n,)
    cpu_s: float

    @property
    def n(self) -> int:
        return len(self.current["low"])

    def regressors(self, state: str) -> np.ndarray:
        """(n, 3) proxies of the device type that drives this state."""
        return np.stack([self.proxies[p] for p in PROXIES[STATES[state][1]]], axis=1)


def run(cond: Conditions, n: int, seed: int) -> Samples:
    """n samples from seed; every one must run (ngspice.run_many raises,
    naming the deck, on the first that failed)."""
    if n < 1:
        raise kit.InputError(f"Monte Carlo: {n} samples; at least 1")
    cond.validate()
    ds = [sample_deck(cond, k, n, seed) for k in range(n)]
    rs = ngspice.run_many(ds)
    v = rs[0].data["low.txt"]["v-sweep"]
    for r in rs:
        for f in ("low.txt", "high.txt"):
            if not np.array_equal(r.data[f]["v-sweep"], v):
                raise ngspice.SimulationError(f"deck '{r.name}': {f} swept other "
                                              "voltages than the first sample's")
    current = {s: np.stack([r.data[f"{s}.txt"][f"i_{s}"] for r in rs]) for s in STATES}
    proxies = {p: np.array([r.measures[p] for r in rs])
               for ps in PROXIES.values() for p in ps}
    for p, x in proxies.items():
        if not np.all(np.isfinite(x)) or np.any(x <= 0):
            k = int(np.argmax(~np.isfinite(x) | (x <= 0)))
            raise ngspice.SimulationError(f"deck '{rs[k].name}': proxy {p} = {x[k]:g}, "
                                          "not a positive number")
    return Samples(cond, seed, v, current, proxies, sum(r.cpu_s for r in rs))
