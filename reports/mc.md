# Use case 3: Monte Carlo spread of the drive tables (`make mc`)

Written by studies/mc_report.py from `make mc` on 86a8be6, 2026-12-21: each driver's merged file from `make ibis`, its samples at the file's typ supplies and temperature (the kit's mos_tt_stat with device mismatch, a run-time section), each table point split into a process part (the AICc-chosen polynomial in three proxies) and a random residual, and the min and max columns widened by 3 sigma of the residual. Histograms of every comparison: the mc folder's plots/ (not committed).

## sg13g2_IOPadInOut30mA

- sg13g2_IOPadInOut30mA at 3.3 V, vdd 1.2 V, 25 C: 100 samples, seed 3900, 548.6 s of ngspice CPU
- [Pulldown] on n_vth, n_idlin, n_idsat: orders 1: 100 of 100 points; at 1.68 V sigma total 589.6 uA, process 588.6 uA, random 34.08 uA (order 1, D'Agostino-Pearson p 0.388); residual normal at 5 % in 99 of 100 points
- [Pullup] on p_vth, p_idlin, p_idsat: orders 1: 62, 2: 35 of 97 points; at 1.67 V sigma total 903.9 uA, process 903.5 uA, random 28.28 uA (order 1, D'Agostino-Pearson p 0.0664); residual normal at 5 % in 96 of 97 points
- mean pulldown at 0.825 V: 21.133 mA against the typ run's 21.041 mA, +0.438 % (limit 1 %)
- mean pulldown at 1.65 V: 27.568 mA against the typ run's 27.431 mA, +0.499 % (limit 1 %)
- mean pulldown at 2.475 V: 29.412 mA against the typ run's 29.259 mA, +0.522 % (limit 1 %)
- the kit's mos_ss at the same supplies and T, [Pulldown]: -5.30 to -3.57 process sigma from the samples' mean (median -4.66, 41 points)
- the kit's mos_ss at the same supplies and T, [Pullup]: +3.78 to +4.74 process sigma from the samples' mean (median +4.01, 43 points)
- the kit's mos_ff at the same supplies and T, [Pulldown]: +4.10 to +5.27 process sigma from the samples' mean (median +4.94, 41 points)
- the kit's mos_ff at the same supplies and T, [Pullup]: -4.65 to -3.06 process sigma from the samples' mean (median -3.52, 43 points)

## sg13g2_IOPadOut16mA

- sg13g2_IOPadOut16mA at 3.3 V, vdd 1.2 V, 25 C: 100 samples, seed 3900, 293.1 s of ngspice CPU
- [Pulldown] on n_vth, n_idlin, n_idsat: orders 1: 100 of 100 points; at 1.54 V sigma total 302.2 uA, process 301.3 uA, random 23.01 uA (order 1, D'Agostino-Pearson p 0.556); residual normal at 5 % in 99 of 100 points
- [Pullup] on p_vth, p_idlin, p_idsat: orders 1: 69, 2: 31 of 100 points; at 1.66 V sigma total 483.3 uA, process 483 uA, random 18.57 uA (order 1, D'Agostino-Pearson p 0.437); residual normal at 5 % in 99 of 100 points
- mean pulldown at 0.825 V: 11.271 mA against the typ run's 11.222 mA, +0.434 % (limit 1 %)
- mean pulldown at 1.65 V: 14.702 mA against the typ run's 14.63 mA, +0.492 % (limit 1 %)
- mean pulldown at 2.475 V: 15.685 mA against the typ run's 15.605 mA, +0.516 % (limit 1 %)
- the kit's mos_ss at the same supplies and T, [Pulldown]: -5.31 to -3.59 process sigma from the samples' mean (median -4.71, 41 points)
- the kit's mos_ss at the same supplies and T, [Pullup]: +3.78 to +4.72 process sigma from the samples' mean (median +4.01, 43 points)
- the kit's mos_ff at the same supplies and T, [Pulldown]: +4.12 to +5.29 process sigma from the samples' mean (median +4.99, 41 points)
- the kit's mos_ff at the same supplies and T, [Pullup]: -4.63 to -3.07 process sigma from the samples' mean (median -3.53, 43 points)

## sg13g2_IOPadOut30mA

- sg13g2_IOPadOut30mA at 3.3 V, vdd 1.2 V, 25 C: 100 samples, seed 3900, 463.8 s of ngspice CPU
- [Pulldown] on n_vth, n_idlin, n_idsat: orders 1: 100 of 100 points; at 1.68 V sigma total 589.6 uA, process 588.6 uA, random 34.08 uA (order 1, D'Agostino-Pearson p 0.388); residual normal at 5 % in 99 of 100 points
- [Pullup] on p_vth, p_idlin, p_idsat: orders 1: 62, 2: 35 of 97 points; at 1.67 V sigma total 903.9 uA, process 903.5 uA, random 28.28 uA (order 1, D'Agostino-Pearson p 0.0664); residual normal at 5 % in 96 of 97 points
- mean pulldown at 0.825 V: 21.134 mA against the typ run's 21.041 mA, +0.443 % (limit 1 %)
- mean pulldown at 1.65 V: 27.568 mA against the typ run's 27.431 mA, +0.499 % (limit 1 %)
- mean pulldown at 2.475 V: 29.412 mA against the typ run's 29.259 mA, +0.522 % (limit 1 %)
- the kit's mos_ss at the same supplies and T, [Pulldown]: -5.30 to -3.57 process sigma from the samples' mean (median -4.66, 41 points)
- the kit's mos_ss at the same supplies and T, [Pullup]: +3.78 to +4.74 process sigma from the samples' mean (median +4.01, 43 points)
- the kit's mos_ff at the same supplies and T, [Pulldown]: +4.10 to +5.27 process sigma from the samples' mean (median +4.93, 41 points)
- the kit's mos_ff at the same supplies and T, [Pullup]: -4.65 to -3.06 process sigma from the samples' mean (median -3.52, 43 points)

## sg13g2_IOPadOut4mA

- sg13g2_IOPadOut4mA at 3.3 V, vdd 1.2 V, 25 C: 100 samples, seed 3900, 177.6 s of ngspice CPU
- [Pulldown] on n_vth, n_idlin, n_idsat: orders 1: 100 of 100 points; at 1.62 V sigma total 79.25 uA, process 78.39 uA, random 11.78 uA (order 1, D'Agostino-Pearson p 0.788); residual normal at 5 % in 99 of 100 points
- [Pullup] on p_vth, p_idlin, p_idsat: orders 1: 63, 2: 30 of 93 points; at 1.72 V sigma total 120.8 uA, process 120.4 uA, random 9.518 uA (order 1, D'Agostino-Pearson p 0.811); residual normal at 5 % in 92 of 93 points
- mean pulldown at 0.825 V: 2.8165 mA against the typ run's 2.8054 mA, +0.395 % (limit 1 %)
- mean pulldown at 1.65 V: 3.674 mA against the typ run's 3.6574 mA, +0.454 % (limit 1 %)
- mean pulldown at 2.475 V: 3.9198 mA against the typ run's 3.9012 mA, +0.478 % (limit 1 %)
- the kit's mos_ss at the same supplies and T, [Pulldown]: -5.21 to -3.45 process sigma from the samples' mean (median -4.82, 39 points)
- the kit's mos_ss at the same supplies and T, [Pullup]: +3.79 to +4.75 process sigma from the samples' mean (median +4.16, 37 points)
- the kit's mos_ff at the same supplies and T, [Pulldown]: +4.00 to +5.19 process sigma from the samples' mean (median +5.02, 39 points)
- the kit's mos_ff at the same supplies and T, [Pullup]: -4.67 to -3.11 process sigma from the samples' mean (median -3.77, 37 points)

ngspice CPU of the samples: 1483 s for 400 samples.
