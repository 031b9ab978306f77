"""The IBIS writer, reader and lint on synthetic files: several load-class
[Model]s of one pad behind a [Model Selector], C_fixture, and the IBIS 7.x
name-length and table-size limits. No simulator is needed."""
from __future__ import annotations

import numpy as np
import pytest

from tampad.models import ibis
from tampad.models.ibis import IbisError

VDD = 3.3
PAD = "synthetic_pad"
NA3 = {"min": None, "max": None}
# (model, description, [(edge, R_fixture, V_fixture, C_fixture)])
CLASSES = [
    ("synthetic_pad_std", "50 Ohm to 0 V and to VDD",
     [("rising", 50.0, 0.0, 0.0), ("rising", 50.0, VDD, 0.0),
      ("falling", 50.0, 0.0, 0.0), ("falling", 50.0, VDD, 0.0)]),
    ("synthetic_pad_cap", "1 kOhm to 0 V and to VDD with 1 pF",
     [("rising", 1e3, 0.0, 1e-12), ("rising", 1e3, VDD, 1e-12),
      ("falling", 1e3, 0.0, 1e-12), ("falling", 1e3, VDD, 1e-12)]),
    ("synthetic_pad_term", "50 Ohm and 100 Ohm to VDD/2",
     [("rising", 50.0, VDD / 2, 0.0), ("rising", 100.0, VDD / 2, 0.0),
      ("falling", 50.0, VDD / 2, 0.0), ("falling", 100.0, VDD / 2, 0.0)]),
]


def _tab(x, y):
    return ibis.Table(np.asarray(x, float), {"typ": np.asarray(y, float), **NA3})


def _iv(points=31):
    x = np.linspace(-VDD, 2 * VDD, points)
    return {"pullup": _tab(x, -x / 40), "pulldown": _tab(x, x / 30),
            "power_clamp": _tab(x, np.zeros_like(x)),
            "gnd_clamp": _tab(x, np.zeros_like(x))}


def _wave(edge, r, vf, c, points=21):
    t = np.linspace(0, 2e-9, points)
    s = np.clip(t / 1e-9, 0, 1)
    lo, hi = vf * 50 / (50 + r), (VDD * r + vf * 40) / (r + 40)  # any smooth edge
    v = lo + (hi - lo) * (s if edge == "rising" else 1 - s)
    return ibis.Waveform(edge, r, vf, _tab(t, v), c_fixture=c)


def _model(name, fixtures, iv):
    m = ibis.Model(name=name, vinl=0.8, vinh=2.0, vmeas=VDD / 2,
                   c_comp={"typ": 2e-12, **NA3}, temperature={"typ": 27.0, **NA3},
                   voltage={"typ": VDD, **NA3}, ramp={"r": {"typ": (1.0, 1e-9), **NA3},
                                                      "f": {"typ": (1.0, 1e-9), **NA3}},
                   **iv)
    m.waveforms = [_wave(*fx) for fx in fixtures]
    return m


def synthetic(**change) -> ibis.IbisFile:
    """Three load classes of one pad sharing their I-V tables, behind a selector."""
    iv = _iv()
    zero = {"typ": 0.0, **NA3}
    f = ibis.IbisFile(
        file_name=f"{PAD}.ibs", component=PAD, manufacturer="tampad tests",
        models=[_model(n, fx, iv) for n, _, fx in CLASSES],
        pins=[("pad", "pad", PAD), ("iovdd", "iovdd", "POWER"),
              ("iovss", "iovss", "GND")],
        package={"R_pkg": zero, "L_pkg": zero, "C_pkg": zero},
        notes="Synthetic.\ntampad.vdd = 1.2", source="tests/test_ibis_format.py",
        date="2026-01-01", selector=PAD,
        selector_entries=[(n, d) for n, d, _ in CLASSES])
    for k, v in change.items():
        setattr(f, k, v)
    return f


def _rename_model(f, old, new):
    f.model_named(old).name = new
    f.selector_entries = [(new if n == old else n, d) for n, d in f.selector_entries]
    return f


def _rename_selector(f, new):
    f.pins = [(p, s, new if m == f.selector else m) for p, s, m in f.pins]
    f.selector = new
    return f


# --- writing and reading back ---------------------------------------------------------

def test_selector_file_writes_lints_and_reads_back():
    f = synthetic()
    text = ibis.write(f)
    assert ibis.lint(text, f"{PAD}.ibs") == []
    # the selector stands after the [Pin] table and before the first [Model]
    assert (text.index("[Pin]") < text.index("[Model Selector]  synthetic_pad")
            < text.index("[Model]         synthetic_pad_std"))
    assert text.count("C_fixture = ") == 12
    assert text.count("C_fixture = 1.00000E-12") == 4

    g = ibis.parse(text)
    assert [m.name for m in g.models] == [n for n, _, _ in CLASSES]
    assert g.selector == PAD
    assert g.selector_entries == [(n, d) for n, d, _ in CLASSES]
    assert g.model is g.models[0] and g.model.name == "synthetic_pad_std"
    for (name, _, fixtures), m in zip(CLASSES, g.models):
        assert g.model_named(name) is m
        assert [w.edge for w in m.waveforms] == [fx[0] for fx in fixtures]
        got = [(w.r_fixture, w.v_fixture, w.c_fixture) for w in m.waveforms]
        assert np.allclose(got, [fx[1:] for fx in fixtures], rtol=1e-6, atol=0)
        assert np.allclose(m.pulldown.typ, f.models[0].pulldown.typ)
    assert ibis.write(g) == text


def test_default_model_follows_the_selector_order():
    f = synthetic()
    f.selector_entries = f.selector_entries[::-1]
    g = ibis.parse(ibis.write(f))
    assert [m.name for m in g.models] == [n for n, _, _ in CLASSES]  # file order kept
    assert g.model.name == "synthetic_pad_term"


def test_model_named_refuses_an_unknown_name():
    with pytest.raises(IbisError, match="no \\[Model\\] named 'synthetic_pad_x'"):
        synthetic().model_named("synthetic_pad_x")


def test_one_model_keyword_still_builds_a_file():
    m = _model("only", CLASSES[0][2], _iv())
    zero = {"typ": 0.0, **NA3}
    f = ibis.IbisFile(file_name="only.ibs", component="only", manufacturer="x",
                      model=m, pins=[("pad", "pad", "only")],
                      package={k: zero for k in ("R_pkg", "L_pkg", "C_pkg")})
    assert f.models == [m] and f.model is m and f.selector == ""
    text = ibis.write(f)
    assert "[Model Selector]" not in text and ibis.lint(text) == []
    assert ibis.parse(text).model.name == "only"


def test_no_default_model_without_a_selector():
    f = synthetic(selector="", selector_entries=[])
    with pytest.raises(IbisError, match="no \\[Model Selector\\]"):
        f.model


def test_missing_c_fixture_reads_as_zero():
    text = ibis.write(synthetic())
    bare = "\n".join(ln for ln in text.splitlines() if not ln.startswith("C_fixture"))
    g = ibis.parse(bare + "\n")
    assert {w.c_fixture for m in g.models for w in m.waveforms} == {0.0}


@pytest.mark.parametrize("change,msg", [
    (lambda f: f.selector_entries.append(("synthetic_pad_x", "none")),
     "entry synthetic_pad_x names no \\[Model\\]"),
    (lambda f: setattr(f.models[2], "name", "synthetic_pad_std"),
     "two \\[Model\\]s are named synthetic_pad_std"),
    (lambda f: _rename_selector(f, "synthetic_pad_cap"),
     "\\[Model Selector\\] synthetic_pad_cap has the name of a \\[Model\\]"),
], ids=["entry-names-no-model", "duplicate-model", "selector-named-as-model"])
def test_writer_refuses_ambiguous_models(change, msg):
    f = synthetic()
    change(f)
    with pytest.raises(IbisError, match=msg):
        ibis.write(f)


# --- reader errors --------------------------------------------------------------------

def test_reader_refuses_a_selector_entry_naming_a_missing_model():
    text = ibis.write(synthetic())
    bad = text.replace("\nsynthetic_pad_cap ", "\nsynthetic_pad_gone ", 1)
    assert bad != text
    with pytest.raises(IbisError, match="line \\d+: .*synthetic_pad_gone"):
        ibis.parse(bad)
    assert any("synthetic_pad_gone" in p for p in ibis.lint(bad))


def test_reader_refuses_two_models_with_one_name():
    text = ibis.write(synthetic())
    bad = text.replace("[Model]         synthetic_pad_term",
                       "[Model]         synthetic_pad_cap")
    with pytest.raises(IbisError, match="line \\d+: a second \\[Model\\] named "
                                        "synthetic_pad_cap \\(the first is at line \\d+"):
        ibis.parse(bad)


def test_pin_may_name_a_model_directly():
    f = synthetic(selector="", selector_entries=[],
                  pins=[("a", "a", "synthetic_pad_std"), ("b", "b", "synthetic_pad_cap"),
                        ("c", "c", "synthetic_pad_term"), ("iovss", "iovss", "GND")])
    text = ibis.write(f)
    assert ibis.lint(text) == []
    g = ibis.parse(text)
    assert [p[2] for p in g.pins[:3]] == [n for n, _, _ in CLASSES]


# --- lint: one rule each, just past its limit and exactly at it -----------------------

def _lint_of(f):
    return ibis.lint(ibis.write(f))


def _append_comment(width):
    def text_of():
        text = ibis.write(synthetic())
        return text.replace("[End]", "|" + "x" * (width - 1) + "\n[End]")
    return text_of


def _model_with(points=None, wave_points=None):
    def make(n):
        f = synthetic()
        if points is not None:
            for k, t in _iv(n).items():
                setattr(f.models[2], k, t)
        if wave_points is not None:
            f.models[1].waveforms[0] = _wave("rising", 1e3, 0.0, 1e-12, points=n)
        return f
    return make


LIMIT_RULES = {
    # rule: (build a file for a length n, the limit, what the report says)
    "file-name": (lambda n: synthetic(file_name="f" * n + ".ibs"), 40, "[File Name]"),
    "component": (lambda n: synthetic(component="c" * n), 40, "[Component]"),
    "manufacturer": (lambda n: synthetic(manufacturer="IHP " + "m" * (n - 4)), 40,
                     "[Manufacturer]"),
    "model-name": (lambda n: _rename_model(synthetic(), "synthetic_pad_cap", "m" * n),
                   40, "[Model] name"),
    "selector-name": (lambda n: _rename_selector(synthetic(), "s" * n), 40,
                      "[Model Selector] name"),
    "selector-description": (
        lambda n: synthetic(selector_entries=[("synthetic_pad_std", "d" * n)] +
                            [(m, d) for m, d, _ in CLASSES[1:]]),
        60, "description of synthetic_pad_std"),
    "pin-name": (lambda n: synthetic(pins=[("p" * n, "pad", PAD)]), 5, "[Pin] pin_name"),
    "signal-name": (lambda n: synthetic(pins=[("pad", "s" * n, PAD)]), 40,
                    "[Pin] pad: signal_name"),
    "pin-model-name": (lambda n: _rename_selector(synthetic(), "x" * n), 40,
                       "[Pin] pad: model_name"),
    "iv-points": (_model_with(points=True), 100,
                  "[Model] synthetic_pad_term: [Pullup] has 101 points"),
    "waveform-points": (_model_with(wave_points=True), 1000,
                        "[Model] synthetic_pad_cap: [Rising Waveform] has 1001 points"),
}


@pytest.mark.parametrize("rule", LIMIT_RULES)
def test_lint_limit(rule):
    build, limit, says = LIMIT_RULES[rule]
    assert _lint_of(build(limit)) == []
    probs = _lint_of(build(limit + 1))
    assert any(says in p for p in probs), probs


def test_lint_line_length():
    assert ibis.lint(_append_comment(80)()) == []
    probs = ibis.lint(_append_comment(81)())
    assert any(p.endswith("81 characters (> 80)") for p in probs), probs


def test_lint_file_name_extension():
    assert any("[File Name]" in p for p in _lint_of(synthetic(file_name="pad.ibis")))


def test_lint_every_model_is_reached_from_the_pin_table():
    f = synthetic(pins=[("pad", "pad", "synthetic_pad_std"), ("iovss", "iovss", "GND")])
    probs = _lint_of(f)
    assert sorted(p for p in probs if "reached from no [Pin]" in p) == [
        f"[Model] {n} is reached from no [Pin], directly or through the "
        "[Model Selector]" for n in ("synthetic_pad_cap", "synthetic_pad_term")]
    # through the selector every entry is reached
    assert _lint_of(synthetic()) == []


def test_lint_pin_model_name_must_resolve():
    f = synthetic(pins=[("pad", "pad", PAD), ("x", "x", "nowhere")])
    assert ("[Pin] x: model_name nowhere is neither a [Model] nor the "
            "[Model Selector]") in _lint_of(f)


# --- corner columns: V_fixture_min/max, [Model Spec], column order ---------------------

SPEC = {"Vinl": {"typ": 0.8, "min": 0.7, "max": 0.9},
        "Vinh": {"typ": 2.0, "min": 1.8, "max": None},
        "Vmeas": {"typ": VDD / 2, "min": 0.9 * VDD / 2, "max": 1.1 * VDD / 2}}


def test_v_fixture_min_max_and_model_spec_round_trip():
    f = synthetic()
    std = f.models[0]
    w = std.waveforms[1]                       # rising into 50 Ohm to VDD
    w.v_fixture_min, w.v_fixture_max = 0.9 * VDD, 1.1 * VDD
    std.spec = {k: dict(v) for k, v in SPEC.items()}
    text = ibis.write(f)
    assert ibis.lint(text) == []
    lines = text.splitlines()
    i = lines.index("V_fixture = 3.30000E+00")
    assert lines[i + 1:i + 4] == ["V_fixture_min = 2.97000E+00",
                                  "V_fixture_max = 3.63000E+00",
                                  "C_fixture = 0.00000E+00"]
    assert text.count("V_fixture_min") == 1 and text.count("[Model Spec]") == 1
    # after the model's subparameters, before its other keywords (BIRD96)
    assert (text.index("C_comp ") < text.index("[Model Spec]")
            < text.index("[Temperature Range]"))
    assert "Vinh          2.00000E+00   1.80000E+00   NA" in text

    g = ibis.parse(text)
    m, v = g.models[0], g.models[0].waveforms[1]
    assert (v.v_fixture_min, v.v_fixture_max) == pytest.approx((2.97, 3.63))
    assert [v.v_fix(c) for c in ("typ", "min", "max")] == pytest.approx([3.3, 2.97, 3.63])
    assert g.models[0].waveforms[0].v_fixture_min is None
    assert g.models[0].waveforms[0].v_fix("max") == 0.0      # V_fixture serves
    assert list(m.spec) == ["Vinl", "Vinh", "Vmeas"]
    assert m.vinl_at("min") == pytest.approx(0.7)
    assert m.vinh_at("max") == pytest.approx(2.0)             # NA: the plain value
    assert m.vmeas_at("max") == pytest.approx(1.1 * VDD / 2)
    assert g.models[1].spec == {} and g.models[1].vinl_at("min") == 0.8
    assert ibis.write(g) == text


def _cornered(f):
    """Every corner column of every model filled, in the order IBIS asks."""
    done = set()

    def fill(t):
        if id(t) not in done:                   # the models share their I-V tables
            t.cols.update(min=0.8 * t.typ, max=1.2 * t.typ)
            done.add(id(t))
    for m in f.models:
        m.c_comp.update(min=1.8e-12, max=2.2e-12)
        m.voltage.update(min=0.9 * VDD, max=1.1 * VDD)
        m.temperature.update(min=125.0, max=-40.0)
        for t in m.iv_tables().values():
            fill(t)
        for e in ("r", "f"):
            m.ramp[e].update(min=(0.9, 1.2e-9), max=(1.1, 0.8e-9))
        for w in m.waveforms:
            fill(w.table)
    return f


def _set(attr, **cols):
    def change(f):
        getattr(f.models[1], attr).update(cols)
    return change


def _drop_min_of_a_waveform(f):
    f.models[2].waveforms[3].table.cols["min"] = None


def _spec_vinl_above_vinh(f):
    f.models[0].spec = {"Vinl": {"typ": 0.8, "min": 2.5, "max": None}}


CORNER_RULES = {
    # rule: (how a fully cornered file breaks it, what the report says)
    "c_comp-min-above-typ": (_set("c_comp", min=2.5e-12),
                             "synthetic_pad_cap: C_comp min 2.50000E-12 is above typ"),
    "c_comp-max-below-typ": (_set("c_comp", max=1.5e-12),
                             "synthetic_pad_cap: C_comp typ 2.00000E-12 is above max"),
    "voltage-min-above-typ": (_set("voltage", min=3.6),
                              "[Voltage Range] min 3.60000E+00 is above typ"),
    "temperature-cold-in-min": (_set("temperature", min=-40.0, max=125.0),
                                "[Temperature Range] min -4.00000E+01 is below typ"),
    "half-filled-model": (_drop_min_of_a_waveform,
                          "synthetic_pad_term: the min column is given in C_comp but "
                          "NA in [Falling Waveform] 2"),
    "spec-vinl-above-vinh": (_spec_vinl_above_vinh,
                             "[Model Spec] min Vinl 2.50000E+00 is above Vinh"),
}


def test_lint_passes_a_fully_cornered_file():
    assert _lint_of(_cornered(synthetic())) == []


@pytest.mark.parametrize("rule", CORNER_RULES)
def test_lint_corner_rule(rule):
    change, says = CORNER_RULES[rule]
    f = _cornered(synthetic())
    change(f)
    probs = _lint_of(f)
    assert any(says in p for p in probs), probs


def test_lint_c_comp_order_is_numeric_whichever_corner_gives_it():
    # equal values at the ends of the order are fine; NA columns are not checked
    f = _cornered(synthetic())
    f.models[1].c_comp.update(min=2e-12, max=2e-12)
    assert _lint_of(f) == []
    assert _lint_of(synthetic()) == []


def test_lint_half_filled_single_value():
    f = synthetic()
    f.models[0].c_comp["max"] = 2.5e-12     # a max column nowhere else
    probs = _lint_of(f)
    assert any("synthetic_pad_std: the max column is given in C_comp but NA in "
               "[Temperature Range], [Voltage Range], [Pulldown] and " in p
               for p in probs), probs
    assert not any("synthetic_pad_cap" in p for p in probs)
