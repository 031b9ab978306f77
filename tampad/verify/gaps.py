"""KNOWN_GAPS.md: the one list of unmet figures, read so tests hold each row
to its recorded value (it may get better, never worse)."""
from __future__ import annotations

import re
from pathlib import Path

FILE = Path(__file__).resolve().parents[2] / "KNOWN_GAPS.md"


def load(path: Path = FILE) -> dict[str, float]:
    """Row id -> the measured figure recorded for it."""
    rows = {}
    for line in path.read_text().splitlines():
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if len(cells) < 5 or not cells[0].startswith("`"):
            continue
        m = re.search(r"[-+]?\d+(?:\.\d+)?", cells[2])
        if not m:
            raise ValueError(f"KNOWN_GAPS.md: row {cells[0]} has no measured number")
        rows[cells[0].strip("`")] = float(m.group(0))
    return rows
