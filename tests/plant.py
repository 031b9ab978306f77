"""Planted faults: each returns a copy of a model (or netlist) with one thing
wrong, the way a writer or a user could get it wrong.  The tests that use them
(tests/test_faults.py, and the min/max exchange in tests/test_corners.py)
require the check to fail by value on the table the fault touches."""
from __future__ import annotations

import copy
import pickle
import re
import shutil
import subprocess
import sys
from pathlib import Path

from tampad.models import ibis


def _reread(f: ibis.IbisFile) -> ibis.IbisFile:
    """Through the writer and the reader, as a user's file would come."""
    return ibis.parse(ibis.write(f))


def pullup_pulldown_exchanged(f: ibis.IbisFile) -> ibis.IbisFile:
    """[Pullup] and [Pulldown] exchanged in every [Model]."""
    g = copy.deepcopy(f)
    for m in g.models:
        m.pullup, m.pulldown = m.pulldown, m.pullup
    return _reread(g)


def scaled(f: ibis.IbisFile, keyword: str, k: float,
           every_model: bool = True) -> ibis.IbisFile:
    """One I-V table (e.g. "Pulldown") k times, every column, in every [Model]
    (or in the default one alone)."""
    g = copy.deepcopy(f)
    for m in g.models if every_model else [g.model]:
        t = m.iv_tables()[keyword]
        for c in t.cols:
            if t.cols[c] is not None:
                t.cols[c] = t.cols[c] * k
    return _reread(g)


def milliamps_under_amps(f: ibis.IbisFile, keyword: str = "Pulldown") -> ibis.IbisFile:
    """One table of the default [Model] written in mA under the A header:
    every current of every column 1000 times too large."""
    return scaled(f, keyword, 1000.0, every_model=False)


def edges_exchanged(f: ibis.IbisFile) -> ibis.IbisFile:
    """[Rising Waveform] and [Falling Waveform] exchanged in every [Model]."""
    g = copy.deepcopy(f)
    for m in g.models:
        for w in m.waveforms:
            w.edge = "falling" if w.edge == "rising" else "rising"
    return _reread(g)


def inverting(f: ibis.IbisFile) -> ibis.IbisFile:
    """Polarity Inverting on every [Model] of a non-inverting pad."""
    g = copy.deepcopy(f)
    for m in g.models:
        m.polarity = "Inverting"
    return _reread(g)


def min_max_exchanged(f: ibis.IbisFile) -> ibis.IbisFile:
    """Every min and max column of every model exchanged, the corners' own
    supplies and temperatures ([Voltage Range], [Temperature Range]) kept."""
    g = copy.deepcopy(f)
    for m in g.models:
        tabs = list(m.iv_tables().values()) + [w.table for w in m.waveforms]
        for t in tabs:
            t.cols["min"], t.cols["max"] = t.cols["max"], t.cols["min"]
        for w in m.waveforms:
            w.v_fixture_min, w.v_fixture_max = w.v_fixture_max, w.v_fixture_min
        for e in m.ramp:
            m.ramp[e]["min"], m.ramp[e]["max"] = m.ramp[e]["max"], m.ramp[e]["min"]
        for sub in m.spec.values():
            sub["min"], sub["max"] = sub["max"], sub["min"]
    return _reread(g)


def longer_channels(netlist: str, cell: str, old: str, new: str) -> str:
    """Every transistor finger of one subcircuit of a netlist drawn with
    channel length new instead of old (e.g. 'l=0.6um' -> 'l=1.2um')."""
    head = re.compile(rf"^\.subckt\s+{re.escape(cell)}\s", re.I | re.M)
    m = head.search(netlist)
    if not m:
        raise ValueError(f"no .subckt {cell}")
    end = re.compile(rf"^\.ends\b", re.I | re.M).search(netlist, m.end())
    body = netlist[m.start():end.start()]
    fingers = re.findall(rf"^X\S+\s.*\bsg13_hv_[np]mos\b.*\b{re.escape(old)}\b",
                         body, re.M)
    if not fingers:
        raise ValueError(f"{cell} has no transistor with {old}")
    changed = re.sub(rf"^(X\S+\s.*\bsg13_hv_[np]mos\b.*)\b{re.escape(old)}\b",
                     rf"\g<1>{new}", body, flags=re.M)
    return netlist[:m.start()] + changed + netlist[end.start():]


def _retimed(f: ibis.IbisFile, edges: tuple[str, ...], new_time) -> ibis.IbisFile:
    """Every waveform of the given edges, in every [Model], on a new time axis
    new_time(t, v_typ), the same for every column (a waveform starts at t = 0:
    points moved before it are cut there)."""
    import numpy as np
    g = copy.deepcopy(f)
    for m in g.models:
        for w in m.waveforms:
            if w.edge not in edges:
                continue
            t2 = new_time(w.table.x, w.table.typ)
            keep = t2 > 0
            x = np.concatenate(([0.0], t2[keep]))
            # the file prints 6 digits: points a shift brings within one
            # printed time of each other (ngspice's first steps after the c2p
            # edge are fs apart) keep the first
            printed = np.array([float(f"{t:.5E}") for t in x])
            own = np.concatenate(([True], np.diff(printed) > 0))
            w.table = ibis.Table(x[own], {
                c: None if v is None else
                np.concatenate(([float(np.interp(0.0, t2, v))], v[keep]))[own]
                for c, v in w.table.cols.items()})
    return _reread(g)


def delayed(f: ibis.IbisFile, edge: str, dt: float) -> ibis.IbisFile:
    """The waveforms of one edge dt later (dt < 0: earlier)."""
    return _retimed(f, (edge,), lambda t, v: t + dt)


def slowed(f: ibis.IbisFile, edge: str, k: float) -> ibis.IbisFile:
    """The waveforms of one edge stretched k times about their own 50 %
    crossing: the edge's slew k times, its delay kept."""
    import numpy as np

    def stretch(t, v):
        mid = (v[0] + v[-1]) / 2
        j = int(np.argmax((v - mid) * np.sign(v[-1] - v[0]) >= 0))
        t50 = t[j - 1] + (t[j] - t[j - 1]) * (mid - v[j - 1]) / (v[j] - v[j - 1])
        return t50 + (t - t50) * k
    return _retimed(f, (edge,), stretch)


def patched_copy(patch: Path, tmp: Path, root: Path) -> Path:
    """A copy of tampad (root/tampad) with the patch applied, a deliberate
    test bug, never the product: the copy's folder."""
    assert patch.read_text().startswith("# DELIBERATE TEST BUG"), patch.name
    copy_ = tmp / patch.stem
    shutil.copytree(root / "tampad", copy_ / "tampad",
                    ignore=shutil.ignore_patterns("__pycache__"))
    r = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy_, capture_output=True,
                       text=True)
    assert r.returncode == 0, f"{patch.name} no longer applies:\n{r.stdout}{r.stderr}"
    return copy_


def in_copy(copy_: Path, code: str) -> str:
    """What Python code prints, run in a patched copy."""
    r = subprocess.run([sys.executable, "-c", code], cwd=copy_, capture_output=True,
                       text=True)
    assert r.returncode == 0, r.stderr
    return r.stdout


def libraries_written_by_patched_copy(patch: Path, records: dict, tmp: Path,
                                      root: Path) -> dict:
    """The Liberty library of each record (key -> record) written by a copy of
    tampad (root/tampad) with the patch applied: a deliberate test bug, never
    the product.  key -> the library's path."""
    copy_ = patched_copy(patch, tmp, root)
    keys = list(records)
    recs = tmp / f"{patch.stem}-records.pickle"
    recs.write_bytes(pickle.dumps([records[k] for k in keys]))
    out = tmp / f"{patch.stem}-out"
    code = ("import pickle; from pathlib import Path; from tampad.models import liberty; "
            f"[print(liberty.write(r, Path({str(out)!r}))) "
            f"for r in pickle.loads(Path({str(recs)!r}).read_bytes())]")
    paths = [Path(ln) for ln in in_copy(copy_, code).splitlines()]
    assert len(paths) == len(keys), r.stdout
    return dict(zip(keys, paths))
