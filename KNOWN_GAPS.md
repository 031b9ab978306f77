# Known gaps

Every figure tampad does not meet yet: one row each (what, measured value,
target, why). CI prints this file on every run; the tests hold each row to its
measured value (it may get better, never worse) and fail when a row is met, so
the row must then go. No release is tagged while a row remains.

| id | what | measured | target | why |
|---|---|---|---|---|
| `lvs sg13g2_IOPadInOut30mA unmatched` | kit KLayout LVS (run_lvs.py --run_mode=deep) of the pad's GDS vs the kit's sg13g2_io.spi: unmatched nets + devices + pins | 217 | 0 | see (a) |
| `playback sg13g2_IOPadOut4mA iovdd=2.5 line65_1n_2p rx delay fall` | 4 mA pad into a 65 Ohm, 1 ns line with 2 pF, far end: falling delay, model vs transistor | 5.70 % | 5 % | see (b) |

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
270 Ohm near the rail, 830 Ohm at full drain-source voltage) is 4 to 13 times
the line's 65 Ohm, so the far end falls in steps, one per 2 ns round trip,
with a ripple on each step. At 9.8 ns after the c2p edge the transistor pad's
far end sits on a plateau 3.7 mV above its 50 % level; the model's ripple there
lies 4 mV lower, crosses the level, and so the model's delay is 9.86 ns where
the transistor's next step crosses at 10.45 ns. Over the whole run the two
far-end waveforms differ by at most 28 mV (1.1 % of the 2.5 V swing); the rise
delay and both slews of the same load are within 0.7 %, and every other delay
and slew of the 4 mA pad within 2.3 %. The figure is that sensitive: at 27 C
the same load gives +0.08 %, and with the 30 mA pad's line pair (before the
4 mA pad got its own) it was -6.07 %. Closing it needs a model whose pad
impedance follows the transistor's during the ripple (a nonlinear C_comp, or
[Composite Current] with more waveforms), not a wider limit.
