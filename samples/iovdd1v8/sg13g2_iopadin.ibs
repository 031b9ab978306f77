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
shipped library. typ = kit sections mos_tt, res_typ, dio_tt, iovdd 1.8 V, vdd
1.2 V, 25 C; min = kit sections mos_ss, res_wcs, dio_ss, iovdd 1.62 V, vdd
1.08 V, 125 C, the slow/weak corner with the hot temperature (slow for CMOS);
max = kit sections mos_ff, res_bcs, dio_ff, iovdd 1.98 V, vdd 1.32 V, -40 C,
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
tampad.span = 1.98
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
C_comp        1.15764E-13   1.10911E-13   1.20694E-13
|
[Model Spec]
| subparameter typ           min           max
Vinl          5.84766E-01   5.56880E-01   6.08255E-01
Vinh          5.92823E-01   5.64351E-01   6.19259E-01
|
[Temperature Range] 2.50000E+01   1.25000E+02   -4.00000E+01
[Voltage Range]     1.80000E+00   1.62000E+00   1.98000E+00
|
[GND Clamp]
|Voltage      typ           min           max
-1.98000E+00  -4.60491E-04  -5.07793E-04  -4.31110E-04
-1.29000E+00  -1.84569E-04  -2.32757E-04  -1.54860E-04
-1.25000E+00  -1.68573E-04  -2.18033E-04  -1.38846E-04
-1.22000E+00  -1.57637E-04  -2.06990E-04  -1.26835E-04
-1.01000E+00  -8.10838E-05  -1.29687E-04  -5.08128E-05
-9.90000E-01  -7.37930E-05  -1.22325E-04  -4.50191E-05
-9.80000E-01  -7.07711E-05  -1.18644E-04  -4.21222E-05
-8.80000E-01  -4.05525E-05  -8.66114E-05  -1.31535E-05
-8.20000E-01  -2.24213E-05  -6.73919E-05  -6.76159E-06
-7.60000E-01  -1.43718E-05  -4.81724E-05  -3.69680E-07
-7.50000E-01  -1.30302E-05  -4.49691E-05  -3.64816E-07
-6.60000E-01  -9.55915E-07  -2.43043E-05  -3.21038E-07
-6.20000E-01  -8.97981E-07  -1.51199E-05  -3.01581E-07
-5.10000E-01  -7.38662E-07  -2.88788E-06  -2.48075E-07
0.00000E+00   2.52329E-17   9.07931E-23   6.77820E-20
1.62000E+00   3.69878E-10   2.80458E-09   4.25738E-11
1.80000E+00   4.10975E-10   3.15841E-09   4.73042E-11
1.98000E+00   4.88764E-10   3.51223E-09   5.20346E-11
2.15000E+00   5.62232E-10   3.84640E-09   6.56996E-11
2.26000E+00   6.09770E-10   4.10659E-09   7.45417E-11
2.38000E+00   6.61629E-10   4.40997E-09   8.41875E-11
2.47000E+00   7.00524E-10   4.66138E-09   9.14219E-11
2.55000E+00   7.46536E-10   4.88486E-09   9.78525E-11
2.60000E+00   7.77130E-10   5.02453E-09   1.01872E-10
2.63000E+00   7.95486E-10   5.12255E-09   1.04283E-10
2.75000E+00   8.76466E-10   5.51461E-09   1.13929E-10
2.80000E+00   9.10208E-10   5.67798E-09   1.20086E-10
2.87000E+00   9.65971E-10   5.90668E-09   1.28707E-10
2.91000E+00   9.97835E-10   6.03737E-09   1.34286E-10
3.00000E+00   1.06953E-09   6.48348E-09   1.46838E-10
3.05000E+00   1.10936E-09   6.73132E-09   1.55121E-10
3.21000E+00   1.31500E-09   7.52441E-09   1.81625E-10
3.96000E+00   2.27895E-09   1.12420E-08   3.88018E-10
|
[POWER Clamp]
|Voltage      typ           min           max
-1.98000E+00  5.64847E-04   6.20571E-04   5.30207E-04
-1.29000E+00  2.22659E-04   2.79572E-04   1.87317E-04
-1.25000E+00  2.02822E-04   2.61420E-04   1.67440E-04
-1.23000E+00  1.93810E-04   2.52344E-04   1.57501E-04
-1.02000E+00  9.91811E-05   1.57044E-04   6.31730E-05
-1.00000E+00  9.01689E-05   1.47968E-04   5.59688E-05
-9.80000E-01  8.27136E-05   1.38892E-04   4.87647E-05
-8.90000E-01  4.91647E-05   1.03637E-04   1.63460E-05
-8.30000E-01  2.67987E-05   8.01328E-05   8.36559E-06
-7.70000E-01  1.25471E-05   5.66292E-05   3.85173E-07
-7.60000E-01  1.01719E-05   5.27119E-05   3.80171E-07
-7.50000E-01  7.79663E-06   4.98558E-05   3.75169E-07
-6.70000E-01  8.57902E-07   2.70069E-05   3.35151E-07
-6.40000E-01  8.19488E-07   1.84386E-05   3.20144E-07
-5.30000E-01  6.78639E-07   2.97753E-06   2.65119E-07
0.00000E+00   -2.00000E-18  -3.90700E-14  0.00000E+00
1.62000E+00   -1.45853E-14  -1.04584E-12  -1.45800E-14
1.80000E+00   -1.62057E-14  -1.04731E-12  -1.62000E-14
1.98000E+00   -1.77860E-14  -1.04878E-12  -1.78200E-14
2.13000E+00   -1.91028E-14  -1.05000E-12  -1.92371E-14
2.24000E+00   -2.00686E-14  -1.10000E-12  -2.02763E-14
2.37000E+00   -2.12099E-14  -1.00000E-12  -2.15045E-14
2.46000E+00   -2.20000E-14  -1.00000E-12  -2.23547E-14
2.60000E+00   -2.75000E-15  -1.00000E-12  -2.36774E-14
2.62000E+00   0.00000E+00   -1.00000E-12  -2.38663E-14
2.74000E+00   -7.05882E-14  -1.00000E-12  -2.50000E-14
2.79000E+00   -1.00000E-13  -1.00000E-12  -1.45833E-14
2.86000E+00   -7.30769E-14  -1.00000E-12  0.00000E+00
2.91000E+00   -5.38462E-14  -1.00000E-12  0.00000E+00
2.99000E+00   -2.30769E-14  -1.00000E-12  0.00000E+00
3.05000E+00   0.00000E+00   -1.00000E-12  0.00000E+00
3.20000E+00   0.00000E+00   -1.00000E-12  0.00000E+00
3.96000E+00   0.00000E+00   -1.00000E-12  0.00000E+00
|
[End]
