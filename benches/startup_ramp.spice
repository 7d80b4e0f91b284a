* supply ramp from 0 V to the corner's vdd in ramp_time, starting at 1 us
.include ../spice/hoats.spice
.include adc_input.spice

* SUPPLY RAMP, CLOCK AND ENABLE
vsupply supply 0 dc {vdd} pwl(0 0 1u 0 {1u + ramp_time} {vdd})
rsupply supply vdd 10
vclock clock_source 0 dc {vdd} pwl(0 0 1u 0 {1u + ramp_time} {vdd})
rclock clock_source clk 1k
vclockb clockb_source 0 0
rclockb clockb_source clkb 1k
renable supply en 1k
vramp ramp_probe 0 {ramp_time}
rramp ramp_probe 0 1meg

* CHANNEL AND ADC LOAD, SWITCH TRACKING
xdut vdd en vout 0 hoats
xadc vout clk clkb vdd 0 adc_input

.control
save v(vout) v(xdut.v) v(supply) v(ramp_probe)

* FINAL STATE, OPERATING POINT AT FULL SUPPLY
op
let level = v(supply)
set vdd_final = $&level
let level = v(ramp_probe)
set ramp = $&level
let level = v(vout)
set vout_final = $&level
let level = v(xdut.v)
set v_final = $&level

* RAMP
let tstop = 1u + $ramp + 40u
let tmax = $ramp / 200
tran $&tmax $&tstop 0 $&tmax
let share = 2.97 / $vdd_final
if share > 1
  let share = 1
end
let t20 = 1u + $ramp * share + 20u
meas tran vout_t20 find v(vout) at=$&t20
let vout_end = v(vout)[length(v(vout)) - 1]
let v_end = v(xdut.v)[length(v(xdut.v)) - 1]

* no figure from a dead core
if ($vout_final > 0.4) & ($vout_final < 1.2) & ($v_final > 1.2) & ($v_final < 2.8) & (vout_end > 0.4) & (vout_end < 1.2) & (v_end > 1.2) & (v_end < 2.8)
  let error_t20 = abs(vout_t20 - $vout_final)
  let error_end = abs(vout_end - $vout_final)
  let worst = error_t20
  if error_end > worst
    let worst = error_end
  end
  let settle_error_pct = 100 * worst / $vout_final
  print settle_error_pct

  * settle time from t0 into the 1% band, negative where vout settles before t0
  let t0 = 1u + $ramp * share
  let band = abs(v(vout) - $vout_final) - 0.01 * $vout_final
  meas tran last_exit when band=0 fall=last
  let settle_time_us = 1e6 * (last_exit - t0)
  print settle_time_us
end
.endc
