"""A second opinion on a written file: pyibis-ami's IBIS parser.

Its complaints are reported, never gated on; what it read (the file's name,
components, models and selectors) is, so a file it cannot read at all shows.
(The PyPI package named 'pybis' is an unrelated openBIS client, so
pyibis-ami is the nearest served peer.)
"""
from __future__ import annotations

import logging
from dataclasses import dataclass, field
from pathlib import Path


@dataclass
class PeerReading:
    file_name: str = ""
    components: list[str] = field(default_factory=list)
    models: list[str] = field(default_factory=list)
    selectors: list[str] = field(default_factory=list)
    complaints: list[str] = field(default_factory=list)


def read(path: str | Path) -> PeerReading:
    from pyibisami.ibis.parser import parse_ibis_file
    logging.getLogger("pyibisami").setLevel(logging.ERROR)
    msg, d = parse_ibis_file(Path(path).read_text())
    if msg.strip() != "Success!":
        return PeerReading(complaints=[f"does not parse: {msg.strip()}"])
    return PeerReading(str(d.get("file_name", "")), sorted(d.get("components") or {}),
                       sorted(d.get("models") or {}), sorted(d.get("model_selectors") or {}),
                       [str(w) for w in (d.get("warnings") or [])])


def complaints(path: str | Path) -> list[str]:
    return read(path).complaints
