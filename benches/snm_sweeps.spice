* read-SNM stimulus shared by the snm and window_snm benches: the cell is xcell
vdd vdd 0 {vdd}
vbl bl 0 {vdd}
vblb blb 0 {vdd}
vwl wl 0 {vdd}

* FORCING SOURCES
* The one in use is tied on through 1 ohm and the other is left open through 1e12 ohm.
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
