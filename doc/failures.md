# Design failures

Each failure met while building the first cut, with its cause and its fix.

## Sense latch slow to regenerate at cold slow corners
With the cross-coupled PMOS at L = 0.30 um, the latch balanced near 0.6 to 0.7 V with about 2 uA flowing, so a split within a millivolt of the offset took 4.4 ns to resolve at ss. In the sense bench, 9 of 50 samples at tt -40 C had not resolved within 1 ns. The PMOS went to 1.0/0.15 um (1.3 ns for 0.1 mV, offset sigma unchanged), sae is held for 2 ns in the sense bench, and the offset script takes a single unresolved step between the two groups as the offset.

## Set and reset together in the output latch
The s and sb inverters trip at 0.68 to 0.99 V, above the sense latch's balance point, so a slow decision can assert set and reset at once and glitch dout. A low-trip inverter cured it but cost 150 to 300 ps of dout delay, so the fast inverter stays. No glitch was seen at 100 mV of split or more at any corner tried, and the sense bench judges dout only on steps that settled 0.4 ns before sae fell.

## dout too slow at ss
A NAND-NAND latch and a plain buffer put five gates behind the sense amplifier, and dout came 0.46 ns after sae at ss against a 0.4 ns budget. dout is now NAND(set_b, qob), which raises dout straight from set_b (0.35 ns at ss) and still equals qo whenever set_b is high.

## Timestep too small in the sense bench
With a 20 ps maximum step, ngspice stopped past 130 ns on a one-rounding-unit step at a source breakpoint, and a B-source staircase failed the same way. The bench now builds its PWL staircase in the control section with `alter @vbl[pwl]` and sets no maximum step.

## Isolation PMOS turn off early in the sae edge
The sae gate rises while the discharging bit line falls, so the isolation PMOS cut off near the start of the edge. At ss the split was 310 mV at sae 50% but 45 mV at sae 10%, and with sae launched almost with the word line the latch saw about 1 mV and read wrong data. The read bench takes the split at sae 10% of vdd.

## Read bench ran for 9 minutes
`.tran 10p 90n` also set the largest step to 10 ps, so 90 ns of the whole macro took 444 s of analysis. A print step of 100 ps gave 60 s with the same split and access within 2%. The macro, power and hold benches use 100 ps too.

## Measures taken at another measure's time
`.meas ... find v(bl) at=tsae1` failed, because ngspice evaluates `at=` when it reads the deck, before tsae1 exists. The read bench uses `find ... when v(xdut.sae)=...` instead.

## Truncated margin file accepted by the macro checker
The first macro checker read a `margin.txt` cut at a line boundary and reported the margin of the cycles it held. It now requires the file to reach the last falling edge, and a test covers it.

## Supply power over the limit
The first whole macro drew 333 uW at tt (`signoff sim signoff/zamline.toml power`, schematic) against the specification's 250 uW. Supplies split by block showed the output latches taking 123 uW: their s and sb inverters sat on the slow recovery of s and sb through the isolation PMOS after every access and drew crowbar current. Their pull-ups now pass through a PMOS on the local sae complement, and an NMOS on it holds their outputs low, so they are off while sae is low (output latches 36 uW, macro 247 uW). Wire loads on the latch enables then brought it to 250.3 uW. Two more cuts followed: the read word line now falls once the sense amplifier fires (sae_n low), so a read no longer discharges its bit line fully, and the precharge devices went from 0.84 to 0.5 um. The macro drew 237 uW in the CI run of the first landing (schematic, tt), on a bench that, as found later, wrote 0x5555 to every word.

## Leaking PMOS at ff 105 C
A 0.15 um pfet_01v8 that is off leaks about 19 nA per um at ff, 1.98 V, 105 C. The first idle periphery drew 10.7 uA (42 nA per bit), and the bitcell's 0.42/0.15 um pull-up alone leaked 8 nA. The logic PMOS went to 0.18 um, with the timed pull-ups about 30% wider, and the sizing search moved the bitcell pull-up to 0.18 um (1.7 nA).

## wen overlapping precharge at ff
Gated from clk_d, wen rose only 8 ps after pre_b reached 90% of vdd at ff, and 16 ps before it in one trial, so the write drivers could fight the precharge. wen was then gated from wl_en, so it rose with the word line, at least 170 ps after pre_b. That cost the write energy of the second bit line, and wen now follows write_n, which pre_b itself gates, so it cannot rise before precharge is off (see Output latch power and the timing bench's precharge_gap).

## Subcircuit parameter named ln
A gate leaf with a length parameter `ln` failed with "Expression err: ln", because ln is an ngspice function. The leaves take `lnmos` and `lpmos`.

## li too close where the output latch meets the sense amplifier
The first column failed li.1 and li.3 in both decks where the output latch meets the sense amplifier. The latch's outer vss li stopped 0.095 um short of its top edge, under the sense amplifier's vss li, which starts at the edge. Both are vss, so the latch's outer li now runs to the edge and merges with it.

## Metal3 notches at the column's vdd strap
Once the output latch shrank, the column's via3 stacks, placed at fixed fractions of the latch's height, fell 0.07 to 0.16 um from the latch's own vdd rails on metal3 (met3.2 in both decks). The output latch now takes each vdd rail to the column's metal4 vdd line itself, with a via3 centred on the rail.

## Supply power over the limit with toggling data and the extracted column
Once the power bench toggled every dout bit on every read and flipped every written cell, and the column was extracted, the macro drew 320.1 uW at tt (`signoff sim signoff/zamline.toml power --corner tt`). The columns took 189 uW of it, and within a column the output latch about 80 uW, because its sense gates, set and reset gates and output NAND were sized for the schematic's wire loads. Four cuts were tried, each measured with the same command:

| Attempt | Change | Power (uW) | Read at ss |
|---|---|---|---|
| 1 | output latch halved, sense tail 4.0 to 2.0 um | 276.4 | split 466 mV, access 2.08 ns |
| 2 | a separate isolation signal, NAND of sae_n and the write enable, so the isolation PMOS close before the latch fires | 279.7 | split 775 mV, access 2.12 ns |
| 3 | attempt 1, set and reset as inverters of one and zero (the sense gates already hold them off while sae is low), sense drivers trimmed, chain 0.45 um | 260.7 | split 285 mV, access 2.03 ns |
| 4 | attempt 3 with the last two sense drivers back to 2.4/6.3 and 6.0/16 um | 262.6 | split 268 mV, access 1.90 ns |

Attempt 2 cost more in the control block (11 uW) than it saved in the columns and was withdrawn, with its port. A fifth trial, after review P1-a, cut the read word line from its own two 0.38 um stages after clk_d instead of from sae_n. The bit line at fs then stopped at 0.69 V instead of 0.26 V, but the macro drew 263.1 uW at tt (edited copy of the power deck), so the read swing is a small part of the columns' power. It also moved a port of the control and was withdrawn. Attempt 3 missed the 2 ns access that we keep at ss, because the slower sae edge delayed the latch, so attempt 4 stands. Two other trials were not taken. Trimming the pre_b driver to 2.0/8.4 um saved 1.4 uW. Sizing the word-line cut path for speed (row NAND pull-up 2.2 um, driver pull-down 2.0 um, wl_en pull-down 4.0 um) loaded the row node, so the word line rose 0.13 ns later while the cut came sooner, and the split at ss fell to 8 mV.

The read still discharged its bit line nearly fully, and we first put this down to the sense amplifier pulling the low bit line through the isolation PMOS. That was wrong (see the next section): the cell itself takes the bit line down, because the word line falls four gates after sae_n. A supply per leaf on the schematic column, with each net's extracted capacitance lumped to ground (edited copy of the power deck, 261.7 uW in all), puts the columns' share at 69.4 uW in the precharge, 51.7 uW in the output latches, 29.8 uW in the sense amplifiers and 6.4 uW in the cells. At tt a read still takes its low bit line to 0.15 V, because the tt cell is about 2.5 times faster than the ss cell that sets the chain. Gating wen from clk_d and clk again would save 8.7 uW, since the old data then has less time to pull the other bit line down, but it brings back the overlap of wen with precharge at ff (50 ps from pre_b at 90% to wen at 10%, at 1.98 V and -40 C), so it was not taken. A word-line cut that tracks the cell, such as a replica column, is the lever left for the read swing. With the chain later made four 0.27 um stages (see below), the macro drew 262.7 uW in the CI run of that tree.

## Read and write swings on s and sb
Waveforms of the read bench at tt (column 15, word 15) showed where the columns' power went. On a read, the low bit line was at 0.80 V when sae reached 0.94 V, while s was still at 1.36 V above it, so the cell and not the sense amplifier discharged the bit line. Driving the sense tail from sae through two local inverters, so the isolation PMOS close before the latch fires, changed neither the bit line (0.07 V at the end) nor the access (1.316 ns against 1.319 ns), and was dropped. On a write, s and sb follow the bit lines through the isolation PMOS, which are on while sae is low, so the write driver also discharged s to 0.82 V and the old data took sb to 1.13 V. s and sb carry 16 fF each in the extraction, as much as a bit line. Three more attempts were measured with edited copies of the power deck at tt, and the last with `signoff sim signoff/zamline.toml power --corner tt`:

| Attempt | Change | Power (uW) | Read at ss |
|---|---|---|---|
| 6 | read word-line cut from a minimum NAND3 on the second chain stage | 262.3 | split 323 mV, access 1.94 ns |
| 7 | the same cut from a 1.26/0.84 um NAND3, which stops the tt bit line near 1.0 V | 252.8 | split 656 mV, access 2.02 ns |
| 8 | attempt 7 with the chain at 0.25 um, and a write cut-off PMOS in series with each isolation PMOS, gated by we_l | 243.7 | split 309 mV, access 1.93 ns |

The minimum NAND3 of attempt 6 cut the word line too slowly to matter (the bit line stopped at 0.30 V instead of 0.07 V). The larger NAND3 of attempt 7 doubled the load on the second chain stage, which moved sae 77 ps later at ss and took the access past 2.0 ns, so the chain went from 0.27 to 0.25 um to give the time back. The write cut-off PMOS are off through a write cycle, so s and sb keep their precharged level instead of being discharged to ground with the bit line. The columns went from 152.7 to 128.5 uW, and the input latches from 22.7 to 28.0 uW, because the we latch drove 32 more gates.

## Write cut-off left s or sb low after a read
In attempt 8 the cut-off gates took we_l straight from the input latch. we_l changes when the latches open, at the start of precharge, so after a read followed by a write (or by a read whose we changed early in the low phase, as in the timing bench) the cut-off closed before the low node had recharged through two series PMOS. At sf the low node was still at 0.15 V 2 ns before the next edge, and the next read's latch saw 92 mV instead of 225 mV (review P2-1, edited copies of the read deck with we low only inside the setup and hold window). The cut-off gates now take write_cut = we_l AND pre_b from the control, which is low whenever precharge is on, so s and sb are restored before every access. The same read then gave 164 mV at the latch. The extra driver costs 6.6 uW in the control and saves 4.3 uW in the input latches, and the macro draws 245.6 uW at tt (`signoff sim signoff/zamline.toml power --corner tt`). The power row is met, and the plan's 225 uW budget is missed by about 21 uW.

## Planted sense-chain fault gave no figure
With a chain of two 0.45 um stages, shorting both left sae_n falling straight after clk_d. The read word line is cut by sae_n, so it never rose at the far column, dout never moved, and the read bench's word-line and access measures found nothing. A run without figures is no catch. The chain became four 0.27 um stages with the same delay (0.25 um since attempt 8), and the planted fault drops two of them, so the word line still rises and the split falls to a few tens of millivolts. Since the read word-line cut moved to the second stage, the fault fires sae with the cut, and in the CI run the split fell to at most 48 mV at tt, ff and sf, while at ss and fs the faulty read never moved dout.

## Model split from the peak read current
The first read-access model took the cell's read current with its word line held at the far word line's peak (123 uA at tt) and gave a split of 570 mV at tt, against 347 mV from the read bench on the whole macro. The far word line is still rising through most of the window between its 50% point and sae at 10% (it peaks at 1.58 V at tt only as sae starts, and at 1.40 V at sf, 1.62 V, -40 C), so the cell draws far less than its peak current for most of that time. The model now takes the cell's mean current under the far word line's own waveform, replayed from the front-end block, from its 50% point to the earlier of sae at 10% and its fall (75 uA at tt). In all 45 points of `make shmoo` the word line falls after sae at 10%, so the fall branch of the equation is reached only in its unit test. Since the word-line driver's pull-down went to 2.4 um, the word line falls first at tt (50% at 0.749 ns against sae's 10% at 0.780 ns, model of the CI run of commit f32d6d9), and the fall branch is reached. The sense deck of the first model also read only a 1, while the read bench takes the slower of a 1 and a 0, and the model's access was 6.5% short at tt. With both values it is 3.2% short.

## Bit-line capacitance taken inside the word line's rise
The model then took C_bl from the falling bit line between 0.1 and 0.3 V below vdd, with the word line rising in 150 ps from the moment precharge ends. At ff, 1.98 V, -40 C that whole window lay inside the word line's rise, so the cell drew less than the steady current that the equation divides by, and C_bl came out at 27.3 fF where a steady probe current gives 21.5 fF (review M1). C_bl then grew with the supply, which junction capacitance does not do, and the model's split at 1.98 V fell up to 24% below the column's own. Raising the word line before precharge ends does not help, because precharge cannot hold the bit line against the cell (it sagged 0.3 V). The word line now rises in 50 ps as precharge ends, the window is 0.3 to 0.5 V below vdd, and the current is taken at 0.4 V below vdd. C_bl is 25.6 and 26.4 fF at tt (the two bit lines) and 24.4 fF at ff, 1.98 V, -40 C, and the split there rose from 340 to 381 mV against 462 mV on the whole macro (model blocks run on the saved netlists of those corners). Both bit lines are now taken, and the split is the smaller side's.

## March controller blind to an unknown dout
The first controller compared dout with `!=`, which gives X when dout holds X, and the `if` took that as a pass. With the real-number model's sense offset set to zero, so that every read of a balanced column gives X, the controller ended with pass high and an empty fail map after 80 unknown reads (the March bench with `+offset_mv=0`, run on the first controller). The compare is now `!==`, so an unknown read is flagged at its address. Synthesis treats both alike.

## Transient figures taken at the default step control
Every transient bench ran at ngspice's defaults (trap, reltol 1e-3, largest step equal to the 100 ps print step), and the note on the read bench's run time above compared two such runs with each other. Against gear at a 20 ps step with reltol 1e-4, the read bench's split was 11% low at ss (320 against 360 mV) and its latch split 27% high at fs (87.7 against 69.2 mV), so the latch_split row's margin was 2 to 6 mV, not 22. The latch margin was 43 ps low at ss. The cause is trap's local truncation control on the fast sae, word-line and latch edges with steps as large as the print step. A coarser step, or gear at 50 ps, errs the other way. We now run `make convergence`, which runs each transient bench at ss and fs, and at its rows' own points, under several settings and keeps the cheapest whose figures agree within 2% of the tightest. Each deck states its setting, and the latch_margin row moved from the function bench, which stays at the defaults because it only counts bit errors, to the converged timing bench.

The first reference, gear at 20 ps with reltol 1e-4, was not converged either. Gear at 10 ps with reltol 1e-5 and at 5 ps with reltol 1e-6 agree with each other within 0.9%, and put the latch split at fs at 66.5 mV, where the first reference gave 69.2 mV and gear at 20 ps 70.2 mV, the setting that the read bench had taken from it. The read bench now runs trap at reltol 1e-4 with a 50 ps step, within 1.6% of the finest setting at ss and fs. The latch_split row is then met by less than a millivolt of converged margin at fs.

## Sense bench at a 50 ps step
To bring CI within its time, the sense bench's print step went from 10 to 50 ps with trap, which gave the same offsets as 10 ps on four samples at ss and fs. In the CI run of that change all 50 samples at sf, -40 C failed to measure, because the latch decided 1 at -21 mV and 0 at 17 mV (decisions overlap), so the sense_offset row gave no value. The convergence check had not run the bench at sf, where its own row sits and the latch resolves slowest. The check now runs the sense bench with four mismatch samples at fs and at every point of its own row (ss and sf, -40 and 105 C). The bench uses trap at a 20 ps print step, which agreed there with the tightest setting, where gear at 20 ps moved one sample's offset at fs by 8 mV. Gear at 20 ps had given the same offsets as 10 ps on twelve samples at sf, -40 C, in two thirds of the time.

## Hold leakage chosen by the solver
With KLU the hold bench gave 4.09 nA a bit at ff, 1.98 V, 105 C, and 3.42 nA with ngspice's default solver on the same deck. The bench only writes, so the 16 output latches keep the state of the operating point, and the two solvers settled them differently. With every output latch started at dout 0 by `.ic`, both solvers gave 4.14 nA, and with every one at dout 1 the macro leaks 3.42 nA (`signoff sim` of the hold bench and of a copy with the other state, at ff). The bench now starts every output latch at dout 0, the leakier state.

## Latch split held back by the pass PMOS at sf
With one 1.5 um pass PMOS a side in place of the isolation and write cut-off pair, the read bench on an edited copy of the extracted column (cut-off devices removed, isolation devices widened) gave 70% of the split on s and sb at fs but 54% at sf. The four-stage chain fired sae while s and sb still lagged the bit lines. Two more chain stages, which leave the cut on the second stage, let them settle: 96% at fs and 76% at ss, but still 55 to 58% at sf, where s and sb stopped near 1.18 V over a bit line at 0.79 to 0.81 V. At sf, -40 C the slow PMOS, with 0.45 V of body bias, cannot pull its source much below 1.2 V, so the latch cannot see more than about 0.45 V of any split. Moving iso from sae's stage to two gates after sae changed nothing there (sb at 1.186 against 1.176 V).

The split at sf was simply too large (785 mV on the drawn column, against 368 mV at fs), because the far word line took about 0.2 ns to fall after the cut. The word-line driver's pull-down went from 1.0 to 2.4 um, with the row NAND3 left as it was. The split at sf fell to 584 mV and the transfer rose to 64%, and fs kept 222 mV of split with 94% on the latch (`signoff sim signoff/zamline.toml read` on copies of the tree with the pull-down at 1.0, 1.2, 1.4, 1.7, 2.0 and 2.4 um, at fs, sf and ss). An attempt that also widened the row NAND3's pull-ups to 1.68 um, on the edited column, collapsed the split at fs to 45 mV, as the cut-path sizing of an earlier attempt did: the larger row node delays the word line's rise while the cut comes sooner. With iso then taken beside sae instead of two gates after it (review R4-1), the CI run of commit f32d6d9 gave 567 mV of split at sf with 74.8% on the latch.

## Output latch power
On the edited column the macro drew 262.7 uW at tt with the new sense path, and the sense amplifiers' and output latches' own supply took 2.25 pJ a read. The output latch's saeb inverter, its sae-gated NOR sense gates and its set and reset inverters all swing on every read in every column. s and sb rest high and only the loser of a read falls, so they now set and reset a NAND latch directly, and that supply fell to 0.82 pJ a read (213.6 uW in all, edited column). Before sae the falling side follows its bit line, by at most about 0.45 V at sf, and always towards the value that the sense amplifier then decides, so a partial set ahead of sae goes the right way.

## Planted sense-chain fault with six stages
With six chain stages the plan's slip, two inverters short, fires sae where the four-stage chain did, and the split holds: on a copy with chain5 and chain6 removed the read bench at sf gave 286 mV of split and 169 mV on the latch, and only the transfer row missed, at 59.1% against 60%. A fault caught by so thin a miss proves little, so the planted slip now wires the sense-enable gate to the cut's tap (chain2), as a slip of the new chain could. sae then fires with the cut, and in the CI run of commit f32d6d9 the split fell to 3.7 to 42 mV at the five corners and the model's split to 15 mV.
