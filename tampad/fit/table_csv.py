"""The CSV that `tampad select-order` reads: a header `vdd,temp,y`, then one
point a line."""
from __future__ import annotations

import csv
import math
from pathlib import Path

import numpy as np

HEADER = ["vdd", "temp", "y"]


class CsvError(ValueError):
    """A CSV file that is not vdd,temp,y numbers."""


def read(path: Path) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as e:
        raise CsvError(f"{path}: cannot be read ({e})") from None
    rows = list(csv.reader(lines))
    if not rows or [c.strip() for c in rows[0]] != HEADER:
        raise CsvError(f"{path}:1: the header must be {','.join(HEADER)}")
    out = []
    for k, row in enumerate(rows[1:], 2):
        if not row or not "".join(row).strip():
            continue
        if len(row) != 3:
            raise CsvError(f"{path}:{k}: {len(row)} columns, not 3")
        try:
            vals = [float(c) for c in row]
        except ValueError:
            raise CsvError(f"{path}:{k}: not a number: {','.join(row)}") from None
        if not all(math.isfinite(x) for x in vals):
            raise CsvError(f"{path}:{k}: not a finite number: {','.join(row)}")
        out.append(vals)
    if not out:
        raise CsvError(f"{path}: no data rows")
    a = np.array(out)
    return a[:, 0], a[:, 1], a[:, 2]


def write(path: Path, vdd, temp, y) -> None:
    with open(path, "w", newline="") as fh:
        w = csv.writer(fh, lineterminator="\n")
        w.writerow(HEADER)
        for row in zip(vdd, temp, y):
            w.writerow([repr(float(x)) for x in row])
