* CLOCK PHASES AND ENABLES
* Pull-ups are 0.18 um long, because at ff 105 C a 0.15 um PMOS that is off in idle leaks 5 to
* 200 times more. Widths on the timed edges are a third up to make up the drive.
.subckt control clk we_l clk_d wl_cut_n pre_b wl_en wen write_n len lenb vdd vss

* NON-OVERLAP DELAY
* Every stage pairs a strong short device for the rising clk edge with a weak 0.35 um one for the
* falling edge. clk_d follows a rising clk within 0.2 ns, so the word line is not held back, and falls
* late enough that precharge and the latches return well after the word line and wen are down.
xdelay1 clk delay1 vdd vss inv wn=1.0 wp=0.42 lnmos=0.15 lpmos=0.35     $ weak pull-up
xdelay2 delay1 delay2 vdd vss inv wn=0.42 wp=2.6 lnmos=0.35 lpmos=0.18  $ weak pull-down
xdelay3 delay2 delay3 vdd vss inv wn=1.0 wp=0.42 lnmos=0.15 lpmos=0.35  $ weak pull-up
xdelay4 delay3 clk_d vdd vss inv wn=0.42 wp=2.6 lnmos=0.35 lpmos=0.18   $ weak pull-down, pull-up drives four gates and the sense chain

* PRECHARGE
xprenor clk_d clk pre_n vdd vss nor2 wn=1.26 wp=5.0 lnmos=0.15 lpmos=0.18    $ wide series pull-up into the 16 um driver
xpredrv pre_n pre_b vdd vss inv wn=3.0 wp=13.0 lnmos=0.15 lpmos=0.18         $ 48 precharge gates and 38 um of wire, high before any word line

* WORD-LINE ENABLE
* On a read the word line falls on wl_cut_n from the sense chain, so the cell stops discharging
* its bit line. A full swing on every read cost about 10 uW at tt.
xwlnand clk_d clk wl_cut_n wl_n vdd vss nand3 wn=1.68 wp=1.68 lnmos=0.15 lpmos=0.18   $ clk_d at the top of the stack, it arrives last on the rising edge
xwldrv wl_n wl_en vdd vss inv wn=2.0 wp=5.0 lnmos=0.15 lpmos=0.18            $ 16 row gates and 51 um of decoder wire

* WRITE PHASE
* write_n is low from the end of precharge to its start again, on writes only. It holds the sense
* amplifier's pass devices off through a write (iso in the sense-enable delay), and wen follows it,
* so those devices are off before the written bit line falls. Held up by we_l alone it stayed up
* through the next precharge whenever we changed early, and left s or sb low into a read.
xwcnand pre_b we_l write_n vdd vss nand2 wn=4.0 wp=6.0 lnmos=0.15 lpmos=0.18   $ pre_b at the top of the stack; the isolation gate's 14 um and 38 um of wire
xwcinv write_n write_cut vdd vss inv wn=0.84 wp=2.1 lnmos=0.15 lpmos=0.18      $ the wen gate alone

* WRITE ENABLE
* On a write wen rises after write_n falls, about two gates after pre_b is up and ahead of the word
* line, so the written bit line is low when the cell opens and the old data no longer pulls the other
* bit line down before the cell flips. Gated from wl_en it rose with the word line, and that bit
* line fell to about 0.8 V at tt. Gated from clk_d it rose within 10 ps of pre_b reaching 90% of
* vdd at ff; gated after pre_b it cannot rise before precharge is off. It falls with clk, as wl_en
* does.
xwenand clk write_cut wen_n vdd vss nand2 wn=1.26 wp=1.68 lnmos=0.15 lpmos=0.18 $ clk at the top of the stack, for the falling edge
xwendrv wen_n wen vdd vss inv wn=3.0 wp=5.0 lnmos=0.15 lpmos=0.18               $ 32 write-driver gates and 38 um of wire, quick fall

* LATCH ENABLE
xlennor clk_d clk latch_open vdd vss nor2 wn=0.42 wp=1.26 lnmos=0.15 lpmos=0.18  $ small, the latches are meant to open late
xlenbdrv latch_open lenb vdd vss inv wn=0.84 wp=2.1 lnmos=0.15 lpmos=0.18        $ 42 gates of 21 latches and their wire
xlendrv lenb len vdd vss inv wn=0.84 wp=2.1 lnmos=0.15 lpmos=0.18                $ 42 gates of 21 latches and their wire
.ends
