[IBIS Ver]      7.0
[Comment Char]  |_char
[File Name]     sg13g2_iopadin.ibs
[File Rev]      1.0
[Date]          2026-12-18
[Source]
tampad 0.1.0: the typ/min/max merge (tampad merge) of the single-corner files
sg13g2_iopadin_typ.ibs (typ), sg13g2_iopadin_min.ibs (min),
sg13g2_iopadin_max.ibs (max).
[Notes]
Corners: three single-corner tampad files merged by tampad merge, each
computed from the kit's transistor netlist (sg13g2_io.spi) and its ngspice
device models with ngspice-45; no number is taken from a datasheet or a
shipped library. typ = kit sections mos_tt, res_typ, dio_tt, iovdd 3.3 V, vdd
1.2 V, 25 C; min = kit sections mos_ss, res_wcs, dio_ss, iovdd 2.97 V, vdd
1.08 V, 125 C, the slow/weak corner with the hot temperature (slow for CMOS);
max = kit sections mos_ff, res_bcs, dio_ff, iovdd 3.63 V, vdd 1.32 V, -40 C,
the fast/strong corner.
Kit work-around: no pad transient runs with the kit's diodes.lib as shipped
(Timestep too small in the gate antenna diode). The runs use a run-time copy
of diodes.lib without the transit time tt on the darea and dparea models,
pulled in by the kit's own diode section of each corner (dio_tt, dio_ss,
dio_ff) of a run-time copy of cornerDIO.lib. DC results do not move; C_comp
moves 0.1 % (3.3 V, typ).
Core supply vdd as above for each corner (not an IBIS rail); the pad supply
iovdd is the Voltage Range.
Receiver: the floating local substrate node of the input resistor rppd (sub!)
is tied to iovss.
Vinl and Vinh: the unity-gain points of the DC transfer pad -> p2c, found on a
2 mV sweep and again on a 10 uV sweep around them; the receiver's first
inverter runs from vdd.
IQ exception 5.2.5: no S_overshoot_high, S_overshoot_low or D_overshoot rows
in Model Spec. They are ratings, the voltage and current a pad stands
statically or for a time, and neither the kit's transistor netlist nor its
device models hold one; the clamp currents tampad measures would mark a limit
only at a current tampad would have to choose (the input pad's clamps conduct
through its protection resistor, so they have no sharp onset).
The GND Clamp table is the input current that leaves through iovss, the POWER
Clamp table the rest; both swept from -VDD to 2 VDD.
C_comp: small-signal AC admittance at 1e+07 Hz of the pad, biased at VDD/2: C
= Im(Y)/(2 pi f).
Package: R_pkg, L_pkg and C_pkg are zero: this is the bare die pad.
C_comp: typ is the typ corner's; as IBIS asks, the min column holds the
smallest of the three corners' values (the max corner's) and the max column
the largest (the min corner's).
Merge: each I-V table of the three corners stands on one common voltage grid
chosen from their own points within the range all three cover; it holds all
those points, so each column is its corner's own table.
tampad.pad = sg13g2_IOPadIn
tampad.corners = typ,min,max
tampad.vdd.typ = 1.2
tampad.vdd.min = 1.08
tampad.vdd.max = 1.32
tampad.merge.iv_miss = 0
tampad.merge.wave_miss = 0
tampad.span = 3.63
tampad.version = 0.1.0
IQ Score: IQ0
tampad checks of IQ 3.0 levels 1-2 other than IBISCHK and 5.3.14 (told, not
gated): all pass; exceptions: 3.1.2, 5.2.5 (each explained in a paragraph of
its own).
IQ checks: IBISCHK was not run (IQ 3.0 check 2.1 not made), and IQ 3.0 section
1.4 counts a check not made as failed, so the score is IQ0. tampad's README
lists the checks it makes and those it does not (the level-2 checks against a
data sheet or at a viewer among them).
IQ exception 3.1.2: R_pkg, L_pkg and C_pkg are 0 at typ, min and max: the
model is of the bare die pad, which has no package, so they cannot be min <
typ < max as IQ 3.0 asks; how they were found is said above (Package).
[Disclaimer]
A model computed from the kit's transistor netlist and device models; not a
measurement of silicon.
|
[Component]     sg13g2_IOPadIn
[Manufacturer]  IHP open PDK sg13g2_io, model by tampad
[Package]
| variable    typ           min           max
R_pkg         0.00000E+00   0.00000E+00   0.00000E+00
L_pkg         0.00000E+00   0.00000E+00   0.00000E+00
C_pkg         0.00000E+00   0.00000E+00   0.00000E+00
[Pin]  signal_name    model_name
pad    pad            sg13g2_IOPadIn
iovdd  iovdd          POWER
iovss  iovss          GND
vdd    vdd            POWER
vss    vss            GND
|
[Model]         sg13g2_IOPadIn
Model_type      Input
Vinl = 5.84766E-01
Vinh = 5.92823E-01
| variable    typ           min           max
C_comp        1.05799E-13   1.01683E-13   1.09384E-13
|
[Model Spec]
| subparameter typ           min           max
Vinl          5.84766E-01   5.56880E-01   6.08255E-01
Vinh          5.92823E-01   5.64351E-01   6.19259E-01
|
[Temperature Range] 2.50000E+01   1.25000E+02   -4.00000E+01
[Voltage Range]     3.30000E+00   2.97000E+00   3.63000E+00
|
[GND Clamp]
|Voltage      typ           min           max
-3.63000E+00  -1.14364E-03  -1.18616E-03  -1.11807E-03
-2.01000E+00  -4.72423E-04  -5.17264E-04  -4.45388E-04
-1.85000E+00  -4.06130E-04  -4.53865E-04  -3.78951E-04
-1.72000E+00  -3.54565E-04  -4.02354E-04  -3.24970E-04
-1.35000E+00  -2.07802E-04  -2.55744E-04  -1.78119E-04
-1.28000E+00  -1.80036E-04  -2.30022E-04  -1.50336E-04
-1.24000E+00  -1.65584E-04  -2.15323E-04  -1.34460E-04
-9.60000E-01  -6.44174E-05  -1.12435E-04  -3.47430E-05
-9.40000E-01  -5.71912E-05  -1.05086E-04  -2.96148E-05
-9.30000E-01  -5.43755E-05  -1.01411E-04  -2.70507E-05
-8.60000E-01  -3.46657E-05  -7.99143E-05  -9.10184E-06
-8.00000E-01  -1.77715E-05  -6.14886E-05  -2.91234E-06
-7.80000E-01  -1.49528E-05  -5.53466E-05  -8.49171E-07
-7.20000E-01  -6.49653E-06  -3.69209E-05  -7.83850E-07
-6.90000E-01  -2.26841E-06  -3.12865E-05  -7.51190E-07
-5.60000E-01  -1.84103E-06  -6.87094E-06  -6.09661E-07
0.00000E+00   2.52329E-17   9.37853E-23   6.77820E-20
2.97000E+00   1.22055E-09   6.27054E-09   2.28254E-10
3.30000E+00   1.35617E-09   7.68953E-09   2.53615E-10
3.43000E+00   1.54398E-09   8.24853E-09   2.63606E-10
3.55000E+00   1.71735E-09   8.85963E-09   2.72829E-10
3.63000E+00   1.83293E-09   9.30023E-09   2.78977E-10
3.70000E+00   1.93406E-09   9.68576E-09   3.09497E-10
3.91000E+00   2.23745E-09   1.09706E-08   4.01057E-10
4.00000E+00   2.36748E-09   1.16346E-08   4.40297E-10
4.11000E+00   2.58368E-09   1.24462E-08   4.88256E-10
4.25000E+00   2.88694E-09   1.34792E-08   5.49296E-10
4.33000E+00   3.09671E-09   1.40694E-08   5.84176E-10
4.42000E+00   3.33270E-09   1.49867E-08   6.23416E-10
4.50000E+00   3.54247E-09   1.58020E-08   6.76230E-10
4.59000E+00   3.77846E-09   1.67193E-08   7.41206E-10
4.60000E+00   3.81607E-09   1.68212E-08   7.48425E-10
4.88000E+00   4.86919E-09   1.96750E-08   9.93782E-10
4.99000E+00   5.28292E-09   2.07961E-08   1.13625E-09
5.15000E+00   5.88470E-09   2.49474E-08   1.34349E-09
5.36000E+00   8.40651E-09   3.03960E-08   1.61548E-09
7.26000E+00   3.12229E-08   7.96927E-08   1.10502E-08
|
[POWER Clamp]
|Voltage      typ           min           max
-3.63000E+00  1.41306E-03   1.46258E-03   1.38332E-03
-2.02000E+00  5.84766E-04   6.37179E-04   5.53046E-04
-1.85000E+00  4.97306E-04   5.53620E-04   4.65378E-04
-1.73000E+00  4.38259E-04   4.94637E-04   4.03494E-04
-1.36000E+00  2.56196E-04   3.12773E-04   2.21170E-04
-1.29000E+00  2.21752E-04   2.80968E-04   1.86676E-04
-1.25000E+00  2.03859E-04   2.62794E-04   1.66965E-04
-9.70000E-01  7.86114E-05   1.35574E-04   4.32349E-05
-9.50000E-01  6.96651E-05   1.26487E-04   3.68359E-05
-9.40000E-01  6.61930E-05   1.21943E-04   3.36364E-05
-8.70000E-01  4.18885E-05   9.55911E-05   1.12399E-05
-8.10000E-01  2.10560E-05   7.30037E-05   3.49995E-06
-7.90000E-01  1.76299E-05   6.54746E-05   9.19961E-07
-7.30000E-01  7.35176E-06   4.28872E-05   8.50091E-07
-7.00000E-01  2.21267E-06   3.58741E-05   8.15155E-07
-5.80000E-01  1.83336E-06   7.82157E-06   6.75414E-07
-4.60000E-01  1.45404E-06   5.46105E-07   5.35673E-07
0.00000E+00   -4.00000E-17  -3.90500E-14  -1.70000E-17
2.97000E+00   -2.67392E-14  -1.05801E-12  -2.67331E-14
3.30000E+00   -2.97058E-14  -1.05918E-12  -2.97015E-14
3.53000E+00   -3.31372E-14  -1.06000E-12  -3.17705E-14
3.63000E+00   -3.46291E-14  -1.02250E-12  -3.26700E-14
3.69000E+00   -3.55243E-14  -1.00000E-12  -3.32338E-14
3.90000E+00   -3.86573E-14  -1.00000E-12  -3.52073E-14
3.99000E+00   -4.00000E-14  -1.00000E-12  -3.60531E-14
4.10000E+00   0.00000E+00   -1.00000E-12  -3.70868E-14
4.24000E+00   -1.00000E-13  -1.00000E-12  -3.84024E-14
4.32000E+00   -7.64706E-14  -1.00000E-12  -3.91542E-14
4.41000E+00   -5.00000E-14  -1.13636E-12  -4.00000E-14
4.49000E+00   -2.64706E-14  -1.25758E-12  -4.00000E-14
4.58000E+00   0.00000E+00   -1.39394E-12  -9.40000E-14
4.59000E+00   0.00000E+00   -1.40909E-12  -1.00000E-13
4.87000E+00   0.00000E+00   -1.83333E-12  0.00000E+00
4.98000E+00   0.00000E+00   -2.00000E-12  0.00000E+00
5.15000E+00   0.00000E+00   -3.34211E-12  0.00000E+00
5.35000E+00   0.00000E+00   -4.92105E-12  0.00000E+00
7.26000E+00   0.00000E+00   -2.00000E-11  0.00000E+00
|
[End]
