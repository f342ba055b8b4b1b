compression_edges: one-tone 3 and 10 GHz transients near 8 dBm output, calibrated amplifier
.include ../spice/dpa_top.sp
.include supplies_ramp.inc
.include top.inc
.include codes.inc

* 50 ohm source and load; the source is silent during the trim search
vrf rf_source 0 sin(0 0 3g)
rrf rf_source rfin 50
rload rfout 0 50

* EN high: the amplifier on
ven en 0 {vddl}
xtop rfin rfout vcc vddl iref en clk cmp vcc_ok d4 d3 d2 d1 d0 0 dpa_top

* Step from the tone read, 40 points a period. A run at half the step sets step_divider=2
* (signoff sim --at step_divider=2).
.param step_divider=1
.csparam step_divider={step_divider}

.control
save v(rfout) v(rf_source) v(cmp) v(vddl_source) v(level)
.endc

.include trim_tran.inc

* drives in dBm available from the 50 ohm source, listed again in the post script
.control
foreach ghz 3 10
  foreach drive -15 -4 -2 0
    let peak = 2 * sqrt(100 * 1e-3 * 10 ^ ($drive / 10))
    let hertz = $ghz * 1e9
    let step = 1 / (step_divider * 40 * hertz)
    alter @vrf[sin] = [ 0 $&peak $&hertz ]
    tran $&step 3n 0 $&step
    wrdata drive{$ghz}g{$drive}.tdata v(rfout) v(rf_source)
  end
end
.endc
.end
