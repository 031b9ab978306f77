# Known gaps

Every figure tampad does not meet yet: one row each (what, measured value,
target, why). CI prints this file on every run; the tests hold each row to its
measured value (it may get better, never worse) and fail when a row is met, so
the row must then go. No release is tagged while a row remains.

| id | what | measured | target | why |
|---|---|---|---|---|
| `playback iovdd=2.5 lumped_10p pad slew fall 20-80` | IBIS playback vs transistor pad, 10 pF at the pad, falling 20-80 % slew | 5.39 % | <= 5 % | see (a) |
| `playback iovdd=3.3 lumped_10p pad slew fall 20-80` | same, iovdd 3.3 V | 5.23 % | <= 5 % | see (a) |
| `playback iovdd=2.5 thevenin_100 term slew rise 20-80` | IBIS playback vs transistor pad, split 100/100 Ohm termination behind 1 nH, rising 20-80 % slew | 6.47 % | <= 5 % | see (a) |
| `playback iovdd=2.5 thevenin_100 term slew fall 20-80` | same, falling | 18.58 % | <= 5 % | see (a) |
| `playback iovdd=3.3 thevenin_100 term slew rise 20-80` | same, iovdd 3.3 V, rising | 11.27 % | <= 5 % | see (a) |
| `playback iovdd=3.3 thevenin_100 term slew fall 20-80` | same, iovdd 3.3 V, falling | 17.58 % | <= 5 % | see (a) |
| `playback iovdd=2.5 lumped_1p pad delay fall` | IBIS playback vs transistor pad, 1 pF at the pad, falling delay | 8.93 % | <= 5 % | see (a) |
| `playback iovdd=2.5 lumped_1p pad slew fall 20-80` | same, falling 20-80 % slew | 23.66 % | <= 5 % | see (a) |
| `playback iovdd=3.3 lumped_1p pad delay fall` | same, iovdd 3.3 V, falling delay | 7.50 % | <= 5 % | see (a) |
| `playback iovdd=3.3 lumped_1p pad slew fall 20-80` | same, iovdd 3.3 V, falling 20-80 % slew | 22.72 % | <= 5 % | see (a) |
| `lvs sg13g2_IOPadInOut30mA unmatched` | kit KLayout LVS (run_lvs.py --run_mode=deep) of the pad's GDS vs the kit's sg13g2_io.spi: unmatched nets + devices + pins | 217 | 0 | see (b) |

(a) Two-waveform IBIS assumes the switching coefficients Ku(t), Kd(t) do not
depend on the load. In this pad they do: the output transistors' gates (ngate,
pgate) are driven by small level-shifter inverters, and the pad couples back
onto them. Measured in the transistor pad, 1.4 ns after the c2p edge pgate is
at 1.59 V into 50 Ohm to ground and at 1.85 V into 50 Ohm to iovdd. The model
is exact into the two fixtures it was built from (delay and slew within
0.1 %). It errs where the load makes the pad swing differently from both
fixtures: a mid-rail termination holds it between their voltage ranges, and
a light load (1 pF) lets it fall the whole 0..VDD swing fast, so the
gate-drain (Miller) charge fed back onto the weakly driven ngate is larger
than in either fixture and the real pad falls slower than the model (fall
slew 528 ps in the transistor pad, 408 ps in the model, at 3.3 V). The rising
edge into 1 pF stays within 2 %. C_comp is not the cause: scaling it by 0
or 2 moves the termination slews by less than 1 %. Closing this needs a
model richer than one Ku/Kd pair per edge (more waveforms per edge, or gate
modulation), not looser limits.

(b) The kit's LVS reads the .spi without making any device: every device there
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
