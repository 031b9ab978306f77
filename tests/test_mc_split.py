"""Use case 3 (issue 39): each drive current of the Monte Carlo samples split
into a process part (an AICc-chosen polynomial in the process proxies,
tampad.fit.aicc.select_regressors) and a random residual (tampad.fit.split).
Cheap: no ngspice run.

- the synthetic cases of tests/cases/mc (3 regressors, 100 samples, planted
  order 2, 50 seeds; Gaussian and exponential noise of sigma 0.05): the
  planted order found, the true sigma inside the 95 % chi-square interval of
  the residual's sigma, the exponential residual flagged non-normal and the
  Gaussian one flagged at about the test's 5 % rate;
- the candidates at n - K - 2 = 0 and 1 in three regressors, a regressor with
  no spread, the least AICc chosen on unequal entries in both column orders;
- select_many (use case 2) as it was before the selectors shared their loop;
- sigma_interval's edges against scipy's chi-square.
"""
from __future__ import annotations

import math
import shutil
import subprocess
import sys

import numpy as np
import pytest
from scipy import stats

from tampad import spec
from tampad.fit import aicc, split, table_csv

from conftest import CASES, ROOT

MC_CASES = CASES / "mc"
FIT_CASES = CASES / "fit"
# the numbers, not tampad.spec's: a changed spec value fails here
SEEDS = 50
SAMPLES = 100
SIGMA = 0.05
PLANTED = 2
AT_LEAST = 45            # of SEEDS: order found, sigma covered, skew flagged
GAUSS_FLAGGED_AT_MOST = 5  # of SEEDS at a 5 % test: about 2.5 expected
NOISES = ("gauss", "exponential")
HEADER = "x1,x2,x3,y"


def read(path) -> tuple[np.ndarray, np.ndarray]:
    """x (n, 3) and y (n, 1) of one synthetic file."""
    assert path.read_text().split("\n", 1)[0] == HEADER, path.name
    a = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    return a[:, :3], a[:, 3:]


@pytest.fixture(scope="module")
def splits() -> dict[str, list[split.Split]]:
    """noise -> the split of each seed's file, seed order."""
    out = {}
    for kind in NOISES:
        files = sorted((MC_CASES / kind).glob("seed*.csv"))
        assert len(files) == SEEDS, f"{kind}: {len(files)} seeds"
        out[kind] = []
        for f in files:
            x, y = read(f)
            assert x.shape == (SAMPLES, 3)
            out[kind].append(split.split(x, y, [f"{kind}/{f.name}"]))
    return out


# --- the synthetic cases -----------------------------------------------------------------

@pytest.mark.proves("uc3.split")
def test_the_planted_order_in_45_of_50_seeds(splits):
    for kind, ss in splits.items():
        hits = sum(int(s.order[0]) == PLANTED for s in ss)
        misses = [f"{s.names[0]}: order {s.order[0]}" for s in ss if s.order[0] != PLANTED]
        print(f"{kind}: planted order {PLANTED} found in {hits} of {SEEDS}", *misses,
              sep="\n  ")
        assert aicc.planted_order_found(hits, SEEDS), f"{kind}: {hits} of {SEEDS}"


@pytest.mark.proves("uc3.split")
def test_the_true_sigma_in_the_95_percent_interval_in_45_of_50_seeds(splits):
    covered = []
    for s in splits["gauss"]:
        lo, hi = split.sigma_interval(s.sigma_random[0], s.dof[0], 0.95)
        covered.append(bool(lo <= SIGMA <= hi))
    print(f"gauss: sigma {SIGMA} inside the 95 % interval in {sum(covered)} of {SEEDS}")
    assert sum(covered) >= AT_LEAST


@pytest.mark.proves("uc3.normality")
def test_the_exponential_residual_flagged_and_the_gaussian_at_its_rate(splits):
    flagged = {kind: sum(bool(s.normal_p[0] < spec.NORMALITY_ALPHA) for s in ss)
               for kind, ss in splits.items()}
    print(f"flagged non-normal at {spec.NORMALITY_ALPHA}: {flagged}")
    assert flagged["exponential"] >= AT_LEAST
    assert flagged["gauss"] <= GAUSS_FLAGGED_AT_MOST


def test_the_synthetic_cases_are_what_their_script_writes(tmp_path):
    """tests/cases/mc/synthetic.py rewrites every file as committed."""
    (tmp_path / "mc").mkdir()
    shutil.copy(MC_CASES / "synthetic.py", tmp_path / "mc")
    r = subprocess.run([sys.executable, str(tmp_path / "mc" / "synthetic.py")],
                       cwd=ROOT, env={"PYTHONPATH": str(ROOT), "PATH": "/usr/bin:/bin"},
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    written = sorted(p.relative_to(tmp_path / "mc") for p in
                     (tmp_path / "mc").glob("*/seed*.csv"))
    assert written == sorted(p.relative_to(MC_CASES) for p in
                             MC_CASES.glob("*/seed*.csv"))
    assert len(written) == len(NOISES) * SEEDS
    for f in sorted(MC_CASES.glob("*/seed*.csv")):
        assert (tmp_path / "mc" / f.parent.name / f.name).read_bytes() == f.read_bytes()


# --- the split ---------------------------------------------------------------------------

def test_the_split_adds_up():
    x, y = read(MC_CASES / "gauss" / "seed00.csv")
    y = np.hstack([y, 2 * y[::-1]])            # a second, different entry
    s = split.split(x, y, ["a", "b"])
    n = len(y)
    assert s.names == ["a", "b"] and s.process.shape == s.residual.shape == y.shape
    assert np.allclose(s.process + s.residual, y, rtol=0, atol=1e-12)
    kk = np.array([aicc.n_terms(int(p), 3) for p in s.order])
    assert list(s.dof) == list(n - kk)
    ssr = (s.residual ** 2).sum(axis=0)
    assert s.sigma_random == pytest.approx(np.sqrt(ssr / (n - kk)), rel=1e-12)
    assert s.sigma_total == pytest.approx(y.std(axis=0, ddof=1), rel=1e-12)
    assert s.sigma_process == pytest.approx(s.process.std(axis=0, ddof=1), rel=1e-12)
    # the polynomial holds a constant term: the squares add up about the mean
    assert (n - 1) * s.sigma_total ** 2 == pytest.approx(
        (n - 1) * s.sigma_process ** 2 + ssr, rel=1e-9)
    assert s.normal_p == pytest.approx(stats.normaltest(s.residual, axis=0).pvalue,
                                       rel=1e-12)
    assert s.aicc.shape == (2, len(s.orders)) and s.orders == (1, 2, 3, 4, 5, 6)


def test_the_split_needs_a_name_per_entry():
    x, y = read(MC_CASES / "gauss" / "seed00.csv")
    with pytest.raises(aicc.FitError, match="2 names for 1 entries"):
        split.split(x, y, ["a", "b"])
    assert split.split(x, y, None).names == ["0"]


def test_the_standardisation_leaves_the_choice_alone():
    """An affine map of each regressor spans the same polynomials."""
    x, y = read(MC_CASES / "gauss" / "seed01.csv")
    a = aicc.select_regressors(x, y)
    b = aicc.select_regressors(x * [1e-3, -50.0, 7.0] + [0.4, 900.0, -3.0], y)
    assert list(a.order) == list(b.order)
    assert np.allclose(a.aicc, b.aicc, rtol=0, atol=1e-9)
    z = aicc.standardised(x)
    assert np.allclose(z.mean(axis=0), 0, atol=1e-12)
    assert np.allclose(z.std(axis=0), 1, rtol=1e-12)


# --- the candidates, the regressors, the least AICc ---------------------------------------

def test_the_terms_in_k_variables():
    assert [aicc.n_terms(p, 3) for p in range(1, 7)] == [4, 10, 20, 35, 56, 84]
    assert [aicc.n_terms(p, 2) for p in range(7)] == [aicc.n_coefficients(p)
                                                      for p in range(7)]
    for k in (1, 2, 3, 4):
        for p in range(7):
            e = aicc.exponents_nd(p, k)
            assert len(e) == len(set(e)) == aicc.n_terms(p, k)
            assert all(len(t) == k and min(t) >= 0 for t in e)
            degrees = [sum(t) for t in e]
            assert degrees == sorted(degrees) and max(degrees) == p
    assert aicc.exponents_nd(2, 3)[:4] == [(0, 0, 0), (1, 0, 0), (0, 1, 0), (0, 0, 1)]
    # use case 2's term order is the two-variable case of the general one
    assert all(aicc.exponents_nd(p, 2) == aicc.exponents(p) for p in range(7))


def test_the_design_matrix_is_the_polynomial():
    z = np.array([[2.0, -1.0, 0.5], [3.0, 0.25, -2.0]])
    m = aicc.matrix_nd(z, 2)
    want = [[a ** i * b ** j * c ** k for i, j, k in aicc.exponents_nd(2, 3)]
            for a, b, c in z]
    assert m.shape == (2, 10) and np.allclose(m, want, rtol=1e-15)


@pytest.mark.parametrize("n,candidate", [(12, False), (13, True)])
def test_an_order_with_n_minus_k_minus_2_at_most_0_is_no_candidate(n, candidate):
    """Order 2 in 3 regressors: K = 10, n - K - 2 = 0 at 12 samples, 1 at 13."""
    assert aicc.n_terms(2, 3) == 10 and n - 10 - 2 == (1 if candidate else 0)
    rng = np.random.default_rng(7)
    x = rng.normal(size=(n, 3))
    y = x @ np.array([1.0, 0.5, -0.5]) + rng.normal(0, 0.05, n)
    s = aicc.select_regressors(x, y[:, None])
    assert s.orders == (1, 2, 3, 4, 5, 6)
    assert (not math.isnan(s.aicc[0, 1])) == candidate
    assert not math.isnan(s.aicc[0, 0]) and np.isnan(s.aicc[0, 2:]).all()
    said = [t for t in s.notes if t.startswith("order 2:")]
    assert bool(said) != candidate
    assert not said or "n - K - 2 = 0 <= 0 with 12 points" in said[0]


def test_too_few_samples_for_any_order_fails():
    """Order 1 in 3 regressors: K = 4, no candidate at 6 samples."""
    x = np.random.default_rng(1).normal(size=(6, 3))
    with pytest.raises(aicc.FitError, match="no order"):
        aicc.select_regressors(x, np.arange(6.0)[:, None])


@pytest.mark.parametrize("column", [0, 1, 2])
def test_a_regressor_without_spread_fails_naming_its_column(column):
    rng = np.random.default_rng(5)
    x = rng.normal(size=(40, 3))
    x[:, column] = 0.7
    y = rng.normal(size=(40, 2))
    with pytest.raises(aicc.FitError, match=f"regressor column {column}: zero spread"):
        aicc.select_regressors(x, y, ["a", "b"])
    with pytest.raises(aicc.FitError, match=f"regressor column {column}: zero spread"):
        split.split(x, y, ["a", "b"])


def test_bad_input_is_named():
    rng = np.random.default_rng(6)
    x, y = rng.normal(size=(40, 3)), rng.normal(size=(40, 2))
    bad = x.copy()
    bad[3, 2] = math.nan
    with pytest.raises(aicc.FitError, match="regressor column 2: a value is not a finite"):
        aicc.select_regressors(bad, y)
    bad = y.copy()
    bad[3, 1] = math.inf
    with pytest.raises(aicc.FitError, match="entry b: a value is not a finite"):
        aicc.select_regressors(x, bad, ["a", "b"])
    with pytest.raises(aicc.FitError, match="same n samples"):
        aicc.select_regressors(x[:-1], y)


@pytest.mark.parametrize("swap", [False, True])
def test_the_least_aicc_is_chosen_on_unequal_entries(swap):
    """An entry linear in the regressors and one of order 2, either column
    first: each gets its own order, the least AICc of its own row (the
    greatest would give each the other's).  16 samples: order 2's penalty
    (K = 10, n - K - 2 = 4) sets the linear entry's orders clearly apart."""
    rng = np.random.default_rng(11)
    n = 16
    x = rng.normal(size=(n, 3))
    z = aicc.standardised(x)
    linear = aicc.matrix_nd(z, 1) @ np.array([0.3, 1.0, -0.8, 0.6])
    quad = aicc.matrix_nd(z, 2) @ np.array([0.3, 1.0, -0.8, 0.6, 0.9, -0.7,
                                             0.5, -0.9, 0.8, 0.6])
    cols, want = [linear, quad], [1, 2]
    if swap:
        cols, want = cols[::-1], want[::-1]
    y = np.stack(cols, axis=1) + rng.normal(0, SIGMA, (n, 2))
    s = aicc.select_regressors(x, y, ["first", "second"], orders=(1, 2))
    assert list(s.order) == want
    for j, p in enumerate(want):
        other = 3 - p
        # both orders candidates, and clearly apart
        assert s.aicc[j, p - 1] < s.aicc[j, other - 1] - 1.0, s.aicc
    sp = split.split(x, y, ["first", "second"])
    assert [int(p) for p in sp.order[:2]] == want


# --- use case 2 as before the shared loop --------------------------------------------------

# select_many on tests/cases/fit/order4/seed00.csv, computed by the code before
# select_regressors shared its loop (repr of each float)
SEED00_AICC = [1.9013898638975821, -0.3889024234435812, -1.4577166456886346,
               -3.0601220655306745, -1.8812818165235234, 2.8485517743605717]
SEED00_COEF = [-0.5659066826331415, 0.5647184618851038, 0.5514941412671628,
               0.8301009370898946, 0.9464901409779446, 1.0477008009525444,
               -0.5745365875514217, 0.8050220031437579, -0.5771337109547517,
               0.9154241225567609, 0.7568309279590482, 0.40889338155536453,
               0.5072008661905932, 0.8427640372453562, 0.5445883438929681]
SEED00_NORMAL_P = 0.27224159079365007
SEED00_SSR = 0.12883739766863708


def test_select_many_gives_what_it_gave_on_use_case_2s_case():
    v, t, y = table_csv.read(FIT_CASES / "order4" / "seed00.csv")
    s = aicc.select_many(v, t, y[:, None], ["y"])
    assert list(s.order) == [4] and s.orders == (1, 2, 3, 4, 5, 6) and s.notes == []
    # rel 1e-12, not ==: a machine of another LAPACK rounds otherwise
    assert list(s.aicc[0]) == pytest.approx(SEED00_AICC, rel=1e-12)
    assert list(s.coefficients[0]) == pytest.approx(SEED00_COEF, rel=1e-9)
    assert s.normal_p[0] == pytest.approx(SEED00_NORMAL_P, rel=1e-9)
    assert float(np.sum(s.residuals ** 2)) == pytest.approx(SEED00_SSR, rel=1e-9)


def _old_matrix(vdd, temp, order):
    """tampad.fit.aicc.matrix as it was, its scaling and term order."""
    (v0, v1), (t0, t1) = spec.FIT_IOVDD, spec.FIT_TEMP
    x = (np.asarray(vdd, float) - (v0 + v1) / 2) / ((v1 - v0) / 2)
    t = (np.asarray(temp, float) - (t0 + t1) / 2) / ((t1 - t0) / 2)
    ex = [(i, d - i) for d in range(order + 1) for i in range(d, -1, -1)]
    return np.stack([x ** i * t ** j for i, j in ex], axis=-1)


def _old_select_many(vdd, temp, y, orders=(1, 6)):
    """select_many's numbers as the code computed them before the shared loop
    (a copy: order, AICc, coefficients, residuals, normality)."""
    vdd, temp, y = np.asarray(vdd, float), np.asarray(temp, float), np.asarray(y, float)
    n, e = y.shape
    tried = tuple(range(orders[0], orders[1] + 1))
    scores = np.full((e, len(tried)), np.nan)
    coefs, resid = {}, {}
    for k, p in enumerate(tried):
        kk = (p + 1) * (p + 2) // 2
        if n - kk - 2 <= 0:
            continue
        a = _old_matrix(vdd, temp, p)
        c, *_ = np.linalg.lstsq(a, y, rcond=None)
        r = y - a @ c
        ssr = np.einsum("ij,ij->j", r, r)
        scores[:, k] = np.log(ssr / n) + 1 + 2 * (kk + 1) / (n - kk - 2)
        coefs[p], resid[p] = c, r
    a = np.where(np.isnan(scores), np.inf, scores)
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
    return pick, scores, chosen, res, normal


@pytest.mark.parametrize("which", ["seed00", "every case"])
def test_select_many_is_bit_identical_to_the_code_before_the_shared_loop(which):
    files = ([FIT_CASES / "order4" / "seed00.csv"] if which == "seed00" else
             sorted(FIT_CASES.glob("order*/seed*.csv")))
    cols = [table_csv.read(f) for f in files]
    v, t = cols[0][0], cols[0][1]
    assert all(np.array_equal(c[0], v) and np.array_equal(c[1], t) for c in cols)
    y = np.stack([c[2] for c in cols], axis=1)
    s = aicc.select_many(v, t, y)
    pick, scores, chosen, res, normal = _old_select_many(v, t, y)
    assert np.array_equal(s.order, pick)
    assert np.array_equal(s.aicc, scores, equal_nan=True)
    assert all(np.array_equal(a, b) for a, b in zip(s.coefficients, chosen, strict=True))
    assert np.array_equal(s.residuals, res)
    assert np.array_equal(s.normal_p, normal, equal_nan=True)
    assert np.array_equal(aicc.matrix(v, t, 6), _old_matrix(v, t, 6))


# --- sigma's interval ------------------------------------------------------------------

@pytest.mark.parametrize("confidence", [0.95, 0.9, 0.5])
@pytest.mark.parametrize("dof", [1, 4, 90])
def test_sigma_interval_against_scipys_chi_square(confidence, dof):
    s = 0.05
    lo, hi = split.sigma_interval(s, dof, confidence)
    a = 1 - confidence
    assert lo == pytest.approx(math.sqrt(dof * s * s / stats.chi2.ppf(1 - a / 2, dof)),
                               rel=1e-14)
    assert hi == pytest.approx(math.sqrt(dof * s * s / stats.chi2.ppf(a / 2, dof)),
                               rel=1e-14)
    assert lo < s < hi
    # at either edge the statistic dof s^2 / sigma^2 sits at its quantile: a
    # true sigma a hair inside is covered, a hair outside is not
    assert stats.chi2.cdf(dof * s * s / lo ** 2, dof) == pytest.approx(1 - a / 2,
                                                                        rel=1e-9)
    assert stats.chi2.cdf(dof * s * s / hi ** 2, dof) == pytest.approx(a / 2, rel=1e-9)


def test_sigma_interval_widens_with_confidence_and_takes_arrays():
    lo95, hi95 = split.sigma_interval(0.05, 90, 0.95)
    lo99, hi99 = split.sigma_interval(0.05, 90, 0.99)
    assert lo99 < lo95 and hi95 < hi99
    lo, hi = split.sigma_interval(np.array([0.05, 0.1]), np.array([90, 10]))
    assert lo[0] == pytest.approx(lo95, rel=1e-15) and hi[0] == pytest.approx(hi95,
                                                                              rel=1e-15)
    assert lo[1] == pytest.approx(split.sigma_interval(0.1, 10)[0], rel=1e-15)


@pytest.mark.parametrize("sigma_hat,dof,confidence", [
    (0.05, 90, 0.0), (0.05, 90, 1.0), (0.05, 0, 0.95), (0.05, -3, 0.95)])
def test_sigma_interval_refuses_what_has_none(sigma_hat, dof, confidence):
    with pytest.raises(ValueError):
        split.sigma_interval(sigma_hat, dof, confidence)
