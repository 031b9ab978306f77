[IBIS Ver]      7.0
[Comment Char]  |_char
[File Name]     sg13g2_iopadinout30ma_typ.ibs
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
Receiver: the floating local substrate node of the input resistor rppd (sub!)
is tied to iovss.
Core supply vdd = 1.2 V (not an IBIS rail); the pad supply iovdd is the
Voltage Range.
Pullup and Pulldown tables are the driver-on current minus the driver-off
current (c2p_en = 0). The GND Clamp table is the driver-off current that
leaves through iovss, the POWER Clamp table the rest; both swept from -VDD to
2 VDD.
Waveforms: time zero is the 50 % point of the c2p edge (25 ps 0-100 % ramp);
they include the level shifters' and pre-driver's delay.
C_comp: small-signal AC admittance at 1e+07 Hz of the pad with the driver
disabled, biased at VDD/2: C = Im(Y)/(2 pi f).
Vinl and Vinh: the unity-gain points of the DC transfer pad -> p2c (driver
disabled); the receiver's first inverter runs from vdd.
Package: R_pkg, L_pkg and C_pkg are zero: this is the bare die pad.
tampad.pad = sg13g2_IOPadInOut30mA
tampad.corner = typ
tampad.iovdd = 2.5
tampad.vdd = 1.2
tampad.temp = 27
tampad.version = 0.1.0
[Disclaimer]
A model computed from the kit's transistor netlist and device models; not a
measurement of silicon.
|
[Component]     sg13g2_IOPadInOut30mA
[Manufacturer]  IHP open PDK (sg13g2_io); model by tampad
[Package]
| variable    typ           min           max
R_pkg         0.00000E+00   NA            NA
L_pkg         0.00000E+00   NA            NA
C_pkg         0.00000E+00   NA            NA
[Pin]  signal_name    model_name
pad    pad            sg13g2_IOPadInOut30mA
iovdd  iovdd          POWER
iovss  iovss          GND
vdd    vdd            POWER
vss    vss            GND
|
[Model]         sg13g2_IOPadInOut30mA
Model_type      I/O
Polarity        Non-Inverting
Enable          Active-High
Vinl = 5.84023E-01
Vinh = 5.93992E-01
Vmeas = 1.25000E+00
| variable    typ           min           max
C_comp        2.36820E-13   NA            NA
|
[Temperature Range] 2.70000E+01   NA            NA
[Voltage Range]     2.50000E+00   NA            NA
|
[Pulldown]
|Voltage      typ           min           max
-2.50000E+00  -2.92211E-02  NA            NA
-1.62000E+00  -2.83248E-02  NA            NA
-1.30000E+00  -2.65997E-02  NA            NA
-1.03000E+00  -2.41052E-02  NA            NA
-9.20000E-01  -2.27254E-02  NA            NA
-8.60000E-01  -2.18676E-02  NA            NA
-8.30000E-01  -2.14089E-02  NA            NA
-8.00000E-01  -2.09298E-02  NA            NA
-7.50000E-01  -2.00866E-02  NA            NA
-6.80000E-01  -1.87956E-02  NA            NA
-6.30000E-01  -1.77500E-02  NA            NA
-5.80000E-01  -1.65981E-02  NA            NA
-5.20000E-01  -1.50927E-02  NA            NA
-4.20000E-01  -1.23637E-02  NA            NA
-3.00000E-02  -8.75442E-04  NA            NA
3.00000E-02   8.62958E-04   NA            NA
1.10000E-01   3.08051E-03   NA            NA
2.00000E-01   5.38337E-03   NA            NA
3.40000E-01   8.46571E-03   NA            NA
5.40000E-01   1.17605E-02   NA            NA
8.30000E-01   1.46520E-02   NA            NA
1.32000E+00   1.67935E-02   NA            NA
1.65000E+00   1.74246E-02   NA            NA
1.90000E+00   1.77252E-02   NA            NA
2.08000E+00   1.78882E-02   NA            NA
2.23000E+00   1.80010E-02   NA            NA
2.34000E+00   1.80737E-02   NA            NA
2.45000E+00   1.81397E-02   NA            NA
2.54000E+00   1.81895E-02   NA            NA
2.63000E+00   1.82362E-02   NA            NA
2.87000E+00   1.83490E-02   NA            NA
2.96000E+00   1.83883E-02   NA            NA
3.01000E+00   1.84098E-02   NA            NA
3.06000E+00   1.84310E-02   NA            NA
3.11000E+00   1.84521E-02   NA            NA
3.16000E+00   1.84732E-02   NA            NA
3.22000E+00   1.84987E-02   NA            NA
3.25000E+00   1.85115E-02   NA            NA
3.29000E+00   1.85288E-02   NA            NA
3.33000E+00   1.85464E-02   NA            NA
3.38000E+00   1.85688E-02   NA            NA
3.43000E+00   1.85919E-02   NA            NA
3.51000E+00   1.86306E-02   NA            NA
3.76000E+00   1.87729E-02   NA            NA
4.11000E+00   1.90630E-02   NA            NA
5.00000E+00   2.09178E-02   NA            NA
|
[Pullup]
|Voltage      typ           min           max
-2.50000E+00  3.91237E-02   NA            NA
-1.61000E+00  3.10427E-02   NA            NA
-1.26000E+00  2.68093E-02   NA            NA
-1.01000E+00  2.31906E-02   NA            NA
-9.30000E-01  2.19050E-02   NA            NA
-8.80000E-01  2.10770E-02   NA            NA
-8.30000E-01  2.02392E-02   NA            NA
-7.90000E-01  1.95318E-02   NA            NA
-7.50000E-01  1.87695E-02   NA            NA
-7.20000E-01  1.81605E-02   NA            NA
-6.60000E-01  1.68532E-02   NA            NA
-6.10000E-01  1.56815E-02   NA            NA
-5.60000E-01  1.44445E-02   NA            NA
-5.10000E-01  1.31522E-02   NA            NA
-4.60000E-01  1.18163E-02   NA            NA
-3.70000E-01  9.35395E-03   NA            NA
-1.30000E-01  3.08023E-03   NA            NA
-4.00000E-02  9.21745E-04   NA            NA
5.00000E-02   -1.11885E-03  NA            NA
1.60000E-01   -3.44464E-03  NA            NA
2.70000E-01   -5.56644E-03  NA            NA
4.20000E-01   -8.08773E-03  NA            NA
6.00000E-01   -1.05017E-02  NA            NA
8.50000E-01   -1.28120E-02  NA            NA
1.18000E+00   -1.45126E-02  NA            NA
1.67000E+00   -1.56125E-02  NA            NA
1.96000E+00   -1.59208E-02  NA            NA
2.16000E+00   -1.60647E-02  NA            NA
2.30000E+00   -1.61441E-02  NA            NA
2.39000E+00   -1.61882E-02  NA            NA
2.47000E+00   -1.62235E-02  NA            NA
2.53000E+00   -1.62479E-02  NA            NA
2.92000E+00   -1.63743E-02  NA            NA
3.02000E+00   -1.64000E-02  NA            NA
3.08000E+00   -1.64144E-02  NA            NA
3.13000E+00   -1.64259E-02  NA            NA
3.18000E+00   -1.64369E-02  NA            NA
3.25000E+00   -1.64517E-02  NA            NA
3.30000E+00   -1.64619E-02  NA            NA
3.33000E+00   -1.64678E-02  NA            NA
3.36000E+00   -1.64736E-02  NA            NA
3.42000E+00   -1.64848E-02  NA            NA
3.53000E+00   -1.65044E-02  NA            NA
3.80000E+00   -1.65483E-02  NA            NA
4.12000E+00   -1.65974E-02  NA            NA
5.00000E+00   -1.68535E-02  NA            NA
|
[GND Clamp]
|Voltage      typ           min           max
-2.50000E+00  -4.19262E-02  NA            NA
-1.62000E+00  -1.83759E-02  NA            NA
-1.30000E+00  -1.06296E-02  NA            NA
-1.03000E+00  -4.84273E-03  NA            NA
-9.20000E-01  -2.84479E-03  NA            NA
-8.60000E-01  -1.94462E-03  NA            NA
-8.30000E-01  -1.58355E-03  NA            NA
-8.00000E-01  -1.29810E-03  NA            NA
-7.50000E-01  -9.53304E-04  NA            NA
-6.80000E-01  -5.48636E-04  NA            NA
-6.30000E-01  -3.21263E-04  NA            NA
-5.80000E-01  -1.62928E-04  NA            NA
-5.20000E-01  -5.40457E-05  NA            NA
-4.20000E-01  -2.84111E-06  NA            NA
-3.00000E-02  -5.77277E-13  NA            NA
3.00000E-02   2.23838E-13   NA            NA
1.10000E-01   1.14299E-10   NA            NA
2.00000E-01   1.22732E-10   NA            NA
3.40000E-01   1.37083E-10   NA            NA
5.40000E-01   1.60539E-10   NA            NA
8.30000E-01   2.01858E-10   NA            NA
1.32000E+00   2.97244E-10   NA            NA
1.65000E+00   3.85767E-10   NA            NA
1.90000E+00   4.70003E-10   NA            NA
2.08000E+00   5.41830E-10   NA            NA
2.23000E+00   6.10006E-10   NA            NA
2.34000E+00   6.65398E-10   NA            NA
2.45000E+00   7.25822E-10   NA            NA
2.54000E+00   7.79345E-10   NA            NA
2.63000E+00   8.36790E-10   NA            NA
2.87000E+00   1.01155E-09   NA            NA
2.96000E+00   1.08612E-09   NA            NA
3.01000E+00   1.12989E-09   NA            NA
3.06000E+00   1.17544E-09   NA            NA
3.11000E+00   1.22281E-09   NA            NA
3.16000E+00   1.27210E-09   NA            NA
3.22000E+00   1.33384E-09   NA            NA
3.25000E+00   1.36579E-09   NA            NA
3.29000E+00   1.40956E-09   NA            NA
3.33000E+00   1.45470E-09   NA            NA
3.38000E+00   1.51311E-09   NA            NA
3.43000E+00   1.57384E-09   NA            NA
3.51000E+00   1.67606E-09   NA            NA
3.76000E+00   2.03999E-09   NA            NA
4.11000E+00   2.68582E-09   NA            NA
5.00000E+00   5.40477E-09   NA            NA
|
[POWER Clamp]
|Voltage      typ           min           max
-2.50000E+00  1.01357E-01   NA            NA
-1.61000E+00  4.48820E-02   NA            NA
-1.26000E+00  2.41878E-02   NA            NA
-1.01000E+00  1.05798E-02   NA            NA
-9.30000E-01  6.77500E-03   NA            NA
-8.80000E-01  4.74429E-03   NA            NA
-8.30000E-01  3.17660E-03   NA            NA
-7.90000E-01  2.35609E-03   NA            NA
-7.50000E-01  1.80185E-03   NA            NA
-7.20000E-01  1.47354E-03   NA            NA
-6.60000E-01  9.45406E-04   NA            NA
-6.10000E-01  6.09184E-04   NA            NA
-5.60000E-01  3.57461E-04   NA            NA
-5.10000E-01  1.82902E-04   NA            NA
-4.60000E-01  7.59208E-05   NA            NA
-3.70000E-01  6.61894E-06   NA            NA
-1.30000E-01  7.02543E-10   NA            NA
-4.00000E-02  1.73715E-11   NA            NA
5.00000E-02   -4.04787E-12  NA            NA
1.60000E-01   -4.69470E-12  NA            NA
2.70000E-01   -4.78081E-12  NA            NA
4.20000E-01   -4.85402E-12  NA            NA
6.00000E-01   -4.92905E-12  NA            NA
8.50000E-01   -5.02606E-12  NA            NA
1.18000E+00   -5.14918E-12  NA            NA
1.67000E+00   -5.34387E-12  NA            NA
1.96000E+00   -5.57294E-12  NA            NA
2.16000E+00   -5.96773E-12  NA            NA
2.30000E+00   -6.51317E-12  NA            NA
2.39000E+00   -7.05637E-12  NA            NA
2.47000E+00   -7.71757E-12  NA            NA
2.53000E+00   -8.35142E-12  NA            NA
2.92000E+00   -1.72400E-11  NA            NA
3.02000E+00   -2.16000E-11  NA            NA
3.08000E+00   -2.50000E-11  NA            NA
3.13000E+00   -2.80000E-11  NA            NA
3.18000E+00   -3.20000E-11  NA            NA
3.25000E+00   -3.70000E-11  NA            NA
3.30000E+00   -4.00000E-11  NA            NA
3.33000E+00   -5.00000E-11  NA            NA
3.36000E+00   -5.00000E-11  NA            NA
3.42000E+00   -6.00000E-11  NA            NA
3.53000E+00   -7.00000E-11  NA            NA
3.80000E+00   -1.00000E-10  NA            NA
4.12000E+00   -2.00000E-10  NA            NA
5.00000E+00   -8.00000E-10  NA            NA
|
[Ramp]
| variable    typ           min           max
dV/dt_r   4.70169E-01/9.56602E-10 NA                      NA
dV/dt_f   5.21867E-01/1.09818E-09 NA                      NA
R_load = 5.00000E+01
|
[Rising Waveform]
R_fixture = 5.00000E+01
V_fixture = 0.00000E+00
|time         typ           min           max
0.00000E+00   9.14896E-06   NA            NA
3.93409E-10   9.07749E-05   NA            NA
5.93409E-10   -9.40932E-04  NA            NA
8.13409E-10   -3.23539E-03  NA            NA
1.04341E-09   -6.75998E-03  NA            NA
1.14341E-09   -8.94517E-03  NA            NA
1.18341E-09   -9.12608E-03  NA            NA
1.25341E-09   -7.27744E-03  NA            NA
1.31341E-09   -3.01456E-03  NA            NA
1.36341E-09   3.01145E-03   NA            NA
1.39341E-09   7.99046E-03   NA            NA
1.41341E-09   1.19847E-02   NA            NA
1.44341E-09   1.91390E-02   NA            NA
1.46341E-09   2.47795E-02   NA            NA
1.49341E-09   3.47181E-02   NA            NA
1.51341E-09   4.24321E-02   NA            NA
1.53341E-09   5.11082E-02   NA            NA
1.58341E-09   7.53864E-02   NA            NA
1.64341E-09   1.02335E-01   NA            NA
1.69341E-09   1.25892E-01   NA            NA
1.77341E-09   1.65740E-01   NA            NA
1.86341E-09   2.13253E-01   NA            NA
1.95341E-09   2.62955E-01   NA            NA
2.18341E-09   3.92759E-01   NA            NA
2.25341E-09   4.30848E-01   NA            NA
2.32341E-09   4.67346E-01   NA            NA
2.40341E-09   5.06560E-01   NA            NA
2.47341E-09   5.38326E-01   NA            NA
2.51341E-09   5.55322E-01   NA            NA
2.55341E-09   5.71450E-01   NA            NA
2.62341E-09   5.97561E-01   NA            NA
2.66341E-09   6.11281E-01   NA            NA
2.71341E-09   6.27232E-01   NA            NA
2.75341E-09   6.39064E-01   NA            NA
2.80341E-09   6.52741E-01   NA            NA
2.85341E-09   6.65243E-01   NA            NA
2.90341E-09   6.76642E-01   NA            NA
2.95341E-09   6.87011E-01   NA            NA
3.00341E-09   6.96426E-01   NA            NA
3.05341E-09   7.04959E-01   NA            NA
3.11341E-09   7.14143E-01   NA            NA
3.17341E-09   7.22280E-01   NA            NA
3.23341E-09   7.29483E-01   NA            NA
3.35341E-09   7.41481E-01   NA            NA
3.49341E-09   7.52183E-01   NA            NA
3.61341E-09   7.59175E-01   NA            NA
3.74341E-09   7.65015E-01   NA            NA
3.88341E-09   7.69783E-01   NA            NA
4.03341E-09   7.73531E-01   NA            NA
4.20341E-09   7.76548E-01   NA            NA
4.40341E-09   7.78933E-01   NA            NA
4.89341E-09   7.81921E-01   NA            NA
5.38341E-09   7.83034E-01   NA            NA
6.16341E-09   7.83510E-01   NA            NA
1.20000E-08   7.83624E-01   NA            NA
|
[Rising Waveform]
R_fixture = 5.00000E+01
V_fixture = 2.50000E+00
|time         typ           min           max
0.00000E+00   1.63019E+00   NA            NA
1.55000E-11   1.63004E+00   NA            NA
4.34092E-11   1.63155E+00   NA            NA
1.23409E-10   1.63167E+00   NA            NA
3.03409E-10   1.62608E+00   NA            NA
4.23409E-10   1.62328E+00   NA            NA
4.73409E-10   1.62361E+00   NA            NA
5.23409E-10   1.62639E+00   NA            NA
5.63409E-10   1.63104E+00   NA            NA
5.93409E-10   1.63619E+00   NA            NA
6.23409E-10   1.64290E+00   NA            NA
6.53409E-10   1.65131E+00   NA            NA
6.83409E-10   1.66152E+00   NA            NA
7.13409E-10   1.67368E+00   NA            NA
7.43409E-10   1.68794E+00   NA            NA
7.63409E-10   1.69872E+00   NA            NA
7.93409E-10   1.71697E+00   NA            NA
8.13409E-10   1.73064E+00   NA            NA
8.43409E-10   1.75355E+00   NA            NA
8.63409E-10   1.77048E+00   NA            NA
8.83409E-10   1.78875E+00   NA            NA
9.13409E-10   1.81861E+00   NA            NA
9.33409E-10   1.84010E+00   NA            NA
9.63409E-10   1.87466E+00   NA            NA
9.83409E-10   1.89919E+00   NA            NA
1.00341E-09   1.92485E+00   NA            NA
1.02341E-09   1.95155E+00   NA            NA
1.05341E-09   1.99328E+00   NA            NA
1.10341E-09   2.06603E+00   NA            NA
1.22341E-09   2.24478E+00   NA            NA
1.26341E-09   2.30199E+00   NA            NA
1.28341E-09   2.32888E+00   NA            NA
1.30341E-09   2.35402E+00   NA            NA
1.32341E-09   2.37703E+00   NA            NA
1.33341E-09   2.38770E+00   NA            NA
1.35341E-09   2.40730E+00   NA            NA
1.36341E-09   2.41623E+00   NA            NA
1.38341E-09   2.43227E+00   NA            NA
1.40341E-09   2.44586E+00   NA            NA
1.42341E-09   2.45697E+00   NA            NA
1.44341E-09   2.46570E+00   NA            NA
1.45341E-09   2.46922E+00   NA            NA
1.47341E-09   2.47475E+00   NA            NA
1.50341E-09   2.48005E+00   NA            NA
1.53341E-09   2.48290E+00   NA            NA
1.59341E-09   2.48578E+00   NA            NA
1.67341E-09   2.48818E+00   NA            NA
1.89341E-09   2.49096E+00   NA            NA
3.03341E-09   2.49707E+00   NA            NA
3.72341E-09   2.49910E+00   NA            NA
5.20341E-09   2.49994E+00   NA            NA
1.20000E-08   2.50000E+00   NA            NA
|
[Falling Waveform]
R_fixture = 5.00000E+01
V_fixture = 0.00000E+00
|time         typ           min           max
0.00000E+00   7.83620E-01   NA            NA
8.75000E-11   7.83708E-01   NA            NA
1.97500E-10   7.86347E-01   NA            NA
2.47500E-10   7.86635E-01   NA            NA
2.97500E-10   7.85329E-01   NA            NA
3.47500E-10   7.81831E-01   NA            NA
3.77500E-10   7.78465E-01   NA            NA
4.07500E-10   7.73973E-01   NA            NA
4.37500E-10   7.68147E-01   NA            NA
4.57500E-10   7.63330E-01   NA            NA
4.77500E-10   7.57643E-01   NA            NA
4.97500E-10   7.50994E-01   NA            NA
5.17500E-10   7.43350E-01   NA            NA
5.47500E-10   7.30170E-01   NA            NA
5.97500E-10   7.05037E-01   NA            NA
6.27500E-10   6.88832E-01   NA            NA
6.47500E-10   6.77230E-01   NA            NA
6.77500E-10   6.57192E-01   NA            NA
6.97500E-10   6.42007E-01   NA            NA
7.17500E-10   6.25431E-01   NA            NA
7.47500E-10   5.98159E-01   NA            NA
7.77500E-10   5.68392E-01   NA            NA
8.07500E-10   5.36738E-01   NA            NA
8.97500E-10   4.38392E-01   NA            NA
9.27500E-10   4.07166E-01   NA            NA
9.47500E-10   3.87325E-01   NA            NA
9.77500E-10   3.59278E-01   NA            NA
9.97500E-10   3.41792E-01   NA            NA
1.01750E-09   3.25285E-01   NA            NA
1.04750E-09   3.02311E-01   NA            NA
1.07750E-09   2.81353E-01   NA            NA
1.10750E-09   2.62230E-01   NA            NA
1.13750E-09   2.44752E-01   NA            NA
1.16750E-09   2.28733E-01   NA            NA
1.19750E-09   2.14003E-01   NA            NA
1.23750E-09   1.96110E-01   NA            NA
1.27750E-09   1.79939E-01   NA            NA
1.31750E-09   1.65238E-01   NA            NA
1.35750E-09   1.51799E-01   NA            NA
1.39750E-09   1.39454E-01   NA            NA
1.43750E-09   1.28060E-01   NA            NA
1.48750E-09   1.15001E-01   NA            NA
1.53750E-09   1.03126E-01   NA            NA
1.58750E-09   9.23100E-02   NA            NA
1.63750E-09   8.24212E-02   NA            NA
1.69750E-09   7.15919E-02   NA            NA
1.80750E-09   5.43269E-02   NA            NA
1.86750E-09   4.61945E-02   NA            NA
1.92750E-09   3.89242E-02   NA            NA
2.04750E-09   2.67558E-02   NA            NA
2.17750E-09   1.67840E-02   NA            NA
2.30750E-09   9.75009E-03   NA            NA
2.45750E-09   4.69654E-03   NA            NA
2.63750E-09   1.68566E-03   NA            NA
2.82750E-09   7.39499E-04   NA            NA
4.17750E-09   3.50897E-05   NA            NA
1.20000E-08   -5.01571E-10  NA            NA
|
[Falling Waveform]
R_fixture = 5.00000E+01
V_fixture = 2.50000E+00
|time         typ           min           max
0.00000E+00   2.49999E+00   NA            NA
1.67500E-10   2.49974E+00   NA            NA
3.07500E-10   2.50081E+00   NA            NA
4.17500E-10   2.50256E+00   NA            NA
5.57500E-10   2.50660E+00   NA            NA
6.27500E-10   2.50742E+00   NA            NA
6.57500E-10   2.50586E+00   NA            NA
6.87500E-10   2.50221E+00   NA            NA
7.17500E-10   2.49650E+00   NA            NA
7.47500E-10   2.48882E+00   NA            NA
7.87500E-10   2.47575E+00   NA            NA
8.27500E-10   2.45986E+00   NA            NA
8.77500E-10   2.43674E+00   NA            NA
9.27500E-10   2.41083E+00   NA            NA
9.67500E-10   2.38863E+00   NA            NA
1.01750E-09   2.35962E+00   NA            NA
1.20750E-09   2.24530E+00   NA            NA
1.29750E-09   2.19283E+00   NA            NA
1.34750E-09   2.16481E+00   NA            NA
1.39750E-09   2.13771E+00   NA            NA
1.44750E-09   2.11155E+00   NA            NA
1.49750E-09   2.08631E+00   NA            NA
1.54750E-09   2.06194E+00   NA            NA
1.60750E-09   2.03371E+00   NA            NA
1.66750E-09   2.00646E+00   NA            NA
1.73750E-09   1.97569E+00   NA            NA
1.87750E-09   1.91673E+00   NA            NA
2.01750E-09   1.86089E+00   NA            NA
2.08750E-09   1.83441E+00   NA            NA
2.14750E-09   1.81268E+00   NA            NA
2.20750E-09   1.79201E+00   NA            NA
2.25750E-09   1.77569E+00   NA            NA
2.31750E-09   1.75728E+00   NA            NA
2.36750E-09   1.74297E+00   NA            NA
2.41750E-09   1.72966E+00   NA            NA
2.47750E-09   1.71499E+00   NA            NA
2.52750E-09   1.70387E+00   NA            NA
2.58750E-09   1.69184E+00   NA            NA
2.63750E-09   1.68291E+00   NA            NA
2.69750E-09   1.67344E+00   NA            NA
2.74750E-09   1.66657E+00   NA            NA
2.80750E-09   1.65948E+00   NA            NA
2.86750E-09   1.65356E+00   NA            NA
2.92750E-09   1.64872E+00   NA            NA
2.99750E-09   1.64426E+00   NA            NA
3.07750E-09   1.64040E+00   NA            NA
3.15750E-09   1.63755E+00   NA            NA
3.23750E-09   1.63580E+00   NA            NA
3.54750E-09   1.63274E+00   NA            NA
3.99750E-09   1.63104E+00   NA            NA
5.19750E-09   1.63026E+00   NA            NA
1.20000E-08   1.63021E+00   NA            NA
|
[End]
