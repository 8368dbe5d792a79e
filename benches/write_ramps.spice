* write-trip stimulus shared by the write and window_write benches: the cell is xcell

* BIT-LINE LEVELS
* The line that ramps starts high and the other low, so the first 2 ns write the state that the
* ramp must overturn. The low line returns to vdd before the ramp begins at 4 ns.
.param side=0
.param blstart='side == 0 ? vdd : 0'
.param blend='side == 0 ? 0 : vdd'
.param blbstart='side == 0 ? 0 : vdd'
.param blbend='side == 0 ? vdd : 0'

vdd vdd 0 {vdd}
vwl wl_src 0 {vdd}
rwl wl_src wl 200
vbl bl_src 0 PWL(0 {blstart} 2n {blstart} 3n {vdd} 4n {vdd} 24n {blend} 26n {blend})
rbl bl_src bl 200
vblb blb_src 0 PWL(0 {blbstart} 2n {blbstart} 3n {vdd} 4n {vdd} 24n {blbend} 26n {blbend})
rblb blb_src blb 200

* RAMPS
* Both ramps run on the same instance, so one mismatch sample is measured both ways. Trap at the
* 10 ps print step agrees with the tightest setting within 0.1 mV at ss and fs.
.options method=trap reltol=1e-3
.control
tran 10p 26n
wrdata ramp_bl.txt v(bl) v(q) v(qb)
alterparam side=1
reset
tran 10p 26n
wrdata ramp_blb.txt v(blb) v(qb) v(q)
.endc
