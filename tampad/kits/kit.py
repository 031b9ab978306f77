"""The process kit: where it lies, what it offers, and the run-time files a deck needs.

Everything is found through $PDK_ROOT; nothing of the kit is copied into the repo.
Run-time copies (the .spiceinit with one thread, diodes.lib without transit time)
are written beside each deck, outside the repo.
"""
from __future__ import annotations

import hashlib
import os
import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from ..spec import CORNER_SECTIONS, IOVDD_MAX, TEMP_RANGE, VDD_RANGE

KIT_NAME = "ihp-sg13g2"


class KitError(RuntimeError):
    """The kit is missing or cannot serve the request."""


class InputError(ValueError):
    """A user asked for something the kit or the devices cannot give."""


@dataclass(frozen=True)
class Pad:
    name: str
    ports: tuple[str, ...]  # in the order of the kit's .subckt line
    drive: bool
    receive: bool
    enable: bool
    rating: float = 0.0     # A: the drive strength the cell's name promises
    # The tri-state cell with the same output stage (clamps, diodes), used as
    # a second, independent way to hold a pad without enable off.
    sibling: str = ""

    @property
    def model_type(self) -> str:
        """IBIS Model_type."""
        if self.drive:
            return "I/O" if self.receive else "Output"
        return "Input"

    @property
    def disable(self) -> str:
        """How the bench holds both output transistors off ('' without any).

        'c2p_en': the cell's own enable at 0.  'gates': the Out pads have no
        enable and their output transistors are also the ESD clamps; the bench
        holds the cell's own gate nodes (ngate at 0 V, pgate at iovdd).
        """
        if not self.drive:
            return ""
        return "c2p_en" if self.enable else "gates"


_OUT = ("vss", "vdd", "iovss", "iovdd", "c2p", "pad")
_TRI = ("vss", "vdd", "iovss", "iovdd", "c2p", "c2p_en", "pad")
_INOUT = ("vss", "vdd", "iovss", "iovdd", "p2c", "c2p", "c2p_en", "pad")
_IN = ("vss", "vdd", "iovss", "iovdd", "p2c", "pad")

# Port orders as the kit's sg13g2_io.spi declares them.
PADS = {
    "sg13g2_IOPadOut4mA": Pad("sg13g2_IOPadOut4mA", _OUT, True, False, False, 4e-3,
                              "sg13g2_IOPadTriOut4mA"),
    "sg13g2_IOPadOut16mA": Pad("sg13g2_IOPadOut16mA", _OUT, True, False, False,
                               16e-3, "sg13g2_IOPadTriOut16mA"),
    "sg13g2_IOPadOut30mA": Pad("sg13g2_IOPadOut30mA", _OUT, True, False, False,
                               30e-3, "sg13g2_IOPadTriOut30mA"),
    "sg13g2_IOPadInOut30mA": Pad("sg13g2_IOPadInOut30mA", _INOUT, True, True, True,
                                 30e-3),
    "sg13g2_IOPadIn": Pad("sg13g2_IOPadIn", _IN, False, True, False),
}

# The tri-state siblings, for the second disabled-state bench only.
SIBLINGS = {p.sibling: Pad(p.sibling, _TRI, True, False, True, p.rating)
            for p in PADS.values() if p.sibling}

# Pads the IBIS flow characterises: the brief's five.
CHARACTERISED = tuple(PADS)

# Every pad cell's supply ports, each with its Liberty pg_type; the name is
# also the library's voltage_map name.
PG_TYPES = {"iovdd": "primary_power", "iovss": "primary_ground",
            "vdd": "primary_power", "vss": "primary_ground"}


@dataclass(frozen=True)
class PadPin:
    """A signal pin of a pad cell without timing, as the kit's netlist and
    layout have it (tests/test_supply_pads.py holds each to them)."""
    name: str
    direction: str        # Liberty's: the .cdl's PININFO (B: inout)
    is_pad: bool          # the pin labelled on the bond pad's metal (TopMetal2)
    power: str            # the supplies the pin's devices tie it to (.spi)
    ground: str


@dataclass(frozen=True)
class SupplyPad:
    """A pad cell tampad writes to every library without timing: the supply
    pads and the analog pad."""
    name: str
    ports: tuple[str, ...]       # in the order of the kit's .subckt line
    pins: tuple[PadPin, ...] = ()   # its signal pins (the ports but the supplies)


_SUPPLY = ("vss", "vdd", "iovss", "iovdd")

# The pads every library holds beside the characterised ones; port orders as
# sg13g2_io.spi declares them.  The analog pad's pad reaches the core through
# the secondary protection's resistor as padres; both carry its clamps'
# diodes to iovdd and iovss.
SUPPLY_PADS = {p.name: p for p in (
    SupplyPad("sg13g2_IOPadVdd", _SUPPLY),
    SupplyPad("sg13g2_IOPadVss", _SUPPLY),
    SupplyPad("sg13g2_IOPadIOVdd", _SUPPLY),
    SupplyPad("sg13g2_IOPadIOVss", _SUPPLY),
    SupplyPad("sg13g2_IOPadAnalog", _SUPPLY + ("pad", "padres"),
              (PadPin("pad", "inout", True, "iovdd", "iovss"),
               PadPin("padres", "inout", False, "iovdd", "iovss"))),
)}


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set: tampad finds the process kit through it")
    return Path(root)


def check_name(name: str) -> None:
    if name != KIT_NAME:
        raise InputError(f"unknown kit '{name}': tampad knows only {KIT_NAME}")


def kit_dir(name: str = KIT_NAME) -> Path:
    check_name(name)
    d = pdk_root() / name
    if not (d / "libs.tech" / "ngspice" / "models").is_dir():
        raise KitError(f"kit {name} is not installed under $PDK_ROOT")
    return d


def models_dir() -> Path:
    return kit_dir() / "libs.tech" / "ngspice" / "models"


IO_NETLIST = "sg13g2_io.spi"


def io_netlist() -> Path:
    return kit_dir() / "libs.ref" / "sg13g2_io" / "spice" / IO_NETLIST


_SUBCKT = re.compile(r"^[ \t]*\.subckt[ \t]+(\S+)((?:[ \t]+[^\s=]+(?=\s|$))*)",
                     re.I | re.M)


def check_netlist(path: str | Path, name: str) -> Path:
    """A netlist given instead of the kit's for one pad (see check_netlist_cells)."""
    return check_netlist_cells(path, [name])


def check_netlist_cells(path: str | Path, names: list[str]) -> Path:
    """A netlist given instead of the kit's (tampad ibis/liberty --netlist):
    readable, and defining every requested pad's cell with the kit's pins in
    the kit's order (the benches drive them by position).  Every cell missing
    or with other pins is named, all in one line, before any run: a cell found
    missing only when ngspice fails on its deck would cost the runs before it."""
    p = Path(path)
    try:
        text = p.read_text(errors="replace")
    except OSError as e:
        raise InputError(f"netlist {p}: {e.strerror}") from None
    text = re.sub(r"\n[ \t]*\+", " ", text)   # continuation lines
    cells = {m.group(1).lower(): tuple(m.group(2).lower().split())
             for m in _SUBCKT.finditer(text)}
    missing, pins = [], []
    for name in dict.fromkeys(pad(n).name for n in names):
        got = cells.get(name.lower())
        if got is None:
            missing.append(f"no .subckt {name}")
        elif got != tuple(pad(name).ports):
            pins.append(f".subckt {name} has the pins '{' '.join(got)}'; the kit's "
                        f"are '{' '.join(pad(name).ports)}'")
    if missing or pins:
        raise InputError(f"netlist {p}"
                         + (f" defines {', '.join(missing)}" if missing else "")
                         + ("; " if missing and pins else (": " if pins else ""))
                         + "; ".join(pins))
    if any(ch.isspace() for ch in str(p.resolve())):
        raise InputError(f"netlist '{p.resolve()}': the decks .include it by path, "
                         "and a path with a blank cannot be included")
    return p.resolve()


def io_liberty(name: str) -> Path:
    return kit_dir() / "libs.ref" / "sg13g2_io" / "lib" / name


def io_gds() -> Path:
    return kit_dir() / "libs.ref" / "sg13g2_io" / "gds" / "sg13g2_io.gds"


def lvs_runner() -> Path:
    return kit_dir() / "libs.tech" / "klayout" / "tech" / "lvs" / "run_lvs.py"


def source_path() -> list[Path]:
    """Folders ngspice searches for .lib/.include, as the kit's .spiceinit sets."""
    k = kit_dir()
    return [k / "libs.tech" / "ngspice" / "models",
            k / "libs.ref" / "sg13g2_stdcell" / "spice",
            k / "libs.ref" / "sg13g2_io" / "spice"]


def osdi_files() -> list[Path]:
    text = (kit_dir() / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    out = []
    for m in re.finditer(r"^\s*osdi\s+'([^']+)'", text, re.M):
        p = m.group(1).replace("$PDK_ROOT", str(pdk_root())).replace("$PDK", KIT_NAME)
        out.append(Path(p))
    return out


def pad(name: str) -> Pad:
    """A pad by its kit name, in any case (file names are lower-case)."""
    for p in PADS.values():
        if p.name.lower() == name.lower():
            return p
    raise InputError(f"unknown pad '{name}'; the kit's pads are: "
                     + ", ".join(sorted(PADS)))


def characterised_pad(name: str) -> Pad:
    p = pad(name)
    if p.name != name:
        raise InputError(f"pad '{name}': tampad's runs use the kit's own spelling, "
                         f"{p.name}")
    if name not in CHARACTERISED:
        raise InputError(f"pad '{name}' is in the kit but tampad does not characterise "
                         f"it yet (today: {', '.join(CHARACTERISED)})")
    return p


def corner(name: str) -> dict:
    if name not in CORNER_SECTIONS:
        raise InputError(f"unknown corner '{name}'; choose one of "
                         f"{', '.join(CORNER_SECTIONS)}")
    return CORNER_SECTIONS[name]


def check_supplies(iovdd: float, vdd: float, temp: float, margin: float = 0.0) -> None:
    """Nominal supplies (margin 0) or a corner's run supplies (margin: how far
    a corner may lie outside the nominal window)."""
    lo, hi = VDD_RANGE[0] * (1 - margin), VDD_RANGE[1] * (1 + margin)
    if not lo - 1e-9 <= vdd <= hi + 1e-9:
        raise InputError(f"vdd {vdd:g} V is outside what the core devices stand "
                         f"({lo:.4g}..{hi:.4g} V)")
    top = IOVDD_MAX * (1 + margin)
    if not vdd <= iovdd <= top + 1e-9:
        raise InputError(f"iovdd {iovdd:g} V is outside what the pad stands "
                         f"(vdd={vdd:g}..{top:.4g} V)")
    check_temperature(temp)


def check_temperature(temp: float, what: str = "temperature") -> None:
    tlo, thi = TEMP_RANGE
    if not tlo <= temp <= thi:
        raise InputError(f"{what} {temp:g} C is outside the model cards' range "
                         f"({tlo:g}..{thi:g} C)")


# --- run-time files ----------------------------------------------------------------

def spiceinit_text() -> str:
    # ngspice ignores OMP_NUM_THREADS; two threads per run slow parallel batches ten-fold.
    base = (kit_dir() / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    return base.rstrip("\n") + "\n\n* tampad: one thread per run\nset num_threads=1\n"


_TT = re.compile(r"\s+tt\s*=\s*[0-9.eE+-]+", re.I)


def diodes_without_tt() -> str:
    """diodes.lib with the transit time removed from darea and dparea.

    As shipped, no pad transient runs ('Timestep too small' in the gate antenna
    diode, or a hang).  Without tt the DC results are unchanged to every printed
    digit and C_comp moves < 0.6 %.
    """
    lines = []
    for line in (models_dir() / "diodes.lib").read_text().splitlines():
        if re.match(r"\s*\.model\s+(darea|dparea)\s", line, re.I):
            line = _TT.sub("", line)
        lines.append(line)
    return "\n".join(lines) + "\n"


RUNTIME_DIODES = "diodes_nott.lib"
RUNTIME_CORNER_DIO = "cornerDIO_nott.lib"


def corner_dio_runtime() -> str:
    """cornerDIO.lib with every section pulling in the run-time diodes copy:
    each corner's own diode section (its parameters and includes) stays as
    the kit wrote it, only without tt on darea/dparea."""
    text = (models_dir() / "cornerDIO.lib").read_text()
    out = re.sub(r'(\.include\s+["\']?)diodes\.lib', rf"\g<1>{RUNTIME_DIODES}", text,
                 flags=re.I)
    if out == text:
        raise KitError("cornerDIO.lib no longer includes diodes.lib: the run-time "
                       "copy without tt cannot be made")
    return out


# Use case 3: the kit's statistics come as two separate sections of each MOS
# corner file, mos_tt_stat (process: every varied parameter gauss(nominal,
# sigma) once a deck) and mos_tt_mismatch (local: agauss on each device's w, l,
# delvto and factuo, mm_ok=0 switching it off per device), and no section
# combines them.  A run-time copy holds one that does: mos_tt_stat's
# parameters and its statistics file, with the mismatch libraries in place of
# the plain device libraries.  The kit itself is not changed.
MC_SECTION = "mos_tt_mc"
RUNTIME_MOS_MC = {"hv": "cornerMOShv_mc.lib", "lv": "cornerMOSlv_mc.lib"}
_STAT_INCLUDE = re.compile(r"(\.include\s+)(sg13g2_(?:mos|svaricap)\w+?)_mod\.lib", re.I)


@lru_cache(maxsize=None)
def _mos_mc_text(kind: str, source: str, mtime_ns: int) -> str:
    text = Path(source).read_text()
    m = re.search(r"^\.LIB\s+mos_tt_stat\s*\n(.*?)^\.ENDL\s+mos_tt_stat", text,
                  re.S | re.M | re.I)
    if m is None:
        raise KitError(f"{Path(source).name} has no section mos_tt_stat: the run-time "
                       "Monte Carlo section cannot be made")
    body, n = _STAT_INCLUDE.subn(
        lambda g: (f"{g.group(1)}{g.group(2)}_mod_mismatch.lib" if "svaricap" in
                   g.group(2).lower() else f"{g.group(1)}{g.group(2)}_mismatch.lib\n"
                   f"  {g.group(1).strip()} {g.group(2)}_mod_mismatch.lib"), m.group(1))
    if n == 0 or "_stat.lib" not in body:
        raise KitError(f"{Path(source).name}: mos_tt_stat no longer includes its "
                       "statistics and device libraries as tampad expects")
    return (f"* tampad run-time copy: {Path(source).name}'s mos_tt_stat (process "
            "statistics)\n* with its device libraries taken with mismatch (local "
            f"statistics)\n.LIB {MC_SECTION}\n{body}.ENDL {MC_SECTION}\n")


def mos_mc_runtime(kind: str) -> str:
    """The run-time corner file holding MC_SECTION for the hv or lv MOS."""
    src = models_dir() / f"cornerMOS{kind}.lib"
    return _mos_mc_text(kind, str(src), src.stat().st_mtime_ns)


def write_runtime_files(run_dir: Path) -> None:
    (run_dir / ".spiceinit").write_text(spiceinit_text())
    (run_dir / RUNTIME_DIODES).write_text(diodes_without_tt())
    (run_dir / RUNTIME_CORNER_DIO).write_text(corner_dio_runtime())
    for kind, name in RUNTIME_MOS_MC.items():
        (run_dir / name).write_text(mos_mc_runtime(kind))


# --- fingerprint of the kit files a deck pulls in -----------------------------------

_INC = re.compile(r"^\s*\.(?:lib|include|inc)\s+[\"']?([^\s\"']+)[\"']?", re.I | re.M)
_hash_memo: dict[tuple, str] = {}


def _file_hash(p: Path) -> str:
    st = p.stat()
    key = (str(p), st.st_mtime_ns, st.st_size)
    if key not in _hash_memo:
        _hash_memo[key] = hashlib.sha256(p.read_bytes()).hexdigest()
    return _hash_memo[key]


def _resolve(name: str, dirs: list[Path]) -> Path | None:
    if os.path.isabs(name):   # a netlist given instead of the kit's
        return Path(name) if os.path.isfile(name) else None
    return _in_kit(name, tuple(map(str, dirs)))


@lru_cache(maxsize=None)
def _in_kit(name: str, dirs: tuple[str, ...]) -> Path | None:
    # a kit's files stay put while tampad runs: each name is looked up once
    # per kit folder (a deck pulls in ~120 names, a session ~8000 decks)
    for d in dirs:
        p = Path(d) / name
        if p.is_file():
            return p
    return None


_includes_memo: dict[tuple, list[str]] = {}


def _includes_of(p: Path) -> list[str]:
    # the model libraries are megabytes: read each once per process and version
    st = p.stat()
    key = (str(p), st.st_mtime_ns, st.st_size)
    if key not in _includes_memo:
        _includes_memo[key] = [m.group(1) for m in
                               _INC.finditer(p.read_text(errors="replace"))]
    return _includes_memo[key]


def included_files(deck_text: str) -> list[Path]:
    """Kit files a deck includes, followed through .lib/.include recursively."""
    seen: dict[str, Path] = {}
    todo = [m.group(1) for m in _INC.finditer(deck_text)]
    # the run-time copies are made from these
    if RUNTIME_CORNER_DIO in todo:
        todo.append("cornerDIO.lib")
    if RUNTIME_DIODES in todo or RUNTIME_CORNER_DIO in todo:
        todo.append("diodes.lib")
    for kind, name in RUNTIME_MOS_MC.items():
        if name in todo:
            todo += [f"cornerMOS{kind}.lib"] + [
                m.group(1) for m in _INC.finditer(mos_mc_runtime(kind))]
    dirs = source_path()      # once a deck: thousands of decks a session
    while todo:
        name = todo.pop()
        p = _resolve(name, dirs)
        if p is None or str(p) in seen:
            continue
        seen[str(p)] = p
        todo.extend(_includes_of(p))
    return sorted(seen.values())


def fingerprint(deck_text: str) -> str:
    """Hash of the kit files a deck depends on (models, netlist, OSDI, .spiceinit)."""
    h = hashlib.sha256()
    files = included_files(deck_text)
    if files:
        files += osdi_files() + [kit_dir() / "libs.tech" / "ngspice" / ".spiceinit"]
    for p in files:
        h.update(p.name.encode())
        h.update(_file_hash(p).encode())
    return h.hexdigest()
