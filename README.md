# Zamline

Zamline is a 16-word by 16-bit 6T SRAM line buffer for a CMOS image sensor, on SKY130 (`nfet_01v8` and `pfet_01v8` under the ordinary logic rules), for 1.62 to 1.98 V and -40 to 105 C. Each row is one word, so every column has its own precharge, write driver and latch sense amplifier behind isolation PMOS, and there is no column mux. One rising clock edge starts one access.

```
 addr[3:0] we din[15:0]        clk
     |      |     |             |
 +---v------v-----v---+   +-----v-------------------------------+
 | 21 input latches   |   | control: clk_d non-overlap pair,    |
 | (open in precharge)|   | pre_b, wl_en, wen, latch enable;    |
 +---+------+-----+---+   | sense-enable inverter chain         |
     |      |     |       +--+-----------+------------+---------+
 +---v---------+  |          |           |            |
 | row decoder |  |       pre_b, wen    sae          wl_en
 | + WL drivers|<-+----------+-----------+------------+
 +------+------+  |          |           |
        | wl[15:0]|     +----v-----------v--------------------+
        +---------+---->| 16 columns, each:                   |
                  din-->|  precharge-equalize + write driver  |
                        |  16 bitcells on bl/blb              |
                        |  isolation PMOS + latch sense amp   |
                        |  output latch --> dout[i]           |
                        +-------------------------------------+
```

## Results

Figures from the CI run of this tree (`make check`, 1047 s wall on 8 cores; each of the five whole-macro runs took 863 to 954 s on one core). All are on the schematic netlists, since no block is drawn yet.

| Row | Limit | Figure |
|---|---|---|
| Checkerboard and inverse at 50 MHz, whole macro, every corner | 0 bit errors of 512 | 0 |
| Read SNM, worst corner (sf, 105 C), 1.62 V | at least 160 mV | 326 mV |
| Read SNM mean - 4 sigma, 200 samples, 1.62 V | at least 60 mV | 356 mV at fs, 268 mV at sf |
| Write trip mean - 4 sigma, 200 samples, 1.62 V | at least 150 mV | 540 mV at sf, 333 mV at fs |
| Bit-line split at sense enable, every corner | at least 100 mV | 455 mV (fs) |
| Read access, clock edge to data valid | at most 4 ns | 1.72 ns (ss) |
| Supply power, write and read alternating, 50 MHz, 1.8 V, 27 C | at most 250 uW | 237 uW |
| Hold leakage per bit, ff, 1.98 V, 105 C (stretch) | at most 5 nA | 3.7 nA |
| Model read access against the extracted column | within 15% | not built yet |

The verdict of that run was SIGNOFF OPEN, with every failure on the pending list (the model, the March C- controller and its flow). The bitcell was sized by the search in `doc/window.md`. The textbook widths stay, the access device is 0.20 um long and the pull-up 0.18 um.

The datasheet is in `doc/datasheet.md`, the bitcell sizing search in `doc/window.md`, the design review in `doc/design_review.rst` and the design failures met so far in `doc/failures.md`. Items not built or not met yet are listed in `signoff/pending`.

## Use

The project needs the sign-off command `signoff`, which judges every configuration in `signoff/` against the specification's locked limits (`signoff/zamline.limits.toml`). Its verdict is its last line, and only SIGNOFF PASS is signed off. It also needs ngspice, xschem and the sky130A PDK under `$PDK_ROOT`, as on the chip machine.

Build everything and run the main job, the whole macro writing and reading a checkerboard and its inverse at tt:

    make all && signoff sim signoff/zamline.toml macro --corner tt

Run the tests and the sign-off of every configuration (this is what `.ci/run` calls, after installing Python packages):

    make check

Longer runs outside CI: `make window` repeats the bitcell sizing search (about 30 core-minutes) and `make plots` redraws the datasheet plots.

## Tree

| Folder | Holds |
|---|---|
| cells/ | xschem leaves and their symbols |
| spice/ | column, decoder (typed out by `spice/decoder.py`), control, sense-enable delay, macro, wire loads |
| benches/ | ngspice testbenches |
| zamline/ | Python measurements, stimulus writer, sizing search and plots |
| signoff/ | the configuration, the copy of the locked limits, the pending list |
| tests/ | pytest, with cases/, fixtures/ and faults/ (planted-fault patches) |
| doc/ | datasheet, review table, failure notes, sizing table, plots |
