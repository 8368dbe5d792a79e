
.subckt column wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b wen d db sae dout vdd vss

* ARRAY WITH ITS WIRE LOAD
xcell0 bl blb wl0 q0 qb0 vdd vss bitcell
xwire0 bl blb wl0 vss wire_bitcell
xcell1 bl blb wl1 q1 qb1 vdd vss bitcell
xwire1 bl blb wl1 vss wire_bitcell
xcell2 bl blb wl2 q2 qb2 vdd vss bitcell
xwire2 bl blb wl2 vss wire_bitcell
xcell3 bl blb wl3 q3 qb3 vdd vss bitcell
xwire3 bl blb wl3 vss wire_bitcell
xcell4 bl blb wl4 q4 qb4 vdd vss bitcell
xwire4 bl blb wl4 vss wire_bitcell
xcell5 bl blb wl5 q5 qb5 vdd vss bitcell
xwire5 bl blb wl5 vss wire_bitcell
xcell6 bl blb wl6 q6 qb6 vdd vss bitcell
xwire6 bl blb wl6 vss wire_bitcell
xcell7 bl blb wl7 q7 qb7 vdd vss bitcell
xwire7 bl blb wl7 vss wire_bitcell
xcell8 bl blb wl8 q8 qb8 vdd vss bitcell
xwire8 bl blb wl8 vss wire_bitcell
xcell9 bl blb wl9 q9 qb9 vdd vss bitcell
xwire9 bl blb wl9 vss wire_bitcell
xcell10 bl blb wl10 q10 qb10 vdd vss bitcell
xwire10 bl blb wl10 vss wire_bitcell
xcell11 bl blb wl11 q11 qb11 vdd vss bitcell
xwire11 bl blb wl11 vss wire_bitcell
xcell12 bl blb wl12 q12 qb12 vdd vss bitcell
xwire12 bl blb wl12 vss wire_bitcell
xcell13 bl blb wl13 q13 qb13 vdd vss bitcell
xwire13 bl blb wl13 vss wire_bitcell
xcell14 bl blb wl14 q14 qb14 vdd vss bitcell
xwire14 bl blb wl14 vss wire_bitcell
xcell15 bl blb wl15 q15 qb15 vdd vss bitcell
xwire15 bl blb wl15 vss wire_bitcell

* PERIPHERY
xpre bl blb pre_b vdd precharge
xwd bl blb wen d db vss write_driver
xsa bl blb sae s sb vdd vss sense_amp
xol s sb sae dout vdd vss out_latch
xwireper bl blb vss wire_periphery
.ends column
