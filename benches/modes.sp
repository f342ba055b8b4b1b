modes: whole IP with its logic, reset search, power-down with the clock stopped, wake-up, then a calibration request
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

* clock held low from 6.11 to 9.71 us
* The clamp closes and opens inside the clock's low phase, so no edge is cut short. The
* clock source of top.inc runs on behind its 50 ohm.
vhold hold 0 pwl(0 0 6.11u 0 6.111u 1 9.71u 1 9.711u 0)
shold clk 0 hold 0 clock_hold
.model clock_hold sw(vt=0.5 vh=0.1 ron=1 roff=1e12)

* EN low from 6.2 to 7.7 us
ven en 0 pwl(0 {vddl} 6.2u {vddl} 6.201u 0 7.7u 0 7.701u {vddl})

* CAL_REQ high from 10.02 to 10.52 us
vcalreq cal_req 0 pwl(0 0 10.02u 0 10.0205u {vddl} 10.52u {vddl} 10.5205u 0)

* 6 GHz tone from 7.6 us, off unless the wake-up is plotted
* signoff sim ... modes --at tone=0.2 --at plot=1 runs only to 8.8 us, at a step of 20 points
* a period, and gives the datasheet's wake-up plot.
.param tone=0 plot=0
.csparam plot={plot}
vrf rf_source 0 sin(0 {tone} 6g 7.6u)
rrf rf_source rfin 50
rload rfout 0 50

xtop rfin rfout vcc vddl iref en clk cmp vcc_ok d4 d3 d2 d1 d0 0 dpa_top

.include cells.inc
.include logic.inc

.control
save v(clk) v(rst_n) v(en) v(cal_req) v(cal_done) v(vcc_ok) v(d4) v(d3) v(d2) v(d1) v(d0) v(rfout) v(vcc) v(xtop.xlines.nout) l.xtop.xlines.xch.lw#branch i(vvddl) v(vcc_source)

* no RF in the sign-off run, so the clock edges and not a 1 ns step set the time step
if plot > 0
  tran 1n 8.8u 0 8p
else
  tran 1n 15.3u 0 5n
end
cellcurrent
let vcc_current = (v(vcc_source) - v(vcc)) / 0.5
wrdata modes.tdata v(clk) v(rst_n) v(en) v(cal_req) v(cal_done) v(vcc_ok) v(d4) v(d3) v(d2) v(d1) v(d0) v(rfout) cells vcc_current i(vvddl)
.endc
.end
