* read current of one bitcell holding 0, with its device sizes as parameters, for the sizing search
.include ../build/cells/bitcell.spice
.param vdd=1.8
.param wpd=1.0 lpd=0.15 wax=0.5 lax=0.2 wpu=0.42 lpu=0.18

vdd vdd 0 {vdd}
vwl wl_src 0 {vdd}
rwl wl_src wl 200
vbl bl_src 0 PWL(0 0 2n 0 3n {vdd})
rbl bl_src bl 200
vblb blb_src 0 {vdd}
rblb blb_src blb 200
xcell bl blb wl q qb vdd 0 bitcell wpd={wpd} lpd={lpd} wax={wax} lax={lax} wpu={wpu} lpu={lpu}

* The first 2 ns write the 0, then bl is held at vdd and the cell pulls on it.
.tran 10p 10n
.meas tran bit_line_current avg i(vbl) from=8n to=10n
.meas tran read_current param='-bit_line_current * 1e6'
.meas tran q_end find v(q) at=10n
.meas tran qb_end find v(qb) at=10n
.end
