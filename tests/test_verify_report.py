"""reports/verify.md, `make verify`'s report (issue 37): it names its run, and
where CI plays a case the whole matrix listed, CI's figures equal it (the
same decks, the same numbers: a sample that drifted from the matrix fails)."""
from __future__ import annotations

import re

import pytest

from tampad.verify import verify_report

from conftest import ROOT

REPORT_MD = ROOT / "reports" / "verify.md"


def test_the_report_names_its_run():
    text = REPORT_MD.read_text()
    assert text.startswith(verify_report.HEAD)
    head = text.split("\n\n", 2)[1]
    assert re.search(r"Written by `make verify` at [0-9a-f]{7,}", head), head
    assert re.search(r"\d+ cores, \d+ fresh ngspice runs, \d+ s of ngspice CPU", head), head
    assert verify_report.OUT in text


def test_ci_figures_equal_the_matrix_where_both_play(playback_rows, extra_rows):
    listed = verify_report.read_worst(REPORT_MD.read_text())
    ci = {(p, v, c, r.what): r for (p, v, c), rows in {**playback_rows, **extra_rows}.items()
          for r in rows if r.gated and r.unit == "s"}
    both, differ = 0, []
    for pad, v, c, kind, what, t, mo, err in listed:
        r = ci.get((pad, v, c, what))
        if r is None:
            continue
        both += 1
        got = (verify_report.ps(r.transistor), verify_report.ps(r.model),
               f"{100 * r.rel:+.2f}")
        if got != (t, mo, err):
            differ.append(f"{pad} {v:g} V {c} {what}: CI {got}, verify {(t, mo, err)}")
    assert both >= 20, f"CI plays only {both} of the matrix's worst rows"
    assert not differ, "\n".join(differ)


@pytest.mark.parametrize("change", [
    lambda t: t.replace(verify_report.WORST, "## Something else"),
    lambda t: t.split(verify_report.WORST)[0] + verify_report.WORST
    + t.split(verify_report.WORST)[1].replace(" ps | ", " ns | ", 1),
    lambda t: t.split(verify_report.WORST)[0] + verify_report.WORST + "\n\nnone\n",
])
def test_a_garbled_report_is_refused(change):
    with pytest.raises(ValueError):
        verify_report.read_worst(change(REPORT_MD.read_text()))


def test_the_report_reads_back_what_it_wrote(tmp_path):
    """render and read_worst on synthetic rows: the worst delay and slew, by
    |error|, each with its figures as written."""
    from tampad.verify import check
    (tmp_path / "results").mkdir()
    rows = [check.Row("lumped_1p pad delay rise", 100e-12, 101e-12, 5e-12, "s"),
            check.Row("lumped_1p pad delay fall", 100e-12, 97e-12, 5e-12, "s"),
            check.Row("lumped_1p pad slew rise 20-80", 200e-12, 202e-12, 10e-12, "s")]
    text = verify_report.render({("sg13g2_IOPadOut4mA", 1.8, "typ"): [(r, "ok") for r in rows]},
                                ROOT, tmp_path, 60.0)
    assert verify_report.read_worst(text) == [
        ("sg13g2_IOPadOut4mA", 1.8, "typ", "delay", "lumped_1p pad delay fall",
         "100.00", "97.00", "-3.00"),
        ("sg13g2_IOPadOut4mA", 1.8, "typ", "slew", "lumped_1p pad slew rise 20-80",
         "200.00", "202.00", "+1.00")]
