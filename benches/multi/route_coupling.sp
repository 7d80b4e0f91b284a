* HOATS 10 MHz clock coupled onto site 0's route, as sampled by the ADC
.include ../../spice/hoats_multi.spice
.include ../adc_input.spice
.param aggressor=1 settle_time=20u
.param sample_period={10u + 12.5n} track_time=9u edge=5n
.param clock_period=100n clock_edge=1n

* At the default tolerance the held value moves by up to 25 uV with the time steps around the switch's opening.
.option reltol=1e-5

* SUPPLIES AND SENSOR ENABLE, SITE 0 SELECTED
vsupply supply 0 {vdd}
rsupply supply vdd 10
vlogic logic_supply 0 {vccd}
rlogic logic_supply vccd 10
rsensor vccd sensor_en 1k
rselect0 vccd switch_on0 1k
rselect1 0 switch_on1 1k
rselect2 0 switch_on2 1k
rselect3 0 switch_on3 1k
rselect4 0 switch_on4 1k

* ADC CLOCK
* The hold capacitor tracks for 9 us and holds for the rest of each period. The period is 12.5 ns longer than
* a whole number of aggressor cycles, so the 8 samples meet the aggressor at 8 phases of its cycle.
* The first sample waits 20 us, because the clock's start shifts the site's output by up to 0.5 mV, which
* decays in about 3.3 us.
vclock clock_source 0 dc {vdd} pulse({vdd} 0 {settle_time} {edge} {edge} {sample_period - track_time - 2 * edge} {sample_period})
rclock clock_source clk 1k
vclockb clockb_source 0 dc 0 pulse(0 {vdd} {settle_time} {edge} {edge} {sample_period - track_time - 2 * edge} {sample_period})
rclockb clockb_source clkb 1k

* AGGRESSOR
* A 1.8 V clock from two standard-cell inverters on vccd. The 5 fF is a plain capacitor, since it stands for the
* coupling between two wires. It lands on the hub's end of the route, where each edge's charge meets only the mux
* node through the closed switch and reaches the input pair's gate, while at the site's end the filter's 7.3 pF
* takes it. At tt vout ripples by 203 uV peak to peak with the coupling here, against 47 uV at the site's end.
vaggressor aggressor_source 0 dc 0 pulse(0 {aggressor * vccd} 0 {clock_edge} {clock_edge} {clock_period / 2 - clock_edge} {clock_period})
raggressor aggressor_source aggressor_in 1k
xdriver aggressor_in aggressor vccd logic_buffer
ccouple aggressor vo0 5f

* HUB AND ADC
xhub vdd vccd sensor_en switch_on0 switch_on1 switch_on2 switch_on3 switch_on4
+ vo0 vo1 vo2 vo3 en vout vout alive 0 hoats_hub
xadc vout clk clkb vdd 0 adc_input

* SITES
xsite0 vdd en site_vo0 return0 hoats_site
xroute0 site_vo0 vo0 return0 0 hoats_route
xsite1 vdd en site_vo1 return1 hoats_site
xroute1 site_vo1 vo1 return1 0 hoats_route
xsite2 vdd en site_vo2 return2 hoats_site
xroute2 site_vo2 vo2 return2 0 hoats_route
xsite3 vdd en site_vo3 return3 hoats_site
xroute3 site_vo3 vo3 return3 0 hoats_route

* two 1.8 V inverters, as the output stage of a standard cell
.subckt logic_buffer in out vccd
xn1 middle in 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1
xp1 middle in vccd vccd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.35 nrs=0.35 sa=0 sb=0 sd=0 mult=1
xn2 out middle 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1
xp2 out middle vccd vccd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.35 nrs=0.35 sa=0 sb=0 sd=0 mult=1
.ends logic_buffer

.control
set samples = 8
save v(vout) v(xadc.hold) v(clk) v(supply) v(xsite0.v) v(xhub.v) v(xsite1.v) v(xsite2.v) v(xsite3.v)

* SAME TIMING WITHOUT AND WITH THE AGGRESSOR
let held = vector(2 * $samples)
set alive = 1
foreach level 0 1
  alterparam aggressor = $level
  reset
  tran 1n 102u 0 2n

  * held value 0.5 us after each opening of the ADC switch
  let half_supply = v(supply)[0] / 2
  let index = 0
  while index < $samples
    let edge_number = index + 1
    meas tran opening when v(clk)=half_supply fall=$&edge_number
    let instant = opening + 0.5u
    meas tran sample find v(xadc.hold) at=$&instant
    let held[$level * $samples + index] = sample
    let index = index + 1
  end

  * no figure from a dead core
  let last = length(v(vout)) - 1
  if (v(vout)[0] < 0.4) | (v(vout)[0] > 1.2) | (v(vout)[last] < 0.4) | (v(vout)[last] > 1.2)
    set alive = 0
  end
  foreach node xsite0.v xhub.v xsite1.v xsite2.v xsite3.v
    if (v($node)[0] < 1.2) | (v($node)[0] > 2.8) | (v($node)[last] < 1.2) | (v($node)[last] > 2.8)
      set alive = 0
    end
  end
end

* LARGEST DEPARTURE AT A SAMPLE, EACH PHASE
setplot const
let quiet = held[0, $samples - 1]
let coupled = held[$samples, 2 * $samples - 1]
let departure_mv = 1000 * (coupled - quiet)
print departure_mv
if $alive = 1
  let route_coupling_mv = vecmax(abs(departure_mv))
  print route_coupling_mv
end
.endc
.end
