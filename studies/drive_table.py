"""The README's drive table: each driver pad's drive at typ from 1.8 to 3.3 V.

Source current with the pad held at 0 V (driver high) and sink current with it
held at iovdd (driver low), as the kit's doc/DriveStrengthSim defines them,
from tampad's own DC runs (tampad.characterise.drive); vdd 1.2 V, 25 C.
tests/test_drive.py checks the printed table against an independent run.

    PYTHONPATH=. python3 studies/drive_table.py
"""
from __future__ import annotations

import math

from tampad.characterise import drive, measure
from tampad.kits import kit

SUPPLIES = (1.8, 2.2, 2.5, 2.8, 3.3)


def mA(x: float) -> str:
    """In mA, to four significant digits (trailing zeros kept: they are digits)."""
    v = x * 1e3
    return f"{v:.{max(0, 3 - math.floor(math.log10(abs(v))))}f}"


def main() -> None:
    pads = [p for p in kit.CHARACTERISED if kit.pad(p).drive]
    conds = [measure.Conditions(p, "typ", v, 1.2, 25.0) for p in pads for v in SUPPLIES]
    got = dict(zip([(c.pad, c.iovdd) for c in conds], drive.measure_all(conds)))
    print("| pad (rating) | " + " | ".join(f"{v:g} V" for v in SUPPLIES) + " |")
    print("|---|" + "---|" * len(SUPPLIES))
    for p in pads:
        cells = [f"{mA(got[(p, v)].source)} / {mA(got[(p, v)].sink)}" for v in SUPPLIES]
        print(f"| `{p}` ({kit.pad(p).rating * 1e3:g} mA) | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    main()
