# The whole timed paths' step count

Written by studies/path_steps.py on 2026-12-18: every output path into lumped_4p at 1.8 V, typ, min and max; each count of steps a clock period (100 ns) against 4x that count.  Bound: max(0.2 ps, 0.1 %) (issue 27). Chosen: spec.PATH_STEPS = 1000.

| count | step | worst delay change | at | fewest steps on a pad edge | within | CPU s a run |
|---:|---:|---:|---|---:|---|---:|
| 250 | 400 ps | 0.90 of the bound | Out4mA max fall (+2.30 ps of 2.563 ns) | 2.7 | yes | 1.44 |
| 500 | 200 ps | 0.37 of the bound | Out16mA typ fall (+0.86 ps of 2.305 ns) | 5.5 | yes | 1.76 |
| 1000 | 100 ps | 0.37 of the bound | Out16mA max rise (+0.90 ps of 2.448 ns) | 10.9 | yes | 2.40 |
| 2000 | 50 ps | 0.18 of the bound | Out30mA min fall (-0.77 ps of 4.421 ns) | 21.8 | yes | 3.73 |
