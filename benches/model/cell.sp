* read current of one cell with steady word line and bit lines, on both bit lines
vdd vdd 0 {vdd}
vwl wl 0 {wl_level}
vbl bl 0 {bl_level}
vblb blb 0 {bl_level}
xcell bl blb wl q qb vdd 0 bitcell
.nodeset v(q)={stored * vdd} v(qb)={(1 - stored) * vdd}

.control
op
let i_bl = -i(vbl)
let i_blb = -i(vblb)
let q_level = v(q)
print i_bl i_blb q_level
quit
.endc
.end
