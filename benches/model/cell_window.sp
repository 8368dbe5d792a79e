* read current of one cell under the farthest column's word line, bit lines precharged
vdd vdd 0 {vdd}
.include waves.spice
rwl wl_far wl 50
vbl bl 0 {vdd}
vblb blb 0 {vdd}
xcell bl blb wl q qb vdd 0 bitcell
.ic v(q)={stored * vdd} v(qb)={(1 - stored) * vdd}

.tran 5p 6n
.meas tran i_bl avg i(vbl) from={window_start} to={window_end}
.meas tran i_blb avg i(vblb) from={window_start} to={window_end}
.meas tran q_level find v(q) at={window_end}
.end
