* HOATS multi-site supply rejection from 10 Hz to 100 MHz through the mux, site 0 selected
.include ../../spice/hoats_multi.spice
.include ../adc_input.spice

* SUPPLIES, RIPPLE ON VDD, ADC SWITCH'S GATE ON THE RAIL
vsupply supply 0 dc {vdd} ac 1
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
op
let level = v(vout)
set vout_dc = $&level
let level = v(xdut.xsite0.v)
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
