"""Use case 3: a merged file's min and max columns widened by the measured
random spread (record -> writer).

The rule: the min and the max column of [Pulldown] and [Pullup] each move
MC_WIDEN_SIGMA times sigma_random farther from the typ column, on the side
of typ the column lies (its median side between the rails).  sigma_random
is the split's residual (tampad.fit.split) at each table point between the
rails, 0 to VDD on the table's axis, where the driver works: the spread the
process proxies do not explain, the device mismatch.  Beyond the rails the
output transistors work as the pad's clamps with the diodes, which have no
statistics, and a point's sigma there mixes in what the table does not hold
(the off state is subtracted at typ): the sigma at the nearer rail is held
instead.  One side a column, never a side a point: where a column crosses
typ, a side a point would jump by twice the widening and break the table's
monotony (on the 4 mA pad's [Pullup] min at 3.3 V it did).  The process part
is not added: the kit's slow and fast sections move every process parameter
together and lie several process sigma outside the samples (each run
measures by how much, tampad.verify.mc_check), so the corners hold it.
"""
from __future__ import annotations

import copy

import numpy as np

from ..spec import MC_WIDEN_SIGMA
from .ibis import IbisError, IbisFile

TABLES = ("Pulldown", "Pullup")


def side(col: np.ndarray, typ: np.ndarray, inside: np.ndarray) -> float:
    """The side of typ a column lies on between the rails: +1 or -1."""
    d = float(np.sign(np.median((col - typ)[inside])))
    if d == 0:
        raise IbisError("a column lies on typ between the rails: no side to widen")
    return d


def widen(f: IbisFile, sigma: dict[str, tuple[np.ndarray, np.ndarray]],
          note: str, k: float = MC_WIDEN_SIGMA) -> IbisFile:
    """A copy of a merged file with every [Model]'s [Pulldown] and [Pullup]
    min and max columns widened by k sigma; sigma: table -> (x on the
    table's own axis between the rails, ascending; sigma at x), held at its
    ends beyond them.  note: the paragraph [Notes] gains (the seed, the
    samples, the rule)."""
    if "corners" not in f.facts:
        raise IbisError(f"{f.file_name}: a single-corner file has no min and max "
                        "columns to widen (widen the merged file)")
    if set(sigma) != set(TABLES):
        raise ValueError(f"sigma for {sorted(sigma)}, not {list(TABLES)}")
    g = copy.deepcopy(f)
    for m in g.models:
        if not m.drives:
            continue
        for kw, t in m.iv_tables().items():
            if kw not in sigma:
                continue
            x, s = (np.asarray(a, float) for a in sigma[kw])
            if len(x) < 2 or np.any(s < 0) or not np.all(np.diff(x) > 0):
                raise ValueError(f"[{kw}]: sigma must be >= 0 on an ascending axis")
            at = k * np.interp(t.x, x, s)
            inside = (t.x >= x[0]) & (t.x <= x[-1])
            for c in ("min", "max"):
                col = t.cols[c]
                if col is None:
                    raise IbisError(f"[Model] {m.name}: [{kw}] has no {c} column")
                t.cols[c] = col + side(col, t.typ, inside) * at
    g.notes = f.notes.rstrip("\n") + "\n\n" + note.strip() + "\n"
    return g


def band_holds(t_min: np.ndarray, t_typ: np.ndarray, t_max: np.ndarray,
               weak: np.ndarray, strong: np.ndarray) -> np.ndarray:
    """Where a table's min column is at least as weak as `weak` and its max
    column at least as strong as `strong` (each by magnitude on typ's side
    of zero): the quantiles the widened columns claim to hold."""
    side = np.sign(t_typ)
    return ((t_min - weak) * side <= 0) & ((t_max - strong) * side >= 0)
