"""Every limit a message of tampad states is the value tampad.spec holds
(issue 36), as tests/test_survivors.py holds the limits the report states.

The messages are the IBIS Quality and lint messages, the errors that name a
limit, and the [Notes] text that states one.  Each is made here from
synthetic inputs (no ngspice run), its stated figure read back and compared
with tampad.spec: a figure written by hand, or scaled wrong (as issue 36's
mutant wrote the load-line warning as twice the gate), fails.  Facts beside
the limits that the same text states from tampad.spec (the measurement
levels, the standard fixture) are held too."""
from __future__ import annotations

import re
from functools import lru_cache
from types import SimpleNamespace

import numpy as np
import pytest

from tampad import spec
from tampad.characterise import arcs, measure, ngspice, windows
from tampad.kits import kit
from tampad.models import generate, ibis, merge, quality
from tampad.verify import arc_reference, kit_reference, liberty_check

import test_quality as tq
from conftest import CASES


def _pct(s: str) -> float:
    return float(s) / 100


def _per_vcc(h: tuple[str, str]) -> float:
    """(a voltage, the column's Vcc) -> the voltage in multiples of Vcc."""
    return float(h[0]) / float(h[1])


def _in(unit: float):
    """How a figure stated in a unit reads: _in(1e-12) for ps."""
    return lambda s: float(s) * unit


def _raised(fn, *args) -> str:
    """The message of the error fn(*args) raises."""
    try:
        fn(*args)
    except Exception as e:            # noqa: BLE001 -- any error: its text is read
        return str(e)
    raise AssertionError(f"{fn.__name__} raised nothing")


# --- IBIS Quality: each case of tests/cases/iq, and the [Package] limits -----------

@lru_cache(maxsize=None)
def _iq(name: str) -> str:
    p = CASES / "iq" / name
    return "\n".join(map(str, quality.check(p.read_text(), p)))


def _package() -> str:
    """Each [Package] value just past IQ 3.1.2's limit in max."""
    f = tq.ibis_file()
    for k, v in (("R_pkg", 11.0), ("L_pkg", 110e-9), ("C_pkg", 110e-12)):
        f.package[k]["max"] = v
    return "\n".join(map(str, quality.package_values(f)))


# --- the lint of the IBIS form --------------------------------------------------------

def _names() -> str:
    """Every name one character longer than IBIS allows it."""
    L = spec.NAME_LIMITS
    m = tq.model()
    m.name = "m" * (L["model"] + 1)
    f = tq.ibis_file(m)
    f.file_name = "f" * (L["file base"] + 1) + ".ibs"
    f.component = "c" * (L["component"] + 1)
    f.manufacturer = "a" * (L["manufacturer"] + 1)
    f.pins = [("p" * (L["pin_name"] + 1), "s" * (L["signal_name"] + 1),
               "o" * (L["model_name"] + 1))]
    f.selector = "x" * (L["selector"] + 1)
    f.selector_entries = [(m.name, "d" * (L["description"] + 1))]
    return "\n".join(ibis._name_problems(f))


def _extension() -> str:
    f = tq.ibis_file()
    f.file_name = "f." + "i" * (spec.NAME_LIMITS["file extension"] + 1)
    return "\n".join(ibis._name_problems(f))


def _sizes() -> str:
    m = tq.model()
    x = np.linspace(-3.3, 6.6, spec.MAX_IV_POINTS + 1)
    m.pulldown = tq._tab(x, x / tq.RON)
    t = np.linspace(0.0, 3e-9, spec.MAX_WAVE_POINTS + 1)
    w = m.waveforms[0]
    m.waveforms[0] = ibis.Waveform(w.edge, w.r_fixture, w.v_fixture,
                                   tq._tab(t, np.clip(t / 3e-9, 0, 1)))
    return "\n".join(ibis._size_problems(m))


# --- the merge: its refusals and its [Notes] -----------------------------------------

def _merge_iv() -> str:
    """A min corner zigzagging over 301 points: no 100 of them hold it."""
    x = np.linspace(-3.3, 6.6, 301)
    smooth = tq._tab(x, x / tq.RON)
    zigzag = tq._tab(x, 0.02 * (-1.0) ** np.arange(len(x)))
    return _raised(merge._iv_table, "Pulldown", "m",
                   {"typ": smooth, "min": zigzag, "max": smooth}, (3.3, 2.97, 3.63))


def _merge_wave() -> str:
    """Noise of 0.3 V on a 3.3 V edge at 450 points a corner: no 1000 of the
    1350 hold it."""
    rng = np.random.default_rng(36)
    ws = {}
    for k, c in enumerate(("typ", "min", "max")):
        t = np.linspace(0, 4e-9, 450) + k * 1e-12
        t[0] = 0.0
        v = 3.3 / (1 + np.exp(-(t - 1e-9) / 100e-12)) + 0.3 * rng.standard_normal(len(t))
        ws[c] = ibis.Waveform("rising", 50.0, 0.0, tq._tab(t, v))
    ms = {c: SimpleNamespace(name="m", waveforms=[w]) for c, w in ws.items()}
    return _raised(merge._waveforms, ms, merge._Grids())


def _merge_notes() -> str:
    grid = {"points": 100, "union": 250}
    return merge._miss_text({"iv": [grid], "iv_miss": 0.1, "waves": [],
                             "wave_miss": 0.0}) + "\n" + merge.FALLBACK_TEXT


# --- a single-corner file's [Notes] --------------------------------------------------

def _notes(pad: str) -> str:
    """generate.notes on a characterisation of the tests' own numbers: a
    resistive driver (where the pad drives), no window extended."""
    cond = measure.corner_conditions(pad, "typ", 3.3, 1.2)
    v = np.array([0.0, 3.3])
    drives = kit.pad(pad).drive
    ch = measure.Characterisation(
        cond, v, i_high=(v - 3.3) / 40 if drives else None,
        i_low=v / 40 if drives else None, i_off=0 * v, i_off_gnd=0 * v)
    return generate.notes(ch) + "\n" + generate.FALLBACK


def _driver_notes() -> str:
    # the pad without an enable: [Notes] state the second bench's tolerance
    return _notes("sg13g2_IOPadOut16mA")


def _receiver_notes() -> str:
    return _notes("sg13g2_IOPadIn")


def _vdd_times(s: str) -> float:
    """'-VDD', 'VDD', '2 VDD' -> -1, 1, 2 (generate.times_vdd)."""
    k = s.removesuffix("VDD").strip()
    return {"": 1.0, "-": -1.0}[k] if k in ("", "-") else float(k)


# --- the run-time errors that state a limit ------------------------------------------

def _supply_tol() -> str:
    return _raised(measure.corner_conditions, "sg13g2_IOPadOut16mA", "min", 3.3, 1.2,
                   25.0, 0.11)


def _core_supply() -> str:
    return _raised(kit.check_supplies, 3.3, 2.0, 25.0)


def _pad_supply() -> str:
    return _raised(kit.check_supplies, 4.0, 1.2, 25.0)


def _temperature() -> str:
    return _raised(kit.check_temperature, 150.0)


def _window() -> str:
    """A job that never settles: every window taken, then refused (no run:
    each deck's result is made here)."""
    job = windows.Job("never", 1e-9, lambda w: ["deck"], lambda res, w: "not settled")
    with pytest.MonkeyPatch.context() as mp:
        mp.setattr(ngspice, "run_many", lambda decks, **kw: [
            ngspice.Result(d, {}, {}, 0.0, 0.0) for d in decks])
        (o,) = windows.settle([job])
    return o.error


def _arc_settled() -> str:
    cond = measure.corner_conditions("sg13g2_IOPadOut16mA", "typ", 3.3, 1.2)
    r = ngspice.Result("arc", {**{t: 1e-10 for t in arcs.TIMED},
                               "v_high": 3.2, "v_low": 0.0}, {}, 0.0, 0.0)
    return arcs.unsettled(SimpleNamespace(name="arc"), r, cond, "pad")


def _arc_reference_settled() -> str:
    r = ngspice.Result("arc reference", {"v_high": 3.2, "v_low": 0.0}, {}, 0.0, 0.0)
    return _raised(arc_reference._judge, SimpleNamespace(name="arc reference"), r,
                   3.3, 1e-12)


def _offgrid() -> str:
    # one off-grid point given five times: too few distinct points
    with pytest.MonkeyPatch.context() as mp:
        mp.setattr(liberty_check, "LIB_OFFGRID", ((0, 0, 0.5, 0.5),) * 5)
        return _raised(liberty_check.offgrid_points,
                       arcs.arcs("sg13g2_IOPadOut16mA")[0])


def _kit_median() -> str:
    row = kit_reference.Row("typ", "c a->b", "cell_rise", np.array([1e-10]),
                            np.array([1e-12]), np.array([[0.5]]))
    return "\n".join(kit_reference.failures([row])) + "\n" + kit_reference.render([row])


# (what the message is, how it is made, the stated figure, how it reads, the spec)
STATED = [
    # IQ 2.1, the load line (IBISCHK's limits, issue 36's mutant)
    ("load line warning", lambda: _iq("iq2_1_load_line.ibs"),
     r"IBISCHK warns beyond (\S+) %", _pct, spec.IQ_LOAD_LINE_WARN),
    ("load line error", lambda: _iq("iq2_1_load_line.ibs"),
     r"errs beyond (\S+) %\)", _pct, spec.IQ_LOAD_LINE_ERROR),
    # IQ 3.1.2
    ("R_pkg", _package, r"R_pkg \S+ \S+ Ohm is outside 0 to (\S+) Ohm", float,
     spec.IQ_PKG_R),
    ("L_pkg", _package, r"L_pkg \S+ \S+ H is outside 0 to (\S+) H", float, spec.IQ_PKG_L),
    ("C_pkg", _package, r"C_pkg \S+ \S+ F is outside 0 to (\S+) F", float, spec.IQ_PKG_C),
    # IQ 5.3.2-5.3.5, in multiples of each column's own Vcc
    *[(f"sweep {c} from", lambda c=c: _iq(c), r"V, not (\S+) to \S+ V \(Vcc (\S+) V\)",
       _per_vcc, spec.IV_SWEEP[0])
      for c in ("iq5_3_2_sweep.ibs", "iq5_3_3_sweep.ibs", "iq5_3_4_sweep.ibs",
                "iq5_3_5_sweep.ibs")],
    *[(f"sweep {c} to", lambda c=c: _iq(c), r"V, not \S+ to (\S+) V \(Vcc (\S+) V\)",
       _per_vcc, want)
      for c, want in (("iq5_3_2_sweep.ibs", spec.IV_SWEEP[1]),
                      ("iq5_3_3_sweep.ibs", spec.IV_SWEEP[1]),
                      ("iq5_3_4_sweep.ibs", spec.IQ_CLAMP_REACH["POWER Clamp"]),
                      ("iq5_3_5_sweep.ibs", spec.IQ_CLAMP_REACH["GND Clamp"]))],
    *[(f"sweep {c} recommended", lambda c=c: _iq(c),
       r"IQ recommends up to (\S+) V \(Vcc (\S+) V\)",
       _per_vcc, spec.IV_SWEEP[1])
      for c in ("iq5_3_4_sweep_warning.ibs", "iq5_3_5_sweep_warning.ibs")],
    ("stair tread", lambda: _iq("iq5_3_6_stair.ibs"),
     r"at most (\S+) of their slope", float, spec.IQ_STAIR_TREAD),
    *[(f"zero {c}", lambda c=c: _iq(c), r"at Vcc \(limit (\S+) %\)", _pct,
       spec.IQ_ZERO_REL) for c in ("iq5_3_8_zero.ibs", "iq5_3_9_zero.ibs")],
    ("clamp leakage", lambda: _iq("iq5_3_10_leakage.ibs"), r"\(limit (\S+) A\)",
     float, spec.IQ_LEAK),
    ("double count", lambda: _iq("iq5_3_11_double.ibs"), r"\(median; limit (\S+)\)",
     float, spec.IQ_DOUBLE_COUNT),
    ("bend band low", lambda: _iq("iq5_3_14_bend_warning.ibs"),
     r"makes (\S+)-\S+ % of a bend", _pct, spec.IQ_BEND_BAND[0]),
    ("bend band high", lambda: _iq("iq5_3_14_bend_warning.ibs"),
     r"makes \S+-(\S+) % of a bend", _pct, spec.IQ_BEND_BAND[1]),
    ("bend points", lambda: _iq("iq5_3_14_bend_warning.ibs"),
     r"of a bend \(at least (\d+)\)", int, spec.IQ_BEND_POINTS),
    ("transition band low", lambda: _iq("iq5_4_2_points.ibs"),
     r"from its (\S+) % to its", _pct, spec.IQ_TRANSITION_BAND[0]),
    ("transition band high", lambda: _iq("iq5_4_2_points.ibs"),
     r"to its (\S+) % crossing", _pct, spec.IQ_TRANSITION_BAND[1]),
    ("transition points", lambda: _iq("iq5_4_2_points.ibs"),
     r"crossing \(at least (\d+)\)", int, spec.IQ_TRANSITION_POINTS),
    ("fixture end", lambda: _iq("iq5_4_4_fixture_end.ibs"),
     r"of Vcc \(limit (\S+) %\)", _pct, spec.IQ_FIXTURE_END),
    ("ramp dV", lambda: _iq("iq5_5_3_ramp_dv.ibs"), r"\(limit (\S+) %\)", _pct,
     spec.IQ_RAMP_DV),
    ("ramp dV span", lambda: _iq("iq5_5_3_ramp_dv.ibs"),
     r"V, (\S+) % of the I-V swing", _pct, spec.SLEW_HIGH - spec.SLEW_LOW),
    ("ramp dt", lambda: _iq("iq5_5_4_ramp_dt.ibs"), r"\(limit (\S+) %\)", _pct,
     spec.IQ_RAMP_DT),
    ("ramp dt low", lambda: _iq("iq5_5_4_ramp_dt.ibs"), r"crosses (\S+)-\S+ % in",
     _pct, spec.SLEW_LOW),
    ("ramp dt high", lambda: _iq("iq5_5_4_ramp_dt.ibs"), r"crosses \S+-(\S+) % in",
     _pct, spec.SLEW_HIGH),
    # the IBIS form
    ("line length", lambda: "\n".join(ibis._line_problems("x" * 200)),
     r"characters \(> (\d+)\)", int, spec.MAX_LINE),
    ("file base", _names, r"\[File Name\] \S+: base name of \d+ and extension of \d+ "
     r"characters \(> (\d+) or", int, spec.NAME_LIMITS["file base"]),
    ("file extension", _extension, r"characters \(> \d+ or > (\d+)\)", int,
     spec.NAME_LIMITS["file extension"]),
    *[(f"name {key}", _names, prefix + r" '\w+' has \d+ characters \(> (\d+)\)", int,
       spec.NAME_LIMITS[key])
      for key, prefix in (("component", r"^\[Component\]"),
                          ("manufacturer", r"^\[Manufacturer\]"),
                          ("pin_name", r"^\[Pin\] pin_name"),
                          ("signal_name", r"^\[Pin\] \w+: signal_name"),
                          ("model_name", r"^\[Pin\] \w+: model_name"),
                          ("selector", r"^\[Model Selector\] name"),
                          ("description", r"^\[Model Selector\] \w+: description of \w+"),
                          ("model", r"^\[Model\] name"))],
    ("I-V points", _sizes, r"\[Pulldown\] has \d+ points \(> (\d+)\)", int,
     spec.MAX_IV_POINTS),
    ("waveform points", _sizes, r"Waveform\] has \d+ points \(> (\d+)\)", int,
     spec.MAX_WAVE_POINTS),
    # the merge
    ("merge I-V", _merge_iv, r"of the I-V tolerance \(limit (\S+)\)", float,
     spec.MERGE_LIMIT),
    ("merge waveform", _merge_wave, r"of its swing \(limit (\S+)\)", float,
     spec.MERGE_WAVE_LIMIT),
    ("merge notes I-V rel", _merge_notes, r"the larger of (\S+) % and", _pct,
     spec.IV_REL),
    ("merge notes I-V abs", _merge_notes, r"% and (\S+) uA\.", _in(1e-6),
     spec.IV_ABS),
    ("merge notes fixture", _merge_notes, r"the standard (\S+) Ohm pair", float,
     spec.R_FIXTURE),
    # a single-corner file's [Notes]
    ("notes bench rel", _driver_notes, r"within (\S+) % or \S+ uA at every", _pct,
     spec.BENCH_REL),
    ("notes bench abs", _driver_notes, r"within \S+ % or (\S+) uA at every",
     _in(1e-6), spec.BENCH_ABS),
    ("notes delay level", _driver_notes, r"time zero is the (\S+) % point", _pct,
     spec.DELAY_LEVEL),
    ("notes fixture", _driver_notes, r"the standard (\S+) Ohm pair first", float,
     spec.R_FIXTURE),
    ("notes probe step", _driver_notes, r"first runs at a (\S+) ps step",
     _in(1e-12), spec.WAVE_PROBE_STEP),
    ("notes window floor", _driver_notes, r"in a window of (\S+) ns or",
     _in(1e-9), spec.WAVE_WINDOW_MIN),
    ("notes time constants", _driver_notes, r"ns or (\S+) time constants", float,
     spec.SETTLE_TAUS),
    ("notes step points", _driver_notes, r"fastest feature over (\d+) points", int,
     spec.STEP_POINTS),
    ("notes step max", _driver_notes, r"points, at most (\S+) ps,",
     _in(1e-12), spec.WAVE_STEP_MAX),
    ("notes window margin", _driver_notes, r"a window (\S+) times the time", float,
     spec.WAVE_MARGIN),
    ("notes settled", _driver_notes, r"come within (\S+) % of its swing", _pct,
     spec.WAVE_SETTLED),
    ("notes extensions", _driver_notes, r"at most (\d+) times\.", int,
     spec.WINDOW_EXTENSIONS),
    ("notes fallback low", _driver_notes, r"outside (\S+)\.\.\S+ on that edge", float,
     spec.K_BOUNDS[0]),
    ("notes fallback high", _driver_notes, r"outside \S+\.\.(\S+) on that edge", float,
     spec.K_BOUNDS[1]),
    ("notes fallback fixture", _driver_notes, r"carries the standard (\S+) Ohm pair",
     float, spec.R_FIXTURE),
    ("notes sweep from", _driver_notes, r"both swept from (-?\d*\s?VDD) to", _vdd_times,
     spec.IV_SWEEP[0]),
    ("notes sweep to", _driver_notes, r"both swept from \S+ to (\d*\s?VDD)\.", _vdd_times,
     spec.IV_SWEEP[1]),
    ("notes receiver sweep", _receiver_notes, r"found on a (\S+) mV sweep",
     _in(1e-3), spec.VIN_SWEEP),
    ("notes receiver fine", _receiver_notes, r"again on a (\S+) uV sweep",
     _in(1e-6), spec.VIN_FINE),
    # errors
    ("supply tolerance", _supply_tol, r"is outside 0\.\.(\S+) ", float,
     spec.SUPPLY_TOL_MAX),
    ("core supply low", _core_supply, r"core devices stand \((\S+)\.\.\S+ V\)", float,
     spec.VDD_RANGE[0]),
    ("core supply high", _core_supply, r"core devices stand \(\S+\.\.(\S+) V\)", float,
     spec.VDD_RANGE[1]),
    ("pad supply", _pad_supply, r"vdd=\S+\.\.(\S+) V\)", float, spec.IOVDD_MAX),
    ("temperature low", _temperature, r"range \((\S+)\.\.\S+ C\)", float,
     spec.TEMP_RANGE[0]),
    ("temperature high", _temperature, r"range \(\S+\.\.(\S+) C\)", float,
     spec.TEMP_RANGE[1]),
    ("window extensions", _window, r"the rule allows (\d+)", int, spec.WINDOW_EXTENSIONS),
    ("arc settled", _arc_settled, r"\(more than (\S+) of", float, spec.SETTLED),
    ("arc reference settled", _arc_reference_settled, r"\(at most (\S+)%\)", _pct,
     spec.SETTLED),
    ("off-grid points", _offgrid, r"the check asks for (\d+)", int,
     spec.LIB_OFFGRID_POINTS),
    ("kit median failure", _kit_median, r"> (\S+) %", _pct, spec.MEDIAN_REL),
    ("kit median render", _kit_median, r"median \|error\| <= (\S+) %", _pct,
     spec.MEDIAN_REL),
]


@pytest.mark.parametrize("make,pattern,read,want", [s[1:] for s in STATED],
                         ids=[s[0] for s in STATED])
def test_each_limit_a_message_states_is_the_spec(make, pattern, read, want):
    text = make()
    hits = re.findall(pattern, text, re.M)
    assert hits, f"no '{pattern}' in:\n{text}"
    for h in hits:
        assert read(h) == pytest.approx(want, rel=1e-9, abs=1e-12), (pattern, h)
