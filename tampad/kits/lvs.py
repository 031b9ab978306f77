"""The kit's KLayout LVS of a pad cell's layout against the kit's .spi netlist.

Counts what did not match, from the .lvsdb, so CI can hold the result to what
KNOWN_GAPS.md records.
"""
from __future__ import annotations

import os
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from . import kit


@dataclass
class LvsResult:
    cell: str
    matched: bool
    circuits: int       # circuits with no counterpart on the other side
    nets: int
    devices: int
    pins: int
    ref_circuits: int   # circuits the schematic reader produced
    verdict: str        # the runner's own words

    @property
    def total(self) -> int:
        return self.nets + self.devices + self.pins


def count_mismatch(lvsdb: Path) -> dict:
    """Unmatched nets, devices and pins on both sides; a circuit without a
    counterpart contributes everything inside it."""
    import klayout.db as db
    lvs = db.LayoutVsSchematic()
    lvs.read(str(lvsdb))
    xr, S = lvs.xref(), db.NetlistCrossReference
    ok = (S.Match, S.MatchWithWarning)
    c = dict(circuits=0, nets=0, devices=0, pins=0)
    for side in (lvs.netlist(), lvs.reference):
        for x in side.each_circuit():
            # never touch the pair's missing side: klayout crashes on it
            if xr.other_circuit_for(x) is None:
                c["circuits"] += 1
                c["pins"] += x.pin_count()
                c["nets"] += sum(1 for _ in x.each_net())
                c["devices"] += sum(1 for _ in x.each_device())
    for cp in xr.each_circuit_pair():
        if cp.first() is None or cp.second() is None:
            continue
        for k, each in (("nets", xr.each_net_pair), ("devices", xr.each_device_pair),
                        ("pins", xr.each_pin_pair)):
            c[k] += sum(1 for p in each(cp) if p.status() not in ok)
    c["ref_circuits"] = sum(1 for _ in lvs.reference.each_circuit())
    return c


def run(cell: str = "sg13g2_IOPadInOut30mA", work: Path | None = None) -> LvsResult:
    kit.pad(cell)
    runner = kit.lvs_runner()
    python = os.environ.get("PYTHON_EXE") or sys.executable
    with tempfile.TemporaryDirectory(prefix="tampad-lvs-") as tmp:
        run_dir = Path(work or tmp) / "lvs"
        run_dir.mkdir(parents=True, exist_ok=True)
        cmd = [python, str(runner), "--run_mode=deep", f"--layout={kit.io_gds()}",
               f"--netlist={kit.io_netlist()}", f"--topcell={cell}",
               f"--run_dir={run_dir}"]
        proc = subprocess.run(cmd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                              text=True, env=dict(os.environ, PDK=kit.KIT_NAME))
        log = proc.stdout
        dbs = sorted(run_dir.glob("*.lvsdb"))
        if not dbs:
            raise RuntimeError(f"kit LVS of {cell} wrote no .lvsdb (exit "
                               f"{proc.returncode}):\n" + log[-2000:])
        c = count_mismatch(dbs[0])
    verdict = next((ln.split("ERROR :")[-1].split("INFO :")[-1].strip()
                    for ln in log.splitlines()
                    if "don't match" in ln or "netlists match" in ln.lower()
                    or "Congratulations" in ln), "no verdict line")
    matched = "don't match" not in log and c["circuits"] + c["nets"] + c["devices"] \
        + c["pins"] == 0 and c["ref_circuits"] > 0
    return LvsResult(cell, matched, c["circuits"], c["nets"], c["devices"], c["pins"],
                     c["ref_circuits"], verdict)
