"""Arcs left out of the libraries tampad writes, and why.

The brief's rule: an arc or corner whose model misses an accuracy gate is left
out of the written library and stands on KNOWN_GAPS.md by name, with its
measured error, until it passes.  The gate that decides here is the kit's own
tables at its own conditions (median |ours / kit - 1| <= MEDIAN_REL per table
and corner, tampad.verify.kit_reference); tests/test_liberty.py holds this list
to what CI measures: every arc written passes, every arc here misses, and each
stands on KNOWN_GAPS.md under the id gap_id() gives it.

An arc is left out at every supply: the kit's Liberty is the reference at its
own conditions only, and the way tampad models the arc is the same at every
supply.  And it is left out of every corner, the ones where it meets the gate
too (issue 38): a chip's STA reads one supply's typ, slow and fast libraries
as one set (define_corners), and a cell must have the same arcs in each, or
OpenSTA warns and a corner without the arc either loses its paths or times
them with another corner's tables.  Nothing is copied from another corner.
"""
from __future__ import annotations

from dataclasses import replace

from .timing import Arc, LibraryRecord

# (cell, related_pin, pin, corner) -> the table that misses.  The figures are
# KNOWN_GAPS.md's (gap_id): measured, never copied here.  Empty since issue 47:
# the receivers' pad -> p2c, left out while its cell_rise median was taken
# over the kit's fill too, meets the kit's measured entries in every corner
# (tests/test_liberty.py holds the mechanism on a planted entry).
LEFT_OUT: dict[tuple[str, str, str, str], str] = {}


def not_on(known) -> list[str]:
    """The KNOWN_GAPS.md ids (gap_id) of the entries of LEFT_OUT that known
    (the ids of KNOWN_GAPS.md's rows) lacks: an arc left out stands there."""
    return [gap_id(Arc(cell, related, pin), corner, table)
            for (cell, related, pin, corner), table in sorted(LEFT_OUT.items())
            if gap_id(Arc(cell, related, pin), corner, table) not in known]


def gap_id(arc: Arc, corner: str, table: str) -> str:
    """The KNOWN_GAPS.md row of a table that misses the kit's median."""
    return f"liberty {arc.cell} {arc.related_pin}->{arc.pin} {corner} {table} kit median"


def left_out(arc: Arc, corner: str) -> str | None:
    """The table on which the arc misses the gate in this corner, or None."""
    return LEFT_OUT.get((arc.cell, arc.related_pin, arc.pin, corner))


def misses(arc: Arc) -> dict[str, str]:
    """corner -> the table that misses, for each corner where the arc misses."""
    return {corner: table for (cell, related, pin, corner), table in LEFT_OUT.items()
            if (cell, related, pin) == (arc.cell, arc.related_pin, arc.pin)}


def in_set(arc: Arc) -> bool:
    """Whether the arc is written: in no corner of a set when it misses in one."""
    return not misses(arc)


def note(arc: Arc) -> str:
    """The header's line for an arc left out: the corners where it misses, and
    their KNOWN_GAPS.md rows."""
    kind = {"typ": "typ", "min": "slow", "max": "fast"}
    where = sorted(misses(arc).items())
    rows = "; ".join(f"'{gap_id(arc, corner, table)}'" for corner, table in where)
    return (f"{arc.name}: left out of every corner of this set (typ, slow and fast), "
            f"so that the three libraries read as one set: it misses the kit's "
            f"Liberty at {' and '.join(kind[c] for c, _ in where)} "
            f"(KNOWN_GAPS.md, {rows}).")


def written(rec: LibraryRecord) -> LibraryRecord:
    """The record as it is written: each arc that misses in any corner taken
    off (every corner of a set then holds the same arcs), and a note in the
    library's header naming it and its KNOWN_GAPS.md rows."""
    cells, notes = [], list(rec.notes)
    for c in rec.cells:
        # replace keeps the rest of the cell (its pins' max_transition)
        cells.append(replace(c, arcs=[t for t in c.arcs if in_set(t.arc)]))
        # every arc of the cell left out, measured in this record or not (a
        # library's own characterisation does not run them)
        gone = sorted({(cell, related, pin) for cell, related, pin, _ in LEFT_OUT
                       if cell == c.cell})
        notes += [note(Arc(*a)) for a in gone]
    return replace(rec, cells=cells, notes=notes)
