* HOATS tracking time of the ADC hold capacitor, from 0 V and from vdd
.include ../spice/hoats.spice
.include adc_input.spice
.param hold_start=0

* SUPPLY, CLOCK AND ENABLE, SWITCH CLOSES AT 10 US
vsupply supply 0 {vdd}
rsupply supply vdd 10
vclock clock_source 0 dc {vdd} pwl(0 0 10u 0 10.005u {vdd})
rclock clock_source clk 1k
vclockb clockb_source 0 dc 0 pwl(0 {vdd} 10u {vdd} 10.005u 0)
rclockb clockb_source clkb 1k
venable enable_source 0 {vdd}
renable enable_source en 1k

* CHANNEL AND ADC LOAD
xdut vdd en vout 0 hoats
xadc vout clk clkb vdd 0 adc_input
.ic v(xadc.hold)={hold_start}

.control
save v(vout) v(xdut.v) v(xadc.hold) v(supply)

* FINAL VALUE, SWITCH CLOSED
op
let level = v(vout)
set final = $&level
let level = v(xdut.v)
set v_final = $&level
let level = v(supply)
set supply_level = $&level
set alive = 1
if ($final < 0.4) | ($final > 1.2) | ($v_final < 1.2) | ($v_final > 2.8)
  set alive = 0
end
set end_offset = 0

* HOLD FROM 0 V, THEN FROM VDD
foreach start 0 $supply_level
  alterparam hold_start = $start
  reset
  tran 1n 60u 0 2n
  let band = abs(v(xadc.hold) - $final) - 1e-4
  meas tran last_entry when band=0 fall=last
  let settle = 1e6 * (last_entry - 10u)
  set settle_us = $&settle
  if $start = 0
    set from_0v = $settle_us
  else
    set from_vdd = $settle_us
  end

  * end state against the DC value
  let last = length(v(vout)) - 1
  let offset = abs(v(xadc.hold)[last] - $final)
  if offset > $end_offset
    set end_offset = $&offset
  end
  if (v(vout)[last] < 0.4) | (v(vout)[last] > 1.2) | (v(xdut.v)[last] < 1.2) | (v(xdut.v)[last] > 2.8)
    set alive = 0
  end
end

* no figure from a dead core or an unsettled hold node
if ($alive = 1) & ($end_offset < 1e-5)
  let track_from_0v_us = $from_0v
  let track_from_vdd_us = $from_vdd
  let end_offset_uv = 1e6 * $end_offset
  print track_from_0v_us track_from_vdd_us end_offset_uv
end
.endc
.end
