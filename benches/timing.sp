* setup and hold: inputs valid only from 2 ns before to 1 ns after each rising edge
.include ../build/benches/timing_stimulus.spice
.param vdd=1.8

.include dut.spice

* Output latches start at the inverse of the first read, 0xC3A5.
* The latch nodes carry the extracted column's flat names (xol_qo), which a schematic run lacks.
.ic v(xdut.xcore.xcol0.xol_qob)=0 v(xdut.xcore.xcol1.xol_qo)=0 v(xdut.xcore.xcol2.xol_qob)=0 v(xdut.xcore.xcol3.xol_qo)=0
+ v(xdut.xcore.xcol4.xol_qo)=0 v(xdut.xcore.xcol5.xol_qob)=0 v(xdut.xcore.xcol6.xol_qo)=0 v(xdut.xcore.xcol7.xol_qob)=0
+ v(xdut.xcore.xcol8.xol_qob)=0 v(xdut.xcore.xcol9.xol_qob)=0 v(xdut.xcore.xcol10.xol_qo)=0 v(xdut.xcore.xcol11.xol_qo)=0
+ v(xdut.xcore.xcol12.xol_qo)=0 v(xdut.xcore.xcol13.xol_qo)=0 v(xdut.xcore.xcol14.xol_qob)=0 v(xdut.xcore.xcol15.xol_qob)=0

* Gear at a 50 ps step keeps the latch margin within 2% of the tightest setting at ss and fs,
* where trap at the print step read it 43 ps low.
.options method=gear
.tran 100p 245n 0 50p
.save v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
+ v(xdut.xcore.wl0_15) v(xdut.xcore.wl15_15) v(xdut.xcore.wl5_15) v(xdut.xcore.wl10_15) v(xdut.xcore.wl6_15) v(xdut.xcore.wl9_15)
+ v(xdut.xcore.wen) v(xdut.xcore.len) v(xdut.xcore.lenb) v(xdut.xcore.pre_b)

.control
run
wrdata dout.txt v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
let wlfar = v(xdut.xcore.wl0_15)
let wlfar = (wlfar + v(xdut.xcore.wl15_15) + abs(wlfar - v(xdut.xcore.wl15_15))) / 2
let wlfar = (wlfar + v(xdut.xcore.wl5_15) + abs(wlfar - v(xdut.xcore.wl5_15))) / 2
let wlfar = (wlfar + v(xdut.xcore.wl10_15) + abs(wlfar - v(xdut.xcore.wl10_15))) / 2
let wlfar = (wlfar + v(xdut.xcore.wl6_15) + abs(wlfar - v(xdut.xcore.wl6_15))) / 2
let wlfar = (wlfar + v(xdut.xcore.wl9_15) + abs(wlfar - v(xdut.xcore.wl9_15))) / 2
wrdata margin.txt wlfar v(xdut.xcore.wen) v(xdut.xcore.len) v(xdut.xcore.lenb)
wrdata write_enable.txt wlfar v(xdut.xcore.wen) v(xdut.xcore.pre_b)
.endc
.end
