"""A pad's fit in one corner: every entry's polynomial in (iovdd, T), chosen
by AICc, kept as JSON, and the characterisation it gives at any point."""
from __future__ import annotations

import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import __version__
from ..characterise import measure
from ..kits import kit
from ..spec import FIT_IOVDD, FIT_TEMP, NORMALITY_ALPHA, TEMP_RANGE
from . import aicc, design, entries

FORMAT = "tampad fit 1"


class FitFileError(ValueError):
    """A fit file that cannot be read or does not match this tampad's grids."""


def file_name(pad: str, corner: str) -> str:
    return f"{kit.pad(pad).name.lower()}_{corner}_fit.json"


def _grids() -> dict:
    return {"iv": [entries.IV_KNEE, entries.IV_NEAR, entries.IV_NEAR_STEP, entries.IV_FAR,
                   entries.IV_MID],
            "wave_levels": list(entries.WAVE_LEVELS),
            "wave_phases": list(entries.WAVE_PHASES),
            "wave_tail": entries.WAVE_TAIL,
            "iovdd_range": list(FIT_IOVDD), "temp_range": list(FIT_TEMP)}


@dataclass
class Fit:
    pad: str
    corner: str
    vdd: float
    points: list[tuple[float, float]]     # the design (iovdd, T)
    blocks: list[tuple[str, int]]         # entries.layout(pad).blocks
    order: np.ndarray                     # (E,)
    coefficients: list[np.ndarray]        # E arrays
    aicc: np.ndarray                      # (E, orders); nan: no candidate
    orders: tuple[int, ...]
    normal_p: np.ndarray                  # (E,)
    notes: list[str]
    version: str = __version__

    # --- what it gives ---------------------------------------------------------
    def entries_at(self, iovdd: float, temp: float) -> np.ndarray:
        """Every entry at (iovdd, temp): the entries of each order at once."""
        out = np.empty(len(self.order))
        for p, (where, coef) in self._by_order().items():
            out[where] = coef @ aicc.matrix(iovdd, temp, p)
        return out

    def _by_order(self) -> dict[int, tuple[np.ndarray, np.ndarray]]:
        """order -> (the entries of that order, their coefficients as rows)."""
        if getattr(self, "_grouped", None) is None:
            self._grouped = {int(p): (np.flatnonzero(self.order == p),
                                      np.array([self.coefficients[j] for j in
                                                np.flatnonzero(self.order == p)]))
                             for p in np.unique(self.order)}
        return self._grouped

    def conditions(self, iovdd: float, temp: float) -> measure.Conditions:
        return measure.Conditions(self.pad, self.corner, iovdd, self.vdd, temp)

    def characterisation(self, iovdd: float, temp: float) -> measure.Characterisation:
        return entries.characterisation(self.conditions(iovdd, temp),
                                        self.entries_at(iovdd, temp))

    def outside(self, iovdd: float, temp: float) -> list[str]:
        """Why a point is model extrapolation (empty: it is not)."""
        why = []
        lo, hi = TEMP_RANGE
        if not lo <= temp <= hi:
            why.append(f"temperature {temp:g} C is outside {lo:g}..{hi:g} C")
        v = [p[0] for p in self.points]
        if not min(v) - 1e-9 <= iovdd <= max(v) + 1e-9:
            why.append(f"iovdd {iovdd:g} V is outside the fitted {min(v):g}..{max(v):g} V")
        return why

    # --- what it reports -------------------------------------------------------
    def gap(self) -> np.ndarray:
        return aicc.gaps(self.aicc)

    def tables(self) -> list[tuple[str, slice]]:
        out, k = [], 0
        for name, n in self.blocks:
            out.append((name, slice(k, k + n)))
            k += n
        return out

    def summary(self) -> list[dict]:
        """Per table: the orders chosen, the close runner-ups, the D-P pass rate."""
        gap = self.gap()
        out = []
        for name, sl in self.tables():
            o = self.order[sl]
            p = self.normal_p[sl]
            out.append({
                "table": name, "entries": int(sl.stop - sl.start),
                "orders": {int(k): int((o == k).sum()) for k in self.orders if (o == k).any()},
                "gap_below": int((gap[sl] < aicc.AICC_GAP).sum()),
                "least_gap": float(gap[sl].min()),
                "normal_pass": float(np.mean(p[~np.isnan(p)] >= NORMALITY_ALPHA))
                if np.any(~np.isnan(p)) else math.nan})
        return out

    # --- JSON --------------------------------------------------------------------
    def to_json(self) -> dict:
        names = [f"{b}[{k}]" if n > 1 else b for b, n in self.blocks for k in range(n)]
        return {
            "format": FORMAT, "tampad": self.version, "pad": self.pad,
            "corner": self.corner, "vdd": self.vdd, "grids": _grids(),
            "design": [list(p) for p in self.points],
            "orders_tried": list(self.orders), "notes": self.notes,
            "blocks": [list(b) for b in self.blocks],
            "summary": self.summary(),
            "entries": [{"entry": nm, "order": int(p), "coefficients": c.tolist(),
                         "aicc": [None if math.isnan(a) else a for a in row],
                         "gap": None if math.isinf(g) else float(g),
                         "dp_p": None if math.isnan(q) else float(q)}
                        for nm, p, c, row, g, q in zip(names, self.order,
                                                       self.coefficients, self.aicc,
                                                       self.gap(), self.normal_p)]}

    def write(self, out_dir: Path) -> Path:
        out_dir.mkdir(parents=True, exist_ok=True)
        path = out_dir / file_name(self.pad, self.corner)
        tmp = path.with_suffix(".json.tmp")
        tmp.write_text(json.dumps(self.to_json(), indent=1) + "\n")
        tmp.replace(path)
        return path


def fit(chs: list[measure.Characterisation]) -> Fit:
    """Every entry of the characterisations (one pad, one corner) by AICc."""
    c0 = chs[0].cond
    for ch in chs:
        if (ch.cond.pad, ch.cond.corner, ch.cond.vdd) != (c0.pad, c0.corner, c0.vdd):
            raise aicc.FitError("a fit takes one pad in one corner at one core supply")
    lay = entries.layout(c0.pad)
    y = np.array([entries.entries(ch) for ch in chs])
    names = [f"{b}[{k}]" for b, n in lay.blocks for k in range(n)]
    v = [ch.cond.iovdd for ch in chs]
    t = [ch.cond.temp for ch in chs]
    s = aicc.select_many(v, t, y, names)
    return Fit(c0.pad, c0.corner, c0.vdd, list(zip(v, t)), lay.blocks, s.order,
               s.coefficients, s.aicc, s.orders, s.normal_p, s.notes)


def read(path: Path) -> Fit:
    try:
        d = json.loads(Path(path).read_text())
    except (OSError, ValueError) as e:
        raise FitFileError(f"{path}: cannot be read as a fit ({e})") from None
    if not isinstance(d, dict) or d.get("format") != FORMAT:
        raise FitFileError(f"{path}: not a {FORMAT} file")
    try:
        if d["grids"] != _grids():
            raise FitFileError(f"{path}: made on other grids than this tampad's; fit "
                               "again")
        blocks = [tuple(b) for b in d["blocks"]]
        if blocks != [tuple(b) for b in entries.layout(d["pad"]).blocks]:
            raise FitFileError(f"{path}: its tables are not this tampad's for "
                               f"{d['pad']}; fit again")
        es = d["entries"]
        f = Fit(d["pad"], d["corner"], float(d["vdd"]),
                [tuple(map(float, p)) for p in d["design"]], blocks,
                np.array([int(e["order"]) for e in es]),
                [np.array(e["coefficients"], float) for e in es],
                np.array([[math.nan if a is None else a for a in e["aicc"]] for e in es],
                         float),
                tuple(d["orders_tried"]),
                np.array([math.nan if e["dp_p"] is None else e["dp_p"] for e in es],
                         float),
                list(d["notes"]), d["tampad"])
    except (KeyError, TypeError, ValueError) as e:
        if isinstance(e, FitFileError):
            raise
        raise FitFileError(f"{path}: not a whole fit ({type(e).__name__}: {e})") from None
    if len(f.order) != sum(n for _, n in blocks) or any(
            len(c) != aicc.n_coefficients(p) or not np.all(np.isfinite(c))
            for p, c in zip(f.order, f.coefficients)):
        raise FitFileError(f"{path}: its entries do not match its tables")
    return f


def design_conditions(pad: str, corner: str, grid: tuple[int, int] | None = None,
                      interior: int | None = None) -> list[measure.Conditions]:
    return design.conditions(pad, corner, design.points(grid, interior))


def heldout_conditions(pad: str, corner: str) -> list[measure.Conditions]:
    return design.conditions(pad, corner, design.heldout())
