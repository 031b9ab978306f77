"""Writes the synthetic cases of tests/test_mc_split.py: for each noise
(gauss, exponential), SEEDS files <noise>/seed<NN>.csv in the columns
x1,x2,x3,y (a header, then one Monte Carlo sample a line).

Each file: N samples of 3 regressors drawn N(0, 1) (seed NN, the same x in
both folders), y a full polynomial of total order ORDER in the regressors
standardised over the samples (tampad.fit.aicc.standardised), its
coefficients drawn once per order (seed 2000 + order, magnitudes 0.5..1,
random signs), plus noise of sigma SIGMA, its own seed 1000 + NN: Gaussian in
gauss/, exponential in exponential/ (scale SIGMA, less its mean SIGMA: as
wide, but skewed).  Numbers as %.9g, which keeps the files small.

    PYTHONPATH=. python3 tests/cases/mc/synthetic.py
"""
from __future__ import annotations

from pathlib import Path

import numpy as np

from tampad.fit import aicc
from tampad.spec import SYNTHETIC_SEEDS

N = 100
K = 3
ORDER = 2
SIGMA = 0.05
NOISES = ("gauss", "exponential")
HERE = Path(__file__).resolve().parent


def coefficients(order: int, k: int = K) -> np.ndarray:
    rng = np.random.default_rng(2000 + order)
    kk = aicc.n_terms(order, k)
    return rng.uniform(0.5, 1.0, kk) * rng.choice([-1.0, 1.0], kk)


def noise(kind: str, seed: int) -> np.ndarray:
    rng = np.random.default_rng(1000 + seed)
    if kind == "gauss":
        return rng.normal(0.0, SIGMA, N)
    return rng.exponential(SIGMA, N) - SIGMA


def write(path: Path, x: np.ndarray, y: np.ndarray) -> None:
    lines = [",".join(f"x{j + 1}" for j in range(x.shape[1])) + ",y"]
    lines += [",".join("%.9g" % v for v in (*row, yy)) for row, yy in zip(x, y)]
    path.write_text("\n".join(lines) + "\n")


def main() -> None:
    c = coefficients(ORDER)
    for kind in NOISES:
        d = HERE / kind
        d.mkdir(exist_ok=True)
        for seed in range(SYNTHETIC_SEEDS):
            x = np.random.default_rng(seed).normal(0.0, 1.0, (N, K))
            y = aicc.matrix_nd(aicc.standardised(x), ORDER) @ c + noise(kind, seed)
            write(d / f"seed{seed:02d}.csv", x, y)


if __name__ == "__main__":
    main()
