"""Issue 40: one temperature for the load on both sides of every comparison,
and each corner's drive figure in a merged file as its single-corner file
states it.

The load's elements carry temp= (the board's, LOAD_TEMP or --load-temp) in
the transistor pad's deck, the model's deck and the load's figures deck,
while the transistor deck's .temp stays the corner's.  The indicator load
tests/cases/loads/diode330_3p.cir plays on every driver in every corner
(tests/ci_sample.py EVERYWHERE); a patched copy that takes the temperature
off the transistor side fails by value on it, and leaves a load without a
temperature-dependent element exactly as it was.
"""
from __future__ import annotations

import copy
import json
import os
import subprocess
import sys

import pytest

from tampad.characterise import decks, drive, measure, ngspice
from tampad.models import generate, ibis, merge
from tampad.verify import check, loads

import plant
import test_merge
from conftest import CASES, CORNERS, DRIVERS, ROOT, SUPPLIES

DIODE = CASES / "loads" / "diode330_3p.cir"
PLAIN = CASES / "loads" / "r50gnd_2p.cir"          # R and C, no tempco
FAULT = CASES / "faults" / "load_temp_transistor_side.patch"
# the planted fault's cases: in CI's sample (tests/ci_sample.py), so the clean
# rows are the session's own; at min and max, where the corner's temperature
# is not the board's
FAULT_PAD, FAULT_V = "sg13g2_IOPadOut4mA", 3.3


# --- the load text -------------------------------------------------------------------

def _element_lines(text: str) -> dict[str, str]:
    return {ln.split()[0]: ln for ln in text.splitlines()
            if ln.strip() and ln.strip()[0] not in "*.+"}


def test_every_element_of_the_load_carries_the_boards_temperature():
    """25 C (the stated choice) on the resistor, diode and capacitor; not on
    the .model, .subckt or .ends lines."""
    text = loads.read(DIODE).deck_text
    el = _element_lines(text)
    assert set(el) == {"Rs", "Dind", "Cl"}
    assert all(ln.endswith(" temp=25") for ln in el.values()), el
    assert all("temp=" not in ln for ln in text.splitlines() if ln.startswith("."))
    assert "temp=-40" in loads.read(DIODE, -40.0).deck_text


def test_a_continued_element_and_an_inline_comment_keep_the_temperature():
    ld = loads.parse("x", ".subckt load pad iovdd\n.model dd D(is=1e-14\n+ n=1.5)\n"
                     "D1 pad a\n* between\n+ dd ; the diode\nR1 a 0 100 $ to ground\n"
                     "T1 a 0 b 0 z0=50 td=1n\nRb b 0 50\n.ends load\n")
    lines = ld.deck_text.splitlines()
    assert "+ dd temp=25 ; the diode" in lines
    assert "R1 a 0 100 temp=25 $ to ground" in lines
    assert "+ n=1.5)" in lines                      # a .model's continuation: none
    assert "T1 a 0 b 0 z0=50 td=1n rel=10" in lines   # a line has no temperature


@pytest.mark.parametrize("line, why", [
    ("R1 pad 0 1k temp=85", "sets its own temperature"),
    ("D1 pad 0 dd dtemp = 10", "sets its own temperature"),
    ("X1 pad 0 kitdiode", "does not define"),
    ("A1 pad 0 amod", "cannot hold this kind of element"),
])
def test_a_load_whose_temperature_cannot_be_held_is_refused(line, why):
    with pytest.raises(loads.LoadError, match=why):
        loads.parse("bad", f".subckt load pad iovdd\n.model dd D\n{line}\n.ends load\n")


def test_a_subcircuit_of_the_load_is_accepted_and_its_elements_carry_it():
    ld = loads.parse("nested", ".subckt load pad iovdd\nX1 pad 0 led params: r=1\n"
                     ".ends load\n.subckt led a b\nRl a c 100\nDl c b dd\n"
                     ".model dd D\n.ends led\n")
    el = _element_lines(ld.deck_text)
    assert el["X1"] == "X1 pad 0 led params: r=1"
    assert el["Rl"].endswith("temp=25") and el["Dl"].endswith("temp=25")


@pytest.mark.parametrize("temp", ["nan", "-300", "inf"])
def test_a_load_temperature_that_is_no_temperature_is_one_line_exit_2(temp):
    r = subprocess.run([sys.executable, "-m", "tampad", "check", "--ibis",
                        str(ROOT / "samples" / "iovdd3v3" / "sg13g2_iopadout4ma.ibs"),
                        "--load", str(DIODE), f"--load-temp={temp}"],
                       cwd=ROOT, capture_output=True, text=True, env=dict(os.environ))
    assert r.returncode == 2, r.stdout + r.stderr
    assert len(r.stderr.strip().splitlines()) == 1, r.stderr
    assert "load temperature" in r.stderr


def _driver_decks(corner: str) -> list[ngspice.Deck]:
    cond = measure.corner_conditions("sg13g2_IOPadOut4mA", corner, 3.3, 1.2, 25.0)
    ld = loads.read(DIODE)
    model = decks.playback(".subckt m pad pwr gnd ku kd\n.ends m\n", "m", "0", "0", "0")
    return [check.load_deck(cond, ld, check.transistor_driver(cond, 5e-9), "t", 5e-9,
                            1e-12),
            check.load_deck(cond, ld, model, "m", 5e-9, 1e-12),
            loads.zload_deck(ld, cond, 1e8)]


@pytest.mark.parametrize("corner, temp", [("min", "125"), ("max", "-40")])
def test_both_sides_hold_the_same_load_and_the_pad_keeps_its_corner(corner, temp):
    """The transistor deck, the model's and the load's figures deck hold the
    load's text alike; .temp (the corner's) is in the transistor deck alone."""
    texts = [d.text for d in _driver_decks(corner)]
    want = loads.read(DIODE).deck_text
    assert all(want in t for t in texts)
    dot = [[float(ln.split()[1]) for ln in t.splitlines() if ln.startswith(".temp ")]
           for t in texts]
    assert dot == [[float(temp)], [], []]


def test_ngspice_holds_an_elements_temperature_against_the_decks():
    """Why temp= sits on the elements: in ngspice 45 a diode with temp=25
    draws at .temp 125 what it draws at .temp 25, and one without it does
    not; temp= on a subcircuit instance is no instance parameter (the run
    fails)."""
    def op(dot_temp, tail, inst=""):
        text = ("* temp\n.model dd D(is=2.52n n=1.752 eg=1.11 xti=3)\n.subckt ld a\n"
                f"R1 a b 330{tail}\nD1 b 0 dd{tail}\n.ends ld\nV1 a 0 3.3\n"
                f"X1 a ld{inst}\n.temp {dot_temp}\n.control\nop\nlet i1 = -i(v1)\n"
                "print i1\nquit\n.endc\n.end\n")
        # a divider's name: the ledger's synthetic group (tampad.characterise.ledger)
        return ngspice.run(ngspice.Deck(f"divider of R and D: .temp {dot_temp}{tail}{inst}",
                                        text, measures=("i1",))).measures["i1"]
    held = op(125, " temp=25")
    assert held == pytest.approx(op(25, " temp=25"), rel=1e-9)
    assert held == pytest.approx(op(25, ""), rel=1e-9)
    assert abs(op(125, "") / held - 1) > 0.01
    with pytest.raises(ngspice.SimulationError):
        op(125, "", inst=" temp=25")


# --- the indicator load on every driver, and the planted fault ----------------------

def test_the_indicator_load_plays_on_every_driver_in_every_corner(playback_rows):
    for pad in DRIVERS:
        for v in SUPPLIES:
            for c in CORNERS:
                got = [r for r in playback_rows[(pad, v, c)]
                       if r.gated and r.what.startswith("diode330_3p ")]
                assert len(got) == 5, (pad, v, c, [r.what for r in got])


PLAY = """
import json, sys
from tampad.verify import check, loads
f = check.ibis.read({ibs!r})
plays = [check.Play(f, check.conditions(f, corner=c), [loads.read(p)], with_iv=False)
         for c, p in {cases!r}]
out = []
for p in check.play_many(plays):
    out.append({{"refused": p.refused, "rows": [
        [r.what, r.gated, r.transistor, r.model, r.limit] for r in p.rows]}})
print(json.dumps(out))
"""


def test_the_load_temperature_removed_from_one_side_fails_by_value(
        all_models, playback_rows, tmp_path):
    """A copy whose transistor deck runs the load at the corner's .temp: the
    indicator fails by value at min and at max on the 4 mA pad at 3.3 V (no
    refusal, no failed run), and a load of a resistor and a capacitor gives
    the session's rows to the last digit."""
    copy_ = plant.patched_copy(FAULT, tmp_path, ROOT)
    cases = [(c, str(p)) for c in ("min", "max") for p in (DIODE, PLAIN)]
    got = json.loads(plant.in_copy(copy_, PLAY.format(
        ibs=str(all_models[(FAULT_PAD, FAULT_V)]), cases=cases)))
    for (c, p), g in zip(cases, got):
        assert g["refused"] == [], g["refused"]
        rows = [r for r in g["rows"] if r[1] and "sense" not in r[0]]
        clean = {r.what: r for r in playback_rows[(FAULT_PAD, FAULT_V, c)]
                 if r.gated and "sense" not in r.what}
        if p == str(DIODE):
            out = [r for r in rows if abs(r[3] - r[2]) > r[4]]
            assert out, (c, rows)
            assert all(clean[r[0]].ok for r in rows), c    # the fault's own doing
        else:
            assert rows and all(r[2] == clean[r[0]].transistor
                                and r[3] == clean[r[0]].model for r in rows), c


# --- the drive figures of a merged file ---------------------------------------------

def _with_drive(f: ibis.IbisFile, source: float, sink: float) -> ibis.IbisFile:
    """f with a single-corner file's drive paragraph in its [Notes]."""
    g = copy.deepcopy(f)
    d = drive.Drive(g.component, 30e-3, source, sink)
    g.notes = g.notes.rstrip("\n") + "\n" + generate.DRIVE.format(
        drive=d.text(), source=source, sink=sink)
    return ibis.parse(ibis.write(g))


@pytest.mark.parametrize("source, printed", [(7.66485e-3, "7.66"), (7.66501e-3, "7.67")])
def test_a_merged_file_states_each_corners_drive_as_its_own_file(source, printed,
                                                                 monkeypatch):
    """7.66485 mA and 7.66501 mA are both stored as 7.665e-03: the merged
    file says 7.66 and 7.67 as the min file does, never the stored figure
    rounded again.  The typ and max corners' unequal figures keep their own
    corners (their order in the sentence: typ, min, max)."""
    monkeypatch.setattr(merge, "_unbounded", lambda typ, models: set())
    figures = {"typ": (12.3456e-3, 12.1e-3), "min": (source, 7.1e-3),
               "max": (17.5e-3, 17.77e-3)}
    files = {c: _with_drive(test_merge.driver(c), *figures[c]) for c in CORNERS}
    assert files["min"].facts["drive.source"] == "7.665e-03"
    own = " ".join(files["min"].notes.split())
    assert f"the pad sources {printed} mA" in own
    text = " ".join(merge.merge(files)[0].notes.split())
    assert f"min: sources {printed} mA with the pad held at 0 V" in text
    assert "typ: sources 12.3 mA" in text and "max: sources 17.5 mA" in text
    assert "sinks 17.8 mA" in text.split("max: ")[1]
    assert text.index("typ: sources") < text.index("min: sources") \
        < text.index("max: sources")


def test_a_merge_of_files_with_drive_facts_but_no_drive_sentence_fails(monkeypatch):
    monkeypatch.setattr(merge, "_unbounded", lambda typ, models: set())
    files = {}
    for c in CORNERS:
        g = copy.deepcopy(test_merge.driver(c))
        g.notes = g.notes.rstrip("\n") + ("\ntampad.drive.source = 1.000e-02\n"
                                          "tampad.drive.sink = 1.000e-02\n")
        files[c] = ibis.parse(ibis.write(g))
    with pytest.raises(merge.MergeError, match="no drive sentence"):
        merge.merge(files)
