# Use case 2 over every pad and corner (`make fit`)

Written by studies/fit_report.py from `make fit` on 2dd7360, 2026-12-18: each pad's design of 37 points in each corner, the held-out points (1.7 V, -25 C), (3.55 V, 110 C), (2.4 V, 85 C). A fit that misses at a held-out point is not written (`tampad fit` exits 1); one whose runs failed has no figures (its deck is named in make's output).

| pad | corner | fit | worst held-out table / limit | where | orders chosen (order: entries) | D-P pass | playback: fit against the fresh file, worst / limit |
|---|---|---|---|---|---|---:|---|
| sg13g2_IOPadOut4mA | typ | written | 0.480 | pulldown at 6.348 V, iovdd=3.55 vdd=1.2 T=110 | 1: 1, 2: 21, 3: 85, 4: 876, 5: 5925, 6: 220 | 80 % | 0.055 (line50_split100 rx slew rise 20-80: fit -0.07 %, fresh file +0.21 % against the transistor) |
| sg13g2_IOPadOut4mA | min | written | 0.564 | pulldown at 6.895 V, iovdd=3.55 vdd=1.08 T=110 | 1: 3, 2: 14, 3: 133, 4: 961, 5: 5705, 6: 312 | 83 % | 0.228 (line50_split100 rx slew fall 20-80: fit +1.15 %, fresh file +0.01 % against the transistor) |
| sg13g2_IOPadOut4mA | max | written | 0.421 | pulldown at 6.28 V, iovdd=3.55 vdd=1.32 T=110 | 1: 1, 2: 12, 3: 186, 4: 923, 5: 5892, 6: 114 | 88 % | 0.140 (line50_split100 rx slew rise 20-80: fit -0.25 %, fresh file +0.45 % against the transistor) |
| sg13g2_IOPadOut16mA | typ | written | 0.708 | power_clamp at 4.28 V, iovdd=3.55 vdd=1.2 T=110 | 1: 1, 2: 9, 3: 106, 4: 548, 5: 6275, 6: 189 | 84 % | 0.124 (lumped_4p pad slew rise 20-80: fit -3.10 %, fresh file -2.48 % against the transistor) |
| sg13g2_IOPadOut16mA | min | written | 0.809 | power_clamp at 4.28 V, iovdd=3.55 vdd=1.08 T=110 | 1: 2, 2: 5, 3: 115, 4: 515, 5: 6151, 6: 340 | 81 % | 0.109 (lumped_4p pad slew rise 20-80: fit -2.93 %, fresh file -2.39 % against the transistor) |
| sg13g2_IOPadOut16mA | max | written | 0.609 | power_clamp at 4.28 V, iovdd=3.55 vdd=1.32 T=110 | 1: 3, 2: 23, 3: 93, 4: 582, 5: 6275, 6: 152 | 81 % | 0.091 (lumped_4p pad slew rise 20-80: fit -2.81 %, fresh file -2.36 % against the transistor) |
| sg13g2_IOPadOut30mA | typ | written | 0.710 | power_clamp at 4.27 V, iovdd=3.55 vdd=1.2 T=110 | 1: 1, 2: 11, 3: 114, 4: 543, 5: 6062, 6: 140 | 86 % | 0.116 (lumped_4p pad slew fall 20-80: fit -1.90 %, fresh file -1.32 % against the transistor) |
| sg13g2_IOPadOut30mA | min | written | 0.852 | power_clamp at 4.27 V, iovdd=3.55 vdd=1.08 T=110 | 1: 1, 2: 7, 3: 80, 4: 535, 5: 6063, 6: 185 | 88 % | 0.107 (line50_split100 rx slew fall 20-80: fit +1.08 %, fresh file +1.62 % against the transistor) |
| sg13g2_IOPadOut30mA | max | written | 0.582 | power_clamp at 4.27 V, iovdd=3.55 vdd=1.32 T=110 | 1: 1, 2: 4, 3: 96, 4: 531, 5: 6093, 6: 146 | 81 % | 0.093 (pulldown220_3p pad slew fall 20-80: fit -1.17 %, fresh file -0.71 % against the transistor) |
| sg13g2_IOPadInOut30mA | typ | written | 0.709 | power_clamp at 4.27 V, iovdd=3.55 vdd=1.2 T=110 | 1: 2, 2: 3, 3: 133, 4: 749, 5: 5835, 6: 152 | 86 % | 0.157 (pulldown220_3p pad slew rise 20-80: fit -2.10 %, fresh file -1.32 % against the transistor) |
| sg13g2_IOPadInOut30mA | min | not made: its runs failed | | | | | |
| sg13g2_IOPadInOut30mA | max | written | 0.582 | power_clamp at 4.27 V, iovdd=3.55 vdd=1.32 T=110 | 1: 1, 2: 19, 3: 119, 4: 686, 5: 5894, 6: 155 | 82 % | 0.086 (pulldown220_3p pad slew fall 20-80: fit -0.64 %, fresh file -0.22 % against the transistor) |
| sg13g2_IOPadIn | typ | written | 0.017 | vth , iovdd=2.4 vdd=1.2 T=85 | 1: 2, 2: 7, 3: 59, 4: 198, 5: 600, 6: 260 | 81 % | |
| sg13g2_IOPadIn | min | not made: its runs failed | | | | | |
| sg13g2_IOPadIn | max | written | 0.025 | c_comp , iovdd=1.7 vdd=1.32 T=-25 | 1: 1, 2: 12, 3: 69, 4: 185, 5: 596, 6: 263 | 81 % | |

## The worst held-out entry of each kind of table, by corner

Over every pad whose fit was made (its held-out figures), in units of the limit.

| corner | table | worst / limit | pad, point, where, fit - fresh |
|---|---|---:|---|
| typ | pullup | 0.025 | sg13g2_IOPadOut4mA typ iovdd=1.7: pullup at -1.593 V, -1.25e-06 A |
| typ | pulldown | 0.502 | sg13g2_IOPadOut16mA typ iovdd=3.55: pulldown at 6.348 V, -0.000546 A |
| typ | power_clamp | 0.710 | sg13g2_IOPadOut30mA typ iovdd=3.55: power_clamp at 4.27 V, -0.000109 A |
| typ | gnd_clamp | 0.387 | sg13g2_IOPadOut30mA typ iovdd=3.55: gnd_clamp at -0.72 V, 1.99e-05 A |
| typ | waveform anchors | 0.513 | sg13g2_IOPadOut30mA typ iovdd=1.7: falling 200 Ohm to 0 VDD anchors the 5 % crossing, 1.21e-11 s |
| typ | waveforms | 0.189 | sg13g2_IOPadOut4mA typ iovdd=1.7: rising 50 Ohm to 1 VDD phase 124, 0.00054 V |
| typ | c_comp | 0.005 | sg13g2_IOPadIn typ iovdd=3.55: c_comp , -2.85e-17 F |
| typ | vinl | 0.000 | sg13g2_IOPadInOut30mA typ iovdd=3.55: vinl , -6.22e-07 V |
| typ | vinh | 0.000 | sg13g2_IOPadInOut30mA typ iovdd=3.55: vinh , -3.01e-07 V |
| typ | vth | 0.017 | sg13g2_IOPadInOut30mA typ iovdd=2.4: vth , 0.000509 V |
| min | pullup | 0.028 | sg13g2_IOPadOut4mA min iovdd=3.55: pullup at -0.4 V, -4.72e-06 A |
| min | pulldown | 0.564 | sg13g2_IOPadOut4mA min iovdd=3.55: pulldown at 6.895 V, -0.000167 A |
| min | power_clamp | 0.852 | sg13g2_IOPadOut30mA min iovdd=3.55: power_clamp at 4.27 V, -0.000119 A |
| min | gnd_clamp | 0.330 | sg13g2_IOPadOut30mA min iovdd=3.55: gnd_clamp at -0.73 V, 1.65e-05 A |
| min | waveform anchors | 0.421 | sg13g2_IOPadOut30mA min iovdd=1.7: falling 200 Ohm to 0 VDD anchors the 5 % crossing, 1.52e-11 s |
| min | waveforms | 0.187 | sg13g2_IOPadOut4mA min iovdd=1.7: rising 50 Ohm to 1 VDD phase 143, -0.000452 V |
| min | c_comp | 0.001 | sg13g2_IOPadOut30mA min iovdd=3.55: c_comp , -5.95e-18 F |
| max | pullup | 0.024 | sg13g2_IOPadOut4mA max iovdd=1.7: pullup at -0.61 V, -1.21e-06 A |
| max | pulldown | 0.421 | sg13g2_IOPadOut4mA max iovdd=3.55: pulldown at 6.28 V, -0.000123 A |
| max | power_clamp | 0.609 | sg13g2_IOPadOut16mA max iovdd=3.55: power_clamp at 4.28 V, -6.04e-05 A |
| max | gnd_clamp | 0.320 | sg13g2_IOPadOut30mA max iovdd=3.55: gnd_clamp at -0.7 V, 1.62e-05 A |
| max | waveform anchors | 0.246 | sg13g2_IOPadInOut30mA max iovdd=3.55: falling 200 Ohm to 0 VDD anchors the 5 % crossing, -7.95e-12 s |
| max | waveforms | 0.188 | sg13g2_IOPadOut4mA max iovdd=1.7: rising 50 Ohm to 0 VDD phase 29, -0.000464 V |
| max | c_comp | 0.025 | sg13g2_IOPadIn max iovdd=1.7: c_comp , 1.44e-16 F |
| max | vinl | 0.000 | sg13g2_IOPadInOut30mA max iovdd=3.55: vinl , 4.72e-07 V |
| max | vinh | 0.000 | sg13g2_IOPadInOut30mA max iovdd=3.55: vinh , -6.44e-07 V |
| max | vth | 0.008 | sg13g2_IOPadInOut30mA max iovdd=1.7: vth , 0.000242 V |

ngspice: 2396 runs, 2396 from the cache.
