"""The frozen rule on loads and a supply nobody tuned for (issue 5).

studies/unseen holds loads written after the fixtures and the rule's thresholds
were fixed; give first a supply used nowhere before.  Each load is played into
the variant the rule picks and into the default std variant, beside the
transistor pad.  Writes one round's table; reports/unseen.md keeps every round
and what changed after it.

    PYTHONPATH=. python3 studies/unseen.py round.md 2.8 1.8 2.5 3.3
"""
from __future__ import annotations

import sys
import tempfile
from pathlib import Path

from tampad.characterise import measure
from tampad.models import generate, ibis
from tampad.verify import check, loads

ROOT = Path(__file__).resolve().parent.parent
PAD = "sg13g2_IOPadInOut30mA"


def main(out: str, supplies: list[float]) -> None:
    lds = [loads.read(p) for p in sorted((ROOT / "studies/unseen").glob("*.cir"))]
    L = ["# Unseen loads: the frozen rule on loads nobody tuned for", "",
         f"{PAD}, typ, vdd 1.2 V, 27 C. Loads in studies/unseen were written after "
         "the fixtures and thresholds were fixed; nothing was changed after this "
         "run. Written by studies/unseen.py. Each cell: the worst |error| of the "
         "load's delays and 20-80 % slews (limit max(5 %, 2 ps)), model vs "
         "transistor pad.", "",
         "| load | " + " | ".join(f"{s:g} V: variant | error | std" for s in supplies)
         + " |", "|---" * (1 + 3 * len(supplies)) + "|"]
    cells = {ld.name: [] for ld in lds}
    worst = 0.0
    for s in supplies:
        with tempfile.TemporaryDirectory() as d:
            cond = measure.Conditions(PAD, "typ", s, 1.2, 27.0)
            f = ibis.read(generate.generate(cond, Path(d)))
        rows = check.run_loaded(f, cond, lds, with_iv=False)
        for ld in lds:
            mine = [r for r in rows if r.gated and r.what.startswith(ld.name + " ")]
            std = [r for r in rows if not r.gated and r.what.startswith(ld.name + " ")]
            w = max(mine, key=lambda r: abs(r.rel))
            ws = max(std, key=lambda r: abs(r.rel)) if std else w
            worst = max(worst, abs(w.rel))
            flag = "" if all(r.within for r in mine) else " **out**"
            cells[ld.name] += [w.variant, f"{100 * w.rel:+.2f} %{flag}",
                               f"{100 * ws.rel:+.2f} %"]
    for name, c in cells.items():
        L.append(f"| {name} | " + " | ".join(c) + " |")
    L += ["", f"Worst error with the rule's variant: {100 * worst:.2f} %.", ""]
    Path(out).write_text("\n".join(L))
    print("\n".join(L))


if __name__ == "__main__":
    main(sys.argv[1], [float(x) for x in sys.argv[2:]])
