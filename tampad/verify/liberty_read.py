"""A small, strict reader of Liberty text: the kit's pad libraries and ours.

Two layers.  `parse(text, source)` turns Liberty syntax into a tree of
`Group`s: groups `name (args) { ... }`, simple attributes `name : value ;`,
complex attributes `name (args) ;`, `/* */` comments, backslash-newline
continuations and quoted strings.  `read(path)` (or `library(group)`) then
interprets the parts the timing checks use, every number in SI units by the
library's own time_unit and capacitive_load_unit:

    Library(name, source, time_unit, cap_unit, voltage_map, nom_temperature,
            default_max_transition, default_max_capacitance, cells)
    Cell(name, pins, line)                 .arc(related_pin, pin, timing_type)
    Pin(name, direction, capacitance, rise_capacitance, fall_capacitance,
        rise_capacitance_range, fall_capacitance_range, max_capacitance,
        max_transition, is_pad, function, three_state, timings, line)
    Timing(related_pin, timing_sense, timing_type, tables, line)
    Table(index_1 [s], index_2 [F], values [s], template, own_index, line,
          printed [each entry as written], time_unit [s])

Anything the reader cannot parse, or a part of a timing group it does not
interpret, raises LibertyError naming the file and the line: a reference
read with a part silently skipped would compare against something else than
the file holds.  Groups and attributes outside timing that the checks do not
use (power, wire loads, pg_pins) are parsed, kept in the tree, and not
interpreted.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..models.timing import TABLES


class LibertyError(ValueError):
    """Liberty text this reader cannot read, with its file and line."""


# --- the syntax -------------------------------------------------------------------------

@dataclass(frozen=True)
class Attr:
    """One attribute statement: a simple attribute's value (str) or a complex
    attribute's arguments (tuple of str), quotes removed."""
    value: str | tuple[str, ...]
    line: int
    arg_lines: tuple[int, ...] = ()   # a complex attribute's: each argument's line

    @property
    def is_complex(self) -> bool:
        return isinstance(self.value, tuple)


@dataclass
class Group:
    """`kind (args) { attrs and groups }`, as written (quotes removed)."""
    kind: str
    args: list[str]
    attrs: dict[str, list[Attr]]
    groups: list[Group]
    line: int
    source: str = ""

    @property
    def where(self) -> str:
        return f"{self.source}:{self.line}"

    @property
    def title(self) -> str:
        return f"{self.kind} ({', '.join(self.args)})"

    def error(self, message: str, line: int | None = None) -> LibertyError:
        return LibertyError(f"{self.source}:{self.line if line is None else line}: "
                            f"{self.title}: {message}")

    def one(self, name: str) -> Attr | None:
        """The attribute given at most once in this group (None: not given)."""
        got = self.attrs.get(name, [])
        if len(got) > 1:
            raise self.error(f"'{name}' given {len(got)} times (lines "
                             f"{', '.join(str(a.line) for a in got)})", got[1].line)
        return got[0] if got else None

    def simple(self, name: str) -> str | None:
        a = self.one(name)
        if a is None:
            return None
        if a.is_complex:
            raise self.error(f"'{name}' is written as a complex attribute "
                             f"'{name} (...)'; Liberty makes it '{name} : value'", a.line)
        return a.value

    def complex(self, name: str) -> tuple[str, ...] | None:
        a = self.one(name)
        if a is None:
            return None
        if not a.is_complex:
            raise self.error(f"'{name}' is written as a simple attribute "
                             f"'{name} : value'; Liberty makes it '{name} (...)'", a.line)
        return a.value

    def sub(self, kind: str) -> list[Group]:
        return [g for g in self.groups if g.kind == kind]


_PUNCT = set("{}():;,")
# what ends an unquoted word
_WORD_END = re.compile(r'[\s{}():;,"\\]|/\*')
_CONTINUATION = re.compile(r"\\[ \t]*\r?\n")


def _tokens(text: str, source: str) -> list[tuple[str, str, int]]:
    """(kind, text, line): kind is a punctuation character, 'word' or 'string'."""
    out = []
    i, line, n = 0, 1, len(text)
    while i < n:
        c = text[i]
        if c == "\n":
            line += 1
            i += 1
        elif c.isspace():
            i += 1
        elif text.startswith("/*", i):
            j = text.find("*/", i + 2)
            if j < 0:
                raise LibertyError(f"{source}:{line}: comment '/*' is never closed")
            # comments do not nest: a second '/*' means the first was left
            # open, and the text between them would vanish unread
            k = text.find("/*", i + 2, j)
            if k >= 0:
                other = line + text.count("\n", i, k)
                raise LibertyError(f"{source}:{line}: comment '/*' is not closed "
                                   f"before another opens on line {other}")
            line += text.count("\n", i, j)
            i = j + 2
        elif c == "\\":
            m = _CONTINUATION.match(text, i)
            if not m:
                raise LibertyError(f"{source}:{line}: a backslash that does not end "
                                   "its line (only a line continuation may)")
            line += 1
            i = m.end()
        elif c == '"':
            start, parts, j = line, [], i + 1
            while True:
                k = min((p for p in (text.find('"', j), text.find("\\", j),
                                     text.find("\n", j)) if p >= 0), default=-1)
                if k < 0 or text[k] == "\n":
                    raise LibertyError(f"{source}:{start}: a quoted string is not "
                                       "closed on its line")
                parts.append(text[j:k])
                if text[k] == '"':
                    break
                m = _CONTINUATION.match(text, k)
                if m:     # a string continued on the next line
                    line += 1
                    j = m.end()
                else:     # a backslash inside a string is kept as written
                    parts.append("\\")
                    j = k + 1
            out.append(("string", "".join(parts), start))
            i = k + 1
        elif c in _PUNCT:
            out.append((c, c, line))
            i += 1
        else:
            m = _WORD_END.search(text, i)
            j = m.start() if m else n
            out.append(("word", text[i:j], line))
            i = j
    return out


def parse(text: str, source: str = "<text>") -> Group:
    """The one top-level group of Liberty text (its library group)."""
    toks = _tokens(text, source)
    pos = 0

    def at(k: int) -> tuple[str, str, int]:
        return toks[k] if k < len(toks) else ("end", "the end of the file",
                                              toks[-1][2] if toks else 1)

    def shown(t: tuple[str, str, int]) -> str:
        kind, s, line = t
        if kind == "end":
            return s
        return f"{s!r}" + ("" if kind != "string" else " (a string)") + f" on line {line}"

    def statement() -> tuple[str, Attr | Group]:
        nonlocal pos
        kind, name, line = at(pos)
        if kind != "word":
            raise LibertyError(f"{source}:{line}: expected an attribute or group name, "
                               f"found {shown(at(pos))}")
        pos += 1
        kind, _, _ = at(pos)
        if kind == ":":
            pos += 1
            vk, value, _ = at(pos)
            if vk not in ("word", "string"):
                raise LibertyError(f"{source}:{line}: attribute '{name}' has no value "
                                   f"after ':' (found {shown(at(pos))})")
            pos += 1
            if at(pos)[0] != ";":
                raise LibertyError(f"{source}:{line}: attribute '{name} : {value}' has "
                                   f"no ';' after its value (found {shown(at(pos))})")
            pos += 1
            return name, Attr(value, line)
        if kind != "(":
            raise LibertyError(f"{source}:{line}: '{name}' is followed by neither ':' "
                               f"nor '(' (found {shown(at(pos))})")
        pos += 1
        args: list[str] = []
        arg_lines: list[int] = []
        while at(pos)[0] != ")":
            if args:
                if at(pos)[0] != ",":
                    raise LibertyError(f"{source}:{line}: the arguments of '{name}' are "
                                       f"not separated by ',' (found {shown(at(pos))})")
                pos += 1
            ak, a, _ = at(pos)
            if ak not in ("word", "string"):
                raise LibertyError(f"{source}:{line}: the arguments of '{name}' are not "
                                   f"closed by ')' (found {shown(at(pos))})")
            args.append(a)
            arg_lines.append(at(pos)[2])
            pos += 1
        pos += 1
        kind = at(pos)[0]
        if kind == ";":
            pos += 1
            return name, Attr(tuple(args), line, tuple(arg_lines))
        if kind != "{":
            raise LibertyError(f"{source}:{line}: '{name} ({', '.join(args)})' is "
                               f"followed by neither ';' nor '{{' (found {shown(at(pos))})")
        pos += 1
        g = Group(name, args, {}, [], line, source)
        while at(pos)[0] != "}":
            if at(pos)[0] == "end":
                raise LibertyError(f"{source}:{line}: group '{g.title}' is never "
                                   "closed by '}'")
            key, item = statement()
            if isinstance(item, Group):
                g.groups.append(item)
            else:
                g.attrs.setdefault(key, []).append(item)
        pos += 1
        return name, g

    if not toks:
        raise LibertyError(f"{source}:1: no Liberty group in the text")
    _, top = statement()
    if not isinstance(top, Group):
        raise LibertyError(f"{source}:{top.line}: the text begins with an attribute, "
                           "not a group")
    if pos < len(toks):
        t = at(pos)
        what = "closes no group" if t[0] == "}" else "follows the top-level group"
        raise LibertyError(f"{source}:{t[2]}: {shown(t)} {what}")
    return top


# --- numbers and units ------------------------------------------------------------------

_NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$")
_PREFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def number(text: str, g: Group, line: int, what: str) -> float:
    s = text.strip()
    if not _NUMBER.match(s):
        raise g.error(f"{what}: '{s}' is not a number", line)
    return float(s)


def numbers(text: str, g: Group, line: int, what: str) -> list[float]:
    """A quoted list "a, b, c" (commas, blanks around them allowed)."""
    parts = text.strip().split(",")
    return [number(p, g, line, f"{what}, entry {k + 1}") for k, p in enumerate(parts)]


def _unit(text: str, base: str, g: Group, line: int, what: str) -> float:
    """'1ns' -> 1e-9 (base 's'), '100mV' -> 0.1 (base 'V')."""
    m = re.fullmatch(r"\s*(\d+(?:\.\d*)?)\s*([fpnum]?)" + base + r"\s*", text)
    if not m:
        raise g.error(f"{what} '{text}' is not a unit tampad knows (a number, "
                      f"a prefix f, p, n, u or m, and '{base}')", line)
    return float(m.group(1)) * _PREFIX[m.group(2)]


_CAP_UNITS = {"ff": 1e-15, "pf": 1e-12}


# --- the library ------------------------------------------------------------------------

@dataclass
class Table:
    """A timing table on its axes: values[i, j] at index_1[i], index_2[j]."""
    index_1: np.ndarray    # s, input_net_transition
    index_2: np.ndarray    # F, total_output_net_capacitance
    values: np.ndarray     # s
    template: str
    own_index: bool        # both axes given by the table itself, not its template
    line: int
    # each entry of values as the file writes it, in the library's time unit
    # (time_unit s): the digits it prints, which a float no longer shows (the
    # kit's fill, tampad.verify.kit_reference.is_fill, is told by them)
    printed: tuple[tuple[str, ...], ...] = ()
    time_unit: float | None = None


@dataclass
class Timing:
    related_pin: str
    timing_sense: str | None
    timing_type: str
    tables: dict[str, Table]    # Liberty table name (cell_rise ...) -> table
    line: int


@dataclass
class Pin:
    name: str
    direction: str | None
    capacitance: float | None                 # F
    rise_capacitance: float | None
    fall_capacitance: float | None
    rise_capacitance_range: tuple[float, float] | None
    fall_capacitance_range: tuple[float, float] | None
    max_capacitance: float | None             # F
    max_transition: float | None              # s
    is_pad: bool
    function: str | None
    three_state: str | None
    timings: list[Timing]
    line: int


@dataclass
class Cell:
    name: str
    pins: dict[str, Pin]
    line: int
    source: str = ""

    def arc(self, related_pin: str, pin: str,
            timing_type: str = "combinational") -> Timing:
        """The one timing group of pin with that related_pin and timing_type."""
        if pin not in self.pins:
            raise LibertyError(f"{self.source}:{self.line}: cell {self.name} has no "
                               f"pin '{pin}' (its pins: {', '.join(self.pins)})")
        got = [t for t in self.pins[pin].timings
               if t.related_pin == related_pin and t.timing_type == timing_type]
        if len(got) != 1:
            how = "no" if not got else f"{len(got)}"
            raise LibertyError(f"{self.source}:{self.pins[pin].line}: cell {self.name} "
                               f"pin {pin} has {how} {timing_type} timing group(s) "
                               f"related to '{related_pin}'")
        return got[0]


@dataclass
class Library:
    name: str
    source: str
    time_unit: float             # s
    cap_unit: float              # F
    voltage_map: dict[str, float] = field(default_factory=dict)     # V
    nom_temperature: float | None = None                            # C
    default_max_transition: float | None = None                     # s
    default_max_capacitance: float | None = None                    # F
    cells: dict[str, Cell] = field(default_factory=dict)

    def cell(self, name: str) -> Cell:
        if name not in self.cells:
            raise LibertyError(f"{self.source}: library {self.name} has no cell '{name}'")
        return self.cells[name]


def read(path: str | Path) -> Library:
    p = Path(path)
    try:
        text = p.read_text()
    except OSError as e:
        raise LibertyError(f"{p}: {e.strerror}") from None
    except UnicodeDecodeError as e:
        raise LibertyError(f"{p}: not text ({e.reason})") from None
    return library(parse(text, str(p)))


def library(top: Group) -> Library:
    if top.kind != "library" or len(top.args) != 1:
        raise top.error("the top-level group is not 'library (name)'")
    t = top.one("time_unit")
    if t is None or t.is_complex:
        raise top.error("no 'time_unit : ...': its times cannot be converted")
    time_unit = _unit(t.value, "s", top, t.line, "time_unit")
    c = top.one("capacitive_load_unit")
    if c is None or not c.is_complex or len(c.value) != 2:
        raise top.error("no 'capacitive_load_unit (number, unit)': its capacitances "
                        "cannot be converted")
    unit = c.value[1].strip().lower()
    if unit not in _CAP_UNITS:
        raise top.error(f"capacitive_load_unit '{c.value[1]}' is not a unit tampad "
                        f"knows ({', '.join(_CAP_UNITS)})", c.line)
    cap_unit = number(c.value[0], top, c.line, "capacitive_load_unit") * _CAP_UNITS[unit]
    lib = Library(top.args[0], top.source, time_unit, cap_unit)
    lib.voltage_map = _voltage_map(top)
    lib.nom_temperature = _scaled(top, "nom_temperature", 1.0)
    lib.default_max_transition = _scaled(top, "default_max_transition", time_unit)
    lib.default_max_capacitance = _scaled(top, "default_max_capacitance", cap_unit)
    templates = {g.args[0]: g for g in top.sub("lu_table_template") if len(g.args) == 1}
    for g in top.sub("cell"):
        cell = _cell(g, lib, templates)
        if cell.name in lib.cells:
            raise g.error(f"cell {cell.name} defined twice (first on line "
                          f"{lib.cells[cell.name].line})")
        lib.cells[cell.name] = cell
    return lib


def _scaled(g: Group, name: str, scale: float) -> float | None:
    s = g.simple(name)
    return None if s is None else number(s, g, g.one(name).line, name) * scale


def _voltage_map(top: Group) -> dict[str, float]:
    maps = top.attrs.get("voltage_map", [])
    if not maps:
        return {}
    u = top.one("voltage_unit")
    if u is None or u.is_complex:
        raise top.error("voltage_map without 'voltage_unit : ...'")
    scale = _unit(u.value, "V", top, u.line, "voltage_unit")
    out = {}
    for a in maps:
        if not a.is_complex or len(a.value) != 2:
            raise top.error("voltage_map is not 'voltage_map (name, value)'", a.line)
        out[a.value[0]] = number(a.value[1], top, a.line, "voltage_map") * scale
    return out


def _cell(g: Group, lib: Library, templates: dict[str, Group]) -> Cell:
    if len(g.args) != 1:
        raise g.error("a cell group names one cell")
    for kind in ("bus", "bundle"):
        if g.sub(kind):
            raise g.error(f"holds a '{kind}' group, which this reader does not read",
                          g.sub(kind)[0].line)
    cell = Cell(g.args[0], {}, g.line, g.source)
    for p in g.sub("pin"):
        pin = _pin(p, lib, templates)
        if pin.name in cell.pins:
            raise p.error(f"pin {pin.name} defined twice in cell {cell.name}")
        cell.pins[pin.name] = pin
    return cell


_DIRECTIONS = ("input", "output", "inout", "internal")


def _pin(g: Group, lib: Library, templates: dict[str, Group]) -> Pin:
    if len(g.args) != 1:
        raise g.error("a pin group naming several pins is not read; one pin a group")
    direction = g.simple("direction")
    if direction is not None and direction not in _DIRECTIONS:
        raise g.error(f"direction '{direction}' is none of {', '.join(_DIRECTIONS)}",
                      g.one("direction").line)
    is_pad = g.simple("is_pad")
    if is_pad not in (None, "true", "false"):
        raise g.error(f"is_pad '{is_pad}' is neither true nor false", g.one("is_pad").line)
    c = lib.cap_unit
    return Pin(g.args[0], direction,
               _scaled(g, "capacitance", c), _scaled(g, "rise_capacitance", c),
               _scaled(g, "fall_capacitance", c), _range(g, "rise_capacitance_range", c),
               _range(g, "fall_capacitance_range", c), _scaled(g, "max_capacitance", c),
               _scaled(g, "max_transition", lib.time_unit), is_pad == "true",
               g.simple("function"), g.simple("three_state"),
               [_timing(t, lib, templates) for t in g.sub("timing")], g.line)


def _range(g: Group, name: str, scale: float) -> tuple[float, float] | None:
    v = g.complex(name)
    if v is None:
        return None
    line = g.one(name).line
    if len(v) != 2:
        raise g.error(f"'{name}' holds {len(v)} values, not 2", line)
    return (number(v[0], g, line, name) * scale, number(v[1], g, line, name) * scale)


_TIMING_ATTRS = ("related_pin", "timing_sense", "timing_type")
_SENSES = ("positive_unate", "negative_unate", "non_unate")


def _timing(g: Group, lib: Library, templates: dict[str, Group]) -> Timing:
    # every part of a timing group is read or refused: a condition ('when') or
    # a table left unread would make the arc something else than the file says
    for name, attrs in g.attrs.items():
        if name not in _TIMING_ATTRS:
            raise g.error(f"attribute '{name}' in a timing group is not read by "
                          f"tampad (it reads {', '.join(_TIMING_ATTRS)})", attrs[0].line)
    related = g.simple("related_pin")
    if not related:
        raise g.error("a timing group without related_pin")
    sense = g.simple("timing_sense")
    if sense is not None and sense not in _SENSES:
        raise g.error(f"timing_sense '{sense}' is none of {', '.join(_SENSES)}",
                      g.one("timing_sense").line)
    tables: dict[str, Table] = {}
    for t in g.groups:
        if t.kind not in TABLES:
            raise g.error(f"group '{t.kind}' in a timing group is not read by tampad "
                          f"(it reads {', '.join(TABLES)})", t.line)
        if t.kind in tables:
            raise g.error(f"two {t.kind} tables (lines {tables[t.kind].line} and "
                          f"{t.line})", t.line)
        tables[t.kind] = _table(t, lib, templates)
    return Timing(related, sense, g.simple("timing_type") or "combinational", tables,
                  g.line)


_VARIABLES = ("input_net_transition", "total_output_net_capacitance")


def _table(g: Group, lib: Library, templates: dict[str, Group]) -> Table:
    if len(g.args) != 1:
        raise g.error("a table names one lu_table_template")
    name = g.args[0]
    if name not in templates:
        raise g.error(f"lu_table_template '{name}' is not defined in the library"
                      + (" (a scalar table is not read)" if name == "scalar" else ""))
    tpl = templates[name]
    got = (tpl.simple("variable_1"), tpl.simple("variable_2"))
    if got != _VARIABLES or tpl.one("variable_3") is not None:
        raise tpl.error(f"variables {got[0]} x {got[1]}: tampad reads tables of "
                        f"{_VARIABLES[0]} x {_VARIABLES[1]} only, in that order")
    for key in g.attrs:
        if key not in ("index_1", "index_2", "values"):
            raise g.error(f"attribute '{key}' in a table is not read by tampad",
                          g.attrs[key][0].line)
    if g.groups:
        raise g.error(f"group '{g.groups[0].kind}' in a table is not read by tampad",
                      g.groups[0].line)
    axes = []
    for k, scale in (("index_1", lib.time_unit), ("index_2", lib.cap_unit)):
        src = g if g.one(k) is not None else tpl
        v = src.complex(k)
        if v is None:
            raise g.error(f"no {k}, in the table or in its template '{name}'")
        line = src.one(k).line
        if len(v) != 1:
            raise src.error(f"{k} holds {len(v)} strings, not one list", line)
        axis = np.array(numbers(v[0], src, line, k)) * scale
        if len(axis) > 1 and not np.all(np.diff(axis) > 0):
            raise src.error(f"{k} does not increase", line)
        axes.append(axis)
    rows = g.complex("values")
    if rows is None:
        raise g.error("no values")
    va = g.one("values")
    if len(rows) != len(axes[0]):
        raise g.error(f"values has {len(rows)} rows; index_1 has {len(axes[0])} points",
                      va.line)
    vals, printed = [], []
    for r, (row, line) in enumerate(zip(rows, va.arg_lines)):
        v = numbers(row, g, line, f"values row {r + 1}")
        if len(v) != len(axes[1]):
            raise g.error(f"values row {r + 1} has {len(v)} entries; index_2 has "
                          f"{len(axes[1])} points", line)
        vals.append(v)
        printed.append(tuple(p.strip() for p in row.strip().split(",")))
    own = g.one("index_1") is not None and g.one("index_2") is not None
    return Table(axes[0], axes[1], np.array(vals) * lib.time_unit, name, own, g.line,
                 tuple(printed), lib.time_unit)
