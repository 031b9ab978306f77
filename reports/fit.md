# Use case 2: fits in (iovdd, T) against fresh ngspice runs

Written by tests/test_fit.py (CI's sample, its session's own ngspice runs): the In pad on the whole design (a 5 x 5 grid and 12 interior points) in typ and max, the InOut pad in typ on the 5 x 5 grid; the held-out points (1.7 V, -25 C), (3.55 V, 110 C), (2.4 V, 85 C).

## Synthetic cases (tests/cases/fit)

| planted order | seeds | found | misses |
|---:|---:|---:|---|
| 2 | 50 | 50 | none |
| 4 | 50 | 50 | none |

The aim is 48 of 50.

## Orders chosen, close runner-ups, D'Agostino-Pearson

| pad | corner | points | table | entries | orders chosen (order: entries) | runner-up within 2 | D-P pass |
|---|---|---:|---|---:|---|---:|---:|
| sg13g2_IOPadIn | typ | 37 | power_clamp | 561 | 1: 1, 2: 5, 3: 50, 4: 132, 5: 364, 6: 9 | 550 | 80 % |
| sg13g2_IOPadIn | typ | 37 | gnd_clamp | 561 | 2: 2, 3: 9, 4: 66, 5: 235, 6: 249 | 528 | 83 % |
| sg13g2_IOPadIn | typ | 37 | c_comp | 1 | 5: 1 | 1 | 100 % |
| sg13g2_IOPadIn | typ | 37 | vinl | 1 | 6: 1 | 1 | 100 % |
| sg13g2_IOPadIn | typ | 37 | vinh | 1 | 6: 1 | 1 | 100 % |
| sg13g2_IOPadIn | typ | 37 | vth | 1 | 1: 1 | 1 | 0 % |
| sg13g2_IOPadIn | max | 37 | power_clamp | 561 | 1: 1, 2: 9, 3: 60, 4: 118, 5: 364, 6: 9 | 550 | 80 % |
| sg13g2_IOPadIn | max | 37 | gnd_clamp | 561 | 2: 2, 3: 9, 4: 66, 5: 230, 6: 254 | 528 | 82 % |
| sg13g2_IOPadIn | max | 37 | c_comp | 1 | 4: 1 | 1 | 0 % |
| sg13g2_IOPadIn | max | 37 | vinl | 1 | 5: 1 | 1 | 100 % |
| sg13g2_IOPadIn | max | 37 | vinh | 1 | 5: 1 | 1 | 100 % |
| sg13g2_IOPadIn | max | 37 | vth | 1 | 2: 1 | 1 | 100 % |
| sg13g2_IOPadInOut30mA | typ | 25 | pullup | 561 | 4: 561 | 422 | 100 % |
| sg13g2_IOPadInOut30mA | typ | 25 | pulldown | 561 | 2: 4, 3: 14, 4: 543 | 466 | 98 % |
| sg13g2_IOPadInOut30mA | typ | 25 | power_clamp | 561 | 1: 1, 3: 3, 4: 557 | 126 | 100 % |
| sg13g2_IOPadInOut30mA | typ | 25 | gnd_clamp | 561 | 2: 4, 3: 7, 4: 550 | 53 | 99 % |
| sg13g2_IOPadInOut30mA | typ | 25 | rising 50 Ohm to 0 VDD anchors | 6 | 3: 2, 4: 4 | 5 | 67 % |
| sg13g2_IOPadInOut30mA | typ | 25 | rising 50 Ohm to 0 VDD | 251 | 2: 5, 3: 35, 4: 211 | 249 | 98 % |
| sg13g2_IOPadInOut30mA | typ | 25 | rising 50 Ohm to 1 VDD anchors | 6 | 2: 1, 3: 2, 4: 3 | 5 | 100 % |
| sg13g2_IOPadInOut30mA | typ | 25 | rising 50 Ohm to 1 VDD | 251 | 3: 78, 4: 173 | 249 | 99 % |
| sg13g2_IOPadInOut30mA | typ | 25 | falling 50 Ohm to 0 VDD anchors | 6 | 4: 6 | 6 | 100 % |
| sg13g2_IOPadInOut30mA | typ | 25 | falling 50 Ohm to 0 VDD | 251 | 2: 16, 3: 36, 4: 199 | 251 | 98 % |
| sg13g2_IOPadInOut30mA | typ | 25 | falling 50 Ohm to 1 VDD anchors | 6 | 4: 6 | 5 | 100 % |
| sg13g2_IOPadInOut30mA | typ | 25 | falling 50 Ohm to 1 VDD | 251 | 2: 3, 3: 9, 4: 239 | 247 | 98 % |
| sg13g2_IOPadInOut30mA | typ | 25 | rising 200 Ohm to 0 VDD anchors | 6 | 4: 6 | 6 | 100 % |
| sg13g2_IOPadInOut30mA | typ | 25 | rising 200 Ohm to 0 VDD | 251 | 2: 5, 3: 34, 4: 212 | 232 | 100 % |
| sg13g2_IOPadInOut30mA | typ | 25 | rising 500 Ohm to 0 VDD anchors | 6 | 2: 2, 4: 4 | 6 | 100 % |
| sg13g2_IOPadInOut30mA | typ | 25 | rising 500 Ohm to 0 VDD | 251 | 2: 14, 3: 76, 4: 161 | 116 | 97 % |
| sg13g2_IOPadInOut30mA | typ | 25 | falling 1000 Ohm to 1 VDD C 1p anchors | 6 | 3: 1, 4: 5 | 3 | 100 % |
| sg13g2_IOPadInOut30mA | typ | 25 | falling 1000 Ohm to 1 VDD C 1p | 251 | 2: 2, 3: 8, 4: 241 | 170 | 99 % |
| sg13g2_IOPadInOut30mA | typ | 25 | falling 1e+06 Ohm to 0 VDD C 1p anchors | 6 | 3: 1, 4: 5 | 5 | 100 % |
| sg13g2_IOPadInOut30mA | typ | 25 | falling 1e+06 Ohm to 0 VDD C 1p | 251 | 2: 18, 3: 70, 4: 163 | 217 | 96 % |
| sg13g2_IOPadInOut30mA | typ | 25 | falling 1000 Ohm to 0 VDD C 1p anchors | 6 | 4: 6 | 6 | 100 % |
| sg13g2_IOPadInOut30mA | typ | 25 | falling 1000 Ohm to 0 VDD C 1p | 251 | 3: 80, 4: 171 | 126 | 99 % |
| sg13g2_IOPadInOut30mA | typ | 25 | rising 50 Ohm to 0.5 VDD anchors | 6 | 3: 1, 4: 5 | 6 | 100 % |
| sg13g2_IOPadInOut30mA | typ | 25 | rising 50 Ohm to 0.5 VDD | 251 | 3: 49, 4: 202 | 245 | 95 % |
| sg13g2_IOPadInOut30mA | typ | 25 | falling 100 Ohm to 0 VDD anchors | 6 | 3: 2, 4: 4 | 5 | 100 % |
| sg13g2_IOPadInOut30mA | typ | 25 | falling 100 Ohm to 0 VDD | 251 | 3: 43, 4: 208 | 248 | 98 % |
| sg13g2_IOPadInOut30mA | typ | 25 | falling 50 Ohm to 0.5 VDD anchors | 6 | 4: 6 | 6 | 100 % |
| sg13g2_IOPadInOut30mA | typ | 25 | falling 50 Ohm to 0.5 VDD | 251 | 3: 11, 4: 240 | 246 | 100 % |
| sg13g2_IOPadInOut30mA | typ | 25 | rising 75 Ohm to 0.5 VDD anchors | 6 | 3: 2, 4: 4 | 5 | 100 % |
| sg13g2_IOPadInOut30mA | typ | 25 | rising 75 Ohm to 0.5 VDD | 251 | 3: 38, 4: 213 | 251 | 100 % |
| sg13g2_IOPadInOut30mA | typ | 25 | falling 75 Ohm to 0.5 VDD anchors | 6 | 4: 6 | 6 | 100 % |
| sg13g2_IOPadInOut30mA | typ | 25 | falling 75 Ohm to 0.5 VDD | 251 | 4: 251 | 251 | 100 % |
| sg13g2_IOPadInOut30mA | typ | 25 | rising 100 Ohm to 0 VDD anchors | 6 | 3: 2, 4: 4 | 6 | 100 % |
| sg13g2_IOPadInOut30mA | typ | 25 | rising 100 Ohm to 0 VDD | 251 | 2: 7, 3: 38, 4: 206 | 245 | 98 % |
| sg13g2_IOPadInOut30mA | typ | 25 | falling 200 Ohm to 1 VDD anchors | 6 | 3: 1, 4: 5 | 6 | 100 % |
| sg13g2_IOPadInOut30mA | typ | 25 | falling 200 Ohm to 1 VDD | 251 | 2: 2, 3: 10, 4: 239 | 247 | 99 % |
| sg13g2_IOPadInOut30mA | typ | 25 | falling 100 Ohm to 1 VDD anchors | 6 | 3: 3, 4: 3 | 5 | 100 % |
| sg13g2_IOPadInOut30mA | typ | 25 | falling 100 Ohm to 1 VDD | 251 | 1: 1, 2: 2, 3: 6, 4: 242 | 248 | 97 % |
| sg13g2_IOPadInOut30mA | typ | 25 | falling 200 Ohm to 0 VDD anchors | 6 | 3: 3, 4: 3 | 6 | 100 % |
| sg13g2_IOPadInOut30mA | typ | 25 | falling 200 Ohm to 0 VDD | 251 | 3: 23, 4: 228 | 251 | 100 % |
| sg13g2_IOPadInOut30mA | typ | 25 | c_comp | 1 | 3: 1 | 1 | 100 % |
| sg13g2_IOPadInOut30mA | typ | 25 | vinl | 1 | 4: 1 | 0 | 100 % |
| sg13g2_IOPadInOut30mA | typ | 25 | vinh | 1 | 4: 1 | 0 | 100 % |
| sg13g2_IOPadInOut30mA | typ | 25 | vth | 1 | 4: 1 | 0 | 100 % |

## Held-out points: the worst entry of each kind of table

Limits: I-V tables max(5 %, 50 uA) of the fresh current; waveforms 5 % of the fresh edge's swing at each phase; their anchor crossings max(5 %, 2 ps); C_comp, Vinl, Vinh 5 %.

| pad | corner | point | table | worst / limit | fit - fresh | where |
|---|---|---|---|---:|---:|---|
| sg13g2_IOPadIn | typ | iovdd=3.55 vdd=1.2 T=110 | power_clamp: power_clamp | 0.005 | 2.458e-07 A | at 4.22 V |
| sg13g2_IOPadIn | typ | iovdd=3.55 vdd=1.2 T=110 | gnd_clamp: gnd_clamp | 0.004 | -1.79e-07 A | at -0.65 V |
| sg13g2_IOPadIn | typ | iovdd=3.55 vdd=1.2 T=110 | c_comp: c_comp | 0.005 | -2.85e-17 F |  |
| sg13g2_IOPadIn | typ | iovdd=3.55 vdd=1.2 T=110 | vinl: vinl | 0.000 | -6.223e-07 V |  |
| sg13g2_IOPadIn | typ | iovdd=3.55 vdd=1.2 T=110 | vinh: vinh | 0.000 | -3.014e-07 V |  |
| sg13g2_IOPadIn | typ | iovdd=2.4 vdd=1.2 T=85 | vth: vth | 0.017 | 0.0005092 V |  |
| sg13g2_IOPadIn | max | iovdd=3.55 vdd=1.32 T=110 | power_clamp: power_clamp | 0.005 | 2.458e-07 A | at 4.22 V |
| sg13g2_IOPadIn | max | iovdd=3.55 vdd=1.32 T=110 | gnd_clamp: gnd_clamp | 0.004 | -1.79e-07 A | at -0.65 V |
| sg13g2_IOPadIn | max | iovdd=1.7 vdd=1.32 T=-25 | c_comp: c_comp | 0.025 | 1.438e-16 F |  |
| sg13g2_IOPadIn | max | iovdd=3.55 vdd=1.32 T=110 | vinl: vinl | 0.000 | 4.715e-07 V |  |
| sg13g2_IOPadIn | max | iovdd=3.55 vdd=1.32 T=110 | vinh: vinh | 0.000 | -6.442e-07 V |  |
| sg13g2_IOPadIn | max | iovdd=1.7 vdd=1.32 T=-25 | vth: vth | 0.008 | 0.0002424 V |  |
| sg13g2_IOPadInOut30mA | typ | iovdd=1.7 vdd=1.2 T=-25 | pullup: pullup | 0.066 | 1.85e-05 A | at 1.088 V |
| sg13g2_IOPadInOut30mA | typ | iovdd=3.55 vdd=1.2 T=110 | pulldown: pulldown | 0.477 | -0.001016 A | at 6.485 V |
| sg13g2_IOPadInOut30mA | typ | iovdd=3.55 vdd=1.2 T=110 | power_clamp: power_clamp | 0.760 | -0.0001052 A | at 4.26 V |
| sg13g2_IOPadInOut30mA | typ | iovdd=3.55 vdd=1.2 T=110 | gnd_clamp: gnd_clamp | 0.406 | 2.096e-05 A | at -0.72 V |
| sg13g2_IOPadInOut30mA | typ | iovdd=1.7 vdd=1.2 T=-25 | waveform anchors: falling 200 Ohm to 0 VDD anchors | 0.455 | -1.936e-11 s | the 20 % crossing |
| sg13g2_IOPadInOut30mA | typ | iovdd=1.7 vdd=1.2 T=-25 | waveforms: falling 200 Ohm to 0 VDD | 0.215 | -0.0119 V | phase 51 |
| sg13g2_IOPadInOut30mA | typ | iovdd=1.7 vdd=1.2 T=-25 | c_comp: c_comp | 0.004 | -4.653e-17 F |  |
| sg13g2_IOPadInOut30mA | typ | iovdd=1.7 vdd=1.2 T=-25 | vinl: vinl | 0.000 | 8.963e-06 V |  |
| sg13g2_IOPadInOut30mA | typ | iovdd=1.7 vdd=1.2 T=-25 | vinh: vinh | 0.000 | 7.427e-06 V |  |
| sg13g2_IOPadInOut30mA | typ | iovdd=3.55 vdd=1.2 T=110 | vth: vth | 0.020 | -0.0006052 V |  |

## Playback of the InOut fit's file at the held-out points

Delays and 20-80 % slews on FIT_LOADS: the fit's file and the fresh characterisation's, each against the fresh transistor pad, and the fit against the fresh file (gated, within max(5 %, 2 ps) of the transistor's figure).

| point | row | fit vs transistor | fresh file vs transistor | fit vs fresh file / limit |
|---|---|---:|---:|---:|
| iovdd=1.7 vdd=1.2 T=-25 | lumped_4p pad delay rise | +0.13 % | +0.08 % | 0.010 |
| iovdd=1.7 vdd=1.2 T=-25 | lumped_4p pad delay fall | -0.00 % | -0.42 % | 0.083 |
| iovdd=1.7 vdd=1.2 T=-25 | lumped_4p pad slew rise 20-80 | -1.68 % | -1.45 % | 0.046 |
| iovdd=1.7 vdd=1.2 T=-25 | lumped_4p pad slew fall 20-80 | -5.42 % | -4.43 % | 0.198 |
| iovdd=1.7 vdd=1.2 T=-25 | line50_split100 rx delay rise | +0.21 % | -0.04 % | 0.049 |
| iovdd=1.7 vdd=1.2 T=-25 | line50_split100 rx delay fall | +0.05 % | +0.15 % | 0.020 |
| iovdd=1.7 vdd=1.2 T=-25 | line50_split100 rx slew rise 20-80 | -0.06 % | -0.18 % | 0.025 |
| iovdd=1.7 vdd=1.2 T=-25 | line50_split100 rx slew fall 20-80 | +1.59 % | +1.51 % | 0.015 |
| iovdd=1.7 vdd=1.2 T=-25 | pulldown220_3p pad delay rise | -0.19 % | -0.01 % | 0.037 |
| iovdd=1.7 vdd=1.2 T=-25 | pulldown220_3p pad delay fall | -2.26 % | -3.03 % | 0.154 |
| iovdd=1.7 vdd=1.2 T=-25 | pulldown220_3p pad slew rise 20-80 | -2.41 % | -1.32 % | 0.219 |
| iovdd=1.7 vdd=1.2 T=-25 | pulldown220_3p pad slew fall 20-80 | -1.23 % | +0.30 % | 0.304 |
| iovdd=3.55 vdd=1.2 T=110 | lumped_4p pad delay rise | -0.14 % | -0.11 % | 0.007 |
| iovdd=3.55 vdd=1.2 T=110 | lumped_4p pad delay fall | -0.65 % | -0.49 % | 0.031 |
| iovdd=3.55 vdd=1.2 T=110 | lumped_4p pad slew rise 20-80 | -1.68 % | -1.72 % | 0.009 |
| iovdd=3.55 vdd=1.2 T=110 | lumped_4p pad slew fall 20-80 | -1.08 % | -1.32 % | 0.048 |
| iovdd=3.55 vdd=1.2 T=110 | line50_split100 rx delay rise | -0.05 % | -0.02 % | 0.008 |
| iovdd=3.55 vdd=1.2 T=110 | line50_split100 rx delay fall | +0.08 % | +0.03 % | 0.010 |
| iovdd=3.55 vdd=1.2 T=110 | line50_split100 rx slew rise 20-80 | -1.59 % | -1.33 % | 0.053 |
| iovdd=3.55 vdd=1.2 T=110 | line50_split100 rx slew fall 20-80 | +0.05 % | +0.11 % | 0.013 |
| iovdd=3.55 vdd=1.2 T=110 | pulldown220_3p pad delay rise | +0.17 % | +0.15 % | 0.003 |
| iovdd=3.55 vdd=1.2 T=110 | pulldown220_3p pad delay fall | -2.31 % | -2.33 % | 0.004 |
| iovdd=3.55 vdd=1.2 T=110 | pulldown220_3p pad slew rise 20-80 | -0.74 % | -0.92 % | 0.036 |
| iovdd=3.55 vdd=1.2 T=110 | pulldown220_3p pad slew fall 20-80 | -2.36 % | -2.35 % | 0.002 |
| iovdd=2.4 vdd=1.2 T=85 | lumped_4p pad delay rise | +0.02 % | +0.02 % | 0.000 |
| iovdd=2.4 vdd=1.2 T=85 | lumped_4p pad delay fall | -0.66 % | -0.65 % | 0.003 |
| iovdd=2.4 vdd=1.2 T=85 | lumped_4p pad slew rise 20-80 | -0.98 % | -1.00 % | 0.004 |
| iovdd=2.4 vdd=1.2 T=85 | lumped_4p pad slew fall 20-80 | -2.40 % | -2.46 % | 0.014 |
| iovdd=2.4 vdd=1.2 T=85 | line50_split100 rx delay rise | -0.05 % | -0.04 % | 0.003 |
| iovdd=2.4 vdd=1.2 T=85 | line50_split100 rx delay fall | +0.04 % | +0.04 % | 0.000 |
| iovdd=2.4 vdd=1.2 T=85 | line50_split100 rx slew rise 20-80 | -0.39 % | -0.29 % | 0.019 |
| iovdd=2.4 vdd=1.2 T=85 | line50_split100 rx slew fall 20-80 | +1.43 % | +1.39 % | 0.008 |
| iovdd=2.4 vdd=1.2 T=85 | pulldown220_3p pad delay rise | -0.05 % | -0.05 % | 0.000 |
| iovdd=2.4 vdd=1.2 T=85 | pulldown220_3p pad delay fall | -3.41 % | -3.35 % | 0.012 |
| iovdd=2.4 vdd=1.2 T=85 | pulldown220_3p pad slew rise 20-80 | -1.39 % | -1.47 % | 0.017 |
| iovdd=2.4 vdd=1.2 T=85 | pulldown220_3p pad slew fall 20-80 | -1.57 % | -1.66 % | 0.018 |

## Planted faults (patched copies)

- the selector taking the maximum AICc: the planted order in 0 (order 2) and 0 (order 4) of 50 seeds
- fit_temperature_negated.patch: 108 of 132 held-out tables past their limits, the worst power_clamp at sg13g2_IOPadInOut30mA typ iovdd=1.7 vdd=1.2 T=-25 (22.5 times its limit)
- fit_iovdd_of_3v3.patch: 54 of 132 held-out tables past their limits, the worst falling 50 Ohm to 1 VDD at sg13g2_IOPadInOut30mA typ iovdd=1.7 vdd=1.2 T=-25 (76.7 times its limit)
