# tampad

```
make -j3 ibis liberty IOVDD=1.8   # set-up, then typ/min/max IBIS files and typ/slow/fast Liberty of all five pads at that supply (1.8-3.3 V) into out/
make test                         # set-up, then every check (what CI runs); prints KNOWN_GAPS.md and the report
```

Both commands install what they need first (`pip install -r requirements.txt`,
once). They need ngspice 45 on the PATH and the IHP SG13G2 kit under
`$PDK_ROOT` (tampad sets `PDK=ihp-sg13g2` for its own runs, whatever the shell
says).

tampad writes IBIS models and Liberty timing libraries of the IHP SG13G2 pad
cells at the supply you choose, from the kit's transistor netlist
(`sg13g2_io.spi`) and device models, with ngspice. It does not read datasheets
or copy shipped tables. Every IBIS model is checked by rebuilding it in
ngspice from B-sources and driving loads beside the transistor pad; every
Liberty library by OpenSTA's own reading of it against an independent bench
(see Liberty).

It covers the five pads of the brief in three corners, merged into one file
per pad with typ, min and max columns:

| corner | kit sections (cornerMOShv/lv, cornerRES, cornerDIO) | supplies (iovdd, vdd) | temperature |
|---|---|---|---|
| typ | `mos_tt`, `res_typ`, `dio_tt` | nominal | 25 °C (`--temp`; the kit Liberty's typical) |
| min (slow/weak) | `mos_ss`, `res_wcs`, `dio_ss` | nominal × (1 − 0.1) | 125 °C (`--temp-hot`) |
| max (fast/strong) | `mos_ff`, `res_bcs`, `dio_ff` | nominal × (1 + 0.1) | −40 °C (`--temp-cold`) |

The supply tolerance (`--supply-tol`, 0.1) may be set from 0 to 0.1: beyond
it a corner leaves what the devices stand (the kit's own slow and fast
Liberty lie 10 % from 1.2 V). The nominal supplies must lie within vdd
1.08–1.65 V and iovdd vdd–3.6 V; a corner may go 10 % past them (3.3 V × 1.1
is 3.63 V). The hot temperature is the slow one for CMOS, so it sits in the
min column of `[Temperature Range]`, as IBIS asks.

| pad | Model_type | what the file holds |
|---|---|---|
| `sg13g2_IOPadOut4mA`, `Out16mA`, `Out30mA` | Output | driver tables, clamps, waveforms and variants, `[Ramp]`, C_comp |
| `sg13g2_IOPadInOut30mA` | I/O | the same, plus Vinl/Vinh and `Enable` |
| `sg13g2_IOPadIn` | Input | clamps, C_comp, Vinl/Vinh |

### Drive at each supply

The thick-oxide pads are rated at 3.3 V. At a reduced supply they are weak and
slow: at 1.8 V the 30 mA pad sinks 8.6 mA at typ and about 4 mA in the min
corner. Each file says so: its `[Notes]` (and `tampad ibis`, as it writes the
file) give the pad's drive in each corner against its rating, as the kit's
`doc/DriveStrengthSim` defines it: the source current with the pad held at
0 V (driver high) and the sink current with the pad held at iovdd (driver
low), driver-on current at full drain-source voltage. At typ (vdd 1.2 V,
25 °C), source / sink in mA, from tampad's own DC runs
(`studies/drive_table.py`):

| pad (rating) | 1.8 V | 2.2 V | 2.5 V | 2.8 V | 3.3 V |
|---|---|---|---|---|---|
| `sg13g2_IOPadOut4mA` (4 mA) | 0.9266 / 1.144 | 1.592 / 1.863 | 2.173 / 2.436 | 2.814 / 3.022 | 3.996 / 4.002 |
| `sg13g2_IOPadOut16mA` (16 mA) | 3.707 / 4.574 | 6.367 / 7.451 | 8.693 / 9.744 | 11.26 / 12.09 | 15.98 / 16.01 |
| `sg13g2_IOPadOut30mA` (30 mA) | 6.950 / 8.576 | 11.94 / 13.97 | 16.30 / 18.27 | 21.11 / 22.66 | 29.97 / 30.02 |
| `sg13g2_IOPadInOut30mA` (30 mA) | 6.950 / 8.576 | 11.94 / 13.97 | 16.30 / 18.27 | 21.11 / 22.66 | 29.97 / 30.02 |

The two 30 mA pads share their output stage. `tests/test_drive.py` checks one
pad per supply against an independent run (one `.op` per operating point, in
a deck of its own): within 0.01 % beyond half a unit of the printed digit
(measured: within 4·10⁻⁶); the cells doubled, halved or source and sink
swapped fail (at 3.3 V the two lie only 0.15 % apart).

## Use

```
bin/tampad ibis --pad sg13g2_IOPadOut16mA [--pad ...] --corner min --iovdd 2.5 [--vdd 1.2] [--temp 25] \
    [--supply-tol 0.1] [--temp-hot 125] [--temp-cold -40] [--netlist FILE.spi] -o out/
bin/tampad merge out/sg13g2_iopadout16ma_typ.ibs out/sg13g2_iopadout16ma_min.ibs out/sg13g2_iopadout16ma_max.ibs
bin/tampad check --ibis out/sg13g2_iopadout16ma.ibs --corner min --load tests/cases/loads/line50_5p.cir [--plots out/plots]
bin/tampad check --ibis out/sg13g2_iopadin.ibs      # an Input model: I-V and thresholds, no load
bin/tampad lint out/*.ibs
bin/tampad ibischk out/*.ibs     # make iq: IBISCHK must be installed (see lint and IBIS Quality)
bin/tampad liberty --iovdd 2.5 [--corner typ --corner min ...] [--pad ...] [--vdd 1.2] [--temp 25] \
    [--supply-tol 0.1] [--temp-hot 125] [--temp-cold -40] [--netlist FILE.spi] -o out/
```

`make ibis` does the first two for every pad: one rule per pad × corner file
and one per merged file, so `make -j3 ibis` runs three tampad processes side
by side and an unchanged file is not rebuilt (a file is rebuilt when
`IOVDD`, `VDD`, `TEMP`, `TOL`, `TEMP_HOT`, `TEMP_COLD` or tampad's sources
change). `make ibis IOVDD=1.8` (or any nominal iovdd from 1.8 to 3.3 V)
writes the five merged files.

**Another netlist.** `--netlist FILE` (`make ibis NETLIST=FILE`)
characterises from a SPICE netlist given instead of the kit's
`sg13g2_io.spi`: a layout extraction, or a copy with a planted fault (the
tests double the length of the 16 mA pad's final pulldown this way). It must
define the pad's cell with the kit's pins in the kit's order, since the
benches drive them by position, and the nets the benches reach into
(`ngate`/`pgate` of the Out pads, the receiver's `sub!`). `tampad ibis` and
`tampad liberty` check the cell of every pad asked for before any run: a
file that lacks cells or has other pins is refused in one line that names
each such pad, exit 2 (`tests/test_units.py`). The decks include it by
its absolute path and the cache key covers its contents. `[Notes]` name it
with the first 16 hex digits of its sha256 (`tampad.netlist`), and the merge
refuses corners made from different netlists. `check` always plays against
the kit's own pad.

**Sharing the cores.** Each tampad process runs its ngspice jobs on joblib
workers, `TAMPAD_JOBS` of them. The Makefile reads make's own `-jN` and gives
each process cores / N workers (at least one), so `make -j3` on 8 cores runs
three processes of two workers each and the machine holds about one ngspice
run per core. An explicit `TAMPAD_JOBS=n` wins. Plain `make -j` (no N) gives
each process one worker. `make liberty` is one rule for its three libraries
and one tampad process, whose three corners' decks share one pool of
workers: it holds one of make's job slots and gets the workers of three (at
most every core). The processes share the cache; a result is written
atomically, so two processes that run the same deck both get a whole file.

**`lint` and IBIS Quality.** `lint` checks each file against the IBIS rules
tampad keeps (lines, names, table sizes, reach, corner columns) and the
checks of levels 1 and 2 of the IBIS Quality Specification 3.0 (IQ 3.0) that
a program can make, each printed with its IQ number and severity. It then
prints the score IQ 3.0 gives the file and, on a line of its own, the level
of the checks tampad makes:

```
FILE: IQ Score: IQ0: IBISCHK was not run (IQ 3.0 check 2.1 not made)
FILE: tampad checks of IQ 3.0 levels 1-2 other than IBISCHK and 5.3.14 (told, not gated): all pass; exceptions: 3.1.2, 5.2.5 (each explained in a paragraph of its own).
```

*The score.* IQ 3.0, section 1.4: a file's level is the highest level all of
whose checks pass, and a check not made does not pass. Level 1 is check 2.1,
"passes IBISCHK" (its errors zero, its version documented). IBISCHK is not on
this machine and no package registry serves it, so every file tampad writes
scores **IQ0**. Level 2 also holds checks no program makes (against the
component's data sheet, or at a simulator's viewer), so a file that IBISCHK
passes scores IQ1 at most. An "X" (section 1.2.4) follows the level when a
check counted in it passed by exception; the exceptions tampad writes, 3.1.2
and 5.2.5, are of level 2, so no score tampad states carries it today.

*What a user with IBISCHK runs to reach level 1:* `make iq` (or `bin/tampad
ibischk FILE...`) runs IBISCHK (`ibischk7`, `ibischk6`, `ibischk5` or
`ibischk` on PATH, or `IBISCHK=program`) on every file of `out/`. Each file
gets a paragraph in `[Notes]` naming IBISCHK's version, its counts and a hash
of the file's contents (so the record holds for these contents only: a file
changed after the run scores IQ0 again), and its score is stated anew: IQ1
where IBISCHK found no error and tampad's level-1 checks pass. A run with
errors is recorded too (replacing a clean one: IQ0, and why), and the target
fails. Without IBISCHK, `make iq` fails with one line naming it, and changes
nothing; it never passes silently. (The tests run
`tampad ibischk` against a stub that prints IBISCHK's summary lines: they test
tampad's side, never IBISCHK.)

*tampad's own checks* (`tampad/models/quality.py`, one function each; the
line "tampad checks of IQ 3.0 levels 1-2 other than IBISCHK and 5.3.14 (told,
not gated)" says whether they
all pass, or the level they reach and the checks that fail):
2.1, IBISCHK's rules as tampad enforces them, with its load line (each
waveform's first and last points against its fixture's load line on the I-V
tables: a warning beyond 2 % of the swing, an error beyond 10 %); 3.1.1,
`[Package]` typ/min/max given; 3.1.2, below 10 Ω, 100 nH, 100 pF, min < typ <
max, and a `[Notes]` paragraph `Package: ...` saying how the values were
found; 4.1, selector descriptions; 5.1.1, C_comp min/max numerically smallest
and largest, and each `[Model Spec]` row (the S_overshoot rows aside) with typ
between min and max; 5.1.2, C_comp positive; 5.1.3, the hot temperature in the
min column; 5.1.4, `[Voltage Range]` min ≤ typ ≤ max; 5.2.5, every Input and
I/O model gives S_overshoot_high and S_overshoot_low in `[Model Spec]`; 5.2.6,
each gives min and max wherever `[Voltage Range]` does and never moves against
it from min to typ to max; 5.3.1, |min| ≤ |typ| ≤ |max| where pullup and
pulldown drive; 5.3.2–5.3.5, sweeps from −Vcc to 2·Vcc of each column's own
Vcc (clamps at least to 0 and Vcc, a warning short of 2·Vcc); 5.3.6, no stair
step: no run of a column climbing at most a tenth as steeply as the rises on
either side of it; 5.3.7, each state's combined I-V monotonic; 5.3.8–5.3.9,
pullup and pulldown at 0 V within 1 % of their current at Vcc; 5.3.10, clamps
below 1 µA from 0 V to Vcc; 5.3.11, no clamp current counted twice: where the
clamps together conduct more than the driver does at its rail, the
`[Pullup]`/`[Pulldown]` slope, in the median, below half of theirs (a table
that holds their current too climbs with them); 5.3.14, told as a warning and
gating nothing (below), at least 10 points within 10–90 % of the turn of each
bend of each I-V column (a bend turning the slope by at least a quarter of its
steepest); 5.4.1, two rising and two
falling waveforms; 5.4.2, at least 10 points from 10 to 90 % of each edge;
5.4.4, a waveform into a fixture at a rail rests at V_fixture within 0.2 % of
Vcc; 5.5.1, `[Ramp]` R_load a positive number; 5.5.2, each edge's dV/dt min ≤
typ ≤ max (min the slow corner); 5.5.3–5.5.4, `[Ramp]` dV within 5 % of 60 %
of the I-V swing into R_load and dt within 10 % of the 20–80 % time of the
waveform into the same fixture.

*Not made, and why* (`quality.NOT_MADE`): IBISCHK itself (above); the
level-2 checks against the component's data sheet (tampad models the kit's
pad cell, not a packaged part with a data sheet) and those at a simulator's
viewer (a person looks at waveforms); 5.2.7–5.2.8, whose text was not at
hand (issue 28 names them beside 5.2.5–5.2.6 and asks D_overshoot values or
an exception, which the files give: below); 5.3.14 as a gate: tampad's reading
of it is reported on every file, as a warning, but the files tampad writes
do not meet it and could not without a new table design. The drivers'
`[Pulldown]` and `[Pullup]` turn near 1.85·Vcc (a snapback), and every pad's
clamps at their knees, within 3 to 7 points of the 10 mV sweep; a merged
table has one voltage column for three corners whose bends lie at other
voltages, and IBIS allows it 100 rows, so it could not hold 10 points at each
bend of each corner. IQ 3.0's own text of the check, which may ask less, was
not at hand. KNOWN_GAPS holds the count of samples it warns on.

*S_overshoot and D_overshoot, by exception (5.2.5).* The Input and I/O
models give no `S_overshoot_high`, `S_overshoot_low` or D_overshoot rows in
`[Model Spec]`; each file says why in a paragraph `IQ exception 5.2.5: ...`.
They are ratings: the voltage and current a pad stands statically or for a
time. Neither the kit's transistor netlist nor its device models hold one,
and the kit's process specification is a PDF whose text tampad cannot read
here (its fonts are not mapped to text). The clamp currents tampad measures
would mark a limit only at a current tampad would have to choose: the input
pad's clamps conduct through its protection resistor and have no sharp onset
(0.53 mA at -2.16 V and 0.65 mA at 3.96 V, 1.8 V typ, the run of
2026-12-18).

*Readings.* IQ 3.0's own text, and the stair-step algorithm of its appendix,
was in no stored copy reachable where these checks were written. The rules
of 3.1.2's strict order and method, 5.1.1 beyond C_comp, 5.2.6, 5.3.6,
5.3.11, 5.3.14, 5.5.1 and 5.5.2 are tampad's readings of issue 28's summary
of them (`quality.READINGS`), conservative where the text was open (equal
package values fail; a finding errs rather than passes), and 5.3.6 is
tampad's algorithm, not the appendix's. KNOWN_GAPS.md counts them. Each
threshold of a reading (the tread, the double count, the bend's size and
band) is in `tampad/spec.py`, measured on the samples and on a planted fault.

*Exceptions* (IQ 3.0 section 1.2.4): a finding a file may explain instead of
fixing (equal `[Package]` values, a missing S_overshoot row) passes by
exception when `[Notes]` hold a paragraph `IQ exception <check>: <reason>`;
lint prints it as "passed by exception", and the tampad line lists it. A
finding that is a fault (min above typ, a missing method) is not excepted,
whatever the notes say. A bare die's `[Package]` is zero at every corner:
`ibis` and `merge` write its 3.1.2 exception with the score.

An error gives exit status 1 (so does an unreadable file); a warning or an
exception is printed and lowers nothing. `ibis` and `merge` compute the score
on the file they write and state it at the end of `[Notes]`: `IQ Score: IQ0`,
the tampad line, a paragraph saying why, and the bare die's exception. The
gates are in `tampad/spec.py`; `tests/cases/iq`, made by `tests/iq_cases.py`
from two smooth synthetic bases that pass every check, holds a file failing
each check alone.

*Today's files.* The committed samples state IQ0; tampad's checks pass in
full on the three 1.8 V Out pads only. The Input and I/O files lack
S_overshoot (5.2.5), and every 3.3 V file and the 1.8 V input have I-V bends
with fewer than 10 points (5.3.14: the drivers' tables where they bend again
near 6 V, the input pad's clamp knees), so `make ibis`, which lints what it
writes, exits 1 on them until both change (KNOWN_GAPS.md).

### `ibis`

`ibis` writes `out/<pad>_<corner>.ibs` in lower case, the same name as its
`[File Name]`; several `--pad`s go out as one batch of ngspice runs. A
single-corner file is a model of that corner alone: its numbers are in the
typ column (which IBIS requires), and `[Notes]` say which corner
(`tampad.corner`), its kit sections, supplies and temperature. All three
corners of one nominal supply sweep the same pad voltages (from
iovdd − 2·S to 2·S, S the max corner's iovdd), so every corner's tables
cover −VDD…2·VDD of the widest corner and the merge never extrapolates. A driver's
file holds one `[Model]` per load-class variant (see
[Load-class variants](#load-class-variants)), all of the pad's Model_type and
tied together by a `[Model Selector]` named after the pad, which the `[Pin]`
table names. Each model carries only what its Model_type has: `Polarity` and
`Vmeas` for drivers, `Enable` for the I/O pad, Vinl/Vinh where there is a
receiver. Every variant has the same:

- `[Pullup]` against VDD−Vout and `[Pulldown]` against Vout. These are the
  driver-on current minus the driver-off current, so the clamps are not
  counted twice.

  *Driver off.* The InOut pad is switched off by its own `c2p_en = 0`. The Out
  pads have no enable, and their output transistors are also their ESD
  clamps (the clamp cells' `gate` is `ngate`/`pgate`). tampad holds both off
  at the cell's own gate nodes: a source forces `xpad.ngate` to 0 V and
  `xpad.pgate` to iovdd, with c2p low. The gate inverter that fights the
  ngate source draws from iovdd into node 0, never through iovss, so the
  clamp split is the pad's own. A second bench proves it: the tri-state
  sibling (`sg13g2_IOPadTriOut4mA` etc., the same clamp and diode cells) with
  `c2p_en = 0` gives the same pad current and iovss current within 1 % or
  1 µA at every point of the 10 mV sweep (measured: at most 1.0 % of that
  limit, at 1.8, 2.5 and 3.3 V). `[Notes]` says which way each file was made.
- `[GND Clamp]` and `[POWER Clamp]`, swept from −VDD to 2·VDD with the driver
  disabled. The GND clamp is the current that leaves through iovss; the POWER
  clamp is the rest.

  The voltages are picked from a 10 mV sweep wherever linear interpolation
  misses most, until it misses by less than 10 % of the check's tolerance,
  always with the points at 0 V and at VDD (the merge keeps 0 V and every
  corner's VDD): between the rails a clamp table is then never read across a
  gap from a point beyond a rail, where the clamp already conducts (IQ 3.0
  5.3.10; the 1.8 V input pad's max column read −2.6 µA at 0 V before). All
  four tables share the same voltages, at most 100 points each.
- two `[Rising Waveform]` and two `[Falling Waveform]` tables, whose fixtures
  (R_fixture, V_fixture, C_fixture) differ from variant to variant. Time zero
  is the 50 % point of the c2p edge, a 25 ps ramp like the kit Liberty's
  0.02 ns input transition, so the pre-driver delay is inside the waveforms.
  Each runs in a window by count (below) and has at most 1000 points. The first variant, `<pad>_std`, has the
  standard pair, 50 Ω to iovss and to iovdd, so a tool that ignores the
  selector still gets the usual model.
- `[Ramp]`: 20–80 %, rising into 50 Ω to ground and falling into 50 Ω to VDD.
- C_comp: the small-signal AC admittance of the pad with the driver disabled,
  biased at VDD/2 and measured at 10 MHz, so C = Im(Y)/2πf.
- Vinl/Vinh (InOut and In only): the unity-gain points of the receiver's DC
  transfer from pad to p2c: a 2 mV sweep over the supply finds them roughly,
  then a 10 µV sweep from 5 mV below the first to 5 mV above the last (at
  `reltol=1e-7`, `vntol=1e-10`: a gain is a difference of p2c over 10 µV)
  finds them again. On the 2 mV sweep alone ngspice's derivative moved them
  by up to 1.4 mV, always the same way (issue 28).

The Input model of `sg13g2_IOPadIn` has `[GND Clamp]`, `[POWER Clamp]`
(the pad's input current, swept the same way), C_comp and Vinl/Vinh, and no
driver tables; its `[Pin]` names it directly, without a selector.
- Vmeas = VDD/2, plus `[Voltage Range]` and `[Temperature Range]`.

`[Package]` is all zero, in the typ, min and max columns, because this is the
bare die pad, and `[Notes]` says so. `[Notes]` also records `tampad.vdd`, `tampad.corner`, which `[Model]` is
which variant (`tampad.variant.<key>`) and the other facts the checker needs
to rebuild the test bench from the file alone, and states the rule below.

### `merge`

`merge` takes one pad's three single-corner files (in any order; each says
its corner) and writes `out/<pad>.ibs` (lower case, equal to its
`[File Name]`) with typ, min and max columns. It refuses, in one line, files
of different pads, nominal supplies or variants, a corner given twice or
missing, and fixtures that differ.

Its `[Notes]` state each corner's drive word for word as that corner's own
file does (issue 40): the single-corner file rounds the run's current once
(`sources 7.66 mA` for 7.66485 mA), while its `tampad.drive.*` facts keep
four digits (7.665e-03), which, rounded again, would say 7.67. A file with
the facts and without the sentence is refused.

- *I-V tables.* One voltage grid per table, picked from the points of the
  three files (only where all three are defined) wherever some corner's
  column, linearly interpolated, misses its own file's table most, until it
  misses by at most 2 % of the check's tolerance max(5 %, 50 µA), or the
  table has IBIS's 100 points (each file's own table already misses its 10 mV
  sweep by up to 10 %, so where the aim is reached the merged column stays
  within about 12 %). Both are piecewise linear, so the miss is checked at
  every point of every file, exactly. A table that starts below the range
  all three share is cut there at its own interpolated value. Where 100
  points do not reach the aim the table keeps the best 100 it found
  (measured: the three 16 and 30 mA drivers' `[Pulldown]` at 3.3 V, 2.7 %;
  every other table reaches 2 % in 39–99 points); above 25 % the merge
  refuses. At a point of the grid that is one of a file's own points, the
  column equals that file's value. `[Notes]` give the worst miss.
- *Waveforms.* One time grid per waveform: the union of the three files'
  points (all start at the c2p edge), thinned the same way only if it passes
  1000 points. V_fixture goes with the corner's supply: `V_fixture_min` and
  `V_fixture_max` hold the min and max corner's.
- *Scalars.* `[Voltage Range]`, `[Temperature Range]`, `[Ramp]` and Vmeas
  take each corner's own value; Vinl and Vinh too, through `[Model Spec]`
  (the plain subparameters hold typ). C_comp's min and max columns hold the
  numerically smaller and larger of the three corners' values, whichever
  corner gives them (the IBIS rule), and `[Notes]` say which.
- *Fallbacks.* Each file falls back to the standard pair on its own (below);
  where any corner did, the merged model carries the standard pair on that
  edge in all three columns, since one set of fixtures serves all three.

### Load-class variants

Two-waveform IBIS assumes the switching coefficients Ku(t), Kd(t) do not
depend on the load. In these pads they do: the output transistors' gates are
driven by small level-shifter inverters and the pad couples back onto them
(Miller charge). A light load lets the pad fall fast and holds the PMOS on
longer than a 50 Ω fixture does; a mid-rail termination holds the pad between
the fixtures' voltage ranges. With the standard pair alone the falling slew
missed by 23 % into 1 pF and by 19 % into a split termination.

No single pair of fixtures serves every load, so each file carries eight
variants. Each is an ordinary `[Model]` with exactly two waveforms per edge,
so every IBIS tool can use it; only the fixtures differ. Each pair was chosen
from 190 candidate pairs (20 fixtures: 25–500 Ω to ground, VDD or VDD/2, and
0.5 kΩ–1 MΩ with 1 pF) played back on 48 loads at 1.8, 2.0, 2.5 and 3.3 V
(`studies/fixture_pairs.py`, `reports/fixture_study.md`), among the pairs
whose Ku/Kd stay within −0.25…1.25. The table gives the pairs of the 30 mA
pads, on which the study was made; the weaker pads replace some of them with
their own (see [the weaker pads](#the-weaker-pads) below):

| variant | for loads | rising fixtures | falling fixtures |
|---|---|---|---|
| `std` (default) | held to a rail by ≤ 100 Ω (a 50 Ω scope input) | 50 Ω to 0; 50 Ω to VDD | the same |
| `light` | no DC path, Z > 140 Ω (caps up to about 3 pF) | 200 Ω to 0; 500 Ω to 0 | 1 kΩ to VDD with 1 pF; 1 MΩ to 0 with 1 pF |
| `line` | no DC path, Z ≤ 140 Ω (lines, larger caps) | 50 Ω to 0; 200 Ω to 0 | 50 Ω to VDD; 1 kΩ to 0 with 1 pF |
| `term50` | mid-rail termination, R_th ≤ 65 Ω | 50 Ω to VDD; 50 Ω to VDD/2 | 100 Ω to 0; 50 Ω to VDD/2 |
| `term100` | mid-rail termination, 65 < R_th ≤ 200 Ω | 50 Ω to 0; 75 Ω to VDD/2 | 50 Ω to VDD; 75 Ω to VDD/2 |
| `pullup` | pulled up, 100 Ω < R_th ≤ 1 kΩ | 100 Ω to 0; 75 Ω to VDD/2 | 50 Ω to VDD; 200 Ω to VDD |
| `pulldown` | pulled down, 100 < R_th ≤ 250 Ω | 100 Ω to 0; 200 Ω to 0 | 50 Ω to VDD; 100 Ω to 0 |
| `pulldown_weak` | pulled down, 250 Ω < R_th ≤ 1 kΩ | 50 Ω to 0; 200 Ω to 0 | 100 Ω to VDD; 200 Ω to 0 |

The pairs were chosen at typ. With the corners, one merged file carries one
set of fixtures for all three columns, so a pair must serve all three. The
one class whose pair then missed, pulldown_weak falling on the 30 mA pads
(5.50 % at max), was studied again in every corner at 2.5 and 3.3 V
(`studies/corner_pairs.py`, `reports/fixture_study_corners.md`): 100 Ω to VDD
with 200 Ω to VDD/2 replaced 200 Ω to VDD with 200 Ω to VDD/2 (worst 4.85 %
over the corners; the best of the typ study over 1.8–3.3 V too).

**The corner study at 1.8 V** (issue 15). The whole fixture study (190 pairs,
all 52 study and test loads, every class and edge) ran again at 1.8 V in each
corner, on each pad's own output stage (the InOut pad for both 30 mA pads, the
16 mA and the 4 mA pad), and `studies/corner_pairs.py` ranked each class's
pairs by their worst error over the three corners
(`reports/fixture_study_corners_1v8_<pad>.md`; the candidates at 2.5 and
3.3 V: `reports/fixture_study_corners_1v8_at_2v5_3v3.md`). A candidate better by more than
one point than the pair in use, within the Ku/Kd bound in every corner, was
then played at 2.5 and 3.3 V in every corner against the pair in use (only
that class's loads, only those pairs); where the best one failed there, the
next ones were. A pair changed where its worst error over every supply and
corner beat the pair the merged file carried (with its fallbacks) by more
than one point:

- 30 mA `pulldown_weak` falling: 100 Ω to VDD with 200 Ω to ground replaces
  200 Ω to VDD/2 (at 1.8 V worst 4.76 % over the corners against 6.07 % in
  the min corner; at 2.5 and 3.3 V 4.49 % against 4.85 %).
- 16 mA `line` rising: 200 Ω to ground with 200 Ω to VDD/2 replaces the 30 mA
  pad's 50 Ω with 200 Ω to ground, which leaves the Ku/Kd bound at 1.8 V max,
  so the merged file fell back to the standard pair there, and that missed a
  40 Ω, 2 ns study line by 12.6 % (a crossing grazed on a staircase). The new
  pair: 3.86 % at 1.8 V, 3.45 % at 2.5 and 3.3 V (the old one 2.74 % there),
  in every corner.

Rejected, as worse at 2.5 or 3.3 V: 30 mA `line` rising 200 Ω to ground with
1 kΩ to VDD and 1 pF (6.59 % at typ, out of bounds at 3.3 V max); the 16 mA
line rising pairs with 500 Ω to ground and 1 pF (the best six at 1.8 V, 2.9
to 3.4 %; 12 to 16 % at max at 2.5 and 3.3 V); 16 mA `pulldown` and `pulldown_weak` rising
100 Ω with 500 Ω and 1 pF to ground (out of bounds at min and max); 16 mA
`pulldown` falling 100 Ω to ground with 50 Ω to VDD/2 (2.71 % against 3.76 %
at 1.8 V, but 4.86 % against 3.72 % at 2.5 and 3.3 V). The 4 mA pad's only
candidate was for `std` falling, which stays the standard pair; its `line`
rising misses at 1.8 V max by 5.46 % with the best alternative (50 Ω to VDD
with 500 Ω to ground) at 4.65 %, less than a point better (issue 19 studies
more fixtures for it). What still misses at
1.8 V is in KNOWN_GAPS.md.

**The rule** (one function, `tampad.models.variants.choose`; the same words are in
every file's `[Notes]`). ngspice measures the load alone, seen from the pad:
its DC Thevenin equivalent (R_th, V_th, from the pad held at 0 and at VDD), and
Z, the geometric mean of its impedance magnitude from half to twice the knee
frequency 0.5/t₁₀₋₉₀ of the edges in the default model's `[Ramp]`. Then:

1. R_th above 1 kΩ, no DC path, or a mid-rail bias weaker than 200 Ω:
   `light` if Z > 140 Ω, else `line`.
2. V_th within 25–75 % of VDD: `term50` if R_th ≤ 65 Ω, else `term100`.
3. V_th at a rail: `std` if R_th ≤ 100 Ω; otherwise `pullup` above the band,
   and below it `pulldown` if R_th ≤ 250 Ω, else `pulldown_weak`.

The rule never reads a load's name or text. A simulator user picks the
variant the same way, from the `[Model Selector]` descriptions.

Beyond what issue 5 asked (caps, lines, split terminations), loads pulled to
a rail by a resistor got variants of their own (`pullup`, `pulldown`,
`pulldown_weak`), because pulls of 150–470 Ω to either rail missed by 5 to
10 % even on the best of the other variants (measured before these existed). Not covered and not proved: loads that are not linear
(a receiver's clamp diodes driven past the rails), loads with a source of
their own (a second driver on the net), and anything outside the studied
ranges (caps 0.5–25 pF, lines 40–75 Ω of up to 2 ns, terminations and pulls
of 40 Ω to 10 kΩ); the rule still picks a variant for them.

**The Ku/Kd solve.** Each edge's Ku(t), Kd(t) come from its two waveforms as
a 2×2 system per time point, on a uniform 2 ps grid of the linearly
interpolated tables (stored finely: each waveform gets points until linear
interpolation misses by less than 10⁻⁴ of its swing, about 150), and
counting the current in R_fixture, C_fixture and C_comp. The solve is
regularised at 1 % of the edge's full-scale driver current: along a direction
the two fixtures cannot tell apart (both see nearly the same pad voltage, or a
driver carries almost no current there) the previous state is kept, before
the edge the pre-edge state (driver fully low or high), while the direction
they do tell is still followed. Elsewhere it is the plain solve (a known
linear driver is recovered within 10⁻⁵). At 0.1 % Ku/Kd still spiked to −1
for a few picoseconds where both fixtures cross 0 V. A pair that is
ill-conditioned everywhere is an error. Every variant's Ku and Kd must stay
within −0.25…1.25 (a pad is never much more than fully on); a pair outside it
replays its own fixtures but amplifies every other load's difference (one
candidate reached Ku = 8), so the study does not pick such pairs and a test
holds every written variant to the bound. Ku/Kd are written back as PWL at
the points where linear interpolation misses by less than 0.0005.

#### The weaker pads

The pairs were chosen on the 30 mA output stage, and the
rule's thresholds stay as they are for every pad (the loads are the same
loads). Two things adapt a file to a weaker pad:

- *Its own pairs, from its own study.* `studies/fixture_pairs.py --pad PAD`
  repeats the fixture study on another pad (190 pairs, 48 loads, 1.8, 2.5 and
  3.3 V; about 27,000 runs and 22 minutes on 4 cores per pad). Where it finds
  a pair better by more than one point of worst |error| over a class's loads
  and supplies, or the 30 mA pair is no candidate there (Ku/Kd out of bounds),
  the pad gets its own pair (`tampad.models.variants.PAD_PAIRS`), provided
  the variant still replays its own fixtures within 0.5 % at every supply.
  - 16 mA (`reports/fixture_study_sg13g2_IOPadOut16mA.md`): pulldown falling
    50 Ω to ground with 75 Ω to VDD/2 (worst 3.0 % instead of 6.8 %),
    pulldown_weak falling 50 Ω to VDD with 100 Ω to ground (3.3 % instead of
    5.7 %), pulldown_weak rising 500 Ω and 1 kΩ to ground with 1 pF each
    (2.2 % instead of 3.4 %), light rising 50 Ω to VDD with 500 Ω to ground
    (the 30 mA pair leaves the Ku/Kd bound at 1.8 V).
  - 4 mA (`reports/fixture_study_sg13g2_IOPadOut4mA.md`): nine of sixteen
    edges, the largest gains line falling (8.5 % to 1.4 %) and pullup rising
    (7.4 % to 1.5 %). Pairs whose best candidate failed the own-fixture
    replay on this pad (a fixture pulling to VDD on a rising edge, or 25 Ω to
    VDD/2 on a falling one: the weak pad barely moves them, and the replay
    missed by 0.5–1.6 %) take the best candidate without that fixture.
  - 30 mA Out (`reports/fixture_study_sg13g2_IOPadOut30mA.md`): the 30 mA
    pairs are best or within 0.34 point everywhere (the same output stage as
    the InOut pad; only the gate drive differs). It keeps them.
- *A fallback to the standard pair.* A pad may not tell apart two fixtures
  that both pull the same way hard (on the 4 mA pad, 200 and 500 Ω to ground):
  its current is small against theirs, both waveforms look alike, and its
  Ku/Kd reach −1.7. So `ibis` tests every variant's pair on every edge against
  the bound on the pad at hand; an edge that fails it carries the standard
  50 Ω pair instead, and `[Notes]` names each such edge
  (`tampad.fallback.<variant>.<edge> = std`). In the samples that is the
  4 mA pad's light rising edge (its class holds one study load), at 3.3 V
  also its line rising and pulldown_weak falling edges, and at 1.8 V the
  16 mA pad's pulldown rising edge (its pair leaves the bound in the max
  corner; the corner study found no pair better at every supply).

Scaling the fixtures and the rule's thresholds with the drive (7.5× for 4 mA,
1.875× for 16 mA, C_fixture the inverse) was tried and rejected: the
pre-driver does not scale with the output stage, and the scaled pairs missed
mid-rail terminations by up to 16 %.

### `check`

`check` reads the pad, supplies and temperature from the file. On a merged
file, `--corner min|typ|max` (default typ) picks the column to play: the
transistor pad then runs in that corner's kit sections, at that column's
`[Voltage Range]`, core supply (`tampad.vdd.<corner>` in `[Notes]`) and
`[Temperature Range]`, and the model uses that column of every table,
C_comp, V_fixture, Vinl/Vinh and `[Ramp]`, as an IBIS tool would. A
single-corner file plays its own corner and refuses another. For each load
it measures the load's figures with ngspice and applies the rule above, then
plays the chosen variant back as B-sources beside the transistor pad on that
load. It also plays the default `std` variant into each load whose variant
differs and prints its errors marked `(info)`: they show what the rule buys
and never fail the check. Each load's rows are headed by the chosen variant
and the figures that chose it, e.g.
`# lumped_1p: variant light (R_th open, |Z| 322 Ohm around 425 MHz)`.

The load is a board's, at one temperature on both sides (issue 40): every
element of a load that has a temperature (R, C, L, D, Q, J, M, B) carries
`temp=` at the board's temperature, `--load-temp C` (default 25 C,
`LOAD_TEMP` in tampad/spec.py), in the transistor pad's deck, in the model's
deck and in the deck that measures the load's figures alike. The transistor
deck's `.temp` stays the corner's (125 C at min, -40 C at max) and reaches
the pad's own devices alone: an element's `temp=` overrides `.temp` in
ngspice 45, while `temp=` on a subcircuit instance is no parameter there
(the run stops), so the load's own subcircuits carry it on their elements.
Why the board's and not the corner's: the corner's temperature is the die's,
and the board beside it is not at 125 C because the die is; a user's IBIS
simulator plays the load at its own (the board's) temperature in every
corner. A load must therefore bring every subcircuit and model it uses, and
set no temperature of its own: `temp=`/`dtemp=` on an element, an `X` of a
subcircuit the file does not define, or an element whose temperature ngspice
cannot set per instance (XSPICE `A`, OSDI `N`, ...) is refused in one line.
`check` prints the two temperatures above its rows, and reports/playback.md
says them in its header. Before, the model's deck had no `.temp` (its load
ran at ngspice's 27 C) and the transistor's load ran at the corner's: the
indicator load tests/cases/loads/diode330_3p.cir (330 Ohm and a generic
diode to ground, 3 pF) was off by up to +48.4 % (the 4 mA pad at 1.8 V, min,
delay fall): 19 of its 96 delay and slew rows out of tolerance, in 9 of the
24 driver-supply-corner cases at 1.8 and 3.3 V; with the load at 25 C on both
sides every row is within max(5 %, 2 ps), the worst 0.76 of its limit (the
16 mA pad at 1.8 V, max, slew rise -3.80 %) (`check.play_many` of that load
on samples/iovdd1v8 and iovdd3v3's merged files, every driver and corner,
with this working tree on top of commit 86a8be6 and with that commit's own
code).

It prints one row per measure, and each row names the IBIS keyword (or
`[Model]` subparameter) of the table it tests, so a failure points at a
table:

- the sense (`[Model] Polarity`): which way each probe swings when c2p rises
  and falls, +1 for the non-inverting pads. The model's row must have the
  transistor pad's sign. The playback honours `Polarity`: an `Inverting`
  model plays its falling waveform when c2p rises.
- delay (`[Rising Waveform]`, `[Falling Waveform]`), from c2p at 50 % to the
  probe at 50 % of its swing (first crossing). The swing runs between the
  levels the probe settles to, from two DC runs of the same deck after its
  transient: the driver held high (c2p high; the model: Ku and Kd where its
  first edge ends), then held where the pattern ends;
- 20–80 % slew, rising and falling. These must be within max(5 %, 2 ps).
- DC current of each I-V table, by what the table holds, at pad voltages half
  a sweep step off every point the tables were chosen from: `[Pullup]` and
  `[Pulldown]` are the driver-high and driver-low currents minus the
  driver-off current (of the transistor pad and of the model alike), and the
  clamps are the driver-off current, `[GND Clamp]` below VDD/2 and
  `[POWER Clamp]` above it, where each conducts. These must be within
  max(5 %, 50 µA). A wrong table fails its own row: a driver-high row would
  also carry a wrong ground clamp below 0 V.
- Vinl and Vinh (`[Model] Vinl`, `[Model] Vinh`) of a model with a receiver,
  against an independent run: the pad → p2c transfer swept 4 times finer
  (0.5 mV), its unity-gain points found in numpy rather than by ngspice's
  `deriv` and `meas`. They must agree within 2 mV. At 3.3 V the two
  thresholds lie only 10 mV apart, so this also catches Vinl and Vinh
  exchanged; a factor of 2 is far outside it.
  And against an independent bench of their own (`tampad/verify/vin_reference.py`,
  a deck that includes no characterisation template): a 10 µV sweep around
  the points that coarser run finds, the unity-gain points again in numpy;
  every receiving pad's Vinl and Vinh, in every corner, at 1.8 V within
  0.2 mV of it (10 % of the limit; issue 28). In the run of 2026-12-18 at 1.8,
  2.0 and 3.3 V the two agreed within 0.0002 mV in every corner.

**Ku/Kd in each table's own units.** The playback solves Ku(t) and Kd(t)
from each edge's two waveforms with every column of the 2×2 system in units
of its own table's largest current over the edge, and keeps Ku/Kd points
until each misses by less than 5e-4 of the weaker table's current. So the
solve and its regularisation do not depend on the units a table is written
in: a `[Pulldown]` in mA under an A header solves to Kd / 1000 and plays
nearly the same edges, and its own I-V row shows the fault (before, the
system read as ill-conditioned at every point and the check stopped with an
error). Only the start differs: the solve starts from the rest state Kd = 1
of the table as written.

An Input model (`sg13g2_IOPadIn`) has no driver: `check` takes no load for it
and prints its DC input current and thresholds.

**The c2p pattern.** The transistor pad and the model see the same pattern:
c2p rises at 1 ns and falls half a period later; the run ends half a period
after that. The half period is a window by count (below). Each load's chosen
model is first played into it once at a 5 ps step (the *probe*, which also
sets the load's time step, below) in a half period of 7 time constants of
the pad's weaker on-resistance near its rail (from the played column's own
tables) into C_comp and the load's capacitance (the load's Im(Y)/ω at 1 MHz,
from the same ngspice run that measures its figures for the rule), and at
least the played models' Ku/Kd edges plus 3 ns. The check's own runs then
take 1.5 times (`LOAD_MARGIN`) the time that playback took to come within
0.05 % of its swing from its DC levels after each edge (the settling gate's
own measure), at least those 7 time constants and the edges (twice the
probe's half period where the playback never settled). Before each edge
every probe must lie within 0.05 % of its swing from its DC level in that
state and have moved no more than that over the last 5 % of the half; where
the transistor pad or the model has not, both run again with the half
period doubled.

A Ku/Kd edge ends where it has settled: from the first point after which
Ku and Kd stay within 5·10⁻⁴ (`K_AIM`, the bound the Ku/Kd points are
written to) of their values there, the source holds its last point. Before
issue 27's second part each edge ran to the end of its waveform tables,
which run 1.5 times past where the waveform settled (below), so every half
period was at least the file's longest table plus 3 ns: 27 ns for the
30 mA pads at 1.8 V into a 1 pF load whose edges settle in 6 ns. On the
InOut 30 mA pad at 1.8 V, all test loads in the three corners, the
transistor runs now hold 0.65 times the time points they did, and the rows
moved by at most 0.09 points (the run of 2026-12-18, this change).

*What replaced the 25 pF and 15 ns floors (issue 27), and why nothing moved.*
The gate before issue 27 judged only how much a probe still moved over the
last 5 % of each half (0.5 % of its swing), and took the swing from the
levels the probe had reached. A staircase on a line is flat between its
steps, so it passed that gate far from its end: with 7 time constants into
the load's own 19 pF (22.9 ns) instead of 25 pF (30 ns), the 4 mA pad's line
variant into `line65_1n_2p` at 3.3 V max read +7.86 % instead of +4.81 %
(falling slew), both runs passing. The floors kept the halves long enough
for such loads, and made a slow pad simulate ten time constants it did not
need. Now each load deck ends with two DC runs that give each probe's level
in each state (the driver held high, then held where the pattern ends), and
a run passes only where every probe lies within 0.05 % of its swing from that
level just before c2p starts the falling edge and at the end (and moved no
more over the last 5 % of the half). The edges are measured between the
levels the probe reached, as before, so those levels lie within 0.05 % of
their DC values, and an RC edge started that far short of its level crosses
50 % 0.07 % of tau early. That same staircase now fails the gate at 22.8 ns
and is played at 45.7 ns. Nothing moved beyond that: the ten KNOWN_GAPS
playback figures, re-measured with the steps below, moved by at most 0.05
points.
*Nets that ring (issue 40).* A line that forks into two stubs of unequal
length with a receiver on each, or carries an open stub, rings at the stubs'
quarter wave (about 700 MHz) for tens to hundreds of ns after each edge: the
lines' decay, not the pad's time constants, so the doublings from the pad's
estimate did not reach it and such loads were refused. Now a probe run that
has not settled runs again, at most 3 times (the same count as the
doublings), in the half period its ring's envelope asks for: a line through
ln|peak| of the probe's last 6 peaks (`RING_PEAKS`, the local maxima of its
distance from its DC level) gives the decay time, and the count of decay
times from the last peak down to the settling gate (0.05 % of the swing),
1.5 times (`LOAD_MARGIN`), gives the half period; where the ring is too
young to fit (it peaks, but not yet 6 times on a falling line), or the
envelope asks for more than 256 first half periods (`RING_REACH`), the round
doubles instead, and a probe with no peak at all (an RC tail) runs once, as
before. A load takes its half period from these rounds
only where its probe rang and they ask for more than the doublings reach
from the first probe's (8 times it): every other load, an RC, a staircase, a
line the doublings settle, runs exactly as before. The check's own runs are
then judged by the same four-term settling gate and doubled at most 3 times,
the hard stop; a load that never settles (`tests/cases/slow/never_settles.cir`,
an RC with no peak) is refused with its own line as before. The two test
loads (`fork_stubs_2p_1p`, `line50_openstub_3p`) on the four drivers in
three corners: before this change the check refused 11 of the 48 cases (9 of
24 at 3.3 V, on the 16 mA pad at max and the 30 mA pads at typ and max; the
fork on the 30 mA pads at 1.8 V max); with it all 48 are judged, 45 within
max(5 %, 2 ps) and three rising delays at 1.8 V max on KNOWN_GAPS (j), and
the 37 cases judged before give the same rows (this working tree on top of
86a8be6, `check.play_many` of the two loads on the merged files of
`samples/iovdd1v8` and `samples/iovdd3v3`, 3 workers).

The table that `check` prints starts with each load's half period, how often
it was doubled and its time step.

**Several loads.** Each load stands on its own: a load that is refused (it
has not settled after the last doubling, or one of its runs fails in
ngspice) gets one `tampad: error:` line on stderr naming its deck, and every
other load is played and gated. The exit code adds up: 0 all within
tolerance, 1 a row out of tolerance, 2 a load refused, 3 both. With
`--plots DIR` it also writes an error histogram PNG for each comparison.

A load is any SPICE file that defines `.subckt load pad iovdd` (ground is node
0). A line `* tampad probe: NODE` measures at that node inside the load
instead of at the pad. Bad input gets one clear line on stderr and exit code 2,
and results already computed stay in the cache. Bad input means an unknown pad,
corner or kit, a supply or temperature outside what the devices stand, a broken
IBIS file, a load file with an error, or a failed ngspice run, which is named
by its deck.

### Windows by count

Every transient that must settle runs in a window that follows the pad and
its load, never a fixed time: a waveform into its fixture, and the check's
c2p pattern on a load (the Liberty's bench will use the same rule). The
window starts from an estimate taken from the pad's own tables, and where the
run has not settled it is doubled and the run made again, **at most 3
times** (`tampad.spec.WINDOW_EXTENSIONS`; 8 times the estimate); a run still
unsettled after that is refused with an error naming its deck. A run that
fails in ngspice is refused at once: a longer window is never a retry.

- *Waveforms*: each waveform first runs once at a coarse 40 ps step in a
  window of 7 time constants of the pad's weaker on-resistance near its
  rail, in parallel with R_fixture, into C_comp and C_fixture, and at least
  12 ns (the level shifters' and pre-driver's delay is in no table). The deck
  ends with a DC run, c2p held where the edge ends, that gives the level the
  pad settles to. That probe run gives the waveform's own run its time step
  (below) and its window: 1.5 times the time the probe took to come within
  0.2 % of its swing from that level (twice the probe's window where it never
  did). Settled: the waveform ends within 0.2 % of its swing from its DC level
  and its last 10 % moves less than that. So a waveform is as long as its
  edge needs (the 4 mA pad at 3.3 V, max: 1.6 to 4.2 ns, where it was 12 ns).
  The table keeps at most 1000 points, thinned as before. Each file's
  `[Notes]` state the rule and which waveforms needed longer windows in that
  corner, and `tampad ibis` prints each one.
- *The check's pattern*: above, under `check`.

The unit test (`tests/test_gates.py::test_window_rule`) runs an RC step in
ngspice from a 12 ns estimate: a time constant whose settling needs just
less than the third doubling (96 ns) settles there; just more is refused,
its deck named.

### Time steps by count

Every transient's largest time step follows the edge it measures (issue 27):
its fastest feature over 64 points, within 1–200 ps, and a waveform's at most
5 ps (`tampad.characterise.steps`; the count and the ceilings in
`tampad/spec.py`'s second part). A probe's feature time is its swing over its
steepest slope, taken as the shortest time in which it moves a tenth of its
swing (an RC edge's tau, a ramp's 0–100 % time); a glitch of a few mV at a
breakpoint does not count. Both kinds of transient run at `reltol=1e-5`
(ngspice's default is 1e-3): at 1e-3 the truncation-error control, not the
step, set how far a figure lay from its converged value. The 4 mA pad at
1.8 V, min, into 1 pF: its 4.6 ns delay (through the level shifter and
pre-driver, whose edges no probe sees) read 4573.1 ps at a 6 ps step and
4582.1 ps at 100 ps with 1e-3, 4577.3 and 4578.1 ps with 1e-5; the 30 mA pad's
rising waveform at 2.97 V, 125 °C into 50 Ω crossed 50 % 3 ps early at a
10 ps step with 1e-3, 0.4 ps with 1e-5; the 4 mA pad's staircase on a 65 Ω,
1 ns line at 3.3 V max moved 7 ps of its 8 ns slew between 20 and 5 ps with
1e-3, 2.7 ps between 40 and 10 ps with 1e-5. Each step costs about the same
at either reltol. A waveform's 5 ps ceiling is there because its 50 % point
must lie within 1 ps of the independent bench below, an absolute bound, and
because the Ku/Kd solve reads the tables' fine shape: the 16 mA pad's light
falling pair at 1.8 V sits near the Ku/Kd bound (Kd 1.2504 in the merged min
column from tables at 10 ps, so that edge fell back to the standard pair and
its 1 pF rows missed by 15 %; 1.2331 from tables at 5 ps).

- *Load decks* (the check, the own-fixture replay, the kit reference) take
  the feature from the chosen variant's own playback into the same load, run
  once at 5 ps in the first window (the B-source model costs a few % of the
  transistor pad); the transistor pad and every model then run at that step.
- *Waveform decks* take the feature from the waveform's own probe run
  (above).

**The step study** (`studies/step_study.py`, `reports/step_study.md`) chose
the count on 18 cases (every driver at 3.3 V max and 1.8 V min, into 1 pF,
a 65 Ω 1 ns line and 47 pF): each case's decks at the chosen step against the
same decks 4 times finer, every figure (the transistor pad's and the model's
delays and 20–80 % slews, and the row's error) within max(0.2 ps, 0.1 %); at
twice the step against its own 4 times finer step some leave it (the 16 mA
pad's 20–80 % rising slew into 1 pF, about 200 ps, whose bound is the 0.2 ps
floor). The report gives each case's worst figure in units of its bound.
`tests/test_steps.py` holds a fixed sample of it on the session's own files
(the I/O pad's fastest edges, the Output pads' staircase on a line and their
slowest edges, the 16 mA pad into 1 pF; the Input pad has no transient):
within at the chosen step, out somewhere at twice it.

*Why no coarser step in the flat parts.* ngspice's own truncation-error
control at `reltol=1e-5` takes long steps where nothing moves, but with no
largest step it does not meet the study's bound: the 16 mA pad at 3.3 V, max,
into 1 pF, its transistor deck run on 2026-12-18 with the chosen 5.3 ps, with
a 1 ns largest step and with 1.325 ps (4 times finer): the rising 20–80 %
slew read 224.76, 224.98 and 224.66 ps, the bound 0.22 ps; the 1 ns run left
it (0.32 ps) at 0.58 of the CPU. And a step a count of the edge sets is one
step for the whole run (ngspice has one largest step per transient), so the
count stays what the study chose.

**The independent waveform bench** (`tampad/verify/wave_reference.py`): a
deck of its own, which includes no characterisation template, builds the pad
from the kit's files, drives c2p with a PULSE and runs at a fixed 2 ps step
at `reltol=1e-5`; ngspice's own measure finds the 50 % point, between the
pad's level at c2p's own 50 % point (a table's time zero and first point) and
its level near the end of a window twice the waveform's length. Every
driver's `[Ramp]` waveforms (rising into 50 Ω to ground, falling into 50 Ω to
VDD) of the merged files at 1.8 and 3.3 V, in every corner, must cross 50 %
within 1 ps of it (`tests/test_wave_reference.py`). The samples written
before issue 27 miss it by up to 4.4 ps (the 16 mA pad's rising edge at 1.8 V
min; the 30 mA Out pad's at 3.3 V min by 2.9 ps): their 10 ps step at
`reltol=1e-3` (a run of `tampad.verify.wave_reference` on them).

## Liberty

`tampad liberty --iovdd V` (and `make liberty IOVDD=V`, one rule and one
process for the three corners) writes one library per corner holding the
five pads, named as the kit names its own: `sg13g2_io_typ_1p2V_2p5V_25C.lib`,
`sg13g2_io_slow_1p08V_2p25V_125C.lib`, `sg13g2_io_fast_1p32V_2p75V_m40C.lib`
at 2.5 V. The corners are IBIS's (the same kit sections, supplies and
temperatures, and the same options), slow being min and fast max.
`--name-only` prints the names and runs nothing. The libraries are written
from tampad's own ngspice runs of the transistor netlist, never from its IBIS
files: both formats are written from their own measurements.

*What a library says.* As the kit's pad Liberty does: delays from the input's
50 % to the output's 50 %; slews raw 10-90 % of the rails
(`slew_derate_from_library : 1`), the input transition index too (a linear
input ramp lasting tin / 0.8); `time_unit` 1 ns, `capacitive_load_unit`
(1,pf); `voltage_map` of vdd and iovdd at the corner's supplies,
`operating_conditions` and `nom_*` at its vdd and temperature; one
`lu_table_template` a table shape, every table giving its own axes (as the
kit's do). Each cell is `pad_cell`, `dont_touch` and `dont_use`, with
`pg_pin` groups for iovdd, iovss, vdd and vss.

*Arcs*: c2p -> pad of the four drivers and pad -> p2c of the two
receivers (negative delays and all, below), combinational and positive_unate:
cell_rise, cell_fall, rise_transition and fall_transition on the kit's axes
(7 input transitions 0.02-2.5 ns on c2p, 0.12-3.5 ns on the pad; each cell's
6 loads, 0.024-0.24 pF on p2c; `tampad.spec`, held to the kit's own files by
tests/test_liberty.py), each pad's loads going on to 47 pF (the limits,
below), and the receivers' pad transitions taking six more among the kit's,
every 0.3 ns from 0.6 to 3 ns (`spec.LIB_RX_TRANSITIONS`, issue 47): the
rising delay bends with the pad's slope and crosses zero, where the gate is
its 2 ps floor, and on the kit's intervals OpenSTA's straight line missed
the bench by up to 1.25 of the limit at 1.8 V fast; with them the middle of
every interval lies within 0.85 of it in every corner at 1.8 and 3.3 V
(`studies/rx_interp.py`, reports/rx_interp.md). The InOut pad's three-state arcs and power are the next part: its
pad pin already carries `three_state : "c2p_en'"`, and c2p_en is a pin with
its capacitance.

*Pins*: direction, `is_pad` on the pad, `function` ("c2p" on the pad, "pad"
on p2c), `related_power_pin`/`related_ground_pin` (the pad on iovdd/iovss, the
core pins on vdd/vss); on each input `capacitance`, `rise_capacitance` and
`fall_capacitance`.

*The limits* (issue 38). The kit's rule, the load at which the output's
transition reaches its `default_max_transition` of 1.2 ns, set at 3.3 V,
gave 0 pF on the 30 mA pads in slow at 2.5 V and 1.8 V: every load a
violation, a limit that tells the user nothing. tampad's limits say instead
where its tables end, so that OpenSTA flags exactly the loads and edges the
library would extrapolate to, and a chip may load a pad with every lumped
load the IBIS models are proved on (the InOut pad: up to the load at which
its own receiver's input axis ends, below):
- every pad's load axis goes on past the kit's last load to
  `spec.LIB_PROVED_LOAD`, 47 pF, the largest lumped test load
  (tests/cases/loads/lumped_47p.cir, played on every driver in every corner;
  a test holds the value to that file). The transition grows linearly with
  the load there (the 4 mA pad at 1.62 V, 125 C: 2.95 ns/pF from 1 to 10 pF,
  139 ns at 47 pF), and the off-grid check places points in that last
  interval;
- `max_capacitance` on an output holds for the total OpenSTA computes (issue
  47): OpenSTA adds an inout pin's own capacitance to a `set_load`, the
  pin's rise_capacitance on a rising edge and its fall_capacitance on a
  falling one, and checks the larger total against one limit (sta 3.1.0, on
  a library with the two unequal in either order: tests/test_liberty_limits.py).
  So the limit is the largest external load the pin is proved at
  (`liberty.pin_max_load`) plus the larger of its two capacitances (0 on an
  output alone). That load is the table's last load, 47 pF on every pad and
  0.24 pF on p2c; where the pin's own max_transition is less than its
  table's slowest transition (the InOut pad's pad, whose pad -> p2c arc
  reads it up to 3.5 ns), the load at which the slower edge, at the slowest
  input row, reaches it. A `set_load` up to that load is never flagged and
  reads no table past its end; one past it is. The InOut pad is so held below
  47 pF at 1.8 V: 11.84 pF (typ), 5.92 pF (slow), 19.16 pF (fast) of external
  load, written 12.0907, 6.18988 and 19.4058 pF with its pad's own 0.254,
  0.268 and 0.242 pF: driven harder, its slower pad edge passes 3.5 ns and
  its own receiver's arc would be extrapolated (the 1.8 V records of CI's
  sample, `python -m pytest tests/test_liberty_limits.py`, this working tree
  on top of 7176e66). That falls short of 47 pF and stands on KNOWN_GAPS.md
  ('liberty sg13g2_IOPadInOut30mA pad max_capacitance'): the receiver's axis
  ends at the kit's 3.5 ns, since beyond it its runs fail in ngspice at 3.63
  V, -40 C (a 7 ns edge, an exploratory run of issue 47);
- `max_transition` on every input: the last input transition of its axis
  (2.5 ns on c2p, 3.5 ns on the receivers' pad), as the kit writes them; on
  c2p_en too, whose three-state arcs are not written yet: 2.5 ns, c2p's axis,
  the one those arcs will take and on which its capacitance is measured. A
  chip's sign-off checks the slew of every input pin, and one with no limit
  goes unchecked (no `default_max_transition` is written), so the enable
  gets the limit a netlist meeting today will still meet once its arcs are
  written. On an output: the slowest transition its table holds (both edges,
  every row), so a pad driven and loaded within its limits is never
  flagged; on an inout pin the least of the two. An output no written arc
  drives gets none (no table of it is in the library). No
  `default_max_transition` is written: every pin whose slew OpenSTA
  computes carries its own.

tests/test_liberty_writer.py holds the rule on unequal tables in both
orders (the slower edge, the slowest row, the least of two arcs and of an
inout's two roles) and OpenSTA's `report_check_types` on a pad 0.1 % inside
its limits (nothing flagged) and 0.1 % past each (that pin alone flagged).
tests/test_liberty_limits.py holds the same edges (`spec.LIB_LIMIT_EDGE`)
on the libraries CI writes at 1.8 V, typ, slow and fast, for every
transition and load a port of the InOut pad, the 4 mA Out pad and the In
pad sets (the InOut pad's `set_load` the external load: its own
capacitance is OpenSTA's to add), and the larger of the two capacitances on
unequal ones in both orders. OpenSTA's `-violators` report treats a slack
within 1e-15 (F or s) as zero, so 0.1 % past p2c's 0.24 pF (0.24 fF) shows
only in the report without it, which names each check's worst pin:
`tampad.verify.sta.limit_violations` reads both.

*Pin capacitance* is the charge the pin's source delivers over an edge until
everything has settled, over the swing: the rising edge's for
rise_capacitance, the falling's for fall_capacitance, their mean for
`capacitance` (the kit's "charge over the edge"; no `*_range` is written).
Each pin has a run of its own on its axis's slowest edge, its step
`LIB_CHARGE_STEPS` to a ramp (the charge must follow the level-up latch's
flip, tens of ps, which the edge does not set; at the arcs' count the 16 mA
pad's c2p came out 52.5 / 40.6 fF, converged 42.7 / 42.7). The enable's run
holds c2p low and the pad on 1 pF and 10 kOhm.

*The InOut pad's loads.* OpenSTA adds an inout pin's own capacitance to the
load of its net (above), and the transistor pad holds that capacitance
already. So the record's load axis is the external load, each run's
capacitor, and the writer writes each table's index_2 as that load plus the
pad pin's own capacitance on the table's edge (rise_capacitance under
cell_rise and rise_transition, fall_capacitance under the fall tables:
`tampad.models.timing.on_total_load`): index_2 is the total output net
capacitance, as Liberty defines it, a `set_load` of C reads the transistor
pad's figures into C, and the axis spans every `set_load` from the smallest
load to the largest. The kit's tables are compared with the record at the
kit's own index_2, as external loads. Until issue 47 the runs took index_2
less the pin's capacitance and the axis ended at 47 pF of total, so a
`set_load` 0.1 % inside 47 pF read 47.20 pF: past the axis, max_capacitance
and max_transition. At a `set_load` of the smallest load, 1 pF, 0.1 ns at
c2p, OpenSTA lies within 0.78 % of the bench (`tampad.verify.arc_reference`)
on every table in typ, slow and fast at 1.8 V; a writer that adds no own
capacitance (tests/cases/faults/liberty_own_capacitance_not_added.patch)
misses it on rise_transition by +8.31, +8.24 and +7.66 % and is flagged
0.1 % inside its largest load (tests/test_liberty_limits.py, this working
tree on top of 7176e66).

*Runs by count.* One deck a grid point (templates/arc.cir.j2, batchable: the
load and the edges are each run's own, set by `alter`), a rising then a
falling input edge, each lasting until the output has reached its rail
(within SETTLED of its swing, else the window is doubled, at most
WINDOW_EXTENSIONS times, then refused naming the deck). Each arc and corner
is first probed at its fastest input and its extreme loads at
LIB_PROBE_STEP; a point's half period is the probe's delay, half its ramp and
SETTLE_TAUS time constants of its slower edge, its step the faster edge's
time constant over LIB_STEP_POINTS. tests/test_liberty_steps.py holds the
count: at 8, every value of a fixed sample (each arc kind's fastest and
slowest edge) lies within max(0.5 %, 0.2 ps) of a 4x finer step, a tenth of
the check's tolerance; at 4 not (up to 2.5 times the bound). The full
libraries at 1.8 V cost 267, 269 and 295 s of ngspice CPU (typ, slow, fast;
272-275 runs each, every one fresh: `make -j3 liberty IOVDD=1.8` of
2026-12-18 on six cores of this machine, 3 min 5 s).

*Negative delays, and arcs left out.* The kit's pad -> p2c cell_rise looks
flat in the input transition, but below its first row (two at slow) it is the
kit's fill, not a measurement (the checks, below); the netlist's receiver
switches p2c high as the pad passes about 1.0 V of 3.3 V, so its rising delay
falls with the pad's edge and turns negative (KNOWN_GAPS.md, note (h)): at
the kit's conditions from 0.48 ns at fast, 0.6 ns at typ and 1.2 ns at slow
(reports/liberty_kit.md), at 1.8 V in the fast corner's slowest edges.
tampad writes the table as the netlist gives it, negative entries and all.
OpenSTA takes a negative cell_rise as it is: `report_dcalc` gives the table's
interpolated value, and a path's arrival at p2c is the pad's arrival plus it,
earlier than the pad's own 50 % crossing, in max and min paths alike; nothing
is clamped to 0 (OpenSTA 3.1.0 on an exploratory 1.8 V fast library of
issue 47: -0.1935 ns at 3.2 ns, 0.03 pF, an arrival of 0.8065 ns at p2c
after a pad arriving at 1 ns). A chip's STA reads one supply's typ, slow and fast
libraries together (`define_corners`, `read_liberty -corner`), and a cell
whose arcs differ between them makes OpenSTA warn (Warning 1111, "timing
group ... not found") and either drop the corner's paths or time them with
another corner's tables. So an arc that misses the kit's median in one
corner is left out of every corner of the set, at every supply
(`tampad.models.left_out`; each library's header names it and the
KNOWN_GAPS.md rows of the corners where it misses), until a model of it
meets the kit. Nothing is copied from another corner. None is left out
today: over the kit's measured entries the receivers' cell_rise lies within
5.0-8.6 % of the kit's in every corner (issue 47; over the fill too it read
61.6 and 134.5 % at typ and fast, and the arc was left out). tests/test_liberty.py
holds the mechanism on a planted entry (every library of the set leaves the
arc out and names it, a miss held to its KNOWN_GAPS figure, better or worse
failing), reads CI's 1.8 V set with `define_corners` in all six orders (no
warning, a path through every arc in every corner), and a scratch copy with
the 16 mA pad's arc taken out of one corner fails, read first and last.

*Area and footprint* (issue 38). Each cell's `area` (um^2, as the kit's
libraries give it) and `cell_footprint` are its placement boundary measured
in the kit's layout, `sg13g2_io.gds`, with klayout.db (`tampad.kits.layout`):
the cell's own rectangle on the layer the kit's `sg13g2.lyp` names
`prBoundary.boundary` (189/4, where the kit's `sg13g2.map` puts DIEAREA).
They reach the library through the record (`LibraryRecord.footprints`,
filled as `characterise_many` ends); the writer refuses a cell without one.
The footprint is `pad_<function>_<width>x<height>`, the width and height in
um of that boundary (a decimal point written `p`), so that cells share one
exactly when one may replace the other (issue 47: a resizer swaps cells of
one footprint). The function (`tampad.models.footprint`): `out` for the three
Out pads, drive strengths of one function; `inout`, `in`; and for the
untimed pads the supply each brings in, `vdd`, `vss`, `iovdd`, `iovss`, and
`analog`. tests/test_liberty_limits.py holds it on a written library: two
cells share a footprint if and only if they have one outline and the same
pins, directions, functions and arcs (the untimed pads, with no function in
the library: the same circuit in the kit's .spi). (The kit's own libraries
give the Out pads the InOut pads' `inout`.) tests/test_layout.py holds the boundary against two readings
that share nothing with it: the kit's LEF abstract (the MACRO's ORIGIN and
SIZE), equal to the nm; and the bounding box of the cell's drawn metal
(Metal1 to TopMetal2 over its whole hierarchy), equal on every edge a rail or
pin marks, while the supply pads' core edge, which no pin marks, lies 2 um
inside it (at most `OPEN_EDGE_NM`, 2 um). All ten cells are 80 x 180 um,
14400 um^2, as the kit's own Liberty says (reports/layout_area.md; the kit's
file read in place and reported, not gated). A GDS that is missing or
unreadable, or a cell not in it, is refused naming the file and the cell.

*What is not written.* Each library's header lists, with its reason, every
arc and group it does not hold (`liberty.not_written`): the InOut pad's
three-state arcs c2p_en -> pad (three_state_enable, three_state_disable:
not characterised yet; c2p_en's limit above), power (leakage_power,
internal_power, power_lut_template, cell_leakage_power: tampad measures
none), rise/fall_capacitance_range, input_voltage and output_voltage,
wire_load groups, and the untimed pads' arcs and capacitances; before them
stands any arc left out (below). tests/test_liberty_limits.py reads the kit's typ
Liberty in place and fails for any group kind it has and ours lacks, or
arc of one of our cells it has and ours lacks, that the header does not
name (a header with one line taken out names exactly what it covered).

*Supply and analog pads.* After the five characterised pads every library
holds `sg13g2_IOPadVdd`, `sg13g2_IOPadVss`, `sg13g2_IOPadIOVdd`,
`sg13g2_IOPadIOVss` and `sg13g2_IOPadAnalog` (`kit.SUPPLY_PADS`), without
timing: `pad_cell`, `dont_touch`, `dont_use`, area and footprint, and the
four `pg_pin`s (iovdd and vdd primary_power, iovss and vss primary_ground,
each on its `voltage_map` name). The supply pads have no signal pin: each
one's pad is the net of one of its pg_pins. The analog pad has two, both
`inout` (the .cdl's PININFO B) and both related to iovdd/iovss (its clamps'
and the secondary protection's diodes tie them there in the .spi): `pad`,
with `is_pad` (the pin labelled on TopMetal2, the bond pad's metal), and
`padres`, the pad through the secondary protection's resistor, for the core.
No capacitance is written: tampad measures none for them.
tests/test_supply_pads.py reads each description off the kit's .spi, .cdl
and GDS labels and fails where the code differs; OpenSTA and Yosys read the
libraries clean with them (OpenSTA's netlist places the five with no
connection: an untimed pin on a port would be an endpoint that no path
reaches, which OpenSTA warns of).

*Mapped by Yosys* (`tampad.verify.yosys_map`, tests/test_yosys_map.py).
tests/cases/paths/padded.v, a core of five flops behind the pads, is
synthesised onto the kit's standard cells (`sg13g2_stdcell_typ_1p20V_25C.lib`
read in place: `dfflibmap`, `abc -liberty`); each port is mapped onto one pad
type by an `iopadmap` call of its own (clk, rst_n and d[1:0] on
`sg13g2_IOPadIn`, q4, q16 and q30 on the three Out pads, io on the InOut30mA
pad both ways: c2p and c2p_en from the core, p2c back into it); the four
supply pads are placed by hand, as a padframe places them; and `stat
-liberty` with the standard cells and a written pad library gives the chip
area: 173079.4176 um^2 with each corner's library (twelve pads of 14400 um^2
and 279.4176 um^2 of standard cells), equal to the mapped netlist's counts
times the kit's standard-cell areas and the record's pad areas. Any warning
line, a non-zero exit, a cell type without an area, a port not on its pad,
or a missing program or library fails the check.

*Whole timed paths* (issues 38 and 47; `tampad.verify.paths`,
tests/test_paths.py, reports/paths.md). The design, tests/cases/paths/design.v
as `tampad.verify.path_design` writes it: the chip's clock comes in on the
port clk through an In pad (`u_pad_clk`), whose p2c is the clock pin of all
six flops (`sg13g2_dfrbpq_1`, reset and data of the output flops on ports);
for each driver an *output path*, a flop driving the pad's c2p, the pad a
top-level port (the InOut pad with c2p_en high from a `sg13g2_tiehi`, its
unused p2c out on a port of its own); for each receiver an *input path*, a
top-level port into the pad's pad, its p2c on a flop's D (the InOut pad an
instance of its own with c2p and c2p_en low from a `sg13g2_tielo`, its port
an input: OpenSTA takes an inout port whose driver is held off as an output
no clock reaches; each input flop's Q out on a port). The SDC
(tests/cases/paths/paths.sdc, the `PATH_*` values of `tampad.spec`, held to
tests/cases/spec.json): a 100 ns clock, propagated through its In pad, 0.1 ns
of transition on its port and on every other input (a propagated clock's
port takes `set_input_transition`; sta 3.1.0 ignores `set_clock_transition`
there), input and output delays 0 on every port, `set_load` of lumped_4p's
4 pF on every driving pad port, derates 1. OpenSTA reads the kit's
standard-cell Liberty in place, one file a corner
(`sg13g2_stdcell_typ_1p20V_25C.lib`, `..._slow_1p08V_125C.lib`,
`..._fast_1p32V_m40C.lib`; their nom_voltage and nom_temperature must be the
corner's vdd and temperature, else the check fails naming the file), then
tampad's pad library of that corner (`define_corners typ slow fast`). A
top-level port's slew is read in the first library's thresholds (the
standard cells' 20-80 %) and converted at each pin to its own library's: the
0.1 ns on a pad port is 0.133 ns (10-90 %) at the pad pin, so every run's
port ramp lasts 0.1 ns / 0.6. What is compared, each edge, each corner:
- an output path from its flop's clock pin (50 % of vdd) to its pad port
  (50 % of iovdd): OpenSTA's arrival at the port less the clock pin's time
  in the same report;
- an input path from the board's edge at its port (50 % of iovdd) to its
  flop's D (50 % of vdd): OpenSTA's arrival at D less the port's (its input
  delay, 0);
- the clock, from its edge at the port clk to the flops' clock pins:
  OpenSTA's `report_clock_latency`, the max column (the late analysis the
  paths' reports are), which must equal the clock pin's time in every output
  path's report.

Each path is run whole in ngspice at that corner (`tampad.verify.path_bench`,
a template of its own): the kit's spice of the flops and tie cells, the pads'
transistor netlists, ideal sources on the ports as OpenSTA takes them. An
output run is issue 38's: its load file, the reset holding the pad low at the
operating point, the clock rising twice a period apart on the flop's clock
pin, the data high for the first edge and low for the second, the step the
period over `PATH_STEPS`, 1000 (reports/path_steps.md: every delay within
max(0.2 ps, 0.1 %) of 4x finer down to 250). Its clock pin is driven by an
ideal edge of the SDC's clock transition, while in the design it hangs on
the clock pad's p2c: an exploratory run of the 4 mA pad's deck at 1.8 V typ
with the clock pad and all six flops on its clock net read 6.0557 / 4.1474 ns
(rise / fall) against 6.0756 / 4.1677 ns with the ideal edge, 20 ps (0.33 and
0.49 %) less, at 8 times the CPU (20 s against 2.4 s), so CI keeps the ideal
edge and the output rows carry that much (OpenSTA, which sees the pad's
faster edge, reads its flop's clock -> Q 22-29 ps shorter than with issue
38's ideal clock, each output row 0.0-1.8 % lower against its run). An input run drives the pad with the board's
edge, rising and falling `PATH_RX_WINDOW` (1.5 ns) apart, the flop's clock
held low as while data arrives before its edge; the clock run drives the
clock pad, its p2c on the clock pins of six flops (D low, reset released);
each steps the window over `PATH_RX_STEPS`, 600 (2.5 ps: tampad.spec gives
the step study). The measured node (the pad, D, the clock pins) must stand
within SETTLED of its rail before each edge and at the end, and each of its
edges span at least `PATH_EDGE_STEPS` steps, else the run fails naming its
deck. One run a path and corner (21 at a supply), not one a corner: the
paths share nothing but ideal sources, and each runs on its own core. The
gate: |OpenSTA / ngspice - 1| at most `PATH_REL`, 10 %, per path, corner and
edge. At 1.8 V (`python -m pytest tests/test_paths.py`, this working tree on
top of 7176e66, 2026-12-21): the input paths +3.1 to +6.2 % (the worst the
InOut pad's rising, slow: OpenSTA reads p2c's table below its first load,
D's 1.5 fF against 24 fF), the clock +1.3 to +2.6 %, the output paths -2.4 to
+0.6 %; 9 of the 21 runs are the input and clock runs, 49.9 s of ngspice
CPU beside 72.3 s for the 12 output runs in one session on a busy machine
(the 12 took 28.9 s on an idle one). Planted faults on copies of the set:
the 16 mA pad's c2p -> pad cell_rise written x 2
(tests/cases/faults/paths_c2p_table_doubled.patch on a copy of the writer)
fails its rising path in typ, slow and fast and no other row; the receivers'
pad -> p2c cell_fall written x 2 (paths_p2c_cell_fall_doubled.patch) fails
the falling rows of both input paths and of the clock in every corner and no
other; the slow and fast pad libraries exchanged fail every path, the clock
too, in slow and fast, and typ passes. An input path whose pad -> p2c arc no
library holds waits (the design lists it with the reason and times none);
the clock cannot, and the design refuses without the In pad's arc.

*A padded design timed* (issue 47). tests/cases/paths/padded.v (above) is
mapped by Yosys with `tampad.verify.yosys_map`'s own script, its netlist
written as Verilog (`path_sta.padded_netlist`), and read by OpenSTA as the
paths' design is, with tests/cases/paths/padded.sdc (`path_design.chip_sdc`:
the clock propagated through its In pad, every other port constrained, the
4 pF on the pad outputs). The check (`path_sta.check_design`) fails on any
line `check_setup -verbose` prints (unclocked register pins, unconstrained
endpoints, a port missing its delay, each listed with its pins) and on any
endpoint `report_checks -unconstrained` lists that is not a register's clock
pin (OpenSTA lists those by its own rule; check_setup says whether they are
clocked) unless the caller names it as waiting for an arc no library holds:
the InOut pad's c2p_en, whose three-state arc is not written yet
(`path_sta.waiting_enables` reads that from the library; a pin so named that
OpenSTA times fails as stale). With the 1.8 V set: nothing printed, the five
flops clocked through the In pad, c2p_en alone waiting. The paths' own
design passes the same checks with nothing waiting. Planted: padded.sdc
without q16's output delay (tests/cases/faults/paths_padded_output_delay_dropped.patch)
fails naming q16; the libraries without the In pad's pad -> p2c fail with
five unclocked register pins (the issue's starting point); nothing named
waiting fails naming the enable.

*The checks* (tests/test_liberty.py, on fixed samples of each table's grid:
`spec.LIB_KIT_SAMPLE` at the kit's three conditions, `spec.LIB_CHECK_SAMPLE`
at 1.8 V; reports/liberty.md is its session's report):
- the kit's Liberty, read in place at its own conditions (typ 1.2/3.3 V 25 C,
  slow 1.08/3.0 V 125 C, fast 1.32/3.6 V -40 C): median |ours / kit - 1| at
  most 25 % for every table of every arc written, per corner, over the
  kit's measured entries alone (issue 47). Where a measurement would have
  fallen below the entry above it, the kit's characteriser wrote that entry
  plus 1e-6 ns (`spec.KIT_FILL_STEP`) to keep the table monotone: fill, not a
  measurement of the kit's cell. One rule decides it
  (`tampad.verify.kit_reference.is_fill`): an entry is fill when it equals
  the entry above it (the previous input transition, the same load) plus the
  step, the sum rounded up to the significant digits the table prints (six:
  the most any entry prints, a printed value dropping its trailing zeros).
  Up, as the kit's fill is: where 1e-6 ns is less than a printed digit
  (entries of 1 ns and more) its fill is one printed digit; an entry one
  printed digit away from fill is a measurement, and the first row always is.
  A table's median stands on at least `spec.KIT_MIN_MEASURED` (6, one row of
  the kit's loads) of the kit's measured entries at tampad's points, else it
  cannot be judged, and fails; `spec.LIB_KIT_SAMPLE` runs the fastest and the
  slowest input at each of the kit's six loads, so every table has its first
  row (of the receivers' cell_rise at typ and fast the kit measured nothing
  more: 36 of its 42 entries are fill, 30 at slow; many of the drivers'
  transition entries are fill too). `kit_reference.render` gives each
  table's count beside its median. On the full grids
  (reports/liberty_kit.md, `studies/liberty_kit.py`) the c2p -> pad
  tables lie 2-10 % from the kit's, tampad faster (the schematic netlist has
  no layout parasitics), and the receivers' cell_fall and transitions within
  1-7 %;
- OpenSTA reads every library written (this session's and `samples/`),
  links a netlist of the five pads and reports a path through each arc, and
  Yosys reads each (`read_liberty -lib`), with no warning or error line; a
  table row one number short makes OpenSTA warn and the check fail;
- off the grid: at 1.8 V, five points of every arc written and corner, off
  the grid in both axes, one in the last interval of both, against a bench
  of its own (`tampad.verify.arc_reference`: a PULSE input, a fixed count of
  steps an edge, its own template), OpenSTA's interpolated delay and slew
  within max(5 %, 2 ps); the receivers' pad -> p2c among them, through its
  negative delays at fast, where the point in the last interval of both axes
  misses by 0.14 ps (KNOWN_GAPS.md, note (h), held exactly);
- pin capacitances against the bench's AC measurement within 5 %, at 1.8 V
  in every corner and at the kit's typ conditions (`make verify`: its three;
  the session of issue 16: within 2.0 % everywhere). The bench integrates the pin's small-signal C(V) over its
  swing (Q / V); on the drivers c2p drives the level-up latch's input
  transistor itself, and a sweep at full iovdd misses the charge the latch's
  flip couples back (it read 32 fF where the charge is 42 fF), so for the
  core pins the bench integrates around a path on which no latch flips:
  iovdd down to 0.3 V (the thick-oxide devices off), the pin swept there,
  iovdd up again, the iovdd legs' small-signal current per volt of iovdd
  being the transcapacitance (`tampad.verify.arc_reference`);
- slow > typ > fast at every point of every delay table;
- planted faults, each caught by value on the arc it touches and nowhere
  else: cell_rise and cell_fall exchanged on the 16 mA pad; its
  fall_transition written in ps under the 1 ns unit; timing_sense
  negative_unate on the c2p -> pad arcs; and the 16 mA pad characterised
  from a netlist with its final pulldown's fingers twice as long (cell_fall
  and fall_transition fail, cell_rise passes); on the In pad's pad -> p2c,
  in typ and fast (through its negative delays), cell_rise and cell_fall
  exchanged, cell_rise written x 2 and timing_sense negative_unate, each
  failing cell_rise (and cell_fall where it touches it) on that arc alone.

`samples/iovdd1v8` holds the three libraries `make liberty IOVDD=1.8` writes;
tests/test_liberty.py holds them to this code at its sample's points.

## Use case 2: the model at any supply and temperature

```
bin/tampad fit --pad sg13g2_IOPadOut16mA --corner typ -o out/fit      # the design's runs, the fit
bin/tampad ibis --pad sg13g2_IOPadOut16mA --iovdd 2.7 --temp 70 --from-fit out/fit -o out/
bin/tampad select-order --csv FILE.csv                                 # columns vdd,temp,y
make -k -j3 fit                                                        # every pad and corner
```

`tampad fit` characterises a pad in one corner at every point of a design
over iovdd 1.62–3.63 V (the nominal 1.8–3.3 V and its ±10 % corners) and
−40–125 °C, fits every entry of every table as a full polynomial in
(iovdd, T) of total order 1 to 6, the order by AICc, and writes the fit as
JSON (`<pad>_<corner>_fit.json`: each entry's order, coefficients, the AICc
of every order, the gap to the runner-up, the D'Agostino–Pearson p-value of
its residuals). `tampad ibis --from-fit` then writes the pad's IBIS file at
any (iovdd, T) without running ngspice, through the same writer as `tampad
ibis` (variants, [Ramp], lint); its `[Notes]` and `[Source]` say it comes
from a fit. A temperature outside −40–125 °C or a supply outside the fitted
range is written, and flagged as model extrapolation on stderr and in
`[Notes]` (`tampad.extrapolation`); a supply below 1.5 V, where the I-V grid
has no far points, is refused.

**The design, by count** (`tampad.fit.design`): a 5 × 5 grid (iovdd levels
by temperatures, `FIT_GRID`) and 12 interior points from the Halton sequence
(`FIT_INTERIOR`): 37 points, so that order 6 (28 coefficients) is a candidate
(n − K − 2 = 7). `--grid NV NT --interior N` changes the counts. Each point
is an ordinary characterisation in the corner's kit sections (its core
supply the corner's: 1.2, 1.08 or 1.32 V) at the point's own iovdd and
temperature, cached by deck text like every run; its windows by count follow
the pad's speed there. Three held-out points, in no design, are
characterised beside it: (1.7 V, −25 °C) and (3.55 V, 110 °C) near the
ends of the range and (2.4 V, 85 °C) (`FIT_HELDOUT`).

**Tables on grids that do not move with iovdd** (`tampad.fit.entries`), so
each entry is one function of (iovdd, T):
- I-V tables on pad voltages fixed in volts from each rail for 1.5 V beyond
  it (10 mV steps), then in 30 fixed fractions of what is left out to −iovdd
  and 2 iovdd, and in 199 fixed fractions of iovdd between the rails. A
  clamp turns on at so many volts beyond its rail whatever the supply: on a
  grid of fractions of iovdd alone its knee moved through the entries, and the
  InOut pad's [POWER Clamp] missed a held-out point by 7 times its limit.
  Each current is fitted as asinh(I / 1 mA): 1 mA is where the held-out
  limit's two terms meet (50 µA is 5 % of it), so the variable is linear in
  the current where 50 µA rules and logarithmic where 5 % does, and a fit's
  even error in it is an even part of the limit (in raw amperes the 16 mA
  pad's [Pulldown] at 2 iovdd missed a min-corner held-out point by 1.05
  times its limit; in this variable 0.56);
- waveforms as the pad voltage over iovdd at 250 phases of the edge,
  anchored at its own crossings of 5, 20, 50, 80, 95 and 99 % of its swing
  (from its level at the c2p 50 % point to its settled level): its first
  crossing of 50 %, the last crossing of each lower level before it and the
  first of each higher level after it (the 4 mA pad's small rising edge into
  50 Ω to VDD is kicked across 5 % by the c2p edge itself at some points and
  not at others, and its first 5 % crossing jumped by 0.7 ns), evenly
  spaced between them and over a tail twice as long as the 50 % to 99 %
  interval; the anchors' times are entries too, as the logarithms of the
  intervals between them, so a fitted edge keeps its crossings in order;
- C_comp, and a receiver's Vinl, Vinh and midpoint.

The figures in this list come from this issue's exploratory fits of the runs
`make fit` makes (2026-12-18); no committed report holds them.

**AICc**, as "Determination of optimal polynomial regression function to
decompose on-die systematic and random variations", its section on AICc,
eq. (4): AICc = log(SSR/n) + 1 + 2(K+1)/(n−K−2), K = (p+1)(p+2)/2 the
coefficients of a full polynomial of total order p in two variables. Its
next section says the optimal order "maximizes" the AICc; with eq. (4) as
written the best model has the least AICc, as the paper's own sentence on
"a unique minimum in AICc" says, and tampad chooses the minimum. An order
with n − K − 2 ≤ 0 is no candidate and is said so. The minimum must be
unique (strictly below every other candidate; an entry with a tie fails the
fit), the gap to the runner-up is kept, and a gap below 2 is flagged and
counted per table. With eq. (4)'s log(SSR/n), AICc is per point: a gap of 2
means SSR about 7 times larger, so most entries' runner-ups lie within 2 and
are flagged (reports/fit.md counts them). Residuals are tested by
D'Agostino–Pearson (`scipy.stats.normaltest`) at 5 %, the pass rate
reported per table; both axes are scaled onto −1..1 over the fit's range
before fitting.

**Held out** (`tampad.verify.fit_check`): `tampad fit` puts the fit's
characterisation at each held-out point (what the writer takes) and the fresh
runs there on the same grids and compares every entry: I-V tables within
max(5 %, 50 µA) of the fresh current; waveforms within 5 % of the fresh
edge's swing at each phase, and their anchor crossings within max(5 %, 2 ps)
of the fresh ones; C_comp, Vinl and Vinh within 5 %. This is an accuracy
gate: a fit that misses at any table of any held-out point is not written
(`tampad fit` exits 1, naming each miss; `<pad>_<corner>_heldout.json` keeps
the figures). The issue's "within max(5 %, 50 µA) at every table point" is
read so for tables of voltage and time; the waveform's timing is proved where
it matters by playback. The fit's IBIS file and the fresh characterisation's
own file are each played on `FIT_LOADS` (a lumped 4 pF, a 50 Ω line split
100 Ω, 220 Ω to ground with 3 pF) beside the fresh transistor pad, as `tampad
check` plays any file; the fit's delays and 20–80 % slews must lie within
max(5 %, 2 ps) of the transistor's figure from the fresh file's: the error the
fit adds to a fresh characterisation. Both files against the transistor are
reported beside it, not gated here: that is use case 1's gate, and a fresh
file can already sit near it (the InOut pad at 1.7 V, −25 °C into 4 pF:
falling slew −4.43 %, the 5 × 5 fit's −5.42 %, the 37-point fit's −4.78 %;
exploratory runs of this issue).

**What CI proves, and `make fit`.** CI (tests/test_fit.py, reports/fit.md)
fits the In pad on the whole design in typ and max, and the InOut pad in typ
on the 5 × 5 grid alone (25 points; `FIT_CI_GRID`): every held-out table
within its limit, the InOut fit's file played back on `FIT_LOADS` at each
held-out point beside the fresh file, the planted faults (below) and the commands as a user runs
them. `make -k -j3 fit` runs `tampad fit` for every pad and corner and
writes reports/fit_matrix.md (each fit's worst held-out table, its orders,
its D–P pass rate and its playback) and an error histogram per comparison
under `out/fit/plots/`. The receivers' fits in the min corner are not made:
see KNOWN_GAPS.md, `fit receivers min`.

**Proofs.** The synthetic cases of tests/cases/fit (written by its
`synthetic.py`: the design's 37 points, a polynomial of planted order 2 or 4
with coefficients of magnitude 0.5–1 on the scaled axes, Gaussian noise of
0.1, seeds 0–49): the planted order in at least 45 of 50 seeds each. Planted
faults, each a patch applied to a copy (tests/cases/faults): the selector
taking the greatest AICc (the planted order found in no seed), every
coefficient of a term in T negated, and the fitted waveforms read as
fractions of 3.3 V instead of the point's iovdd: each fails the held-out
check by value. The held-out gate is held at its edges (0.1 % inside passes,
0.1 % past fails, both signs, each kind of limit, one table past it alone).

**Measured.** `make -k -j2 fit` on 2dd7360 (reports/fit_matrix.md, this
machine, 2026-12-18): 13 of the 15 fits are written, every held-out table of
each within its limit. The worst, in units of the limit: [POWER Clamp] 0.852
(the 30 mA Out pad, min, at 3.55 V and 110 °C, 0.72 V above the rail),
[Pulldown] 0.564, [GND Clamp] 0.387, the waveforms' crossings 0.513 and
their voltages 0.189, [Pullup] 0.028, C_comp 0.025, Vinl and Vinh below
0.001. Most entries take order 5 (of the 4 mA pad's 7128 at typ: 5925 at 5,
876 at 4, 220 at 6), and 80–88 % of each fit's entries pass D'Agostino–Pearson
at 5 %. The fits' files played on `FIT_LOADS` at the held-out points lie at
most 0.228 of the limit from the fresh files (the 4 mA pad, min, the line's
falling slew: +1.15 % against the transistor where the fresh file reads
+0.01 %). The receivers' fits in the min corner are not made (KNOWN_GAPS.md,
`fit receivers min`).

**Speed** (`make bench` with a fit in `out/fit`): the IBIS file from the fit
against a fresh characterisation at the first held-out point, CPU seconds in
one run. The goal, 10 000 times, is not met: KNOWN_GAPS.md, `bench fit`.

## Use case 3: Monte Carlo spread of the drive tables

```
bin/tampad mc --ibis out/sg13g2_iopadout16ma.ibs [--samples 100] [--seed 3900] -o out/mc
make -j2 mc IOVDD=3.3       # every driver: its merged file, 100 samples, reports/mc.md
```

`tampad mc` takes a driver's merged file (`tampad merge`, as `make ibis`
writes it), runs `--samples` Monte Carlo samples of the pad at the file's typ
supplies and temperature, splits each point of its [Pulldown] and [Pullup]
into a process part and a random part, and writes the merged file with its
min and max columns widened by the random part (`-o`, under the same file
name), the run's record (`<pad>_mc.json`: per table point the chosen order,
the sigma of the samples, of the process part and of the random part, and
the residual's D'Agostino–Pearson p-value; the proxies; the checks) and a
histogram of every comparison (`plots/`). It prints a summary; `make mc`
runs it on every driver and writes reports/mc.md from the records.

**The samples** (`tampad.characterise.montecarlo`, `mc.cir.j2`). One deck a
sample, holding all its sweeps: the pad current with the driver low, then
(c2p altered) high, over the I-V tables' range in 10 mV steps, and the
process proxies, so that every sweep sees one draw (ngspice draws a deck's
statistics once, when it reads it: an `alter` does not draw again). The
statistics are the kit's, for the typical corner alone: `mos_tt_stat` (each
varied process parameter `gauss(nominal, sigma)` once a deck) and the device
mismatch of `mos_tt_mismatch` (`agauss` on each device's w, l, delvto and
factuo). The kit has no section with both; a run-time copy of each MOS
corner file (`cornerMOShv_mc.lib`, `cornerMOSlv_mc.lib`, section
`mos_tt_mc`; `tampad.kits.kit.mos_mc_runtime`, made like the run-time
diodes copy, the kit untouched) holds `mos_tt_stat`'s parameters and
statistics with the mismatch device libraries in place of the plain ones.
Resistors and diodes stay at typ: the Out pads' driver path holds no
resistor (the pads' rppd sit in the receiver's protection and the supply
pads' clamps) and the pads' diodes have no statistics. Sample k of a run
with seed S runs with `.options seed=S+k` written into its deck (the same
deck without it drew other samples at each run here; the issue's study found
`set rndseed` in .spiceinit no reproducible seed either); the deck's text is
its cache key, so the same seed gives the same samples to the bit, and a
run's seed is in its record and the widened file's `[Notes]`
(`tampad.mc.seed`). A sample that fails is an error naming its deck; none
is dropped.

**The split** (`tampad.fit.split`, the selector of use case 2 generalised to
k regressors: `tampad.fit.aicc.select_regressors`). The regressors are
proxies measured in the same deck, not the kit's parameters: beside the pad
stand an hv nmos and an hv pmos of the output stage's finger (4.4/0.6 µm
and 6.66/0.6 µm, as `sg13g2_Clamp_N8N8D` and `_P8N8D` draw them) with their
mismatch off (`mm_ok=0`), whose threshold (at 100 nA a square), linear
(|Vds| 0.1 V) and saturation currents (|Vgs| = |Vds| = iovdd) follow the
process draw alone. [Pulldown]'s points regress on the nmos's three,
[Pullup]'s on the pmos's. Why not the kit's parameters: its
`sg13g2_moshv_stat.lib` varies 12 hv pmos parameters that bear on a DC
current (the junction capacitances aside; rsgo with a sigma of 0.43 on its
nominal 1.11, dphiblw 1.01 on −0.17), so order 2 in them needs 91 terms and
leaves 7 degrees of freedom at 100 samples, and the issue's study found
order 1 in them leaving a non-normal residual; in three proxies every
order 1 to 6 is a candidate at 100 samples (order 6: 84 terms, n − K − 2 =
14), at CI's 20 orders 1 and 2. Each point's current is a full polynomial of
total order 1 to 6 in the three proxies (each standardised over the
samples), the order by AICc (eq. (4), the unique minimum required, as use
case 2), the fitted values the process part, the residual the random part
(its sigma sqrt(SSR / (n − K)), with a chi-square interval), and the
residual's normality by D'Agostino–Pearson at 5 %. On the synthetic cases of
`tests/cases/mc` (three N(0, 1) regressors, 100 samples, planted order 2,
noise of sigma 0.05; `tests/cases/mc/synthetic.py` writes them) the planted
order is found in 49 of 50 seeds with Gaussian noise and 49 of 50 with
exponential noise, the true sigma lies inside the 95 % interval in 48 of
50, and D'Agostino–Pearson flags the exponential noise in 50 of 50 and the
Gaussian in 1 of 50 (`tests/test_mc_split.py`, this session).

**The widening** (`tampad.models.widen`). The kit's slow and fast sections
move every process parameter together: at the samples' own supplies and
temperature they lie several process sigma outside the samples at every
table point between the rails (`tampad mc` runs both and prints how many;
see reports/mc.md), so the process part is already inside the min and max
columns. What the corners do not hold is the random part, the device
mismatch. The rule: the min and the max column of [Pulldown] and [Pullup]
each move `MC_WIDEN_SIGMA` (3) times the random part's sigma farther from
typ, on the side of typ the column lies (its median side between the
rails, one side a column). The sigma of a point between the rails (0 to
iovdd on the table's axis, where the driver works) is its own; beyond the
rails the output transistors act as the clamps with diodes that have no
statistics, and the sigma at the nearer rail is held. (A side a point, or
each point's own sigma beyond the rails, left the 4 mA pad's widened
[Pullup] min at 3.3 V with a flat stretch between two rises, an IQ 5.3.6
error: the file was not written.) The widened file is written only when it
passes lint without an error and the merge's own checks (the IBIS rules and
Ku/Kd within their bounds in every column), and when at every point between
the rails its min column is at least as weak as the samples' mean − 3 sigma
and its max column at least as strong as mean + 3 sigma (the quantiles the
widening claims to hold, the samples' whole spread). Lint warns (IQ 2.1,
told, not gated) where a min column's waveforms now end a little off the
widened I-V's load line: on the 4 mA pad at 1.8 V by up to 2.4 % of
swings of 26 to 270 mV, the waveforms being the transistor pad's own.

**The independent check.** The samples' mean pulldown current at 0.25, 0.5
and 0.75 iovdd against one `.op` of the pad in `mos_tt` each (the drive
table's own template, `drive_op.cir.j2`, which shares nothing with
`mc.cir.j2`): within 1 % (`MC_MEAN_REL`), else `tampad mc` writes no file.

**In CI** (`tests/test_mc.py`): `tampad mc` on the 4 mA pad's session file
at 1.8 V with 20 samples (`MC_CI_SAMPLES`), as a user runs it; the samples
again in two fresh caches (the same seed: the same bytes; another seed:
other samples); a patched copy whose deck lacks the seed, which must not
repeat; the widening rule on unequal columns in both orders, the band at
its edges on each side and sign, the mean gate at its edges; bad requests
(a single-corner file, fewer than 8 samples, a missing file) in one line,
exit 2. Its 37 runs count in the ledger's group 'use case 3'; the room it
takes is 1 minute (`CI_PLAN_ROOM`).

## Kit facts that shape the decks

- **Diodes without transit time.** No pad transient runs with the kit's
  `diodes.lib` as shipped: it stops at "Timestep too small" in the gate antenna
  diode, or hangs. Every run therefore includes a run-time copy of
  `diodes.lib` without the `tt` parameter on the `darea` and `dparea` models.
  The copy is written into the run folder and never into the repo, and it
  replaces `.lib cornerDIO.lib dio_tt`. DC results do not move, and C_comp
  moves by 0.1 % (measured here against the shipped file at 3.3 V, typ; AC
  analysis runs with either). Each IBIS file's `[Notes]` says this too.
- **One thread per run.** The kit's `.spiceinit` is copied beside each deck
  with `set num_threads=1` added. ngspice ignores OMP_NUM_THREADS, and two
  threads per run slow a parallel batch by about ten times.
- **Receiver substrate tie.** The receiver's rppd has a floating local
  substrate node, `sub!`. The decks tie it to iovss; otherwise In/InOut pads
  show false currents of 7–340 µA.
- **Log scanning.** ngspice exits 0 even when models fail to load, so every
  log is scanned. An error line, a missing measure or a missing output file
  raises an error that names the deck. There is no retry with looser settings.

## How it runs

The data flows one way, and the package's four parts follow it:

| part | modules | job |
|---|---|---|
| `tampad.spec` | | the spec: every value the issues set (tolerances and floors, measurement levels, sweeps, fixtures, corners, supplies and temperatures, point and line limits, CI's hour, and the values of issues not built yet), then the project's own choices that gate or shape a run; the code reads them nowhere else (no I/O) |
| `tampad.kits` | `kit`, `lvs` | the kit under `$PDK_ROOT`: pads, corners, run-time copies; the kit's LVS |
| `tampad.characterise` | `decks` (Jinja2 templates in `characterise/templates/*.cir.j2`), `ngspice`, `measure`, `drive` | kit → deck → run → measure |
| `tampad.models` | `tables`, `variants`, `playback`, `ibis`, `generate` | measure → table → file: the tables, the load classes with their fixtures and the rule, the Ku/Kd solve and B-source model, the IBIS writer and reader |
| `tampad.verify` | `loads`, `check`, `reference`, `peer`, `gaps`, `report` | file → check: loads and their figures, playback beside the transistor pad, the kit's Liberty read in place, the peer parser, KNOWN_GAPS.md, the report |

Each part imports only from the parts before it; `tampad.cli` ties them
together.

Load decks integrate with Gear: with the trapezoidal rule the transistor pad
into a line carrying DC into a split termination stops at "Timestep too small"
in the steady state. Each lossless line (T element) of a load gets the
breakpoint tolerance `rel=10` (ngspice's default is 1) unless the load sets
its own: with the default, a line carrying DC sets breakpoints on numerical
noise in the steady state, each forces a tiny step, the noise over that step
sets the next, and the run stops at "Timestep too small". That stopped the
16 mA and 30 mA pads into line50_5p and line50_split100 at the max corner,
the 30 mA pad into line50_split100 at typ 2.8 V and several study loads. The
time step of every load deck (by count, above) resolves each edge without
those breakpoints (measured at the fixed 10 ps step before issue 27): `rel=10`, `abs=1e9` and `abs=1e12` give the same delays and
slews to seven digits, within 0.1 % of a default run that finishes, and
each such deck runs about three times faster. The decks show the setting on
the line. Load decks also set `trtol=1` (ngspice's default is 7): a seven
times tighter truncation-error estimate. With the default, the 4 mA pad at
the slow Liberty's conditions (3.0 V, 125 °C) into a plain 2 pF stopped at
"Timestep too small" right where c2p starts its edge after a long steady
state; `trtol=1` (or 3, or `chgtol=1e-16`) runs it, and delays and slews
move by at most 0.1 %. Both settings are the same for every load deck and
both sides of every comparison, never a retry.

Runs go out over joblib worker processes, cores − 1 of them (all cores under
CI; set `TAMPAD_JOBS` to choose). Each ngspice process gets its own folder and
one thread, and writes its log with `-o ngspice.log`, stdout and stderr in the
order written; a measure is read from there. Through a pipe ngspice's
buffered stdout went out in blocks that could end inside a line, and its
unbuffered stderr landed between the two parts: one clean-clone CI run of
a1c94c7 read a pin capacitance's `c36 = 1.111080e-13` as 1.111080e-1 and
failed (tests/test_ngspice.py holds the fix with a stand-in ngspice that
writes such a split line).

**Batches.** An ngspice process spends about 0.25 s of CPU parsing the kit's
libraries and instantiating the pad before its first run. The waveform decks
(`wave.cir.j2`) share that: each is a circuit (title, supplies, models, pad,
fixture elements, options), the same text for every waveform of one pad,
corner and supplies, and its own control block, which sets its fixture values
and c2p edge with `alter`, then runs its `tran`, `wrdata` and DC level.
Decks of one circuit (and the same altered elements) run as a batch in one
ngspice process, at most `BATCH_RUNS` (8) and no more than keeps every worker
busy, each in its own subfolder (`cd`), with an `echo` mark before and after
each so the log splits per deck (ngspice runs with `-o`, so its errors stand
in order between the marks). A lone deck is a batch of one: its text, the
cache key, is the circuit plus its own control block, and it runs the same
commands as in any batch. Each member's part of the log is scanned on its
own, and its result is stored under its own key, with an even share of the
process's CPU. A member that fails gets an error naming it and the others
keep their results; where ngspice stops inside a member (an exit or a crash)
that member fails, and the members after it run in a new process. A fixture
without C_fixture has no `Cfix` (not one altered to 0 F), so those decks batch
apart. Batched runs give the same bits as runs alone (`tests/test_batch.py`;
`studies/batch_study.py` writes `reports/batch_study.md`: 20 probe and 20
real waveform decks of the 30 mA pad at 3.3 V, every column and DC level
identical; ngspice CPU per run 0.55 s alone and 0.35 s in batches of 5 for
the probes, 1.04 and 0.86 s for the real runs). Every other deck runs
alone, as before. The processes go out dearest first, by the ledger's CPU a
run of each deck's group (below, CI's ledger), one at a time to whichever
worker is free: the last to start are the cheapest, so no worker is left
alone with a long run while the other idles.

Results are cached in `.cache/tampad`, or `TAMPAD_CACHE`. The key is the deck
text plus a hash of every kit file the deck pulls in. A result is written
atomically, so an interrupted set of runs resumes where it stopped (a batch's
results are written when its process ends). The tests use a fresh cache each
session, so CI never reuses an old result.

## Tests and CI

`make test` runs pytest. The kit and ngspice are on every machine that runs
the tests: without either the run stops at once with one line naming what is
missing (exit 2); no test stands aside, none is skipped or xfailed.

- generation of all five pads in all three corners at nominal iovdd 1.8
  and 3.3 V (vdd 1.2 V, 25 °C), and of the pads `EXTRA` plays at its own
  supplies (the 4 mA pad at 2.5 and 2.8 V, the 30 mA Out pad at 2.5 V), as
  one batch of ngspice runs, and the merge of each pad's three files; the
  tests below check the merged files, as `make ibis` writes them;
- `make ibis IOVDD=1.8` (the five pads) and `make ibis IOVDD=2.5
  PADS="sg13g2_IOPadOut4mA sg13g2_IOPadOut30mA"` as a user runs them: the
  merged files each, lint clean, with `[Voltage Range]` at the supply ×
  0.9/1/1.1, and a drive line from `tampad ibis` for every driver and corner
  (the waveforms whose windows were extended go to the report). Both take
  their runs from the session's cache (a deck's text is its key), so they
  cost no ngspice time; until issue 37 the second ran at 2.2 V, five pads of
  their own that no other test used;
- reading the files with tampad's own reader, plus line, name, number-format
  and table-size checks, and what each Model_type may carry (Enable only on
  the I/O pad, Vinl/Vinh only with a receiver, no driver tables or `[Ramp]`
  on the Input model);
- the peer reader on every file: it must read each file's name, component,
  every `[Model]` and the `[Model Selector]`; its complaints are reported,
  never gated on;
- playback of the driver pads on the loads in `tests/cases/loads` (each
  column of the merged file against the transistor pad at that corner), each
  into the variant the rule picks, and the I-V check of every table of every
  pad in every corner at each supply (the In pad: its clamps, i.e. its DC
  input current). The test loads cover every variant: lumped 1, 4, 10,
  15 and 47 pF; lines with and without a series resistor, short and long,
  one into 47 pF; a series resistor into a line with 22 pF at its far end and
  one into 33 pF; three mid-rail terminations (one behind a line, one behind
  1 nH); 50 Ω to ground; a pull-up; a strong and a weak pull-down; a fork of
  unequal stubs and an open stub that ring (issue 40). What plays
  where is CI's fixed sample (below, "What CI plays");
- the four loads written for issue 15 (`line50_2n_47p`, `lumped_47p`,
  `series100_33p`, `series47_line50_1n_22p`): the check's pattern before
  windows by count refused them (at 3.3 V typ three of them on every driver,
  `lumped_47p` on the 4 and 16 mA pads; at 2.5 V typ the same); CI plays
  each at each supply of the session, `make verify` on every driver in every
  corner;
- a check of several loads, one of which never settles
  (`tests/cases/slow/never_settles.cir`): that load gets its own error line,
  the other is played and gated, and the exit code is 0, 1, 2 or 3 as the
  model is sound or planted with a fault and the slow load is absent or there;
- the drive table above against an independent `.op` run, one pad per
  supply, with the cells doubled, halved and swapped failing; each merged
  driver file's drive in every corner against the same run at 1.8 V;
- the receivers' Vinl/Vinh against the independent fine DC run, and the
  same file with both thresholds doubled, halved or exchanged, which must fail
  by value; the 2 mV gate just inside and just past; against the 10 µV bench
  within 0.2 mV, one threshold of one pad and corner moved just past it
  (either way) failing alone;
- the Out pads' driver-off bench (own gate nodes) against the tri-state
  sibling with `c2p_en = 0`, within 1 % or 1 µA at every point of the sweep,
  pad current and iovss current, at each supply (1.8, 2.5, 3.3 V);
- the drive ranking at 3.3 V typ: source current at 0 V (driver high) and sink
  current at VDD (driver low), as the kit's `doc/DriveStrengthSim` defines
  them, rise with the rating (4, 16, 30 mA) and lie within 15 % of it (the
  InOut pad too);
- the rule at each of its thresholds (just inside and just past), the load
  figures against hand-computed values, every variant of every driver
  replaying its own fixtures within 0.5 %, the Ku/Kd ranges per pad, variant
  and edge, and a planted wrong choice (capacitive loads forced onto `term50`)
  that must fail by value;
- the kit reference for every driver and corner: c2p → pad delay into the
  Liberty's load points against the kit's Liberty of that corner (read in
  place): typ (`sg13g2_io_typ_1p2V_3p3V_25C.lib`) from the merged file's typ
  column at 3.3 V, min (`sg13g2_io_slow_1p08V_3p0V_125C.lib`) and max
  (`sg13g2_io_fast_1p32V_3p6V_m40C.lib`) from single-corner files made at
  those Liberty's own supplies and temperatures (3.0 V is not 3.3 V × 0.9);
  median |error| at most 25 % per pad and corner;
- the corners by value: at mid-rail |I_min| < |I_typ| < |I_max| for `[Pullup]`
  and `[Pulldown]` of every driver; every waveform's min column crosses 50 %
  later than typ, typ later than max, and min's 20–80 % time is longer than
  max's; each merged column equals its single-corner file at the points the
  grids share, and at all of that file's points lies within 2 % of the I-V
  tolerance, or within 25 % where the table has all of IBIS's 100 points;
  C_comp's min and max are the smaller and larger of the corners';
- a planted fault: min and max columns exchanged (ranges kept), played at
  min and at max, must fail by value on delays, `[Pullup]` and `[Pulldown]`;
- beyond the matrix (`tests/conftest.py`, `EXTRA`): the 4 mA pad at 2.8 V
  nominal, merged from its three corners, played at max on the three line
  loads, where it was measured out of tolerance (KNOWN_GAPS.md); and two
  study loads from the corner study at 1.8 V: the 30 mA InOut pad at min into
  1 kΩ to ground with 3 pF (a KNOWN_GAPS row) and the 16 mA pad at max into a
  40 Ω, 2 ns line with 1 pF (the miss its new line pair closed); their rows
  are held like the matrix's;
- the options: supply tolerance and temperatures set the corners; bad
  values, and a merge of two typ files or two pads, get one line and exit 2;
  `make -n -j3 ibis` plans one rule per pad × corner and one merge per pad;
- the kit LVS;
- planted faults (`tests/test_faults.py`, with `tests/plant.py`), each of
  which must fail as an out-of-tolerance value on the table it touches, never
  by a simulator or parse error. Each test sorts the rows' keywords into the
  tables the fault must fail, those that must stay within tolerance, and
  those the fault reaches through the pad's physics or the Ku/Kd solve (said
  in the test, reported, not gated); the report lists the rows out by
  keyword:
  - `[Pullup]` and `[Pulldown]` exchanged on both 30 mA pads;
  - the InOut pad's `[Pulldown]` written in mA under an A header (× 1000);
  - `[Rising Waveform]` and `[Falling Waveform]` exchanged (every test load:
    each edge out on its delay or its slew);
  - `Polarity Inverting` on every `[Model]` (every sense row out);
  - the 16 mA pad's final pulldown (`sg13g2_Clamp_N8N8D`) 1.2 µm long instead
    of 0.6 µm on every finger, in a run-time copy of `sg13g2_io.spi`, and the
    model written from it (`tampad ibis --netlist`) checked against the
    kit's pad: `[Pulldown]` and every falling edge fail; `[Pullup]`, the
    power clamp and every rising delay pass; the ground clamp (the pulldown
    is the ESD clamp) and the rising slews (the pulldown fights the rising
    edge until it is off) are tied, the latter proved by the faulty
    transistor pad's own runs;
  - min and max exchanged (above);
- every gate end to end (`tests/test_gate_ends.py`): the 3.3 V InOut model's
  waveforms moved 6 % of the delay early and late fail and 3 % pass, on both
  edges; its rising waveforms stretched 0.94 and 1.06 times fail the slew and
  0.97 and 1.03 times pass; its `[Pulldown]` scaled by 0.94 and 1.06 fails
  its I-V row and by 0.97 and 1.03 passes; the 30 mA Out pad's edges moved
  later until the median against the kit Liberty is 26 % fails and 24 %
  passes; the session's rows against KNOWN_GAPS.md with a figure recorded
  better or worse than measured, or a gap met, fail; the kit LVS count
  against its row one lower or higher fails. Each factor is chosen from the
  untouched model's measured error on that row (the test asserts the margin
  first), so both sides are real;
- unit tests of the reader, the loads, the runner and Ku/Kd;
- IBIS Quality 3.0 (`tests/test_quality.py`, `tests/test_iq.py`): each check
  at its gates' edges; a file of `tests/cases/iq` failing each check alone, and
  the two bases passing every one; the score's rules (IBISCHK not run: IQ0; run
  without errors: IQ1 at most), the exception route, IBISCHK's record, `tampad
  ibischk` against a stub standing in for IBISCHK, and `make iq` without
  IBISCHK (one line, a failure); every sample's statement; planted faults (no
  S_overshoot, a `[Package]` min above typ, a stair-stepped table) lowering
  the level of tampad's checks by value;
- every gate at its edges (`tests/test_gates.py` and the gates' own tests):
  just inside passes, just past fails, on each side and of each kind
  (relative and absolute floor, early and late, too weak and too strong),
  written from the issue texts' numbers, never from the code's constants.
  The gates live in one module, `tampad/spec.py`; `tests/test_gates_bite.py`
  widens each of them 10× in a scratch copy of the package (160 mutations:
  every value of `tampad/spec.py` and the rule's thresholds; a value that
  gates nothing, such as a corner's sections or the fixture, is changed and
  the test of what it does must fail) and requires the test that holds it to
  fail, and every value of the spec module to have such a mutation, but the
  values no code reads yet, listed with their reason;
- code mutants the suite once let through (issues 31 and 36): each kept as a
  patch under `tests/cases/mutants/` whose first lines say it is a deliberate
  test bug and name the test that kills it; `tests/test_mutants.py` applies
  each to a scratch copy (`tests/scratch.py`, shared with the gates'
  mutations) and requires that test to fail there. The killing tests run on
  synthetic inputs. `tests/test_survivors.py`: every "worst" the report and
  the gates pick, on unequal inputs in both orders, the limits the report
  states against `tampad.spec`, the deck texts' biases, ramps and settling
  samples, each of the settling verdict's four terms (off its level and
  still moving, before the falling edge and at the end) just inside and
  just past its gate either way, and each variant's fixtures against
  README's table of them. `tests/test_stated_limits.py`: every limit a
  message states (the IBIS Quality and lint messages, the merge's refusals
  and [Notes], a single-corner file's [Notes], the errors that name a limit)
  against `tampad.spec`. `tests/test_negative_zero.py`: no number written
  as a negative zero, the IBIS and Liberty number formats and the IBIS
  writer's [Notes] fed -0.0 and small negatives that print as zero, a
  corner's -0.0 through the merge, and the committed samples read. Issue
  36's third mutant, the merge's cut at the shared upper end written `<=`,
  is not kept: it only changed which of 0.0 and -0.0 stood at 0 V in a
  merged table, and now that a zero prints without its sign it changes
  nothing a file holds (merged with it from the single-corner files `make
  ibis` wrote at 1.8 and 3.3 V, all ten files came out the same to the
  byte). The C_comp bias and the c2p edge are held on the
  deck text, not yet read back from a run;
- the reports read back (issue 49; `tests/report_numbers.py` reads a
  report's Markdown tables and each number in a cell with its unit):
  `tests/test_report_playback.py`, `tests/test_report_fit.py` and
  `tests/test_report_liberty.py` render reports/playback.md, fit.md,
  fit_matrix.md, liberty.md and paths.md from inputs built in the test,
  every value unlike every other, read every number of every row back and
  compare it with the value it came from, in its unit, to half a unit of its
  last printed digit (a value printed twice over, from the wrong row or in
  the wrong unit fails); each section's selection (the min and max
  sections' rows beyond 80 % of their limit, every worst) on unequal inputs
  just either side of it, in both orders. The session's own reports are the
  same functions on the session's rows; no report is read back from a run;
- the spec in one place (`tests/test_spec.py`): `tests/cases/spec.json`
  holds every value the issue texts and the specification's rows set, written from
  those texts (each with its issue and the phrase that sets it, and what
  reads it), and must equal `tampad/spec.py`: a changed, missing or
  unclaimed value fails, naming it; the Makefile's defaults and the tests'
  supplies follow it too;
- time steps by count (`tests/test_steps.py`): the step study's fixed sample
  on the session's own files, within max(0.2 ps, 0.1 %) of the same decks 4
  times finer at the chosen step and out somewhere at twice it; the bound,
  the step rule, the probes' steps and the feature time at their edges in
  `tests/test_gates.py`;
- the waveforms against the independent 2 ps bench
  (`tests/test_wave_reference.py`): every driver's `[Ramp]` waveforms at 1.8
  and 3.3 V in every corner within 1 ps at 50 %; the 3.3 V InOut model's
  waveforms moved 2 ps late fail;
- Liberty (issue 16; `tests/test_liberty.py`, `tests/test_liberty_steps.py`,
  `tests/test_liberty_writer.py`, `tests/test_liberty_read.py`,
  `tests/test_sta.py`, `tests/test_arc_reference.py`): the libraries of the
  five pads on CI's samples at the kit's three conditions and at 1.8 V, held
  to the kit's Liberty, OpenSTA, Yosys, the independent bench (its step by
  count: 20 steps on an output edge, within max(0.5 %, 1 ps) of 80 at ten
  extreme points) and planted faults, as the section Liberty says; the
  writer on a record of the tests' own numbers; the strict reader on the
  kit's files in place and on garbled text; OpenSTA's interpolation against
  bilinear interpolation off the grid and in the last interval;
- use case 2 (`tests/test_fit.py`, above under "Use case 2"): AICc at its
  edges, the synthetic cases, CI's sample of real fits against fresh runs at
  the held-out points and their playback, the planted faults, and `tampad
  fit`, `tampad ibis --from-fit` and `tampad select-order` as a user runs them;
  reports/fit.md is the session's report;
- the one list (`tests/test_spec_rows.py`, below);
- CI's budget, last, as a ledger (issue 37; never a timed test): the
  session's fresh ngspice runs, in all its processes (`make ibis`, the CLI,
  the scratch copies), counted in its fresh cache by group of decks, each
  group within its count (`tests/test_ci_time.py`, below).

**CI's ledger** (`CI_LEDGER` in `tampad/spec.py`,
`tampad/characterise/ledger.py`): for each group of decks (the groups of
`make bench`, and one each for use case 3 and the layout, at 0 until they
land; use case 2's runs are ordinary characterisations and count in their
own groups) the count of fresh runs a test session may make and the
CPU seconds a run of that kind costs. A deck's group comes from its name, one
rule a group; a name no rule knows falls in `unknown`, which no count allows,
so a new kind of deck fails CI until it is given a group and a count. The
session's last test fails on every group past its count, naming it, and
prints the groups' runs against their counts. The plan, the sum of count x
CPU a run over 2 cores plus each test file's time outside ngspice (Python and
subprocesses, `CI_PYTHON_S`), must be at most 30 minutes
(`CI_PLAN_MINUTES`, issue 37) for the rows built by issue 37, plus the room
issue 37 kept in the same hour for each row built since (`CI_PLAN_ROOM`):
16 minutes for use case 2 (issue 29), whose CI sample's runs (ordinary
characterisations at its design and held-out points, and their playback)
count in the groups below, and half a minute for issue 49 (the reports read
back, every pad's --netlist check and eight more mutants: no ngspice run,
tests/test_mutants.py's 53 mutants took 31 s on 8 cores). Each gate is held at its edges on planted
tallies and ledgers (one group one run past its count fails naming it alone;
a plan one run past its 51.5 minutes fails), and a ledger without a group, with a
garbled count or CPU, or a test file without its Python time cannot be read
and fails. The ledger replaces one count of fresh runs (11,000), which
weighed a 0.09 s probe like a 2 s transistor run and planned nothing: it
passed while a clean clone of b7e86d8 pinned to 2 cores ran past 66 minutes
with 35 % of its tests done.

The counts are the fresh runs of each group in a CI session of its own
fixed sample (8c8f95b, a clean clone, `CI=true`), less what CI left to `make
verify` after it (the own fixtures' replays at 3.3 V), each raised by about
2 %; the CPU seconds a run are that session's means, rounded up, on a busy
machine (4 cores beside a `make verify` on the other 4). The Python times are
each test file's wall time outside ngspice, measured on 2 cores with a warm
copy of a CI session's cache (21c6085, pytest's `--durations`). Issue 38's
libraries run no grid of an arc they leave out: the liberty count is
613 fresh runs of a CI-mode session of de3998c (a clean clone), raised to
625; issue 47's receivers, kit sample and benches make it 796 in the
clean-clone 2-core CI run of 86a8be6, raised to 810. So the plan
is CI's own, with a little headroom, and a group that grows past its count
fails CI until the ledger is measured again. The table is
`ledger.table_markdown` of `tampad.spec` (a test holds it equal):

| group | count | CPU s a run | planned CPU s |
|---|---:|---:|---:|
| waveforms | 2580 | 0.79 | 2038 |
| waveform reference | 10 | 8.7 | 87 |
| I-V sweeps | 325 | 0.62 | 202 |
| C_comp | 170 | 0.24 | 41 |
| receiver | 165 | 1.4 | 231 |
| drive .op | 24 | 0.28 | 7 |
| load check: transistor | 516 | 2.1 | 1084 |
| load check: model | 950 | 0.046 | 44 |
| load check: step probe | 672 | 0.078 | 52 |
| load figures | 635 | 0.012 | 8 |
| I-V check | 200 | 0.31 | 62 |
| liberty | 810 | 0.68 | 551 |
| synthetic | 16 | 0.022 | 0 |
| whole paths | 21 | 2.5 | 52 |
| use case 3 | 40 | 1 | 40 |
| layout | 0 | 0 | 0 |
| all | 7134 | | 4498 |

Planned: 4498 CPU s over 2 cores (2249 s) plus 706 s outside ngspice = 49.3 minutes of 51.5 (30 of issue 37 and 16 for use case 2, 0.5 for reports read back (issue 49), 1 for use case 3, 1.5 for Liberty part 3 (issue 47), 1 for load temperature (issue 40), 1.5 for ringing loads (issue 40)): headroom 2.2 minutes.

**The 2-core run.** A clean clone of 5965760 (issue 29: use case 2's fits
in CI) with ../shared beside it, an empty HOME, `CI=true`, `bash .ci/run`
pinned to 2 cores (`taskset -c 0,1`) on a machine otherwise idle,
2026-12-19: green, 1480 passed, the pytest session 37 min 56 s and the
whole script 38.0 minutes (2279 s), 6171 fresh ngspice runs, 3494 s of
ngspice CPU in all processes (waveforms 2496 of 2580 runs, 1740 s; Liberty
613 of 625, 363 s; every group within its count), inside the plan's 45.4
minutes. An earlier run of 2dd7360, its first 9 minutes beside a `make fit`
on the other six cores, took 45.8 minutes and 4266 s of ngspice CPU for the
same 6171 runs (Liberty's 613: 477 s): the same runs cost up to a fifth
more when the machine is shared; its 612 s outside ngspice's CPU over the
cores is what tests/test_fit.py's Python time (230 s) was set from.

The run before it, of 17b9c56 (issue 38: the library set, the limits, area,
the supply pads, the Yosys map and the whole timed paths), the same way on a
machine otherwise idle: green, 1384 passed, the pytest session 23 min 31 s
and the whole script 23.6 minutes (1414 s), 4662 fresh ngspice runs, 2077 s
of ngspice CPU in all processes (Liberty 613 of 625 runs, 347 s; whole paths
12 of 12, 29 s; every group within its count). The run before it, of 0085852 (issue
37), and the wall time each test file cost there:

A clean clone of 0085852 with ../shared beside it, an
empty HOME, `CI=true`, `bash .ci/run` pinned to 2 cores (`taskset -c 0,1`)
on a machine otherwise idle, 2026-12-18: green, 1248 passed, the pytest
session 27 min 27 s and the whole script 27.5 minutes (1650 s), 4756 fresh
ngspice runs, 2413 s of ngspice CPU in all processes. Each group kept to its
count (waveforms 1488 of 1520, transistor load checks 437 of 450, Liberty
719 of 735; the table the last test printed is in that run's report), and
its CPU a run came in under the ledger's (the transistor runs 1.63 s against
2.0), so the plan's 29.0 minutes hold with room. The wall time each test file
cost in that run (pytest's `--durations`, set-up of the session's fixtures
counted where a test first asks for them, ngspice included):

| test file | s on 2 cores |
|---|---:|
| `tests/test_corners.py` | 797 |
| `tests/test_liberty.py` | 218 |
| `tests/test_variants.py` | 151 |
| `tests/test_supplies.py` | 76 |
| `tests/test_spine.py` | 55 |
| `tests/test_faults.py` | 53 |
| `tests/test_gates_bite.py` | 50 |
| `tests/test_wave_reference.py` | 45 |
| `tests/test_steps.py` | 37 |
| `tests/test_gate_ends.py` | 35 |
| `tests/test_liberty_steps.py` | 29 |
| `tests/test_iq.py` | 19 |
| `tests/test_mutants.py` | 18 |
| `tests/test_batch.py` | 12 |
| `tests/test_receiver.py` | 11 |
| the other 20 files | 35 in all |

`tests/test_corners.py` carries the session's characterisation (it first
asks for the merged files), `tests/test_liberty.py` the Liberty runs. Both
workers stay busy through a batch: the processes go out dearest first, one
at a time (above, "How it runs").

**Time outside ngspice.** The report lists the test process's own CPU
(Python) per test file, the session's fixtures counted where a test first
asks for them. Issue 27 profiled the two files above a minute and made them
cheaper: each step probe's feature time is found exactly on ngspice's own
points (15 times less CPU than a grid as fine as its finest step), and the
kit's include search is made once a deck. The ledger's second term,
`CI_PYTHON_S`, is each file's wall time outside ngspice on 2 cores (a warm
cache, 21c6085): 369 s in all, `tests/test_corners.py` 89 s (it first asks
for the session's 10 merged files and 8 files at the kit's conditions: tables
reduced, files written, read back and scored, merged, each variant's Ku/Kd
solved for every playback row), `tests/test_gates_bite.py` 48 s (a scratch
copy's tests for each widened gate), `tests/test_supplies.py` 36 s (`make
ibis` twice and the CLI), `tests/test_spine.py` 31 s, every other file under
25 s.

**The benchmark** (`make bench`; it reports and gates nothing): `make -j3
ibis` at `IOVDD` in a fresh cache, its wall time against its floor (the
ngspice CPU over the cores); and with `SUITE_CACHE=` a test session's cache
folder (pytest's `--basetemp`, `cache0/`), the suite's runs and ngspice CPU
per group of decks (CI's ledger's groups, each run count beside the ledger's
count) against `reports/bench_baseline.json`, the suite before issue 27
(b3c3808, run on the same machine the same day: 4132 s in all processes; its
11 runs of synthetic test decks were filed as 'other').
Issue 27's first part (steps by count, converged waveforms, windows to the
DC level): 4741 s (1.15 of it). Its second part, the session of 2026-12-18 on
7 workers: 4008 s (0.97): the transistor load checks 0.70 (1923 s; their
half periods from the probe's own settling), their models 0.71, the
waveforms 1.39 (1323 s; batched, and still converged with a 40 ps probe run
each), the step probes 84 s and the proofs (the step study's sample, the 2 ps
bench) 252 s. Groups that did not change read 1.1 to 1.3 of the same runs in
the session before: CPU seconds on this shared machine move with its load,
so a ratio below 1.1 is within that noise. `make -j3 ibis` on 6 cores: 76 s
against a floor of 54 s at 1.8 V (1.42; 98 s before batching), 77 s against
53 s at 3.3 V (1.45; 86 s).

`make bench` also times `make -j2 liberty` at `IOVDD` on two cores
(`BENCH_CORES`, default the first two it may use; `taskset`), each time in a
fresh cache, first with `TAMPAD_JOBS` unset (the Makefile's own share, as a
user's make runs it) and then with `TAMPAD_JOBS=2` (as CI's `make test`
exports it). It reports the wall time against the floor (the ngspice CPU over
the 2 cores), and against the runs' own ngspice wall time over the 2 cores.
The second ratio leaves out what other processes took of those cores, so it
shows the time the schedule itself left a core idle. Issue 47 measured 1.34 at
2.1 V with one process per corner. Under `make -j2` each process got one
worker, so the fast corner ran alone at the end on one core. `make liberty` is
now one process for the three corners, its decks in one pool. Runs of
`python3 studies/bench.py --liberty 2.1 --cores 2,3` on this shared 8-core
machine, 2026-12-21, in copies of commit 7176e66 (with this working tree's
`studies/bench.py`) before and of 7176e66 with this working tree's
`Makefile`, `tampad/cli.py` and `studies/bench.py` after. The load is the
1-minute load average at the start and end of each run:

| | TAMPAD_JOBS unset | TAMPAD_JOBS=2 |
|---|---|---|
| before | 1.34 (load 6.0 -> 15.3), 1.33 (8.5 -> 5.5; own wall 1.30), 1.28 (1.9 -> 5.3; own wall 1.27) | 1.06 (3.1 -> 8.0), 1.15 (15.3 -> 17.1), 1.06 (5.5 -> 7.5), 1.06 (5.3 -> 5.1) |
| after | 1.13 (7.6 -> 14.0), 1.10 (9.5 -> 11.1; own wall 1.04), 1.07 (4.4 -> 4.2; 1.04), 1.07 (0.4 -> 4.7; 1.04) | 1.13 (14.0 -> 10.1), 1.10 (11.1 -> 9.6; 1.04), 1.06 (4.2 -> 5.4; 1.04), 1.05 (4.7 -> 2.0; 1.05) |

Before, with `TAMPAD_JOBS=2`, each of the two processes ran two workers, so
four ngspice runs shared the two cores (their wall time was 1.7 times their
CPU). That already read 1.06, so the gain is in the unset case: a user's
`make -j2 liberty` on two cores. After, the schedule leaves 4 % (the first
runs before the pool fills, each round's last batch and the last one, the
writing). The ratio of 1.1 is held at a load up to about 11. At a load of
8-14 the ratio read 1.13 (the first run, before the bench reported its own
wall). The floor moved between runs of the same decks, from 457 to 705 s of
CPU, with the machine's state. All 15 runs wrote the same three libraries,
byte for byte.

The run writes `reports/playback.md`: the worst error per measure per pad and
supply first, then the drive strengths, the Liberty comparison, the
driver-off bench, own-fixture replay, Ku/Kd extremes, peer-reader complaints,
the ngspice CPU and wall seconds, and last every row of every playback.

**Loads beyond the tests.** `studies/loads` holds 34 more loads (more caps and
lines, pulls of 120 Ω to 10 kΩ to either rail, mid-rail biases of 60 Ω to
500 Ω, VTT terminations). The fixtures and the thresholds were chosen on them
and on the tests' loads, at 1.8, 2.0, 2.5 and 3.3 V. `studies/unseen` holds
loads written after that, played once against the frozen rule
(`studies/unseen.py`, `reports/unseen.md`); an earlier such round found misses
that changed the rule, and the report says which. None of these run in CI.

### What CI plays, and `make verify`

CI's hour on 2 cores has no room for the whole matrix (every test load on
every driver in every corner is 216 transistor checks a supply), and the
rows still to build (use cases 2 and 3, whole timed paths, the extracted
netlists) need room in the same hour. So CI plays a fixed sample, a list
written in `tests/ci_sample.py` (never drawn by date, hash or count):

- at 1.8 V every test load plays on two drivers, at 3.3 V on one, the
  drivers and the corners turning, so that every load meets several corners
  and every driver every corner (58 and 52 cases, against 216 a supply in the
  whole matrix);
- every case the whole matrix measured beyond 80 % of its limit at those
  supplies (the full session of f579f65: 14 cases at 1.8 and 3.3 V, each
  named with its figure in `NEAR_LIMIT`), and every KNOWN_GAPS row's case;
- the cases other tests compare with (the min/max exchange, the faults and
  the refused load at 3.3 V);
- on every driver at each supply, a load of every variant the rule gives any
  test load there (`tests/test_supplies.py` holds it, and that every test
  load plays at each supply and the cases near their limit are in);
- `conftest.EXTRA` beside it: the supplies and study loads where KNOWN_GAPS
  rows were measured (the 4 mA pad at 2.5 and 2.8 V, the pull-down study
  load on the 30 mA pads at 1.8 V), each pad's three corners in the same
  batch as the session's own.

CI characterises every pad at 1.8 and 3.3 V and the drivers at the kit's own
slow and fast conditions (the kit medians), and `EXTRA`'s pads at their
supplies; the 2 ps waveform bench plays one corner a driver at 1.8 V, the
corners turning. Until issue 37 the session also characterised every pad at
2.5 V (for a sample of 12 loads) and at 2.2 V (`make ibis`): supplies that
added no check the others lack.

`make verify` plays the whole matrix outside CI, on every core of the
machine: every test load on every driver in every corner at 1.8, 2.5 and
3.3 V, `EXTRA` beside it and `EXTRA_VERIFY` (the 30 mA Out pad's pull-down
study load at 2.5 V min: CI holds the same load at 1.8 V, and would
characterise that pad at 2.5 V for this one case), the 2 ps bench on every
driver and corner at 1.8 and 3.3 V, the pin capacitances at the kit's three
conditions, and the whole step study (18 cases). It runs every test but CI's
ledger, holds every KNOWN_GAPS figure it measures exactly as CI holds its
own, and writes `reports/verify.md`: the run (commit, date, cores, fresh
runs, CPU), every row out of tolerance and the worst delay and slew of each
driver, supply and corner. `tests/test_verify_report.py` holds CI's figures
equal to that report's wherever CI plays the same case, and
`tests/test_gaps_held.py` fails on a KNOWN_GAPS figure row that neither CI
nor `make verify` measures. Today CI holds every playback row but one,
and every own-fixture, Liberty, LVS and IQ row; `make verify` holds the 30 mA
Out pad's 2.5 V pull-down row and the step study's row (CI plays 4 of its 18
cases); the CI CPU row is a benchmark's (`make bench`), never a timed
test's.

**KNOWN_GAPS.md** is the one list: every figure not met yet and every row of
the specification not yet built and proved. CI prints it first.

- A figure row records its measured value, signed (model minus transistor),
  to the digits it is written with, and is held to exactly that: worse fails,
  a changed sign fails, better fails until the row is updated, met fails until
  the row is removed. A playback row's id is
  `playback <pad> iovdd=<nominal> <measure>` at typ and
  `playback <pad> iovdd=<nominal> <corner> <measure>` at min and max.
- The specification's rows live in `../shared/spec-rows.md`; `make spec-rows`
  copies it to `tests/fixtures/spec-rows.md`, and `.ci/run` fails with one
  line when the two differ (a user's `make test` needs only the copy). Each id
  is either a KNOWN_GAPS.md row ("not built", and the issue that builds it) or
  named by the tests that prove it, with `@pytest.mark.proves("<id>")`;
  `tests/test_spec_rows.py` fails on an id that is neither, on one that is
  both (the row goes when its proving test lands), on a marker or row whose id
  the specification lacks, and when the table below differs from the markers.

### What proves each row of the specification

A test that names a row must prove it: fail when the row's figure or
property is wrong. These are all the markers today (the table is checked
against them).

| id | proving tests | what they prove |
|---|---|---|
| uc1.pads | tests/test_spine.py::test_playback_within_tolerance, tests/test_supplies.py::test_make_ibis_at_a_reduced_supply | `make ibis` at 1.8 V writes the five merged files and at 2.5 V the 4 mA pad's, lint clean, in all three corners; every driver played on CI's fixed sample at 1.8 and 3.3 V (every test load, every corner, every load class on every driver; `make verify`: every load on every driver in every corner at 1.8, 2.5 and 3.3 V), every table of every pad at each supply |
| uc1.files | tests/test_spine.py::test_generation_writes_lowercase_file_named_as_file_name, tests/test_corners.py::test_merged_columns_equal_the_single_corner_files, tests/test_corners.py::test_make_has_one_rule_per_pad_and_corner | one file per pad and corner named as its [File Name]; each merged column is its corner's file (equal at shared points, within 2 % of the I-V tolerance, 25 % at 100 points); make plans one rule per pad × corner and one merge per pad |
| uc1.driver-tables | tests/test_spine.py::test_playback_within_tolerance | [Pullup] (against VDD−Vout) and [Pulldown] played back as B-sources against the transistor pad, driver high and low, within max(5 %, 50 µA) at points never sampled |
| uc1.waveforms | tests/test_variants.py::test_each_variant_replays_its_own_fixtures | every variant's waveforms, std's 50 Ω to each rail among them, replayed into their own fixtures within 0.5 % |
| uc1.thresholds | tests/test_receiver.py::test_thresholds_catch_a_factor_of_two_and_a_swap, tests/test_receiver.py::test_thresholds_within_0v2_mv_of_a_fine_sweep, tests/test_spine.py::test_playback_within_tolerance | Vinl/Vinh of every column against an independent finer DC run within 2 mV; doubled, halved and exchanged fail; every receiving pad's in every corner within 0.2 mV of an independent 10 µV bench |
| uc1.corners | tests/test_spine.py::test_generation_writes_lowercase_file_named_as_file_name, tests/test_corners.py::test_columns_in_order_by_value, tests/test_corners.py::test_min_and_max_exchanged_fail_by_value, tests/test_spine.py::test_playback_within_tolerance | each corner's kit sections, supplies and temperature; currents and edges in min < typ < max order; every column played at its own corner; min and max exchanged fail by value |
| uc1.ranges | tests/test_spine.py::test_generation_writes_lowercase_file_named_as_file_name | [Voltage Range] and [Temperature Range] of each column: supplies × 0.9/1/1.1, 125/25/−40 °C |
| uc1.playback | tests/test_spine.py::test_playback_within_tolerance | every driver on CI's fixed sample at 1.8 and 3.3 V and `EXTRA` (`make verify`: the whole matrix), every corner: delays and 20–80 % slews within max(5 %, 2 ps), or a KNOWN_GAPS figure held exactly |
| uc1.iv | tests/test_spine.py::test_playback_within_tolerance | every I-V table of every pad and corner within max(5 %, 50 µA) half a step off the sampled grid |
| uc1.peer | tests/test_spine.py::test_peer_parser_reads_every_file | pyibis-ami reads each file's name, component, models and selector; complaints reported only |
| fault.pullup-pulldown | tests/test_faults.py::test_pullup_and_pulldown_exchanged | [Pullup] and [Pulldown] exchanged on both 30 mA pads: both I-V rows fail by value; clamps, thresholds and sense stay within tolerance |
| fault.ma-under-a | tests/test_faults.py::test_milliamps_under_an_amp_header | the default model's [Pulldown] × 1000: its I-V row fails by about 10^5 %; every other table's rows stay within tolerance |
| fault.rise-fall | tests/test_faults.py::test_rising_and_falling_exchanged | waveforms exchanged in every [Model]: each edge of every test load out of tolerance on its delay or slew, on [Rising Waveform] / [Falling Waveform] rows; I-V and thresholds within |
| fault.length | tests/test_faults.py::test_length_doubled_on_the_final_pulldown | the 16 mA model written (`tampad ibis --netlist`) from a copy of sg13g2_io.spi with the final pulldown's fingers 1.2 µm long, checked against the kit's pad: [Pulldown] and every falling edge fail; [Pullup], [POWER Clamp] and every rising delay pass |
| uc2.fit | tests/test_fit.py::test_every_entry_has_an_order_by_a_unique_minimum | every entry of every table of CI's fits (the In pad on the 37-point design in typ and max, the InOut pad in typ on the 5 × 5 grid) has an order of 1 to 6 chosen at a strictly lowest AICc by eq. (4); the orders, the runner-ups within 2 and the D–P pass rates per table in reports/fit.md |
| uc2.normality | tests/test_fit.py::test_every_entry_has_an_order_by_a_unique_minimum | D'Agostino–Pearson p-values of every entry's residuals, the pass rate at 5 % reported per table |
| uc2.synthetic | tests/test_fit.py::test_the_planted_order_in_45_of_50_seeds | the planted orders 2 and 4 of tests/cases/fit found in at least 45 of 50 seeds each (each miss reported with its AICc gap); a selector taking the maximum fails (tests/test_fit.py::test_a_selector_taking_the_maximum_fails) |
| uc2.heldout | tests/test_fit.py::test_every_table_at_every_held_out_point_within_its_limit, tests/test_fit.py::test_the_fits_ibis_plays_back_within_its_limit_at_each_held_out_point | every table of each CI fit at the three held-out points within max(5 %, 50 µA) of fresh ngspice runs there (waveforms 5 % of the swing at each phase, their crossings max(5 %, 2 ps)); the InOut fit's IBIS file played on FIT_LOADS beside the fresh transistor pad within max(5 %, 2 ps) of the fresh characterisation's own file |
| uc2.extrapolation | tests/test_fit.py::test_ibis_from_the_fit_flags_extrapolation | `tampad ibis --from-fit` beyond −40–125 °C or the fitted supplies writes the file and flags each reason on stderr and in [Notes]; inside, no flag |
| uc3.mc | tests/test_mc.py::test_tampad_mc_as_a_user_runs_it, tests/test_mc.py::test_every_sample_is_one_deck_with_its_seed_written_in, tests/test_mc.py::test_the_same_seed_gives_the_same_samples_to_the_bit_and_another_seed_others, tests/test_mc.py::test_the_samples_mean_against_an_independent_typ_run | `tampad mc` on CI's sample (MC_CI_SAMPLES of the 4 mA pad at 1.8 V; `make mc`: 100 a driver), one deck a sample holding both states' sweeps and the proxies, `.options seed=S+k` in each; the same seed twice in two fresh caches gives the same samples to the bit, another seed others, and a deck without its seed (tests/test_mc.py::test_a_deck_without_its_seed_fails_the_reproducibility_test, a patched copy) does not repeat; the samples' mean pulldown at three points within 1 % of one mos_tt .op each (drive_op.cir.j2) |
| uc3.split | tests/test_mc_split.py::test_the_planted_order_in_45_of_50_seeds, tests/test_mc_split.py::test_the_true_sigma_in_the_95_percent_interval_in_45_of_50_seeds, tests/test_mc.py::test_the_split_of_the_real_samples_is_reported_per_point | on tests/cases/mc (3 regressors, 100 samples, planted order 2, Gaussian noise of sigma 0.05, 50 seeds) the planted order found and the true sigma inside the 95 % chi-square interval in at least 45 of 50 seeds; every table point of CI's samples split, its order, its sigmas and its residual's p-value recorded and printed |
| uc3.normality | tests/test_mc_split.py::test_the_exponential_residual_flagged_and_the_gaussian_at_its_rate, tests/test_mc.py::test_the_split_of_the_real_samples_is_reported_per_point | D'Agostino–Pearson at 5 %: exponential planted noise flagged in at least 45 of 50 seeds, Gaussian in at most 5; the p-value of every table point's residual reported |
| uc3.widen | tests/test_mc.py::test_tampad_mc_as_a_user_runs_it, tests/test_mc.py::test_the_kits_corners_hold_the_process_spread, tests/test_mc.py::test_the_widened_file_holds_the_samples_quantiles | min and max of [Pulldown] and [Pullup] moved outward by 3 sigma of the random part at every point, typ untouched, [Notes] naming the seed, lint without errors; the kit's slow and fast sections more than 3 process sigma outside the samples at every point (the process part is inside the corners); the widened columns hold the samples' mean ∓ 3 sigma; the rule on unequal columns in both orders and the band at its edges (tests/test_mc.py) |
| uc3.histograms | tests/test_mc.py::test_every_comparison_gives_a_histogram | a PNG for every comparison of `tampad mc`: each table's residual over its sigma, each kit corner against the samples, the mean against the typ run |
| ci.fresh | tests/test_spine.py::test_models_are_written_afresh | the cache is this session's, every result and file written after it began |
| ci.playback | tests/test_spine.py::test_playback_within_tolerance | the IBIS models played back in ngspice beside the transistor netlist |
| ci.kit-median | tests/test_spine.py::test_kit_reference_delay, tests/test_corners.py::test_kit_reference_per_corner, tests/test_liberty.py::test_every_arc_written_meets_the_kits_median | median \|model − kit Liberty\| ≤ 25 % per pad and corner; every table of every Liberty arc written, per corner, at the kit's own conditions (the arcs left out held to their KNOWN_GAPS figures) |
| ci.sta | tests/test_liberty.py::test_opensta_and_yosys_read_every_library_written | OpenSTA reads every Liberty library written (the session's at 1.8 V and at the kit's conditions, and `samples/`), links the five pads and reports a path through each arc, with no warning or error line (tampad writes no SPEF or SDF); Yosys reads each |
| ci.yosys | tests/test_yosys_map.py::test_yosys_maps_the_padded_design_with_every_library_written | Yosys maps tests/cases/paths/padded.v (five flops behind the pads) with each library written (typ, slow and fast; synthetic records, the layout's footprints): the core onto the kit's standard cells, every port onto the pad the plan gives it (4 In, one of each Out pad, the InOut30mA both ways), the four supply pads placed by hand; no warning line; `stat -liberty`'s area equal to the standard cells' areas from the kit's library plus the pads' from the record |
| ci.arc-faults | tests/test_liberty.py::test_planted_writer_faults, tests/test_liberty.py::test_planted_pad_p2c_faults, tests/test_liberty.py::test_length_doubled_on_the_final_pulldown | cell_rise and cell_fall exchanged, a table in ps under a 1 ns unit, and the final pulldown's fingers twice as long; on the In pad's pad -> p2c, cell_rise and cell_fall exchanged and cell_rise written x 2 (typ and fast, through its negative delays): each caught by OpenSTA's value against the bench on the arc it touches (the tables it touches fail, the others pass) |
| fault.sense | tests/test_faults.py::test_polarity_inverting, tests/test_liberty.py::test_planted_writer_faults, tests/test_liberty.py::test_planted_pad_p2c_faults | IBIS Polarity Inverting fails every sense row by value; Liberty timing_sense negative_unate on c2p -> pad, and on the In pad's pad -> p2c, fails cell_rise and cell_fall by value |
| ci.nokit | tests/test_units.py::test_bad_requests_exit_nonzero, tests/test_units.py::test_unknown_kit_is_named | an unknown kit, called nokit, is refused in one line with exit 2 |
| ci.time | tests/test_ci_time.py::test_cis_own_ledger_plans_within_its_limit, tests/test_ci_time.py::test_the_whole_session_keeps_to_cis_ledger | CI's ledger plans its sample within issue 37's 30 minutes on 2 cores and the room it kept for the rows built since (16 minutes for use case 2) (counts by group, CPU a run measured, the Python time per file), and every session keeps to each group's count; the 2-core run named under "CI's ledger" ended inside the hour (38.0 minutes) |

**The peer reader** is pyibis-ami's parser, `pyibisami.ibis`. Its complaints
are printed and reported but never gated on. It reads the three-column
C_comp and ranges of the merged files without a complaint, but it skips
`[Model Spec]` and the waveform tables (it says "Skipped"), so it proves
nothing about V_fixture_min/max or the per-corner thresholds. The PyPI package named `pybis` is
an unrelated openBIS client, not an IBIS reader.

`samples/` holds the merged IBIS files written by `make ibis` at 1.8 V and
3.3 V (typ, min, max), for reading without running anything.
