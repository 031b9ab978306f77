"""Whole timed paths (issue 38): OpenSTA, with the kit's standard-cell Liberty
read in place and tampad's pad libraries, against one ngspice run of each
whole path, in typ, slow and fast at 1.8 V.

The design (tampad.verify.path_design, committed as tests/cases/paths/): a
kit flop -> c2p of each driver -> pad -> the SDC's load (spec.PATH_LOAD).
The pad libraries are the session's (conftest's `reduced`: CI's sampled
grid at 1.8 V).  Each path's OpenSTA arrival within PATH_REL of its run in
every corner and edge; planted faults on a copy of the libraries (a c2p ->
pad table x 2; slow and fast exchanged) fail exactly the rows they touch.
The input paths wait for the pad -> p2c arc, which no library holds.
reports/paths.md is the session's report.
"""
from __future__ import annotations

import re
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
REPORT: dict[str, list[str]] = {}


@pytest.fixture(scope="module", autouse=True)
def write_report():
    """reports/paths.md, when every section was made (the whole module ran)."""
    yield
    want = ("paths", "faults")
    if all(k in REPORT for k in want):
        text = ["# Whole timed paths: OpenSTA against one ngspice run of each path", "",
                "Written by tests/test_paths.py (its session's own ngspice runs; the "
                "pad libraries on CI's sampled grid at 1.8 V, spec.LIB_CHECK_SAMPLE). "
                "Each path: a kit flop (sg13g2_dfrbpq_1) -> c2p -> pad -> "
                f"{spec.PATH_LOAD}; delays from the clock's 50 % to the pad's 50 %.", ""]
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


# --- the design and its SDC -------------------------------------------------------------------

def test_the_design_and_its_sdc_are_the_committed_files(design, load):
    """tests/cases/paths holds the design's Verilog and its SDC as the code
    writes them from tampad.spec: a value changed on one side fails here."""
    assert path_design.verilog(design) == (COMMITTED / "design.v").read_text()
    c = path_design.lumped_capacitance(load)
    assert path_design.sdc(design, c) == (COMMITTED / "paths.sdc").read_text()


def test_the_sdc_says_what_issue_38s_paths_use(design, load):
    """The SDC's lines, from the values spec.json records: a 100 ns clock of
    0.1 ns transition, 0.1 ns on the inputs, 0 input and output delay, the
    4 pF of lumped_4p on every pad port, derates 1."""
    text = path_design.sdc(design, path_design.lumped_capacitance(load))
    for line in ("create_clock -name clk -period 100 [get_ports clk]",
                 "set_clock_transition 0.1 [get_clocks clk]",
                 "set_input_transition 0.1 [get_ports {d rst_n}]",
                 "set_input_delay 0 -clock clk [get_ports {d rst_n pad_InOut30mA}]",
                 "set_output_delay 0 -clock clk [get_ports {pad_Out4mA pad_Out16mA "
                 "pad_Out30mA pad_InOut30mA}]",
                 "set_load 4 [get_ports {pad_Out4mA pad_Out16mA pad_Out30mA "
                 "pad_InOut30mA}]",
                 "set_timing_derate -early 1", "set_timing_derate -late 1"):
        assert line in text.splitlines(), line


def test_the_design_times_every_driver_and_no_receiver(design):
    assert [p.name for p in design.paths] == list(DRIVERS)
    assert [p.enable for p in design.paths] == [False, False, False, True]
    text = path_design.verilog(design)
    assert "sg13g2_IOPadIn " not in text and ".p2c(" not in text


def test_input_paths_wait_for_the_pad_p2c_arc(design):
    """The In and InOut pads' pad -> p2c arc is left out of every library
    (tampad.models.left_out): no input path is timed, and the design says
    why; the day the arc is written the design refuses until the input paths
    are built."""
    assert {w.pad for w in design.waiting} == {"sg13g2_IOPadIn", "sg13g2_IOPadInOut30mA"}
    for w in design.waiting:
        assert w.arc == Arc(w.pad, "pad", "p2c") and not left_out.in_set(w.arc)
        assert w.why == left_out.note(w.arc) and "left out" in w.why
    with pytest.raises(path_design.PathError, match=r"pad->p2c is now written, and the "
                       r"input paths .* are not built"):
        path_design.design(written=lambda a: True)
    with pytest.raises(path_design.PathError, match=r"Out16mA c2p->pad is not written"):
        path_design.design(written=lambda a: a.cell != "sg13g2_IOPadOut16mA"
                           and left_out.in_set(a))


def test_no_library_of_the_set_holds_the_pad_p2c_arc(reduced, design):
    """Why no input path is timed: every library of the 1.8 V set leaves the
    receivers' pad -> p2c out (their p2c pin has no timing group), as the
    design's waiting paths say."""
    from tampad.verify import liberty_read
    for corner, (_, path) in reduced.items():
        lib = liberty_read.read(path)
        for w in design.waiting:
            assert not lib.cell(w.pad).pins["p2c"].timings, (corner, w.pad)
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

def test_the_runs_step_by_count_and_hold_the_edge_floor(design, load, conditions):
    """The step is the 100 ns period over 1000 (0.1 ns); a pad edge of 8 steps
    passes the judge, one of just under 8 is refused naming the deck, as is a
    pad that has not settled."""
    p = design.paths[0]
    cond = measure.Conditions(p.pad, "typ", conditions["typ"].iovdd,
                              conditions["typ"].vdd, conditions["typ"].temp)
    d = path_bench.deck(p, load, cond)
    assert re.search(r"^\.tran 1e-10 \S+ 0 1e-10$", d.text, re.M)
    assert d.name.startswith("whole path sg13g2_dfrbpq_1 -> sg13g2_IOPadOut4mA into "
                             "lumped_4p")

    def result(tr, high=cond.iovdd):
        m = {"delay_rise": 5e-9, "delay_fall": 4e-9, "q_rise": 3e-10, "q_fall": 3e-10,
             "tr_rise": 3e-9, "tr_fall": tr, "v_start": 0.0, "v_high": high, "v_low": 0.0}
        return ngspice.Result(d.name, m, {}, 1.0, 1.0)
    assert len(path_bench.judge(d, result(8 * 1e-10 * 1.0001), cond, p)) == 2
    with pytest.raises(ngspice.SimulationError, match=r"whole path .* fewer than 8"):
        path_bench.judge(d, result(8 * 1e-10 * 0.999), cond, p)
    with pytest.raises(ngspice.SimulationError, match=r"whole path .* not settled"):
        path_bench.judge(d, result(3e-9, high=cond.iovdd * (1 - 1.01 * spec.SETTLED)),
                         cond, p)


def test_each_path_within_10_percent_in_every_corner(clean, delays, design):
    """Every output path, typ, slow and fast, both pad edges: OpenSTA's data
    arrival within 10 % of the whole path's ngspice run (spec.PATH_REL)."""
    assert len(clean) == len(DRIVERS) * len(CORNERS) * 2
    assert {r.path for r in clean} == set(DRIVERS)
    REPORT["paths"] = ["## Each path, corner and edge at 1.8 V", "",
                       f"OpenSTA's data arrival against the run (limit "
                       f"{100 * spec.PATH_REL:g} %).", ""] + \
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


def test_slow_and_fast_exchanged_fail_slow_and_fast(reduced, design, load, conditions,
                                                    delays):
    """The set given to OpenSTA with the slow and fast pad libraries
    exchanged (each read into the other's corner): every path fails in slow
    and in fast, and typ passes."""
    libs = _pads(reduced)
    swapped = dict(libs, min=libs["max"], max=libs["min"])
    rows = paths.timed(design, swapped, conditions, load, delays)
    assert paths.failing(rows) == {(p, c, e) for p in DRIVERS for c in ("min", "max")
                                   for e in ("rise", "fall")}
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
        arr.append(path_sta.Arrival(p, c, e, 4e-9 * (1 + err), 3e-10, 3.7e-9))
        dl.append(path_bench.Delay(p, c, e, 4e-9, 2.6e-10, 1.0))
    return arr, dl


def test_one_row_past_the_gate_fails_alone():
    keys = [(p, c, e) for p in DRIVERS for c in CORNERS for e in ("rise", "fall")]
    errors = {k: 0.05 * (-1) ** n for n, k in enumerate(keys)}
    errors[("Out30mA", "min", "fall")] = -0.12
    rows = paths.compare(*_arrivals_and_delays(errors))
    assert paths.failing(rows) == {("Out30mA", "min", "fall")}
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


@pytest.fixture(scope="module")
def clean_run(reduced, design, load, conditions):
    return path_sta.run(design, _pads(reduced), conditions,
                        path_design.lumped_capacitance(load))


def _garbled(r: path_sta.StaRun, log: str) -> path_sta.StaRun:
    return path_sta.StaRun(log, r.rc, r.corners, r.names)


def test_opensta_reads_the_set_cleanly(clean_run, design):
    assert not re.search(r"warning|error", clean_run.log, re.I)
    assert len(path_sta.parse(clean_run, design)) == len(DRIVERS) * len(CORNERS) * 2


@pytest.mark.parametrize("how, says", [
    (lambda log: re.sub(r"^\s*\S+\s+data arrival time\s*$", "", log, count=1, flags=re.M),
     "'data arrival time' lines"),
    (lambda log: log.replace("tampad-path fast InOut30mA fall", "tampad-path fast "
                             "InOut30mA rise", 1), "out of order"),
    (lambda log: log[:log.index("tampad-path fast InOut30mA fall")] + "tampad-end\n",
     "reports for"),
    (lambda log: log.replace("tampad-end", "", 1), "did not reach its end"),
    (lambda log: log + "Warning: something odd\n", "warning/error line"),
    (lambda log: re.sub(r"(\d) v pad_Out4mA \(out\)", r"\1 ^ pad_Out4mA (out)", log,
                        count=1), "not the edge asked"),
    (lambda log: log.replace("u_pad_Out16mA/c2p", "u_pad_Out16mA/cx", 1),
     "does not pass u_pad_Out16mA/c2p"),
    (lambda log: log.replace(" time 1ns", " time 1ps", 1), "commands take time"),
])
def test_a_garbled_log_fails(clean_run, design, how, says):
    with pytest.raises(sta.StaError, match=re.escape(says)):
        path_sta.parse(_garbled(clean_run, how(clean_run.log)), design)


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
