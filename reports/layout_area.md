# The pad cells' area from the kit's layout

Written by `python3 -m tampad.verify.layout_report` (tampad.kits.layout); tests/test_layout.py holds this file to the code. Lengths in um, areas in um^2.

- (a) boundary: the cell's own `prBoundary.boundary` rectangle in sg13g2_io.gds (the layer as the kit's sg13g2.lyp names it; sg13g2.map's DIEAREA). The libraries' `area` and `cell_footprint` are this.
- (b) drawn metal: the bounding box of the cell's Metal1..TopMetal2 shapes over its whole hierarchy. It meets (a) on every edge, but for the supply pads' core edge: they have no signal pin there, and their metal stops short of it (by at most 2 um, tampad.kits.layout.OPEN_EDGE_NM).
- (c) LEF: the MACRO's ORIGIN and SIZE in the kit's sg13g2_io.lef; equal to (a) to the nm.
- kit: the `area` of the kit's sg13g2_io_typ_1p2V_3p3V_25C.lib, read in place: for comparison only.

| cell | (a) boundary | area (a) | cell_footprint | (b) drawn metal | (c) LEF | kit's area | ours / kit - 1 |
|---|---|---|---|---|---|---|---|
| sg13g2_IOPadOut4mA | 80 x 180 | 14400 | pad_out_80x180 | 80 x 180 | 80 x 180 | 14400 | +0.00 % |
| sg13g2_IOPadOut16mA | 80 x 180 | 14400 | pad_out_80x180 | 80 x 180 | 80 x 180 | 14400 | +0.00 % |
| sg13g2_IOPadOut30mA | 80 x 180 | 14400 | pad_out_80x180 | 80 x 180 | 80 x 180 | 14400 | +0.00 % |
| sg13g2_IOPadInOut30mA | 80 x 180 | 14400 | pad_inout_80x180 | 80 x 180 | 80 x 180 | 14400 | +0.00 % |
| sg13g2_IOPadIn | 80 x 180 | 14400 | pad_in_80x180 | 80 x 180 | 80 x 180 | 14400 | +0.00 % |
| sg13g2_IOPadVdd | 80 x 180 | 14400 | pad_vdd_80x180 | 80 x 178 | 80 x 180 | 14400 | +0.00 % |
| sg13g2_IOPadVss | 80 x 180 | 14400 | pad_vss_80x180 | 80 x 178 | 80 x 180 | 14400 | +0.00 % |
| sg13g2_IOPadIOVdd | 80 x 180 | 14400 | pad_iovdd_80x180 | 80 x 178 | 80 x 180 | 14400 | +0.00 % |
| sg13g2_IOPadIOVss | 80 x 180 | 14400 | pad_iovss_80x180 | 80 x 178 | 80 x 180 | 14400 | +0.00 % |
| sg13g2_IOPadAnalog | 80 x 180 | 14400 | pad_analog_80x180 | 80 x 180 | 80 x 180 | 14400 | +0.00 % |
