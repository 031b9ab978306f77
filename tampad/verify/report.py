"""reports/playback.md: the figures of one test run, short enough to commit."""
from __future__ import annotations

import datetime as _dt
import subprocess

import numpy as np

MEASURES = ("delay rise", "delay fall", "slew rise", "slew fall")


def _ngspice_version() -> str:
    try:
        out = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
        return next((ln.strip("* ").strip() for ln in out.splitlines()
                     if "ngspice-" in ln), "unknown")
    except OSError:
        return "not found"


def _fmt(v: float, unit: str) -> str:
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
    if r.what.startswith("I-V"):
        return "[" + r.what.split("[", 1)[1].split("]")[0] + "]"
    return r.what.replace("receiver ", "")


def _summary(playback) -> list[str]:
    cols = list(MEASURES) + ["[Pullup]", "[Pulldown]", "[GND Clamp]", "Vinl", "Vinh"]
    L = ["## Worst error per measure (gated rows, the rule's variant)", "",
         "Delay and slew: the row nearest its limit, with its load. I-V and "
         "thresholds: the worst point as a fraction of its limit, and its "
         "relative error.", "",
         "| pad | iovdd | " + " | ".join(c.replace("[GND Clamp]", "clamps") for c in cols)
         + " |", "|---|---|" + "---|" * len(cols)]
    for (pad, v), rows in sorted(playback.items()):
        worst: dict = {}
        for r, _ in rows:
            if not r.gated:
                continue
            k = _kind(r)
            # the worst is the row nearest its limit (the relative error of a
            # tiny current inside the absolute floor says little)
            if k not in worst or abs(r.error) / r.limit > abs(worst[k].error) / worst[k].limit:
                worst[k] = r
        cells = []
        for c in cols:
            r = worst.get(c)
            if r is None:
                cells.append("-")
            elif r.unit == "s":
                cells.append(f"{_pct(r)} ({r.what.split()[0]})")
            else:
                cells.append(f"{abs(r.error) / r.limit:.2f} of limit ({_pct(r)})")
        L.append(f"| {pad} | {v:g} V | " + " | ".join(cells) + " |")
    return L + [""]


def _playback(pad, supply, rows) -> list[str]:
    L = [f"### {pad}, iovdd = {supply} V", ""]
    info = {r.what: r for r, _ in rows if not r.gated}
    choices = []
    for r, _ in rows:
        if r.gated and r.variant and r.note not in choices:
            choices.append(r.note)
    if choices:
        L += ["Rule's choices:", ""] + [f"- {c}" for c in choices] + [""]
    L += ["| measure | variant | transistor | model | error | std variant | limit "
          "| verdict |", "|---|---|---|---|---|---|---|---|"]
    for r, verdict in rows:
        if not r.gated:
            continue
        std = info.get(r.what)
        L.append(f"| {r.what} | {r.variant or '-'} | {_fmt(r.transistor, r.unit)} | "
                 f"{_fmt(r.model, r.unit)} | {_pct(r)} | "
                 f"{_pct(std) if std else ('same' if r.variant == 'std' else '-')} | "
                 f"{_fmt(r.limit, r.unit)} | {verdict} |")
    gated = [r for r, _ in rows if r.gated and r.unit == "s"]
    for kind in ("delay", "slew") if gated else ():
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
    L = ["## Drive strength at 3.3 V, 1.2 V, 25 C typ", "",
         "As the kit's DriveStrengthSim study defines it: source current out of "
         "the pad held at 0 V, driver high; sink current into the pad held at "
         "iovdd, driver low. Limit: within 15 % of the rating, in rating order.", "",
         "| pad | rating | source | vs rating | sink | vs rating |",
         "|---|---|---|---|---|---|"]
    for d in drives:
        L.append(f"| {d.pad} | {d.rating * 1e3:g} mA | {d.source * 1e3:.2f} mA | "
                 f"{100 * d.rel('source'):+.1f} % | {d.sink * 1e3:.2f} mA | "
                 f"{100 * d.rel('sink'):+.1f} % |")
    return L + [""]


def _reference(ref) -> list[str]:
    L = ["## Kit reference: c2p -> pad delay vs the kit's Liberty", "",
         "sg13g2_io_typ_1p2V_3p3V_25C.lib, cell_rise/cell_fall at 0.02 ns input "
         "transition; model and transistor at 3.3 V / 1.2 V / 25 C typ, each load "
         "into the variant the rule picks. Limit: median |model vs Liberty| "
         "<= 25 % per pad.", "",
         "| pad | load | edge | variant | Liberty | transistor | model | "
         "model vs Liberty |", "|---|---|---|---|---|---|---|---|"]
    meds = []
    for pad, rows in ref.items():
        for c in rows:
            L.append(f"| {pad} | {c.load * 1e12:g} pF | {c.edge} | {c.variant} | "
                     f"{c.liberty * 1e12:.1f} ps | {c.transistor * 1e12:.1f} ps | "
                     f"{c.model * 1e12:.1f} ps | {100 * c.rel:+.1f} % |")
        meds.append(f"{pad} {100 * float(np.median([abs(c.rel) for c in rows])):.1f} %")
    return L + ["", "Median |model vs Liberty|: " + ", ".join(meds) + ".", ""]


def render(data: dict) -> str:
    L = ["# Playback report: the sg13g2_io pads, typ corner", "",
         f"Written by the test run of {_dt.date.today().isoformat()}, "
         f"{_ngspice_version()}. Every figure below comes from that run's own "
         "ngspice runs (fresh cache); vdd 1.2 V, 25 C. Limits: delay and 20-80 % "
         "slew max(5 %, 2 ps); I-V max(5 %, 50 uA) half a step off every point "
         "the tables were chosen from; thresholds 2 mV against an independent "
         "DC run.", ""]
    pb = data.get("playback", {})
    if pb:
        L += _summary(pb)
    if data.get("drive"):
        L += _drive(data["drive"])
    if data.get("reference"):
        L += _reference(data["reference"])
    bench = data.get("bench")
    if bench:
        L += ["## Out pads held off: own gate nodes vs the tri-state sibling", "",
              "Worst difference over the sweep, as a fraction of the limit "
              "max(1 %, 1 uA) (1.0 = at the limit).", "",
              "| pad | iovdd | pad current | iovss current |", "|---|---|---|---|"]
        for pad, w in sorted(bench.items()):
            for v in sorted({k[0] for k in w}):
                L.append(f"| {pad} | {v:g} V | {w[(v, 'ipad')]:.3f} | "
                         f"{w[(v, 'ignd')]:.3f} |")
        L.append("")
    own = data.get("own_fixtures")
    if own:
        L += ["## Each variant into its own fixtures (limit 0.5 %)", ""]
        for (pad, v), r in sorted(own.items()):
            L.append(f"- {pad}, iovdd {v} V: worst {_pct(r)} ({r.what}, {r.variant})")
        L.append("")
    kukd = data.get("kukd")
    if kukd:
        L += ["## Switching coefficients: extremes per pad and supply", "",
              "Solved on a 2 ps grid, regularised towards the previous state "
              "where the fixtures cannot tell pullup from pulldown. Bound: "
              "-0.25..1.25 for every variant and edge.", "",
              "| pad | iovdd | lowest Ku/Kd | where | highest Ku/Kd | where |",
              "|---|---|---|---|---|---|"]
        per: dict = {}
        for (pad, v, key, edge), (a, b, c, d, _, _) in kukd.items():
            lo, hi = min(a, c), max(b, d)
            cur = per.setdefault((pad, v), [lo, "", hi, ""])
            if lo <= cur[0]:
                cur[0], cur[1] = lo, f"{key} {edge}"
            if hi >= cur[2]:
                cur[2], cur[3] = hi, f"{key} {edge}"
        for (pad, v), (lo, wl, hi, wh) in sorted(per.items()):
            L.append(f"| {pad} | {v:g} V | {lo:.3f} | {wl} | {hi:.3f} | {wh} |")
        L.append("")
    wrong = data.get("wrong_variant")
    if wrong:
        L += ["## Planted fault: capacitive loads forced onto term50", "",
              "Rows out of tolerance (the check must fail by value):", ""]
        L += [f"- {r.what}: {_pct(r)} (limit {_fmt(r.limit, r.unit)})" for r in wrong]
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
              f"ngspice: {st.runs - st.cached} fresh runs ({st.cached} cache hits within "
              f"the run), {st.cpu_s:.0f} CPU s, {st.wall_s:.0f} s summed wall time; "
              f"test session {data.get('session_wall', 0):.0f} s wall on "
              f"{data.get('jobs', '?')} workers.", ""]
    if pb:
        L += ["## Every playback, I-V and threshold row", ""]
        for (pad, v), rows in sorted(pb.items()):
            L += _playback(pad, v, rows)
    return "\n".join(L)
