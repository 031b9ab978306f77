"""Pieces that need no simulator: numbers, tables, the reader, loads, Ku/Kd."""
from __future__ import annotations

import subprocess
import sys

import numpy as np
import pytest

from tampad.characterise import measure
from tampad.kits import kit
from tampad.models import ibis, playback, tables
from tampad.models.ibis import IbisError
from tampad.verify import loads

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


VDD, R_UP, R_DN, R_FIX = 3.0, 40.0, 30.0, 50.0


def _synthetic(ku_true, kd_true, t, c_fix=0.0):
    """A linear push-pull (R_UP, R_DN) with known Ku(t), Kd(t), into 50 Ohm
    fixtures to 0 and VDD, each with C_fixture c_fix to ground."""
    x = np.linspace(-VDD, 2 * VDD, 31)
    z = np.zeros_like(x)
    m = ibis.Model(name="synthetic", c_comp={"typ": 0.0, "min": None, "max": None},
                   voltage={"typ": VDD, "min": None, "max": None},
                   temperature={"typ": 27.0, "min": None, "max": None})
    tab = lambda y: ibis.Table(x, {"typ": y, "min": None, "max": None})  # noqa: E731
    m.pullup, m.pulldown = tab(-x / R_UP), tab(x / R_DN)
    m.power_clamp, m.gnd_clamp = tab(z), tab(z)
    for vf in (0.0, VDD):
        g = 1 / R_FIX + ku_true / R_UP + kd_true / R_DN
        v_dc = (vf / R_FIX + ku_true * VDD / R_UP) / g    # the node without C
        if c_fix:
            # C dv/dt = g (v_dc - v): integrated exactly over fine sub-steps
            tf = np.linspace(t[0], t[-1], 40 * (len(t) - 1) + 1)
            gf, vdf = np.interp(tf, t, g), np.interp(tf, t, v_dc)
            v = np.empty_like(tf)
            v[0] = vdf[0]
            for j in range(1, len(tf)):
                a = np.exp(-gf[j] * (tf[j] - tf[j - 1]) / c_fix)
                v[j] = vdf[j] + (v[j - 1] - vdf[j]) * a
            v = np.interp(t, tf, v)
        else:
            v = v_dc
        m.waveforms.append(ibis.Waveform(
            "rising", R_FIX, vf, ibis.Table(t, {"typ": v, "min": None, "max": None}),
            c_fixture=c_fix))
    return ibis.IbisFile(file_name="synthetic.ibs", component="x", manufacturer="x",
                         model=m)


def _ramps(t, dur=1e-9):
    ku = np.clip((t - 0.5e-9) / dur, 0, 1)
    kd = 1 - np.clip((t - 0.3e-9) / dur, 0, 1)
    return ku, kd


def test_switching_coefficients_recover_a_known_driver():
    t = np.arange(0, 2e-9 + 1e-15, playback.SOLVE_STEP)
    ku, kd = _ramps(t)
    s = playback.switching(_synthetic(ku, kd, t), "rising")
    # exact but for the regularisation's pull towards the previous state
    assert np.allclose(s.ku, ku, atol=1e-5) and np.allclose(s.kd, kd, atol=1e-5)
    assert s.held == 0


def test_switching_does_not_depend_on_a_tables_units():
    """The same driver with its [Pulldown] written 1000 times too large (mA
    under an A header): the solve finds Kd / 1000 and the same Ku, and its
    Ku/Kd points follow Kd as closely, so the playback's edges hardly move;
    the table's own I-V rows show the fault (tests/test_faults.py).  Only
    the first steps differ: the solve starts from Kd = 1 of the table as
    written, 1000 times the current the waveforms' own start holds."""
    t = np.arange(0, 2e-9 + 1e-15, playback.SOLVE_STEP)
    ku, kd = _ramps(t)
    f = _synthetic(ku, kd, t)
    s = playback.switching(f, "rising")
    f.model.pulldown.cols["typ"] = f.model.pulldown.cols["typ"] * 1000
    g = playback.switching(f, "rising")
    assert g.scale[1] == pytest.approx(1000 * s.scale[1])
    after = t > 20e-12
    assert np.allclose(g.ku[after], s.ku[after], rtol=0, atol=1e-6)
    assert np.allclose(1000 * g.kd[after], s.kd[after], rtol=0, atol=1e-6)
    tk, kuk, kdk = playback.compact(g)
    assert np.max(np.abs(1000 * np.interp(t, tk, kdk) - s.kd)[after]) <= 5e-4
    assert np.max(np.abs(np.interp(t, tk, kuk) - s.ku)[after]) <= 5e-4


def test_switching_counts_c_fixture():
    """With C_fixture = 1 pF (tau ~ 13 ps) and 100 ps edges the C dV/dt current
    is a third of the drive and must be counted: recovered within 2 % of full
    drive; the same waveforms read as if C_fixture were 0 or 2 pF miss by far
    more."""
    t = np.arange(0, 3e-9 + 1e-15, playback.SOLVE_STEP)
    ku, kd = _ramps(t, 100e-12)
    f = _synthetic(ku, kd, t, c_fix=1e-12)
    s = playback.switching(f, "rising")
    assert np.max(np.abs(s.ku - ku)) < 0.02 and np.max(np.abs(s.kd - kd)) < 0.02
    for wrong in (0.0, 2e-12):
        for w in f.model.waveforms:
            w.c_fixture = wrong
        s = playback.switching(f, "rising")
        assert np.max(np.abs(s.ku - ku)) > 0.1


def test_condition_gate_at_its_edge():
    """The solve is regularised at 1 % of the edge's largest singular value
    (README): a 2x2 system just above that ratio is solved, just below it is
    held."""
    for ratio, ok in ((0.0101, True), (0.0099, False)):
        a = np.array([[[1.0, 0.0], [0.0, ratio]]])
        assert playback.well_conditioned(a)[0] == ok


def test_ill_conditioned_points_do_not_amplify():
    """Where both fixtures see the same pad voltage the 2x2 system is singular
    (here also inconsistent, so one step moves onto the mean of the two): the
    solve keeps the state along the direction the fixtures cannot tell apart,
    so Ku/Kd then move smoothly and stay bounded; before that they are
    recovered; singular everywhere is an error."""
    t = np.arange(0, 1e-9 + 1e-15, playback.SOLVE_STEP)
    ku, kd = t / 1e-9, 1 - t / 1e-9
    f = _synthetic(ku, kd, t)
    a, b = (w.table.cols["typ"] for w in f.model.waveforms)
    j0 = 300
    b[j0:] = a[j0:]
    s = playback.switching(f, "rising")
    assert s.held == len(t) - j0
    assert s.ku[j0 - 5] == pytest.approx(ku[j0 - 5], abs=1e-5)
    for k in (s.ku, s.kd):
        assert np.max(np.abs(np.diff(k[j0:]))) < 0.02
        assert np.all(np.abs(k[j0:]) < 1.5)
    b[:] = a
    with pytest.raises(IbisError, match="ill-conditioned at every"):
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
    (["--pad", "sg13g2_IOPadInOut30mA", "--kit", "nokit"], "unknown kit 'nokit'"),
    (["--pad", "sg13g2_IOPadInOut30mA", "--iovdd", "5.0"], "outside what the pad"),
    (["--pad", "sg13g2_IOPadInOut30mA", "--vdd", "1.8"], "outside what the core"),
    (["--pad", "sg13g2_IOPadInOut30mA", "--corner", "slowest"], "unknown corner"),
    (["--pad", "sg13g2_IOPadOut16mA", "--netlist", "tests/cases/netlists/none.spi"],
     "No such file"),
    (["--pad", "sg13g2_IOPadOut16mA", "--netlist", "tests/cases/netlists/wrong_pins.spi"],
     "has the pins 'vss vdd iovss iovdd pad c2p'; the kit's are 'vss vdd iovss iovdd "
     "c2p pad'"),
    (["--pad", "sg13g2_IOPadOut16mA", "--netlist", "tests/cases/netlists/other_cell.spi"],
     "defines no .subckt sg13g2_IOPadOut16mA"),
])
@pytest.mark.proves("ci.nokit")
def test_bad_requests_exit_nonzero(args, msg, tmp_path):
    p = subprocess.run([sys.executable, "-m", "tampad", "ibis", *args, "-o",
                        str(tmp_path)], capture_output=True, text=True, cwd=ROOT)
    assert p.returncode == 2, p.stdout + p.stderr
    assert msg in p.stderr
    assert not list(tmp_path.iterdir())


# the netlist defines the 4 mA pad's cell alone; each other pad asked for is missing
ONE_CELL = "tests/cases/netlists/other_cell.spi"
NETLIST_PADS = ("sg13g2_IOPadOut16mA", "sg13g2_IOPadOut4mA", "sg13g2_IOPadIn",
                "sg13g2_IOPadOut30mA")


@pytest.mark.parametrize("command", ["ibis", "liberty"])
@pytest.mark.parametrize("pads", [NETLIST_PADS, NETLIST_PADS[::-1], NETLIST_PADS[1:]])
def test_a_netlist_is_checked_for_every_pad_before_any_run(command, pads, tmp_path):
    """`--netlist` with several pads: every pad whose cell the file lacks is
    named, in one line, exit 2, before any ngspice run (a stand-in ngspice
    that marks each call is never called) and with nothing written; the pad
    it defines is not named.  Issue 49: only the first pad's cell was
    checked by the command itself."""
    marker = tmp_path / "ngspice_was_called"
    stub = tmp_path / "ngspice"
    stub.write_text(f"#!/bin/sh\ntouch {marker}\nexit 1\n")
    stub.chmod(0o755)
    out = tmp_path / "out"
    args = [a for pad in pads for a in ("--pad", pad)]
    args += ["--corner", "typ"] + (["--iovdd", "1.8"])
    env = dict(__import__("os").environ, TAMPAD_NGSPICE=str(stub),
               TAMPAD_CACHE=str(tmp_path / "cache"))
    p = subprocess.run([sys.executable, "-m", "tampad", command, *args, "--netlist",
                        ONE_CELL, "-o", str(out)], capture_output=True, text=True,
                       cwd=ROOT, env=env)
    assert p.returncode == 2 and p.stdout == "", p.stdout + p.stderr
    assert len(p.stderr.splitlines()) == 1, p.stderr
    for pad in pads:
        assert (f"no .subckt {pad}" in p.stderr) == (pad != "sg13g2_IOPadOut4mA"), \
            (pad, p.stderr)
    assert not marker.exists() and not out.exists()
    assert not (tmp_path / "cache").exists() or not any((tmp_path / "cache").iterdir())


@pytest.mark.proves("ci.nokit")
def test_unknown_kit_is_named():
    with pytest.raises(kit.InputError, match="unknown kit 'nokit'"):
        kit.kit_dir("nokit")


def _pytest_with(tmp_path, **env):
    """This suite's own start, on a machine changed by env."""
    import os
    e = dict(os.environ, **env)
    return subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider",
                           "tests/test_units.py", "-k", "test_ibis_numbers"],
                          capture_output=True, text=True, cwd=ROOT, env=e)


@pytest.mark.parametrize("env,says", [
    ({"PDK_ROOT": "{tmp}"}, "kit ihp-sg13g2 is not installed under $PDK_ROOT"),
    ({"TAMPAD_NGSPICE": "{tmp}/ngspice"}, "ngspice ('{tmp}/ngspice') is not on the PATH"),
])
def test_a_machine_without_the_kit_or_ngspice_fails_at_once(tmp_path, env, says):
    """The kit and ngspice are on every machine that runs the tests: without
    either the run fails with one line naming what is missing, and runs no
    test (nothing stands aside as skipped)."""
    p = _pytest_with(tmp_path, **{k: v.format(tmp=tmp_path) for k, v in env.items()})
    out = p.stdout + p.stderr
    assert p.returncode == 2, out
    # pytest shows its exit reason on stdout and on stderr: nothing else
    lines = [ln for ln in out.splitlines() if ln.strip()]
    assert lines and all(says.format(tmp=tmp_path) in ln for ln in lines), out


def test_io_tables_keep_0_v_and_vcc():
    """A clamp that conducts only beyond the rails: the greedy choice alone
    would read it across a gap from beyond a rail; the table keeps the sweep
    points at 0 V and at Vcc, so between them it reads the leakage the pad has
    (IQ 3.0 5.3.10: below 1 uA)."""
    v = np.round(np.arange(-3.3, 6.6 + 1e-9, 0.01), 6)
    off = 0.015 * (np.logaddexp(0, (v - 4.0) / 0.05) - np.logaddexp(0, (-0.7 - v) / 0.05))
    ch = measure.Characterisation(measure.Conditions("sg13g2_IOPadIn"), v, None, None,
                                  off, off)
    assert np.max(np.abs(off[(v >= 0) & (v <= 3.3)])) < 1e-7
    t = tables.iv_tables(ch)
    assert {0.0, 3.3} <= set(np.round(t.vout, 6))
    inside = np.linspace(0, 3.3, 331)
    assert np.max(np.abs(np.interp(inside, t.vout, t.gnd_clamp))) < 1e-6
    assert tables.rail_points(v, 3.3) == [330, 660]
