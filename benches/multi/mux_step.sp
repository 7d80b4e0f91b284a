* HOATS mux step onto site 0 and onto the hub's core, from a stand-in site at either end of the range
.include ../../spice/hoats_multi.spice
.include ../adc_input.spice
.param previous=0.55 target=0 reference=0
.param open_time=1u select_time=2u edge=20n

* SUPPLIES, CLOCK AND SENSOR ENABLE
vsupply supply 0 {vdd}
rsupply supply vdd 10
vlogic logic_supply 0 {vccd}
rlogic logic_supply vccd 10
vclock clock_source 0 {vdd}
rclock clock_source clk 1k
vclockb clockb_source 0 0
rclockb clockb_source clkb 1k
vsensor sensor_source 0 {vccd}
rsensor sensor_source sensor_en 1k

* SELECT REQUESTS
* The stand-in's switch opens at open_time and the target's closes at select_time.
* With reference = 1 the target is selected throughout, for the operating point that gives the buffer's offset.
.param on0={target == 0 ? vccd : 0} on4={target == 4 ? vccd : 0}
.param before0={reference * on0} before1={(1 - reference) * vccd} before4={reference * on4}
vrequest0 request0 0 dc {before0} pwl(0 {before0} {select_time} {before0} {select_time + edge} {on0})
rrequest0 request0 switch_on0 1k
vrequest1 request1 0 dc {before1} pwl(0 {before1} {open_time} {before1} {open_time + edge} 0)
rrequest1 request1 switch_on1 1k
vrequest2 request2 0 0
rrequest2 request2 switch_on2 1k
vrequest3 request3 0 0
rrequest3 request3 switch_on3 1k
vrequest4 request4 0 dc {before4} pwl(0 {before4} {select_time} {before4} {select_time + edge} {on4})
rrequest4 request4 switch_on4 1k

* HUB, ITS BUFFER CLOSED ON ITSELF
xhub vdd vccd sensor_en switch_on0 switch_on1 switch_on2 switch_on3 switch_on4
+ vo0 vo1 vo2 vo3 en vout vout alive 0 hoats_hub
xadc vout clk clkb vdd 0 adc_input

* SITES, SITE 1 STOOD IN BY A SOURCE ON ITS ROUTE
xsite0 vdd en site_vo0 return0 hoats_site
xroute0 site_vo0 vo0 return0 0 hoats_route
vprevious site_vo1 0 {previous}
xroute1 site_vo1 vo1 return1 0 hoats_route
xsite2 vdd en site_vo2 return2 hoats_site
xroute2 site_vo2 vo2 return2 0 hoats_route
xsite3 vdd en site_vo3 return3 hoats_site
xroute3 site_vo3 vo3 return3 0 hoats_route

.control
save v(vout) v(vo0) v(xhub.filtered4) v(xsite0.v) v(xhub.v) v(xsite2.v) v(xsite3.v) v(xsite0.xstartup.kick) v(xhub.xstartup.kick) v(supply)
set worst = 0
set alive = 1

foreach target 0 4
  if $target = 0
    set site = site
    set vo_node = vo0
    set v_node = xsite0.v
    set kick_node = xsite0.xstartup.kick
  else
    set site = hub
    set vo_node = xhub.filtered4
    set v_node = xhub.v
    set kick_node = xhub.xstartup.kick
  end

  * BUFFER OFFSET, TARGET SELECTED
  * The settled vout differs from the target's filtered output by the buffer's own offset (about 0.8 mV at tt),
  * so the band is centred on that output before its switch closes plus that offset.
  alterparam target = $target
  alterparam reference = 1
  reset
  op
  let offset = v(vout) - v($vo_node)
  set offset = $&offset
  if (v(vout) < 0.4) | (v(vout) > 1.2) | (v($v_node) < 1.2) | (v($v_node) > 2.8)
    set alive = 0
  end

  * STEPS FROM EITHER END OF THE RANGE
  foreach previous 0.55 1.0
    if $previous = 0.55
      set case = {$site}_up
    else
      set case = {$site}_down
    end
    alterparam reference = 0
    alterparam previous = $previous
    reset
    tran 10n 62u 0 20n
    let half_supply = v(supply)[0] / 2
    meas tran vo_before find v($vo_node) at=2u
    meas tran v_lowest min v($v_node) from=2u
    meas tran kick_highest max v($kick_node)
    let band = abs(v(vout) - vo_before - ($offset)) - 0.5m
    let fired = kick_highest gt half_supply

    * no figure from a dead core, nor from a vout still outside the band
    let last = length(v(vout)) - 1
    if (v(vout)[0] < 0.4) | (v(vout)[0] > 1.2) | (band[last] > 0)
      set alive = 0
    end
    foreach node xsite0.v xhub.v xsite2.v xsite3.v
      if (v($node)[0] < 1.2) | (v($node)[0] > 2.8) | (v($node)[last] < 1.2) | (v($node)[last] > 2.8)
        set alive = 0
      end
    end
    if $alive = 1
      meas tran last_entry when band=0 fall=last
      let settle = 1e6 * (last_entry - 2u)
      echo {$case}_settle_us = $&settle
      echo {$case}_v_lowest = $&v_lowest
      echo {$case}_injector_fired = $&fired
      if settle > $worst
        set worst = $&settle
      end
    end
  end
end

if $alive = 1
  let settle_us = $worst
  print settle_us
end
.endc
.end
