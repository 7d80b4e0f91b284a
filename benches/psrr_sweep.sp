* HOATS supply rejection from 10 Hz to 100 MHz, en and the ADC switch's gate on the rail
.include ../spice/hoats.spice
.include adc_input.spice

* SUPPLY WITH AC RIPPLE, CLOCK AND ENABLE ON IT
vsupply supply 0 dc {vdd} ac 1
rsupply supply vdd 10
rclock supply clk 1k
vclockb clockb_source 0 0
rclockb clockb_source clkb 1k
renable supply en 1k

* CHANNEL AND ADC LOAD
xdut vdd en vout 0 hoats
xadc vout clk clkb vdd 0 adc_input

.control
save v(vout) v(xdut.v)
op
let level = v(vout)
set vout_dc = $&level
let level = v(xdut.v)
set v_dc = $&level
* 40 points a decade, so that the narrow dip near 200 kHz is not stepped over
ac dec 40 10 100meg
let rejection = -db(v(vout))
wrdata psrr_sweep.dat rejection

* no figure from a dead core
if ($vout_dc > 0.4) & ($vout_dc < 1.2) & ($v_dc > 1.2) & ($v_dc < 2.8)
  meas ac psrr_1mhz_db find rejection at=1meg
  meas ac psrr_band_db min rejection from=10 to=10meg
  print psrr_1mhz_db psrr_band_db
end
.endc
.end
