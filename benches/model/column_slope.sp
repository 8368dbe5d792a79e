* one extracted column: bit-line slope under a steady cell current
vdd vdd 0 {vdd}
vpre pre_src 0 PWL(0 0 1.925n 0 2.075n {vdd})
rpre pre_src pre_b 50
vwl wl_src 0 PWL(0 0 2n 0 2.15n {wl_peak})
rwl wl_src wl15 50
xcol 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wl15 pre_b 0 0 0 0 0 dout vdd 0 column
cdout dout 0 10f

* Word 15 holds 1, so blb falls.
.ic v(xcol.q15)={vdd} v(xcol.qb15)=0

.tran 5p 4n
.meas tran t_slope_start when v(xcol.blb)='vdd - 0.1' fall=1
.meas tran t_slope_end when v(xcol.blb)='vdd - 0.3' fall=1
.end
