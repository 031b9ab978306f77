[IBIS Ver]      7.0
[Comment Char]  |_char
[File Name]     sg13g2_iopadin.ibs
[File Rev]      1.0
[Date]          2026-12-16
[Source]
tampad 0.1.0: the typ/min/max merge (tampad merge) of the single-corner files
sg13g2_iopadin_typ.ibs (typ), sg13g2_iopadin_min.ibs (min),
sg13g2_iopadin_max.ibs (max).
[Notes]
Corners: three single-corner tampad files merged by tampad merge, each
computed from the kit's transistor netlist (sg13g2_io.spi) and its ngspice
device models with ngspice-45; no number is taken from a datasheet or a
shipped library. typ = kit sections mos_tt, res_typ, dio_tt, iovdd 2.5 V, vdd
1.2 V, 25 C; min = kit sections mos_ss, res_wcs, dio_ss, iovdd 2.25 V, vdd
1.08 V, 125 C, the slow/weak corner with the hot temperature (slow for CMOS);
max = kit sections mos_ff, res_bcs, dio_ff, iovdd 2.75 V, vdd 1.32 V, -40 C,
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
Vinl and Vinh: the unity-gain points of the DC transfer pad -> p2c; the
receiver's first inverter runs from vdd.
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
tampad.span = 2.75
tampad.version = 0.1.0
[Disclaimer]
A model computed from the kit's transistor netlist and device models; not a
measurement of silicon.
|
[Component]     sg13g2_IOPadIn
[Manufacturer]  IHP open PDK sg13g2_io, model by tampad
[Package]
| variable    typ           min           max
R_pkg         0.00000E+00   NA            NA
L_pkg         0.00000E+00   NA            NA
C_pkg         0.00000E+00   NA            NA
[Pin]  signal_name    model_name
pad    pad            sg13g2_IOPadIn
iovdd  iovdd          POWER
iovss  iovss          GND
vdd    vdd            POWER
vss    vss            GND
|
[Model]         sg13g2_IOPadIn
Model_type      Input
Vinl = 5.83719E-01
Vinh = 5.93921E-01
| variable    typ           min           max
C_comp        1.10383E-13   1.05874E-13   1.14600E-13
|
[Model Spec]
| subparameter typ           min           max
Vinl          5.83719E-01   5.56006E-01   6.07066E-01
Vinh          5.93921E-01   5.65756E-01   6.20034E-01
|
[Temperature Range] 2.50000E+01   1.25000E+02   -4.00000E+01
[Voltage Range]     2.50000E+00   2.25000E+00   2.75000E+00
|
[GND Clamp]
|Voltage      typ           min           max
-2.75000E+00  -7.76454E-04  -8.20568E-04  -7.49925E-04
-2.10000E+00  -5.08377E-04  -5.53675E-04  -4.84294E-04
-1.99000E+00  -4.63010E-04  -5.09997E-04  -4.39341E-04
-1.34000E+00  -2.03162E-04  -2.51899E-04  -1.73711E-04
-1.31000E+00  -1.92154E-04  -2.40995E-04  -1.61451E-04
-9.90000E-01  -7.47374E-05  -1.24684E-04  -4.42269E-05
-9.60000E-01  -6.37296E-05  -1.13780E-04  -3.67796E-05
-8.80000E-01  -4.26705E-05  -8.47023E-05  -1.69201E-05
-8.30000E-01  -2.95085E-05  -6.96488E-05  -4.50791E-06
-7.50000E-01  -8.44940E-06  -4.55632E-05  -4.42423E-06
-7.30000E-01  -7.46241E-06  -3.95418E-05  -4.40331E-06
-6.20000E-01  -2.03393E-06  -1.51199E-05  -4.28826E-06
-5.80000E-01  -5.99435E-08  -1.04695E-05  -4.24642E-06
-5.20000E-01  -5.89524E-08  -3.49395E-06  -4.18366E-06
-3.90000E-01  -5.68050E-08  -1.66239E-07  -4.04768E-06
2.70000E+00   -5.76261E-09  5.33857E-09   -8.15621E-07
2.82000E+00   -3.78038E-09  5.73413E-09   -6.90104E-07
2.92000E+00   -2.12852E-09  6.08548E-09   -5.85506E-07
3.04000E+00   -1.46295E-10  6.53487E-09   -4.59989E-07
3.12000E+00   1.17519E-09   6.86006E-09   -3.76311E-07
3.20000E+00   1.25492E-09   7.18525E-09   -2.92633E-07
3.28000E+00   1.33464E-09   7.57665E-09   -2.08955E-07
3.37000E+00   1.43342E-09   8.01698E-09   -1.14818E-07
3.48000E+00   1.56501E-09   8.55515E-09   2.39492E-10
3.50000E+00   1.58894E-09   8.65300E-09   2.44700E-10
3.61000E+00   1.75032E-09   9.19117E-09   2.73345E-10
3.66000E+00   1.82367E-09   9.43580E-09   2.88471E-10
3.78000E+00   1.99971E-09   1.02771E-08   3.24773E-10
3.88000E+00   2.14642E-09   1.09781E-08   3.63605E-10
4.10000E+00   2.63277E-09   1.25204E-08   4.49034E-10
4.40000E+00   3.29597E-09   1.46236E-08   7.49665E-10
4.52000E+00   3.56125E-09   1.60876E-08   8.69918E-10
5.50000E+00   7.73123E-09   2.80434E-08   1.85198E-09
|
[POWER Clamp]
|Voltage      typ           min           max
-2.75000E+00  9.57010E-04   1.00851E-03   9.26094E-04
-2.15000E+00  6.49665E-04   7.02506E-04   6.21330E-04
-2.02000E+00  5.83074E-04   6.38242E-04   5.55298E-04
-1.41000E+00  2.79800E-04   3.36696E-04   2.45454E-04
-1.38000E+00  2.64885E-04   3.22964E-04   2.30216E-04
-1.35000E+00  2.51092E-04   3.09232E-04   2.14978E-04
-1.03000E+00  1.03962E-04   1.62760E-04   6.73395E-05
-1.00000E+00  9.01689E-05   1.49028E-04   5.70504E-05
-9.50000E-01  7.07721E-05   1.26142E-04   3.99019E-05
-8.70000E-01  3.97372E-05   9.46519E-05   1.24643E-05
-8.60000E-01  3.68325E-05   9.07156E-05   9.03459E-06
-7.90000E-01  1.64999E-05   6.31617E-05   4.20166E-06
-7.80000E-01  1.35952E-05   6.00318E-05   3.51124E-06
-7.30000E-01  9.39219E-06   4.43823E-05   5.91461E-08
-6.70000E-01  4.34859E-06   2.56029E-05   5.83227E-08
-6.20000E-01  1.45580E-07   1.60875E-05   5.76366E-08
-5.70000E-01  1.43613E-07   6.57215E-06   5.69504E-08
-4.50000E-01  1.38891E-07   4.19141E-07   5.53037E-08
2.64000E+00   1.73122E-08   -1.05500E-12  1.28996E-08
2.77000E+00   1.21972E-08   -1.06000E-12  1.11156E-08
2.87000E+00   8.26262E-09   -1.10000E-12  9.74330E-09
2.98000E+00   3.93457E-09   -1.00000E-12  8.23377E-09
3.08000E+00   -2.78000E-14  -1.06667E-12  6.86147E-09
3.13000E+00   -2.84471E-14  -1.10000E-12  6.17532E-09
3.25000E+00   -3.00000E-14  -1.07391E-12  4.52856E-09
3.46000E+00   0.00000E+00   -1.02826E-12  1.64673E-09
3.58000E+00   0.00000E+00   -1.00217E-12  -3.00000E-14
3.59000E+00   0.00000E+00   -1.00000E-12  -3.43750E-14
3.74000E+00   0.00000E+00   -1.00000E-12  -1.00000E-13
3.84000E+00   0.00000E+00   -1.00000E-12  -6.87500E-14
4.06000E+00   0.00000E+00   -1.00000E-12  0.00000E+00
4.35000E+00   0.00000E+00   -1.00000E-12  0.00000E+00
4.49000E+00   0.00000E+00   -8.78261E-13  0.00000E+00
5.50000E+00   0.00000E+00   0.00000E+00   0.00000E+00
|
[End]
