* {{ title }}
* One whole timed path of tampad's padded design, as OpenSTA times it: the
* kit's flop {{ flop }} (its transistor netlist) clocked from an ideal clock,
* its Q driving the c2p of the kit's {{ cell }} (transistor netlist), the pad
* into the load {{ load_name }}.  Built here from the kit's own files; no
* characterisation template is included.  The design's ports are ideal
* sources, as OpenSTA takes them (each ramp lasts its SDC transition over the
* standard cells' {{ slew_pct }} % slew thresholds); every pin OpenSTA loads
* is here too (Q: the pad's c2p alone; the pad: the load's capacitor).
.lib cornerMOShv.lib {{ mos }}
.lib cornerMOSlv.lib {{ mos }}
.lib cornerRES.lib {{ res }}
* the kit's diode section without transit time (tampad's README, kit facts)
.lib {{ dio_lib }} {{ dio }}
.include {{ io_netlist }}
.include {{ stdcell_netlist }}
.temp {{ temp }}
Vcore core 0 {{ vdd }}
Vio io 0 {{ iovdd }}
* the clock: rising at {{ t_first }} s and one period, {{ period }} s, later
* (50 % points); the pad rises after the first edge and falls after the second
Vclk clk 0 pulse(0 {{ vdd }} {{ clk_delay }} {{ clk_ramp }} {{ clk_ramp }} {{ clk_width }} {{ period }})
* the reset held at the operating point (Q low, the pad low), released
* well before the first clock edge
Vrst rst_n 0 pwl(0 0 {{ t_reset }} 0 {{ t_reset_end }} {{ vdd }})
* the data high for the first edge, low for the second (it changes a quarter
* period after the first edge, far from either)
Vd d 0 pwl(0 {{ vdd }} {{ t_data }} {{ vdd }} {{ t_data_end }} 0)
Xff q clk d rst_n core 0 {{ flop }}
{% if enable %}
* the pad's c2p_en held high by the kit's tie cell, as in the netlist
Xtie en core 0 {{ tie }}
{% endif %}
Xpad {{ pad_nodes }} {{ cell }}
{% if subtie %}
* the receiver's protection resistor has a floating local substrate node
Vtie xpad.xleveldown.xsecondprot.sub! 0 0
{% endif %}
{{ load_text }}
Xload pad io load
* the tolerances of the independent benches: the step alone bounds the error
.option reltol=1e-5 abstol=1e-12
.tran {{ step }} {{ tstop }} 0 {{ step }}
.control
run
* the path's delay: the clock's {{ clk_mid }} V ({{ pct }} % of vdd) to the pad's
* {{ pad_mid }} V ({{ pct }} % of iovdd); the flop's own delay to Q's {{ clk_mid }} V
meas tran delay_rise trig v(clk) val={{ clk_mid }} rise=1 targ v(pad) val={{ pad_mid }} rise=1
meas tran delay_fall trig v(clk) val={{ clk_mid }} rise=2 targ v(pad) val={{ pad_mid }} fall=1
meas tran q_rise trig v(clk) val={{ clk_mid }} rise=1 targ v(q) val={{ clk_mid }} rise=1
meas tran q_fall trig v(clk) val={{ clk_mid }} rise=2 targ v(q) val={{ clk_mid }} fall=1
* the pad's edges, 10-90 % of iovdd: each must span enough steps
meas tran tr_rise trig v(pad) val={{ pad_lo }} rise=1 targ v(pad) val={{ pad_hi }} rise=1
meas tran tr_fall trig v(pad) val={{ pad_hi }} fall=1 targ v(pad) val={{ pad_lo }} fall=1
* where the pad stands before each clock edge and at the end: at its rails
meas tran v_start find v(pad) at={{ t_before_first }}
meas tran v_high find v(pad) at={{ t_before_second }}
meas tran v_low find v(pad) at={{ t_end }}
quit
.endc
.end
