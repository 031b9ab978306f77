# The step study (issue 27)

Each load deck's largest time step is its fastest feature over 64 points (tampad.characterise.steps).  Each case plays the check's own decks (transistor pad and the chosen variant, from the merged files in samples/) at the chosen step and at twice it, each against the same decks at a 4x finer step.  Columns: the worst move of any figure (delays, 20-80 % slews of both, and the row's error) in units of its bound max(0.2 ps, 0.1 %); at most 1 holds.

Made by `python3 studies/step_study.py` (264 runs, 303 s of ngspice CPU).

| pad | iovdd | corner | load | step (ps) | chosen: worst / bound | twice the step: worst / bound |
|---|---|---|---|---|---|---|
| sg13g2_IOPadInOut30mA | 3v3 | max | lumped_1p | 5.2 | 0.23 (transistor lumped_1p pad slew rise 20-80) | 0.31 (transistor lumped_1p pad delay fall) |
| sg13g2_IOPadInOut30mA | 3v3 | max | line65_1n_2p | 16 | 0.24 (model line65_1n_2p rx slew rise 20-80) | 0.68 (error line65_1n_2p rx slew fall 20-80 (%)) |
| sg13g2_IOPadInOut30mA | 3v3 | max | lumped_47p | 59 | 0.22 (transistor lumped_47p pad slew fall 20-80) | 0.70 (model lumped_47p pad slew rise 20-80) |
| sg13g2_IOPadInOut30mA | 1v8 | min | lumped_1p | 22 | 0.25 (error lumped_1p pad slew fall 20-80 (%)) | 0.46 (error lumped_1p pad slew fall 20-80 (%)) |
| sg13g2_IOPadInOut30mA | 1v8 | min | line65_1n_2p | 91 | 0.55 (transistor line65_1n_2p rx slew fall 20-80) | 0.36 (transistor line65_1n_2p rx slew fall 20-80) |
| sg13g2_IOPadInOut30mA | 1v8 | min | lumped_47p | 200 | 0.12 (model lumped_47p pad slew fall 20-80) | 0.41 (model lumped_47p pad slew fall 20-80) |
| sg13g2_IOPadOut16mA | 3v3 | max | lumped_1p | 5.3 | 0.47 (transistor lumped_1p pad slew rise 20-80) | 1.15 (error lumped_1p pad slew rise 20-80 (%)) |
| sg13g2_IOPadOut16mA | 3v3 | max | line65_1n_2p | 11 | 0.28 (model line65_1n_2p rx slew fall 20-80) | 0.67 (error line65_1n_2p rx slew rise 20-80 (%)) |
| sg13g2_IOPadOut16mA | 3v3 | max | lumped_47p | 100 | 0.20 (transistor lumped_47p pad slew fall 20-80) | 0.73 (model lumped_47p pad slew fall 20-80) |
| sg13g2_IOPadOut16mA | 1v8 | min | lumped_1p | 22 | 0.41 (transistor lumped_1p pad slew rise 20-80) | 1.48 (transistor lumped_1p pad slew rise 20-80) |
| sg13g2_IOPadOut16mA | 1v8 | min | line65_1n_2p | 110 | 3.01 (error line65_1n_2p rx delay fall (%)) | 0.35 (error line65_1n_2p rx delay fall (%)) |
| sg13g2_IOPadOut16mA | 1v8 | min | lumped_47p | 200 | 0.03 (transistor lumped_47p pad slew rise 20-80) | 0.12 (model lumped_47p pad slew rise 20-80) |
| sg13g2_IOPadOut4mA | 3v3 | max | lumped_1p | 10 | 0.30 (error lumped_1p pad delay fall (%)) | 0.51 (model lumped_1p pad slew rise 20-80) |
| sg13g2_IOPadOut4mA | 3v3 | max | line65_1n_2p | 20 | 0.70 (transistor line65_1n_2p rx slew rise 20-80) | 0.34 (transistor line65_1n_2p rx slew rise 20-80) |
| sg13g2_IOPadOut4mA | 3v3 | max | lumped_47p | 200 | 0.04 (transistor lumped_47p pad slew fall 20-80) | 0.21 (model lumped_47p pad slew fall 20-80) |
| sg13g2_IOPadOut4mA | 1v8 | min | lumped_1p | 52 | 0.21 (transistor lumped_1p pad slew fall 20-80) | 0.65 (model lumped_1p pad slew rise 20-80) |
| sg13g2_IOPadOut4mA | 1v8 | min | line65_1n_2p | 200 | 0.44 (error line65_1n_2p rx slew fall 20-80 (%)) | 0.05 (error line65_1n_2p rx delay rise (%)) |
| sg13g2_IOPadOut4mA | 1v8 | min | lumped_47p | 200 | 0.00 (transistor lumped_47p pad delay rise) | 0.01 (transistor lumped_47p pad slew rise 20-80) |

Chosen step within the bound: 17 of 18; twice the step out of it: 2 of 18.
