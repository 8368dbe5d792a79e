* SENSE-ENABLE DELAY
* Pull-ups outside the chain are 0.18 um long against leakage at ff 105 C, as in the control.
.subckt sae_delay clk clk_d rd write_n wl_cut_n sae_n sae iso vdd vss

* CHAIN
* Six 0.25 um stages rather than three long ones, so that losing a pair still lets the word line
* rise. The last two let s and sb settle onto the bit lines after the word-line cut and before
* iso closes; with four, s and sb lagged the bit lines by about 0.13 ns at sf.
xchain1 clk_d chain1 vdd vss inv wn=0.42 wp=0.84 lnmos=0.25 lpmos=0.25   $ delay stage, minimum width
xchain2 chain1 chain2 vdd vss inv wn=0.42 wp=0.84 lnmos=0.25 lpmos=0.25  $ delay stage, minimum width
xchain3 chain2 chain3 vdd vss inv wn=0.42 wp=0.84 lnmos=0.25 lpmos=0.25  $ delay stage, minimum width
xchain4 chain3 chain4 vdd vss inv wn=0.42 wp=0.84 lnmos=0.25 lpmos=0.25  $ delay stage, minimum width
xchain5 chain4 chain5 vdd vss inv wn=0.42 wp=0.84 lnmos=0.25 lpmos=0.25  $ delay stage, minimum width
xchain6 chain5 chain6 vdd vss inv wn=0.42 wp=0.84 lnmos=0.25 lpmos=0.25  $ delay stage, minimum width

* READ WORD-LINE CUT
* Taken four stages before sae, so the read word line is falling as sae rises and the low bit
* line stops near 1.4 V at tt instead of at ground. The split is held on the bit lines once the
* word line is off.
xcut chain2 clk rd wl_cut_n vdd vss nand3 wn=1.26 wp=0.84 lnmos=0.15 lpmos=0.18

* GATE AND DRIVE
xgate chain6 clk rd sae_n vdd vss nand3 wn=1.26 wp=0.84 lnmos=0.15 lpmos=0.18  $ chain at the top of the stack, it arrives last
xdrive1 sae_n drive1 vdd vss inv wn=0.84 wp=2.2 lnmos=0.15 lpmos=0.18          $ first of three, fanout about 3
xdrive2 drive1 drive2 vdd vss inv wn=2.4 wp=6.3 lnmos=0.15 lpmos=0.18          $ into drive3 and the isolation gate, fanout about 3
xdrive3 drive2 sae vdd vss inv wn=3.0 wp=8.0 lnmos=0.15 lpmos=0.18             $ 16 sense-amplifier tails and 38 um of wire

* ISOLATION
* iso = sae OR NOT write_n turns off the one pass PMOS a side between the bit lines and s and sb:
* on a read with sae, on a write one gate after write_n falls, ahead of wen. Taken from drive2, it
* rises with sae. Taken two gates after sae it lagged by 0.14 to 0.25 ns, and the latch then
* regenerated against the bit lines (sae to dout 0.60 ns at ss).
xisonand drive2 write_n iso vdd vss nand2 wn=6.0 wp=8.0 lnmos=0.15 lpmos=0.18     $ 32 pass gates of 1.5 um and 38 um of wire; parallel pull-ups for the cut
.ends
