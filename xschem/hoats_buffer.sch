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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -100 0 0 {name=MP1 L=8 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l5 lab=tail}
C {lab_pin.sym} -20 -100 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 20 -70 0 1 {name=l7 lab=first}
C {lab_pin.sym} 20 -100 0 1 {name=l8 lab=tail}
T {80 um2 against offset, well at tail} 40 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -100 0 0 {name=MP2 L=8 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 -130 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 280 -100 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 320 -70 0 1 {name=l11 lab=mirror}
C {lab_pin.sym} 320 -100 0 1 {name=l12 lab=tail}
T {matched to MP1} 340 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 50 0 0 {name=MN3 L=12 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 20 0 1 {name=l13 lab=mirror}
C {lab_pin.sym} 280 50 0 0 {name=l14 lab=mirror}
C {lab_pin.sym} 320 80 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 320 50 0 1 {name=l16 lab=vss}
T {long and narrow, low gm, so its offset counts less} 340 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 50 0 0 {name=MN4 L=12 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 20 0 1 {name=l17 lab=first}
C {lab_pin.sym} -20 50 0 0 {name=l18 lab=mirror}
C {lab_pin.sym} 20 80 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 20 50 0 1 {name=l20 lab=vss}
T {matched to MN3} 40 30 0 0 0.2 0.2 {}
T {Second stage: two pbias units, 3.2 uA at tt} 540 -330 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -100 0 0 {name=MP6A L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -130 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 580 -100 0 0 {name=l22 lab=pbias}
C {lab_pin.sym} 620 -70 0 1 {name=l23 lab=out}
C {lab_pin.sym} 620 -100 0 1 {name=l24 lab=vdd}
T {pbias unit} 640 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 750 -100 0 0 {name=MP6B L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 770 -130 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 730 -100 0 0 {name=l26 lab=pbias}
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
C {sky130_fd_pr/res_high_po_0p35.sym} 620 250 0 0 {name=RZ L=60 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 620 220 0 1 {name=l45 lab=first}
C {lab_pin.sym} 620 280 0 1 {name=l46 lab=comp}
C {lab_pin.sym} 600 250 0 0 {name=l47 lab=vss}
T {62 kOhm at tt, (1 + CL/Cc) / gm of MN5 with 42 uS and 2.1 pF} 660 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 250 0 0 {name=CC model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 820 220 0 1 {name=l48 lab=comp}
C {lab_pin.sym} 820 280 0 1 {name=l49 lab=out}
T {1.3 pF, unity gain near 0.9 MHz} 860 230 0 0 0.2 0.2 {}
T {Estimated wire load, left out of LVS} 1150 -330 0 0 0.3 0.3 {}
C {capa.sym} 1200 -250 0 0 {name=CWT m=1 value=10f lvs_ignore=open}
C {lab_pin.sym} 1200 -280 0 0 {name=l50 lab=tail}
C {lab_pin.sym} 1200 -220 0 0 {name=l51 lab=vss}
C {capa.sym} 1320 -250 0 0 {name=CWM m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 1320 -280 0 0 {name=l52 lab=mirror}
C {lab_pin.sym} 1320 -220 0 0 {name=l53 lab=vss}
C {capa.sym} 1440 -250 0 0 {name=CWF m=1 value=10f lvs_ignore=open}
C {lab_pin.sym} 1440 -280 0 0 {name=l54 lab=first}
C {lab_pin.sym} 1440 -220 0 0 {name=l55 lab=vss}
C {capa.sym} 1560 -250 0 0 {name=CWO m=1 value=20f lvs_ignore=open}
C {lab_pin.sym} 1560 -280 0 0 {name=l56 lab=out}
C {lab_pin.sym} 1560 -220 0 0 {name=l57 lab=vss}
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
