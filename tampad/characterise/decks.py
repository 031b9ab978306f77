"""Deck templates (Jinja2 *.cir.j2) rendered into ngspice decks."""
from __future__ import annotations

from functools import lru_cache
from pathlib import Path

import jinja2

from ..kits import kit
from ..spec import DELAY_LEVEL, SLEW_HIGH, SLEW_LOW
from .ngspice import Deck, batchable

TEMPLATES = Path(__file__).parent / "templates"

# The kit's Liberty is characterised at 0.02 ns input transition (10-90 %):
# a 25 ps 0-100 % ramp on c2p.
C2P_RAMP = 25e-12


@lru_cache(maxsize=1)
def env() -> jinja2.Environment:
    return jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES),
                              undefined=jinja2.StrictUndefined,
                              trim_blocks=True, lstrip_blocks=True,
                              keep_trailing_newline=True)


def render(template: str, **ctx) -> str:
    return env().get_template(template).render(**ctx)


def num(x: float) -> str:
    return f"{x:.9g}"


def pwl(points) -> str:
    pairs = [f"{num(t)} {num(v)}" for t, v in points]
    if len(pairs) <= 4:
        return "pwl(" + " ".join(pairs) + ")"
    lines = [" ".join(pairs[i:i + 4]) for i in range(0, len(pairs), 4)]
    return "pwl(\n+ " + "\n+ ".join(lines) + ")"


def edge_points(v_from: float, v_to: float, t50: float,
                ramp: float = C2P_RAMP) -> list[tuple[float, float]]:
    """One edge whose 50 % crossing lies at t50, as PWL points."""
    return [(0.0, v_from), (t50 - ramp / 2, v_from), (t50 + ramp / 2, v_to)]


def held_points(v: float) -> list[tuple[float, float]]:
    """A PWL source held at v."""
    return [(0.0, v), (1.0, v)]


def alter_pwl(src: str, points) -> str:
    """The control line that gives a PWL source these points."""
    values = " ".join(f"{num(t)} {num(v)}" for t, v in points)
    return f"alter @{src}[pwl] = [ {values} ]"


def pulse_pwl(v_lo: float, v_hi: float, t_rise: float, t_fall: float,
              ramp: float = C2P_RAMP) -> str:
    return pwl([(0.0, v_lo), (t_rise - ramp / 2, v_lo), (t_rise + ramp / 2, v_hi),
                (t_fall - ramp / 2, v_hi), (t_fall + ramp / 2, v_lo)])


def transistor(c2p: str, enabled: bool = True, bench: str = "own",
               en: str | None = None) -> dict:
    """The kit's transistor pad.  enabled=False holds both output transistors
    off the pad's own way (kit.Pad.disable); bench='sibling' builds the Out
    pads' disabled state the other way, from their tri-state sibling with
    c2p_en at 0 (the second bench that proves the first).  en: the c2p_en
    source's value when it is not held (a PWL the deck alters: Liberty's
    c2p_en pin capacitance)."""
    return {"kind": "transistor", "c2p": c2p, "enabled": enabled, "bench": bench,
            "en_source": en}


def _resolve(driver: dict, pad: str, vdd: float) -> dict:
    """The pad's cell, its port nodes and how it is held off, for the template."""
    if driver["kind"] != "transistor":
        return driver
    p = kit.pad(pad)
    enabled = driver["enabled"]
    if driver["bench"] == "sibling":
        if not p.sibling:
            raise ValueError(f"{pad} has no tri-state sibling")
        if enabled:
            raise ValueError("the sibling bench serves the disabled state only")
        p = kit.SIBLINGS[p.sibling]
    if enabled and not p.drive:
        raise ValueError(f"{pad} has no driver to enable")
    out = dict(driver, cell=p.name,
               nodes=" ".join("0" if n == "vss" else n for n in p.ports),
               has_c2p="c2p" in p.ports,
               en=(None if p.disable != "c2p_en" else driver.get("en_source")
                   or num(vdd if enabled else 0.0)),
               hold_gates=(p.disable == "gates" and not enabled),
               subtie=p.receive,
               # a load deck's DC levels: c2p held high, then low
               hold_high=hold({"vc2p": vdd}), hold_low=hold({"vc2p": 0.0}))
    return out


def hold(values: dict) -> list[str]:
    """Control lines that hold each PWL source at a constant value."""
    return [alter_pwl(src, held_points(v)) for src, v in values.items()]


def levels(vdd: float) -> dict:
    """Where a deck measures an edge (tampad.spec), as deck text: each level
    as the fraction of the way from one settled level to the next, for a
    rising edge (r20 ...) and a falling one (f20 ...); the levels in % for the
    deck's own comments; and c2p's 50 % point, a float as a template writes
    one (vdd / 2 before; multiplying by 0.5 gives the same bits)."""
    return {"r20": num(SLEW_LOW), "r50": num(DELAY_LEVEL), "r80": num(SLEW_HIGH),
            "f20": num(1 - SLEW_LOW), "f50": num(1 - DELAY_LEVEL),
            "f80": num(1 - SLEW_HIGH), "pct_delay": f"{100 * DELAY_LEVEL:g}",
            "pct_slew": f"{100 * SLEW_LOW:g}-{100 * SLEW_HIGH:g}",
            "c2p": vdd * DELAY_LEVEL}


def playback(model_text: str, subckt: str, c2p: str, ku: str, kd: str,
             held: tuple = ((0.0, 0.0), (0.0, 0.0))) -> dict:
    """The B-source model; held: (Ku, Kd) of its high and its end state, where a
    load deck takes its DC levels."""
    (ku_h, kd_h), (ku_l, kd_l) = held
    return {"kind": "model", "model_text": model_text, "subckt": subckt,
            "c2p": c2p, "ku": ku, "kd": kd,
            "hold_high": hold({"vku": ku_h, "vkd": kd_h}),
            "hold_low": hold({"vku": ku_l, "vkd": kd_l})}


def deck(template: str, name: str, *, pad: str, corner: str, iovdd: float,
         vdd: float, temp: float, driver: dict, outputs=(), measures=(), optional=(),
         netlist: str | None = None, batch: bool = False, sections: dict | None = None,
         **ctx) -> Deck:
    """A deck from its template.  batch=True: the template writes a circuit
    that its runs share and sets the run's own values in its control block
    (ngspice.Batchable), so runs of one circuit may share an ngspice process.
    sections: the kit's library sections when they are not the corner's own
    (use case 3's Monte Carlo section, which names its run-time files)."""
    text = render(template, title=name, pad=pad, corner=corner,
                  sections=sections or kit.corner(corner), iovdd=iovdd, vdd=vdd,
                  temp=temp,
                  levels=levels(vdd), driver=_resolve(driver, pad, vdd),
                  netlist=netlist or kit.IO_NETLIST, **ctx)
    d = Deck(name=name, text=text, outputs=tuple(outputs), measures=tuple(measures),
             optional=tuple(optional))
    return batchable(d) if batch else d
