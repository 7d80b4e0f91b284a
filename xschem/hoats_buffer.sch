v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -100 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 80 0 0 {name=pen lab=en}
C {iopin.sym} -200 -70 0 0 {name=p2 lab=pbias}
C {iopin.sym} -200 -40 0 0 {name=p3 lab=inp}
C {iopin.sym} -300 -40 0 0 {name=p7 lab=filtered}
C {iopin.sym} -300 -10 0 0 {name=p8 lab=gate}
C {iopin.sym} -200 -10 0 0 {name=p4 lab=inn}
C {iopin.sym} -200 20 0 0 {name=p5 lab=out}
C {iopin.sym} -200 50 0 0 {name=p6 lab=vss}
T {First stage: one pbias unit as tail, 0.8 uA a side at tt} -60 -330 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -250 0 0 {name=MT L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -280 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -250 0 0 {name=l2 lab=pbias}
C {lab_pin.sym} 20 -220 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 20 -250 0 1 {name=l4 lab=vdd}
T {same unit as Q10} 40 -270 0 0 0.2 0.2 {}
T {Second stage: two pbias units, 3.2 uA at tt} 540 -330 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -100 0 0 {name=MP6A L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -130 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 580 -100 0 0 {name=l22 lab=bias}
C {lab_pin.sym} 620 -70 0 1 {name=l23 lab=out}
C {lab_pin.sym} 620 -100 0 1 {name=l24 lab=vdd}
T {pbias unit, gate on the filtered bias} 640 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 750 -100 0 0 {name=MP6B L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 770 -130 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 730 -100 0 0 {name=l26 lab=bias}
C {lab_pin.sym} 770 -70 0 1 {name=l27 lab=out}
C {lab_pin.sym} 770 -100 0 1 {name=l28 lab=vdd}
T {four units of 4 um by 4 um, short for gm into the 2 pF pole} 580 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 50 0 0 {name=MN5A L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 20 0 1 {name=l29 lab=out}
C {lab_pin.sym} 580 50 0 0 {name=l30 lab=first}
C {lab_pin.sym} 620 80 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 620 50 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 750 50 0 0 {name=MN5B L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 770 20 0 1 {name=l33 lab=out}
C {lab_pin.sym} 730 50 0 0 {name=l34 lab=first}
C {lab_pin.sym} 770 80 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 770 50 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 50 0 0 {name=MN5C L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 20 0 1 {name=l37 lab=out}
C {lab_pin.sym} 880 50 0 0 {name=l38 lab=first}
C {lab_pin.sym} 920 80 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 920 50 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1050 50 0 0 {name=MN5D L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1070 20 0 1 {name=l41 lab=out}
C {lab_pin.sym} 1030 50 0 0 {name=l42 lab=first}
C {lab_pin.sym} 1070 80 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1070 50 0 1 {name=l44 lab=vss}
T {Miller compensation, zero placed on the load pole} 540 150 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 620 250 0 0 {name=RZ L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 620 220 0 1 {name=l45 lab=first}
C {lab_pin.sym} 620 280 0 1 {name=l46 lab=comp}
C {lab_pin.sym} 600 250 0 0 {name=l47 lab=vss}
T {34 kOhm at tt, near 1.4 / gm of MN5, low enough to keep its own noise small} 660 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 250 0 0 {name=CC model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 820 220 0 1 {name=l48 lab=comp}
C {lab_pin.sym} 820 280 0 1 {name=l49 lab=out}
T {7.3 pF with CC2 to CC4, unity gain near 170 kHz} 860 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 250 0 0 {name=CC2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 220 0 1 {name=lc1 lab=comp}
C {lab_pin.sym} 1000 280 0 1 {name=lc2 lab=out}
T {largest square of the kit generator} 1040 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1300 250 0 0 {name=CC3 model=cap_mim_m3_2 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 220 0 1 {name=lc3 lab=out}
C {lab_pin.sym} 1300 280 0 1 {name=lc4 lab=comp}
T {stacked over CC, shared metal4 plate on comp} 1340 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1600 250 0 0 {name=CC4 model=cap_mim_m3_2 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 220 0 1 {name=lc5 lab=out}
C {lab_pin.sym} 1600 280 0 1 {name=lc6 lab=comp}
T {stacked over CC2} 1640 230 0 0 0.2 0.2 {}
T {Output load, under the CC stacks} 540 400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 500 0 0 {name=MCO1 L=14.8 W=27 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {27/14.8, one 400 um2 unit} 640 455 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 470 0 1 {name=lo1 lab=vss}
C {lab_pin.sym} 580 500 0 0 {name=lo2 lab=out}
C {lab_pin.sym} 620 530 0 1 {name=lo3 lab=vss}
C {lab_pin.sym} 620 500 0 1 {name=lo13 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 750 500 0 0 {name=MCO2 L=14.8 W=27 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {27/14.8, one 400 um2 unit} 790 455 0 0 0.2 0.2 {}
C {lab_pin.sym} 770 470 0 1 {name=lo4 lab=vss}
C {lab_pin.sym} 730 500 0 0 {name=lo5 lab=out}
C {lab_pin.sym} 770 530 0 1 {name=lo6 lab=vss}
C {lab_pin.sym} 770 500 0 1 {name=lo16 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 500 0 0 {name=MCO3 L=14.8 W=27 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {27/14.8, one 400 um2 unit} 940 455 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 470 0 1 {name=lo7 lab=vss}
C {lab_pin.sym} 880 500 0 0 {name=lo8 lab=out}
C {lab_pin.sym} 920 530 0 1 {name=lo9 lab=vss}
C {lab_pin.sym} 920 500 0 1 {name=lo19 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1050 500 0 0 {name=MCO4 L=14.8 W=27 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {27/14.8, one 400 um2 unit} 1090 455 0 0 0.2 0.2 {}
C {lab_pin.sym} 1070 470 0 1 {name=lo10 lab=vss}
C {lab_pin.sym} 1030 500 0 0 {name=lo11 lab=out}
C {lab_pin.sym} 1070 530 0 1 {name=lo12 lab=vss}
C {lab_pin.sym} 1070 500 0 1 {name=lo22 lab=vss}
T {27 um by 14.8 um, the gate area of a 20 um square reshaped to sit under the CC stacks. Accumulation, well at vss, 4.3 pF in all. The extra load lowers the wideband noise of MN5 and RZ, which goes as kT over the output capacitance.} 580 560 0 0 0.2 0.2 {}
T {Input filter, outside the loop, pole near 110 kHz} -900 150 0 0 0.3 0.3 {}
T {filtered and gate are separate pins, so that a mux can sit between them. The single channel ties them.} -900 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -860 400 0 0 {name=CF1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} -860 370 0 1 {name=lf13 lab=filtered}
C {lab_pin.sym} -860 430 0 1 {name=lf14 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -710 400 0 0 {name=CF2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} -710 370 0 1 {name=lf15 lab=filtered}
C {lab_pin.sym} -710 430 0 1 {name=lf16 lab=vss}
C {sky130_fd_pr/cap_mim_m3_2.sym} -560 400 0 0 {name=CF3 model=cap_mim_m3_2 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} -560 370 0 1 {name=lf17 lab=vss}
C {lab_pin.sym} -560 430 0 1 {name=lf18 lab=filtered}
C {sky130_fd_pr/cap_mim_m3_2.sym} -410 400 0 0 {name=CF4 model=cap_mim_m3_2 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} -410 370 0 1 {name=lf19 lab=vss}
C {lab_pin.sym} -410 430 0 1 {name=lf20 lab=filtered}
T {7.3 pF, CF3 and CF4 stacked over CF1 and CF2, kT/C 24 uV} -880 450 0 0 0.2 0.2 {}
T {Bias filter for the output stage, pole near 150 kHz} -900 550 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -860 820 0 0 {name=MCB1 L=14.8 W=27 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {27/14.8, one 400 um2 unit} -820 775 0 0 0.2 0.2 {}
C {lab_pin.sym} -840 790 0 1 {name=lb19 lab=vdd}
C {lab_pin.sym} -880 820 0 0 {name=lb20 lab=bias}
C {lab_pin.sym} -840 850 0 1 {name=lb21 lab=vdd}
C {lab_pin.sym} -840 820 0 1 {name=lb22 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -710 820 0 0 {name=MCB2 L=14.8 W=27 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {27/14.8, one 400 um2 unit} -670 775 0 0 0.2 0.2 {}
C {lab_pin.sym} -690 790 0 1 {name=lb23 lab=vdd}
C {lab_pin.sym} -730 820 0 0 {name=lb24 lab=bias}
C {lab_pin.sym} -690 850 0 1 {name=lb25 lab=vdd}
C {lab_pin.sym} -690 820 0 1 {name=lb26 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -560 820 0 0 {name=MCB3 L=14.8 W=27 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {27/14.8, one 400 um2 unit} -520 775 0 0 0.2 0.2 {}
C {lab_pin.sym} -540 790 0 1 {name=lb27 lab=vdd}
C {lab_pin.sym} -580 820 0 0 {name=lb28 lab=bias}
C {lab_pin.sym} -540 850 0 1 {name=lb29 lab=vdd}
C {lab_pin.sym} -540 820 0 1 {name=lb30 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -410 820 0 0 {name=MCB4 L=14.8 W=27 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {27/14.8, one 400 um2 unit} -370 775 0 0 0.2 0.2 {}
C {lab_pin.sym} -390 790 0 1 {name=lb31 lab=vdd}
C {lab_pin.sym} -430 820 0 0 {name=lb32 lab=bias}
C {lab_pin.sym} -390 850 0 1 {name=lb33 lab=vdd}
C {lab_pin.sym} -390 820 0 1 {name=lb34 lab=vdd}
T {27 um by 14.8 um, the gate area of a 20 um square reshaped to sit under the CF stacks. Gate capacitors to vdd, 4 pF in all. The bias follows vdd at high frequency, so the supply rejection holds.} -880 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -100 0 0 {name=MP1A L=11.52 W=7.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -70 0 1 {name=ls1 lab=first}
C {lab_pin.sym} -20 -100 0 0 {name=ls2 lab=gate}
C {lab_pin.sym} 20 -130 0 1 {name=ls3 lab=tail}
C {lab_pin.sym} 20 -100 0 1 {name=ls4 lab=tail}
T {half of MP1 (10/8) as one of two parallel 7.2/11.52 units, same W/L and the same model bin, A B B A in layout} 40 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 150 -100 0 0 {name=MP1B L=11.52 W=7.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 170 -70 0 1 {name=ls5 lab=first}
C {lab_pin.sym} 130 -100 0 0 {name=ls6 lab=gate}
C {lab_pin.sym} 170 -130 0 1 {name=ls7 lab=tail}
C {lab_pin.sym} 170 -100 0 1 {name=ls8 lab=tail}
T {other half of MP1} 190 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -100 0 0 {name=MP2A L=11.52 W=7.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 -70 0 1 {name=ls9 lab=mirror}
C {lab_pin.sym} 280 -100 0 0 {name=ls10 lab=inn}
C {lab_pin.sym} 320 -130 0 1 {name=ls11 lab=tail}
C {lab_pin.sym} 320 -100 0 1 {name=ls12 lab=tail}
T {half of MP2, matched to MP1A} 340 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 450 -100 0 0 {name=MP2B L=11.52 W=7.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 470 -70 0 1 {name=ls13 lab=mirror}
C {lab_pin.sym} 430 -100 0 0 {name=ls14 lab=inn}
C {lab_pin.sym} 470 -130 0 1 {name=ls15 lab=tail}
C {lab_pin.sym} 470 -100 0 1 {name=ls16 lab=tail}
T {other half of MP2, matched to MP1B} 490 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 100 0 0 {name=MN3A L=10 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=ls17 lab=n3}
C {lab_pin.sym} 280 100 0 0 {name=ls18 lab=mirror}
C {lab_pin.sym} 320 130 0 1 {name=ls19 lab=vss}
C {lab_pin.sym} 320 100 0 1 {name=ls20 lab=vss}
T {half of MN3 (3/20, low gm for small offset and noise) as two 3/10 units in series} 340 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 450 100 0 0 {name=MN3B L=10 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 470 70 0 1 {name=ls21 lab=mirror}
C {lab_pin.sym} 430 100 0 0 {name=ls22 lab=mirror}
C {lab_pin.sym} 470 130 0 1 {name=ls23 lab=n3}
C {lab_pin.sym} 470 100 0 1 {name=ls24 lab=vss}
T {other half of MN3, diode side} 490 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 100 0 0 {name=MN4A L=10 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=ls25 lab=n4}
C {lab_pin.sym} -20 100 0 0 {name=ls26 lab=mirror}
C {lab_pin.sym} 20 130 0 1 {name=ls27 lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=ls28 lab=vss}
T {half of MN4, matched to MN3A} 40 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 150 100 0 0 {name=MN4B L=10 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 170 70 0 1 {name=ls29 lab=first}
C {lab_pin.sym} 130 100 0 0 {name=ls30 lab=mirror}
C {lab_pin.sym} 170 130 0 1 {name=ls31 lab=n4}
C {lab_pin.sym} 170 100 0 1 {name=ls32 lab=vss}
T {other half of MN4, matched to MN3B} 190 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -860 250 0 0 {name=RF1A L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -860 220 0 1 {name=ls33 lab=inp}
C {lab_pin.sym} -860 280 0 1 {name=ls34 lab=rf1}
C {lab_pin.sym} -880 250 0 0 {name=ls35 lab=vss}
T {one of six equal 33 kOhm units of the 200 kOhm filter, 30 um long like every unit of the array} -840 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -710 250 0 0 {name=RF1B L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -710 220 0 1 {name=ls36 lab=rf1}
C {lab_pin.sym} -710 280 0 1 {name=ls37 lab=filter1}
C {lab_pin.sym} -730 250 0 0 {name=ls38 lab=vss}
T {same unit as RF1A} -690 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -560 250 0 0 {name=RF2A L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -560 220 0 1 {name=ls39 lab=filter1}
C {lab_pin.sym} -560 280 0 1 {name=ls40 lab=rf2}
C {lab_pin.sym} -580 250 0 0 {name=ls41 lab=vss}
T {same unit as RF1A} -540 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -410 250 0 0 {name=RF2B L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -410 220 0 1 {name=ls42 lab=rf2}
C {lab_pin.sym} -410 280 0 1 {name=ls43 lab=filter2}
C {lab_pin.sym} -430 250 0 0 {name=ls44 lab=vss}
T {same unit as RF1A} -390 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -260 250 0 0 {name=RF3A L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -260 220 0 1 {name=ls45 lab=filter2}
C {lab_pin.sym} -260 280 0 1 {name=ls46 lab=rf3}
C {lab_pin.sym} -280 250 0 0 {name=ls47 lab=vss}
T {same unit as RF1A} -240 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -110 250 0 0 {name=RF3B L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -110 220 0 1 {name=ls48 lab=rf3}
C {lab_pin.sym} -110 280 0 1 {name=ls49 lab=filtered}
C {lab_pin.sym} -130 250 0 0 {name=ls50 lab=vss}
T {same unit as RF1A} -90 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -860 650 0 0 {name=RB1A L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -860 620 0 1 {name=ls51 lab=pbias}
C {lab_pin.sym} -860 680 0 1 {name=ls52 lab=rb1}
C {lab_pin.sym} -880 650 0 0 {name=ls53 lab=vss}
T {one of eight equal 33 kOhm units of the 268 kOhm bias filter, short enough to follow pbias after the injector releases} -840 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -710 650 0 0 {name=RB1B L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -710 620 0 1 {name=ls54 lab=rb1}
C {lab_pin.sym} -710 680 0 1 {name=ls55 lab=rb2}
C {lab_pin.sym} -730 650 0 0 {name=ls56 lab=vss}
T {same unit as RB1A} -690 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -560 650 0 0 {name=RB1C L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -560 620 0 1 {name=ls57 lab=rb2}
C {lab_pin.sym} -560 680 0 1 {name=ls58 lab=rb3}
C {lab_pin.sym} -580 650 0 0 {name=ls59 lab=vss}
T {same unit as RB1A} -540 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -410 650 0 0 {name=RB1D L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -410 620 0 1 {name=ls60 lab=rb3}
C {lab_pin.sym} -410 680 0 1 {name=ls61 lab=bias1}
C {lab_pin.sym} -430 650 0 0 {name=ls62 lab=vss}
T {same unit as RB1A} -390 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -260 650 0 0 {name=RB2A L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -260 620 0 1 {name=ls63 lab=bias1}
C {lab_pin.sym} -260 680 0 1 {name=ls64 lab=rb4}
C {lab_pin.sym} -280 650 0 0 {name=ls65 lab=vss}
T {same unit as RB1A} -240 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -110 650 0 0 {name=RB2B L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -110 620 0 1 {name=ls66 lab=rb4}
C {lab_pin.sym} -110 680 0 1 {name=ls67 lab=rb5}
C {lab_pin.sym} -130 650 0 0 {name=ls68 lab=vss}
T {same unit as RB1A} -90 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 40 650 0 0 {name=RB2C L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 40 620 0 1 {name=ls69 lab=rb5}
C {lab_pin.sym} 40 680 0 1 {name=ls70 lab=rb6}
C {lab_pin.sym} 20 650 0 0 {name=ls71 lab=vss}
T {same unit as RB1A} 60 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 190 650 0 0 {name=RB2D L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 190 620 0 1 {name=ls72 lab=rb6}
C {lab_pin.sym} 190 680 0 1 {name=ls73 lab=bias}
C {lab_pin.sym} 170 650 0 0 {name=ls74 lab=vss}
T {same unit as RB1A} 210 630 0 0 0.2 0.2 {}
T {With en low, ME3 holds out at vss so that the ADC reads zero, and pbias at vdd holds both stages off} 1700 -330 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 -250 0 0 {name=ME1 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {inverter, twice minimum length against leakage} 1840 -270 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 -280 0 1 {name=len1 lab=vdd}
C {lab_pin.sym} 1780 -250 0 0 {name=len2 lab=en}
C {lab_pin.sym} 1820 -220 0 1 {name=len3 lab=enb}
C {lab_pin.sym} 1820 -250 0 1 {name=len4 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 -100 0 0 {name=ME2 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {inverter, twice minimum length against leakage} 1840 -120 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 -130 0 1 {name=len5 lab=enb}
C {lab_pin.sym} 1780 -100 0 0 {name=len6 lab=en}
C {lab_pin.sym} 1820 -70 0 1 {name=len7 lab=vss}
C {lab_pin.sym} 1820 -100 0 1 {name=len8 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 -100 0 0 {name=ME3 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {narrow, out and the 2 pF hold below 50 mV in 0.3 us, 1.3 pA off at ff 125 C} 2140 -120 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 -130 0 1 {name=len9 lab=out}
C {lab_pin.sym} 2080 -100 0 0 {name=len10 lab=enb}
C {lab_pin.sym} 2120 -70 0 1 {name=len11 lab=vss}
C {lab_pin.sym} 2120 -100 0 1 {name=len12 lab=vss}
