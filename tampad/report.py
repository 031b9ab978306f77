"""reports/spine.md: the figures of one test run, short enough to commit."""
from __future__ import annotations

import datetime as _dt
import subprocess

import numpy as np


def _ngspice_version() -> str:
    try:
        out = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
        return next((ln.strip("* ").strip() for ln in out.splitlines()
                     if "ngspice-" in ln), "unknown")
    except OSError:
        return "not found"


def _fmt(v: float, unit: str) -> str:
    return f"{v * 1e12:.1f} ps" if unit == "s" else f"{v * 1e3:.4g} mA"


def render(data: dict) -> str:
    L = ["# Spine report: sg13g2_IOPadInOut30mA, typ corner", "",
         f"Written by the test run of {_dt.date.today().isoformat()}, "
         f"{_ngspice_version()}. Every figure below comes from that run's own "
         "ngspice runs (fresh cache).", ""]
    for supply, rows in sorted(data.get("playback", {}).items()):
        L += [f"## Playback and I-V, iovdd = {supply} V, vdd = 1.2 V, 27 C", "",
              "| measure | transistor | model | error | limit | verdict |",
              "|---|---|---|---|---|---|"]
        for r, verdict in rows:
            L.append(f"| {r.what} | {_fmt(r.transistor, r.unit)} | "
                     f"{_fmt(r.model, r.unit)} | {100 * r.rel:+.2f} % | "
                     f"{_fmt(r.limit, r.unit)} | {verdict} |")
        L.append("")
    ref = data.get("reference")
    if ref:
        med = float(np.median([abs(c.rel) for c in ref]))
        L += ["## Kit reference: c2p -> pad delay vs the kit's Liberty", "",
              "sg13g2_io_typ_1p2V_3p3V_25C.lib, cell_rise/cell_fall at 0.02 ns input "
              "transition; model and transistor at 3.3 V / 1.2 V / 25 C typ.", "",
              "| load | edge | Liberty | transistor | model | model vs Liberty |",
              "|---|---|---|---|---|---|"]
        for c in ref:
            L.append(f"| {c.load * 1e12:g} pF | {c.edge} | {c.liberty * 1e12:.1f} ps | "
                     f"{c.transistor * 1e12:.1f} ps | {c.model * 1e12:.1f} ps | "
                     f"{100 * c.rel:+.1f} % |")
        L += ["", f"Median |error| of the model vs Liberty: {100 * med:.1f} % "
              "(limit 25 %).", ""]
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
    return "\n".join(L)
