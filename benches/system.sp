system: whole amplifier with its calibration logic, reset search, power-down, wake-up, calibration request and a 6 GHz tone
.include ../spice/dpa_top.sp
.include top.inc

* supplies through 0.5 ohm
vvcc vcc_source 0 {vdd}
rvcc vcc_source vcc 0.5
vvddl vddl_source 0 {vddl}
rvddl vddl_source vddl 0.5

* reset released at 0.3 us
vrst rst_source 0 pwl(0 0 0.3u 0 0.3005u {vddl})
rrst rst_source rst_n 50

* clock held low from 5.61 to 7.81 us
* The clamp closes and opens inside the clock's low phase, so no edge is cut short. The
* clock source of top.inc runs on behind its 50 ohm.
vhold hold 0 pwl(0 0 5.61u 0 5.611u 1 7.81u 1 7.811u 0)
shold clk 0 hold 0 clock_hold
.model clock_hold sw(vt=0.5 vh=0.1 ron=1 roff=1e12)

* EN low from 5.7 to 6.5 us
ven en 0 pwl(0 {vddl} 5.7u {vddl} 5.701u 0 6.5u 0 6.501u {vddl})

* CAL_REQ high from 7.92 to 8.42 us
vcalreq cal_req 0 pwl(0 0 7.92u 0 7.9205u {vddl} 8.42u {vddl} 8.4205u 0)

* -10 dBm available at 6 GHz from 13.1 us, after the request's search
* signoff sim ... system --at plot=1 starts the tone at 6.45 us instead and runs only to
* 7.1 us, at a step of 14 points a period, for the datasheet's wake-up plot.
.param plot=0
.csparam plot={plot}
vrf rf_source 0 sin(0 0.2 6g {plot > 0 ? 6.45u : 13.1u})
rrf rf_source rfin 50
rload rfout 0 50

xtop rfin rfout vcc vddl iref en clk cmp vcc_ok d4 d3 d2 d1 d0 0 dpa_top

.include cells.inc
.include logic.inc

.control
save v(clk) v(rst_n) v(en) v(cal_req) v(cal_done) v(vcc_ok) v(d4) v(d3) v(d2) v(d1) v(d0) v(rfout) v(rf_source) v(vcc) v(xtop.xlines.nout) l.xtop.xlines.xch.lw#branch i(vvddl) v(vcc_source)

* The step is held to 5 ns, as in vcc_ramp: the clock edges and the tone set the steps.
if plot > 0
  tran 1n 7.1u 0 12p
else
  tran 1n 13.104u 0 5n
end
cellcurrent
let vcc_current = (v(vcc_source) - v(vcc)) / 0.5
wrdata system.tdata v(clk) v(rst_n) v(en) v(cal_req) v(cal_done) v(vcc_ok) v(d4) v(d3) v(d2) v(d1) v(d0) v(rfout) v(rf_source) cells vcc_current i(vvddl)
.endc
.end
