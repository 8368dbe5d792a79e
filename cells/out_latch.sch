v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output latch, set and reset only while sae is high}
T {Every PMOS is 0.18 um long: at ff, 1.98 V, 105 C the 0.15 um ones leaked 0.8 uA a latch in idle} -300 -230 0 0 0.25 0.25 {} -300 -260 0 0 0.4 0.4 {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=s}
C {ipin.sym} -300 -170 0 0 {name=p2 lab=sb}
C {ipin.sym} -300 -140 0 0 {name=p3 lab=sae}
C {opin.sym} -300 -110 0 0 {name=p4 lab=dout}
C {iopin.sym} -300 -80 0 1 {name=p5 lab=vdd}
C {iopin.sym} -300 -50 0 1 {name=p6 lab=vss}
T {SENSE GATES, NOR OF s OR sb WITH saeb} 0 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MZEROP1 L=0.18 W=1.0 nf=1 mult=1 ad="'1.0*0.29'" pd="'2*(1.0+0.29)'" as="'1.0*0.29'" ps="'2*(1.0+0.29)'" nrd="'0.29/1.0'" nrs="'0.29/1.0'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l200 lab=zero_top}
C {lab_pin.sym} -20 0 0 0 {name=l201 lab=saeb}
C {lab_pin.sym} 20 -30 0 1 {name=l202 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l203 lab=vdd}
T {off while sae is low, so a slow s edge draws no crowbar current} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MZEROP2 L=0.18 W=1.0 nf=1 mult=1 ad="'1.0*0.29'" pd="'2*(1.0+0.29)'" as="'1.0*0.29'" ps="'2*(1.0+0.29)'" nrd="'0.29/1.0'" nrs="'0.29/1.0'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l204 lab=zero}
C {lab_pin.sym} -20 200 0 0 {name=l205 lab=s}
C {lab_pin.sym} 20 170 0 1 {name=l206 lab=zero_top}
C {lab_pin.sym} 20 200 0 1 {name=l207 lab=vdd}
T {trip near half rail for speed; above the sense latch's balance point, so a split within a few mV of the offset can assert set and reset together until the latch resolves} 60 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MZERON L=0.15 W=0.5 nf=1 mult=1 ad="'0.5*0.29'" pd="'2*(0.5+0.29)'" as="'0.5*0.29'" ps="'2*(0.5+0.29)'" nrd="'0.29/0.5'" nrs="'0.29/0.5'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l208 lab=zero}
C {lab_pin.sym} -20 400 0 0 {name=l209 lab=s}
C {lab_pin.sym} 20 430 0 1 {name=l210 lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l211 lab=vss}
T {pulls zero low while s is high} 60 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MZEROG L=0.15 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l212 lab=zero}
C {lab_pin.sym} -20 600 0 0 {name=l213 lab=saeb}
C {lab_pin.sym} 20 630 0 1 {name=l214 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l215 lab=vss}
T {holds zero low while sae is low} 60 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MONEP1 L=0.18 W=1.0 nf=1 mult=1 ad="'1.0*0.29'" pd="'2*(1.0+0.29)'" as="'1.0*0.29'" ps="'2*(1.0+0.29)'" nrd="'0.29/1.0'" nrs="'0.29/1.0'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l216 lab=one_top}
C {lab_pin.sym} 380 0 0 0 {name=l217 lab=saeb}
C {lab_pin.sym} 420 -30 0 1 {name=l218 lab=vdd}
C {lab_pin.sym} 420 0 0 1 {name=l219 lab=vdd}
T {mirror of MZEROP1, so s and sb see equal loads} 460 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=MONEP2 L=0.18 W=1.0 nf=1 mult=1 ad="'1.0*0.29'" pd="'2*(1.0+0.29)'" as="'1.0*0.29'" ps="'2*(1.0+0.29)'" nrd="'0.29/1.0'" nrs="'0.29/1.0'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 230 0 1 {name=l220 lab=one}
C {lab_pin.sym} 380 200 0 0 {name=l221 lab=sb}
C {lab_pin.sym} 420 170 0 1 {name=l222 lab=one_top}
C {lab_pin.sym} 420 200 0 1 {name=l223 lab=vdd}
T {mirror of MZEROP2} 460 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MONEN L=0.15 W=0.5 nf=1 mult=1 ad="'0.5*0.29'" pd="'2*(0.5+0.29)'" as="'0.5*0.29'" ps="'2*(0.5+0.29)'" nrd="'0.29/0.5'" nrs="'0.29/0.5'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l224 lab=one}
C {lab_pin.sym} 380 400 0 0 {name=l225 lab=sb}
C {lab_pin.sym} 420 430 0 1 {name=l226 lab=vss}
C {lab_pin.sym} 420 400 0 1 {name=l227 lab=vss}
T {mirror of MZERON} 460 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MONEG L=0.15 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l228 lab=one}
C {lab_pin.sym} 380 600 0 0 {name=l229 lab=saeb}
C {lab_pin.sym} 420 630 0 1 {name=l230 lab=vss}
C {lab_pin.sym} 420 600 0 1 {name=l231 lab=vss}
T {mirror of MZEROG} 460 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MSAEBP L=0.18 W=0.84 nf=1 mult=1 ad="'0.84*0.29'" pd="'2*(0.84+0.29)'" as="'0.84*0.29'" ps="'2*(0.84+0.29)'" nrd="'0.29/0.84'" nrs="'0.29/0.84'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 830 0 1 {name=l232 lab=saeb}
C {lab_pin.sym} -20 800 0 0 {name=l233 lab=sae}
C {lab_pin.sym} 20 770 0 1 {name=l234 lab=vdd}
C {lab_pin.sym} 20 800 0 1 {name=l235 lab=vdd}
T {local sae complement, four small gates} 60 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MSAEBN L=0.15 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l236 lab=saeb}
C {lab_pin.sym} -20 1000 0 0 {name=l237 lab=sae}
C {lab_pin.sym} 20 1030 0 1 {name=l238 lab=vss}
C {lab_pin.sym} 20 1000 0 1 {name=l239 lab=vss}
T {its fall opens the sense gates} 60 990 0 0 0.2 0.2 {}
T {SET AND RESET INVERTERS} 800 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MSETP2 L=0.18 W=0.84 nf=1 mult=1 ad="'0.84*0.29'" pd="'2*(0.84+0.29)'" as="'0.84*0.29'" ps="'2*(0.84+0.29)'" nrd="'0.29/0.84'" nrs="'0.29/0.84'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l22 lab=one}
C {lab_pin.sym} 1220 30 0 1 {name=l23 lab=set_b}
C {lab_pin.sym} 1220 0 0 1 {name=l24 lab=vdd}
T {rise is off the read path} 1260 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MSETN1 L=0.15 W=0.5 nf=1 mult=1 ad="'0.5*0.29'" pd="'2*(0.5+0.29)'" as="'0.5*0.29'" ps="'2*(0.5+0.29)'" nrd="'0.29/0.5'" nrs="'0.29/0.5'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l25 lab=set_b}
C {lab_pin.sym} 780 200 0 0 {name=l26 lab=one}
C {lab_pin.sym} 820 230 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 820 200 0 1 {name=l28 lab=vss}
T {one already carries sae through saeb, so set_b is its inverse and sae drives no gate here} 860 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MRESETP2 L=0.18 W=0.84 nf=1 mult=1 ad="'0.84*0.29'" pd="'2*(0.84+0.29)'" as="'0.84*0.29'" ps="'2*(0.84+0.29)'" nrd="'0.29/0.84'" nrs="'0.29/0.84'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1980 0 0 0 {name=l38 lab=zero}
C {lab_pin.sym} 2020 30 0 1 {name=l39 lab=reset_b}
C {lab_pin.sym} 2020 0 0 1 {name=l40 lab=vdd}
T {mirror of MSETP2} 2060 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=MRESETN1 L=0.15 W=0.5 nf=1 mult=1 ad="'0.5*0.29'" pd="'2*(0.5+0.29)'" as="'0.5*0.29'" ps="'2*(0.5+0.29)'" nrd="'0.29/0.5'" nrs="'0.29/0.5'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 170 0 1 {name=l41 lab=reset_b}
C {lab_pin.sym} 1580 200 0 0 {name=l42 lab=zero}
C {lab_pin.sym} 1620 230 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1620 200 0 1 {name=l44 lab=vss}
T {mirror of MSETN1} 1660 190 0 0 0.2 0.2 {}
T {SR LATCH} 2400 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=MQOP1 L=0.18 W=1.0 nf=1 mult=1 ad="'1.0*0.29'" pd="'2*(1.0+0.29)'" as="'1.0*0.29'" ps="'2*(1.0+0.29)'" nrd="'0.29/1.0'" nrs="'0.29/1.0'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 2380 0 0 0 {name=l50 lab=set_b}
C {lab_pin.sym} 2420 30 0 1 {name=l51 lab=qo}
C {lab_pin.sym} 2420 0 0 1 {name=l52 lab=vdd}
T {sets qo on the read-1 path; 1.0 um settles qo well before sae can fall} 2460 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 0 0 0 {name=MQOP2 L=0.18 W=1.0 nf=1 mult=1 ad="'1.0*0.29'" pd="'2*(1.0+0.29)'" as="'1.0*0.29'" ps="'2*(1.0+0.29)'" nrd="'0.29/1.0'" nrs="'0.29/1.0'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 2780 0 0 0 {name=l54 lab=qob}
C {lab_pin.sym} 2820 30 0 1 {name=l55 lab=qo}
C {lab_pin.sym} 2820 0 0 1 {name=l56 lab=vdd}
T {feedback, same as MQOP1 so the latch is symmetric} 2860 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 200 0 0 {name=MQON1 L=0.15 W=0.5 nf=1 mult=1 ad="'0.5*0.29'" pd="'2*(0.5+0.29)'" as="'0.5*0.29'" ps="'2*(0.5+0.29)'" nrd="'0.29/0.5'" nrs="'0.29/0.5'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 170 0 1 {name=l57 lab=qo}
C {lab_pin.sym} 2380 200 0 0 {name=l58 lab=qob}
C {lab_pin.sym} 2420 230 0 1 {name=l59 lab=qo_stack}
C {lab_pin.sym} 2420 200 0 1 {name=l60 lab=vss}
T {qob arrives last on a reset, so it drives the top of the stack} 2460 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 400 0 0 {name=MQON2 L=0.15 W=0.5 nf=1 mult=1 ad="'0.5*0.29'" pd="'2*(0.5+0.29)'" as="'0.5*0.29'" ps="'2*(0.5+0.29)'" nrd="'0.29/0.5'" nrs="'0.29/0.5'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 370 0 1 {name=l61 lab=qo_stack}
C {lab_pin.sym} 2380 400 0 0 {name=l62 lab=set_b}
C {lab_pin.sym} 2420 430 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 2420 400 0 1 {name=l64 lab=vss}
T {same width as MQON1} 2460 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 0 0 0 {name=MQOBP1 L=0.18 W=1.0 nf=1 mult=1 ad="'1.0*0.29'" pd="'2*(1.0+0.29)'" as="'1.0*0.29'" ps="'2*(1.0+0.29)'" nrd="'0.29/1.0'" nrs="'0.29/1.0'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 -30 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 3180 0 0 0 {name=l66 lab=reset_b}
C {lab_pin.sym} 3220 30 0 1 {name=l67 lab=qob}
C {lab_pin.sym} 3220 0 0 1 {name=l68 lab=vdd}
T {mirror of MQOP1} 3260 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 0 0 0 {name=MQOBP2 L=0.18 W=1.0 nf=1 mult=1 ad="'1.0*0.29'" pd="'2*(1.0+0.29)'" as="'1.0*0.29'" ps="'2*(1.0+0.29)'" nrd="'0.29/1.0'" nrs="'0.29/1.0'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 -30 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 3580 0 0 0 {name=l70 lab=qo}
C {lab_pin.sym} 3620 30 0 1 {name=l71 lab=qob}
C {lab_pin.sym} 3620 0 0 1 {name=l72 lab=vdd}
T {mirror of MQOP2} 3660 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 200 0 0 {name=MQOBN1 L=0.15 W=0.5 nf=1 mult=1 ad="'0.5*0.29'" pd="'2*(0.5+0.29)'" as="'0.5*0.29'" ps="'2*(0.5+0.29)'" nrd="'0.29/0.5'" nrs="'0.29/0.5'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 170 0 1 {name=l73 lab=qob}
C {lab_pin.sym} 3180 200 0 0 {name=l74 lab=qo}
C {lab_pin.sym} 3220 230 0 1 {name=l75 lab=qob_stack}
C {lab_pin.sym} 3220 200 0 1 {name=l76 lab=vss}
T {mirror of MQON1} 3260 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 400 0 0 {name=MQOBN2 L=0.15 W=0.5 nf=1 mult=1 ad="'0.5*0.29'" pd="'2*(0.5+0.29)'" as="'0.5*0.29'" ps="'2*(0.5+0.29)'" nrd="'0.29/0.5'" nrs="'0.29/0.5'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 370 0 1 {name=l77 lab=qob_stack}
C {lab_pin.sym} 3180 400 0 0 {name=l78 lab=reset_b}
C {lab_pin.sym} 3220 430 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 3220 400 0 1 {name=l80 lab=vss}
T {mirror of MQON2} 3260 390 0 0 0.2 0.2 {}
T {OUTPUT GATE} 4000 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 0 0 0 {name=MOUTP1 L=0.18 W=1.0 nf=1 mult=1 ad="'1.0*0.29'" pd="'2*(1.0+0.29)'" as="'1.0*0.29'" ps="'2*(1.0+0.29)'" nrd="'0.29/1.0'" nrs="'0.29/1.0'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 -30 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 3980 0 0 0 {name=l82 lab=qob}
C {lab_pin.sym} 4020 30 0 1 {name=l83 lab=dout}
C {lab_pin.sym} 4020 0 0 1 {name=l84 lab=vdd}
T {dout = NAND(set_b, qob) equals qo whenever set_b is released; 1.0 um for the 10 fF load} 4060 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4400 0 0 0 {name=MOUTP2 L=0.18 W=1.0 nf=1 mult=1 ad="'1.0*0.29'" pd="'2*(1.0+0.29)'" as="'1.0*0.29'" ps="'2*(1.0+0.29)'" nrd="'0.29/1.0'" nrs="'0.29/1.0'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 -30 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 4380 0 0 0 {name=l86 lab=set_b}
C {lab_pin.sym} 4420 30 0 1 {name=l87 lab=dout}
C {lab_pin.sym} 4420 0 0 1 {name=l88 lab=vdd}
T {raises dout straight from set_b, two stages before qob falls, to meet 0.4 ns at ss} 4460 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 200 0 0 {name=MOUTN1 L=0.15 W=1.0 nf=1 mult=1 ad="'1.0*0.29'" pd="'2*(1.0+0.29)'" as="'1.0*0.29'" ps="'2*(1.0+0.29)'" nrd="'0.29/1.0'" nrs="'0.29/1.0'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 170 0 1 {name=l89 lab=dout}
C {lab_pin.sym} 3980 200 0 0 {name=l90 lab=qob}
C {lab_pin.sym} 4020 230 0 1 {name=l91 lab=out_stack}
C {lab_pin.sym} 4020 200 0 1 {name=l92 lab=vss}
T {qob arrives last on a read of 0, so it is at the output} 4060 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 400 0 0 {name=MOUTN2 L=0.15 W=1.0 nf=1 mult=1 ad="'1.0*0.29'" pd="'2*(1.0+0.29)'" as="'1.0*0.29'" ps="'2*(1.0+0.29)'" nrd="'0.29/1.0'" nrs="'0.29/1.0'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 370 0 1 {name=l93 lab=out_stack}
C {lab_pin.sym} 3980 400 0 0 {name=l94 lab=set_b}
C {lab_pin.sym} 4020 430 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 4020 400 0 1 {name=l96 lab=vss}
T {stack of two at twice the width of one pull-up branch, for equal edges} 4060 390 0 0 0.2 0.2 {}
