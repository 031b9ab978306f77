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

from ..characterise import decks, measure, ngspice, steps, windows
from ..models import ibis, playback, tables, variants
from ..spec import (BENCH_ABS, BENCH_REL, DELAY_ABS, DELAY_REL, FIXTURE_REL,
                    HALF_AFTER_WAVE, LOAD_MARGIN, LOAD_TEMP, PROBE_STEP, RING_REACH,
                    SETTLE_TAUS, SETTLED, VIN_ABS, WINDOW_EXTENSIONS)
from . import loads

T_RISE = 1e-9
EDGE_MEASURES = {"tdr": "delay rise", "tdf": "delay fall",
                 "tsr": "slew rise 20-80", "tsf": "slew fall 20-80"}
# The waveform table an edge of the pad comes from: c2p rising makes the pad
# rise (both pads and models are non-inverting; a model's Polarity is played).
EDGE_KEYWORDS = {"rise": "[Rising Waveform]", "fall": "[Falling Waveform]"}
# A probe's sense: which way it swings when c2p rises (+1 up, -1 down).
SENSE_KEYWORD = "[Model] Polarity"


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
    # the IBIS keyword (or [Model] subparameter) whose table the row tests,
    # so a failure points at a table
    keyword: str = ""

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
    def ratio(self) -> float:
        """|error| in units of the limit (a sense, whose limit is 0: inf if wrong)."""
        if self.limit:
            return abs(self.error) / self.limit
        return float("inf") if self.error else 0.0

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


# The c2p pattern: c2p rises at T_RISE and falls a half period later; the run
# stops a half period after that.  Each load's chosen model is played once in a
# first half period (pattern_estimate); the check's own half period is
# LOAD_MARGIN times the time that playback took to reach its DC levels
# (SETTLED), at least the estimate's time constants and the played models'
# edges; then doubled until every probe has reached its DC level before each
# edge (tampad.characterise.windows).


def on_resistance(m: ibis.Model, col: str = "typ") -> float:
    """The weaker of pullup and pulldown, as a resistance, R_ON_DV from its rail."""
    dv = measure.R_ON_DV
    return max(dv / abs(np.interp(dv, t.x, t.cols[col]))
               for t in (m.pullup, m.pulldown))


def settle_time(f: ibis.IbisFile, col: str, c_load: float) -> float:
    """SETTLE_TAUS time constants of the pad's weaker on-resistance into
    C_comp and the load."""
    m = f.model
    return SETTLE_TAUS * on_resistance(m, col) * (m.c_comp[col] + c_load)


def pattern_estimate(f: ibis.IbisFile, col: str, c_load: float,
                     edge_end: float) -> float:
    """The first half period for a load holding c_load: settle_time, at least
    the played models' longest Ku/Kd edge (edge_end; each ends where it has
    settled, playback.compact) and HALF_AFTER_WAVE."""
    return max(edge_end + HALF_AFTER_WAVE, settle_time(f, col, c_load))


def times(half: float) -> tuple[float, float, float]:
    """c2p rises at t_r and falls at t_f; the run stops at t_stop."""
    return T_RISE, T_RISE + half, T_RISE + 2 * half


def c2p_pattern(cond: measure.Conditions, half: float) -> str:
    t_r, t_f, _ = times(half)
    return decks.pulse_pwl(0.0, cond.vdd, t_r, t_f)


def transistor_driver(cond: measure.Conditions, half: float) -> dict:
    return decks.transistor(c2p_pattern(cond, half))


def model_driver(f: ibis.IbisFile, cond: measure.Conditions, half: float,
                 model: ibis.Model | None = None, solved: tuple | None = None) -> dict:
    """The B-source playback of one [Model] (solved: its playback.edges())."""
    m = model or f.model
    col = column(f, cond)
    t_r, t_f, _ = times(half)
    ku, kd = playback.pattern(f, t_r, t_f, corner=col, model=m, solved=solved)
    return decks.playback(playback.subckt(f, corner=col, model=m), playback.SUBCKT,
                          c2p_pattern(cond, half), ku, kd,
                          playback.held(f, col, m, solved))


PROBE_LEVELS = ("v0", "v1", "v2", "b1", "s1", "s2", "dh", "dl")
# The settled level is read this long before the end, which gear integration
# may land a hair short of.
END_EARLY = 0.1e-9


def load_deck(cond: measure.Conditions, load: loads.Load, driver: dict, label: str,
              half: float, step: float, edges: bool = True) -> ngspice.Deck:
    """The c2p pattern into a load, its largest time step step (steps.step_of);
    edges=False: the levels and the waveforms alone, no edge measures (a
    step probe, whose first window may end before an edge does)."""
    t_r, t_f, t_stop = times(half)
    names = [f"{p.tag}_{m}" for p in load.probes for m in PROBE_LEVELS]
    # an edge the window ends before is unsettled, not a failed run
    edge_names = [f"{p.tag}_{m}" for p in load.probes for m in EDGE_MEASURES] \
        if edges else []
    early = 0.05 * (t_f - t_r)
    return decks.deck(
        "load.cir.j2", f"{label} into {load.name}: {cond.tag}", driver=driver,
        load_name=load.name, load_text=load.deck_text, load_temp=decks.num(load.temp),
        probes=load.probes, edges=edges,
        t_rise=decks.num(t_r), t_fall=decks.num(t_f), tstop=decks.num(t_stop),
        t_before_rise=decks.num(t_r - decks.C2P_RAMP),
        t_before_fall=decks.num(t_f - decks.C2P_RAMP),
        t_end=decks.num(t_stop - END_EARLY),
        t_fall_early=decks.num(t_f - early),
        t_end_early=decks.num(t_stop - END_EARLY - early),
        tstep=decks.num(step), maxstep=decks.num(step),
        outputs=("load.txt",), measures=names, optional=edge_names, **cond.common)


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


# Each I-V row tests one table by what the table holds (tampad.models.tables):
# [Pullup] and [Pulldown] the driver-on current minus the driver-off current,
# the clamps the driver-off current, the ground clamp's below VDD/2 and the
# power clamp's above it (each conducts only beyond its own rail).  So a row
# fails on the table that is wrong, not on every state that includes it.
IV_TABLES = {"high": "[Pullup]", "low": "[Pulldown]"}
CLAMP_HALVES = (("below", "[GND Clamp]"), ("above", "[POWER Clamp]"))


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


def unsettled(load: loads.Load, r: ngspice.Result) -> str | None:
    """Why a run's probes have not settled before each edge (None: they have):
    each probe must lie within SETTLED of its swing from its DC level in that
    state (high before the falling edge, low at the end), and move no more than
    that over the last 5 % of each half.  A staircase on a line is flat
    between its steps: only its DC level tells that it has steps to go."""
    for p in load.probes:
        m = {k: r.measures[f"{p.tag}_{k}"] for k in PROBE_LEVELS}
        swing = abs(m["dh"] - m["v0"])
        # before the falling edge: just before c2p starts it (b1)
        off = max(abs(m["b1"] - m["dh"]), abs(m["v2"] - m["dl"]))
        moved = max(abs(m["b1"] - m["s1"]), abs(m["v2"] - m["s2"]))
        if swing <= 0 or max(off, moved) > SETTLED * swing:
            return (f"deck '{r.name}': the probe {p.label} of {load.name} lies "
                    f"{off:.3g} V from its DC level and moves {moved:.3g} V, of a "
                    f"{swing:.3g} V swing, before the next edge: the load is slower "
                    "than the check's pattern allows")
    return None


def missing_edges(load: loads.Load, res: list[ngspice.Result]) -> str | None:
    """A settled run must have measured every edge: which did not (None: all)."""
    for r in res:
        lost = [f"{p.tag}_{m}" for p in load.probes for m in EDGE_MEASURES
                if f"{p.tag}_{m}" not in r.measures]
        if lost:
            return (f"deck '{r.name}': measure(s) {', '.join(lost)} not reported by "
                    "ngspice, though every probe settled")
    return None


def edge_rows(load: loads.Load, tr: ngspice.Result, mo: ngspice.Result,
              prefix: str = "", variant: str = "", gated: bool = True,
              note: str = "") -> list[Row]:
    rows = []
    for p in load.probes:
        # the sense first: an edge of the wrong sense makes every other row of
        # the probe compare a falling edge with a rising one
        a, b = (sense(r, p.tag) for r in (tr, mo))
        rows.append(Row(f"{prefix}{load.name} {p.label} sense", a, b, 0.0, "sense",
                        note, variant, gated, SENSE_KEYWORD))
        for m, label in EDGE_MEASURES.items():
            a, b = tr.measures[f"{p.tag}_{m}"], mo.measures[f"{p.tag}_{m}"]
            rows.append(Row(f"{prefix}{load.name} {p.label} {label}", a, b,
                            edge_limit(a), "s", note, variant, gated,
                            EDGE_KEYWORDS[label.split()[1]]))
    return rows


def sense(r: ngspice.Result, tag: str) -> float:
    """+1 if the probe rises when c2p rises (and falls back when it falls),
    -1 if it falls, 0 if the two swings disagree."""
    up = r.measures[f"{tag}_v1"] - r.measures[f"{tag}_v0"]
    down = r.measures[f"{tag}_v1"] - r.measures[f"{tag}_v2"]
    return float((np.sign(up) + np.sign(down)) / 2)


def iv_rows(cond: measure.Conditions, res: list[ngspice.Result], plots: Path | None,
            sts: tuple[str, ...] = tuple(measure.STATES)) -> list[Row]:
    """res: the transistor pad in each state of sts, then the model in each."""
    n = len(sts)
    v = res[0].data["iv.txt"]["v-sweep"]
    cur = {st: (res[k].data["iv.txt"]["ipad"], res[k + n].data["iv.txt"]["ipad"])
           for k, st in enumerate(sts)}
    parts = []
    off_t, off_m = cur["off"]
    for st in sts:
        if st in IV_TABLES:
            it, im = cur[st]
            parts.append((f"I-V driver {st} minus off", IV_TABLES[st],
                          it - off_t, im - off_m, np.ones(len(v), bool)))
    half = cond.iovdd / 2
    what = "I-V driver off" if n > 1 else "I-V input"
    for side, kw in CLAMP_HALVES:
        parts.append((f"{what}, pad {side} VDD/2", kw, off_t, off_m,
                      (v < half) == (side == "below")))
    rows = []
    for label, kw, it, im, sel in parts:
        if not sel.any():
            continue
        lim = iv_limit(it)
        j = np.flatnonzero(sel)[int(np.argmax((np.abs(im - it) / lim)[sel]))]
        rows.append(Row(label, it[j], im[j], lim[j], "A",
                        f"worst of {int(sel.sum())} points, at {v[j]:+.4f} V",
                        keyword=kw))
        if plots:
            _histogram(plots / f"iv_{kw.strip('[]').replace(' ', '_').lower()}.png",
                       ((im - it) / lim)[sel],
                       f"I-V {kw}: error / limit, {cond.tag}", "error / limit")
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


def prepare(ibs: str | Path, load_files: list[str | Path], vdd: float | None = None,
            corner: str | None = None, load_temp: float = LOAD_TEMP
            ) -> tuple[ibis.IbisFile, measure.Conditions, list[loads.Load]]:
    """The file, the conditions it states (or corner= picks) and the loads on
    a board at load_temp C, every input checked before anything runs."""
    f = ibis.read(ibs)
    cond = conditions(f, vdd, corner)
    cond.validate()
    lds = [loads.read(p, load_temp) for p in load_files]
    if f.model.drives and not lds:
        raise ibis.IbisError(f"{f.file_name}: a driver is checked on loads; give "
                             "--load")
    return f, cond, lds


def run(ibs: str | Path, load_files: list[str | Path], plots: Path | None = None,
        vdd: float | None = None, with_iv: bool = True,
        corner: str | None = None, load_temp: float = LOAD_TEMP) -> list[Row]:
    f, cond, lds = prepare(ibs, load_files, vdd, corner, load_temp)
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
    c_load: float = 0.0       # F, the load's capacitance (pattern_estimate)
    error: str | None = None  # the load's figures could not be measured

    def text(self) -> str:
        why = self.figures.text() if self.figures else "the file has one model"
        return f"{self.load}: variant {self.variant or 'default'} ({why})"


def choose(f: ibis.IbisFile, cond: measure.Conditions,
           lds: list[loads.Load]) -> list[Choice]:
    """The rule of tampad.variants, applied to each load's measured figures
    (and each load's capacitance, from the same run)."""
    res = ngspice.run_many(zload_decks(f, cond, lds), keep_going=True)
    return choices(f, cond, lds, res)


def zload_decks(f: ibis.IbisFile, cond: measure.Conditions,
                lds: list[loads.Load]) -> list[ngspice.Deck]:
    return [loads.zload_deck(ld, cond, _knee(f, cond)) for ld in lds]


def _knee(f: ibis.IbisFile, cond: measure.Conditions) -> float:
    return knee_frequency(f, column(f, cond)) if f.model.drives and f.model.ramp \
        else 1e9


def choices(f: ibis.IbisFile, cond: measure.Conditions, lds: list[loads.Load],
            res: list) -> list[Choice]:
    """choose(), from the loads' zload runs (an error in a run's place
    refuses that load alone)."""
    have = variant_models(f)
    fk = _knee(f, cond)
    out = []
    for ld, r in zip(lds, res):
        if isinstance(r, ngspice.SimulationError):
            out.append(Choice(ld.name, "", None, error=str(r)))
            continue
        c = loads.capacitance(r)
        if list(have) == [""]:
            out.append(Choice(ld.name, "", None, c))
            continue
        fig = loads.figures(r, cond.iovdd, fk)
        key = variants.choose(fig, cond.iovdd)
        if key not in have:
            raise ibis.IbisError(f"{f.file_name}: the rule picks variant '{key}' for "
                                 f"{ld.name}, and the file has no such [Model]")
        out.append(Choice(ld.name, key, fig, c))
    return out


@dataclass
class Played:
    """What one check played: its rows, one line for each load it could not
    play (naming the deck), and each load's c2p half period."""
    rows: list[Row]
    refused: list[str]
    # (load, half period s, extensions, largest time step s)
    patterns: list[tuple[str, float, int, float]]


class Drivers:
    """Each [Model]'s playback per half period, its Ku/Kd solved once."""

    def __init__(self, f: ibis.IbisFile, cond: measure.Conditions):
        self.f, self.cond, self.solved, self.got = f, cond, {}, {}

    def __call__(self, m: ibis.Model, half: float) -> dict:
        if (m.name, half) not in self.got:
            self.got[(m.name, half)] = model_driver(self.f, self.cond, half, m,
                                                    self.solved_edges(m))
        return self.got[(m.name, half)]

    def solved_edges(self, m: ibis.Model) -> tuple:
        if m.name not in self.solved:
            self.solved[m.name] = playback.edges(self.f, column(self.f, self.cond), m)
        return self.solved[m.name]

    def edge_end(self, m: ibis.Model) -> float:
        """How long the model's longer Ku/Kd edge lasts."""
        return max(float(e[0][-1]) for e in self.solved_edges(m))


def load_job(f: ibis.IbisFile, cond: measure.Conditions, ld: loads.Load,
             models: list[ibis.Model], drivers: Drivers, probe: "LoadProbe"
             ) -> windows.Job:
    """The transistor pad and each of models on one load, one c2p pattern
    for all at the probe's largest time step, from the probe's half period,
    doubled until every run has settled."""
    def decks_for(half):
        return [load_deck(cond, ld, transistor_driver(cond, half), "transistor", half,
                          probe.step)] \
            + [load_deck(cond, ld, drivers(m, half), f"model {m.name}", half,
                         probe.step) for m in models]

    def why(res, half):
        return next((w for r in res if (w := unsettled(ld, r))), None)
    return windows.Job("c2p pattern", probe.estimate, decks_for, why)


@dataclass
class Probe:
    """A load to be played and what sets its time step and half period: the
    first of models (the variant the rule chose), played into it once at
    PROBE_STEP in the first half period; all of models are then played."""
    f: ibis.IbisFile
    cond: measure.Conditions
    ld: loads.Load
    c_load: float
    models: list[ibis.Model]
    drivers: Drivers

    def edge_end(self) -> float:
        """The longest Ku/Kd edge of the models to be played."""
        return max(self.drivers.edge_end(m) for m in self.models)

    def half(self) -> float:
        return windows.window(pattern_estimate(self.f, column(self.f, self.cond),
                                               self.c_load, self.edge_end()), 0)

    def deck(self, half: float | None = None) -> ngspice.Deck:
        """The probe run, in its first half period or (a ring's, issue 40)
        in half."""
        m, half = self.models[0], half or self.half()
        return load_deck(self.cond, self.ld, self.drivers(m, half),
                         f"model {m.name}, step probe", half, PROBE_STEP, edges=False)


@dataclass
class LoadProbe:
    """What a load's probe run tells the check: its largest time step and its
    first half period."""
    step: float
    estimate: float


def _halves(ld: loads.Load, r: ngspice.Result, half: float):
    """Each probe's two halves of a probe run as the gate reads them: from
    each c2p edge up to where the gate reads its level (c2p's next edge, the
    end), with its times, voltages, DC level and the gate (SETTLED of the
    probe's swing)."""
    d = r.data["load.txt"]
    t = d["time"]
    t_r, t_f, t_stop = times(half)
    for p in ld.probes:
        v = d[f"v({p.node})".lower()]
        dh, dl = r.measures[f"{p.tag}_dh"], r.measures[f"{p.tag}_dl"]
        tol = SETTLED * abs(dh - dl)
        for start, end, level in ((t_r, t_f - decks.C2P_RAMP, dh),
                                  (t_f, t_stop - END_EARLY, dl)):
            w = (t >= start) & (t <= end)
            yield start, t[w], v[w], level, tol


def probe_settled(ld: loads.Load, r: ngspice.Result, half: float) -> float | None:
    """How long after each c2p edge the probe run's probes took to come
    within SETTLED of their swing from their DC levels (the gate's own
    measure), the longer; None where one never did before the next edge."""
    took = 0.0
    for start, t, v, level, tol in _halves(ld, r, half):
        off = np.flatnonzero(np.abs(v - level) > tol)
        if not len(off):
            continue
        if off[-1] == len(t) - 1:
            return None
        took = max(took, t[off[-1] + 1] - start)
    return took


def ring_settles(ld: loads.Load, r: ngspice.Result, half: float) -> float | None:
    """For a probe run that has not settled (issue 40): how long after its
    edge each half that ends off its level takes to fall to the gate along
    its ring's envelope (tampad.characterise.windows.envelope), the longest;
    None where one of them does not ring (an RC tail, a staircase: the
    doublings alone judge it, as before)."""
    need = 0.0
    for start, t, v, level, tol in _halves(ld, r, half):
        if abs(v[-1] - level) <= tol:
            continue
        env = windows.envelope(t - start, v - level)
        if env is None:
            return None
        need = max(need, env.reaches(tol))
    return need


def ring_shows(ld: loads.Load, r: ngspice.Result, half: float) -> bool:
    """Whether any half of a probe run that ends off its level peaks at all
    (a ring, however small yet; an RC tail has no peak): only such a probe
    runs again while its ring is too young to fit."""
    return any(len(windows.ring_peaks(t - start, v - level)[0])
               for start, t, v, level, tol in _halves(ld, r, half)
               if abs(v[-1] - level) > tol)


def ring_half(need: float | None, half: float, first: float) -> float | None:
    """The next probe's half period from a ring that reaches the gate need
    after its edge: LOAD_MARGIN x need, at least twice half (the run in half
    did not settle); None where there is no ring to follow or it reaches
    past RING_REACH times the first probe's half period (refused as a load
    that never settles is, by the doublings' count)."""
    if need is None:
        return None
    nxt = max(LOAD_MARGIN * need, 2 * half)
    return nxt if nxt <= RING_REACH * first else None


def load_steps(probes: list[Probe]) -> list[LoadProbe | ngspice.SimulationError]:
    """Each load's largest time step and half period from its model's own
    playback (one batch a round).  The step: from the fastest feature of any
    probe of the load in the first probe run (tampad.characterise.steps; at
    the load decks' reltol the delay needs no term of its own).  The half
    period: LOAD_MARGIN times the time the playback took to settle, at least
    settle_time and the played models' edges, or twice the probe's where it
    did not settle.

    A ringing net (issue 40) outlasts that: a probe that has not settled runs
    again, at most WINDOW_EXTENSIONS times (the count that stops the
    doublings stops these rounds too), in the half period its ring's
    envelope asks for (ring_half), or twice its half period while its ring
    is too young to fit (on a strong pad the ring starts small, under the
    edge's own tail) or asks past RING_REACH; a probe with no peak at all
    (an RC tail: never_settles.cir) runs once, as before.  A load takes its half period
    from these rounds only where its probe was seen to ring and the rounds'
    answer lies beyond what the doublings reach from the first probe's
    (ring_estimate): every other load, an RC, a staircase, a line the
    doublings settle, runs as before issue 40.  A run that fails stands in
    its place."""
    out: list = [None] * len(probes)
    first = [pr.half() for pr in probes]
    halves = list(first)
    step: dict[int, float] = {}
    rang: set[int] = set()
    before: dict[int, float] = {}
    pending = list(range(len(probes)))
    for k in range(WINDOW_EXTENSIONS + 1):
        if not pending:
            break
        res = ngspice.run_many([probes[i].deck(halves[i]) for i in pending],
                               keep_going=True)
        still = []
        for i, r in zip(pending, res):
            pr, half = probes[i], halves[i]
            if isinstance(r, ngspice.SimulationError):
                out[i] = r
                continue
            if i not in step:
                d = r.data["load.txt"]
                step[i] = steps.step_of(min(
                    steps.feature_time(d["time"], d[f"v({p.node})".lower()])
                    for p in pr.ld.probes))
            floor = max(settle_time(pr.f, column(pr.f, pr.cond), pr.c_load),
                        pr.edge_end() + decks.C2P_RAMP)
            took = probe_settled(pr.ld, r, half)
            if k == 0:
                before[i] = half_after(took, half, floor)
            if took is None and k < WINDOW_EXTENSIONS and ring_shows(pr.ld, r, half):
                need = ring_settles(pr.ld, r, half)
                if need is not None:
                    rang.add(i)
                # a ring too young to fit, or one that asks past the reach (a
                # fit on a beat of two modes may): twice the half, a doubling
                halves[i] = windows.window(ring_half(need, half, first[i])
                                           or 2 * half, 0)
                still.append(i)
                continue
            out[i] = LoadProbe(step[i], ring_estimate(
                before[i], half_after(took, half, floor) if i in rang else None))
        pending = still
    return out


def ring_estimate(before: float, ringing: float | None) -> float:
    """The check's first half period: before (the first probe run's, by
    half_after), unless the probe rang and the ring's rounds ask for more
    than 2**WINDOW_EXTENSIONS times it (ringing), which the doublings could
    not reach."""
    if ringing is not None and ringing > 2 ** WINDOW_EXTENSIONS * before:
        return ringing
    return before


def half_after(took: float | None, half: float, floor: float) -> float:
    """The check's first half period from a probe run in half that settled
    after took (None: it never did): LOAD_MARGIN x took, at least floor (the
    time constants, the played models' edges); twice half where it never
    settled."""
    return 2 * half if took is None else max(LOAD_MARGIN * took, floor)


@dataclass
class Play:
    """One check to play: a file at one corner's conditions, on its loads."""
    f: ibis.IbisFile
    cond: measure.Conditions
    lds: list[loads.Load]
    plots: Path | None = None
    with_iv: bool = True
    prefix: str = ""
    force: str | None = None   # every load into this variant, whatever the rule


def play(f: ibis.IbisFile, cond: measure.Conditions, lds: list[loads.Load],
         plots: Path | None = None, with_iv: bool = True, prefix: str = "",
         force: str | None = None) -> Played:
    """Every load into the transistor pad and into its chosen variant (gated),
    and into the default variant as information.  A load that cannot be played
    (its figures fail, a run fails, or it has not settled after the last
    extension) is refused on a line of its own; the others are played.
    force= plays every load into one variant, whatever the rule says (to
    prove the rule matters)."""
    return play_many([Play(f, cond, lds, plots, with_iv, prefix, force)])[0]


def play_many(plays: list[Play]) -> list[Played]:
    """Several checks at once: their loads' figures, their DC runs and their
    load runs each go out as one batch (each round of the windows too), so
    the workers stay busy across files and corners."""
    for p in plays:
        p.cond.validate()
        if not p.f.model.drives and p.lds:
            raise ibis.IbisError(f"{p.f.file_name}: [Model] {p.f.model.name} is "
                                 f"{p.f.model.model_type}, with no driver to play "
                                 "into a load")
    # the loads' figures: the rule's choice and the first window
    zd = [zload_decks(p.f, p.cond, p.lds) for p in plays]
    zr = iter(ngspice.run_many([d for ds in zd for d in ds], keep_going=True))
    picks = [choices(p.f, p.cond, p.lds, [next(zr) for _ in ds])
             for p, ds in zip(plays, zd)]
    # the DC runs: I-V in every state, the thresholds of a receiver
    ivd = [(iv_decks(p.f, p.cond) + ([threshold_deck(p.cond)] if p.f.model.receives
                                     else [])) if p.with_iv else [] for p in plays]
    ivr = iter(ngspice.run_many([d for ds in ivd for d in ds]))
    ivs = [[next(ivr) for _ in ds] for ds in ivd]
    plan, probes = [], []
    for k, (p, cs) in enumerate(zip(plays, picks)):
        have = variant_models(p.f)
        if p.force is not None:
            if p.force not in have:
                raise ibis.IbisError(f"{p.f.file_name} has no variant '{p.force}'")
            for c in cs:
                c.variant = p.force
        default = next(iter(have))
        drivers = Drivers(p.f, p.cond)
        for ld, ch in zip(p.lds, cs):
            if ch.error:
                continue
            ms = [have[ch.variant]] + ([have[default]] if ch.variant != default else [])
            plan.append((k, ld, ch, default, ms))
            probes.append(Probe(p.f, p.cond, ld, ch.c_load, ms, drivers))
    out = [Played([], [c.error for c in cs if c.error], []) for cs in picks]
    # each load's time step from its model's own playback; a failed probe
    # refuses its load alone
    jobs, kept = [], []
    for (k, ld, ch, default, ms), pr, h in zip(plan, probes, load_steps(probes)):
        if isinstance(h, ngspice.SimulationError):
            out[k].refused.append(str(h))
            continue
        kept.append((k, ld, ch, default, h.step))
        jobs.append(load_job(pr.f, pr.cond, ld, ms, pr.drivers, h))
    plan = kept
    keep = any(p.plots for p in plays)
    for (k, ld, ch, default, h), o in zip(plan, windows.settle(jobs, keep_data=keep)):
        p, got = plays[k], out[k]
        if not o.settled or (why := missing_edges(ld, o.results)):
            got.refused.append(o.error or why)
            continue
        got.patterns.append((ld.name, o.window, o.extensions, h))
        tr, mo = o.results[0], o.results[1]
        got.rows += edge_rows(ld, tr, mo, p.prefix, ch.variant, note=ch.text())
        if ch.variant != default:
            got.rows += edge_rows(ld, tr, o.results[2], p.prefix, default, gated=False,
                                  note="default variant, for information")
        if p.plots:
            _wave_histogram(p.plots, ld, tr, mo, p.cond)
    for p, got, res in zip(plays, out, ivs):
        if p.with_iv:
            n = len(iv_states(p.f))
            got.rows += iv_rows(p.cond, res[:2 * n], p.plots, iv_states(p.f))
            if p.f.model.receives:
                got.rows += threshold_rows(p.f, res[-1], column(p.f, p.cond))
    return out


def run_loaded(f: ibis.IbisFile, cond: measure.Conditions, lds: list[loads.Load],
               plots: Path | None = None, with_iv: bool = True, prefix: str = "",
               force: str | None = None) -> list[Row]:
    """play(), where a refused load is an error (the first one raised)."""
    p = play(f, cond, lds, plots, with_iv, prefix, force)
    if p.refused:
        raise ngspice.SimulationError(p.refused[0])
    return p.rows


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
                "unity gain, rising", keyword="[Model] Vinl"),
            Row("receiver Vinh", vinh, m.vinh_at(col), VIN_ABS, "V",
                "unity gain, falling", keyword="[Model] Vinh")]


def own_fixture_rows(f: ibis.IbisFile, cond: measure.Conditions) -> list[Row]:
    """Each variant into the fixtures its waveforms came from: the model must
    reproduce them (delay and slew of the edge the fixture belongs to)."""
    col = column(f, cond)
    drivers = Drivers(f, cond)
    plan, probes = [], []
    for key, m in variant_models(f).items():
        fixes: dict = {}
        for w in m.waveforms:
            fixes.setdefault((w.r_fixture, w.v_fix(col), w.c_fixture), set()).add(w.edge)
        for (r, v, c), edges in fixes.items():
            ld = loads.fixture(r, v, c)
            plan.append((key, ld, edges))
            probes.append(Probe(f, cond, ld, c, [m], drivers))
    jobs = []
    for pr, h in zip(probes, load_steps(probes)):
        if isinstance(h, ngspice.SimulationError):
            raise h
        jobs.append(load_job(f, cond, pr.ld, pr.models, drivers, h))
    rows = []
    for (key, ld, edges), o in zip(plan, windows.settled(jobs)):
        if (why := missing_edges(ld, o.results)):
            raise ngspice.SimulationError(why)
        for r in edge_rows(ld, o.results[0], o.results[1], variant=key):
            if ("rise" in r.what and "rising" in edges) or \
                    ("fall" in r.what and "falling" in edges):
                r.limit = fixture_limit(r.transistor)
                rows.append(r)
    return rows


def table(rows: list[Row], patterns: list[tuple[str, float, int, float]] = ()) -> str:
    """One line per row; a load's chosen variant and its figures head its rows.
    patterns: each load's c2p half period, how often it was doubled, and
    its largest time step."""
    out = [f"# {ld}: c2p half period {half * 1e9:.4g} ns"
           + (f" (the estimate doubled {k} times)" if k else "")
           + f", step {h * 1e12:.3g} ps" for ld, half, k, h in patterns]
    out.append(f"{'measure':<40} {'table':<18} {'variant':<8} {'transistor':>12} "
               f"{'model':>12} {'error':>9} {'limit':>10}  ok")
    said = set()
    for r in rows:
        if r.gated and r.variant and r.note and r.note not in said:
            said.add(r.note)
            out.append(f"# {r.note}")
        scale, u = UNITS[r.unit]
        verdict = ("yes" if r.within else "NO") if r.gated else "(info)"
        note = f"  ({r.note})" if r.note and not r.variant else ""
        out.append(f"{r.what:<40} {r.keyword:<18} {r.variant or '-':<8} "
                   f"{r.transistor * scale:>10.4g}{u} {r.model * scale:>10.4g}{u} "
                   f"{100 * r.rel:>8.2f}% {r.limit * scale:>8.4g}{u}  {verdict}{note}")
    return "\n".join(out)


# a row's unit -> (scale, unit printed)
UNITS = {"s": (1e12, "ps"), "A": (1e3, "mA"), "V": (1e3, "mV"), "sense": (1.0, "  ")}
