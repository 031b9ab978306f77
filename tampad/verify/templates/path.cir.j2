{% macro kit_files() %}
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
{% endmacro %}
* {{ title }}
{% if kind == "output" %}
* One whole timed path of tampad's padded design, as OpenSTA times it: the
* kit's flop {{ flop }} (its transistor netlist) clocked from an ideal clock,
* its Q driving the c2p of the kit's {{ cell }} (transistor netlist), the pad
* into the load {{ load_name }}.  Built here from the kit's own files; no
* characterisation template is included.  The design's ports are ideal
* sources, as OpenSTA takes them (each ramp lasts its SDC transition over the
* standard cells' {{ slew_pct }} % slew thresholds); every pin OpenSTA loads
* is here too (Q: the pad's c2p alone; the pad: the load's capacitor).
* The flop's clock pin is driven here by an ideal edge of the SDC's clock
* transition; in the design it hangs on the clock pad's p2c, whose edge the
* clock path's own run holds (tampad's README says what that moves).
{{ kit_files() -}}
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
{% else %}
{% if kind == "input" %}
* One input path of tampad's padded design, as OpenSTA times it: a board
* edge on the pad of the kit's {{ cell }} (transistor
* netlist), its p2c into the D pin of the kit's flop {{ flop }}
* (its transistor netlist).
{% else %}
* The clock path of tampad's padded design, as OpenSTA times it: the chip's
* clock on the pad of the kit's {{ cell }} (transistor netlist), its p2c
* the clock pin of each of the design's {{ others | length }} flops (the kit's
* {{ flop }}, transistor netlist).
{% endif %}
* Built here from the kit's own files; no characterisation template is
* included.  The port is an ideal source from 0 to iovdd, as OpenSTA takes
* it: its ramp lasts the SDC's transition over the slew thresholds of the
* first library OpenSTA reads, the standard cells' {{ slew_pct }} % (a top-level
* port's slew is read in that library's).  Every pin OpenSTA loads is here
* too.
{{ kit_files() -}}
* the port: rising at {{ t_first }} s and falling {{ window }} s later (50 % points)
V{{ src }} {{ src }} 0 pwl(0 0 {{ t_rise }} 0 {{ t_rise_end }} {{ iovdd }} {{ t_fall }} {{ iovdd }} {{ t_fall_end }} 0)
{% if drive_off %}
* the pad's driver held off: c2p and c2p_en low from the kit's tie cell, as
* in the netlist
Xtie lo core 0 {{ tie }}
{% endif %}
Xpad {{ pad_nodes }} {{ cell }}
* the receiver's protection resistor has a floating local substrate node
Vtie xpad.xleveldown.xsecondprot.sub! 0 0
{% if kind == "input" %}
* the flop: its clock held low, as while data arrives before a rising edge,
* its reset released; Q open (its port carries no load)
Xff q 0 {{ dst }} core core 0 {{ flop }}
{% else %}
* the design's flops on the clock net: D low, Q open, the reset released
{% for f in others %}
Xff{{ loop.index }} q{{ loop.index }} {{ dst }} 0 core core 0 {{ flop }}
{% endfor %}
{% endif %}
{% endif %}
* the tolerances of the independent benches: the step alone bounds the error
.option reltol=1e-5 abstol=1e-12
.tran {{ step }} {{ tstop }} 0 {{ step }}
.control
run
{% if kind == "output" %}
* the path's delay: the clock's {{ core_mid }} V ({{ pct }} % of vdd) to the pad's
* {{ io_mid }} V ({{ pct }} % of iovdd); the flop's own delay to Q's {{ core_mid }} V
meas tran delay_rise trig v(clk) val={{ core_mid }} rise=1 targ v(pad) val={{ io_mid }} rise=1
meas tran delay_fall trig v(clk) val={{ core_mid }} rise=2 targ v(pad) val={{ io_mid }} fall=1
meas tran q_rise trig v(clk) val={{ core_mid }} rise=1 targ v(q) val={{ core_mid }} rise=1
meas tran q_fall trig v(clk) val={{ core_mid }} rise=2 targ v(q) val={{ core_mid }} fall=1
* the pad's edges, 10-90 % of iovdd: each must span enough steps
{% else %}
* the path's delay: the port at {{ io_mid }} V ({{ pct }} % of iovdd) to
* {{ "the flop's D" if kind == "input" else "the clock pins" }} at {{ core_mid }} V ({{ pct }} % of vdd)
meas tran delay_rise trig v({{ src }}) val={{ io_mid }} rise=1 targ v({{ dst }}) val={{ core_mid }} rise=1
meas tran delay_fall trig v({{ src }}) val={{ io_mid }} fall=1 targ v({{ dst }}) val={{ core_mid }} fall=1
* {{ "D's" if kind == "input" else "the clock pins'" }} edges, 10-90 % of vdd: each must span enough steps
{% endif %}
meas tran tr_rise trig v({{ dst }}) val={{ dst_lo }} rise=1 targ v({{ dst }}) val={{ dst_hi }} rise=1
meas tran tr_fall trig v({{ dst }}) val={{ dst_hi }} fall=1 targ v({{ dst }}) val={{ dst_lo }} fall=1
* where {{ "the pad" if kind == "output" else "it" }} stands before each {{ "clock " if kind == "output" else "" }}edge and at the end: at its rails
meas tran v_start find v({{ dst }}) at={{ t_before_first }}
meas tran v_high find v({{ dst }}) at={{ t_before_second }}
meas tran v_low find v({{ dst }}) at={{ t_end }}
quit
.endc
.end
