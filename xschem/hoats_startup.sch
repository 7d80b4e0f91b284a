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
C {iopin.sym} -200 -70 0 0 {name=p2 lab=v}
C {iopin.sym} -200 -40 0 0 {name=p3 lab=vogen}
C {iopin.sym} -200 -10 0 0 {name=p4 lab=pbias}
C {iopin.sym} -200 20 0 0 {name=p5 lab=vss}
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
C {lab_pin.sym} 320 180 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 320 150 0 1 {name=l12 lab=vss}
T {Estimated wire load, left out of LVS} 550 -100 0 0 0.3 0.3 {}
C {capa.sym} 600 0 0 0 {name=CWK m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 600 -30 0 0 {name=l13 lab=kick}
C {lab_pin.sym} 600 30 0 0 {name=l14 lab=vss}
