"""Use case 3: each drive current of the Monte Carlo samples split into a
process part and a random part.

Over the n samples, each table entry (a [Pulldown] or [Pullup] current at one
of the table's points) is regressed on the process proxies of its device type
(Vth, Idlin, Idsat of a reference device with its mismatch off): the process
part is the AICc-chosen full polynomial in those proxies (tampad.fit.aicc.
select_regressors), what the kit's per-sample process parameters explain; the
random part is the residual, what they do not (mismatch and the rest).  The
residual's normality is reported by D'Agostino-Pearson, its sigma with a
chi-square confidence interval (sigma_interval), which holds for a normal
residual.
"""
from __future__ import annotations

from collections.abc import Sequence
from dataclasses import dataclass

import numpy as np
from scipy import stats

from . import aicc


@dataclass
class Split:
    """Per entry (E) over n samples: the order chosen, both parts, their sigmas."""
    order: np.ndarray           # (E,) the AICc-chosen order
    aicc: np.ndarray            # (E, orders) as Selections.aicc; nan: no candidate
    orders: tuple[int, ...]     # the orders tried, aicc's columns
    process: np.ndarray         # (n, E) the chosen polynomial's fitted values
    residual: np.ndarray        # (n, E) y less process: the random part
    sigma_total: np.ndarray     # (E,) std of y, ddof 1
    sigma_process: np.ndarray   # (E,) std of the fitted values, ddof 1
    sigma_random: np.ndarray    # (E,) sqrt(SSR / (n - K)), K of the chosen order
    dof: np.ndarray             # (E,) n - K
    normal_p: np.ndarray        # (E,) D'Agostino-Pearson p of the residual; nan: n < 8
    names: list[str]


def split(x, y, names: Sequence[str] | None) -> Split:
    """Each column of y (n samples x E entries) split over the proxies x (n x k)."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    if y.ndim != 2:
        raise aicc.FitError(f"y {y.shape}: not (n samples, E entries)")
    names = [str(j) for j in range(y.shape[1])] if names is None else list(names)
    if len(names) != y.shape[1]:
        raise aicc.FitError(f"{len(names)} names for {y.shape[1]} entries")
    s = aicc.select_regressors(x, y, names)
    n, k = x.shape
    # the residual is the one of the order's own solve (Selections.residuals):
    # process + residual is y to the last rounding
    process = y - s.residuals
    kk = np.array([aicc.n_terms(int(p), k) for p in s.order])
    dof = n - kk
    ssr = np.einsum("ij,ij->j", s.residuals, s.residuals)
    return Split(order=s.order, aicc=s.aicc, orders=s.orders, process=process,
                 residual=s.residuals, sigma_total=y.std(axis=0, ddof=1),
                 sigma_process=process.std(axis=0, ddof=1),
                 sigma_random=np.sqrt(ssr / dof), dof=dof, normal_p=s.normal_p,
                 names=names)


def sigma_interval(sigma_hat, dof, confidence: float = 0.95):
    """The chi-square interval (lo, hi) of a normal residual's sigma from sigma_hat on dof."""
    if not 0 < confidence < 1:
        raise ValueError(f"confidence {confidence}: not between 0 and 1")
    dof = np.asarray(dof)
    if np.any(dof <= 0):
        raise ValueError(f"dof {dof}: not positive")
    a = 1 - confidence
    s2 = np.asarray(sigma_hat, float) ** 2
    lo = (dof * s2 / stats.chi2.ppf(1 - a / 2, dof)) ** 0.5
    hi = (dof * s2 / stats.chi2.ppf(a / 2, dof)) ** 0.5
    return lo, hi
