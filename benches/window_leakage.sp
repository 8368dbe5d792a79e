* hold leakage of one bitcell holding 0, with its device sizes as parameters, for the sizing search
.include ../build/cells/bitcell.spice
.param vdd=1.8
.param wpd=1.0 lpd=0.15 wax=0.5 lax=0.2 wpu=0.42 lpu=0.18

vdd vdd 0 {vdd}
vwl wl_src 0 PWL(0 {vdd} 2n {vdd} 2.2n 0)
rwl wl_src wl 200
vbl bl_src 0 PWL(0 0 3n 0 4n {vdd})
rbl bl_src bl 200
vblb blb_src 0 {vdd}
rblb blb_src blb 200
xcell bl blb wl q qb vdd 0 bitcell wpd={wpd} lpd={lpd} wax={wax} lax={lax} wpu={wpu} lpu={lpu}

* The first 2 ns write the 0 and the current is taken once the idle cell has settled.
.tran 10p 40n
.meas tran supply_current avg i(vdd) from=30n to=40n
.meas tran bl_current avg i(vbl) from=30n to=40n
.meas tran blb_current avg i(vblb) from=30n to=40n
.meas tran cell_leakage param='-(supply_current + bl_current + blb_current) * 1e9'
.meas tran q_end find v(q) at=40n
.meas tran qb_end find v(qb) at=40n
.end
