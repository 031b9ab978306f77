"""Use case 3 (issue 39): Monte Carlo samples of a driver's DC currents, the
split of each table point into a process and a random part, and the merged
file's min and max columns widened by the random part.

CI's sample (spec.MC_CI_SAMPLES of them) plays on one pad, the 4 mA driver at
1.8 V (the session's merged file), as a user runs `tampad mc`; `make mc` runs
spec.MC_SAMPLES on every driver (reports/mc.md).  The split's proofs on
synthetic cases are tests/test_mc_split.py's."""
from __future__ import annotations

import json
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from tampad import spec
from tampad.characterise import measure, montecarlo, ngspice
from tampad.models import ibis, widen
from tampad.verify import mc_check

import plant
from conftest import CASES, ROOT

PAD = "sg13g2_IOPadOut4mA"
IOVDD = 1.8
TAMPAD = [sys.executable, "-m", "tampad"]
FAULTS = CASES / "faults"
# the numbers, not tampad.spec's: a changed spec value fails here
SAMPLES_BRIEF, MEAN_REL, ALPHA = 100, 0.01, 0.05
# the project's choices as README states them (use case 3)
WIDEN_SIGMA, SEED = 3.0, 3900
PROXY_VTH_DENSITY, PROXY_VDS_LIN = 100e-9, 0.1
MEAN_POINTS = (0.25, 0.5, 0.75)


def run(*args) -> subprocess.CompletedProcess:
    return subprocess.run([*TAMPAD, *map(str, args)], cwd=ROOT, capture_output=True,
                          text=True)


@pytest.fixture(scope="module")
def merged(all_models) -> Path:
    return all_models[(PAD, IOVDD)]


@pytest.fixture(scope="module")
def played(merged, tmp_path_factory):
    """`tampad mc` on the session's merged file, as a user runs it."""
    out = tmp_path_factory.mktemp("mc")
    r = run("mc", "--ibis", merged, "--samples", spec.MC_CI_SAMPLES, "-o", out)
    return r, out


def test_the_brief_asks_100_samples_and_a_fixed_seed():
    """100 samples by default; the seed README and reports/mc.md state is the
    default every run takes (tampad mc --help, and each deck)."""
    assert spec.MC_SAMPLES == SAMPLES_BRIEF and spec.MC_MEAN_REL == MEAN_REL
    assert spec.MC_SEED == SEED
    assert f"seed {SEED}" in (ROOT / "reports" / "mc.md").read_text()
    h = " ".join(run("mc", "--help").stdout.split())    # argparse wraps at the terminal
    assert f"(default {SAMPLES_BRIEF})" in h and f"(default {SEED})" in h


def test_the_proxies_are_the_output_stages_fingers_at_the_stated_bias():
    """The reference devices are the kit's output fingers (their w and l as
    the kit's netlist gives them for the Out pads' nclamp and pclamp), the
    threshold taken at 100 nA a square, the linear current at 0.1 V."""
    import re
    from tampad.kits import kit
    text = kit.io_netlist().read_text()
    fingers = {}
    for cell, dev in (("sg13g2_Clamp_N8N8D", "sg13_hv_nmos"),
                      ("sg13g2_Clamp_P8N8D", "sg13_hv_pmos")):
        body = text.split(f".subckt {cell} ", 1)[1].split(".ends", 1)[0]
        m = re.search(rf"{dev} l=([\d.]+)um w=([\d.]+)um", body)
        fingers[dev] = (float(m.group(2)) * 1e-6, float(m.group(1)) * 1e-6)
    cond = measure.corner_conditions(PAD, "typ", IOVDD, 1.2)
    d = montecarlo.sample_deck(cond, 0, 1, 1).text
    for dev, (w, l) in fingers.items():
        got = re.findall(rf"{dev} w=(\S+) l=(\S+) mm_ok=0", d)
        assert len(got) == 3 and all(float(a) == pytest.approx(w, rel=1e-9) and
                                     float(b) == pytest.approx(l, rel=1e-9)
                                     for a, b in got), (dev, got)
        src = "Invth iovdd nvth" if dev.endswith("nmos") else "Ipvth pvth 0"
        cur = float(re.search(rf"^{src} (\S+)$", d, re.M).group(1))
        assert cur == pytest.approx(PROXY_VTH_DENSITY * w / l, rel=1e-9)
    assert re.search(rf"^Vnlin nlin 0 {PROXY_VDS_LIN:g}$", d, re.M)
    assert re.search(rf"^Vplin plin 0 {IOVDD - PROXY_VDS_LIN:g}$", d, re.M)


def test_the_mean_check_holds_the_pad_at_its_three_points():
    cond = measure.corner_conditions(PAD, "typ", IOVDD, 1.2)
    ds = mc_check.typ_decks(cond)
    assert [d.text.split("\nVhold pad 0 ")[1].split()[0] for d in ds] == \
        [f"{f * IOVDD:g}" for f in MEAN_POINTS]
    assert all("mos_tt\n" in d.text and ".options seed" not in d.text for d in ds)


def test_cis_sample_fits_its_ledger_count():
    """CI's runs of use case 3: `tampad mc`'s samples, its three typ .op and
    four corner sweeps, the reproducibility's 2 x 2 + 2 and the planted
    bug's 2 x 2, within the ledger's count for the group."""
    runs = spec.MC_CI_SAMPLES + len(MEAN_POINTS) + 4 + 6 + 4
    assert runs <= spec.CI_LEDGER["use case 3"][0] <= runs + 5, runs


@pytest.mark.proves("uc3.mc", "uc3.widen")
def test_tampad_mc_as_a_user_runs_it(played, merged):
    """Exit 0; the record holds every sample and its seed; the widened file
    is the merged one with min and max moved outward by MC_WIDEN_SIGMA times
    each point's random sigma, typ untouched, its [Notes] naming the seed,
    and lint clean."""
    r, out = played
    assert r.returncode == 0, r.stdout + r.stderr
    rec = json.loads((out / mc_check.file_name(PAD)).read_text())
    assert (rec["samples"], rec["seed"]) == (spec.MC_CI_SAMPLES, spec.MC_SEED)
    f, g = ibis.read(merged), ibis.read(out / ibis.read(merged).file_name)
    assert f"tampad.mc.seed = {spec.MC_SEED}" in g.notes
    for table, t in rec["tables"].items():
        before, after = f.model.iv_tables()[table], g.model.iv_tables()[table]
        assert np.array_equal(after.x, before.x) and np.array_equal(after.typ, before.typ)
        x, sig = np.array(t["x"]), np.array(t["sigma_random"])
        rails = (x >= 0) & (x <= IOVDD)
        # between the rails each point's own sigma, beyond them the nearer rail's
        want = WIDEN_SIGMA * np.interp(x, x[rails], sig[rails])
        for c in ("min", "max"):
            side = np.sign(np.median((before.cols[c] - before.typ)[rails]))
            assert side != 0
            # the file's numbers hold 5 digits
            assert after.cols[c] == pytest.approx(before.cols[c] + side * want,
                                                  rel=2e-4, abs=1e-9), (table, c)
        assert np.all(np.abs(after.cols["min"] - after.typ)[rails] >=
                      np.abs(before.cols["min"] - before.typ)[rails] - 1e-9)
    # lint: no error (the min column's waveforms now end up to a few % off the
    # widened I-V's load line on the smallest swings: IQ 2.1 warnings, told)
    lint = run("lint", out / g.file_name)
    assert lint.returncode == 0 and " error: " not in lint.stdout, lint.stdout


@pytest.mark.proves("uc3.mc")
def test_every_sample_is_one_deck_with_its_seed_written_in():
    cond = measure.corner_conditions(PAD, "typ", IOVDD, 1.2)
    ds = [montecarlo.sample_deck(cond, k, 5, 77) for k in range(5)]
    for k, d in enumerate(ds):
        assert f"\n.options seed={77 + k}\n" in d.text
        assert d.text.count("\ndc Vpad ") == 2            # both states, one draw
        assert f".lib cornerMOShv_mc.lib mos_tt_mc" in d.text
    assert len({d.text for d in ds}) == 5


def _twice(cond, seed: int, n: int, cache: Path) -> tuple:
    """The same samples run in two fresh caches inside the session's (the
    ledger counts both: tampad.characterise.ledger.tally)."""
    import os
    got = []
    old = os.environ["TAMPAD_CACHE"]
    try:
        for sub in ("a", "b"):
            os.environ["TAMPAD_CACHE"] = str(cache / f"mc-repro-{seed}-{sub}")
            got.append(montecarlo.run(cond, n, seed))
    finally:
        os.environ["TAMPAD_CACHE"] = old
    return tuple(got)


@pytest.mark.proves("uc3.mc")
def test_the_same_seed_gives_the_same_samples_to_the_bit_and_another_seed_others():
    cond = measure.corner_conditions(PAD, "typ", IOVDD, 1.2)
    cache = ngspice.cache_dir()
    a, b = _twice(cond, spec.MC_SEED, 2, cache)
    for s in ("low", "high"):
        assert a.current[s].tobytes() == b.current[s].tobytes()
    assert all(a.proxies[p].tobytes() == b.proxies[p].tobytes() for p in a.proxies)
    other = montecarlo.run(cond, 2, spec.MC_SEED + 1000)
    assert not np.array_equal(other.current["low"], a.current["low"])
    assert not np.array_equal(other.proxies["n_vth"], a.proxies["n_vth"])
    # samples differ from each other too
    assert not np.array_equal(a.current["low"][0], a.current["low"][1])


def test_a_deck_without_its_seed_fails_the_reproducibility_test(tmp_path):
    """A planted bug (a patched copy: the seed not written into the deck):
    the same run twice gives other samples."""
    copy_ = plant.patched_copy(FAULTS / "mc_seed_not_written.patch", tmp_path, ROOT)
    cache = ngspice.cache_dir()
    code = ("import os, numpy as np\nfrom tampad.characterise import measure, "
            "montecarlo\n"
            f"cond = measure.corner_conditions({PAD!r}, 'typ', {IOVDD}, 1.2)\n"
            "got = []\n"
            "for sub in ('a', 'b'):\n"
            f"    os.environ['TAMPAD_CACHE'] = {str(cache)!r} + '/mc-noseed-' + sub\n"
            "    got.append(montecarlo.run(cond, 2, 5))\n"
            "print(np.array_equal(got[0].current['low'], got[1].current['low']))\n")
    assert plant.in_copy(copy_, code).strip() == "False"


@pytest.mark.proves("uc3.mc")
def test_the_samples_mean_against_an_independent_typ_run(played):
    """The samples' mean pulldown current at three points within 1 % of one
    .op of mos_tt each (drive_op.cir.j2: no template shared with the
    samples'); a factor of 2 or the wrong state would not be."""
    r, out = played
    rec = json.loads((out / mc_check.file_name(PAD)).read_text())
    rows = rec["mean_check"]
    assert [m["vout"] for m in rows] == [round(f * IOVDD, 6) for f in spec.MC_MEAN_POINTS]
    for m in rows:
        assert abs(m["mean"] / m["typ"] - 1) <= MEAN_REL, m
        assert m["typ"] > 0 and abs(2 * m["mean"] / m["typ"] - 1) > MEAN_REL


@pytest.mark.parametrize("k,within", [(0.999, True), (1.001, False)])
@pytest.mark.parametrize("side", [1, -1])
def test_the_mean_gate_at_its_edge(k, within, side):
    typ = 1.234e-3
    row = mc_check.MeanRow(0.9, typ * (1 + side * k * MEAN_REL), typ, 20)
    assert row.within == within
    rows = [mc_check.MeanRow(0.4, typ, typ, 20), row, mc_check.MeanRow(1.3, typ, typ, 20)]
    assert [x.within for x in rows] == [True, within, True]


@pytest.mark.proves("uc3.split", "uc3.normality")
def test_the_split_of_the_real_samples_is_reported_per_point(played):
    """Every table point has its order, its sigmas (total >= each part) and
    the residual's D'Agostino-Pearson p; the summary names them."""
    r, out = played
    rec = json.loads((out / mc_check.file_name(PAD)).read_text())
    for table, t in rec["tables"].items():
        n = len(t["x"])
        assert n > 10 and all(len(t[k]) == n for k in ("order", "sigma_total",
                                                     "sigma_process", "sigma_random",
                                                     "normal_p"))
        assert set(t["order"]) <= set(range(1, 7))
        p = np.array(t["normal_p"])
        assert np.all((p >= 0) & (p <= 1))
        st, sp = np.array(t["sigma_total"]), np.array(t["sigma_process"])
        assert np.all(sp <= st * (1 + 1e-9))
        assert f"[{table}] on " in r.stdout and "D'Agostino-Pearson p" in r.stdout
    assert len(rec["proxies"]) == 6


@pytest.mark.proves("uc3.widen")
def test_the_kits_corners_hold_the_process_spread(played):
    """The process part is inside the kit's slow and fast sections: at the
    samples' own supplies and temperature each lies more than MC_WIDEN_SIGMA
    process sigma from the samples' mean at every table point, on the weak
    and the strong side (so the widening adds the random part alone)."""
    r, out = played
    rec = json.loads((out / mc_check.file_name(PAD)).read_text())
    by = {(c["table"], c["corner"]): c for c in rec["corners"]}
    assert set(by) == {(t, c) for t in ("Pulldown", "Pullup") for c in ("mos_ss", "mos_ff")}
    for (table, corner), c in by.items():
        # the weak side: less current in magnitude; pulldown sinks (> 0), pullup sources
        weak = -1 if table == "Pulldown" else 1
        sign = weak if corner == "mos_ss" else -weak
        lo, hi = sorted((sign * c["least"], sign * c["greatest"]))
        assert lo > WIDEN_SIGMA, (table, corner, c)


@pytest.mark.proves("uc3.widen")
def test_the_widened_file_holds_the_samples_quantiles(played, merged):
    """The widened min column is at least as weak as the samples' mean - 3
    sigma and max at least as strong as mean + 3 sigma at every point inside
    the rails (tampad mc writes no file where it is not: it wrote one)."""
    r, out = played
    assert r.returncode == 0 and "not written" not in r.stderr
    assert (out / ibis.read(merged).file_name).exists()


# --- the widening rule and its band on unequal inputs -----------------------------------

def _file(minc, typ, maxc) -> ibis.IbisFile:
    x = np.array([0.0, 0.5, 1.0, 1.5])
    m = ibis.Model("m", "Output")
    m.pulldown = ibis.Table(x, {"typ": np.array(typ), "min": np.array(minc),
                                "max": np.array(maxc)})
    m.pullup = ibis.Table(x, {"typ": -np.array(typ), "min": -np.array(minc),
                              "max": -np.array(maxc)})
    f = ibis.IbisFile(file_name="a.ibs", component="a", manufacturer="", model=m,
                      notes="", facts={"corners": "typ,min,max"})
    return f


SIG = (np.array([0.0, 0.5, 1.0, 1.5]), np.array([1e-5, 2e-5, 3e-5, 4e-5]))


@pytest.mark.parametrize("crossing", [False, True])
@pytest.mark.parametrize("order", ["min first", "max first"])
def test_the_widening_moves_each_column_outward_on_its_own_side(order, crossing):
    """min and max unequal and on opposite sides of typ: each moves away from
    typ by 3 sigma, whichever column holds the weak side (the columns given
    in both orders); a rule that moved min by max's side fails.  A column
    that crosses typ at one point moves to its own side there too (one side
    a column: a side a point would break the table's monotony)."""
    lo, typ, hi = [1e-3, 2e-3, 3e-3, 4e-3], [2e-3, 3e-3, 4.5e-3, 5e-3], \
        [2.5e-3, 4e-3, 6e-3, 7e-3]
    if crossing:
        lo, hi = [2.1e-3] + lo[1:], [1.9e-3] + hi[1:]
    minc, maxc = (lo, hi) if order == "min first" else (hi, lo)
    g = widen.widen(_file(minc, typ, maxc), {"Pulldown": SIG, "Pullup": SIG}, "note")
    t = g.model.pulldown
    k = WIDEN_SIGMA * SIG[1]
    weak = -1.0 if order == "min first" else 1.0
    mine = np.array(minc) + weak * k
    theirs = np.array(maxc) - weak * k
    assert np.allclose(t.cols["min"], mine, rtol=0, atol=1e-15)
    assert np.allclose(t.cols["max"], theirs, rtol=0, atol=1e-15)
    assert np.array_equal(t.typ, typ)
    # pullup (negative currents): the same distances
    u = g.model.pullup
    assert np.allclose(np.abs(u.cols["min"] - u.typ), np.abs(mine - typ), atol=1e-15)


@pytest.mark.parametrize("current", [1.0, -1.0])
@pytest.mark.parametrize("which", ["weak", "strong"])
@pytest.mark.parametrize("k,holds", [(0.999, False), (1.001, True)])
def test_the_band_at_its_edge_each_side_and_sign(current, which, k, holds):
    """A min column just weaker than the weak quantile holds, just stronger
    does not; a max column likewise on the strong side; sinking and sourcing
    currents; among several points only the one at the edge moves."""
    typ = current * np.array([2e-3, 3e-3, 4e-3])
    weak, strong = 0.8 * typ, 1.2 * typ
    minc, maxc = 0.7 * typ, 1.3 * typ
    j = 1
    if which == "weak":
        minc[j] = typ[j] - k * (typ[j] - weak[j])
    else:
        maxc[j] = typ[j] + k * (strong[j] - typ[j])
    assert list(widen.band_holds(minc, typ, maxc, weak, strong)) == [True, holds, True]
    # min and max exchanged: the band holds nowhere
    assert not widen.band_holds(maxc, typ, minc, weak, strong).any()


def test_a_single_corner_file_is_refused(corner_files, tmp_path):
    f = corner_files[(PAD, IOVDD, "typ")]
    r = run("mc", "--ibis", f, "--samples", 8, "-o", tmp_path)
    assert r.returncode == 2 and len(r.stderr.splitlines()) == 1, r.stderr
    assert "not a merged driver file" in r.stderr and not list(tmp_path.iterdir())


@pytest.mark.parametrize("args,says", [
    (["--samples", "7"], "at least 8"),
    (["--ibis", "tests/cases/none.ibs"], "No such file"),
])
def test_bad_requests_get_one_line(merged, tmp_path, args, says):
    base = {"--ibis": str(merged), "--samples": "8"}
    for k, v in zip(args[::2], args[1::2]):
        base[k] = v
    r = run("mc", *[x for kv in base.items() for x in kv], "-o", tmp_path / "o")
    assert r.returncode == 2 and len(r.stderr.splitlines()) == 1 and says in r.stderr, \
        r.stderr
    assert not (tmp_path / "o").exists()


@pytest.mark.proves("uc3.histograms")
def test_every_comparison_gives_a_histogram(played):
    """The split's residual per table, each kit corner against the samples,
    the mean against the typ run: a PNG each."""
    r, out = played
    pngs = sorted(p.name for p in (out / "plots").glob("*.png"))
    pad = PAD.lower()
    want = sorted([f"{pad}_pulldown_residual.png", f"{pad}_pullup_residual.png",
                   f"{pad}_mean_check.png"] +
                  [f"{pad}_{t}_{c}.png" for t in ("pulldown", "pullup")
                   for c in ("mos_ss", "mos_ff")])
    assert pngs == want
    for p in want:
        assert (out / "plots" / p).read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


@pytest.mark.parametrize("order", [1, -1])
def test_a_corners_least_and_greatest_sigmas_in_both_orders(order):
    sig = np.array([-4.2, -6.5, -3.1, -5.0])[::order]
    got = mc_check.corner_summary(mc_check.CornerSigmas("Pulldown", "mos_ss",
                                                         np.arange(4.0), sig))
    assert (got["least"], got["greatest"], got["median"]) == (-6.5, -3.1, -4.6)
    assert got["points"] == 4
