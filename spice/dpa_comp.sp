* dpa_comp: replica current comparator, preamplifier, level shift and StrongARM latch

.subckt dpa_comp vcc vddl off_vcc clk rep tgt cmp gnd

* supply header of the preamplifier, its bias and the level shift, held low in power-down
* The sense resistors stay on VCC, so its drop (22 mV at 0.28 mA, tt) is common to both sides.
xhead vcca off_vcc vcc vcc sg13_hv_pmos w=80u l=0.45u ng=4 as=27.2p ad=27.2p ps=162.7u pd=162.7u
xoff vcca off_vcc gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* sense resistors, 60:1 from one unit
* The sense drop is 360 mV, so the comparator's offset counts a third as much as at 120 mV.
* The replica's CB collectors then sit near their bases at slow_cold (2.55 V), where the
* replica current still moves by less than 1e-5 with a further 0.2 V of forward bias.
* R_rep: six units in parallel, 120 ohm
xrr1 vcc rep gnd rppd w=4u l=10.7u
xrr2 vcc rep gnd rppd w=4u l=10.7u
xrr3 vcc rep gnd rppd w=4u l=10.7u
xrr4 vcc rep gnd rppd w=4u l=10.7u
xrr5 vcc rep gnd rppd w=4u l=10.7u
xrr6 vcc rep gnd rppd w=4u l=10.7u
* R_tgt: ten units in series, 7.1 kohm
xrt1 vcc t1 gnd rppd w=4u l=10.7u
xrt2 t1 t2 gnd rppd w=4u l=10.7u
xrt3 t2 t3 gnd rppd w=4u l=10.7u
xrt4 t3 t4 gnd rppd w=4u l=10.7u
xrt5 t4 t5 gnd rppd w=4u l=10.7u
xrt6 t5 t6 gnd rppd w=4u l=10.7u
xrt7 t6 t7 gnd rppd w=4u l=10.7u
xrt8 t7 t8 gnd rppd w=4u l=10.7u
xrt9 t8 t9 gnd rppd w=4u l=10.7u
xrt10 t9 t10 gnd rppd w=4u l=10.7u
* trim of about 40 ohm puts the threshold half an LSB high; the input pair draws no base
* current through R_tgt any more, which used to add 0.12 %
xrtrim t10 tgt gnd rppd w=4u l=0.35u

* bias reference, about 40 uA from VCC
xrb vcca nb gnd rppd w=0.5u l=80u
xmb nb nb gnd gnd sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* preamplifier
* tail of about 80 uA; HV device because it sits above 1.1 V
xmt tail nb gnd gnd sg13_hv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
* Large HV NMOS input pair near weak inversion: 0.18 mV of threshold spread a side against
* 0.9 mV for eight HBTs. Its 1600 um2 gate on R_tgt settles in tens of ns, well inside a
* bit's eight clocks.
xm1a c1 rep tail gnd sg13_hv_nmos w=800u l=2u ng=40 as=136p ad=136p ps=960u pd=960u
xm2a c2 tgt tail gnd sg13_hv_nmos w=800u l=2u ng=40 as=136p ad=136p ps=960u pd=960u
* 17 kohm loads, 0.7 V drop, gain 12 to 18 over the corners; wide, so that their spread
* stays under 0.2 mV at the input
xrl1 vcca c1 gnd rppd w=4u l=268u
xrl2 vcca c2 gnd rppd w=4u l=268u

* level shift: followers into 0.47 dividers, latch inputs near 0.6 V
* The collector resistor keeps each follower's Vce under 1.4 V at 2.85 V.
* Four follower devices a side and wide divider resistors, because an error here counts
* at the input divided only by the preamplifier's gain.
xrc vcca fc gnd rppd w=2u l=20u
xqf1a fc c1 f1 gnd npn13G2 Nx=1
xqf1b fc c1 f1 gnd npn13G2 Nx=1
xqf1c fc c1 f1 gnd npn13G2 Nx=1
xqf1d fc c1 f1 gnd npn13G2 Nx=1
xqf2a fc c2 f2 gnd npn13G2 Nx=1
xqf2b fc c2 f2 gnd npn13G2 Nx=1
xqf2c fc c2 f2 gnd npn13G2 Nx=1
xqf2d fc c2 f2 gnd npn13G2 Nx=1
xrd1a f1 inp gnd rppd w=4u l=123u
xrd1b inp gnd gnd rppd w=4u l=109u
xrd2a f2 inn gnd rppd w=4u l=123u
xrd2b inn gnd gnd rppd w=4u l=109u
* hold the latch inputs against kickback
xcka inp gnd cap_cmim w=6u l=6u
xckb inn gnd cap_cmim w=6u l=6u

* StrongARM latch, evaluates while clk is high
xmtl sa clk gnd gnd sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* large input pair: its offset, divided by the gain ahead of it, is near 0.3 mV at the input
xm1 da inp sa gnd sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm2 db inn sa gnd sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm3 outa outb da gnd sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm4 outb outa db gnd sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm5 outa outb vddl vddl sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm6 outb outa vddl vddl sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmra outa clk vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmrb outb clk vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmrc da clk vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmrd db clk vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output inverters, so the SR latch state never loads outa and outb unequally
xmia set outa vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmib set outa gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmic rst outb vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmid rst outb gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* NOR SR latch holds the decision through the reset phase
* outa falls, so set rises, when the replica current is high
xmsp1 sq rst vddl vddl sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsp2 q qb sq vddl sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsn1 q rst gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsn2 q qb gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmrp1 rq set vddl vddl sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmrp2 qb q rq vddl sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmrn1 qb set gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmrn2 qb q gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* output buffer, with a dummy on q for equal loads
xmop cmp qb vddl vddl sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmon cmp qb gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmdp qd q vddl vddl sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmdn qd q gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* estimated wire loads
cw1 c1 gnd 5f
cw2 c2 gnd 5f
cw3 inp gnd 5f
cw4 inn gnd 5f
cw5 cmp gnd 5f
.ends dpa_comp
