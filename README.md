# Zamline

Zamline is a 16-word by 16-bit 6T SRAM line buffer for a CMOS image sensor, on SKY130 (`nfet_01v8` and `pfet_01v8` under the ordinary logic rules), for 1.62 to 1.98 V and -40 to 105 C. Each row is one word, so every column has its own precharge, write driver, latch sense amplifier behind one pass PMOS a side, and output latch, and there is no column mux. One rising clock edge starts one access.

```
 addr[3:0] we din[15:0]        clk
     |      |     |             |
 +---v------v-----v---+   +-----v-------------------------------+
 | 21 input latches   |   | control: clk_d non-overlap pair,    |
 | (open in precharge)|   | pre_b, wl_en, wen, latch enable;    |
 +---+------+-----+---+   | sense-enable chain, sae and iso     |
     |      |     |       +--+-----------+------------+---------+
 +---v---------+  |          |           |            |
 | row decoder |  |       pre_b, wen  sae, iso       wl_en
 | + WL drivers|<-+----------+-----------+------------+
 +------+------+  |          |           |
        | wl[15:0]|     +----v-----------v--------------------+
        +---------+---->| 16 columns, each:                   |
                  din-->|  precharge-equalize + write driver  |
                        |  16 bitcells on bl/blb              |
                        |  pass PMOS + latch sense amp        |
                        |  output latch --> dout[i]           |
                        +-------------------------------------+
```

## Results

Figures from the CI run of commit f32d6d9 (`make check` on a clean clone with an empty HOME, see CI below). The bitcell and the column are drawn in Magic and extracted (capacitance only, with the word-line strap's resistance added between columns). Every whole-macro figure is on the extracted column driven by the schematic decoder, control, sense-enable delay and input latches. Every transient figure comes from a bench whose step control was chosen by `make convergence` (`doc/convergence.md`).

| Row | Limit | Figure | Netlist |
|---|---|---|---|
| Checkerboard and inverse at 50 MHz with 150 ps clock edges, whole macro, every corner | 0 bit errors of 512 | 0 at every corner | extracted column |
| Read SNM, worst corner (sf, 105 C), 1.62 V | at least 160 mV | 330 mV | extracted bitcell |
| Read SNM mean - 4 sigma, 200 samples, sf, 1.62 V | at least 60 mV | 298 mV cold, 270 mV hot | extracted bitcell |
| Write trip mean - 4 sigma, 200 samples, fs, 1.62 V | at least 150 mV | 331 mV cold, 306 mV hot | extracted bitcell |
| Bit-line split at sense enable, every corner | at least 100 mV | 220 mV (fs) | extracted column with fifteen neighbours |
| Split at the sense latch, every corner (project rows) | at least 66 mV, budget 100 mV | 216 mV (fs) | extracted column |
| Share of the split at the sense latch, every corner (project row) | at least 60% | 74.8% (sf) | extracted column |
| Read access, clock edge to data valid | at most 4 ns | 1.81 ns (ss) | schematic decoder driving the extracted column |
| Supply power, write and read alternating with toggling data, 50 MHz, 1.8 V, 27 C | at most 250 uW, budget 225 uW | 199.7 uW | extracted column |
| Sense offset sigma and mean, 50 samples, sf and ss, both temperature ends (project rows) | at most 15 mV, mean within 5 mV | 9.1 mV, 1.8 mV | extracted sense amplifier and output latch |
| Hold leakage per bit, ff, 1.98 V, 105 C (stretch) | at most 5 nA | 3.40 nA | extracted column |
| Model read access against the extracted column, tt | within 15% | 1.37% | model and extracted column |
| Model split at sense enable, tt (project row) | at least 100 mV | 493 mV | model |
| March C- bench against the real-number model, RTL and synthesised netlist | 0 failures | 0 and 0 | SystemVerilog, Icarus |
| Outputs unknown after reset, RTL and synthesised netlist | 0 | 0 and 0 | SystemVerilog, Icarus |
| March C- controller, routing and DRC violations | 0 | 0 | routed on sky130hd |
| Worst setup and hold slack, slow and fast corners, 5% derate | at least 0 ns | 1.845 ns setup, 0.211 ns hold | routed on sky130hd |

All three configurations gave SIGNOFF PASS, with zero DRC errors in the bitcell and column decks and an LVS match for both. The five planted faults were caught. Under the sense-chain fault, which wires the sense-enable gate to the word-line cut's tap, the read bench gave a split of 3.7 to 42 mV and the model a split of 15 mV. The cell-ratio fault gave a read SNM of 131 mV, and the two March faults 64 and 15 failures. The least transfer is at sf, 1.62 V, -40 C, where the pass PMOS cannot carry s and sb much below 1.2 V. On a write wen rises 104 ps after precharge has ended at ff (a project row) and about 0.1 ns ahead of the word line. The bitcell tiles at 2.43 by 3.2 um, so the array spends 7.78 um2 a bit. Its n-well, taps and implants reach past that box into the neighbours they are shared with, and signoff's bitcell.area_um2 (12.0 um2) is the box of every layer. A column of 16 cells with its periphery is 2.43 by 74.0 um (signoff's column.area_um2, 237 um2, is again the box of every layer). The power breakdown by block, with the energy of a write and of a read, is in the datasheet.

The read rows are taken on the edge column of one extracted column. The plan sets the latch split's budget on an interior column of the extracted array, with its neighbours' coupling, which comes with the drawn array.

## CI

The CI run of commit f32d6d9 took 2403 s wall on 8 cores, with 6 simulations at once and nothing beside it. Its ngspice runs took 139.6 core-minutes, timed from each run's own log by `python3 -m zamline.runtimes build/signoff`, which `make check` prints: 128.9 in the zamline configuration, 10.6 in the column configuration and 0.1 in the bitcell configuration. The five macro runs take 67.2 core-minutes (755 to 833 s each), the read bench 36.2 (five runs in each configuration 20.1, the sense-chain fault's five 11.1, and the model's two benches 5.0), the 1,010 short runs of the snm, write and sense benches 17.1, the timing bench at ss and ff 9.5, hold 5.1 and power 4.2. pytest (105 s), the OpenROAD flow, the Icarus benches, DRC, LVS and extraction are not in that count. On a 2-core machine the simulations alone take about 70 minutes, so CI should finish there in about 80 minutes, within its 120-minute limit. On the released macro the macro runs took 648 to 712 s each. The CI run of commit 5f823c1, which changed only docs, tables, one row's reason and the shmoo table's reader after f32d6d9, took 2365 s and 144.7 core-minutes (zamline 133.1, column 11.5, bitcell 0.1). The CI run of commit 2b3ca82, which changed only docs after those, took 2502 s on 8 cores and 151.9 core-minutes (zamline 140.6, column 11.2, bitcell 0.1; macro runs 860 to 960 s each), 1.9 over the plan's 150 core-minute budget. Runs of the same simulations thus differ by up to 9%, and the budget has no margin left. On a 2-core machine 151.9 core-minutes are about 76 minutes of simulation, still within the 120-minute limit.

Every configuration sets KLU. The timing bench's project rows run at ss and ff in CI, and `make crossings` runs them at tt, sf and fs.

The datasheet is in `doc/datasheet.md`, the bitcell sizing search in `doc/window.md`, the read and timing benches over every process, supply and temperature in `doc/crossings.md`, the step-control check in `doc/convergence.md`, the read-access model over the same points in `doc/shmoo.md`, the design review in `doc/design_review.rst` and the design failures met so far in `doc/failures.md`. Items not built or not met yet are listed in `signoff/pending`.

## Use

The project needs the sign-off command `signoff`, which judges every configuration in `signoff/` against the specification's locked limits (`signoff/zamline.limits.toml`). Its verdict is its last line, and only SIGNOFF PASS is signed off. It also needs ngspice, xschem, Magic, Netgen, KLayout, Icarus Verilog, Yosys, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, and the sky130A PDK under `$PDK_ROOT`, as on the chip machine.

Build everything and run the main job, the whole macro writing and reading a checkerboard and its inverse at tt:

    make all && signoff sim signoff/zamline.toml macro --corner tt

Run the tests and the sign-off of every configuration. This is what `.ci/run` calls, and it makes its own Python environment in `build/venv` from `requirements.txt`:

    make check

Longer runs outside CI: `make convergence` runs every transient bench under several step controls at ss and fs and at its rows' own corners and writes `doc/convergence.md` (about 6 core-hours; `make convergence KEEP=--keep` takes runs already recorded), `make window` repeats the bitcell sizing search (about 70 core-minutes), `make crossings` runs the read and timing benches over every process, supply and temperature and the timing bench at seven points (52 whole-macro runs; `make crossings KEEP=--keep` finishes a stopped table), `make shmoo` runs the read-access model's blocks over every process, supply and temperature (45 runs, about 15 core-minutes) and writes `doc/shmoo.md`, its plot and the real-number model's figures (this tree keeps the released macro's figures in `tb/model_figures.csv`, because the March bench's cases at the split floor assume them; see the datasheet's Self-test), `make plots` redraws the datasheet plots and `make pictures PYTHON=$PYTHON_EXE` the layout pictures, with KLayout's Python module.

## Tree

| Folder | Holds |
|---|---|
| cells/ | xschem leaves and their symbols |
| spice/ | column, decoder (typed out by `spice/decoder.py`), control, sense-enable delay, macro (typed out by `spice/zamline.py`), wire loads |
| layout/ | Magic Tcl scripts of the bitcell, the column and its leaves |
| benches/ | ngspice testbenches, and the read-access model's block decks in benches/model/ |
| zamline/ | Python measurements, stimulus writer, read-access model, sizing search, crossings, shmoo, step-control check, run times, plots and layout pictures |
| rtl/ | March C- controller and the real-number model of the macro |
| tb/ | Icarus testbenches of the controller and the model, and their run script |
| flow/ | OpenROAD flow script, configuration and SDC of the controller |
| signoff/ | the configurations of the macro, the bitcell and the column, the copies of the locked limits, the pending list |
| tests/ | pytest, with cases/ (test inputs and the script that writes them) and faults/ (planted-fault patches) |
| doc/ | datasheet, review table, failure notes, sizing table, plots |
