* write trip of one bitcell: bl ramps to ground in 20 ns with the word line high
.include ../build/cells/bitcell.spice
.param vdd=1.8

vdd vdd 0 {vdd}
vwl wl_src 0 {vdd}
rwl wl_src wl 200
vblb blb_src 0 {vdd}
rblb blb_src blb 200
vbl bl_src 0 PWL(0 {vdd} 1n {vdd} 21n 0 23n 0)
rbl bl_src bl 200
xcell bl blb wl q qb vdd 0 bitcell
.ic v(qb)=0

.tran 10p 23n
.control
run
wrdata ramp.txt v(bl) v(q) v(qb)
.endc
.end
