"""A fit against fresh ngspice runs at points it never saw (issue 29).

Every table of the fitted model at a held-out point is compared with a fresh
ordinary characterisation there, entry by entry on the same fixed grids
(tampad.fit.entries):

- I-V tables within max(HELDOUT_REL of the fresh current, HELDOUT_ABS);
- each waveform at each phase within HELDOUT_REL of the fresh edge's swing,
  and its anchor crossings in time within max(HELDOUT_REL, DELAY_ABS);
- C_comp, Vinl, Vinh within HELDOUT_REL.

Then the IBIS file written from the fit and the fresh characterisation's own
file are played back on loads beside the fresh transistor pad, as `tampad
check` plays any file: the fit's delays and slews within max(DELAY_REL,
DELAY_ABS) of the transistor's figure (the same 5 % and 2 ps) from the fresh
file's (played_against): the error the fit adds to a fresh characterisation.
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
        elif name in entries.IV_TABLES:
            out[name] = entries.currents(v)
        elif name in entries.SCALARS:
            out[name] = v
        else:
            out[name] = v * iovdd
    return out


def table_rows(fit: Fit, fresh: measure.Characterisation) -> list[TableRow]:
    """Every table of the fit at fresh's point against fresh: the fit's
    characterisation there (what the writers take), read back on the fixed
    grids at the fit's own anchors, against fresh on them."""
    c = fresh.cond
    return compare(c.pad, c.iovdd, c.tag, fitted_entries(fit, c.iovdd, c.temp),
                   entries.entries(fresh))


def fitted_entries(fit: Fit, iovdd: float, temp: float) -> np.ndarray:
    y = fit.entries_at(iovdd, temp)
    return entries.entries(entries.characterisation(fit.conditions(iovdd, temp), y),
                           anchored=y)


def _checked(pad: str, tag: str, y_fit: np.ndarray, y_fresh: np.ndarray) -> None:
    size = entries.layout(pad).size
    if len(y_fit) != size or len(y_fresh) != size:
        raise ValueError(f"{tag}: {len(y_fit)} and {len(y_fresh)} entries, the pad "
                         f"has {size}")


def kind(table: str) -> str:
    """What kind of table: an I-V table or a scalar by its own name, else
    'waveform anchors' or 'waveforms'."""
    if table in entries.IV_TABLES or table in entries.SCALARS:
        return table
    return "waveform anchors" if table.endswith(" anchors") else "waveforms"


def _tables(pad: str, iovdd: float, tag: str, y_fit: np.ndarray, y_fresh: np.ndarray):
    """Each table once: (name, fit values, fresh values, (fit - fresh) / limit
    of each entry, the unit)."""
    _checked(pad, tag, y_fit, y_fresh)
    a = values(pad, y_fit, iovdd)
    b = values(pad, y_fresh, iovdd)
    for name, fv in a.items():
        bv = b[name]
        swing = float(abs(bv[-1] - bv[0])) if kind(name) == "waveforms" else None
        lim, unit = _limits(name, bv, swing)
        r = (fv - bv) / lim
        if not np.all(np.isfinite(r)):
            raise ValueError(f"{tag}: {name}: a value is not a finite number")
        yield name, fv, bv, r, unit


def signed_ratios(pad: str, iovdd: float, tag: str, y_fit: np.ndarray,
                  y_fresh: np.ndarray) -> dict[str, np.ndarray]:
    """Table -> (fit - fresh) / limit of each entry."""
    return {name: r for name, _, _, r, _ in _tables(pad, iovdd, tag, y_fit, y_fresh)}


def compare(pad: str, iovdd: float, tag: str, y_fit: np.ndarray,
            y_fresh: np.ndarray) -> list[TableRow]:
    """Two entry vectors of one pad at one point (entries.layout order),
    table by table: each table's worst entry against its limit."""
    x = entries.iv_grid(iovdd)
    rows = []
    for name, fv, bv, r, unit in _tables(pad, iovdd, tag, y_fit, y_fresh):
        j = int(np.argmax(np.abs(r)))
        k = kind(name)
        if name in entries.IV_TABLES:
            where = f"at {x[j]:.4g} V"
        elif k == "waveform anchors":
            where = f"the {100 * entries.WAVE_LEVELS[j]:g} % crossing"
        elif k == "waveforms":
            where = f"phase {j}"
        else:
            where = ""
        rows.append(TableRow(tag, name, float(abs(r[j])), float(fv[j] - bv[j]),
                             float(bv[j]), where, unit))
    return rows


def histogram(path: Path, ratios: list[np.ndarray], title: str) -> None:
    """Every entry's (fit - fresh) / limit, as a PNG."""
    check._histogram(path, np.concatenate(ratios), title, "(fit - fresh) / limit")


def worst(rows: list[TableRow]) -> TableRow:
    """The row furthest past (or nearest to) its limit."""
    if not rows:
        raise ValueError("no held-out rows to judge")
    return max(rows, key=lambda r: r.ratio)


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


def played_against(fit_row: check.Row, fresh_row: check.Row) -> float:
    """The fit's file's figure against the fresh file's on the same load, in
    units of the check's limit of the transistor's figure (a sense: 0 if they
    agree, inf if not).  Each file plays its own c2p pattern (its half period
    and step follow the file's own probe), so each is taken against the
    transistor run beside it: the difference of their errors."""
    if fit_row.what != fresh_row.what:
        raise ValueError(f"{fit_row.what} and {fresh_row.what}: not the same row")
    if fit_row.unit == "sense":
        return 0.0 if fit_row.model == fresh_row.model else float("inf")
    return abs(fit_row.error - fresh_row.error) / check.edge_limit(fresh_row.transistor)


def load_files(names: tuple[str, ...], root: Path) -> list[loads.Load]:
    return [loads.read(root / f"{n}.cir") for n in names]
