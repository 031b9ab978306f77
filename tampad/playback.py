"""Rebuild an IBIS [Model] as ngspice B-sources, from the file alone.

Pullup and pulldown currents are scaled by switching coefficients Ku(t), Kd(t),
solved per time point from the two waveforms of each edge; the clamps and
C_comp are always there.  Currents follow IBIS: positive into the pin.
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from . import decks
from .ibis import IbisError, IbisFile, Table

SUBCKT = "ibis_driver"
# Where the 2x2 system is this close to singular (relative to its terms) the
# coefficients of the previous time point are held instead of solved.
SINGULAR = 1e-6


def _pwl_expr(arg: str, t: Table, corner: str, scale: float = 1.0) -> str:
    y = t.cols[corner]
    pts = ", ".join(f"{decks.num(x)},{decks.num(v * scale)}" for x, v in zip(t.x, y))
    # continuation lines keep the deck readable and under ngspice's line limits
    chunks, line = [], ""
    for p in pts.split(", "):
        if len(line) + len(p) > 70:
            chunks.append(line)
            line = ""
        line += ("" if not line else ", ") + p
    chunks.append(line)
    return f"pwl({arg},\n+ " + ",\n+ ".join(chunks) + ")"


def subckt(f: IbisFile, corner: str = "typ") -> str:
    m = f.model
    c = m.c_comp[corner]
    return "\n".join([
        f"* IBIS playback of [Model] {m.name} ({corner}) from {f.file_name}",
        f".subckt {SUBCKT} pad pwr gnd ku kd",
        "* pullup and pulldown, scaled by the switching coefficients",
        "Bpu pad pwr I = v(ku) * " + _pwl_expr("v(pwr)-v(pad)", m.pullup, corner),
        "Bpd pad gnd I = v(kd) * " + _pwl_expr("v(pad)-v(gnd)", m.pulldown, corner),
        "Bpc pad pwr I = " + _pwl_expr("v(pwr)-v(pad)", m.power_clamp, corner),
        "Bgc pad gnd I = " + _pwl_expr("v(pad)-v(gnd)", m.gnd_clamp, corner),
        f"Ccomp pad gnd {decks.num(c)}",
        f".ends {SUBCKT}",
    ]) + "\n"


@dataclass
class Switching:
    t: np.ndarray
    ku: np.ndarray
    kd: np.ndarray
    held: int          # time points where the system was near singular


def switching(f: IbisFile, edge: str, corner: str = "typ") -> Switching:
    m = f.model
    vdd = m.voltage[corner]
    ws = [w for w in m.waveforms if w.edge == edge]
    if len(ws) != 2:
        raise IbisError(f"{f.file_name}: {len(ws)} [{edge.capitalize()} Waveform]s; "
                         "playback needs two (different fixtures)")
    t = np.unique(np.concatenate([w.table.x for w in ws]))
    V = [np.interp(t, w.table.x, w.table.cols[corner]) for w in ws]

    def look(tab, x):
        return np.interp(x, tab.x, tab.cols[corner])

    rows, rhs = [], []
    c = m.c_comp[corner]
    for w, v in zip(ws, V):
        i_fix = (w.v_fixture - v) / w.r_fixture        # from the fixture into the pin
        i_rest = (look(m.gnd_clamp, v) + look(m.power_clamp, vdd - v)
                  + c * np.gradient(v, t))
        rows.append((look(m.pullup, vdd - v), look(m.pulldown, v)))
        rhs.append(i_fix - i_rest)
    ku, kd = np.empty_like(t), np.empty_like(t)
    held = 0
    prev = None
    for j in range(len(t)):
        a = np.array([[rows[0][0][j], rows[0][1][j]], [rows[1][0][j], rows[1][1][j]]])
        b = np.array([rhs[0][j], rhs[1][j]])
        det = a[0, 0] * a[1, 1] - a[0, 1] * a[1, 0]
        size = abs(a[0, 0] * a[1, 1]) + abs(a[0, 1] * a[1, 0])
        if size == 0 or abs(det) < SINGULAR * size:
            if prev is None:
                raise IbisError(f"{f.file_name}: {edge} waveforms give a singular "
                                 "system at their first point")
            held += 1
            ku[j], kd[j] = prev
            continue
        ku[j], kd[j] = np.linalg.solve(a, b)
        prev = (ku[j], kd[j])
    return Switching(t, ku, kd, held)


def pattern(f: IbisFile, t_rise: float, t_fall: float,
            corner: str = "typ") -> tuple[str, str]:
    """PWL sources for Ku and Kd: low, a rising edge at t_rise, falling at t_fall."""
    r, fa = switching(f, "rising", corner), switching(f, "falling", corner)
    if t_rise + r.t[-1] >= t_fall:
        raise IbisError("the rising waveform outlasts the high half of the pattern")
    eps = 1e-13
    ku = [(0.0, r.ku[0]), (t_rise - eps, r.ku[0])]
    kd = [(0.0, r.kd[0]), (t_rise - eps, r.kd[0])]
    ku += [(t_rise + t, k) for t, k in zip(r.t, r.ku)]
    kd += [(t_rise + t, k) for t, k in zip(r.t, r.kd)]
    ku += [(t_fall - eps, r.ku[-1])] + [(t_fall + t, k) for t, k in zip(fa.t, fa.ku)]
    kd += [(t_fall - eps, r.kd[-1])] + [(t_fall + t, k) for t, k in zip(fa.t, fa.kd)]
    return decks.pwl(ku), decks.pwl(kd)


STATES = {"high": (1.0, 0.0), "low": (0.0, 1.0), "off": (0.0, 0.0)}  # (Ku, Kd)
