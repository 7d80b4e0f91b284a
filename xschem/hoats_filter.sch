v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Input filter of one core, ahead of its mux switch: 200 kOhm into 7.3 pF, pole near 110 kHz, as the buffer's own} -900 100 0 0 0.3 0.3 {}
C {iopin.sym} -1000 -100 0 0 {name=p1 lab=in}
C {iopin.sym} -1000 -70 0 0 {name=p2 lab=out}
C {iopin.sym} -1000 -40 0 0 {name=p3 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} -860 250 0 0 {name=RF1A L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -860 220 0 1 {name=l1 lab=in}
C {lab_pin.sym} -860 280 0 1 {name=l2 lab=rf1}
C {lab_pin.sym} -880 250 0 0 {name=l3 lab=vss}
T {one of six equal 33 kOhm units, 30 um long, the buffer's filter unit} -840 230 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/cap_mim_m3_1.sym} -860 400 0 0 {name=CF1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} -860 370 0 1 {name=l19 lab=out}
C {lab_pin.sym} -860 430 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -710 400 0 0 {name=CF2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} -710 370 0 1 {name=l21 lab=out}
C {lab_pin.sym} -710 430 0 1 {name=l22 lab=vss}
C {sky130_fd_pr/cap_mim_m3_2.sym} -560 400 0 0 {name=CF3 model=cap_mim_m3_2 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} -560 370 0 1 {name=l23 lab=vss}
C {lab_pin.sym} -560 430 0 1 {name=l24 lab=out}
C {sky130_fd_pr/cap_mim_m3_2.sym} -410 400 0 0 {name=CF4 model=cap_mim_m3_2 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} -410 370 0 1 {name=l25 lab=vss}
C {lab_pin.sym} -410 430 0 1 {name=l26 lab=out}
T {7.3 pF, CF3 and CF4 stacked over CF1 and CF2, kT/C 24 uV} -880 450 0 0 0.2 0.2 {}
