"""Every gate at its edges, with synthetic numbers: just inside passes, just
past fails, on each side and of each kind (relative and absolute floor, early
and late, too weak and too strong).  Each case is written from the issue
texts' numbers, never from tampad.spec, so a widened gate fails here
(tests/test_gates_bite.py widens each one 10x to show it)."""
from __future__ import annotations

import numpy as np
import pytest

from tampad import spec
from tampad.characterise import drive, measure, ngspice, steps, windows
from tampad.kits import kit
from tampad.models import ibis, merge, playback, tables
from tampad.verify import check, loads, reference

from conftest import CASES

PAD_LOAD = loads.read(CASES / "loads" / "lumped_10p.cir")    # probed at the pad


def _result(**measures) -> ngspice.Result:
    return ngspice.Result("synthetic", measures, {}, 0.0, 0.0)


# --- delay and slew: max(5 %, 2 ps) -------------------------------------------------------

@pytest.mark.parametrize("transistor,model,ok", [
    (1e-9, 1.0499e-9, True), (1e-9, 1.0501e-9, False),     # late, 5 %
    (1e-9, 0.9501e-9, True), (1e-9, 0.9499e-9, False),     # early, 5 %
    (20e-12, 21.99e-12, True), (20e-12, 22.01e-12, False),  # late, 2 ps floor
    (20e-12, 18.01e-12, True), (20e-12, 17.99e-12, False),  # early, 2 ps floor
])
def test_delay_and_slew_gate(transistor, model, ok):
    """Every edge measure (delays and 20-80 % slews) through the check's own
    row builder."""
    tag = PAD_LOAD.probes[0].tag
    names = ("tdr", "tdf", "tsr", "tsf")
    levels = {f"{tag}_v0": 0.0, f"{tag}_v1": 1.0, f"{tag}_v2": 0.0}
    tr = _result(**{f"{tag}_{m}": transistor for m in names}, **levels)
    mo = _result(**{f"{tag}_{m}": model for m in names}, **levels)
    rows = [r for r in check.edge_rows(PAD_LOAD, tr, mo) if r.unit == "s"]
    assert len(rows) == 4 and all(r.within == ok and r.ok == ok for r in rows)
    assert [r.keyword for r in rows] == ["[Rising Waveform]", "[Falling Waveform]"] * 2


# --- sense: the probe swings the transistor pad's way, or the row fails --------------

@pytest.mark.parametrize("levels,sense,ok", [
    ((0.0, 1.0, 0.0), +1, True),     # up when c2p rises, down when it falls
    ((1.0, 0.0, 1.0), -1, False),    # inverted
    ((0.0, 1.0, 2.0), 0, False),     # rises, then rises again
    ((0.0, 1e-3, 0.0), +1, True),    # a small swing still has its sense
])
def test_sense_gate(levels, sense, ok):
    tag = PAD_LOAD.probes[0].tag
    ms = {f"{tag}_{m}": 1e-9 for m in ("tdr", "tdf", "tsr", "tsf")}
    tr = _result(**ms, **dict(zip((f"{tag}_v{k}" for k in range(3)), (0.0, 1.0, 0.0))))
    mo = _result(**ms, **dict(zip((f"{tag}_v{k}" for k in range(3)), levels)))
    row = next(r for r in check.edge_rows(PAD_LOAD, tr, mo) if r.unit == "sense")
    assert (row.transistor, row.model) == (1, sense)
    assert row.within == ok and row.keyword == "[Model] Polarity"


# --- DC current: max(5 %, 50 uA) ------------------------------------------------------

def _iv(i):
    return ngspice.Result("iv", {}, {"iv.txt": {"v-sweep": np.array([0.5]),
                                                "ipad": np.array([i])}}, 0.0, 0.0)


@pytest.mark.parametrize("transistor,model,ok", [
    (10e-3, 10.499e-3, True), (10e-3, 10.501e-3, False),    # too strong, 5 %
    (10e-3, 9.501e-3, True), (10e-3, 9.499e-3, False),      # too weak, 5 %
    (-10e-3, -10.499e-3, True), (-10e-3, -10.501e-3, False),  # sourcing
    (0.5e-3, 0.549e-3, True), (0.5e-3, 0.551e-3, False),    # too strong, 50 uA floor
    (0.5e-3, 0.451e-3, True), (0.5e-3, 0.449e-3, False),    # too weak, 50 uA floor
])
def test_iv_gate(transistor, model, ok):
    # a pad at 0.5 V, below VDD/2: the ground clamp's row
    cond = measure.Conditions("sg13g2_IOPadIn", iovdd=3.3)
    rows = check.iv_rows(cond, [_iv(transistor), _iv(model)], None, ("off",))
    assert len(rows) == 1 and rows[0].within == ok and rows[0].keyword == "[GND Clamp]"


# --- the second driver-off bench: max(1 %, 1 uA) ----------------------------------------

@pytest.mark.parametrize("first,second,ok", [
    (10e-3, 10.099e-3, True), (10e-3, 10.101e-3, False),
    (10e-3, 9.901e-3, True), (10e-3, 9.899e-3, False),
    (10e-6, 10.99e-6, True), (10e-6, 11.01e-6, False),
    (10e-6, 9.01e-6, True), (10e-6, 8.99e-6, False),
])
def test_bench_gate(first, second, ok):
    a = np.array([first])
    assert bool((np.abs(second - a) <= check.bench_limit(a))[0]) == ok


# --- settling: the check's pattern 0.05 % of the swing, a waveform window 0.2 % -----

@pytest.mark.parametrize("off,where,ok", [
    (0.49e-3, "b1", True), (0.51e-3, "b1", False),     # before the falling edge: low
    (-0.49e-3, "b1", True), (-0.51e-3, "b1", False),   # past its level
    (0.49e-3, "v2", True), (0.51e-3, "v2", False),     # at the end: still high
    (-0.49e-3, "v2", True), (-0.51e-3, "v2", False),
    (0.49e-3, "s1", True), (0.51e-3, "s1", False),     # at its level, still moving
    (0.49e-3, "s2", True), (0.51e-3, "s2", False),
    (0.1, "v1", True),                                 # c2p's edge has begun: no matter
])
def test_pattern_settling_gate(off, where, ok):
    """A probe with a 1 V swing between DC levels of 0 and 1 V: this far from
    its level before the next edge (b1, just before c2p starts its falling
    edge; v2 at the end), or still moving this much over the last 5 % of the
    half (s1, s2; at its level when sampled)."""
    tag = PAD_LOAD.probes[0].tag
    m = {"v0": 0.0, "v1": 1.0, "v2": 0.0, "b1": 1.0, "s1": 1.0, "s2": 0.0, "dh": 1.0,
         "dl": 0.0}
    if where in ("b1", "v2"):
        m[where] += -off if where == "b1" else off
        m["s" + where[1]] = m[where]          # flat: a staircase between steps
    else:
        m[where] += -off if where in ("s1", "v1") else off
    r = _result(**{f"{tag}_{k}": v for k, v in m.items()})
    why = check.unsettled(PAD_LOAD, r)
    assert (why is None) == ok
    if not ok:
        assert "deck 'synthetic': the probe pad of lumped_10p lies" in why


@pytest.mark.parametrize("tail,off,ok", [
    (1.99e-3, 0.0, True), (2.01e-3, 0.0, False),      # its last 10 % still moves
    (0.0, 1.99e-3, True), (0.0, 2.01e-3, False),      # flat, short of its DC level
    (0.0, -1.99e-3, True), (0.0, -2.01e-3, False),    # flat, past it
])
def test_waveform_settling_gate(tail, off, ok):
    """A 1 V edge (DC level 1 V) whose last 10 % of the window still moves
    this much, or that ends this far from its DC level."""
    t = np.linspace(0, 10e-9, 1001)
    v = np.where(t < 1e-9, 0.0, 1.0 - off) + \
        np.where(t >= 9e-9, tail * (t - 9e-9) / 1e-9, 0) - (tail if tail else 0)
    why = measure.unsettled_wave("synthetic", t, v, 10e-9, 1.0)
    assert (why is None) == ok
    if not ok:
        assert "deck 'synthetic': the pad has not settled within 10 ns" in why


# --- windows by count: the estimate doubled at most 3 times, to 8x --------------------

def _rc_job(tau: float, estimate: float) -> windows.Job:
    """A 1 V step into R C, its output judged by the waveform's settling rule."""
    name = f"RC step, tau {tau * 1e9:.6g} ns"

    def decks(w):
        text = "\n".join([
            f"* {name}", "V1 in 0 pwl(0 0 1p 1)", "R1 in out 1k",
            f"C1 out 0 {tau / 1e3:.9g}", ".option reltol=1e-6 abstol=1e-15",
            f".tran {w / 4000:.9g} {w:.9g} 0 {w / 4000:.9g}", ".control",
            "set wr_singlescale", "set wr_vecnames", "run", "wrdata wave.txt v(out)",
            "quit", ".endc", ".end", ""])
        return [ngspice.Deck(name, text, outputs=("wave.txt",))]

    def unsettled(res, w):
        d = res[0].data["wave.txt"]
        return measure.unsettled_wave(res[0].name, d["time"], d["v(out)"], w, 1.0)
    return windows.Job("RC step", estimate, decks, unsettled)


@pytest.mark.parametrize("margin,ok", [(1.02, True), (0.98, False)])
def test_window_rule(margin, ok):
    """A first window of 12 ns may be doubled three times, to 96 ns.  The RC
    step settles (within 0.2 % of its 1 V DC level, which binds before its
    last 10 % moving 0.2 %) in a window of ln(500) tau: tau just short of
    96 ns / ln(500) passes after the third doubling; just past, it is refused
    with its deck named."""
    x = np.log(1 / 2e-3)
    assert np.exp(-0.9 * x) - np.exp(-x) < 2e-3     # the DC level binds
    tau = 96e-9 / (x * margin)
    (o,) = windows.settle([_rc_job(tau, 12e-9)])
    assert o.window == pytest.approx(96e-9) and o.extensions == 3
    assert o.settled == ok
    if not ok:
        assert o.error.startswith(f"deck 'RC step, tau {tau * 1e9:.6g} ns': the pad "
                                  "has not settled within 96 ns")
        assert "doubled 3 times" in o.error
        with pytest.raises(ngspice.SimulationError, match="RC step, tau"):
            windows.settled([_rc_job(tau, 12e-9)])


def test_a_failed_run_is_refused_at_once():
    """A run that fails in ngspice is never run again in a longer window."""
    job = _rc_job(1e-9, 12e-9)
    asked = []

    def broken(w):
        asked.append(w)
        d = job.decks(w)[0]
        return [ngspice.Deck(d.name, d.text.replace("R1 in out 1k", "R1 in out"),
                             d.outputs)]
    (o,) = windows.settle([windows.Job("RC step", 12e-9, broken, job.unsettled)])
    assert not o.settled and asked == [12e-9] and "RC step" in o.error


# --- the first windows: 7 time constants, at least 12 ns (waveforms) or the longest
# waveform + 3 ns (the check's half period) ---------------------------------------------

@pytest.mark.parametrize("r_on,c_fix,want", [
    (100.0, 20e-12, 12e-9),              # 7 x 33.3 Ohm x 20 pF = 4.7 ns: the floor
    (1e3, 40e-12, 7 * 1e3 * 50 / 1050 * 40.3e-12),   # 13.4 ns: 7 tau
])
def test_waveform_window_estimate(r_on, c_fix, want):
    """The pad's on-resistance and the fixture's in parallel into C_comp
    (0.3 pF) and C_fixture: 7 time constants, never below 12 ns."""
    fix = measure.Fixture(50.0, 0.0, c_fix)
    assert measure.wave_estimate(r_on, 0.3e-12, fix) == pytest.approx(want, rel=1e-12)


def _driver_file(r_on: float, c_comp: float, t_end: float) -> ibis.IbisFile:
    """A linear push-pull of r_on each way whose waveforms end at t_end."""
    x = np.linspace(-3.3, 6.6, 11)
    col = lambda y: {"typ": y, "min": None, "max": None}  # noqa: E731
    m = ibis.Model(name="m", model_type="Output", c_comp=col(c_comp),
                   voltage=col(3.3), temperature=col(25.0))
    m.pullup, m.pulldown = ibis.Table(x, col(-x / r_on)), ibis.Table(x, col(x / r_on))
    m.power_clamp = m.gnd_clamp = ibis.Table(x, col(0 * x))
    t = ibis.Table(np.array([0.0, t_end]), col(np.array([0.0, 3.3])))
    m.waveforms = [ibis.Waveform(e, 50.0, v, t) for e in ("rising", "falling")
                   for v in (0.0, 3.3)]
    return ibis.IbisFile(file_name="f.ibs", component="c", manufacturer="m", model=m)


@pytest.mark.parametrize("r_on,edge_end,c_load,want", [
    (100.0, 5e-9, 30e-12, 7 * 100 * 31e-12),     # 21.7 ns: 7 tau into C_comp + the load
    (100.0, 5e-9, 0.0, 8e-9),                    # 0.7 ns: the longest edge + 3 ns
    (10.0, 14e-9, 0.0, 17e-9),
])
def test_pattern_half_period_estimate(r_on, edge_end, c_load, want):
    f = _driver_file(r_on, 1e-12, 5e-9)
    assert check.pattern_estimate(f, "typ", c_load, edge_end) == \
        pytest.approx(want, rel=1e-9)


# --- time steps by count: the fastest feature over 64 points, 1 to 200 ps (a
# waveform: to 5 ps) --------------------------------------------------------------------

@pytest.mark.parametrize("feature,want", [
    (640e-12, 10e-12), (6.4e-9, 100e-12),               # 64 points
    (64e-12, 1e-12), (63e-12, 1e-12), (1e-13, 1e-12),    # the floor
    (12.8e-9, 200e-12), (12.9e-9, 200e-12), (1.0, 200e-12),  # the ceiling
    (1e-9, 15e-12),                                      # 15.625 ps, two digits, down
])
def test_step_rule(feature, want):
    assert steps.step_of(feature) == pytest.approx(want, rel=1e-12, abs=0)


@pytest.mark.parametrize("feature,want", [
    (160e-12, 2.5e-12), (320e-12, 5e-12), (330e-12, 5e-12), (1.0, 5e-12)])
def test_a_waveforms_step_stops_at_5_ps(feature, want):
    assert steps.step_of(feature, spec.WAVE_STEP_MAX) == pytest.approx(want, rel=1e-12, abs=0)


def _wave_result(t, v, v_dc):
    return ngspice.Result("synthetic", {"pad_dc": v_dc},
                          {"wave.txt": {"time": t + measure.WAVE_T_EDGE, "v(pad)": v}},
                          0.0, 0.0)


def test_waveform_probe_sets_step_and_window():
    """A 1 V RC edge (tau 1 ns) 1 ns after the c2p edge: within 0.2 % of its
    level ln(500) tau after it starts; its own window 1.5 times that; its step
    tau over 64 (15.6 ps), at most 5 ps."""
    t = np.linspace(0, 20e-9, 20001)
    v = np.where(t < 1e-9, 0.0, 1 - np.exp(-(t - 1e-9) / 1e-9))
    pr = measure.wave_probe("rising", measure.Fixture(50.0, 0.0),
                            _wave_result(t, v, 1.0), 20e-9)
    assert pr.estimate == pytest.approx(1.5 * (1e-9 + np.log(500) * 1e-9), rel=1e-3,
                                        abs=0)
    assert pr.step == pytest.approx(5e-12, rel=1e-12, abs=0)
    # not settled in the probe's window: twice that window
    short = t < 5e-9
    pr = measure.wave_probe("rising", measure.Fixture(50.0, 0.0),
                            _wave_result(t[short], v[short], 1.0), 5e-9)
    assert pr.estimate == pytest.approx(10e-9, abs=0)


def test_the_waveform_probe_runs_at_40_ps():
    cond = measure.Conditions("sg13g2_IOPadOut4mA", "typ", 3.3, 1.2, 25.0)
    text = measure.wave_probe_deck(cond, "rising", measure.Fixture(50.0, 0.0), 12e-9).text
    assert "\ntran 4e-11 1.25e-08 0 4e-11\n" in text


def test_feature_time_of_an_rc_edge_a_ramp_and_a_glitch():
    """Swing over steepest slope: tau of an RC edge (its first tenth takes
    ln(1/0.9) tau: 1.054 tau), the 0-100 % time of a ramp; a 5 mV spike of
    1 ps on a 1 V edge does not count."""
    t = np.linspace(0, 20e-9, 20001)
    rc = 1 - np.exp(-t / 1e-9)
    # (on this 1 ps grid the tenth takes 106 ps)
    assert steps.feature_time(t, rc) == pytest.approx(np.log(1 / 0.9) / 0.1 * 1e-9,
                                                      rel=1e-2, abs=0)
    ramp = np.clip((t - 1e-9) / 2e-9, 0, 1)
    assert steps.feature_time(t, ramp) == pytest.approx(2e-9, rel=1e-2, abs=0)
    spiked = ramp + np.where(np.abs(t - 5e-9) < 0.6e-12, 5e-3, 0.0)
    # (the spike shortens the ramp's tenth by at most its own 5 mV: 1 ps)
    assert steps.feature_time(t, spiked) == pytest.approx(2e-9, rel=1e-2, abs=0)
    assert steps.feature_time(t, 0 * t) == np.inf


# --- the check's half period from its probe run: where the playback came within
# SETTLED (5e-4) of its swing from its DC levels, times LOAD_MARGIN ------------------------

HALF = 10e-9
TWO = loads.parse("two", "* tampad probe: pad\n* tampad probe: far\n"
                         ".subckt load pad iovdd\nR1 pad far 10\nC1 far 0 1p\n"
                         ".ends load\n")


def _probe_run(late: dict) -> ngspice.Result:
    """A probe run of TWO in HALF: each probe swings 0 -> 1 V -> 0; late
    {(probe tag, 'rise' or 'fall'): (how long after the edge, how far off in
    units of the swing)} holds that probe off its level until then."""
    t_r, t_f, t_stop = check.times(HALF)
    t = np.linspace(0.0, t_stop, 20001)
    data, measures = {"time": t}, {}
    for p in TWO.probes:
        v = np.where((t >= t_r) & (t < t_f), 1.0, 0.0)
        for edge, start, sign in (("rise", t_r, -1.0), ("fall", t_f, 1.0)):
            when, off = late.get((p.tag, edge), (0.5e-9, 0.0))
            v = np.where((t >= start) & (t < start + when), v + sign * 0.5, v)
            v = np.where((t >= start + when) & (t < start + HALF), v + sign * off, v)
        data[f"v({p.node})".lower()] = v
        measures[f"{p.tag}_dh"], measures[f"{p.tag}_dl"] = 1.0, 0.0
    return ngspice.Result("probe", measures, {"load.txt": data}, 0.0, 0.0)


def test_two_probes_are_distinct():
    assert [p.node for p in TWO.probes] == ["pad", "xload.far"]


@pytest.mark.parametrize("tag", ["p0", "p1"])
@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("off,settled", [(0.99 * spec.SETTLED, True),
                                         (1.01 * spec.SETTLED, False),
                                         (-0.99 * spec.SETTLED, True),
                                         (-1.01 * spec.SETTLED, False)])
def test_probe_settled_at_its_edges(tag, edge, off, settled):
    """One probe, one half, just inside or past SETTLED after 3 ns (the rest
    settle after 0.5 ns): the run settled at 3 ns, or never."""
    late = {(tag, edge): (3e-9, off)}
    took = check.probe_settled(TWO, _probe_run(late), HALF)
    if settled:
        assert took == pytest.approx(3e-9, abs=2e-12)
    else:
        assert took is None


@pytest.mark.parametrize("first,second", [(2e-9, 4e-9), (4e-9, 2e-9)])
def test_probe_settled_takes_the_later(first, second):
    """The later of two probes (or halves) sets the time, in either order."""
    for a, b in ((("p0", "rise"), ("p1", "rise")), (("p0", "rise"), ("p0", "fall"))):
        late = {a: (first, 0.0), b: (second, 0.0)}
        # a step of half the swing holds each until then
        took = check.probe_settled(TWO, _probe_run(late), HALF)
        assert took == pytest.approx(max(first, second), abs=2e-12)


@pytest.mark.parametrize("took,floor,want", [
    (4e-9, 1e-9, 1.5 * 4e-9),       # LOAD_MARGIN times the probe's settling
    (4e-9, 7e-9, 7e-9),             # at least the floor
    (None, 1e-9, 2 * HALF),         # never settled: twice the probe's half period
])
def test_half_after_a_probe(took, floor, want):
    assert check.half_after(took, HALF, floor) == pytest.approx(want, rel=1e-12)


@pytest.mark.parametrize("creep,cut", [(0.99 * spec.K_AIM, True),
                                       (1.01 * spec.K_AIM, False),
                                       (-0.99 * spec.K_AIM, True),
                                       (-1.01 * spec.K_AIM, False)])
@pytest.mark.parametrize("which", ["ku", "kd"])
def test_ku_kd_edge_ends_where_it_has_settled(creep, cut, which):
    """Ku/Kd settle at 1 ns and then creep by creep over 4 ns: within K_AIM the
    edge ends at 1 ns (the source holds its last point), past it where the
    creep left has come within K_AIM; either way the playback misses the solve
    by at most K_AIM."""
    t = np.arange(0, 5e-9 + 1e-15, playback.SOLVE_STEP)
    ramp = np.clip(t / 1e-9, 0, 1)
    tail = creep * np.clip((t - 1e-9) / 4e-9, 0, 1)
    ku, kd = (ramp + tail, 1 - ramp) if which == "ku" else (ramp, 1 - ramp + tail)
    s = playback.Switching(t, ku, kd, 0)
    tk, kuk, kdk = playback.compact(s)
    assert (tk[-1] == pytest.approx(1e-9, abs=1e-15)) == cut
    if not cut:
        assert 1e-9 < tk[-1] < 1.1e-9
    assert max(np.max(np.abs(np.interp(t, tk, kuk) - ku)),
               np.max(np.abs(np.interp(t, tk, kdk) - kd))) <= spec.K_AIM * (1 + 1e-9)


def test_the_step_probe_runs_at_5_ps():
    """The model's own playback that sets a load's step runs at 5 ps."""
    cond = measure.Conditions("sg13g2_IOPadInOut30mA", "typ", 3.3, 1.2, 25.0)
    f = _driver_file(10.0, 1e-12, 5e-9)
    class Drivers:          # the transistor stands in for the model's playback
        def __call__(self, m, half):
            return check.transistor_driver(cond, half)

        def edge_end(self, m):
            return 5e-9
    pr = check.Probe(f, cond, loads.capacitor(2e-12), 2e-12, [f.model], Drivers())
    assert "\n.tran 5e-12 " in pr.deck().text and " 0 5e-12\n" in pr.deck().text


# --- the I-V check's points: half a 10 mV step off the sweep ------------------------------

def test_iv_check_samples_half_a_step_off_the_sweep():
    cond = measure.Conditions("sg13g2_IOPadIn", "typ", 2.5, 1.2, 25.0)
    v0, v1 = measure.iv_range(cond)
    lo, hi, step = check.check_grid(cond)
    assert step == 0.01 and lo == pytest.approx(v0 + 0.005) and \
        hi == pytest.approx(v1 - 0.005)


# --- drive against the rating: 15 % -----------------------------------------------------

@pytest.mark.parametrize("source,sink,ok", [
    (4.59e-3, 4e-3, True), (4.61e-3, 4e-3, False),
    (3.41e-3, 4e-3, True), (3.39e-3, 4e-3, False),
    (4e-3, 4.59e-3, True), (4e-3, 4.61e-3, False),
    (4e-3, 3.41e-3, True), (4e-3, 3.39e-3, False),
])
def test_rating_gate(source, sink, ok):
    assert drive.Drive("sg13g2_IOPadOut4mA", 4e-3, source, sink).within == ok


# --- the drive table: 0.01 % of the run beyond half a unit of the printed digit -------

@pytest.mark.parametrize("printed,run,unit,ok", [
    ("10.000", 10.0014e-3, 1e-3, True), ("10.000", 10.0016e-3, 1e-3, False),  # high
    ("10.000", 9.9986e-3, 1e-3, True), ("10.000", 9.9984e-3, 1e-3, False),    # low
    ("10.00", 10.0059e-3, 1e-3, True), ("10.00", 10.0061e-3, 1e-3, False),    # digit
    ("10.00", 9.9941e-3, 1e-3, True), ("10.00", 9.9939e-3, 1e-3, False),
    ("1.0000e-02", 10.0014e-3, 1.0, True), ("1.0000e-02", 10.0016e-3, 1.0, False),
])
def test_drive_table_gate(printed, run, unit, ok):
    from tampad.verify import drive_check
    assert drive_check.within(printed, run, unit) == ok


# --- kit Liberty: median |error| 25 % ---------------------------------------------------

@pytest.mark.parametrize("rels,ok", [
    ((0.1, 0.249, 0.9), True), ((0.1, 0.251, 0.9), False),
    ((-0.1, -0.249, -0.9), True), ((-0.1, -0.251, -0.9), False)])
def test_median_gate(rels, ok):
    rows = [reference.Comparison(1e-12, "rise", 1e-9 * (1 + r), 1e-9, 1e-9)
            for r in rels]
    assert reference.median_within(rows) == ok


# --- the merge: refused beyond 25 % of the I-V tolerance, 1e-3 of a swing -----------

def _tabs():
    x = np.linspace(0, 1, 5)
    return {c: ibis.Table(x, {"typ": 1e-3 * x, "min": None, "max": None})
            for c in ("typ", "min", "max")}


@pytest.mark.parametrize("miss,ok", [(0.249, True), (0.251, False)])
def test_merge_iv_refusal_gate(monkeypatch, miss, ok):
    x = np.linspace(0, 1, 5)
    monkeypatch.setattr(merge, "_common", lambda *a: (x, x, miss))
    if ok:
        merge._iv_table("Pulldown", "m", _tabs(), (1.0,))
    else:
        with pytest.raises(merge.MergeError, match="misses a corner's own table"):
            merge._iv_table("Pulldown", "m", _tabs(), (1.0,))


@pytest.mark.parametrize("miss,ok", [(0.99e-3, True), (1.01e-3, False)])
def test_merge_waveform_refusal_gate(monkeypatch, miss, ok):
    x = np.linspace(0, 1e-9, 5)
    monkeypatch.setattr(merge, "_common", lambda *a: (x, x, miss))
    ws = {c: ibis.Waveform("rising", 50.0, 0.0, t) for c, t in _tabs().items()}
    if ok:
        merge._wave_table("m", 1, ws)
    else:
        with pytest.raises(merge.MergeError, match="misses a corner's own table"):
            merge._wave_table("m", 1, ws)


@pytest.mark.parametrize("off,ok", [(0.9e-6, True), (1.1e-6, False)])
def test_merge_v_fixture_gate(off, ok):
    """V_fixture of each corner is the same fraction of its own VDD within 1e-6."""
    from test_merge import driver
    typ, mx = driver("typ"), driver("max")
    w = mx.models[0].waveforms[1]          # rising into 50 Ohm to VDD
    w.v_fixture = mx.models[0].voltage["typ"] * (1 + off)
    if ok:
        merge._check_model_waveforms(mx, mx.models[0], typ, typ.models[0])
    else:
        with pytest.raises(merge.MergeError, match="differ in waveform 2"):
            merge._check_model_waveforms(mx, mx.models[0], typ, typ.models[0])


# --- table points: I-V 10 % of the tolerance, waveforms 1e-4 of the swing, Ku/Kd 5e-4

def test_iv_table_points_miss_the_sweep_by_at_most_a_tenth_of_the_tolerance():
    """The pad's current in each state (driver high, low, off), rebuilt from
    the tables as a reader does, against the 10 mV sweep: within 10 % of the
    I-V tolerance max(5 %, 50 uA), in at most 100 points."""
    v = np.arange(-3.3, 6.6 + 1e-9, 0.01)
    # clamp diodes into 10 Ohm series resistance, 0.7 V past each rail
    off = 0.015 * (np.logaddexp(0, (v - 4.0) / 0.15) - np.logaddexp(0, (-0.7 - v) / 0.15))
    high = -0.03 * np.tanh((3.3 - v) / 1.5) + off
    low = 0.03 * np.tanh(v / 1.5) + off
    ch = measure.Characterisation(measure.Conditions("sg13g2_IOPadOut4mA"), v,
                                  high, low, off, off / 2)
    t = tables.iv_tables(ch)
    assert 10 < len(t.vout) < 100      # the aim, not the count, ended the choice
    i_off = t.power_clamp + t.gnd_clamp
    for want, got in ((off, i_off), (high, t.pullup + i_off), (low, t.pulldown + i_off)):
        tol = np.maximum(0.05 * np.abs(want), 50e-6)
        assert np.max(np.abs(np.interp(v, t.vout, got) - want) / tol) <= 0.1


def test_waveform_points_miss_by_at_most_1e_4_of_the_swing():
    t = np.linspace(0, 12e-9, 6001)
    v = 3.3 / (1 + np.exp(-(t - 2e-9) / 0.2e-9)) + 0.05 * np.sin(t / 0.3e-9) * \
        np.exp(-t / 3e-9)
    tk, vk = tables.reduce_waveform(t, v)
    assert 20 < len(tk) <= 1000
    assert np.max(np.abs(np.interp(t, tk, vk) - v)) / np.ptp(v) <= 1e-4


def test_ku_kd_points_miss_by_at_most_5e_4():
    t = np.arange(0, 3e-9, playback.SOLVE_STEP)
    ku = 1 / (1 + np.exp(-(t - 1e-9) / 0.1e-9))
    s = playback.Switching(t, ku, 1 - ku ** 2, 0)
    tk, kuk, kdk = playback.compact(s)
    assert 10 < len(tk) <= 1000
    assert max(np.max(np.abs(np.interp(t, tk, kuk) - s.ku)),
               np.max(np.abs(np.interp(t, tk, kdk) - s.kd))) <= 5e-4


def test_ku_kd_points_are_at_most_1000():
    t = np.arange(0, 1e-8, playback.SOLVE_STEP)        # 5000 points of noise
    rng = np.random.default_rng(0)
    s = playback.Switching(t, rng.random(len(t)), rng.random(len(t)), 0)
    assert len(playback.compact(s)[0]) == 1000


# --- what the devices stand: vdd 1.08-1.65 V, iovdd up to 3.6 V, -40..125 C ----------

@pytest.mark.parametrize("iovdd,vdd,temp,ok", [
    (3.6, 1.2, 25.0, True), (3.61, 1.2, 25.0, False),
    (3.3, 1.08, 25.0, True), (3.3, 1.07, 25.0, False),
    (3.3, 1.65, 25.0, True), (3.3, 1.66, 25.0, False),
    (3.3, 1.2, 125.0, True), (3.3, 1.2, 125.1, False),
    (3.3, 1.2, -40.0, True), (3.3, 1.2, -40.1, False),
])
def test_supply_and_temperature_limits(iovdd, vdd, temp, ok):
    if ok:
        kit.check_supplies(iovdd, vdd, temp)
    else:
        with pytest.raises(kit.InputError, match="outside"):
            kit.check_supplies(iovdd, vdd, temp)


@pytest.mark.parametrize("tol,ok", [(0.1, True), (0.1001, False)])
def test_supply_tolerance_limit(tol, ok):
    if ok:
        measure.corner_conditions("sg13g2_IOPadIn", "min", 2.5, 1.2, 25.0, tol)
    else:
        with pytest.raises(kit.InputError, match="supply tolerance"):
            measure.corner_conditions("sg13g2_IOPadIn", "min", 2.5, 1.2, 25.0, tol)
