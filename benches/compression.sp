compression: one-tone 6 GHz transients at three drives, calibrated amplifier
.include ../spice/dpa_top.sp
.include supplies_ramp.inc
.include top.inc
.include codes.inc

* 50 ohm source and load; the source is silent during the trim search
vrf rf_source 0 sin(0 0 6g)
rrf rf_source rfin 50
rload rfout 0 50

* EN high: the amplifier on
ven en 0 {vddl}
xtop rfin rfout vcc vddl iref en clk cmp vcc_ok d4 d3 d2 d1 d0 0 dpa_top

* Step from the tone read, 40 points a period of 6 GHz. A run at half the step sets
* step_divider=2 (signoff sim --at step_divider=2).
.param step_divider=1
.csparam step_divider={step_divider}

.control
save v(rfout) v(rf_source) i(bvcc) i(vvddl) v(cmp) v(vddl_source) v(level)
.endc

.include trim_tran.inc

.control
* -15, -2 and +2 dBm available from the source
alter @vrf[sin] = [ 0 0.1125 6g ]
let step = 1 / (step_divider * 40 * 6e9)
tran $&step 3n 0 $&step
wrdata drive1.tdata v(rfout) v(rf_source) i(bvcc) i(vvddl)

alter @vrf[sin] = [ 0 0.5034 6g ]
let step = 1 / (step_divider * 40 * 6e9)
tran $&step 3n 0 $&step
wrdata drive2.tdata v(rfout) v(rf_source) i(bvcc) i(vvddl)

alter @vrf[sin] = [ 0 0.7962 6g ]
let step = 1 / (step_divider * 40 * 6e9)
tran $&step 3n 0 $&step
wrdata drive3.tdata v(rfout) v(rf_source) i(bvcc) i(vvddl)
.endc
.end
