"""A second opinion on a written file: pyibis-ami's IBIS parser.

Its complaints are reported, never gated on.  (The PyPI package named 'pybis'
is an unrelated openBIS client, so pyibis-ami is the nearest served peer.)
"""
from __future__ import annotations

import logging
from pathlib import Path


def complaints(path: str | Path) -> list[str]:
    from pyibisami.ibis.parser import parse_ibis_file
    logging.getLogger("pyibisami").setLevel(logging.ERROR)
    msg, d = parse_ibis_file(Path(path).read_text())
    out = [] if msg.strip() == "Success!" else [f"does not parse: {msg.strip()}"]
    out += [str(w) for w in (d.get("warnings") or [])]
    return out
