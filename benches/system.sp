system: whole amplifier with its calibration logic, reset release to a 6 GHz tone
.include ../spice/dpa_top.sp
.include top.inc

* supplies through 0.5 ohm; VCC ramps up after reset release in the second case
vcase ramp_case 0 dc 0
bvcc vcc_source 0 v = {vdd} * (1 - v(ramp_case) * min(1, max(0, (6.5u - time) / 5u)))
rvcc vcc_source vcc 0.5
vvddl vddl_source 0 {vddl}
rvddl vddl_source vddl 0.5

* reset released at 1 us
vrst rst_source 0 pwl(0 0 1u 0 1.0005u {vddl})
rrst rst_source rst_n 50

* -10 dBm available at 6 GHz from 7 us, after calibration
vrf rf_source 0 sin(0 0.2 6g 7u)
rrf rf_source rfin 50
rload rfout 0 50

xtop rfin rfout vcc vddl iref clk cmp vcc_ok d4 d3 d2 d1 d0 0 dpa_top

.include cells.inc

* calibration logic in d_cosim
abridge_in [clk rst_n cmp vcc_ok] [logic_clk logic_rst_n logic_cmp logic_vcc_ok] to_logic
.model to_logic adc_bridge(in_low={0.4*vddl} in_high={0.6*vddl} rise_delay=0.1n fall_delay=0.1n)
alogic [logic_clk logic_rst_n logic_cmp logic_vcc_ok] [logic_done logic_d4 logic_d3 logic_d2 logic_d1 logic_d0] calibration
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

.control
save v(clk) v(rst_n) v(cal_done) v(vcc_ok) v(d4) v(d3) v(d2) v(d1) v(d0) v(rfout) v(rf_source) v(vcc) v(xtop.xlines.nout) l.xtop.xlines.xch.lw#branch i(vvddl) v(vcc_source)

* supplies up, reset low, then calibration and the tone
tran 1n 7.004u 0 1n
cellcurrent
let vcc_current = (v(vcc_source) - v(vcc)) / 0.5
wrdata system.tdata v(clk) v(rst_n) v(cal_done) v(vcc_ok) v(d4) v(d3) v(d2) v(d1) v(d0) v(rfout) v(rf_source) cells vcc_current i(vvddl)

* VCC from zero after reset release: vcc_ok must hold the search
alter vcase dc = 1
alter @vrf[sin] = [ 0 0 6g 7u ]
tran 1n 12u 0 1n
cellcurrent
let vcc_current = (v(vcc_source) - v(vcc)) / 0.5
wrdata ramp.tdata v(clk) v(rst_n) v(cal_done) v(vcc_ok) v(d4) v(d3) v(d2) v(d1) v(d0) v(vcc) cells vcc_current i(vvddl)
.endc
.end
