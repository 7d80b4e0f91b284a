* HOATS multi-site in-range supply sag, 3.63 V to 2.97 V at 0.33 V/us and back, site 0 selected
.include ../../spice/hoats_multi.spice
.include ../adc_input.spice

* SUPPLIES, SAG ON VDD, ADC SWITCH'S GATE ON THE RAIL
* The sag starts 10 us into the run and takes 2 us each way, the slew of the 10 us supply ramp.
vsupply supply 0 dc 3.63 pwl(0 3.63 10u 3.63 12u 2.97 14u 3.63)
rsupply supply vdd 10
vlogic vccd 0 {vccd}
rclock supply clk 1k
vclockb clockb_source 0 0
rclockb clockb_source clkb 1k

* 1.8 V SELECT, SITE 0
renable vccd sensor_en 1k
rselect0 vccd switch_on0 1k
rselect1 switch_on1 0 1k
rselect2 switch_on2 0 1k
rselect3 switch_on3 0 1k
rselect4 switch_on4 0 1k

* MULTI-SITE VERSION AND ADC LOAD
xdut vdd vccd sensor_en switch_on0 switch_on1 switch_on2 switch_on3 switch_on4 vout alive 0 hoats_multi
xadc vout clk clkb vdd 0 adc_input

.control
save v(vout) v(xdut.xsite0.v)
tran 5n 60u 0 5n
meas tran vout_before avg v(vout) from=8u to=10u
meas tran v_before min v(xdut.xsite0.v) from=8u to=10u

* no figure from a dead core
if (vout_before > 0.4) & (vout_before < 1.2) & (v_before > 1.2) & (v_before < 2.8)
  let move = abs(v(vout) - vout_before)
  meas tran largest_move max move from=10u to=60u
  let sag_mv = 1000 * largest_move
  print sag_mv
end
.endc
.end
