"""Use case 2's benchmark (issue 29; `make bench`): the IBIS file from a fit
against a fresh characterisation at the same point, as a ratio of CPU seconds
measured in one run.  It reports; it gates nothing (limits are counts, never
seconds)."""
from __future__ import annotations

import os
import tempfile
import time
from dataclasses import dataclass
from pathlib import Path

from ..characterise import ledger
from ..models import generate
from ..spec import FIT_SPEEDUP
from . import write
from .model import Fit


@dataclass
class Speed:
    pad: str
    corner: str
    iovdd: float
    temp: float
    fresh_s: float       # the fresh characterisation: ngspice CPU and this process's
    ngspice_s: float     # of which ngspice
    tables_s: float      # the fit's characterisation at the point
    file_s: float        # the whole IBIS file from the fit, tables included

    @property
    def ratio(self) -> float:
        return self.fresh_s / self.file_s

    def text(self) -> str:
        return (f"{self.pad} {self.corner} at ({self.iovdd:g} V, {self.temp:g} C): a "
                f"fresh characterisation {self.fresh_s:.1f} CPU s ({self.ngspice_s:.1f} s "
                f"of ngspice); the IBIS file from the fit {self.file_s:.3f} s, of which "
                f"the fit's tables {self.tables_s:.4f} s: ratio {self.ratio:.0f} (the "
                f"tables alone {self.fresh_s / self.tables_s:.0f}); goal {FIT_SPEEDUP:g}"
                + ("" if self.ratio >= FIT_SPEEDUP else ", not met"))


def measure(f: Fit, iovdd: float, temp: float, fit_name: str) -> Speed:
    """Both ways at (iovdd, temp), in this process; the fresh one in a cache
    of its own, so that every run is made."""
    c0 = time.process_time()
    f.characterisation(iovdd, temp)
    c1 = time.process_time()
    write.ibis_text(f, iovdd, temp, fit_name)
    c2 = time.process_time()
    before = os.environ.get("TAMPAD_CACHE")
    with tempfile.TemporaryDirectory() as d:
        os.environ["TAMPAD_CACHE"] = str(Path(d) / "cache")
        try:
            t0 = time.process_time()
            ch = generate.characterise_many([f.conditions(iovdd, temp)])[0]
            generate.build(ch)
            own = time.process_time() - t0
            ng = sum(c for _, c in ledger.tally(Path(d) / "cache").values())
        finally:
            if before is None:
                os.environ.pop("TAMPAD_CACHE")
            else:
                os.environ["TAMPAD_CACHE"] = before
    return Speed(f.pad, f.corner, iovdd, temp, ng + own, ng, c1 - c0, c2 - c0)
