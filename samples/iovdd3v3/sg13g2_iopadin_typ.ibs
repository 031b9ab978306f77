[IBIS Ver]      7.0
[Comment Char]  |_char
[File Name]     sg13g2_iopadin_typ.ibs
[File Rev]      1.0
[Date]          2026-12-16
[Source]
tampad 0.1.0: ngspice-45 runs of the IHP SG13G2 transistor netlist, typ
corner.
[Notes]
Computed by tampad from the kit's transistor netlist (sg13g2_io.spi) and its
ngspice device models (mos_tt, res_typ) with ngspice-45; no number is taken
from a datasheet or a shipped library.
Kit work-around: no pad transient runs with the kit's diodes.lib as shipped
(Timestep too small in the gate antenna diode). The runs use a run-time copy
of diodes.lib without the transit time tt on the darea and dparea models. DC
results do not move; C_comp moves 0.1 % (3.3 V, typ).
Core supply vdd = 1.2 V (not an IBIS rail); the pad supply iovdd is the
Voltage Range.
Receiver: the floating local substrate node of the input resistor rppd (sub!)
is tied to iovss.
Vinl and Vinh: the unity-gain points of the DC transfer pad -> p2c; the
receiver's first inverter runs from vdd.
The GND Clamp table is the input current that leaves through iovss, the POWER
Clamp table the rest; both swept from -VDD to 2 VDD.
C_comp: small-signal AC admittance at 1e+07 Hz of the pad, biased at VDD/2: C
= Im(Y)/(2 pi f).
Package: R_pkg, L_pkg and C_pkg are zero: this is the bare die pad.
tampad.pad = sg13g2_IOPadIn
tampad.corner = typ
tampad.iovdd = 3.3
tampad.vdd = 1.2
tampad.temp = 25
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
C_comp        1.05799E-13   NA            NA
|
[Temperature Range] 2.50000E+01   NA            NA
[Voltage Range]     3.30000E+00   NA            NA
|
[GND Clamp]
|Voltage      typ           min           max
-3.30000E+00  -1.00449E-03  NA            NA
-2.13000E+00  -5.20185E-04  NA            NA
-1.38000E+00  -2.18707E-04  NA            NA
-9.60000E-01  -6.37296E-05  NA            NA
-8.30000E-01  -2.49082E-05  NA            NA
-7.40000E-01  -7.03637E-06  NA            NA
-5.70000E-01  -4.13664E-08  NA            NA
3.91000E+00   2.20386E-09   NA            NA
4.01000E+00   2.38638E-09   NA            NA
4.08000E+00   2.52288E-09   NA            NA
4.18000E+00   2.73117E-09   NA            NA
4.31000E+00   3.02744E-09   NA            NA
4.74000E+00   4.25462E-09   NA            NA
5.47000E+00   7.57973E-09   NA            NA
6.60000E+00   1.85267E-08   NA            NA
|
[POWER Clamp]
|Voltage      typ           min           max
-3.30000E+00  1.24021E-03   NA            NA
-2.17000E+00  6.59200E-04   NA            NA
-1.44000E+00  2.93977E-04   NA            NA
-1.01000E+00  9.43890E-05   NA            NA
-8.80000E-01  4.32217E-05   NA            NA
-7.80000E-01  1.35952E-05   NA            NA
-7.10000E-01  2.94649E-06   NA            NA
-6.10000E-01  1.00450E-07   NA            NA
3.87000E+00   -3.49000E-14  NA            NA
4.04000E+00   -4.00000E-14  NA            NA
4.13000E+00   0.00000E+00   NA            NA
4.26000E+00   0.00000E+00   NA            NA
4.68000E+00   0.00000E+00   NA            NA
5.43000E+00   0.00000E+00   NA            NA
6.60000E+00   0.00000E+00   NA            NA
|
[End]
