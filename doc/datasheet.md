# Zamline datasheet

Zamline is a 16-word by 16-bit single-port 6T SRAM for SKY130, built from nfet_01v8 and pfet_01v8 under the ordinary logic rules, for 1.62 to 1.98 V and -40 to 105 C. It buffers one line of a CMOS image sensor. One rising edge of clk starts one access, a read or a write of one whole word. Each row is one word, so every column has its own precharge, write driver, sense amplifier and output latch.

The bitcell and the column are drawn in Magic and extracted with capacitance only. The word line is strapped in metal1, and the macro netlist adds the strap's resistance between columns (1.32 ohm a column). The decoder, control, sense-enable delay and input latches are schematic netlists with estimated wire loads. Every figure of the Results table comes from transistors, except the model rows, which compare the read-access model with them. The March C- self-test controller is synthesisable SystemVerilog and goes through the stock OpenROAD flow on sky130hd.

## Ports

| Port | Direction | Description |
|---|---|---|
| clk | input | Rising edge starts an access; idle with clk low. 50 MHz, 50% duty. The high phase of a write must not exceed 40 ns (s and sb float while it lasts). Its edges must be no slower than the benches' 150 ps (0 to 100%, through 200 ohm): a slower rising edge shortens the read word line, and reads fail at the fast corner, cold. |
| we | input | 1 writes din to addr, 0 reads addr. Sampled with addr and din at the rising edge. |
| addr[3:0] | input | Word address, a0 the LSB. |
| din[15:0] | input | Write data. |
| dout[15:0] | output | Read data. Changes only on a read and holds until the next read. |
| vdd, vss | supply | 1.62 to 1.98 V. Cell bodies tie to vdd and vss. |

Inputs must be stable from 2 ns before the rising edge to 1 ns after it. The timing bench drives their inverse outside that window. The other benches change them at the falling edge. Every bench drives the inputs through 200 ohm with 150 ps edges and loads each dout with 10 fF.

![Read cycle at tt with the input window](timing.png)

The timing diagram is the read of a 1 at word 15, column 15, from the read bench at tt, 1.8 V, 27 C of the CI run of commit f32d6d9 (`make plots` draws it from its own run). The word line is the one at the farthest column, and it is cut four chain stages before sae.

## Operation

clk_d is clk delayed by four inverters, each strong for the rising edge and weak (0.35 um) for the falling one. Precharge is on while clk and clk_d are both low, and the word line and wen only while both are high, so the two never overlap. The 21 input latches are transparent while precharge is on, so they close at the rising edge and open again only after the word line and wen have fallen.

On a write, write_n falls once pre_b is up. It raises iso, which turns off the sense amplifiers' pass PMOS, and two gates later wen, ahead of the word line. The write drivers pull one bit line of every column to ground before the cell opens, so the cell flips at once and the old data no longer pulls the other bit line down first. s and sb stay near vdd through the write.

On a read, sae rises after a six-stage chain from clk_d, gated by the latched read. The read word line is cut from the second stage of the same chain (wl_cut_n), and its 2.4 um pull-down drops it quickly, so the split is held on the bit lines by the time sae rises. s and sb follow the bit lines through one 1.5 um pass PMOS a side, and the last two stages of the chain give them time to settle after the cut. iso rises with sae (about 40 ps behind it at tt) and cuts them off, the latch resolves, and the output latch, a NAND set-reset latch driven straight from s and sb, takes the result. The falling clk edge drops the word line, wen and sae, iso follows sae, and s and sb are restored with the bit lines in precharge.

The read word line's peak at the far column is set by the early cut, not by the strap. It rises for only about 0.2 ns before the cut arrives, and at tt it peaks at 1.51 V (the read-access model of the CI run of commit f32d6d9), so a longer strap or a slower driver changes the split through the word line's timing, not through its resistance.

![Read waveforms](read.png)

The read waveforms are the read bench's at tt, 1.8 V, 27 C, from the CI run of commit f32d6d9 (`make plots` draws them from its own run).

## Bitcell

| Device | Textbook (lesson's cell ratio 2) | Zamline |
|---|---|---|
| pull-down | 1.0/0.15 um | 1.0/0.15 um |
| access | 0.5/0.15 um | 0.5/0.20 um |
| pull-up | 0.42/0.15 um | 0.42/0.18 um |

The widths follow the textbook, and the lengths do not. The sizing search (`make window`, 40 fixed mismatch seeds, on the schematic bitcell) gives the reasons in the Bitcell sizing search note:

- The divider rules (cell ratio at least 1.2, pull-up ratio at most 1.2, both in W/L, with the pull-up's strength taken from the saturation currents of 1.0/0.15 um devices) put the access width between 0.109 and 0.833 um for a 0.15 um long device, and between 0.145 and 1.111 um for a 0.20 um one.
- Every access size tried passes except 1.0/0.15 um (cell ratio 1.0, nominal read SNM 189 mV against the search's 200 mV). 0.5/0.20 um has the largest smallest margin (1.63) and gives up 5 uA of read current against 0.5/0.15 um.
- A 0.15 um pull-up leaks 8.0 nA at ff, 1.98 V, 105 C, over the 5 nA per bit of the stretch row. At 0.18 um it leaks 1.7 nA, gives up 6 mV of read SNM and gains 31 mV of write margin.
- In the kit's combined models, section sf has the fast NMOS and slow PMOS, and section fs the opposite. Read SNM is least at sf and write trip least at fs, and the mismatch rows sit at those corners.

The window table, from the same search (schematic bitcell, 1.62 V, worst corner and temperature end, pull-up 0.42/0.18 um):

| Access W/L (um) | cell ratio | read SNM min (mV) | read SNM mean - 4 sigma (mV) | write trip mean - 4 sigma (mV) | read current min (uA) | passes |
|---|---|---|---|---|---|---|
| 0.42/0.15 | 2.38 | 323 | 250 | 188 | 76.3 | yes |
| 0.5/0.15 | 2.00 | 302 | 236 | 287 | 90.8 | yes |
| 0.8/0.15 | 1.25 | 226 | 169 | 462 | 133.1 | yes |
| 1.0/0.15 | 1.00 | 189 | 134 | 511 | 152.0 | no |
| 0.42/0.2 | 3.17 | 353 | 296 | 241 | 72.2 | yes |
| 0.5/0.2 | 2.67 | 326 | 271 | 342 | 86.1 | yes |
| 1.0/0.2 | 1.33 | 237 | 189 | 495 | 135.5 | yes |

![Access window](window.png)

The window plot is drawn from the sizing search's access table (`make plots`).

The cell is drawn at these sizes in 2.43 by 3.2 um (7.78 um2), and it tiles by mirroring in x and in y, sharing its rails and n-well taps. Along the word line the pitch is set by one row of NMOS diffusion: the shared vss contact, two pull-downs, two storage drains, two access devices and two bit-line contacts, with 0.27 um of diffusion spacing to the mirrored neighbour. Along the bit line it is set by the word-line strap, the 1.0 um pull-down, the two li tracks of the cross coupling, the NMOS to PMOS spacing across the n-well edge and the 0.42 um pull-up. The word line runs in metal1 (0.23 um wide) with poly only to the access gates, bl, blb and vss run in metal2 with vss between the bit lines, and vdd runs in metal1 on the shared top edge.

![Bitcell layout](bitcell.png)

## Column

The column stacks, from the bottom, the output latch, the sense amplifier, the write driver, 16 bitcells in mirrored pairs and the precharge-equalize, in 2.43 by 74.0 um (180 um2, and 237 um2 in signoff's column.area_um2, which is the box of every layer). Sixteen columns abut along the word line to 38.9 by 74.0 um (2880 um2) of array. The decoder, control, sense-enable delay and input latches are not drawn.

The sense amplifier's input pair lies side by side in one diffusion, with the tail's two fingers between them, and the two halves are mirror images about the column's centre line with the same poly direction. The dummy poly beside both ends of the pair is tied to vss. s and sb reach the output latch's two NAND gates at the same depth with the same neighbours, and in the extraction they carry 3.19 and 3.21 fF of wiring. Metal4 supply lines run down both side edges, mirrored, so bl and blb each see 2.05 fF to them (before, one line over bl gave 2.07 against 1.12 fF). The lines are cut at the write driver, which has no PMOS. The upper pieces are vdd for the cells and precharge, and the lower ones vdd_sa for the sense amplifier and output latch, so the power bench measures the two apart. The write data d and db come down on metal4 to the bottom edge.

![Column layout, in four pieces from the bottom](column.png)

## Results

From the CI run of commit f32d6d9 (`make check` on a clean clone with an empty HOME, which runs `signoff run` on the zamline, bitcell and column configurations). The margin is the distance from the limit. Every transient bench runs at the step control that `make convergence` chose for it (`doc/convergence.md`).

| Row | Limit | Figure | Margin | Where | Netlist |
|---|---|---|---|---|---|
| function_tt, function | 0 errors of 512 | 0 at every corner | | tt, ss, ff, sf, fs | extracted column |
| latch_margin (project) | at least 100 ps | 478 ps (983 ps at ss) | 378 ps | ff | extracted column |
| setup_hold (project) | 0 errors of 96 | 0 at ss and ff | | ss, ff | extracted column |
| wen_after_precharge (project) | at least 0 ps | 104 ps (205 ps at ss) | 104 ps | ff | extracted column |
| read_snm | at least 160 mV | 330 mV | 170 mV | sf, 1.62 V, 105 C | extracted bitcell |
| read SNM mean - 4 sigma, 200 samples | at least 60 mV | 298 mV cold, 270 mV hot | 210 mV | sf, 1.62 V, 105 C | extracted bitcell |
| write trip mean - 4 sigma, 200 samples | at least 150 mV | 331 mV cold, 306 mV hot | 156 mV | fs, 1.62 V, 105 C | extracted bitcell |
| split | at least 100 mV | 220 mV | 120 mV | fs | extracted column, fifteen neighbours |
| latch_split (project) | at least 66 mV | 216 mV | 150 mV | fs | extracted column |
| latch_split_budget (project) | at least 100 mV | 216 mV | 116 mV | fs | extracted column |
| transfer (project) | at least 60% | 74.8% | 14.8 points | sf | extracted column |
| read_access | at most 4 ns | 1.81 ns | 2.19 ns | ss | schematic decoder, extracted column |
| wl_delay (project) | at most 1.0 ns | 0.81 ns | 0.19 ns | ss | schematic decoder, extracted column |
| power | at most 250 uW | 199.7 uW | 50.3 uW | tt, 1.8 V, 27 C | extracted column |
| power_budget (project) | at most 225 uW | 199.7 uW | 25.3 uW | tt, 1.8 V, 27 C | extracted column |
| sense_offset (project) | sigma at most 15 mV | 9.1 mV | 5.9 mV | ss, -40 C, 50 samples | extracted sense amplifier and output latch |
| sense_offset_mean (project) | within 5 mV | 1.8 mV | 3.2 mV | ss, 105 C, 50 samples | extracted sense amplifier and output latch |
| hold_leakage (stretch) | at most 5 nA per bit | 3.40 nA | 1.60 nA | ff, 1.98 V, 105 C | extracted column |
| model_access | within 15% | 1.37% | 13.6 points | tt | model against the extracted column |
| model_split (project) | at least 100 mV | 493 mV | 393 mV | tt | model |
| march_bench | 0 failures | 0 | | Icarus | real-number model |
| march_reset | 0 unknown outputs | 0 | | Icarus | RTL |
| march_bench_gates (project) | 0 failures | 0, and the unknown-cell case a listed miss | | Icarus | synthesised controller |
| march_reset_gates (project) | 0 unknown outputs | 0 | | Icarus | synthesised controller |
| flow_violations | 0 | 0 | | slow and fast | routed controller |
| flow_setup | at least 0 ns | 1.845 ns | 1.845 ns | slow (ss, 1.60 V, -40 C Liberty) | routed controller |
| flow_hold | at least 0 ns | 0.211 ns | 0.211 ns | fast (ff, 1.95 V, 100 C Liberty) | routed controller |
| flow_dout_low_voltage (project) | at least 0 ns | 1.449 ns | 1.449 ns | ss, 1.28 V, -40 C Liberty | routed controller |

The split is taken at sae 10% of vdd at column 15, the farthest from the word-line drivers, on word 15, and the transfer is the latch split over the split, the smaller of a read of 1 and of 0. Both are taken on the edge column of one extracted column with fifteen neighbours as loads; the plan sets the latch split's budget on an interior column of the extracted array, which is not drawn yet. Read SNM sigma is 11.0 mV cold and 12.1 mV hot, and write trip sigma 27.1 mV cold and 28.3 mV hot. The sense-offset rows simulate the extracted sense amplifier and output latch, with iso 40 ps after sae as in the macro and the bit lines driven through 200 ohm. The function and timing checks also count every dout bit that a write moves.

Read path at each corner, from the read bench of the same run (column 15, word 15, trap at reltol 1e-4 and a 50 ps step). The latch split is s - sb at sae 10%.

| Corner | clk to word line (ns) | clk to sae (ns) | split (mV) | latch split (mV) | transfer (%) | sae to dout (ns) | access (ns) |
|---|---|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 0.57 | 0.83 | 413 | 390 | 94.5 | 0.37 | 1.19 |
| ss, 1.62 V, -40 C | 0.81 | 1.21 | 429 | 386 | 89.8 | 0.60 | 1.81 |
| ff, 1.98 V, 105 C | 0.45 | 0.65 | 401 | 386 | 96.2 | 0.26 | 0.91 |
| sf, 1.62 V, -40 C | 0.76 | 1.13 | 567 | 426 | 74.8 | 0.53 | 1.65 |
| fs, 1.62 V, 105 C | 0.68 | 0.99 | 220 | 216 | 98.2 | 0.46 | 1.45 |

The access at ss splits into 1.21 ns from clk to sae against 1.4 ns of the plan's budget (clk_d and chain) and 0.60 ns from sae to dout against 0.55 ns (sense amplifier and output latch), 1.81 ns against 2.0 ns in all. A read of 1 passes three gates of the output latch and a read of 0 two, so the read of 1 is the slower (0.52 ns for a 0 at ss). At sf, -40 C the pass PMOS cannot carry s and sb much below 1.2 V, so the latch sees at most about 0.45 V of any split there, and sf has the least transfer.

The read bench also ran at every process, at 1.62, 1.8 and 1.98 V and at -40, 27 and 105 C, and the timing bench at its four worst points and at tt, sf and fs, in `doc/crossings.md` (`make crossings` on this tree, at its step control). Every one of the 52 runs met its rows. The split runs from 220 mV (fs, 1.62 V, 105 C) to 627 mV (sf, 1.98 V, -40 C), the latch split is least at the same fs point (216 mV), and the transfer is least at sf, 1.62 V, -40 C (74.8%) and at least 89% wherever the process is not sf. The longest access (1.81 ns) and word-line delay (0.81 ns) are at ss, 1.62 V, -40 C. The least latch margin (433 ps), precharge gap (95 ps) and lead of wen over the word line (111 ps) are all at ff, 1.98 V, -40 C. At tt and 1.8 V the split falls smoothly with temperature (455, 413 and 356 mV at -40, 27 and 105 C).

## Power

The power bench writes and reads in turn at 50 MHz, 1.8 V and 27 C, on words holding inverse checkerboards, so every write flips the cells it writes and every read toggles every dout bit. Each block has its own supply source in the bench, the columns two of them (vdd for the cells and precharge, vdd_sa for the sense amplifiers and output latches), so the breakdown is measured. The power is averaged over eight cycles after four warm-up cycles, and the energy of a write or a read is the charge of its supply over the cycle from its rising edge to the next, precharge included, averaged over the four of each. The figures come from the power bench of the CI run of commit f32d6d9.

| Block | Power (uW) | Energy a write (pJ) | Energy a read (pJ) |
|---|---|---|---|
| input latches | 17.1 | 0.62 | 0.07 |
| control | 53.7 | 1.28 | 0.87 |
| sense-enable delay, sae and iso drivers | 32.6 | 0.42 | 0.88 |
| decoder | 9.8 | 0.18 | 0.21 |
| cells and precharge, 16 columns | 64.7 | 1.67 | 0.92 |
| sense amplifiers and output latches, 16 columns | 21.8 | 0.00 | 0.87 |
| total | 199.7 | 4.17 | 3.81 |

The total meets the 250 uW row by 50.3 uW and the plan's 225 uW budget by 25.3 uW. The released macro drew 247.7 uW, 130.0 of it in the columns, and three changes took the columns to 86.5 uW:

- The output latch is a NAND set-reset latch driven straight from s and sb. The sae-gated sense gates, the saeb inverter and the set and reset inverters that switched in every column on every read are gone. The sense amplifiers' and output latches' supply now takes 0.87 pJ a read, of which the 16 dout loads of 10 fF take about 0.26 pJ (half of 16 x 10 fF x 1.8 V squared, as every read toggles every dout bit).
- On a write, wen rises ahead of the word line, so the old data no longer pulls the second bit line down before the cell flips. The cells and precharge take 1.67 pJ a write, and the sixteen written bit lines' full swing alone is about 1.47 pJ (16 x 28.4 fF x 1.8 V squared, with the bit-line capacitance of the model's run).
- s and sb sit behind one pass PMOS instead of two, and iso keeps them off the bit lines through a write. The loser of a read still falls to ground and is restored through the precharge with its bit line, and the bench's supplies do not separate the two within the cells' and precharge's 0.92 pJ a read.

The power bench runs trap at reltol 1e-4, which agreed with the tightest setting within 0.3% at ss, fs and tt on the released macro. The attempts and their figures are in the design failures note.

## Mismatch

![Read butterfly](butterfly.png)

The butterfly is the snm bench's at sf, 1.62 V, 105 C, the worst corner of the read_snm row (`make plots`).

![Read SNM, write trip and sense offset over their mismatch samples](mismatch.png)

The histograms hold every sample of the mismatch rows of the CI run of commit f32d6d9, with the rows' own seeds (`make plots` runs the same benches): read SNM 342 and 318 mV mean with 11.0 and 12.1 mV sigma at sf, 1.62 V, -40 and 105 C; write trip 439 and 419 mV mean with 27.1 and 28.3 mV sigma at fs; sense offset 9.1 and 8.5 mV sigma at ss, -40 and 105 C (8.7 and 8.3 mV at sf), on the extracted sense amplifier and output latch, with means of 1.5 to 1.8 mV at the four points. The released schematic sense amplifier gave 9.2 and 10.9 mV sigma at ss. The same seeds serve every point, so the four means are not independent. The dotted lines are the goals of 60 mV (read SNM) and 150 mV (write trip) for the mean less 4 sigma, which every sample also clears.

## Read-access model

The model reads access as t(clk to clk_d) + t(chain) + t(SA) + t(out), and the split as I_read (t_sae - t_WL,far) / C_bl. Its bench (`model`) runs five small block decks at the corner on the extracted column and bitcell:

| Block | Gives |
|---|---|
| front end: control, sense-enable delay and decoder, with the 16 columns' cells, sense amplifiers, precharge and write drivers as loads and the strap ladder on word line 15 | t(clk to clk_d), t(chain), t_WL,far and its fall at the farthest column, t_sae at 10%, and their waveforms |
| cell under the far word line's waveform | I_read, the mean current from the word line's 50% point to the earlier of sae and its fall |
| cell at the word line's peak, bit line 0.4 V down | the current for the bit-line slope |
| extracted column, word line up in 50 ps as precharge ends | C_bl, from the slope of the falling bit line from 0.3 to 0.5 V below vdd, once the word line has settled |
| extracted column under the replayed pre_b, word line and sae | t(SA), sae to the latch deciding, and t(out), latch to dout, the slower of a 1 and a 0, and the latch split (s - sb at sae 10%) |

The cell and bit-line blocks run for a 1 (read on blb) and a 0 (read on bl), and the model takes the smaller split. At tt, 1.8 V, 27 C the terms are 0.157 ns clock, 0.686 ns chain, 0.055 ns sense and 0.312 ns output, so 1.210 ns against 1.194 ns on the whole macro (1.37% long). The far word line peaks at 1.51 V and falls through 50% at 0.749 ns, before sae reaches 10% at 0.780 ns, so the window ends at the word line's fall. In that 0.183 ns window the cell draws 76.5 uA (111 uA at the word line's peak) into 28.4 fF, so the split is 493 mV against 413 mV on the whole macro, and the latch split 419 mV against 390 mV. The model's split is 19% over the transistors' here, where on the released macro it was 11% under (318 against 357 mV); we have not traced the change. These figures are from the model bench of the CI run of commit f32d6d9, which also gives the rows.

![Model access and split over process, supply and temperature, with the transistor runs](shmoo.png)

`make shmoo` runs the blocks at every process, at 1.62, 1.8 and 1.98 V and -40, 27 and 105 C (45 runs, 15 core-minutes), and the table in `doc/shmoo.md` sets each point beside the read bench on the whole macro from `make crossings`, both on this tree at its step control. The model's access is within 2.0% of the transistors' at every point. Its split is over the transistors' at all 45 points, by 13% (sf, 1.98 V, 105 C: 555 against 491 mV) to 58% (tt, 1.62 V, -40 C: 601 against 380 mV), where on the released macro it was under at 41 of them. The least model split is 271 mV and the least model latch split 240 mV, both at fs, 1.62 V, 105 C, where the transistors give 220 and 216 mV. No row holds the model's split away from tt, and its error there (19%) has not been traced.

## Self-test

The March C- controller (`rtl/march_c.sv`) runs the six elements over the 16 words and flags every failing word in a word map and every failing dout bit in a column map. Each element writes and expects its March C- value XOR addr[0], so neighbouring words hold inverse data. With solid data a read that leaves dout at the previous read's value would pass at 14 of the 16 addresses, while March C- keeps its fault coverage under any fixed background.

| Port | Direction | Description |
|---|---|---|
| clk | input | the macro's clk, and its only clock |
| rst | input | synchronous, active high, taken at both edges |
| dout[15:0] | input | the macro's read data |
| addr[3:0], we, din[15:0] | output | to the macro, launched at the falling edge |
| fail_map[15:0] | output | bit w set when a read of word w returned a wrong bit |
| column_map[15:0] | output | bit b set when any read returned a wrong dout[b] |
| done | output | set at the rising edge that compares the last read |
| pass | output | done with both maps empty, low whenever done is low |

The sequence is up w0, up r0 w1, up r1 w0, down r0 w1, down r1 w0 and r0, 160 operations. addr, we and din change at the falling edge, 10 ns away from the rising edge at which the macro samples them. dout is compared at the rising edge after its read's own, because the read access may take up to 8 ns at the low-voltage floor, and dout holds until the next read's access. The self-test therefore does not screen the 4 ns read access. A macro whose read data settles anywhere before the next rising edge passes it, and the read_access row holds the access instead.

done rises in the 161st cycle after reset release. From then on the controller issues no write, and done, pass and both maps hold until the next reset. A reset of one cycle in the middle of a run drops any compare in flight and starts the sequence again from its first operation.

In simulation the compare counts X or Z on dout as a mismatch. Synthesis builds the RTL's !== as !=, so the synthesised controller passes X on to the maps instead. X detection is a simulation aid and means nothing in silicon.

The real-number model of the macro (`rtl/zamline_model.sv`) carries each column's bit-line voltages in millivolts, the latch split that s and sb pass to the sense latch, a sense offset of alternating sign by column, and the read access delay. A column reads the sign of its bit-line difference, scaled to the latch split, plus its offset. The split, latch split and access are the read-access model's at tt, 1.8 V, 27 C of the released macro (318 mV, 102 mV and 1.237 ns in `tb/model_figures.csv`), and the offset is six times the released sense bench's 11.0 mV sigma (66 mV). `make shmoo` writes that file, and this tree keeps the released figures, because the March bench's cases at the split floor were set on a latch that saw a third of the split. The model of this tree gives 493 mV, 419 mV and 1.210 ns at tt, so at the 100 mV floor the latch would see about 85 mV, over the offset. The model reports every setup (2 ns) and hold (1 ns) violation of addr, we and din, and puts X into the word or onto dout of a violated access.

The March bench (`tb/march_tb.sv`) runs the controller against the model in 40 runs, each from reset, and checks both maps of each. In every run it also checks:

- addr, we and din every cycle against its own 160-operation sequence,
- done in cycle 161, and pass low at every edge while done is low,
- done, pass and both maps holding and we staying low for 32 cycles after done (320 in the clean run, so that a controller that starts over is seen),
- no setup or hold report from the model, and X on dout only where the case expects it.

| Case | Word map | Column map |
|---|---|---|
| clean array | 0000 | 0000 |
| stuck-at-0 cell, word 5, column 3 | 0020 | 0008 |
| stuck-at-1 cell, word 11, column 14 | 0800 | 4000 |
| coupling, a rise in word 3 forces 0 into word 9 | 0200 | 1000 |
| coupling, a rise in word 12 forces 1 into word 4 | 0010 | 0080 |
| address 6 also selects word 10 | 0440 | ffff |
| address 13 selects word 2 | 2004 | ffff |
| one flipped cell read in each of the five read elements | 418a | 8a14 |
| a read of address 7 that never fires | 0080 | ffff |
| one cell forced to X, word 12, column 6 | 1000 | 0040 |
| dout[b] stuck between macro and controller, one run for each of the 16 bits | ffff | bit b only |
| reset after the read and after the write of word 7, in every element (10 runs) | 0000 | 0000 |
| clean, stuck-at-0 and stuck-at-1 at the split row's 100 mV floor | ffff | ffff |
| latch split below the offset | ffff | ffff |

In the reset runs the bench asserts rst for one cycle and drives dout with 5a5a from then until the third cycle after release. No read expects a word of mixed bits, so a compare left pending across the reset flags a word. A stuck dout bit fails every word, as a latch split below the offset does, and only the column map tells the two apart.

At the 100 mV floor the latch sees 32 mV, under the 66 mV offset, so every word is expected to fail there. The macro itself keeps at least 216 mV at the latch (fs, CI run of commit f32d6d9), which the latch_split row holds at 66 mV. The timing bench checks the setup and hold reports at 2.1 and 1.9 ns before and 0.9 and 1.1 ns after the edge, and that dout changes at the access delay. The reset test checks every output bit for X or Z after reset.

`tb/run.sh` exits 1 when a bench reports failures. The sign-off configuration calls it with `--figure`, which exits 0 once the simulation has run and printed its figure, so that the row judges the figure and a planted fault fails the row rather than the run.

With `--gates` the script first runs the flow's own synthesis step (Yosys with `flow/config.mk`) in its run folder, then simulates the netlist with the kit's sky130_fd_sc_hd cell models in Icarus, which give each flip-flop 1 ns from clock to Q. The March and reset benches run that way as march_gates and reset_gates. Every case holds on the netlist except the unknown cell, whose maps read X000 and 00X0 with pass at X, because the netlist compares with a plain XOR. That case stays in the bench as a listed miss. Its three lines print as MISS and count as misses, not failures, and the bench still fails if the case passes or differs from its expected maps in a known bit.

| Bench | Run | Figure |
|---|---|---|
| March, RTL | `signoff sim signoff/zamline.toml march` | 0 failures, 0 misses |
| reset, RTL | `signoff sim signoff/zamline.toml reset` | 0 unknown outputs |
| March, synthesised netlist | `signoff sim signoff/zamline.toml march_gates` | 0 failures, 3 misses (unknown cell) |
| reset, synthesised netlist | `signoff sim signoff/zamline.toml reset_gates` | 0 unknown outputs |
| March, element 3 reading the wrong polarity (planted, `tests/faults/march_polarity.patch`) | `signoff sim signoff/zamline.toml march` on a patched copy | 64 failures |
| March, reset leaving a compare pending (planted, `tests/faults/march_reset_pending.patch`) | `signoff sim signoff/zamline.toml march` on a patched copy | 15 failures |

The controller was placed and routed by the stock OpenROAD flow on sky130hd at 50 MHz (`flow/run.sh`), with the slow (ss, 1.60 V, -40 C) and fast (ff, 1.95 V, 100 C) Liberty and a 5% derate. addr, we and din are constrained to the macro's 2 ns setup and 1 ns hold. dout arrives 8 ns after the rising edge and holds until 0.9 ns after the next one, and the maps, done and pass leave half a cycle to the tester. After routing, the controller is also timed at the kit's lowest logic Liberty (ss, 1.28 V, -40 C), which the flow neither places nor repairs for. The figures are from `signoff sim signoff/zamline.toml flow` on this tree.

| Figure | Value |
|---|---|
| cells, without tap cells | 362 |
| core area | 7253 um2 (die 7836 um2, cells 3298 um2) |
| worst setup slack | 1.845 ns (slow, rst to the launch registers) |
| worst hold slack | 0.211 ns (fast, into done) |
| setup slack from dout to the maps | 8.980 ns (slow), 11.194 ns (fast), 1.449 ns (1.28 V) |
| hold slack from dout | 0.779 ns (slow), 0.794 ns (fast), 0.661 ns (1.28 V) |
| setup and hold slack at the macro's inputs | 5.02 and 10.6 ns (slow), 6.93 and 9.53 ns (fast) |
| routing and DRC violations | 0 |

![Routed March C- controller, sky130hd](march_layout.png)

At 1.28 V the compare of dout closes, but the controller as a whole does not. The worst setup slack there is -5.283 ns, from rst through the delay cell that the flow adds to meet hold at the compare registers, and din has -0.37 ns. The controller is timed for low-voltage operation only once the flow repairs at that Liberty.

## Blocks

| Block | Devices (W/L in um) |
|---|---|
| precharge | two precharge PMOS and an equalizer, 0.5/0.15 |
| write driver | per bit line an NMOS stack, wen next to the bit line, 1.0/0.15 |
| sense amplifier | pass PMOS 1.5/0.15 on iso, cross-coupled PMOS 1.0/0.15, input pair 2.0/0.30, tail 2.0/0.15 |
| output latch | NAND set-reset latch on s and sb, 0.6/0.18 PMOS and 0.6/0.15 NMOS; dout inverter 1.0/0.18 over 0.5/0.15 |
| decoder | two 2-to-4 predecoders, NAND3 per row with wl_en, word-line driver 2.6/0.18 over 2.4/0.15 |
| control | non-overlap chain, pre_b (13 um driver), wl_en, write_n, wen, latch enables; logic PMOS 0.18 um long |
| sense-enable delay | six 0.42/0.25 inverters, NAND3 with clk and the latched read, three drivers to 8/3 um; word-line cut NAND3 on the second stage; iso NAND2 8/6 um on drive2 and write_n |

## Limits of this release

The read rows are taken on the edge column of one extracted column, with its fifteen neighbours as loads, so no figure yet sees the coupling between neighbouring columns in a drawn array. The sense-offset rows drive the bit lines through 200 ohm, so they see neither the bit lines' load during regeneration nor any imbalance of bl and blb. The decoder, control, sense-enable delay and input latches are schematic, with estimated wire loads. The model's split is not a sign-off figure away from tt, where the split row on the whole macro holds at every corner. The real-number model still carries the released macro's split, latch split and access (see Self-test). The sense amplifier and output latch take 0.60 ns from sae to dout at ss, over their 0.55 ns share of the access budget, which the chain makes up.
