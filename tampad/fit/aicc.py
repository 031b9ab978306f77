"""The order of a polynomial regression by AICc: use case 2's fits in
(iovdd, T) (select, select_many) and use case 3's split of the Monte Carlo
samples over their process proxies (select_regressors, tampad.fit.split).

As "Determination of optimal polynomial regression function to decompose
on-die systematic and random variations", section on AICc, eq. (4):

    AICc = log(SSR / n) + 1 + 2 (K + 1) / (n - K - 2)

with K the number of coefficients of the full polynomial of total order p in
k variables, K = comb(p + k, k): (p + 1)(p + 2) / 2 in use case 2's two,
(iovdd, T).  Orders FIT_ORDERS are tried; the best has the least AICc (the
paper's next section says the optimal order "maximizes" it, but with eq. (4)
as written the best model has the minimum, as its own sentence on a unique
minimum in AICc says).  An order with n - K - 2 <= 0 is no candidate.  The
minimum must be unique: strictly below every other candidate; a runner-up
nearer than AICC_GAP is flagged.

The variables are scaled before the powers are taken, so that the design
matrix stays well conditioned up to order 6: (iovdd, T) onto -1..1 over the
fit's range (scaled), use case 3's regressors standardised over the samples
(standardised).  Either is an affine map of each variable, which leaves the
space of full polynomials of order p, hence the SSR and the AICc, unchanged:
the scaling changes the coefficients, never the order chosen.
"""
from __future__ import annotations

import itertools
import math
from collections.abc import Callable
from dataclasses import dataclass, field

import numpy as np
from scipy import stats

from ..spec import (AICC_GAP, FIT_IOVDD, FIT_ORDERS, FIT_TEMP, NORMALITY_ALPHA,
                    SYNTHETIC_HITS, SYNTHETIC_SEEDS)


class FitError(ValueError):
    """No order can be chosen: too few points, no unique minimum, bad data."""


def exponents(order: int) -> list[tuple[int, int]]:
    """(i, j) of every term iovdd^i T^j with i + j <= order, lowest first."""
    return [(i, d - i) for d in range(order + 1) for i in range(d, -1, -1)]


def n_coefficients(order: int) -> int:
    return (order + 1) * (order + 2) // 2


def exponents_nd(order: int, k: int) -> list[tuple[int, ...]]:
    """Every multi-index (e_1 .. e_k) with e_1 + .. + e_k <= order, lowest
    degree first; within a degree the greater leading exponent first, so that
    exponents_nd(p, 2) is exponents(p)."""
    if order < 0 or k < 1:
        raise FitError(f"no polynomial of order {order} in {k} variables")
    out = []
    for d in range(order + 1):
        out += sorted((e for e in itertools.product(range(d + 1), repeat=k)
                       if sum(e) == d), reverse=True)
    return out


def n_terms(order: int, k: int) -> int:
    """K of the full polynomial of total order `order` in k variables."""
    return math.comb(order + k, k)


def scaled(vdd: np.ndarray, temp: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    """Both axes onto -1..1 over the fit's range (FIT_IOVDD, FIT_TEMP): the
    design matrix stays well conditioned up to order 6."""
    (v0, v1), (t0, t1) = FIT_IOVDD, FIT_TEMP
    return ((np.asarray(vdd, float) - (v0 + v1) / 2) / ((v1 - v0) / 2),
            (np.asarray(temp, float) - (t0 + t1) / 2) / ((t1 - t0) / 2))


def matrix(vdd, temp, order: int) -> np.ndarray:
    x, t = scaled(vdd, temp)
    return np.stack([x ** i * t ** j for i, j in exponents(order)], axis=-1)


def standardised(x: np.ndarray) -> np.ndarray:
    """Each column of x (n samples x k regressors) as (x - mean) / std over
    the samples (numpy's std, ddof 0); FitError names a column whose samples
    are all equal (no spread: no polynomial in it can be fitted)."""
    x = np.asarray(x, float)
    flat = np.ptp(x, axis=0) == 0
    if flat.any():
        j = int(np.argmax(flat))
        raise FitError(f"regressor column {j}: zero spread (all {len(x)} samples "
                       f"{x[0, j]:.6g})")
    return (x - x.mean(axis=0)) / x.std(axis=0)


def matrix_nd(z: np.ndarray, order: int) -> np.ndarray:
    """The design matrix (n x n_terms(order, k)) of the full polynomial of
    total order `order` in z's k columns (already scaled), its terms as
    exponents_nd."""
    z = np.asarray(z, float)
    powers = [[z[:, m] ** d for d in range(order + 1)] for m in range(z.shape[1])]
    return np.stack([np.prod([powers[m][d] for m, d in enumerate(e)], axis=0)
                     for e in exponents_nd(order, z.shape[1])], axis=-1)


def aicc(ssr, n: int, k: int):
    """Eq. (4), of one SSR or of an array of them; None where n - K - 2 <= 0
    (no candidate).  An SSR of 0 (an exact fit) gives -inf."""
    if n - k - 2 <= 0:
        return None
    with np.errstate(divide="ignore"):
        return np.log(np.asarray(ssr, float) / n) + 1 + 2 * (k + 1) / (n - k - 2)


@dataclass
class Selection:
    order: int
    coefficients: np.ndarray
    aicc: dict[int, float | None]      # every order tried; None: no candidate
    residuals: np.ndarray
    normal_p: float | None = None      # D'Agostino-Pearson p-value (None: n < 8)
    notes: list[str] = field(default_factory=list)

    @property
    def runner_up(self) -> int | None:
        rest = [(a, p) for p, a in self.aicc.items() if a is not None and p != self.order]
        return min(rest)[1] if rest else None

    @property
    def gap(self) -> float:
        """The runner-up's AICc less the chosen one's (inf: no runner-up)."""
        r = self.runner_up
        return math.inf if r is None else self.aicc[r] - self.aicc[self.order]

    @property
    def close(self) -> bool:
        return self.gap < AICC_GAP

    @property
    def normal(self) -> bool | None:
        return None if self.normal_p is None else self.normal_p >= NORMALITY_ALPHA


def select(vdd, temp, y, orders: tuple[int, int] = FIT_ORDERS) -> Selection:
    """Fit every order, choose the least AICc; FitError when no order is a
    candidate or the least is not unique (select_many, one column)."""
    y = np.asarray(y, float)
    if not (len(np.atleast_1d(vdd)) == len(np.atleast_1d(temp)) == len(y)):
        raise FitError("vdd, temp and y differ in length")
    s = select_many(vdd, temp, y[:, None], None, orders)
    scores = {p: None if math.isnan(a) else float(a) for p, a in zip(s.orders, s.aicc[0])}
    return Selection(int(s.order[0]), s.coefficients[0], scores, s.residuals[:, 0],
                     None if math.isnan(s.normal_p[0]) else float(s.normal_p[0]), s.notes)


@dataclass
class Selections:
    """select() over many columns at once: every entry of a pad's tables, over
    the points of (iovdd, T) (select_many) or over the Monte Carlo samples
    (select_regressors)."""
    order: np.ndarray           # (E,) chosen order
    coefficients: list          # E arrays, each of its order's K
    aicc: np.ndarray            # (E, orders) nan where no candidate
    orders: tuple[int, ...]
    normal_p: np.ndarray        # (E,) D'Agostino-Pearson p-value
    notes: list[str]
    residuals: np.ndarray       # (n, E) of the chosen order

    def gap(self) -> np.ndarray:
        return gaps(self.aicc)


def gaps(scores: np.ndarray) -> np.ndarray:
    """Each row's runner-up AICc less its least (nan: no candidate; inf: one
    candidate alone)."""
    a = np.sort(np.where(np.isnan(scores), np.inf, scores), axis=1)
    if a.shape[1] < 2:
        return np.full(len(a), np.inf)
    with np.errstate(invalid="ignore"):
        return a[:, 1] - a[:, 0]


def select_many(vdd, temp, y: np.ndarray, names: list[str] | None = None,
                orders: tuple[int, int] = FIT_ORDERS) -> Selections:
    """Every column of y (n points x E entries) as select() does it."""
    vdd, temp, y = np.asarray(vdd, float), np.asarray(temp, float), np.asarray(y, float)
    if not (np.all(np.isfinite(vdd)) and np.all(np.isfinite(temp))):
        raise FitError("a point's vdd or temp is not a finite number")
    # matrix(), not matrix_nd(): the committed fits of use case 2 hold
    # coefficients on its (iovdd, T) scaling, which model.py evaluates
    return _select_columns(lambda p: matrix(vdd, temp, p), 2, y, names, orders)


def select_regressors(x, y, names: list[str] | None = None,
                      orders: tuple[int, int] = FIT_ORDERS) -> Selections:
    """Every column of y (n samples x E entries) on a full polynomial in the k
    columns of x (n x k regressors), each standardised over the samples; the
    coefficients are on that scaling."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    if x.ndim != 2 or y.ndim != 2 or len(x) != len(y):
        raise FitError(f"x {x.shape} and y {y.shape}: not (n, k) and (n, E) with "
                       "the same n samples")
    if not np.all(np.isfinite(x)):
        j = int(np.argwhere(~np.isfinite(x))[0, 1])
        raise FitError(f"regressor column {j}: a value is not a finite number")
    z = standardised(x)
    return _select_columns(lambda p: matrix_nd(z, p), x.shape[1], y, names, orders)


def _select_columns(design: Callable[[int], np.ndarray], nvar: int, y: np.ndarray,
                    names: list[str] | None, orders: tuple[int, int]) -> Selections:
    """The loop both selectors share: every order of `orders` fitted to every
    column of y by least squares on design(p) (n x n_terms(p, nvar)), each
    column's least AICc chosen."""
    n, e = y.shape
    if not np.all(np.isfinite(y)):
        j = int(np.argwhere(~np.isfinite(y))[0, 1])
        raise FitError(f"entry {names[j] if names else j}: a value is not a finite number")
    tried = tuple(range(orders[0], orders[1] + 1))
    scores = np.full((e, len(tried)), np.nan)
    coefs, resid, notes = {}, {}, []
    for k, p in enumerate(tried):
        kk = n_terms(p, nvar)
        if n - kk - 2 <= 0:
            notes.append(f"order {p}: no candidate ({kk} coefficients, n - K - 2 = "
                         f"{n - kk - 2} <= 0 with {n} points)")
            continue
        a = design(p)
        c, *_ = np.linalg.lstsq(a, y, rcond=None)
        r = y - a @ c
        ssr = np.einsum("ij,ij->j", r, r)
        scores[:, k] = aicc(ssr, n, kk)
        coefs[p], resid[p] = c, r
    if not coefs:
        raise FitError(f"no order of {orders[0]}..{orders[1]} is a candidate with "
                       f"{n} points")
    # the least AICc; a column with none finite has no unique minimum
    a = np.where(np.isnan(scores), np.inf, scores)
    best = a.min(axis=1)
    ties = (a == best[:, None]).sum(axis=1) > 1
    if ties.any():
        j = int(np.argmax(ties))
        raise FitError(f"{'entry ' + names[j] + ': ' if names else ''}no unique "
                       f"minimum of AICc ({best[j]:.6g} at more than one order)")
    pick = np.array(tried)[a.argmin(axis=1)]
    chosen = [coefs[p][:, j].copy() for j, p in enumerate(pick)]
    res = np.take_along_axis(np.stack([resid.get(p, np.full_like(y, np.nan))
                                       for p in tried]),
                             (pick - tried[0])[None, None, :], axis=0)[0]
    normal = np.full(e, np.nan)
    if n >= 8:
        live = np.ptp(res, axis=0) > 0
        if live.any():
            normal[live] = stats.normaltest(res[:, live], axis=0).pvalue
    return Selections(pick, chosen, scores, tried, normal, notes, res)


def planted_order_found(hits: int, seeds: int = SYNTHETIC_SEEDS) -> bool:
    """The synthetic cases' verdict: the planted order found in at least
    SYNTHETIC_HITS of SYNTHETIC_SEEDS seeds."""
    if seeds != SYNTHETIC_SEEDS:
        raise FitError(f"{seeds} seeds, not the {SYNTHETIC_SEEDS} the verdict counts")
    return hits >= SYNTHETIC_HITS
