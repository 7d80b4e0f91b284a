* HOATS core damping, 50 mV supply step at 20 us
.include ../spice/hoats.spice
.include adc_input.spice

* SUPPLY STEP, CLOCK AND ENABLE
vsupply supply 0 pwl(0 {vdd} 20u {vdd} 20.005u {vdd + 0.05})
rsupply supply vdd 10
vclock clock_source 0 {vdd}
rclock clock_source clk 1k
vclockb clockb_source 0 0
rclockb clockb_source clkb 1k
venable enable_source 0 {vdd}
renable enable_source en 1k

* CHANNEL AND ADC LOAD, SWITCH TRACKING
xdut vdd en vout 0 hoats
xadc vout clk clkb vdd 0 adc_input

.control
save v(xdut.vo) v(xdut.v) v(vout)
tran 10n 60u
let vo_end = v(xdut.vo)[length(v(xdut.vo)) - 1]
let deviation = abs(v(xdut.vo) - vo_end)
meas tran first_swing max deviation from=20u to=25u
meas tran residual max deviation from=25u to=60u
meas tran vout_min min v(vout) from=10u to=60u
meas tran vout_max max v(vout) from=10u to=60u
meas tran v_min min v(xdut.v) from=10u to=60u
meas tran v_max max v(xdut.v) from=10u to=60u

* no figure from a dead core
if (vout_min > 0.4) & (vout_max < 1.2) & (v_min > 1.2) & (v_max < 2.8)
  let residual_pct = 100 * residual / first_swing
  print residual_pct
end
.endc
.end
