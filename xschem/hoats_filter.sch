v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Input filter of one core, ahead of its mux switch: the buffer's own 200 kOhm into 7.3 pF, 117 kHz at tt} -900 100 0 0 0.3 0.3 {}
C {iopin.sym} -1000 -100 0 0 {name=p1 lab=in}
C {iopin.sym} -1000 -70 0 0 {name=p2 lab=out}
C {iopin.sym} -1000 -40 0 0 {name=p3 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} -860 250 0 0 {name=RF1A L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -860 220 0 1 {name=l1 lab=in}
C {lab_pin.sym} -860 280 0 1 {name=l2 lab=rf1}
C {lab_pin.sym} -880 250 0 0 {name=l3 lab=vss}
T {one of six equal 33 kOhm units, 30 um long as in the buffer's array, for the pole} -840 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -710 250 0 0 {name=RF1B L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -710 220 0 1 {name=l4 lab=rf1}
C {lab_pin.sym} -710 280 0 1 {name=l5 lab=filter1}
C {lab_pin.sym} -730 250 0 0 {name=l6 lab=vss}
T {same unit as RF1A} -690 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -560 250 0 0 {name=RF2A L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -560 220 0 1 {name=l7 lab=filter1}
C {lab_pin.sym} -560 280 0 1 {name=l8 lab=rf2}
C {lab_pin.sym} -580 250 0 0 {name=l9 lab=vss}
T {same unit as RF1A} -540 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -410 250 0 0 {name=RF2B L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -410 220 0 1 {name=l10 lab=rf2}
C {lab_pin.sym} -410 280 0 1 {name=l11 lab=filter2}
C {lab_pin.sym} -430 250 0 0 {name=l12 lab=vss}
T {same unit as RF1A} -390 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -260 250 0 0 {name=RF3A L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -260 220 0 1 {name=l13 lab=filter2}
C {lab_pin.sym} -260 280 0 1 {name=l14 lab=rf3}
C {lab_pin.sym} -280 250 0 0 {name=l15 lab=vss}
T {same unit as RF1A} -240 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -110 250 0 0 {name=RF3B L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -110 220 0 1 {name=l16 lab=rf3}
C {lab_pin.sym} -110 280 0 1 {name=l17 lab=out}
C {lab_pin.sym} -130 250 0 0 {name=l18 lab=vss}
T {same unit as RF1A} -90 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -860 400 0 0 {name=CF1 model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {lab_pin.sym} -860 370 0 1 {name=l19 lab=out}
C {lab_pin.sym} -860 430 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -710 400 0 0 {name=CF2 model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {lab_pin.sym} -710 370 0 1 {name=l21 lab=out}
C {lab_pin.sym} -710 430 0 1 {name=l22 lab=vss}
C {sky130_fd_pr/cap_mim_m3_2.sym} -560 400 0 0 {name=CF3 model=cap_mim_m3_2 W=24 L=24 MF=1 spiceprefix=X}
C {lab_pin.sym} -560 370 0 1 {name=l23 lab=vss}
C {lab_pin.sym} -560 430 0 1 {name=l24 lab=out}
C {sky130_fd_pr/cap_mim_m3_2.sym} -410 400 0 0 {name=CF4 model=cap_mim_m3_2 W=24 L=24 MF=1 spiceprefix=X}
C {lab_pin.sym} -410 370 0 1 {name=l25 lab=vss}
C {lab_pin.sym} -410 430 0 1 {name=l26 lab=out}
T {24 um squares, 1.17 pF each at tt. CF3 and CF4 are stacked over CF1 and CF2 on a shared metal4 plate at out.} -880 450 0 0 0.2 0.2 {}
T {Capacitors under the MIM stacks} -900 500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -860 580 0 0 {name=MCF1 L=11.5 W=21 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -840 550 0 1 {name=l27 lab=vss}
C {lab_pin.sym} -880 580 0 0 {name=l28 lab=out}
C {lab_pin.sym} -840 610 0 1 {name=l29 lab=vss}
C {lab_pin.sym} -840 580 0 1 {name=l30 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -710 580 0 0 {name=MCF2 L=11.5 W=21 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -690 550 0 1 {name=l31 lab=vss}
C {lab_pin.sym} -730 580 0 0 {name=l32 lab=out}
C {lab_pin.sym} -690 610 0 1 {name=l33 lab=vss}
C {lab_pin.sym} -690 580 0 1 {name=l34 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -560 580 0 0 {name=MCF3 L=11.5 W=21 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -540 550 0 1 {name=l35 lab=vss}
C {lab_pin.sym} -580 580 0 0 {name=l36 lab=out}
C {lab_pin.sym} -540 610 0 1 {name=l37 lab=vss}
C {lab_pin.sym} -540 580 0 1 {name=l38 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -410 580 0 0 {name=MCF4 L=11.5 W=21 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -390 550 0 1 {name=l39 lab=vss}
C {lab_pin.sym} -430 580 0 0 {name=l40 lab=out}
C {lab_pin.sym} -390 610 0 1 {name=l41 lab=vss}
C {lab_pin.sym} -390 580 0 1 {name=l42 lab=vss}
T {21 um by 11.5 um, 0.66 pF each at tt in accumulation, well at vss like the buffer's MCO. Four units fill the footprint of the two stacks.} -880 650 0 0 0.2 0.2 {}
T {7.3 pF in all at tt, 4.66 pF of MIM over 2.65 pF of pfet, so kT/C stays 24 uV and the pole where the buffer's is. The MOS under the MIM takes the capacitors' footprint from about 2,050 to about 1,400 um2. At ff 125 C the pfets fall to 88% of their accumulation value at 0.61 V.} -880 700 0 0 0.2 0.2 {}
