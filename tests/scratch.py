"""Scratch copies of the package and its tests, for the tests that plant a
change in a copy and expect a named test to fail there
(tests/test_gates_bite.py widens gates, tests/test_mutants.py applies
mutants)."""
from __future__ import annotations

import os
import shutil
import subprocess
import sys
from pathlib import Path

from conftest import ROOT


def copy_repo(dest: Path) -> Path:
    """tampad/ and tests/, with the files the tests read beside them (the
    reports some tests hold their figures to among them), as they are now."""
    ignore = shutil.ignore_patterns("__pycache__", "*.pyc")
    for d in ("tampad", "tests", "reports"):
        shutil.copytree(ROOT / d, dest / d, ignore=ignore)
    for f in ("pytest.ini", "KNOWN_GAPS.md", "README.md"):
        shutil.copy(ROOT / f, dest / f)
    return dest


def run_tests(copy: Path, tests: list[str]) -> subprocess.CompletedProcess:
    """pytest on these test ids in the copy, stopping at the first failure
    (exit 1: a test failed; anything else: the run itself went wrong)."""
    env = dict(os.environ, PYTHONDONTWRITEBYTECODE="1")
    return subprocess.run(
        [sys.executable, "-m", "pytest", "-x", "-q", "-p", "no:cacheprovider",
         "--basetemp", str(copy.parent / f"{copy.name}-tmp"), *tests],
        cwd=copy, env=env, capture_output=True, text=True)
