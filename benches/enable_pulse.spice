* en low for pulse_width from 20 us, then high again
.include ../spice/hoats.spice
.include adc_input.spice

* SUPPLY, CLOCK AND ENABLE
vsupply supply 0 {vdd}
rsupply supply vdd 10
vclock clock_source 0 {vdd}
rclock clock_source clk 1k
vclockb clockb_source 0 0
rclockb clockb_source clkb 1k
venable enable_source 0 dc {vdd} pwl(0 {vdd} 20u {vdd} 20.005u 0 {20.005u + pulse_width} 0 {20.01u + pulse_width} {vdd})
renable enable_source en 1k
vwidth width_probe 0 {pulse_width}
rwidth width_probe 0 1meg

* CHANNEL AND ADC LOAD, SWITCH TRACKING
xdut vdd en vout 0 hoats
xadc vout clk clkb vdd 0 adc_input

.control
save v(vout) v(xdut.v) v(width_probe)

* FINAL STATE, OPERATING POINT WITH EN HIGH
op
let level = v(vout)
set vout_final = $&level
let level = v(xdut.v)
set v_final = $&level
let level = v(width_probe)
set width = $&level

* PULSE
let level = 20.005u + $width
set t_rise = $&level
let tstop = $t_rise + 40u
tran 10n $&tstop 0 10n
let t20 = $t_rise + 20u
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
end
.endc
