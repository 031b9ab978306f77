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

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from tampad import spec  # noqa: E402
from tampad.characterise import ngspice  # noqa: E402
from tampad.fit import design, entries, model, write  # noqa: E402
from tampad.kits import kit  # noqa: E402
from tampad.models import generate, ibis  # noqa: E402
from tampad.verify import fit_check  # noqa: E402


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
             "make's output).", "",
             "| pad | corner | fit | worst held-out table / limit | where | orders "
             "chosen (order: entries) | D-P pass | playback: fit against the fresh "
             "file, worst / limit |",
             "|---|---|---|---|---|---|---:|---|"]
    plays, keys = [], []
    for pad in a.pads:
        for corner in a.corners:
            held_path = a.fits / fit_check.heldout_name(pad, corner)
            fit_path = a.fits / model.file_name(pad, corner)
            if not held_path.exists():
                lines.append(f"| {pad} | {corner} | not made: its runs failed | | | | | |")
                continue
            rows = fit_check.read_heldout(held_path)
            worst = fit_check.worst(rows)
            where = f"{worst.table} {worst.where}, {worst.point.split(' ', 2)[2]}"
            if not fit_path.exists():
                lines.append(f"| {pad} | {corner} | not written: missed | "
                             f"{worst.ratio:.3f} | {where} | | | |")
                continue
            f = model.read(fit_path)
            o = np.bincount(f.order, minlength=7)[1:]
            orders = ", ".join(f"{k + 1}: {n}" for k, n in enumerate(o) if n)
            p = f.normal_p[~np.isnan(f.normal_p)]
            dp = f"{100 * np.mean(p >= spec.NORMALITY_ALPHA):.0f} %"
            held = design.conditions(pad, corner, design.heldout())
            chs = generate.characterise_many(held)
            ratios = [r for ch in chs for r in fit_check.signed_ratios(
                pad, ch.cond.iovdd, ch.cond.tag,
                fit_check.fitted_entries(f, ch.cond.iovdd, ch.cond.temp),
                entries.entries(ch)).values()]
            fit_check.histogram(a.fits / "plots" / f"{pad}_{corner}_heldout.png", ratios,
                                f"{pad} {corner}: held-out entries, (fit - fresh) / limit")
            line = [pad, corner, "written", f"{worst.ratio:.3f}", where, orders, dp]
            if kit.pad(pad).drive:
                for ch in chs:
                    c = ch.cond
                    text = write.ibis_text(f, c.iovdd, c.temp, fit_path.name)
                    plays.append((ibis.parse(text), c))
                    plays.append((ibis.parse(ibis.write(generate.build(ch))), c))
                keys.append((len(lines), 2 * len(chs)))
            lines.append("| " + " | ".join(line) + " | |")
    if plays:
        lds = fit_check.load_files(spec.FIT_LOADS, ROOT / "tests" / "cases" / "loads")
        played = iter(fit_check.play_rows([f for f, _ in plays], [c for _, c in plays],
                                          lds))
        for at, n in keys:
            got = [next(played) for _ in range(n)]
            refused = [w for p in got for w in p.refused]
            pairs = []
            for fit_p, fresh_p in zip(got[::2], got[1::2]):
                fresh = {r.what: r for r in fresh_p.rows if r.gated}
                pairs += [(fit_check.played_against(r, fresh[r.what]), r, fresh[r.what])
                          for r in fit_p.rows if r.gated]
            if refused:
                text = f"{len(refused)} loads refused"
            else:
                g, r, fr = max(pairs, key=lambda x: x[0])
                text = (f"{g:.3f} ({r.what}: fit {100 * r.rel:+.2f} %, fresh file "
                        f"{100 * fr.rel:+.2f} % against the transistor)")
            lines[at] = lines[at][:-len(" |")] + f" {text} |"
    lines += ["", "## The worst held-out entry of each kind of table, by corner", "",
              "Over every pad whose fit was made (its held-out figures), in units of "
              "the limit.", "", "| corner | table | worst / limit | pad, point, where, "
              "fit - fresh |", "|---|---|---:|---|"]
    for corner in a.corners:
        by_kind = {}
        for pad in a.pads:
            path = a.fits / fit_check.heldout_name(pad, corner)
            if not path.exists():
                continue
            for r in fit_check.read_heldout(path):
                k = fit_check.kind(r.table)
                if k not in by_kind or r.ratio > by_kind[k].ratio:
                    by_kind[k] = r
        for k, r in by_kind.items():
            lines.append(f"| {corner} | {k} | {r.ratio:.3f} | {r.point.split(' vdd')[0]}: "
                         f"{r.table} {r.where}, {r.error:.3g} {r.unit} |")
    lines += ["", f"ngspice: {ngspice.STATS.runs} runs, {ngspice.STATS.cached} from the "
              "cache."]
    a.report.write_text("\n".join(lines) + "\n")
    print(a.report.read_text())
    return 0


if __name__ == "__main__":
    sys.exit(main())
