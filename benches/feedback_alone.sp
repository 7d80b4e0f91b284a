* HOATS current feedback alone, vogen and v forced at their loop values
.include ../spice/hoats_core.spice

* SOURCES
vsupply supply 0 {vdd}
rsupply supply vdd 10
vgate gate 0 {loop_vs}
rgate gate vogen 1k
vforce force 0 {loop_v}
rforce force v 1k

* FEEDBACK MIRROR
xdut vdd vogen v pbias 0 hoats_feedback

.control
save v(pbias) v(v) i(vsupply) i(vforce)
op
let output = i(vforce)
let total = -i(vsupply)
let diode = total - output
let mirror_error_pct = 100 * (output / diode - 1)
let output_ua = 1e6 * output
print output_ua mirror_error_pct
.endc
.end
