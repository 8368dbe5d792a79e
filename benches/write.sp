* write trip of one bitcell: bl, then blb, ramps to ground in 20 ns with the word line high
.include ../build/cells/bitcell.spice
.param vdd=1.8

xcell bl blb wl q qb vdd 0 bitcell
.include write_ramps.spice
.end
