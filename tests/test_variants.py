"""Load-class variants: the rule at its edges, the figures it reads, and proof
that the choice matters."""
from __future__ import annotations

import itertools
import math

import numpy as np
import pytest

from tampad.characterise import ngspice
from tampad.models import ibis, playback, variants
from tampad.models.variants import LoadFigures
from tampad.verify import check, gaps, loads

from conftest import CASES, CORNERS, DRIVERS, LOADS, MATRIX, REPORT, SUPPLIES

VDD = 3.3
OPEN = math.inf


def _fig(r_th=OPEN, v_th=math.nan, z=50.0):
    return LoadFigures(r_th, v_th, z, 400e6)


# The rule's thresholds as README.md (and every file's [Notes]) state them:
# no DC path above 1 kOhm, light above Z = 140 Ohm, a mid-rail bias weaker
# than 200 Ohm counts as none, the mid band 25-75 % of VDD, term50 up to
# 65 Ohm, std up to 100 Ohm, pulldown up to 250 Ohm.
@pytest.mark.parametrize("fig,want", [
    # no DC path: light or line by the impedance around the knee
    (_fig(z=140 * 1.01), "light"),
    (_fig(z=140 * 0.99), "line"),
    # a weak pull counts as no DC path; just stronger, it is a pull
    (_fig(1e3 * 1.01, 0.0, 50.0), "line"),
    (_fig(1e3 * 0.99, 0.0, 50.0), "pulldown_weak"),
    (_fig(1e3 * 1.01, VDD, 500.0), "light"),
    (_fig(1e3 * 0.99, VDD, 500.0), "pullup"),
    # pulls to a rail: as strong as the std fixture, or weaker, down or up
    (_fig(100 * 0.99, 0.0), "std"),
    (_fig(100 * 1.01, 0.0), "pulldown"),
    (_fig(100 * 0.99, VDD), "std"),
    (_fig(100 * 1.01, VDD), "pullup"),
    (_fig(250 * 0.99, 0.0), "pulldown"),
    (_fig(250 * 1.01, 0.0), "pulldown_weak"),
    # mid-rail terminations: strong, weaker, and too weak to hold the pad
    (_fig(65 * 0.99, VDD / 2), "term50"),
    (_fig(65 * 1.01, VDD / 2), "term100"),
    (_fig(200 * 0.99, VDD / 2), "term100"),
    (_fig(200 * 1.01, VDD / 2, 50.0), "line"),
    (_fig(200 * 1.01, VDD / 2, 150.0), "light"),
    # the mid band's edges, low and high
    (_fig(50.0, VDD * (0.25 + 0.01)), "term50"),
    (_fig(50.0, VDD * (0.25 - 0.01)), "std"),
    (_fig(50.0, VDD * (0.75 - 0.01)), "term50"),
    (_fig(50.0, VDD * (0.75 + 0.01)), "std"),
    (_fig(150.0, VDD * (0.25 - 0.01)), "pulldown"),
    (_fig(150.0, VDD * (0.75 + 0.01)), "pullup"),
])
def test_rule_at_its_edges(fig, want):
    assert variants.choose(fig, VDD) == want


def test_every_variant_has_two_waveforms_per_edge_and_fits_the_selector():
    for v in variants.variants(VDD):
        assert [e for e, _ in v.fixtures()] == ["rising"] * 2 + ["falling"] * 2
        assert v.rising[0] != v.rising[1] and v.falling[0] != v.falling[1]
        assert len(v.description) <= 44 and "|" not in v.description
    assert variants.variants(VDD)[0].key == "std"


def test_load_figures_against_hand_values(models):
    """R_th, V_th and the band impedance from ngspice against circuit theory:
    a factor of 2 or a swapped sign fails."""
    f = ibis.read(models[3.3])
    cond = check.conditions(f)
    split = loads.read(CASES / "loads" / "split220_4p.cir")
    cap = loads.read(CASES / "loads" / "lumped_10p.cir")
    up = loads.parse("pullup", ".subckt load pad iovdd\nR1 pad iovdd 1k\n.ends\n")
    fk = check.knee_frequency(f)
    got = [loads.figures(r, cond.iovdd, fk) for r in ngspice.run_many(
        [loads.zload_deck(ld, cond, fk) for ld in (split, cap, up)])]
    assert got[0].r_th == pytest.approx(110.0, rel=1e-3)
    assert got[0].v_th == pytest.approx(cond.iovdd / 2, rel=1e-3)
    assert got[2].r_th == pytest.approx(1e3, rel=1e-3)
    assert got[2].v_th == pytest.approx(cond.iovdd, rel=1e-3)
    assert math.isinf(got[1].r_th)
    # |Z| of 10 pF: the mean of ln|Z| over f_knee/2 .. 2 f_knee, linear in f
    fr = np.linspace(fk / 2, 2 * fk, 20001)
    want = math.exp(np.mean(np.log(1 / (2 * math.pi * fr * 10e-12))))
    assert got[1].z_band == pytest.approx(want, rel=0.02)
    # split 220/220 with 4 pF: |R_th || C| in the same band
    zs = np.abs(1 / (1 / 110.0 + 2j * math.pi * fr * 4e-12))
    assert got[0].z_band == pytest.approx(math.exp(np.mean(np.log(zs))), rel=0.02)


def own_fixture_id(pad: str, v: float, r: check.Row) -> str:
    """A KNOWN_GAPS.md id for an own-fixture row: the variant names the model."""
    return f"own-fixture {pad} iovdd={v:g} {r.variant} {r.what}"


@pytest.mark.proves("uc1.waveforms")
@pytest.mark.parametrize("pad", DRIVERS)
def test_each_variant_replays_its_own_fixtures(all_models, extra_models, known_gaps,
                                               pad):
    """Every variant into the fixtures it was built from, within 0.5 %, or a
    KNOWN_GAPS figure held exactly as recorded: in CI at 1.8 V and at EXTRA's
    supplies (the 4 mA pad holds such rows at 1.8, 2.5 and 2.8 V), under
    `make verify` at every supply of the session too (at 3.3 V, where no row
    has missed, the replays cost CI 220 s of ngspice CPU)."""
    worst = REPORT.setdefault("own_fixtures", {})
    problems = []
    files = {**extra_models, **all_models}
    if MATRIX == "ci":
        files = {k: f for k, f in files.items() if k not in all_models or k[1] == 1.8}
    for v in sorted(v for p, v in files if p == pad):
        f = ibis.read(files[(pad, v)])
        rows = check.own_fixture_rows(f, check.conditions(f))
        assert rows
        for r in rows:
            gid = own_fixture_id(pad, v, r)
            if gid in known_gaps:
                if r.within:
                    problems.append(f"{gid}: {100 * r.rel:+.2f} % is within the "
                                    "limit: remove the row")
                elif (why := gaps.hold(known_gaps[gid], 100 * r.rel)) is not None:
                    problems.append(why)
            elif not r.within:
                problems.append(f"{gid}: {100 * r.rel:+.3f} % (limit "
                                f"{100 * r.limit / abs(r.transistor):.2f} %)")
        worst[(pad, v)] = max(rows, key=lambda r: abs(r.rel))
    assert not problems, "\n".join(problems)


# Ku/Kd must stay within -0.25..1.25 (README): just inside passes, just past
# fails, below and above, in Ku and in Kd.
@pytest.mark.parametrize("ku_ext,kd_ext,ok", [
    ((-0.249, 1.249), (-0.249, 1.249), True),
    ((-0.251, 1.0), (0.0, 1.0), False), ((0.0, 1.251), (0.0, 1.0), False),
    ((0.0, 1.0), (-0.251, 1.0), False), ((0.0, 1.0), (0.0, 1.251), False)])
def test_k_bounds_at_their_edges(ku_ext, kd_ext, ok):
    t = np.linspace(0, 1e-9, 6)
    s = playback.Switching(t, np.array([0, ku_ext[0], 0.5, ku_ext[1], 1, 1.0]),
                           np.array([1, kd_ext[1], 0.5, kd_ext[0], 0, 0.0]), 0)
    assert playback.k_within(s) == ok


def test_switching_coefficient_ranges(all_models):
    """Ku/Kd per pad, corner, variant and edge, reported; every variant's stay
    within K_BOUNDS in every column of the merged file (a pair that replays its
    own fixtures with Ku = 8 fails here)."""
    out, bad = {}, []
    for (pad, v), p in sorted(all_models.items()):
        f = ibis.read(p)
        if not f.model.drives:
            continue
        for (key, m), c, edge in itertools.product(
                check.variant_models(f).items(), CORNERS, ("rising", "falling")):
            s = playback.switching(f, edge, corner=c, model=m)
            k = (pad, v, c, key, edge)
            out[k] = (s.ku.min(), s.ku.max(), s.kd.min(), s.kd.max(), s.held,
                      len(s.t))
            if not playback.k_within(s):
                bad.append((k, out[k][:4]))
    REPORT["kukd"] = out
    assert not bad, bad


def test_a_wrong_variant_fails_by_value(models):
    """Capacitive loads forced onto the mid-rail termination variant: the check
    must fail on a delay or slew, with every run finishing."""
    f = ibis.read(models[3.3])
    lds = [loads.read(p) for p in LOADS if p.stem in ("lumped_1p", "lumped_4p")]
    right = check.run_loaded(f, check.conditions(f), lds, with_iv=False)
    wrong = check.run_loaded(f, check.conditions(f), lds, with_iv=False,
                             force="term50")
    assert all(r.ok for r in right if r.gated)
    gated = [r for r in wrong if r.gated]
    assert gated and all(r.variant == "term50" for r in gated)
    assert all(np.isfinite(r.model) for r in gated)
    out = [r for r in gated if not r.within]
    assert out, "a capacitive load on the termination variant passed"
    REPORT["wrong_variant"] = out
    print(check.table(out))


@pytest.mark.parametrize("model,ok", [(1.00499e-9, True), (1.00501e-9, False),
                                      (0.99501e-9, True), (0.99499e-9, False)])
def test_own_fixture_limit_at_its_edges(model, ok):
    """The 0.5 % a variant must replay its own fixtures within, late and early."""
    t = 1e-9
    r = check.Row("fixture", t, model, check.fixture_limit(t), "s")
    assert r.within == ok and r.ok == ok


def _overshoot(t, lo, hi):
    """0 -> 1 with an excursion to lo before the edge and one to hi at its
    end, settling at 1 (what a pair the pad cannot tell apart gives)."""
    k = np.clip((t - 0.4e-9) / 0.3e-9, 0, 1)
    dip = np.exp(-((t - 0.2e-9) / 0.05e-9) ** 2)
    bump = np.exp(-((t - 0.7e-9) / 0.1e-9) ** 2)
    return k + lo * dip + (hi - 1) * bump


# The bound is -0.25..1.25 (README): an edge whose own pair's Ku/Kd stay just
# inside keeps its pair; just past, above or below, it falls back to std.
@pytest.mark.parametrize("lo,hi,kept", [(-0.249, 1.249, True), (-0.251, 1.0, False),
                                        (0.0, 1.251, False)])
def test_an_edge_falls_back_exactly_past_the_bound(lo, hi, kept):
    from test_units import _synthetic

    from tampad.models import generate
    t = np.arange(0, 2e-9 + 1e-15, playback.SOLVE_STEP)
    ku = _overshoot(t, lo, hi)
    f = _synthetic(ku, 1 - np.clip((t - 0.3e-9) / 0.4e-9, 0, 1), t)
    m = f.model
    assert generate._bounded("synthetic", m, m.waveforms, "rising") == kept


@pytest.mark.parametrize("pad", DRIVERS)
def test_the_merge_keeps_every_corners_fallback(corner_files, all_models, pad):
    """A fallback any single-corner file took holds in the merged file (one set
    of fixtures serves all three columns), and the merged edge carries the
    standard pair.  (Whether each fallback was needed is the bound's unit test
    above; every edge a file carries stays within the bound in every column:
    test_switching_coefficient_ranges.)"""
    for v in SUPPLIES:
        union = {k for c in CORNERS for k in ibis.read(corner_files[(pad, v, c)]).facts
                 if k.startswith("fallback.")}
        f = ibis.read(all_models[(pad, v)])
        merged = {k for k in f.facts if k.startswith("fallback.")}
        assert merged >= union, (pad, v, union - merged)
        std = {(w.edge, w.r_fixture, w.v_fixture, w.c_fixture)
               for w in check.variant_models(f)["std"].waveforms}
        for k in merged:
            _, key, edge = k.split(".")
            got = {(w.edge, w.r_fixture, w.v_fixture, w.c_fixture)
                   for w in check.variant_models(f)[key].waveforms if w.edge == edge}
            assert got == {x for x in std if x[0] == edge}, (pad, v, k)
