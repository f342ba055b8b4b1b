* reference current, with the source's own 1 Mohm and 0.2 pF
iiref 0 iref 50u
rleak iref 0 1meg
cleak iref 0 0.2p

* 10 MHz calibration clock through 50 ohm
vclk clk_source 0 pulse(0 {vddl} 50n 0.5n 0.5n 49.5n 100n)
rclk clk_source clk 50

* the decision latch starts low, because a bistable operating point may not converge
.nodeset v(xtop.xcomp.q)=0 v(xtop.xcomp.qb)={vddl}
