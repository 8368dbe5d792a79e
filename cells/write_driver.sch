v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Write driver, d = 1 pulls blb low and writes q = 1} -300 -260 0 0 0.4 0.4 {}
C {iopin.sym} -300 -200 0 1 {name=p1 lab=bl}
C {iopin.sym} -300 -170 0 1 {name=p2 lab=blb}
C {ipin.sym} -300 -140 0 0 {name=p3 lab=wen}
C {ipin.sym} -300 -110 0 0 {name=p4 lab=d}
C {ipin.sym} -300 -80 0 0 {name=p5 lab=db}
C {iopin.sym} -300 -50 0 1 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MWENL L=0.15 W=1.0 nf=1 mult=1 ad="'1.0*0.29'" pd="'2*(1.0+0.29)'" as="'1.0*0.29'" ps="'2*(1.0+0.29)'" nrd="'0.29/1.0'" nrs="'0.29/1.0'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=bl}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=wen}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=bl_stack}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {wen next to the bit line, so data changes while wen is low never reach it} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MDATAL L=0.15 W=1.0 nf=1 mult=1 ad="'1.0*0.29'" pd="'2*(1.0+0.29)'" as="'1.0*0.29'" ps="'2*(1.0+0.29)'" nrd="'0.29/1.0'" nrs="'0.29/1.0'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l5 lab=bl_stack}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=db}
C {lab_pin.sym} 20 130 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=vss}
T {stack of two 1.0 um takes the bit line below 50 mV in 1 ns at ss against the cell} 60 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MWENR L=0.15 W=1.0 nf=1 mult=1 ad="'1.0*0.29'" pd="'2*(1.0+0.29)'" as="'1.0*0.29'" ps="'2*(1.0+0.29)'" nrd="'0.29/1.0'" nrs="'0.29/1.0'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=blb}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=wen}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=blb_stack}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=vss}
T {mirror of MWENL} 460 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=MDATAR L=0.15 W=1.0 nf=1 mult=1 ad="'1.0*0.29'" pd="'2*(1.0+0.29)'" as="'1.0*0.29'" ps="'2*(1.0+0.29)'" nrd="'0.29/1.0'" nrs="'0.29/1.0'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=l13 lab=blb_stack}
C {lab_pin.sym} 380 100 0 0 {name=l14 lab=d}
C {lab_pin.sym} 420 130 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 420 100 0 1 {name=l16 lab=vss}
T {mirror of MDATAL} 460 90 0 0 0.2 0.2 {}
