* read path: word 15 at column 15, farthest from the word-line driver, both data values, dout toggling
.include ../build/benches/read_stimulus.spice
.param vdd=1.8

.include dut.spice

* Column 15 reads 1 first, so its output latch starts at 0.
* The latch nodes carry the extracted column's flat names (xol_qo), which a schematic run lacks.
.ic v(xdut.xcore.xcol15.xol_qo)=0

* Trap at reltol 1e-4 and a 50 ps step agrees within 1.6% with gear at reltol 1e-6 and 5 ps at ss
* and fs. At ngspice's defaults the split read 9% low at ss and the latch split 32% high at fs.
.options method=trap reltol=1e-4
.tran 100p 80n 0 50p
.save v(clk) v(dout15) v(xdut.xcore.wl15_15) v(xdut.xcore.sae)
+ v(xdut.xcore.xcol15.bl) v(xdut.xcore.xcol15.blb) v(xdut.xcore.xcol15.s) v(xdut.xcore.xcol15.sb)

* CYCLES: write word 15, read it (1 on column 15), write its inverse, read it (0)
* The run ends at the last falling edge, 6 ns after the 4 ns read access limit.
* The split is taken at sae 10%, before the tail conducts and with iso still low.
.meas tran tclk1 when v(clk)='vdd/2' rise=2
.meas tran tclk2 when v(clk)='vdd/2' rise=4
.meas tran twl1 when v(xdut.xcore.wl15_15)='vdd/2' rise=2
.meas tran twl2 when v(xdut.xcore.wl15_15)='vdd/2' rise=4
.meas tran tsae1 when v(xdut.xcore.sae)='vdd/2' rise=1
.meas tran tsae2 when v(xdut.xcore.sae)='vdd/2' rise=2
* dout is searched from each read's own edge, so an edge that a write left there does not count.
.meas tran tout1 when v(dout15)='vdd/2' rise=1 td=30n
.meas tran tout2 when v(dout15)='vdd/2' fall=1 td=70n
.meas tran bl1 find v(xdut.xcore.xcol15.bl) when v(xdut.xcore.sae)='0.1 * vdd' rise=1
.meas tran blb1 find v(xdut.xcore.xcol15.blb) when v(xdut.xcore.sae)='0.1 * vdd' rise=1
.meas tran bl2 find v(xdut.xcore.xcol15.bl) when v(xdut.xcore.sae)='0.1 * vdd' rise=2
.meas tran blb2 find v(xdut.xcore.xcol15.blb) when v(xdut.xcore.sae)='0.1 * vdd' rise=2
.meas tran s1 find v(xdut.xcore.xcol15.s) when v(xdut.xcore.sae)='0.1 * vdd' rise=1
.meas tran sb1 find v(xdut.xcore.xcol15.sb) when v(xdut.xcore.sae)='0.1 * vdd' rise=1
.meas tran s2 find v(xdut.xcore.xcol15.s) when v(xdut.xcore.sae)='0.1 * vdd' rise=2
.meas tran sb2 find v(xdut.xcore.xcol15.sb) when v(xdut.xcore.sae)='0.1 * vdd' rise=2

* FIGURES
.meas tran split param='min(bl1 - blb1, blb2 - bl2) * 1000'
* The sense latch sees s and sb, which follow the bit lines through one pass PMOS a side.
.meas tran latch_split param='min(s1 - sb1, sb2 - s2) * 1000'
* A split under a millivolt counts as one, so a read that never splits gives no large ratio.
.meas tran transfer param='min(max(s1 - sb1, 0) / max(bl1 - blb1, 1m), max(sb2 - s2, 0) / max(blb2 - bl2, 1m)) * 100'
.meas tran access param='max(tout1 - tclk1, tout2 - tclk2) * 1e9'
.meas tran wl_delay param='max(twl1 - tclk1, twl2 - tclk2) * 1e9'
.meas tran sae_delay param='max(tsae1 - tclk1, tsae2 - tclk2) * 1e9'

* WAVEFORMS FOR THE PLOTS
* In batch mode ngspice runs the .tran again after a .control section that calls run, and the
* second pass fails the param measures, so the section ends with quit.
.control
run
linearize v(clk) v(xdut.xcore.wl15_15) v(xdut.xcore.sae) v(xdut.xcore.xcol15.bl) v(xdut.xcore.xcol15.blb) v(dout15)
wrdata read_waves.txt v(clk) v(xdut.xcore.wl15_15) v(xdut.xcore.sae) v(xdut.xcore.xcol15.bl) v(xdut.xcore.xcol15.blb) v(dout15)
quit
.endc
.end
