# The whole matrix (make verify)

Written by `make verify` at 8c8f95b with changes not committed on 2026-12-18: 4 cores, 8440 fresh ngspice runs, 4872 s of ngspice CPU, 32.5 min for the pytest session. It plays every test load on every driver in every corner at 1.8, 2.5 and 3.3 V, and conftest.EXTRA beside them; CI plays the fixed sample of tests/ci_sample.py. Limit of delays and slews: max(5 %, 2 ps). Times in ps.

## Rows out of tolerance

| pad | iovdd | corner | measure | variant | transistor | model | error | verdict |
|---|---|---|---|---|---|---|---|---|
| sg13g2_IOPadInOut30mA | 1.8 V | min | pulldown1k_3p pad slew fall 20-80 | light | 1439.57 ps | 1524.68 ps | +5.91 % | known gap (recorded +5.91 %) |
| sg13g2_IOPadOut16mA | 3.3 V | max | r50gnd_2p pad slew fall 20-80 | std | 225.47 ps | 238.35 ps | +5.71 % | known gap (recorded +5.71 %) |
| sg13g2_IOPadOut30mA | 1.8 V | min | pulldown1k_3p pad delay fall | light | 3236.91 ps | 3402.87 ps | +5.13 % | known gap (recorded +5.13 %) |
| sg13g2_IOPadOut30mA | 1.8 V | min | pulldown1k_3p pad slew fall 20-80 | light | 1457.57 ps | 1549.06 ps | +6.28 % | known gap (recorded +6.28 %) |
| sg13g2_IOPadOut30mA | 1.8 V | typ | pulldown1k_3p pad slew fall 20-80 | pulldown_weak | 932.65 ps | 883.24 ps | -5.30 % | known gap (recorded -5.3 %) |
| sg13g2_IOPadOut30mA | 2.5 V | min | pulldown1k_3p pad slew fall 20-80 | pulldown_weak | 1092.64 ps | 1032.62 ps | -5.49 % | known gap (recorded -5.49 %) |
| sg13g2_IOPadOut4mA | 1.8 V | max | line50_5p rx delay rise | line | 10465.00 ps | 11047.85 ps | +5.57 % | known gap (recorded +5.57 %) |
| sg13g2_IOPadOut4mA | 2.5 V | max | line65_1n_2p rx delay rise | line | 8351.92 ps | 7814.52 ps | -6.43 % | known gap (recorded -6.43 %) |
| sg13g2_IOPadOut4mA | 2.8 V | max | line50_series22_5p rx slew rise 20-80 | line | 7334.18 ps | 7807.56 ps | +6.45 % | known gap (recorded +6.45 %) |
| sg13g2_IOPadOut4mA | 2.8 V | max | line65_1n_2p rx slew fall 20-80 | line | 8285.46 ps | 6902.16 ps | -16.70 % | known gap (recorded -16.7 %) |

## Worst delay and slew of each driver, supply and corner

| pad | iovdd | corner | kind | measure | transistor | model | error |
|---|---|---|---|---|---|---|---|
| sg13g2_IOPadInOut30mA | 1.8 V | max | delay | pulldown220_3p pad delay fall | 1144.48 ps | 1110.11 ps | -3.00 % |
| sg13g2_IOPadInOut30mA | 1.8 V | max | slew | line50_2n_47p rx slew rise 20-80 | 9384.52 ps | 9784.50 ps | +4.26 % |
| sg13g2_IOPadInOut30mA | 1.8 V | min | delay | pulldown1k_3p pad delay fall | 3363.99 ps | 3528.76 ps | +4.90 % |
| sg13g2_IOPadInOut30mA | 1.8 V | min | slew | pulldown1k_3p pad slew fall 20-80 | 1439.57 ps | 1524.68 ps | +5.91 % |
| sg13g2_IOPadInOut30mA | 1.8 V | typ | delay | pulldown220_3p pad delay fall | 1598.18 ps | 1546.64 ps | -3.23 % |
| sg13g2_IOPadInOut30mA | 1.8 V | typ | slew | lumped_4p pad slew fall 20-80 | 1137.77 ps | 1093.19 ps | -3.92 % |
| sg13g2_IOPadInOut30mA | 2.5 V | max | delay | pulldown680_10p pad delay fall | 1416.86 ps | 1455.88 ps | +2.75 % |
| sg13g2_IOPadInOut30mA | 2.5 V | max | slew | lumped_15p pad slew rise 20-80 | 1253.84 ps | 1220.91 ps | -2.63 % |
| sg13g2_IOPadInOut30mA | 2.5 V | min | delay | pulldown220_3p pad delay fall | 2306.50 ps | 2242.27 ps | -2.78 % |
| sg13g2_IOPadInOut30mA | 2.5 V | min | slew | line65_1n_2p rx slew fall 20-80 | 2860.10 ps | 2754.54 ps | -3.69 % |
| sg13g2_IOPadInOut30mA | 2.5 V | typ | delay | pulldown220_3p pad delay fall | 1400.14 ps | 1361.18 ps | -2.78 % |
| sg13g2_IOPadInOut30mA | 2.5 V | typ | slew | line50_series22_5p rx slew rise 20-80 | 1879.00 ps | 1827.74 ps | -2.73 % |
| sg13g2_IOPadInOut30mA | 3.3 V | max | delay | pulldown680_10p pad delay fall | 1292.29 ps | 1323.90 ps | +2.45 % |
| sg13g2_IOPadInOut30mA | 3.3 V | max | slew | r50gnd_2p pad slew fall 20-80 | 324.42 ps | 334.61 ps | +3.14 % |
| sg13g2_IOPadInOut30mA | 3.3 V | min | delay | pulldown220_3p pad delay fall | 2523.92 ps | 2465.17 ps | -2.33 % |
| sg13g2_IOPadInOut30mA | 3.3 V | min | slew | split220_4p pad slew fall 20-80 | 1015.66 ps | 988.86 ps | -2.64 % |
| sg13g2_IOPadInOut30mA | 3.3 V | typ | delay | pulldown680_10p pad delay fall | 1938.51 ps | 1977.26 ps | +2.00 % |
| sg13g2_IOPadInOut30mA | 3.3 V | typ | slew | lumped_15p pad slew rise 20-80 | 1383.73 ps | 1350.47 ps | -2.40 % |
| sg13g2_IOPadOut16mA | 1.8 V | max | delay | line40_2n_1p rx delay fall | 6868.26 ps | 6854.70 ps | -0.20 % |
| sg13g2_IOPadOut16mA | 1.8 V | max | slew | line40_2n_1p rx slew fall 20-80 | 8255.79 ps | 8209.30 ps | -0.56 % |
| sg13g2_IOPadOut16mA | 1.8 V | min | delay | line65_1n_2p rx delay fall | 8590.52 ps | 8405.44 ps | -2.15 % |
| sg13g2_IOPadOut16mA | 1.8 V | min | slew | lumped_4p pad slew rise 20-80 | 2372.01 ps | 2283.13 ps | -3.75 % |
| sg13g2_IOPadOut16mA | 1.8 V | typ | delay | pulldown220_3p pad delay fall | 1073.96 ps | 1094.46 ps | +1.91 % |
| sg13g2_IOPadOut16mA | 1.8 V | typ | slew | pulldown220_3p pad slew rise 20-80 | 1209.74 ps | 1170.78 ps | -3.22 % |
| sg13g2_IOPadOut16mA | 2.5 V | max | delay | r50gnd_2p pad delay fall | 469.20 ps | 476.30 ps | +1.51 % |
| sg13g2_IOPadOut16mA | 2.5 V | max | slew | r50gnd_2p pad slew fall 20-80 | 269.66 ps | 280.55 ps | +4.04 % |
| sg13g2_IOPadOut16mA | 2.5 V | min | delay | pulldown220_3p pad delay fall | 1731.45 ps | 1754.23 ps | +1.32 % |
| sg13g2_IOPadOut16mA | 2.5 V | min | slew | lumped_4p pad slew rise 20-80 | 1476.86 ps | 1427.30 ps | -3.36 % |
| sg13g2_IOPadOut16mA | 2.5 V | typ | delay | pulldown220_3p pad delay fall | 996.01 ps | 1008.71 ps | +1.28 % |
| sg13g2_IOPadOut16mA | 2.5 V | typ | slew | lumped_4p pad slew rise 20-80 | 944.97 ps | 921.85 ps | -2.45 % |
| sg13g2_IOPadOut16mA | 3.3 V | max | delay | pulldown220_3p pad delay fall | 690.79 ps | 701.91 ps | +1.61 % |
| sg13g2_IOPadOut16mA | 3.3 V | max | slew | r50gnd_2p pad slew fall 20-80 | 225.47 ps | 238.35 ps | +5.71 % |
| sg13g2_IOPadOut16mA | 3.3 V | min | delay | line50_5p rx delay rise | 4730.93 ps | 4773.45 ps | +0.90 % |
| sg13g2_IOPadOut16mA | 3.3 V | min | slew | lumped_4p pad slew rise 20-80 | 1109.41 ps | 1077.81 ps | -2.85 % |
| sg13g2_IOPadOut16mA | 3.3 V | typ | delay | line65_1n_2p rx delay rise | 2701.18 ps | 2732.35 ps | +1.15 % |
| sg13g2_IOPadOut16mA | 3.3 V | typ | slew | r50gnd_2p pad slew fall 20-80 | 334.38 ps | 343.87 ps | +2.84 % |
| sg13g2_IOPadOut30mA | 1.8 V | max | delay | pulldown220_3p pad delay fall | 1093.84 ps | 1059.21 ps | -3.17 % |
| sg13g2_IOPadOut30mA | 1.8 V | max | slew | line50_2n_47p rx slew rise 20-80 | 9370.64 ps | 9791.11 ps | +4.49 % |
| sg13g2_IOPadOut30mA | 1.8 V | min | delay | pulldown1k_3p pad delay fall | 3236.91 ps | 3402.87 ps | +5.13 % |
| sg13g2_IOPadOut30mA | 1.8 V | min | slew | pulldown1k_3p pad slew fall 20-80 | 1457.57 ps | 1549.06 ps | +6.28 % |
| sg13g2_IOPadOut30mA | 1.8 V | typ | delay | pulldown1k_3p pad delay fall | 2007.59 ps | 1957.85 ps | -2.48 % |
| sg13g2_IOPadOut30mA | 1.8 V | typ | slew | pulldown1k_3p pad slew fall 20-80 | 932.65 ps | 883.24 ps | -5.30 % |
| sg13g2_IOPadOut30mA | 2.5 V | max | delay | pulldown680_10p pad delay fall | 1367.80 ps | 1406.18 ps | +2.81 % |
| sg13g2_IOPadOut30mA | 2.5 V | max | slew | lumped_15p pad slew rise 20-80 | 1252.73 ps | 1219.78 ps | -2.63 % |
| sg13g2_IOPadOut30mA | 2.5 V | min | delay | pulldown1k_3p pad delay fall | 2702.89 ps | 2632.61 ps | -2.60 % |
| sg13g2_IOPadOut30mA | 2.5 V | min | slew | pulldown1k_3p pad slew fall 20-80 | 1092.64 ps | 1032.62 ps | -5.49 % |
| sg13g2_IOPadOut30mA | 2.5 V | typ | delay | pulldown220_3p pad delay fall | 1318.79 ps | 1279.33 ps | -2.99 % |
| sg13g2_IOPadOut30mA | 2.5 V | typ | slew | line50_series22_5p rx slew rise 20-80 | 1877.56 ps | 1826.29 ps | -2.73 % |
| sg13g2_IOPadOut30mA | 3.3 V | max | delay | pulldown680_10p pad delay fall | 1244.97 ps | 1275.86 ps | +2.48 % |
| sg13g2_IOPadOut30mA | 3.3 V | max | slew | r50gnd_2p pad slew fall 20-80 | 334.38 ps | 343.60 ps | +2.76 % |
| sg13g2_IOPadOut30mA | 3.3 V | min | delay | pulldown220_3p pad delay fall | 2399.66 ps | 2340.69 ps | -2.46 % |
| sg13g2_IOPadOut30mA | 3.3 V | min | slew | split220_4p pad slew fall 20-80 | 1048.49 ps | 1016.98 ps | -3.01 % |
| sg13g2_IOPadOut30mA | 3.3 V | typ | delay | pulldown220_3p pad delay fall | 1313.51 ps | 1286.10 ps | -2.09 % |
| sg13g2_IOPadOut30mA | 3.3 V | typ | slew | pulldown220_3p pad slew fall 20-80 | 549.34 ps | 534.79 ps | -2.65 % |
| sg13g2_IOPadOut4mA | 1.8 V | max | delay | line50_5p rx delay rise | 10465.00 ps | 11047.85 ps | +5.57 % |
| sg13g2_IOPadOut4mA | 1.8 V | max | slew | r50gnd_2p pad slew fall 20-80 | 184.42 ps | 189.51 ps | +2.76 % |
| sg13g2_IOPadOut4mA | 1.8 V | min | delay | series47_line50_1n_22p rx delay fall | 64517.04 ps | 65199.63 ps | +1.06 % |
| sg13g2_IOPadOut4mA | 1.8 V | min | slew | lumped_1p pad slew rise 20-80 | 2364.17 ps | 2294.76 ps | -2.94 % |
| sg13g2_IOPadOut4mA | 1.8 V | typ | delay | pulldown220_3p pad delay fall | 777.84 ps | 786.46 ps | +1.11 % |
| sg13g2_IOPadOut4mA | 1.8 V | typ | slew | line65_1n_2p rx slew rise 20-80 | 23365.27 ps | 22316.78 ps | -4.49 % |
| sg13g2_IOPadOut4mA | 2.5 V | max | delay | line65_1n_2p rx delay rise | 8351.92 ps | 7814.52 ps | -6.43 % |
| sg13g2_IOPadOut4mA | 2.5 V | max | slew | line65_1n_2p rx slew rise 20-80 | 9151.42 ps | 9202.42 ps | +0.56 % |
| sg13g2_IOPadOut4mA | 2.5 V | min | delay | pulldown220_3p pad delay fall | 1400.57 ps | 1412.60 ps | +0.86 % |
| sg13g2_IOPadOut4mA | 2.5 V | min | slew | lumped_1p pad slew rise 20-80 | 1451.80 ps | 1409.84 ps | -2.89 % |
| sg13g2_IOPadOut4mA | 2.5 V | typ | delay | pulldown220_3p pad delay fall | 777.43 ps | 786.56 ps | +1.17 % |
| sg13g2_IOPadOut4mA | 2.5 V | typ | slew | line50_5p rx slew fall 20-80 | 10419.54 ps | 10931.71 ps | +4.92 % |
| sg13g2_IOPadOut4mA | 2.8 V | max | delay | line65_1n_2p rx delay rise | 6370.84 ps | 6464.33 ps | +1.47 % |
| sg13g2_IOPadOut4mA | 2.8 V | max | slew | line65_1n_2p rx slew fall 20-80 | 8285.46 ps | 6902.16 ps | -16.70 % |
| sg13g2_IOPadOut4mA | 3.3 V | max | delay | pulldown220_3p pad delay fall | 568.82 ps | 574.91 ps | +1.07 % |
| sg13g2_IOPadOut4mA | 3.3 V | max | slew | line65_1n_2p rx slew fall 20-80 | 7592.76 ps | 7916.77 ps | +4.27 % |
| sg13g2_IOPadOut4mA | 3.3 V | min | delay | series47_line50_1n_22p rx delay rise | 29825.96 ps | 30721.46 ps | +3.00 % |
| sg13g2_IOPadOut4mA | 3.3 V | min | slew | line65_1n_2p rx slew fall 20-80 | 15929.70 ps | 15227.05 ps | -4.41 % |
| sg13g2_IOPadOut4mA | 3.3 V | typ | delay | lumped_47p pad delay fall | 20717.94 ps | 20991.23 ps | +1.32 % |
| sg13g2_IOPadOut4mA | 3.3 V | typ | slew | lumped_1p pad slew rise 20-80 | 690.75 ps | 673.36 ps | -2.52 % |
