* read SNM of one bitcell: both half-cell curves in read, on one mismatch draw
.include ../build/cells/bitcell.spice
.param vdd=1.8

vdd vdd 0 {vdd}
vbl bl 0 {vdd}
vblb blb 0 {vdd}
vwl wl 0 {vdd}
xcell bl blb wl q qb vdd 0 bitcell

* forcing sources: the one in use is tied on, the other left open
vforceq fq 0 0
rforceq fq q 1e12
vforceqb fqb 0 0
rforceqb fqb qb 1

.csparam vsweep={vdd}

.control
dc vforceqb 0 $&vsweep 2m
wrdata curve_q.txt v(q)
alter rforceqb 1e12
alter rforceq 1
dc vforceq 0 $&vsweep 2m
wrdata curve_qb.txt v(qb)
.endc
.end
