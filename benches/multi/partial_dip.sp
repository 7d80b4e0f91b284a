* HOATS multi-site partial dips of vdd: vout's return to its band after each dip, site 0 and the hub's own core selected
.include ../../spice/hoats_multi.spice
.include ../adc_input.spice
.param ramp=10u
.param edge20={ramp * (vdd - 2.0) / vdd} edge23={ramp * (vdd - 2.3) / vdd} edge26={ramp * (vdd - 2.6) / vdd}

* SUPPLIES AND ADC CLOCK
* dips to 2.0, 2.3 and 2.6 V, each for 1, 3 and 8 us, 100 us apart, edges at the slew of the 10 us ramp
vsupply supply 0 dc 0 pwl(0 0 1u 0 {1u + ramp} {vdd}
+ 100u {vdd} {100u + edge20} 2.0 {101u + edge20} 2.0 {101u + 2 * edge20} {vdd}
+ 200u {vdd} {200u + edge20} 2.0 {203u + edge20} 2.0 {203u + 2 * edge20} {vdd}
+ 300u {vdd} {300u + edge20} 2.0 {308u + edge20} 2.0 {308u + 2 * edge20} {vdd}
+ 400u {vdd} {400u + edge23} 2.3 {401u + edge23} 2.3 {401u + 2 * edge23} {vdd}
+ 500u {vdd} {500u + edge23} 2.3 {503u + edge23} 2.3 {503u + 2 * edge23} {vdd}
+ 600u {vdd} {600u + edge23} 2.3 {608u + edge23} 2.3 {608u + 2 * edge23} {vdd}
+ 700u {vdd} {700u + edge26} 2.6 {701u + edge26} 2.6 {701u + 2 * edge26} {vdd}
+ 800u {vdd} {800u + edge26} 2.6 {803u + edge26} 2.6 {803u + 2 * edge26} {vdd}
+ 900u {vdd} {900u + edge26} 2.6 {908u + edge26} 2.6 {908u + 2 * edge26} {vdd})
rsupply supply vdd 10
vlogic logic 0 {vccd}
rlogic logic vccd 10
rclock supply clk 1k
vclockb clockb_source 0 0
rclockb clockb_source clkb 1k

* 1.8 V REQUESTS, SITE 0 ON ONE COPY AND THE HUB'S OWN CORE ON THE OTHER, FROM THE START
rsensor logic sensor_en 1k
rselect0 logic switch_on0 1k
rselect4 logic switch_on4 1k
rclosed 0 closed 1k

* TWO MULTI-SITE COPIES ON ONE SUPPLY, ADC LOADS, SWITCH TRACKING
xdut vdd vccd sensor_en switch_on0 closed closed closed closed vout alive 0 hoats_multi
xadc vout clk clkb vdd 0 adc_input
xdut_hub vdd vccd sensor_en closed closed closed closed switch_on4 vout_hub alive_hub 0 hoats_multi
xadc_hub vout_hub clk clkb vdd 0 adc_input

.control
save v(supply) v(vout) v(alive) v(vout_hub) v(alive_hub)
tran 50n 1000u 0 50n

* RETURN TO THE BAND
* Each dip is timed from the end of its bottom, before which alive cannot return, to the last sample of
* either copy's vout outside 0.5 mV of its value 1 us before the dip, within 75 us, which ends ahead of the next dip.
meas tran vdd_level find v(supply) at=90u
let threshold = vdd_level - 0.01
let recover_us = 0
let dip = 1
while dip le 9
  let bottom = 2.02 + 0.3 * floor((dip - 1) / 3)
  meas tran t_down when v(supply)=$&threshold fall=$&dip
  meas tran t_up when v(supply)=$&bottom rise=1 td=$&t_down
  let t_before = t_down - 1u
  meas tran vout_before find v(vout) at=$&t_before
  meas tran vout_hub_before find v(vout_hub) at=$&t_before
  let t_window = t_up + 75u
  let off_band = (abs(v(vout) - vout_before) gt 0.5m) + (abs(v(vout_hub) - vout_hub_before) gt 0.5m)
  let outside = time * (off_band gt 0) * (time gt t_up) * (time lt t_window)
  let return_us = 1e6 * (vecmax(outside) - t_up)
  if return_us lt 0
    let return_us = 0
  end
  echo dip $&dip return_us $&return_us
  if return_us gt recover_us
    let recover_us = return_us
  end
  let dip = dip + 1
end
print recover_us
.endc
.end
