* calibration logic in d_cosim
abridge_in [clk rst_n cmp vcc_ok en cal_req] [logic_clk logic_rst_n logic_cmp logic_vcc_ok logic_en logic_cal_req] to_logic
.model to_logic adc_bridge(in_low={0.4*vddl} in_high={0.6*vddl} rise_delay=0.1n fall_delay=0.1n)
alogic [logic_clk logic_rst_n logic_cmp logic_vcc_ok logic_en logic_cal_req] [logic_done logic_d4 logic_d3 logic_d2 logic_d1 logic_d0] calibration
.model calibration d_cosim simulation="$ROOT/build/dpa_cal_cosim.so"
abridge_out [logic_done logic_d4 logic_d3 logic_d2 logic_d1 logic_d0] [done_drive d4_drive d3_drive d2_drive d1_drive d0_drive] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vddl} t_rise=0.2n t_fall=0.2n)

* logic output drive
rdone done_drive cal_done 1k
rd4 d4_drive d4 1k
rd3 d3_drive d3 1k
rd2 d2_drive d2 1k
rd1 d1_drive d1 1k
rd0 d0_drive d0 1k
cdone cal_done 0 10f
