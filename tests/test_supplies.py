"""Every supply from 1.8 V to 3.3 V (issue 15): `make ibis` at a reduced
supply, what the session plays at each supply (tests/ci_sample.py), the drive
in [Notes], and a check of several loads that reports every load."""
from __future__ import annotations

import os
import re
import subprocess
import sys

import pytest

from tampad.characterise import measure
from tampad.models import generate, ibis, variants
from tampad.verify import check, drive_check, loads

import plant
import ci_sample
from conftest import (CASES, CORNERS, DRIVERS, LOADS, MATRIX, PADS, REPORT, ROOT,
                      SLOW_LOADS, SUPPLIES, loads_at)


# 1.8 V: the five pads, the session's own supply; 2.5 V: the pad EXTRA makes
# there (a supply between the session's), PADS set as a user would.
# Both from the session's cache: make reruns no deck the session ran (the
# deck's text is its key), so the files, merge, lint and drive lines are
# make's own, at no ngspice cost.  (2.2 V, five pads of their own, ran here
# until issue 37: the same check at a supply no other test used.)
MAKE_PADS = {1.8: PADS, 2.5: ("sg13g2_IOPadOut4mA",)}


@pytest.mark.proves("uc1.pads")
@pytest.mark.parametrize("v", sorted(MAKE_PADS))
def test_make_ibis_at_a_reduced_supply(tmp_path, v, extra_models):
    """`make ibis IOVDD=1.8` and `IOVDD=2.5 PADS=...`: the merged files,
    lint clean, at that supply in all three corners; `tampad ibis` says each
    driver's drive in every corner and each window it had to extend."""
    out = tmp_path / "out"
    pads = MAKE_PADS[v]
    # three tampad processes on one stdout, unbuffered: each line must come
    # whole (issue 31's flaky run: a "drive:" line glued onto another's)
    r = subprocess.run(["make", "-j3", "ibis", f"IOVDD={v:g}", f"OUT={out}",
                        f"PADS={' '.join(pads)}", f"PYTHON={sys.executable}"],
                       cwd=ROOT, capture_output=True, text=True,
                       env=dict(os.environ, PYTHONUNBUFFERED="1"))
    assert r.returncode == 0, r.stdout[-3000:] + r.stderr[-3000:]
    merged = sorted(out.glob("*.ibs"))
    names = {p.lower() + ".ibs" for p in pads}
    assert names <= {p.name for p in merged}
    from tampad.models import quality
    for name in names:
        # lint clean: no error; a warning (5.3.14's, told and not gated) may stand
        mine = [ln for ln in r.stdout.splitlines() if ln.startswith(f"{out / name}: ")]
        assert not [ln for ln in mine if " error: " in ln], mine
        assert any(ln.startswith(f"{out / name}: {quality.AUTOMATED} all pass")
                   for ln in mine), mine
        f = ibis.read(out / name)
        assert f.facts["corners"] == "typ,min,max"
        assert f.model.voltage["typ"] == pytest.approx(v)
        assert f.model.voltage["min"] == pytest.approx(0.9 * v)
        assert f.model.voltage["max"] == pytest.approx(1.1 * v)
    said = re.findall(r"^drive: (\S+) (typ|min|max) iovdd=", r.stdout, re.M)
    assert sorted(said) == sorted((p, c) for p in DRIVERS if p in pads for c in CORNERS)
    windows = [ln for ln in r.stdout.splitlines() if ln.startswith("window: ")]
    REPORT.setdefault("windows", {})[v] = windows
    print("\n".join(windows) or "no window extended")



def test_a_file_at_1v5_min_is_written(tmp_path):
    """Issue 28: the 16 mA pad at 1.5 V in the min corner (1.35 V, 125 C:
    within what the pad stands, below the 1.8 V the matrix uses) is written
    and lints clean (it once stopped at a [Notes] line that named a fixture
    with '||')."""
    r = subprocess.run([str(ROOT / "bin" / "tampad"), "ibis", "--pad", "sg13g2_IOPadOut16mA",
                        "--corner", "min", "--iovdd", "1.5", "-o", str(tmp_path)],
                       cwd=ROOT, capture_output=True, text=True,
                       env=dict(os.environ, PYTHON=sys.executable))
    assert r.returncode == 0, r.stdout[-3000:] + r.stderr[-3000:]
    out = tmp_path / "sg13g2_iopadout16ma_min.ibs"
    lint = subprocess.run([str(ROOT / "bin" / "tampad"), "lint", str(out)], cwd=ROOT,
                          capture_output=True, text=True,
                          env=dict(os.environ, PYTHON=sys.executable))
    from tampad.models import quality
    assert lint.returncode == 0 and " error: " not in lint.stdout and \
        f"{out}: {quality.AUTOMATED} all pass" in lint.stdout, lint.stdout + lint.stderr


def test_a_report_line_is_one_write(monkeypatch):
    """Each line tampad reports goes out in one write, newline included, so
    processes sharing a stdout under make -jN never split one (print() makes
    two writes when Python runs unbuffered)."""
    from tampad import cli

    class Stream:
        def __init__(self):
            self.writes = []

        def write(self, text):
            self.writes.append(text)

        def flush(self):
            pass
    out = Stream()
    monkeypatch.setattr(sys, "stdout", out)
    cli.say("drive: sg13g2_IOPadOut4mA typ: the pad sources 4 mA")
    cli.say("wrote out/x.ibs")
    err = Stream()
    cli.say("tampad: error: nokit", err)
    assert out.writes == ["drive: sg13g2_IOPadOut4mA typ: the pad sources 4 mA\n",
                          "wrote out/x.ibs\n"]
    assert err.writes == ["tampad: error: nokit\n"]


@pytest.mark.parametrize("v", [1.5, 1.8, 2.5, 3.3])
def test_notes_take_every_fixture_name(v):
    """Every fixture a variant of any pad can ask for, named as [Notes] name a
    waveform whose window was extended: the writer takes each ('|' opens an
    IBIS comment, '[' a keyword)."""
    for pad in DRIVERS:
        cond = measure.corner_conditions(pad, "min", v, 1.2, 25.0)
        ch = measure.Characterisation(cond, None, None, None, None, None)
        for edge, fix in variants.fixtures(v, pad):
            name = measure.wave_deck(cond, edge, fix, 1e-9, 1e-12).name
            ch.windows.append((name, 2e-9, 1))
        text = generate._extended(ch)
        assert text.count(" Ohm to ") == len(variants.fixtures(v, pad))
        ibis._text_block("[Notes]", text)      # raises on '[' or '|'


def test_the_sample_holds_every_load_class_and_case(all_models):
    """CI's fixed sample (tests/ci_sample.py): at each supply every test load
    plays, every driver meets every corner and plays a load of every variant
    the rule gives any test load on it there; the cases near their limit are
    in it.  Under `make verify` every driver plays every load in every
    corner."""
    assert all(isinstance(n, tuple) and n for n in ci_sample.CI_PLAYS.values())
    lds = [loads.read(p) for p in LOADS]
    listed = {}
    for v in SUPPLIES:
        assert {ld.stem for p in DRIVERS for c in CORNERS for ld in loads_at(p, v, c)} \
            == {p.stem for p in LOADS}, v
    for pad in DRIVERS:
        for v in SUPPLIES:
            played = {c: {p.stem for p in loads_at(pad, v, c)} for c in CORNERS}
            assert all(played.values()), (pad, v, played)
            f = ibis.read(all_models[(pad, v)])
            want, got = set(), set()
            for c in CORNERS:
                cls = {ch.load: ch.variant
                       for ch in check.choose(f, check.conditions(f, corner=c), lds)}
                want |= set(cls.values())
                got |= {cls[n] for n in played[c]}
                listed[(pad, v, c)] = {k: sorted(n for n in played[c] if cls[n] == k)
                                       for k in sorted(set(cls[n] for n in played[c]))}
            assert got == want, (pad, v, want - got)
    for pad, v, c, name in ci_sample.NEAR_LIMIT:
        assert name in {p.stem for p in loads_at(pad, v, c)}, (pad, v, c, name)
    if MATRIX == "verify":
        assert all(loads_at(p, v, c) == LOADS for p in DRIVERS for v in SUPPLIES
                   for c in CORNERS)
    REPORT["sample"] = listed


@pytest.mark.parametrize("v", SUPPLIES)
def test_every_supply_plays_the_slow_loads(v):
    """The loads written for issue 15 play at every supply of the session."""
    assert {p.stem for pad in DRIVERS for c in CORNERS
            for p in loads_at(pad, v, c)} >= set(SLOW_LOADS)


def test_notes_state_the_drive_of_every_corner(all_models):
    """Each merged driver file states its drive in every corner, and at 1.8 V
    (the weakest) it agrees with an independent .op run of that corner;
    source and sink exchanged fail."""
    pad, v = "sg13g2_IOPadOut16mA", 1.8
    f = ibis.read(all_models[(pad, v)])
    conds = [check.conditions(f, corner=c) for c in CORNERS]
    got = drive_check.measure_op(conds)
    for c, d in zip(CORNERS, got):
        src, sink = f.facts[f"drive.source.{c}"], f.facts[f"drive.sink.{c}"]
        assert drive_check.within(src, d.source, 1.0), (c, src, d.source)
        assert drive_check.within(sink, d.sink, 1.0), (c, sink, d.sink)
        assert not (drive_check.within(sink, d.source, 1.0)
                    and drive_check.within(src, d.sink, 1.0))
    text = " ".join(f.notes.split())
    assert "Drive at each corner" in text
    for c in CORNERS:
        assert f"{c}: sources" in text
    for p in DRIVERS:
        g = ibis.read(all_models[(p, v)])
        assert all(f"drive.{w}.{c}" in g.facts for w in ("source", "sink")
                   for c in CORNERS)


# --- a check of several loads reports every load ---------------------------------------

def _cli(*args) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, "-m", "tampad", *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True, env=dict(os.environ))


@pytest.fixture(scope="module")
def exchanged(models, tmp_path_factory):
    """The 3.3 V InOut file with its rising and falling waveforms exchanged."""
    p = tmp_path_factory.mktemp("exchanged") / "exchanged.ibs"
    p.write_text(ibis.write(plant.edges_exchanged(ibis.read(models[3.3]))))
    return p


@pytest.mark.parametrize("fault,slow,code", [(False, False, 0), (False, True, 2),
                                             (True, False, 1), (True, True, 3)])
def test_a_refused_load_costs_only_itself(models, exchanged, fault, slow, code):
    """`tampad check` with several loads: a load that never settles gets one
    error line of its own and the others are played and gated; the exit code
    adds 1 for rows out of tolerance and 2 for refused loads."""
    ibs = exchanged if fault else models[3.3]
    good = CASES / "loads" / "lumped_1p.cir"
    never = CASES / "slow" / "never_settles.cir"
    args = ["check", "--ibis", ibs, "--no-iv", "--load", good]
    if slow:
        args = args[:-2] + ["--load", never, "--load", good]
    r = _cli(*args)
    assert r.returncode == code, r.stdout + r.stderr
    assert "lumped_1p pad delay rise" in r.stdout
    errors = [ln for ln in r.stderr.splitlines() if ln.startswith("tampad: error:")]
    if slow:
        assert len(errors) == 1 and "never_settles" in errors[0]
        assert "doubled 3 times" in errors[0] and "deck '" in errors[0]
        assert "1 of 2 loads refused" in r.stdout
    else:
        assert not errors
    assert ("NO" in r.stdout) == fault


def test_plots_are_written(models, tmp_path):
    """`check --plots DIR`: an error histogram per comparison (the runs are the
    matrix's, from the cache)."""
    r = _cli("check", "--ibis", models[3.3], "--load", CASES / "loads" / "lumped_1p.cir",
             "--plots", tmp_path)
    assert r.returncode == 0, r.stdout + r.stderr
    names = {p.name for p in tmp_path.glob("*.png")}
    assert "wave_lumped_1p_pad.png" in names
    assert {"iv_pullup.png", "iv_pulldown.png", "iv_gnd_clamp.png",
            "iv_power_clamp.png"} <= names
