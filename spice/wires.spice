* Estimated wire loads, 0.2 fF per um of planned wire, lumped per cell.
* Planned pitch: bitcell 2.4 um along the word line by 3.2 um along the bit lines,
* column periphery 20 um tall, decoder row 3.2 um, column-to-column 2.4 um.

* BITCELL SHARE: 3.2 um of each bit line, 2.4 um of word line
.subckt wire_bitcell bl blb wl vss
cbl bl vss 0.64f
cblb blb vss 0.64f
cwl wl vss 0.48f
.ends

* COLUMN PERIPHERY: 20 um of bit line through precharge, write driver and sense amplifier
.subckt wire_periphery bl blb vss
cbl bl vss 4f
cblb blb vss 4f
.ends

* CONTROL LINE ACROSS ONE COLUMN: 2.4 um
.subckt wire_column_span net vss
c net vss 0.48f
.ends

* DECODER ROW: 10 um from predecoder lines to the word-line driver
.subckt wire_row net vss
c net vss 2f
.ends
