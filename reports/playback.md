# Playback report: the sg13g2_io pads, typ corner

Written by the test run of 2026-12-16, ngspice-45 : Circuit level simulation program. Every figure below comes from that run's own ngspice runs (fresh cache); vdd 1.2 V, 25 C. Limits: delay and 20-80 % slew max(5 %, 2 ps); I-V max(5 %, 50 uA) half a step off every point the tables were chosen from; thresholds 2 mV against an independent DC run.

## Worst error per measure (gated rows, the rule's variant)

Delay and slew: the row nearest its limit, with its load. I-V and thresholds: the worst point as a fraction of its limit, and its relative error.

| pad | iovdd | delay rise | delay fall | slew rise | slew fall | [Pullup] | [Pulldown] | clamps | Vinl | Vinh |
|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_IOPadIn | 2.5 V | - | - | - | - | - | - | 0.09 of limit (+167.53 %) | 0.47 of limit (-0.16 %) | 0.50 of limit (+0.17 %) |
| sg13g2_IOPadIn | 3.3 V | - | - | - | - | - | - | 0.06 of limit (+1.79 %) | 0.47 of limit (-0.16 %) | 0.50 of limit (+0.17 %) |
| sg13g2_IOPadInOut30mA | 2.5 V | -1.12 % (pullup470_3p) | +4.52 % (pulldown680_10p) | -2.66 % (line50_series22_5p) | +4.02 % (pulldown680_10p) | 0.10 of limit (+0.48 %) | 0.10 of limit (+0.50 %) | 0.11 of limit (+0.53 %) | 0.47 of limit (-0.16 %) | 0.50 of limit (+0.17 %) |
| sg13g2_IOPadInOut30mA | 3.3 V | -0.92 % (pullup470_3p) | +4.13 % (pulldown680_10p) | -2.36 % (lumped_15p) | +4.02 % (pulldown680_10p) | 0.10 of limit (+0.50 %) | 0.09 of limit (-0.45 %) | 0.11 of limit (+0.53 %) | 0.47 of limit (-0.16 %) | 0.50 of limit (+0.17 %) |
| sg13g2_IOPadOut16mA | 2.5 V | -0.78 % (pullup470_3p) | +1.31 % (pulldown220_3p) | -2.45 % (line50_5p) | -1.79 % (lumped_4p) | 0.10 of limit (+0.49 %) | 0.09 of limit (-0.45 %) | 0.10 of limit (+0.59 %) | - | - |
| sg13g2_IOPadOut16mA | 3.3 V | -0.76 % (pullup470_3p) | +0.89 % (r50gnd_2p) | -2.06 % (lumped_10p) | +2.83 % (r50gnd_2p) | 0.10 of limit (-0.48 %) | 0.09 of limit (+0.45 %) | 0.09 of limit (+0.46 %) | - | - |
| sg13g2_IOPadOut30mA | 2.5 V | -1.05 % (pullup470_3p) | +4.65 % (pulldown680_10p) | -2.68 % (line50_series22_5p) | +4.11 % (pulldown680_10p) | 0.10 of limit (+0.48 %) | 0.10 of limit (+0.50 %) | 0.11 of limit (+0.53 %) | - | - |
| sg13g2_IOPadOut30mA | 3.3 V | -0.81 % (pullup470_3p) | +4.24 % (pulldown680_10p) | -2.35 % (lumped_15p) | +4.21 % (pulldown680_10p) | 0.10 of limit (+0.50 %) | 0.09 of limit (-0.46 %) | 0.11 of limit (+0.53 %) | - | - |
| sg13g2_IOPadOut4mA | 2.5 V | +0.75 % (lumped_1p) | -5.70 % (line65_1n_2p) | -1.40 % (pullup470_3p) | +1.80 % (r50gnd_2p) | 0.07 of limit (-0.33 %) | 0.10 of limit (-0.50 %) | 0.10 of limit (+0.49 %) | - | - |
| sg13g2_IOPadOut4mA | 3.3 V | +1.08 % (lumped_1p) | +1.10 % (pulldown220_3p) | -1.52 % (lumped_4p) | +2.22 % (r50gnd_2p) | 0.09 of limit (+0.46 %) | 0.09 of limit (+0.46 %) | 0.09 of limit (+0.45 %) | - | - |

## Drive strength at 3.3 V, 1.2 V, 25 C typ

As the kit's DriveStrengthSim study defines it: source current out of the pad held at 0 V, driver high; sink current into the pad held at iovdd, driver low. Limit: within 15 % of the rating, in rating order.

| pad | rating | source | vs rating | sink | vs rating |
|---|---|---|---|---|---|
| sg13g2_IOPadOut4mA | 4 mA | 4.00 mA | -0.1 % | 4.00 mA | +0.1 % |
| sg13g2_IOPadOut16mA | 16 mA | 15.98 mA | -0.1 % | 16.01 mA | +0.1 % |
| sg13g2_IOPadOut30mA | 30 mA | 29.97 mA | -0.1 % | 30.02 mA | +0.1 % |
| sg13g2_IOPadInOut30mA | 30 mA | 29.97 mA | -0.1 % | 30.02 mA | +0.1 % |

## Kit reference: c2p -> pad delay vs the kit's Liberty

sg13g2_io_typ_1p2V_3p3V_25C.lib, cell_rise/cell_fall at 0.02 ns input transition; model and transistor at 3.3 V / 1.2 V / 25 C typ, each load into the variant the rule picks. Limit: median |model vs Liberty| <= 25 % per pad.

| pad | load | edge | variant | Liberty | transistor | model | model vs Liberty |
|---|---|---|---|---|---|---|---|
| sg13g2_IOPadOut4mA | 1 pF | rise | line | 1484.5 ps | 1312.6 ps | 1326.8 ps | -10.6 % |
| sg13g2_IOPadOut4mA | 1 pF | fall | line | 1337.1 ps | 1141.8 ps | 1147.7 ps | -14.2 % |
| sg13g2_IOPadOut4mA | 2 pF | rise | line | 1920.5 ps | 1748.9 ps | 1768.8 ps | -7.9 % |
| sg13g2_IOPadOut4mA | 2 pF | fall | line | 1764.4 ps | 1566.5 ps | 1579.1 ps | -10.5 % |
| sg13g2_IOPadOut4mA | 3 pF | rise | line | 2354.5 ps | 2181.4 ps | 2202.3 ps | -6.5 % |
| sg13g2_IOPadOut4mA | 3 pF | fall | line | 2191.4 ps | 1991.4 ps | 2010.5 ps | -8.3 % |
| sg13g2_IOPadOut4mA | 4 pF | rise | line | 2786.8 ps | 2612.9 ps | 2632.7 ps | -5.5 % |
| sg13g2_IOPadOut4mA | 4 pF | fall | line | 2618.8 ps | 2416.6 ps | 2440.8 ps | -6.8 % |
| sg13g2_IOPadOut4mA | 7 pF | rise | line | 4083.7 ps | 3905.5 ps | 3916.3 ps | -4.1 % |
| sg13g2_IOPadOut4mA | 7 pF | fall | line | 3900.8 ps | 3692.8 ps | 3729.6 ps | -4.4 % |
| sg13g2_IOPadOut4mA | 10 pF | rise | line | 5379.9 ps | 5197.3 ps | 5195.8 ps | -3.4 % |
| sg13g2_IOPadOut4mA | 10 pF | fall | line | 5182.6 ps | 4969.3 ps | 5017.1 ps | -3.2 % |
| sg13g2_IOPadOut16mA | 1 pF | rise | light | 1482.2 ps | 1321.6 ps | 1322.8 ps | -10.8 % |
| sg13g2_IOPadOut16mA | 1 pF | fall | light | 1295.4 ps | 1122.4 ps | 1123.0 ps | -13.3 % |
| sg13g2_IOPadOut16mA | 3 pF | rise | line | 1776.1 ps | 1609.9 ps | 1614.1 ps | -9.1 % |
| sg13g2_IOPadOut16mA | 3 pF | fall | line | 1531.1 ps | 1353.1 ps | 1349.3 ps | -11.9 % |
| sg13g2_IOPadOut16mA | 7 pF | rise | line | 2244.3 ps | 2068.1 ps | 2066.3 ps | -7.9 % |
| sg13g2_IOPadOut16mA | 7 pF | fall | line | 1944.3 ps | 1752.5 ps | 1752.4 ps | -9.9 % |
| sg13g2_IOPadOut16mA | 9 pF | rise | line | 2465.8 ps | 2286.9 ps | 2282.1 ps | -7.5 % |
| sg13g2_IOPadOut16mA | 9 pF | fall | line | 2146.3 ps | 1952.0 ps | 1952.0 ps | -9.1 % |
| sg13g2_IOPadOut16mA | 12 pF | rise | line | 2793.9 ps | 2612.3 ps | 2603.7 ps | -6.8 % |
| sg13g2_IOPadOut16mA | 12 pF | fall | line | 2456.6 ps | 2256.9 ps | 2257.3 ps | -8.1 % |
| sg13g2_IOPadOut16mA | 15 pF | rise | line | 3119.6 ps | 2936.5 ps | 2925.1 ps | -6.2 % |
| sg13g2_IOPadOut16mA | 15 pF | fall | line | 2767.5 ps | 2565.8 ps | 2567.2 ps | -7.2 % |
| sg13g2_IOPadOut30mA | 2 pF | rise | light | 1836.1 ps | 1661.7 ps | 1674.9 ps | -8.8 % |
| sg13g2_IOPadOut30mA | 2 pF | fall | light | 1660.0 ps | 1469.9 ps | 1469.1 ps | -11.5 % |
| sg13g2_IOPadOut30mA | 6 pF | rise | line | 2226.7 ps | 2044.1 ps | 2044.0 ps | -8.2 % |
| sg13g2_IOPadOut30mA | 6 pF | fall | line | 1943.9 ps | 1747.2 ps | 1744.9 ps | -10.2 % |
| sg13g2_IOPadOut30mA | 14 pF | rise | line | 2789.7 ps | 2587.3 ps | 2590.3 ps | -7.1 % |
| sg13g2_IOPadOut30mA | 14 pF | fall | line | 2412.7 ps | 2204.1 ps | 2201.0 ps | -8.8 % |
| sg13g2_IOPadOut30mA | 18 pF | rise | line | 3038.6 ps | 2831.2 ps | 2834.6 ps | -6.7 % |
| sg13g2_IOPadOut30mA | 18 pF | fall | line | 2630.3 ps | 2414.6 ps | 2409.4 ps | -8.4 % |
| sg13g2_IOPadOut30mA | 24 pF | rise | line | 3398.5 ps | 3186.6 ps | 3189.2 ps | -6.2 % |
| sg13g2_IOPadOut30mA | 24 pF | fall | line | 2948.9 ps | 2726.6 ps | 2718.5 ps | -7.8 % |
| sg13g2_IOPadOut30mA | 30 pF | rise | line | 3753.5 ps | 3536.3 ps | 3537.5 ps | -5.8 % |
| sg13g2_IOPadOut30mA | 30 pF | fall | line | 3268.1 ps | 3042.4 ps | 3032.1 ps | -7.2 % |
| sg13g2_IOPadInOut30mA | 1 pF | rise | light | 1742.5 ps | 1576.6 ps | 1583.5 ps | -9.1 % |
| sg13g2_IOPadInOut30mA | 1 pF | fall | light | 1642.6 ps | 1464.1 ps | 1465.3 ps | -10.8 % |
| sg13g2_IOPadInOut30mA | 2 pF | rise | light | 1884.0 ps | 1722.3 ps | 1733.8 ps | -8.0 % |
| sg13g2_IOPadInOut30mA | 2 pF | fall | light | 1726.7 ps | 1548.0 ps | 1547.9 ps | -10.4 % |
| sg13g2_IOPadInOut30mA | 3 pF | rise | line | 1999.0 ps | 1837.2 ps | 1836.7 ps | -8.1 % |
| sg13g2_IOPadInOut30mA | 3 pF | fall | line | 1805.3 ps | 1623.7 ps | 1616.2 ps | -10.5 % |
| sg13g2_IOPadInOut30mA | 4 pF | rise | line | 2099.0 ps | 1935.6 ps | 1934.0 ps | -7.9 % |
| sg13g2_IOPadInOut30mA | 4 pF | fall | line | 1878.0 ps | 1694.3 ps | 1689.7 ps | -10.0 % |
| sg13g2_IOPadInOut30mA | 7 pF | rise | line | 2350.8 ps | 2181.6 ps | 2180.5 ps | -7.2 % |
| sg13g2_IOPadInOut30mA | 7 pF | fall | line | 2075.4 ps | 1887.2 ps | 1886.7 ps | -9.1 % |
| sg13g2_IOPadInOut30mA | 10 pF | rise | line | 2567.0 ps | 2391.8 ps | 2392.2 ps | -6.8 % |
| sg13g2_IOPadInOut30mA | 10 pF | fall | line | 2255.9 ps | 2062.8 ps | 2062.5 ps | -8.6 % |

Median |model vs Liberty|: sg13g2_IOPadOut4mA 6.6 %, sg13g2_IOPadOut16mA 8.6 %, sg13g2_IOPadOut30mA 8.0 %, sg13g2_IOPadInOut30mA 8.8 %.

## Out pads held off: own gate nodes vs the tri-state sibling

Worst difference over the sweep, as a fraction of the limit max(1 %, 1 uA) (1.0 = at the limit).

| pad | iovdd | pad current | iovss current |
|---|---|---|---|
| sg13g2_IOPadOut16mA | 2.5 V | 0.010 | 0.000 |
| sg13g2_IOPadOut16mA | 3.3 V | 0.010 | 0.000 |
| sg13g2_IOPadOut30mA | 2.5 V | 0.010 | 0.000 |
| sg13g2_IOPadOut30mA | 3.3 V | 0.010 | 0.000 |
| sg13g2_IOPadOut4mA | 2.5 V | 0.010 | 0.000 |
| sg13g2_IOPadOut4mA | 3.3 V | 0.010 | 0.000 |

## Each variant into its own fixtures (limit 0.5 %)

- sg13g2_IOPadInOut30mA, iovdd 2.5 V: worst +0.19 % (fixture_100R_0V pad delay fall, term50)
- sg13g2_IOPadInOut30mA, iovdd 3.3 V: worst +0.14 % (fixture_50R_0V pad delay fall, std)
- sg13g2_IOPadOut16mA, iovdd 2.5 V: worst +0.21 % (fixture_200R_2.5V pad slew fall 20-80, pullup)
- sg13g2_IOPadOut16mA, iovdd 3.3 V: worst +0.25 % (fixture_50R_3.3V pad delay rise, light)
- sg13g2_IOPadOut30mA, iovdd 2.5 V: worst +0.15 % (fixture_50R_2.5V pad delay rise, std)
- sg13g2_IOPadOut30mA, iovdd 3.3 V: worst +0.21 % (fixture_50R_3.3V pad delay rise, term50)
- sg13g2_IOPadOut4mA, iovdd 2.5 V: worst +0.29 % (fixture_50R_2.5V pad delay rise, std)
- sg13g2_IOPadOut4mA, iovdd 3.3 V: worst +0.33 % (fixture_50R_3.3V pad delay rise, std)

## Switching coefficients: extremes per pad and supply

Solved on a 2 ps grid, regularised towards the previous state where the fixtures cannot tell pullup from pulldown. Bound: -0.25..1.25 for every variant and edge.

| pad | iovdd | lowest Ku/Kd | where | highest Ku/Kd | where |
|---|---|---|---|---|---|
| sg13g2_IOPadInOut30mA | 2.5 V | -0.146 | term50 rising | 1.045 | light falling |
| sg13g2_IOPadInOut30mA | 3.3 V | -0.152 | term50 rising | 1.011 | pullup falling |
| sg13g2_IOPadOut16mA | 2.5 V | -0.115 | term50 falling | 1.086 | light falling |
| sg13g2_IOPadOut16mA | 3.3 V | -0.108 | term50 falling | 1.057 | light falling |
| sg13g2_IOPadOut30mA | 2.5 V | -0.146 | term50 rising | 1.020 | term50 falling |
| sg13g2_IOPadOut30mA | 3.3 V | -0.151 | term50 rising | 1.028 | pullup falling |
| sg13g2_IOPadOut4mA | 2.5 V | -0.110 | line rising | 1.021 | pullup rising |
| sg13g2_IOPadOut4mA | 3.3 V | -0.159 | line rising | 1.016 | line rising |

## Planted fault: capacitive loads forced onto term50

Rows out of tolerance (the check must fail by value):

- lumped_1p pad delay fall: -5.77 % (limit 73.2 ps)
- lumped_1p pad slew rise 20-80: -10.68 % (limit 15.5 ps)
- lumped_1p pad slew fall 20-80: -31.69 % (limit 26.2 ps)
- lumped_4p pad slew rise 20-80: -9.14 % (limit 29.0 ps)
- lumped_4p pad slew fall 20-80: -21.24 % (limit 36.0 ps)

## Kit LVS of sg13g2_IOPadInOut30mA (run_lvs.py --run_mode=deep)

Verdict: Netlists don't match. Unmatched: 89 nets, 51 devices, 77 pins (total 217); 12 circuits without counterpart; the schematic reader produced 0 circuits. See KNOWN_GAPS.md for the reason.

## Peer parser (pyibis-ami), not gated

- iovdd 2.5 V: sg13g2_iopadin_typ.ibs: no complaints
- iovdd 2.5 V: sg13g2_iopadinout30ma_typ.ibs: no complaints
- iovdd 2.5 V: sg13g2_iopadout16ma_typ.ibs: no complaints
- iovdd 2.5 V: sg13g2_iopadout30ma_typ.ibs: no complaints
- iovdd 2.5 V: sg13g2_iopadout4ma_typ.ibs: no complaints
- iovdd 3.3 V: sg13g2_iopadin_typ.ibs: no complaints
- iovdd 3.3 V: sg13g2_iopadinout30ma_typ.ibs: no complaints
- iovdd 3.3 V: sg13g2_iopadout16ma_typ.ibs: no complaints
- iovdd 3.3 V: sg13g2_iopadout30ma_typ.ibs: no complaints
- iovdd 3.3 V: sg13g2_iopadout4ma_typ.ibs: no complaints

## Cost

ngspice: 1117 fresh runs (423 cache hits within the run), 1087 CPU s, 1091 s summed wall time; test session 672 s wall on 2 workers.

## Every playback, I-V and threshold row

### sg13g2_IOPadIn, iovdd = 2.5 V

| measure | variant | transistor | model | error | std variant | limit | verdict |
|---|---|---|---|---|---|---|---|
| I-V input [GND Clamp] [POWER Clamp] | - | 0.00256 mA | 0.006848 mA | +167.53 % | - | 0.05 mA | ok |
| receiver Vinl | - | 584.6 mV | 583.7 mV | -0.16 % | - | 2.0 mV | ok |
| receiver Vinh | - | 592.9 mV | 593.9 mV | +0.17 % | - | 2.0 mV | ok |

### sg13g2_IOPadIn, iovdd = 3.3 V

| measure | variant | transistor | model | error | std variant | limit | verdict |
|---|---|---|---|---|---|---|---|
| I-V input [GND Clamp] [POWER Clamp] | - | 0.1771 mA | 0.1803 mA | +1.79 % | - | 0.05 mA | ok |
| receiver Vinl | - | 584.6 mV | 583.7 mV | -0.16 % | - | 2.0 mV | ok |
| receiver Vinh | - | 592.9 mV | 593.9 mV | +0.17 % | - | 2.0 mV | ok |

### sg13g2_IOPadInOut30mA, iovdd = 2.5 V

Rule's choices:

- line50_5p: variant line (R_th open, |Z| 37.4 Ohm around 367 MHz)
- line50_series22_5p: variant line (R_th open, |Z| 60.2 Ohm around 367 MHz)
- line50_split100: variant term50 (R_th 50 Ohm to 1.25 V, |Z| 54.8 Ohm around 367 MHz)
- line65_1n_2p: variant line (R_th open, |Z| 46.7 Ohm around 367 MHz)
- lumped_10p: variant line (R_th open, |Z| 37.3 Ohm around 367 MHz)
- lumped_15p: variant line (R_th open, |Z| 24.8 Ohm around 367 MHz)
- lumped_1p: variant light (R_th open, |Z| 373 Ohm around 367 MHz)
- lumped_4p: variant line (R_th open, |Z| 93.2 Ohm around 367 MHz)
- pulldown220_3p: variant pulldown (R_th 220 Ohm to 0 V, |Z| 105 Ohm around 367 MHz)
- pulldown680_10p: variant pulldown_weak (R_th 680 Ohm to 0 V, |Z| 37.2 Ohm around 367 MHz)
- pullup470_3p: variant pullup (R_th 470 Ohm to 2.5 V, |Z| 119 Ohm around 367 MHz)
- r50gnd_2p: variant std (R_th 50 Ohm to 0 V, |Z| 47.9 Ohm around 367 MHz)
- split220_4p: variant term100 (R_th 110 Ohm to 1.25 V, |Z| 68.7 Ohm around 367 MHz)
- thevenin_100: variant term50 (R_th 50 Ohm to 1.25 V, |Z| 47.1 Ohm around 367 MHz)

| measure | variant | transistor | model | error | std variant | limit | verdict |
|---|---|---|---|---|---|---|---|
| line50_5p rx delay rise | line | 3487.8 ps | 3488.0 ps | +0.01 % | -0.00 % | 174.4 ps | ok |
| line50_5p rx delay fall | line | 2753.7 ps | 2752.4 ps | -0.05 % | +0.20 % | 137.7 ps | ok |
| line50_5p rx slew rise 20-80 | line | 1679.2 ps | 1636.5 ps | -2.54 % | -2.99 % | 84.0 ps | ok |
| line50_5p rx slew fall 20-80 | line | 1511.8 ps | 1476.9 ps | -2.31 % | -3.04 % | 75.6 ps | ok |
| line50_series22_5p rx delay rise | line | 3534.9 ps | 3529.1 ps | -0.16 % | -0.29 % | 176.7 ps | ok |
| line50_series22_5p rx delay fall | line | 2834.5 ps | 2837.3 ps | +0.10 % | -0.98 % | 141.7 ps | ok |
| line50_series22_5p rx slew rise 20-80 | line | 1879.1 ps | 1829.0 ps | -2.66 % | -3.34 % | 94.0 ps | ok |
| line50_series22_5p rx slew fall 20-80 | line | 1643.4 ps | 1600.6 ps | -2.60 % | -3.50 % | 82.2 ps | ok |
| line50_split100 rx delay rise | term50 | 1995.2 ps | 1995.0 ps | -0.01 % | -0.01 % | 99.8 ps | ok |
| line50_split100 rx delay fall | term50 | 1816.3 ps | 1816.6 ps | +0.01 % | -1.94 % | 90.8 ps | ok |
| line50_split100 rx slew rise 20-80 | term50 | 1221.2 ps | 1217.9 ps | -0.27 % | +4.30 % | 61.1 ps | ok |
| line50_split100 rx slew fall 20-80 | term50 | 768.9 ps | 773.2 ps | +0.56 % | +27.69 % | 38.4 ps | ok |
| line65_1n_2p rx delay rise | line | 3488.8 ps | 3488.3 ps | -0.02 % | -0.13 % | 174.4 ps | ok |
| line65_1n_2p rx delay fall | line | 2840.9 ps | 2843.6 ps | +0.09 % | -1.24 % | 142.0 ps | ok |
| line65_1n_2p rx slew rise 20-80 | line | 1906.5 ps | 1892.2 ps | -0.75 % | -0.97 % | 95.3 ps | ok |
| line65_1n_2p rx slew fall 20-80 | line | 1363.9 ps | 1363.7 ps | -0.01 % | -1.22 % | 68.2 ps | ok |
| lumped_10p pad delay rise | line | 3038.3 ps | 3032.5 ps | -0.19 % | -0.17 % | 151.9 ps | ok |
| lumped_10p pad delay fall | line | 2287.6 ps | 2284.5 ps | -0.14 % | -0.26 % | 114.4 ps | ok |
| lumped_10p pad slew rise 20-80 | line | 1318.7 ps | 1287.1 ps | -2.40 % | -3.15 % | 65.9 ps | ok |
| lumped_10p pad slew fall 20-80 | line | 1285.6 ps | 1255.5 ps | -2.34 % | -5.78 % | 64.3 ps | ok |
| lumped_15p pad delay rise | line | 3465.1 ps | 3454.8 ps | -0.30 % | -0.22 % | 173.3 ps | ok |
| lumped_15p pad delay fall | line | 2628.4 ps | 2621.8 ps | -0.25 % | +0.87 % | 131.4 ps | ok |
| lumped_15p pad slew rise 20-80 | line | 1821.1 ps | 1774.4 ps | -2.56 % | -3.04 % | 91.1 ps | ok |
| lumped_15p pad slew fall 20-80 | line | 1674.3 ps | 1634.2 ps | -2.39 % | -4.10 % | 83.7 ps | ok |
| lumped_1p pad delay rise | light | 1981.9 ps | 1987.0 ps | +0.26 % | +0.10 % | 99.1 ps | ok |
| lumped_1p pad delay fall | light | 1542.4 ps | 1543.6 ps | +0.08 % | -8.83 % | 77.1 ps | ok |
| lumped_1p pad slew rise 20-80 | light | 400.2 ps | 397.8 ps | -0.61 % | -2.15 % | 20.0 ps | ok |
| lumped_1p pad slew fall 20-80 | light | 592.7 ps | 592.3 ps | -0.08 % | -24.04 % | 29.6 ps | ok |
| lumped_4p pad delay rise | line | 2443.4 ps | 2443.8 ps | +0.02 % | -0.10 % | 122.2 ps | ok |
| lumped_4p pad delay fall | line | 1829.9 ps | 1823.3 ps | -0.36 % | -3.79 % | 91.5 ps | ok |
| lumped_4p pad slew rise 20-80 | line | 733.3 ps | 723.3 ps | -1.36 % | -2.66 % | 36.7 ps | ok |
| lumped_4p pad slew fall 20-80 | line | 842.2 ps | 823.5 ps | -2.22 % | -11.70 % | 42.1 ps | ok |
| pulldown220_3p pad delay rise | pulldown | 2399.5 ps | 2399.6 ps | +0.01 % | -0.23 % | 120.0 ps | ok |
| pulldown220_3p pad delay fall | pulldown | 1399.2 ps | 1360.8 ps | -2.75 % | -4.80 % | 70.0 ps | ok |
| pulldown220_3p pad slew rise 20-80 | pulldown | 845.7 ps | 834.3 ps | -1.36 % | -3.43 % | 42.3 ps | ok |
| pulldown220_3p pad slew fall 20-80 | pulldown | 596.8 ps | 589.4 ps | -1.23 % | -1.27 % | 29.8 ps | ok |
| pulldown680_10p pad delay rise | pulldown_weak | 3046.4 ps | 3040.5 ps | -0.19 % | -0.17 % | 152.3 ps | ok |
| pulldown680_10p pad delay fall | pulldown_weak | 2095.9 ps | 2190.7 ps | +4.52 % | -1.00 % | 104.8 ps | ok |
| pulldown680_10p pad slew rise 20-80 | pulldown_weak | 1389.7 ps | 1354.7 ps | -2.52 % | -3.25 % | 69.5 ps | ok |
| pulldown680_10p pad slew fall 20-80 | pulldown_weak | 1147.7 ps | 1193.9 ps | +4.02 % | -1.82 % | 57.4 ps | ok |
| pullup470_3p pad delay rise | pullup | 1934.4 ps | 1912.7 ps | -1.12 % | -1.83 % | 96.7 ps | ok |
| pullup470_3p pad delay fall | pullup | 1787.4 ps | 1789.5 ps | +0.12 % | -4.65 % | 89.4 ps | ok |
| pullup470_3p pad slew rise 20-80 | pullup | 687.6 ps | 695.7 ps | +1.18 % | +6.54 % | 34.4 ps | ok |
| pullup470_3p pad slew fall 20-80 | pullup | 866.0 ps | 860.7 ps | -0.61 % | -12.44 % | 43.3 ps | ok |
| r50gnd_2p pad delay rise | std | 2267.7 ps | 2269.6 ps | +0.09 % | same | 113.4 ps | ok |
| r50gnd_2p pad delay fall | std | 1020.2 ps | 1027.2 ps | +0.69 % | same | 51.0 ps | ok |
| r50gnd_2p pad slew rise 20-80 | std | 964.8 ps | 964.4 ps | -0.04 % | same | 48.2 ps | ok |
| r50gnd_2p pad slew fall 20-80 | std | 605.9 ps | 613.9 ps | +1.31 % | same | 30.3 ps | ok |
| split220_4p pad delay rise | term100 | 1902.5 ps | 1894.8 ps | -0.41 % | -1.03 % | 95.1 ps | ok |
| split220_4p pad delay fall | term100 | 1557.4 ps | 1553.0 ps | -0.28 % | -3.10 % | 77.9 ps | ok |
| split220_4p pad slew rise 20-80 | term100 | 978.2 ps | 979.2 ps | +0.10 % | +6.04 % | 48.9 ps | ok |
| split220_4p pad slew fall 20-80 | term100 | 803.6 ps | 789.7 ps | -1.72 % | +4.91 % | 40.2 ps | ok |
| thevenin_100 term delay rise | term50 | 1524.9 ps | 1528.6 ps | +0.24 % | +0.34 % | 76.2 ps | ok |
| thevenin_100 term delay fall | term50 | 1326.7 ps | 1332.8 ps | +0.46 % | -2.07 % | 66.3 ps | ok |
| thevenin_100 term slew rise 20-80 | term50 | 1058.7 ps | 1054.3 ps | -0.42 % | +6.61 % | 52.9 ps | ok |
| thevenin_100 term slew fall 20-80 | term50 | 757.2 ps | 754.1 ps | -0.42 % | +18.54 % | 37.9 ps | ok |
| I-V driver high [Pullup] | - | 7.085 mA | 7.119 mA | +0.48 % | - | 0.3543 mA | ok |
| I-V driver low [Pulldown] | - | -1.924 mA | -1.934 mA | +0.50 % | - | 0.09621 mA | ok |
| I-V driver off [GND Clamp] [POWER Clamp] | - | -1.746 mA | -1.756 mA | +0.53 % | - | 0.08732 mA | ok |
| receiver Vinl | - | 584.6 mV | 583.7 mV | -0.16 % | - | 2.0 mV | ok |
| receiver Vinh | - | 592.9 mV | 593.9 mV | +0.17 % | - | 2.0 mV | ok |

Worst delay: +4.52 % (pulldown680_10p pad delay fall, pulldown_weak); with the std variant for every load it would be -8.83 % (lumped_1p pad delay fall).

Worst slew: +4.02 % (pulldown680_10p pad slew fall 20-80, pulldown_weak); with the std variant for every load it would be +27.69 % (line50_split100 rx slew fall 20-80).

### sg13g2_IOPadInOut30mA, iovdd = 3.3 V

Rule's choices:

- line50_5p: variant line (R_th open, |Z| 51.5 Ohm around 427 MHz)
- line50_series22_5p: variant line (R_th open, |Z| 76.3 Ohm around 427 MHz)
- line50_split100: variant term50 (R_th 50 Ohm to 1.65 V, |Z| 60.4 Ohm around 427 MHz)
- line65_1n_2p: variant line (R_th open, |Z| 52.7 Ohm around 427 MHz)
- lumped_10p: variant line (R_th open, |Z| 32 Ohm around 427 MHz)
- lumped_15p: variant line (R_th open, |Z| 21.3 Ohm around 427 MHz)
- lumped_1p: variant light (R_th open, |Z| 320 Ohm around 427 MHz)
- lumped_4p: variant line (R_th open, |Z| 80 Ohm around 427 MHz)
- pulldown220_3p: variant pulldown (R_th 220 Ohm to 0 V, |Z| 93.7 Ohm around 427 MHz)
- pulldown680_10p: variant pulldown_weak (R_th 680 Ohm to 0 V, |Z| 31.9 Ohm around 427 MHz)
- pullup470_3p: variant pullup (R_th 470 Ohm to 3.3 V, |Z| 103 Ohm around 427 MHz)
- r50gnd_2p: variant std (R_th 50 Ohm to 0 V, |Z| 47.2 Ohm around 427 MHz)
- split220_4p: variant term100 (R_th 110 Ohm to 1.65 V, |Z| 62.6 Ohm around 427 MHz)
- thevenin_100: variant term50 (R_th 50 Ohm to 1.65 V, |Z| 46.1 Ohm around 427 MHz)

| measure | variant | transistor | model | error | std variant | limit | verdict |
|---|---|---|---|---|---|---|---|
| line50_5p rx delay rise | line | 2649.1 ps | 2650.3 ps | +0.05 % | +0.03 % | 132.5 ps | ok |
| line50_5p rx delay fall | line | 2409.1 ps | 2408.8 ps | -0.01 % | +0.18 % | 120.5 ps | ok |
| line50_5p rx slew rise 20-80 | line | 1234.3 ps | 1220.0 ps | -1.16 % | -1.24 % | 61.7 ps | ok |
| line50_5p rx slew fall 20-80 | line | 1208.6 ps | 1195.0 ps | -1.13 % | -1.27 % | 60.4 ps | ok |
| line50_series22_5p rx delay rise | line | 2692.5 ps | 2684.8 ps | -0.29 % | -0.17 % | 134.6 ps | ok |
| line50_series22_5p rx delay fall | line | 2512.5 ps | 2520.7 ps | +0.33 % | -1.27 % | 125.6 ps | ok |
| line50_series22_5p rx slew rise 20-80 | line | 1414.2 ps | 1387.6 ps | -1.88 % | -2.02 % | 70.7 ps | ok |
| line50_series22_5p rx slew fall 20-80 | line | 1306.1 ps | 1286.3 ps | -1.52 % | -1.53 % | 65.3 ps | ok |
| line50_split100 rx delay rise | term50 | 1790.7 ps | 1789.4 ps | -0.08 % | -0.36 % | 89.5 ps | ok |
| line50_split100 rx delay fall | term50 | 1813.8 ps | 1813.9 ps | +0.01 % | -2.06 % | 90.7 ps | ok |
| line50_split100 rx slew rise 20-80 | term50 | 742.7 ps | 740.7 ps | -0.27 % | +13.97 % | 37.1 ps | ok |
| line50_split100 rx slew fall 20-80 | term50 | 634.1 ps | 634.1 ps | +0.00 % | +18.23 % | 31.7 ps | ok |
| line65_1n_2p rx delay rise | line | 2856.3 ps | 2853.2 ps | -0.11 % | -0.07 % | 142.8 ps | ok |
| line65_1n_2p rx delay fall | line | 2628.4 ps | 2627.4 ps | -0.04 % | -1.10 % | 131.4 ps | ok |
| line65_1n_2p rx slew rise 20-80 | line | 763.9 ps | 756.9 ps | -0.91 % | -0.54 % | 38.2 ps | ok |
| line65_1n_2p rx slew fall 20-80 | line | 869.0 ps | 875.6 ps | +0.76 % | -1.46 % | 43.4 ps | ok |
| lumped_10p pad delay rise | line | 2391.8 ps | 2392.2 ps | +0.02 % | +0.10 % | 119.6 ps | ok |
| lumped_10p pad delay fall | line | 2062.8 ps | 2062.5 ps | -0.01 % | +0.45 % | 103.1 ps | ok |
| lumped_10p pad slew rise 20-80 | line | 1015.4 ps | 994.1 ps | -2.10 % | -2.42 % | 50.8 ps | ok |
| lumped_10p pad slew fall 20-80 | line | 1065.9 ps | 1046.6 ps | -1.81 % | -5.27 % | 53.3 ps | ok |
| lumped_15p pad delay rise | line | 2710.3 ps | 2711.9 ps | +0.06 % | +0.06 % | 135.5 ps | ok |
| lumped_15p pad delay fall | line | 2335.5 ps | 2333.1 ps | -0.10 % | +1.49 % | 116.8 ps | ok |
| lumped_15p pad slew rise 20-80 | line | 1383.5 ps | 1350.9 ps | -2.36 % | -2.54 % | 69.2 ps | ok |
| lumped_15p pad slew fall 20-80 | line | 1369.2 ps | 1340.9 ps | -2.06 % | -3.81 % | 68.5 ps | ok |
| lumped_1p pad delay rise | light | 1576.6 ps | 1583.5 ps | +0.44 % | +0.10 % | 78.8 ps | ok |
| lumped_1p pad delay fall | light | 1464.1 ps | 1465.3 ps | +0.08 % | -7.37 % | 73.2 ps | ok |
| lumped_1p pad slew rise 20-80 | light | 309.5 ps | 312.1 ps | +0.84 % | +1.27 % | 15.5 ps | ok |
| lumped_1p pad slew fall 20-80 | light | 524.7 ps | 524.4 ps | -0.07 % | -22.87 % | 26.2 ps | ok |
| lumped_4p pad delay rise | line | 1935.6 ps | 1934.0 ps | -0.08 % | +0.14 % | 96.8 ps | ok |
| lumped_4p pad delay fall | line | 1694.3 ps | 1689.7 ps | -0.27 % | -2.86 % | 84.7 ps | ok |
| lumped_4p pad slew rise 20-80 | line | 579.5 ps | 569.5 ps | -1.72 % | -1.40 % | 29.0 ps | ok |
| lumped_4p pad slew fall 20-80 | line | 719.0 ps | 708.7 ps | -1.43 % | -10.60 % | 36.0 ps | ok |
| pulldown220_3p pad delay rise | pulldown | 1891.9 ps | 1896.8 ps | +0.26 % | +0.02 % | 94.6 ps | ok |
| pulldown220_3p pad delay fall | pulldown | 1393.1 ps | 1367.1 ps | -1.87 % | -4.08 % | 69.7 ps | ok |
| pulldown220_3p pad slew rise 20-80 | pulldown | 628.5 ps | 625.7 ps | -0.46 % | -1.73 % | 31.4 ps | ok |
| pulldown220_3p pad slew fall 20-80 | pulldown | 529.6 ps | 521.6 ps | -1.50 % | -2.83 % | 26.5 ps | ok |
| pulldown680_10p pad delay rise | pulldown_weak | 2395.5 ps | 2396.3 ps | +0.03 % | +0.10 % | 119.8 ps | ok |
| pulldown680_10p pad delay fall | pulldown_weak | 1937.9 ps | 2018.0 ps | +4.13 % | -0.18 % | 96.9 ps | ok |
| pulldown680_10p pad slew rise 20-80 | pulldown_weak | 1050.7 ps | 1028.0 ps | -2.16 % | -2.48 % | 52.5 ps | ok |
| pulldown680_10p pad slew fall 20-80 | pulldown_weak | 973.5 ps | 1012.7 ps | +4.02 % | -1.82 % | 48.7 ps | ok |
| pullup470_3p pad delay rise | pullup | 1617.0 ps | 1602.1 ps | -0.92 % | -1.51 % | 80.9 ps | ok |
| pullup470_3p pad delay fall | pullup | 1655.8 ps | 1657.1 ps | +0.08 % | -3.64 % | 82.8 ps | ok |
| pullup470_3p pad slew rise 20-80 | pullup | 511.9 ps | 514.2 ps | +0.46 % | +7.21 % | 25.6 ps | ok |
| pullup470_3p pad slew fall 20-80 | pullup | 726.5 ps | 724.2 ps | -0.32 % | -11.19 % | 36.3 ps | ok |
| r50gnd_2p pad delay rise | std | 1856.5 ps | 1858.8 ps | +0.12 % | same | 92.8 ps | ok |
| r50gnd_2p pad delay fall | std | 1060.4 ps | 1066.3 ps | +0.56 % | same | 53.0 ps | ok |
| r50gnd_2p pad slew rise 20-80 | std | 815.8 ps | 814.4 ps | -0.17 % | same | 40.8 ps | ok |
| r50gnd_2p pad slew fall 20-80 | std | 476.0 ps | 485.6 ps | +2.02 % | same | 23.8 ps | ok |
| split220_4p pad delay rise | term100 | 1598.9 ps | 1589.7 ps | -0.57 % | -1.02 % | 79.9 ps | ok |
| split220_4p pad delay fall | term100 | 1510.0 ps | 1508.8 ps | -0.08 % | -2.61 % | 75.5 ps | ok |
| split220_4p pad slew rise 20-80 | term100 | 697.4 ps | 695.7 ps | -0.25 % | +7.85 % | 34.9 ps | ok |
| split220_4p pad slew fall 20-80 | term100 | 686.9 ps | 680.2 ps | -0.98 % | +3.46 % | 34.3 ps | ok |
| thevenin_100 term delay rise | term50 | 1311.9 ps | 1315.7 ps | +0.29 % | -0.07 % | 65.6 ps | ok |
| thevenin_100 term delay fall | term50 | 1319.2 ps | 1324.7 ps | +0.42 % | -2.24 % | 66.0 ps | ok |
| thevenin_100 term slew rise 20-80 | term50 | 733.1 ps | 727.5 ps | -0.77 % | +10.93 % | 36.7 ps | ok |
| thevenin_100 term slew fall 20-80 | term50 | 636.5 ps | 632.7 ps | -0.59 % | +17.09 % | 31.8 ps | ok |
| I-V driver high [Pullup] | - | 8.313 mA | 8.355 mA | +0.50 % | - | 0.4157 mA | ok |
| I-V driver low [Pulldown] | - | 16.04 mA | 15.97 mA | -0.45 % | - | 0.8021 mA | ok |
| I-V driver off [GND Clamp] [POWER Clamp] | - | -1.746 mA | -1.756 mA | +0.53 % | - | 0.08732 mA | ok |
| receiver Vinl | - | 584.6 mV | 583.7 mV | -0.16 % | - | 2.0 mV | ok |
| receiver Vinh | - | 592.9 mV | 593.9 mV | +0.17 % | - | 2.0 mV | ok |

Worst delay: +4.13 % (pulldown680_10p pad delay fall, pulldown_weak); with the std variant for every load it would be -7.37 % (lumped_1p pad delay fall).

Worst slew: +4.02 % (pulldown680_10p pad slew fall 20-80, pulldown_weak); with the std variant for every load it would be -22.87 % (lumped_1p pad slew fall 20-80).

### sg13g2_IOPadOut16mA, iovdd = 2.5 V

Rule's choices:

- line50_5p: variant line (R_th open, |Z| 39.3 Ohm around 674 MHz)
- line50_series22_5p: variant line (R_th open, |Z| 59.2 Ohm around 674 MHz)
- line50_split100: variant term50 (R_th 50 Ohm to 1.25 V, |Z| 45.1 Ohm around 674 MHz)
- line65_1n_2p: variant line (R_th open, |Z| 65 Ohm around 674 MHz)
- lumped_10p: variant line (R_th open, |Z| 20.3 Ohm around 674 MHz)
- lumped_15p: variant line (R_th open, |Z| 13.5 Ohm around 674 MHz)
- lumped_1p: variant light (R_th open, |Z| 203 Ohm around 674 MHz)
- lumped_4p: variant line (R_th open, |Z| 50.7 Ohm around 674 MHz)
- pulldown220_3p: variant pulldown (R_th 220 Ohm to 0 V, |Z| 63.8 Ohm around 674 MHz)
- pulldown680_10p: variant pulldown_weak (R_th 680 Ohm to 0 V, |Z| 20.3 Ohm around 674 MHz)
- pullup470_3p: variant pullup (R_th 470 Ohm to 2.5 V, |Z| 66.7 Ohm around 674 MHz)
- r50gnd_2p: variant std (R_th 50 Ohm to 0 V, |Z| 43.9 Ohm around 674 MHz)
- split220_4p: variant term100 (R_th 110 Ohm to 1.25 V, |Z| 45 Ohm around 674 MHz)
- thevenin_100: variant term50 (R_th 50 Ohm to 1.25 V, |Z| 41.4 Ohm around 674 MHz)

| measure | variant | transistor | model | error | std variant | limit | verdict |
|---|---|---|---|---|---|---|---|
| line50_5p rx delay rise | line | 3760.3 ps | 3746.8 ps | -0.36 % | -0.40 % | 188.0 ps | ok |
| line50_5p rx delay fall | line | 2985.3 ps | 2970.3 ps | -0.50 % | -0.50 % | 149.3 ps | ok |
| line50_5p rx slew rise 20-80 | line | 3072.0 ps | 2996.9 ps | -2.45 % | -2.43 % | 153.6 ps | ok |
| line50_5p rx slew fall 20-80 | line | 2735.9 ps | 2706.0 ps | -1.09 % | -1.13 % | 136.8 ps | ok |
| line50_series22_5p rx delay rise | line | 3789.9 ps | 3776.8 ps | -0.34 % | -0.46 % | 189.5 ps | ok |
| line50_series22_5p rx delay fall | line | 3048.5 ps | 3028.7 ps | -0.65 % | -1.14 % | 152.4 ps | ok |
| line50_series22_5p rx slew rise 20-80 | line | 3410.8 ps | 3372.5 ps | -1.12 % | -1.23 % | 170.5 ps | ok |
| line50_series22_5p rx slew fall 20-80 | line | 2833.8 ps | 2801.3 ps | -1.15 % | -1.11 % | 141.7 ps | ok |
| line50_split100 rx delay rise | term50 | 1693.5 ps | 1695.3 ps | +0.11 % | +1.01 % | 84.7 ps | ok |
| line50_split100 rx delay fall | term50 | 1375.3 ps | 1376.1 ps | +0.05 % | -0.51 % | 68.8 ps | ok |
| line50_split100 rx slew rise 20-80 | term50 | 715.2 ps | 715.1 ps | -0.02 % | +6.65 % | 35.8 ps | ok |
| line50_split100 rx slew fall 20-80 | term50 | 442.5 ps | 442.6 ps | +0.02 % | +17.02 % | 22.1 ps | ok |
| line65_1n_2p rx delay rise | line | 4647.5 ps | 4642.0 ps | -0.12 % | -0.11 % | 232.4 ps | ok |
| line65_1n_2p rx delay fall | line | 3875.1 ps | 3876.9 ps | +0.04 % | +0.06 % | 193.8 ps | ok |
| line65_1n_2p rx slew rise 20-80 | line | 3136.3 ps | 3061.6 ps | -2.38 % | -2.76 % | 156.8 ps | ok |
| line65_1n_2p rx slew fall 20-80 | line | 2668.1 ps | 2641.2 ps | -1.01 % | -1.43 % | 133.4 ps | ok |
| lumped_10p pad delay rise | line | 3119.6 ps | 3109.0 ps | -0.34 % | -0.43 % | 156.0 ps | ok |
| lumped_10p pad delay fall | line | 2290.9 ps | 2286.3 ps | -0.20 % | +0.40 % | 114.5 ps | ok |
| lumped_10p pad slew rise 20-80 | line | 2127.6 ps | 2083.4 ps | -2.08 % | -2.23 % | 106.4 ps | ok |
| lumped_10p pad slew fall 20-80 | line | 1858.7 ps | 1828.1 ps | -1.65 % | -1.94 % | 92.9 ps | ok |
| lumped_15p pad delay rise | line | 3864.5 ps | 3847.0 ps | -0.45 % | -0.43 % | 193.2 ps | ok |
| lumped_15p pad delay fall | line | 2933.2 ps | 2929.0 ps | -0.14 % | +0.76 % | 146.7 ps | ok |
| lumped_15p pad slew rise 20-80 | line | 3136.6 ps | 3087.3 ps | -1.57 % | -1.57 % | 156.8 ps | ok |
| lumped_15p pad slew fall 20-80 | line | 2731.4 ps | 2698.6 ps | -1.20 % | -1.28 % | 136.6 ps | ok |
| lumped_1p pad delay rise | light | 1673.1 ps | 1678.2 ps | +0.31 % | +0.42 % | 83.7 ps | ok |
| lumped_1p pad delay fall | light | 1124.0 ps | 1124.5 ps | +0.05 % | -5.89 % | 56.2 ps | ok |
| lumped_1p pad slew rise 20-80 | light | 389.6 ps | 393.6 ps | +1.03 % | -3.27 % | 19.5 ps | ok |
| lumped_1p pad slew fall 20-80 | light | 452.9 ps | 452.9 ps | -0.01 % | -15.10 % | 22.6 ps | ok |
| lumped_4p pad delay rise | line | 2210.1 ps | 2212.6 ps | +0.11 % | -0.18 % | 110.5 ps | ok |
| lumped_4p pad delay fall | line | 1539.7 ps | 1535.8 ps | -0.26 % | -1.50 % | 77.0 ps | ok |
| lumped_4p pad slew rise 20-80 | line | 944.8 ps | 922.3 ps | -2.38 % | -3.57 % | 47.2 ps | ok |
| lumped_4p pad slew fall 20-80 | line | 876.3 ps | 860.6 ps | -1.79 % | -4.55 % | 43.8 ps | ok |
| pulldown220_3p pad delay rise | pulldown | 1995.4 ps | 1995.7 ps | +0.02 % | -0.07 % | 99.8 ps | ok |
| pulldown220_3p pad delay fall | pulldown | 995.2 ps | 1008.2 ps | +1.31 % | -0.53 % | 49.8 ps | ok |
| pulldown220_3p pad slew rise 20-80 | pulldown | 897.7 ps | 879.2 ps | -2.07 % | -3.56 % | 44.9 ps | ok |
| pulldown220_3p pad slew fall 20-80 | pulldown | 467.4 ps | 460.0 ps | -1.58 % | +3.87 % | 23.4 ps | ok |
| pulldown680_10p pad delay rise | pulldown_weak | 3085.9 ps | 3092.2 ps | +0.20 % | -0.43 % | 154.3 ps | ok |
| pulldown680_10p pad delay fall | pulldown_weak | 1885.7 ps | 1879.2 ps | -0.34 % | -0.45 % | 94.3 ps | ok |
| pulldown680_10p pad slew rise 20-80 | pulldown_weak | 2291.3 ps | 2265.9 ps | -1.11 % | -2.18 % | 114.6 ps | ok |
| pulldown680_10p pad slew fall 20-80 | pulldown_weak | 1457.9 ps | 1446.6 ps | -0.77 % | -0.80 % | 72.9 ps | ok |
| pullup470_3p pad delay rise | pullup | 1618.7 ps | 1606.1 ps | -0.78 % | -0.65 % | 80.9 ps | ok |
| pullup470_3p pad delay fall | pullup | 1431.3 ps | 1429.8 ps | -0.11 % | -2.27 % | 71.6 ps | ok |
| pullup470_3p pad slew rise 20-80 | pullup | 686.6 ps | 688.2 ps | +0.23 % | +2.24 % | 34.3 ps | ok |
| pullup470_3p pad slew fall 20-80 | pullup | 851.4 ps | 844.1 ps | -0.86 % | -5.88 % | 42.6 ps | ok |
| r50gnd_2p pad delay rise | std | 1644.9 ps | 1647.1 ps | +0.14 % | same | 82.2 ps | ok |
| r50gnd_2p pad delay fall | std | 750.7 ps | 758.8 ps | +1.08 % | same | 37.5 ps | ok |
| r50gnd_2p pad slew rise 20-80 | std | 546.0 ps | 546.5 ps | +0.08 % | same | 27.3 ps | ok |
| r50gnd_2p pad slew fall 20-80 | std | 405.8 ps | 412.8 ps | +1.71 % | same | 20.3 ps | ok |
| split220_4p pad delay rise | term100 | 1552.3 ps | 1550.2 ps | -0.13 % | +0.15 % | 77.6 ps | ok |
| split220_4p pad delay fall | term100 | 1130.3 ps | 1130.1 ps | -0.02 % | -0.51 % | 56.5 ps | ok |
| split220_4p pad slew rise 20-80 | term100 | 829.3 ps | 830.0 ps | +0.08 % | +2.57 % | 41.5 ps | ok |
| split220_4p pad slew fall 20-80 | term100 | 644.4 ps | 642.8 ps | -0.24 % | +6.81 % | 32.2 ps | ok |
| thevenin_100 term delay rise | term50 | 1224.4 ps | 1228.3 ps | +0.32 % | +1.48 % | 61.2 ps | ok |
| thevenin_100 term delay fall | term50 | 892.0 ps | 895.4 ps | +0.38 % | -0.36 % | 44.6 ps | ok |
| thevenin_100 term slew rise 20-80 | term50 | 710.2 ps | 708.9 ps | -0.19 % | +5.30 % | 35.5 ps | ok |
| thevenin_100 term slew fall 20-80 | term50 | 453.9 ps | 453.9 ps | -0.00 % | +16.97 % | 22.7 ps | ok |
| I-V driver high [Pullup] | - | 1.453 mA | 1.46 mA | +0.49 % | - | 0.07265 mA | ok |
| I-V driver low [Pulldown] | - | -5.178 mA | -5.155 mA | -0.45 % | - | 0.2589 mA | ok |
| I-V driver off [GND Clamp] [POWER Clamp] | - | -0.8812 mA | -0.8864 mA | +0.59 % | - | 0.05 mA | ok |

Worst delay: +1.31 % (pulldown220_3p pad delay fall, pulldown); with the std variant for every load it would be -5.89 % (lumped_1p pad delay fall).

Worst slew: -2.45 % (line50_5p rx slew rise 20-80, line); with the std variant for every load it would be +17.02 % (line50_split100 rx slew fall 20-80).

### sg13g2_IOPadOut16mA, iovdd = 3.3 V

Rule's choices:

- line50_5p: variant line (R_th open, |Z| 48.3 Ohm around 769 MHz)
- line50_series22_5p: variant line (R_th open, |Z| 67.1 Ohm around 769 MHz)
- line50_split100: variant term50 (R_th 50 Ohm to 1.65 V, |Z| 47.5 Ohm around 769 MHz)
- line65_1n_2p: variant line (R_th open, |Z| 90.3 Ohm around 769 MHz)
- lumped_10p: variant line (R_th open, |Z| 17.8 Ohm around 769 MHz)
- lumped_15p: variant line (R_th open, |Z| 11.9 Ohm around 769 MHz)
- lumped_1p: variant light (R_th open, |Z| 178 Ohm around 769 MHz)
- lumped_4p: variant line (R_th open, |Z| 44.5 Ohm around 769 MHz)
- pulldown220_3p: variant pulldown (R_th 220 Ohm to 0 V, |Z| 56.6 Ohm around 769 MHz)
- pulldown680_10p: variant pulldown_weak (R_th 680 Ohm to 0 V, |Z| 17.8 Ohm around 769 MHz)
- pullup470_3p: variant pullup (R_th 470 Ohm to 3.3 V, |Z| 58.7 Ohm around 769 MHz)
- r50gnd_2p: variant std (R_th 50 Ohm to 0 V, |Z| 42.5 Ohm around 769 MHz)
- split220_4p: variant term100 (R_th 110 Ohm to 1.65 V, |Z| 40.4 Ohm around 769 MHz)
- thevenin_100: variant term50 (R_th 50 Ohm to 1.65 V, |Z| 39.4 Ohm around 769 MHz)

| measure | variant | transistor | model | error | std variant | limit | verdict |
|---|---|---|---|---|---|---|---|
| line50_5p rx delay rise | line | 3083.6 ps | 3079.6 ps | -0.13 % | -0.16 % | 154.2 ps | ok |
| line50_5p rx delay fall | line | 2761.2 ps | 2754.2 ps | -0.25 % | -0.21 % | 138.1 ps | ok |
| line50_5p rx slew rise 20-80 | line | 2383.4 ps | 2371.1 ps | -0.52 % | -0.56 % | 119.2 ps | ok |
| line50_5p rx slew fall 20-80 | line | 2189.0 ps | 2196.2 ps | +0.33 % | +0.39 % | 109.5 ps | ok |
| line50_series22_5p rx delay rise | line | 3117.0 ps | 3112.1 ps | -0.16 % | -0.20 % | 155.9 ps | ok |
| line50_series22_5p rx delay fall | line | 2815.2 ps | 2803.4 ps | -0.42 % | -0.65 % | 140.8 ps | ok |
| line50_series22_5p rx slew rise 20-80 | line | 2593.8 ps | 2569.4 ps | -0.94 % | -0.95 % | 129.7 ps | ok |
| line50_series22_5p rx slew fall 20-80 | line | 2392.2 ps | 2386.9 ps | -0.22 % | +0.19 % | 119.6 ps | ok |
| line50_split100 rx delay rise | term50 | 1513.5 ps | 1513.8 ps | +0.02 % | +0.57 % | 75.7 ps | ok |
| line50_split100 rx delay fall | term50 | 1443.2 ps | 1443.4 ps | +0.01 % | -0.85 % | 72.2 ps | ok |
| line50_split100 rx slew rise 20-80 | term50 | 517.1 ps | 517.2 ps | +0.02 % | +8.20 % | 25.9 ps | ok |
| line50_split100 rx slew fall 20-80 | term50 | 380.8 ps | 380.9 ps | +0.04 % | +18.11 % | 19.0 ps | ok |
| line65_1n_2p rx delay rise | line | 2697.6 ps | 2702.6 ps | +0.18 % | -0.02 % | 134.9 ps | ok |
| line65_1n_2p rx delay fall | line | 2472.3 ps | 2477.4 ps | +0.21 % | -0.44 % | 123.6 ps | ok |
| line65_1n_2p rx slew rise 20-80 | line | 2369.7 ps | 2342.0 ps | -1.17 % | -1.19 % | 118.5 ps | ok |
| line65_1n_2p rx slew fall 20-80 | line | 2337.4 ps | 2316.0 ps | -0.92 % | -1.00 % | 116.9 ps | ok |
| lumped_10p pad delay rise | line | 2395.6 ps | 2389.4 ps | -0.26 % | -0.28 % | 119.8 ps | ok |
| lumped_10p pad delay fall | line | 2053.1 ps | 2053.1 ps | +0.00 % | +0.91 % | 102.7 ps | ok |
| lumped_10p pad slew rise 20-80 | line | 1589.3 ps | 1556.6 ps | -2.06 % | -2.24 % | 79.5 ps | ok |
| lumped_10p pad slew fall 20-80 | line | 1494.7 ps | 1476.3 ps | -1.23 % | -1.60 % | 74.7 ps | ok |
| lumped_15p pad delay rise | line | 2936.5 ps | 2925.1 ps | -0.39 % | -0.33 % | 146.8 ps | ok |
| lumped_15p pad delay fall | line | 2565.8 ps | 2567.2 ps | +0.06 % | +1.22 % | 128.3 ps | ok |
| lumped_15p pad slew rise 20-80 | line | 2337.2 ps | 2300.2 ps | -1.58 % | -1.64 % | 116.9 ps | ok |
| lumped_15p pad slew fall 20-80 | line | 2193.7 ps | 2174.9 ps | -0.86 % | -0.98 % | 109.7 ps | ok |
| lumped_1p pad delay rise | light | 1321.6 ps | 1322.8 ps | +0.09 % | +0.57 % | 66.1 ps | ok |
| lumped_1p pad delay fall | light | 1122.4 ps | 1123.0 ps | +0.05 % | -4.73 % | 56.1 ps | ok |
| lumped_1p pad slew rise 20-80 | light | 307.7 ps | 306.8 ps | -0.31 % | -1.67 % | 15.4 ps | ok |
| lumped_1p pad slew fall 20-80 | light | 385.8 ps | 385.8 ps | -0.01 % | -14.03 % | 19.3 ps | ok |
| lumped_4p pad delay rise | line | 1730.2 ps | 1733.0 ps | +0.16 % | +0.02 % | 86.5 ps | ok |
| lumped_4p pad delay fall | line | 1455.8 ps | 1454.7 ps | -0.08 % | -0.81 % | 72.8 ps | ok |
| lumped_4p pad slew rise 20-80 | line | 719.0 ps | 704.2 ps | -2.05 % | -3.16 % | 35.9 ps | ok |
| lumped_4p pad slew fall 20-80 | line | 716.9 ps | 709.0 ps | -1.09 % | -3.97 % | 35.8 ps | ok |
| pulldown220_3p pad delay rise | pulldown | 1595.4 ps | 1598.0 ps | +0.16 % | +0.09 % | 79.8 ps | ok |
| pulldown220_3p pad delay fall | pulldown | 1062.9 ps | 1072.0 ps | +0.85 % | -1.21 % | 53.1 ps | ok |
| pulldown220_3p pad slew rise 20-80 | pulldown | 676.0 ps | 664.4 ps | -1.71 % | -3.06 % | 33.8 ps | ok |
| pulldown220_3p pad slew fall 20-80 | pulldown | 412.0 ps | 405.0 ps | -1.70 % | +4.80 % | 20.6 ps | ok |
| pulldown680_10p pad delay rise | pulldown_weak | 2369.8 ps | 2377.3 ps | +0.32 % | -0.28 % | 118.5 ps | ok |
| pulldown680_10p pad delay fall | pulldown_weak | 1786.0 ps | 1787.2 ps | +0.07 % | -0.07 % | 89.3 ps | ok |
| pulldown680_10p pad slew rise 20-80 | pulldown_weak | 1654.2 ps | 1633.0 ps | -1.28 % | -2.27 % | 82.7 ps | ok |
| pulldown680_10p pad slew fall 20-80 | pulldown_weak | 1227.1 ps | 1221.0 ps | -0.50 % | -0.51 % | 61.4 ps | ok |
| pullup470_3p pad delay rise | pullup | 1351.2 ps | 1340.9 ps | -0.76 % | -0.70 % | 67.6 ps | ok |
| pullup470_3p pad delay fall | pullup | 1368.9 ps | 1368.5 ps | -0.03 % | -1.47 % | 68.4 ps | ok |
| pullup470_3p pad slew rise 20-80 | pullup | 533.3 ps | 534.3 ps | +0.18 % | +2.57 % | 26.7 ps | ok |
| pullup470_3p pad slew fall 20-80 | pullup | 681.2 ps | 677.5 ps | -0.54 % | -5.09 % | 34.1 ps | ok |
| r50gnd_2p pad delay rise | std | 1350.3 ps | 1352.8 ps | +0.19 % | same | 67.5 ps | ok |
| r50gnd_2p pad delay fall | std | 825.9 ps | 833.3 ps | +0.89 % | same | 41.3 ps | ok |
| r50gnd_2p pad slew rise 20-80 | std | 475.2 ps | 475.1 ps | -0.03 % | same | 23.8 ps | ok |
| r50gnd_2p pad slew fall 20-80 | std | 334.5 ps | 344.0 ps | +2.83 % | same | 16.7 ps | ok |
| split220_4p pad delay rise | term100 | 1305.2 ps | 1301.7 ps | -0.27 % | -0.05 % | 65.3 ps | ok |
| split220_4p pad delay fall | term100 | 1168.1 ps | 1169.2 ps | +0.09 % | -0.64 % | 58.4 ps | ok |
| split220_4p pad slew rise 20-80 | term100 | 639.4 ps | 639.9 ps | +0.08 % | +3.09 % | 32.0 ps | ok |
| split220_4p pad slew fall 20-80 | term100 | 558.9 ps | 563.0 ps | +0.73 % | +6.85 % | 27.9 ps | ok |
| thevenin_100 term delay rise | term50 | 1037.2 ps | 1040.8 ps | +0.35 % | +1.10 % | 51.9 ps | ok |
| thevenin_100 term delay fall | term50 | 956.6 ps | 959.9 ps | +0.35 % | -0.83 % | 47.8 ps | ok |
| thevenin_100 term slew rise 20-80 | term50 | 528.5 ps | 526.1 ps | -0.46 % | +7.44 % | 26.4 ps | ok |
| thevenin_100 term slew fall 20-80 | term50 | 391.3 ps | 390.7 ps | -0.16 % | +18.06 % | 19.6 ps | ok |
| I-V driver high [Pullup] | - | -3.926 mA | -3.907 mA | -0.48 % | - | 0.1963 mA | ok |
| I-V driver low [Pulldown] | - | 88.25 mA | 88.64 mA | +0.45 % | - | 4.412 mA | ok |
| I-V driver off [GND Clamp] [POWER Clamp] | - | -1.235 mA | -1.24 mA | +0.46 % | - | 0.06173 mA | ok |

Worst delay: +0.89 % (r50gnd_2p pad delay fall, std); with the std variant for every load it would be -4.73 % (lumped_1p pad delay fall).

Worst slew: +2.83 % (r50gnd_2p pad slew fall 20-80, std); with the std variant for every load it would be +18.11 % (line50_split100 rx slew fall 20-80).

### sg13g2_IOPadOut30mA, iovdd = 2.5 V

Rule's choices:

- line50_5p: variant line (R_th open, |Z| 33.1 Ohm around 360 MHz)
- line50_series22_5p: variant line (R_th open, |Z| 53.2 Ohm around 360 MHz)
- line50_split100: variant term50 (R_th 50 Ohm to 1.25 V, |Z| 53.9 Ohm around 360 MHz)
- line65_1n_2p: variant line (R_th open, |Z| 45.4 Ohm around 360 MHz)
- lumped_10p: variant line (R_th open, |Z| 38 Ohm around 360 MHz)
- lumped_15p: variant line (R_th open, |Z| 25.3 Ohm around 360 MHz)
- lumped_1p: variant light (R_th open, |Z| 380 Ohm around 360 MHz)
- lumped_4p: variant line (R_th open, |Z| 95 Ohm around 360 MHz)
- pulldown220_3p: variant pulldown (R_th 220 Ohm to 0 V, |Z| 107 Ohm around 360 MHz)
- pulldown680_10p: variant pulldown_weak (R_th 680 Ohm to 0 V, |Z| 37.9 Ohm around 360 MHz)
- pullup470_3p: variant pullup (R_th 470 Ohm to 2.5 V, |Z| 121 Ohm around 360 MHz)
- r50gnd_2p: variant std (R_th 50 Ohm to 0 V, |Z| 47.9 Ohm around 360 MHz)
- split220_4p: variant term100 (R_th 110 Ohm to 1.25 V, |Z| 69.4 Ohm around 360 MHz)
- thevenin_100: variant term50 (R_th 50 Ohm to 1.25 V, |Z| 47.2 Ohm around 360 MHz)

| measure | variant | transistor | model | error | std variant | limit | verdict |
|---|---|---|---|---|---|---|---|
| line50_5p rx delay rise | line | 3430.0 ps | 3431.8 ps | +0.05 % | +0.04 % | 171.5 ps | ok |
| line50_5p rx delay fall | line | 2680.2 ps | 2677.7 ps | -0.09 % | +0.11 % | 134.0 ps | ok |
| line50_5p rx slew rise 20-80 | line | 1677.1 ps | 1634.5 ps | -2.54 % | -2.99 % | 83.9 ps | ok |
| line50_5p rx slew fall 20-80 | line | 1523.5 ps | 1489.4 ps | -2.24 % | -3.10 % | 76.2 ps | ok |
| line50_series22_5p rx delay rise | line | 3476.6 ps | 3473.1 ps | -0.10 % | -0.24 % | 173.8 ps | ok |
| line50_series22_5p rx delay fall | line | 2762.1 ps | 2763.8 ps | +0.06 % | -1.09 % | 138.1 ps | ok |
| line50_series22_5p rx slew rise 20-80 | line | 1877.7 ps | 1827.3 ps | -2.68 % | -3.36 % | 93.9 ps | ok |
| line50_series22_5p rx slew fall 20-80 | line | 1657.1 ps | 1615.0 ps | -2.54 % | -3.59 % | 82.9 ps | ok |
| line50_split100 rx delay rise | term50 | 1948.9 ps | 1950.4 ps | +0.08 % | +0.04 % | 97.4 ps | ok |
| line50_split100 rx delay fall | term50 | 1736.2 ps | 1736.9 ps | +0.04 % | -2.06 % | 86.8 ps | ok |
| line50_split100 rx slew rise 20-80 | term50 | 1206.1 ps | 1202.3 ps | -0.32 % | +4.51 % | 60.3 ps | ok |
| line50_split100 rx slew fall 20-80 | term50 | 789.2 ps | 797.6 ps | +1.07 % | +29.19 % | 39.5 ps | ok |
| line65_1n_2p rx delay rise | line | 3430.3 ps | 3431.2 ps | +0.03 % | -0.09 % | 171.5 ps | ok |
| line65_1n_2p rx delay fall | line | 2768.9 ps | 2770.1 ps | +0.04 % | -1.43 % | 138.4 ps | ok |
| line65_1n_2p rx slew rise 20-80 | line | 1907.0 ps | 1893.7 ps | -0.70 % | -0.90 % | 95.4 ps | ok |
| line65_1n_2p rx slew fall 20-80 | line | 1406.4 ps | 1407.1 ps | +0.05 % | -1.20 % | 70.3 ps | ok |
| lumped_10p pad delay rise | line | 2979.3 ps | 2975.3 ps | -0.14 % | -0.10 % | 149.0 ps | ok |
| lumped_10p pad delay fall | line | 2207.8 ps | 2203.8 ps | -0.18 % | -0.50 % | 110.4 ps | ok |
| lumped_10p pad slew rise 20-80 | line | 1317.0 ps | 1285.6 ps | -2.38 % | -3.15 % | 65.8 ps | ok |
| lumped_10p pad slew fall 20-80 | line | 1304.0 ps | 1275.5 ps | -2.18 % | -5.86 % | 65.2 ps | ok |
| lumped_15p pad delay rise | line | 3406.2 ps | 3397.7 ps | -0.25 % | -0.16 % | 170.3 ps | ok |
| lumped_15p pad delay fall | line | 2548.1 ps | 2540.7 ps | -0.29 % | +0.75 % | 127.4 ps | ok |
| lumped_15p pad slew rise 20-80 | line | 1819.3 ps | 1773.0 ps | -2.55 % | -3.03 % | 91.0 ps | ok |
| lumped_15p pad slew fall 20-80 | line | 1688.1 ps | 1650.0 ps | -2.26 % | -4.09 % | 84.4 ps | ok |
| lumped_1p pad delay rise | light | 1922.2 ps | 1928.6 ps | +0.33 % | +0.16 % | 96.1 ps | ok |
| lumped_1p pad delay fall | light | 1462.5 ps | 1463.0 ps | +0.04 % | -9.81 % | 73.1 ps | ok |
| lumped_1p pad slew rise 20-80 | light | 396.5 ps | 394.4 ps | -0.53 % | -1.95 % | 19.8 ps | ok |
| lumped_1p pad slew fall 20-80 | light | 616.8 ps | 616.8 ps | -0.00 % | -25.13 % | 30.8 ps | ok |
| lumped_4p pad delay rise | line | 2384.2 ps | 2386.1 ps | +0.08 % | -0.03 % | 119.2 ps | ok |
| lumped_4p pad delay fall | line | 1749.6 ps | 1741.9 ps | -0.44 % | -4.39 % | 87.5 ps | ok |
| lumped_4p pad slew rise 20-80 | line | 731.3 ps | 721.6 ps | -1.34 % | -2.64 % | 36.6 ps | ok |
| lumped_4p pad slew fall 20-80 | line | 864.2 ps | 845.3 ps | -2.18 % | -12.17 % | 43.2 ps | ok |
| pulldown220_3p pad delay rise | pulldown | 2340.4 ps | 2342.0 ps | +0.07 % | -0.16 % | 117.0 ps | ok |
| pulldown220_3p pad delay fall | pulldown | 1318.1 ps | 1279.1 ps | -2.96 % | -5.15 % | 65.9 ps | ok |
| pulldown220_3p pad slew rise 20-80 | pulldown | 843.5 ps | 832.2 ps | -1.35 % | -3.39 % | 42.2 ps | ok |
| pulldown220_3p pad slew fall 20-80 | pulldown | 609.7 ps | 595.6 ps | -2.31 % | -2.63 % | 30.5 ps | ok |
| pulldown680_10p pad delay rise | pulldown_weak | 2987.5 ps | 2983.3 ps | -0.14 % | -0.10 % | 149.4 ps | ok |
| pulldown680_10p pad delay fall | pulldown_weak | 2016.0 ps | 2109.8 ps | +4.65 % | -1.17 % | 100.8 ps | ok |
| pulldown680_10p pad slew rise 20-80 | pulldown_weak | 1387.9 ps | 1353.2 ps | -2.51 % | -3.25 % | 69.4 ps | ok |
| pulldown680_10p pad slew fall 20-80 | pulldown_weak | 1163.9 ps | 1211.8 ps | +4.11 % | -2.03 % | 58.2 ps | ok |
| pullup470_3p pad delay rise | pullup | 1881.8 ps | 1862.1 ps | -1.05 % | -1.78 % | 94.1 ps | ok |
| pullup470_3p pad delay fall | pullup | 1709.1 ps | 1710.5 ps | +0.08 % | -5.32 % | 85.5 ps | ok |
| pullup470_3p pad slew rise 20-80 | pullup | 678.5 ps | 686.0 ps | +1.11 % | +6.48 % | 33.9 ps | ok |
| pullup470_3p pad slew fall 20-80 | pullup | 892.0 ps | 886.6 ps | -0.61 % | -12.85 % | 44.6 ps | ok |
| r50gnd_2p pad delay rise | std | 2209.3 ps | 2213.0 ps | +0.17 % | same | 110.5 ps | ok |
| r50gnd_2p pad delay fall | std | 947.1 ps | 954.0 ps | +0.72 % | same | 47.4 ps | ok |
| r50gnd_2p pad slew rise 20-80 | std | 963.9 ps | 963.4 ps | -0.06 % | same | 48.2 ps | ok |
| r50gnd_2p pad slew fall 20-80 | std | 613.0 ps | 620.3 ps | +1.18 % | same | 30.6 ps | ok |
| split220_4p pad delay rise | term100 | 1850.0 ps | 1844.3 ps | -0.31 % | -0.96 % | 92.5 ps | ok |
| split220_4p pad delay fall | term100 | 1477.7 ps | 1472.0 ps | -0.39 % | -3.43 % | 73.9 ps | ok |
| split220_4p pad slew rise 20-80 | term100 | 964.8 ps | 965.3 ps | +0.05 % | +6.03 % | 48.2 ps | ok |
| split220_4p pad slew fall 20-80 | term100 | 822.5 ps | 805.9 ps | -2.01 % | +4.08 % | 41.1 ps | ok |
| thevenin_100 term delay rise | term50 | 1477.7 ps | 1483.2 ps | +0.37 % | +0.40 % | 73.9 ps | ok |
| thevenin_100 term delay fall | term50 | 1247.3 ps | 1252.8 ps | +0.44 % | -2.34 % | 62.4 ps | ok |
| thevenin_100 term slew rise 20-80 | term50 | 1041.9 ps | 1036.7 ps | -0.50 % | +6.67 % | 52.1 ps | ok |
| thevenin_100 term slew fall 20-80 | term50 | 773.7 ps | 771.7 ps | -0.26 % | +18.19 % | 38.7 ps | ok |
| I-V driver high [Pullup] | - | 7.085 mA | 7.119 mA | +0.48 % | - | 0.3543 mA | ok |
| I-V driver low [Pulldown] | - | -1.924 mA | -1.934 mA | +0.50 % | - | 0.09621 mA | ok |
| I-V driver off [GND Clamp] [POWER Clamp] | - | -1.745 mA | -1.754 mA | +0.53 % | - | 0.08726 mA | ok |

Worst delay: +4.65 % (pulldown680_10p pad delay fall, pulldown_weak); with the std variant for every load it would be -9.81 % (lumped_1p pad delay fall).

Worst slew: +4.11 % (pulldown680_10p pad slew fall 20-80, pulldown_weak); with the std variant for every load it would be +29.19 % (line50_split100 rx slew fall 20-80).

### sg13g2_IOPadOut30mA, iovdd = 3.3 V

Rule's choices:

- line50_5p: variant line (R_th open, |Z| 51 Ohm around 417 MHz)
- line50_series22_5p: variant line (R_th open, |Z| 75.2 Ohm around 417 MHz)
- line50_split100: variant term50 (R_th 50 Ohm to 1.65 V, |Z| 59.8 Ohm around 417 MHz)
- line65_1n_2p: variant line (R_th open, |Z| 50.5 Ohm around 417 MHz)
- lumped_10p: variant line (R_th open, |Z| 32.8 Ohm around 417 MHz)
- lumped_15p: variant line (R_th open, |Z| 21.8 Ohm around 417 MHz)
- lumped_1p: variant light (R_th open, |Z| 328 Ohm around 417 MHz)
- lumped_4p: variant line (R_th open, |Z| 81.9 Ohm around 417 MHz)
- pulldown220_3p: variant pulldown (R_th 220 Ohm to 0 V, |Z| 95.5 Ohm around 417 MHz)
- pulldown680_10p: variant pulldown_weak (R_th 680 Ohm to 0 V, |Z| 32.7 Ohm around 417 MHz)
- pullup470_3p: variant pullup (R_th 470 Ohm to 3.3 V, |Z| 106 Ohm around 417 MHz)
- r50gnd_2p: variant std (R_th 50 Ohm to 0 V, |Z| 47.3 Ohm around 417 MHz)
- split220_4p: variant term100 (R_th 110 Ohm to 1.65 V, |Z| 63.6 Ohm around 417 MHz)
- thevenin_100: variant term50 (R_th 50 Ohm to 1.65 V, |Z| 46.3 Ohm around 417 MHz)

| measure | variant | transistor | model | error | std variant | limit | verdict |
|---|---|---|---|---|---|---|---|
| line50_5p rx delay rise | line | 2589.4 ps | 2590.5 ps | +0.04 % | +0.02 % | 129.5 ps | ok |
| line50_5p rx delay fall | line | 2344.2 ps | 2344.4 ps | +0.01 % | +0.32 % | 117.2 ps | ok |
| line50_5p rx slew rise 20-80 | line | 1233.7 ps | 1219.3 ps | -1.17 % | -1.24 % | 61.7 ps | ok |
| line50_5p rx slew fall 20-80 | line | 1225.1 ps | 1211.1 ps | -1.14 % | -1.37 % | 61.3 ps | ok |
| line50_series22_5p rx delay rise | line | 2632.4 ps | 2624.6 ps | -0.30 % | -0.17 % | 131.6 ps | ok |
| line50_series22_5p rx delay fall | line | 2453.4 ps | 2461.9 ps | +0.35 % | -1.28 % | 122.7 ps | ok |
| line50_series22_5p rx slew rise 20-80 | line | 1413.2 ps | 1386.8 ps | -1.87 % | -2.01 % | 70.7 ps | ok |
| line50_series22_5p rx slew fall 20-80 | line | 1318.7 ps | 1298.6 ps | -1.52 % | -1.65 % | 65.9 ps | ok |
| line50_split100 rx delay rise | term50 | 1741.0 ps | 1741.4 ps | +0.02 % | -0.29 % | 87.1 ps | ok |
| line50_split100 rx delay fall | term50 | 1735.8 ps | 1736.4 ps | +0.03 % | -2.20 % | 86.8 ps | ok |
| line50_split100 rx slew rise 20-80 | term50 | 725.0 ps | 723.2 ps | -0.25 % | +14.07 % | 36.3 ps | ok |
| line50_split100 rx slew fall 20-80 | term50 | 657.5 ps | 657.8 ps | +0.05 % | +17.48 % | 32.9 ps | ok |
| line65_1n_2p rx delay rise | line | 2796.6 ps | 2793.5 ps | -0.11 % | -0.07 % | 139.8 ps | ok |
| line65_1n_2p rx delay fall | line | 2552.6 ps | 2551.1 ps | -0.06 % | -1.23 % | 127.6 ps | ok |
| line65_1n_2p rx slew rise 20-80 | line | 761.6 ps | 754.4 ps | -0.94 % | -0.55 % | 38.1 ps | ok |
| line65_1n_2p rx slew fall 20-80 | line | 908.4 ps | 916.2 ps | +0.86 % | -1.44 % | 45.4 ps | ok |
| lumped_10p pad delay rise | line | 2330.6 ps | 2332.6 ps | +0.08 % | +0.18 % | 116.5 ps | ok |
| lumped_10p pad delay fall | line | 1984.9 ps | 1983.6 ps | -0.06 % | +0.20 % | 99.2 ps | ok |
| lumped_10p pad slew rise 20-80 | line | 1013.9 ps | 992.7 ps | -2.10 % | -2.43 % | 50.7 ps | ok |
| lumped_10p pad slew fall 20-80 | line | 1087.5 ps | 1069.6 ps | -1.64 % | -5.32 % | 54.4 ps | ok |
| lumped_15p pad delay rise | line | 2649.1 ps | 2652.3 ps | +0.12 % | +0.13 % | 132.5 ps | ok |
| lumped_15p pad delay fall | line | 2257.3 ps | 2253.7 ps | -0.16 % | +1.36 % | 112.9 ps | ok |
| lumped_15p pad slew rise 20-80 | line | 1382.1 ps | 1349.6 ps | -2.35 % | -2.55 % | 69.1 ps | ok |
| lumped_15p pad slew fall 20-80 | line | 1386.0 ps | 1359.4 ps | -1.92 % | -3.82 % | 69.3 ps | ok |
| lumped_1p pad delay rise | light | 1516.6 ps | 1525.1 ps | +0.56 % | +0.15 % | 75.8 ps | ok |
| lumped_1p pad delay fall | light | 1386.5 ps | 1387.0 ps | +0.03 % | -8.32 % | 69.3 ps | ok |
| lumped_1p pad slew rise 20-80 | light | 304.7 ps | 307.6 ps | +0.96 % | +1.60 % | 15.2 ps | ok |
| lumped_1p pad slew fall 20-80 | light | 553.9 ps | 554.1 ps | +0.05 % | -24.10 % | 27.7 ps | ok |
| lumped_4p pad delay rise | line | 1874.6 ps | 1874.4 ps | -0.01 % | +0.24 % | 93.7 ps | ok |
| lumped_4p pad delay fall | line | 1616.0 ps | 1610.4 ps | -0.35 % | -3.47 % | 80.8 ps | ok |
| lumped_4p pad slew rise 20-80 | line | 577.3 ps | 567.5 ps | -1.70 % | -1.39 % | 28.9 ps | ok |
| lumped_4p pad slew fall 20-80 | line | 744.9 ps | 734.5 ps | -1.39 % | -11.10 % | 37.2 ps | ok |
| pulldown220_3p pad delay rise | pulldown | 1830.8 ps | 1837.2 ps | +0.35 % | +0.10 % | 91.5 ps | ok |
| pulldown220_3p pad delay fall | pulldown | 1312.9 ps | 1285.6 ps | -2.08 % | -4.49 % | 65.6 ps | ok |
| pulldown220_3p pad slew rise 20-80 | pulldown | 626.0 ps | 623.1 ps | -0.46 % | -1.73 % | 31.3 ps | ok |
| pulldown220_3p pad slew fall 20-80 | pulldown | 549.3 ps | 534.6 ps | -2.66 % | -4.45 % | 27.5 ps | ok |
| pulldown680_10p pad delay rise | pulldown_weak | 2334.3 ps | 2336.6 ps | +0.10 % | +0.18 % | 116.7 ps | ok |
| pulldown680_10p pad delay fall | pulldown_weak | 1859.8 ps | 1938.6 ps | +4.24 % | -0.37 % | 93.0 ps | ok |
| pulldown680_10p pad slew rise 20-80 | pulldown_weak | 1049.2 ps | 1026.5 ps | -2.16 % | -2.50 % | 52.5 ps | ok |
| pulldown680_10p pad slew fall 20-80 | pulldown_weak | 993.4 ps | 1035.3 ps | +4.21 % | -2.05 % | 49.7 ps | ok |
| pullup470_3p pad delay rise | pullup | 1561.1 ps | 1548.4 ps | -0.81 % | -1.43 % | 78.1 ps | ok |
| pullup470_3p pad delay fall | pullup | 1579.5 ps | 1580.2 ps | +0.04 % | -4.31 % | 79.0 ps | ok |
| pullup470_3p pad slew rise 20-80 | pullup | 504.8 ps | 506.9 ps | +0.42 % | +7.17 % | 25.2 ps | ok |
| pullup470_3p pad slew fall 20-80 | pullup | 756.1 ps | 754.0 ps | -0.27 % | -11.65 % | 37.8 ps | ok |
| r50gnd_2p pad delay rise | std | 1795.5 ps | 1799.2 ps | +0.20 % | same | 89.8 ps | ok |
| r50gnd_2p pad delay fall | std | 985.1 ps | 990.7 ps | +0.58 % | same | 49.3 ps | ok |
| r50gnd_2p pad slew rise 20-80 | std | 813.8 ps | 811.9 ps | -0.23 % | same | 40.7 ps | ok |
| r50gnd_2p pad slew fall 20-80 | std | 489.7 ps | 498.2 ps | +1.74 % | same | 24.5 ps | ok |
| split220_4p pad delay rise | term100 | 1543.7 ps | 1536.4 ps | -0.47 % | -0.94 % | 77.2 ps | ok |
| split220_4p pad delay fall | term100 | 1432.0 ps | 1429.7 ps | -0.16 % | -2.97 % | 71.6 ps | ok |
| split220_4p pad slew rise 20-80 | term100 | 687.0 ps | 684.8 ps | -0.31 % | +7.83 % | 34.3 ps | ok |
| split220_4p pad slew fall 20-80 | term100 | 711.3 ps | 701.9 ps | -1.32 % | +2.44 % | 35.6 ps | ok |
| thevenin_100 term delay rise | term50 | 1261.3 ps | 1266.8 ps | +0.44 % | +0.05 % | 63.1 ps | ok |
| thevenin_100 term delay fall | term50 | 1241.6 ps | 1246.5 ps | +0.40 % | -2.53 % | 62.1 ps | ok |
| thevenin_100 term slew rise 20-80 | term50 | 718.0 ps | 711.8 ps | -0.87 % | +11.08 % | 35.9 ps | ok |
| thevenin_100 term slew fall 20-80 | term50 | 660.5 ps | 657.0 ps | -0.52 % | +16.12 % | 33.0 ps | ok |
| I-V driver high [Pullup] | - | 8.313 mA | 8.355 mA | +0.50 % | - | 0.4157 mA | ok |
| I-V driver low [Pulldown] | - | 16.04 mA | 15.97 mA | -0.46 % | - | 0.8021 mA | ok |
| I-V driver off [GND Clamp] [POWER Clamp] | - | -1.745 mA | -1.754 mA | +0.53 % | - | 0.08726 mA | ok |

Worst delay: +4.24 % (pulldown680_10p pad delay fall, pulldown_weak); with the std variant for every load it would be -8.32 % (lumped_1p pad delay fall).

Worst slew: +4.21 % (pulldown680_10p pad slew fall 20-80, pulldown_weak); with the std variant for every load it would be -24.10 % (lumped_1p pad slew fall 20-80).

### sg13g2_IOPadOut4mA, iovdd = 2.5 V

Rule's choices:

- line50_5p: variant line (R_th open, |Z| 46 Ohm around 2217 MHz)
- line50_series22_5p: variant line (R_th open, |Z| 64.6 Ohm around 2217 MHz)
- line50_split100: variant term50 (R_th 50 Ohm to 1.25 V, |Z| 47.6 Ohm around 2217 MHz)
- line65_1n_2p: variant line (R_th open, |Z| 76.8 Ohm around 2217 MHz)
- lumped_10p: variant line (R_th open, |Z| 6.07 Ohm around 2217 MHz)
- lumped_15p: variant line (R_th open, |Z| 4.04 Ohm around 2217 MHz)
- lumped_1p: variant line (R_th open, |Z| 60.7 Ohm around 2217 MHz)
- lumped_4p: variant line (R_th open, |Z| 15.2 Ohm around 2217 MHz)
- pulldown220_3p: variant pulldown (R_th 220 Ohm to 0 V, |Z| 20.1 Ohm around 2217 MHz)
- pulldown680_10p: variant pulldown_weak (R_th 680 Ohm to 0 V, |Z| 6.07 Ohm around 2217 MHz)
- pullup470_3p: variant pullup (R_th 470 Ohm to 2.5 V, |Z| 20.2 Ohm around 2217 MHz)
- r50gnd_2p: variant std (R_th 50 Ohm to 0 V, |Z| 25.2 Ohm around 2217 MHz)
- split220_4p: variant term100 (R_th 110 Ohm to 1.25 V, |Z| 15 Ohm around 2217 MHz)
- thevenin_100: variant term50 (R_th 50 Ohm to 1.25 V, |Z| 15.3 Ohm around 2217 MHz)

| measure | variant | transistor | model | error | std variant | limit | verdict |
|---|---|---|---|---|---|---|---|
| line50_5p rx delay rise | line | 10025.3 ps | 10048.7 ps | +0.23 % | -0.09 % | 501.3 ps | ok |
| line50_5p rx delay fall | line | 8374.9 ps | 8372.0 ps | -0.03 % | -0.35 % | 418.7 ps | ok |
| line50_5p rx slew rise 20-80 | line | 12365.5 ps | 12346.1 ps | -0.16 % | -0.06 % | 618.3 ps | ok |
| line50_5p rx slew fall 20-80 | line | 10424.0 ps | 10547.9 ps | +1.19 % | -0.98 % | 521.2 ps | ok |
| line50_series22_5p rx delay rise | line | 10044.6 ps | 10068.0 ps | +0.23 % | -0.07 % | 502.2 ps | ok |
| line50_series22_5p rx delay fall | line | 8401.9 ps | 8400.2 ps | -0.02 % | -0.27 % | 420.1 ps | ok |
| line50_series22_5p rx slew rise 20-80 | line | 12464.0 ps | 12453.9 ps | -0.08 % | -0.08 % | 623.2 ps | ok |
| line50_series22_5p rx slew fall 20-80 | line | 10951.7 ps | 10999.1 ps | +0.43 % | +0.35 % | 547.6 ps | ok |
| line50_split100 rx delay rise | term50 | 1427.6 ps | 1429.3 ps | +0.12 % | +1.79 % | 71.4 ps | ok |
| line50_split100 rx delay fall | term50 | 1075.9 ps | 1076.5 ps | +0.06 % | +0.85 % | 53.8 ps | ok |
| line50_split100 rx slew rise 20-80 | term50 | 348.4 ps | 348.8 ps | +0.13 % | +4.98 % | 17.4 ps | ok |
| line50_split100 rx slew fall 20-80 | term50 | 184.3 ps | 184.5 ps | +0.11 % | +10.24 % | 9.2 ps | ok |
| line65_1n_2p rx delay rise | line | 11229.0 ps | 11252.5 ps | +0.21 % | -0.11 % | 561.4 ps | ok |
| line65_1n_2p rx delay fall | line | 10453.1 ps | 9857.5 ps | -5.70 % | -6.06 % | 522.7 ps | known gap (recorded 5.7 %) |
| line65_1n_2p rx slew rise 20-80 | line | 14400.9 ps | 14320.0 ps | -0.56 % | +0.21 % | 720.0 ps | ok |
| line65_1n_2p rx slew fall 20-80 | line | 12357.3 ps | 12409.0 ps | +0.42 % | +0.17 % | 617.9 ps | ok |
| lumped_10p pad delay rise | line | 7052.1 ps | 7083.1 ps | +0.44 % | -0.11 % | 352.6 ps | ok |
| lumped_10p pad delay fall | line | 5911.6 ps | 5942.9 ps | +0.53 % | -0.02 % | 295.6 ps | ok |
| lumped_10p pad slew rise 20-80 | line | 8235.6 ps | 8220.0 ps | -0.19 % | -0.20 % | 411.8 ps | ok |
| lumped_10p pad slew fall 20-80 | line | 7189.0 ps | 7183.5 ps | -0.08 % | -0.15 % | 359.4 ps | ok |
| lumped_15p pad delay rise | line | 10021.8 ps | 10054.3 ps | +0.32 % | -0.08 % | 501.1 ps | ok |
| lumped_15p pad delay fall | line | 8560.4 ps | 8598.7 ps | +0.45 % | -0.02 % | 428.0 ps | ok |
| lumped_15p pad slew rise 20-80 | line | 12295.5 ps | 12283.7 ps | -0.10 % | -0.12 % | 614.8 ps | ok |
| lumped_15p pad slew fall 20-80 | line | 10737.0 ps | 10734.8 ps | -0.02 % | -0.11 % | 536.8 ps | ok |
| lumped_1p pad delay rise | line | 1694.6 ps | 1707.3 ps | +0.75 % | +0.33 % | 84.7 ps | ok |
| lumped_1p pad delay fall | line | 1144.5 ps | 1146.8 ps | +0.20 % | +0.14 % | 57.2 ps | ok |
| lumped_1p pad slew rise 20-80 | line | 929.8 ps | 918.4 ps | -1.23 % | -2.46 % | 46.5 ps | ok |
| lumped_1p pad slew fall 20-80 | line | 803.4 ps | 794.2 ps | -1.14 % | -1.40 % | 40.2 ps | ok |
| lumped_4p pad delay rise | line | 3486.4 ps | 3511.7 ps | +0.72 % | -0.16 % | 174.3 ps | ok |
| lumped_4p pad delay fall | line | 2733.3 ps | 2750.4 ps | +0.63 % | -0.04 % | 136.7 ps | ok |
| lumped_4p pad slew rise 20-80 | line | 3363.3 ps | 3343.0 ps | -0.60 % | -0.61 % | 168.2 ps | ok |
| lumped_4p pad slew fall 20-80 | line | 2931.2 ps | 2926.8 ps | -0.15 % | -0.41 % | 146.6 ps | ok |
| pulldown220_3p pad delay rise | pulldown | 1506.7 ps | 1511.6 ps | +0.32 % | +0.21 % | 75.3 ps | ok |
| pulldown220_3p pad delay fall | pulldown | 776.5 ps | 786.0 ps | +1.22 % | +2.45 % | 38.8 ps | ok |
| pulldown220_3p pad slew rise 20-80 | pulldown | 949.9 ps | 945.6 ps | -0.46 % | -0.65 % | 47.5 ps | ok |
| pulldown220_3p pad slew fall 20-80 | pulldown | 548.5 ps | 547.4 ps | -0.18 % | +0.26 % | 27.4 ps | ok |
| pulldown680_10p pad delay rise | pulldown_weak | 5194.3 ps | 5206.8 ps | +0.24 % | -0.07 % | 259.7 ps | ok |
| pulldown680_10p pad delay fall | pulldown_weak | 2435.7 ps | 2437.0 ps | +0.05 % | +0.55 % | 121.8 ps | ok |
| pulldown680_10p pad slew rise 20-80 | pulldown_weak | 7987.9 ps | 7987.1 ps | -0.01 % | -0.15 % | 399.4 ps | ok |
| pulldown680_10p pad slew fall 20-80 | pulldown_weak | 3262.3 ps | 3258.0 ps | -0.13 % | -0.17 % | 163.1 ps | ok |
| pullup470_3p pad delay rise | pullup | 1373.7 ps | 1378.2 ps | +0.33 % | +1.44 % | 68.7 ps | ok |
| pullup470_3p pad delay fall | pullup | 1497.6 ps | 1505.7 ps | +0.54 % | +0.06 % | 74.9 ps | ok |
| pullup470_3p pad slew rise 20-80 | pullup | 972.3 ps | 958.7 ps | -1.40 % | -1.20 % | 48.6 ps | ok |
| pullup470_3p pad slew fall 20-80 | pullup | 1871.0 ps | 1865.9 ps | -0.27 % | -0.80 % | 93.6 ps | ok |
| r50gnd_2p pad delay rise | std | 1109.1 ps | 1110.5 ps | +0.13 % | same | 55.5 ps | ok |
| r50gnd_2p pad delay fall | std | 565.2 ps | 568.5 ps | +0.59 % | same | 28.3 ps | ok |
| r50gnd_2p pad slew rise 20-80 | std | 233.5 ps | 236.2 ps | +1.18 % | same | 11.7 ps | ok |
| r50gnd_2p pad slew fall 20-80 | std | 213.7 ps | 217.5 ps | +1.80 % | same | 10.7 ps | ok |
| split220_4p pad delay rise | term100 | 1199.5 ps | 1202.0 ps | +0.21 % | +1.49 % | 60.0 ps | ok |
| split220_4p pad delay fall | term100 | 819.1 ps | 822.4 ps | +0.40 % | +1.96 % | 41.0 ps | ok |
| split220_4p pad slew rise 20-80 | term100 | 669.4 ps | 669.1 ps | -0.03 % | +0.18 % | 33.5 ps | ok |
| split220_4p pad slew fall 20-80 | term100 | 608.6 ps | 611.2 ps | +0.42 % | +1.25 % | 30.4 ps | ok |
| thevenin_100 term delay rise | term50 | 952.5 ps | 955.0 ps | +0.26 % | +2.60 % | 47.6 ps | ok |
| thevenin_100 term delay fall | term50 | 592.9 ps | 593.3 ps | +0.06 % | +1.71 % | 29.6 ps | ok |
| thevenin_100 term slew rise 20-80 | term50 | 361.1 ps | 362.1 ps | +0.29 % | +4.85 % | 18.1 ps | ok |
| thevenin_100 term slew fall 20-80 | term50 | 206.1 ps | 209.3 ps | +1.57 % | +10.75 % | 10.3 ps | ok |
| I-V driver high [Pullup] | - | -1.444 mA | -1.439 mA | -0.33 % | - | 0.0722 mA | ok |
| I-V driver low [Pulldown] | - | 1.817 mA | 1.808 mA | -0.50 % | - | 0.09086 mA | ok |
| I-V driver off [GND Clamp] [POWER Clamp] | - | 1.101 mA | 1.106 mA | +0.49 % | - | 0.05506 mA | ok |

Worst delay: -5.70 % (line65_1n_2p rx delay fall, line); with the std variant for every load it would be -6.06 % (line65_1n_2p rx delay fall).

Worst slew: +1.80 % (r50gnd_2p pad slew fall 20-80, std); with the std variant for every load it would be +10.75 % (thevenin_100 term slew fall 20-80).

### sg13g2_IOPadOut4mA, iovdd = 3.3 V

Rule's choices:

- line50_5p: variant line (R_th open, |Z| 52.6 Ohm around 2468 MHz)
- line50_series22_5p: variant line (R_th open, |Z| 69.1 Ohm around 2468 MHz)
- line50_split100: variant term50 (R_th 50 Ohm to 1.65 V, |Z| 51.7 Ohm around 2468 MHz)
- line65_1n_2p: variant line (R_th open, |Z| 77.8 Ohm around 2468 MHz)
- lumped_10p: variant line (R_th open, |Z| 5.54 Ohm around 2468 MHz)
- lumped_15p: variant line (R_th open, |Z| 3.69 Ohm around 2468 MHz)
- lumped_1p: variant line (R_th open, |Z| 55.4 Ohm around 2468 MHz)
- lumped_4p: variant line (R_th open, |Z| 13.9 Ohm around 2468 MHz)
- pulldown220_3p: variant pulldown (R_th 220 Ohm to 0 V, |Z| 18.4 Ohm around 2468 MHz)
- pulldown680_10p: variant pulldown_weak (R_th 680 Ohm to 0 V, |Z| 5.54 Ohm around 2468 MHz)
- pullup470_3p: variant pullup (R_th 470 Ohm to 3.3 V, |Z| 18.5 Ohm around 2468 MHz)
- r50gnd_2p: variant std (R_th 50 Ohm to 0 V, |Z| 23.6 Ohm around 2468 MHz)
- split220_4p: variant term100 (R_th 110 Ohm to 1.65 V, |Z| 13.7 Ohm around 2468 MHz)
- thevenin_100: variant term50 (R_th 50 Ohm to 1.65 V, |Z| 15.1 Ohm around 2468 MHz)

| measure | variant | transistor | model | error | std variant | limit | verdict |
|---|---|---|---|---|---|---|---|
| line50_5p rx delay rise | line | 7170.5 ps | 7166.9 ps | -0.05 % | -0.12 % | 358.5 ps | ok |
| line50_5p rx delay fall | line | 6972.2 ps | 6980.5 ps | +0.12 % | -0.06 % | 348.6 ps | ok |
| line50_5p rx slew rise 20-80 | line | 9427.7 ps | 9329.0 ps | -1.05 % | +0.09 % | 471.4 ps | ok |
| line50_5p rx slew fall 20-80 | line | 9061.8 ps | 9189.6 ps | +1.41 % | -6.42 % | 453.1 ps | ok |
| line50_series22_5p rx delay rise | line | 7191.5 ps | 7190.5 ps | -0.01 % | -0.12 % | 359.6 ps | ok |
| line50_series22_5p rx delay fall | line | 6990.9 ps | 6994.5 ps | +0.05 % | -0.10 % | 349.5 ps | ok |
| line50_series22_5p rx slew rise 20-80 | line | 9509.6 ps | 9429.3 ps | -0.84 % | +0.03 % | 475.5 ps | ok |
| line50_series22_5p rx slew fall 20-80 | line | 9233.3 ps | 9292.0 ps | +0.64 % | +0.39 % | 461.7 ps | ok |
| line50_split100 rx delay rise | term50 | 1283.6 ps | 1284.0 ps | +0.03 % | +1.34 % | 64.2 ps | ok |
| line50_split100 rx delay fall | term50 | 1200.1 ps | 1199.9 ps | -0.01 % | +0.45 % | 60.0 ps | ok |
| line50_split100 rx slew rise 20-80 | term50 | 268.9 ps | 268.8 ps | -0.01 % | +5.02 % | 13.4 ps | ok |
| line50_split100 rx slew fall 20-80 | term50 | 176.0 ps | 176.2 ps | +0.10 % | +11.57 % | 8.8 ps | ok |
| line65_1n_2p rx delay rise | line | 8612.7 ps | 8591.0 ps | -0.25 % | -0.00 % | 430.6 ps | ok |
| line65_1n_2p rx delay fall | line | 8428.9 ps | 8436.5 ps | +0.09 % | +0.01 % | 421.4 ps | ok |
| line65_1n_2p rx slew rise 20-80 | line | 9645.2 ps | 9630.5 ps | -0.15 % | -0.54 % | 482.3 ps | ok |
| line65_1n_2p rx slew fall 20-80 | line | 9279.1 ps | 9273.4 ps | -0.06 % | -0.21 % | 464.0 ps | ok |
| lumped_10p pad delay rise | line | 5197.3 ps | 5195.8 ps | -0.03 % | -0.09 % | 259.9 ps | ok |
| lumped_10p pad delay fall | line | 4969.3 ps | 5017.1 ps | +0.96 % | +0.07 % | 248.5 ps | ok |
| lumped_10p pad slew rise 20-80 | line | 6124.3 ps | 6056.4 ps | -1.11 % | -0.23 % | 306.2 ps | ok |
| lumped_10p pad slew fall 20-80 | line | 5784.3 ps | 5800.1 ps | +0.27 % | -0.02 % | 289.2 ps | ok |
| lumped_15p pad delay rise | line | 7349.6 ps | 7325.4 ps | -0.33 % | -0.06 % | 367.5 ps | ok |
| lumped_15p pad delay fall | line | 7097.1 ps | 7162.0 ps | +0.91 % | +0.06 % | 354.9 ps | ok |
| lumped_15p pad slew rise 20-80 | line | 9144.3 ps | 9052.3 ps | -1.01 % | -0.13 % | 457.2 ps | ok |
| lumped_15p pad slew fall 20-80 | line | 8641.3 ps | 8670.3 ps | +0.34 % | +0.02 % | 432.1 ps | ok |
| lumped_1p pad delay rise | line | 1312.6 ps | 1326.8 ps | +1.08 % | +0.50 % | 65.6 ps | ok |
| lumped_1p pad delay fall | line | 1141.8 ps | 1147.7 ps | +0.52 % | +0.27 % | 57.1 ps | ok |
| lumped_1p pad slew rise 20-80 | line | 690.7 ps | 685.6 ps | -0.74 % | -2.54 % | 34.5 ps | ok |
| lumped_1p pad slew fall 20-80 | line | 642.2 ps | 638.2 ps | -0.63 % | -0.94 % | 32.1 ps | ok |
| lumped_4p pad delay rise | line | 2612.9 ps | 2632.7 ps | +0.76 % | -0.13 % | 130.6 ps | ok |
| lumped_4p pad delay fall | line | 2416.6 ps | 2440.8 ps | +1.00 % | +0.10 % | 120.8 ps | ok |
| lumped_4p pad slew rise 20-80 | line | 2500.4 ps | 2462.3 ps | -1.52 % | -0.71 % | 125.0 ps | ok |
| lumped_4p pad slew fall 20-80 | line | 2355.8 ps | 2361.0 ps | +0.22 % | -0.26 % | 117.8 ps | ok |
| pulldown220_3p pad delay rise | pulldown | 1299.8 ps | 1303.8 ps | +0.31 % | +0.21 % | 65.0 ps | ok |
| pulldown220_3p pad delay fall | pulldown | 879.0 ps | 888.7 ps | +1.10 % | +1.91 % | 44.0 ps | ok |
| pulldown220_3p pad slew rise 20-80 | pulldown | 924.1 ps | 918.6 ps | -0.60 % | -0.73 % | 46.2 ps | ok |
| pulldown220_3p pad slew fall 20-80 | pulldown | 506.8 ps | 506.8 ps | +0.01 % | +0.72 % | 25.3 ps | ok |
| pulldown680_10p pad delay rise | pulldown_weak | 4317.1 ps | 4324.6 ps | +0.17 % | -0.15 % | 215.9 ps | ok |
| pulldown680_10p pad delay fall | pulldown_weak | 2461.6 ps | 2458.5 ps | -0.13 % | +0.19 % | 123.1 ps | ok |
| pulldown680_10p pad slew rise 20-80 | pulldown_weak | 6334.2 ps | 6334.1 ps | -0.00 % | -0.08 % | 316.7 ps | ok |
| pulldown680_10p pad slew fall 20-80 | pulldown_weak | 2992.6 ps | 2989.5 ps | -0.10 % | -0.08 % | 149.6 ps | ok |
| pullup470_3p pad delay rise | pullup | 1182.1 ps | 1183.8 ps | +0.14 % | +1.24 % | 59.1 ps | ok |
| pullup470_3p pad delay fall | pullup | 1571.1 ps | 1576.9 ps | +0.37 % | -0.01 % | 78.6 ps | ok |
| pullup470_3p pad slew rise 20-80 | pullup | 854.1 ps | 841.3 ps | -1.50 % | -1.19 % | 42.7 ps | ok |
| pullup470_3p pad slew fall 20-80 | pullup | 1758.1 ps | 1747.8 ps | -0.59 % | -1.08 % | 87.9 ps | ok |
| r50gnd_2p pad delay rise | std | 915.6 ps | 916.9 ps | +0.15 % | same | 45.8 ps | ok |
| r50gnd_2p pad delay fall | std | 683.2 ps | 687.0 ps | +0.56 % | same | 34.2 ps | ok |
| r50gnd_2p pad slew rise 20-80 | std | 212.2 ps | 214.9 ps | +1.26 % | same | 10.6 ps | ok |
| r50gnd_2p pad slew fall 20-80 | std | 207.8 ps | 212.4 ps | +2.22 % | same | 10.4 ps | ok |
| split220_4p pad delay rise | term100 | 1031.0 ps | 1034.2 ps | +0.31 % | +1.42 % | 51.5 ps | ok |
| split220_4p pad delay fall | term100 | 934.1 ps | 936.7 ps | +0.27 % | +1.06 % | 46.7 ps | ok |
| split220_4p pad slew rise 20-80 | term100 | 612.4 ps | 613.9 ps | +0.24 % | +0.34 % | 30.6 ps | ok |
| split220_4p pad slew fall 20-80 | term100 | 593.0 ps | 595.1 ps | +0.35 % | +1.07 % | 29.7 ps | ok |
| thevenin_100 term delay rise | term50 | 803.7 ps | 805.9 ps | +0.27 % | +2.36 % | 40.2 ps | ok |
| thevenin_100 term delay fall | term50 | 715.2 ps | 715.4 ps | +0.03 % | +0.99 % | 35.8 ps | ok |
| thevenin_100 term slew rise 20-80 | term50 | 284.5 ps | 286.1 ps | +0.57 % | +4.69 % | 14.2 ps | ok |
| thevenin_100 term slew fall 20-80 | term50 | 197.1 ps | 200.1 ps | +1.52 % | +11.31 % | 9.9 ps | ok |
| I-V driver high [Pullup] | - | 1.28 mA | 1.286 mA | +0.46 % | - | 0.06399 mA | ok |
| I-V driver low [Pulldown] | - | 22.62 mA | 22.72 mA | +0.46 % | - | 1.131 mA | ok |
| I-V driver off [GND Clamp] [POWER Clamp] | - | 3.183 mA | 3.197 mA | +0.45 % | - | 0.1591 mA | ok |

Worst delay: +1.10 % (pulldown220_3p pad delay fall, pulldown); with the std variant for every load it would be +2.36 % (thevenin_100 term delay rise).

Worst slew: +2.22 % (r50gnd_2p pad slew fall 20-80, std); with the std variant for every load it would be +11.57 % (line50_split100 rx slew fall 20-80).
