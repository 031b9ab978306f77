"""Load files: a SPICE file defining `.subckt load pad iovdd` (ground is node 0).

A load may name nodes to measure at with comment lines `* tampad probe: NODE`
(a node inside the subckt); without one, the pad itself is measured.

A load stands for a board: each of its elements runs at the load's own
temperature (LOAD_TEMP unless `tampad check --load-temp` says), written on
the element as temp=, in every deck that holds the load.  The deck's .temp
is the corner's, for the pad's own devices alone.  So a load brings every
subcircuit and model it uses (the model's deck holds no kit), and sets no
temperature of its own.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

from ..characterise import decks, ngspice
from ..characterise.measure import Conditions
from ..models.tables import RAMP_SPAN
from ..models.variants import LoadFigures
from ..spec import LOAD_TEMP


class LoadError(ValueError):
    """A load file that cannot be used."""


@dataclass
class Probe:
    tag: str
    node: str      # as the deck names it
    label: str     # as the user named it


@dataclass
class Load:
    name: str
    text: str
    probes: list[Probe]
    temp: float = LOAD_TEMP    # C, every element's (the module's docstring)

    @property
    def deck_text(self) -> str:
        """The load as the decks hold it: every element that has a
        temperature at the load's own (held_at), and each lossless line (T
        element) with its breakpoint tolerance rel at TRA_REL unless the load
        sets one.

        With ngspice's default (rel=1) a line carrying DC sets breakpoints on
        numerical noise in the steady state, each forces a tiny step, the
        noise over that step sets the next one, and the run stops at
        'Timestep too small' (seen: the 4 mA, 16 mA and 30 mA pads into
        line50_split100 and line50_5p at typ 2.5 and 2.8 V and at max).  The
        10 ps step limit of every load deck resolves each edge without them:
        rel = 10, abs = 1e9 and abs = 1e12 give the same delays and slews to
        7 digits, within 0.03 % of a default run that finishes."""
        lines = _T_LINE.sub(lambda m: m.group(0) if _REL.search(m.group(0))
                            else f"{m.group(0)} rel={TRA_REL:g}", self.text)
        return held_at(lines, self.temp)

    def at(self, temp: float) -> "Load":
        """The same load on a board at temp C."""
        if not math.isfinite(temp) or temp <= ABSOLUTE_ZERO:
            raise LoadError(f"{self.name}: a load temperature of {temp:g} C: give a "
                            f"finite temperature above {ABSOLUTE_ZERO:g} C")
        return Load(self.name, self.text, self.probes, temp)


ABSOLUTE_ZERO = -273.15   # C


# ngspice's lossless line (TRA): relative change of the input slope above which
# it sets a breakpoint one delay later (default 1); see Load.deck_text
TRA_REL = 10.0
_T_LINE = re.compile(r"^[ \t]*t\S*[^\n]*$", re.I | re.M)
_REL = re.compile(r"\brel\s*=", re.I)


# --- the load's temperature ----------------------------------------------------------

# Elements whose temperature ngspice 45 sets per instance (temp=): resistor,
# capacitor and inductor (their tc1/tc2), diode, BJT, JFET, MOSFET and the
# B source (its tc1/tc2).  A subcircuit instance takes none (ngspice reads
# temp= on an X line as a parameter the subcircuit lacks and stops), so the
# elements inside the load's own subcircuits carry it, line by line.
TEMP_ELEMENTS = "rcldqjmb"
# Elements with no temperature at all: sources, controlled sources, lines,
# coupling, switches, and subcircuit instances (whose elements carry theirs).
# Any other kind (XSPICE, OSDI, ...) is refused: its temperature could not
# be held at the load's on both sides.
NO_TEMP_ELEMENTS = "viefghtoksw" + "x"
_OWN_TEMP = re.compile(r"\sd?temp\s*=", re.I)
# ngspice's inline comments: ';' anywhere, '$' or '//' after a blank
_INLINE = re.compile(r";|\s\$|\s//")


def _statements(text: str) -> list[list[int]]:
    """The text's lines grouped into statements: each element or dot line
    with the '+' lines that continue it (comment and blank lines between
    them skipped), as line indices."""
    out: list[list[int]] = []
    for k, ln in enumerate(text.split("\n")):
        s = ln.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+") and out:
            out[-1].append(k)
        else:
            out.append([k])
    return out


def held_at(text: str, temp: float) -> str:
    """The load's text with temp= on every element that has a temperature
    (TEMP_ELEMENTS), at the end of its statement (before an inline comment)."""
    lines = text.split("\n")
    for st in _statements(text):
        if lines[st[0]].strip()[0].lower() not in TEMP_ELEMENTS:
            continue
        k = st[-1]
        c = _INLINE.search(lines[k])
        cut = c.start() if c else len(lines[k].rstrip())
        head, tail = lines[k][:cut].rstrip(), lines[k][cut:].strip()
        lines[k] = f"{head} temp={decks.num(temp)}" + (f" {tail}" if tail else "")
    return "\n".join(lines)


def _temperature_problem(name: str, text: str) -> str | None:
    """Why the load's elements could not be held at the load's temperature
    (None: they can)."""
    lines = text.split("\n")
    subs = {m.group(1).lower() for m in _SUB.finditer(text)}
    for st in _statements(text):
        words = " ".join(_INLINE.split(lines[k])[0].strip().lstrip("+")
                         for k in st).split()
        kind = words[0][0].lower()
        if kind == ".":
            continue
        if kind not in TEMP_ELEMENTS + NO_TEMP_ELEMENTS:
            return (f"{name}: '{words[0]}': the check cannot hold this kind of "
                    "element at the load's temperature (elements that take one: "
                    f"{', '.join(TEMP_ELEMENTS.upper())})")
        if _OWN_TEMP.search(" ".join(words)):
            return (f"{name}: '{words[0]}' sets its own temperature ('temp=' or "
                    "'dtemp='); every element of a load runs at the load's "
                    "(--load-temp)")
        if kind == "x":
            # X name nodes... subckt [params:] [name=value ...]
            plain = [w for w in words if "=" not in w and w.lower() != "params:"]
            if plain[-1].lower() not in subs:
                return (f"{name}: '{words[0]}' uses the subcircuit '{plain[-1]}', "
                        "which the load does not define: a load brings every "
                        "subcircuit it uses, so both decks hold the same load")
    return None


_SUB = re.compile(r"^\s*\.subckt\s+(\S+)\s+(.*)$", re.I | re.M)
_ENDS = re.compile(r"^\s*\.ends\b", re.I | re.M)
_PROBE = re.compile(r"^\*\s*tampad\s+probe:\s*(\S+)\s*$", re.I | re.M)
_FORBIDDEN = re.compile(r"^\s*\.(tran|dc|ac|op|control|end)\b(?!s)", re.I | re.M)


def parse(name: str, text: str) -> Load:
    subs = [m for m in _SUB.finditer(text)]
    loads = [m for m in subs if m.group(1).lower() == "load"]
    if len(loads) != 1:
        raise LoadError(f"{name}: needs exactly one '.subckt load pad iovdd' "
                        f"(found {len(loads)})")
    ports = loads[0].group(2).split()
    ports = [p for p in ports if "=" not in p]
    if [p.lower() for p in ports] != ["pad", "iovdd"]:
        raise LoadError(f"{name}: '.subckt load' must have the ports 'pad iovdd', "
                        f"has '{' '.join(ports)}'")
    if len(_ENDS.findall(text)) != len(subs):
        raise LoadError(f"{name}: every .subckt needs its .ends")
    bad = _FORBIDDEN.search(text)
    if bad:
        raise LoadError(f"{name}: a load holds circuit elements only, not "
                        f"'{bad.group(0).strip()}'")
    why = _temperature_problem(name, text)
    if why:
        raise LoadError(why)
    probes = []
    for k, m in enumerate(_PROBE.finditer(text)):
        node = m.group(1)
        if node.lower() == "pad":
            probes.append(Probe(f"p{k}", "pad", "pad"))
        else:
            probes.append(Probe(f"p{k}", f"xload.{node}", node))
    return Load(name, text.strip("\n"), probes or [Probe("p0", "pad", "pad")])


def read(path: str | Path, temp: float = LOAD_TEMP) -> Load:
    """A load file, on a board at temp C."""
    p = Path(path)
    try:
        text = p.read_text()
    except OSError as e:
        raise LoadError(f"{p}: {e.strerror}") from None
    return parse(p.stem, text).at(temp)


def capacitor(c: float) -> Load:
    """A lumped capacitor to ground, as the kit's Liberty loads the pad."""
    pf = f"{c * 1e12:g}"
    return parse(f"cap_{pf}p", f".subckt load pad iovdd\nCl pad 0 {pf}p\n.ends load\n")


def fixture(r: float, v: float, c: float = 0.0) -> Load:
    """An IBIS waveform fixture as a load: R to a fixed V, C to ground."""
    name = f"fixture_{r:g}R_{v:g}V" + (f"_{c * 1e12:g}pF" if c else "")
    text = [".subckt load pad iovdd", f"Rfix pad fix {r:.9g}", f"Vfix fix 0 {v:.9g}"]
    if c:
        text.append(f"Cfix pad 0 {c:.9g}")
    return parse(name, "\n".join(text + [".ends load"]) + "\n")


# --- the load as the pad sees it: the figures the variant rule reads -----------

# A load that conducts less than this at DC has no DC path worth the name.
R_OPEN = 1e6
# Where a load's capacitance is read: a line of a few ns is lumped here.
F_CAP = 1e6


# The knee frequency of an edge is 0.5 / its 10-90 % time, this part of a
# linear edge's swing.
KNEE_SPAN = 0.8


def knee_frequency(ramp_dt: float) -> float:
    """The knee of an edge whose [Ramp] time (RAMP_SPAN of a linear edge's
    swing) is ramp_dt."""
    return 0.5 / (ramp_dt / RAMP_SPAN * KNEE_SPAN)


def zload_deck(load: Load, cond: Conditions, f_knee: float) -> ngspice.Deck:
    return decks.deck(
        "zload.cir.j2", f"load figures of {load.name}: {cond.tag}",
        driver={"kind": "none"}, load_name=load.name, load_text=load.deck_text,
        load_temp=decks.num(load.temp),
        f_knee=decks.num(f_knee), f_lo=decks.num(f_knee / 2),
        f_hi=decks.num(2 * f_knee), f_cap=decks.num(F_CAP),
        f_cap_lo=decks.num(F_CAP / 2), f_cap_hi=decks.num(F_CAP * 2),
        measures=("i_lo", "i_hi", "z_knee", "lnz_band", "c_load"), **cond.common)


def figures(r: ngspice.Result, iovdd: float, f_knee: float) -> LoadFigures:
    # i(Vpad) flows into the pad node from the source: the load draws -i
    i_lo, i_hi = -r.measures["i_lo"], -r.measures["i_hi"]
    g = (i_hi - i_lo) / iovdd
    if g <= 1 / R_OPEN:
        r_th, v_th = math.inf, math.nan
    else:
        r_th = 1 / g
        v_th = -i_lo * r_th
    return LoadFigures(r_th, v_th, math.exp(r.measures["lnz_band"]), f_knee)


def capacitance(r: ngspice.Result) -> float:
    """The load's capacitance at F_CAP from its zload run (0 if it looks
    inductive there)."""
    return max(0.0, r.measures["c_load"])
