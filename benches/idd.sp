* HOATS supply current with the ADC switch clocked
.include ../spice/hoats.spice
.include adc_input.spice

* SUPPLY, ENABLE AND SAMPLING CLOCK, 100 kHz
vsupply supply 0 {vdd}
rsupply supply vdd 10
vclock clock_source 0 pulse(0 {vdd} 2u 5n 5n 5u 10u)
rclock clock_source clk 1k
vclockb clockb_source 0 pulse({vdd} 0 2u 5n 5n 5u 10u)
rclockb clockb_source clkb 1k
venable enable_source 0 {vdd}
renable enable_source en 1k

* CHANNEL AND ADC LOAD
xdut vdd en vout 0 hoats
xadc vout clk clkb vdd 0 adc_input

.control
save v(vout) v(xdut.v) i(vsupply)
tran 10n 62u
meas tran supply_avg avg i(vsupply) from=22u to=62u
meas tran vout_min min v(vout) from=22u to=62u
meas tran vout_max max v(vout) from=22u to=62u
meas tran v_min min v(xdut.v) from=22u to=62u
meas tran v_max max v(xdut.v) from=22u to=62u

* no figure from a dead core
if (vout_min > 0.4) & (vout_max < 1.2) & (v_min > 1.2) & (v_max < 2.8)
  let idd_ua = -1e6 * supply_avg
  print idd_ua
end
.endc
.end
