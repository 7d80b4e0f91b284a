* ADC sampling input: transmission gate and 2 pF hold capacitor
.subckt adc_input vin clk clkb vdd vss
XMN vin clk hold vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP vin clkb hold vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* two 22.2 um squares of MIM, 2.0 pF at tt
XCH hold vss sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=2 m=2
.ends adc_input
