# Zamline datasheet

Zamline is a 16-word by 16-bit single-port 6T SRAM for SKY130, built from nfet_01v8 and pfet_01v8 under the ordinary logic rules, for 1.62 to 1.98 V and -40 to 105 C. It buffers one line of a CMOS image sensor. One rising edge of clk starts one access, a read or a write of one whole word. Each row is one word, so every column has its own precharge, write driver, sense amplifier and output latch.

Every figure below is from the schematic netlists (xschem leaves and the SPICE levels above them), simulated with the kit's junction areas and the estimated wire loads of `spice/wires.spice`. No block is drawn yet, so no figure is extracted, and no figure comes from a model.

## Ports

| Port | Direction | Description |
|---|---|---|
| clk | input | Rising edge starts an access; idle with clk low. 50 MHz, 50% duty. |
| we | input | 1 writes din to addr, 0 reads addr. Sampled with addr and din at the rising edge. |
| addr[3:0] | input | Word address, a0 the LSB. |
| din[15:0] | input | Write data. |
| dout[15:0] | output | Read data. Changes only on a read and holds until the next read. |
| vdd, vss | supply | 1.62 to 1.98 V. Cell bodies tie to vdd and vss. |

Inputs must be stable from 2 ns before the rising edge to 1 ns after it. The testbenches change them at the falling edge, through 200 ohm with 150 ps edges, and load each dout with 10 fF.

## Operation

clk_d is clk delayed by four inverters, each strong for the rising edge and weak (0.35 um) for the falling one. Precharge is on while clk and clk_d are both low, and the word line and wen only while both are high, so the two never overlap. The 21 input latches are transparent while precharge is on, so they close at the rising edge and open again only after the word line and wen have fallen.

On a write, wen rises with the word line and the write drivers pull one bit line of every column to ground for the rest of the high phase. On a read, sae rises after a two-stage chain from clk_d, gated by the latched read. The isolation PMOS cut the bit lines off, the latch resolves, and the output latch takes the result while sae is high. The read word line falls as soon as the sense amplifier fires, so a read does not discharge its bit line fully. The falling clk edge drops the word line, wen and sae together.

## Bitcell

| Device | Textbook (lesson's cell ratio 2) | Zamline |
|---|---|---|
| pull-down | 1.0/0.15 um | 1.0/0.15 um |
| access | 0.5/0.15 um | 0.5/0.20 um |
| pull-up | 0.42/0.15 um | 0.42/0.18 um |

The widths follow the textbook, and the lengths do not. The sizing search (`make window`, table in `doc/window.md`, 40 fixed mismatch seeds) gives the reasons:

- The divider rules put the access width between 0.135 and 0.833 um, taking the pull-up's NMOS-equivalent width from the saturation currents of 1 um devices. The simulated window is elsewhere. With 0.15 um access devices, 0.42 um fails the write trip's mean minus 4 sigma (142 mV against 150 mV) and 1.0 um fails the 200 mV read SNM budget (195 mV). So the window starts about three times higher than the divider rules say, because the access device saturates with its source lifted, and it reaches past a cell ratio of 1.2.
- A 0.20 um access device widens the window to the whole range tried (0.42 to 1.0 um). At 0.5 um it adds 23 mV of worst read SNM and 52 mV of write mean minus 4 sigma, against 5 uA of read current. 0.5/0.20 um has the largest smallest margin of the passing sizes.
- A 0.15 um pull-up leaks 8.0 nA at ff, 1.98 V, 105 C, over the 5 nA per bit of the stretch row. At 0.18 um it leaks 1.7 nA, gives up 6 mV of read SNM and gains 34 mV of write margin.
- In the kit's combined models, section sf has the fast NMOS and slow PMOS, and section fs the opposite. So read SNM is least at sf and write trip least at fs, the other way round from what the corner names suggest. The project's own rows repeat the mismatch rows at those corners.

## Results

From the CI run of this tree (`make check`, which runs `signoff run signoff/zamline.toml`), every figure on the schematic.

| Row | Limit | Figure | Where |
|---|---|---|---|
| function_tt, function | 0 errors of 512 | 0 at every corner | tt, ss, ff, sf, fs |
| latch_margin (project) | at least 100 ps | 554 ps | ff (1176 ps at ss) |
| read_snm | at least 160 mV (extracted cell) | 326 mV | sf, 1.62 V, 105 C |
| read SNM mean - 4 sigma, 200 samples, fs | at least 60 mV | 378 mV cold, 356 mV hot | fs, 1.62 V |
| read SNM mean - 4 sigma, 200 samples, sf (project) | at least 60 mV | 295 mV cold, 268 mV hot | sf, 1.62 V |
| write trip mean - 4 sigma, 200 samples, sf | at least 150 mV | 558 mV cold, 540 mV hot | sf, 1.62 V |
| write trip mean - 4 sigma, 200 samples, fs (project) | at least 150 mV | 351 mV cold, 333 mV hot | fs, 1.62 V |
| split | at least 100 mV (extracted column) | 455 mV | fs |
| read_access | at most 4 ns | 1.72 ns | ss |
| wl_delay (project) | at most 1.0 ns | 0.79 ns | ss |
| power | at most 250 uW | 237 uW | tt, 1.8 V, 27 C |
| sense_offset (project) | sigma at most 15 mV | 9.5 mV | sf, 105 C, 50 samples |
| hold_leakage (stretch) | at most 5 nA per bit | 3.7 nA | ff, 1.98 V, 105 C |

The split is taken at sae 10% of vdd, because the isolation PMOS turn off early in the sae edge. Read SNM sigma is 10.7 to 11.7 mV and write trip sigma 27.8 to 29.5 mV over the four mismatch groups of each.

Read path at each corner, from the same run:

| Corner | clk to word line (ns) | clk to sae (ns) | split (mV) | access (ns) | latch_margin (ps) |
|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 0.55 | 0.81 | 518 | 1.17 | 762 |
| ss, 1.62 V, -40 C | 0.79 | 1.16 | 548 | 1.72 | 1176 |
| ff, 1.98 V, 105 C | 0.44 | 0.67 | 626 | 0.94 | 554 |
| sf, 1.62 V, -40 C | 0.74 | 1.11 | 656 | 1.56 | 1137 |
| fs, 1.62 V, 105 C | 0.67 | 1.01 | 455 | 1.49 | 864 |

clk to sae, which the sense chain sets, spreads from 0.67 ns at ff to 1.16 ns at ss.

![Read butterfly](butterfly.png)
![Access window](window.png)
![Read waveforms](read.png)

The butterfly and the read waveforms come from `make plots`, the window plot from the table in `doc/window.md`.

## Blocks

| Block | Devices (W/L in um) |
|---|---|
| precharge | two precharge PMOS and an equalizer, 0.5/0.15 |
| write driver | per bit line an NMOS stack, wen next to the bit line, 1.0/0.15 |
| sense amplifier | isolation PMOS 1.0/0.15, cross-coupled PMOS 1.0/0.15, input pair 2.0/0.30, tail 4.0/0.15 |
| output latch | sense gates off while sae is low, set and reset NAND2 with sae, NAND-NAND latch, dout = NAND(set_b, qob) |
| decoder | two 2-to-4 predecoders, NAND3 per row with wl_en, word-line driver 2.6/0.18 over 1.0/0.15 |
| control | non-overlap chain, pre_b (16 um driver), wl_en, wen, latch enables; logic PMOS 0.18 um long |
| sense-enable delay | two 0.42/0.5 inverters, NAND3 with clk and the latched read, three drivers to 16/6 um |

## Limits of this release

No block is drawn, so the rows that the specification states for extracted netlists (read SNM of the extracted cell, split on the extracted column) are judged on the schematic. The read-access model, the SystemVerilog model, the March C- controller and three of the four planted faults are not built. `signoff/pending` lists each.
