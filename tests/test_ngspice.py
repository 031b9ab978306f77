"""The runner: failures name their deck, results are cached by deck text."""
from __future__ import annotations

import pytest

from tampad.characterise import measure, ngspice

from conftest import CASES, PAD

GOOD = """* a divider
V1 a 0 1
R1 a b 1k
R2 b 0 1k
.control
op
print v(b)
quit
.endc
.end
"""


def _deck(text, name="t"):
    return ngspice.Deck(name=name, text=text, measures=("v(b)",) if "v(b)" in text
                        else ())


def test_failed_run_names_the_deck():
    bad = GOOD.replace("R2 b 0 1k", "X2 b 0 no_such_subckt")
    with pytest.raises(ngspice.SimulationError, match="deck 'broken divider'"):
        ngspice.run(_deck(bad, "broken divider"))


def test_missing_measure_is_an_error():
    d = ngspice.Deck("no measure", GOOD, measures=("vout",))
    with pytest.raises(ngspice.SimulationError, match="vout"):
        ngspice.run(d)


def test_cache_is_keyed_by_deck_text():
    d = ngspice.Deck("divider", GOOD)
    a = ngspice.run(d)
    b = ngspice.run(d)
    assert not a.cached and b.cached
    c = ngspice.run(ngspice.Deck("divider", GOOD.replace("R2 b 0 1k", "R2 b 0 2k")))
    assert not c.cached


def test_a_failed_batch_keeps_what_finished():
    good = ngspice.Deck("divider 3k", GOOD.replace("1k", "3k"))
    ngspice.run(good)
    bad = ngspice.Deck("broken", GOOD.replace("R2 b 0 1k", "X2 b 0 nothing"))
    with pytest.raises(ngspice.SimulationError, match="broken"):
        ngspice.run_many([good, bad], jobs=2)
    assert ngspice.run(good).cached


def test_wrong_pdk_is_caught_even_though_ngspice_exits_0(monkeypatch):
    """A model that fails to load must not pass as a run."""
    cond = measure.Conditions(PAD, iovdd=3.3)
    d = measure.ccomp_deck(cond)
    broken = ngspice.Deck(d.name, d.text.replace("cornerMOShv.lib", "cornerMOSxx.lib"),
                          measures=d.measures)
    with pytest.raises(ngspice.SimulationError, match="C_comp"):
        ngspice.run(broken)


def test_a_load_with_an_element_error_fails_with_the_deck_named(models):
    from tampad.verify import check
    with pytest.raises(ngspice.SimulationError, match="load_bad_element"):
        check.run(models[3.3], [CASES / "broken" / "load_bad_element.cir"],
                  with_iv=False)


# --- optional measures: an edge a short window cut off is not a failed run --------

_LOG = """p0_v0 = 1.000000e+00
Error: measure  p0_tdr  trig(TARG) : out of interval
 meas tran p0_tdr trig v(c2p) val=0.6 rise=1 targ v(pad) val=1.65 cross=1 failed!
"""


def test_a_failed_optional_measure_is_left_out(tmp_path):
    ngspice.scan_log("d", _LOG, tmp_path, optional=("p0_tdr",))
    got = ngspice.parse_measures("d", _LOG, ("p0_v0",), optional=("p0_tdr",))
    assert got == {"p0_v0": 1.0}


def test_a_failed_required_measure_still_fails_the_run(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="deck 'd' failed in ngspice"):
        ngspice.scan_log("d", _LOG, tmp_path)
    with pytest.raises(ngspice.SimulationError, match="deck 'd' failed in ngspice"):
        ngspice.scan_log("d", _LOG, tmp_path, optional=("p0_tdf",))
    with pytest.raises(ngspice.SimulationError, match="p0_tdr"):
        ngspice.parse_measures("d", _LOG, ("p0_v0", "p0_tdr"))


def test_a_line_split_by_stderr_in_a_pipe_is_read_whole(tmp_path, monkeypatch):
    """A single deck runs with ngspice -o and its measures are read from that
    file, in the order written.  The stand-in ngspice below writes, as the real
    one did through a pipe (its stdout flushed in blocks, its stderr at once),
    'c0 = 1.111080e-1', a stderr note, then '3' on stdout; given -o it writes
    the whole line to the file."""
    fake = tmp_path / "ngspice"
    fake.write_text(
        "#!/bin/sh\n"
        'if [ "$2" = "-o" ]; then printf "c0 = 1.111080e-13\\n" > "$3"; exit 0; fi\n'
        'printf "c0 = 1.111080e-1"; printf "Note: gmin stepping\\n" >&2; printf "3\\n"\n')
    fake.chmod(0o755)
    monkeypatch.setattr(ngspice, "NGSPICE", str(fake))
    r = ngspice.run(ngspice.Deck("split line", "* split line\n.end\n", measures=("c0",)),
                    tmp_path / "cache")
    assert r.measures["c0"] == 1.11108e-13
