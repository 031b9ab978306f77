"""The acceptance engine: the IBIS model against the transistor pad, side by side.

Both drive the same load from the same c2p pattern in ngspice; edge delays and
20-80 % slews at each probe must agree within max(5 %, 2 ps).  The model's DC
current must agree with the transistor pad's within max(5 %, 50 uA) at pad
voltages the tables never sampled, driver high, low and disabled.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import decks, ibis, loads, measure, ngspice, playback

DELAY_REL, DELAY_ABS = 0.05, 2e-12
IV_REL, IV_ABS = 0.05, 50e-6
T_RISE = 1e-9
MAXSTEP = 10e-12
EDGE_MEASURES = {"tdr": "delay rise", "tdf": "delay fall",
                 "tsr": "slew rise 20-80", "tsf": "slew fall 20-80"}


@dataclass
class Row:
    what: str           # e.g. "line50_5p rx delay rise"
    transistor: float
    model: float
    limit: float
    unit: str
    note: str = ""

    @property
    def error(self) -> float:
        return self.model - self.transistor

    @property
    def ok(self) -> bool:
        return abs(self.error) <= self.limit

    @property
    def rel(self) -> float:
        return self.error / self.transistor if self.transistor else float("inf")


def conditions(f: ibis.IbisFile, vdd: float | None = None) -> measure.Conditions:
    """Pad, supplies and temperature as the file states them."""
    facts = f.facts
    if vdd is None:
        if "vdd" not in facts:
            raise ibis.IbisError(f"{f.file_name}: [Notes] do not state the core "
                                 "supply (tampad.vdd); give --vdd")
        vdd = float(facts["vdd"])
    return measure.Conditions(pad=f.component, corner=facts.get("corner", "typ"),
                              iovdd=f.model.voltage["typ"], vdd=vdd,
                              temp=f.model.temperature["typ"])


def timing(f: ibis.IbisFile) -> tuple[float, float, float]:
    longest = max(w.table.x[-1] for w in f.model.waveforms)
    half = max(15e-9, longest + 3e-9)
    return T_RISE, T_RISE + half, T_RISE + 2 * half


def load_decks(f: ibis.IbisFile, cond: measure.Conditions,
               load: loads.Load) -> tuple[ngspice.Deck, ngspice.Deck]:
    t_r, t_f, t_stop = timing(f)
    c2p = decks.pulse_pwl(0.0, cond.vdd, t_r, t_f)
    ku, kd = playback.pattern(f, t_r, t_f)
    drivers = {"transistor": decks.transistor(c2p, cond.vdd),
               "model": decks.playback(playback.subckt(f), playback.SUBCKT, c2p, ku, kd)}
    names = [f"{p.tag}_{m}" for p in load.probes for m in EDGE_MEASURES]
    out = []
    for kind, drv in drivers.items():
        out.append(decks.deck(
            "load.cir.j2", f"{kind} into {load.name}: {cond.tag}", driver=drv,
            load_name=load.name, load_text=load.text, probes=load.probes,
            t_rise=decks.num(t_r), t_fall=decks.num(t_f), tstop=decks.num(t_stop),
            tstep=decks.num(MAXSTEP), maxstep=decks.num(MAXSTEP),
            outputs=("load.txt",), measures=names, **cond.common))
    return out[0], out[1]


def check_grid(cond: measure.Conditions) -> tuple[float, float, float]:
    """Half a step off the grid the tables were chosen from: never sampled."""
    v0, v1 = measure.iv_range(cond)
    s = measure.IV_STEP
    return v0 + s / 2, v1 - s / 2, s


def iv_decks(f: ibis.IbisFile, cond: measure.Conditions) -> list[ngspice.Deck]:
    v0, v1, s = check_grid(cond)
    out = [measure.iv_deck(cond, st, v0, v1, s, label="I-V check, transistor")
           for st in measure.STATES]
    sub = playback.subckt(f)
    for st, (ku, kd) in playback.STATES.items():
        drv = decks.playback(sub, playback.SUBCKT, "0", decks.num(ku), decks.num(kd))
        out.append(decks.deck("iv.cir.j2", f"I-V check, model {st}: {cond.tag}",
                              driver=drv, vstart=decks.num(v0), vstop=decks.num(v1),
                              vstep=decks.num(s), outputs=("iv.txt",), **cond.common))
    return out


def edge_rows(load: loads.Load, tr: ngspice.Result, mo: ngspice.Result,
              prefix: str = "") -> list[Row]:
    rows = []
    for p in load.probes:
        for m, label in EDGE_MEASURES.items():
            a, b = tr.measures[f"{p.tag}_{m}"], mo.measures[f"{p.tag}_{m}"]
            rows.append(Row(f"{prefix}{load.name} {p.label} {label}", a, b,
                            max(DELAY_REL * abs(a), DELAY_ABS), "s"))
    return rows


def iv_rows(cond, res: list[ngspice.Result], plots: Path | None) -> list[Row]:
    rows = []
    for k, st in enumerate(measure.STATES):
        v = res[k].data["iv.txt"]["v-sweep"]
        it = res[k].data["iv.txt"]["ipad"]
        im = res[k + 3].data["iv.txt"]["ipad"]
        lim = np.maximum(IV_REL * np.abs(it), IV_ABS)
        j = int(np.argmax(np.abs(im - it) / lim))
        rows.append(Row(f"I-V driver {st}", it[j], im[j], lim[j], "A",
                        f"worst of {len(v)} points, at {v[j]:+.4f} V"))
        if plots:
            _histogram(plots / f"iv_{st}.png", (im - it) / lim,
                       f"I-V {st}: error / limit, {cond.tag}", "error / limit")
    return rows


def _histogram(path: Path, err: np.ndarray, title: str, xlabel: str) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    path.parent.mkdir(parents=True, exist_ok=True)
    fig, ax = plt.subplots(figsize=(6, 3.5))
    ax.hist(err, bins=60)
    ax.set_title(title, fontsize=8)
    ax.set_xlabel(xlabel)
    ax.set_ylabel("count")
    fig.tight_layout()
    fig.savefig(path, dpi=90)
    plt.close(fig)


def _wave_histogram(plots: Path, load: loads.Load, tr, mo, cond) -> None:
    a, b = tr.data["load.txt"], mo.data["load.txt"]
    for p in load.probes:
        col = f"v({p.node})".lower()
        t = np.linspace(a["time"][0], a["time"][-1], 4000)
        va, vb = np.interp(t, a["time"], a[col]), np.interp(t, b["time"], b[col])
        swing = max(np.ptp(va), 1e-9)
        _histogram(plots / f"wave_{load.name}_{p.label}.png", 100 * (vb - va) / swing,
                   f"{load.name} at {p.label}: model - transistor, {cond.tag}",
                   "error, % of swing")


def run(ibs: str | Path, load_files: list[str | Path], plots: Path | None = None,
        vdd: float | None = None, with_iv: bool = True) -> list[Row]:
    f = ibis.read(ibs)
    cond = conditions(f, vdd)
    cond.validate()
    lds = [loads.read(p) for p in load_files]
    return run_loaded(f, cond, lds, plots, with_iv)


def run_loaded(f: ibis.IbisFile, cond: measure.Conditions, lds: list[loads.Load],
               plots: Path | None = None, with_iv: bool = True,
               prefix: str = "") -> list[Row]:
    batch = []
    for ld in lds:
        batch += load_decks(f, cond, ld)
    if with_iv:
        batch += iv_decks(f, cond)
    res = ngspice.run_many(batch)
    rows = []
    for k, ld in enumerate(lds):
        tr, mo = res[2 * k], res[2 * k + 1]
        rows += edge_rows(ld, tr, mo, prefix)
        if plots:
            _wave_histogram(plots, ld, tr, mo, cond)
    if with_iv:
        rows += iv_rows(cond, res[2 * len(lds):], plots)
    return rows


def table(rows: list[Row]) -> str:
    out = [f"{'measure':<40} {'transistor':>12} {'model':>12} {'error':>9} "
           f"{'limit':>10}  ok"]
    for r in rows:
        scale, u = (1e12, "ps") if r.unit == "s" else (1e3, "mA")
        out.append(f"{r.what:<40} {r.transistor * scale:>10.4g}{u} "
                   f"{r.model * scale:>10.4g}{u} {100 * r.rel:>8.2f}% "
                   f"{r.limit * scale:>8.4g}{u}  {'yes' if r.ok else 'NO'}"
                   + (f"  ({r.note})" if r.note else ""))
    return "\n".join(out)
