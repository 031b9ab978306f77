| A file cut short: no [End], no [Model].
[IBIS Ver]      7.0
[File Name]     no_end.ibs
[Component]     sg13g2_IOPadInOut30mA
[Pin]  signal_name    model_name
pad    pad            sg13g2_IOPadInOut30mA
