{#- The thing that drives the pad node: the kit's transistor pad, or the IBIS
    playback model.  Both see the same supplies; iovss has its own source so
    the ground-rail current can be read. -#}
Vvdd vdd 0 {{ vdd }}
Viovdd iovdd 0 {{ iovdd }}
Viovss iovss 0 0
{% if driver.kind == "transistor" %}
{% include "_models.cir.j2" %}
{% if driver.has_c2p %}
Vc2p c2p 0 {{ driver.c2p }}
{% endif %}
{% if driver.en is not none %}
Ven c2p_en 0 {{ driver.en }}
{% endif %}
Xpad {{ driver.nodes }} {{ driver.cell }}
{% if driver.hold_gates %}
* No enable pin: the output transistors are also the ESD clamps.  Driver off
* is both held off at the cell's own gate nodes, ngate at 0 V and pgate at
* iovdd.  The gate inverter that fights Vngate draws from iovdd into node 0,
* never through iovss, so the ground-rail current stays the pad's own.
Vngate xpad.ngate 0 0
Vpgate xpad.pgate 0 {{ iovdd }}
{% endif %}
{% if driver.subtie %}
* the receiver's rppd has a floating local substrate node: tie it to iovss
Vsubtie xpad.xleveldown.xsecondprot.sub! iovss 0
{% endif %}
{% else %}
{{ driver.model_text }}
Vc2p c2p 0 {{ driver.c2p }}
Vku ku 0 {{ driver.ku }}
Vkd kd 0 {{ driver.kd }}
Xpad pad iovdd iovss ku kd {{ driver.subckt }}
{% endif %}
