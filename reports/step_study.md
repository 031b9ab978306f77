# The step study (issue 27)

Each load deck's largest time step is its fastest feature over 64 points (tampad.characterise.steps).  Each case plays the check's own decks (transistor pad and the chosen variant, from the merged files in samples/) at the chosen step and at twice it, each against the same decks at a 4x finer step.  Columns: the worst move of any figure (delays, 20-80 % slews of both, and the row's error) in units of its bound max(0.2 ps, 0.1 %); at most 1 holds.

Made by `python3 studies/step_study.py` (264 runs, 480 s of ngspice CPU).

| pad | iovdd | corner | load | step (ps) | chosen: worst / bound | twice the step: worst / bound |
|---|---|---|---|---|---|---|
| sg13g2_IOPadInOut30mA | 3v3 | max | lumped_1p | 5.2 | 0.42 (transistor lumped_1p pad slew rise 20-80) | 1.16 (error lumped_1p pad slew rise 20-80 (%)) |
| sg13g2_IOPadInOut30mA | 3v3 | max | line65_1n_2p | 10 | 0.24 (transistor line65_1n_2p rx delay fall) | 0.91 (transistor line65_1n_2p rx delay rise) |
| sg13g2_IOPadInOut30mA | 3v3 | max | lumped_47p | 17 | 0.52 (error lumped_47p pad delay rise (%)) | 0.89 (error lumped_47p pad delay fall (%)) |
| sg13g2_IOPadInOut30mA | 1v8 | min | lumped_1p | 21 | 0.33 (transistor lumped_1p pad slew rise 20-80) | 1.00 (transistor lumped_1p pad slew rise 20-80) |
| sg13g2_IOPadInOut30mA | 1v8 | min | line65_1n_2p | 10 | 0.10 (error line65_1n_2p rx delay fall (%)) | 0.09 (transistor line65_1n_2p rx slew fall 20-80) |
| sg13g2_IOPadInOut30mA | 1v8 | min | lumped_47p | 76 | 0.41 (error lumped_47p pad delay rise (%)) | 0.37 (error lumped_47p pad delay rise (%)) |
| sg13g2_IOPadOut16mA | 3v3 | max | lumped_1p | 4.2 | 0.32 (transistor lumped_1p pad slew rise 20-80) | 1.34 (error lumped_1p pad slew rise 20-80 (%)) |
| sg13g2_IOPadOut16mA | 3v3 | max | line65_1n_2p | 10 | 0.39 (transistor line65_1n_2p rx slew fall 20-80) | 1.55 (transistor line65_1n_2p rx delay rise) |
| sg13g2_IOPadOut16mA | 3v3 | max | lumped_47p | 25 | 0.72 (error lumped_47p pad delay rise (%)) | 0.80 (error lumped_47p pad delay rise (%)) |
| sg13g2_IOPadOut16mA | 1v8 | min | lumped_1p | 15 | 0.46 (transistor lumped_1p pad delay rise) | 0.95 (transistor lumped_1p pad slew rise 20-80) |
| sg13g2_IOPadOut16mA | 1v8 | min | line65_1n_2p | 10 | 0.25 (transistor line65_1n_2p rx delay rise) | 0.59 (transistor line65_1n_2p rx delay fall) |
| sg13g2_IOPadOut16mA | 1v8 | min | lumped_47p | 120 | 0.28 (error lumped_47p pad delay rise (%)) | 0.54 (error lumped_47p pad delay rise (%)) |
| sg13g2_IOPadOut4mA | 3v3 | max | lumped_1p | 4.4 | 0.33 (transistor lumped_1p pad delay fall) | 0.61 (error lumped_1p pad delay fall (%)) |
| sg13g2_IOPadOut4mA | 3v3 | max | line65_1n_2p | 10 | 0.36 (transistor line65_1n_2p rx slew rise 20-80) | 1.35 (transistor line65_1n_2p rx slew rise 20-80) |
| sg13g2_IOPadOut4mA | 3v3 | max | lumped_47p | 91 | 0.13 (error lumped_47p pad delay fall (%)) | 0.04 (error lumped_47p pad slew fall 20-80 (%)) |
| sg13g2_IOPadOut4mA | 1v8 | min | lumped_1p | 16 | 0.24 (transistor lumped_1p pad delay rise) | 0.71 (transistor lumped_1p pad delay rise) |
| sg13g2_IOPadOut4mA | 1v8 | min | line65_1n_2p | 10 | 0.10 (error line65_1n_2p rx delay rise (%)) | 0.41 (error line65_1n_2p rx slew fall 20-80 (%)) |
| sg13g2_IOPadOut4mA | 1v8 | min | lumped_47p | 200 | 0.07 (error lumped_47p pad delay rise (%)) | 0.08 (error lumped_47p pad delay rise (%)) |

Chosen step within the bound: 18 of 18; twice the step out of it: 5 of 18.
