v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {a = Q7/Q6 = 2 and b = Q5/Q8 = 12, so ab = 24 gives about 10 UT of overdrive with vo fed back} -60 -260 0 0 0.3 0.3 {}
T {nfet units as in the extractor, 1.5 um by 12 um, pfet units 4 um by 8 um as in the feedback mirror} -60 -230 0 0 0.3 0.3 {}
C {iopin.sym} -200 -100 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -70 0 0 {name=p2 lab=v}
C {iopin.sym} -200 -40 0 0 {name=p3 lab=vo}
C {iopin.sym} -200 -10 0 0 {name=p4 lab=vogen}
C {iopin.sym} -200 20 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -100 0 0 {name=Q6 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {mirror input, one unit} 40 -120 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -130 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=pgate}
C {lab_pin.sym} 20 -70 0 1 {name=l3 lab=pgate}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -100 0 0 {name=Q7A L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {a = 2, unit 1 of 2} 340 -120 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -130 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 280 -100 0 0 {name=l6 lab=pgate}
C {lab_pin.sym} 320 -70 0 1 {name=l7 lab=vogen}
C {lab_pin.sym} 320 -100 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 450 -100 0 0 {name=Q7B L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {a = 2, unit 2 of 2} 490 -120 0 0 0.2 0.2 {}
C {lab_pin.sym} 470 -130 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 430 -100 0 0 {name=l10 lab=pgate}
C {lab_pin.sym} 470 -70 0 1 {name=l11 lab=vogen}
C {lab_pin.sym} 470 -100 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 100 0 0 {name=Q8 L=12 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {diode, one unit} 340 80 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 70 0 1 {name=l13 lab=vogen}
C {lab_pin.sym} 280 100 0 0 {name=l14 lab=vogen}
C {lab_pin.sym} 320 130 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 320 100 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 100 0 0 {name=Q12 L=2 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {cascode on Q5, gate at v. It holds the twelve drains a gate-source voltage below v, so their junction and gate-drain charge no longer reaches pgate as vdd moves. Short, to leave Q5 the most drain voltage under v.} 40 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 70 0 1 {name=l73 lab=pgate}
C {lab_pin.sym} -20 100 0 0 {name=l74 lab=v}
C {lab_pin.sym} 20 130 0 1 {name=l75 lab=q5_drain}
C {lab_pin.sym} 20 100 0 1 {name=l76 lab=vss}
T {Q5: twelve units with gate at vo, b = 12} -60 180 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 300 0 0 {name=Q5A L=12 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l17 lab=q5_drain}
C {lab_pin.sym} -20 300 0 0 {name=l18 lab=vo}
C {lab_pin.sym} 20 330 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 150 300 0 0 {name=Q5B L=12 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 170 270 0 1 {name=l21 lab=q5_drain}
C {lab_pin.sym} 130 300 0 0 {name=l22 lab=vo}
C {lab_pin.sym} 170 330 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 170 300 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 300 0 0 {name=Q5C L=12 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=l25 lab=q5_drain}
C {lab_pin.sym} 280 300 0 0 {name=l26 lab=vo}
C {lab_pin.sym} 320 330 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 320 300 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 450 300 0 0 {name=Q5D L=12 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 470 270 0 1 {name=l29 lab=q5_drain}
C {lab_pin.sym} 430 300 0 0 {name=l30 lab=vo}
C {lab_pin.sym} 470 330 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 470 300 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 300 0 0 {name=Q5E L=12 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l33 lab=q5_drain}
C {lab_pin.sym} 580 300 0 0 {name=l34 lab=vo}
C {lab_pin.sym} 620 330 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 620 300 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 750 300 0 0 {name=Q5F L=12 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 770 270 0 1 {name=l37 lab=q5_drain}
C {lab_pin.sym} 730 300 0 0 {name=l38 lab=vo}
C {lab_pin.sym} 770 330 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 770 300 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 450 0 0 {name=Q5G L=12 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 420 0 1 {name=l41 lab=q5_drain}
C {lab_pin.sym} -20 450 0 0 {name=l42 lab=vo}
C {lab_pin.sym} 20 480 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 20 450 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 150 450 0 0 {name=Q5H L=12 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 170 420 0 1 {name=l45 lab=q5_drain}
C {lab_pin.sym} 130 450 0 0 {name=l46 lab=vo}
C {lab_pin.sym} 170 480 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 170 450 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 450 0 0 {name=Q5I L=12 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 420 0 1 {name=l49 lab=q5_drain}
C {lab_pin.sym} 280 450 0 0 {name=l50 lab=vo}
C {lab_pin.sym} 320 480 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 320 450 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 450 450 0 0 {name=Q5J L=12 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 470 420 0 1 {name=l53 lab=q5_drain}
C {lab_pin.sym} 430 450 0 0 {name=l54 lab=vo}
C {lab_pin.sym} 470 480 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 470 450 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 450 0 0 {name=Q5K L=12 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 420 0 1 {name=l57 lab=q5_drain}
C {lab_pin.sym} 580 450 0 0 {name=l58 lab=vo}
C {lab_pin.sym} 620 480 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 620 450 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 750 450 0 0 {name=Q5L L=12 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 770 420 0 1 {name=l61 lab=q5_drain}
C {lab_pin.sym} 730 450 0 0 {name=l62 lab=vo}
C {lab_pin.sym} 770 480 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 770 450 0 1 {name=l64 lab=vss}
T {Core loop damping} 700 100 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 750 200 0 0 {name=CV model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 750 170 0 1 {name=l69 lab=vogen}
C {lab_pin.sym} 750 230 0 1 {name=l70 lab=vss}
T {1 pF each on vogen and vo. The core loop rang at 650 kHz without them. With nothing on vo, 1.5 pF on vogen stalled start-up at ss_cold.} 790 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 750 320 0 0 {name=CO model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 750 290 0 1 {name=l71 lab=vo}
C {lab_pin.sym} 750 350 0 1 {name=l72 lab=vss}
