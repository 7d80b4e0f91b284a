* HOATS multi-site version with its sequencer in the loop, both power-up orders and dips of vdd
.include ../../spice/hoats_multi.spice
.include ../adc_input.spice
.include sequencer_drive.spice
.param ramp=10u edge=1u
* full dips fall and recover at the slew of the 10 us supply ramp
.param dip_edge={ramp * (vdd - 0.5) / vdd}
.param partial_level=2.3 partial_edge={ramp * (vdd - partial_level) / vdd}

* SUPPLIES
* vccd first (vdd 10 us after it); dips of vdd to 0.5 V for 100 ns, 300 ns, 1 us, 5 us and 20 us,
* and to 2.3 V for 3 us, each while ready is high; both off at 1340 us, then vdd first (vccd 40 us after it)
vsupply supply 0 dc 0 pwl(0 0 20u 0 {20u + ramp} {vdd}
+ 470u {vdd} {470u + dip_edge} 0.5 {470.1u + dip_edge} 0.5 {470.1u + 2 * dip_edge} {vdd}
+ 610u {vdd} {610u + dip_edge} 0.5 {610.3u + dip_edge} 0.5 {610.3u + 2 * dip_edge} {vdd}
+ 750u {vdd} {750u + dip_edge} 0.5 {751u + dip_edge} 0.5 {751u + 2 * dip_edge} {vdd}
+ 890u {vdd} {890u + dip_edge} 0.5 {895u + dip_edge} 0.5 {895u + 2 * dip_edge} {vdd}
+ 1030u {vdd} {1030u + dip_edge} 0.5 {1050u + dip_edge} 0.5 {1050u + 2 * dip_edge} {vdd}
+ 1190u {vdd} {1190u + partial_edge} {partial_level} {1193u + partial_edge} {partial_level}
+ {1193u + 2 * partial_edge} {vdd}
+ 1340u {vdd} {1340u + edge} 0 1370u 0 {1370u + ramp} {vdd})
rsupply supply vdd 10
vlogic logic_supply 0 dc 0 pwl(0 0 1u 0 {1u + ramp} {vccd} 1340u {vccd} {1340u + edge} 0 1410u 0 {1410u + ramp} {vccd})
rlogic logic_supply vccd 10
rclock supply clk 1k
vclockb clockb_source 0 0
rclockb clockb_source clkb 1k

* HOUSEKEEPING CONTROLLER, 10 MHZ CLOCK
* reset released 3 us after vccd is up; selections 0, 1, 0, 1, 0, 2, 3, 4, 0, 4, 2 and 5, and after the
* second power-up 5 and then 3. A select of 5 closes the hub's own switch, so the 3 starts from a held mux node.
vreset reset_level 0 dc 0 pwl(0 0 14u 0 14.02u 1.8 1340u 1.8 1340.02u 0 1423u 0 1423.02u 1.8)
venable enable_level 0 dc 0 pwl(0 0 16u 0 16.02u 1.8 1340u 1.8 1340.02u 0 1425u 0 1425.02u 1.8)
vsel0 sel0_level 0 dc 0 pwl(0 0 120u 0 120.02u 1.8 200u 1.8 200.02u 0 280u 0 280.02u 1.8 360u 1.8 360.02u 0
+ 580u 0 580.02u 1.8 720u 1.8 720.02u 0 1300u 0 1300.02u 1.8)
vsel1 sel1_level 0 dc 0 pwl(0 0 440u 0 440.02u 1.8 720u 1.8 720.02u 0 1160u 0 1160.02u 1.8 1300u 1.8 1300.02u 0
+ 1445u 0 1445.02u 1.8)
vsel2 sel2_level 0 dc 0 pwl(0 0 720u 0 720.02u 1.8 860u 1.8 860.02u 0 1000u 0 1000.02u 1.8 1160u 1.8 1160.02u 0
+ 1300u 0 1300.02u 1.8 1445u 1.8 1445.02u 0)
xcontroller reset_level enable_level sel2_level sel1_level sel0_level alive
+ sensor_en switch_on0 switch_on1 switch_on2 switch_on3 switch_on4 ready vccd sequencer_drive

* HUB AND ADC LOAD
xhub vdd vccd sensor_en switch_on0 switch_on1 switch_on2 switch_on3 switch_on4
+ vo0 vo1 vo2 vo3 en vout vout alive 0 hoats_hub
xadc vout clk clkb vdd 0 adc_input

* SITES, SITE 1 STOOD IN BY A SOURCE AT EITHER END OF THE RANGE
xsite0 vdd en site_vo0 return0 hoats_site
xroute0 site_vo0 vo0 return0 0 hoats_route
vprevious site_vo1 0 dc 0.55 pwl(0 0.55 220u 0.55 221u 1.0)
xroute1 site_vo1 vo1 return1 0 hoats_route
xsite2 vdd en site_vo2 return2 hoats_site
xroute2 site_vo2 vo2 return2 0 hoats_route
xsite3 vdd en site_vo3 return3 hoats_site
xroute3 site_vo3 vo3 return3 0 hoats_route

.control
save v(vout) v(ready) v(supply) v(logic_supply) v(xhub.gate0) v(xhub.gate1) v(xhub.gate2) v(xhub.gate3) v(xhub.gate4)
+ v(vo0) v(vo1) v(vo2) v(vo3) v(xhub.filtered4) v(xhub.mux)
tran 20n 1530u 0 20n
set wr_singlescale
set wr_vecnames
wrdata sequenced.dat v(vout) v(ready) v(supply) v(logic_supply) v(xhub.gate0) v(xhub.gate1) v(xhub.gate2) v(xhub.gate3) v(xhub.gate4)
+ v(vo0) v(vo1) v(vo2) v(vo3) v(xhub.filtered4) v(xhub.mux)
.endc
.end
