"""The one list tells the whole truth: every row of the specification is a KNOWN_GAPS.md
row or named by a test that proves it, never both; figure rows are held
exactly as recorded.  The mechanism is proved on synthetic rows first."""
from __future__ import annotations

import ast
import re

import pytest

from tampad.verify import gaps

from conftest import ROOT

TESTS = ROOT / "tests"
ROWS = TESTS / "fixtures" / "spec-rows.md"
README_HEADING = "### What proves each row of the specification"


def proofs_in(folder=TESTS) -> dict[str, list[str]]:
    """id -> the tests (file::name) whose @pytest.mark.proves names it."""
    out: dict[str, list[str]] = {}
    for path in sorted(folder.glob("test_*.py")):
        for node in ast.walk(ast.parse(path.read_text())):
            if not isinstance(node, ast.FunctionDef):
                continue
            for dec in node.decorator_list:
                if isinstance(dec, ast.Call) and ast.unparse(dec.func) == \
                        "pytest.mark.proves":
                    for arg in dec.args:
                        if not (isinstance(arg, ast.Constant) and
                                isinstance(arg.value, str)):
                            raise ValueError(f"{path.name}:{dec.lineno}: proves() "
                                             "takes literal ids")
                        out.setdefault(arg.value, []).append(
                            f"tests/{path.name}::{node.name}")
    return out


def readme_proofs() -> dict[str, list[str]]:
    text = (ROOT / "README.md").read_text()
    assert README_HEADING in text, f"README.md has no section '{README_HEADING}'"
    body = text.split(README_HEADING, 1)[1].split("\n#", 1)[0]
    out = {}
    for line in body.splitlines():
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if line.startswith("|") and re.match(r"^[a-z0-9]+\.[a-z0-9.-]+$", cells[0]):
            out[cells[0]] = sorted(re.findall(r"tests/test_\w+\.py::\w+", cells[1]))
    return out


# --- the real lists ----------------------------------------------------------------------

def test_every_spec_row_is_a_gap_or_proved():
    """Every id of the specification: a 'not built' row of KNOWN_GAPS.md or named by a
    proving test, never both, never neither; no id that the specification lacks."""
    ids = gaps.spec_ids(ROWS.read_text())
    problems = gaps.audit(ids, gaps.load(), proofs_in())
    assert not problems, "\n".join(problems)


def test_readme_names_each_proving_test():
    """README's table of proofs is the tests' own markers, id for id."""
    have = {i: sorted(t) for i, t in proofs_in().items()}
    assert readme_proofs() == have


def test_the_copy_is_the_specifications_when_it_is_beside_us():
    """.ci/run fails when the copy differs; a user's clone may lack ../shared."""
    shared = ROOT.parent / "shared" / "spec-rows.md"
    if shared.exists():
        assert ROWS.read_text() == shared.read_text(), "run 'make spec-rows'"
    assert len(gaps.spec_ids(ROWS.read_text())) >= 40


# --- the mechanism, on synthetic rows ------------------------------------------------

SYNTH = """# rows
| id | what the specification asks | where |
|---|---|---|
| a.one | first | r1 |
| a.two | second | r1 |
| b.three | third | later |
"""


def _gap(gid, measured=None, decimals=2):
    return gaps.Gap(gid, "what", measured, decimals)


def test_spec_ids_are_read_from_the_table():
    assert gaps.spec_ids(SYNTH) == ["a.one", "a.two", "b.three"]
    with pytest.raises(gaps.GapsError, match="no row ids"):
        gaps.spec_ids("| id | what |\n|---|---|\n")


def test_audit_passes_a_complete_list():
    ids = gaps.spec_ids(SYNTH)
    rows = {"b.three": _gap("b.three"), "fig x": _gap("fig x", 5.67)}
    assert gaps.audit(ids, rows, {"a.one": ["t1"], "a.two": ["t2", "t3"]}) == []


@pytest.mark.parametrize("rows,proofs,says", [
    # an id neither a row nor proved
    ({}, {"a.one": ["t1"], "b.three": ["t3"]}, "a.two: neither"),
    # a row whose proving test exists: the list must shrink
    ({"a.two": _gap("a.two")}, {"a.one": ["t1"], "a.two": ["t2"], "b.three": ["t3"]},
     "a.two: proved by t2: remove"),
    # a test naming an id the specification does not have
    ({}, {"a.one": ["t1"], "a.two": ["t2"], "b.three": ["t3"], "a.twoo": ["t4"]},
     "a.twoo: named by t4"),
    # a 'not built' row the specification does not have
    ({"z.gone": _gap("z.gone")}, {"a.one": ["t1"], "a.two": ["t2"], "b.three": ["t3"]},
     "z.gone: a 'not built' row"),
    # a row of the specification recorded as if it were a figure
    ({"a.two": _gap("a.two", 3.0)}, {"a.one": ["t1"], "b.three": ["t3"]},
     "a.two: a row of the specification is recorded with a figure"),
])
def test_audit_fails_each_kind_of_untruth(rows, proofs, says):
    got = gaps.audit(gaps.spec_ids(SYNTH), rows, proofs)
    assert len(got) == 1 and got[0].startswith(says), got


def test_proofs_are_found_in_test_sources(tmp_path):
    (tmp_path / "test_x.py").write_text(
        "import pytest\n\n@pytest.mark.proves('a.one', 'a.two')\n"
        "@pytest.mark.parametrize('k', [1])\ndef test_a(k):\n    pass\n\n"
        "def test_b():\n    pass\n")
    assert proofs_in(tmp_path) == {"a.one": ["tests/test_x.py::test_a"],
                                   "a.two": ["tests/test_x.py::test_a"]}


GAPS_TEXT = """| id | what | measured | target | why |
|---|---|---|---|---|
| `fig a` | a delay | -6.87 % | 5 % | why |
| `fig b` | a count | 217 | 0 | why |
| c.row | a row of the specification | not built | as the specification | issue 1 |
"""


def test_rows_are_read_signed_at_their_digits():
    rows = {g.id: g for g in gaps.parse(GAPS_TEXT)}
    assert (rows["fig a"].measured, rows["fig a"].decimals) == (-6.87, 2)
    assert (rows["fig b"].measured, rows["fig b"].decimals) == (217.0, 0)
    assert not rows["c.row"].built and rows["c.row"].why == "issue 1"
    with pytest.raises(gaps.GapsError, match="no measured number"):
        gaps.parse(GAPS_TEXT.replace("217", "many"))
    with pytest.raises(gaps.GapsError, match="given twice"):
        gaps.parse(GAPS_TEXT + "| `fig a` | again | 1 % | 5 % | why |\n")
    with pytest.raises(gaps.GapsError, match="4 cells"):
        gaps.parse(GAPS_TEXT + "| `fig z` | 1 % | 5 % | why |\n")


@pytest.mark.parametrize("measured,says", [
    (-6.87, None), (-6.874, None), (-6.866, None),       # as recorded, at 2 decimals
    (-6.88, "worse"), (-6.876, "worse"),                 # further from the limit
    (-6.86, "better"), (-5.2, "better"),                 # improved: the row must follow
    (6.87, "another sign"), (+0.5, "another sign"),     # the same size, the other side
])
def test_a_figure_row_is_held_exactly(measured, says):
    row = gaps.parse(GAPS_TEXT)[0]
    got = gaps.hold(row, measured)
    assert (got is None) if says is None else (says in got), got


@pytest.mark.parametrize("measured,says", [(217, None), (218, "worse"),
                                           (216, "better"), (0, "another sign")])
def test_a_count_row_is_held_exactly(measured, says):
    row = gaps.parse(GAPS_TEXT)[1]
    got = gaps.hold(row, measured)
    assert (got is None) if says is None else (says in got), got
