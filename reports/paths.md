# Whole timed paths: OpenSTA against one ngspice run of each path

Written by tests/test_paths.py (its session's own ngspice runs; the pad libraries on CI's sampled grid at 1.8 V, spec.LIB_CHECK_SAMPLE). The clock comes in through an In pad (sg13g2_IOPadIn) to every flop (sg13g2_dfrbpq_1); each output path: a flop -> c2p -> pad -> lumped_4p; each input path: a board edge -> pad -> p2c -> a flop's D.

## Each path, corner and edge at 1.8 V

OpenSTA against the run (limit 10 %).

An input path spans the board's edge at its port (50 % of iovdd) to its flop's D (50 % of vdd); the clock, its edge at the port clk to the flops' clock pins (OpenSTA's latency, the max column); an output path, its flop's clock pin (50 % of vdd) to its pad port (50 % of iovdd).

| input or clock path | corner | edge | OpenSTA ns | ngspice ns | error |
|---|---|---|---:|---:|---:|
| in_InOut30mA | typ | rise | 0.1119 | 0.1069 | +4.64 % |
| in_InOut30mA | typ | fall | 0.3848 | 0.3703 | +3.93 % |
| in_In | typ | rise | 0.1119 | 0.1069 | +4.65 % |
| in_In | typ | fall | 0.3848 | 0.3703 | +3.93 % |
| clock | typ | rise | 0.1253 | 0.1228 | +2.03 % |
| clock | typ | fall | 0.4036 | 0.3983 | +1.34 % |
| in_InOut30mA | slow | rise | 0.1665 | 0.1568 | +6.17 % |
| in_InOut30mA | slow | fall | 0.5667 | 0.5418 | +4.60 % |
| in_In | slow | rise | 0.1665 | 0.1568 | +6.17 % |
| in_In | slow | fall | 0.5667 | 0.5418 | +4.60 % |
| clock | slow | rise | 0.1868 | 0.1821 | +2.56 % |
| clock | slow | fall | 0.5944 | 0.5857 | +1.49 % |
| in_InOut30mA | fast | rise | 0.0793 | 0.0757 | +4.76 % |
| in_InOut30mA | fast | fall | 0.2588 | 0.2510 | +3.11 % |
| in_In | fast | rise | 0.0793 | 0.0757 | +4.76 % |
| in_In | fast | fall | 0.2588 | 0.2510 | +3.11 % |
| clock | fast | rise | 0.0886 | 0.0871 | +1.76 % |
| clock | fast | fall | 0.2722 | 0.2689 | +1.25 % |

| path | corner | edge | OpenSTA ns | ngspice ns | error | flop: OpenSTA / ngspice ns |
|---|---|---|---:|---:|---:|---:|
| Out4mA | typ | rise | 6.0316 | 6.0757 | -0.72 % | 0.275 / 0.258 |
| Out4mA | typ | fall | 4.1643 | 4.1679 | -0.09 % | 0.253 / 0.244 |
| Out16mA | typ | rise | 3.7736 | 3.8241 | -1.32 % | 0.275 / 0.258 |
| Out16mA | typ | fall | 2.3018 | 2.3051 | -0.14 % | 0.253 / 0.244 |
| Out30mA | typ | rise | 3.9795 | 4.0596 | -1.97 % | 0.274 / 0.258 |
| Out30mA | typ | fall | 2.6013 | 2.6214 | -0.77 % | 0.253 / 0.244 |
| InOut30mA | typ | rise | 3.9409 | 4.0277 | -2.15 % | 0.259 / 0.250 |
| InOut30mA | typ | fall | 2.6584 | 2.6993 | -1.51 % | 0.240 / 0.233 |
| Out4mA | slow | rise | 9.8203 | 9.8728 | -0.53 % | 0.426 / 0.380 |
| Out4mA | slow | fall | 7.6507 | 7.6362 | +0.19 % | 0.404 / 0.362 |
| Out16mA | slow | rise | 6.3695 | 6.4372 | -1.05 % | 0.426 / 0.380 |
| Out16mA | slow | fall | 4.0127 | 3.9873 | +0.64 % | 0.404 / 0.363 |
| Out30mA | slow | rise | 6.7728 | 6.8868 | -1.66 % | 0.426 / 0.380 |
| Out30mA | slow | fall | 4.4088 | 4.4201 | -0.25 % | 0.405 / 0.362 |
| InOut30mA | slow | rise | 6.6977 | 6.8294 | -1.93 % | 0.404 / 0.367 |
| InOut30mA | slow | fall | 4.5046 | 4.5483 | -0.96 % | 0.385 / 0.348 |
| Out4mA | fast | rise | 3.8678 | 3.8971 | -0.75 % | 0.183 / 0.180 |
| Out4mA | fast | fall | 2.5547 | 2.5631 | -0.33 % | 0.173 / 0.176 |
| Out16mA | fast | rise | 2.4141 | 2.4491 | -1.43 % | 0.183 / 0.180 |
| Out16mA | fast | fall | 1.4675 | 1.4795 | -0.81 % | 0.173 / 0.176 |
| Out30mA | fast | rise | 2.5612 | 2.6159 | -2.09 % | 0.183 / 0.180 |
| Out30mA | fast | fall | 1.6847 | 1.7034 | -1.10 % | 0.173 / 0.176 |
| InOut30mA | fast | rise | 2.5424 | 2.6053 | -2.41 % | 0.173 / 0.175 |
| InOut30mA | fast | fall | 1.7177 | 1.7509 | -1.89 % | 0.164 / 0.167 |

Worst |error| 6.17 % (in_InOut30mA rise, slow; limit 10 %).
The path runs: 21 (a path and corner each, both edges), 130.5 s of ngspice CPU, 9.55 s the dearest.

## Planted faults

| fault | rows that fail | worst |
|---|---|---|
| 16 mA pad's c2p -> pad cell_rise x 2 (paths_c2p_table_doubled.patch) | Out16mA rise (fast), Out16mA rise (slow), Out16mA rise (typ) | +91.3 % (Out16mA rise, slow) |
| the receivers' pad -> p2c cell_fall x 2 (paths_p2c_cell_fall_doubled.patch) | clock fall (fast), clock fall (slow), clock fall (typ), in_In fall (fast), in_In fall (slow), in_In fall (typ), in_InOut30mA fall (fast), in_InOut30mA fall (slow), in_InOut30mA fall (typ) | +109.2 % (in_In fall, slow) |
| slow and fast pad libraries exchanged | InOut30mA fall (fast), InOut30mA rise (fast), InOut30mA fall (slow), InOut30mA rise (slow), Out16mA fall (fast), Out16mA rise (fast), Out16mA fall (slow), Out16mA rise (slow), Out30mA fall (fast), Out30mA rise (fast), Out30mA fall (slow), Out30mA rise (slow), Out4mA fall (fast), Out4mA rise (fast), Out4mA fall (slow), Out4mA rise (slow), clock fall (fast), clock rise (fast), clock fall (slow), clock rise (slow), in_In fall (fast), in_In rise (fast), in_In fall (slow), in_In rise (slow), in_InOut30mA fall (fast), in_InOut30mA rise (fast), in_InOut30mA fall (slow), in_InOut30mA rise (slow) | +189.2 % (Out4mA fall, fast) |

## tests/cases/paths/padded.v timed

Mapped by Yosys (tampad.verify.yosys_map's script), read with the 1.8 V set and tests/cases/paths/padded.sdc: OpenSTA's check_setup warns of nothing (no unclocked register pin, no unconstrained endpoint); report_checks -unconstrained lists the 5 flops' clock pins (OpenSTA's rule: each is clocked through the In pad) and, not timed, _19_/c2p_en: sg13g2_IOPadInOut30mA's three-state arc c2p_en -> pad is not written (sg13g2_io_typ_1p2V_1p8V_25C.lib): nothing times its enable.
