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
tampad.iovdd = 3.3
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
Vmeas = 1.65000E+00
| variable    typ           min           max
C_comp        2.27622E-13   NA            NA
|
[Temperature Range] 2.70000E+01   NA            NA
[Voltage Range]     3.30000E+00   NA            NA
|
[Pulldown]
|Voltage      typ           min           max
-3.30000E+00  -3.33262E-02  NA            NA
-1.76000E+00  -3.45858E-02  NA            NA
-1.36000E+00  -3.23578E-02  NA            NA
-1.04000E+00  -2.88643E-02  NA            NA
-9.20000E-01  -2.70111E-02  NA            NA
-8.60000E-01  -2.59518E-02  NA            NA
-8.30000E-01  -2.53868E-02  NA            NA
-8.00000E-01  -2.47977E-02  NA            NA
-7.50000E-01  -2.37629E-02  NA            NA
-6.80000E-01  -2.21887E-02  NA            NA
-6.30000E-01  -2.09328E-02  NA            NA
-5.80000E-01  -1.95638E-02  NA            NA
-5.20000E-01  -1.77883E-02  NA            NA
-4.20000E-01  -1.45878E-02  NA            NA
2.00000E-02   6.96041E-04   NA            NA
1.00000E-01   3.43080E-03   NA            NA
2.00000E-01   6.69163E-03   NA            NA
3.60000E-01   1.14045E-02   NA            NA
6.20000E-01   1.74722E-02   NA            NA
7.90000E-01   2.03934E-02   NA            NA
1.01000E+00   2.31649E-02   NA            NA
1.32000E+00   2.56872E-02   NA            NA
1.75000E+00   2.76227E-02   NA            NA
2.23000E+00   2.87449E-02   NA            NA
2.58000E+00   2.92368E-02   NA            NA
2.83000E+00   2.94964E-02   NA            NA
3.03000E+00   2.96680E-02   NA            NA
3.15000E+00   2.97597E-02   NA            NA
3.26000E+00   2.98384E-02   NA            NA
3.33000E+00   2.98865E-02   NA            NA
3.40000E+00   2.99334E-02   NA            NA
3.66000E+00   3.01051E-02   NA            NA
3.76000E+00   3.01738E-02   NA            NA
3.81000E+00   3.02096E-02   NA            NA
3.86000E+00   3.02467E-02   NA            NA
3.91000E+00   3.02854E-02   NA            NA
3.96000E+00   3.03258E-02   NA            NA
4.02000E+00   3.03772E-02   NA            NA
4.05000E+00   3.04042E-02   NA            NA
4.09000E+00   3.04417E-02   NA            NA
4.13000E+00   3.04811E-02   NA            NA
4.18000E+00   3.05332E-02   NA            NA
4.23000E+00   3.05890E-02   NA            NA
4.33000E+00   3.07128E-02   NA            NA
4.51000E+00   3.09873E-02   NA            NA
5.09000E+00   3.25758E-02   NA            NA
5.75000E+00   3.69951E-02   NA            NA
6.60000E+00   5.26644E-02   NA            NA
|
[Pullup]
|Voltage      typ           min           max
-3.30000E+00  5.79306E-02   NA            NA
-2.45000E+00  4.99830E-02   NA            NA
-1.79000E+00  4.19241E-02   NA            NA
-1.21000E+00  3.25406E-02   NA            NA
-1.03000E+00  2.89854E-02   NA            NA
-9.30000E-01  2.68511E-02   NA            NA
-8.80000E-01  2.57481E-02   NA            NA
-8.30000E-01  2.46323E-02   NA            NA
-7.90000E-01  2.37061E-02   NA            NA
-7.50000E-01  2.27298E-02   NA            NA
-7.20000E-01  2.19626E-02   NA            NA
-6.60000E-01  2.03420E-02   NA            NA
-6.10000E-01  1.89112E-02   NA            NA
-5.60000E-01  1.74157E-02   NA            NA
-5.10000E-01  1.58649E-02   NA            NA
-4.60000E-01  1.42704E-02   NA            NA
-3.60000E-01  1.10151E-02   NA            NA
-1.00000E-01  2.90323E-03   NA            NA
-3.00000E-02  8.57825E-04   NA            NA
4.00000E-02   -1.12630E-03  NA            NA
1.50000E-01   -4.12005E-03  NA            NA
2.70000E-01   -7.20547E-03  NA            NA
4.70000E-01   -1.18786E-02  NA            NA
7.20000E-01   -1.67810E-02  NA            NA
1.07000E+00   -2.18083E-02  NA            NA
1.55000E+00   -2.58524E-02  NA            NA
1.98000E+00   -2.77458E-02  NA            NA
2.29000E+00   -2.85623E-02  NA            NA
2.51000E+00   -2.89754E-02  NA            NA
2.68000E+00   -2.92289E-02  NA            NA
2.94000E+00   -2.95360E-02  NA            NA
3.10000E+00   -2.96882E-02  NA            NA
3.20000E+00   -2.97723E-02  NA            NA
3.28000E+00   -2.98342E-02  NA            NA
3.72000E+00   -3.01089E-02  NA            NA
3.82000E+00   -3.01592E-02  NA            NA
3.88000E+00   -3.01878E-02  NA            NA
3.93000E+00   -3.02107E-02  NA            NA
3.98000E+00   -3.02329E-02  NA            NA
4.05000E+00   -3.02628E-02  NA            NA
4.10000E+00   -3.02834E-02  NA            NA
4.13000E+00   -3.02955E-02  NA            NA
4.16000E+00   -3.03074E-02  NA            NA
4.22000E+00   -3.03307E-02  NA            NA
4.34000E+00   -3.03754E-02  NA            NA
4.66000E+00   -3.04900E-02  NA            NA
5.06000E+00   -3.06595E-02  NA            NA
6.60000E+00   -3.46490E-02  NA            NA
|
[GND Clamp]
|Voltage      typ           min           max
-3.30000E+00  -6.41739E-02  NA            NA
-1.76000E+00  -2.19583E-02  NA            NA
-1.36000E+00  -1.20239E-02  NA            NA
-1.04000E+00  -5.03849E-03  NA            NA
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
2.00000E-02   1.83329E-13   NA            NA
1.00000E-01   1.13398E-10   NA            NA
2.00000E-01   1.22732E-10   NA            NA
3.60000E-01   1.39265E-10   NA            NA
6.20000E-01   1.71009E-10   NA            NA
7.90000E-01   1.95581E-10   NA            NA
1.01000E+00   2.32695E-10   NA            NA
1.32000E+00   2.97244E-10   NA            NA
1.75000E+00   4.17479E-10   NA            NA
2.23000E+00   6.10006E-10   NA            NA
2.58000E+00   8.04347E-10   NA            NA
2.83000E+00   9.80040E-10   NA            NA
3.03000E+00   1.14786E-09   NA            NA
3.15000E+00   1.26205E-09   NA            NA
3.26000E+00   1.37668E-09   NA            NA
3.33000E+00   1.45504E-09   NA            NA
3.40000E+00   1.53782E-09   NA            NA
3.66000E+00   1.88867E-09   NA            NA
3.76000E+00   2.04402E-09   NA            NA
3.81000E+00   2.12643E-09   NA            NA
3.86000E+00   2.21215E-09   NA            NA
3.91000E+00   2.30134E-09   NA            NA
3.96000E+00   2.39411E-09   NA            NA
4.02000E+00   2.51032E-09   NA            NA
4.05000E+00   2.57048E-09   NA            NA
4.09000E+00   2.65287E-09   NA            NA
4.13000E+00   2.73783E-09   NA            NA
4.18000E+00   2.84779E-09   NA            NA
4.23000E+00   2.96210E-09   NA            NA
4.33000E+00   3.20453E-09   NA            NA
4.51000E+00   3.69160E-09   NA            NA
5.09000E+00   5.82339E-09   NA            NA
5.75000E+00   9.78137E-09   NA            NA
6.60000E+00   1.90737E-08   NA            NA
|
[POWER Clamp]
|Voltage      typ           min           max
-3.30000E+00  1.55137E-01   NA            NA
-2.45000E+00  9.80786E-02   NA            NA
-1.79000E+00  5.59347E-02   NA            NA
-1.21000E+00  2.13520E-02   NA            NA
-1.03000E+00  1.15964E-02   NA            NA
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
-3.60000E-01  4.68595E-06   NA            NA
-1.00000E-01  2.16496E-10   NA            NA
-3.00000E-02  1.03551E-11   NA            NA
4.00000E-02   -3.76591E-12  NA            NA
1.50000E-01   -4.68161E-12  NA            NA
2.70000E-01   -4.78079E-12  NA            NA
4.70000E-01   -4.87561E-12  NA            NA
7.20000E-01   -4.97625E-12  NA            NA
1.07000E+00   -5.10849E-12  NA            NA
1.55000E+00   -5.28961E-12  NA            NA
1.98000E+00   -5.59916E-12  NA            NA
2.29000E+00   -6.46343E-12  NA            NA
2.51000E+00   -8.12734E-12  NA            NA
2.68000E+00   -1.06198E-11  NA            NA
2.94000E+00   -1.80145E-11  NA            NA
3.10000E+00   -2.58981E-11  NA            NA
3.20000E+00   -3.26181E-11  NA            NA
3.28000E+00   -3.92202E-11  NA            NA
3.72000E+00   -1.02880E-10  NA            NA
3.82000E+00   -1.26000E-10  NA            NA
3.88000E+00   -1.42000E-10  NA            NA
3.93000E+00   -1.57000E-10  NA            NA
3.98000E+00   -1.72000E-10  NA            NA
4.05000E+00   -1.96000E-10  NA            NA
4.10000E+00   -2.10000E-10  NA            NA
4.13000E+00   -2.30000E-10  NA            NA
4.16000E+00   -2.40000E-10  NA            NA
4.22000E+00   -2.60000E-10  NA            NA
4.34000E+00   -3.30000E-10  NA            NA
4.66000E+00   -5.00000E-10  NA            NA
5.06000E+00   -1.00000E-09  NA            NA
6.60000E+00   -5.10000E-09  NA            NA
|
[Ramp]
| variable    typ           min           max
dV/dt_r   8.26580E-01/8.09515E-10 NA                      NA
dV/dt_f   8.41402E-01/9.53694E-10 NA                      NA
R_load = 5.00000E+01
|
[Rising Waveform]
R_fixture = 5.00000E+01
V_fixture = 0.00000E+00
|time         typ           min           max
0.00000E+00   7.15359E-06   NA            NA
4.13409E-10   -5.83762E-04  NA            NA
6.73409E-10   -4.63710E-03  NA            NA
8.83409E-10   -1.07212E-02  NA            NA
9.33409E-10   -1.06528E-02  NA            NA
9.73409E-10   -8.72644E-03  NA            NA
1.00341E-09   -6.01809E-03  NA            NA
1.03341E-09   -2.05754E-03  NA            NA
1.06341E-09   3.34244E-03   NA            NA
1.11341E-09   1.62281E-02   NA            NA
1.14341E-09   2.68462E-02   NA            NA
1.16341E-09   3.54150E-02   NA            NA
1.19341E-09   5.09787E-02   NA            NA
1.22341E-09   7.05527E-02   NA            NA
1.25341E-09   9.52402E-02   NA            NA
1.27341E-09   1.15147E-01   NA            NA
1.29341E-09   1.38046E-01   NA            NA
1.33341E-09   1.89487E-01   NA            NA
1.36341E-09   2.25572E-01   NA            NA
1.45341E-09   3.24058E-01   NA            NA
1.52341E-09   4.02694E-01   NA            NA
1.59341E-09   4.83391E-01   NA            NA
1.73341E-09   6.46910E-01   NA            NA
1.80341E-09   7.26948E-01   NA            NA
1.86341E-09   7.93158E-01   NA            NA
1.91341E-09   8.45919E-01   NA            NA
1.97341E-09   9.05722E-01   NA            NA
2.03341E-09   9.61180E-01   NA            NA
2.09341E-09   1.01197E+00   NA            NA
2.15341E-09   1.05805E+00   NA            NA
2.19341E-09   1.08589E+00   NA            NA
2.23341E-09   1.11142E+00   NA            NA
2.28341E-09   1.14088E+00   NA            NA
2.32341E-09   1.16244E+00   NA            NA
2.36341E-09   1.18209E+00   NA            NA
2.40341E-09   1.19998E+00   NA            NA
2.44341E-09   1.21627E+00   NA            NA
2.49341E-09   1.23459E+00   NA            NA
2.54341E-09   1.25085E+00   NA            NA
2.59341E-09   1.26527E+00   NA            NA
2.64341E-09   1.27805E+00   NA            NA
2.70341E-09   1.29148E+00   NA            NA
2.81341E-09   1.31154E+00   NA            NA
2.87341E-09   1.32042E+00   NA            NA
2.94341E-09   1.32927E+00   NA            NA
3.04341E-09   1.33956E+00   NA            NA
3.16341E-09   1.34905E+00   NA            NA
3.29341E-09   1.35666E+00   NA            NA
3.43341E-09   1.36259E+00   NA            NA
3.59341E-09   1.36734E+00   NA            NA
3.77341E-09   1.37091E+00   NA            NA
4.23341E-09   1.37537E+00   NA            NA
4.70341E-09   1.37689E+00   NA            NA
5.46341E-09   1.37752E+00   NA            NA
1.20000E-08   1.37764E+00   NA            NA
|
[Rising Waveform]
R_fixture = 5.00000E+01
V_fixture = 3.30000E+00
|time         typ           min           max
0.00000E+00   1.89763E+00   NA            NA
4.34092E-11   1.89884E+00   NA            NA
1.33409E-10   1.89878E+00   NA            NA
3.63409E-10   1.89084E+00   NA            NA
4.03409E-10   1.89248E+00   NA            NA
4.43409E-10   1.89779E+00   NA            NA
4.73409E-10   1.90467E+00   NA            NA
5.03409E-10   1.91427E+00   NA            NA
5.33409E-10   1.92680E+00   NA            NA
5.63409E-10   1.94241E+00   NA            NA
5.93409E-10   1.96137E+00   NA            NA
6.13409E-10   1.97600E+00   NA            NA
6.43409E-10   2.00125E+00   NA            NA
6.63409E-10   2.02053E+00   NA            NA
6.93409E-10   2.05361E+00   NA            NA
7.13409E-10   2.07875E+00   NA            NA
7.43409E-10   2.12148E+00   NA            NA
7.63409E-10   2.15343E+00   NA            NA
7.83409E-10   2.18813E+00   NA            NA
8.13409E-10   2.24508E+00   NA            NA
8.33409E-10   2.28606E+00   NA            NA
8.63409E-10   2.35134E+00   NA            NA
8.83409E-10   2.39732E+00   NA            NA
9.03409E-10   2.44558E+00   NA            NA
9.23409E-10   2.49619E+00   NA            NA
9.53409E-10   2.57608E+00   NA            NA
9.93409E-10   2.68833E+00   NA            NA
1.07341E-09   2.91998E+00   NA            NA
1.09341E-09   2.97548E+00   NA            NA
1.10341E-09   3.00210E+00   NA            NA
1.12341E-09   3.05229E+00   NA            NA
1.13341E-09   3.07564E+00   NA            NA
1.15341E-09   3.11848E+00   NA            NA
1.16341E-09   3.13792E+00   NA            NA
1.18341E-09   3.17269E+00   NA            NA
1.20341E-09   3.20193E+00   NA            NA
1.22341E-09   3.22563E+00   NA            NA
1.24341E-09   3.24395E+00   NA            NA
1.26341E-09   3.25728E+00   NA            NA
1.28341E-09   3.26633E+00   NA            NA
1.30341E-09   3.27216E+00   NA            NA
1.33341E-09   3.27711E+00   NA            NA
1.38341E-09   3.28093E+00   NA            NA
1.45341E-09   3.28400E+00   NA            NA
1.65341E-09   3.28766E+00   NA            NA
2.66341E-09   3.29636E+00   NA            NA
3.29341E-09   3.29902E+00   NA            NA
4.62341E-09   3.29995E+00   NA            NA
1.20000E-08   3.30000E+00   NA            NA
|
[Falling Waveform]
R_fixture = 5.00000E+01
V_fixture = 0.00000E+00
|time         typ           min           max
0.00000E+00   1.37764E+00   NA            NA
6.75000E-11   1.37751E+00   NA            NA
2.07500E-10   1.38023E+00   NA            NA
2.67500E-10   1.37992E+00   NA            NA
3.47500E-10   1.37628E+00   NA            NA
4.17500E-10   1.36954E+00   NA            NA
4.57500E-10   1.36394E+00   NA            NA
4.97500E-10   1.35674E+00   NA            NA
5.27500E-10   1.35002E+00   NA            NA
5.57500E-10   1.34180E+00   NA            NA
5.87500E-10   1.33164E+00   NA            NA
6.07500E-10   1.32348E+00   NA            NA
6.37500E-10   1.30858E+00   NA            NA
6.57500E-10   1.29662E+00   NA            NA
6.77500E-10   1.28295E+00   NA            NA
6.97500E-10   1.26758E+00   NA            NA
7.17500E-10   1.24988E+00   NA            NA
7.27500E-10   1.23965E+00   NA            NA
7.47500E-10   1.21604E+00   NA            NA
7.57500E-10   1.20256E+00   NA            NA
7.77500E-10   1.17211E+00   NA            NA
7.87500E-10   1.15512E+00   NA            NA
8.07500E-10   1.11772E+00   NA            NA
8.17500E-10   1.09743E+00   NA            NA
8.37500E-10   1.05409E+00   NA            NA
8.67500E-10   9.83606E-01   NA            NA
9.47500E-10   7.83167E-01   NA            NA
9.77500E-10   7.11182E-01   NA            NA
1.00750E-09   6.44475E-01   NA            NA
1.02750E-09   6.03572E-01   NA            NA
1.03750E-09   5.84253E-01   NA            NA
1.05750E-09   5.47881E-01   NA            NA
1.07750E-09   5.14446E-01   NA            NA
1.09750E-09   4.83775E-01   NA            NA
1.11750E-09   4.55643E-01   NA            NA
1.13750E-09   4.29810E-01   NA            NA
1.16750E-09   3.94848E-01   NA            NA
1.18750E-09   3.73742E-01   NA            NA
1.21750E-09   3.44898E-01   NA            NA
1.24750E-09   3.18939E-01   NA            NA
1.28750E-09   2.88032E-01   NA            NA
1.32750E-09   2.60590E-01   NA            NA
1.37750E-09   2.30198E-01   NA            NA
1.41750E-09   2.08444E-01   NA            NA
1.46750E-09   1.83889E-01   NA            NA
1.51750E-09   1.61812E-01   NA            NA
1.57750E-09   1.38095E-01   NA            NA
1.62750E-09   1.20346E-01   NA            NA
1.68750E-09   1.01181E-01   NA            NA
1.74750E-09   8.41824E-02   NA            NA
1.80750E-09   6.92200E-02   NA            NA
1.86750E-09   5.61359E-02   NA            NA
1.93750E-09   4.30282E-02   NA            NA
2.00750E-09   3.20826E-02   NA            NA
2.07750E-09   2.31902E-02   NA            NA
2.18750E-09   1.30078E-02   NA            NA
2.31750E-09   5.89840E-03   NA            NA
2.47750E-09   1.89025E-03   NA            NA
2.65750E-09   7.74536E-04   NA            NA
1.20000E-08   2.15985E-10   NA            NA
|
[Falling Waveform]
R_fixture = 5.00000E+01
V_fixture = 3.30000E+00
|time         typ           min           max
0.00000E+00   3.29999E+00   NA            NA
2.07500E-10   3.29997E+00   NA            NA
4.87500E-10   3.30226E+00   NA            NA
5.77500E-10   3.30428E+00   NA            NA
7.07500E-10   3.30977E+00   NA            NA
7.37500E-10   3.30711E+00   NA            NA
7.57500E-10   3.30266E+00   NA            NA
7.77500E-10   3.29574E+00   NA            NA
7.97500E-10   3.28628E+00   NA            NA
8.17500E-10   3.27442E+00   NA            NA
8.47500E-10   3.25278E+00   NA            NA
8.77500E-10   3.22750E+00   NA            NA
9.17500E-10   3.18974E+00   NA            NA
9.77500E-10   3.12772E+00   NA            NA
1.13750E-09   2.95297E+00   NA            NA
1.21750E-09   2.86825E+00   NA            NA
1.26750E-09   2.81752E+00   NA            NA
1.30750E-09   2.77831E+00   NA            NA
1.34750E-09   2.74031E+00   NA            NA
1.39750E-09   2.69441E+00   NA            NA
1.45750E-09   2.64135E+00   NA            NA
1.53750E-09   2.57312E+00   NA            NA
1.78750E-09   2.36634E+00   NA            NA
1.90750E-09   2.26973E+00   NA            NA
1.95750E-09   2.23122E+00   NA            NA
2.00750E-09   2.19431E+00   NA            NA
2.05750E-09   2.15931E+00   NA            NA
2.09750E-09   2.13288E+00   NA            NA
2.13750E-09   2.10794E+00   NA            NA
2.17750E-09   2.08457E+00   NA            NA
2.21750E-09   2.06281E+00   NA            NA
2.25750E-09   2.04268E+00   NA            NA
2.29750E-09   2.02419E+00   NA            NA
2.33750E-09   2.00733E+00   NA            NA
2.37750E-09   1.99206E+00   NA            NA
2.41750E-09   1.97834E+00   NA            NA
2.45750E-09   1.96613E+00   NA            NA
2.50750E-09   1.95290E+00   NA            NA
2.54750E-09   1.94383E+00   NA            NA
2.59750E-09   1.93427E+00   NA            NA
2.68750E-09   1.92142E+00   NA            NA
2.74750E-09   1.91540E+00   NA            NA
2.81750E-09   1.91019E+00   NA            NA
2.87750E-09   1.90689E+00   NA            NA
2.94750E-09   1.90463E+00   NA            NA
3.22750E-09   1.90051E+00   NA            NA
3.62750E-09   1.89848E+00   NA            NA
1.20000E-08   1.89766E+00   NA            NA
|
[End]
