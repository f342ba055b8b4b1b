twotone: equal tones at 5.8 and 6.2 GHz at three drives well below P1dB, calibrated amplifier
.include ../spice/dpa_top.sp
.include supplies.inc
.include top.inc
.include codes.inc

* two tones in series behind 50 ohm, silent during the trim search
vrf1 rf_low 0 sin(0 0 5.8g)
vrf2 rf_source rf_low sin(0 0 6.2g)
rrf rf_source rfin 50
rload rfout 0 50

* EN high: the amplifier on
ven en 0 {vddl}
xtop rfin rfout vcc vddl iref en clk cmp vcc_ok d4 d3 d2 d1 d0 0 dpa_top

* Step from the highest product read, 80 points a period of 2f2 - f1 = 6.6 GHz. A run at
* half the step sets step_divider=2 (signoff sim --at step_divider=2).
.param step_divider=1
.csparam step_divider={step_divider}

.control
save v(rfout) v(rf_source) v(cmp) v(vddl_source)
.endc

.include trim.inc

* available dBm of each tone, listed again in the post script
* The tones repeat every 5 ns, which is the window read after 1 ns of settling. Each tran
* makes a new plot, so the peak and the step are worked out again before each alter.
.control
foreach drive -24 -19 -14
  let peak = 2 * sqrt(100 * 1e-3 * 10 ^ ($drive / 10))
  let step = 1 / (step_divider * 80 * 6.6e9)
  alter @vrf1[sin] = [ 0 $&peak 5.8g ]
  alter @vrf2[sin] = [ 0 $&peak 6.2g ]
  tran $&step 6n 0 $&step
  wrdata drive{$drive}.tdata v(rfout) v(rf_source)
end
.endc
.end
