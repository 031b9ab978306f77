"""What a test session plays (issue 37): CI's fixed sample, or under
`make verify` the whole matrix.

CI's hour on 2 cores has no room for every test load on every driver in every
corner at three supplies (252 checks a supply, each a transistor run and its
model's: half the suite's ngspice time).  CI plays a fixed list, written here
and never drawn by date, hash or count:

- at 1.8 V every test load plays on two drivers (load j on drivers j mod 4
  and (j + 2) mod 4, driver i in corner (i + j) mod 3), so every load meets
  two corners and every driver every corner; at 3.3 V every test load plays
  once, on driver j mod 4 in corner (j + j // 4) mod 3;
- every case the whole matrix (the session of f579f65, reports/verify.md)
  measured beyond 80 % of its limit at those supplies, and every KNOWN_GAPS
  row's case, at its supply and corner;
- the cases other tests compare with: test_corners' min/max exchange
  (lumped_4p, r50gnd_2p, split220_4p at 3.3 V min and max on the InOut and
  4 mA pads), and the InOut pad at 3.3 V typ on the loads test_faults,
  test_variants and test_supplies play;
- a load of each variant the rule gives any test load on that driver at that
  supply (tests/test_supplies.py holds it);
- EVERYWHERE's loads on every driver in every corner (issue 40);
- the ringing nets of issue 40 (fork_stubs_2p_1p, line50_openstub_3p): at
  1.8 V the fork's KNOWN_GAPS case (the 4 mA pad at max) and the open stub on
  the 4 mA pad at typ, at 3.3 V both on the InOut pad at typ, where the check
  refused both before their rings were followed (the open stub's two
  KNOWN_GAPS cases, on the 30 mA pads at 1.8 V max, take three doublings of
  a 180 ns half period at a 38 ps step: `make verify` holds them).
Each is a case: 60 at 1.8 V and 54 at 3.3 V in CI_PLAYS, and EVERYWHERE's 12
at each, against 252 at each in the whole matrix.
Beyond them, conftest.EXTRA: the supplies and study loads where KNOWN_GAPS rows
were measured (2.5 and 2.8 V on the 4 mA pad, the pull-down study load on the
30 mA pads at 1.8 V); under `make verify` also EXTRA_VERIFY (the 30 mA Out
pad's pull-down study load at 2.5 V: the same load CI holds at 1.8 V, at a
supply CI characterises for no other case).

`make verify` (TAMPAD_MATRIX=verify) plays the whole matrix: every driver on
every test load in every corner at 1.8, 2.5 and 3.3 V, EXTRA beside it.
"""
from __future__ import annotations

import os
from pathlib import Path

MATRIX = os.environ.get("TAMPAD_MATRIX", "ci")
if MATRIX not in ("ci", "verify"):
    raise SystemExit(f"tampad tests: TAMPAD_MATRIX={MATRIX!r}: 'ci' or 'verify'")

OUT4, OUT16, OUT30, INOUT30 = ("sg13g2_IOPadOut4mA", "sg13g2_IOPadOut16mA",
                               "sg13g2_IOPadOut30mA", "sg13g2_IOPadInOut30mA")

# (driver, nominal iovdd, corner) -> the test loads CI plays there
CI_PLAYS: dict[tuple[str, float, str], tuple[str, ...]] = {
    (OUT4, 1.8, "typ"): ("line50_2n_47p", "line50_openstub_3p", "line50_split100",
                         "line65_1n_2p", "lumped_15p", "pulldown680_10p", "pullup470_3p",
                         "r50gnd_2p"),
    (OUT4, 1.8, "min"): ("line65_1n_2p", "pulldown220_3p", "split220_4p"),
    (OUT4, 1.8, "max"): ("fork_stubs_2p_1p", "line50_5p", "line50_series22_5p",
                         "line65_1n_2p", "lumped_47p", "series100_33p"),
    (OUT16, 1.8, "typ"): ("lumped_10p", "pulldown220_3p", "pulldown680_10p",
                          "pullup470_3p", "split220_4p", "thevenin_100"),
    (OUT16, 1.8, "min"): ("line50_split100", "lumped_4p", "series47_line50_1n_22p"),
    (OUT16, 1.8, "max"): ("line50_5p", "lumped_1p", "r50gnd_2p"),
    (OUT30, 1.8, "typ"): ("line50_split100", "line65_1n_2p", "lumped_1p",
                          "pulldown220_3p", "pulldown680_10p", "r50gnd_2p",
                          "split220_4p"),
    (OUT30, 1.8, "min"): ("line50_series22_5p", "line65_1n_2p", "lumped_10p",
                          "lumped_47p", "pullup470_3p", "series100_33p"),
    (OUT30, 1.8, "max"): ("line50_2n_47p", "lumped_15p", "pullup470_3p"),
    (INOUT30, 1.8, "typ"): ("line50_split100", "lumped_4p", "pulldown220_3p",
                            "series47_line50_1n_22p", "split220_4p"),
    (INOUT30, 1.8, "min"): ("line50_5p", "line65_1n_2p", "lumped_10p", "lumped_1p",
                            "pullup470_3p", "r50gnd_2p"),
    (INOUT30, 1.8, "max"): ("line50_2n_47p", "lumped_10p", "pulldown680_10p",
                            "thevenin_100"),
    (OUT4, 3.3, "typ"): ("line50_2n_47p", "line50_split100", "pulldown220_3p",
                         "pulldown680_10p", "pullup470_3p"),
    (OUT4, 3.3, "min"): ("line65_1n_2p", "lumped_47p", "lumped_4p", "r50gnd_2p",
                         "split220_4p"),
    (OUT4, 3.3, "max"): ("line65_1n_2p", "lumped_4p", "r50gnd_2p", "split220_4p"),
    (OUT16, 3.3, "typ"): ("lumped_10p", "lumped_1p", "pulldown220_3p",
                          "pulldown680_10p", "pullup470_3p", "split220_4p",
                          "thevenin_100"),
    (OUT16, 3.3, "min"): ("line50_5p", "r50gnd_2p"),
    (OUT16, 3.3, "max"): ("line65_1n_2p", "lumped_4p", "r50gnd_2p"),
    (OUT30, 3.3, "typ"): ("line50_split100", "lumped_1p", "pulldown220_3p",
                          "pulldown680_10p", "pullup470_3p", "r50gnd_2p",
                          "split220_4p"),
    (OUT30, 3.3, "min"): ("lumped_15p",),
    (OUT30, 3.3, "max"): ("line50_series22_5p", "series100_33p"),
    (INOUT30, 3.3, "typ"): ("fork_stubs_2p_1p", "line50_openstub_3p",
                            "line50_split100", "lumped_1p", "lumped_4p",
                            "pulldown220_3p", "pullup470_3p", "r50gnd_2p",
                            "series47_line50_1n_22p", "split220_4p"),
    (INOUT30, 3.3, "min"): ("lumped_4p", "pulldown680_10p", "r50gnd_2p", "split220_4p"),
    (INOUT30, 3.3, "max"): ("lumped_1p", "lumped_4p", "r50gnd_2p", "split220_4p"),
}

# The cases the whole matrix (f579f65) measured beyond 80 % of their limit at
# 1.8 and 3.3 V, and the KNOWN_GAPS rows there: CI_PLAYS holds each
# (tests/test_supplies.py).
NEAR_LIMIT = (
    (OUT4, 1.8, "typ", "line65_1n_2p"),        # -4.49 % slew
    (OUT4, 1.8, "max", "line50_5p"),           # KNOWN_GAPS, +5.57 % delay
    (OUT4, 1.8, "max", "line65_1n_2p"),        # +4.95 %
    (OUT30, 1.8, "max", "line50_2n_47p"),      # +4.49 %
    (OUT30, 1.8, "min", "line65_1n_2p"),       # -4.15 %
    (OUT30, 1.8, "min", "lumped_10p"),         # -4.15 %
    (OUT30, 1.8, "min", "pullup470_3p"),       # -4.11 %
    (INOUT30, 1.8, "max", "line50_2n_47p"),    # +4.26 %
    (INOUT30, 1.8, "min", "line65_1n_2p"),     # -4.23 %
    (INOUT30, 1.8, "min", "lumped_10p"),       # -4.20 %
    (INOUT30, 1.8, "min", "pullup470_3p"),     # -4.14 %
    (OUT4, 3.3, "min", "line65_1n_2p"),        # -4.41 %
    (OUT4, 3.3, "max", "line65_1n_2p"),        # +4.27 %
    (OUT4, 3.3, "max", "r50gnd_2p"),           # +4.06 %
    (OUT16, 3.3, "max", "line65_1n_2p"),       # +4.58 %
    (OUT16, 3.3, "max", "r50gnd_2p"),          # KNOWN_GAPS, +5.71 % slew
)

CORNERS = ("typ", "min", "max")
DRIVER_PADS = (OUT4, OUT16, OUT30, INOUT30)

# Loads CI plays on every driver in every corner at each of its supplies
# (issue 40): an indicator's diode, whose rows tell whether both sides run the
# load at one temperature (tests/test_load_temp.py).
EVERYWHERE: tuple[str, ...] = ("diode330_3p",)

if MATRIX == "ci":
    SUPPLIES = (1.8, 3.3)                # every pad, all three corners
else:
    SUPPLIES = (1.8, 2.5, 3.3)


def plays(pad: str, v: float, corner: str, all_loads: list[Path]) -> list[Path]:
    """The test loads a driver plays at nominal supply v in that corner."""
    if MATRIX == "verify":
        return list(all_loads)
    names = CI_PLAYS.get((pad, v, corner), ()) + EVERYWHERE
    by_name = {p.stem: p for p in all_loads}
    return [by_name[n] for n in names]
