"""The spine: generate every pad, read, peer-read, play back, compare with the kit."""
from __future__ import annotations

import os
import re
from pathlib import Path

import numpy as np
import pytest

from tampad.characterise import drive, measure, ngspice
from tampad.kits import kit
from tampad.models import ibis, quality, variants
from tampad.verify import check, peer, reference

from conftest import (_T0_EPOCH, CORNERS, DRIVERS, MATRIX, PADS, REPORT, SUPPLIES, TEMP,
                      VDD, gap_id, judge, loads_at)

E_NUM = re.compile(r"^[-+]?\d\.\d+E[-+]\d{2}$")
TABLES = ("[Pulldown]", "[Pullup]", "[GND Clamp]", "[POWER Clamp]",
          "[Rising Waveform]", "[Falling Waveform]")


@pytest.mark.proves("uc1.files", "uc1.corners", "uc1.ranges")
def test_generation_writes_lowercase_file_named_as_file_name(all_models, corner_files):
    """Single-corner files <pad>_<corner>.ibs, merged <pad>.ibs: each named as
    its [File Name]; each corner at its own supplies and temperature (min:
    x 0.9 and 125 C, max: x 1.1 and -40 C), the merged file's columns so."""
    assert sorted(all_models) == sorted((p, v) for p in PADS for v in SUPPLIES)
    want = {"typ": (1.0, TEMP), "min": (0.9, 125.0), "max": (1.1, -40.0)}
    for (pad, v, c), p in corner_files.items():
        f = ibis.read(p)
        assert p.name == f.file_name == f"{pad.lower()}_{c}.ibs"
        k, t = want[c]
        assert f.facts["corner"] == c and f.model.temperature["typ"] == t
        assert f.model.voltage["typ"] == pytest.approx(k * v)
        assert float(f.facts["vdd"]) == pytest.approx(k * VDD)
        assert kit.corner(c)["mos"] in f.notes and kit.corner(c)["dio"] in f.notes
    for (pad, v), p in all_models.items():
        f = ibis.read(p)
        assert p.name == f.file_name == f"{pad.lower()}.ibs"
        assert f.component == pad == f.facts["pad"]
        assert f.facts["corners"] == "typ,min,max"
        for c, (k, t) in want.items():
            assert f.model.voltage[c] == pytest.approx(k * v)
            assert f.model.temperature[c] == t
            assert float(f.facts[f"vdd.{c}"]) == pytest.approx(k * VDD)
            for sec in kit.corner(c).values():
                assert sec in f.notes


@pytest.mark.proves("ci.fresh")
def test_models_are_written_afresh(all_models, tmp_path_factory):
    """The models under test come from this session's own ngspice runs: the
    cache is a folder of this session, and every result in it and every file
    was written after the session began, by fresh runs."""
    cache = Path(os.environ["TAMPAD_CACHE"])
    assert tmp_path_factory.getbasetemp() in cache.parents
    results = list((cache / "results").glob("*.npz"))
    assert results and all(p.stat().st_mtime >= _T0_EPOCH for p in results)
    assert all(p.stat().st_mtime >= _T0_EPOCH for p in all_models.values())
    assert ngspice.STATS.runs > ngspice.STATS.cached


def _numbers_are_e_notation(text: str) -> None:
    in_table = False
    for line in text.splitlines():
        if line.startswith("["):
            in_table = line.split("]")[0] + "]" in TABLES
            continue
        if in_table and line and not line.startswith("|") and "=" not in line:
            assert all(E_NUM.match(t) or t == "NA" for t in line.split()), line


def _iv_spans(m: ibis.Model) -> None:
    """Every column filled; clamps and drivers span -VDD .. 2 VDD of every
    corner's VDD (the widest, max, sets the range all corners share)."""
    top = max(m.voltage.values())
    for t in m.iv_tables().values():
        assert 2 <= len(t.x) <= 100
        assert all(t.cols[c] is not None for c in CORNERS)
        assert t.x[0] <= -top + 1e-9 and t.x[-1] >= 2 * top - 1e-9


@pytest.mark.parametrize("pad", PADS)
def test_file_format(all_models, pad):
    kind = kit.pad(pad).model_type
    for v in SUPPLIES:
        p = all_models[(pad, v)]
        text = p.read_text()
        assert ibis.lint(text, p) == []
        f = ibis.parse(text)
        m = f.model
        assert f.ibis_ver == "7.0" and {x.model_type for x in f.models} == {kind}
        # a pad of a few hundred fF (the order of the columns is the merge's
        # rule, proved in test_corners and test_merge)
        assert all(0 < m.c_comp[c] < 2e-12 for c in CORNERS)
        _iv_spans(m)
        _numbers_are_e_notation(text)
        assert ("run-time copy of diodes.lib without the transit time tt on the "
                "darea and dparea models") in " ".join(f.notes.split())
        lines = text.splitlines()
        # sub-parameters only where the Model_type has them
        assert any(ln.startswith("Enable") for ln in lines) == (kind == "I/O")
        assert any(ln.startswith("Vinl") for ln in lines) == (kind != "Output")
        assert any(ln.startswith("Vmeas") for ln in lines) == (kind != "Input")
        if m.receives:
            for c in CORNERS:
                assert 0 < m.vinl_at(c) <= m.vinh_at(c) < m.voltage[c]
        if not m.drives:
            assert len(f.models) == 1 and not f.selector and ("pad", "pad", m.name) in f.pins
            assert m.pullup is None and m.pulldown is None and not m.waveforms
            assert not m.ramp and "[Ramp]" not in text
            continue
        _variants(f, pad, v)


def _variants(f: ibis.IbisFile, pad: str, vdd: float) -> None:
    m = f.model
    keys = [v.key for v in variants.variants(vdd, pad)]
    assert [n for n, _ in f.selector_entries] == [f"{pad}_{k}" for k in keys]
    assert [x.name for x in f.models] == [f"{pad}_{k}" for k in keys]
    assert f.selector == pad and ("pad", "pad", pad) in f.pins
    assert check.variant_models(f)["std"] is m and keys[0] == "std"
    assert sorted((w.edge, w.r_fixture, w.v_fixture, w.c_fixture)
                  for w in m.waveforms) == sorted(
        [(e, 50.0, vf, 0.0) for e in ("falling", "rising") for vf in (0.0, vdd)])
    for var, x in zip(variants.variants(vdd, pad), f.models):
        # every variant: the same pad, only its waveforms differ
        for kw in ("pullup", "pulldown", "power_clamp", "gnd_clamp"):
            assert np.array_equal(getattr(x, kw).x, getattr(m, kw).x)
            assert np.array_equal(getattr(x, kw).typ, getattr(m, kw).typ)
        assert x.c_comp == m.c_comp and x.ramp == m.ramp
        # the variant's own pair, or the standard pair where [Notes] name a
        # fallback for that edge (generate.FALLBACK)
        want = []
        for e, pair in (("rising", var.rising), ("falling", var.falling)):
            if f.facts.get(f"fallback.{var.key}.{e}") == "std":
                pair = measure.standard_pair(check.conditions(f))
            want += [(e, fx.r, pytest.approx(fx.v), fx.c) for fx in pair]
        assert [(w.edge, w.r_fixture, w.v_fixture, w.c_fixture)
                for w in x.waveforms] == want
        for w in x.waveforms:
            assert len(w.table.x) <= 1000 and w.table.x[0] == 0.0
    assert variants.RULE_TEXT.split(".")[0] in " ".join(f.notes.split())


def test_notes_say_how_the_driver_is_held_off(all_models):
    for (pad, v), p in all_models.items():
        notes = " ".join(ibis.read(p).notes.split())
        how = kit.pad(pad).disable
        if how == "gates":
            assert "own gate nodes" in notes and kit.pad(pad).sibling in notes
        elif how == "c2p_en":
            assert "c2p_en = 0" in notes and "gate nodes" not in notes
        else:
            assert "Driver off" not in notes and "Pullup" not in notes


@pytest.mark.proves("uc1.peer")
def test_peer_parser_reads_every_file(all_models):
    """pyibis-ami reads every file: its name, component, every [Model] and the
    [Model Selector].  Its complaints are printed and reported, not gated on."""
    out = {}
    for (pad, v), p in sorted(all_models.items()):
        got = peer.read(p)
        f = ibis.read(p)
        out[f"iovdd {v} V: {p.name}"] = got.complaints
        print(f"pyibis-ami on {p.name} at {v} V:", got.complaints or "no complaints")
        assert got.file_name == p.name, (p.name, got.complaints)
        assert got.components == [pad]
        assert got.models == sorted(m.name for m in f.models)
        assert got.selectors == ([pad] if f.selector else [])
    REPORT["peer"] = out


@pytest.mark.proves("uc1.playback", "uc1.iv", "uc1.driver-tables", "uc1.thresholds",
                     "uc1.corners", "ci.playback", "uc1.pads")
def test_playback_within_tolerance(playback_rows, known_gaps):
    """Every driver on every load in tests/cases/loads at 1.8 and 3.3 V (at
    2.5 V the sample), and every pad's I-V and thresholds at each supply,
    each corner's column at that corner.  A row in KNOWN_GAPS.md must not get
    worse; every other row must pass."""
    failures, closed, marked = judge(playback_rows, known_gaps)
    REPORT["playback"] = marked
    assert not failures, "\n".join(failures)
    assert not closed, "gap met now, remove its row from KNOWN_GAPS.md: " + \
        ", ".join(closed)


def test_every_pad_and_table_is_proved(playback_rows):
    """Each driver on the test loads it plays there, each IBIS table and
    threshold in a row."""
    assert sorted(playback_rows) == sorted((p, v, c) for p in PADS for v in SUPPLIES
                                           for c in CORNERS)
    for (pad, v, c), rows in playback_rows.items():
        names = " ".join(r.what for r in rows)
        kws = {r.keyword for r in rows}
        p = kit.pad(pad)
        assert all(r.keyword for r in rows), "every row names the table it tests"
        assert {"[GND Clamp]", "[POWER Clamp]"} <= kws
        driver = {"[Pullup]", "[Pulldown]", "[Rising Waveform]", "[Falling Waveform]",
                  check.SENSE_KEYWORD}
        assert (driver <= kws) == p.drive and (not driver & kws) == (not p.drive)
        receiver = {"[Model] Vinl", "[Model] Vinh"}
        assert (receiver <= kws) == p.receive
        if p.drive:
            assert loads_at(pad, v, c), (pad, v, c)
            for ld in loads_at(pad, v, c):
                assert f"{ld.stem} " in names, (pad, v, c, ld.stem)


def test_every_playback_gap_row_names_a_real_measure(playback_rows, extra_rows,
                                                    known_gaps):
    ids = {gap_id(pad, v, r.what, c)
           for (pad, v, c), rows in [*playback_rows.items(), *extra_rows.items()]
           for r in rows if r.gated}
    # the rows this session holds: CI's sample holds its own, make verify all
    from test_gaps_held import held_by
    mine = ("CI",) if MATRIX == "ci" else ("CI", "verify")
    stale = [g for g in known_gaps if g.startswith("playback") and held_by(g) in mine
             and g not in ids]
    assert not stale, f"KNOWN_GAPS.md rows with no such measure: {stale}"


@pytest.mark.proves("ci.kit-median")
def test_kit_reference_delay(all_models):
    """Every driver's c2p -> pad delay into the Liberty's loads vs the kit's
    typ Liberty, at its own conditions (3.3 V, 1.2 V, 25 C), from the merged
    file's typ column: median <= 25 % per pad.  (min and max: test_corners.)"""
    assert reference.LIBERTIES["typ"][1:] == (3.3, VDD, TEMP)
    out, bad = {}, []
    for pad in DRIVERS:
        f = ibis.read(all_models[(pad, 3.3)])
        rows = reference.compare(f, corner="typ")
        assert len(rows) == 2 * len(reference.c2p_arc(pad).load) >= 8
        med = reference.median_error(rows)
        for c in rows:
            print(f"{pad} {c.load * 1e12:4g} pF {c.edge}: Liberty "
                  f"{c.liberty * 1e12:7.1f} ps, transistor {c.transistor * 1e12:7.1f} "
                  f"ps, model {c.model * 1e12:7.1f} ps, {100 * c.rel:+.1f} %")
        print(f"{pad}: median |model vs Liberty| {100 * med:.1f} %")
        out[(pad, "typ")] = rows
        if not reference.median_within(rows):
            bad.append(f"{pad}: median {100 * med:.1f} %")
    REPORT.setdefault("reference", {}).update(out)
    assert not bad, bad


def test_drive_strength_ranking():
    """Source current at 0 V (driver high) and sink current at VDD (driver low),
    as the kit's drive-strength study defines them, at 3.3 V typ: in the order of
    the ratings and each within 15 % of its own."""
    conds = [measure.Conditions(p, "typ", 3.3, VDD, TEMP) for p in DRIVERS]
    got = drive.measure_all(conds)
    REPORT["drive"] = got
    for d in got:
        print(f"{d.pad}: rating {d.rating * 1e3:g} mA, source {d.source * 1e3:.2f} mA "
              f"({100 * d.rel('source'):+.1f} %), sink {d.sink * 1e3:.2f} mA "
              f"({100 * d.rel('sink'):+.1f} %)")
    outs = [d for d in got if kit.pad(d.pad).model_type == "Output"]
    assert [d.rating for d in outs] == [4e-3, 16e-3, 30e-3]
    assert drive.ranked(outs)
    assert all(d.within for d in got), [d for d in got if not d.within]


@pytest.mark.parametrize("pad", [p for p in DRIVERS if kit.pad(p).sibling])
def test_disabled_bench_matches_the_sibling(all_models, pad):
    """The Out pads' driver-off state, held at the cell's own gate nodes, against
    the tri-state sibling with c2p_en = 0: within 1 % or 1 uA at every point of
    the sweep the tables are chosen from, both in the pad current and in the
    current through iovss (the clamp split)."""
    worst = {}
    for v in SUPPLIES:
        cond = measure.Conditions(pad, "typ", v, VDD, TEMP)
        v0, v1 = measure.iv_range(cond)
        own, sib = (measure.iv_deck(cond, "off", v0, v1, measure.IV_STEP, bench=b)
                    for b in ("own", "sibling"))
        a, b = (r.data["iv.txt"] for r in ngspice.run_many([own, sib]))
        assert np.array_equal(a["v-sweep"], b["v-sweep"])
        for col in ("ipad", "ignd"):
            lim = check.bench_limit(a[col])
            ratio = np.abs(b[col] - a[col]) / lim
            worst[(v, col)] = float(ratio.max())
            assert ratio.max() <= 1.0, (v, col, a["v-sweep"][ratio.argmax()])
    REPORT.setdefault("bench", {})[pad] = worst
    print(pad, {k: f"{x:.3f} of the limit" for k, x in worst.items()})


def test_every_file_states_its_iq_score_and_passes_tampads_checks(all_models,
                                                                   corner_files):
    """Every file the session wrote, single-corner and merged, at every supply:
    [Notes] state the score IQ 3.0 gives it (IQ0: IBISCHK is not run here) and
    the level of tampad's own checks, as computed on the file; no IQ 3.0 error
    from those checks, so that level is 2 (issue 28: the automatable checks all
    pass; 3.1.2 by the bare die's exception)."""
    levels = {}
    for key, p in [*corner_files.items(), *all_models.items()]:
        text = p.read_text()
        probs = quality.check(text, str(p))
        s = quality.score(text, str(p))
        assert quality.stated_score(text) == s.name == "IQ0", p.name
        assert quality.stated_automated(text) == quality.automated_text(s), p.name
        assert [str(x) for x in probs if x.severity == quality.ERROR] == [], p.name
        assert s.automated == 2, p.name
        levels[key] = [str(x) for x in probs]
    REPORT["iq"] = levels
