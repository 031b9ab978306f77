"""reports/playback.md: the figures of one test run, short enough to commit."""
from __future__ import annotations

import datetime as _dt
import subprocess

import numpy as np

from ..spec import (BENCH_ABS, BENCH_REL, CI_CORES, CI_LEDGER, CI_MINUTES,
                    CI_PYTHON_S, CORNER_SECTIONS, DELAY_ABS,
                    DELAY_REL, FIXTURE_REL, IOVDD_TYP, IV_ABS, IV_REL, K_BOUNDS,
                    LIBERTIES, LOAD_TEMP, MAX_IV_POINTS, MEDIAN_REL, MERGE_AIM, MERGE_LIMIT,
                    RATING_REL, SLEW_HIGH, SLEW_LOW, SUPPLY_TOL, TEMP_COLD,
                    STEP_ABS, STEP_FINER, STEP_MAX, STEP_MIN, STEP_POINTS, STEP_REL,
                    TEMP_HOT, TEMP_TYP, VDD_TYP, VIN_ABS, WINDOW_EXTENSIONS)
from ..characterise import ledger
from ..characterise.decks import C2P_RAMP
from ..models.playback import SOLVE_STEP

MEASURES = ("delay rise", "delay fall", "slew rise", "slew fall")
CORNER_ORDER = {"typ": 0, "min": 1, "max": 2}
# min/max rows listed in full only this near their limit (typ: every row)
NEAR = 0.8
# The limits as the report writes them.
EDGE_LIMIT = f"max({100 * DELAY_REL:g} %, {DELAY_ABS * 1e12:g} ps)"
IV_LIMIT = f"max({100 * IV_REL:g} %, {IV_ABS * 1e6:g} uA)"
SLEW = f"{100 * SLEW_LOW:g}-{100 * SLEW_HIGH:g} %"


def _key(k):
    """(pad, supply, corner) in pad, supply, typ-min-max order."""
    pad, v, c = k
    return pad, v, CORNER_ORDER.get(c, 9)


def _ngspice_version() -> str:
    try:
        out = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
        return next((ln.strip("* ").strip() for ln in out.splitlines()
                     if "ngspice-" in ln), "unknown")
    except OSError:
        return "not found"


def _fmt(v: float, unit: str) -> str:
    if unit == "sense":
        return f"{v:+g}"
    if unit == "s":
        return f"{v * 1e12:.1f} ps"
    if unit == "V":
        return f"{v * 1e3:.1f} mV"
    return f"{v * 1e3:.4g} mA"


def _pct(r) -> str:
    return f"{100 * r.rel:+.2f} %"


def _kind(r) -> str:
    """The column a gated row belongs to in the summary."""
    for m in MEASURES:
        a, b = m.split()
        if a in r.what and b in r.what:
            return m
    if r.keyword in ("[GND Clamp]", "[POWER Clamp]"):
        return "clamps"
    return r.keyword.replace("[Model] ", "")


def _summary(playback) -> list[str]:
    cols = list(MEASURES) + ["[Pullup]", "[Pulldown]", "clamps", "Vinl", "Vinh"]
    L = ["## Worst error per measure (gated rows, the rule's variant)", "",
         "Delay and slew: the row nearest its limit, with its load. I-V and "
         "thresholds: the worst point as a fraction of its limit, and its "
         "relative error.", "",
         "| pad | iovdd | corner | " + " | ".join(cols)
         + " |", "|---|---|---|" + "---|" * len(cols)]
    for (pad, v, corner), rows in sorted(playback.items(), key=lambda kv: _key(kv[0])):
        worst: dict = {}
        for r, _ in rows:
            k = _kind(r)
            if not r.gated or k not in cols:
                continue
            # the worst is the row nearest its limit (the relative error of a
            # tiny current inside the absolute floor says little)
            if k not in worst or r.ratio > worst[k].ratio:
                worst[k] = r
        cells = []
        for c in cols:
            r = worst.get(c)
            if r is None:
                cells.append("-")
            elif r.unit == "s":
                cells.append(f"{_pct(r)} ({r.what.split()[0]})")
            else:
                cells.append(f"{r.ratio:.2f} of limit ({_pct(r)})")
        L.append(f"| {pad} | {v:g} V | {corner} | " + " | ".join(cells) + " |")
    return L + [""]


def _playback(pad, supply, corner, rows) -> list[str]:
    L = [f"### {pad}, iovdd = {supply} V nominal, {corner} column", ""]
    if corner != "typ":
        rows = [(r, v) for r, v in rows
                if r.gated and abs(r.error) > NEAR * r.limit]
        L += [f"Rows beyond {NEAR:.0%} of their limit (all other rows of this "
              "corner are within it):", ""]
        if not rows:
            return L + ["none", ""]
    info = {r.what: r for r, _ in rows if not r.gated}
    choices = []
    for r, _ in rows:
        if r.gated and r.variant and r.note not in choices:
            choices.append(r.note)
    if choices:
        L += ["Rule's choices:", ""] + [f"- {c}" for c in choices] + [""]
    senses = [r for r, _ in rows if r.gated and r.unit == "sense"]
    if senses:
        wrong = [r.what for r in senses if not r.within]
        L += [f"Sense ([Model] Polarity): {len(senses) - len(wrong)} of {len(senses)} "
              "probes swing the transistor pad's way"
              + (f"; not: {', '.join(wrong)}" if wrong else "") + ".", ""]
    L += ["| measure | variant | transistor | model | error | std variant | limit "
          "| verdict |", "|---|---|---|---|---|---|---|---|"]
    for r, verdict in rows:
        if not r.gated or r.unit == "sense":
            continue
        std = info.get(r.what)
        L.append(f"| {r.what} | {r.variant or '-'} | {_fmt(r.transistor, r.unit)} | "
                 f"{_fmt(r.model, r.unit)} | {_pct(r)} | "
                 f"{_pct(std) if std else ('same' if r.variant == 'std' else '-')} | "
                 f"{_fmt(r.limit, r.unit)} | {verdict} |")
    gated = [r for r, _ in rows if r.gated and r.unit == "s"]
    for kind in ("delay", "slew") if gated and corner == "typ" else ():
        ks = [r for r in gated if kind in r.what]
        w = max(ks, key=lambda r: abs(r.rel))
        stds = [info[r.what] for r in ks if r.what in info]
        ws = max(stds, key=lambda r: abs(r.rel)) if stds else None
        L.append("")
        L.append(f"Worst {kind}: {_pct(w)} ({w.what}, {w.variant}); with the "
                 f"std variant for every load it would be "
                 f"{_pct(ws) + ' (' + ws.what + ')' if ws else 'the same'}.")
    L.append("")
    return L


def _drive(drives) -> list[str]:
    L = [f"## Drive strength at {IOVDD_TYP:g} V, {VDD_TYP:g} V, {TEMP_TYP:g} C typ", "",
         "As the kit's DriveStrengthSim study defines it: source current out of "
         "the pad held at 0 V, driver high; sink current into the pad held at "
         f"iovdd, driver low. Limit: within {100 * RATING_REL:g} % of the rating, in "
         "rating order.", "",
         "| pad | rating | source | vs rating | sink | vs rating |",
         "|---|---|---|---|---|---|"]
    for d in drives:
        L.append(f"| {d.pad} | {d.rating * 1e3:g} mA | {d.source * 1e3:.2f} mA | "
                 f"{100 * d.rel('source'):+.1f} % | {d.sink * 1e3:.2f} mA | "
                 f"{100 * d.rel('sink'):+.1f} % |")
    return L + [""]


def _reference(ref) -> list[str]:
    L = ["## Kit reference: c2p -> pad delay vs the kit's Liberty", "",
         # the c2p ramp's 10-90 % part, the Liberty's input transition
         f"cell_rise/cell_fall at {0.8 * C2P_RAMP * 1e9:.3g} ns input transition, "
         "per corner against "
         "the kit Liberty of that corner, model and transistor at that Liberty's "
         "own supplies and temperature; each load into the variant the rule "
         "picks. typ: the merged file's typ column; min and max: single-corner "
         "files made at the slow and fast Liberty's conditions. Limit: median "
         f"|model vs Liberty| <= {100 * MEDIAN_REL:g} % per pad and corner.", ""]
    for corner in sorted({c for _, c in ref}, key=CORNER_ORDER.get):
        lib, iovdd, vdd, temp = LIBERTIES[corner]
        L += [f"### {corner}: {lib} (iovdd {iovdd:g} V, vdd {vdd:g} V, {temp:g} C)", "",
              "| pad | load | edge | variant | Liberty | transistor | model | "
              "model vs Liberty |", "|---|---|---|---|---|---|---|---|"]
        meds = []
        for (pad, c_), rows in ref.items():
            if c_ != corner:
                continue
            for c in rows:
                L.append(f"| {pad} | {c.load * 1e12:g} pF | {c.edge} | {c.variant} | "
                         f"{c.liberty * 1e12:.1f} ps | {c.transistor * 1e12:.1f} ps | "
                         f"{c.model * 1e12:.1f} ps | {100 * c.rel:+.1f} % |")
            meds.append(f"{pad} {100 * float(np.median([abs(c.rel) for c in rows])):.1f} %")
        L += ["", "Median |model vs Liberty|: " + ", ".join(meds) + ".", ""]
    return L


def _windows(data: dict) -> list[str]:
    """Which windows had to be extended: the waveforms of `make ibis` and the
    check's c2p patterns (pad, corner, deck kind, how many doublings)."""
    L = ["## Windows by count: what had to be extended", "",
         "Every waveform and every c2p pattern starts from a window estimated "
         "from the pad's own tables and its fixture or load, and is doubled until "
         f"it settles, at most {WINDOW_EXTENSIONS} times. Waveforms (from "
         "`make ibis`):", ""]
    for v, lines in sorted(data.get("windows", {}).items()):
        L.append(f"- iovdd {v:g} V: " + (f"{len(lines)} waveforms extended" if lines
                                         else "none extended"))
        for ln in lines:
            L.append(f"  - {ln[len('window: '):]}")
    L += ["", "c2p patterns of the playback (load: half period, doublings); "
          "every other load settled in its first window:", ""]
    for (pad, v, c), pats in sorted(data.get("patterns", {}).items(),
                                    key=lambda kv: _key(kv[0])):
        ext = [f"{ld} {h * 1e9:.4g} ns ({k})" for ld, h, k, _ in pats if k]
        if ext:
            L.append(f"- {pad} {v:g} V {c}: " + ", ".join(ext))
    L.append("")
    sample = data.get("sample")
    if sample:
        L += ["## What each driver played", "",
              "The test loads of each driver, supply and corner, by the variant the "
              "rule chose (tests/ci_sample.py):", ""]
        for (pad, v, c), by in sorted(sample.items(), key=lambda kv: _key(kv[0])):
            L.append(f"- {pad} {v:g} V {c}: " + "; ".join(
                f"{k}: {', '.join(n)}" for k, n in by.items()))
        L.append("")
    return L


def _steps(data: dict) -> list[str]:
    """The largest time steps the loads got (per pad and supply, over its
    corners and loads), and the step study's sample."""
    L = ["## Time steps by count", "",
         f"Each load deck's largest step: its fastest feature over {STEP_POINTS} "
         f"points, within {STEP_MIN * 1e12:g}-{STEP_MAX * 1e12:g} ps "
         "(tampad.characterise.steps).", ""]
    per: dict = {}
    for (pad, v, _), pats in data.get("patterns", {}).items():
        for _, _, _, h in pats:
            per.setdefault((pad, v), []).append(h)
    if per:
        L += ["| pad | iovdd | loads x corners | smallest step | median | largest |",
              "|---|---|---|---|---|---|"]
        for (pad, v), hs in sorted(per.items()):
            L.append(f"| {pad} | {v:g} V | {len(hs)} | {min(hs) * 1e12:.3g} ps | "
                     f"{float(np.median(hs)) * 1e12:.3g} ps | {max(hs) * 1e12:.3g} ps |")
        L.append("")
    if data.get("steps"):
        L += [f"The step study's sample (tests/test_steps.py): the worst move of any "
              f"figure against the same decks {STEP_FINER}x finer, in units of "
              f"max({STEP_ABS * 1e12:g} ps, {100 * STEP_REL:g} %):", ""]
        for name, ld, h, w in data["steps"]:
            L.append(f"- {name}, {ld}, step {h * 1e12:.3g} ps: {w:.2f}")
        L.append("")
    return L


def _mos(corner: str) -> str:
    return CORNER_SECTIONS[corner]["mos"]


def render(data: dict) -> str:
    L = ["# Playback report: the sg13g2_io pads, typ, min and max", "",
         f"Written by the test run of {_dt.date.today().isoformat()}, "
         f"{_ngspice_version()}. Every figure below comes from that run's own "
         f"ngspice runs (fresh cache). Nominal vdd {VDD_TYP:g} V, {TEMP_TYP:g} C; "
         "each column of the merged file is played against the transistor pad "
         f"at its own corner: typ ({_mos('typ')}, nominal supplies, {TEMP_TYP:g} C), "
         f"min ({_mos('min')}, supplies x {1 - SUPPLY_TOL:g}, {TEMP_HOT:g} C), max "
         f"({_mos('max')}, x {1 + SUPPLY_TOL:g}, {TEMP_COLD:g} C); every load's "
         f"elements on a board at {LOAD_TEMP:g} C in every corner, the same beside the "
         "transistor pad and beside the model (temp= on each; the corner's temperature "
         "is the pad's alone). Limits: delay and "
         f"{SLEW} slew {EDGE_LIMIT}; I-V {IV_LIMIT} half a step off every point "
         f"the tables were chosen from; thresholds {VIN_ABS * 1e3:g} mV against an "
         "independent DC run.", ""]
    # the matrix and the supplies beyond it (tests' EXTRA), in one summary
    pb = {k: list(v) for k, v in data.get("playback", {}).items()}
    for k, v in data.get("extra", {}).items():
        pb.setdefault(k, []).extend(v)
    if pb:
        L += _summary(pb)
    if data.get("drive"):
        L += _drive(data["drive"])
    if data.get("windows") or data.get("patterns"):
        L += _windows(data)
    if data.get("patterns") or data.get("steps"):
        L += _steps(data)
    if data.get("reference"):
        L += _reference(data["reference"])
    bench = data.get("bench")
    if bench:
        L += ["## Out pads held off: own gate nodes vs the tri-state sibling", "",
              "Worst difference over the sweep, as a fraction of the limit "
              f"max({100 * BENCH_REL:g} %, {BENCH_ABS * 1e6:g} uA) (1.0 = at the limit).",
              "",
              "| pad | iovdd | pad current | iovss current |", "|---|---|---|---|"]
        for pad, w in sorted(bench.items()):
            for v in sorted({k[0] for k in w}):
                L.append(f"| {pad} | {v:g} V | {w[(v, 'ipad')]:.3f} | "
                         f"{w[(v, 'ignd')]:.3f} |")
        L.append("")
    own = data.get("own_fixtures")
    if own:
        L += ["## Each variant into its own fixtures "
              f"(limit {100 * FIXTURE_REL:g} %)", ""]
        for (pad, v), r in sorted(own.items()):
            L.append(f"- {pad}, iovdd {v} V: worst {_pct(r)} ({r.what}, {r.variant})")
        L.append("")
    kukd = data.get("kukd")
    if kukd:
        L += ["## Switching coefficients: extremes per pad and supply", "",
              f"Solved on a {SOLVE_STEP * 1e12:g} ps grid, regularised towards the "
              "previous state "
              "where the fixtures cannot tell pullup from pulldown. Bound: "
              f"{K_BOUNDS[0]:g}..{K_BOUNDS[1]:g} for every variant and edge.", "",
              "| pad | iovdd | lowest Ku/Kd | where | highest Ku/Kd | where |",
              "|---|---|---|---|---|---|"]
        per: dict = {}
        for (pad, v, corner, key, edge), (a, b, c, d, _, _) in kukd.items():
            lo, hi = min(a, c), max(b, d)
            cur = per.setdefault((pad, v), [lo, "", hi, ""])
            if lo <= cur[0]:
                cur[0], cur[1] = lo, f"{corner} {key} {edge}"
            if hi >= cur[2]:
                cur[2], cur[3] = hi, f"{corner} {key} {edge}"
        for (pad, v), (lo, wl, hi, wh) in sorted(per.items()):
            L.append(f"| {pad} | {v:g} V | {lo:.3f} | {wl} | {hi:.3f} | {wh} |")
        L.append("")
    wrong = data.get("wrong_variant")
    if wrong:
        L += ["## Planted fault: capacitive loads forced onto term50", "",
              "Rows out of tolerance (the check must fail by value):", ""]
        L += [f"- {r.what}: {_pct(r)} (limit {_fmt(r.limit, r.unit)})" for r in wrong]
        L.append("")
    mg = data.get("merge")
    if mg:
        L += ["## Merge: each column against its single-corner file", "",
              "Worst miss of a merged I-V column against the table of the file it "
              "came from, at that file's own points, as a fraction of the check's "
              f"tolerance {IV_LIMIT} (the grid aims at {MERGE_AIM:g} within "
              f"IBIS's {MAX_IV_POINTS} points, and the merge refuses above "
              f"{MERGE_LIMIT:g}; at "
              "points the grids share the two are equal).", "",
              "| pad | worst | where |", "|---|---|---|"]
        for pad, w in sorted(mg.items()):
            k = max(w, key=w.get)
            L.append(f"| {pad} | {w[k]:.3f} | {k[0]:g} V nominal, {k[1]}, [{k[2]}] |")
        L.append("")
    faults = data.get("faults")
    if faults:
        L += ["## Planted faults", "",
              "Each fault played at 3.3 V typ against the transistor pad; the rows "
              "out of tolerance by the IBIS keyword of the table they test (count, "
              "worst). Keywords the fault must fail are marked *must fail*; tied: "
              "a table the fault reaches through the model's own physics or its "
              "solve (each test says why); every other keyword stayed within "
              "tolerance.", "",
              "| fault | keyword | rows out | worst |", "|---|---|---|---|"]
        for name, (rows, fails, tied) in faults.items():
            by: dict = {}
            for r in rows:
                by.setdefault(r.keyword, []).append(r)
            for kw in sorted(by):
                out = [r for r in by[kw] if not r.within]
                if not out and kw not in fails | tied:
                    continue
                role = "must fail" if kw in fails else ("tied" if kw in tied else "")
                w = max(out, key=lambda r: r.ratio) if out else None
                L.append(f"| {name} | {kw} ({role}) | {len(out)} of {len(by[kw])} | "
                         + (f"{_pct(w)} ({w.what})" if w else "-") + " |")
        L.append("")
    iq = data.get("iq")
    if iq:
        warned = {k: w for k, w in iq.items() if w}
        L += ["## IBIS Quality 3.0", "",
              f"Every one of the session's {len(iq)} files (single-corner and merged, "
              "every pad and supply) states IQ Score IQ0 (IBISCHK was not run) and "
              "that tampad's own checks of levels 1-2 all pass (3.1.2, and 5.2.5 "
              "with a receiver, by exception; 5.3.14 told, not gated)"
              + (f"; warnings in {len(warned)}:" if warned else "; no warnings."), ""]
        for k, w in sorted(warned.items(), key=lambda kv: str(kv[0])):
            L += [f"- {' '.join(map(str, k))}: " + "; ".join(w)]
        L.append("")
    swap = data.get("swap")
    if swap:
        L += ["## Planted fault: min and max columns exchanged", "",
              "Played at each corner on lumped_4p, r50gnd_2p and split220_4p with "
              "the I-V check; rows out of tolerance:", ""]
        for pad, by in sorted(swap.items()):
            for c, rows in by.items():
                worst = max(rows, key=lambda r: r.ratio)
                L.append(f"- {pad} at 3.3 V, played at {c}: {len(rows)} rows out, "
                         f"worst {worst.what} {_pct(worst)} (limit "
                         f"{_fmt(worst.limit, worst.unit)})")
        L.append("")
    lvs = data.get("lvs")
    if lvs:
        L += ["## Kit LVS of sg13g2_IOPadInOut30mA (run_lvs.py --run_mode=deep)", "",
              f"Verdict: {lvs.verdict}. Unmatched: {lvs.nets} nets, {lvs.devices} "
              f"devices, {lvs.pins} pins (total {lvs.total}); {lvs.circuits} circuits "
              f"without counterpart; the schematic reader produced {lvs.ref_circuits} "
              "circuits. See KNOWN_GAPS.md for the reason.", ""]
    peer = data.get("peer")
    if peer:
        L += ["## Peer parser (pyibis-ami), not gated", ""]
        for name, comp in sorted(peer.items()):
            L.append(f"- {name}: " + ("no complaints" if not comp else "; ".join(comp)))
        L.append("")
    st = data.get("stats")
    if st:
        L += ["## Cost", "",
              f"ngspice: {data.get('fresh', st.runs - st.cached)} fresh runs in all "
              f"processes; in the test process {st.runs - st.cached} ({st.cached} "
              f"cache hits within the run), {st.cpu_s:.0f} CPU s, {st.wall_s:.0f} s "
              "summed wall time; "
              f"test session {data.get('session_wall', 0):.0f} s wall on "
              f"{data.get('jobs', '?')} workers. CI's budget: the ledger plans "
              f"{ledger.planned_seconds(CI_LEDGER, CI_PYTHON_S, CI_CORES) / 60:.1f} "
              f"of {ledger.plan_minutes():g} minutes on {CI_CORES} cores (CI ends within "
              f"{CI_MINUTES}).", ""]
    tally = data.get("ledger")
    if tally:
        L += ["Fresh runs per group against CI's ledger (the last test fails on a "
              "group past its count):", "", ledger.tally_table(tally, CI_LEDGER), ""]
    own = data.get("python_cpu")
    if own:
        L += ["The test process's own CPU (Python, not ngspice) per test file, "
              "the session's fixtures counted where a test first asks for them:", ""]
        for f, c in sorted(own.items(), key=lambda kv: -kv[1]):
            if c >= 1:
                L.append(f"- {f}: {c:.0f} s")
        L.append("")
    if pb:
        L += ["## Every playback, I-V and threshold row", ""]
        for (pad, v, corner), rows in sorted(pb.items(), key=lambda kv: _key(kv[0])):
            L += _playback(pad, v, corner, rows)
    return "\n".join(L)
