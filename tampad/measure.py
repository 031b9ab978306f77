"""Characterise a transistor pad: the ngspice runs behind one IBIS [Model].

All runs of one characterisation go out as one batch; each result is cached by
its deck text, so a batch that stops half-way resumes where it stopped.
"""
from __future__ import annotations

from dataclasses import dataclass, field

import numpy as np

from . import decks, kit, ngspice

# Sweep and record sizes are counts, not times.
IV_STEP = 0.01          # V, fine DC grid from which the tables are chosen
WAVE_WINDOW = 12e-9     # s after the c2p edge; checked to have settled
WAVE_T_EDGE = 0.5e-9    # c2p 50 % crossing in the waveform decks
WAVE_MAXSTEP = 10e-12   # reltol 1e-3 with 10 ps moves measures <= 0.3 %
R_FIXTURE = 50.0
CCOMP_FREQ = 10e6
SETTLE_TOL = 2e-3       # fraction of swing the last 10 % of a window may still move


@dataclass
class Conditions:
    pad: str
    corner: str = "typ"
    iovdd: float = 3.3
    vdd: float = 1.2
    temp: float = 27.0

    def validate(self) -> None:
        kit.characterised_pad(self.pad)
        kit.corner(self.corner)
        if self.corner != "typ":
            raise kit.InputError(f"corner '{self.corner}': tampad writes the typ corner "
                                 "today; min and max come with the merge into "
                                 "typ/min/max columns")
        kit.check_supplies(self.iovdd, self.vdd, self.temp)
        kit.kit_dir()

    @property
    def common(self) -> dict:
        return dict(pad=self.pad, corner=self.corner, iovdd=self.iovdd,
                    vdd=self.vdd, temp=self.temp)

    @property
    def tag(self) -> str:
        return (f"{self.pad} {self.corner} iovdd={self.iovdd:g} vdd={self.vdd:g} "
                f"T={self.temp:g}")


@dataclass
class Waveform:
    edge: str          # 'rising' or 'falling'
    v_fixture: float
    r_fixture: float
    t: np.ndarray      # s from the c2p 50 % crossing
    v: np.ndarray


@dataclass
class Characterisation:
    cond: Conditions
    v: np.ndarray                  # pad voltage grid of the DC sweeps
    i_high: np.ndarray             # current into the pad pin, driver high
    i_low: np.ndarray
    i_off: np.ndarray              # driver disabled
    i_off_gnd: np.ndarray          # part of i_off that leaves through iovss
    waveforms: list[Waveform] = field(default_factory=list)
    c_comp: float = 0.0
    vinl: float = 0.0
    vinh: float = 0.0
    vth: float = 0.0


STATES = {"high": (1, 1), "low": (0, 1), "off": (0, 0)}   # (c2p, c2p_en)


def iv_deck(cond: Conditions, state: str, vstart: float, vstop: float,
            vstep: float, label: str = "iv") -> ngspice.Deck:
    c2p, en = STATES[state]
    return decks.deck("iv.cir.j2", f"{label} {state}: {cond.tag}",
                      driver=decks.transistor(decks.num(c2p * cond.vdd), en * cond.vdd),
                      vstart=decks.num(vstart), vstop=decks.num(vstop),
                      vstep=decks.num(vstep), outputs=("iv.txt",), **cond.common)


def iv_range(cond: Conditions) -> tuple[float, float]:
    """IBIS sweeps span -VDD .. 2 VDD of the pad supply."""
    return -cond.iovdd, 2 * cond.iovdd


def wave_deck(cond: Conditions, edge: str, v_fix: float) -> ngspice.Deck:
    lo, hi = (0.0, cond.vdd) if edge == "rising" else (cond.vdd, 0.0)
    c2p = decks.edge_pwl(lo, hi, WAVE_T_EDGE)
    name = f"{edge} waveform, {R_FIXTURE:g} Ohm to {v_fix:g} V: {cond.tag}"
    return decks.deck("wave.cir.j2", name, driver=decks.transistor(c2p, cond.vdd),
                      r_fix=decks.num(R_FIXTURE), v_fix=decks.num(v_fix),
                      t_edge=decks.num(WAVE_T_EDGE), tstep=decks.num(WAVE_MAXSTEP),
                      tstop=decks.num(WAVE_T_EDGE + WAVE_WINDOW),
                      maxstep=decks.num(WAVE_MAXSTEP), outputs=("wave.txt",),
                      **cond.common)


def ccomp_deck(cond: Conditions) -> ngspice.Deck:
    return decks.deck("ccomp.cir.j2", f"C_comp: {cond.tag}",
                      driver=decks.transistor("0", 0.0), vbias=decks.num(cond.iovdd / 2),
                      freq=decks.num(CCOMP_FREQ), measures=("ccomp",), **cond.common)


def vin_deck(cond: Conditions) -> ngspice.Deck:
    return decks.deck("vin.cir.j2", f"receiver thresholds: {cond.tag}",
                      driver=decks.transistor("0", 0.0), vstep=decks.num(0.002),
                      measures=("vinl", "vinh", "vth"), **cond.common)


def fixtures(cond: Conditions) -> list[tuple[str, float]]:
    return [(e, vf) for e in ("rising", "falling") for vf in (0.0, cond.iovdd)]


def characterise(cond: Conditions) -> Characterisation:
    cond.validate()
    v0, v1 = iv_range(cond)
    batch = [iv_deck(cond, s, v0, v1, IV_STEP) for s in STATES]
    batch += [wave_deck(cond, e, vf) for e, vf in fixtures(cond)]
    batch += [ccomp_deck(cond), vin_deck(cond)]
    res = ngspice.run_many(batch)
    ivs = [r.data["iv.txt"] for r in res[:3]]
    v = ivs[0]["v-sweep"]
    ch = Characterisation(cond, v, ivs[0]["ipad"], ivs[1]["ipad"], ivs[2]["ipad"],
                          ivs[2]["ignd"])
    for (edge, vf), r, d in zip(fixtures(cond), res[3:7], batch[3:7]):
        t = r.data["wave.txt"]["time"] - WAVE_T_EDGE
        keep = t >= 0
        t, vv = np.concatenate([[0.0], t[keep]]), np.concatenate(
            [[np.interp(0.0, t, r.data["wave.txt"]["v(pad)"])],
             r.data["wave.txt"]["v(pad)"][keep]])
        _check_settled(d.name, t, vv)
        ch.waveforms.append(Waveform(edge, vf, R_FIXTURE, t, vv))
    ch.c_comp = res[7].measures["ccomp"]
    ch.vinl, ch.vinh, ch.vth = (res[8].measures[k] for k in ("vinl", "vinh", "vth"))
    if not 0 < ch.c_comp < 1e-10:
        raise ngspice.SimulationError(f"deck '{batch[7].name}': C_comp {ch.c_comp} F "
                                      "is not a capacitance")
    return ch


def _check_settled(name: str, t: np.ndarray, v: np.ndarray) -> None:
    swing = abs(v[-1] - v[0])
    tail = v[t >= 0.9 * t[-1]]
    if swing <= 0 or np.ptp(tail) > SETTLE_TOL * swing:
        raise ngspice.SimulationError(
            f"deck '{name}': the pad has not settled within {WAVE_WINDOW * 1e9:g} ns "
            f"(last 10 % moves {np.ptp(tail):.3g} V of a {swing:.3g} V swing)")
