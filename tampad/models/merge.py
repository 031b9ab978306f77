"""`tampad merge`: three single-corner files of one pad -> one typ/min/max file.

Each single-corner file holds its corner in the typ column (min and max NA)
and names the corner in its [Notes] facts.  The merge moves each corner's
values into that corner's column.  IBIS gives one x column per table, so the
three corners' tables are put on one common grid, taken from their own points
where linear interpolation (what every IBIS reader does) misses least; a merge
that cannot stay close to every corner's own table is refused.
"""
from __future__ import annotations

import copy
import dataclasses
import re
from pathlib import Path

import numpy as np

from .. import __version__
from ..kits import kit
from . import ibis, playback, quality
from .ibis import CORNERS, IbisError, IbisFile, Model, Table, Waveform
from ..spec import (CORNER_SECTIONS, FRACTION_TOL, IV_ABS, IV_REL, MERGE_AIM, MERGE_LIMIT,
                    MERGE_WAVE_AIM, MERGE_WAVE_LIMIT, R_FIXTURE)
from .tables import greedy_knots, iv_tolerance, rail_points


class MergeError(IbisError):
    """Three files that do not make one typ/min/max file."""


_FACT_LINE = re.compile(r"^tampad\.([\w.]+)\s*=\s*\S+$")
# facts of one corner, replaced in the merged file by their per-corner forms
_CORNER_FACTS = ("corner", "iovdd", "vdd", "temp", "drive")
# paragraphs of one corner's [Notes], replaced by one that tells all three
_DRIVE_PARA, _WINDOWS_PARA, _AT_THIS_CORNER = ("Drive at this corner", "Windows:",
                                               " At this corner ")


# --- which file is which corner ----------------------------------------------------

def by_corner(files: list[IbisFile]) -> dict[str, IbisFile]:
    """corner -> file, from each file's tampad.corner fact: typ, min, max once each."""
    out: dict[str, IbisFile] = {}
    for f in files:
        c = f.facts.get("corner")
        if c not in CORNERS:
            raise MergeError(f"{f.file_name} names no corner typ, min or max in its "
                             f"[Notes] (tampad.corner = {c})")
        if c in out:
            raise MergeError(f"{out[c].file_name} and {f.file_name} are both the {c} "
                             "corner; the merge takes typ, min and max once each")
        out[c] = f
    missing = [c for c in CORNERS if c not in out]
    if missing:
        raise MergeError(f"no file for the {' and '.join(missing)} corner among "
                         f"{', '.join(f.file_name for f in files)}")
    return out


def _vdd(f: IbisFile) -> float:
    """A single-corner file's pad supply: its [Voltage Range] typ."""
    return f.models[0].voltage["typ"]


def _same(a: float, b: float, rel: float = 1e-6) -> bool:
    return abs(a - b) <= rel * max(abs(a), abs(b))


def _same_fact(a: str | None, b: str | None) -> bool:
    if a is None or b is None:
        return a is b
    try:
        return _same(float(a), float(b))
    except ValueError:
        return a == b


# --- what must agree ---------------------------------------------------------------

def _check_files(files: dict[str, IbisFile]) -> None:
    """Everything but the waveforms, which must agree only after fallbacks."""
    typ = files["typ"]
    for c, f in files.items():
        got = f.facts.get("corner")
        if got != c:
            raise MergeError(f"{f.file_name} is the {got} corner by its [Notes], "
                             f"but was given as {c}")
        if "vdd" not in f.facts:
            raise MergeError(f"{f.file_name} has no tampad.vdd fact in its [Notes]")
        if f.component != typ.component or f.facts.get("pad") != typ.facts.get("pad"):
            raise MergeError(f"{f.file_name} is a model of {f.component}, "
                             f"{typ.file_name} of {typ.component}: one pad only")
        if f.facts.get("netlist") != typ.facts.get("netlist"):
            raise MergeError(f"{f.file_name} comes from the netlist "
                             f"{f.facts.get('netlist', kit.IO_NETLIST)}, {typ.file_name} "
                             f"from {typ.facts.get('netlist', kit.IO_NETLIST)}")
        if not _same_fact(f.facts.get("span"), typ.facts.get("span")):
            raise MergeError(f"{f.file_name} sweeps the pad over span "
                             f"{f.facts.get('span')} V, {typ.file_name} over "
                             f"{typ.facts.get('span')} V: make all three corners at "
                             "one nominal supply")
        names = [m.name for m in f.models]
        if names != [m.name for m in typ.models]:
            raise MergeError(f"{f.file_name} and {typ.file_name} hold different "
                             "[Model]s or in another order")
        if (f.selector, f.selector_entries) != (typ.selector, typ.selector_entries):
            raise MergeError(f"{f.file_name} and {typ.file_name} have different "
                             "[Model Selector] entries")
        for m, t in zip(f.models, typ.models):
            _check_model(f, m, typ, t)


def _check_model(f: IbisFile, m: Model, typ: IbisFile, t: Model) -> None:
    where = f"[Model] {m.name} of {f.file_name} and of {typ.file_name}"
    for attr in ("model_type", "polarity", "enable"):
        if getattr(m, attr).lower() != getattr(t, attr).lower():
            raise MergeError(f"{where} differ in {attr}: {getattr(m, attr)} and "
                             f"{getattr(t, attr)}")
    if not _same(m.r_load, t.r_load):
        raise MergeError(f"{where} differ in R_load: {m.r_load} and {t.r_load}")


def _check_waveforms(files: dict[str, IbisFile]) -> None:
    typ = files["typ"]
    for f in files.values():
        for m, t in zip(f.models, typ.models):
            _check_model_waveforms(f, m, typ, t)


def _check_model_waveforms(f: IbisFile, m: Model, typ: IbisFile, t: Model) -> None:
    where = f"[Model] {m.name} of {f.file_name} and of {typ.file_name}"
    if len(m.waveforms) != len(t.waveforms):
        raise MergeError(f"{where} hold {len(m.waveforms)} and {len(t.waveforms)} "
                         "waveforms")
    for i, (w, v) in enumerate(zip(m.waveforms, t.waveforms), 1):
        fm, fv = w.v_fixture / m.voltage["typ"], v.v_fixture / t.voltage["typ"]
        if not (w.edge == v.edge and _same(w.r_fixture, v.r_fixture)
                and _same(w.c_fixture, v.c_fixture)
                and abs(fm - fv) <= FRACTION_TOL):
            raise MergeError(
                f"{where} differ in waveform {i}: {w.edge} into R_fixture "
                f"{w.r_fixture:g} Ohm, V_fixture {fm:g} VDD, C_fixture "
                f"{w.c_fixture:g} F against {v.edge} into {v.r_fixture:g} Ohm, "
                f"{fv:g} VDD, {v.c_fixture:g} F")


# --- fallbacks ---------------------------------------------------------------------

def _fallbacks(files: dict[str, IbisFile]) -> dict[tuple[str, str], set[str]]:
    """(variant, edge) -> the corners whose file falls back to the std pair."""
    out: dict = {}
    for c, f in files.items():
        for k, v in f.facts.items():
            if k.startswith("fallback.") and v == "std":
                variant, edge = k[len("fallback."):].rsplit(".", 1)
                out.setdefault((variant, edge), set()).add(c)
    return out


def _variant_name(f: IbisFile, variant: str) -> str:
    name = f.facts.get(f"variant.{variant}")
    if name is None or name not in {m.name for m in f.models}:
        raise MergeError(f"{f.file_name} names no model for the variant {variant} "
                         f"(tampad.variant.{variant})")
    return name


def _with_edge(m: Model, edge: str, ws: list[Waveform]) -> Model:
    """m with its waveforms of one edge replaced by ws, in the same place."""
    out, done = [], False
    for w in m.waveforms:
        if w.edge != edge:
            out.append(w)
        elif not done:
            out += ws
            done = True
    return dataclasses.replace(m, waveforms=out)


def _apply_fallbacks(files: dict[str, IbisFile], fallbacks: dict) -> dict:
    """A fallback in any corner holds in every corner: the std pair is the
    only one all corners can carry, and one model's columns must be one
    model.  Each corner takes the std pair from its own std model."""
    out = {}
    for c, f in files.items():
        models = {m.name: m for m in f.models}
        std = models[_variant_name(f, "std")] if fallbacks else None
        for variant, edge in fallbacks:
            name = _variant_name(f, variant)
            pair = [w for w in std.waveforms if w.edge == edge]
            models[name] = _with_edge(models[name], edge, pair)
        out[c] = copy.copy(f)  # the caller's files stay as they were
        out[c].models = list(models.values())
    return out


# --- common grids ------------------------------------------------------------------

def _written(x: np.ndarray) -> np.ndarray:
    # the grid as the file will hold it: two points that print alike would
    # make a table whose first column does not rise strictly
    return np.unique(np.array([float(ibis.fmt(float(v))) for v in x]))


def _common(xs: list[np.ndarray], ys: list[np.ndarray], tols, limit: int,
            aim: float, vccs: tuple[float, ...] = ()
            ) -> tuple[np.ndarray, np.ndarray, float]:
    """(grid, union, worst miss) for corner tables (xs[i], ys[i]).

    Both a corner's own table and its column on the grid are linear between
    points of the union, so their largest difference lies at a union point:
    checking the union is exact.
    """
    union = _written(np.concatenate(xs))
    own = [np.interp(union, x, y) for x, y in zip(xs, ys)]
    tol = [t(o) for t, o in zip(tols, own)]
    if len(union) <= limit:
        return union, union, 0.0
    # an I-V grid keeps 0 V and every corner's Vcc (tables.rail_points)
    keep = rail_points(union, *vccs) if vccs else ()
    k = greedy_knots(union, own, tol, limit, aim, keep)
    grid = union[k]
    miss = max(float(np.max(np.abs(np.interp(union, grid, o[k]) - o) / s))
               for o, s in zip(own, tol))
    return grid, union, miss


def _iv_table(kw: str, model: str, tabs: dict[str, Table],
              vccs: tuple[float, ...]) -> tuple[Table, dict]:
    lo = max(t.x[0] for t in tabs.values())
    hi = min(t.x[-1] for t in tabs.values())
    if lo >= hi:
        raise MergeError(f"[Model] {model}: the corners' [{kw}] tables share no "
                         "voltage range")
    xs, ys = [], []
    for t in tabs.values():
        # only voltages every corner covers, so no corner is extrapolated; a
        # table cut at lo and hi keeps its own values there (without them the
        # cut table would hold its first point's value flat back to lo)
        inside = (t.x > lo) & (t.x < hi)
        x = np.concatenate([[lo], t.x[inside], [hi]])
        xs.append(x)
        ys.append(np.interp(x, t.x, t.typ))
    grid, union, miss = _common(xs, ys, [iv_tolerance] * 3, ibis.MAX_IV_POINTS,
                                MERGE_AIM, vccs)
    if miss > MERGE_LIMIT:
        raise MergeError(f"[Model] {model}: [{kw}] on one common grid of "
                         f"{len(grid)} points misses a corner's own table by "
                         f"{miss:.2f} of the I-V tolerance (limit {MERGE_LIMIT})")
    cols = {c: np.interp(grid, t.x, t.typ) for c, t in tabs.items()}
    return (Table(grid, cols),
            {"table": kw, "model": model, "points": len(grid), "union": len(union),
             "miss": miss})


def _wave_table(model: str, i: int, ws: dict[str, Waveform]) -> tuple[Table, dict]:
    tabs = {c: w.table for c, w in ws.items()}
    swing = [max(float(np.ptp(t.typ)), 1e-9) for t in tabs.values()]
    tols = [lambda o, s=s: np.full_like(o, s) for s in swing]
    grid, union, miss = _common([t.x for t in tabs.values()],
                                [t.typ for t in tabs.values()], tols,
                                ibis.MAX_WAVE_POINTS, MERGE_WAVE_AIM)
    w = ws["typ"]
    if miss > MERGE_WAVE_LIMIT:
        raise MergeError(f"[Model] {model}: waveform {i} ({w.edge}, R_fixture "
                         f"{w.r_fixture:g} Ohm) on one common grid of {len(grid)} "
                         f"points misses a corner's own table by {miss:.2g} of its "
                         f"swing (limit {MERGE_WAVE_LIMIT:g})")
    # outside a corner's own time span np.interp holds its end value, as IBIS
    # readers do with a waveform table
    cols = {c: np.interp(grid, t.x, t.typ) for c, t in tabs.items()}
    return (Table(grid, cols),
            {"model": model, "waveform": i, "edge": w.edge, "r_fixture": w.r_fixture,
             "points": len(grid), "union": len(union), "miss": miss})


class _Grids:
    """Common tables, each computed once: every variant of a file has the
    same I-V tables, and variants share waveforms (the greedy is slow).  The
    cache outlives a merge pass that adds fallbacks; stats name only the
    tables of the last pass, the ones the file holds."""

    def __init__(self):
        self.done: dict = {}
        self.used: list = []

    def new_pass(self) -> None:
        self.used = []

    @property
    def stats(self) -> dict:
        out: dict = {"iv": [], "waves": []}
        for key in dict.fromkeys(self.used):
            out["iv" if key[0] == "iv" else "waves"].append(self.done[key][1])
        return out

    @staticmethod
    def _key(tabs: dict[str, Table]) -> tuple:
        return tuple((c, t.x.tobytes(), t.typ.tobytes()) for c, t in tabs.items())

    def iv(self, kw: str, model: str, tabs: dict[str, Table],
           vccs: tuple[float, ...]) -> Table:
        key = ("iv", kw, self._key(tabs), vccs)
        if key not in self.done:
            self.done[key] = _iv_table(kw, model, tabs, vccs)
        self.used.append(key)
        return self.done[key][0]

    def wave(self, model: str, i: int, ws: dict[str, Waveform]) -> Table:
        key = ("wave", self._key({c: w.table for c, w in ws.items()}))
        if key not in self.done:
            self.done[key] = _wave_table(model, i, ws)
        self.used.append(key)
        return self.done[key][0]


_IV_ATTRS = (("Pulldown", "pulldown"), ("Pullup", "pullup"),
             ("GND Clamp", "gnd_clamp"), ("POWER Clamp", "power_clamp"))


def _columns(ms: dict[str, Model], attr: str) -> dict:
    """Each corner's typ value of a triple, in that corner's own column."""
    return {c: getattr(ms[c], attr)["typ"] for c in CORNERS}


def _c_comp(ms: dict[str, Model]) -> dict:
    # IBIS: C_comp min and max are the smallest and largest values, whichever
    # corner gives them
    vals = [ms[c].c_comp["typ"] for c in CORNERS]
    return {"typ": vals[0], "min": min(vals), "max": max(vals)}


def _spec(ms: dict[str, Model]) -> dict:
    """[Model Spec]: Vinl, Vinh and Vmeas from each corner's plain
    subparameters, then every other row of the typ file's [Model Spec]
    (S_overshoot_high, ...) from each corner's own row, whose value a
    single-corner file holds in typ (a corner without it: NA)."""
    t = ms["typ"]
    names = (["Vinl", "Vinh"] if t.receives else []) + (["Vmeas"] if t.drives else [])
    out = {n: {c: getattr(ms[c], n.lower()) for c in CORNERS} for n in names
           if getattr(t, n.lower()) is not None}
    for n in t.spec:
        if n not in out and n not in ("Vinl", "Vinh", "Vmeas"):
            out[n] = {c: ms[c].spec.get(n, {}).get("typ") for c in CORNERS}
    return out


def _waveforms(ms: dict[str, Model], grids: _Grids) -> list[Waveform]:
    out = []
    for i, ws in enumerate(zip(*(ms[c].waveforms for c in CORNERS)), 1):
        by = dict(zip(CORNERS, ws))
        w = by["typ"]
        out.append(Waveform(w.edge, w.r_fixture, w.v_fixture,
                            grids.wave(ms["typ"].name, i, by),
                            c_fixture=w.c_fixture, v_fixture_min=by["min"].v_fixture,
                            v_fixture_max=by["max"].v_fixture))
    return out


def _merged_model(ms: dict[str, Model], grids: _Grids) -> Model:
    t = ms["typ"]
    m = Model(name=t.name, model_type=t.model_type, polarity=t.polarity,
              enable=t.enable, vinl=t.vinl, vinh=t.vinh, vmeas=t.vmeas,
              c_comp=_c_comp(ms), temperature=_columns(ms, "temperature"),
              voltage=_columns(ms, "voltage"), r_load=t.r_load, spec=_spec(ms))
    for kw, attr in _IV_ATTRS:
        if getattr(t, attr) is not None:
            setattr(m, attr, grids.iv(kw, t.name, {c: getattr(ms[c], attr)
                                                   for c in CORNERS},
                                      tuple(ms[c].voltage["typ"] for c in CORNERS)))
    if t.drives:
        m.ramp = {e: {c: ms[c].ramp[e]["typ"] for c in CORNERS} for e in ("r", "f")}
        m.waveforms = _waveforms(ms, grids)
    return m


# --- [Notes] -----------------------------------------------------------------------

def _corner_text(files: dict[str, IbisFile]) -> str:
    def one(c):
        f, sec = files[c], CORNER_SECTIONS[c]
        parts = ", ".join(sec[k] for k in ("mos", "res", "dio") if k in sec)
        return (f"{c} = kit sections {parts}, iovdd {_vdd(f):.4g} V, vdd "
                f"{float(f.facts['vdd']):.4g} V, {f.models[0].temperature['typ']:.4g} C")
    return ("Corners: three single-corner tampad files merged by tampad merge, "
            "each computed from the kit's transistor netlist (sg13g2_io.spi) and "
            "its ngspice device models with ngspice-45; no number is taken from a "
            f"datasheet or a shipped library. {one('typ')}; {one('min')}, the "
            "slow/weak corner with the hot temperature (slow for CMOS); "
            f"{one('max')}, the fast/strong corner.")


def _c_comp_text(files: dict[str, IbisFile]) -> str:
    vals = {c: files[c].models[0].c_comp["typ"] for c in CORNERS}
    lo, hi = min(vals, key=vals.get), max(vals, key=vals.get)
    return ("C_comp: typ is the typ corner's; as IBIS asks, the min column holds "
            f"the smallest of the three corners' values (the {lo} corner's) and "
            f"the max column the largest (the {hi} corner's).")


def _drive_text(files: dict[str, IbisFile]) -> str | None:
    if "drive.source" not in files["typ"].facts:
        return None
    each = "; ".join(f"{c}: {corner_drive(files[c])}" for c in CORNERS)
    return ("Drive at each corner, as the kit's doc/DriveStrengthSim defines it "
            f"(driver-on current at full drain-source voltage): {each}.")


# A single-corner file's drive sentence in its [Notes] (tampad.models.generate)
_DRIVE = re.compile(r"\(driver-on current at full drain-source voltage\): the pad "
                    r"(sources .*? rating)\.")


def corner_drive(f: IbisFile) -> str:
    """The drive as the single-corner file states it, word for word: its
    figures were rounded once, from the run.  Its tampad.drive facts hold four
    digits, and rounding those again can move a figure's last digit (7.66485
    mA, stored 7.665e-03, printed again as 7.67)."""
    m = _DRIVE.search(" ".join(f.notes.split()))
    if not m:
        raise MergeError(f"{f.file_name}: [Notes] hold tampad.drive facts but no "
                         "drive sentence ('the pad sources ... rating.')")
    return m.group(1)


def _windows_text(files: dict[str, IbisFile]) -> str | None:
    paras = {c: next((p for p in ibis.paragraphs(files[c].notes)
                      if p.startswith(_WINDOWS_PARA)), None) for c in CORNERS}
    if any(p is None or _AT_THIS_CORNER not in p for p in paras.values()):
        return None
    rule = paras["typ"].split(_AT_THIS_CORNER)[0]
    return rule + " " + " ".join(f"At {c}, " + paras[c].split(_AT_THIS_CORNER)[1]
                                  .rstrip(".") + "." for c in CORNERS)


def _whole(tables: list[dict]) -> bool:
    """Did every common grid keep all the corners' own points?"""
    return all(s["points"] == s["union"] for s in tables)


def _miss_text(stats: dict) -> str:
    text = ("Merge: each I-V table of the three corners stands on one common "
            "voltage grid chosen from their own points within the range all three "
            "cover; ")
    if _whole(stats["iv"]):
        text += "it holds all those points, so each column is its corner's own table."
    else:
        text += ("on it every corner's column misses its own table by at most "
                 f"{stats['iv_miss']:.3g} of the check tolerance, the larger of "
                 f"{IV_REL * 100:g} % and {IV_ABS * 1e6:g} uA.")
    if not stats["waves"]:
        return text
    text += " "
    if _whole(stats["waves"]):
        return text + ("Each waveform stands on the union of the corners' own "
                       "time points, so each column is its corner's own table.")
    return text + ("Each waveform stands on one common time grid, missing each "
                   f"corner's own table by at most {stats['wave_miss']:.3g} of its "
                   "swing.")


FALLBACK_TEXT = ("Fallbacks in the merge: each tampad fallback line below holds in "
                 "every corner. Where one corner's own pair of fixtures gave "
                 "switching coefficients out of bounds on an edge, in its own file "
                 "or in its merged column (whose C_comp may be another corner's), "
                 f"that variant carries the standard {R_FIXTURE:g} Ohm pair on that "
                 "edge in "
                 "all three corners, so its columns stay one model.")


def _rewrite_prose(text: str) -> str:
    """The typ file's sentences that name typ's own vdd or diode section."""
    text = re.sub(r"Core\s+supply\s+vdd\s+=\s+\S+\s+V\b",
                  "Core supply vdd as above for each corner", text)
    dio = [CORNER_SECTIONS[c].get("dio") for c in CORNERS]
    if all(dio):
        text = re.sub(rf"diode\s+section\s+{dio[0]}\b",
                      f"diode section of each corner ({', '.join(dio)})", text)
    return text


def _facts(files: dict[str, IbisFile], stats: dict, fallbacks: dict,
           kept: list[str]) -> list[str]:
    t = files["typ"]
    new = [f"tampad.corners = {','.join(CORNERS)}"]
    new += [f"tampad.vdd.{c} = {float(files[c].facts['vdd']):.6g}" for c in CORNERS]
    if "drive.source" in t.facts:
        new += [f"tampad.drive.{w}.{c} = {files[c].facts['drive.' + w]}"
                for w in ("source", "sink") for c in CORNERS]
    new += [f"tampad.merge.iv_miss = {stats['iv_miss']:.3g}",
            f"tampad.merge.wave_miss = {stats['wave_miss']:.3g}"]
    order = [k[len("variant."):] for k in t.facts if k.startswith("variant.")]
    fb = sorted(fallbacks, key=lambda ve: (order.index(ve[0]) if ve[0] in order
                                           else len(order), ve[1]))
    out = []
    for line in kept:
        out.append(line)
        if _FACT_LINE.match(line).group(1) == "pad":
            out += new
            new = []
    return out + new + [f"tampad.fallback.{v}.{e} = std" for v, e in fb]


def _notes(files: dict[str, IbisFile], stats: dict, fallbacks: dict) -> str:
    # the typ file's IQ statement is of that file; the merged one is stated anew
    paras = [p for p in quality.paragraphs(files["typ"].notes)
             if not p.startswith(quality.STATEMENT)]
    if paras and CORNER_SECTIONS["typ"]["mos"] in paras[0]:
        paras = paras[1:]  # the typ kit sections: the corner paragraph replaces it
    facts = [p for p in paras if _FACT_LINE.match(p)]
    prose = [_rewrite_prose(p) for p in paras if not _FACT_LINE.match(p)
             and not p.startswith((_DRIVE_PARA, _WINDOWS_PARA))]
    prose += [t for t in (_drive_text(files), _windows_text(files)) if t]
    kept = [p for p in facts if _FACT_LINE.match(p).group(1).split(".")[0]
            not in _CORNER_FACTS + ("fallback",)]
    prose = [_corner_text(files)] + prose + [_c_comp_text(files), _miss_text(stats)]
    if fallbacks:
        prose.append(FALLBACK_TEXT)
    return "\n".join(prose + _facts(files, stats, fallbacks, kept)) + "\n"


# --- the merge ---------------------------------------------------------------------

def merge(files: dict[str, IbisFile]) -> tuple[IbisFile, dict]:
    """corner -> single-corner file  =>  (the typ/min/max file, stats)."""
    if sorted(files) != sorted(CORNERS):
        raise MergeError(f"the merge takes the corners typ, min and max once each, "
                         f"not {', '.join(files) or 'none'}")
    _check_files(files)
    fallbacks = _fallbacks(files)
    singles = files
    grids = _Grids()
    while True:
        files = _apply_fallbacks(singles, fallbacks)
        _check_waveforms(files)
        grids.new_pass()
        models = [_merged_model(dict(zip(CORNERS, ms)), grids)
                  for ms in zip(*(files[c].models for c in CORNERS))]
        more = _unbounded(files["typ"], models) - set(fallbacks)
        if not more:
            break
        for ve in more:
            fallbacks[ve] = {"merge"}
    stats = grids.stats
    stats["iv_miss"] = max((s["miss"] for s in stats["iv"]), default=0.0)
    stats["wave_miss"] = max((s["miss"] for s in stats["waves"]), default=0.0)
    stats["fallbacks"] = sorted(f"{v}.{e}" for v, e in fallbacks)
    t = files["typ"]
    notes = _notes(files, stats, fallbacks)
    names = ", ".join(f"{files[c].file_name} ({c})" for c in CORNERS)
    out = IbisFile(
        file_name=f"{t.component.lower()}.ibs", component=t.component,
        manufacturer=t.manufacturer, models=models, pins=t.pins, package=t.package,
        notes=notes, facts=ibis.facts_from_notes(notes), file_rev=t.file_rev,
        source=f"tampad {__version__}: the typ/min/max merge (tampad merge) of the "
               f"single-corner files {names}.",
        selector=t.selector, selector_entries=t.selector_entries)
    _check_result(out)
    return out, stats


def _unbounded(typ: IbisFile, models: list[Model]) -> set[tuple[str, str]]:
    """(variant, edge) whose switching coefficients leave playback.K_BOUNDS in
    some merged column.  Each file was held to the bound on its own, but a
    column's C_comp may be another corner's (the IBIS min/max rule), and the
    Ku/Kd solve counts C_comp."""
    keys = {name: k[len("variant."):] for k, name in typ.facts.items()
            if k.startswith("variant.")}
    out = set()
    for m in models:
        if not m.drives or m.name not in keys:
            continue
        f = IbisFile(file_name=typ.file_name, component=typ.component,
                     manufacturer="", model=m)
        for edge, c in ((e, c) for e in ("rising", "falling") for c in CORNERS):
            try:
                ok = playback.k_within(playback.switching(f, edge, corner=c, model=m))
            except IbisError:
                ok = False
            if not ok:
                out.add((keys[m.name], edge))
    return out


def _check_result(f: IbisFile) -> None:
    text = ibis.write(f)
    probs = ibis.lint(text)
    if probs:
        raise MergeError(f"the merge of {f.component} breaks IBIS rules: "
                         + "; ".join(probs))


def merge_paths(paths: list[Path], out: Path | None = None) -> Path:
    """Read three single-corner files, merge, write <pad>.ibs atomically into
    out (default: the typ file's folder); returns its path."""
    read = {Path(p): ibis.read(p) for p in paths}
    files = by_corner(list(read.values()))
    merged, _ = merge(files)
    typ_path = next(p for p, f in read.items() if f is files["typ"])
    folder = Path(out) if out is not None else typ_path.parent
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / merged.file_name
    tmp = path.with_suffix(".ibs.tmp")
    tmp.write_text(quality.stated(ibis.write(merged)))
    tmp.replace(path)
    return path
