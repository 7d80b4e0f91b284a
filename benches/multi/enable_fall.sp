* HOATS multi-site enable fall with site 0 selected, the hub's own switch closing after the gap
.include ../../spice/hoats_multi.spice
.include ../adc_input.spice
.param fall_time=5u gap=1u edge=20n

* SUPPLIES AND CLOCK
vsupply supply 0 {vdd}
rsupply supply vdd 10
vlogic logic_supply 0 {vccd}
rlogic logic_supply vccd 10
vclock clock_source 0 {vdd}
rclock clock_source clk 1k
vclockb clockb_source 0 0
rclockb clockb_source clkb 1k

* SENSOR ENABLE AND SELECT REQUESTS
* Site 0 opens with the enable, and the hub's own switch closes one gap later.
vsensor sensor_source 0 dc {vccd} pwl(0 {vccd} {fall_time} {vccd} {fall_time + edge} 0)
rsensor sensor_source sensor_en 1k
vrequest0 request0 0 dc {vccd} pwl(0 {vccd} {fall_time} {vccd} {fall_time + edge} 0)
rrequest0 request0 switch_on0 1k
vrequest1 request1 0 0
rrequest1 request1 switch_on1 1k
vrequest2 request2 0 0
rrequest2 request2 switch_on2 1k
vrequest3 request3 0 0
rrequest3 request3 switch_on3 1k
vrequest4 request4 0 dc 0 pwl(0 0 {fall_time + gap} 0 {fall_time + gap + edge} {vccd})
rrequest4 request4 switch_on4 1k

* MULTI-SITE VERSION, ADC LOAD
xdut vdd vccd sensor_en switch_on0 switch_on1 switch_on2 switch_on3 switch_on4 vout alive 0 hoats_multi
xadc vout clk clkb vdd 0 adc_input

.control
save v(vout) v(xdut.site_vo0) v(xdut.site_vo1) v(xdut.site_vo2) v(xdut.site_vo3) v(xdut.xhub.filtered4)
+ v(xdut.xsite0.core_vo) v(xdut.xsite1.core_vo) v(xdut.xsite2.core_vo) v(xdut.xsite3.core_vo) v(xdut.xhub.vo4)
+ v(xdut.xhub.v) v(xdut.xsite0.v) v(xdut.xsite1.v) v(xdut.xsite2.v) v(xdut.xsite3.v)
tran 10n 15u 0 20n

* alive before the enable falls
set alive = 1
foreach node vout
  meas tran low min v($node) from=1u to=5u
  meas tran high max v($node) from=1u to=5u
  if (low < 0.4) | (high > 1.2)
    set alive = 0
  end
end
foreach node xdut.xhub.v xdut.xsite0.v xdut.xsite1.v xdut.xsite2.v xdut.xsite3.v
  meas tran low min v($node) from=1u to=5u
  meas tran high max v($node) from=1u to=5u
  if (low < 1.2) | (high > 2.8)
    set alive = 0
  end
end

* HIGHEST OUTPUT 10 US AFTER THE ENABLE FALLS
* each core's own vo, and each filtered output that the mux reads
set highest = 0
foreach node vout xdut.site_vo0 xdut.site_vo1 xdut.site_vo2 xdut.site_vo3 xdut.xhub.filtered4
+ xdut.xsite0.core_vo xdut.xsite1.core_vo xdut.xsite2.core_vo xdut.xsite3.core_vo xdut.xhub.vo4
  meas tran level find v($node) at=15u
  echo $node at 10 us: $&level V
  if level > $highest
    set highest = $&level
  end
end

if $alive = 1
  let off_mv = 1000 * $highest
  print off_mv
end
.endc
.end
