* Row decoder and word-line drivers, typed out by spice/decoder.py

.subckt decoder a0 a0b a1 a1b a2 a2b a3 a3b wl_en
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss

* PREDECODERS
* Each predecoded line drives four row gates and 51 um of wire. The address settles while
* precharge is on, so these gates are off the clock path and stay small.
xlownand0 a1b a0b low_n0 vdd vss nand2 wn=0.84 wp=0.84 lnmos=0.15 lpmos=0.18
xlowinv0 low_n0 low0 vdd vss inv wn=0.84 wp=1.68 lnmos=0.15 lpmos=0.18
xlownand1 a1b a0 low_n1 vdd vss nand2 wn=0.84 wp=0.84 lnmos=0.15 lpmos=0.18
xlowinv1 low_n1 low1 vdd vss inv wn=0.84 wp=1.68 lnmos=0.15 lpmos=0.18
xlownand2 a1 a0b low_n2 vdd vss nand2 wn=0.84 wp=0.84 lnmos=0.15 lpmos=0.18
xlowinv2 low_n2 low2 vdd vss inv wn=0.84 wp=1.68 lnmos=0.15 lpmos=0.18
xlownand3 a1 a0 low_n3 vdd vss nand2 wn=0.84 wp=0.84 lnmos=0.15 lpmos=0.18
xlowinv3 low_n3 low3 vdd vss inv wn=0.84 wp=1.68 lnmos=0.15 lpmos=0.18
xhighnand0 a3b a2b high_n0 vdd vss nand2 wn=0.84 wp=0.84 lnmos=0.15 lpmos=0.18
xhighinv0 high_n0 high0 vdd vss inv wn=0.84 wp=1.68 lnmos=0.15 lpmos=0.18
xhighnand1 a3b a2 high_n1 vdd vss nand2 wn=0.84 wp=0.84 lnmos=0.15 lpmos=0.18
xhighinv1 high_n1 high1 vdd vss inv wn=0.84 wp=1.68 lnmos=0.15 lpmos=0.18
xhighnand2 a3 a2b high_n2 vdd vss nand2 wn=0.84 wp=0.84 lnmos=0.15 lpmos=0.18
xhighinv2 high_n2 high2 vdd vss inv wn=0.84 wp=1.68 lnmos=0.15 lpmos=0.18
xhighnand3 a3 a2 high_n3 vdd vss nand2 wn=0.84 wp=0.84 lnmos=0.15 lpmos=0.18
xhighinv3 high_n3 high3 vdd vss inv wn=0.84 wp=1.68 lnmos=0.15 lpmos=0.18

* ROWS
* wl_en is at the top of each NAND3 stack, since it arrives last. The NAND3 drives the
* driver gate through 10 um of row wire. The driver's 2.6 um pull-up lifts 32 access gates
* and 38 um of word line. Its 2.4 um pull-down drops a read word line quickly on the cut:
* with 1.0 um the far word line took about 0.2 ns to fall at sf, the low bit line reached
* 0.79 V, and s and sb, which cannot follow a bit line below about 1.2 V there through
* their pass PMOS, saw 53% of the split. Pull-ups are 0.18 um long, because the 16 idle
* drivers leaked 3.2 uA at ff 105 C with 0.15 um ones.
xrownand0 wl_en low0 high0 row0 vdd vss nand3 wn=1.26 wp=1.1 lnmos=0.15 lpmos=0.18
xwirerow0 row0 vss wire_row
xdriver0 row0 wl0 vdd vss inv wn=2.4 wp=2.6 lnmos=0.15 lpmos=0.18
xrownand1 wl_en low1 high0 row1 vdd vss nand3 wn=1.26 wp=1.1 lnmos=0.15 lpmos=0.18
xwirerow1 row1 vss wire_row
xdriver1 row1 wl1 vdd vss inv wn=2.4 wp=2.6 lnmos=0.15 lpmos=0.18
xrownand2 wl_en low2 high0 row2 vdd vss nand3 wn=1.26 wp=1.1 lnmos=0.15 lpmos=0.18
xwirerow2 row2 vss wire_row
xdriver2 row2 wl2 vdd vss inv wn=2.4 wp=2.6 lnmos=0.15 lpmos=0.18
xrownand3 wl_en low3 high0 row3 vdd vss nand3 wn=1.26 wp=1.1 lnmos=0.15 lpmos=0.18
xwirerow3 row3 vss wire_row
xdriver3 row3 wl3 vdd vss inv wn=2.4 wp=2.6 lnmos=0.15 lpmos=0.18
xrownand4 wl_en low0 high1 row4 vdd vss nand3 wn=1.26 wp=1.1 lnmos=0.15 lpmos=0.18
xwirerow4 row4 vss wire_row
xdriver4 row4 wl4 vdd vss inv wn=2.4 wp=2.6 lnmos=0.15 lpmos=0.18
xrownand5 wl_en low1 high1 row5 vdd vss nand3 wn=1.26 wp=1.1 lnmos=0.15 lpmos=0.18
xwirerow5 row5 vss wire_row
xdriver5 row5 wl5 vdd vss inv wn=2.4 wp=2.6 lnmos=0.15 lpmos=0.18
xrownand6 wl_en low2 high1 row6 vdd vss nand3 wn=1.26 wp=1.1 lnmos=0.15 lpmos=0.18
xwirerow6 row6 vss wire_row
xdriver6 row6 wl6 vdd vss inv wn=2.4 wp=2.6 lnmos=0.15 lpmos=0.18
xrownand7 wl_en low3 high1 row7 vdd vss nand3 wn=1.26 wp=1.1 lnmos=0.15 lpmos=0.18
xwirerow7 row7 vss wire_row
xdriver7 row7 wl7 vdd vss inv wn=2.4 wp=2.6 lnmos=0.15 lpmos=0.18
xrownand8 wl_en low0 high2 row8 vdd vss nand3 wn=1.26 wp=1.1 lnmos=0.15 lpmos=0.18
xwirerow8 row8 vss wire_row
xdriver8 row8 wl8 vdd vss inv wn=2.4 wp=2.6 lnmos=0.15 lpmos=0.18
xrownand9 wl_en low1 high2 row9 vdd vss nand3 wn=1.26 wp=1.1 lnmos=0.15 lpmos=0.18
xwirerow9 row9 vss wire_row
xdriver9 row9 wl9 vdd vss inv wn=2.4 wp=2.6 lnmos=0.15 lpmos=0.18
xrownand10 wl_en low2 high2 row10 vdd vss nand3 wn=1.26 wp=1.1 lnmos=0.15 lpmos=0.18
xwirerow10 row10 vss wire_row
xdriver10 row10 wl10 vdd vss inv wn=2.4 wp=2.6 lnmos=0.15 lpmos=0.18
xrownand11 wl_en low3 high2 row11 vdd vss nand3 wn=1.26 wp=1.1 lnmos=0.15 lpmos=0.18
xwirerow11 row11 vss wire_row
xdriver11 row11 wl11 vdd vss inv wn=2.4 wp=2.6 lnmos=0.15 lpmos=0.18
xrownand12 wl_en low0 high3 row12 vdd vss nand3 wn=1.26 wp=1.1 lnmos=0.15 lpmos=0.18
xwirerow12 row12 vss wire_row
xdriver12 row12 wl12 vdd vss inv wn=2.4 wp=2.6 lnmos=0.15 lpmos=0.18
xrownand13 wl_en low1 high3 row13 vdd vss nand3 wn=1.26 wp=1.1 lnmos=0.15 lpmos=0.18
xwirerow13 row13 vss wire_row
xdriver13 row13 wl13 vdd vss inv wn=2.4 wp=2.6 lnmos=0.15 lpmos=0.18
xrownand14 wl_en low2 high3 row14 vdd vss nand3 wn=1.26 wp=1.1 lnmos=0.15 lpmos=0.18
xwirerow14 row14 vss wire_row
xdriver14 row14 wl14 vdd vss inv wn=2.4 wp=2.6 lnmos=0.15 lpmos=0.18
xrownand15 wl_en low3 high3 row15 vdd vss nand3 wn=1.26 wp=1.1 lnmos=0.15 lpmos=0.18
xwirerow15 row15 vss wire_row
xdriver15 row15 wl15 vdd vss inv wn=2.4 wp=2.6 lnmos=0.15 lpmos=0.18

* VERTICAL WIRES
* wl_en and the eight predecoded lines run the height of 16 rows (51 um), in five 10 um pieces.
xwirewl_en_0 wl_en vss wire_row
xwirewl_en_1 wl_en vss wire_row
xwirewl_en_2 wl_en vss wire_row
xwirewl_en_3 wl_en vss wire_row
xwirewl_en_4 wl_en vss wire_row
xwirelow0_0 low0 vss wire_row
xwirelow0_1 low0 vss wire_row
xwirelow0_2 low0 vss wire_row
xwirelow0_3 low0 vss wire_row
xwirelow0_4 low0 vss wire_row
xwirelow1_0 low1 vss wire_row
xwirelow1_1 low1 vss wire_row
xwirelow1_2 low1 vss wire_row
xwirelow1_3 low1 vss wire_row
xwirelow1_4 low1 vss wire_row
xwirelow2_0 low2 vss wire_row
xwirelow2_1 low2 vss wire_row
xwirelow2_2 low2 vss wire_row
xwirelow2_3 low2 vss wire_row
xwirelow2_4 low2 vss wire_row
xwirelow3_0 low3 vss wire_row
xwirelow3_1 low3 vss wire_row
xwirelow3_2 low3 vss wire_row
xwirelow3_3 low3 vss wire_row
xwirelow3_4 low3 vss wire_row
xwirehigh0_0 high0 vss wire_row
xwirehigh0_1 high0 vss wire_row
xwirehigh0_2 high0 vss wire_row
xwirehigh0_3 high0 vss wire_row
xwirehigh0_4 high0 vss wire_row
xwirehigh1_0 high1 vss wire_row
xwirehigh1_1 high1 vss wire_row
xwirehigh1_2 high1 vss wire_row
xwirehigh1_3 high1 vss wire_row
xwirehigh1_4 high1 vss wire_row
xwirehigh2_0 high2 vss wire_row
xwirehigh2_1 high2 vss wire_row
xwirehigh2_2 high2 vss wire_row
xwirehigh2_3 high2 vss wire_row
xwirehigh2_4 high2 vss wire_row
xwirehigh3_0 high3 vss wire_row
xwirehigh3_1 high3 vss wire_row
xwirehigh3_2 high3 vss wire_row
xwirehigh3_3 high3 vss wire_row
xwirehigh3_4 high3 vss wire_row
.ends
