* HOATS multi-site version with its sequencer in the loop, both power-up orders and a dip of vdd
.include ../../spice/hoats_multi.spice
.include ../adc_input.spice
.include sequencer_drive.spice
.param ramp=10u edge=1u
* the dip falls and recovers at the slew of the 10 us supply ramp
.param dip_edge={ramp * (vdd - 0.5) / vdd}

* SUPPLIES
* vccd first (vdd 10 us after it), a dip of vdd to 0.5 V for 20 us, both off at 800 us,
* then vdd first (vccd 30 us after it)
vsupply supply 0 dc 0 pwl(0 0 20u 0 {20u + ramp} {vdd} 670u {vdd} {670u + dip_edge} 0.5 {690u + dip_edge} 0.5
+ {690u + 2 * dip_edge} {vdd} 800u {vdd} {800u + edge} 0 830u 0 {830u + ramp} {vdd})
rsupply supply vdd 10
vlogic logic_supply 0 dc 0 pwl(0 0 1u 0 {1u + ramp} {vccd} 800u {vccd} {800u + edge} 0 870u 0 {870u + ramp} {vccd})
rlogic logic_supply vccd 10
rclock supply clk 1k
vclockb clockb_source 0 0
rclockb clockb_source clkb 1k

* HOUSEKEEPING CONTROLLER, 10 MHZ CLOCK
* reset released 3 us after vccd is up; selections 0, 1, 0, 1, 0, 2, 3, 4 and 5, and after the second
* power-up 5 and then 3. A select of 5 closes the hub's own switch, so the 3 starts from a held mux node.
vreset reset_level 0 dc 0 pwl(0 0 14u 0 14.02u 1.8 800u 1.8 800.02u 0 883u 0 883.02u 1.8)
venable enable_level 0 dc 0 pwl(0 0 16u 0 16.02u 1.8 800u 1.8 800.02u 0 885u 0 885.02u 1.8)
vsel0 sel0_level 0 dc 0 pwl(0 0 120u 0 120.02u 1.8 200u 1.8 200.02u 0 280u 0 280.02u 1.8 360u 1.8 360.02u 0
+ 520u 0 520.02u 1.8 600u 1.8 600.02u 0 780u 0 780.02u 1.8)
vsel1 sel1_level 0 dc 0 pwl(0 0 440u 0 440.02u 1.8 600u 1.8 600.02u 0 905u 0 905.02u 1.8)
vsel2 sel2_level 0 dc 0 pwl(0 0 600u 0 600.02u 1.8 905u 1.8 905.02u 0)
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
tran 20n 990u 0 20n
set wr_singlescale
set wr_vecnames
wrdata sequenced.dat v(vout) v(ready) v(supply) v(logic_supply) v(xhub.gate0) v(xhub.gate1) v(xhub.gate2) v(xhub.gate3) v(xhub.gate4)
+ v(vo0) v(vo1) v(vo2) v(vo3) v(xhub.filtered4) v(xhub.mux)
.endc
.end
