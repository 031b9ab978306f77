"""KNOWN_GAPS.md, the one list: figures not met and rows of the specification
not yet built and proved.

A figure row records its measured value, signed as it was measured, to the
digits it is written with.  The tests hold each figure to exactly that: worse
fails, a changed sign fails, and better fails too until the row is updated, so
an improvement cannot be lost again unnoticed.  A row of the specification
("not built") goes when a test that proves it lands (`audit`).
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

FILE = Path(__file__).resolve().parents[2] / "KNOWN_GAPS.md"
NOT_BUILT = "not built"
_NUM = re.compile(r"[-+\u2212]?\d+(?:\.(\d+))?")


class GapsError(ValueError):
    """KNOWN_GAPS.md or the specification's rows cannot be read."""


@dataclass(frozen=True)
class Gap:
    id: str
    what: str
    measured: float | None    # None: a row of the specification not built yet
    decimals: int = 0         # digits the measured value is written with
    target: str = ""
    why: str = ""

    @property
    def built(self) -> bool:
        return self.measured is not None


def _cells(line: str) -> list[str]:
    return [c.strip() for c in line.strip().strip("|").split("|")]


def _table_rows(text: str) -> list[list[str]]:
    """Cells of every table row but headers and separators."""
    out = []
    for line in text.splitlines():
        if not line.lstrip().startswith("|"):
            continue
        cells = _cells(line)
        if cells[0] in ("id", "") or set(cells[0]) <= set("-: "):
            continue
        out.append(cells)
    return out


def parse(text: str, name: str = "KNOWN_GAPS.md") -> list[Gap]:
    rows = []
    for cells in _table_rows(text):
        if len(cells) != 5:
            raise GapsError(f"{name}: row {cells[0]} has {len(cells)} cells, not 5 "
                            "(id, what, measured, target, why)")
        gid, what, measured, target, why = cells
        gid = gid.strip("`")
        if measured == NOT_BUILT:
            rows.append(Gap(gid, what, None, 0, target, why))
            continue
        m = _NUM.search(measured)
        if not m:
            raise GapsError(f"{name}: row {gid} has no measured number and is not "
                            f"'{NOT_BUILT}'")
        value = float(m.group(0).replace("\u2212", "-"))
        rows.append(Gap(gid, what, value, len(m.group(1) or ""), target, why))
    ids = [g.id for g in rows]
    twice = sorted({i for i in ids if ids.count(i) > 1})
    if twice:
        raise GapsError(f"{name}: rows given twice: {', '.join(twice)}")
    return rows


def load(path: Path = FILE) -> dict[str, Gap]:
    return {g.id: g for g in parse(path.read_text(), path.name)}


def hold(gap: Gap, measured: float) -> str | None:
    """None while the figure is exactly as recorded (at the digits it is
    written with); else why the row no longer holds."""
    got = round(measured, gap.decimals)
    want = gap.measured
    shown = f"{got:+.{gap.decimals}f}"
    if got == want:
        return None
    if got * want < 0 or (want == 0) != (got == 0):
        return (f"{gap.id}: {shown} has another sign than the recorded {want:+g}: "
                "a different figure, update the row")
    if abs(got) > abs(want):
        return f"{gap.id}: {shown} is worse than the recorded {want:+g}"
    return (f"{gap.id}: {shown} is better than the recorded {want:+g}: update the "
            "row (or remove it if the figure is met)")


# --- the specification's rows ----------------------------------------------------------

_ID = re.compile(r"^[a-z0-9]+\.[a-z0-9.-]+$")


def spec_ids(text: str, name: str = "spec-rows.md") -> list[str]:
    """The ids of ../shared/spec-rows.md (first column of its table)."""
    ids = [c[0] for c in _table_rows(text) if _ID.match(c[0])]
    if not ids:
        raise GapsError(f"{name}: no row ids found")
    return ids


def audit(ids: list[str], gaps: dict[str, Gap],
          proofs: dict[str, list[str]]) -> list[str]:
    """What is wrong between the specification's ids, KNOWN_GAPS.md and the tests that
    name the ids they prove (proofs: id -> tests)."""
    out = []
    known = set(ids)
    for i in ids:
        row, tests = gaps.get(i), proofs.get(i, [])
        if row is None and not tests:
            out.append(f"{i}: neither a KNOWN_GAPS.md row nor named by a test that "
                       "proves it")
        elif row is not None and tests:
            out.append(f"{i}: proved by {', '.join(tests)}: remove its "
                       "KNOWN_GAPS.md row")
        elif row is not None and row.built:
            out.append(f"{i}: a row of the specification is recorded with a figure; its "
                       f"measured cell must read '{NOT_BUILT}'")
    for i in sorted(set(proofs) - known):
        out.append(f"{i}: named by {', '.join(proofs[i])}, and no row of the "
                   "specification has this id")
    for g in gaps.values():
        if not g.built and g.id not in known:
            out.append(f"{g.id}: a '{NOT_BUILT}' row of KNOWN_GAPS.md, and no row of "
                       "the specification has this id")
    return out
