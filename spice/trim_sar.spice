.subckt trim_sar_chip VDRV VSS CLK RST_N EN BIAS_OK CMP TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 CAL SHORT STROBE READY

* INPUT LOADS
* CLK, RST_N and EN already come from standard cells. BIAS_OK and CMP come
* from analog blocks, so each drives a real gate as the logic would.
xin_bias_ok BIAS_OK VSS VSS VDRV VDRV bias_ok_b sky130_fd_sc_hd__buf_1
xin_cmp CMP VSS VSS VDRV VDRV cmp_b sky130_fd_sc_hd__buf_1

ain [CLK RST_N EN bias_ok_b cmp_b] [clk_d rst_n_d en_d bias_ok_d cmp_d] trim_sar_in
.model trim_sar_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p

* RESET AT TIME ZERO
* Icarus misses an asynchronous reset that is already low when the simulation
* starts, so the reset input is raised from 1 ns to 2 ns and then follows RST_N.
* A reset held low from time zero then gives a falling edge at 2 ns.
vrelease release VSS pwl(0 0 1n 0 1.1n {vdd} 2n {vdd} 2.1n 0)
arelease [release] [release_d] trim_sar_in
areset [rst_n_d release_d] reset_d trim_sar_or
.model trim_sar_or d_or rise_delay=50p fall_delay=50p

* CONTROLLER
* Port order is the module's: inputs, then outputs with trim[4] first.
* The 1 ns output delay lets d_cosim post most outputs without cutting the
* analog step. A cut step can land before the Icarus time, which then reports
* a time reversal.
asar [clk_d reset_d en_d bias_ok_d cmp_d]
+ [trim4_d trim3_d trim2_d trim1_d trim0_d cal_d short_d strobe_d ready_d] trim_sar_logic
.model trim_sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/trim_sar.vvp"] delay=1n

* OUTPUT DRIVERS
* The logic is inverted before the bridges, so each line gets a real edge from
* one inv_1, the smallest cell that drives it.
ainv_trim4 trim4_d trim4_n trim_sar_not
ainv_trim3 trim3_d trim3_n trim_sar_not
ainv_trim2 trim2_d trim2_n trim_sar_not
ainv_trim1 trim1_d trim1_n trim_sar_not
ainv_trim0 trim0_d trim0_n trim_sar_not
ainv_cal cal_d cal_n trim_sar_not
ainv_short short_d short_n trim_sar_not
ainv_strobe strobe_d strobe_n trim_sar_not
ainv_ready ready_d ready_n trim_sar_not
.model trim_sar_not d_inverter rise_delay=1p fall_delay=1p

aout [trim4_n trim3_n trim2_n trim1_n trim0_n cal_n short_n strobe_n ready_n]
+ [trim4_a trim3_a trim2_a trim1_a trim0_a cal_a short_a strobe_a ready_a] trim_sar_out
.model trim_sar_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200p t_fall=200p

xout_trim0 trim0_a VSS VSS VDRV VDRV TRIM0 sky130_fd_sc_hd__inv_1
xout_trim1 trim1_a VSS VSS VDRV VDRV TRIM1 sky130_fd_sc_hd__inv_1
xout_trim2 trim2_a VSS VSS VDRV VDRV TRIM2 sky130_fd_sc_hd__inv_1
xout_trim3 trim3_a VSS VSS VDRV VDRV TRIM3 sky130_fd_sc_hd__inv_1
xout_trim4 trim4_a VSS VSS VDRV VDRV TRIM4 sky130_fd_sc_hd__inv_1
xout_cal cal_a VSS VSS VDRV VDRV CAL sky130_fd_sc_hd__inv_1
xout_short short_a VSS VSS VDRV VDRV SHORT sky130_fd_sc_hd__inv_1
xout_strobe strobe_a VSS VSS VDRV VDRV STROBE sky130_fd_sc_hd__inv_1
xout_ready ready_a VSS VSS VDRV VDRV READY sky130_fd_sc_hd__inv_1

.ends trim_sar_chip
