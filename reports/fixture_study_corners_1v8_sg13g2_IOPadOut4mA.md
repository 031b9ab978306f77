# Fixture pairs across corners: sg13g2_IOPadOut4mA

Worst |error| (delay and 20-80 % slew of one edge, model vs transistor pad) over the class's study loads at nominal iovdd 1.8 V, per corner and over all corners. Written by studies/corner_pairs.py from studies/fixture_pairs.py runs at typ, min, max. A candidate replaces the pair in use when it is better by more than 1 point over all corners and its Ku/Kd stay in bounds in every corner; '-': out of bounds, or no load of the class at that corner.

## std rise

| pair | typ | min | max | worst |
|---|---|---|---|---|
| 50g/50v (in use) | 0.81 % | 0.47 % | 1.54 % | 1.54 % |
| 50g/500vC1 | 0.61 % | 0.42 % | 1.19 % | 1.19 % |
| 50g/500v | 0.79 % | 0.46 % | 1.35 % | 1.35 % |
| 50g/200m | 0.77 % | 0.41 % | 1.37 % | 1.37 % |

## std fall

| pair | typ | min | max | worst |
|---|---|---|---|---|
| 50g/50v (in use) | 1.47 % | 0.59 % | 2.31 % | 2.31 % |
| 50g/1000gC1 | 0.93 % | 0.42 % | 1.19 % | 1.19 % |
| 50g/500gC1 | 0.97 % | 0.41 % | 1.21 % | 1.21 % |
| 50g/25m | 1.09 % | 0.47 % | 1.47 % | 1.47 % |

## light rise

| pair | typ | min | max | worst |
|---|---|---|---|---|
| 200g/500g (in use) | - | - | - | out of bounds |

## light fall

| pair | typ | min | max | worst |
|---|---|---|---|---|
| 50v/1000gC1 (in use) | 0.50 % | 1.37 % | - | 1.37 % |

## line rise

| pair | typ | min | max | worst |
|---|---|---|---|---|
| 500g/150m (in use) | 2.18 % | 2.17 % | 5.46 % | 5.46 % |
| 50v/500g | 4.65 % | 2.05 % | 1.30 % | 4.65 % |
| 100v/500g | 4.65 % | 2.05 % | 1.30 % | 4.65 % |
| 200v/500g | 4.66 % | 2.05 % | 1.30 % | 4.66 % |

## line fall

| pair | typ | min | max | worst |
|---|---|---|---|---|
| 150m/500vC1 (in use) | 1.50 % | 2.34 % | 1.63 % | 2.34 % |
| 100v/200m | 1.65 % | 1.63 % | 1.51 % | 1.65 % |
| 50v/200m | 1.65 % | 1.64 % | 1.17 % | 1.65 % |
| 50v/150m | 1.77 % | 1.59 % | 1.28 % | 1.77 % |

## term50 rise

| pair | typ | min | max | worst |
|---|---|---|---|---|
| 50v/50m (in use) | 0.33 % | 0.18 % | 0.46 % | 0.46 % |
| 50g/25m | 0.23 % | 0.21 % | 0.19 % | 0.23 % |
| 200v/25m | 0.24 % | 0.20 % | 0.18 % | 0.24 % |
| 100g/25m | 0.24 % | 0.21 % | 0.22 % | 0.24 % |

## term50 fall

| pair | typ | min | max | worst |
|---|---|---|---|---|
| 100g/50m (in use) | 1.52 % | 0.87 % | 2.19 % | 2.19 % |
| 200g/50m | 1.63 % | 0.91 % | 2.15 % | 2.15 % |
| 50g/50m | 1.31 % | 0.74 % | 2.20 % | 2.20 % |
| 100g/25m | 1.84 % | 1.11 % | 2.34 % | 2.34 % |

## term100 rise

| pair | typ | min | max | worst |
|---|---|---|---|---|
| 50g/75m (in use) | 0.48 % | 0.20 % | 0.63 % | 0.63 % |
| 200v/50m | 0.23 % | 0.10 % | 0.26 % | 0.26 % |
| 100v/50m | 0.24 % | 0.11 % | 0.28 % | 0.28 % |
| 50v/50m | 0.24 % | 0.11 % | 0.31 % | 0.31 % |

## term100 fall

| pair | typ | min | max | worst |
|---|---|---|---|---|
| 50v/75m (in use) | 0.88 % | 0.83 % | 0.83 % | 0.88 % |
| 200g/50m | 0.36 % | 0.39 % | 0.30 % | 0.39 % |
| 100g/50m | 0.39 % | 0.41 % | 0.29 % | 0.41 % |
| 50g/50m | 0.39 % | 0.42 % | 0.29 % | 0.42 % |

## pullup rise

| pair | typ | min | max | worst |
|---|---|---|---|---|
| 100v/25m (in use) | 1.25 % | 1.58 % | 1.49 % | 1.58 % |
| 50v/100m | 1.11 % | 1.24 % | 1.22 % | 1.24 % |
| 50v/75m | 1.11 % | 1.24 % | 1.23 % | 1.24 % |
| 50v/150m | 1.04 % | 1.29 % | 1.23 % | 1.29 % |

## pullup fall

| pair | typ | min | max | worst |
|---|---|---|---|---|
| 50v/1000gC1 (in use) | 0.60 % | 0.52 % | 1.02 % | 1.02 % |
| 50v/500g | 0.76 % | 0.79 % | 0.76 % | 0.79 % |
| 50v/200g | 0.73 % | 0.85 % | 0.79 % | 0.85 % |
| 50v/100g | 0.69 % | 0.87 % | 0.79 % | 0.87 % |

## pulldown rise

| pair | typ | min | max | worst |
|---|---|---|---|---|
| 50g/200m (in use) | 0.54 % | 0.65 % | 0.52 % | 0.65 % |
| 100g/1000vC1 | 0.30 % | 0.15 % | 0.23 % | 0.30 % |
| 100g/500vC1 | 0.42 % | 0.25 % | 0.25 % | 0.42 % |
| 50g/500vC1 | 0.23 % | 0.45 % | 0.44 % | 0.45 % |

## pulldown fall

| pair | typ | min | max | worst |
|---|---|---|---|---|
| 100g/50m (in use) | 1.01 % | 0.75 % | 1.26 % | 1.26 % |
| 100g/1000gC1 | 0.97 % | 0.84 % | 1.12 % | 1.12 % |
| 100g/25m | 0.96 % | 0.73 % | 1.17 % | 1.17 % |
| 50g/1000gC1 | 0.59 % | 0.34 % | 1.23 % | 1.23 % |

## pulldown_weak rise

| pair | typ | min | max | worst |
|---|---|---|---|---|
| 200g/75m (in use) | 0.87 % | 0.39 % | 0.75 % | 0.87 % |
| 200g/200v | 0.71 % | 0.30 % | 0.72 % | 0.72 % |
| 100g/500v | 0.71 % | 0.50 % | 0.72 % | 0.72 % |
| 100g/200v | 0.73 % | 0.49 % | 0.73 % | 0.73 % |

## pulldown_weak fall

| pair | typ | min | max | worst |
|---|---|---|---|---|
| 200g/50m (in use) | 1.12 % | 0.93 % | 1.31 % | 1.31 % |
| 200g/25m | 1.07 % | 0.89 % | 1.20 % | 1.20 % |
| 100g/25m | 1.19 % | 0.91 % | 1.33 % | 1.33 % |
| 200g/75m | 1.18 % | 0.97 % | 1.42 % | 1.42 % |

## Candidates better over the three corners

- std fall: 50g/1000gC1 (1.19 %) beats 50g/50v (2.31 %)
