# Fixture pairs across corners

Worst |error| (delay and 20-80 % slew of one edge, model vs transistor pad) over the class's study loads and the supplies, per corner, and over all corners. Written by studies/corner_pairs.py from studies/fixture_pairs.py runs at typ, min, max.

## rise

| pair | typ | min | max | worst |
|---|---|---|---|---|
| 100g/200g | 2.00 % | 2.22 % | 1.93 % | 2.22 % |
| 50g/100g | 1.81 % | 2.34 % | 2.04 % | 2.34 % |
| 50g/200g | 2.49 % | 2.21 % | 2.53 % | 2.53 % |
| 100g/1e+06gC1 | 2.28 % | 2.81 % | 2.25 % | 2.81 % |
| 100g/1e+06vC1 | 2.28 % | 2.82 % | 2.25 % | 2.82 % |
| 100g/500v | 2.26 % | 2.84 % | 1.81 % | 2.84 % |

## fall

| pair | typ | min | max | worst |
|---|---|---|---|---|
| 100v/200g | 3.84 % | 4.49 % | 2.72 % | 4.49 % |
| 100v/200m | 3.47 % | 4.85 % | 3.78 % | 4.85 % |
| 50v/200m | 3.85 % | 5.30 % | 3.58 % | 5.30 % |
| 100g/100v | 5.30 % | 5.34 % | 4.11 % | 5.34 % |
| 200v/200m | 4.47 % | 3.79 % | 5.50 % | 5.50 % |
| 50g/100v | 5.66 % | 5.75 % | 4.99 % | 5.75 % |
Pad sg13g2_IOPadInOut30mA (the 30 mA pads' pairs), class pulldown_weak
(study loads pulldown270_2p, pulldown330_3p, pulldown470_3p, pulldown680_10p,
pulldown1k_3p), nominal iovdd 2.5 and 3.3 V, vdd 1.2 V; typ at 27 C, min at
supplies x 0.9 and 125 C, max at x 1.1 and -40 C.

**Chosen for falling: 100v/200m** (100 Ohm to VDD with 200 Ohm to VDD/2),
replacing 200v/200m, which reached 5.50 % at max (pulldown680_10p at 2.5 V).
100v/200g is lower over these corners (4.49 %) but was not among the three
best of the typ study over 1.8-3.3 V (reports/fixture_study.md: above 4.70 %),
where 100v/200m was the best (4.41 %); 100v/200m is within 4.85 % in every
corner here. The rising pair (50g/200g, worst 2.53 %) stays: the best is
0.31 point better, under the one-point threshold the pad studies use.
