# Playback report: the sg13g2_io pads, typ, min and max

Written by the test run of 2026-12-18, ngspice-45 : Circuit level simulation program. Every figure below comes from that run's own ngspice runs (fresh cache). Nominal vdd 1.2 V, 25 C; each column of the merged file is played against the transistor pad at its own corner: typ (mos_tt, nominal supplies, 25 C), min (mos_ss, supplies x 0.9, 125 C), max (mos_ff, x 1.1, -40 C). Limits: delay and 20-80 % slew max(5 %, 2 ps); I-V max(5 %, 50 uA) half a step off every point the tables were chosen from; thresholds 2 mV against an independent DC run.

## Worst error per measure (gated rows, the rule's variant)

Delay and slew: the row nearest its limit, with its load. I-V and thresholds: the worst point as a fraction of its limit, and its relative error.

| pad | iovdd | corner | delay rise | delay fall | slew rise | slew fall | [Pullup] | [Pulldown] | clamps | Vinl | Vinh |
|---|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_IOPadIn | 1.8 V | typ | - | - | - | - | - | - | 0.09 of limit (+60.03 %) | 0.06 of limit (+0.02 %) | 0.05 of limit (-0.02 %) |
| sg13g2_IOPadIn | 1.8 V | min | - | - | - | - | - | - | 0.08 of limit (+0.86 %) | 0.06 of limit (+0.02 %) | 0.05 of limit (-0.02 %) |
| sg13g2_IOPadIn | 1.8 V | max | - | - | - | - | - | - | 0.09 of limit (+92.92 %) | 0.05 of limit (+0.02 %) | 0.05 of limit (-0.02 %) |
| sg13g2_IOPadIn | 3.3 V | typ | - | - | - | - | - | - | 0.08 of limit (+0.44 %) | 0.06 of limit (+0.02 %) | 0.05 of limit (-0.02 %) |
| sg13g2_IOPadIn | 3.3 V | min | - | - | - | - | - | - | 0.10 of limit (+896.21 %) | 0.06 of limit (+0.02 %) | 0.05 of limit (-0.02 %) |
| sg13g2_IOPadIn | 3.3 V | max | - | - | - | - | - | - | 0.07 of limit (+0.46 %) | 0.05 of limit (+0.02 %) | 0.05 of limit (-0.02 %) |
| sg13g2_IOPadInOut30mA | 1.8 V | typ | -0.47 % (series47_line50_1n_22p) | -3.23 % (pulldown220_3p) | -1.32 % (pulldown220_3p) | -3.92 % (lumped_4p) | 0.10 of limit (-0.48 %) | 0.10 of limit (+0.99 %) | 0.09 of limit (+0.45 %) | 0.06 of limit (+0.02 %) | 0.05 of limit (-0.02 %) |
| sg13g2_IOPadInOut30mA | 1.8 V | min | -1.57 % (pullup470_3p) | +4.90 % (pulldown1k_3p) | -2.81 % (line50_5p) | +5.91 % (pulldown1k_3p) | 0.10 of limit (-0.57 %) | 0.10 of limit (-1.82 %) | 0.10 of limit (+0.49 %) | 0.06 of limit (+0.02 %) | 0.05 of limit (-0.02 %) |
| sg13g2_IOPadInOut30mA | 1.8 V | max | +0.36 % (thevenin_100) | +2.54 % (pulldown680_10p) | +4.26 % (line50_2n_47p) | -3.06 % (lumped_10p) | 0.10 of limit (-0.49 %) | 0.09 of limit (-0.44 %) | 0.10 of limit (-0.49 %) | 0.05 of limit (+0.02 %) | 0.05 of limit (-0.02 %) |
| sg13g2_IOPadInOut30mA | 3.3 V | typ | -0.95 % (pullup470_3p) | -1.87 % (pulldown220_3p) | -1.78 % (lumped_4p) | +1.93 % (r50gnd_2p) | 0.25 of limit (+1.27 %) | 0.19 of limit (+0.95 %) | 0.11 of limit (+0.53 %) | 0.06 of limit (+0.02 %) | 0.05 of limit (-0.02 %) |
| sg13g2_IOPadInOut30mA | 3.3 V | min | -0.46 % (split220_4p) | +1.06 % (pulldown680_10p) | -2.46 % (pulldown680_10p) | -2.64 % (split220_4p) | 0.22 of limit (+1.10 %) | 0.60 of limit (-3.01 %) | 0.09 of limit (+7.48 %) | 0.06 of limit (+0.02 %) | 0.05 of limit (-0.02 %) |
| sg13g2_IOPadInOut30mA | 3.3 V | max | +0.83 % (lumped_1p) | +0.83 % (r50gnd_2p) | +1.98 % (lumped_1p) | +3.14 % (r50gnd_2p) | 0.18 of limit (+0.88 %) | 0.20 of limit (+1.00 %) | 0.10 of limit (+0.51 %) | 0.05 of limit (+0.02 %) | 0.05 of limit (-0.02 %) |
| sg13g2_IOPadOut16mA | 1.8 V | typ | -0.71 % (pullup470_3p) | +1.91 % (pulldown220_3p) | -3.22 % (pulldown220_3p) | -2.65 % (pullup470_3p) | 0.10 of limit (-0.49 %) | 0.10 of limit (-0.62 %) | 0.10 of limit (+0.66 %) | - | - |
| sg13g2_IOPadOut16mA | 1.8 V | min | -0.28 % (lumped_4p) | -1.97 % (lumped_4p) | -3.75 % (lumped_4p) | -3.66 % (lumped_4p) | 0.09 of limit (+0.67 %) | 0.08 of limit (-0.41 %) | 0.10 of limit (+82.15 %) | - | - |
| sg13g2_IOPadOut16mA | 1.8 V | max | +0.26 % (lumped_1p) | +1.44 % (r50gnd_2p) | +3.76 % (lumped_1p) | +2.00 % (r50gnd_2p) | 0.09 of limit (-0.46 %) | 0.12 of limit (-0.58 %) | 0.10 of limit (+0.50 %) | - | - |
| sg13g2_IOPadOut16mA | 3.3 V | typ | -0.93 % (pullup470_3p) | +0.84 % (pulldown220_3p) | -1.98 % (pulldown220_3p) | -1.80 % (pulldown220_3p) | 0.11 of limit (+0.56 %) | 0.22 of limit (+1.09 %) | 0.10 of limit (+0.66 %) | - | - |
| sg13g2_IOPadOut16mA | 3.3 V | min | +0.90 % (line50_5p) | -0.47 % (line50_5p) | -2.02 % (line50_5p) | -0.90 % (line50_5p) | 0.17 of limit (+0.83 %) | 0.56 of limit (-2.82 %) | 0.10 of limit (+6.40 %) | - | - |
| sg13g2_IOPadOut16mA | 3.3 V | max | +1.02 % (lumped_4p) | +1.21 % (r50gnd_2p) | +4.58 % (line65_1n_2p) | +5.71 % (r50gnd_2p) | 0.13 of limit (+0.63 %) | 0.20 of limit (+1.00 %) | 0.10 of limit (+0.50 %) | - | - |
| sg13g2_IOPadOut30mA | 1.8 V | typ | -0.43 % (split220_4p) | -3.37 % (pulldown220_3p) | -2.90 % (line65_1n_2p) | -5.30 % (pulldown1k_3p) | 0.10 of limit (-0.48 %) | 0.10 of limit (+0.99 %) | 0.09 of limit (+0.45 %) | - | - |
| sg13g2_IOPadOut30mA | 1.8 V | min | -1.60 % (pullup470_3p) | +5.13 % (pulldown1k_3p) | -2.91 % (line50_series22_5p) | +6.28 % (pulldown1k_3p) | 0.10 of limit (-0.57 %) | 0.10 of limit (-1.82 %) | 0.10 of limit (+0.49 %) | - | - |
| sg13g2_IOPadOut30mA | 1.8 V | max | -0.87 % (pullup470_3p) | -0.55 % (lumped_15p) | +4.49 % (line50_2n_47p) | -2.74 % (lumped_15p) | 0.10 of limit (-0.49 %) | 0.09 of limit (-0.44 %) | 0.10 of limit (-0.49 %) | - | - |
| sg13g2_IOPadOut30mA | 3.3 V | typ | -0.96 % (pullup470_3p) | -2.09 % (pulldown220_3p) | -2.25 % (pulldown680_10p) | -2.65 % (pulldown220_3p) | 0.25 of limit (+1.27 %) | 0.19 of limit (+0.95 %) | 0.11 of limit (+0.53 %) | - | - |
| sg13g2_IOPadOut30mA | 3.3 V | min | -0.26 % (lumped_15p) | -0.13 % (lumped_15p) | -2.38 % (lumped_15p) | -2.29 % (lumped_15p) | 0.22 of limit (+1.10 %) | 0.60 of limit (-3.01 %) | 0.09 of limit (+7.48 %) | - | - |
| sg13g2_IOPadOut30mA | 3.3 V | max | -0.30 % (line50_series22_5p) | +0.12 % (line50_series22_5p) | -0.89 % (line50_series22_5p) | +0.09 % (line50_series22_5p) | 0.18 of limit (+0.88 %) | 0.20 of limit (+1.00 %) | 0.10 of limit (+0.51 %) | - | - |
| sg13g2_IOPadOut4mA | 1.8 V | typ | +0.28 % (pullup470_3p) | +0.55 % (r50gnd_2p) | -4.49 % (line65_1n_2p) | +1.52 % (r50gnd_2p) | 0.10 of limit (-3.50 %) | 0.13 of limit (-0.66 %) | 0.09 of limit (+1.68 %) | - | - |
| sg13g2_IOPadOut4mA | 1.8 V | min | -0.12 % (split220_4p) | +0.86 % (pulldown220_3p) | -1.04 % (pulldown220_3p) | -0.18 % (line65_1n_2p) | 0.09 of limit (-0.43 %) | 0.08 of limit (-0.42 %) | 0.09 of limit (+29.87 %) | - | - |
| sg13g2_IOPadOut4mA | 1.8 V | max | +5.57 % (line50_5p) | -0.36 % (line65_1n_2p) | -2.53 % (line65_1n_2p) | +0.21 % (line50_5p) | 0.10 of limit (-2.95 %) | 0.11 of limit (-0.55 %) | 0.10 of limit (+0.59 %) | - | - |
| sg13g2_IOPadOut4mA | 2.5 V | max | -6.43 % (line65_1n_2p) | -0.09 % (line65_1n_2p) | +0.56 % (line65_1n_2p) | -0.01 % (line65_1n_2p) | - | - | - | - | - |
| sg13g2_IOPadOut4mA | 2.8 V | max | +1.47 % (line65_1n_2p) | +0.42 % (line50_5p) | +6.45 % (line50_series22_5p) | -16.70 % (line65_1n_2p) | - | - | - | - | - |
| sg13g2_IOPadOut4mA | 3.3 V | typ | +0.08 % (pulldown680_10p) | +1.06 % (pulldown220_3p) | -1.48 % (pullup470_3p) | +1.40 % (line50_2n_47p) | 0.24 of limit (+1.22 %) | 0.28 of limit (+1.42 %) | 0.09 of limit (+3.17 %) | - | - |
| sg13g2_IOPadOut4mA | 3.3 V | min | -0.28 % (lumped_4p) | +0.68 % (lumped_4p) | -0.77 % (lumped_4p) | -4.41 % (line65_1n_2p) | 0.31 of limit (+1.57 %) | 0.61 of limit (-3.06 %) | 0.10 of limit (+0.49 %) | - | - |
| sg13g2_IOPadOut4mA | 3.3 V | max | -0.18 % (r50gnd_2p) | +0.95 % (r50gnd_2p) | +1.90 % (r50gnd_2p) | +4.27 % (line65_1n_2p) | 0.18 of limit (+0.89 %) | 0.20 of limit (+0.98 %) | 0.09 of limit (+409.23 %) | - | - |

## Drive strength at 3.3 V, 1.2 V, 25 C typ

As the kit's DriveStrengthSim study defines it: source current out of the pad held at 0 V, driver high; sink current into the pad held at iovdd, driver low. Limit: within 15 % of the rating, in rating order.

| pad | rating | source | vs rating | sink | vs rating |
|---|---|---|---|---|---|
| sg13g2_IOPadOut4mA | 4 mA | 4.00 mA | -0.1 % | 4.00 mA | +0.1 % |
| sg13g2_IOPadOut16mA | 16 mA | 15.98 mA | -0.1 % | 16.01 mA | +0.1 % |
| sg13g2_IOPadOut30mA | 30 mA | 29.97 mA | -0.1 % | 30.02 mA | +0.1 % |
| sg13g2_IOPadInOut30mA | 30 mA | 29.97 mA | -0.1 % | 30.02 mA | +0.1 % |

## Windows by count: what had to be extended

Every waveform and every c2p pattern starts from a window estimated from the pad's own tables and its fixture or load, and is doubled until it settles, at most 3 times. Waveforms (from `make ibis`):

- iovdd 1.8 V: none extended
- iovdd 2.5 V: none extended

c2p patterns of the playback (load: half period, doublings); every other load settled in its first window:

- sg13g2_IOPadInOut30mA 1.8 V typ: series47_line50_1n_22p 77.14 ns (1)
- sg13g2_IOPadInOut30mA 3.3 V typ: series47_line50_1n_22p 42.46 ns (1)
- sg13g2_IOPadOut16mA 1.8 V typ: pulldown680_10p 34.75 ns (1)
- sg13g2_IOPadOut16mA 3.3 V max: line65_1n_2p 22.93 ns (1)
- sg13g2_IOPadOut30mA 1.8 V min: series100_33p 94.51 ns (1)
- sg13g2_IOPadOut30mA 3.3 V max: series100_33p 53.44 ns (2)
- sg13g2_IOPadOut4mA 3.3 V typ: line50_split100 23.65 ns (1)

## What each driver played

The test loads of each driver, supply and corner, by the variant the rule chose (tests/ci_sample.py):

- sg13g2_IOPadInOut30mA 1.8 V typ: line: lumped_4p, series47_line50_1n_22p; pulldown: pulldown220_3p; term100: split220_4p; term50: line50_split100
- sg13g2_IOPadInOut30mA 1.8 V min: light: lumped_1p; line: line50_5p, line65_1n_2p, lumped_10p; pullup: pullup470_3p; std: r50gnd_2p
- sg13g2_IOPadInOut30mA 1.8 V max: line: line50_2n_47p, lumped_10p; pulldown_weak: pulldown680_10p; term50: thevenin_100
- sg13g2_IOPadInOut30mA 3.3 V typ: light: lumped_1p; line: lumped_4p, series47_line50_1n_22p; pulldown: pulldown220_3p; pullup: pullup470_3p; std: r50gnd_2p; term100: split220_4p; term50: line50_split100
- sg13g2_IOPadInOut30mA 3.3 V min: line: lumped_4p; pulldown_weak: pulldown680_10p; std: r50gnd_2p; term100: split220_4p
- sg13g2_IOPadInOut30mA 3.3 V max: light: lumped_1p; line: lumped_4p; std: r50gnd_2p; term100: split220_4p
- sg13g2_IOPadOut16mA 1.8 V typ: line: lumped_10p; pulldown: pulldown220_3p; pulldown_weak: pulldown680_10p; pullup: pullup470_3p; term100: split220_4p; term50: thevenin_100
- sg13g2_IOPadOut16mA 1.8 V min: line: lumped_4p, series47_line50_1n_22p; term50: line50_split100
- sg13g2_IOPadOut16mA 1.8 V max: light: lumped_1p; line: line50_5p; std: r50gnd_2p
- sg13g2_IOPadOut16mA 3.3 V typ: light: lumped_1p; line: lumped_10p; pulldown: pulldown220_3p; pulldown_weak: pulldown680_10p; pullup: pullup470_3p; term100: split220_4p; term50: thevenin_100
- sg13g2_IOPadOut16mA 3.3 V min: line: line50_5p; std: r50gnd_2p
- sg13g2_IOPadOut16mA 3.3 V max: line: line65_1n_2p, lumped_4p; std: r50gnd_2p
- sg13g2_IOPadOut30mA 1.8 V typ: light: lumped_1p; line: line65_1n_2p; pulldown: pulldown220_3p; pulldown_weak: pulldown680_10p; std: r50gnd_2p; term100: split220_4p; term50: line50_split100
- sg13g2_IOPadOut30mA 1.8 V min: line: line50_series22_5p, line65_1n_2p, lumped_10p, lumped_47p, series100_33p; pullup: pullup470_3p
- sg13g2_IOPadOut30mA 1.8 V max: line: line50_2n_47p, lumped_15p; pullup: pullup470_3p
- sg13g2_IOPadOut30mA 3.3 V typ: light: lumped_1p; pulldown: pulldown220_3p; pulldown_weak: pulldown680_10p; pullup: pullup470_3p; std: r50gnd_2p; term100: split220_4p; term50: line50_split100
- sg13g2_IOPadOut30mA 3.3 V min: line: lumped_15p
- sg13g2_IOPadOut30mA 3.3 V max: line: line50_series22_5p, series100_33p
- sg13g2_IOPadOut4mA 1.8 V typ: line: line50_2n_47p, line65_1n_2p, lumped_15p; pulldown_weak: pulldown680_10p; pullup: pullup470_3p; std: r50gnd_2p; term50: line50_split100
- sg13g2_IOPadOut4mA 1.8 V min: line: line65_1n_2p; pulldown: pulldown220_3p; term100: split220_4p
- sg13g2_IOPadOut4mA 1.8 V max: line: line50_5p, line50_series22_5p, line65_1n_2p, lumped_47p, series100_33p
- sg13g2_IOPadOut4mA 3.3 V typ: line: line50_2n_47p; pulldown: pulldown220_3p; pulldown_weak: pulldown680_10p; pullup: pullup470_3p; term50: line50_split100
- sg13g2_IOPadOut4mA 3.3 V min: line: line65_1n_2p, lumped_47p, lumped_4p; std: r50gnd_2p; term100: split220_4p
- sg13g2_IOPadOut4mA 3.3 V max: line: line65_1n_2p, lumped_4p; std: r50gnd_2p; term100: split220_4p

## Time steps by count

Each load deck's largest step: its fastest feature over 64 points, within 1-200 ps (tampad.characterise.steps).

| pad | iovdd | loads x corners | smallest step | median | largest |
|---|---|---|---|---|---|
| sg13g2_IOPadInOut30mA | 1.8 V | 15 | 14 ps | 27 ps | 99 ps |
| sg13g2_IOPadInOut30mA | 3.3 V | 16 | 5.2 ps | 12 ps | 45 ps |
| sg13g2_IOPadOut16mA | 1.8 V | 12 | 8 ps | 21.5 ps | 200 ps |
| sg13g2_IOPadOut16mA | 3.3 V | 12 | 4.8 ps | 12 ps | 55 ps |
| sg13g2_IOPadOut30mA | 1.8 V | 16 | 13 ps | 37.5 ps | 200 ps |
| sg13g2_IOPadOut30mA | 3.3 V | 10 | 7 ps | 13.5 ps | 61 ps |
| sg13g2_IOPadOut4mA | 1.8 V | 15 | 5 ps | 110 ps | 200 ps |
| sg13g2_IOPadOut4mA | 3.3 V | 14 | 3.5 ps | 17.5 ps | 200 ps |

The step study's sample (tests/test_steps.py): the worst move of any figure against the same decks 4x finer, in units of max(0.2 ps, 0.1 %):

- sg13g2_IOPadInOut30mA 3.3 V max, the chosen step, lumped_1p, step 5.2 ps: 0.23
- sg13g2_IOPadOut4mA 3.3 V max, the chosen step, line65_1n_2p, step 20 ps: 0.70
- sg13g2_IOPadOut4mA 1.8 V min, the chosen step, lumped_47p, step 200 ps: 0.00
- sg13g2_IOPadOut16mA 3.3 V max, the chosen step, lumped_1p, step 5.3 ps: 0.47
- sg13g2_IOPadInOut30mA 3.3 V max, twice the step, lumped_1p, step 5.2 ps: 0.30
- sg13g2_IOPadOut4mA 3.3 V max, twice the step, line65_1n_2p, step 20 ps: 0.34
- sg13g2_IOPadOut4mA 1.8 V min, twice the step, lumped_47p, step 200 ps: 0.01
- sg13g2_IOPadOut16mA 3.3 V max, twice the step, lumped_1p, step 5.3 ps: 1.15

## Kit reference: c2p -> pad delay vs the kit's Liberty

cell_rise/cell_fall at 0.02 ns input transition, per corner against the kit Liberty of that corner, model and transistor at that Liberty's own supplies and temperature; each load into the variant the rule picks. typ: the merged file's typ column; min and max: single-corner files made at the slow and fast Liberty's conditions. Limit: median |model vs Liberty| <= 25 % per pad and corner.

### typ: sg13g2_io_typ_1p2V_3p3V_25C.lib (iovdd 3.3 V, vdd 1.2 V, 25 C)

| pad | load | edge | variant | Liberty | transistor | model | model vs Liberty |
|---|---|---|---|---|---|---|---|
| sg13g2_IOPadOut4mA | 1 pF | rise | line | 1484.5 ps | 1316.0 ps | 1320.3 ps | -11.1 % |
| sg13g2_IOPadOut4mA | 1 pF | fall | line | 1337.1 ps | 1142.3 ps | 1147.0 ps | -14.2 % |
| sg13g2_IOPadOut4mA | 2 pF | rise | line | 1920.5 ps | 1752.3 ps | 1750.3 ps | -8.9 % |
| sg13g2_IOPadOut4mA | 2 pF | fall | line | 1764.4 ps | 1566.9 ps | 1578.8 ps | -10.5 % |
| sg13g2_IOPadOut4mA | 3 pF | rise | line | 2354.5 ps | 2184.9 ps | 2180.6 ps | -7.4 % |
| sg13g2_IOPadOut4mA | 3 pF | fall | line | 2191.4 ps | 1991.9 ps | 2011.5 ps | -8.2 % |
| sg13g2_IOPadOut4mA | 4 pF | rise | line | 2786.8 ps | 2616.4 ps | 2611.2 ps | -6.3 % |
| sg13g2_IOPadOut4mA | 4 pF | fall | line | 2618.8 ps | 2417.1 ps | 2443.6 ps | -6.7 % |
| sg13g2_IOPadOut4mA | 7 pF | rise | line | 4083.7 ps | 3909.1 ps | 3903.5 ps | -4.4 % |
| sg13g2_IOPadOut4mA | 7 pF | fall | line | 3900.8 ps | 3693.4 ps | 3738.9 ps | -4.1 % |
| sg13g2_IOPadOut4mA | 10 pF | rise | line | 5379.9 ps | 5201.0 ps | 5195.9 ps | -3.4 % |
| sg13g2_IOPadOut4mA | 10 pF | fall | line | 5182.6 ps | 4970.0 ps | 5033.5 ps | -2.9 % |
| sg13g2_IOPadOut16mA | 1 pF | rise | light | 1482.2 ps | 1324.9 ps | 1323.9 ps | -10.7 % |
| sg13g2_IOPadOut16mA | 1 pF | fall | light | 1295.4 ps | 1123.3 ps | 1123.4 ps | -13.3 % |
| sg13g2_IOPadOut16mA | 3 pF | rise | line | 1776.1 ps | 1613.3 ps | 1627.9 ps | -8.3 % |
| sg13g2_IOPadOut16mA | 3 pF | fall | line | 1531.1 ps | 1353.7 ps | 1350.3 ps | -11.8 % |
| sg13g2_IOPadOut16mA | 7 pF | rise | line | 2244.3 ps | 2071.8 ps | 2090.9 ps | -6.8 % |
| sg13g2_IOPadOut16mA | 7 pF | fall | line | 1944.3 ps | 1752.9 ps | 1753.5 ps | -9.8 % |
| sg13g2_IOPadOut16mA | 9 pF | rise | line | 2465.8 ps | 2290.5 ps | 2310.0 ps | -6.3 % |
| sg13g2_IOPadOut16mA | 9 pF | fall | line | 2146.3 ps | 1952.6 ps | 1953.1 ps | -9.0 % |
| sg13g2_IOPadOut16mA | 12 pF | rise | line | 2793.9 ps | 2616.0 ps | 2635.1 ps | -5.7 % |
| sg13g2_IOPadOut16mA | 12 pF | fall | line | 2456.6 ps | 2257.4 ps | 2258.3 ps | -8.1 % |
| sg13g2_IOPadOut16mA | 15 pF | rise | line | 3119.6 ps | 2940.2 ps | 2958.6 ps | -5.2 % |
| sg13g2_IOPadOut16mA | 15 pF | fall | line | 2767.5 ps | 2566.4 ps | 2568.0 ps | -7.2 % |
| sg13g2_IOPadOut30mA | 2 pF | rise | light | 1836.1 ps | 1665.0 ps | 1676.1 ps | -8.7 % |
| sg13g2_IOPadOut30mA | 2 pF | fall | light | 1660.0 ps | 1470.6 ps | 1469.6 ps | -11.5 % |
| sg13g2_IOPadOut30mA | 6 pF | rise | line | 2226.7 ps | 2047.5 ps | 2044.9 ps | -8.2 % |
| sg13g2_IOPadOut30mA | 6 pF | fall | line | 1943.9 ps | 1747.5 ps | 1745.5 ps | -10.2 % |
| sg13g2_IOPadOut30mA | 14 pF | rise | line | 2789.7 ps | 2591.0 ps | 2591.1 ps | -7.1 % |
| sg13g2_IOPadOut30mA | 14 pF | fall | line | 2412.7 ps | 2204.5 ps | 2201.5 ps | -8.8 % |
| sg13g2_IOPadOut30mA | 18 pF | rise | line | 3038.6 ps | 2835.1 ps | 2835.3 ps | -6.7 % |
| sg13g2_IOPadOut30mA | 18 pF | fall | line | 2630.3 ps | 2415.1 ps | 2409.8 ps | -8.4 % |
| sg13g2_IOPadOut30mA | 24 pF | rise | line | 3398.5 ps | 3190.6 ps | 3189.9 ps | -6.1 % |
| sg13g2_IOPadOut30mA | 24 pF | fall | line | 2948.9 ps | 2727.2 ps | 2719.0 ps | -7.8 % |
| sg13g2_IOPadOut30mA | 30 pF | rise | line | 3753.5 ps | 3540.3 ps | 3538.2 ps | -5.7 % |
| sg13g2_IOPadOut30mA | 30 pF | fall | line | 3268.1 ps | 3043.0 ps | 3032.6 ps | -7.2 % |
| sg13g2_IOPadInOut30mA | 1 pF | rise | light | 1742.5 ps | 1577.6 ps | 1584.1 ps | -9.1 % |
| sg13g2_IOPadInOut30mA | 1 pF | fall | light | 1642.6 ps | 1465.1 ps | 1466.0 ps | -10.8 % |
| sg13g2_IOPadInOut30mA | 2 pF | rise | light | 1884.0 ps | 1723.4 ps | 1734.4 ps | -7.9 % |
| sg13g2_IOPadInOut30mA | 2 pF | fall | light | 1726.7 ps | 1548.8 ps | 1548.5 ps | -10.3 % |
| sg13g2_IOPadInOut30mA | 3 pF | rise | line | 1999.0 ps | 1838.3 ps | 1837.1 ps | -8.1 % |
| sg13g2_IOPadInOut30mA | 3 pF | fall | line | 1805.3 ps | 1624.5 ps | 1616.9 ps | -10.4 % |
| sg13g2_IOPadInOut30mA | 4 pF | rise | line | 2099.0 ps | 1936.8 ps | 1934.4 ps | -7.8 % |
| sg13g2_IOPadInOut30mA | 4 pF | fall | line | 1878.0 ps | 1694.9 ps | 1690.5 ps | -10.0 % |
| sg13g2_IOPadInOut30mA | 7 pF | rise | line | 2350.8 ps | 2182.7 ps | 2180.7 ps | -7.2 % |
| sg13g2_IOPadInOut30mA | 7 pF | fall | line | 2075.4 ps | 1887.7 ps | 1887.5 ps | -9.1 % |
| sg13g2_IOPadInOut30mA | 10 pF | rise | line | 2567.0 ps | 2393.0 ps | 2392.4 ps | -6.8 % |
| sg13g2_IOPadInOut30mA | 10 pF | fall | line | 2255.9 ps | 2063.4 ps | 2063.3 ps | -8.5 % |

Median |model vs Liberty|: sg13g2_IOPadOut4mA 7.0 %, sg13g2_IOPadOut16mA 8.2 %, sg13g2_IOPadOut30mA 8.0 %, sg13g2_IOPadInOut30mA 8.8 %.

### min: sg13g2_io_slow_1p08V_3p0V_125C.lib (iovdd 3 V, vdd 1.08 V, 125 C)

| pad | load | edge | variant | Liberty | transistor | model | model vs Liberty |
|---|---|---|---|---|---|---|---|
| sg13g2_IOPadInOut30mA | 1 pF | rise | light | 2936.7 ps | 2647.4 ps | 2652.4 ps | -9.7 % |
| sg13g2_IOPadInOut30mA | 1 pF | fall | light | 3076.0 ps | 2771.7 ps | 2772.7 ps | -9.9 % |
| sg13g2_IOPadInOut30mA | 2 pF | rise | light | 3147.4 ps | 2863.0 ps | 2870.1 ps | -8.8 % |
| sg13g2_IOPadInOut30mA | 2 pF | fall | light | 3205.6 ps | 2900.3 ps | 2899.6 ps | -9.5 % |
| sg13g2_IOPadInOut30mA | 3 pF | rise | light | 3318.4 ps | 3033.0 ps | 3045.9 ps | -8.2 % |
| sg13g2_IOPadInOut30mA | 3 pF | fall | light | 3324.6 ps | 3015.9 ps | 3012.2 ps | -9.4 % |
| sg13g2_IOPadInOut30mA | 4 pF | rise | line | 3466.9 ps | 3179.3 ps | 3178.8 ps | -8.3 % |
| sg13g2_IOPadInOut30mA | 4 pF | fall | line | 3436.1 ps | 3123.8 ps | 3104.0 ps | -9.7 % |
| sg13g2_IOPadInOut30mA | 7 pF | rise | line | 3843.6 ps | 3547.9 ps | 3543.5 ps | -7.8 % |
| sg13g2_IOPadInOut30mA | 7 pF | fall | line | 3736.0 ps | 3417.5 ps | 3409.3 ps | -8.7 % |
| sg13g2_IOPadInOut30mA | 10 pF | rise | line | 4169.7 ps | 3866.4 ps | 3860.3 ps | -7.4 % |
| sg13g2_IOPadInOut30mA | 10 pF | fall | line | 4012.0 ps | 3685.6 ps | 3682.3 ps | -8.2 % |
| sg13g2_IOPadOut16mA | 1 pF | rise | light | 2575.2 ps | 2285.9 ps | 2288.7 ps | -11.1 % |
| sg13g2_IOPadOut16mA | 1 pF | fall | light | 2571.3 ps | 2253.9 ps | 2254.0 ps | -12.3 % |
| sg13g2_IOPadOut16mA | 3 pF | rise | line | 3018.3 ps | 2720.9 ps | 2738.1 ps | -9.3 % |
| sg13g2_IOPadOut16mA | 3 pF | fall | line | 2933.3 ps | 2604.9 ps | 2587.1 ps | -11.8 % |
| sg13g2_IOPadOut16mA | 7 pF | rise | line | 3732.8 ps | 3422.9 ps | 3447.5 ps | -7.6 % |
| sg13g2_IOPadOut16mA | 7 pF | fall | line | 3570.9 ps | 3222.4 ps | 3214.8 ps | -10.0 % |
| sg13g2_IOPadOut16mA | 9 pF | rise | line | 4072.3 ps | 3759.2 ps | 3784.3 ps | -7.1 % |
| sg13g2_IOPadOut16mA | 9 pF | fall | line | 3887.6 ps | 3533.6 ps | 3527.0 ps | -9.3 % |
| sg13g2_IOPadOut16mA | 12 pF | rise | line | 4575.7 ps | 4259.7 ps | 4284.5 ps | -6.4 % |
| sg13g2_IOPadOut16mA | 12 pF | fall | line | 4367.7 ps | 4008.0 ps | 4003.1 ps | -8.3 % |
| sg13g2_IOPadOut16mA | 15 pF | rise | line | 5075.9 ps | 4758.8 ps | 4782.6 ps | -5.8 % |
| sg13g2_IOPadOut16mA | 15 pF | fall | line | 4851.4 ps | 4487.7 ps | 4485.0 ps | -7.6 % |
| sg13g2_IOPadOut30mA | 2 pF | rise | light | 3074.5 ps | 2768.9 ps | 2775.9 ps | -9.7 % |
| sg13g2_IOPadOut30mA | 2 pF | fall | light | 3115.7 ps | 2778.0 ps | 2776.6 ps | -10.9 % |
| sg13g2_IOPadOut30mA | 6 pF | rise | line | 3655.3 ps | 3338.5 ps | 3334.5 ps | -8.8 % |
| sg13g2_IOPadOut30mA | 6 pF | fall | line | 3548.7 ps | 3200.7 ps | 3187.8 ps | -10.2 % |
| sg13g2_IOPadOut30mA | 14 pF | rise | line | 4502.8 ps | 4163.7 ps | 4155.0 ps | -7.7 % |
| sg13g2_IOPadOut30mA | 14 pF | fall | line | 4264.8 ps | 3899.7 ps | 3896.3 ps | -8.6 % |
| sg13g2_IOPadOut30mA | 18 pF | rise | line | 4883.8 ps | 4537.6 ps | 4526.7 ps | -7.3 % |
| sg13g2_IOPadOut30mA | 18 pF | fall | line | 4599.3 ps | 4225.6 ps | 4220.6 ps | -8.2 % |
| sg13g2_IOPadOut30mA | 24 pF | rise | line | 5437.3 ps | 5083.4 ps | 5069.0 ps | -6.8 % |
| sg13g2_IOPadOut30mA | 24 pF | fall | line | 5098.4 ps | 4711.9 ps | 4704.2 ps | -7.7 % |
| sg13g2_IOPadOut30mA | 30 pF | rise | line | 5979.2 ps | 5621.2 ps | 5603.4 ps | -6.3 % |
| sg13g2_IOPadOut30mA | 30 pF | fall | line | 5597.3 ps | 5204.9 ps | 5195.7 ps | -7.2 % |
| sg13g2_IOPadOut4mA | 1 pF | rise | line | 2616.4 ps | 2305.4 ps | 2318.5 ps | -11.4 % |
| sg13g2_IOPadOut4mA | 1 pF | fall | line | 2656.4 ps | 2287.2 ps | 2288.3 ps | -13.9 % |
| sg13g2_IOPadOut4mA | 2 pF | rise | line | 3285.7 ps | 2974.6 ps | 2991.9 ps | -8.9 % |
| sg13g2_IOPadOut4mA | 2 pF | fall | line | 3315.9 ps | 2940.5 ps | 2953.8 ps | -10.9 % |
| sg13g2_IOPadOut4mA | 3 pF | rise | line | 3951.8 ps | 3639.7 ps | 3659.7 ps | -7.4 % |
| sg13g2_IOPadOut4mA | 3 pF | fall | line | 3975.1 ps | 3596.7 ps | 3618.6 ps | -9.0 % |
| sg13g2_IOPadOut4mA | 4 pF | rise | line | 4617.4 ps | 4303.6 ps | 4325.6 ps | -6.3 % |
| sg13g2_IOPadOut4mA | 4 pF | fall | line | 4634.4 ps | 4253.7 ps | 4282.4 ps | -7.6 % |
| sg13g2_IOPadOut4mA | 7 pF | rise | line | 6612.0 ps | 6293.4 ps | 6318.9 ps | -4.4 % |
| sg13g2_IOPadOut4mA | 7 pF | fall | line | 6614.5 ps | 6226.2 ps | 6271.0 ps | -5.2 % |
| sg13g2_IOPadOut4mA | 10 pF | rise | line | 8605.6 ps | 8282.4 ps | 8310.0 ps | -3.4 % |
| sg13g2_IOPadOut4mA | 10 pF | fall | line | 8596.0 ps | 8199.7 ps | 8257.6 ps | -3.9 % |

Median |model vs Liberty|: sg13g2_IOPadInOut30mA 8.8 %, sg13g2_IOPadOut16mA 8.8 %, sg13g2_IOPadOut30mA 8.0 %, sg13g2_IOPadOut4mA 7.5 %.

### max: sg13g2_io_fast_1p32V_3p6V_m40C.lib (iovdd 3.6 V, vdd 1.32 V, -40 C)

| pad | load | edge | variant | Liberty | transistor | model | model vs Liberty |
|---|---|---|---|---|---|---|---|
| sg13g2_IOPadInOut30mA | 1 pF | rise | light | 1245.0 ps | 1125.7 ps | 1133.3 ps | -9.0 % |
| sg13g2_IOPadInOut30mA | 1 pF | fall | light | 1054.6 ps | 930.2 ps | 930.8 ps | -11.7 % |
| sg13g2_IOPadInOut30mA | 2 pF | rise | line | 1347.7 ps | 1232.9 ps | 1232.7 ps | -8.5 % |
| sg13g2_IOPadInOut30mA | 2 pF | fall | line | 1115.7 ps | 990.1 ps | 984.8 ps | -11.7 % |
| sg13g2_IOPadInOut30mA | 3 pF | rise | line | 1432.1 ps | 1318.0 ps | 1317.1 ps | -8.0 % |
| sg13g2_IOPadInOut30mA | 3 pF | fall | line | 1171.7 ps | 1044.3 ps | 1041.4 ps | -11.1 % |
| sg13g2_IOPadInOut30mA | 4 pF | rise | line | 1505.6 ps | 1390.8 ps | 1390.6 ps | -7.6 % |
| sg13g2_IOPadInOut30mA | 4 pF | fall | line | 1224.2 ps | 1095.0 ps | 1093.7 ps | -10.7 % |
| sg13g2_IOPadInOut30mA | 7 pF | rise | line | 1690.3 ps | 1571.2 ps | 1574.7 ps | -6.8 % |
| sg13g2_IOPadInOut30mA | 7 pF | fall | line | 1366.3 ps | 1233.9 ps | 1233.9 ps | -9.7 % |
| sg13g2_IOPadInOut30mA | 10 pF | rise | line | 1847.1 ps | 1723.1 ps | 1729.6 ps | -6.4 % |
| sg13g2_IOPadInOut30mA | 10 pF | fall | line | 1497.1 ps | 1360.4 ps | 1359.3 ps | -9.2 % |
| sg13g2_IOPadOut16mA | 1 pF | rise | line | 1035.9 ps | 930.3 ps | 936.2 ps | -9.6 % |
| sg13g2_IOPadOut16mA | 1 pF | fall | line | 802.9 ps | 690.0 ps | 681.5 ps | -15.1 % |
| sg13g2_IOPadOut16mA | 3 pF | rise | line | 1249.1 ps | 1139.7 ps | 1151.4 ps | -7.8 % |
| sg13g2_IOPadOut16mA | 3 pF | fall | line | 973.1 ps | 856.0 ps | 856.2 ps | -12.0 % |
| sg13g2_IOPadOut16mA | 7 pF | rise | line | 1581.2 ps | 1462.8 ps | 1479.0 ps | -6.5 % |
| sg13g2_IOPadOut16mA | 7 pF | fall | line | 1267.2 ps | 1141.3 ps | 1143.1 ps | -9.8 % |
| sg13g2_IOPadOut16mA | 9 pF | rise | line | 1736.1 ps | 1615.7 ps | 1631.9 ps | -6.0 % |
| sg13g2_IOPadOut16mA | 9 pF | fall | line | 1412.3 ps | 1283.2 ps | 1284.9 ps | -9.0 % |
| sg13g2_IOPadOut16mA | 12 pF | rise | line | 1964.9 ps | 1842.5 ps | 1858.0 ps | -5.4 % |
| sg13g2_IOPadOut16mA | 12 pF | fall | line | 1632.3 ps | 1500.3 ps | 1502.0 ps | -8.0 % |
| sg13g2_IOPadOut16mA | 15 pF | rise | line | 2193.6 ps | 2068.3 ps | 2082.6 ps | -5.1 % |
| sg13g2_IOPadOut16mA | 15 pF | fall | line | 1856.1 ps | 1720.9 ps | 1722.8 ps | -7.2 % |
| sg13g2_IOPadOut30mA | 2 pF | rise | line | 1313.1 ps | 1194.5 ps | 1194.2 ps | -9.1 % |
| sg13g2_IOPadOut30mA | 2 pF | fall | line | 1070.6 ps | 942.8 ps | 937.0 ps | -12.5 % |
| sg13g2_IOPadOut30mA | 6 pF | rise | line | 1599.1 ps | 1476.6 ps | 1478.9 ps | -7.5 % |
| sg13g2_IOPadOut30mA | 6 pF | fall | line | 1275.6 ps | 1142.0 ps | 1141.5 ps | -10.5 % |
| sg13g2_IOPadOut30mA | 14 pF | rise | line | 2006.3 ps | 1867.0 ps | 1876.3 ps | -6.5 % |
| sg13g2_IOPadOut30mA | 14 pF | fall | line | 1612.9 ps | 1470.6 ps | 1466.8 ps | -9.1 % |
| sg13g2_IOPadOut30mA | 18 pF | rise | line | 2182.3 ps | 2039.3 ps | 2050.1 ps | -6.1 % |
| sg13g2_IOPadOut30mA | 18 pF | fall | line | 1768.2 ps | 1621.2 ps | 1615.5 ps | -8.6 % |
| sg13g2_IOPadOut30mA | 24 pF | rise | line | 2438.2 ps | 2288.5 ps | 2300.6 ps | -5.6 % |
| sg13g2_IOPadOut30mA | 24 pF | fall | line | 1996.7 ps | 1843.4 ps | 1835.3 ps | -8.1 % |
| sg13g2_IOPadOut30mA | 30 pF | rise | line | 2687.3 ps | 2533.0 ps | 2545.1 ps | -5.3 % |
| sg13g2_IOPadOut30mA | 30 pF | fall | line | 2225.8 ps | 2067.8 ps | 2057.6 ps | -7.6 % |
| sg13g2_IOPadOut4mA | 1 pF | rise | line | 1011.8 ps | 899.9 ps | 904.3 ps | -10.6 % |
| sg13g2_IOPadOut4mA | 1 pF | fall | line | 823.1 ps | 699.5 ps | 701.6 ps | -14.8 % |
| sg13g2_IOPadOut4mA | 2 pF | rise | line | 1315.9 ps | 1204.4 ps | 1203.5 ps | -8.5 % |
| sg13g2_IOPadOut4mA | 2 pF | fall | line | 1129.4 ps | 1004.5 ps | 1007.8 ps | -10.8 % |
| sg13g2_IOPadOut4mA | 3 pF | rise | line | 1618.2 ps | 1505.8 ps | 1502.8 ps | -7.1 % |
| sg13g2_IOPadOut4mA | 3 pF | fall | line | 1435.8 ps | 1309.5 ps | 1316.0 ps | -8.3 % |
| sg13g2_IOPadOut4mA | 4 pF | rise | line | 1920.3 ps | 1806.3 ps | 1802.4 ps | -6.1 % |
| sg13g2_IOPadOut4mA | 4 pF | fall | line | 1742.1 ps | 1614.6 ps | 1626.0 ps | -6.7 % |
| sg13g2_IOPadOut4mA | 7 pF | rise | line | 2823.8 ps | 2706.1 ps | 2701.7 ps | -4.3 % |
| sg13g2_IOPadOut4mA | 7 pF | fall | line | 2662.1 ps | 2530.2 ps | 2551.4 ps | -4.2 % |
| sg13g2_IOPadOut4mA | 10 pF | rise | line | 3726.8 ps | 3605.1 ps | 3601.3 ps | -3.4 % |
| sg13g2_IOPadOut4mA | 10 pF | fall | line | 3582.8 ps | 3446.0 ps | 3471.0 ps | -3.1 % |

Median |model vs Liberty|: sg13g2_IOPadInOut30mA 9.1 %, sg13g2_IOPadOut16mA 7.9 %, sg13g2_IOPadOut30mA 7.8 %, sg13g2_IOPadOut4mA 6.9 %.

## Out pads held off: own gate nodes vs the tri-state sibling

Worst difference over the sweep, as a fraction of the limit max(1 %, 1 uA) (1.0 = at the limit).

| pad | iovdd | pad current | iovss current |
|---|---|---|---|
| sg13g2_IOPadOut16mA | 1.8 V | 0.010 | 0.000 |
| sg13g2_IOPadOut16mA | 3.3 V | 0.010 | 0.000 |
| sg13g2_IOPadOut30mA | 1.8 V | 0.010 | 0.000 |
| sg13g2_IOPadOut30mA | 3.3 V | 0.010 | 0.000 |
| sg13g2_IOPadOut4mA | 1.8 V | 0.010 | 0.000 |
| sg13g2_IOPadOut4mA | 3.3 V | 0.010 | 0.000 |

## Each variant into its own fixtures (limit 0.5 %)

- sg13g2_IOPadInOut30mA, iovdd 1.8 V: worst -0.11 % (fixture_50R_1.8V pad slew fall 20-80, line)
- sg13g2_IOPadOut16mA, iovdd 1.8 V: worst +0.26 % (fixture_50R_1.8V pad slew rise 20-80, light)
- sg13g2_IOPadOut30mA, iovdd 1.8 V: worst +0.17 % (fixture_50R_1.8V pad slew rise 20-80, std)
- sg13g2_IOPadOut4mA, iovdd 1.8 V: worst +1.13 % (fixture_100R_1.8V pad slew rise 20-80, pullup)
- sg13g2_IOPadOut4mA, iovdd 2.5 V: worst +0.62 % (fixture_100R_2.5V pad slew rise 20-80, pullup)
- sg13g2_IOPadOut4mA, iovdd 2.8 V: worst +0.52 % (fixture_100R_2.8V pad slew rise 20-80, pullup)

## Switching coefficients: extremes per pad and supply

Solved on a 2 ps grid, regularised towards the previous state where the fixtures cannot tell pullup from pulldown. Bound: -0.25..1.25 for every variant and edge.

| pad | iovdd | lowest Ku/Kd | where | highest Ku/Kd | where |
|---|---|---|---|---|---|
| sg13g2_IOPadInOut30mA | 1.8 V | -0.181 | max term50 rising | 1.181 | min light falling |
| sg13g2_IOPadInOut30mA | 3.3 V | -0.169 | max term50 rising | 1.048 | min pullup falling |
| sg13g2_IOPadOut16mA | 1.8 V | -0.108 | max term50 falling | 1.233 | min light falling |
| sg13g2_IOPadOut16mA | 3.3 V | -0.141 | min pulldown_weak rising | 1.138 | min light falling |
| sg13g2_IOPadOut30mA | 1.8 V | -0.180 | max term50 rising | 1.190 | min light falling |
| sg13g2_IOPadOut30mA | 3.3 V | -0.167 | max term50 rising | 1.083 | min light falling |
| sg13g2_IOPadOut4mA | 1.8 V | -0.159 | max pulldown_weak falling | 1.068 | max pulldown_weak falling |
| sg13g2_IOPadOut4mA | 3.3 V | -0.143 | max pullup falling | 1.054 | max line falling |

## Planted fault: capacitive loads forced onto term50

Rows out of tolerance (the check must fail by value):

- lumped_1p pad delay fall: -5.77 % (limit 73.2 ps)
- lumped_1p pad slew rise 20-80: -10.55 % (limit 15.5 ps)
- lumped_1p pad slew fall 20-80: -31.64 % (limit 26.2 ps)
- lumped_4p pad slew rise 20-80: -9.05 % (limit 29.0 ps)
- lumped_4p pad slew fall 20-80: -21.22 % (limit 36.0 ps)

## Merge: each column against its single-corner file

Worst miss of a merged I-V column against the table of the file it came from, at that file's own points, as a fraction of the check's tolerance max(5 %, 50 uA) (the grid aims at 0.02 within IBIS's 100 points, and the merge refuses above 0.25; at points the grids share the two are equal).

| pad | worst | where |
|---|---|---|
| sg13g2_IOPadIn | 0.000 | 1.8 V nominal, typ, [GND Clamp] |
| sg13g2_IOPadInOut30mA | 0.031 | 3.3 V nominal, min, [Pulldown] |
| sg13g2_IOPadOut16mA | 0.033 | 3.3 V nominal, min, [Pulldown] |
| sg13g2_IOPadOut30mA | 0.031 | 3.3 V nominal, min, [Pulldown] |
| sg13g2_IOPadOut4mA | 0.020 | 1.8 V nominal, max, [Pulldown] |

## Planted faults

Each fault played at 3.3 V typ against the transistor pad; the rows out of tolerance by the IBIS keyword of the table they test (count, worst). Keywords the fault must fail are marked *must fail*; tied: a table the fault reaches through the model's own physics or its solve (each test says why); every other keyword stayed within tolerance.

| fault | keyword | rows out | worst |
|---|---|---|---|
| [Pullup] and [Pulldown] exchanged, sg13g2_IOPadOut30mA | [Falling Waveform] (tied) | 1 of 6 | -5.63 % (lumped_4p pad slew fall 20-80) |
| [Pullup] and [Pulldown] exchanged, sg13g2_IOPadOut30mA | [Pulldown] (must fail) | 1 of 1 | -287.85 % (I-V driver low minus off) |
| [Pullup] and [Pulldown] exchanged, sg13g2_IOPadOut30mA | [Pullup] (must fail) | 1 of 1 | -258.90 % (I-V driver high minus off) |
| [Pullup] and [Pulldown] exchanged, sg13g2_IOPadOut30mA | [Rising Waveform] (tied) | 0 of 6 | - |
| [Pullup] and [Pulldown] exchanged, sg13g2_IOPadInOut30mA | [Falling Waveform] (tied) | 1 of 6 | -5.49 % (lumped_4p pad slew fall 20-80) |
| [Pullup] and [Pulldown] exchanged, sg13g2_IOPadInOut30mA | [Pulldown] (must fail) | 1 of 1 | -287.85 % (I-V driver low minus off) |
| [Pullup] and [Pulldown] exchanged, sg13g2_IOPadInOut30mA | [Pullup] (must fail) | 1 of 1 | -258.90 % (I-V driver high minus off) |
| [Pullup] and [Pulldown] exchanged, sg13g2_IOPadInOut30mA | [Rising Waveform] (tied) | 0 of 6 | - |
| [Pulldown] in mA under an A header | [Falling Waveform] (tied) | 0 of 6 | - |
| [Pulldown] in mA under an A header | [Pulldown] (must fail) | 1 of 1 | +100851.74 % (I-V driver low minus off) |
| [Pulldown] in mA under an A header | [Rising Waveform] (tied) | 0 of 6 | - |
| [Rising Waveform] and [Falling Waveform] exchanged | [Falling Waveform] (must fail) | 28 of 36 | +75.14 % (r50gnd_2p pad delay fall) |
| [Rising Waveform] and [Falling Waveform] exchanged | [Model] Polarity (tied) | 18 of 18 | -200.00 % (line50_2n_47p rx sense) |
| [Rising Waveform] and [Falling Waveform] exchanged | [Rising Waveform] (must fail) | 28 of 36 | +49.53 % (lumped_1p pad slew rise 20-80) |
| Polarity Inverting | [Falling Waveform] (tied) | 5 of 6 | +75.14 % (r50gnd_2p pad delay fall) |
| Polarity Inverting | [Model] Polarity (must fail) | 3 of 3 | -200.00 % (lumped_4p pad sense) |
| Polarity Inverting | [Rising Waveform] (tied) | 5 of 6 | -42.56 % (r50gnd_2p pad delay rise) |
| [Pulldown] fingers 1.2 um long (16 mA pad) | [Falling Waveform] (must fail) | 8 of 8 | +74.99 % (line50_5p rx slew fall 20-80) |
| [Pulldown] fingers 1.2 um long (16 mA pad) | [GND Clamp] (tied) | 1 of 1 | -39.37 % (I-V driver off, pad below VDD/2) |
| [Pulldown] fingers 1.2 um long (16 mA pad) | [Pulldown] (must fail) | 1 of 1 | -53.82 % (I-V driver low minus off) |
| [Pulldown] fingers 1.2 um long (16 mA pad) | [Rising Waveform] (tied) | 3 of 8 | -7.75 % (pullup470_3p pad slew rise 20-80) |

## IBIS Quality 3.0

Every one of the session's 40 files (single-corner and merged, every pad and supply) states IQ Score IQ0 (IBISCHK was not run) and that tampad's own checks of levels 1-2 all pass (3.1.2, and 5.2.5 with a receiver, by exception; 5.3.14 told, not gated); warnings in 40:

- sg13g2_IOPadIn 1.8: IQ 3.1.2 passed by exception: [Package] R_pkg: typ, min and max 0.00000E+00, 0.00000E+00, 0.00000E+00 are not min < typ < max; IQ 3.1.2 passed by exception: [Package] L_pkg: typ, min and max 0.00000E+00, 0.00000E+00, 0.00000E+00 are not min < typ < max; IQ 3.1.2 passed by exception: [Package] C_pkg: typ, min and max 0.00000E+00, 0.00000E+00, 0.00000E+00 are not min < typ < max; IQ 5.2.5 passed by exception: [Model] sg13g2_IOPadIn (Input): [Model Spec] gives no S_overshoot_high and no S_overshoot_low; IQ 5.3.14 warning: [Model] sg13g2_IOPadIn: [GND Clamp] typ: 7 points from -9.90000E-01 to -6.60000E-01 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadIn: [GND Clamp] min: 8 points from -9.80000E-01 to -5.10000E-01 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadIn: [GND Clamp] max: 6 points from -1.01000E+00 to -7.60000E-01 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadIn: [POWER Clamp] typ: 8 points from -1.00000E+00 to -6.70000E-01 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadIn: [POWER Clamp] min: 9 points from -9.80000E-01 to -5.30000E-01 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadIn: [POWER Clamp] max: 6 points from -1.02000E+00 to -7.70000E-01 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends
- sg13g2_IOPadIn 1.8 max: IQ 3.1.2 passed by exception: [Package] R_pkg: typ, min and max 0.00000E+00, 0.00000E+00, 0.00000E+00 are not min < typ < max; IQ 3.1.2 passed by exception: [Package] L_pkg: typ, min and max 0.00000E+00, 0.00000E+00, 0.00000E+00 are not min < typ < max; IQ 3.1.2 passed by exception: [Package] C_pkg: typ, min and max 0.00000E+00, 0.00000E+00, 0.00000E+00 are not min < typ < max; IQ 5.2.5 passed by exception: [Model] sg13g2_IOPadIn (Input): [Model Spec] gives no S_overshoot_high and no S_overshoot_low; IQ 5.3.14 warning: [Model] sg13g2_IOPadIn: [GND Clamp] typ: 3 points from -1.01000E+00 to -7.60000E-01 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadIn: [POWER Clamp] typ: 3 points from -1.02000E+00 to -7.70000E-01 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends
- sg13g2_IOPadIn 1.8 min: IQ 3.1.2 passed by exception: [Package] R_pkg: typ, min and max 0.00000E+00, 0.00000E+00, 0.00000E+00 are not min < typ < max; IQ 3.1.2 passed by exception: [Package] L_pkg: typ, min and max 0.00000E+00, 0.00000E+00, 0.00000E+00 are not min < typ < max; IQ 3.1.2 passed by exception: [Package] C_pkg: typ, min and max 0.00000E+00, 0.00000E+00, 0.00000E+00 are not min < typ < max; IQ 5.2.5 passed by exception: [Model] sg13g2_IOPadIn (Input): [Model Spec] gives no S_overshoot_high and no S_overshoot_low; IQ 5.3.14 warning: [Model] sg13g2_IOPadIn: [GND Clamp] typ: 4 points from -9.80000E-01 to -5.10000E-01 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadIn: [POWER Clamp] typ: 4 points from -9.80000E-01 to -5.30000E-01 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends
- sg13g2_IOPadIn 1.8 typ: IQ 3.1.2 passed by exception: [Package] R_pkg: typ, min and max 0.00000E+00, 0.00000E+00, 0.00000E+00 are not min < typ < max; IQ 3.1.2 passed by exception: [Package] L_pkg: typ, min and max 0.00000E+00, 0.00000E+00, 0.00000E+00 are not min < typ < max; IQ 3.1.2 passed by exception: [Package] C_pkg: typ, min and max 0.00000E+00, 0.00000E+00, 0.00000E+00 are not min < typ < max; IQ 5.2.5 passed by exception: [Model] sg13g2_IOPadIn (Input): [Model Spec] gives no S_overshoot_high and no S_overshoot_low; IQ 5.3.14 warning: [Model] sg13g2_IOPadIn: [GND Clamp] typ: 3 points from -9.90000E-01 to -6.60000E-01 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadIn: [POWER Clamp] typ: 4 points from -1.00000E+00 to -6.70000E-01 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends
- sg13g2_IOPadIn 3.3: IQ 3.1.2 passed by exception: [Package] R_pkg: typ, min and max 0.00000E+00, 0.00000E+00, 0.00000E+00 are not min < typ < max; IQ 3.1.2 passed by exception: [Package] L_pkg: typ, min and max 0.00000E+00, 0.00000E+00, 0.00000E+00 are not min < typ < max; IQ 3.1.2 passed by exception: [Package] C_pkg: typ, min and max 0.00000E+00, 0.00000E+00, 0.00000E+00 are not min < typ < max; IQ 5.2.5 passed by exception: [Model] sg13g2_IOPadIn (Input): [Model Spec] gives no S_overshoot_high and no S_overshoot_low; IQ 5.3.14 warning: [Model] sg13g2_IOPadIn: [GND Clamp] max: 7 points from -1.24000E+00 to -7.80000E-01 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadIn: [POWER Clamp] max: 7 points from -1.25000E+00 to -7.90000E-01 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends
- sg13g2_IOPadIn 3.3 max: IQ 3.1.2 passed by exception: [Package] R_pkg: typ, min and max 0.00000E+00, 0.00000E+00, 0.00000E+00 are not min < typ < max; IQ 3.1.2 passed by exception: [Package] L_pkg: typ, min and max 0.00000E+00, 0.00000E+00, 0.00000E+00 are not min < typ < max; IQ 3.1.2 passed by exception: [Package] C_pkg: typ, min and max 0.00000E+00, 0.00000E+00, 0.00000E+00 are not min < typ < max; IQ 5.2.5 passed by exception: [Model] sg13g2_IOPadIn (Input): [Model Spec] gives no S_overshoot_high and no S_overshoot_low; IQ 5.3.14 warning: [Model] sg13g2_IOPadIn: [GND Clamp] typ: 4 points from -1.24000E+00 to -7.80000E-01 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadIn: [POWER Clamp] typ: 4 points from -1.25000E+00 to -7.90000E-01 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends
- sg13g2_IOPadIn 3.3 min: IQ 3.1.2 passed by exception: [Package] R_pkg: typ, min and max 0.00000E+00, 0.00000E+00, 0.00000E+00 are not min < typ < max; IQ 3.1.2 passed by exception: [Package] L_pkg: typ, min and max 0.00000E+00, 0.00000E+00, 0.00000E+00 are not min < typ < max; IQ 3.1.2 passed by exception: [Package] C_pkg: typ, min and max 0.00000E+00, 0.00000E+00, 0.00000E+00 are not min < typ < max; IQ 5.2.5 passed by exception: [Model] sg13g2_IOPadIn (Input): [Model Spec] gives no S_overshoot_high and no S_overshoot_low; IQ 5.3.14 warning: [Model] sg13g2_IOPadIn: [GND Clamp] typ: 4 points from -1.35000E+00 to -5.60000E-01 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadIn: [POWER Clamp] typ: 5 points from -1.36000E+00 to -4.60000E-01 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends
- sg13g2_IOPadIn 3.3 typ: IQ 3.1.2 passed by exception: [Package] R_pkg: typ, min and max 0.00000E+00, 0.00000E+00, 0.00000E+00 are not min < typ < max; IQ 3.1.2 passed by exception: [Package] L_pkg: typ, min and max 0.00000E+00, 0.00000E+00, 0.00000E+00 are not min < typ < max; IQ 3.1.2 passed by exception: [Package] C_pkg: typ, min and max 0.00000E+00, 0.00000E+00, 0.00000E+00 are not min < typ < max; IQ 5.2.5 passed by exception: [Model] sg13g2_IOPadIn (Input): [Model Spec] gives no S_overshoot_high and no S_overshoot_low; IQ 5.3.14 warning: [Model] sg13g2_IOPadIn: [GND Clamp] typ: 4 points from -1.28000E+00 to -6.90000E-01 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadIn: [POWER Clamp] typ: 4 points from -1.29000E+00 to -7.00000E-01 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends
- sg13g2_IOPadInOut30mA 1.8: IQ 3.1.2 passed by exception: [Package] R_pkg: typ, min and max 0.00000E+00, 0.00000E+00, 0.00000E+00 are not min < typ < max; IQ 3.1.2 passed by exception: [Package] L_pkg: typ, min and max 0.00000E+00, 0.00000E+00, 0.00000E+00 are not min < typ < max; IQ 3.1.2 passed by exception: [Package] C_pkg: typ, min and max 0.00000E+00, 0.00000E+00, 0.00000E+00 are not min < typ < max; IQ 5.2.5 passed by exception: [Model] sg13g2_IOPadInOut30mA_std (I/O): [Model Spec] gives no S_overshoot_high and no S_overshoot_low; IQ 5.2.5 passed by exception: [Model] sg13g2_IOPadInOut30mA_light (I/O): [Model Spec] gives no S_overshoot_high and no S_overshoot_low; IQ 5.2.5 passed by exception: [Model] sg13g2_IOPadInOut30mA_line (I/O): [Model Spec] gives no S_overshoot_high and no S_overshoot_low; IQ 5.2.5 passed by exception: [Model] sg13g2_IOPadInOut30mA_term50 (I/O): [Model Spec] gives no S_overshoot_high and no S_overshoot_low; IQ 5.2.5 passed by exception: [Model] sg13g2_IOPadInOut30mA_term100 (I/O): [Model Spec] gives no S_overshoot_high and no S_overshoot_low; IQ 5.2.5 passed by exception: [Model] sg13g2_IOPadInOut30mA_pullup (I/O): [Model Spec] gives no S_overshoot_high and no S_overshoot_low; IQ 5.2.5 passed by exception: [Model] sg13g2_IOPadInOut30mA_pulldown (I/O): [Model Spec] gives no S_overshoot_high and no S_overshoot_low; IQ 5.2.5 passed by exception: [Model] sg13g2_IOPadInOut30mA_pulldown_weak (I/O): [Model Spec] gives no S_overshoot_high and no S_overshoot_low
- sg13g2_IOPadInOut30mA 1.8 max: IQ 3.1.2 passed by exception: [Package] R_pkg: typ, min and max 0.00000E+00, 0.00000E+00, 0.00000E+00 are not min < typ < max; IQ 3.1.2 passed by exception: [Package] L_pkg: typ, min and max 0.00000E+00, 0.00000E+00, 0.00000E+00 are not min < typ < max; IQ 3.1.2 passed by exception: [Package] C_pkg: typ, min and max 0.00000E+00, 0.00000E+00, 0.00000E+00 are not min < typ < max; IQ 5.2.5 passed by exception: [Model] sg13g2_IOPadInOut30mA_std (I/O): [Model Spec] gives no S_overshoot_high and no S_overshoot_low; IQ 5.2.5 passed by exception: [Model] sg13g2_IOPadInOut30mA_light (I/O): [Model Spec] gives no S_overshoot_high and no S_overshoot_low; IQ 5.2.5 passed by exception: [Model] sg13g2_IOPadInOut30mA_line (I/O): [Model Spec] gives no S_overshoot_high and no S_overshoot_low; IQ 5.2.5 passed by exception: [Model] sg13g2_IOPadInOut30mA_term50 (I/O): [Model Spec] gives no S_overshoot_high and no S_overshoot_low; IQ 5.2.5 passed by exception: [Model] sg13g2_IOPadInOut30mA_term100 (I/O): [Model Spec] gives no S_overshoot_high and no S_overshoot_low; IQ 5.2.5 passed by exception: [Model] sg13g2_IOPadInOut30mA_pullup (I/O): [Model Spec] gives no S_overshoot_high and no S_overshoot_low; IQ 5.2.5 passed by exception: [Model] sg13g2_IOPadInOut30mA_pulldown (I/O): [Model Spec] gives no S_overshoot_high and no S_overshoot_low; IQ 5.2.5 passed by exception: [Model] sg13g2_IOPadInOut30mA_pulldown_weak (I/O): [Model Spec] gives no S_overshoot_high and no S_overshoot_low
- sg13g2_IOPadInOut30mA 1.8 min: IQ 3.1.2 passed by exception: [Package] R_pkg: typ, min and max 0.00000E+00, 0.00000E+00, 0.00000E+00 are not min < typ < max; IQ 3.1.2 passed by exception: [Package] L_pkg: typ, min and max 0.00000E+00, 0.00000E+00, 0.00000E+00 are not min < typ < max; IQ 3.1.2 passed by exception: [Package] C_pkg: typ, min and max 0.00000E+00, 0.00000E+00, 0.00000E+00 are not min < typ < max; IQ 5.2.5 passed by exception: [Model] sg13g2_IOPadInOut30mA_std (I/O): [Model Spec] gives no S_overshoot_high and no S_overshoot_low; IQ 5.2.5 passed by exception: [Model] sg13g2_IOPadInOut30mA_light (I/O): [Model Spec] gives no S_overshoot_high and no S_overshoot_low; IQ 5.2.5 passed by exception: [Model] sg13g2_IOPadInOut30mA_line (I/O): [Model Spec] gives no S_overshoot_high and no S_overshoot_low; IQ 5.2.5 passed by exception: [Model] sg13g2_IOPadInOut30mA_term50 (I/O): [Model Spec] gives no S_overshoot_high and no S_overshoot_low; IQ 5.2.5 passed by exception: [Model] sg13g2_IOPadInOut30mA_term100 (I/O): [Model Spec] gives no S_overshoot_high and no S_overshoot_low; IQ 5.2.5 passed by exception: [Model] sg13g2_IOPadInOut30mA_pullup (I/O): [Model Spec] gives no S_overshoot_high and no S_overshoot_low; IQ 5.2.5 passed by exception: [Model] sg13g2_IOPadInOut30mA_pulldown (I/O): [Model Spec] gives no S_overshoot_high and no S_overshoot_low; IQ 5.2.5 passed by exception: [Model] sg13g2_IOPadInOut30mA_pulldown_weak (I/O): [Model Spec] gives no S_overshoot_high and no S_overshoot_low
- sg13g2_IOPadInOut30mA 1.8 typ: IQ 3.1.2 passed by exception: [Package] R_pkg: typ, min and max 0.00000E+00, 0.00000E+00, 0.00000E+00 are not min < typ < max; IQ 3.1.2 passed by exception: [Package] L_pkg: typ, min and max 0.00000E+00, 0.00000E+00, 0.00000E+00 are not min < typ < max; IQ 3.1.2 passed by exception: [Package] C_pkg: typ, min and max 0.00000E+00, 0.00000E+00, 0.00000E+00 are not min < typ < max; IQ 5.2.5 passed by exception: [Model] sg13g2_IOPadInOut30mA_std (I/O): [Model Spec] gives no S_overshoot_high and no S_overshoot_low; IQ 5.2.5 passed by exception: [Model] sg13g2_IOPadInOut30mA_light (I/O): [Model Spec] gives no S_overshoot_high and no S_overshoot_low; IQ 5.2.5 passed by exception: [Model] sg13g2_IOPadInOut30mA_line (I/O): [Model Spec] gives no S_overshoot_high and no S_overshoot_low; IQ 5.2.5 passed by exception: [Model] sg13g2_IOPadInOut30mA_term50 (I/O): [Model Spec] gives no S_overshoot_high and no S_overshoot_low; IQ 5.2.5 passed by exception: [Model] sg13g2_IOPadInOut30mA_term100 (I/O): [Model Spec] gives no S_overshoot_high and no S_overshoot_low; IQ 5.2.5 passed by exception: [Model] sg13g2_IOPadInOut30mA_pullup (I/O): [Model Spec] gives no S_overshoot_high and no S_overshoot_low; IQ 5.2.5 passed by exception: [Model] sg13g2_IOPadInOut30mA_pulldown (I/O): [Model Spec] gives no S_overshoot_high and no S_overshoot_low; IQ 5.2.5 passed by exception: [Model] sg13g2_IOPadInOut30mA_pulldown_weak (I/O): [Model Spec] gives no S_overshoot_high and no S_overshoot_low
- sg13g2_IOPadInOut30mA 3.3: IQ 3.1.2 passed by exception: [Package] R_pkg: typ, min and max 0.00000E+00, 0.00000E+00, 0.00000E+00 are not min < typ < max; IQ 3.1.2 passed by exception: [Package] L_pkg: typ, min and max 0.00000E+00, 0.00000E+00, 0.00000E+00 are not min < typ < max; IQ 3.1.2 passed by exception: [Package] C_pkg: typ, min and max 0.00000E+00, 0.00000E+00, 0.00000E+00 are not min < typ < max; IQ 5.2.5 passed by exception: [Model] sg13g2_IOPadInOut30mA_std (I/O): [Model Spec] gives no S_overshoot_high and no S_overshoot_low; IQ 5.3.14 warning: [Model] sg13g2_IOPadInOut30mA_std: [Pulldown] typ: 1 point from 6.16000E+00 to 6.16000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadInOut30mA_std: [Pulldown] max: 1 point from 5.94000E+00 to 5.94000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadInOut30mA_std: [Pullup] typ: 7 points from 5.80000E+00 to 6.90000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadInOut30mA_std: [Pullup] min: 7 points from 5.64000E+00 to 6.72000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadInOut30mA_std: [Pullup] max: 7 points from 6.07000E+00 to 6.98000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.2.5 passed by exception: [Model] sg13g2_IOPadInOut30mA_light (I/O): [Model Spec] gives no S_overshoot_high and no S_overshoot_low; IQ 5.3.14 warning: [Model] sg13g2_IOPadInOut30mA_light: [Pulldown] typ: 1 point from 6.16000E+00 to 6.16000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadInOut30mA_light: [Pulldown] max: 1 point from 5.94000E+00 to 5.94000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadInOut30mA_light: [Pullup] typ: 7 points from 5.80000E+00 to 6.90000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadInOut30mA_light: [Pullup] min: 7 points from 5.64000E+00 to 6.72000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadInOut30mA_light: [Pullup] max: 7 points from 6.07000E+00 to 6.98000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.2.5 passed by exception: [Model] sg13g2_IOPadInOut30mA_line (I/O): [Model Spec] gives no S_overshoot_high and no S_overshoot_low; IQ 5.3.14 warning: [Model] sg13g2_IOPadInOut30mA_line: [Pulldown] typ: 1 point from 6.16000E+00 to 6.16000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadInOut30mA_line: [Pulldown] max: 1 point from 5.94000E+00 to 5.94000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadInOut30mA_line: [Pullup] typ: 7 points from 5.80000E+00 to 6.90000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadInOut30mA_line: [Pullup] min: 7 points from 5.64000E+00 to 6.72000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadInOut30mA_line: [Pullup] max: 7 points from 6.07000E+00 to 6.98000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.2.5 passed by exception: [Model] sg13g2_IOPadInOut30mA_term50 (I/O): [Model Spec] gives no S_overshoot_high and no S_overshoot_low; IQ 5.3.14 warning: [Model] sg13g2_IOPadInOut30mA_term50: [Pulldown] typ: 1 point from 6.16000E+00 to 6.16000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadInOut30mA_term50: [Pulldown] max: 1 point from 5.94000E+00 to 5.94000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadInOut30mA_term50: [Pullup] typ: 7 points from 5.80000E+00 to 6.90000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadInOut30mA_term50: [Pullup] min: 7 points from 5.64000E+00 to 6.72000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadInOut30mA_term50: [Pullup] max: 7 points from 6.07000E+00 to 6.98000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.2.5 passed by exception: [Model] sg13g2_IOPadInOut30mA_term100 (I/O): [Model Spec] gives no S_overshoot_high and no S_overshoot_low; IQ 5.3.14 warning: [Model] sg13g2_IOPadInOut30mA_term100: [Pulldown] typ: 1 point from 6.16000E+00 to 6.16000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadInOut30mA_term100: [Pulldown] max: 1 point from 5.94000E+00 to 5.94000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadInOut30mA_term100: [Pullup] typ: 7 points from 5.80000E+00 to 6.90000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadInOut30mA_term100: [Pullup] min: 7 points from 5.64000E+00 to 6.72000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadInOut30mA_term100: [Pullup] max: 7 points from 6.07000E+00 to 6.98000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.2.5 passed by exception: [Model] sg13g2_IOPadInOut30mA_pullup (I/O): [Model Spec] gives no S_overshoot_high and no S_overshoot_low; IQ 5.3.14 warning: [Model] sg13g2_IOPadInOut30mA_pullup: [Pulldown] typ: 1 point from 6.16000E+00 to 6.16000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadInOut30mA_pullup: [Pulldown] max: 1 point from 5.94000E+00 to 5.94000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadInOut30mA_pullup: [Pullup] typ: 7 points from 5.80000E+00 to 6.90000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadInOut30mA_pullup: [Pullup] min: 7 points from 5.64000E+00 to 6.72000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadInOut30mA_pullup: [Pullup] max: 7 points from 6.07000E+00 to 6.98000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.2.5 passed by exception: [Model] sg13g2_IOPadInOut30mA_pulldown (I/O): [Model Spec] gives no S_overshoot_high and no S_overshoot_low; IQ 5.3.14 warning: [Model] sg13g2_IOPadInOut30mA_pulldown: [Pulldown] typ: 1 point from 6.16000E+00 to 6.16000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadInOut30mA_pulldown: [Pulldown] max: 1 point from 5.94000E+00 to 5.94000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadInOut30mA_pulldown: [Pullup] typ: 7 points from 5.80000E+00 to 6.90000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadInOut30mA_pulldown: [Pullup] min: 7 points from 5.64000E+00 to 6.72000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadInOut30mA_pulldown: [Pullup] max: 7 points from 6.07000E+00 to 6.98000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.2.5 passed by exception: [Model] sg13g2_IOPadInOut30mA_pulldown_weak (I/O): [Model Spec] gives no S_overshoot_high and no S_overshoot_low; IQ 5.3.14 warning: [Model] sg13g2_IOPadInOut30mA_pulldown_weak: [Pulldown] typ: 1 point from 6.16000E+00 to 6.16000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadInOut30mA_pulldown_weak: [Pulldown] max: 1 point from 5.94000E+00 to 5.94000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadInOut30mA_pulldown_weak: [Pullup] typ: 7 points from 5.80000E+00 to 6.90000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadInOut30mA_pulldown_weak: [Pullup] min: 7 points from 5.64000E+00 to 6.72000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadInOut30mA_pulldown_weak: [Pullup] max: 7 points from 6.07000E+00 to 6.98000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends
- sg13g2_IOPadInOut30mA 3.3 max: IQ 3.1.2 passed by exception: [Package] R_pkg: typ, min and max 0.00000E+00, 0.00000E+00, 0.00000E+00 are not min < typ < max; IQ 3.1.2 passed by exception: [Package] L_pkg: typ, min and max 0.00000E+00, 0.00000E+00, 0.00000E+00 are not min < typ < max; IQ 3.1.2 passed by exception: [Package] C_pkg: typ, min and max 0.00000E+00, 0.00000E+00, 0.00000E+00 are not min < typ < max; IQ 5.2.5 passed by exception: [Model] sg13g2_IOPadInOut30mA_std (I/O): [Model Spec] gives no S_overshoot_high and no S_overshoot_low; IQ 5.3.14 warning: [Model] sg13g2_IOPadInOut30mA_std: [Pulldown] typ: 1 point from 5.94000E+00 to 5.94000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadInOut30mA_std: [Pullup] typ: 3 points from 6.07000E+00 to 6.98000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.2.5 passed by exception: [Model] sg13g2_IOPadInOut30mA_light (I/O): [Model Spec] gives no S_overshoot_high and no S_overshoot_low; IQ 5.3.14 warning: [Model] sg13g2_IOPadInOut30mA_light: [Pulldown] typ: 1 point from 5.94000E+00 to 5.94000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadInOut30mA_light: [Pullup] typ: 3 points from 6.07000E+00 to 6.98000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.2.5 passed by exception: [Model] sg13g2_IOPadInOut30mA_line (I/O): [Model Spec] gives no S_overshoot_high and no S_overshoot_low; IQ 5.3.14 warning: [Model] sg13g2_IOPadInOut30mA_line: [Pulldown] typ: 1 point from 5.94000E+00 to 5.94000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadInOut30mA_line: [Pullup] typ: 3 points from 6.07000E+00 to 6.98000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.2.5 passed by exception: [Model] sg13g2_IOPadInOut30mA_term50 (I/O): [Model Spec] gives no S_overshoot_high and no S_overshoot_low; IQ 5.3.14 warning: [Model] sg13g2_IOPadInOut30mA_term50: [Pulldown] typ: 1 point from 5.94000E+00 to 5.94000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadInOut30mA_term50: [Pullup] typ: 3 points from 6.07000E+00 to 6.98000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.2.5 passed by exception: [Model] sg13g2_IOPadInOut30mA_term100 (I/O): [Model Spec] gives no S_overshoot_high and no S_overshoot_low; IQ 5.3.14 warning: [Model] sg13g2_IOPadInOut30mA_term100: [Pulldown] typ: 1 point from 5.94000E+00 to 5.94000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadInOut30mA_term100: [Pullup] typ: 3 points from 6.07000E+00 to 6.98000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.2.5 passed by exception: [Model] sg13g2_IOPadInOut30mA_pullup (I/O): [Model Spec] gives no S_overshoot_high and no S_overshoot_low; IQ 5.3.14 warning: [Model] sg13g2_IOPadInOut30mA_pullup: [Pulldown] typ: 1 point from 5.94000E+00 to 5.94000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadInOut30mA_pullup: [Pullup] typ: 3 points from 6.07000E+00 to 6.98000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.2.5 passed by exception: [Model] sg13g2_IOPadInOut30mA_pulldown (I/O): [Model Spec] gives no S_overshoot_high and no S_overshoot_low; IQ 5.3.14 warning: [Model] sg13g2_IOPadInOut30mA_pulldown: [Pulldown] typ: 1 point from 5.94000E+00 to 5.94000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadInOut30mA_pulldown: [Pullup] typ: 3 points from 6.07000E+00 to 6.98000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.2.5 passed by exception: [Model] sg13g2_IOPadInOut30mA_pulldown_weak (I/O): [Model Spec] gives no S_overshoot_high and no S_overshoot_low; IQ 5.3.14 warning: [Model] sg13g2_IOPadInOut30mA_pulldown_weak: [Pulldown] typ: 1 point from 5.94000E+00 to 5.94000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadInOut30mA_pulldown_weak: [Pullup] typ: 3 points from 6.07000E+00 to 6.98000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends
- sg13g2_IOPadInOut30mA 3.3 min: IQ 3.1.2 passed by exception: [Package] R_pkg: typ, min and max 0.00000E+00, 0.00000E+00, 0.00000E+00 are not min < typ < max; IQ 3.1.2 passed by exception: [Package] L_pkg: typ, min and max 0.00000E+00, 0.00000E+00, 0.00000E+00 are not min < typ < max; IQ 3.1.2 passed by exception: [Package] C_pkg: typ, min and max 0.00000E+00, 0.00000E+00, 0.00000E+00 are not min < typ < max; IQ 5.2.5 passed by exception: [Model] sg13g2_IOPadInOut30mA_std (I/O): [Model Spec] gives no S_overshoot_high and no S_overshoot_low; IQ 5.3.14 warning: [Model] sg13g2_IOPadInOut30mA_std: [Pulldown] typ: 3 points from 5.24000E+00 to 6.22000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadInOut30mA_std: [Pullup] typ: 3 points from 5.64000E+00 to 6.72000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends; IQ 5.2.5 passed by exception: [Model] sg13g2_IOPadInOut30mA_light (I/O): [Model Spec] gives no S_overshoot_high and no S_overshoot_low; IQ 5.3.14 warning: [Model] sg13g2_IOPadInOut30mA_light: [Pulldown] typ: 3 points from 5.24000E+00 to 6.22000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadInOut30mA_light: [Pullup] typ: 3 points from 5.64000E+00 to 6.72000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends; IQ 5.2.5 passed by exception: [Model] sg13g2_IOPadInOut30mA_line (I/O): [Model Spec] gives no S_overshoot_high and no S_overshoot_low; IQ 5.3.14 warning: [Model] sg13g2_IOPadInOut30mA_line: [Pulldown] typ: 3 points from 5.24000E+00 to 6.22000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadInOut30mA_line: [Pullup] typ: 3 points from 5.64000E+00 to 6.72000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends; IQ 5.2.5 passed by exception: [Model] sg13g2_IOPadInOut30mA_term50 (I/O): [Model Spec] gives no S_overshoot_high and no S_overshoot_low; IQ 5.3.14 warning: [Model] sg13g2_IOPadInOut30mA_term50: [Pulldown] typ: 3 points from 5.24000E+00 to 6.22000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadInOut30mA_term50: [Pullup] typ: 3 points from 5.64000E+00 to 6.72000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends; IQ 5.2.5 passed by exception: [Model] sg13g2_IOPadInOut30mA_term100 (I/O): [Model Spec] gives no S_overshoot_high and no S_overshoot_low; IQ 5.3.14 warning: [Model] sg13g2_IOPadInOut30mA_term100: [Pulldown] typ: 3 points from 5.24000E+00 to 6.22000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadInOut30mA_term100: [Pullup] typ: 3 points from 5.64000E+00 to 6.72000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends; IQ 5.2.5 passed by exception: [Model] sg13g2_IOPadInOut30mA_pullup (I/O): [Model Spec] gives no S_overshoot_high and no S_overshoot_low; IQ 5.3.14 warning: [Model] sg13g2_IOPadInOut30mA_pullup: [Pulldown] typ: 3 points from 5.24000E+00 to 6.22000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadInOut30mA_pullup: [Pullup] typ: 3 points from 5.64000E+00 to 6.72000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends; IQ 5.2.5 passed by exception: [Model] sg13g2_IOPadInOut30mA_pulldown (I/O): [Model Spec] gives no S_overshoot_high and no S_overshoot_low; IQ 5.3.14 warning: [Model] sg13g2_IOPadInOut30mA_pulldown: [Pulldown] typ: 3 points from 5.24000E+00 to 6.22000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadInOut30mA_pulldown: [Pullup] typ: 3 points from 5.64000E+00 to 6.72000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends; IQ 5.2.5 passed by exception: [Model] sg13g2_IOPadInOut30mA_pulldown_weak (I/O): [Model Spec] gives no S_overshoot_high and no S_overshoot_low; IQ 5.3.14 warning: [Model] sg13g2_IOPadInOut30mA_pulldown_weak: [Pulldown] typ: 3 points from 5.24000E+00 to 6.22000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadInOut30mA_pulldown_weak: [Pullup] typ: 3 points from 5.64000E+00 to 6.72000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends
- sg13g2_IOPadInOut30mA 3.3 typ: IQ 3.1.2 passed by exception: [Package] R_pkg: typ, min and max 0.00000E+00, 0.00000E+00, 0.00000E+00 are not min < typ < max; IQ 3.1.2 passed by exception: [Package] L_pkg: typ, min and max 0.00000E+00, 0.00000E+00, 0.00000E+00 are not min < typ < max; IQ 3.1.2 passed by exception: [Package] C_pkg: typ, min and max 0.00000E+00, 0.00000E+00, 0.00000E+00 are not min < typ < max; IQ 5.2.5 passed by exception: [Model] sg13g2_IOPadInOut30mA_std (I/O): [Model Spec] gives no S_overshoot_high and no S_overshoot_low; IQ 5.3.14 warning: [Model] sg13g2_IOPadInOut30mA_std: [Pulldown] typ: 1 point from 6.16000E+00 to 6.16000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadInOut30mA_std: [Pullup] typ: 3 points from 5.80000E+00 to 6.90000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.2.5 passed by exception: [Model] sg13g2_IOPadInOut30mA_light (I/O): [Model Spec] gives no S_overshoot_high and no S_overshoot_low; IQ 5.3.14 warning: [Model] sg13g2_IOPadInOut30mA_light: [Pulldown] typ: 1 point from 6.16000E+00 to 6.16000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadInOut30mA_light: [Pullup] typ: 3 points from 5.80000E+00 to 6.90000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.2.5 passed by exception: [Model] sg13g2_IOPadInOut30mA_line (I/O): [Model Spec] gives no S_overshoot_high and no S_overshoot_low; IQ 5.3.14 warning: [Model] sg13g2_IOPadInOut30mA_line: [Pulldown] typ: 1 point from 6.16000E+00 to 6.16000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadInOut30mA_line: [Pullup] typ: 3 points from 5.80000E+00 to 6.90000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.2.5 passed by exception: [Model] sg13g2_IOPadInOut30mA_term50 (I/O): [Model Spec] gives no S_overshoot_high and no S_overshoot_low; IQ 5.3.14 warning: [Model] sg13g2_IOPadInOut30mA_term50: [Pulldown] typ: 1 point from 6.16000E+00 to 6.16000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadInOut30mA_term50: [Pullup] typ: 3 points from 5.80000E+00 to 6.90000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.2.5 passed by exception: [Model] sg13g2_IOPadInOut30mA_term100 (I/O): [Model Spec] gives no S_overshoot_high and no S_overshoot_low; IQ 5.3.14 warning: [Model] sg13g2_IOPadInOut30mA_term100: [Pulldown] typ: 1 point from 6.16000E+00 to 6.16000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadInOut30mA_term100: [Pullup] typ: 3 points from 5.80000E+00 to 6.90000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.2.5 passed by exception: [Model] sg13g2_IOPadInOut30mA_pullup (I/O): [Model Spec] gives no S_overshoot_high and no S_overshoot_low; IQ 5.3.14 warning: [Model] sg13g2_IOPadInOut30mA_pullup: [Pulldown] typ: 1 point from 6.16000E+00 to 6.16000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadInOut30mA_pullup: [Pullup] typ: 3 points from 5.80000E+00 to 6.90000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.2.5 passed by exception: [Model] sg13g2_IOPadInOut30mA_pulldown (I/O): [Model Spec] gives no S_overshoot_high and no S_overshoot_low; IQ 5.3.14 warning: [Model] sg13g2_IOPadInOut30mA_pulldown: [Pulldown] typ: 1 point from 6.16000E+00 to 6.16000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadInOut30mA_pulldown: [Pullup] typ: 3 points from 5.80000E+00 to 6.90000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.2.5 passed by exception: [Model] sg13g2_IOPadInOut30mA_pulldown_weak (I/O): [Model Spec] gives no S_overshoot_high and no S_overshoot_low; IQ 5.3.14 warning: [Model] sg13g2_IOPadInOut30mA_pulldown_weak: [Pulldown] typ: 1 point from 6.16000E+00 to 6.16000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadInOut30mA_pulldown_weak: [Pullup] typ: 3 points from 5.80000E+00 to 6.90000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends
- sg13g2_IOPadOut16mA 1.8: IQ 3.1.2 passed by exception: [Package] R_pkg: typ, min and max 0.00000E+00, 0.00000E+00, 0.00000E+00 are not min < typ < max; IQ 3.1.2 passed by exception: [Package] L_pkg: typ, min and max 0.00000E+00, 0.00000E+00, 0.00000E+00 are not min < typ < max; IQ 3.1.2 passed by exception: [Package] C_pkg: typ, min and max 0.00000E+00, 0.00000E+00, 0.00000E+00 are not min < typ < max
- sg13g2_IOPadOut16mA 1.8 max: IQ 3.1.2 passed by exception: [Package] R_pkg: typ, min and max 0.00000E+00, 0.00000E+00, 0.00000E+00 are not min < typ < max; IQ 3.1.2 passed by exception: [Package] L_pkg: typ, min and max 0.00000E+00, 0.00000E+00, 0.00000E+00 are not min < typ < max; IQ 3.1.2 passed by exception: [Package] C_pkg: typ, min and max 0.00000E+00, 0.00000E+00, 0.00000E+00 are not min < typ < max
- sg13g2_IOPadOut16mA 1.8 min: IQ 3.1.2 passed by exception: [Package] R_pkg: typ, min and max 0.00000E+00, 0.00000E+00, 0.00000E+00 are not min < typ < max; IQ 3.1.2 passed by exception: [Package] L_pkg: typ, min and max 0.00000E+00, 0.00000E+00, 0.00000E+00 are not min < typ < max; IQ 3.1.2 passed by exception: [Package] C_pkg: typ, min and max 0.00000E+00, 0.00000E+00, 0.00000E+00 are not min < typ < max
- sg13g2_IOPadOut16mA 1.8 typ: IQ 3.1.2 passed by exception: [Package] R_pkg: typ, min and max 0.00000E+00, 0.00000E+00, 0.00000E+00 are not min < typ < max; IQ 3.1.2 passed by exception: [Package] L_pkg: typ, min and max 0.00000E+00, 0.00000E+00, 0.00000E+00 are not min < typ < max; IQ 3.1.2 passed by exception: [Package] C_pkg: typ, min and max 0.00000E+00, 0.00000E+00, 0.00000E+00 are not min < typ < max
- sg13g2_IOPadOut16mA 3.3: IQ 3.1.2 passed by exception: [Package] R_pkg: typ, min and max 0.00000E+00, 0.00000E+00, 0.00000E+00 are not min < typ < max; IQ 3.1.2 passed by exception: [Package] L_pkg: typ, min and max 0.00000E+00, 0.00000E+00, 0.00000E+00 are not min < typ < max; IQ 3.1.2 passed by exception: [Package] C_pkg: typ, min and max 0.00000E+00, 0.00000E+00, 0.00000E+00 are not min < typ < max; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut16mA_std: [Pulldown] typ: 1 point from 6.17000E+00 to 6.17000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut16mA_std: [Pulldown] max: 1 point from 5.94000E+00 to 5.94000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut16mA_std: [Pullup] min: 7 points from 5.92000E+00 to 6.81000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut16mA_light: [Pulldown] typ: 1 point from 6.17000E+00 to 6.17000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut16mA_light: [Pulldown] max: 1 point from 5.94000E+00 to 5.94000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut16mA_light: [Pullup] min: 7 points from 5.92000E+00 to 6.81000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut16mA_line: [Pulldown] typ: 1 point from 6.17000E+00 to 6.17000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut16mA_line: [Pulldown] max: 1 point from 5.94000E+00 to 5.94000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut16mA_line: [Pullup] min: 7 points from 5.92000E+00 to 6.81000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut16mA_term50: [Pulldown] typ: 1 point from 6.17000E+00 to 6.17000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut16mA_term50: [Pulldown] max: 1 point from 5.94000E+00 to 5.94000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut16mA_term50: [Pullup] min: 7 points from 5.92000E+00 to 6.81000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut16mA_term100: [Pulldown] typ: 1 point from 6.17000E+00 to 6.17000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut16mA_term100: [Pulldown] max: 1 point from 5.94000E+00 to 5.94000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut16mA_term100: [Pullup] min: 7 points from 5.92000E+00 to 6.81000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut16mA_pullup: [Pulldown] typ: 1 point from 6.17000E+00 to 6.17000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut16mA_pullup: [Pulldown] max: 1 point from 5.94000E+00 to 5.94000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut16mA_pullup: [Pullup] min: 7 points from 5.92000E+00 to 6.81000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut16mA_pulldown: [Pulldown] typ: 1 point from 6.17000E+00 to 6.17000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut16mA_pulldown: [Pulldown] max: 1 point from 5.94000E+00 to 5.94000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut16mA_pulldown: [Pullup] min: 7 points from 5.92000E+00 to 6.81000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut16mA_pulldown_weak: [Pulldown] typ: 1 point from 6.17000E+00 to 6.17000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut16mA_pulldown_weak: [Pulldown] max: 1 point from 5.94000E+00 to 5.94000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut16mA_pulldown_weak: [Pullup] min: 7 points from 5.92000E+00 to 6.81000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends
- sg13g2_IOPadOut16mA 3.3 max: IQ 3.1.2 passed by exception: [Package] R_pkg: typ, min and max 0.00000E+00, 0.00000E+00, 0.00000E+00 are not min < typ < max; IQ 3.1.2 passed by exception: [Package] L_pkg: typ, min and max 0.00000E+00, 0.00000E+00, 0.00000E+00 are not min < typ < max; IQ 3.1.2 passed by exception: [Package] C_pkg: typ, min and max 0.00000E+00, 0.00000E+00, 0.00000E+00 are not min < typ < max; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut16mA_std: [Pulldown] typ: 1 point from 5.94000E+00 to 5.94000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 2 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut16mA_std: [Pullup] typ: 4 points from 5.88000E+00 to 6.93000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut16mA_light: [Pulldown] typ: 1 point from 5.94000E+00 to 5.94000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 2 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut16mA_light: [Pullup] typ: 4 points from 5.88000E+00 to 6.93000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut16mA_line: [Pulldown] typ: 1 point from 5.94000E+00 to 5.94000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 2 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut16mA_line: [Pullup] typ: 4 points from 5.88000E+00 to 6.93000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut16mA_term50: [Pulldown] typ: 1 point from 5.94000E+00 to 5.94000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 2 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut16mA_term50: [Pullup] typ: 4 points from 5.88000E+00 to 6.93000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut16mA_term100: [Pulldown] typ: 1 point from 5.94000E+00 to 5.94000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 2 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut16mA_term100: [Pullup] typ: 4 points from 5.88000E+00 to 6.93000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut16mA_pullup: [Pulldown] typ: 1 point from 5.94000E+00 to 5.94000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 2 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut16mA_pullup: [Pullup] typ: 4 points from 5.88000E+00 to 6.93000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut16mA_pulldown: [Pulldown] typ: 1 point from 5.94000E+00 to 5.94000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 2 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut16mA_pulldown: [Pullup] typ: 4 points from 5.88000E+00 to 6.93000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut16mA_pulldown_weak: [Pulldown] typ: 1 point from 5.94000E+00 to 5.94000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 2 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut16mA_pulldown_weak: [Pullup] typ: 4 points from 5.88000E+00 to 6.93000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends
- sg13g2_IOPadOut16mA 3.3 min: IQ 3.1.2 passed by exception: [Package] R_pkg: typ, min and max 0.00000E+00, 0.00000E+00, 0.00000E+00 are not min < typ < max; IQ 3.1.2 passed by exception: [Package] L_pkg: typ, min and max 0.00000E+00, 0.00000E+00, 0.00000E+00 are not min < typ < max; IQ 3.1.2 passed by exception: [Package] C_pkg: typ, min and max 0.00000E+00, 0.00000E+00, 0.00000E+00 are not min < typ < max; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut16mA_std: [Pulldown] typ: 3 points from 5.09000E+00 to 6.19000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut16mA_std: [Pullup] typ: 3 points from 5.92000E+00 to 6.81000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut16mA_light: [Pulldown] typ: 3 points from 5.09000E+00 to 6.19000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut16mA_light: [Pullup] typ: 3 points from 5.92000E+00 to 6.81000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut16mA_line: [Pulldown] typ: 3 points from 5.09000E+00 to 6.19000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut16mA_line: [Pullup] typ: 3 points from 5.92000E+00 to 6.81000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut16mA_term50: [Pulldown] typ: 3 points from 5.09000E+00 to 6.19000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut16mA_term50: [Pullup] typ: 3 points from 5.92000E+00 to 6.81000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut16mA_term100: [Pulldown] typ: 3 points from 5.09000E+00 to 6.19000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut16mA_term100: [Pullup] typ: 3 points from 5.92000E+00 to 6.81000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut16mA_pullup: [Pulldown] typ: 3 points from 5.09000E+00 to 6.19000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut16mA_pullup: [Pullup] typ: 3 points from 5.92000E+00 to 6.81000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut16mA_pulldown: [Pulldown] typ: 3 points from 5.09000E+00 to 6.19000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut16mA_pulldown: [Pullup] typ: 3 points from 5.92000E+00 to 6.81000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut16mA_pulldown_weak: [Pulldown] typ: 3 points from 5.09000E+00 to 6.19000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut16mA_pulldown_weak: [Pullup] typ: 3 points from 5.92000E+00 to 6.81000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends
- sg13g2_IOPadOut16mA 3.3 typ: IQ 3.1.2 passed by exception: [Package] R_pkg: typ, min and max 0.00000E+00, 0.00000E+00, 0.00000E+00 are not min < typ < max; IQ 3.1.2 passed by exception: [Package] L_pkg: typ, min and max 0.00000E+00, 0.00000E+00, 0.00000E+00 are not min < typ < max; IQ 3.1.2 passed by exception: [Package] C_pkg: typ, min and max 0.00000E+00, 0.00000E+00, 0.00000E+00 are not min < typ < max; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut16mA_std: [Pulldown] typ: 1 point from 6.17000E+00 to 6.17000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut16mA_std: [Pullup] typ: 4 points from 5.77000E+00 to 6.89000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut16mA_light: [Pulldown] typ: 1 point from 6.17000E+00 to 6.17000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut16mA_light: [Pullup] typ: 4 points from 5.77000E+00 to 6.89000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut16mA_line: [Pulldown] typ: 1 point from 6.17000E+00 to 6.17000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut16mA_line: [Pullup] typ: 4 points from 5.77000E+00 to 6.89000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut16mA_term50: [Pulldown] typ: 1 point from 6.17000E+00 to 6.17000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut16mA_term50: [Pullup] typ: 4 points from 5.77000E+00 to 6.89000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut16mA_term100: [Pulldown] typ: 1 point from 6.17000E+00 to 6.17000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut16mA_term100: [Pullup] typ: 4 points from 5.77000E+00 to 6.89000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut16mA_pullup: [Pulldown] typ: 1 point from 6.17000E+00 to 6.17000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut16mA_pullup: [Pullup] typ: 4 points from 5.77000E+00 to 6.89000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut16mA_pulldown: [Pulldown] typ: 1 point from 6.17000E+00 to 6.17000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut16mA_pulldown: [Pullup] typ: 4 points from 5.77000E+00 to 6.89000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut16mA_pulldown_weak: [Pulldown] typ: 1 point from 6.17000E+00 to 6.17000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut16mA_pulldown_weak: [Pullup] typ: 4 points from 5.77000E+00 to 6.89000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends
- sg13g2_IOPadOut30mA 1.8: IQ 3.1.2 passed by exception: [Package] R_pkg: typ, min and max 0.00000E+00, 0.00000E+00, 0.00000E+00 are not min < typ < max; IQ 3.1.2 passed by exception: [Package] L_pkg: typ, min and max 0.00000E+00, 0.00000E+00, 0.00000E+00 are not min < typ < max; IQ 3.1.2 passed by exception: [Package] C_pkg: typ, min and max 0.00000E+00, 0.00000E+00, 0.00000E+00 are not min < typ < max
- sg13g2_IOPadOut30mA 1.8 max: IQ 3.1.2 passed by exception: [Package] R_pkg: typ, min and max 0.00000E+00, 0.00000E+00, 0.00000E+00 are not min < typ < max; IQ 3.1.2 passed by exception: [Package] L_pkg: typ, min and max 0.00000E+00, 0.00000E+00, 0.00000E+00 are not min < typ < max; IQ 3.1.2 passed by exception: [Package] C_pkg: typ, min and max 0.00000E+00, 0.00000E+00, 0.00000E+00 are not min < typ < max
- sg13g2_IOPadOut30mA 1.8 min: IQ 3.1.2 passed by exception: [Package] R_pkg: typ, min and max 0.00000E+00, 0.00000E+00, 0.00000E+00 are not min < typ < max; IQ 3.1.2 passed by exception: [Package] L_pkg: typ, min and max 0.00000E+00, 0.00000E+00, 0.00000E+00 are not min < typ < max; IQ 3.1.2 passed by exception: [Package] C_pkg: typ, min and max 0.00000E+00, 0.00000E+00, 0.00000E+00 are not min < typ < max
- sg13g2_IOPadOut30mA 1.8 typ: IQ 3.1.2 passed by exception: [Package] R_pkg: typ, min and max 0.00000E+00, 0.00000E+00, 0.00000E+00 are not min < typ < max; IQ 3.1.2 passed by exception: [Package] L_pkg: typ, min and max 0.00000E+00, 0.00000E+00, 0.00000E+00 are not min < typ < max; IQ 3.1.2 passed by exception: [Package] C_pkg: typ, min and max 0.00000E+00, 0.00000E+00, 0.00000E+00 are not min < typ < max
- sg13g2_IOPadOut30mA 3.3: IQ 3.1.2 passed by exception: [Package] R_pkg: typ, min and max 0.00000E+00, 0.00000E+00, 0.00000E+00 are not min < typ < max; IQ 3.1.2 passed by exception: [Package] L_pkg: typ, min and max 0.00000E+00, 0.00000E+00, 0.00000E+00 are not min < typ < max; IQ 3.1.2 passed by exception: [Package] C_pkg: typ, min and max 0.00000E+00, 0.00000E+00, 0.00000E+00 are not min < typ < max; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut30mA_std: [Pulldown] typ: 1 point from 6.16000E+00 to 6.16000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut30mA_std: [Pulldown] max: 1 point from 5.94000E+00 to 5.94000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut30mA_std: [Pullup] typ: 7 points from 5.80000E+00 to 6.90000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut30mA_std: [Pullup] min: 7 points from 5.64000E+00 to 6.72000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut30mA_std: [Pullup] max: 7 points from 6.07000E+00 to 6.98000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut30mA_light: [Pulldown] typ: 1 point from 6.16000E+00 to 6.16000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut30mA_light: [Pulldown] max: 1 point from 5.94000E+00 to 5.94000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut30mA_light: [Pullup] typ: 7 points from 5.80000E+00 to 6.90000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut30mA_light: [Pullup] min: 7 points from 5.64000E+00 to 6.72000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut30mA_light: [Pullup] max: 7 points from 6.07000E+00 to 6.98000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut30mA_line: [Pulldown] typ: 1 point from 6.16000E+00 to 6.16000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut30mA_line: [Pulldown] max: 1 point from 5.94000E+00 to 5.94000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut30mA_line: [Pullup] typ: 7 points from 5.80000E+00 to 6.90000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut30mA_line: [Pullup] min: 7 points from 5.64000E+00 to 6.72000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut30mA_line: [Pullup] max: 7 points from 6.07000E+00 to 6.98000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut30mA_term50: [Pulldown] typ: 1 point from 6.16000E+00 to 6.16000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut30mA_term50: [Pulldown] max: 1 point from 5.94000E+00 to 5.94000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut30mA_term50: [Pullup] typ: 7 points from 5.80000E+00 to 6.90000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut30mA_term50: [Pullup] min: 7 points from 5.64000E+00 to 6.72000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut30mA_term50: [Pullup] max: 7 points from 6.07000E+00 to 6.98000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut30mA_term100: [Pulldown] typ: 1 point from 6.16000E+00 to 6.16000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut30mA_term100: [Pulldown] max: 1 point from 5.94000E+00 to 5.94000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut30mA_term100: [Pullup] typ: 7 points from 5.80000E+00 to 6.90000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut30mA_term100: [Pullup] min: 7 points from 5.64000E+00 to 6.72000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut30mA_term100: [Pullup] max: 7 points from 6.07000E+00 to 6.98000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut30mA_pullup: [Pulldown] typ: 1 point from 6.16000E+00 to 6.16000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut30mA_pullup: [Pulldown] max: 1 point from 5.94000E+00 to 5.94000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut30mA_pullup: [Pullup] typ: 7 points from 5.80000E+00 to 6.90000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut30mA_pullup: [Pullup] min: 7 points from 5.64000E+00 to 6.72000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut30mA_pullup: [Pullup] max: 7 points from 6.07000E+00 to 6.98000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut30mA_pulldown: [Pulldown] typ: 1 point from 6.16000E+00 to 6.16000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut30mA_pulldown: [Pulldown] max: 1 point from 5.94000E+00 to 5.94000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut30mA_pulldown: [Pullup] typ: 7 points from 5.80000E+00 to 6.90000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut30mA_pulldown: [Pullup] min: 7 points from 5.64000E+00 to 6.72000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut30mA_pulldown: [Pullup] max: 7 points from 6.07000E+00 to 6.98000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut30mA_pulldown_weak: [Pulldown] typ: 1 point from 6.16000E+00 to 6.16000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut30mA_pulldown_weak: [Pulldown] max: 1 point from 5.94000E+00 to 5.94000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut30mA_pulldown_weak: [Pullup] typ: 7 points from 5.80000E+00 to 6.90000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut30mA_pulldown_weak: [Pullup] min: 7 points from 5.64000E+00 to 6.72000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut30mA_pulldown_weak: [Pullup] max: 7 points from 6.07000E+00 to 6.98000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends
- sg13g2_IOPadOut30mA 3.3 max: IQ 3.1.2 passed by exception: [Package] R_pkg: typ, min and max 0.00000E+00, 0.00000E+00, 0.00000E+00 are not min < typ < max; IQ 3.1.2 passed by exception: [Package] L_pkg: typ, min and max 0.00000E+00, 0.00000E+00, 0.00000E+00 are not min < typ < max; IQ 3.1.2 passed by exception: [Package] C_pkg: typ, min and max 0.00000E+00, 0.00000E+00, 0.00000E+00 are not min < typ < max; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut30mA_std: [Pulldown] typ: 1 point from 5.94000E+00 to 5.94000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut30mA_std: [Pullup] typ: 3 points from 6.07000E+00 to 6.98000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut30mA_light: [Pulldown] typ: 1 point from 5.94000E+00 to 5.94000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut30mA_light: [Pullup] typ: 3 points from 6.07000E+00 to 6.98000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut30mA_line: [Pulldown] typ: 1 point from 5.94000E+00 to 5.94000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut30mA_line: [Pullup] typ: 3 points from 6.07000E+00 to 6.98000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut30mA_term50: [Pulldown] typ: 1 point from 5.94000E+00 to 5.94000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut30mA_term50: [Pullup] typ: 3 points from 6.07000E+00 to 6.98000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut30mA_term100: [Pulldown] typ: 1 point from 5.94000E+00 to 5.94000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut30mA_term100: [Pullup] typ: 3 points from 6.07000E+00 to 6.98000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut30mA_pullup: [Pulldown] typ: 1 point from 5.94000E+00 to 5.94000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut30mA_pullup: [Pullup] typ: 3 points from 6.07000E+00 to 6.98000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut30mA_pulldown: [Pulldown] typ: 1 point from 5.94000E+00 to 5.94000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut30mA_pulldown: [Pullup] typ: 3 points from 6.07000E+00 to 6.98000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut30mA_pulldown_weak: [Pulldown] typ: 1 point from 5.94000E+00 to 5.94000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut30mA_pulldown_weak: [Pullup] typ: 3 points from 6.07000E+00 to 6.98000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends
- sg13g2_IOPadOut30mA 3.3 min: IQ 3.1.2 passed by exception: [Package] R_pkg: typ, min and max 0.00000E+00, 0.00000E+00, 0.00000E+00 are not min < typ < max; IQ 3.1.2 passed by exception: [Package] L_pkg: typ, min and max 0.00000E+00, 0.00000E+00, 0.00000E+00 are not min < typ < max; IQ 3.1.2 passed by exception: [Package] C_pkg: typ, min and max 0.00000E+00, 0.00000E+00, 0.00000E+00 are not min < typ < max; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut30mA_std: [Pulldown] typ: 3 points from 5.24000E+00 to 6.22000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut30mA_std: [Pullup] typ: 3 points from 5.64000E+00 to 6.72000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut30mA_light: [Pulldown] typ: 3 points from 5.24000E+00 to 6.22000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut30mA_light: [Pullup] typ: 3 points from 5.64000E+00 to 6.72000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut30mA_line: [Pulldown] typ: 3 points from 5.24000E+00 to 6.22000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut30mA_line: [Pullup] typ: 3 points from 5.64000E+00 to 6.72000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut30mA_term50: [Pulldown] typ: 3 points from 5.24000E+00 to 6.22000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut30mA_term50: [Pullup] typ: 3 points from 5.64000E+00 to 6.72000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut30mA_term100: [Pulldown] typ: 3 points from 5.24000E+00 to 6.22000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut30mA_term100: [Pullup] typ: 3 points from 5.64000E+00 to 6.72000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut30mA_pullup: [Pulldown] typ: 3 points from 5.24000E+00 to 6.22000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut30mA_pullup: [Pullup] typ: 3 points from 5.64000E+00 to 6.72000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut30mA_pulldown: [Pulldown] typ: 3 points from 5.24000E+00 to 6.22000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut30mA_pulldown: [Pullup] typ: 3 points from 5.64000E+00 to 6.72000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut30mA_pulldown_weak: [Pulldown] typ: 3 points from 5.24000E+00 to 6.22000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut30mA_pulldown_weak: [Pullup] typ: 3 points from 5.64000E+00 to 6.72000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends
- sg13g2_IOPadOut30mA 3.3 typ: IQ 3.1.2 passed by exception: [Package] R_pkg: typ, min and max 0.00000E+00, 0.00000E+00, 0.00000E+00 are not min < typ < max; IQ 3.1.2 passed by exception: [Package] L_pkg: typ, min and max 0.00000E+00, 0.00000E+00, 0.00000E+00 are not min < typ < max; IQ 3.1.2 passed by exception: [Package] C_pkg: typ, min and max 0.00000E+00, 0.00000E+00, 0.00000E+00 are not min < typ < max; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut30mA_std: [Pulldown] typ: 1 point from 6.16000E+00 to 6.16000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut30mA_std: [Pullup] typ: 3 points from 5.80000E+00 to 6.90000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut30mA_light: [Pulldown] typ: 1 point from 6.16000E+00 to 6.16000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut30mA_light: [Pullup] typ: 3 points from 5.80000E+00 to 6.90000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut30mA_line: [Pulldown] typ: 1 point from 6.16000E+00 to 6.16000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut30mA_line: [Pullup] typ: 3 points from 5.80000E+00 to 6.90000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut30mA_term50: [Pulldown] typ: 1 point from 6.16000E+00 to 6.16000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut30mA_term50: [Pullup] typ: 3 points from 5.80000E+00 to 6.90000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut30mA_term100: [Pulldown] typ: 1 point from 6.16000E+00 to 6.16000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut30mA_term100: [Pullup] typ: 3 points from 5.80000E+00 to 6.90000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut30mA_pullup: [Pulldown] typ: 1 point from 6.16000E+00 to 6.16000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut30mA_pullup: [Pullup] typ: 3 points from 5.80000E+00 to 6.90000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut30mA_pulldown: [Pulldown] typ: 1 point from 6.16000E+00 to 6.16000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut30mA_pulldown: [Pullup] typ: 3 points from 5.80000E+00 to 6.90000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut30mA_pulldown_weak: [Pulldown] typ: 1 point from 6.16000E+00 to 6.16000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut30mA_pulldown_weak: [Pullup] typ: 3 points from 5.80000E+00 to 6.90000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends
- sg13g2_IOPadOut4mA 1.8: IQ 3.1.2 passed by exception: [Package] R_pkg: typ, min and max 0.00000E+00, 0.00000E+00, 0.00000E+00 are not min < typ < max; IQ 3.1.2 passed by exception: [Package] L_pkg: typ, min and max 0.00000E+00, 0.00000E+00, 0.00000E+00 are not min < typ < max; IQ 3.1.2 passed by exception: [Package] C_pkg: typ, min and max 0.00000E+00, 0.00000E+00, 0.00000E+00 are not min < typ < max
- sg13g2_IOPadOut4mA 1.8 max: IQ 3.1.2 passed by exception: [Package] R_pkg: typ, min and max 0.00000E+00, 0.00000E+00, 0.00000E+00 are not min < typ < max; IQ 3.1.2 passed by exception: [Package] L_pkg: typ, min and max 0.00000E+00, 0.00000E+00, 0.00000E+00 are not min < typ < max; IQ 3.1.2 passed by exception: [Package] C_pkg: typ, min and max 0.00000E+00, 0.00000E+00, 0.00000E+00 are not min < typ < max; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut4mA_std: [Pulldown] typ: 9 points from 7.00000E-02 to 7.50000E-01 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut4mA_light: [Pulldown] typ: 9 points from 7.00000E-02 to 7.50000E-01 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut4mA_line: [Pulldown] typ: 9 points from 7.00000E-02 to 7.50000E-01 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut4mA_term50: [Pulldown] typ: 9 points from 7.00000E-02 to 7.50000E-01 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut4mA_term100: [Pulldown] typ: 9 points from 7.00000E-02 to 7.50000E-01 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut4mA_pullup: [Pulldown] typ: 9 points from 7.00000E-02 to 7.50000E-01 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut4mA_pulldown: [Pulldown] typ: 9 points from 7.00000E-02 to 7.50000E-01 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut4mA_pulldown_weak: [Pulldown] typ: 9 points from 7.00000E-02 to 7.50000E-01 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends
- sg13g2_IOPadOut4mA 1.8 min: IQ 3.1.2 passed by exception: [Package] R_pkg: typ, min and max 0.00000E+00, 0.00000E+00, 0.00000E+00 are not min < typ < max; IQ 3.1.2 passed by exception: [Package] L_pkg: typ, min and max 0.00000E+00, 0.00000E+00, 0.00000E+00 are not min < typ < max; IQ 3.1.2 passed by exception: [Package] C_pkg: typ, min and max 0.00000E+00, 0.00000E+00, 0.00000E+00 are not min < typ < max; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut4mA_std: [Pulldown] typ: 7 points from -1.20000E-01 to 5.40000E-01 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut4mA_std: [Pullup] typ: 8 points from -1.30000E-01 to 6.90000E-01 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut4mA_std: [GND Clamp] typ: 9 points from -1.41000E+00 to -5.70000E-01 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut4mA_light: [Pulldown] typ: 7 points from -1.20000E-01 to 5.40000E-01 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut4mA_light: [Pullup] typ: 8 points from -1.30000E-01 to 6.90000E-01 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut4mA_light: [GND Clamp] typ: 9 points from -1.41000E+00 to -5.70000E-01 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut4mA_line: [Pulldown] typ: 7 points from -1.20000E-01 to 5.40000E-01 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut4mA_line: [Pullup] typ: 8 points from -1.30000E-01 to 6.90000E-01 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut4mA_line: [GND Clamp] typ: 9 points from -1.41000E+00 to -5.70000E-01 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut4mA_term50: [Pulldown] typ: 7 points from -1.20000E-01 to 5.40000E-01 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut4mA_term50: [Pullup] typ: 8 points from -1.30000E-01 to 6.90000E-01 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut4mA_term50: [GND Clamp] typ: 9 points from -1.41000E+00 to -5.70000E-01 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut4mA_term100: [Pulldown] typ: 7 points from -1.20000E-01 to 5.40000E-01 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut4mA_term100: [Pullup] typ: 8 points from -1.30000E-01 to 6.90000E-01 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut4mA_term100: [GND Clamp] typ: 9 points from -1.41000E+00 to -5.70000E-01 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut4mA_pullup: [Pulldown] typ: 7 points from -1.20000E-01 to 5.40000E-01 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut4mA_pullup: [Pullup] typ: 8 points from -1.30000E-01 to 6.90000E-01 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut4mA_pullup: [GND Clamp] typ: 9 points from -1.41000E+00 to -5.70000E-01 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut4mA_pulldown: [Pulldown] typ: 7 points from -1.20000E-01 to 5.40000E-01 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut4mA_pulldown: [Pullup] typ: 8 points from -1.30000E-01 to 6.90000E-01 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut4mA_pulldown: [GND Clamp] typ: 9 points from -1.41000E+00 to -5.70000E-01 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut4mA_pulldown_weak: [Pulldown] typ: 7 points from -1.20000E-01 to 5.40000E-01 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut4mA_pulldown_weak: [Pullup] typ: 8 points from -1.30000E-01 to 6.90000E-01 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut4mA_pulldown_weak: [GND Clamp] typ: 9 points from -1.41000E+00 to -5.70000E-01 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends
- sg13g2_IOPadOut4mA 1.8 typ: IQ 3.1.2 passed by exception: [Package] R_pkg: typ, min and max 0.00000E+00, 0.00000E+00, 0.00000E+00 are not min < typ < max; IQ 3.1.2 passed by exception: [Package] L_pkg: typ, min and max 0.00000E+00, 0.00000E+00, 0.00000E+00 are not min < typ < max; IQ 3.1.2 passed by exception: [Package] C_pkg: typ, min and max 0.00000E+00, 0.00000E+00, 0.00000E+00 are not min < typ < max
- sg13g2_IOPadOut4mA 3.3: IQ 3.1.2 passed by exception: [Package] R_pkg: typ, min and max 0.00000E+00, 0.00000E+00, 0.00000E+00 are not min < typ < max; IQ 3.1.2 passed by exception: [Package] L_pkg: typ, min and max 0.00000E+00, 0.00000E+00, 0.00000E+00 are not min < typ < max; IQ 3.1.2 passed by exception: [Package] C_pkg: typ, min and max 0.00000E+00, 0.00000E+00, 0.00000E+00 are not min < typ < max; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut4mA_std: [Pulldown] typ: 1 point from 6.16000E+00 to 6.16000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut4mA_std: [Pulldown] max: 1 point from 5.94000E+00 to 5.94000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut4mA_std: [Pullup] typ: 7 points from 5.85000E+00 to 6.91000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut4mA_std: [Pullup] min: 7 points from 5.61000E+00 to 6.84000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut4mA_std: [Pullup] max: 7 points from 6.05000E+00 to 6.97000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut4mA_light: [Pulldown] typ: 1 point from 6.16000E+00 to 6.16000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut4mA_light: [Pulldown] max: 1 point from 5.94000E+00 to 5.94000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut4mA_light: [Pullup] typ: 7 points from 5.85000E+00 to 6.91000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut4mA_light: [Pullup] min: 7 points from 5.61000E+00 to 6.84000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut4mA_light: [Pullup] max: 7 points from 6.05000E+00 to 6.97000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut4mA_line: [Pulldown] typ: 1 point from 6.16000E+00 to 6.16000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut4mA_line: [Pulldown] max: 1 point from 5.94000E+00 to 5.94000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut4mA_line: [Pullup] typ: 7 points from 5.85000E+00 to 6.91000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut4mA_line: [Pullup] min: 7 points from 5.61000E+00 to 6.84000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut4mA_line: [Pullup] max: 7 points from 6.05000E+00 to 6.97000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut4mA_term50: [Pulldown] typ: 1 point from 6.16000E+00 to 6.16000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut4mA_term50: [Pulldown] max: 1 point from 5.94000E+00 to 5.94000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut4mA_term50: [Pullup] typ: 7 points from 5.85000E+00 to 6.91000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut4mA_term50: [Pullup] min: 7 points from 5.61000E+00 to 6.84000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut4mA_term50: [Pullup] max: 7 points from 6.05000E+00 to 6.97000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut4mA_term100: [Pulldown] typ: 1 point from 6.16000E+00 to 6.16000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut4mA_term100: [Pulldown] max: 1 point from 5.94000E+00 to 5.94000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut4mA_term100: [Pullup] typ: 7 points from 5.85000E+00 to 6.91000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut4mA_term100: [Pullup] min: 7 points from 5.61000E+00 to 6.84000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut4mA_term100: [Pullup] max: 7 points from 6.05000E+00 to 6.97000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut4mA_pullup: [Pulldown] typ: 1 point from 6.16000E+00 to 6.16000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut4mA_pullup: [Pulldown] max: 1 point from 5.94000E+00 to 5.94000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut4mA_pullup: [Pullup] typ: 7 points from 5.85000E+00 to 6.91000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut4mA_pullup: [Pullup] min: 7 points from 5.61000E+00 to 6.84000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut4mA_pullup: [Pullup] max: 7 points from 6.05000E+00 to 6.97000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut4mA_pulldown: [Pulldown] typ: 1 point from 6.16000E+00 to 6.16000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut4mA_pulldown: [Pulldown] max: 1 point from 5.94000E+00 to 5.94000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut4mA_pulldown: [Pullup] typ: 7 points from 5.85000E+00 to 6.91000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut4mA_pulldown: [Pullup] min: 7 points from 5.61000E+00 to 6.84000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut4mA_pulldown: [Pullup] max: 7 points from 6.05000E+00 to 6.97000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut4mA_pulldown_weak: [Pulldown] typ: 1 point from 6.16000E+00 to 6.16000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut4mA_pulldown_weak: [Pulldown] max: 1 point from 5.94000E+00 to 5.94000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut4mA_pulldown_weak: [Pullup] typ: 7 points from 5.85000E+00 to 6.91000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut4mA_pulldown_weak: [Pullup] min: 7 points from 5.61000E+00 to 6.84000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut4mA_pulldown_weak: [Pullup] max: 7 points from 6.05000E+00 to 6.97000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends
- sg13g2_IOPadOut4mA 3.3 max: IQ 3.1.2 passed by exception: [Package] R_pkg: typ, min and max 0.00000E+00, 0.00000E+00, 0.00000E+00 are not min < typ < max; IQ 3.1.2 passed by exception: [Package] L_pkg: typ, min and max 0.00000E+00, 0.00000E+00, 0.00000E+00 are not min < typ < max; IQ 3.1.2 passed by exception: [Package] C_pkg: typ, min and max 0.00000E+00, 0.00000E+00, 0.00000E+00 are not min < typ < max; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut4mA_std: [Pulldown] typ: 1 point from 5.94000E+00 to 5.94000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut4mA_std: [Pullup] typ: 3 points from 6.05000E+00 to 6.97000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut4mA_light: [Pulldown] typ: 1 point from 5.94000E+00 to 5.94000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut4mA_light: [Pullup] typ: 3 points from 6.05000E+00 to 6.97000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut4mA_line: [Pulldown] typ: 1 point from 5.94000E+00 to 5.94000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut4mA_line: [Pullup] typ: 3 points from 6.05000E+00 to 6.97000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut4mA_term50: [Pulldown] typ: 1 point from 5.94000E+00 to 5.94000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut4mA_term50: [Pullup] typ: 3 points from 6.05000E+00 to 6.97000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut4mA_term100: [Pulldown] typ: 1 point from 5.94000E+00 to 5.94000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut4mA_term100: [Pullup] typ: 3 points from 6.05000E+00 to 6.97000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut4mA_pullup: [Pulldown] typ: 1 point from 5.94000E+00 to 5.94000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut4mA_pullup: [Pullup] typ: 3 points from 6.05000E+00 to 6.97000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut4mA_pulldown: [Pulldown] typ: 1 point from 5.94000E+00 to 5.94000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut4mA_pulldown: [Pullup] typ: 3 points from 6.05000E+00 to 6.97000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut4mA_pulldown_weak: [Pulldown] typ: 1 point from 5.94000E+00 to 5.94000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut4mA_pulldown_weak: [Pullup] typ: 3 points from 6.05000E+00 to 6.97000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends
- sg13g2_IOPadOut4mA 3.3 min: IQ 3.1.2 passed by exception: [Package] R_pkg: typ, min and max 0.00000E+00, 0.00000E+00, 0.00000E+00 are not min < typ < max; IQ 3.1.2 passed by exception: [Package] L_pkg: typ, min and max 0.00000E+00, 0.00000E+00, 0.00000E+00 are not min < typ < max; IQ 3.1.2 passed by exception: [Package] C_pkg: typ, min and max 0.00000E+00, 0.00000E+00, 0.00000E+00 are not min < typ < max; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut4mA_std: [Pulldown] typ: 4 points from 4.92000E+00 to 6.23000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut4mA_std: [Pullup] typ: 3 points from 5.61000E+00 to 6.84000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut4mA_light: [Pulldown] typ: 4 points from 4.92000E+00 to 6.23000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut4mA_light: [Pullup] typ: 3 points from 5.61000E+00 to 6.84000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut4mA_line: [Pulldown] typ: 4 points from 4.92000E+00 to 6.23000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut4mA_line: [Pullup] typ: 3 points from 5.61000E+00 to 6.84000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut4mA_term50: [Pulldown] typ: 4 points from 4.92000E+00 to 6.23000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut4mA_term50: [Pullup] typ: 3 points from 5.61000E+00 to 6.84000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut4mA_term100: [Pulldown] typ: 4 points from 4.92000E+00 to 6.23000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut4mA_term100: [Pullup] typ: 3 points from 5.61000E+00 to 6.84000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut4mA_pullup: [Pulldown] typ: 4 points from 4.92000E+00 to 6.23000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut4mA_pullup: [Pullup] typ: 3 points from 5.61000E+00 to 6.84000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut4mA_pulldown: [Pulldown] typ: 4 points from 4.92000E+00 to 6.23000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut4mA_pulldown: [Pullup] typ: 3 points from 5.61000E+00 to 6.84000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut4mA_pulldown_weak: [Pulldown] typ: 4 points from 4.92000E+00 to 6.23000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut4mA_pulldown_weak: [Pullup] typ: 3 points from 5.61000E+00 to 6.84000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends
- sg13g2_IOPadOut4mA 3.3 typ: IQ 3.1.2 passed by exception: [Package] R_pkg: typ, min and max 0.00000E+00, 0.00000E+00, 0.00000E+00 are not min < typ < max; IQ 3.1.2 passed by exception: [Package] L_pkg: typ, min and max 0.00000E+00, 0.00000E+00, 0.00000E+00 are not min < typ < max; IQ 3.1.2 passed by exception: [Package] C_pkg: typ, min and max 0.00000E+00, 0.00000E+00, 0.00000E+00 are not min < typ < max; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut4mA_std: [Pulldown] typ: 1 point from 6.16000E+00 to 6.16000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut4mA_std: [Pullup] typ: 3 points from 5.85000E+00 to 6.91000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut4mA_light: [Pulldown] typ: 1 point from 6.16000E+00 to 6.16000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut4mA_light: [Pullup] typ: 3 points from 5.85000E+00 to 6.91000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut4mA_line: [Pulldown] typ: 1 point from 6.16000E+00 to 6.16000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut4mA_line: [Pullup] typ: 3 points from 5.85000E+00 to 6.91000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut4mA_term50: [Pulldown] typ: 1 point from 6.16000E+00 to 6.16000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut4mA_term50: [Pullup] typ: 3 points from 5.85000E+00 to 6.91000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut4mA_term100: [Pulldown] typ: 1 point from 6.16000E+00 to 6.16000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut4mA_term100: [Pullup] typ: 3 points from 5.85000E+00 to 6.91000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut4mA_pullup: [Pulldown] typ: 1 point from 6.16000E+00 to 6.16000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut4mA_pullup: [Pullup] typ: 3 points from 5.85000E+00 to 6.91000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut4mA_pulldown: [Pulldown] typ: 1 point from 6.16000E+00 to 6.16000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut4mA_pulldown: [Pullup] typ: 3 points from 5.85000E+00 to 6.91000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut4mA_pulldown_weak: [Pulldown] typ: 1 point from 6.16000E+00 to 6.16000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 1 more such bends; IQ 5.3.14 warning: [Model] sg13g2_IOPadOut4mA_pulldown_weak: [Pullup] typ: 3 points from 5.85000E+00 to 6.91000E+00 V, where the curve makes 10-90 % of a bend (at least 10), and 0 more such bends

## Planted fault: min and max columns exchanged

Played at each corner on lumped_4p, r50gnd_2p and split220_4p with the I-V check; rows out of tolerance:

- sg13g2_IOPadInOut30mA at 3.3 V, played at min: 18 rows out, worst I-V driver high minus off +179.75 % (limit 1.544 mA)
- sg13g2_IOPadInOut30mA at 3.3 V, played at max: 18 rows out, worst r50gnd_2p pad delay fall +210.41 % (limit 33.6 ps)
- sg13g2_IOPadOut4mA at 3.3 V, played at min: 16 rows out, worst I-V driver high minus off +179.75 % (limit 0.2059 mA)
- sg13g2_IOPadOut4mA at 3.3 V, played at max: 16 rows out, worst lumped_4p pad slew rise 20-80 +292.51 % (limit 86.6 ps)

## Kit LVS of sg13g2_IOPadInOut30mA (run_lvs.py --run_mode=deep)

Verdict: Netlists don't match. Unmatched: 89 nets, 51 devices, 77 pins (total 217); 12 circuits without counterpart; the schematic reader produced 0 circuits. See KNOWN_GAPS.md for the reason.

## Peer parser (pyibis-ami), not gated

- iovdd 1.8 V: sg13g2_iopadin.ibs: no complaints
- iovdd 1.8 V: sg13g2_iopadinout30ma.ibs: no complaints
- iovdd 1.8 V: sg13g2_iopadout16ma.ibs: no complaints
- iovdd 1.8 V: sg13g2_iopadout30ma.ibs: no complaints
- iovdd 1.8 V: sg13g2_iopadout4ma.ibs: no complaints
- iovdd 3.3 V: sg13g2_iopadin.ibs: no complaints
- iovdd 3.3 V: sg13g2_iopadinout30ma.ibs: no complaints
- iovdd 3.3 V: sg13g2_iopadout16ma.ibs: no complaints
- iovdd 3.3 V: sg13g2_iopadout30ma.ibs: no complaints
- iovdd 3.3 V: sg13g2_iopadout4ma.ibs: no complaints

## Cost

ngspice: 4662 fresh runs in all processes; in the test process 4595 (1575 cache hits within the run), 2021 CPU s, 2027 s summed wall time; test session 1411 s wall on 2 workers. CI's budget: the ledger plans 28.8 of 30 minutes on 2 cores (CI ends within 60).

Fresh runs per group against CI's ledger (the last test fails on a group past its count):

| group | runs | count | CPU s |
|---|---:|---:|---:|
| waveforms | 1488 | 1520 | 737 |
| waveform reference | 10 | 10 | 69 |
| I-V sweeps | 138 | 145 | 80 |
| C_comp | 46 | 50 | 10 |
| receiver | 32 | 32 | 57 |
| drive .op | 24 | 24 | 5 |
| load check: transistor | 437 | 450 | 639 |
| load check: model | 708 | 835 | 26 |
| load check: step probe | 418 | 540 | 25 |
| load figures | 530 | 545 | 4 |
| I-V check | 195 | 200 | 49 |
| liberty | 613 | 625 | 347 |
| synthetic | 11 | 11 | 0 |
| whole paths | 12 | 12 | 29 |
| use case 2 | 0 | 0 | 0 |
| use case 3 | 0 | 0 | 0 |
| layout | 0 | 0 | 0 |

The test process's own CPU (Python, not ngspice) per test file, the session's fixtures counted where a test first asks for them:

- tests/test_corners.py: 73 s
- tests/test_spine.py: 26 s
- tests/test_variants.py: 17 s
- tests/test_iq.py: 17 s
- tests/test_gate_ends.py: 7 s
- tests/test_gates_bite.py: 5 s
- tests/test_quality.py: 5 s
- tests/test_faults.py: 5 s
- tests/test_liberty.py: 3 s
- tests/test_steps.py: 3 s
- tests/test_supplies.py: 2 s
- tests/test_merge.py: 2 s
- tests/test_mutants.py: 2 s
- tests/test_ci_time.py: 1 s

## Every playback, I-V and threshold row

### sg13g2_IOPadIn, iovdd = 1.8 V nominal, typ column

| measure | variant | transistor | model | error | std variant | limit | verdict |
|---|---|---|---|---|---|---|---|
| I-V input, pad below VDD/2 | - | -0.007723 mA | -0.01236 mA | +60.03 % | - | 0.05 mA | ok |
| I-V input, pad above VDD/2 | - | 0.3849 mA | 0.3888 mA | +1.00 % | - | 0.05 mA | ok |
| receiver Vinl | - | 584.6 mV | 584.8 mV | +0.02 % | - | 2.0 mV | ok |
| receiver Vinh | - | 592.9 mV | 592.8 mV | -0.02 % | - | 2.0 mV | ok |

### sg13g2_IOPadIn, iovdd = 1.8 V nominal, min column

Rows beyond 80% of their limit (all other rows of this corner are within it):

none

### sg13g2_IOPadIn, iovdd = 1.8 V nominal, max column

Rows beyond 80% of their limit (all other rows of this corner are within it):

none

### sg13g2_IOPadIn, iovdd = 3.3 V nominal, typ column

| measure | variant | transistor | model | error | std variant | limit | verdict |
|---|---|---|---|---|---|---|---|
| I-V input, pad below VDD/2 | - | -0.7613 mA | -0.7645 mA | +0.43 % | - | 0.05 mA | ok |
| I-V input, pad above VDD/2 | - | 0.9382 mA | 0.9423 mA | +0.44 % | - | 0.05 mA | ok |
| receiver Vinl | - | 584.6 mV | 584.8 mV | +0.02 % | - | 2.0 mV | ok |
| receiver Vinh | - | 592.9 mV | 592.8 mV | -0.02 % | - | 2.0 mV | ok |

### sg13g2_IOPadIn, iovdd = 3.3 V nominal, min column

Rows beyond 80% of their limit (all other rows of this corner are within it):

none

### sg13g2_IOPadIn, iovdd = 3.3 V nominal, max column

Rows beyond 80% of their limit (all other rows of this corner are within it):

none

### sg13g2_IOPadInOut30mA, iovdd = 1.8 V nominal, typ column

Rule's choices:

- line50_split100: variant term50 (R_th 50 Ohm to 0.9 V, |Z| 45.4 Ohm around 287 MHz)
- lumped_4p: variant line (R_th open, |Z| 119 Ohm around 287 MHz)
- pulldown220_3p: variant pulldown (R_th 220 Ohm to 0 V, |Z| 125 Ohm around 287 MHz)
- series47_line50_1n_22p: variant line (R_th open, |Z| 95.3 Ohm around 287 MHz)
- split220_4p: variant term100 (R_th 110 Ohm to 0.9 V, |Z| 78.1 Ohm around 287 MHz)

Sense ([Model] Polarity): 5 of 5 probes swing the transistor pad's way.

| measure | variant | transistor | model | error | std variant | limit | verdict |
|---|---|---|---|---|---|---|---|
| line50_split100 rx delay rise | term50 | 2543.4 ps | 2542.0 ps | -0.06 % | +1.18 % | 127.2 ps | ok |
| line50_split100 rx delay fall | term50 | 2081.1 ps | 2083.3 ps | +0.11 % | -0.52 % | 104.1 ps | ok |
| line50_split100 rx slew rise 20-80 | term50 | 1796.7 ps | 1792.7 ps | -0.22 % | +2.55 % | 89.8 ps | ok |
| line50_split100 rx slew fall 20-80 | term50 | 1138.7 ps | 1156.3 ps | +1.55 % | +21.03 % | 56.9 ps | ok |
| lumped_4p pad delay rise | line | 3733.7 ps | 3735.8 ps | +0.06 % | -0.42 % | 186.7 ps | ok |
| lumped_4p pad delay fall | line | 2422.5 ps | 2408.3 ps | -0.59 % | -5.06 % | 121.1 ps | ok |
| lumped_4p pad slew rise 20-80 | line | 1094.8 ps | 1081.1 ps | -1.25 % | -4.56 % | 54.7 ps | ok |
| lumped_4p pad slew fall 20-80 | line | 1137.8 ps | 1093.2 ps | -3.92 % | -12.76 % | 56.9 ps | ok |
| pulldown220_3p pad delay rise | pulldown | 3674.7 ps | 3674.4 ps | -0.01 % | -0.50 % | 183.7 ps | ok |
| pulldown220_3p pad delay fall | pulldown | 1598.2 ps | 1546.6 ps | -3.23 % | -4.39 % | 79.9 ps | ok |
| pulldown220_3p pad slew rise 20-80 | pulldown | 1434.4 ps | 1415.5 ps | -1.32 % | -5.60 % | 71.7 ps | ok |
| pulldown220_3p pad slew fall 20-80 | pulldown | 788.3 ps | 789.3 ps | +0.13 % | +0.44 % | 39.4 ps | ok |
| series47_line50_1n_22p rx delay rise | line | 8956.1 ps | 8913.7 ps | -0.47 % | -1.14 % | 447.8 ps | ok |
| series47_line50_1n_22p rx delay fall | line | 6939.3 ps | 6881.6 ps | -0.83 % | -2.13 % | 347.0 ps | ok |
| series47_line50_1n_22p rx slew rise 20-80 | line | 8852.0 ps | 8739.5 ps | -1.27 % | -1.12 % | 442.6 ps | ok |
| series47_line50_1n_22p rx slew fall 20-80 | line | 7267.5 ps | 7173.4 ps | -1.30 % | -1.27 % | 363.4 ps | ok |
| split220_4p pad delay rise | term100 | 2633.3 ps | 2622.9 ps | -0.40 % | -0.64 % | 131.7 ps | ok |
| split220_4p pad delay fall | term100 | 1883.2 ps | 1870.4 ps | -0.68 % | -2.96 % | 94.2 ps | ok |
| split220_4p pad slew rise 20-80 | term100 | 1701.7 ps | 1703.5 ps | +0.11 % | +2.86 % | 85.1 ps | ok |
| split220_4p pad slew fall 20-80 | term100 | 1097.8 ps | 1072.6 ps | -2.29 % | +7.15 % | 54.9 ps | ok |
| I-V driver high minus off | - | -2.026 mA | -2.016 mA | -0.48 % | - | 0.1013 mA | ok |
| I-V driver low minus off | - | -0.5208 mA | -0.5259 mA | +0.99 % | - | 0.05 mA | ok |
| I-V driver off, pad below VDD/2 | - | -7.189 mA | -7.221 mA | +0.45 % | - | 0.3595 mA | ok |
| I-V driver off, pad above VDD/2 | - | 27.86 mA | 27.97 mA | +0.42 % | - | 1.393 mA | ok |
| receiver Vinl | - | 584.6 mV | 584.8 mV | +0.02 % | - | 2.0 mV | ok |
| receiver Vinh | - | 592.9 mV | 592.8 mV | -0.02 % | - | 2.0 mV | ok |

Worst delay: -3.23 % (pulldown220_3p pad delay fall, pulldown); with the std variant for every load it would be -5.06 % (lumped_4p pad delay fall).

Worst slew: -3.92 % (lumped_4p pad slew fall 20-80, line); with the std variant for every load it would be +21.03 % (line50_split100 rx slew fall 20-80).

### sg13g2_IOPadInOut30mA, iovdd = 1.8 V nominal, min column

Rows beyond 80% of their limit (all other rows of this corner are within it):

Rule's choices:

- line65_1n_2p: variant line (R_th open, |Z| 26.8 Ohm around 183 MHz)
- lumped_10p: variant line (R_th open, |Z| 74.8 Ohm around 183 MHz)
- pullup470_3p: variant pullup (R_th 470 Ohm to 1.62 V, |Z| 215 Ohm around 183 MHz)
- pulldown1k_3p: variant light (R_th 1000 Ohm to 0 V, |Z| 240 Ohm around 183 MHz)

| measure | variant | transistor | model | error | std variant | limit | verdict |
|---|---|---|---|---|---|---|---|
| line65_1n_2p rx slew fall 20-80 | line | 4987.6 ps | 4776.7 ps | -4.23 % | - | 249.4 ps | ok |
| lumped_10p pad slew fall 20-80 | line | 3219.0 ps | 3084.0 ps | -4.20 % | - | 161.0 ps | ok |
| pullup470_3p pad slew fall 20-80 | pullup | 2251.0 ps | 2157.8 ps | -4.14 % | - | 112.5 ps | ok |
| pulldown1k_3p pad delay fall | light | 3364.0 ps | 3528.8 ps | +4.90 % | - | 168.2 ps | ok |
| pulldown1k_3p pad slew fall 20-80 | light | 1439.6 ps | 1524.7 ps | +5.91 % | - | 72.0 ps | known gap (recorded +5.91 %) |

### sg13g2_IOPadInOut30mA, iovdd = 1.8 V nominal, max column

Rows beyond 80% of their limit (all other rows of this corner are within it):

Rule's choices:

- line50_2n_47p: variant line (R_th open, |Z| 27.2 Ohm around 403 MHz)

| measure | variant | transistor | model | error | std variant | limit | verdict |
|---|---|---|---|---|---|---|---|
| line50_2n_47p rx slew rise 20-80 | line | 9384.5 ps | 9784.5 ps | +4.26 % | - | 469.2 ps | ok |

### sg13g2_IOPadInOut30mA, iovdd = 3.3 V nominal, typ column

Rule's choices:

- line50_split100: variant term50 (R_th 50 Ohm to 1.65 V, |Z| 60.4 Ohm around 427 MHz)
- lumped_1p: variant light (R_th open, |Z| 320 Ohm around 427 MHz)
- lumped_4p: variant line (R_th open, |Z| 80 Ohm around 427 MHz)
- pulldown220_3p: variant pulldown (R_th 220 Ohm to 0 V, |Z| 93.7 Ohm around 427 MHz)
- pullup470_3p: variant pullup (R_th 470 Ohm to 3.3 V, |Z| 103 Ohm around 427 MHz)
- r50gnd_2p: variant std (R_th 50 Ohm to 0 V, |Z| 47.2 Ohm around 427 MHz)
- series47_line50_1n_22p: variant line (R_th open, |Z| 116 Ohm around 427 MHz)
- split220_4p: variant term100 (R_th 110 Ohm to 1.65 V, |Z| 62.6 Ohm around 427 MHz)

Sense ([Model] Polarity): 8 of 8 probes swing the transistor pad's way.

| measure | variant | transistor | model | error | std variant | limit | verdict |
|---|---|---|---|---|---|---|---|
| line50_split100 rx delay rise | term50 | 1790.4 ps | 1790.1 ps | -0.02 % | -0.29 % | 89.5 ps | ok |
| line50_split100 rx delay fall | term50 | 1813.5 ps | 1814.4 ps | +0.05 % | -2.03 % | 90.7 ps | ok |
| line50_split100 rx slew rise 20-80 | term50 | 742.5 ps | 739.7 ps | -0.37 % | +13.68 % | 37.1 ps | ok |
| line50_split100 rx slew fall 20-80 | term50 | 634.2 ps | 633.7 ps | -0.08 % | +17.89 % | 31.7 ps | ok |
| lumped_1p pad delay rise | light | 1577.6 ps | 1584.1 ps | +0.41 % | +0.06 % | 78.9 ps | ok |
| lumped_1p pad delay fall | light | 1465.1 ps | 1466.0 ps | +0.06 % | -7.39 % | 73.3 ps | ok |
| lumped_1p pad slew rise 20-80 | light | 309.4 ps | 312.0 ps | +0.84 % | +1.24 % | 15.5 ps | ok |
| lumped_1p pad slew fall 20-80 | light | 524.8 ps | 524.4 ps | -0.08 % | -22.84 % | 26.2 ps | ok |
| lumped_4p pad delay rise | line | 1936.8 ps | 1934.4 ps | -0.12 % | +0.10 % | 96.8 ps | ok |
| lumped_4p pad delay fall | line | 1694.9 ps | 1690.5 ps | -0.27 % | -2.87 % | 84.7 ps | ok |
| lumped_4p pad slew rise 20-80 | line | 579.5 ps | 569.1 ps | -1.78 % | -1.41 % | 29.0 ps | ok |
| lumped_4p pad slew fall 20-80 | line | 719.3 ps | 708.6 ps | -1.49 % | -10.59 % | 36.0 ps | ok |
| pulldown220_3p pad delay rise | pulldown | 1893.0 ps | 1897.2 ps | +0.22 % | -0.03 % | 94.7 ps | ok |
| pulldown220_3p pad delay fall | pulldown | 1393.9 ps | 1367.8 ps | -1.87 % | -4.09 % | 69.7 ps | ok |
| pulldown220_3p pad slew rise 20-80 | pulldown | 628.6 ps | 625.6 ps | -0.47 % | -1.77 % | 31.4 ps | ok |
| pulldown220_3p pad slew fall 20-80 | pulldown | 529.8 ps | 521.8 ps | -1.52 % | -2.83 % | 26.5 ps | ok |
| pullup470_3p pad delay rise | pullup | 1618.1 ps | 1602.8 ps | -0.95 % | -1.54 % | 80.9 ps | ok |
| pullup470_3p pad delay fall | pullup | 1656.5 ps | 1658.0 ps | +0.09 % | -3.65 % | 82.8 ps | ok |
| pullup470_3p pad slew rise 20-80 | pullup | 511.9 ps | 513.9 ps | +0.38 % | +7.14 % | 25.6 ps | ok |
| pullup470_3p pad slew fall 20-80 | pullup | 726.8 ps | 724.2 ps | -0.36 % | -11.20 % | 36.3 ps | ok |
| r50gnd_2p pad delay rise | std | 1857.7 ps | 1858.9 ps | +0.07 % | same | 92.9 ps | ok |
| r50gnd_2p pad delay fall | std | 1061.4 ps | 1067.2 ps | +0.55 % | same | 53.1 ps | ok |
| r50gnd_2p pad slew rise 20-80 | std | 815.8 ps | 814.1 ps | -0.21 % | same | 40.8 ps | ok |
| r50gnd_2p pad slew fall 20-80 | std | 476.1 ps | 485.3 ps | +1.93 % | same | 23.8 ps | ok |
| series47_line50_1n_22p rx delay rise | line | 4350.2 ps | 4337.1 ps | -0.30 % | -0.28 % | 217.5 ps | ok |
| series47_line50_1n_22p rx delay fall | line | 4044.9 ps | 4037.8 ps | -0.18 % | -1.73 % | 202.2 ps | ok |
| series47_line50_1n_22p rx slew rise 20-80 | line | 4538.7 ps | 4515.1 ps | -0.52 % | -0.58 % | 226.9 ps | ok |
| series47_line50_1n_22p rx slew fall 20-80 | line | 4105.9 ps | 4087.2 ps | -0.45 % | -0.52 % | 205.3 ps | ok |
| split220_4p pad delay rise | term100 | 1600.0 ps | 1590.6 ps | -0.59 % | -1.06 % | 80.0 ps | ok |
| split220_4p pad delay fall | term100 | 1510.5 ps | 1509.1 ps | -0.09 % | -2.61 % | 75.5 ps | ok |
| split220_4p pad slew rise 20-80 | term100 | 697.6 ps | 695.1 ps | -0.36 % | +7.72 % | 34.9 ps | ok |
| split220_4p pad slew fall 20-80 | term100 | 687.2 ps | 679.1 ps | -1.18 % | +3.37 % | 34.4 ps | ok |
| I-V driver high minus off | - | -32.66 mA | -33.07 mA | +1.27 % | - | 1.633 mA | ok |
| I-V driver low minus off | - | 43.46 mA | 43.88 mA | +0.95 % | - | 2.173 mA | ok |
| I-V driver off, pad below VDD/2 | - | -1.746 mA | -1.756 mA | +0.53 % | - | 0.08732 mA | ok |
| I-V driver off, pad above VDD/2 | - | 0.014 mA | 0.01856 mA | +32.59 % | - | 0.05 mA | ok |
| receiver Vinl | - | 584.6 mV | 584.8 mV | +0.02 % | - | 2.0 mV | ok |
| receiver Vinh | - | 592.9 mV | 592.8 mV | -0.02 % | - | 2.0 mV | ok |

Worst delay: -1.87 % (pulldown220_3p pad delay fall, pulldown); with the std variant for every load it would be -7.39 % (lumped_1p pad delay fall).

Worst slew: +1.93 % (r50gnd_2p pad slew fall 20-80, std); with the std variant for every load it would be -22.84 % (lumped_1p pad slew fall 20-80).

### sg13g2_IOPadInOut30mA, iovdd = 3.3 V nominal, min column

Rows beyond 80% of their limit (all other rows of this corner are within it):

none

### sg13g2_IOPadInOut30mA, iovdd = 3.3 V nominal, max column

Rows beyond 80% of their limit (all other rows of this corner are within it):

none

### sg13g2_IOPadOut16mA, iovdd = 1.8 V nominal, typ column

Rule's choices:

- lumped_10p: variant line (R_th open, |Z| 25.2 Ohm around 542 MHz)
- pulldown220_3p: variant pulldown (R_th 220 Ohm to 0 V, |Z| 77.1 Ohm around 542 MHz)
- pulldown680_10p: variant pulldown_weak (R_th 680 Ohm to 0 V, |Z| 25.2 Ohm around 542 MHz)
- pullup470_3p: variant pullup (R_th 470 Ohm to 1.8 V, |Z| 82.3 Ohm around 542 MHz)
- split220_4p: variant term100 (R_th 110 Ohm to 0.9 V, |Z| 53.2 Ohm around 542 MHz)
- thevenin_100: variant term50 (R_th 50 Ohm to 0.9 V, |Z| 44.1 Ohm around 542 MHz)

Sense ([Model] Polarity): 6 of 6 probes swing the transistor pad's way.

| measure | variant | transistor | model | error | std variant | limit | verdict |
|---|---|---|---|---|---|---|---|
| lumped_10p pad delay rise | line | 4951.6 ps | 4935.9 ps | -0.32 % | -0.56 % | 247.6 ps | ok |
| lumped_10p pad delay fall | line | 3194.2 ps | 3174.7 ps | -0.61 % | -0.49 % | 159.7 ps | ok |
| lumped_10p pad slew rise 20-80 | line | 3408.2 ps | 3339.7 ps | -2.01 % | -2.05 % | 170.4 ps | ok |
| lumped_10p pad slew fall 20-80 | line | 2826.0 ps | 2766.6 ps | -2.10 % | -2.21 % | 141.3 ps | ok |
| pulldown220_3p pad delay rise | pulldown | 2900.0 ps | 2894.1 ps | -0.20 % | -0.20 % | 145.0 ps | ok |
| pulldown220_3p pad delay fall | pulldown | 1074.0 ps | 1094.5 ps | +1.91 % | +0.86 % | 53.7 ps | ok |
| pulldown220_3p pad slew rise 20-80 | pulldown | 1209.7 ps | 1170.8 ps | -3.22 % | -3.22 % | 60.5 ps | ok |
| pulldown220_3p pad slew fall 20-80 | pulldown | 603.1 ps | 590.0 ps | -2.18 % | +1.85 % | 30.2 ps | ok |
| pulldown680_10p pad delay rise | pulldown_weak | 4901.8 ps | 4872.4 ps | -0.60 % | -0.60 % | 245.1 ps | ok |
| pulldown680_10p pad delay fall | pulldown_weak | 2323.9 ps | 2306.8 ps | -0.74 % | -0.77 % | 116.2 ps | ok |
| pulldown680_10p pad slew rise 20-80 | pulldown_weak | 4030.4 ps | 3954.5 ps | -1.88 % | -1.88 % | 201.5 ps | ok |
| pulldown680_10p pad slew fall 20-80 | pulldown_weak | 1981.5 ps | 1959.5 ps | -1.11 % | -1.14 % | 99.1 ps | ok |
| pullup470_3p pad delay rise | pullup | 2248.7 ps | 2232.8 ps | -0.71 % | -0.34 % | 112.4 ps | ok |
| pullup470_3p pad delay fall | pullup | 1843.5 ps | 1835.8 ps | -0.42 % | -3.33 % | 92.2 ps | ok |
| pullup470_3p pad slew rise 20-80 | pullup | 1025.9 ps | 1023.4 ps | -0.24 % | +1.81 % | 51.3 ps | ok |
| pullup470_3p pad slew fall 20-80 | pullup | 1313.8 ps | 1279.0 ps | -2.65 % | -6.67 % | 65.7 ps | ok |
| split220_4p pad delay rise | term100 | 2177.5 ps | 2173.8 ps | -0.17 % | +0.48 % | 108.9 ps | ok |
| split220_4p pad delay fall | term100 | 1267.0 ps | 1266.4 ps | -0.05 % | +0.05 % | 63.4 ps | ok |
| split220_4p pad slew rise 20-80 | term100 | 1249.6 ps | 1248.8 ps | -0.06 % | +2.00 % | 62.5 ps | ok |
| split220_4p pad slew fall 20-80 | term100 | 819.2 ps | 812.9 ps | -0.77 % | +6.75 % | 41.0 ps | ok |
| thevenin_100 term delay rise | term50 | 1735.2 ps | 1736.0 ps | +0.05 % | +2.43 % | 86.8 ps | ok |
| thevenin_100 term delay fall | term50 | 991.7 ps | 993.9 ps | +0.22 % | +0.45 % | 49.6 ps | ok |
| thevenin_100 term slew rise 20-80 | term50 | 1110.4 ps | 1108.4 ps | -0.18 % | +3.09 % | 55.5 ps | ok |
| thevenin_100 term slew fall 20-80 | term50 | 597.8 ps | 598.1 ps | +0.04 % | +13.94 % | 29.9 ps | ok |
| I-V driver high minus off | - | -1.621 mA | -1.613 mA | -0.49 % | - | 0.08106 mA | ok |
| I-V driver low minus off | - | 0.7887 mA | 0.7838 mA | -0.62 % | - | 0.05 mA | ok |
| I-V driver off, pad below VDD/2 | - | -0.7703 mA | -0.7754 mA | +0.66 % | - | 0.05 mA | ok |
| I-V driver off, pad above VDD/2 | - | 6.596 mA | 6.627 mA | +0.48 % | - | 0.3298 mA | ok |

Worst delay: +1.91 % (pulldown220_3p pad delay fall, pulldown); with the std variant for every load it would be -3.33 % (pullup470_3p pad delay fall).

Worst slew: -3.22 % (pulldown220_3p pad slew rise 20-80, pulldown); with the std variant for every load it would be +13.94 % (thevenin_100 term slew fall 20-80).

### sg13g2_IOPadOut16mA, iovdd = 1.8 V nominal, min column

Rows beyond 80% of their limit (all other rows of this corner are within it):

none

### sg13g2_IOPadOut16mA, iovdd = 1.8 V nominal, max column

Rows beyond 80% of their limit (all other rows of this corner are within it):

none

### sg13g2_IOPadOut16mA, iovdd = 3.3 V nominal, typ column

Rule's choices:

- lumped_10p: variant line (R_th open, |Z| 17.8 Ohm around 769 MHz)
- lumped_1p: variant light (R_th open, |Z| 178 Ohm around 769 MHz)
- pulldown220_3p: variant pulldown (R_th 220 Ohm to 0 V, |Z| 56.6 Ohm around 769 MHz)
- pulldown680_10p: variant pulldown_weak (R_th 680 Ohm to 0 V, |Z| 17.8 Ohm around 769 MHz)
- pullup470_3p: variant pullup (R_th 470 Ohm to 3.3 V, |Z| 58.7 Ohm around 769 MHz)
- split220_4p: variant term100 (R_th 110 Ohm to 1.65 V, |Z| 40.4 Ohm around 769 MHz)
- thevenin_100: variant term50 (R_th 50 Ohm to 1.65 V, |Z| 39.4 Ohm around 769 MHz)

Sense ([Model] Polarity): 7 of 7 probes swing the transistor pad's way.

| measure | variant | transistor | model | error | std variant | limit | verdict |
|---|---|---|---|---|---|---|---|
| lumped_10p pad delay rise | line | 2399.3 ps | 2418.7 ps | +0.81 % | -0.39 % | 120.0 ps | ok |
| lumped_10p pad delay fall | line | 2053.6 ps | 2054.2 ps | +0.03 % | +0.89 % | 102.7 ps | ok |
| lumped_10p pad slew rise 20-80 | line | 1589.6 ps | 1558.5 ps | -1.95 % | -2.23 % | 79.5 ps | ok |
| lumped_10p pad slew fall 20-80 | line | 1495.1 ps | 1473.6 ps | -1.44 % | -1.67 % | 74.8 ps | ok |
| lumped_1p pad delay rise | light | 1324.9 ps | 1323.9 ps | -0.07 % | +0.41 % | 66.2 ps | ok |
| lumped_1p pad delay fall | light | 1123.3 ps | 1123.4 ps | +0.01 % | -4.77 % | 56.2 ps | ok |
| lumped_1p pad slew rise 20-80 | light | 307.5 ps | 306.6 ps | -0.31 % | -1.57 % | 15.4 ps | ok |
| lumped_1p pad slew fall 20-80 | light | 385.7 ps | 385.7 ps | +0.00 % | -14.10 % | 19.3 ps | ok |
| pulldown220_3p pad delay rise | pulldown | 1598.6 ps | 1598.4 ps | -0.01 % | -0.07 % | 79.9 ps | ok |
| pulldown220_3p pad delay fall | pulldown | 1063.7 ps | 1072.7 ps | +0.84 % | -1.24 % | 53.2 ps | ok |
| pulldown220_3p pad slew rise 20-80 | pulldown | 676.0 ps | 662.6 ps | -1.98 % | -3.23 % | 33.8 ps | ok |
| pulldown220_3p pad slew fall 20-80 | pulldown | 411.9 ps | 404.5 ps | -1.80 % | +4.69 % | 20.6 ps | ok |
| pulldown680_10p pad delay rise | pulldown_weak | 2373.4 ps | 2378.9 ps | +0.23 % | -0.39 % | 118.7 ps | ok |
| pulldown680_10p pad delay fall | pulldown_weak | 1786.6 ps | 1787.3 ps | +0.04 % | -0.10 % | 89.3 ps | ok |
| pulldown680_10p pad slew rise 20-80 | pulldown_weak | 1654.3 ps | 1634.1 ps | -1.22 % | -2.25 % | 82.7 ps | ok |
| pulldown680_10p pad slew fall 20-80 | pulldown_weak | 1227.5 ps | 1220.2 ps | -0.59 % | -0.60 % | 61.4 ps | ok |
| pullup470_3p pad delay rise | pullup | 1354.6 ps | 1341.9 ps | -0.93 % | -0.86 % | 67.7 ps | ok |
| pullup470_3p pad delay fall | pullup | 1369.5 ps | 1369.0 ps | -0.04 % | -1.50 % | 68.5 ps | ok |
| pullup470_3p pad slew rise 20-80 | pullup | 533.4 ps | 534.0 ps | +0.12 % | +2.59 % | 26.7 ps | ok |
| pullup470_3p pad slew fall 20-80 | pullup | 681.2 ps | 677.4 ps | -0.56 % | -5.21 % | 34.1 ps | ok |
| split220_4p pad delay rise | term100 | 1308.6 ps | 1302.7 ps | -0.45 % | -0.21 % | 65.4 ps | ok |
| split220_4p pad delay fall | term100 | 1168.8 ps | 1169.5 ps | +0.06 % | -0.68 % | 58.4 ps | ok |
| split220_4p pad slew rise 20-80 | term100 | 639.4 ps | 639.4 ps | +0.00 % | +3.11 % | 32.0 ps | ok |
| split220_4p pad slew fall 20-80 | term100 | 558.9 ps | 562.2 ps | +0.60 % | +6.64 % | 27.9 ps | ok |
| thevenin_100 term delay rise | term50 | 1040.4 ps | 1041.9 ps | +0.14 % | +0.85 % | 52.0 ps | ok |
| thevenin_100 term delay fall | term50 | 957.4 ps | 960.3 ps | +0.31 % | -0.85 % | 47.9 ps | ok |
| thevenin_100 term slew rise 20-80 | term50 | 528.5 ps | 526.6 ps | -0.34 % | +7.59 % | 26.4 ps | ok |
| thevenin_100 term slew fall 20-80 | term50 | 391.3 ps | 390.5 ps | -0.21 % | +18.11 % | 19.6 ps | ok |
| I-V driver high minus off | - | -18.98 mA | -19.09 mA | +0.56 % | - | 0.9491 mA | ok |
| I-V driver low minus off | - | 22.99 mA | 23.24 mA | +1.09 % | - | 1.149 mA | ok |
| I-V driver off, pad below VDD/2 | - | -0.7703 mA | -0.7754 mA | +0.66 % | - | 0.05 mA | ok |
| I-V driver off, pad above VDD/2 | - | 3.955 mA | 3.972 mA | +0.43 % | - | 0.1978 mA | ok |

Worst delay: -0.93 % (pullup470_3p pad delay rise, pullup); with the std variant for every load it would be -4.77 % (lumped_1p pad delay fall).

Worst slew: -1.98 % (pulldown220_3p pad slew rise 20-80, pulldown); with the std variant for every load it would be +18.11 % (thevenin_100 term slew fall 20-80).

### sg13g2_IOPadOut16mA, iovdd = 3.3 V nominal, min column

Rows beyond 80% of their limit (all other rows of this corner are within it):

none

### sg13g2_IOPadOut16mA, iovdd = 3.3 V nominal, max column

Rows beyond 80% of their limit (all other rows of this corner are within it):

Rule's choices:

- line65_1n_2p: variant line (R_th open, |Z| 65.4 Ohm around 994 MHz)
- r50gnd_2p: variant std (R_th 50 Ohm to 0 V, |Z| 39.2 Ohm around 994 MHz)

| measure | variant | transistor | model | error | std variant | limit | verdict |
|---|---|---|---|---|---|---|---|
| line65_1n_2p rx slew rise 20-80 | line | 662.7 ps | 693.1 ps | +4.58 % | - | 33.1 ps | ok |
| r50gnd_2p pad slew fall 20-80 | std | 225.5 ps | 238.3 ps | +5.71 % | same | 11.3 ps | known gap (recorded +5.71 %) |

### sg13g2_IOPadOut30mA, iovdd = 1.8 V nominal, typ column

Rule's choices:

- line50_split100: variant term50 (R_th 50 Ohm to 0.9 V, |Z| 45.1 Ohm around 283 MHz)
- line65_1n_2p: variant line (R_th open, |Z| 67.5 Ohm around 283 MHz)
- lumped_1p: variant light (R_th open, |Z| 482 Ohm around 283 MHz)
- pulldown220_3p: variant pulldown (R_th 220 Ohm to 0 V, |Z| 126 Ohm around 283 MHz)
- pulldown680_10p: variant pulldown_weak (R_th 680 Ohm to 0 V, |Z| 48.1 Ohm around 283 MHz)
- r50gnd_2p: variant std (R_th 50 Ohm to 0 V, |Z| 48.7 Ohm around 283 MHz)
- split220_4p: variant term100 (R_th 110 Ohm to 0.9 V, |Z| 78.5 Ohm around 283 MHz)
- pulldown1k_3p: variant pulldown_weak (R_th 1000 Ohm to 0 V, |Z| 158 Ohm around 283 MHz)

Sense ([Model] Polarity): 8 of 8 probes swing the transistor pad's way.

| measure | variant | transistor | model | error | std variant | limit | verdict |
|---|---|---|---|---|---|---|---|
| line50_split100 rx delay rise | term50 | 2508.2 ps | 2506.1 ps | -0.08 % | +1.10 % | 125.4 ps | ok |
| line50_split100 rx delay fall | term50 | 1998.2 ps | 1999.5 ps | +0.06 % | -0.69 % | 99.9 ps | ok |
| line50_split100 rx slew rise 20-80 | term50 | 1781.8 ps | 1777.8 ps | -0.23 % | +2.53 % | 89.1 ps | ok |
| line50_split100 rx slew fall 20-80 | term50 | 1147.2 ps | 1165.9 ps | +1.63 % | +21.09 % | 57.4 ps | ok |
| line65_1n_2p rx delay rise | line | 5740.1 ps | 5735.8 ps | -0.07 % | -0.37 % | 287.0 ps | ok |
| line65_1n_2p rx delay fall | line | 3943.4 ps | 3956.3 ps | +0.33 % | -0.74 % | 197.2 ps | ok |
| line65_1n_2p rx slew rise 20-80 | line | 3043.6 ps | 2955.2 ps | -2.90 % | -3.92 % | 152.2 ps | ok |
| line65_1n_2p rx slew fall 20-80 | line | 2530.7 ps | 2440.5 ps | -3.56 % | -3.95 % | 126.5 ps | ok |
| lumped_1p pad delay rise | light | 2991.5 ps | 2998.8 ps | +0.24 % | -0.14 % | 149.6 ps | ok |
| lumped_1p pad delay fall | light | 1908.9 ps | 1909.0 ps | +0.01 % | -10.90 % | 95.4 ps | ok |
| lumped_1p pad slew rise 20-80 | light | 583.8 ps | 582.5 ps | -0.22 % | -5.55 % | 29.2 ps | ok |
| lumped_1p pad slew fall 20-80 | light | 763.7 ps | 764.2 ps | +0.05 % | -25.17 % | 38.2 ps | ok |
| pulldown220_3p pad delay rise | pulldown | 3623.3 ps | 3622.7 ps | -0.02 % | -0.51 % | 181.2 ps | ok |
| pulldown220_3p pad delay fall | pulldown | 1518.9 ps | 1467.7 ps | -3.37 % | -4.60 % | 75.9 ps | ok |
| pulldown220_3p pad slew rise 20-80 | pulldown | 1431.1 ps | 1412.5 ps | -1.30 % | -5.55 % | 71.6 ps | ok |
| pulldown220_3p pad slew fall 20-80 | pulldown | 787.8 ps | 783.5 ps | -0.54 % | -0.28 % | 39.4 ps | ok |
| pulldown680_10p pad delay rise | pulldown_weak | 4646.4 ps | 4639.8 ps | -0.14 % | -0.54 % | 232.3 ps | ok |
| pulldown680_10p pad delay fall | pulldown_weak | 2610.3 ps | 2640.7 ps | +1.16 % | -2.50 % | 130.5 ps | ok |
| pulldown680_10p pad slew rise 20-80 | pulldown_weak | 2270.2 ps | 2212.6 ps | -2.54 % | -4.33 % | 113.5 ps | ok |
| pulldown680_10p pad slew fall 20-80 | pulldown_weak | 1567.3 ps | 1564.6 ps | -0.17 % | -1.93 % | 78.4 ps | ok |
| r50gnd_2p pad delay rise | std | 3244.6 ps | 3245.2 ps | +0.02 % | same | 162.2 ps | ok |
| r50gnd_2p pad delay fall | std | 1105.0 ps | 1111.7 ps | +0.61 % | same | 55.3 ps | ok |
| r50gnd_2p pad slew rise 20-80 | std | 1277.0 ps | 1276.2 ps | -0.06 % | same | 63.8 ps | ok |
| r50gnd_2p pad slew fall 20-80 | std | 926.7 ps | 931.3 ps | +0.49 % | same | 46.3 ps | ok |
| split220_4p pad delay rise | term100 | 2590.1 ps | 2579.0 ps | -0.43 % | -0.67 % | 129.5 ps | ok |
| split220_4p pad delay fall | term100 | 1802.1 ps | 1788.7 ps | -0.75 % | -3.18 % | 90.1 ps | ok |
| split220_4p pad slew rise 20-80 | term100 | 1684.2 ps | 1686.2 ps | +0.12 % | +2.90 % | 84.2 ps | ok |
| split220_4p pad slew fall 20-80 | term100 | 1107.0 ps | 1078.5 ps | -2.57 % | +6.65 % | 55.4 ps | ok |
| I-V driver high minus off | - | -2.026 mA | -2.016 mA | -0.48 % | - | 0.1013 mA | ok |
| I-V driver low minus off | - | -0.5208 mA | -0.5259 mA | +0.99 % | - | 0.05 mA | ok |
| I-V driver off, pad below VDD/2 | - | -7.183 mA | -7.215 mA | +0.45 % | - | 0.3591 mA | ok |
| I-V driver off, pad above VDD/2 | - | 27.84 mA | 27.96 mA | +0.42 % | - | 1.392 mA | ok |
| pulldown1k_3p pad delay rise | pulldown_weak | 3537.2 ps | 3539.6 ps | +0.07 % | -0.47 % | 176.9 ps | ok |
| pulldown1k_3p pad delay fall | pulldown_weak | 2007.6 ps | 1957.8 ps | -2.48 % | -7.08 % | 100.4 ps | ok |
| pulldown1k_3p pad slew rise 20-80 | pulldown_weak | 1040.9 ps | 1028.5 ps | -1.19 % | -5.06 % | 52.0 ps | ok |
| pulldown1k_3p pad slew fall 20-80 | pulldown_weak | 932.6 ps | 883.2 ps | -5.30 % | -9.90 % | 46.6 ps | known gap (recorded -5.3 %) |

Worst delay: -3.37 % (pulldown220_3p pad delay fall, pulldown); with the std variant for every load it would be -10.90 % (lumped_1p pad delay fall).

Worst slew: -5.30 % (pulldown1k_3p pad slew fall 20-80, pulldown_weak); with the std variant for every load it would be -25.17 % (lumped_1p pad slew fall 20-80).

### sg13g2_IOPadOut30mA, iovdd = 1.8 V nominal, min column

Rows beyond 80% of their limit (all other rows of this corner are within it):

Rule's choices:

- line65_1n_2p: variant line (R_th open, |Z| 26.5 Ohm around 181 MHz)
- lumped_10p: variant line (R_th open, |Z| 75.6 Ohm around 181 MHz)
- pullup470_3p: variant pullup (R_th 470 Ohm to 1.62 V, |Z| 216 Ohm around 181 MHz)
- pulldown1k_3p: variant light (R_th 1000 Ohm to 0 V, |Z| 242 Ohm around 181 MHz)

| measure | variant | transistor | model | error | std variant | limit | verdict |
|---|---|---|---|---|---|---|---|
| line65_1n_2p rx slew fall 20-80 | line | 4994.2 ps | 4786.8 ps | -4.15 % | - | 249.7 ps | ok |
| lumped_10p pad slew fall 20-80 | line | 3235.1 ps | 3100.9 ps | -4.15 % | - | 161.8 ps | ok |
| pullup470_3p pad slew fall 20-80 | pullup | 2289.4 ps | 2195.2 ps | -4.11 % | - | 114.5 ps | ok |
| pulldown1k_3p pad delay fall | light | 3236.9 ps | 3402.9 ps | +5.13 % | - | 161.8 ps | known gap (recorded +5.13 %) |
| pulldown1k_3p pad slew fall 20-80 | light | 1457.6 ps | 1549.1 ps | +6.28 % | - | 72.9 ps | known gap (recorded +6.28 %) |

### sg13g2_IOPadOut30mA, iovdd = 1.8 V nominal, max column

Rows beyond 80% of their limit (all other rows of this corner are within it):

Rule's choices:

- line50_2n_47p: variant line (R_th open, |Z| 43.1 Ohm around 398 MHz)

| measure | variant | transistor | model | error | std variant | limit | verdict |
|---|---|---|---|---|---|---|---|
| line50_2n_47p rx slew rise 20-80 | line | 9370.6 ps | 9791.1 ps | +4.49 % | - | 468.5 ps | ok |

### sg13g2_IOPadOut30mA, iovdd = 3.3 V nominal, typ column

Rule's choices:

- line50_split100: variant term50 (R_th 50 Ohm to 1.65 V, |Z| 59.8 Ohm around 417 MHz)
- lumped_1p: variant light (R_th open, |Z| 328 Ohm around 417 MHz)
- pulldown220_3p: variant pulldown (R_th 220 Ohm to 0 V, |Z| 95.5 Ohm around 417 MHz)
- pulldown680_10p: variant pulldown_weak (R_th 680 Ohm to 0 V, |Z| 32.7 Ohm around 417 MHz)
- pullup470_3p: variant pullup (R_th 470 Ohm to 3.3 V, |Z| 106 Ohm around 417 MHz)
- r50gnd_2p: variant std (R_th 50 Ohm to 0 V, |Z| 47.3 Ohm around 417 MHz)
- split220_4p: variant term100 (R_th 110 Ohm to 1.65 V, |Z| 63.6 Ohm around 417 MHz)

Sense ([Model] Polarity): 7 of 7 probes swing the transistor pad's way.

| measure | variant | transistor | model | error | std variant | limit | verdict |
|---|---|---|---|---|---|---|---|
| line50_split100 rx delay rise | term50 | 1742.9 ps | 1742.6 ps | -0.02 % | -0.31 % | 87.1 ps | ok |
| line50_split100 rx delay fall | term50 | 1736.4 ps | 1736.7 ps | +0.02 % | -2.23 % | 86.8 ps | ok |
| line50_split100 rx slew rise 20-80 | term50 | 725.1 ps | 722.7 ps | -0.33 % | +13.74 % | 36.3 ps | ok |
| line50_split100 rx slew fall 20-80 | term50 | 657.5 ps | 657.3 ps | -0.03 % | +17.08 % | 32.9 ps | ok |
| lumped_1p pad delay rise | light | 1519.9 ps | 1526.2 ps | +0.42 % | +0.02 % | 76.0 ps | ok |
| lumped_1p pad delay fall | light | 1387.3 ps | 1387.5 ps | +0.02 % | -8.34 % | 69.4 ps | ok |
| lumped_1p pad slew rise 20-80 | light | 304.5 ps | 307.5 ps | +0.99 % | +1.59 % | 15.2 ps | ok |
| lumped_1p pad slew fall 20-80 | light | 553.6 ps | 554.0 ps | +0.06 % | -24.06 % | 27.7 ps | ok |
| pulldown220_3p pad delay rise | pulldown | 1834.1 ps | 1838.2 ps | +0.22 % | -0.03 % | 91.7 ps | ok |
| pulldown220_3p pad delay fall | pulldown | 1313.5 ps | 1286.1 ps | -2.09 % | -4.49 % | 65.7 ps | ok |
| pulldown220_3p pad slew rise 20-80 | pulldown | 626.0 ps | 623.0 ps | -0.48 % | -1.78 % | 31.3 ps | ok |
| pulldown220_3p pad slew fall 20-80 | pulldown | 549.3 ps | 534.8 ps | -2.65 % | -4.43 % | 27.5 ps | ok |
| pulldown680_10p pad delay rise | pulldown_weak | 2337.9 ps | 2337.5 ps | -0.01 % | +0.08 % | 116.9 ps | ok |
| pulldown680_10p pad delay fall | pulldown_weak | 1860.1 ps | 1897.8 ps | +2.03 % | -0.36 % | 93.0 ps | ok |
| pulldown680_10p pad slew rise 20-80 | pulldown_weak | 1049.5 ps | 1025.9 ps | -2.25 % | -2.52 % | 52.5 ps | ok |
| pulldown680_10p pad slew fall 20-80 | pulldown_weak | 993.6 ps | 998.8 ps | +0.52 % | -2.06 % | 49.7 ps | ok |
| pullup470_3p pad delay rise | pullup | 1564.5 ps | 1549.5 ps | -0.96 % | -1.57 % | 78.2 ps | ok |
| pullup470_3p pad delay fall | pullup | 1580.1 ps | 1581.0 ps | +0.06 % | -4.32 % | 79.0 ps | ok |
| pullup470_3p pad slew rise 20-80 | pullup | 504.8 ps | 506.6 ps | +0.36 % | +7.13 % | 25.2 ps | ok |
| pullup470_3p pad slew fall 20-80 | pullup | 756.1 ps | 753.9 ps | -0.29 % | -11.66 % | 37.8 ps | ok |
| r50gnd_2p pad delay rise | std | 1798.8 ps | 1799.9 ps | +0.06 % | same | 89.9 ps | ok |
| r50gnd_2p pad delay fall | std | 985.9 ps | 991.4 ps | +0.56 % | same | 49.3 ps | ok |
| r50gnd_2p pad slew rise 20-80 | std | 813.8 ps | 811.7 ps | -0.25 % | same | 40.7 ps | ok |
| r50gnd_2p pad slew fall 20-80 | std | 489.8 ps | 498.0 ps | +1.68 % | same | 24.5 ps | ok |
| split220_4p pad delay rise | term100 | 1547.1 ps | 1537.8 ps | -0.60 % | -1.08 % | 77.4 ps | ok |
| split220_4p pad delay fall | term100 | 1432.3 ps | 1429.8 ps | -0.18 % | -2.97 % | 71.6 ps | ok |
| split220_4p pad slew rise 20-80 | term100 | 687.0 ps | 684.4 ps | -0.37 % | +7.74 % | 34.4 ps | ok |
| split220_4p pad slew fall 20-80 | term100 | 711.3 ps | 700.6 ps | -1.51 % | +2.39 % | 35.6 ps | ok |
| I-V driver high minus off | - | -32.66 mA | -33.07 mA | +1.27 % | - | 1.633 mA | ok |
| I-V driver low minus off | - | 43.46 mA | 43.88 mA | +0.95 % | - | 2.173 mA | ok |
| I-V driver off, pad below VDD/2 | - | -1.745 mA | -1.754 mA | +0.53 % | - | 0.08726 mA | ok |
| I-V driver off, pad above VDD/2 | - | 0.014 mA | 0.01856 mA | +32.59 % | - | 0.05 mA | ok |

Worst delay: -2.09 % (pulldown220_3p pad delay fall, pulldown); with the std variant for every load it would be -8.34 % (lumped_1p pad delay fall).

Worst slew: -2.65 % (pulldown220_3p pad slew fall 20-80, pulldown); with the std variant for every load it would be -24.06 % (lumped_1p pad slew fall 20-80).

### sg13g2_IOPadOut30mA, iovdd = 3.3 V nominal, min column

Rows beyond 80% of their limit (all other rows of this corner are within it):

none

### sg13g2_IOPadOut30mA, iovdd = 3.3 V nominal, max column

Rows beyond 80% of their limit (all other rows of this corner are within it):

none

### sg13g2_IOPadOut4mA, iovdd = 1.8 V nominal, typ column

Rule's choices:

- line50_2n_47p: variant line (R_th open, |Z| 48 Ohm around 1780 MHz)
- line50_split100: variant term50 (R_th 50 Ohm to 0.9 V, |Z| 47.5 Ohm around 1780 MHz)
- line65_1n_2p: variant line (R_th open, |Z| 83.6 Ohm around 1780 MHz)
- lumped_15p: variant line (R_th open, |Z| 5.12 Ohm around 1780 MHz)
- pulldown680_10p: variant pulldown_weak (R_th 680 Ohm to 0 V, |Z| 7.68 Ohm around 1780 MHz)
- pullup470_3p: variant pullup (R_th 470 Ohm to 1.8 V, |Z| 25.6 Ohm around 1780 MHz)
- r50gnd_2p: variant std (R_th 50 Ohm to 0 V, |Z| 29.5 Ohm around 1780 MHz)

Sense ([Model] Polarity): 7 of 7 probes swing the transistor pad's way.

| measure | variant | transistor | model | error | std variant | limit | verdict |
|---|---|---|---|---|---|---|---|
| line50_2n_47p rx delay rise | line | 87776.4 ps | 87879.0 ps | +0.12 % | +0.04 % | 4388.8 ps | ok |
| line50_2n_47p rx delay fall | line | 72667.1 ps | 72657.8 ps | -0.01 % | +0.02 % | 3633.4 ps | ok |
| line50_2n_47p rx slew rise 20-80 | line | 114274.1 ps | 114526.1 ps | +0.22 % | +0.24 % | 5713.7 ps | ok |
| line50_2n_47p rx slew fall 20-80 | line | 94512.5 ps | 94616.2 ps | +0.11 % | +0.18 % | 4725.6 ps | ok |
| line50_split100 rx delay rise | term50 | 1873.0 ps | 1870.0 ps | -0.16 % | +2.54 % | 93.6 ps | ok |
| line50_split100 rx delay fall | term50 | 1035.1 ps | 1035.1 ps | -0.01 % | +1.31 % | 51.8 ps | ok |
| line50_split100 rx slew rise 20-80 | term50 | 528.2 ps | 528.1 ps | -0.01 % | +4.66 % | 26.4 ps | ok |
| line50_split100 rx slew fall 20-80 | term50 | 211.7 ps | 211.5 ps | -0.09 % | +8.20 % | 10.6 ps | ok |
| line65_1n_2p rx delay rise | line | 18679.1 ps | 18699.4 ps | +0.11 % | -0.14 % | 934.0 ps | ok |
| line65_1n_2p rx delay fall | line | 15059.3 ps | 15054.8 ps | -0.03 % | +0.01 % | 753.0 ps | ok |
| line65_1n_2p rx slew rise 20-80 | line | 23365.3 ps | 22316.8 ps | -4.49 % | -4.67 % | 1168.3 ps | ok |
| line65_1n_2p rx slew fall 20-80 | line | 18436.2 ps | 18389.9 ps | -0.25 % | -0.26 % | 921.8 ps | ok |
| lumped_15p pad delay rise | line | 16609.9 ps | 16644.0 ps | +0.21 % | +0.00 % | 830.5 ps | ok |
| lumped_15p pad delay fall | line | 12824.6 ps | 12851.0 ps | +0.21 % | +0.02 % | 641.2 ps | ok |
| lumped_15p pad slew rise 20-80 | line | 19778.6 ps | 19810.2 ps | +0.16 % | +0.10 % | 988.9 ps | ok |
| lumped_15p pad slew fall 20-80 | line | 16346.5 ps | 16339.4 ps | -0.04 % | +0.02 % | 817.3 ps | ok |
| pulldown680_10p pad delay rise | pulldown_weak | 6236.1 ps | 6234.0 ps | -0.03 % | -0.23 % | 311.8 ps | ok |
| pulldown680_10p pad delay fall | pulldown_weak | 2589.2 ps | 2591.5 ps | +0.09 % | +0.92 % | 129.5 ps | ok |
| pulldown680_10p pad slew rise 20-80 | pulldown_weak | 9214.7 ps | 9208.4 ps | -0.07 % | -0.26 % | 460.7 ps | ok |
| pulldown680_10p pad slew fall 20-80 | pulldown_weak | 3813.0 ps | 3806.8 ps | -0.16 % | -0.10 % | 190.6 ps | ok |
| pullup470_3p pad delay rise | pullup | 1886.0 ps | 1891.2 ps | +0.28 % | +1.31 % | 94.3 ps | ok |
| pullup470_3p pad delay fall | pullup | 1519.3 ps | 1524.8 ps | +0.36 % | -0.10 % | 76.0 ps | ok |
| pullup470_3p pad slew rise 20-80 | pullup | 1172.0 ps | 1159.4 ps | -1.08 % | -0.61 % | 58.6 ps | ok |
| pullup470_3p pad slew fall 20-80 | pullup | 1974.6 ps | 1969.3 ps | -0.27 % | -0.80 % | 98.7 ps | ok |
| r50gnd_2p pad delay rise | std | 1664.6 ps | 1663.6 ps | -0.06 % | same | 83.2 ps | ok |
| r50gnd_2p pad delay fall | std | 525.9 ps | 528.8 ps | +0.55 % | same | 26.3 ps | ok |
| r50gnd_2p pad slew rise 20-80 | std | 280.8 ps | 283.7 ps | +1.05 % | same | 14.0 ps | ok |
| r50gnd_2p pad slew fall 20-80 | std | 243.3 ps | 247.0 ps | +1.52 % | same | 12.2 ps | ok |
| I-V driver high minus off | - | -0.1362 mA | -0.1314 mA | -3.50 % | - | 0.05 mA | ok |
| I-V driver low minus off | - | -2.98 mA | -2.96 mA | -0.66 % | - | 0.149 mA | ok |
| I-V driver off, pad below VDD/2 | - | -0.2752 mA | -0.2798 mA | +1.68 % | - | 0.05 mA | ok |
| I-V driver off, pad above VDD/2 | - | 3.906 mA | 3.922 mA | +0.42 % | - | 0.1953 mA | ok |

Worst delay: +0.55 % (r50gnd_2p pad delay fall, std); with the std variant for every load it would be +2.54 % (line50_split100 rx delay rise).

Worst slew: -4.49 % (line65_1n_2p rx slew rise 20-80, line); with the std variant for every load it would be +8.20 % (line50_split100 rx slew fall 20-80).

### sg13g2_IOPadOut4mA, iovdd = 1.8 V nominal, min column

Rows beyond 80% of their limit (all other rows of this corner are within it):

none

### sg13g2_IOPadOut4mA, iovdd = 1.8 V nominal, max column

Rows beyond 80% of their limit (all other rows of this corner are within it):

Rule's choices:

- line50_5p: variant line (R_th open, |Z| 51.3 Ohm around 2535 MHz)
- line65_1n_2p: variant line (R_th open, |Z| 64.1 Ohm around 2535 MHz)

| measure | variant | transistor | model | error | std variant | limit | verdict |
|---|---|---|---|---|---|---|---|
| line50_5p rx delay rise | line | 10465.0 ps | 11047.8 ps | +5.57 % | - | 523.2 ps | known gap (recorded +5.57 %) |
| line65_1n_2p rx delay rise | line | 11760.5 ps | 12342.3 ps | +4.95 % | - | 588.0 ps | ok |

### sg13g2_IOPadOut4mA, iovdd = 2.5 V nominal, max column

Rows beyond 80% of their limit (all other rows of this corner are within it):

Rule's choices:

- line65_1n_2p: variant line (R_th open, |Z| 59.8 Ohm around 3046 MHz)

| measure | variant | transistor | model | error | std variant | limit | verdict |
|---|---|---|---|---|---|---|---|
| line65_1n_2p rx delay rise | line | 8351.9 ps | 7814.5 ps | -6.43 % | - | 417.6 ps | known gap (recorded -6.43 %) |

### sg13g2_IOPadOut4mA, iovdd = 2.8 V nominal, max column

Rows beyond 80% of their limit (all other rows of this corner are within it):

Rule's choices:

- line50_series22_5p: variant line (R_th open, |Z| 66.5 Ohm around 3185 MHz)
- line65_1n_2p: variant line (R_th open, |Z| 54.2 Ohm around 3185 MHz)

| measure | variant | transistor | model | error | std variant | limit | verdict |
|---|---|---|---|---|---|---|---|
| line50_series22_5p rx slew rise 20-80 | line | 7334.2 ps | 7807.6 ps | +6.45 % | - | 366.7 ps | known gap (recorded +6.45 %) |
| line65_1n_2p rx slew fall 20-80 | line | 8285.5 ps | 6902.2 ps | -16.70 % | - | 414.3 ps | known gap (recorded -16.7 %) |

### sg13g2_IOPadOut4mA, iovdd = 3.3 V nominal, typ column

Rule's choices:

- line50_2n_47p: variant line (R_th open, |Z| 87.1 Ohm around 2468 MHz)
- line50_split100: variant term50 (R_th 50 Ohm to 1.65 V, |Z| 52.5 Ohm around 2468 MHz)
- pulldown220_3p: variant pulldown (R_th 220 Ohm to 0 V, |Z| 18.1 Ohm around 2468 MHz)
- pulldown680_10p: variant pulldown_weak (R_th 680 Ohm to 0 V, |Z| 5.45 Ohm around 2468 MHz)
- pullup470_3p: variant pullup (R_th 470 Ohm to 3.3 V, |Z| 18.1 Ohm around 2468 MHz)

Sense ([Model] Polarity): 5 of 5 probes swing the transistor pad's way.

| measure | variant | transistor | model | error | std variant | limit | verdict |
|---|---|---|---|---|---|---|---|
| line50_2n_47p rx delay rise | line | 37063.1 ps | 37069.3 ps | +0.02 % | +0.02 % | 1853.2 ps | ok |
| line50_2n_47p rx delay fall | line | 36689.6 ps | 36890.0 ps | +0.55 % | -0.02 % | 1834.5 ps | ok |
| line50_2n_47p rx slew rise 20-80 | line | 51757.3 ps | 51771.7 ps | +0.03 % | +0.03 % | 2587.9 ps | ok |
| line50_2n_47p rx slew fall 20-80 | line | 49710.7 ps | 50406.8 ps | +1.40 % | +0.22 % | 2485.5 ps | ok |
| line50_split100 rx delay rise | term50 | 1285.2 ps | 1284.9 ps | -0.03 % | +1.29 % | 64.3 ps | ok |
| line50_split100 rx delay fall | term50 | 1200.2 ps | 1200.3 ps | +0.01 % | +0.47 % | 60.0 ps | ok |
| line50_split100 rx slew rise 20-80 | term50 | 268.5 ps | 268.6 ps | +0.05 % | +5.05 % | 13.4 ps | ok |
| line50_split100 rx slew fall 20-80 | term50 | 175.7 ps | 175.7 ps | +0.04 % | +11.46 % | 8.8 ps | ok |
| pulldown220_3p pad delay rise | pulldown | 1303.1 ps | 1303.9 ps | +0.07 % | -0.02 % | 65.2 ps | ok |
| pulldown220_3p pad delay fall | pulldown | 879.9 ps | 889.2 ps | +1.06 % | +1.87 % | 44.0 ps | ok |
| pulldown220_3p pad slew rise 20-80 | pulldown | 924.1 ps | 916.0 ps | -0.88 % | -0.96 % | 46.2 ps | ok |
| pulldown220_3p pad slew fall 20-80 | pulldown | 506.7 ps | 506.4 ps | -0.06 % | +0.67 % | 25.3 ps | ok |
| pulldown680_10p pad delay rise | pulldown_weak | 4320.2 ps | 4323.5 ps | +0.08 % | -0.20 % | 216.0 ps | ok |
| pulldown680_10p pad delay fall | pulldown_weak | 2462.2 ps | 2467.1 ps | +0.20 % | +0.18 % | 123.1 ps | ok |
| pulldown680_10p pad slew rise 20-80 | pulldown_weak | 6333.3 ps | 6328.9 ps | -0.07 % | -0.08 % | 316.7 ps | ok |
| pulldown680_10p pad slew fall 20-80 | pulldown_weak | 2992.6 ps | 2991.0 ps | -0.05 % | -0.09 % | 149.6 ps | ok |
| pullup470_3p pad delay rise | pullup | 1185.5 ps | 1184.8 ps | -0.06 % | +1.03 % | 59.3 ps | ok |
| pullup470_3p pad delay fall | pullup | 1571.5 ps | 1577.8 ps | +0.40 % | -0.01 % | 78.6 ps | ok |
| pullup470_3p pad slew rise 20-80 | pullup | 854.1 ps | 841.5 ps | -1.48 % | -1.14 % | 42.7 ps | ok |
| pullup470_3p pad slew fall 20-80 | pullup | 1757.6 ps | 1747.4 ps | -0.58 % | -1.09 % | 87.9 ps | ok |
| I-V driver high minus off | - | -4.37 mA | -4.423 mA | +1.22 % | - | 0.2185 mA | ok |
| I-V driver low minus off | - | 5.747 mA | 5.828 mA | +1.42 % | - | 0.2873 mA | ok |
| I-V driver off, pad below VDD/2 | - | -0.1486 mA | -0.1533 mA | +3.17 % | - | 0.05 mA | ok |
| I-V driver off, pad above VDD/2 | - | 0.02576 mA | 0.03026 mA | +17.46 % | - | 0.05 mA | ok |

Worst delay: +1.06 % (pulldown220_3p pad delay fall, pulldown); with the std variant for every load it would be +1.87 % (pulldown220_3p pad delay fall).

Worst slew: -1.48 % (pullup470_3p pad slew rise 20-80, pullup); with the std variant for every load it would be +11.46 % (line50_split100 rx slew fall 20-80).

### sg13g2_IOPadOut4mA, iovdd = 3.3 V nominal, min column

Rows beyond 80% of their limit (all other rows of this corner are within it):

Rule's choices:

- line65_1n_2p: variant line (R_th open, |Z| 59.1 Ohm around 1615 MHz)

| measure | variant | transistor | model | error | std variant | limit | verdict |
|---|---|---|---|---|---|---|---|
| line65_1n_2p rx slew fall 20-80 | line | 15929.7 ps | 15227.1 ps | -4.41 % | - | 796.5 ps | ok |

### sg13g2_IOPadOut4mA, iovdd = 3.3 V nominal, max column

Rows beyond 80% of their limit (all other rows of this corner are within it):

Rule's choices:

- line65_1n_2p: variant line (R_th open, |Z| 128 Ohm around 3343 MHz)
- r50gnd_2p: variant std (R_th 50 Ohm to 0 V, |Z| 18.6 Ohm around 3343 MHz)

| measure | variant | transistor | model | error | std variant | limit | verdict |
|---|---|---|---|---|---|---|---|
| line65_1n_2p rx slew fall 20-80 | line | 7592.8 ps | 7916.8 ps | +4.27 % | - | 379.6 ps | ok |
| r50gnd_2p pad slew fall 20-80 | std | 150.4 ps | 156.5 ps | +4.06 % | same | 7.5 ps | ok |
