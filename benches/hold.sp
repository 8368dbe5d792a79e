* hold leakage: every word written, then the macro idles with clk low
.include ../build/benches/hold_stimulus.spice
.param vdd=1.8

.include dut.spice

* The bench never reads, so the output latches keep the state of the operating point, which the
* solver picks. At ff, 1.98 V, 105 C the macro leaks 4.14 nA a bit with every dout at 0 and 3.42 nA
* with every dout at 1, so the latches start at 0.
* The latch nodes carry the extracted column's flat names (xol_qo), which a schematic run lacks.
.ic v(xdut.xcore.xcol0.xol_qo)=0 v(xdut.xcore.xcol1.xol_qo)=0 v(xdut.xcore.xcol2.xol_qo)=0 v(xdut.xcore.xcol3.xol_qo)=0
+ v(xdut.xcore.xcol4.xol_qo)=0 v(xdut.xcore.xcol5.xol_qo)=0 v(xdut.xcore.xcol6.xol_qo)=0 v(xdut.xcore.xcol7.xol_qo)=0
+ v(xdut.xcore.xcol8.xol_qo)=0 v(xdut.xcore.xcol9.xol_qo)=0 v(xdut.xcore.xcol10.xol_qo)=0 v(xdut.xcore.xcol11.xol_qo)=0
+ v(xdut.xcore.xcol12.xol_qo)=0 v(xdut.xcore.xcol13.xol_qo)=0 v(xdut.xcore.xcol14.xol_qo)=0 v(xdut.xcore.xcol15.xol_qo)=0

* 16 writes end at 330 ns; the current is taken once the idle macro has settled.
* Trap at the print step agrees with the tightest setting within 0.2% at ss, fs and ff.
.options method=trap reltol=1e-3
.tran 100p 600n
.meas tran idle_current avg i(vdd) from=500n to=600n
.meas tran leakage_per_bit param='-idle_current / 256 * 1e9'
.end
