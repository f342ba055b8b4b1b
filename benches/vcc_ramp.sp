vcc_ramp: whole amplifier with its calibration logic, VCC ramped from zero after reset release
.include ../spice/dpa_top.sp
.include top.inc

* VCC held at zero until 1.5 us, then ramped to the corner's supply by 6.5 us
bvcc vcc_source 0 v = {vdd} * min(1, max(0, (time - 1.5u) / 5u))
rvcc vcc_source vcc 0.5
vvddl vddl_source 0 {vddl}
rvddl vddl_source vddl 0.5

* reset released at 1 us
vrst rst_source 0 pwl(0 0 1u 0 1.0005u {vddl})
rrst rst_source rst_n 50

* RF ports terminated
rsource rfin 0 50
rload rfout 0 50

* EN high: the amplifier on
ven en 0 {vddl}
* no calibration request
vcalreq cal_req 0 0
xtop rfin rfout vcc vddl iref en clk cmp vcc_ok d4 d3 d2 d1 d0 0 dpa_top

.include cells.inc
.include logic.inc

.control
save v(clk) v(rst_n) v(cal_done) v(vcc_ok) v(d4) v(d3) v(d2) v(d1) v(d0) v(vcc) v(xtop.xlines.nout) l.xtop.xlines.xch.lw#branch i(vvddl) v(vcc_source)

* no RF here, so the clock edges and not a 1 ns step set the time step
tran 1n 12u 0 5n
cellcurrent
let vcc_current = (v(vcc_source) - v(vcc)) / 0.5
wrdata ramp.tdata v(clk) v(rst_n) v(cal_done) v(vcc_ok) v(d4) v(d3) v(d2) v(d1) v(d0) v(vcc) cells vcc_current i(vvddl)
.endc
.end
