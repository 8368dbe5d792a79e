* Zamline 16 x 16 macro, typed out by spice/zamline.py
* zamline_core brings out one supply per block for the power breakdown.
.include wires.spice
.include column.spice
.include decoder.spice
.include control.spice
.include sae_delay.spice

.subckt zamline_core clk we a0 a1 a2 a3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ vdd_latch vdd_control vdd_chain vdd_decoder vdd_array vdd_sense vss

* INPUT LATCHES
xlwe we len lenb we_l we_lb vdd_latch vss dlatch
xla0 a0 len lenb la0 la0b vdd_latch vss dlatch
xla1 a1 len lenb la1 la1b vdd_latch vss dlatch
xla2 a2 len lenb la2 la2b vdd_latch vss dlatch
xla3 a3 len lenb la3 la3b vdd_latch vss dlatch
xld0 din0 len lenb d0 db0 vdd_latch vss dlatch
xld1 din1 len lenb d1 db1 vdd_latch vss dlatch
xld2 din2 len lenb d2 db2 vdd_latch vss dlatch
xld3 din3 len lenb d3 db3 vdd_latch vss dlatch
xld4 din4 len lenb d4 db4 vdd_latch vss dlatch
xld5 din5 len lenb d5 db5 vdd_latch vss dlatch
xld6 din6 len lenb d6 db6 vdd_latch vss dlatch
xld7 din7 len lenb d7 db7 vdd_latch vss dlatch
xld8 din8 len lenb d8 db8 vdd_latch vss dlatch
xld9 din9 len lenb d9 db9 vdd_latch vss dlatch
xld10 din10 len lenb d10 db10 vdd_latch vss dlatch
xld11 din11 len lenb d11 db11 vdd_latch vss dlatch
xld12 din12 len lenb d12 db12 vdd_latch vss dlatch
xld13 din13 len lenb d13 db13 vdd_latch vss dlatch
xld14 din14 len lenb d14 db14 vdd_latch vss dlatch
xld15 din15 len lenb d15 db15 vdd_latch vss dlatch

* CLOCKS AND ENABLES
xctl clk we_l clk_d wl_cut_n pre_b wl_en wen write_n len lenb vdd_control vss control
xsae clk clk_d we_lb write_n wl_cut_n sae_n sae iso vdd_chain vss sae_delay

* ROW DECODER
xdec la0 la0b la1 la1b la2 la2b la3 la3b wl_en
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd_decoder vss decoder

* COLUMNS
* Column 0 abuts the word-line drivers, column 15 is the farthest.
xcol0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_b wen d0 db0 sae iso dout0 vdd_array vdd_sense vss column
xcol1 wl0_1 wl1_1 wl2_1 wl3_1 wl4_1 wl5_1 wl6_1 wl7_1 wl8_1 wl9_1 wl10_1 wl11_1 wl12_1 wl13_1 wl14_1 wl15_1
+ pre_b wen d1 db1 sae iso dout1 vdd_array vdd_sense vss column
xcol2 wl0_2 wl1_2 wl2_2 wl3_2 wl4_2 wl5_2 wl6_2 wl7_2 wl8_2 wl9_2 wl10_2 wl11_2 wl12_2 wl13_2 wl14_2 wl15_2
+ pre_b wen d2 db2 sae iso dout2 vdd_array vdd_sense vss column
xcol3 wl0_3 wl1_3 wl2_3 wl3_3 wl4_3 wl5_3 wl6_3 wl7_3 wl8_3 wl9_3 wl10_3 wl11_3 wl12_3 wl13_3 wl14_3 wl15_3
+ pre_b wen d3 db3 sae iso dout3 vdd_array vdd_sense vss column
xcol4 wl0_4 wl1_4 wl2_4 wl3_4 wl4_4 wl5_4 wl6_4 wl7_4 wl8_4 wl9_4 wl10_4 wl11_4 wl12_4 wl13_4 wl14_4 wl15_4
+ pre_b wen d4 db4 sae iso dout4 vdd_array vdd_sense vss column
xcol5 wl0_5 wl1_5 wl2_5 wl3_5 wl4_5 wl5_5 wl6_5 wl7_5 wl8_5 wl9_5 wl10_5 wl11_5 wl12_5 wl13_5 wl14_5 wl15_5
+ pre_b wen d5 db5 sae iso dout5 vdd_array vdd_sense vss column
xcol6 wl0_6 wl1_6 wl2_6 wl3_6 wl4_6 wl5_6 wl6_6 wl7_6 wl8_6 wl9_6 wl10_6 wl11_6 wl12_6 wl13_6 wl14_6 wl15_6
+ pre_b wen d6 db6 sae iso dout6 vdd_array vdd_sense vss column
xcol7 wl0_7 wl1_7 wl2_7 wl3_7 wl4_7 wl5_7 wl6_7 wl7_7 wl8_7 wl9_7 wl10_7 wl11_7 wl12_7 wl13_7 wl14_7 wl15_7
+ pre_b wen d7 db7 sae iso dout7 vdd_array vdd_sense vss column
xcol8 wl0_8 wl1_8 wl2_8 wl3_8 wl4_8 wl5_8 wl6_8 wl7_8 wl8_8 wl9_8 wl10_8 wl11_8 wl12_8 wl13_8 wl14_8 wl15_8
+ pre_b wen d8 db8 sae iso dout8 vdd_array vdd_sense vss column
xcol9 wl0_9 wl1_9 wl2_9 wl3_9 wl4_9 wl5_9 wl6_9 wl7_9 wl8_9 wl9_9 wl10_9 wl11_9 wl12_9 wl13_9 wl14_9 wl15_9
+ pre_b wen d9 db9 sae iso dout9 vdd_array vdd_sense vss column
xcol10 wl0_10 wl1_10 wl2_10 wl3_10 wl4_10 wl5_10 wl6_10 wl7_10 wl8_10 wl9_10 wl10_10 wl11_10 wl12_10 wl13_10 wl14_10 wl15_10
+ pre_b wen d10 db10 sae iso dout10 vdd_array vdd_sense vss column
xcol11 wl0_11 wl1_11 wl2_11 wl3_11 wl4_11 wl5_11 wl6_11 wl7_11 wl8_11 wl9_11 wl10_11 wl11_11 wl12_11 wl13_11 wl14_11 wl15_11
+ pre_b wen d11 db11 sae iso dout11 vdd_array vdd_sense vss column
xcol12 wl0_12 wl1_12 wl2_12 wl3_12 wl4_12 wl5_12 wl6_12 wl7_12 wl8_12 wl9_12 wl10_12 wl11_12 wl12_12 wl13_12 wl14_12 wl15_12
+ pre_b wen d12 db12 sae iso dout12 vdd_array vdd_sense vss column
xcol13 wl0_13 wl1_13 wl2_13 wl3_13 wl4_13 wl5_13 wl6_13 wl7_13 wl8_13 wl9_13 wl10_13 wl11_13 wl12_13 wl13_13 wl14_13 wl15_13
+ pre_b wen d13 db13 sae iso dout13 vdd_array vdd_sense vss column
xcol14 wl0_14 wl1_14 wl2_14 wl3_14 wl4_14 wl5_14 wl6_14 wl7_14 wl8_14 wl9_14 wl10_14 wl11_14 wl12_14 wl13_14 wl14_14 wl15_14
+ pre_b wen d14 db14 sae iso dout14 vdd_array vdd_sense vss column
xcol15 wl0_15 wl1_15 wl2_15 wl3_15 wl4_15 wl5_15 wl6_15 wl7_15 wl8_15 wl9_15 wl10_15 wl11_15 wl12_15 wl13_15 wl14_15 wl15_15
+ pre_b wen d15 db15 sae iso dout15 vdd_array vdd_sense vss column

* WORD-LINE STRAP BETWEEN COLUMNS
* metal1, 0.125 ohm per square, 2.43 um long and 0.23 um wide a column: 1.32 ohm
rstrap0_1 wl0 wl0_1 1.321
rstrap0_2 wl0_1 wl0_2 1.321
rstrap0_3 wl0_2 wl0_3 1.321
rstrap0_4 wl0_3 wl0_4 1.321
rstrap0_5 wl0_4 wl0_5 1.321
rstrap0_6 wl0_5 wl0_6 1.321
rstrap0_7 wl0_6 wl0_7 1.321
rstrap0_8 wl0_7 wl0_8 1.321
rstrap0_9 wl0_8 wl0_9 1.321
rstrap0_10 wl0_9 wl0_10 1.321
rstrap0_11 wl0_10 wl0_11 1.321
rstrap0_12 wl0_11 wl0_12 1.321
rstrap0_13 wl0_12 wl0_13 1.321
rstrap0_14 wl0_13 wl0_14 1.321
rstrap0_15 wl0_14 wl0_15 1.321
rstrap1_1 wl1 wl1_1 1.321
rstrap1_2 wl1_1 wl1_2 1.321
rstrap1_3 wl1_2 wl1_3 1.321
rstrap1_4 wl1_3 wl1_4 1.321
rstrap1_5 wl1_4 wl1_5 1.321
rstrap1_6 wl1_5 wl1_6 1.321
rstrap1_7 wl1_6 wl1_7 1.321
rstrap1_8 wl1_7 wl1_8 1.321
rstrap1_9 wl1_8 wl1_9 1.321
rstrap1_10 wl1_9 wl1_10 1.321
rstrap1_11 wl1_10 wl1_11 1.321
rstrap1_12 wl1_11 wl1_12 1.321
rstrap1_13 wl1_12 wl1_13 1.321
rstrap1_14 wl1_13 wl1_14 1.321
rstrap1_15 wl1_14 wl1_15 1.321
rstrap2_1 wl2 wl2_1 1.321
rstrap2_2 wl2_1 wl2_2 1.321
rstrap2_3 wl2_2 wl2_3 1.321
rstrap2_4 wl2_3 wl2_4 1.321
rstrap2_5 wl2_4 wl2_5 1.321
rstrap2_6 wl2_5 wl2_6 1.321
rstrap2_7 wl2_6 wl2_7 1.321
rstrap2_8 wl2_7 wl2_8 1.321
rstrap2_9 wl2_8 wl2_9 1.321
rstrap2_10 wl2_9 wl2_10 1.321
rstrap2_11 wl2_10 wl2_11 1.321
rstrap2_12 wl2_11 wl2_12 1.321
rstrap2_13 wl2_12 wl2_13 1.321
rstrap2_14 wl2_13 wl2_14 1.321
rstrap2_15 wl2_14 wl2_15 1.321
rstrap3_1 wl3 wl3_1 1.321
rstrap3_2 wl3_1 wl3_2 1.321
rstrap3_3 wl3_2 wl3_3 1.321
rstrap3_4 wl3_3 wl3_4 1.321
rstrap3_5 wl3_4 wl3_5 1.321
rstrap3_6 wl3_5 wl3_6 1.321
rstrap3_7 wl3_6 wl3_7 1.321
rstrap3_8 wl3_7 wl3_8 1.321
rstrap3_9 wl3_8 wl3_9 1.321
rstrap3_10 wl3_9 wl3_10 1.321
rstrap3_11 wl3_10 wl3_11 1.321
rstrap3_12 wl3_11 wl3_12 1.321
rstrap3_13 wl3_12 wl3_13 1.321
rstrap3_14 wl3_13 wl3_14 1.321
rstrap3_15 wl3_14 wl3_15 1.321
rstrap4_1 wl4 wl4_1 1.321
rstrap4_2 wl4_1 wl4_2 1.321
rstrap4_3 wl4_2 wl4_3 1.321
rstrap4_4 wl4_3 wl4_4 1.321
rstrap4_5 wl4_4 wl4_5 1.321
rstrap4_6 wl4_5 wl4_6 1.321
rstrap4_7 wl4_6 wl4_7 1.321
rstrap4_8 wl4_7 wl4_8 1.321
rstrap4_9 wl4_8 wl4_9 1.321
rstrap4_10 wl4_9 wl4_10 1.321
rstrap4_11 wl4_10 wl4_11 1.321
rstrap4_12 wl4_11 wl4_12 1.321
rstrap4_13 wl4_12 wl4_13 1.321
rstrap4_14 wl4_13 wl4_14 1.321
rstrap4_15 wl4_14 wl4_15 1.321
rstrap5_1 wl5 wl5_1 1.321
rstrap5_2 wl5_1 wl5_2 1.321
rstrap5_3 wl5_2 wl5_3 1.321
rstrap5_4 wl5_3 wl5_4 1.321
rstrap5_5 wl5_4 wl5_5 1.321
rstrap5_6 wl5_5 wl5_6 1.321
rstrap5_7 wl5_6 wl5_7 1.321
rstrap5_8 wl5_7 wl5_8 1.321
rstrap5_9 wl5_8 wl5_9 1.321
rstrap5_10 wl5_9 wl5_10 1.321
rstrap5_11 wl5_10 wl5_11 1.321
rstrap5_12 wl5_11 wl5_12 1.321
rstrap5_13 wl5_12 wl5_13 1.321
rstrap5_14 wl5_13 wl5_14 1.321
rstrap5_15 wl5_14 wl5_15 1.321
rstrap6_1 wl6 wl6_1 1.321
rstrap6_2 wl6_1 wl6_2 1.321
rstrap6_3 wl6_2 wl6_3 1.321
rstrap6_4 wl6_3 wl6_4 1.321
rstrap6_5 wl6_4 wl6_5 1.321
rstrap6_6 wl6_5 wl6_6 1.321
rstrap6_7 wl6_6 wl6_7 1.321
rstrap6_8 wl6_7 wl6_8 1.321
rstrap6_9 wl6_8 wl6_9 1.321
rstrap6_10 wl6_9 wl6_10 1.321
rstrap6_11 wl6_10 wl6_11 1.321
rstrap6_12 wl6_11 wl6_12 1.321
rstrap6_13 wl6_12 wl6_13 1.321
rstrap6_14 wl6_13 wl6_14 1.321
rstrap6_15 wl6_14 wl6_15 1.321
rstrap7_1 wl7 wl7_1 1.321
rstrap7_2 wl7_1 wl7_2 1.321
rstrap7_3 wl7_2 wl7_3 1.321
rstrap7_4 wl7_3 wl7_4 1.321
rstrap7_5 wl7_4 wl7_5 1.321
rstrap7_6 wl7_5 wl7_6 1.321
rstrap7_7 wl7_6 wl7_7 1.321
rstrap7_8 wl7_7 wl7_8 1.321
rstrap7_9 wl7_8 wl7_9 1.321
rstrap7_10 wl7_9 wl7_10 1.321
rstrap7_11 wl7_10 wl7_11 1.321
rstrap7_12 wl7_11 wl7_12 1.321
rstrap7_13 wl7_12 wl7_13 1.321
rstrap7_14 wl7_13 wl7_14 1.321
rstrap7_15 wl7_14 wl7_15 1.321
rstrap8_1 wl8 wl8_1 1.321
rstrap8_2 wl8_1 wl8_2 1.321
rstrap8_3 wl8_2 wl8_3 1.321
rstrap8_4 wl8_3 wl8_4 1.321
rstrap8_5 wl8_4 wl8_5 1.321
rstrap8_6 wl8_5 wl8_6 1.321
rstrap8_7 wl8_6 wl8_7 1.321
rstrap8_8 wl8_7 wl8_8 1.321
rstrap8_9 wl8_8 wl8_9 1.321
rstrap8_10 wl8_9 wl8_10 1.321
rstrap8_11 wl8_10 wl8_11 1.321
rstrap8_12 wl8_11 wl8_12 1.321
rstrap8_13 wl8_12 wl8_13 1.321
rstrap8_14 wl8_13 wl8_14 1.321
rstrap8_15 wl8_14 wl8_15 1.321
rstrap9_1 wl9 wl9_1 1.321
rstrap9_2 wl9_1 wl9_2 1.321
rstrap9_3 wl9_2 wl9_3 1.321
rstrap9_4 wl9_3 wl9_4 1.321
rstrap9_5 wl9_4 wl9_5 1.321
rstrap9_6 wl9_5 wl9_6 1.321
rstrap9_7 wl9_6 wl9_7 1.321
rstrap9_8 wl9_7 wl9_8 1.321
rstrap9_9 wl9_8 wl9_9 1.321
rstrap9_10 wl9_9 wl9_10 1.321
rstrap9_11 wl9_10 wl9_11 1.321
rstrap9_12 wl9_11 wl9_12 1.321
rstrap9_13 wl9_12 wl9_13 1.321
rstrap9_14 wl9_13 wl9_14 1.321
rstrap9_15 wl9_14 wl9_15 1.321
rstrap10_1 wl10 wl10_1 1.321
rstrap10_2 wl10_1 wl10_2 1.321
rstrap10_3 wl10_2 wl10_3 1.321
rstrap10_4 wl10_3 wl10_4 1.321
rstrap10_5 wl10_4 wl10_5 1.321
rstrap10_6 wl10_5 wl10_6 1.321
rstrap10_7 wl10_6 wl10_7 1.321
rstrap10_8 wl10_7 wl10_8 1.321
rstrap10_9 wl10_8 wl10_9 1.321
rstrap10_10 wl10_9 wl10_10 1.321
rstrap10_11 wl10_10 wl10_11 1.321
rstrap10_12 wl10_11 wl10_12 1.321
rstrap10_13 wl10_12 wl10_13 1.321
rstrap10_14 wl10_13 wl10_14 1.321
rstrap10_15 wl10_14 wl10_15 1.321
rstrap11_1 wl11 wl11_1 1.321
rstrap11_2 wl11_1 wl11_2 1.321
rstrap11_3 wl11_2 wl11_3 1.321
rstrap11_4 wl11_3 wl11_4 1.321
rstrap11_5 wl11_4 wl11_5 1.321
rstrap11_6 wl11_5 wl11_6 1.321
rstrap11_7 wl11_6 wl11_7 1.321
rstrap11_8 wl11_7 wl11_8 1.321
rstrap11_9 wl11_8 wl11_9 1.321
rstrap11_10 wl11_9 wl11_10 1.321
rstrap11_11 wl11_10 wl11_11 1.321
rstrap11_12 wl11_11 wl11_12 1.321
rstrap11_13 wl11_12 wl11_13 1.321
rstrap11_14 wl11_13 wl11_14 1.321
rstrap11_15 wl11_14 wl11_15 1.321
rstrap12_1 wl12 wl12_1 1.321
rstrap12_2 wl12_1 wl12_2 1.321
rstrap12_3 wl12_2 wl12_3 1.321
rstrap12_4 wl12_3 wl12_4 1.321
rstrap12_5 wl12_4 wl12_5 1.321
rstrap12_6 wl12_5 wl12_6 1.321
rstrap12_7 wl12_6 wl12_7 1.321
rstrap12_8 wl12_7 wl12_8 1.321
rstrap12_9 wl12_8 wl12_9 1.321
rstrap12_10 wl12_9 wl12_10 1.321
rstrap12_11 wl12_10 wl12_11 1.321
rstrap12_12 wl12_11 wl12_12 1.321
rstrap12_13 wl12_12 wl12_13 1.321
rstrap12_14 wl12_13 wl12_14 1.321
rstrap12_15 wl12_14 wl12_15 1.321
rstrap13_1 wl13 wl13_1 1.321
rstrap13_2 wl13_1 wl13_2 1.321
rstrap13_3 wl13_2 wl13_3 1.321
rstrap13_4 wl13_3 wl13_4 1.321
rstrap13_5 wl13_4 wl13_5 1.321
rstrap13_6 wl13_5 wl13_6 1.321
rstrap13_7 wl13_6 wl13_7 1.321
rstrap13_8 wl13_7 wl13_8 1.321
rstrap13_9 wl13_8 wl13_9 1.321
rstrap13_10 wl13_9 wl13_10 1.321
rstrap13_11 wl13_10 wl13_11 1.321
rstrap13_12 wl13_11 wl13_12 1.321
rstrap13_13 wl13_12 wl13_13 1.321
rstrap13_14 wl13_13 wl13_14 1.321
rstrap13_15 wl13_14 wl13_15 1.321
rstrap14_1 wl14 wl14_1 1.321
rstrap14_2 wl14_1 wl14_2 1.321
rstrap14_3 wl14_2 wl14_3 1.321
rstrap14_4 wl14_3 wl14_4 1.321
rstrap14_5 wl14_4 wl14_5 1.321
rstrap14_6 wl14_5 wl14_6 1.321
rstrap14_7 wl14_6 wl14_7 1.321
rstrap14_8 wl14_7 wl14_8 1.321
rstrap14_9 wl14_8 wl14_9 1.321
rstrap14_10 wl14_9 wl14_10 1.321
rstrap14_11 wl14_10 wl14_11 1.321
rstrap14_12 wl14_11 wl14_12 1.321
rstrap14_13 wl14_12 wl14_13 1.321
rstrap14_14 wl14_13 wl14_14 1.321
rstrap14_15 wl14_14 wl14_15 1.321
rstrap15_1 wl15 wl15_1 1.321
rstrap15_2 wl15_1 wl15_2 1.321
rstrap15_3 wl15_2 wl15_3 1.321
rstrap15_4 wl15_3 wl15_4 1.321
rstrap15_5 wl15_4 wl15_5 1.321
rstrap15_6 wl15_5 wl15_6 1.321
rstrap15_7 wl15_6 wl15_7 1.321
rstrap15_8 wl15_7 wl15_8 1.321
rstrap15_9 wl15_8 wl15_9 1.321
rstrap15_10 wl15_9 wl15_10 1.321
rstrap15_11 wl15_10 wl15_11 1.321
rstrap15_12 wl15_11 wl15_12 1.321
rstrap15_13 wl15_12 wl15_13 1.321
rstrap15_14 wl15_13 wl15_14 1.321
rstrap15_15 wl15_14 wl15_15 1.321

* CONTROL LINES ACROSS THE COLUMNS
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

.subckt zamline clk we a0 a1 a2 a3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ vdd vss
xcore clk we a0 a1 a2 a3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ vdd vdd vdd vdd vdd vdd vss zamline_core
.ends
