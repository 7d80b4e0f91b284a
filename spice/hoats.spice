* HOATS channel: core, start-up and unity-gain buffer
.include hoats_core.spice

.subckt hoats vdd en vout vss
xcore vdd v vs vo vogen pbias vss hoats_core
xstartup vdd en v vo vogen pbias vss hoats_startup
xbuffer vdd en pbias vo filtered filtered vout vout vss hoats_buffer
.ends hoats
