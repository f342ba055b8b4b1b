* dpa_top: the whole amplifier with its calibration front end
.include dpa_core.sp
.include dpa_lines.sp
.include dpa_dac.sp
.include dpa_comp.sp
.include dpa_vccok.sp
.include dpa_enable.sp

.subckt dpa_top rfin rfout vcc vddl iref en clk cmp vcc_ok d4 d3 d2 d1 d0 gnd
xenable vcc vddl en en_vcc off_vcc vcc_bias gnd dpa_enable
xcore in1 in2 in3 in4 ce1 ce2 ce3 ce4 em1 em2 em3 em4 out1 out2 out3 out4 rep mref vcc_bias gnd dpa_core
xlines rfin rfout vcc in1 in2 in3 in4 ce1 ce2 ce3 ce4 em1 em2 em3 em4 out1 out2 out3 out4 gnd dpa_lines
xdac vcc vddl iref d4 d3 d2 d1 d0 en en_vcc off_vcc mref tgt gnd dpa_dac
xcomp vcc vddl off_vcc clk rep tgt cmp gnd dpa_comp
xvccok vcc vddl en_vcc off_vcc vcc_ok gnd dpa_vccok

* estimated wire loads between the core and the calibration blocks
cw_rep rep gnd 15f
cw_tgt tgt gnd 15f
cw_mref mref gnd 15f
cw_en_vcc en_vcc gnd 30f
cw_off_vcc off_vcc gnd 30f
.ends dpa_top
