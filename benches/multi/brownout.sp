* HOATS multi-site brown-out, vdd falling slowly from 3.63 V to 2.0 V and back to its own level, site 0 selected
.include ../../spice/hoats_multi.spice
.include ../adc_input.spice
.param ramp=10u settle=40u rate=10k
.param fall_start={1u + ramp + settle} fall_end={fall_start + (3.63 - 2.0) / rate}
.param rise_end={fall_end + 1u + (vdd - 2.0) / rate}

* SUPPLIES AND ADC CLOCK
* vdd rises to 3.63 V whatever the corner's own supply, falls to 2.0 V at 10 mV/us and rises again to the corner's supply.
vsupply supply 0 pwl(0 0 1u 0 {1u + ramp} 3.63 {fall_start} 3.63 {fall_end} 2.0 {fall_end + 1u} 2.0 {rise_end} {vdd}
+ {rise_end + settle} {vdd})
rsupply supply vdd 10
vlogic logic 0 {vccd}
rlogic logic vccd 10
rclock supply clk 1k
vclockb clockb_source 0 0
rclockb clockb_source clkb 1k

* 1.8 V REQUESTS, SITE 0 SELECTED FROM THE START
rsensor logic sensor_en 1k
rselect0 logic switch_on0 1k
rselect1 0 switch_on1 1k
rselect2 0 switch_on2 1k
rselect3 0 switch_on3 1k
rselect4 0 switch_on4 1k

* MULTI-SITE VERSION AND ADC LOAD, SWITCH TRACKING
xdut vdd vccd sensor_en switch_on0 switch_on1 switch_on2 switch_on3 switch_on4 vout alive 0 hoats_multi
xadc vout clk clkb vdd 0 adc_input

* COPY OF ALIVE FOR ITS CURRENT
* The hub's own alive shares vdd with the hub inside, so a copy with an ammeter in its vdd reads the current.
* Its inputs follow the hub's nodes through controlled sources, which load no node of the core.
vmeter vdd vdd_alive 0
een en_copy 0 xdut.en 0 1
evogen vogen_copy 0 xdut.xhub.vogen 0 1
evs vs_copy 0 xdut.xhub.vs 0 1
epbias pbias_copy 0 xdut.xhub.pbias 0 1
xalive_copy vdd_alive vccd en_copy vogen_copy vs_copy pbias_copy alive_copy 0 hoats_alive

.control
save v(vdd) v(vout) v(alive) i(vmeter)
tran 100n 420u 0 100n
let half = @vlogic[dc] / 2

* REFERENCE AT 3.3 V
meas tran t_alive when v(alive)=$&half rise=1
meas tran t_top when v(vdd)=3.62 fall=1
meas tran t_ref when v(vdd)=3.3 fall=1
meas tran vout_ref find v(vout) at=t_ref
meas tran alive_ref find v(alive) at=t_ref

* FAILURE SUPPLY
let off = abs(v(vout) - vout_ref) * (time gt t_ref)
meas tran t_fail when off=0.5m rise=1
meas tran fail_v find v(vdd) at=t_fail

* TRIP AND RELEASE
* A fall missed down to 2.0 V counts as a trip at 2.0 V, so a missing sense still gives a figure.
let t_trip = 0
meas tran t_trip when v(alive)=$&half fall=1 td=t_ref
let trip_v = 2.0
if t_trip > 0
  meas tran trip_v find v(vdd) at=t_trip
  meas tran t_release when v(alive)=$&half rise=1 td=t_trip
  meas tran release_v find v(vdd) at=t_release
end

* ALIVE'S CURRENT AT 3.63 V
meas tran alive_current avg i(vmeter) from=t_alive to=t_top

* no figure unless alive was up at 3.3 V and is up again at the corner's supply
let alive_end = v(alive)[length(time) - 1]
if (alive_ref > half) & (alive_end > half)
  let margin_mv = 1000 * (trip_v - fail_v)
  let alive_current_ua = 1e6 * alive_current
  print trip_v
  print fail_v
  print margin_mv
  print alive_current_ua
  if t_trip > 0
    print release_v
  end
end
.endc
.end
