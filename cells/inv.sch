v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Inverter, each length its own parameter so a delay stage can be skewed} -300 -260 0 0 0.4 0.4 {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=a}
C {opin.sym} -300 -170 0 0 {name=p2 lab=y}
C {iopin.sym} -300 -140 0 1 {name=p3 lab=vdd}
C {iopin.sym} -300 -110 0 1 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MP L=lpmos W=wp nf=1 mult=1 ad="'wp*0.29'" pd="'2*(wp+0.29)'" as="'wp*0.29'" ps="'2*(wp+0.29)'" nrd="'0.29/wp'" nrs="'0.29/wp'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=a}
C {lab_pin.sym} 20 -70 0 1 {name=l3 lab=y}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=vdd}
T {pull-up, sized by the instance, 0.18 um long where it may be off in idle since 0.15 um leaks 5 to 200 times more at ff 105 C} 60 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN L=lnmos W=wn nf=1 mult=1 ad="'wn*0.29'" pd="'2*(wn+0.29)'" as="'wn*0.29'" ps="'2*(wn+0.29)'" nrd="'0.29/wn'" nrs="'0.29/wn'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l5 lab=y}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=a}
C {lab_pin.sym} 20 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=vss}
T {pull-down, sized by the instance for its load and edge} 60 -10 0 0 0.2 0.2 {}
