"""tampad.spec against tests/cases/spec.json: the values the issue texts set.

spec.json is written from the issue texts (and the brief's rows): each value
with its name in tampad/spec.py, where it comes from, the phrase that sets it
and what reads it.  tampad/spec.py is what the code reads.  Any difference
fails and names the value: a value changed on either side, a spec.json entry
tampad.spec lacks, a value of spec.py's first part (the issues') that
spec.json lacks, and a value of its second part (the project's own choices)
that spec.json claims for an issue.

Below, the values that gate nothing at work: each test is written from the
issue's own numbers, so a changed value fails it too (tests/test_gates_bite.py
widens each one).
"""
from __future__ import annotations

import ast
import copy
import json
import math
import re

import numpy as np
import pytest

from tampad import spec
from tampad.characterise import decks, measure
from tampad.models import tables, variants
from tampad.verify import check, loads, reference

from conftest import CASES, ROOT, SUPPLIES, TEMP, VDD

SPEC_JSON = CASES / "spec.json"
SPEC_PY = ROOT / "tampad" / "spec.py"
# The line of spec.py that opens its second part, the project's own choices.
CHOICES = "# The project's own choices"
REL = 1e-12


def entries() -> list[dict]:
    return json.loads(SPEC_JSON.read_text())["values"]


def parts() -> tuple[list[str], list[str]]:
    """The names spec.py assigns in its first part (the issues' values) and
    in its second (the project's own choices), in file order."""
    text = SPEC_PY.read_text()
    lines = text.splitlines()
    cut = next(k for k, ln in enumerate(lines, 1) if ln.startswith(CHOICES))
    issues, choices = [], []
    for node in ast.parse(text).body:
        if isinstance(node, ast.Assign):
            names = [n.id for t in node.targets for n in ast.walk(t)
                     if isinstance(n, ast.Name)]
            (issues if node.lineno < cut else choices).extend(names)
    return issues, choices


def look_up(ns: dict, name: str):
    """NAME, or NAME.key.key for an entry of a dict."""
    first, *keys = name.split(".")
    x = ns[first]
    for k in keys:
        x = x[k]
    return x


def same(want, got) -> bool:
    """Counts and names exactly, floats to a relative 1e-12, lists as tuples."""
    if isinstance(want, dict):
        return isinstance(got, dict) and want.keys() == got.keys() and \
            all(same(want[k], got[k]) for k in want)
    if isinstance(want, list):
        return isinstance(got, (list, tuple)) and len(want) == len(got) and \
            all(same(a, b) for a, b in zip(want, got))
    if isinstance(want, bool) or isinstance(got, bool):
        return want is got
    if isinstance(want, int) and isinstance(got, int):
        return want == got
    if isinstance(want, (int, float)) and isinstance(got, (int, float)):
        return math.isclose(want, got, rel_tol=REL, abs_tol=0.0)
    return type(want) is type(got) and want == got


def differences(values: list[dict], ns: dict, issue_names: list[str],
                choice_names: list[str]) -> list[str]:
    """Every way spec.json (values) and the spec module (ns) disagree, one line
    each, naming the value."""
    out = []
    for e in values:
        name, want = e["name"], e["value"]
        where = f"{', '.join(e['from'])}: \"{e['says']}\""
        base = name.split(".")[0]
        if base in choice_names:
            out.append(f"{name}: spec.json takes it from {where}, but tampad.spec "
                       "holds it among the project's own choices")
        try:
            got = look_up(ns, name)
        except (KeyError, TypeError, IndexError):
            out.append(f"{name}: in spec.json ({where}), not in tampad.spec")
            continue
        if not same(want, got):
            out.append(f"{name}: spec.json {want!r} ({where}), tampad.spec {got!r}")
    held = {e["name"].split(".")[0] for e in values}
    out += [f"{n}: in tampad.spec's part of the issues' values, not in spec.json"
            for n in issue_names if n not in held]
    return out


def test_the_spec_is_the_issue_texts():
    issue_names, choice_names = parts()
    diff = differences(entries(), vars(spec), issue_names, choice_names)
    assert not diff, "tampad.spec and tests/cases/spec.json differ:\n" + "\n".join(diff)


def test_spec_json_is_well_formed():
    names = [e["name"] for e in entries()]
    assert len(names) == len(set(names)), "a value is in spec.json twice"
    for e in entries():
        assert set(e) >= {"name", "value", "unit", "from", "says", "read"}, e["name"]
        assert e["from"] and all(re.fullmatch(r"issue \d+|brief [a-z0-9.-]+", s)
                                 for s in e["from"]), e["name"]
        assert e["read"] in ("tampad", "tests") or e["read"].startswith("not yet"), \
            e["name"]


# --- the comparison bites: one value altered, dropped or claimed -------------------------

def _ns_with(name: str, value) -> dict:
    ns = copy.deepcopy({k: v for k, v in vars(spec).items() if k.isupper()})
    first, *keys = name.split(".")
    if not keys:
        ns[first] = value
        return ns
    x = ns[first] = copy.deepcopy(ns[first])
    if isinstance(x, tuple):
        raise ValueError("alter a tuple as a whole")
    for k in keys[:-1]:
        x = x[k]
    x[keys[-1]] = value
    return ns


@pytest.mark.parametrize("name,value", [
    ("DELAY_REL", 0.05 * (1 + 2e-12)),          # a float just past 1e-12
    ("IV_ABS", 500e-6), ("MAX_IV_POINTS", 101), ("TEMP_HOT", 126.0),
    ("IV_SWEEP", (-1.0, 2.5)), ("LIBERTIES", {**spec.LIBERTIES, "min": (
        "sg13g2_io_slow_1p08V_3p0V_125C.lib", 2.97, 1.08, 125.0)}),
    ("CORNER_SECTIONS.min.mos", "mos_tt"), ("NAME_LIMITS.manufacturer", 41),
    ("FIT_ORDERS", (1, 5)),
])
def test_a_changed_value_fails_naming_it(name, value):
    issue_names, choice_names = parts()
    diff = differences(entries(), _ns_with(name, value), issue_names, choice_names)
    assert diff and all(d.startswith(name.split(".")[0]) for d in diff), diff


def test_a_float_within_1e_12_passes():
    issue_names, choice_names = parts()
    ns = _ns_with("DELAY_REL", 0.05 * (1 + 0.5e-12))
    assert not differences(entries(), ns, issue_names, choice_names)


def test_a_value_missing_on_either_side_fails():
    issue_names, choice_names = parts()
    ns = _ns_with("SUPPLY_TOL", 0.1)
    del ns["SUPPLY_TOL"]
    diff = differences(entries(), ns, issue_names, choice_names)
    assert len(diff) == 1 and diff[0].startswith("SUPPLY_TOL: in spec.json (issue 7:")
    fewer = [e for e in entries() if e["name"] != "R_FIXTURE"]
    assert differences(fewer, vars(spec), issue_names, choice_names) == [
        "R_FIXTURE: in tampad.spec's part of the issues' values, not in spec.json"]


def test_a_project_choice_claimed_for_an_issue_fails():
    issue_names, choice_names = parts()
    claimed = entries() + [{"name": "VIN_ABS", "value": 2e-3, "unit": "V",
                            "from": ["issue 6"], "says": "x", "read": "tampad"}]
    diff = differences(claimed, vars(spec), issue_names, choice_names)
    assert len(diff) == 1 and diff[0].startswith("VIN_ABS: spec.json takes it")


# --- what reads each value ------------------------------------------------------------------

def _sources() -> str:
    files = [p for p in (ROOT / "tampad").rglob("*") if p.suffix in (".py", ".j2")
             and p != SPEC_PY]
    return "\n".join(p.read_text() for p in files)


def test_read_says_what_reads_it():
    """'tampad': some module of tampad other than spec.py names it; 'tests' or
    'not yet ...': none does (the issue that reads it has not landed)."""
    src = _sources()
    wrong = []
    for e in entries():
        base = e["name"].split(".")[0]
        named = re.search(rf"\b{base}\b", src) is not None
        if named != (e["read"] == "tampad"):
            wrong.append(f"{e['name']}: read '{e['read']}', but tampad "
                         f"{'names' if named else 'does not name'} {base}")
    assert not wrong, "\n".join(wrong)


def test_the_defaults_outside_python_follow_the_spec():
    """The Makefile's defaults and the tests' matrix (vdd, temperature, the
    nominal supplies' range) are the spec's."""
    make = dict(re.findall(r"^(\w+)\s*\?=\s*(\S+)\s*$", (ROOT / "Makefile").read_text(),
                           re.M))
    want = {"IOVDD": spec.IOVDD_TYP, "VDD": spec.VDD_TYP, "TEMP": spec.TEMP_TYP,
            "TOL": spec.SUPPLY_TOL, "TEMP_HOT": spec.TEMP_HOT,
            "TEMP_COLD": spec.TEMP_COLD}
    assert {k: float(make[k]) for k in want} == want
    assert (VDD, TEMP) == (spec.VDD_TYP, spec.TEMP_TYP)
    assert (min(SUPPLIES), max(SUPPLIES)) == spec.IOVDD_NOMINAL


# --- the values at work, from the issues' numbers -------------------------------------------

PAD = "sg13g2_IOPadInOut30mA"


def test_load_decks_measure_delays_at_50_and_slews_at_20_80():
    """Issue 2: delay from c2p's 50 % to the probe's 50 % of its own swing;
    slew 20-80 % of it (a falling edge's 20 % lies 80 % of the way down).  The
    DC levels, held high and low, judge whether the run has settled."""
    cond = measure.Conditions(PAD, "typ", 3.3, 1.2, 25.0)
    ld = loads.capacitor(2e-12)
    text = check.load_deck(cond, ld, check.transistor_driver(cond, 20e-9), "t",
                           20e-9, 10e-12).text
    for level, k in (("r20", 0.2), ("r50", 0.5), ("r80", 0.8)):
        assert f"let {level} = p0_v0 + {k:g} * (p0_v1 - p0_v0)" in text
    for level, k in (("f20", 0.8), ("f50", 0.5), ("f80", 0.2)):
        assert f"let {level} = p0_v1 + {k:g} * (p0_v2 - p0_v1)" in text
    assert "alter @vc2p[pwl] = [ 0 1.2 1 1.2 ]" in text
    assert "alter @vc2p[pwl] = [ 0 0 1 0 ]" in text
    assert "trig v(c2p) val=0.6 rise=1" in text and "trig v(c2p) val=0.6 fall=1" in text
    assert "Delay: c2p 50 % to the probe's 50 % of its own swing" in text
    assert "slew: 20-80 % of that swing" in text
    assert ".tran 1e-11 4.1e-08 0 1e-11" in text


def test_ramp_takes_the_20_80_part_of_an_edge():
    """Issue 2: [Ramp] dV/dt at 20-80 %: a 1 ns linear edge of 3 V gives
    1.8 V in 0.6 ns."""
    dv, dt = tables.ramp(np.array([0.0, 1e-9, 2e-9, 3e-9]), np.array([0.0, 0.0, 3.0, 3.0]))
    assert dv == pytest.approx(1.8, rel=1e-12) and dt == pytest.approx(0.6e-9, rel=1e-9)
    assert tables.RAMP_SPAN == 0.6
    # the knee: 0.5 / t_10-90, a linear edge's 10-90 % time 0.8/0.6 of its 20-80 %
    assert loads.knee_frequency(0.6e-9) == pytest.approx(0.5 / 0.8e-9, rel=1e-12)


@pytest.mark.parametrize("iovdd,span,want", [(2.5, None, (-2.5, 5.0)),
                                             (3.3, 3.63, (-3.96, 7.26))])
def test_the_dc_sweeps_run_from_minus_vdd_to_twice_vdd(iovdd, span, want):
    """Issue 2: the tables swept from -VDD to 2 VDD, in Vout and in VDD - Vout
    (over the widest corner's supply S: -S..2 S in both)."""
    cond = measure.Conditions(PAD, "typ", iovdd, 1.2, 25.0, span=span)
    assert measure.iv_range(cond) == pytest.approx(want, abs=1e-9)


def test_the_standard_fixtures_are_50_ohm_to_each_rail():
    """Issue 2: waveforms into 50 Ohm to iovss and to iovdd; the std variant's."""
    cond = measure.Conditions(PAD, "typ", 2.5, 1.2, 25.0)
    fx = measure.standard_fixtures(cond)
    assert {(e, f.r, f.v) for e, f in fx} == {
        (e, 50.0, v) for e in ("rising", "falling") for v in (0.0, 2.5)}
    std = variants.variants(2.5)[0]
    assert std.key == "std" and [(f.r, f.v) for f in std.rising] == [(50.0, 0.0),
                                                                     (50.0, 2.5)]


@pytest.mark.parametrize("corner,mos,res,dio", [
    ("typ", "mos_tt", "res_typ", "dio_tt"), ("min", "mos_ss", "res_wcs", "dio_ss"),
    ("max", "mos_ff", "res_bcs", "dio_ff")])
def test_each_corner_runs_the_kits_own_sections(corner, mos, res, dio):
    """Issue 7: typ mos_tt with the typical resistor and diode sections, min
    mos_ss with the slow ones, max mos_ff with the fast ones (as the kit
    names them)."""
    cond = measure.Conditions(PAD, corner, 3.3, 1.2, 25.0)
    text = measure.ccomp_deck(cond).text
    for line in (f".lib cornerMOShv.lib {mos}", f".lib cornerMOSlv.lib {mos}",
                 f".lib cornerRES.lib {res}", f".lib cornerDIO_nott.lib {dio}"):
        assert line in text


@pytest.mark.parametrize("corner,iovdd,vdd,temp", [
    ("typ", 3.3, 1.2, 25.0), ("min", 2.97, 1.08, 125.0), ("max", 3.63, 1.32, -40.0)])
def test_a_request_with_the_defaults_runs_each_corner_as_issue_7_says(corner, iovdd,
                                                                       vdd, temp):
    """Issue 7: min at supplies x 0.9 and 125 C, max x 1.1 and -40 C; typ at
    the nominal supplies and 25 C.  The request is `tampad ibis` with every
    default (iovdd 3.3 V and vdd 1.2 V: the typ Liberty's, issue 2)."""
    from tampad import cli
    a = cli.parser().parse_args(["ibis", "--pad", PAD, "--corner", corner])
    c = measure.corner_conditions(a.pad[0], a.corner, a.iovdd, a.vdd, a.temp,
                                  a.supply_tol, a.temp_hot, a.temp_cold)
    assert (c.iovdd, c.vdd, c.temp) == pytest.approx((iovdd, vdd, temp), abs=1e-9)
    if corner == "typ":
        d = measure.Conditions(PAD)
        assert (d.iovdd, d.vdd, d.temp) == (3.3, 1.2, 25.0)


@pytest.mark.parametrize("corner,lib,iovdd,vdd,temp", [
    ("typ", "sg13g2_io_typ_1p2V_3p3V_25C.lib", 3.3, 1.2, 25.0),
    ("min", "sg13g2_io_slow_1p08V_3p0V_125C.lib", 3.0, 1.08, 125.0),
    ("max", "sg13g2_io_fast_1p32V_3p6V_m40C.lib", 3.6, 1.32, -40.0)])
def test_the_kit_reference_runs_at_each_libertys_own_conditions(corner, lib, iovdd,
                                                                 vdd, temp):
    """Issues 2 and 7: each corner against its own kit Liberty, at its own
    supplies and temperature."""
    c = reference.conditions(PAD, corner)
    assert (c.corner, c.iovdd, c.vdd, c.temp) == (corner, iovdd, vdd, temp)
    assert reference.LIBERTIES[corner][0] == lib
    if corner == "typ":
        assert reference.LIBERTY == lib


def test_decks_know_the_levels_from_the_spec():
    """decks.levels turns the spec's fractions into deck text; a falling
    edge's level counts from its upper settled level."""
    lv = decks.levels(1.2)
    assert (lv["r20"], lv["r50"], lv["r80"]) == ("0.2", "0.5", "0.8")
    assert (lv["f20"], lv["f50"], lv["f80"]) == ("0.8", "0.5", "0.2")
    assert lv["c2p"] == 0.6
