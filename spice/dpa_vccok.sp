* dpa_vccok: VCC-up flag at VDDL levels, low while VCC is under about 2.4 V

.subckt dpa_vccok vcc vddl en_vcc off_vcc vcc_ok gnd
* vcc_ok sense divider, trips near 2.4 V
xsa atop off_vcc vcc vcc sg13_hv_pmos w=40u l=0.45u ng=2 as=13.6p ad=13.6p ps=81.4u pd=81.4u
xra atop okb gnd rppd w=1u l=124u
xrc okb gnd gnd rppd w=1u l=101u

* bandgap comparator: q1 against eight, balanced at the bandgap voltage
xq1 c1 okb e1 gnd npn13G2 Nx=1
xq2a c2 okb e2 gnd npn13G2 Nx=1
xq2b c2 okb e2 gnd npn13G2 Nx=1
xq2c c2 okb e2 gnd npn13G2 Nx=1
xq2d c2 okb e2 gnd npn13G2 Nx=1
xq2e c2 okb e2 gnd npn13G2 Nx=1
xq2f c2 okb e2 gnd npn13G2 Nx=1
xq2g c2 okb e2 gnd npn13G2 Nx=1
xq2h c2 okb e2 gnd npn13G2 Nx=1
xr1 e2 e1 gnd rppd w=1u l=20u
xr2 e1 gnd gnd rppd w=1u l=64u
xmp1 c2 c2 vcc vcc sg13_hv_pmos w=4u l=2u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmp2 c1 c2 vcc vcc sg13_hv_pmos w=4u l=2u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u

* gain stage, low while VCC is below the trip
xmp3 okh c1 vcc vcc sg13_hv_pmos w=4u l=1u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xrpd okh gnd gnd rppd w=0.5u l=100u

* shift to VDDL: the flag is low whenever VCC is absent
xmn1 okg okh gnd gnd sg13_hv_nmos w=1u l=1u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmpu okg gnd vddl vddl sg13_lv_pmos w=0.3u l=4u ng=1 as=0.1p ad=0.1p ps=1.3u pd=1.3u
xmn2 vcc_ok okg gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmp4 vcc_ok okg vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

* power-down: the divider opens at its top and the mirror and gain stage gates go to VCC, so
* okh falls and vcc_ok reads low
xpc1 c1 en_vcc vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpc2 c2 en_vcc vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends dpa_vccok
