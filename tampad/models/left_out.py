"""Arcs left out of the libraries tampad writes, and why.

The brief's rule: an arc or corner whose model misses an accuracy gate is left
out of the written library and stands on KNOWN_GAPS.md by name, with its
measured error, until it passes.  The gate that decides here is the kit's own
tables at its own conditions (median |ours / kit - 1| <= MEDIAN_REL per table
and corner, tampad.verify.kit_reference); tests/test_liberty.py holds this list
to what CI measures: every arc written passes, every arc here misses, and each
stands on KNOWN_GAPS.md under the id gap_id() gives it.

An arc is left out in its corner at every supply: the kit's Liberty is the
reference at its own conditions only, and the way tampad models the arc is the
same at every supply.
"""
from __future__ import annotations

from dataclasses import replace

from .timing import Arc, CellTiming, LibraryRecord

# (cell, related_pin, pin, corner) -> the table that misses.  The figures are
# KNOWN_GAPS.md's (gap_id): measured, never copied here.
LEFT_OUT: dict[tuple[str, str, str, str], str] = {
    ("sg13g2_IOPadIn", "pad", "p2c", "typ"): "cell_rise",
    ("sg13g2_IOPadInOut30mA", "pad", "p2c", "typ"): "cell_rise",
    ("sg13g2_IOPadIn", "pad", "p2c", "max"): "cell_rise",
    ("sg13g2_IOPadInOut30mA", "pad", "p2c", "max"): "cell_rise",
}


def gap_id(arc: Arc, corner: str, table: str) -> str:
    """The KNOWN_GAPS.md row of a table that misses the kit's median."""
    return f"liberty {arc.cell} {arc.related_pin}->{arc.pin} {corner} {table} kit median"


def left_out(arc: Arc, corner: str) -> str | None:
    """The table for which the arc is left out in this corner, or None."""
    return LEFT_OUT.get((arc.cell, arc.related_pin, arc.pin, corner))


def written(rec: LibraryRecord) -> LibraryRecord:
    """The record as it is written: each arc left out in its corner taken off,
    and a note in the library's header naming it and its KNOWN_GAPS.md row."""
    cells, notes = [], list(rec.notes)
    for c in rec.cells:
        keep = []
        for t in c.arcs:
            table = left_out(t.arc, rec.corner)
            if table is None:
                keep.append(t)
            else:
                notes.append(f"{t.arc.name}: left out; its {table} misses the kit's "
                             f"Liberty (KNOWN_GAPS.md, '{gap_id(t.arc, rec.corner, table)}').")
        cells.append(CellTiming(c.cell, keep, c.caps))
    return replace(rec, cells=cells, notes=notes)
