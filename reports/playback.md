# Playback report: the sg13g2_io pads, typ, min and max

Written by the test run of 2026-12-17, ngspice-45 : Circuit level simulation program. Every figure below comes from that run's own ngspice runs (fresh cache). Nominal vdd 1.2 V, 25 C; each column of the merged file is played against the transistor pad at its own corner: typ (mos_tt, nominal supplies, 25 C), min (mos_ss, supplies x 0.9, 125 C), max (mos_ff, x 1.1, -40 C). Limits: delay and 20-80 % slew max(5 %, 2 ps); I-V max(5 %, 50 uA) half a step off every point the tables were chosen from; thresholds 2 mV against an independent DC run.

## Worst error per measure (gated rows, the rule's variant)

Delay and slew: the row nearest its limit, with its load. I-V and thresholds: the worst point as a fraction of its limit, and its relative error.

| pad | iovdd | corner | delay rise | delay fall | slew rise | slew fall | [Pullup] | [Pulldown] | clamps | Vinl | Vinh |
|---|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_IOPadIn | 1.8 V | typ | - | - | - | - | - | - | 0.09 of limit (+1.64 %) | 0.47 of limit (-0.16 %) | 0.50 of limit (+0.17 %) |
| sg13g2_IOPadIn | 1.8 V | min | - | - | - | - | - | - | 0.08 of limit (+8.58 %) | 0.38 of limit (-0.14 %) | 0.66 of limit (+0.23 %) |
| sg13g2_IOPadIn | 1.8 V | max | - | - | - | - | - | - | 0.09 of limit (+1.56 %) | 0.55 of limit (-0.18 %) | 0.34 of limit (+0.11 %) |
| sg13g2_IOPadIn | 2.5 V | typ | - | - | - | - | - | - | 0.10 of limit (+140.60 %) | 0.47 of limit (-0.16 %) | 0.50 of limit (+0.17 %) |
| sg13g2_IOPadIn | 2.5 V | min | - | - | - | - | - | - | 0.06 of limit (+1.49 %) | 0.38 of limit (-0.14 %) | 0.66 of limit (+0.23 %) |
| sg13g2_IOPadIn | 2.5 V | max | - | - | - | - | - | - | 0.10 of limit (+0.98 %) | 0.55 of limit (-0.18 %) | 0.34 of limit (+0.11 %) |
| sg13g2_IOPadIn | 3.3 V | typ | - | - | - | - | - | - | 0.08 of limit (+196.05 %) | 0.47 of limit (-0.16 %) | 0.50 of limit (+0.17 %) |
| sg13g2_IOPadIn | 3.3 V | min | - | - | - | - | - | - | 0.07 of limit (+1.29 %) | 0.38 of limit (-0.14 %) | 0.66 of limit (+0.23 %) |
| sg13g2_IOPadIn | 3.3 V | max | - | - | - | - | - | - | 0.09 of limit (+0.81 %) | 0.55 of limit (-0.18 %) | 0.34 of limit (+0.11 %) |
| sg13g2_IOPadInOut30mA | 1.8 V | typ | -1.47 % (pullup470_3p) | -3.22 % (pulldown220_3p) | -2.92 % (line65_1n_2p) | -3.79 % (lumped_4p) | 0.07 of limit (+0.37 %) | 0.12 of limit (+1.15 %) | 0.09 of limit (+0.45 %) | 0.47 of limit (-0.16 %) | 0.50 of limit (+0.17 %) |
| sg13g2_IOPadInOut30mA | 1.8 V | min | -1.56 % (pullup470_3p) | +4.91 % (pulldown1k_3p) | -2.96 % (pulldown680_10p) | +5.98 % (pulldown1k_3p) | 0.10 of limit (-0.48 %) | 0.08 of limit (+0.42 %) | 0.10 of limit (+0.49 %) | 0.38 of limit (-0.14 %) | 0.66 of limit (+0.23 %) |
| sg13g2_IOPadInOut30mA | 1.8 V | max | -0.89 % (pullup470_3p) | -3.06 % (pulldown220_3p) | +4.35 % (line50_2n_47p) | -3.05 % (lumped_4p) | 0.09 of limit (+0.47 %) | 0.09 of limit (-0.44 %) | 0.10 of limit (-0.49 %) | 0.55 of limit (-0.18 %) | 0.34 of limit (+0.11 %) |
| sg13g2_IOPadInOut30mA | 2.5 V | typ | -1.16 % (pullup470_3p) | -2.78 % (pulldown220_3p) | -2.52 % (pulldown680_10p) | -1.74 % (split220_4p) | 0.10 of limit (+0.48 %) | 0.10 of limit (+0.50 %) | 0.11 of limit (+0.53 %) | 0.47 of limit (-0.16 %) | 0.50 of limit (+0.17 %) |
| sg13g2_IOPadInOut30mA | 2.5 V | min | -1.66 % (pullup470_3p) | -2.77 % (pulldown220_3p) | -2.67 % (line65_1n_2p) | -3.71 % (line65_1n_2p) | 0.09 of limit (-0.70 %) | 0.09 of limit (+1.69 %) | 0.10 of limit (+1.16 %) | 0.38 of limit (-0.14 %) | 0.66 of limit (+0.23 %) |
| sg13g2_IOPadInOut30mA | 2.5 V | max | -0.75 % (pullup470_3p) | +2.73 % (pulldown680_10p) | -2.43 % (pulldown680_10p) | +2.54 % (r50gnd_2p) | 0.09 of limit (-0.45 %) | 0.09 of limit (-0.46 %) | 0.10 of limit (-0.49 %) | 0.55 of limit (-0.18 %) | 0.34 of limit (+0.11 %) |
| sg13g2_IOPadInOut30mA | 3.3 V | typ | -0.94 % (pullup470_3p) | +1.97 % (pulldown680_10p) | -2.38 % (lumped_15p) | -2.08 % (lumped_15p) | 0.10 of limit (+0.50 %) | 0.10 of limit (-0.50 %) | 0.11 of limit (+0.53 %) | 0.47 of limit (-0.16 %) | 0.50 of limit (+0.17 %) |
| sg13g2_IOPadInOut30mA | 3.3 V | min | -1.34 % (pullup470_3p) | -2.37 % (pulldown220_3p) | -2.31 % (lumped_15p) | -2.66 % (split220_4p) | 0.09 of limit (-0.43 %) | 0.09 of limit (-0.44 %) | 0.10 of limit (+1.16 %) | 0.38 of limit (-0.14 %) | 0.66 of limit (+0.23 %) |
| sg13g2_IOPadInOut30mA | 3.3 V | max | +0.78 % (lumped_1p) | +2.40 % (pulldown680_10p) | -2.14 % (lumped_15p) | +3.17 % (r50gnd_2p) | 0.10 of limit (-0.48 %) | 0.10 of limit (-0.49 %) | 0.10 of limit (+0.49 %) | 0.55 of limit (-0.18 %) | 0.34 of limit (+0.11 %) |
| sg13g2_IOPadOut16mA | 1.8 V | typ | -0.79 % (pullup470_3p) | +1.89 % (pulldown220_3p) | -3.21 % (lumped_4p) | -2.98 % (lumped_4p) | 0.09 of limit (-1.19 %) | 0.09 of limit (-0.46 %) | 0.10 of limit (+0.59 %) | - | - |
| sg13g2_IOPadOut16mA | 1.8 V | min | -1.49 % (pulldown680_10p) | -2.56 % (line65_1n_2p) | -3.76 % (lumped_4p) | -3.64 % (lumped_4p) | 0.09 of limit (-0.47 %) | 0.09 of limit (-0.75 %) | 0.09 of limit (+6.62 %) | - | - |
| sg13g2_IOPadOut16mA | 1.8 V | max | -3.52 % (line40_2n_1p) | +1.81 % (pulldown220_3p) | +3.70 % (lumped_1p) | -2.19 % (lumped_4p) | 0.07 of limit (+0.35 %) | 0.08 of limit (-0.39 %) | 0.10 of limit (+0.50 %) | - | - |
| sg13g2_IOPadOut16mA | 2.5 V | typ | -0.94 % (pullup470_3p) | +1.25 % (pulldown220_3p) | -2.10 % (pulldown220_3p) | +1.70 % (r50gnd_2p) | 0.10 of limit (+0.49 %) | 0.08 of limit (-0.42 %) | 0.09 of limit (+0.46 %) | - | - |
| sg13g2_IOPadOut16mA | 2.5 V | min | -0.71 % (pullup470_3p) | +1.28 % (pulldown220_3p) | -1.68 % (line65_1n_2p) | -2.69 % (pullup470_3p) | 0.09 of limit (-0.44 %) | 0.10 of limit (-0.50 %) | 0.10 of limit (+0.48 %) | - | - |
| sg13g2_IOPadOut16mA | 2.5 V | max | +1.16 % (line65_1n_2p) | +1.49 % (pulldown220_3p) | +2.87 % (lumped_1p) | +4.03 % (r50gnd_2p) | 0.09 of limit (-0.45 %) | 0.08 of limit (+0.42 %) | 0.08 of limit (+0.42 %) | - | - |
| sg13g2_IOPadOut16mA | 3.3 V | typ | +1.24 % (line65_1n_2p) | +0.84 % (r50gnd_2p) | -2.15 % (lumped_10p) | +2.83 % (r50gnd_2p) | 0.10 of limit (-0.48 %) | 0.09 of limit (-0.43 %) | 0.10 of limit (+0.49 %) | - | - |
| sg13g2_IOPadOut16mA | 3.3 V | min | -0.87 % (pullup470_3p) | -0.84 % (pulldown680_10p) | -2.80 % (lumped_4p) | -2.06 % (lumped_4p) | 0.10 of limit (+1.11 %) | 0.08 of limit (-0.42 %) | 0.09 of limit (+164.16 %) | - | - |
| sg13g2_IOPadOut16mA | 3.3 V | max | +1.18 % (line50_5p) | +1.61 % (pulldown220_3p) | +3.66 % (line65_1n_2p) | +5.67 % (r50gnd_2p) | 0.10 of limit (+0.50 %) | 0.10 of limit (+0.49 %) | 0.10 of limit (+0.50 %) | - | - |
| sg13g2_IOPadOut30mA | 1.8 V | typ | -1.50 % (pullup470_3p) | -3.36 % (pulldown220_3p) | -2.88 % (line65_1n_2p) | -5.21 % (pulldown1k_3p) | 0.07 of limit (+0.37 %) | 0.12 of limit (+1.15 %) | 0.09 of limit (+0.45 %) | - | - |
| sg13g2_IOPadOut30mA | 1.8 V | min | -1.63 % (pullup470_3p) | +5.14 % (pulldown1k_3p) | -2.98 % (pulldown680_10p) | +6.31 % (pulldown1k_3p) | 0.10 of limit (-0.48 %) | 0.08 of limit (+0.42 %) | 0.10 of limit (+0.49 %) | - | - |
| sg13g2_IOPadOut30mA | 1.8 V | max | -0.81 % (lumped_47p) | -3.20 % (pulldown220_3p) | +4.29 % (line50_2n_47p) | -3.06 % (lumped_4p) | 0.09 of limit (+0.47 %) | 0.09 of limit (-0.44 %) | 0.10 of limit (-0.49 %) | - | - |
| sg13g2_IOPadOut30mA | 2.5 V | typ | -1.18 % (pullup470_3p) | -3.00 % (pulldown220_3p) | -2.51 % (pulldown680_10p) | -2.33 % (pulldown220_3p) | 0.10 of limit (+0.48 %) | 0.10 of limit (+0.50 %) | 0.11 of limit (+0.53 %) | - | - |
| sg13g2_IOPadOut30mA | 2.5 V | min | -1.68 % (pullup470_3p) | -2.92 % (pulldown220_3p) | -2.67 % (line65_1n_2p) | -5.54 % (pulldown1k_3p) | 0.09 of limit (-0.70 %) | 0.09 of limit (+1.69 %) | 0.10 of limit (+1.16 %) | - | - |
| sg13g2_IOPadOut30mA | 2.5 V | max | +0.68 % (lumped_1p) | +2.79 % (pulldown680_10p) | -2.41 % (pulldown680_10p) | -2.37 % (pulldown220_3p) | 0.09 of limit (-0.45 %) | 0.09 of limit (-0.46 %) | 0.10 of limit (-0.49 %) | - | - |
| sg13g2_IOPadOut30mA | 3.3 V | typ | -0.94 % (pullup470_3p) | -2.11 % (pulldown220_3p) | -2.37 % (lumped_15p) | -2.65 % (pulldown220_3p) | 0.10 of limit (+0.50 %) | 0.10 of limit (-0.50 %) | 0.11 of limit (+0.53 %) | - | - |
| sg13g2_IOPadOut30mA | 3.3 V | min | -1.35 % (pullup470_3p) | -2.52 % (pulldown220_3p) | -2.31 % (lumped_15p) | -3.05 % (split220_4p) | 0.09 of limit (-0.43 %) | 0.09 of limit (-0.44 %) | 0.10 of limit (+1.16 %) | - | - |
| sg13g2_IOPadOut30mA | 3.3 V | max | +0.84 % (lumped_1p) | +2.44 % (pulldown680_10p) | -2.13 % (lumped_15p) | +2.81 % (r50gnd_2p) | 0.10 of limit (-0.48 %) | 0.10 of limit (-0.49 %) | 0.10 of limit (-0.49 %) | - | - |
| sg13g2_IOPadOut4mA | 1.8 V | typ | +0.30 % (pullup470_3p) | +1.10 % (pulldown220_3p) | -4.83 % (line65_1n_2p) | +1.50 % (r50gnd_2p) | 0.08 of limit (+0.41 %) | 0.11 of limit (-0.67 %) | 0.09 of limit (+0.47 %) | - | - |
| sg13g2_IOPadOut4mA | 1.8 V | min | +0.69 % (pullup470_3p) | -0.93 % (lumped_1p) | -3.26 % (lumped_1p) | -2.38 % (lumped_1p) | 0.09 of limit (+2.23 %) | 0.10 of limit (-2.22 %) | 0.08 of limit (+0.65 %) | - | - |
| sg13g2_IOPadOut4mA | 1.8 V | max | +5.45 % (line50_5p) | +1.31 % (pulldown220_3p) | +2.80 % (series47_line50_1n_22p) | +2.58 % (r50gnd_2p) | 0.07 of limit (-0.36 %) | 0.09 of limit (-0.44 %) | 0.09 of limit (+1.30 %) | - | - |
| sg13g2_IOPadOut4mA | 2.5 V | typ | +0.60 % (lumped_1p) | +1.17 % (pulldown220_3p) | -1.40 % (pullup470_3p) | +1.82 % (r50gnd_2p) | 0.07 of limit (-0.33 %) | 0.10 of limit (-0.50 %) | 0.10 of limit (+0.49 %) | - | - |
| sg13g2_IOPadOut4mA | 2.5 V | min | +0.66 % (pullup470_3p) | +0.88 % (pulldown220_3p) | -3.06 % (lumped_1p) | -2.19 % (lumped_1p) | 0.07 of limit (+0.66 %) | 0.10 of limit (-1.47 %) | 0.09 of limit (+0.47 %) | - | - |
| sg13g2_IOPadOut4mA | 2.5 V | max | -6.87 % (line65_1n_2p) | +1.25 % (pulldown220_3p) | +1.91 % (r50gnd_2p) | +3.31 % (r50gnd_2p) | 0.09 of limit (-0.47 %) | 0.09 of limit (-0.44 %) | 0.10 of limit (+1.54 %) | - | - |
| sg13g2_IOPadOut4mA | 2.8 V | max | +1.86 % (line50_series22_5p) | +0.90 % (line50_5p) | +6.66 % (line50_series22_5p) | -16.39 % (line65_1n_2p) | - | - | - | - | - |
| sg13g2_IOPadOut4mA | 3.3 V | typ | +0.34 % (lumped_1p) | +1.15 % (lumped_15p) | -2.57 % (lumped_1p) | +2.18 % (r50gnd_2p) | 0.09 of limit (+0.46 %) | 0.08 of limit (+0.38 %) | 0.10 of limit (+294.74 %) | - | - |
| sg13g2_IOPadOut4mA | 3.3 V | min | -0.58 % (series47_line50_1n_22p) | +0.71 % (pulldown220_3p) | -3.38 % (lumped_1p) | -4.24 % (line65_1n_2p) | 0.09 of limit (-0.54 %) | 0.09 of limit (-0.47 %) | 0.10 of limit (+0.48 %) | - | - |
| sg13g2_IOPadOut4mA | 3.3 V | max | +0.80 % (lumped_1p) | +2.50 % (lumped_47p) | +1.84 % (r50gnd_2p) | +4.76 % (line65_1n_2p) | 0.08 of limit (-0.40 %) | 0.10 of limit (+0.50 %) | 0.09 of limit (+409.51 %) | - | - |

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

- iovdd 1.8 V: 10 waveforms extended
  - rising waveform, 50 Ohm to 0 V: sg13g2_IOPadOut30mA min iovdd=1.62 vdd=1.08 T=125: doubled 1 times, to 24 ns
  - rising waveform, 200 Ohm to 0 V: sg13g2_IOPadOut30mA min iovdd=1.62 vdd=1.08 T=125: doubled 1 times, to 24 ns
  - rising waveform, 500 Ohm to 0 V: sg13g2_IOPadOut30mA min iovdd=1.62 vdd=1.08 T=125: doubled 1 times, to 24 ns
  - rising waveform, 100 Ohm to 0 V: sg13g2_IOPadOut30mA min iovdd=1.62 vdd=1.08 T=125: doubled 1 times, to 24 ns
  - rising waveform, 50 Ohm to 0 V: sg13g2_IOPadInOut30mA min iovdd=1.62 vdd=1.08 T=125: doubled 1 times, to 24 ns
  - rising waveform, 200 Ohm to 0 V: sg13g2_IOPadInOut30mA min iovdd=1.62 vdd=1.08 T=125: doubled 1 times, to 24 ns
  - rising waveform, 500 Ohm to 0 V: sg13g2_IOPadInOut30mA min iovdd=1.62 vdd=1.08 T=125: doubled 1 times, to 24 ns
  - rising waveform, 50 Ohm to 0.81 V: sg13g2_IOPadInOut30mA min iovdd=1.62 vdd=1.08 T=125: doubled 1 times, to 24 ns
  - rising waveform, 75 Ohm to 0.81 V: sg13g2_IOPadInOut30mA min iovdd=1.62 vdd=1.08 T=125: doubled 1 times, to 24 ns
  - rising waveform, 100 Ohm to 0 V: sg13g2_IOPadInOut30mA min iovdd=1.62 vdd=1.08 T=125: doubled 1 times, to 24 ns
- iovdd 2.2 V: none extended

c2p patterns of the playback (load: half period, doublings); every other load settled in its first window:

- sg13g2_IOPadInOut30mA 1.8 V min: line50_2n_47p 123.8 ns (1), lumped_47p 67 ns (1), series100_33p 54 ns (1), series47_line50_1n_22p 59.91 ns (1)
- sg13g2_IOPadInOut30mA 2.5 V typ: lumped_47p 30.03 ns (1), series100_33p 30 ns (1), series47_line50_1n_22p 30 ns (1)
- sg13g2_IOPadInOut30mA 2.5 V min: lumped_47p 46.62 ns (1), series100_33p 32.78 ns (1), series47_line50_1n_22p 41.68 ns (1)
- sg13g2_IOPadInOut30mA 2.5 V max: line50_2n_47p 38.3 ns (1), series100_33p 30 ns (1)
- sg13g2_IOPadInOut30mA 3.3 V typ: line50_2n_47p 43.88 ns (1), series100_33p 30 ns (1), series47_line50_1n_22p 30 ns (1)
- sg13g2_IOPadInOut30mA 3.3 V min: series100_33p 30 ns (1), series47_line50_1n_22p 33.68 ns (1)
- sg13g2_IOPadInOut30mA 3.3 V max: line50_2n_47p 30.42 ns (1), series100_33p 30 ns (1)
- sg13g2_IOPadOut16mA 1.8 V typ: series100_33p 56.88 ns (1), series47_line50_1n_22p 72.33 ns (1)
- sg13g2_IOPadOut16mA 1.8 V min: series100_33p 88.45 ns (1), series47_line50_1n_22p 112.5 ns (1)
- sg13g2_IOPadOut16mA 1.8 V max: series100_33p 38.48 ns (1), series47_line50_1n_22p 48.93 ns (1)
- sg13g2_IOPadOut16mA 2.5 V typ: series100_33p 39.47 ns (1), series47_line50_1n_22p 50.2 ns (1)
- sg13g2_IOPadOut16mA 2.5 V min: series100_33p 61.41 ns (1), series47_line50_1n_22p 78.1 ns (1)
- sg13g2_IOPadOut16mA 2.5 V max: series100_33p 30 ns (1), series47_line50_1n_22p 34.65 ns (1)
- sg13g2_IOPadOut16mA 3.3 V typ: series100_33p 31.22 ns (1), series47_line50_1n_22p 39.71 ns (1)
- sg13g2_IOPadOut16mA 3.3 V min: series100_33p 49.48 ns (1), series47_line50_1n_22p 62.94 ns (1)
- sg13g2_IOPadOut16mA 3.3 V max: series100_33p 30 ns (1), series47_line50_1n_22p 30 ns (1)
- sg13g2_IOPadOut30mA 1.8 V min: line50_2n_47p 123.7 ns (1), lumped_47p 66.98 ns (1), series100_33p 54 ns (1), series47_line50_1n_22p 59.88 ns (1)
- sg13g2_IOPadOut30mA 2.5 V typ: lumped_47p 30.02 ns (1), series100_33p 30 ns (1), series47_line50_1n_22p 30 ns (1)
- sg13g2_IOPadOut30mA 2.5 V min: lumped_47p 46.6 ns (1), series100_33p 32.77 ns (1), series47_line50_1n_22p 41.66 ns (1)
- sg13g2_IOPadOut30mA 2.5 V max: line50_2n_47p 38.29 ns (1), series100_33p 30 ns (1)
- sg13g2_IOPadOut30mA 3.3 V typ: line50_2n_47p 43.87 ns (1), series100_33p 30 ns (1), series47_line50_1n_22p 30 ns (1)
- sg13g2_IOPadOut30mA 3.3 V min: series100_33p 30 ns (1), series47_line50_1n_22p 33.66 ns (1)
- sg13g2_IOPadOut30mA 3.3 V max: line50_2n_47p 30.41 ns (1), series100_33p 30 ns (1)
- sg13g2_IOPadOut4mA 3.3 V max: series100_33p 86.59 ns (1)

## The fixed sample at 2.5 V

Every load class the rule puts any test load in, on every pad and corner (load names by class):

- sg13g2_IOPadInOut30mA 2.5 V max: light: lumped_1p; line: line50_2n_47p, line65_1n_2p, lumped_47p, series100_33p, series47_line50_1n_22p; pulldown: pulldown220_3p; pulldown_weak: pulldown680_10p; pullup: pullup470_3p; std: r50gnd_2p; term100: split220_4p; term50: line50_split100
- sg13g2_IOPadInOut30mA 2.5 V min: light: lumped_1p; line: line50_2n_47p, line65_1n_2p, lumped_47p, series100_33p, series47_line50_1n_22p; pulldown: pulldown220_3p; pulldown_weak: pulldown680_10p; pullup: pullup470_3p; std: r50gnd_2p; term100: split220_4p; term50: line50_split100
- sg13g2_IOPadInOut30mA 2.5 V typ: light: lumped_1p; line: line50_2n_47p, line65_1n_2p, lumped_47p, series100_33p, series47_line50_1n_22p; pulldown: pulldown220_3p; pulldown_weak: pulldown680_10p; pullup: pullup470_3p; std: r50gnd_2p; term100: split220_4p; term50: line50_split100
- sg13g2_IOPadOut16mA 2.5 V max: light: lumped_1p; line: line50_2n_47p, line65_1n_2p, lumped_47p, series100_33p, series47_line50_1n_22p; pulldown: pulldown220_3p; pulldown_weak: pulldown680_10p; pullup: pullup470_3p; std: r50gnd_2p; term100: split220_4p; term50: line50_split100
- sg13g2_IOPadOut16mA 2.5 V min: light: lumped_1p; line: line50_2n_47p, line65_1n_2p, lumped_47p, series100_33p, series47_line50_1n_22p; pulldown: pulldown220_3p; pulldown_weak: pulldown680_10p; pullup: pullup470_3p; std: r50gnd_2p; term100: split220_4p; term50: line50_split100
- sg13g2_IOPadOut16mA 2.5 V typ: light: lumped_1p; line: line50_2n_47p, line65_1n_2p, lumped_47p, series100_33p, series47_line50_1n_22p; pulldown: pulldown220_3p; pulldown_weak: pulldown680_10p; pullup: pullup470_3p; std: r50gnd_2p; term100: split220_4p; term50: line50_split100
- sg13g2_IOPadOut30mA 2.5 V max: light: lumped_1p; line: line50_2n_47p, line65_1n_2p, lumped_47p, series100_33p, series47_line50_1n_22p; pulldown: pulldown220_3p; pulldown_weak: pulldown680_10p; pullup: pullup470_3p; std: r50gnd_2p; term100: split220_4p; term50: line50_split100
- sg13g2_IOPadOut30mA 2.5 V min: light: lumped_1p; line: line50_2n_47p, line65_1n_2p, lumped_47p, series100_33p, series47_line50_1n_22p; pulldown: pulldown220_3p; pulldown_weak: pulldown680_10p; pullup: pullup470_3p; std: r50gnd_2p; term100: split220_4p; term50: line50_split100
- sg13g2_IOPadOut30mA 2.5 V typ: light: lumped_1p; line: line50_2n_47p, line65_1n_2p, lumped_47p, series100_33p, series47_line50_1n_22p; pulldown: pulldown220_3p; pulldown_weak: pulldown680_10p; pullup: pullup470_3p; std: r50gnd_2p; term100: split220_4p; term50: line50_split100
- sg13g2_IOPadOut4mA 2.5 V max: line: line50_2n_47p, line65_1n_2p, lumped_1p, lumped_47p, series100_33p, series47_line50_1n_22p; pulldown: pulldown220_3p; pulldown_weak: pulldown680_10p; pullup: pullup470_3p; std: r50gnd_2p; term100: split220_4p; term50: line50_split100
- sg13g2_IOPadOut4mA 2.5 V min: line: line50_2n_47p, line65_1n_2p, lumped_1p, lumped_47p, series100_33p, series47_line50_1n_22p; pulldown: pulldown220_3p; pulldown_weak: pulldown680_10p; pullup: pullup470_3p; std: r50gnd_2p; term100: split220_4p; term50: line50_split100
- sg13g2_IOPadOut4mA 2.5 V typ: line: line50_2n_47p, line65_1n_2p, lumped_1p, lumped_47p, series100_33p, series47_line50_1n_22p; pulldown: pulldown220_3p; pulldown_weak: pulldown680_10p; pullup: pullup470_3p; std: r50gnd_2p; term100: split220_4p; term50: line50_split100

## Kit reference: c2p -> pad delay vs the kit's Liberty

cell_rise/cell_fall at 0.02 ns input transition, per corner against the kit Liberty of that corner, model and transistor at that Liberty's own supplies and temperature; each load into the variant the rule picks. typ: the merged file's typ column; min and max: single-corner files made at the slow and fast Liberty's conditions. Limit: median |model vs Liberty| <= 25 % per pad and corner.

### typ: sg13g2_io_typ_1p2V_3p3V_25C.lib (iovdd 3.3 V, vdd 1.2 V, 25 C)

| pad | load | edge | variant | Liberty | transistor | model | model vs Liberty |
|---|---|---|---|---|---|---|---|
| sg13g2_IOPadOut4mA | 1 pF | rise | line | 1484.5 ps | 1314.6 ps | 1319.0 ps | -11.1 % |
| sg13g2_IOPadOut4mA | 1 pF | fall | line | 1337.1 ps | 1142.3 ps | 1146.2 ps | -14.3 % |
| sg13g2_IOPadOut4mA | 2 pF | rise | line | 1920.5 ps | 1750.9 ps | 1748.8 ps | -8.9 % |
| sg13g2_IOPadOut4mA | 2 pF | fall | line | 1764.4 ps | 1567.0 ps | 1577.6 ps | -10.6 % |
| sg13g2_IOPadOut4mA | 3 pF | rise | line | 2354.5 ps | 2183.5 ps | 2178.9 ps | -7.5 % |
| sg13g2_IOPadOut4mA | 3 pF | fall | line | 2191.4 ps | 1991.8 ps | 2009.8 ps | -8.3 % |
| sg13g2_IOPadOut4mA | 4 pF | rise | line | 2786.8 ps | 2615.0 ps | 2609.1 ps | -6.4 % |
| sg13g2_IOPadOut4mA | 4 pF | fall | line | 2618.8 ps | 2416.9 ps | 2441.2 ps | -6.8 % |
| sg13g2_IOPadOut4mA | 7 pF | rise | line | 4083.7 ps | 3907.6 ps | 3900.3 ps | -4.5 % |
| sg13g2_IOPadOut4mA | 7 pF | fall | line | 3900.8 ps | 3693.2 ps | 3734.2 ps | -4.3 % |
| sg13g2_IOPadOut4mA | 10 pF | rise | line | 5379.9 ps | 5199.4 ps | 5191.7 ps | -3.5 % |
| sg13g2_IOPadOut4mA | 10 pF | fall | line | 5182.6 ps | 4969.7 ps | 5026.3 ps | -3.0 % |
| sg13g2_IOPadOut16mA | 1 pF | rise | light | 1482.2 ps | 1323.7 ps | 1322.8 ps | -10.8 % |
| sg13g2_IOPadOut16mA | 1 pF | fall | light | 1295.4 ps | 1122.8 ps | 1123.0 ps | -13.3 % |
| sg13g2_IOPadOut16mA | 3 pF | rise | line | 1776.1 ps | 1612.0 ps | 1626.8 ps | -8.4 % |
| sg13g2_IOPadOut16mA | 3 pF | fall | line | 1531.1 ps | 1353.6 ps | 1350.1 ps | -11.8 % |
| sg13g2_IOPadOut16mA | 7 pF | rise | line | 2244.3 ps | 2070.2 ps | 2090.3 ps | -6.9 % |
| sg13g2_IOPadOut16mA | 7 pF | fall | line | 1944.3 ps | 1752.9 ps | 1753.5 ps | -9.8 % |
| sg13g2_IOPadOut16mA | 9 pF | rise | line | 2465.8 ps | 2288.9 ps | 2309.0 ps | -6.4 % |
| sg13g2_IOPadOut16mA | 9 pF | fall | line | 2146.3 ps | 1952.5 ps | 1953.2 ps | -9.0 % |
| sg13g2_IOPadOut16mA | 12 pF | rise | line | 2793.9 ps | 2614.3 ps | 2633.3 ps | -5.7 % |
| sg13g2_IOPadOut16mA | 12 pF | fall | line | 2456.6 ps | 2257.4 ps | 2258.5 ps | -8.1 % |
| sg13g2_IOPadOut16mA | 15 pF | rise | line | 3119.6 ps | 2938.5 ps | 2956.0 ps | -5.2 % |
| sg13g2_IOPadOut16mA | 15 pF | fall | line | 2767.5 ps | 2566.3 ps | 2568.3 ps | -7.2 % |
| sg13g2_IOPadOut30mA | 2 pF | rise | light | 1836.1 ps | 1663.7 ps | 1675.0 ps | -8.8 % |
| sg13g2_IOPadOut30mA | 2 pF | fall | light | 1660.0 ps | 1470.3 ps | 1469.1 ps | -11.5 % |
| sg13g2_IOPadOut30mA | 6 pF | rise | line | 2226.7 ps | 2046.1 ps | 2044.0 ps | -8.2 % |
| sg13g2_IOPadOut30mA | 6 pF | fall | line | 1943.9 ps | 1747.7 ps | 1745.0 ps | -10.2 % |
| sg13g2_IOPadOut30mA | 14 pF | rise | line | 2789.7 ps | 2589.3 ps | 2590.3 ps | -7.1 % |
| sg13g2_IOPadOut30mA | 14 pF | fall | line | 2412.7 ps | 2204.6 ps | 2201.0 ps | -8.8 % |
| sg13g2_IOPadOut30mA | 18 pF | rise | line | 3038.6 ps | 2833.3 ps | 2834.3 ps | -6.7 % |
| sg13g2_IOPadOut30mA | 18 pF | fall | line | 2630.3 ps | 2415.1 ps | 2409.2 ps | -8.4 % |
| sg13g2_IOPadOut30mA | 24 pF | rise | line | 3398.5 ps | 3188.6 ps | 3188.9 ps | -6.2 % |
| sg13g2_IOPadOut30mA | 24 pF | fall | line | 2948.9 ps | 2727.1 ps | 2718.2 ps | -7.8 % |
| sg13g2_IOPadOut30mA | 30 pF | rise | line | 3753.5 ps | 3538.3 ps | 3537.2 ps | -5.8 % |
| sg13g2_IOPadOut30mA | 30 pF | fall | line | 3268.1 ps | 3042.8 ps | 3031.7 ps | -7.2 % |
| sg13g2_IOPadInOut30mA | 1 pF | rise | light | 1742.5 ps | 1577.0 ps | 1583.5 ps | -9.1 % |
| sg13g2_IOPadInOut30mA | 1 pF | fall | light | 1642.6 ps | 1464.7 ps | 1465.3 ps | -10.8 % |
| sg13g2_IOPadInOut30mA | 2 pF | rise | light | 1884.0 ps | 1722.7 ps | 1733.8 ps | -8.0 % |
| sg13g2_IOPadInOut30mA | 2 pF | fall | light | 1726.7 ps | 1548.5 ps | 1547.9 ps | -10.4 % |
| sg13g2_IOPadInOut30mA | 3 pF | rise | line | 1999.0 ps | 1837.6 ps | 1836.7 ps | -8.1 % |
| sg13g2_IOPadInOut30mA | 3 pF | fall | line | 1805.3 ps | 1624.3 ps | 1616.3 ps | -10.5 % |
| sg13g2_IOPadInOut30mA | 4 pF | rise | line | 2099.0 ps | 1936.1 ps | 1934.0 ps | -7.9 % |
| sg13g2_IOPadInOut30mA | 4 pF | fall | line | 1878.0 ps | 1694.8 ps | 1689.8 ps | -10.0 % |
| sg13g2_IOPadInOut30mA | 7 pF | rise | line | 2350.8 ps | 2182.0 ps | 2180.5 ps | -7.2 % |
| sg13g2_IOPadInOut30mA | 7 pF | fall | line | 2075.4 ps | 1887.7 ps | 1886.8 ps | -9.1 % |
| sg13g2_IOPadInOut30mA | 10 pF | rise | line | 2567.0 ps | 2392.3 ps | 2392.2 ps | -6.8 % |
| sg13g2_IOPadInOut30mA | 10 pF | fall | line | 2255.9 ps | 2063.3 ps | 2062.4 ps | -8.6 % |

Median |model vs Liberty|: sg13g2_IOPadOut4mA 7.1 %, sg13g2_IOPadOut16mA 8.2 %, sg13g2_IOPadOut30mA 8.0 %, sg13g2_IOPadInOut30mA 8.8 %.

### min: sg13g2_io_slow_1p08V_3p0V_125C.lib (iovdd 3 V, vdd 1.08 V, 125 C)

| pad | load | edge | variant | Liberty | transistor | model | model vs Liberty |
|---|---|---|---|---|---|---|---|
| sg13g2_IOPadInOut30mA | 1 pF | rise | light | 2936.7 ps | 2647.3 ps | 2651.9 ps | -9.7 % |
| sg13g2_IOPadInOut30mA | 1 pF | fall | light | 3076.0 ps | 2771.1 ps | 2772.2 ps | -9.9 % |
| sg13g2_IOPadInOut30mA | 2 pF | rise | light | 3147.4 ps | 2863.1 ps | 2869.5 ps | -8.8 % |
| sg13g2_IOPadInOut30mA | 2 pF | fall | light | 3205.6 ps | 2899.9 ps | 2899.2 ps | -9.6 % |
| sg13g2_IOPadInOut30mA | 3 pF | rise | light | 3318.4 ps | 3033.3 ps | 3045.2 ps | -8.2 % |
| sg13g2_IOPadInOut30mA | 3 pF | fall | light | 3324.6 ps | 3015.8 ps | 3011.7 ps | -9.4 % |
| sg13g2_IOPadInOut30mA | 4 pF | rise | line | 3466.9 ps | 3179.7 ps | 3179.1 ps | -8.3 % |
| sg13g2_IOPadInOut30mA | 4 pF | fall | line | 3436.1 ps | 3123.7 ps | 3102.6 ps | -9.7 % |
| sg13g2_IOPadInOut30mA | 7 pF | rise | line | 3843.6 ps | 3548.5 ps | 3544.2 ps | -7.8 % |
| sg13g2_IOPadInOut30mA | 7 pF | fall | line | 3736.0 ps | 3418.2 ps | 3407.7 ps | -8.8 % |
| sg13g2_IOPadInOut30mA | 10 pF | rise | line | 4169.7 ps | 3867.1 ps | 3861.1 ps | -7.4 % |
| sg13g2_IOPadInOut30mA | 10 pF | fall | line | 4012.0 ps | 3686.8 ps | 3680.6 ps | -8.3 % |
| sg13g2_IOPadOut16mA | 1 pF | rise | light | 2575.2 ps | 2283.3 ps | 2285.9 ps | -11.2 % |
| sg13g2_IOPadOut16mA | 1 pF | fall | light | 2571.3 ps | 2253.3 ps | 2253.2 ps | -12.4 % |
| sg13g2_IOPadOut16mA | 3 pF | rise | line | 3018.3 ps | 2718.6 ps | 2735.2 ps | -9.4 % |
| sg13g2_IOPadOut16mA | 3 pF | fall | line | 2933.3 ps | 2605.1 ps | 2586.1 ps | -11.8 % |
| sg13g2_IOPadOut16mA | 7 pF | rise | line | 3732.8 ps | 3420.7 ps | 3444.6 ps | -7.7 % |
| sg13g2_IOPadOut16mA | 7 pF | fall | line | 3570.9 ps | 3224.1 ps | 3213.7 ps | -10.0 % |
| sg13g2_IOPadOut16mA | 9 pF | rise | line | 4072.3 ps | 3757.0 ps | 3781.7 ps | -7.1 % |
| sg13g2_IOPadOut16mA | 9 pF | fall | line | 3887.6 ps | 3535.3 ps | 3525.9 ps | -9.3 % |
| sg13g2_IOPadOut16mA | 12 pF | rise | line | 4575.7 ps | 4257.6 ps | 4282.4 ps | -6.4 % |
| sg13g2_IOPadOut16mA | 12 pF | fall | line | 4367.7 ps | 4009.7 ps | 4001.9 ps | -8.4 % |
| sg13g2_IOPadOut16mA | 15 pF | rise | line | 5075.9 ps | 4756.2 ps | 4780.7 ps | -5.8 % |
| sg13g2_IOPadOut16mA | 15 pF | fall | line | 4851.4 ps | 4489.5 ps | 4483.6 ps | -7.6 % |
| sg13g2_IOPadOut30mA | 2 pF | rise | light | 3074.5 ps | 2766.5 ps | 2772.9 ps | -9.8 % |
| sg13g2_IOPadOut30mA | 2 pF | fall | light | 3115.7 ps | 2777.7 ps | 2776.1 ps | -10.9 % |
| sg13g2_IOPadOut30mA | 6 pF | rise | line | 3655.3 ps | 3336.3 ps | 3332.6 ps | -8.8 % |
| sg13g2_IOPadOut30mA | 6 pF | fall | line | 3548.7 ps | 3201.4 ps | 3186.2 ps | -10.2 % |
| sg13g2_IOPadOut30mA | 14 pF | rise | line | 4502.8 ps | 4161.5 ps | 4153.9 ps | -7.7 % |
| sg13g2_IOPadOut30mA | 14 pF | fall | line | 4264.8 ps | 3901.5 ps | 3894.4 ps | -8.7 % |
| sg13g2_IOPadOut30mA | 18 pF | rise | line | 4883.8 ps | 4535.1 ps | 4525.7 ps | -7.3 % |
| sg13g2_IOPadOut30mA | 18 pF | fall | line | 4599.3 ps | 4227.4 ps | 4218.6 ps | -8.3 % |
| sg13g2_IOPadOut30mA | 24 pF | rise | line | 5437.3 ps | 5079.4 ps | 5067.0 ps | -6.8 % |
| sg13g2_IOPadOut30mA | 24 pF | fall | line | 5098.4 ps | 4713.8 ps | 4702.6 ps | -7.8 % |
| sg13g2_IOPadOut30mA | 30 pF | rise | line | 5979.2 ps | 5608.6 ps | 5594.0 ps | -6.4 % |
| sg13g2_IOPadOut30mA | 30 pF | fall | line | 5597.3 ps | 5207.8 ps | 5196.3 ps | -7.2 % |
| sg13g2_IOPadOut4mA | 1 pF | rise | line | 2616.4 ps | 2303.1 ps | 2315.8 ps | -11.5 % |
| sg13g2_IOPadOut4mA | 1 pF | fall | line | 2656.4 ps | 2287.7 ps | 2287.3 ps | -13.9 % |
| sg13g2_IOPadOut4mA | 2 pF | rise | line | 3285.7 ps | 2972.6 ps | 2989.1 ps | -9.0 % |
| sg13g2_IOPadOut4mA | 2 pF | fall | line | 3315.9 ps | 2942.1 ps | 2952.3 ps | -11.0 % |
| sg13g2_IOPadOut4mA | 3 pF | rise | line | 3951.8 ps | 3637.6 ps | 3656.5 ps | -7.5 % |
| sg13g2_IOPadOut4mA | 3 pF | fall | line | 3975.1 ps | 3598.3 ps | 3616.4 ps | -9.0 % |
| sg13g2_IOPadOut4mA | 4 pF | rise | line | 4617.4 ps | 4301.5 ps | 4321.9 ps | -6.4 % |
| sg13g2_IOPadOut4mA | 4 pF | fall | line | 4634.4 ps | 4255.2 ps | 4279.5 ps | -7.7 % |
| sg13g2_IOPadOut4mA | 7 pF | rise | line | 6612.0 ps | 6291.2 ps | 6313.6 ps | -4.5 % |
| sg13g2_IOPadOut4mA | 7 pF | fall | line | 6614.5 ps | 6227.6 ps | 6265.7 ps | -5.3 % |
| sg13g2_IOPadOut4mA | 10 pF | rise | line | 8605.6 ps | 8280.0 ps | 8302.9 ps | -3.5 % |
| sg13g2_IOPadOut4mA | 10 pF | fall | line | 8596.0 ps | 8201.0 ps | 8249.8 ps | -4.0 % |

Median |model vs Liberty|: sg13g2_IOPadInOut30mA 8.8 %, sg13g2_IOPadOut16mA 8.8 %, sg13g2_IOPadOut30mA 8.0 %, sg13g2_IOPadOut4mA 7.6 %.

### max: sg13g2_io_fast_1p32V_3p6V_m40C.lib (iovdd 3.6 V, vdd 1.32 V, -40 C)

| pad | load | edge | variant | Liberty | transistor | model | model vs Liberty |
|---|---|---|---|---|---|---|---|
| sg13g2_IOPadInOut30mA | 1 pF | rise | light | 1245.0 ps | 1125.9 ps | 1132.8 ps | -9.0 % |
| sg13g2_IOPadInOut30mA | 1 pF | fall | light | 1054.6 ps | 930.0 ps | 930.4 ps | -11.8 % |
| sg13g2_IOPadInOut30mA | 2 pF | rise | line | 1347.7 ps | 1233.1 ps | 1232.6 ps | -8.5 % |
| sg13g2_IOPadInOut30mA | 2 pF | fall | line | 1115.7 ps | 989.8 ps | 984.3 ps | -11.8 % |
| sg13g2_IOPadInOut30mA | 3 pF | rise | line | 1432.1 ps | 1318.2 ps | 1317.0 ps | -8.0 % |
| sg13g2_IOPadInOut30mA | 3 pF | fall | line | 1171.7 ps | 1044.1 ps | 1040.7 ps | -11.2 % |
| sg13g2_IOPadInOut30mA | 4 pF | rise | line | 1505.6 ps | 1391.1 ps | 1390.5 ps | -7.6 % |
| sg13g2_IOPadInOut30mA | 4 pF | fall | line | 1224.2 ps | 1094.8 ps | 1093.0 ps | -10.7 % |
| sg13g2_IOPadInOut30mA | 7 pF | rise | line | 1690.3 ps | 1571.4 ps | 1574.6 ps | -6.8 % |
| sg13g2_IOPadInOut30mA | 7 pF | fall | line | 1366.3 ps | 1233.8 ps | 1233.2 ps | -9.7 % |
| sg13g2_IOPadInOut30mA | 10 pF | rise | line | 1847.1 ps | 1723.3 ps | 1729.4 ps | -6.4 % |
| sg13g2_IOPadInOut30mA | 10 pF | fall | line | 1497.1 ps | 1360.1 ps | 1358.6 ps | -9.3 % |
| sg13g2_IOPadOut16mA | 1 pF | rise | line | 1035.9 ps | 930.6 ps | 936.8 ps | -9.6 % |
| sg13g2_IOPadOut16mA | 1 pF | fall | line | 802.9 ps | 689.5 ps | 681.3 ps | -15.2 % |
| sg13g2_IOPadOut16mA | 3 pF | rise | line | 1249.1 ps | 1140.0 ps | 1151.9 ps | -7.8 % |
| sg13g2_IOPadOut16mA | 3 pF | fall | line | 973.1 ps | 855.8 ps | 855.9 ps | -12.0 % |
| sg13g2_IOPadOut16mA | 7 pF | rise | line | 1581.2 ps | 1463.0 ps | 1479.1 ps | -6.5 % |
| sg13g2_IOPadOut16mA | 7 pF | fall | line | 1267.2 ps | 1140.9 ps | 1142.8 ps | -9.8 % |
| sg13g2_IOPadOut16mA | 9 pF | rise | line | 1736.1 ps | 1615.7 ps | 1631.8 ps | -6.0 % |
| sg13g2_IOPadOut16mA | 9 pF | fall | line | 1412.3 ps | 1282.8 ps | 1284.6 ps | -9.0 % |
| sg13g2_IOPadOut16mA | 12 pF | rise | line | 1964.9 ps | 1842.6 ps | 1857.8 ps | -5.5 % |
| sg13g2_IOPadOut16mA | 12 pF | fall | line | 1632.3 ps | 1500.0 ps | 1501.7 ps | -8.0 % |
| sg13g2_IOPadOut16mA | 15 pF | rise | line | 2193.6 ps | 2068.3 ps | 2082.5 ps | -5.1 % |
| sg13g2_IOPadOut16mA | 15 pF | fall | line | 1856.1 ps | 1720.4 ps | 1722.6 ps | -7.2 % |
| sg13g2_IOPadOut30mA | 2 pF | rise | line | 1313.1 ps | 1194.8 ps | 1195.0 ps | -9.0 % |
| sg13g2_IOPadOut30mA | 2 pF | fall | line | 1070.6 ps | 942.5 ps | 936.6 ps | -12.5 % |
| sg13g2_IOPadOut30mA | 6 pF | rise | line | 1599.1 ps | 1476.9 ps | 1479.6 ps | -7.5 % |
| sg13g2_IOPadOut30mA | 6 pF | fall | line | 1275.6 ps | 1141.9 ps | 1140.9 ps | -10.6 % |
| sg13g2_IOPadOut30mA | 14 pF | rise | line | 2006.3 ps | 1867.1 ps | 1877.2 ps | -6.4 % |
| sg13g2_IOPadOut30mA | 14 pF | fall | line | 1612.9 ps | 1470.3 ps | 1466.2 ps | -9.1 % |
| sg13g2_IOPadOut30mA | 18 pF | rise | line | 2182.3 ps | 2039.3 ps | 2051.0 ps | -6.0 % |
| sg13g2_IOPadOut30mA | 18 pF | fall | line | 1768.2 ps | 1620.8 ps | 1614.9 ps | -8.7 % |
| sg13g2_IOPadOut30mA | 24 pF | rise | line | 2438.2 ps | 2288.4 ps | 2301.3 ps | -5.6 % |
| sg13g2_IOPadOut30mA | 24 pF | fall | line | 1996.7 ps | 1842.9 ps | 1834.6 ps | -8.1 % |
| sg13g2_IOPadOut30mA | 30 pF | rise | line | 2687.3 ps | 2532.7 ps | 2545.7 ps | -5.3 % |
| sg13g2_IOPadOut30mA | 30 pF | fall | line | 2225.8 ps | 2067.3 ps | 2057.0 ps | -7.6 % |
| sg13g2_IOPadOut4mA | 1 pF | rise | line | 1011.8 ps | 900.2 ps | 904.9 ps | -10.6 % |
| sg13g2_IOPadOut4mA | 1 pF | fall | line | 823.1 ps | 699.1 ps | 703.8 ps | -14.5 % |
| sg13g2_IOPadOut4mA | 2 pF | rise | line | 1315.9 ps | 1204.7 ps | 1204.0 ps | -8.5 % |
| sg13g2_IOPadOut4mA | 2 pF | fall | line | 1129.4 ps | 1004.1 ps | 1012.2 ps | -10.4 % |
| sg13g2_IOPadOut4mA | 3 pF | rise | line | 1618.2 ps | 1506.1 ps | 1503.2 ps | -7.1 % |
| sg13g2_IOPadOut4mA | 3 pF | fall | line | 1435.8 ps | 1309.0 ps | 1323.8 ps | -7.8 % |
| sg13g2_IOPadOut4mA | 4 pF | rise | line | 1920.3 ps | 1806.6 ps | 1802.5 ps | -6.1 % |
| sg13g2_IOPadOut4mA | 4 pF | fall | line | 1742.1 ps | 1614.1 ps | 1637.5 ps | -6.0 % |
| sg13g2_IOPadOut4mA | 7 pF | rise | line | 2823.8 ps | 2706.3 ps | 2701.0 ps | -4.4 % |
| sg13g2_IOPadOut4mA | 7 pF | fall | line | 2662.1 ps | 2529.7 ps | 2575.5 ps | -3.3 % |
| sg13g2_IOPadOut4mA | 10 pF | rise | line | 3726.8 ps | 3605.2 ps | 3599.6 ps | -3.4 % |
| sg13g2_IOPadOut4mA | 10 pF | fall | line | 3582.8 ps | 3445.4 ps | 3512.9 ps | -1.9 % |

Median |model vs Liberty|: sg13g2_IOPadInOut30mA 9.1 %, sg13g2_IOPadOut16mA 7.9 %, sg13g2_IOPadOut30mA 7.9 %, sg13g2_IOPadOut4mA 6.6 %.

## Out pads held off: own gate nodes vs the tri-state sibling

Worst difference over the sweep, as a fraction of the limit max(1 %, 1 uA) (1.0 = at the limit).

| pad | iovdd | pad current | iovss current |
|---|---|---|---|
| sg13g2_IOPadOut16mA | 1.8 V | 0.010 | 0.000 |
| sg13g2_IOPadOut16mA | 2.5 V | 0.010 | 0.000 |
| sg13g2_IOPadOut16mA | 3.3 V | 0.010 | 0.000 |
| sg13g2_IOPadOut30mA | 1.8 V | 0.010 | 0.000 |
| sg13g2_IOPadOut30mA | 2.5 V | 0.010 | 0.000 |
| sg13g2_IOPadOut30mA | 3.3 V | 0.010 | 0.000 |
| sg13g2_IOPadOut4mA | 1.8 V | 0.010 | 0.000 |
| sg13g2_IOPadOut4mA | 2.5 V | 0.010 | 0.000 |
| sg13g2_IOPadOut4mA | 3.3 V | 0.010 | 0.000 |

## Each variant into its own fixtures (limit 0.5 %)

- sg13g2_IOPadInOut30mA, iovdd 1.8 V: worst +0.13 % (fixture_100R_0V pad slew fall 20-80, term50)
- sg13g2_IOPadInOut30mA, iovdd 2.5 V: worst +0.13 % (fixture_100R_0V pad delay fall, term50)
- sg13g2_IOPadInOut30mA, iovdd 3.3 V: worst -0.12 % (fixture_200R_3.3V pad slew fall 20-80, pullup)
- sg13g2_IOPadOut16mA, iovdd 1.8 V: worst +0.17 % (fixture_50R_1.8V pad slew rise 20-80, light)
- sg13g2_IOPadOut16mA, iovdd 2.5 V: worst +0.18 % (fixture_200R_2.5V pad slew fall 20-80, pullup)
- sg13g2_IOPadOut16mA, iovdd 3.3 V: worst +0.09 % (fixture_50R_3.3V pad slew fall 20-80, term100)
- sg13g2_IOPadOut30mA, iovdd 1.8 V: worst +0.21 % (fixture_50R_1.8V pad slew fall 20-80, pulldown)
- sg13g2_IOPadOut30mA, iovdd 2.5 V: worst +0.11 % (fixture_100R_2.5V pad slew fall 20-80, pulldown_weak)
- sg13g2_IOPadOut30mA, iovdd 3.3 V: worst +0.07 % (fixture_50R_0V pad slew fall 20-80, std)
- sg13g2_IOPadOut4mA, iovdd 1.8 V: worst +0.41 % (fixture_100R_1.8V pad slew rise 20-80, pullup)
- sg13g2_IOPadOut4mA, iovdd 2.5 V: worst -0.33 % (fixture_50R_0V pad slew fall 20-80, pulldown_weak)
- sg13g2_IOPadOut4mA, iovdd 3.3 V: worst -0.49 % (fixture_50R_0V pad slew rise 20-80, line)

## Switching coefficients: extremes per pad and supply

Solved on a 2 ps grid, regularised towards the previous state where the fixtures cannot tell pullup from pulldown. Bound: -0.25..1.25 for every variant and edge.

| pad | iovdd | lowest Ku/Kd | where | highest Ku/Kd | where |
|---|---|---|---|---|---|
| sg13g2_IOPadInOut30mA | 1.8 V | -0.181 | max term50 rising | 1.183 | min light falling |
| sg13g2_IOPadInOut30mA | 2.5 V | -0.186 | max term50 rising | 1.087 | min light falling |
| sg13g2_IOPadInOut30mA | 3.3 V | -0.170 | max term50 rising | 1.059 | min pullup falling |
| sg13g2_IOPadOut16mA | 1.8 V | -0.233 | typ pulldown_weak rising | 1.225 | min light falling |
| sg13g2_IOPadOut16mA | 2.5 V | -0.178 | min pulldown_weak rising | 1.139 | min light falling |
| sg13g2_IOPadOut16mA | 3.3 V | -0.131 | max term50 rising | 1.097 | min light falling |
| sg13g2_IOPadOut30mA | 1.8 V | -0.181 | max term50 rising | 1.193 | min light falling |
| sg13g2_IOPadOut30mA | 2.5 V | -0.185 | max term50 rising | 1.104 | min light falling |
| sg13g2_IOPadOut30mA | 3.3 V | -0.168 | max term50 rising | 1.091 | min light falling |
| sg13g2_IOPadOut4mA | 1.8 V | -0.161 | max pulldown_weak falling | 1.068 | max pulldown_weak falling |
| sg13g2_IOPadOut4mA | 2.5 V | -0.188 | max line rising | 1.037 | max line falling |
| sg13g2_IOPadOut4mA | 3.3 V | -0.145 | max pullup falling | 1.050 | max line falling |

## Planted fault: capacitive loads forced onto term50

Rows out of tolerance (the check must fail by value):

- lumped_1p pad delay fall: -5.80 % (limit 73.2 ps)
- lumped_1p pad slew rise 20-80: -10.48 % (limit 15.5 ps)
- lumped_1p pad slew fall 20-80: -31.67 % (limit 26.2 ps)
- lumped_4p pad slew rise 20-80: -8.96 % (limit 29.0 ps)
- lumped_4p pad slew fall 20-80: -21.21 % (limit 36.0 ps)

## Merge: each column against its single-corner file

Worst miss of a merged I-V column against the table of the file it came from, at that file's own points, as a fraction of the check's tolerance max(5 %, 50 uA) (the grid aims at 0.02 within IBIS's 100 points, and the merge refuses above 0.25; at points the grids share the two are equal).

| pad | worst | where |
|---|---|---|
| sg13g2_IOPadIn | 0.000 | 1.8 V nominal, typ, [GND Clamp] |
| sg13g2_IOPadInOut30mA | 0.027 | 3.3 V nominal, typ, [Pulldown] |
| sg13g2_IOPadOut16mA | 0.027 | 3.3 V nominal, typ, [Pulldown] |
| sg13g2_IOPadOut30mA | 0.027 | 3.3 V nominal, typ, [Pulldown] |
| sg13g2_IOPadOut4mA | 0.020 | 3.3 V nominal, typ, [Pullup] |

## Planted fault: rising and falling waveforms exchanged

InOut30mA at 3.3 V typ, every [Model]: 56 rows out of tolerance; each edge of every load fails on its delay or its slew. Worst: r50gnd_2p pad delay fall +75.20 %; r50gnd_2p pad slew fall 20-80 +71.02 %; lumped_1p pad slew rise 20-80 +49.58 %.

## Planted fault: min and max columns exchanged

Played at each corner on lumped_4p, r50gnd_2p and split220_4p with the I-V check; rows out of tolerance:

- sg13g2_IOPadInOut30mA at 3.3 V, played at min: 17 rows out, worst I-V driver high [Pullup] +171.19 % (limit 0.8751 mA)
- sg13g2_IOPadInOut30mA at 3.3 V, played at max: 17 rows out, worst r50gnd_2p pad delay fall +210.45 % (limit 33.5 ps)
- sg13g2_IOPadOut4mA at 3.3 V, played at min: 15 rows out, worst I-V driver high [Pullup] +171.26 % (limit 0.1168 mA)
- sg13g2_IOPadOut4mA at 3.3 V, played at max: 15 rows out, worst lumped_4p pad slew rise 20-80 +292.97 % (limit 86.5 ps)

## Kit LVS of sg13g2_IOPadInOut30mA (run_lvs.py --run_mode=deep)

Verdict: Netlists don't match. Unmatched: 89 nets, 51 devices, 77 pins (total 217); 12 circuits without counterpart; the schematic reader produced 0 circuits. See KNOWN_GAPS.md for the reason.

## Peer parser (pyibis-ami), not gated

- iovdd 1.8 V: sg13g2_iopadin.ibs: no complaints
- iovdd 1.8 V: sg13g2_iopadinout30ma.ibs: no complaints
- iovdd 1.8 V: sg13g2_iopadout16ma.ibs: no complaints
- iovdd 1.8 V: sg13g2_iopadout30ma.ibs: no complaints
- iovdd 1.8 V: sg13g2_iopadout4ma.ibs: no complaints
- iovdd 2.5 V: sg13g2_iopadin.ibs: no complaints
- iovdd 2.5 V: sg13g2_iopadinout30ma.ibs: no complaints
- iovdd 2.5 V: sg13g2_iopadout16ma.ibs: no complaints
- iovdd 2.5 V: sg13g2_iopadout30ma.ibs: no complaints
- iovdd 2.5 V: sg13g2_iopadout4ma.ibs: no complaints
- iovdd 3.3 V: sg13g2_iopadin.ibs: no complaints
- iovdd 3.3 V: sg13g2_iopadinout30ma.ibs: no complaints
- iovdd 3.3 V: sg13g2_iopadout16ma.ibs: no complaints
- iovdd 3.3 V: sg13g2_iopadout30ma.ibs: no complaints
- iovdd 3.3 V: sg13g2_iopadout4ma.ibs: no complaints

## Cost

ngspice: 5106 fresh runs in all processes; in the test process 4797 (1089 cache hits within the run), 5009 CPU s, 5027 s summed wall time; test session 3131 s wall on 2 workers. CI's budget: at most 5600 fresh runs a session (60 minutes on 2 cores, planned by count).

## Every playback, I-V and threshold row

### sg13g2_IOPadIn, iovdd = 1.8 V nominal, typ column

| measure | variant | transistor | model | error | std variant | limit | verdict |
|---|---|---|---|---|---|---|---|
| I-V input [GND Clamp] [POWER Clamp] | - | -0.2837 mA | -0.2883 mA | +1.64 % | - | 0.05 mA | ok |
| receiver Vinl | - | 584.6 mV | 583.7 mV | -0.16 % | - | 2.0 mV | ok |
| receiver Vinh | - | 592.9 mV | 593.9 mV | +0.17 % | - | 2.0 mV | ok |

### sg13g2_IOPadIn, iovdd = 1.8 V nominal, min column

Rows beyond 80% of their limit (all other rows of this corner are within it):

none

### sg13g2_IOPadIn, iovdd = 1.8 V nominal, max column

Rows beyond 80% of their limit (all other rows of this corner are within it):

none

### sg13g2_IOPadIn, iovdd = 2.5 V nominal, typ column

| measure | variant | transistor | model | error | std variant | limit | verdict |
|---|---|---|---|---|---|---|---|
| I-V input [GND Clamp] [POWER Clamp] | - | 0.00338 mA | 0.008133 mA | +140.60 % | - | 0.05 mA | ok |
| receiver Vinl | - | 584.6 mV | 583.7 mV | -0.16 % | - | 2.0 mV | ok |
| receiver Vinh | - | 592.9 mV | 593.9 mV | +0.17 % | - | 2.0 mV | ok |

### sg13g2_IOPadIn, iovdd = 2.5 V nominal, min column

Rows beyond 80% of their limit (all other rows of this corner are within it):

none

### sg13g2_IOPadIn, iovdd = 2.5 V nominal, max column

Rows beyond 80% of their limit (all other rows of this corner are within it):

none

### sg13g2_IOPadIn, iovdd = 3.3 V nominal, typ column

| measure | variant | transistor | model | error | std variant | limit | verdict |
|---|---|---|---|---|---|---|---|
| I-V input [GND Clamp] [POWER Clamp] | - | -0.001983 mA | -0.00587 mA | +196.05 % | - | 0.05 mA | ok |
| receiver Vinl | - | 584.6 mV | 583.7 mV | -0.16 % | - | 2.0 mV | ok |
| receiver Vinh | - | 592.9 mV | 593.9 mV | +0.17 % | - | 2.0 mV | ok |

### sg13g2_IOPadIn, iovdd = 3.3 V nominal, min column

Rows beyond 80% of their limit (all other rows of this corner are within it):

none

### sg13g2_IOPadIn, iovdd = 3.3 V nominal, max column

Rows beyond 80% of their limit (all other rows of this corner are within it):

none

### sg13g2_IOPadInOut30mA, iovdd = 1.8 V nominal, typ column

Rule's choices:

- line50_2n_47p: variant line (R_th open, |Z| 38.6 Ohm around 287 MHz)
- line50_5p: variant line (R_th open, |Z| 19 Ohm around 287 MHz)
- line50_series22_5p: variant line (R_th open, |Z| 35.1 Ohm around 287 MHz)
- line50_split100: variant term50 (R_th 50 Ohm to 0.9 V, |Z| 45.4 Ohm around 287 MHz)
- line65_1n_2p: variant line (R_th open, |Z| 65.2 Ohm around 287 MHz)
- lumped_10p: variant line (R_th open, |Z| 47.7 Ohm around 287 MHz)
- lumped_15p: variant line (R_th open, |Z| 31.8 Ohm around 287 MHz)
- lumped_1p: variant light (R_th open, |Z| 477 Ohm around 287 MHz)
- lumped_47p: variant line (R_th open, |Z| 10.1 Ohm around 287 MHz)
- lumped_4p: variant line (R_th open, |Z| 119 Ohm around 287 MHz)
- pulldown220_3p: variant pulldown (R_th 220 Ohm to 0 V, |Z| 125 Ohm around 287 MHz)
- pulldown680_10p: variant pulldown_weak (R_th 680 Ohm to 0 V, |Z| 47.5 Ohm around 287 MHz)
- pullup470_3p: variant pullup (R_th 470 Ohm to 1.8 V, |Z| 148 Ohm around 287 MHz)
- r50gnd_2p: variant std (R_th 50 Ohm to 0 V, |Z| 48.7 Ohm around 287 MHz)
- series100_33p: variant line (R_th open, |Z| 101 Ohm around 287 MHz)
- series47_line50_1n_22p: variant line (R_th open, |Z| 95.3 Ohm around 287 MHz)
- split220_4p: variant term100 (R_th 110 Ohm to 0.9 V, |Z| 78.1 Ohm around 287 MHz)
- thevenin_100: variant term50 (R_th 50 Ohm to 0.9 V, |Z| 48.2 Ohm around 287 MHz)

| measure | variant | transistor | model | error | std variant | limit | verdict |
|---|---|---|---|---|---|---|---|
| line50_2n_47p rx delay rise | line | 13901.0 ps | 13830.3 ps | -0.51 % | -0.52 % | 695.0 ps | ok |
| line50_2n_47p rx delay fall | line | 11592.5 ps | 11535.6 ps | -0.49 % | -0.59 % | 579.6 ps | ok |
| line50_2n_47p rx slew rise 20-80 | line | 16182.9 ps | 16311.8 ps | +0.80 % | +0.82 % | 809.1 ps | ok |
| line50_2n_47p rx slew fall 20-80 | line | 12829.0 ps | 12684.6 ps | -1.13 % | -1.15 % | 641.4 ps | ok |
| line50_5p rx delay rise | line | 5356.6 ps | 5345.5 ps | -0.21 % | -0.51 % | 267.8 ps | ok |
| line50_5p rx delay fall | line | 3663.0 ps | 3643.7 ps | -0.53 % | -1.22 % | 183.1 ps | ok |
| line50_5p rx slew rise 20-80 | line | 2786.5 ps | 2716.3 ps | -2.52 % | -3.68 % | 139.3 ps | ok |
| line50_5p rx slew fall 20-80 | line | 2416.1 ps | 2343.6 ps | -3.00 % | -4.32 % | 120.8 ps | ok |
| line50_series22_5p rx delay rise | line | 5394.6 ps | 5385.4 ps | -0.17 % | -0.69 % | 269.7 ps | ok |
| line50_series22_5p rx delay fall | line | 3762.6 ps | 3732.0 ps | -0.81 % | -2.31 % | 188.1 ps | ok |
| line50_series22_5p rx slew rise 20-80 | line | 2949.2 ps | 2875.5 ps | -2.50 % | -3.69 % | 147.5 ps | ok |
| line50_series22_5p rx slew fall 20-80 | line | 2505.9 ps | 2424.0 ps | -3.27 % | -3.59 % | 125.3 ps | ok |
| line50_split100 rx delay rise | term50 | 2542.9 ps | 2541.1 ps | -0.07 % | +1.33 % | 127.1 ps | ok |
| line50_split100 rx delay fall | term50 | 2080.5 ps | 2082.9 ps | +0.11 % | -0.55 % | 104.0 ps | ok |
| line50_split100 rx slew rise 20-80 | term50 | 1797.3 ps | 1793.7 ps | -0.20 % | +2.54 % | 89.9 ps | ok |
| line50_split100 rx slew fall 20-80 | term50 | 1138.7 ps | 1157.0 ps | +1.61 % | +20.93 % | 56.9 ps | ok |
| line65_1n_2p rx delay rise | line | 5791.0 ps | 5787.8 ps | -0.06 % | -0.35 % | 289.6 ps | ok |
| line65_1n_2p rx delay fall | line | 4008.1 ps | 4019.8 ps | +0.29 % | -0.77 % | 200.4 ps | ok |
| line65_1n_2p rx slew rise 20-80 | line | 3046.4 ps | 2957.6 ps | -2.92 % | -3.98 % | 152.3 ps | ok |
| line65_1n_2p rx slew fall 20-80 | line | 2527.0 ps | 2439.3 ps | -3.47 % | -3.84 % | 126.3 ps | ok |
| lumped_10p pad delay rise | line | 4665.1 ps | 4658.8 ps | -0.13 % | -0.53 % | 233.3 ps | ok |
| lumped_10p pad delay fall | line | 3107.3 ps | 3093.2 ps | -0.46 % | -1.61 % | 155.4 ps | ok |
| lumped_10p pad slew rise 20-80 | line | 2045.1 ps | 1997.2 ps | -2.34 % | -4.08 % | 102.3 ps | ok |
| lumped_10p pad slew fall 20-80 | line | 1839.7 ps | 1773.0 ps | -3.63 % | -6.45 % | 92.0 ps | ok |
| lumped_15p pad delay rise | line | 5357.1 ps | 5340.1 ps | -0.32 % | -0.56 % | 267.9 ps | ok |
| lumped_15p pad delay fall | line | 3626.9 ps | 3605.5 ps | -0.59 % | -0.46 % | 181.3 ps | ok |
| lumped_15p pad slew rise 20-80 | line | 2867.7 ps | 2794.4 ps | -2.56 % | -3.55 % | 143.4 ps | ok |
| lumped_15p pad slew fall 20-80 | line | 2466.1 ps | 2384.3 ps | -3.31 % | -4.63 % | 123.3 ps | ok |
| lumped_1p pad delay rise | light | 3045.8 ps | 3052.0 ps | +0.20 % | -0.17 % | 152.3 ps | ok |
| lumped_1p pad delay fall | light | 1991.0 ps | 1991.5 ps | +0.02 % | -10.10 % | 99.6 ps | ok |
| lumped_1p pad slew rise 20-80 | light | 587.5 ps | 586.4 ps | -0.18 % | -5.66 % | 29.4 ps | ok |
| lumped_1p pad slew fall 20-80 | light | 747.2 ps | 746.8 ps | -0.06 % | -24.34 % | 37.4 ps | ok |
| lumped_47p pad delay rise | line | 9594.7 ps | 9524.9 ps | -0.73 % | -0.48 % | 479.7 ps | ok |
| lumped_47p pad delay fall | line | 6969.7 ps | 6924.5 ps | -0.65 % | +1.02 % | 348.5 ps | ok |
| lumped_47p pad slew rise 20-80 | line | 8334.7 ps | 8209.0 ps | -1.51 % | -1.55 % | 416.7 ps | ok |
| lumped_47p pad slew fall 20-80 | line | 6913.3 ps | 6807.3 ps | -1.53 % | -1.60 % | 345.7 ps | ok |
| lumped_4p pad delay rise | line | 3733.9 ps | 3735.1 ps | +0.03 % | -0.45 % | 186.7 ps | ok |
| lumped_4p pad delay fall | line | 2422.0 ps | 2407.6 ps | -0.59 % | -5.05 % | 121.1 ps | ok |
| lumped_4p pad slew rise 20-80 | line | 1094.6 ps | 1081.5 ps | -1.20 % | -4.54 % | 54.7 ps | ok |
| lumped_4p pad slew fall 20-80 | line | 1137.5 ps | 1094.4 ps | -3.79 % | -12.74 % | 56.9 ps | ok |
| pulldown220_3p pad delay rise | pulldown | 3674.9 ps | 3673.0 ps | -0.05 % | -0.54 % | 183.7 ps | ok |
| pulldown220_3p pad delay fall | pulldown | 1597.6 ps | 1546.2 ps | -3.22 % | -4.39 % | 79.9 ps | ok |
| pulldown220_3p pad slew rise 20-80 | pulldown | 1434.4 ps | 1414.8 ps | -1.36 % | -5.61 % | 71.7 ps | ok |
| pulldown220_3p pad slew fall 20-80 | pulldown | 788.1 ps | 789.5 ps | +0.17 % | +0.47 % | 39.4 ps | ok |
| pulldown680_10p pad delay rise | pulldown_weak | 4697.5 ps | 4691.3 ps | -0.13 % | -0.54 % | 234.9 ps | ok |
| pulldown680_10p pad delay fall | pulldown_weak | 2690.8 ps | 2721.0 ps | +1.12 % | -2.37 % | 134.5 ps | ok |
| pulldown680_10p pad slew rise 20-80 | pulldown_weak | 2273.2 ps | 2216.8 ps | -2.48 % | -4.27 % | 113.7 ps | ok |
| pulldown680_10p pad slew fall 20-80 | pulldown_weak | 1556.8 ps | 1556.0 ps | -0.05 % | -1.70 % | 77.8 ps | ok |
| pullup470_3p pad delay rise | pullup | 2646.9 ps | 2607.8 ps | -1.47 % | -2.09 % | 132.3 ps | ok |
| pullup470_3p pad delay fall | pullup | 2375.4 ps | 2376.6 ps | +0.05 % | -5.89 % | 118.8 ps | ok |
| pullup470_3p pad slew rise 20-80 | pullup | 1109.7 ps | 1133.9 ps | +2.18 % | +5.22 % | 55.5 ps | ok |
| pullup470_3p pad slew fall 20-80 | pullup | 1227.7 ps | 1208.8 ps | -1.55 % | -13.67 % | 61.4 ps | ok |
| r50gnd_2p pad delay rise | std | 3294.7 ps | 3294.5 ps | -0.01 % | same | 164.7 ps | ok |
| r50gnd_2p pad delay fall | std | 1172.4 ps | 1179.2 ps | +0.57 % | same | 58.6 ps | ok |
| r50gnd_2p pad slew rise 20-80 | std | 1277.6 ps | 1277.7 ps | +0.01 % | same | 63.9 ps | ok |
| r50gnd_2p pad slew fall 20-80 | std | 931.7 ps | 936.8 ps | +0.55 % | same | 46.6 ps | ok |
| series100_33p far delay rise | line | 8258.7 ps | 8225.5 ps | -0.40 % | -1.00 % | 412.9 ps | ok |
| series100_33p far delay fall | line | 6452.8 ps | 6405.2 ps | -0.74 % | -2.41 % | 322.6 ps | ok |
| series100_33p far slew rise 20-80 | line | 8162.5 ps | 8091.0 ps | -0.88 % | -1.01 % | 408.1 ps | ok |
| series100_33p far slew fall 20-80 | line | 7410.7 ps | 7363.0 ps | -0.64 % | -0.61 % | 370.5 ps | ok |
| series47_line50_1n_22p rx delay rise | line | 8870.4 ps | 8834.4 ps | -0.41 % | -1.03 % | 443.5 ps | ok |
| series47_line50_1n_22p rx delay fall | line | 6910.7 ps | 6865.8 ps | -0.65 % | -2.05 % | 345.5 ps | ok |
| series47_line50_1n_22p rx slew rise 20-80 | line | 8703.0 ps | 8607.1 ps | -1.10 % | -0.95 % | 435.2 ps | ok |
| series47_line50_1n_22p rx slew fall 20-80 | line | 7183.1 ps | 7089.2 ps | -1.31 % | -1.32 % | 359.2 ps | ok |
| split220_4p pad delay rise | term100 | 2633.3 ps | 2624.4 ps | -0.34 % | -0.62 % | 131.7 ps | ok |
| split220_4p pad delay fall | term100 | 1882.5 ps | 1868.4 ps | -0.75 % | -2.98 % | 94.1 ps | ok |
| split220_4p pad slew rise 20-80 | term100 | 1702.2 ps | 1703.8 ps | +0.09 % | +2.85 % | 85.1 ps | ok |
| split220_4p pad slew fall 20-80 | term100 | 1097.6 ps | 1070.5 ps | -2.47 % | +7.15 % | 54.9 ps | ok |
| thevenin_100 term delay rise | term50 | 2070.3 ps | 2072.1 ps | +0.09 % | +1.27 % | 103.5 ps | ok |
| thevenin_100 term delay fall | term50 | 1587.0 ps | 1592.0 ps | +0.31 % | -0.89 % | 79.3 ps | ok |
| thevenin_100 term slew rise 20-80 | term50 | 1776.0 ps | 1773.2 ps | -0.16 % | +2.57 % | 88.8 ps | ok |
| thevenin_100 term slew fall 20-80 | term50 | 1049.3 ps | 1047.6 ps | -0.16 % | +18.25 % | 52.5 ps | ok |
| I-V driver high [Pullup] | - | 1.813 mA | 1.82 mA | +0.37 % | - | 0.09066 mA | ok |
| I-V driver low [Pulldown] | - | -0.5208 mA | -0.5268 mA | +1.15 % | - | 0.05 mA | ok |
| I-V driver off [GND Clamp] [POWER Clamp] | - | -7.189 mA | -7.221 mA | +0.45 % | - | 0.3595 mA | ok |
| receiver Vinl | - | 584.6 mV | 583.7 mV | -0.16 % | - | 2.0 mV | ok |
| receiver Vinh | - | 592.9 mV | 593.9 mV | +0.17 % | - | 2.0 mV | ok |

Worst delay: -3.22 % (pulldown220_3p pad delay fall, pulldown); with the std variant for every load it would be -10.10 % (lumped_1p pad delay fall).

Worst slew: -3.79 % (lumped_4p pad slew fall 20-80, line); with the std variant for every load it would be -24.34 % (lumped_1p pad slew fall 20-80).

### sg13g2_IOPadInOut30mA, iovdd = 1.8 V nominal, min column

Rows beyond 80% of their limit (all other rows of this corner are within it):

Rule's choices:

- line65_1n_2p: variant line (R_th open, |Z| 26.8 Ohm around 183 MHz)
- lumped_10p: variant line (R_th open, |Z| 74.8 Ohm around 183 MHz)
- pullup470_3p: variant pullup (R_th 470 Ohm to 1.62 V, |Z| 215 Ohm around 183 MHz)
- pulldown1k_3p: variant light (R_th 1000 Ohm to 0 V, |Z| 240 Ohm around 183 MHz)

| measure | variant | transistor | model | error | std variant | limit | verdict |
|---|---|---|---|---|---|---|---|
| line65_1n_2p rx slew fall 20-80 | line | 4990.5 ps | 4774.5 ps | -4.33 % | - | 249.5 ps | ok |
| lumped_10p pad slew fall 20-80 | line | 3218.6 ps | 3084.4 ps | -4.17 % | - | 160.9 ps | ok |
| pullup470_3p pad slew fall 20-80 | pullup | 2251.2 ps | 2160.2 ps | -4.04 % | - | 112.6 ps | ok |
| pulldown1k_3p pad delay fall | light | 3363.0 ps | 3528.1 ps | +4.91 % | - | 168.2 ps | ok |
| pulldown1k_3p pad slew fall 20-80 | light | 1439.1 ps | 1525.1 ps | +5.98 % | - | 72.0 ps | known gap (recorded +5.98 %) |

### sg13g2_IOPadInOut30mA, iovdd = 1.8 V nominal, max column

Rows beyond 80% of their limit (all other rows of this corner are within it):

Rule's choices:

- line50_2n_47p: variant line (R_th open, |Z| 28.1 Ohm around 403 MHz)

| measure | variant | transistor | model | error | std variant | limit | verdict |
|---|---|---|---|---|---|---|---|
| line50_2n_47p rx slew rise 20-80 | line | 9481.4 ps | 9893.8 ps | +4.35 % | - | 474.1 ps | ok |

### sg13g2_IOPadInOut30mA, iovdd = 2.5 V nominal, typ column

Rule's choices:

- line50_2n_47p: variant line (R_th open, |Z| 51.7 Ohm around 367 MHz)
- lumped_47p: variant line (R_th open, |Z| 7.93 Ohm around 367 MHz)
- series100_33p: variant line (R_th open, |Z| 101 Ohm around 367 MHz)
- series47_line50_1n_22p: variant line (R_th open, |Z| 90.2 Ohm around 367 MHz)
- line65_1n_2p: variant line (R_th open, |Z| 46.7 Ohm around 367 MHz)
- line50_split100: variant term50 (R_th 50 Ohm to 1.25 V, |Z| 54.8 Ohm around 367 MHz)
- split220_4p: variant term100 (R_th 110 Ohm to 1.25 V, |Z| 68.7 Ohm around 367 MHz)
- lumped_1p: variant light (R_th open, |Z| 373 Ohm around 367 MHz)
- pulldown220_3p: variant pulldown (R_th 220 Ohm to 0 V, |Z| 105 Ohm around 367 MHz)
- pulldown680_10p: variant pulldown_weak (R_th 680 Ohm to 0 V, |Z| 37.2 Ohm around 367 MHz)
- pullup470_3p: variant pullup (R_th 470 Ohm to 2.5 V, |Z| 119 Ohm around 367 MHz)
- r50gnd_2p: variant std (R_th 50 Ohm to 0 V, |Z| 47.9 Ohm around 367 MHz)

| measure | variant | transistor | model | error | std variant | limit | verdict |
|---|---|---|---|---|---|---|---|
| line50_2n_47p rx delay rise | line | 10281.2 ps | 10267.9 ps | -0.13 % | -0.18 % | 514.1 ps | ok |
| line50_2n_47p rx delay fall | line | 6645.7 ps | 6649.1 ps | +0.05 % | +0.03 % | 332.3 ps | ok |
| line50_2n_47p rx slew rise 20-80 | line | 8281.6 ps | 8204.7 ps | -0.93 % | -0.98 % | 414.1 ps | ok |
| line50_2n_47p rx slew fall 20-80 | line | 7493.9 ps | 7421.2 ps | -0.97 % | -0.99 % | 374.7 ps | ok |
| lumped_47p pad delay rise | line | 6029.5 ps | 5995.1 ps | -0.57 % | -0.34 % | 301.5 ps | ok |
| lumped_47p pad delay fall | line | 4780.7 ps | 4758.8 ps | -0.46 % | +2.14 % | 239.0 ps | ok |
| lumped_47p pad slew rise 20-80 | line | 5218.7 ps | 5136.9 ps | -1.57 % | -1.61 % | 260.9 ps | ok |
| lumped_47p pad slew fall 20-80 | line | 4546.6 ps | 4488.3 ps | -1.28 % | -1.39 % | 227.3 ps | ok |
| series100_33p far delay rise | line | 5905.8 ps | 5883.8 ps | -0.37 % | -0.65 % | 295.3 ps | ok |
| series100_33p far delay fall | line | 5085.9 ps | 5065.2 ps | -0.41 % | -1.88 % | 254.3 ps | ok |
| series100_33p far slew rise 20-80 | line | 6908.2 ps | 6883.5 ps | -0.36 % | -0.46 % | 345.4 ps | ok |
| series100_33p far slew fall 20-80 | line | 6386.3 ps | 6373.3 ps | -0.20 % | -0.20 % | 319.3 ps | ok |
| series47_line50_1n_22p rx delay rise | line | 6266.3 ps | 6259.2 ps | -0.11 % | -0.26 % | 313.3 ps | ok |
| series47_line50_1n_22p rx delay fall | line | 5151.9 ps | 5167.2 ps | +0.30 % | -0.10 % | 257.6 ps | ok |
| series47_line50_1n_22p rx slew rise 20-80 | line | 6040.7 ps | 6004.1 ps | -0.61 % | -0.67 % | 302.0 ps | ok |
| series47_line50_1n_22p rx slew fall 20-80 | line | 5104.5 ps | 5094.7 ps | -0.19 % | +0.14 % | 255.2 ps | ok |
| line65_1n_2p rx delay rise | line | 3489.8 ps | 3488.4 ps | -0.04 % | -0.16 % | 174.5 ps | ok |
| line65_1n_2p rx delay fall | line | 2841.5 ps | 2844.0 ps | +0.09 % | -1.26 % | 142.1 ps | ok |
| line65_1n_2p rx slew rise 20-80 | line | 1906.4 ps | 1892.1 ps | -0.75 % | -0.97 % | 95.3 ps | ok |
| line65_1n_2p rx slew fall 20-80 | line | 1364.0 ps | 1362.9 ps | -0.08 % | -1.29 % | 68.2 ps | ok |
| line50_split100 rx delay rise | term50 | 1995.9 ps | 1995.0 ps | -0.04 % | -0.04 % | 99.8 ps | ok |
| line50_split100 rx delay fall | term50 | 1815.9 ps | 1816.6 ps | +0.04 % | -1.91 % | 90.8 ps | ok |
| line50_split100 rx slew rise 20-80 | term50 | 1221.5 ps | 1217.9 ps | -0.30 % | +4.27 % | 61.1 ps | ok |
| line50_split100 rx slew fall 20-80 | term50 | 769.0 ps | 773.3 ps | +0.56 % | +27.64 % | 38.4 ps | ok |
| split220_4p pad delay rise | term100 | 1903.2 ps | 1894.7 ps | -0.45 % | -1.07 % | 95.2 ps | ok |
| split220_4p pad delay fall | term100 | 1558.0 ps | 1553.0 ps | -0.32 % | -3.13 % | 77.9 ps | ok |
| split220_4p pad slew rise 20-80 | term100 | 978.5 ps | 979.2 ps | +0.07 % | +6.00 % | 48.9 ps | ok |
| split220_4p pad slew fall 20-80 | term100 | 803.7 ps | 789.6 ps | -1.74 % | +4.86 % | 40.2 ps | ok |
| lumped_1p pad delay rise | light | 1982.7 ps | 1987.0 ps | +0.21 % | +0.05 % | 99.1 ps | ok |
| lumped_1p pad delay fall | light | 1543.0 ps | 1543.6 ps | +0.04 % | -8.86 % | 77.1 ps | ok |
| lumped_1p pad slew rise 20-80 | light | 400.2 ps | 397.8 ps | -0.60 % | -2.13 % | 20.0 ps | ok |
| lumped_1p pad slew fall 20-80 | light | 592.8 ps | 592.3 ps | -0.09 % | -24.04 % | 29.6 ps | ok |
| pulldown220_3p pad delay rise | pulldown | 2400.4 ps | 2399.6 ps | -0.03 % | -0.26 % | 120.0 ps | ok |
| pulldown220_3p pad delay fall | pulldown | 1399.8 ps | 1360.8 ps | -2.78 % | -4.83 % | 70.0 ps | ok |
| pulldown220_3p pad slew rise 20-80 | pulldown | 845.8 ps | 834.3 ps | -1.36 % | -3.45 % | 42.3 ps | ok |
| pulldown220_3p pad slew fall 20-80 | pulldown | 596.8 ps | 589.3 ps | -1.26 % | -1.30 % | 29.8 ps | ok |
| pulldown680_10p pad delay rise | pulldown_weak | 3047.3 ps | 3040.4 ps | -0.23 % | -0.20 % | 152.4 ps | ok |
| pulldown680_10p pad delay fall | pulldown_weak | 2096.5 ps | 2138.5 ps | +2.00 % | -1.03 % | 104.8 ps | ok |
| pulldown680_10p pad slew rise 20-80 | pulldown_weak | 1389.7 ps | 1354.7 ps | -2.52 % | -3.26 % | 69.5 ps | ok |
| pulldown680_10p pad slew fall 20-80 | pulldown_weak | 1147.8 ps | 1151.2 ps | +0.30 % | -1.85 % | 57.4 ps | ok |
| pullup470_3p pad delay rise | pullup | 1935.1 ps | 1912.7 ps | -1.16 % | -1.87 % | 96.8 ps | ok |
| pullup470_3p pad delay fall | pullup | 1788.0 ps | 1789.6 ps | +0.09 % | -4.69 % | 89.4 ps | ok |
| pullup470_3p pad slew rise 20-80 | pullup | 687.8 ps | 695.7 ps | +1.15 % | +6.50 % | 34.4 ps | ok |
| pullup470_3p pad slew fall 20-80 | pullup | 866.1 ps | 860.7 ps | -0.63 % | -12.48 % | 43.3 ps | ok |
| r50gnd_2p pad delay rise | std | 2268.6 ps | 2269.6 ps | +0.05 % | same | 113.4 ps | ok |
| r50gnd_2p pad delay fall | std | 1020.7 ps | 1027.2 ps | +0.63 % | same | 51.0 ps | ok |
| r50gnd_2p pad slew rise 20-80 | std | 964.8 ps | 964.4 ps | -0.04 % | same | 48.2 ps | ok |
| r50gnd_2p pad slew fall 20-80 | std | 605.9 ps | 613.8 ps | +1.29 % | same | 30.3 ps | ok |
| I-V driver high [Pullup] | - | 7.085 mA | 7.119 mA | +0.48 % | - | 0.3543 mA | ok |
| I-V driver low [Pulldown] | - | -1.924 mA | -1.934 mA | +0.50 % | - | 0.09621 mA | ok |
| I-V driver off [GND Clamp] [POWER Clamp] | - | -1.746 mA | -1.756 mA | +0.53 % | - | 0.08732 mA | ok |
| receiver Vinl | - | 584.6 mV | 583.7 mV | -0.16 % | - | 2.0 mV | ok |
| receiver Vinh | - | 592.9 mV | 593.9 mV | +0.17 % | - | 2.0 mV | ok |

Worst delay: -2.78 % (pulldown220_3p pad delay fall, pulldown); with the std variant for every load it would be -8.86 % (lumped_1p pad delay fall).

Worst slew: -2.52 % (pulldown680_10p pad slew rise 20-80, pulldown_weak); with the std variant for every load it would be +27.64 % (line50_split100 rx slew fall 20-80).

### sg13g2_IOPadInOut30mA, iovdd = 2.5 V nominal, min column

Rows beyond 80% of their limit (all other rows of this corner are within it):

none

### sg13g2_IOPadInOut30mA, iovdd = 2.5 V nominal, max column

Rows beyond 80% of their limit (all other rows of this corner are within it):

none

### sg13g2_IOPadInOut30mA, iovdd = 3.3 V nominal, typ column

Rule's choices:

- line50_2n_47p: variant line (R_th open, |Z| 34.9 Ohm around 427 MHz)
- line50_5p: variant line (R_th open, |Z| 51.5 Ohm around 427 MHz)
- line50_series22_5p: variant line (R_th open, |Z| 76.3 Ohm around 427 MHz)
- line50_split100: variant term50 (R_th 50 Ohm to 1.65 V, |Z| 60.4 Ohm around 427 MHz)
- line65_1n_2p: variant line (R_th open, |Z| 52.7 Ohm around 427 MHz)
- lumped_10p: variant line (R_th open, |Z| 32 Ohm around 427 MHz)
- lumped_15p: variant line (R_th open, |Z| 21.3 Ohm around 427 MHz)
- lumped_1p: variant light (R_th open, |Z| 320 Ohm around 427 MHz)
- lumped_47p: variant line (R_th open, |Z| 6.81 Ohm around 427 MHz)
- lumped_4p: variant line (R_th open, |Z| 80 Ohm around 427 MHz)
- pulldown220_3p: variant pulldown (R_th 220 Ohm to 0 V, |Z| 93.7 Ohm around 427 MHz)
- pulldown680_10p: variant pulldown_weak (R_th 680 Ohm to 0 V, |Z| 31.9 Ohm around 427 MHz)
- pullup470_3p: variant pullup (R_th 470 Ohm to 3.3 V, |Z| 103 Ohm around 427 MHz)
- r50gnd_2p: variant std (R_th 50 Ohm to 0 V, |Z| 47.2 Ohm around 427 MHz)
- series100_33p: variant line (R_th open, |Z| 101 Ohm around 427 MHz)
- series47_line50_1n_22p: variant line (R_th open, |Z| 116 Ohm around 427 MHz)
- split220_4p: variant term100 (R_th 110 Ohm to 1.65 V, |Z| 62.6 Ohm around 427 MHz)
- thevenin_100: variant term50 (R_th 50 Ohm to 1.65 V, |Z| 46.1 Ohm around 427 MHz)

| measure | variant | transistor | model | error | std variant | limit | verdict |
|---|---|---|---|---|---|---|---|
| line50_2n_47p rx delay rise | line | 6036.2 ps | 6037.8 ps | +0.03 % | +0.01 % | 301.8 ps | ok |
| line50_2n_47p rx delay fall | line | 5686.0 ps | 5687.3 ps | +0.02 % | +0.02 % | 284.3 ps | ok |
| line50_2n_47p rx slew rise 20-80 | line | 6673.5 ps | 6609.4 ps | -0.96 % | -1.01 % | 333.7 ps | ok |
| line50_2n_47p rx slew fall 20-80 | line | 6455.0 ps | 6406.2 ps | -0.76 % | -0.77 % | 322.7 ps | ok |
| line50_5p rx delay rise | line | 2649.5 ps | 2650.2 ps | +0.03 % | +0.01 % | 132.5 ps | ok |
| line50_5p rx delay fall | line | 2408.6 ps | 2408.5 ps | -0.00 % | +0.19 % | 120.4 ps | ok |
| line50_5p rx slew rise 20-80 | line | 1234.3 ps | 1219.4 ps | -1.21 % | -1.30 % | 61.7 ps | ok |
| line50_5p rx slew fall 20-80 | line | 1208.7 ps | 1194.4 ps | -1.19 % | -1.32 % | 60.4 ps | ok |
| line50_series22_5p rx delay rise | line | 2693.0 ps | 2684.8 ps | -0.30 % | -0.18 % | 134.7 ps | ok |
| line50_series22_5p rx delay fall | line | 2513.0 ps | 2520.7 ps | +0.31 % | -1.28 % | 125.7 ps | ok |
| line50_series22_5p rx slew rise 20-80 | line | 1414.2 ps | 1387.1 ps | -1.92 % | -2.07 % | 70.7 ps | ok |
| line50_series22_5p rx slew fall 20-80 | line | 1306.1 ps | 1285.3 ps | -1.59 % | -1.60 % | 65.3 ps | ok |
| line50_split100 rx delay rise | term50 | 1789.6 ps | 1789.4 ps | -0.01 % | -0.26 % | 89.5 ps | ok |
| line50_split100 rx delay fall | term50 | 1813.1 ps | 1813.9 ps | +0.04 % | -2.06 % | 90.7 ps | ok |
| line50_split100 rx slew rise 20-80 | term50 | 742.6 ps | 740.6 ps | -0.26 % | +13.82 % | 37.1 ps | ok |
| line50_split100 rx slew fall 20-80 | term50 | 634.1 ps | 634.1 ps | -0.00 % | +17.83 % | 31.7 ps | ok |
| line65_1n_2p rx delay rise | line | 2856.8 ps | 2853.1 ps | -0.13 % | -0.09 % | 142.8 ps | ok |
| line65_1n_2p rx delay fall | line | 2629.0 ps | 2627.3 ps | -0.06 % | -1.12 % | 131.4 ps | ok |
| line65_1n_2p rx slew rise 20-80 | line | 763.9 ps | 756.7 ps | -0.94 % | -0.56 % | 38.2 ps | ok |
| line65_1n_2p rx slew fall 20-80 | line | 868.8 ps | 875.4 ps | +0.76 % | -1.46 % | 43.4 ps | ok |
| lumped_10p pad delay rise | line | 2392.3 ps | 2392.2 ps | -0.00 % | +0.08 % | 119.6 ps | ok |
| lumped_10p pad delay fall | line | 2063.3 ps | 2062.4 ps | -0.04 % | +0.42 % | 103.2 ps | ok |
| lumped_10p pad slew rise 20-80 | line | 1015.4 ps | 994.0 ps | -2.11 % | -2.45 % | 50.8 ps | ok |
| lumped_10p pad slew fall 20-80 | line | 1066.0 ps | 1046.5 ps | -1.83 % | -5.28 % | 53.3 ps | ok |
| lumped_15p pad delay rise | line | 2710.8 ps | 2711.8 ps | +0.04 % | +0.04 % | 135.5 ps | ok |
| lumped_15p pad delay fall | line | 2336.1 ps | 2333.0 ps | -0.13 % | +1.46 % | 116.8 ps | ok |
| lumped_15p pad slew rise 20-80 | line | 1383.5 ps | 1350.6 ps | -2.38 % | -2.57 % | 69.2 ps | ok |
| lumped_15p pad slew fall 20-80 | line | 1369.2 ps | 1340.7 ps | -2.08 % | -3.82 % | 68.5 ps | ok |
| lumped_1p pad delay rise | light | 1577.0 ps | 1583.5 ps | +0.41 % | +0.07 % | 78.9 ps | ok |
| lumped_1p pad delay fall | light | 1464.7 ps | 1465.3 ps | +0.04 % | -7.40 % | 73.2 ps | ok |
| lumped_1p pad slew rise 20-80 | light | 309.6 ps | 312.1 ps | +0.81 % | +1.21 % | 15.5 ps | ok |
| lumped_1p pad slew fall 20-80 | light | 524.8 ps | 524.4 ps | -0.09 % | -22.85 % | 26.2 ps | ok |
| lumped_47p pad delay rise | line | 4574.5 ps | 4569.5 ps | -0.11 % | -0.15 % | 228.7 ps | ok |
| lumped_47p pad delay fall | line | 4048.5 ps | 4037.8 ps | -0.26 % | +2.64 % | 202.4 ps | ok |
| lumped_47p pad slew rise 20-80 | line | 3878.1 ps | 3815.5 ps | -1.62 % | -1.63 % | 193.9 ps | ok |
| lumped_47p pad slew fall 20-80 | line | 3645.9 ps | 3604.7 ps | -1.13 % | -1.25 % | 182.3 ps | ok |
| lumped_4p pad delay rise | line | 1936.1 ps | 1934.0 ps | -0.11 % | +0.12 % | 96.8 ps | ok |
| lumped_4p pad delay fall | line | 1694.8 ps | 1689.8 ps | -0.30 % | -2.89 % | 84.7 ps | ok |
| lumped_4p pad slew rise 20-80 | line | 579.4 ps | 569.5 ps | -1.72 % | -1.40 % | 29.0 ps | ok |
| lumped_4p pad slew fall 20-80 | line | 719.1 ps | 708.8 ps | -1.43 % | -10.60 % | 36.0 ps | ok |
| pulldown220_3p pad delay rise | pulldown | 1892.3 ps | 1896.8 ps | +0.24 % | -0.01 % | 94.6 ps | ok |
| pulldown220_3p pad delay fall | pulldown | 1393.6 ps | 1367.1 ps | -1.90 % | -4.12 % | 69.7 ps | ok |
| pulldown220_3p pad slew rise 20-80 | pulldown | 628.6 ps | 625.6 ps | -0.47 % | -1.74 % | 31.4 ps | ok |
| pulldown220_3p pad slew fall 20-80 | pulldown | 529.7 ps | 521.7 ps | -1.50 % | -2.84 % | 26.5 ps | ok |
| pulldown680_10p pad delay rise | pulldown_weak | 2395.9 ps | 2396.2 ps | +0.01 % | +0.08 % | 119.8 ps | ok |
| pulldown680_10p pad delay fall | pulldown_weak | 1938.4 ps | 1976.6 ps | +1.97 % | -0.21 % | 96.9 ps | ok |
| pulldown680_10p pad slew rise 20-80 | pulldown_weak | 1050.8 ps | 1027.8 ps | -2.18 % | -2.52 % | 52.5 ps | ok |
| pulldown680_10p pad slew fall 20-80 | pulldown_weak | 973.5 ps | 978.4 ps | +0.50 % | -1.83 % | 48.7 ps | ok |
| pullup470_3p pad delay rise | pullup | 1617.4 ps | 1602.1 ps | -0.94 % | -1.53 % | 80.9 ps | ok |
| pullup470_3p pad delay fall | pullup | 1656.3 ps | 1657.2 ps | +0.05 % | -3.67 % | 82.8 ps | ok |
| pullup470_3p pad slew rise 20-80 | pullup | 512.0 ps | 514.2 ps | +0.43 % | +7.17 % | 25.6 ps | ok |
| pullup470_3p pad slew fall 20-80 | pullup | 726.6 ps | 724.2 ps | -0.34 % | -11.20 % | 36.3 ps | ok |
| r50gnd_2p pad delay rise | std | 1857.0 ps | 1858.7 ps | +0.09 % | same | 92.8 ps | ok |
| r50gnd_2p pad delay fall | std | 1060.9 ps | 1066.4 ps | +0.52 % | same | 53.0 ps | ok |
| r50gnd_2p pad slew rise 20-80 | std | 815.8 ps | 814.1 ps | -0.21 % | same | 40.8 ps | ok |
| r50gnd_2p pad slew fall 20-80 | std | 476.0 ps | 485.6 ps | +2.01 % | same | 23.8 ps | ok |
| series100_33p far delay rise | line | 5021.7 ps | 5007.2 ps | -0.29 % | -0.33 % | 251.1 ps | ok |
| series100_33p far delay fall | line | 4690.5 ps | 4681.2 ps | -0.20 % | -1.49 % | 234.5 ps | ok |
| series100_33p far slew rise 20-80 | line | 6351.6 ps | 6340.1 ps | -0.18 % | -0.23 % | 317.6 ps | ok |
| series100_33p far slew fall 20-80 | line | 6004.7 ps | 5999.7 ps | -0.08 % | -0.08 % | 300.2 ps | ok |
| series47_line50_1n_22p rx delay rise | line | 4347.2 ps | 4337.2 ps | -0.23 % | -0.25 % | 217.4 ps | ok |
| series47_line50_1n_22p rx delay fall | line | 4043.8 ps | 4036.2 ps | -0.19 % | -1.75 % | 202.2 ps | ok |
| series47_line50_1n_22p rx slew rise 20-80 | line | 4537.0 ps | 4515.8 ps | -0.47 % | -0.58 % | 226.9 ps | ok |
| series47_line50_1n_22p rx slew fall 20-80 | line | 4104.8 ps | 4085.6 ps | -0.47 % | -0.53 % | 205.2 ps | ok |
| split220_4p pad delay rise | term100 | 1599.2 ps | 1589.7 ps | -0.59 % | -1.05 % | 80.0 ps | ok |
| split220_4p pad delay fall | term100 | 1510.5 ps | 1508.9 ps | -0.11 % | -2.63 % | 75.5 ps | ok |
| split220_4p pad slew rise 20-80 | term100 | 697.6 ps | 695.6 ps | -0.28 % | +7.82 % | 34.9 ps | ok |
| split220_4p pad slew fall 20-80 | term100 | 687.0 ps | 679.8 ps | -1.04 % | +3.44 % | 34.3 ps | ok |
| thevenin_100 term delay rise | term50 | 1312.2 ps | 1315.6 ps | +0.26 % | -0.03 % | 65.6 ps | ok |
| thevenin_100 term delay fall | term50 | 1319.7 ps | 1324.7 ps | +0.38 % | -2.33 % | 66.0 ps | ok |
| thevenin_100 term slew rise 20-80 | term50 | 733.3 ps | 727.5 ps | -0.79 % | +10.81 % | 36.7 ps | ok |
| thevenin_100 term slew fall 20-80 | term50 | 636.5 ps | 632.4 ps | -0.65 % | +16.73 % | 31.8 ps | ok |
| I-V driver high [Pullup] | - | 8.313 mA | 8.355 mA | +0.50 % | - | 0.4157 mA | ok |
| I-V driver low [Pulldown] | - | 19.16 mA | 19.06 mA | -0.50 % | - | 0.9578 mA | ok |
| I-V driver off [GND Clamp] [POWER Clamp] | - | -1.746 mA | -1.756 mA | +0.53 % | - | 0.08732 mA | ok |
| receiver Vinl | - | 584.6 mV | 583.7 mV | -0.16 % | - | 2.0 mV | ok |
| receiver Vinh | - | 592.9 mV | 593.9 mV | +0.17 % | - | 2.0 mV | ok |

Worst delay: +1.97 % (pulldown680_10p pad delay fall, pulldown_weak); with the std variant for every load it would be -7.40 % (lumped_1p pad delay fall).

Worst slew: -2.38 % (lumped_15p pad slew rise 20-80, line); with the std variant for every load it would be -22.85 % (lumped_1p pad slew fall 20-80).

### sg13g2_IOPadInOut30mA, iovdd = 3.3 V nominal, min column

Rows beyond 80% of their limit (all other rows of this corner are within it):

none

### sg13g2_IOPadInOut30mA, iovdd = 3.3 V nominal, max column

Rows beyond 80% of their limit (all other rows of this corner are within it):

none

### sg13g2_IOPadOut16mA, iovdd = 1.8 V nominal, typ column

Rule's choices:

- line50_2n_47p: variant line (R_th open, |Z| 38.4 Ohm around 542 MHz)
- line50_5p: variant line (R_th open, |Z| 50.9 Ohm around 542 MHz)
- line50_series22_5p: variant line (R_th open, |Z| 73.1 Ohm around 542 MHz)
- line50_split100: variant term50 (R_th 50 Ohm to 0.9 V, |Z| 56.4 Ohm around 542 MHz)
- line65_1n_2p: variant line (R_th open, |Z| 83.1 Ohm around 542 MHz)
- lumped_10p: variant line (R_th open, |Z| 25.2 Ohm around 542 MHz)
- lumped_15p: variant line (R_th open, |Z| 16.8 Ohm around 542 MHz)
- lumped_1p: variant light (R_th open, |Z| 252 Ohm around 542 MHz)
- lumped_47p: variant line (R_th open, |Z| 5.37 Ohm around 542 MHz)
- lumped_4p: variant line (R_th open, |Z| 63.1 Ohm around 542 MHz)
- pulldown220_3p: variant pulldown (R_th 220 Ohm to 0 V, |Z| 77.1 Ohm around 542 MHz)
- pulldown680_10p: variant pulldown_weak (R_th 680 Ohm to 0 V, |Z| 25.2 Ohm around 542 MHz)
- pullup470_3p: variant pullup (R_th 470 Ohm to 1.8 V, |Z| 82.3 Ohm around 542 MHz)
- r50gnd_2p: variant std (R_th 50 Ohm to 0 V, |Z| 45.7 Ohm around 542 MHz)
- series100_33p: variant line (R_th open, |Z| 100 Ohm around 542 MHz)
- series47_line50_1n_22p: variant line (R_th open, |Z| 95.9 Ohm around 542 MHz)
- split220_4p: variant term100 (R_th 110 Ohm to 0.9 V, |Z| 53.2 Ohm around 542 MHz)
- thevenin_100: variant term50 (R_th 50 Ohm to 0.9 V, |Z| 44.1 Ohm around 542 MHz)

| measure | variant | transistor | model | error | std variant | limit | verdict |
|---|---|---|---|---|---|---|---|
| line50_2n_47p rx delay rise | line | 24403.0 ps | 24365.0 ps | -0.16 % | -0.18 % | 1220.1 ps | ok |
| line50_2n_47p rx delay fall | line | 17892.7 ps | 17845.7 ps | -0.26 % | -0.30 % | 894.6 ps | ok |
| line50_2n_47p rx slew rise 20-80 | line | 26971.8 ps | 26860.5 ps | -0.41 % | -0.40 % | 1348.6 ps | ok |
| line50_2n_47p rx slew fall 20-80 | line | 21520.5 ps | 21439.7 ps | -0.38 % | -0.39 % | 1076.0 ps | ok |
| line50_5p rx delay rise | line | 6121.4 ps | 6098.5 ps | -0.37 % | -0.70 % | 306.1 ps | ok |
| line50_5p rx delay fall | line | 4289.8 ps | 4268.0 ps | -0.51 % | -0.50 % | 214.5 ps | ok |
| line50_5p rx slew rise 20-80 | line | 4862.0 ps | 4784.0 ps | -1.61 % | -1.96 % | 243.1 ps | ok |
| line50_5p rx slew fall 20-80 | line | 4056.1 ps | 3953.9 ps | -2.52 % | -2.78 % | 202.8 ps | ok |
| line50_series22_5p rx delay rise | line | 6154.2 ps | 6128.0 ps | -0.43 % | -0.76 % | 307.7 ps | ok |
| line50_series22_5p rx delay fall | line | 4337.9 ps | 4310.0 ps | -0.64 % | -0.81 % | 216.9 ps | ok |
| line50_series22_5p rx slew rise 20-80 | line | 5032.2 ps | 4933.8 ps | -1.95 % | -2.34 % | 251.6 ps | ok |
| line50_series22_5p rx slew fall 20-80 | line | 4277.5 ps | 4216.2 ps | -1.43 % | -1.39 % | 213.9 ps | ok |
| line50_split100 rx delay rise | term50 | 2192.0 ps | 2189.9 ps | -0.09 % | +2.16 % | 109.6 ps | ok |
| line50_split100 rx delay fall | term50 | 1471.2 ps | 1471.3 ps | +0.01 % | -0.00 % | 73.6 ps | ok |
| line50_split100 rx slew rise 20-80 | term50 | 1269.0 ps | 1273.2 ps | +0.33 % | +1.31 % | 63.5 ps | ok |
| line50_split100 rx slew fall 20-80 | term50 | 586.3 ps | 585.8 ps | -0.09 % | +15.57 % | 29.3 ps | ok |
| line65_1n_2p rx delay rise | line | 6472.6 ps | 6442.4 ps | -0.47 % | -0.82 % | 323.6 ps | ok |
| line65_1n_2p rx delay fall | line | 4586.7 ps | 4545.0 ps | -0.91 % | -1.18 % | 229.3 ps | ok |
| line65_1n_2p rx slew rise 20-80 | line | 6276.6 ps | 6206.2 ps | -1.12 % | -0.76 % | 313.8 ps | ok |
| line65_1n_2p rx slew fall 20-80 | line | 4712.6 ps | 4640.2 ps | -1.54 % | -1.65 % | 235.6 ps | ok |
| lumped_10p pad delay rise | line | 4949.7 ps | 4931.4 ps | -0.37 % | -0.59 % | 247.5 ps | ok |
| lumped_10p pad delay fall | line | 3193.2 ps | 3173.9 ps | -0.60 % | -0.49 % | 159.7 ps | ok |
| lumped_10p pad slew rise 20-80 | line | 3407.9 ps | 3333.9 ps | -2.17 % | -2.21 % | 170.4 ps | ok |
| lumped_10p pad slew fall 20-80 | line | 2825.4 ps | 2765.9 ps | -2.10 % | -2.24 % | 141.3 ps | ok |
| lumped_15p pad delay rise | line | 6191.5 ps | 6166.8 ps | -0.40 % | -0.53 % | 309.6 ps | ok |
| lumped_15p pad delay fall | line | 4188.2 ps | 4168.3 ps | -0.47 % | -0.05 % | 209.4 ps | ok |
| lumped_15p pad slew rise 20-80 | line | 5035.8 ps | 4956.2 ps | -1.58 % | -1.55 % | 251.8 ps | ok |
| lumped_15p pad slew fall 20-80 | line | 4165.8 ps | 4103.7 ps | -1.49 % | -1.52 % | 208.3 ps | ok |
| lumped_1p pad delay rise | light | 2596.8 ps | 2602.2 ps | +0.21 % | +0.03 % | 129.8 ps | ok |
| lumped_1p pad delay fall | light | 1396.2 ps | 1396.2 ps | -0.00 % | -6.91 % | 69.8 ps | ok |
| lumped_1p pad slew rise 20-80 | light | 579.8 ps | 581.9 ps | +0.35 % | -5.06 % | 29.0 ps | ok |
| lumped_1p pad slew fall 20-80 | light | 607.0 ps | 607.0 ps | -0.01 % | -15.35 % | 30.3 ps | ok |
| lumped_47p pad delay rise | line | 14014.7 ps | 13982.1 ps | -0.23 % | -0.25 % | 700.7 ps | ok |
| lumped_47p pad delay fall | line | 10588.4 ps | 10576.1 ps | -0.12 % | +0.21 % | 529.4 ps | ok |
| lumped_47p pad slew rise 20-80 | line | 15266.3 ps | 15189.6 ps | -0.50 % | -0.47 % | 763.3 ps | ok |
| lumped_47p pad slew fall 20-80 | line | 12690.7 ps | 12639.5 ps | -0.40 % | -0.42 % | 634.5 ps | ok |
| lumped_4p pad delay rise | line | 3444.5 ps | 3439.4 ps | -0.15 % | -0.48 % | 172.2 ps | ok |
| lumped_4p pad delay fall | line | 2023.2 ps | 2007.0 ps | -0.80 % | -2.48 % | 101.2 ps | ok |
| lumped_4p pad slew rise 20-80 | line | 1484.6 ps | 1436.8 ps | -3.21 % | -3.96 % | 74.2 ps | ok |
| lumped_4p pad slew fall 20-80 | line | 1284.2 ps | 1246.0 ps | -2.98 % | -5.02 % | 64.2 ps | ok |
| pulldown220_3p pad delay rise | pulldown | 2898.6 ps | 2893.5 ps | -0.18 % | -0.18 % | 144.9 ps | ok |
| pulldown220_3p pad delay fall | pulldown | 1073.3 ps | 1093.6 ps | +1.89 % | +0.85 % | 53.7 ps | ok |
| pulldown220_3p pad slew rise 20-80 | pulldown | 1209.7 ps | 1175.0 ps | -2.87 % | -2.87 % | 60.5 ps | ok |
| pulldown220_3p pad slew fall 20-80 | pulldown | 603.1 ps | 590.8 ps | -2.04 % | +1.93 % | 30.2 ps | ok |
| pulldown680_10p pad delay rise | pulldown_weak | 4899.8 ps | 4867.1 ps | -0.67 % | -0.57 % | 245.0 ps | ok |
| pulldown680_10p pad delay fall | pulldown_weak | 2322.7 ps | 2306.1 ps | -0.72 % | -0.75 % | 116.1 ps | ok |
| pulldown680_10p pad slew rise 20-80 | pulldown_weak | 4030.0 ps | 3980.2 ps | -1.24 % | -2.03 % | 201.5 ps | ok |
| pulldown680_10p pad slew fall 20-80 | pulldown_weak | 1981.2 ps | 1960.2 ps | -1.06 % | -1.11 % | 99.1 ps | ok |
| pullup470_3p pad delay rise | pullup | 2247.4 ps | 2229.6 ps | -0.79 % | -0.38 % | 112.4 ps | ok |
| pullup470_3p pad delay fall | pullup | 1842.8 ps | 1836.6 ps | -0.34 % | -3.31 % | 92.1 ps | ok |
| pullup470_3p pad slew rise 20-80 | pullup | 1025.5 ps | 1023.1 ps | -0.24 % | +1.77 % | 51.3 ps | ok |
| pullup470_3p pad slew fall 20-80 | pullup | 1313.9 ps | 1278.5 ps | -2.69 % | -6.68 % | 65.7 ps | ok |
| r50gnd_2p pad delay rise | std | 2426.2 ps | 2425.3 ps | -0.04 % | same | 121.3 ps | ok |
| r50gnd_2p pad delay fall | std | 806.2 ps | 813.3 ps | +0.88 % | same | 40.3 ps | ok |
| r50gnd_2p pad slew rise 20-80 | std | 710.5 ps | 710.9 ps | +0.05 % | same | 35.5 ps | ok |
| r50gnd_2p pad slew fall 20-80 | std | 579.0 ps | 582.7 ps | +0.64 % | same | 29.0 ps | ok |
| series100_33p far delay rise | line | 11029.5 ps | 10991.5 ps | -0.34 % | -0.42 % | 551.5 ps | ok |
| series100_33p far delay fall | line | 8447.3 ps | 8406.2 ps | -0.49 % | -0.95 % | 422.4 ps | ok |
| series100_33p far slew rise 20-80 | line | 12968.3 ps | 12892.7 ps | -0.58 % | -0.55 % | 648.4 ps | ok |
| series100_33p far slew fall 20-80 | line | 11181.2 ps | 11141.3 ps | -0.36 % | -0.36 % | 559.1 ps | ok |
| series47_line50_1n_22p rx delay rise | line | 13265.1 ps | 13233.4 ps | -0.24 % | -0.26 % | 663.3 ps | ok |
| series47_line50_1n_22p rx delay fall | line | 9644.5 ps | 9593.4 ps | -0.53 % | -0.96 % | 482.2 ps | ok |
| series47_line50_1n_22p rx slew rise 20-80 | line | 14439.9 ps | 14396.1 ps | -0.30 % | -0.25 % | 722.0 ps | ok |
| series47_line50_1n_22p rx slew fall 20-80 | line | 11841.7 ps | 11867.1 ps | +0.21 % | -0.14 % | 592.1 ps | ok |
| split220_4p pad delay rise | term100 | 2176.2 ps | 2170.2 ps | -0.27 % | +0.46 % | 108.8 ps | ok |
| split220_4p pad delay fall | term100 | 1266.3 ps | 1266.7 ps | +0.04 % | +0.08 % | 63.3 ps | ok |
| split220_4p pad slew rise 20-80 | term100 | 1249.5 ps | 1249.0 ps | -0.04 % | +2.04 % | 62.5 ps | ok |
| split220_4p pad slew fall 20-80 | term100 | 819.2 ps | 815.0 ps | -0.50 % | +6.94 % | 41.0 ps | ok |
| thevenin_100 term delay rise | term50 | 1733.8 ps | 1734.4 ps | +0.03 % | +2.66 % | 86.7 ps | ok |
| thevenin_100 term delay fall | term50 | 991.0 ps | 993.6 ps | +0.26 % | +0.34 % | 49.6 ps | ok |
| thevenin_100 term slew rise 20-80 | term50 | 1110.3 ps | 1109.8 ps | -0.04 % | +3.29 % | 55.5 ps | ok |
| thevenin_100 term slew fall 20-80 | term50 | 597.8 ps | 597.3 ps | -0.08 % | +13.54 % | 29.9 ps | ok |
| I-V driver high [Pullup] | - | -0.3817 mA | -0.3772 mA | -1.19 % | - | 0.05 mA | ok |
| I-V driver low [Pulldown] | - | 1.175 mA | 1.17 mA | -0.46 % | - | 0.05875 mA | ok |
| I-V driver off [GND Clamp] [POWER Clamp] | - | -0.8812 mA | -0.8864 mA | +0.59 % | - | 0.05 mA | ok |

Worst delay: +1.89 % (pulldown220_3p pad delay fall, pulldown); with the std variant for every load it would be -6.91 % (lumped_1p pad delay fall).

Worst slew: -3.21 % (lumped_4p pad slew rise 20-80, line); with the std variant for every load it would be +15.57 % (line50_split100 rx slew fall 20-80).

### sg13g2_IOPadOut16mA, iovdd = 1.8 V nominal, min column

Rows beyond 80% of their limit (all other rows of this corner are within it):

none

### sg13g2_IOPadOut16mA, iovdd = 1.8 V nominal, max column

Rows beyond 80% of their limit (all other rows of this corner are within it):

none

### sg13g2_IOPadOut16mA, iovdd = 2.5 V nominal, typ column

Rule's choices:

- line50_2n_47p: variant line (R_th open, |Z| 53.2 Ohm around 674 MHz)
- lumped_47p: variant line (R_th open, |Z| 4.32 Ohm around 674 MHz)
- series100_33p: variant line (R_th open, |Z| 100 Ohm around 674 MHz)
- series47_line50_1n_22p: variant line (R_th open, |Z| 116 Ohm around 674 MHz)
- line65_1n_2p: variant line (R_th open, |Z| 65 Ohm around 674 MHz)
- line50_split100: variant term50 (R_th 50 Ohm to 1.25 V, |Z| 45.1 Ohm around 674 MHz)
- split220_4p: variant term100 (R_th 110 Ohm to 1.25 V, |Z| 45 Ohm around 674 MHz)
- lumped_1p: variant light (R_th open, |Z| 203 Ohm around 674 MHz)
- pulldown220_3p: variant pulldown (R_th 220 Ohm to 0 V, |Z| 63.8 Ohm around 674 MHz)
- pulldown680_10p: variant pulldown_weak (R_th 680 Ohm to 0 V, |Z| 20.3 Ohm around 674 MHz)
- pullup470_3p: variant pullup (R_th 470 Ohm to 2.5 V, |Z| 66.7 Ohm around 674 MHz)
- r50gnd_2p: variant std (R_th 50 Ohm to 0 V, |Z| 43.9 Ohm around 674 MHz)

| measure | variant | transistor | model | error | std variant | limit | verdict |
|---|---|---|---|---|---|---|---|
| line50_2n_47p rx delay rise | line | 15222.1 ps | 15199.2 ps | -0.15 % | +0.26 % | 761.1 ps | ok |
| line50_2n_47p rx delay fall | line | 11448.4 ps | 11421.1 ps | -0.24 % | -0.25 % | 572.4 ps | ok |
| line50_2n_47p rx slew rise 20-80 | line | 18591.1 ps | 18508.0 ps | -0.45 % | -0.29 % | 929.6 ps | ok |
| line50_2n_47p rx slew fall 20-80 | line | 17039.9 ps | 17013.1 ps | -0.16 % | -0.14 % | 852.0 ps | ok |
| lumped_47p pad delay rise | line | 8574.8 ps | 8574.7 ps | -0.00 % | -0.25 % | 428.7 ps | ok |
| lumped_47p pad delay fall | line | 7107.6 ps | 7108.5 ps | +0.01 % | +0.68 % | 355.4 ps | ok |
| lumped_47p pad slew rise 20-80 | line | 9530.9 ps | 9470.8 ps | -0.63 % | -0.45 % | 476.5 ps | ok |
| lumped_47p pad slew fall 20-80 | line | 8353.7 ps | 8319.4 ps | -0.41 % | -0.39 % | 417.7 ps | ok |
| series100_33p far delay rise | line | 7215.2 ps | 7200.7 ps | -0.20 % | -0.37 % | 360.8 ps | ok |
| series100_33p far delay fall | line | 6086.0 ps | 6065.5 ps | -0.34 % | -0.88 % | 304.3 ps | ok |
| series100_33p far slew rise 20-80 | line | 9491.2 ps | 9450.7 ps | -0.43 % | -0.31 % | 474.6 ps | ok |
| series100_33p far slew fall 20-80 | line | 8512.5 ps | 8495.4 ps | -0.20 % | -0.18 % | 425.6 ps | ok |
| series47_line50_1n_22p rx delay rise | line | 8644.0 ps | 8657.0 ps | +0.15 % | +0.35 % | 432.2 ps | ok |
| series47_line50_1n_22p rx delay fall | line | 6390.4 ps | 6363.4 ps | -0.42 % | -1.03 % | 319.5 ps | ok |
| series47_line50_1n_22p rx slew rise 20-80 | line | 10007.3 ps | 9931.8 ps | -0.75 % | -0.63 % | 500.4 ps | ok |
| series47_line50_1n_22p rx slew fall 20-80 | line | 9093.1 ps | 9062.2 ps | -0.34 % | -0.25 % | 454.7 ps | ok |
| line65_1n_2p rx delay rise | line | 4650.0 ps | 4635.6 ps | -0.31 % | -0.16 % | 232.5 ps | ok |
| line65_1n_2p rx delay fall | line | 3875.3 ps | 3877.8 ps | +0.06 % | +0.05 % | 193.8 ps | ok |
| line65_1n_2p rx slew rise 20-80 | line | 3136.3 ps | 3088.5 ps | -1.52 % | -2.84 % | 156.8 ps | ok |
| line65_1n_2p rx slew fall 20-80 | line | 2668.1 ps | 2638.6 ps | -1.10 % | -1.46 % | 133.4 ps | ok |
| line50_split100 rx delay rise | term50 | 1696.0 ps | 1695.3 ps | -0.04 % | +0.85 % | 84.8 ps | ok |
| line50_split100 rx delay fall | term50 | 1376.0 ps | 1376.1 ps | +0.01 % | -0.56 % | 68.8 ps | ok |
| line50_split100 rx slew rise 20-80 | term50 | 715.2 ps | 715.1 ps | -0.02 % | +6.62 % | 35.8 ps | ok |
| line50_split100 rx slew fall 20-80 | term50 | 442.5 ps | 442.6 ps | +0.03 % | +17.03 % | 22.1 ps | ok |
| split220_4p pad delay rise | term100 | 1554.8 ps | 1550.2 ps | -0.29 % | -0.02 % | 77.7 ps | ok |
| split220_4p pad delay fall | term100 | 1130.8 ps | 1130.1 ps | -0.06 % | -0.55 % | 56.5 ps | ok |
| split220_4p pad slew rise 20-80 | term100 | 829.3 ps | 830.0 ps | +0.08 % | +2.55 % | 41.5 ps | ok |
| split220_4p pad slew fall 20-80 | term100 | 644.4 ps | 642.7 ps | -0.26 % | +6.79 % | 32.2 ps | ok |
| lumped_1p pad delay rise | light | 1675.6 ps | 1678.3 ps | +0.16 % | +0.27 % | 83.8 ps | ok |
| lumped_1p pad delay fall | light | 1124.5 ps | 1124.5 ps | -0.00 % | -5.93 % | 56.2 ps | ok |
| lumped_1p pad slew rise 20-80 | light | 389.6 ps | 393.6 ps | +1.04 % | -3.30 % | 19.5 ps | ok |
| lumped_1p pad slew fall 20-80 | light | 453.0 ps | 452.9 ps | -0.01 % | -15.11 % | 22.6 ps | ok |
| pulldown220_3p pad delay rise | pulldown | 1997.9 ps | 1995.7 ps | -0.11 % | -0.20 % | 99.9 ps | ok |
| pulldown220_3p pad delay fall | pulldown | 995.7 ps | 1008.2 ps | +1.25 % | -0.58 % | 49.8 ps | ok |
| pulldown220_3p pad slew rise 20-80 | pulldown | 897.7 ps | 878.9 ps | -2.10 % | -3.59 % | 44.9 ps | ok |
| pulldown220_3p pad slew fall 20-80 | pulldown | 467.4 ps | 460.0 ps | -1.59 % | +3.86 % | 23.4 ps | ok |
| pulldown680_10p pad delay rise | pulldown_weak | 3088.4 ps | 3092.5 ps | +0.13 % | -0.51 % | 154.4 ps | ok |
| pulldown680_10p pad delay fall | pulldown_weak | 1886.2 ps | 1879.1 ps | -0.37 % | -0.48 % | 94.3 ps | ok |
| pulldown680_10p pad slew rise 20-80 | pulldown_weak | 2291.3 ps | 2266.1 ps | -1.10 % | -2.20 % | 114.6 ps | ok |
| pulldown680_10p pad slew fall 20-80 | pulldown_weak | 1457.9 ps | 1446.1 ps | -0.81 % | -0.83 % | 72.9 ps | ok |
| pullup470_3p pad delay rise | pullup | 1621.2 ps | 1606.0 ps | -0.94 % | -0.80 % | 81.1 ps | ok |
| pullup470_3p pad delay fall | pullup | 1431.9 ps | 1429.9 ps | -0.13 % | -2.30 % | 71.6 ps | ok |
| pullup470_3p pad slew rise 20-80 | pullup | 686.6 ps | 688.0 ps | +0.20 % | +2.23 % | 34.3 ps | ok |
| pullup470_3p pad slew fall 20-80 | pullup | 851.4 ps | 843.7 ps | -0.90 % | -5.90 % | 42.6 ps | ok |
| r50gnd_2p pad delay rise | std | 1647.4 ps | 1647.1 ps | -0.02 % | same | 82.4 ps | ok |
| r50gnd_2p pad delay fall | std | 751.3 ps | 758.8 ps | +1.00 % | same | 37.6 ps | ok |
| r50gnd_2p pad slew rise 20-80 | std | 546.0 ps | 546.5 ps | +0.08 % | same | 27.3 ps | ok |
| r50gnd_2p pad slew fall 20-80 | std | 405.8 ps | 412.7 ps | +1.70 % | same | 20.3 ps | ok |
| I-V driver high [Pullup] | - | 1.453 mA | 1.46 mA | +0.49 % | - | 0.07265 mA | ok |
| I-V driver low [Pulldown] | - | 2.152 mA | 2.143 mA | -0.42 % | - | 0.1076 mA | ok |
| I-V driver off [GND Clamp] [POWER Clamp] | - | -1.01 mA | -1.015 mA | +0.46 % | - | 0.05052 mA | ok |

Worst delay: +1.25 % (pulldown220_3p pad delay fall, pulldown); with the std variant for every load it would be -5.93 % (lumped_1p pad delay fall).

Worst slew: -2.10 % (pulldown220_3p pad slew rise 20-80, pulldown); with the std variant for every load it would be +17.03 % (line50_split100 rx slew fall 20-80).

### sg13g2_IOPadOut16mA, iovdd = 2.5 V nominal, min column

Rows beyond 80% of their limit (all other rows of this corner are within it):

none

### sg13g2_IOPadOut16mA, iovdd = 2.5 V nominal, max column

Rows beyond 80% of their limit (all other rows of this corner are within it):

Rule's choices:

- r50gnd_2p: variant std (R_th 50 Ohm to 0 V, |Z| 40.7 Ohm around 890 MHz)

| measure | variant | transistor | model | error | std variant | limit | verdict |
|---|---|---|---|---|---|---|---|
| r50gnd_2p pad slew fall 20-80 | std | 269.7 ps | 280.6 ps | +4.03 % | same | 13.5 ps | ok |

### sg13g2_IOPadOut16mA, iovdd = 3.3 V nominal, typ column

Rule's choices:

- line50_2n_47p: variant line (R_th open, |Z| 49.8 Ohm around 769 MHz)
- line50_5p: variant line (R_th open, |Z| 48.3 Ohm around 769 MHz)
- line50_series22_5p: variant line (R_th open, |Z| 67.1 Ohm around 769 MHz)
- line50_split100: variant term50 (R_th 50 Ohm to 1.65 V, |Z| 47.5 Ohm around 769 MHz)
- line65_1n_2p: variant line (R_th open, |Z| 90.3 Ohm around 769 MHz)
- lumped_10p: variant line (R_th open, |Z| 17.8 Ohm around 769 MHz)
- lumped_15p: variant line (R_th open, |Z| 11.9 Ohm around 769 MHz)
- lumped_1p: variant light (R_th open, |Z| 178 Ohm around 769 MHz)
- lumped_47p: variant line (R_th open, |Z| 3.78 Ohm around 769 MHz)
- lumped_4p: variant line (R_th open, |Z| 44.5 Ohm around 769 MHz)
- pulldown220_3p: variant pulldown (R_th 220 Ohm to 0 V, |Z| 56.6 Ohm around 769 MHz)
- pulldown680_10p: variant pulldown_weak (R_th 680 Ohm to 0 V, |Z| 17.8 Ohm around 769 MHz)
- pullup470_3p: variant pullup (R_th 470 Ohm to 3.3 V, |Z| 58.7 Ohm around 769 MHz)
- r50gnd_2p: variant std (R_th 50 Ohm to 0 V, |Z| 42.5 Ohm around 769 MHz)
- series100_33p: variant line (R_th open, |Z| 100 Ohm around 769 MHz)
- series47_line50_1n_22p: variant line (R_th open, |Z| 86.5 Ohm around 769 MHz)
- split220_4p: variant term100 (R_th 110 Ohm to 1.65 V, |Z| 40.4 Ohm around 769 MHz)
- thevenin_100: variant term50 (R_th 50 Ohm to 1.65 V, |Z| 39.4 Ohm around 769 MHz)

| measure | variant | transistor | model | error | std variant | limit | verdict |
|---|---|---|---|---|---|---|---|
| line50_2n_47p rx delay rise | line | 10929.7 ps | 10921.0 ps | -0.08 % | -0.16 % | 546.5 ps | ok |
| line50_2n_47p rx delay fall | line | 10581.6 ps | 10568.8 ps | -0.12 % | -0.12 % | 529.1 ps | ok |
| line50_2n_47p rx slew rise 20-80 | line | 13141.2 ps | 13062.0 ps | -0.60 % | -0.37 % | 657.1 ps | ok |
| line50_2n_47p rx slew fall 20-80 | line | 12776.8 ps | 12747.2 ps | -0.23 % | -0.22 % | 638.8 ps | ok |
| line50_5p rx delay rise | line | 3085.6 ps | 3089.2 ps | +0.11 % | -0.24 % | 154.3 ps | ok |
| line50_5p rx delay fall | line | 2761.6 ps | 2755.7 ps | -0.21 % | -0.22 % | 138.1 ps | ok |
| line50_5p rx slew rise 20-80 | line | 2383.4 ps | 2352.9 ps | -1.28 % | -0.60 % | 119.2 ps | ok |
| line50_5p rx slew fall 20-80 | line | 2188.9 ps | 2196.4 ps | +0.34 % | +0.39 % | 109.4 ps | ok |
| line50_series22_5p rx delay rise | line | 3119.1 ps | 3119.3 ps | +0.01 % | -0.27 % | 156.0 ps | ok |
| line50_series22_5p rx delay fall | line | 2815.6 ps | 2804.2 ps | -0.41 % | -0.65 % | 140.8 ps | ok |
| line50_series22_5p rx slew rise 20-80 | line | 2593.8 ps | 2558.0 ps | -1.38 % | -0.99 % | 129.7 ps | ok |
| line50_series22_5p rx slew fall 20-80 | line | 2392.2 ps | 2386.7 ps | -0.23 % | +0.19 % | 119.6 ps | ok |
| line50_split100 rx delay rise | term50 | 1513.9 ps | 1513.8 ps | -0.01 % | +0.55 % | 75.7 ps | ok |
| line50_split100 rx delay fall | term50 | 1443.3 ps | 1443.4 ps | +0.01 % | -0.86 % | 72.2 ps | ok |
| line50_split100 rx slew rise 20-80 | term50 | 517.2 ps | 517.2 ps | +0.01 % | +8.20 % | 25.9 ps | ok |
| line50_split100 rx slew fall 20-80 | term50 | 380.8 ps | 380.9 ps | +0.03 % | +18.06 % | 19.0 ps | ok |
| line65_1n_2p rx delay rise | line | 2699.7 ps | 2733.3 ps | +1.24 % | -0.12 % | 135.0 ps | ok |
| line65_1n_2p rx delay fall | line | 2472.2 ps | 2476.3 ps | +0.17 % | -0.44 % | 123.6 ps | ok |
| line65_1n_2p rx slew rise 20-80 | line | 2369.7 ps | 2340.9 ps | -1.22 % | -1.20 % | 118.5 ps | ok |
| line65_1n_2p rx slew fall 20-80 | line | 2337.4 ps | 2314.9 ps | -0.96 % | -0.99 % | 116.9 ps | ok |
| lumped_10p pad delay rise | line | 2397.6 ps | 2417.4 ps | +0.82 % | -0.38 % | 119.9 ps | ok |
| lumped_10p pad delay fall | line | 2053.5 ps | 2054.3 ps | +0.04 % | +0.89 % | 102.7 ps | ok |
| lumped_10p pad slew rise 20-80 | line | 1589.3 ps | 1555.2 ps | -2.15 % | -2.29 % | 79.5 ps | ok |
| lumped_10p pad slew fall 20-80 | line | 1494.7 ps | 1474.3 ps | -1.36 % | -1.60 % | 74.7 ps | ok |
| lumped_15p pad delay rise | line | 2938.5 ps | 2956.0 ps | +0.59 % | -0.42 % | 146.9 ps | ok |
| lumped_15p pad delay fall | line | 2566.3 ps | 2568.3 ps | +0.08 % | +1.22 % | 128.3 ps | ok |
| lumped_15p pad slew rise 20-80 | line | 2337.2 ps | 2294.2 ps | -1.84 % | -1.69 % | 116.9 ps | ok |
| lumped_15p pad slew fall 20-80 | line | 2193.7 ps | 2172.3 ps | -0.98 % | -0.98 % | 109.7 ps | ok |
| lumped_1p pad delay rise | light | 1323.7 ps | 1322.8 ps | -0.07 % | +0.41 % | 66.2 ps | ok |
| lumped_1p pad delay fall | light | 1122.8 ps | 1123.0 ps | +0.01 % | -4.77 % | 56.1 ps | ok |
| lumped_1p pad slew rise 20-80 | light | 307.7 ps | 306.8 ps | -0.29 % | -1.68 % | 15.4 ps | ok |
| lumped_1p pad slew fall 20-80 | light | 385.8 ps | 385.8 ps | -0.00 % | -14.03 % | 19.3 ps | ok |
| lumped_47p pad delay rise | line | 6356.1 ps | 6361.5 ps | +0.08 % | -0.25 % | 317.8 ps | ok |
| lumped_47p pad delay fall | line | 5915.0 ps | 5925.4 ps | +0.17 % | +0.99 % | 295.8 ps | ok |
| lumped_47p pad slew rise 20-80 | line | 7100.1 ps | 7041.5 ps | -0.83 % | -0.52 % | 355.0 ps | ok |
| lumped_47p pad slew fall 20-80 | line | 6719.3 ps | 6702.2 ps | -0.25 % | -0.22 % | 336.0 ps | ok |
| lumped_4p pad delay rise | line | 1732.2 ps | 1749.5 ps | +0.99 % | -0.11 % | 86.6 ps | ok |
| lumped_4p pad delay fall | line | 1456.3 ps | 1455.5 ps | -0.05 % | -0.85 % | 72.8 ps | ok |
| lumped_4p pad slew rise 20-80 | line | 719.0 ps | 703.9 ps | -2.10 % | -3.22 % | 35.9 ps | ok |
| lumped_4p pad slew fall 20-80 | line | 716.9 ps | 707.5 ps | -1.31 % | -3.99 % | 35.8 ps | ok |
| pulldown220_3p pad delay rise | pulldown | 1597.4 ps | 1598.0 ps | +0.04 % | -0.04 % | 79.9 ps | ok |
| pulldown220_3p pad delay fall | pulldown | 1063.4 ps | 1072.0 ps | +0.81 % | -1.25 % | 53.2 ps | ok |
| pulldown220_3p pad slew rise 20-80 | pulldown | 676.0 ps | 664.5 ps | -1.70 % | -3.12 % | 33.8 ps | ok |
| pulldown220_3p pad slew fall 20-80 | pulldown | 412.0 ps | 404.9 ps | -1.71 % | +4.77 % | 20.6 ps | ok |
| pulldown680_10p pad delay rise | pulldown_weak | 2371.9 ps | 2377.5 ps | +0.24 % | -0.38 % | 118.6 ps | ok |
| pulldown680_10p pad delay fall | pulldown_weak | 1786.4 ps | 1787.1 ps | +0.04 % | -0.10 % | 89.3 ps | ok |
| pulldown680_10p pad slew rise 20-80 | pulldown_weak | 1654.2 ps | 1633.2 ps | -1.27 % | -2.32 % | 82.7 ps | ok |
| pulldown680_10p pad slew fall 20-80 | pulldown_weak | 1227.1 ps | 1220.9 ps | -0.51 % | -0.51 % | 61.4 ps | ok |
| pullup470_3p pad delay rise | pullup | 1353.3 ps | 1340.9 ps | -0.91 % | -0.85 % | 67.7 ps | ok |
| pullup470_3p pad delay fall | pullup | 1369.4 ps | 1368.5 ps | -0.06 % | -1.50 % | 68.5 ps | ok |
| pullup470_3p pad slew rise 20-80 | pullup | 533.3 ps | 534.3 ps | +0.18 % | +2.54 % | 26.7 ps | ok |
| pullup470_3p pad slew fall 20-80 | pullup | 681.2 ps | 677.5 ps | -0.55 % | -5.11 % | 34.1 ps | ok |
| r50gnd_2p pad delay rise | std | 1352.3 ps | 1352.9 ps | +0.04 % | same | 67.6 ps | ok |
| r50gnd_2p pad delay fall | std | 826.3 ps | 833.3 ps | +0.84 % | same | 41.3 ps | ok |
| r50gnd_2p pad slew rise 20-80 | std | 475.2 ps | 474.9 ps | -0.06 % | same | 23.8 ps | ok |
| r50gnd_2p pad slew fall 20-80 | std | 334.5 ps | 344.0 ps | +2.83 % | same | 16.7 ps | ok |
| series100_33p far delay rise | line | 5801.9 ps | 5792.1 ps | -0.17 % | -0.33 % | 290.1 ps | ok |
| series100_33p far delay fall | line | 5356.7 ps | 5349.7 ps | -0.13 % | -0.67 % | 267.8 ps | ok |
| series100_33p far slew rise 20-80 | line | 8121.6 ps | 8091.3 ps | -0.37 % | -0.21 % | 406.1 ps | ok |
| series100_33p far slew fall 20-80 | line | 7558.1 ps | 7553.8 ps | -0.06 % | -0.04 % | 377.9 ps | ok |
| series47_line50_1n_22p rx delay rise | line | 6191.4 ps | 6179.5 ps | -0.19 % | -0.32 % | 309.6 ps | ok |
| series47_line50_1n_22p rx delay fall | line | 5877.2 ps | 5865.3 ps | -0.20 % | -0.54 % | 293.9 ps | ok |
| series47_line50_1n_22p rx slew rise 20-80 | line | 8081.9 ps | 8065.3 ps | -0.21 % | +0.53 % | 404.1 ps | ok |
| series47_line50_1n_22p rx slew fall 20-80 | line | 7076.7 ps | 7065.5 ps | -0.16 % | -0.05 % | 353.8 ps | ok |
| split220_4p pad delay rise | term100 | 1307.3 ps | 1301.6 ps | -0.43 % | -0.20 % | 65.4 ps | ok |
| split220_4p pad delay fall | term100 | 1168.6 ps | 1169.2 ps | +0.05 % | -0.68 % | 58.4 ps | ok |
| split220_4p pad slew rise 20-80 | term100 | 639.4 ps | 639.8 ps | +0.06 % | +3.05 % | 32.0 ps | ok |
| split220_4p pad slew fall 20-80 | term100 | 558.9 ps | 563.0 ps | +0.73 % | +6.82 % | 27.9 ps | ok |
| thevenin_100 term delay rise | term50 | 1039.3 ps | 1040.8 ps | +0.15 % | +0.91 % | 52.0 ps | ok |
| thevenin_100 term delay fall | term50 | 957.0 ps | 959.9 ps | +0.30 % | -0.88 % | 47.9 ps | ok |
| thevenin_100 term slew rise 20-80 | term50 | 528.5 ps | 526.1 ps | -0.47 % | +7.43 % | 26.4 ps | ok |
| thevenin_100 term slew fall 20-80 | term50 | 391.3 ps | 390.7 ps | -0.17 % | +18.00 % | 19.6 ps | ok |
| I-V driver high [Pullup] | - | -3.926 mA | -3.907 mA | -0.48 % | - | 0.1963 mA | ok |
| I-V driver low [Pulldown] | - | 11.37 mA | 11.32 mA | -0.43 % | - | 0.5686 mA | ok |
| I-V driver off [GND Clamp] [POWER Clamp] | - | -1.952 mA | -1.962 mA | +0.49 % | - | 0.09761 mA | ok |

Worst delay: +1.24 % (line65_1n_2p rx delay rise, line); with the std variant for every load it would be -4.77 % (lumped_1p pad delay fall).

Worst slew: +2.83 % (r50gnd_2p pad slew fall 20-80, std); with the std variant for every load it would be +18.06 % (line50_split100 rx slew fall 20-80).

### sg13g2_IOPadOut16mA, iovdd = 3.3 V nominal, min column

Rows beyond 80% of their limit (all other rows of this corner are within it):

none

### sg13g2_IOPadOut16mA, iovdd = 3.3 V nominal, max column

Rows beyond 80% of their limit (all other rows of this corner are within it):

Rule's choices:

- r50gnd_2p: variant std (R_th 50 Ohm to 0 V, |Z| 39.2 Ohm around 994 MHz)

| measure | variant | transistor | model | error | std variant | limit | verdict |
|---|---|---|---|---|---|---|---|
| r50gnd_2p pad slew fall 20-80 | std | 225.6 ps | 238.4 ps | +5.67 % | same | 11.3 ps | known gap (recorded +5.67 %) |

### sg13g2_IOPadOut30mA, iovdd = 1.8 V nominal, typ column

Rule's choices:

- line50_2n_47p: variant line (R_th open, |Z| 45.8 Ohm around 283 MHz)
- line50_5p: variant line (R_th open, |Z| 19.4 Ohm around 283 MHz)
- line50_series22_5p: variant line (R_th open, |Z| 34.7 Ohm around 283 MHz)
- line50_split100: variant term50 (R_th 50 Ohm to 0.9 V, |Z| 45.1 Ohm around 283 MHz)
- line65_1n_2p: variant line (R_th open, |Z| 67.6 Ohm around 283 MHz)
- lumped_10p: variant line (R_th open, |Z| 48.3 Ohm around 283 MHz)
- lumped_15p: variant line (R_th open, |Z| 32.2 Ohm around 283 MHz)
- lumped_1p: variant light (R_th open, |Z| 483 Ohm around 283 MHz)
- lumped_47p: variant line (R_th open, |Z| 10.3 Ohm around 283 MHz)
- lumped_4p: variant line (R_th open, |Z| 121 Ohm around 283 MHz)
- pulldown220_3p: variant pulldown (R_th 220 Ohm to 0 V, |Z| 126 Ohm around 283 MHz)
- pulldown680_10p: variant pulldown_weak (R_th 680 Ohm to 0 V, |Z| 48.1 Ohm around 283 MHz)
- pullup470_3p: variant pullup (R_th 470 Ohm to 1.8 V, |Z| 150 Ohm around 283 MHz)
- r50gnd_2p: variant std (R_th 50 Ohm to 0 V, |Z| 48.7 Ohm around 283 MHz)
- series100_33p: variant line (R_th open, |Z| 101 Ohm around 283 MHz)
- series47_line50_1n_22p: variant line (R_th open, |Z| 102 Ohm around 283 MHz)
- split220_4p: variant term100 (R_th 110 Ohm to 0.9 V, |Z| 78.6 Ohm around 283 MHz)
- thevenin_100: variant term50 (R_th 50 Ohm to 0.9 V, |Z| 48.2 Ohm around 283 MHz)
- pulldown1k_3p: variant pulldown_weak (R_th 1000 Ohm to 0 V, |Z| 158 Ohm around 283 MHz)

| measure | variant | transistor | model | error | std variant | limit | verdict |
|---|---|---|---|---|---|---|---|
| line50_2n_47p rx delay rise | line | 13847.9 ps | 13777.3 ps | -0.51 % | -0.52 % | 692.4 ps | ok |
| line50_2n_47p rx delay fall | line | 11503.6 ps | 11446.5 ps | -0.50 % | -0.60 % | 575.2 ps | ok |
| line50_2n_47p rx slew rise 20-80 | line | 16186.9 ps | 16311.6 ps | +0.77 % | +0.80 % | 809.3 ps | ok |
| line50_2n_47p rx slew fall 20-80 | line | 12821.5 ps | 12676.6 ps | -1.13 % | -1.15 % | 641.1 ps | ok |
| line50_5p rx delay rise | line | 5304.0 ps | 5292.9 ps | -0.21 % | -0.51 % | 265.2 ps | ok |
| line50_5p rx delay fall | line | 3579.8 ps | 3560.9 ps | -0.53 % | -1.30 % | 179.0 ps | ok |
| line50_5p rx slew rise 20-80 | line | 2783.5 ps | 2713.5 ps | -2.51 % | -3.67 % | 139.2 ps | ok |
| line50_5p rx slew fall 20-80 | line | 2423.4 ps | 2351.4 ps | -2.97 % | -4.38 % | 121.2 ps | ok |
| line50_series22_5p rx delay rise | line | 5341.5 ps | 5332.4 ps | -0.17 % | -0.69 % | 267.1 ps | ok |
| line50_series22_5p rx delay fall | line | 3681.8 ps | 3652.3 ps | -0.80 % | -2.42 % | 184.1 ps | ok |
| line50_series22_5p rx slew rise 20-80 | line | 2946.2 ps | 2872.6 ps | -2.50 % | -3.69 % | 147.3 ps | ok |
| line50_series22_5p rx slew fall 20-80 | line | 2510.9 ps | 2429.6 ps | -3.24 % | -3.62 % | 125.5 ps | ok |
| line50_split100 rx delay rise | term50 | 2506.5 ps | 2504.7 ps | -0.07 % | +1.24 % | 125.3 ps | ok |
| line50_split100 rx delay fall | term50 | 1997.7 ps | 1999.1 ps | +0.07 % | -0.71 % | 99.9 ps | ok |
| line50_split100 rx slew rise 20-80 | term50 | 1781.8 ps | 1777.9 ps | -0.22 % | +2.53 % | 89.1 ps | ok |
| line50_split100 rx slew fall 20-80 | term50 | 1147.3 ps | 1166.6 ps | +1.69 % | +21.00 % | 57.4 ps | ok |
| line65_1n_2p rx delay rise | line | 5738.7 ps | 5735.4 ps | -0.06 % | -0.35 % | 286.9 ps | ok |
| line65_1n_2p rx delay fall | line | 3945.5 ps | 3958.0 ps | +0.32 % | -0.72 % | 197.3 ps | ok |
| line65_1n_2p rx slew rise 20-80 | line | 3043.0 ps | 2955.6 ps | -2.88 % | -3.96 % | 152.2 ps | ok |
| line65_1n_2p rx slew fall 20-80 | line | 2530.7 ps | 2442.7 ps | -3.48 % | -3.89 % | 126.5 ps | ok |
| lumped_10p pad delay rise | line | 4612.0 ps | 4605.8 ps | -0.14 % | -0.53 % | 230.6 ps | ok |
| lumped_10p pad delay fall | line | 3025.4 ps | 3011.0 ps | -0.48 % | -1.80 % | 151.3 ps | ok |
| lumped_10p pad slew rise 20-80 | line | 2042.2 ps | 1994.2 ps | -2.35 % | -4.06 % | 102.1 ps | ok |
| lumped_10p pad slew fall 20-80 | line | 1852.6 ps | 1787.3 ps | -3.53 % | -6.50 % | 92.6 ps | ok |
| lumped_15p pad delay rise | line | 5304.2 ps | 5287.3 ps | -0.32 % | -0.57 % | 265.2 ps | ok |
| lumped_15p pad delay fall | line | 3544.2 ps | 3522.8 ps | -0.60 % | -0.56 % | 177.2 ps | ok |
| lumped_15p pad slew rise 20-80 | line | 2864.7 ps | 2791.5 ps | -2.56 % | -3.54 % | 143.2 ps | ok |
| lumped_15p pad slew fall 20-80 | line | 2474.6 ps | 2394.5 ps | -3.24 % | -4.63 % | 123.7 ps | ok |
| lumped_1p pad delay rise | light | 2990.2 ps | 2996.4 ps | +0.21 % | -0.17 % | 149.5 ps | ok |
| lumped_1p pad delay fall | light | 1908.8 ps | 1908.7 ps | -0.01 % | -10.91 % | 95.4 ps | ok |
| lumped_1p pad slew rise 20-80 | light | 583.7 ps | 582.2 ps | -0.25 % | -5.57 % | 29.2 ps | ok |
| lumped_1p pad slew fall 20-80 | light | 764.0 ps | 764.0 ps | -0.01 % | -25.19 % | 38.2 ps | ok |
| lumped_47p pad delay rise | line | 9542.0 ps | 9472.9 ps | -0.72 % | -0.48 % | 477.1 ps | ok |
| lumped_47p pad delay fall | line | 6878.6 ps | 6832.2 ps | -0.67 % | +1.05 % | 343.9 ps | ok |
| lumped_47p pad slew rise 20-80 | line | 8332.5 ps | 8206.5 ps | -1.51 % | -1.55 % | 416.6 ps | ok |
| lumped_47p pad slew fall 20-80 | line | 6911.8 ps | 6805.9 ps | -1.53 % | -1.61 % | 345.6 ps | ok |
| lumped_4p pad delay rise | line | 3680.3 ps | 3681.4 ps | +0.03 % | -0.45 % | 184.0 ps | ok |
| lumped_4p pad delay fall | line | 2339.8 ps | 2324.5 ps | -0.65 % | -5.52 % | 117.0 ps | ok |
| lumped_4p pad slew rise 20-80 | line | 1091.8 ps | 1078.5 ps | -1.22 % | -4.51 % | 54.6 ps | ok |
| lumped_4p pad slew fall 20-80 | line | 1154.0 ps | 1110.1 ps | -3.80 % | -13.08 % | 57.7 ps | ok |
| pulldown220_3p pad delay rise | pulldown | 3621.9 ps | 3620.0 ps | -0.05 % | -0.55 % | 181.1 ps | ok |
| pulldown220_3p pad delay fall | pulldown | 1518.3 ps | 1467.4 ps | -3.36 % | -4.58 % | 75.9 ps | ok |
| pulldown220_3p pad slew rise 20-80 | pulldown | 1431.1 ps | 1411.6 ps | -1.36 % | -5.57 % | 71.6 ps | ok |
| pulldown220_3p pad slew fall 20-80 | pulldown | 787.7 ps | 783.7 ps | -0.51 % | -0.23 % | 39.4 ps | ok |
| pulldown680_10p pad delay rise | pulldown_weak | 4644.6 ps | 4638.3 ps | -0.13 % | -0.54 % | 232.2 ps | ok |
| pulldown680_10p pad delay fall | pulldown_weak | 2609.6 ps | 2640.3 ps | +1.17 % | -2.48 % | 130.5 ps | ok |
| pulldown680_10p pad slew rise 20-80 | pulldown_weak | 2270.0 ps | 2213.7 ps | -2.48 % | -4.25 % | 113.5 ps | ok |
| pulldown680_10p pad slew fall 20-80 | pulldown_weak | 1566.9 ps | 1565.3 ps | -0.10 % | -1.84 % | 78.3 ps | ok |
| pullup470_3p pad delay rise | pullup | 2604.2 ps | 2565.0 ps | -1.50 % | -2.11 % | 130.2 ps | ok |
| pullup470_3p pad delay fall | pullup | 2295.7 ps | 2296.0 ps | +0.01 % | -6.42 % | 114.8 ps | ok |
| pullup470_3p pad slew rise 20-80 | pullup | 1096.3 ps | 1120.4 ps | +2.20 % | +5.28 % | 54.8 ps | ok |
| pullup470_3p pad slew fall 20-80 | pullup | 1249.1 ps | 1229.2 ps | -1.59 % | -13.95 % | 62.5 ps | ok |
| r50gnd_2p pad delay rise | std | 3243.3 ps | 3243.1 ps | -0.01 % | same | 162.2 ps | ok |
| r50gnd_2p pad delay fall | std | 1104.5 ps | 1111.1 ps | +0.60 % | same | 55.2 ps | ok |
| r50gnd_2p pad slew rise 20-80 | std | 1277.0 ps | 1276.9 ps | -0.01 % | same | 63.8 ps | ok |
| r50gnd_2p pad slew fall 20-80 | std | 926.7 ps | 931.7 ps | +0.54 % | same | 46.3 ps | ok |
| series100_33p far delay rise | line | 8205.7 ps | 8172.5 ps | -0.41 % | -1.00 % | 410.3 ps | ok |
| series100_33p far delay fall | line | 6373.9 ps | 6327.1 ps | -0.73 % | -2.48 % | 318.7 ps | ok |
| series100_33p far slew rise 20-80 | line | 8164.3 ps | 8092.9 ps | -0.87 % | -1.01 % | 408.2 ps | ok |
| series100_33p far slew fall 20-80 | line | 7413.0 ps | 7365.4 ps | -0.64 % | -0.60 % | 370.6 ps | ok |
| series47_line50_1n_22p rx delay rise | line | 8817.7 ps | 8781.6 ps | -0.41 % | -1.03 % | 440.9 ps | ok |
| series47_line50_1n_22p rx delay fall | line | 6829.0 ps | 6784.6 ps | -0.65 % | -2.12 % | 341.5 ps | ok |
| series47_line50_1n_22p rx slew rise 20-80 | line | 8702.5 ps | 8606.5 ps | -1.10 % | -0.95 % | 435.1 ps | ok |
| series47_line50_1n_22p rx slew fall 20-80 | line | 7187.3 ps | 7096.6 ps | -1.26 % | -1.26 % | 359.4 ps | ok |
| split220_4p pad delay rise | term100 | 2588.7 ps | 2579.7 ps | -0.35 % | -0.64 % | 129.4 ps | ok |
| split220_4p pad delay fall | term100 | 1801.5 ps | 1786.8 ps | -0.82 % | -3.19 % | 90.1 ps | ok |
| split220_4p pad slew rise 20-80 | term100 | 1684.1 ps | 1685.8 ps | +0.10 % | +2.89 % | 84.2 ps | ok |
| split220_4p pad slew fall 20-80 | term100 | 1106.9 ps | 1076.3 ps | -2.77 % | +6.67 % | 55.3 ps | ok |
| thevenin_100 term delay rise | term50 | 2033.3 ps | 2035.1 ps | +0.09 % | +1.22 % | 101.7 ps | ok |
| thevenin_100 term delay fall | term50 | 1505.7 ps | 1510.2 ps | +0.30 % | -1.02 % | 75.3 ps | ok |
| thevenin_100 term slew rise 20-80 | term50 | 1757.9 ps | 1754.6 ps | -0.18 % | +2.61 % | 87.9 ps | ok |
| thevenin_100 term slew fall 20-80 | term50 | 1053.6 ps | 1051.6 ps | -0.19 % | +18.29 % | 52.7 ps | ok |
| I-V driver high [Pullup] | - | 1.813 mA | 1.82 mA | +0.37 % | - | 0.09066 mA | ok |
| I-V driver low [Pulldown] | - | -0.5208 mA | -0.5268 mA | +1.15 % | - | 0.05 mA | ok |
| I-V driver off [GND Clamp] [POWER Clamp] | - | -7.183 mA | -7.215 mA | +0.45 % | - | 0.3591 mA | ok |
| pulldown1k_3p pad delay rise | pulldown_weak | 3535.7 ps | 3537.2 ps | +0.04 % | -0.50 % | 176.8 ps | ok |
| pulldown1k_3p pad delay fall | pulldown_weak | 2007.1 ps | 1957.5 ps | -2.47 % | -7.06 % | 100.4 ps | ok |
| pulldown1k_3p pad slew rise 20-80 | pulldown_weak | 1040.7 ps | 1028.2 ps | -1.20 % | -5.06 % | 52.0 ps | ok |
| pulldown1k_3p pad slew fall 20-80 | pulldown_weak | 932.4 ps | 883.8 ps | -5.21 % | -9.88 % | 46.6 ps | known gap (recorded -5.21 %) |

Worst delay: -3.36 % (pulldown220_3p pad delay fall, pulldown); with the std variant for every load it would be -10.91 % (lumped_1p pad delay fall).

Worst slew: -5.21 % (pulldown1k_3p pad slew fall 20-80, pulldown_weak); with the std variant for every load it would be -25.19 % (lumped_1p pad slew fall 20-80).

### sg13g2_IOPadOut30mA, iovdd = 1.8 V nominal, min column

Rows beyond 80% of their limit (all other rows of this corner are within it):

Rule's choices:

- line65_1n_2p: variant line (R_th open, |Z| 26.5 Ohm around 181 MHz)
- lumped_10p: variant line (R_th open, |Z| 75.6 Ohm around 181 MHz)
- pullup470_3p: variant pullup (R_th 470 Ohm to 1.62 V, |Z| 216 Ohm around 181 MHz)
- pulldown1k_3p: variant light (R_th 1000 Ohm to 0 V, |Z| 242 Ohm around 181 MHz)

| measure | variant | transistor | model | error | std variant | limit | verdict |
|---|---|---|---|---|---|---|---|
| line65_1n_2p rx slew fall 20-80 | line | 4996.8 ps | 4785.8 ps | -4.22 % | - | 249.8 ps | ok |
| lumped_10p pad slew fall 20-80 | line | 3234.4 ps | 3102.0 ps | -4.09 % | - | 161.7 ps | ok |
| pullup470_3p pad slew fall 20-80 | pullup | 2289.5 ps | 2193.7 ps | -4.19 % | - | 114.5 ps | ok |
| pulldown1k_3p pad delay fall | light | 3236.1 ps | 3402.5 ps | +5.14 % | - | 161.8 ps | known gap (recorded +5.14 %) |
| pulldown1k_3p pad slew fall 20-80 | light | 1457.1 ps | 1549.0 ps | +6.31 % | - | 72.9 ps | known gap (recorded +6.31 %) |

### sg13g2_IOPadOut30mA, iovdd = 1.8 V nominal, max column

Rows beyond 80% of their limit (all other rows of this corner are within it):

Rule's choices:

- line50_2n_47p: variant line (R_th open, |Z| 43.1 Ohm around 398 MHz)

| measure | variant | transistor | model | error | std variant | limit | verdict |
|---|---|---|---|---|---|---|---|
| line50_2n_47p rx slew rise 20-80 | line | 9487.9 ps | 9895.3 ps | +4.29 % | - | 474.4 ps | ok |

### sg13g2_IOPadOut30mA, iovdd = 2.5 V nominal, typ column

Rule's choices:

- line50_2n_47p: variant line (R_th open, |Z| 46.1 Ohm around 360 MHz)
- lumped_47p: variant line (R_th open, |Z| 8.08 Ohm around 360 MHz)
- series100_33p: variant line (R_th open, |Z| 101 Ohm around 360 MHz)
- series47_line50_1n_22p: variant line (R_th open, |Z| 91.9 Ohm around 360 MHz)
- line65_1n_2p: variant line (R_th open, |Z| 45.4 Ohm around 360 MHz)
- line50_split100: variant term50 (R_th 50 Ohm to 1.25 V, |Z| 53.9 Ohm around 360 MHz)
- split220_4p: variant term100 (R_th 110 Ohm to 1.25 V, |Z| 69.4 Ohm around 360 MHz)
- lumped_1p: variant light (R_th open, |Z| 380 Ohm around 360 MHz)
- pulldown220_3p: variant pulldown (R_th 220 Ohm to 0 V, |Z| 107 Ohm around 360 MHz)
- pulldown680_10p: variant pulldown_weak (R_th 680 Ohm to 0 V, |Z| 37.9 Ohm around 360 MHz)
- pullup470_3p: variant pullup (R_th 470 Ohm to 2.5 V, |Z| 121 Ohm around 360 MHz)
- r50gnd_2p: variant std (R_th 50 Ohm to 0 V, |Z| 47.9 Ohm around 360 MHz)

| measure | variant | transistor | model | error | std variant | limit | verdict |
|---|---|---|---|---|---|---|---|
| line50_2n_47p rx delay rise | line | 10223.9 ps | 10210.9 ps | -0.13 % | -0.18 % | 511.2 ps | ok |
| line50_2n_47p rx delay fall | line | 6570.9 ps | 6573.9 ps | +0.05 % | +0.02 % | 328.5 ps | ok |
| line50_2n_47p rx slew rise 20-80 | line | 8280.0 ps | 8204.3 ps | -0.92 % | -0.97 % | 414.0 ps | ok |
| line50_2n_47p rx slew fall 20-80 | line | 7489.1 ps | 7417.6 ps | -0.95 % | -0.97 % | 374.5 ps | ok |
| lumped_47p pad delay rise | line | 5972.2 ps | 5938.4 ps | -0.57 % | -0.33 % | 298.6 ps | ok |
| lumped_47p pad delay fall | line | 4692.1 ps | 4667.6 ps | -0.52 % | +2.19 % | 234.6 ps | ok |
| lumped_47p pad slew rise 20-80 | line | 5216.9 ps | 5135.8 ps | -1.55 % | -1.61 % | 260.8 ps | ok |
| lumped_47p pad slew fall 20-80 | line | 4546.6 ps | 4490.2 ps | -1.24 % | -1.36 % | 227.3 ps | ok |
| series100_33p far delay rise | line | 5848.4 ps | 5826.3 ps | -0.38 % | -0.66 % | 292.4 ps | ok |
| series100_33p far delay fall | line | 5011.1 ps | 4990.9 ps | -0.40 % | -1.96 % | 250.6 ps | ok |
| series100_33p far slew rise 20-80 | line | 6908.3 ps | 6883.6 ps | -0.36 % | -0.46 % | 345.4 ps | ok |
| series100_33p far slew fall 20-80 | line | 6387.1 ps | 6374.0 ps | -0.21 % | -0.20 % | 319.4 ps | ok |
| series47_line50_1n_22p rx delay rise | line | 6209.1 ps | 6201.7 ps | -0.12 % | -0.26 % | 310.5 ps | ok |
| series47_line50_1n_22p rx delay fall | line | 5062.4 ps | 5077.1 ps | +0.29 % | -0.12 % | 253.1 ps | ok |
| series47_line50_1n_22p rx slew rise 20-80 | line | 6039.9 ps | 6003.1 ps | -0.61 % | -0.67 % | 302.0 ps | ok |
| series47_line50_1n_22p rx slew fall 20-80 | line | 5103.9 ps | 5095.5 ps | -0.17 % | +0.20 % | 255.2 ps | ok |
| line65_1n_2p rx delay rise | line | 3432.8 ps | 3431.3 ps | -0.04 % | -0.16 % | 171.6 ps | ok |
| line65_1n_2p rx delay fall | line | 2768.5 ps | 2770.5 ps | +0.07 % | -1.40 % | 138.4 ps | ok |
| line65_1n_2p rx slew rise 20-80 | line | 1907.0 ps | 1893.9 ps | -0.69 % | -0.91 % | 95.4 ps | ok |
| line65_1n_2p rx slew fall 20-80 | line | 1406.4 ps | 1406.3 ps | -0.01 % | -1.26 % | 70.3 ps | ok |
| line50_split100 rx delay rise | term50 | 1951.4 ps | 1950.4 ps | -0.05 % | -0.10 % | 97.6 ps | ok |
| line50_split100 rx delay fall | term50 | 1736.9 ps | 1736.9 ps | +0.00 % | -2.09 % | 86.8 ps | ok |
| line50_split100 rx slew rise 20-80 | term50 | 1206.1 ps | 1202.2 ps | -0.32 % | +4.50 % | 60.3 ps | ok |
| line50_split100 rx slew fall 20-80 | term50 | 789.2 ps | 797.6 ps | +1.07 % | +29.16 % | 39.5 ps | ok |
| split220_4p pad delay rise | term100 | 1852.5 ps | 1844.3 ps | -0.44 % | -1.10 % | 92.6 ps | ok |
| split220_4p pad delay fall | term100 | 1478.2 ps | 1471.9 ps | -0.43 % | -3.47 % | 73.9 ps | ok |
| split220_4p pad slew rise 20-80 | term100 | 964.8 ps | 965.3 ps | +0.05 % | +6.02 % | 48.2 ps | ok |
| split220_4p pad slew fall 20-80 | term100 | 822.5 ps | 805.8 ps | -2.02 % | +4.06 % | 41.1 ps | ok |
| lumped_1p pad delay rise | light | 1924.7 ps | 1928.6 ps | +0.20 % | +0.03 % | 96.2 ps | ok |
| lumped_1p pad delay fall | light | 1463.0 ps | 1463.0 ps | +0.00 % | -9.84 % | 73.1 ps | ok |
| lumped_1p pad slew rise 20-80 | light | 396.4 ps | 394.4 ps | -0.52 % | -1.95 % | 19.8 ps | ok |
| lumped_1p pad slew fall 20-80 | light | 616.8 ps | 616.8 ps | -0.00 % | -25.14 % | 30.8 ps | ok |
| pulldown220_3p pad delay rise | pulldown | 2342.9 ps | 2342.0 ps | -0.04 % | -0.27 % | 117.1 ps | ok |
| pulldown220_3p pad delay fall | pulldown | 1318.6 ps | 1279.1 ps | -3.00 % | -5.19 % | 65.9 ps | ok |
| pulldown220_3p pad slew rise 20-80 | pulldown | 843.6 ps | 832.2 ps | -1.35 % | -3.42 % | 42.2 ps | ok |
| pulldown220_3p pad slew fall 20-80 | pulldown | 609.8 ps | 595.6 ps | -2.33 % | -2.65 % | 30.5 ps | ok |
| pulldown680_10p pad delay rise | pulldown_weak | 2990.0 ps | 2983.2 ps | -0.23 % | -0.19 % | 149.5 ps | ok |
| pulldown680_10p pad delay fall | pulldown_weak | 2016.6 ps | 2057.9 ps | +2.05 % | -1.20 % | 100.8 ps | ok |
| pulldown680_10p pad slew rise 20-80 | pulldown_weak | 1387.9 ps | 1353.1 ps | -2.51 % | -3.25 % | 69.4 ps | ok |
| pulldown680_10p pad slew fall 20-80 | pulldown_weak | 1163.9 ps | 1167.5 ps | +0.31 % | -2.05 % | 58.2 ps | ok |
| pullup470_3p pad delay rise | pullup | 1884.3 ps | 1862.1 ps | -1.18 % | -1.91 % | 94.2 ps | ok |
| pullup470_3p pad delay fall | pullup | 1709.7 ps | 1710.5 ps | +0.05 % | -5.35 % | 85.5 ps | ok |
| pullup470_3p pad slew rise 20-80 | pullup | 678.5 ps | 686.0 ps | +1.11 % | +6.48 % | 33.9 ps | ok |
| pullup470_3p pad slew fall 20-80 | pullup | 892.0 ps | 886.5 ps | -0.62 % | -12.88 % | 44.6 ps | ok |
| r50gnd_2p pad delay rise | std | 2211.8 ps | 2212.9 ps | +0.05 % | same | 110.6 ps | ok |
| r50gnd_2p pad delay fall | std | 947.6 ps | 953.9 ps | +0.66 % | same | 47.4 ps | ok |
| r50gnd_2p pad slew rise 20-80 | std | 963.9 ps | 963.4 ps | -0.06 % | same | 48.2 ps | ok |
| r50gnd_2p pad slew fall 20-80 | std | 613.0 ps | 620.2 ps | +1.17 % | same | 30.7 ps | ok |
| I-V driver high [Pullup] | - | 7.085 mA | 7.119 mA | +0.48 % | - | 0.3543 mA | ok |
| I-V driver low [Pulldown] | - | -1.924 mA | -1.934 mA | +0.50 % | - | 0.09621 mA | ok |
| I-V driver off [GND Clamp] [POWER Clamp] | - | -1.745 mA | -1.754 mA | +0.53 % | - | 0.08726 mA | ok |

Worst delay: -3.00 % (pulldown220_3p pad delay fall, pulldown); with the std variant for every load it would be -9.84 % (lumped_1p pad delay fall).

Worst slew: -2.51 % (pulldown680_10p pad slew rise 20-80, pulldown_weak); with the std variant for every load it would be +29.16 % (line50_split100 rx slew fall 20-80).

### sg13g2_IOPadOut30mA, iovdd = 2.5 V nominal, min column

Rows beyond 80% of their limit (all other rows of this corner are within it):

Rule's choices:

- pulldown1k_3p: variant pulldown_weak (R_th 1000 Ohm to 0 V, |Z| 185 Ohm around 241 MHz)

| measure | variant | transistor | model | error | std variant | limit | verdict |
|---|---|---|---|---|---|---|---|
| pulldown1k_3p pad slew fall 20-80 | pulldown_weak | 1092.5 ps | 1032.0 ps | -5.54 % | - | 54.6 ps | known gap (recorded -5.54 %) |

### sg13g2_IOPadOut30mA, iovdd = 2.5 V nominal, max column

Rows beyond 80% of their limit (all other rows of this corner are within it):

none

### sg13g2_IOPadOut30mA, iovdd = 3.3 V nominal, typ column

Rule's choices:

- line50_2n_47p: variant line (R_th open, |Z| 43 Ohm around 417 MHz)
- line50_5p: variant line (R_th open, |Z| 51 Ohm around 417 MHz)
- line50_series22_5p: variant line (R_th open, |Z| 75.2 Ohm around 417 MHz)
- line50_split100: variant term50 (R_th 50 Ohm to 1.65 V, |Z| 59.8 Ohm around 417 MHz)
- line65_1n_2p: variant line (R_th open, |Z| 50.5 Ohm around 417 MHz)
- lumped_10p: variant line (R_th open, |Z| 32.8 Ohm around 417 MHz)
- lumped_15p: variant line (R_th open, |Z| 21.8 Ohm around 417 MHz)
- lumped_1p: variant light (R_th open, |Z| 328 Ohm around 417 MHz)
- lumped_47p: variant line (R_th open, |Z| 6.97 Ohm around 417 MHz)
- lumped_4p: variant line (R_th open, |Z| 81.9 Ohm around 417 MHz)
- pulldown220_3p: variant pulldown (R_th 220 Ohm to 0 V, |Z| 95.5 Ohm around 417 MHz)
- pulldown680_10p: variant pulldown_weak (R_th 680 Ohm to 0 V, |Z| 32.7 Ohm around 417 MHz)
- pullup470_3p: variant pullup (R_th 470 Ohm to 3.3 V, |Z| 106 Ohm around 417 MHz)
- r50gnd_2p: variant std (R_th 50 Ohm to 0 V, |Z| 47.3 Ohm around 417 MHz)
- series100_33p: variant line (R_th open, |Z| 101 Ohm around 417 MHz)
- series47_line50_1n_22p: variant line (R_th open, |Z| 120 Ohm around 417 MHz)
- split220_4p: variant term100 (R_th 110 Ohm to 1.65 V, |Z| 63.6 Ohm around 417 MHz)
- thevenin_100: variant term50 (R_th 50 Ohm to 1.65 V, |Z| 46.3 Ohm around 417 MHz)

| measure | variant | transistor | model | error | std variant | limit | verdict |
|---|---|---|---|---|---|---|---|
| line50_2n_47p rx delay rise | line | 5977.3 ps | 5978.8 ps | +0.03 % | +0.01 % | 298.9 ps | ok |
| line50_2n_47p rx delay fall | line | 5613.6 ps | 5614.6 ps | +0.02 % | +0.01 % | 280.7 ps | ok |
| line50_2n_47p rx slew rise 20-80 | line | 6672.1 ps | 6608.3 ps | -0.96 % | -1.00 % | 333.6 ps | ok |
| line50_2n_47p rx slew fall 20-80 | line | 6450.7 ps | 6401.9 ps | -0.76 % | -0.77 % | 322.5 ps | ok |
| line50_5p rx delay rise | line | 2589.9 ps | 2590.5 ps | +0.02 % | +0.01 % | 129.5 ps | ok |
| line50_5p rx delay fall | line | 2344.4 ps | 2344.1 ps | -0.01 % | +0.30 % | 117.2 ps | ok |
| line50_5p rx slew rise 20-80 | line | 1233.7 ps | 1218.8 ps | -1.21 % | -1.30 % | 61.7 ps | ok |
| line50_5p rx slew fall 20-80 | line | 1225.1 ps | 1210.5 ps | -1.20 % | -1.41 % | 61.3 ps | ok |
| line50_series22_5p rx delay rise | line | 2632.9 ps | 2624.6 ps | -0.31 % | -0.19 % | 131.6 ps | ok |
| line50_series22_5p rx delay fall | line | 2454.0 ps | 2461.9 ps | +0.32 % | -1.30 % | 122.7 ps | ok |
| line50_series22_5p rx slew rise 20-80 | line | 1413.2 ps | 1386.3 ps | -1.91 % | -2.07 % | 70.7 ps | ok |
| line50_series22_5p rx slew fall 20-80 | line | 1318.7 ps | 1297.7 ps | -1.59 % | -1.71 % | 65.9 ps | ok |
| line50_split100 rx delay rise | term50 | 1741.5 ps | 1741.4 ps | -0.01 % | -0.28 % | 87.1 ps | ok |
| line50_split100 rx delay fall | term50 | 1736.2 ps | 1736.4 ps | +0.01 % | -2.25 % | 86.8 ps | ok |
| line50_split100 rx slew rise 20-80 | term50 | 725.0 ps | 723.2 ps | -0.26 % | +13.92 % | 36.3 ps | ok |
| line50_split100 rx slew fall 20-80 | term50 | 657.5 ps | 658.0 ps | +0.08 % | +17.06 % | 32.9 ps | ok |
| line65_1n_2p rx delay rise | line | 2797.2 ps | 2793.4 ps | -0.14 % | -0.09 % | 139.9 ps | ok |
| line65_1n_2p rx delay fall | line | 2553.1 ps | 2551.0 ps | -0.08 % | -1.26 % | 127.7 ps | ok |
| line65_1n_2p rx slew rise 20-80 | line | 761.6 ps | 754.3 ps | -0.96 % | -0.58 % | 38.1 ps | ok |
| line65_1n_2p rx slew fall 20-80 | line | 908.4 ps | 916.0 ps | +0.84 % | -1.47 % | 45.4 ps | ok |
| lumped_10p pad delay rise | line | 2332.7 ps | 2332.5 ps | -0.01 % | +0.09 % | 116.6 ps | ok |
| lumped_10p pad delay fall | line | 1985.4 ps | 1983.6 ps | -0.09 % | +0.18 % | 99.3 ps | ok |
| lumped_10p pad slew rise 20-80 | line | 1014.0 ps | 992.6 ps | -2.11 % | -2.46 % | 50.7 ps | ok |
| lumped_10p pad slew fall 20-80 | line | 1087.5 ps | 1069.5 ps | -1.66 % | -5.33 % | 54.4 ps | ok |
| lumped_15p pad delay rise | line | 2651.2 ps | 2652.2 ps | +0.04 % | +0.05 % | 132.6 ps | ok |
| lumped_15p pad delay fall | line | 2257.7 ps | 2253.6 ps | -0.18 % | +1.34 % | 112.9 ps | ok |
| lumped_15p pad slew rise 20-80 | line | 1382.1 ps | 1349.3 ps | -2.37 % | -2.57 % | 69.1 ps | ok |
| lumped_15p pad slew fall 20-80 | line | 1386.0 ps | 1359.2 ps | -1.93 % | -3.83 % | 69.3 ps | ok |
| lumped_1p pad delay rise | light | 1518.7 ps | 1525.1 ps | +0.42 % | +0.02 % | 75.9 ps | ok |
| lumped_1p pad delay fall | light | 1387.0 ps | 1387.0 ps | +0.00 % | -8.34 % | 69.3 ps | ok |
| lumped_1p pad slew rise 20-80 | light | 304.7 ps | 307.6 ps | +0.96 % | +1.58 % | 15.2 ps | ok |
| lumped_1p pad slew fall 20-80 | light | 553.9 ps | 554.2 ps | +0.04 % | -24.09 % | 27.7 ps | ok |
| lumped_47p pad delay rise | line | 4515.0 ps | 4510.2 ps | -0.11 % | -0.15 % | 225.7 ps | ok |
| lumped_47p pad delay fall | line | 3961.3 ps | 3947.7 ps | -0.34 % | +2.70 % | 198.1 ps | ok |
| lumped_47p pad slew rise 20-80 | line | 3877.1 ps | 3814.7 ps | -1.61 % | -1.62 % | 193.9 ps | ok |
| lumped_47p pad slew fall 20-80 | line | 3647.0 ps | 3605.9 ps | -1.13 % | -1.27 % | 182.4 ps | ok |
| lumped_4p pad delay rise | line | 1876.7 ps | 1874.4 ps | -0.12 % | +0.13 % | 93.8 ps | ok |
| lumped_4p pad delay fall | line | 1616.5 ps | 1610.4 ps | -0.37 % | -3.50 % | 80.8 ps | ok |
| lumped_4p pad slew rise 20-80 | line | 577.3 ps | 567.5 ps | -1.69 % | -1.39 % | 28.9 ps | ok |
| lumped_4p pad slew fall 20-80 | line | 744.9 ps | 734.6 ps | -1.38 % | -11.09 % | 37.2 ps | ok |
| pulldown220_3p pad delay rise | pulldown | 1832.8 ps | 1837.2 ps | +0.24 % | -0.01 % | 91.6 ps | ok |
| pulldown220_3p pad delay fall | pulldown | 1313.4 ps | 1285.6 ps | -2.11 % | -4.51 % | 65.7 ps | ok |
| pulldown220_3p pad slew rise 20-80 | pulldown | 626.0 ps | 623.1 ps | -0.47 % | -1.73 % | 31.3 ps | ok |
| pulldown220_3p pad slew fall 20-80 | pulldown | 549.3 ps | 534.8 ps | -2.65 % | -4.44 % | 27.5 ps | ok |
| pulldown680_10p pad delay rise | pulldown_weak | 2336.3 ps | 2336.6 ps | +0.01 % | +0.09 % | 116.8 ps | ok |
| pulldown680_10p pad delay fall | pulldown_weak | 1860.2 ps | 1897.2 ps | +1.99 % | -0.39 % | 93.0 ps | ok |
| pulldown680_10p pad slew rise 20-80 | pulldown_weak | 1049.2 ps | 1026.4 ps | -2.18 % | -2.53 % | 52.5 ps | ok |
| pulldown680_10p pad slew fall 20-80 | pulldown_weak | 993.4 ps | 999.2 ps | +0.58 % | -2.05 % | 49.7 ps | ok |
| pullup470_3p pad delay rise | pullup | 1563.2 ps | 1548.4 ps | -0.94 % | -1.56 % | 78.2 ps | ok |
| pullup470_3p pad delay fall | pullup | 1580.0 ps | 1580.2 ps | +0.02 % | -4.33 % | 79.0 ps | ok |
| pullup470_3p pad slew rise 20-80 | pullup | 504.8 ps | 506.8 ps | +0.40 % | +7.16 % | 25.2 ps | ok |
| pullup470_3p pad slew fall 20-80 | pullup | 756.1 ps | 754.0 ps | -0.27 % | -11.66 % | 37.8 ps | ok |
| r50gnd_2p pad delay rise | std | 1797.6 ps | 1799.3 ps | +0.09 % | same | 89.9 ps | ok |
| r50gnd_2p pad delay fall | std | 985.5 ps | 990.8 ps | +0.54 % | same | 49.3 ps | ok |
| r50gnd_2p pad slew rise 20-80 | std | 813.8 ps | 811.6 ps | -0.27 % | same | 40.7 ps | ok |
| r50gnd_2p pad slew fall 20-80 | std | 489.8 ps | 498.3 ps | +1.74 % | same | 24.5 ps | ok |
| series100_33p far delay rise | line | 4962.6 ps | 4948.0 ps | -0.30 % | -0.33 % | 248.1 ps | ok |
| series100_33p far delay fall | line | 4617.9 ps | 4608.5 ps | -0.20 % | -1.58 % | 230.9 ps | ok |
| series100_33p far slew rise 20-80 | line | 6351.6 ps | 6340.2 ps | -0.18 % | -0.22 % | 317.6 ps | ok |
| series100_33p far slew fall 20-80 | line | 6005.2 ps | 6000.3 ps | -0.08 % | -0.08 % | 300.3 ps | ok |
| series47_line50_1n_22p rx delay rise | line | 4286.5 ps | 4276.2 ps | -0.24 % | -0.25 % | 214.3 ps | ok |
| series47_line50_1n_22p rx delay fall | line | 3984.9 ps | 3978.0 ps | -0.17 % | -1.87 % | 199.2 ps | ok |
| series47_line50_1n_22p rx slew rise 20-80 | line | 4536.7 ps | 4515.9 ps | -0.46 % | -0.58 % | 226.8 ps | ok |
| series47_line50_1n_22p rx slew fall 20-80 | line | 4112.1 ps | 4093.4 ps | -0.45 % | -0.52 % | 205.6 ps | ok |
| split220_4p pad delay rise | term100 | 1545.7 ps | 1536.4 ps | -0.60 % | -1.08 % | 77.3 ps | ok |
| split220_4p pad delay fall | term100 | 1432.5 ps | 1429.7 ps | -0.19 % | -2.99 % | 71.6 ps | ok |
| split220_4p pad slew rise 20-80 | term100 | 687.0 ps | 684.8 ps | -0.31 % | +7.83 % | 34.3 ps | ok |
| split220_4p pad slew fall 20-80 | term100 | 711.3 ps | 701.6 ps | -1.36 % | +2.43 % | 35.6 ps | ok |
| thevenin_100 term delay rise | term50 | 1263.3 ps | 1266.8 ps | +0.27 % | -0.05 % | 63.2 ps | ok |
| thevenin_100 term delay fall | term50 | 1242.1 ps | 1246.6 ps | +0.36 % | -2.62 % | 62.1 ps | ok |
| thevenin_100 term slew rise 20-80 | term50 | 718.0 ps | 711.8 ps | -0.86 % | +11.00 % | 35.9 ps | ok |
| thevenin_100 term slew fall 20-80 | term50 | 660.5 ps | 657.0 ps | -0.54 % | +15.77 % | 33.0 ps | ok |
| I-V driver high [Pullup] | - | 8.313 mA | 8.355 mA | +0.50 % | - | 0.4157 mA | ok |
| I-V driver low [Pulldown] | - | 19.16 mA | 19.06 mA | -0.50 % | - | 0.9579 mA | ok |
| I-V driver off [GND Clamp] [POWER Clamp] | - | -1.745 mA | -1.754 mA | +0.53 % | - | 0.08726 mA | ok |

Worst delay: -2.11 % (pulldown220_3p pad delay fall, pulldown); with the std variant for every load it would be -8.34 % (lumped_1p pad delay fall).

Worst slew: -2.65 % (pulldown220_3p pad slew fall 20-80, pulldown); with the std variant for every load it would be -24.09 % (lumped_1p pad slew fall 20-80).

### sg13g2_IOPadOut30mA, iovdd = 3.3 V nominal, min column

Rows beyond 80% of their limit (all other rows of this corner are within it):

none

### sg13g2_IOPadOut30mA, iovdd = 3.3 V nominal, max column

Rows beyond 80% of their limit (all other rows of this corner are within it):

none

### sg13g2_IOPadOut4mA, iovdd = 1.8 V nominal, typ column

Rule's choices:

- line50_2n_47p: variant line (R_th open, |Z| 47.9 Ohm around 1779 MHz)
- line50_5p: variant line (R_th open, |Z| 46.3 Ohm around 1779 MHz)
- line50_series22_5p: variant line (R_th open, |Z| 64.9 Ohm around 1779 MHz)
- line50_split100: variant term50 (R_th 50 Ohm to 0.9 V, |Z| 47.5 Ohm around 1779 MHz)
- line65_1n_2p: variant line (R_th open, |Z| 76.2 Ohm around 1779 MHz)
- lumped_10p: variant line (R_th open, |Z| 7.69 Ohm around 1779 MHz)
- lumped_15p: variant line (R_th open, |Z| 5.12 Ohm around 1779 MHz)
- lumped_1p: variant line (R_th open, |Z| 76.9 Ohm around 1779 MHz)
- lumped_47p: variant line (R_th open, |Z| 1.64 Ohm around 1779 MHz)
- lumped_4p: variant line (R_th open, |Z| 19.2 Ohm around 1779 MHz)
- pulldown220_3p: variant pulldown (R_th 220 Ohm to 0 V, |Z| 25.4 Ohm around 1779 MHz)
- pulldown680_10p: variant pulldown_weak (R_th 680 Ohm to 0 V, |Z| 7.69 Ohm around 1779 MHz)
- pullup470_3p: variant pullup (R_th 470 Ohm to 1.8 V, |Z| 25.6 Ohm around 1779 MHz)
- r50gnd_2p: variant std (R_th 50 Ohm to 0 V, |Z| 29.5 Ohm around 1779 MHz)
- series100_33p: variant line (R_th open, |Z| 100 Ohm around 1779 MHz)
- series47_line50_1n_22p: variant line (R_th open, |Z| 86.8 Ohm around 1779 MHz)
- split220_4p: variant term100 (R_th 110 Ohm to 0.9 V, |Z| 18.8 Ohm around 1779 MHz)
- thevenin_100: variant term50 (R_th 50 Ohm to 0.9 V, |Z| 19.1 Ohm around 1779 MHz)

| measure | variant | transistor | model | error | std variant | limit | verdict |
|---|---|---|---|---|---|---|---|
| line50_2n_47p rx delay rise | line | 87520.2 ps | 87638.4 ps | +0.14 % | -0.10 % | 4376.0 ps | ok |
| line50_2n_47p rx delay fall | line | 72445.9 ps | 72554.4 ps | +0.15 % | -0.06 % | 3622.3 ps | ok |
| line50_2n_47p rx slew rise 20-80 | line | 112804.2 ps | 113338.5 ps | +0.47 % | -1.66 % | 5640.2 ps | ok |
| line50_2n_47p rx slew fall 20-80 | line | 93015.5 ps | 94027.6 ps | +1.09 % | -1.63 % | 4650.8 ps | ok |
| line50_5p rx delay rise | line | 16382.3 ps | 16407.0 ps | +0.15 % | -0.25 % | 819.1 ps | ok |
| line50_5p rx delay fall | line | 12578.6 ps | 12524.5 ps | -0.43 % | -0.75 % | 628.9 ps | ok |
| line50_5p rx slew rise 20-80 | line | 19561.7 ps | 19546.9 ps | -0.08 % | -0.25 % | 978.1 ps | ok |
| line50_5p rx slew fall 20-80 | line | 16436.1 ps | 16464.2 ps | +0.17 % | -0.02 % | 821.8 ps | ok |
| line50_series22_5p rx delay rise | line | 16400.5 ps | 16422.0 ps | +0.13 % | -0.26 % | 820.0 ps | ok |
| line50_series22_5p rx delay fall | line | 12622.8 ps | 12555.2 ps | -0.53 % | -0.94 % | 631.1 ps | ok |
| line50_series22_5p rx slew rise 20-80 | line | 19647.9 ps | 19618.2 ps | -0.15 % | -0.40 % | 982.4 ps | ok |
| line50_series22_5p rx slew fall 20-80 | line | 16529.2 ps | 16531.8 ps | +0.02 % | -0.21 % | 826.5 ps | ok |
| line50_split100 rx delay rise | term50 | 1871.6 ps | 1869.2 ps | -0.13 % | +2.67 % | 93.6 ps | ok |
| line50_split100 rx delay fall | term50 | 1034.8 ps | 1034.8 ps | -0.00 % | +1.28 % | 51.7 ps | ok |
| line50_split100 rx slew rise 20-80 | term50 | 528.3 ps | 527.8 ps | -0.09 % | +4.70 % | 26.4 ps | ok |
| line50_split100 rx slew fall 20-80 | term50 | 211.8 ps | 211.9 ps | +0.03 % | +8.25 % | 10.6 ps | ok |
| line65_1n_2p rx delay rise | line | 18675.2 ps | 18697.1 ps | +0.12 % | -0.25 % | 933.8 ps | ok |
| line65_1n_2p rx delay fall | line | 15052.4 ps | 15059.8 ps | +0.05 % | -0.05 % | 752.6 ps | ok |
| line65_1n_2p rx slew rise 20-80 | line | 23354.3 ps | 22225.2 ps | -4.83 % | -4.96 % | 1167.7 ps | ok |
| line65_1n_2p rx slew fall 20-80 | line | 18434.3 ps | 18395.2 ps | -0.21 % | -0.37 % | 921.7 ps | ok |
| lumped_10p pad delay rise | line | 11649.6 ps | 11680.1 ps | +0.26 % | -0.24 % | 582.5 ps | ok |
| lumped_10p pad delay fall | line | 8761.3 ps | 8800.4 ps | +0.45 % | -0.26 % | 438.1 ps | ok |
| lumped_10p pad slew rise 20-80 | line | 13247.2 ps | 13232.1 ps | -0.11 % | -0.41 % | 662.4 ps | ok |
| lumped_10p pad slew fall 20-80 | line | 10946.8 ps | 10947.0 ps | +0.00 % | -0.39 % | 547.3 ps | ok |
| lumped_15p pad delay rise | line | 16607.6 ps | 16652.0 ps | +0.27 % | -0.21 % | 830.4 ps | ok |
| lumped_15p pad delay fall | line | 12823.5 ps | 12877.8 ps | +0.42 % | -0.23 % | 641.2 ps | ok |
| lumped_15p pad slew rise 20-80 | line | 19776.4 ps | 19769.3 ps | -0.04 % | -0.34 % | 988.8 ps | ok |
| lumped_15p pad slew fall 20-80 | line | 16345.2 ps | 16355.7 ps | +0.06 % | -0.33 % | 817.3 ps | ok |
| lumped_1p pad delay rise | line | 2711.2 ps | 2715.1 ps | +0.14 % | -0.05 % | 135.6 ps | ok |
| lumped_1p pad delay fall | line | 1447.7 ps | 1446.0 ps | -0.12 % | -0.34 % | 72.4 ps | ok |
| lumped_1p pad slew rise 20-80 | line | 1495.7 ps | 1468.4 ps | -1.83 % | -2.37 % | 74.8 ps | ok |
| lumped_1p pad slew fall 20-80 | line | 1231.3 ps | 1214.2 ps | -1.39 % | -1.94 % | 61.6 ps | ok |
| lumped_47p pad delay rise | line | 48060.0 ps | 48198.7 ps | +0.29 % | -0.15 % | 2403.0 ps | ok |
| lumped_47p pad delay fall | line | 38604.7 ps | 38740.7 ps | +0.35 % | -0.18 % | 1930.2 ps | ok |
| lumped_47p pad slew rise 20-80 | line | 61029.4 ps | 61085.0 ps | +0.09 % | -0.19 % | 3051.5 ps | ok |
| lumped_47p pad slew fall 20-80 | line | 50615.1 ps | 50688.9 ps | +0.15 % | -0.23 % | 2530.8 ps | ok |
| lumped_4p pad delay rise | line | 5697.3 ps | 5710.2 ps | +0.23 % | -0.29 % | 284.9 ps | ok |
| lumped_4p pad delay fall | line | 3886.2 ps | 3902.3 ps | +0.41 % | -0.35 % | 194.3 ps | ok |
| lumped_4p pad slew rise 20-80 | line | 5410.9 ps | 5385.8 ps | -0.46 % | -0.73 % | 270.5 ps | ok |
| lumped_4p pad slew fall 20-80 | line | 4468.4 ps | 4457.6 ps | -0.24 % | -0.68 % | 223.4 ps | ok |
| pulldown220_3p pad delay rise | pulldown | 2078.1 ps | 2079.8 ps | +0.08 % | +0.06 % | 103.9 ps | ok |
| pulldown220_3p pad delay fall | pulldown | 777.3 ps | 785.8 ps | +1.10 % | +2.63 % | 38.9 ps | ok |
| pulldown220_3p pad slew rise 20-80 | pulldown | 974.6 ps | 968.8 ps | -0.59 % | -0.57 % | 48.7 ps | ok |
| pulldown220_3p pad slew fall 20-80 | pulldown | 634.4 ps | 632.8 ps | -0.26 % | -0.04 % | 31.7 ps | ok |
| pulldown680_10p pad delay rise | pulldown_weak | 6234.8 ps | 6228.9 ps | -0.09 % | -0.01 % | 311.7 ps | ok |
| pulldown680_10p pad delay fall | pulldown_weak | 2588.6 ps | 2590.0 ps | +0.05 % | +0.81 % | 129.4 ps | ok |
| pulldown680_10p pad slew rise 20-80 | pulldown_weak | 9215.6 ps | 9195.3 ps | -0.22 % | -0.12 % | 460.8 ps | ok |
| pulldown680_10p pad slew fall 20-80 | pulldown_weak | 3813.1 ps | 3800.6 ps | -0.33 % | -0.42 % | 190.7 ps | ok |
| pullup470_3p pad delay rise | pullup | 1884.8 ps | 1890.5 ps | +0.30 % | +1.38 % | 94.2 ps | ok |
| pullup470_3p pad delay fall | pullup | 1518.8 ps | 1527.4 ps | +0.57 % | +0.10 % | 75.9 ps | ok |
| pullup470_3p pad slew rise 20-80 | pullup | 1171.7 ps | 1158.1 ps | -1.16 % | -0.91 % | 58.6 ps | ok |
| pullup470_3p pad slew fall 20-80 | pullup | 1974.7 ps | 1974.6 ps | -0.01 % | -0.57 % | 98.7 ps | ok |
| r50gnd_2p pad delay rise | std | 1663.5 ps | 1662.2 ps | -0.08 % | same | 83.2 ps | ok |
| r50gnd_2p pad delay fall | std | 525.6 ps | 528.3 ps | +0.52 % | same | 26.3 ps | ok |
| r50gnd_2p pad slew rise 20-80 | std | 280.9 ps | 283.2 ps | +0.82 % | same | 14.0 ps | ok |
| r50gnd_2p pad slew fall 20-80 | std | 243.4 ps | 247.1 ps | +1.50 % | same | 12.2 ps | ok |
| series100_33p far delay rise | line | 34295.7 ps | 34372.9 ps | +0.23 % | -0.15 % | 1714.8 ps | ok |
| series100_33p far delay fall | line | 27450.4 ps | 27511.8 ps | +0.22 % | -0.24 % | 1372.5 ps | ok |
| series100_33p far slew rise 20-80 | line | 43997.2 ps | 44027.9 ps | +0.07 % | -0.18 % | 2199.9 ps | ok |
| series100_33p far slew fall 20-80 | line | 36920.2 ps | 36951.7 ps | +0.09 % | -0.25 % | 1846.0 ps | ok |
| series47_line50_1n_22p rx delay rise | line | 43769.7 ps | 43859.9 ps | +0.21 % | +0.06 % | 2188.5 ps | ok |
| series47_line50_1n_22p rx delay fall | line | 34159.2 ps | 34176.9 ps | +0.05 % | -0.12 % | 1708.0 ps | ok |
| series47_line50_1n_22p rx slew rise 20-80 | line | 54477.1 ps | 54480.5 ps | +0.01 % | -0.24 % | 2723.9 ps | ok |
| series47_line50_1n_22p rx slew fall 20-80 | line | 45128.1 ps | 45173.0 ps | +0.10 % | -0.21 % | 2256.4 ps | ok |
| split220_4p pad delay rise | term100 | 1693.8 ps | 1692.0 ps | -0.10 % | +1.41 % | 84.7 ps | ok |
| split220_4p pad delay fall | term100 | 792.3 ps | 795.5 ps | +0.40 % | +3.20 % | 39.6 ps | ok |
| split220_4p pad slew rise 20-80 | term100 | 796.4 ps | 797.1 ps | +0.09 % | +0.87 % | 39.8 ps | ok |
| split220_4p pad slew fall 20-80 | term100 | 635.8 ps | 638.3 ps | +0.40 % | +1.71 % | 31.8 ps | ok |
| thevenin_100 term delay rise | term50 | 1406.6 ps | 1405.3 ps | -0.09 % | +3.08 % | 70.3 ps | ok |
| thevenin_100 term delay fall | term50 | 553.6 ps | 553.8 ps | +0.03 % | +2.77 % | 27.7 ps | ok |
| thevenin_100 term slew rise 20-80 | term50 | 538.6 ps | 539.8 ps | +0.22 % | +4.95 % | 26.9 ps | ok |
| thevenin_100 term slew fall 20-80 | term50 | 233.8 ps | 237.2 ps | +1.47 % | +10.01 % | 11.7 ps | ok |
| I-V driver high [Pullup] | - | -0.9414 mA | -0.9453 mA | +0.41 % | - | 0.05 mA | ok |
| I-V driver low [Pulldown] | - | 0.8016 mA | 0.7962 mA | -0.67 % | - | 0.05 mA | ok |
| I-V driver off [GND Clamp] [POWER Clamp] | - | 1.101 mA | 1.106 mA | +0.47 % | - | 0.05506 mA | ok |

Worst delay: +1.10 % (pulldown220_3p pad delay fall, pulldown); with the std variant for every load it would be +3.20 % (split220_4p pad delay fall).

Worst slew: -4.83 % (line65_1n_2p rx slew rise 20-80, line); with the std variant for every load it would be +10.01 % (thevenin_100 term slew fall 20-80).

### sg13g2_IOPadOut4mA, iovdd = 1.8 V nominal, min column

Rows beyond 80% of their limit (all other rows of this corner are within it):

none

### sg13g2_IOPadOut4mA, iovdd = 1.8 V nominal, max column

Rows beyond 80% of their limit (all other rows of this corner are within it):

Rule's choices:

- line50_5p: variant line (R_th open, |Z| 46 Ohm around 2532 MHz)
- line65_1n_2p: variant line (R_th open, |Z| 59.8 Ohm around 2532 MHz)

| measure | variant | transistor | model | error | std variant | limit | verdict |
|---|---|---|---|---|---|---|---|
| line50_5p rx delay rise | line | 10462.0 ps | 11032.3 ps | +5.45 % | - | 523.1 ps | known gap (recorded +5.45 %) |
| line65_1n_2p rx delay rise | line | 11758.6 ps | 12334.7 ps | +4.90 % | - | 587.9 ps | ok |

### sg13g2_IOPadOut4mA, iovdd = 2.5 V nominal, typ column

Rule's choices:

- line50_2n_47p: variant line (R_th open, |Z| 53.2 Ohm around 2217 MHz)
- lumped_47p: variant line (R_th open, |Z| 1.29 Ohm around 2217 MHz)
- series100_33p: variant line (R_th open, |Z| 100 Ohm around 2217 MHz)
- series47_line50_1n_22p: variant line (R_th open, |Z| 92.2 Ohm around 2217 MHz)
- line65_1n_2p: variant line (R_th open, |Z| 76.8 Ohm around 2217 MHz)
- line50_split100: variant term50 (R_th 50 Ohm to 1.25 V, |Z| 47.6 Ohm around 2217 MHz)
- split220_4p: variant term100 (R_th 110 Ohm to 1.25 V, |Z| 15 Ohm around 2217 MHz)
- lumped_1p: variant line (R_th open, |Z| 60.7 Ohm around 2217 MHz)
- pulldown220_3p: variant pulldown (R_th 220 Ohm to 0 V, |Z| 20.1 Ohm around 2217 MHz)
- pulldown680_10p: variant pulldown_weak (R_th 680 Ohm to 0 V, |Z| 6.07 Ohm around 2217 MHz)
- pullup470_3p: variant pullup (R_th 470 Ohm to 2.5 V, |Z| 20.2 Ohm around 2217 MHz)
- r50gnd_2p: variant std (R_th 50 Ohm to 0 V, |Z| 25.2 Ohm around 2217 MHz)

| measure | variant | transistor | model | error | std variant | limit | verdict |
|---|---|---|---|---|---|---|---|
| line50_2n_47p rx delay rise | line | 53871.7 ps | 53897.6 ps | +0.05 % | +0.01 % | 2693.6 ps | ok |
| line50_2n_47p rx delay fall | line | 47375.0 ps | 47390.0 ps | +0.03 % | -0.06 % | 2368.8 ps | ok |
| line50_2n_47p rx slew rise 20-80 | line | 69914.9 ps | 69932.8 ps | +0.03 % | -0.02 % | 3495.7 ps | ok |
| line50_2n_47p rx slew fall 20-80 | line | 62848.8 ps | 62820.5 ps | -0.04 % | -0.01 % | 3142.4 ps | ok |
| lumped_47p pad delay rise | line | 28903.9 ps | 28939.9 ps | +0.12 % | -0.05 % | 1445.2 ps | ok |
| lumped_47p pad delay fall | line | 25408.2 ps | 25479.3 ps | +0.28 % | -0.04 % | 1270.4 ps | ok |
| lumped_47p pad slew rise 20-80 | line | 38011.4 ps | 38025.8 ps | +0.04 % | -0.00 % | 1900.6 ps | ok |
| lumped_47p pad slew fall 20-80 | line | 33303.7 ps | 33324.4 ps | +0.06 % | -0.06 % | 1665.2 ps | ok |
| series100_33p far delay rise | line | 20847.1 ps | 20873.4 ps | +0.13 % | -0.03 % | 1042.4 ps | ok |
| series100_33p far delay fall | line | 18237.3 ps | 18263.8 ps | +0.15 % | -0.09 % | 911.9 ps | ok |
| series100_33p far slew rise 20-80 | line | 28331.6 ps | 28338.7 ps | +0.02 % | -0.01 % | 1416.6 ps | ok |
| series100_33p far slew fall 20-80 | line | 24966.3 ps | 24979.1 ps | +0.05 % | -0.04 % | 1248.3 ps | ok |
| series47_line50_1n_22p rx delay rise | line | 25465.3 ps | 25488.3 ps | +0.09 % | -0.09 % | 1273.3 ps | ok |
| series47_line50_1n_22p rx delay fall | line | 23623.0 ps | 23663.1 ps | +0.17 % | +0.04 % | 1181.2 ps | ok |
| series47_line50_1n_22p rx slew rise 20-80 | line | 34671.5 ps | 34707.1 ps | +0.10 % | +3.52 % | 1733.6 ps | ok |
| series47_line50_1n_22p rx slew fall 20-80 | line | 31217.0 ps | 31218.8 ps | +0.01 % | -0.05 % | 1560.9 ps | ok |
| line65_1n_2p rx delay rise | line | 11231.6 ps | 11252.6 ps | +0.19 % | -0.14 % | 561.6 ps | ok |
| line65_1n_2p rx delay fall | line | 10453.5 ps | 10467.8 ps | +0.14 % | -6.07 % | 522.7 ps | ok |
| line65_1n_2p rx slew rise 20-80 | line | 14401.0 ps | 14320.4 ps | -0.56 % | +0.21 % | 720.1 ps | ok |
| line65_1n_2p rx slew fall 20-80 | line | 12357.5 ps | 12410.1 ps | +0.43 % | +0.17 % | 617.9 ps | ok |
| line50_split100 rx delay rise | term50 | 1430.2 ps | 1429.3 ps | -0.06 % | +1.61 % | 71.5 ps | ok |
| line50_split100 rx delay fall | term50 | 1076.4 ps | 1076.6 ps | +0.01 % | +0.81 % | 53.8 ps | ok |
| line50_split100 rx slew rise 20-80 | term50 | 348.4 ps | 348.8 ps | +0.12 % | +4.94 % | 17.4 ps | ok |
| line50_split100 rx slew fall 20-80 | term50 | 184.6 ps | 184.6 ps | -0.01 % | +10.11 % | 9.2 ps | ok |
| split220_4p pad delay rise | term100 | 1202.0 ps | 1202.0 ps | -0.00 % | +1.27 % | 60.1 ps | ok |
| split220_4p pad delay fall | term100 | 819.5 ps | 822.4 ps | +0.35 % | +1.91 % | 41.0 ps | ok |
| split220_4p pad slew rise 20-80 | term100 | 669.3 ps | 669.2 ps | -0.02 % | +0.18 % | 33.5 ps | ok |
| split220_4p pad slew fall 20-80 | term100 | 608.6 ps | 611.1 ps | +0.42 % | +1.25 % | 30.4 ps | ok |
| lumped_1p pad delay rise | line | 1697.1 ps | 1707.3 ps | +0.60 % | +0.18 % | 84.9 ps | ok |
| lumped_1p pad delay fall | line | 1144.9 ps | 1146.8 ps | +0.17 % | +0.10 % | 57.2 ps | ok |
| lumped_1p pad slew rise 20-80 | line | 929.8 ps | 918.4 ps | -1.22 % | -2.47 % | 46.5 ps | ok |
| lumped_1p pad slew fall 20-80 | line | 803.4 ps | 794.2 ps | -1.14 % | -1.41 % | 40.2 ps | ok |
| pulldown220_3p pad delay rise | pulldown | 1509.3 ps | 1511.4 ps | +0.14 % | +0.03 % | 75.5 ps | ok |
| pulldown220_3p pad delay fall | pulldown | 776.9 ps | 786.0 ps | +1.17 % | +2.40 % | 38.8 ps | ok |
| pulldown220_3p pad slew rise 20-80 | pulldown | 949.9 ps | 944.9 ps | -0.53 % | -0.69 % | 47.5 ps | ok |
| pulldown220_3p pad slew fall 20-80 | pulldown | 548.4 ps | 547.6 ps | -0.16 % | +0.28 % | 27.4 ps | ok |
| pulldown680_10p pad delay rise | pulldown_weak | 5196.8 ps | 5207.4 ps | +0.20 % | -0.11 % | 259.8 ps | ok |
| pulldown680_10p pad delay fall | pulldown_weak | 2436.1 ps | 2449.6 ps | +0.55 % | +0.53 % | 121.8 ps | ok |
| pulldown680_10p pad slew rise 20-80 | pulldown_weak | 7987.9 ps | 7989.0 ps | +0.01 % | -0.12 % | 399.4 ps | ok |
| pulldown680_10p pad slew fall 20-80 | pulldown_weak | 3262.3 ps | 3257.8 ps | -0.14 % | -0.17 % | 163.1 ps | ok |
| pullup470_3p pad delay rise | pullup | 1376.2 ps | 1378.2 ps | +0.15 % | +1.25 % | 68.8 ps | ok |
| pullup470_3p pad delay fall | pullup | 1498.0 ps | 1506.0 ps | +0.53 % | +0.05 % | 74.9 ps | ok |
| pullup470_3p pad slew rise 20-80 | pullup | 972.3 ps | 958.7 ps | -1.40 % | -1.21 % | 48.6 ps | ok |
| pullup470_3p pad slew fall 20-80 | pullup | 1871.0 ps | 1867.0 ps | -0.21 % | -0.75 % | 93.6 ps | ok |
| r50gnd_2p pad delay rise | std | 1111.6 ps | 1110.5 ps | -0.10 % | same | 55.6 ps | ok |
| r50gnd_2p pad delay fall | std | 565.6 ps | 568.5 ps | +0.52 % | same | 28.3 ps | ok |
| r50gnd_2p pad slew rise 20-80 | std | 233.5 ps | 236.2 ps | +1.17 % | same | 11.7 ps | ok |
| r50gnd_2p pad slew fall 20-80 | std | 213.6 ps | 217.5 ps | +1.82 % | same | 10.7 ps | ok |
| I-V driver high [Pullup] | - | -1.756 mA | -1.751 mA | -0.33 % | - | 0.08782 mA | ok |
| I-V driver low [Pulldown] | - | 1.817 mA | 1.808 mA | -0.50 % | - | 0.09086 mA | ok |
| I-V driver off [GND Clamp] [POWER Clamp] | - | 7.266 mA | 7.302 mA | +0.49 % | - | 0.3633 mA | ok |

Worst delay: +1.17 % (pulldown220_3p pad delay fall, pulldown); with the std variant for every load it would be -6.07 % (line65_1n_2p rx delay fall).

Worst slew: +1.82 % (r50gnd_2p pad slew fall 20-80, std); with the std variant for every load it would be +10.11 % (line50_split100 rx slew fall 20-80).

### sg13g2_IOPadOut4mA, iovdd = 2.5 V nominal, min column

Rows beyond 80% of their limit (all other rows of this corner are within it):

none

### sg13g2_IOPadOut4mA, iovdd = 2.5 V nominal, max column

Rows beyond 80% of their limit (all other rows of this corner are within it):

Rule's choices:

- line65_1n_2p: variant line (R_th open, |Z| 44.5 Ohm around 3042 MHz)

| measure | variant | transistor | model | error | std variant | limit | verdict |
|---|---|---|---|---|---|---|---|
| line65_1n_2p rx delay rise | line | 8351.4 ps | 7777.9 ps | -6.87 % | - | 417.6 ps | known gap (recorded -6.87 %) |

### sg13g2_IOPadOut4mA, iovdd = 2.8 V nominal, max column

Rows beyond 80% of their limit (all other rows of this corner are within it):

Rule's choices:

- line50_series22_5p: variant line (R_th open, |Z| 69.4 Ohm around 3183 MHz)
- line65_1n_2p: variant line (R_th open, |Z| 55.6 Ohm around 3183 MHz)

| measure | variant | transistor | model | error | std variant | limit | verdict |
|---|---|---|---|---|---|---|---|
| line50_series22_5p rx slew rise 20-80 | line | 7331.4 ps | 7819.8 ps | +6.66 % | - | 366.6 ps | known gap (recorded +6.66 %) |
| line65_1n_2p rx slew fall 20-80 | line | 8285.8 ps | 6927.5 ps | -16.39 % | - | 414.3 ps | known gap (recorded -16.39 %) |

### sg13g2_IOPadOut4mA, iovdd = 3.3 V nominal, typ column

Rule's choices:

- line50_2n_47p: variant line (R_th open, |Z| 87.3 Ohm around 2468 MHz)
- line50_5p: variant line (R_th open, |Z| 52.6 Ohm around 2468 MHz)
- line50_series22_5p: variant line (R_th open, |Z| 69.1 Ohm around 2468 MHz)
- line50_split100: variant term50 (R_th 50 Ohm to 1.65 V, |Z| 51.7 Ohm around 2468 MHz)
- line65_1n_2p: variant line (R_th open, |Z| 77.8 Ohm around 2468 MHz)
- lumped_10p: variant line (R_th open, |Z| 5.54 Ohm around 2468 MHz)
- lumped_15p: variant line (R_th open, |Z| 3.69 Ohm around 2468 MHz)
- lumped_1p: variant line (R_th open, |Z| 55.4 Ohm around 2468 MHz)
- lumped_47p: variant line (R_th open, |Z| 1.18 Ohm around 2468 MHz)
- lumped_4p: variant line (R_th open, |Z| 13.9 Ohm around 2468 MHz)
- pulldown220_3p: variant pulldown (R_th 220 Ohm to 0 V, |Z| 18.4 Ohm around 2468 MHz)
- pulldown680_10p: variant pulldown_weak (R_th 680 Ohm to 0 V, |Z| 5.54 Ohm around 2468 MHz)
- pullup470_3p: variant pullup (R_th 470 Ohm to 3.3 V, |Z| 18.5 Ohm around 2468 MHz)
- r50gnd_2p: variant std (R_th 50 Ohm to 0 V, |Z| 23.6 Ohm around 2468 MHz)
- series100_33p: variant line (R_th open, |Z| 100 Ohm around 2468 MHz)
- series47_line50_1n_22p: variant line (R_th open, |Z| 91 Ohm around 2468 MHz)
- split220_4p: variant term100 (R_th 110 Ohm to 1.65 V, |Z| 13.7 Ohm around 2468 MHz)
- thevenin_100: variant term50 (R_th 50 Ohm to 1.65 V, |Z| 15.1 Ohm around 2468 MHz)

| measure | variant | transistor | model | error | std variant | limit | verdict |
|---|---|---|---|---|---|---|---|
| line50_2n_47p rx delay rise | line | 36991.8 ps | 36980.3 ps | -0.03 % | -0.03 % | 1849.6 ps | ok |
| line50_2n_47p rx delay fall | line | 36613.8 ps | 36778.2 ps | +0.45 % | -0.01 % | 1830.7 ps | ok |
| line50_2n_47p rx slew rise 20-80 | line | 51614.2 ps | 51612.8 ps | -0.00 % | -0.00 % | 2580.7 ps | ok |
| line50_2n_47p rx slew fall 20-80 | line | 49405.5 ps | 50101.6 ps | +1.41 % | +0.15 % | 2470.3 ps | ok |
| line50_5p rx delay rise | line | 7171.0 ps | 7161.9 ps | -0.13 % | -0.13 % | 358.6 ps | ok |
| line50_5p rx delay fall | line | 6972.7 ps | 6987.4 ps | +0.21 % | -0.05 % | 348.6 ps | ok |
| line50_5p rx slew rise 20-80 | line | 9427.8 ps | 9435.5 ps | +0.08 % | +0.08 % | 471.4 ps | ok |
| line50_5p rx slew fall 20-80 | line | 9061.3 ps | 9204.1 ps | +1.58 % | -6.40 % | 453.1 ps | ok |
| line50_series22_5p rx delay rise | line | 7192.0 ps | 7182.4 ps | -0.13 % | -0.13 % | 359.6 ps | ok |
| line50_series22_5p rx delay fall | line | 6991.4 ps | 7002.1 ps | +0.15 % | -0.09 % | 349.6 ps | ok |
| line50_series22_5p rx slew rise 20-80 | line | 9509.7 ps | 9512.0 ps | +0.02 % | +0.02 % | 475.5 ps | ok |
| line50_series22_5p rx slew fall 20-80 | line | 9233.1 ps | 9298.6 ps | +0.71 % | +0.40 % | 461.7 ps | ok |
| line50_split100 rx delay rise | term50 | 1284.1 ps | 1284.0 ps | -0.01 % | +1.31 % | 64.2 ps | ok |
| line50_split100 rx delay fall | term50 | 1199.7 ps | 1199.9 ps | +0.02 % | +0.49 % | 60.0 ps | ok |
| line50_split100 rx slew rise 20-80 | term50 | 268.9 ps | 268.8 ps | -0.05 % | +5.02 % | 13.4 ps | ok |
| line50_split100 rx slew fall 20-80 | term50 | 176.2 ps | 176.2 ps | -0.01 % | +11.49 % | 8.8 ps | ok |
| line65_1n_2p rx delay rise | line | 8613.3 ps | 8612.5 ps | -0.01 % | -0.01 % | 430.7 ps | ok |
| line65_1n_2p rx delay fall | line | 8429.4 ps | 8439.8 ps | +0.12 % | +0.01 % | 421.5 ps | ok |
| line65_1n_2p rx slew rise 20-80 | line | 9644.9 ps | 9590.1 ps | -0.57 % | -0.57 % | 482.2 ps | ok |
| line65_1n_2p rx slew fall 20-80 | line | 9279.1 ps | 9285.8 ps | +0.07 % | -0.21 % | 464.0 ps | ok |
| lumped_10p pad delay rise | line | 5199.4 ps | 5191.7 ps | -0.15 % | -0.15 % | 260.0 ps | ok |
| lumped_10p pad delay fall | line | 4969.7 ps | 5026.3 ps | +1.14 % | +0.09 % | 248.5 ps | ok |
| lumped_10p pad slew rise 20-80 | line | 6124.3 ps | 6108.4 ps | -0.26 % | -0.26 % | 306.2 ps | ok |
| lumped_10p pad slew fall 20-80 | line | 5784.3 ps | 5816.8 ps | +0.56 % | -0.01 % | 289.2 ps | ok |
| lumped_15p pad delay rise | line | 7351.6 ps | 7343.8 ps | -0.11 % | -0.11 % | 367.6 ps | ok |
| lumped_15p pad delay fall | line | 7097.4 ps | 7179.1 ps | +1.15 % | +0.08 % | 354.9 ps | ok |
| lumped_15p pad slew rise 20-80 | line | 9144.3 ps | 9129.6 ps | -0.16 % | -0.16 % | 457.2 ps | ok |
| lumped_15p pad slew fall 20-80 | line | 8641.3 ps | 8695.3 ps | +0.62 % | +0.03 % | 432.1 ps | ok |
| lumped_1p pad delay rise | line | 1314.6 ps | 1319.0 ps | +0.34 % | +0.34 % | 65.7 ps | ok |
| lumped_1p pad delay fall | line | 1142.3 ps | 1146.2 ps | +0.34 % | +0.24 % | 57.1 ps | ok |
| lumped_1p pad slew rise 20-80 | line | 690.7 ps | 673.0 ps | -2.57 % | -2.57 % | 34.5 ps | ok |
| lumped_1p pad slew fall 20-80 | line | 642.2 ps | 640.0 ps | -0.34 % | -0.94 % | 32.1 ps | ok |
| lumped_47p pad delay rise | line | 21049.5 ps | 21043.4 ps | -0.03 % | -0.03 % | 1052.5 ps | ok |
| lumped_47p pad delay fall | line | 20640.5 ps | 20871.6 ps | +1.12 % | +0.05 % | 1032.0 ps | ok |
| lumped_47p pad slew rise 20-80 | line | 28301.5 ps | 28295.9 ps | -0.02 % | -0.02 % | 1415.1 ps | ok |
| lumped_47p pad slew fall 20-80 | line | 26816.0 ps | 26996.5 ps | +0.67 % | +0.08 % | 1340.8 ps | ok |
| lumped_4p pad delay rise | line | 2615.0 ps | 2609.1 ps | -0.22 % | -0.22 % | 130.7 ps | ok |
| lumped_4p pad delay fall | line | 2416.9 ps | 2441.2 ps | +1.01 % | +0.11 % | 120.8 ps | ok |
| lumped_4p pad slew rise 20-80 | line | 2500.4 ps | 2482.0 ps | -0.73 % | -0.73 % | 125.0 ps | ok |
| lumped_4p pad slew fall 20-80 | line | 2355.8 ps | 2367.8 ps | +0.51 % | -0.24 % | 117.8 ps | ok |
| pulldown220_3p pad delay rise | pulldown | 1301.8 ps | 1303.8 ps | +0.15 % | +0.05 % | 65.1 ps | ok |
| pulldown220_3p pad delay fall | pulldown | 879.5 ps | 888.7 ps | +1.04 % | +1.86 % | 44.0 ps | ok |
| pulldown220_3p pad slew rise 20-80 | pulldown | 924.1 ps | 918.4 ps | -0.62 % | -0.71 % | 46.2 ps | ok |
| pulldown220_3p pad slew fall 20-80 | pulldown | 506.8 ps | 506.8 ps | +0.01 % | +0.71 % | 25.3 ps | ok |
| pulldown680_10p pad delay rise | pulldown_weak | 4319.2 ps | 4324.4 ps | +0.12 % | -0.18 % | 216.0 ps | ok |
| pulldown680_10p pad delay fall | pulldown_weak | 2462.1 ps | 2466.8 ps | +0.19 % | +0.19 % | 123.1 ps | ok |
| pulldown680_10p pad slew rise 20-80 | pulldown_weak | 6334.2 ps | 6333.6 ps | -0.01 % | -0.09 % | 316.7 ps | ok |
| pulldown680_10p pad slew fall 20-80 | pulldown_weak | 2992.6 ps | 2990.9 ps | -0.05 % | -0.07 % | 149.6 ps | ok |
| pullup470_3p pad delay rise | pullup | 1184.2 ps | 1183.8 ps | -0.03 % | +1.05 % | 59.2 ps | ok |
| pullup470_3p pad delay fall | pullup | 1571.5 ps | 1577.3 ps | +0.37 % | -0.00 % | 78.6 ps | ok |
| pullup470_3p pad slew rise 20-80 | pullup | 854.1 ps | 841.3 ps | -1.50 % | -1.21 % | 42.7 ps | ok |
| pullup470_3p pad slew fall 20-80 | pullup | 1758.1 ps | 1749.6 ps | -0.48 % | -0.95 % | 87.9 ps | ok |
| r50gnd_2p pad delay rise | std | 917.7 ps | 916.9 ps | -0.08 % | same | 45.9 ps | ok |
| r50gnd_2p pad delay fall | std | 683.6 ps | 687.0 ps | +0.50 % | same | 34.2 ps | ok |
| r50gnd_2p pad slew rise 20-80 | std | 212.2 ps | 214.9 ps | +1.27 % | same | 10.6 ps | ok |
| r50gnd_2p pad slew fall 20-80 | std | 207.9 ps | 212.4 ps | +2.18 % | same | 10.4 ps | ok |
| series100_33p far delay rise | line | 15409.8 ps | 15408.3 ps | -0.01 % | -0.01 % | 770.5 ps | ok |
| series100_33p far delay fall | line | 14927.6 ps | 15034.5 ps | +0.72 % | +0.01 % | 746.4 ps | ok |
| series100_33p far slew rise 20-80 | line | 21829.6 ps | 21824.6 ps | -0.02 % | -0.02 % | 1091.5 ps | ok |
| series100_33p far slew fall 20-80 | line | 20455.6 ps | 20556.5 ps | +0.49 % | +0.07 % | 1022.8 ps | ok |
| series47_line50_1n_22p rx delay rise | line | 18689.5 ps | 18686.8 ps | -0.01 % | -0.01 % | 934.5 ps | ok |
| series47_line50_1n_22p rx delay fall | line | 18391.4 ps | 18465.8 ps | +0.40 % | +0.02 % | 919.6 ps | ok |
| series47_line50_1n_22p rx slew rise 20-80 | line | 25814.2 ps | 25805.3 ps | -0.03 % | -0.03 % | 1290.7 ps | ok |
| series47_line50_1n_22p rx slew fall 20-80 | line | 24708.8 ps | 24897.0 ps | +0.76 % | +0.13 % | 1235.4 ps | ok |
| split220_4p pad delay rise | term100 | 1033.0 ps | 1034.2 ps | +0.11 % | +1.22 % | 51.7 ps | ok |
| split220_4p pad delay fall | term100 | 934.5 ps | 936.6 ps | +0.23 % | +1.02 % | 46.7 ps | ok |
| split220_4p pad slew rise 20-80 | term100 | 612.3 ps | 613.8 ps | +0.25 % | +0.34 % | 30.6 ps | ok |
| split220_4p pad slew fall 20-80 | term100 | 593.0 ps | 595.1 ps | +0.35 % | +1.07 % | 29.7 ps | ok |
| thevenin_100 term delay rise | term50 | 805.7 ps | 805.9 ps | +0.02 % | +2.11 % | 40.3 ps | ok |
| thevenin_100 term delay fall | term50 | 715.6 ps | 715.4 ps | -0.03 % | +0.93 % | 35.8 ps | ok |
| thevenin_100 term slew rise 20-80 | term50 | 284.4 ps | 286.1 ps | +0.60 % | +4.72 % | 14.2 ps | ok |
| thevenin_100 term slew fall 20-80 | term50 | 197.0 ps | 200.1 ps | +1.57 % | +11.37 % | 9.8 ps | ok |
| I-V driver high [Pullup] | - | 1.28 mA | 1.286 mA | +0.46 % | - | 0.06399 mA | ok |
| I-V driver low [Pulldown] | - | 22.75 mA | 22.84 mA | +0.38 % | - | 1.138 mA | ok |
| I-V driver off [GND Clamp] [POWER Clamp] | - | -0.001635 mA | -0.006453 mA | +294.74 % | - | 0.05 mA | ok |

Worst delay: +1.15 % (lumped_15p pad delay fall, line); with the std variant for every load it would be +2.11 % (thevenin_100 term delay rise).

Worst slew: -2.57 % (lumped_1p pad slew rise 20-80, line); with the std variant for every load it would be +11.49 % (line50_split100 rx slew fall 20-80).

### sg13g2_IOPadOut4mA, iovdd = 3.3 V nominal, min column

Rows beyond 80% of their limit (all other rows of this corner are within it):

Rule's choices:

- line65_1n_2p: variant line (R_th open, |Z| 59.2 Ohm around 1614 MHz)

| measure | variant | transistor | model | error | std variant | limit | verdict |
|---|---|---|---|---|---|---|---|
| line65_1n_2p rx slew fall 20-80 | line | 15920.6 ps | 15245.8 ps | -4.24 % | - | 796.0 ps | ok |

### sg13g2_IOPadOut4mA, iovdd = 3.3 V nominal, max column

Rows beyond 80% of their limit (all other rows of this corner are within it):

Rule's choices:

- line65_1n_2p: variant line (R_th open, |Z| 108 Ohm around 3341 MHz)

| measure | variant | transistor | model | error | std variant | limit | verdict |
|---|---|---|---|---|---|---|---|
| line65_1n_2p rx slew fall 20-80 | line | 7589.3 ps | 7950.8 ps | +4.76 % | - | 379.5 ps | ok |
