v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Latch sense amplifier behind one pass PMOS a side, restored with the bit lines in precharge and cut off from them on iso} -300 -260 0 0 0.4 0.4 {}
C {iopin.sym} -300 -200 0 1 {name=p1 lab=bl}
C {iopin.sym} -300 -170 0 1 {name=p2 lab=blb}
C {ipin.sym} -300 -140 0 0 {name=p3 lab=sae}
C {ipin.sym} -300 -125 0 0 {name=p8 lab=iso}
C {opin.sym} -300 -110 0 0 {name=p4 lab=s}
C {opin.sym} -300 -80 0 0 {name=p5 lab=sb}
C {iopin.sym} -300 -50 0 1 {name=p6 lab=vdd}
C {iopin.sym} -300 -20 0 1 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MISOL L=0.15 W=1.5 nf=1 mult=1 ad="'1.5*0.29'" pd="'2*(1.5+0.29)'" as="'1.5*0.29'" ps="'2*(1.5+0.29)'" nrd="'0.29/1.5'" nrs="'0.29/1.5'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=bl}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=iso}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=s}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {one pass device a side, off on iso; 1.5 um so s settles on bl between the word-line cut and sae} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MISOR L=0.15 W=1.5 nf=1 mult=1 ad="'1.5*0.29'" pd="'2*(1.5+0.29)'" as="'1.5*0.29'" ps="'2*(1.5+0.29)'" nrd="'0.29/1.5'" nrs="'0.29/1.5'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l5 lab=blb}
C {lab_pin.sym} 580 0 0 0 {name=l6 lab=iso}
C {lab_pin.sym} 620 30 0 1 {name=l7 lab=sb}
C {lab_pin.sym} 620 0 0 1 {name=l8 lab=vdd}
T {mirror of MISOL} 660 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MUPL L=0.15 W=1.0 nf=1 mult=1 ad="'1.0*0.29'" pd="'2*(1.0+0.29)'" as="'1.0*0.29'" ps="'2*(1.0+0.29)'" nrd="'0.29/1.0'" nrs="'0.29/1.0'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l10 lab=sb}
C {lab_pin.sym} 20 230 0 1 {name=l11 lab=s}
C {lab_pin.sym} 20 200 0 1 {name=l12 lab=vdd}
T {minimum length: the stronger pull-up lifts the balance point and regenerates a 0.1 mV split in 1.3 ns at ss instead of 4.4 ns} 60 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=MUPR L=0.15 W=1.0 nf=1 mult=1 ad="'1.0*0.29'" pd="'2*(1.0+0.29)'" as="'1.0*0.29'" ps="'2*(1.0+0.29)'" nrd="'0.29/1.0'" nrs="'0.29/1.0'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 580 200 0 0 {name=l14 lab=s}
C {lab_pin.sym} 620 230 0 1 {name=l15 lab=sb}
C {lab_pin.sym} 620 200 0 1 {name=l16 lab=vdd}
T {mirror of MUPL} 660 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MINL L=0.30 W=2.0 nf=1 mult=1 ad="'2.0*0.29'" pd="'2*(2.0+0.29)'" as="'2.0*0.29'" ps="'2*(2.0+0.29)'" nrd="'0.29/2.0'" nrs="'0.29/2.0'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l17 lab=s}
C {lab_pin.sym} -20 400 0 0 {name=l18 lab=sb}
C {lab_pin.sym} 20 430 0 1 {name=l19 lab=tail}
C {lab_pin.sym} 20 400 0 1 {name=l20 lab=vss}
T {input pair, 2.0/0.30 for 6.2 mV sigma of Vt a device} 60 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MINR L=0.30 W=2.0 nf=1 mult=1 ad="'2.0*0.29'" pd="'2*(2.0+0.29)'" as="'2.0*0.29'" ps="'2*(2.0+0.29)'" nrd="'0.29/2.0'" nrs="'0.29/2.0'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l21 lab=sb}
C {lab_pin.sym} 580 400 0 0 {name=l22 lab=s}
C {lab_pin.sym} 620 430 0 1 {name=l23 lab=tail}
C {lab_pin.sym} 620 400 0 1 {name=l24 lab=vss}
T {mirror of MINL} 660 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=MTAIL L=0.15 W=2.0 nf=1 mult=1 ad="'2.0*0.29'" pd="'2*(2.0+0.29)'" as="'2.0*0.29'" ps="'2*(2.0+0.29)'" nrd="'0.29/2.0'" nrs="'0.29/2.0'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l25 lab=tail}
C {lab_pin.sym} 280 600 0 0 {name=l26 lab=sae}
C {lab_pin.sym} 320 630 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 320 600 0 1 {name=l28 lab=vss}
T {wide enough that the pair, not the tail, sets the resolve time} 360 590 0 0 0.2 0.2 {}
