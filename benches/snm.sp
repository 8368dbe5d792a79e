* read SNM of one bitcell: both half-cell curves in read, on one mismatch draw
.include ../build/cells/bitcell.spice
.param vdd=1.8

xcell bl blb wl q qb vdd 0 bitcell
.include snm_sweeps.spice
.end
