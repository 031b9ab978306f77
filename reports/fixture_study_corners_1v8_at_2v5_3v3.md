# Candidates of the 1.8 V corner study, at 2.5 and 3.3 V

Worst |error| (delay and 20-80 % slew of one edge, model vs transistor pad) over the class's study loads at nominal iovdd 2.5 and 3.3 V, per corner, of each candidate the 1.8 V corner study (reports/fixture_study_corners_1v8_<pad>.md) found, against the pair in use before. Written from studies/fixture_pairs.py runs with --classes and --pairs in each corner, ranked by studies/corner_pairs.rank. '-': Ku/Kd out of bounds in that corner.

## sg13g2_IOPadInOut30mA line rise

| pair | typ | min | max | worst |
|---|---|---|---|---|
| 50g/200g (in use before) | 2.73 % | 2.56 % | 2.69 % | 2.73 % |
| 200g/1000vC1 | 6.59 % | 3.81 % | - | out of bounds |

## sg13g2_IOPadInOut30mA pulldown_weak fall

| pair | typ | min | max | worst |
|---|---|---|---|---|
| 100v/200g | 3.84 % | 4.49 % | 2.72 % | 4.49 % |
| 100v/200m (in use before) | 3.47 % | 4.85 % | 3.78 % | 4.85 % |

## sg13g2_IOPadOut16mA line rise

| pair | typ | min | max | worst |
|---|---|---|---|---|
| 50g/200g (in use before) | 2.59 % | 2.74 % | 2.50 % | 2.74 % |
| 200g/200m | 2.44 % | 3.13 % | 3.45 % | 3.45 % |
| 100v/25m | 3.65 % | 3.45 % | 3.51 % | 3.65 % |
| 50v/50m | 4.35 % | 3.82 % | 7.87 % | 7.87 % |
| 100v/50m | 4.22 % | 3.71 % | 8.22 % | 8.22 % |
| 500gC1/500vC1 | 4.43 % | 2.13 % | 13.04 % | 13.04 % |
| 500v/500gC1 | 4.70 % | 2.20 % | 14.88 % | 14.88 % |
| 200v/500gC1 | 4.74 % | 2.61 % | 15.19 % | 15.19 % |
| 100v/500gC1 | 4.81 % | 3.04 % | 15.62 % | 15.62 % |
| 50v/500gC1 | 4.86 % | 3.21 % | 16.08 % | 16.08 % |

## sg13g2_IOPadOut16mA line rise

| pair | typ | min | max | worst |
|---|---|---|---|---|
| 500gC1/1000vC1 | 4.18 % | 2.03 % | 12.05 % | 12.05 % |

## sg13g2_IOPadOut16mA pulldown rise

| pair | typ | min | max | worst |
|---|---|---|---|---|
| 100g/200g (in use before) | 2.03 % | 1.58 % | 2.09 % | 2.09 % |
| 100g/500gC1 | 1.73 % | - | - | out of bounds |

## sg13g2_IOPadOut16mA pulldown fall

| pair | typ | min | max | worst |
|---|---|---|---|---|
| 50g/75m (in use before) | 2.94 % | 2.14 % | 3.72 % | 3.72 % |
| 100g/50m | 3.57 % | 2.07 % | 4.86 % | 4.86 % |

## sg13g2_IOPadOut16mA pulldown_weak rise

| pair | typ | min | max | worst |
|---|---|---|---|---|
| 500gC1/1000gC1 (in use before) | 2.20 % | 1.40 % | 2.54 % | 2.54 % |
| 100g/500gC1 | 2.27 % | - | - | out of bounds |
