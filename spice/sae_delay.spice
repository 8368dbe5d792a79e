* SENSE-ENABLE DELAY
* Pull-ups outside the chain are 0.18 um long against leakage at ff 105 C, as in the control.
.subckt sae_delay clk clk_d rd wl_cut_n sae_n sae vdd vss

* CHAIN
* Four 0.25 um stages rather than two long ones, so that losing a pair still lets the word line
* rise.
xchain1 clk_d chain1 vdd vss inv wn=0.42 wp=0.84 lnmos=0.25 lpmos=0.25   $ delay stage, minimum width
xchain2 chain1 chain2 vdd vss inv wn=0.42 wp=0.84 lnmos=0.25 lpmos=0.25  $ delay stage, minimum width
xchain3 chain2 chain3 vdd vss inv wn=0.42 wp=0.84 lnmos=0.25 lpmos=0.25  $ delay stage, minimum width
xchain4 chain3 chain4 vdd vss inv wn=0.42 wp=0.84 lnmos=0.25 lpmos=0.25  $ delay stage, minimum width

* READ WORD-LINE CUT
* Taken two stages before sae, so the word line falls about as sae rises at ss and the bit line
* stops near 1 V at tt instead of at ground. The split is held on the bit lines once the word
* line is off.
xcut chain2 clk rd wl_cut_n vdd vss nand3 wn=1.26 wp=0.84 lnmos=0.15 lpmos=0.18

* GATE AND DRIVE
xgate chain4 clk rd sae_n vdd vss nand3 wn=1.26 wp=0.84 lnmos=0.15 lpmos=0.18  $ chain at the top of the stack, it arrives last
xdrive1 sae_n drive1 vdd vss inv wn=0.84 wp=2.2 lnmos=0.15 lpmos=0.18          $ first of three, fanout about 3
xdrive2 drive1 drive2 vdd vss inv wn=2.4 wp=6.3 lnmos=0.15 lpmos=0.18          $ fanout about 3
xdrive3 drive2 sae vdd vss inv wn=6.0 wp=16.0 lnmos=0.15 lpmos=0.18            $ 16 sense amplifiers and saeb inverters, 38 um of wire
.ends
