* one extracted column under the farthest column's pre_b, word line and sae: sense and output delay
vdd vdd 0 {vdd}
.include waves.spice
rpre pre_far pre_b 50
rwl wl_far wl15 50
rsae sae_far sae 50
riso iso_far iso 50
xcol 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wl15 pre_b 0 0 0 sae iso dout vdd vdd 0 column
cdout dout 0 10f

* The output latch starts at the inverse of the stored bit, so dout moves.
.ic v(xcol.q15)={stored * vdd} v(xcol.qb15)={(1 - stored) * vdd} v(xcol.xol_qo)={(1 - stored) * vdd}

.tran 5p 6n
.meas tran t_sae when v(sae)='vdd/2' rise=1
.meas tran t_latch_s when v(xcol.s)='vdd/2' fall=1
.meas tran t_latch_sb when v(xcol.sb)='vdd/2' fall=1
.meas tran t_dout when v(dout)='vdd/2' cross=1
.meas tran bl_at_sae find v(xcol.bl) when v(sae)='0.1 * vdd' rise=1
.meas tran blb_at_sae find v(xcol.blb) when v(sae)='0.1 * vdd' rise=1
.meas tran s_at_sae find v(xcol.s) when v(sae)='0.1 * vdd' rise=1
.meas tran sb_at_sae find v(xcol.sb) when v(sae)='0.1 * vdd' rise=1
.end
