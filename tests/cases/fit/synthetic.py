"""Writes the synthetic cases of tests/test_fit.py: for each planted order
(2 and 4), SEEDS files order<p>/seed<NN>.csv in the columns `tampad
select-order` reads (vdd,temp,y).

Each file: the design's points (tampad.fit.design.points(), 37), y a full
polynomial in (iovdd, T) of total order p on the fit's scaled axes (both on
-1..1), its coefficients drawn once per order (seed 1000 + p, magnitudes
0.5..1, random signs), plus Gaussian noise of SIGMA, its own seed NN.

    PYTHONPATH=. python3 tests/cases/fit/synthetic.py
"""
from __future__ import annotations

from pathlib import Path

import numpy as np

from tampad.fit import aicc, design, table_csv
from tampad.spec import SYNTHETIC_SEEDS

ORDERS = (2, 4)
SIGMA = 0.1
HERE = Path(__file__).resolve().parent


def coefficients(order: int) -> np.ndarray:
    rng = np.random.default_rng(1000 + order)
    k = aicc.n_coefficients(order)
    return rng.uniform(0.5, 1.0, k) * rng.choice([-1.0, 1.0], k)


def main() -> None:
    pts = design.points()
    v = np.array([p.iovdd for p in pts])
    t = np.array([p.temp for p in pts])
    for order in ORDERS:
        y0 = aicc.matrix(v, t, order) @ coefficients(order)
        d = HERE / f"order{order}"
        d.mkdir(exist_ok=True)
        for seed in range(SYNTHETIC_SEEDS):
            y = y0 + np.random.default_rng(seed).normal(0.0, SIGMA, len(v))
            table_csv.write(d / f"seed{seed:02d}.csv", v, t, y)


if __name__ == "__main__":
    main()
