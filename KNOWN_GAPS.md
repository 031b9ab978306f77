# Known gaps

Every figure tampad does not meet yet: one row each (what, measured value,
target, why). CI prints this file on every run; the tests hold each row to its
measured value (it may get better, never worse) and fail when a row is met, so
the row must then go. No release is tagged while a row remains.

| id | what | measured | target | why |
|---|---|---|---|---|
| `lvs sg13g2_IOPadInOut30mA unmatched` | kit KLayout LVS (run_lvs.py --run_mode=deep) of the pad's GDS vs the kit's sg13g2_io.spi: unmatched nets + devices + pins | 217 | 0 | see (a) |
| `playback sg13g2_IOPadOut4mA iovdd=2.5 max line65_1n_2p rx delay rise` | 4 mA pad, max corner (2.75 V, -40 C), into a 65 Ohm, 1 ns line with 2 pF, far end: rising delay, model vs transistor | 6.87 % | 5 % | see (b) |
| `playback sg13g2_IOPadOut4mA iovdd=2.8 max line50_series22_5p rx slew rise 20-80` | 4 mA pad, max corner (3.08 V, -40 C), into a 22 Ohm series resistor and a 50 Ohm, 0.5 ns line with 5 pF, far end: rising 20-80 % slew | 6.66 % | 5 % | see (b) |
| `playback sg13g2_IOPadOut4mA iovdd=2.8 max line65_1n_2p rx slew fall 20-80` | 4 mA pad, max corner (3.08 V, -40 C), into a 65 Ohm, 1 ns line with 2 pF, far end: falling 20-80 % slew | 16.39 % | 5 % | see (d) |
| `playback sg13g2_IOPadOut16mA iovdd=3.3 max r50gnd_2p pad slew fall 20-80` | 16 mA pad, max corner (3.63 V, -40 C), into 50 Ohm to ground with 2 pF: falling 20-80 % slew, std variant | 5.67 % | 5 % | see (c) |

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
