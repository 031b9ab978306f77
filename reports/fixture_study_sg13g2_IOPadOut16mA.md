# Fixture study: which waveform pair fits which load

sg13g2_IOPadOut16mA, typ, iovdd 3.3, 2.5, 1.8 V. Written by studies/fixture_pairs.py; every number is a worst |error| (delay and 20-80 % slew of one edge, model vs transistor pad) over the class's loads and all supplies. Fixtures: R in Ohm to g (ground), v (VDD) or m (VDD/2); C1 adds C_fixture = 1 pF.

Classes are the rule's (tampad.variants.choose on each load's ngspice-measured figures); a load may change class with the supply. Pairs whose Ku or Kd leave -0.25..1.25 at any supply are not candidates: they reproduce their own fixtures but amplify any other load's difference.

## Summary (by hand, from the study below and a full-file check)

Reproduce the study with `PYTHONPATH=. TAMPAD_JOBS=4 python3 studies/fixture_pairs.py --pad sg13g2_IOPadOut16mA --detail reports/fixture_study_sg13g2_IOPadOut16mA.md 3.3 2.5 1.8`. It took 22 min with 4 jobs and about 27,000 ngspice runs. Rerunning it rewrites this file with the study part only: this summary is by hand, and the full-file check was run by an ad-hoc script kept out of the repo (it builds files with tampad.generate.build and its own list of variants, then calls tampad.check.run_loaded).

Worst |error| over the class's loads at 3.3, 2.5 and 1.8 V. "now" is the InOut30mA pair, which tampad wrote for this pad until commit e4d3bc1. That commit adopted the four per-pad pairs of the "file per-pad" column (variants.PAD_PAIRS), so the study output below already lists them as the pairs tampad uses. "best" is the best pair whose Ku/Kd stay within -0.25..1.25 at all three supplies.

The "study" columns come from the script below. The "file" columns come from the full-file check further down: every variant of the file, written and re-read, with the rule choosing for each load. "file now" is the file with the 30 mA pairs, including its fallback to 50g/50v for a pair whose Ku/Kd leave the bound. "file per-pad" has the four changed pairs. The last column compares "file now" with the best pair.

| class | edge | now | study worst | file now | best | study worst | file per-pad | gain > 1 pt |
|---|---|---|---|---|---|---|---|---|
| std | rise | 50g/50v | 0.18 % | 0.18 % | 50g/500v | 0.15 % | not changed | no (0.04) |
| std | fall | 50g/50v | 2.79 % | 2.79 % | 50g/25m | 1.33 % | not changed | yes (1.46) |
| light | rise | 200g/500g (Ku/Kd 0.32 out; file uses 50g/50v) | 1.04 % | 5.30 % | 50v/500g | 2.28 % | 2.28 % (50v/500g) | yes (3.02) |
| light | fall | 1000vC1/1e+06gC1 | 0.79 % | 0.83 % | 1000vC1/1e+06vC1 | 0.77 % | not changed | no (0.05) |
| line | rise | 50g/200g | 3.33 % | 3.32 % | 200v/500g | 2.66 % | not changed | no (0.66) |
| line | fall | 50v/1000gC1 | 3.49 % | 3.45 % | 50v/1000gC1 | 3.49 % | not changed | no (-0.05) |
| term50 | rise | 50v/50m | 0.72 % | 0.72 % | 100g/50m | 0.56 % | not changed | no (0.17) |
| term50 | fall | 100g/50m | 1.78 % | 1.79 % | 200g/50m | 1.18 % | not changed | no (0.61) |
| term100 | rise | 50g/75m | 0.32 % | 0.32 % | 50g/75m | 0.32 % | not changed | no (0.00) |
| term100 | fall | 50v/75m | 2.68 % | 2.68 % | 200g/100m | 2.03 % | not changed | no (0.65) |
| pullup | rise | 100g/75m | 1.72 % | 1.72 % | 100g/50m | 1.72 % | not changed | no (0.01) |
| pullup | fall | 50v/200v | 2.74 % | 2.72 % | 500vC1/1e+06gC1 | 2.01 % | not changed | no (0.70) |
| pulldown | rise | 100g/200g | 2.03 % | 2.03 % | 50g/200g | 1.61 % | not changed | no (0.42) |
| pulldown | fall | 50v/100g | 6.83 % | 6.84 % | 50g/75m | 3.01 % | 3.01 % (50g/75m) | yes (3.84) |
| pulldown_weak | rise | 50g/200g | 3.36 % | 3.35 % | 500gC1/1000gC1 | 2.19 % | 2.20 % (500gC1/1000gC1) | yes (1.16) |
| pulldown_weak | fall | 200v/200m | 5.68 % | 5.79 % | 50v/100g | 3.33 % | 3.34 % (50v/100g) | yes (2.46) |

A per-pad pair is worth more than 1 point for four edges. These are the falling edge of `pulldown` (3.8 points) and of `pulldown_weak` (2.5), the rising edge of `pulldown_weak` (1.2, with little Ku/Kd margin: -0.232 at 1.8 V), and the rising edge of `light` (3.0). The `light` gain holds at 1.8 V only, where today's pair falls back to 50g/50v. `std` fall would also gain more than 1 point, but `std` has to stay the standard 50 Ω pair. Every other class is already within 0.7 point of its best pair.

The per-pad file is still sound at 3.3, 2.5 and 1.8 V: it needs no fallback, every variant replays its own fixtures within 0.25 % against the limit of 0.5 %, and Ku/Kd stay within -0.232..1.174.

**pulldown220_3p at 3.3 V (pulldown, falling).** The full-file check below measures the 20-80 % fall slew at **+5.13 %** with the 30 mA pair, the same figure as the playback on tests/cases/loads. With 50g/75m it is **-1.70 %**, and the fall delay is +0.85 %, so the load passes under 4 % with a wide margin. At 2.5 V the fall slew goes from +4.37 % to -1.57 %. The other loads of the class, fall slew / fall delay in %, now -> 50g/75m:

| iovdd | pulldown120_3p | pulldown150_3p | pulldown220_3p |
|---|---|---|---|
| 3.3 | 6.84 / 1.00 -> 2.36 / 2.31 | 6.54 / 0.40 -> 1.14 / 1.81 | 5.13 / -0.59 -> -1.70 / 0.85 |
| 2.5 | 5.32 / 1.47 -> 0.73 / 2.99 | 5.16 / 0.99 -> 0.07 / 2.57 | 4.37 / -0.15 -> -1.57 / 1.30 |
| 1.8 | 3.14 / 1.78 -> -0.66 / 3.01 | 3.11 / 1.55 -> -1.09 / 2.79 | 2.68 / 0.89 -> -2.01 / 1.94 |

The fall slew improves on every load. The fall delay gets worse by 1.0 to 1.5 points, to at most 3.01 %. The rising edge stays the same. Today's pair also fails the two study loads pulldown120_3p and pulldown150_3p (6.84 % and 6.54 % at 3.3 V), which CI does not play.

Caveat: 50g/75m depends on the 250 Ω split. It misses by 4.8 % on pulldown270_2p and pulldown330_3p, by 7.0 % on pulldown470_3p and by 10.1 % on pulldown1k_3p, which are in the weak class. The runners-up behave the same way: 100g/50m reaches 3.57 % and 100g/75m 3.66 %. Five boundary loads not in the study (/tmp only: 110 Ω and 240 Ω with 3 pF and 10 pF, 260 Ω with 3 pF and 10 pF) were played with all four changes below:

- pulldown110_3p: 2.67 % worst, was 6.82 %.
- pulldown240_3p: 2.39 %, was 4.71 %.
- pulldown240_10p: 2.04 %.
- pulldown260_3p (pulldown_weak, 50v/100g): 4.29 % at 3.3 V and 3.77 % at 2.5 V, was 6.66 % and 4.99 %. This is the thinnest margin.
- pulldown260_10p: 2.13 %, was 5.80 %.

**Full-file check.** Every variant was written and re-read with tampad.ibis, then played on every study load by `tampad.check.run_loaded`, which also applies the rule. The loads left out below were skipped. The per-pad file changes four pairs:

- pulldown fall: 50g/75m
- pulldown_weak fall: 50v/100g
- pulldown_weak rise: 500gC1/1000gC1
- light rise: 50v/500g

Worst gated |error| over all 45-48 loads:

| iovdd | now | per-pad |
|---|---|---|
| 3.3 | 6.84 % (pulldown120_3p fall slew) | 2.98 % |
| 2.5 | 5.32 % (pulldown120_3p fall slew) | 2.99 % |
| 1.8 | 5.50 % (pulldown270_2p fall delay); light rise 5.30 % | 3.45 % (line class, unchanged) |

The study's own harness does not write and re-read the file, and it reads pulldown220_3p at 3.3 V 0.04 point lower (5.09 % against 5.13 %).

**light rise at 1.8 V.** 200g/500g leaves Ku/Kd 0.32 outside 0..1 on this pad at 1.8 V. The current generate.build then falls back to 50g/50v (`tampad.fallback.light.rising`), and lumped_0p5 and lumped_1p miss their rise slew by 5.30 % and 5.05 %. CI plays only 2.5 and 3.3 V, so it does not see this. 50v/500g stays in bounds, at 0.025 at most, and gives 0.33 % and 0.31 % there. At 2.5 and 3.3 V, though, it is 1.2 points worse than 200g/500g, which stays in bounds there: lumped_0p5 rise slew 2.28 % against 0.72 %. Choosing the pair per supply would keep both.

**Loads the check's pattern cannot serve on this pad.** Their transistor run has not settled before the next edge, so they are out of the scores:

- line40_2n_1p at 2.5 V: it still moves 1.8 % of its swing.
- At 1.8 V:
  - line40_2n_1p: 12 %.
  - lumped_25p: 0.7 %.
  - series15_line45_2p: 1.4 %.

The two lines ring: each is a 40-45 Ω line with a light far end. lumped_25p is a slow RC tail. None of these is a test load. Out30mA and Out4mA leave out the same two lines at 1.8 V; see their reports.

## Study output

Left out at iovdd 2.5 V: line40_2n_1p (deck 'transistor into line40_2n_1p: sg13g2_IOPadOut16mA typ iovdd=2.5 vdd=1.2 T=27': the probe rx of line40_2n_1p still moves 0.0331 V of a 1.89 V swing before the next edge: the load is slower than the check's pattern allows).

Left out at iovdd 1.8 V: line40_2n_1p (deck 'transistor into line40_2n_1p: sg13g2_IOPadOut16mA typ iovdd=1.8 vdd=1.2 T=27': the probe rx of line40_2n_1p still moves 0.167 V of a 1.36 V swing before the next edge: the load is slower than the check's pattern allows).

Left out at iovdd 1.8 V: lumped_25p (deck 'transistor into lumped_25p: sg13g2_IOPadOut16mA typ iovdd=1.8 vdd=1.2 T=27': the probe pad of lumped_25p still moves 0.0116 V of a 1.77 V swing before the next edge: the load is slower than the check's pattern allows).

Left out at iovdd 1.8 V: series15_line45_2p (deck 'transistor into series15_line45_2p: sg13g2_IOPadOut16mA typ iovdd=1.8 vdd=1.2 T=27': the probe rx of series15_line45_2p still moves 0.0227 V of a 1.63 V swing before the next edge: the load is slower than the check's pattern allows).

### std

Loads: line50_r50gnd, r50gnd_2p

- rise: best 50g/500v 0.15 %, 50g/200v 0.17 %, 50g/100v 0.18 %; tampad uses 50g/50v: 0.18 %

  | iovdd | load | 50g/50v | 50g/500v |
  |---|---|---|---|
  | 3.3 | line50_r50gnd | 0.13 % | 0.13 % |
  | 3.3 | r50gnd_2p | 0.18 % | 0.15 % |
  | 2.5 | line50_r50gnd | 0.09 % | 0.09 % |
  | 2.5 | r50gnd_2p | 0.14 % | 0.13 % |
  | 1.8 | line50_r50gnd | 0.11 % | 0.11 % |
  | 1.8 | r50gnd_2p | 0.13 % | 0.13 % |

- fall: best 50g/25m 1.33 %, 50g/50m 1.73 %, 50g/75m 2.47 %; tampad uses 50g/50v: 2.79 %

  | iovdd | load | 50g/50v | 50g/25m |
  |---|---|---|---|
  | 3.3 | line50_r50gnd | 0.05 % | 0.05 % |
  | 3.3 | r50gnd_2p | 2.79 % | 1.27 % |
  | 2.5 | line50_r50gnd | 0.06 % | 0.05 % |
  | 2.5 | r50gnd_2p | 1.70 % | 1.33 % |
  | 1.8 | line50_r50gnd | 0.06 % | 0.06 % |
  | 1.8 | r50gnd_2p | 0.95 % | 1.04 % |


### light

Loads: lumped_0p5, lumped_1p

- rise: best 50v/500g 2.28 %, 100g/200g 2.32 %, 200v/75m 2.33 %; tampad uses 50v/500g: 2.28 % (this pad's own pair; the 30 mA pad's 200g/500g: 1.04 % (Ku/Kd out of bounds))

  | iovdd | load | 50v/500g | 200g/500g |
  |---|---|---|---|
  | 3.3 | lumped_0p5 | 1.84 % | 0.74 % |
  | 3.3 | lumped_1p | 0.30 % | 0.65 % |
  | 2.5 | lumped_0p5 | 2.28 % | 0.70 % |
  | 2.5 | lumped_1p | 1.03 % | 1.04 % |
  | 1.8 | lumped_0p5 | 0.34 % | 0.58 % |
  | 1.8 | lumped_1p | 0.37 % | 0.53 % |

- fall: best 1000vC1/1e+06vC1 0.77 %, 1000vC1/1e+06gC1 0.79 %, 200v/500v 0.85 %; tampad uses 1000vC1/1e+06gC1: 0.79 %

  | iovdd | load | 1000vC1/1e+06gC1 | 1000vC1/1e+06vC1 |
  |---|---|---|---|
  | 3.3 | lumped_0p5 | 0.79 % | 0.77 % |
  | 3.3 | lumped_1p | 0.05 % | 0.06 % |
  | 2.5 | lumped_0p5 | 0.63 % | 0.62 % |
  | 2.5 | lumped_1p | 0.04 % | 0.05 % |
  | 1.8 | lumped_0p5 | 0.60 % | 0.58 % |
  | 1.8 | lumped_1p | 0.04 % | 0.05 % |


### line

Loads: line40_2n_1p, line50_5p, line50_series22_5p, line55_07n_6p, line65_1n_2p, line75_03n_3p, lumped_10p, lumped_12p, lumped_15p, lumped_25p, lumped_2p, lumped_3p, lumped_4p, lumped_7p, pulldown10k_8p, pulldown2k2_3p, pullup2k2_3p, pullup4k7_2p, series15_line45_2p, series33_line60_4p, split1k_3p, split680_5p

- rise: best 200v/500g 2.66 %, 500g/500v 2.67 %, 100v/500g 2.96 %; tampad uses 50g/200g: 3.33 %

  | iovdd | load | 50g/200g | 200v/500g |
  |---|---|---|---|
  | 3.3 | line40_2n_1p | 0.07 % | 0.29 % |
  | 3.3 | line50_5p | 0.57 % | 0.51 % |
  | 3.3 | line50_series22_5p | 0.96 % | 1.02 % |
  | 3.3 | line55_07n_6p | 1.46 % | 1.13 % |
  | 3.3 | line65_1n_2p | 1.18 % | 1.21 % |
  | 3.3 | line75_03n_3p | 2.21 % | 2.04 % |
  | 3.3 | lumped_10p | 2.06 % | 1.83 % |
  | 3.3 | lumped_12p | 1.85 % | 1.73 % |
  | 3.3 | lumped_15p | 1.58 % | 1.56 % |
  | 3.3 | lumped_25p | 0.98 % | 1.08 % |
  | 3.3 | lumped_2p | 0.95 % | 1.02 % |
  | 3.3 | lumped_3p | 1.62 % | 1.33 % |
  | 3.3 | lumped_4p | 2.04 % | 1.56 % |
  | 3.3 | lumped_7p | 2.30 % | 1.88 % |
  | 3.3 | pulldown10k_8p | 2.25 % | 1.89 % |
  | 3.3 | pulldown2k2_3p | 1.68 % | 1.28 % |
  | 3.3 | pullup2k2_3p | 1.06 % | 0.43 % |
  | 3.3 | pullup4k7_2p | 0.61 % | 0.35 % |
  | 3.3 | series15_line45_2p | 0.26 % | 0.37 % |
  | 3.3 | series33_line60_4p | 1.40 % | 1.04 % |
  | 3.3 | split1k_3p | 0.90 % | 0.61 % |
  | 3.3 | split680_5p | 1.51 % | 0.40 % |
  | 2.5 | line50_5p | 2.59 % | 1.57 % |
  | 2.5 | line50_series22_5p | 1.18 % | 1.21 % |
  | 2.5 | line55_07n_6p | 1.19 % | 1.42 % |
  | 2.5 | line65_1n_2p | 2.47 % | 0.42 % |
  | 2.5 | line75_03n_3p | 1.60 % | 1.33 % |
  | 2.5 | lumped_10p | 2.10 % | 1.91 % |
  | 2.5 | lumped_12p | 1.88 % | 1.77 % |
  | 2.5 | lumped_15p | 1.59 % | 1.55 % |
  | 2.5 | lumped_25p | 0.91 % | 0.96 % |
  | 2.5 | lumped_2p | 1.51 % | 0.36 % |
  | 2.5 | lumped_3p | 2.12 % | 1.22 % |
  | 2.5 | lumped_4p | 2.42 % | 1.68 % |
  | 2.5 | lumped_7p | 2.44 % | 2.04 % |
  | 2.5 | pulldown10k_8p | 2.35 % | 2.03 % |
  | 2.5 | pulldown2k2_3p | 2.18 % | 1.16 % |
  | 2.5 | pullup2k2_3p | 1.38 % | 0.31 % |
  | 2.5 | pullup4k7_2p | 1.04 % | 0.68 % |
  | 2.5 | series15_line45_2p | 0.72 % | 0.68 % |
  | 2.5 | series33_line60_4p | 1.04 % | 1.16 % |
  | 2.5 | split1k_3p | 1.19 % | 1.80 % |
  | 2.5 | split680_5p | 1.51 % | 0.82 % |
  | 1.8 | line50_5p | 2.04 % | 1.48 % |
  | 1.8 | line50_series22_5p | 2.32 % | 1.31 % |
  | 1.8 | line55_07n_6p | 0.92 % | 1.54 % |
  | 1.8 | line65_1n_2p | 0.84 % | 2.01 % |
  | 1.8 | line75_03n_3p | 2.93 % | 2.66 % |
  | 1.8 | lumped_10p | 2.17 % | 1.97 % |
  | 1.8 | lumped_12p | 1.90 % | 1.81 % |
  | 1.8 | lumped_15p | 1.59 % | 1.58 % |
  | 1.8 | lumped_2p | 3.07 % | 0.58 % |
  | 1.8 | lumped_3p | 3.24 % | 1.32 % |
  | 1.8 | lumped_4p | 3.21 % | 1.78 % |
  | 1.8 | lumped_7p | 2.68 % | 2.12 % |
  | 1.8 | pulldown10k_8p | 2.50 % | 2.09 % |
  | 1.8 | pulldown2k2_3p | 3.33 % | 1.22 % |
  | 1.8 | pullup2k2_3p | 2.41 % | 0.82 % |
  | 1.8 | pullup4k7_2p | 2.48 % | 0.80 % |
  | 1.8 | series33_line60_4p | 1.84 % | 2.45 % |
  | 1.8 | split1k_3p | 2.69 % | 2.51 % |
  | 1.8 | split680_5p | 2.47 % | 1.73 % |

- fall: best 50v/1000gC1 3.49 %, 100v/1000gC1 4.14 %, 200v/1000gC1 4.83 %; tampad uses 50v/1000gC1: 3.49 %

  | iovdd | load | 50v/1000gC1 |
  |---|---|---|
  | 3.3 | line40_2n_1p | 0.23 % |
  | 3.3 | line50_5p | 0.23 % |
  | 3.3 | line50_series22_5p | 0.42 % |
  | 3.3 | line55_07n_6p | 0.69 % |
  | 3.3 | line65_1n_2p | 0.96 % |
  | 3.3 | line75_03n_3p | 1.64 % |
  | 3.3 | lumped_10p | 1.32 % |
  | 3.3 | lumped_12p | 1.15 % |
  | 3.3 | lumped_15p | 0.94 % |
  | 3.3 | lumped_25p | 0.54 % |
  | 3.3 | lumped_2p | 1.38 % |
  | 3.3 | lumped_3p | 1.13 % |
  | 3.3 | lumped_4p | 1.23 % |
  | 3.3 | lumped_7p | 1.48 % |
  | 3.3 | pulldown10k_8p | 1.35 % |
  | 3.3 | pulldown2k2_3p | 0.29 % |
  | 3.3 | pullup2k2_3p | 1.14 % |
  | 3.3 | pullup4k7_2p | 1.31 % |
  | 3.3 | series15_line45_2p | 0.11 % |
  | 3.3 | series33_line60_4p | 0.31 % |
  | 3.3 | split1k_3p | 1.90 % |
  | 3.3 | split680_5p | 1.60 % |
  | 2.5 | line50_5p | 1.13 % |
  | 2.5 | line50_series22_5p | 1.20 % |
  | 2.5 | line55_07n_6p | 0.83 % |
  | 2.5 | line65_1n_2p | 1.02 % |
  | 2.5 | line75_03n_3p | 1.30 % |
  | 2.5 | lumped_10p | 1.68 % |
  | 2.5 | lumped_12p | 1.49 % |
  | 2.5 | lumped_15p | 1.23 % |
  | 2.5 | lumped_25p | 0.71 % |
  | 2.5 | lumped_2p | 2.14 % |
  | 2.5 | lumped_3p | 1.83 % |
  | 2.5 | lumped_4p | 1.85 % |
  | 2.5 | lumped_7p | 1.93 % |
  | 2.5 | pulldown10k_8p | 1.76 % |
  | 2.5 | pulldown2k2_3p | 0.27 % |
  | 2.5 | pullup2k2_3p | 1.85 % |
  | 2.5 | pullup4k7_2p | 2.09 % |
  | 2.5 | series15_line45_2p | 0.58 % |
  | 2.5 | series33_line60_4p | 0.56 % |
  | 2.5 | split1k_3p | 1.79 % |
  | 2.5 | split680_5p | 2.18 % |
  | 1.8 | line50_5p | 2.40 % |
  | 1.8 | line50_series22_5p | 1.26 % |
  | 1.8 | line55_07n_6p | 1.08 % |
  | 1.8 | line65_1n_2p | 1.53 % |
  | 1.8 | line75_03n_3p | 2.45 % |
  | 1.8 | lumped_10p | 2.09 % |
  | 1.8 | lumped_12p | 1.80 % |
  | 1.8 | lumped_15p | 1.47 % |
  | 1.8 | lumped_2p | 3.49 % |
  | 1.8 | lumped_3p | 3.12 % |
  | 1.8 | lumped_4p | 3.00 % |
  | 1.8 | lumped_7p | 2.59 % |
  | 1.8 | pulldown10k_8p | 2.32 % |
  | 1.8 | pulldown2k2_3p | 0.85 % |
  | 1.8 | pullup2k2_3p | 3.22 % |
  | 1.8 | pullup4k7_2p | 3.49 % |
  | 1.8 | series33_line60_4p | 0.75 % |
  | 1.8 | split1k_3p | 1.60 % |
  | 1.8 | split680_5p | 2.99 % |


### term50

Loads: line50_split100, split120_2nh, thevenin_100, vtt50_line, vtt60_line

- rise: best 100g/50m 0.56 %, 50g/50m 0.70 %, 100g/25m 0.71 %; tampad uses 50v/50m: 0.72 %

  | iovdd | load | 50v/50m | 100g/50m |
  |---|---|---|---|
  | 3.3 | line50_split100 | 0.02 % | 0.02 % |
  | 3.3 | split120_2nh | 0.26 % | 0.46 % |
  | 3.3 | thevenin_100 | 0.48 % | 0.39 % |
  | 3.3 | vtt50_line | 0.16 % | 0.15 % |
  | 3.3 | vtt60_line | 0.72 % | 0.56 % |
  | 2.5 | line50_split100 | 0.11 % | 0.11 % |
  | 2.5 | split120_2nh | 0.12 % | 0.15 % |
  | 2.5 | thevenin_100 | 0.32 % | 0.35 % |
  | 2.5 | vtt50_line | 0.10 % | 0.16 % |
  | 2.5 | vtt60_line | 0.19 % | 0.12 % |
  | 1.8 | line50_split100 | 0.32 % | 0.38 % |
  | 1.8 | split120_2nh | 0.08 % | 0.04 % |
  | 1.8 | thevenin_100 | 0.28 % | 0.29 % |
  | 1.8 | vtt50_line | 0.21 % | 0.24 % |
  | 1.8 | vtt60_line | 0.12 % | 0.15 % |

- fall: best 200g/50m 1.18 %, 100g/50m 1.78 %, 50g/50m 1.83 %; tampad uses 100g/50m: 1.78 %

  | iovdd | load | 100g/50m | 200g/50m |
  |---|---|---|---|
  | 3.3 | line50_split100 | 0.05 % | 0.05 % |
  | 3.3 | split120_2nh | 0.81 % | 0.59 % |
  | 3.3 | thevenin_100 | 0.34 % | 0.13 % |
  | 3.3 | vtt50_line | 0.05 % | 0.05 % |
  | 3.3 | vtt60_line | 1.78 % | 0.86 % |
  | 2.5 | line50_split100 | 0.03 % | 0.03 % |
  | 2.5 | split120_2nh | 0.72 % | 0.68 % |
  | 2.5 | thevenin_100 | 0.38 % | 0.23 % |
  | 2.5 | vtt50_line | 0.03 % | 0.03 % |
  | 2.5 | vtt60_line | 1.48 % | 1.18 % |
  | 1.8 | line50_split100 | 0.10 % | 0.08 % |
  | 1.8 | split120_2nh | 0.45 % | 0.48 % |
  | 1.8 | thevenin_100 | 0.32 % | 0.30 % |
  | 1.8 | vtt50_line | 0.25 % | 0.24 % |
  | 1.8 | vtt60_line | 0.65 % | 0.57 % |


### term100

Loads: split150_5p, split220_4p

- rise: best 50g/75m 0.32 %, 100g/75m 0.53 %, 100g/100m 0.60 %; tampad uses 50g/75m: 0.32 %

  | iovdd | load | 50g/75m |
  |---|---|---|
  | 3.3 | split150_5p | 0.32 % |
  | 3.3 | split220_4p | 0.28 % |
  | 2.5 | split150_5p | 0.26 % |
  | 2.5 | split220_4p | 0.20 % |
  | 1.8 | split150_5p | 0.29 % |
  | 1.8 | split220_4p | 0.08 % |

- fall: best 200g/100m 2.03 %, 50g/75m 2.19 %, 50v/50m 2.42 %; tampad uses 50v/75m: 2.68 %

  | iovdd | load | 50v/75m | 200g/100m |
  |---|---|---|---|
  | 3.3 | split150_5p | 2.68 % | 1.55 % |
  | 3.3 | split220_4p | 0.73 % | 0.83 % |
  | 2.5 | split150_5p | 2.01 % | 2.03 % |
  | 2.5 | split220_4p | 0.07 % | 1.00 % |
  | 1.8 | split150_5p | 1.08 % | 1.88 % |
  | 1.8 | split220_4p | 0.50 % | 1.00 % |


### pullup

Loads: pullup150_3p, pullup1k_3p, pullup1k_5p, pullup220_3p, pullup330_10p, pullup470_3p, pullup560_6p

- rise: best 100g/50m 1.72 %, 100g/75m 1.72 %, 50g/75m 1.79 %; tampad uses 100g/75m: 1.72 %

  | iovdd | load | 100g/75m | 100g/50m |
  |---|---|---|---|
  | 3.3 | pullup150_3p | 1.71 % | 0.99 % |
  | 3.3 | pullup1k_3p | 0.56 % | 0.73 % |
  | 3.3 | pullup1k_5p | 1.33 % | 1.38 % |
  | 3.3 | pullup220_3p | 0.55 % | 0.51 % |
  | 3.3 | pullup330_10p | 1.03 % | 1.00 % |
  | 3.3 | pullup470_3p | 0.76 % | 1.10 % |
  | 3.3 | pullup560_6p | 0.90 % | 0.92 % |
  | 2.5 | pullup150_3p | 1.72 % | 1.08 % |
  | 2.5 | pullup1k_3p | 0.88 % | 1.06 % |
  | 2.5 | pullup1k_5p | 1.64 % | 1.69 % |
  | 2.5 | pullup220_3p | 0.67 % | 0.18 % |
  | 2.5 | pullup330_10p | 1.24 % | 1.24 % |
  | 2.5 | pullup470_3p | 0.84 % | 1.18 % |
  | 2.5 | pullup560_6p | 1.17 % | 1.19 % |
  | 1.8 | pullup150_3p | 1.30 % | 0.86 % |
  | 1.8 | pullup1k_3p | 1.03 % | 1.25 % |
  | 1.8 | pullup1k_5p | 1.63 % | 1.72 % |
  | 1.8 | pullup220_3p | 0.97 % | 0.56 % |
  | 1.8 | pullup330_10p | 1.42 % | 1.50 % |
  | 1.8 | pullup470_3p | 0.59 % | 0.88 % |
  | 1.8 | pullup560_6p | 1.26 % | 1.32 % |

- fall: best 500vC1/1e+06gC1 2.01 %, 500vC1/1e+06vC1 2.03 %, 50v/500v 2.63 %; tampad uses 50v/200v: 2.74 %

  | iovdd | load | 50v/200v | 500vC1/1e+06gC1 |
  |---|---|---|---|
  | 3.3 | pullup150_3p | 0.55 % | 0.98 % |
  | 3.3 | pullup1k_3p | 0.63 % | 0.54 % |
  | 3.3 | pullup1k_5p | 0.99 % | 1.35 % |
  | 3.3 | pullup220_3p | 0.68 % | 0.65 % |
  | 3.3 | pullup330_10p | 1.35 % | 1.13 % |
  | 3.3 | pullup470_3p | 0.63 % | 0.47 % |
  | 3.3 | pullup560_6p | 1.20 % | 1.49 % |
  | 2.5 | pullup150_3p | 0.26 % | 1.69 % |
  | 2.5 | pullup1k_3p | 1.14 % | 0.41 % |
  | 2.5 | pullup1k_5p | 1.44 % | 1.05 % |
  | 2.5 | pullup220_3p | 0.65 % | 1.04 % |
  | 2.5 | pullup330_10p | 1.64 % | 0.99 % |
  | 2.5 | pullup470_3p | 1.06 % | 0.44 % |
  | 2.5 | pullup560_6p | 1.60 % | 1.13 % |
  | 1.8 | pullup150_3p | 0.36 % | 1.84 % |
  | 1.8 | pullup1k_3p | 2.74 % | 0.74 % |
  | 1.8 | pullup1k_5p | 2.57 % | 1.12 % |
  | 1.8 | pullup220_3p | 1.24 % | 2.01 % |
  | 1.8 | pullup330_10p | 2.45 % | 1.36 % |
  | 1.8 | pullup470_3p | 2.70 % | 0.73 % |
  | 1.8 | pullup560_6p | 2.57 % | 1.23 % |


### pulldown

Loads: pulldown120_3p, pulldown150_3p, pulldown220_3p

- rise: best 50g/200g 1.61 %, 100g/500gC1 1.74 %, 200g/500vC1 1.86 %; tampad uses 100g/200g: 2.03 %

  | iovdd | load | 100g/200g | 50g/200g |
  |---|---|---|---|
  | 3.3 | pulldown120_3p | 1.25 % | 1.12 % |
  | 3.3 | pulldown150_3p | 1.26 % | 1.17 % |
  | 3.3 | pulldown220_3p | 1.69 % | 1.61 % |
  | 2.5 | pulldown120_3p | 1.42 % | 0.37 % |
  | 2.5 | pulldown150_3p | 1.79 % | 1.01 % |
  | 2.5 | pulldown220_3p | 2.03 % | 1.58 % |
  | 1.8 | pulldown120_3p | 0.77 % | 0.18 % |
  | 1.8 | pulldown150_3p | 0.76 % | 0.20 % |
  | 1.8 | pulldown220_3p | 1.38 % | 1.12 % |

- fall: best 50g/75m 3.01 %, 100g/50m 3.57 %, 100g/75m 3.66 %; tampad uses 50g/75m: 3.01 % (this pad's own pair; the 30 mA pad's 50v/100g: 6.83 %)

  | iovdd | load | 50g/75m | 50v/100g |
  |---|---|---|---|
  | 3.3 | pulldown120_3p | 2.32 % | 6.83 % |
  | 3.3 | pulldown150_3p | 1.82 % | 6.51 % |
  | 3.3 | pulldown220_3p | 1.72 % | 5.09 % |
  | 2.5 | pulldown120_3p | 3.00 % | 5.32 % |
  | 2.5 | pulldown150_3p | 2.58 % | 5.16 % |
  | 2.5 | pulldown220_3p | 1.59 % | 4.36 % |
  | 1.8 | pulldown120_3p | 3.01 % | 3.13 % |
  | 1.8 | pulldown150_3p | 2.80 % | 3.07 % |
  | 1.8 | pulldown220_3p | 2.05 % | 2.63 % |


### pulldown_weak

Loads: pulldown1k_3p, pulldown270_2p, pulldown330_3p, pulldown470_3p, pulldown680_10p

- rise: best 500gC1/1000gC1 2.19 %, 100g/500gC1 2.27 %, 200g/500gC1 2.85 %; tampad uses 500gC1/1000gC1: 2.19 % (this pad's own pair; the 30 mA pad's 50g/200g: 3.36 %)

  | iovdd | load | 500gC1/1000gC1 | 50g/200g |
  |---|---|---|---|
  | 3.3 | pulldown1k_3p | 0.23 % | 1.72 % |
  | 3.3 | pulldown270_2p | 1.67 % | 1.30 % |
  | 3.3 | pulldown330_3p | 1.02 % | 1.80 % |
  | 3.3 | pulldown470_3p | 0.63 % | 1.77 % |
  | 3.3 | pulldown680_10p | 1.26 % | 2.10 % |
  | 2.5 | pulldown1k_3p | 0.16 % | 2.22 % |
  | 2.5 | pulldown270_2p | 2.19 % | 1.33 % |
  | 2.5 | pulldown330_3p | 1.00 % | 2.09 % |
  | 2.5 | pulldown470_3p | 0.32 % | 2.24 % |
  | 2.5 | pulldown680_10p | 1.17 % | 2.08 % |
  | 1.8 | pulldown1k_3p | 1.28 % | 3.36 % |
  | 1.8 | pulldown270_2p | 0.71 % | 1.41 % |
  | 1.8 | pulldown330_3p | 0.58 % | 2.46 % |
  | 1.8 | pulldown470_3p | 0.46 % | 3.16 % |
  | 1.8 | pulldown680_10p | 1.26 % | 2.00 % |

- fall: best 50v/100g 3.33 %, 50g/50v 3.41 %, 100v/150m 4.09 %; tampad uses 50v/100g: 3.33 % (this pad's own pair; the 30 mA pad's 200v/200m: 5.68 %)

  | iovdd | load | 50v/100g | 200v/200m |
  |---|---|---|---|
  | 3.3 | pulldown1k_3p | 1.79 % | 2.15 % |
  | 3.3 | pulldown270_2p | 2.62 % | 5.48 % |
  | 3.3 | pulldown330_3p | 2.98 % | 5.68 % |
  | 3.3 | pulldown470_3p | 1.63 % | 4.28 % |
  | 3.3 | pulldown680_10p | 0.49 % | 3.19 % |
  | 2.5 | pulldown1k_3p | 2.58 % | 2.18 % |
  | 2.5 | pulldown270_2p | 2.46 % | 4.06 % |
  | 2.5 | pulldown330_3p | 2.70 % | 4.62 % |
  | 2.5 | pulldown470_3p | 2.07 % | 3.52 % |
  | 2.5 | pulldown680_10p | 0.75 % | 3.39 % |
  | 1.8 | pulldown1k_3p | 3.33 % | 1.13 % |
  | 1.8 | pulldown270_2p | 1.38 % | 5.48 % |
  | 1.8 | pulldown330_3p | 1.87 % | 4.66 % |
  | 1.8 | pulldown470_3p | 1.60 % | 3.03 % |
  | 1.8 | pulldown680_10p | 1.07 % | 2.78 % |


