* write trip of one bitcell with its device sizes as parameters, for the sizing search
.include ../build/cells/bitcell.spice
.param vdd=1.8
.param wpd=1.0 lpd=0.15 wax=0.5 lax=0.2 wpu=0.42 lpu=0.18

xcell bl blb wl q qb vdd 0 bitcell wpd={wpd} lpd={lpd} wax={wax} lax={lax} wpu={wpu} lpu={lpu}
.include write_ramps.spice
.end
