* supply ramp from 0 V to the corner's vdd in ramp_time, starting at 1 us, with vccd up and site 0 selected
.include ../../spice/hoats_multi.spice
.include ../adc_input.spice

* SUPPLIES, CLOCK AND 1.8 V INPUTS
* sensor_en and switch_on0 are high from the start, as the sequencer asks before vdd is up.
vsupply supply 0 dc {vdd} pwl(0 0 1u 0 {1u + ramp_time} {vdd})
rsupply supply vdd 10
vlogic logic 0 {vccd}
rlogic logic vccd 10
vclock clock_source 0 dc {vdd} pwl(0 0 1u 0 {1u + ramp_time} {vdd})
rclock clock_source clk 1k
vclockb clockb_source 0 0
rclockb clockb_source clkb 1k
rsensor logic sensor_en 1k
rselect0 logic switch_on0 1k
rselect1 0 switch_on1 1k
rselect2 0 switch_on2 1k
rselect3 0 switch_on3 1k
rselect4 0 switch_on4 1k
vramp ramp_probe 0 {ramp_time}
rramp ramp_probe 0 1meg

* MULTI-SITE SENSOR AND ADC LOAD, SWITCH TRACKING
xdut vdd vccd sensor_en switch_on0 switch_on1 switch_on2 switch_on3 switch_on4 vout alive 0 hoats_multi
xadc vout clk clkb vdd 0 adc_input

.control
* vout, each core's own vo and each filtered output that the mux reads
set outputs = ( vout xdut.xsite0.core_vo xdut.xsite1.core_vo xdut.xsite2.core_vo xdut.xsite3.core_vo xdut.xhub.vo4
+ xdut.site_vo0 xdut.site_vo1 xdut.site_vo2 xdut.site_vo3 xdut.xhub.filtered4 )
set cores = ( xdut.xsite0.v xdut.xsite1.v xdut.xsite2.v xdut.xsite3.v xdut.xhub.v )
save v(supply) v(ramp_probe)
foreach node $outputs $cores
  save v($node)
end

* FINAL STATE, OPERATING POINT AT FULL SUPPLY
op
let level = v(supply)
set vdd_final = $&level
let level = v(ramp_probe)
set ramp = $&level
let finals = vector(11)
let cores_final = vector(5)
let index = 0
foreach node $outputs
  let finals[index] = v($node)
  let index = index + 1
end
let index = 0
foreach node $cores
  let cores_final[index] = v($node)
  let index = index + 1
end
set final_plot = $curplot

* RAMP
let tstop = 1u + $ramp + 40u
let tmax = $ramp / 200
tran $&tmax $&tstop 0 $&tmax
let share = 2.97 / $vdd_final
if share > 1
  let share = 1
end
let t0 = 1u + $ramp * share
let t20 = t0 + 20u
let last = length(time) - 1
let finals = {$final_plot}.finals
let cores_final = {$final_plot}.cores_final
let at_t20 = vector(11)
let at_end = vector(11)
let index = 0
foreach node $outputs
  meas tran level_t20 find v($node) at=$&t20
  let at_t20[index] = level_t20
  let at_end[index] = v($node)[last]
  let index = index + 1
end
let cores_end = vector(5)
let index = 0
foreach node $cores
  let cores_end[index] = v($node)[last]
  let index = index + 1
end

* no figure from a dead core
* Comparisons inside let are written gt and lt, because ngspice takes > there as a redirection.
let vout_live = (finals[0] gt 0.4) & (finals[0] lt 1.2) & (at_end[0] gt 0.4) & (at_end[0] lt 1.2)
let cores_live = (vecmin(cores_final) gt 1.2) & (vecmax(cores_final) lt 2.8) & (vecmin(cores_end) gt 1.2) & (vecmax(cores_end) lt 2.8)
if vout_live & cores_live
  let error_t20 = vecmax(abs(at_t20 - finals) / finals)
  let error_end = vecmax(abs(at_end - finals) / finals)
  let worst = error_t20
  if error_end > worst
    let worst = error_end
  end
  let settle_error_pct = 100 * worst
  print settle_error_pct

  * settle time from t0 into the 1% band, negative where vout settles before t0
  let band = abs(v(vout) - finals[0]) - 0.01 * finals[0]
  meas tran last_exit when band=0 fall=last
  let settle_time_us = 1e6 * (last_exit - t0)
  print settle_time_us
end
.endc
