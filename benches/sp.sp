sp: S-parameters of the calibrated amplifier, 0.1 to 50 GHz
.include ../spice/dpa_top.sp
.include supplies.inc
.include top.inc
.include codes.inc

* 50 ohm ports
vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vp2 rfout 0 dc 0 ac 1 portnum 2 z0 50

* EN high: the amplifier on
ven en 0 {vddl}
xtop rfin rfout vcc vddl iref en clk cmp vcc_ok d4 d3 d2 d1 d0 0 dpa_top

.include trim.inc

* The operating point at the trimmed code goes straight to gmin stepping. At slow_cold, with
* the lines' taper reversed (a planted fault), the direct attempt ended in the HBT
* self-heating NaN and every fallback failed, and without it the point converged.
.option noopiter

.control
sp lin 500 0.1g 50g
wrdata sp.sdata S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
