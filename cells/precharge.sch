v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Precharge and equalize, on while pre_b is low} -300 -260 0 0 0.4 0.4 {}
C {iopin.sym} -300 -200 0 1 {name=p1 lab=bl}
C {iopin.sym} -300 -170 0 1 {name=p2 lab=blb}
C {ipin.sym} -300 -140 0 0 {name=p3 lab=pre_b}
C {iopin.sym} -300 -110 0 1 {name=p4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPREL L=0.15 W=0.5 nf=1 mult=1 ad="'0.5*0.29'" pd="'2*(0.5+0.29)'" as="'0.5*0.29'" ps="'2*(0.5+0.29)'" nrd="'0.29/0.5'" nrs="'0.29/0.5'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pre_b}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=bl}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {0.5 um: small drain and pre_b load for power; at 0.84 um a full swing of 32 fF recovered in 1.5 ns at ss, against a 5 ns budget} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MPRER L=0.15 W=0.5 nf=1 mult=1 ad="'0.5*0.29'" pd="'2*(0.5+0.29)'" as="'0.5*0.29'" ps="'2*(0.5+0.29)'" nrd="'0.29/0.5'" nrs="'0.29/0.5'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=pre_b}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=blb}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=vdd}
T {same as MPREL, so both lines recover alike} 60 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MEQ L=0.15 W=0.5 nf=1 mult=1 ad="'0.5*0.29'" pd="'2*(0.5+0.29)'" as="'0.5*0.29'" ps="'2*(0.5+0.29)'" nrd="'0.29/0.5'" nrs="'0.29/0.5'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l9 lab=bl}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=pre_b}
C {lab_pin.sym} 20 430 0 1 {name=l11 lab=blb}
C {lab_pin.sym} 20 400 0 1 {name=l12 lab=vdd}
T {shares charge between the lines while they recover, so no split is left at the next word line} 60 390 0 0 0.2 0.2 {}
