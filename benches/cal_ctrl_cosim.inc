* cal_ctrl in ngspice through d_cosim, with bridges on every pin
* The deck defines vdd (the corner's supply). Each dac_bridge is an ideal
* source that swings 0 to vdd, so a kit standard cell that it drives sees full
* logic levels at 1.08 and 1.32 V alike. Its 1 ns edges are those of XSPICE.
* The logic answers in zero time and the bridges add 1 ns each way.

.model cal_ctrl_in adc_bridge(in_low={vdd/2} in_high={vdd/2})
.model cal_ctrl_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n)
.model cal_ctrl_cosim d_cosim(simulation="ivlng" sim_args=["$ROOT/build/cal_ctrl.vvp"])

acal_in [clk en cmp aux] [cal_clk_d cal_en_d cal_cmp_d cal_aux_d] cal_ctrl_in

* Ports in module order, vectors most significant bit first
acal [cal_clk_d cal_en_d cal_cmp_d cal_aux_d]
+ [cal_code4_d cal_code3_d cal_code2_d cal_code1_d cal_code0_d cal_half_d cal_cref_d
+ cal_trim3_d cal_trim2_d cal_trim1_d cal_trim0_d cal_ready_d cal_mux_d cal_byp_d cal_int_rst_d
+ cal_lock_d cal_aux_sel_d cal_pd_rst_d cal_pd_acq_d cal_strobe_d cal_astrobe_d cal_cal_on_d
+ cal_latch_d cal_alatch_d] cal_ctrl_cosim

acal_out [cal_code4_d cal_code3_d cal_code2_d cal_code1_d cal_code0_d cal_half_d cal_cref_d
+ cal_trim3_d cal_trim2_d cal_trim1_d cal_trim0_d cal_ready_d cal_mux_d cal_byp_d cal_int_rst_d
+ cal_lock_d cal_aux_sel_d cal_pd_rst_d cal_pd_acq_d cal_strobe_d cal_astrobe_d cal_cal_on_d
+ cal_latch_d cal_alatch_d]
+ [code4 code3 code2 code1 code0 half cref trim3 trim2 trim1 trim0 ready mux byp int_rst
+ lock aux_sel pd_rst pd_acq strobe astrobe cal_on latch alatch] cal_ctrl_out
