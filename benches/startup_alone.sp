* HOATS start-up alone, injector current at the loop's operating point and with the core dead

* SOURCES
vsupply supply 0 {vdd}
rsupply supply vdd 10
renable supply en 1k

* RELEASED, PORTS AT THEIR LOOP VALUES
vloop_v loop_v_source 0 {loop_v}
rloop_v loop_v_source loop_v 1k
vloop_vo loop_vo_source 0 {loop_vo}
rloop_vo loop_vo_source loop_vo 1k
vloop_vogen loop_vogen_source 0 {loop_vogen}
rloop_vogen loop_vogen_source loop_vogen 1k
vloop_pbias loop_pbias_source 0 {loop_pbias}
rloop_pbias loop_pbias_source loop_pbias 1k
xrelease vdd en loop_v loop_vo loop_vogen loop_pbias 0 hoats_startup

* FIRING, CORE DEAD
* A dead core leaves pbias 0.21 to 0.33 V below vdd, where Q10 passes only Q9's leakage
* (scratch transient of the core schematic at the three corners, 100 us after a 10 us ramp, no start-up).
rdead_v dead_v 0 1k
rdead_vo dead_vo 0 1k
rdead_vogen dead_vogen 0 1k
vdead_pbias dead_pbias_source 0 {vdd - 0.25}
rdead_pbias dead_pbias_source dead_pbias 1k
xfire vdd en dead_v dead_vo dead_vogen dead_pbias 0 hoats_startup

.control
save i(vloop_pbias) i(vdead_pbias) v(xrelease.kick) v(xfire.kick)
op
let release_na = -1e9 * i(vloop_pbias)
let fire_ua = -1e6 * i(vdead_pbias)
print release_na fire_ua v(xrelease.kick) v(xfire.kick)
.endc
.end
