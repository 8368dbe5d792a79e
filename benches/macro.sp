* whole macro: checkerboard and its inverse written and read at 50 MHz
.include ../build/benches/macro_stimulus.spice
.param vdd=1.8

.include dut.spice

* Output latches start at the inverse of the first read (0xAAAA), so a read that never fires is an error.
* The latch nodes carry the extracted column's flat names (xol_qo), which a schematic run lacks.
.ic v(xdut.xcore.xcol0.xol_qob)=0 v(xdut.xcore.xcol1.xol_qo)=0 v(xdut.xcore.xcol2.xol_qob)=0 v(xdut.xcore.xcol3.xol_qo)=0
+ v(xdut.xcore.xcol4.xol_qob)=0 v(xdut.xcore.xcol5.xol_qo)=0 v(xdut.xcore.xcol6.xol_qob)=0 v(xdut.xcore.xcol7.xol_qo)=0
+ v(xdut.xcore.xcol8.xol_qob)=0 v(xdut.xcore.xcol9.xol_qo)=0 v(xdut.xcore.xcol10.xol_qob)=0 v(xdut.xcore.xcol11.xol_qo)=0
+ v(xdut.xcore.xcol12.xol_qob)=0 v(xdut.xcore.xcol13.xol_qo)=0 v(xdut.xcore.xcol14.xol_qob)=0 v(xdut.xcore.xcol15.xol_qo)=0

* Bit errors are the same at the tightest setting, so the bench keeps ngspice's default step control.
.options method=trap reltol=1e-3
.tran 100p 1290n
.save v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
+ v(xdut.xcore.wl0_15) v(xdut.xcore.wl1_15) v(xdut.xcore.wl2_15) v(xdut.xcore.wl3_15) v(xdut.xcore.wl4_15) v(xdut.xcore.wl5_15) v(xdut.xcore.wl6_15) v(xdut.xcore.wl7_15)
+ v(xdut.xcore.wl8_15) v(xdut.xcore.wl9_15) v(xdut.xcore.wl10_15) v(xdut.xcore.wl11_15) v(xdut.xcore.wl12_15) v(xdut.xcore.wl13_15) v(xdut.xcore.wl14_15) v(xdut.xcore.wl15_15)
+ v(xdut.xcore.wen) v(xdut.xcore.len) v(xdut.xcore.lenb)

.control
run
wrdata dout.txt v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
let wlfar = v(xdut.xcore.wl0_15)
let wlfar = (wlfar + v(xdut.xcore.wl1_15) + abs(wlfar - v(xdut.xcore.wl1_15))) / 2
let wlfar = (wlfar + v(xdut.xcore.wl2_15) + abs(wlfar - v(xdut.xcore.wl2_15))) / 2
let wlfar = (wlfar + v(xdut.xcore.wl3_15) + abs(wlfar - v(xdut.xcore.wl3_15))) / 2
let wlfar = (wlfar + v(xdut.xcore.wl4_15) + abs(wlfar - v(xdut.xcore.wl4_15))) / 2
let wlfar = (wlfar + v(xdut.xcore.wl5_15) + abs(wlfar - v(xdut.xcore.wl5_15))) / 2
let wlfar = (wlfar + v(xdut.xcore.wl6_15) + abs(wlfar - v(xdut.xcore.wl6_15))) / 2
let wlfar = (wlfar + v(xdut.xcore.wl7_15) + abs(wlfar - v(xdut.xcore.wl7_15))) / 2
let wlfar = (wlfar + v(xdut.xcore.wl8_15) + abs(wlfar - v(xdut.xcore.wl8_15))) / 2
let wlfar = (wlfar + v(xdut.xcore.wl9_15) + abs(wlfar - v(xdut.xcore.wl9_15))) / 2
let wlfar = (wlfar + v(xdut.xcore.wl10_15) + abs(wlfar - v(xdut.xcore.wl10_15))) / 2
let wlfar = (wlfar + v(xdut.xcore.wl11_15) + abs(wlfar - v(xdut.xcore.wl11_15))) / 2
let wlfar = (wlfar + v(xdut.xcore.wl12_15) + abs(wlfar - v(xdut.xcore.wl12_15))) / 2
let wlfar = (wlfar + v(xdut.xcore.wl13_15) + abs(wlfar - v(xdut.xcore.wl13_15))) / 2
let wlfar = (wlfar + v(xdut.xcore.wl14_15) + abs(wlfar - v(xdut.xcore.wl14_15))) / 2
let wlfar = (wlfar + v(xdut.xcore.wl15_15) + abs(wlfar - v(xdut.xcore.wl15_15))) / 2
wrdata margin.txt wlfar v(xdut.xcore.wen) v(xdut.xcore.len) v(xdut.xcore.lenb)
.endc
.end
