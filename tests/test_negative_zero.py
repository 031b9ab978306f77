"""No number in a file tampad writes prints as a negative zero (issue 36).

A zero has no sign a library engineer should read: '-0.00000E+00' in an I-V
table, '-0' in a Liberty value or '-0.00' in [Notes] says nothing the value
does not, and makes a reader wonder what it does say.  The writers are fed
-0.0 and small negatives that print as zero in a fixed-point format (the
IBIS and Liberty number formats print every other value with its digits, so
a small negative keeps its sign there, rightly); the committed samples are
read for any such number.  No simulator is needed."""
from __future__ import annotations

import re

import numpy as np
import pytest

from tampad.models import ibis, liberty, merge

import test_liberty_writer as tl
import test_merge as tm
import test_quality as tq
from conftest import ROOT

# A number as IBIS, Liberty and prose write it: not part of a word or of
# another number (an exponent, the 0 of '10-0').
NUMBER = re.compile(r"(?<![\w.])[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


def negative_zeros(text: str) -> list[str]:
    """Every number of text that is zero and printed with a minus, with its line."""
    return [line for line in text.splitlines() for m in NUMBER.finditer(line)
            if m.group().startswith("-") and float(m.group()) == 0.0]


def test_the_oracle_finds_a_negative_zero_and_nothing_else():
    assert negative_zeros("-0.00000E+00  1.2\nx -0 y\n(-0.00 %)\n1 -0.000e+00") != []
    assert len(negative_zeros("-0.00000E+00\n-0\n-0.00 %\n-0.000e+00")) == 4
    assert negative_zeros("-1.00000E-09 -0.5 10-0 t_10-90 1e-05 -40 C 0-100 % -VDD") == []


# small negatives: each prints as zero in the fixed-point formats [Notes] use
TINY = (-1e-9, -1e-4, -4.9e-4)


@pytest.mark.parametrize("x", [-0.0, np.float64(-0.0), *TINY])
def test_the_ibis_number_format_prints_no_negative_zero(x):
    s = ibis.fmt(x)
    assert negative_zeros(s) == [], s
    assert float(s) == pytest.approx(x, rel=1e-5, abs=0.0)


@pytest.mark.parametrize("x", [-0.0, np.float64(-0.0), *TINY])
def test_the_liberty_number_format_prints_no_negative_zero(x):
    s = liberty.fmt(x)
    assert negative_zeros(s) == [], s
    assert float(s) == pytest.approx(x, rel=1e-5, abs=0.0)


def _notes_with_signed_zeros() -> str:
    """[Notes] figures as tampad's f-strings format them, of -0.0 and of
    small negatives that round to zero there."""
    figs = [f"{x:g}" for x in (-0.0,)] + \
        [f"{x:{spec}}" for x in (-0.0, *TINY) for spec in (".0f", ".2f", ".3f")] + \
        [f"{x:.3e}" for x in (-0.0,)] + [f"{x:.3g}" for x in (-0.0,)]
    assert all(negative_zeros(f) for f in figs)       # as formatted, each is one
    return ("Figures: " + ", ".join(f"{f} %" for f in figs) + ".\n"
            "tampad.temp = -0\ntampad.drive.source = -0.000e+00\n"
            "Kept as they are: -0.5 V, 10-90 %, t_10-90, 0-100 %, -VDD, -40 C.\n")


def _ibis_with_signed_zeros() -> ibis.IbisFile:
    """The tests' resistive driver with -0.0 at its tables' 0 V (x and
    current), as its temperature and as a V_fixture, and [Notes] figures."""
    m = tq.model()
    for t in (m.pulldown, m.pullup, m.gnd_clamp, m.power_clamp):
        k = int(np.argmin(np.abs(t.x)))
        t.x[k] = -0.0
        t.cols["typ"][k] = -0.0
    m.temperature = {"typ": -0.0, "min": None, "max": None}
    w = next(w for w in m.waveforms if w.v_fixture == 0.0)
    w.v_fixture = -0.0
    f = tq.ibis_file(m)
    f.notes = f.notes + "\n" + _notes_with_signed_zeros()
    return f


def test_the_ibis_writer_prints_no_negative_zero():
    f = _ibis_with_signed_zeros()
    text = ibis.write(f)
    assert negative_zeros(text) == []
    # what was kept is kept, and the zeros read back as zeros
    back = ibis.parse(text)
    assert "Kept as they are: -0.5 V, 10-90 %, t_10-90, 0-100 %, -VDD, -40 C." in \
        " ".join(back.notes.split())
    assert back.models[0].temperature["typ"] == 0.0
    assert back.facts["temp"] == "0"


def test_a_merged_file_carries_no_negative_zero_from_a_corner(monkeypatch):
    """A corner whose 0 V point is -0.0 (ngspice's sweep a hair below zero,
    rounded), cut at the range the three corners share and merged."""
    monkeypatch.setattr(merge, "_unbounded", lambda typ, models: set())
    files = {c: tm.driver(c) for c in tm.CORNERS}
    for m in files["min"].models:
        for t in (m.pulldown, m.gnd_clamp):
            x = np.append(t.x, 0.0)
            order = np.argsort(x, kind="stable")
            x = x[order]
            x[x == 0.0] = -0.0
            t.x = x
            t.cols = {c: (None if v is None else np.append(v, 0.0)[order])
                      for c, v in t.cols.items()}
    merged, _ = merge.merge(files)
    text = ibis.write(merged)
    assert negative_zeros(text) == []
    assert "\n0.00000E+00 " in text


def test_the_liberty_writer_prints_no_negative_zero():
    rec = tl.record(temp=-0.0)
    t = rec.cells[0].arcs[0]
    t.values["cell_rise"][0, 0] = -0.0
    text = liberty.text(rec)
    assert negative_zeros(text) == []
    assert "nom_temperature : 0;" in text


# --- the committed samples ------------------------------------------------------------

SAMPLES = sorted([*(ROOT / "samples" / "iovdd1v8").glob("*.ibs"),
                  *(ROOT / "samples" / "iovdd1v8").glob("*.lib"),
                  *(ROOT / "samples" / "iovdd3v3").glob("*.ibs")])


def test_the_samples_are_there():
    assert len(SAMPLES) == 13


@pytest.mark.parametrize("path", SAMPLES, ids=[f"{p.parent.name}/{p.name}" for p in SAMPLES])
def test_no_committed_sample_prints_a_negative_zero(path):
    found = negative_zeros(path.read_text())
    assert found == [], f"{len(found)} line(s), the first: {found[0]}"
