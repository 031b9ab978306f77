"""Shared fixtures: models generated once per session from fresh ngspice runs.

Every pad is generated at each supply of the session in its three corners
and merged into one typ/min/max file, as `make ibis` does; the tests check
the merged files.  What the drivers play is tests/ci_sample.py's: in CI a
fixed sample at 1.8 and 3.3 V (every test load on every driver once, every
case near its limit, every load class), under `make verify` every test load
on every driver in every corner at 1.8, 2.5 and 3.3 V; EXTRA beside either.

The cache lives in a folder of this session, so no result of an earlier run is
reused.  The kit and ngspice are on every machine that runs the tests: without
either the session stops at once with one line, and nothing stands aside.

A test names the rows of ../shared/spec-rows.md it proves with
`@pytest.mark.proves("uc1.iv", ...)`; tests/test_spec_rows.py holds every id to
a KNOWN_GAPS.md row or such a test.
"""
from __future__ import annotations

import os
import resource
import shutil
import time
from pathlib import Path

import pytest

import ci_sample
from tampad import spec
from tampad.characterise import arcs, measure, ngspice
from tampad.kits import kit
from tampad.models import generate, left_out, liberty, merge
from tampad.verify import check, gaps, report

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
LOADS = sorted((CASES / "loads").glob("*.cir"))
PADS = kit.CHARACTERISED
DRIVERS = tuple(p for p in PADS if kit.pad(p).drive)
PAD = "sg13g2_IOPadInOut30mA"      # the pad of the single-pad tests
# nominal iovdd of the session's models and what each driver plays there
SUPPLIES = ci_sample.SUPPLIES
MATRIX = ci_sample.MATRIX
SLOW_LOADS = ("line50_2n_47p", "lumped_47p", "series100_33p", "series47_line50_1n_22p")
VDD, TEMP = 1.2, 25.0              # the kit Liberty's typical conditions
CORNERS = ("typ", "min", "max")
# Beyond the matrix, each held to its KNOWN_GAPS.md rows: the supplies between
# 1.8 and 3.3 V where the 4 mA pad was measured out of tolerance (its
# staircases on lines at max), and the study loads that the corner study at
# 1.8 V found out of tolerance with the pairs the files carry (loads from
# tests/cases/loads or studies/loads): (pad, nominal iovdd, corner, loads).
# EXTRA_VERIFY: only under `make verify` (tests/ci_sample.py says why).
EXTRA_CI = (("sg13g2_IOPadOut4mA", 2.8, "max",
             ("line50_5p", "line50_series22_5p", "line65_1n_2p")),
            ("sg13g2_IOPadOut4mA", 2.5, "max", ("line65_1n_2p",)),
            ("sg13g2_IOPadInOut30mA", 1.8, "min", ("pulldown1k_3p",)),
            ("sg13g2_IOPadOut30mA", 1.8, "typ", ("pulldown1k_3p",)),
            ("sg13g2_IOPadOut30mA", 1.8, "min", ("pulldown1k_3p",)),
            ("sg13g2_IOPadOut16mA", 1.8, "max", ("line40_2n_1p",)))
EXTRA_VERIFY = (("sg13g2_IOPadOut30mA", 2.5, "min", ("pulldown1k_3p",)),)
EXTRA = EXTRA_CI + (EXTRA_VERIFY if MATRIX == "verify" else ())
STUDY_LOADS = ROOT / "studies" / "loads"
REPORT: dict = {}
_T0 = time.perf_counter()
_T0_EPOCH = time.time()


def pytest_configure(config):
    config.addinivalue_line("markers", "proves(*ids): the rows of the specification "
                            "(tests/fixtures/spec-rows.md) this test proves")
    config.addinivalue_line("markers", "last: runs after every other test (it "
                            "counts what the whole session ran)")


def machine_problem() -> str | None:
    """Why this machine cannot run the tests, in one line (None: it can)."""
    try:
        kit.kit_dir()
    except (kit.KitError, kit.InputError) as e:
        return f"tampad tests: {e} (the kit is on every machine that runs the tests)"
    if shutil.which(ngspice.NGSPICE) is None:
        return (f"tampad tests: ngspice ('{ngspice.NGSPICE}') is not on the PATH "
                "(ngspice 45 is on every machine that runs the tests)")
    from tampad.verify import sta
    for tool in ("sta", "yosys"):
        try:
            sta.program(tool)
        except sta.StaError as e:
            return f"tampad tests: {e} (OpenSTA and Yosys read every Liberty written)"
    return None


def pytest_sessionstart(session):
    problem = machine_problem()
    if problem:
        pytest.exit(problem, returncode=2)


def pytest_collection_modifyitems(config, items):
    items.sort(key=lambda it: it.get_closest_marker("last") is not None)


@pytest.fixture(scope="session", autouse=True)
def fresh_cache(tmp_path_factory):
    os.environ["TAMPAD_CACHE"] = str(tmp_path_factory.mktemp("cache"))
    yield


@pytest.fixture(scope="session")
def corner_files(tmp_path_factory) -> dict[tuple[str, float, str], Path]:
    """Single-corner files of every pad at each nominal supply, each corner at
    its own supplies and temperature (vdd 1.2 V, 25 C nominal).  Every run of
    every supply goes out as one batch (per round of the windows); the files
    are then written per supply from the cache."""
    d = tmp_path_factory.mktemp("ibis")
    keys = [(p, v, c) for v in SUPPLIES for c in CORNERS for p in PADS]
    every = [measure.corner_conditions(p, c, v, VDD, TEMP) for p, v, c in keys]
    # EXTRA's pads at its own supplies go in the same batch, so that no worker
    # waits for another to finish a supply of its own
    every += [measure.corner_conditions(p, c, v, VDD, TEMP) for p, v in extra_supplies()
              for c in CORNERS]
    generate.characterise_many(every)
    out = {}
    for v in SUPPLIES:
        sub = d / f"iovdd{v:g}"
        ks = [k for k in keys if k[1] == v]
        conds = [measure.corner_conditions(p, c, v, VDD, TEMP) for p, _, c in ks]
        out.update(zip(ks, generate.generate_many(conds, sub)))
    return out


@pytest.fixture(scope="session")
def all_models(corner_files) -> dict[tuple[str, float], Path]:
    """The merged typ/min/max file of every pad at each supply."""
    return {(p, v): merge.merge_paths([corner_files[(p, v, c)] for c in CORNERS])
            for v in SUPPLIES for p in PADS}


@pytest.fixture(scope="session")
def models(all_models) -> dict[float, Path]:
    """The InOut pad's files, by supply."""
    return {v: all_models[(PAD, v)] for v in SUPPLIES}


@pytest.fixture(scope="session")
def playback_rows(all_models) -> dict[tuple[str, float, str], list]:
    """Every driver on the test loads it plays there (tests/ci_sample.py), and
    every pad's I-V (and thresholds), in every corner: each column of the
    merged file against the transistor pad at that corner, all as one batch
    (per round)."""
    keys, plays = [], []
    for (pad, v), p in all_models.items():
        for c in CORNERS:
            lds = loads_at(pad, v, c) if kit.pad(pad).drive else []
            f, cond, lds_ = check.prepare(p, lds, corner=c)
            keys.append((pad, v, c))
            plays.append(check.Play(f, cond, lds_))
    out = {}
    for k, played in zip(keys, check.play_many(plays)):
        if played.refused:
            raise ngspice.SimulationError("\n".join(played.refused))
        REPORT.setdefault("patterns", {})[k] = played.patterns
        out[k] = played.rows
    return out


def loads_at(pad: str, v: float, corner: str) -> list[Path]:
    """The test loads a driver plays at nominal supply v in that corner."""
    return ci_sample.plays(pad, v, corner, LOADS)


def extra_supplies() -> list[tuple[str, float]]:
    """EXTRA's (pad, nominal iovdd) that the session's supplies do not hold."""
    return sorted({(p, v) for p, v, _, _ in EXTRA if v not in SUPPLIES})


@pytest.fixture(scope="session")
def extra_models(tmp_path_factory, corner_files, all_models) -> dict[tuple[str, float], Path]:
    """EXTRA's pads merged from their three corners at its supplies (the
    session's file where it has one; corner_files ran the others' decks)."""
    out = {(p, v): all_models[(p, v)] for p, v, _, _ in EXTRA if v in SUPPLIES}
    for pad, v in extra_supplies():
        d = tmp_path_factory.mktemp(f"extra_{v:g}")
        conds = [measure.corner_conditions(pad, c, v, VDD, TEMP) for c in CORNERS]
        out[(pad, v)] = merge.merge_paths(generate.generate_many(conds, d))
    return out


@pytest.fixture(scope="session")
def extra_rows(extra_models) -> dict[tuple[str, float, str], list]:
    """EXTRA: each pad's merged file at that supply, played at the corner on
    those loads (delays and slews only)."""
    out = {}
    for pad, v, corner, names in EXTRA:
        lds = [next(p for p in (CASES / "loads" / f"{n}.cir", STUDY_LOADS / f"{n}.cir")
                    if p.exists()) for n in names]
        out[(pad, v, corner)] = check.run(extra_models[(pad, v)], lds, corner=corner,
                                          with_iv=False)
    return out


def gap_id(pad: str, v: float, what: str, corner: str = "typ") -> str:
    """typ rows keep the id they had before the corners came."""
    c = "" if corner == "typ" else f" {corner}"
    return f"playback {pad} iovdd={v:g}{c} {what}"


def judge(rows_by_key: dict, known_gaps: dict) -> tuple[list, list, dict]:
    """Every gated row within tolerance, or a KNOWN_GAPS row exactly as
    recorded (signed, at its digits; gaps.hold): (failures, gaps now met, rows
    marked for the report)."""
    failures, closed, marked = [], [], {}
    for (pad, v, c), rows in sorted(rows_by_key.items()):
        print(f"\n{pad}, iovdd = {v} V nominal, {c}\n" + check.table(rows))
        out = []
        for r in rows:
            if not r.gated:
                out.append((r, "info: default variant"))
                continue
            gid = gap_id(pad, v, r.what, c)
            err = 100 * r.rel
            if gid in known_gaps:
                g = known_gaps[gid]
                out.append((r, f"known gap (recorded {g.measured:+g} %)"))
                if r.ok:
                    closed.append(gid)
                elif (why := gaps.hold(g, err)) is not None:
                    failures.append(why)
            else:
                out.append((r, "ok" if r.ok else "FAIL"))
                if not r.ok:
                    failures.append(f"{gid}: {err:.2f} % (limit "
                                    f"{100 * r.limit / abs(r.transistor):.2f} %)")
        marked[(pad, v, c)] = out
    return failures, closed, marked


@pytest.fixture(scope="session")
def known_gaps() -> dict[str, gaps.Gap]:
    """The figure rows of KNOWN_GAPS.md."""
    return {k: g for k, g in gaps.load().items() if g.built}


def _own_cpu() -> float:
    r = resource.getrusage(resource.RUSAGE_SELF)
    return r.ru_utime + r.ru_stime


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_protocol(item, nextitem):
    """The test process's own CPU (Python: tables, solves, merges, checks; not
    ngspice, which runs in the workers' children) per test file, set-up of the
    session's fixtures included where a test first asks for them."""
    c0 = _own_cpu()
    yield
    f = item.nodeid.split("::")[0]
    own = REPORT.setdefault("python_cpu", {})
    own[f] = own.get(f, 0.0) + _own_cpu() - c0


def pytest_sessionfinish(session, exitstatus):
    # only a session that played the matrix writes the report: a run of a few
    # tests would leave a stub in its place (it did, from 7c7c4bf to 3c60351)
    if "patterns" not in REPORT:
        return
    if MATRIX == "verify":
        # the whole matrix writes its own short report; reports/playback.md
        # stays CI's
        if "playback" in REPORT:
            from tampad.verify import verify_report
            marked = {**REPORT["playback"], **REPORT.get("extra", {})}
            (ROOT / "reports" / "verify.md").write_text(verify_report.render(
                marked, ROOT, ngspice.cache_dir(), time.perf_counter() - _T0))
        return
    REPORT["stats"] = ngspice.STATS
    REPORT["session_wall"] = time.perf_counter() - _T0
    REPORT["jobs"] = ngspice.n_jobs()
    (ROOT / "reports").mkdir(exist_ok=True)
    (ROOT / "reports" / "playback.md").write_text(report.render(REPORT))


# --- Liberty: the session's one characterisation (tests/test_liberty.py, test_paths.py) ---

LIB_IOVDD = 1.8                 # the reduced supply CI writes libraries at


def kit_conditions(corner: str):
    _, iovdd, vdd, temp = spec.LIBERTIES[corner]
    return lambda pad: measure.Conditions(pad, corner, iovdd, vdd, temp)


def reduced_conditions(corner: str, netlist: str | None = None):
    return lambda pad: measure.corner_conditions(pad, corner, LIB_IOVDD, spec.VDD_TYP,
                                                 netlist=netlist)


KIT_GRID = arcs.Grid(*spec.LIB_KIT_SAMPLE, kit=True)
CHECK_GRID = arcs.Grid(*spec.LIB_CHECK_SAMPLE)


@pytest.fixture(scope="session")
def liberty_records():
    """Every corner at the kit's conditions (the medians' sample) and at 1.8 V
    (the check's sample), in one characterisation."""
    reqs = [arcs.Request(list(PADS), kit_conditions(c), c, KIT_GRID, left_out_too=True)
            for c in CORNERS] + \
           [arcs.Request(list(PADS), reduced_conditions(c), c, CHECK_GRID) for c in CORNERS]
    recs = arcs.characterise_many(reqs)
    return dict(zip(CORNERS, recs[:3])), dict(zip(CORNERS, recs[3:]))


@pytest.fixture(scope="session")
def kit_records(liberty_records):
    return liberty_records[0]


@pytest.fixture(scope="session")
def reduced(liberty_records, tmp_path_factory):
    """corner -> (record, the library written from it) at 1.8 V."""
    d = tmp_path_factory.mktemp("liberty")
    return {c: (rec, liberty.write(left_out.written(rec), d))
            for c, rec in liberty_records[1].items()}
