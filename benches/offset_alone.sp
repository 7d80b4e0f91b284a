* HOATS offset generator alone, vo forced at its loop value
.include ../spice/hoats_core.spice

* SOURCES
vsupply supply 0 {vdd}
rsupply supply vdd 10
vforce force 0 {loop_vo}
rforce force vo 1k
vcascode v 0 {loop_v}

* OFFSET GENERATOR, VOGEN LOADED BY Q9'S FIVE GATES ONLY
xdut vdd v vo vogen 0 hoats_offset

.control
save v(vo) v(vogen)
op
let offset_mv = 1000 * (v(vogen) - v(vo))
let ut_mv = 1000 * 1.380649e-23 * (273.15 + $temp) / 1.602176634e-19
let offset_ut = offset_mv / ut_mv
print offset_mv offset_ut
.endc
.end
