* one extracted column: bit-line slope under a steady cell current
vdd vdd 0 {vdd}

* PRECHARGE OFF AND WORD LINE UP AT 2 NS
* Precharge cannot hold the bit line against the cell, so the word line rises as precharge ends,
* and the slope is taken lower down, once the word line has settled.
vpre pre_src 0 PWL(0 0 1.925n 0 2.075n {vdd})
rpre pre_src pre_b 50
vwl wl_src 0 PWL(0 0 2n 0 2.05n {wl_peak})
rwl wl_src wl15 50
xcol 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wl15 pre_b 0 0 0 0 0 dout vdd vdd 0 column
cdout dout 0 10f

.ic v(xcol.q15)={stored * vdd} v(xcol.qb15)={(1 - stored) * vdd}

.tran 5p 4n
.meas tran t_bl_start when v(xcol.bl)='vdd - slope_start' fall=1
.meas tran t_bl_end when v(xcol.bl)='vdd - slope_end' fall=1
.meas tran t_blb_start when v(xcol.blb)='vdd - slope_start' fall=1
.meas tran t_blb_end when v(xcol.blb)='vdd - slope_end' fall=1
.end
