* dpa_dac: 5-bit mirror reference DAC with a low-voltage IREF input

.subckt dpa_dac vcc vddl iref d4 d3 d2 d1 d0 en en_vcc off_vcc mref tgt gnd
xbody vcc vddl iref d4 d3 d2 d1 d0 en en_vcc off_vcc mref tgt vb x x gnd dpa_dac_body
.ends dpa_dac

* The copies' gate node is split into its driven side (xdrive) and its gate side (x), so
* that the IREF loop bench can break the loop there. dpa_dac ties them.
.subckt dpa_dac_body vcc vddl iref d4 d3 d2 d1 d0 en en_vcc off_vcc mref tgt vb xdrive x gnd

* input: m1 sinks IREF plus the common-gate current, pin regulated near 0.12 V
* copy unit w=8u l=2u, cascode unit w=8u l=4u, 0.78 uA (IREF/64); m1 is 80 units at 62.5 uA
xm1 iref x gnd gnd sg13_hv_nmos w=640u l=2u ng=80 as=218p ad=218p ps=1334u pd=1334u
xm2 xdrive vb iref gnd sg13_hv_nmos w=128u l=4u ng=16 as=43.5p ad=43.5p ps=266.9u pd=266.9u

* common-gate current, a fifth of m1, so every copy is an exact ratio of IREF
xmk nk x gnd gnd sg13_hv_nmos w=128u l=2u ng=16 as=43.5p ad=43.5p ps=266.9u pd=266.9u
xmkc pk vb nk gnd sg13_hv_nmos w=128u l=4u ng=16 as=43.5p ad=43.5p ps=266.9u pd=266.9u
xmpk pk pk vcc vcc sg13_hv_pmos w=8u l=2u ng=1 as=2.7p ad=2.7p ps=16.7u pd=16.7u
xmpx xdrive pk vcc vcc sg13_hv_pmos w=8u l=2u ng=1 as=2.7p ad=2.7p ps=16.7u pd=16.7u

* cascode gate bias: m4 copies m2, so the copies' drains sit at the pin voltage
* Its current comes from VCC through a resistor, not from the loop, so that it needs no start-up.
* The pin follows I(m4) r4, 0.09 to 0.15 V over supply and corners.
xsb rbtop off_vcc vcc vcc sg13_hv_pmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrb rbtop vb gnd rppd w=0.5u l=292u
xm4 vb vb s4 gnd sg13_hv_nmos w=128u l=4u ng=16 as=43.5p ad=43.5p ps=266.9u pd=266.9u
xr4 s4 f4 gnd rppd w=1u l=37u
xs4 f4 en_vcc gnd gnd sg13_hv_nmos w=16u l=0.45u ng=2 as=5.44p ad=5.44p ps=33.4u pd=33.4u
xcvb vb gnd cap_cmim w=25u l=25u

* start-up: the zero-current state leaves IREF charging the pin, which then lifts x
xmsu vddl iref xdrive gnd sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u

* tgt sink, 64 units
xmt nt x gnd gnd sg13_hv_nmos w=512u l=2u ng=64 as=174p ad=174p ps=1068u pd=1068u
xmtc tgt vb nt gnd sg13_hv_nmos w=512u l=4u ng=64 as=174p ad=174p ps=1068u pd=1068u

* fixed part, 86 units
* The code spans 0.84 to 1.15 of the code-16 current, which covers the corners and 3 sigma
* of mismatch with 5 % to spare, so an LSB is about 1 % near code 16.
xmf nf x gnd gnd sg13_hv_nmos w=688u l=2u ng=86 as=234p ad=234p ps=1434u pd=1434u
xmfc sum vb nf gnd sg13_hv_nmos w=688u l=4u ng=86 as=234p ad=234p ps=1434u pd=1434u

* binary part, 1 to 16 units
xm0 n0 x gnd gnd sg13_hv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm0c sum g0 n0 gnd sg13_hv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm1b n1 x gnd gnd sg13_hv_nmos w=16u l=2u ng=2 as=5.44p ad=5.44p ps=33.36u pd=33.36u
xm1c sum g1 n1 gnd sg13_hv_nmos w=16u l=4u ng=2 as=5.44p ad=5.44p ps=33.36u pd=33.36u
xm2b n2 x gnd gnd sg13_hv_nmos w=32u l=2u ng=4 as=10.9p ad=10.9p ps=66.72u pd=66.72u
xm2c sum g2 n2 gnd sg13_hv_nmos w=32u l=4u ng=4 as=10.9p ad=10.9p ps=66.72u pd=66.72u
xm3b n3 x gnd gnd sg13_hv_nmos w=64u l=2u ng=8 as=21.8p ad=21.8p ps=133.4u pd=133.4u
xm3c sum g3 n3 gnd sg13_hv_nmos w=64u l=4u ng=8 as=21.8p ad=21.8p ps=133.4u pd=133.4u
xm4b n4 x gnd gnd sg13_hv_nmos w=128u l=2u ng=16 as=43.5p ad=43.5p ps=266.9u pd=266.9u
xm4c sum g4 n4 gnd sg13_hv_nmos w=128u l=4u ng=16 as=43.5p ad=43.5p ps=266.9u pd=266.9u

* bit switches: the cascode gate swings between vb and gnd, from an inverter on vb
xsw0 d0 g0 vddl vb gnd dpa_dac_switch
xsw1 d1 g1 vddl vb gnd dpa_dac_switch
xsw2 d2 g2 vddl vb gnd dpa_dac_switch
xsw3 d3 g3 vddl vb gnd dpa_dac_switch
xsw4 d4 g4 vddl vb gnd dpa_dac_switch

* output mirror 32:308 (8:77), 80 uA to 0.77 mA at code 16
* The mirror's beta helper gives the reference all of this current, where 5 % used to go to
* the bases, so the ratio is 0.96 of 1:10 to keep code 16 near 24.6 mA.
* The helper also lifts mref to about 2.15 V at slow_cold, which leaves the output 0.22 V at
* the lowest vcc_ok trip (2.38 V). At 2.5 uA a finger its vdsat is 0.15 V, so the current
* at code 16 rises by 0.4 % from the trip to 2.55 V (3.9 % at 10 uA a finger). At
* 1.7 uA a finger the drift testbench's operating points failed at slow_cold, and l=1u
* doubles the rise from channel-length modulation.
xmpd sum sum vcc vcc sg13_hv_pmos w=256u l=2u ng=32 as=87p ad=87p ps=534u pd=534u
xmpo mref sum vcc vcc sg13_hv_pmos w=2464u l=2u ng=308 as=838p ad=838p ps=5137u pd=5137u

* power-down: every copy off and every bias node held, with nothing in series with the output
* x is held low, and vb at VDDL from EN so that m2 stays on: IREF then flows through m2 and
* xpx to ground with the pin near 50 mV, and vb needs no slow recharge through rb at wake.
* The vb generator's own path opens at both ends.
xpx x off_vcc gnd gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpvb vb en vddl vddl sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* vb also goes to VDDL while VCC is down, where every switch of the vb generator is off: left
* floating, it failed a VCC ramp's operating point. The gate is VCC itself, because a gate on
* en_vcc made the operating point with EN high fail at slow_cold.
xpvbl vb vcc vddl vddl sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xppk pk en_vcc vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpsum sum en_vcc vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* mref low turns off the beta helper, so the mirror, cells and replica
xpmref mref off_vcc gnd gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends dpa_dac_body

.subckt dpa_dac_switch d g vddl vb gnd
xn1 db d gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u
xp1 db d vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
xn2 g db gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u
xp2 g db vb vb sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
.ends dpa_dac_switch
