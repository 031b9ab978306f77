"""Characterise a pad and write its IBIS file: measure -> tables -> file."""
from __future__ import annotations

import hashlib
from pathlib import Path

from .. import __version__
from ..characterise import decks, drive, measure
from ..kits import kit
from ..spec import (BENCH_ABS, BENCH_REL, DELAY_LEVEL, IV_SWEEP, K_BOUNDS, R_FIXTURE,
                    SETTLE_TAUS, STEP_POINTS, VIN_FINE, VIN_SWEEP, WAVE_MARGIN,
                    WAVE_PROBE_STEP, WAVE_SETTLED, WAVE_STEP_MAX, WAVE_WINDOW_MIN,
                    WINDOW_EXTENSIONS)
from . import ibis, playback, quality, tables, variants


def file_name(pad: str, corner: str) -> str:
    return f"{pad.lower()}_{corner}.ibs"


HEAD = """\
Computed by tampad from {netlist} and the kit's \
ngspice device models ({mos}, {res}, {dio}) with ngspice-45; no number is taken from \
a datasheet or a shipped library.
Kit work-around: no pad transient runs with the kit's diodes.lib as shipped \
(Timestep too small in the gate antenna diode). The runs use a run-time copy \
of diodes.lib without the transit time tt on the darea and dparea models, \
pulled in by the kit's own diode section {dio} of a run-time copy of \
cornerDIO.lib. DC results do not move; C_comp moves 0.1 % (3.3 V, typ).
Core supply vdd = {vdd:.4g} V (not an IBIS rail); the pad supply iovdd is the \
Voltage Range.
"""

DRIVER_OFF = {
    "c2p_en": "Driver off: c2p_en = 0.",
    "gates": "Driver off: the pad has no enable, and its output transistors are "
             "also its ESD clamps. Both are held off at the cell's own gate nodes, "
             "ngate at 0 V and pgate at iovdd, with c2p low. A second bench, the "
             "tri-state sibling {sibling} with c2p_en = 0, gives the same pad and "
             "iovss currents within {bench} at every sweep point.",
}

DRIVER = """\
{off}
Pullup and Pulldown tables are the driver-on current minus the driver-off \
current.
Waveforms: time zero is the {level:g} % point of the c2p edge ({ramp:g} ps 0-100 % \
ramp); they include the level shifters' and pre-driver's delay.
Load-class variants: the pad couples back onto its own output gates, so \
its switching coefficients depend on the load and one pair of waveforms \
cannot serve every load. Each model below is the same pad with two rising \
and two falling waveforms from fixtures chosen for one class of load; the \
model selector lists them, the standard {r_fix:g} Ohm pair first (the \
default). {rule}
"""

RECEIVER = """\
Receiver: the floating local substrate node of the input resistor rppd \
(sub!) is tied to iovss.
Vinl and Vinh: the unity-gain points of the DC transfer pad -> p2c{off}, \
found on a {sweep:g} mV sweep and again on a {fine:g} uV sweep around them; \
the receiver's first inverter runs from vdd.
IQ exception 5.2.5: no S_overshoot_high, S_overshoot_low or D_overshoot rows \
in Model Spec. They are ratings, the voltage and current a pad stands \
statically or for a time, and neither the kit's transistor netlist nor its \
device models hold one; the clamp currents tampad measures would mark a limit \
only at a current tampad would have to choose (the input pad's clamps conduct \
through its protection resistor, so they have no sharp onset).
"""

DRIVE = """\
Drive at this corner, as the kit's doc/DriveStrengthSim defines it (driver-on \
current at full drain-source voltage): the pad {drive}.
tampad.drive.source = {source:.3e}
tampad.drive.sink = {sink:.3e}
"""

WINDOWS = """\
Windows and steps: each waveform first runs at a {probe:g} ps step in a window \
of {wmin:g} ns or {taus:g} time constants of the pad's on-resistance into \
C_comp and the fixture, if longer. Its own run then takes as its largest step \
its fastest feature over {points} points, at most {hmax:g} ps, and a window \
{margin:g} times the time it took there to come within {settled:g} % of its \
swing from its DC level, doubled until it ends there and its last 10 % moves \
less than that, at most {n} times. At this corner {extended}.
"""

TAIL = """\
The GND Clamp table is the {off} current that leaves through iovss, the \
POWER Clamp table the rest; both swept from {sweep}.
C_comp: small-signal AC admittance at {freq:.3g} Hz of the pad{off_ac}, \
biased at VDD/2: C = Im(Y)/(2 pi f).
Package: R_pkg, L_pkg and C_pkg are zero: this is the bare die pad.
tampad.pad = {pad}
tampad.corner = {corner}
tampad.iovdd = {iovdd:.6g}
tampad.vdd = {vdd:.6g}
tampad.temp = {temp:.6g}
tampad.span = {span:.6g}
{netlist}tampad.version = {version}
"""


def times_vdd(k: float) -> str:
    """A multiple of the pad supply as [Notes] write it: -VDD, VDD, 2 VDD."""
    return {1.0: "VDD", -1.0: "-VDD"}.get(k, f"{k:g} VDD")


def _extended(ch: measure.Characterisation) -> str:
    longer = [(name.split(":")[0], w, k) for name, w, k in ch.windows if k]
    if not longer:
        return "every waveform settled in its first window"
    return "these needed longer windows: " + "; ".join(
        f"{what}, {w * 1e9:.4g} ns ({k} doubling{'s' if k > 1 else ''})"
        for what, w, k in longer)


def _netlist_text(c: measure.Conditions) -> str:
    if c.netlist is None:
        return f"the kit's transistor netlist ({kit.IO_NETLIST})"
    p = Path(c.netlist)
    return (f"the transistor netlist {p.name} (sha256 {_sha256(p)[:16]}; given "
            f"instead of the kit's {kit.IO_NETLIST})")


def _sha256(p: Path) -> str:
    return hashlib.sha256(p.read_bytes()).hexdigest()


def notes(ch: measure.Characterisation, origin: str | None = None) -> str:
    """The file's [Notes]; origin replaces the head (and the windows, which
    only a run has) for a characterisation that no run made here: a fit's."""
    c = ch.cond
    pad = kit.pad(c.pad)
    sec = kit.corner(c.corner)
    text = origin if origin is not None else HEAD.format(
        netlist=_netlist_text(c), mos=sec["mos"], res=sec["res"], dio=sec["dio"],
        vdd=c.vdd)
    if pad.drive:
        off = DRIVER_OFF[pad.disable].format(
            sibling=pad.sibling, bench=f"{100 * BENCH_REL:g} % or {BENCH_ABS * 1e6:g} uA")
        text += DRIVER.format(off=off, level=100 * DELAY_LEVEL,
                              ramp=decks.C2P_RAMP * 1e12, r_fix=R_FIXTURE,
                              rule=variants.RULE_TEXT)
        d = drive.from_sweeps(ch)
        text += DRIVE.format(drive=d.text(), source=d.source, sink=d.sink)
        text += "" if origin is not None else WINDOWS.format(probe=WAVE_PROBE_STEP * 1e12, wmin=WAVE_WINDOW_MIN * 1e9,
                               taus=SETTLE_TAUS, points=STEP_POINTS,
                               hmax=WAVE_STEP_MAX * 1e12,
                               margin=WAVE_MARGIN, settled=100 * WAVE_SETTLED,
                               n=WINDOW_EXTENSIONS, extended=_extended(ch))
    if pad.receive:
        text += RECEIVER.format(off=" (driver off)" if pad.drive else "",
                                sweep=VIN_SWEEP * 1e3, fine=VIN_FINE * 1e6)
    return text + TAIL.format(off="driver-off" if pad.drive else "input",
                              sweep=" to ".join(times_vdd(k) for k in IV_SWEEP),
                              off_ac=" with the driver off" if pad.drive else "",
                              freq=measure.CCOMP_FREQ, pad=c.pad,
                              corner=c.corner, iovdd=c.iovdd, vdd=c.vdd, temp=c.temp,
                              span=c.sweep_span, version=__version__,
                              netlist=(f"tampad.netlist = {Path(c.netlist).name}\n"
                                       if c.netlist else ""))


def build(ch: measure.Characterisation,
          kinds: list[variants.Variant] | None = None,
          origin: str | None = None) -> ibis.IbisFile:
    """A driver: one [Model] per load-class variant, all with the same I-V
    tables, C_comp and [Ramp], tied by a [Model Selector] named after the pad
    (default first).  A receiver alone: one Input [Model]."""
    c = ch.cond
    pad = kit.pad(c.pad)
    iv = tables.iv_tables(ch)
    # a single-corner file is a model of that corner alone: its values are
    # the typ column (which IBIS requires); [Notes] name the corner, and
    # `tampad merge` moves them into the corner's own column
    col = "typ"

    def tab(x, y):
        order = x.argsort()
        cols = {k: None for k in ibis.CORNERS}
        cols[col] = y[order]
        return ibis.Table(x[order], cols)

    def triple(v):
        d = {k: None for k in ibis.CORNERS}
        d[col] = v
        return d

    def model(name: str) -> ibis.Model:
        m = ibis.Model(name=name, model_type=pad.model_type, c_comp=triple(ch.c_comp),
                       temperature=triple(c.temp), voltage=triple(c.iovdd))
        if pad.receive:
            m.vinl, m.vinh = ch.vinl, ch.vinh
        m.gnd_clamp = tab(iv.vout, iv.gnd_clamp)
        m.power_clamp = tab(c.iovdd - iv.vout, iv.power_clamp)
        if pad.drive:
            m.vmeas = c.iovdd / 2
            m.pulldown = tab(iv.vout, iv.pulldown)
            m.pullup = tab(c.iovdd - iv.vout, iv.pullup)
        return m

    text = notes(ch, origin)
    # the bare die: no package at any corner (IQ 3.1.1 asks for all three)
    zero = {c: 0.0 for c in ibis.CORNERS}
    common = dict(
        file_name=file_name(c.pad, c.corner), component=c.pad,
        manufacturer="IHP open PDK sg13g2_io, model by tampad",
        package={"R_pkg": zero, "L_pkg": zero, "C_pkg": zero},
        source=f"tampad {__version__}: "
               + ("a polynomial fit in (iovdd, T) of " if origin is not None else "")
               + f"ngspice-45 runs of the IHP SG13G2 transistor netlist, "
               f"{c.corner} corner.")
    rails = [("iovdd", "iovdd", "POWER"), ("iovss", "iovss", "GND"),
             ("vdd", "vdd", "POWER"), ("vss", "vss", "GND")]
    if not pad.drive:
        m = model(c.pad)
        return ibis.IbisFile(models=[m], pins=[("pad", "pad", m.name)] + rails,
                             notes=text, facts=ibis.facts_from_notes(text), **common)

    kinds = kinds or variants.variants(c.iovdd, c.pad)
    waves = {(w.edge, w.fixture): w for w in ch.waveforms}
    ramp = {"r": None, "f": None}
    # Ramp: rising into R_load to ground, falling into R_load to VDD.
    for e, fx in measure.standard_fixtures(c):
        if (e, fx.v) in (("rising", 0.0), ("falling", c.iovdd)):
            w = waves[(e, fx)]
            ramp[e[0]] = triple(tables.ramp(w.t, w.v))
    tables_of = {}   # each waveform reduced once, shared by the variants using it

    def waveform(e: str, fx: measure.Fixture) -> ibis.Waveform:
        if (e, fx) not in tables_of:
            w = waves[(e, fx)]
            tables_of[(e, fx)] = tab(*tables.reduce_waveform(w.t, w.v))
        return ibis.Waveform(e, fx.r, fx.v, tables_of[(e, fx)], c_fixture=fx.c)

    models, entries, facts = [], [], []
    for var in kinds:
        m = model(f"{c.pad}_{var.key}")
        m.ramp = dict(ramp)
        m.r_load = R_FIXTURE
        for e, pair in (("rising", var.rising), ("falling", var.falling)):
            ws = [waveform(e, fx) for fx in pair]
            if not _bounded(c.pad, m, ws, e):
                # this pad cannot tell the pair's fixtures apart: its Ku/Kd
                # would amplify every load's difference; the standard pair can
                ws = [waveform(e, fx) for fx in measure.standard_pair(c)]
                facts.append(f"tampad.fallback.{var.key}.{e} = std")
            m.waveforms += ws
        models.append(m)
        entries.append((m.name, var.description))
        facts.append(f"tampad.variant.{var.key} = {m.name}")
    if any(x.startswith("tampad.fallback.") for x in facts):
        text += FALLBACK + "\n"
    text += "\n".join(facts) + "\n"
    return ibis.IbisFile(models=models, selector=c.pad, selector_entries=entries,
                         pins=[("pad", "pad", c.pad)] + rails, notes=text,
                         facts=ibis.facts_from_notes(text), **common)


FALLBACK = ("Fallback: each tampad fallback line below names a variant and an "
            "edge whose own pair of fixtures gives this pad switching "
            f"coefficients outside {K_BOUNDS[0]:g}..{K_BOUNDS[1]:g} on that edge "
            "(the pad cannot tell the two fixtures apart, and the solve would "
            "amplify every load's difference), so the edge carries the standard "
            f"{R_FIXTURE:g} Ohm pair instead.")


def _bounded(pad: str, m: ibis.Model, ws: list[ibis.Waveform], edge: str) -> bool:
    """Do the Ku/Kd of this edge's two waveforms stay within playback.K_BOUNDS?"""
    trial = ibis.Model(**{**vars(m), "waveforms": ws})
    f = ibis.IbisFile(file_name=pad, component=pad, manufacturer="", model=trial)
    try:
        return playback.k_within(playback.switching(f, edge, model=trial))
    except ibis.IbisError:
        return False


def generate(cond: measure.Conditions, out_dir: Path) -> Path:
    return generate_many([cond], out_dir)[0]


def characterise_many(conds: list[measure.Conditions]) -> list[measure.Characterisation]:
    """Each pad with the fixtures of its variants; every run goes out together
    (one batch, then one per round of the windows)."""
    return measure.characterise_many(
        conds, [variants.fixtures(c.iovdd, c.pad) if kit.pad(c.pad).drive else []
                for c in conds])


def generate_many(conds: list[measure.Conditions], out_dir: Path,
                  say=None) -> list[Path]:
    """Every characterisation's runs go out together (so the workers stay
    busy across pads); then each file is built and written atomically.
    say(line): told of every waveform whose window had to be extended."""
    chs = characterise_many(conds)
    out_dir.mkdir(parents=True, exist_ok=True)
    paths = []
    for c, ch in zip(conds, chs):
        if say:
            for name, w, k in ch.windows:
                if k:
                    say(f"window: {name}: doubled {k} times, to {w * 1e9:.4g} ns")
            if kit.pad(c.pad).drive:
                say(f"drive: {c.tag}: the pad {drive.from_sweeps(ch).text()}")
        text = quality.stated(ibis.write(build(ch)))
        path = out_dir / file_name(c.pad, c.corner)
        tmp = path.with_suffix(".ibs.tmp")
        tmp.write_text(text)
        tmp.replace(path)
        paths.append(path)
    return paths
