# Fixture pairs across corners: sg13g2_IOPadOut16mA

Worst |error| (delay and 20-80 % slew of one edge, model vs transistor pad) over the class's study loads at nominal iovdd 1.8 V, per corner and over all corners. Written by studies/corner_pairs.py from studies/fixture_pairs.py runs at typ, min, max. A candidate replaces the pair in use when it is better by more than 1 point over all corners and its Ku/Kd stay in bounds in every corner; '-': out of bounds, or no load of the class at that corner.

## std rise

| pair | typ | min | max | worst |
|---|---|---|---|---|
| 50g/50v (in use) | 0.05 % | 0.02 % | 0.19 % | 0.19 % |
| 50g/200m | 0.07 % | 0.08 % | 0.09 % | 0.09 % |
| 50g/150m | 0.07 % | 0.08 % | 0.10 % | 0.10 % |
| 50g/100m | 0.12 % | 0.05 % | 0.12 % | 0.12 % |

## std fall

| pair | typ | min | max | worst |
|---|---|---|---|---|
| 50g/50v (in use) | 0.87 % | 0.37 % | 1.90 % | 1.90 % |
| 50g/25m | 0.96 % | 0.37 % | 1.70 % | 1.70 % |
| 50g/50m | 1.06 % | 0.39 % | 2.03 % | 2.03 % |
| 50g/75m | 1.15 % | 0.42 % | 2.33 % | 2.33 % |

## light rise

| pair | typ | min | max | worst |
|---|---|---|---|---|
| 50v/500g (in use) | 0.32 % | 2.45 % | 3.29 % | 3.29 % |
| 500gC1/1000gC1 | 2.27 % | 1.34 % | 2.40 % | 2.40 % |
| 100v/500g | 0.31 % | 2.46 % | 3.36 % | 3.36 % |
| 500vC1/1000gC1 | 3.14 % | 3.37 % | 2.59 % | 3.37 % |

## light fall

| pair | typ | min | max | worst |
|---|---|---|---|---|
| 1000vC1/1e+06gC1 (in use) | 0.60 % | 0.94 % | 0.39 % | 0.94 % |
| 1000vC1/1e+06vC1 | 0.58 % | 0.94 % | 0.37 % | 0.94 % |
| 500vC1/1e+06vC1 | 1.04 % | 1.75 % | 0.75 % | 1.75 % |
| 500vC1/1e+06gC1 | 1.06 % | 1.76 % | 0.76 % | 1.76 % |

## line rise

| pair | typ | min | max | worst |
|---|---|---|---|---|
| 200g/200m (in use) | 3.34 % | 3.86 % | 2.56 % | 3.86 % |
| 500gC1/1000vC1 | 2.83 % | 2.02 % | 2.94 % | 2.94 % |
| 500gC1/500vC1 | 3.15 % | 2.01 % | 2.90 % | 3.15 % |
| 500v/500gC1 | 3.25 % | 1.99 % | 2.82 % | 3.25 % |

## line fall

| pair | typ | min | max | worst |
|---|---|---|---|---|
| 50v/1000gC1 (in use) | 3.49 % | 4.34 % | 2.84 % | 4.34 % |
| 100v/1000gC1 | 4.14 % | 4.41 % | 3.59 % | 4.41 % |
| 200v/1000gC1 | 4.83 % | 4.89 % | 4.04 % | 4.89 % |
| 200v/500g | 5.22 % | 5.20 % | 3.97 % | 5.22 % |

## term50 rise

| pair | typ | min | max | worst |
|---|---|---|---|---|
| 50v/50m (in use) | 0.32 % | 0.12 % | 0.36 % | 0.36 % |
| 100v/50m | 0.32 % | 0.12 % | 0.34 % | 0.34 % |
| 100g/50m | 0.38 % | 0.10 % | 0.38 % | 0.38 % |
| 50g/50m | 0.36 % | 0.11 % | 0.39 % | 0.39 % |

## term50 fall

| pair | typ | min | max | worst |
|---|---|---|---|---|
| 100g/50m (in use) | 0.63 % | 0.49 % | 1.44 % | 1.44 % |
| 200g/50m | 0.53 % | 0.49 % | 1.17 % | 1.17 % |
| 50g/50m | 0.64 % | 0.49 % | 1.44 % | 1.44 % |
| 50v/50m | 0.71 % | 0.62 % | 1.64 % | 1.64 % |

## term100 rise

| pair | typ | min | max | worst |
|---|---|---|---|---|
| 50g/75m (in use) | 0.27 % | 0.22 % | 0.33 % | 0.33 % |
| 100g/75m | 0.27 % | 0.22 % | 0.32 % | 0.32 % |
| 200v/75m | 0.36 % | 0.26 % | 0.25 % | 0.36 % |
| 50v/75m | 0.30 % | 0.26 % | 0.39 % | 0.39 % |

## term100 fall

| pair | typ | min | max | worst |
|---|---|---|---|---|
| 50v/75m (in use) | 1.08 % | 0.78 % | 2.04 % | 2.04 % |
| 50g/75m | 1.14 % | 0.98 % | 1.74 % | 1.74 % |
| 100g/75m | 1.25 % | 1.02 % | 1.95 % | 1.95 % |
| 200g/75m | 1.38 % | 1.09 % | 2.00 % | 2.00 % |

## pullup rise

| pair | typ | min | max | worst |
|---|---|---|---|---|
| 100g/75m (in use) | 1.63 % | 3.61 % | 1.88 % | 3.61 % |
| 50v/25m | 2.74 % | 2.62 % | 2.31 % | 2.74 % |
| 50v/50m | 2.82 % | 2.67 % | 2.29 % | 2.82 % |
| 200g/100m | 1.53 % | 2.87 % | 2.19 % | 2.87 % |

## pullup fall

| pair | typ | min | max | worst |
|---|---|---|---|---|
| 50v/200v (in use) | 2.74 % | 3.24 % | 1.89 % | 3.24 % |
| 50v/500v | 2.62 % | 1.95 % | 2.02 % | 2.62 % |
| 100v/500v | 2.69 % | 2.12 % | 2.68 % | 2.69 % |
| 100v/500vC1 | 2.71 % | 1.52 % | 2.80 % | 2.80 % |

## pulldown rise

| pair | typ | min | max | worst |
|---|---|---|---|---|
| 100g/200g (in use) | 1.38 % | 0.74 % | - | out of bounds |
| 100g/500gC1 | 0.84 % | 0.73 % | 1.91 % | 1.91 % |
| 200g/1000vC1 | 1.32 % | 0.60 % | 1.99 % | 1.99 % |
| 100v/75m | 1.54 % | 1.90 % | 2.19 % | 2.19 % |

## pulldown fall

| pair | typ | min | max | worst |
|---|---|---|---|---|
| 50g/75m (in use) | 2.93 % | 2.15 % | 3.76 % | 3.76 % |
| 100g/50m | 2.26 % | 1.83 % | 2.71 % | 2.71 % |
| 50g/50m | 2.78 % | 2.47 % | 3.01 % | 3.01 % |
| 100g/75m | 2.60 % | 1.79 % | 3.54 % | 3.54 % |

## pulldown_weak rise

| pair | typ | min | max | worst |
|---|---|---|---|---|
| 500gC1/1000gC1 (in use) | 1.28 % | 3.53 % | 2.94 % | 3.53 % |
| 100g/500gC1 | 1.80 % | 1.99 % | 2.12 % | 2.12 % |
| 500v/200m | 2.26 % | 2.57 % | 2.82 % | 2.82 % |
| 200g/200m | 3.35 % | 2.62 % | 2.30 % | 3.35 % |

## pulldown_weak fall

| pair | typ | min | max | worst |
|---|---|---|---|---|
| 50v/100g (in use) | 3.38 % | 0.89 % | 2.60 % | 3.38 % |
| 50v/200g | 2.82 % | 1.37 % | 3.32 % | 3.32 % |
| 50g/50v | 3.46 % | 0.94 % | 2.81 % | 3.46 % |
| 50v/150m | 4.24 % | 3.67 % | 3.95 % | 4.24 % |

## Candidates better over the three corners

- pulldown rise: 100g/500gC1 (1.91 %) beats 100g/200g (1.38 %, out of bounds in some corner)
- pulldown fall: 100g/50m (2.71 %) beats 50g/75m (3.76 %)
- pulldown_weak rise: 100g/500gC1 (2.12 %) beats 500gC1/1000gC1 (3.53 %)
