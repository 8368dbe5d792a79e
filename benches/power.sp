* supply power: alternating write and read at 50 MHz, one supply per block
.include ../build/benches/power_stimulus.spice
.param vdd=1.8

.include ../spice/zamline.spice
vlatch vdd_latch 0 {vdd}
vcontrol vdd_control 0 {vdd}
vsense vdd_sense 0 {vdd}
vdecoder vdd_decoder 0 {vdd}
vcolumn vdd_column 0 {vdd}
xdut clk we a0 a1 a2 a3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ vdd_latch vdd_control vdd_sense vdd_decoder vdd_column 0 zamline_core

* DOUT LOADS
cdout0 dout0 0 10f
cdout1 dout1 0 10f
cdout2 dout2 0 10f
cdout3 dout3 0 10f
cdout4 dout4 0 10f
cdout5 dout5 0 10f
cdout6 dout6 0 10f
cdout7 dout7 0 10f
cdout8 dout8 0 10f
cdout9 dout9 0 10f
cdout10 dout10 0 10f
cdout11 dout11 0 10f
cdout12 dout12 0 10f
cdout13 dout13 0 10f
cdout14 dout14 0 10f
cdout15 dout15 0 10f

* Trap at reltol 1e-4 agrees with the tightest setting within 0.3% at ss, fs and tt. At the
* default reltol power read 0.7% low at tt, where the row's margin is under 2%.
.options method=trap reltol=1e-4
.tran 100p 245n

* Four warm-up cycles, then eight cycles of write and read.
.meas tran latch_current avg i(vlatch) from=80n to=240n
.meas tran control_current avg i(vcontrol) from=80n to=240n
.meas tran sense_current avg i(vsense) from=80n to=240n
.meas tran decoder_current avg i(vdecoder) from=80n to=240n
.meas tran column_current avg i(vcolumn) from=80n to=240n

* FIGURES
.meas tran latch_power param='-latch_current * vdd * 1e6'
.meas tran control_power param='-control_current * vdd * 1e6'
.meas tran sense_power param='-sense_current * vdd * 1e6'
.meas tran decoder_power param='-decoder_current * vdd * 1e6'
.meas tran column_power param='-column_current * vdd * 1e6'
.meas tran supply_power param='latch_power + control_power + sense_power + decoder_power + column_power'
.end
