{#- The thing that drives the pad node: the kit's transistor pad, or the IBIS
    playback model.  Both see the same supplies; iovss has its own source so
    the ground-rail current can be read. -#}
Vvdd vdd 0 {{ vdd }}
Viovdd iovdd 0 {{ iovdd }}
Viovss iovss 0 0
{% if driver.kind == "transistor" %}
{% include "_models.cir.j2" %}
Vc2p c2p 0 {{ driver.c2p }}
Ven c2p_en 0 {{ driver.en }}
Xpad 0 vdd iovss iovdd p2c c2p c2p_en pad {{ pad }}
* the receiver's rppd has a floating local substrate node: tie it to iovss
Vsubtie xpad.xleveldown.xsecondprot.sub! iovss 0
{% else %}
{{ driver.model_text }}
Vc2p c2p 0 {{ driver.c2p }}
Vku ku 0 {{ driver.ku }}
Vkd kd 0 {{ driver.kd }}
Xpad pad iovdd iovss ku kd {{ driver.subckt }}
{% endif %}
