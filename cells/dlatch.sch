v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Transmission-gate D latch, transparent while en = 1} -300 -260 0 0 0.4 0.4 {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=d}
C {ipin.sym} -300 -170 0 0 {name=p2 lab=en}
C {ipin.sym} -300 -140 0 0 {name=p3 lab=enb}
C {opin.sym} -300 -110 0 0 {name=p4 lab=q}
C {opin.sym} -300 -80 0 0 {name=p5 lab=qb}
C {iopin.sym} -300 -50 0 1 {name=p6 lab=vdd}
C {iopin.sym} -300 -20 0 1 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MPI L=0.18 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l1 lab=d}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=enb}
C {lab_pin.sym} 20 -70 0 1 {name=l3 lab=store}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNI L=0.15 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l5 lab=d}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=en}
C {lab_pin.sym} 20 30 0 1 {name=l7 lab=store}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=vss}
T {input gate at minimum width, it has a whole precharge phase to pass d} 60 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=MP1 L=0.18 W=1.26 nf=1 mult=1 ad="'1.26*0.29'" pd="'2*(1.26+0.29)'" as="'1.26*0.29'" ps="'2*(1.26+0.29)'" nrd="'0.29/1.26'" nrs="'0.29/1.26'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -130 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 280 -100 0 0 {name=l10 lab=store}
C {lab_pin.sym} 320 -70 0 1 {name=l11 lab=qb}
C {lab_pin.sym} 320 -100 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MN1 L=0.15 W=0.64 nf=1 mult=1 ad="'0.64*0.29'" pd="'2*(0.64+0.29)'" as="'0.64*0.29'" ps="'2*(0.64+0.29)'" nrd="'0.29/0.64'" nrs="'0.29/0.64'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l13 lab=qb}
C {lab_pin.sym} 280 0 0 0 {name=l14 lab=store}
C {lab_pin.sym} 320 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 320 0 0 1 {name=l16 lab=vss}
T {drives qb out to two predecoder gates or one write-driver gate, PMOS at 0.18 um because a 0.15 um one leaks 5 to 200 times more at ff 105 C} 360 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=MP2 L=0.18 W=1.26 nf=1 mult=1 ad="'1.26*0.29'" pd="'2*(1.26+0.29)'" as="'1.26*0.29'" ps="'2*(1.26+0.29)'" nrd="'0.29/1.26'" nrs="'0.29/1.26'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -130 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 580 -100 0 0 {name=l18 lab=qb}
C {lab_pin.sym} 620 -70 0 1 {name=l19 lab=q}
C {lab_pin.sym} 620 -100 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MN2 L=0.15 W=0.64 nf=1 mult=1 ad="'0.64*0.29'" pd="'2*(0.64+0.29)'" as="'0.64*0.29'" ps="'2*(0.64+0.29)'" nrd="'0.29/0.64'" nrs="'0.29/0.64'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l21 lab=q}
C {lab_pin.sym} 580 0 0 0 {name=l22 lab=qb}
C {lab_pin.sym} 620 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=l24 lab=vss}
T {same drive as the qb inverter, q carries the same loads} 660 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MNF L=0.15 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l25 lab=q}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=enb}
C {lab_pin.sym} 20 230 0 1 {name=l27 lab=store}
C {lab_pin.sym} 20 200 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MPF L=0.18 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l29 lab=q}
C {lab_pin.sym} -20 300 0 0 {name=l30 lab=en}
C {lab_pin.sym} 20 330 0 1 {name=l31 lab=store}
C {lab_pin.sym} 20 300 0 1 {name=l32 lab=vdd}
T {feedback gate, off while transparent, so it never fights d} 60 240 0 0 0.2 0.2 {}
