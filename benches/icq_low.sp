icq_low: cell current trimmed with VCC just above the lowest vcc_ok trip, read at the corner's VCC
.include ../spice/dpa_top.sp
.include supplies_ramp.inc
.include top.inc
.include codes.inc

* RF ports terminated
rsource rfin 0 50
rload rfout 0 50

* EN high: the amplifier on
ven en 0 {vddl}
xtop rfin rfout vcc vddl iref en clk cmp vcc_ok d4 d3 d2 d1 d0 0 dpa_top

.include cells.inc

.control
set trimvolts = 2.38
save v(cmp) v(vcc) v(level) v(vddl_source) v(xtop.xlines.nout) l.xtop.xlines.xch.lw#branch
.endc

.include trim_tran.inc

.control
cellcurrent
meas tran icq_lowsupply avg cells from=4.3u to=4.6u
let icq_lowsupply_ma = 1e3 * icq_lowsupply
echo "icq_lowsupply_ma = $&icq_lowsupply_ma"
.endc
.end
