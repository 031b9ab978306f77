"""The spec: every value the issues set, and the project's own choices beside them.

The rule: a value an issue text (or a row of the brief) sets -- a tolerance or
its floor, a measurement level, a sweep, a fixture, a corner's kit sections,
supplies and temperatures, a point or line limit, CI's hour and its plan, and
for issues not built yet their counts and orders -- lives here and nowhere
else; the code imports it from here and holds no copy of it, in Python or in
a deck template.  tests/cases/spec.json holds the same values written from the issue
texts, each with its issue and the phrase that sets it, and tests/test_spec.py
holds the two equal, so a silently changed limit fails CI.

The second part holds the project's own choices that decide pass or fail or
shape a run (aims, windows, the solve's guard, what the devices stand, CI's
ledger): measured here, set by no issue, so spec.json does not hold them.

Each gate has tests at its edge written from the issue texts' numbers (or a
choice's own stated value), never from these names, and tests/test_gates_bite.py
widens each value 10x in a scratch copy and requires a test to fail.  No I/O,
no imports of tampad.
"""
from __future__ import annotations

# ========================================================================================
# Set by the issues: tests/cases/spec.json holds each, with its issue
# ========================================================================================

# --- playback against the transistor pad (issue 2) --------------------------------------
# Delays and 20-80 % slews: max(5 %, 2 ps).
DELAY_REL, DELAY_ABS = 0.05, 2e-12
# DC current at sweep points the tables never sampled: max(5 %, 50 uA).
IV_REL, IV_ABS = 0.05, 50e-6
# Where an edge is measured, as a fraction of its swing: a delay runs from c2p's
# 50 % to the probe's 50 % of its own swing (the kit's Liberty, issue 16, too);
# a slew and the [Ramp] from the 20 % to the 80 % point.
DELAY_LEVEL = 0.5
SLEW_LOW, SLEW_HIGH = 0.2, 0.8
# A variant must replay the fixtures its own waveforms came from this closely
# (issue 5).
FIXTURE_REL = 0.005
# The driver-off state of a pad without enable, held at its own gate nodes,
# must match the second bench (its tri-state sibling with c2p_en = 0) this well
# (issue 6).
BENCH_REL, BENCH_ABS = 0.01, 1e-6

# --- the kit's own numbers (issues 2, 6, 7, 16) -----------------------------------------
# Median |model vs kit Liberty| over the Liberty's load points, per pad and corner.
MEDIAN_REL = 0.25
# Source and sink current at 3.3 V typ against the rating in the pad's name.
RATING_REL = 0.15
# The kit's Liberty per corner and the conditions it was characterised at
# (iovdd V, vdd V, temperature C), as its file name and nom_* attributes say.
LIBERTIES = {
    "typ": ("sg13g2_io_typ_1p2V_3p3V_25C.lib", 3.3, 1.2, 25.0),
    "min": ("sg13g2_io_slow_1p08V_3p0V_125C.lib", 3.0, 1.08, 125.0),
    "max": ("sg13g2_io_fast_1p32V_3p6V_m40C.lib", 3.6, 1.32, -40.0),
}

# --- the IBIS file (issues 2, 5) --------------------------------------------------------
# IBIS Section 6: a V-I table holds at most 100 rows, a V-t table at most 1000.
MAX_IV_POINTS = 100
MAX_WAVE_POINTS = 1000
# The DC sweeps, in units of the pad supply, in both table coordinates (Vout
# for [Pulldown] and [GND Clamp], VDD - Vout for [Pullup] and [POWER Clamp]):
# -VDD..2 VDD, so ngspice's pwl(), which extrapolates past its last point,
# never has to (issue 5).
IV_SWEEP = (-1.0, 2.0)
# The standard waveform fixtures, 50 Ohm to each rail, and the [Ramp]'s R_load.
R_FIXTURE = 50.0
# IBIS allows 120 characters a line (Section 3, General Syntax Rules and
# Guidelines, since 4.1); the issue keeps to 80 so every reader and editor copes.
MAX_LINE = 80
# Name lengths, in characters, that the IBIS 7.x specification sets; issue 5
# asks lint to check them (its [Manufacturer] had 41).
#   Section 3, General Syntax Rules and Guidelines (file names; [File Name] in
#     Section 4 points there): a base name of at most 40 characters, a period
#     and an extension of at most 3 (BIRD102, IBIS 4.2). IBIS 7.0 (BIRD186)
#     loosened file naming; a name within 40 + 3 is good under either rule.
#   Section 5, Component Description: the [Component] name and the
#     [Manufacturer] text at most 40 each (blanks allowed).
#   Section 5, [Pin]: "Column length limits": pin_name 5, signal_name 40,
#     model_name 40 (BIRD93.1, IBIS 4.2).
#   Section 5, [Model Selector]: its name is a [Pin] model_name, so 40; each
#     entry's description at most 60.
#   Section 6, Model Statement: a [Model] name at most 40 (BIRD93.1).
NAME_LIMITS = {
    "file base": 40, "file extension": 3, "component": 40, "manufacturer": 40,
    "pin_name": 5, "signal_name": 40, "model_name": 40, "model": 40,
    "selector": 40, "description": 60,
}

# --- corners: kit sections, supplies, temperatures (issues 2, 7, 10, 15) ----------------
# Corner name -> the kit's library sections (cornerMOShv/cornerMOSlv, cornerRES,
# cornerDIO).  IBIS: min is slow/weak, max fast/strong.
CORNER_SECTIONS = {
    "typ": {"mos": "mos_tt", "res": "res_typ", "dio": "dio_tt"},
    "min": {"mos": "mos_ss", "res": "res_wcs", "dio": "dio_ss"},
    "max": {"mos": "mos_ff", "res": "res_bcs", "dio": "dio_ff"},
}
# Supplies and temperatures of the min and max corners: the nominal supplies
# x (1 -/+ SUPPLY_TOL); the hot temperature is the slow one for CMOS, so it
# goes with min.  All three are options with these defaults.
SUPPLY_TOL = 0.10
TEMP_HOT, TEMP_COLD = 125.0, -40.0
# A run's defaults are the typ Liberty's own conditions: 25 C "the kit
# Liberty's typical" (issue 7), vdd 1.2 V (issues 2, 15), iovdd 3.3 V.
IOVDD_TYP, VDD_TYP, TEMP_TYP = LIBERTIES["typ"][1:]
# The nominal pad supplies every corner must work at (issue 15); tampad takes
# any the devices stand, the tests span these.
IOVDD_NOMINAL = (1.8, 3.3)
# The temperatures the model cards hold, C: beyond them issue 10 flags a fit
# as extrapolation; today tampad refuses them.
TEMP_RANGE = (-40.0, 125.0)

# --- IBIS Quality 3.0 in tampad lint (issue 8) -----------------------------------------
# (tampad.models.quality; the IQ 3.0 check each serves, and IQ's own number)
# IQ 5.3.10: clamp currents below 1 uA from 0 V to Vcc.
IQ_LEAK = 1e-6
# IQ 5.4.2: at least 10 points in each transition.
IQ_TRANSITION_POINTS = 10
# IQ 5.5.3: [Ramp] dV within 5 % of 60 % of the I-V tables' swing into R_load.
IQ_RAMP_DV = 0.05
# IQ 5.5.4: [Ramp] dt within 10 % of the 20-80 % time of the waveform into the
# [Ramp]'s fixture.
IQ_RAMP_DT = 0.10
# IQ 5.3.14 (issue 28): at least 10 points at each inflection (bend) of an I-V
# table column.
IQ_BEND_POINTS = 10

# --- Liberty, part 1 (issue 16) ---------------------------------------------------------
# Delays from the input's 50 % to the output's 50 % (DELAY_LEVEL); slews
# (the *_transition tables and the input transition index) raw 10-90 % of the
# rails, as the kit's pad Liberty defines them (slew_derate_from_library 1).
LIB_SLEW_LOW, LIB_SLEW_HIGH = 0.1, 0.9
# The kit's table axes (its lu_table_template 7x6 and each cell's index_2), s
# and F: input transition of c2p, of the pad (pad -> p2c), and the load of each
# output pin.  tampad's pad loads go on to LIB_PROVED_LOAD (issue 38).
LIB_C2P_TRANSITIONS = (0.02e-9, 0.1e-9, 0.17e-9, 0.33e-9, 0.64e-9, 1.26e-9, 2.5e-9)
LIB_PAD_TRANSITIONS = (0.12e-9, 0.24e-9, 0.48e-9, 0.6e-9, 1.2e-9, 2.4e-9, 3.5e-9)
LIB_PAD_LOADS = {
    "sg13g2_IOPadOut4mA": (1e-12, 2e-12, 3e-12, 4e-12, 7e-12, 10e-12),
    "sg13g2_IOPadOut16mA": (1e-12, 3e-12, 7e-12, 9e-12, 12e-12, 15e-12),
    "sg13g2_IOPadOut30mA": (2e-12, 6e-12, 14e-12, 18e-12, 24e-12, 30e-12),
    "sg13g2_IOPadInOut30mA": (1e-12, 2e-12, 3e-12, 4e-12, 7e-12, 10e-12),
}
LIB_P2C_LOADS = (0.024e-12, 0.048e-12, 0.096e-12, 0.144e-12, 0.192e-12, 0.24e-12)
# Independent simulation: at least LIB_OFFGRID_POINTS points per arc and corner
# off the grid in both axes, against OpenSTA's interpolated delay and slew,
# within max(DELAY_REL, DELAY_ABS) (issue 16 restates issue 2's tolerance).
# Pin capacitances within LIB_CAP_REL of an independent AC run.  The kit's
# tables against the kit's Liberty: MEDIAN_REL.
LIB_OFFGRID_POINTS = 5
LIB_CAP_REL = 0.05

# --- Liberty, part 3 (issue 47) ---------------------------------------------------------
# The kit's fill: an entry of one of the kit's tables equal to the entry above
# it (the previous input transition, the same load) plus this step, to the
# digits printed, is fill its characteriser wrote to keep the table monotone,
# not a measurement (1e-6 ns; tampad.verify.kit_reference.is_fill).
KIT_FILL_STEP = 1e-15
# The limits' gate edges (issues 38 and 47): a set_load or an input
# transition this fraction inside a pin's limit (the largest load it is
# proved at; its max_transition) flags nothing in OpenSTA's
# report_check_types, this fraction past flags that pin alone.
LIB_LIMIT_EDGE = 1e-3

# --- CI (every issue's "Done when") -----------------------------------------------------
# Green on a clean clone within 60 minutes on 2 cores.
CI_MINUTES, CI_CORES = 60, 2
# Issue 37: CI's planned total (the ledger below, CI_LEDGER, over CI_CORES,
# plus the time outside ngspice, CI_PYTHON_S) is at most 30 minutes.
CI_PLAN_MINUTES = 30

# --- time steps by count (issue 27) -----------------------------------------------------
# A transient's step count is chosen so that every figure its deck feeds (t50,
# t20-80, the check row's error) lies within max(STEP_ABS, STEP_REL) of the same
# deck at a STEP_FINER times finer step.
STEP_ABS, STEP_REL = 0.2e-12, 1e-3
STEP_FINER = 4
# The waveform tables against an independent bench at a converged fixed step:
# their 50 % points within WAVE_REF_T50 of it.
WAVE_REF_STEP = 2e-12
WAVE_REF_T50 = 1e-12
# Issue 28: the receiver's Vinl and Vinh against an independent sweep this fine,
# within this much (10 % of VIN_ABS).
VIN_REF_STEP = 10e-6
VIN_REF_ABS = 0.2e-3

# --- use case 2 (issue 29; tampad.fit) ---------------------------------------------------
# Every table entry a polynomial in (iovdd, T) of total order 1..6, the order by AICc, a runner-up nearer than AICC_GAP flagged;
# residuals normal by D'Agostino-Pearson at NORMALITY_ALPHA; the planted order
# found in SYNTHETIC_HITS of SYNTHETIC_SEEDS seeds (aim SYNTHETIC_HITS_AIM), for
# at least SYNTHETIC_ORDERS planted orders; HELDOUT_PER_CORNER held-out points
# per corner; IBIS from the fit FIT_SPEEDUP times faster than a fresh run.
FIT_ORDERS = (1, 6)
AICC_GAP = 2.0
NORMALITY_ALPHA = 0.05
SYNTHETIC_SEEDS = 50
SYNTHETIC_ORDERS = 2
SYNTHETIC_HITS = 45
SYNTHETIC_HITS_AIM = 48
HELDOUT_PER_CORNER = 3
FIT_SPEEDUP = 1e4
# The range a fit covers: the nominal 1.8..3.3 V and its -/+10 % corners, and
# the model cards' temperatures.
FIT_IOVDD = (1.62, 3.63)
FIT_TEMP = (-40.0, 125.0)
# A held-out point: every table within max(HELDOUT_REL, HELDOUT_ABS) of the
# fresh runs; its playback within max(DELAY_REL, DELAY_ABS).
HELDOUT_REL, HELDOUT_ABS = 0.05, 50e-6

# --- set by issues not built yet: no code reads these so far ----------------------------
# Issue 19's rule change: a load pulled down through more than this, up to the
# rule's R_WEAK (tampad.models.variants), takes the line variant.
R_PULLDOWN_LINE = 560.0
# Models from layout-extracted netlists against the kit's tables (issue 22).
EXTRACTED_MEDIAN_REL = 0.10

# --- use case 3 (issue 39; tampad.characterise.montecarlo, tampad.fit.split) ------------
# The brief: 100 Monte Carlo samples with a fixed seed, one deck per sample
# (uc3.mc).  The issue: the samples' mean pulldown current at three points
# within 1 % of a typ-corner run of the same point.
MC_SAMPLES = 100
MC_MEAN_REL = 0.01

# --- whole timed paths (issue 38; the brief's ci.worst) ---------------------------------
# A padded design's timed paths (a kit flop -> c2p -> pad -> a load), OpenSTA
# with the kit's standard-cell Liberty and tampad's pad libraries against one
# ngspice run of the whole path, per path, corner and edge: |error| at most
# PATH_REL (tampad.verify.paths).
PATH_REL = 0.10
# The SDC the paths use.  The clock: its period, s (the ngspice run's clock
# too: each edge of the pad must settle within it), and its transition, s, in
# the slew thresholds of the first library OpenSTA reads (the kit's standard
# cells: 20-80 %); every input port's transition (the flops' data and reset),
# in the same terms; the input and output delays against the clock, s (0: the
# pad ports are endpoints and their arrival is the path's delay from the
# clock's edge); the load on each pad port, a lumped load of tests/cases/loads
# (its capacitor is the set_load); and the timing derates, early and late (1:
# the comparison is against the same corner's own run).
PATH_CLOCK_PERIOD = 100e-9
PATH_CLOCK_TRANSITION = 0.1e-9
PATH_INPUT_TRANSITION = 0.1e-9
PATH_IO_DELAY = 0.0
PATH_LOAD = "lumped_4p"
PATH_DERATE = 1.0
# The kit's standard-cell Liberty read in place for each corner (OpenSTA's
# typ, slow and fast): the kit's own files at the corners' core supply and
# temperature (vdd 1.2 V 25 C, x 0.9 at 125 C, x 1.1 at -40 C), which
# tampad.verify.stdcells holds to each corner's conditions.
PATH_STDCELL_LIBERTIES = {
    "typ": "sg13g2_stdcell_typ_1p20V_25C.lib",
    "min": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "max": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

# ========================================================================================
# The project's own choices: measured here, set by no issue (not in spec.json)
# ========================================================================================

# Use case 3 (issue 39): sample k of a run with seed S draws with seed S + k;
# CI plays MC_CI_SAMPLES of them on one pad (the whole 100 a pad: `make mc`).
MC_SEED = 3900
MC_CI_SAMPLES = 20
# The process proxies each sample measures beside the pad: hv nmos and pmos of
# the output stage's finger (w, l in m: sg13g2_Clamp_N8N8D's and _P8N8D's),
# mismatch off; the threshold at this current a square, the linear current at
# this |Vds| (|Vgs| = iovdd), the saturation current at |Vgs| = |Vds| = iovdd.
MC_PROXY_NMOS = (4.4e-6, 0.6e-6)
MC_PROXY_PMOS = (6.66e-6, 0.6e-6)
MC_PROXY_VTH_DENSITY = 100e-9
MC_PROXY_VDS_LIN = 0.1
# The three points of the mean check: Vout as fractions of iovdd (driver low).
MC_MEAN_POINTS = (0.25, 0.5, 0.75)
# The min and max columns of [Pullup] and [Pulldown] widened outward by this
# many sigma of the random part (the split's residual) at each point.
MC_WIDEN_SIGMA = 3.0

# --- the checks -------------------------------------------------------------------------
# Vinl/Vinh against the independent fine DC run.  At 3.3 V typ they lie 10 mV
# apart, so this also catches them exchanged.
VIN_ABS = 2e-3
# The thresholds' own deck (vin.cir.j2): a VIN_SWEEP sweep over the whole
# supply finds the unity-gain points roughly (its derivative moves them by up
# to 1.4 mV), then a VIN_FINE sweep from VIN_MARGIN below the first to
# VIN_MARGIN above the last finds them again, at a tolerance that keeps the
# gain, a difference of p2c over VIN_FINE, to about 1e-2.
VIN_SWEEP = 2e-3
VIN_FINE = 10e-6
VIN_MARGIN = 5e-3
VIN_FINE_RELTOL, VIN_FINE_VNTOL = 1e-7, 1e-10
# Of its swing, how far a probe of the check's pattern may lie from the level it
# settles to before the next edge (its DC level in that state, from a DC run
# of the same deck), and how far it may still move over the last 5 % of the
# half period.  The edges are measured against those DC levels, so a run that
# ends early moves only where the next edge starts from: an RC edge started
# this far short of its level crosses 50 % 0.07 % of tau early, within the
# step study's bound (STEP_POINTS) of a run that settled fully.
SETTLED = 5e-4
# Of its swing, what the last 10 % of a waveform window may still move.
WAVE_SETTLED = 2e-3
# The drive read off the DC sweeps against one .op per operating point, beyond
# half a unit of the printed value's last digit (measured: the two agree within
# 4e-6 for every driver at 1.8-3.3 V).  At 3.3 V typ a pad's source and sink
# currents lie only 0.15 % apart, so this also catches them swapped.
DRIVE_REL = 1e-4

# --- windows by count (tampad.characterise.windows; issue 15 asks for the rule here) ----
# A transient that must settle (a waveform, the check's c2p pattern) runs first
# in a window estimated from the pad's own tables and its fixture or load; one
# that has not settled is run again in a window twice as long, at most this
# many times; then it is refused with an error naming the deck.
WINDOW_EXTENSIONS = 3
# The estimate: this many time constants of the pad's on-resistance near its
# rail into the capacitance it drives (0.1 % of the swing is left).
SETTLE_TAUS = 7.0
# The first window of a waveform is at least this long after the c2p edge:
# the level shifters' and pre-driver's delay is in no table (every pad settles
# within it into every fixture at 2.5 to 3.3 V).  A waveform runs in it once at
# WAVE_PROBE_STEP; its own run then takes the step its edge asks for
# (STEP_POINTS, WAVE_STEP_MAX) in WAVE_MARGIN times the time it took to come
# within WAVE_SETTLED of its DC level there.
WAVE_WINDOW_MIN = 12e-9
WAVE_PROBE_STEP = 40e-12
WAVE_MARGIN = 1.5
# The check's half period: each load's chosen model is played once (a probe, at
# PROBE_STEP) in a first half period of SETTLE_TAUS time constants, at least
# the played models' Ku/Kd edges (each ends where it has settled) plus
# HALF_AFTER_WAVE.  The check's own runs then take LOAD_MARGIN times the time
# that playback took to come within SETTLED of its DC levels, at least the
# time constants and the edges.  No other floor: a load that has not reached
# its DC level (SETTLED) is run again in a longer window.  (Issue 27 removed a
# 15 ns floor and a 25 pF floor under the load's capacitance: the gate they
# stood in for judged the slope at the end of each half alone, and a staircase
# on a line, flat between its steps, passed it 0.2 V short of its level.  It
# also ended the half periods' floor at the waveform tables' length: a table
# runs WAVE_MARGIN times past where its edge settled.)
HALF_AFTER_WAVE = 3e-9
LOAD_MARGIN = 1.5
# A probe run that has not settled and rings (issue 40: a fork of unequal
# stubs, an open stub) takes its half period from the ring's envelope
# (tampad.characterise.windows.envelope): a line through ln|peak| of its last
# RING_PEAKS peaks (three to six cycles of the ring: enough for a line
# through them, few enough that the slowest mode, the one left late in the
# window, sets it), and the time the envelope takes to fall to the settling
# gate (SETTLED of the swing), LOAD_MARGIN times, as a settled probe's: at
# most WINDOW_EXTENSIONS such probe rounds, and used only where they ask for
# more than the doublings reach.  The windows' count (WINDOW_EXTENSIONS)
# stays the hard stop after it.  A fitted time may reach at most RING_REACH
# times the first probe's half period: past it the round doubles instead (a
# ring that hardly decays is then refused by the count, as an unsettled load
# is).  A count, like the doublings: the fork of
# tests/cases/loads on the 30 mA pads at 3.3 V max needs about 80 times
# their 6.7 ns first half period (probe runs of this change); 2**8 leaves
# room for the nets, whose rings decay in 60-80 ns.
RING_PEAKS = 6
RING_REACH = 256
# The temperature of the board a load stands for, C (issue 40): every element
# of a load runs here on both sides of a comparison (instance temp=, so the
# pad's own devices stay at their corner's temperature).  A pad's corner
# temperature is its die's (125 C at min, -40 C at max); the board beside it
# sits near room temperature in every corner, so a load's diode or resistor
# tempco plays the same load against each corner.  25 C: the room
# temperature the kit states its typ corner at.  `tampad check --load-temp`.
LOAD_TEMP = 25.0

# --- time steps by count (issue 27) ------------------------------------------------------
# A transient's largest time step is its fastest feature over STEP_POINTS
# points (the feature time of a probe is its swing over its steepest slope: an
# RC edge's tau, a ramp's 0-100 % time).  The step study (reports/step_study.md)
# chose the count: the figures each load deck feeds lie within max(0.2 ps,
# 0.1 %) of the same deck at a 4x finer step, and at half the count they do not
# everywhere.  (At the decks' reltol of 1e-5 a staircase on a line needs no
# finer step: the 4 mA pad at 3.3 V, max, into 65 Ohm, 1 ns moved 2.7 ps of an
# 8 ns slew between 40 and 10 ps; at reltol 1e-3 it moved 7 ps between 20 and
# 5 ps.)
STEP_POINTS = 64
# The step never falls below STEP_MIN nor rises above STEP_MAX, a waveform's
# above WAVE_STEP_MAX: a table's 50 % point must lie within 1 ps of the
# independent 2 ps bench (WAVE_REF_T50), an absolute bound, and the Ku/Kd solve
# reads the tables' fine shape (the 16 mA pad's light falling pair at 1.8 V sits
# near the Ku/Kd bound: Kd 1.2504 in the merged min column from 10 ps tables,
# so the edge fell back to the standard pair; 1.2331 from 5 ps tables).  At
# 5 ps the 4 and 16 mA pads at 1.8 V lie within 0.28 ps of the bench.
STEP_MIN, STEP_MAX = 1e-12, 200e-12
WAVE_STEP_MAX = 5e-12
# The check's feature times come from the chosen variant's own playback into the
# load, run once at this step (the B-source model costs a few % of the pad).
PROBE_STEP = 5e-12

# --- Liberty runs by count (issue 16) ----------------------------------------------------
# Each arc and corner is probed at its fastest input and its extreme loads at
# LIB_PROBE_STEP (the waveforms' probe step); a point then runs at a largest
# step of its output edge's time constant over LIB_STEP_POINTS (within STEP_MIN
# and STEP_MAX).  Chosen by tests/test_liberty_steps.py: every table value
# within max(LIB_STEP_REL, LIB_STEP_ABS) of the same deck at a STEP_FINER
# times finer step, a tenth of the check's max(5 %, 2 ps).
LIB_PROBE_STEP = 40e-12
LIB_STEP_POINTS = 8
LIB_STEP_REL, LIB_STEP_ABS = 5e-3, 0.2e-12
# A pin's charge run (its slowest input edge) takes its input ramp over
# LIB_CHARGE_STEPS as its largest step: the charge integral must follow the
# level-up latch's flip (tens of ps), which the input's ramp does not set.  The
# 16 mA pad's c2p at 3.3 V, max, 2.5 ns: 42.72 / 42.68 fF (rise / fall) at
# ramp / 256 against 42.69 / 42.69 at 4x finer; at ramp / 16, 42.12 / 42.64;
# at ramp / 8 (the arcs' count), 52.5 / 40.6.
LIB_CHARGE_STEPS = 256
# The off-grid points of the check: (a cell of the grid, by the position of its
# first point in each axis, -1 the last interval; the fraction of the way
# across it in input transition and in load).  The four corner cells of every
# table (the fastest and slowest input, the lightest and heaviest load), one of
# them twice.
LIB_OFFGRID = ((0, 0, 0.5, 0.5), (0, 0, 0.2, 0.7), (0, -1, 0.6, 0.4),
               (-1, 0, 0.4, 0.6), (-1, -1, 0.5, 0.5))
# CI's fixed samples of each table's grid (positions into index_1, index_2):
# at the kit's conditions, on the kit's own axes (arcs.Grid(kit=True): tampad's
# extra loads and transitions are no kit points), the fastest and the slowest
# input at every one of
# the kit's six loads for the medians: the first row of a kit table has no
# entry above it, so it is measured (never the kit's fill, KIT_FILL_STEP), and
# every table's median stands on at least that row (at typ and fast the whole
# of what the kit measured of its receivers' cell_rise).  On the full grids of
# reports/liberty_kit.md every table's median over the kit's measured entries
# lies on the same side of MEDIAN_REL as on this sample (issue 47, from that
# report's grids: 0.76-10.76 % on the full grids, 2.05-10.38 % on this
# sample, every table of every arc and corner).  At the reduced supply, on
# tampad's axes (-2 and -1: the last interval of each, whatever its length), the
# grid points of the four corner cells, which hold every off-grid point of
# LIB_OFFGRID, so OpenSTA interpolates them between the same four points as on
# a full grid.
LIB_KIT_SAMPLE = ((0, 6), (0, 1, 2, 3, 4, 5))
# A table's median against the kit stands on at least this many of the kit's
# measured entries (not fill) at tampad's points, else the table cannot be
# judged and fails: one row of the kit's load axis (6 loads), so that no median
# rests on a corner of the table (the kit's receivers' cell_rise at typ and
# fast holds no more: the rest of it is fill).
KIT_MIN_MEASURED = 6
LIB_CHECK_SAMPLE = ((0, 1, -2, -1), (0, 1, -2, -1))
# The whole timed paths' runs (issue 38, tampad.verify.path_bench): each
# runs one clock period a pad edge, its largest step the period over
# PATH_STEPS, and refuses a pad edge (10-90 %) spanning fewer than
# PATH_EDGE_STEPS steps.  The step study (studies/path_steps.py,
# reports/path_steps.md: every path at 1.8 V, typ, min and max, against 4x
# the count): every delay lies within max(STEP_ABS, STEP_REL) of the finer run
# at 250, 500, 1000 and 2000 steps a period (ngspice's truncation-error
# control resolves the edges), at 250 with 2.7 steps on the fastest pad edge.
# At 1000 (0.37 of the bound; 2.4 s of CPU a run, 3.7 at 2000) the fastest
# edge spans 10.9 steps; the floor, 8, is three times the 2.7 that still met
# the bound, so a faster edge (a lighter load) is refused, not run coarse.
PATH_STEPS = 1000
PATH_EDGE_STEPS = 8
# The input and clock paths' runs (issue 47, tampad.verify.path_bench): the
# port rises, and falls PATH_RX_WINDOW later, each edge's window; the largest
# step the window over PATH_RX_STEPS, the same floor of PATH_EDGE_STEPS on the
# measured node's edges (D's, the clock pins').  A step study of this issue
# (every input path and the clock path at 1.8 V, typ, min and max, against 4x
# the count; 7176e66 and this working tree): every delay within
# max(STEP_ABS, STEP_REL) of the finer run at 150, 300 and 600 steps a window
# (0.62, 0.32 and 0.10 of the bound), the fastest edge (D rising in fast,
# 21 ps) spanning 2.2, 4.3 and 8.5 steps.  600 is the least count that holds
# the floor (4.9 s of CPU a run on average, 2.0 s at 150).  The window: the
# clock pins' slowest edge (falling in min, 0.59 ns after the port's) stands
# within 1.3e-5 of its swing of the rail at the window's end (SETTLED: 5e-4),
# and the delays at 1.5 ns are those at 5 ns to the printed digit.
PATH_RX_WINDOW = 1.5e-9
PATH_RX_STEPS = 600
# Issue 38: the largest lumped load the IBIS models are proved on
# (tests/cases/loads/lumped_47p.cir, played on every driver in every corner).
# Every pad's load axis goes on to it beyond the kit's last load, and an
# output's max_capacitance is its axis' last load (tampad.models.timing), so a
# chip may load a pad as the IBIS check did, and OpenSTA never extrapolates
# there.  At 1.62 V, 125 C the 4 mA pad's transition grows linearly with the
# load (2.95 ns/pF from 1 to 10 pF), so one interval reaches it.
LIB_PROVED_LOAD = 47e-12
# Issue 47: the receivers' pad transitions among the kit's.  The receiver's
# rising delay bends with its input's slope (it lingers near its threshold:
# at 1.8 V fast about -32 ps/ns^2 where it crosses zero near 1.75 ns), and
# near zero the gate is its 2 ps floor, so a straight line over the kit's
# intervals misses the bench: at 1.8 V fast by 1.25 of the limit at 1.8 ns
# (1.2-2.4 ns) and 1.06 at 2.95 ns (2.4-3.5 ns); a point at 1.8 ns alone left
# 1.23 at 1.5 ns.  Steps of 0.3 ns from 0.6 ns on keep every interval within
# the limit (studies/rx_interp.py checks the middle of each, every corner, at
# 1.8 and 3.3 V: reports/rx_interp.md).  The axis ends where the kit's does
# (3.5 ns): beyond it the receiver's runs fail in ngspice at 3.63 V, -40 C
# (7 ns: timestep too small on vdd's source), so the InOut pad's pad, whose
# max_transition is its receiver's as well, takes less than LIB_PROVED_LOAD
# (KNOWN_GAPS.md, 'liberty sg13g2_IOPadInOut30mA pad max_capacitance').
LIB_RX_TRANSITIONS = (0.9e-9, 1.5e-9, 1.8e-9, 2.1e-9, 2.7e-9, 3e-9)

# --- batches by count (issue 27) --------------------------------------------------------
# Waveform decks of one pad, corner and supplies (with the same fixture
# elements) run in one ngspice process, at most this many, each with the bits
# it has alone (tests/test_batch.py).  A process spends about 0.25 s of CPU
# before its first run (the kit's libraries parsed, the pad instantiated); in
# batches of 8 each run carries 0.03 s of it, a tenth of a 40 ps probe run's
# own 0.3 s (reports/batch_study.md: the probes 0.55 s a run alone, 0.35 s in
# batches of 5, 0.32 s of 10).  A larger count saves a few ms a run more,
# while a batch's results are stored only when its process ends (an
# interrupted process loses them all).
BATCH_RUNS = 8

# --- what the devices stand: a request beyond is refused --------------------------------
# The kit's own Liberty spans vdd 1.08-1.65 V and iovdd 3.0-3.6 V; the
# thick-oxide devices are rated to 3.6 V.  Below iovdd = vdd the level shifter
# no longer shifts up.
VDD_RANGE = (1.08, 1.65)
IOVDD_MAX = 3.6
# A corner's supplies may lie this far outside the nominal window (the kit's
# own slow and fast Liberty do: vdd 1.08 and 1.32 V around 1.2 V), and no
# further: a larger supply tolerance is refused.
SUPPLY_TOL_MAX = 0.10

# --- tables -----------------------------------------------------------------------------
# V: the fine DC grid the I-V tables are chosen from; the I-V check samples
# half a step off it, where no table has a point.
IV_STEP = 0.01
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

# --- the Ku/Kd solve --------------------------------------------------------------------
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

# --- CI: the ledger (issue 37) ----------------------------------------------------------
# CI's budget, planned (never a timed test): for each group of decks
# (tampad.characterise.ledger.GROUPS) the fresh ngspice runs a test session
# may make, in any of its processes, and the CPU seconds a run of that group
# costs.  The session's last test (tests/test_ci_time.py) fails on a group
# past its count, naming it; the plan, sum(count x CPU) / CI_CORES plus
# CI_PYTHON_S, must stay within CI_PLAN_MINUTES.
# Counts: the fresh runs of each group in the CI session of 8c8f95b (its own
# sample, tests/ci_sample.py; a clean clone, CI=true, on 4 cores beside a
# `make verify` on the other 4), less the 105 transistor runs of the own
# fixtures' replays at 3.3 V that CI leaves to `make verify` since, each
# raised by about 2 % (to a multiple of 5; the small fixed groups exactly) so
# that a window doubled once more on another machine does not fail CI.  CPU a
# run: that session's mean per group, rounded up to two digits (a busy
# machine's: the 2-core run the README names took less a run).  The layout
# has no decks yet: 0 until it lands.  Use case 3 (issue 39): the 37 runs
# tests/test_mc.py makes (test_cis_sample_fits_its_ledger_count counts them),
# raised to 40, at 1.0 s a run (0.9 s measured at 1.8 V).  liberty:
# issue 38 runs no grid of an arc left out; 613 fresh runs in a CI-mode
# session of de3998c (a clean clone, 5 cores), raised to 625.  Issue 47 writes
# the receivers' pad -> p2c (its CI grid, 96 runs at 1.8 V, and its off-grid
# bench, 30), judges the kit on the fastest and slowest input at all six
# loads (54 more) and runs three benches at the InOut pad's smallest load:
# 763 + 3 in a session of its tree on a busy machine (2026-12-21); 796 in the
# clean-clone 2-core CI run of 86a8be6 (its receivers' grid at 1.8 V among
# them), raised to 810.  Load figures: 620 in the clean-clone CI run of
# 378a8b7 (issue 40's loads and probe rounds), raised to 635.  The whole
# paths (issue 38): four paths in three corners, 12 runs, a fixed count (no
# run is lengthened or run again); CPU a run the mean of tests/test_paths.py's
# session of 2026-12-18 (2.41 s, 3 cores), rounded up.  Issue 47 adds the two
# input paths and the clock path in each corner, 21 runs: in one session on a
# busy 8-core machine (2026-12-21, 3 workers) the 9 new runs cost 5.5 s a run
# beside 6.0 s for the 12 output runs (2.41 s idle), so 2.5 s a run holds.
# Use case 2 (issue 29):
# tests/test_fit.py's own session of 2026-12-18 (a fresh cache, 4 workers on
# a busy 8-core machine) made 1008 waveform runs (1067 CPU s), 171 I-V sweeps
# (101 s), 115 C_comp (25 s), 130 receiver runs (146 s) and the playback's 18
# transistor, 36 model, 18 probe and 18 figure runs; each is added to its
# group's count (raised by about 2 %), and each group's CPU a run is the mean
# of both sessions' runs, rounded up.
# Issue 40 (the load's temperature): the indicator load on every driver in
# every corner at 1.8 and 3.3 V (tests/ci_sample.py EVERYWHERE) made 24
# transistor, 48 model, 24 probe and 24 figure runs in a session of
# tests/test_load_temp.py (2026-12-21, 3 workers on a busy 8-core machine),
# its planted fault 4 transistor runs more, and its ngspice test 5 synthetic
# runs: each added to its group, raised by about 2 %.
# Issue 40 (ringing nets): the two ringing loads in CI's sample (four cases,
# tests/ci_sample.py) made 5 transistor runs (138 s of CPU: half periods of
# 150-500 ns), 10 model, 11 probe (the envelope's rounds among them) and 4
# figure runs on a fresh cache (2026-12-21, 3 workers); and the probe's
# rounds on the other loads of CI's sample whose first probe run ends off its
# level and peaks (lines: 65 more probe runs among CI's 138 load cases at 1.8
# and 3.3 V, each a model's playback; by check.ring_estimate their answers
# move no half period of those loads: none of the 19 loads before issue 40
# moved, on any driver in any corner at 1.8 and 3.3 V, on the samples): each
# added to its group, raised by about 2 %.
CI_LEDGER = {
    "waveforms": (2580, 0.79),
    "waveform reference": (10, 8.7),
    "I-V sweeps": (325, 0.62),
    "C_comp": (170, 0.24),
    "receiver": (165, 1.4),
    "drive .op": (24, 0.28),
    "load check: transistor": (516, 2.1),
    "load check: model": (950, 0.046),
    "load check: step probe": (672, 0.078),
    "load figures": (635, 0.012),
    "I-V check": (200, 0.31),
    "liberty": (810, 0.68),
    "synthetic": (16, 0.022),
    "whole paths": (21, 2.5),
    "use case 3": (40, 1.0),
    "layout": (0, 0.0),
}
# Issue 37 planned the rows built by then within CI_PLAN_MINUTES and kept the
# rest of the hour for the rows still to build ("use case 2 (held-out ngspice
# runs), use case 3 ... need room in the same hour"). Each such row, as it
# lands, takes its room here, in minutes of the plan; the whole plan stays
# within CI_PLAN_MINUTES plus these.  Use case 2 (issue 29): its runs are
# ordinary characterisations and fall in the groups above (its CI sample's
# runs are counted there); the room is their planned time and
# tests/test_fit.py's time outside ngspice (CI_PYTHON_S), measured.
# Issue 49 (the reports read back, the --netlist check of every pad, eight
# more mutants): no ngspice run; tests/test_mutants.py 31 s with 53 mutants
# on 8 cores (2026-12-20; 21 s with 45 before), tests/test_units.py's six
# refused --netlist runs, the three report files about 1 s each: 0.5 minutes.
# Use case 3 (issue 39): tests/test_mc.py's runs, `tampad mc` on one pad with
# MC_CI_SAMPLES samples, its 3 typ .op and 4 corner sweeps, the
# reproducibility's 6 and the planted bug's 4 (40 counted, about 0.9 s of CPU
# a run at 1.8 V, 2026-12-20), its Python (the command's split, widening,
# lint and plots, three refused requests, a patched copy) and
# tests/test_mc_split.py's 100 synthetic splits: 1 minute.
# Liberty part 3 (issue 47): 185 more liberty runs at 0.68 s (63 s over the
# cores), 9 more whole-path runs at 2.5 s (11 s: the input paths and the
# clock through an In pad, ci.worst's last part), tests/test_paths.py's 6 s
# more outside ngspice (the padded design's Yosys map and OpenSTA checks, the
# planted copies) and tests/test_liberty_limits.py's 14 s: 1.5 minutes.
# The load's temperature (issue 40): the runs above (30 transistor runs at
# 2.1 s, 50 model, 25 probe, 25 figure and 5 synthetic: 68 s over the cores,
# 34 s) and tests/test_load_temp.py's 16 s outside ngspice: 1 minute.
# The nets that ring (issue 40): CI's four new ringing cases, whose
# transistor runs take about 27 s each where the ledger books 2.1 s a run
# (their windows follow the ring for 60-80 ns; 154 s of ngspice CPU for the
# cases' 30 runs on 3 workers), the 65 more probe rounds of the line loads,
# and tests/test_ringing.py's 5 s: 1.5 minutes.
CI_PLAN_ROOM = {"use case 2": 16.0, "reports read back (issue 49)": 0.5,
                "use case 3": 1.0, "Liberty part 3 (issue 47)": 1.5,
                "load temperature (issue 40)": 1.0, "ringing loads (issue 40)": 1.5}
# Seconds of wall time each test file spends outside ngspice on 2 cores (Python:
# tables, solves, merges, checks, subprocesses), the plan's second term:
# measured on 21c6085 pinned to 2 cores (taskset) with a warm copy of a CI
# session's cache (no ngspice run but the few the tests insist on), pytest's
# --durations per file, rounded up to whole seconds and at least 1 s: 353 s
# in all (5.9 minutes; 7 min 24 s for the whole matrix's files, before issue
# 37).  tests/test_paths.py (issue 38): its tests' calls on 2 cores (1.1 s)
# and its runs' decks and OpenSTA outside ngspice, 2026-12-18; issue 47 (the
# padded design's Yosys map, eleven more OpenSTA runs, a patched copy): its
# calls 6.0 s on a busy 8-core machine, 2026-12-21.
# tests/test_fit.py (issue 29): its 40 command-line runs (about 1.2 s each,
# a Python start and tampad's imports), the fits, files and playback of its
# fixtures and the patched copies (70 s on a busy machine), and the time a
# worker waits while the other ends a round of the fits' windows: the 2-core
# run of 2dd7360 spent 612 s of its 2745 s outside ngspice's CPU over the
# cores, 160 s more than the other files' times and the 70 s; both rounded up.
# tests/test_liberty_limits.py (issue 47): its calls (about 200 OpenSTA runs
# of the limits' edges, a patched copy writing three libraries) 12.1 s and
# its three bench decks' Python, on a busy 8-core machine, 2026-12-21; its
# characterisation is test_liberty.py's (the session's liberty_records).
# tests/test_load_temp.py (issue 40): its calls 13.6 s on a busy 8-core
# machine (three refused `tampad check` runs, the merges, a patched copy that
# plays four cases), 2026-12-21, rounded up.
# tests/test_ringing.py (issue 40, ringing nets): its synthetic envelopes
# 0.6 s, and the 3.8 s of Python its four CI cases add to the session's
# playback (the decks, the envelopes' rounds, the rows; 2026-12-21, a busy
# 8-core machine), rounded up.
# Every tests/test_*.py file has an entry.
CI_PYTHON_S = {
    "tests/test_arc_reference.py": 1.0,
    "tests/test_batch.py": 11.0,
    "tests/test_ci_time.py": 1.0,
    "tests/test_corners.py": 89.0,
    "tests/test_drive.py": 1.0,
    "tests/test_faults.py": 21.0,
    "tests/test_fit.py": 230.0,
    "tests/test_gaps_held.py": 1.0,
    "tests/test_gate_ends.py": 12.0,
    "tests/test_gates.py": 1.0,
    "tests/test_gates_bite.py": 60.0,
    "tests/test_ibis_format.py": 1.0,
    "tests/test_iq.py": 21.0,
    "tests/test_layout.py": 2.0,
    "tests/test_liberty.py": 16.0,
    "tests/test_liberty_limits.py": 14.0,
    "tests/test_liberty_read.py": 1.0,
    "tests/test_liberty_steps.py": 1.0,
    "tests/test_liberty_writer.py": 1.0,
    "tests/test_load_temp.py": 16.0,
    "tests/test_lvs.py": 8.0,
    "tests/test_mc.py": 15.0,
    "tests/test_mc_split.py": 5.0,
    "tests/test_merge.py": 4.0,
    "tests/test_mutants.py": 36.0,
    "tests/test_negative_zero.py": 1.0,
    "tests/test_ngspice.py": 1.0,
    "tests/test_paths.py": 8.0,
    "tests/test_quality.py": 5.0,
    "tests/test_receiver.py": 1.0,
    "tests/test_ringing.py": 5.0,
    "tests/test_report_fit.py": 1.0,
    "tests/test_report_liberty.py": 1.0,
    "tests/test_report_playback.py": 1.0,
    "tests/test_spec.py": 1.0,
    "tests/test_spec_rows.py": 1.0,
    "tests/test_spine.py": 31.0,
    "tests/test_sta.py": 1.0,
    "tests/test_stated_limits.py": 1.0,
    "tests/test_steps.py": 3.0,
    "tests/test_supplies.py": 36.0,
    "tests/test_supply_pads.py": 2.0,
    "tests/test_survivors.py": 1.0,
    "tests/test_units.py": 8.0,
    "tests/test_variants.py": 22.0,
    "tests/test_verify_report.py": 1.0,
    "tests/test_wave_reference.py": 1.0,
    "tests/test_yosys_map.py": 4.0,
}

# --- IBIS Quality 3.0 (tampad lint) ---------------------------------------------------
# The gates of the IBIS Quality Specification 3.0 checks that tampad lint
# automates (tampad.models.quality); each names its IQ 3.0 check.
# IQ 5.3.4 and 5.3.5: how far up, in multiples of Vcc, a clamp table must reach
# at least (from -Vcc): [POWER Clamp] to 0, [GND Clamp] to Vcc.
IQ_CLAMP_REACH = {"POWER Clamp": 0.0, "GND Clamp": 1.0}
# IQ 5.3.8 and 5.3.9: "approximately 0 mA" at 0 V, as a fraction of the
# column's own current at Vcc (the full drive).  A current I0 at 0 V moves an
# unloaded driver's level by about I0 / (I(Vcc) / Vcc): at the limit, 1 % of
# Vcc.  The samples stay within 0.51 % (the 4 mA pad's pullup at 1.8 V, min).
IQ_ZERO_REL = 0.01
# IQ 5.3.7: a fall of a combined I-V curve counts beyond this fraction of
# its largest magnitude: the file prints six significant digits, so its
# largest currents are rounded at about this scale.  The samples' falls are
# solver noise of 2e-13 A against 1e-3 A (2e-10), in the input pad's POWER
# Clamp at 2 Vcc.
IQ_MONOTONIC_REL = 1e-6
# IQ 5.4.2 counts the points of a transition (IQ_TRANSITION_POINTS, issue 8)
# from the first crossing of 10 % to the first crossing of 90 % of each
# waveform column's way from its first to its last point (the classic rise
# time's span).  The writers put points where the edge bends, few on its
# straight middle: from 20 to 80 % the samples keep as few as 9 (the 4 mA pad
# at 3.3 V, max, into 50 Ohm to VDD/2), from 10 to 90 % at least 14.
IQ_TRANSITION_BAND = (0.1, 0.9)
# IQ 5.4.4: a waveform into a fixture at a rail starts or ends at V_fixture
# ("expected to equal"), within this fraction of Vcc.  At that end only the
# clamps' leakage flows (below 1 uA, IQ 5.3.10: 1 mV into 1 kOhm) and the
# waveform's last tenth still moves up to 0.2 % of its swing (WAVE_SETTLED);
# the samples stay within 0.037 % (the 4 mA pad at 1.8 V, min, 500 Ohm).
IQ_FIXTURE_END = 2e-3
# IBISCHK (IQ 2.1): a waveform's first and last points against the load line
# of its fixture on the I-V tables, as a fraction of that swing: IBISCHK warns
# beyond 2 % and errs beyond 10 % (its own limits); the samples stay within
# 0.46 % (the 4 mA pad at 1.8 V, min, 50 Ohm to VDD).
IQ_LOAD_LINE_WARN, IQ_LOAD_LINE_ERROR = 0.02, 0.10
# IQ 3.1.2: reasonable [Package] values for signal pins: R < 10 Ohm,
# L < 100 nH, C < 100 pF (IQ's own numbers).
IQ_PKG_R, IQ_PKG_L, IQ_PKG_C = 10.0, 100e-9, 100e-12
# The readings below are tampad's: IQ 3.0's own text of 5.3.6, 5.3.11 and 5.3.14
# (and its appendix's stair-step algorithm) was not at hand (tampad.models.quality
# says so check by check); each was measured against the samples, which stay
# well inside it, and against a planted fault, which lies well past it.
# IQ 5.3.6, stair-stepping: a run of intervals of a column is a tread when its
# slope is at most this fraction of the slopes of the rises on either side
# (both one way, each rising by more than IQ_MONOTONIC_REL of the column's
# largest current).  A stair printed with too few digits has treads of slope 0;
# the samples have none at 0.5.
IQ_STAIR_TREAD = 0.1
# IQ 5.3.11, double counting: where the clamps together (driver off) conduct
# more than the driver does at its own rail, a [Pullup] or [Pulldown] that also
# holds the clamp current climbs with them, its slope at least theirs.  The
# median of the driver table's slope over theirs there stays below this.  The
# samples: at most 0.26 (the 30 mA pads' pulldown at 3.3 V, max); a table with
# the clamps added: at least 1.00.
IQ_DOUBLE_COUNT = 0.5
# IQ 5.3.14: a bend is a run of table points over which a column's slope keeps
# turning one way (a turning smaller than IQ_BEND_MIN / IQ_BEND_POINTS of the
# steepest slope neither starts nor ends it); it counts when it turns by at least
# this fraction of the column's steepest slope, and its points are counted from
# where it has made the first to where it has made the second fraction of its
# turn (the span 5.4.2 counts on a waveform, IQ_TRANSITION_BAND, read on the
# slope).
IQ_BEND_MIN = 0.25
IQ_BEND_BAND = (0.1, 0.9)

# --- use case 2: the fit's design (issue 29) ---------------------------------------------
# A grid of FIT_GRID (iovdd levels, temperatures) over FIT_IOVDD x FIT_TEMP and
# FIT_INTERIOR interior points (Halton): 37 points, so a total order of 6 (28
# coefficients) stays a candidate (n - K - 2 = 7 > 0).
FIT_GRID = (5, 5)
FIT_INTERIOR = 12
# The held-out points, HELDOUT_PER_CORNER of them, in no design: one near each
# end of the range and one at 85 C.
FIT_HELDOUT = ((1.7, -25.0), (3.55, 110.0), (2.4, 85.0))
# CI's sample of use case 2 (tests/test_fit.py): the In pad on the whole
# design in each corner, the InOut pad in typ on this grid alone (25 points;
# the planted faults and the playback on it); FIT_LOADS the loads every fit's
# playback plays at each held-out point: a lumped load, a line and a pull-down.
FIT_CI_GRID = (5, 5)
FIT_LOADS = ("lumped_4p", "line50_split100", "pulldown220_3p")
