{#- Kit models for one corner.  Diodes come from a run-time copy of
    cornerDIO.lib whose sections include diodes.lib without tt on darea/dparea:
    with tt as shipped no pad transient runs. -#}
* {{ corner }} corner: {{ sections.mos }} (hv and lv MOS), {{ sections.res }}, {{ sections.dio }}
.lib {{ sections.mos_hv | default("cornerMOShv.lib") }} {{ sections.mos }}
.lib {{ sections.mos_lv | default("cornerMOSlv.lib") }} {{ sections.mos }}
.lib cornerRES.lib {{ sections.res }}
.lib cornerDIO_nott.lib {{ sections.dio }}
.include {{ netlist }}
.temp {{ temp }}
