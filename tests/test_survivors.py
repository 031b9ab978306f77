"""Issues 31's and 36's surviving mutants, each killed here by a cheap test
on synthetic inputs (no ngspice run, no session fixture).  The mutant each
test kills is kept as a patch under tests/cases/mutants/, and
tests/test_mutants.py applies it to a scratch copy and sees this test fail
there.

"Worst" values are picked from unequal inputs given in both orders, so that
min in place of max, or a dropped abs or sign, changes the pick."""
from __future__ import annotations

import re
from types import SimpleNamespace

import numpy as np
import pytest

from tampad import spec
from tampad.characterise import decks, ledger, measure, ngspice
from tampad.kits import kit
from tampad.models import generate, ibis, merge, playback, quality, variants
from tampad.verify import check, loads, report
from tampad.verify.check import Row

from conftest import CASES
from test_quality import RON, _iv, _tab, model

PAD = "sg13g2_IOPadOut30mA"


def _typ(iovdd: float = 3.3) -> measure.Conditions:
    return measure.corner_conditions(PAD, "typ", iovdd, 1.2, 25.0)


# --- the report's worst delay and slew ----------------------------------------------

def _edge(what, rel, variant="line", gated=True):
    # transistor 100 ps: model 100 (1 + rel) ps
    return Row(what, 100e-12, 100e-12 * (1 + rel), 5e-12, "s", variant=variant,
               gated=gated)


# The most negative error is the largest in size: abs() picks it, a plain
# max picks the positive one and min the smallest in size.
DELAYS = [_edge("a delay rise", -0.0322), _edge("b delay fall", 0.0113),
          _edge("c delay rise", 0.0051)]
SLEWS = [_edge("a slew rise", 0.0071), _edge("b slew fall", -0.0012),
         _edge("c slew rise", 0.0412)]
# the std variant of each load, information only
STDS = [_edge("a delay rise", -0.0104, "std", False),
        _edge("b delay fall", 0.0456, "std", False),
        _edge("c delay rise", -0.0623, "std", False)]


@pytest.mark.parametrize("order", [1, -1], ids=["as-listed", "reversed"])
def test_the_reports_worst_delay_and_slew_are_the_largest_in_size(order):
    rows = [(r, "ok") for r in (DELAYS + SLEWS + STDS)[::order]]
    text = "\n".join(report._playback("p", 3.3, "typ", rows))
    assert "Worst delay: -3.22 % (a delay rise, line); with the std variant for " \
           "every load it would be -6.23 % (c delay rise)." in text, text
    assert "Worst slew: +4.12 % (c slew rise, line)" in text, text


@pytest.mark.parametrize("order", [1, -1], ids=["as-listed", "reversed"])
def test_the_summarys_worst_is_the_row_nearest_its_limit(order):
    """I-V rows: the worst is the largest |error| / limit, of either sign."""
    rows = [Row("pu 1", 1e-3, 1e-3 - 45e-6, 50e-6, "A", keyword="[Pullup]"),
            Row("pu 2", 1e-3, 1e-3 + 20e-6, 50e-6, "A", keyword="[Pullup]"),
            Row("pu 3", 1e-3, 1e-3 - 5e-6, 50e-6, "A", keyword="[Pullup]")][::order]
    text = "\n".join(report._summary({("p", 3.3, "typ"): [(r, "ok") for r in rows]}))
    assert "0.90 of limit (-4.50 %)" in text, text


# --- the report's prose limits against tampad.spec ----------------------------------

def _rendered() -> str:
    ref = SimpleNamespace(load=1e-12, edge="rise", variant="std", liberty=100e-12,
                          transistor=101e-12, model=102e-12, rel=0.02)
    drive = SimpleNamespace(pad="p", rating=30e-3, source=31e-3, sink=29e-3,
                            rel=lambda w: {"source": 1 / 30, "sink": -1 / 30}[w])
    data = {"reference": {("p", "typ"): [ref]}, "drive": [drive],
            "patterns": {("p", 3.3, "typ"): [("l", 1e-9, 0, 1e-12)]},
            "steps": [("s", "l", 1e-12, 0.5)],
            "bench": {"p": {(3.3, "ipad"): 0.1, (3.3, "ignd"): 0.2}},
            "own_fixtures": {("p", 3.3): _edge("a delay rise", 0.001)},
            "kukd": {("p", 3.3, "typ", "std", "rising"): (0.0, 1.0, 0.0, 1.0, 0, 0)},
            "merge": {"p": {(3.3, "typ", "Pullup"): 0.1}}, "stats": ngspice.Stats()}
    return report.render(data)


def _pct(s: str) -> float:
    return float(s) / 100


# (the stated figure in the report, how it reads, the spec's value)
STATED = [
    (r"delay and (\S+)-\S+ % slew", _pct, spec.SLEW_LOW),
    (r"delay and \S+-(\S+) % slew", _pct, spec.SLEW_HIGH),
    (r"slew max\((\S+) %, \S+ ps\)", _pct, spec.DELAY_REL),
    (r"slew max\(\S+ %, (\S+) ps\)", lambda s: float(s) * 1e-12, spec.DELAY_ABS),
    (r"I-V max\((\S+) %, \S+ uA\) half", _pct, spec.IV_REL),
    (r"I-V max\(\S+ %, (\S+) uA\) half", lambda s: float(s) * 1e-6, spec.IV_ABS),
    (r"thresholds (\S+) mV", lambda s: float(s) * 1e-3, spec.VIN_ABS),
    (r"supplies x (\S+),", lambda s: 1 - float(s), spec.SUPPLY_TOL),
    (r"\(\S+, x (\S+),", lambda s: float(s) - 1, spec.SUPPLY_TOL),
    (r"within (\S+) % of the rating", _pct, spec.RATING_REL),
    (r"at most (\S+) times", int, spec.WINDOW_EXTENSIONS),
    (r"over (\S+) points", int, spec.STEP_POINTS),
    (r"points, within (\S+)-\S+ ps", lambda s: float(s) * 1e-12, spec.STEP_MIN),
    (r"points, within \S+-(\S+) ps", lambda s: float(s) * 1e-12, spec.STEP_MAX),
    (r"(\S+)x finer", int, spec.STEP_FINER),
    (r"units of max\((\S+) ps", lambda s: float(s) * 1e-12, spec.STEP_ABS),
    (r"units of max\(\S+ ps, (\S+) %\)", _pct, spec.STEP_REL),
    (r"\|model vs Liberty\| <= (\S+) %", _pct, spec.MEDIAN_REL),
    (r"the limit max\((\S+) %, \S+ uA\)", _pct, spec.BENCH_REL),
    (r"the limit max\(\S+ %, (\S+) uA\)", lambda s: float(s) * 1e-6, spec.BENCH_ABS),
    (r"own fixtures \(limit (\S+) %\)", _pct, spec.FIXTURE_REL),
    (r"Bound: (-?[\d.]+)\.\.", float, spec.K_BOUNDS[0]),
    (r"Bound: -?[\d.]+\.\.([\d.]+) ", float, spec.K_BOUNDS[1]),
    (r"aims at (\S+) within", float, spec.MERGE_AIM),
    (r"IBIS's (\S+) points", int, spec.MAX_IV_POINTS),
    (r"refuses above (\S+);", float, spec.MERGE_LIMIT),
    # two facts beside the limits, each from where the code sets it: the c2p
    # ramp's 10-90 % part (the Liberty's input transition) and the Ku/Kd grid
    (r"at (\S+) ns input transition", lambda s: float(s) * 1e-9, 0.8 * decks.C2P_RAMP),
    (r"Solved on a (\S+) ps grid", lambda s: float(s) * 1e-12, playback.SOLVE_STEP),
    # CI's budget: the ledger's plan, its limit, the cores and the hour
    (r"the ledger plans (\S+) of", float, round(ledger.planned_seconds(
        spec.CI_LEDGER, spec.CI_PYTHON_S, spec.CI_CORES) / 60, 1)),
    (r"plans \S+ of (\S+) minutes", float, ledger.plan_minutes()),
    (r"minutes on (\S+) cores \(CI", int, spec.CI_CORES),
    (r"CI ends within (\S+)\)", int, spec.CI_MINUTES),
]


@pytest.mark.parametrize("pattern,read,want", STATED, ids=[s[0] for s in STATED])
def test_each_limit_the_report_states_is_the_spec(pattern, read, want):
    hits = re.findall(pattern, _rendered())
    assert hits, f"the report states no '{pattern}'"
    for h in hits:
        assert read(h) == pytest.approx(want, rel=1e-9), (pattern, h)


# --- IQ 5.1.2: C_comp is positive ---------------------------------------------------

@pytest.mark.parametrize("col", ["typ", "min", "max"])
@pytest.mark.parametrize("v,ok", [(0.0, False), (1e-18, True)])
def test_c_comp_zero_in_one_column_is_an_error(col, v, ok):
    m = ibis.Model(name="m")
    m.c_comp = {"typ": 2e-12, "min": 1e-12, "max": 3e-12, col: v}
    got = [(p.check, p.severity) for p in quality.c_comp_positive(m)]
    assert got == ([] if ok else [("5.1.2", quality.ERROR)])


# --- IQ 5.3.7's message names the first falling step -------------------------------

def test_the_monotonic_message_names_the_first_falling_step():
    m = model()
    x = _iv()
    y = x / RON
    y[5] = y[4] - 1e-3      # the first step down: from x[4] to x[5]
    y[20] = y[19] - 2e-3    # a second, larger
    m.pulldown = _tab(x, y)
    (p,) = quality.monotonic(m)
    assert (f"falls from {quality.fmt(y[4])} A at {quality.fmt(x[4])} V to "
            f"{quality.fmt(y[5])} A at {quality.fmt(x[5])} V") in p.text, p.text
    assert "and at 1 more steps" in p.text, p.text


# --- [Model Spec] rows keep their own names -----------------------------------------

def test_model_spec_rows_are_read_under_their_own_names():
    """IBIS names are case-blind: each row is kept as SPEC_NAMES spells it,
    a name tampad does not know (a later IBIS version's) as written."""
    body = [(10, "[Model Spec]"), (11, "VMEAS 1.65 1.5 1.8"),
            (12, "S_overshoot_high 3.63 3.3 3.96"),
            (13, "D_Overshoot_High 3.73 3.4 3.96"),
            (14, "Future_row 1.0 2.0 3.0")]
    got = ibis._read_spec(body)
    assert list(got) == ["Vmeas", "S_overshoot_high", "D_overshoot_high", "Future_row"]
    assert got["D_overshoot_high"] == {"typ": 3.73, "min": 3.4, "max": 3.96}
    assert got["Future_row"] == {"typ": 1.0, "min": 2.0, "max": 3.0}


# --- the supply tolerance: 0 allowed (README), below 0 refused ---------------------

@pytest.mark.parametrize("tol,ok", [(0.0, True), (-0.001, False),
                                    (spec.SUPPLY_TOL_MAX, True),
                                    (spec.SUPPLY_TOL_MAX + 0.001, False)])
def test_supply_tolerance_from_zero_to_its_max(tol, ok):
    if ok:
        c = measure.corner_conditions(PAD, "min", 3.3, 1.2, 25.0, tol=tol)
        assert c.iovdd == pytest.approx(3.3 * (1 - tol))
    else:
        with pytest.raises(kit.InputError, match="supply tolerance"):
            measure.corner_conditions(PAD, "min", 3.3, 1.2, 25.0, tol=tol)


# --- sweep ends on whole mV -------------------------------------------------------

@pytest.mark.parametrize("iovdd", [3.3337, 1.8123])
def test_sweep_ends_are_on_whole_mv(iovdd):
    lo, hi = measure.iv_range(_typ(iovdd))
    for v in (lo, hi):
        assert v == round(v, 3), v
    # and within half a mV of the span's -S .. 2 S, S the max corner's iovdd
    s = iovdd * (1 + spec.SUPPLY_TOL)
    assert lo == pytest.approx(min(-s, iovdd - 2 * s), abs=0.5e-3)
    assert hi == pytest.approx(max(2 * s, iovdd + s), abs=0.5e-3)


# --- the C_comp deck: biased at iovdd/2, and a sanity bound of 100 pF --------------

@pytest.mark.parametrize("iovdd", [3.3, 1.8])
def test_c_comp_deck_is_biased_at_half_iovdd(iovdd):
    text = measure.ccomp_deck(_typ(iovdd)).text
    (bias,) = re.findall(r"^Vpad pad 0 dc (\S+) ac 1$", text, re.M)
    assert float(bias) == pytest.approx(iovdd / 2)


def _dc_with_c_comp(c: float):
    cond = _typ()
    batch = measure.dc_plan(cond)
    v = np.linspace(-3.3, 6.6, 11)
    iv = {"iv.txt": {"v-sweep": v, "ipad": v * 1e-3, "ignd": v * 1e-6}}
    res = [ngspice.Result(d.name, {}, iv, 0, 0) for d in batch[:-1]]
    res.append(ngspice.Result(batch[-1].name, {"ccomp": c}, {}, 0, 0))
    return batch, measure._dc(cond, batch, res)


@pytest.mark.parametrize("c,ok", [(99e-12, True), (101e-12, False), (150e-12, False),
                                  (1e-18, True), (0.0, False), (-1e-15, False)])
def test_c_comp_above_100_pf_is_refused_naming_its_deck(c, ok):
    """A C_comp beyond 100 pF, or not above 0, is no pad's capacitance: a
    broken run, refused with the deck's name."""
    if ok:
        assert _dc_with_c_comp(c)[1].c_comp == c
        return
    with pytest.raises(ngspice.SimulationError) as e:
        _dc_with_c_comp(c)
    assert f"deck '{measure.ccomp_deck(_typ()).name}'" in str(e.value)


# --- Ku/Kd at K_BOUNDS' ends -------------------------------------------------------

@pytest.mark.parametrize("which", ["ku", "kd"])
@pytest.mark.parametrize("end", [0, 1])
@pytest.mark.parametrize("past,ok", [(0.0, True), (1e-9, False)])
def test_k_exactly_at_the_bound_is_within(which, end, past, ok):
    lo, hi = spec.K_BOUNDS
    k = (lo - past) if end == 0 else (hi + past)
    t = np.linspace(0, 1e-9, 5)
    ks = {"ku": np.array([0, 0.5, 1, 1, 1.0]), "kd": np.array([1, 0.5, 0, 0, 0.0])}
    ks[which][2] = k
    assert playback.k_within(playback.Switching(t, ks["ku"], ks["kd"], 0)) == ok


# --- the waveform merge aims at a fraction of each corner's swing ------------------

def _waves(shift: float, noise: float = 0.0) -> dict[str, ibis.Waveform]:
    """Three corners' rising edges, 0 to 3.3 V, 450 points each on grids that
    share no time but 0, their 50 % times apart by `shift`."""
    rng = np.random.default_rng(31)
    out = {}
    for k, c in enumerate(("typ", "min", "max")):
        t = np.linspace(0, 4e-9, 450) + k * 1e-12
        t[0] = 0.0
        v = 3.3 / (1 + np.exp(-(t - 1e-9 - k * shift) / 100e-12))
        v = v + noise * rng.standard_normal(len(t))
        out[c] = ibis.Waveform("rising", 50.0, 0.0,
                               ibis.Table(t, {"typ": v, "min": None, "max": None}))
    return out


def test_a_smooth_waveform_merge_takes_fewer_points_within_the_aim():
    tab, st = merge._wave_table("m", 3, _waves(20e-12))
    assert st["union"] > spec.MAX_WAVE_POINTS >= st["points"]
    assert st["miss"] <= spec.MERGE_WAVE_AIM
    assert st["points"] < 300


def test_a_refused_waveform_merge_names_its_waveform_number():
    """Waveforms count from 1, as a reader of the file counts them: the second
    is refused (noise of 0.3 V on a 3.3 V edge, 1348 points: no 1000 of them
    hold it)."""
    good, bad = _waves(20e-12), _waves(20e-12, noise=0.3)
    ms = {c: SimpleNamespace(name="m", waveforms=[good[c], bad[c]]) for c in good}
    with pytest.raises(merge.MergeError, match=r"\[Model\] m: waveform 2 \(rising, "
                                               r"R_fixture 50 Ohm\)"):
        merge._waveforms(ms, merge._Grids())


# --- [Notes]: the windows extended, in the plural -----------------------------------

def test_extended_windows_say_doubling_and_doublings():
    ch = SimpleNamespace(windows=[("rising 50g: x", 24e-9, 2), ("falling 50v: y", 12e-9, 0),
                                  ("falling 75m: z", 6e-9, 1)])
    assert generate._extended(ch) == (
        "these needed longer windows: rising 50g, 24 ns (2 doublings); "
        "falling 75m, 6 ns (1 doubling)")


# --- the c2p edges: 50 % at t50, the ramp's corners either side ---------------------

def _crossing(points, level):
    t, v = np.array(points).T
    return float(np.interp(level, v, t)) if v[-1] > v[0] else \
        float(np.interp(-level, -v, t))


@pytest.mark.parametrize("v_from,v_to", [(0.0, 1.2), (1.2, 0.0)])
def test_the_c2p_edge_crosses_50_percent_at_t50(v_from, v_to):
    t50, ramp = 2e-9, decks.C2P_RAMP
    pts = decks.edge_points(v_from, v_to, t50)
    assert pts == [(0.0, v_from), (t50 - ramp / 2, v_from), (t50 + ramp / 2, v_to)]
    lo, hi = min(v_from, v_to), max(v_from, v_to)
    assert _crossing(pts, lo + 0.5 * (hi - lo)) == pytest.approx(t50, abs=1e-16)
    t20, t80 = (_crossing(pts, lo + f * (hi - lo)) for f in (0.2, 0.8))
    assert abs(t80 - t20) == pytest.approx(0.6 * ramp, abs=1e-16)


def test_the_c2p_pulse_has_its_corners_half_a_ramp_around_each_edge():
    ramp = decks.C2P_RAMP
    text = decks.pulse_pwl(0.0, 1.2, 2e-9, 5e-9)
    nums = [float(x) for x in text.replace("pwl(", " ").replace(")", " ").split()
            if x != "+"]
    assert nums == pytest.approx([0.0, 0.0, 2e-9 - ramp / 2, 0.0, 2e-9 + ramp / 2, 1.2,
                                  5e-9 - ramp / 2, 1.2, 5e-9 + ramp / 2, 0.0], abs=1e-18)


# --- each variant's fixtures as README's table states them --------------------------

def _readme_fixture(s: str, vdd: float) -> measure.Fixture:
    m = re.fullmatch(r"(\d+) (k|M)?Ω to (0|VDD|VDD/2)( with 1 pF)?", s.strip())
    assert m, s
    r = float(m.group(1)) * {None: 1, "k": 1e3, "M": 1e6}[m.group(2)]
    v = {"0": 0.0, "VDD": vdd, "VDD/2": vdd / 2}[m.group(3)]
    return measure.Fixture(r, v, 1e-12 if m.group(4) else 0.0)


def _readme_table(vdd: float) -> dict:
    from conftest import ROOT
    out = {}
    for ln in (ROOT / "README.md").read_text().splitlines():
        m = re.fullmatch(r"\| `(\w+)`( \(default\))? \| [^|]+ \| ([^|]+) \| ([^|]+) \|", ln)
        if not m or "Ω" not in m.group(3):
            continue
        rise = tuple(_readme_fixture(s, vdd) for s in m.group(3).split(";"))
        fall = rise if m.group(4).strip() == "the same" else \
            tuple(_readme_fixture(s, vdd) for s in m.group(4).split(";"))
        out[m.group(1)] = (rise, fall)
    return out


@pytest.mark.parametrize("vdd", [3.3, 1.8])
def test_each_variants_fixtures_are_readmes(vdd):
    want = _readme_table(vdd)
    got = {v.key: (tuple(v.rising), tuple(v.falling)) for v in variants._variants(vdd)}
    assert len(want) == 8 and got == want


# --- the load deck's settling samples -----------------------------------------------

def test_the_load_decks_settling_samples_sit_where_the_check_reads_them():
    """The settled level is read 0.1 ns before the end (gear integration may
    land a hair short of the end itself); each settling sample is compared
    with the same node 5 % of the half period earlier.  A later or earlier
    sample would judge settling on another part of the tail."""
    cond = measure.Conditions("sg13g2_IOPadInOut30mA", "typ", 3.3, 1.2, 25.0)
    half = 20e-9
    text = check.load_deck(cond, loads.capacitor(2e-12),
                           check.transistor_driver(cond, half), "t", half, 10e-12).text
    t_r, t_f, t_stop = check.times(half)
    at = {m: float(v) for m, v in re.findall(r"^meas tran p0_(\w+) find v\(\S+\) at=(\S+)$",
                                             text, re.M)}
    assert at["v2"] == pytest.approx(t_stop - 0.1e-9, rel=1e-9)
    assert at["s1"] == pytest.approx(t_f - 0.05 * half, rel=1e-9)
    assert at["s2"] == pytest.approx(t_stop - 0.1e-9 - 0.05 * half, rel=1e-9)


# --- the settling verdict: each of its four terms, moved either way (issue 36) ---------

# A probe's levels as ngspice measures them in the check's load deck: DC high
# dh and low dl, 1.2 V apart from v0 (so its swing is 1.2 V, not 1: a verdict
# that forgot the swing would show), and every sample at its DC level.
SETTLED_PROBE = {"v0": 0.2, "v1": 1.4, "v2": 0.2, "b1": 1.4, "s1": 1.4, "s2": 0.2,
                 "dh": 1.4, "dl": 0.2}


def _term(term: str, d: float) -> dict:
    """The probe with one term of the verdict d volts off and the others at 0:
    off before the falling edge (b1 - dh) and at the end (v2 - dl), each flat
    (its earlier sample where it is); moved over the last 5 % of a half
    (b1 - s1, v2 - s2), each at its DC level."""
    m = dict(SETTLED_PROBE)
    if term == "off b1":
        m["b1"] = m["s1"] = m["dh"] + d
    elif term == "off v2":
        m["v2"] = m["s2"] = m["dl"] + d
    elif term == "moved b1":
        m["s1"] = m["b1"] - d
    else:
        m["s2"] = m["v2"] - d
    return m


@pytest.mark.parametrize("term", ["off b1", "off v2", "moved b1", "moved v2"])
@pytest.mark.parametrize("sign", [1, -1], ids=["up", "down"])
@pytest.mark.parametrize("k,ok", [(0.99, True), (1.01, False)],
                         ids=["inside", "past"])
def test_each_term_of_the_settling_verdict_holds_either_sign(term, sign, k, ok):
    """Just inside SETTLED of the swing passes, just past it fails, whichever
    way the probe lies off its level or moves: a term that lost its abs()
    takes a probe off or moving the other way as settled."""
    load = loads.read(CASES / "loads" / "lumped_10p.cir")
    tag = load.probes[0].tag
    m = _term(term, sign * k * spec.SETTLED * 1.2)
    r = ngspice.Result("synthetic", {f"{tag}_{n}": v for n, v in m.items()}, {}, 0.0, 0.0)
    assert (check.unsettled(load, r) is None) == ok, m


# --- the report's other "worst" and extremes, each from unequal inputs in both orders -

ORDERS = pytest.mark.parametrize("order", [1, -1], ids=["as-listed", "reversed"])


@ORDERS
def test_the_reports_ku_kd_extremes_are_the_lowest_and_highest(order):
    kukd = [(("p", 3.3, "typ", "line", "rising"), (-0.10, 1.05, 0.02, 1.00, 0, 0)),
            (("p", 3.3, "min", "std", "falling"), (0.01, 1.00, -0.21, 1.01, 0, 0)),
            (("p", 3.3, "max", "light", "rising"), (0.00, 1.00, -0.05, 1.17, 0, 0))]
    text = report.render({"kukd": dict(kukd[::order])})
    assert "| p | 3.3 V | -0.210 | min std falling | 1.170 | max light rising |" in text, text


@ORDERS
def test_the_reports_worst_merge_miss_is_the_largest(order):
    w = [((3.3, "typ", "Pullup"), 0.1), ((3.3, "min", "Pulldown"), 0.4),
         ((2.5, "max", "GND Clamp"), 0.2)]
    text = report.render({"merge": {"p": dict(w[::order])}})
    assert "| p | 0.400 | 3.3 V nominal, min, [Pulldown] |" in text, text


def _iv_row(what, err, kw="[Pullup]"):
    return Row(what, 1e-3, 1e-3 + err, 50e-6, "A", keyword=kw)


# out of tolerance: -90 uA (1.8 of the limit), +60 uA (1.2), -55 uA (1.1)
OUT = [_iv_row("pu 1", 60e-6), _iv_row("pu 2", -90e-6), _iv_row("pu 3", -55e-6)]


@ORDERS
def test_the_reports_worst_fault_row_is_the_farthest_past_its_limit(order):
    rows = (OUT + [_iv_row("pu 4", 10e-6)])[::order]
    text = report.render({"faults": {"f": (rows, {"[Pullup]"}, set())}})
    assert "| f | [Pullup] (must fail) | 3 of 4 | -9.00 % (pu 2) |" in text, text


@ORDERS
def test_the_reports_worst_swapped_row_is_the_farthest_past_its_limit(order):
    text = report.render({"swap": {"p": {"min": OUT[::order]}}})
    assert "- p at 3.3 V, played at min: 3 rows out, worst pu 2 -9.00 %" in text, text


# --- the merge's worst miss: the largest over the corners, of either sign ----------

@ORDERS
def test_the_merges_miss_is_the_largest_over_the_corners_of_either_sign(order):
    """On a grid of the two ends only, a corner with a bump of 0.3 above its
    line misses by 0.3 (the grid's value below its own), one with a dip of 0.1
    by 0.1, a flat one not at all: the miss is 0.3, whichever corner comes
    first."""
    x = np.linspace(0.0, 1.0, 11)
    bump, dip, flat = np.zeros(11), np.zeros(11), np.zeros(11)
    bump[5], dip[5] = 0.3, -0.1
    tol = [lambda o: np.full_like(o, 1.0)] * 3
    grid, _, miss = merge._common([x] * 3, [bump, dip, flat][::order], tol, 2, 0.02)
    assert list(grid) == [0.0, 1.0]
    assert miss == pytest.approx(0.3)


# --- the I-V check's worst point: the largest |error| / limit ----------------------

@ORDERS
def test_the_iv_checks_worst_point_is_the_largest_error_of_either_sign(order):
    """A receiver's two clamp halves; below VDD/2 the model misses by -150 uA
    (3 limits) at one point and +100 uA (2 limits) at another, swapped between
    the orders: the row is the -150 uA point."""
    from tampad.verify import check
    v = np.linspace(-3.3, 6.6, 12)
    it = np.full(12, 1e-3)
    err = np.zeros(12)
    err[[1, 3][::order]] = (-150e-6, 100e-6)
    res = [ngspice.Result(n, {}, {"iv.txt": {"v-sweep": v, "ipad": i}}, 0, 0)
           for n, i in (("t", it), ("m", it + err))]
    rows = check.iv_rows(SimpleNamespace(iovdd=3.3), res, None, ("off",))
    (below,) = [r for r in rows if "below" in r.what]
    assert below.error == pytest.approx(-150e-6)
    assert f"at {v[[1, 3][::order][0]]:+.4f} V" in below.note


# --- the weaker pads' own pairs, as README's "The weaker pads" states them ----------

def _fx(r, where, vdd, c=0.0):
    return measure.Fixture(r, {"g": 0.0, "v": vdd, "m": vdd / 2}[where], c)


@pytest.mark.parametrize("vdd", [3.3, 1.8])
def test_the_16ma_pads_own_pairs_are_readmes(vdd):
    """README: pulldown falling 50 Ohm to ground with 75 Ohm to VDD/2;
    pulldown_weak falling 50 Ohm to VDD with 100 Ohm to ground; pulldown_weak
    rising 500 Ohm and 1 kOhm to ground with 1 pF each; light rising 50 Ohm
    to VDD with 500 Ohm to ground; line rising (the corner study) 200 Ohm to
    ground with 200 Ohm to VDD/2.  Every other edge keeps the 30 mA pair, and
    the 30 mA Out pad keeps them all."""
    own = {("pulldown", "falling"): (_fx(50, "g", vdd), _fx(75, "m", vdd)),
           ("pulldown_weak", "falling"): (_fx(50, "v", vdd), _fx(100, "g", vdd)),
           ("pulldown_weak", "rising"): (_fx(500, "g", vdd, 1e-12),
                                         _fx(1000, "g", vdd, 1e-12)),
           ("light", "rising"): (_fx(50, "v", vdd), _fx(500, "g", vdd)),
           ("line", "rising"): (_fx(200, "g", vdd), _fx(200, "m", vdd))}
    base = {v.key: v for v in variants._variants(vdd)}
    for v in variants.variants(vdd, "sg13g2_IOPadOut16mA"):
        for e in ("rising", "falling"):
            want = own.get((v.key, e), getattr(base[v.key], e))
            assert tuple(getattr(v, e)) == want, (v.key, e)
    assert variants.variants(vdd, "sg13g2_IOPadOut30mA") == list(base.values())
