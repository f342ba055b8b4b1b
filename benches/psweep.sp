psweep: one-tone 6 GHz transients from -16 to +6 dBm available drive, calibrated amplifier
.include ../spice/dpa_top.sp
.include supplies.inc
.include top.inc
.include codes.inc

* 50 ohm source and load; the source is silent during the trim search
vrf rf_source 0 sin(0 0 6g)
rrf rf_source rfin 50
rload rfout 0 50

* EN high: the amplifier on
ven en 0 {vddl}
xtop rfin rfout vcc vddl iref en clk cmp vcc_ok d4 d3 d2 d1 d0 0 dpa_top

* step from the tone read, 40 points a period of 6 GHz
.param step_divider=1
.csparam step_divider={step_divider}

.control
save v(rfout) v(rf_source) i(vvcc) i(vvddl) v(cmp) v(vddl_source)
.endc

.include trim.inc

* drives in dBm available from the 50 ohm source, listed again in the post script
.control
foreach drive -16 -14 -12 -10 -8 -6 -4 -2 0 2 4 6
  let peak = 2 * sqrt(100 * 1e-3 * 10 ^ ($drive / 10))
  alter @vrf[sin] = [ 0 $&peak 6g ]
  let step = 1 / (step_divider * 40 * 6e9)
  tran $&step 3n 0 $&step
  wrdata drive{$drive}.tdata v(rfout) v(rf_source) i(vvcc) i(vvddl)
end
.endc
.end
