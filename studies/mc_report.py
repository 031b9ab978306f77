"""`make mc`'s report (issue 39): every driver's Monte Carlo run from its
record in the mc folder (tampad mc writes one a pad), as tampad mc printed
it, under the commit and date of the run.

    python3 studies/mc_report.py --mc out/mc --report reports/mc.md
"""
from __future__ import annotations

import argparse
import datetime
import json
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from tampad.verify import mc_check  # noqa: E402


def main(argv=None) -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("--mc", type=Path, required=True)
    ap.add_argument("--report", type=Path, required=True)
    a = ap.parse_args(argv)
    recs = [json.loads(p.read_text()) for p in sorted(a.mc.glob("*_mc.json"))]
    if not recs:
        print(f"mc_report: no tampad mc record in {a.mc}", file=sys.stderr)
        return 2
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True).stdout.strip()
    lines = ["# Use case 3: Monte Carlo spread of the drive tables (`make mc`)", "",
             f"Written by studies/mc_report.py from `make mc` on {commit}, "
             f"{datetime.date.today()}: each driver's merged file from `make ibis`, "
             "its samples at the file's typ supplies and temperature (the kit's "
             "mos_tt_stat with device mismatch, a run-time section), each table "
             "point split into a process part (the AICc-chosen polynomial in three "
             "proxies) and a random residual, and the min and max columns widened "
             f"by {recs[0]['widen_sigma']:g} sigma of the residual. Histograms of "
             "every comparison: the mc folder's plots/ (not committed).", ""]
    for rec in recs:
        lines += [f"## {rec['pad']}", ""] + [f"- {ln}" for ln in mc_check.summary(rec)]
        lines.append("")
    lines.append(f"ngspice CPU of the samples: {sum(r['cpu_s'] for r in recs):.0f} s "
                 f"for {sum(r['samples'] for r in recs)} samples.")
    a.report.write_text("\n".join(lines) + "\n")
    print(a.report.read_text())
    return 0


if __name__ == "__main__":
    sys.exit(main())
