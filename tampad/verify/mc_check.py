"""Use case 3's checks (file -> check): the samples' mean against a typ-corner
run of its own, the kit's slow and fast corners against the process spread,
the widened columns against the quantiles they claim, and a histogram for
every comparison.

The typ reference is one .op per point (drive_op.cir.j2, the drive table's
independent template: it shares nothing with the samples' mc.cir.j2), the
pad held at the point, the driver low, mos_tt.  The corners' runs are the
ordinary I-V sweeps (iv.cir.j2) of the kit's mos_ss and mos_ff sections at
the samples' own supplies and temperature, so that only the process differs.
"""
from __future__ import annotations

import json
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from ..characterise import decks, measure, montecarlo, ngspice
from ..fit import split as split_mod
from ..kits import kit
from ..models import widen
from ..models.ibis import IbisFile
from ..spec import (IV_ABS, IV_STEP, MC_MEAN_POINTS, MC_MEAN_REL, MC_WIDEN_SIGMA,
                    NORMALITY_ALPHA)
from . import check


@dataclass
class MeanRow:
    vout: float          # V, the pad held here, driver low
    mean: float          # A, the samples' mean pulldown current
    typ: float           # A, the typ-corner .op
    n: int

    @property
    def rel(self) -> float:
        return self.mean / self.typ - 1.0

    @property
    def within(self) -> bool:
        return abs(self.rel) <= MC_MEAN_REL


def typ_decks(cond: measure.Conditions) -> list[ngspice.Deck]:
    """One .op per point of MC_MEAN_POINTS, mos_tt, driver low."""
    return [decks.deck("drive_op.cir.j2",
                       f"Monte Carlo typ reference at {f:g} iovdd, driver low: {cond.tag}",
                       driver=decks.transistor(decks.num(0.0)),
                       vhold=decks.num(round(f * cond.iovdd, 6)), state="low",
                       measures=("i_out",), **cond.common)
            for f in MC_MEAN_POINTS]


def mean_rows(s: montecarlo.Samples) -> list[MeanRow]:
    """The samples' mean pulldown current at each point against the typ run
    (the .op's current out of the pad into its source; the samples' current
    into the pad)."""
    rs = ngspice.run_many(typ_decks(s.cond))
    out = []
    for f, r in zip(MC_MEAN_POINTS, rs):
        v = round(f * s.cond.iovdd, 6)
        i = np.array([np.interp(v, s.v, row) for row in s.current["low"]])
        out.append(MeanRow(v, float(i.mean()), -r.measures["i_out"], s.n))
    return out


@dataclass
class CornerSigmas:
    """The kit's slow or fast section against the samples, at a table's points."""
    table: str
    corner: str          # the kit's MOS section, at the samples' supplies and T
    x: np.ndarray        # the table's own axis
    sigmas: np.ndarray   # (corner - samples' mean) / sigma_process at each x


def corner_decks(s: montecarlo.Samples) -> dict[tuple[str, str], ngspice.Deck]:
    """The ordinary I-V sweeps of the kit's mos_ss and mos_ff sections at the
    samples' own supplies, temperature and sweep: only the process differs."""
    c, v0, v1 = s.cond, float(s.v[0]), float(s.v[-1])
    out = {}
    for corner in ("min", "max"):
        cc = measure.Conditions(c.pad, corner, c.iovdd, c.vdd, c.temp, span=c.span)
        for state in montecarlo.STATES:
            out[(corner, state)] = measure.iv_deck(cc, state, v0, v1, IV_STEP,
                                                   label="Monte Carlo corner")
    return out


def corner_sigmas(s: montecarlo.Samples, f: IbisFile,
                  parts: dict[str, split_mod.Split]) -> list[CornerSigmas]:
    """How many process sigma each of the kit's slow and fast sections lies
    from the samples' mean at each table point inside the rails (where the
    process part moves the current by more than IV_ABS over its 6 sigma)."""
    ds = corner_decks(s)
    got = dict(zip(ds, ngspice.run_many(list(ds.values()))))
    pts = table_points(f, s)
    out = []
    for (corner, state), r in got.items():
        table = montecarlo.STATES[state][0]
        x, vout = pts[table]
        d = r.data["iv.txt"]
        mean = at_points(s, state, vout).mean(axis=0)
        sp = parts[state].sigma_process
        keep = (vout >= 0) & (vout <= s.cond.iovdd) & (6 * sp > IV_ABS)
        sig = (np.interp(vout, d["v-sweep"], d["ipad"]) - mean) / np.where(keep, sp, 1)
        out.append(CornerSigmas(table, kit.corner(corner)["mos"], x[keep], sig[keep]))
    return out


def table_points(f: IbisFile, s: montecarlo.Samples) -> dict[str, tuple]:
    """Each widened table's own x, and the pad voltage of each x on the
    samples' sweep (pullup: x = iovdd - Vout)."""
    m = f.model
    return {"Pulldown": (m.pulldown.x, m.pulldown.x),
            "Pullup": (m.pullup.x, s.cond.iovdd - m.pullup.x)}


def at_points(s: montecarlo.Samples, state: str, vout: np.ndarray) -> np.ndarray:
    """(n, points) the samples' current of a state at these pad voltages
    (on the sweep; a table point beyond it is held at the sweep's end)."""
    return np.stack([np.interp(vout, s.v, row) for row in s.current[state]])


def band_misses(f: IbisFile, s: montecarlo.Samples, k: float = MC_WIDEN_SIGMA
                ) -> list[str]:
    """Points of the widened file's [Pulldown] and [Pullup] inside the rails
    (and above IV_ABS) where the min column is not at least as weak as the
    samples' mean - k sigma, or the max column not at least as strong as
    mean + k sigma (the samples' whole spread, process and random)."""
    out = []
    for (table, (x, vout)), state in zip(table_points(f, s).items(), ("low", "high")):
        t = f.model.iv_tables()[table]
        y = at_points(s, state, vout)
        mean, sd = y.mean(axis=0), y.std(axis=0, ddof=1)
        side = np.sign(mean)
        keep = (vout >= 0) & (vout <= s.cond.iovdd) & (np.abs(mean) > IV_ABS)
        ok = widen.band_holds(t.cols["min"], t.typ, t.cols["max"], mean - side * k * sd,
                              mean + side * k * sd)
        out += [f"[{table}] at {xx:g} V: min {t.cols['min'][j]:.4g} A, max "
                f"{t.cols['max'][j]:.4g} A, samples {mean[j]:.4g} A +/- {k:g} x "
                f"{sd[j]:.3g} A" for j, xx in enumerate(x) if keep[j] and not ok[j]]
    return out


def histogram(path: Path, values: np.ndarray, title: str, xlabel: str) -> None:
    """One comparison's errors as a PNG (use case 3: every comparison gives a
    histogram, not one number)."""
    check._histogram(path, np.asarray(values, float).ravel(), title, xlabel)


# --- the run's record, its summary and its histograms ----------------------------------

def record(s: montecarlo.Samples, pts: dict, parts: dict[str, split_mod.Split],
           means: list[MeanRow], corners: list[CornerSigmas]) -> dict:
    """What a run measured, as JSON: per table point the order, the sigmas
    and the residual's normality; the proxies; the checks."""
    c = s.cond
    tables = {}
    for state, p in parts.items():
        table = montecarlo.STATES[state][0]
        tables[table] = {"x": pts[table][0].tolist(), "order": p.order.tolist(),
                         "sigma_total": p.sigma_total.tolist(),
                         "sigma_process": p.sigma_process.tolist(),
                         "sigma_random": p.sigma_random.tolist(),
                         "normal_p": p.normal_p.tolist(),
                         "regressors": list(montecarlo.PROXIES[
                             montecarlo.STATES[state][1]])}
    return {"pad": c.pad, "iovdd": c.iovdd, "vdd": c.vdd, "temp": c.temp,
            "seed": s.seed, "samples": s.n, "cpu_s": s.cpu_s,
            "widen_sigma": MC_WIDEN_SIGMA,
            "proxies": {k: {"mean": float(v.mean()), "sd": float(v.std(ddof=1))}
                        for k, v in s.proxies.items()},
            "tables": tables,
            "mean_check": [dict(asdict(m), rel=m.rel) for m in means],
            "corners": [corner_summary(cs) for cs in corners]}


def corner_summary(cs: CornerSigmas) -> dict:
    """A corner's sigmas over the table's points: the least, the median and
    the greatest (signed: below the samples' mean is negative)."""
    return {"table": cs.table, "corner": cs.corner, "least": float(np.min(cs.sigmas)),
            "median": float(np.median(cs.sigmas)),
            "greatest": float(np.max(cs.sigmas)), "points": int(len(cs.sigmas))}


def file_name(pad: str) -> str:
    return f"{pad.lower()}_mc.json"


def write_record(rec: dict, out: Path) -> Path:
    path = out / file_name(rec["pad"])
    tmp = path.with_suffix(".json.tmp")
    tmp.write_text(json.dumps(rec, indent=1) + "\n")
    tmp.replace(path)
    return path


def mid_rail(rec: dict, table: str) -> int:
    """The table point nearest half the supply."""
    return int(np.argmin(np.abs(np.array(rec["tables"][table]["x"]) - rec["iovdd"] / 2)))


def summary(rec: dict) -> list[str]:
    """The run in a few lines (tampad mc prints them; reports/mc.md holds them)."""
    out = [f"{rec['pad']} at {rec['iovdd']:g} V, vdd {rec['vdd']:g} V, "
           f"{rec['temp']:g} C: {rec['samples']} samples, seed {rec['seed']}, "
           f"{rec['cpu_s']:.1f} s of ngspice CPU"]
    for table, t in rec["tables"].items():
        j = mid_rail(rec, table)
        p = np.array(t["normal_p"], float)
        live = p[~np.isnan(p)]
        orders = np.bincount(t["order"], minlength=7)[1:]
        out.append(
            f"[{table}] on {', '.join(t['regressors'])}: orders "
            + ", ".join(f"{k + 1}: {n}" for k, n in enumerate(orders) if n)
            + f" of {len(t['order'])} points; at {t['x'][j]:g} V sigma total "
            f"{t['sigma_total'][j] * 1e6:.4g} uA, process {t['sigma_process'][j] * 1e6:.4g}"
            f" uA, random {t['sigma_random'][j] * 1e6:.4g} uA (order {t['order'][j]}, "
            f"D'Agostino-Pearson p {t['normal_p'][j]:.3g}); residual normal at "
            f"{100 * NORMALITY_ALPHA:g} % in {int(np.sum(live >= NORMALITY_ALPHA))} of "
            f"{len(live)} points")
    for m in rec["mean_check"]:
        out.append(f"mean pulldown at {m['vout']:g} V: {m['mean'] * 1e3:.5g} mA against "
                   f"the typ run's {m['typ'] * 1e3:.5g} mA, {100 * m['rel']:+.3f} % "
                   f"(limit {100 * MC_MEAN_REL:g} %)")
    for c in rec["corners"]:
        out.append(f"the kit's {c['corner']} at the same supplies and T, [{c['table']}]: "
                   f"{c['least']:+.2f} to {c['greatest']:+.2f} process sigma from the "
                   f"samples' mean (median {c['median']:+.2f}, {c['points']} points)")
    return out


def notes(rec: dict) -> str:
    """The widened file's [Notes] paragraph: the seed, the samples, the rule."""
    corners = "; ".join(f"{c['corner']} {c['table']} {c['least']:+.1f} to "
                        f"{c['greatest']:+.1f}" for c in rec["corners"])
    return (f"Use case 3: the min and max columns of Pulldown and Pullup are widened "
            f"outward from typ (each on its own side) by {rec['widen_sigma']:g} sigma "
            "of the random part, each point's between the rails and the nearer rail's "
            f"beyond them, of "
            f"{rec['samples']} Monte Carlo samples (tampad mc, seed {rec['seed']}: sample "
            f"k drew with seed {rec['seed']} + k; the kit's mos_tt_stat with device "
            f"mismatch, at the typ supplies and temperature). Each table point's "
            "current was split into a process part, an AICc-chosen polynomial in the "
            "threshold, linear and saturation currents of a reference device with its "
            "mismatch off, and the random residual. The process part is not added: the "
            f"kit's slow and fast sections lie outside it (in process sigma: {corners}).\n"
            f"tampad.mc.seed = {rec['seed']}\ntampad.mc.samples = {rec['samples']}\n"
            f"tampad.mc.widen_sigma = {rec['widen_sigma']:g}")


def plots(rec: dict, parts: dict[str, split_mod.Split], corners: list[CornerSigmas],
          folder: Path) -> None:
    """Every comparison as a histogram: each table's residual (the split)
    over its sigma, the kit's corners against the samples, the mean check."""
    pad = rec["pad"].lower()
    for state, p in parts.items():
        table = montecarlo.STATES[state][0]
        ok = p.sigma_random > 0
        histogram(folder / f"{pad}_{table.lower()}_residual.png",
                  p.residual[:, ok] / p.sigma_random[ok],
                  f"{rec['pad']} [{table}]: residual / sigma_random, every point",
                  "residual / sigma_random")
    for c in corners:
        histogram(folder / f"{pad}_{c.table.lower()}_{c.corner}.png", c.sigmas,
                  f"{rec['pad']} [{c.table}]: the kit's {c.corner} against the samples",
                  "(corner - samples' mean) / sigma_process")
    histogram(folder / f"{pad}_mean_check.png",
              [100 * m["rel"] for m in rec["mean_check"]],
              f"{rec['pad']}: samples' mean pulldown against the typ run",
              "error, %")
