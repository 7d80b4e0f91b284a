* HOATS line regulation, vdd swept 2.97 to 3.63 V
.include ../spice/hoats.spice
.include adc_input.spice

* SUPPLY, CLOCK AND ENABLE
vsupply supply 0 {vdd}
rsupply supply vdd 10
vclock clock_source 0 {vdd}
rclock clock_source clk 1k
vclockb clockb_source 0 0
rclockb clockb_source clkb 1k
venable enable_source 0 {vdd}
renable enable_source en 1k

* CHANNEL AND ADC LOAD
xdut vdd en vout 0 hoats
xadc vout clk clkb vdd 0 adc_input

.control
save v(vout) v(xdut.v)
dc vsupply 2.97 3.63 0.01
meas dc vout_min min v(vout)
meas dc vout_max max v(vout)
meas dc v_min min v(xdut.v)
meas dc v_max max v(xdut.v)

* no figure from a dead core
if (vout_min > 0.4) & (vout_max < 1.2) & (v_min > 1.2) & (v_max < 2.8)
  let delta_mv = 1000 * (vout_max - vout_min)
  print delta_mv
end
.endc
.end
