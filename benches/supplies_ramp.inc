* VCC at the level of vlevel, ramped from zero from 0.1 to 0.6 us and filtered so that a
* step of the level reaches the supply in about 0.1 us; both supplies through 0.5 ohm.
* The ramp restarts with every analysis until vramp is altered to 1.
vlevel level 0 dc {vdd}
rlevel level level_filtered 10k
clevel level_filtered 0 10p
vramp ramp_held 0 dc 0
bvcc vcc_source 0 v = v(level_filtered) * max(v(ramp_held), min(1, max(0, (time - 0.1u) / 0.5u)))
rvcc vcc_source vcc 0.5
vvddl vddl_source 0 {vddl}
rvddl vddl_source vddl 0.5
