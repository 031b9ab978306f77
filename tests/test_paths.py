"""Whole timed paths (issues 38 and 47): OpenSTA, with the kit's standard-cell
Liberty read in place and tampad's pad libraries, against one ngspice run of
each whole path, in typ, slow and fast at 1.8 V; and a padded design of the
user's timed with no pin unclocked or unconstrained.

The design (tampad.verify.path_design, committed as tests/cases/paths/): the
chip's clock through an In pad to every flop (the clock path); a kit flop ->
c2p of each driver -> pad -> the SDC's load (spec.PATH_LOAD), the output
paths; a board edge -> each receiver's pad -> p2c -> a kit flop's D, the
input paths.  The pad libraries are the session's (conftest's `reduced`:
CI's sampled grid at 1.8 V).  Each path's OpenSTA delay within PATH_REL of
its run in every corner and edge; planted faults on a copy of the libraries
(a c2p -> pad table x 2; the receivers' pad -> p2c cell_fall x 2; slow and
fast exchanged) fail exactly the rows they touch.  tests/cases/paths/padded.v
mapped by Yosys and timed with its SDC (tests/cases/paths/padded.sdc): no
register pin unclocked, no endpoint unconstrained but the InOut pad's
c2p_en, which waits for the three-state arc; a planted SDC without one
output delay, and the libraries without the In pad's arc, fail.
reports/paths.md is the session's report.
"""
from __future__ import annotations

import re
import subprocess
from pathlib import Path

import pytest

from tampad import spec
from tampad.characterise import measure, ngspice
from tampad.models import left_out
from tampad.models.timing import Arc
from tampad.verify import (loads, path_bench, path_design, path_sta, paths, sta,
                           stdcells)

import plant
from conftest import CASES, CORNERS, ROOT, reduced_conditions

LOAD = CASES / "loads" / f"{spec.PATH_LOAD}.cir"
COMMITTED = CASES / "paths"
FAULTS = CASES / "faults"
REPORT_MD = ROOT / "reports" / "paths.md"
DRIVERS = ("Out4mA", "Out16mA", "Out30mA", "InOut30mA")
INPUTS = ("in_InOut30mA", "in_In")
CLOCK = "clock"
ALL = DRIVERS + INPUTS + (CLOCK,)
EDGES = ("rise", "fall")
REPORT: dict[str, list[str]] = {}
# tests/cases/paths/padded.v: its top module and ports (the plan Yosys maps
# them by is tests/test_yosys_map.py's): the clock, the other inputs, the
# outputs (io both ways), the pad ports the SDC's load is on
PADDED = COMMITTED / "padded.v"
PADDED_SDC = COMMITTED / "padded.sdc"
PADDED_TOP = "padded"
PADDED_INS = ["rst_n", "d", "io"]
PADDED_OUTS = ["q4", "q16", "q30", "io"]


@pytest.fixture(scope="module", autouse=True)
def write_report():
    """reports/paths.md, when every section was made (the whole module ran)."""
    yield
    want = ("paths", "faults", "padded")
    if all(k in REPORT for k in want):
        text = ["# Whole timed paths: OpenSTA against one ngspice run of each path", "",
                "Written by tests/test_paths.py (its session's own ngspice runs; the "
                "pad libraries on CI's sampled grid at 1.8 V, spec.LIB_CHECK_SAMPLE). "
                "The clock comes in through an In pad (sg13g2_IOPadIn) to every flop "
                "(sg13g2_dfrbpq_1); each output path: a flop -> c2p -> pad -> "
                f"{spec.PATH_LOAD}; each input path: a board edge -> pad -> p2c -> a "
                "flop's D.", ""]
        for k in want:
            text += REPORT[k] + [""]
        REPORT_MD.write_text("\n".join(text))


@pytest.fixture(scope="module")
def design():
    return path_design.design()


@pytest.fixture(scope="module")
def load():
    return loads.read(LOAD)


@pytest.fixture(scope="module")
def conditions():
    """tampad's corner -> its run conditions at 1.8 V (any pad's: a path
    takes its own pad's)."""
    return {c: reduced_conditions(c)("sg13g2_IOPadOut4mA") for c in CORNERS}


@pytest.fixture(scope="module")
def delays(design, load, conditions):
    return paths.bench(design, load, conditions)


def _pads(reduced) -> dict[str, Path]:
    return {c: path for c, (_, path) in reduced.items()}


@pytest.fixture(scope="module")
def clean(reduced, design, load, conditions, delays):
    return paths.timed(design, _pads(reduced), conditions, load, delays)


def _padded_sdc(load_c: float) -> str:
    return path_design.chip_sdc("tests/cases/paths/padded.v", path_design.CLOCK,
                                PADDED_INS, PADDED_OUTS, PADDED_OUTS, load_c)


# --- the design and its SDC -------------------------------------------------------------------

def test_the_design_and_its_sdc_are_the_committed_files(design, load):
    """tests/cases/paths holds the design's Verilog and its SDC, and
    padded.v's SDC, as the code writes them from tampad.spec: a value changed
    on one side fails here."""
    assert path_design.verilog(design) == (COMMITTED / "design.v").read_text()
    c = path_design.lumped_capacitance(load)
    assert path_design.sdc(design, c) == (COMMITTED / "paths.sdc").read_text()
    assert _padded_sdc(c) == PADDED_SDC.read_text()


def test_the_sdc_says_what_issue_38s_paths_use(design, load):
    """The SDC's lines, from the values spec.json records: a 100 ns clock on
    the port clk, propagated through its In pad, the port's transition
    0.1 ns (a propagated clock's port takes set_input_transition), 0.1 ns on
    every other input, 0 input and output delay on every port, the 4 pF of
    lumped_4p on every driving pad port, derates 1."""
    text = path_design.sdc(design, path_design.lumped_capacitance(load))
    ins = "d rst_n pad_InOut30mA pad_in_InOut30mA pad_in_In"
    outs = ("pad_Out4mA pad_Out16mA pad_Out30mA pad_InOut30mA p2c_InOut30mA "
            "q_in_InOut30mA q_in_In")
    for line in ("create_clock -name clk -period 100 [get_ports clk]",
                 "set_propagated_clock [get_clocks clk]",
                 "set_input_transition 0.1 [get_ports clk]",
                 f"set_input_transition 0.1 [get_ports {{{ins}}}]",
                 f"set_input_delay 0 -clock clk [get_ports {{{ins}}}]",
                 f"set_output_delay 0 -clock clk [get_ports {{{outs}}}]",
                 "set_load 4 [get_ports {pad_Out4mA pad_Out16mA pad_Out30mA "
                 "pad_InOut30mA}]",
                 "set_timing_derate -early 1", "set_timing_derate -late 1"):
        assert line in text.splitlines(), line
    assert "set_clock_transition" not in text


def test_the_design_times_every_pad_and_the_clock_through_an_in_pad(design):
    """An output path for each driver, an input path for each receiver (the
    InOut pad an instance of its own, its driver held off by the tie-low
    cell), and the clock through an In pad to all six flops' clock pins."""
    assert [p.name for p in design.paths] == list(DRIVERS)
    assert [p.name for p in design.inputs] == list(INPUTS)
    assert [p.enable for p in design.paths] == [False, False, False, True]
    assert [p.drive_off for p in design.inputs] == [True, False]
    assert not design.waiting
    assert design.clock.pad == "sg13g2_IOPadIn"
    assert design.flops == tuple(f"u_ff_{n}" for n in DRIVERS + INPUTS)
    text = path_design.verilog(design)
    assert "sg13g2_IOPadIn u_pad_clk (.p2c(clk_core), .pad(clk));" in text
    assert "sg13g2_tielo u_tie_low (.L_LO(en_low));" in text
    assert ("sg13g2_IOPadInOut30mA u_pad_in_InOut30mA (.c2p(en_low), .c2p_en(en_low), "
            ".p2c(p2c_in_InOut30mA), .pad(pad_in_InOut30mA));") in text
    assert text.count(".CLK(clk_core)") == 6 and ".CLK(clk)" not in text


def test_an_input_path_waits_for_its_arc_and_the_clock_cannot(design):
    """A receiver whose pad -> p2c arc the libraries do not hold
    (tampad.models.left_out) waits, with the reason, and is not timed; the
    clock cannot wait: without the In pad's arc the design refuses, as it
    does without a driver's c2p -> pad."""
    inout = Arc("sg13g2_IOPadInOut30mA", "pad", "p2c")
    d = path_design.design(written=lambda a: a != inout)
    assert [p.name for p in d.inputs] == ["in_In"]
    assert [(w.pad, w.arc) for w in d.waiting] == [("sg13g2_IOPadInOut30mA", inout)]
    assert d.waiting[0].why == left_out.note(inout)
    assert "u_pad_in_InOut30mA" not in path_design.verilog(d)
    with pytest.raises(path_design.PathError, match=r"sg13g2_IOPadIn pad->p2c is not "
                       r"written: the chip's clock comes in through that pad"):
        path_design.design(written=lambda a: a.cell != "sg13g2_IOPadIn")
    with pytest.raises(path_design.PathError, match=r"Out16mA c2p->pad is not written"):
        path_design.design(written=lambda a: a.cell != "sg13g2_IOPadOut16mA")


def test_every_library_of_the_set_holds_the_arcs_the_paths_time(reduced, design):
    """Every library of the 1.8 V set holds the receivers' pad -> p2c and the
    drivers' c2p -> pad, and no three-state arc (the InOut pad's pad pin is
    timed from c2p alone)."""
    from tampad.verify import liberty_read
    for corner, (_, path) in reduced.items():
        lib = liberty_read.read(path)
        for p in (*design.inputs, design.clock):
            assert [t.related_pin for t in lib.cell(p.pad).pins["p2c"].timings] == ["pad"]
        for p in design.paths:
            assert [t.related_pin for t in lib.cell(p.pad).pins["pad"].timings] == ["c2p"]


@pytest.mark.parametrize("text", [
    ".subckt load pad iovdd\nCl pad 0 4p\nRl pad 0 1k\n.ends load\n",
    ".subckt load pad iovdd\nCl pad io 4p\n.ends load\n",
    ".subckt load pad iovdd\nT1 pad 0 rx 0 Z0=50 TD=0.5n\nCrx rx 0 5p\n.ends load\n",
    ".subckt load pad iovdd\nCl pad 0 4x\n.ends load\n",
])
def test_a_load_that_is_not_one_capacitor_is_refused(text):
    with pytest.raises(path_design.PathError, match="load bad"):
        path_design.lumped_capacitance(loads.parse("bad", text))


def test_the_lumped_loads_capacitance():
    assert path_design.lumped_capacitance(loads.read(LOAD)) == pytest.approx(4e-12, rel=1e-12)
    assert path_design.lumped_capacitance(
        loads.read(CASES / "loads" / "lumped_47p.cir")) == pytest.approx(47e-12, rel=1e-12)


# --- the kit's standard cells, read in place ---------------------------------------------------

def test_the_stdcell_libraries_are_the_kits_at_each_corners_conditions(conditions):
    """typ 1.2 V 25 C, slow 1.08 V 125 C, fast 1.32 V -40 C: the kit's own
    files, read where the kit has them, each at its corner's vdd and
    temperature; a library of another corner is refused naming it."""
    names = {"typ": "sg13g2_stdcell_typ_1p20V_25C.lib",
             "min": "sg13g2_stdcell_slow_1p08V_125C.lib",
             "max": "sg13g2_stdcell_fast_1p32V_m40C.lib"}
    for c, cond in conditions.items():
        p = stdcells.liberty(c)
        assert p.name == names[c] and p.parent == stdcells.folder() / "lib"
        h = stdcells.check(p, c, cond.vdd, cond.temp)
        assert (h.slew_low, h.slew_high) == (0.2, 0.8)
    with pytest.raises(stdcells.StdcellError, match=r"fast_1p32V_m40C\.lib: cannot serve "
                       r"the min corner: nom_voltage 1\.32 V, the corner's vdd 1\.08 V; "
                       r"nom_temperature -40 C"):
        stdcells.check(stdcells.liberty("max"), "min", conditions["min"].vdd,
                       conditions["min"].temp)


# --- the runs ----------------------------------------------------------------------------------

def _cond(pad: str, c: measure.Conditions) -> measure.Conditions:
    return measure.Conditions(pad, c.corner, c.iovdd, c.vdd, c.temp)


def test_the_runs_step_by_count_and_hold_the_edge_floor(design, load, conditions):
    """An output run's step is the 100 ns period over 1000 (0.1 ns), an input
    or clock run's the 1.5 ns window over 600 (2.5 ps); a measured edge of 8
    steps passes the judge, one of just under 8 is refused naming the deck,
    as is a node that has not settled (the pad of an output run at iovdd, D
    and the clock pins at vdd)."""
    typ = conditions["typ"]
    p, i = design.paths[0], design.inputs[1]
    out = path_bench.deck(p, load, _cond(p.pad, typ))
    rx = path_bench.input_deck(i, _cond(i.pad, typ))
    ck = path_bench.clock_deck(design, _cond(design.clock.pad, typ))
    assert re.search(r"^\.tran 1e-10 \S+ 0 1e-10$", out.text, re.M)
    for d in (rx, ck):
        assert re.search(r"^\.tran 2\.5e-12 \S+ 0 2\.5e-12$", d.text, re.M), d.name
    assert out.name.startswith("whole path sg13g2_dfrbpq_1 -> sg13g2_IOPadOut4mA into "
                               "lumped_4p")
    assert rx.name.startswith("whole path board -> sg13g2_IOPadIn -> sg13g2_dfrbpq_1 D")
    assert ck.name.startswith("whole path clock -> sg13g2_IOPadIn -> the flops' CLK")
    # each port's ramp: its SDC transition over the standard cells' 20-80 %
    # (a top-level port's slew is read in the first library's thresholds),
    # 0 to iovdd, rising at 0.5 ns and falling 1.5 ns later (50 % points)
    for d, src, tr in ((rx, "pad", spec.PATH_INPUT_TRANSITION),
                       (ck, "clk", spec.PATH_CLOCK_TRANSITION)):
        m = re.search(rf"^V{src} {src} 0 pwl\(0 0 (\S+) 0 (\S+) 1\.8 (\S+) 1\.8 (\S+) 0\)$",
                      d.text, re.M)
        t0, t1, t2, t3 = (float(x) for x in m.groups())
        assert t1 - t0 == pytest.approx(tr / 0.6) and t3 - t2 == pytest.approx(tr / 0.6)
        assert (t0 + t1) / 2 == pytest.approx(0.5e-9) and (t2 + t3) / 2 == pytest.approx(2e-9)
    # the clock run: the clock pad's p2c on the clock pin of all six flops
    assert len(re.findall(r"^Xff\d \S+ ck 0 core core 0 sg13g2_dfrbpq_1$", ck.text,
                          re.M)) == 6

    for d, q, step, swing in ((out, p, 1e-10, typ.iovdd), (rx, i, 2.5e-12, typ.vdd),
                              (ck, design.clock, 2.5e-12, typ.vdd)):
        cond = _cond(q.pad, typ)
        for fast in EDGES:
            # the faster edge either one: the floor holds the faster, whichever
            def result(tr, high=swing):
                m = {"delay_rise": 5e-9, "delay_fall": 4e-9, "q_rise": 3e-10,
                     "q_fall": 3e-10, "tr_rise": 1, "tr_fall": 1, f"tr_{fast}": tr,
                     "v_start": 0.0, "v_high": high, "v_low": 0.0}
                return ngspice.Result(d.name, m, {}, 1.0, 1.0)
            assert len(path_bench.judge(d, result(8 * step * 1.0001), cond, q)) == 2
            with pytest.raises(ngspice.SimulationError, match=r"whole path .* fewer than 8"):
                path_bench.judge(d, result(8 * step * 0.999), cond, q)
        with pytest.raises(ngspice.SimulationError, match=r"whole path .* not settled"):
            path_bench.judge(d, result(1, high=swing * (1 - 1.01 * spec.SETTLED)), cond, q)
        # just inside the settling bound passes
        assert len(path_bench.judge(d, result(1, high=swing * (1 - 0.99 * spec.SETTLED)),
                                    cond, q)) == 2


def test_each_path_within_10_percent_in_every_corner(clean, delays, design):
    """Every output path, input path and the clock, typ, slow and fast, both
    edges: OpenSTA within 10 % of the whole path's ngspice run
    (spec.PATH_REL): an output path from its flop's clock pin to the pad
    port, an input path from its port to its flop's D, the clock from its
    port to the flops' clock pins."""
    assert len(clean) == len(ALL) * len(CORNERS) * 2
    assert [r.key for r in clean] == [(p, c, e) for c in CORNERS for p in ALL for e in EDGES]
    assert {r.kind for r in clean if r.path in INPUTS} == {"input"}
    assert {r.kind for r in clean if r.path == CLOCK} == {"clock"}
    REPORT["paths"] = ["## Each path, corner and edge at 1.8 V", "",
                       f"OpenSTA against the run (limit {100 * spec.PATH_REL:g} %).", ""] + \
        paths.report(clean, delays, design)
    out = [r.line() for r in clean if not r.within]
    assert not out, "\n".join(out)


# --- planted faults -----------------------------------------------------------------------------

def _patched_libraries(patch: Path, reduced, tmp: Path) -> dict[str, Path]:
    """Each corner's library written from its record by a copy of tampad with
    the patch applied (a deliberate test bug, never the product)."""
    return plant.libraries_written_by_patched_copy(
        patch, {c: left_out.written(rec) for c, (rec, _) in reduced.items()}, tmp, ROOT)


def _faults_section() -> list[str]:
    return REPORT.setdefault("faults", ["## Planted faults", "", *paths.FAULT_HEAD])


def test_a_c2p_pad_table_doubled_fails_its_path_alone(reduced, design, load, conditions,
                                                      delays, tmp_path):
    """The 16 mA pad's cell_rise written twice its values (a patched copy of
    the writer, every corner): its rising path fails in typ, slow and fast,
    and no other row."""
    libs = _patched_libraries(FAULTS / "paths_c2p_table_doubled.patch", reduced, tmp_path)
    rows = paths.timed(design, libs, conditions, load, delays)
    assert paths.failing(rows) == {("Out16mA", c, "rise") for c in CORNERS}
    _faults_section()
    REPORT["faults"].append(paths.fault_row("16 mA pad's c2p -> pad cell_rise x 2 "
                                            "(paths_c2p_table_doubled.patch)", rows))


def test_a_p2c_cell_fall_doubled_fails_the_falling_input_paths_alone(
        reduced, design, load, conditions, delays, tmp_path):
    """The receivers' pad -> p2c cell_fall written twice its values (a
    patched copy of the writer, every corner): the falling rows of both input
    paths and of the clock (its falling latency through the In pad) fail in
    typ, slow and fast; every rising row, and every output path, passes."""
    libs = _patched_libraries(FAULTS / "paths_p2c_cell_fall_doubled.patch", reduced,
                              tmp_path)
    rows = paths.timed(design, libs, conditions, load, delays)
    assert paths.failing(rows) == {(p, c, "fall") for p in (*INPUTS, CLOCK)
                                   for c in CORNERS}
    _faults_section()
    REPORT["faults"].append(paths.fault_row("the receivers' pad -> p2c cell_fall x 2 "
                                            "(paths_p2c_cell_fall_doubled.patch)", rows))


def test_slow_and_fast_exchanged_fail_slow_and_fast(reduced, design, load, conditions,
                                                    delays):
    """The set given to OpenSTA with the slow and fast pad libraries
    exchanged (each read into the other's corner): every path, output, input
    and the clock, fails in slow and in fast, and typ passes."""
    libs = _pads(reduced)
    swapped = dict(libs, min=libs["max"], max=libs["min"])
    rows = paths.timed(design, swapped, conditions, load, delays)
    assert paths.failing(rows) == {(p, c, e) for p in ALL for c in ("min", "max")
                                   for e in EDGES}
    _faults_section()
    REPORT["faults"].append(paths.fault_row("slow and fast pad libraries exchanged", rows))


# --- the gate and its inputs ---------------------------------------------------------------------

@pytest.mark.parametrize("side", [1, -1])
def test_the_path_gate_at_its_edge(side):
    """Issue 38: at most 10 %.  Just inside passes, just past fails, each side."""
    row = lambda k: paths.PathRow("Out4mA", "typ", "rise", 5e-9 * (1 + side * k), 5e-9)
    assert row(0.0999).within and not row(0.1001).within


def _arrivals_and_delays(errors: dict[tuple[str, str, str], float]):
    arr, dl = [], []
    for (p, c, e), err in errors.items():
        kind = "output" if p in DRIVERS else "clock" if p == CLOCK else "input"
        out = kind == "output"
        arr.append(path_sta.Arrival(p, c, e, 4e-9 * (1 + err), 3e-10 if out else None,
                                    3.7e-9, kind))
        dl.append(path_bench.Delay(p, c, e, 4e-9, 2.6e-10 if out else None, 1.0))
    return arr, dl


def test_one_row_past_the_gate_fails_alone():
    keys = [(p, c, e) for p in ALL for c in CORNERS for e in EDGES]
    errors = {k: 0.05 * (-1) ** n for n, k in enumerate(keys)}
    errors[("Out30mA", "min", "fall")] = -0.12
    errors[("in_In", "max", "rise")] = 0.101
    rows = paths.compare(*_arrivals_and_delays(errors))
    assert paths.failing(rows) == {("Out30mA", "min", "fall"), ("in_In", "max", "rise")}
    assert [r.key for r in rows] == keys


def test_a_row_on_one_side_only_cannot_be_compared():
    arr, dl = _arrivals_and_delays({("Out4mA", "typ", "rise"): 0.0,
                                    ("Out4mA", "typ", "fall"): 0.0})
    with pytest.raises(path_design.PathError, match="not run"):
        paths.compare(arr, dl[:1])
    with pytest.raises(path_design.PathError, match="not in OpenSTA's report"):
        paths.compare(arr[:1], dl)
    bad = [path_bench.Delay("Out4mA", "typ", "rise", 0.0, 1e-10, 1.0), dl[1]]
    with pytest.raises(path_design.PathError, match="ngspice's delay 0"):
        paths.compare(arr, bad)


@pytest.mark.parametrize("first", [True, False])
def test_the_reports_worst_row_is_the_largest_error_of_any_kind_in_either_order(
        first, design):
    """An input path at -8.30 % beside an output path at +6.10 % and the clock
    at +2.40 %: the report's worst is the input path's row, first or last;
    the least |error|, or the output rows alone, would name another."""
    errors = {("in_In", "min", "fall"): -0.083, ("Out4mA", "typ", "rise"): 0.061,
              ("clock", "max", "rise"): 0.024}
    keys = list(errors) if first else list(errors)[::-1]
    rows = paths.compare(*_arrivals_and_delays({k: errors[k] for k in keys}))
    worst = [ln for ln in paths.report(rows, _arrivals_and_delays(errors)[1], design)
             if ln.startswith("Worst")]
    assert worst == ["Worst |error| 8.30 % (in_In fall, slow; limit 10 %)."]
    assert paths.fault_row("x", rows).endswith("| -8.3 % (in_In fall, slow) |")


@pytest.fixture(scope="module")
def clean_run(reduced, design, load, conditions):
    return path_sta.run(design, _pads(reduced), conditions,
                        path_design.lumped_capacitance(load))


def _garbled(r: path_sta.StaRun, log: str) -> path_sta.StaRun:
    return path_sta.StaRun(log, r.rc, r.corners, r.names)


def test_opensta_reads_the_set_cleanly(clean_run, design):
    """No warning (check_setup's unclocked register pins, unconstrained
    endpoints, missing delays among them), no endpoint that no constraint
    reaches but the six flops' clock pins, and every report parsed; each
    output path's report starts at its flop's clock pin at the clock's
    rising latency."""
    assert not re.search(r"warning|error", clean_run.log, re.I)
    assert path_sta.untimed(clean_run) == []
    listed = re.findall(r"^(\S+/CLK) \(sg13g2_dfrbpq_1\)\s+INF", clean_run.log, re.M)
    assert sorted(listed) == sorted(f"{f}/CLK" for f in design.flops)
    assert len(path_sta.parse(clean_run, design)) == len(ALL) * len(CORNERS) * 2


_UNCONSTRAINED_END = "\ntampad-unconstrained-end"


@pytest.mark.parametrize("how, says", [
    (lambda log: re.sub(r"^\s*\S+\s+data arrival time\s*$", "", log, count=1, flags=re.M),
     "'data arrival time' lines"),
    (lambda log: log.replace("tampad-path fast InOut30mA fall", "tampad-path fast "
                             "InOut30mA rise", 1), "out of order"),
    (lambda log: log.replace("tampad-path fast in_In fall", "tampad-path fast "
                             "in_In rise", 1), "out of order"),
    (lambda log: log[:log.index("tampad-path fast InOut30mA fall")] + "tampad-end\n",
     "reports for"),
    (lambda log: log.replace("tampad-end", "", 1), "did not reach its end"),
    (lambda log: log + "Warning: something odd\n", "warning/error line"),
    (lambda log: re.sub(r"(\d) v pad_Out4mA \(out\)", r"\1 ^ pad_Out4mA (out)", log,
                        count=1), "not the edge asked"),
    (lambda log: re.sub(r"(\d) v u_ff_in_In/D ", r"\1 ^ u_ff_in_In/D ", log, count=1),
     "not the edge asked"),
    (lambda log: log.replace("u_pad_Out16mA/c2p", "u_pad_Out16mA/cx", 1),
     "does not pass u_pad_Out16mA/c2p"),
    (lambda log: log.replace("u_pad_in_InOut30mA/p2c", "u_pad_in_InOut30mA/px", 1),
     "does not pass u_pad_in_InOut30mA/p2c"),
    (lambda log: log.replace(" time 1ns", " time 1ps", 1), "commands take time"),
    (lambda log: log.replace("fall -> fall", "fall -> rise", 1), "sections"),
    (lambda log: re.sub(r"network latency u_ff_\w+/CLK", "network latency u_x/CLK", log,
                        count=2), "no flop's clock pin"),
    (lambda log: re.sub(r"^0\.000000 0\.000000 source latency", "0.000000 0.100000 "
                        "source latency", log, count=1, flags=re.M), "source latency"),
    # an endpoint that no constraint reaches, and an unparsed line there
    (lambda log: log.replace(_UNCONSTRAINED_END, "\nu_x/A (sg13g2_inv_1)  INF  1.00  INF "
                             "(MET)" + _UNCONSTRAINED_END, 1),
     "endpoints no constraint reaches: u_x/A"),
    (lambda log: log.replace(_UNCONSTRAINED_END, "\nsomething odd" + _UNCONSTRAINED_END, 1),
     "unparsed line"),
    (lambda log: log.replace("tampad-unconstrained-end\n", "", 1),
     "no unconstrained endpoints' report"),
    (lambda log: log.replace("tampad-check-setup\n", "", 1), "no check_setup section"),
    (lambda log: log.replace("tampad-check-setup\n", "tampad-check-setup\nWarning: There "
                             "is 1 unconstrained endpoint.\n  q16\n", 1),
     "check_setup:\n  Warning: There is 1 unconstrained endpoint.\n    q16"),
])
def test_a_garbled_log_fails(clean_run, design, how, says):
    with pytest.raises(sta.StaError, match=re.escape(says)):
        path_sta.parse(_garbled(clean_run, how(clean_run.log)), design)


def test_the_clock_pins_time_must_be_the_clocks_latency(clean_run, design):
    """An output path's report whose clock pin stands 1 ps off the clock's
    rising latency fails: the two reports disagree on the clock."""
    m = re.search(r"tampad-path typ Out4mA rise\n.*?^(\s+[0-9.]+\s+[0-9.]+\s+)([0-9.]+)"
                  r"( \^ u_ff_Out4mA/CLK )", clean_run.log, re.M | re.S)
    moved = f"{float(m.group(2)) + 0.001:.6f}"
    log = clean_run.log[:m.start(2)] + moved + clean_run.log[m.end(2):]
    with pytest.raises(sta.StaError, match="the clock's rising latency"):
        path_sta.parse(_garbled(clean_run, log), design)


_LATENCY = """clock typ
Clock clk
rise -> rise
    min     max
0.000000 0.000000 source latency
{lo}         network latency u_ff_Out4mA/CLK
        {hi} network latency u_ff_in_In/CLK
---------------
{lo} {hi} latency
        0.001000 skew

fall -> fall
    min     max
0.000000 0.000000 source latency
0.400000         network latency u_ff_Out4mA/CLK
        0.404000 network latency u_ff_Out4mA/CLK
---------------
0.400000 0.404000 latency
        0.004000 skew
"""


@pytest.mark.parametrize("lo, hi", [("0.200000", "0.300000"), ("0.300000", "0.200000")])
def test_the_latency_is_the_max_column_in_either_order(design, lo, hi):
    """report_clock_latency's min and max columns 0.1 ns apart, the smaller
    in either: the clock's rising row is the max column's value (the late
    analysis the paths' reports are), neither the min column's nor the
    larger number."""
    rise, fall = path_sta._latency(_LATENCY.format(lo=lo, hi=hi), "typ", design, "x")
    assert (rise.edge, rise.kind, fall.edge) == ("rise", "clock", "fall")
    assert rise.arrival == pytest.approx(float(hi) * 1e-9, rel=1e-12)
    assert fall.arrival == pytest.approx(0.404e-9, rel=1e-12)


def test_a_missing_library_or_program_fails(reduced, design, conditions, tmp_path,
                                            monkeypatch):
    libs = dict(_pads(reduced), max=tmp_path / "gone.lib")
    with pytest.raises(sta.StaError, match="gone.lib not found"):
        path_sta.arrivals(design, libs, conditions, 4e-12)
    monkeypatch.setenv("TAMPAD_STA", "no-such-sta")
    with pytest.raises(sta.StaError, match="no-such-sta' not found"):
        path_sta.arrivals(design, _pads(reduced), conditions, 4e-12)


def test_a_library_without_a_path_fails(reduced, design, conditions, tmp_path):
    """The 16 mA pad's c2p -> pad timing group taken out of the slow library:
    OpenSTA warns, or the slow corner's report loses the path; either fails."""
    libs = _pads(reduced)
    text = libs["min"].read_text()
    cell = text.index("cell (sg13g2_IOPadOut16mA)")
    start = text.index("timing () {", cell)
    end = text.index("\n      }\n", start) + len("\n      }\n")
    assert "cell_fall" in text[start:end] and "cell (" not in text[start:end]
    faulty = tmp_path / libs["min"].name
    faulty.write_text(text[:start] + text[end:])
    with pytest.raises(sta.StaError):
        path_sta.arrivals(design, dict(libs, min=faulty), conditions, 4e-12)


# --- padded.v: mapped, then timed with no pin unclocked or unconstrained -------------------------

@pytest.fixture(scope="module")
def padded_netlist(reduced):
    from test_yosys_map import PLAN, TOP
    assert TOP == PADDED_TOP
    return path_sta.padded_netlist(PADDED, TOP, PLAN, _pads(reduced)["typ"])


def _check_padded(netlist: str, sdc_text: str, libs: dict, conditions, waiting):
    return path_sta.check_design(netlist, PADDED_TOP, sdc_text, libs, conditions, waiting)


def test_padded_v_is_timed_with_no_pin_unclocked_or_unconstrained(padded_netlist, reduced,
                                                                   conditions):
    """tests/cases/paths/padded.v mapped by Yosys (its clock on the port clk
    through an In pad) and read with the 1.8 V set and padded.sdc: OpenSTA
    warns of nothing (no unclocked register pin, no unconstrained endpoint,
    no missing delay), and the endpoints that no constraint reaches are the
    five flops' clock pins and the InOut pad's c2p_en alone, which waits
    for the three-state arc (no library holds it)."""
    libs = _pads(reduced)
    waiting = path_sta.waiting_enables(padded_netlist, libs["typ"])
    assert len(waiting) == 1 and all(p.endswith("/c2p_en") for p in waiting)
    for lib in libs.values():
        assert path_sta.waiting_enables(padded_netlist, lib) == {
            p: w.replace(libs["typ"].name, lib.name) for p, w in waiting.items()}
    r = _check_padded(padded_netlist, PADDED_SDC.read_text(), libs, conditions, waiting)
    assert not re.search(r"warning|error", r.log, re.I)
    assert "There are" not in r.log and "There is" not in r.log
    clocks = re.findall(r"^tampad-clock-pin (\S+)$", r.log, re.M)
    assert len(clocks) == 5
    assert path_sta.untimed(r) == list(waiting)
    REPORT["padded"] = [
        "## tests/cases/paths/padded.v timed", "",
        "Mapped by Yosys (tampad.verify.yosys_map's script), read with the 1.8 V set "
        "and tests/cases/paths/padded.sdc: OpenSTA's check_setup warns of nothing (no "
        "unclocked register pin, no unconstrained endpoint); report_checks "
        f"-unconstrained lists the {len(clocks)} flops' clock pins (OpenSTA's rule: each "
        "is clocked through the In pad) and, not timed, "
        + "; ".join(f"{p}: {w}" for p, w in waiting.items()) + "."]


def _patched_file(patch: Path, rel: str, tmp: Path) -> Path:
    """A copy of the repository's file rel with the patch applied (a
    deliberate test bug, never the product)."""
    assert patch.read_text().startswith("# DELIBERATE TEST BUG"), patch.name
    copy = tmp / patch.stem
    (copy / rel).parent.mkdir(parents=True)
    (copy / rel).write_bytes((ROOT / rel).read_bytes())
    r = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, capture_output=True,
                       text=True)
    assert r.returncode == 0, f"{patch.name} no longer applies:\n{r.stdout}{r.stderr}"
    return copy / rel


def test_an_output_without_its_delay_is_seen(padded_netlist, reduced, conditions, tmp_path):
    """padded.sdc with q16 left out of set_output_delay (a planted patch):
    OpenSTA finds an unconstrained endpoint, and the check fails naming it."""
    sdc = _patched_file(FAULTS / "paths_padded_output_delay_dropped.patch",
                        "tests/cases/paths/padded.sdc", tmp_path)
    libs = _pads(reduced)
    with pytest.raises(sta.StaError, match=r"check_setup:\n(.*\n)*.*unconstrained "
                       r"endpoint\.\n\s+q16$"):
        _check_padded(padded_netlist, sdc.read_text(), libs, conditions,
                      path_sta.waiting_enables(padded_netlist, libs["typ"]))


def test_a_clock_that_does_not_pass_its_pad_is_seen(padded_netlist, reduced, conditions,
                                                    tmp_path):
    """The In pad's pad -> p2c timing group taken out of every library (the
    issue's starting point): the clock never gets through its pad, OpenSTA
    finds the five flops unclocked, and the check fails naming them."""
    libs = {}
    for c, lib in _pads(reduced).items():
        text = lib.read_text()
        cell = text.index("cell (sg13g2_IOPadIn)")
        start = text.index("timing () {", cell)
        end = text.index("\n      }\n", start) + len("\n      }\n")
        assert 'related_pin : "pad"' in text[start:end] and "cell (" not in text[start:end]
        libs[c] = tmp_path / lib.name
        libs[c].write_text(text[:start] + text[end:])
    with pytest.raises(sta.StaError, match=r"5 unclocked register/latch pins"):
        _check_padded(padded_netlist, PADDED_SDC.read_text(), libs, conditions, {})


def test_an_untimed_pin_not_named_waiting_is_seen_and_a_stale_one_too(
        padded_netlist, reduced, conditions):
    """With no pin named as waiting, the InOut pad's c2p_en (reached by no
    constraint: its three-state arc is not written) fails the check by name;
    a pin named as waiting that OpenSTA times (a flop's D) fails as stale."""
    libs = _pads(reduced)
    waiting = path_sta.waiting_enables(padded_netlist, libs["typ"])
    (pin,) = waiting
    with pytest.raises(sta.StaError, match=rf"endpoints no constraint reaches: "
                       rf"{re.escape(pin)}$"):
        _check_padded(padded_netlist, PADDED_SDC.read_text(), libs, conditions, {})
    flop_d = re.search(r"sg13g2_dfrbpq_1 (\S+) \(", padded_netlist).group(1) + "/D"
    with pytest.raises(sta.StaError, match=rf"times after all: {re.escape(flop_d)}$"):
        _check_padded(padded_netlist, PADDED_SDC.read_text(), libs, conditions,
                      dict(waiting, **{flop_d: "planted"}))
