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
* Taken two stages before sae, so the word line falls about as sae rises at ss and the bit line
* stops near 1 V at tt instead of at ground. The split is held on the bit lines once the word
* line is off.
xcut chain2 clk rd wl_cut_n vdd vss nand3 wn=1.26 wp=0.84 lnmos=0.15 lpmos=0.18

* GATE AND DRIVE
xgate chain6 clk rd sae_n vdd vss nand3 wn=1.26 wp=0.84 lnmos=0.15 lpmos=0.18  $ chain at the top of the stack, it arrives last
xdrive1 sae_n drive1 vdd vss inv wn=0.84 wp=2.2 lnmos=0.15 lpmos=0.18          $ first of three, fanout about 3
xdrive2 drive1 drive2 vdd vss inv wn=1.2 wp=3.2 lnmos=0.15 lpmos=0.18          $ fanout about 3
xdrive3 drive2 sae vdd vss inv wn=3.0 wp=8.0 lnmos=0.15 lpmos=0.18             $ 16 sense-amplifier tails, 38 um of wire and the isolation inverter

* ISOLATION
* iso = sae OR NOT write_n turns off the one pass PMOS a side between the bit lines and s and sb.
* On a read it follows sae by two gates, so the pass devices are still fully on at sae 10% and
* close once the tail conducts; the latch pulls the low bit line a little further meanwhile. On a
* write it rises one gate after write_n falls, ahead of wen.
xisoinv sae sae_late_n vdd vss inv wn=2.0 wp=5.0 lnmos=0.15 lpmos=0.18           $ fanout about 2
xisonand sae_late_n write_n iso vdd vss nand2 wn=6.0 wp=8.0 lnmos=0.15 lpmos=0.18   $ 32 pass gates of 1.5 um and 38 um of wire; parallel pull-ups for the cut
.ends
