v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {The buffer runs at unity gain with inn and out on vout, and vo reaches its input pair through the buffer's own input filter, filtered tied to gate.} -800 -250 0 0 0.3 0.3 {}
C {iopin.sym} -800 -100 0 0 {name=p1 lab=vdd}
C {iopin.sym} -800 -70 0 0 {name=p2 lab=en}
C {iopin.sym} -800 -40 0 0 {name=p3 lab=vout}
C {iopin.sym} -800 -10 0 0 {name=p4 lab=vss}
C {hoats_extractor.sym} 0 0 0 0 {name=xextractor}
C {lab_pin.sym} 0 -80 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -120 0 0 0 {name=l2 lab=v}
C {lab_pin.sym} 120 -20 0 1 {name=l3 lab=vs}
C {lab_pin.sym} 120 20 0 1 {name=l4 lab=vo}
C {lab_pin.sym} 0 80 0 1 {name=l5 lab=vss}
C {hoats_offset.sym} 400 0 0 0 {name=xoffset}
C {lab_pin.sym} 400 -80 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 280 20 0 0 {name=l7 lab=vo}
C {lab_pin.sym} 280 -20 0 0 {name=l31 lab=v}
C {lab_pin.sym} 520 0 0 1 {name=l8 lab=vogen}
C {lab_pin.sym} 400 80 0 1 {name=l9 lab=vss}
C {hoats_feedback.sym} -400 0 0 0 {name=xfeedback}
C {lab_pin.sym} -400 -80 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} -520 0 0 0 {name=l11 lab=vogen}
C {lab_pin.sym} -280 -20 0 1 {name=l12 lab=v}
C {lab_pin.sym} -280 20 0 1 {name=l13 lab=pbias}
C {lab_pin.sym} -400 80 0 1 {name=l14 lab=vss}
C {hoats_startup.sym} -200 400 0 0 {name=xstartup}
C {lab_pin.sym} -200 300 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} -320 340 0 0 {name=l16 lab=en}
C {lab_pin.sym} -320 380 0 0 {name=l17 lab=v}
C {lab_pin.sym} -320 420 0 0 {name=l18 lab=vo}
C {lab_pin.sym} -320 460 0 0 {name=l19 lab=vogen}
C {lab_pin.sym} -80 400 0 1 {name=l20 lab=pbias}
C {lab_pin.sym} -200 500 0 1 {name=l21 lab=vss}
C {hoats_buffer.sym} 400 400 0 0 {name=xbuffer}
C {lab_pin.sym} 400 300 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 280 340 0 0 {name=l23 lab=en}
C {lab_pin.sym} 280 380 0 0 {name=l24 lab=pbias}
C {lab_pin.sym} 280 420 0 0 {name=l25 lab=vo}
C {lab_pin.sym} 280 460 0 0 {name=l26 lab=vout}
C {lab_pin.sym} 520 400 0 1 {name=l27 lab=vout}
C {lab_pin.sym} 400 500 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 360 500 0 0 {name=l29 lab=filtered}
C {lab_pin.sym} 440 500 0 1 {name=l30 lab=filtered}
