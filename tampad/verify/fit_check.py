"""A fit against fresh ngspice runs at points it never saw (issue 29).

Every table of the fitted model at a held-out point is compared with a fresh
ordinary characterisation there, entry by entry on the same fixed grids
(tampad.fit.entries):

- I-V tables within max(HELDOUT_REL of the fresh current, HELDOUT_ABS);
- each waveform at each phase within HELDOUT_REL of the fresh edge's swing,
  and its anchor crossings in time within max(HELDOUT_REL, DELAY_ABS);
- C_comp, Vinl, Vinh within HELDOUT_REL.

Then the IBIS file written from the fit is played back on loads beside the
fresh transistor pad, as `tampad check` plays any file: within
max(DELAY_REL, DELAY_ABS) (the same limits as HELDOUT_REL and 2 ps).
"""
from __future__ import annotations

import json
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from ..characterise import measure
from ..fit import entries
from ..fit.model import Fit
from ..models import ibis
from ..spec import DELAY_ABS, HELDOUT_ABS, HELDOUT_REL
from . import check, loads


@dataclass
class TableRow:
    """One table at one held-out point: its worst entry."""
    point: str          # the point's conditions
    table: str
    ratio: float        # worst |fit - fresh| / limit
    error: float        # that entry's fit - fresh
    fresh: float        # and its fresh value
    where: str          # which entry
    unit: str

    @property
    def within(self) -> bool:
        return self.ratio <= 1.0


def _limits(name: str, fresh: np.ndarray, swing: float | None) -> tuple[np.ndarray, str]:
    if name in entries.IV_TABLES:
        return np.maximum(HELDOUT_REL * np.abs(fresh), HELDOUT_ABS), "A"
    if name.endswith(" anchors"):
        return np.maximum(HELDOUT_REL * np.abs(fresh), DELAY_ABS), "s"
    if swing is not None:
        return np.full_like(fresh, HELDOUT_REL * swing), "V"
    return HELDOUT_REL * np.abs(fresh), "F" if name == "c_comp" else "V"


def values(pad: str, y: np.ndarray, iovdd: float) -> dict[str, np.ndarray]:
    """Entries as the tables hold them: currents in A, anchor crossings in s
    from the c2p edge, waveforms in V."""
    got = entries.layout(pad).split(y)
    out = {}
    for name, v in got.items():
        if name.endswith(" anchors"):
            out[name] = np.cumsum(np.exp(v))
        elif name in entries.IV_TABLES or name in entries.SCALARS:
            out[name] = v
        else:
            out[name] = v * iovdd
    return out


def table_rows(fit: Fit, fresh: measure.Characterisation,
               y_fit: np.ndarray | None = None) -> list[TableRow]:
    """Every table of the fit at fresh's point against fresh (y_fit: the
    fit's entries there, if already evaluated)."""
    c = fresh.cond
    if y_fit is None:
        y_fit = fit.entries_at(c.iovdd, c.temp)
    a = values(c.pad, y_fit, c.iovdd)
    b = values(c.pad, entries.entries(fresh), c.iovdd)
    x = entries.iv_grid_all(c.iovdd)
    rows = []
    for name, fv in a.items():
        bv = b[name]
        swing = None
        if name not in entries.IV_TABLES and name not in entries.SCALARS \
                and not name.endswith(" anchors"):
            swing = float(abs(bv[-1] - bv[0]))
        lim, unit = _limits(name, bv, swing)
        r = np.abs(fv - bv) / lim
        j = int(np.argmax(r))
        if name in entries.IV_TABLES:
            where = f"at {x[j]:.4g} V"
        elif name.endswith(" anchors"):
            where = f"the {100 * entries.WAVE_LEVELS[j]:g} % crossing"
        elif swing is not None:
            where = f"phase {j}"
        else:
            where = ""
        rows.append(TableRow(c.tag, name, float(r[j]), float(fv[j] - bv[j]),
                             float(bv[j]), where, unit))
    return rows


def heldout_name(pad: str, corner: str) -> str:
    return f"{pad.lower()}_{corner}_heldout.json"


def write_heldout(fit: Fit, rows: list[TableRow], out_dir: Path) -> Path:
    """Every table's worst entry at every held-out point, as JSON."""
    out_dir.mkdir(parents=True, exist_ok=True)
    path = out_dir / heldout_name(fit.pad, fit.corner)
    tmp = path.with_suffix(".json.tmp")
    tmp.write_text(json.dumps({"pad": fit.pad, "corner": fit.corner,
                               "rows": [asdict(r) for r in rows]}, indent=1) + "\n")
    tmp.replace(path)
    return path


def read_heldout(path: Path) -> list[TableRow]:
    return [TableRow(**r) for r in json.loads(Path(path).read_text())["rows"]]


def play_rows(files: list[ibis.IbisFile], conds: list[measure.Conditions],
              lds: list[loads.Load]) -> list[check.Played]:
    """Each file on the loads beside the transistor pad at its conditions (one
    batch for all)."""
    return check.play_many([check.Play(f, c, lds, with_iv=False)
                            for f, c in zip(files, conds)])


def load_files(names: tuple[str, ...], root: Path) -> list[loads.Load]:
    return [loads.read(root / f"{n}.cir") for n in names]
