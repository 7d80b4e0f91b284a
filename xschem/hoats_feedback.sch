v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Q9 is five nfet units, the sum of Q2 and Q4, so the loop settles at vs = vogen} -60 -200 0 0 0.3 0.3 {}
T {Q10 and Q11: 4 um by 8 um pfet units, long for output resistance and 0.8 V of room at 2.97 V} -60 -170 0 0 0.3 0.3 {}
C {iopin.sym} -200 -100 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -70 0 0 {name=p2 lab=vogen}
C {iopin.sym} -200 -40 0 0 {name=p3 lab=v}
C {iopin.sym} -200 -10 0 0 {name=p4 lab=pbias}
C {iopin.sym} -200 20 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -50 0 0 {name=Q10 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {mirror input, one unit} 40 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -80 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -50 0 0 {name=l2 lab=pbias}
C {lab_pin.sym} 20 -20 0 1 {name=l3 lab=pbias}
C {lab_pin.sym} 20 -50 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -50 0 0 {name=Q11 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {1:1 into v} 340 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -80 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 280 -50 0 0 {name=l6 lab=pbias}
C {lab_pin.sym} 320 -20 0 1 {name=l7 lab=v}
C {lab_pin.sym} 320 -50 0 1 {name=l8 lab=vdd}
T {Q9: five units with gate at vogen} -60 130 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 250 0 0 {name=Q9A L=12 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l9 lab=pbias}
C {lab_pin.sym} -20 250 0 0 {name=l10 lab=vogen}
C {lab_pin.sym} 20 280 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 250 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 150 250 0 0 {name=Q9B L=12 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 170 220 0 1 {name=l13 lab=pbias}
C {lab_pin.sym} 130 250 0 0 {name=l14 lab=vogen}
C {lab_pin.sym} 170 280 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 170 250 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 250 0 0 {name=Q9C L=12 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 220 0 1 {name=l17 lab=pbias}
C {lab_pin.sym} 280 250 0 0 {name=l18 lab=vogen}
C {lab_pin.sym} 320 280 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 320 250 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 450 250 0 0 {name=Q9D L=12 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 470 220 0 1 {name=l21 lab=pbias}
C {lab_pin.sym} 430 250 0 0 {name=l22 lab=vogen}
C {lab_pin.sym} 470 280 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 470 250 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 250 0 0 {name=Q9E L=12 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 220 0 1 {name=l25 lab=pbias}
C {lab_pin.sym} 580 250 0 0 {name=l26 lab=vogen}
C {lab_pin.sym} 620 280 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 620 250 0 1 {name=l28 lab=vss}
