* Zamline 16 x 16 macro
.include wires.spice
.include column.spice
.include decoder.spice
.include control.spice
.include sae_delay.spice

.subckt zamline clk we a0 a1 a2 a3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ vdd vss

* INPUT LATCHES
xlwe we len lenb we_l we_lb vdd vss dlatch
xla0 a0 len lenb la0 la0b vdd vss dlatch
xla1 a1 len lenb la1 la1b vdd vss dlatch
xla2 a2 len lenb la2 la2b vdd vss dlatch
xla3 a3 len lenb la3 la3b vdd vss dlatch
xld0 din0 len lenb d0 db0 vdd vss dlatch
xld1 din1 len lenb d1 db1 vdd vss dlatch
xld2 din2 len lenb d2 db2 vdd vss dlatch
xld3 din3 len lenb d3 db3 vdd vss dlatch
xld4 din4 len lenb d4 db4 vdd vss dlatch
xld5 din5 len lenb d5 db5 vdd vss dlatch
xld6 din6 len lenb d6 db6 vdd vss dlatch
xld7 din7 len lenb d7 db7 vdd vss dlatch
xld8 din8 len lenb d8 db8 vdd vss dlatch
xld9 din9 len lenb d9 db9 vdd vss dlatch
xld10 din10 len lenb d10 db10 vdd vss dlatch
xld11 din11 len lenb d11 db11 vdd vss dlatch
xld12 din12 len lenb d12 db12 vdd vss dlatch
xld13 din13 len lenb d13 db13 vdd vss dlatch
xld14 din14 len lenb d14 db14 vdd vss dlatch
xld15 din15 len lenb d15 db15 vdd vss dlatch

* CLOCKS AND ENABLES
xctl clk we_l clk_d sae_n pre_b wl_en wen len lenb vdd vss control
xsae clk clk_d we_lb sae_n sae vdd vss sae_delay

* ROW DECODER
xdec la0 la0b la1 la1b la2 la2b la3 la3b wl_en
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss decoder

* COLUMNS
xcol0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b wen d0 db0 sae dout0 vdd vss column
xcol1 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b wen d1 db1 sae dout1 vdd vss column
xcol2 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b wen d2 db2 sae dout2 vdd vss column
xcol3 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b wen d3 db3 sae dout3 vdd vss column
xcol4 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b wen d4 db4 sae dout4 vdd vss column
xcol5 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b wen d5 db5 sae dout5 vdd vss column
xcol6 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b wen d6 db6 sae dout6 vdd vss column
xcol7 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b wen d7 db7 sae dout7 vdd vss column
xcol8 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b wen d8 db8 sae dout8 vdd vss column
xcol9 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b wen d9 db9 sae dout9 vdd vss column
xcol10 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b wen d10 db10 sae dout10 vdd vss column
xcol11 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b wen d11 db11 sae dout11 vdd vss column
xcol12 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b wen d12 db12 sae dout12 vdd vss column
xcol13 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b wen d13 db13 sae dout13 vdd vss column
xcol14 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b wen d14 db14 sae dout14 vdd vss column
xcol15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b wen d15 db15 sae dout15 vdd vss column

* CONTROL LINES ACROSS THE COLUMNS
xwpre0 pre_b vss wire_column_span
xwpre1 pre_b vss wire_column_span
xwpre2 pre_b vss wire_column_span
xwpre3 pre_b vss wire_column_span
xwpre4 pre_b vss wire_column_span
xwpre5 pre_b vss wire_column_span
xwpre6 pre_b vss wire_column_span
xwpre7 pre_b vss wire_column_span
xwpre8 pre_b vss wire_column_span
xwpre9 pre_b vss wire_column_span
xwpre10 pre_b vss wire_column_span
xwpre11 pre_b vss wire_column_span
xwpre12 pre_b vss wire_column_span
xwpre13 pre_b vss wire_column_span
xwpre14 pre_b vss wire_column_span
xwpre15 pre_b vss wire_column_span
xwwen0 wen vss wire_column_span
xwwen1 wen vss wire_column_span
xwwen2 wen vss wire_column_span
xwwen3 wen vss wire_column_span
xwwen4 wen vss wire_column_span
xwwen5 wen vss wire_column_span
xwwen6 wen vss wire_column_span
xwwen7 wen vss wire_column_span
xwwen8 wen vss wire_column_span
xwwen9 wen vss wire_column_span
xwwen10 wen vss wire_column_span
xwwen11 wen vss wire_column_span
xwwen12 wen vss wire_column_span
xwwen13 wen vss wire_column_span
xwwen14 wen vss wire_column_span
xwwen15 wen vss wire_column_span
xwsae0 sae vss wire_column_span
xwsae1 sae vss wire_column_span
xwsae2 sae vss wire_column_span
xwsae3 sae vss wire_column_span
xwsae4 sae vss wire_column_span
xwsae5 sae vss wire_column_span
xwsae6 sae vss wire_column_span
xwsae7 sae vss wire_column_span
xwsae8 sae vss wire_column_span
xwsae9 sae vss wire_column_span
xwsae10 sae vss wire_column_span
xwsae11 sae vss wire_column_span
xwsae12 sae vss wire_column_span
xwsae13 sae vss wire_column_span
xwsae14 sae vss wire_column_span
xwsae15 sae vss wire_column_span
xwlen0 len vss wire_column_span
xwlen1 len vss wire_column_span
xwlen2 len vss wire_column_span
xwlen3 len vss wire_column_span
xwlen4 len vss wire_column_span
xwlen5 len vss wire_column_span
xwlen6 len vss wire_column_span
xwlen7 len vss wire_column_span
xwlen8 len vss wire_column_span
xwlen9 len vss wire_column_span
xwlen10 len vss wire_column_span
xwlen11 len vss wire_column_span
xwlen12 len vss wire_column_span
xwlen13 len vss wire_column_span
xwlen14 len vss wire_column_span
xwlen15 len vss wire_column_span
xwlenb0 lenb vss wire_column_span
xwlenb1 lenb vss wire_column_span
xwlenb2 lenb vss wire_column_span
xwlenb3 lenb vss wire_column_span
xwlenb4 lenb vss wire_column_span
xwlenb5 lenb vss wire_column_span
xwlenb6 lenb vss wire_column_span
xwlenb7 lenb vss wire_column_span
xwlenb8 lenb vss wire_column_span
xwlenb9 lenb vss wire_column_span
xwlenb10 lenb vss wire_column_span
xwlenb11 lenb vss wire_column_span
xwlenb12 lenb vss wire_column_span
xwlenb13 lenb vss wire_column_span
xwlenb14 lenb vss wire_column_span
xwlenb15 lenb vss wire_column_span
.ends
