v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=vccd}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=en}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=vogen}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=vs}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=pbias}
C {iopin.sym} -400 -120 0 0 {name=p7 lab=alive}
C {iopin.sym} -400 -90 0 0 {name=p8 lab=vss}
T {alive is high only while the hub's core has released (MA1) and the supply sense reads good (MA6, MA7). The release stays in series, because the sense reads good whenever vdd is up, even with the core off.} -60 -560 0 0 0.3 0.3 {}
T {With vdd down or en low, vogen sits at vss and MA2 holds dead at vccd, so alive is low.} -60 -530 0 0 0.3 0.3 {}
T {MA3 is long and MA4 wide, so alive stays low while dead trails a vccd ramp.} -60 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MA1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=dead}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vogen}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=sense}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {as the start-up detector's MS2} 40 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 300 0 0 {name=MA6 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l9 lab=sense}
C {lab_pin.sym} -20 300 0 0 {name=l10 lab=good}
C {lab_pin.sym} 20 330 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l12 lab=vss}
T {small, so that little charge lands on sense as it opens} 40 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 150 0 0 {name=MV1 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 120 0 1 {name=l150 lab=vccd}
C {lab_pin.sym} 580 150 0 0 {name=l151 lab=vdd}
C {lab_pin.sym} 620 180 0 1 {name=l152 lab=collapse}
C {lab_pin.sym} 620 150 0 1 {name=l153 lab=vccd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 300 0 0 {name=MV2 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l154 lab=collapse}
C {lab_pin.sym} 580 300 0 0 {name=l155 lab=vdd}
C {lab_pin.sym} 620 330 0 1 {name=l156 lab=vss}
C {lab_pin.sym} 620 300 0 1 {name=l157 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 300 0 0 {name=MG L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 270 0 1 {name=l158 lab=good}
C {lab_pin.sym} 880 300 0 0 {name=l159 lab=collapse}
C {lab_pin.sym} 920 330 0 1 {name=l160 lab=vss}
C {lab_pin.sym} 920 300 0 1 {name=l161 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 150 0 0 {name=MA7 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 120 0 1 {name=l134 lab=vccd}
C {lab_pin.sym} 280 150 0 0 {name=l135 lab=good}
C {lab_pin.sym} 320 180 0 1 {name=l136 lab=dead}
C {lab_pin.sym} 320 150 0 1 {name=l137 lab=vccd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 0 0 0 {name=MA2 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l13 lab=vccd}
C {lab_pin.sym} 280 0 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 320 30 0 1 {name=l15 lab=dead}
C {lab_pin.sym} 320 0 0 1 {name=l16 lab=vccd}
T {weak load on vccd, 250 nA while alive} 340 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 0 0 0 {name=MA3 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l17 lab=vccd}
C {lab_pin.sym} 580 0 0 0 {name=l18 lab=dead}
C {lab_pin.sym} 620 30 0 1 {name=l19 lab=alive}
C {lab_pin.sym} 620 0 0 1 {name=l20 lab=vccd}
T {long, weaker than MA2 as vccd ramps} 640 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 0 0 0 {name=MA4 L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l21 lab=alive}
C {lab_pin.sym} 880 0 0 0 {name=l22 lab=dead}
C {lab_pin.sym} 920 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 920 0 0 1 {name=l24 lab=vss}
T {wide, holds alive low once dead passes its threshold} 940 -20 0 0 0.2 0.2 {}
T {The comparator trips when the tap falls to about 170 mV above vs, at vdd of about 2.6 vs. The trip then falls with the core's own headroom over process and temperature. RH is shorted while bad, for hysteresis.} -60 500 0 0 0.3 0.3 {}
T {CT and CB copy the resistive ratio, so the tap follows a fast dip of vdd.} -60 530 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 650 0 0 {name=RT1 L=600 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 620 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 0 680 0 1 {name=l26 lab=top1}
C {lab_pin.sym} -20 650 0 0 {name=l27 lab=vss}
T {556 kOhm units, 0.55 uA from 3.63 V in all} 20 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 150 650 0 0 {name=RT2 L=600 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 150 620 0 1 {name=l28 lab=top1}
C {lab_pin.sym} 150 680 0 1 {name=l29 lab=top2}
C {lab_pin.sym} 130 650 0 0 {name=l30 lab=vss}
T {as RT1} 170 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 650 0 0 {name=RT3 L=600 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 300 620 0 1 {name=l31 lab=top2}
C {lab_pin.sym} 300 680 0 1 {name=l32 lab=top3}
C {lab_pin.sym} 280 650 0 0 {name=l33 lab=vss}
T {as RT1} 320 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 450 650 0 0 {name=RT4 L=600 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 450 620 0 1 {name=l34 lab=top3}
C {lab_pin.sym} 450 680 0 1 {name=l35 lab=top4}
C {lab_pin.sym} 430 650 0 0 {name=l36 lab=vss}
T {as RT1} 470 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 650 0 0 {name=RT5 L=600 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 620 0 1 {name=l37 lab=top4}
C {lab_pin.sym} 600 680 0 1 {name=l38 lab=top5}
C {lab_pin.sym} 580 650 0 0 {name=l39 lab=vss}
T {as RT1} 620 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 750 650 0 0 {name=RT6 L=600 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 750 620 0 1 {name=l40 lab=top5}
C {lab_pin.sym} 750 680 0 1 {name=l41 lab=top6}
C {lab_pin.sym} 730 650 0 0 {name=l42 lab=vss}
T {as RT1} 770 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 650 0 0 {name=RT7 L=600 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 900 620 0 1 {name=l43 lab=top6}
C {lab_pin.sym} 900 680 0 1 {name=l44 lab=tap}
C {lab_pin.sym} 880 650 0 0 {name=l45 lab=vss}
T {as RT1} 920 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 800 0 0 {name=RB1 L=600 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 770 0 1 {name=l46 lab=tap}
C {lab_pin.sym} 0 830 0 1 {name=l47 lab=bottom1}
C {lab_pin.sym} -20 800 0 0 {name=l48 lab=vss}
T {as RT1} 20 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 150 800 0 0 {name=RB2 L=600 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 150 770 0 1 {name=l49 lab=bottom1}
C {lab_pin.sym} 150 830 0 1 {name=l50 lab=bottom2}
C {lab_pin.sym} 130 800 0 0 {name=l51 lab=vss}
T {as RT1} 170 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 800 0 0 {name=RB3 L=600 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 300 770 0 1 {name=l52 lab=bottom2}
C {lab_pin.sym} 300 830 0 1 {name=l53 lab=bottom3}
C {lab_pin.sym} 280 800 0 0 {name=l54 lab=vss}
T {as RT1} 320 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 450 800 0 0 {name=RB4 L=600 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 450 770 0 1 {name=l55 lab=bottom3}
C {lab_pin.sym} 450 830 0 1 {name=l56 lab=bottom4}
C {lab_pin.sym} 430 800 0 0 {name=l57 lab=vss}
T {as RT1} 470 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 800 0 0 {name=RB5 L=905 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 770 0 1 {name=l58 lab=bottom4}
C {lab_pin.sym} 600 830 0 1 {name=l59 lab=lower}
C {lab_pin.sym} 580 800 0 0 {name=l60 lab=vss}
T {sets the trip at 2.68 V at tt, 27 C} 620 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 800 0 0 {name=RH L=45 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 770 0 1 {name=l61 lab=lower}
C {lab_pin.sym} 800 830 0 1 {name=l62 lab=foot}
C {lab_pin.sym} 780 800 0 0 {name=l63 lab=vss}
T {hysteresis, 0.8% of the ratio, 21 mV of vdd} 820 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 800 0 0 {name=MH L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 770 0 1 {name=l64 lab=lower}
C {lab_pin.sym} 980 800 0 0 {name=l65 lab=bad}
C {lab_pin.sym} 1020 830 0 1 {name=l66 lab=foot}
C {lab_pin.sym} 1020 800 0 1 {name=l67 lab=vss}
T {shorts RH while bad} 1040 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 800 0 0 {name=MEN L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1320 770 0 1 {name=l68 lab=foot}
C {lab_pin.sym} 1280 800 0 0 {name=l69 lab=en}
C {lab_pin.sym} 1320 830 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 1320 800 0 1 {name=l71 lab=vss}
T {opens the divider with en low} 1340 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 950 0 0 {name=CT model=cap_mim_m3_1 W=8.9 L=8.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 920 0 1 {name=l72 lab=vdd}
C {lab_pin.sym} 0 980 0 1 {name=l73 lab=tap}
T {CT to CB as the resistive ratio} 20 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 950 0 0 {name=CB model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 150 920 0 1 {name=l74 lab=tap}
C {lab_pin.sym} 150 980 0 1 {name=l75 lab=vss}
T {swamps MC1's gate} 170 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 450 950 0 0 {name=RP1 L=600 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 450 920 0 1 {name=l138 lab=pbias}
C {lab_pin.sym} 450 980 0 1 {name=l139 lab=bias1}
C {lab_pin.sym} 430 950 0 0 {name=l140 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 950 0 0 {name=RP2 L=600 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 920 0 1 {name=l141 lab=bias1}
C {lab_pin.sym} 600 980 0 1 {name=l142 lab=bias2}
C {lab_pin.sym} 580 950 0 0 {name=l143 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 750 950 0 0 {name=RP3 L=600 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 750 920 0 1 {name=l144 lab=bias2}
C {lab_pin.sym} 750 980 0 1 {name=l145 lab=bias3}
C {lab_pin.sym} 730 950 0 0 {name=l146 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 950 0 0 {name=RP4 L=600 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 900 920 0 1 {name=l147 lab=bias3}
C {lab_pin.sym} 900 980 0 1 {name=l148 lab=bias}
C {lab_pin.sym} 880 950 0 0 {name=l149 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 950 0 0 {name=CP model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 920 0 1 {name=l150 lab=vdd}
C {lab_pin.sym} 1100 980 0 1 {name=l151 lab=bias}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1150 0 0 {name=MB1 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1120 0 1 {name=l201 lab=vdd}
C {lab_pin.sym} -20 1150 0 0 {name=l202 lab=bias}
C {lab_pin.sym} 20 1180 0 1 {name=l203 lab=nbias}
C {lab_pin.sym} 20 1150 0 1 {name=l204 lab=vdd}
T {bias branch from the filtered pbias, a 24th of Q10's W/L} 40 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 1150 0 0 {name=MB2 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 1120 0 1 {name=l205 lab=nbias}
C {lab_pin.sym} 280 1150 0 0 {name=l206 lab=nbias}
C {lab_pin.sym} 320 1180 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 320 1150 0 1 {name=l208 lab=vss}
T {diode for the tail and MW} 340 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 1150 0 0 {name=MT L=4 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 1120 0 1 {name=l209 lab=tail}
C {lab_pin.sym} 580 1150 0 0 {name=l210 lab=nbias}
C {lab_pin.sym} 620 1180 0 1 {name=l211 lab=vss}
C {lab_pin.sym} 620 1150 0 1 {name=l212 lab=vss}
T {tail, twice MB2, at vss so it keeps its current through a dip} 640 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1300 0 0 {name=MC1 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l213 lab=na}
C {lab_pin.sym} -20 1300 0 0 {name=l214 lab=tap}
C {lab_pin.sym} 20 1330 0 1 {name=l215 lab=tail}
C {lab_pin.sym} 20 1300 0 1 {name=l216 lab=vss}
T {narrow side of the pair, long for matching} 40 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 1300 0 0 {name=MC2 L=4 W=4.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 1270 0 1 {name=l217 lab=casc}
C {lab_pin.sym} 280 1300 0 0 {name=l218 lab=vs}
C {lab_pin.sym} 320 1330 0 1 {name=l219 lab=tail}
C {lab_pin.sym} 320 1300 0 1 {name=l220 lab=vss}
T {ten times MC1. With the mirror's ratio the tap trips above vs by an offset that rises with temperature against vs's fall.} 340 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1450 0 0 {name=MC3 L=4 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1420 0 1 {name=l221 lab=vdd}
C {lab_pin.sym} -20 1450 0 0 {name=l222 lab=na}
C {lab_pin.sym} 20 1480 0 1 {name=l223 lab=na}
C {lab_pin.sym} 20 1450 0 1 {name=l224 lab=vdd}
T {mirror diode, four times MC4, so that cmp falls as soon as the tap drops} 40 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 1450 0 0 {name=MC4 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 1420 0 1 {name=l225 lab=vdd}
C {lab_pin.sym} 280 1450 0 0 {name=l226 lab=na}
C {lab_pin.sym} 320 1480 0 1 {name=l227 lab=cmp}
C {lab_pin.sym} 320 1450 0 1 {name=l228 lab=vdd}
T {a quarter of MC3} 340 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 1450 0 0 {name=MY L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 1420 0 1 {name=l229 lab=vdd}
C {lab_pin.sym} 580 1450 0 0 {name=l230 lab=cmp}
C {lab_pin.sym} 620 1480 0 1 {name=l231 lab=bad}
C {lab_pin.sym} 620 1450 0 1 {name=l232 lab=vdd}
T {raises bad once cmp falls a threshold below vdd} 640 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 1450 0 0 {name=MW L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 1420 0 1 {name=l233 lab=bad}
C {lab_pin.sym} 880 1450 0 0 {name=l234 lab=nbias}
C {lab_pin.sym} 920 1480 0 1 {name=l235 lab=vss}
C {lab_pin.sym} 920 1450 0 1 {name=l236 lab=vss}
T {weak pull-down of bad, as MB2} 940 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 1300 0 0 {name=MK L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 1270 0 1 {name=l240 lab=cmp}
C {lab_pin.sym} 580 1300 0 0 {name=l241 lab=vccd}
C {lab_pin.sym} 620 1330 0 1 {name=l242 lab=casc}
C {lab_pin.sym} 620 1300 0 1 {name=l243 lab=vss}
T {cascode on vccd, holds MC2's drain still so that cmp's swing stays off vs} 640 1280 0 0 0.2 0.2 {}
T {good falls at once through MS2 or MG and rises only through MS3's current into CS, so any trip holds alive low for at least 200 ns.} -60 1600 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1750 0 0 {name=MS3 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1720 0 1 {name=l104 lab=vdd}
C {lab_pin.sym} -20 1750 0 0 {name=l105 lab=bias}
C {lab_pin.sym} 20 1780 0 1 {name=l106 lab=charge}
C {lab_pin.sym} 20 1750 0 1 {name=l107 lab=vdd}
T {long, a slow charge of CS} 40 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 1750 0 0 {name=MS1 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 1720 0 1 {name=l108 lab=charge}
C {lab_pin.sym} 280 1750 0 0 {name=l109 lab=bad}
C {lab_pin.sym} 320 1780 0 1 {name=l110 lab=good}
C {lab_pin.sym} 320 1750 0 1 {name=l111 lab=vdd}
T {passes MS3's current while bad is low} 340 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 1750 0 0 {name=MS2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 1720 0 1 {name=l112 lab=good}
C {lab_pin.sym} 580 1750 0 0 {name=l113 lab=bad}
C {lab_pin.sym} 620 1780 0 1 {name=l114 lab=vss}
C {lab_pin.sym} 620 1750 0 1 {name=l115 lab=vss}
T {empties CS within a few ns of bad} 640 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1750 0 0 {name=CS model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 1720 0 1 {name=l116 lab=good}
C {lab_pin.sym} 900 1780 0 1 {name=l117 lab=vss}
T {sets the stretch with MS3} 920 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 1950 0 0 {name=MZ2 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 1920 0 1 {name=l130 lab=vdd}
C {lab_pin.sym} 880 1950 0 0 {name=l131 lab=en}
C {lab_pin.sym} 920 1980 0 1 {name=l132 lab=bad}
C {lab_pin.sym} 920 1950 0 1 {name=l133 lab=vdd}
T {holds bad high with en low} 940 1930 0 0 0.2 0.2 {}
T {strong, so that collapse rises once vdd falls below about 1 V} 640 130 0 0 0.2 0.2 {}
T {weak, collapse is low while vdd is up} 640 280 0 0 0.2 0.2 {}
T {empties CS at once when vdd collapses, faster than the comparator can see it} 940 280 0 0 0.2 0.2 {}
T {holds dead at vccd while good is low} 340 130 0 0 0.2 0.2 {}
T {RP1 to RP4 and CP keep the charge of the comparator's switching off the core's pbias, which also biases the buffer.} -60 560 0 0 0.3 0.3 {}
T {2.2 MOhm in all} 470 930 0 0 0.2 0.2 {}
T {0.3 pF to vdd, 0.6 us with RP1 to RP4} 1120 930 0 0 0.2 0.2 {}
