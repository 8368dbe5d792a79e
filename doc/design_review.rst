Design review
=============

The plan was reviewed before design work by working concrete cases through it. Each finding is
below with its failing case, its severity, the fix taken into the design, the row or test that
covers it, and its state in this tree. Findings DR1 to DR11 come from the first review of the plan.
DR12 was found here while sizing the bitcell. R2-1 comes from a second review of the plan.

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
     - built; latch_margin 554 ps (ff) to 1176 ps (ss), CI run, schematic
   * - DR2
     - tt: word line and sae both start at clk_d, so summing them counts access about 25% high and a
       model built that way misses the 15% row
     - high
     - Access = t(clk_d) + t(chain) + t(SA) + t(out); split = I_read (t_sae - t_WL,far) / C_bl
     - model_access row and a model unit test
     - not built yet (the model is pending)
   * - DR3
     - Words that differ only in addr[3:1] hold equal data, so a stuck upper address bit or a second
       word line on a^2 gives no errors
     - medium
     - Write the checkerboard upward, read each word and write its inverse upward, read the inverse
       downward
     - macro bench sequence; tests/test_replay.py replays each aliasing fault and expects 128 errors
     - built; replay test passes, macro bench 0 errors at every corner (CI run)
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
     - built; offset sigma 8.2 to 9.5 mV, 50 samples (CI run)
   * - DR8
     - A read swings the bit line fully, not a few hundred millivolts, so the energy was misstated
     - low
     - Word line up for the high phase; power budget counts a full swing (155 uW); early word-line cut
       kept as the lever above 200 uW
     - power row
     - built; the read word line falls once sae fires; 237 uW at tt (CI run)
   * - DR9
     - A 33-minute CI misses the 30-minute aim
     - medium
     - Core-minute table; the macro bench's maximum step controls its time
     - CI wall time, recorded in the README
     - CI took 1047 s on 8 cores; each macro run 863 to 954 s
   * - DR10
     - ss, -40 C: clk to far-end word line in 0.6 ns is out of reach (about 1.0 ns)
     - low
     - Budget 1.0 ns; the sense chain count follows from it
     - read bench prints wl_delay beside access and split
     - built; 0.79 ns at ss, project row wl_delay (CI run)
   * - DR11
     - ff, 1.98 V, 105 C: a minimum pull-up leaks over 3 nA and the word-line drivers about 1 nA a bit;
       a symmetric cell left metastable reads as microamps
     - low
     - Budget cell 4 nA, periphery 1 nA; the hold bench writes every word before its idle window
     - hold_leakage stretch row
     - built; 3.7 nA per bit at ff after the 0.18 um PMOS lengths (CI run)
   * - DR12
     - The locked mismatch rows take read SNM at fs and write trip at sf, reasoning from the corner
       names. In the kit's combined models, section sf lowers the NMOS threshold by 27 mV and raises
       its mobility, and slows the PMOS, so sf is the fast-NMOS corner. The first-cut bitcell's read
       SNM is least at sf (309 mV against 412 mV at fs, 105 C) and its write trip least at fs
       (408 mV against 654 mV at sf)
     - medium
     - Project rows repeat the read SNM mismatch rows at sf and the write trip rows at fs, with their
       own mean minus 4 sigma goals; the locked rows stay as they are
     - project rows read_snm_mc_sf_* and write_trip_mc_fs_*
     - built; project rows met on the schematic (CI run)
   * - R2-1
     - A March controller launching addr, we and din from rising-edge flops changes them about 0.3 ns
       after the edge at the fast corner, inside the macro's 1 ns input hold, so a write can take the
       next address or data; the RTL bench and flow_hold would not see it
     - medium
     - The controller must launch addr, we and din from falling-edge flops; the flow constrains these
       outputs to the macro's 2 ns setup and 1 ns hold, and the SystemVerilog model checks both
     - march_bench and flow rows, once the controller is built
     - not built yet (listed in signoff/pending)
