v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Two-input NOR, input a at the output end of the stack} -300 -360 0 0 0.4 0.4 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=a}
C {ipin.sym} -300 -270 0 0 {name=p2 lab=b}
C {opin.sym} -300 -240 0 0 {name=p3 lab=y}
C {iopin.sym} -300 -210 0 1 {name=p4 lab=vdd}
C {iopin.sym} -300 -180 0 1 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MPB L=lpmos W=wp nf=1 mult=1 ad="'wp*0.29'" pd="'2*(wp+0.29)'" as="'wp*0.29'" ps="'2*(wp+0.29)'" nrd="'0.29/wp'" nrs="'0.29/wp'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=b}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=mid}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=vdd}
T {same width as MPA, the stack of two sets wp, 0.18 um long against leakage at ff 105 C} 60 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MPA L=lpmos W=wp nf=1 mult=1 ad="'wp*0.29'" pd="'2*(wp+0.29)'" as="'wp*0.29'" ps="'2*(wp+0.29)'" nrd="'0.29/wp'" nrs="'0.29/wp'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l5 lab=mid}
C {lab_pin.sym} -20 -100 0 0 {name=l6 lab=a}
C {lab_pin.sym} 20 -70 0 1 {name=l7 lab=y}
C {lab_pin.sym} 20 -100 0 1 {name=l8 lab=vdd}
T {next to the output, so the later input a finds mid already high} 60 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNA L=lnmos W=wn nf=1 mult=1 ad="'wn*0.29'" pd="'2*(wn+0.29)'" as="'wn*0.29'" ps="'2*(wn+0.29)'" nrd="'0.29/wn'" nrs="'0.29/wn'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l9 lab=y}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=a}
C {lab_pin.sym} 20 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MNB L=lnmos W=wn nf=1 mult=1 ad="'wn*0.29'" pd="'2*(wn+0.29)'" as="'wn*0.29'" ps="'2*(wn+0.29)'" nrd="'0.29/wn'" nrs="'0.29/wn'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l13 lab=y}
C {lab_pin.sym} 180 0 0 0 {name=l14 lab=b}
C {lab_pin.sym} 220 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 220 0 0 1 {name=l16 lab=vss}
T {parallel pull-downs, each alone carries the falling edge} 260 -10 0 0 0.2 0.2 {}
