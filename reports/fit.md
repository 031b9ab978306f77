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
| sg13g2_IOPadIn | typ | 37 | power_clamp | 561 | 1: 1, 2: 5, 3: 50, 4: 132, 5: 373 | 550 | 78 % |
| sg13g2_IOPadIn | typ | 37 | gnd_clamp | 561 | 2: 2, 3: 9, 4: 67, 5: 235, 6: 248 | 529 | 82 % |
| sg13g2_IOPadIn | typ | 37 | c_comp | 1 | 5: 1 | 1 | 100 % |
| sg13g2_IOPadIn | typ | 37 | vinl | 1 | 6: 1 | 1 | 100 % |
| sg13g2_IOPadIn | typ | 37 | vinh | 1 | 6: 1 | 1 | 100 % |
| sg13g2_IOPadIn | typ | 37 | vth | 1 | 1: 1 | 1 | 0 % |
| sg13g2_IOPadIn | max | 37 | power_clamp | 561 | 1: 1, 2: 9, 3: 60, 4: 118, 5: 373 | 550 | 78 % |
| sg13g2_IOPadIn | max | 37 | gnd_clamp | 561 | 2: 2, 3: 9, 4: 67, 5: 230, 6: 253 | 529 | 81 % |
| sg13g2_IOPadIn | max | 37 | c_comp | 1 | 4: 1 | 1 | 0 % |
| sg13g2_IOPadIn | max | 37 | vinl | 1 | 5: 1 | 1 | 100 % |
| sg13g2_IOPadIn | max | 37 | vinh | 1 | 5: 1 | 1 | 100 % |
| sg13g2_IOPadIn | max | 37 | vth | 1 | 2: 1 | 1 | 100 % |
| sg13g2_IOPadInOut30mA | typ | 25 | pullup | 561 | 4: 561 | 502 | 100 % |
| sg13g2_IOPadInOut30mA | typ | 25 | pulldown | 561 | 3: 11, 4: 550 | 553 | 96 % |
| sg13g2_IOPadInOut30mA | typ | 25 | power_clamp | 561 | 1: 1, 3: 3, 4: 557 | 105 | 99 % |
| sg13g2_IOPadInOut30mA | typ | 25 | gnd_clamp | 561 | 2: 4, 3: 7, 4: 550 | 38 | 98 % |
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
| sg13g2_IOPadInOut30mA | typ | iovdd=2.4 vdd=1.2 T=85 | pullup: pullup | 0.078 | -5.326e-05 A | at -2.4 V |
| sg13g2_IOPadInOut30mA | typ | iovdd=1.7 vdd=1.2 T=-25 | pulldown: pulldown | 0.592 | 0.0002676 A | at 3.3 V |
| sg13g2_IOPadInOut30mA | typ | iovdd=1.7 vdd=1.2 T=-25 | power_clamp: power_clamp | 0.582 | 6.156e-05 A | at 2.49 V |
| sg13g2_IOPadInOut30mA | typ | iovdd=1.7 vdd=1.2 T=-25 | gnd_clamp: gnd_clamp | 0.360 | -1.855e-05 A | at -0.76 V |
| sg13g2_IOPadInOut30mA | typ | iovdd=1.7 vdd=1.2 T=-25 | waveform anchors: falling 200 Ohm to 0 VDD anchors | 0.455 | -1.936e-11 s | the 20 % crossing |
| sg13g2_IOPadInOut30mA | typ | iovdd=1.7 vdd=1.2 T=-25 | waveforms: falling 200 Ohm to 0 VDD | 0.215 | -0.0119 V | phase 51 |
| sg13g2_IOPadInOut30mA | typ | iovdd=1.7 vdd=1.2 T=-25 | c_comp: c_comp | 0.004 | -4.653e-17 F |  |
| sg13g2_IOPadInOut30mA | typ | iovdd=1.7 vdd=1.2 T=-25 | vinl: vinl | 0.000 | 8.963e-06 V |  |
| sg13g2_IOPadInOut30mA | typ | iovdd=1.7 vdd=1.2 T=-25 | vinh: vinh | 0.000 | 7.427e-06 V |  |
| sg13g2_IOPadInOut30mA | typ | iovdd=3.55 vdd=1.2 T=110 | vth: vth | 0.020 | -0.0006052 V |  |

## Playback of the InOut fit's file at the held-out points

Against the fresh transistor pad, within max(5 %, 2 ps); the fresh characterisation's own file beside it (information).

| point | row | fit | fresh file |
|---|---|---:|---:|
| iovdd=1.7 vdd=1.2 T=-25 | lumped_4p pad delay rise | +0.13 % | +0.08 % |
| iovdd=1.7 vdd=1.2 T=-25 | lumped_4p pad delay fall | +0.00 % | -0.42 % |
| iovdd=1.7 vdd=1.2 T=-25 | lumped_4p pad slew rise 20-80 | -1.69 % | -1.45 % |
| iovdd=1.7 vdd=1.2 T=-25 | lumped_4p pad slew fall 20-80 | -5.45 % | -4.43 % |
| iovdd=1.7 vdd=1.2 T=-25 | line50_split100 rx delay rise | +0.21 % | -0.04 % |
| iovdd=1.7 vdd=1.2 T=-25 | line50_split100 rx delay fall | +0.05 % | +0.15 % |
| iovdd=1.7 vdd=1.2 T=-25 | line50_split100 rx slew rise 20-80 | -0.06 % | -0.18 % |
| iovdd=1.7 vdd=1.2 T=-25 | line50_split100 rx slew fall 20-80 | +1.58 % | +1.51 % |
| iovdd=1.7 vdd=1.2 T=-25 | pulldown220_3p pad delay rise | -0.19 % | -0.01 % |
| iovdd=1.7 vdd=1.2 T=-25 | pulldown220_3p pad delay fall | -2.25 % | -3.03 % |
| iovdd=1.7 vdd=1.2 T=-25 | pulldown220_3p pad slew rise 20-80 | -2.42 % | -1.32 % |
| iovdd=1.7 vdd=1.2 T=-25 | pulldown220_3p pad slew fall 20-80 | -1.24 % | +0.30 % |
| iovdd=3.55 vdd=1.2 T=110 | lumped_4p pad delay rise | -0.15 % | -0.11 % |
| iovdd=3.55 vdd=1.2 T=110 | lumped_4p pad delay fall | -0.65 % | -0.49 % |
| iovdd=3.55 vdd=1.2 T=110 | lumped_4p pad slew rise 20-80 | -1.69 % | -1.72 % |
| iovdd=3.55 vdd=1.2 T=110 | lumped_4p pad slew fall 20-80 | -1.09 % | -1.32 % |
| iovdd=3.55 vdd=1.2 T=110 | line50_split100 rx delay rise | -0.05 % | -0.02 % |
| iovdd=3.55 vdd=1.2 T=110 | line50_split100 rx delay fall | +0.08 % | +0.03 % |
| iovdd=3.55 vdd=1.2 T=110 | line50_split100 rx slew rise 20-80 | -1.59 % | -1.33 % |
| iovdd=3.55 vdd=1.2 T=110 | line50_split100 rx slew fall 20-80 | +0.05 % | +0.11 % |
| iovdd=3.55 vdd=1.2 T=110 | pulldown220_3p pad delay rise | +0.17 % | +0.15 % |
| iovdd=3.55 vdd=1.2 T=110 | pulldown220_3p pad delay fall | -2.31 % | -2.33 % |
| iovdd=3.55 vdd=1.2 T=110 | pulldown220_3p pad slew rise 20-80 | -0.74 % | -0.92 % |
| iovdd=3.55 vdd=1.2 T=110 | pulldown220_3p pad slew fall 20-80 | -2.36 % | -2.35 % |
| iovdd=2.4 vdd=1.2 T=85 | lumped_4p pad delay rise | +0.02 % | +0.02 % |
| iovdd=2.4 vdd=1.2 T=85 | lumped_4p pad delay fall | -0.66 % | -0.65 % |
| iovdd=2.4 vdd=1.2 T=85 | lumped_4p pad slew rise 20-80 | -0.98 % | -1.00 % |
| iovdd=2.4 vdd=1.2 T=85 | lumped_4p pad slew fall 20-80 | -2.40 % | -2.46 % |
| iovdd=2.4 vdd=1.2 T=85 | line50_split100 rx delay rise | -0.05 % | -0.04 % |
| iovdd=2.4 vdd=1.2 T=85 | line50_split100 rx delay fall | +0.04 % | +0.04 % |
| iovdd=2.4 vdd=1.2 T=85 | line50_split100 rx slew rise 20-80 | -0.39 % | -0.29 % |
| iovdd=2.4 vdd=1.2 T=85 | line50_split100 rx slew fall 20-80 | +1.43 % | +1.39 % |
| iovdd=2.4 vdd=1.2 T=85 | pulldown220_3p pad delay rise | -0.05 % | -0.05 % |
| iovdd=2.4 vdd=1.2 T=85 | pulldown220_3p pad delay fall | -3.41 % | -3.35 % |
| iovdd=2.4 vdd=1.2 T=85 | pulldown220_3p pad slew rise 20-80 | -1.39 % | -1.47 % |
| iovdd=2.4 vdd=1.2 T=85 | pulldown220_3p pad slew fall 20-80 | -1.56 % | -1.66 % |

## Planted faults (patched copies)

- the selector taking the maximum AICc: the planted order in 0 (order 2) and 0 (order 4) of 50 seeds
- fit_temperature_negated.patch: 108 of 132 held-out tables past their limits, the worst power_clamp at sg13g2_IOPadInOut30mA typ iovdd=3.55 vdd=1.2 T=110 (20 times its limit)
