"""Planted faults (issue 8): each fails as an out-of-tolerance value on the
table it touches, never by a simulator or parse error.  Every row of the
check names the IBIS keyword of the table it tests; each test sorts the
keywords into the ones the fault must fail, the ones that must stay within
tolerance, and the ones the fault ties to the touched table (said in the
test, reported, not gated).  The untouched file passed every row (the
matrix, tests/test_spine.py), so a failing row is the fault's.

Every model is played at 3.3 V typ, where the matrix has already run the
transistor pad on these loads (its runs come from the session's cache).
"""
from __future__ import annotations

import pytest

from tampad.characterise import measure, ngspice
from tampad.kits import kit
from tampad.models import generate, ibis
from tampad.verify import check, loads

import plant
from conftest import CASES, LOADS, REPORT

# a cap, a pull to a rail, a mid-rail termination (the loads of the min/max
# exchange in tests/test_corners.py)
FAULT_LOADS = ("lumped_4p", "r50gnd_2p", "split220_4p")
WAVES = {"[Rising Waveform]", "[Falling Waveform]"}
CLAMPS = {"[GND Clamp]", "[POWER Clamp]"}
THRESHOLDS = {"[Model] Vinl", "[Model] Vinh"}
SENSE = {check.SENSE_KEYWORD}
PULL = {"[Pullup]", "[Pulldown]"}


def _loads(names=FAULT_LOADS) -> list[loads.Load]:
    return [loads.read(CASES / "loads" / f"{n}.cir") for n in names]


def _play(f: ibis.IbisFile, lds: list[loads.Load], with_iv: bool = True) -> list:
    rows = check.run_loaded(f, check.conditions(f, corner="typ"), lds, with_iv=with_iv)
    return [r for r in rows if r.gated]


def caught(name: str, rows: list, fails: set, passes: set, tied: set = frozenset(),
           fail_all: bool = False) -> dict:
    """Every row's keyword is in exactly one of the three sets; each keyword of
    fails has a row out of tolerance (fail_all: every row of it), each one of
    passes none.  Reports the rows out, by keyword."""
    kws = {r.keyword for r in rows}
    assert kws == fails | passes | tied, (name, kws ^ (fails | passes | tied))
    assert not (fails & passes or fails & tied or passes & tied)
    out = {}
    for r in rows:
        if not r.within:
            out.setdefault(r.keyword, []).append(r)
    for kw in fails:
        n = sum(r.keyword == kw for r in rows)
        assert kw in out, f"{name}: no {kw} row fails\n" + check.table(rows)
        assert not fail_all or len(out[kw]) == n, (name, kw, len(out[kw]), n)
    wrong = [r for r in rows if r.keyword in passes and not r.within]
    assert not wrong, f"{name}: rows the fault does not touch fail\n" + check.table(wrong)
    REPORT.setdefault("faults", {})[name] = (rows, fails, tied)
    return out


@pytest.mark.proves("fault.pullup-pulldown")
@pytest.mark.parametrize("pad", ["sg13g2_IOPadOut30mA", "sg13g2_IOPadInOut30mA"])
def test_pullup_and_pulldown_exchanged(all_models, pad):
    """[Pullup] and [Pulldown] exchanged in every [Model]: both I-V rows fail
    (each table is then the other driver, with the other sign).  The waveform
    rows are tied: Ku/Kd are solved from the waveforms through these two
    tables, so the solve absorbs most of the exchange (measured: one falling
    slew of three loads out, by 5.4 %)."""
    f = plant.pullup_pulldown_exchanged(ibis.read(all_models[(pad, 3.3)]))
    rows = _play(f, _loads())
    receives = kit.pad(pad).receive
    caught(f"[Pullup] and [Pulldown] exchanged, {pad}", rows, fails=PULL,
           passes=CLAMPS | SENSE | (THRESHOLDS if receives else set()), tied=WAVES,
           fail_all=True)


@pytest.mark.proves("fault.ma-under-a")
def test_milliamps_under_an_amp_header(models):
    """The default model's [Pulldown] written in mA under the A header (x1000):
    its I-V row fails by about 10^5 %.  The Ku/Kd solve works in each table's
    own units, so it is not thrown off by the scale (before, the system read as
    ill-conditioned at every point and the check stopped with an error); the
    waveform rows are tied all the same: the rest state before a rising edge
    is Kd = 1 of the table as written, 1000 times the current the waveforms'
    own levels hold (measured: within tolerance on these loads, moved up to
    4.6 % of slew)."""
    f = plant.milliamps_under_amps(ibis.read(models[3.3]), "Pulldown")
    rows = _play(f, _loads())
    out = caught("[Pulldown] in mA under an A header", rows, fails={"[Pulldown]"},
                 passes={"[Pullup]"} | CLAMPS | THRESHOLDS | SENSE, tied=WAVES)
    worst = max(out["[Pulldown]"], key=lambda r: r.ratio)
    assert worst.rel > 900, "a thousand times the current"


@pytest.mark.proves("fault.rise-fall")
def test_rising_and_falling_exchanged(models):
    """[Rising Waveform] and [Falling Waveform] exchanged in every [Model]: the
    model's rising edge takes the falling edge's shape and the other way
    round.  On every test load each edge fails on its delay or its slew, on
    a mid-rail termination too, where the 50 % points come out alike and the
    slews show it.  The I-V rows and thresholds do not see it.  The sense is
    tied: a model whose first edge is a falling waveform starts high."""
    f = plant.edges_exchanged(ibis.read(models[3.3]))
    lds = [loads.read(p) for p in LOADS]
    rows = _play(f, lds)
    caught("[Rising Waveform] and [Falling Waveform] exchanged", rows, fails=WAVES,
           passes=PULL | CLAMPS | THRESHOLDS, tied=SENSE)
    out = {r.what for r in rows if not r.within}
    for ld in lds:
        for p in ld.probes:
            for edge in ("rise", "fall"):
                whats = {f"{ld.name} {p.label} {m} {edge}{s}"
                         for m, s in (("delay", ""), ("slew", " 20-80"))}
                assert whats & out, (ld.name, p.label, edge)


# fault.sense: its Liberty half is tests/test_liberty.py::test_planted_writer_faults
@pytest.mark.proves("fault.sense")
def test_polarity_inverting(models):
    """Polarity Inverting on every [Model] of the non-inverting pad: the
    playback honours it (the falling waveform plays when c2p rises), so the
    sense row of every probe fails by value (-1 against +1).  The DC rows do
    not see it; the edge rows are tied (they compare the model's falling edge
    with the pad's rising one)."""
    f = plant.inverting(ibis.read(models[3.3]))
    assert {m.polarity for m in f.models} == {"Inverting"}
    rows = _play(f, _loads())
    caught("Polarity Inverting", rows, fails=SENSE, passes=PULL | CLAMPS | THRESHOLDS,
           tied=WAVES, fail_all=True)
    assert all(r.model == -1 for r in rows if r.keyword in SENSE)


# --- the netlist fault: a model written from a netlist with a fault in it ------------

LONG_PAD = "sg13g2_IOPadOut16mA"
LONG_LOADS = ("lumped_1p", "r50gnd_2p", "pullup470_3p", "line50_5p")


@pytest.fixture(scope="module")
def long_pulldown(tmp_path_factory):
    """A run-time copy of the kit's sg13g2_io.spi with every finger of the
    16 mA pad's final pulldown (sg13g2_Clamp_N8N8D) 1.2 um long instead of
    0.6 um, and the 3.3 V typ model written from it by `tampad ibis --netlist`."""
    d = tmp_path_factory.mktemp("long_pulldown")
    text = kit.io_netlist().read_text()
    bad = plant.longer_channels(text, "sg13g2_Clamp_N8N8D", "l=0.6um", "l=1.2um")
    assert sum(a != b for a, b in zip(text.splitlines(), bad.splitlines())) == 8
    net = d / "sg13g2_io_long_pulldown.spi"
    net.write_text(bad)
    from tampad import cli
    assert cli.main(["ibis", "--pad", LONG_PAD, "--corner", "typ", "--iovdd", "3.3",
                     "--netlist", str(net), "-o", str(d)]) == 0
    return net, d / generate.file_name(LONG_PAD, "typ")


@pytest.mark.proves("fault.length")
def test_length_doubled_on_the_final_pulldown(long_pulldown):
    """Checked against the untouched transistor pad, the model written from the
    faulty netlist fails on [Pulldown] (its I-V row, about -50 %) and on every
    falling edge, while [Pullup], the power clamp and every rising delay pass.
    Tied by physics: the pulldown is also the pad's ESD clamp to ground, so
    [GND Clamp] fails with it; and it fights the rising edge until it is off,
    so the faulty pad's own rising slews move (a second run of the faulty
    transistor pad against the kit's shows it: every rising row that fails
    against the kit lies within tolerance of the faulty pad itself)."""
    net, path = long_pulldown
    f = ibis.read(path)
    assert f.facts["netlist"] == net.name and net.name in f.notes
    lds = _loads(LONG_LOADS)
    cond = check.conditions(f)
    played = check.play(f, cond, lds)
    assert not played.refused, played.refused
    rows = [r for r in played.rows if r.gated]
    out = caught("[Pulldown] fingers 1.2 um long (16 mA pad)", rows,
                 fails={"[Pulldown]", "[Falling Waveform]"},
                 passes={"[Pullup]", "[POWER Clamp]"} | SENSE,
                 tied={"[GND Clamp]", "[Rising Waveform]"})
    falls = [r for r in rows if r.keyword == "[Falling Waveform]"]
    assert all(not r.within for r in falls if "delay" in r.what), check.table(falls)
    assert -0.6 < out["[Pulldown]"][0].rel < -0.4, "half the current at twice the length"
    rises = [r for r in rows if r.keyword == "[Rising Waveform]"]
    assert all(r.within for r in rises if "delay" in r.what), check.table(rises)
    # the faulty transistor pad against the kit's, on the check's own patterns
    faulty = measure.Conditions(cond.pad, cond.corner, cond.iovdd, cond.vdd, cond.temp,
                                cond.span, netlist=str(net))
    pat = {name: (h, step) for name, h, _, step in played.patterns}
    decks = [check.load_deck(c, ld, check.transistor_driver(c, pat[ld.name][0]),
                             "transistor", *pat[ld.name])
             for ld in lds for c in (cond, faulty)]
    res = ngspice.run_many(decks)
    against_kit = {r.what: r for r in rows}
    for k, ld in enumerate(lds):
        for r in check.edge_rows(ld, res[2 * k], res[2 * k + 1]):
            m = against_kit[r.what]
            if m.keyword == "[Rising Waveform]" and not m.within:
                # the faulty pad moved the same way, and the model follows it
                assert (r.model - r.transistor) * m.error > 0, r.what
                assert abs(m.model - r.model) <= check.edge_limit(r.model), r.what
