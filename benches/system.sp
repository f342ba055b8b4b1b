system: whole amplifier with its calibration logic, reset release to a 6 GHz tone
.include ../spice/dpa_top.sp
.include top.inc

* supplies through 0.5 ohm
vvcc vcc_source 0 {vdd}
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

* EN high: the amplifier on
ven en 0 {vddl}
* no calibration request
vcalreq cal_req 0 0
xtop rfin rfout vcc vddl iref en clk cmp vcc_ok d4 d3 d2 d1 d0 0 dpa_top

.include cells.inc
.include logic.inc

.control
save v(clk) v(rst_n) v(cal_done) v(vcc_ok) v(d4) v(d3) v(d2) v(d1) v(d0) v(rfout) v(rf_source) v(vcc) v(xtop.xlines.nout) l.xtop.xlines.xch.lw#branch i(vvddl) v(vcc_source)

* supplies up, reset low, then calibration and the tone
* The step is held to 5 ns, as in vcc_ramp: the clock edges and the tone set the steps, and
* at 1 ns the flat half-cycles took about a quarter of the run.
tran 1n 7.004u 0 5n
cellcurrent
let vcc_current = (v(vcc_source) - v(vcc)) / 0.5
wrdata system.tdata v(clk) v(rst_n) v(cal_done) v(vcc_ok) v(d4) v(d3) v(d2) v(d1) v(d0) v(rfout) v(rf_source) cells vcc_current i(vvddl)
.endc
.end
