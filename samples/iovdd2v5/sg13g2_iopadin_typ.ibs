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
tampad.iovdd = 2.5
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
C_comp        1.10383E-13   NA            NA
|
[Temperature Range] 2.50000E+01   NA            NA
[Voltage Range]     2.50000E+00   NA            NA
|
[GND Clamp]
|Voltage      typ           min           max
-2.50000E+00  -6.72337E-04  NA            NA
-1.71000E+00  -3.49625E-04  NA            NA
-1.20000E+00  -1.49641E-04  NA            NA
-9.00000E-01  -4.46197E-05  NA            NA
-7.30000E-01  -5.78130E-06  NA            NA
-5.70000E-01  -4.13664E-08  NA            NA
3.11000E+00   1.16588E-09   NA            NA
3.27000E+00   1.32409E-09   NA            NA
3.45000E+00   1.52724E-09   NA            NA
3.76000E+00   1.95198E-09   NA            NA
4.26000E+00   2.89921E-09   NA            NA
5.00000E+00   5.20588E-09   NA            NA
|
[POWER Clamp]
|Voltage      typ           min           max
-2.50000E+00  8.27759E-04   NA            NA
-1.76000E+00  4.52173E-04   NA            NA
-1.26000E+00  2.07539E-04   NA            NA
-9.50000E-01  6.96651E-05   NA            NA
-7.70000E-01  1.14634E-05   NA            NA
-6.10000E-01  1.00450E-07   NA            NA
3.07000E+00   -2.77000E-14  NA            NA
3.23000E+00   -3.00000E-14  NA            NA
3.40000E+00   0.00000E+00   NA            NA
3.70000E+00   0.00000E+00   NA            NA
4.21000E+00   0.00000E+00   NA            NA
5.00000E+00   0.00000E+00   NA            NA
|
[End]
