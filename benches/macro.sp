* whole macro: checkerboard and its inverse written and read at 50 MHz
.include ../build/benches/macro_stimulus.spice
.param vdd=1.8

.include dut.spice

* Output latches start at the inverse of the first read (0xAAAA), so a read that never fires is an error.
.ic v(xdut.xcol0.xol.qob)=0 v(xdut.xcol1.xol.qo)=0 v(xdut.xcol2.xol.qob)=0 v(xdut.xcol3.xol.qo)=0
+ v(xdut.xcol4.xol.qob)=0 v(xdut.xcol5.xol.qo)=0 v(xdut.xcol6.xol.qob)=0 v(xdut.xcol7.xol.qo)=0
+ v(xdut.xcol8.xol.qob)=0 v(xdut.xcol9.xol.qo)=0 v(xdut.xcol10.xol.qob)=0 v(xdut.xcol11.xol.qo)=0
+ v(xdut.xcol12.xol.qob)=0 v(xdut.xcol13.xol.qo)=0 v(xdut.xcol14.xol.qob)=0 v(xdut.xcol15.xol.qo)=0

.tran 100p 1290n
.save v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
+ v(xdut.wl0) v(xdut.wl1) v(xdut.wl2) v(xdut.wl3) v(xdut.wl4) v(xdut.wl5) v(xdut.wl6) v(xdut.wl7)
+ v(xdut.wl8) v(xdut.wl9) v(xdut.wl10) v(xdut.wl11) v(xdut.wl12) v(xdut.wl13) v(xdut.wl14) v(xdut.wl15)
+ v(xdut.wen) v(xdut.len)

.control
run
wrdata dout.txt v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
let wlfar = v(xdut.wl0)
let wlfar = (wlfar + v(xdut.wl1) + abs(wlfar - v(xdut.wl1))) / 2
let wlfar = (wlfar + v(xdut.wl2) + abs(wlfar - v(xdut.wl2))) / 2
let wlfar = (wlfar + v(xdut.wl3) + abs(wlfar - v(xdut.wl3))) / 2
let wlfar = (wlfar + v(xdut.wl4) + abs(wlfar - v(xdut.wl4))) / 2
let wlfar = (wlfar + v(xdut.wl5) + abs(wlfar - v(xdut.wl5))) / 2
let wlfar = (wlfar + v(xdut.wl6) + abs(wlfar - v(xdut.wl6))) / 2
let wlfar = (wlfar + v(xdut.wl7) + abs(wlfar - v(xdut.wl7))) / 2
let wlfar = (wlfar + v(xdut.wl8) + abs(wlfar - v(xdut.wl8))) / 2
let wlfar = (wlfar + v(xdut.wl9) + abs(wlfar - v(xdut.wl9))) / 2
let wlfar = (wlfar + v(xdut.wl10) + abs(wlfar - v(xdut.wl10))) / 2
let wlfar = (wlfar + v(xdut.wl11) + abs(wlfar - v(xdut.wl11))) / 2
let wlfar = (wlfar + v(xdut.wl12) + abs(wlfar - v(xdut.wl12))) / 2
let wlfar = (wlfar + v(xdut.wl13) + abs(wlfar - v(xdut.wl13))) / 2
let wlfar = (wlfar + v(xdut.wl14) + abs(wlfar - v(xdut.wl14))) / 2
let wlfar = (wlfar + v(xdut.wl15) + abs(wlfar - v(xdut.wl15))) / 2
wrdata margin.txt wlfar v(xdut.wen) v(xdut.len)
.endc
.end
