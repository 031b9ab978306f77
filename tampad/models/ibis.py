"""IBIS 7.0 files: write [Model]s from measured tables, read them back.

A file holds one pad: one [Model], or several that differ only in their
waveform tables (load-class variants), tied together by one [Model Selector]
whose first entry is the default.

The reader is small on purpose: it reads what tampad writes and the plain
subset of IBIS that other tools write for push-pull I/O models, and says
clearly, with the line number, what it cannot read.
"""
from __future__ import annotations

import datetime as _dt
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import __version__
# IBIS's table sizes, the line length the project keeps to and IBIS's name
# lengths (tampad.spec says where each comes from)
from ..spec import MAX_IV_POINTS, MAX_LINE, MAX_WAVE_POINTS, NAME_LIMITS

CORNERS = ("typ", "min", "max")

# [Pin] model_names that name no model (Section 3, reserved words).
RESERVED_MODELS = ("POWER", "GND", "NC")


class IbisError(ValueError):
    """A broken or unreadable IBIS file."""


@dataclass
class Table:
    x: np.ndarray
    cols: dict  # corner -> np.ndarray or None (NA)

    @property
    def typ(self) -> np.ndarray:
        return self.cols["typ"]


@dataclass
class Waveform:
    edge: str                # 'rising' / 'falling'
    r_fixture: float
    v_fixture: float
    table: Table             # x = time from the input edge
    # IBIS C_fixture: a capacitor from the pad side of R_fixture (with no
    # L_fixture, the pad itself) to the fixture's ground; 0 when absent.
    c_fixture: float = 0.0
    # IBIS V_fixture_min/V_fixture_max: the fixture voltage in the min and
    # max corners (a fixture at VDD moves with the corner's VDD); absent,
    # V_fixture serves every corner.
    v_fixture_min: float | None = None
    v_fixture_max: float | None = None

    def v_fix(self, corner: str) -> float:
        own = {"min": self.v_fixture_min, "max": self.v_fixture_max}.get(corner)
        return self.v_fixture if own is None else own


# Model_types tampad writes and reads, and what each one carries (Section 6).
DRIVER_TYPES = ("i/o", "output", "3-state")
RECEIVER_TYPES = ("i/o", "input")
ENABLE_TYPES = ("i/o", "3-state")
# [Model Spec] subparameters tampad writes or checks (IBIS Section 6, [Model
# Spec]), by their lower-case spelling: the reader keys each row by its IBIS
# spelling whatever case the file uses; a row named otherwise is kept as written.
SPEC_NAMES = {n.lower(): n for n in (
    "Vinl", "Vinh", "Vmeas", "S_overshoot_high", "S_overshoot_low",
    "D_overshoot_high", "D_overshoot_low", "D_overshoot_time")}


@dataclass
class Model:
    name: str
    model_type: str = "I/O"
    polarity: str = "Non-Inverting"
    enable: str = "Active-High"
    vinl: float | None = None      # receivers only
    vinh: float | None = None
    vmeas: float | None = None     # drivers only
    c_comp: dict = field(default_factory=dict)          # corner -> F
    temperature: dict = field(default_factory=dict)     # corner -> C
    voltage: dict = field(default_factory=dict)         # corner -> V
    pullup: Table | None = None       # x = VDD - Vout
    pulldown: Table | None = None     # x = Vout
    power_clamp: Table | None = None  # x = VDD - Vout
    gnd_clamp: Table | None = None    # x = Vout
    ramp: dict = field(default_factory=dict)  # 'r'/'f' -> corner -> (dv, dt)
    r_load: float = 50.0
    waveforms: list[Waveform] = field(default_factory=list)
    # [Model Spec]: subparameter ('Vinl', 'Vinh', 'Vmeas', 'S_overshoot_high',
    # ... every row the file gives) -> corner -> value or None.  IBIS lets
    # Vinl, Vinh and Vmeas override the plain subparameters per corner.
    spec: dict = field(default_factory=dict)

    @property
    def drives(self) -> bool:
        return self.model_type.lower() in DRIVER_TYPES

    @property
    def receives(self) -> bool:
        return self.model_type.lower() in RECEIVER_TYPES

    def _spec_at(self, name: str, corner: str, plain: float | None) -> float | None:
        # an NA corner in [Model Spec] falls back to the plain subparameter,
        # which is the typ value
        v = self.spec.get(name, {}).get(corner)
        return plain if v is None else v

    def vinl_at(self, corner: str) -> float | None:
        return self._spec_at("Vinl", corner, self.vinl)

    def vinh_at(self, corner: str) -> float | None:
        return self._spec_at("Vinh", corner, self.vinh)

    def vmeas_at(self, corner: str) -> float | None:
        return self._spec_at("Vmeas", corner, self.vmeas)

    def iv_tables(self) -> dict[str, Table]:
        """IBIS keyword -> table, the ones this model has, in file order."""
        out = {"Pulldown": self.pulldown, "Pullup": self.pullup,
               "GND Clamp": self.gnd_clamp, "POWER Clamp": self.power_clamp}
        return {k: t for k, t in out.items() if t is not None}


@dataclass(init=False)
class IbisFile:
    file_name: str
    component: str
    manufacturer: str
    models: list[Model]            # in file order
    pins: list                     # (pin, signal, model or selector)
    package: dict                  # R_pkg/L_pkg/C_pkg -> corner -> v
    notes: str
    source: str
    date: str
    ibis_ver: str
    file_rev: str
    # facts tampad puts in [Notes] so a file alone rebuilds its test bench
    facts: dict
    selector: str                  # the [Model Selector]'s name, "" for none
    selector_entries: list[tuple[str, str]]   # (model name, description)

    def __init__(self, file_name: str, component: str, manufacturer: str,
                 models: list[Model] | None = None, pins: list | None = None,
                 package: dict | None = None, notes: str = "", source: str = "",
                 date: str = "", ibis_ver: str = "7.0", file_rev: str = "1.0",
                 facts: dict | None = None, selector: str = "",
                 selector_entries: list | None = None, *,
                 model: Model | None = None):
        # model= is the one-model form callers used before selectors existed
        if model is not None and models:
            raise TypeError("IbisFile takes model= or models=, not both")
        self.file_name, self.component = file_name, component
        self.manufacturer = manufacturer
        self.models = [model] if model is not None else list(models or [])
        self.pins = list(pins or [])
        self.package = dict(package or {})
        self.notes, self.source, self.date = notes, source, date
        self.ibis_ver, self.file_rev = ibis_ver, file_rev
        self.facts = dict(facts or {})
        self.selector = selector
        self.selector_entries = [tuple(e) for e in selector_entries or []]

    @property
    def model(self) -> Model:
        """The default model: the selector's first entry, else the only one."""
        if self.selector_entries:
            return self.model_named(self.selector_entries[0][0])
        if len(self.models) != 1:
            raise IbisError(f"{self.file_name}: {len(self.models)} [Model]s and no "
                            "[Model Selector], so no default model")
        return self.models[0]

    def model_named(self, name: str) -> Model:
        for m in self.models:
            if m.name == name:
                return m
        have = ", ".join(m.name for m in self.models) or "none"
        raise IbisError(f"{self.file_name}: no [Model] named '{name}' "
                        f"(the file has {have})")


# --- numbers -------------------------------------------------------------------------

def fmt(x: float | None) -> str:
    if x is None or (isinstance(x, float) and np.isnan(x)):
        return "NA"
    # + 0.0 turns -0.0 into 0.0 and changes no other value: a zero has no
    # sign a reader of the file should see, yet the DC sweep's 0 V is -0.0
    # where ngspice's sweep value lies a hair below zero and is rounded
    # (tampad.characterise.measure), and the merge carries it on (issue 36)
    return f"{x + 0.0:.5E}"


# A number printed as zero with a minus before it ('-0', '-0.00',
# '-0.000e+00'): not after a letter, digit or point (an exponent, a range
# such as 10-0), nor followed by further digits ('-0.5' is no zero).
_SIGNED_ZERO = re.compile(r"(?<![\w.])-(?=0(?:\.0*)?(?:[eE][-+]?\d+)?(?!\.?\d))")


def unsigned_zeros(text: str) -> str:
    """text with the minus taken off every number that prints as zero.  The
    [Notes] prose is formatted in many places (tampad.models.generate,
    merge, the drive's text), any of which may print a value that rounds to
    zero from below, or a -0.0 given as a temperature; the writer is the one
    place all of it passes (issue 36)."""
    return _SIGNED_ZERO.sub("", text)


_SCALE = {"T": 1e12, "G": 1e9, "M": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15}
_NUMRE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([TGMkmunpf]?)"
                    r"[A-Za-z]*$")


def number(tok: str, where: str = "") -> float | None:
    if tok.upper() == "NA":
        return None
    m = _NUMRE.match(tok)
    if not m:
        raise IbisError(f"{where}: '{tok}' is not a number")
    return float(m.group(1)) * _SCALE.get(m.group(2), 1.0)


# --- writer --------------------------------------------------------------------------

def _text_block(keyword: str, text: str) -> list[str]:
    if "[" in text or "|" in text:
        # readers take any '[' for a keyword and '|' for a comment
        raise IbisError(f"{keyword} text may not hold '[' or '|'")
    out = [keyword]
    for para in text.strip("\n").split("\n"):
        words, line = para.split(), ""
        if not words:
            out.append("")
            continue
        for w in words:
            if line and len(line) + 1 + len(w) > MAX_LINE - 2:
                out.append(line)
                line = w
            else:
                line = f"{line} {w}" if line else w
        out.append(line)
    return out


def _row(*cells, widths=None) -> str:
    widths = widths or [14] * len(cells)
    # a cell as wide as its column still gets one blank before the next
    return "".join(f"{c:<{w}}" if len(str(c)) < w else f"{c} "
                   for c, w in zip(cells, widths)).rstrip()


def _triple(d: dict) -> list[str]:
    return [fmt(d.get(c)) for c in CORNERS]


def _table(keyword: str, head: str, t: Table) -> list[str]:
    out = [keyword, _row("|" + head, "typ", "min", "max")]
    for j, x in enumerate(t.x):
        out.append(_row(fmt(x), *[fmt(None if t.cols.get(c) is None
                                      else float(t.cols[c][j])) for c in CORNERS]))
    return out


def _word(what: str, name: str) -> None:
    # names are single words: the reader splits selector rows at the first
    # blank, and '|' would start a comment
    if not name or len(name.split()) != 1 or "|" in name or name.startswith("["):
        raise IbisError(f"{what} '{name}' is not a single word without '|'")


def _check_models(f: IbisFile) -> None:
    """What the writer refuses: a file whose [Pin] model names are ambiguous."""
    names = [m.name for m in f.models]
    if not names:
        raise IbisError(f"{f.file_name}: no [Model] to write")
    for n in names:
        _word("[Model] name", n)
    twice = sorted({n for n in names if names.count(n) > 1})
    if twice:
        raise IbisError(f"two [Model]s are named {twice[0]}")
    if not (f.selector or f.selector_entries):
        return
    _word("[Model Selector] name", f.selector)
    if not f.selector_entries:
        raise IbisError(f"[Model Selector] {f.selector} lists no model")
    if f.selector in names:
        raise IbisError(f"[Model Selector] {f.selector} has the name of a [Model]")
    for name, desc in f.selector_entries:
        if name not in names:
            raise IbisError(f"[Model Selector] {f.selector}: entry {name} names "
                            "no [Model] in the file")
        if "|" in desc or "\n" in desc:
            raise IbisError(f"[Model Selector] {f.selector}: the description of "
                            f"{name} may not hold '|' or a line break")


def _selector_lines(f: IbisFile) -> list[str]:
    if not f.selector:
        return []
    w = max(15, *(len(n) for n, _ in f.selector_entries))
    return ([f"[Model Selector]  {f.selector}"] +
            [f"{n:<{w}} {d.strip()}".rstrip() for n, d in f.selector_entries] + ["|"])


def _spec_lines(m: Model) -> list[str]:
    """[Model Spec] must follow all subparameters of the [Model] and precede
    all its other keywords (Section 6, since BIRD96 in IBIS 4.2; ibischk
    errs otherwise), so it stands between C_comp and [Temperature Range]."""
    if not m.spec:
        return []
    L = ["[Model Spec]", _row("| subparameter", "typ", "min", "max")]
    L += [_row(name, *_triple(vals)) for name, vals in m.spec.items()]
    return L + ["|"]


def _model_lines(m: Model) -> list[str]:
    """Only what the Model_type carries: Polarity and Vmeas for drivers, Enable
    for models with an enable, Vinl/Vinh for receivers, [Ramp] and waveforms
    for drivers."""
    kind = m.model_type.lower()
    L = [f"[Model]         {m.name}", f"Model_type      {m.model_type}"]
    if m.drives:
        L.append(f"Polarity        {m.polarity}")
    if kind in ENABLE_TYPES:
        L.append(f"Enable          {m.enable}")
    if m.receives:
        L += [f"Vinl = {fmt(m.vinl)}", f"Vinh = {fmt(m.vinh)}"]
    if m.drives:
        L.append(f"Vmeas = {fmt(m.vmeas)}")
    L += [_row("| variable", "typ", "min", "max"),
          _row("C_comp", *_triple(m.c_comp)), "|"]
    L += _spec_lines(m)
    L += [_row("[Temperature Range]", *_triple(m.temperature), widths=[20, 14, 14, 14]),
          _row("[Voltage Range]", *_triple(m.voltage), widths=[20, 14, 14, 14]), "|"]
    for kw, t in m.iv_tables().items():
        L += _table(f"[{kw}]", "Voltage", t) + ["|"]
    if not m.drives:
        return L
    # three dV/dt cells of 23 characters fit 80 only after a narrow label
    widths = [8, 24, 24, 24]
    L += ["[Ramp]", _row("|", "typ", "min", "max", widths=widths)]
    for e in ("r", "f"):
        cells = []
        for c in CORNERS:
            dv_dt = m.ramp[e].get(c)
            cells.append("NA" if dv_dt is None else f"{fmt(dv_dt[0])}/{fmt(dv_dt[1])}")
        L.append(_row(f"dV/dt_{e}", *cells, widths=widths))
    L += [f"R_load = {fmt(m.r_load)}", "|"]
    for w in m.waveforms:
        L += [f"[{w.edge.capitalize()} Waveform]", f"R_fixture = {fmt(w.r_fixture)}",
              f"V_fixture = {fmt(w.v_fixture)}"]
        L += [f"{k} = {fmt(v)}" for k, v in (("V_fixture_min", w.v_fixture_min),
                                             ("V_fixture_max", w.v_fixture_max))
              if v is not None]
        L += [f"C_fixture = {fmt(w.c_fixture)}"]
        L += _table("", "time", w.table)[1:] + ["|"]
    return L


def write(f: IbisFile) -> str:
    _check_models(f)
    L: list[str] = []
    L += [f"[IBIS Ver]      {f.ibis_ver}", "[Comment Char]  |_char",
          f"[File Name]     {f.file_name}", f"[File Rev]      {f.file_rev}",
          f"[Date]          {f.date or _dt.date.today().isoformat()}"]
    L += _text_block("[Source]", f.source)
    L += _text_block("[Notes]", unsigned_zeros(f.notes))
    L += _text_block("[Disclaimer]", "A model computed from the kit's transistor "
                     "netlist and device models; not a measurement of silicon.")
    L += ["|", f"[Component]     {f.component}",
          f"[Manufacturer]  {f.manufacturer}", "[Package]",
          _row("| variable", "typ", "min", "max")]
    for k in ("R_pkg", "L_pkg", "C_pkg"):
        L.append(_row(k, *_triple(f.package[k])))
    L += ["[Pin]  signal_name    model_name"]
    for pin, sig, mod in f.pins:
        L.append(_row(pin, sig, mod, widths=[7, 15, 30]))
    L += ["|"] + _selector_lines(f)
    for m in f.models:
        L += _model_lines(m)
    L += ["[End]"]
    text = "\n".join(L) + "\n"
    problems = _line_problems(text)
    try:
        parse(text)
    except IbisError as e:
        problems.append(str(e))
    if problems:
        raise IbisError("writer produced an invalid file: " + "; ".join(problems))
    return text


# --- reader --------------------------------------------------------------------------

_KW = re.compile(r"^\[([^\]]+)\]\s*(.*)$")


def _sections(text: str) -> list[tuple[str, str, list[tuple[int, str]]]]:
    """(keyword, rest of its line, [(lineno, body line)]) with comments removed."""
    out: list = []
    comment = "|"
    for n, raw in enumerate(text.splitlines(), 1):
        line = raw.rstrip()
        m = _KW.match(line)
        if m and m.group(1).strip().lower() == "comment char":
            comment = m.group(2).strip()[:1] or "|"
            continue
        if line.startswith(comment) or not line.strip():
            continue
        if comment in line and not (out and out[-1][0].lower() in
                                    ("notes", "source", "disclaimer", "copyright")):
            line = line.split(comment, 1)[0].rstrip()
        if m:
            out.append((m.group(1).strip(), m.group(2).strip(), [(n, line)]))
        elif out:
            out[-1][2].append((n, line))
        else:
            raise IbisError(f"line {n}: text before the first keyword")
    return out


# Keywords of the file and its component, wherever they stand. Every other
# keyword after a [Model] belongs to that model, up to the next [Model] or a
# keyword that opens a scope of its own (_OTHER_SCOPES), whose keywords
# tampad does not read.
_FILE_KW = {"ibis ver", "comment char", "file name", "file rev", "date", "source",
            "notes", "disclaimer", "copyright", "component", "manufacturer",
            "package", "pin", "package model", "pin mapping", "diff pin",
            "series pin mapping", "series switch groups", "model selector", "end"}
_OTHER_SCOPES = {"submodel", "define package model", "external circuit",
                 "begin board description", "interconnect model set"}


def _scopes(secs: list) -> tuple[dict, list]:
    """File-level sections by keyword, and each [Model]'s own, in file order.

    A scope maps a lower-case keyword to [(rest of line, body)]; a model's
    scope also holds its own [Model] section under 'model'.
    """
    top: dict = {}
    models: list[dict] = []
    cur: dict | None = None
    for kw, rest, body in secs:
        k = kw.lower()
        if k == "model":
            cur = {"model": [(rest, body)]}
            models.append(cur)
        elif k in _FILE_KW:
            top.setdefault(k, []).append((rest, body))
            if k == "end":
                break
        elif k in _OTHER_SCOPES:
            cur = {}  # read by nobody
        else:
            (cur if cur is not None else top).setdefault(k, []).append((rest, body))
    return top, models


def _read_table(kw: str, body: list[tuple[int, str]]) -> Table:
    xs, cols = [], {c: [] for c in CORNERS}
    for n, line in body[1:]:
        tok = line.split()
        if "=" in line:
            continue  # sub-parameters (R_fixture = ...) live in the same block
        if len(tok) != 4:
            raise IbisError(f"line {n}: [{kw}] row needs 4 columns, has {len(tok)}")
        x = number(tok[0], f"line {n}")
        if x is None:
            raise IbisError(f"line {n}: [{kw}] row has NA in its first column")
        xs.append(x)
        for c, t in zip(CORNERS, tok[1:]):
            cols[c].append(number(t, f"line {n}"))
    where = f"line {body[0][0]}: [{kw}]"
    if len(xs) < 2:
        raise IbisError(f"{where} has fewer than 2 rows")
    x = np.array(xs)
    if np.any(np.diff(x) <= 0):
        raise IbisError(f"{where}: first column does not rise strictly")
    out = {}
    for c, vals in cols.items():
        if all(v is None for v in vals):
            out[c] = None
        elif any(v is None for v in vals):
            raise IbisError(f"{where}: column {c} mixes NA and numbers")
        else:
            out[c] = np.array(vals, dtype=float)
    if out["typ"] is None:
        raise IbisError(f"{where}: the typ column is NA")
    return Table(x, out)


def _triple_of(kw: str, n: int, toks: list[str]) -> dict:
    if len(toks) != 3:
        raise IbisError(f"line {n}: {kw} needs typ, min and max")
    vals = [number(t, f"line {n}") for t in toks]
    if vals[0] is None:
        raise IbisError(f"line {n}: {kw} typ is NA")
    return dict(zip(CORNERS, vals))


def _kv(line: str) -> tuple[str, str]:
    k, v = line.split("=", 1)
    return k.strip().lower(), v.strip().split()[0] if v.strip() else ""


def _read_subparams(model: Model, body: list) -> None:
    for n, line in body[1:]:
        tok = line.split()
        key = tok[0].lower()
        if key == "model_type":
            model.model_type = tok[1]
        elif key == "polarity":
            model.polarity = tok[1]
        elif key == "enable":
            model.enable = tok[1]
        elif key == "c_comp":
            model.c_comp = _triple_of("C_comp", n, tok[1:])
        elif "=" in line:
            k, v = _kv(line)
            if k in ("vinl", "vinh", "vmeas"):
                setattr(model, k, number(v, f"line {n}"))


def _read_ramp(model: Model, body: list) -> None:
    for n, line in body[1:]:
        tok = line.split()
        if tok[0].lower().startswith("dv/dt_"):
            e = tok[0][-1].lower()
            if len(tok) != 4:
                raise IbisError(f"line {n}: {tok[0]} needs typ, min and max")
            model.ramp[e] = {}
            for c, t in zip(CORNERS, tok[1:]):
                if t.upper() == "NA":
                    model.ramp[e][c] = None
                    continue
                if "/" not in t:
                    raise IbisError(f"line {n}: '{t}' is not dV/dt")
                dv, dt = t.split("/", 1)
                model.ramp[e][c] = (number(dv, f"line {n}"), number(dt, f"line {n}"))
        elif line.lower().startswith("r_load"):
            model.r_load = number(_kv(line)[1], f"line {n}")


def _read_waveform(kw: str, edge: str, body: list) -> Waveform:
    sub = {}
    for n, line in body[1:]:
        if "=" in line:
            k, v = _kv(line)
            sub[k] = number(v, f"line {n}")
    if sub.get("r_fixture") is None or sub.get("v_fixture") is None:
        raise IbisError(f"line {body[0][0]}: [{kw.title()}] needs R_fixture "
                        "and V_fixture")
    # C_fixture is optional in IBIS; absent (or NA) means no capacitor
    return Waveform(edge, sub["r_fixture"], sub["v_fixture"], _read_table(kw, body),
                    c_fixture=sub.get("c_fixture") or 0.0,
                    v_fixture_min=sub.get("v_fixture_min"),
                    v_fixture_max=sub.get("v_fixture_max"))


def _read_spec(body: list) -> dict:
    """[Model Spec] rows: subparameter, typ, min, max."""
    spec = {}
    for n, line in body[1:]:
        tok = line.split()
        name = SPEC_NAMES.get(tok[0].lower(), tok[0])
        if name in spec:
            raise IbisError(f"line {n}: [Model Spec] gives {name} twice")
        spec[name] = _triple_of(f"[Model Spec] {name}", n, tok[1:])
    return spec


def _read_model(scope: dict) -> Model:
    rest, body = scope["model"][0]
    if not rest:
        raise IbisError(f"line {body[0][0]}: [Model] has no name")
    model = Model(name=rest)
    where = f"line {body[0][0]}: [Model] {rest}"
    _read_subparams(model, body)
    if not (model.drives or model.receives):
        raise IbisError(f"{where}: Model_type {model.model_type}: tampad reads "
                        "Input, Output, 3-state and I/O models")
    if not model.c_comp:
        raise IbisError(f"{where} has no C_comp")
    for kw, attr in (("temperature range", "temperature"), ("voltage range", "voltage")):
        if kw not in scope:
            raise IbisError(f"{where}: [{kw.title()}] is missing")
        r, b = scope[kw][0]
        setattr(model, attr, _triple_of(f"[{kw.title()}]", b[0][0], r.split()))
    if "model spec" in scope:
        model.spec = _read_spec(scope["model spec"][0][1])
    need = ("pulldown", "pullup") if model.drives else ()
    for kw, attr in (("pulldown", "pulldown"), ("pullup", "pullup"),
                     ("gnd clamp", "gnd_clamp"), ("power clamp", "power_clamp")):
        if kw in scope:
            setattr(model, attr, _read_table(kw, scope[kw][0][1]))
        elif kw in need or kw in ("gnd clamp", "power clamp"):
            # tampad's playback wants both clamps of every model
            raise IbisError(f"{where}: [{kw.title()}] is missing")
    if not model.drives:
        return model
    if "ramp" not in scope:
        raise IbisError(f"{where}: [Ramp] is missing")
    _read_ramp(model, scope["ramp"][0][1])
    if set(model.ramp) != {"r", "f"}:
        raise IbisError(f"{where}: [Ramp] needs dV/dt_r and dV/dt_f")
    for kw, edge in (("rising waveform", "rising"), ("falling waveform", "falling")):
        for _, b in scope.get(kw, []):
            model.waveforms.append(_read_waveform(kw, edge, b))
    return model


def _read_models(scopes: list[dict]) -> list[Model]:
    models, first = [], {}
    for scope in scopes:
        m = _read_model(scope)
        n = scope["model"][0][1][0][0]
        if m.name in first:
            raise IbisError(f"line {n}: a second [Model] named {m.name} (the first "
                            f"is at line {first[m.name]})")
        first[m.name] = n
        models.append(m)
    return models


def _read_selector(top: dict, names: set) -> tuple[str, list[tuple[str, str]]]:
    """The [Model Selector]'s name and (model, description) entries, or none."""
    if "model selector" not in top:
        return "", []
    if len(top["model selector"]) > 1:
        n = top["model selector"][1][1][0][0]
        raise IbisError(f"line {n}: a second [Model Selector]; tampad reads files "
                        "with one")
    name, body = top["model selector"][0]
    n0 = body[0][0]
    if not name:
        raise IbisError(f"line {n0}: [Model Selector] has no name")
    if name in names:
        raise IbisError(f"line {n0}: [Model Selector] {name} has the name of a "
                        "[Model]")
    entries = []
    for n, line in body[1:]:
        tok = line.split(None, 1)
        if tok[0] not in names:
            raise IbisError(f"line {n}: [Model Selector] {name} lists {tok[0]}, "
                            "which is no [Model] in the file")
        entries.append((tok[0], tok[1].strip() if len(tok) > 1 else ""))
    if not entries:
        raise IbisError(f"line {n0}: [Model Selector] {name} lists no model")
    return name, entries


def parse(text: str) -> IbisFile:
    if "\t" in text:
        n = text[:text.index("\t")].count("\n") + 1
        raise IbisError(f"line {n}: tab character")
    secs = _sections(text)
    if not secs or secs[0][0].lower() != "ibis ver":
        raise IbisError("the file does not start with [IBIS Ver]")
    top, scopes = _scopes(secs)
    for need in ("file name", "component", "pin", "model", "end"):
        if not (scopes if need == "model" else need in top):
            raise IbisError(f"[{need.title()}] is missing")

    def text_of(k):
        if k not in top:
            return ""
        rest, body = top[k][0]
        return "\n".join([rest] + [b for _, b in body[1:]]).strip()

    models = _read_models(scopes)
    selector, entries = _read_selector(top, {m.name for m in models})
    pins = []
    for n, line in top["pin"][0][1][1:]:
        tok = line.split()
        if len(tok) < 3:
            raise IbisError(f"line {n}: [Pin] row needs pin, signal and model")
        pins.append(tuple(tok[:3]))
    package = {}
    if "package" in top:
        for n, line in top["package"][0][1][1:]:
            tok = line.split()
            package[tok[0]] = _triple_of(tok[0], n, tok[1:])
    notes = text_of("notes")
    return IbisFile(file_name=top["file name"][0][0], component=top["component"][0][0],
                    manufacturer=text_of("manufacturer"), models=models, pins=pins,
                    package=package, notes=notes, source=text_of("source"),
                    date=text_of("date"), ibis_ver=top["ibis ver"][0][0],
                    file_rev=text_of("file rev"), facts=facts_from_notes(notes),
                    selector=selector, selector_entries=entries)


def read(path: str | Path) -> IbisFile:
    p = Path(path)
    try:
        text = p.read_text()
    except OSError as e:
        raise IbisError(f"{p}: {e.strerror}") from None
    except UnicodeDecodeError:
        raise IbisError(f"{p}: not a text file") from None
    try:
        return parse(text)
    except IbisError as e:
        raise IbisError(f"{p}: {e}") from None


# Facts tampad records in [Notes] as 'tampad.key = value' (one per line).
_FACT = re.compile(r"tampad\.([\w.]+)\s*=\s*(\S+)")


def facts_from_notes(notes: str) -> dict:
    return {m.group(1): m.group(2) for m in _FACT.finditer(notes)}


_FACT_LINE = re.compile(r"^tampad\.([\w.]+)\s*=\s*\S+$")


def paragraphs(notes: str) -> list[str]:
    """The paragraphs the writer wrapped into lines.  It breaks a paragraph
    only where the next word does not fit, so a line whose successor's first
    word would have fit ends its paragraph; a fact line is one by itself."""
    out, last = [], ""
    for line in (ln.strip() for ln in notes.split("\n")):
        words = line.split()
        joined = (out and last and words and not _FACT_LINE.match(line)
                  and not _FACT_LINE.match(last)
                  and len(last) + 1 + len(words[0]) > MAX_LINE - 2)
        if joined:
            out[-1] += " " + line
        else:
            out.append(line)
        last = line
    return out


# --- lint ----------------------------------------------------------------------------

def _line_problems(text: str) -> list[str]:
    probs = []
    for n, line in enumerate(text.splitlines(), 1):
        if len(line) > MAX_LINE:
            probs.append(f"line {n}: {len(line)} characters (> {MAX_LINE})")
        if "\t" in line:
            probs.append(f"line {n}: tab")
    return probs


def _too_long(what: str, value: str, limit: str) -> list[str]:
    n = NAME_LIMITS[limit]
    if len(value) <= n:
        return []
    return [f"{what} '{value}' has {len(value)} characters (> {n})"]


def _name_problems(f: IbisFile) -> list[str]:
    """The name lengths IBIS 7.x sets (see NAME_LIMITS)."""
    base, dot, ext = f.file_name.rpartition(".")
    if not dot:
        base, ext = f.file_name, ""
    probs = []
    if len(base) > NAME_LIMITS["file base"] or len(ext) > NAME_LIMITS["file extension"]:
        probs.append(f"[File Name] {f.file_name}: base name of {len(base)} and "
                     f"extension of {len(ext)} characters (> "
                     f"{NAME_LIMITS['file base']} or > {NAME_LIMITS['file extension']})")
    probs += _too_long("[Component]", f.component, "component")
    probs += _too_long("[Manufacturer]", f.manufacturer, "manufacturer")
    for pin, sig, mod in f.pins:
        probs += _too_long("[Pin] pin_name", pin, "pin_name")
        probs += _too_long(f"[Pin] {pin}: signal_name", sig, "signal_name")
        probs += _too_long(f"[Pin] {pin}: model_name", mod, "model_name")
    if f.selector:
        probs += _too_long("[Model Selector] name", f.selector, "selector")
        for name, desc in f.selector_entries:
            probs += _too_long(f"[Model Selector] {f.selector}: description of {name}",
                               desc, "description")
    for m in f.models:
        probs += _too_long("[Model] name", m.name, "model")
    return probs


def _reach_problems(f: IbisFile) -> list[str]:
    """Every [Pin] model_name resolves, and every [Model] is reached from [Pin]."""
    names = {m.name for m in f.models}
    reached, probs = set(), []
    for pin, _, mod in f.pins:
        if f.selector and mod == f.selector:
            reached |= {n for n, _ in f.selector_entries}
        elif mod in names:
            reached.add(mod)
        elif mod.upper() not in RESERVED_MODELS:
            probs.append(f"[Pin] {pin}: model_name {mod} is neither a [Model] nor "
                         "the [Model Selector]")
    for m in f.models:
        if m.name not in reached:
            probs.append(f"[Model] {m.name} is reached from no [Pin], directly or "
                         "through the [Model Selector]")
    return probs


def _size_problems(m: Model) -> list[str]:
    probs = []
    for kw, t in m.iv_tables().items():
        n = len(t.x)
        if n > MAX_IV_POINTS:
            probs.append(f"[Model] {m.name}: [{kw}] has {n} points (> {MAX_IV_POINTS})")
    for w in m.waveforms:
        n = len(w.table.x)
        if n > MAX_WAVE_POINTS:
            probs.append(f"[Model] {m.name}: [{w.edge.capitalize()} Waveform] has {n} "
                         f"points (> {MAX_WAVE_POINTS})")
    return probs


# Corner order of the range-like values (Section 6): C_comp min/max are the
# smallest and largest values, whichever corner gives them; [Voltage Range]
# min is the low supply; [Temperature Range] min is the slow corner, which for
# CMOS is the hot one.  (sign: +1 rising min..typ..max, -1 falling.)
_ORDER = (("C_comp", "c_comp", 1, "min holds the smallest value, max the largest"),
          ("[Voltage Range]", "voltage", 1, "min is the low supply, max the high"),
          ("[Temperature Range]", "temperature", -1,
           "for CMOS min is the hot, slow corner and max the cold one"))


def order_problems(m: Model, what: str | None = None) -> list[str]:
    """The corner order of the range-like values (_ORDER), or of one of them
    (what: 'C_comp', '[Voltage Range]' or '[Temperature Range]')."""
    probs = []
    for name, attr, sign, why in _ORDER:
        if what is not None and name != what:
            continue
        d = getattr(m, attr)
        for lo, hi in (("min", "typ"), ("typ", "max")):
            a, b = d.get(lo), d.get(hi)
            if a is not None and b is not None and sign * (a - b) > 0:
                probs.append(f"[Model] {m.name}: {name} {lo} {fmt(a)} is "
                             f"{'above' if sign > 0 else 'below'} {hi} {fmt(b)} "
                             f"({why})")
    return probs


def _corner_items(m: Model) -> dict[str, dict]:
    """Everything of a model that has corner columns: name -> corner -> value."""
    items = {"C_comp": m.c_comp, "[Temperature Range]": m.temperature,
             "[Voltage Range]": m.voltage}
    items.update({f"[{kw}]": t.cols for kw, t in m.iv_tables().items()})
    items.update({f"[Ramp] dV/dt_{e}": d for e, d in m.ramp.items()})
    count = {}
    for w in m.waveforms:
        kw = f"[{w.edge.capitalize()} Waveform]"
        count[kw] = count.get(kw, 0) + 1
        items[f"{kw} {count[kw]}"] = w.table.cols
    return items


def _column_problems(m: Model) -> list[str]:
    """A min or max column given anywhere in a model is given everywhere: a
    tool picking that corner would otherwise mix it with typ values."""
    items = _corner_items(m)
    probs = []
    for c in ("min", "max"):
        have = [k for k, d in items.items() if d.get(c) is not None]
        miss = [k for k in items if k not in have]
        if have and miss:
            more = f" and {len(miss) - 3} more" if len(miss) > 3 else ""
            probs.append(f"[Model] {m.name}: the {c} column is given in {have[0]} "
                         f"but NA in {', '.join(miss[:3])}{more}")
    return probs


def _threshold_problems(m: Model) -> list[str]:
    if not m.receives:
        return []
    if not (m.vinl is not None and m.vinh is not None and m.vinl <= m.vinh):
        return [f"[Model] {m.name}: Vinl {m.vinl} and Vinh {m.vinh} are "
                "missing or out of order"]
    return [f"[Model] {m.name}: [Model Spec] {c} Vinl {fmt(m.vinl_at(c))} is above "
            f"Vinh {fmt(m.vinh_at(c))}" for c in CORNERS
            if m.vinl_at(c) > m.vinh_at(c)]


def format_problems(text: str, path: str | None = None
                    ) -> tuple[list[str], IbisFile | None]:
    """The rules of the file's form that IBIS sets and IBISCHK checks (lines,
    names, sizes, reach, thresholds, corner columns; tampad's own stricter
    line length and lower-case name): the problems, and the file if it parses."""
    probs = _line_problems(text)
    try:
        f = parse(text)
    except IbisError as e:
        return probs + [str(e)], None
    if f.file_name != f.file_name.lower():
        probs.append(f"[File Name] {f.file_name} is not lower-case")
    if path is not None and Path(path).name != f.file_name:
        probs.append(f"file is named {Path(path).name}, [File Name] says {f.file_name}")
    probs += _name_problems(f)
    probs += _reach_problems(f)
    for m in f.models:
        probs += _size_problems(m)
        probs += _threshold_problems(m)
        probs += _column_problems(m)
    return probs, f


def lint(text: str, path: str | None = None) -> list[str]:
    """What the project asks of every file it writes, beyond parsing: the
    rules of its form and the corner order of its range-like values.  (The
    IBIS Quality checks, tampad.models.quality, ask more.)"""
    probs, f = format_problems(text, path)
    for m in f.models if f is not None else []:
        probs += order_problems(m)
    return probs
