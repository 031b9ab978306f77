{#- Kit models for one corner.  The run-time diodes copy (no tt on darea/dparea)
    replaces `.lib cornerDIO.lib dio_tt`, without which no pad transient runs. -#}
* {{ corner }} corner: {{ sections.mos }} (hv and lv MOS), {{ sections.res }}
.lib cornerMOShv.lib {{ sections.mos }}
.lib cornerMOSlv.lib {{ sections.mos }}
.lib cornerRES.lib {{ sections.res }}
.include diodes_nott.lib
.include sg13g2_esd.lib
.include sg13g2_io.spi
.temp {{ temp }}
