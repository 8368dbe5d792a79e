v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {6T bitcell, q on the bl side} -300 -260 0 0 0.4 0.4 {}
C {iopin.sym} -300 -200 0 1 {name=p1 lab=bl}
C {iopin.sym} -300 -170 0 1 {name=p2 lab=blb}
C {ipin.sym} -300 -140 0 0 {name=p3 lab=wl}
C {iopin.sym} -300 -110 0 1 {name=p4 lab=q}
C {iopin.sym} -300 -80 0 1 {name=p5 lab=qb}
C {iopin.sym} -300 -50 0 1 {name=p6 lab=vdd}
C {iopin.sym} -300 -20 0 1 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MPU1 L=lpu W=wpu nf=1 mult=1 ad="'wpu*0.29'" pd="'2*(wpu+0.29)'" as="'wpu*0.29'" ps="'2*(wpu+0.29)'" nrd="'0.29/wpu'" nrs="'0.29/wpu'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=qb}
C {lab_pin.sym} 20 -70 0 1 {name=l3 lab=q}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=vdd}
T {0.42/0.18: weakest device, so a write wins; 0.18 um cuts its leakage at ff 105 C from 8 to 1.7 nA} 60 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MPD1 L=lpd W=wpd nf=1 mult=1 ad="'wpd*0.29'" pd="'2*(wpd+0.29)'" as="'wpd*0.29'" ps="'2*(wpd+0.29)'" nrd="'0.29/wpd'" nrs="'0.29/wpd'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l5 lab=q}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=qb}
C {lab_pin.sym} 20 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=vss}
T {strongest device, holds the read bump low} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MAX1 L=lax W=wax nf=1 mult=1 ad="'wax*0.29'" pd="'2*(wax+0.29)'" as="'wax*0.29'" ps="'2*(wax+0.29)'" nrd="'0.29/wax'" nrs="'0.29/wax'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l9 lab=bl}
C {lab_pin.sym} -20 100 0 0 {name=l10 lab=wl}
C {lab_pin.sym} 20 130 0 1 {name=l11 lab=q}
C {lab_pin.sym} 20 100 0 1 {name=l12 lab=vss}
T {0.5/0.20: window search, the longer channel buys write margin under mismatch} 60 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 0 {name=MPU2 L=lpu W=wpu nf=1 mult=1 ad="'wpu*0.29'" pd="'2*(wpu+0.29)'" as="'wpu*0.29'" ps="'2*(wpu+0.29)'" nrd="'0.29/wpu'" nrs="'0.29/wpu'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -130 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 380 -100 0 0 {name=l14 lab=q}
C {lab_pin.sym} 420 -70 0 1 {name=l15 lab=qb}
C {lab_pin.sym} 420 -100 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MPD2 L=lpd W=wpd nf=1 mult=1 ad="'wpd*0.29'" pd="'2*(wpd+0.29)'" as="'wpd*0.29'" ps="'2*(wpd+0.29)'" nrd="'0.29/wpd'" nrs="'0.29/wpd'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l17 lab=qb}
C {lab_pin.sym} 380 0 0 0 {name=l18 lab=q}
C {lab_pin.sym} 420 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=MAX2 L=lax W=wax nf=1 mult=1 ad="'wax*0.29'" pd="'2*(wax+0.29)'" as="'wax*0.29'" ps="'2*(wax+0.29)'" nrd="'0.29/wax'" nrs="'0.29/wax'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=l21 lab=blb}
C {lab_pin.sym} 380 100 0 0 {name=l22 lab=wl}
C {lab_pin.sym} 420 130 0 1 {name=l23 lab=qb}
C {lab_pin.sym} 420 100 0 1 {name=l24 lab=vss}
