"""`make fit`'s report (issue 29): every pad and corner `tampad fit` was run
for, from its files in the fit folder (the held-out figures, and the fit where
it was written), its held-out points' fresh runs (the cache that `tampad fit`
filled), the playback of each written driver fit's IBIS on spec.FIT_LOADS at
each held-out point beside the fresh transistor pad, and an error histogram
per comparison (PNG, under the fit folder's plots/).

    python3 studies/fit_report.py --fits out/fit --report reports/fit_matrix.md
"""
from __future__ import annotations

import argparse
import datetime
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from tampad import spec  # noqa: E402
from tampad.characterise import ngspice  # noqa: E402
from tampad.fit import design, entries, model, write  # noqa: E402
from tampad.kits import kit  # noqa: E402
from tampad.models import generate, ibis  # noqa: E402
from tampad.verify import fit_check, fit_report  # noqa: E402


def main(argv=None) -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("--fits", type=Path, required=True)
    ap.add_argument("--report", type=Path, required=True)
    ap.add_argument("--pads", nargs="+", default=list(kit.CHARACTERISED))
    ap.add_argument("--corners", nargs="+", default=["typ", "min", "max"])
    a = ap.parse_args(argv)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True).stdout.strip()
    lines = ["# Use case 2 over every pad and corner (`make fit`)", "",
             f"Written by studies/fit_report.py from `make fit` on {commit}, "
             f"{datetime.date.today()}: each pad's design of {len(design.points())} "
             "points in each corner, the held-out points " + ", ".join(
                 f"({v:g} V, {t:g} C)" for v, t in spec.FIT_HELDOUT) +
             ". A fit that misses at a held-out point is not written (`tampad fit` "
             "exits 1); one whose runs failed has no figures (its deck is named in "
             "make's output).", "", *fit_report.MATRIX_HEADER]
    plays, keys = [], []
    for pad in a.pads:
        for corner in a.corners:
            held_path = a.fits / fit_check.heldout_name(pad, corner)
            fit_path = a.fits / model.file_name(pad, corner)
            if not held_path.exists():
                lines.append(fit_report.matrix_row(pad, corner))
                continue
            rows = fit_check.read_heldout(held_path)
            if not fit_path.exists():
                lines.append(fit_report.matrix_row(pad, corner, rows))
                continue
            f = model.read(fit_path)
            held = design.conditions(pad, corner, design.heldout())
            chs = generate.characterise_many(held)
            ratios = [r for ch in chs for r in fit_check.signed_ratios(
                pad, ch.cond.iovdd, ch.cond.tag,
                fit_check.fitted_entries(f, ch.cond.iovdd, ch.cond.temp),
                entries.entries(ch)).values()]
            fit_check.histogram(a.fits / "plots" / f"{pad}_{corner}_heldout.png", ratios,
                                f"{pad} {corner}: held-out entries, (fit - fresh) / limit")
            if kit.pad(pad).drive:
                for ch in chs:
                    c = ch.cond
                    text = write.ibis_text(f, c.iovdd, c.temp, fit_path.name)
                    plays.append((ibis.parse(text), c))
                    plays.append((ibis.parse(ibis.write(generate.build(ch))), c))
                # the row is written again once its playback is in
                keys.append((len(lines), 2 * len(chs), (pad, corner, rows, f)))
            lines.append(fit_report.matrix_row(pad, corner, rows, f))
    if plays:
        lds = fit_check.load_files(spec.FIT_LOADS, ROOT / "tests" / "cases" / "loads")
        played = iter(fit_check.play_rows([f for f, _ in plays], [c for _, c in plays],
                                          lds))
        for at, n, row in keys:
            got = [next(played) for _ in range(n)]
            refused = [w for p in got for w in p.refused]
            pairs = []
            for fit_p, fresh_p in zip(got[::2], got[1::2]):
                fresh = {r.what: r for r in fresh_p.rows if r.gated}
                pairs += [(r, fresh[r.what]) for r in fit_p.rows if r.gated]
            lines[at] = fit_report.matrix_row(
                *row, playback=fit_report.playback_cell(pairs, refused))
    by_corner = {c: [] for c in a.corners}
    for corner in a.corners:
        for pad in a.pads:
            path = a.fits / fit_check.heldout_name(pad, corner)
            if path.exists():
                by_corner[corner] += fit_check.read_heldout(path)
    lines += ["", *fit_report.by_corner_rows(by_corner)]
    lines += ["", f"ngspice: {ngspice.STATS.runs} runs, {ngspice.STATS.cached} from the "
              "cache."]
    a.report.write_text("\n".join(lines) + "\n")
    print(a.report.read_text())
    return 0


if __name__ == "__main__":
    sys.exit(main())
