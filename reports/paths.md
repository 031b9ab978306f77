# Whole timed paths: OpenSTA against one ngspice run of each path

Written by tests/test_paths.py (its session's own ngspice runs; the pad libraries on CI's sampled grid at 1.8 V, spec.LIB_CHECK_SAMPLE). Each path: a kit flop (sg13g2_dfrbpq_1) -> c2p -> pad -> lumped_4p; delays from the clock's 50 % to the pad's 50 %.

## Each path, corner and edge at 1.8 V

OpenSTA's data arrival against the run (limit 10 %).

| path | corner | edge | OpenSTA ns | ngspice ns | error | flop: OpenSTA / ngspice ns |
|---|---|---|---:|---:|---:|---:|
| Out4mA | typ | rise | 6.0610 | 6.0757 | -0.24 % | 0.304 / 0.258 |
| Out4mA | typ | fall | 4.1932 | 4.1679 | +0.61 % | 0.282 / 0.244 |
| Out16mA | typ | rise | 3.8029 | 3.8241 | -0.55 % | 0.304 / 0.258 |
| Out16mA | typ | fall | 2.3307 | 2.3051 | +1.11 % | 0.282 / 0.244 |
| Out30mA | typ | rise | 4.0088 | 4.0596 | -1.25 % | 0.304 / 0.258 |
| Out30mA | typ | fall | 2.6302 | 2.6214 | +0.34 % | 0.282 / 0.244 |
| InOut30mA | typ | rise | 3.9574 | 4.0277 | -1.74 % | 0.288 / 0.250 |
| InOut30mA | typ | fall | 2.6828 | 2.6993 | -0.61 % | 0.269 / 0.233 |
| Out4mA | slow | rise | 9.8420 | 9.8728 | -0.31 % | 0.448 / 0.380 |
| Out4mA | slow | fall | 7.6724 | 7.6362 | +0.47 % | 0.426 / 0.362 |
| Out16mA | slow | rise | 6.3912 | 6.4372 | -0.71 % | 0.448 / 0.380 |
| Out16mA | slow | fall | 4.0344 | 3.9873 | +1.18 % | 0.426 / 0.363 |
| Out30mA | slow | rise | 6.7944 | 6.8868 | -1.34 % | 0.448 / 0.380 |
| Out30mA | slow | fall | 4.4305 | 4.4201 | +0.24 % | 0.426 / 0.362 |
| InOut30mA | slow | rise | 6.6956 | 6.8294 | -1.96 % | 0.425 / 0.367 |
| InOut30mA | slow | fall | 4.5186 | 4.5483 | -0.65 % | 0.406 / 0.348 |
| Out4mA | fast | rise | 3.8945 | 3.8971 | -0.07 % | 0.210 / 0.180 |
| Out4mA | fast | fall | 2.5810 | 2.5631 | +0.70 % | 0.199 / 0.176 |
| Out16mA | fast | rise | 2.4408 | 2.4491 | -0.34 % | 0.210 / 0.180 |
| Out16mA | fast | fall | 1.4939 | 1.4795 | +0.97 % | 0.199 / 0.176 |
| Out30mA | fast | rise | 2.5879 | 2.6159 | -1.07 % | 0.210 / 0.180 |
| Out30mA | fast | fall | 1.7110 | 1.7034 | +0.45 % | 0.199 / 0.176 |
| InOut30mA | fast | rise | 2.5607 | 2.6053 | -1.71 % | 0.199 / 0.175 |
| InOut30mA | fast | fall | 1.7413 | 1.7509 | -0.55 % | 0.190 / 0.167 |

Worst |error| 1.96 % (InOut30mA rise, slow; limit 10 %).
The path runs: 12 (a path and corner each, both edges), 29.0 s of ngspice CPU, 3.40 s the dearest.
Not timed: the input path of sg13g2_IOPadInOut30mA (pad -> p2c -> a core flop) waits for its pad -> p2c arc. sg13g2_IOPadInOut30mA pad->p2c: left out of every corner of this set (typ, slow and fast), so that the three libraries read as one set: it misses the kit's Liberty at fast and typ (KNOWN_GAPS.md, 'liberty sg13g2_IOPadInOut30mA pad->p2c max cell_rise kit median'; 'liberty sg13g2_IOPadInOut30mA pad->p2c typ cell_rise kit median').
Not timed: the input path of sg13g2_IOPadIn (pad -> p2c -> a core flop) waits for its pad -> p2c arc. sg13g2_IOPadIn pad->p2c: left out of every corner of this set (typ, slow and fast), so that the three libraries read as one set: it misses the kit's Liberty at fast and typ (KNOWN_GAPS.md, 'liberty sg13g2_IOPadIn pad->p2c max cell_rise kit median'; 'liberty sg13g2_IOPadIn pad->p2c typ cell_rise kit median').

## Planted faults

| fault | rows that fail | worst |
|---|---|---|
| 16 mA pad's c2p -> pad cell_rise x 2 (paths_c2p_table_doubled.patch) | Out16mA rise (fast), Out16mA rise (slow), Out16mA rise (typ) | +91.6 % (Out16mA rise, slow) |
| slow and fast pad libraries exchanged | InOut30mA fall (fast), InOut30mA rise (fast), InOut30mA fall (slow), InOut30mA rise (slow), Out16mA fall (fast), Out16mA rise (fast), Out16mA fall (slow), Out16mA rise (slow), Out30mA fall (fast), Out30mA rise (fast), Out30mA fall (slow), Out30mA rise (slow), Out4mA fall (fast), Out4mA rise (fast), Out4mA fall (slow), Out4mA rise (slow) | +189.7 % (Out4mA fall, fast) |
