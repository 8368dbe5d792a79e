Design review
=============

The plan was reviewed before design work by working concrete cases through it. Each finding is
below with its failing case, its severity, the fix taken into the design, the row or test that
covers it, and its state in this tree. Findings DR1 to DR11 come from the first review of the plan.
DR12 was found here while sizing the bitcell. R2-1 comes from a second review of the plan. DR13 to
DR21 come from the review of the first whole macro. P1 is the review of the first power cuts, and P2
the review of the read word-line cut and the write cut-off that brought power under its row. M1 to
M11 come from the review of the read-access model, the real-number model, the March C- controller,
its benches and its flow, made by reading them, by block and Icarus runs on copies, and by static
timing of the routed controller at four Liberty corners. DR22 to DR35 come from the review of the
released macro, by its CI on a clean clone, by reading, and by runs on copies under other solver
settings and controller slips. DR36 to DR40 come from the review of the plan's parts beyond the
specification. Findings on parts not built yet are open and say so. R3 is the review of the CI
budget and step-control change, made by reading the change and the benches it touched. R4 is the
review of the sense path and power change, made by reading it and by runs of the read deck at sf
and ff and a DC sweep of the output latch's NAND at four corners.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 16 12

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - DR1
     - ff, 1.98 V, 105 C: input latches that open at the falling edge pass the next word's data to the
       write drivers while the old word line is still up, and write it into the old word
     - high
     - Latches transparent only while precharge is on (enable = clk NOR clk_d), so they open one
       non-overlap delay after the falling edge
     - macro bench, every corner, with inputs changing at the falling edge; project row latch_margin
       (at least 100 ps)
     - built; latch_margin 392 ps (ff) to 865 ps, CI run, extracted column
   * - DR2
     - tt: word line and sae both start at clk_d, so summing them counts access about 25% high and a
       model built that way misses the 15% row
     - high
     - Access = t(clk_d) + t(chain) + t(SA) + t(out); split = I_read (t_sae - t_WL,far) / C_bl
     - model_access row and a model unit test
     - fixed; model access 1.237 ns against 1.278 ns on the whole macro at tt (3.2%), and 1.4 to 6.3%
       short over every process, supply and temperature (`make shmoo`)
   * - DR3
     - Words that differ only in addr[3:1] hold equal data, so a stuck upper address bit or a second
       word line on a^2 gives no errors
     - medium
     - Write the checkerboard upward, read each word and write its inverse upward, read the inverse
       downward
     - macro bench sequence; tests/test_replay.py replays each aliasing fault and expects 128 errors
     - built; replay test passes, macro bench 0 errors at every corner (CI run, extracted column)
   * - DR4
     - The first read after a pass compares against held or power-up data, so a read that never
       fires passes
     - medium
     - Every read toggles every dout bit, and the output latches start at the inverse of the first read
     - macro bench (.ic on the output latches); tests/test_replay.py with a read that never fires
     - built; as DR3
   * - DR5
     - fs: one row over both temperatures takes one temperature's mean with the other's sigma
     - medium
     - Separate mean and sigma rows and a goal for each temperature end
     - the locked rows
     - built (locked rows)
   * - DR6
     - Read SNM is the smaller lobe, so its mean falls under mismatch, and the kit's mismatch is steep
       for small devices
     - medium
     - Budget 25 mV sigma of the smaller lobe; the window search settles channel lengths too
     - mismatch rows; window table in doc/window.md
     - built; access 0.5/0.20 and pull-up 0.42/0.18 um from the search, read SNM sigma 10.7 to 11.7 mV over 200 samples
   * - DR7
     - The first-cut sense pair gives about 20 mV offset sigma, and no bench measured it
     - medium
     - Input pair 2.0/0.30 um; sense bench with 50 fixed-seed samples at sf and ss, both temperature ends
     - project row sense_offset (sigma at most 15 mV)
     - built; offset sigma 8.9 to 11.0 mV with the 2.0 um tail and the write cut-off, 50 samples (CI run)
   * - DR8
     - A read swings the bit line fully, not a few hundred millivolts, so the energy was misstated
     - low
     - Word line up for the high phase; power budget counts a full swing (155 uW); early word-line cut
       kept as the lever above 200 uW
     - power row
     - fixed; the read word line is cut two chain stages before sae, and the extracted macro draws 245.6 uW at tt with toggling data (CI run); see DR13 and P2
   * - DR9
     - A 33-minute CI misses the 30-minute aim
     - medium
     - Core-minute table; the macro bench's maximum step controls its time
     - CI wall time, recorded in the README
     - missed; with the extracted column CI took 4384 s on 8 cores, each macro run 2798 to 3016 s
   * - DR10
     - ss, -40 C: clk to the word line at the farthest column in 0.6 ns is out of reach (about 1.0 ns)
     - low
     - Budget 1.0 ns; the sense chain count follows from it
     - read bench prints wl_delay beside access and split
     - built; 0.81 ns at ss at column 15, project row wl_delay (CI run)
   * - DR11
     - ff, 1.98 V, 105 C: a minimum pull-up leaks over 3 nA and the word-line drivers about 1 nA a bit;
       a symmetric cell left metastable reads as microamps
     - low
     - Budget cell 4 nA, periphery 1 nA; the hold bench writes every word before its idle window
     - hold_leakage stretch row
     - built; 3.4 nA per bit at ff (CI run, extracted column)
   * - DR12
     - The locked mismatch rows took read SNM at fs and write trip at sf, reasoning from the corner
       names. In the kit's combined models, section sf lowers the NMOS threshold by 27 mV and raises
       its mobility, and slows the PMOS, so sf is the fast-NMOS corner. The first-cut bitcell's read
       SNM is least at sf (309 mV against 412 mV at fs, 105 C) and its write trip least at fs
       (408 mV against 654 mV at sf)
     - medium
     - The locked rows now take read SNM at sf and write trip at fs; the project's repeated rows
       are gone
     - the locked mismatch rows
     - fixed in the lock
   * - DR13
     - tt, 1.8 V, 27 C: the power bench wrote 0x5555 to every word, so no read toggled dout and no
       write flipped a cell; with toggling data the first macro drew 261 uW against the 250 uW row
     - high
     - Consecutive words hold inverse checkerboards in the power sequence, so every write flips the
       cells it writes and every read toggles every dout bit. One supply per block (latches, control,
       sense-enable delay, decoder, columns) gives the breakdown. The output latch was halved and its
       set and reset gates became inverters, and the sense tail went from 4.0 to 2.0 um
     - power row (extracted column); tests/test_sequence.py asserts the flips and the dout toggles
     - fixed for the row; 245.6 uW at tt on the extracted macro (CI run), inside the 250 uW row and over the 225 uW budget (P2-4); eight attempts in the design failures note
   * - DR14
     - ff, 1.98 V, 105 C: the word lines had no resistance, so "far-end" figures were taken at the
       driver; an unstrapped poly word line would lose most of the far column's split
     - high
     - The bitcell straps its word line in metal1 (0.23 um wide) with poly only to the access gates.
       The macro puts 1.321 ohm between columns on every word line (0.125 ohm per square, 2.43 um
       long), and the benches take wl_delay, split and latch_margin at column 15, word 15
     - read bench and the column's read bench with fifteen neighbours; latch_margin row
     - fixed; split at column 15, word 15 from 289 mV (fs) to 490 mV (ff), wl_delay 0.44 to 0.81 ns (CI run)
   * - DR15
     - Any corner: setup (2 ns) and hold (1 ns) were stated but never exercised, because every bench
       changed its inputs at the falling edge
     - medium
     - The timing bench (12 cycles) holds addr, we and din only from 2 ns before to 1 ns after each
       rising edge and drives their inverse outside, writing words and reading them back
     - project row setup_hold (0 errors of 96 bits), every corner; tests/test_sequence.py checks the
       window of the stimulus
     - built; 0 errors at every corner (CI run)
   * - DR16
     - CI on 8 cores: a whole-macro run holds 2.5 GB, and eight at once left the sf macro run to the
       kernel's out-of-memory kill
     - medium
     - The Makefile sets signoff's -j to the smaller of the core count and (available memory - 6000 MB)
       / 2500 MB, and prints both, each configuration's time and the wall time
     - CI's own log
     - built; the CI log gives 8 cores, 23536 MB available, 7 runs at once, and each run of a minute or more
   * - DR17
     - The sizing table gave the cell ratio from widths alone, so 0.9/0.20 and 1.0/0.20 um were marked
       outside the divider window, and its decks were Python strings with their own corner header
     - medium
     - Ratios in W/L. The search writes its own configuration that includes the sign-off one and runs
       the project's snm, write and window benches through ``signoff sim`` with parameters; the
       Python decks and their header are gone
     - doc/window.md, regenerated by ``make window`` outside CI; tests/test_window.py
     - fixed; access 0.5/0.20 and pull-up 0.42/0.18 um stay (smallest margin 1.63)
   * - DR18
     - ff: latch_margin was timed to len, but the input gates open on lenb one inverter earlier
     - low
     - Timed to the earlier of lenb falling and len rising through vdd/2
     - latch_margin row; tests/test_macrocheck.py
     - built; 392 ps at ff, the least (CI run)
   * - DR19
     - fs: the write trip was taken with bl ramped only, though the other side's devices draw their own
       mismatch
     - low
     - The write bench ramps bl, then blb, and prints the lower trip
     - write-trip rows; tests/test_writetrip.py
     - built; write trip mean - 4 sigma 331 mV cold and 306 mV hot at fs, the lower ramp of each sample (CI run)
   * - DR20
     - Stale figures: 234 uW in the failure notes, 0.28 ns from word line to sae in the sense-enable
       delay, 7.5 mV of Vt sigma in the sense amplifier, "far-end" naming the driver's node; the
       read word-line cut at sae_n changed the cycle without a review
     - low
     - Each figure restated from a named run; the power cuts of this tree had their own review (P1)
     - this table
     - fixed
   * - DR21
     - A fresh machine: ``make check`` called pytest, which only CI's virtual environment had
     - low
     - ``make check`` makes build/venv from requirements.txt, and ``.ci/run`` calls it
     - CI on a clean clone with an empty HOME
     - fixed
   * - P1-a
     - tt, 1.8 V, 27 C: after the cuts of DR13 the extracted macro still draws 262.6 uW, because a
       read discharges its bit line nearly to ground (0.00 V at ss, 0.10 V at ff) before the word
       line falls, with the split already two to three times the 150 mV budget
     - high
     - Proposed: end the read word line with its own short self-timed pulse, sized for 150 to 200 mV
       of split at fs, and take the cut off sae_n
     - power row
     - fixed differently; a self-timed cut gave 263.1 uW, and the cut now comes from the second chain stage, with the write cut-off of P2-1 (245.6 uW, CI run)
   * - P1-b
     - ss, 1.62 V, -40 C: with the smaller output latch, dout is valid 0.83 to 0.88 ns after sae,
       against 0.55 ns in the plan's budget, and access was 2.03 ns
     - medium
     - The last two sense drivers went back to 2.4/6.3 and 6.0/16 um, so sae rises sooner and
       sharper; access is 1.90 ns at ss and sae to dout 0.77 to 0.80 ns. The sense-gate PMOS stay
       at 1.0 um
     - read bench at ss
     - open; the output path stays over its plan budget, within the 4 ns row
   * - P1-c
     - ss: the 0.45 um chain costs about 170 mV of split against the 0.5 um one, and its own saving
       was never measured
     - low
     - The chain became four 0.27 um stages with about the delay of two 0.45 um ones; the least split
       is 289 mV (fs), above the 150 mV budget and the 100 mV row
     - split row, every corner
     - fixed
   * - P1-d
     - The planted sense-chain fault did not apply once the chain's lines changed
     - low
     - The patch was written again, and drops two of the chain's four stages
     - faults check of the zamline configuration
     - fixed; the patch was written again for the 0.25 um chain and is caught by spec:split, at most 48 mV at tt, ff and sf, while at ss and fs the faulty read never moved dout (CI run)
   * - P1-e
     - ff, 1.98 V, 105 C, idle: the single set and reset NMOS leak 0.08 nA a bit more than the
       stacked NAND gates did
     - low
     - None; the hold bench figure is refreshed
     - hold_leakage stretch row
     - accepted; 3.4 nA per bit at ff (CI run)
   * - P2-1
     - sf, 1.62 V, -40 C, a read after a read with we low only inside the setup and hold window: the
       write cut-off took we_l straight from the input latch, which rises at the start of precharge,
       so the low node of the last read stayed at 0.15 V into the next cycle, and the sense latch
       saw 92 mV at sae 10% where it saw 225 mV before the cut-off
     - high
     - The cut-off takes write_cut = we_l AND pre_b from the control, low whenever precharge is on, so
       s and sb are restored before every access (164 mV at the latch in the same case, edited copy
       of the read deck)
     - setup_hold row (read after read at every corner); latch_split printed by the read bench
     - fixed; setup_hold 0 errors at every corner, latch split at least 88 mV (fs) at sae 10% (CI run)
   * - P2-2
     - ss, 1.62 V, -40 C: s and sb follow the bit lines through two PMOS in series, so the latch sees
       less split than the bit lines show (96 mV at sae 10% on the first read, against 158 mV before
       the cut-off)
     - medium
     - None. A 2.0 um cut-off device gave 108 mV (one more micrometre of sense-amplifier height and
       about 3 uW). The least latch split is eight times the sense offset sigma
     - latch_split printed by the read bench at every corner; sense_offset row
     - accepted; latch split 88 mV (fs) to 164 mV (sf), offset sigma 8.9 to 11.0 mV (CI run)
   * - P2-3
     - sf, 1.62 V, -40 C: the far word line peaks at 1.21 V in a pulse 0.26 ns wide at 50%, and at ff
       it falls 5 ps after sae reaches 50%; the plan's split, I_read x (t_sae - t_WL,far) / C_bl,
       holds only while the word line falls after sae
     - medium
     - The split row and the read bench measure the split at every corner and in `make crossings`.
       The read-access model takes the cell's mean current under the far word line's own waveform,
       from its 50% point to the earlier of sae and its fall. Taken at the word line's peak, the
       current gave 570 mV at tt against 347 mV on the whole macro
     - split row; model_split row and the model's unit tests
     - fixed; model split 318 mV at tt against 347 mV on the whole macro, and under the transistors'
       at 43 of the 45 points of `make shmoo`, by up to 36%
   * - P2-4
     - tt: the macro draws 245.6 uW (CI run), inside the 250 uW row but over the plan's 225 uW budget, with
       less margin than the 20 uW that the wire estimate once moved
     - medium
     - None beyond a word-line cut that tracks the cell (replica column), which the specification
       leaves to later work
     - power row
     - accepted
   * - R2-1
     - A March controller launching addr, we and din from rising-edge flops changes them about 0.3 ns
       after the edge at the fast corner, inside the macro's 1 ns input hold, so a write can take the
       next address or data; the RTL bench and flow_hold would not see it
     - medium
     - The controller must launch addr, we and din from falling-edge flops; the flow constrains these
       outputs to the macro's 2 ns setup and 1 ns hold, and the SystemVerilog model checks both
     - march_bench and flow rows
     - fixed; every register of the controller is on the falling edge, and the flow gives 5.39 ns
       setup and 9.50 ns hold slack at the macro's inputs (slow and fast), with the real-number
       model's setup and hold checks at zero in the March bench
   * - M1
     - ff, 1.98 V, -40 C: the model took C_bl from a slope window that lay inside the word line's own rise, so the cell drew less than the current the equation divides by; C_bl was 27.3 fF against 21.5 fF with a steady probe current, and the model's split was 24% under the column's own
     - medium
     - The word line rises in 50 ps as precharge ends and the slope is taken 0.3 to 0.5 V below vdd, with the cell's current at 0.4 V below vdd
     - model_split row; the model's unit tests
     - fixed; C_bl 25.6 to 26.4 fF at tt and 24.4 fF at ff, 1.98 V, -40 C, where the split went from 340 to 381 mV (model blocks run)
   * - M2
     - The shmoo table gave no split error, and P2-3's state quoted only the 1.62 V points; at 1.8 and 1.98 V the model's split was up to 201 mV low (sf, 1.98 V, 27 C), and at tt, 1.62 V, -40 C 23% high
     - medium
     - A split error column in the shmoo table, and the range stated in the datasheet. The transistor split's jump at tt, 1.8 V, -40 C (542 against 347 mV at 27 C) was not examined on the whole macro
     - shmoo table
     - fixed in the table; the jump at -40 C is open, and it would need a whole-macro run at a finer step
   * - M3
     - The real-number model applied the sense offset to the bit-line split, while the latch sees s and sb at about a third of it (tt: 112 of 347 mV); a macro on the split row's 100 mV floor gives about 32 mV at the latch, under six sigma of offset (66 mV), and the model still read correctly
     - medium
     - The model carries the latch split (latch_mv) from the read-access model and senses the scaled latch difference plus the offset. A project row holds read.latch_split at 66 mV or more at every corner. The March bench's floor cases show the 100 mV split floor reading wrong at the latch
     - latch_split row; March bench
     - fixed
   * - M4
     - A controller that left out the final r0 element, or skipped the compares of M1, M2 or M5, gave no bench failure
     - medium
     - The bench compares addr, we and din with its own 160-operation sequence every cycle, requires done on the 161st falling edge, and adds a case of one flipped cell read in each of M1 to M5
     - march_bench; pytest mutants of the controller
     - fixed; each mutant gives 1 to 20 failures
   * - M5
     - A controller comparing with != passed, because no read gave X at the default figures
     - medium
     - A case forces one cell to X and expects its word in the fail map
     - march_bench; pytest mutant with !=
     - fixed; the mutant gives 2 failures
   * - M6
     - The model's access delay changed no check: 0, 4.5 and 9.9 ns all passed
     - low
     - The timing bench checks dout just before and after the access delay, and the run script refuses an access over 4 ns
     - timing bench in pytest
     - fixed
   * - M7
     - A model with an 8 ns setup and 0.6 ns hold window passed every bench
     - low
     - Boundary steps at 2.1 and 1.9 ns before and 0.9 and 1.1 ns after the edge on addr, we and din
     - timing bench in pytest
     - fixed; both mutants give 3 failures
   * - M8
     - The March bench took only the typical corner's figures from a file that make shmoo writes outside CI
     - low
     - Floor cases at the split row's 100 mV, scaled to the latch; the file's source is stated in the datasheet
     - march_bench
     - fixed; the file stays a make shmoo product and is not rebuilt in CI
   * - M9
     - Under the sense-chain fault the model's split is 0 mV only because its window is negative, which the output did not show
     - low
     - The model prints its window (t_window), and the fault's header says that the model gives 0 mV
     - model_split fault
     - fixed
   * - M10
     - The failure note gave the far word line's peak at sf as 1.21 V, where the present front end gives 1.40 V, and did not say that the split window ends at sae 10%
     - low
     - The note was corrected, and says that the fall branch of the equation is reached only in its unit test
     - the failure note
     - fixed
   * - M11
     - The model took the split from the stored-1 side only, while the read bench takes the smaller of both
     - low
     - The cell and slope decks run for both bit lines, and the smaller split is taken
     - model_split row
     - fixed
   * - DR22
     - fs, 1.62 V, 105 C, word 15, checkerboard data: mirrored columns put a bit line 0.26 um from the neighbour's bit line in metal2 (6.15 fF a facing pair), and an interior column whose neighbours read the opposite value keeps 151 mV of split and 41 mV at the latch, under the 66 mV latch_split row; the signed-off read observes column 15, an edge column, on a column extracted alone
     - high
     - Sixteen columns drawn as one array and extracted as one cell, with every other column's bit-line pair twisted at the array's middle so that a neighbour's swing reaches both lines of a pair equally; split and latch_split taken at the edge column and at an interior column
     - split and latch_split on the extracted array (not built yet)
     - open; the array is not drawn yet
   * - DR23
     - Three mirrored columns in Magic DRC: fourteen via3 pairs 0.13 um apart on the shared vdd edge (via3.2) and a 0.12 um metal2 gap at the sense amplifier (met2.2); a single column is clean
     - medium
     - The array drawn as one cell and checked as a whole
     - DRC of the array in the column configuration (not built yet)
     - open; the array is not drawn yet
   * - DR24
     - ss, read of a 1 at column 15: 330 mV on the bit lines but 95 mV on s and sb at sae 10% (sf: 621 and 171 mV), because the isolation and write cut-off PMOS in series (about 13 kohm into 16 fF) stop conducting early in the sae edge
     - medium
     - One 1.5 um pass PMOS a side on iso, which rises with sae and on writes; two more chain stages so that s and sb settle after the word-line cut; the word-line driver's pull-down at 2.4 um so that the split at sf stays within what the PMOS can carry
     - latch_split, latch_split_budget and transfer rows on the extracted column; crossings table. The array's interior column is not built yet
     - fixed on the edge column; in the CI run of f32d6d9 the latch split is 216 mV at fs (transfer 98%) and the transfer 74.8% at sf (426 of 567 mV)
   * - DR25
     - Extracted column: sb reaches the output latch's sense gate through 8.18 um of metal2 against 1.47 um for s (1.81 against 0.89 fF), about -6 mV of systematic offset that the schematic sense bench cannot see
     - medium
     - Both sense gates at the same depth with the same neighbours; the sense bench on the extracted sense amplifier and output latch
     - sense_offset and sense_offset_mean rows on the extracted leaves
     - fixed; s and sb carry 3.19 and 3.21 fF of wiring, and in the CI run of f32d6d9 the offset sigma is 8.3 to 9.1 mV and its mean 1.5 to 1.8 mV at the four points
   * - DR26
     - Extracted column: bl carries 2.07 fF to vdd under the metal4 vdd line against 1.12 fF on blb, so a 0 reads about 7 mV smaller than a 1 at fs; the two dummy poly stripes beside the sense pair float
     - low
     - Move or mirror the vdd line, and tie the dummies to vss
     - the extraction's bl and blb figures in the datasheet
     - fixed; metal4 supply lines on both edges give bl and blb 2.05 fF each to them (10.89 fF of wiring on each), and the dummies are tied to vss
   * - DR27
     - The released CI: five macro runs of 1839 to 1953 s, hold 593 s, timing 276 to 337 s, the fault's five reads in a row and 1020 short runs, about 265 core-minutes, so about 135 minutes on a 2-core machine against its 120-minute limit. Sparse 1.3 spends half of a whole-macro run factoring about 14,600 equations
     - high
     - KLU in the [spice] options of every configuration; the budget is 150 core-minutes of ngspice time, counted from each run's own log. The sense bench's print step went from 10 to 50 ps (same offsets on four samples at ss, a third of the time). No bench uses .noise
     - CI record in the README, with `python3 -m zamline.runtimes` over build/signoff
     - fixed; the CI run of this tree took 122.2 core-minutes of ngspice time (2235 s wall on 8 cores, beside other runs), about 61 minutes of simulation on 2 cores
   * - DR28
     - ss, short whole-macro run: split 302 mV at the defaults against 367 mV at reltol 1e-4 and 361 mV with gear at 20 ps; latch_margin 40 ps low; at fs the latch split read 87.7 mV at the defaults and 68 to 70 mV converged, against its 66 mV row
     - high
     - `make convergence` runs each transient bench at ss and fs, and at its rows' own points, under several step controls and keeps the cheapest whose figures agree within 2% of the tightest (gear at 20 ps with reltol 1e-4, and for the read bench gear at 5 ps with reltol 1e-6). read: trap at reltol 1e-4 and 50 ps; timing: gear at 50 ps; sense: trap at a 20 ps print step; power, hold, write and macro: the defaults; the latch_margin row moved from the macro bench to the timing bench
     - the convergence table in the docs; the step control stated in each deck
     - fixed; in the CI run latch_split reads 67.6 mV at fs against its 66 mV row (66.5 mV at the finest setting), split 222 mV, and latch_margin 401 ps at ff
   * - DR29
     - tt, 1.8 V, 27 C: 245.6 uW against the 250 uW row (1.8% margin), with the largest levers in s and sb swinging fully (about 25 uW), the output latch and sense internals (about 36 uW) and the write's second bit line (about 18 uW), not in the read swing
     - medium
     - A NAND output latch straight on s and sb, wen ahead of the word line behind write_n, one pass PMOS a side; a supply of its own for the sense amplifiers and output latches, so the breakdown is measured
     - power and power_budget rows, and the energy of a write and a read by block in the datasheet
     - fixed; 199.7 uW at tt in the CI run of f32d6d9 (4.17 pJ a write, 3.81 pJ a read)
   * - DR30
     - The far word line's peak is set by the early cut, not the strap; the split jumps at tt, 1.8 V, -40 C (542 against 347 mV at 27 C, both at the default step control); the datasheet gave the low bit line at tt as 1.2 V, where the released waveforms showed 1.0 V at the default step control
     - low
     - The datasheet level is corrected from the converged read at tt. The jump and the peak are taken up with the sense-path work
     - read bench at tt; crossings table
     - fixed. The jump came from the default step control: the converged crossings gave 383, 357 and 329 mV at tt, 1.8 V, -40, 27 and 105 C on the released macro, and on this tree 455, 413 and 356 mV (crossings table). The datasheet's operation says that the early cut sets the far word line's peak (1.51 V at tt in the model of the CI run of f32d6d9)
   * - DR31
     - Copies of the controller with done as a one-cycle pulse, pass not gated by done, writes that go on after done, dout[0] never compared, and a reset that leaves a compare pending all passed the March and reset benches, and `tb/run.sh` exited 0 on a failing bench
     - medium
     - The March bench checks done, pass, both maps and we for 32 cycles after done (320 in the clean run), pass low whenever done is low, a one-cycle reset after the read and after the write of word 7 in every element, and a stuck case on each dout bit. `tb/run.sh` exits 1 on failures unless called with --figure, as the sign-off benches are
     - march_bench; five controller mutants in pytest; planted fault march_reset_pending
     - fixed; the mutants give 51, 40, 1, 10 and 15 failures, and the planted fault 15 (`signoff sim` of march on a patched copy)
   * - DR32
     - With solid data, a macro whose read leaves dout at the previous read's value passed at every address but 0 and 15
     - medium
     - Each element writes and expects its value XOR addr[0]
     - march_bench case of a read of address 7 that never fires (word map 0080); a solid-background mutant in pytest
     - fixed
   * - DR33
     - The March bench on the synthesised controller (kit cell models in Icarus) gave map X000 in the unknown-cell case, because Yosys builds !== as !=
     - medium
     - The March and reset benches also run on the flow's own synthesis as march_gates and reset_gates, with rows of their own. The unknown-cell case stays in that bench as a listed miss, and the datasheet calls X detection a simulation aid
     - march_bench_gates and march_reset_gates rows
     - fixed, with the unknown-cell case a listed miss on gates (3 lines, printed as misses)
   * - DR34
     - dout[3] stuck at 0 gave word map ffff, the same as a latch split under the offset, and an access of 4.5 to 9.9 ns passed because dout was compared at the falling edge
     - low
     - A 16-bit column map beside the word map; the datasheet states that the self-test does not screen the 4 ns read access
     - march_bench, with a stuck case on each of the 16 dout bits and both maps checked in every case
     - fixed
   * - DR35
     - `zamline/runtimes.py` took a run's time from its deck to its log, and the deck is written while it waits for a core, so a fault read of about 166 s was reported as 304 s; the README's 42 to 45 minutes a macro run and 4684 s were not reproduced (1839 to 1953 s, 3375 s)
     - low
     - Each ngspice run is timed from its own log's creation to its last write, and `make check` prints the total over every configuration
     - tests/test_runtimes.py; CI record in the README
     - fixed
   * - DR36
     - A read with the replica timer at tt, 1.8 V, 27 C: the detector fires near the far word line's 50% point and the cut still passes five gates, so the word line stays up about 0.45 ns against 0.21 ns today, and swing and power grow
     - high
     - The split budgeted as (vdd - V_trip)/k + I_read t_post / C_bl, the replica tripping early enough that the word line falls no later than today, its word line gated by the read
     - rows of the replica-timer mode (not built yet)
     - open; the replica timer is not built
   * - DR37
     - tt, 1.8 V, 27 C, power bench on an extracted array with a grounded shield on every shared column edge: each bit line gains at least 6 fF, about 15 uW, so the macro would draw about 260 uW against the 250 uW row; a neighbour reading the opposite value costs the same energy without a shield
     - high
     - Cancel the coupling by twisting every other column's pair at the array's middle, measure the extracted array's power before it replaces the column, and land the power cuts with it
     - power row on the extracted array (not built yet)
     - open; the array is not drawn yet
   * - DR38
     - A write with the negative bit-line assist at fs, -40 C, near the low-voltage floor: a kick at a fixed delay leaves nbl and the written lines near +0.27 V, and at 1.98 V a 100 fF kick reaches -0.31 V, 2.29 V across the access and wen devices
     - high
     - Release the foot when a dummy written bit line is below about 50 mV, size the kit's MIM capacitor from charge, and allow the assist only up to 1.5 V with nbl above -0.3 V
     - write-disturb and nbl row, low-voltage write-margin row (not built yet)
     - open; the write assist is not built
   * - DR39
     - The CI table left the mode rows out (about 58 more core-minutes), and a converged read run costs more than at the defaults
     - medium
     - The budget is 150 core-minutes measured from CI's own run list, every mode row counted when it is built, and `make modes` for the corners that do not bound a row
     - CI record in the README
     - open for the modes, which are not built; the rows built so far fit (CI record)
   * - DR40
     - In low-voltage operation an 8 ns access compared at the falling edge gives -1.34 ns of slack on the routed controller (ss, 1.60 V Liberty)
     - medium
     - dout is compared at the next rising edge and constrained at 8 ns after the edge (0.9 ns hold); the routed controller is also timed at the kit's 1.28 V Liberty, and a project row holds the dout path there
     - flow_setup, flow_hold and flow_dout_low_voltage rows
     - fixed for the dout path (8.980, 11.194 and 1.449 ns at slow, fast and 1.28 V); the whole controller does not close at 1.28 V (-5.283 ns from rst), which the modes will need
   * - R3-1
     - The timing bench's rows moved to ss and ff in CI, and make crossings printed 'met' for a timing run at tt, sf or fs that no row judged, whatever its figure
     - high
     - The crossings table prints such runs as not judged, with their figures from the run's log
     - crossings table
     - fixed
   * - R3-2
     - tt, sf and fs of the timing rows left CI with no converged record; the datasheet still said every corner; hold is least at ss, where the latches close slowest, not at ff
     - medium
     - make crossings runs the timing bench at tt, sf and fs and records bit errors and latch margin; the datasheet and the rows' reasons say ss and ff
     - crossings table; setup_hold and latch_margin rows
     - fixed; `make crossings` ran the timing bench at tt, sf and fs with 0 errors and latch margins of 544, 885 and 641 ps, which signoff judged met
   * - R3-3
     - The sense bench's convergence was checked at ss and sf, -40 C and fs, 105 C, not at the row's ss and sf, 105 C, where its 10.9 mV sigma lies
     - medium
     - The check runs the sense bench at every point of its row and at fs
     - convergence table
     - fixed; at trap and a 20 ps print step every one of the four samples agrees with the tightest setting at the five points, where gear moved one sample at fs by 8 mV
   * - R3-4
     - The 2% rule is wider than the power row's 1.8% margin, and power and hold were checked only at ss and fs while their rows sit at tt and ff
     - medium
     - The check also runs power at tt and hold at ff, and holds power to 0.5%, a quarter of its row's margin
     - convergence table
     - fixed; at tt power read 245.3 uW at the default reltol against 247.1 uW at the tightest setting, so the power bench moved to reltol 1e-4 (within 0.3%) and is held to 0.5%; hold agrees within 0.1% at ff
   * - R3-5
     - The reference setting is not shown converged: reltol 1e-4 and gear at 20 ps with reltol 1e-4 differ by 2.3% on latch_split, about the row's 6% margin at fs
     - medium
     - The read bench is also run at gear with a 10 ps step and reltol 1e-5, which is its reference
     - convergence table
     - fixed; gear at 20 ps with reltol 1e-4 was 3.9% over gear at 5 ps with reltol 1e-6 on latch_split at fs, so the read bench moved to trap at reltol 1e-4 and 50 ps (within 1.6%). The converged latch split at fs is 66.5 mV against the 66 mV row, which the sense-path work must raise
   * - R3-6
     - The sense bench at a 20 ps print step costs more than the 50 ps one it replaced, and no budget line showed that the total fits
     - medium
     - The CI record counts every run from its log
     - CI record in the README
     - fixed; the sense bench took 12.5 core-minutes of the 122.2 in the CI run
   * - R3-7
     - The run-time record undercounts a run that times out, leaves out DRC, LVS, extraction, the flow and the Icarus benches, and read each log's creation time in whole seconds
     - medium
     - Creation times to the nanosecond; the README states what the count leaves out. A run that times out fails its row, so CI does not pass with it
     - tests/test_runtimes.py; CI record
     - fixed; the whole-second reading had added 9 core-minutes over 1,076 runs
   * - R3-8
     - The docs said that the sense bench used gear at 20 ps, while its deck states trap
     - low
     - The convergence table was run again on the deck as committed, and the failure note corrected
     - convergence table; failure note
     - fixed
   * - R4-1
     - ss, read of a 1: sae 50% to dout 50% took 603 ps against the plan's 0.55 ns for sense and output, with iso two gates after sae and 207 ps behind it at tt, so the latch regenerated against the bit lines
     - medium
     - iso taken from drive2, beside sae (38 ps behind it at tt). The read of a 1 still passes three gates of the NAND latch, so sae to dout stays near 0.60 ns at ss, and the chain's 1.21 ns against its 1.4 ns makes it up
     - read bench at ss; total access row
     - partly fixed; see the datasheet's read path for the split of the access at ss
   * - R4-2
     - The sense bench drove iso 60 ps after sae where the macro lagged 140 to 250 ps, and its bit lines are 200 ohm sources, so the offset rows see neither the macro's iso timing nor the bit lines' load during regeneration, and the reason of the mean-offset row claimed the bl and blb imbalance
     - medium
     - iso in the bench now follows sae by 40 ps as in the macro, and the row's reason names s and sb only. Floating, loaded bit lines in the bench are not built
     - sense_offset and sense_offset_mean rows
     - open for the bit-line load
   * - R4-3
     - The output latch is no longer gated by sae, yet no check looked at dout through a write: 16 of the 32 macro reads expect what the write before them wrote, and the read bench's dout measures could take a write's edge
     - medium
     - The macro and timing checks count every dout bit that a write moves by more than 10% of vdd between its rising edge and the next, and the read bench searches dout from each read's own edge
     - function, function_tt and setup_hold rows; tests/test_macrocheck.py and tests/test_sequence.py
     - fixed
   * - R4-4
     - ff, 1.98 V, 105 C: the written side of s and sb floats through a write and droops about 17 mV/ns, so a high phase of about 70 ns would let dout take the written data
     - low
     - The datasheet limits the high phase of a write to 40 ns
     - datasheet's ports
     - fixed in the datasheet; no bench runs a long high phase
   * - R4-5
     - The planted fault re-taps the sense-enable gate to the cut's tap (chain2) rather than dropping two inverters, the plan's wording, and the plan's slip was not run
     - low
     - The plan's slip was run once on a copy (chain5 and chain6 removed) at sf, and the new patch stands as the slip of the six-stage chain that the rows catch
     - the sae_chain_short faults on split and model_split
     - fixed; see the failure notes for the two-short run
   * - R4-6
     - The transfer ratio had no bound when the split is near zero, so a broken read could pass the 60% row
     - low
     - A split under a millivolt counts as one millivolt, and a negative latch split as zero
     - transfer row; tests/test_sequence.py
     - fixed
   * - R4-7
     - The precharge gap and wen's lead over the word line were not in the crossings table, and the tests made only the first write the worst
     - low
     - The crossings table carries both, and tests make a later write the worst and leave pre_b low
     - crossings table; tests/test_macrocheck.py
     - fixed
   * - R4-8
     - The transfer and latch-split budget rows run on the edge column of one extracted column, while the plan sets them on an interior column of the extracted array with its neighbours' coupling
     - low
     - Measured on the array's interior column once it is drawn
     - read bench on the extracted array (not built yet)
     - open; the array is not drawn yet
   * - R4-9
     - Stale text: the cut said to be two stages before sae (four now), the datasheet's isolation and write cut-off PMOS and its released power, wen said to be gated from wl_en, the control's WRITE CUT-OFF section and the sense schematic's note on the pass device
     - low
     - Each passage corrected
     - reading
     - fixed
   * - CLK1
     - A slow clk rising edge brings the word-line cut with the enable, so reads fail at ff, cold
     - medium
     - The datasheet limits clk edges to the benches' 150 ps
     - none; every bench drives clk with 150 ps edges
     - fixed in the datasheet
