"""Weak pads told plainly: the README's drive table, and each file's [Notes],
against an independent run.

The table (studies/drive_table.py) and the [Notes] take the drive from the DC
sweeps; tampad.verify.drive_check solves the two operating points of the kit's
doc/DriveStrengthSim with one .op each, in a deck of its own.  One pad per
supply; each is chosen where its source and sink differ most, so that a swap
shows (at 3.3 V they lie 0.15 % apart).
"""
from __future__ import annotations

import pytest

from tampad.characterise import measure
from tampad.verify import drive_check

from conftest import ROOT, VDD, TEMP

# the supply -> the pad checked there (every driver pad checked somewhere)
CHECKED = {1.8: "sg13g2_IOPadOut4mA", 2.2: "sg13g2_IOPadOut16mA",
           2.5: "sg13g2_IOPadOut30mA", 2.8: "sg13g2_IOPadInOut30mA",
           3.3: "sg13g2_IOPadOut16mA"}


@pytest.fixture(scope="module")
def table():
    return drive_check.read_table((ROOT / "README.md").read_text())


@pytest.fixture(scope="module")
def independent():
    conds = [measure.Conditions(p, "typ", v, VDD, TEMP) for v, p in CHECKED.items()]
    return {(c.pad, c.iovdd): d for c, d in zip(conds, drive_check.measure_op(conds))}


def test_table_covers_the_four_drivers_from_1v8_to_3v3(table):
    pads = {p for p, _ in table}
    assert pads == {"sg13g2_IOPadOut4mA", "sg13g2_IOPadOut16mA",
                    "sg13g2_IOPadOut30mA", "sg13g2_IOPadInOut30mA"}
    assert {v for _, v in table} >= {1.8, 2.5, 3.3}


def _agrees(cells, d) -> bool:
    src, sink = cells
    return drive_check.within(src, d.source) and drive_check.within(sink, d.sink)


@pytest.mark.parametrize("v", sorted(CHECKED))
def test_drive_table_against_an_independent_run(table, independent, v):
    pad = CHECKED[v]
    d = independent[(pad, v)]
    cells = table[(pad, v)]
    print(f"{pad} {v:g} V: table {cells[0]} / {cells[1]} mA, .op "
          f"{d.source * 1e3:.5g} / {d.sink * 1e3:.5g} mA")
    assert _agrees(cells, d)


def _scaled(cell: str, k: float) -> str:
    decimals = len(cell.split(".")[1]) if "." in cell else 0
    return f"{float(cell) * k:.{decimals}f}"


@pytest.mark.parametrize("v", sorted(CHECKED))
@pytest.mark.parametrize("fault", ["doubled", "halved", "swapped"])
def test_planted_drive_faults_fail(table, independent, v, fault):
    """The table's cells doubled, halved, or source and sink swapped: each
    must fail against the independent run."""
    pad = CHECKED[v]
    src, sink = table[(pad, v)]
    bad = {"doubled": (_scaled(src, 2), _scaled(sink, 2)),
           "halved": (_scaled(src, 0.5), _scaled(sink, 0.5)),
           "swapped": (sink, src)}[fault]
    assert not _agrees(bad, independent[(pad, v)])
