"""Receivers: thresholds proved by an independent run, Input models refused as
drivers, and the threshold gate at its edges."""
from __future__ import annotations

import copy
import subprocess
import sys

import pytest

from tampad.characterise import ngspice
from tampad.kits import kit
from tampad.models import ibis
from tampad.verify import check

from conftest import CASES, PADS, ROOT

RECEIVERS = [p for p in PADS if kit.pad(p).receive]


def _rows(f: ibis.IbisFile, r: ngspice.Result, **change) -> list[check.Row]:
    g = copy.deepcopy(f)
    for k, v in change.items():
        setattr(g.model, k, v)
    return check.threshold_rows(g, r)


@pytest.mark.parametrize("pad", RECEIVERS)
def test_thresholds_catch_a_factor_of_two_and_a_swap(all_models, pad):
    """The file's Vinl/Vinh pass against an independent DC run; doubled, halved
    or exchanged, they fail by value."""
    f = ibis.read(all_models[(pad, 3.3)])
    r = ngspice.run_many([check.threshold_deck(check.conditions(f))])[0]
    m = f.model
    assert all(x.within for x in _rows(f, r))
    for change in ({"vinl": 2 * m.vinl, "vinh": 2 * m.vinh},
                   {"vinl": m.vinl / 2, "vinh": m.vinh / 2},
                   {"vinl": m.vinh, "vinh": m.vinl}):
        rows = _rows(f, r, **change)
        assert len(rows) == 2 and not any(x.within for x in rows), (change, rows)


@pytest.mark.parametrize("err,ok", [(0.99, True), (1.01, False), (-0.99, True),
                                    (-1.01, False)])
def test_threshold_limit_at_its_edges(err, ok):
    """2 mV either way: a threshold just inside passes, just past fails."""
    r = check.Row("receiver Vinl", 0.6, 0.6 + err * check.VIN_ABS, check.VIN_ABS, "V")
    assert r.within == ok


def test_unity_gain_points_of_a_known_transfer():
    """A logistic transfer of gain 4 at its middle has unity gain where
    s(1 - s) = 1/(4 k): both points, in order, within the sweep's resolution."""
    import numpy as np
    k, x0 = 4.0, 0.6
    v = np.arange(0, 1.2, check.VIN_STEP)
    out = 1 / (1 + np.exp(-4 * k * (v - x0)))
    # gain = 4k s(1-s) = 1 at s(1-s) = 1/(4k)
    s = (1 - np.sqrt(1 - 1 / k)) / 2
    d = np.log(1 / s - 1) / (4 * k)
    lo, hi = check.unity_gain_points(v, out)
    assert lo == pytest.approx(x0 - d, abs=2 * check.VIN_STEP)
    assert hi == pytest.approx(x0 + d, abs=2 * check.VIN_STEP)


def test_an_input_model_is_no_driver(all_models):
    p = all_models[("sg13g2_IOPadIn", 3.3)]
    with pytest.raises(ibis.IbisError, match="no driver"):
        check.run(p, [CASES / "loads" / "lumped_10p.cir"])
    out = subprocess.run([sys.executable, "-m", "tampad", "check", "--ibis", str(p),
                          "--load", str(CASES / "loads" / "lumped_10p.cir")],
                         capture_output=True, text=True, cwd=ROOT)
    assert out.returncode == 2 and "no driver" in out.stderr
