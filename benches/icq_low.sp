icq_low: cell current trimmed with VCC just above the lowest vcc_ok trip, read at the corner's VCC
.include ../spice/dpa_top.sp
.include top.inc
.include codes.inc

* VCC at the level of vlevel, ramped from zero from 0.1 to 0.6 us and filtered so that a
* step of the level reaches the supply in about 0.1 us
vlevel level 0 dc {vdd}
rlevel level level_filtered 10k
clevel level_filtered 0 10p
bvcc vcc_source 0 v = v(level_filtered) * min(1, max(0, (time - 0.1u) / 0.5u))
rvcc vcc_source vcc 0.5
vvddl vddl_source 0 {vddl}
rvddl vddl_source vddl 0.5

* RF ports terminated
rsource rfin 0 50
rload rfout 0 50

xtop rfin rfout vcc vddl iref clk cmp vcc_ok d4 d3 d2 d1 d0 0 dpa_top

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
