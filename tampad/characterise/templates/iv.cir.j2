* {{ title }}
* DC sweep of the pad node; pad current and ground-rail current recorded.
{% include "_driver.cir.j2" %}
Vpad pad 0 0
.option reltol=1e-4 abstol=1e-13 gmin=1e-15
.control
set wr_singlescale
set wr_vecnames
dc Vpad {{ vstart }} {{ vstop }} {{ vstep }}
* current into the pad pin, and current leaving through iovss
let ipad = -i(vpad)
let ignd = i(viovss)
wrdata iv.txt ipad ignd
quit
.endc
.end
