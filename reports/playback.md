# Playback report: the sg13g2_io pads, typ, min and max

Written by the test run of 2026-12-17, ngspice-45 : Circuit level simulation program. Every figure below comes from that run's own ngspice runs (fresh cache). Nominal vdd 1.2 V, 25 C; each column of the merged file is played against the transistor pad at its own corner: typ (mos_tt, nominal supplies, 25 C), min (mos_ss, supplies x 0.9, 125 C), max (mos_ff, x 1.1, -40 C). Limits: delay and 20-80 % slew max(5 %, 2 ps); I-V max(5 %, 50 uA) half a step off every point the tables were chosen from; thresholds 2 mV against an independent DC run.

## Worst error per measure (gated rows, the rule's variant)

Delay and slew: the row nearest its limit, with its load. I-V and thresholds: the worst point as a fraction of its limit, and its relative error.

| pad | iovdd | corner | delay rise | delay fall | slew rise | slew fall | [Pullup] | [Pulldown] | clamps | Vinl | Vinh |
|---|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_IOPadIn | 2.5 V | typ | - | - | - | - | - | - | 0.10 of limit (+140.60 %) | 0.47 of limit (-0.16 %) | 0.50 of limit (+0.17 %) |
| sg13g2_IOPadIn | 2.5 V | min | - | - | - | - | - | - | 0.06 of limit (+1.49 %) | 0.38 of limit (-0.14 %) | 0.66 of limit (+0.23 %) |
| sg13g2_IOPadIn | 2.5 V | max | - | - | - | - | - | - | 0.10 of limit (+0.98 %) | 0.55 of limit (-0.18 %) | 0.34 of limit (+0.11 %) |
| sg13g2_IOPadIn | 3.3 V | typ | - | - | - | - | - | - | 0.08 of limit (+196.05 %) | 0.47 of limit (-0.16 %) | 0.50 of limit (+0.17 %) |
| sg13g2_IOPadIn | 3.3 V | min | - | - | - | - | - | - | 0.07 of limit (+1.29 %) | 0.38 of limit (-0.14 %) | 0.66 of limit (+0.23 %) |
| sg13g2_IOPadIn | 3.3 V | max | - | - | - | - | - | - | 0.09 of limit (+0.81 %) | 0.55 of limit (-0.18 %) | 0.34 of limit (+0.11 %) |
| sg13g2_IOPadInOut30mA | 2.5 V | typ | -1.16 % (pullup470_3p) | -2.78 % (pulldown220_3p) | -2.67 % (line50_series22_5p) | -2.62 % (line50_series22_5p) | 0.10 of limit (+0.48 %) | 0.10 of limit (+0.50 %) | 0.11 of limit (+0.53 %) | 0.47 of limit (-0.16 %) | 0.50 of limit (+0.17 %) |
| sg13g2_IOPadInOut30mA | 2.5 V | min | -1.66 % (pullup470_3p) | -2.77 % (pulldown220_3p) | -2.67 % (line65_1n_2p) | -3.71 % (line65_1n_2p) | 0.09 of limit (-0.70 %) | 0.09 of limit (+1.69 %) | 0.10 of limit (+1.16 %) | 0.38 of limit (-0.14 %) | 0.66 of limit (+0.23 %) |
| sg13g2_IOPadInOut30mA | 2.5 V | max | -0.75 % (pullup470_3p) | +2.28 % (pulldown680_10p) | -2.59 % (lumped_15p) | +2.54 % (r50gnd_2p) | 0.09 of limit (-0.45 %) | 0.09 of limit (-0.46 %) | 0.10 of limit (-0.49 %) | 0.55 of limit (-0.18 %) | 0.34 of limit (+0.11 %) |
| sg13g2_IOPadInOut30mA | 3.3 V | typ | -0.94 % (pullup470_3p) | -1.90 % (pulldown220_3p) | -2.38 % (lumped_15p) | -2.08 % (lumped_15p) | 0.10 of limit (+0.50 %) | 0.10 of limit (-0.50 %) | 0.11 of limit (+0.53 %) | 0.47 of limit (-0.16 %) | 0.50 of limit (+0.17 %) |
| sg13g2_IOPadInOut30mA | 3.3 V | min | -1.34 % (pullup470_3p) | -2.37 % (pulldown220_3p) | -2.31 % (lumped_15p) | -2.66 % (split220_4p) | 0.09 of limit (-0.43 %) | 0.09 of limit (-0.44 %) | 0.10 of limit (+1.16 %) | 0.38 of limit (-0.14 %) | 0.66 of limit (+0.23 %) |
| sg13g2_IOPadInOut30mA | 3.3 V | max | +0.78 % (lumped_1p) | +1.96 % (pulldown680_10p) | -2.14 % (lumped_15p) | +3.17 % (r50gnd_2p) | 0.10 of limit (-0.48 %) | 0.10 of limit (-0.49 %) | 0.10 of limit (+0.49 %) | 0.55 of limit (-0.18 %) | 0.34 of limit (+0.11 %) |
| sg13g2_IOPadOut16mA | 2.5 V | typ | -0.94 % (pullup470_3p) | +1.25 % (pulldown220_3p) | -2.46 % (line65_1n_2p) | -1.83 % (lumped_4p) | 0.10 of limit (+0.49 %) | 0.08 of limit (-0.42 %) | 0.09 of limit (+0.46 %) | - | - |
| sg13g2_IOPadOut16mA | 2.5 V | min | -0.71 % (pullup470_3p) | +1.28 % (pulldown220_3p) | -3.03 % (lumped_4p) | -2.69 % (pullup470_3p) | 0.09 of limit (-0.44 %) | 0.10 of limit (-0.50 %) | 0.10 of limit (+0.48 %) | - | - |
| sg13g2_IOPadOut16mA | 2.5 V | max | -0.74 % (pullup470_3p) | +1.49 % (pulldown220_3p) | +2.87 % (lumped_1p) | +4.03 % (r50gnd_2p) | 0.09 of limit (-0.45 %) | 0.08 of limit (+0.42 %) | 0.08 of limit (+0.42 %) | - | - |
| sg13g2_IOPadOut16mA | 3.3 V | typ | -0.91 % (pullup470_3p) | +0.84 % (r50gnd_2p) | -2.11 % (lumped_10p) | +2.83 % (r50gnd_2p) | 0.10 of limit (-0.48 %) | 0.09 of limit (-0.43 %) | 0.10 of limit (+0.49 %) | - | - |
| sg13g2_IOPadOut16mA | 3.3 V | min | -0.87 % (pullup470_3p) | -0.84 % (pulldown680_10p) | -2.30 % (lumped_4p) | -2.02 % (lumped_4p) | 0.10 of limit (+1.11 %) | 0.08 of limit (-0.42 %) | 0.09 of limit (+164.16 %) | - | - |
| sg13g2_IOPadOut16mA | 3.3 V | max | -0.63 % (pullup470_3p) | +1.61 % (pulldown220_3p) | -2.08 % (lumped_10p) | +5.67 % (r50gnd_2p) | 0.10 of limit (+0.50 %) | 0.10 of limit (+0.49 %) | 0.10 of limit (+0.50 %) | - | - |
| sg13g2_IOPadOut30mA | 2.5 V | typ | -1.18 % (pullup470_3p) | -3.00 % (pulldown220_3p) | -2.68 % (line50_series22_5p) | -2.56 % (line50_series22_5p) | 0.10 of limit (+0.48 %) | 0.10 of limit (+0.50 %) | 0.11 of limit (+0.53 %) | - | - |
| sg13g2_IOPadOut30mA | 2.5 V | min | -1.68 % (pullup470_3p) | -2.92 % (pulldown220_3p) | -2.67 % (line65_1n_2p) | -3.73 % (line65_1n_2p) | 0.09 of limit (-0.70 %) | 0.09 of limit (+1.69 %) | 0.10 of limit (+1.16 %) | - | - |
| sg13g2_IOPadOut30mA | 2.5 V | max | +0.68 % (lumped_1p) | +2.33 % (pulldown680_10p) | -2.57 % (lumped_15p) | -2.37 % (pulldown220_3p) | 0.09 of limit (-0.45 %) | 0.09 of limit (-0.46 %) | 0.10 of limit (-0.49 %) | - | - |
| sg13g2_IOPadOut30mA | 3.3 V | typ | -0.94 % (pullup470_3p) | -2.11 % (pulldown220_3p) | -2.37 % (lumped_15p) | -2.65 % (pulldown220_3p) | 0.10 of limit (+0.50 %) | 0.10 of limit (-0.50 %) | 0.11 of limit (+0.53 %) | - | - |
| sg13g2_IOPadOut30mA | 3.3 V | min | -1.35 % (pullup470_3p) | -2.52 % (pulldown220_3p) | -2.31 % (lumped_15p) | -3.05 % (split220_4p) | 0.09 of limit (-0.43 %) | 0.09 of limit (-0.44 %) | 0.10 of limit (+1.16 %) | - | - |
| sg13g2_IOPadOut30mA | 3.3 V | max | +0.84 % (lumped_1p) | +1.98 % (pulldown680_10p) | -2.13 % (lumped_15p) | +2.81 % (r50gnd_2p) | 0.10 of limit (-0.48 %) | 0.10 of limit (-0.49 %) | 0.10 of limit (-0.49 %) | - | - |
| sg13g2_IOPadOut4mA | 2.5 V | typ | +0.66 % (lumped_4p) | +1.17 % (pulldown220_3p) | -1.40 % (pullup470_3p) | +4.83 % (line50_5p) | 0.07 of limit (-0.33 %) | 0.10 of limit (-0.50 %) | 0.10 of limit (+0.49 %) | - | - |
| sg13g2_IOPadOut4mA | 2.5 V | min | +0.66 % (pullup470_3p) | +0.88 % (pulldown220_3p) | -3.06 % (lumped_1p) | -2.19 % (lumped_1p) | 0.07 of limit (+0.66 %) | 0.10 of limit (-1.47 %) | 0.09 of limit (+0.47 %) | - | - |
| sg13g2_IOPadOut4mA | 2.5 V | max | -6.87 % (line65_1n_2p) | +1.25 % (pulldown220_3p) | +1.91 % (r50gnd_2p) | +3.31 % (r50gnd_2p) | 0.09 of limit (-0.47 %) | 0.09 of limit (-0.44 %) | 0.10 of limit (+1.54 %) | - | - |
| sg13g2_IOPadOut4mA | 2.8 V | max | +1.86 % (line50_series22_5p) | +0.90 % (line50_5p) | +6.66 % (line50_series22_5p) | -16.39 % (line65_1n_2p) | - | - | - | - | - |
| sg13g2_IOPadOut4mA | 3.3 V | typ | +0.34 % (lumped_1p) | +1.15 % (lumped_15p) | -2.57 % (lumped_1p) | +2.18 % (r50gnd_2p) | 0.09 of limit (+0.46 %) | 0.08 of limit (+0.38 %) | 0.10 of limit (+294.74 %) | - | - |
| sg13g2_IOPadOut4mA | 3.3 V | min | +0.45 % (pullup470_3p) | +0.71 % (pulldown220_3p) | -3.38 % (lumped_1p) | -4.24 % (line65_1n_2p) | 0.09 of limit (-0.54 %) | 0.09 of limit (-0.47 %) | 0.10 of limit (+0.48 %) | - | - |
| sg13g2_IOPadOut4mA | 3.3 V | max | +0.80 % (lumped_1p) | +2.19 % (lumped_15p) | +1.84 % (r50gnd_2p) | +4.76 % (line65_1n_2p) | 0.08 of limit (-0.40 %) | 0.10 of limit (+0.50 %) | 0.09 of limit (+409.51 %) | - | - |

## Drive strength at 3.3 V, 1.2 V, 25 C typ

As the kit's DriveStrengthSim study defines it: source current out of the pad held at 0 V, driver high; sink current into the pad held at iovdd, driver low. Limit: within 15 % of the rating, in rating order.

| pad | rating | source | vs rating | sink | vs rating |
|---|---|---|---|---|---|
| sg13g2_IOPadOut4mA | 4 mA | 4.00 mA | -0.1 % | 4.00 mA | +0.1 % |
| sg13g2_IOPadOut16mA | 16 mA | 15.98 mA | -0.1 % | 16.01 mA | +0.1 % |
| sg13g2_IOPadOut30mA | 30 mA | 29.97 mA | -0.1 % | 30.02 mA | +0.1 % |
| sg13g2_IOPadInOut30mA | 30 mA | 29.97 mA | -0.1 % | 30.02 mA | +0.1 % |

## Kit reference: c2p -> pad delay vs the kit's Liberty

cell_rise/cell_fall at 0.02 ns input transition, per corner against the kit Liberty of that corner, model and transistor at that Liberty's own supplies and temperature; each load into the variant the rule picks. typ: the merged file's typ column; min and max: single-corner files made at the slow and fast Liberty's conditions. Limit: median |model vs Liberty| <= 25 % per pad and corner.

### typ: sg13g2_io_typ_1p2V_3p3V_25C.lib (iovdd 3.3 V, vdd 1.2 V, 25 C)

| pad | load | edge | variant | Liberty | transistor | model | model vs Liberty |
|---|---|---|---|---|---|---|---|
| sg13g2_IOPadOut4mA | 1 pF | rise | line | 1484.5 ps | 1314.6 ps | 1319.0 ps | -11.1 % |
| sg13g2_IOPadOut4mA | 1 pF | fall | line | 1337.1 ps | 1142.3 ps | 1146.2 ps | -14.3 % |
| sg13g2_IOPadOut4mA | 2 pF | rise | line | 1920.5 ps | 1750.9 ps | 1748.8 ps | -8.9 % |
| sg13g2_IOPadOut4mA | 2 pF | fall | line | 1764.4 ps | 1567.0 ps | 1577.6 ps | -10.6 % |
| sg13g2_IOPadOut4mA | 3 pF | rise | line | 2354.5 ps | 2183.5 ps | 2178.9 ps | -7.5 % |
| sg13g2_IOPadOut4mA | 3 pF | fall | line | 2191.4 ps | 1991.8 ps | 2009.8 ps | -8.3 % |
| sg13g2_IOPadOut4mA | 4 pF | rise | line | 2786.8 ps | 2615.0 ps | 2609.1 ps | -6.4 % |
| sg13g2_IOPadOut4mA | 4 pF | fall | line | 2618.8 ps | 2416.9 ps | 2441.2 ps | -6.8 % |
| sg13g2_IOPadOut4mA | 7 pF | rise | line | 4083.7 ps | 3907.6 ps | 3900.3 ps | -4.5 % |
| sg13g2_IOPadOut4mA | 7 pF | fall | line | 3900.8 ps | 3693.2 ps | 3734.2 ps | -4.3 % |
| sg13g2_IOPadOut4mA | 10 pF | rise | line | 5379.9 ps | 5199.4 ps | 5191.7 ps | -3.5 % |
| sg13g2_IOPadOut4mA | 10 pF | fall | line | 5182.6 ps | 4969.7 ps | 5026.3 ps | -3.0 % |
| sg13g2_IOPadOut16mA | 1 pF | rise | light | 1482.2 ps | 1323.7 ps | 1322.8 ps | -10.8 % |
| sg13g2_IOPadOut16mA | 1 pF | fall | light | 1295.4 ps | 1122.8 ps | 1123.0 ps | -13.3 % |
| sg13g2_IOPadOut16mA | 3 pF | rise | line | 1776.1 ps | 1612.0 ps | 1613.9 ps | -9.1 % |
| sg13g2_IOPadOut16mA | 3 pF | fall | line | 1531.1 ps | 1353.6 ps | 1349.5 ps | -11.9 % |
| sg13g2_IOPadOut16mA | 7 pF | rise | line | 2244.3 ps | 2070.2 ps | 2065.9 ps | -8.0 % |
| sg13g2_IOPadOut16mA | 7 pF | fall | line | 1944.3 ps | 1752.9 ps | 1752.6 ps | -9.9 % |
| sg13g2_IOPadOut16mA | 9 pF | rise | line | 2465.8 ps | 2288.9 ps | 2281.4 ps | -7.5 % |
| sg13g2_IOPadOut16mA | 9 pF | fall | line | 2146.3 ps | 1952.5 ps | 1952.2 ps | -9.0 % |
| sg13g2_IOPadOut16mA | 12 pF | rise | line | 2793.9 ps | 2614.3 ps | 2602.9 ps | -6.8 % |
| sg13g2_IOPadOut16mA | 12 pF | fall | line | 2456.6 ps | 2257.4 ps | 2257.6 ps | -8.1 % |
| sg13g2_IOPadOut16mA | 15 pF | rise | line | 3119.6 ps | 2938.5 ps | 2924.0 ps | -6.3 % |
| sg13g2_IOPadOut16mA | 15 pF | fall | line | 2767.5 ps | 2566.3 ps | 2567.5 ps | -7.2 % |
| sg13g2_IOPadOut30mA | 2 pF | rise | light | 1836.1 ps | 1663.7 ps | 1675.0 ps | -8.8 % |
| sg13g2_IOPadOut30mA | 2 pF | fall | light | 1660.0 ps | 1470.3 ps | 1469.1 ps | -11.5 % |
| sg13g2_IOPadOut30mA | 6 pF | rise | line | 2226.7 ps | 2046.1 ps | 2044.0 ps | -8.2 % |
| sg13g2_IOPadOut30mA | 6 pF | fall | line | 1943.9 ps | 1747.7 ps | 1745.0 ps | -10.2 % |
| sg13g2_IOPadOut30mA | 14 pF | rise | line | 2789.7 ps | 2589.3 ps | 2590.3 ps | -7.1 % |
| sg13g2_IOPadOut30mA | 14 pF | fall | line | 2412.7 ps | 2204.6 ps | 2201.0 ps | -8.8 % |
| sg13g2_IOPadOut30mA | 18 pF | rise | line | 3038.6 ps | 2833.3 ps | 2834.3 ps | -6.7 % |
| sg13g2_IOPadOut30mA | 18 pF | fall | line | 2630.3 ps | 2415.1 ps | 2409.2 ps | -8.4 % |
| sg13g2_IOPadOut30mA | 24 pF | rise | line | 3398.5 ps | 3188.6 ps | 3188.9 ps | -6.2 % |
| sg13g2_IOPadOut30mA | 24 pF | fall | line | 2948.9 ps | 2727.1 ps | 2718.2 ps | -7.8 % |
| sg13g2_IOPadOut30mA | 30 pF | rise | line | 3753.5 ps | 3538.3 ps | 3537.2 ps | -5.8 % |
| sg13g2_IOPadOut30mA | 30 pF | fall | line | 3268.1 ps | 3042.8 ps | 3031.7 ps | -7.2 % |
| sg13g2_IOPadInOut30mA | 1 pF | rise | light | 1742.5 ps | 1577.0 ps | 1583.5 ps | -9.1 % |
| sg13g2_IOPadInOut30mA | 1 pF | fall | light | 1642.6 ps | 1464.7 ps | 1465.3 ps | -10.8 % |
| sg13g2_IOPadInOut30mA | 2 pF | rise | light | 1884.0 ps | 1722.7 ps | 1733.8 ps | -8.0 % |
| sg13g2_IOPadInOut30mA | 2 pF | fall | light | 1726.7 ps | 1548.5 ps | 1547.9 ps | -10.4 % |
| sg13g2_IOPadInOut30mA | 3 pF | rise | line | 1999.0 ps | 1837.6 ps | 1836.7 ps | -8.1 % |
| sg13g2_IOPadInOut30mA | 3 pF | fall | line | 1805.3 ps | 1624.3 ps | 1616.3 ps | -10.5 % |
| sg13g2_IOPadInOut30mA | 4 pF | rise | line | 2099.0 ps | 1936.1 ps | 1934.0 ps | -7.9 % |
| sg13g2_IOPadInOut30mA | 4 pF | fall | line | 1878.0 ps | 1694.8 ps | 1689.8 ps | -10.0 % |
| sg13g2_IOPadInOut30mA | 7 pF | rise | line | 2350.8 ps | 2182.0 ps | 2180.5 ps | -7.2 % |
| sg13g2_IOPadInOut30mA | 7 pF | fall | line | 2075.4 ps | 1887.7 ps | 1886.8 ps | -9.1 % |
| sg13g2_IOPadInOut30mA | 10 pF | rise | line | 2567.0 ps | 2392.3 ps | 2392.2 ps | -6.8 % |
| sg13g2_IOPadInOut30mA | 10 pF | fall | line | 2255.9 ps | 2063.3 ps | 2062.4 ps | -8.6 % |

Median |model vs Liberty|: sg13g2_IOPadOut4mA 7.1 %, sg13g2_IOPadOut16mA 8.6 %, sg13g2_IOPadOut30mA 8.0 %, sg13g2_IOPadInOut30mA 8.8 %.

### min: sg13g2_io_slow_1p08V_3p0V_125C.lib (iovdd 3 V, vdd 1.08 V, 125 C)

| pad | load | edge | variant | Liberty | transistor | model | model vs Liberty |
|---|---|---|---|---|---|---|---|
| sg13g2_IOPadInOut30mA | 1 pF | rise | light | 2936.7 ps | 2647.3 ps | 2651.9 ps | -9.7 % |
| sg13g2_IOPadInOut30mA | 1 pF | fall | light | 3076.0 ps | 2771.1 ps | 2772.2 ps | -9.9 % |
| sg13g2_IOPadInOut30mA | 2 pF | rise | light | 3147.4 ps | 2863.1 ps | 2869.5 ps | -8.8 % |
| sg13g2_IOPadInOut30mA | 2 pF | fall | light | 3205.6 ps | 2899.9 ps | 2899.2 ps | -9.6 % |
| sg13g2_IOPadInOut30mA | 3 pF | rise | light | 3318.4 ps | 3033.3 ps | 3045.2 ps | -8.2 % |
| sg13g2_IOPadInOut30mA | 3 pF | fall | light | 3324.6 ps | 3015.8 ps | 3011.7 ps | -9.4 % |
| sg13g2_IOPadInOut30mA | 4 pF | rise | line | 3466.9 ps | 3179.7 ps | 3179.1 ps | -8.3 % |
| sg13g2_IOPadInOut30mA | 4 pF | fall | line | 3436.1 ps | 3123.7 ps | 3102.6 ps | -9.7 % |
| sg13g2_IOPadInOut30mA | 7 pF | rise | line | 3843.6 ps | 3548.5 ps | 3544.2 ps | -7.8 % |
| sg13g2_IOPadInOut30mA | 7 pF | fall | line | 3736.0 ps | 3418.2 ps | 3407.7 ps | -8.8 % |
| sg13g2_IOPadInOut30mA | 10 pF | rise | line | 4169.7 ps | 3867.1 ps | 3861.1 ps | -7.4 % |
| sg13g2_IOPadInOut30mA | 10 pF | fall | line | 4012.0 ps | 3686.8 ps | 3680.6 ps | -8.3 % |
| sg13g2_IOPadOut16mA | 1 pF | rise | light | 2575.2 ps | 2283.3 ps | 2285.9 ps | -11.2 % |
| sg13g2_IOPadOut16mA | 1 pF | fall | light | 2571.3 ps | 2253.3 ps | 2253.2 ps | -12.4 % |
| sg13g2_IOPadOut16mA | 3 pF | rise | line | 3018.3 ps | 2718.6 ps | 2720.1 ps | -9.9 % |
| sg13g2_IOPadOut16mA | 3 pF | fall | line | 2933.3 ps | 2605.1 ps | 2585.8 ps | -11.8 % |
| sg13g2_IOPadOut16mA | 7 pF | rise | line | 3732.8 ps | 3420.7 ps | 3414.6 ps | -8.5 % |
| sg13g2_IOPadOut16mA | 7 pF | fall | line | 3570.9 ps | 3224.1 ps | 3213.2 ps | -10.0 % |
| sg13g2_IOPadOut16mA | 9 pF | rise | line | 4072.3 ps | 3757.0 ps | 3747.3 ps | -8.0 % |
| sg13g2_IOPadOut16mA | 9 pF | fall | line | 3887.6 ps | 3535.3 ps | 3525.3 ps | -9.3 % |
| sg13g2_IOPadOut16mA | 12 pF | rise | line | 4575.7 ps | 4257.6 ps | 4243.3 ps | -7.3 % |
| sg13g2_IOPadOut16mA | 12 pF | fall | line | 4367.7 ps | 4009.7 ps | 4001.3 ps | -8.4 % |
| sg13g2_IOPadOut16mA | 15 pF | rise | line | 5075.9 ps | 4756.2 ps | 4738.3 ps | -6.7 % |
| sg13g2_IOPadOut16mA | 15 pF | fall | line | 4851.4 ps | 4489.5 ps | 4483.1 ps | -7.6 % |
| sg13g2_IOPadOut30mA | 2 pF | rise | light | 3074.5 ps | 2766.5 ps | 2772.9 ps | -9.8 % |
| sg13g2_IOPadOut30mA | 2 pF | fall | light | 3115.7 ps | 2777.7 ps | 2776.1 ps | -10.9 % |
| sg13g2_IOPadOut30mA | 6 pF | rise | line | 3655.3 ps | 3336.3 ps | 3332.6 ps | -8.8 % |
| sg13g2_IOPadOut30mA | 6 pF | fall | line | 3548.7 ps | 3201.4 ps | 3186.2 ps | -10.2 % |
| sg13g2_IOPadOut30mA | 14 pF | rise | line | 4502.8 ps | 4161.5 ps | 4153.9 ps | -7.7 % |
| sg13g2_IOPadOut30mA | 14 pF | fall | line | 4264.8 ps | 3901.5 ps | 3894.4 ps | -8.7 % |
| sg13g2_IOPadOut30mA | 18 pF | rise | line | 4883.8 ps | 4535.1 ps | 4525.7 ps | -7.3 % |
| sg13g2_IOPadOut30mA | 18 pF | fall | line | 4599.3 ps | 4227.4 ps | 4218.6 ps | -8.3 % |
| sg13g2_IOPadOut30mA | 24 pF | rise | line | 5437.3 ps | 5079.4 ps | 5067.0 ps | -6.8 % |
| sg13g2_IOPadOut30mA | 24 pF | fall | line | 5098.4 ps | 4713.8 ps | 4702.6 ps | -7.8 % |
| sg13g2_IOPadOut30mA | 30 pF | rise | line | 5979.2 ps | 5608.6 ps | 5594.0 ps | -6.4 % |
| sg13g2_IOPadOut30mA | 30 pF | fall | line | 5597.3 ps | 5207.8 ps | 5196.3 ps | -7.2 % |
| sg13g2_IOPadOut4mA | 1 pF | rise | line | 2616.4 ps | 2303.1 ps | 2315.8 ps | -11.5 % |
| sg13g2_IOPadOut4mA | 1 pF | fall | line | 2656.4 ps | 2287.7 ps | 2287.3 ps | -13.9 % |
| sg13g2_IOPadOut4mA | 2 pF | rise | line | 3285.7 ps | 2972.6 ps | 2989.1 ps | -9.0 % |
| sg13g2_IOPadOut4mA | 2 pF | fall | line | 3315.9 ps | 2942.1 ps | 2952.3 ps | -11.0 % |
| sg13g2_IOPadOut4mA | 3 pF | rise | line | 3951.8 ps | 3637.6 ps | 3656.5 ps | -7.5 % |
| sg13g2_IOPadOut4mA | 3 pF | fall | line | 3975.1 ps | 3598.3 ps | 3616.4 ps | -9.0 % |
| sg13g2_IOPadOut4mA | 4 pF | rise | line | 4617.4 ps | 4301.5 ps | 4321.9 ps | -6.4 % |
| sg13g2_IOPadOut4mA | 4 pF | fall | line | 4634.4 ps | 4255.2 ps | 4279.5 ps | -7.7 % |
| sg13g2_IOPadOut4mA | 7 pF | rise | line | 6612.0 ps | 6291.2 ps | 6313.6 ps | -4.5 % |
| sg13g2_IOPadOut4mA | 7 pF | fall | line | 6614.5 ps | 6227.6 ps | 6265.7 ps | -5.3 % |
| sg13g2_IOPadOut4mA | 10 pF | rise | line | 8605.6 ps | 8280.0 ps | 8302.9 ps | -3.5 % |
| sg13g2_IOPadOut4mA | 10 pF | fall | line | 8596.0 ps | 8201.0 ps | 8249.8 ps | -4.0 % |

Median |model vs Liberty|: sg13g2_IOPadInOut30mA 8.8 %, sg13g2_IOPadOut16mA 8.9 %, sg13g2_IOPadOut30mA 8.0 %, sg13g2_IOPadOut4mA 7.6 %.

### max: sg13g2_io_fast_1p32V_3p6V_m40C.lib (iovdd 3.6 V, vdd 1.32 V, -40 C)

| pad | load | edge | variant | Liberty | transistor | model | model vs Liberty |
|---|---|---|---|---|---|---|---|
| sg13g2_IOPadInOut30mA | 1 pF | rise | light | 1245.0 ps | 1125.9 ps | 1132.8 ps | -9.0 % |
| sg13g2_IOPadInOut30mA | 1 pF | fall | light | 1054.6 ps | 930.0 ps | 930.4 ps | -11.8 % |
| sg13g2_IOPadInOut30mA | 2 pF | rise | line | 1347.7 ps | 1233.1 ps | 1232.6 ps | -8.5 % |
| sg13g2_IOPadInOut30mA | 2 pF | fall | line | 1115.7 ps | 989.8 ps | 984.3 ps | -11.8 % |
| sg13g2_IOPadInOut30mA | 3 pF | rise | line | 1432.1 ps | 1318.2 ps | 1317.0 ps | -8.0 % |
| sg13g2_IOPadInOut30mA | 3 pF | fall | line | 1171.7 ps | 1044.1 ps | 1040.7 ps | -11.2 % |
| sg13g2_IOPadInOut30mA | 4 pF | rise | line | 1505.6 ps | 1391.1 ps | 1390.5 ps | -7.6 % |
| sg13g2_IOPadInOut30mA | 4 pF | fall | line | 1224.2 ps | 1094.8 ps | 1093.0 ps | -10.7 % |
| sg13g2_IOPadInOut30mA | 7 pF | rise | line | 1690.3 ps | 1571.4 ps | 1574.6 ps | -6.8 % |
| sg13g2_IOPadInOut30mA | 7 pF | fall | line | 1366.3 ps | 1233.8 ps | 1233.2 ps | -9.7 % |
| sg13g2_IOPadInOut30mA | 10 pF | rise | line | 1847.1 ps | 1723.3 ps | 1729.4 ps | -6.4 % |
| sg13g2_IOPadInOut30mA | 10 pF | fall | line | 1497.1 ps | 1360.1 ps | 1358.6 ps | -9.3 % |
| sg13g2_IOPadOut16mA | 1 pF | rise | line | 1035.9 ps | 930.6 ps | 934.4 ps | -9.8 % |
| sg13g2_IOPadOut16mA | 1 pF | fall | line | 802.9 ps | 689.5 ps | 681.1 ps | -15.2 % |
| sg13g2_IOPadOut16mA | 3 pF | rise | line | 1249.1 ps | 1140.0 ps | 1141.3 ps | -8.6 % |
| sg13g2_IOPadOut16mA | 3 pF | fall | line | 973.1 ps | 855.8 ps | 855.6 ps | -12.1 % |
| sg13g2_IOPadOut16mA | 7 pF | rise | line | 1581.2 ps | 1463.0 ps | 1460.3 ps | -7.6 % |
| sg13g2_IOPadOut16mA | 7 pF | fall | line | 1267.2 ps | 1140.9 ps | 1142.5 ps | -9.8 % |
| sg13g2_IOPadOut16mA | 9 pF | rise | line | 1736.1 ps | 1615.7 ps | 1611.0 ps | -7.2 % |
| sg13g2_IOPadOut16mA | 9 pF | fall | line | 1412.3 ps | 1282.8 ps | 1284.2 ps | -9.1 % |
| sg13g2_IOPadOut16mA | 12 pF | rise | line | 1964.9 ps | 1842.6 ps | 1835.1 ps | -6.6 % |
| sg13g2_IOPadOut16mA | 12 pF | fall | line | 1632.3 ps | 1500.0 ps | 1501.4 ps | -8.0 % |
| sg13g2_IOPadOut16mA | 15 pF | rise | line | 2193.6 ps | 2068.3 ps | 2058.7 ps | -6.2 % |
| sg13g2_IOPadOut16mA | 15 pF | fall | line | 1856.1 ps | 1720.4 ps | 1722.3 ps | -7.2 % |
| sg13g2_IOPadOut30mA | 2 pF | rise | line | 1313.1 ps | 1194.8 ps | 1195.0 ps | -9.0 % |
| sg13g2_IOPadOut30mA | 2 pF | fall | line | 1070.6 ps | 942.5 ps | 936.6 ps | -12.5 % |
| sg13g2_IOPadOut30mA | 6 pF | rise | line | 1599.1 ps | 1476.9 ps | 1479.6 ps | -7.5 % |
| sg13g2_IOPadOut30mA | 6 pF | fall | line | 1275.6 ps | 1141.9 ps | 1140.9 ps | -10.6 % |
| sg13g2_IOPadOut30mA | 14 pF | rise | line | 2006.3 ps | 1867.1 ps | 1877.2 ps | -6.4 % |
| sg13g2_IOPadOut30mA | 14 pF | fall | line | 1612.9 ps | 1470.3 ps | 1466.2 ps | -9.1 % |
| sg13g2_IOPadOut30mA | 18 pF | rise | line | 2182.3 ps | 2039.3 ps | 2051.0 ps | -6.0 % |
| sg13g2_IOPadOut30mA | 18 pF | fall | line | 1768.2 ps | 1620.8 ps | 1614.9 ps | -8.7 % |
| sg13g2_IOPadOut30mA | 24 pF | rise | line | 2438.2 ps | 2288.4 ps | 2301.3 ps | -5.6 % |
| sg13g2_IOPadOut30mA | 24 pF | fall | line | 1996.7 ps | 1842.9 ps | 1834.6 ps | -8.1 % |
| sg13g2_IOPadOut30mA | 30 pF | rise | line | 2687.3 ps | 2532.7 ps | 2545.7 ps | -5.3 % |
| sg13g2_IOPadOut30mA | 30 pF | fall | line | 2225.8 ps | 2067.3 ps | 2057.0 ps | -7.6 % |
| sg13g2_IOPadOut4mA | 1 pF | rise | line | 1011.8 ps | 900.2 ps | 904.9 ps | -10.6 % |
| sg13g2_IOPadOut4mA | 1 pF | fall | line | 823.1 ps | 699.1 ps | 703.8 ps | -14.5 % |
| sg13g2_IOPadOut4mA | 2 pF | rise | line | 1315.9 ps | 1204.7 ps | 1204.0 ps | -8.5 % |
| sg13g2_IOPadOut4mA | 2 pF | fall | line | 1129.4 ps | 1004.1 ps | 1012.2 ps | -10.4 % |
| sg13g2_IOPadOut4mA | 3 pF | rise | line | 1618.2 ps | 1506.1 ps | 1503.2 ps | -7.1 % |
| sg13g2_IOPadOut4mA | 3 pF | fall | line | 1435.8 ps | 1309.0 ps | 1323.8 ps | -7.8 % |
| sg13g2_IOPadOut4mA | 4 pF | rise | line | 1920.3 ps | 1806.6 ps | 1802.5 ps | -6.1 % |
| sg13g2_IOPadOut4mA | 4 pF | fall | line | 1742.1 ps | 1614.1 ps | 1637.5 ps | -6.0 % |
| sg13g2_IOPadOut4mA | 7 pF | rise | line | 2823.8 ps | 2706.3 ps | 2701.0 ps | -4.4 % |
| sg13g2_IOPadOut4mA | 7 pF | fall | line | 2662.1 ps | 2529.7 ps | 2575.5 ps | -3.3 % |
| sg13g2_IOPadOut4mA | 10 pF | rise | line | 3726.8 ps | 3605.2 ps | 3599.6 ps | -3.4 % |
| sg13g2_IOPadOut4mA | 10 pF | fall | line | 3582.8 ps | 3445.4 ps | 3512.9 ps | -1.9 % |

Median |model vs Liberty|: sg13g2_IOPadInOut30mA 9.1 %, sg13g2_IOPadOut16mA 8.3 %, sg13g2_IOPadOut30mA 7.9 %, sg13g2_IOPadOut4mA 6.6 %.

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

- sg13g2_IOPadInOut30mA, iovdd 2.5 V: worst +0.13 % (fixture_100R_0V pad delay fall, term50)
- sg13g2_IOPadInOut30mA, iovdd 3.3 V: worst -0.12 % (fixture_200R_3.3V pad slew fall 20-80, pullup)
- sg13g2_IOPadOut16mA, iovdd 2.5 V: worst +0.18 % (fixture_200R_2.5V pad slew fall 20-80, pullup)
- sg13g2_IOPadOut16mA, iovdd 3.3 V: worst +0.11 % (fixture_1000R_0V_1pF pad slew fall 20-80, line)
- sg13g2_IOPadOut30mA, iovdd 2.5 V: worst +0.10 % (fixture_50R_2.5V pad slew rise 20-80, std)
- sg13g2_IOPadOut30mA, iovdd 3.3 V: worst +0.07 % (fixture_50R_0V pad slew fall 20-80, std)
- sg13g2_IOPadOut4mA, iovdd 2.5 V: worst -0.33 % (fixture_50R_0V pad slew fall 20-80, pulldown_weak)
- sg13g2_IOPadOut4mA, iovdd 3.3 V: worst -0.49 % (fixture_50R_0V pad slew rise 20-80, line)

## Switching coefficients: extremes per pad and supply

Solved on a 2 ps grid, regularised towards the previous state where the fixtures cannot tell pullup from pulldown. Bound: -0.25..1.25 for every variant and edge.

| pad | iovdd | lowest Ku/Kd | where | highest Ku/Kd | where |
|---|---|---|---|---|---|
| sg13g2_IOPadInOut30mA | 2.5 V | -0.186 | max term50 rising | 1.087 | min light falling |
| sg13g2_IOPadInOut30mA | 3.3 V | -0.170 | max term50 rising | 1.059 | min pullup falling |
| sg13g2_IOPadOut16mA | 2.5 V | -0.178 | min pulldown_weak rising | 1.139 | min light falling |
| sg13g2_IOPadOut16mA | 3.3 V | -0.131 | max term50 rising | 1.097 | min light falling |
| sg13g2_IOPadOut30mA | 2.5 V | -0.185 | max term50 rising | 1.104 | min light falling |
| sg13g2_IOPadOut30mA | 3.3 V | -0.168 | max term50 rising | 1.091 | min light falling |
| sg13g2_IOPadOut4mA | 2.5 V | -0.188 | max line rising | 1.037 | max line falling |
| sg13g2_IOPadOut4mA | 3.3 V | -0.145 | max pullup falling | 1.050 | max line falling |

## Planted fault: capacitive loads forced onto term50

Rows out of tolerance (the check must fail by value):

- lumped_1p pad delay fall: -5.80 % (limit 73.2 ps)
- lumped_1p pad slew rise 20-80: -10.48 % (limit 15.5 ps)
- lumped_1p pad slew fall 20-80: -31.67 % (limit 26.2 ps)
- lumped_4p pad slew rise 20-80: -8.96 % (limit 29.0 ps)
- lumped_4p pad slew fall 20-80: -21.21 % (limit 36.0 ps)

## Merge: each column against its single-corner file

Worst miss of a merged I-V column against the table of the file it came from, at that file's own points, as a fraction of the check's tolerance max(5 %, 50 uA) (the grid aims at 0.02 within IBIS's 100 points, and the merge refuses above 0.25; at points the grids share the two are equal).

| pad | worst | where |
|---|---|---|
| sg13g2_IOPadIn | 0.000 | 2.5 V nominal, typ, [GND Clamp] |
| sg13g2_IOPadInOut30mA | 0.027 | 3.3 V nominal, typ, [Pulldown] |
| sg13g2_IOPadOut16mA | 0.027 | 3.3 V nominal, typ, [Pulldown] |
| sg13g2_IOPadOut30mA | 0.027 | 3.3 V nominal, typ, [Pulldown] |
| sg13g2_IOPadOut4mA | 0.020 | 3.3 V nominal, typ, [Pullup] |

## Planted fault: rising and falling waveforms exchanged

InOut30mA at 3.3 V typ, every [Model]: 43 rows out of tolerance; each edge of every load fails on its delay or its slew. Worst: r50gnd_2p pad delay fall +75.20 %; r50gnd_2p pad slew fall 20-80 +71.02 %; lumped_1p pad slew rise 20-80 +49.58 %.

## Planted fault: min and max columns exchanged

Played at each corner on lumped_4p, r50gnd_2p and split220_4p with the I-V check; rows out of tolerance:

- sg13g2_IOPadInOut30mA at 3.3 V, played at min: 17 rows out, worst I-V driver high [Pullup] +171.19 % (limit 0.8751 mA)
- sg13g2_IOPadInOut30mA at 3.3 V, played at max: 17 rows out, worst r50gnd_2p pad delay fall +210.45 % (limit 33.5 ps)
- sg13g2_IOPadOut4mA at 3.3 V, played at min: 15 rows out, worst I-V driver high [Pullup] +171.26 % (limit 0.1168 mA)
- sg13g2_IOPadOut4mA at 3.3 V, played at max: 15 rows out, worst lumped_4p pad slew rise 20-80 +292.97 % (limit 86.5 ps)

## Kit LVS of sg13g2_IOPadInOut30mA (run_lvs.py --run_mode=deep)

Verdict: Netlists don't match. Unmatched: 89 nets, 51 devices, 77 pins (total 217); 12 circuits without counterpart; the schematic reader produced 0 circuits. See KNOWN_GAPS.md for the reason.

## Peer parser (pyibis-ami), not gated

- iovdd 2.5 V: sg13g2_iopadin.ibs: no complaints
- iovdd 2.5 V: sg13g2_iopadinout30ma.ibs: no complaints
- iovdd 2.5 V: sg13g2_iopadout16ma.ibs: no complaints
- iovdd 2.5 V: sg13g2_iopadout30ma.ibs: no complaints
- iovdd 2.5 V: sg13g2_iopadout4ma.ibs: no complaints
- iovdd 3.3 V: sg13g2_iopadin.ibs: no complaints
- iovdd 3.3 V: sg13g2_iopadinout30ma.ibs: no complaints
- iovdd 3.3 V: sg13g2_iopadout16ma.ibs: no complaints
- iovdd 3.3 V: sg13g2_iopadout30ma.ibs: no complaints
- iovdd 3.3 V: sg13g2_iopadout4ma.ibs: no complaints

## Cost

ngspice: 3010 fresh runs (880 cache hits within the run), 4068 CPU s, 4096 s summed wall time; test session 2672 s wall on 2 workers. CI's budget: at most 3800 fresh runs a session (60 minutes on 2 cores, planned by count).

## Every playback, I-V and threshold row

### sg13g2_IOPadIn, iovdd = 2.5 V nominal, typ column

| measure | variant | transistor | model | error | std variant | limit | verdict |
|---|---|---|---|---|---|---|---|
| I-V input [GND Clamp] [POWER Clamp] | - | 0.00338 mA | 0.008133 mA | +140.60 % | - | 0.05 mA | ok |
| receiver Vinl | - | 584.6 mV | 583.7 mV | -0.16 % | - | 2.0 mV | ok |
| receiver Vinh | - | 592.9 mV | 593.9 mV | +0.17 % | - | 2.0 mV | ok |

### sg13g2_IOPadIn, iovdd = 2.5 V nominal, min column

Rows beyond 80% of their limit (all other rows of this corner are within it):

none

### sg13g2_IOPadIn, iovdd = 2.5 V nominal, max column

Rows beyond 80% of their limit (all other rows of this corner are within it):

none

### sg13g2_IOPadIn, iovdd = 3.3 V nominal, typ column

| measure | variant | transistor | model | error | std variant | limit | verdict |
|---|---|---|---|---|---|---|---|
| I-V input [GND Clamp] [POWER Clamp] | - | -0.001983 mA | -0.00587 mA | +196.05 % | - | 0.05 mA | ok |
| receiver Vinl | - | 584.6 mV | 583.7 mV | -0.16 % | - | 2.0 mV | ok |
| receiver Vinh | - | 592.9 mV | 593.9 mV | +0.17 % | - | 2.0 mV | ok |

### sg13g2_IOPadIn, iovdd = 3.3 V nominal, min column

Rows beyond 80% of their limit (all other rows of this corner are within it):

none

### sg13g2_IOPadIn, iovdd = 3.3 V nominal, max column

Rows beyond 80% of their limit (all other rows of this corner are within it):

none

### sg13g2_IOPadInOut30mA, iovdd = 2.5 V nominal, typ column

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
| line50_5p rx delay rise | line | 3488.6 ps | 3488.0 ps | -0.02 % | -0.03 % | 174.4 ps | ok |
| line50_5p rx delay fall | line | 2753.7 ps | 2752.2 ps | -0.06 % | +0.19 % | 137.7 ps | ok |
| line50_5p rx slew rise 20-80 | line | 1679.2 ps | 1636.5 ps | -2.54 % | -2.99 % | 84.0 ps | ok |
| line50_5p rx slew fall 20-80 | line | 1511.8 ps | 1476.6 ps | -2.33 % | -3.07 % | 75.6 ps | ok |
| line50_series22_5p rx delay rise | line | 3535.8 ps | 3529.1 ps | -0.19 % | -0.33 % | 176.8 ps | ok |
| line50_series22_5p rx delay fall | line | 2835.2 ps | 2836.9 ps | +0.06 % | -1.02 % | 141.8 ps | ok |
| line50_series22_5p rx slew rise 20-80 | line | 1879.1 ps | 1828.9 ps | -2.67 % | -3.35 % | 94.0 ps | ok |
| line50_series22_5p rx slew fall 20-80 | line | 1643.4 ps | 1600.3 ps | -2.62 % | -3.54 % | 82.2 ps | ok |
| line50_split100 rx delay rise | term50 | 1995.9 ps | 1995.0 ps | -0.04 % | -0.04 % | 99.8 ps | ok |
| line50_split100 rx delay fall | term50 | 1815.9 ps | 1816.6 ps | +0.04 % | -1.91 % | 90.8 ps | ok |
| line50_split100 rx slew rise 20-80 | term50 | 1221.5 ps | 1217.9 ps | -0.30 % | +4.27 % | 61.1 ps | ok |
| line50_split100 rx slew fall 20-80 | term50 | 769.0 ps | 773.3 ps | +0.56 % | +27.64 % | 38.4 ps | ok |
| line65_1n_2p rx delay rise | line | 3489.8 ps | 3488.4 ps | -0.04 % | -0.16 % | 174.5 ps | ok |
| line65_1n_2p rx delay fall | line | 2841.5 ps | 2844.0 ps | +0.09 % | -1.26 % | 142.1 ps | ok |
| line65_1n_2p rx slew rise 20-80 | line | 1906.4 ps | 1892.1 ps | -0.75 % | -0.97 % | 95.3 ps | ok |
| line65_1n_2p rx slew fall 20-80 | line | 1364.0 ps | 1362.9 ps | -0.08 % | -1.29 % | 68.2 ps | ok |
| lumped_10p pad delay rise | line | 3039.2 ps | 3032.4 ps | -0.22 % | -0.20 % | 152.0 ps | ok |
| lumped_10p pad delay fall | line | 2288.2 ps | 2284.4 ps | -0.17 % | -0.29 % | 114.4 ps | ok |
| lumped_10p pad slew rise 20-80 | line | 1318.7 ps | 1287.0 ps | -2.40 % | -3.16 % | 65.9 ps | ok |
| lumped_10p pad slew fall 20-80 | line | 1285.7 ps | 1255.3 ps | -2.36 % | -5.82 % | 64.3 ps | ok |
| lumped_15p pad delay rise | line | 3466.0 ps | 3454.8 ps | -0.33 % | -0.24 % | 173.3 ps | ok |
| lumped_15p pad delay fall | line | 2628.9 ps | 2621.7 ps | -0.27 % | +0.84 % | 131.4 ps | ok |
| lumped_15p pad slew rise 20-80 | line | 1821.1 ps | 1774.4 ps | -2.57 % | -3.04 % | 91.1 ps | ok |
| lumped_15p pad slew fall 20-80 | line | 1674.3 ps | 1633.9 ps | -2.42 % | -4.13 % | 83.7 ps | ok |
| lumped_1p pad delay rise | light | 1982.7 ps | 1987.0 ps | +0.21 % | +0.05 % | 99.1 ps | ok |
| lumped_1p pad delay fall | light | 1543.0 ps | 1543.6 ps | +0.04 % | -8.86 % | 77.1 ps | ok |
| lumped_1p pad slew rise 20-80 | light | 400.2 ps | 397.8 ps | -0.60 % | -2.13 % | 20.0 ps | ok |
| lumped_1p pad slew fall 20-80 | light | 592.8 ps | 592.3 ps | -0.09 % | -24.04 % | 29.6 ps | ok |
| lumped_4p pad delay rise | line | 2444.3 ps | 2443.8 ps | -0.02 % | -0.14 % | 122.2 ps | ok |
| lumped_4p pad delay fall | line | 1830.4 ps | 1823.3 ps | -0.39 % | -3.83 % | 91.5 ps | ok |
| lumped_4p pad slew rise 20-80 | line | 733.3 ps | 723.3 ps | -1.36 % | -2.67 % | 36.7 ps | ok |
| lumped_4p pad slew fall 20-80 | line | 842.3 ps | 823.3 ps | -2.25 % | -11.74 % | 42.1 ps | ok |
| pulldown220_3p pad delay rise | pulldown | 2400.4 ps | 2399.6 ps | -0.03 % | -0.26 % | 120.0 ps | ok |
| pulldown220_3p pad delay fall | pulldown | 1399.8 ps | 1360.8 ps | -2.78 % | -4.83 % | 70.0 ps | ok |
| pulldown220_3p pad slew rise 20-80 | pulldown | 845.8 ps | 834.3 ps | -1.36 % | -3.45 % | 42.3 ps | ok |
| pulldown220_3p pad slew fall 20-80 | pulldown | 596.8 ps | 589.3 ps | -1.26 % | -1.30 % | 29.8 ps | ok |
| pulldown680_10p pad delay rise | pulldown_weak | 3047.3 ps | 3040.4 ps | -0.23 % | -0.20 % | 152.4 ps | ok |
| pulldown680_10p pad delay fall | pulldown_weak | 2096.5 ps | 2138.5 ps | +2.00 % | -1.03 % | 104.8 ps | ok |
| pulldown680_10p pad slew rise 20-80 | pulldown_weak | 1389.7 ps | 1354.7 ps | -2.52 % | -3.26 % | 69.5 ps | ok |
| pulldown680_10p pad slew fall 20-80 | pulldown_weak | 1147.8 ps | 1151.8 ps | +0.35 % | -1.85 % | 57.4 ps | ok |
| pullup470_3p pad delay rise | pullup | 1935.1 ps | 1912.7 ps | -1.16 % | -1.87 % | 96.8 ps | ok |
| pullup470_3p pad delay fall | pullup | 1788.0 ps | 1789.6 ps | +0.09 % | -4.69 % | 89.4 ps | ok |
| pullup470_3p pad slew rise 20-80 | pullup | 687.8 ps | 695.7 ps | +1.15 % | +6.50 % | 34.4 ps | ok |
| pullup470_3p pad slew fall 20-80 | pullup | 866.1 ps | 860.7 ps | -0.63 % | -12.48 % | 43.3 ps | ok |
| r50gnd_2p pad delay rise | std | 2268.6 ps | 2269.6 ps | +0.05 % | same | 113.4 ps | ok |
| r50gnd_2p pad delay fall | std | 1020.7 ps | 1027.2 ps | +0.63 % | same | 51.0 ps | ok |
| r50gnd_2p pad slew rise 20-80 | std | 964.8 ps | 964.4 ps | -0.04 % | same | 48.2 ps | ok |
| r50gnd_2p pad slew fall 20-80 | std | 605.9 ps | 613.8 ps | +1.29 % | same | 30.3 ps | ok |
| split220_4p pad delay rise | term100 | 1903.2 ps | 1894.7 ps | -0.45 % | -1.07 % | 95.2 ps | ok |
| split220_4p pad delay fall | term100 | 1558.0 ps | 1553.0 ps | -0.32 % | -3.13 % | 77.9 ps | ok |
| split220_4p pad slew rise 20-80 | term100 | 978.5 ps | 979.2 ps | +0.07 % | +6.00 % | 48.9 ps | ok |
| split220_4p pad slew fall 20-80 | term100 | 803.7 ps | 789.6 ps | -1.74 % | +4.86 % | 40.2 ps | ok |
| thevenin_100 term delay rise | term50 | 1525.5 ps | 1528.7 ps | +0.21 % | +0.29 % | 76.3 ps | ok |
| thevenin_100 term delay fall | term50 | 1327.2 ps | 1332.8 ps | +0.42 % | -2.11 % | 66.4 ps | ok |
| thevenin_100 term slew rise 20-80 | term50 | 1059.1 ps | 1054.2 ps | -0.46 % | +6.56 % | 53.0 ps | ok |
| thevenin_100 term slew fall 20-80 | term50 | 757.3 ps | 754.0 ps | -0.43 % | +18.50 % | 37.9 ps | ok |
| I-V driver high [Pullup] | - | 7.085 mA | 7.119 mA | +0.48 % | - | 0.3543 mA | ok |
| I-V driver low [Pulldown] | - | -1.924 mA | -1.934 mA | +0.50 % | - | 0.09621 mA | ok |
| I-V driver off [GND Clamp] [POWER Clamp] | - | -1.746 mA | -1.756 mA | +0.53 % | - | 0.08732 mA | ok |
| receiver Vinl | - | 584.6 mV | 583.7 mV | -0.16 % | - | 2.0 mV | ok |
| receiver Vinh | - | 592.9 mV | 593.9 mV | +0.17 % | - | 2.0 mV | ok |

Worst delay: -2.78 % (pulldown220_3p pad delay fall, pulldown); with the std variant for every load it would be -8.86 % (lumped_1p pad delay fall).

Worst slew: -2.67 % (line50_series22_5p rx slew rise 20-80, line); with the std variant for every load it would be +27.64 % (line50_split100 rx slew fall 20-80).

### sg13g2_IOPadInOut30mA, iovdd = 2.5 V nominal, min column

Rows beyond 80% of their limit (all other rows of this corner are within it):

none

### sg13g2_IOPadInOut30mA, iovdd = 2.5 V nominal, max column

Rows beyond 80% of their limit (all other rows of this corner are within it):

none

### sg13g2_IOPadInOut30mA, iovdd = 3.3 V nominal, typ column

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
| line50_5p rx delay rise | line | 2649.5 ps | 2650.2 ps | +0.03 % | +0.01 % | 132.5 ps | ok |
| line50_5p rx delay fall | line | 2408.6 ps | 2408.5 ps | -0.00 % | +0.19 % | 120.4 ps | ok |
| line50_5p rx slew rise 20-80 | line | 1234.3 ps | 1219.4 ps | -1.21 % | -1.30 % | 61.7 ps | ok |
| line50_5p rx slew fall 20-80 | line | 1208.7 ps | 1194.4 ps | -1.19 % | -1.32 % | 60.4 ps | ok |
| line50_series22_5p rx delay rise | line | 2693.0 ps | 2684.8 ps | -0.30 % | -0.18 % | 134.7 ps | ok |
| line50_series22_5p rx delay fall | line | 2513.0 ps | 2520.7 ps | +0.31 % | -1.28 % | 125.7 ps | ok |
| line50_series22_5p rx slew rise 20-80 | line | 1414.2 ps | 1387.1 ps | -1.92 % | -2.07 % | 70.7 ps | ok |
| line50_series22_5p rx slew fall 20-80 | line | 1306.1 ps | 1285.3 ps | -1.59 % | -1.60 % | 65.3 ps | ok |
| line50_split100 rx delay rise | term50 | 1789.6 ps | 1789.4 ps | -0.01 % | -0.26 % | 89.5 ps | ok |
| line50_split100 rx delay fall | term50 | 1813.1 ps | 1813.9 ps | +0.04 % | -2.06 % | 90.7 ps | ok |
| line50_split100 rx slew rise 20-80 | term50 | 742.6 ps | 740.6 ps | -0.26 % | +13.82 % | 37.1 ps | ok |
| line50_split100 rx slew fall 20-80 | term50 | 634.1 ps | 634.1 ps | -0.00 % | +17.83 % | 31.7 ps | ok |
| line65_1n_2p rx delay rise | line | 2856.8 ps | 2853.1 ps | -0.13 % | -0.09 % | 142.8 ps | ok |
| line65_1n_2p rx delay fall | line | 2629.0 ps | 2627.3 ps | -0.06 % | -1.12 % | 131.4 ps | ok |
| line65_1n_2p rx slew rise 20-80 | line | 763.9 ps | 756.7 ps | -0.94 % | -0.56 % | 38.2 ps | ok |
| line65_1n_2p rx slew fall 20-80 | line | 868.8 ps | 875.4 ps | +0.76 % | -1.46 % | 43.4 ps | ok |
| lumped_10p pad delay rise | line | 2392.3 ps | 2392.2 ps | -0.00 % | +0.08 % | 119.6 ps | ok |
| lumped_10p pad delay fall | line | 2063.3 ps | 2062.4 ps | -0.04 % | +0.42 % | 103.2 ps | ok |
| lumped_10p pad slew rise 20-80 | line | 1015.4 ps | 994.0 ps | -2.11 % | -2.45 % | 50.8 ps | ok |
| lumped_10p pad slew fall 20-80 | line | 1066.0 ps | 1046.5 ps | -1.83 % | -5.28 % | 53.3 ps | ok |
| lumped_15p pad delay rise | line | 2710.8 ps | 2711.8 ps | +0.04 % | +0.04 % | 135.5 ps | ok |
| lumped_15p pad delay fall | line | 2336.1 ps | 2333.0 ps | -0.13 % | +1.46 % | 116.8 ps | ok |
| lumped_15p pad slew rise 20-80 | line | 1383.5 ps | 1350.6 ps | -2.38 % | -2.57 % | 69.2 ps | ok |
| lumped_15p pad slew fall 20-80 | line | 1369.2 ps | 1340.7 ps | -2.08 % | -3.82 % | 68.5 ps | ok |
| lumped_1p pad delay rise | light | 1577.0 ps | 1583.5 ps | +0.41 % | +0.07 % | 78.9 ps | ok |
| lumped_1p pad delay fall | light | 1464.7 ps | 1465.3 ps | +0.04 % | -7.40 % | 73.2 ps | ok |
| lumped_1p pad slew rise 20-80 | light | 309.6 ps | 312.1 ps | +0.81 % | +1.21 % | 15.5 ps | ok |
| lumped_1p pad slew fall 20-80 | light | 524.8 ps | 524.4 ps | -0.09 % | -22.85 % | 26.2 ps | ok |
| lumped_4p pad delay rise | line | 1936.1 ps | 1934.0 ps | -0.11 % | +0.12 % | 96.8 ps | ok |
| lumped_4p pad delay fall | line | 1694.8 ps | 1689.8 ps | -0.30 % | -2.89 % | 84.7 ps | ok |
| lumped_4p pad slew rise 20-80 | line | 579.4 ps | 569.5 ps | -1.72 % | -1.40 % | 29.0 ps | ok |
| lumped_4p pad slew fall 20-80 | line | 719.1 ps | 708.8 ps | -1.43 % | -10.60 % | 36.0 ps | ok |
| pulldown220_3p pad delay rise | pulldown | 1892.3 ps | 1896.8 ps | +0.24 % | -0.01 % | 94.6 ps | ok |
| pulldown220_3p pad delay fall | pulldown | 1393.6 ps | 1367.1 ps | -1.90 % | -4.12 % | 69.7 ps | ok |
| pulldown220_3p pad slew rise 20-80 | pulldown | 628.6 ps | 625.6 ps | -0.47 % | -1.74 % | 31.4 ps | ok |
| pulldown220_3p pad slew fall 20-80 | pulldown | 529.7 ps | 521.7 ps | -1.50 % | -2.84 % | 26.5 ps | ok |
| pulldown680_10p pad delay rise | pulldown_weak | 2395.9 ps | 2396.2 ps | +0.01 % | +0.08 % | 119.8 ps | ok |
| pulldown680_10p pad delay fall | pulldown_weak | 1938.4 ps | 1972.9 ps | +1.78 % | -0.21 % | 96.9 ps | ok |
| pulldown680_10p pad slew rise 20-80 | pulldown_weak | 1050.8 ps | 1027.8 ps | -2.18 % | -2.52 % | 52.5 ps | ok |
| pulldown680_10p pad slew fall 20-80 | pulldown_weak | 973.5 ps | 979.7 ps | +0.63 % | -1.83 % | 48.7 ps | ok |
| pullup470_3p pad delay rise | pullup | 1617.4 ps | 1602.1 ps | -0.94 % | -1.53 % | 80.9 ps | ok |
| pullup470_3p pad delay fall | pullup | 1656.3 ps | 1657.2 ps | +0.05 % | -3.67 % | 82.8 ps | ok |
| pullup470_3p pad slew rise 20-80 | pullup | 512.0 ps | 514.2 ps | +0.43 % | +7.17 % | 25.6 ps | ok |
| pullup470_3p pad slew fall 20-80 | pullup | 726.6 ps | 724.2 ps | -0.34 % | -11.20 % | 36.3 ps | ok |
| r50gnd_2p pad delay rise | std | 1857.0 ps | 1858.7 ps | +0.09 % | same | 92.8 ps | ok |
| r50gnd_2p pad delay fall | std | 1060.9 ps | 1066.4 ps | +0.52 % | same | 53.0 ps | ok |
| r50gnd_2p pad slew rise 20-80 | std | 815.8 ps | 814.1 ps | -0.21 % | same | 40.8 ps | ok |
| r50gnd_2p pad slew fall 20-80 | std | 476.0 ps | 485.6 ps | +2.01 % | same | 23.8 ps | ok |
| split220_4p pad delay rise | term100 | 1599.2 ps | 1589.7 ps | -0.59 % | -1.05 % | 80.0 ps | ok |
| split220_4p pad delay fall | term100 | 1510.5 ps | 1508.9 ps | -0.11 % | -2.63 % | 75.5 ps | ok |
| split220_4p pad slew rise 20-80 | term100 | 697.6 ps | 695.6 ps | -0.28 % | +7.82 % | 34.9 ps | ok |
| split220_4p pad slew fall 20-80 | term100 | 687.0 ps | 679.8 ps | -1.04 % | +3.44 % | 34.3 ps | ok |
| thevenin_100 term delay rise | term50 | 1312.2 ps | 1315.6 ps | +0.26 % | -0.03 % | 65.6 ps | ok |
| thevenin_100 term delay fall | term50 | 1319.7 ps | 1324.7 ps | +0.38 % | -2.33 % | 66.0 ps | ok |
| thevenin_100 term slew rise 20-80 | term50 | 733.3 ps | 727.5 ps | -0.79 % | +10.81 % | 36.7 ps | ok |
| thevenin_100 term slew fall 20-80 | term50 | 636.5 ps | 632.4 ps | -0.65 % | +16.73 % | 31.8 ps | ok |
| I-V driver high [Pullup] | - | 8.313 mA | 8.355 mA | +0.50 % | - | 0.4157 mA | ok |
| I-V driver low [Pulldown] | - | 19.16 mA | 19.06 mA | -0.50 % | - | 0.9578 mA | ok |
| I-V driver off [GND Clamp] [POWER Clamp] | - | -1.746 mA | -1.756 mA | +0.53 % | - | 0.08732 mA | ok |
| receiver Vinl | - | 584.6 mV | 583.7 mV | -0.16 % | - | 2.0 mV | ok |
| receiver Vinh | - | 592.9 mV | 593.9 mV | +0.17 % | - | 2.0 mV | ok |

Worst delay: -1.90 % (pulldown220_3p pad delay fall, pulldown); with the std variant for every load it would be -7.40 % (lumped_1p pad delay fall).

Worst slew: -2.38 % (lumped_15p pad slew rise 20-80, line); with the std variant for every load it would be -22.85 % (lumped_1p pad slew fall 20-80).

### sg13g2_IOPadInOut30mA, iovdd = 3.3 V nominal, min column

Rows beyond 80% of their limit (all other rows of this corner are within it):

none

### sg13g2_IOPadInOut30mA, iovdd = 3.3 V nominal, max column

Rows beyond 80% of their limit (all other rows of this corner are within it):

none

### sg13g2_IOPadOut16mA, iovdd = 2.5 V nominal, typ column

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
| line50_5p rx delay rise | line | 3762.8 ps | 3746.8 ps | -0.43 % | -0.47 % | 188.1 ps | ok |
| line50_5p rx delay fall | line | 2985.9 ps | 2970.2 ps | -0.53 % | -0.52 % | 149.3 ps | ok |
| line50_5p rx slew rise 20-80 | line | 3072.0 ps | 2996.6 ps | -2.46 % | -2.45 % | 153.6 ps | ok |
| line50_5p rx slew fall 20-80 | line | 2735.9 ps | 2705.4 ps | -1.12 % | -1.15 % | 136.8 ps | ok |
| line50_series22_5p rx delay rise | line | 3792.4 ps | 3776.7 ps | -0.41 % | -0.54 % | 189.6 ps | ok |
| line50_series22_5p rx delay fall | line | 3049.2 ps | 3028.5 ps | -0.68 % | -1.17 % | 152.5 ps | ok |
| line50_series22_5p rx slew rise 20-80 | line | 3410.8 ps | 3370.9 ps | -1.17 % | -1.29 % | 170.5 ps | ok |
| line50_series22_5p rx slew fall 20-80 | line | 2833.8 ps | 2800.4 ps | -1.18 % | -1.14 % | 141.7 ps | ok |
| line50_split100 rx delay rise | term50 | 1696.0 ps | 1695.3 ps | -0.04 % | +0.85 % | 84.8 ps | ok |
| line50_split100 rx delay fall | term50 | 1376.0 ps | 1376.1 ps | +0.01 % | -0.56 % | 68.8 ps | ok |
| line50_split100 rx slew rise 20-80 | term50 | 715.2 ps | 715.1 ps | -0.02 % | +6.62 % | 35.8 ps | ok |
| line50_split100 rx slew fall 20-80 | term50 | 442.5 ps | 442.6 ps | +0.03 % | +17.03 % | 22.1 ps | ok |
| line65_1n_2p rx delay rise | line | 4650.0 ps | 4642.0 ps | -0.17 % | -0.16 % | 232.5 ps | ok |
| line65_1n_2p rx delay fall | line | 3875.3 ps | 3876.7 ps | +0.04 % | +0.05 % | 193.8 ps | ok |
| line65_1n_2p rx slew rise 20-80 | line | 3136.3 ps | 3059.2 ps | -2.46 % | -2.84 % | 156.8 ps | ok |
| line65_1n_2p rx slew fall 20-80 | line | 2668.1 ps | 2640.3 ps | -1.04 % | -1.46 % | 133.4 ps | ok |
| lumped_10p pad delay rise | line | 3122.1 ps | 3108.7 ps | -0.43 % | -0.51 % | 156.1 ps | ok |
| lumped_10p pad delay fall | line | 2291.4 ps | 2286.2 ps | -0.23 % | +0.37 % | 114.6 ps | ok |
| lumped_10p pad slew rise 20-80 | line | 2127.6 ps | 2083.2 ps | -2.09 % | -2.25 % | 106.4 ps | ok |
| lumped_10p pad slew fall 20-80 | line | 1858.7 ps | 1827.4 ps | -1.69 % | -1.97 % | 92.9 ps | ok |
| lumped_15p pad delay rise | line | 3867.0 ps | 3846.7 ps | -0.53 % | -0.50 % | 193.4 ps | ok |
| lumped_15p pad delay fall | line | 2933.7 ps | 2928.8 ps | -0.17 % | +0.74 % | 146.7 ps | ok |
| lumped_15p pad slew rise 20-80 | line | 3136.5 ps | 3086.9 ps | -1.58 % | -1.59 % | 156.8 ps | ok |
| lumped_15p pad slew fall 20-80 | line | 2731.4 ps | 2697.5 ps | -1.24 % | -1.31 % | 136.6 ps | ok |
| lumped_1p pad delay rise | light | 1675.6 ps | 1678.3 ps | +0.16 % | +0.27 % | 83.8 ps | ok |
| lumped_1p pad delay fall | light | 1124.5 ps | 1124.5 ps | -0.00 % | -5.93 % | 56.2 ps | ok |
| lumped_1p pad slew rise 20-80 | light | 389.6 ps | 393.6 ps | +1.04 % | -3.30 % | 19.5 ps | ok |
| lumped_1p pad slew fall 20-80 | light | 453.0 ps | 452.9 ps | -0.01 % | -15.11 % | 22.6 ps | ok |
| lumped_4p pad delay rise | line | 2212.6 ps | 2212.5 ps | -0.01 % | -0.30 % | 110.6 ps | ok |
| lumped_4p pad delay fall | line | 1540.2 ps | 1535.8 ps | -0.29 % | -1.54 % | 77.0 ps | ok |
| lumped_4p pad slew rise 20-80 | line | 944.8 ps | 922.1 ps | -2.40 % | -3.60 % | 47.2 ps | ok |
| lumped_4p pad slew fall 20-80 | line | 876.3 ps | 860.3 ps | -1.83 % | -4.57 % | 43.8 ps | ok |
| pulldown220_3p pad delay rise | pulldown | 1997.9 ps | 1995.7 ps | -0.11 % | -0.20 % | 99.9 ps | ok |
| pulldown220_3p pad delay fall | pulldown | 995.7 ps | 1008.2 ps | +1.25 % | -0.58 % | 49.8 ps | ok |
| pulldown220_3p pad slew rise 20-80 | pulldown | 897.7 ps | 878.9 ps | -2.10 % | -3.59 % | 44.9 ps | ok |
| pulldown220_3p pad slew fall 20-80 | pulldown | 467.4 ps | 460.0 ps | -1.59 % | +3.86 % | 23.4 ps | ok |
| pulldown680_10p pad delay rise | pulldown_weak | 3088.4 ps | 3092.5 ps | +0.13 % | -0.51 % | 154.4 ps | ok |
| pulldown680_10p pad delay fall | pulldown_weak | 1886.2 ps | 1879.1 ps | -0.37 % | -0.48 % | 94.3 ps | ok |
| pulldown680_10p pad slew rise 20-80 | pulldown_weak | 2291.3 ps | 2266.1 ps | -1.10 % | -2.20 % | 114.6 ps | ok |
| pulldown680_10p pad slew fall 20-80 | pulldown_weak | 1457.9 ps | 1446.1 ps | -0.81 % | -0.83 % | 72.9 ps | ok |
| pullup470_3p pad delay rise | pullup | 1621.2 ps | 1606.0 ps | -0.94 % | -0.80 % | 81.1 ps | ok |
| pullup470_3p pad delay fall | pullup | 1431.9 ps | 1429.9 ps | -0.13 % | -2.30 % | 71.6 ps | ok |
| pullup470_3p pad slew rise 20-80 | pullup | 686.6 ps | 688.0 ps | +0.20 % | +2.23 % | 34.3 ps | ok |
| pullup470_3p pad slew fall 20-80 | pullup | 851.4 ps | 843.7 ps | -0.90 % | -5.90 % | 42.6 ps | ok |
| r50gnd_2p pad delay rise | std | 1647.4 ps | 1647.1 ps | -0.02 % | same | 82.4 ps | ok |
| r50gnd_2p pad delay fall | std | 751.3 ps | 758.8 ps | +1.00 % | same | 37.6 ps | ok |
| r50gnd_2p pad slew rise 20-80 | std | 546.0 ps | 546.5 ps | +0.08 % | same | 27.3 ps | ok |
| r50gnd_2p pad slew fall 20-80 | std | 405.8 ps | 412.7 ps | +1.70 % | same | 20.3 ps | ok |
| split220_4p pad delay rise | term100 | 1554.8 ps | 1550.2 ps | -0.29 % | -0.02 % | 77.7 ps | ok |
| split220_4p pad delay fall | term100 | 1130.8 ps | 1130.1 ps | -0.06 % | -0.55 % | 56.5 ps | ok |
| split220_4p pad slew rise 20-80 | term100 | 829.3 ps | 830.0 ps | +0.08 % | +2.55 % | 41.5 ps | ok |
| split220_4p pad slew fall 20-80 | term100 | 644.4 ps | 642.7 ps | -0.26 % | +6.79 % | 32.2 ps | ok |
| thevenin_100 term delay rise | term50 | 1226.9 ps | 1228.3 ps | +0.12 % | +1.26 % | 61.3 ps | ok |
| thevenin_100 term delay fall | term50 | 892.5 ps | 895.4 ps | +0.32 % | -0.42 % | 44.6 ps | ok |
| thevenin_100 term slew rise 20-80 | term50 | 710.2 ps | 708.9 ps | -0.19 % | +5.28 % | 35.5 ps | ok |
| thevenin_100 term slew fall 20-80 | term50 | 453.9 ps | 453.9 ps | +0.00 % | +16.97 % | 22.7 ps | ok |
| I-V driver high [Pullup] | - | 1.453 mA | 1.46 mA | +0.49 % | - | 0.07265 mA | ok |
| I-V driver low [Pulldown] | - | 2.152 mA | 2.143 mA | -0.42 % | - | 0.1076 mA | ok |
| I-V driver off [GND Clamp] [POWER Clamp] | - | -1.01 mA | -1.015 mA | +0.46 % | - | 0.05052 mA | ok |

Worst delay: +1.25 % (pulldown220_3p pad delay fall, pulldown); with the std variant for every load it would be -5.93 % (lumped_1p pad delay fall).

Worst slew: -2.46 % (line65_1n_2p rx slew rise 20-80, line); with the std variant for every load it would be +17.03 % (line50_split100 rx slew fall 20-80).

### sg13g2_IOPadOut16mA, iovdd = 2.5 V nominal, min column

Rows beyond 80% of their limit (all other rows of this corner are within it):

none

### sg13g2_IOPadOut16mA, iovdd = 2.5 V nominal, max column

Rows beyond 80% of their limit (all other rows of this corner are within it):

Rule's choices:

- r50gnd_2p: variant std (R_th 50 Ohm to 0 V, |Z| 40.7 Ohm around 890 MHz)

| measure | variant | transistor | model | error | std variant | limit | verdict |
|---|---|---|---|---|---|---|---|
| r50gnd_2p pad slew fall 20-80 | std | 269.7 ps | 280.6 ps | +4.03 % | same | 13.5 ps | ok |

### sg13g2_IOPadOut16mA, iovdd = 3.3 V nominal, typ column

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
| line50_5p rx delay rise | line | 3085.6 ps | 3079.2 ps | -0.21 % | -0.24 % | 154.3 ps | ok |
| line50_5p rx delay fall | line | 2761.6 ps | 2754.8 ps | -0.25 % | -0.22 % | 138.1 ps | ok |
| line50_5p rx slew rise 20-80 | line | 2383.4 ps | 2369.6 ps | -0.58 % | -0.60 % | 119.2 ps | ok |
| line50_5p rx slew fall 20-80 | line | 2188.9 ps | 2196.2 ps | +0.33 % | +0.39 % | 109.4 ps | ok |
| line50_series22_5p rx delay rise | line | 3119.1 ps | 3111.5 ps | -0.24 % | -0.27 % | 156.0 ps | ok |
| line50_series22_5p rx delay fall | line | 2815.6 ps | 2803.7 ps | -0.42 % | -0.65 % | 140.8 ps | ok |
| line50_series22_5p rx slew rise 20-80 | line | 2593.8 ps | 2568.1 ps | -0.99 % | -0.99 % | 129.7 ps | ok |
| line50_series22_5p rx slew fall 20-80 | line | 2392.2 ps | 2386.9 ps | -0.22 % | +0.19 % | 119.6 ps | ok |
| line50_split100 rx delay rise | term50 | 1513.9 ps | 1513.8 ps | -0.01 % | +0.55 % | 75.7 ps | ok |
| line50_split100 rx delay fall | term50 | 1443.3 ps | 1443.4 ps | +0.01 % | -0.86 % | 72.2 ps | ok |
| line50_split100 rx slew rise 20-80 | term50 | 517.2 ps | 517.2 ps | +0.01 % | +8.20 % | 25.9 ps | ok |
| line50_split100 rx slew fall 20-80 | term50 | 380.8 ps | 380.9 ps | +0.03 % | +18.06 % | 19.0 ps | ok |
| line65_1n_2p rx delay rise | line | 2699.7 ps | 2701.9 ps | +0.08 % | -0.12 % | 135.0 ps | ok |
| line65_1n_2p rx delay fall | line | 2472.2 ps | 2477.1 ps | +0.20 % | -0.44 % | 123.6 ps | ok |
| line65_1n_2p rx slew rise 20-80 | line | 2369.7 ps | 2341.7 ps | -1.18 % | -1.20 % | 118.5 ps | ok |
| line65_1n_2p rx slew fall 20-80 | line | 2337.4 ps | 2316.0 ps | -0.92 % | -0.99 % | 116.9 ps | ok |
| lumped_10p pad delay rise | line | 2397.6 ps | 2388.7 ps | -0.37 % | -0.38 % | 119.9 ps | ok |
| lumped_10p pad delay fall | line | 2053.5 ps | 2053.4 ps | -0.01 % | +0.89 % | 102.7 ps | ok |
| lumped_10p pad slew rise 20-80 | line | 1589.3 ps | 1555.7 ps | -2.11 % | -2.29 % | 79.5 ps | ok |
| lumped_10p pad slew fall 20-80 | line | 1494.7 ps | 1476.0 ps | -1.25 % | -1.60 % | 74.7 ps | ok |
| lumped_15p pad delay rise | line | 2938.5 ps | 2924.0 ps | -0.49 % | -0.42 % | 146.9 ps | ok |
| lumped_15p pad delay fall | line | 2566.3 ps | 2567.5 ps | +0.05 % | +1.22 % | 128.3 ps | ok |
| lumped_15p pad slew rise 20-80 | line | 2337.2 ps | 2299.0 ps | -1.64 % | -1.69 % | 116.9 ps | ok |
| lumped_15p pad slew fall 20-80 | line | 2193.7 ps | 2174.5 ps | -0.88 % | -0.98 % | 109.7 ps | ok |
| lumped_1p pad delay rise | light | 1323.7 ps | 1322.8 ps | -0.07 % | +0.41 % | 66.2 ps | ok |
| lumped_1p pad delay fall | light | 1122.8 ps | 1123.0 ps | +0.01 % | -4.77 % | 56.1 ps | ok |
| lumped_1p pad slew rise 20-80 | light | 307.7 ps | 306.8 ps | -0.29 % | -1.68 % | 15.4 ps | ok |
| lumped_1p pad slew fall 20-80 | light | 385.8 ps | 385.8 ps | -0.00 % | -14.03 % | 19.3 ps | ok |
| lumped_4p pad delay rise | line | 1732.2 ps | 1732.8 ps | +0.03 % | -0.11 % | 86.6 ps | ok |
| lumped_4p pad delay fall | line | 1456.3 ps | 1454.8 ps | -0.10 % | -0.85 % | 72.8 ps | ok |
| lumped_4p pad slew rise 20-80 | line | 719.0 ps | 703.9 ps | -2.10 % | -3.22 % | 35.9 ps | ok |
| lumped_4p pad slew fall 20-80 | line | 716.9 ps | 708.7 ps | -1.14 % | -3.99 % | 35.8 ps | ok |
| pulldown220_3p pad delay rise | pulldown | 1597.4 ps | 1598.0 ps | +0.04 % | -0.04 % | 79.9 ps | ok |
| pulldown220_3p pad delay fall | pulldown | 1063.4 ps | 1072.0 ps | +0.81 % | -1.25 % | 53.2 ps | ok |
| pulldown220_3p pad slew rise 20-80 | pulldown | 676.0 ps | 664.5 ps | -1.70 % | -3.12 % | 33.8 ps | ok |
| pulldown220_3p pad slew fall 20-80 | pulldown | 412.0 ps | 404.9 ps | -1.71 % | +4.77 % | 20.6 ps | ok |
| pulldown680_10p pad delay rise | pulldown_weak | 2371.9 ps | 2377.5 ps | +0.24 % | -0.38 % | 118.6 ps | ok |
| pulldown680_10p pad delay fall | pulldown_weak | 1786.4 ps | 1787.1 ps | +0.04 % | -0.10 % | 89.3 ps | ok |
| pulldown680_10p pad slew rise 20-80 | pulldown_weak | 1654.2 ps | 1633.2 ps | -1.27 % | -2.32 % | 82.7 ps | ok |
| pulldown680_10p pad slew fall 20-80 | pulldown_weak | 1227.1 ps | 1220.9 ps | -0.51 % | -0.51 % | 61.4 ps | ok |
| pullup470_3p pad delay rise | pullup | 1353.3 ps | 1340.9 ps | -0.91 % | -0.85 % | 67.7 ps | ok |
| pullup470_3p pad delay fall | pullup | 1369.4 ps | 1368.5 ps | -0.06 % | -1.50 % | 68.5 ps | ok |
| pullup470_3p pad slew rise 20-80 | pullup | 533.3 ps | 534.3 ps | +0.18 % | +2.54 % | 26.7 ps | ok |
| pullup470_3p pad slew fall 20-80 | pullup | 681.2 ps | 677.5 ps | -0.55 % | -5.11 % | 34.1 ps | ok |
| r50gnd_2p pad delay rise | std | 1352.3 ps | 1352.9 ps | +0.04 % | same | 67.6 ps | ok |
| r50gnd_2p pad delay fall | std | 826.3 ps | 833.3 ps | +0.84 % | same | 41.3 ps | ok |
| r50gnd_2p pad slew rise 20-80 | std | 475.2 ps | 474.9 ps | -0.06 % | same | 23.8 ps | ok |
| r50gnd_2p pad slew fall 20-80 | std | 334.5 ps | 344.0 ps | +2.83 % | same | 16.7 ps | ok |
| split220_4p pad delay rise | term100 | 1307.3 ps | 1301.6 ps | -0.43 % | -0.20 % | 65.4 ps | ok |
| split220_4p pad delay fall | term100 | 1168.6 ps | 1169.2 ps | +0.05 % | -0.68 % | 58.4 ps | ok |
| split220_4p pad slew rise 20-80 | term100 | 639.4 ps | 639.8 ps | +0.06 % | +3.05 % | 32.0 ps | ok |
| split220_4p pad slew fall 20-80 | term100 | 558.9 ps | 563.0 ps | +0.73 % | +6.82 % | 27.9 ps | ok |
| thevenin_100 term delay rise | term50 | 1039.3 ps | 1040.8 ps | +0.15 % | +0.91 % | 52.0 ps | ok |
| thevenin_100 term delay fall | term50 | 957.0 ps | 959.9 ps | +0.30 % | -0.88 % | 47.9 ps | ok |
| thevenin_100 term slew rise 20-80 | term50 | 528.5 ps | 526.1 ps | -0.47 % | +7.43 % | 26.4 ps | ok |
| thevenin_100 term slew fall 20-80 | term50 | 391.3 ps | 390.7 ps | -0.17 % | +18.00 % | 19.6 ps | ok |
| I-V driver high [Pullup] | - | -3.926 mA | -3.907 mA | -0.48 % | - | 0.1963 mA | ok |
| I-V driver low [Pulldown] | - | 11.37 mA | 11.32 mA | -0.43 % | - | 0.5686 mA | ok |
| I-V driver off [GND Clamp] [POWER Clamp] | - | -1.952 mA | -1.962 mA | +0.49 % | - | 0.09761 mA | ok |

Worst delay: -0.91 % (pullup470_3p pad delay rise, pullup); with the std variant for every load it would be -4.77 % (lumped_1p pad delay fall).

Worst slew: +2.83 % (r50gnd_2p pad slew fall 20-80, std); with the std variant for every load it would be +18.06 % (line50_split100 rx slew fall 20-80).

### sg13g2_IOPadOut16mA, iovdd = 3.3 V nominal, min column

Rows beyond 80% of their limit (all other rows of this corner are within it):

none

### sg13g2_IOPadOut16mA, iovdd = 3.3 V nominal, max column

Rows beyond 80% of their limit (all other rows of this corner are within it):

Rule's choices:

- r50gnd_2p: variant std (R_th 50 Ohm to 0 V, |Z| 39.2 Ohm around 994 MHz)

| measure | variant | transistor | model | error | std variant | limit | verdict |
|---|---|---|---|---|---|---|---|
| r50gnd_2p pad slew fall 20-80 | std | 225.6 ps | 238.4 ps | +5.67 % | same | 11.3 ps | known gap (recorded +5.67 %) |

### sg13g2_IOPadOut30mA, iovdd = 2.5 V nominal, typ column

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
| line50_5p rx delay rise | line | 3432.5 ps | 3431.7 ps | -0.02 % | -0.04 % | 171.6 ps | ok |
| line50_5p rx delay fall | line | 2680.0 ps | 2677.5 ps | -0.09 % | +0.11 % | 134.0 ps | ok |
| line50_5p rx slew rise 20-80 | line | 1677.1 ps | 1634.5 ps | -2.54 % | -2.99 % | 83.9 ps | ok |
| line50_5p rx slew fall 20-80 | line | 1523.5 ps | 1489.1 ps | -2.26 % | -3.13 % | 76.2 ps | ok |
| line50_series22_5p rx delay rise | line | 3479.2 ps | 3473.1 ps | -0.18 % | -0.32 % | 174.0 ps | ok |
| line50_series22_5p rx delay fall | line | 2762.6 ps | 2763.4 ps | +0.03 % | -1.13 % | 138.1 ps | ok |
| line50_series22_5p rx slew rise 20-80 | line | 1877.7 ps | 1827.3 ps | -2.68 % | -3.37 % | 93.9 ps | ok |
| line50_series22_5p rx slew fall 20-80 | line | 1657.1 ps | 1614.8 ps | -2.56 % | -3.61 % | 82.9 ps | ok |
| line50_split100 rx delay rise | term50 | 1951.4 ps | 1950.4 ps | -0.05 % | -0.10 % | 97.6 ps | ok |
| line50_split100 rx delay fall | term50 | 1736.9 ps | 1736.9 ps | +0.00 % | -2.09 % | 86.8 ps | ok |
| line50_split100 rx slew rise 20-80 | term50 | 1206.1 ps | 1202.2 ps | -0.32 % | +4.50 % | 60.3 ps | ok |
| line50_split100 rx slew fall 20-80 | term50 | 789.2 ps | 797.6 ps | +1.07 % | +29.16 % | 39.5 ps | ok |
| line65_1n_2p rx delay rise | line | 3432.8 ps | 3431.3 ps | -0.04 % | -0.16 % | 171.6 ps | ok |
| line65_1n_2p rx delay fall | line | 2768.5 ps | 2770.5 ps | +0.07 % | -1.40 % | 138.4 ps | ok |
| line65_1n_2p rx slew rise 20-80 | line | 1907.0 ps | 1893.9 ps | -0.69 % | -0.91 % | 95.4 ps | ok |
| line65_1n_2p rx slew fall 20-80 | line | 1406.4 ps | 1406.3 ps | -0.01 % | -1.26 % | 70.3 ps | ok |
| lumped_10p pad delay rise | line | 2981.8 ps | 2975.2 ps | -0.22 % | -0.19 % | 149.1 ps | ok |
| lumped_10p pad delay fall | line | 2208.3 ps | 2203.7 ps | -0.21 % | -0.53 % | 110.4 ps | ok |
| lumped_10p pad slew rise 20-80 | line | 1317.0 ps | 1285.5 ps | -2.39 % | -3.15 % | 65.8 ps | ok |
| lumped_10p pad slew fall 20-80 | line | 1304.0 ps | 1275.3 ps | -2.20 % | -5.87 % | 65.2 ps | ok |
| lumped_15p pad delay rise | line | 3408.6 ps | 3397.7 ps | -0.32 % | -0.23 % | 170.4 ps | ok |
| lumped_15p pad delay fall | line | 2548.7 ps | 2540.5 ps | -0.32 % | +0.72 % | 127.4 ps | ok |
| lumped_15p pad slew rise 20-80 | line | 1819.3 ps | 1772.9 ps | -2.55 % | -3.03 % | 91.0 ps | ok |
| lumped_15p pad slew fall 20-80 | line | 1688.1 ps | 1649.6 ps | -2.28 % | -4.11 % | 84.4 ps | ok |
| lumped_1p pad delay rise | light | 1924.7 ps | 1928.6 ps | +0.20 % | +0.03 % | 96.2 ps | ok |
| lumped_1p pad delay fall | light | 1463.0 ps | 1463.0 ps | +0.00 % | -9.84 % | 73.1 ps | ok |
| lumped_1p pad slew rise 20-80 | light | 396.4 ps | 394.4 ps | -0.52 % | -1.95 % | 19.8 ps | ok |
| lumped_1p pad slew fall 20-80 | light | 616.8 ps | 616.8 ps | -0.00 % | -25.14 % | 30.8 ps | ok |
| lumped_4p pad delay rise | line | 2386.7 ps | 2386.0 ps | -0.03 % | -0.13 % | 119.3 ps | ok |
| lumped_4p pad delay fall | line | 1750.1 ps | 1741.9 ps | -0.47 % | -4.42 % | 87.5 ps | ok |
| lumped_4p pad slew rise 20-80 | line | 731.3 ps | 721.6 ps | -1.33 % | -2.66 % | 36.6 ps | ok |
| lumped_4p pad slew fall 20-80 | line | 864.2 ps | 845.1 ps | -2.21 % | -12.20 % | 43.2 ps | ok |
| pulldown220_3p pad delay rise | pulldown | 2342.9 ps | 2342.0 ps | -0.04 % | -0.27 % | 117.1 ps | ok |
| pulldown220_3p pad delay fall | pulldown | 1318.6 ps | 1279.1 ps | -3.00 % | -5.19 % | 65.9 ps | ok |
| pulldown220_3p pad slew rise 20-80 | pulldown | 843.6 ps | 832.2 ps | -1.35 % | -3.42 % | 42.2 ps | ok |
| pulldown220_3p pad slew fall 20-80 | pulldown | 609.8 ps | 595.6 ps | -2.33 % | -2.65 % | 30.5 ps | ok |
| pulldown680_10p pad delay rise | pulldown_weak | 2990.0 ps | 2983.2 ps | -0.23 % | -0.19 % | 149.5 ps | ok |
| pulldown680_10p pad delay fall | pulldown_weak | 2016.6 ps | 2057.6 ps | +2.03 % | -1.20 % | 100.8 ps | ok |
| pulldown680_10p pad slew rise 20-80 | pulldown_weak | 1387.9 ps | 1353.1 ps | -2.51 % | -3.25 % | 69.4 ps | ok |
| pulldown680_10p pad slew fall 20-80 | pulldown_weak | 1163.9 ps | 1168.2 ps | +0.37 % | -2.05 % | 58.2 ps | ok |
| pullup470_3p pad delay rise | pullup | 1884.3 ps | 1862.1 ps | -1.18 % | -1.91 % | 94.2 ps | ok |
| pullup470_3p pad delay fall | pullup | 1709.7 ps | 1710.5 ps | +0.05 % | -5.35 % | 85.5 ps | ok |
| pullup470_3p pad slew rise 20-80 | pullup | 678.5 ps | 686.0 ps | +1.11 % | +6.48 % | 33.9 ps | ok |
| pullup470_3p pad slew fall 20-80 | pullup | 892.0 ps | 886.5 ps | -0.62 % | -12.88 % | 44.6 ps | ok |
| r50gnd_2p pad delay rise | std | 2211.8 ps | 2212.9 ps | +0.05 % | same | 110.6 ps | ok |
| r50gnd_2p pad delay fall | std | 947.6 ps | 953.9 ps | +0.66 % | same | 47.4 ps | ok |
| r50gnd_2p pad slew rise 20-80 | std | 963.9 ps | 963.4 ps | -0.06 % | same | 48.2 ps | ok |
| r50gnd_2p pad slew fall 20-80 | std | 613.0 ps | 620.2 ps | +1.17 % | same | 30.7 ps | ok |
| split220_4p pad delay rise | term100 | 1852.5 ps | 1844.3 ps | -0.44 % | -1.10 % | 92.6 ps | ok |
| split220_4p pad delay fall | term100 | 1478.2 ps | 1471.9 ps | -0.43 % | -3.47 % | 73.9 ps | ok |
| split220_4p pad slew rise 20-80 | term100 | 964.8 ps | 965.3 ps | +0.05 % | +6.02 % | 48.2 ps | ok |
| split220_4p pad slew fall 20-80 | term100 | 822.5 ps | 805.8 ps | -2.02 % | +4.06 % | 41.1 ps | ok |
| thevenin_100 term delay rise | term50 | 1480.2 ps | 1483.2 ps | +0.20 % | +0.23 % | 74.0 ps | ok |
| thevenin_100 term delay fall | term50 | 1247.8 ps | 1252.8 ps | +0.40 % | -2.37 % | 62.4 ps | ok |
| thevenin_100 term slew rise 20-80 | term50 | 1041.9 ps | 1036.7 ps | -0.50 % | +6.65 % | 52.1 ps | ok |
| thevenin_100 term slew fall 20-80 | term50 | 773.7 ps | 771.7 ps | -0.26 % | +18.19 % | 38.7 ps | ok |
| I-V driver high [Pullup] | - | 7.085 mA | 7.119 mA | +0.48 % | - | 0.3543 mA | ok |
| I-V driver low [Pulldown] | - | -1.924 mA | -1.934 mA | +0.50 % | - | 0.09621 mA | ok |
| I-V driver off [GND Clamp] [POWER Clamp] | - | -1.745 mA | -1.754 mA | +0.53 % | - | 0.08726 mA | ok |

Worst delay: -3.00 % (pulldown220_3p pad delay fall, pulldown); with the std variant for every load it would be -9.84 % (lumped_1p pad delay fall).

Worst slew: -2.68 % (line50_series22_5p rx slew rise 20-80, line); with the std variant for every load it would be +29.16 % (line50_split100 rx slew fall 20-80).

### sg13g2_IOPadOut30mA, iovdd = 2.5 V nominal, min column

Rows beyond 80% of their limit (all other rows of this corner are within it):

none

### sg13g2_IOPadOut30mA, iovdd = 2.5 V nominal, max column

Rows beyond 80% of their limit (all other rows of this corner are within it):

none

### sg13g2_IOPadOut30mA, iovdd = 3.3 V nominal, typ column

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
| line50_5p rx delay rise | line | 2589.9 ps | 2590.5 ps | +0.02 % | +0.01 % | 129.5 ps | ok |
| line50_5p rx delay fall | line | 2344.4 ps | 2344.1 ps | -0.01 % | +0.30 % | 117.2 ps | ok |
| line50_5p rx slew rise 20-80 | line | 1233.7 ps | 1218.8 ps | -1.21 % | -1.30 % | 61.7 ps | ok |
| line50_5p rx slew fall 20-80 | line | 1225.1 ps | 1210.5 ps | -1.20 % | -1.41 % | 61.3 ps | ok |
| line50_series22_5p rx delay rise | line | 2632.9 ps | 2624.6 ps | -0.31 % | -0.19 % | 131.6 ps | ok |
| line50_series22_5p rx delay fall | line | 2454.0 ps | 2461.9 ps | +0.32 % | -1.30 % | 122.7 ps | ok |
| line50_series22_5p rx slew rise 20-80 | line | 1413.2 ps | 1386.3 ps | -1.91 % | -2.07 % | 70.7 ps | ok |
| line50_series22_5p rx slew fall 20-80 | line | 1318.7 ps | 1297.7 ps | -1.59 % | -1.71 % | 65.9 ps | ok |
| line50_split100 rx delay rise | term50 | 1741.5 ps | 1741.4 ps | -0.01 % | -0.28 % | 87.1 ps | ok |
| line50_split100 rx delay fall | term50 | 1736.2 ps | 1736.4 ps | +0.01 % | -2.25 % | 86.8 ps | ok |
| line50_split100 rx slew rise 20-80 | term50 | 725.0 ps | 723.2 ps | -0.26 % | +13.92 % | 36.3 ps | ok |
| line50_split100 rx slew fall 20-80 | term50 | 657.5 ps | 658.0 ps | +0.08 % | +17.06 % | 32.9 ps | ok |
| line65_1n_2p rx delay rise | line | 2797.2 ps | 2793.4 ps | -0.14 % | -0.09 % | 139.9 ps | ok |
| line65_1n_2p rx delay fall | line | 2553.1 ps | 2551.0 ps | -0.08 % | -1.26 % | 127.7 ps | ok |
| line65_1n_2p rx slew rise 20-80 | line | 761.6 ps | 754.3 ps | -0.96 % | -0.58 % | 38.1 ps | ok |
| line65_1n_2p rx slew fall 20-80 | line | 908.4 ps | 916.0 ps | +0.84 % | -1.47 % | 45.4 ps | ok |
| lumped_10p pad delay rise | line | 2332.7 ps | 2332.5 ps | -0.01 % | +0.09 % | 116.6 ps | ok |
| lumped_10p pad delay fall | line | 1985.4 ps | 1983.6 ps | -0.09 % | +0.18 % | 99.3 ps | ok |
| lumped_10p pad slew rise 20-80 | line | 1014.0 ps | 992.6 ps | -2.11 % | -2.46 % | 50.7 ps | ok |
| lumped_10p pad slew fall 20-80 | line | 1087.5 ps | 1069.5 ps | -1.66 % | -5.33 % | 54.4 ps | ok |
| lumped_15p pad delay rise | line | 2651.2 ps | 2652.2 ps | +0.04 % | +0.05 % | 132.6 ps | ok |
| lumped_15p pad delay fall | line | 2257.7 ps | 2253.6 ps | -0.18 % | +1.34 % | 112.9 ps | ok |
| lumped_15p pad slew rise 20-80 | line | 1382.1 ps | 1349.3 ps | -2.37 % | -2.57 % | 69.1 ps | ok |
| lumped_15p pad slew fall 20-80 | line | 1386.0 ps | 1359.2 ps | -1.93 % | -3.83 % | 69.3 ps | ok |
| lumped_1p pad delay rise | light | 1518.7 ps | 1525.1 ps | +0.42 % | +0.02 % | 75.9 ps | ok |
| lumped_1p pad delay fall | light | 1387.0 ps | 1387.0 ps | +0.00 % | -8.34 % | 69.3 ps | ok |
| lumped_1p pad slew rise 20-80 | light | 304.7 ps | 307.6 ps | +0.96 % | +1.58 % | 15.2 ps | ok |
| lumped_1p pad slew fall 20-80 | light | 553.9 ps | 554.2 ps | +0.04 % | -24.09 % | 27.7 ps | ok |
| lumped_4p pad delay rise | line | 1876.7 ps | 1874.4 ps | -0.12 % | +0.13 % | 93.8 ps | ok |
| lumped_4p pad delay fall | line | 1616.5 ps | 1610.4 ps | -0.37 % | -3.50 % | 80.8 ps | ok |
| lumped_4p pad slew rise 20-80 | line | 577.3 ps | 567.5 ps | -1.69 % | -1.39 % | 28.9 ps | ok |
| lumped_4p pad slew fall 20-80 | line | 744.9 ps | 734.6 ps | -1.38 % | -11.09 % | 37.2 ps | ok |
| pulldown220_3p pad delay rise | pulldown | 1832.8 ps | 1837.2 ps | +0.24 % | -0.01 % | 91.6 ps | ok |
| pulldown220_3p pad delay fall | pulldown | 1313.4 ps | 1285.6 ps | -2.11 % | -4.51 % | 65.7 ps | ok |
| pulldown220_3p pad slew rise 20-80 | pulldown | 626.0 ps | 623.1 ps | -0.47 % | -1.73 % | 31.3 ps | ok |
| pulldown220_3p pad slew fall 20-80 | pulldown | 549.3 ps | 534.8 ps | -2.65 % | -4.44 % | 27.5 ps | ok |
| pulldown680_10p pad delay rise | pulldown_weak | 2336.3 ps | 2336.6 ps | +0.01 % | +0.09 % | 116.8 ps | ok |
| pulldown680_10p pad delay fall | pulldown_weak | 1860.2 ps | 1893.6 ps | +1.80 % | -0.39 % | 93.0 ps | ok |
| pulldown680_10p pad slew rise 20-80 | pulldown_weak | 1049.2 ps | 1026.4 ps | -2.18 % | -2.53 % | 52.5 ps | ok |
| pulldown680_10p pad slew fall 20-80 | pulldown_weak | 993.4 ps | 1000.7 ps | +0.74 % | -2.05 % | 49.7 ps | ok |
| pullup470_3p pad delay rise | pullup | 1563.2 ps | 1548.4 ps | -0.94 % | -1.56 % | 78.2 ps | ok |
| pullup470_3p pad delay fall | pullup | 1580.0 ps | 1580.2 ps | +0.02 % | -4.33 % | 79.0 ps | ok |
| pullup470_3p pad slew rise 20-80 | pullup | 504.8 ps | 506.8 ps | +0.40 % | +7.16 % | 25.2 ps | ok |
| pullup470_3p pad slew fall 20-80 | pullup | 756.1 ps | 754.0 ps | -0.27 % | -11.66 % | 37.8 ps | ok |
| r50gnd_2p pad delay rise | std | 1797.6 ps | 1799.3 ps | +0.09 % | same | 89.9 ps | ok |
| r50gnd_2p pad delay fall | std | 985.5 ps | 990.8 ps | +0.54 % | same | 49.3 ps | ok |
| r50gnd_2p pad slew rise 20-80 | std | 813.8 ps | 811.6 ps | -0.27 % | same | 40.7 ps | ok |
| r50gnd_2p pad slew fall 20-80 | std | 489.8 ps | 498.3 ps | +1.74 % | same | 24.5 ps | ok |
| split220_4p pad delay rise | term100 | 1545.7 ps | 1536.4 ps | -0.60 % | -1.08 % | 77.3 ps | ok |
| split220_4p pad delay fall | term100 | 1432.5 ps | 1429.7 ps | -0.19 % | -2.99 % | 71.6 ps | ok |
| split220_4p pad slew rise 20-80 | term100 | 687.0 ps | 684.8 ps | -0.31 % | +7.83 % | 34.3 ps | ok |
| split220_4p pad slew fall 20-80 | term100 | 711.3 ps | 701.6 ps | -1.36 % | +2.43 % | 35.6 ps | ok |
| thevenin_100 term delay rise | term50 | 1263.3 ps | 1266.8 ps | +0.27 % | -0.05 % | 63.2 ps | ok |
| thevenin_100 term delay fall | term50 | 1242.1 ps | 1246.6 ps | +0.36 % | -2.62 % | 62.1 ps | ok |
| thevenin_100 term slew rise 20-80 | term50 | 718.0 ps | 711.8 ps | -0.86 % | +11.00 % | 35.9 ps | ok |
| thevenin_100 term slew fall 20-80 | term50 | 660.5 ps | 657.0 ps | -0.54 % | +15.77 % | 33.0 ps | ok |
| I-V driver high [Pullup] | - | 8.313 mA | 8.355 mA | +0.50 % | - | 0.4157 mA | ok |
| I-V driver low [Pulldown] | - | 19.16 mA | 19.06 mA | -0.50 % | - | 0.9579 mA | ok |
| I-V driver off [GND Clamp] [POWER Clamp] | - | -1.745 mA | -1.754 mA | +0.53 % | - | 0.08726 mA | ok |

Worst delay: -2.11 % (pulldown220_3p pad delay fall, pulldown); with the std variant for every load it would be -8.34 % (lumped_1p pad delay fall).

Worst slew: -2.65 % (pulldown220_3p pad slew fall 20-80, pulldown); with the std variant for every load it would be -24.09 % (lumped_1p pad slew fall 20-80).

### sg13g2_IOPadOut30mA, iovdd = 3.3 V nominal, min column

Rows beyond 80% of their limit (all other rows of this corner are within it):

none

### sg13g2_IOPadOut30mA, iovdd = 3.3 V nominal, max column

Rows beyond 80% of their limit (all other rows of this corner are within it):

none

### sg13g2_IOPadOut4mA, iovdd = 2.5 V nominal, typ column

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
| line50_5p rx delay rise | line | 10027.9 ps | 10048.4 ps | +0.20 % | -0.12 % | 501.4 ps | ok |
| line50_5p rx delay fall | line | 8375.4 ps | 8372.9 ps | -0.03 % | -0.36 % | 418.8 ps | ok |
| line50_5p rx slew rise 20-80 | line | 12365.6 ps | 12346.5 ps | -0.15 % | -0.07 % | 618.3 ps | ok |
| line50_5p rx slew fall 20-80 | line | 10423.7 ps | 10927.3 ps | +4.83 % | -0.99 % | 521.2 ps | ok |
| line50_series22_5p rx delay rise | line | 10047.2 ps | 10068.1 ps | +0.21 % | -0.09 % | 502.4 ps | ok |
| line50_series22_5p rx delay fall | line | 8402.3 ps | 8401.1 ps | -0.01 % | -0.28 % | 420.1 ps | ok |
| line50_series22_5p rx slew rise 20-80 | line | 12464.1 ps | 12454.2 ps | -0.08 % | -0.08 % | 623.2 ps | ok |
| line50_series22_5p rx slew fall 20-80 | line | 10951.7 ps | 10999.7 ps | +0.44 % | +0.35 % | 547.6 ps | ok |
| line50_split100 rx delay rise | term50 | 1430.2 ps | 1429.3 ps | -0.06 % | +1.61 % | 71.5 ps | ok |
| line50_split100 rx delay fall | term50 | 1076.4 ps | 1076.6 ps | +0.01 % | +0.81 % | 53.8 ps | ok |
| line50_split100 rx slew rise 20-80 | term50 | 348.4 ps | 348.8 ps | +0.12 % | +4.94 % | 17.4 ps | ok |
| line50_split100 rx slew fall 20-80 | term50 | 184.6 ps | 184.6 ps | -0.01 % | +10.11 % | 9.2 ps | ok |
| line65_1n_2p rx delay rise | line | 11231.6 ps | 11252.6 ps | +0.19 % | -0.14 % | 561.6 ps | ok |
| line65_1n_2p rx delay fall | line | 10453.5 ps | 10467.8 ps | +0.14 % | -6.07 % | 522.7 ps | ok |
| line65_1n_2p rx slew rise 20-80 | line | 14401.0 ps | 14320.4 ps | -0.56 % | +0.21 % | 720.1 ps | ok |
| line65_1n_2p rx slew fall 20-80 | line | 12357.5 ps | 12410.1 ps | +0.43 % | +0.17 % | 617.9 ps | ok |
| lumped_10p pad delay rise | line | 7054.6 ps | 7083.7 ps | +0.41 % | -0.15 % | 352.7 ps | ok |
| lumped_10p pad delay fall | line | 5912.0 ps | 5944.1 ps | +0.54 % | -0.03 % | 295.6 ps | ok |
| lumped_10p pad slew rise 20-80 | line | 8235.6 ps | 8220.4 ps | -0.18 % | -0.21 % | 411.8 ps | ok |
| lumped_10p pad slew fall 20-80 | line | 7189.0 ps | 7184.4 ps | -0.06 % | -0.17 % | 359.4 ps | ok |
| lumped_15p pad delay rise | line | 10024.3 ps | 10055.3 ps | +0.31 % | -0.11 % | 501.2 ps | ok |
| lumped_15p pad delay fall | line | 8560.8 ps | 8600.6 ps | +0.46 % | -0.03 % | 428.0 ps | ok |
| lumped_15p pad slew rise 20-80 | line | 12295.5 ps | 12284.3 ps | -0.09 % | -0.12 % | 614.8 ps | ok |
| lumped_15p pad slew fall 20-80 | line | 10737.0 ps | 10736.0 ps | -0.01 % | -0.12 % | 536.8 ps | ok |
| lumped_1p pad delay rise | line | 1697.1 ps | 1707.3 ps | +0.60 % | +0.18 % | 84.9 ps | ok |
| lumped_1p pad delay fall | line | 1144.9 ps | 1146.8 ps | +0.17 % | +0.10 % | 57.2 ps | ok |
| lumped_1p pad slew rise 20-80 | line | 929.8 ps | 918.4 ps | -1.22 % | -2.47 % | 46.5 ps | ok |
| lumped_1p pad slew fall 20-80 | line | 803.4 ps | 794.2 ps | -1.14 % | -1.41 % | 40.2 ps | ok |
| lumped_4p pad delay rise | line | 3488.9 ps | 3511.8 ps | +0.66 % | -0.23 % | 174.4 ps | ok |
| lumped_4p pad delay fall | line | 2733.7 ps | 2750.7 ps | +0.62 % | -0.06 % | 136.7 ps | ok |
| lumped_4p pad slew rise 20-80 | line | 3363.3 ps | 3343.2 ps | -0.60 % | -0.62 % | 168.2 ps | ok |
| lumped_4p pad slew fall 20-80 | line | 2931.2 ps | 2927.2 ps | -0.14 % | -0.42 % | 146.6 ps | ok |
| pulldown220_3p pad delay rise | pulldown | 1509.3 ps | 1511.4 ps | +0.14 % | +0.03 % | 75.5 ps | ok |
| pulldown220_3p pad delay fall | pulldown | 776.9 ps | 786.0 ps | +1.17 % | +2.40 % | 38.8 ps | ok |
| pulldown220_3p pad slew rise 20-80 | pulldown | 949.9 ps | 944.9 ps | -0.53 % | -0.69 % | 47.5 ps | ok |
| pulldown220_3p pad slew fall 20-80 | pulldown | 548.4 ps | 547.6 ps | -0.16 % | +0.28 % | 27.4 ps | ok |
| pulldown680_10p pad delay rise | pulldown_weak | 5196.8 ps | 5207.4 ps | +0.20 % | -0.11 % | 259.8 ps | ok |
| pulldown680_10p pad delay fall | pulldown_weak | 2436.1 ps | 2449.6 ps | +0.55 % | +0.53 % | 121.8 ps | ok |
| pulldown680_10p pad slew rise 20-80 | pulldown_weak | 7987.9 ps | 7989.0 ps | +0.01 % | -0.12 % | 399.4 ps | ok |
| pulldown680_10p pad slew fall 20-80 | pulldown_weak | 3262.3 ps | 3257.8 ps | -0.14 % | -0.17 % | 163.1 ps | ok |
| pullup470_3p pad delay rise | pullup | 1376.2 ps | 1378.2 ps | +0.15 % | +1.25 % | 68.8 ps | ok |
| pullup470_3p pad delay fall | pullup | 1498.0 ps | 1506.0 ps | +0.53 % | +0.05 % | 74.9 ps | ok |
| pullup470_3p pad slew rise 20-80 | pullup | 972.3 ps | 958.7 ps | -1.40 % | -1.21 % | 48.6 ps | ok |
| pullup470_3p pad slew fall 20-80 | pullup | 1871.0 ps | 1867.0 ps | -0.21 % | -0.75 % | 93.6 ps | ok |
| r50gnd_2p pad delay rise | std | 1111.6 ps | 1110.5 ps | -0.10 % | same | 55.6 ps | ok |
| r50gnd_2p pad delay fall | std | 565.6 ps | 568.5 ps | +0.52 % | same | 28.3 ps | ok |
| r50gnd_2p pad slew rise 20-80 | std | 233.5 ps | 236.2 ps | +1.17 % | same | 11.7 ps | ok |
| r50gnd_2p pad slew fall 20-80 | std | 213.6 ps | 217.5 ps | +1.82 % | same | 10.7 ps | ok |
| split220_4p pad delay rise | term100 | 1202.0 ps | 1202.0 ps | -0.00 % | +1.27 % | 60.1 ps | ok |
| split220_4p pad delay fall | term100 | 819.5 ps | 822.4 ps | +0.35 % | +1.91 % | 41.0 ps | ok |
| split220_4p pad slew rise 20-80 | term100 | 669.3 ps | 669.2 ps | -0.02 % | +0.18 % | 33.5 ps | ok |
| split220_4p pad slew fall 20-80 | term100 | 608.6 ps | 611.1 ps | +0.42 % | +1.25 % | 30.4 ps | ok |
| thevenin_100 term delay rise | term50 | 955.0 ps | 955.0 ps | -0.01 % | +2.33 % | 47.8 ps | ok |
| thevenin_100 term delay fall | term50 | 593.5 ps | 593.3 ps | -0.04 % | +1.60 % | 29.7 ps | ok |
| thevenin_100 term slew rise 20-80 | term50 | 361.0 ps | 362.1 ps | +0.32 % | +4.88 % | 18.0 ps | ok |
| thevenin_100 term slew fall 20-80 | term50 | 206.1 ps | 209.3 ps | +1.57 % | +10.76 % | 10.3 ps | ok |
| I-V driver high [Pullup] | - | -1.756 mA | -1.751 mA | -0.33 % | - | 0.08782 mA | ok |
| I-V driver low [Pulldown] | - | 1.817 mA | 1.808 mA | -0.50 % | - | 0.09086 mA | ok |
| I-V driver off [GND Clamp] [POWER Clamp] | - | 7.266 mA | 7.302 mA | +0.49 % | - | 0.3633 mA | ok |

Worst delay: +1.17 % (pulldown220_3p pad delay fall, pulldown); with the std variant for every load it would be -6.07 % (line65_1n_2p rx delay fall).

Worst slew: +4.83 % (line50_5p rx slew fall 20-80, line); with the std variant for every load it would be +10.76 % (thevenin_100 term slew fall 20-80).

### sg13g2_IOPadOut4mA, iovdd = 2.5 V nominal, min column

Rows beyond 80% of their limit (all other rows of this corner are within it):

none

### sg13g2_IOPadOut4mA, iovdd = 2.5 V nominal, max column

Rows beyond 80% of their limit (all other rows of this corner are within it):

Rule's choices:

- line65_1n_2p: variant line (R_th open, |Z| 44.5 Ohm around 3042 MHz)

| measure | variant | transistor | model | error | std variant | limit | verdict |
|---|---|---|---|---|---|---|---|
| line65_1n_2p rx delay rise | line | 8351.4 ps | 7777.9 ps | -6.87 % | - | 417.6 ps | known gap (recorded -6.87 %) |

### sg13g2_IOPadOut4mA, iovdd = 2.8 V nominal, max column

Rows beyond 80% of their limit (all other rows of this corner are within it):

Rule's choices:

- line50_series22_5p: variant line (R_th open, |Z| 69.4 Ohm around 3183 MHz)
- line65_1n_2p: variant line (R_th open, |Z| 55.6 Ohm around 3183 MHz)

| measure | variant | transistor | model | error | std variant | limit | verdict |
|---|---|---|---|---|---|---|---|
| line50_series22_5p rx slew rise 20-80 | line | 7331.4 ps | 7819.8 ps | +6.66 % | - | 366.6 ps | known gap (recorded +6.66 %) |
| line65_1n_2p rx slew fall 20-80 | line | 8285.8 ps | 6927.5 ps | -16.39 % | - | 414.3 ps | known gap (recorded -16.39 %) |

### sg13g2_IOPadOut4mA, iovdd = 3.3 V nominal, typ column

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
| line50_5p rx delay rise | line | 7171.0 ps | 7161.9 ps | -0.13 % | -0.13 % | 358.6 ps | ok |
| line50_5p rx delay fall | line | 6972.7 ps | 6987.4 ps | +0.21 % | -0.05 % | 348.6 ps | ok |
| line50_5p rx slew rise 20-80 | line | 9427.8 ps | 9435.5 ps | +0.08 % | +0.08 % | 471.4 ps | ok |
| line50_5p rx slew fall 20-80 | line | 9061.3 ps | 9204.1 ps | +1.58 % | -6.40 % | 453.1 ps | ok |
| line50_series22_5p rx delay rise | line | 7192.0 ps | 7182.4 ps | -0.13 % | -0.13 % | 359.6 ps | ok |
| line50_series22_5p rx delay fall | line | 6991.4 ps | 7002.1 ps | +0.15 % | -0.09 % | 349.6 ps | ok |
| line50_series22_5p rx slew rise 20-80 | line | 9509.7 ps | 9512.0 ps | +0.02 % | +0.02 % | 475.5 ps | ok |
| line50_series22_5p rx slew fall 20-80 | line | 9233.1 ps | 9298.6 ps | +0.71 % | +0.40 % | 461.7 ps | ok |
| line50_split100 rx delay rise | term50 | 1284.1 ps | 1284.0 ps | -0.01 % | +1.31 % | 64.2 ps | ok |
| line50_split100 rx delay fall | term50 | 1199.7 ps | 1199.9 ps | +0.02 % | +0.49 % | 60.0 ps | ok |
| line50_split100 rx slew rise 20-80 | term50 | 268.9 ps | 268.8 ps | -0.05 % | +5.02 % | 13.4 ps | ok |
| line50_split100 rx slew fall 20-80 | term50 | 176.2 ps | 176.2 ps | -0.01 % | +11.49 % | 8.8 ps | ok |
| line65_1n_2p rx delay rise | line | 8613.3 ps | 8612.5 ps | -0.01 % | -0.01 % | 430.7 ps | ok |
| line65_1n_2p rx delay fall | line | 8429.4 ps | 8439.8 ps | +0.12 % | +0.01 % | 421.5 ps | ok |
| line65_1n_2p rx slew rise 20-80 | line | 9644.9 ps | 9590.1 ps | -0.57 % | -0.57 % | 482.2 ps | ok |
| line65_1n_2p rx slew fall 20-80 | line | 9279.1 ps | 9285.8 ps | +0.07 % | -0.21 % | 464.0 ps | ok |
| lumped_10p pad delay rise | line | 5199.4 ps | 5191.7 ps | -0.15 % | -0.15 % | 260.0 ps | ok |
| lumped_10p pad delay fall | line | 4969.7 ps | 5026.3 ps | +1.14 % | +0.09 % | 248.5 ps | ok |
| lumped_10p pad slew rise 20-80 | line | 6124.3 ps | 6108.4 ps | -0.26 % | -0.26 % | 306.2 ps | ok |
| lumped_10p pad slew fall 20-80 | line | 5784.3 ps | 5816.8 ps | +0.56 % | -0.01 % | 289.2 ps | ok |
| lumped_15p pad delay rise | line | 7351.6 ps | 7343.8 ps | -0.11 % | -0.11 % | 367.6 ps | ok |
| lumped_15p pad delay fall | line | 7097.4 ps | 7179.1 ps | +1.15 % | +0.08 % | 354.9 ps | ok |
| lumped_15p pad slew rise 20-80 | line | 9144.3 ps | 9129.6 ps | -0.16 % | -0.16 % | 457.2 ps | ok |
| lumped_15p pad slew fall 20-80 | line | 8641.3 ps | 8695.3 ps | +0.62 % | +0.03 % | 432.1 ps | ok |
| lumped_1p pad delay rise | line | 1314.6 ps | 1319.0 ps | +0.34 % | +0.34 % | 65.7 ps | ok |
| lumped_1p pad delay fall | line | 1142.3 ps | 1146.2 ps | +0.34 % | +0.24 % | 57.1 ps | ok |
| lumped_1p pad slew rise 20-80 | line | 690.7 ps | 673.0 ps | -2.57 % | -2.57 % | 34.5 ps | ok |
| lumped_1p pad slew fall 20-80 | line | 642.2 ps | 640.0 ps | -0.34 % | -0.94 % | 32.1 ps | ok |
| lumped_4p pad delay rise | line | 2615.0 ps | 2609.1 ps | -0.22 % | -0.22 % | 130.7 ps | ok |
| lumped_4p pad delay fall | line | 2416.9 ps | 2441.2 ps | +1.01 % | +0.11 % | 120.8 ps | ok |
| lumped_4p pad slew rise 20-80 | line | 2500.4 ps | 2482.0 ps | -0.73 % | -0.73 % | 125.0 ps | ok |
| lumped_4p pad slew fall 20-80 | line | 2355.8 ps | 2367.8 ps | +0.51 % | -0.24 % | 117.8 ps | ok |
| pulldown220_3p pad delay rise | pulldown | 1301.8 ps | 1303.8 ps | +0.15 % | +0.05 % | 65.1 ps | ok |
| pulldown220_3p pad delay fall | pulldown | 879.5 ps | 888.7 ps | +1.04 % | +1.86 % | 44.0 ps | ok |
| pulldown220_3p pad slew rise 20-80 | pulldown | 924.1 ps | 918.4 ps | -0.62 % | -0.71 % | 46.2 ps | ok |
| pulldown220_3p pad slew fall 20-80 | pulldown | 506.8 ps | 506.8 ps | +0.01 % | +0.71 % | 25.3 ps | ok |
| pulldown680_10p pad delay rise | pulldown_weak | 4319.2 ps | 4324.4 ps | +0.12 % | -0.18 % | 216.0 ps | ok |
| pulldown680_10p pad delay fall | pulldown_weak | 2462.1 ps | 2466.8 ps | +0.19 % | +0.19 % | 123.1 ps | ok |
| pulldown680_10p pad slew rise 20-80 | pulldown_weak | 6334.2 ps | 6333.6 ps | -0.01 % | -0.09 % | 316.7 ps | ok |
| pulldown680_10p pad slew fall 20-80 | pulldown_weak | 2992.6 ps | 2990.9 ps | -0.05 % | -0.07 % | 149.6 ps | ok |
| pullup470_3p pad delay rise | pullup | 1184.2 ps | 1183.8 ps | -0.03 % | +1.05 % | 59.2 ps | ok |
| pullup470_3p pad delay fall | pullup | 1571.5 ps | 1577.3 ps | +0.37 % | -0.00 % | 78.6 ps | ok |
| pullup470_3p pad slew rise 20-80 | pullup | 854.1 ps | 841.3 ps | -1.50 % | -1.21 % | 42.7 ps | ok |
| pullup470_3p pad slew fall 20-80 | pullup | 1758.1 ps | 1749.6 ps | -0.48 % | -0.95 % | 87.9 ps | ok |
| r50gnd_2p pad delay rise | std | 917.7 ps | 916.9 ps | -0.08 % | same | 45.9 ps | ok |
| r50gnd_2p pad delay fall | std | 683.6 ps | 687.0 ps | +0.50 % | same | 34.2 ps | ok |
| r50gnd_2p pad slew rise 20-80 | std | 212.2 ps | 214.9 ps | +1.27 % | same | 10.6 ps | ok |
| r50gnd_2p pad slew fall 20-80 | std | 207.9 ps | 212.4 ps | +2.18 % | same | 10.4 ps | ok |
| split220_4p pad delay rise | term100 | 1033.0 ps | 1034.2 ps | +0.11 % | +1.22 % | 51.7 ps | ok |
| split220_4p pad delay fall | term100 | 934.5 ps | 936.6 ps | +0.23 % | +1.02 % | 46.7 ps | ok |
| split220_4p pad slew rise 20-80 | term100 | 612.3 ps | 613.8 ps | +0.25 % | +0.34 % | 30.6 ps | ok |
| split220_4p pad slew fall 20-80 | term100 | 593.0 ps | 595.1 ps | +0.35 % | +1.07 % | 29.7 ps | ok |
| thevenin_100 term delay rise | term50 | 805.7 ps | 805.9 ps | +0.02 % | +2.11 % | 40.3 ps | ok |
| thevenin_100 term delay fall | term50 | 715.6 ps | 715.4 ps | -0.03 % | +0.93 % | 35.8 ps | ok |
| thevenin_100 term slew rise 20-80 | term50 | 284.4 ps | 286.1 ps | +0.60 % | +4.72 % | 14.2 ps | ok |
| thevenin_100 term slew fall 20-80 | term50 | 197.0 ps | 200.1 ps | +1.57 % | +11.37 % | 9.8 ps | ok |
| I-V driver high [Pullup] | - | 1.28 mA | 1.286 mA | +0.46 % | - | 0.06399 mA | ok |
| I-V driver low [Pulldown] | - | 22.75 mA | 22.84 mA | +0.38 % | - | 1.138 mA | ok |
| I-V driver off [GND Clamp] [POWER Clamp] | - | -0.001635 mA | -0.006453 mA | +294.74 % | - | 0.05 mA | ok |

Worst delay: +1.15 % (lumped_15p pad delay fall, line); with the std variant for every load it would be +2.11 % (thevenin_100 term delay rise).

Worst slew: -2.57 % (lumped_1p pad slew rise 20-80, line); with the std variant for every load it would be +11.49 % (line50_split100 rx slew fall 20-80).

### sg13g2_IOPadOut4mA, iovdd = 3.3 V nominal, min column

Rows beyond 80% of their limit (all other rows of this corner are within it):

Rule's choices:

- line65_1n_2p: variant line (R_th open, |Z| 59.2 Ohm around 1614 MHz)

| measure | variant | transistor | model | error | std variant | limit | verdict |
|---|---|---|---|---|---|---|---|
| line65_1n_2p rx slew fall 20-80 | line | 15920.6 ps | 15245.8 ps | -4.24 % | - | 796.0 ps | ok |

### sg13g2_IOPadOut4mA, iovdd = 3.3 V nominal, max column

Rows beyond 80% of their limit (all other rows of this corner are within it):

Rule's choices:

- line65_1n_2p: variant line (R_th open, |Z| 108 Ohm around 3341 MHz)

| measure | variant | transistor | model | error | std variant | limit | verdict |
|---|---|---|---|---|---|---|---|
| line65_1n_2p rx slew fall 20-80 | line | 7589.3 ps | 7950.8 ps | +4.76 % | - | 379.5 ps | ok |
