"""An IBIS file from a fit, at any (iovdd, T), without ngspice: the fit gives
the point's characterisation and the usual writer builds the file from it."""
from __future__ import annotations

from pathlib import Path

from ..kits import kit
from ..models import generate, ibis, quality
from .model import Fit

ORIGIN = """\
Computed by tampad from a fit, without an ngspice run at this point: every \
table entry is a polynomial in (iovdd, T), its total order 1 to 6 chosen by \
AICc, fitted to {n} ordinary characterisations of this pad at iovdd \
{v0:g}..{v1:g} V and {t0:g}..{t1:g} C in the {corner} corner's kit sections \
({mos}, {res}, {dio}) at core supply vdd = {vdd:.4g} V. Each of those was \
made with ngspice-45 from the kit's transistor netlist ({netlist}), as tampad \
ibis makes a file; no number is taken from a datasheet or a shipped library.
Core supply vdd = {vdd:.4g} V (not an IBIS rail); the pad supply iovdd is the \
Voltage Range.
{extrapolation}"""


def origin(f: Fit, fit_name: str, outside: list[str]) -> str:
    sec = kit.corner(f.corner)
    v = [p[0] for p in f.points]
    t = [p[1] for p in f.points]
    ext = "".join(f"Model extrapolation: {w}; the fit is used beyond its data.\n"
                  for w in outside)
    return ORIGIN.format(n=len(f.points), v0=min(v), v1=max(v), t0=min(t), t1=max(t),
                         corner=f.corner, mos=sec["mos"], res=sec["res"],
                         dio=sec["dio"], vdd=f.vdd, netlist=kit.IO_NETLIST,
                         extrapolation=ext) + \
        f"tampad.fit = {fit_name}\n" + \
        (f"tampad.extrapolation = {'; '.join(outside)}\n" if outside else "")


def ibis_text(f: Fit, iovdd: float, temp: float, fit_name: str) -> str:
    ch = f.characterisation(iovdd, temp)
    return quality.stated(ibis.write(generate.build(
        ch, origin=origin(f, fit_name, f.outside(iovdd, temp)))))


def write(f: Fit, iovdd: float, temp: float, fit_name: str, out_dir: Path) -> Path:
    return write_text(f, ibis_text(f, iovdd, temp, fit_name), out_dir)


def write_text(f: Fit, text: str, out_dir: Path) -> Path:
    """The file's text, written atomically under the name tampad ibis gives it."""
    out_dir.mkdir(parents=True, exist_ok=True)
    path = out_dir / generate.file_name(f.pad, f.corner)
    tmp = path.with_suffix(".ibs.tmp")
    tmp.write_text(text)
    tmp.replace(path)
    return path
