"""The gates: every tolerance, limit and count that decides pass or fail.

One home for each value; the modules that apply a gate import it from here.
Each one has tests at its edge written from the issue texts' numbers, never
from these names, and tests/test_gates_bite.py widens each one 10x in a
scratch copy and requires a test to fail.  No I/O, no imports of tampad.
"""
from __future__ import annotations

# --- playback against the transistor pad (the brief) ---------------------------------
# Delays and 20-80 % slews: max(5 %, 2 ps).
DELAY_REL, DELAY_ABS = 0.05, 2e-12
# DC current at sweep points the tables never sampled: max(5 %, 50 uA).
IV_REL, IV_ABS = 0.05, 50e-6
# Vinl/Vinh against the independent fine DC run.  At 3.3 V typ they lie 10 mV
# apart, so this also catches them exchanged.
VIN_ABS = 2e-3
# A variant must replay the fixtures its own waveforms came from this closely.
FIXTURE_REL = 0.005
# The driver-off state of a pad without enable, held at its own gate nodes,
# must match the second bench (its tri-state sibling with c2p_en = 0) this well.
BENCH_REL, BENCH_ABS = 0.01, 1e-6
# Of its swing, what a probe may still move before the next edge of the check's
# pattern: an RC tail this far from its end moves the 80 % point by 1.4 % of
# the slew.
SETTLED = 5e-3
# Of its swing, what the last 10 % of a waveform window may still move.
WAVE_SETTLED = 2e-3

# --- windows by count (tampad.characterise.windows) ---------------------------------
# A transient that must settle (a waveform, the check's c2p pattern) runs first
# in a window estimated from the pad's own tables and its fixture or load; one
# that has not settled is run again in a window twice as long, at most this
# many times; then it is refused with an error naming the deck.
WINDOW_EXTENSIONS = 3

# --- the kit's own numbers ------------------------------------------------------------
# Median |model vs kit Liberty| over the Liberty's load points, per pad and corner.
MEDIAN_REL = 0.25
# Source and sink current at 3.3 V typ against the rating in the pad's name.
RATING_REL = 0.15

# --- the drive table ------------------------------------------------------------------
# The drive read off the DC sweeps against one .op per operating point, beyond
# half a unit of the printed value's last digit (measured: the two agree within
# 4e-6 for every driver at 1.8-3.3 V).  At 3.3 V typ a pad's source and sink
# currents lie only 0.15 % apart, so this also catches them swapped.
DRIVE_REL = 1e-4

# --- tables -----------------------------------------------------------------------------
# IBIS Section 6: a V-I table holds at most 100 rows, a V-t table at most 1000.
MAX_IV_POINTS = 100
MAX_WAVE_POINTS = 1000
# Of the I-V tolerance: a single-corner table's points are chosen until linear
# interpolation misses the 10 mV sweep by less than this.  At 0.4 the
# waveforms' settled ends missed the I-V load lines by up to 3 % of a fully-on
# driver, and each variant's fixtures replayed up to 1.2 % off; at 0.1 (about
# 95 points) they replay within 0.3 %.
IV_AIM = 0.1
# Of the swing: a waveform's points, fine enough for C dV/dt in the Ku/Kd solve.
WAVE_AIM = 1e-4
# The merge's common I-V grid aims at this fraction of the I-V tolerance (each
# corner's own table already misses its sweep by up to IV_AIM; at 0.02 the
# merged column stays within about 0.12 end to end, in 58-94 points); it is
# refused beyond MERGE_LIMIT.
MERGE_AIM = 0.02
MERGE_LIMIT = 0.25
# Of each corner's swing, when a common time grid must be thinned to 1000.
MERGE_WAVE_AIM = 1e-4
MERGE_WAVE_LIMIT = 1e-3
# V_fixture is 0, VDD/2 or VDD of its corner: compared as a fraction of VDD.
FRACTION_TOL = 1e-6

# --- the Ku/Kd solve ---------------------------------------------------------------------
# The solve is regularised at this fraction of the edge's largest singular
# value (its full-scale driver current); a point whose own singular-value ratio
# is below it counts as ill-conditioned.  At 1e-3 Ku/Kd still spiked to -1 for
# a few ps where both fixtures cross 0 V; at 1e-2 they stay within 0..1 to a
# few % (measured on every variant, 1.8-3.3 V).
CONDITION = 1e-2
# A sound pair of fixtures gives Ku, Kd near 0..1: a pad is never more than
# fully on.  Beyond these bounds the solve amplifies every difference between
# a load and the fixtures (seen: Ku = 8 from a pair that replays its own
# fixtures within 0.1 %).
K_BOUNDS = (-0.25, 1.25)
# Ku/Kd are written back at points where linear interpolation misses by less
# than this (absolute, in units of a fully-on driver); 2e-3 cost 0.5 % of slew
# replaying the model's own fixtures.  At most MAX_K_POINTS per edge.
K_AIM = 5e-4
MAX_K_POINTS = 1000

# --- CI ---------------------------------------------------------------------------------
# CI ends within 60 minutes on 2 cores, planned by count (never a timed test):
# a test session may make at most this many fresh ngspice runs, in any of its
# processes.  Measured on 2 cores (CI=true, taskset), on the slower of the
# machines seen so far, with issue 15's matrix (1.8 and 3.3 V in full, 2.5 V
# sampled, make ibis at 2.2 V): 5079 fresh runs made a 3125 s session (0.62 s
# a run, everything included; about 1000 of them are load-figure runs of a few
# ms), so 5600 take about 57 minutes and the set-up fits the hour.
CI_NGSPICE_RUNS = 5600
