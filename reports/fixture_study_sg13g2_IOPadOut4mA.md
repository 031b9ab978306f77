# Fixture study: which waveform pair fits which load

sg13g2_IOPadOut4mA, typ, iovdd 3.3, 2.5, 1.8 V. Written by studies/fixture_pairs.py; every number is a worst |error| (delay and 20-80 % slew of one edge, model vs transistor pad) over the class's loads and all supplies. Fixtures: R in Ohm to g (ground), v (VDD) or m (VDD/2); C1 adds C_fixture = 1 pF.

Classes are the rule's (tampad.variants.choose on each load's ngspice-measured figures); a load may change class with the supply. Pairs whose Ku or Kd leave -0.25..1.25 at any supply are not candidates: they reproduce their own fixtures but amplify any other load's difference.

## What tampad uses (tampad.models.variants.PAD_PAIRS)

The seven changes proposed below, except where the variant then missed its own
fixtures by more than 0.5 % (checked at 1.8, 2.5 and 3.3 V, 25 C): light
rising (500gC1/1000vC1 missed 1000vC1 by 0.53 % at 1.8 V; 500g/500v missed
500v by 1.6 %) keeps the standard-pair fallback; pulldown falling takes
100g/50m and pulldown_weak falling 200g/50m (the 25m pairs missed 25m by
0.52 % at 3.3 V). The three edges without a candidate get their own too:
pullup falling 50v/1000gC1, pulldown rising 50g/200m (50g/500v missed by
1.6 %), pulldown_weak rising 200g/75m. With these, every test load passes at
2.5 and 3.3 V but line65_1n_2p's fall delay at 2.5 V (KNOWN_GAPS.md (b)), and
every variant replays its own fixtures within 0.41 %.

## Summary (by hand, from the study below and a full-file check)

Reproduce with `PYTHONPATH=. TAMPAD_JOBS=4 python3 studies/fixture_pairs.py --pad sg13g2_IOPadOut4mA --detail reports/fixture_study_sg13g2_IOPadOut4mA.md 3.3 2.5 1.8`. Rerunning it rewrites this file with the study part only. The full-file check was the same ad-hoc one as for Out16mA: every variant written and re-read, and the rule choosing for each load.

Worst |error| over the class's loads at 3.3, 2.5 and 1.8 V. The column headings are the same as in the Out16mA report. "file now" is what tampad writes today. Six of its sixteen edge pairs leave Ku/Kd -0.25..1.25 on this weak pad at every supply, so those edges fall back to 50g/50v. "file per-pad" has the seven changed pairs.

| class | edge | now | study worst | file now | best | study worst | file per-pad | gain > 1 pt |
|---|---|---|---|---|---|---|---|---|
| std | rise | 50g/50v | 1.29 % | 1.27 % | 50g/500vC1 | 0.90 % | not changed | no (0.36) |
| std | fall | 50g/50v | 2.22 % | 2.22 % | 50g/500gC1 | 0.94 % | not changed | yes (1.28) |
| light | rise | 200g/500g (Ku/Kd 1.66 out; file uses 50g/50v) | 1.97 % | 3.79 % | 500gC1/1000vC1 | 1.07 % | 1.07 % (500gC1/1000vC1) | yes (2.72) |
| light | fall | 1000vC1/1e+06gC1 (Ku/Kd 0.52 out; file uses 50g/50v) | 2.08 % | 2.30 % | 50v/1000gC1 | 0.57 % | 0.57 % (50v/1000gC1) | yes (1.73) |
| line | rise | 50g/200g (Ku/Kd 1.51 out; file uses 50g/50v) | 5.49 % | 4.88 % | 500g/150m | 1.87 % | 1.87 % (500g/150m) | yes (3.01) |
| line | fall | 50v/1000gC1 | 8.48 % | 8.48 % | 150m/500vC1 | 1.40 % | 1.35 % (150m/500vC1) | yes (7.08) |
| term50 | rise | 50v/50m | 0.80 % | 0.80 % | 50v/25m | 0.44 % | not changed | no (0.36) |
| term50 | fall | 100g/50m | 1.55 % | 1.55 % | 100g/50m | 1.55 % | not changed | no (-0.00) |
| term100 | rise | 50g/75m | 0.55 % | 0.55 % | 100g/50m | 0.28 % | not changed | no (0.27) |
| term100 | fall | 50v/75m | 0.93 % | 0.92 % | 200v/25m | 0.38 % | not changed | no (0.54) |
| pullup | rise | 100g/75m | 7.39 % | 7.39 % | 100v/25m | 1.52 % | 1.52 % (100v/25m) | yes (5.87) |
| pullup | fall | 50v/200v (Ku/Kd 2.15 out; file uses 50g/50v) | 1.08 % | 1.03 % | 50v/1000gC1 | 0.74 % | not changed | no (0.29) |
| pulldown | rise | 100g/200g (Ku/Kd 1.07 out; file uses 50g/50v) | 0.59 % | 0.73 % | 50g/500vC1 | 0.41 % | not changed | no (0.32) |
| pulldown | fall | 50v/100g | 2.55 % | 2.56 % | 100g/25m | 1.16 % | 1.17 % (100g/25m) | yes (1.40) |
| pulldown_weak | rise | 50g/200g (Ku/Kd 1.51 out; file uses 50g/50v) | 1.32 % | 1.47 % | 500gC1/1000vC1 | 0.88 % | not changed | no (0.59) |
| pulldown_weak | fall | 200v/200m | 3.07 % | 3.03 % | 200g/25m | 1.21 % | 1.19 % (200g/25m) | yes (1.82) |

A per-pad pair gains more than 1 point on seven edges:

- line fall: 8.48 -> 1.35 %
- pullup rise: 7.39 -> 1.52 %
- line rise: 4.88 -> 1.87 %
- light rise: 3.79 -> 1.07 %
- pulldown_weak fall: 3.03 -> 1.19 %
- light fall: 2.30 -> 0.57 %
- pulldown fall: 2.56 -> 1.17 %

Today's figures above 5 % are all on study loads, not on CI's test loads:

- series33_line60_4p at 2.5 V (line, rx fall slew): 8.48 %.
- pullup150_3p at 1.8 V (pullup, rise slew): 7.39 %.

With all seven changes, the worst gated row over all loads is 2.22 % at 3.3 V, 1.81 % at 2.5 V and 1.87 % at 1.8 V. Today it is 3.23, 8.48 and 7.39 %. The per-pad file still falls back for three edges (pullup fall, pulldown rise, pulldown_weak rise), at a cost of 0.3 to 0.6 point.

One own-fixture replay fails at 1.8 V: the proposed light rise pair 500gC1/1000vC1 misses its 1 kΩ-to-VDD, 1 pF fixture by +0.53 % (the limit is 0.5 %). Another light pair would be needed there. Every other replay is within 0.4 %.

**Temperature.** The study and this check run at 27 °C, as the brief says. The `bin/tampad ibis` default is now 25 °C, and the KNOWN_GAPS rows (b) were measured there: line50_5p at 3.3 V, fall slew -6.42 %, which the CLI reproduces at 25 °C. At 27 °C the same loads give +0.38 % on line50_5p and +0.08 % on line65_1n_2p's fall delay at 2.5 V. This bears out KNOWN_GAPS' own explanation: a ripple on a plateau decides the figure, so 2 °C moves it from 0.4 % to 6.4 %.

**Loads left out.** These transistor runs had not settled before the next edge:

- line40_2n_1p at every supply, moving 0.8-3.6 % of its swing.
- series15_line45_2p at every supply, moving 0.9-2.1 %.

vtt60_line at 2.5 V stopped in ngspice with "Timestep too small" at 83 ns, in the steady state. None of these is a CI test load.

Many model playbacks of other pairs into small caps also stopped on "Timestep too small" and score as failed. None of them is a pair shown here.

## Study output

Left out at iovdd 3.3 V: line40_2n_1p (deck 'transistor into line40_2n_1p: sg13g2_IOPadOut4mA typ iovdd=3.3 vdd=1.2 T=27': the probe rx of line40_2n_1p still moves 0.0221 V of a 2.85 V swing before the next edge: the load is slower than the check's pattern allows).

Left out at iovdd 3.3 V: series15_line45_2p (deck 'transistor into series15_line45_2p: sg13g2_IOPadOut4mA typ iovdd=3.3 vdd=1.2 T=27': the probe rx of series15_line45_2p still moves 0.0346 V of a 3.2 V swing before the next edge: the load is slower than the check's pattern allows).

Left out at iovdd 2.5 V: line40_2n_1p (deck 'transistor into line40_2n_1p: sg13g2_IOPadOut4mA typ iovdd=2.5 vdd=1.2 T=27': the probe rx of line40_2n_1p still moves 0.0254 V of a 2.09 V swing before the next edge: the load is slower than the check's pattern allows).

Left out at iovdd 2.5 V: series15_line45_2p (deck 'transistor into series15_line45_2p: sg13g2_IOPadOut4mA typ iovdd=2.5 vdd=1.2 T=27': the probe rx of series15_line45_2p still moves 0.0224 V of a 2.4 V swing before the next edge: the load is slower than the check's pattern allows).

Left out at iovdd 2.5 V: vtt60_line (the transistor run into vtt60_line failed in ngspice; tampad.check would stop on it too).

Left out at iovdd 1.8 V: line40_2n_1p (deck 'transistor into line40_2n_1p: sg13g2_IOPadOut4mA typ iovdd=1.8 vdd=1.2 T=27': the probe rx of line40_2n_1p still moves 0.0508 V of a 1.43 V swing before the next edge: the load is slower than the check's pattern allows).

Left out at iovdd 1.8 V: series15_line45_2p (deck 'transistor into series15_line45_2p: sg13g2_IOPadOut4mA typ iovdd=1.8 vdd=1.2 T=27': the probe rx of series15_line45_2p still moves 0.0354 V of a 1.7 V swing before the next edge: the load is slower than the check's pattern allows).

### std

Loads: line50_r50gnd, r50gnd_2p

- rise: best 50g/500vC1 0.90 %, 50g/500v 1.01 %, 50g/200m 1.02 %; tampad uses 50g/50v: 1.29 %

  | iovdd | load | 50g/50v | 50g/500vC1 |
  |---|---|---|---|
  | 3.3 | line50_r50gnd | 0.17 % | 0.17 % |
  | 3.3 | r50gnd_2p | 1.29 % | 0.90 % |
  | 2.5 | line50_r50gnd | 0.12 % | 0.12 % |
  | 2.5 | r50gnd_2p | 1.15 % | 0.81 % |
  | 1.8 | line50_r50gnd | 0.19 % | 0.19 % |
  | 1.8 | r50gnd_2p | 0.81 % | 0.60 % |

- fall: best 50g/500gC1 0.94 %, 50g/25m 1.20 %, 50g/1000gC1 1.26 %; tampad uses 50g/50v: 2.22 %

  | iovdd | load | 50g/50v | 50g/500gC1 |
  |---|---|---|---|
  | 3.3 | line50_r50gnd | 0.07 % | 0.23 % |
  | 3.3 | r50gnd_2p | 2.22 % | 0.91 % |
  | 2.5 | line50_r50gnd | 0.07 % | 0.07 % |
  | 2.5 | r50gnd_2p | 1.81 % | 0.84 % |
  | 1.8 | line50_r50gnd | 0.08 % | 0.05 % |
  | 1.8 | r50gnd_2p | 1.48 % | 0.94 % |


### light

Loads: lumped_0p5

- rise: best 500gC1/1000vC1 1.07 %, 1000gC1/1000vC1 1.16 %, 100g/1000vC1 1.22 %; tampad uses 200g/500g: 1.97 % (its Ku/Kd leave -0.25..1.25, by 1.66: not a candidate, and tampad's file falls back to 50g/50v)

  | iovdd | load | 200g/500g | 500gC1/1000vC1 |
  |---|---|---|---|
  | 1.8 | lumped_0p5 | 1.97 % | 1.07 % |

- fall: best 50v/1000gC1 0.57 %, 500vC1/1000gC1 0.58 %, 100v/1000gC1 0.67 %; tampad uses 1000vC1/1e+06gC1: 2.08 % (its Ku/Kd leave -0.25..1.25, by 0.52: not a candidate, and tampad's file falls back to 50g/50v)

  | iovdd | load | 1000vC1/1e+06gC1 | 50v/1000gC1 |
  |---|---|---|---|
  | 1.8 | lumped_0p5 | 2.08 % | 0.57 % |


### line

Loads: line50_5p, line50_series22_5p, line55_07n_6p, line65_1n_2p, line75_03n_3p, lumped_0p5, lumped_10p, lumped_12p, lumped_15p, lumped_1p, lumped_25p, lumped_2p, lumped_3p, lumped_4p, lumped_7p, pulldown10k_8p, pulldown2k2_3p, pullup2k2_3p, pullup4k7_2p, series33_line60_4p, split1k_3p, split680_5p

- rise: best 500g/150m 1.87 %, 500g/200m 1.88 %, 150m/500gC1 3.87 %; tampad uses 50g/200g: 5.49 % (its Ku/Kd leave -0.25..1.25, by 1.51: not a candidate, and tampad's file falls back to 50g/50v)

  | iovdd | load | 50g/200g | 500g/150m |
  |---|---|---|---|
  | 3.3 | line50_5p | 0.12 % | 1.01 % |
  | 3.3 | line50_series22_5p | 0.13 % | 0.85 % |
  | 3.3 | line55_07n_6p | 0.14 % | 0.72 % |
  | 3.3 | line65_1n_2p | 0.67 % | 0.59 % |
  | 3.3 | line75_03n_3p | 0.80 % | 0.39 % |
  | 3.3 | lumped_0p5 | 1.44 % | 0.79 % |
  | 3.3 | lumped_10p | 0.19 % | 1.14 % |
  | 3.3 | lumped_12p | 0.15 % | 1.08 % |
  | 3.3 | lumped_15p | 0.11 % | 1.03 % |
  | 3.3 | lumped_1p | 1.84 % | 1.07 % |
  | 3.3 | lumped_25p | 0.03 % | 0.92 % |
  | 3.3 | lumped_2p | 1.31 % | 1.65 % |
  | 3.3 | lumped_3p | 0.90 % | 1.67 % |
  | 3.3 | lumped_4p | 0.65 % | 1.55 % |
  | 3.3 | lumped_7p | 0.32 % | 1.26 % |
  | 3.3 | pulldown10k_8p | 0.28 % | 1.24 % |
  | 3.3 | pulldown2k2_3p | 0.78 % | 1.50 % |
  | 3.3 | pullup2k2_3p | 0.89 % | 1.30 % |
  | 3.3 | pullup4k7_2p | 1.24 % | 1.27 % |
  | 3.3 | series33_line60_4p | 0.22 % | 0.45 % |
  | 3.3 | split1k_3p | 1.09 % | 0.40 % |
  | 3.3 | split680_5p | 1.26 % | 0.47 % |
  | 2.5 | line50_5p | 0.07 % | 0.26 % |
  | 2.5 | line50_series22_5p | 0.06 % | 0.25 % |
  | 2.5 | line55_07n_6p | 0.71 % | 0.88 % |
  | 2.5 | line65_1n_2p | 0.12 % | 0.71 % |
  | 2.5 | line75_03n_3p | 0.54 % | 0.20 % |
  | 2.5 | lumped_0p5 | 1.89 % | 1.54 % |
  | 2.5 | lumped_10p | 0.18 % | 0.44 % |
  | 2.5 | lumped_12p | 0.13 % | 0.38 % |
  | 2.5 | lumped_15p | 0.09 % | 0.32 % |
  | 2.5 | lumped_1p | 1.92 % | 1.24 % |
  | 2.5 | lumped_25p | 0.04 % | 0.22 % |
  | 2.5 | lumped_2p | 1.22 % | 1.05 % |
  | 2.5 | lumped_3p | 0.82 % | 0.80 % |
  | 2.5 | lumped_4p | 0.59 % | 0.72 % |
  | 2.5 | lumped_7p | 0.29 % | 0.55 % |
  | 2.5 | pulldown10k_8p | 0.24 % | 0.50 % |
  | 2.5 | pulldown2k2_3p | 0.70 % | 0.88 % |
  | 2.5 | pullup2k2_3p | 0.85 % | 0.70 % |
  | 2.5 | pullup4k7_2p | 1.18 % | 0.89 % |
  | 2.5 | series33_line60_4p | 0.19 % | 0.43 % |
  | 2.5 | split1k_3p | 1.57 % | 0.19 % |
  | 2.5 | split680_5p | 1.69 % | 0.24 % |
  | 1.8 | line50_5p | 0.26 % | 0.14 % |
  | 1.8 | line50_series22_5p | 0.40 % | 0.20 % |
  | 1.8 | line55_07n_6p | 0.23 % | 0.02 % |
  | 1.8 | line65_1n_2p | 4.72 % | 0.14 % |
  | 1.8 | line75_03n_3p | 1.07 % | 0.48 % |
  | 1.8 | lumped_10p | 0.25 % | 0.25 % |
  | 1.8 | lumped_12p | 0.21 % | 0.24 % |
  | 1.8 | lumped_15p | 0.17 % | 0.24 % |
  | 1.8 | lumped_1p | 2.01 % | 1.87 % |
  | 1.8 | lumped_25p | 0.08 % | 0.24 % |
  | 1.8 | lumped_2p | 1.18 % | 1.06 % |
  | 1.8 | lumped_3p | 0.80 % | 0.69 % |
  | 1.8 | lumped_4p | 0.61 % | 0.50 % |
  | 1.8 | lumped_7p | 0.35 % | 0.25 % |
  | 1.8 | pulldown10k_8p | 0.28 % | 0.25 % |
  | 1.8 | pulldown2k2_3p | 0.66 % | 0.57 % |
  | 1.8 | pullup2k2_3p | 3.71 % | 0.82 % |
  | 1.8 | pullup4k7_2p | 1.81 % | 1.09 % |
  | 1.8 | series33_line60_4p | 0.08 % | 0.10 % |
  | 1.8 | split1k_3p | 4.85 % | 0.32 % |
  | 1.8 | split680_5p | 5.49 % | 0.12 % |

- fall: best 150m/500vC1 1.40 %, 100m/500vC1 1.81 %, 75m/500vC1 2.68 %; tampad uses 50v/1000gC1: 8.48 %

  | iovdd | load | 50v/1000gC1 | 150m/500vC1 |
  |---|---|---|---|
  | 3.3 | line50_5p | 0.38 % | 0.96 % |
  | 3.3 | line50_series22_5p | 0.32 % | 0.50 % |
  | 3.3 | line55_07n_6p | 0.15 % | 0.44 % |
  | 3.3 | line65_1n_2p | 0.23 % | 0.09 % |
  | 3.3 | line75_03n_3p | 1.14 % | 0.96 % |
  | 3.3 | lumped_0p5 | 0.31 % | 0.21 % |
  | 3.3 | lumped_10p | 0.12 % | 1.02 % |
  | 3.3 | lumped_12p | 0.10 % | 1.02 % |
  | 3.3 | lumped_15p | 0.08 % | 1.01 % |
  | 3.3 | lumped_1p | 0.57 % | 0.44 % |
  | 3.3 | lumped_25p | 0.05 % | 0.96 % |
  | 3.3 | lumped_2p | 0.51 % | 0.67 % |
  | 3.3 | lumped_3p | 0.42 % | 0.87 % |
  | 3.3 | lumped_4p | 0.32 % | 0.96 % |
  | 3.3 | lumped_7p | 0.17 % | 1.02 % |
  | 3.3 | pulldown10k_8p | 0.07 % | 0.78 % |
  | 3.3 | pulldown2k2_3p | 0.18 % | 0.24 % |
  | 3.3 | pullup2k2_3p | 0.41 % | 0.91 % |
  | 3.3 | pullup4k7_2p | 0.51 % | 0.68 % |
  | 3.3 | series33_line60_4p | 0.49 % | 0.32 % |
  | 3.3 | split1k_3p | 0.54 % | 0.21 % |
  | 3.3 | split680_5p | 0.39 % | 0.36 % |
  | 2.5 | line50_5p | 0.49 % | 0.60 % |
  | 2.5 | line50_series22_5p | 0.23 % | 0.29 % |
  | 2.5 | line55_07n_6p | 0.26 % | 0.31 % |
  | 2.5 | line65_1n_2p | 0.28 % | 0.11 % |
  | 2.5 | line75_03n_3p | 0.37 % | 0.74 % |
  | 2.5 | lumped_0p5 | 0.24 % | 1.25 % |
  | 2.5 | lumped_10p | 0.18 % | 0.52 % |
  | 2.5 | lumped_12p | 0.15 % | 0.49 % |
  | 2.5 | lumped_15p | 0.12 % | 0.44 % |
  | 2.5 | lumped_1p | 0.34 % | 1.14 % |
  | 2.5 | lumped_25p | 0.08 % | 0.34 % |
  | 2.5 | lumped_2p | 0.48 % | 0.43 % |
  | 2.5 | lumped_3p | 0.36 % | 0.58 % |
  | 2.5 | lumped_4p | 0.36 % | 0.62 % |
  | 2.5 | lumped_7p | 0.25 % | 0.59 % |
  | 2.5 | pulldown10k_8p | 0.23 % | 0.33 % |
  | 2.5 | pulldown2k2_3p | 0.17 % | 0.43 % |
  | 2.5 | pullup2k2_3p | 0.33 % | 0.68 % |
  | 2.5 | pullup4k7_2p | 0.49 % | 0.48 % |
  | 2.5 | series33_line60_4p | 8.48 % | 0.40 % |
  | 2.5 | split1k_3p | 0.46 % | 0.34 % |
  | 2.5 | split680_5p | 0.30 % | 0.34 % |
  | 1.8 | line50_5p | 1.14 % | 0.69 % |
  | 1.8 | line50_series22_5p | 1.33 % | 0.07 % |
  | 1.8 | line55_07n_6p | 0.28 % | 0.24 % |
  | 1.8 | line65_1n_2p | 1.27 % | 1.13 % |
  | 1.8 | line75_03n_3p | 0.41 % | 0.92 % |
  | 1.8 | lumped_10p | 0.12 % | 0.35 % |
  | 1.8 | lumped_12p | 0.09 % | 0.33 % |
  | 1.8 | lumped_15p | 0.06 % | 0.31 % |
  | 1.8 | lumped_1p | 0.52 % | 1.40 % |
  | 1.8 | lumped_25p | 0.06 % | 0.26 % |
  | 1.8 | lumped_2p | 0.57 % | 0.61 % |
  | 1.8 | lumped_3p | 0.48 % | 0.37 % |
  | 1.8 | lumped_4p | 0.38 % | 0.37 % |
  | 1.8 | lumped_7p | 0.20 % | 0.38 % |
  | 1.8 | pulldown10k_8p | 0.21 % | 0.11 % |
  | 1.8 | pulldown2k2_3p | 0.21 % | 0.50 % |
  | 1.8 | pullup2k2_3p | 0.75 % | 0.57 % |
  | 1.8 | pullup4k7_2p | 0.64 % | 0.65 % |
  | 1.8 | series33_line60_4p | 0.61 % | 0.06 % |
  | 1.8 | split1k_3p | 0.04 % | 0.85 % |
  | 1.8 | split680_5p | 0.28 % | 0.58 % |


### term50

Loads: line50_split100, split120_2nh, thevenin_100, vtt50_line, vtt60_line

- rise: best 50v/25m 0.44 %, 100v/25m 0.49 %, 200v/25m 0.54 %; tampad uses 50v/50m: 0.80 %

  | iovdd | load | 50v/50m | 50v/25m |
  |---|---|---|---|
  | 3.3 | line50_split100 | 0.02 % | 0.31 % |
  | 3.3 | split120_2nh | 0.80 % | 0.37 % |
  | 3.3 | thevenin_100 | 0.53 % | 0.26 % |
  | 3.3 | vtt50_line | 0.19 % | 0.18 % |
  | 3.3 | vtt60_line | 0.25 % | 0.44 % |
  | 2.5 | line50_split100 | 0.13 % | 0.17 % |
  | 2.5 | split120_2nh | 0.42 % | 0.14 % |
  | 2.5 | thevenin_100 | 0.33 % | 0.20 % |
  | 2.5 | vtt50_line | 0.17 % | 0.29 % |
  | 1.8 | line50_split100 | 0.11 % | 0.13 % |
  | 1.8 | split120_2nh | 0.32 % | 0.15 % |
  | 1.8 | thevenin_100 | 0.20 % | 0.12 % |
  | 1.8 | vtt50_line | 0.11 % | 0.11 % |
  | 1.8 | vtt60_line | 0.16 % | 0.07 % |

- fall: best 100g/50m 1.55 %, 50g/50m 1.60 %, 200g/50m 1.63 %; tampad uses 100g/50m: 1.55 %

  | iovdd | load | 100g/50m |
  |---|---|---|
  | 3.3 | line50_split100 | 0.06 % |
  | 3.3 | split120_2nh | 1.22 % |
  | 3.3 | thevenin_100 | 1.55 % |
  | 3.3 | vtt50_line | 0.06 % |
  | 3.3 | vtt60_line | 0.62 % |
  | 2.5 | line50_split100 | 0.05 % |
  | 2.5 | split120_2nh | 1.27 % |
  | 2.5 | thevenin_100 | 1.54 % |
  | 2.5 | vtt50_line | 0.06 % |
  | 1.8 | line50_split100 | 0.04 % |
  | 1.8 | split120_2nh | 1.29 % |
  | 1.8 | thevenin_100 | 1.53 % |
  | 1.8 | vtt50_line | 0.08 % |
  | 1.8 | vtt60_line | 0.45 % |


### term100

Loads: split150_5p, split220_4p

- rise: best 100g/50m 0.28 %, 50g/50m 0.28 %, 50v/50m 0.30 %; tampad uses 50g/75m: 0.55 %

  | iovdd | load | 50g/75m | 100g/50m |
  |---|---|---|---|
  | 3.3 | split150_5p | 0.55 % | 0.26 % |
  | 3.3 | split220_4p | 0.31 % | 0.21 % |
  | 2.5 | split150_5p | 0.28 % | 0.17 % |
  | 2.5 | split220_4p | 0.20 % | 0.26 % |
  | 1.8 | split150_5p | 0.47 % | 0.28 % |
  | 1.8 | split220_4p | 0.16 % | 0.14 % |

- fall: best 200v/25m 0.38 %, 100v/25m 0.39 %, 200g/50m 0.40 %; tampad uses 50v/75m: 0.93 %

  | iovdd | load | 50v/75m | 200v/25m |
  |---|---|---|---|
  | 3.3 | split150_5p | 0.61 % | 0.13 % |
  | 3.3 | split220_4p | 0.35 % | 0.12 % |
  | 2.5 | split150_5p | 0.66 % | 0.19 % |
  | 2.5 | split220_4p | 0.40 % | 0.21 % |
  | 1.8 | split150_5p | 0.93 % | 0.25 % |
  | 1.8 | split220_4p | 0.45 % | 0.38 % |


### pullup

Loads: pullup150_3p, pullup1k_3p, pullup1k_5p, pullup220_3p, pullup330_10p, pullup470_3p, pullup560_6p

- rise: best 100v/25m 1.52 %, 100v/50m 1.54 %, 100v/75m 1.56 %; tampad uses 100g/75m: 7.39 %

  | iovdd | load | 100g/75m | 100v/25m |
  |---|---|---|---|
  | 3.3 | pullup150_3p | 2.37 % | 1.52 % |
  | 3.3 | pullup1k_3p | 1.03 % | 1.32 % |
  | 3.3 | pullup1k_5p | 0.62 % | 0.84 % |
  | 3.3 | pullup220_3p | 1.59 % | 1.19 % |
  | 3.3 | pullup330_10p | 0.38 % | 0.55 % |
  | 3.3 | pullup470_3p | 1.25 % | 1.50 % |
  | 3.3 | pullup560_6p | 0.62 % | 0.84 % |
  | 2.5 | pullup150_3p | 3.29 % | 1.41 % |
  | 2.5 | pullup1k_3p | 1.12 % | 1.21 % |
  | 2.5 | pullup1k_5p | 0.70 % | 0.74 % |
  | 2.5 | pullup220_3p | 1.83 % | 1.22 % |
  | 2.5 | pullup330_10p | 0.44 % | 0.46 % |
  | 2.5 | pullup470_3p | 1.40 % | 1.41 % |
  | 2.5 | pullup560_6p | 0.65 % | 0.69 % |
  | 1.8 | pullup150_3p | 7.39 % | 1.09 % |
  | 1.8 | pullup1k_3p | 1.25 % | 1.28 % |
  | 1.8 | pullup1k_5p | 0.78 % | 0.77 % |
  | 1.8 | pullup220_3p | 3.85 % | 1.06 % |
  | 1.8 | pullup330_10p | 0.59 % | 0.51 % |
  | 1.8 | pullup470_3p | 1.64 % | 1.19 % |
  | 1.8 | pullup560_6p | 0.84 % | 0.80 % |

- fall: best 50v/1000gC1 0.74 %, 500gC1/500vC1 0.83 %, 500vC1/1000gC1 0.89 %; tampad uses 50v/200v: 1.08 % (its Ku/Kd leave -0.25..1.25, by 2.15: not a candidate, and tampad's file falls back to 50g/50v)

  | iovdd | load | 50v/200v | 50v/1000gC1 |
  |---|---|---|---|
  | 3.3 | pullup150_3p | 0.40 % | 0.67 % |
  | 3.3 | pullup1k_3p | 0.45 % | 0.43 % |
  | 3.3 | pullup1k_5p | 0.79 % | 0.25 % |
  | 3.3 | pullup220_3p | 0.51 % | 0.59 % |
  | 3.3 | pullup330_10p | 0.23 % | 0.24 % |
  | 3.3 | pullup470_3p | 1.08 % | 0.60 % |
  | 3.3 | pullup560_6p | 0.76 % | 0.64 % |
  | 2.5 | pullup150_3p | 0.43 % | 0.74 % |
  | 2.5 | pullup1k_3p | 1.00 % | 0.73 % |
  | 2.5 | pullup1k_5p | 0.74 % | 0.70 % |
  | 2.5 | pullup220_3p | 0.56 % | 0.65 % |
  | 2.5 | pullup330_10p | 0.25 % | 0.27 % |
  | 2.5 | pullup470_3p | 0.85 % | 0.53 % |
  | 2.5 | pullup560_6p | 0.53 % | 0.42 % |
  | 1.8 | pullup150_3p | 0.34 % | 0.62 % |
  | 1.8 | pullup1k_3p | 0.83 % | 0.61 % |
  | 1.8 | pullup1k_5p | 0.54 % | 0.48 % |
  | 1.8 | pullup220_3p | 0.56 % | 0.54 % |
  | 1.8 | pullup330_10p | 0.25 % | 0.20 % |
  | 1.8 | pullup470_3p | 0.74 % | 0.43 % |
  | 1.8 | pullup560_6p | 0.38 % | 0.28 % |


### pulldown

Loads: pulldown120_3p, pulldown150_3p, pulldown220_3p

- rise: best 50g/500vC1 0.41 %, 100g/500vC1 0.43 %, 100g/1000vC1 0.45 %; tampad uses 100g/200g: 0.59 % (its Ku/Kd leave -0.25..1.25, by 1.07: not a candidate, and tampad's file falls back to 50g/50v)

  | iovdd | load | 100g/200g | 50g/500vC1 |
  |---|---|---|---|
  | 3.3 | pulldown120_3p | 0.36 % | 0.38 % |
  | 3.3 | pulldown150_3p | 0.40 % | 0.40 % |
  | 3.3 | pulldown220_3p | 0.59 % | 0.41 % |
  | 2.5 | pulldown120_3p | 0.32 % | 0.31 % |
  | 2.5 | pulldown150_3p | 0.33 % | 0.33 % |
  | 2.5 | pulldown220_3p | 0.48 % | 0.35 % |
  | 1.8 | pulldown120_3p | 0.25 % | 0.29 % |
  | 1.8 | pulldown150_3p | 0.26 % | 0.31 % |
  | 1.8 | pulldown220_3p | 0.35 % | 0.33 % |

- fall: best 100g/25m 1.16 %, 50g/25m 1.21 %, 100g/50m 1.25 %; tampad uses 50v/100g: 2.55 %

  | iovdd | load | 50v/100g | 100g/25m |
  |---|---|---|---|
  | 3.3 | pulldown120_3p | 2.55 % | 0.98 % |
  | 3.3 | pulldown150_3p | 2.01 % | 1.05 % |
  | 3.3 | pulldown220_3p | 1.77 % | 1.02 % |
  | 2.5 | pulldown120_3p | 2.04 % | 1.00 % |
  | 2.5 | pulldown150_3p | 1.98 % | 1.11 % |
  | 2.5 | pulldown220_3p | 2.28 % | 1.16 % |
  | 1.8 | pulldown120_3p | 1.80 % | 0.90 % |
  | 1.8 | pulldown150_3p | 1.99 % | 1.02 % |
  | 1.8 | pulldown220_3p | 2.54 % | 1.12 % |


### pulldown_weak

Loads: pulldown1k_3p, pulldown270_2p, pulldown330_3p, pulldown470_3p, pulldown680_10p

- rise: best 500gC1/1000vC1 0.88 %, 100g/1000vC1 1.05 %, 200g/75m 1.12 %; tampad uses 50g/200g: 1.32 % (its Ku/Kd leave -0.25..1.25, by 1.51: not a candidate, and tampad's file falls back to 50g/50v)

  | iovdd | load | 50g/200g | 500gC1/1000vC1 |
  |---|---|---|---|
  | 3.3 | pulldown1k_3p | 0.70 % | 0.55 % |
  | 3.3 | pulldown270_2p | 0.57 % | 0.28 % |
  | 3.3 | pulldown330_3p | 0.61 % | 0.37 % |
  | 3.3 | pulldown470_3p | 1.32 % | 0.88 % |
  | 3.3 | pulldown680_10p | 0.11 % | 0.49 % |
  | 2.5 | pulldown1k_3p | 0.61 % | 0.33 % |
  | 2.5 | pulldown270_2p | 0.49 % | 0.85 % |
  | 2.5 | pulldown330_3p | 0.68 % | 0.67 % |
  | 2.5 | pulldown470_3p | 0.68 % | 0.53 % |
  | 2.5 | pulldown680_10p | 0.21 % | 0.43 % |
  | 1.8 | pulldown1k_3p | 0.92 % | 0.58 % |
  | 1.8 | pulldown270_2p | 0.37 % | 0.59 % |
  | 1.8 | pulldown330_3p | 0.55 % | 0.60 % |
  | 1.8 | pulldown470_3p | 0.65 % | 0.52 % |
  | 1.8 | pulldown680_10p | 0.18 % | 0.38 % |

- fall: best 200g/25m 1.21 %, 200g/50m 1.27 %, 100g/25m 1.31 %; tampad uses 200v/200m: 3.07 %

  | iovdd | load | 200v/200m | 200g/25m |
  |---|---|---|---|
  | 3.3 | pulldown1k_3p | 0.32 % | 0.66 % |
  | 3.3 | pulldown270_2p | 1.38 % | 0.93 % |
  | 3.3 | pulldown330_3p | 1.52 % | 0.67 % |
  | 3.3 | pulldown470_3p | 1.25 % | 0.64 % |
  | 3.3 | pulldown680_10p | 0.36 % | 0.18 % |
  | 2.5 | pulldown1k_3p | 0.50 % | 0.69 % |
  | 2.5 | pulldown270_2p | 0.60 % | 1.17 % |
  | 2.5 | pulldown330_3p | 1.13 % | 0.88 % |
  | 2.5 | pulldown470_3p | 1.26 % | 0.68 % |
  | 2.5 | pulldown680_10p | 0.46 % | 0.20 % |
  | 1.8 | pulldown1k_3p | 0.54 % | 0.79 % |
  | 1.8 | pulldown270_2p | 3.07 % | 1.21 % |
  | 1.8 | pulldown330_3p | 0.96 % | 0.98 % |
  | 1.8 | pulldown470_3p | 0.54 % | 0.78 % |
  | 1.8 | pulldown680_10p | 0.31 % | 0.16 % |


