"""The supply and analog pads in every library (issue 38, part 2).

kit.SUPPLY_PADS describes the five pads every library holds without timing.
Each description is held to the kit's own files, read in place: the ports
and their order to the .subckt of sg13g2_io.spi, each signal pin's direction
to the .PININFO of sg13g2_io.cdl, its related supplies to the devices the
.spi ties it to, which pin is the pad to the labels of sg13g2_io.gds (the one
labelled on TopMetal2, the bond pad's metal), and every port to a pin label
of the layout.  Then every library written holds the five with those pins,
and OpenSTA and Yosys read it with no warning.
"""
from __future__ import annotations

import re
from dataclasses import replace

import pytest

from tampad import spec
from tampad.kits import kit, layout
from tampad.models import liberty
from tampad.verify import liberty_read, sta

import test_liberty_writer as tl

SUPPLY_NAMES = ("sg13g2_IOPadVdd", "sg13g2_IOPadVss", "sg13g2_IOPadIOVdd",
                "sg13g2_IOPadIOVss", "sg13g2_IOPadAnalog")
CDL_DIRECTION = {"I": "input", "O": "output", "B": "inout"}
BOND_PAD = "TopMetal2.text"


def _io(*parts: str):
    return kit.kit_dir().joinpath("libs.ref", "sg13g2_io", *parts)


def spi_subckts() -> dict[str, tuple[tuple[str, ...], list[list[str]]]]:
    """name -> (ports, the body's instance lines as words), from sg13g2_io.spi."""
    out, cur = {}, None
    for line in kit.io_netlist().read_text().splitlines():
        w = line.split()
        if w and w[0].lower() == ".subckt":
            cur = w[1]
            out[cur] = (tuple(w[2:]), [])
        elif w and w[0].lower() == ".ends":
            cur = None
        elif cur and w and w[0][0] in "Xx":
            out[cur][1].append(w)
    return out


def cdl_pininfo() -> dict[str, dict[str, str]]:
    """name -> pin -> I/O/B, from sg13g2_io.cdl's .SUBCKT and *.PININFO."""
    out, cur = {}, None
    for line in _io("cdl", "sg13g2_io.cdl").read_text().splitlines():
        if line.upper().startswith(".SUBCKT"):
            cur = line.split()[1]
        elif line.upper().startswith("*.PININFO") and cur:
            out[cur] = dict(w.split(":") for w in line.split()[1:])
            cur = None
    return out


def kits_view(name: str) -> dict:
    """The cell as the kit's netlist and layout have it."""
    ports, body = spi_subckts()[name]
    signal = [p for p in ports if p not in kit.PG_TYPES]
    info = cdl_pininfo()[name]
    labels = layout.labels(name)
    pins = {}
    for pin in signal:
        tied = {w for line in body if pin in line[1:-1] for w in line[1:-1]
                if w in kit.PG_TYPES}
        power = sorted(s for s in tied if kit.PG_TYPES[s] == "primary_power")
        ground = sorted(s for s in tied if kit.PG_TYPES[s] == "primary_ground")
        pins[pin] = (CDL_DIRECTION[info[pin]], BOND_PAD in labels.get(pin, ()),
                     tuple(power), tuple(ground))
    return {"ports": ports, "cdl_ports": set(info), "labels": set(labels), "pins": pins}


def problems(pad: kit.SupplyPad) -> list[str]:
    """How the description in code differs from the kit's files."""
    k = kits_view(pad.name)
    out = []
    if pad.ports != k["ports"]:
        out.append(f"{pad.name}: ports {pad.ports}, the .spi's {k['ports']}")
    if set(pad.ports) != k["cdl_ports"]:
        out.append(f"{pad.name}: ports {sorted(pad.ports)}, the .cdl's {sorted(k['cdl_ports'])}")
    if set(pad.ports) != k["labels"]:
        out.append(f"{pad.name}: ports {sorted(pad.ports)}, the layout's pin labels "
                   f"{sorted(k['labels'])}")
    ours = {p.name: (p.direction, p.is_pad, (p.power,), (p.ground,)) for p in pad.pins}
    if ours != k["pins"]:
        out.append(f"{pad.name}: signal pins {ours}, the kit's {k['pins']}")
    return out


# --- the description against the kit's files ---------------------------------------------------

def test_the_five_are_the_kits_supply_and_analog_pads():
    """Named as the kit's cell list names them; with the five characterised,
    their siblings and the two InOut pads tampad does not write yet, they are
    the kit's fifteen pad cells."""
    listed = [c for c in _io("doc", "sg13g2_io.celllist").read_text().split()
              if c.startswith("sg13g2_IOPad")]
    assert tuple(kit.SUPPLY_PADS) == SUPPLY_NAMES
    assert len(listed) == 15
    assert set(listed) == (set(kit.PADS) | set(kit.SIBLINGS) | set(kit.SUPPLY_PADS)
                           | {"sg13g2_IOPadInOut4mA", "sg13g2_IOPadInOut16mA"})


@pytest.mark.parametrize("name", SUPPLY_NAMES)
def test_each_description_is_the_kits_netlist_and_layout(name):
    assert problems(kit.SUPPLY_PADS[name]) == []


def test_the_analog_pads_pins_as_the_kit_has_them():
    """What the reading gives, spelled out: pad and padres both bidirectional,
    pad alone on the bond pad, both tied by their diodes to iovdd and iovss."""
    assert kits_view("sg13g2_IOPadAnalog")["pins"] == {
        "pad": ("inout", True, ("iovdd",), ("iovss",)),
        "padres": ("inout", False, ("iovdd",), ("iovss",))}
    assert kits_view("sg13g2_IOPadVdd")["pins"] == {}


ANALOG = kit.SUPPLY_PADS["sg13g2_IOPadAnalog"]
PAD, PADRES = ANALOG.pins


@pytest.mark.parametrize("wrong", [
    replace(ANALOG, ports=("vdd", "vss", "iovss", "iovdd", "pad", "padres")),
    replace(ANALOG, pins=(replace(PAD, direction="input"), PADRES)),
    replace(ANALOG, pins=(PAD, replace(PADRES, is_pad=True))),
    replace(ANALOG, pins=(PAD, replace(PADRES, power="vdd"))),
    replace(ANALOG, pins=(replace(PAD, ground="vss"), PADRES)),
    replace(ANALOG, pins=(PAD,)),
    replace(ANALOG, ports=ANALOG.ports[:-1], pins=(PAD,)),
    replace(kit.SUPPLY_PADS["sg13g2_IOPadVdd"], pins=(PAD,)),
], ids=["order", "direction", "is_pad", "power", "ground", "pin-dropped",
        "port-dropped", "pin-added"])
def test_a_description_that_disagrees_fails(wrong):
    assert problems(wrong)


# --- every library written --------------------------------------------------------------------

@pytest.fixture(scope="module")
def libraries(tmp_path_factory):
    """The three corners' libraries at the kit's conditions, from synthetic
    records (tests/test_liberty_writer.py) with the layout's footprints."""
    d = tmp_path_factory.mktemp("libs")
    return [liberty.write(tl.record(c, iovdd, vdd, temp), d)
            for c, (_, iovdd, vdd, temp) in spec.LIBERTIES.items()]


def test_every_library_holds_the_five_with_the_kits_pins(libraries):
    for path in libraries:
        lib = liberty_read.read(path)
        top = liberty_read.parse(path.read_text(), str(path))
        groups = {g.args[0]: g for g in top.sub("cell")}
        # after the characterised cells, in the kit's order
        assert list(groups) == list(kit.CHARACTERISED) + list(SUPPLY_NAMES)
        for name in SUPPLY_NAMES:
            g, pad, fp = groups[name], kit.SUPPLY_PADS[name], layout.boundary(name)
            for attr in ("pad_cell", "dont_touch", "dont_use"):
                assert g.simple(attr) == "true", (name, attr)
            assert (float(g.simple("area")), g.simple("cell_footprint")) == (fp.area, fp.name)
            pg = {p.args[0]: (p.simple("pg_type"), p.simple("voltage_name"))
                  for p in g.sub("pg_pin")}
            assert pg == {s: (t, s) for s, t in kit.PG_TYPES.items()}
            assert set(pg) == set(lib.voltage_map)
            pins = lib.cell(name).pins
            assert {n: (p.direction, p.is_pad, p.timings) for n, p in pins.items()} == \
                {p.name: (p.direction, p.is_pad, []) for p in pad.pins}
            for p in g.sub("pin"):
                want = next(x for x in pad.pins if x.name == p.args[0])
                assert (p.simple("related_power_pin"), p.simple("related_ground_pin")) == \
                    (want.power, want.ground)
                assert p.simple("capacitance") is None      # none is measured


def test_opensta_and_yosys_read_every_library_with_no_warning(libraries):
    """OpenSTA links a netlist of every cell (the five among them, the analog
    pad's untimed pins left unconnected) and Yosys imports all ten."""
    for path in libraries:
        netlist = sta.verilog(sta.library_cells(path))
        for name in SUPPLY_NAMES:
            assert f"  {name} {sta.instance(name)} ();" in netlist
        sta.read_clean(path)
        assert "Imported 10 cell types" in sta.yosys_read_clean(path)


def test_a_supply_pad_missing_from_the_library_fails_the_link(libraries, tmp_path):
    text = libraries[0].read_text()
    start = text.index("  cell (sg13g2_IOPadVss) {")
    end = text.index("  cell (sg13g2_IOPadIOVdd) {")
    cut = tmp_path / libraries[0].name
    cut.write_text(text[:start] + text[end:])
    with pytest.raises(sta.StaError, match="module sg13g2_IOPadVss not found"):
        sta.read_clean(cut, cells=list(kit.CHARACTERISED) + list(SUPPLY_NAMES))


def test_the_analog_pin_without_a_direction_fails_yosys(libraries, tmp_path):
    text = libraries[0].read_text()
    at = text.index("cell (sg13g2_IOPadAnalog)")
    cut = tmp_path / libraries[0].name
    cut.write_text(text[:at] + text[at:].replace("direction : inout;", "", 1))
    with pytest.raises(sta.StaError, match="yosys"):
        sta.yosys_read_clean(cut)
