* HOATS output noise into the ADC hold capacitor, through the closed switch and directly on vout
.include ../spice/hoats.spice
.include adc_input.spice

* SUPPLY, CLOCK AND ENABLE, SWITCH CLOSED
vsupply supply 0 dc {vdd} ac 1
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

* SECOND CHANNEL, HOLD CAPACITOR ON VOUT
* Two copies of the channel in one deck are only valid because this bench runs at corners without mismatch.
vsupply_direct supply_direct 0 dc {vdd} ac 1
rsupply_direct supply_direct vdd_direct 10
xdirect vdd_direct en vout_direct 0 hoats
xhold vout_direct 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=2 m=2

.control
* No save line here, because ngspice then keeps none of the noise vectors and skips the noise analysis.
op
set alive = 0
if (v(vout) > 0.4) & (v(vout) < 1.2) & (v(xdut.v) > 1.2) & (v(xdut.v) < 2.8) & (v(vout_direct) > 0.4) & (v(vout_direct) < 1.2) & (v(xdirect.v) > 1.2) & (v(xdirect.v) < 2.8)
  set alive = 1
end

* INTEGRATED NOISE, 1 HZ TO 1 GHZ
noise v(vout) vsupply dec 10 1 1g
let total = 1e6 * onoise_total
set switch_vout = $&total
noise v(xadc.hold) vsupply dec 10 1 1g
let total = 1e6 * onoise_total
set switch_hold = $&total
noise v(vout_direct) vsupply_direct dec 10 1 1g
let total = 1e6 * onoise_total
set direct_vout = $&total

* no figure from a dead core
if $alive = 1
  let switch_vout_uv = $switch_vout
  let switch_hold_uv = $switch_hold
  let direct_vout_uv = $direct_vout
  print switch_vout_uv switch_hold_uv direct_vout_uv
end
.endc
.end
