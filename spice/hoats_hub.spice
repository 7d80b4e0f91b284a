* HOATS hub: own core, level shifters, pass switches and the shared buffer
.subckt hoats_hub vdd vccd sensor_en switch_on0 switch_on1 switch_on2 switch_on3 switch_on4
+ vo0 vo1 vo2 vo3 en vout fb alive vss

* LEVEL SHIFTERS
xshift_en vdd vccd sensor_en en vss hoats_shifter
xshift0 vdd vccd switch_on0 gate0 vss hoats_shifter
xshift1 vdd vccd switch_on1 gate1 vss hoats_shifter
xshift2 vdd vccd switch_on2 gate2 vss hoats_shifter
xshift3 vdd vccd switch_on3 gate3 vss hoats_shifter
xshift4 vdd vccd switch_on4 gate4 vss hoats_shifter

* OWN CORE, FIFTH SITE AND BUFFER BIAS
xcore vdd v vs vo4 vogen pbias vss hoats_core
xstartup vdd en v vo4 vogen pbias vss hoats_startup
xalive vdd vccd en vogen vs pbias alive vss hoats_alive

* PASS SWITCHES
* W 1, L 0.5 is 2.8 to 3.7 kOhm closed (ss_cold and ff_hot, vo 0.55 to 0.95 V), a pole above 100 MHz with the mux node.
* The four open switches leak 30 pA into the mux node at ff 125 C (6 uV through the selected filter), mostly drain junction.
* A select shares the mux node's charge with the selected filter's 7.3 pF, which its 200 kOhm restores while the buffer
* slews, so a wider switch only adds charge to the mux node.
xswitch0 vo0 gate0 mux vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1
xswitch1 vo1 gate1 mux vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1
xswitch2 vo2 gate2 mux vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1
xswitch3 vo3 gate3 mux vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1
xswitch4 filtered4 gate4 mux vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1

* SHARED BUFFER
* Its own input filter serves the hub's core, whose filtered output goes through switch4 like a site's.
* A select of the hub draws the filter's recharge from vo4, and the hub's loop then moves pbias by up to 6.5 mV
* (ss_cold), so the buffer's bias moves while vout settles and the hub's worst step takes up to 2.7 us longer than a site's.
xbuffer vdd en pbias vo4 filtered4 mux fb vout vss hoats_buffer
.ends hoats_hub
