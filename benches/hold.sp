* hold leakage: every word written, then the macro idles with clk low
.include ../build/benches/hold_stimulus.spice
.param vdd=1.8

.include dut.spice

* 16 writes end at 330 ns; the current is taken once the idle macro has settled.
* Trap at the print step agrees with the tightest setting within 0.2% at ss and fs.
.options method=trap reltol=1e-3
.tran 100p 600n
.meas tran idle_current avg i(vdd) from=500n to=600n
.meas tran leakage_per_bit param='-idle_current / 256 * 1e9'
.end
