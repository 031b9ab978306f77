"""The min and max corners and the merge into typ/min/max columns (issue 7).

Column order proved by value, the merged columns against the single-corner
files they came from, the kit reference at the slow and fast Liberty's own
conditions, and min and max exchanged, which must fail playback by value.
"""
from __future__ import annotations

import os
import subprocess
import sys

import numpy as np
import pytest

from tampad.characterise import measure
from tampad.models import generate, ibis, tables
from tampad.verify import check, loads, reference

import plant
from conftest import (CASES, CORNERS, DRIVERS, EXTRA, PADS, REPORT, ROOT, SUPPLIES,
                      judge)

# loads of the planted min/max exchange: a cap, a pull to a rail, a mid-rail
# termination.  Each settles within the pattern the exchanged column sets (the
# 4 mA pad's min column then holds max tables, so its half period is shorter
# than the slow transistor pad needs on a 5 pF line, and the check would stop
# at the settling gate instead of failing by value).
SWAP_LOADS = ("lumped_4p", "r50gnd_2p", "split220_4p")


def _at(t: ibis.Table, x: float, c: str) -> float:
    return float(np.interp(x, t.x, t.cols[c]))


@pytest.mark.proves("uc1.corners")
@pytest.mark.parametrize("pad", DRIVERS)
def test_columns_in_order_by_value(all_models, pad):
    """At mid-rail, |I_min| < |I_typ| < |I_max| for [Pullup] and [Pulldown];
    every waveform's min column is slower than its typ, typ slower than max."""
    for v in SUPPLIES:
        f = ibis.read(all_models[(pad, v)])
        m = f.model
        for kw in ("Pullup", "Pulldown"):
            t = m.iv_tables()[kw]
            i = [abs(_at(t, v / 2, c)) for c in ("min", "typ", "max")]
            assert i[0] < i[1] < i[2], (pad, v, kw, i)
        for x in f.models:
            for w in x.waveforms:
                t50, t2080 = [], []
                for c in ("min", "typ", "max"):
                    y = w.table.cols[c]
                    dv, dt = tables.ramp(w.table.x, y)
                    t50.append(_cross50(w.table.x, y))
                    t2080.append(dt)
                what = (pad, v, x.name, w.edge, w.r_fixture, w.v_fixture)
                assert t50[0] > t50[1] > t50[2], what
                assert t2080[0] > t2080[2], what


def _cross50(t: np.ndarray, y: np.ndarray) -> float:
    mid = (y[0] + y[-1]) / 2
    s = (y - mid) * np.sign(y[-1] - y[0])
    j = int(np.argmax(s >= 0))
    return float(t[j - 1] + (t[j] - t[j - 1]) * -s[j - 1] / (s[j] - s[j - 1]))


@pytest.mark.proves("uc1.files")
@pytest.mark.parametrize("pad", PADS)
def test_merged_columns_equal_the_single_corner_files(all_models, corner_files, pad):
    """Each column of the merged file is its corner's file: equal at every
    merged point that is one of that file's own points; at all of that file's
    points within 2 % of the I-V tolerance, or, where IBIS's 100 points do not
    reach that, within the 25 % beyond which the merge refuses (README); so for
    every scalar."""
    worst = {}
    for v in SUPPLIES:
        f = ibis.read(all_models[(pad, v)])
        for c in CORNERS:
            g = ibis.read(corner_files[(pad, v, c)])
            for mf, mg in zip(f.models, g.models):
                assert mf.name == mg.name
                assert mf.voltage[c] == mg.voltage["typ"]
                assert mf.temperature[c] == mg.temperature["typ"]
                if mf.drives:
                    assert mf.ramp["r"][c] == mg.ramp["r"]["typ"]
                    assert mf.ramp["f"][c] == mg.ramp["f"]["typ"]
                    assert mf.vmeas_at(c) == pytest.approx(mg.vmeas)
                if mf.receives:
                    assert (mf.vinl_at(c), mf.vinh_at(c)) == (mg.vinl, mg.vinh)
                for kw, tf in mf.iv_tables().items():
                    tg = mg.iv_tables()[kw]
                    # the brief's numbers: 2 %, else all 100 points and 25 %
                    aim = 0.02 if len(tf.x) < 100 else 0.25
                    worst[(v, c, kw)] = _same_column(tf, tg, c, tables.iv_tolerance,
                                                     aim)
            _same_waveforms(f, g, c)
        # C_comp: the numerically smaller and larger, whichever corner gives them
        cc = [ibis.read(corner_files[(pad, v, c)]).model.c_comp["typ"] for c in CORNERS]
        assert f.model.c_comp == {"typ": cc[0], "min": min(cc), "max": max(cc)}
    REPORT.setdefault("merge", {})[pad] = worst


def _same_column(tf: ibis.Table, tg: ibis.Table, c: str, tol, aim: float) -> float:
    """How far (in units of tol) the merged column misses its file's table."""
    own = np.isin(tf.x, tg.x)
    assert own.any()
    want = np.interp(tf.x[own], tg.x, tg.typ)
    assert np.array_equal(tf.cols[c][own], want)
    inside = (tg.x >= tf.x[0]) & (tg.x <= tf.x[-1])
    miss = np.abs(np.interp(tg.x[inside], tf.x, tf.cols[c]) - tg.typ[inside]) \
        / tol(tg.typ[inside])
    assert miss.max() <= aim + 1e-9, miss.max()
    return float(miss.max())


def _same_waveforms(f: ibis.IbisFile, g: ibis.IbisFile, c: str) -> None:
    fall = {k for k in f.facts if k.startswith("fallback.")}
    keys = {name: k.split(".", 1)[1] for k, name in f.facts.items()
            if k.startswith("variant.")}
    for mf, mg in zip(f.models, g.models):
        key = keys.get(mf.name, "")
        for e in ("rising", "falling"):
            wf = [w for w in mf.waveforms if w.edge == e]
            src = mg
            if f"fallback.{key}.{e}" in fall and \
                    f"fallback.{key}.{e}" not in g.facts:
                # the merge moved this edge onto the standard pair in every corner
                src = g.model_named(g.facts["variant.std"])
            wg = [w for w in src.waveforms if w.edge == e]
            for a, b in zip(wf, wg):
                assert (a.r_fixture, a.c_fixture) == (b.r_fixture, b.c_fixture)
                assert a.v_fix(c) == pytest.approx(b.v_fixture)
                _same_column(a.table, b.table, c,
                             lambda y, s=np.ptp(b.table.typ): np.full_like(y, s), 1e-4)


def test_the_supply_and_temperature_options(tmp_path):
    """--supply-tol and the two temperatures set the corners, and [Notes] and
    the ranges carry them; nonsense is refused with one line and exit 2."""
    c = measure.corner_conditions("sg13g2_IOPadIn", "min", 2.5, 1.2, 25.0, 0.05, 100.0, -20)
    assert (c.iovdd, c.vdd, c.temp, c.span) == (2.375, 1.14, 100.0, 2.625)
    c = measure.corner_conditions("sg13g2_iopadin", "max", 2.5, 1.2, 25.0, 0.05, 100.0, -20)
    assert (c.pad, c.iovdd, c.vdd, c.temp) == ("sg13g2_IOPadIn", 2.625, 1.26, -20)
    for args, msg in ((["--supply-tol", "0.3"], "supply tolerance"),
                      (["--temp-hot", "200"], "outside the model cards"),
                      (["--temp-hot", "0", "--temp-cold", "10"], "out of order")):
        p = subprocess.run([sys.executable, "-m", "tampad", "ibis", "--pad",
                            "sg13g2_IOPadIn", "--corner", "min", *args, "-o",
                            str(tmp_path)], capture_output=True, text=True, cwd=ROOT)
        assert p.returncode == 2 and msg in p.stderr, p.stderr
        assert len(p.stderr.strip().splitlines()) == 1
    assert not list(tmp_path.iterdir())


def test_merge_refuses_bad_input_with_exit_2(corner_files, tmp_path):
    """Two typ files, or two pads: one clear line, exit 2, nothing written."""
    a = corner_files[("sg13g2_IOPadIn", 3.3, "typ")]
    b = corner_files[("sg13g2_IOPadIn", 3.3, "min")]
    other = corner_files[("sg13g2_IOPadOut4mA", 3.3, "max")]
    for files in ([a, a, b], [a, b, other]):
        p = subprocess.run([sys.executable, "-m", "tampad", "merge", *map(str, files),
                            "-o", str(tmp_path)], capture_output=True, text=True,
                           cwd=ROOT)
        assert p.returncode == 2, p.stdout + p.stderr
        assert len(p.stderr.strip().splitlines()) == 1
    assert not list(tmp_path.iterdir())


def test_check_plays_the_column_asked_for(all_models, corner_files):
    """`check --corner` on a merged file plays that column at that corner; a
    single-corner file refuses any other corner."""
    p = all_models[("sg13g2_IOPadIn", 1.8)]
    out = subprocess.run([sys.executable, "-m", "tampad", "check", "--ibis", str(p),
                          "--corner", "min"], capture_output=True, text=True, cwd=ROOT)
    assert out.returncode == 0, out.stdout + out.stderr
    assert "receiver Vinh" in out.stdout
    cond = check.conditions(ibis.read(p), corner="min")
    assert (cond.corner, cond.iovdd, cond.vdd, cond.temp) == ("min", 1.62, 1.08, 125.0)
    single = corner_files[("sg13g2_IOPadIn", 1.8, "typ")]
    out = subprocess.run([sys.executable, "-m", "tampad", "check", "--ibis",
                          str(single), "--corner", "max"], capture_output=True,
                         text=True, cwd=ROOT)
    assert out.returncode == 2 and "typ corner alone" in out.stderr


@pytest.fixture(scope="module")
def liberty_corner_models(tmp_path_factory) -> dict:
    """Every driver's min and max corner made at the kit's slow and fast
    Liberty's own conditions (3.0 V / 1.08 V / 125 C, 3.6 V / 1.32 V / -40 C)."""
    d = tmp_path_factory.mktemp("liberty_corners")
    keys = [(p, c) for c in ("min", "max") for p in DRIVERS]
    out = {}
    for c in ("min", "max"):
        ks = [k for k in keys if k[1] == c]
        paths = generate.generate_many([reference.conditions(p, c) for p, _ in ks],
                                       d / c)
        out.update(zip(ks, paths))
    return out


@pytest.mark.proves("ci.kit-median")
def test_kit_reference_per_corner(liberty_corner_models):
    """min against sg13g2_io_slow_1p08V_3p0V_125C.lib, max against
    sg13g2_io_fast_1p32V_3p6V_m40C.lib: median |model vs Liberty| <= 25 %
    per pad and corner, every number reported."""
    assert reference.LIBERTIES["min"][1:] == (3.0, 1.08, 125.0)
    assert reference.LIBERTIES["max"][1:] == (3.6, 1.32, -40.0)
    out, bad = {}, []
    for (pad, c), p in sorted(liberty_corner_models.items()):
        rows = reference.compare(ibis.read(p))
        assert len(rows) == 2 * len(reference.c2p_arc(pad, reference.LIBERTIES[c][0]).load)
        med = reference.median_error(rows)
        print(f"{pad} {c}: median |model vs Liberty| {100 * med:.1f} %")
        out[(pad, c)] = rows
        if not reference.median_within(rows):
            bad.append(f"{pad} {c}: median {100 * med:.1f} %")
    REPORT.setdefault("reference", {}).update(out)
    assert not bad, bad


@pytest.mark.proves("uc1.corners")
@pytest.mark.parametrize("pad", ["sg13g2_IOPadInOut30mA", "sg13g2_IOPadOut4mA"])
def test_min_and_max_exchanged_fail_by_value(all_models, playback_rows, pad):
    """The planted fault: min and max exchanged.  Played at each corner, the
    check fails on delays and slews and on [Pullup]/[Pulldown], every run
    finishing; the untouched file passed the same rows."""
    f = ibis.read(all_models[(pad, 3.3)])
    bad = plant.min_max_exchanged(f)
    lds = [loads.read(CASES / "loads" / f"{n}.cir") for n in SWAP_LOADS]
    caught = {}
    for c in ("min", "max"):
        rows = check.run_loaded(bad, check.conditions(bad, corner=c), lds)
        gated = [r for r in rows if r.gated]
        out = [r for r in gated if not r.within]
        assert any("delay" in r.what for r in out), (c, check.table(gated))
        assert any(r.keyword == "[Pullup]" for r in out)
        assert any(r.keyword == "[Pulldown]" for r in out)
        good = {r.what: r for r in playback_rows[(pad, 3.3, c)] if r.gated}
        # the session plays these loads there (tests/ci_sample.py)
        assert {r.what for r in out if r.unit == "s"} <= set(good), (pad, c)
        assert all(good[r.what].within for r in out if r.what in good)
        caught[c] = out
    REPORT.setdefault("swap", {})[pad] = caught


def test_beyond_the_matrix(extra_rows, known_gaps):
    """conftest.EXTRA: a supply between 2.5 and 3.3 V, where the 4 mA pad's
    staircases were measured out of tolerance at max, and the study loads the
    corner study at 1.8 V found out of tolerance; held like the matrix."""
    assert sorted(extra_rows) == sorted((p, v, c) for p, v, c, _ in EXTRA)
    failures, closed, marked = judge(extra_rows, known_gaps)
    REPORT["extra"] = marked
    assert not failures, "\n".join(failures)
    assert not closed, "gap met now, remove its row from KNOWN_GAPS.md: " + \
        ", ".join(closed)


@pytest.mark.proves("uc1.files")
def test_make_has_one_rule_per_pad_and_corner(tmp_path):
    """`make -n ibis` plans one tampad ibis per pad x corner and one merge per
    pad; under -j3 each tampad process gets cores/3 ngspice workers."""
    env = {"PATH": os.environ["PATH"], "HOME": str(tmp_path)}
    out = subprocess.run(["make", "-n", "-j3", "ibis", "OUT=/nonexistent/tampad",
                          "IOVDD=2.8"],
                         capture_output=True, text=True, cwd=ROOT, env=env).stdout
    lines = out.splitlines()
    for p in PADS:
        for c in CORNERS:
            assert sum(f"--pad {p.lower()} --corner {c} --iovdd 2.8" in ln
                       for ln in lines) == 1, (p, c)
        assert sum("tampad merge" in ln and f"{p.lower()}_typ.ibs" in ln
                   for ln in lines) == 1
    got = subprocess.run(["make", "-s", "-j3", "-f", "Makefile", "--eval",
                          "show:\n\t@echo $(TAMPAD_JOBS)", "show"],
                         capture_output=True, text=True, cwd=ROOT, env=env).stdout
    assert int(got.strip()) == max(1, len(os.sched_getaffinity(0)) // 3)
