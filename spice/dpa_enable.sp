* dpa_enable: EN shifted to VCC levels, and the header of the core's bias supply

.subckt dpa_enable vcc vddl en en_vcc off_vcc vcc_bias gnd

* EN inverse at VDDL
xinn enb en gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinp enb en vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* level shift, no static current in either state
* Long, narrow PMOS loads, so that the HV NMOS pull-downs win with 1.08 V on their gates at
* slow_cold.
xna shiftb en gnd gnd sg13_hv_nmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xnb shift enb gnd gnd sg13_hv_nmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpa shiftb shift vcc vcc sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpb shift shiftb vcc vcc sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* output stage: each output is pulled by the device whose gate is held hard in that state,
* a pull-down driven from EN or its inverse, or a PMOS on the pair's low side. Taken from one
* side of the pair through inverters, the outputs hung on a node that only the weak PMOS held
* high, and operating points failed in one state or the other.
xenp en_vcc shiftb vcc vcc sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xenn en_vcc enb gnd gnd sg13_hv_nmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xoffp off_vcc shift vcc vcc sg13_hv_pmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xoffn off_vcc en gnd gnd sg13_hv_nmos w=16u l=0.45u ng=2 as=5.44p ad=5.44p ps=33.4u pd=33.4u

* header of the core's bias supply (CB divider and beta helper), about 1.3 mA
* It drops 7.6 mV at tt, which lowers the CB bases by 4.4 mV and the cells' current at a fixed
* code by 0.006 %. The trim takes out even that, since the replica shares the CB bases.
xhead vcc_bias off_vcc vcc vcc sg13_hv_pmos w=960u l=0.45u ng=48 as=326p ad=326p ps=1953u pd=1953u
* bias supply held low in power-down
xbleed vcc_bias off_vcc gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* estimated wire loads
cw1 shift gnd 2f
cw2 shiftb gnd 2f
cw3 enb gnd 2f
cw4 vcc_bias gnd 20f
.ends dpa_enable
