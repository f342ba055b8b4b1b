pd: whole IP powered down with IREF applied at code 16, and its wake-up
.include ../spice/dpa_top.sp
.include supplies.inc
.include top.inc
.include codes.inc

* 50 ohm ports
vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vp2 rfout 0 dc 0 ac 1 portnum 2 z0 50

* EN: high for the on state's operating point, then low, rising at 100 ns in the transient
ven en 0 dc {vddl} pwl(0 0 100n 0 101n {vddl})
xtop rfin rfout vcc vddl iref en clk cmp vcc_ok d4 d3 d2 d1 d0 0 dpa_top

.include cells.inc

* The comparator's SR latch holds its state through power-down, but an operating point leaves
* it metastable with a crowbar current of about 70 uA from VDDL, so the transient starts it
* from a defined state.
.ic v(xtop.xcomp.q)=0 v(xtop.xcomp.qb)={vddl}

.control
* clock stopped low, as the logic holds it in power-down
let scratch = @vvddl[dc]
set vlogic = "$&scratch"
alter @vclk[pulse] = [ 0 $vlogic 1 0.5n 0.5n 49.5n 100n ]

* on state, for the wake-up's final current
op
cellcurrent
let scratch = cells
set cellson = "$&scratch"
let icq_on_ma = 1e3 * cells
echo "icq_on_ma = $&icq_on_ma"

* S-parameters with EN low
alter ven dc = 0
sp lin 71 3g 10g
wrdata pd.sdata S_1_1 S_2_1 S_1_2 S_2_2

* Supply currents in the first 100 ns of a transient from the power-down operating point,
* which with everything off starts in dynamic gmin stepping at every corner, then EN rises.
save v(en) v(vcc) v(iref) v(xtop.xlines.nout) l.xtop.xlines.xch.lw#branch vvcc#branch vvddl#branch
tran 1n 1.5u 0 2n
meas tran vcc_average avg i(vvcc) from=20n to=90n
meas tran vddl_average avg i(vvddl) from=20n to=90n
meas tran pin_average avg v(iref) from=20n to=90n
let vcc_current_ua = -1e6 * vcc_average
let vddl_current_ua = -1e6 * vddl_average
let pd_current_ua = vcc_current_ua + vddl_current_ua
echo "vcc_current_ua = $&vcc_current_ua"
echo "vddl_current_ua = $&vddl_current_ua"
echo "pd_current_ua = $&pd_current_ua"
echo "iref_pin_v = $&pin_average"

* wake-up, read by the post script
cellcurrent
wrdata pd.tdata v(en) cells
echo "cells_on_a = $cellson"
echo "logic_level_v = $vlogic"
.endc
.end
