* HOATS extractor alone, v swept 50 mV either side of its loop value
.include ../spice/hoats_core.spice

* SOURCES
vsupply supply 0 {vdd}
rsupply supply vdd 10
vforce base 0 {loop_v}
vstep force base 0
rforce force v 1k

* EXTRACTOR, VS AND VO FREE
xdut vdd v vs vo 0 hoats_extractor

.control
save v(vo) v(v) v(vs)
dc vstep -0.05 0.05 0.005
meas dc vo_min min v(vo)
meas dc vo_max max v(vo)
let vo_mid = v(vo)[10]
let vs_mid = v(vs)[10]
let vo_shift_mv = 1000 * (vo_max - vo_min)
print vo_mid vs_mid vo_shift_mv
.endc
.end
