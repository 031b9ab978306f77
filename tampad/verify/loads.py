"""Load files: a SPICE file defining `.subckt load pad iovdd` (ground is node 0).

A load may name nodes to measure at with comment lines `* tampad probe: NODE`
(a node inside the subckt); without one, the pad itself is measured.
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

    @property
    def deck_text(self) -> str:
        """The load as the decks hold it: each lossless line (T element) with
        its breakpoint tolerance rel at TRA_REL unless the load sets one.

        With ngspice's default (rel=1) a line carrying DC sets breakpoints on
        numerical noise in the steady state, each forces a tiny step, the
        noise over that step sets the next one, and the run stops at
        'Timestep too small' (seen: the 4 mA, 16 mA and 30 mA pads into
        line50_split100 and line50_5p at typ 2.5 and 2.8 V and at max).  The
        10 ps step limit of every load deck resolves each edge without them:
        rel = 10, abs = 1e9 and abs = 1e12 give the same delays and slews to
        7 digits, within 0.03 % of a default run that finishes."""
        return _T_LINE.sub(lambda m: m.group(0) if _REL.search(m.group(0))
                           else f"{m.group(0)} rel={TRA_REL:g}", self.text)


# ngspice's lossless line (TRA): relative change of the input slope above which
# it sets a breakpoint one delay later (default 1); see Load.deck_text
TRA_REL = 10.0
_T_LINE = re.compile(r"^[ \t]*t\S*[^\n]*$", re.I | re.M)
_REL = re.compile(r"\brel\s*=", re.I)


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
    probes = []
    for k, m in enumerate(_PROBE.finditer(text)):
        node = m.group(1)
        if node.lower() == "pad":
            probes.append(Probe(f"p{k}", "pad", "pad"))
        else:
            probes.append(Probe(f"p{k}", f"xload.{node}", node))
    return Load(name, text.strip("\n"), probes or [Probe("p0", "pad", "pad")])


def read(path: str | Path) -> Load:
    p = Path(path)
    try:
        text = p.read_text()
    except OSError as e:
        raise LoadError(f"{p}: {e.strerror}") from None
    return parse(p.stem, text)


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
