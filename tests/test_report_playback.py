"""reports/playback.md read back (issue 49): every number of its rows against
the value it came from, in its unit, and each section's selection rule on
unequal inputs either side of it, in both orders.

The report is rendered by tampad.verify.report.render from inputs built
here, every value unlike every other (a number printed from the wrong field
or row, at twice its value or in the wrong unit fails), and read back with
tests/report_numbers.py.  No ngspice run: the session's own report is the
same function on the session's rows."""
from __future__ import annotations

import itertools

import pytest

from tampad import spec
from tampad.characterise.drive import Drive
from tampad.verify import report
from tampad.verify.check import Row
from tampad.verify.reference import Comparison

from report_numbers import quantities, quantity, section, table

PAD, OTHER = "sg13g2_IOPadOut16mA", "sg13g2_IOPadOut4mA"
UNIT = {"s": "s", "A": "A", "V": "V"}
# the 80 %, not report.NEAR: the rule as the report states it
NEAR = 0.8


def _edge(load: str, what: str, transistor: float, k: float, variant="std",
          keyword="[Rising Waveform]", gated=True) -> Row:
    """A delay or slew row whose error is k times its limit (signed)."""
    lim = max(spec.DELAY_REL * transistor, spec.DELAY_ABS)
    return Row(f"{load} pad {what}", transistor, transistor + k * lim, lim, "s",
               note=f"{load}: {variant} by the rule", variant=variant, gated=gated,
               keyword=keyword)


def _iv(keyword: str, at: float, current: float, k: float) -> Row:
    lim = max(spec.IV_REL * abs(current), spec.IV_ABS)
    return Row(f"{keyword} at {at:g} V", current, current + k * lim, lim, "A",
               keyword=keyword)


def _vin(which: str, v: float, k: float) -> Row:
    return Row(which, v, v + k * spec.VIN_ABS, spec.VIN_ABS, "V",
               keyword=f"[Model] {which}")


def _rows() -> list[Row]:
    """One pad's rows at one corner: every unit, every value different."""
    return [
        _edge("lumped_4p", "delay rise", 1.234e-9, 0.31),
        _edge("lumped_4p", "delay fall", 1.456e-9, -0.47, keyword="[Falling Waveform]"),
        _edge("line50_5p", "slew rise", 0.789e-9, 0.62, variant="light"),
        _edge("line50_5p", "slew fall", 0.912e-9, -0.73, variant="light",
              keyword="[Falling Waveform]"),
        _edge("line50_5p", "slew rise", 0.801e-9, 0.15, gated=False),
        _iv("[Pullup]", 0.9, -4.321e-3, 0.27),
        _iv("[Pulldown]", 1.1, 6.543e-3, -0.58),
        _iv("[GND Clamp]", -0.6, -2.109e-3, 0.44),
        _iv("[POWER Clamp]", 2.4, 1.876e-4, -0.21),
        _vin("Vinl", 0.6543, 0.36),
        _vin("Vinh", 1.0987, -0.66),
    ]


def _render(playback: dict, **more) -> str:
    return report.render({"playback": playback, **more})


def _held(cell: str, want: float, unit: str) -> None:
    q = quantity(cell, unit)
    assert q.holds(want, unit), f"'{cell}': {q.value} {unit}, came from {want}"


def _check_row(line: dict, r: Row) -> None:
    u = UNIT[r.unit]
    _held(line["transistor"], r.transistor, u)
    _held(line["model"], r.model, u)
    _held(line["limit"], r.limit, u)
    _held(line["error"], r.rel, "%")
    assert line["variant"] == (r.variant or "-")


def _section(text: str, pad: str, supply: float, corner: str) -> str:
    return section(text, f"{pad}, iovdd = {supply} V nominal, {corner} column")


def test_every_typ_row_reads_back_as_the_values_it_came_from():
    rows = _rows()
    text = _render({(PAD, 1.8, "typ"): [(r, "ok") for r in rows]})
    got = table(_section(text, PAD, 1.8, "typ"), "measure", "variant")
    gated = [r for r in rows if r.gated]
    assert [g["measure"] for g in got] == [r.what for r in gated]
    info = {r.what: r for r in rows if not r.gated}
    for line, r in zip(got, gated):
        _check_row(line, r)
        if r.what in info:
            _held(line["std variant"], info[r.what].rel, "%")


@pytest.mark.parametrize("unit,scale", [("A", 1e-3), ("A", 1e-1), ("V", 1.0), ("s", 1e-9)])
def test_each_unit_prints_its_own_value(unit, scale):
    """One row of each unit at two magnitudes: printed as the same value."""
    r = Row(f"x {unit}", 1.2345 * scale, 1.3012 * scale, 0.0789 * scale, unit,
            keyword="[Pulldown]" if unit == "A" else "[Model] Vinl")
    rows = [r]
    if unit == "s":   # a check's edges come as delays and slews
        rows = [_edge("lumped_1p", "delay rise", 1.2345 * scale, 0.4),
                _edge("lumped_1p", "slew rise", 0.8765 * scale, -0.3)]
    text = _render({(PAD, 3.3, "typ"): [(r, "ok") for r in rows]})
    got = table(_section(text, PAD, 3.3, "typ"), "measure", "variant")
    assert len(got) == len(rows)
    for line, r in zip(got, rows):
        _check_row(line, r)


@pytest.mark.parametrize("corner", ["min", "max"])
@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("sign", [1, -1])
def test_min_and_max_list_the_rows_beyond_80_percent_of_their_limit(corner, order, sign):
    """Rows just past 80 % of their limit are listed, rows just inside are not,
    whichever comes first, each sign of the error and each kind of row."""
    past = [_edge("lumped_4p", "delay rise", 1.1e-9, sign * 0.801),
            _iv("[Pulldown]", 0.7, 3.3e-3, sign * 0.802),
            _vin("Vinh", 1.05, sign * 0.803)]
    inside = [_edge("lumped_4p", "delay fall", 1.3e-9, sign * 0.799),
              _iv("[Pullup]", 0.7, -2.9e-3, sign * 0.798),
              _vin("Vinl", 0.61, sign * 0.797)]
    rows = list(itertools.chain(*zip(past, inside)))[::order]
    text = _render({(PAD, 1.8, corner): [(r, "ok") for r in rows]})
    sec = _section(text, PAD, 1.8, corner)
    assert f"Rows beyond {NEAR:.0%} of their limit" in sec
    got = table(sec, "measure", "variant")
    assert sorted(g["measure"] for g in got) == sorted(r.what for r in past)
    by = {r.what: r for r in past}
    for line in got:
        _check_row(line, by[line["measure"]])


@pytest.mark.parametrize("corner", ["min", "max"])
def test_min_and_max_with_every_row_inside_list_none(corner):
    rows = [_edge("lumped_4p", "delay rise", 1.1e-9, 0.799), _iv("[Pulldown]", 0.7,
                                                               3.3e-3, -0.799)]
    sec = _section(_render({(PAD, 1.8, corner): [(r, "ok") for r in rows]}), PAD, 1.8,
                   corner)
    assert sec.split("their limit")[1].split("\n\n")[1].strip() == "none"


@pytest.mark.parametrize("order", [1, -1])
def test_the_typ_worst_delay_and_slew_are_the_largest_errors(order):
    """'Worst delay' and 'Worst slew' name the row of the largest |error| (and
    its std-variant twin's), whichever order the rows come in."""
    rows = [_edge("lumped_4p", "delay rise", 1.0e-9, 0.2),
            _edge("line50_5p", "delay fall", 2.0e-9, -0.9, keyword="[Falling Waveform]"),
            _edge("lumped_10p", "delay rise", 1.5e-9, 0.5),
            _edge("line50_5p", "slew rise", 0.5e-9, 0.3),
            _edge("lumped_10p", "slew fall", 0.7e-9, -0.8, keyword="[Falling Waveform]"),
            _edge("lumped_4p", "delay rise", 1.0e-9, 0.6, gated=False),
            _edge("line50_5p", "delay fall", 2.0e-9, -0.1, gated=False)][::order]
    sec = _section(_render({(PAD, 3.3, "typ"): [(r, "ok") for r in rows]}), PAD, 3.3,
                   "typ")
    lines = {ln.split(":")[0]: ln for ln in sec.splitlines() if ln.startswith("Worst ")}
    delay, slew = lines["Worst delay"], lines["Worst slew"]
    assert "line50_5p pad delay fall" in delay.split(";")[0]
    assert quantities(delay)[0].holds(rows[1 if order == 1 else -2].rel, "%")
    assert "lumped_4p pad delay rise" in delay.split(";")[1]
    assert "lumped_10p pad slew fall" in slew


def _summary(text: str) -> dict:
    return {(g["pad"], g["corner"]): g for g in table(text, "pad", "iovdd", "corner")}


@pytest.mark.parametrize("order", [1, -1])
def test_the_summary_takes_each_measures_row_nearest_its_limit(order):
    """Of two rows of one measure, the one nearer its limit (not the larger
    relative error) stands in the summary, in both orders; each cell's numbers
    are that row's."""
    near = [_edge("lumped_4p", "delay rise", 3.0e-9, 0.9),
            _iv("[Pulldown]", 1.2, 8.0e-3, 0.95),
            _vin("Vinl", 0.6, -0.93)]
    # nearer their limits, with larger relative errors (inside their floors)
    far = [_edge("line50_5p", "delay rise", 10e-12, 0.5),
           _iv("[Pulldown]", 0.3, 30e-6, -0.5),
           _vin("Vinl", 0.05, 0.2)]
    for a, b in zip(near, far):
        assert a.ratio > b.ratio and abs(a.rel) < abs(b.rel)
    rows = list(itertools.chain(*zip(near, far)))[::order]
    s = _summary(_render({(PAD, 1.8, "min"): [(r, "ok") for r in rows]}))[(PAD, "min")]
    assert quantity(s["delay rise"], "%").holds(near[0].rel, "%")
    assert "(lumped_4p)" in s["delay rise"]
    for col, r in (("[Pulldown]", near[1]), ("Vinl", near[2])):
        ratio, pct = quantities(s[col])
        assert ratio.holds(r.ratio, "") and pct.holds(r.rel, "%"), (col, s[col])
    assert s["delay fall"] == "-" and s["[Pullup]"] == "-"
    _held(s["iovdd"], 1.8, "V")


def test_the_drive_table_reads_back():
    ds = [Drive(PAD, 16e-3, 15.98e-3, 16.07e-3), Drive(OTHER, 4e-3, 3.921e-3, 4.113e-3)]
    got = table(report.render({"drive": ds}), "pad", "rating")
    assert [g["pad"] for g in got] == [PAD, OTHER]
    for g, d in zip(got, ds):
        _held(g["rating"], d.rating, "A")
        _held(g["source"], d.source, "A")
        _held(g["sink"], d.sink, "A")
        _held(g["vs rating"], d.rel("source"), "%")
        _held(g["vs rating 2"], d.rel("sink"), "%")


def test_the_kit_reference_reads_back_with_its_medians():
    cs = [Comparison(4e-12, "rise", 1.21e-9, 1.10e-9, 1.19e-9, "std"),
          Comparison(10e-12, "fall", 2.43e-9, 2.71e-9, 2.47e-9, "light"),
          Comparison(47e-12, "rise", 7.89e-9, 7.02e-9, 7.77e-9, "std")]
    text = report.render({"reference": {(PAD, "typ"): cs}})
    got = table(text, "pad", "load", "edge")
    for g, c in zip(got, cs):
        _held(g["load"], c.load, "F")
        _held(g["Liberty"], c.liberty, "s")
        _held(g["transistor"], c.transistor, "s")
        _held(g["model"], c.model, "s")
        _held(g["model vs Liberty"], c.rel, "%")
        assert (g["edge"], g["variant"]) == (c.edge, c.variant)
    med = next(ln for ln in text.splitlines() if ln.startswith("Median"))
    want = sorted(abs(c.rel) for c in cs)[1]
    assert quantity(med, "%").holds(want, "%")


@pytest.mark.parametrize("order", [1, -1])
def test_the_merge_table_names_each_pads_worst_column(order):
    w = dict(list({(1.8, "min", "Pullup"): 0.123, (3.3, "max", "GND Clamp"): 0.456,
                   (1.8, "typ", "Pulldown"): 0.089}.items())[::order])
    (g,) = table(report.render({"merge": {PAD: w}}), "pad", "worst")
    assert quantity(g["worst"]).holds(0.456, "")
    assert g["where"] == "3.3 V nominal, max, [GND Clamp]"


def test_the_bench_table_reads_back():
    w = {(1.8, "ipad"): 0.0123, (1.8, "ignd"): 0.0456, (3.3, "ipad"): 0.0789,
         (3.3, "ignd"): 0.0321}
    got = table(report.render({"bench": {PAD: w}}), "pad", "iovdd")
    for g, v in zip(got, (1.8, 3.3)):
        _held(g["iovdd"], v, "V")
        assert quantity(g["pad current"]).holds(w[(v, "ipad")], "")
        assert quantity(g["iovss current"]).holds(w[(v, "ignd")], "")


@pytest.mark.parametrize("order", [1, -1])
def test_the_switching_coefficients_table_takes_the_extremes(order):
    items = [((PAD, 1.8, "typ", "std", "rising"), (-0.012, 1.004, -0.021, 1.013, 0, 9)),
             ((PAD, 1.8, "min", "light", "falling"), (-0.034, 1.002, -0.005, 1.031, 0, 9)),
             ((PAD, 1.8, "max", "std", "falling"), (-0.001, 1.022, -0.003, 1.008, 0, 9))]
    (g,) = table(report.render({"kukd": dict(items[::order])}), "pad", "iovdd")
    assert quantity(g["lowest Ku/Kd"]).holds(-0.034, "")
    assert quantity(g["highest Ku/Kd"]).holds(1.031, "")
    assert g["where"] == g["where 2"] == "min light falling"


@pytest.mark.parametrize("order", [1, -1])
def test_the_fault_table_counts_and_takes_the_worst(order):
    rows = [_iv("[Pulldown]", 0.5, 5e-3, 3.0), _iv("[Pulldown]", 1.0, 7e-3, 9.0),
            _iv("[Pulldown]", 1.5, 8e-3, 0.5), _iv("[Pullup]", 1.0, -6e-3, 0.2)][::order]
    text = report.render({"faults": {"a fault": (rows, {"[Pulldown]"}, set())}})
    (g,) = table(text, "fault", "keyword")
    assert g["keyword"] == "[Pulldown] (must fail)"
    n, of = quantities(g["rows out"])
    assert n.holds(2, "") and of.holds(3, "")
    worst = max((r for r in rows if r.keyword == "[Pulldown]"), key=lambda r: r.ratio)
    assert quantities(g["worst"])[0].holds(worst.rel, "%")
    assert worst.what in g["worst"]


def test_the_own_fixture_and_swap_lines_read_back():
    own = _edge("fixture_50R", "slew rise", 0.4321e-9, 0.07)
    swap = [_iv("[Pulldown]", 0.8, 4.4e-3, 2.5), _iv("[Pullup]", 0.8, -3.3e-3, 6.5)]
    text = report.render({"own_fixtures": {(PAD, 1.8): own},
                          "swap": {PAD: {"min": swap}}})
    line = next(ln for ln in text.splitlines() if ln.startswith(f"- {PAD}, iovdd"))
    assert quantity(line, "%").holds(own.rel, "%")
    line = next(ln for ln in text.splitlines() if "played at min" in ln)
    assert f"{len(swap)} rows out" in line and swap[1].what in line
    assert quantity(line, "%").holds(swap[1].rel, "%")
    assert quantity(line.split("limit")[1], "A").holds(swap[1].limit, "A")
