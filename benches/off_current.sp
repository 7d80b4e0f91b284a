* HOATS supply current with en low, en falling at 10 us
.include ../spice/hoats.spice
.include adc_input.spice

* SUPPLY, CLOCK AND ENABLE
vsupply supply 0 {vdd}
rsupply supply vdd 10
vclock clock_source 0 {vdd}
rclock clock_source clk 1k
vclockb clockb_source 0 0
rclockb clockb_source clkb 1k
venable enable_source 0 dc {vdd} pwl(0 {vdd} 10u {vdd} 10.005u 0)
renable enable_source en 1k

* CHANNEL AND ADC LOAD, SWITCH TRACKING
xdut vdd en vout 0 hoats
xadc vout clk clkb vdd 0 adc_input

.control
save v(vout) v(xdut.v) i(vsupply)
tran 10n 60u

* alive before en falls
meas tran vout_min min v(vout) from=5u to=10u
meas tran vout_max max v(vout) from=5u to=10u
meas tran v_min min v(xdut.v) from=5u to=10u
meas tran v_max max v(xdut.v) from=5u to=10u

* OFF, FROM 30 US AFTER EN FALLS
meas tran supply_avg avg i(vsupply) from=40u to=60u
meas tran vout_off max v(vout) from=40u to=60u

* no figure from a dead core, nor while vout still reads
if (vout_min > 0.4) & (vout_max < 1.2) & (v_min > 1.2) & (v_max < 2.8) & (vout_off < 0.05)
  let off_current_na = -1e9 * supply_avg
  print off_current_na
end
.endc
.end
