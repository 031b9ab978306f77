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
from tampad.verify import check, loads

from conftest import CASES, CORNERS, DRIVERS, LOADS, REPORT, SUPPLIES

VDD = 3.3
OPEN = math.inf


def _fig(r_th=OPEN, v_th=math.nan, z=50.0):
    return LoadFigures(r_th, v_th, z, 400e6)


@pytest.mark.parametrize("fig,want", [
    # no DC path: light or line by the impedance around the knee
    (_fig(z=variants.Z_LIGHT * 1.01), "light"),
    (_fig(z=variants.Z_LIGHT * 0.99), "line"),
    # a weak pull counts as no DC path; just stronger, it is a pull
    (_fig(variants.R_WEAK * 1.01, 0.0, 50.0), "line"),
    (_fig(variants.R_WEAK * 0.99, 0.0, 50.0), "pulldown_weak"),
    (_fig(variants.R_WEAK * 1.01, VDD, 500.0), "light"),
    (_fig(variants.R_WEAK * 0.99, VDD, 500.0), "pullup"),
    # pulls to a rail: as strong as the std fixture, or weaker, down or up
    (_fig(variants.R_STD * 0.99, 0.0), "std"),
    (_fig(variants.R_STD * 1.01, 0.0), "pulldown"),
    (_fig(variants.R_STD * 0.99, VDD), "std"),
    (_fig(variants.R_STD * 1.01, VDD), "pullup"),
    (_fig(variants.R_PULLDOWN_SPLIT * 0.99, 0.0), "pulldown"),
    (_fig(variants.R_PULLDOWN_SPLIT * 1.01, 0.0), "pulldown_weak"),
    # mid-rail terminations: strong, weaker, and too weak to hold the pad
    (_fig(variants.R_TERM_SPLIT * 0.99, VDD / 2), "term50"),
    (_fig(variants.R_TERM_SPLIT * 1.01, VDD / 2), "term100"),
    (_fig(variants.R_TERM_MAX * 0.99, VDD / 2), "term100"),
    (_fig(variants.R_TERM_MAX * 1.01, VDD / 2, 50.0), "line"),
    (_fig(variants.R_TERM_MAX * 1.01, VDD / 2, 150.0), "light"),
    # the mid band's edges, low and high
    (_fig(50.0, VDD * (variants.MID_BAND[0] + 0.01)), "term50"),
    (_fig(50.0, VDD * (variants.MID_BAND[0] - 0.01)), "std"),
    (_fig(50.0, VDD * (variants.MID_BAND[1] - 0.01)), "term50"),
    (_fig(50.0, VDD * (variants.MID_BAND[1] + 0.01)), "std"),
    (_fig(150.0, VDD * (variants.MID_BAND[0] - 0.01)), "pulldown"),
    (_fig(150.0, VDD * (variants.MID_BAND[1] + 0.01)), "pullup"),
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


@pytest.mark.parametrize("pad", DRIVERS)
def test_each_variant_replays_its_own_fixtures(all_models, pad):
    """Every variant into the fixtures it was built from, within 0.5 %."""
    worst = REPORT.setdefault("own_fixtures", {})
    for v in SUPPLIES:
        f = ibis.read(all_models[(pad, v)])
        rows = check.own_fixture_rows(f, check.conditions(f))
        bad = [r for r in rows if not r.within]
        assert rows and not bad, "\n" + check.table(bad)
        worst[(pad, v)] = max(rows, key=lambda r: abs(r.rel))


@pytest.mark.parametrize("lo,hi,ok", [
    (playback.K_BOUNDS[0] + 1e-3, playback.K_BOUNDS[1] - 1e-3, True),
    (playback.K_BOUNDS[0] - 1e-3, 1.0, False),
    (0.0, playback.K_BOUNDS[1] + 1e-3, False)])
def test_k_bounds_at_their_edges(lo, hi, ok):
    t = np.linspace(0, 1e-9, 5)
    s = playback.Switching(t, np.array([0, lo, 0.5, 1, 1.0]),
                           np.array([1, 0.5, hi, 0, 0.0]), 0)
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


@pytest.mark.parametrize("frac,ok", [(0.99, True), (1.01, False), (-0.99, True),
                                     (-1.01, False)])
def test_own_fixture_limit_at_its_edges(frac, ok):
    """The 0.5 % a variant must replay its own fixtures within, early and late."""
    t = 1e-9
    r = check.Row("fixture", t, t * (1 + frac * check.FIXTURE_REL),
                  check.FIXTURE_REL * t, "s")
    assert r.within == ok and r.ok == ok


@pytest.mark.parametrize("pad", DRIVERS)
def test_fallback_exactly_where_the_own_pair_leaves_the_bound(corner_files,
                                                              all_models, pad):
    """In each single-corner file, a variant's edge carries the standard pair if
    and only if its own pair's Ku/Kd, from the characterised waveforms, leave
    K_BOUNDS on this pad at that corner; the merged file falls back wherever
    any corner did (one set of fixtures serves all three columns)."""
    import copy

    from tampad.characterise import measure
    from tampad.models import tables
    for v, c in itertools.product(SUPPLIES, CORNERS):
        f = ibis.read(corner_files[(pad, v, c)])
        cond = check.conditions(f)
        ch = measure.characterise(cond, variants.fixtures(cond.iovdd, pad))
        waves = {(w.edge, w.fixture): w for w in ch.waveforms}
        for var in variants.variants(cond.iovdd, pad):
            m = copy.deepcopy(f.model_named(f"{pad}_{var.key}"))
            for e, pair in (("rising", var.rising), ("falling", var.falling)):
                m.waveforms = []
                for fx in pair:
                    t, y = tables.reduce_waveform(waves[(e, fx)].t, waves[(e, fx)].v)
                    m.waveforms.append(ibis.Waveform(
                        e, fx.r, fx.v, ibis.Table(t, {"typ": y, "min": None,
                                                      "max": None}), fx.c))
                try:
                    inside = playback.k_within(playback.switching(f, e, model=m))
                except ibis.IbisError:
                    inside = False
                fell = f.facts.get(f"fallback.{var.key}.{e}") == "std"
                assert fell == (not inside), (pad, v, c, var.key, e)
    from tampad.models import merge
    for v in SUPPLIES:
        singles = {c: ibis.read(corner_files[(pad, v, c)]) for c in CORNERS}
        union = {k for f in singles.values() for k in f.facts
                 if k.startswith("fallback.")}
        merged = {k for k in ibis.read(all_models[(pad, v)]).facts
                  if k.startswith("fallback.")}
        assert merged >= union, (pad, v)
        # a fallback only the merge adds: its own pair leaves the bound in a
        # merged column (C_comp there may be another corner's)
        own = merge._fallbacks(singles)
        files = merge._apply_fallbacks(singles, own)
        grids = merge._Grids()
        models = [merge._merged_model(dict(zip(CORNERS, ms)), grids)
                  for ms in zip(*(files[c].models for c in CORNERS))]
        found = {f"fallback.{a}.{e}" for a, e in merge._unbounded(files["typ"], models)}
        assert merged - union <= found, (pad, v, merged - union, found)
