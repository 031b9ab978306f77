# tampad's Liberty against the kit, OpenSTA and an independent bench

Written by tests/test_liberty.py (its session's own ngspice runs; CI's fixed samples, spec.LIB_KIT_SAMPLE and spec.LIB_CHECK_SAMPLE). The full grids at the kit's conditions: reports/liberty_kit.md.

## Against the kit's Liberty (read in place), at its own conditions

Median |ours / kit - 1| over spec.LIB_KIT_SAMPLE's points (limit 25 %).

| corner | arc | table | median | worst | written |
|---|---|---|---|---|---|
| typ | sg13g2_IOPadOut4mA c2p->pad | cell_rise | 5.74 % | 11.27 % | yes |
| typ | sg13g2_IOPadOut4mA c2p->pad | rise_transition | 2.52 % | 6.07 % | yes |
| typ | sg13g2_IOPadOut4mA c2p->pad | cell_fall | 8.99 % | 14.70 % | yes |
| typ | sg13g2_IOPadOut4mA c2p->pad | fall_transition | 2.55 % | 6.08 % | yes |
| typ | sg13g2_IOPadOut16mA c2p->pad | cell_rise | 5.67 % | 10.64 % | yes |
| typ | sg13g2_IOPadOut16mA c2p->pad | rise_transition | 3.32 % | 8.03 % | yes |
| typ | sg13g2_IOPadOut16mA c2p->pad | cell_fall | 9.70 % | 13.35 % | yes |
| typ | sg13g2_IOPadOut16mA c2p->pad | fall_transition | 2.84 % | 4.96 % | yes |
| typ | sg13g2_IOPadOut30mA c2p->pad | cell_rise | 5.58 % | 9.34 % | yes |
| typ | sg13g2_IOPadOut30mA c2p->pad | rise_transition | 4.10 % | 5.84 % | yes |
| typ | sg13g2_IOPadOut30mA c2p->pad | cell_fall | 8.57 % | 11.50 % | yes |
| typ | sg13g2_IOPadOut30mA c2p->pad | fall_transition | 3.14 % | 3.23 % | yes |
| typ | sg13g2_IOPadInOut30mA c2p->pad | cell_rise | 9.16 % | 11.91 % | yes |
| typ | sg13g2_IOPadInOut30mA c2p->pad | rise_transition | 9.65 % | 17.72 % | yes |
| typ | sg13g2_IOPadInOut30mA c2p->pad | cell_fall | 10.00 % | 12.23 % | yes |
| typ | sg13g2_IOPadInOut30mA c2p->pad | fall_transition | 5.08 % | 7.00 % | yes |
| typ | sg13g2_IOPadInOut30mA pad->p2c | cell_rise | 61.60 % | 1048.89 % | no |
| typ | sg13g2_IOPadInOut30mA pad->p2c | rise_transition | 4.94 % | 9.88 % | no |
| typ | sg13g2_IOPadInOut30mA pad->p2c | cell_fall | 1.00 % | 4.55 % | no |
| typ | sg13g2_IOPadInOut30mA pad->p2c | fall_transition | 6.30 % | 6.83 % | no |
| typ | sg13g2_IOPadIn pad->p2c | cell_rise | 61.56 % | 1051.15 % | no |
| typ | sg13g2_IOPadIn pad->p2c | rise_transition | 5.03 % | 9.73 % | no |
| typ | sg13g2_IOPadIn pad->p2c | cell_fall | 0.24 % | 4.22 % | no |
| typ | sg13g2_IOPadIn pad->p2c | fall_transition | 6.69 % | 8.78 % | no |
| min | sg13g2_IOPadOut4mA c2p->pad | cell_rise | 7.00 % | 12.00 % | yes |
| min | sg13g2_IOPadOut4mA c2p->pad | rise_transition | 2.26 % | 5.70 % | yes |
| min | sg13g2_IOPadOut4mA c2p->pad | cell_fall | 9.69 % | 14.05 % | yes |
| min | sg13g2_IOPadOut4mA c2p->pad | fall_transition | 2.36 % | 5.80 % | yes |
| min | sg13g2_IOPadOut16mA c2p->pad | cell_rise | 6.52 % | 11.32 % | yes |
| min | sg13g2_IOPadOut16mA c2p->pad | rise_transition | 2.85 % | 8.03 % | yes |
| min | sg13g2_IOPadOut16mA c2p->pad | cell_fall | 9.63 % | 12.40 % | yes |
| min | sg13g2_IOPadOut16mA c2p->pad | fall_transition | 2.41 % | 4.32 % | yes |
| min | sg13g2_IOPadOut30mA c2p->pad | cell_rise | 6.18 % | 10.03 % | yes |
| min | sg13g2_IOPadOut30mA c2p->pad | rise_transition | 3.22 % | 6.08 % | yes |
| min | sg13g2_IOPadOut30mA c2p->pad | cell_fall | 8.63 % | 10.91 % | yes |
| min | sg13g2_IOPadOut30mA c2p->pad | fall_transition | 2.34 % | 2.47 % | yes |
| min | sg13g2_IOPadInOut30mA c2p->pad | cell_rise | 9.72 % | 12.17 % | yes |
| min | sg13g2_IOPadInOut30mA c2p->pad | rise_transition | 9.81 % | 18.00 % | yes |
| min | sg13g2_IOPadInOut30mA c2p->pad | cell_fall | 9.59 % | 11.10 % | yes |
| min | sg13g2_IOPadInOut30mA c2p->pad | fall_transition | 4.82 % | 5.90 % | yes |
| min | sg13g2_IOPadInOut30mA pad->p2c | cell_rise | 21.59 % | 518.66 % | yes |
| min | sg13g2_IOPadInOut30mA pad->p2c | rise_transition | 4.22 % | 9.47 % | yes |
| min | sg13g2_IOPadInOut30mA pad->p2c | cell_fall | 2.51 % | 4.74 % | yes |
| min | sg13g2_IOPadInOut30mA pad->p2c | fall_transition | 5.67 % | 6.80 % | yes |
| min | sg13g2_IOPadIn pad->p2c | cell_rise | 21.52 % | 519.94 % | yes |
| min | sg13g2_IOPadIn pad->p2c | rise_transition | 4.08 % | 9.33 % | yes |
| min | sg13g2_IOPadIn pad->p2c | cell_fall | 1.42 % | 4.68 % | yes |
| min | sg13g2_IOPadIn pad->p2c | fall_transition | 5.84 % | 7.43 % | yes |
| max | sg13g2_IOPadOut4mA c2p->pad | cell_rise | 5.94 % | 10.94 % | yes |
| max | sg13g2_IOPadOut4mA c2p->pad | rise_transition | 2.94 % | 6.63 % | yes |
| max | sg13g2_IOPadOut4mA c2p->pad | cell_fall | 8.82 % | 15.12 % | yes |
| max | sg13g2_IOPadOut4mA c2p->pad | fall_transition | 2.81 % | 6.47 % | yes |
| max | sg13g2_IOPadOut16mA c2p->pad | cell_rise | 5.60 % | 10.15 % | yes |
| max | sg13g2_IOPadOut16mA c2p->pad | rise_transition | 4.08 % | 7.90 % | yes |
| max | sg13g2_IOPadOut16mA c2p->pad | cell_fall | 10.00 % | 14.12 % | yes |
| max | sg13g2_IOPadOut16mA c2p->pad | fall_transition | 3.35 % | 6.17 % | yes |
| max | sg13g2_IOPadOut30mA c2p->pad | cell_rise | 5.63 % | 8.96 % | yes |
| max | sg13g2_IOPadOut30mA c2p->pad | rise_transition | 5.03 % | 5.49 % | yes |
| max | sg13g2_IOPadOut30mA c2p->pad | cell_fall | 8.87 % | 12.02 % | yes |
| max | sg13g2_IOPadOut30mA c2p->pad | fall_transition | 3.93 % | 4.60 % | yes |
| max | sg13g2_IOPadInOut30mA c2p->pad | cell_rise | 9.18 % | 11.93 % | yes |
| max | sg13g2_IOPadInOut30mA c2p->pad | rise_transition | 9.32 % | 17.90 % | yes |
| max | sg13g2_IOPadInOut30mA c2p->pad | cell_fall | 10.70 % | 13.31 % | yes |
| max | sg13g2_IOPadInOut30mA c2p->pad | fall_transition | 6.46 % | 9.06 % | yes |
| max | sg13g2_IOPadInOut30mA pad->p2c | cell_rise | 134.47 % | 2020.66 % | no |
| max | sg13g2_IOPadInOut30mA pad->p2c | rise_transition | 5.49 % | 11.12 % | no |
| max | sg13g2_IOPadInOut30mA pad->p2c | cell_fall | 0.58 % | 4.14 % | no |
| max | sg13g2_IOPadInOut30mA pad->p2c | fall_transition | 6.12 % | 7.30 % | no |
| max | sg13g2_IOPadIn pad->p2c | cell_rise | 134.56 % | 2028.12 % | no |
| max | sg13g2_IOPadIn pad->p2c | rise_transition | 5.45 % | 11.12 % | no |
| max | sg13g2_IOPadIn pad->p2c | cell_fall | 2.13 % | 4.38 % | no |
| max | sg13g2_IOPadIn pad->p2c | fall_transition | 6.82 % | 7.51 % | no |

## OpenSTA off the grid against the independent bench, 1.8 V

Each arc written, each corner, spec.LIB_OFFGRID's points; the worst |OpenSTA - bench| over its points, per table (limit max(5 %, 2 ps)).

| corner | arc | table | worst | at (slew ns, load pF) |
|---|---|---|---|---|
| typ | sg13g2_IOPadOut4mA c2p->pad | cell_rise | -0.05 % (-15.61 ps) | (1.88, 28.5) |
| typ | sg13g2_IOPadOut4mA c2p->pad | rise_transition | +0.11 % (+3.81 ps) | (0.036, 1.7) |
| typ | sg13g2_IOPadOut4mA c2p->pad | cell_fall | -0.05 % (-0.91 ps) | (0.06, 1.5) |
| typ | sg13g2_IOPadOut4mA c2p->pad | fall_transition | -0.11 % (-50.18 ps) | (1.88, 28.5) |
| typ | sg13g2_IOPadOut16mA c2p->pad | cell_rise | -0.56 % (-16.39 ps) | (0.06, 2) |
| typ | sg13g2_IOPadOut16mA c2p->pad | rise_transition | +0.14 % (+1.92 ps) | (1.756, 2.2) |
| typ | sg13g2_IOPadOut16mA c2p->pad | cell_fall | -0.71 % (-11.60 ps) | (0.06, 2) |
| typ | sg13g2_IOPadOut16mA c2p->pad | fall_transition | +0.86 % (+11.07 ps) | (1.756, 2.2) |
| typ | sg13g2_IOPadOut30mA c2p->pad | cell_rise | -0.96 % (-35.50 ps) | (0.06, 4) |
| typ | sg13g2_IOPadOut30mA c2p->pad | rise_transition | -0.56 % (-9.68 ps) | (1.756, 4.4) |
| typ | sg13g2_IOPadOut30mA c2p->pad | cell_fall | -0.69 % (-16.17 ps) | (0.06, 4) |
| typ | sg13g2_IOPadOut30mA c2p->pad | fall_transition | +0.07 % (+5.48 ps) | (0.068, 36.8) |
| typ | sg13g2_IOPadInOut30mA c2p->pad | cell_rise | -0.40 % (-26.58 ps) | (0.068, 24.8) |
| typ | sg13g2_IOPadInOut30mA c2p->pad | rise_transition | +0.81 % (+53.41 ps) | (0.068, 24.8) |
| typ | sg13g2_IOPadInOut30mA c2p->pad | cell_fall | +0.40 % (+18.51 ps) | (0.068, 24.8) |
| typ | sg13g2_IOPadInOut30mA c2p->pad | fall_transition | +1.64 % (+90.94 ps) | (0.068, 24.8) |
| min | sg13g2_IOPadOut4mA c2p->pad | cell_rise | -0.08 % (-4.89 ps) | (1.756, 1.6) |
| min | sg13g2_IOPadOut4mA c2p->pad | rise_transition | -0.11 % (-78.75 ps) | (0.068, 24.8) |
| min | sg13g2_IOPadOut4mA c2p->pad | cell_fall | -0.05 % (-1.79 ps) | (0.06, 1.5) |
| min | sg13g2_IOPadOut4mA c2p->pad | fall_transition | -0.11 % (-88.54 ps) | (1.88, 28.5) |
| min | sg13g2_IOPadOut16mA c2p->pad | cell_rise | -0.63 % (-31.54 ps) | (0.06, 2) |
| min | sg13g2_IOPadOut16mA c2p->pad | rise_transition | +0.15 % (+3.28 ps) | (0.06, 2) |
| min | sg13g2_IOPadOut16mA c2p->pad | cell_fall | -0.53 % (-15.17 ps) | (0.06, 2) |
| min | sg13g2_IOPadOut16mA c2p->pad | fall_transition | +1.17 % (+24.73 ps) | (0.06, 2) |
| min | sg13g2_IOPadOut30mA c2p->pad | cell_rise | -1.00 % (-63.10 ps) | (0.06, 4) |
| min | sg13g2_IOPadOut30mA c2p->pad | rise_transition | -0.62 % (-16.89 ps) | (0.06, 4) |
| min | sg13g2_IOPadOut30mA c2p->pad | cell_fall | -0.62 % (-25.02 ps) | (0.06, 4) |
| min | sg13g2_IOPadOut30mA c2p->pad | fall_transition | +0.24 % (+7.20 ps) | (1.756, 4.4) |
| min | sg13g2_IOPadInOut30mA c2p->pad | cell_rise | -0.52 % (-57.64 ps) | (0.068, 24.8) |
| min | sg13g2_IOPadInOut30mA c2p->pad | rise_transition | +0.88 % (+92.32 ps) | (0.068, 24.8) |
| min | sg13g2_IOPadInOut30mA c2p->pad | cell_fall | +0.59 % (+47.79 ps) | (0.068, 24.8) |
| min | sg13g2_IOPadInOut30mA c2p->pad | fall_transition | +1.33 % (+134.65 ps) | (0.068, 24.8) |
| max | sg13g2_IOPadOut4mA c2p->pad | cell_rise | +0.08 % (+1.76 ps) | (0.036, 1.7) |
| max | sg13g2_IOPadOut4mA c2p->pad | rise_transition | +0.09 % (+1.75 ps) | (0.06, 1.5) |
| max | sg13g2_IOPadOut4mA c2p->pad | cell_fall | -0.10 % (-1.18 ps) | (0.06, 1.5) |
| max | sg13g2_IOPadOut4mA c2p->pad | fall_transition | +0.20 % (+3.08 ps) | (0.06, 1.5) |
| max | sg13g2_IOPadOut16mA c2p->pad | cell_rise | -0.66 % (-14.91 ps) | (1.756, 2.2) |
| max | sg13g2_IOPadOut16mA c2p->pad | rise_transition | +0.21 % (+1.93 ps) | (1.756, 2.2) |
| max | sg13g2_IOPadOut16mA c2p->pad | cell_fall | -0.83 % (-8.63 ps) | (0.06, 2) |
| max | sg13g2_IOPadOut16mA c2p->pad | fall_transition | +0.55 % (+4.64 ps) | (1.756, 2.2) |
| max | sg13g2_IOPadOut30mA c2p->pad | cell_rise | -1.01 % (-24.01 ps) | (0.06, 4) |
| max | sg13g2_IOPadOut30mA c2p->pad | rise_transition | -0.65 % (-7.05 ps) | (0.06, 4) |
| max | sg13g2_IOPadOut30mA c2p->pad | cell_fall | -0.74 % (-11.17 ps) | (0.06, 4) |
| max | sg13g2_IOPadOut30mA c2p->pad | fall_transition | +0.10 % (+1.24 ps) | (1.756, 4.4) |
| max | sg13g2_IOPadInOut30mA c2p->pad | cell_rise | -0.41 % (-17.86 ps) | (0.068, 24.8) |
| max | sg13g2_IOPadInOut30mA c2p->pad | rise_transition | +0.93 % (+40.46 ps) | (0.068, 24.8) |
| max | sg13g2_IOPadInOut30mA c2p->pad | cell_fall | -0.24 % (-3.72 ps) | (1.756, 1.6) |
| max | sg13g2_IOPadInOut30mA c2p->pad | fall_transition | +2.02 % (+69.31 ps) | (0.068, 24.8) |

## Pin capacitances against the AC bench

Written (the charge over each edge) against the mean of the bench's C(V) over the swing (limit 5 %).

| conditions | pin | written | AC | error |
|---|---|---|---|---|
| 1.8 V typ | sg13g2_IOPadOut4mA c2p | 38.89 fF | 38.18 fF | +1.86 % |
| 1.8 V typ | sg13g2_IOPadOut16mA c2p | 38.89 fF | 38.18 fF | +1.85 % |
| 1.8 V typ | sg13g2_IOPadOut30mA c2p | 38.86 fF | 38.18 fF | +1.78 % |
| 1.8 V typ | sg13g2_IOPadInOut30mA c2p | 33.17 fF | 33.01 fF | +0.49 % |
| 1.8 V typ | sg13g2_IOPadInOut30mA c2p_en | 27.07 fF | 27.54 fF | -1.69 % |
| 1.8 V typ | sg13g2_IOPadInOut30mA pad | 253.5 fF | 252.6 fF | +0.35 % |
| 1.8 V typ | sg13g2_IOPadIn pad | 120.5 fF | 119.5 fF | +0.77 % |
| 1.8 V min | sg13g2_IOPadOut4mA c2p | 36.8 fF | 36.17 fF | +1.74 % |
| 1.8 V min | sg13g2_IOPadOut16mA c2p | 36.82 fF | 36.17 fF | +1.79 % |
| 1.8 V min | sg13g2_IOPadOut30mA c2p | 36.84 fF | 36.17 fF | +1.83 % |
| 1.8 V min | sg13g2_IOPadInOut30mA c2p | 31.51 fF | 31.39 fF | +0.38 % |
| 1.8 V min | sg13g2_IOPadInOut30mA c2p_en | 25.8 fF | 26.25 fF | -1.73 % |
| 1.8 V min | sg13g2_IOPadInOut30mA pad | 268.3 fF | 267.5 fF | +0.31 % |
| 1.8 V min | sg13g2_IOPadIn pad | 126.3 fF | 125.3 fF | +0.75 % |
| 1.8 V max | sg13g2_IOPadOut4mA c2p | 41.18 fF | 40.51 fF | +1.65 % |
| 1.8 V max | sg13g2_IOPadOut16mA c2p | 41.22 fF | 40.51 fF | +1.75 % |
| 1.8 V max | sg13g2_IOPadOut30mA c2p | 41.21 fF | 40.51 fF | +1.73 % |
| 1.8 V max | sg13g2_IOPadInOut30mA c2p | 35.07 fF | 34.91 fF | +0.48 % |
| 1.8 V max | sg13g2_IOPadInOut30mA c2p_en | 28.44 fF | 28.91 fF | -1.64 % |
| 1.8 V max | sg13g2_IOPadInOut30mA pad | 242.1 fF | 242.3 fF | -0.07 % |
| 1.8 V max | sg13g2_IOPadIn pad | 115.7 fF | 115.8 fF | -0.12 % |
| kit typ | sg13g2_IOPadOut4mA c2p | 40.46 fF | 39.68 fF | +1.95 % |
| kit typ | sg13g2_IOPadOut16mA c2p | 40.36 fF | 39.68 fF | +1.70 % |
| kit typ | sg13g2_IOPadOut30mA c2p | 40.36 fF | 39.68 fF | +1.69 % |
| kit typ | sg13g2_IOPadInOut30mA c2p | 33.17 fF | 33.01 fF | +0.48 % |
| kit typ | sg13g2_IOPadInOut30mA c2p_en | 27.14 fF | 27.54 fF | -1.46 % |
| kit typ | sg13g2_IOPadInOut30mA pad | 236 fF | 235.5 fF | +0.24 % |
| kit typ | sg13g2_IOPadIn pad | 111.5 fF | 110.9 fF | +0.51 % |

## Planted faults

| fault | arc | caught on | worst per table |
|---|---|---|---|
| liberty_rise_fall_exchanged.patch | sg13g2_IOPadOut16mA c2p->pad | cell_fall, cell_rise | cell_rise -29.8 %; rise_transition +0.0 %; cell_fall +42.5 %; fall_transition +0.9 % |
| liberty_table_in_ps.patch | sg13g2_IOPadOut16mA c2p->pad | fall_transition | cell_rise -0.5 %; rise_transition +0.0 %; cell_fall -0.7 %; fall_transition +99922.4 % |
| liberty_negative_unate.patch | sg13g2_IOPadOut16mA c2p->pad | cell_fall, cell_rise | cell_rise -29.8 %; rise_transition -17.8 %; cell_fall +42.5 %; fall_transition +21.6 % |
| final pulldown 2x long (--netlist) | sg13g2_IOPadOut16mA c2p->pad | cell_fall, fall_transition | cell_rise +0.2 %; rise_transition -0.8 %; cell_fall +90.4 %; fall_transition +97.7 % |
