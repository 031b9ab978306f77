"""Pieces that need no simulator: numbers, tables, the reader, loads, Ku/Kd."""
from __future__ import annotations

import subprocess
import sys

import numpy as np
import pytest

from tampad import ibis, kit, loads, playback, tables
from tampad.ibis import IbisError

from conftest import CASES, ROOT


def test_ibis_numbers():
    assert ibis.number("1.5mA") == pytest.approx(1.5e-3)
    assert ibis.number("2.2000E-13") == pytest.approx(2.2e-13)
    assert ibis.number("3.3V") == pytest.approx(3.3)
    assert ibis.number("1M") == pytest.approx(1e6)
    assert ibis.number("NA") is None
    with pytest.raises(IbisError, match="not a number"):
        ibis.number("abc")


def test_knots_bound_the_interpolation_miss():
    v = np.linspace(-1, 2, 601)
    i = 1e-12 * (np.exp(v / 0.026) - 1)
    i = np.minimum(i, 0.1 + 0.02 * v)  # a diode into its series resistance
    tol = tables.iv_tolerance(i)
    k = tables.greedy_knots(v, [i], [tol], 100, 0.4)
    assert len(k) <= 100
    assert np.max(np.abs(np.interp(v, v[k], i[k]) - i) / tol) <= 0.4


def _synthetic(ku_true, kd_true, t):
    """A linear push-pull (R_up, R_dn) with known Ku(t), Kd(t), into the fixtures."""
    vdd, rup, rdn, r = 3.0, 40.0, 30.0, 50.0
    x = np.linspace(-vdd, 2 * vdd, 31)
    z = np.zeros_like(x)
    m = ibis.Model(name="synthetic", c_comp={"typ": 0.0, "min": None, "max": None},
                   voltage={"typ": vdd, "min": None, "max": None},
                   temperature={"typ": 27.0, "min": None, "max": None})
    tab = lambda y: ibis.Table(x, {"typ": y, "min": None, "max": None})  # noqa: E731
    m.pullup, m.pulldown = tab(-x / rup), tab(x / rdn)
    m.power_clamp, m.gnd_clamp = tab(z), tab(z)
    for vf in (0.0, vdd):
        # node: (vf - v)/r = ku*(-(vdd - v)/rup) + kd*(v/rdn)  ->  solve for v
        g = 1 / r + ku_true / rup + kd_true / rdn
        v = (vf / r + ku_true * vdd / rup) / g
        m.waveforms.append(ibis.Waveform(
            "rising", r, vf, ibis.Table(t, {"typ": v, "min": None, "max": None})))
    return ibis.IbisFile(file_name="synthetic.ibs", component="x", manufacturer="x",
                         model=m)


def test_switching_coefficients_recover_a_known_driver():
    t = np.linspace(0, 2e-9, 41)
    ku = np.clip((t - 0.5e-9) / 1e-9, 0, 1)
    kd = 1 - np.clip((t - 0.3e-9) / 1e-9, 0, 1)
    s = playback.switching(_synthetic(ku, kd, t), "rising")
    assert np.allclose(s.ku, ku, atol=1e-9) and np.allclose(s.kd, kd, atol=1e-9)
    assert s.held == 0


def test_singular_system_is_guarded():
    """Where both fixtures see the same pad voltage the 2x2 system is singular:
    the last solved coefficients are held; singular from the start is an error."""
    t = np.linspace(0, 1e-9, 11)
    ku, kd = t / 1e-9, 1 - t / 1e-9
    f = _synthetic(ku, kd, t)
    a, b = (w.table.cols["typ"] for w in f.model.waveforms)
    b[6:] = a[6:]
    s = playback.switching(f, "rising")
    assert s.held == 5 and np.all(s.ku[6:] == s.ku[5])
    b[:] = a
    with pytest.raises(IbisError, match="singular"):
        playback.switching(f, "rising")


@pytest.mark.parametrize("name,msg", [("no_end.ibs", "missing"),
                                      ("not_ibis.ibs", "before the first keyword")])
def test_broken_ibis_files_are_refused_clearly(name, msg):
    with pytest.raises(IbisError, match=msg):
        ibis.read(CASES / "broken" / name)


def test_broken_ibis_gives_nonzero_exit():
    p = subprocess.run([sys.executable, "-m", "tampad", "check", "--ibis",
                        str(CASES / "broken" / "no_end.ibs"), "--load",
                        str(CASES / "loads" / "lumped_10p.cir")],
                       capture_output=True, text=True, cwd=ROOT)
    assert p.returncode == 2
    assert "no_end.ibs" in p.stderr and "error" in p.stderr


@pytest.mark.parametrize("name,msg", [("load_bad_ports.cir", "ports 'pad iovdd'"),
                                      ("load_with_analysis.cir", "circuit elements")])
def test_bad_load_files_are_refused(name, msg):
    with pytest.raises(loads.LoadError, match=msg):
        loads.read(CASES / "broken" / name)


def test_load_probes():
    ld = loads.read(CASES / "loads" / "line50_5p.cir")
    assert [p.node for p in ld.probes] == ["xload.rx"]
    assert [p.node for p in loads.read(CASES / "loads" / "lumped_10p.cir").probes] \
        == ["pad"]


@pytest.mark.parametrize("args,msg", [
    (["--pad", "sg13g2_IOPadBogus"], "unknown pad"),
    (["--pad", "sg13g2_IOPadInOut30mA", "--kit", "gf180mcuD"], "unknown kit"),
    (["--pad", "sg13g2_IOPadInOut30mA", "--iovdd", "5.0"], "outside what the pad"),
    (["--pad", "sg13g2_IOPadInOut30mA", "--vdd", "1.8"], "outside what the core"),
    (["--pad", "sg13g2_IOPadInOut30mA", "--corner", "slowest"], "unknown corner"),
])
def test_bad_requests_exit_nonzero(args, msg, tmp_path):
    p = subprocess.run([sys.executable, "-m", "tampad", "ibis", *args, "-o",
                        str(tmp_path)], capture_output=True, text=True, cwd=ROOT)
    assert p.returncode == 2, p.stdout + p.stderr
    assert msg in p.stderr
    assert not list(tmp_path.iterdir())


def test_unknown_kit_is_named():
    with pytest.raises(kit.InputError, match="unknown kit"):
        kit.kit_dir("sky130A")
