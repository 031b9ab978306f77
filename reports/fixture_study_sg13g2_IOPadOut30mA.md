# Fixture study: which waveform pair fits which load

sg13g2_IOPadOut30mA, typ, iovdd 3.3, 2.5, 1.8 V. Written by studies/fixture_pairs.py; every number is a worst |error| (delay and 20-80 % slew of one edge, model vs transistor pad) over the class's loads and all supplies. Fixtures: R in Ohm to g (ground), v (VDD) or m (VDD/2); C1 adds C_fixture = 1 pF.

Classes are the rule's (tampad.variants.choose on each load's ngspice-measured figures); a load may change class with the supply. Pairs whose Ku or Kd leave -0.25..1.25 at any supply are not candidates: they reproduce their own fixtures but amplify any other load's difference.

## Summary (by hand, from the study below)

Reproduce with `PYTHONPATH=. TAMPAD_JOBS=4 python3 studies/fixture_pairs.py --pad sg13g2_IOPadOut30mA --detail reports/fixture_study_sg13g2_IOPadOut30mA.md 3.3 2.5 1.8`. Rerunning it rewrites this file with the study part only.

Worst |error| over the class's loads at 3.3, 2.5 and 1.8 V. "now" is the InOut30mA pair that tampad writes today; all of them stay within the Ku/Kd bound on this pad, so the file has no fallback. "best" is the best pair whose Ku/Kd stay within -0.25..1.25.

| class | edge | now | worst | best | worst | gain > 1 pt |
|---|---|---|---|---|---|---|
| std | rise | 50g/50v | 0.22 % | 50g/200v | 0.20 % | no (0.02) |
| std | fall | 50g/50v | 1.73 % | 50g/25m | 1.39 % | no (0.34) |
| light | rise | 200g/500g | 2.02 % | 200g/500g | 2.02 % | no (0.00) |
| light | fall | 1000vC1/1e+06gC1 | 4.50 % | 1000vC1/1e+06gC1 | 4.50 % | no (0.00) |
| line | rise | 50g/200g | 2.84 % | 50g/200g | 2.84 % | no (0.00) |
| line | fall | 50v/1000gC1 | 3.88 % | 50v/1000gC1 | 3.88 % | no (0.00) |
| term50 | rise | 50v/50m | 0.99 % | 100g/50m | 0.91 % | no (0.08) |
| term50 | fall | 100g/50m | 2.97 % | 100g/50m | 2.97 % | no (0.00) |
| term100 | rise | 50g/75m | 0.80 % | 50g/75m | 0.80 % | no (0.00) |
| term100 | fall | 50v/75m | 3.12 % | 50v/75m | 3.12 % | no (0.00) |
| pullup | rise | 100g/75m | 2.22 % | 100g/75m | 2.22 % | no (0.00) |
| pullup | fall | 50v/200v | 2.39 % | 200v/500v | 2.12 % | no (0.27) |
| pulldown | rise | 100g/200g | 1.29 % | 100g/200g | 1.29 % | no (0.00) |
| pulldown | fall | 50v/100g | 3.32 % | 50v/100g | 3.32 % | no (0.00) |
| pulldown_weak | rise | 50g/200g | 2.48 % | 200g/1e+06vC1 | 2.42 % | no (0.06) |
| pulldown_weak | fall | 200v/200m | 4.64 % | 100v/200m | 4.58 % | no (0.06) |

No class gains a point from a per-pad pair: the InOut30mA pairs are the best or within 0.34 point everywhere, as expected of the same output stage. The highest figures are these; the best study pairs do no better than 4.58 % and 4.50 %:

- pulldown_weak fall: 4.64 %, on pulldown680_10p at 2.5 V.
- light fall: 4.50 %, on split1k_3p at 1.8 V.

**Loads left out.** In these transistor runs ngspice stopped with "Timestep too small" in the low steady state after the falling edge, on node viovdd#branch or viovss#branch:

- vtt50_line at 3.3 V.
- At 1.8 V: line50_5p, a CI test load, and vtt60_line.

tampad.check would stop on each of them the same way. CI does not see them: it plays line50_5p only at 2.5 and 3.3 V, and never plays the vtt loads.

Two more loads had not settled before the next edge at 1.8 V:

- line40_2n_1p
- series15_line45_2p

A few model playbacks of other pairs also stopped on "Timestep too small" and score as failed. None of them is a pair shown here.

## Study output

Left out at iovdd 3.3 V: vtt50_line (the transistor run into vtt50_line failed in ngspice; tampad.check would stop on it too).

Left out at iovdd 1.8 V: line50_5p (the transistor run into line50_5p failed in ngspice; tampad.check would stop on it too).

Left out at iovdd 1.8 V: line40_2n_1p (deck 'transistor into line40_2n_1p: sg13g2_IOPadOut30mA typ iovdd=1.8 vdd=1.2 T=27': the probe rx of line40_2n_1p still moves 0.0481 V of a 1.48 V swing before the next edge: the load is slower than the check's pattern allows).

Left out at iovdd 1.8 V: series15_line45_2p (deck 'transistor into series15_line45_2p: sg13g2_IOPadOut30mA typ iovdd=1.8 vdd=1.2 T=27': the probe rx of series15_line45_2p still moves 0.0486 V of a 1.71 V swing before the next edge: the load is slower than the check's pattern allows).

Left out at iovdd 1.8 V: vtt60_line (the transistor run into vtt60_line failed in ngspice; tampad.check would stop on it too).

### std

Loads: line50_r50gnd, r50gnd_2p

- rise: best 50g/200v 0.20 %, 50g/500v 0.20 %, 50g/100v 0.21 %; tampad uses 50g/50v: 0.22 %

  | iovdd | load | 50g/50v | 50g/200v |
  |---|---|---|---|
  | 3.3 | line50_r50gnd | 0.10 % | 0.09 % |
  | 3.3 | r50gnd_2p | 0.22 % | 0.20 % |
  | 2.5 | line50_r50gnd | 0.08 % | 0.08 % |
  | 2.5 | r50gnd_2p | 0.16 % | 0.16 % |
  | 1.8 | line50_r50gnd | 0.08 % | 0.09 % |
  | 1.8 | r50gnd_2p | 0.13 % | 0.13 % |

- fall: best 50g/25m 1.39 %, 50g/50v 1.73 %, 50g/50m 1.86 %; tampad uses 50g/50v: 1.73 %

  | iovdd | load | 50g/50v | 50g/25m |
  |---|---|---|---|
  | 3.3 | line50_r50gnd | 0.10 % | 0.04 % |
  | 3.3 | r50gnd_2p | 1.73 % | 1.27 % |
  | 2.5 | line50_r50gnd | 0.05 % | 0.09 % |
  | 2.5 | r50gnd_2p | 1.20 % | 1.39 % |
  | 1.8 | line50_r50gnd | 0.06 % | 0.04 % |
  | 1.8 | r50gnd_2p | 0.65 % | 0.99 % |


### light

Loads: lumped_0p5, lumped_1p, lumped_2p, lumped_3p, pulldown2k2_3p, pullup2k2_3p, pullup4k7_2p, split1k_3p

- rise: best 200g/500g 2.02 %, 100g/500gC1 2.31 %, 100g/1000gC1 2.44 %; tampad uses 200g/500g: 2.02 %

  | iovdd | load | 200g/500g |
  |---|---|---|
  | 3.3 | lumped_0p5 | 1.70 % |
  | 3.3 | lumped_1p | 0.95 % |
  | 3.3 | lumped_2p | 0.79 % |
  | 3.3 | pullup4k7_2p | 0.73 % |
  | 2.5 | lumped_0p5 | 0.94 % |
  | 2.5 | lumped_1p | 0.57 % |
  | 2.5 | lumped_2p | 0.39 % |
  | 2.5 | pullup4k7_2p | 0.38 % |
  | 1.8 | lumped_0p5 | 1.40 % |
  | 1.8 | lumped_1p | 0.34 % |
  | 1.8 | lumped_2p | 1.47 % |
  | 1.8 | lumped_3p | 1.39 % |
  | 1.8 | pulldown2k2_3p | 1.37 % |
  | 1.8 | pullup2k2_3p | 1.40 % |
  | 1.8 | pullup4k7_2p | 1.04 % |
  | 1.8 | split1k_3p | 2.02 % |

- fall: best 1000vC1/1e+06gC1 4.50 %, 200v/500vC1 4.51 %, 200v/500v 4.78 %; tampad uses 1000vC1/1e+06gC1: 4.50 %

  | iovdd | load | 1000vC1/1e+06gC1 |
  |---|---|---|
  | 3.3 | lumped_0p5 | 0.49 % |
  | 3.3 | lumped_1p | 0.04 % |
  | 3.3 | lumped_2p | 0.06 % |
  | 3.3 | pullup4k7_2p | 0.06 % |
  | 2.5 | lumped_0p5 | 0.92 % |
  | 2.5 | lumped_1p | 0.03 % |
  | 2.5 | lumped_2p | 0.07 % |
  | 2.5 | pullup4k7_2p | 0.08 % |
  | 1.8 | lumped_0p5 | 1.80 % |
  | 1.8 | lumped_1p | 0.02 % |
  | 1.8 | lumped_2p | 0.10 % |
  | 1.8 | lumped_3p | 0.62 % |
  | 1.8 | pulldown2k2_3p | 2.00 % |
  | 1.8 | pullup2k2_3p | 1.04 % |
  | 1.8 | pullup4k7_2p | 0.12 % |
  | 1.8 | split1k_3p | 4.50 % |


### line

Loads: line40_2n_1p, line50_5p, line50_series22_5p, line55_07n_6p, line65_1n_2p, line75_03n_3p, lumped_10p, lumped_12p, lumped_15p, lumped_25p, lumped_3p, lumped_4p, lumped_7p, pulldown10k_8p, pulldown2k2_3p, pullup2k2_3p, series15_line45_2p, series33_line60_4p, split1k_3p, split680_5p

- rise: best 50g/200g 2.84 %, 100g/500g 3.08 %, 100g/1000gC1 3.12 %; tampad uses 50g/200g: 2.84 %

  | iovdd | load | 50g/200g |
  |---|---|---|
  | 3.3 | line40_2n_1p | 0.92 % |
  | 3.3 | line50_5p | 1.20 % |
  | 3.3 | line50_series22_5p | 1.89 % |
  | 3.3 | line55_07n_6p | 1.03 % |
  | 3.3 | line65_1n_2p | 0.94 % |
  | 3.3 | line75_03n_3p | 0.98 % |
  | 3.3 | lumped_10p | 2.10 % |
  | 3.3 | lumped_12p | 2.23 % |
  | 3.3 | lumped_15p | 2.36 % |
  | 3.3 | lumped_25p | 2.28 % |
  | 3.3 | lumped_3p | 1.55 % |
  | 3.3 | lumped_4p | 1.70 % |
  | 3.3 | lumped_7p | 1.88 % |
  | 3.3 | pulldown10k_8p | 1.96 % |
  | 3.3 | pulldown2k2_3p | 1.63 % |
  | 3.3 | pullup2k2_3p | 1.18 % |
  | 3.3 | series15_line45_2p | 1.06 % |
  | 3.3 | series33_line60_4p | 0.60 % |
  | 3.3 | split1k_3p | 1.24 % |
  | 3.3 | split680_5p | 1.86 % |
  | 2.5 | line40_2n_1p | 1.47 % |
  | 2.5 | line50_5p | 2.60 % |
  | 2.5 | line50_series22_5p | 2.71 % |
  | 2.5 | line55_07n_6p | 2.07 % |
  | 2.5 | line65_1n_2p | 0.74 % |
  | 2.5 | line75_03n_3p | 1.60 % |
  | 2.5 | lumped_10p | 2.36 % |
  | 2.5 | lumped_12p | 2.49 % |
  | 2.5 | lumped_15p | 2.57 % |
  | 2.5 | lumped_25p | 2.35 % |
  | 2.5 | lumped_3p | 0.79 % |
  | 2.5 | lumped_4p | 1.31 % |
  | 2.5 | lumped_7p | 2.02 % |
  | 2.5 | pulldown10k_8p | 2.16 % |
  | 2.5 | pulldown2k2_3p | 0.92 % |
  | 2.5 | pullup2k2_3p | 0.34 % |
  | 2.5 | series15_line45_2p | 1.90 % |
  | 2.5 | series33_line60_4p | 2.11 % |
  | 2.5 | split1k_3p | 0.56 % |
  | 2.5 | split680_5p | 1.32 % |
  | 1.8 | line50_series22_5p | 2.44 % |
  | 1.8 | line55_07n_6p | 2.16 % |
  | 1.8 | line65_1n_2p | 2.84 % |
  | 1.8 | line75_03n_3p | 1.68 % |
  | 1.8 | lumped_10p | 2.26 % |
  | 1.8 | lumped_12p | 2.43 % |
  | 1.8 | lumped_15p | 2.54 % |
  | 1.8 | lumped_25p | 2.15 % |
  | 1.8 | lumped_4p | 1.12 % |
  | 1.8 | lumped_7p | 1.79 % |
  | 1.8 | pulldown10k_8p | 1.98 % |
  | 1.8 | series33_line60_4p | 2.06 % |
  | 1.8 | split680_5p | 1.08 % |

- fall: best 50v/1000gC1 3.88 %, 100v/1000gC1 4.76 %, 100v/500gC1 6.46 %; tampad uses 50v/1000gC1: 3.88 %

  | iovdd | load | 50v/1000gC1 |
  |---|---|---|
  | 3.3 | line40_2n_1p | 0.65 % |
  | 3.3 | line50_5p | 1.19 % |
  | 3.3 | line50_series22_5p | 1.56 % |
  | 3.3 | line55_07n_6p | 0.58 % |
  | 3.3 | line65_1n_2p | 0.80 % |
  | 3.3 | line75_03n_3p | 0.01 % |
  | 3.3 | lumped_10p | 1.68 % |
  | 3.3 | lumped_12p | 1.82 % |
  | 3.3 | lumped_15p | 1.95 % |
  | 3.3 | lumped_25p | 1.87 % |
  | 3.3 | lumped_3p | 1.69 % |
  | 3.3 | lumped_4p | 1.44 % |
  | 3.3 | lumped_7p | 1.43 % |
  | 3.3 | pulldown10k_8p | 1.29 % |
  | 3.3 | pulldown2k2_3p | 0.38 % |
  | 3.3 | pullup2k2_3p | 1.57 % |
  | 3.3 | series15_line45_2p | 0.69 % |
  | 3.3 | series33_line60_4p | 0.50 % |
  | 3.3 | split1k_3p | 1.38 % |
  | 3.3 | split680_5p | 2.34 % |
  | 2.5 | line40_2n_1p | 1.14 % |
  | 2.5 | line50_5p | 2.32 % |
  | 2.5 | line50_series22_5p | 2.58 % |
  | 2.5 | line55_07n_6p | 1.82 % |
  | 2.5 | line65_1n_2p | 0.07 % |
  | 2.5 | line75_03n_3p | 1.31 % |
  | 2.5 | lumped_10p | 2.25 % |
  | 2.5 | lumped_12p | 2.30 % |
  | 2.5 | lumped_15p | 2.31 % |
  | 2.5 | lumped_25p | 2.05 % |
  | 2.5 | lumped_3p | 2.56 % |
  | 2.5 | lumped_4p | 2.26 % |
  | 2.5 | lumped_7p | 2.14 % |
  | 2.5 | pulldown10k_8p | 1.91 % |
  | 2.5 | pulldown2k2_3p | 0.88 % |
  | 2.5 | pullup2k2_3p | 2.46 % |
  | 2.5 | series15_line45_2p | 1.47 % |
  | 2.5 | series33_line60_4p | 1.98 % |
  | 2.5 | split1k_3p | 1.23 % |
  | 2.5 | split680_5p | 2.40 % |
  | 1.8 | line50_series22_5p | 3.32 % |
  | 1.8 | line55_07n_6p | 2.48 % |
  | 1.8 | line65_1n_2p | 3.58 % |
  | 1.8 | line75_03n_3p | 3.40 % |
  | 1.8 | lumped_10p | 3.58 % |
  | 1.8 | lumped_12p | 3.47 % |
  | 1.8 | lumped_15p | 3.29 % |
  | 1.8 | lumped_25p | 2.53 % |
  | 1.8 | lumped_4p | 3.88 % |
  | 1.8 | lumped_7p | 3.68 % |
  | 1.8 | pulldown10k_8p | 3.30 % |
  | 1.8 | series33_line60_4p | 2.26 % |
  | 1.8 | split680_5p | 3.00 % |


### term50

Loads: line50_split100, split120_2nh, thevenin_100, vtt50_line, vtt60_line

- rise: best 100g/50m 0.91 %, 50g/50m 0.97 %, 50v/50m 0.99 %; tampad uses 50v/50m: 0.99 %

  | iovdd | load | 50v/50m | 100g/50m |
  |---|---|---|---|
  | 3.3 | line50_split100 | 0.27 % | 0.19 % |
  | 3.3 | split120_2nh | 0.89 % | 0.67 % |
  | 3.3 | thevenin_100 | 0.86 % | 0.43 % |
  | 3.3 | vtt60_line | 0.99 % | 0.55 % |
  | 2.5 | line50_split100 | 0.34 % | 0.91 % |
  | 2.5 | split120_2nh | 0.19 % | 0.40 % |
  | 2.5 | thevenin_100 | 0.45 % | 0.36 % |
  | 2.5 | vtt50_line | 0.24 % | 0.25 % |
  | 2.5 | vtt60_line | 0.53 % | 0.57 % |
  | 1.8 | line50_split100 | 0.20 % | 0.19 % |
  | 1.8 | split120_2nh | 0.08 % | 0.08 % |
  | 1.8 | thevenin_100 | 0.31 % | 0.30 % |
  | 1.8 | vtt50_line | 0.13 % | 0.12 % |

- fall: best 100g/50m 2.97 %, 50v/50m 3.76 %, 50g/50m 3.85 %; tampad uses 100g/50m: 2.97 %

  | iovdd | load | 100g/50m |
  |---|---|---|
  | 3.3 | line50_split100 | 0.06 % |
  | 3.3 | split120_2nh | 2.97 % |
  | 3.3 | thevenin_100 | 0.52 % |
  | 3.3 | vtt60_line | 2.93 % |
  | 2.5 | line50_split100 | 1.12 % |
  | 2.5 | split120_2nh | 2.58 % |
  | 2.5 | thevenin_100 | 0.43 % |
  | 2.5 | vtt50_line | 1.79 % |
  | 2.5 | vtt60_line | 2.53 % |
  | 1.8 | line50_split100 | 1.29 % |
  | 1.8 | split120_2nh | 1.68 % |
  | 1.8 | thevenin_100 | 0.33 % |
  | 1.8 | vtt50_line | 0.61 % |


### term100

Loads: split150_5p, split220_4p

- rise: best 50g/75m 0.80 %, 100g/75m 0.82 %, 100g/100m 0.95 %; tampad uses 50g/75m: 0.80 %

  | iovdd | load | 50g/75m |
  |---|---|---|
  | 3.3 | split150_5p | 0.80 % |
  | 3.3 | split220_4p | 0.47 % |
  | 2.5 | split150_5p | 0.76 % |
  | 2.5 | split220_4p | 0.32 % |
  | 1.8 | split150_5p | 0.49 % |
  | 1.8 | split220_4p | 0.24 % |

- fall: best 50v/75m 3.12 %, 200g/100m 3.19 %, 100g/100m 5.22 %; tampad uses 50v/75m: 3.12 %

  | iovdd | load | 50v/75m |
  |---|---|---|
  | 3.3 | split150_5p | 3.12 % |
  | 3.3 | split220_4p | 1.35 % |
  | 2.5 | split150_5p | 2.49 % |
  | 2.5 | split220_4p | 2.06 % |
  | 1.8 | split150_5p | 1.31 % |
  | 1.8 | split220_4p | 2.71 % |


### pullup

Loads: pullup150_3p, pullup1k_3p, pullup1k_5p, pullup220_3p, pullup330_10p, pullup470_3p, pullup560_6p

- rise: best 100g/75m 2.22 %, 50g/75m 2.30 %, 200g/100m 2.42 %; tampad uses 100g/75m: 2.22 %

  | iovdd | load | 100g/75m |
  |---|---|---|
  | 3.3 | pullup150_3p | 1.01 % |
  | 3.3 | pullup1k_3p | 0.48 % |
  | 3.3 | pullup1k_5p | 0.03 % |
  | 3.3 | pullup220_3p | 0.90 % |
  | 3.3 | pullup330_10p | 0.34 % |
  | 3.3 | pullup470_3p | 0.82 % |
  | 3.3 | pullup560_6p | 0.48 % |
  | 2.5 | pullup150_3p | 1.23 % |
  | 2.5 | pullup1k_3p | 0.91 % |
  | 2.5 | pullup1k_5p | 0.59 % |
  | 2.5 | pullup220_3p | 1.75 % |
  | 2.5 | pullup330_10p | 0.43 % |
  | 2.5 | pullup470_3p | 1.11 % |
  | 2.5 | pullup560_6p | 0.76 % |
  | 1.8 | pullup150_3p | 1.69 % |
  | 1.8 | pullup1k_3p | 1.33 % |
  | 1.8 | pullup1k_5p | 1.02 % |
  | 1.8 | pullup220_3p | 0.89 % |
  | 1.8 | pullup330_10p | 0.43 % |
  | 1.8 | pullup470_3p | 2.22 % |
  | 1.8 | pullup560_6p | 1.01 % |

- fall: best 200v/500v 2.12 %, 200v/1000vC1 2.15 %, 50v/500v 2.22 %; tampad uses 50v/200v: 2.39 %

  | iovdd | load | 50v/200v | 200v/500v |
  |---|---|---|---|
  | 3.3 | pullup150_3p | 0.30 % | 0.72 % |
  | 3.3 | pullup1k_3p | 0.46 % | 0.70 % |
  | 3.3 | pullup1k_5p | 0.34 % | 0.79 % |
  | 3.3 | pullup220_3p | 0.07 % | 0.54 % |
  | 3.3 | pullup330_10p | 1.16 % | 1.23 % |
  | 3.3 | pullup470_3p | 0.24 % | 0.61 % |
  | 3.3 | pullup560_6p | 0.44 % | 0.83 % |
  | 2.5 | pullup150_3p | 0.25 % | 1.05 % |
  | 2.5 | pullup1k_3p | 0.84 % | 1.05 % |
  | 2.5 | pullup1k_5p | 0.53 % | 1.05 % |
  | 2.5 | pullup220_3p | 0.19 % | 0.70 % |
  | 2.5 | pullup330_10p | 1.27 % | 0.91 % |
  | 2.5 | pullup470_3p | 0.58 % | 0.95 % |
  | 2.5 | pullup560_6p | 0.59 % | 0.95 % |
  | 1.8 | pullup150_3p | 1.56 % | 1.90 % |
  | 1.8 | pullup1k_3p | 2.39 % | 1.98 % |
  | 1.8 | pullup1k_5p | 1.38 % | 2.12 % |
  | 1.8 | pullup220_3p | 0.33 % | 1.02 % |
  | 1.8 | pullup330_10p | 1.65 % | 1.52 % |
  | 1.8 | pullup470_3p | 1.76 % | 2.00 % |
  | 1.8 | pullup560_6p | 1.15 % | 1.93 % |


### pulldown

Loads: pulldown120_3p, pulldown150_3p, pulldown220_3p

- rise: best 100g/200g 1.29 %, 50g/200g 2.24 %, 100g/500gC1 2.38 %; tampad uses 100g/200g: 1.29 %

  | iovdd | load | 100g/200g |
  |---|---|---|
  | 3.3 | pulldown120_3p | 0.58 % |
  | 3.3 | pulldown150_3p | 0.47 % |
  | 3.3 | pulldown220_3p | 0.48 % |
  | 2.5 | pulldown120_3p | 0.56 % |
  | 2.5 | pulldown150_3p | 0.97 % |
  | 2.5 | pulldown220_3p | 1.29 % |
  | 1.8 | pulldown120_3p | 0.69 % |
  | 1.8 | pulldown150_3p | 0.90 % |
  | 1.8 | pulldown220_3p | 1.26 % |

- fall: best 50v/100g 3.32 %, 50g/100m 4.61 %, 100g/100m 5.00 %; tampad uses 50v/100g: 3.32 %

  | iovdd | load | 50v/100g |
  |---|---|---|
  | 3.3 | pulldown120_3p | 2.14 % |
  | 3.3 | pulldown150_3p | 0.87 % |
  | 3.3 | pulldown220_3p | 2.69 % |
  | 2.5 | pulldown120_3p | 1.96 % |
  | 2.5 | pulldown150_3p | 1.25 % |
  | 2.5 | pulldown220_3p | 3.00 % |
  | 1.8 | pulldown120_3p | 1.37 % |
  | 1.8 | pulldown150_3p | 0.91 % |
  | 1.8 | pulldown220_3p | 3.32 % |


### pulldown_weak

Loads: pulldown1k_3p, pulldown270_2p, pulldown330_3p, pulldown470_3p, pulldown680_10p

- rise: best 200g/1e+06vC1 2.42 %, 200g/1e+06gC1 2.42 %, 200g/500gC1 2.46 %; tampad uses 50g/200g: 2.48 %

  | iovdd | load | 50g/200g | 200g/1e+06vC1 |
  |---|---|---|---|
  | 3.3 | pulldown1k_3p | 1.71 % | 2.38 % |
  | 3.3 | pulldown270_2p | 2.11 % | 0.46 % |
  | 3.3 | pulldown330_3p | 2.00 % | 2.12 % |
  | 3.3 | pulldown470_3p | 1.92 % | 2.22 % |
  | 3.3 | pulldown680_10p | 2.17 % | 2.42 % |
  | 2.5 | pulldown1k_3p | 1.10 % | 0.73 % |
  | 2.5 | pulldown270_2p | 1.56 % | 1.63 % |
  | 2.5 | pulldown330_3p | 1.66 % | 0.35 % |
  | 2.5 | pulldown470_3p | 1.43 % | 0.51 % |
  | 2.5 | pulldown680_10p | 2.48 % | 1.93 % |
  | 1.8 | pulldown1k_3p | 1.05 % | 1.12 % |
  | 1.8 | pulldown270_2p | 1.07 % | 0.68 % |
  | 1.8 | pulldown330_3p | 1.32 % | 0.76 % |
  | 1.8 | pulldown470_3p | 1.27 % | 1.03 % |
  | 1.8 | pulldown680_10p | 2.41 % | 1.80 % |

- fall: best 100v/200m 4.58 %, 200v/200m 4.64 %, 50v/200m 4.99 %; tampad uses 200v/200m: 4.64 %

  | iovdd | load | 200v/200m | 100v/200m |
  |---|---|---|---|
  | 3.3 | pulldown1k_3p | 1.25 % | 2.23 % |
  | 3.3 | pulldown270_2p | 2.89 % | 3.23 % |
  | 3.3 | pulldown330_3p | 3.79 % | 2.54 % |
  | 3.3 | pulldown470_3p | 2.25 % | 1.00 % |
  | 3.3 | pulldown680_10p | 4.24 % | 1.83 % |
  | 2.5 | pulldown1k_3p | 1.25 % | 3.12 % |
  | 2.5 | pulldown270_2p | 2.76 % | 3.51 % |
  | 2.5 | pulldown330_3p | 3.44 % | 2.55 % |
  | 2.5 | pulldown470_3p | 1.97 % | 1.27 % |
  | 2.5 | pulldown680_10p | 4.64 % | 2.07 % |
  | 1.8 | pulldown1k_3p | 2.84 % | 4.50 % |
  | 1.8 | pulldown270_2p | 4.40 % | 4.58 % |
  | 1.8 | pulldown330_3p | 3.49 % | 3.42 % |
  | 1.8 | pulldown470_3p | 1.92 % | 1.53 % |
  | 1.8 | pulldown680_10p | 4.23 % | 2.06 % |


