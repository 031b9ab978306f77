"""Reading a report's rows back (issue 49): the Markdown tables of reports/
and the numbers in their cells, each with its unit, as a reader takes them.

The tests that hold each report (tests/test_reports.py) render it from
inputs whose values all differ, read every number back here, and compare it
with the value it came from: to within half a unit of its last printed digit
and in the unit it is printed in, so a value printed twice over, in the
wrong unit or from the wrong row fails.  Nothing here imports tampad: the
reading is the tests' own, never the writer's formatting run backwards."""
from __future__ import annotations

import re
from dataclasses import dataclass

# A printed unit -> (its SI base, the factor to it).
UNITS = {
    "s": ("s", 1.0), "ms": ("s", 1e-3), "us": ("s", 1e-6), "ns": ("s", 1e-9),
    "ps": ("s", 1e-12), "fs": ("s", 1e-15),
    "A": ("A", 1.0), "mA": ("A", 1e-3), "uA": ("A", 1e-6), "nA": ("A", 1e-9),
    "V": ("V", 1.0), "mV": ("V", 1e-3),
    "F": ("F", 1.0), "pF": ("F", 1e-12), "fF": ("F", 1e-15),
    "Ohm": ("Ohm", 1.0), "C": ("C", 1.0), "%": ("%", 1e-2),
}
_NUM = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"
_QTY = re.compile(rf"(?<![\w.])({_NUM})(?:\s?({'|'.join(sorted(map(re.escape, UNITS), key=len, reverse=True))})(?![\w]))?")


class ReportError(AssertionError):
    """A report that cannot be read back: a table or a row missing, a cell
    without the number it should hold."""


@dataclass(frozen=True)
class Quantity:
    value: float        # in the SI base (a % as a fraction)
    unit: str           # the SI base: s, A, V, F, Ohm, C, %, or "" for none
    half_digit: float   # half a unit of the last digit printed, in the same base
    text: str

    def holds(self, want: float, unit: str = "") -> bool:
        """The printed number is `want` (in the base `unit`), to its digits."""
        return self.unit == unit and abs(self.value - want) <= self.half_digit * (1 + 1e-9)


def _half_digit(num: str) -> float:
    mant, _, exp = num.lower().lstrip("+-").partition("e")
    decimals = len(mant.split(".")[1]) if "." in mant else 0
    return 0.5 * 10.0 ** (-decimals + (int(exp) if exp else 0))


def quantities(cell: str) -> list[Quantity]:
    """Every number in a cell with its unit, in the order printed."""
    out = []
    for m in _QTY.finditer(cell):
        num, unit = m.group(1), m.group(2) or ""
        base, k = UNITS.get(unit, ("", 1.0))
        out.append(Quantity(float(num) * k, base, _half_digit(num) * k, m.group(0)))
    return out


def quantity(cell: str, unit: str | None = None) -> Quantity:
    """The one number of a cell (of that base unit, when given)."""
    qs = [q for q in quantities(cell) if unit is None or q.unit == unit]
    if len(qs) != 1:
        raise ReportError(f"'{cell}': {len(qs)} numbers"
                          + (f" in {unit}" if unit is not None else ""))
    return qs[0]


def tables(text: str) -> list[list[dict[str, str]]]:
    """Every Markdown table of the text: its rows as header -> cell."""
    out, lines = [], text.splitlines()
    k = 0
    while k < len(lines):
        if lines[k].startswith("|") and k + 1 < len(lines) and \
                re.fullmatch(r"\|(\s*:?-+:?\s*\|)+", lines[k + 1].strip()):
            head = _cells(lines[k])
            # a header that repeats (two 'where' columns) is told apart by count
            head = [h if head[:j].count(h) == 0 else f"{h} {head[:j].count(h) + 1}"
                    for j, h in enumerate(head)]
            rows = []
            k += 2
            while k < len(lines) and lines[k].startswith("|"):
                cells = _cells(lines[k])
                if len(cells) != len(head):
                    raise ReportError(f"a row of {len(cells)} cells under a header of "
                                      f"{len(head)}: {lines[k]}")
                rows.append(dict(zip(head, cells)))
                k += 1
            out.append(rows)
        else:
            k += 1
    return out


def table(text: str, first_column: str, *more: str) -> list[dict[str, str]]:
    """The one table whose header starts with these columns."""
    want = (first_column, *more)
    found = [t for t in tables(text) if t and tuple(t[0])[:len(want)] == want]
    heads = [tuple(t[0])[:len(want)] for t in tables(text) if t]
    if len(found) != 1:
        raise ReportError(f"{len(found)} tables headed {want} (headers: {heads})")
    return found[0]


def section(text: str, heading: str) -> str:
    """The text under a heading (any level), to the next heading of that
    level or above."""
    lines = text.splitlines()
    for k, ln in enumerate(lines):
        if ln.lstrip("#").strip() == heading and ln.startswith("#"):
            level = len(ln) - len(ln.lstrip("#"))
            end = next((j for j in range(k + 1, len(lines))
                        if lines[j].startswith("#")
                        and len(lines[j]) - len(lines[j].lstrip("#")) <= level),
                       len(lines))
            return "\n".join(lines[k + 1:end])
    raise ReportError(f"no section '{heading}'")


def _cells(line: str) -> list[str]:
    return [c.strip() for c in line.strip().strip("|").split("|")]
