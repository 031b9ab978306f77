"""tampad: IBIS models of IHP SG13G2 pads, and the checks that prove them.

  tampad ibis  --pad PAD [--pad ...] --corner typ|min|max --iovdd V [--vdd V]
               [--temp C] [--supply-tol TOL] [--temp-hot C] [--temp-cold C]
               [--netlist FILE] -o out/
               (the defaults, from tampad.spec: `tampad ibis --help`)
  tampad merge out/PAD_typ.ibs out/PAD_min.ibs out/PAD_max.ibs [-o out/]
  tampad check --ibis out/FILE.ibs [--corner min] [--load LOAD.cir ...] [--load-temp C]
               [--plots DIR]
  tampad liberty --iovdd V [--vdd V] [--corner typ|min|max ...] [--pad PAD ...]
               [--temp C] [--supply-tol TOL] [--temp-hot C] [--temp-cold C]
               [--netlist FILE] -o out/   (one library per corner)
  tampad fit   --pad PAD --corner typ|min|max -o DIR   (use case 2: the fit in (iovdd, T))
  tampad ibis  --pad PAD --iovdd V --temp C [--corner C] --from-fit DIR -o out/
  tampad mc    --ibis out/PAD.ibs [--samples N] [--seed S] -o out/mc   (use case 3)
  tampad select-order --csv FILE   (columns vdd,temp,y: the order by AICc)
  tampad lint  FILE.ibs [...]
  tampad ibischk FILE.ibs [...]   (IBISCHK must be installed: `make iq`)
"""
from __future__ import annotations

import argparse
import math
import sys
from pathlib import Path

from .characterise import measure, ngspice
from .kits import kit
from .models import generate, ibis
from .spec import (FIT_GRID, FIT_INTERIOR, IOVDD_TYP, LOAD_TEMP, MC_SAMPLES, MC_SEED,
                   SUPPLY_TOL, TEMP_COLD, TEMP_HOT, TEMP_TYP, VDD_TYP)
from .verify import check


def say(line: str, stream=None) -> None:
    """One report line in one write: under `make -jN` several tampad processes
    share a stdout, and print() writes the text and its newline in two calls
    when Python runs unbuffered (PYTHONUNBUFFERED=1), so two lines could
    interleave.  A line within the pipe's atomic size stays whole."""
    stream = stream or sys.stdout
    stream.write(line + "\n")
    stream.flush()


def _ibis(a) -> int:
    out = Path(a.o)
    kit.check_name(a.kit)
    if a.from_fit is not None:
        return _ibis_from_fit(a, out)
    if a.netlist is not None:   # every pad's cell, all named at once, before any run
        kit.check_netlist_cells(a.netlist, a.pad)
    conds = [measure.corner_conditions(pad, a.corner, a.iovdd, a.vdd, a.temp,
                                       a.supply_tol, a.temp_hot, a.temp_cold,
                                       a.netlist)
             for pad in a.pad]
    for cond in conds:   # every request is checked before any run starts
        cond.validate()
    for path in generate.generate_many(conds, out, say=say):
        say(f"wrote {path}")
    return 0


def _ibis_from_fit(a, out: Path) -> int:
    """IBIS at (iovdd, temp) from a fit's JSON, no ngspice run: a point
    outside the fit is written, flagged on stderr and in [Notes]."""
    from .fit import model, write
    if a.netlist is not None:
        raise kit.InputError("--netlist and --from-fit: a fit holds its own netlist's "
                             "runs")
    if out.exists() and not out.is_dir():
        raise kit.InputError(f"-o {out}: a file, not a folder")
    fits = []
    for pad in a.pad:
        path = Path(a.from_fit) / model.file_name(pad, a.corner)
        if not path.is_file():
            raise model.FitFileError(f"{path}: no such fit (tampad fit --pad {pad} "
                                     f"--corner {a.corner} -o {a.from_fit})")
        fits.append((path, model.read(path)))
    for what, x in (("--iovdd", a.iovdd), ("--temp", a.temp)):
        if not math.isfinite(x):
            raise kit.InputError(f"{what} {x}: not a finite number")
    texts = [(path, f, write.ibis_text(f, a.iovdd, a.temp, path.name))
             for path, f in fits]   # a point no fit can give fails before any line
    for path, f, _ in texts:
        for why in f.outside(a.iovdd, a.temp):
            say(f"tampad: model extrapolation: {f.pad}: {why}", sys.stderr)
    for path, f, text in texts:
        say(f"wrote {write.write_text(f, text, out)} (from {path.name}, no ngspice "
            "run)")
    return 0


def _fit(a) -> int:
    """The design's characterisations and the held-out points' in one batch;
    the fit from the design alone; the fit file is written only when every
    table at every held-out point is within its limit (the held-out figures
    are written either way)."""
    from .characterise import ngspice as ng
    from .fit import model
    from .models import generate as gen
    from .verify import fit_check
    kit.check_name(a.kit)
    out = Path(a.o)
    if out.exists() and not out.is_dir():
        raise kit.InputError(f"-o {out}: a file, not a folder")
    conds = model.design_conditions(a.pad, a.corner, a.grid, a.interior)
    held = model.heldout_conditions(a.pad, a.corner)
    for c in conds + held:
        c.validate()
    before = (ng.STATS.runs, ng.STATS.cached)
    chs = gen.characterise_many(conds + held)
    fresh = ng.STATS.runs - before[0] - (ng.STATS.cached - before[1])
    f = model.fit(chs[:len(conds)])
    rows = [r for ch in chs[len(conds):] for r in fit_check.table_rows(f, ch)]
    say(f"wrote {fit_check.write_heldout(f, rows, out)}")
    for note in f.notes:
        say(f"fit: {note}")
    for s in f.summary():
        orders = ", ".join(f"{k}: {n}" for k, n in s["orders"].items())
        say(f"fit: {s['table']}: orders {{{orders}}}; {s['gap_below']} of "
            f"{s['entries']} entries with a runner-up within {model.aicc.AICC_GAP:g}; "
            f"D'Agostino-Pearson pass {100 * s['normal_pass']:.0f} %")
    worst = fit_check.worst(rows)
    say(f"fit: held out: worst {worst.table} at {worst.point}, {worst.where}: "
        f"{worst.ratio:.3g} of its limit")
    missed = [r for r in rows if not r.within]
    stale = out / model.file_name(f.pad, f.corner)
    if missed:
        stale.unlink(missing_ok=True)
        for r in missed:
            say(f"tampad: held out: {r.point}: {r.table} {r.where}: fit - fresh "
                f"{r.error:.4g} {r.unit}, {r.ratio:.3g} times its limit", sys.stderr)
        say(f"tampad: the fit of {f.pad} {f.corner} misses at held-out points: not "
            f"written", sys.stderr)
        return 1
    say(f"wrote {f.write(out)} ({len(conds)} design and {len(held)} held-out points; "
        f"{fresh} fresh ngspice runs)")
    return 0


def _select_order(a) -> int:
    from .fit import aicc, table_csv
    v, t, y = table_csv.read(Path(a.csv))
    s = aicc.select(v, t, y)
    for p, val in s.aicc.items():
        say(f"order {p}: " + ("no candidate" if val is None else f"AICc {val:.6g}"))
    gap = s.gap
    say(f"chosen order {s.order} (runner-up {s.runner_up}, gap "
        f"{gap:.4g}{'; below ' + format(aicc.AICC_GAP, 'g') + ': flagged' if s.close else ''})")
    return 0


def _liberty(a) -> int:
    from .characterise import arcs
    from .models import left_out, liberty, timing
    out = Path(a.o)
    kit.check_name(a.kit)
    corners = a.corner or ["typ", "min", "max"]
    pads = a.pad or list(kit.CHARACTERISED)
    for pad in pads:
        kit.characterised_pad(pad)
    # every pad's cell, all named at once, before any run
    netlist = str(kit.check_netlist_cells(a.netlist, pads)) if a.netlist else None

    def cond_of(corner):
        return lambda pad: measure.corner_conditions(
            pad, corner, a.iovdd, a.vdd, a.temp, a.supply_tol, a.temp_hot,
            a.temp_cold, a.netlist)
    for corner in corners:   # every request is checked before any run starts
        for pad in pads:
            cond_of(corner)(pad).validate()
    if a.name_only:
        for corner in corners:
            c = cond_of(corner)(pads[0])
            say(timing.LibraryRecord(corner, c.iovdd, c.vdd, c.temp, []).name + ".lib")
        return 0
    before = (ngspice.STATS.runs, ngspice.STATS.cached, ngspice.STATS.cpu_s)
    # the corners' decks go out together, round by round, to one pool of
    # workers: no corner is left to run alone on one core at the end
    recs = arcs.characterise_many([arcs.Request(pads, cond_of(c), c, netlist=netlist)
                                   for c in corners])
    for rec in recs:
        say(f"wrote {liberty.write(left_out.written(rec), out)}")
    runs, cached, cpu = (x - y for x, y in zip(
        (ngspice.STATS.runs, ngspice.STATS.cached, ngspice.STATS.cpu_s), before))
    say(f"the {' '.join(corners)} libraries together: {runs - cached} fresh ngspice "
        f"runs, {cpu:.0f} s of ngspice CPU; {cached} from the cache")
    return 0


def _mc(a) -> int:
    """Use case 3: the samples, the split per table point, the widened file.
    The file is written only when its [Pulldown] and [Pullup] hold the
    samples' spread and it passes lint and the merge's checks (exit 1, and
    the reason on stderr, when not)."""
    import numpy as np
    from .characterise import montecarlo
    from .fit import split
    from .models import merge, quality, widen
    from . import spec
    from .verify import mc_check
    kit.check_name(a.kit)
    out = Path(a.o)
    if out.exists() and not out.is_dir():
        raise kit.InputError(f"-o {out}: a file, not a folder")
    if a.samples < 8:
        raise kit.InputError(f"--samples {a.samples}: at least 8 (the normality test "
                             "needs 8)")
    f = ibis.read(a.ibis)
    if not check.merged(f) or not f.model.drives:
        raise kit.InputError(f"{a.ibis}: not a merged driver file (tampad merge): "
                             "its min and max columns are what is widened")
    if "netlist" in f.facts:
        raise kit.InputError(f"{a.ibis} comes from the netlist {f.facts['netlist']}: "
                             "the samples run the kit's own")
    cond = check.conditions(f)
    cond.validate()
    s = montecarlo.run(cond, a.samples, a.seed)
    pts = mc_check.table_points(f, s)
    parts = {}
    for state, (table, _) in montecarlo.STATES.items():
        x, vout = pts[table]
        parts[state] = split.split(s.regressors(state), mc_check.at_points(s, state, vout),
                                   [f"[{table}] {v:g} V" for v in x])
    means = mc_check.mean_rows(s)
    corners = mc_check.corner_sigmas(s, f, parts)
    # the random sigma between the rails, on each table's own axis
    sigma = {}
    for st, p in parts.items():
        x = pts[montecarlo.STATES[st][0]][0]
        keep = (x >= 0) & (x <= cond.iovdd)
        sigma[montecarlo.STATES[st][0]] = (x[keep], p.sigma_random[keep])
    record = mc_check.record(s, pts, parts, means, corners)
    g = widen.widen(f, sigma, mc_check.notes(record))
    misses = mc_check.band_misses(g, s)
    text = quality.stated(ibis.write(g))
    probs = [str(p) for p in quality.check(text, g.file_name)
             if p.severity == quality.ERROR]
    try:
        merge._check_result(g)
        unbounded = merge._unbounded(f, g.models)
    except ibis.IbisError as e:
        probs.append(str(e))
        unbounded = set()
    out.mkdir(parents=True, exist_ok=True)
    mc_check.write_record(record, out)
    mc_check.plots(record, parts, corners, out / "plots")
    for line in mc_check.summary(record):
        say(f"mc: {line}")
    bad = ([f"mean against the typ run: {m.vout:g} V: {100 * m.rel:+.2f} %"
            for m in means if not m.within] + misses + probs
           + [f"{v} {e}: Ku/Kd leave their bounds" for v, e in sorted(unbounded)])
    for b in bad:
        say(f"tampad: mc: {f.component}: {b}", sys.stderr)
    if bad:
        say(f"tampad: mc: {f.component}: the widened file is not written", sys.stderr)
        return 1
    path = out / g.file_name
    tmp = path.with_suffix(".ibs.tmp")
    tmp.write_text(text)
    tmp.replace(path)
    say(f"wrote {path} ({s.n} samples from seed {s.seed}; {s.cpu_s:.0f} s of ngspice "
        f"CPU; the random part's sigma between the rails at most "
        f"{np.max(sigma['Pulldown'][1]) * 1e6:.3g} uA on [Pulldown] and "
        f"{np.max(sigma['Pullup'][1]) * 1e6:.3g} uA on [Pullup], min and max widened "
        f"by {spec.MC_WIDEN_SIGMA:g} times it)")
    return 0


def _merge(a) -> int:
    from .models import merge
    path = merge.merge_paths([Path(p) for p in a.files], Path(a.o) if a.o else None)
    say(f"wrote {path}")
    return 0


# `check`'s exit status: out of tolerance and refused loads add up (3: both).
OUT_OF_TOLERANCE, REFUSED = 1, 2


def _check(a) -> int:
    f, cond, lds = check.prepare(a.ibis, a.load, a.vdd, a.corner, a.load_temp)
    p = check.play(f, cond, lds, plots=Path(a.plots) if a.plots else None,
                   with_iv=not a.no_iv)
    if lds:
        print(f"# the pad at {cond.temp:g} C (its corner's); every load's elements at "
              f"{a.load_temp:g} C on both sides (--load-temp)")
    print(check.table(p.rows, p.patterns))
    gated = [r for r in p.rows if r.gated]
    bad = [r for r in gated if not r.ok]
    info = len(p.rows) - len(gated)
    print(f"{len(gated) - len(bad)} within tolerance, {len(bad)} out of tolerance"
          + (f"; {info} rows of the default variant for information" if info else "")
          + (f"; {len(p.refused)} of {len(lds)} loads refused" if p.refused else ""))
    for why in p.refused:
        say(f"tampad: error: {why}", sys.stderr)
    return (OUT_OF_TOLERANCE if bad else 0) + (REFUSED if p.refused else 0)


def _lint(a) -> int:
    """Every problem of every file, then the score IQ 3.0 gives it and the
    level of tampad's own checks; errors (and unreadable files) give exit
    status 1, warnings and exceptions do not."""
    from .models import quality
    worst = 0
    for p in a.files:
        try:
            text = Path(p).read_text()
        except OSError as e:
            say(f"{p}: {e.strerror}")
            worst = 1
            continue
        probs = quality.check(text, p)
        for pr in probs:
            say(f"{p}: {pr}")
        s = quality.score(text, p)
        worst = max(worst, 1 if s.failing else 0)
        say(f"{p}: IQ Score: {s.name}: {quality.score_reason(s)}")
        say(f"{p}: {quality.automated_text(s)}")
        if not any(pr.severity in (quality.ERROR, quality.WARNING) for pr in probs):
            say(f"{p}: ok")
    return worst


def _ibischk(a) -> int:
    """IBISCHK on each file; each gets the record of its run (IQ 3.0 check
    2.1: errors zero, version documented), replacing any earlier one, and its
    score stated anew; errors give exit status 1.  No IBISCHK on PATH: one
    line, exit 2, nothing written."""
    from .models import ibischk, quality
    program = ibischk.find()
    if not a.files:
        raise ibischk.IbischkError("no IBIS file to run IBISCHK on (make iq takes "
                                   "out/*.ibs: make ibis first)")
    worst = 0
    for p in map(Path, a.files):
        run = ibischk.run(program, p)
        if run.errors:
            print("\n".join(run.output.splitlines()))
        p.write_text(quality.stated(run.text, run.note))
        print(f"{p}: {run.version}: {run.errors} errors, {run.warnings} warnings; IQ "
              f"Score: {quality.stated_score(p.read_text())}")
        worst = max(worst, 1 if run.errors else 0)
    return worst


def parser() -> argparse.ArgumentParser:
    ap = argparse.ArgumentParser(prog="tampad", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    sub = ap.add_subparsers(dest="cmd", required=True)
    p = sub.add_parser("ibis", help="characterise pads and write one IBIS file each")
    p.add_argument("--pad", action="append", required=True,
                   help="kit pad cell name (repeat for several)")
    p.add_argument("--kit", default=kit.KIT_NAME, help="process kit under $PDK_ROOT")
    p.add_argument("--corner", default="typ",
                   help="typ, min (slow/weak) or max (fast/strong)")
    p.add_argument("--iovdd", type=float, default=IOVDD_TYP,
                   help="nominal pad supply, V (default %(default)g)")
    p.add_argument("--vdd", type=float, default=VDD_TYP,
                   help="nominal core supply, V (default %(default)g)")
    p.add_argument("--temp", type=float, default=TEMP_TYP,
                   help="typ junction temperature, C (default %(default)g: the kit "
                        "Liberty's typical)")
    p.add_argument("--supply-tol", type=float, default=SUPPLY_TOL,
                   help="min corner at supplies x (1 - tol), max at x (1 + tol) "
                        "(default %(default)g)")
    p.add_argument("--temp-hot", type=float, default=TEMP_HOT,
                   help="min-corner temperature, C (hot is slow for CMOS; default "
                        "%(default)g)")
    p.add_argument("--temp-cold", type=float, default=TEMP_COLD,
                   help="max-corner temperature, C (default %(default)g)")
    p.add_argument("--netlist", default=None,
                   help="SPICE netlist to characterise instead of the kit's "
                        "sg13g2_io.spi (the same cells and pins; e.g. a layout "
                        "extraction)")
    p.add_argument("--from-fit", default=None, metavar="DIR",
                   help="write the file from DIR's fit of the pad and corner (tampad "
                        "fit) at --iovdd and --temp, without ngspice (--vdd and the "
                        "corner options are the fit's)")
    p.add_argument("-o", default="out", help="output folder")
    p.set_defaults(func=_ibis)
    p = sub.add_parser("liberty", help="characterise the pads' timing arcs and write "
                       "one Liberty library per corner")
    p.add_argument("--pad", action="append", default=None,
                   help="kit pad cell name (repeat for several; default: the five "
                        "tampad characterises)")
    p.add_argument("--corner", action="append", default=None,
                   help="typ, min (slow) or max (fast); repeat for several "
                        "(default: all three)")
    for flag in ("--kit", "--iovdd", "--vdd", "--temp", "--supply-tol", "--temp-hot",
                 "--temp-cold", "--netlist"):
        act = next(x for x in sub.choices["ibis"]._actions if flag in x.option_strings)
        p.add_argument(flag, type=act.type, default=act.default, help=act.help)
    p.add_argument("--name-only", action="store_true",
                   help="print each library's file name and run nothing")
    p.add_argument("-o", default="out", help="output folder")
    p.set_defaults(func=_liberty)
    p = sub.add_parser("fit", help="characterise a pad over the design of (iovdd, T) "
                       "points in one corner and fit every table entry (AICc)")
    p.add_argument("--pad", required=True, help="kit pad cell name")
    p.add_argument("--corner", default="typ", help="typ, min (slow) or max (fast)")
    p.add_argument("--kit", default=kit.KIT_NAME, help="process kit under $PDK_ROOT")
    p.add_argument("--grid", type=int, nargs=2, default=list(FIT_GRID),
                   metavar=("NV", "NT"),
                   help="the design's grid: NV iovdd levels by NT temperatures "
                        "(default %(default)s)")
    p.add_argument("--interior", type=int, default=FIT_INTERIOR,
                   help="the design's interior points (default %(default)s)")
    p.add_argument("-o", default="out/fit", help="output folder")
    p.set_defaults(func=_fit)
    p = sub.add_parser("mc", help="use case 3: Monte Carlo samples of a driver at the "
                       "typ conditions of a merged file, the split of each table point "
                       "into a process and a random part, and the file widened by it")
    p.add_argument("--ibis", required=True, help="the pad's merged file (tampad merge)")
    p.add_argument("--samples", type=int, default=MC_SAMPLES,
                   help="samples, one deck each (default %(default)s)")
    p.add_argument("--seed", type=int, default=MC_SEED,
                   help="the run's seed: sample k draws with seed + k (default "
                        "%(default)s)")
    p.add_argument("--kit", default=kit.KIT_NAME, help="process kit under $PDK_ROOT")
    p.add_argument("-o", default="out/mc", help="output folder")
    p.set_defaults(func=_mc)
    p = sub.add_parser("select-order", help="the order by AICc of one column: a CSV "
                       "file with columns vdd,temp,y")
    p.add_argument("--csv", required=True)
    p.set_defaults(func=_select_order)
    p = sub.add_parser("merge", help="merge one pad's typ, min and max files into "
                       "one file with typ/min/max columns")
    p.add_argument("files", nargs=3, help="the pad's three single-corner files")
    p.add_argument("-o", default=None, help="output folder (default: the inputs')")
    p.set_defaults(func=_merge)
    p = sub.add_parser("check", help="play an IBIS file back against the transistor pad")
    p.add_argument("--ibis", required=True)
    p.add_argument("--load", action="append", default=[],
                   help="SPICE file defining .subckt load pad iovdd (repeatable; "
                        "a driver needs one, an Input model takes none)")
    p.add_argument("--corner", default=None,
                   help="the column of a merged file to play (typ, min or max; "
                        "default typ); a single-corner file plays its own")
    p.add_argument("--vdd", type=float, default=None,
                   help="core supply, V, when the file's [Notes] do not state it")
    p.add_argument("--load-temp", type=float, default=LOAD_TEMP,
                   help="the board's temperature, C: every element of every load "
                        "runs at it beside the transistor pad and beside the model "
                        "(the pad at its corner's own; default %(default)s)")
    p.add_argument("--plots", default=None, help="folder for error histograms")
    p.add_argument("--no-iv", action="store_true", help="skip the DC I-V check")
    p.set_defaults(func=_check)
    p = sub.add_parser("lint", help="check IBIS files against IBIS rules and the "
                       "IBIS Quality 3.0 checks of levels 1 and 2; print the score "
                       "and the level of those checks")
    p.add_argument("files", nargs="+")
    p.set_defaults(func=_lint)
    p = sub.add_parser("ibischk", help="run IBISCHK (on PATH as ibischk7, ibischk6, "
                       "ibischk5 or ibischk, or $IBISCHK) on IBIS files, record its "
                       "result in each and state the IQ score anew")
    p.add_argument("files", nargs="*")
    p.set_defaults(func=_ibischk)
    return ap


def main(argv=None) -> int:
    a = parser().parse_args(argv)
    try:
        return a.func(a)
    except (ValueError, kit.KitError, ngspice.SimulationError) as e:
        # bad input (pad, kit, supply, IBIS or load file) or a failed run
        say(f"tampad: error: {e}", sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
