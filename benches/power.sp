* supply power: alternating write and read at 50 MHz, one supply per block
.include ../build/benches/power_stimulus.spice
.param vdd=1.8

.include ../spice/zamline.spice
vlatch vdd_latch 0 {vdd}
vcontrol vdd_control 0 {vdd}
vchain vdd_chain 0 {vdd}
vdecoder vdd_decoder 0 {vdd}
varray vdd_array 0 {vdd}
vsense vdd_sense 0 {vdd}
xdut clk we a0 a1 a2 a3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ vdd_latch vdd_control vdd_chain vdd_decoder vdd_array vdd_sense 0 zamline_core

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
.tran 100p 250n

* Four warm-up cycles, then eight of write and read. A cycle runs from its rising clock edge
* to the next, so it carries its own precharge.
* block       supply
* latch       input latches
* control     control
* chain       sense-enable delay, sae and iso drivers
* decoder     decoder
* array       cells and precharge of the 16 columns
* sense       sense amplifiers and output latches of the 16 columns

* AVERAGE CURRENTS
.meas tran latch_current avg i(vlatch) from=90n to=250n
.meas tran control_current avg i(vcontrol) from=90n to=250n
.meas tran chain_current avg i(vchain) from=90n to=250n
.meas tran decoder_current avg i(vdecoder) from=90n to=250n
.meas tran array_current avg i(varray) from=90n to=250n
.meas tran sense_current avg i(vsense) from=90n to=250n

* CHARGE OVER THE WRITE AND THE READ CYCLES
.meas tran latch_write0 integ i(vlatch) from=90n to=110n
.meas tran latch_write1 integ i(vlatch) from=130n to=150n
.meas tran latch_write2 integ i(vlatch) from=170n to=190n
.meas tran latch_write3 integ i(vlatch) from=210n to=230n
.meas tran latch_read0 integ i(vlatch) from=110n to=130n
.meas tran latch_read1 integ i(vlatch) from=150n to=170n
.meas tran latch_read2 integ i(vlatch) from=190n to=210n
.meas tran latch_read3 integ i(vlatch) from=230n to=250n
.meas tran control_write0 integ i(vcontrol) from=90n to=110n
.meas tran control_write1 integ i(vcontrol) from=130n to=150n
.meas tran control_write2 integ i(vcontrol) from=170n to=190n
.meas tran control_write3 integ i(vcontrol) from=210n to=230n
.meas tran control_read0 integ i(vcontrol) from=110n to=130n
.meas tran control_read1 integ i(vcontrol) from=150n to=170n
.meas tran control_read2 integ i(vcontrol) from=190n to=210n
.meas tran control_read3 integ i(vcontrol) from=230n to=250n
.meas tran chain_write0 integ i(vchain) from=90n to=110n
.meas tran chain_write1 integ i(vchain) from=130n to=150n
.meas tran chain_write2 integ i(vchain) from=170n to=190n
.meas tran chain_write3 integ i(vchain) from=210n to=230n
.meas tran chain_read0 integ i(vchain) from=110n to=130n
.meas tran chain_read1 integ i(vchain) from=150n to=170n
.meas tran chain_read2 integ i(vchain) from=190n to=210n
.meas tran chain_read3 integ i(vchain) from=230n to=250n
.meas tran decoder_write0 integ i(vdecoder) from=90n to=110n
.meas tran decoder_write1 integ i(vdecoder) from=130n to=150n
.meas tran decoder_write2 integ i(vdecoder) from=170n to=190n
.meas tran decoder_write3 integ i(vdecoder) from=210n to=230n
.meas tran decoder_read0 integ i(vdecoder) from=110n to=130n
.meas tran decoder_read1 integ i(vdecoder) from=150n to=170n
.meas tran decoder_read2 integ i(vdecoder) from=190n to=210n
.meas tran decoder_read3 integ i(vdecoder) from=230n to=250n
.meas tran array_write0 integ i(varray) from=90n to=110n
.meas tran array_write1 integ i(varray) from=130n to=150n
.meas tran array_write2 integ i(varray) from=170n to=190n
.meas tran array_write3 integ i(varray) from=210n to=230n
.meas tran array_read0 integ i(varray) from=110n to=130n
.meas tran array_read1 integ i(varray) from=150n to=170n
.meas tran array_read2 integ i(varray) from=190n to=210n
.meas tran array_read3 integ i(varray) from=230n to=250n
.meas tran sense_write0 integ i(vsense) from=90n to=110n
.meas tran sense_write1 integ i(vsense) from=130n to=150n
.meas tran sense_write2 integ i(vsense) from=170n to=190n
.meas tran sense_write3 integ i(vsense) from=210n to=230n
.meas tran sense_read0 integ i(vsense) from=110n to=130n
.meas tran sense_read1 integ i(vsense) from=150n to=170n
.meas tran sense_read2 integ i(vsense) from=190n to=210n
.meas tran sense_read3 integ i(vsense) from=230n to=250n

* FIGURES
* Power in uW, energy per write and per read in pJ.
.meas tran latch_power param='-latch_current * vdd * 1e6'
.meas tran control_power param='-control_current * vdd * 1e6'
.meas tran chain_power param='-chain_current * vdd * 1e6'
.meas tran decoder_power param='-decoder_current * vdd * 1e6'
.meas tran array_power param='-array_current * vdd * 1e6'
.meas tran sense_power param='-sense_current * vdd * 1e6'
.meas tran supply_power param='latch_power + control_power + chain_power + decoder_power + array_power + sense_power'
.meas tran latch_write_pj param='-(latch_write0 + latch_write1 + latch_write2 + latch_write3) * vdd * 1e12 / 4'
.meas tran latch_read_pj param='-(latch_read0 + latch_read1 + latch_read2 + latch_read3) * vdd * 1e12 / 4'
.meas tran control_write_pj param='-(control_write0 + control_write1 + control_write2 + control_write3) * vdd * 1e12 / 4'
.meas tran control_read_pj param='-(control_read0 + control_read1 + control_read2 + control_read3) * vdd * 1e12 / 4'
.meas tran chain_write_pj param='-(chain_write0 + chain_write1 + chain_write2 + chain_write3) * vdd * 1e12 / 4'
.meas tran chain_read_pj param='-(chain_read0 + chain_read1 + chain_read2 + chain_read3) * vdd * 1e12 / 4'
.meas tran decoder_write_pj param='-(decoder_write0 + decoder_write1 + decoder_write2 + decoder_write3) * vdd * 1e12 / 4'
.meas tran decoder_read_pj param='-(decoder_read0 + decoder_read1 + decoder_read2 + decoder_read3) * vdd * 1e12 / 4'
.meas tran array_write_pj param='-(array_write0 + array_write1 + array_write2 + array_write3) * vdd * 1e12 / 4'
.meas tran array_read_pj param='-(array_read0 + array_read1 + array_read2 + array_read3) * vdd * 1e12 / 4'
.meas tran sense_write_pj param='-(sense_write0 + sense_write1 + sense_write2 + sense_write3) * vdd * 1e12 / 4'
.meas tran sense_read_pj param='-(sense_read0 + sense_read1 + sense_read2 + sense_read3) * vdd * 1e12 / 4'
.meas tran write_pj param='latch_write_pj + control_write_pj + chain_write_pj + decoder_write_pj + array_write_pj + sense_write_pj'
.meas tran read_pj param='latch_read_pj + control_read_pj + chain_read_pj + decoder_read_pj + array_read_pj + sense_read_pj'
.end
