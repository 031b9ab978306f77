"""reports/verify.md: what `make verify` measured (issue 37), short enough to
commit: the run that made it, every gated row out of tolerance, and the worst
delay and slew of each driver, supply and corner, with both sides' figures so
that a CI session can hold its own equal where it plays the same case."""
from __future__ import annotations

import datetime as _dt
import os
import re
import subprocess
from pathlib import Path

from ..characterise import ledger
from ..spec import DELAY_ABS, DELAY_REL

HEAD = "# The whole matrix (make verify)"
WORST = "## Worst delay and slew of each driver, supply and corner"
OUT = "## Rows out of tolerance"
_ROW = re.compile(r"^\| (sg13g2_\w+) \| ([\d.]+) V \| (typ|min|max) \| (delay|slew) \| "
                  r"(.+?) \| (-?[\d.]+) ps \| (-?[\d.]+) ps \| ([-+][\d.]+) % \|$")


def ps(x: float) -> str:
    """A time as both reports print it: ps to 0.01."""
    return f"{x * 1e12:.2f}"


def _commit(root: Path) -> str:
    try:
        out = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root,
                             capture_output=True, text=True)
        # the session itself rewrites reports/ (reports/liberty.md): not a change
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no",
                                "--", ".", ":!reports"],
                               cwd=root, capture_output=True, text=True).stdout.strip()
        return out.stdout.strip() + (" with changes not committed" if dirty else "")
    except OSError:
        return "unknown"


def worst(rows: list) -> dict[str, object]:
    """The gated delay row and slew row of largest |relative error|."""
    out = {}
    for kind in ("delay", "slew"):
        ks = [r for r in rows if r.gated and r.unit == "s" and f" {kind} " in f" {r.what} "]
        if ks:
            out[kind] = max(ks, key=lambda r: abs(r.rel))
    return out


def render(marked: dict, root: Path, cache: Path, wall_s: float) -> str:
    """marked: (pad, supply, corner) -> [(row, verdict)] of the matrix and
    EXTRA, as conftest.judge marks them."""
    counted = ledger.tally(cache).values()
    runs, cpu = sum(n for n, _ in counted), sum(c for _, c in counted)
    cores = len(os.sched_getaffinity(0))
    L = [HEAD, "",
         f"Written by `make verify` at {_commit(root)} on {_dt.date.today().isoformat()}: "
         f"{cores} cores, {runs} fresh ngspice runs, {cpu:.0f} s of ngspice CPU, "
         f"{wall_s / 60:.1f} min for the pytest session. It plays every test load on "
         "every driver in every corner at 1.8, 2.5 and 3.3 V, and conftest.EXTRA "
         "beside them; CI plays the fixed sample of tests/ci_sample.py. Limit of "
         f"delays and slews: max({100 * DELAY_REL:g} %, {DELAY_ABS * 1e12:g} ps). "
         "Times in ps.", "",
         OUT, ""]
    bad = [(k, r, v) for k, rows in sorted(marked.items()) for r, v in rows
           if r.gated and not r.within]
    if bad:
        L += ["| pad | iovdd | corner | measure | variant | transistor | model | error "
              "| verdict |", "|---|---|---|---|---|---|---|---|---|"]
        L += [f"| {p} | {s:g} V | {c} | {r.what} | {r.variant or '-'} | "
              f"{_fig(r.transistor, r.unit)} | {_fig(r.model, r.unit)} | "
              f"{100 * r.rel:+.2f} % | {v} |" for (p, s, c), r, v in bad]
    else:
        L.append("none")
    L += ["", WORST, "",
          "| pad | iovdd | corner | kind | measure | transistor | model | error |",
          "|---|---|---|---|---|---|---|---|"]
    for (p, s, c), rows in sorted(marked.items()):
        for kind, r in worst([r for r, _ in rows]).items():
            L.append(f"| {p} | {s:g} V | {c} | {kind} | {r.what} | {ps(r.transistor)} ps "
                     f"| {ps(r.model)} ps | {100 * r.rel:+.2f} % |")
    return "\n".join(L) + "\n"


def _fig(x: float, unit: str) -> str:
    return f"{ps(x)} ps" if unit == "s" else f"{x:.4g} {unit}"


def read_worst(text: str) -> list[tuple]:
    """The worst-row table of a reports/verify.md: (pad, supply, corner, kind,
    measure, transistor ps, model ps, error %) as printed."""
    if WORST not in text:
        raise ValueError(f"reports/verify.md has no section '{WORST}'")
    part = text.split(WORST, 1)[1]
    rows = []
    for ln in part.splitlines():
        if ln.startswith("| sg13g2_"):
            m = _ROW.match(ln)
            if m is None:
                raise ValueError(f"reports/verify.md: a row not read: {ln}")
            p, s, c, kind, what, t, mo, err = m.groups()
            rows.append((p, float(s), c, kind, what, t, mo, err))
    if not rows:
        raise ValueError("reports/verify.md: its worst-row table is empty")
    return rows
