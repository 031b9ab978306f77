# tampad's Liberty against the kit, OpenSTA and an independent bench

Written by tests/test_liberty.py (its session's own ngspice runs; CI's fixed samples, spec.LIB_KIT_SAMPLE and spec.LIB_CHECK_SAMPLE). The full grids at the kit's conditions: reports/liberty_kit.md.

## Against the kit's Liberty (read in place), at its own conditions

Median |ours / kit - 1| over the kit's measured entries among spec.LIB_KIT_SAMPLE's points (its fill left out; limit 25 %, on at least 6 entries).

| corner | arc | table | median | worst | written |
|---|---|---|---|---|---|
| typ | sg13g2_IOPadOut4mA c2p->pad | cell_rise | 4.64 % | 11.27 % | yes |
| typ | sg13g2_IOPadOut4mA c2p->pad | rise_transition | 2.30 % | 6.05 % | yes |
| typ | sg13g2_IOPadOut4mA c2p->pad | cell_fall | 8.42 % | 14.70 % | yes |
| typ | sg13g2_IOPadOut4mA c2p->pad | fall_transition | 2.35 % | 6.08 % | yes |
| typ | sg13g2_IOPadOut16mA c2p->pad | cell_rise | 5.46 % | 10.64 % | yes |
| typ | sg13g2_IOPadOut16mA c2p->pad | rise_transition | 2.80 % | 8.03 % | yes |
| typ | sg13g2_IOPadOut16mA c2p->pad | cell_fall | 9.45 % | 13.35 % | yes |
| typ | sg13g2_IOPadOut16mA c2p->pad | fall_transition | 2.60 % | 4.96 % | yes |
| typ | sg13g2_IOPadOut30mA c2p->pad | cell_rise | 5.35 % | 9.34 % | yes |
| typ | sg13g2_IOPadOut30mA c2p->pad | rise_transition | 3.59 % | 5.79 % | yes |
| typ | sg13g2_IOPadOut30mA c2p->pad | cell_fall | 8.46 % | 11.50 % | yes |
| typ | sg13g2_IOPadOut30mA c2p->pad | fall_transition | 3.10 % | 3.98 % | yes |
| typ | sg13g2_IOPadInOut30mA c2p->pad | cell_rise | 7.82 % | 9.46 % | yes |
| typ | sg13g2_IOPadInOut30mA c2p->pad | rise_transition | 5.70 % | 8.14 % | yes |
| typ | sg13g2_IOPadInOut30mA c2p->pad | cell_fall | 8.83 % | 10.90 % | yes |
| typ | sg13g2_IOPadInOut30mA c2p->pad | fall_transition | 4.01 % | 4.29 % | yes |
| typ | sg13g2_IOPadInOut30mA pad->p2c | cell_rise | 6.48 % | 11.15 % | yes |
| typ | sg13g2_IOPadInOut30mA pad->p2c | rise_transition | 4.47 % | 9.88 % | yes |
| typ | sg13g2_IOPadInOut30mA pad->p2c | cell_fall | 2.49 % | 4.55 % | yes |
| typ | sg13g2_IOPadInOut30mA pad->p2c | fall_transition | 5.98 % | 6.57 % | yes |
| typ | sg13g2_IOPadIn pad->p2c | cell_rise | 6.39 % | 10.94 % | yes |
| typ | sg13g2_IOPadIn pad->p2c | rise_transition | 4.45 % | 9.73 % | yes |
| typ | sg13g2_IOPadIn pad->p2c | cell_fall | 2.11 % | 4.22 % | yes |
| typ | sg13g2_IOPadIn pad->p2c | fall_transition | 6.65 % | 8.78 % | yes |
| min | sg13g2_IOPadOut4mA c2p->pad | cell_rise | 5.67 % | 12.00 % | yes |
| min | sg13g2_IOPadOut4mA c2p->pad | rise_transition | 2.05 % | 5.62 % | yes |
| min | sg13g2_IOPadOut4mA c2p->pad | cell_fall | 9.10 % | 14.05 % | yes |
| min | sg13g2_IOPadOut4mA c2p->pad | fall_transition | 2.14 % | 5.80 % | yes |
| min | sg13g2_IOPadOut16mA c2p->pad | cell_rise | 6.40 % | 11.32 % | yes |
| min | sg13g2_IOPadOut16mA c2p->pad | rise_transition | 2.55 % | 8.01 % | yes |
| min | sg13g2_IOPadOut16mA c2p->pad | cell_fall | 9.53 % | 12.40 % | yes |
| min | sg13g2_IOPadOut16mA c2p->pad | fall_transition | 2.41 % | 4.32 % | yes |
| min | sg13g2_IOPadOut30mA c2p->pad | cell_rise | 6.09 % | 10.03 % | yes |
| min | sg13g2_IOPadOut30mA c2p->pad | rise_transition | 3.00 % | 5.90 % | yes |
| min | sg13g2_IOPadOut30mA c2p->pad | cell_fall | 8.54 % | 10.91 % | yes |
| min | sg13g2_IOPadOut30mA c2p->pad | fall_transition | 2.42 % | 3.23 % | yes |
| min | sg13g2_IOPadInOut30mA c2p->pad | cell_rise | 8.32 % | 9.90 % | yes |
| min | sg13g2_IOPadInOut30mA c2p->pad | rise_transition | 5.78 % | 8.53 % | yes |
| min | sg13g2_IOPadInOut30mA c2p->pad | cell_fall | 8.46 % | 9.96 % | yes |
| min | sg13g2_IOPadInOut30mA c2p->pad | fall_transition | 3.50 % | 4.10 % | yes |
| min | sg13g2_IOPadInOut30mA pad->p2c | cell_rise | 5.31 % | 9.30 % | yes |
| min | sg13g2_IOPadInOut30mA pad->p2c | rise_transition | 4.11 % | 9.47 % | yes |
| min | sg13g2_IOPadInOut30mA pad->p2c | cell_fall | 2.44 % | 4.74 % | yes |
| min | sg13g2_IOPadInOut30mA pad->p2c | fall_transition | 5.67 % | 6.68 % | yes |
| min | sg13g2_IOPadIn pad->p2c | cell_rise | 5.04 % | 8.80 % | yes |
| min | sg13g2_IOPadIn pad->p2c | rise_transition | 4.02 % | 9.33 % | yes |
| min | sg13g2_IOPadIn pad->p2c | cell_fall | 2.26 % | 4.68 % | yes |
| min | sg13g2_IOPadIn pad->p2c | fall_transition | 5.74 % | 7.43 % | yes |
| max | sg13g2_IOPadOut4mA c2p->pad | cell_rise | 4.93 % | 10.94 % | yes |
| max | sg13g2_IOPadOut4mA c2p->pad | rise_transition | 2.72 % | 6.60 % | yes |
| max | sg13g2_IOPadOut4mA c2p->pad | cell_fall | 7.98 % | 15.12 % | yes |
| max | sg13g2_IOPadOut4mA c2p->pad | fall_transition | 2.32 % | 6.42 % | yes |
| max | sg13g2_IOPadOut16mA c2p->pad | cell_rise | 5.49 % | 10.15 % | yes |
| max | sg13g2_IOPadOut16mA c2p->pad | rise_transition | 3.50 % | 7.53 % | yes |
| max | sg13g2_IOPadOut16mA c2p->pad | cell_fall | 9.40 % | 14.12 % | yes |
| max | sg13g2_IOPadOut16mA c2p->pad | fall_transition | 3.03 % | 6.05 % | yes |
| max | sg13g2_IOPadOut30mA c2p->pad | cell_rise | 5.48 % | 8.96 % | yes |
| max | sg13g2_IOPadOut30mA c2p->pad | rise_transition | 4.75 % | 5.55 % | yes |
| max | sg13g2_IOPadOut30mA c2p->pad | cell_fall | 8.53 % | 12.02 % | yes |
| max | sg13g2_IOPadOut30mA c2p->pad | fall_transition | 3.60 % | 4.71 % | yes |
| max | sg13g2_IOPadInOut30mA c2p->pad | cell_rise | 7.86 % | 9.66 % | yes |
| max | sg13g2_IOPadInOut30mA c2p->pad | rise_transition | 5.72 % | 7.88 % | yes |
| max | sg13g2_IOPadInOut30mA c2p->pad | cell_fall | 9.45 % | 11.90 % | yes |
| max | sg13g2_IOPadInOut30mA c2p->pad | fall_transition | 4.83 % | 5.28 % | yes |
| max | sg13g2_IOPadInOut30mA pad->p2c | cell_rise | 8.56 % | 14.39 % | yes |
| max | sg13g2_IOPadInOut30mA pad->p2c | rise_transition | 5.05 % | 11.12 % | yes |
| max | sg13g2_IOPadInOut30mA pad->p2c | cell_fall | 2.32 % | 4.14 % | yes |
| max | sg13g2_IOPadInOut30mA pad->p2c | fall_transition | 6.03 % | 6.72 % | yes |
| max | sg13g2_IOPadIn pad->p2c | cell_rise | 8.30 % | 14.06 % | yes |
| max | sg13g2_IOPadIn pad->p2c | rise_transition | 5.08 % | 11.12 % | yes |
| max | sg13g2_IOPadIn pad->p2c | cell_fall | 2.32 % | 4.38 % | yes |
| max | sg13g2_IOPadIn pad->p2c | fall_transition | 6.71 % | 7.01 % | yes |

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
| typ | sg13g2_IOPadInOut30mA c2p->pad | cell_rise | -0.38 % (-25.40 ps) | (0.068, 24.8) |
| typ | sg13g2_IOPadInOut30mA c2p->pad | rise_transition | +0.80 % (+52.68 ps) | (0.068, 24.8) |
| typ | sg13g2_IOPadInOut30mA c2p->pad | cell_fall | +0.41 % (+18.98 ps) | (0.068, 24.8) |
| typ | sg13g2_IOPadInOut30mA c2p->pad | fall_transition | +1.58 % (+87.51 ps) | (0.068, 24.8) |
| typ | sg13g2_IOPadInOut30mA pad->p2c | cell_rise | -1.06 % (-1.61 ps) | (0.18, 0.036) |
| typ | sg13g2_IOPadInOut30mA pad->p2c | rise_transition | +1.07 % (+0.81 ps) | (0.18, 0.036) |
| typ | sg13g2_IOPadInOut30mA pad->p2c | cell_fall | +0.17 % (+0.99 ps) | (0.192, 0.2112) |
| typ | sg13g2_IOPadInOut30mA pad->p2c | fall_transition | -0.49 % (-0.93 ps) | (3.2, 0.0384) |
| typ | sg13g2_IOPadIn pad->p2c | cell_rise | -1.07 % (-1.61 ps) | (0.18, 0.036) |
| typ | sg13g2_IOPadIn pad->p2c | rise_transition | +1.10 % (+0.83 ps) | (0.18, 0.036) |
| typ | sg13g2_IOPadIn pad->p2c | cell_fall | +0.17 % (+0.98 ps) | (0.192, 0.2112) |
| typ | sg13g2_IOPadIn pad->p2c | fall_transition | -0.49 % (-0.92 ps) | (3.2, 0.0384) |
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
| min | sg13g2_IOPadInOut30mA c2p->pad | cell_rise | -0.50 % (-55.18 ps) | (0.068, 24.8) |
| min | sg13g2_IOPadInOut30mA c2p->pad | rise_transition | +0.87 % (+90.75 ps) | (0.068, 24.8) |
| min | sg13g2_IOPadInOut30mA c2p->pad | cell_fall | +0.57 % (+46.64 ps) | (0.068, 24.8) |
| min | sg13g2_IOPadInOut30mA c2p->pad | fall_transition | +1.31 % (+132.31 ps) | (0.068, 24.8) |
| min | sg13g2_IOPadInOut30mA pad->p2c | cell_rise | -0.44 % (-2.36 ps) | (3.2, 0.0384) |
| min | sg13g2_IOPadInOut30mA pad->p2c | rise_transition | -0.33 % (-0.76 ps) | (3.2, 0.0384) |
| min | sg13g2_IOPadInOut30mA pad->p2c | cell_fall | -0.13 % (-2.71 ps) | (3.2, 0.0384) |
| min | sg13g2_IOPadInOut30mA pad->p2c | fall_transition | -0.30 % (-0.64 ps) | (0.18, 0.036) |
| min | sg13g2_IOPadIn pad->p2c | cell_rise | -0.44 % (-2.36 ps) | (3.2, 0.0384) |
| min | sg13g2_IOPadIn pad->p2c | rise_transition | -0.33 % (-0.76 ps) | (3.2, 0.0384) |
| min | sg13g2_IOPadIn pad->p2c | cell_fall | -0.13 % (-2.71 ps) | (3.2, 0.0384) |
| min | sg13g2_IOPadIn pad->p2c | fall_transition | -0.29 % (-0.62 ps) | (0.18, 0.036) |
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
| max | sg13g2_IOPadInOut30mA c2p->pad | cell_rise | -0.40 % (-8.45 ps) | (1.756, 1.6) |
| max | sg13g2_IOPadInOut30mA c2p->pad | rise_transition | +0.89 % (+39.12 ps) | (0.068, 24.8) |
| max | sg13g2_IOPadInOut30mA c2p->pad | cell_fall | -0.28 % (-4.36 ps) | (1.756, 1.6) |
| max | sg13g2_IOPadInOut30mA c2p->pad | fall_transition | +1.97 % (+67.72 ps) | (0.068, 24.8) |
| max | sg13g2_IOPadInOut30mA pad->p2c | cell_rise | -1.73 % (-1.77 ps) | (0.18, 0.036) |
| max | sg13g2_IOPadInOut30mA pad->p2c | rise_transition | -0.57 % (-0.30 ps) | (0.18, 0.036) |
| max | sg13g2_IOPadInOut30mA pad->p2c | cell_fall | +0.15 % (+0.59 ps) | (0.192, 0.2112) |
| max | sg13g2_IOPadInOut30mA pad->p2c | fall_transition | -0.29 % (-0.25 ps) | (0.18, 0.036) |
| max | sg13g2_IOPadIn pad->p2c | cell_rise | -1.73 % (-1.77 ps) | (0.18, 0.036) |
| max | sg13g2_IOPadIn pad->p2c | rise_transition | -0.58 % (-0.31 ps) | (0.18, 0.036) |
| max | sg13g2_IOPadIn pad->p2c | cell_fall | +0.15 % (+0.59 ps) | (0.192, 0.2112) |
| max | sg13g2_IOPadIn pad->p2c | fall_transition | -0.29 % (-0.25 ps) | (0.18, 0.036) |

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
| liberty_p2c_rise_fall_exchanged.patch (typ) | sg13g2_IOPadIn pad->p2c | cell_fall, cell_rise | cell_rise +551.0 %; rise_transition -0.6 %; cell_fall -84.7 %; fall_transition -0.5 % |
| liberty_p2c_rise_fall_exchanged.patch (max) | sg13g2_IOPadIn pad->p2c | cell_fall, cell_rise | cell_rise +1979.3 %; rise_transition -0.4 %; cell_fall -105.4 %; fall_transition -0.3 % |
| liberty_p2c_cell_rise_doubled.patch (typ) | sg13g2_IOPadIn pad->p2c | cell_rise | cell_rise +99.6 %; rise_transition -0.6 %; cell_fall -0.1 %; fall_transition -0.5 % |
| liberty_p2c_cell_rise_doubled.patch (max) | sg13g2_IOPadIn pad->p2c | cell_rise | cell_rise -101.2 %; rise_transition -0.4 %; cell_fall -0.1 %; fall_transition -0.3 % |
| liberty_p2c_negative_unate.patch (typ) | sg13g2_IOPadIn pad->p2c | cell_fall, cell_rise | cell_rise +551.0 %; rise_transition +77.8 %; cell_fall -84.7 %; fall_transition -43.4 % |
| liberty_p2c_negative_unate.patch (max) | sg13g2_IOPadIn pad->p2c | cell_fall, cell_rise | cell_rise +1979.3 %; rise_transition +65.8 %; cell_fall -105.4 %; fall_transition -39.9 % |
| final pulldown 2x long (--netlist) | sg13g2_IOPadOut16mA c2p->pad | cell_fall, fall_transition | cell_rise +0.2 %; rise_transition -0.8 %; cell_fall +90.4 %; fall_transition +97.7 % |
