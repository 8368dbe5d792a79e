* read front end: non-overlap delay, sense chain and word line 15 out to the farthest column
vdd vdd 0 {vdd}
vclk clk_src 0 PWL(0 0 1.925n 0 2.075n {vdd} 11.925n {vdd} 12.075n 0)
rclk clk_src clk 200

* LATCHED READ OF WORD 15
* The latches settle in precharge, so the block sees steady levels.
va0 a0 0 {vdd}
va1 a1 0 {vdd}
va2 a2 0 {vdd}
va3 a3 0 {vdd}
va0b a0b 0 0
va1b a1b 0 0
va2b a2b 0 0
va3b a3b 0 0
vwel we_l 0 0
vrd rd 0 {vdd}

xctl clk we_l clk_d wl_cut_n pre_b wl_en wen write_n len lenb vdd 0 control
xsae clk clk_d rd write_n wl_cut_n sae_n sae iso vdd 0 sae_delay
xdec a0 a0b a1 a1b a2 a2b a3 a3b wl_en
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 decoder

* Loads of the 16 columns on word line 15, sae, iso, pre_b and wen
.include loads.spice

.tran 10p 14n

.meas tran t_clk when v(clk)='vdd/2' rise=1
.meas tran t_clk_d when v(clk_d)='vdd/2' rise=1
.meas tran t_sae when v(sae)='vdd/2' rise=1
.meas tran t_sae_start when v(sae)='0.1 * vdd' rise=1
.meas tran t_sae_end when v(sae)='0.9 * vdd' rise=1
.meas tran t_wl_far when v(wl15_15)='vdd/2' rise=1
.meas tran t_wl_fall when v(wl15_15)='vdd/2' fall=1
.meas tran wl_peak max v(wl15_15) from=2n to=11n

* The cell and column decks replay these waveforms. In batch mode the .tran runs again after a
* .control section that calls run, so the section ends with quit.
.control
run
linearize v(wl15_15) v(sae) v(pre_b) v(iso)
wrdata front_waves.txt v(wl15_15) v(sae) v(pre_b) v(iso)
quit
.endc
.end
