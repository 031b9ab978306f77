"""Use case 2 (issue 29): the model at any (iovdd, T) from polynomial fits in
(iovdd, T), each entry's order by AICc (tampad.fit).

- AICc as eq. (4) of "Determination of optimal polynomial regression function
  to decompose on-die systematic and random variations", the candidates, the
  unique minimum and the gap flag at their edges;
- the synthetic cases of tests/cases/fit (planted orders 2 and 4, 50 seeds
  each): the planted order in at least SYNTHETIC_HITS of SYNTHETIC_SEEDS;
  a selector taking the maximum (a patched copy) fails;
- CI's sample of real fits (spec.FIT_CI_GRID, FIT_LOADS): the In pad on the
  whole design in typ and max, the InOut pad in typ on the 5 x 5 grid; every
  table at every held-out point within max(5 %, 50 uA) of fresh ngspice runs,
  the InOut fit's IBIS played on FIT_LOADS within max(5 %, 2 ps) of the fresh
  transistor pad; the planted faults (temperature coefficients negated, iovdd
  read as a fraction of 3.3 V; patched copies) fail by value;
- the held-out gate at its edges, one table planted past it alone;
- `tampad fit`, `tampad ibis --from-fit` (extrapolation flagged) and
  `tampad select-order` as a user runs them, bad input one line and exit 2.

reports/fit.md is the session's report.
"""
from __future__ import annotations

import json
import math
import pickle
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from tampad import spec
from tampad.characterise import measure, ngspice
from tampad.fit import aicc, design, entries, model, table_csv, write
from tampad.models import generate, ibis, quality
from tampad.verify import check, fit_check, fit_report, gaps

import plant
from conftest import CASES, ROOT

FIT_CASES = CASES / "fit"
FAULTS = CASES / "faults"
TAMPAD = [sys.executable, "-m", "tampad"]
REPORT_MD = ROOT / "reports" / "fit.md"
REPORT: dict[str, list[str]] = {}
IN, INOUT = "sg13g2_IOPadIn", "sg13g2_IOPadInOut30mA"
# the numbers, not tampad.spec's: a changed spec value fails here
SEEDS = 50
REL, ABS = 0.05, 50e-6


@pytest.fixture(scope="module", autouse=True)
def write_report():
    yield
    want = ("synthetic", "fits", "heldout", "playback", "faults")
    if all(k in REPORT for k in want):
        text = ["# Use case 2: fits in (iovdd, T) against fresh ngspice runs", "",
                "Written by tests/test_fit.py (CI's sample, its session's own ngspice "
                "runs): the In pad on the whole design (a 5 x 5 grid and 12 interior "
                "points) in typ and max, the InOut pad in typ on the 5 x 5 grid; "
                "the held-out points " + ", ".join(
                    f"({v:g} V, {t:g} C)" for v, t in spec.FIT_HELDOUT) + ".", ""]
        for k in want:
            text += REPORT[k] + [""]
        REPORT_MD.write_text("\n".join(text))


def run(*args, **kw) -> subprocess.CompletedProcess:
    return subprocess.run([*TAMPAD, *map(str, args)], cwd=ROOT, capture_output=True,
                          text=True, **kw)


# --- AICc, eq. (4) -----------------------------------------------------------------------

def test_aicc_is_eq_4():
    # log(SSR/n) + 1 + 2(K+1)/(n-K-2), K the coefficients of the full polynomial
    assert aicc.aicc(2.0, 20, 6) == pytest.approx(math.log(0.1) + 1 + 14 / 12, rel=1e-15)
    assert [aicc.n_coefficients(p) for p in range(1, 7)] == [3, 6, 10, 15, 21, 28]
    assert len(aicc.exponents(6)) == 28 and (0, 6) in aicc.exponents(6)


@pytest.mark.parametrize("n,candidate", [(17, False), (18, True)])
def test_an_order_with_n_minus_k_minus_2_at_most_0_is_no_candidate(n, candidate):
    # order 4: K = 15; n - K - 2 = 0 at n = 17 (no candidate), 1 at n = 18
    assert (aicc.aicc(1.0, n, 15) is not None) == candidate
    rng = np.random.default_rng(3)
    v, t = rng.uniform(1.62, 3.63, n), rng.uniform(-40, 125, n)
    s = aicc.select(v, t, v + t / 100 + rng.normal(0, 0.01, n))
    assert (s.aicc[4] is not None) == candidate
    assert s.aicc[5] is None and s.aicc[6] is None
    assert any(x.startswith("order 5: no candidate") for x in s.notes)
    assert any(x.startswith("order 4: no candidate") for x in s.notes) != candidate


def test_too_few_points_for_any_order_fails():
    with pytest.raises(aicc.FitError, match="no order"):
        aicc.select([1.8, 2.0, 2.5, 3.3], [0, 25, 50, 85], [1, 2, 3, 4])


def test_no_unique_minimum_fails():
    # noise-free data of order 1: every order fits it exactly, AICc -inf at each
    pts = design.points()
    v = np.array([p.iovdd for p in pts])
    t = np.array([p.temp for p in pts])
    y = aicc.matrix(v, t, 1) @ np.array([0.0, 0.0, 0.0])
    with pytest.raises(aicc.FitError, match="no unique minimum"):
        aicc.select(v, t, y)
    with pytest.raises(aicc.FitError, match="no unique minimum"):
        aicc.select_many(v, t, y[:, None], ["flat"])


@pytest.mark.parametrize("gap,flagged", [(1.999, True), (2.001, False)])
@pytest.mark.parametrize("chosen_first", [True, False])
def test_the_gap_flag_at_its_edge(gap, flagged, chosen_first):
    """The runner-up is the least of the others, whichever order holds it."""
    scores = {2: -5.0, 3: -5.0 + gap, 4: -5.0 + gap + 3.0} if chosen_first else \
        {2: -5.0 + gap + 3.0, 3: -5.0 + gap, 4: -5.0}
    chosen = 2 if chosen_first else 4
    s = aicc.Selection(chosen, np.zeros(1), {1: None, **scores}, np.zeros(3))
    assert s.runner_up == 3
    assert s.gap == pytest.approx(gap)
    assert s.close == flagged


def test_the_gaps_of_many_entries_whichever_order_holds_the_least():
    nan = math.nan
    got = aicc.gaps(np.array([[-5.0, -3.0, nan, 1.0], [1.0, nan, -3.0, -5.0],
                              [nan, -4.0, nan, nan]]))
    assert got[:2] == pytest.approx([2.0, 2.0]) and math.isinf(got[2])


def test_the_fit_picks_the_least_aicc_whichever_order_holds_it():
    """On unequal AICc in both orders the chosen order is the least's."""
    rng = np.random.default_rng(5)
    pts = design.points()
    v = np.array([p.iovdd for p in pts])
    t = np.array([p.temp for p in pts])
    for planted in (1, 3):
        y = aicc.matrix(v, t, planted) @ rng.uniform(0.5, 1, aicc.n_coefficients(planted))
        s = aicc.select(v, t, y + rng.normal(0, 0.05, len(v)))
        have = {p: a for p, a in s.aicc.items() if a is not None}
        assert s.order == min(have, key=have.get) == planted


def test_normality_is_reported_and_tells_a_skewed_residual():
    rng = np.random.default_rng(11)
    pts = design.points()
    v = np.array([p.iovdd for p in pts])
    t = np.array([p.temp for p in pts])
    base = aicc.matrix(v, t, 2) @ np.array([1, .5, -.5, .3, .2, -.1])
    normal = aicc.select(v, t, base + rng.normal(0, 0.05, len(v)))
    skewed = aicc.select(v, t, base + 0.05 * rng.exponential(1.0, len(v)) ** 3)
    assert normal.normal_p >= spec.NORMALITY_ALPHA and normal.normal
    assert skewed.normal_p < spec.NORMALITY_ALPHA and skewed.normal is False


def test_the_normality_verdict_at_its_5_percent_edge():
    for p, normal in ((0.0501, True), (0.0499, False)):
        s = aicc.Selection(2, np.zeros(6), {2: -1.0}, np.zeros(3), normal_p=p)
        assert s.normal is normal


def test_the_orders_tried_are_1_to_6():
    pts = design.points()
    v = np.array([p.iovdd for p in pts])
    t = np.array([p.temp for p in pts])
    s = aicc.select(v, t, v * t + np.random.default_rng(2).normal(0, 0.1, len(v)))
    assert list(s.aicc) == [1, 2, 3, 4, 5, 6]
    assert all(a is not None for a in s.aicc.values())


def test_the_design_by_count():
    """A grid over 1.62..3.63 V and -40..125 C and interior points: 37, so
    that order 6 (28 coefficients) is a candidate; CI's driver sample the
    grid alone."""
    pts = design.points()
    v = [p.iovdd for p in pts]
    t = [p.temp for p in pts]
    assert (min(v), max(v), min(t), max(t)) == (1.62, 3.63, -40.0, 125.0)
    assert len(pts) == 37 == len(set(pts))
    assert len(pts) - aicc.n_coefficients(6) - 2 > 0
    inner = pts[25:]
    assert all(1.62 < p.iovdd < 3.63 and -40 < p.temp < 125 for p in inner)
    assert len(design.points(spec.FIT_CI_GRID, 0)) == 25
    with pytest.raises(ValueError, match="at least 2 levels"):
        design.points((1, 5), 0)


def test_the_held_out_points_are_in_no_design():
    """At least 3 a corner: one near each end of the range and one at 85 C."""
    held = design.heldout()
    assert len(held) >= 3
    assert not set(held) & set(design.points())
    assert not set(held) & set(design.points(spec.FIT_CI_GRID, 0))
    v = sorted(p.iovdd for p in held)
    assert v[0] - 1.62 < 0.2 and 3.63 - v[-1] < 0.2
    assert any(p.temp == 85.0 for p in held)


@pytest.mark.parametrize("hits,found", [(45, True), (44, False), (50, True)])
def test_the_synthetic_verdict_at_its_edge(hits, found):
    assert aicc.planted_order_found(hits, SEEDS) is found
    with pytest.raises(aicc.FitError):
        aicc.planted_order_found(hits, SEEDS - 1)


# --- the synthetic cases -----------------------------------------------------------------

def synthetic_hits(select) -> dict[int, tuple[int, list[str]]]:
    """order -> (seeds where select found it, a line for each miss)."""
    out = {}
    for order in (2, 4):
        files = sorted((FIT_CASES / f"order{order}").glob("seed*.csv"))
        assert len(files) == SEEDS, f"order {order}: {len(files)} seeds"
        hits, misses = 0, []
        for f in files:
            s = select(*table_csv.read(f))
            if s.order == order:
                hits += 1
            else:
                misses.append(fit_report.synthetic_miss(
                    f"{f.parent.name}/{f.name}", s.order, order,
                    s.aicc[order] - s.aicc[s.order]))
        out[order] = (hits, misses)
    return out


@pytest.mark.proves("uc2.synthetic")
def test_the_planted_order_in_45_of_50_seeds():
    got = synthetic_hits(aicc.select)
    for order, (hits, misses) in got.items():
        print(f"order {order}: {hits} of {SEEDS}", *misses, sep="\n  ")
    REPORT["synthetic"] = fit_report.synthetic_rows(got, SEEDS, spec.SYNTHETIC_HITS_AIM)
    for order, (hits, _) in got.items():
        assert aicc.planted_order_found(hits, SEEDS), f"order {order}: {hits} of {SEEDS}"
    assert len(got) >= spec.SYNTHETIC_ORDERS


def test_the_synthetic_cases_are_what_their_script_writes(tmp_path):
    """tests/cases/fit/synthetic.py rewrites every file as committed."""
    (tmp_path / "fit").mkdir()
    shutil.copy(FIT_CASES / "synthetic.py", tmp_path / "fit")
    r = subprocess.run([sys.executable, str(tmp_path / "fit" / "synthetic.py")],
                       cwd=ROOT, env={"PYTHONPATH": str(ROOT), "PATH": "/usr/bin:/bin"},
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    written = sorted(p.relative_to(tmp_path / "fit") for p in
                     (tmp_path / "fit").glob("order*/seed*.csv"))
    assert written == sorted(p.relative_to(FIT_CASES) for p in
                             FIT_CASES.glob("order*/seed*.csv"))
    assert len(written) == 2 * SEEDS
    for f in sorted(FIT_CASES.glob("order*/seed*.csv")):
        assert (tmp_path / "fit" / f.parent.name / f.name).read_text() == f.read_text()


def patched_copy(patch: Path, tmp: Path) -> Path:
    return plant.patched_copy(patch, tmp, ROOT)


in_copy = plant.in_copy


def test_a_selector_taking_the_maximum_fails(tmp_path):
    copy_ = patched_copy(FAULTS / "fit_select_maximum.patch", tmp_path)
    code = ("import json, pathlib; from tampad.fit import aicc, table_csv\n"
            f"root = pathlib.Path({str(FIT_CASES)!r})\n"
            "print(json.dumps({o: sum(aicc.select(*table_csv.read(f)).order == o for f in "
            "sorted((root / f'order{o}').glob('seed*.csv'))) for o in (2, 4)}))")
    hits = {int(k): v for k, v in json.loads(in_copy(copy_, code)).items()}
    assert not any(aicc.planted_order_found(h, SEEDS) for h in hits.values()), hits
    REPORT.setdefault("faults", list(fit_report.FAULTS_HEAD)).append(
        fit_report.maximum_selector_line(hits, SEEDS))


def test_select_order_as_a_user_runs_it():
    r = run("select-order", "--csv", FIT_CASES / "order4" / "seed00.csv")
    assert r.returncode == 0, r.stderr
    lines = r.stdout.splitlines()
    assert [ln.split(":")[0] for ln in lines[:6]] == [f"order {p}" for p in range(1, 7)]
    assert lines[-1].startswith("chosen order 4 ")


@pytest.mark.parametrize("text,says", [
    ("vdd,temp\n1,2\n", "header"),
    ("vdd,temp,y\n1.8,25,x\n", "not a number"),
    ("vdd,temp,y\n1.8,25,1e999\n", "not a finite number"),
    ("vdd,temp,y\n1.8,25\n", "columns"),
    ("vdd,temp,y\n", "no data rows"),
    ("vdd,temp,y\n1.8,25,1\n2.0,25,2\n", "no order"),
])
def test_select_order_refuses_bad_input_in_one_line(tmp_path, text, says):
    p = tmp_path / "bad.csv"
    p.write_text(text)
    r = run("select-order", "--csv", p)
    assert r.returncode == 2 and r.stdout == ""
    assert len(r.stderr.splitlines()) == 1 and says in r.stderr, r.stderr
    assert p.read_text() == text


def test_select_order_without_its_file_fails(tmp_path):
    r = run("select-order", "--csv", tmp_path / "none.csv")
    assert r.returncode == 2 and "cannot be read" in r.stderr


# --- real fits, against fresh runs at points they never saw ------------------------------

def characterised(pad: str, corner: str, shape=None, n_in=None):
    """(fit, the held-out points' fresh characterisations)."""
    pts = design.points(shape, n_in)
    conds = design.conditions(pad, corner, pts + design.heldout())
    chs = generate.characterise_many(conds)
    return model.fit(chs[:len(pts)]), chs[len(pts):]


@pytest.fixture(scope="module")
def fits() -> dict[tuple[str, str], tuple[model.Fit, list]]:
    """CI's sample: the In pad on the whole design in typ and max, the InOut
    pad in typ on FIT_CI_GRID; every design and held-out run in one batch."""
    plan = [(IN, "typ", None, None), (IN, "max", None, None),
            (INOUT, "typ", spec.FIT_CI_GRID, 0)]
    conds, cut = [], []
    for pad, corner, shape, n_in in plan:
        pts = design.points(shape, n_in)
        conds += design.conditions(pad, corner, pts + design.heldout())
        cut.append((len(pts), len(pts) + len(design.heldout())))
    chs = iter(generate.characterise_many(conds))
    out = {}
    for (pad, corner, _, _), (n, m) in zip(plan, cut):
        mine = [next(chs) for _ in range(m)]
        out[(pad, corner)] = (model.fit(mine[:n]), mine[n:])
    return out


@pytest.mark.proves("uc2.fit", "uc2.normality")
def test_every_entry_has_an_order_by_a_unique_minimum(fits):
    for f, _ in fits.values():
        a = np.where(np.isnan(f.aicc), np.inf, f.aicc)
        best = a.min(axis=1)
        # strictly lowest: one order at the least AICc, the chosen one
        assert np.all((a == best[:, None]).sum(axis=1) == 1)
        assert np.array_equal(np.array(f.orders)[a.argmin(axis=1)], f.order)
        assert set(f.order.tolist()) <= set(range(1, 7))
        for s in f.summary():
            assert 0.0 <= s["normal_pass"] <= 1.0
    REPORT["fits"] = fit_report.orders_rows({k: f for k, (f, _) in fits.items()})


def heldout_rows(fits) -> dict[tuple[str, str], list[fit_check.TableRow]]:
    return {k: [r for ch in held for r in fit_check.table_rows(f, ch)]
            for k, (f, held) in fits.items()}


@pytest.mark.proves("uc2.heldout")
def test_every_table_at_every_held_out_point_within_its_limit(fits):
    got = heldout_rows(fits)
    bad = []
    for rows in got.values():
        for r in rows:
            bad += [f"{r.point}: {r.table} {r.where}: {r.ratio:.3g}"] if not r.within else []
    REPORT["heldout"] = fit_report.heldout_rows(got)
    assert not bad, "\n".join(bad)
    # every kind of table is there, in both pads
    assert {r.table for r in got[(INOUT, "typ")]} >= {*entries.IV_TABLES, "c_comp",
                                                      "vinl", "vinh"}


@pytest.mark.proves("uc2.heldout")
def test_the_fits_ibis_plays_back_within_its_limit_at_each_held_out_point(fits, tmp_path):
    """The InOut fit's file (written as `tampad ibis --from-fit` writes it) and
    the fresh characterisation's own file, each on FIT_LOADS beside the fresh
    transistor pad at each held-out point: the fit's delays and slews within
    max(5 %, 2 ps) of the fresh file's (the error the fit adds; the fresh
    file's own against the transistor is use case 1's gate), both against the
    transistor reported."""
    f, held = fits[(INOUT, "typ")]
    lds = fit_check.load_files(spec.FIT_LOADS, CASES / "loads")
    files, conds = [], []
    for ch in held:
        c = ch.cond
        p = write.write(f, c.iovdd, c.temp, "ci", tmp_path / f"{c.iovdd:g}_{c.temp:g}")
        files += [ibis.read(p), ibis.parse(quality.stated(ibis.write(generate.build(ch))))]
        conds += [c, c]
    played = fit_check.play_rows(files, conds, lds)
    pairs, bad = [], []
    for k in range(0, len(played), 2):
        fit_p, fresh_p = played[k], played[k + 1]
        assert not fit_p.refused and not fresh_p.refused, fit_p.refused + fresh_p.refused
        fresh_rows = {r.what: r for r in fresh_p.rows if r.gated}
        gated = [r for r in fit_p.rows if r.gated]
        assert len(gated) == 5 * len(lds) and set(fresh_rows) == {r.what for r in gated}
        for r in gated:
            g = fit_check.played_against(r, fresh_rows[r.what])
            bad += [f"{conds[k].tag}: {r.what}: {g:.3g} of its limit"] if g > 1 else []
            pairs.append((conds[k].tag, r, fresh_rows[r.what]))
    REPORT["playback"] = fit_report.playback_rows(pairs)
    assert not bad, "\n".join(bad)


@pytest.mark.parametrize("k,within", [(0.999, True), (1.001, False)])
@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("unit,transistor", [("s", 1e-9), ("s", 10e-12), ("sense", 1.0)])
def test_the_playback_gate_at_its_edge(k, within, side, unit, transistor):
    """The fit's row against the fresh file's: max(5 %, 2 ps) of the
    transistor's figure (2 ps rules at 10 ps); a sense must agree."""
    lim = check.edge_limit(transistor) if unit == "s" else 0.0
    fresh = check.Row("x", transistor, transistor * 1.02, lim, unit)
    if unit == "s":
        fit = check.Row("x", transistor, fresh.model + side * k * max(0.05 * transistor,
                                                                      2e-12), lim, unit)
        assert (fit_check.played_against(fit, fresh) <= 1) == within
        # beside a transistor run of its own pattern: the errors are compared
        moved = check.Row("x", transistor * 1.01, fit.model + transistor * 0.01, lim, unit)
        assert fit_check.played_against(moved, fresh) == pytest.approx(
            fit_check.played_against(fit, fresh), rel=1e-9)
    else:
        same = check.Row("x", 1.0, 1.0, 0.0, unit)
        other = check.Row("x", 1.0, -1.0, 0.0, unit)
        assert fit_check.played_against(same, same) == 0
        assert fit_check.played_against(other, same) > 1


# --- the held-out gate at its edges (no ngspice: a characterisation of made-up
# but plausible tables, on the InOut pad's layout) -------------------------------------

def made_up(pad: str = INOUT, iovdd: float = 2.4) -> measure.Characterisation:
    """Smooth I-V curves in mA, each waveform a logistic edge of its own
    swing, C_comp 3 pF, thresholds near iovdd / 2: the entries of a pad."""
    cond = measure.Conditions(pad, "typ", iovdd, 1.2, 85.0)
    v = np.round(np.arange(-iovdd, 2 * iovdd + 0.005, 0.01), 6)
    i_off = 1e-3 * (np.exp((v - iovdd - 0.7) / 0.1).clip(max=40) * 0.01
                    - np.exp((-v - 0.7) / 0.1).clip(max=40) * 0.01)
    gnd = np.where(v < 0, i_off, 0.0)
    ch = measure.Characterisation(cond, v, -20e-3 * np.tanh((iovdd - v) / 0.8) + i_off,
                                  20e-3 * np.tanh(v / 0.8) + i_off, i_off, gnd)
    t = np.linspace(0.0, 10e-9, 2001)
    for key, (e, f) in entries.wave_keys(pad, iovdd):
        lo, hi = 0.1 * iovdd, 0.9 * iovdd
        v0, v1 = (lo, hi) if e == "rising" else (hi, lo)
        ch.waveforms.append(measure.Waveform(
            e, f.v, f.r, t, v0 + (v1 - v0) / (1 + np.exp(-(t - 2e-9) / (0.2e-9 + f.r * 1e-12))),
            f.c))
    ch.c_comp, ch.vinl, ch.vinh, ch.vth = 3e-12, 0.45 * iovdd, 0.55 * iovdd, 0.5 * iovdd
    return ch


def _planted(pad: str, y: np.ndarray, table: str, k: int, value: float) -> np.ndarray:
    """y with entry k of one table set to value (a current in A for an I-V
    table; else as entries hold it)."""
    lay = entries.layout(pad)
    if table in entries.IV_TABLES:
        value = float(entries.current_entries(value))
    z = y.copy()
    start = sum(n for name, n in lay.blocks[:[b for b, _ in lay.blocks].index(table)])
    z[start + k] = value
    return z


@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("inside,past", [(0.999, False), (1.001, True)])
@pytest.mark.parametrize("kind", ["iv rel", "iv abs", "wave", "anchor rel",
                                  "anchor abs", "scalar"])
def test_the_held_out_gate_at_its_edge_fails_one_table_alone(kind, side, inside, past):
    ch = made_up()
    pad, iovdd = ch.cond.pad, ch.cond.iovdd
    y = entries.entries(ch)
    tabs = fit_check.values(pad, y, iovdd)
    if kind.startswith("iv"):
        table = "pulldown"
        i = tabs[table]
        # a point where 5 % of the current is more than 50 uA (rel), and one
        # where it is less (abs)
        k = int(np.argmax(np.abs(i))) if kind == "iv rel" else \
            int(np.argmin(np.abs(np.abs(i) - 200e-6)))
        lim = max(REL * abs(i[k]), ABS)
        assert (lim > ABS) == (kind == "iv rel")
        z = _planted(pad, y, table, k, i[k] + side * inside * lim)
    elif kind == "wave":
        table = "rising 50 Ohm to 0 VDD"
        w = tabs[table]
        k = len(w) // 2
        lim = REL * abs(w[-1] - w[0])
        z = _planted(pad, y, table, k, (w[k] + side * inside * lim) / iovdd)
    elif kind.startswith("anchor"):
        table = "falling 50 Ohm to 1 VDD anchors"
        if kind == "anchor abs":
            # a first crossing at 20 ps: 5 % of it is 1 ps, the 2 ps floor rules
            y = _planted(pad, y, table, 0, math.log(20e-12))
        a = fit_check.values(pad, y, iovdd)[table]
        lim = max(REL * a[0], 2e-12)
        assert (lim == 2e-12) == (kind == "anchor abs")
        t0 = a[0] + side * inside * lim
        # the first crossing moved, the later ones kept (entries hold the
        # logarithms of the intervals)
        z = _planted(pad, _planted(pad, y, table, 0, math.log(t0)), table, 1,
                     math.log(a[1] - t0))
    else:
        table = "c_comp"
        c = tabs[table][0]
        z = _planted(pad, y, table, 0, c * (1 + side * inside * REL))
    rows = fit_check.compare(pad, iovdd, ch.cond.tag, z, y)
    assert len(rows) == len(entries.layout(pad).blocks)
    out = [r.table for r in rows if not r.within]
    assert out == ([table] if past else []), (kind, out)


def test_the_worst_entry_is_the_worst_whichever_comes_first():
    """Two entries of one table past their limits by unequal amounts, in both
    orders: the row names the larger."""
    ch = made_up()
    pad, iovdd = ch.cond.pad, ch.cond.iovdd
    y = entries.entries(ch)
    i = fit_check.values(pad, y, iovdd)["pullup"]
    x = entries.iv_grid(iovdd)
    j, k = 10, 300
    lim = [max(REL * abs(i[m]), ABS) for m in (j, k)]
    for a, b in ((1.5, 3.0), (3.0, 1.5)):
        z = _planted(pad, _planted(pad, y, "pullup", j, i[j] + a * lim[0]), "pullup", k,
                     i[k] - b * lim[1])
        r = next(r for r in fit_check.compare(pad, iovdd, ch.cond.tag, z, y)
                 if r.table == "pullup")
        assert r.ratio == pytest.approx(max(a, b), rel=1e-6)
        assert r.where == f"at {x[j if a > b else k]:.4g} V"


def test_the_worst_row_whichever_comes_first():
    a = fit_check.TableRow("p", "pullup", 0.4, 1e-5, 1e-3, "at 1 V", "A")
    b = fit_check.TableRow("p", "pulldown", 0.9, 2e-5, 1e-3, "at 2 V", "A")
    assert fit_check.worst([a, b]) is b and fit_check.worst([b, a]) is b
    with pytest.raises(ValueError):
        fit_check.worst([])


@pytest.mark.parametrize("how", ["nan", "short"])
def test_a_garbled_fresh_run_cannot_be_compared(how):
    ch = made_up()
    y = entries.entries(ch)
    z = y.copy()
    if how == "nan":
        z[5] = np.nan
        with pytest.raises(ValueError, match="not a finite number"):
            fit_check.compare(ch.cond.pad, ch.cond.iovdd, ch.cond.tag, y, z)
    else:
        with pytest.raises(ValueError, match="entries"):
            fit_check.compare(ch.cond.pad, ch.cond.iovdd, ch.cond.tag, y, z[:-10])


def test_entries_round_trip_through_a_characterisation():
    """What the writers take (entries.characterisation) gives back the
    entries it was made from."""
    ch = made_up()
    y = entries.entries(ch)
    back = entries.entries(entries.characterisation(ch.cond, y))
    rows = fit_check.compare(ch.cond.pad, ch.cond.iovdd, ch.cond.tag, back, y)
    assert max(r.ratio for r in rows) < 0.01


# --- planted faults: patched copies, failing by value ------------------------------------

def _faulted_rows(patch: str, fits, tmp_path) -> list[fit_check.TableRow]:
    """The InOut fit's held-out rows as a patched copy computes them."""
    f, held = fits[(INOUT, "typ")]
    data = tmp_path / "fit.pickle"
    data.write_bytes(pickle.dumps((f, held)))
    copy_ = patched_copy(FAULTS / patch, tmp_path)
    code = ("import pickle, json, dataclasses, pathlib\n"
            "from tampad.verify import fit_check\n"
            f"f, held = pickle.loads(pathlib.Path({str(data)!r}).read_bytes())\n"
            "print(json.dumps([dataclasses.asdict(r) for ch in held "
            "for r in fit_check.table_rows(f, ch)]))")
    return [fit_check.TableRow(**r) for r in json.loads(in_copy(copy_, code))]


@pytest.mark.parametrize("patch,touched", [
    ("fit_temperature_negated.patch", None),
    ("fit_iovdd_of_3v3.patch", "waveforms"),
])
def test_a_planted_fault_fails_the_held_out_check_by_value(fits, tmp_path, patch, touched):
    rows = _faulted_rows(patch, fits, tmp_path)
    bad = [r for r in rows if not r.within]
    assert bad, patch
    if touched == "waveforms":
        # voltages as fractions of 3.3 V: the waveforms miss; the currents do not
        assert {r.table for r in bad} <= {r.table for r in rows
                                          if r.unit == "V" and r.where.startswith("phase")}
    REPORT.setdefault("faults", list(fit_report.FAULTS_HEAD)).append(
        fit_report.fault_line(patch, rows))


# --- the commands as a user runs them ----------------------------------------------------

@pytest.fixture(scope="module")
def fit_dir(tmp_path_factory, fits) -> Path:
    """`tampad fit` of the In pad in typ (its runs are the fixture's, cached)."""
    d = tmp_path_factory.mktemp("fit")
    r = run("fit", "--pad", IN, "--corner", "typ", "-o", d)
    assert r.returncode == 0, r.stderr
    assert "0 fresh ngspice runs" in r.stdout.splitlines()[-1]
    return d


def test_tampad_fit_writes_the_fit_and_its_held_out_figures(fit_dir, fits):
    d = json.loads((fit_dir / model.file_name(IN, "typ")).read_text())
    assert d["pad"] == IN and d["corner"] == "typ" and len(d["design"]) == 37
    assert d["orders_tried"] == [1, 2, 3, 4, 5, 6]
    e = d["entries"][0]
    assert set(e) == {"entry", "order", "coefficients", "aicc", "gap", "dp_p"}
    assert len(e["aicc"]) == 6 and len(e["coefficients"]) == aicc.n_coefficients(e["order"])
    held = fit_check.read_heldout(fit_dir / fit_check.heldout_name(IN, "typ"))
    assert len(held) == 3 * len(entries.layout(IN).blocks) and all(r.within for r in held)
    # the file gives what the fixture's own fit gives
    f = model.read(fit_dir / model.file_name(IN, "typ"))
    g, _ = fits[(IN, "typ")]
    assert np.array_equal(f.entries_at(2.2, 40.0), g.entries_at(2.2, 40.0))


@pytest.mark.proves("uc2.extrapolation")
@pytest.mark.parametrize("iovdd,temp,flags", [
    (2.2, 40.0, []), (2.2, 150.0, ["temperature 150 C"]), (2.2, -55.0, ["temperature -55 C"]),
    (3.8, 40.0, ["iovdd 3.8 V"]), (3.8, 126.0, ["temperature 126 C", "iovdd 3.8 V"])])
def test_ibis_from_the_fit_flags_extrapolation(fit_dir, tmp_path, iovdd, temp, flags):
    r = run("ibis", "--pad", IN, "--iovdd", iovdd, "--temp", temp, "--from-fit", fit_dir,
            "-o", tmp_path)
    assert r.returncode == 0, r.stderr
    err = [ln for ln in r.stderr.splitlines() if "model extrapolation" in ln]
    assert len(err) == len(flags) and all(any(f in ln for ln in err) for f in flags)
    text = (tmp_path / generate.file_name(IN, "typ")).read_text()
    f = ibis.parse(text)
    assert f.model.voltage["typ"] == pytest.approx(iovdd)
    assert f.model.temperature["typ"] == pytest.approx(temp)
    notes = " ".join(text.split())
    assert "without an ngspice run at this point" in notes
    assert ("tampad.extrapolation" in text) == bool(flags)
    for fl in flags:
        assert f"Model extrapolation: {fl}" in notes
    if not flags:
        # inside the fit's range the file is lint clean; beyond it the
        # polynomials are used where no run was (README: use case 2)
        assert not [p for p in quality.check(text, generate.file_name(IN, "typ"))
                    if p.severity == quality.ERROR]


def test_ibis_from_the_fit_is_the_fits_tables(fit_dir, tmp_path):
    """Every table of the file against the fit evaluated there: the writer
    keeps the points it needs (knots), each on the fit's own value."""
    f = model.read(fit_dir / model.file_name(IN, "typ"))
    r = run("ibis", "--pad", IN, "--iovdd", 2.9, "--temp", 60, "--from-fit", fit_dir,
            "-o", tmp_path)
    assert r.returncode == 0, r.stderr
    m = ibis.read(tmp_path / generate.file_name(IN, "typ")).model
    ch = f.characterisation(2.9, 60.0)
    gnd = np.interp(m.gnd_clamp.x, ch.v, ch.i_off_gnd)
    assert np.allclose(m.gnd_clamp.cols["typ"], gnd, rtol=1e-4, atol=1e-12)
    assert m.c_comp["typ"] == pytest.approx(ch.c_comp, rel=1e-4)
    assert (m.vinl, m.vinh) == pytest.approx((ch.vinl, ch.vinh), rel=1e-4)


@pytest.mark.parametrize("how,says", [
    ("garbled", "cannot be read as a fit"), ("other", "not a tampad fit 1 file"),
    ("grids", "other grids"), ("missing", "no such fit"), ("no entries", "not a whole fit"),
    ("short", "do not match its tables"), ("nan", "do not match its tables")])
def test_a_bad_fit_file_is_refused_in_one_line(fit_dir, tmp_path, how, says):
    d = tmp_path / "fits"
    d.mkdir()
    src = (fit_dir / model.file_name(IN, "typ")).read_text()
    path = d / model.file_name(IN, "typ")
    if how == "garbled":
        path.write_text(src[: len(src) // 2])
    elif how == "other":
        path.write_text(json.dumps({"format": "something else"}))
    elif how == "grids":
        j = json.loads(src)
        j["grids"]["wave_tail"] = 3.0
        path.write_text(json.dumps(j))
    elif how in ("no entries", "short", "nan"):
        j = json.loads(src)
        if how == "no entries":
            del j["entries"]
        elif how == "short":
            j["entries"] = j["entries"][:-1]
        else:
            j["entries"][3]["coefficients"][0] = float("nan")
        path.write_text(json.dumps(j))
    before = path.read_text() if path.exists() else None
    r = run("ibis", "--pad", IN, "--iovdd", 2.2, "--temp", 25, "--from-fit", d,
            "-o", tmp_path / "out")
    assert r.returncode == 2 and len(r.stderr.splitlines()) == 1, r.stderr
    assert says in r.stderr
    assert not (tmp_path / "out").exists()
    assert (path.read_text() if path.exists() else None) == before


@pytest.mark.parametrize("args,says", [
    (["--temp", "nan"], "not a finite number"), (["--iovdd", "inf"], "not a finite number"),
    (["--iovdd", "1.2"], "below 1.5 V")])
def test_ibis_from_the_fit_refuses_a_point_it_cannot_give(fit_dir, tmp_path, args, says):
    base = {"--iovdd": "2.2", "--temp": "25"}
    base.update(dict(zip(args[::2], args[1::2])))
    r = run("ibis", "--pad", IN, *[x for kv in base.items() for x in kv], "--from-fit",
            fit_dir, "-o", tmp_path)
    assert r.returncode == 2 and len(r.stderr.splitlines()) == 1, r.stderr
    assert says in r.stderr


def test_the_receivers_min_corner_gap_is_held():
    """KNOWN_GAPS row 'fit receivers min ...': the In pad's receiver-threshold
    decks at the min corner's design and held-out points, the failures
    counted and held exactly (note (i))."""
    row = gaps.load()["fit receivers min sg13g2_IOPadIn failed decks"]
    conds = design.conditions(IN, "min", design.points() + design.heldout())
    res = ngspice.run_many([measure.vin_deck(c) for c in conds], keep_going=True)
    failed = [c for c, r in zip(conds, res) if isinstance(r, ngspice.SimulationError)]
    for c, r in zip(conds, res):
        if isinstance(r, ngspice.SimulationError):
            # a run that needed ngspice's fallbacks, never another fault
            assert "stepping failed" in str(r), str(r)
    print("\n".join(c.tag for c in failed))
    why = gaps.hold(row, len(failed))
    assert why is None, why
    # every failure is cold: at most 33.33 C
    assert max(c.temp for c in failed) <= 33.33


@pytest.mark.parametrize("cmd", ["fit", "ibis"])
def test_an_output_path_that_is_a_file_is_refused_before_any_run(tmp_path, cmd):
    out = tmp_path / "a_file"
    out.write_text("kept")
    args = ["fit", "--pad", IN, "--corner", "typ", "-o", out] if cmd == "fit" else \
        ["ibis", "--pad", IN, "--iovdd", 2.2, "--temp", 25, "--from-fit", tmp_path, "-o", out]
    r = run(*args)
    assert r.returncode == 2 and len(r.stderr.splitlines()) == 1, r.stderr
    assert "a file, not a folder" in r.stderr and out.read_text() == "kept"


def test_a_receiver_fit_in_the_min_corner_fails_naming_its_deck(tmp_path):
    """KNOWN_GAPS row 'uc2.fit min receivers': the receiver thresholds' fine
    sweep fails in ngspice in the slow corner at the design's cold points."""
    r = run("fit", "--pad", IN, "--corner", "min", "--grid", 2, 2, "--interior", 0,
            "-o", tmp_path)
    assert r.returncode == 2, r.stdout + r.stderr
    assert "deck 'receiver thresholds: sg13g2_IOPadIn min iovdd=1.62 vdd=1.08 T=-40' " \
           "failed in ngspice" in r.stderr
    assert not list(tmp_path.glob("*.json"))
