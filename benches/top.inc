* reference current, with the source's own 1 Mohm and 0.2 pF
iiref 0 iref 50u
rleak iref 0 1meg
cleak iref 0 0.2p

* 10 MHz calibration clock through 50 ohm
vclk clk_source 0 pulse(0 {vddl} 50n 0.5n 0.5n 49.5n 100n)
rclk clk_source clk 50

* operating point guesses: the decision latch starts low, and the bias nodes start near
* their values, because the trim search's operating points at slow_cold otherwise failed
* or fell back to a transient one. The guesses for refc and sum are needed at -40 C, where
* some mismatch samples failed every fallback without them.
.nodeset v(xtop.xcomp.q)=0 v(xtop.xcomp.qb)={vddl}
.nodeset v(xtop.mref)=2.0 v(xtop.xcore.bce)=0.95 v(xtop.xcore.refc)={0.83*vdd - 1.15} v(xtop.xdac.xbody.sum)={vdd - 0.9}
.nodeset v(xtop.xcore.bcb)={0.83*vdd} v(xtop.xdac.vb)=0.85 v(xtop.xdac.x)=0.7 v(iref)=0.12

* vcc_ok high: above its trip the sense device of dpa_vccok saturates (Vce near 30 mV), and
* without this guess every operating point with VCC up needed dynamic gmin stepping at tt. The
* benches that ramp VCC from zero start against it, which costs them nothing measurable.
.nodeset v(xtop.xvccok.okh)={vdd} v(xtop.xvccok.okg)=0

* a 1 Tohm shunt on every node, for the same reason
.option rshunt=1e12
