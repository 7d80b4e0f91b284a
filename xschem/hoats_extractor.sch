v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Q1 Q2 Q3 and each Q4 unit: 1.5 um by 12 um (18 um2) for 8.2 mV um matching and the 0.77 V bin} -60 -200 0 0 0.3 0.3 {}
T {Q4 is four separate units, so K4 = 4 K1 unit for unit} -60 -170 0 0 0.3 0.3 {}
T {Q1 and Q3 sit in their own p-wells on deep n-well, body at source} -60 -140 0 0 0.3 0.3 {}
C {iopin.sym} -200 -100 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -70 0 0 {name=p2 lab=v}
C {iopin.sym} -200 -40 0 0 {name=p3 lab=vs}
C {iopin.sym} -200 -10 0 0 {name=p4 lab=vo}
C {iopin.sym} -200 20 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=Q1 L=12 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {unit, upper half} 40 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=v}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=v}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vs}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vs}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 150 0 0 {name=Q2 L=12 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {unit, lower half} 40 130 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 120 0 1 {name=l5 lab=vs}
C {lab_pin.sym} -20 150 0 0 {name=l6 lab=vs}
C {lab_pin.sym} 20 180 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 150 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 0 0 0 {name=Q3 L=12 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {unit, density 4J} 340 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -30 0 1 {name=l9 lab=v}
C {lab_pin.sym} 280 0 0 0 {name=l10 lab=v}
C {lab_pin.sym} 320 30 0 1 {name=l11 lab=vo}
C {lab_pin.sym} 320 0 0 1 {name=l12 lab=vo}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 150 0 0 {name=Q4A L=12 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {Q4 unit 1 of 4} 340 130 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 120 0 1 {name=l13 lab=vo}
C {lab_pin.sym} 280 150 0 0 {name=l14 lab=vs}
C {lab_pin.sym} 320 180 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 320 150 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 450 150 0 0 {name=Q4B L=12 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {Q4 unit 2 of 4} 490 130 0 0 0.2 0.2 {}
C {lab_pin.sym} 470 120 0 1 {name=l17 lab=vo}
C {lab_pin.sym} 430 150 0 0 {name=l18 lab=vs}
C {lab_pin.sym} 470 180 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 470 150 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 150 0 0 {name=Q4C L=12 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {Q4 unit 3 of 4} 640 130 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 120 0 1 {name=l21 lab=vo}
C {lab_pin.sym} 580 150 0 0 {name=l22 lab=vs}
C {lab_pin.sym} 620 180 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 620 150 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 750 150 0 0 {name=Q4D L=12 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {Q4 unit 4 of 4} 790 130 0 0 0.2 0.2 {}
C {lab_pin.sym} 770 120 0 1 {name=l25 lab=vo}
C {lab_pin.sym} 730 150 0 0 {name=l26 lab=vs}
C {lab_pin.sym} 770 180 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 770 150 0 1 {name=l28 lab=vss}
