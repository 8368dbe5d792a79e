* supply power: alternating write and read at 50 MHz
.include ../build/benches/power_stimulus.spice
.param vdd=1.8

.include dut.spice

.tran 100p 210n

* Two warm-up cycles, then eight cycles of write and read.
.meas tran supply_current avg i(vdd) from=50n to=210n
.meas tran supply_power param='-supply_current * vdd * 1e6'
.end
