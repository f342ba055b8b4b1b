* dpa_bias: cell mirror reference, CB base divider, VCC-up flag

.subckt dpa_bias vcc vddl mref bcb vcc_ok gnd

* mirror reference, copied 32:1 into the cells and 4:1 into the replica
* The base sees eight cell feeds in series, so its feed drop equals that of a cell's
* eight bases and the ratio does not move with beta.
xref mref refb gnd dpa_ce
xrf1 mref rf1 gnd rppd w=1u l=4u
xrf2 rf1 rf2 gnd rppd w=1u l=4u
xrf3 rf2 rf3 gnd rppd w=1u l=4u
xrf4 rf3 rf4 gnd rppd w=1u l=4u
xrf5 rf4 rf5 gnd rppd w=1u l=4u
xrf6 rf5 rf6 gnd rppd w=1u l=4u
xrf7 rf6 rf7 gnd rppd w=1u l=4u
xrf8 rf7 refb gnd rppd w=1u l=4u
xcmref mref gnd cap_cmim w=40u l=40u

* CB base divider, about 1 mA
* Two diodes in the lower leg: bcb = 2 Vbe (1 - k) + k VCC with k near 0.54, so the CB
* emitters sit near 0.54 VCC - 0.08 Vbe and hardly move with temperature.
xrtop vcc bcb gnd rppd w=2u l=3.6u
xrbot bcb dtop gnd rppd w=2u l=4.3u
xd1 dtop dtop dmid gnd npn13G2 Nx=1
xd2 dmid dmid gnd gnd npn13G2 Nx=1
xcbcb bcb gnd cap_cmim w=40u l=40u

* vcc_ok sense divider, trips near 2.4 V
xra vcc okb gnd rppd w=1u l=124u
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
.ends dpa_bias
