# tampad

```
make ibis IOVDD=3.3    # set-up, then IBIS files of the default pad at that supply into out/
make test              # set-up, then every check (what CI runs); prints KNOWN_GAPS.md and the report
```

Both commands install what they need first (`pip install -r requirements.txt`,
once). They need ngspice 45 on the PATH and the IHP SG13G2 kit under
`$PDK_ROOT` (tampad sets `PDK=ihp-sg13g2` for its own runs, whatever the shell
says).

tampad writes IBIS models of the IHP SG13G2 pad cells at the supply you choose,
from the kit's transistor netlist (`sg13g2_io.spi`) and device models, with
ngspice. It does not read datasheets or copy shipped tables. Every model is
checked by rebuilding it in ngspice from B-sources and driving loads beside
the transistor pad.

Today it covers `sg13g2_IOPadInOut30mA` at the typ corner. The other four pads,
the min/max corners, and `make` merging corners into typ/min/max columns come
in later issues. Asking for any of those today gets a clear refusal.

## Use

```
bin/tampad ibis --pad sg13g2_IOPadInOut30mA --corner typ --iovdd 2.5 [--vdd 1.2] [--temp 27] -o out/
bin/tampad check --ibis out/sg13g2_iopadinout30ma_typ.ibs --load tests/cases/loads/line50_5p.cir [--plots out/plots]
bin/tampad lint out/*.ibs
```

### `ibis`

`ibis` writes `out/<pad>_<corner>.ibs` in lower case, the same name as its
`[File Name]`. It holds one `[Model]` of Model_type I/O with:

- `[Pullup]` against VDD−Vout and `[Pulldown]` against Vout. These are the
  driver-on current minus the driver-off current (`c2p_en = 0`), so the clamps
  are not counted twice.
- `[GND Clamp]` and `[POWER Clamp]`, swept from −VDD to 2·VDD with the driver
  disabled. The GND clamp is the current that leaves through iovss; the POWER
  clamp is the rest.

  The voltages are picked from a 10 mV sweep wherever linear interpolation
  misses most, until it misses by less than 40 % of the check's tolerance. All
  four tables share the same voltages, at most 100 points each.
- `[Rising Waveform]` and `[Falling Waveform]` into 50 Ω to iovss and to iovdd.
  Time zero is the 50 % point of the c2p edge, a 25 ps ramp like the kit
  Liberty's 0.02 ns input transition, so the pre-driver delay is inside the
  waveforms. Each has at most 1000 points.
- `[Ramp]`: 20–80 %, rising into 50 Ω to ground and falling into 50 Ω to VDD.
- C_comp: the small-signal AC admittance of the pad with the driver disabled,
  biased at VDD/2 and measured at 10 MHz, so C = Im(Y)/2πf.
- Vinl/Vinh: the unity-gain points of the receiver's DC transfer from pad to
  p2c.
- Vmeas = VDD/2, plus `[Voltage Range]` and `[Temperature Range]`. Only the typ
  column is filled; min and max are NA.

`[Package]` is all zero because this is the bare die pad, and `[Notes]` says
so. `[Notes]` also records `tampad.vdd`, `tampad.corner` and the other facts
the checker needs to rebuild the test bench from the file alone.

### `check`

`check` reads the pad, supplies and temperature from the file. It plays the
model back as B-sources and drives each load with the model and with the
transistor pad, side by side. Each Ku(t)/Kd(t) pair is solved from that edge's
two waveforms as a 2×2 system; near a singular point the last solved values
are held.

It prints one row per measure:

- delay, from c2p at 50 % to the probe at 50 % of its own swing (first
  crossing);
- 20–80 % slew, rising and falling. These must be within max(5 %, 2 ps).
- DC current, driver high, low and disabled, at pad voltages half a sweep step
  off every point the tables were chosen from. These must be within
  max(5 %, 50 µA).

It exits 1 when any row is out of tolerance. With `--plots DIR` it also writes
an error histogram PNG for each comparison.

A load is any SPICE file that defines `.subckt load pad iovdd` (ground is node
0). A line `* tampad probe: NODE` measures at that node inside the load
instead of at the pad. Bad input gets one clear line on stderr and exit code 2,
and results already computed stay in the cache. Bad input means an unknown pad,
corner or kit, a supply or temperature outside what the devices stand, a broken
IBIS file, a load file with an error, or a failed ngspice run, which is named
by its deck.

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

The data flows one way: `kit` → `decks` (Jinja2 templates in
`tampad/templates/*.cir.j2`) → `ngspice` → `measure` → `tables` → `generate`
/ `ibis` → `playback` / `check`. `reference` reads the kit's Liberty in place,
and `lvs` runs the kit's KLayout LVS.

Runs go out over joblib worker processes, cores − 1 of them (all cores under
CI; set `TAMPAD_JOBS` to choose). Each run gets its own folder and one thread.

Results are cached in `.cache/tampad`, or `TAMPAD_CACHE`. The key is the deck
text plus a hash of every kit file the deck pulls in. A result is written
atomically, so an interrupted batch resumes where it stopped. The tests use a
fresh cache each session, so CI never reuses an old result.

## Tests and CI

`make test` runs pytest:

- generation at iovdd 2.5 V and 3.3 V;
- reading the files with tampad's own reader, plus line, name, number-format
  and table-size checks;
- the peer reader;
- playback on every load in `tests/cases/loads` at both supplies, and the I-V
  check;
- the kit reference: delay into 1–10 pF against the kit's
  `sg13g2_io_typ_1p2V_3p3V_25C.lib`, median |error| at most 25 %;
- the kit LVS;
- a planted fault: the rising and falling waveforms swapped, which must fail
  by value;
- unit tests of the reader, the loads, the runner and Ku/Kd.

The run writes `reports/spine.md` with the figures and the ngspice CPU and wall
seconds.

**KNOWN_GAPS.md** is the one list of figures not yet met. Each of its rows is
held to its measured value: the figure may get better, never worse. A row whose
figure is now met fails the tests until the row is removed. The only tests
allowed to stand aside are those that need a kit that is not installed; they
are reported as `nokit`.

**The peer reader** is pyibis-ami's parser, `pyibisami.ibis`. Its complaints
are printed and reported but never gated on. The PyPI package named `pybis` is
an unrelated openBIS client, not an IBIS reader.

`samples/` holds IBIS files written by `make ibis` at 3.3 V and 2.5 V, for
reading without running anything.
