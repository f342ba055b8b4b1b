pd: whole IP powered down with IREF applied at code 16, and its wake-up
.include ../spice/dpa_top.sp
.include supplies.inc
.include top.inc
.include codes.inc

* 50 ohm ports
vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vp2 rfout 0 dc 0 ac 1 portnum 2 z0 50

* EN: low for the S-parameters' operating point, and in the transient high from its
* operating point, low from 150 ns and high again at 2.1 us
ven en 0 dc 0 pwl(0 {vddl} 150n {vddl} 151n 0 2.1u 0 2.101u {vddl})
xtop rfin rfout vcc vddl iref en clk cmp vcc_ok d4 d3 d2 d1 d0 0 dpa_top

.include cells.inc

.control
* S-parameters with EN low
sp lin 71 3g 10g
wrdata pd.sdata S_1_1 S_2_1 S_1_2 S_2_2

* The power-down state is reached by a transient from the on state, because operating points
* with everything off start in dynamic gmin stepping and, with the comparator's SR latch held
* by .ic, one at slow_cold and 85 C failed every fallback. One clock pulse at 20 ns sets the
* latch, which an operating point leaves metastable with about 70 uA of crowbar current from
* VDDL. The clock then stays low, as the logic holds it in power-down.
let scratch = @vvddl[dc]
set vlogic = "$&scratch"
alter @vclk[pulse] = [ 0 $vlogic 20n 0.5n 0.5n 49.5n 10 ]
save v(en) v(vcc) v(iref) v(xtop.xlines.nout) l.xtop.xlines.xch.lw#branch vvcc#branch vvddl#branch
tran 1n 3.6u 0 5n

* supply currents and the IREF pin at the end of the power-down, 1.75 us after EN fell
meas tran vcc_average avg i(vvcc) from=1.9u to=2.09u
meas tran vddl_average avg i(vvddl) from=1.9u to=2.09u
meas tran pin_average avg v(iref) from=1.9u to=2.09u
let vcc_current_ua = -1e6 * vcc_average
let vddl_current_ua = -1e6 * vddl_average
let pd_current_ua = vcc_current_ua + vddl_current_ua
echo "vcc_current_ua = $&vcc_current_ua"
echo "vddl_current_ua = $&vddl_current_ua"
echo "pd_current_ua = $&pd_current_ua"
echo "iref_pin_v = $&pin_average"

* on state and wake-up, read by the post script
cellcurrent
wrdata pd.tdata v(en) cells v(vcc) vvcc#branch vvddl#branch
echo "logic_level_v = $vlogic"
.endc
.end
