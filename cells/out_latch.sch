v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output latch, a NAND set-reset latch on s and sb} -300 -260 0 0 0.4 0.4 {}
T {Every PMOS is 0.18 um long: at ff, 1.98 V, 105 C the 0.15 um ones leaked 0.8 uA a latch in idle} -300 -230 0 0 0.25 0.25 {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=s}
C {ipin.sym} -300 -170 0 0 {name=p2 lab=sb}
C {opin.sym} -300 -110 0 0 {name=p4 lab=dout}
C {iopin.sym} -300 -80 0 1 {name=p5 lab=vdd}
C {iopin.sym} -300 -50 0 1 {name=p6 lab=vss}
T {s and sb rest high and only the loser of a read falls, so they set and reset the latch directly. Before sae the falling side follows its bit line by at most about 0.5 V, and always towards the value that the sense amplifier then decides} 0 -160 0 0 0.2 0.2 {}
T {SET SIDE, qo = NAND(sb, qob)} 0 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MQOP1 L=0.18 W=0.6 nf=1 mult=1 ad="'0.6*0.29'" pd="'2*(0.6+0.29)'" as="'0.6*0.29'" ps="'2*(0.6+0.29)'" nrd="'0.29/0.6'" nrs="'0.29/0.6'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l11 lab=sb}
C {lab_pin.sym} 20 30 0 1 {name=l12 lab=qo}
C {lab_pin.sym} 20 0 0 1 {name=l13 lab=vdd}
T {set on a read of 1; 0.6 um so s and sb carry little gate} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MQOP2 L=0.18 W=0.6 nf=1 mult=1 ad="'0.6*0.29'" pd="'2*(0.6+0.29)'" as="'0.6*0.29'" ps="'2*(0.6+0.29)'" nrd="'0.29/0.6'" nrs="'0.29/0.6'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l15 lab=qob}
C {lab_pin.sym} 20 230 0 1 {name=l16 lab=qo}
C {lab_pin.sym} 20 200 0 1 {name=l17 lab=vdd}
T {feedback, as MQOP1 so the latch is symmetric} 60 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MQON1 L=0.15 W=0.6 nf=1 mult=1 ad="'0.6*0.29'" pd="'2*(0.6+0.29)'" as="'0.6*0.29'" ps="'2*(0.6+0.29)'" nrd="'0.29/0.6'" nrs="'0.29/0.6'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l18 lab=qo}
C {lab_pin.sym} -20 400 0 0 {name=l19 lab=qob}
C {lab_pin.sym} 20 430 0 1 {name=l20 lab=qo_stack}
C {lab_pin.sym} 20 400 0 1 {name=l21 lab=vss}
T {qob at the top of the stack} 60 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MQON2 L=0.15 W=0.6 nf=1 mult=1 ad="'0.6*0.29'" pd="'2*(0.6+0.29)'" as="'0.6*0.29'" ps="'2*(0.6+0.29)'" nrd="'0.29/0.6'" nrs="'0.29/0.6'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l22 lab=qo_stack}
C {lab_pin.sym} -20 600 0 0 {name=l23 lab=sb}
C {lab_pin.sym} 20 630 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l25 lab=vss}
T {RESET SIDE, qob = NAND(s, qo)} 800 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MQOBP1 L=0.18 W=0.6 nf=1 mult=1 ad="'0.6*0.29'" pd="'2*(0.6+0.29)'" as="'0.6*0.29'" ps="'2*(0.6+0.29)'" nrd="'0.29/0.6'" nrs="'0.29/0.6'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l27 lab=s}
C {lab_pin.sym} 820 30 0 1 {name=l28 lab=qob}
C {lab_pin.sym} 820 0 0 1 {name=l29 lab=vdd}
T {mirror of MQOP1} 860 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=MQOBP2 L=0.18 W=0.6 nf=1 mult=1 ad="'0.6*0.29'" pd="'2*(0.6+0.29)'" as="'0.6*0.29'" ps="'2*(0.6+0.29)'" nrd="'0.29/0.6'" nrs="'0.29/0.6'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 780 200 0 0 {name=l31 lab=qo}
C {lab_pin.sym} 820 230 0 1 {name=l32 lab=qob}
C {lab_pin.sym} 820 200 0 1 {name=l33 lab=vdd}
T {mirror of MQOP2} 860 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=MQOBN1 L=0.15 W=0.6 nf=1 mult=1 ad="'0.6*0.29'" pd="'2*(0.6+0.29)'" as="'0.6*0.29'" ps="'2*(0.6+0.29)'" nrd="'0.29/0.6'" nrs="'0.29/0.6'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l34 lab=qob}
C {lab_pin.sym} 780 400 0 0 {name=l35 lab=qo}
C {lab_pin.sym} 820 430 0 1 {name=l36 lab=qob_stack}
C {lab_pin.sym} 820 400 0 1 {name=l37 lab=vss}
T {mirror of MQON1} 860 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MQOBN2 L=0.15 W=0.6 nf=1 mult=1 ad="'0.6*0.29'" pd="'2*(0.6+0.29)'" as="'0.6*0.29'" ps="'2*(0.6+0.29)'" nrd="'0.29/0.6'" nrs="'0.29/0.6'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l38 lab=qob_stack}
C {lab_pin.sym} 780 600 0 0 {name=l39 lab=s}
C {lab_pin.sym} 820 630 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 820 600 0 1 {name=l41 lab=vss}
T {mirror of MQON2} 860 590 0 0 0.2 0.2 {}
T {OUTPUT} 1600 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MOUTP L=0.18 W=1.0 nf=1 mult=1 ad="'1.0*0.29'" pd="'2*(1.0+0.29)'" as="'1.0*0.29'" ps="'2*(1.0+0.29)'" nrd="'0.29/1.0'" nrs="'0.29/1.0'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 1580 0 0 0 {name=l43 lab=qob}
C {lab_pin.sym} 1620 30 0 1 {name=l44 lab=dout}
C {lab_pin.sym} 1620 0 0 1 {name=l45 lab=vdd}
T {10 fF load} 1660 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=MOUTN L=0.15 W=0.5 nf=1 mult=1 ad="'0.5*0.29'" pd="'2*(0.5+0.29)'" as="'0.5*0.29'" ps="'2*(0.5+0.29)'" nrd="'0.29/0.5'" nrs="'0.29/0.5'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 170 0 1 {name=l46 lab=dout}
C {lab_pin.sym} 1580 200 0 0 {name=l47 lab=qob}
C {lab_pin.sym} 1620 230 0 1 {name=l48 lab=vss}
C {lab_pin.sym} 1620 200 0 1 {name=l49 lab=vss}
