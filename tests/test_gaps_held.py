"""Every figure row of KNOWN_GAPS.md is held (issue 37): measured again and
held exactly as recorded by CI's fixed sample, or by `make verify`'s whole
matrix, or (the CI time and CPU rows alone) by the benchmark and the 2-core
run the README names.  A row held by none of them fails."""
from __future__ import annotations

import re

import pytest

import ci_sample
from tampad.verify import gaps

from conftest import CASES, EXTRA_CI, EXTRA_VERIFY, ROOT

VERIFY_SUPPLIES = (1.8, 2.5, 3.3)
TEST_LOADS = {p.stem for p in (CASES / "loads").glob("*.cir")}
# the rows each test holds exactly, by the start of their ids (the test reads
# KNOWN_GAPS.md for them)
HELD_IN_CI = {"liberty ": "tests/test_liberty.py", "lvs ": "tests/test_lvs.py",
              "iq ": "tests/test_iq.py", "fit ": "tests/test_fit.py"}
# rows of time and CPU: a benchmark reports them, no test times anything
BENCH = ("ci ", "bench ")
_PLAY = re.compile(r"^playback (\S+) iovdd=([\d.]+)(?: (min|max))? (\S+) ")
_OWN = re.compile(r"^own-fixture (\S+) iovdd=([\d.]+) ")
_STEP = re.compile(r"^step study (\S+) iovdd=([\d.]+) (typ|min|max) (\S+)$")


def _in(extra, pad: str, v: float, corner: str, load: str) -> bool:
    return any((p, s, c) == (pad, v, corner) and load in names for p, s, c, names in extra)


def ci_plays(pad: str, v: float, corner: str, load: str) -> bool:
    return _in(EXTRA_CI, pad, v, corner, load) or \
        load in ci_sample.CI_PLAYS.get((pad, v, corner), ())


def held_by(gid: str) -> str | None:
    """'CI', 'verify', 'bench' or None (held by nothing)."""
    if m := _PLAY.match(gid):
        pad, v, corner, load = m.group(1), float(m.group(2)), m.group(3) or "typ", m.group(4)
        if ci_plays(pad, v, corner, load):
            return "CI"
        if (v in VERIFY_SUPPLIES and load in TEST_LOADS) or \
                _in(EXTRA_VERIFY, pad, v, corner, load):
            return "verify"
        return None
    if m := _OWN.match(gid):
        pad, v = m.group(1), float(m.group(2))
        # test_variants replays the own fixtures at 1.8 V and at EXTRA's
        # supplies in CI, at every supply under make verify
        if v == 1.8 or any((p, s) == (pad, v) for p, s, _, _ in EXTRA_CI):
            return "CI"
        return "verify" if v in VERIFY_SUPPLIES else None
    if m := _STEP.match(gid):
        from test_steps import SAMPLE, STUDY
        case = (m.group(1), float(m.group(2)), m.group(3), m.group(4))
        if case in SAMPLE and ci_sample.MATRIX == "ci":
            return "CI"
        return "verify" if case in STUDY else None
    for start, test in HELD_IN_CI.items():
        if gid.startswith(start):
            text = (ROOT / test).read_text()
            return "CI" if ("gaps.load()" in text or "known_gaps" in text) else None
    if gid.startswith(BENCH):
        return "bench"
    return None


def figure_rows() -> list[str]:
    return [k for k, g in gaps.load().items() if g.built]


def test_every_figure_row_is_held():
    rows = figure_rows()
    assert rows, "KNOWN_GAPS.md holds no figure row: the file was not read"
    where = {gid: held_by(gid) for gid in rows}
    orphans = [gid for gid, h in where.items() if h is None]
    assert not orphans, "KNOWN_GAPS figure rows that neither CI nor make verify " \
        "holds:\n" + "\n".join(orphans)
    print("\n".join(f"{h}: {gid}" for gid, h in sorted(where.items(), key=lambda kv: kv[1])))


@pytest.mark.parametrize("gid,want", [
    # a case CI plays, one only the whole matrix plays, one nothing plays
    ("playback sg13g2_IOPadOut16mA iovdd=3.3 max r50gnd_2p pad slew fall 20-80", "CI"),
    ("playback sg13g2_IOPadOut16mA iovdd=2.5 max r50gnd_2p pad slew fall 20-80", "verify"),
    ("playback sg13g2_IOPadOut16mA iovdd=2.2 max r50gnd_2p pad slew fall 20-80", None),
    ("playback sg13g2_IOPadOut16mA iovdd=3.3 max nosuchload pad slew fall 20-80", None),
    ("playback sg13g2_IOPadOut30mA iovdd=1.8 min pulldown1k_3p pad delay fall", "CI"),
    ("playback sg13g2_IOPadOut30mA iovdd=1.8 pulldown1k_3p pad slew fall 20-80", "CI"),
    ("playback sg13g2_IOPadOut30mA iovdd=2.5 min pulldown1k_3p pad slew fall 20-80",
     "verify"),
    ("playback sg13g2_IOPadOut30mA iovdd=2.5 typ pulldown1k_3p pad slew fall 20-80", None),
    ("own-fixture sg13g2_IOPadOut4mA iovdd=2.5 pullup fixture_100R_2.5V pad slew rise 20-80",
     "CI"),
    ("own-fixture sg13g2_IOPadOut16mA iovdd=2.5 pullup fixture_100R_2.5V pad slew rise 20-80",
     "verify"),
    ("own-fixture sg13g2_IOPadOut16mA iovdd=2.2 pullup fixture_100R_2.2V pad slew rise 20-80",
     None),
    ("own-fixture sg13g2_IOPadOut16mA iovdd=3.3 pullup fixture_100R_3.3V pad slew rise 20-80",
     "verify"),
    ("step study sg13g2_IOPadOut16mA iovdd=1.8 min line65_1n_2p", "verify"),
    ("step study sg13g2_IOPadOut16mA iovdd=2.5 min line65_1n_2p", None),
    ("a row nobody measures", None),
])
def test_a_row_is_held_only_where_it_is_played(gid, want):
    assert held_by(gid) == want
