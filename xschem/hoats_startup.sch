v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {MS3 pulls pbias down while node kick is high, which drives the feedback mirror into v.} -60 -230 0 0 0.3 0.3 {}
T {MS2 releases it only once vogen is up, because the offset generator is the slowest node to wake at -40 C.} -60 -200 0 0 0.3 0.3 {}
T {MS1 has its gate at v, so its pull-up fades as the core comes alive and draws nA at typical.} -60 -170 0 0 0.3 0.3 {}
C {iopin.sym} -200 -100 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -70 0 0 {name=p6 lab=en}
C {iopin.sym} -200 -40 0 0 {name=p2 lab=v}
C {iopin.sym} -200 -10 0 0 {name=p7 lab=vo}
C {iopin.sym} -200 20 0 0 {name=p3 lab=vogen}
C {iopin.sym} -200 50 0 0 {name=p4 lab=pbias}
C {iopin.sym} -200 80 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MS1 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {narrow and long, weak pull-up} 40 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=v}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=kick}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 150 0 0 {name=MS2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {wide, overpowers MS1 once vogen is up} 40 130 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 120 0 1 {name=l5 lab=kick}
C {lab_pin.sym} -20 150 0 0 {name=l6 lab=vogen}
C {lab_pin.sym} 20 180 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 150 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 150 0 0 {name=MS3 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {injector, tens of uA at most} 340 130 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 120 0 1 {name=l9 lab=pbias}
C {lab_pin.sym} 280 150 0 0 {name=l10 lab=kick}
C {lab_pin.sym} 320 180 0 1 {name=l11 lab=inject}
C {lab_pin.sym} 320 150 0 1 {name=l12 lab=vss}
T {With en low, MS7 holds pbias at vdd, MS8 to MS10 hold v, vo and vogen at vss, and MS6 opens the injector's source.} -60 300 0 0 0.3 0.3 {}
T {kick is left to rise to vdd through MS1, because a clamp there would pass MS1's 1.3 to 2.8 uA with v at vss.} -60 330 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 450 0 0 {name=MS6 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {W/L ten times MS3's, so the start-up keeps its strength} 340 430 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 420 0 1 {name=l15 lab=inject}
C {lab_pin.sym} 280 450 0 0 {name=l16 lab=en}
C {lab_pin.sym} 320 480 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 320 450 0 1 {name=l18 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 450 0 0 {name=MS4 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {inverter, twice minimum length against leakage} 40 430 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 420 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} -20 450 0 0 {name=l20 lab=en}
C {lab_pin.sym} 20 480 0 1 {name=l21 lab=enb}
C {lab_pin.sym} 20 450 0 1 {name=l22 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 600 0 0 {name=MS5 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {inverter, twice minimum length against leakage} 40 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 570 0 1 {name=l23 lab=enb}
C {lab_pin.sym} -20 600 0 0 {name=l24 lab=en}
C {lab_pin.sym} 20 630 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l26 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 450 0 0 {name=MS7 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {pbias pull-up, only has to outpull Q9 while vogen falls} 640 430 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 420 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 580 450 0 0 {name=l28 lab=en}
C {lab_pin.sym} 620 480 0 1 {name=l29 lab=pbias}
C {lab_pin.sym} 620 450 0 1 {name=l30 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 600 0 0 {name=MS8 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {long and narrow, v down in 0.2 us, 0.2 pA off at ff 125 C} 640 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 570 0 1 {name=l31 lab=v}
C {lab_pin.sym} 580 600 0 0 {name=l32 lab=enb}
C {lab_pin.sym} 620 630 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 620 600 0 1 {name=l34 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 600 0 0 {name=MS9 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {long and narrow, 1 pF on vo down in 0.6 us, 0.2 pA off at ff 125 C} 940 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 570 0 1 {name=l35 lab=vo}
C {lab_pin.sym} 880 600 0 0 {name=l36 lab=enb}
C {lab_pin.sym} 920 630 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 920 600 0 1 {name=l38 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 600 0 0 {name=MS10 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {long and narrow, 1 pF on vogen down in 0.7 us, 0.2 pA off at ff 125 C} 1240 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 570 0 1 {name=l39 lab=vogen}
C {lab_pin.sym} 1180 600 0 0 {name=l40 lab=enb}
C {lab_pin.sym} 1220 630 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 1220 600 0 1 {name=l42 lab=vss}
