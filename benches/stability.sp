* HOATS buffer loop gain at inn by Tian's method, ADC switch closed into 2 pF
.include ../spice/hoats_core.spice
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

* CHANNEL, LOOP BROKEN BETWEEN OUT AND INN
xcore vdd v vs vo vogen pbias 0 hoats_core
xstartup vdd en v vo vogen pbias 0 hoats_startup
xbuffer vdd en pbias vo filtered filtered inn vout 0 hoats_buffer
vinject inn vout dc 0 ac 0
iinject 0 vout dc 0 ac 0
xadc vout clk clkb vdd 0 adc_input

.control
save v(vout) v(inn) v(v) i(vinject)
op
let level = v(vout)
set vout_dc = $&level
let level = v(v)
set v_dc = $&level

* VOLTAGE, THEN CURRENT INJECTION
alter @vinject[acmag] = 1
alter @iinject[acmag] = 0
ac dec 20 1 100meg
alter @vinject[acmag] = 0
alter @iinject[acmag] = 1
ac dec 20 1 100meg

* return ratios into the loop gain (Tian, double injection)
let ratio_v = -ac1.v(vout) / ac1.v(inn)
let ratio_i = -(1 + ac2.i(vinject)) / ac2.i(vinject)
let loop = (ratio_v * ratio_i - 1) / (ratio_v + ratio_i + 2)
let loop_db = db(loop)
let loop_deg = 180 * cph(loop) / pi
meas ac unity_hz when loop_db=0
meas ac phase_at_unity find loop_deg when loop_db=0

* no figure from a dead core
if ($vout_dc > 0.4) & ($vout_dc < 1.2) & ($v_dc > 1.2) & ($v_dc < 2.8)
  let phase_margin_deg = 180 + phase_at_unity
  let dc_gain_db = loop_db[0]
  print phase_margin_deg dc_gain_db
end
.endc
.end
