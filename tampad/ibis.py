"""IBIS 7.0 files: write one [Model] from measured tables, read one back.

The reader is small on purpose: it reads what tampad writes and the plain
subset of IBIS that other tools write for a single push-pull I/O model, and
says clearly, with the line number, what it cannot read.
"""
from __future__ import annotations

import datetime as _dt
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import __version__

CORNERS = ("typ", "min", "max")
MAX_LINE = 80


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


@dataclass
class Model:
    name: str
    model_type: str = "I/O"
    polarity: str = "Non-Inverting"
    enable: str = "Active-High"
    vinl: float = 0.0
    vinh: float = 0.0
    vmeas: float = 0.0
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


@dataclass
class IbisFile:
    file_name: str
    component: str
    manufacturer: str
    model: Model
    pins: list = field(default_factory=list)   # (pin, signal, model)
    package: dict = field(default_factory=dict)  # R_pkg/L_pkg/C_pkg -> corner -> v
    notes: str = ""
    source: str = ""
    date: str = ""
    ibis_ver: str = "7.0"
    file_rev: str = "1.0"
    # facts tampad puts in [Notes] so a file alone rebuilds its test bench
    facts: dict = field(default_factory=dict)


# --- numbers -------------------------------------------------------------------------

def fmt(x: float | None) -> str:
    if x is None or (isinstance(x, float) and np.isnan(x)):
        return "NA"
    return f"{x:.5E}"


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
    return "".join(f"{c:<{w}}" for c, w in zip(cells, widths)).rstrip()


def _triple(d: dict) -> list[str]:
    return [fmt(d.get(c)) for c in CORNERS]


def _table(keyword: str, head: str, t: Table) -> list[str]:
    out = [keyword, _row("|" + head, "typ", "min", "max")]
    for j, x in enumerate(t.x):
        out.append(_row(fmt(x), *[fmt(None if t.cols.get(c) is None
                                      else float(t.cols[c][j])) for c in CORNERS]))
    return out


def write(f: IbisFile) -> str:
    m = f.model
    L: list[str] = []
    L += [f"[IBIS Ver]      {f.ibis_ver}", "[Comment Char]  |_char",
          f"[File Name]     {f.file_name}", f"[File Rev]      {f.file_rev}",
          f"[Date]          {f.date or _dt.date.today().isoformat()}"]
    L += _text_block("[Source]", f.source)
    L += _text_block("[Notes]", f.notes)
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
    L += ["|", f"[Model]         {m.name}", f"Model_type      {m.model_type}",
          f"Polarity        {m.polarity}", f"Enable          {m.enable}",
          f"Vinl = {fmt(m.vinl)}", f"Vinh = {fmt(m.vinh)}",
          f"Vmeas = {fmt(m.vmeas)}",
          _row("| variable", "typ", "min", "max"),
          _row("C_comp", *_triple(m.c_comp)), "|",
          _row("[Temperature Range]", *_triple(m.temperature), widths=[20, 14, 14, 14]),
          _row("[Voltage Range]", *_triple(m.voltage), widths=[20, 14, 14, 14]), "|"]
    L += _table("[Pulldown]", "Voltage", m.pulldown) + ["|"]
    L += _table("[Pullup]", "Voltage", m.pullup) + ["|"]
    L += _table("[GND Clamp]", "Voltage", m.gnd_clamp) + ["|"]
    L += _table("[POWER Clamp]", "Voltage", m.power_clamp) + ["|"]
    L += ["[Ramp]", _row("| variable", "typ", "min", "max")]
    for e in ("r", "f"):
        cells = []
        for c in CORNERS:
            dv_dt = m.ramp[e].get(c)
            cells.append("NA" if dv_dt is None else f"{fmt(dv_dt[0])}/{fmt(dv_dt[1])}")
        L.append(_row(f"dV/dt_{e}", *cells, widths=[10, 24, 24, 24]))
    L += [f"R_load = {fmt(m.r_load)}", "|"]
    for w in m.waveforms:
        L += [f"[{w.edge.capitalize()} Waveform]", f"R_fixture = {fmt(w.r_fixture)}",
              f"V_fixture = {fmt(w.v_fixture)}"]
        L += _table("", "time", w.table)[1:] + ["|"]
    L += ["[End]"]
    text = "\n".join(L) + "\n"
    problems = [p for p in lint(text) if "line" in p]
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
    if len(xs) < 2:
        raise IbisError(f"[{kw}] has fewer than 2 rows")
    x = np.array(xs)
    if np.any(np.diff(x) <= 0):
        raise IbisError(f"[{kw}]: first column does not rise strictly")
    out = {}
    for c, vals in cols.items():
        if all(v is None for v in vals):
            out[c] = None
        elif any(v is None for v in vals):
            raise IbisError(f"[{kw}]: column {c} mixes NA and numbers")
        else:
            out[c] = np.array(vals, dtype=float)
    if out["typ"] is None:
        raise IbisError(f"[{kw}]: the typ column is NA")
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


def parse(text: str) -> IbisFile:
    if "\t" in text:
        n = text[:text.index("\t")].count("\n") + 1
        raise IbisError(f"line {n}: tab character")
    secs = _sections(text)
    if not secs or secs[0][0].lower() != "ibis ver":
        raise IbisError("the file does not start with [IBIS Ver]")
    got: dict[str, list] = {}
    for kw, rest, body in secs:
        got.setdefault(kw.lower(), []).append((rest, body))
    for need in ("file name", "component", "pin", "model", "end"):
        if need not in got:
            raise IbisError(f"[{need.title()}] is missing")
    if len(got["model"]) != 1:
        raise IbisError(f"{len(got['model'])} [Model]s; tampad reads files with one")

    def text_of(k):
        if k not in got:
            return ""
        rest, body = got[k][0]
        return "\n".join([rest] + [b for _, b in body[1:]]).strip()

    model = Model(name=got["model"][0][0])
    for n, line in got["model"][0][1][1:]:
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
    if model.model_type.lower() not in ("i/o", "output", "3-state"):
        raise IbisError(f"Model_type {model.model_type}: tampad plays back drivers only")
    if not model.c_comp:
        raise IbisError("[Model] has no C_comp")
    for kw, attr in (("temperature range", "temperature"), ("voltage range", "voltage")):
        if kw not in got:
            raise IbisError(f"[{kw.title()}] is missing")
        rest, body = got[kw][0]
        setattr(model, attr, _triple_of(f"[{kw.title()}]", body[0][0], rest.split()))
    for kw, attr in (("pulldown", "pulldown"), ("pullup", "pullup"),
                     ("gnd clamp", "gnd_clamp"), ("power clamp", "power_clamp")):
        if kw not in got:
            raise IbisError(f"[{kw.title()}] is missing")
        setattr(model, attr, _read_table(kw, got[kw][0][1]))
    if "ramp" not in got:
        raise IbisError("[Ramp] is missing")
    for n, line in got["ramp"][0][1][1:]:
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
    if set(model.ramp) != {"r", "f"}:
        raise IbisError("[Ramp] needs dV/dt_r and dV/dt_f")
    for kw, edge in (("rising waveform", "rising"), ("falling waveform", "falling")):
        for rest, body in got.get(kw, []):
            sub = {}
            for n, line in body[1:]:
                if "=" in line:
                    k, v = _kv(line)
                    sub[k] = number(v, f"line {n}")
            if sub.get("r_fixture") is None or sub.get("v_fixture") is None:
                raise IbisError(f"line {body[0][0]}: [{kw.title()}] needs R_fixture "
                                "and V_fixture")
            model.waveforms.append(Waveform(edge, sub["r_fixture"], sub["v_fixture"],
                                            _read_table(kw, body)))
    pins = []
    for n, line in got["pin"][0][1][1:]:
        tok = line.split()
        if len(tok) < 3:
            raise IbisError(f"line {n}: [Pin] row needs pin, signal and model")
        pins.append(tuple(tok[:3]))
    package = {}
    if "package" in got:
        for n, line in got["package"][0][1][1:]:
            tok = line.split()
            package[tok[0]] = _triple_of(tok[0], n, tok[1:])
    notes = text_of("notes")
    f = IbisFile(file_name=got["file name"][0][0], component=got["component"][0][0],
                 manufacturer=text_of("manufacturer"), model=model, pins=pins,
                 package=package, notes=notes, source=text_of("source"),
                 date=text_of("date"), ibis_ver=got["ibis ver"][0][0],
                 file_rev=text_of("file rev"))
    f.facts = facts_from_notes(notes)
    return f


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
_FACT = re.compile(r"tampad\.(\w+)\s*=\s*(\S+)")


def facts_from_notes(notes: str) -> dict:
    return {m.group(1): m.group(2) for m in _FACT.finditer(notes)}


def lint(text: str, path: str | None = None) -> list[str]:
    """What the project asks of every file it writes, beyond parsing."""
    probs = []
    for n, line in enumerate(text.splitlines(), 1):
        if len(line) > MAX_LINE:
            probs.append(f"line {n}: {len(line)} characters (> {MAX_LINE})")
        if "\t" in line:
            probs.append(f"line {n}: tab")
    try:
        f = parse(text)
    except IbisError as e:
        return probs + [str(e)]
    if f.file_name != f.file_name.lower():
        probs.append(f"[File Name] {f.file_name} is not lower-case")
    if path is not None and Path(path).name != f.file_name:
        probs.append(f"file is named {Path(path).name}, [File Name] says {f.file_name}")
    m = f.model
    for kw in ("pullup", "pulldown", "power_clamp", "gnd_clamp"):
        n = len(getattr(m, kw).x)
        if n > 100:
            probs.append(f"[{kw}] has {n} points (> 100)")
    for w in m.waveforms:
        if len(w.table.x) > 1000:
            probs.append(f"[{w.edge} Waveform] has {len(w.table.x)} points (> 1000)")
    return probs
