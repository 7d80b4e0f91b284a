* HOATS wake-up, en rising at 10 us from the off state
.include ../spice/hoats.spice
.include adc_input.spice

* SUPPLY, CLOCK AND ENABLE
* en is high at the operating point and low from the start of the transient.
vsupply supply 0 {vdd}
rsupply supply vdd 10
vclock clock_source 0 {vdd}
rclock clock_source clk 1k
vclockb clockb_source 0 0
rclockb clockb_source clkb 1k
venable enable_source 0 dc {vdd} pwl(0 0 10u 0 10.005u {vdd})
renable enable_source en 1k

* CHANNEL AND ADC LOAD, SWITCH TRACKING
xdut vdd en vout 0 hoats
xadc vout clk clkb vdd 0 adc_input

.control
save v(vout) v(xdut.v)

* FINAL STATE, OPERATING POINT WITH EN HIGH
op
let level = v(vout)
set vout_final = $&level
let level = v(xdut.v)
set v_final = $&level

* WAKE-UP
tran 10n 50u 0 10n
meas tran vout_t20 find v(vout) at=30u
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

  * settle time from the start of the en edge into the 1% band
  let band = abs(v(vout) - $vout_final) - 0.01 * $vout_final
  meas tran last_exit when band=0 fall=last
  let settle_time_us = 1e6 * (last_exit - 10u)
  print settle_time_us
end
.endc
.end
