* read current of one cell holding 1 with steady word line and bit lines
vdd vdd 0 {vdd}
vwl wl 0 {wl_level}
vbl bl 0 {vdd}
vblb blb 0 {bl_level}
xcell bl blb wl q qb vdd 0 bitcell
.nodeset v(q)={vdd} v(qb)=0

.control
op
let i_read = -i(vblb)
let q_level = v(q)
print i_read q_level
quit
.endc
.end
