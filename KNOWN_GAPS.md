# Known gaps

The one list: every figure tampad does not meet yet, and every row of the
specification (`../shared/spec-rows.md`, copied to `tests/fixtures/spec-rows.md`)
that is not built and proved yet. CI prints this file on every run. No release
is tagged while a row remains.

- A **figure** row records the measured value, signed as measured (model minus
  transistor), to the digits it is written with. The tests hold it to exactly
  that: worse fails, a changed sign fails, and better fails too until the row
  is updated, so an improvement cannot be lost again. A row whose figure is
  met fails until it is removed.
- A **row of the specification** carries its id as `spec-rows.md` writes it and
  "not built" as its measured value. `tests/test_spec_rows.py` fails when an
  id is neither such a row nor named by a test that proves it
  (`@pytest.mark.proves`), and when an id is both: the row goes in the same
  change that lands its proving test. README.md, "What proves each row of
  the specification", lists the proving tests.

## Figures not met

| id | what | measured | target | why |
|---|---|---|---|---|
| `lvs sg13g2_IOPadInOut30mA unmatched` | kit KLayout LVS (run_lvs.py --run_mode=deep) of the pad's GDS vs the kit's sg13g2_io.spi: unmatched nets + devices + pins | 217 | 0 | see (a); issue 21 |
| `playback sg13g2_IOPadOut4mA iovdd=2.5 max line65_1n_2p rx delay rise` | 4 mA pad, max corner (2.75 V, -40 C), into a 65 Ohm, 1 ns line with 2 pF, far end: rising delay, model vs transistor | -6.43 % | within 5 % | see (b); issue 19 |
| `playback sg13g2_IOPadOut4mA iovdd=2.8 max line50_series22_5p rx slew rise 20-80` | 4 mA pad, max corner (3.08 V, -40 C), into a 22 Ohm series resistor and a 50 Ohm, 0.5 ns line with 5 pF, far end: rising 20-80 % slew | +6.45 % | within 5 % | see (b); issue 19 |
| `playback sg13g2_IOPadOut4mA iovdd=2.8 max line65_1n_2p rx slew fall 20-80` | 4 mA pad, max corner (3.08 V, -40 C), into a 65 Ohm, 1 ns line with 2 pF, far end: falling 20-80 % slew | -16.70 % | within 5 % | see (d); issue 19 |
| `playback sg13g2_IOPadOut4mA iovdd=1.8 max line50_5p rx delay rise` | 4 mA pad, max corner (1.98 V, -40 C), into a 50 Ohm, 0.5 ns line with 5 pF, far end: rising delay | +5.57 % | within 5 % | see (b); issue 19 |
| `playback sg13g2_IOPadOut4mA iovdd=1.8 max fork_stubs_2p_1p rxa delay rise` | 4 mA pad, max corner (1.98 V, -40 C), into a 50 Ohm, 1 ns line forking into 0.2 ns to 2 pF and 0.3 ns to 1 pF, at the 2 pF receiver: rising delay | +9.11 % | within 5 % | see (j); issue 40 |
| `playback sg13g2_IOPadOut30mA iovdd=1.8 max line50_openstub_3p rx delay rise` | 30 mA Out pad, max corner (1.98 V, -40 C), into a 50 Ohm, 1 ns line, 0.3 ns on to 3 pF and a 0.35 ns open stub at the tee, at the receiver: rising delay | +8.06 % | within 5 % | see (j); issue 40 |
| `playback sg13g2_IOPadInOut30mA iovdd=1.8 max line50_openstub_3p rx delay rise` | 30 mA InOut pad, max corner (1.98 V, -40 C), the same load: rising delay | +8.16 % | within 5 % | see (j); issue 40 |
| `playback sg13g2_IOPadInOut30mA iovdd=1.8 min pulldown1k_3p pad slew fall 20-80` | 30 mA InOut pad, min corner (1.62 V, 125 C), into 1 kOhm to ground with 3 pF (a study load, played in CI beside the matrix): falling slew, light variant | +5.91 % | within 5 % | see (e); issue 19 |
| `playback sg13g2_IOPadOut30mA iovdd=1.8 pulldown1k_3p pad slew fall 20-80` | 30 mA Out pad, typ (1.8 V, 25 C), into 1 kOhm to ground with 3 pF (a study load, played in CI beside the matrix): falling slew, pulldown_weak variant | -5.30 % | within 5 % | see (e); issue 19 |
| `playback sg13g2_IOPadOut30mA iovdd=1.8 min pulldown1k_3p pad delay fall` | 30 mA Out pad, min corner (1.62 V, 125 C), the same load: falling delay, light variant | +5.13 % | within 5 % | see (e); issue 19 |
| `playback sg13g2_IOPadOut30mA iovdd=1.8 min pulldown1k_3p pad slew fall 20-80` | 30 mA Out pad, min corner (1.62 V, 125 C), the same load: falling slew, light variant | +6.28 % | within 5 % | see (e); issue 19 |
| `playback sg13g2_IOPadOut30mA iovdd=2.5 min pulldown1k_3p pad slew fall 20-80` | 30 mA Out pad, min corner (2.25 V, 125 C), the same load: falling slew, pulldown_weak variant (held by `make verify`: CI holds the same load at 1.8 V and no longer characterises this pad at 2.5 V, issue 37) | -5.49 % | within 5 % | see (e); issue 19 |
| `playback sg13g2_IOPadOut16mA iovdd=3.3 max r50gnd_2p pad slew fall 20-80` | 16 mA pad, max corner (3.63 V, -40 C), into 50 Ohm to ground with 2 pF: falling 20-80 % slew, std variant | +5.71 % | within 5 % | see (c) |
| `own-fixture sg13g2_IOPadOut4mA iovdd=1.8 std fixture_50R_1.8V pad slew rise 20-80` | 4 mA pad, typ (1.8 V, 25 C), std variant into its own fixture 50 Ohm to VDD: rising 20-80 % slew | +0.787 % | within 0.5 % | see (f); issue 27's converged runs |
| `own-fixture sg13g2_IOPadOut4mA iovdd=1.8 light fixture_50R_1.8V pad slew rise 20-80` | the same fixture, light variant (its rising pair falls back to std on this pad) | +0.787 % | within 0.5 % | see (f); issue 27's converged runs |
| `own-fixture sg13g2_IOPadOut4mA iovdd=1.8 term50 fixture_50R_1.8V pad slew rise 20-80` | the same fixture, term50 variant | +0.787 % | within 0.5 % | see (f); issue 27's converged runs |
| `own-fixture sg13g2_IOPadOut4mA iovdd=1.8 pullup fixture_100R_1.8V pad slew rise 20-80` | 4 mA pad, typ (1.8 V, 25 C), pullup variant into its own fixture 100 Ohm to VDD: rising 20-80 % slew | +1.132 % | within 0.5 % | see (f); issue 27's converged runs |
| `own-fixture sg13g2_IOPadOut4mA iovdd=1.8 pulldown_weak fixture_200R_0V pad slew rise 20-80` | 4 mA pad, typ (1.8 V, 25 C), pulldown_weak variant into its own fixture 200 Ohm to ground: rising 20-80 % slew | +0.560 % | within 0.5 % | see (f); issue 27's converged runs |
| `own-fixture sg13g2_IOPadOut4mA iovdd=2.5 pullup fixture_100R_2.5V pad slew rise 20-80` | 4 mA pad, typ (2.5 V, 25 C), pullup variant into its own fixture 100 Ohm to VDD: rising 20-80 % slew | +0.617 % | within 0.5 % | see (f); issue 27's converged runs |
| `own-fixture sg13g2_IOPadOut4mA iovdd=2.8 pullup fixture_100R_2.8V pad slew rise 20-80` | 4 mA pad, typ (2.8 V, 25 C), pullup variant into its own fixture 100 Ohm to VDD: rising 20-80 % slew (found by issue 37, which replays the own fixtures of EXTRA's files too: the 2.8 V file was never replayed before) | +0.517 % | within 0.5 % | see (f) |
| `step study sg13g2_IOPadOut16mA iovdd=1.8 min line65_1n_2p` | the step study's case of the 16 mA pad, min corner, into a 65 Ohm, 1 ns line with 2 pF: the worst figure's move between its step and 4x finer, in units of max(0.2 ps, 0.1 %); held by `make verify` (tests/test_steps.py on the session's own files: 2.95 at 8c8f95b, reports/verify.md; 3.01 by studies/step_study.py on the samples of issue 15) | 2.95 | at most 1 | see (g) |
| `liberty sg13g2_IOPadInOut30mA pad max_capacitance` | the InOut pad's pad pin at 1.8 V: spec.LIB_PROVED_LOAD (47 pF, the largest lumped load the IBIS models are proved on) less the largest set_load OpenSTA takes on it with no max_capacitance or max_transition flag, the least over typ, slow and fast (CI's libraries, tests/test_liberty.py); the pad is its receiver's input as well, so its max_transition is the lesser of its own slowest edge and the receiver's last input transition, 3.5 ns (README, Liberty: the limits); 5.92 pF at slow (typ 11.84, fast 19.16 pF) | 41.08 pF | 0 pF | the receiver is characterised to the kit's 3.5 ns: beyond it its runs fail in ngspice at 3.63 V, -40 C (a 7 ns edge: timestep too small on vdd's source, an exploratory run of issue 47), and its rising delay bends further with the slope (note (h)); issue 47 |
| `ci ngspice CPU against b3c3808` | a CI session's ngspice CPU in all its processes against the session of b3c3808 run on the same machine (4132 s, 6 cores; reports/bench_baseline.json): the 2-core run of 5965760 (a clean clone, CI=true, an empty HOME, taskset to 2 cores on an idle machine; 3494 s, 6171 fresh runs, README "The 2-core run"; the run of 17b9c56 before use case 2: 2077 s, 0.503) | 0.85 | at most 0.5 | issue 37 cut the runs by a fixed sample (tests/ci_sample.py), but CI has since taken proofs b3c3808 did not have: issues 27, 28 and 16 (the step study's sample, the 2 ps bench, the receivers' fine sweep, the Liberty runs), issue 38's paths, and issue 29's fits (tests/test_fit.py's own session: about 1380 s on a busy machine); what CI may cost is the ledger's (README, "CI's ledger"); a benchmark, held by `make bench`, never by a timed test (issue 27) |
| `fit receivers min sg13g2_IOPadIn failed decks` | use case 2 in the min corner: the In pad's design and held-out points (40) whose receiver-threshold deck fails in ngspice (`tampad fit --corner min` stops with the first, naming it); the InOut pad's min fit fails on the same receiver (one of its decks ran for minutes before failing; `make fit`, reports/fit_matrix.md). Neither pad's fit in the min corner is made | 18 | 0 | see (i); issue 29 |
| `bench fit IBIS from the fit against a fresh characterisation` | CPU of a fresh characterisation at a held-out point over the CPU of the IBIS file from the fit there, in one run (`make bench` with a fit in out/fit: studies/bench.py --fit on one core, 2026-12-18; the InOut pad, typ, at 1.7 V, -25 C: 42.5 s against 1.107 s; the In pad 0.9 s against 0.009 s, 97) | 38 | at least 10000 | the fit's tables alone take 0.2 ms to evaluate and under 1 ms to become a characterisation (2290 times faster in that run, before the entries were evaluated an order at a time); the rest is the writer every file goes through, each variant's Ku/Kd bounds solved and the file written, read back and scored against IQ 3.0, about 1 s, which a fresh file pays too; a benchmark, held by `make bench`, never by a timed test (issue 29) |
| `iq samples with fewer than 10 points at an I-V bend` | the committed samples (samples/iovdd1v8 and samples/iovdd3v3, ten files) on which tampad's reading of IQ 3.0 5.3.14 (at least 10 table points within 10-90 % of each bend's turn) warns | 6 | 0 | told as a warning, not gated (README, 'lint and IBIS Quality'): every 3.3 V file and the 1.8 V input file; the drivers' [Pulldown] and [Pullup] turn near 1.85 Vcc, and the clamps at their knees, within 3 to 7 points of the 10 mV sweep, and a merged table (one voltage column for three corners, IBIS's 100 rows) could not hold 10 points at each corner's bends; meeting it needs a finer sweep at the bends and tables that place points by bend; IQ 3.0's own text of the check was not at hand (issue 28) |
| `iq score of the samples` | the highest IQ 3.0 score a committed sample states (section 1.4: a check not made does not pass) | 0 | 1 (IBISCHK run with no errors; level 2 also holds the data-sheet and viewer checks no program makes) | IBISCHK (check 2.1) is not on this machine and no package registry serves it; `make iq` runs it where it is installed and records its result in each file (issue 28) |
| `iq checks on tampad's reading` | IQ 3.0 checks tampad makes on its own stated reading (tampad.models.quality.READINGS: 3.1.2, 5.1.1, 5.2.6, 5.3.6, 5.3.11, 5.3.14, 5.5.1, 5.5.2) | 8 | 0 | IQ 3.0's own text, and its appendix's stair-step algorithm, was in no stored copy reachable here: each rule is the issue's summary read conservatively (README, "lint and IBIS Quality"); 5.3.6 is tampad's algorithm, not the appendix's (issue 28) |

Issue 27 re-measured every figure above, twice. Its first part (time steps
by count at reltol 1e-5, waveforms at most 5 ps, windows that end at each
probe's DC level; the step study and the independent 2 ps bench hold them)
moved the ten playback figures by at most 0.05 points and added the six
own-fixture rows: the converged runs show a miss the unconverged ones hid
(f). Its second part (each check's half period from its probe's own
settling, Ku/Kd edges that end where they have settled) moved them again,
by at most 0.06 points, none across its limit (the test session of
2026-12-18 on 6 cores, every other row of the matrix within its limit):
better, the 30 mA pads' 1.8 V min pulldown1k_3p slews (+5.93 to +5.91, +6.29
to +6.28 %), the 16 mA pad's 3.3 V max r50gnd_2p slew fall (+5.74 to
+5.71 %), the 4 mA pad's 2.5 V line delay (-6.44 to -6.43 %) and four
own-fixture slews (+0.801 to +0.787, +1.170 to +1.132, +0.617 to +0.560,
+0.665 to +0.617 %); worse, the 30 mA Out pad's pulldown1k_3p rows at 1.8 V
(+5.12 to +5.13, -5.28 to -5.30 %) and 2.5 V min (-5.48 to -5.49 %) and the
4 mA pad's 1.8 V line delay (+5.54 to +5.57 %) and 2.8 V line slew (-16.69
to -16.70 %). Each sits on a plateau or a slow tail (notes b to f), where a
model's Ku/Kd tail held 5e-4 from its end moves the last hundredths.

## Rows of the specification not built and proved yet

| id | what | measured | target | why |
|---|---|---|---|---|
| uc1.clamps | [POWER Clamp] and [GND Clamp] from -VDD to 2 VDD, driver disabled | not built | each table against an independent run | the sweep range and the sum of the two clamps (the pad current) are proved; the split between them (the iovss current) is checked by nothing (issue 18) |
| uc1.ramp | [Ramp] at 20-80 % | not built | against an independent run, a factor of 2, an edge swap and min for max failing | written from the waveforms' own tables; no test compares it with anything (issue 18) |
| uc1.ccomp | C_comp | not built | against an independent run (another method), a factor of 2 and min for max failing | written from one AC deck; playback uses it, but no test would catch a factor of 2 (issue 18) |
| ci.kit-median-extracted | median error against the kit's timing tables, extracted netlists | not built | at most 10 % | issue 22 |
| ci.worst | worst error against direct transistor runs at points the fit never saw; whole timed paths | not built | max(5 %, 2 ps); paths within 10 % | Built and held: the fit's points it never saw (use case 2, issue 29: every table at three held-out points within max(5 %, 50 uA) of fresh runs, and the fit's IBIS file played within max(5 %, 2 ps) of the fresh transistor pad, tests/test_fit.py); Liberty's off-grid points within max(5 %, 2 ps) of the independent bench (tests/test_liberty.py); the whole timed paths, OpenSTA against one ngspice run of each path in typ, slow and fast at 1.8 V, within 10 % (tests/test_paths.py): from a kit flop through c2p and each of the four drivers into lumped_4p (issue 38; worst -2.41 % since issue 47, the clock through an In pad), from a board edge through each receiver's pad->p2c into a kit flop's D and the chip's clock through an In pad to the flops' clock pins (issue 47: worst +6.17 %, the InOut pad's input rising, slow), and tests/cases/paths/padded.v timed with no unclocked register pin and no unconstrained endpoint but the InOut pad's c2p_en, which waits for its three-state arc (row lib.pads). Short of the whole: the output runs drive their flop's clock pin with an ideal edge where the design has the clock pad's (20 ps, 0.3-0.5 %, on the 4 mA pad at 1.8 V typ; README, whole timed paths) |
| layout.lvs | LVS of each pad against the kit's schematic view | not built | all five pads, every residue a proved kit cause | only InOut30mA runs, against the .spi (see (a)); issue 21 |
| layout.extracted | models from layout-extracted netlists | not built | all five pads, three corners | issue 22 |
| next.sky130-io | sky130_fd_io pads beside the SG13G2 ones | not built | as the specification | next release: no open issue yet |
| next.composite-current | [Composite Current] for power-aware IBIS | not built | as the specification | next release: no open issue yet |
| lib.pads | Liberty for the five pads at the chosen supply and corners, read by OpenSTA and Yosys | not built | as issue 16 | parts 1 and 2 are built (`tampad liberty`, `make liberty`: delay and transition arcs, pins, limits, area, the supply pads, one set a supply read with define_corners, whole timed paths; issues 16 and 38); still to build: the InOut pad's three-state arcs (c2p_en -> pad) and power (leakage and internal power); the pad->p2c arcs are written since issue 47 (note (h)) |

(a) The kit's LVS reads the .spi without making any device: every device there
is an X line (`Xclamp_g0 ... sg13_hv_nmos`, `XR ... rppd`) and the kit's
reader turns only M, C, R, Q, L and D lines into devices, so the schematic
side is empty (0 circuits after alignment) and all 12 layout circuits, 89
nets, 51 devices and 77 pins stay unmatched. None of the runner's own options
(--no_simplify, --top_lvl_pins, --ignore_top_ports_mismatch, --combine_devices,
--purge, --purge_nets, --no_series_res, --no_parallel_res, --implicit_nets)
changes that. Converting the X lines to M/D/R in a scratch copy (diagnosis
only) still leaves 152 unmatched: the layout extracts no rppd resistor (no
PolyRes marker in the cell, so pad and core short), NMOS bulks form a separate
substrate net where the schematic ties them to vss, the guard rings extract
as ptap devices the schematic leaves empty, and the clamp fingers' pad nets
are not joined inside the clamp subcells. The same reader failure hits the
kit's standard cells (sg13g2_inv_1), so it is the kit's, not this cell's.

(b) A staircase measured on a plateau. The 4 mA pad's on-resistance (about
234 Ohm near the rail at the max corner, 342 Ohm at typ, 2.5 V) is several
times the line's 65 Ohm, so the far end rises in steps, one per 2 ns round
trip, with a ripple on each step. At the max corner (2.75 V, 1.32 V, -40 C)
the transistor pad's far end sits on a plateau at 1.338 V from 7.4 to 7.7 ns
after the c2p edge, 37 mV under its 50 % level (1.375 V); a ripple there
peaks at 1.362 V, 13 mV short of it, and the next step crosses at 8.35 ns.
The model's plateau lies 8 mV higher and its ripple peaks at 1.378 V, 9 mV
past its own 50 % level, at 7.78 ns: 0.57 ns early. Over the rising half the
two far-end waveforms differ by at most 62 mV (2.2 % of the 2.75 V swing);
the falling delay and both slews of the same load are within 0.8 %. The same
figure at typ was such a row before (5.70 % falling at 2.5 V) and is +0.03 %
now: the finer truncation control (trtol=1) and the wider I-V sweep of the
corner flow moved the ripples by a few mV. At 2.8 V nominal (max: 3.08 V) the
same happens to a level of the slew: into line50_series22_5p the transistor's
far end crosses its 80 % level (2.464 V) on a ripple that overshoots it by
7 mV at 10.05 ns after the c2p edge; the model's ripple there peaks at
2.460 V, 7 mV short of its own 80 % level, and it crosses on the next step at
10.6 ns, so the 7.33 ns slew comes out 0.49 ns long. Closing it needs a model
whose pad impedance follows the transistor's during the ripple (a nonlinear
C_comp, or [Composite Current] with more waveforms), not a wider limit.

At 1.8 V nominal, max corner (1.98 V, 1.32 V, -40 C), into line50_5p: the
model's far end comes within 11.2 mV (0.57 % of the swing) of its 50 % level
(0.992 V) on a step at 10.46 ns after the c2p edge and crosses on the next
step at 11.04 ns; the transistor's crosses at 10.46 ns. The std variant
crosses at 10.38 ns (-0.7 %); the falling delay and both slews are within
0.9 %. Before issue 27 the check's first half period for this load was 35 ns
(7 time constants into the load's own 17 pF) under a 25 pF floor, and the row
read +6.03 % without the floor and +5.45 % with it: the gate of then passed a
staircase far from its end. Issue 27's gate holds every probe to its DC level
before each edge instead, and no floor is left.

(c) A capacitor on a load the std class takes by its resistance alone. The
rule puts every load held to a rail by at most 100 Ohm into std, whose
fixtures are two resistors (50 Ohm to each rail); the pad's switching
coefficients depend on how fast the pad moves, and a capacitor at the pad
slows it. Measured on the 16 mA pad at 3.3 V nominal, falling slew into 50
Ohm to ground with C (model vs transistor): at typ +0.14 % (0.2 pF), +1.23 %
(1 pF), +2.83 % (2 pF), +4.06 % (3 pF), +5.34 % (5 pF); at max +0.37 %,
+2.92 %, +5.67 %, +7.24 %, +8.63 %. The falling delay stays within 2.4 %.
Of the 5.67 %, 0.20 point comes from the merged max column's C_comp, which
IBIS makes the largest of the three corners' (0.171 pF, the min corner's,
against the max corner's own 0.147 pF: the single max file gives 5.47 %).
Closing it needs a class for rail loads with capacitance and a fixture pair
with C_fixture for it, studied in every corner, not a wider limit.

(d) A switching coefficient that does not reach its end state. The 4 mA
pad's line variant falls between two fixtures that both pull up (150 Ohm to
VDD/2 and 500 Ohm to VDD with 1 pF). At the end of the edge the two fixtures
hold the pad at nearly the same point of its pulldown curve, so the 2x2 solve
is nearly singular there and settles where the last well-conditioned step
left it: at max, 2.8 V nominal, Ku ends at -0.046 and Kd at 0.952 instead of
0 and 1 (typ and min: within 0.006). Into an open load the model's pad then
settles at -34 mV, not 0, so its 20 % level lies 27 mV lower and, on the
line's staircase, is crossed one step later: the falling slew into
line65_1n_2p comes out 1.36 ns short of the transistor's 8.29 ns. The same
variant at 2.5 and 3.3 V is within 4.8 %. Forcing Ku, Kd to 0, 1 over the
tail where both waveforms have settled (within 0.1 % of their swing) was
tried and does not close it (-16.79 %), and it brought the typ staircase row
of (b) back (line65_1n_2p falling delay at 2.5 V, -5.81 %): the coefficients
are off before the waveforms settle too. Closing it needs a falling pair
whose end points lie apart on the pulldown curve, studied in every corner,
not a wider limit.

(e) A weak pull-down on the rule's threshold, on the 30 mA pads. pulldown1k_3p (1 kOhm to ground
with 3 pF) measures R_th = 1000 Ohm, exactly rule 1's threshold (R_th above
1 kOhm counts as no DC path): in the typ corner at 1.8 V the rule puts it in
`pulldown_weak`, in the min corner in `light`, whose falling pair (1 kOhm to
VDD with 1 pF, 1 MOhm to ground with 1 pF) has no DC path to ground; the
pad's falling edge ends against a pull-down the fixtures never had, and the
model's falling slew comes out 6 % long. The corner study at 1.8 V
(reports/fixture_study_corners_1v8_sg13g2_IOPadInOut30mA.md) measured 6.08 %
for it and 5.73 % for split1k_3p; no light pair holds both. Where the rule
puts it in `pulldown_weak` (the Out pad at 1.8 V typ and 2.5 V min) the model
falls 5.2-5.5 % fast in slew: issue 19 measured the same class of load there
(the PMOS is still partly on during the edge, and Kd differs from the pair's).
Played in the matrix, pulldown680_10p of the same class passes in every
corner. Issue 19's rule change (pulled down by 560 Ohm to 1 kOhm -> line) is
the measured way out; it is not made here.

(f) A 4 mA model into its own fixtures of a few tens of mV. The 4 mA pad's
rising edge into 50 Ohm (std, light, term50) or 100 Ohm (pullup) to VDD swings
only 57 mV at 1.8 V (the pad sinks 1.1 mA there; into 200 Ohm to ground,
pulldown_weak, it swings 0.18 V and misses by +0.62 %). The model rests before the
edge where its [Pulldown] table meets the fixture's load line: 0.43 mV below
the transistor pad's own level at 1.8 V typ, within the table's aim (10 % of
the I-V tolerance: about 5 uA into 50 Ohm) but 0.75 % of that swing, so its
20 % level lies lower and its rising 20-80 % slew comes out 0.8-1.2 % long
(limit 0.5 %). The check passed at 0.41 % before issue 27 because both sides
were off: the transistor pad's own runs at a fixed 10 ps step and reltol 1e-3
gave 219.4 ps for the slew that converged runs give as 216.3 ps (100 Ohm to
1.8 V, pullup), and the tables of then gave a model 1.3 ps faster. Measured on
the same file with the check before and after issue 27: +0.99 % and +1.10 %.
Closing it needs [Pulldown] points placed where the fixtures' load lines cross
it, not a wider limit. At 2.8 V the pullup fixture (100 Ohm to VDD) misses
the same way by +0.517 %: issue 37 found it, replaying the own fixtures of
the files EXTRA writes at its own supplies, which no test had replayed.

(g) The step study's staircase. The 16 mA pad at 1.8 V, min corner (1.62 V,
1.08 V, 125 C), into line65_1n_2p: its falling delay at the far end lands
where a step of the staircase meets the 50 % level, and moves 3.0 times the
bound max(0.2 ps, 0.1 %) between the chosen 110 ps step and 27.5 ps
(reports/step_study.md, studies/step_study.py on the samples of issue 15);
the other 17 cases of the study hold. CI's tests/test_steps.py plays a fixed
sample of four cases that does not include this one; `make verify` plays all
18 and holds this row exactly (issue 37).

(h) The receivers' rising delay: the kit's fill, negative delays, and the
last interval at fast. The kit's pad->p2c cell_rise tables look flat in the
input transition (0.0829273 ns at 0.12 ns, 0.0829333 ns at 3.5 ns, typ): below
the first row (the first two at slow) every entry is the one above plus
1e-6 ns, to the printed digits, fill the kit's characteriser wrote to keep
the table monotone, not a measurement (36 of 42 entries at typ and fast, 30
at slow; the same fill stands in many of the kit's transition tables, one
printed digit where 1e-6 ns prints as less). The kit's schematic netlist, run
in ngspice, switches p2c high as the pad passes about 1.0 V of 3.3 V (typ),
so its rising delay falls as the pad's edge slows and turns negative between
0.48 and 0.6 ns (-0.79 ns at 3.5 ns, 0.024 pF, typ). Since issue 47 every table
is judged against the kit's measured entries alone
(tampad.verify.kit_reference.is_fill, README "The checks"); on them the
receivers' cell_rise lies within 5.0-8.6 % of the kit's (medians over CI's
six measured entries a corner), and the arc is written in every corner, at
every supply, negative delays as the netlist gives them (OpenSTA reads them
as they are: README, Liberty). Before, the median was taken over the fill
too (61.6 % typ, 134.5 % fast) and the arc was left out of every library.
The delay bends with the pad's slope (at 1.8 V fast about -32 ps/ns^2 where
it crosses zero near 1.75 ns), and near zero the gate is its 2 ps floor: on
the kit's axis alone OpenSTA's straight line missed the bench at 1.8 V fast
by 1.06 of the limit at 2.95 ns (2.4-3.5 ns) and 1.25 at 1.8 ns (1.2-2.4
ns), with the table right at its grid points (within 0.05 ps of the bench).
The receivers' axis takes points every 0.3 ns from 0.6 to 3 ns among the
kit's (spec.LIB_RX_TRANSITIONS); the middle of every interval, at the first
and the last load interval, in every corner at 1.8 and 3.3 V, now lies
within 0.85 of the limit (studies/rx_interp.py, reports/rx_interp.md), and
CI holds the first and the last cell of every table (tests/test_liberty.py).
The axis ends where the kit's does, 3.5 ns (row 'liberty
sg13g2_IOPadInOut30mA pad max_capacitance').

(i) The receivers in the slow corner at cold points. The receiver-threshold
deck (tampad.characterise.measure.vin_deck, issue 28) finds Vinl and Vinh
again on a 10 uV sweep at reltol 1e-7 and vntol 1e-10 around the coarse
sweep's unity-gain points. In the min corner's kit sections (mos_ss, vdd
1.08 V) at the design's points from -40 C up to about 33 C, the receiver's
gain across its threshold reaches about 1500 (14800 between two sweep
points at 1.62 V, -40 C), and Newton fails at points inside that sweep:
ngspice falls back to gmin and source stepping, which fail, and to its
transient operating point, which lands on a p2c level off the curve (0.377 V
between 0.606 and 0.658 V at 0.531496 V). tampad's log scan fails the run,
as it fails every run that needed those fallbacks. More DC iterations
(itl2 100 and 1000) do not help; the deck's tolerances are issue 28's and
are not loosened. The unity-gain points themselves lie 1.5 to 2 mV outside
the failing stretch, so a fine sweep that stops short of it on each side
would measure them; that deck change touches every receiver's thresholds and
waits for its own proof against the independent bench. The slow corner's own
ordinary runs (125 C) are not touched.

(j) A ringing net's first step on its 50 % level (issue 40). The fork of
unequal stubs and the open stub (tests/cases/loads) climb to their level in
steps with the stubs' ring on each; at 1.8 V max one step sits on the 50 %
level. 30 mA pads into line50_openstub_3p: the transistor's step at about
5.3 ns after the c2p edge peaks at 50.08 % of the swing (Out pad; InOut
50.09 %) and crosses there; the model's peaks at 49.81 % and crosses on the
next rise, 416 ps (InOut 423 ps) later. 4 mA pad into fork_stubs_2p_1p, the
2 pF receiver: the transistor's lobe at 21.3 ns peaks at 50.10 %, the
model's at 49.55 %, and it crosses 1.94 ns later. The falling delays and all
slews of these cases lie within 2.1 %; every other case of the two loads on
every driver in every corner at 1.8 and 3.3 V lies within its limit (worst
+4.03 %). Measured on the merged files of samples/iovdd1v8 (a fresh `make
ibis` at dbde67a; the 30 mA Out pad's, written again by this working tree,
differs from it in its [Date] alone) with this working tree on top of
86a8be6 (check.play_many of the two loads on the four drivers in three
corners, 3 workers). CI plays the first of these cases (tests/ci_sample.py),
`make verify` all three, and each holds its row. Closing them needs the same
as (b): a model whose pad impedance follows the
transistor's during the steps, not a wider limit.
