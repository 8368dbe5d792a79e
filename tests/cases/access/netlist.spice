* column and cell with known wire capacitance, for tests/test_access.py
.subckt column wl0 wl15 pre_b wen d db sae write dout vdd vss
C0 wl15 vss 0.5f
C1 wl15 bl 0.25f
C2 bl vss 10f
C3 sae vss 2e-15
C4 vss sae
+ 1e-15
C5 pre_b vss 0.75f
C6 wen vss 0.5f
C7 write vss 1.25f
X0 bl wl15 q15 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2
.ends
.subckt bitcell bl blb wl q qb vdd vss
C0 wl vss 0.25f
C1 bl vss 0.4f
.ends
