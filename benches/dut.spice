* macro under test, its supply and its dout loads
.include ../spice/zamline.spice

* LOGIC LEAVES
* A configuration that lists these as cells supplies its own copies in their place.
.include ../build/cells/inv.spice
.include ../build/cells/nand2.spice
.include ../build/cells/nand3.spice
.include ../build/cells/nor2.spice
.include ../build/cells/dlatch.spice
vdd vdd 0 {vdd}
xdut clk we a0 a1 a2 a3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ vdd 0 zamline

* DOUT LOADS
cdout0 dout0 0 10f
cdout1 dout1 0 10f
cdout2 dout2 0 10f
cdout3 dout3 0 10f
cdout4 dout4 0 10f
cdout5 dout5 0 10f
cdout6 dout6 0 10f
cdout7 dout7 0 10f
cdout8 dout8 0 10f
cdout9 dout9 0 10f
cdout10 dout10 0 10f
cdout11 dout11 0 10f
cdout12 dout12 0 10f
cdout13 dout13 0 10f
cdout14 dout14 0 10f
cdout15 dout15 0 10f
