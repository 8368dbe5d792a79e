# Zamline datasheet

Zamline is a 16-word by 16-bit single-port 6T SRAM for SKY130, built from nfet_01v8 and pfet_01v8 under the ordinary logic rules, for 1.62 to 1.98 V and -40 to 105 C. It buffers one line of a CMOS image sensor. One rising edge of clk starts one access, a read or a write of one whole word. Each row is one word, so every column has its own precharge, write driver, sense amplifier and output latch.

The bitcell and the column are drawn in Magic and extracted with capacitance only. The word line is strapped in metal1, and the macro netlist adds the strap's resistance between columns (1.32 ohm a column). The decoder, control, sense-enable delay and input latches are schematic netlists with estimated wire loads. No figure comes from a model.

## Ports

| Port | Direction | Description |
|---|---|---|
| clk | input | Rising edge starts an access; idle with clk low. 50 MHz, 50% duty. |
| we | input | 1 writes din to addr, 0 reads addr. Sampled with addr and din at the rising edge. |
| addr[3:0] | input | Word address, a0 the LSB. |
| din[15:0] | input | Write data. |
| dout[15:0] | output | Read data. Changes only on a read and holds until the next read. |
| vdd, vss | supply | 1.62 to 1.98 V. Cell bodies tie to vdd and vss. |

Inputs must be stable from 2 ns before the rising edge to 1 ns after it. The timing bench drives their inverse outside that window. The other benches change them at the falling edge. Every bench drives the inputs through 200 ohm with 150 ps edges and loads each dout with 10 fF.

## Operation

clk_d is clk delayed by four inverters, each strong for the rising edge and weak (0.35 um) for the falling one. Precharge is on while clk and clk_d are both low, and the word line and wen only while both are high, so the two never overlap. The 21 input latches are transparent while precharge is on, so they close at the rising edge and open again only after the word line and wen have fallen.

On a write, wen rises with the word line and the write drivers pull one bit line of every column to ground for the rest of the high phase. On a read, sae rises after a four-stage chain from clk_d, gated by the latched read. The isolation PMOS cut the bit lines off as sae rises, the latch resolves, and the output latch takes the result while sae is high. The falling clk edge drops the word line, wen and sae together.

The read word line is cut from the second stage of the same chain (wl_cut_n), so at ss it falls about as sae rises, and the split is then held on the bit lines. At tt the low bit line stops near 1.2 V instead of at ground. Each sense amplifier also has a write cut-off PMOS in series with each isolation PMOS, on the column's write port. The control drives it with write_cut, the latched write enable gated by pre_b, so it is high from the end of precharge to the falling edge on writes only. The write drivers then never discharge s and sb, which carry about as much capacitance as a bit line, and s and sb are restored with the bit lines before every access.

## Bitcell

| Device | Textbook (lesson's cell ratio 2) | Zamline |
|---|---|---|
| pull-down | 1.0/0.15 um | 1.0/0.15 um |
| access | 0.5/0.15 um | 0.5/0.20 um |
| pull-up | 0.42/0.15 um | 0.42/0.18 um |

The widths follow the textbook, and the lengths do not. The sizing search (`make window`, 40 fixed mismatch seeds, on the schematic bitcell) gives the reasons in the Bitcell sizing search note:

- The divider rules (cell ratio at least 1.2, pull-up ratio at most 1.2, both in W/L, with the pull-up's strength taken from the saturation currents of 1.0/0.15 um devices) put the access width between 0.109 and 0.833 um for a 0.15 um long device, and between 0.145 and 1.111 um for a 0.20 um one.
- Every access size tried passes. 0.5/0.20 um has the largest smallest margin (1.63) and gives up 5 uA of read current against 0.5/0.15 um.
- A 0.15 um pull-up leaks 8.0 nA at ff, 1.98 V, 105 C, over the 5 nA per bit of the stretch row. At 0.18 um it leaks 1.7 nA, gives up 6 mV of read SNM and gains 31 mV of write margin.
- In the kit's combined models, section sf has the fast NMOS and slow PMOS, and section fs the opposite. Read SNM is least at sf and write trip least at fs, and the mismatch rows sit at those corners.

The cell is drawn at these sizes in 2.43 by 3.2 um (7.78 um2), and it tiles by mirroring in x and in y, sharing its rails and n-well taps. Along the word line the pitch is set by one row of NMOS diffusion: the shared vss contact, two pull-downs, two storage drains, two access devices and two bit-line contacts, with 0.27 um of diffusion spacing to the mirrored neighbour. Along the bit line it is set by the word-line strap, the 1.0 um pull-down, the two li tracks of the cross coupling, the NMOS to PMOS spacing across the n-well edge and the 0.42 um pull-up. The word line runs in metal1 (0.23 um wide) with poly only to the access gates, bl, blb and vss run in metal2 with vss between the bit lines, and vdd runs in metal1 on the shared top edge.

![Bitcell layout](bitcell.png)

## Column

The column stacks, from the bottom, the output latch, the sense amplifier with its isolation and write cut-off PMOS, the write driver, 16 bitcells in mirrored pairs and the precharge-equalize, in 2.43 by 95.7 um. Sixteen columns abut along the word line. The sense amplifier's input pair lies side by side in one diffusion, with the tail's two fingers between them. The two halves are mirror images about the column's centre line with the same poly direction, s and sb are routed alike, and dummy poly lies beside both ends of the pair. A metal4 line on the left edge joins every vdd rail, and the write data d and db come down on metal4 to the bottom edge.

![Column layout, in four pieces from the bottom](column.png)

## Results

From the CI run of this tree (`make check`, which runs `signoff run` on the zamline, bitcell and column configurations).

| Row | Limit | Figure | Where | Netlist |
|---|---|---|---|---|
| function_tt, function | 0 errors of 512 | 0 at every corner | tt, ss, ff, sf, fs | extracted column |
| latch_margin (project) | at least 100 ps | 393 ps (858 ps the most) | ff | extracted column |
| setup_hold (project) | 0 errors of 96 | 0 at every corner | tt, ss, ff, sf, fs | extracted column |
| read_snm | at least 160 mV | 330 mV | sf, 1.62 V, 105 C | extracted bitcell |
| read SNM mean - 4 sigma, 200 samples | at least 60 mV | 298 mV cold, 270 mV hot | sf, 1.62 V | extracted bitcell |
| write trip mean - 4 sigma, 200 samples | at least 150 mV | 331 mV cold, 306 mV hot | fs, 1.62 V | extracted bitcell |
| split | at least 100 mV | 242 mV | fs | extracted column, fifteen neighbours |
| read_access | at most 4 ns | 1.92 ns | ss | schematic decoder, extracted column |
| wl_delay (project) | at most 1.0 ns | 0.81 ns | ss | schematic decoder, extracted column |
| power | at most 250 uW | 245.6 uW | tt, 1.8 V, 27 C | extracted column |
| sense_offset (project) | sigma at most 15 mV | 11.0 mV | ss, 105 C, 50 samples | schematic sense amplifier |
| hold_leakage (stretch) | at most 5 nA per bit | 3.4 nA | ff, 1.98 V, 105 C | extracted column |

The split is taken at sae 10% of vdd at column 15, the farthest from the word-line drivers, on word 15. Read SNM sigma is 11.0 mV cold and 12.1 mV hot, and write trip sigma 27.1 mV cold and 28.3 mV hot. The sense-offset row simulates the sense amplifier alone from its schematic.

Read path at each corner, from the read bench of the same run (column 15, word 15). The latch split is s - sb at sae 10%, which lags the bit-line split through the isolation and write cut-off PMOS.

| Corner | clk to word line (ns) | clk to sae (ns) | split (mV) | latch split (mV) | access (ns) |
|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 0.56 | 0.77 | 347 | 112 | 1.28 |
| ss, 1.62 V, -40 C | 0.81 | 1.12 | 320 | 90 | 1.92 |
| ff, 1.98 V, 105 C | 0.43 | 0.60 | 441 | 156 | 0.97 |
| sf, 1.62 V, -40 C | 0.76 | 1.08 | 576 | 164 | 1.76 |
| fs, 1.62 V, 105 C | 0.68 | 0.92 | 242 | 88 | 1.56 |

The read bench also ran at every process, at 1.62, 1.8 and 1.98 V and at -40, 27 and 105 C, and the timing bench at four worst points, in `doc/crossings.md` (`make crossings`). Every one of the 49 runs met its rows. The least split is 242 mV (fs, 1.62 V, 105 C), and the longest access (1.92 ns) and word-line delay (0.81 ns) are at ss, 1.62 V, -40 C, which are the conditions of the fs and ss sign-off corners.

## Power

The power bench writes and reads in turn at 50 MHz, 1.8 V and 27 C, on words holding inverse checkerboards, so every write flips the cells it writes and every read toggles every dout bit. Each block has its own supply, and the figures are averaged over eight cycles after four warm-up cycles. They come from the power bench of the CI run of this tree.

| Block | Power (uW) |
|---|---|
| input latches | 23.7 |
| control | 55.2 |
| sense-enable delay | 28.5 |
| decoder | 9.7 |
| 16 columns | 128.4 |
| total | 245.6 |

The total meets the 250 uW row, and misses the plan's 225 uW budget by about 21 uW. Two cuts brought it down from 262.7 uW. The read word line is cut two chain stages before sae, so a read at tt leaves its low bit line near 1.2 V instead of at ground (about 10 uW). The write cut-off PMOS keep s and sb, which carry about as much capacitance as a bit line, from following the write drivers to ground (about 14 uW in the columns, against 6.6 uW for the write_cut driver in the control). In the columns the precharge of the bit lines, the output latches and the sense amplifiers take most of what is left. The attempts and their figures are in the design failures note.

![Read butterfly](butterfly.png)
![Access window](window.png)
![Read waveforms](read.png)

The butterfly and the read waveforms come from `make plots` (the snm bench at sf, 1.62 V, 105 C and the read bench at tt), the window plot from the table in `doc/window.md`.

## Blocks

| Block | Devices (W/L in um) |
|---|---|
| precharge | two precharge PMOS and an equalizer, 0.5/0.15 |
| write driver | per bit line an NMOS stack, wen next to the bit line, 1.0/0.15 |
| sense amplifier | write cut-off PMOS 1.0/0.15 in series with isolation PMOS 1.0/0.15, cross-coupled PMOS 1.0/0.15, input pair 2.0/0.30, tail 2.0/0.15 |
| output latch | sense gates 1.0 and 0.5 wide, off while sae is low; set and reset inverters; NAND-NAND latch 1.0/0.5; dout = NAND(set_b, qob) |
| decoder | two 2-to-4 predecoders, NAND3 per row with wl_en, word-line driver 2.6/0.18 over 1.0/0.15 |
| control | non-overlap chain, pre_b (13 um driver), wl_en, wen, latch enables; logic PMOS 0.18 um long |
| sense-enable delay | four 0.42/0.25 inverters, NAND3 with clk and the latched read, three drivers to 16/6 um; word-line cut NAND3 on the second stage |

## Limits of this release

The power row is met with 4.4 uW to spare, and the plan's 225 uW budget is not (see Power). The read-access model, the SystemVerilog model, the March C- controller and its planted fault are not built. `signoff/pending` lists each.
