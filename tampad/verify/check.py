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

from ..characterise import decks, measure, ngspice
from ..models import ibis, playback, tables, variants
from ..spec import (BENCH_ABS, BENCH_REL, DELAY_ABS, DELAY_REL, FIXTURE_REL, SETTLED,
                    VIN_ABS)
from . import loads

T_RISE = 1e-9
MAXSTEP = 10e-12
EDGE_MEASURES = {"tdr": "delay rise", "tdf": "delay fall",
                 "tsr": "slew rise 20-80", "tsf": "slew fall 20-80"}


def edge_limit(transistor: float) -> float:
    """How far a model's delay or slew may lie from the transistor pad's."""
    return max(DELAY_REL * abs(transistor), DELAY_ABS)


def iv_limit(transistor: np.ndarray) -> np.ndarray:
    """How far a model's DC current may lie from the transistor pad's."""
    return tables.iv_tolerance(transistor)


def bench_limit(first: np.ndarray) -> np.ndarray:
    """How far the second driver-off bench may lie from the first."""
    return np.maximum(BENCH_REL * np.abs(first), BENCH_ABS)


def fixture_limit(transistor: float) -> float:
    """How far a variant may replay its own fixtures from the transistor pad."""
    return FIXTURE_REL * abs(transistor)


@dataclass
class Row:
    what: str           # e.g. "line50_5p rx delay rise"
    transistor: float
    model: float
    limit: float
    unit: str
    note: str = ""
    variant: str = ""   # the [Model] variant played back
    gated: bool = True  # False: shown as information, never a failure

    @property
    def error(self) -> float:
        return self.model - self.transistor

    @property
    def within(self) -> bool:
        return abs(self.error) <= self.limit

    @property
    def ok(self) -> bool:
        return self.within or not self.gated

    @property
    def rel(self) -> float:
        return self.error / self.transistor if self.transistor else float("inf")


def merged(f: ibis.IbisFile) -> bool:
    """A typ/min/max file from `tampad merge` (else a single-corner file,
    whose values are its typ column)."""
    return "corners" in f.facts


def column(f: ibis.IbisFile, cond: measure.Conditions) -> str:
    """The file's column that models the corner cond runs at."""
    return cond.corner if merged(f) else "typ"


def conditions(f: ibis.IbisFile, vdd: float | None = None,
               corner: str | None = None) -> measure.Conditions:
    """Pad, corner, supplies and temperature as the file states them.  A
    merged file holds three corners: corner= picks one (default typ); a
    single-corner file holds only its own."""
    facts = f.facts
    span = float(facts["span"]) if "span" in facts else None
    if merged(f):
        corner = corner or "typ"
        have = facts["corners"].split(",")
        if corner not in have:
            raise ibis.IbisError(f"{f.file_name} holds the corners {', '.join(have)}, "
                                 f"not '{corner}'")
        key = f"vdd.{corner}"
        if vdd is None and key not in facts:
            raise ibis.IbisError(f"{f.file_name}: [Notes] do not state the core "
                                 f"supply of the {corner} corner (tampad.{key})")
        return measure.Conditions(
            pad=f.component, corner=corner, iovdd=_given(f, "voltage", corner),
            vdd=float(facts[key]) if vdd is None else vdd,
            temp=_given(f, "temperature", corner), span=span)
    own = facts.get("corner", "typ")
    if corner not in (None, own):
        raise ibis.IbisError(f"{f.file_name} holds the {own} corner alone; merge the "
                             f"three corners (tampad merge) to check '{corner}'")
    if vdd is None:
        if "vdd" not in facts:
            raise ibis.IbisError(f"{f.file_name}: [Notes] do not state the core "
                                 "supply (tampad.vdd); give --vdd")
        vdd = float(facts["vdd"])
    return measure.Conditions(pad=f.component, corner=own,
                              iovdd=f.model.voltage["typ"], vdd=vdd,
                              temp=f.model.temperature["typ"], span=span)


def _given(f: ibis.IbisFile, what: str, corner: str) -> float:
    x = getattr(f.model, what).get(corner)
    if x is None:
        raise ibis.IbisError(f"{f.file_name}: the {corner} column of "
                             f"[{what.capitalize()} Range] is NA")
    return x


# Each half of the c2p pattern lasts long enough for the pad to settle into
# C_SETTLE through its on-resistance near the rail (SETTLE_TAUS time constants,
# 0.1 % of the swing); heavier or slower loads fail the settling gate by name.
C_SETTLE = 25e-12
SETTLE_TAUS = 7.0
# a line ringing into a light load (65 Ohm, 1 ns, 2 pF on the 30 mA pad) moves
# 0.2 % of its swing (spec.SETTLED allows 0.5 %) after 15 ns
HALF_MIN = 15e-9


def on_resistance(m: ibis.Model, col: str = "typ") -> float:
    """The weaker of pullup and pulldown, as a resistance within 0.1 V of its rail."""
    return max(0.1 / abs(np.interp(0.1, t.x, t.cols[col]))
               for t in (m.pullup, m.pulldown))


def timing(f: ibis.IbisFile, col: str = "typ") -> tuple[float, float, float]:
    """c2p rises at t_r and falls at t_f; the run stops at t_stop.  The same for
    every [Model] of the file, so the transistor run serves all of them."""
    longest = max(w.table.x[-1] for m in f.models for w in m.waveforms)
    half = max(HALF_MIN, longest + 3e-9,
               SETTLE_TAUS * on_resistance(f.model, col) * C_SETTLE)
    # a round number of ps keeps the decks' text (and so the cache) stable
    half = float(np.ceil(half * 1e12 - 1e-6)) / 1e12
    return T_RISE, T_RISE + half, T_RISE + 2 * half


def c2p_pattern(f: ibis.IbisFile, cond: measure.Conditions) -> str:
    t_r, t_f, _ = timing(f, column(f, cond))
    return decks.pulse_pwl(0.0, cond.vdd, t_r, t_f)


def transistor_driver(f: ibis.IbisFile, cond: measure.Conditions) -> dict:
    return decks.transistor(c2p_pattern(f, cond))


def model_driver(f: ibis.IbisFile, cond: measure.Conditions,
                 model: ibis.Model | None = None) -> dict:
    """The B-source playback of one [Model], with its Ku/Kd solved once."""
    m = model or f.model
    col = column(f, cond)
    t_r, t_f, _ = timing(f, col)
    ku, kd = playback.pattern(f, t_r, t_f, corner=col, model=m)
    return decks.playback(playback.subckt(f, corner=col, model=m), playback.SUBCKT,
                          c2p_pattern(f, cond), ku, kd)


def load_deck(f: ibis.IbisFile, cond: measure.Conditions, load: loads.Load,
              driver: dict, label: str) -> ngspice.Deck:
    t_r, t_f, t_stop = timing(f, column(f, cond))
    names = [f"{p.tag}_{m}" for p in load.probes
             for m in (*EDGE_MEASURES, "v0", "v1", "v2", "s1", "s2")]
    early = 0.05 * (t_f - t_r)
    return decks.deck(
        "load.cir.j2", f"{label} into {load.name}: {cond.tag}", driver=driver,
        load_name=load.name, load_text=load.deck_text, probes=load.probes,
        t_rise=decks.num(t_r), t_fall=decks.num(t_f), tstop=decks.num(t_stop),
        # the settled level is read a little before the end, which gear
        # integration may land a hair short of
        t_end=decks.num(t_stop - 0.1e-9),
        t_fall_early=decks.num(t_f - early),
        t_end_early=decks.num(t_stop - 0.1e-9 - early),
        tstep=decks.num(MAXSTEP), maxstep=decks.num(MAXSTEP),
        outputs=("load.txt",), measures=names, **cond.common)


def check_grid(cond: measure.Conditions, m: ibis.Model | None = None,
               col: str = "typ") -> tuple[float, float, float]:
    """Half a step off the grid the tables were chosen from: never sampled;
    within the pad voltages where every table of the model is defined (a
    merged file's tables span the part all three corners share)."""
    v0, v1 = measure.iv_range(cond)
    s = measure.IV_STEP
    lo, hi = v0 + s / 2, v1 - s / 2
    if m is not None:
        vdd = m.voltage[col]
        for kw, t in m.iv_tables().items():
            # [Pullup] and [POWER Clamp] run against VDD - Vout
            a, b = (vdd - t.x[-1], vdd - t.x[0]) if kw in ("Pullup", "POWER Clamp") \
                else (t.x[0], t.x[-1])
            lo = max(lo, lo + np.ceil((a - lo) / s - 1e-9) * s)
            hi = min(hi, hi - np.ceil((hi - b) / s - 1e-9) * s)
    return float(lo), float(hi), s


# The IBIS tables each DC state proves (driver-on states include the clamps).
IV_TABLES = {"high": "[Pullup]", "low": "[Pulldown]",
             "off": "[GND Clamp] [POWER Clamp]"}


def iv_states(f: ibis.IbisFile) -> tuple[str, ...]:
    return tuple(playback.STATES) if f.model.drives else ("off",)


def iv_decks(f: ibis.IbisFile, cond: measure.Conditions) -> list[ngspice.Deck]:
    """Transistor pad, then model, in each of the file's DC states."""
    col = column(f, cond)
    v0, v1, s = check_grid(cond, f.model, col)
    sts = iv_states(f)
    out = [measure.iv_deck(cond, st, v0, v1, s, label="I-V check, transistor")
           for st in sts]
    sub = playback.subckt(f, corner=col)
    for st in sts:
        ku, kd = playback.STATES[st]
        drv = decks.playback(sub, playback.SUBCKT, "0", decks.num(ku), decks.num(kd))
        out.append(decks.deck("iv.cir.j2", f"I-V check, model {st}: {cond.tag}",
                              driver=drv, vstart=decks.num(v0), vstop=decks.num(v1),
                              vstep=decks.num(s), outputs=("iv.txt",), **cond.common))
    return out


def check_settled(load: loads.Load, r: ngspice.Result) -> None:
    """Each edge's probe level must have stopped moving before the next edge,
    or its 20-80 % points would be taken on a swing it has not finished."""
    for p in load.probes:
        m = {k: r.measures[f"{p.tag}_{k}"] for k in ("v0", "v1", "v2", "s1", "s2")}
        swing = abs(m["v1"] - m["v0"])
        moved = max(abs(m["v1"] - m["s1"]), abs(m["v2"] - m["s2"]))
        if swing <= 0 or moved > SETTLED * swing:
            raise ngspice.SimulationError(
                f"deck '{r.name}': the probe {p.label} of {load.name} still moves "
                f"{moved:.3g} V of a {swing:.3g} V swing before the next edge: the "
                "load is slower than the check's pattern allows")


def edge_rows(load: loads.Load, tr: ngspice.Result, mo: ngspice.Result,
              prefix: str = "", variant: str = "", gated: bool = True,
              note: str = "") -> list[Row]:
    rows = []
    for p in load.probes:
        for m, label in EDGE_MEASURES.items():
            a, b = tr.measures[f"{p.tag}_{m}"], mo.measures[f"{p.tag}_{m}"]
            rows.append(Row(f"{prefix}{load.name} {p.label} {label}", a, b,
                            edge_limit(a), "s", note, variant, gated))
    return rows


def iv_rows(cond, res: list[ngspice.Result], plots: Path | None,
            sts: tuple[str, ...] = tuple(measure.STATES)) -> list[Row]:
    rows = []
    n = len(sts)
    for k, st in enumerate(sts):
        v = res[k].data["iv.txt"]["v-sweep"]
        it = res[k].data["iv.txt"]["ipad"]
        im = res[k + n].data["iv.txt"]["ipad"]
        lim = iv_limit(it)
        j = int(np.argmax(np.abs(im - it) / lim))
        what = f"I-V driver {st}" if len(sts) > 1 else "I-V input"
        rows.append(Row(f"{what} {IV_TABLES[st]}", it[j], im[j], lim[j], "A",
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
        vdd: float | None = None, with_iv: bool = True,
        corner: str | None = None) -> list[Row]:
    f = ibis.read(ibs)
    cond = conditions(f, vdd, corner)
    cond.validate()
    lds = [loads.read(p) for p in load_files]
    if f.model.drives and not lds:
        raise ibis.IbisError(f"{f.file_name}: a driver is checked on loads; give "
                             "--load")
    return run_loaded(f, cond, lds, plots, with_iv)


# --- which variant a load gets ------------------------------------------------------

def variant_models(f: ibis.IbisFile) -> dict[str, ibis.Model]:
    """Variant key -> [Model], as the file's [Notes] name them.  A file without
    variants (one [Model], or not written by tampad) has one: its default."""
    named = {k.split(".", 1)[1]: v for k, v in f.facts.items()
             if k.startswith("variant.")}
    if not named:
        return {"": f.model}
    return {k: f.model_named(v) for k, v in named.items()}


def knee_frequency(f: ibis.IbisFile, col: str = "typ") -> float:
    """From the default model's [Ramp]: the mean of its rising and falling times."""
    ramp = f.model.ramp
    return loads.knee_frequency((ramp["r"][col][1] + ramp["f"][col][1]) / 2)


@dataclass
class Choice:
    load: str
    variant: str
    figures: variants.LoadFigures | None

    def text(self) -> str:
        why = self.figures.text() if self.figures else "the file has one model"
        return f"{self.load}: variant {self.variant or 'default'} ({why})"


def choose(f: ibis.IbisFile, cond: measure.Conditions,
           lds: list[loads.Load]) -> list[Choice]:
    """The rule of tampad.variants, applied to each load's measured figures."""
    have = variant_models(f)
    if list(have) == [""]:
        return [Choice(ld.name, "", None) for ld in lds]
    fk = knee_frequency(f, column(f, cond))
    res = ngspice.run_many([loads.zload_deck(ld, cond, fk) for ld in lds])
    out = []
    for ld, r in zip(lds, res):
        fig = loads.figures(r, cond.iovdd, fk)
        key = variants.choose(fig, cond.iovdd)
        if key not in have:
            raise ibis.IbisError(f"{f.file_name}: the rule picks variant '{key}' for "
                                 f"{ld.name}, and the file has no such [Model]")
        out.append(Choice(ld.name, key, fig))
    return out


def run_loaded(f: ibis.IbisFile, cond: measure.Conditions, lds: list[loads.Load],
               plots: Path | None = None, with_iv: bool = True, prefix: str = "",
               force: str | None = None) -> list[Row]:
    """Every load into the transistor pad and into its chosen variant (gated),
    and into the default variant as information.  force= plays every load into
    one variant, whatever the rule says (to prove the rule matters)."""
    if not f.model.drives:
        if lds:
            raise ibis.IbisError(f"{f.file_name}: [Model] {f.model.name} is "
                                 f"{f.model.model_type}, with no driver to play "
                                 "into a load")
        return receiver_rows(f, cond, plots) if with_iv else []
    have = variant_models(f)
    choices = choose(f, cond, lds)
    if force is not None:
        if force not in have:
            raise ibis.IbisError(f"{f.file_name} has no variant '{force}'")
        choices = [Choice(c.load, force, c.figures) for c in choices]
    default = next(iter(have))
    drivers = {k: model_driver(f, cond, have[k])
               for k in dict.fromkeys([c.variant for c in choices] + [default])}
    tdrv = transistor_driver(f, cond)
    batch, plan = [], []
    for ld, ch in zip(lds, choices):
        plan.append((ld, ch, len(batch)))
        batch.append(load_deck(f, cond, ld, tdrv, "transistor"))
        batch.append(load_deck(f, cond, ld, drivers[ch.variant],
                               f"model {have[ch.variant].name}"))
        if ch.variant != default:
            batch.append(load_deck(f, cond, ld, drivers[default],
                                   f"model {have[default].name}"))
    n_load = len(batch)
    if with_iv:
        batch += iv_decks(f, cond)
        if f.model.receives:
            batch.append(threshold_deck(cond))
    res = ngspice.run_many(batch)
    rows = []
    for ld, ch, k in plan:
        tr, mo = res[k], res[k + 1]
        check_settled(ld, tr)
        check_settled(ld, mo)
        rows += edge_rows(ld, tr, mo, prefix, ch.variant, note=ch.text())
        if ch.variant != default:
            rows += edge_rows(ld, tr, res[k + 2], prefix, default, gated=False,
                              note="default variant, for information")
        if plots:
            _wave_histogram(plots, ld, tr, mo, cond)
    if with_iv:
        rows += iv_rows(cond, res[n_load:], plots)
        if f.model.receives:
            rows += threshold_rows(f, res[-1], column(f, cond))
    return rows


def receiver_rows(f: ibis.IbisFile, cond: measure.Conditions,
                  plots: Path | None = None) -> list[Row]:
    """A receiver alone: its DC input current off the grid, and its thresholds."""
    res = ngspice.run_many(iv_decks(f, cond) + [threshold_deck(cond)])
    return iv_rows(cond, res[:-1], plots, ("off",)) + \
        threshold_rows(f, res[-1], column(f, cond))


# --- receiver thresholds, by an independent run -----------------------------------

# The file's Vinl/Vinh come from ngspice's own derivative and crossing on a 2 mV
# sweep; the check sweeps 4 times finer and finds the unity-gain points in numpy.
# At 3.3 V typ they lie 10 mV apart, so this also catches Vinl and Vinh swapped.
VIN_STEP = 0.5e-3


def threshold_deck(cond: measure.Conditions) -> ngspice.Deck:
    return decks.deck("vin_check.cir.j2", f"receiver transfer: {cond.tag}",
                      driver=decks.transistor("0", False), vstep=decks.num(VIN_STEP),
                      outputs=("vin.txt",), **cond.common)


def unity_gain_points(v: np.ndarray, out: np.ndarray) -> tuple[float, float]:
    """The first and last input voltages where the gain d(out)/d(in) is 1."""
    g = np.gradient(out, v) - 1.0
    up = np.flatnonzero((g[:-1] < 0) & (g[1:] >= 0))
    down = np.flatnonzero((g[:-1] >= 0) & (g[1:] < 0))
    if not len(up) or not len(down):
        raise ngspice.SimulationError("the receiver's transfer never reaches a gain "
                                      "of 1: no switching threshold")

    def at(j):
        return float(v[j] + (v[j + 1] - v[j]) * g[j] / (g[j] - g[j + 1]))
    return at(up[0]), at(down[-1])


def threshold_rows(f: ibis.IbisFile, r: ngspice.Result, col: str = "typ") -> list[Row]:
    d = r.data["vin.txt"]
    vinl, vinh = unity_gain_points(d["v-sweep"], d["v(p2c)"])
    m = f.model
    return [Row("receiver Vinl", vinl, m.vinl_at(col), VIN_ABS, "V",
                "unity gain, rising"),
            Row("receiver Vinh", vinh, m.vinh_at(col), VIN_ABS, "V",
                "unity gain, falling")]


def own_fixture_rows(f: ibis.IbisFile, cond: measure.Conditions) -> list[Row]:
    """Each variant into the fixtures its waveforms came from: the model must
    reproduce them (delay and slew of the edge the fixture belongs to)."""
    tdrv = transistor_driver(f, cond)
    col = column(f, cond)
    batch, plan = [], []
    for key, m in variant_models(f).items():
        drv = model_driver(f, cond, m)
        fixes: dict = {}
        for w in m.waveforms:
            fixes.setdefault((w.r_fixture, w.v_fix(col), w.c_fixture), set()).add(w.edge)
        for (r, v, c), edges in fixes.items():
            ld = loads.fixture(r, v, c)
            plan.append((key, ld, edges, len(batch)))
            batch += [load_deck(f, cond, ld, tdrv, "transistor"),
                      load_deck(f, cond, ld, drv, f"model {m.name}")]
    res = ngspice.run_many(batch)
    rows = []
    for key, ld, edges, k in plan:
        for r in edge_rows(ld, res[k], res[k + 1], variant=key):
            if ("rise" in r.what and "rising" in edges) or \
                    ("fall" in r.what and "falling" in edges):
                r.limit = fixture_limit(r.transistor)
                rows.append(r)
    return rows


def table(rows: list[Row]) -> str:
    """One line per row; a load's chosen variant and its figures head its rows."""
    out = [f"{'measure':<40} {'variant':<8} {'transistor':>12} {'model':>12} "
           f"{'error':>9} {'limit':>10}  ok"]
    said = set()
    for r in rows:
        if r.gated and r.variant and r.note and r.note not in said:
            said.add(r.note)
            out.append(f"# {r.note}")
        scale, u = {"s": (1e12, "ps"), "A": (1e3, "mA"), "V": (1e3, "mV")}[r.unit]
        verdict = ("yes" if r.within else "NO") if r.gated else "(info)"
        note = f"  ({r.note})" if r.note and not r.variant else ""
        out.append(f"{r.what:<40} {r.variant or '-':<8} "
                   f"{r.transistor * scale:>10.4g}{u} {r.model * scale:>10.4g}{u} "
                   f"{100 * r.rel:>8.2f}% {r.limit * scale:>8.4g}{u}  {verdict}{note}")
    return "\n".join(out)
